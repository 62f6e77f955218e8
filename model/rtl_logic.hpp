#pragma once

#include <cstdint>
#include <deque>
#include <memory>
#include <utility>

#include "pll.hpp"

class Vpll_ctrl;
class VerilatedContext;

namespace model {

// The Verilated pll_ctrl
class RtlLogic : public Logic {
public:
    RtlLogic();
    ~RtlLogic() override;

    void clock(double t, bool clk_ref, bool clk_div, const Status& status) override;
    Controls controls() const override;

    void set_reset(bool asserted);
    void write(unsigned address, std::uint32_t data);  // on a later clk_ref rising edge
    bool writes_pending() const { return !writes_.empty() || writing_; }
    std::uint32_t read(unsigned address);
    bool locked() const;
    bool cal_fail() const;
    int raw_ratio() const;

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vpll_ctrl> top_;
    std::deque<std::pair<unsigned, std::uint32_t>> writes_;
    bool writing_ = false;
};

}  // namespace model

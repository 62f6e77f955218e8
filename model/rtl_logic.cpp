#include "rtl_logic.hpp"

#include <cmath>

#include "Vpll_ctrl.h"
#include "verilated.h"

namespace model {

RtlLogic::RtlLogic() : context_(new VerilatedContext), top_(new Vpll_ctrl(context_.get()))
{
    top_->rst_n = 0;
    top_->clk_ref = 0;
    top_->clk_div = 0;
    top_->eval();
}

RtlLogic::~RtlLogic()
{
    top_->final();
}

// A write is put on the port at a falling clk_ref edge, taken at the next rising edge and
// removed at the falling edge after that, so it meets setup and hold by half a cycle.
void RtlLogic::clock(double t, bool clk_ref, bool clk_div, const Status& status)
{
    context_->time(static_cast<std::uint64_t>(std::llround(t * 1e12)));
    top_->win = status.win;
    top_->q_leads = status.q_leads;
    top_->vc_low = status.vc_low;
    top_->vc_high = status.vc_high;
    if (!clk_ref && top_->clk_ref) {
        if (writing_) {
            writes_.pop_front();
            writing_ = false;
        }
        top_->reg_wr = 0;
        if (!writes_.empty()) {
            top_->reg_wr = 1;
            top_->reg_addr = writes_.front().first;
            top_->reg_wdata = writes_.front().second;
            writing_ = true;
        }
    }
    top_->clk_ref = clk_ref;
    top_->clk_div = clk_div;
    top_->eval();
}

Controls RtlLogic::controls() const
{
    Controls controls;
    controls.bias_en = top_->bias_en;
    controls.cp_en = top_->cp_en;
    controls.cp_preset = top_->cp_preset;
    controls.preset_sel = top_->preset_sel;
    controls.cp_code = top_->cp_code;
    controls.band = top_->band;
    controls.swap = top_->swap;
    controls.clr = top_->clr;
    controls.ratio = 16 + top_->ratio;
    return controls;
}

void RtlLogic::set_reset(bool asserted)
{
    top_->rst_n = !asserted;
    top_->eval();
}

void RtlLogic::write(unsigned address, std::uint32_t data)
{
    writes_.emplace_back(address, data);
}

std::uint32_t RtlLogic::read(unsigned address)
{
    top_->reg_addr = address;
    top_->eval();
    return top_->reg_rdata;
}

bool RtlLogic::locked() const { return top_->locked; }
bool RtlLogic::cal_fail() const { return top_->cal_fail; }
int RtlLogic::raw_ratio() const { return top_->ratio; }

}  // namespace model

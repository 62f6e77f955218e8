#pragma once

// Register map of pll_ctrl, as its package and the logic document give it
namespace model::registers {

constexpr unsigned control = 0x0;
constexpr unsigned ratio = 0x1;
constexpr unsigned frac = 0x2;
constexpr unsigned spread = 0x3;
constexpr unsigned band = 0x4;
constexpr unsigned icp = 0x5;
constexpr unsigned status = 0x6;
constexpr unsigned counts = 0x7;
constexpr unsigned kvco = 0x8;

// CONTROL
constexpr unsigned enable_bit = 1u << 0;
constexpr unsigned manual_band_bit = 1u << 1;
constexpr unsigned manual_code_bit = 1u << 2;
constexpr unsigned restart_bit = 1u << 3;

// STATUS
constexpr unsigned state_mask = 0xf;
constexpr unsigned locked_bit = 1u << 4;
constexpr unsigned cal_fail_bit = 1u << 5;
constexpr unsigned swap_bit = 1u << 6;
constexpr unsigned loss_shift = 16;
constexpr unsigned loss_mask = 0xff;
constexpr unsigned band_chosen_shift = 24;

}  // namespace model::registers

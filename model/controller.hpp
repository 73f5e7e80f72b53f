// Controller ports seen by the loop
#pragma once

#include <memory>

namespace loopmodel {

struct ControllerInputs {
    bool clk_ref = false;
    bool rst_n = false;
    bool clk_fb = false;
    int reg_addr = 0;
    int reg_wdata = 0;
    bool reg_we = false;
    bool qorder = false;
    bool cmp_out = false;
};

struct ControllerOutputs {
    int reg_rdata = 0;
    bool ring_en = false;
    bool div_en = false;
    bool cp_en = false;
    bool fb_rstn = false;
    int band = 0;
    int trim = 0;
    bool preset = true;
    bool tap_low = false;
    bool tap_high = false;
    bool qswap = false;
    int divbias = 4;
    bool m4 = false;
    int a = 2;
    int ladder_code = 0;
    bool cmp_clk = false;
    bool chop = false;
    bool lock = false;
    bool lol = false;
    bool cal_fail = false;

    int ratio() const { return 4 * (m4 ? 4 : 3) + a; }
};

// Register addresses
enum Register {
    reg_ctrl = 0,
    reg_ratio = 1,
    reg_band_set = 2,
    reg_trim_set = 3,
    reg_divbias_set = 4,
    reg_monitor = 5,
    reg_status = 6,
    reg_state = 7,
    reg_gain_aim_low = 8,
    reg_gain_aim_high = 9,
    reg_gain_diff_low = 10,
    reg_gain_diff_high = 11,
};

// Bits of CTRL and STATUS
enum ControlBit {
    ctrl_restart = 1 << 0,
    ctrl_hold_on_lol = 1 << 1,
    ctrl_band_override = 1 << 2,
    ctrl_trim_override = 1 << 3,
    ctrl_divbias_override = 1 << 4,
    ctrl_swap_override = 1 << 5,
    ctrl_swap_value = 1 << 6,
};

enum StatusBit {
    status_lock = 1 << 0,
    status_lol = 1 << 1,
    status_cal_fail = 1 << 2,
    status_qswap = 1 << 3,
    status_qorder = 1 << 4,
    status_preset = 1 << 5,
    status_searching = 1 << 6,
    status_gain_fail = 1 << 7,
};

// Counts of the last gain measurement, kept inside the controller
struct GainCounts {
    int fast = 0;
    int slow = 0;
};

class Controller {
public:
    virtual ~Controller() = default;

    // Apply the inputs, settle the logic and return its outputs
    virtual ControllerOutputs evaluate(const ControllerInputs& inputs) = 0;

    // Read the fast tap's count and the lock detector's last window count
    // The second is the slow tap's count from the gain decision until the next window ends. A stand-in for the
    // controller keeps no counts and gives zero.
    virtual GainCounts gain_counts() const { return {}; }
};

// The SystemVerilog controller through Verilator
std::unique_ptr<Controller> make_verilated_controller();

}  // namespace loopmodel

// Verilated controller adapter
#include "controller.hpp"

#include "Vlanectl.h"
#include "Vlanectl___024root.h"
#include "verilated.h"

namespace loopmodel {

namespace {

class VerilatedController : public Controller {
public:
    VerilatedController() : context_(new VerilatedContext), top_(new Vlanectl(context_.get(), "lanectl")) {}

    ~VerilatedController() override { top_->final(); }

    ControllerOutputs evaluate(const ControllerInputs& inputs) override
    {
        // Drive the inputs
        top_->clk_ref = inputs.clk_ref;
        top_->rst_n = inputs.rst_n;
        top_->clk_fb = inputs.clk_fb;
        top_->reg_addr = inputs.reg_addr & 0xf;
        top_->reg_wdata = inputs.reg_wdata & 0xff;
        top_->reg_we = inputs.reg_we;
        top_->qorder = inputs.qorder;
        top_->cmp_out = inputs.cmp_out;
        top_->eval();

        // Read the outputs
        ControllerOutputs outputs;
        outputs.reg_rdata = top_->reg_rdata;
        outputs.ring_en = top_->ring_en;
        outputs.div_en = top_->div_en;
        outputs.cp_en = top_->cp_en;
        outputs.fb_rstn = top_->fb_rstn;
        outputs.band = top_->band;
        outputs.trim = top_->trim;
        outputs.preset = top_->preset;
        outputs.tap_low = top_->tap_low;
        outputs.tap_high = top_->tap_high;
        outputs.qswap = top_->qswap;
        outputs.divbias = top_->divbias;
        outputs.m4 = top_->m4;
        outputs.a = top_->a;
        outputs.ladder_code = top_->ladder_code;
        outputs.cmp_clk = top_->cmp_clk;
        outputs.chop = top_->chop;
        outputs.lock = top_->lock;
        outputs.lol = top_->lol;
        outputs.cal_fail = top_->cal_fail;
        return outputs;
    }

    // Read the registers from the model's root, where Verilator keeps each under its hierarchical name
    // A renamed register stops this build rather than reading something else.
    GainCounts gain_counts() const override
    {
        return {top_->rootp->lanectl__DOT__count_fast, top_->rootp->lanectl__DOT__window_count};
    }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vlanectl> top_;
};

}  // namespace

std::unique_ptr<Controller> make_verilated_controller()
{
    return std::make_unique<VerilatedController>();
}

}  // namespace loopmodel

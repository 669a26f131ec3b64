#include <algorithm>
#include <cmath>
#include <cstdint>
#include <memory>

#include "Vstrobe_ctrl.h"
#include "controller.hpp"
#include "verilated.h"

namespace strobe::model {

namespace {

class RtlController : public Controller {
public:
    RtlController() : context_(std::make_unique<VerilatedContext>()), top_(std::make_unique<Vstrobe_ctrl>(context_.get(), "strobe_ctrl")) {}
    ~RtlController() override { top_->final(); }

    ControlOutputs evaluate(const ControlInputs& inputs, double time) override {
        const auto picoseconds = static_cast<std::uint64_t>(std::llround(std::max(0.0, time) * 1e12));
        if (picoseconds > context_->time()) context_->time(picoseconds);

        // INPUTS
        top_->pg = inputs.pg;
        top_->ref_clk = inputs.ref_clk;
        top_->div_clk = inputs.div_clk;
        top_->reg_wr = inputs.reg_wr;
        top_->reg_addr = static_cast<std::uint8_t>(inputs.reg_addr & 7);
        top_->reg_wdata = static_cast<std::uint8_t>(inputs.reg_wdata & 0xff);
        top_->eval();

        // OUTPUTS
        ControlOutputs outputs;
        outputs.reg_rdata = top_->reg_rdata;
        outputs.band = top_->band;
        outputs.code = top_->code;
        outputs.inj_en = top_->inj_en;
        outputs.mod = top_->mod;
        outputs.icp = top_->icp;
        outputs.pump_en = top_->pump_en;
        outputs.hold = top_->hold;
        outputs.seg = top_->seg;
        outputs.gate_en = top_->gate_en;
        outputs.gate_rst_n = top_->gate_rst_n;
        outputs.lock = top_->lock;
        outputs.lor = top_->lor;
        outputs.cal_fail = top_->cal_fail;
        return outputs;
    }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vstrobe_ctrl> top_;
};

} // namespace

bool rtl_controller_built() { return true; }

std::unique_ptr<Controller> make_rtl_controller() { return std::make_unique<RtlController>(); }

} // namespace strobe::model

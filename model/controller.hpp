#pragma once

#include <memory>
#include <string>

namespace strobe::model {

// The ports of strobe_ctrl
struct ControlInputs {
    bool pg = false, ref_clk = false, div_clk = false;
    bool reg_wr = false;
    int reg_addr = 0, reg_wdata = 0;
};

struct ControlOutputs {
    int reg_rdata = 0;
    int band = 0, code = 0;
    bool inj_en = false;
    int mod = 0, icp = 0;
    bool pump_en = false, hold = false;
    int seg = 0;
    bool gate_en = false, gate_rst_n = false;
    bool lock = false, lor = false, cal_fail = false;
};

// Evaluated at every ref and div edge and on every pg change: the new inputs are applied,
// then the outputs are read.
class Controller {
public:
    virtual ~Controller() = default;
    virtual ControlOutputs evaluate(const ControlInputs& inputs, double time) = 0;
};

// Fixed codes, hold low and every segment on, with the pump enabled from a given time
class PresetController : public Controller {
public:
    PresetController(int band, int code, int mod, int icp, double pump_on);
    ControlOutputs evaluate(const ControlInputs& inputs, double time) override;

private:
    ControlOutputs outputs_;
    double pump_on_;
};

// The Verilated rtl/strobe_ctrl.sv, where the model was built with it (make model-rtl)
bool rtl_controller_built();
std::unique_ptr<Controller> make_rtl_controller();

} // namespace strobe::model

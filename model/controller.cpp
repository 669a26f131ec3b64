#include "controller.hpp"

namespace strobe::model {

PresetController::PresetController(int band, int code, int mod, int icp, double pump_on) : pump_on_(pump_on) {
    outputs_.band = band;
    outputs_.code = code;
    outputs_.mod = mod;
    outputs_.icp = icp;
    outputs_.inj_en = true;
    outputs_.seg = 0xf;
    outputs_.gate_en = true;
    outputs_.gate_rst_n = true;
}

ControlOutputs PresetController::evaluate(const ControlInputs&, double time) {
    ControlOutputs outputs = outputs_;
    outputs.pump_en = time >= pump_on_;
    return outputs;
}

} // namespace strobe::model

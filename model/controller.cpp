#include "controller.hpp"

namespace strobe::model {

bool operator==(const ControlOutputs& a, const ControlOutputs& b) {
    return a.reg_rdata == b.reg_rdata && a.band == b.band && a.code == b.code && a.inj_en == b.inj_en && a.mod == b.mod &&
           a.icp == b.icp && a.pump_en == b.pump_en && a.hold == b.hold && a.seg == b.seg && a.gate_en == b.gate_en &&
           a.gate_rst_n == b.gate_rst_n && a.lock == b.lock && a.lor == b.lor && a.cal_fail == b.cal_fail;
}

// REGISTERS

int ctrl_value(int channel, bool run, bool hold_request, bool output_enable) {
    return (channel & 3) | run << 2 | hold_request << 3 | output_enable << 4;
}

Status status_of(int data) {
    return Status{(data & 1) != 0, (data & 2) != 0, (data & 4) != 0, (data & 8) != 0, static_cast<State>((data >> 4) & 0xf)};
}

const char* state_name(State state) {
    static const char* const names[] = {"START", "FREE", "TRIAL", "NEIGHBOUR", "FINAL", "RELEASED",
                                        "LOCKED", "DRAIN", "HOLD", "PARK", "LOST", "FAIL"};
    const auto index = static_cast<unsigned>(state);
    return index < sizeof names / sizeof names[0] ? names[index] : "unknown";
}

// PRESET CONTROLLER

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

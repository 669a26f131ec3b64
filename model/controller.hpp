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

bool operator==(const ControlOutputs& a, const ControlOutputs& b);
inline bool operator!=(const ControlOutputs& a, const ControlOutputs& b) { return !(a == b); }

// REGISTERS
enum Register { reg_ctrl = 0, reg_status = 1, reg_result = 2, reg_icp0 = 3, reg_override = 7 };

constexpr int reset_channel = 3;
constexpr int reset_sync_edges = 2; // rising ref edges from pg to the release of the register reset

int ctrl_value(int channel, bool run = true, bool hold_request = false, bool output_enable = true);

// STATUS: [0] lock, [1] lor, [2] cal_fail, [3] held, [7:4] state
enum class State { start, free, trial, neighbour, final, released, locked, drain, hold, park, lost, fail };

struct Status {
    bool lock, lor, cal_fail, held;
    State state;
};

Status status_of(int data);
const char* state_name(State state);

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

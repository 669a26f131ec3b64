#include <stdexcept>

#include "controller.hpp"

namespace strobe::model {

bool rtl_controller_built() { return false; }

std::unique_ptr<Controller> make_rtl_controller() {
    throw std::runtime_error("this build carries no Verilated strobe_ctrl; make model-rtl builds one from rtl/strobe_ctrl.sv");
}

} // namespace strobe::model

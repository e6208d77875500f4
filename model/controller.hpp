// pll_ctrl, Verilated
#pragma once

#include "loop.hpp"

#include <memory>

namespace model {

std::unique_ptr<Controller> make_rtl_controller();

}  // namespace model

// pll_ctrl, Verilated
#pragma once

#include "loop.hpp"

#include <memory>

namespace model {

// Flops start at 0, or in the random version at values drawn from the seed, as at power-up.
// The random start needs the model built with --x-initial unique.
std::unique_ptr<Controller> make_rtl_controller();
std::unique_ptr<Controller> make_rtl_controller_random(int seed);

}  // namespace model

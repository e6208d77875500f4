// pll_ctrl, Verilated
#include "controller.hpp"

#include "Vpll_ctrl.h"
#include "verilated.h"

namespace model {

namespace {

class RtlController : public Controller {
public:
    explicit RtlController(int seed) : top_(seeded(context_, seed)) {}
    ~RtlController() override { top_.final(); }

    const ControllerOutputs& eval(const ControllerInputs& in) override
    {
        top_.clk_ref = in.clk_ref;
        top_.rst_n = in.rst_n;
        top_.fb = in.fb;
        top_.early = in.early;
        top_.late = in.late;
        top_.dout = in.dout;
        top_.vi_hi = in.vi_hi;
        top_.vi_lo = in.vi_lo;
        top_.at_rail = in.at_rail;
        top_.addr = static_cast<CData>(in.addr);
        top_.wdata = static_cast<CData>(in.wdata);
        top_.we = in.we;
        top_.eval();

        out_.therm = top_.therm;
        out_.slew = top_.slew;
        out_.dir = top_.dir;
        out_.icp_p = top_.icp_p;
        out_.icp_i = top_.icp_i;
        out_.nsel = top_.nsel;
        out_.en = top_.en;
        out_.hold = top_.hold;
        out_.cal = top_.cal;
        out_.dac = top_.dac;
        out_.dclk = top_.dclk;
        out_.wclk = top_.wclk;
        out_.lock = top_.lock;
        out_.lol = top_.lol;
        out_.rdata = top_.rdata;
        return out_;
    }

private:
    // The model draws its initial state as it is built, so the context is set up first
    static VerilatedContext* seeded(VerilatedContext& context, int seed)
    {
        if (seed != 0) {
            context.randReset(2);
            context.randSeed(seed);
        }
        return &context;
    }

    VerilatedContext context_;
    Vpll_ctrl top_;
    ControllerOutputs out_;
};

}  // namespace

std::unique_ptr<Controller> make_rtl_controller()
{
    return std::make_unique<RtlController>(0);
}

std::unique_ptr<Controller> make_rtl_controller_random(int seed)
{
    if (seed == 0)
        throw Error("a random start needs a seed other than 0");
    return std::make_unique<RtlController>(seed);
}

}  // namespace model

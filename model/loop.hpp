// Event-driven loop: the analog plant between events, the controller at its clock edges
#pragma once

#include "blocks.hpp"
#include "params.hpp"

#include <cstdint>
#include <limits>
#include <memory>

namespace model {

struct ControllerInputs {
    bool clk_ref = false;
    bool rst_n = false;
    bool fb = false;
    bool early = false;
    bool late = false;
    bool dout = false;
    bool vi_hi = false;
    bool vi_lo = false;
    bool at_rail = true;
    int addr = 0;
    int wdata = 0;
    bool we = false;
};

struct ControllerOutputs {
    std::uint16_t therm = 0;  // t1 in bit 0
    std::uint16_t slew = 0;   // s1 in bit 0
    bool dir = true;
    int icp_p = 0;
    int icp_i = 0;
    int nsel = 3;
    bool en = false;
    bool hold = true;
    bool cal = false;
    int dac = 0;
    bool dclk = false;
    bool wclk = false;
    bool lock = false;
    bool lol = false;
    int rdata = 0;
};

class Controller {
public:
    virtual ~Controller() = default;
    virtual const ControllerOutputs& eval(const ControllerInputs& inputs) = 0;
};

// Observers of the loop, all optional
class Recorder {
public:
    virtual ~Recorder() = default;
    virtual void reference_edge(double) {}
    virtual void feedback_edge(double) {}
    virtual void pair(double /*t_ref*/, double /*error*/) {}
    virtual void lock(double /*t*/, bool /*level*/) {}
    virtual void band(double /*t*/, int /*units*/) {}

    // Every evaluation of the controller, whether or not an output moved
    virtual void outputs(double /*t*/, const ControllerOutputs& /*before*/, const ControllerOutputs& /*after*/) {}
};

// Settings of a run without the controller
struct FixedSettings {
    int ratio = 16;
    int band = 0;
    int icp_base = 6;
    bool enable = true;
};

class Loop {
public:
    // The reference's first edge is at first_edge; the plant starts at rest at Vmid
    Loop(const Params& params, const RingTable& table, const FixedSettings& fixed, double first_edge);

    // Hand the loop to a controller, held in reset until release_at
    void attach(Controller& controller, double release_at, double duty_pct, double offset_pct);

    void run_until(double stop);

    // Pull rst_n low at once and release it at release_at
    void assert_reset(double release_at);

    // Register port, applied on the next rising reference edge
    void write_register(int addr, int data);
    int read_register(int addr);

    // Outputs that an unreset controller may leave on the plant at power-up, before attach()
    void preset_outputs(const ControllerOutputs& outputs);

    void start_at(double t);
    void set_voltages(double vi, double vp);
    void drift(const RingTable& from, const RingTable& to, double start, double duration);

    double now() const { return now_; }
    double vi() const { return vi_.v; }
    double vp() const { return vp_.v; }
    double frequency() const;
    double band_position() const { return bank_.position(now_); }
    int units_on() const { return bank_.units_on(); }
    const BankDriver& bank() const { return bank_; }
    bool locked() const { return outputs_.lock; }
    const ControllerOutputs& outputs() const { return outputs_; }
    int register_address() const { return inputs_.addr; }

    Reference reference;
    Divider divider;
    Recorder* recorder = nullptr;

private:
    enum class Event {
        stop,
        reference_rise,
        late_sample,
        early_sample,
        pfd_reset,
        divider_count,
        feedback_edge,
        bank,
        drift,
        release,
    };

    void rebuild();
    void advance(double dt);
    void handle(Event event, double t);
    void evaluate();
    void clock(bool& pin, bool& other);
    void apply(const ControllerOutputs& next);
    void set_codes(int icp_p, int icp_i);

    const Params* params_;
    double vdd_;
    double vmid_;
    double period_;

    Pfd pfd_;
    Pump proportional_pump_;
    Pump integral_pump_;
    ProportionalNode vp_;
    IntegralNode vi_;
    Ring ring_;
    BankDriver bank_;
    LockWindow lockwin_;
    ViWindow window_;
    DutyMonitor monitor_;

    Controller* controller_ = nullptr;
    ControllerInputs inputs_;
    ControllerOutputs outputs_;
    double release_at_ = never;
    bool write_pending_ = false;
    int write_addr_ = 0;
    int write_data_ = 0;

    long next_reference_ = 0;
    double now_ = 0;

    // segment
    RingMotion motion_;
    double proportional_current_ = 0;
    double integral_current_ = 0;
    double bank_event_ = never;
    double crossing_ = std::numeric_limits<double>::quiet_NaN();
    bool dirty_ = false;
};

}  // namespace model

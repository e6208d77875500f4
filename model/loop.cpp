// Event-driven loop
#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace model {

namespace {

std::uint16_t thermometer(int band)
{
    return static_cast<std::uint16_t>((1u << band) - 1);
}

RampTiming ramp_timing(const Params& params)
{
    const auto record = [&params](const char* name) {
        return params.has(name) ? params.get(name) : std::numeric_limits<double>::quiet_NaN();
    };
    return {record("ramp"), record("ramp_delay"), record("ramp_flag"), record("ramp_preset")};
}

}  // namespace

Loop::Loop(const Params& params, const RingTable& table, const FixedSettings& fixed, double first_edge)
    : reference(1 / params.positive("fref"), first_edge),
      divider(fixed.ratio, params.get("div_delay")),
      params_(&params),
      vdd_(params.positive("vdd")),
      vmid_(params.positive("vmid")),
      period_(1 / params.positive("fref")),
      pfd_(params.get("t_reset")),
      vp_(params.positive("rp") + params.get("zmid"), params.positive("cp") + params.get("cvp"), vmid_),
      vi_(params.positive("ci") + params.get("cvi"), params.get("ileak_vi"), vmid_),
      ring_(params.rings(table)),
      bank_(vdd_, ramp_timing(params), params.unit.empty() ? nullptr : &params.unit),
      lockwin_(0),
      window_(0, 0),
      monitor_(50, 0)
{
    if (fixed.ratio < 10 || fixed.ratio > 16 || fixed.ratio % 2)
        throw Error("N must be 10, 12, 14 or 16");
    if (fixed.band < 0 || fixed.band >= band_count)
        throw Error("band must be one of 0 to 15");
    now_ = std::min(0.0, first_edge);

    outputs_.therm = thermometer(fixed.band);
    outputs_.slew = 0;
    outputs_.dir = true;
    outputs_.icp_p = outputs_.icp_i = std::min(code_count - 1, fixed.icp_base + fixed.band);
    outputs_.nsel = fixed.ratio / 2 - 5;
    outputs_.en = fixed.enable;
    outputs_.hold = false;
    bank_.drive(outputs_.therm, outputs_.slew, outputs_.dir, now_);
    set_codes(outputs_.icp_p, outputs_.icp_i);
    rebuild();
}

void Loop::attach(Controller& controller, double release_at, double duty_pct, double offset_pct)
{
    controller_ = &controller;
    lockwin_ = LockWindow(params_->positive("tw"));
    window_ = ViWindow(params_->get("vt_hi"), params_->get("vt_lo"));
    monitor_ = DutyMonitor(duty_pct, offset_pct);
    release_at_ = release_at;
    inputs_ = ControllerInputs{};
    evaluate();
    rebuild();
}

// Verilator starts every flop at 0, or at random with a seed, and runs an
// asynchronous reset branch only on an edge. A reset that is still low from
// attach() therefore gets one rising edge of each clock, which loads the reset
// values as the level-sensitive reset of the silicon would. A reset pulled
// later needs no clock.
void Loop::assert_reset(double release_at)
{
    if (controller_ == nullptr)
        throw Error("no controller to reset");
    if (inputs_.rst_n) {
        inputs_.rst_n = false;
        evaluate();
    } else {
        for (bool* pin : {&inputs_.clk_ref, &inputs_.fb}) {
            *pin = true;
            evaluate();
            *pin = false;
            evaluate();
        }
    }
    release_at_ = release_at;
    rebuild();
}

void Loop::preset_outputs(const ControllerOutputs& outputs)
{
    if (controller_ != nullptr)
        throw Error("the plant's power-up outputs go in before a controller is attached");
    apply(outputs);
    rebuild();
}

void Loop::start_at(double t)
{
    if (t > reference.edge(next_reference_))
        throw Error("the loop cannot start after its next reference edge");
    now_ = t;
    rebuild();
}

void Loop::set_voltages(double vi, double vp)
{
    vi_.v = vi;
    vp_.v = vp;
    rebuild();
}

void Loop::drift(const RingTable& from, const RingTable& to, double start, double duration)
{
    ring_.drift(params_->rings(from), params_->rings(to), start, duration);
    rebuild();
}

double Loop::frequency() const
{
    return ring_.state(bank_.position(now_), bank_.rate(now_), vi_.v, vp_.v, now_).hz;
}

void Loop::write_register(int addr, int data)
{
    if (write_pending_)
        throw Error("a register write is already waiting");
    write_pending_ = true;
    write_addr_ = addr;
    write_data_ = data;
}

int Loop::read_register(int addr)
{
    if (controller_ == nullptr)
        throw Error("no controller to read");
    inputs_.addr = addr;
    evaluate();
    if (dirty_)
        rebuild();
    return outputs_.rdata;
}

void Loop::set_codes(int icp_p, int icp_i)
{
    const double reset_delay = params_->get("t_reset");
    const Params& p = *params_;
    proportional_pump_ = Pump(p.codes(p.ip_up).at(icp_p), p.codes(p.ip_dn).at(icp_p),
                              p.codes(p.qsw_p).interpolated(icp_p), reset_delay, vdd_);
    integral_pump_ = Pump(p.codes(p.ii_up).at(icp_i), p.codes(p.ii_dn).at(icp_i),
                          p.codes(p.qsw_i).interpolated(icp_i), reset_delay, vdd_);
}

// Segment from the present state to the next event

void Loop::rebuild()
{
    const bool pumping = outputs_.en;
    proportional_current_ = pumping ? proportional_pump_.current(pfd_.up(), pfd_.dn(), vp_.v) : 0;
    integral_current_ = pumping ? integral_pump_.current(pfd_.up(), pfd_.dn(), vi_.v) : 0;

    const RingState ring = ring_.state(bank_.position(now_), bank_.rate(now_), vi_.v, vp_.v, now_);
    const double vi_slope = outputs_.hold ? 0 : vi_.slope(integral_current_);
    motion_.hz = ring.hz;
    motion_.rate = ring.per_vi * vi_slope + ring.per_second;
    motion_.swing = ring.per_vp * (vp_.target(proportional_current_) - vp_.v);
    motion_.tau = vp_.time_constant();
    bank_event_ = bank_.next_event(now_);
    crossing_ = std::nan("");
    dirty_ = false;
}

// Events that change no current, no band and no table carry the segment on
// in closed form, so the ring is linearised again only where something moved.
void Loop::advance(double dt)
{
    if (!(dt > 0))
        return;
    const double decay = std::expm1(-dt / motion_.tau);
    divider.to_go -= motion_.cycles(dt, decay);
    motion_.shift(dt, decay);
    vp_.relax(1 + decay, proportional_current_);
    if (outputs_.hold)
        vi_.v = vmid_;
    else
        vi_.advance(dt, integral_current_);
    now_ += dt;
}

void Loop::run_until(double stop)
{
    while (true) {
        Event event = Event::stop;
        double next = std::max(stop, now_);
        auto consider = [&](double t, Event candidate) {
            if (t < next) {
                next = t;
                event = candidate;
            }
        };
        consider(reference.edge(next_reference_), Event::reference_rise);
        consider(lockwin_.late_sample, Event::late_sample);
        consider(lockwin_.early_sample, Event::early_sample);
        consider(pfd_.reset_time(), Event::pfd_reset);
        consider(divider.next_time(), Event::feedback_edge);
        consider(bank_event_, Event::bank);
        if (ring_.drift_start() > now_)
            consider(ring_.drift_start(), Event::drift);
        else if (ring_.drift_end() > now_)
            consider(ring_.drift_end(), Event::drift);
        consider(release_at_, Event::release);

        // The ring's count is solved for once a segment, and only when it can come first
        if (std::isnan(crossing_) && motion_.most_cycles(next - now_) >= divider.to_go)
            crossing_ = now_ + motion_.time_to(divider.to_go);
        if (!std::isnan(crossing_))
            consider(crossing_, Event::divider_count);

        // Events that only sample or schedule leave the plant where it is,
        // since the segment's closed form covers them exactly.
        if (event != Event::late_sample && event != Event::early_sample && event != Event::divider_count)
            advance(next - now_);
        if (event == Event::stop)
            return;
        handle(event, next);
        if (dirty_)
            rebuild();
    }
}

void Loop::handle(Event event, double t)
{
    switch (event) {
    case Event::stop:
        break;

    case Event::reference_rise: {
        ++next_reference_;
        dirty_ = true;
        if (recorder)
            recorder->reference_edge(t);
        if (pfd_.reference(t) && recorder)
            recorder->pair(pfd_.reference_time(), pfd_.error());
        if (controller_ == nullptr)
            break;
        lockwin_.late_sample = t + lockwin_.window;
        const bool writing = write_pending_;
        if (writing) {
            inputs_.addr = write_addr_;
            inputs_.wdata = write_data_;
            inputs_.we = true;
            write_pending_ = false;
        }
        clock(inputs_.clk_ref, inputs_.fb);
        if (writing)
            inputs_.we = false;
        break;
    }

    case Event::late_sample:
        lockwin_.late = pfd_.waiting_for_feedback();
        lockwin_.late_sample = never;
        break;

    case Event::early_sample:
        lockwin_.early = pfd_.waiting_for_reference();
        lockwin_.early_sample = never;
        break;

    case Event::pfd_reset:
        dirty_ = true;
        if (outputs_.en) {
            vp_.inject(proportional_pump_.extra_charge());
            if (!outputs_.hold)
                vi_.inject(integral_pump_.extra_charge());
        }
        pfd_.reset();
        break;

    case Event::divider_count:
        divider.count(t);
        crossing_ = std::nan("");
        break;

    case Event::feedback_edge:
        dirty_ = true;
        divider.pop();
        if (recorder)
            recorder->feedback_edge(t);
        if (pfd_.feedback(t) && recorder)
            recorder->pair(pfd_.reference_time(), pfd_.error());
        if (controller_) {
            lockwin_.early_sample = t + lockwin_.window;
            clock(inputs_.fb, inputs_.clk_ref);
        }
        break;

    case Event::bank:
        dirty_ = true;
        bank_.update(t);
        break;

    case Event::drift:
        dirty_ = true;
        break;

    case Event::release:
        release_at_ = never;
        inputs_.rst_n = true;
        evaluate();
        break;
    }
}

// pll_ctrl acts on rising edges only, so a clock's falling edge needs no
// event of its own. It is given with the other clock's next rising edge, or
// just before its own when the other clock has not risen in between.
void Loop::clock(bool& pin, bool& other)
{
    if (pin) {
        pin = false;
        evaluate();
    }
    pin = true;
    other = false;
    evaluate();
}

void Loop::evaluate()
{
    inputs_.early = lockwin_.early;
    inputs_.late = lockwin_.late;
    inputs_.dout = monitor_.dout;
    inputs_.vi_hi = window_.high;
    inputs_.vi_lo = window_.low;
    inputs_.at_rail = bank_.at_rail(now_);
    apply(controller_->eval(inputs_));
}

void Loop::apply(const ControllerOutputs& next)
{
    if (next.en != outputs_.en || next.hold != outputs_.hold)
        dirty_ = true;
    if (next.therm != outputs_.therm || next.slew != outputs_.slew || next.dir != outputs_.dir) {
        dirty_ = true;
        bank_.drive(next.therm, next.slew, next.dir, now_);
        if (recorder && next.therm != outputs_.therm)
            recorder->band(now_, bank_.units_on());
    }
    if (next.icp_p != outputs_.icp_p || next.icp_i != outputs_.icp_i) {
        dirty_ = true;
        set_codes(next.icp_p, next.icp_i);
    }
    if (next.nsel != outputs_.nsel)
        divider.ratio = 2 * (next.nsel + 5);
    if (next.wclk && !outputs_.wclk)
        window_.evaluate(vi_.v);
    if (next.dclk && !outputs_.dclk)
        monitor_.evaluate(next.cal, next.dac);
    const bool lock_changed = next.lock != outputs_.lock;
    if (recorder) {
        const ControllerOutputs before = outputs_;
        outputs_ = next;
        recorder->outputs(now_, before, outputs_);
    } else {
        outputs_ = next;
    }
    if (lock_changed && recorder)
        recorder->lock(now_, next.lock);
}

}  // namespace model

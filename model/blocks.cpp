// Blocks of the loop model
#include "blocks.hpp"

#include <algorithm>
#include <bitset>

namespace model {

// PFD

bool Pfd::reference(double t)
{
    if (up_)
        return false;
    up_ = true;
    up_since_ = t;
    return complete(t);
}

bool Pfd::feedback(double t)
{
    if (dn_)
        return false;
    dn_ = true;
    dn_since_ = t;
    return complete(t);
}

bool Pfd::complete(double t)
{
    if (!(up_ && dn_))
        return false;
    reset_at_ = t + reset_delay;
    return true;
}

void Pfd::reset()
{
    up_ = false;
    dn_ = false;
    reset_at_ = never;
}

// Pumps

Pump::Pump(double up, double dn, double switch_charge, double reset_delay, double vdd)
    : up_current(up), dn_current(dn), extra_(switch_charge - (up - dn) * reset_delay), vdd_(vdd)
{
}

double Pump::current(bool up, bool dn, double v) const
{
    double current = 0;
    if (up)
        current += up_current * std::clamp((vdd_ - v) / window_margin, 0.0, 1.0);
    if (dn)
        current -= dn_current * std::clamp(v / window_low, 0.0, 1.0);
    return current;
}

// Ring phase

double RingMotion::frequency(double dt) const
{
    return hz + rate * dt - swing * std::expm1(-dt / tau);
}

double RingMotion::cycles(double dt) const
{
    return cycles(dt, std::expm1(-dt / tau));
}

double RingMotion::cycles(double dt, double decay) const
{
    return hz * dt + 0.5 * rate * dt * dt + swing * (dt + tau * decay);
}

double RingMotion::most_cycles(double dt) const
{
    return hz * dt + 0.5 * std::max(rate, 0.0) * dt * dt + std::max(swing, 0.0) * dt;
}

void RingMotion::shift(double dt, double decay)
{
    hz += rate * dt - swing * decay;
    swing *= 1 + decay;
}

double RingMotion::time_to(double target) const
{
    if (target <= 0)
        return 0;
    if (!(hz > 0))
        return never;

    // Start from the quadratic that matches f and its slope at the start
    const double curvature = rate + swing / tau;
    const double discriminant = hz * hz + 2 * curvature * target;
    double dt = discriminant > 0 ? 2 * target / (hz + std::sqrt(discriminant)) : target / hz;

    // Newton, with bisection once a bracket is known and a step leaves it
    double low = 0;
    double high = never;
    for (int iteration = 0; iteration < 100; ++iteration) {
        const double decay = std::expm1(-dt / tau);
        const double miss = cycles(dt, decay) - target;
        if (miss > 0)
            high = dt;
        else
            low = dt;
        const double slope = hz + rate * dt - swing * decay;
        double next = slope > 0 ? dt - miss / slope : never;
        if (!(next > low && next < high))
            next = std::isinf(high) ? 2 * std::max(dt, low) : 0.5 * (low + high);
        if (next > 1e3 * target / hz)
            return never;
        if (std::fabs(next - dt) < 1e-18)
            return next;
        dt = next;
    }
    return dt;
}

// Ring

void Ring::drift(const RingTable& from, const RingTable& to, double start, double duration)
{
    if (!(duration > 0))
        throw Error("drift duration must be positive");
    from_ = &from;
    to_ = &to;
    drift_start_ = start;
    drift_duration_ = duration;
}

RingSample Ring::band_sample(const RingTable& table, double position, double position_rate, double vi, double vp,
                             double& per_position) const
{
    const double top = band_count - 1;
    position = std::clamp(position, 0.0, top);
    const int low = std::min(static_cast<int>(position), band_count - 1);
    double fraction = position - low;
    if (fraction < 1e-12)
        fraction = 0;

    // Between bands, or leaving a band, blend with the neighbour it moves towards
    int other = low;
    if (fraction > 0)
        other = low + 1;
    else if (position_rate > 0 && low < band_count - 1)
        other = low + 1;
    else if (position_rate < 0 && low > 0)
        other = low - 1;

    const RingSample here = table.at(low, vi, vp);
    if (other == low) {
        per_position = 0;
        return here;
    }
    const RingSample next = table.at(other, vi, vp);
    if (other < low) {
        per_position = here.hz - next.hz;
        return here;
    }
    per_position = next.hz - here.hz;
    RingSample blend;
    blend.hz = here.hz + fraction * (next.hz - here.hz);
    blend.per_vi = here.per_vi + fraction * (next.per_vi - here.per_vi);
    blend.per_vp = here.per_vp + fraction * (next.per_vp - here.per_vp);
    return blend;
}

RingState Ring::state(double position, double position_rate, double vi, double vp, double t) const
{
    double per_position = 0;
    const RingSample from = band_sample(*from_, position, position_rate, vi, vp, per_position);
    RingState state{from.hz, from.per_vi, from.per_vp, per_position * position_rate};
    if (from_ == to_ || t <= drift_start_)
        return state;

    double to_per_position = 0;
    const RingSample to = band_sample(*to_, position, position_rate, vi, vp, to_per_position);
    if (t >= drift_end()) {
        return {to.hz, to.per_vi, to.per_vp, to_per_position * position_rate};
    }
    const double w = (t - drift_start_) / drift_duration_;
    state.hz = (1 - w) * from.hz + w * to.hz;
    state.per_vi = (1 - w) * from.per_vi + w * to.per_vi;
    state.per_vp = (1 - w) * from.per_vp + w * to.per_vp;
    state.per_second = ((1 - w) * per_position + w * to_per_position) * position_rate +
                       (to.hz - from.hz) / drift_duration_;
    return state;
}

// Divider

void Divider::count(double t)
{
    push(t + delay);
    to_go += ratio;
}

void Divider::push(double t)
{
    if (pending_count_ == static_cast<int>(pending_.size()))
        throw Error("divider has more edges in flight than its delay allows");
    pending_[pending_count_++] = t;
}

void Divider::pop()
{
    for (int i = 1; i < pending_count_; ++i)
        pending_[i - 1] = pending_[i];
    --pending_count_;
}

// Bank driver

namespace {

constexpr double rail_tolerance = 1e-9;

bool line_set(std::uint16_t bits, int line)
{
    return (bits >> line) & 1;
}

}  // namespace

double BankDriver::Bus::arrival() const
{
    if (!(speed > 0) || from == target)
        return start;
    return start + std::fabs(target - from) / speed;
}

double BankDriver::Bus::value(double t) const
{
    if (t <= start || !(speed > 0))
        return from;
    const double swing = speed * (t - start);
    return from < target ? std::min(from + swing, target) : std::max(from - swing, target);
}

bool BankDriver::Bus::moving(double t) const
{
    return speed > 0 && from != target && t >= start && t < arrival();
}

BankDriver::BankDriver(double vdd, const RampTiming& timing, const UnitCurve* curve)
    : vdd_(vdd), timing_(timing), curve_(curve)
{
}

void BankDriver::need_ramp() const
{
    if (curve_ == nullptr || curve_->empty() || !(timing_.ramp > 0) || !(timing_.delay >= 0) ||
        !(timing_.flag > 0) || !(timing_.preset > 0))
        throw Error("a slewed band step needs the 'ramp', 'ramp_delay', 'ramp_flag', 'ramp_preset' and 'unit' records");
}

void BankDriver::move_bus(double t, double start, double target, double full_swing)
{
    const double from = bus_.value(t);
    bus_ = {from, start, vdd_ / full_swing, target};
}

void BankDriver::drive(std::uint16_t therm, std::uint16_t slew, bool dir, double t)
{
    slew &= 0x7fff;
    if (slew)
        need_ramp();
    const bool was_slewing = slew_ != 0;
    const bool slewing = slew != 0;
    const double far_rail = dir ? vdd_ : 0;
    const double start_rail = dir ? 0 : vdd_;

    if (slewing && !was_slewing) {
        // The bus holds for the dead time, then ramps. The flag stays low from when it leaves
        // until ramp_flag after s, and never rises before the bus is there.
        move_bus(t, t + timing_.delay, far_rail, timing_.ramp);
        ramping_ = bus_.from != bus_.target;
        leave_at_ = bus_.start;
        flag_at_ = std::max(t + timing_.flag, bus_.arrival());
    } else if (slewing && dir != dir_) {
        move_bus(t, std::max(t, bus_.start), far_rail, timing_.ramp);
        flag_at_ = std::max(flag_at_, bus_.arrival());
    } else if (!slewing && (was_slewing || dir != dir_)) {
        // With no preset time on file the bus is taken at its rail at once. It can only matter to a
        // later slewed step, and that stops on the missing record.
        ramping_ = false;
        if (timing_.preset > 0)
            move_bus(t, t, start_rail, timing_.preset);
        else
            bus_ = {start_rail, t, 0, start_rail};
    }

    therm_ = therm & 0x7fff;
    slew_ = slew;
    dir_ = dir;
    units_on_ = static_cast<int>(std::bitset<15>(therm_).count());
}

void BankDriver::update(double t)
{
    if (bus_.speed > 0 && bus_.from != bus_.target && t >= bus_.arrival() - 1e-15)
        bus_ = {bus_.target, t, 0, bus_.target};
}

double BankDriver::bus(double t) const
{
    return bus_.value(t);
}

bool BankDriver::at_rail(double t) const
{
    if (ramping_ && t >= leave_at_ && t < flag_at_)
        return false;
    const double v = bus_.value(t);
    return v <= rail_tolerance || v >= vdd_ - rail_tolerance;
}

double BankDriver::gate(int line, double t) const
{
    if (line_set(slew_, line))
        return bus_.value(t);
    return line_set(therm_, line) ? vdd_ : 0;
}

double BankDriver::position(double t) const
{
    if (slew_ == 0)
        return units_on_;
    const double slewed = curve_->share(bus_.value(t));
    double position = 0;
    for (int line = 0; line < 15; ++line) {
        if (line_set(slew_, line))
            position += slewed;
        else if (line_set(therm_, line))
            position += 1;
    }
    return position;
}

double BankDriver::rate(double t) const
{
    if (slew_ == 0 || !bus_.moving(t))
        return 0;
    const bool rising = bus_.target > bus_.from;
    // slope on the side the bus is heading to, so a breakpoint starts the next piece
    const double probe = bus_.value(t) + (rising ? 1e-9 : -1e-9);
    const double lines = static_cast<double>(std::bitset<15>(slew_).count());
    return lines * curve_->slope(probe) * (rising ? 1 : -1) * bus_.speed;
}

double BankDriver::next_event(double t) const
{
    if (!(bus_.speed > 0) || bus_.from == bus_.target)
        return never;
    if (t < bus_.start)
        return bus_.start;
    const double arrival = bus_.arrival();
    if (t >= arrival)
        return never;
    double next = arrival;
    if (slew_ != 0) {
        const double v = bus_.value(t);
        const bool rising = bus_.target > bus_.from;
        for (double breakpoint : curve_->gates()) {
            const double ahead = rising ? breakpoint - v : v - breakpoint;
            const double before_target = rising ? bus_.target - breakpoint : breakpoint - bus_.target;
            if (ahead > 1e-9 && before_target > 0)
                next = std::min(next, t + ahead / bus_.speed);
        }
    }
    return next;
}

int BankDriver::units_on() const
{
    return units_on_;
}

}  // namespace model

// Blocks of the loop model
#include "blocks.hpp"

#include <algorithm>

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

BankDriver::BankDriver(double vdd, double ramp_time, const UnitCurve* curve)
    : vdd_(vdd), ramp_time_(ramp_time), curve_(curve)
{
}

void BankDriver::need_ramp() const
{
    if (curve_ == nullptr || curve_->empty() || !(ramp_time_ > 0))
        throw Error("a slewed band step needs the 'ramp' and 'unit' records");
}

double BankDriver::gate(const Line& line, double t) const
{
    if (!line.moving)
        return line.on ? vdd_ : 0;
    const double swing = vdd_ * (t - line.start_time) / ramp_time_;
    return std::clamp(line.on ? line.start_gate + swing : line.start_gate - swing, 0.0, vdd_);
}

double BankDriver::gate_rate(const Line& line) const
{
    return (line.on ? 1 : -1) * vdd_ / ramp_time_;
}

void BankDriver::drive(std::uint16_t therm, bool slow, double t)
{
    for (int k = 0; k < static_cast<int>(lines_.size()); ++k) {
        Line& line = lines_[k];
        const bool on = (therm >> k) & 1;
        if (!slow && line.moving)
            line.moving = false;
        if (on == line.on)
            continue;
        if (slow) {
            need_ramp();
            line.start_gate = gate(line, t);
            line.start_time = t;
            line.moving = true;
        }
        line.on = on;
    }
    units_on_ = static_cast<int>(std::count_if(lines_.begin(), lines_.end(), [](const Line& l) { return l.on; }));
    moving_ = static_cast<int>(std::count_if(lines_.begin(), lines_.end(), [](const Line& l) { return l.moving; }));
}

void BankDriver::update(double t)
{
    for (Line& line : lines_) {
        if (!line.moving)
            continue;
        const double rail = line.on ? vdd_ : 0;
        const double end = line.start_time + std::fabs(rail - line.start_gate) / vdd_ * ramp_time_;
        if (t >= end - 1e-15) {
            line.moving = false;
            --moving_;
        }
    }
}

double BankDriver::position(double t) const
{
    if (moving_ == 0)
        return units_on_;
    double position = 0;
    for (const Line& line : lines_) {
        if (line.moving)
            position += curve_->share(gate(line, t));
        else if (line.on)
            position += 1;
    }
    return position;
}

double BankDriver::rate(double t) const
{
    if (moving_ == 0)
        return 0;
    double rate = 0;
    for (const Line& line : lines_) {
        if (!line.moving)
            continue;
        const double g = gate(line, t);
        // slope on the side the gate is heading to, so a breakpoint starts the next piece
        const double probe = g + (line.on ? 1e-9 : -1e-9);
        rate += curve_->slope(probe) * gate_rate(line);
    }
    return rate;
}

double BankDriver::next_event(double t) const
{
    double next = never;
    if (moving_ == 0)
        return next;
    for (const Line& line : lines_) {
        if (!line.moving)
            continue;
        const double g = gate(line, t);
        const double rail = line.on ? vdd_ : 0;
        double target = rail;
        for (double breakpoint : curve_->gates()) {
            const double ahead = line.on ? breakpoint - g : g - breakpoint;
            if (ahead > 1e-9 && std::fabs(breakpoint - g) < std::fabs(target - g))
                target = breakpoint;
        }
        if (line.on ? target > rail : target < rail)
            target = rail;
        next = std::min(next, t + std::fabs(target - g) / vdd_ * ramp_time_);
    }
    return next;
}

int BankDriver::units_on() const
{
    return units_on_;
}

bool BankDriver::moving() const
{
    return moving_ > 0;
}

}  // namespace model

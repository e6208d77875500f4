// Blocks of the loop model, one class a block
#pragma once

#include "params.hpp"

#include <array>
#include <cmath>
#include <cstdint>
#include <limits>

namespace model {

constexpr double pi = 3.14159265358979323846;
constexpr double never = std::numeric_limits<double>::infinity();

// Reference edges, with an optional sinusoidal phase modulation
class Reference {
public:
    Reference(double period, double first_edge) : period(period), first_edge(first_edge) {}

    double edge(long index) const
    {
        const double t = first_edge + index * period;
        if (amplitude == 0 || t < modulation_start)
            return t;
        return t + amplitude * std::sin(2 * pi * modulation_hz * (t - modulation_start));
    }

    void modulate(double amplitude_s, double frequency_hz, double start)
    {
        amplitude = amplitude_s;
        modulation_hz = frequency_hz;
        modulation_start = start;
    }

    double period;
    double first_edge;
    double amplitude = 0;
    double modulation_hz = 0;
    double modulation_start = 0;
};

// Tri-state PFD with a delayed reset
class Pfd {
public:
    explicit Pfd(double reset_delay) : reset_delay(reset_delay) {}

    // Each returns true when the edge completes a pair, whose error is then in error()
    bool reference(double t);
    bool feedback(double t);
    void reset();

    bool up() const { return up_; }
    bool dn() const { return dn_; }
    double reset_time() const { return reset_at_; }
    double error() const { return dn_since_ - up_since_; }
    double reference_time() const { return up_since_; }

    // Logical state as lockwin sees it, an edge in and its partner not yet
    bool waiting_for_feedback() const { return up_ && !dn_; }
    bool waiting_for_reference() const { return dn_ && !up_; }

    double reset_delay;

private:
    bool complete(double t);

    bool up_ = false;
    bool dn_ = false;
    double up_since_ = 0;
    double dn_since_ = 0;
    double reset_at_ = never;
};

// Charge pump at one code
class Pump {
public:
    Pump() = default;
    Pump(double up, double dn, double switch_charge, double reset_delay, double vdd);

    // The up source loses headroom above the window and the down sink below
    // it. Both currents fall linearly to zero at the rail they approach.
    double current(bool up, bool dn, double v) const;

    // Charge at the end of a pulse pair beyond what the currents give, so that
    // a zero-error cycle leaves exactly the measured net switch charge.
    double extra_charge() const { return extra_; }

    double up_current = 0;
    double dn_current = 0;

    static constexpr double window_low = 0.35;
    static constexpr double window_margin = 0.4;

private:
    double extra_ = 0;
    double vdd_ = 1.8;
};

// vp: Rp in series with Vmid's source resistance, Cp and the ring's vp load
class ProportionalNode {
public:
    ProportionalNode(double resistance, double capacitance, double vmid)
        : resistance(resistance), capacitance(capacitance), vmid(vmid), v(vmid)
    {
    }

    double time_constant() const { return resistance * capacitance; }
    double target(double current) const { return vmid + current * resistance; }

    void advance(double dt, double current) { relax(std::exp(-dt / time_constant()), current); }

    // Same, given the share of the distance to the target that remains
    void relax(double remaining, double current)
    {
        const double end = target(current);
        v = end + (v - end) * remaining;
    }

    void inject(double charge) { v += charge / capacitance; }

    double resistance;
    double capacitance;
    double vmid;
    double v;
};

// vi: Ci with the ring's vi load, and the leakage on vi
class IntegralNode {
public:
    IntegralNode(double capacitance, double leakage, double vmid)
        : capacitance(capacitance), leakage(leakage), v(vmid)
    {
    }

    double slope(double current) const { return (current + leakage) / capacitance; }
    void advance(double dt, double current) { v += slope(current) * dt; }
    void inject(double charge) { v += charge / capacitance; }

    double capacitance;
    double leakage;
    double v;
};

// Frequency of the ring and its rates of change at a segment's start
struct RingState {
    double hz = 0;
    double per_vi = 0;
    double per_vp = 0;
    double per_second = 0;
};

// Ring phase over a segment. The frequency is linear in vi and vp about the
// segment's start, vi ramps and vp relaxes towards its target:
//   f(t) = hz + rate t + swing (1 - exp(-t / tau))
struct RingMotion {
    double hz = 0;
    double rate = 0;
    double swing = 0;
    double tau = 1;

    double frequency(double dt) const;
    double cycles(double dt) const;
    double cycles(double dt, double decay) const;

    // Cheap bound on cycles(dt), so that most checks need no exponential
    double most_cycles(double dt) const;

    // Moves the segment's start by dt, with decay = expm1(-dt / tau)
    void shift(double dt, double decay);

    // Time to advance by the given cycles, never when the segment cannot get there
    double time_to(double target) const;
};

// Ring frequency from the measured table, optionally blended between two
// tables over time for supply and temperature drift
class Ring {
public:
    explicit Ring(const RingTable& table) : from_(&table), to_(&table) {}

    void drift(const RingTable& from, const RingTable& to, double start, double duration);
    double drift_start() const { return drift_start_; }
    double drift_end() const { return drift_start_ + drift_duration_; }

    // Band position is fractional while a unit is moving
    RingState state(double position, double position_rate, double vi, double vp, double t) const;

private:
    RingSample band_sample(const RingTable& table, double position, double position_rate, double vi, double vp,
                           double& per_position) const;

    const RingTable* from_;
    const RingTable* to_;
    double drift_start_ = never;
    double drift_duration_ = 0;
};

// div2 and div58: a rising output edge every N ring cycles, after a fixed delay
class Divider {
public:
    Divider(int ratio, double delay) : ratio(ratio), delay(delay), to_go(ratio) {}

    void count(double t);
    double next_time() const { return pending_count_ ? pending_[0] : never; }
    void pop();
    void push(double t);

    int ratio;
    double delay;
    double to_go;  // ring cycles to the next output edge

private:
    std::array<double, 4> pending_{};
    int pending_count_ = 0;
};

// lockwin: late samples up at ref + tw, early samples dn at fb + tw
class LockWindow {
public:
    explicit LockWindow(double window) : window(window) {}

    double window;
    bool early = false;
    bool late = false;
    double late_sample = never;
    double early_sample = never;
};

// vi_window: both comparators evaluate on wclk's rising edge and hold
class ViWindow {
public:
    ViWindow(double high, double low) : threshold_high(high), threshold_low(low) {}

    void evaluate(double vi)
    {
        high = vi > threshold_high;
        low = vi < threshold_low;
    }

    double threshold_high;
    double threshold_low;
    bool high = false;
    bool low = false;
};

// Duty-cycle monitor as a plant: the comparator decides on dclk's rising edge
class DutyMonitor {
public:
    DutyMonitor(double duty_pct, double offset_pct) : duty_pct(duty_pct), offset_pct(offset_pct) {}

    static double threshold_pct(int code) { return 37.6 + 0.8 * code; }

    // With cal set both filter inputs sit at vmid and only the offset remains
    void evaluate(bool cal, int code) { dout = (cal ? 50.0 : duty_pct) + offset_pct > threshold_pct(code); }

    double duty_pct;
    double offset_pct;
    bool dout = false;
};

// Timing of bank_driver's shared ramp, NaN where the parameter file has no record
struct RampTiming {
    double ramp = 0;    // rail to rail once the bus moves
    double delay = 0;   // from s to the bus leaving its rail
    double flag = 0;    // from s to at_rail rising at the far rail
    double preset = 0;  // rail to rail with no s set
};

// bank_driver: a line follows its t at once while its s is low, and the shared ramp bus while its
// s is high. The bus rests at dir's starting rail with no s set and ramps to the far rail once an
// s is set.
class BankDriver {
public:
    BankDriver(double vdd, const RampTiming& timing, const UnitCurve* curve);

    // therm and slew hold t1 and s1 in bit 0, and line 0 of gate() is g1
    void drive(std::uint16_t therm, std::uint16_t slew, bool dir, double t);
    void update(double t);

    double position(double t) const;
    double rate(double t) const;
    double next_event(double t) const;
    double bus(double t) const;
    bool at_rail(double t) const;
    double gate(int line, double t) const;
    int units_on() const;

private:
    // Holds `from` until `start`, then moves at `speed` towards `target`
    struct Bus {
        double from = 0;
        double start = 0;
        double speed = 0;
        double target = 0;
        double arrival() const;
        double value(double t) const;
        bool moving(double t) const;
    };

    void need_ramp() const;
    void move_bus(double t, double start, double target, double full_swing);

    double vdd_;
    RampTiming timing_;
    const UnitCurve* curve_;
    std::uint16_t therm_ = 0;
    std::uint16_t slew_ = 0;
    bool dir_ = true;
    Bus bus_;
    bool ramping_ = false;
    double leave_at_ = 0;
    double flag_at_ = 0;
    int units_on_ = 0;
};

}  // namespace model

// Self-checking bench of pll_ctrl, closed around the loop model
#include "../../model/controller.hpp"
#include "../../model/loop.hpp"
#include "../../model/params.hpp"

#include <algorithm>
#include <bitset>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <exception>
#include <functional>
#include <list>
#include <memory>
#include <string>
#include <vector>

namespace {

using model::ControllerOutputs;
using model::Loop;
using model::never;
using model::Params;
using model::RingTable;

constexpr double ns = 1e-9;
constexpr double us = 1e-6;
constexpr double ms = 1e-3;

// Register map
constexpr int register_n_select = 0x0;
constexpr int register_icp_base = 0x1;
constexpr int register_override = 0x2;
constexpr int register_control = 0x3;
constexpr int register_status = 0x4;
constexpr int register_band = 0x5;
constexpr int register_cal_code = 0x6;
constexpr int register_duty_code = 0x7;
constexpr int register_state = 0x8;

constexpr int status_lock = 0x01;
constexpr int status_lol = 0x02;
constexpr int status_ref_lost = 0x04;
constexpr int status_limit = 0x08;
constexpr int status_cal_fail = 0x10;
constexpr int status_above = 0x20;
constexpr int status_below = 0x40;

constexpr int control_default = 0x03;
constexpr int control_restart = 0x04;
constexpr int override_enable = 0x10;

constexpr int state_precharge = 0;
constexpr int state_acquire = 3;
constexpr int state_locked = 4;

// Sequence, in reference cycles
constexpr int reset_sync_edges = 2;
constexpr int precharge_cycles = 50;
constexpr int search_cycles = 4 * 68;
constexpr int pair_cycles = 2 * 132;
constexpr int sequence_edges = reset_sync_edges + precharge_cycles + search_cycles + pair_cycles;
constexpr int acquire_limit = 1024;
constexpr int lock_run = 32;
constexpr int loss_run = 4;
constexpr double lock_limit = 20 * us;
constexpr int start_band = 8;
constexpr int icp_base_reset = 6;
constexpr int icp_top = 31;

// Monitor: 1 cycle to start, 50 of settling and 2 to the first decision, then one every 4 cycles
constexpr int monitor_first_decision = 1 + 50 + 2;
constexpr int monitor_decision_cycles = 4;
constexpr double monitor_step_pct = 0.8;

// Tracking: 16 samples in a row, one every 16 cycles, and the first counts at once. BAND is written
// and slew rises a preset time after the decision.
constexpr int tracking_decision = 15 * 16;
constexpr int tracking_pipeline = 4;
constexpr long holdoff_cycles = 1000000;
constexpr long preset_cycles = 45000;
constexpr long handback_cycles = 100000;
constexpr long ramp_timeout_cycles = 1500000;
constexpr long settle_cycles = 50000;
constexpr int step_latency = tracking_decision + preset_cycles - 1;

// at_rail reaches the tracker through two flops and is taken on the edge after
constexpr int flag_sync_cycles = 3;

// Initial state of the Verilated flops, a fixed draw
constexpr int power_up_seed = 20271;

// Watchdog: 4 quiet divided-clock cycles, counted after the 2-flop synchronizer and the edge
// that registers the last count change
constexpr int watchdog_fb_cycles = 2 + 1 + 4;

constexpr double reference_gap = 5 * us;
constexpr double phase_jump = 8 * ns;

template <typename... Args>
std::string text(const char* format, Args... args)
{
    char buffer[512];
    std::snprintf(buffer, sizeof buffer, format, args...);
    return buffer;
}

int units(std::uint16_t therm)
{
    return static_cast<int>(std::bitset<16>(therm).count());
}

std::uint16_t thermometer(int band)
{
    return static_cast<std::uint16_t>((1u << band) - 1);
}

// Line on the ramp, 1 to 15, or 0 with none
int slewed_line(const ControllerOutputs& out)
{
    for (int line = 1; line <= 15; ++line)
        if ((out.slew >> (line - 1)) & 1)
            return line;
    return 0;
}

// BAND as the outputs give it: the band of t, or with a line on the ramp the band it leads to
int band_of(const ControllerOutputs& out)
{
    const int line = slewed_line(out);
    if (line == 0)
        return units(out.therm);
    return out.dir ? line : line - 1;
}

// One output's value over time, kept as its changes
class Trace {
public:
    void record(double t, int value)
    {
        if (!values_.empty() && values_.back() == value)
            return;
        times_.push_back(t);
        values_.push_back(value);
    }

    // Value after every change at or before t
    int at(double t) const
    {
        const auto it = std::upper_bound(times_.begin(), times_.end(), t);
        if (it == times_.begin())
            return values_.empty() ? -1 : values_.front();
        return values_[it - times_.begin() - 1];
    }

    // First change after t, to any value or to the one given
    double next(double t, int value = -1) const
    {
        for (auto it = std::upper_bound(times_.begin(), times_.end(), t); it != times_.end(); ++it)
            if (value < 0 || values_[it - times_.begin()] == value)
                return *it;
        return never;
    }

    // Changes in (from, to]
    std::vector<double> times(double from, double to, int value = -1) const
    {
        std::vector<double> found;
        for (auto it = std::upper_bound(times_.begin(), times_.end(), from); it != times_.end() && *it <= to; ++it)
            if (value < 0 || values_[it - times_.begin()] == value)
                found.push_back(*it);
        return found;
    }

    int changes(double from, double to) const { return static_cast<int>(times(from, to).size()); }

    // Value at from, then every new value up to to
    std::vector<int> values(double from, double to) const
    {
        std::vector<int> found{at(from)};
        for (auto it = std::upper_bound(times_.begin(), times_.end(), from); it != times_.end() && *it <= to; ++it)
            found.push_back(values_[it - times_.begin()]);
        return found;
    }

private:
    std::vector<double> times_;
    std::vector<int> values_;
};

// What the controller drives and what the plant does with it, and the tracking protocol checked at
// every evaluation once reset has been applied
class Probe : public model::Recorder {
public:
    Probe(const Loop& loop, double vdd) : loop_(loop), vdd_(vdd) {}

    void outputs(double t, const ControllerOutputs& before, const ControllerOutputs& after) override
    {
        if (checking) {
            if ((after.therm & (after.therm + 1)) != 0 || after.icp_p != after.icp_i) {
                if (std::isnan(bad_code))
                    bad_code = t;
            }
            check_protocol(t, before, after);
        }
        if (after.dir != before.dir)
            dir_changed = t;
        if (after.therm != before.therm)
            therm_changed = t;

        band.record(t, band_of(after));
        therm.record(t, after.therm);
        slew.record(t, after.slew);
        dir.record(t, after.dir);
        icp.record(t, after.icp_p);
        nsel.record(t, after.nsel);
        en.record(t, after.en);
        hold.record(t, after.hold);
        cal.record(t, after.cal);
        dac.record(t, after.dac);
        dclk.record(t, after.dclk);
        wclk.record(t, after.wclk);
        lock.record(t, after.lock);
        lol.record(t, after.lol);

        if (after.wclk && !before.wclk) {
            sample_times.push_back(t);
            sample_vi.push_back(loop_.vi());
        }
    }

    void reference_edge(double t) override { last_reference = t; }

    void feedback_edge(double t) override
    {
        if (log_edges)
            feedbacks.push_back(t);
    }

    void pair(double t_ref, double error) override
    {
        if (log_edges) {
            pair_times.push_back(t_ref);
            pair_errors.push_back(error);
        }
    }

    double largest_error(double from, double to) const
    {
        double largest = 0;
        for (std::size_t i = 0; i < pair_times.size(); ++i)
            if (pair_times[i] >= from && pair_times[i] <= to)
                largest = std::max(largest, std::fabs(pair_errors[i]));
        return largest;
    }

    // Largest distance of the phase error from its mean over [mean_from, from), taken over [from, to]
    double excursion(double mean_from, double from, double to) const
    {
        double sum = 0;
        int count = 0;
        for (std::size_t i = 0; i < pair_times.size(); ++i)
            if (pair_times[i] >= mean_from && pair_times[i] < from) {
                sum += pair_errors[i];
                ++count;
            }
        if (count == 0)
            return never;
        double largest = 0;
        for (std::size_t i = 0; i < pair_times.size(); ++i)
            if (pair_times[i] >= from && pair_times[i] <= to)
                largest = std::max(largest, std::fabs(pair_errors[i] - sum / count));
        return largest;
    }

    void forget_edges()
    {
        feedbacks.clear();
        pair_times.clear();
        pair_errors.clear();
    }

    double nearest_feedback(double t) const
    {
        double nearest = never;
        for (double edge : feedbacks)
            if (std::fabs(edge - t) < std::fabs(nearest - t))
                nearest = edge;
        return nearest;
    }

    int feedback_edges(double from, double to) const
    {
        return static_cast<int>(std::count_if(feedbacks.begin(), feedbacks.end(),
                                              [&](double t) { return t > from && t <= to; }));
    }

    // First vi_window sample after t that sees vi beyond a threshold (side +1 above, -1 below, 0 inside)
    double first_sample(double t, int side, double high, double low) const
    {
        for (std::size_t i = 0; i < sample_times.size(); ++i) {
            if (sample_times[i] <= t)
                continue;
            const double vi = sample_vi[i];
            const int seen = vi > high ? 1 : vi < low ? -1 : 0;
            if (seen == side)
                return sample_times[i];
        }
        return never;
    }

    Trace band, therm, slew, dir, icp, nsel, en, hold, cal, dac, dclk, wclk, lock, lol;
    std::vector<double> sample_times, sample_vi;
    std::vector<double> feedbacks, pair_times, pair_errors;
    std::vector<double> rise_jumps;  // moving line's gate as slew rises, less its old rail
    double last_reference = never;
    double bad_code = std::nan("");
    bool log_edges = true;
    bool checking = false;
    double protocol_miss_at = std::nan("");
    std::string protocol_miss;

private:
    void miss(double t, const std::string& what)
    {
        if (std::isnan(protocol_miss_at)) {
            protocol_miss_at = t;
            protocol_miss = what;
        }
    }

    void check_protocol(double t, const ControllerOutputs& before, const ControllerOutputs& after)
    {
        const double period = loop_.reference.period;
        const int line = slewed_line(after);
        const int band_before = band_of(before);
        const int band_after = band_of(after);

        // The bench leaves the register port on BAND between its own accesses
        if (loop_.register_address() == register_band && after.rdata != band_after)
            miss(t, text("BAND reads %d with t 0x%04x, slew 0x%04x and dir %d", after.rdata, after.therm, after.slew,
                         after.dir));
        if (std::bitset<16>(after.slew).count() > 1)
            miss(t, text("slew 0x%04x names more than one line", after.slew));
        if (after.slew != 0 && (after.hold || (after.en && !after.lock)))
            miss(t, text("line %d on the ramp in search or acquisition", line));
        if (before.slew != 0 && after.slew != 0 && (after.dir != before.dir || after.slew != before.slew))
            miss(t, "dir or the moving line changed with a line on the ramp");
        if (line != 0) {
            const std::uint16_t others = static_cast<std::uint16_t>(~(1u << (line - 1)));
            if ((after.therm & others) != (thermometer(band_after) & others))
                miss(t, text("t 0x%04x off BAND %d on a line other than the moving line %d", after.therm, band_after,
                             line));
        }

        // A line goes to the ramp only from a bus resting at its own rail
        if (before.slew == 0 && after.slew != 0) {
            if (t - dir_changed < preset_cycles * period - 0.01 * period)
                miss(t, text("slew rose %.0f cycles after dir changed", (t - dir_changed) / period));
            if (band_after != band_before + (after.dir ? 1 : -1))
                miss(t, text("line %d to the ramp with dir %d from BAND %d", line, after.dir, band_before));
            const double rail = ((before.therm >> (line - 1)) & 1) ? vdd_ : 0;
            const double gate = loop_.bank().gate(line - 1, t);
            rise_jumps.push_back(gate - rail);
            if (std::fabs(gate - rail) > 1e-3)
                miss(t, text("line %d jumps from %.3f to %.3f V as slew rises", line, rail, gate));
        }

        // The line keeps its level through the hand-back: t a cycle ahead, or both at once as lock falls
        if (before.slew != 0 && after.slew == 0) {
            if (band_after != band_before)
                miss(t, text("BAND moved from %d to %d as slew cleared", band_before, band_after));
            if (after.lock && (after.therm != before.therm || std::fabs(t - period - therm_changed) > 0.01 * period))
                miss(t, text("t moved %.2f cycles before slew cleared in lock", (t - therm_changed) / period));
        }
    }

    const Loop& loop_;
    double vdd_;
    double dir_changed = -never;
    double therm_changed = -never;
};

struct Plant {
    explicit Plant(int ratio, double ring_scale = 1) : ratio(ratio), ring_scale(ring_scale) {}

    Plant& monitor(double duty, double offset)
    {
        duty_pct = duty;
        offset_pct = offset;
        return *this;
    }

    int ratio;
    double ring_scale;
    double duty_pct = 50;
    double offset_pct = 0;
    double first_edge = 0;  // one period unless given
    double power_up = 0;    // plant time with every line on the ramp before the controller is attached
};

// Outputs of an unreset controller at power-up: every line on the ramp, dir high and t scattered
ControllerOutputs unknown_outputs()
{
    ControllerOutputs out;
    out.slew = 0x7fff;
    out.dir = true;
    out.therm = 0x5a96;
    out.en = false;
    out.hold = false;
    return out;
}

Params with_ring(const Params& base, double scale)
{
    Params params = base;
    params.ring = base.rings(base.ring).scaled(scale);
    return params;
}

// One run of the loop with the Verilated controller, from a reset pulse
class Run {
public:
    Run(const Params& base, const Plant& plant)
        : params_(with_ring(base, plant.ring_scale)),
          base_ring_(base.ring),
          table_(&params_.ring),
          controller_(model::make_rtl_controller_random(power_up_seed)),
          loop_(params_, params_.ring, {plant.ratio, 0, icp_base_reset, false},
                plant.first_edge > 0 ? plant.first_edge : 1 / base.positive("fref")),
          probe(loop_, params_.positive("vdd")),
          period(loop_.reference.period),
          ratio(plant.ratio)
    {
        loop_.recorder = &probe;
        if (plant.power_up > 0) {
            loop_.preset_outputs(unknown_outputs());
            loop_.run_until(plant.power_up);
        }
        loop_.attach(*controller_, never, plant.duty_pct, plant.offset_pct);
        unreset = loop_.outputs();
        if (plant.power_up > 0)
            until(now() + 10 * us);
        reset(now() + 2.5 * period);
        loop_.read_register(register_band);
        probe.checking = true;
    }

    Run(const Run&) = delete;
    Run& operator=(const Run&) = delete;

    Loop& loop() { return loop_; }
    double now() const { return loop_.now(); }
    const ControllerOutputs& out() const { return loop_.outputs(); }
    int band() const { return units(loop_.outputs().therm); }
    double vmid() const { return params_.get("vmid"); }
    double vt_high() const { return params_.get("vt_hi"); }
    double vt_low() const { return params_.get("vt_lo"); }
    double window() const { return params_.get("tw"); }
    double flag_time() const { return params_.get("ramp_flag"); }
    double target() const { return ratio / period; }

    void until(double t) { loop_.run_until(t); }
    void cycles(double count) { until(now() + count * period); }

    // The port goes back to BAND after every access, so that the probe compares it with the bank throughout
    int read(int addr)
    {
        const int value = loop_.read_register(addr);
        loop_.read_register(register_band);
        return value;
    }

    // Pull rst_n low now and release it at release_at
    void reset(double release_at)
    {
        loop_.assert_reset(release_at);
        release = release_at;
        edge_zero = edge_after(release);
    }

    // N goes in while the sequencer precharges
    void start()
    {
        until(edge_zero + 3.5 * period);
        write(register_n_select, ratio / 2 - 5);
    }

    // Returns the reference edge that takes the write. A run that stopped on an edge has not taken it yet,
    // so we step off it first.
    double write(int addr, int data)
    {
        until(now() + period / 4);
        const double edge = edge_after(now());
        loop_.write_register(addr, data);
        until(edge + period / 2);
        loop_.read_register(register_band);
        return edge;
    }

    double edge_after(double t) const
    {
        const model::Reference& reference = loop_.reference;
        long k = std::max(0L, static_cast<long>(std::floor((t - reference.first_edge) / period)));
        while (k > 0 && reference.edge(k - 1) > t)
            --k;
        while (reference.edge(k) <= t)
            ++k;
        return reference.edge(k);
    }

    // Every later reference edge comes this much later, a stopped reference for a gap or a phase jump
    void delay_reference(double seconds) { loop_.reference.first_edge += seconds; }

    double wait_for_lock(double after, double limit)
    {
        while (true) {
            const double rise = probe.lock.next(after, 1);
            if (rise != never || now() >= limit)
                return rise;
            until(std::min(limit, now() + 0.2 * us));
        }
    }

    // Ring frequency of a band at vi and Vmid on the vp side, in the table now in use
    double ring_hz(int band, double vi) const { return table_->at(band, vi, vmid()).hz; }

    // Ring scale, against the file's table, that puts the locked vi of a band at the given value
    double scale_for(int band, double vi) const { return target() / base_ring_.at(band, vi, vmid()).hz; }

    void drift_ring(double scale, double start, double duration)
    {
        tables_.push_back(base_ring_.scaled(scale));
        loop_.drift(*table_, tables_.back(), start, duration);
        table_ = &tables_.back();
    }

    // declared in the order they are built
private:
    Params params_;
    RingTable base_ring_;
    std::list<RingTable> tables_;
    const RingTable* table_;
    std::unique_ptr<model::Controller> controller_;
    Loop loop_;

public:
    Probe probe;
    const double period;
    const int ratio;
    double release = 0;
    double edge_zero = 0;
    ControllerOutputs unreset;
};

class Case {
public:
    explicit Case(std::string name) : name(std::move(name)) {}

    bool check(bool ok, const std::string& miss)
    {
        if (!ok)
            misses.push_back(miss);
        return ok;
    }

    void note(const std::string& line) { notes.push_back(line); }

    std::string name;
    std::vector<std::string> misses;
    std::vector<std::string> notes;
};

double cycles_between(const Run& run, double from, double to)
{
    return (to - from) / run.period;
}

bool near_cycles(const Run& run, double from, double to, double expected)
{
    return std::fabs(cycles_between(run, from, to) - expected) < 0.01;
}

std::string list(const std::vector<int>& values)
{
    std::string joined;
    for (int value : values)
        joined += (joined.empty() ? "" : " ") + std::to_string(value);
    return joined;
}

// Checks shared by the cases

// From the first reference edge of a sequence to LOCK. Returns the time of LOCK, never without one.
double check_sequence(Case& c, Run& run, double first_edge, double lock_from)
{
    const double en_expected = first_edge + (sequence_edges - 1) * run.period;
    run.until(en_expected + run.period / 2);
    const double en_rise = run.probe.en.next(first_edge, 1);
    c.check(run.probe.en.at(first_edge) == 0 && run.probe.hold.at(first_edge) == 1,
            "en low and hold high at the start of the sequence");
    c.check(std::fabs(en_rise - en_expected) < 0.01 * run.period,
            text("en rises %.0f cycles after the sequence starts, expected %d", cycles_between(run, first_edge, en_rise),
                 sequence_edges - 1));
    c.check(run.probe.hold.next(first_edge, 0) == en_rise, "hold falls with the rise of en");

    const double locked = run.wait_for_lock(first_edge, lock_from + 2 * lock_limit);
    if (!c.check(locked != never, "LOCK within 40 us"))
        return never;
    c.check(locked - lock_from < lock_limit, text("LOCK %.2f us after the start, limit 20 us", (locked - lock_from) / us));
    c.note(text("LOCK %.2f us", (locked - lock_from) / us));
    return locked;
}

// Band and frequency in lock, over the 2 us after LOCK
void check_locked(Case& c, Run& run, double locked, int icp_base = icp_base_reset)
{
    run.until(std::max(run.now(), locked + 2 * us + run.period / 2));
    const ControllerOutputs& out = run.out();
    const int band = run.band();
    const int code = std::min(icp_top, icp_base + band);
    c.check(out.lock && out.en && !out.hold && out.slew == 0,
            "LOCK and en high, hold low and no line on the ramp in lock");
    c.check(out.nsel == run.ratio / 2 - 5, text("nsel %d for N = %d", out.nsel, run.ratio));
    c.check(out.icp_p == code && out.icp_i == code,
            text("pump codes %d and %d in band %d, expected %d", out.icp_p, out.icp_i, band, code));
    c.check(run.read(register_band) == band, text("BAND reads %d, band driven %d", run.read(register_band), band));
    c.check(run.read(register_state) == state_locked, text("STATE reads %d in lock", run.read(register_state)));
    const double error = run.probe.largest_error(locked, run.now());
    c.check(error < run.window(),
            text("phase error up to %.2f ns after LOCK, window %.2f ns", error / ns, run.window() / ns));

    // the band next to the target on each side at Vmid
    const double faster = band > 0 ? run.ring_hz(band - 1, run.vmid()) : never;
    const double slower = band < 15 ? run.ring_hz(band + 1, run.vmid()) : 0;
    c.check(slower <= run.target() && run.target() <= faster,
            text("band %d, whose neighbours give %.1f and %.1f MHz at Vmid, for %.1f MHz", band, slower / 1e6,
                 faster / 1e6, run.target() / 1e6));
}

void check_codes(Case& c, Run& run)
{
    c.check(std::isnan(run.probe.bad_code),
            text("therm a thermometer code and both pump codes equal throughout (first miss at %.3f us)",
                 run.probe.bad_code / us));
    c.check(std::isnan(run.probe.protocol_miss_at),
            text("tracking protocol kept at every evaluation (%s at %.3f ms)", run.probe.protocol_miss.c_str(),
                 run.probe.protocol_miss_at / ms));
}

void check_status(Case& c, Run& run, int expected, const char* when)
{
    const int status = run.read(register_status);
    c.check(status == expected, text("STATUS 0x%02x %s, expected 0x%02x", status, when, expected));
}

// Calibration and the first reading after LOCK
void check_monitor(Case& c, Run& run, double locked, int cal_code, int duty_code, int status)
{
    run.until(locked + 700 * run.period);
    const double cal_rise = run.probe.cal.next(locked, 1);
    const double cal_fall = run.probe.cal.next(cal_rise, 0);
    c.check(near_cycles(run, locked, cal_rise, 1), "cal rises 1 cycle after LOCK");
    c.check(near_cycles(run, locked, cal_fall, monitor_first_decision + monitor_decision_cycles * cal_code),
            text("cal falls %.0f cycles after LOCK, expected %d", cycles_between(run, locked, cal_fall),
                 monitor_first_decision + monitor_decision_cycles * cal_code));
    std::vector<int> codes;
    for (double t : run.probe.dclk.times(cal_rise, cal_fall, 1))
        codes.push_back(run.probe.dac.at(t));
    std::vector<int> sweep(cal_code + 1);
    for (int k = 0; k <= cal_code; ++k)
        sweep[k] = k;
    c.check(codes == sweep, "calibration decides at codes " + list(codes) + ", expected 0 up to " +
                                std::to_string(cal_code));

    const int cal = run.read(register_cal_code);
    const int duty = run.read(register_duty_code);
    c.check(cal == cal_code && duty == duty_code,
            text("CAL_CODE %d and DUTY_CODE %d, expected %d and %d", cal, duty, cal_code, duty_code));
    check_status(c, run, status, "after the first reading");
    c.check(run.probe.lock.changes(locked, run.now()) == 0, "LOCK held while the monitor runs");
}

// A calibration that finds no flip: flagged, monitor halted, LOCK kept
void check_cal_failure(Case& c, Run& run, double locked, int decisions)
{
    run.until(locked + 2500 * run.period);
    const double cal_rise = run.probe.cal.next(locked, 1);
    const double cal_fall = run.probe.cal.next(cal_rise, 0);
    const int expected = monitor_first_decision + monitor_decision_cycles * (decisions - 1);
    c.check(near_cycles(run, locked, cal_rise, 1), "cal rises 1 cycle after LOCK");
    c.check(near_cycles(run, locked, cal_fall, expected),
            text("cal falls %.0f cycles after LOCK, expected %d", cycles_between(run, locked, cal_fall), expected));
    const int decided = static_cast<int>(run.probe.dclk.times(cal_rise, cal_fall, 1).size());
    c.check(decided == decisions, text("%d comparator decisions, expected %d", decided, decisions));
    c.check(run.probe.dclk.changes(cal_fall, run.now()) == 0 && run.out().dclk == 0, "dclk stopped low after the failure");
    c.check(run.out().dac == 0 && run.probe.dac.changes(cal_fall, run.now()) == 0, "DAC code held at 0");
    c.check(run.probe.lock.changes(locked, run.now()) == 0 && run.out().lock, "LOCK held");
    check_status(c, run, status_lock | status_cal_fail, "after the failure");
    c.note(text("cal fell %.0f cycles after LOCK", cycles_between(run, locked, cal_fall)));
}

// After a reference loss: the trial band is dropped and a whole sequence runs again. Returns LOCK, never without.
double check_restart(Case& c, Run& run, double back)
{
    run.until(std::max(run.now(), back + 10 * run.period));
    const double restart = run.probe.band.next(back - run.period, start_band);
    c.check(restart != never && cycles_between(run, back, restart) <= 4,
            text("band back to %d within 4 cycles of the return (band %d at the loss)", start_band,
                 run.probe.band.at(back - run.period)));
    const double locked = run.wait_for_lock(back, back + 3 * lock_limit);
    const double en_rise = run.probe.en.next(back, 1);
    // the edge that brings the band back is the first of precharge, which the handshake may stretch
    if (restart != never && en_rise != never) {
        const double length = cycles_between(run, restart, en_rise);
        const int shortest = precharge_cycles + search_cycles + pair_cycles - 1;
        c.check(length >= shortest && length <= shortest + 10,
                text("en rises %.0f cycles after the band goes back to %d, expected %d to %d", length, start_band,
                     shortest, shortest + 10));
    }
    if (!c.check(locked != never, "LOCK after the return"))
        return never;
    c.check(locked - back < lock_limit,
            text("LOCK %.0f cycles after the return, limit 1000", cycles_between(run, back, locked)));
    c.note(text("LOCK again %.0f cycles after the return", cycles_between(run, back, locked)));
    c.note("bands after the return " + list(run.probe.band.values(back, locked)));
    return locked;
}

// Band steps that follow vi beyond a threshold; side +1 above VT_HI, -1 below VT_LO
double check_tracking_step(Case& c, Run& run, double after, int side)
{
    const double sample = run.probe.first_sample(after, side, run.vt_high(), run.vt_low());
    const double step = run.probe.band.next(after);
    if (!c.check(sample != never && step != never, "a band step after vi left the window"))
        return never;
    const int from = run.probe.band.at(after);
    const int to = run.probe.band.at(step);
    c.check(to == from - side, text("band %d to %d with vi %s", from, to, side > 0 ? "high" : "low"));
    const double latency = cycles_between(run, sample, step);
    c.check(latency >= step_latency && latency <= step_latency + tracking_pipeline,
            text("BAND written %.0f cycles after the first sample beyond the threshold, expected %d to %d", latency,
                 step_latency, step_latency + tracking_pipeline));
    c.check(run.probe.slew.next(step - run.period / 2) == step && slewed_line(run.loop().outputs()) != 0,
            "slew rises as BAND is written");
    return step;
}

// A slewed step from the rise of slew to its hand-back. Returns the time slew cleared, never without.
double check_ramp(Case& c, Run& run, double rise, const char* what)
{
    const double bound = rise + (ramp_timeout_cycles + 10) * run.period;
    double cleared = run.probe.slew.next(rise, 0);
    while (cleared == never && run.now() < bound) {
        run.until(std::min(bound, run.now() + 1 * ms));
        cleared = run.probe.slew.next(rise, 0);
    }
    if (!c.check(cleared != never, text("slew clears within 30 ms after the %s step", what)))
        return never;
    const double moved = run.probe.therm.next(rise);
    const double flag = rise + run.flag_time();
    const double handback = cycles_between(run, flag, moved) - handback_cycles;
    c.check(handback >= 1 && handback <= flag_sync_cycles + 1,
            text("t moves %.0f cycles after at_rail plus the 2 ms of hand-back on the %s step, expected 1 to %d",
                 handback, what, flag_sync_cycles + 1));
    c.check(near_cycles(run, moved, cleared, 1), text("slew clears %.2f cycles after t moves on the %s step",
                                                      cycles_between(run, moved, cleared), what));
    run.until(std::max(run.now(), cleared + run.period / 2));
    const int band = run.band();
    c.check(run.loop().units_on() == band && run.loop().band_position() == band,
            text("bank at %.3f units with %d lines on after the %s step, BAND %d", run.loop().band_position(),
                 run.loop().units_on(), what, band));
    return cleared;
}

// Pump codes held at their acquisition value through a step and its ramp
void check_pump_codes_held(Case& c, Run& run, double step, int code)
{
    c.check(run.probe.icp.changes(step, run.now()) == 0 && run.out().icp_p == code && run.out().icp_i == code,
            text("pump codes %d and %d after the band step, %d in lock before it", run.out().icp_p, run.out().icp_i,
                 code));
}

// Cases

void cold_start(Case& c, const Params& params, int ratio)
{
    Run run(params, Plant(ratio));
    run.start();
    const double locked = check_sequence(c, run, run.edge_zero, run.release);
    if (locked == never)
        return;
    check_locked(c, run, locked);
    check_monitor(c, run, locked, 16, 16, status_lock);
    run.until(locked + lock_limit);
    c.check(run.probe.lock.changes(locked, run.now()) == 0, "LOCK held for 20 us");
    check_codes(c, run);
    c.note(text("band %d", run.band()));
}

// Trial bands in order, and the cycles between changes
void search_to_end(Case& c, const Params& params, int ratio, double scale, const std::vector<int>& trials,
                   const std::vector<int>& gaps)
{
    Run run(params, Plant(ratio, scale));
    run.start();
    const double locked = check_sequence(c, run, run.edge_zero, run.release);
    if (locked == never)
        return;
    const double en_rise = run.probe.en.next(run.edge_zero, 1);
    const std::vector<int> seen = run.probe.band.values(run.edge_zero, en_rise);
    c.check(seen == trials, "bands " + list(seen) + ", expected " + list(trials));
    const std::vector<double> changes = run.probe.band.times(run.edge_zero, en_rise);
    std::vector<int> seen_gaps;
    for (std::size_t i = 1; i < changes.size(); ++i)
        seen_gaps.push_back(static_cast<int>(std::lround(cycles_between(run, changes[i - 1], changes[i]))));
    c.check(seen_gaps == gaps, "cycles between band changes " + list(seen_gaps) + ", expected " + list(gaps));
    check_locked(c, run, locked);
    check_codes(c, run);
}

void cal_stuck(Case& c, const Params& params, double offset, int decisions)
{
    Run run(params, Plant(16).monitor(50, offset));
    run.start();
    const double locked = check_sequence(c, run, run.edge_zero, run.release);
    if (locked == never)
        return;
    check_cal_failure(c, run, locked, decisions);
    check_codes(c, run);
}

void monitor_reading(Case& c, const Params& params, double duty, double offset, int cal_code, int duty_code,
                     int status, bool clock_shape = false)
{
    Run run(params, Plant(16).monitor(duty, offset));
    run.start();
    const double locked = check_sequence(c, run, run.edge_zero, run.release);
    if (locked == never)
        return;
    check_monitor(c, run, locked, cal_code, duty_code, status);
    if (!(status & (status_above | status_below))) {
        const double reading = 50 + monitor_step_pct * (duty_code - cal_code);
        c.check(std::fabs(reading - duty) <= monitor_step_pct,
                text("reading %.1f %% for %.1f %%, within one step", reading, duty));
        c.note(text("reads %.1f %% for %.1f %%", reading, duty));
    }

    // comparator clock 2 cycles high and 2 low, the code moving on its falling edge
    if (clock_shape) {
        const std::vector<double> edges = run.probe.dclk.times(locked, run.now());
        bool shape = edges.size() > 20;
        for (std::size_t i = 0; i + 1 < edges.size(); ++i) {
            const double length = cycles_between(run, edges[i], edges[i + 1]);
            const bool high = run.probe.dclk.at(edges[i]) == 1;
            shape = shape && (std::fabs(length - 2) < 0.01 || (!high && length > precharge_cycles - 1));
        }
        c.check(shape, "dclk 2 cycles high and 2 low in each sweep");
        const std::vector<double> falls = run.probe.dclk.times(locked, run.now(), 0);
        bool on_falls = true;
        for (double t : run.probe.dac.times(locked, run.now()))
            on_falls = on_falls && std::find(falls.begin(), falls.end(), t) != falls.end();
        c.check(on_falls, "DAC code moves only on a falling dclk");
    }
    check_codes(c, run);
}

void reference_lost_locked(Case& c, const Params& params)
{
    Run run(params, Plant(16));
    run.start();
    const double locked = check_sequence(c, run, run.edge_zero, run.release);
    if (locked == never)
        return;
    run.until(locked + 5 * us + run.period / 2);
    const int band = run.band();
    const double last = run.probe.last_reference;
    run.delay_reference(reference_gap);
    const double back = last + run.period + reference_gap;

    // watchdog, then everything held while the reference is away
    run.until(last + 1 * us);
    const double drop = run.probe.lock.next(last, 0);
    c.check(drop != never && run.probe.en.next(last, 0) == drop && run.probe.lol.next(last, 1) == drop,
            "en and LOCK fall and LOL rises together");
    // In lock a divided-clock edge lands within the window of the last reference edge, and the cycles count from it
    const double aligned = run.probe.nearest_feedback(last);
    c.check(std::fabs(aligned - last) < run.window(), "a divided-clock edge beside the last reference edge");
    const int quiet = run.probe.feedback_edges(aligned, drop);
    c.check(quiet <= watchdog_fb_cycles, text("watchdog %d divided-clock cycles after the last reference edge, limit %d",
                                              quiet, watchdog_fb_cycles));
    c.note(text("watchdog %.0f ns after the last reference edge, divided clock %.1f ps %s it", (drop - last) / ns,
                std::fabs(aligned - last) / 1e-12, aligned < last ? "ahead of" : "behind"));
    const double vi_held = run.loop().vi();
    run.until(back - run.period / 2);
    c.check(run.probe.en.changes(drop, run.now()) == 0 && run.probe.lock.changes(drop, run.now()) == 0 &&
                run.probe.lol.changes(drop, run.now()) == 0,
            "en, LOCK and LOL held while the reference is away");
    c.check(std::fabs(run.loop().vi() - vi_held) < 5e-3,
            text("vi moved %.1f mV while the reference was away", (run.loop().vi() - vi_held) / 1e-3));

    // back to precharge within 3 cycles of the first edge
    int edges = 1;
    for (; edges <= 6; ++edges) {
        run.until(back + (edges - 0.5) * run.period);
        if (run.read(register_state) == state_precharge)
            break;
    }
    c.check(edges <= 3, text("STATE precharge %d edges after the reference returns, limit 3", edges));

    const double relocked = check_restart(c, run, back);
    if (relocked == never)
        return;
    check_locked(c, run, relocked);
    c.check(run.band() == band, text("band %d after relock, %d before", run.band(), band));
    run.until(relocked + 600 * run.period);
    check_status(c, run, status_lock | status_lol | status_ref_lost, "after the loss");
    run.write(register_status, status_lol | status_ref_lost);
    check_status(c, run, status_lock, "after clearing LOL and reference lost");
    c.check(!run.out().lol, "LOL output low after the clear");
    check_codes(c, run);
}

void reference_lost_search(Case& c, const Params& params)
{
    Run run(params, Plant(16));
    run.start();
    run.until(run.edge_zero + 150.5 * run.period);
    const double last = run.probe.last_reference;
    run.delay_reference(reference_gap);
    const double back = last + run.period + reference_gap;
    run.until(back - run.period / 2);
    c.check(run.probe.en.changes(run.edge_zero, run.now()) == 0 && !run.out().en, "en low throughout");
    c.check(run.probe.hold.changes(run.edge_zero, run.now()) == 0 && run.out().hold, "hold high throughout");
    c.check(run.out().lol, "LOL set while the reference is away");

    const double locked = check_restart(c, run, back);
    if (locked == never)
        return;
    check_locked(c, run, locked);
    check_codes(c, run);
}

void late_reference(Case& c, const Params& params)
{
    Plant plant(16);
    plant.first_edge = 10 * us;
    Run run(params, plant);
    run.until(run.edge_zero - run.period / 2);
    const ControllerOutputs& out = run.out();
    c.check(!out.en && out.hold && !out.lock && !out.lol, "en 0, hold 1, LOCK 0 and LOL 0 before the reference");
    c.check(run.probe.en.changes(run.release, run.now()) == 0 && run.probe.lol.changes(run.release, run.now()) == 0,
            "en and LOL still while the reference is absent");
    c.check(units(out.therm) == start_band, text("band %d before the reference", units(out.therm)));
    run.start();
    const double locked = check_sequence(c, run, run.edge_zero, run.edge_zero);
    if (locked == never)
        return;
    check_locked(c, run, locked);
    run.until(locked + 600 * run.period);
    check_status(c, run, status_lock, "after a late first reference");
    check_codes(c, run);
}

void n_while_locked(Case& c, const Params& params)
{
    Run run(params, Plant(16));
    run.start();
    const double locked = check_sequence(c, run, run.edge_zero, run.release);
    if (locked == never)
        return;
    run.until(locked + 2 * us);
    const double written = run.write(register_n_select, 1);
    run.cycles(2000);
    c.check(run.probe.nsel.changes(written - run.period, run.now()) == 0 && run.out().nsel == 3,
            "nsel unchanged for 2000 cycles after NSEL is written");
    c.check(run.probe.lock.changes(locked, run.now()) == 0, "LOCK held after NSEL is written");
    c.check(run.read(register_state) == state_locked, "STATE still lock");
    c.check(run.read(register_n_select) == 1, text("NSEL reads %d, written 1", run.read(register_n_select)));
    c.check(run.probe.largest_error(written, run.now()) < run.window(), "phase error inside the window");

    const double restart = run.write(register_control, control_default | control_restart);
    run.cycles(2);
    const ControllerOutputs& out = run.out();
    c.check(!out.lock && out.hold && out.nsel == 1, "LOCK 0, hold 1 and nsel 1 two cycles after the restart");
    c.check(run.read(register_control) == control_default, "restart bit cleared");

    const double relocked = run.wait_for_lock(restart, restart + 2 * lock_limit);
    if (!c.check(relocked != never, "LOCK at N = 12"))
        return;
    c.check(relocked - restart < lock_limit,
            text("LOCK %.0f cycles after the restart, limit 1000", cycles_between(run, restart, relocked)));
    c.note(text("LOCK at N = 12 %.0f cycles after the restart", cycles_between(run, restart, relocked)));
    const double error = run.probe.largest_error(relocked, relocked + 2 * us);
    run.until(relocked + 2 * us);
    c.check(error < run.window(), "phase error inside the window at N = 12");
    c.check(std::fabs(run.loop().frequency() - 12 / run.period) < 1e-3 * 12 / run.period, "ring at 600 MHz");
    c.check(!(run.read(register_status) & status_lol), "LOL not set by the restart");
    check_codes(c, run);
}

void tracking_both_ways(Case& c, const Params& params)
{
    Run run(params, Plant(16));
    run.start();
    const double locked = check_sequence(c, run, run.edge_zero, run.release);
    if (locked == never)
        return;
    const int band = run.band();
    const int code = run.out().icp_p;
    if (!c.check(band > 0 && band < 15, "a locked band with room on both sides"))
        return;
    run.until(locked + 10 * us);
    run.probe.log_edges = false;

    // slower ring, so vi rises past VT_HI and the band steps down
    const double margin = 0.1;
    const double slow_scale = run.scale_for(band, run.vt_high() + margin);
    const double first_drift = run.now() + 10 * us;
    run.drift_ring(slow_scale, first_drift, 100 * us);
    run.until(first_drift + 1 * ms);
    const double down = check_tracking_step(c, run, first_drift, +1);
    if (down == never)
        return;

    const double down_decision = down - preset_cycles * run.period;
    if (check_ramp(c, run, down, "down") == never)
        return;

    // ring back up while the first step holds off, so vi sits below VT_LO when sampling resumes
    const double fast_scale = run.scale_for(band - 1, run.vt_low() - margin);
    run.drift_ring(fast_scale, run.now(), 100 * us);
    run.until(down_decision + (holdoff_cycles + preset_cycles + 2000) * run.period);
    check_pump_codes_held(c, run, down, code);
    const std::vector<double> samples =
        run.probe.wclk.times(down_decision, down_decision + (holdoff_cycles - 1) * run.period, 1);
    c.check(samples.empty(), text("%zu vi_window samples in the hold-off after a step", samples.size()));
    const double up = check_tracking_step(c, run, down + 16 * ms, -1);
    if (up == never)
        return;
    const double after_holdoff = cycles_between(run, down, up) - holdoff_cycles;
    c.check(after_holdoff >= tracking_decision && after_holdoff <= tracking_decision + 2 * 16 + tracking_pipeline,
            text("second step %.0f cycles after the hold-off", after_holdoff));

    if (check_ramp(c, run, up, "up") == never)
        return;
    check_pump_codes_held(c, run, up, code);
    run.probe.log_edges = true;
    const double end = run.now();
    run.until(end + 2 * us);
    c.check(run.probe.largest_error(end, run.now()) < run.window(), "phase error inside the window at the end");
    c.check(run.probe.lock.changes(locked, run.now()) == 0, "LOCK held through both steps");
    c.check(run.band() == band, text("band %d at the end, %d at the start", run.band(), band));
    c.check(!(run.read(register_status) & status_lol), "LOL clear");
    c.note(text("band %d to %d and back, steps %.0f and %.0f cycles after the first sample beyond", band, band - 1,
                cycles_between(run, run.probe.first_sample(first_drift, 1, run.vt_high(), run.vt_low()), down),
                cycles_between(run, run.probe.first_sample(down, -1, run.vt_high(), run.vt_low()), up)));
    check_codes(c, run);
}

// Polls STATUS every cycle until the limit flag takes the value, up to a bound
double poll_limit(Run& run, bool set, double bound)
{
    while (run.now() < bound) {
        run.cycles(1);
        if (bool(run.read(register_status) & status_limit) == set)
            return run.now();
    }
    return never;
}

void tracking_limit(Case& c, const Params& params)
{
    // band 0 locks at 800 MHz on a ring slowed to 0.76
    const double scale = 0.76;
    Run run(params, Plant(16, scale));
    run.start();
    const double locked = check_sequence(c, run, run.edge_zero, run.release);
    if (locked == never)
        return;
    if (!c.check(run.band() == 0, text("locked in band 0, got %d", run.band())))
        return;
    run.until(locked + 10 * us + run.period / 2);
    run.probe.log_edges = false;

    const double drift = run.now() + 10 * us;
    run.drift_ring(run.scale_for(0, run.vt_high() + 0.1), drift, 100 * us);
    const double set = poll_limit(run, true, drift + 1 * ms);
    const double high = run.probe.first_sample(drift, 1, run.vt_high(), run.vt_low());
    if (!c.check(set != never && high != never, "limit flag set with vi above VT_HI in band 0"))
        return;
    const double latency = cycles_between(run, high, set);
    c.check(latency >= tracking_decision && latency <= tracking_decision + tracking_pipeline,
            text("limit flag %.0f cycles after the first sample above, expected %d to %d", latency, tracking_decision,
                 tracking_decision + tracking_pipeline));

    run.until(set + 2 * ms);
    c.check(run.read(register_status) & status_limit, "limit flag held while vi stays high");
    c.check(run.probe.band.changes(locked, run.now()) == 0, "band held at 0");
    c.check(run.probe.lock.changes(locked, run.now()) == 0, "LOCK held at the limit");

    const double back = run.now() + run.period / 2;
    run.drift_ring(scale, back, 100 * us);
    const double cleared = poll_limit(run, false, back + 1 * ms);
    const double inside = run.probe.first_sample(back, 0, run.vt_high(), run.vt_low());
    if (!c.check(cleared != never && inside != never, "limit flag cleared with vi back inside"))
        return;
    const double clear_latency = cycles_between(run, inside, cleared);
    c.check(clear_latency >= tracking_decision && clear_latency <= tracking_decision + tracking_pipeline,
            text("limit flag clears %.0f cycles after the first sample inside, expected %d to %d", clear_latency,
                 tracking_decision, tracking_decision + tracking_pipeline));
    c.check(run.probe.lock.changes(locked, run.now()) == 0, "LOCK held throughout");
    c.check(!(run.read(register_status) & status_lol), "LOL clear");
    c.note(text("flag set %.0f and cleared %.0f cycles after the first sample beyond and back", latency,
                clear_latency));
    check_codes(c, run);
}

void reset_in_sequence(Case& c, const Params& params)
{
    Run run(params, Plant(12));
    run.start();
    const double locked = check_sequence(c, run, run.edge_zero, run.release);
    if (locked == never)
        return;

    // in calibration, between reference edges
    run.until(locked + 60.3 * run.period);
    c.check(run.out().cal && run.out().nsel == 1, "monitor calibrating at N = 12 before the reset");
    const double pulled = run.now();
    run.reset(pulled + 10 * run.period);
    const ControllerOutputs& out = run.out();
    c.check(units(out.therm) == start_band && out.slew == 0 && out.dir && out.icp_p == 0 && out.icp_i == 0 &&
                out.nsel == 3 && !out.en && out.hold && !out.cal && out.dac == 0 && !out.dclk && !out.wclk &&
                !out.lock && !out.lol,
            "every output at its reset value as rst_n falls");
    c.check(run.read(register_n_select) == 3 && run.read(register_icp_base) == icp_base_reset &&
                run.read(register_override) == 0 && run.read(register_control) == control_default &&
                run.read(register_status) == 0 && run.read(register_band) == start_band &&
                run.read(register_state) == state_precharge,
            "registers at their reset values");

    run.start();
    const double relocked = check_sequence(c, run, run.edge_zero, run.release);
    if (relocked == never)
        return;
    check_locked(c, run, relocked);
    check_codes(c, run);
}

// Reference phase jump while locked: LOCK falls, acquisition relocks without a search
void phase_jump_in_lock(Case& c, const Params& params)
{
    Run run(params, Plant(16));
    run.start();
    const double locked = check_sequence(c, run, run.edge_zero, run.release);
    if (locked == never)
        return;
    run.until(locked + 5 * us + run.period / 2);
    const int band = run.band();
    const double jump = run.now();
    run.delay_reference(phase_jump);
    run.until(jump + 10 * run.period);
    const double drop = run.probe.lock.next(jump, 0);
    if (!c.check(drop != never, "LOCK falls after an 8 ns jump"))
        return;
    c.check(cycles_between(run, jump, drop) <= loss_run + 2,
            text("LOCK falls %.1f cycles after the jump, limit %d", cycles_between(run, jump, drop), loss_run + 2));
    c.check(run.read(register_state) == state_acquire, "STATE acquisition after the loss");
    c.check(run.out().lol && (run.read(register_status) & status_lol), "LOL set");

    const double relocked = run.wait_for_lock(drop, drop + 2 * lock_limit);
    if (!c.check(relocked != never, "LOCK again"))
        return;
    const double length = cycles_between(run, drop, relocked);
    c.check(length >= lock_run && length < acquire_limit,
            text("LOCK again %.0f cycles after the loss, expected %d to %d", length, lock_run, acquire_limit));

    // lockwin's flags reach the count 2 cycles late, so the 32 comparisons end 2 cycles before LOCK
    const double run_end = relocked - 2 * run.period;
    const double worst = run.probe.largest_error(run_end - (lock_run - 0.5) * run.period, run_end + run.period / 2);
    c.check(worst < run.window(), text("32 comparisons before LOCK up to %.2f ns from zero, window %.2f ns",
                                       worst / ns, run.window() / ns));
    c.check(run.probe.en.changes(jump, run.now()) == 0 && run.probe.hold.changes(jump, run.now()) == 0,
            "en and hold unchanged, no new search");
    c.check(run.probe.band.changes(locked, run.now()) == 0 && run.band() == band, "band unchanged");
    check_locked(c, run, relocked);
    c.note(text("LOCK fell %.0f cycles after the jump and came back %.0f cycles later", cycles_between(run, jump, drop),
                length));
    check_codes(c, run);
}

// Loss of lock halfway through a slewed band step
void lock_loss_in_ramp(Case& c, const Params& params)
{
    Run run(params, Plant(16));
    run.start();
    const double locked = check_sequence(c, run, run.edge_zero, run.release);
    if (locked == never)
        return;
    const int band = run.band();
    run.until(locked + 10 * us);
    run.probe.log_edges = false;
    const double drift = run.now() + 10 * us;
    run.drift_ring(run.scale_for(band, run.vt_high() + 0.1), drift, 100 * us);
    run.until(drift + 1 * ms);
    const double step = check_tracking_step(c, run, drift, +1);
    if (step == never)
        return;

    run.until(step + 5 * ms + run.period / 2);
    run.probe.log_edges = true;
    const double position = run.loop().band_position();
    const double jump = run.now();
    run.delay_reference(phase_jump);
    run.until(jump + 10 * run.period);
    const double drop = run.probe.lock.next(jump, 0);
    if (!c.check(drop != never, "LOCK falls after an 8 ns jump in the ramp"))
        return;
    c.check(run.probe.slew.next(jump) == drop && run.out().slew == 0, "slew clears as LOCK falls");
    c.check(run.probe.therm.next(jump) == drop && run.out().therm == thermometer(run.probe.band.at(jump)),
            text("t 0x%04x as LOCK falls, expected the thermometer code of BAND %d", run.out().therm,
                 run.probe.band.at(jump)));
    c.check(run.read(register_band) == run.band(), "BAND reads the band the bank holds");
    c.check(std::fabs(run.loop().band_position() - run.band()) < 1e-9,
            text("moving line at its rail after LOCK falls (bank at %.3f units, band %d)", run.loop().band_position(),
                 run.band()));
    c.check(run.probe.icp.next(jump) == drop && run.out().icp_p == icp_base_reset + run.band(),
            "pump codes ICP_BASE + band as acquisition starts");
    c.check(run.out().lol, "LOL set");

    const double relocked = run.wait_for_lock(drop, drop + 2 * lock_limit);
    c.note(text("LOCK fell %.0f cycles after the jump with the bank at %.3f units; slew cleared with it and t took "
                "BAND, so the line snapped to band %d",
                cycles_between(run, jump, drop), position, run.band()));
    if (!c.check(relocked != never, "LOCK again after the snap"))
        return;
    const double length = cycles_between(run, drop, relocked);
    c.check(length < acquire_limit, text("LOCK again %.0f cycles after the loss, limit %d", length, acquire_limit));
    c.check(run.probe.en.changes(jump, run.now()) == 0 && run.probe.hold.changes(jump, run.now()) == 0,
            "en and hold unchanged, relock without a new search");
    c.note(text("relocked in acquisition %.0f cycles after the loss, peak phase error %.2f ns", length,
                run.probe.largest_error(drop, relocked) / ns));
    check_locked(c, run, relocked);
    run.probe.log_edges = false;
    run.until(relocked + 2 * ms);
    c.check(run.probe.lock.changes(relocked, run.now()) == 0, "LOCK held for 2 ms after relock");
    c.check(run.probe.band.changes(step, run.now()) == 0, "no further band step");
    check_codes(c, run);
}

// Loss of lock 5 ms into a slewed step up, relock, then two more steps up
void lock_loss_then_steps(Case& c, const Params& params)
{
    Run run(params, Plant(16));
    run.start();
    const double locked = check_sequence(c, run, run.edge_zero, run.release);
    if (locked == never)
        return;
    const int band = run.band();
    if (!c.check(band + 3 <= 15, "a locked band with room for three steps up"))
        return;
    run.until(locked + 10 * us);
    run.probe.log_edges = false;

    // faster ring, so vi falls past VT_LO and the band steps up
    const double margin = 0.1;
    const double drift = run.now() + 10 * us;
    run.drift_ring(run.scale_for(band, run.vt_low() - margin), drift, 100 * us);
    run.until(drift + 2 * ms);
    const double first = check_tracking_step(c, run, drift, -1);
    if (first == never)
        return;
    const double decision = first - preset_cycles * run.period;

    // the loss
    run.until(first + 5 * ms + run.period / 2);
    const double position = run.loop().band_position();
    const double jump = run.now();
    run.delay_reference(phase_jump);
    run.until(jump + 10 * run.period);
    const double drop = run.probe.lock.next(jump, 0);
    if (!c.check(drop != never, "LOCK falls after an 8 ns jump in the ramp"))
        return;
    c.check(run.probe.slew.next(jump) == drop && run.out().slew == 0, "slew clears as LOCK falls");
    c.check(run.probe.therm.next(jump) == drop && run.out().therm == thermometer(band + 1),
            text("t 0x%04x as LOCK falls, expected the thermometer code of BAND %d", run.out().therm, band + 1));
    c.check(run.read(register_band) == band + 1, text("BAND reads %d after the loss", run.read(register_band)));
    c.check(run.loop().units_on() == band + 1 && run.loop().band_position() == band + 1,
            text("bank at %.3f units with %d lines on after the loss, BAND %d", run.loop().band_position(),
                 run.loop().units_on(), band + 1));
    const double relocked = run.wait_for_lock(drop, drop + 2 * lock_limit);
    if (!c.check(relocked != never, "LOCK again after the loss"))
        return;
    check_locked(c, run, relocked);

    // ring faster again while the hold-off of the interrupted step runs, which no relock restarts
    run.drift_ring(run.scale_for(band + 1, run.vt_low() - margin), first + 10 * ms, 100 * us);
    run.until(decision + (holdoff_cycles + preset_cycles + 2000) * run.period);
    const std::vector<double> early =
        run.probe.wclk.times(decision, decision + (holdoff_cycles - 1) * run.period, 1);
    c.check(early.empty(), text("%zu vi_window samples within 20 ms of the interrupted step's decision",
                                early.size()));
    const double second = check_tracking_step(c, run, first + 10 * ms, -1);
    if (second == never)
        return;
    const double after_holdoff = cycles_between(run, first, second) - holdoff_cycles;
    c.check(after_holdoff >= tracking_decision && after_holdoff <= tracking_decision + 2 * 16 + tracking_pipeline,
            text("second step %.0f cycles after the interrupted step's hold-off", after_holdoff));
    if (check_ramp(c, run, second, "second") == never)
        return;

    run.drift_ring(run.scale_for(band + 2, run.vt_low() - margin), run.now(), 100 * us);
    run.until(second + (holdoff_cycles + 2000) * run.period);
    const double third = check_tracking_step(c, run, second + 16 * ms, -1);
    if (third == never)
        return;
    if (check_ramp(c, run, third, "third") == never)
        return;

    c.check(run.band() == band + 3 && run.read(register_band) == band + 3,
            text("band %d at the end, %d at the start", run.band(), band));
    c.check(run.probe.lock.changes(relocked, run.now()) == 0, "LOCK held from the relock through both steps");
    c.note(text("bank at %.3f units at the loss, band %d to %d; steps %.0f and %.0f cycles after the decision "
                "before them",
                position, band, band + 3, cycles_between(run, decision, second),
                cycles_between(run, second - preset_cycles * run.period, third)));
    check_codes(c, run);
}

// Two slewed steps in one direction (side +1 has vi above VT_HI, so the band steps down), each from a
// bus at its starting rail
void tracking_same_direction(Case& c, const Params& params, int side)
{
    Run run(params, Plant(16));
    run.start();
    const double locked = check_sequence(c, run, run.edge_zero, run.release);
    if (locked == never)
        return;
    const int band = run.band();
    const int step = -side;
    if (!c.check(band + 2 * step >= 0 && band + 2 * step <= 15, "a locked band with room for two steps"))
        return;
    run.until(locked + 10 * us);
    run.probe.log_edges = false;

    const double margin = 0.1;
    const double level = side > 0 ? run.vt_high() + margin : run.vt_low() - margin;
    const double limit = 25e-12;
    double after = run.now() + 10 * us;
    double decision = 0;
    std::string figures;
    for (int k = 0; k < 2; ++k) {
        run.drift_ring(run.scale_for(band + k * step, level), after, 100 * us);
        // no step can come within the preset time of the drift, or before the last step's hold-off is over
        const double quiet = k == 0 ? after + 0.5 * ms : decision + holdoff_cycles * run.period;
        run.until(quiet);
        run.probe.log_edges = true;
        run.until(quiet + (preset_cycles + 2000) * run.period);
        const double rise = check_tracking_step(c, run, after, side);
        if (rise == never)
            return;
        decision = rise - preset_cycles * run.period;
        c.check(run.out().dir == (step > 0) && run.probe.dir.changes(rise - preset_cycles * run.period, rise) == 0,
                text("dir %d and unchanged for the preset time before step %d", run.out().dir, k + 1));
        const double cleared = check_ramp(c, run, rise, k == 0 ? "first" : "second");
        if (cleared == never)
            return;
        run.until(cleared + 1 * ms);
        const double excursion = run.probe.excursion(rise - 20 * us, rise, run.now());
        c.check(excursion < limit, text("phase %.2f ps from its mean over step %d, limit %.0f ps", excursion / 1e-12,
                                        k + 1, limit / 1e-12));
        figures += text("%sstep %d %.2f ps", k ? ", " : "", k + 1, excursion / 1e-12);
        run.probe.log_edges = false;
        run.probe.forget_edges();
        after = run.now();
    }

    const std::vector<double>& jumps = run.probe.rise_jumps;
    c.check(jumps.size() == 2 && std::fabs(jumps[0]) < 1e-6 && std::fabs(jumps[1]) < 1e-6,
            text("moving lines taken to the ramp at their own rails (%zu rises, first off by %.3f V, second by %.3f V)",
                 jumps.size(), jumps.empty() ? 0.0 : jumps[0], jumps.size() < 2 ? 0.0 : jumps[1]));
    c.check(run.band() == band + 2 * step, text("band %d at the end, %d at the start", run.band(), band));
    c.check(run.probe.lock.changes(locked, run.now()) == 0, "LOCK held through both steps");
    c.check(!(run.read(register_status) & status_lol), "LOL clear");
    c.note(text("band %d to %d, phase excursion %s", band, band + 2 * step, figures.c_str()));
    check_codes(c, run);
}

// at_rail that comes too late: the controller hands the line back 30 ms after slew rose
void ramp_timeout(Case& c, const Params& params)
{
    Params late = params;
    late.scalars["ramp_flag"] = 40 * ms;
    Run run(late, Plant(16));
    run.start();
    const double locked = check_sequence(c, run, run.edge_zero, run.release);
    if (locked == never)
        return;
    const int band = run.band();
    run.until(locked + 10 * us);
    run.probe.log_edges = false;
    const double drift = run.now() + 10 * us;
    run.drift_ring(run.scale_for(band, run.vt_low() - 0.1), drift, 100 * us);
    run.until(drift + 2 * ms);
    const double rise = check_tracking_step(c, run, drift, -1);
    if (rise == never)
        return;
    run.until(rise + (ramp_timeout_cycles + 10) * run.period);
    const double moved = run.probe.therm.next(rise);
    const double cleared = run.probe.slew.next(rise, 0);
    c.check(near_cycles(run, rise, moved, ramp_timeout_cycles),
            text("t moves %.0f cycles after slew rises, expected %ld", cycles_between(run, rise, moved),
                 ramp_timeout_cycles));
    c.check(near_cycles(run, moved, cleared, 1), "slew clears a cycle after t moves");

    // the hold-off is long over, so the settling time alone holds the next sample back
    run.until(cleared + (settle_cycles + 100) * run.period);
    const double sample = run.probe.wclk.next(cleared, 1);
    c.check(sample != never && cycles_between(run, cleared, sample) >= settle_cycles &&
                cycles_between(run, cleared, sample) <= settle_cycles + 17,
            text("first sample %.0f cycles after slew clears, expected %ld to %ld", cycles_between(run, cleared, sample),
                 settle_cycles, settle_cycles + 17));
    c.check(run.loop().units_on() == band + 1 && run.loop().band_position() == band + 1,
            text("bank at %.3f units after the hand-back, BAND %d", run.loop().band_position(), band + 1));
    c.check(run.probe.lock.changes(locked, run.now()) == 0, "LOCK held");
    check_codes(c, run);
}

// Tracking switched off by the register in the middle of a ramp: the ramp ends, no decision follows
void tracking_off_in_ramp(Case& c, const Params& params)
{
    Run run(params, Plant(16));
    run.start();
    const double locked = check_sequence(c, run, run.edge_zero, run.release);
    if (locked == never)
        return;
    const int band = run.band();
    run.until(locked + 10 * us);
    run.probe.log_edges = false;
    const double margin = 0.1;
    const double drift = run.now() + 10 * us;
    run.drift_ring(run.scale_for(band, run.vt_low() - margin), drift, 100 * us);
    run.until(drift + 2 * ms);
    const double rise = check_tracking_step(c, run, drift, -1);
    if (rise == never)
        return;

    run.until(rise + 2 * ms);
    const double off = run.write(register_control, control_default & ~1);
    if (check_ramp(c, run, rise, "interrupted") == never)
        return;
    run.drift_ring(run.scale_for(band + 1, run.vt_low() - margin), run.now(), 100 * us);
    run.until(rise + 45 * ms);
    c.check(run.probe.wclk.changes(off, run.now()) == 0, "no vi_window sample with tracking off");
    c.check(run.band() == band + 1 && run.probe.band.changes(rise, run.now()) == 0,
            text("band %d kept with tracking off", run.band()));

    const double on = run.write(register_control, control_default);
    run.until(on + (preset_cycles + 2000) * run.period);
    const double next = check_tracking_step(c, run, on, -1);
    if (next == never)
        return;
    c.check(cycles_between(run, on, next) <= 16 + step_latency + tracking_pipeline,
            text("next step %.0f cycles after tracking is back on", cycles_between(run, on, next)));
    c.check(run.probe.lock.changes(locked, run.now()) == 0, "LOCK held");
    check_codes(c, run);
}

// Power-up with every line on the ramp and the controller's flops at random until reset
void power_up_unknown(Case& c, const Params& params)
{
    Plant plant(16);
    plant.power_up = 5 * ms;
    plant.first_edge = 5.02 * ms;
    Run run(params, plant);
    const double reset = run.now();
    const ControllerOutputs& out = run.out();
    c.note(text("unreset controller drove slew 0x%04x, dir %d and t 0x%04x", run.unreset.slew, run.unreset.dir,
                run.unreset.therm));
    c.check(out.slew == 0 && out.dir && out.therm == thermometer(start_band),
            text("slew 0x%04x, dir %d and t 0x%04x once reset is applied, expected 0, 1 and band %d", out.slew,
                 out.dir, out.therm, start_band));
    c.check(run.loop().band_position() == start_band && run.loop().units_on() == start_band,
            text("bank at %.3f units with %d lines on as reset is applied", run.loop().band_position(),
                 run.loop().units_on()));
    c.check(run.read(register_band) == start_band, "BAND reads the start band");

    run.start();
    const double locked = check_sequence(c, run, run.edge_zero, run.edge_zero);
    if (locked == never)
        return;
    check_locked(c, run, locked);
    run.until(locked + 1 * ms);
    c.check(run.probe.slew.changes(reset, run.now()) == 0, "no line on the ramp after reset");
    c.check(run.loop().bank().at_rail(run.now()) && run.loop().bank().bus(run.now()) == 0,
            "ramp bus back at rest at VSS");
    check_codes(c, run);
}

// Band override that cannot reach the target: acquisition gives up after 1024 cycles
void acquisition_timeout(Case& c, const Params& params)
{
    Run run(params, Plant(16));
    run.start();
    run.write(register_override, override_enable | 15);
    run.until(run.edge_zero + (reset_sync_edges + precharge_cycles + acquire_limit + precharge_cycles + 10) *
                                  run.period);
    const double first = run.probe.en.next(run.edge_zero, 1);
    c.check(near_cycles(run, run.edge_zero, first, reset_sync_edges + precharge_cycles - 1),
            text("en rises %.0f cycles into the sequence with the search skipped, expected %d",
                 cycles_between(run, run.edge_zero, first), reset_sync_edges + precharge_cycles - 1));
    const double fall = run.probe.en.next(first, 0);
    c.check(near_cycles(run, first, fall, acquire_limit),
            text("acquisition ends %.0f cycles after it starts, expected %d", cycles_between(run, first, fall),
                 acquire_limit));
    c.check(run.probe.hold.next(first, 1) == fall, "hold rises as acquisition ends");
    const double again = run.probe.en.next(fall, 1);
    c.check(near_cycles(run, fall, again, precharge_cycles),
            text("acquisition again %.0f cycles later, expected %d", cycles_between(run, fall, again),
                 precharge_cycles));
    c.check(run.probe.lock.changes(run.release, run.now()) == 0, "no LOCK");
    c.check(run.band() == 15 && run.out().icp_p == icp_base_reset + 15, "band 15 and its pump codes kept");
    c.check(run.read(register_state) == state_acquire, "STATE acquisition");
    check_status(c, run, 0, "after a timed-out acquisition");
    check_codes(c, run);
}

// Restart into an overridden band with a pump code past 31
void override_restart(Case& c, const Params& params)
{
    // band 13 is the one for 500 MHz on a ring sped up by 1.517
    Run run(params, Plant(10, 1.517));
    run.start();
    const double locked = check_sequence(c, run, run.edge_zero, run.release);
    if (locked == never)
        return;
    run.until(locked + 2 * us);
    run.write(register_icp_base, 20);
    run.write(register_override, override_enable | 13);
    const double restart = run.write(register_control, control_default | control_restart);
    run.until(restart + (precharge_cycles + 10) * run.period);
    const double en_rise = run.probe.en.next(restart, 1);
    c.check(near_cycles(run, restart, en_rise, 1 + precharge_cycles),
            text("acquisition %.0f cycles after the restart, expected %d", cycles_between(run, restart, en_rise),
                 1 + precharge_cycles));
    c.check(run.band() == 13 && run.probe.band.changes(restart, run.now()) <= 1, "band 13 without a search");
    c.check(run.out().icp_p == icp_top && run.out().icp_i == icp_top,
            text("pump codes %d and %d, expected 31 for 20 + 13", run.out().icp_p, run.out().icp_i));
    const double relocked = run.wait_for_lock(restart, restart + 2 * lock_limit);
    if (!c.check(relocked != never, "LOCK in band 13"))
        return;
    c.check(relocked - restart < lock_limit, "LOCK within 20 us of the restart");
    check_locked(c, run, relocked, 20);
    c.check(!(run.read(register_status) & status_lol), "LOL not set by the restart");
    c.note(text("LOCK %.0f cycles after the restart", cycles_between(run, restart, relocked)));
    check_codes(c, run);
}

// Divided clock at about 3 times the reference: the watchdog must stay quiet
void fast_feedback(Case& c, const Params& params)
{
    Run run(params, Plant(10, 1.62));
    run.start();
    run.write(register_override, override_enable | 0);
    run.until(run.edge_zero + (reset_sync_edges + precharge_cycles + acquire_limit + 20) * run.period);
    const double first = run.probe.en.next(run.edge_zero, 1);
    const double fall = run.probe.en.next(first, 0);
    c.check(first != never && near_cycles(run, first, fall, acquire_limit),
            text("en held for the whole acquisition of %d cycles", acquire_limit));
    c.check(run.probe.lol.changes(run.release, run.now()) == 0, "LOL never set");
    check_status(c, run, 0, "with the divided clock fast");

    // divided clock over the acquisition
    double shortest = never;
    double longest = 0;
    const std::vector<double>& edges = run.probe.feedbacks;
    for (std::size_t i = 1; i < edges.size(); ++i) {
        if (edges[i - 1] >= first && edges[i] <= fall) {
            shortest = std::min(shortest, edges[i] - edges[i - 1]);
            longest = std::max(longest, edges[i] - edges[i - 1]);
        }
    }
    const double highest = run.period / shortest;
    const double lowest = run.period / longest;
    c.check(lowest <= 3.0 && highest >= 3.3,
            text("divided clock from %.2f to %.2f times the reference, meant to span 3.0 to 3.3", lowest, highest));
    c.note(text("divided clock %.2f to %.2f times the reference", lowest, highest));
    check_codes(c, run);
}

struct Entry {
    const char* name;
    std::function<void(Case&, const Params&)> body;
};

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::fprintf(stderr, "usage: logic_bench PARAMS [CASE...]\n");
        return 2;
    }

    // A fixed plant for checking the logic, not the figures of any corner
    Params params;
    try {
        params = model::load_params(argv[1]);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 1;
    }

    const std::vector<Entry> entries = {
        {"cold_start_n10", [](Case& c, const Params& p) { cold_start(c, p, 10); }},
        {"cold_start_n12", [](Case& c, const Params& p) { cold_start(c, p, 12); }},
        {"cold_start_n14", [](Case& c, const Params& p) { cold_start(c, p, 14); }},
        {"cold_start_n16", [](Case& c, const Params& p) { cold_start(c, p, 16); }},
        // ring slowed to 0.76, so every trial count is 64 or less
        {"search_to_band_0",
         [](Case& c, const Params& p) { search_to_end(c, p, 16, 0.76, {8, 4, 2, 1, 0, 1, 0}, {68, 68, 68, 132, 132}); }},
        // ring sped up by 1.68 at N = 10, so every trial count is above 64
        {"search_to_band_15",
         [](Case& c, const Params& p) { search_to_end(c, p, 10, 1.68, {8, 12, 14, 15, 14, 15}, {68, 68, 68, 132}); }},
        // +15 % of offset keeps dout at 1 for every code, -15 % at 0
        {"cal_stuck_at_1", [](Case& c, const Params& p) { cal_stuck(c, p, 15, 32); }},
        {"cal_stuck_at_0", [](Case& c, const Params& p) { cal_stuck(c, p, -15, 1); }},
        // 52.4 % with +0.3 % of offset flips at 16 in calibration and 19 in the reading
        {"monitor_reading",
         [](Case& c, const Params& p) { monitor_reading(c, p, 52.4, 0.3, 16, 19, status_lock, true); }},
        // 51.5 % with -0.35 % of offset flips at 16 and 17, so it reads 50.8 %
        {"monitor_between_codes",
         [](Case& c, const Params& p) { monitor_reading(c, p, 51.5, -0.35, 16, 17, status_lock); }},
        {"monitor_above_range",
         [](Case& c, const Params& p) { monitor_reading(c, p, 65, 0, 16, 31, status_lock | status_above); }},
        {"monitor_below_range",
         [](Case& c, const Params& p) { monitor_reading(c, p, 35, 0, 16, 0, status_lock | status_below); }},
        {"reference_lost_in_lock", reference_lost_locked},
        {"reference_lost_in_search", reference_lost_search},
        {"late_first_reference", late_reference},
        {"n_written_in_lock", n_while_locked},
        {"tracking_both_ways", tracking_both_ways},
        {"tracking_band_limit", tracking_limit},
        {"reset_in_sequence", reset_in_sequence},
        {"lock_loss_in_ramp", lock_loss_in_ramp},
        {"lock_loss_in_ramp_then_steps", lock_loss_then_steps},
        {"tracking_two_steps_up", [](Case& c, const Params& p) { tracking_same_direction(c, p, -1); }},
        {"tracking_two_steps_down", [](Case& c, const Params& p) { tracking_same_direction(c, p, +1); }},
        {"ramp_timeout", ramp_timeout},
        {"tracking_off_in_ramp", tracking_off_in_ramp},
        {"power_up_unknown", power_up_unknown},
        {"phase_jump_in_lock", phase_jump_in_lock},
        {"acquisition_timeout", acquisition_timeout},
        {"override_restart", override_restart},
        {"fast_feedback", fast_feedback},
    };

    std::vector<std::string> wanted(argv + 2, argv + argc);
    int failures = 0;
    int cases = 0;
    for (const Entry& entry : entries) {
        if (!wanted.empty() && std::find(wanted.begin(), wanted.end(), entry.name) == wanted.end())
            continue;
        Case c(entry.name);
        try {
            entry.body(c, params);
        } catch (const std::exception& error) {
            c.check(false, std::string("stopped: ") + error.what());
        }
        ++cases;
        std::string line = (c.misses.empty() ? "PASS " : "FAIL ") + c.name;
        std::string detail;
        for (const std::string& miss : c.misses)
            detail += (detail.empty() ? "" : "; ") + miss;
        for (const std::string& note : c.notes)
            detail += (detail.empty() ? "" : "; ") + note;
        if (!detail.empty())
            line += ": " + detail;
        std::printf("%s\n", line.c_str());
        std::fflush(stdout);
        failures += !c.misses.empty();
    }

    std::printf("failures = %d\ncases = %d\n", failures, cases);
    return 0;
}

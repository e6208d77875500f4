// Analyses of the loop model
#include "analyses.hpp"

#include <algorithm>
#include <cmath>

namespace model {

namespace {

constexpr double ps = 1e-12;
constexpr double us = 1e-6;

// Phase modulation of the reference for the bandwidth sweep
constexpr double modulation_amplitude = 10 * ps;

class EdgeLog : public Recorder {
public:
    void reference_edge(double t) override { references.push_back(t); }
    void feedback_edge(double t) override { feedbacks.push_back(t); }

    std::vector<double> references;
    std::vector<double> feedbacks;
};

class PairLog : public Recorder {
public:
    explicit PairLog(double from) : from(from) {}

    void pair(double t_ref, double error) override
    {
        if (t_ref >= from) {
            references.push_back(t_ref);
            errors.push_back(error);
        }
    }

    double from;
    std::vector<double> references;
    std::vector<double> errors;
};

int fixed_code(int icp_base, int band)
{
    return std::min(code_count - 1, icp_base + band);
}

// Response of the divided clock's phase to the reference's at one frequency
std::complex<double> modulated_response(const Loop& locked, double hz)
{
    Loop loop = locked;
    const double start = loop.now();
    const double settle = std::max(20 * us, 3 / hz);
    const double span = std::max(20 * us, 4 / hz);
    PairLog log(start + settle);
    loop.recorder = &log;
    loop.reference.modulate(modulation_amplitude, hz, start);
    loop.run_until(start + settle + span);

    const double period = loop.reference.period;
    const double first = loop.reference.first_edge;
    std::vector<double> time, input, output;
    for (std::size_t k = 0; k < log.references.size(); ++k) {
        const double nominal = first + std::round((log.references[k] - first) / period) * period;
        time.push_back(nominal - start);
        input.push_back(log.references[k] - nominal);
        output.push_back(input.back() + log.errors[k]);
    }
    return phasor(time, output, hz) / phasor(time, input, hz);
}

}  // namespace

int search_band(const RingTable& table, double vmid, double target_hz)
{
    int band = 0;
    for (int bit = 3; bit >= 0; --bit) {
        const int trial = band | (1 << bit);
        if (table.at(trial, vmid, vmid).hz > target_hz)
            band = trial;
    }
    if (band < band_count - 1) {
        const double here = std::fabs(table.at(band, vmid, vmid).hz - target_hz);
        const double slower = std::fabs(table.at(band + 1, vmid, vmid).hz - target_hz);
        if (slower < here)
            ++band;
    }
    return band;
}

LockedPoint locked_point(const Params& params, const RingTable& table, int ratio, int band, int icp_base)
{
    const double period = 1 / params.positive("fref");
    const double target = ratio / period;
    const int code = fixed_code(icp_base, band);

    // integral charge balance
    const double up_i = params.codes(params.ii_up).at(code);
    const double dn_i = params.codes(params.ii_dn).at(code);
    const double charge_i = params.codes(params.qsw_i).interpolated(code) + params.get("ileak_vi") * period;
    if (!(up_i > 0 && dn_i > 0))
        throw Error("integral pump has no current at code " + std::to_string(code));
    LockedPoint point;
    point.error = charge_i <= 0 ? -charge_i / up_i : -charge_i / dn_i;

    // proportional charge per cycle at that error
    const double up_p = params.codes(params.ip_up).at(code);
    const double dn_p = params.codes(params.ip_dn).at(code);
    const double charge_p =
        params.codes(params.qsw_p).interpolated(code) + (point.error >= 0 ? up_p : dn_p) * point.error;
    point.vp = params.positive("vmid") + (params.positive("rp") + params.get("zmid")) * charge_p / period;

    // vi for N fref, by bisection over the supply
    double low = 0;
    double high = params.positive("vdd");
    const double f_low = table.at(band, low, point.vp).hz - target;
    const double f_high = table.at(band, high, point.vp).hz - target;
    if (f_low * f_high > 0)
        throw Error(table.name + ": band " + std::to_string(band) + " cannot reach " +
                    std::to_string(target / 1e6) + " MHz for any vi");
    for (int i = 0; i < 60; ++i) {
        const double middle = 0.5 * (low + high);
        if ((table.at(band, middle, point.vp).hz - target) * f_low > 0)
            low = middle;
        else
            high = middle;
    }
    point.vi = 0.5 * (low + high);
    return point;
}

Loop start_in_lock(const Params& params, const RingTable& table, const FixedSettings& fixed, double vi, double vp,
                   double start_error)
{
    Loop loop(params, table, fixed, 0);
    const double period = loop.reference.period;
    if (std::fabs(start_error) >= period / 2)
        throw Error("start error must be within half a reference period");
    const double first_feedback = start_error;
    const double crossing = first_feedback - loop.divider.delay;
    const double start = std::min(0.0, first_feedback) - 1 * ps;
    loop.start_at(start);
    loop.set_voltages(vi, vp);
    const double hz = loop.frequency();

    // Edge already in the divider's delay: its time is exact
    if (crossing < start) {
        loop.divider.push(first_feedback);
        loop.divider.to_go = fixed.ratio - hz * (start - crossing);
        if (loop.divider.to_go <= 0)
            throw Error("the divider delay is longer than a divided-clock period");
        return loop;
    }

    // Otherwise the pumps move the ring before the crossing, so the ring's
    // starting phase is shot until the first edge lands on time
    class FirstEdge : public Recorder {
    public:
        void feedback_edge(double t) override
        {
            if (std::isnan(time))
                time = t;
        }
        double time = std::nan("");
    };
    loop.divider.to_go = hz * (crossing - start);
    for (int attempt = 0; attempt < 8; ++attempt) {
        Loop trial = loop;
        FirstEdge first;
        trial.recorder = &first;
        trial.run_until(first_feedback + period / 4);
        if (std::isnan(first.time))
            throw Error("no divided-clock edge at the start");
        const double miss = first.time - first_feedback;
        if (std::fabs(miss) < 1e-16)
            break;
        loop.divider.to_go -= miss * hz;
    }
    return loop;
}

ClosedForm closed_form(const Params& params, const RingTable& table, int band, int icp_base,
                       const LockedPoint& point)
{
    const int code = fixed_code(icp_base, band);
    const double fref = params.positive("fref");
    const double resistance = params.positive("rp") + params.get("zmid");
    const RingSample ring = table.at(band, point.vi, point.vp);

    ClosedForm form;
    form.kp_per_v = ring.per_vp / ring.hz;
    form.ki_per_v = ring.per_vi / ring.hz;
    form.ip = 0.5 * (params.codes(params.ip_up).at(code) + params.codes(params.ip_dn).at(code));
    form.ii = 0.5 * (params.codes(params.ii_up).at(code) + params.codes(params.ii_dn).at(code));
    form.gains.kp = form.ip * resistance * form.kp_per_v * fref;
    form.gains.ki = form.ii * form.ki_per_v * fref / (params.positive("ci") + params.get("cvi"));
    form.gains.wp = 1 / (resistance * (params.positive("cp") + params.get("cvp")));
    form.gains.period = 1 / fref;
    return form;
}

BandwidthFigures bandwidth(const Params& params, int ratio, int icp_base)
{
    const RingTable& table = params.rings(params.ring);
    const double fref = params.positive("fref");
    const double period = 1 / fref;

    BandwidthFigures figures;
    figures.band = search_band(table, params.positive("vmid"), ratio * fref);
    const LockedPoint start = locked_point(params, table, ratio, figures.band, icp_base);
    Loop loop = start_in_lock(params, table, {ratio, figures.band, icp_base, true}, start.vi, start.vp, start.error);

    // settle, then check that the error stays put
    const double settle = 40 * us;
    PairLog log(settle - 4 * us);
    loop.recorder = &log;
    loop.run_until(settle);
    loop.recorder = nullptr;
    if (log.errors.empty())
        throw Error("no phase comparisons while settling");
    const auto [low, high] = std::minmax_element(log.errors.begin(), log.errors.end());
    if (*high - *low > 1 * ps || std::fabs(*high) > period / 4)
        throw Error("the loop did not settle in band " + std::to_string(figures.band));

    figures.point = {loop.vi(), start.vp, 0.5 * (*low + *high)};
    figures.closed = closed_form(params, table, figures.band, icp_base, figures.point);
    figures.measured =
        response_figures([&loop](double hz) { return modulated_response(loop, hz); }, 20e3, 20e6, 12, 10);
    const LoopGains gains = figures.closed.gains;
    figures.predicted =
        response_figures([gains](double hz) { return gains.closed_loop(hz); }, 20e3, 20e6, 200, 40);
    return figures;
}

StepFigures step(const Params& params, const StepCase& step_case)
{
    const RingTable& table = params.rings(params.ring);
    Loop loop = start_in_lock(params, table, {step_case.ratio, step_case.band, step_case.icp_base, true},
                              step_case.vi, step_case.vp, step_case.start_error);
    const double period = loop.reference.period;
    EdgeLog log;
    loop.recorder = &log;
    loop.run_until(step_case.length + period);

    StepFigures figures;
    figures.samples = meas::phase_errors(log.references, log.feedbacks, -period / 4, step_case.length);
    figures.lock = meas::lock_figures(figures.samples, 20, step_case.settle_band, step_case.about);

    // Shortest run, in whole cycles, that holds at least 32 cycles, ends 20 cycles inside
    // the band, and whose last 40 cycles show a slow mode within 2 ps of its end (the slow
    // time constant times their slope), as the transistor run requires
    const LockedPoint point = locked_point(params, table, step_case.ratio, step_case.band, step_case.icp_base);
    figures.tau_slow = loop_modes(closed_form(params, table, step_case.band, step_case.icp_base, point).gains).slow;
    const std::size_t window = 40;
    std::size_t count = static_cast<std::size_t>(std::lround(figures.lock.settling_time / period)) + 1 + 20;
    count = std::max<std::size_t>(count, window);
    for (; count <= figures.samples.size(); ++count) {
        const std::vector<meas::PhaseSample> last(figures.samples.begin() + (count - window),
                                                  figures.samples.begin() + count);
        figures.end_distance = std::fabs(figures.tau_slow * meas::phase_slope(last));
        if (figures.end_distance <= 2 * ps)
            break;
    }
    // A run that ends before that leaves no length to plan with, which is not an error
    // for a run that only mirrors a transistor run of a given length
    figures.settle_predicted = count > figures.samples.size() ? 0 : count * period;
    return figures;
}

LoopModes loop_modes(const LoopGains& gains)
{
    if (!(gains.kp > 0 && gains.ki > 0))
        throw Error("loop gains must be positive for the loop's time constants");
    const double discriminant = gains.kp * gains.kp - 4 * gains.ki;
    LoopModes modes;
    if (discriminant <= 0) {
        modes.slow = modes.fast = 2 / gains.kp;
        return modes;
    }
    modes.slow = 2 / (gains.kp - std::sqrt(discriminant));
    modes.fast = 2 / (gains.kp + std::sqrt(discriminant));
    return modes;
}

// Cold start and drift

namespace {

// Register port of pll_ctrl
constexpr int register_n_select = 0x0;
constexpr int register_status = 0x4;
constexpr int register_cal_code = 0x6;
constexpr int register_duty_code = 0x7;
constexpr int status_lock = 1 << 0;
constexpr int status_at_limit = 1 << 3;

class LockWatch : public Recorder {
public:
    void lock(double t, bool level) override
    {
        if (level && std::isnan(first_lock))
            first_lock = t;
        if (!level && !std::isnan(first_lock))
            ++drops;
    }

    void band(double, int) override
    {
        if (!std::isnan(first_lock))
            ++steps;
    }

    double first_lock = std::nan("");
    int drops = 0;
    int steps = 0;
};

// Phase error against its running mean, taken over the locked samples from
// a start time and measured from a later one
class Excursion : public LockWatch {
public:
    Excursion(const Loop& loop, double mean_from, double measure_from)
        : loop(loop), mean_from(mean_from), measure_from(measure_from)
    {
    }

    void pair(double t_ref, double error) override
    {
        if (t_ref < mean_from)
            return;
        if (seen++ % trace_every == 0 || std::fabs(error - samples.back().error) > trace_change)
            samples.push_back({t_ref, error});
        if (!loop.locked())
            return;
        if (t_ref >= measure_from && count > 0)
            largest = std::max(largest, std::fabs(error - sum / count));
        sum += error;
        ++count;
    }

    const Loop& loop;
    double mean_from;
    double measure_from;
    double sum = 0;
    long count = 0;
    double largest = 0;
    static constexpr long trace_every = 500;
    static constexpr double trace_change = 1e-12;
    long seen = 0;
    std::vector<meas::PhaseSample> samples;
};

// Reset held over the first reference edges, then N written while the
// sequencer precharges, which is when it takes the divider select
constexpr double reset_cycles = 2.5;
constexpr double write_cycles = 6.5;

double start_controller(Loop& loop, Controller& controller, int ratio, const MonitorPlant& monitor)
{
    const double period = loop.reference.period;
    const double release = reset_cycles * period;
    loop.attach(controller, release, monitor.duty_pct, monitor.offset_pct);
    loop.run_until(write_cycles * period);
    const int select = ratio / 2 - 5;
    loop.write_register(register_n_select, select);
    loop.run_until((write_cycles + 1) * period);
    if (loop.read_register(register_n_select) != select)
        throw Error("pll_ctrl did not take the N select");
    return release;
}

// Runs until LOCK, failing after the limit
double run_to_lock(Loop& loop, double limit)
{
    const double step = 0.1 * us;
    while (!loop.locked()) {
        if (loop.now() > limit)
            throw Error("no lock within " + std::to_string(std::lround(limit / us)) + " us");
        loop.run_until(loop.now() + step);
    }
    return loop.now();
}

constexpr double lock_limit = 200 * us;

}  // namespace

LockFigures cold_lock(const Params& params, int ratio, const ControllerFactory& factory, const MonitorPlant& monitor)
{
    const double period = 1 / params.positive("fref");
    std::unique_ptr<Controller> controller = factory();
    Loop loop(params, params.rings(params.ring), {ratio, 0, 6, false}, period);
    LockWatch watch;
    loop.recorder = &watch;
    const double release = start_controller(loop, *controller, ratio, monitor);
    run_to_lock(loop, release + lock_limit);

    LockFigures figures;
    figures.lock_time = watch.first_lock - release;
    figures.band = loop.units_on();

    // LOCK must hold afterwards, long enough for the monitor's first reading
    loop.run_until(watch.first_lock + 20 * us);
    figures.lock_drops = watch.drops;
    figures.cal_code = loop.read_register(register_cal_code);
    figures.duty_code = loop.read_register(register_duty_code);
    figures.status = loop.read_register(register_status);
    return figures;
}

DriftFigures drift(const Params& params, int ratio, bool from_slow, const ControllerFactory& factory)
{
    const RingTable& start = params.rings(from_slow ? params.ring_slow : params.ring_fast);
    const RingTable& end = params.rings(from_slow ? params.ring_fast : params.ring_slow);
    for (const char* record : {"ramp", "ramp_flag", "ramp_preset"})
        params.positive(record);
    if (params.get("ramp_delay") < 0)
        throw Error(params.source + ": 'ramp_delay' must not be negative");
    params.unit_curve();

    const double period = 1 / params.positive("fref");
    const double settle = 100 * us;
    const double duration = 200e-3;
    const double hold = 40e-3;

    std::unique_ptr<Controller> controller = factory();
    Loop loop(params, start, {ratio, 0, 6, false}, period);
    Excursion watch(loop, never, never);
    loop.recorder = &watch;
    const double release = start_controller(loop, *controller, ratio, {});
    const double locked_at = run_to_lock(loop, release + lock_limit);

    DriftFigures figures;
    figures.lock_time = locked_at - release;
    const double drift_start = locked_at + settle;
    watch.mean_from = drift_start - 20 * us;
    watch.measure_from = drift_start;
    loop.run_until(drift_start);
    figures.band_start = loop.units_on();

    // poll the limit flag, which clears again at the next decision inside the window
    loop.drift(start, end, drift_start, duration);
    const double poll = 1e-3;
    for (double t = drift_start + poll; t < drift_start + duration + hold + poll / 2; t += poll) {
        loop.run_until(t);
        if (loop.read_register(register_status) & status_at_limit)
            figures.band_limit = true;
    }
    figures.locked_at_end = loop.locked() && (loop.read_register(register_status) & status_lock);
    figures.excursion = watch.largest;
    figures.lock_drops = watch.drops;
    figures.steps = watch.steps;
    figures.band_end = loop.units_on();
    figures.samples = std::move(watch.samples);
    return figures;
}

// Extremes

void Extremes::add(double value)
{
    if (count_ == 0 || value < low_)
        low_ = value;
    if (count_ == 0 || value > high_)
        high_ = value;
    ++count_;
}

double Extremes::low() const
{
    if (count_ == 0)
        throw Error("no figures to take the least of");
    return low_;
}

double Extremes::high() const
{
    if (count_ == 0)
        throw Error("no figures to take the largest of");
    return high_;
}

}  // namespace model

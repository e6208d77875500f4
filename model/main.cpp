// pllmodel: loop model of rovringclock
#include "analyses.hpp"
#include "controller.hpp"
#include "jitter.hpp"
#include "params.hpp"

#include <cmath>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <map>
#include <set>
#include <string>

namespace {

using namespace model;

const char* help_text =
    "usage: pllmodel COMMAND PARAMS [options]\n"
    "\n"
    "  bandwidth PARAMS --n N [--icp-base B]\n"
    "  step PARAMS --n N --band B (--vi V --vp V --start-error PS | --step PS) [--length US] [--trace FILE]\n"
    "       [--icp-base B] [--settle-band PS] [--about PS|lock] [--fit-from US [--fit-to US]]\n"
    "  lock PARAMS --n N [--duty PCT] [--offset PCT]\n"
    "  drift PARAMS --n N --from slow|fast [--trace FILE]\n"
    "  summary PARAMS          bandwidth and cold lock at N = 10, 12, 14, 16\n"
    "  drift-summary PARAMS    drift both ways at N = 10, 12, 14, 16\n"
    "  jitter PARAMS --noise FILE [--n N] [--spectrum FILE]\n"
    "                          random jitter from 10 kHz to 25 MHz, N = 16 unless given\n"
    "  supply-jitter PARAMS --pushing HZ_PER_V [--n N]\n"
    "                          jitter from 1 mV rms of supply noise spread over 10 kHz to the\n"
    "                          loop's closed-form bandwidth\n"
    "\n"
    "Figures are printed as 'name = number'. PARAMS is a parameter file of the block benches.\n";

class Usage : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

class Arguments {
public:
    Arguments(int argc, char** argv, const std::set<std::string>& allowed)
    {
        if (argc < 3)
            throw Usage("expected a command and a parameter file");
        params = argv[2];
        for (int i = 3; i < argc; ++i) {
            const std::string word = argv[i];
            if (!allowed.count(word))
                throw Usage("unknown option '" + word + "'");
            if (i + 1 >= argc)
                throw Usage(word + " needs a value");
            if (values_.count(word))
                throw Usage(word + " given twice");
            values_[word] = argv[++i];
        }
    }

    bool has(const std::string& name) const { return values_.count(name) != 0; }

    const std::string& text(const std::string& name) const
    {
        const auto found = values_.find(name);
        if (found == values_.end())
            throw Usage("missing " + name);
        return found->second;
    }

    double number(const std::string& name) const
    {
        const std::string& value = text(name);
        char* end = nullptr;
        const double result = std::strtod(value.c_str(), &end);
        if (value.empty() || *end != '\0' || !std::isfinite(result))
            throw Usage(name + " '" + value + "' is not a number");
        return result;
    }

    int integer(const std::string& name) const
    {
        const double value = number(name);
        if (value != std::floor(value))
            throw Usage(name + " '" + text(name) + "' is not a whole number");
        return static_cast<int>(value);
    }

    int ratio() const
    {
        const int n = integer("--n");
        if (n != 10 && n != 12 && n != 14 && n != 16)
            throw Usage("--n must be 10, 12, 14 or 16");
        return n;
    }

    std::string params;

private:
    std::map<std::string, std::string> values_;
};

void print(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
}

constexpr double mhz = 1e-6;
constexpr double ps = 1e12;
constexpr double us = 1e6;

const int ratios[] = {10, 12, 14, 16};

void print_bandwidth(const BandwidthFigures& figures, const std::string& suffix)
{
    print("band" + suffix, figures.band);
    print("vi_locked_v" + suffix, figures.point.vi);
    print("vp_locked_v" + suffix, figures.point.vp);
    print("static_phase_ps" + suffix, figures.point.error * ps);
    print("bw_mhz" + suffix, figures.measured.bandwidth_hz * mhz);
    print("peaking_db" + suffix, figures.measured.peaking_db);
    print("bw_closed_mhz" + suffix, figures.predicted.bandwidth_hz * mhz);
    print("peaking_closed_db" + suffix, figures.predicted.peaking_db);
    print("ring_kp_per_v" + suffix, figures.closed.kp_per_v);
    print("ring_ki_per_v" + suffix, figures.closed.ki_per_v);
    print("gain_kp_per_s" + suffix, figures.closed.gains.kp);
    print("gain_ki_per_s2" + suffix, figures.closed.gains.ki);
    print("zeta" + suffix, figures.closed.gains.zeta());
    print("fp_mhz" + suffix, figures.closed.gains.wp / (2 * pi) * mhz);
}

int run_bandwidth(int argc, char** argv)
{
    const Arguments arguments(argc, argv, {"--n", "--icp-base"});
    const Params params = load_params(arguments.params);
    const int icp_base = arguments.has("--icp-base") ? arguments.integer("--icp-base") : 6;
    print_bandwidth(bandwidth(params, arguments.ratio(), icp_base), "");
    return 0;
}

void write_trace(const std::string& path, const std::vector<meas::PhaseSample>& samples)
{
    std::ofstream trace(path);
    if (!trace)
        throw Error(path + ": cannot write");
    trace << "# time_s phase_error_ps\n";
    char line[64];
    for (const meas::PhaseSample& sample : samples) {
        std::snprintf(line, sizeof line, "%.12g %.6g\n", sample.time, sample.error * ps);
        trace << line;
    }
    if (!trace)
        throw Error(path + ": write failed");
}

int run_step(int argc, char** argv)
{
    const Arguments arguments(argc, argv,
                              {"--n", "--band", "--vi", "--vp", "--start-error", "--step", "--length", "--trace",
                               "--icp-base", "--settle-band", "--about", "--fit-from", "--fit-to"});
    const Params params = load_params(arguments.params);
    StepCase step_case;
    step_case.ratio = arguments.ratio();
    step_case.band = arguments.integer("--band");
    if (arguments.has("--length"))
        step_case.length = arguments.number("--length") / us;
    if (arguments.has("--icp-base"))
        step_case.icp_base = arguments.integer("--icp-base");
    if (arguments.has("--settle-band")) {
        step_case.settle_band = arguments.number("--settle-band") / ps;
        if (!(step_case.settle_band > 0))
            throw Usage("--settle-band must be a positive number of ps");
    }

    // Either an explicit start, or a step away from the model's own locked point
    if (arguments.has("--step") == (arguments.has("--vi") || arguments.has("--vp") || arguments.has("--start-error")))
        throw Usage("give either --step or all of --vi, --vp and --start-error");
    const LockedPoint point =
        locked_point(params, params.rings(params.ring), step_case.ratio, step_case.band, step_case.icp_base);
    if (arguments.has("--step")) {
        step_case.vi = point.vi;
        step_case.vp = point.vp;
        step_case.start_error = point.error + arguments.number("--step") / ps;
        print("locked_phase_ps", point.error * ps);
        print("vi_locked_v", point.vi);
        print("vp_locked_v", point.vp);
    } else {
        step_case.vi = arguments.number("--vi");
        step_case.vp = arguments.number("--vp");
        step_case.start_error = arguments.number("--start-error") / ps;
    }

    // overshoot and settling about a given error, or the model's own locked point
    if (arguments.has("--about")) {
        if (arguments.text("--about") == "lock")
            step_case.about = point.error;
        else
            step_case.about = arguments.number("--about") / ps;
    }

    const StepFigures figures = step(params, step_case);
    if (arguments.has("--trace"))
        write_trace(arguments.text("--trace"), figures.samples);
    print("start_error_ps", figures.lock.start_error * ps);
    print("peak_error_ps", figures.lock.peak_error * ps);
    print("settling_ns", figures.lock.settling_time * 1e9);
    print("settled_cycles", static_cast<double>(figures.lock.settled_cycles));
    print("static_phase_ps", figures.lock.static_phase * ps);
    print("lock_wander_ps", figures.lock.wander * ps);
    print("mean_phase_ps", figures.lock.mean_phase * ps);
    // printed only where the run was long enough to give it
    if (figures.settle_predicted > 0) {
        print("settle_us_predicted", figures.settle_predicted * us);
        print("end_distance_ps", figures.end_distance * ps);
    }
    print("cycles", static_cast<double>(figures.lock.cycles));
    // the loop's two modes at the locked point; in the slow one vi and the phase error
    // move together as dvi/dt = ki' e, so vi's share is -ki' tau_slow per unit of error
    const ClosedForm form = closed_form(params, params.rings(params.ring), step_case.band, step_case.icp_base, point);
    const LoopModes modes = loop_modes(form.gains);
    const double ki_vi = form.ii * params.positive("fref") / (params.positive("ci") + params.get("cvi"));
    print("slow_tau_us", modes.slow * us);
    print("fast_tau_us", modes.fast * us);
    print("slow_vi_mv_per_ps", -ki_vi * modes.slow * 1e3 / ps);
    print("fast_vi_mv_per_ps", -ki_vi * modes.fast * 1e3 / ps);

    // one exponential fitted to the run's own errors, as the transistors' are
    if (arguments.has("--fit-from")) {
        const double from = arguments.number("--fit-from") / us;
        const double to = arguments.has("--fit-to") ? arguments.number("--fit-to") / us : step_case.length;
        std::vector<meas::PhaseSample> window;
        for (const meas::PhaseSample& sample : figures.samples)
            if (sample.time >= from && sample.time <= to)
                window.push_back(sample);
        if (window.empty())
            throw Usage("no phase errors between --fit-from and --fit-to");
        const meas::ExponentialFit fit = meas::fit_exponential(window, window.front().time);
        print("fit_tau_us", fit.tau * us);
        print("fit_tau_low_us", fit.tau_low * us);
        print("fit_tau_high_us", fit.tau_high * us);
        print("fit_rms_ps", fit.rms * ps);
    } else if (arguments.has("--fit-to")) {
        throw Usage("--fit-to needs --fit-from");
    }
    return 0;
}

int run_lock(int argc, char** argv)
{
    const Arguments arguments(argc, argv, {"--n", "--duty", "--offset"});
    const Params params = load_params(arguments.params);
    MonitorPlant monitor;
    if (arguments.has("--duty"))
        monitor.duty_pct = arguments.number("--duty");
    if (arguments.has("--offset"))
        monitor.offset_pct = arguments.number("--offset");
    const LockFigures figures = cold_lock(params, arguments.ratio(), make_rtl_controller, monitor);
    print("lock_time_us", figures.lock_time * us);
    print("band", figures.band);
    print("lock_drops", figures.lock_drops);
    print("monitor_cal_code", figures.cal_code);
    print("monitor_duty_code", figures.duty_code);
    print("monitor_duty_pct", 50 + 0.8 * (figures.duty_code - figures.cal_code));
    print("status", figures.status);
    return 0;
}

void print_drift(const DriftFigures& figures, const std::string& suffix)
{
    print("drift_excursion_ps" + suffix, figures.excursion * ps);
    print("drift_lock_drops" + suffix, figures.lock_drops);
    print("drift_steps" + suffix, figures.steps);
    print("drift_band_start" + suffix, figures.band_start);
    print("drift_band_end" + suffix, figures.band_end);
    print("drift_band_limit" + suffix, figures.band_limit);
    print("drift_locked_at_end" + suffix, figures.locked_at_end);
}

int run_drift(int argc, char** argv)
{
    const Arguments arguments(argc, argv, {"--n", "--from", "--trace"});
    const Params params = load_params(arguments.params);
    const std::string& from = arguments.text("--from");
    if (from != "slow" && from != "fast")
        throw Usage("--from must be slow or fast");
    const DriftFigures figures = drift(params, arguments.ratio(), from == "slow", make_rtl_controller);
    if (arguments.has("--trace"))
        write_trace(arguments.text("--trace"), figures.samples);
    print("lock_time_us", figures.lock_time * us);
    print_drift(figures, "");
    return 0;
}

int run_summary(int argc, char** argv)
{
    const Arguments arguments(argc, argv, {});
    const Params params = load_params(arguments.params);
    Extremes bandwidths, peakings, closed_bandwidths, closed_peakings, lock_times;
    int lock_drops = 0;

    for (int n : ratios) {
        const std::string suffix = "_n" + std::to_string(n);
        const BandwidthFigures figures = bandwidth(params, n, 6);
        print("band" + suffix, figures.band);
        print("bw_mhz" + suffix, figures.measured.bandwidth_hz * mhz);
        print("peaking_db" + suffix, figures.measured.peaking_db);
        print("bw_closed_mhz" + suffix, figures.predicted.bandwidth_hz * mhz);
        print("peaking_closed_db" + suffix, figures.predicted.peaking_db);
        bandwidths.add(figures.measured.bandwidth_hz);
        peakings.add(figures.measured.peaking_db);
        closed_bandwidths.add(figures.predicted.bandwidth_hz);
        closed_peakings.add(figures.predicted.peaking_db);
    }
    for (int n : ratios) {
        const LockFigures figures = cold_lock(params, n, make_rtl_controller);
        print("lock_time_us_n" + std::to_string(n), figures.lock_time * us);
        lock_times.add(figures.lock_time);
        lock_drops += figures.lock_drops;
    }
    print("bw_min_mhz", bandwidths.low() * mhz);
    print("bw_max_mhz", bandwidths.high() * mhz);
    print("peaking_max_db", peakings.high());
    print("bw_closed_min_mhz", closed_bandwidths.low() * mhz);
    print("bw_closed_max_mhz", closed_bandwidths.high() * mhz);
    print("peaking_closed_max_db", closed_peakings.high());
    print("lock_time_max_us", lock_times.high() * us);
    print("lock_drops", lock_drops);
    return 0;
}

int run_drift_summary(int argc, char** argv)
{
    const Arguments arguments(argc, argv, {});
    const Params params = load_params(arguments.params);
    Extremes excursions;
    int drift_drops = 0;

    for (int n : ratios) {
        for (const bool from_slow : {true, false}) {
            const DriftFigures figures = drift(params, n, from_slow, make_rtl_controller);
            const std::string suffix = "_n" + std::to_string(n) + (from_slow ? "_from_slow" : "_from_fast");
            print("drift_excursion_ps" + suffix, figures.excursion * ps);
            print("drift_lock_drops" + suffix, figures.lock_drops);
            print("drift_steps" + suffix, figures.steps);
            print("drift_band_limit" + suffix, figures.band_limit);
            excursions.add(figures.excursion);
            drift_drops += figures.lock_drops;
        }
    }

    print("drift_excursion_ps", excursions.high() * ps);
    print("drift_lock_drops", drift_drops);
    return 0;
}

int run_jitter(int argc, char** argv)
{
    const Arguments arguments(argc, argv, {"--n", "--noise", "--spectrum"});
    const Params params = load_params(arguments.params);
    const std::vector<NoiseSeries> series = load_noise(arguments.text("--noise"));
    const int ratio = arguments.has("--n") ? arguments.ratio() : 16;
    const JitterPlant plant = jitter_plant(params, ratio, 6);
    const double low = 10e3;
    const double high = 25e6;

    if (arguments.has("--spectrum")) {
        const std::string& path = arguments.text("--spectrum");
        std::ofstream spectrum(path);
        if (!spectrum)
            throw Error(path + ": cannot write");
        // closed-loop output phase noise of each series in dBc/Hz
        spectrum << "hz";
        for (const NoiseSeries& entry : series)
            spectrum << " " << entry.source << (entry.node.empty() ? "" : "_" + entry.node);
        spectrum << "\n";
        char text[32];
        for (double x = std::log10(low); x <= std::log10(high) + 1e-9; x += 0.05) {
            const double hz = std::pow(10.0, x);
            std::snprintf(text, sizeof text, "%.6g", hz);
            spectrum << text;
            for (const NoiseSeries& entry : series) {
                const double phase = output_timing_density(plant, entry, hz) * std::pow(2 * pi * plant.carrier, 2);
                std::snprintf(text, sizeof text, " %.3f", 10 * std::log10(phase / 2));
                spectrum << text;
            }
            spectrum << "\n";
        }
        if (!spectrum)
            throw Error(path + ": write failed");
    }

    // Random jitter here is an estimate from sensitivities and device noise, never a transient's jitter
    std::printf("jitter: estimate from the ring's ISF and device noise densities through the closed-form loop\n");
    const JitterFigures figures = integrated_jitter(plant, series, low, high);
    print("jitter_n", ratio);
    print("jitter_carrier_mhz", plant.carrier * mhz);
    for (const JitterShare& share : figures.shares)
        print("jitter_" + share.source + "_ps", share.rms * ps);
    print("jitter_rms_ps", figures.rms * ps);
    return 0;
}

int run_supply_jitter(int argc, char** argv)
{
    const Arguments arguments(argc, argv, {"--n", "--pushing"});
    const Params params = load_params(arguments.params);
    const int ratio = arguments.has("--n") ? arguments.ratio() : 16;
    const JitterPlant plant = jitter_plant(params, ratio, 6);
    const double pushing = arguments.number("--pushing");
    const LoopGains gains = plant.gains;
    const ResponseFigures response =
        response_figures([gains](double hz) { return gains.closed_loop(hz); }, 20e3, 20e6, 200, 40);
    print("supply_band_mhz", response.bandwidth_hz * mhz);
    print("supply_jitter_ps_per_mv", supply_jitter(plant, pushing, 1e-3, 10e3, response.bandwidth_hz) * ps);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    for (int i = 1; i < argc; ++i) {
        if (std::strcmp(argv[i], "--help") == 0 || std::strcmp(argv[i], "-h") == 0) {
            std::fputs(help_text, stdout);
            return 0;
        }
    }
    if (argc < 2) {
        std::fputs("pllmodel: no command given (see pllmodel --help)\n", stderr);
        return 2;
    }

    const std::string command = argv[1];
    try {
        if (command == "bandwidth")
            return run_bandwidth(argc, argv);
        if (command == "step")
            return run_step(argc, argv);
        if (command == "lock")
            return run_lock(argc, argv);
        if (command == "drift")
            return run_drift(argc, argv);
        if (command == "summary")
            return run_summary(argc, argv);
        if (command == "drift-summary")
            return run_drift_summary(argc, argv);
        if (command == "jitter")
            return run_jitter(argc, argv);
        if (command == "supply-jitter")
            return run_supply_jitter(argc, argv);
        throw Usage("unknown command '" + command + "'");
    } catch (const Usage& error) {
        std::fprintf(stderr, "pllmodel: %s (see pllmodel --help)\n", error.what());
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "pllmodel: %s\n", error.what());
        return 1;
    }
}

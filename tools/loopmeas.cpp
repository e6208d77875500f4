// loopmeas: figures from ngspice wrdata tables and oscillator band tables
#include "meas.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

namespace {

const char* const help_text =
    "usage: loopmeas COMMAND ARGUMENTS\n"
    "\n"
    "Reads an ngspice wrdata table (wr_singlescale, wr_vecnames) and prints each\n"
    "figure as 'name = number'. Columns are named exactly as in the header.\n"
    "Option values take SPICE scale suffixes (for example 2.5u or 50meg).\n"
    "\n"
    "  loopmeas freq FILE COLUMN --from T0 --to T1 [--threshold V] [--even]\n"
    "      freq_mhz from the rising edges between T0 and T1 (seconds); with\n"
    "      --even, from an even number of periods, the last edge left out when\n"
    "      the count would be odd, for a clock whose periods alternate\n"
    "\n"
    "  loopmeas edges FILE COLUMN [--threshold V] [--fall]\n"
    "      edge times in seconds, one a line\n"
    "\n"
    "  loopmeas phases FILE --ref COL --fb COL [--threshold V] [--from T]\n"
    "      one line per reference edge: its time in seconds and the phase error\n"
    "      t_fb - t_ref in ps, for plots\n"
    "\n"
    "  loopmeas loop FILE --ref COL --fb COL --out COL --supply COL --vdd V\n"
    "                --fref HZ [--threshold V] [--from T] [--last K] [--spur-last S]\n"
    "                [--about PS] [--band PS]\n"
    "      start_error_ps, peak_error_ps, settling_ns, settled_cycles,\n"
    "      lock_wander_ps, static_phase_ps, window_halves_ps, ref_spur_dbc,\n"
    "      spur_fref16_dbc, power_mw, mean_phase_ps, cycles\n"
    "      Phase error is t_fb - t_ref at each reference edge from T on (default:\n"
    "      the first reference edge with a feedback edge inside half a period)\n"
    "      up to half a period before the end of the data. The last K reference\n"
    "      periods (default 20) give static phase, wander and power, and\n"
    "      window_halves_ps is the difference between the mean errors of their\n"
    "      first and second halves. The last S periods (default 32, a multiple\n"
    "      of 16) give the spurs at fref and fref/16. Peak error is the\n"
    "      overshoot about the error PS given by --about (default: the final\n"
    "      mean), settling ends at the last edge more than the --band PS\n"
    "      (default 10) from it, and settled_cycles counts the edges after that\n"
    "      one. start_error_ps is the first error's magnitude about zero.\n"
    "      --vdd takes a number in volts or a voltage\n"
    "      column. The supply column is the current of the supply source as\n"
    "      ngspice reports it (negative when the circuit draws power).\n"
    "\n"
    "  loopmeas average FILE COLUMN --from T0 --to T1\n"
    "      average, the time average of the column from T0 to T1\n"
    "\n"
    "  loopmeas opposite FILE COLUMN_A COLUMN_B --from T0 --to T1 --threshold V\n"
    "      opposite, the share of T0 to T1 in which the two columns lie on\n"
    "      opposite sides of V\n"
    "\n"
    "  loopmeas window FILE --ref COL --fb COL --from T0 --to T1 [--threshold V]\n"
    "                  [--tau T]\n"
    "      mean_phase_ps, lock_wander_ps, cycles, halves_ps (mean error of the\n"
    "      first half of the edges less that of the second, the middle edge left\n"
    "      out when the count is odd) and slope_ps_per_us (least-squares slope)\n"
    "      of the reference edges from T0 to T1, for the locked interval ahead\n"
    "      of a step; with the loop's slow time constant T, lock_distance_ps,\n"
    "      the magnitude of T times the slope, which is how far a slow mode\n"
    "      moving at that slope still has to go\n"
    "\n"
    "  loopmeas relax FILE --ref COL --fb COL --origin T0 --tau-slow TS\n"
    "                 --tau-fast TF [--fast-limit PS] [--min-window N] [--skip K]\n"
    "                 [--threshold V]\n"
    "      lock_ps, slow_ps, fast_ps, first_error_ps, fit_rms_ps,\n"
    "      window_start_us and window_cycles of a closed-loop run that relaxes\n"
    "      towards lock along two modes of known time constants: phase error\n"
    "      = lock + slow exp(-(t - T0)/TS) + fast exp(-(t - T0)/TF), from the\n"
    "      first reference edge at or after T0 to half a period before the end.\n"
    "      lock and slow come from a window that starts once the fast part is\n"
    "      below PS (default 0.1) and holds at least N edges (default 10), and\n"
    "      fast from the edges ahead of it less the first K (default 1)\n"
    "\n"
    "  loopmeas expfit FILE --ref COL --fb COL --from T0 [--to T1] [--origin T]\n"
    "                  [--threshold V]\n"
    "      tau_us, tau_low_us, tau_high_us, lock_ps, amplitude_ps, fit_rms_ps\n"
    "      and cycles of one exponential with a free time constant fitted to the\n"
    "      phase errors from T0 to T1 (default: half a period before the end);\n"
    "      amplitude_ps is taken at T (default T0), and tau_low_us to tau_high_us\n"
    "      spans the time constants whose residual is within 20% of the best\n"
    "\n"
    "  loopmeas lockpoint FILE --code C --fref HZ\n"
    "      static_phase_pred_ps, qi_zero_fc, qp_lock_fc, vmid_v and vp_lock_v from\n"
    "      the block records (vmid, zmid, rp, ip_up, ip_dn, ii_up, ii_dn, qsw_p,\n"
    "      qsw_i at code C, ileak_vi). The integral pump's net charge per cycle,\n"
    "      qi_zero_fc at zero phase error with the leakage, is cancelled by the\n"
    "      phase error, and vp_lock_v = vmid + (rp + zmid) fref qp_lock_fc.\n"
    "\n"
    "  loopmeas bands FILE --vmid V\n"
    "      f_low_mhz, f_high_mhz, overlap_min_pct, c0_over_cu, c15_over_c0,\n"
    "      reach_min_steps from lines 'band vi vp f_mhz' (16 bands, 0 to 15).\n"
    "      vi points have vp at Vmid, one of them vi at Vmid, and points with\n"
    "      vp away from Vmid count in a band's range but not in its reach.\n"
    "\n"
    "The default threshold is half the column's maximum, with a hysteresis of\n"
    "10% of the distance from the threshold to each extreme of the signal.\n"
    "Any missing or malformed input exits non-zero with one line on stderr.\n";

struct Usage : meas::Error {
    using meas::Error::Error;
};

struct Arguments {
    std::vector<std::string> positional;
    std::map<std::string, std::string> options;
    std::set<std::string> switches;

    bool has(const std::string& name) const { return options.count(name) != 0; }

    const std::string& text(const std::string& name) const
    {
        const auto found = options.find(name);
        if (found == options.end())
            throw Usage("missing option " + name);
        return found->second;
    }

    double number(const std::string& name) const { return meas::parse_quantity(text(name), name); }
};

Arguments parse_arguments(int argc, char** argv, std::size_t positional_count, const std::set<std::string>& valued,
                          const std::set<std::string>& switches)
{
    Arguments arguments;
    for (int i = 2; i < argc; ++i) {
        const std::string word = argv[i];
        if (word.size() > 2 && word.compare(0, 2, "--") == 0) {
            if (switches.count(word)) {
                arguments.switches.insert(word);
            } else if (valued.count(word)) {
                if (i + 1 >= argc)
                    throw Usage("option " + word + " needs a value");
                if (!arguments.options.emplace(word, argv[++i]).second)
                    throw Usage("option " + word + " given twice");
            } else {
                throw Usage("unknown option " + word);
            }
        } else {
            arguments.positional.push_back(word);
        }
    }
    if (arguments.positional.size() != positional_count)
        throw Usage("expected " + std::to_string(positional_count) + " arguments before the options, found " +
                    std::to_string(arguments.positional.size()));
    return arguments;
}

std::string format_number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

using Figures = std::vector<std::pair<std::string, double>>;

void print_figures(const Figures& figures)
{
    for (const auto& [name, value] : figures)
        std::printf("%s = %.6g\n", name.c_str(), value);
}

double threshold_for(const Arguments& arguments, const std::vector<double>& values)
{
    if (arguments.has("--threshold"))
        return arguments.number("--threshold");
    return meas::column_max(values) / 2;
}

// freq

int run_freq(int argc, char** argv)
{
    const Arguments arguments = parse_arguments(argc, argv, 2, {"--from", "--to", "--threshold"}, {"--even"});
    const double start = arguments.number("--from");
    const double stop = arguments.number("--to");
    const meas::Waveform wave = meas::load_waveform(arguments.positional[0]);
    const std::vector<double>& values = wave.column(arguments.positional[1]);

    meas::check_window(wave.time(), start, stop);
    const double threshold = threshold_for(arguments, values);
    const std::vector<double> edges = meas::edge_times(wave.time(), values, threshold, meas::Slope::rise);
    const double hz = arguments.switches.count("--even") ? meas::frequency_even(edges, start, stop)
                                                         : meas::frequency(edges, start, stop);
    print_figures({{"freq_mhz", hz / 1e6}});
    return 0;
}

// edges

int run_edges(int argc, char** argv)
{
    const Arguments arguments = parse_arguments(argc, argv, 2, {"--threshold"}, {"--fall"});
    const meas::Waveform wave = meas::load_waveform(arguments.positional[0]);
    const std::vector<double>& values = wave.column(arguments.positional[1]);

    const double threshold = threshold_for(arguments, values);
    const meas::Slope slope = arguments.switches.count("--fall") ? meas::Slope::fall : meas::Slope::rise;
    const std::vector<double> edges = meas::edge_times(wave.time(), values, threshold, slope);
    if (edges.empty())
        throw meas::Error("no edges in column '" + arguments.positional[1] + "'");
    for (double t : edges)
        std::printf("%.12g\n", t);
    return 0;
}

// loop

int run_loop(int argc, char** argv)
{
    const Arguments arguments = parse_arguments(
        argc, argv, 1,
        {"--ref", "--fb", "--out", "--supply", "--vdd", "--fref", "--threshold", "--from", "--last", "--spur-last",
         "--about", "--band"},
        {});
    const double reference_hz = arguments.number("--fref");
    if (!(reference_hz > 0))
        throw Usage("--fref must be positive");
    std::size_t last = 20;
    if (arguments.has("--last")) {
        const double value = arguments.number("--last");
        if (value != std::floor(value) || value < 2 || value > 1e6)
            throw Usage("--last must be a whole number of at least 2");
        last = static_cast<std::size_t>(value);
    }
    std::size_t spur_last = 32;
    if (arguments.has("--spur-last")) {
        const double value = arguments.number("--spur-last");
        if (value != std::floor(value) || value < 16 || value > 1e6 || std::fmod(value, 16) != 0)
            throw Usage("--spur-last must be a whole multiple of 16");
        spur_last = static_cast<std::size_t>(value);
    }

    const meas::Waveform wave = meas::load_waveform(arguments.positional[0]);
    const std::vector<double>& time = wave.time();
    const std::vector<double>& reference = wave.column(arguments.text("--ref"));
    const std::vector<double>& feedback = wave.column(arguments.text("--fb"));
    const std::vector<double>& output = wave.column(arguments.text("--out"));
    const std::vector<double>& current = wave.column(arguments.text("--supply"));
    const std::string& supply = arguments.text("--vdd");

    // edges
    const std::vector<double> reference_edges =
        meas::edge_times(time, reference, threshold_for(arguments, reference), meas::Slope::rise);
    const std::vector<double> feedback_edges =
        meas::edge_times(time, feedback, threshold_for(arguments, feedback), meas::Slope::rise);
    const std::vector<double> output_edges =
        meas::edge_times(time, output, threshold_for(arguments, output), meas::Slope::rise);

    // Check --fref against the data because a wrong unit would move the spur bin unnoticed
    const double period = meas::mean_period(reference_edges);
    if (std::fabs(period * reference_hz - 1) > 0.01)
        throw meas::Error("reference column runs at " + format_number(1 / period) +
                          " Hz, which does not match --fref");

    // phase errors
    double start = time.front();
    if (arguments.has("--from")) {
        start = arguments.number("--from");
        if (!(start >= time.front() && start < time.back()))
            throw meas::Error("--from " + format_number(start) + " s lies outside the data (" +
                              format_number(time.front()) + " to " + format_number(time.back()) + " s)");
    } else {
        start = meas::first_paired_edge(reference_edges, feedback_edges, start);
    }
    const double stop = time.back() - period / 2;
    if (!(start < stop))
        throw meas::Error("no reference edge at least half a period before the end of the data");
    const std::vector<meas::PhaseSample> samples = meas::phase_errors(reference_edges, feedback_edges, start, stop);
    const std::size_t needed = std::max(last, spur_last) + 1;
    if (samples.size() < needed)
        throw meas::Error(std::to_string(samples.size()) + " reference edges, the final windows of " +
                          std::to_string(last) + " and " + std::to_string(spur_last) + " periods need " +
                          std::to_string(needed));
    double band = 10e-12;
    if (arguments.has("--band")) {
        band = arguments.number("--band") * 1e-12;
        if (!(band > 0 && band < 1e-9))
            throw Usage("--band must be a positive number of ps below 1000");
    }
    double about = std::numeric_limits<double>::quiet_NaN();
    if (arguments.has("--about")) {
        about = arguments.number("--about") * 1e-12;
        if (!std::isfinite(about))
            throw Usage("--about must be a number of ps");
    }
    const meas::LockFigures lock = meas::lock_figures(samples, last, band, about);

    // final windows
    const double window_start = samples[samples.size() - 1 - last].time;
    const double window_stop = samples.back().time;
    const double spur_start = samples[samples.size() - 1 - spur_last].time;
    const std::vector<meas::SpurFigures> spurs =
        meas::edge_spurs(output_edges, spur_start, window_stop, {reference_hz, reference_hz / 16});
    const double power =
        wave.has_column(supply)
            ? meas::average_power(time, current, wave.column(supply), window_start, window_stop)
            : meas::average_power(time, current, meas::parse_quantity(supply, "--vdd, neither a number nor a column"),
                                  window_start, window_stop);

    print_figures({
        {"start_error_ps", std::fabs(lock.start_error) * 1e12},
        {"peak_error_ps", lock.peak_error * 1e12},
        {"settling_ns", lock.settling_time * 1e9},
        {"settled_cycles", static_cast<double>(lock.settled_cycles)},
        {"lock_wander_ps", lock.wander * 1e12},
        {"static_phase_ps", lock.static_phase * 1e12},
        {"window_halves_ps", std::fabs(lock.window_halves) * 1e12},
        {"ref_spur_dbc", spurs[0].dbc},
        {"spur_fref16_dbc", spurs[1].dbc},
        {"power_mw", power * 1e3},
        {"mean_phase_ps", lock.mean_phase * 1e12},
        {"cycles", static_cast<double>(lock.cycles)},
    });
    return 0;
}

// phases

int run_phases(int argc, char** argv)
{
    const Arguments arguments = parse_arguments(argc, argv, 1, {"--ref", "--fb", "--threshold", "--from"}, {});
    const meas::Waveform wave = meas::load_waveform(arguments.positional[0]);
    const std::vector<double>& time = wave.time();
    const std::vector<double>& reference = wave.column(arguments.text("--ref"));
    const std::vector<double>& feedback = wave.column(arguments.text("--fb"));
    const std::vector<double> reference_edges =
        meas::edge_times(time, reference, threshold_for(arguments, reference), meas::Slope::rise);
    const std::vector<double> feedback_edges =
        meas::edge_times(time, feedback, threshold_for(arguments, feedback), meas::Slope::rise);

    double start = time.front();
    if (arguments.has("--from"))
        start = arguments.number("--from");
    start = meas::first_paired_edge(reference_edges, feedback_edges, start);
    const double stop = time.back() - meas::mean_period(reference_edges) / 2;
    for (const meas::PhaseSample& sample : meas::phase_errors(reference_edges, feedback_edges, start, stop))
        std::printf("%.12g %.6g\n", sample.time, sample.error * 1e12);
    return 0;
}

// average

int run_average(int argc, char** argv)
{
    const Arguments arguments = parse_arguments(argc, argv, 2, {"--from", "--to"}, {});
    const meas::Waveform wave = meas::load_waveform(arguments.positional[0]);
    const std::vector<double>& values = wave.column(arguments.positional[1]);
    print_figures({{"average", meas::time_average(wave.time(), values, arguments.number("--from"),
                                                   arguments.number("--to"))}});
    return 0;
}

// opposite

int run_opposite(int argc, char** argv)
{
    const Arguments arguments = parse_arguments(argc, argv, 3, {"--from", "--to", "--threshold"}, {});
    const meas::Waveform wave = meas::load_waveform(arguments.positional[0]);
    print_figures({{"opposite", meas::opposite_share(wave.time(), wave.column(arguments.positional[1]),
                                                     wave.column(arguments.positional[2]),
                                                     arguments.number("--threshold"), arguments.number("--from"),
                                                     arguments.number("--to"))}});
    return 0;
}

// window

int run_window(int argc, char** argv)
{
    const Arguments arguments =
        parse_arguments(argc, argv, 1, {"--ref", "--fb", "--from", "--to", "--threshold", "--tau"}, {});
    const double start = arguments.number("--from");
    const double stop = arguments.number("--to");
    const meas::Waveform wave = meas::load_waveform(arguments.positional[0]);
    const std::vector<double>& time = wave.time();
    meas::check_window(time, start, stop);
    const std::vector<double>& reference = wave.column(arguments.text("--ref"));
    const std::vector<double>& feedback = wave.column(arguments.text("--fb"));
    const std::vector<double> reference_edges =
        meas::edge_times(time, reference, threshold_for(arguments, reference), meas::Slope::rise);
    const std::vector<double> feedback_edges =
        meas::edge_times(time, feedback, threshold_for(arguments, feedback), meas::Slope::rise);

    const std::vector<meas::PhaseSample> samples = meas::phase_errors(reference_edges, feedback_edges, start, stop);
    const meas::LockFigures lock = meas::lock_figures(samples, samples.size());
    const double slope = meas::phase_slope(samples);
    Figures figures{
        {"mean_phase_ps", lock.mean_phase * 1e12},
        {"lock_wander_ps", lock.wander * 1e12},
        {"cycles", static_cast<double>(lock.cycles)},
        {"halves_ps", lock.window_halves * 1e12},
        {"slope_ps_per_us", slope * 1e6},
    };
    if (arguments.has("--tau")) {
        const double tau = arguments.number("--tau");
        if (!(tau > 0 && tau < 1e-3))
            throw Usage("--tau must be a positive time below 1 ms");
        figures.push_back({"lock_distance_ps", std::fabs(tau * slope) * 1e12});
    }
    print_figures(figures);
    return 0;
}

// phase errors of a run from the first paired reference edge at or after start to half a
// period before the end of the data
std::vector<meas::PhaseSample> run_errors(const Arguments& arguments, const meas::Waveform& wave, double start,
                                          double stop)
{
    const std::vector<double>& time = wave.time();
    const std::vector<double>& reference = wave.column(arguments.text("--ref"));
    const std::vector<double>& feedback = wave.column(arguments.text("--fb"));
    const std::vector<double> reference_edges =
        meas::edge_times(time, reference, threshold_for(arguments, reference), meas::Slope::rise);
    const std::vector<double> feedback_edges =
        meas::edge_times(time, feedback, threshold_for(arguments, feedback), meas::Slope::rise);
    if (!(start >= time.front() && start < time.back()))
        throw meas::Error("start " + format_number(start) + " s lies outside the data (" +
                          format_number(time.front()) + " to " + format_number(time.back()) + " s)");
    const double end = std::min(stop, time.back() - meas::mean_period(reference_edges) / 2);
    const double first = meas::first_paired_edge(reference_edges, feedback_edges, start);
    if (!(first < end))
        throw meas::Error("no paired reference edge inside the window");
    return meas::phase_errors(reference_edges, feedback_edges, first, end);
}

// relax

int run_relax(int argc, char** argv)
{
    const Arguments arguments = parse_arguments(
        argc, argv, 1,
        {"--ref", "--fb", "--origin", "--tau-slow", "--tau-fast", "--fast-limit", "--min-window", "--skip",
         "--threshold"},
        {});
    const double origin = arguments.number("--origin");
    const double tau_slow = arguments.number("--tau-slow");
    const double tau_fast = arguments.number("--tau-fast");
    if (!(tau_fast > 0 && tau_slow > tau_fast && tau_slow < 1e-3))
        throw Usage("--tau-slow and --tau-fast must be positive times below 1 ms, the slow one the longer");
    double fast_limit = 0.1e-12;
    if (arguments.has("--fast-limit")) {
        fast_limit = arguments.number("--fast-limit") * 1e-12;
        if (!(fast_limit > 0))
            throw Usage("--fast-limit must be a positive number of ps");
    }
    std::size_t min_window = 10;
    if (arguments.has("--min-window")) {
        const double value = arguments.number("--min-window");
        if (value != std::floor(value) || value < 3 || value > 1e6)
            throw Usage("--min-window must be a whole number of at least 3");
        min_window = static_cast<std::size_t>(value);
    }
    std::size_t skip = 1;
    if (arguments.has("--skip")) {
        const double value = arguments.number("--skip");
        if (value != std::floor(value) || value < 1 || value > 1e6)
            throw Usage("--skip must be a whole number of at least 1");
        skip = static_cast<std::size_t>(value);
    }
    const meas::Waveform wave = meas::load_waveform(arguments.positional[0]);
    const std::vector<meas::PhaseSample> samples =
        run_errors(arguments, wave, origin, std::numeric_limits<double>::infinity());
    const meas::Relaxation fit =
        meas::fit_relaxation(samples, origin, tau_slow, tau_fast, fast_limit, min_window, skip);
    print_figures({
        {"lock_ps", fit.level * 1e12},
        {"slow_ps", fit.slow * 1e12},
        {"fast_ps", fit.fast * 1e12},
        {"first_error_ps", samples.front().error * 1e12},
        {"fit_rms_ps", fit.rms * 1e12},
        {"window_start_us", (fit.window_start - origin) * 1e6},
        {"window_cycles", static_cast<double>(fit.window_count)},
    });
    return 0;
}

// expfit

int run_expfit(int argc, char** argv)
{
    const Arguments arguments =
        parse_arguments(argc, argv, 1, {"--ref", "--fb", "--from", "--to", "--origin", "--threshold"}, {});
    const double start = arguments.number("--from");
    const double stop = arguments.has("--to") ? arguments.number("--to") : std::numeric_limits<double>::infinity();
    const meas::Waveform wave = meas::load_waveform(arguments.positional[0]);
    const std::vector<meas::PhaseSample> samples = run_errors(arguments, wave, start, stop);
    const double origin = arguments.has("--origin") ? arguments.number("--origin") : start;
    const meas::ExponentialFit fit = meas::fit_exponential(samples, origin);
    print_figures({
        {"tau_us", fit.tau * 1e6},
        {"tau_low_us", fit.tau_low * 1e6},
        {"tau_high_us", fit.tau_high * 1e6},
        {"lock_ps", fit.level * 1e12},
        {"amplitude_ps", fit.amplitude * 1e12},
        {"fit_rms_ps", fit.rms * 1e12},
        {"cycles", static_cast<double>(fit.count)},
    });
    return 0;
}

// lockpoint

int run_lockpoint(int argc, char** argv)
{
    const Arguments arguments = parse_arguments(argc, argv, 1, {"--code", "--fref"}, {});
    const double code = arguments.number("--code");
    if (code != std::floor(code) || code < 0 || code > 31)
        throw Usage("--code must be a whole number from 0 to 31");
    const std::string& path = arguments.positional[0];
    std::ifstream input(path);
    if (!input)
        throw meas::Error(path + ": cannot open");

    meas::LockPoint lock{};
    try {
        lock = meas::lock_point(meas::read_records(input, path), static_cast<int>(code), arguments.number("--fref"));
    } catch (const Usage&) {
        throw;
    } catch (const meas::Error& error) {
        throw meas::Error(path + ": " + error.what());
    }
    print_figures({
        {"static_phase_pred_ps", lock.static_phase * 1e12},
        {"qi_zero_fc", lock.integral_charge * 1e15},
        {"qp_lock_fc", lock.proportional_charge * 1e15},
        {"vmid_v", lock.vmid},
        {"vp_lock_v", lock.vp},
    });
    return 0;
}

// bands

int run_bands(int argc, char** argv)
{
    const Arguments arguments = parse_arguments(argc, argv, 1, {"--vmid"}, {});
    const double vmid = arguments.number("--vmid");
    const std::string& path = arguments.positional[0];
    std::ifstream input(path);
    if (!input)
        throw meas::Error(path + ": cannot open");

    const meas::BandFigures figures = meas::band_figures(meas::read_band_table(input, path), vmid);
    print_figures({
        {"f_low_mhz", figures.f_low_mhz},
        {"f_high_mhz", figures.f_high_mhz},
        {"overlap_min_pct", figures.overlap_min_pct},
        {"c0_over_cu", figures.c0_over_cu},
        {"c15_over_c0", figures.c15_over_c0},
        {"reach_min_steps", figures.reach_min_steps},
    });
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::fputs("loopmeas: no command given (see loopmeas --help)\n", stderr);
        return 2;
    }
    for (int i = 1; i < argc; ++i) {
        if (std::string(argv[i]) == "--help" || std::string(argv[i]) == "-h") {
            std::fputs(help_text, stdout);
            return 0;
        }
    }

    const std::string command = argv[1];
    try {
        if (command == "freq")
            return run_freq(argc, argv);
        if (command == "edges")
            return run_edges(argc, argv);
        if (command == "phases")
            return run_phases(argc, argv);
        if (command == "loop")
            return run_loop(argc, argv);
        if (command == "bands")
            return run_bands(argc, argv);
        if (command == "average")
            return run_average(argc, argv);
        if (command == "opposite")
            return run_opposite(argc, argv);
        if (command == "window")
            return run_window(argc, argv);
        if (command == "relax")
            return run_relax(argc, argv);
        if (command == "expfit")
            return run_expfit(argc, argv);
        if (command == "lockpoint")
            return run_lockpoint(argc, argv);
        throw Usage("unknown command '" + command + "'");
    } catch (const Usage& error) {
        std::fprintf(stderr, "loopmeas: %s (see loopmeas --help)\n", error.what());
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "loopmeas: %s\n", error.what());
        return 1;
    }
}

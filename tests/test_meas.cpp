// Known-answer tests of the waveform measurements
#include "checks.hpp"
#include "../tools/meas.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <limits>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ns = 1e-9;
constexpr double ps = 1e-12;

using checks::check;
using checks::check_near;

void check_throws(const std::function<void()>& body, const std::string& fragment, const std::string& what)
{
    checks::check_throws<meas::Error>(body, fragment, what);
}

meas::Waveform parse(const std::string& text)
{
    std::istringstream input(text);
    return meas::read_waveform(input, "table");
}

// Piecewise-linear traces

struct Trace {
    std::vector<double> time;
    std::vector<double> value;
};

// Clock with linear ramps centred on each edge time, low before the first.
// Two extra samples inside every segment make the steps non-uniform
// without moving any crossing.
Trace clock_trace(const std::vector<double>& rises, const std::vector<double>& falls, double transition,
                  double high, double stop)
{
    std::vector<std::pair<double, int>> edges;
    for (double t : rises)
        edges.push_back({t, 1});
    for (double t : falls)
        edges.push_back({t, -1});
    std::sort(edges.begin(), edges.end());

    std::vector<std::pair<double, double>> corners{{0.0, 0.0}};
    double level = 0;
    for (const auto& [t, direction] : edges) {
        const double next = direction > 0 ? high : 0.0;
        corners.push_back({t - transition / 2, level});
        corners.push_back({t + transition / 2, next});
        level = next;
    }
    corners.push_back({stop, level});

    Trace trace;
    for (std::size_t i = 0; i + 1 < corners.size(); ++i) {
        const auto [t0, v0] = corners[i];
        const auto [t1, v1] = corners[i + 1];
        for (double fraction : {0.0, 0.3, 0.75}) {
            trace.time.push_back(t0 + fraction * (t1 - t0));
            trace.value.push_back(v0 + fraction * (v1 - v0));
        }
    }
    trace.time.push_back(corners.back().first);
    trace.value.push_back(corners.back().second);
    return trace;
}

std::vector<double> spaced(double first, double step, int count)
{
    std::vector<double> times;
    for (int k = 0; k < count; ++k)
        times.push_back(first + k * step);
    return times;
}

// Waveform tables

void test_parse_table()
{
    const meas::Waveform wave = parse(
        " time                v(a)                i(vdd)              \n"
        " 0.000000000000e+00  0.000000000000e+00  0.000000000000e+00 \n"
        "\n"
        " 5.000000000000e-13  1.200000000000e-03 -2.100000000000e-04 \n"
        " 1.500000000000e-12  1.8 -2.1E-4\n");
    check(wave.names.size() == 3, "three columns");
    check(wave.time().size() == 3, "three rows");
    check_near(wave.time()[1], 0.5 * ps, 0, "second time");
    check_near(wave.column("v(a)")[1], 1.2e-3, 0, "v(a)");
    check_near(wave.column("i(vdd)")[2], -2.1e-4, 0, "i(vdd)");
    check(wave.has_column("v(a)") && !wave.has_column("V(a)"), "names are exact");
}

void test_parse_missing_column()
{
    const meas::Waveform wave = parse("time v(a)\n0 0\n1e-9 1\n");
    check_throws([&] { wave.column("v(b)"); }, "v(b)", "unknown column");
    check_throws([&] { wave.column("v(A)"); }, "v(A)", "column named in another case");
}

void test_parse_missing_file()
{
    check_throws([] { meas::load_waveform("/nonexistent/table.txt"); }, "cannot open", "missing file");
    check_throws([] { meas::load_waveform("/"); }, "directory", "directory");
}

void test_parse_empty()
{
    check_throws([] { parse(""); }, "empty", "empty text");
    check_throws([] { parse("\n  \n\t\n"); }, "empty", "blank lines");
    check_throws([] { parse("time v(a)\n"); }, "fewer than two", "header only");
    check_throws([] { parse("time v(a)\n0 1\n"); }, "fewer than two", "one row");
}

void test_parse_header()
{
    check_throws([] { parse("v(a) time\n0 0\n1 1\n"); }, "'time'", "time not first");
    check_throws([] { parse("0 0\n1 1\n"); }, "'time'", "no header");
    check_throws([] { parse("time v(a) v(a)\n0 0 0\n1 1 1\n"); }, "twice", "repeated column");
}

void test_parse_field_count()
{
    check_throws([] { parse("time v(a)\n0 0\n1e-9\n2e-9 1\n"); }, "line 3", "short row");
    check_throws([] { parse("time v(a)\n0 0\n1e-9 1 2\n"); }, "line 3", "long row");
}

void test_parse_bad_number()
{
    check_throws([] { parse("time v(a)\n0 0\n1e-9 abc\n"); }, "line 3", "word");
    check_throws([] { parse("time v(a)\n0 0\n\n1e-9 1.2e-3x\n"); }, "line 4", "trailing letter");
    check_throws([] { parse("time v(a)\n0 nan\n1e-9 0\n"); }, "line 2", "nan");
    check_throws([] { parse("time v(a)\n0 0\n1e-9 inf\n"); }, "line 3", "inf");
    check_throws([] { parse("time v(a)\n0 0\n0x1p-3 0\n"); }, "line 3", "hex");
}

void test_parse_time_order()
{
    check_throws([] { parse("time v(a)\n0 0\n1e-9 1\n1e-9 0\n"); }, "line 4", "repeated time");
    check_throws([] { parse("time v(a)\n0 0\n2e-9 1\n1e-9 0\n"); }, "line 4", "time going back");
}

void test_parse_quantity()
{
    check_near(meas::parse_quantity("2.5u", "t"), 2.5e-6, 1e-21, "2.5u");
    check_near(meas::parse_quantity("50MEG", "f"), 5e7, 0, "50MEG");
    check_near(meas::parse_quantity("1m", "t"), 1e-3, 0, "1m");
    check_near(meas::parse_quantity("-3n", "t"), -3e-9, 1e-24, "-3n");
    check_near(meas::parse_quantity("1.8", "v"), 1.8, 0, "1.8");
    check_throws([] { meas::parse_quantity("10x", "t"); }, "10x", "unknown suffix");
    check_throws([] { meas::parse_quantity("", "t"); }, "not a number", "empty");
    check_throws([] { meas::parse_quantity("n", "t"); }, "not a number", "suffix alone");
}

// Edges

void test_edges_rise_and_fall()
{
    const Trace clock = clock_trace({1 * ns, 5 * ns, 9 * ns}, {3 * ns, 7 * ns}, 100 * ps, 1.8, 12 * ns);
    const std::vector<double> rises = meas::edge_times(clock.time, clock.value, 0.9, meas::Slope::rise);
    const std::vector<double> falls = meas::edge_times(clock.time, clock.value, 0.9, meas::Slope::fall);
    check(rises.size() == 3, "three rising edges");
    check(falls.size() == 2, "two falling edges");
    for (int k = 0; k < 3; ++k)
        check_near(rises[k], (1 + 4 * k) * ns, 1e-18, "rise " + std::to_string(k));
    for (int k = 0; k < 2; ++k)
        check_near(falls[k], (3 + 4 * k) * ns, 1e-18, "fall " + std::to_string(k));
}

void test_edges_interpolated()
{
    // At a quarter of the swing the ramp crosses 25 ps before its centre
    const Trace clock = clock_trace({1 * ns, 5 * ns}, {3 * ns}, 100 * ps, 1.8, 8 * ns);
    const std::vector<double> rises = meas::edge_times(clock.time, clock.value, 0.45, meas::Slope::rise);
    const std::vector<double> falls = meas::edge_times(clock.time, clock.value, 0.45, meas::Slope::fall);
    check(rises.size() == 2 && falls.size() == 1, "edge count");
    check_near(rises[0], 1 * ns - 25 * ps, 1e-18, "rise at 0.45 V");
    check_near(rises[1], 5 * ns - 25 * ps, 1e-18, "second rise at 0.45 V");
    check_near(falls[0], 3 * ns + 25 * ps, 1e-18, "fall at 0.45 V");
}

void test_edges_hysteresis()
{
    const std::vector<double> time = spaced(0, 1 * ns, 11);
    const std::vector<double> value{0.0, 0.85, 0.95, 0.88, 0.92, 1.8, 0.95, 0.85, 0.92, 0.0, 0.0};
    const std::vector<double> rises = meas::edge_times(time, value, 0.9, meas::Slope::rise);
    const std::vector<double> falls = meas::edge_times(time, value, 0.9, meas::Slope::fall);
    check(rises.size() == 1, "one rise through the noise, found " + std::to_string(rises.size()));
    check(falls.size() == 1, "one fall through the noise, found " + std::to_string(falls.size()));
    check_near(rises[0], 1.5 * ns, 1e-18, "first crossing kept");
    check_near(falls[0], 6.5 * ns, 1e-18, "fall crossing");

    const std::vector<double> bare = meas::edge_times(time, value, 0.9, meas::Slope::rise, 0.0);
    check(bare.size() == 3, "without hysteresis the noise gives three rises");
}

void test_edges_need_other_side()
{
    // Starting high must not count as a rise
    const std::vector<double> time = spaced(0, 1 * ns, 6);
    const std::vector<double> value{1.8, 1.8, 0.0, 0.0, 1.8, 1.8};
    const std::vector<double> rises = meas::edge_times(time, value, 0.9, meas::Slope::rise);
    const std::vector<double> falls = meas::edge_times(time, value, 0.9, meas::Slope::fall);
    check(rises.size() == 1 && falls.size() == 1, "one edge each way");
    check_near(rises[0], 3.5 * ns, 1e-18, "rise");
    check_near(falls[0], 1.5 * ns, 1e-18, "fall");
    check(meas::edge_times(time, value, 2.0, meas::Slope::rise).empty(), "threshold above the signal");
}

void test_edges_bad_input()
{
    const std::vector<double> time = spaced(0, 1 * ns, 4);
    check_throws([&] { meas::edge_times(time, {0, 1, 0}, 0.5, meas::Slope::rise); }, "length", "length");
    check_throws([&] { meas::edge_times({0}, {0}, 0.5, meas::Slope::rise); }, "two samples", "one sample");
    check_throws([&] { meas::edge_times(time, {0, 1, 0, 1}, 0.5, meas::Slope::rise, 1.0); }, "hysteresis",
                 "hysteresis");
}

// Frequency

void test_frequency_clock()
{
    const Trace clock = clock_trace(spaced(1 * ns, 4 * ns, 10), spaced(2.5 * ns, 4 * ns, 10), 100 * ps, 1.8,
                                    41 * ns);
    const std::vector<double> rises = meas::edge_times(clock.time, clock.value, 0.9, meas::Slope::rise);
    check_near(meas::frequency(rises, 0, 41 * ns), 250e6, 1e-3, "250 MHz clock");
    const std::vector<double> falls = meas::edge_times(clock.time, clock.value, 0.9, meas::Slope::fall);
    check_near(meas::frequency(falls, 0, 41 * ns), 250e6, 1e-3, "250 MHz clock from its falls");
}

void test_frequency_window()
{
    const std::vector<double> edges{0, 1 * ns, 3 * ns, 4 * ns};
    check_near(meas::frequency(edges, 0.5 * ns, 3.5 * ns), 500e6, 1e-3, "two edges inside");
    check_near(meas::frequency(edges, 0, 4 * ns), 750e6, 1e-3, "all four edges");
    check_near(meas::frequency(edges, 0, 3.5 * ns), 2 / (3 * ns), 1e-3, "first three edges");
    check_throws([&] { meas::frequency(edges, 1.5 * ns, 2.5 * ns); }, "0 rising edges", "no edge");
    check_throws([&] { meas::frequency(edges, 0.5 * ns, 2 * ns); }, "1 rising edges", "one edge");
}

void test_window_check()
{
    const std::vector<double> time = spaced(0, 1 * ns, 41);
    meas::check_window(time, 0, 40 * ns);
    meas::check_window(time, 3.3 * ns, 7.7 * ns);
    check_throws([&] { meas::check_window(time, -1 * ns, 10 * ns); }, "outside", "start before data");
    check_throws([&] { meas::check_window(time, 0, 41 * ns); }, "outside", "stop after data");
    check_throws([&] { meas::check_window(time, 10 * ns, 10 * ns); }, "empty", "empty window");
    check_throws([&] { meas::check_window(time, 20 * ns, 10 * ns); }, "empty", "reversed window");
}

// Phase error

void test_phase_sign()
{
    const std::vector<double> reference = spaced(5 * ns, 20 * ns, 6);
    const std::vector<double> late = spaced(5 * ns + 100 * ps, 20 * ns, 6);
    const std::vector<double> early = spaced(5 * ns - 150 * ps, 20 * ns, 6);
    for (const meas::PhaseSample& sample : meas::phase_errors(reference, late, 0, 200 * ns))
        check_near(sample.error, 100 * ps, 1e-18, "late feedback");
    for (const meas::PhaseSample& sample : meas::phase_errors(reference, early, 0, 200 * ns))
        check_near(sample.error, -150 * ps, 1e-18, "early feedback");
}

void test_phase_nearest()
{
    const std::vector<double> reference = spaced(20 * ns, 20 * ns, 5);
    std::vector<double> after_near;
    std::vector<double> before_near;
    for (double t : reference) {
        after_near.push_back(t - 8 * ns);
        after_near.push_back(t + 3 * ns);
        before_near.push_back(t - 3 * ns);
        before_near.push_back(t + 8 * ns);
    }
    std::sort(after_near.begin(), after_near.end());
    std::sort(before_near.begin(), before_near.end());
    for (const meas::PhaseSample& sample : meas::phase_errors(reference, after_near, 0, 200 * ns))
        check_near(sample.error, 3 * ns, 1e-18, "nearest after");
    for (const meas::PhaseSample& sample : meas::phase_errors(reference, before_near, 0, 200 * ns))
        check_near(sample.error, -3 * ns, 1e-18, "nearest before");
}

void test_phase_half_period()
{
    // Half of the 20 ns reference period decides what is near
    const std::vector<double> reference = spaced(20 * ns, 20 * ns, 5);
    const std::vector<double> feedback = spaced(29 * ns, 20 * ns, 5);
    for (const meas::PhaseSample& sample : meas::phase_errors(reference, feedback, 0, 200 * ns))
        check_near(sample.error, 9 * ns, 1e-18, "9 ns late");
    const std::vector<double> too_late = spaced(31 * ns, 20 * ns, 5);
    check_throws([&] { meas::phase_errors(reference, too_late, 0, 200 * ns); }, "2e-08 s", "first edge unpaired");
}

void test_phase_missing_feedback()
{
    const std::vector<double> reference = spaced(20 * ns, 20 * ns, 6);
    std::vector<double> feedback = spaced(20 * ns + 100 * ps, 20 * ns, 6);
    feedback.erase(feedback.begin() + 3);
    check_throws([&] { meas::phase_errors(reference, feedback, 0, 200 * ns); }, "8e-08 s", "missing edge");
    check_throws([&] { meas::phase_errors(reference, {}, 0, 200 * ns); }, "no feedback edge", "no feedback");
    check_throws([&] { meas::phase_errors({20 * ns}, feedback, 0, 200 * ns); }, "period", "one reference edge");
}

void test_phase_window()
{
    const std::vector<double> reference = spaced(20 * ns, 20 * ns, 5);
    const std::vector<double> feedback = spaced(20 * ns + 100 * ps, 20 * ns, 5);
    const std::vector<meas::PhaseSample> samples = meas::phase_errors(reference, feedback, 30 * ns, 70 * ns);
    check(samples.size() == 2, "two reference edges inside");
    check_near(samples[0].time, 40 * ns, 0, "first reference edge");
    check_near(samples[1].time, 60 * ns, 0, "last reference edge");
    check_throws([&] { meas::phase_errors(reference, feedback, 41 * ns, 59 * ns); }, "no reference edge",
                 "empty window");

    std::vector<double> late_start = feedback;
    late_start.erase(late_start.begin(), late_start.begin() + 2);
    check_near(meas::first_paired_edge(reference, late_start, 0), 60 * ns, 0, "first paired edge");
    check_near(meas::first_paired_edge(reference, feedback, 50 * ns), 60 * ns, 0, "first paired edge after a start");
}

void test_frequency_even()
{
    // periods alternate 1.2 and 1.3 ns: 11 periods read high, 9 read low, even counts read 800 MHz
    std::vector<double> edges{1 * ns};
    for (int k = 1; k < 12; ++k)
        edges.push_back(edges.back() + (k % 2 ? 1.2 : 1.3) * ns);
    check_near(meas::frequency(edges, 0, 15 * ns), 11 / (13.7 * ns), 1e3, "odd count from a short period");
    check_near(meas::frequency_even(edges, 0, 15 * ns), 800e6, 1e3, "even count from a short period");
    check_near(meas::frequency(edges, 1.5 * ns, 14 * ns), 9 / (11.3 * ns), 1e3, "odd count from a long period");
    check_near(meas::frequency_even(edges, 1.5 * ns, 14 * ns), 800e6, 1e3, "even count from a long period");
    check_near(meas::frequency_even(edges, 0, 14 * ns), 800e6, 1e3, "count already even");
    check_throws([&] { meas::frequency_even(edges, 0.5 * ns, 2.5 * ns); }, "after an even count", "one period");
}

// Lock figures

std::vector<meas::PhaseSample> step_samples(const std::vector<double>& deviations_ps, double offset_ps, double sign)
{
    std::vector<meas::PhaseSample> samples;
    for (std::size_t k = 0; k < deviations_ps.size(); ++k)
        samples.push_back({1 * ns + 20 * ns * k, sign * (offset_ps + deviations_ps[k]) * ps});
    return samples;
}

// Deviation from a 30 ps static error, in ps: the last 20 sum to zero,
// the overshoot reaches -21 and the last edge outside 10 ps is index 5.
const std::vector<double> step_response{170, 90, 30, -8, -21, -16, -9, -3, 1, 2, 1, 0, 1,
                                        1,   1,  1,  1,  1,   1,   1,  0, 0, 0, 0, 0, 0};

void test_lock_step()
{
    const meas::LockFigures figures = meas::lock_figures(step_samples(step_response, 30, 1));
    check(figures.cycles == 26, "cycles");
    check_near(figures.start_error, 200 * ps, 1e-17, "start error");
    check_near(figures.mean_phase, 30 * ps, 1e-17, "mean");
    check_near(figures.static_phase, 30 * ps, 1e-17, "static phase");
    check_near(figures.wander, 9 * ps, 1e-17, "wander, worst first in the window");
    check_near(figures.peak_error, 21 * ps, 1e-17, "peak error");
    check_near(figures.settling_time, 100 * ns, 1e-18, "settling");
}

void test_lock_step_negative()
{
    const meas::LockFigures figures = meas::lock_figures(step_samples(step_response, 30, -1));
    check_near(figures.start_error, -200 * ps, 1e-17, "start error");
    check_near(figures.mean_phase, -30 * ps, 1e-17, "mean");
    check_near(figures.static_phase, 30 * ps, 1e-17, "static phase");
    check_near(figures.wander, 9 * ps, 1e-17, "wander");
    check_near(figures.peak_error, 21 * ps, 1e-17, "peak error");
    check_near(figures.settling_time, 100 * ns, 1e-18, "settling");
}

void test_lock_worst_last()
{
    // The same errors with the largest final deviation moved to the end
    std::vector<double> deviations = step_response;
    deviations.erase(deviations.begin() + 6);
    deviations.push_back(-9);
    deviations[4] = -16;
    deviations[5] = -21;
    const meas::LockFigures figures = meas::lock_figures(step_samples(deviations, 30, 1));
    check_near(figures.mean_phase, 30 * ps, 1e-17, "mean");
    check_near(figures.wander, 9 * ps, 1e-17, "wander, worst last in the window");
    check_near(figures.peak_error, 21 * ps, 1e-17, "peak error, worst later");
    check_near(figures.settling_time, 100 * ns, 1e-18, "settling");
}

void test_lock_no_overshoot()
{
    std::vector<double> deviations{170, 80, 40, 20, 10, 5};
    deviations.resize(26, 0.0);
    const meas::LockFigures figures = meas::lock_figures(step_samples(deviations, 30, 1));
    check_near(figures.peak_error, 0, 1e-17, "no overshoot");
    check_near(figures.settling_time, 60 * ns, 1e-18, "settling at the 20 ps edge");
    check_near(figures.wander, 0, 1e-17, "flat tail");
}

void test_lock_band_and_window()
{
    const std::vector<meas::PhaseSample> samples = step_samples(step_response, 30, 1);
    check_near(meas::lock_figures(samples, 20, 20 * ps).settling_time, 80 * ns, 1e-18, "20 ps band");

    const meas::LockFigures last_ten = meas::lock_figures(samples, 10);
    check_near(last_ten.mean_phase, 30.4 * ps, 1e-17, "mean of the last 10");
    check_near(last_ten.wander, 0.6 * ps, 1e-17, "wander of the last 10");

    check_throws([&] { meas::lock_figures(samples, 27); }, "26 phase errors", "too few errors");
    check_throws([&] { meas::lock_figures({}, 20); }, "0 phase errors", "no errors");
    check_throws([&] { meas::lock_figures(samples, 0); }, "at least one", "empty window");
}

void test_lock_about_level()
{
    const std::vector<meas::PhaseSample> samples = step_samples(step_response, 30, 1);
    const meas::LockFigures above = meas::lock_figures(samples, 20, 4 * ps, 31 * ps);
    check_near(above.about, 31 * ps, 1e-17, "level above the mean");
    check_near(above.peak_error, 22 * ps, 1e-17, "overshoot about a level above the mean");
    check_near(above.settling_time, 120 * ns, 1e-18, "settling into 4 ps about it");
    check(above.settled_cycles == 19, "19 edges inside the band at the end");
    check_near(above.mean_phase, 30 * ps, 1e-17, "final mean unchanged");

    const meas::LockFigures below = meas::lock_figures(samples, 20, 4 * ps, 29 * ps);
    check_near(below.peak_error, 20 * ps, 1e-17, "overshoot about a level below the mean");
    check_near(below.settling_time, 120 * ns, 1e-18, "settling below");

    // a step the other way round, and a run that never leaves the band
    const meas::LockFigures negative = meas::lock_figures(step_samples(step_response, 30, -1), 20, 4 * ps, -31 * ps);
    check_near(negative.peak_error, 22 * ps, 1e-17, "overshoot of a negative step");
    check(negative.settled_cycles == 19, "settled edges of a negative step");
    const meas::LockFigures flat = meas::lock_figures(step_samples(std::vector<double>(26, 1.0), 30, 1), 20, 4 * ps);
    check_near(flat.settling_time, 0, 1e-18, "never outside");
    check(flat.settled_cycles == 26, "every edge inside");

    check_throws([&] { meas::lock_figures(samples, 20, 0); }, "band must be positive", "zero band");
    check_throws([&] { meas::lock_figures(samples, 20, 4 * ps, std::numeric_limits<double>::infinity()); },
                 "not finite", "infinite level");
}

void test_phase_slope()
{
    // 3 ps more every 20 ns cycle is 150 ps per us; the same falling turns the sign
    std::vector<double> rising;
    std::vector<double> falling;
    for (int k = 0; k < 10; ++k) {
        rising.push_back(3 * k);
        falling.push_back(-3 * k);
    }
    check_near(meas::phase_slope(step_samples(rising, 30, 1)), 150 * ps / (1 * ns * 1000), 1e-12, "rising slope");
    check_near(meas::phase_slope(step_samples(falling, 30, 1)), -150 * ps / (1 * ns * 1000), 1e-12, "falling slope");
    check_near(meas::phase_slope(step_samples(std::vector<double>(5, 2.0), 30, 1)), 0, 1e-15, "flat");
    check_throws([&] { meas::phase_slope(step_samples({1.0}, 30, 1)); }, "a slope needs two", "one error");
    check_throws([&] { meas::phase_slope({{1 * ns, 0}, {1 * ns, 1 * ps}}); }, "all at one time", "one time");
}

// Two-mode relaxation towards 50 ps, edges every 20 ns from 20 ns on, time constants in us
std::vector<meas::PhaseSample> relaxing(double slow_ps, double tau_slow_us, double fast_ps, double tau_fast_us,
                                        double stop_us, double ripple_ps = 0)
{
    std::vector<meas::PhaseSample> samples;
    for (int k = 1; k * 0.02 <= stop_us + 1e-9; ++k) {
        const double t = k * 0.02;
        const double ripple = (k % 2 ? 1 : -1) * ripple_ps * ((k * 7919) % 13) / 13.0;
        samples.push_back({t * 1e-6, (50 + slow_ps * std::exp(-t / tau_slow_us) +
                                      fast_ps * std::exp(-t / tau_fast_us) + ripple) * ps});
    }
    return samples;
}

void test_relaxation_known()
{
    const meas::Relaxation fit = meas::fit_relaxation(relaxing(20, 1.2, 30, 0.12, 3), 0, 1.2e-6, 0.12e-6, 0.1 * ps, 10);
    check_near(fit.level, 50 * ps, 0.05 * ps, "lock level");
    check_near(fit.slow, 20 * ps, 0.15 * ps, "slow part at the origin");
    check_near(fit.fast, 30 * ps, 0.3 * ps, "fast part at the origin");
    // 30 ps falls to 0.1 ps after 0.12 us ln 300 = 0.684 us, so the window starts at the edge of 0.70 us
    check_near(fit.window_start, 0.70e-6, 1e-12, "window start");
    check(fit.window_count == 116, "window edges");
    check_near(fit.rms, 0, 0.02 * ps, "residual");
}

void test_relaxation_signs()
{
    // slow and fast of opposite signs, and both negative
    const meas::Relaxation opposite = meas::fit_relaxation(relaxing(-20, 1.2, 30, 0.12, 3), 0, 1.2e-6, 0.12e-6,
                                                           0.1 * ps, 10);
    check_near(opposite.slow, -20 * ps, 0.15 * ps, "negative slow part");
    check_near(opposite.fast, 30 * ps, 0.3 * ps, "positive fast part");
    const meas::Relaxation negative = meas::fit_relaxation(relaxing(-8, 0.75, -3, 0.09, 2), 0, 0.75e-6, 0.09e-6,
                                                           0.1 * ps, 10);
    check_near(negative.slow, -8 * ps, 0.15 * ps, "slow part, tt-like");
    check_near(negative.fast, -3 * ps, 0.3 * ps, "negative fast part");
    check_near(negative.level, 50 * ps, 0.05 * ps, "level, tt-like");
}

void test_relaxation_no_fast_part()
{
    // a start with no fast part, as after a good correction: the window starts at the fourth edge
    const meas::Relaxation fit = meas::fit_relaxation(relaxing(-1, 1.2, 0, 0.12, 0.9), 0, 1.2e-6, 0.12e-6, 0.1 * ps, 10);
    check_near(fit.slow, -1 * ps, 1e-3 * ps, "small slow part");
    check_near(fit.fast, 0, 1e-3 * ps, "no fast part");
    check(fit.window_count == 42, "window from the fourth edge");

    // a transient of a few cycles ahead of the two modes is left out with the skipped edges
    auto kicked = relaxing(20, 1.2, 30, 0.12, 3);
    for (std::size_t i = 0; i < 4; ++i)
        kicked[i].error += 20 * ps * std::exp(-static_cast<double>(i) * 20e-9 / 25e-9);
    const meas::Relaxation skipped = meas::fit_relaxation(kicked, 0, 1.2e-6, 0.12e-6, 0.1 * ps, 10, 4);
    check_near(skipped.fast, 30 * ps, 0.3 * ps, "fast part past a skipped transient");
    const meas::Relaxation kept = meas::fit_relaxation(kicked, 0, 1.2e-6, 0.12e-6, 0.1 * ps, 10, 1);
    check(std::fabs(kept.fast - 30 * ps) > 0.5 * ps, "the same transient kept moves the fast part");
    check_throws([&] { meas::fit_relaxation(kicked, 0, 1.2e-6, 0.12e-6, 0.1 * ps, 10, 0); }, "always left out",
                 "no edge skipped");
}

void test_relaxation_wrong_tau()
{
    // A slow time constant twice the true one leaves the slow part and the level visibly off
    const meas::Relaxation fit = meas::fit_relaxation(relaxing(20, 1.2, 0, 0.12, 1.5), 0, 2.4e-6, 0.12e-6, 0.1 * ps, 10);
    check(std::fabs(fit.slow - 20 * ps) > 2 * ps, "a doubled time constant changes the slow part");
    check(std::fabs(fit.level - 50 * ps) > 2 * ps, "a doubled time constant changes the level");
}

void test_relaxation_bad_input()
{
    const auto samples = relaxing(20, 1.2, 30, 0.12, 3);
    check_throws([&] { meas::fit_relaxation(relaxing(20, 1.2, 30, 0.12, 0.2), 0, 1.2e-6, 0.12e-6, 0.1 * ps, 10); },
                 "phase errors, a window", "too few edges");
    check_throws([&] { meas::fit_relaxation(relaxing(20, 1.2, 3000, 0.12, 1), 0, 1.2e-6, 0.12e-6, 0.1 * ps, 10); },
                 "falls below the limit only at", "fast part never clears");
    check_throws([&] { meas::fit_relaxation(samples, 0, 0.1e-6, 0.12e-6, 0.1 * ps, 10); }, "slow one the longer",
                 "swapped time constants");
    check_throws([&] { meas::fit_relaxation(samples, 0, 1.2e-6, 0.12e-6, 0, 10); }, "fast limit", "zero limit");
    check_throws([&] { meas::fit_relaxation(samples, 1e-6, 1.2e-6, 0.12e-6, 0.1 * ps, 10); }, "origin",
                 "origin after the first edge");
    auto reversed = samples;
    std::swap(reversed[3], reversed[4]);
    check_throws([&] { meas::fit_relaxation(reversed, 0, 1.2e-6, 0.12e-6, 0.1 * ps, 10); }, "out of time order",
                 "edges out of order");
    auto garbled = samples;
    garbled[5].error = std::numeric_limits<double>::quiet_NaN();
    check_throws([&] { meas::fit_relaxation(garbled, 0, 1.2e-6, 0.12e-6, 0.1 * ps, 10); }, "not finite",
                 "not a number");
}

void test_exponential_known()
{
    // from 0.8 us on, where a 0.12 us fast part of 30 ps has gone
    auto samples = relaxing(20, 1.2, 30, 0.12, 4);
    samples.erase(samples.begin(), samples.begin() + 40);
    const meas::ExponentialFit fit = meas::fit_exponential(samples, 0);
    check_near(fit.tau, 1.2e-6, 0.006e-6, "time constant");
    check_near(fit.level, 50 * ps, 0.01 * ps, "level");
    check_near(fit.amplitude, 20 * ps, 0.1 * ps, "amplitude at the origin");
    check(fit.tau_low < fit.tau && fit.tau_high > fit.tau, "range brackets the time constant");
    check(fit.tau_low > 1.1e-6 && fit.tau_high < 1.3e-6, "range of a clean fit stays narrow");

    // twice as slow, and falling
    auto doubled = relaxing(-20, 2.4, 0, 0.12, 6);
    const meas::ExponentialFit slow = meas::fit_exponential(doubled, 0);
    check_near(slow.tau, 2.4e-6, 0.012e-6, "doubled time constant");
    check_near(slow.amplitude, -20 * ps, 0.05 * ps, "negative amplitude");
}

void test_exponential_short_window()
{
    // half a microsecond of a 1.2 us mode under 0.5 ps of ripple does not fix the time constant
    check_throws([] { meas::fit_exponential(relaxing(20, 1.2, 0, 0.12, 0.5, 0.5), 0); }, "does not fix",
                 "short noisy window");
    check_throws([] { meas::fit_exponential(relaxing(20, 1.2, 0, 0.12, 0.1), 0); }, "needs 8", "too few edges");
    std::vector<meas::PhaseSample> flat;
    for (int k = 0; k < 50; ++k)
        flat.push_back({k * 20 * ns, 5 * ps});
    check_throws([&] { meas::fit_exponential(flat, 0); }, "", "no exponential in flat errors");
}

void test_lock_window_halves()
{
    // The last 20 deviations of step_response sum to -4 ps in the first ten and +4 ps in the second
    const meas::LockFigures figures = meas::lock_figures(step_samples(step_response, 30, 1));
    check_near(figures.window_halves, -0.8 * ps, 1e-17, "halves of the step response");

    std::vector<double> rising(26, 0.0);
    for (std::size_t k = 6; k < 16; ++k)
        rising[k] = 3;
    check_near(meas::lock_figures(step_samples(rising, 30, 1)).window_halves, 3 * ps, 1e-17, "first half high");
    std::vector<double> falling(26, 0.0);
    for (std::size_t k = 16; k < 26; ++k)
        falling[k] = 3;
    check_near(meas::lock_figures(step_samples(falling, 30, 1)).window_halves, -3 * ps, 1e-17, "second half high");

    // an odd window leaves its middle edge out
    std::vector<double> middle(26, 0.0);
    middle[15] = 50;
    check_near(meas::lock_figures(step_samples(middle, 30, 1), 21).window_halves, 0, 1e-17, "middle edge");
    check_near(meas::lock_figures(step_samples(middle, 30, 1), 20).window_halves, 5 * ps, 1e-17,
               "the same edge in the first half");
}

// Reference spur

// Output edges at 800 MHz with a sinusoidal time error, over a 20-period
// window of the 50 MHz reference that starts between two edges.
std::vector<double> modulated_edges(double amplitude, double modulation_hz, double phase, double period = 1.25 * ns)
{
    std::vector<double> edges;
    for (int n = -20; n < 360; ++n) {
        const double nominal = 100.3 * ns + n * period;
        edges.push_back(nominal + amplitude * std::sin(2 * pi * modulation_hz * nominal + phase));
    }
    return edges;
}

const double spur_start = 100 * ns;
const double spur_stop = 500 * ns;
const double fref = 50e6;

void test_spur_known()
{
    // Peak time error A at f0 gives beta = 2 pi f0 A, sidebands beta/2
    const double expected = 20 * std::log10(pi * 800e6 * 5 * ps);
    const meas::SpurFigures figures =
        meas::edge_spurs(modulated_edges(5 * ps, fref, 0.4), spur_start, spur_stop, {fref})[0];
    check(figures.edges == 320, "320 edges in the window, found " + std::to_string(figures.edges));
    check_near(figures.period, 1.25 * ns, 1e-14, "mean period");
    check_near(figures.amplitude, 5 * ps, 0.05 * ps, "amplitude");
    check_near(figures.dbc, expected, 0.05, "5 ps spur");
}

void test_spur_phase()
{
    const double expected = 20 * std::log10(pi * 800e6 * 5 * ps);
    const double sine = meas::edge_spurs(modulated_edges(5 * ps, fref, 0), spur_start, spur_stop, {fref})[0].dbc;
    const double cosine =
        meas::edge_spurs(modulated_edges(5 * ps, fref, pi / 2), spur_start, spur_stop, {fref})[0].dbc;
    check_near(sine, expected, 0.05, "sine phase");
    check_near(cosine, expected, 0.05, "cosine phase");
}

void test_spur_double()
{
    const double single = meas::edge_spurs(modulated_edges(5 * ps, fref, 1.0), spur_start, spur_stop, {fref})[0].dbc;
    const double twice = meas::edge_spurs(modulated_edges(10 * ps, fref, 1.0), spur_start, spur_stop, {fref})[0].dbc;
    check_near(twice - single, 20 * std::log10(2.0), 0.05, "twice the amplitude");
}

void test_spur_other_frequency()
{
    // 20 reference periods hold 40 periods of 2 fref and 14 of 0.7 fref
    const double harmonic =
        meas::edge_spurs(modulated_edges(5 * ps, 2 * fref, 0.4), spur_start, spur_stop, {fref})[0].dbc;
    const double below =
        meas::edge_spurs(modulated_edges(5 * ps, 0.7 * fref, 0.4), spur_start, spur_stop, {fref})[0].dbc;
    check(harmonic < -80, "2 fref leaks into fref: " + std::to_string(harmonic) + " dBc");
    check(below < -80, "0.7 fref leaks into fref: " + std::to_string(below) + " dBc");
}

void test_spur_drift()
{
    const meas::SpurFigures offset =
        meas::edge_spurs(modulated_edges(0, fref, 0, 1.2501 * ns), spur_start, spur_stop, {fref})[0];
    check(offset.dbc < -150, "frequency offset gives a spur: " + std::to_string(offset.dbc) + " dBc");
    check_near(offset.period, 1.2501 * ns, 1e-16, "offset period");
}

void test_spur_bad_input()
{
    const std::vector<double> edges = modulated_edges(5 * ps, fref, 0);
    check_throws([&] { meas::edge_spurs(edges, 100 * ns, 105 * ns, {200e6}); }, "4 output edges", "four edges");
    check_throws([&] { meas::edge_spurs(edges, spur_start, spur_stop, {0}); }, "positive", "zero fref");
    check_throws([&] { meas::edge_spurs(edges, spur_start, spur_stop, {}); }, "no spur", "no frequency");
    check_throws([&] { meas::edge_spurs(edges, spur_start, spur_stop, {450e6}); }, "too sparse", "fref near f0");
    check_throws([&] { meas::edge_spurs(edges, spur_stop, spur_start, {fref}); }, "empty", "reversed window");
}

// Spurs at fref and fref/16 over the 32-period window

struct Tone {
    double amplitude;
    double frequency;
    double phase;
};

std::vector<double> tone_edges(const std::vector<Tone>& tones)
{
    std::vector<double> edges;
    for (int n = -20; n < 620; ++n) {
        const double nominal = 100.3 * ns + n * 1.25 * ns;
        double error = 0;
        for (const Tone& tone : tones)
            error += tone.amplitude * std::sin(2 * pi * tone.frequency * nominal + tone.phase);
        edges.push_back(nominal + error);
    }
    return edges;
}

const double long_stop = spur_start + 32 / fref;

double spur_dbc(double amplitude)
{
    return 20 * std::log10(pi * 800e6 * amplitude);
}

void test_spur_two_tones()
{
    const std::vector<meas::SpurFigures> spurs =
        meas::edge_spurs(tone_edges({{5 * ps, fref, 0.4}, {2 * ps, fref / 16, 1.1}}), spur_start, long_stop,
                         {fref, fref / 16});
    check(spurs.size() == 2, "two spurs");
    check(spurs[0].edges == 512, "512 edges in the window, found " + std::to_string(spurs[0].edges));
    check_near(spurs[0].amplitude, 5 * ps, 0.02 * ps, "fref amplitude");
    check_near(spurs[1].amplitude, 2 * ps, 0.02 * ps, "fref/16 amplitude");
    check_near(spurs[0].dbc, spur_dbc(5 * ps), 0.05, "fref spur");
    check_near(spurs[1].dbc, spur_dbc(2 * ps), 0.1, "fref/16 spur");
}

void test_spur_two_tones_swapped()
{
    const std::vector<meas::SpurFigures> spurs =
        meas::edge_spurs(tone_edges({{2 * ps, fref, 2.0}, {5 * ps, fref / 16, 0.3}}), spur_start, long_stop,
                         {fref, fref / 16});
    check_near(spurs[0].amplitude, 2 * ps, 0.02 * ps, "fref amplitude");
    check_near(spurs[1].amplitude, 5 * ps, 0.02 * ps, "fref/16 amplitude");
}

void test_spur_slow_tone_phase()
{
    // Two periods in the window: a sine there looks partly like a line, which
    // a line fit followed by a plain DFT reads about 15% low.
    for (double phase : {0.0, pi / 2, pi, 3 * pi / 2}) {
        const meas::SpurFigures spur =
            meas::edge_spurs(tone_edges({{3 * ps, fref / 16, phase}}), spur_start, long_stop, {fref / 16})[0];
        check_near(spur.amplitude, 3 * ps, 0.02 * ps, "fref/16 amplitude at phase " + std::to_string(phase));
    }
}

void test_spur_slow_tone_double()
{
    const double single =
        meas::edge_spurs(tone_edges({{2 * ps, fref / 16, 0.7}}), spur_start, long_stop, {fref, fref / 16})[1].dbc;
    const double twice =
        meas::edge_spurs(tone_edges({{4 * ps, fref / 16, 0.7}}), spur_start, long_stop, {fref, fref / 16})[1].dbc;
    check_near(twice - single, 20 * std::log10(2.0), 0.05, "twice the fref/16 amplitude");
    const double absent =
        meas::edge_spurs(tone_edges({{4 * ps, fref / 16, 0.7}}), spur_start, long_stop, {fref, fref / 16})[0].dbc;
    check(absent < -100, "fref/16 leaks into fref: " + std::to_string(absent) + " dBc");
}

void test_spur_window_periods()
{
    const std::vector<double> edges = tone_edges({{2 * ps, fref / 16, 0.7}});
    check_throws([&] { meas::edge_spurs(edges, spur_start, spur_stop, {fref, fref / 16}); }, "1.25 periods",
                 "20 reference periods hold 1.25 periods of fref/16");
    check_throws([&] { meas::edge_spurs(edges, spur_start, spur_start + 10 / fref, {fref / 16}); }, "whole number",
                 "half a period");
}

// Time average

void test_average_known()
{
    // 2 V rising to 3 V from 1 to 2 ns, then flat: 2.75 V on average from 1 to 3 ns
    const std::vector<double> time{0, 0.5 * ns, 2 * ns, 4 * ns};
    const std::vector<double> value{1, 1.5, 3, 3};
    check_near(meas::time_average(time, value, 1 * ns, 3 * ns), 2.75, 1e-12, "ramp and flat");
    check_near(meas::time_average(time, value, 0, 2 * ns), 2, 1e-12, "ramp alone");
    check_near(meas::time_average(time, value, 2.5 * ns, 3.5 * ns), 3, 1e-12, "flat part");
    check_throws([&] { meas::time_average(time, value, 3 * ns, 5 * ns); }, "outside the data", "past the end");
    check_throws([&] { meas::time_average(time, value, 3 * ns, 1 * ns); }, "empty", "reversed");
    check_throws([&] { meas::time_average(time, {1, 2}, 0, 1 * ns); }, "differ in length", "short column");
}

void test_opposite_share()
{
    // triangles of 1 ns period between 0 and 1.8 V, sampled every 10 ps
    std::vector<double> time, rising, falling, quarter;
    for (int k = 0; k <= 1000; ++k) {
        const double t = k * 10e-12;
        const double x = std::fmod(t / ns, 1.0);
        const double y = std::fmod(t / ns + 0.25, 1.0);
        time.push_back(t);
        rising.push_back(1.8 * (x < 0.5 ? 2 * x : 2 - 2 * x));
        falling.push_back(1.8 - rising.back());
        quarter.push_back(1.8 * (y < 0.5 ? 2 * y : 2 - 2 * y));
    }
    check_near(meas::opposite_share(time, rising, falling, 0.9, 1 * ns, 9 * ns), 1, 1e-3, "antiphase");
    check_near(meas::opposite_share(time, rising, rising, 0.9, 1 * ns, 9 * ns), 0, 1e-12, "in phase");
    check_near(meas::opposite_share(time, rising, quarter, 0.9, 1 * ns, 9 * ns), 0.5, 1e-3, "a quarter apart");
    check_near(meas::opposite_share(time, quarter, rising, 0.9, 1 * ns, 9 * ns), 0.5, 1e-3, "the same swapped");
    // a threshold near the top leaves the rails on opposite sides only while one is above it
    check_near(meas::opposite_share(time, rising, falling, 1.35, 1 * ns, 9 * ns), 0.5, 1e-3, "high threshold");
    // latched: both flat on opposite sides
    const std::vector<double> high(time.size(), 1.7), low(time.size(), 0.1);
    check_near(meas::opposite_share(time, high, low, 0.9, 1 * ns, 9 * ns), 1, 1e-12, "latched");
    check_throws([&] { meas::opposite_share(time, rising, falling, 0.9, 1 * ns, 20 * ns); }, "outside the data",
                 "past the end");
    check_throws([&] { meas::opposite_share(time, rising, {1, 2}, 0.9, 1 * ns, 2 * ns); }, "differ in length",
                 "short column");
}

// Parameter records and the lock point

const char* const lock_records =
    "# round numbers\n"
    "corner tt\n"
    "vmid 0.9\n"
    "zmid 500\n"
    "rp 30000   # strip\n"
    "\n"
    "ip_up 8 125e-6\nip_dn 8 100e-6\nii_up 8 5e-6\nii_dn 8 4e-6\nqsw_p 8 5e-15\nqsw_i 8 -0.05e-15\n"
    "ileak_vi 1e-9\n"
    "ip_up 9 140e-6\nip_dn 9 112e-6\nii_up 9 5.6e-6\nii_dn 9 4.5e-6\nqsw_p 9 5e-15\nqsw_i 9 0.05e-15\n";

std::vector<meas::Record> records_from(const std::string& text)
{
    std::istringstream input(text);
    return meas::read_records(input, "records");
}

void test_records_read()
{
    const std::vector<meas::Record> records = records_from(lock_records);
    check(records.size() == 17, "17 records, found " + std::to_string(records.size()));
    check(records[0].name == "corner" && records[0].fields.size() == 1 && records[0].fields[0] == "tt", "corner");
    check(records[3].name == "rp" && records[3].fields.size() == 1 && records[3].line == 5, "comment after rp");
    check(records[4].name == "ip_up" && records[4].fields.size() == 2 && records[4].line == 7, "blank line skipped");
    check_throws([] { records_from("# nothing\n\n"); }, "no records", "comments only");
}

void test_lock_point_up()
{
    // -0.05 fC + 1 nA x 20 ns = -0.03 fC, cancelled by 6 ps of the 5 uA up pulse
    const meas::LockPoint point = meas::lock_point(records_from(lock_records), 8, 50e6);
    check_near(point.integral_charge, -0.03e-15, 1e-24, "integral charge");
    check_near(point.static_phase, 6 * ps, 1e-18, "static phase");
    check_near(point.proportional_charge, 5.75e-15, 1e-21, "125 uA x 6 ps + 5 fC");
    check_near(point.vmid, 0.9, 0, "vmid");
    check_near(point.vp, 0.9 + 30500 * 50e6 * 5.75e-15, 1e-9, "vp through rp and zmid");
}

void test_lock_point_down()
{
    // +0.07 fC is cancelled by the 4.5 uA down pulse, not the 5.6 uA up pulse
    const meas::LockPoint point = meas::lock_point(records_from(lock_records), 9, 50e6);
    check_near(point.integral_charge, 0.07e-15, 1e-24, "integral charge");
    check_near(point.static_phase, -0.07e-15 / 4.5e-6, 1e-18, "static phase");
    check_near(point.proportional_charge, 112e-6 * point.static_phase + 5e-15, 1e-21, "down current in vp");
    check_near(point.vp, 0.9 + 30500 * 50e6 * point.proportional_charge, 1e-9, "vp");
}

void test_lock_point_bad_records()
{
    const std::string text = lock_records;
    check_throws([&] { meas::lock_point(records_from(text), 7, 50e6); }, "no record 'ip_up 7'", "missing code");
    check_throws([&] { meas::lock_point(records_from(text), 40, 50e6); }, "not one of 0 to 31", "code range");
    check_throws([&] { meas::lock_point(records_from(text), 8, 0); }, "positive", "zero fref");
    check_throws([&] { meas::lock_point(records_from(text + "qsw_i 8 1e-16\n"), 8, 50e6); }, "appears twice",
                 "repeated record");
    check_throws([&] { meas::lock_point(records_from(text + "ileak_vi 2e-9\n"), 8, 50e6); }, "appears twice",
                 "repeated leakage");
    check_throws([&] { meas::lock_point(records_from("vmid 0.9\n"), 8, 50e6); }, "no record 'zmid'", "no zmid");

    std::string garbled = text;
    garbled.replace(garbled.find("ii_dn 8 4e-6"), 12, "ii_dn 8 4e-6x");
    check_throws([&] { meas::lock_point(records_from(garbled), 8, 50e6); }, "'4e-6x' is not a number", "garbled");

    std::string negative = text;
    negative.replace(negative.find("ii_up 8 5e-6"), 12, "ii_up 8 -5e-6");
    check_throws([&] { meas::lock_point(records_from(negative), 8, 50e6); }, "must be positive", "negative current");

    std::string short_row = text;
    short_row.replace(short_row.find("qsw_p 8 5e-15"), 13, "qsw_p 5e-15");
    check_throws([&] { meas::lock_point(records_from(short_row), 8, 50e6); }, "needs 2 fields", "code missing");
}

// Supply power

void test_power_constant()
{
    const std::vector<double> time{0, 0.3 * ns, 1.0 * ns, 1.1 * ns, 2.5 * ns, 4 * ns};
    const std::vector<double> current(time.size(), -5e-3);
    check_near(meas::average_power(time, current, 1.8, 0.2 * ns, 3.7 * ns), 9e-3, 1e-15, "9 mW");
    const std::vector<double> reverse(time.size(), 5e-3);
    check_near(meas::average_power(time, reverse, 1.8, 0.2 * ns, 3.7 * ns), -9e-3, 1e-15, "returned power");
}

void test_power_ramp()
{
    const std::vector<double> time{0, 0.3 * ns, 1.0 * ns, 1.1 * ns, 2.5 * ns, 4 * ns};
    std::vector<double> current;
    for (double t : time)
        current.push_back(-1e6 * t);
    check_near(meas::average_power(time, current, 1.8, 0.5 * ns, 3.5 * ns), 3.6e-3, 1e-15, "ramp between samples");
}

void test_power_step()
{
    // Dense samples before the step and sparse ones after it, so that a
    // plain mean of the samples misses badly
    std::vector<double> time = spaced(0, 0.1 * ns, 21);
    std::vector<double> current(time.size(), -2e-3);
    for (double t : {2.0001 * ns, 3 * ns, 4 * ns}) {
        time.push_back(t);
        current.push_back(-8e-3);
    }
    const double charge = 2e-3 * 2 * ns + 5e-3 * 0.0001 * ns + 8e-3 * 1.9999 * ns;
    check_near(meas::average_power(time, current, 1.8, 0, 4 * ns), 1.8 * charge / (4 * ns), 1e-15, "step in current");
}

void test_power_voltage_column()
{
    const std::vector<double> time{0, 0.3 * ns, 1.0 * ns, 1.1 * ns, 2.5 * ns, 4 * ns};
    const std::vector<double> current(time.size(), -5e-3);
    std::vector<double> voltage;
    for (double t : time)
        voltage.push_back(1.7 + 0.1 * t / (4 * ns));
    check_near(meas::average_power(time, current, voltage, 0, 4 * ns), 1.75 * 5e-3, 1e-15, "supply column");
}

void test_power_bad_input()
{
    const std::vector<double> time{0, 1 * ns, 2 * ns};
    const std::vector<double> current(3, -1e-3);
    check_throws([&] { meas::average_power(time, current, 1.8, 0, 3 * ns); }, "outside", "window past the data");
    check_throws([&] { meas::average_power(time, {0, 0}, 1.8, 0, 1 * ns); }, "length", "short current");
    check_throws([&] { meas::average_power(time, current, std::nan(""), 0, 1 * ns); }, "not a number", "nan supply");
}

// Band table

const double vmid = 0.9;

struct BandRange {
    double low;
    double middle;
    double high;
};

// Mid-band frequencies 860 - 25 b MHz, each tuning 15 MHz either way
std::vector<BandRange> linear_bands()
{
    std::vector<BandRange> ranges;
    for (int b = 0; b < meas::band_count; ++b) {
        const double middle = 860 - 25 * b;
        ranges.push_back({middle - 15, middle, middle + 15});
    }
    return ranges;
}

std::vector<meas::BandPoint> band_points(const std::vector<BandRange>& ranges)
{
    std::vector<meas::BandPoint> points;
    for (int b = 0; b < static_cast<int>(ranges.size()); ++b) {
        points.push_back({b, 0.35, vmid, ranges[b].high});
        points.push_back({b, vmid, vmid, ranges[b].middle});
        points.push_back({b, 1.4, vmid, ranges[b].low});
    }
    return points;
}

void test_bands_linear()
{
    const meas::BandFigures figures = meas::band_figures(band_points(linear_bands()), vmid);
    check_near(figures.f_low_mhz, 470, 1e-9, "f_low");
    check_near(figures.f_high_mhz, 875, 1e-9, "f_high");
    check_near(figures.overlap_min_pct, 100.0 / 6, 1e-9, "overlap");
    check_near(figures.reach_min_steps, 0.6, 1e-9, "reach");
}

void test_bands_capacitance_fit()
{
    // 1/f = a (C0 + b Cu) with C0 = 4.5 Cu
    std::vector<BandRange> ranges;
    for (int b = 0; b < meas::band_count; ++b) {
        const double middle = 4050 / (4.5 + b);
        ranges.push_back({middle * 0.91, middle, middle * 1.11});
    }
    const meas::BandFigures figures = meas::band_figures(band_points(ranges), vmid);
    check_near(figures.c0_over_cu, 4.5, 1e-9, "C0/Cu");
    check_near(figures.c15_over_c0, 1 + 15 / 4.5, 1e-9, "C15/C0");
    check_near(figures.f_high_mhz, 900 * 1.11, 1e-9, "f_high");
    check_near(figures.f_low_mhz, 4050 / 19.5 * 0.91, 1e-9, "f_low");

    std::vector<BandRange> reversed(ranges.rbegin(), ranges.rend());
    check_throws([&] { meas::band_figures(band_points(reversed), vmid); }, "does not rise", "reversed bank");
}

void test_bands_overlap_worst_first()
{
    // Pair (1, 2) is the first pair to reach 800 MHz, pair (14, 15) the last
    std::vector<BandRange> ranges = linear_bands();
    ranges[1].low = 823.75;
    ranges[14].low = 497.5;
    check_near(meas::band_figures(band_points(ranges), vmid).overlap_min_pct, 100 * 1.25 / 26.25, 1e-9,
               "worst pair first");
}

void test_bands_overlap_worst_last()
{
    std::vector<BandRange> ranges = linear_bands();
    ranges[1].low = 822.5;
    ranges[14].low = 498.75;
    check_near(meas::band_figures(band_points(ranges), vmid).overlap_min_pct, 100 * 1.25 / 26.25, 1e-9,
               "worst pair last");
}

void test_bands_overlap_span()
{
    // A gap above 800 MHz does not count, a gap inside the span does
    std::vector<BandRange> ranges = linear_bands();
    ranges[0].low = 852;
    check_near(meas::band_figures(band_points(ranges), vmid).overlap_min_pct, 100.0 / 6, 1e-9, "gap above span");
    ranges[8].low = 655;
    check_near(meas::band_figures(band_points(ranges), vmid).overlap_min_pct, -25, 1e-9, "gap inside span");

    std::vector<BandRange> high = linear_bands();
    for (BandRange& range : high) {
        range.low += 500;
        range.middle += 500;
        range.high += 500;
    }
    check_throws([&] { meas::band_figures(band_points(high), vmid); }, "no adjacent band pair", "span missed");
}

void test_bands_reach_worst_first()
{
    std::vector<BandRange> ranges = linear_bands();
    ranges[0].low = 850;
    ranges[15].high = 497.5;
    check_near(meas::band_figures(band_points(ranges), vmid).reach_min_steps, 0.4, 1e-9, "worst band first");
}

void test_bands_reach_worst_last()
{
    std::vector<BandRange> ranges = linear_bands();
    ranges[0].low = 847.5;
    ranges[15].high = 495;
    check_near(meas::band_figures(band_points(ranges), vmid).reach_min_steps, 0.4, 1e-9, "worst band last");
}

void test_bands_reach_direction()
{
    // Band 6 moves up so that band 7 steps 35 MHz up and 25 MHz down, and a
    // reach measured the wrong way round gives another answer
    std::vector<BandRange> ranges = linear_bands();
    ranges[6] = {705, 720, 735};
    ranges[7].high = ranges[7].middle + 7;
    ranges[7].low = ranges[7].middle - 10;
    check_near(meas::band_figures(band_points(ranges), vmid).reach_min_steps, 0.2, 1e-9, "upward reach");
    ranges[7].high = ranges[7].middle + 10;
    ranges[7].low = ranges[7].middle - 5;
    check_near(meas::band_figures(band_points(ranges), vmid).reach_min_steps, 0.2, 1e-9, "downward reach");
}

void test_bands_vp_points()
{
    // A vp point widens the band's range but not its reach
    std::vector<BandRange> ranges = linear_bands();
    ranges[0].low = 850;
    std::vector<meas::BandPoint> points = band_points(ranges);
    points.push_back({0, vmid, 1.3, 890});
    points.push_back({0, vmid, 0.5, 820});
    points.push_back({15, vmid, 0.5, 455});
    const meas::BandFigures figures = meas::band_figures(points, vmid);
    check_near(figures.f_high_mhz, 890, 1e-9, "f_high from a vp point");
    check_near(figures.f_low_mhz, 455, 1e-9, "f_low from a vp point");
    check_near(figures.reach_min_steps, 0.4, 1e-9, "reach from vi points only");
}

void test_bands_table_text()
{
    std::ostringstream text;
    text << "# band vi vp f_mhz\n\n";
    for (const meas::BandPoint& point : band_points(linear_bands()))
        text << "  " << point.band << " " << point.vi << " " << point.vp << " " << point.frequency_mhz << "\n";
    std::istringstream input(text.str());
    const std::vector<meas::BandPoint> points = meas::read_band_table(input, "bands");
    check(points.size() == 48, "48 points");
    check_near(meas::band_figures(points, vmid).overlap_min_pct, 100.0 / 6, 1e-9, "overlap from text");
}

void test_bands_garbled()
{
    auto read = [](const std::string& text) {
        std::istringstream input(text);
        return meas::read_band_table(input, "bands");
    };
    check_throws([&] { read("0 0.35 0.9 860\n0 0.9 0.9\n"); }, "line 2", "three fields");
    check_throws([&] { read("# head\n0 0.35 0.9 abc\n"); }, "line 2", "word");
    check_throws([&] { read("16 0.35 0.9 860\n"); }, "line 1", "band 16");
    check_throws([&] { read("2.5 0.35 0.9 860\n"); }, "line 1", "fractional band");
    check_throws([&] { read("-1 0.35 0.9 860\n"); }, "line 1", "negative band");
    check_throws([&] { read("0 0.35 0.9 -860\n"); }, "line 1", "negative frequency");
    check_throws([&] { read("0 0.35 0.9 860 # note\n"); }, "line 1", "trailing comment");
    check_throws([&] { read("# only comments\n\n"); }, "no band points", "empty table");
}

void test_bands_incomplete()
{
    std::vector<meas::BandPoint> points = band_points(linear_bands());

    std::vector<meas::BandPoint> missing;
    for (const meas::BandPoint& point : points)
        if (point.band != 7)
            missing.push_back(point);
    check_throws([&] { meas::band_figures(missing, vmid); }, "band 7 has no points", "missing band");

    std::vector<meas::BandPoint> no_middle = points;
    no_middle[3 * 4 + 1].vi = 1.0;
    check_throws([&] { meas::band_figures(no_middle, vmid); }, "band 4 has no point at vi = vp = Vmid",
                 "no Vmid point");
    check_throws([&] { meas::band_figures(points, 0.8); }, "band 0", "wrong Vmid");

    std::vector<meas::BandPoint> two_points = points;
    two_points.erase(two_points.begin() + 3 * 9);
    check_throws([&] { meas::band_figures(two_points, vmid); }, "band 9 has 2 vi points", "two vi points");

    std::vector<meas::BandPoint> repeated = points;
    repeated.push_back(points[5]);
    check_throws([&] { meas::band_figures(repeated, vmid); }, "same vi and vp", "repeated point");
}

}  // namespace

int main()
{
    const std::vector<std::pair<const char*, void (*)()>> tests{
        {"parse_table", test_parse_table},
        {"parse_missing_column", test_parse_missing_column},
        {"parse_missing_file", test_parse_missing_file},
        {"parse_empty", test_parse_empty},
        {"parse_header", test_parse_header},
        {"parse_field_count", test_parse_field_count},
        {"parse_bad_number", test_parse_bad_number},
        {"parse_time_order", test_parse_time_order},
        {"parse_quantity", test_parse_quantity},
        {"edges_rise_and_fall", test_edges_rise_and_fall},
        {"edges_interpolated", test_edges_interpolated},
        {"edges_hysteresis", test_edges_hysteresis},
        {"edges_need_other_side", test_edges_need_other_side},
        {"edges_bad_input", test_edges_bad_input},
        {"frequency_clock", test_frequency_clock},
        {"frequency_window", test_frequency_window},
        {"frequency_even", test_frequency_even},
        {"window_check", test_window_check},
        {"phase_sign", test_phase_sign},
        {"phase_nearest", test_phase_nearest},
        {"phase_half_period", test_phase_half_period},
        {"phase_missing_feedback", test_phase_missing_feedback},
        {"phase_window", test_phase_window},
        {"lock_step", test_lock_step},
        {"lock_step_negative", test_lock_step_negative},
        {"lock_worst_last", test_lock_worst_last},
        {"lock_no_overshoot", test_lock_no_overshoot},
        {"lock_band_and_window", test_lock_band_and_window},
        {"lock_window_halves", test_lock_window_halves},
        {"lock_about_level", test_lock_about_level},
        {"phase_slope", test_phase_slope},
        {"relaxation_known", test_relaxation_known},
        {"relaxation_signs", test_relaxation_signs},
        {"relaxation_no_fast_part", test_relaxation_no_fast_part},
        {"relaxation_wrong_tau", test_relaxation_wrong_tau},
        {"relaxation_bad_input", test_relaxation_bad_input},
        {"exponential_known", test_exponential_known},
        {"exponential_short_window", test_exponential_short_window},
        {"spur_known", test_spur_known},
        {"spur_phase", test_spur_phase},
        {"spur_double", test_spur_double},
        {"spur_other_frequency", test_spur_other_frequency},
        {"spur_drift", test_spur_drift},
        {"spur_bad_input", test_spur_bad_input},
        {"spur_two_tones", test_spur_two_tones},
        {"spur_two_tones_swapped", test_spur_two_tones_swapped},
        {"spur_slow_tone_phase", test_spur_slow_tone_phase},
        {"spur_slow_tone_double", test_spur_slow_tone_double},
        {"spur_window_periods", test_spur_window_periods},
        {"average_known", test_average_known},
        {"opposite_share", test_opposite_share},
        {"records_read", test_records_read},
        {"lock_point_up", test_lock_point_up},
        {"lock_point_down", test_lock_point_down},
        {"lock_point_bad_records", test_lock_point_bad_records},
        {"power_constant", test_power_constant},
        {"power_ramp", test_power_ramp},
        {"power_step", test_power_step},
        {"power_voltage_column", test_power_voltage_column},
        {"power_bad_input", test_power_bad_input},
        {"bands_linear", test_bands_linear},
        {"bands_capacitance_fit", test_bands_capacitance_fit},
        {"bands_overlap_worst_first", test_bands_overlap_worst_first},
        {"bands_overlap_worst_last", test_bands_overlap_worst_last},
        {"bands_overlap_span", test_bands_overlap_span},
        {"bands_reach_worst_first", test_bands_reach_worst_first},
        {"bands_reach_worst_last", test_bands_reach_worst_last},
        {"bands_reach_direction", test_bands_reach_direction},
        {"bands_vp_points", test_bands_vp_points},
        {"bands_table_text", test_bands_table_text},
        {"bands_garbled", test_bands_garbled},
        {"bands_incomplete", test_bands_incomplete},
    };
    return checks::run(tests);
}

// Known-answer tests of the block measurements behind the parameter file
#include "checks.hpp"
#include "../tools/params.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ns = 1e-9;
constexpr double ps = 1e-12;
constexpr double fc = 1e-15;

const std::string cases = "tests/cases/";

using checks::check;
using checks::check_near;

void check_throws(const std::function<void()>& body, const std::string& fragment, const std::string& what)
{
    checks::check_throws<params::Error>(body, fragment, what);
}

// Logic level with 10 ps linear edges centred on the given times
double level(const std::vector<std::pair<double, double>>& pulses, double t, double high)
{
    const double edge = 10 * ps;
    double value = 0;
    for (const auto& [rise, fall] : pulses) {
        const double up = std::clamp((t - rise) / edge + 0.5, 0.0, 1.0);
        const double down = std::clamp((t - fall) / edge + 0.5, 0.0, 1.0);
        value += up - down;
    }
    return high * value;
}

meas::Waveform waveform(const std::vector<std::string>& names, const std::vector<std::vector<double>>& columns)
{
    meas::Waveform wave;
    wave.names = names;
    wave.columns = columns;
    return wave;
}

// PFD run: reference edges every 20 ns, feedback at phase, both pulses reset
// together after the later edge, and a pump current of I (up - dn) plus a
// 2 fC switch charge at the end of each overlap
meas::Waveform pfd_wave(double phase, double current, double switch_charge, double reset, int cycles)
{
    const double vdd = 1.8;
    std::vector<std::pair<double, double>> ref, fb, up, dn;
    for (int k = 0; k < cycles; ++k) {
        const double r = 5 * ns + 20 * ns * k;
        const double f = r + phase;
        const double end = std::max(r, f) + reset;
        ref.push_back({r, r + 10 * ns});
        fb.push_back({f, f + 10 * ns});
        up.push_back({r, end});
        dn.push_back({f, end});
    }
    std::vector<std::vector<double>> columns(7);
    const double stop = 5 * ns + 20 * ns * cycles;
    for (double t = 0; t <= stop + 0.5 * ps; t += 1 * ps) {
        const double u = level(up, t, 1);
        const double d = level(dn, t, 1);
        std::vector<std::pair<double, double>> spikes;
        for (const auto& [rise, fall] : up)
            spikes.push_back({fall + 20 * ps, fall + 70 * ps});
        const double spike = switch_charge / (50 * ps) * level(spikes, t, 1);
        columns[0].push_back(t);
        columns[1].push_back(level(ref, t, vdd));
        columns[2].push_back(level(fb, t, vdd));
        columns[3].push_back(u * vdd);
        columns[4].push_back(d * vdd);
        columns[5].push_back(current * (u - d) + spike);
        columns[6].push_back(0.05 * (current * (u - d)) + spike / 10);
    }
    return waveform({"time", "v(refo)", "v(fb)", "v(up)", "v(dn)", "i(vforce_p)", "i(vforce_i)"}, columns);
}

// Values

void test_values()
{
    std::istringstream input("# from a deck\nrp_v1 = -2.0e-01\n\nrp_i1 = -6.669e-06\n");
    const params::Values values = params::read_values(input, "values");
    check_near(params::value(values, "rp_v1"), -0.2, 0, "rp_v1");
    check_near(params::value(values, "rp_i1"), -6.669e-6, 0, "rp_i1");
    check_throws([&] { params::value(values, "rp_v2"); }, "rp_v2", "missing value");
}

void test_values_garbled()
{
    check_throws([] { params::load_values(cases + "params_meas_garbled.txt"); }, "line 3", "garbled value");
    check_throws([] { params::load_values(cases + "nonexistent.txt"); }, "cannot open", "missing file");
    std::istringstream twice("a = 1\na = 2\n");
    check_throws([&] { params::read_values(twice, "values"); }, "twice", "repeated value");
    std::istringstream empty("\n# nothing\n");
    check_throws([&] { params::read_values(empty, "values"); }, "no values", "empty values");
}

// Integrals

void test_integral()
{
    const std::vector<double> time{0, 1, 3, 4};
    const std::vector<double> value{0, 2, 6, 8};
    check_near(params::integral(time, value, 0, 4), 16, 1e-12, "ramp integral");
    check_near(params::integral(time, value, 0.5, 2), 3.75, 1e-12, "interpolated ends");
    check_near(params::average(time, value, 1, 3), 4, 1e-12, "average");
    check_throws([&] { params::integral(time, value, -1, 2); }, "outside", "window before the data");
    check_throws([&] { params::integral(time, {0, 1}, 0, 1); }, "length", "short column");
}

// PFD and pumps

void test_pfd_late_feedback()
{
    const meas::Waveform wave = pfd_wave(50 * ps, 100e-6, 2 * fc, 150 * ps, 6);
    const params::PfdFigures run = params::pfd_figures(wave, params::PfdColumns{}, 0.9, 20 * ns, 15 * ns);
    check(run.cycles == 4, "four whole cycles after 15 ns, got " + std::to_string(run.cycles));
    check_near(run.phase, 50 * ps, 0.01 * ps, "phase");
    check_near(run.charge_p, 7 * fc, 0.01 * fc, "charge into vp");
    check_near(run.charge_i, 0.45 * fc, 0.01 * fc, "charge into vi");
    check_near(run.overlap, 150 * ps, 0.01 * ps, "overlap");
    check_near(run.charge_p_spread, 0, 0.001 * fc, "spread");
}

void test_pfd_early_feedback()
{
    const meas::Waveform wave = pfd_wave(-50 * ps, 100e-6, 2 * fc, 150 * ps, 6);
    const params::PfdFigures run = params::pfd_figures(wave, params::PfdColumns{}, 0.9, 20 * ns, 15 * ns);
    check_near(run.phase, -50 * ps, 0.01 * ps, "phase");
    check_near(run.charge_p, -3 * fc, 0.01 * fc, "charge into vp");
    check_near(run.overlap, 150 * ps, 0.01 * ps, "overlap");
}

void test_pfd_missing_pulse()
{
    meas::Waveform wave = pfd_wave(50 * ps, 100e-6, 2 * fc, 150 * ps, 6);
    std::fill(wave.columns[4].begin(), wave.columns[4].end(), 0.0);
    check_throws([&] { params::pfd_figures(wave, params::PfdColumns{}, 0.9, 20 * ns, 15 * ns); }, "dn rising",
                 "dn never pulses");
    check_throws([&] { params::pfd_figures(pfd_wave(0, 1e-4, 0, 150 * ps, 6), params::PfdColumns{}, 0.9, 20 * ns,
                                            95 * ns); },
                 "at least two", "too few cycles");
    params::PfdColumns columns;
    columns.current_i = "i(vforce_x)";
    check_throws([&] { params::pfd_figures(wave, columns, 0.9, 20 * ns, 15 * ns); }, "i(vforce_x)",
                 "missing column");
}

void test_zero_phase()
{
    check_near(params::at_zero_phase(-10 * ps, 1 * fc, 10 * ps, 3 * fc), 2 * fc, 1e-6 * fc, "between the runs");
    check_near(params::at_zero_phase(10 * ps, 3 * fc, -10 * ps, 1 * fc), 2 * fc, 1e-6 * fc, "runs swapped");
    check_near(params::at_zero_phase(20 * ps, 5 * fc, 10 * ps, 4 * fc), 3 * fc, 1e-6 * fc, "extrapolated");
    check_throws([] { params::at_zero_phase(1 * ps, 1 * fc, 1 * ps, 2 * fc); }, "same phase", "equal phases");
}

// Capacitance from a step

void test_step_capacitance()
{
    // running charge C v(t) plus a periodic part of zero mean, as the varactors draw it
    const double capacitance = 0.3e-12;
    const double period = 1 * ns;
    std::vector<double> time, clock, voltage, charge, current;
    for (double t = 0; t <= 20 * ns; t += 1 * ps) {
        const double step = std::clamp((t - 10 * ns) / (0.2 * ns), 0.0, 1.0);
        time.push_back(t);
        clock.push_back(0.9 + 0.9 * std::sin(2 * pi * t / period));
        voltage.push_back(0.875 + 0.05 * step + 0.002 * std::sin(4 * pi * t / period));
        charge.push_back(capacitance * voltage.back() + 40e-15 * std::cos(2 * pi * t / period));
    }
    for (std::size_t k = 0; k < time.size(); ++k) {
        const std::size_t a = k == 0 ? 0 : k - 1;
        const std::size_t b = k + 1 == time.size() ? k : k + 1;
        current.push_back((charge[b] - charge[a]) / (time[b] - time[a]));
    }
    const params::StepFigures figures =
        params::step_capacitance(time, clock, voltage, current, 0.9, 10 * ns, 11.2 * ns, 2);
    check_near(figures.step, 0.05, 1e-6, "step");
    check_near(figures.capacitance, capacitance, 0.001 * capacitance, "capacitance");

    std::vector<double> reversed = current;
    for (double& i : reversed)
        i = -i;
    check_throws([&] { params::step_capacitance(time, clock, voltage, reversed, 0.9, 10 * ns, 11.2 * ns, 2); },
                 "wrong sign", "current of the wrong sign");
    check_throws([&] { params::step_capacitance(time, clock, voltage, current, 0.9, 1.5 * ns, 11.2 * ns, 2); },
                 "fewer than 2 clock periods before", "no periods before the step");
    check_throws([&] { params::step_capacitance(time, clock, voltage, current, 0.9, 10 * ns, 19.5 * ns, 2); },
                 "fewer than 2 clock periods after", "no periods after the step");
    const std::vector<double> flat(time.size(), 0.9);
    check_throws([&] { params::step_capacitance(time, clock, flat, current, 0.9, 10 * ns, 11.2 * ns, 2); },
                 "less than 0.1 mV", "no step");
}

// Passives

void test_passives()
{
    const double f = 1e6;
    check_near(params::capacitance_from_admittance(f, 4e-12, 2 * pi * f * 7.2e-12), 7.2e-12, 1e-18, "Ci");
    check_throws([&] { params::capacitance_from_admittance(f, 0, -1e-5); }, "not capacitive", "inductive");
    check_throws([&] { params::capacitance_from_admittance(0, 0, 1e-5); }, "frequency", "zero frequency");
    check_near(params::resistance_from_points(-0.2, -6.6667e-6, 0.2, 6.6667e-6), 29999.85, 0.01, "Rp");
    check_near(params::resistance_from_points(0.2, 6.6667e-6, -0.2, -6.6667e-6), 29999.85, 0.01, "Rp swapped");
    check_throws([] { params::resistance_from_points(-0.2, 1e-6, 0.2, 1e-6); }, "same current", "open");
    check_throws([] { params::resistance_from_points(-0.2, 1e-6, 0.2, -1e-6); }, "not positive", "negative");
}

// Ring windows

void test_window_frequencies()
{
    // 800 MHz with alternate periods 5% apart, as div2 loads the tap
    std::vector<double> rises;
    double t = 1 * ns;
    for (int k = 0; t < 40 * ns; ++k) {
        rises.push_back(t);
        t += (k % 2 == 0 ? 1.025 : 0.975) * 1.25 * ns;
    }
    std::vector<double> time, clock;
    for (double s = 0; s <= 40 * ns; s += 2 * ps) {
        time.push_back(s);
        double phase = 0;
        for (std::size_t k = 0; k + 1 < rises.size(); ++k)
            if (s >= rises[k] && s < rises[k + 1])
                phase = (s - rises[k]) / (rises[k + 1] - rises[k]);
        clock.push_back(0.9 - 0.9 * std::cos(2 * pi * phase));
    }
    std::vector<params::Window> windows(4);
    windows[0] = {{0.35, 0.9}, 2 * ns, 8 * ns};
    windows[1] = {{0.5, 0.9}, 10.2 * ns, 15.3 * ns};
    windows[2] = {{0.6, 0.9}, 20 * ns, 22.7 * ns};
    windows[3] = {{0.7, 0.9}, 20.5 * ns, 23.3 * ns};
    const std::vector<double> f = params::window_frequencies(time, clock, 0.9, windows, 2);
    check_near(f[0], 800e6, 0.01e6, "window of four periods");
    check_near(f[1], 800e6, 0.01e6, "window of odd edges");
    check_near(f[2], 800e6, 0.01e6, "window of two periods");
    check_near(f[3], 800e6, 0.01e6, "window of two periods between falling edges");
    windows[2].stop = 21.5 * ns;
    check_throws([&] { params::window_frequencies(time, clock, 0.9, windows, 2); }, "at least 3", "short window");
    windows[2].stop = 45 * ns;
    check_throws([&] { params::window_frequencies(time, clock, 0.9, windows, 2); }, "outside", "past the data");
}

void test_schedule()
{
    const std::vector<params::Window> windows = params::load_schedule(cases + "params_meas_schedule.txt", 2);
    check(windows.size() == 3, "three windows");
    check_near(windows[1].levels[0], 0.533333333, 0, "vi of the second window");
    check_near(windows[2].stop, 18e-9, 0, "last stop");
    check_throws([] { params::load_schedule(cases + "params_meas_schedule.txt", 1); }, "fields", "wrong levels");
    std::istringstream empty("# none\n");
    check_throws([&] { params::read_schedule(empty, "schedule", 2); }, "no windows", "empty schedule");
    std::istringstream backwards("0.35 0.9 2e-9 1e-9\n");
    check_throws([&] { params::read_schedule(backwards, "schedule", 2); }, "empty", "window backwards");
}

void test_ring_rows()
{
    const std::vector<params::RingRow> rows = params::load_ring_rows(cases + "params_meas_rows.txt");
    check(rows.size() == 6, "six rows");
    check(rows[3].band == 3, "band of the fourth row");
    check_near(rows[3].frequency, 600e6, 0, "frequency of the fourth row");
    std::istringstream wrong("ring 16 0.9 0.9 1e9\n");
    check_throws([&] { params::read_ring_rows(wrong, "rows"); }, "band", "band 16");
    std::istringstream other("cp 1e-12\n");
    check_throws([&] { params::read_ring_rows(other, "rows"); }, "expected", "not a ring row");
}

void test_fill_bands()
{
    // bands 3 and 0 in that order: periods 1.6 and 1.0 ns at vmid, 1.3 and 0.7 ns higher up
    std::istringstream input("ring 3 0.9 0.9 625e6\nring 3 1.4 0.9 769.230769230769e6\n"
                             "ring 0 1.4 0.9 1.42857142857143e9\nring 0 0.9 0.9 1e9\n");
    std::vector<int> filled;
    const std::vector<params::RingRow> rows = params::fill_bands(params::read_ring_rows(input, "rows"), filled);
    check(filled == std::vector<int>({1, 2}), "bands 1 and 2 filled");
    check(rows.size() == 8, "two rows for each of four bands");
    check(rows[0].band == 0 && rows[7].band == 3, "rows in band order");
    // linear in period: band 1 at 1.2 ns and band 2 at 1.4 ns at vmid (linear in
    // frequency would give 875 and 750 MHz)
    const auto at = [&](int band, double vi) {
        for (const params::RingRow& row : rows)
            if (row.band == band && std::fabs(row.vi - vi) < 1e-9)
                return row.frequency;
        return 0.0;
    };
    check_near(at(1, 0.9), 1 / 1.2e-9, 1e3, "band 1 at vmid, a third of the way from band 0");
    check_near(at(2, 0.9), 1 / 1.4e-9, 1e3, "band 2 at vmid, two thirds of the way");
    check_near(at(1, 1.4), 1 / 0.9e-9, 1e3, "band 1 at the top of vi");
    check_near(at(3, 0.9), 625e6, 0, "a measured row is kept as it is");

    std::istringstream none("ring 2 0.9 0.9 1e9\nring 4 0.9 0.9 8e8\nring 4 1.4 0.9 9e8\n");
    check_throws([&] { params::fill_bands(params::read_ring_rows(none, "rows"), filled); }, "grids",
                 "neighbours with different grids");
    std::istringstream apart("ring 2 0.9 0.9 1e9\nring 2 1.4 0.9 1.1e9\nring 4 0.9 0.9 8e8\nring 4 1.3 0.9 9e8\n");
    check_throws([&] { params::fill_bands(params::read_ring_rows(apart, "rows"), filled); }, "no row",
                 "a point the upper band lacks");
    std::istringstream twice("ring 2 0.9 0.9 1e9\nring 2 0.9 0.9 1.1e9\n");
    check_throws([&] { params::fill_bands(params::read_ring_rows(twice, "rows"), filled); }, "two rows",
                 "a point measured twice");
    check_throws([&] { params::fill_bands({}, filled); }, "no ring rows", "nothing to fill");
}

void test_ring_grid()
{
    const std::vector<std::vector<double>> grid = params::ring_grid(1.8);
    check(grid.size() == 21, "21 points");
    check_near(grid.front()[0], 0.35, 1e-12, "lowest vi");
    check_near(grid[3][0], 0.9, 1e-12, "vmid on the grid");
    check_near(grid[6][0], 1.4, 1e-12, "highest vi");
    check_near(grid[7][1], 0.7, 1e-12, "vp below vmid");
    check_near(grid[20][1], 1.1, 1e-12, "vp above vmid");
    check_throws([] { params::ring_grid(0.7); }, "vmid", "supply too low");
}

void test_estimate_periods()
{
    const std::vector<std::vector<double>> grid = params::ring_grid(1.8);
    const params::PeriodEstimate pilot = params::estimate_periods({}, 15, grid);
    check(pilot.slow > 5 * ns && pilot.fast < 0.5 * ns, "pilot bounds cover the slowest and fastest ring");

    const std::vector<params::RingRow> rows = params::load_ring_rows(cases + "params_meas_rows.txt");
    const params::PeriodEstimate own = params::estimate_periods(rows, 2, grid);
    check_near(own.points[3], 1 / 800e6, 1e-15, "measured point of the band");
    check_near(own.points[1], 1 / 700e6, 1e-15, "unmeasured point near the slow end takes the band's slowest");
    const double share = (0.9 + 2 * (1.4 - 0.9) / 3 - 0.35) / (1.4 - 0.35);
    check_near(own.points[5], 1.1 * (1 / 700e6 + share * (1 / 880e6 - 1 / 700e6)), 1e-15,
               "unmeasured point on the line in vi");
    check_near(own.fast, 1 / 880e6, 1e-15, "fastest of the band");

    // the slowest points of bands 2 and 3 give a growth of 700/600 per band, with 5% margin
    const double growth = 700.0 / 600.0;
    const params::PeriodEstimate up = params::estimate_periods(rows, 4, grid);
    check_near(up.points[3], (1 / 690e6) * growth * 1.05, 1e-15, "one band up");
    check_near(up.fast, 1 / 760e6, 1e-15, "fast bound one band up");
    const params::PeriodEstimate down = params::estimate_periods(rows, 0, grid);
    check_near(down.points[3], (1 / 800e6) / std::pow(growth / 1.05, 2), 1e-15, "two bands down");
    check_near(down.fast, (1 / 880e6) / std::pow(growth * 1.05, 2), 1e-15, "fast bound two bands down");

    std::vector<params::RingRow> one(rows.begin(), rows.begin() + 3);
    const params::PeriodEstimate single = params::estimate_periods(one, 3, grid);
    check_near(single.points[3], 1.25 / 800e6, 1e-15, "growth of 1.25 with one band known");
}

void test_plan()
{
    const std::vector<std::vector<double>> points{{0.35, 0.9}, {0.9, 0.9}};
    params::PeriodEstimate periods;
    periods.points = {2 * ns, 1 * ns};
    periods.slow = 2 * ns;
    periods.fast = 0.8 * ns;
    const params::Plan plan = params::plan_windows(points, periods, 3.1);
    check_near(plan.windows[0].start, 1 * ns + 4 * ns + 0.8 * ns, 1e-18, "first window after start-up and settling");
    check_near(plan.windows[0].stop - plan.windows[0].start, 6.2 * ns, 1e-18, "first window length");
    check_near(plan.windows[1].start, plan.windows[0].stop + 0.8 * ns, 1e-18, "second window after settling");
    check_near(plan.windows[1].stop - plan.windows[1].start, 3.1 * ns, 1e-18, "second window length");
    check_near(plan.max_step, 16 * ps, 1e-18, "50 steps a period of the fastest point");
    check(plan.stop > plan.windows[1].stop, "stop after the last window");
    periods.points.pop_back();
    check_throws([&] { params::plan_windows(points, periods, 3.1); }, "periods for", "estimate too short");
}

void test_nearest_band()
{
    const std::vector<params::RingRow> rows = params::load_ring_rows(cases + "params_meas_rows.txt");
    check(params::nearest_band(rows, 0.9, 800e6) == 2, "800 MHz lies in band 2");
    check(params::nearest_band(rows, 0.9, 700e6) == 3, "700 MHz lies in band 3");
    check(params::nearest_band(rows, 0.9, 750e6) == 2, "750 MHz lies nearer band 2");
    check(params::nearest_band(rows, 0.9, 700e6) == params::nearest_band({rows.rbegin(), rows.rend()}, 0.9, 700e6),
          "row order does not matter");
    check_throws([&] { params::nearest_band(rows, 0.855, 800e6); }, "no ring row", "vmid off the grid");
    std::vector<params::RingRow> twice = rows;
    twice.push_back(rows[1]);
    check_throws([&] { params::nearest_band(twice, 0.9, 800e6); }, "two points", "repeated point");
}

void test_unit_shares()
{
    const std::vector<double> shares = params::unit_shares({800e6, 790e6, 760e6, 700e6});
    check_near(shares[0], 0, 1e-12, "unit off");
    check_near(shares[1], 0.1, 1e-12, "first step");
    check_near(shares[2], 0.4, 1e-12, "second step");
    check_near(shares[3], 1, 1e-12, "unit on");
    check_throws([] { params::unit_shares({700e6, 760e6, 800e6}); }, "did not lower", "curve the wrong way");
    check_throws([] { params::unit_shares({700e6}); }, "two points", "single point");
}

// Chain delay

void test_chain_delay()
{
    std::vector<double> ck, ck2, fb;
    for (int k = 0; k < 64; ++k)
        ck.push_back(1 * ns + 1.25 * ns * k);
    for (std::size_t k = 0; k < ck.size(); k += 2)
        ck2.push_back(ck[k] + 150 * ps);
    for (std::size_t k = 1; k < ck2.size(); k += 8)
        fb.push_back(ck2[k] + 320 * ps);
    const params::ChainFigures chain = params::chain_delay({ck, ck2, fb}, 0);
    check_near(chain.stage_delays[0], 150 * ps, 1e-16, "ck to ck2");
    check_near(chain.stage_delays[1], 320 * ps, 1e-16, "ck2 to fb");
    check_near(chain.total, 470 * ps, 1e-16, "ck to fb");
    check(chain.edges == fb.size(), "every fb edge used");

    std::vector<double> late = fb;
    for (double& t : late)
        t += 1.8 * ns;
    check_throws([&] { params::chain_delay({ck, ck2, late}, 0); }, "ambiguous", "delay near a period");
    check_throws([&] { params::chain_delay({ck}, 0); }, "two stages", "one stage");
    check_throws([&] { params::chain_delay({ck, ck2, fb}, 100 * ns); }, "no complete", "window after the data");
}

// Lock window

void test_lock_window()
{
    std::vector<params::WindowSample> samples;
    for (double phase : {0.3, 0.6, 0.9, 1.2, 1.5})
        samples.push_back({phase * ns, phase > 1.0, false});
    for (double phase : {0.3, 0.6, 0.9, 1.2, 1.5})
        samples.push_back({-phase * ns, false, phase > 0.8});
    const params::LockWindow window = params::lock_window(samples);
    check_near(window.early, 1.05 * ns, 1e-16, "early edge");
    check_near(window.late, 0.75 * ns, 1e-16, "late edge");
    check_near(window.width, 0.9 * ns, 1e-16, "tw");

    std::vector<params::WindowSample> reversed(samples.rbegin(), samples.rend());
    check_near(params::lock_window(reversed).width, 0.9 * ns, 1e-16, "tw from the samples in reverse");

    const std::vector<double> finer = params::refine_window(window, 4);
    check(finer.size() == 8, "four points a side");
    check_near(finer[0], 0.9 * ns, 1e-16, "early side starts at its last clear phase");
    check_near(finer[6], 1.2 * ns, 1e-16, "early side ends at its first set phase");
    check_near(finer[7], -0.9 * ns, 1e-16, "late side ends at its first set phase");

    std::vector<params::WindowSample> bad = samples;
    bad.push_back({1.8 * ns, false, false});
    check_throws([&] { params::lock_window(bad); }, "not monotonic", "early clears again");
    bad = samples;
    bad.push_back({-1.8 * ns, true, false});
    check_throws([&] { params::lock_window(bad); }, "early set with the feedback edge", "early on the late side");
    std::vector<params::WindowSample> narrow(samples.begin(), samples.begin() + 3);
    narrow.insert(narrow.end(), samples.begin() + 5, samples.end());
    check_throws([&] { params::lock_window(narrow); }, "early edge", "sweep short of the early edge");
}

// flags read a fixed time after their own reference edge, before the next
// cycle's early divided-clock edge can move late
void test_window_samples()
{
    const std::vector<double> offsets{0.0, 1.2 * ns, -1.9 * ns, 0.4 * ns};
    const double vdd = 1.8;
    const double tw = 1 * ns;
    std::vector<std::pair<double, double>> ref, fb, early, late;
    for (std::size_t k = 0; k < offsets.size(); ++k) {
        const double r = 5 * ns + 20 * ns * k;
        const double f = r + offsets[k];
        ref.push_back({r, r + 10 * ns});
        fb.push_back({f, f + 10 * ns});
        if (offsets[k] > tw)
            early.push_back({r + tw + 0.2 * ns, r + 19 * ns});
        if (-offsets[k] > tw)
            late.push_back({f + tw + 0.2 * ns, f + 20 * ns});
    }
    std::vector<std::vector<double>> columns(5);
    for (double t = 0; t <= 90 * ns; t += 5 * ps) {
        columns[0].push_back(t);
        columns[1].push_back(level(ref, t, vdd));
        columns[2].push_back(level(fb, t, vdd));
        columns[3].push_back(level(early, t, vdd));
        columns[4].push_back(level(late, t, vdd));
    }
    const meas::Waveform wave = waveform({"time", "v(refo)", "v(fb)", "v(early)", "v(late)"}, columns);
    const std::vector<params::WindowSample> samples =
        params::window_samples(wave, "v(refo)", "v(fb)", "v(early)", "v(late)", 0.9, 0, 8 * ns);
    check(samples.size() == 4, "four cycles");
    check_near(samples[1].phase, 1.2 * ns, 0.01 * ps, "phase of the late cycle");
    check(samples[1].early && !samples[1].late, "1.2 ns late sets early alone");
    check(!samples[2].early && samples[2].late, "1.9 ns early sets late alone");
    check(!samples[3].early && !samples[3].late, "0.4 ns sets neither");
    check_throws([&] { params::window_samples(wave, "v(refo)", "v(fb)", "v(early)", "v(late)", 0.9, 0, 25 * ns); },
                 "within the reference period", "read after the next edge");
}

// Ramp

void test_ramp_time()
{
    std::vector<double> time, rising, falling;
    for (double t = 0; t <= 20e-3; t += 0.01e-3) {
        const double share = std::clamp((t - 1e-3) / 10e-3, 0.0, 1.0);
        time.push_back(t);
        rising.push_back(1.8 * share);
        falling.push_back(1.8 * (1 - share));
    }
    check_near(params::ramp_time(time, rising, 0, 1.8, 0.5e-3), 10e-3, 1e-9, "rising ramp");
    check_near(params::ramp_time(time, falling, 0, 1.8, 0.5e-3), 10e-3, 1e-9, "falling ramp");
    const std::vector<double> stuck(time.size(), 0.2);
    check_throws([&] { params::ramp_time(time, stuck, 0, 1.8, 0.5e-3); }, "never crosses", "no ramp");
}

// bank_driver run with dir high from the start, s of the line up at 10 us, s cleared at 22.001 ms,
// dir low at preset_from and s up again at 23 ms. The line, the bus and at_rail are piecewise linear
// with every corner on the time grid, and at_rail's edges last 10 ps.
struct RampRun {
    double up = 8e-3;
    double down = 12e-3;
    double dead_up = 3e-3;
    double dead_down = 4e-3;
    double flag_up = 12.5e-3;
    double flag_down = 17e-3;
    double preset = 0.3e-3;
    double preset_from = 22.5e-3;
    double down_switch = 0;  // a down move switched in this time instead
    bool bus_high_at_start = false;
    bool flag_stuck_low = false;
};

constexpr double ramp_vdd = 1.8;
constexpr double up_from = 10e-6;
constexpr double clear_at = 22.001e-3;
constexpr double down_from = 23e-3;

meas::Waveform ramp_wave(const RampRun& run)
{
    const double vdd = ramp_vdd;
    const double up_start = up_from + run.dead_up;
    const double down_start = down_from + run.dead_down;
    const double down_length = run.down_switch > 0 ? run.down_switch : run.down;
    const double speed = vdd / run.preset;

    const auto line = [&](double t) {
        return vdd * (std::clamp((t - up_start) / run.up, 0.0, 1.0) -
                      std::clamp((t - down_start) / down_length, 0.0, 1.0));
    };

    // The bus follows the line under s and heads for dir's starting rail without it
    const double back_at = clear_at + std::min(run.preset, run.preset_from - clear_at);
    const double low_reached = run.preset_from - clear_at >= run.preset ? run.preset_from : back_at;
    const double high_again = low_reached + (vdd - std::max(0.0, vdd - speed * (back_at - clear_at))) / speed;
    const auto bus = [&](double t) {
        if (run.bus_high_at_start && t < clear_at)
            return vdd;
        if (t < clear_at || t >= down_from)
            return line(t);
        if (t < back_at)
            return vdd - speed * (t - clear_at);
        const double lowest = vdd - speed * (back_at - clear_at);
        if (t < low_reached)
            return lowest;
        return std::min(vdd, lowest + speed * (t - low_reached));
    };

    // at_rail low while the bus is off its rails, and from each move's start until its flag time
    std::vector<std::pair<double, double>> low{{up_start, up_from + run.flag_up},
                                               {clear_at, low_reached > back_at ? back_at : high_again},
                                               {down_start, down_from + run.flag_down}};
    if (low_reached > back_at)
        low.push_back({run.preset_from, high_again});
    if (run.flag_stuck_low)
        low[0].second = 40e-3;

    std::vector<double> grid;
    for (double t = 0; t <= 60e-3; t += 10e-6)
        grid.push_back(t);
    for (const auto& [fall, rise] : low)
        for (double edge : {fall, rise})
            for (double offset : {-5 * ps, 5 * ps})
                grid.push_back(edge + offset);
    for (double corner : {up_start, up_start + run.up, down_start, down_start + down_length, back_at, low_reached,
                          high_again, clear_at, down_from})
        grid.push_back(corner);
    std::sort(grid.begin(), grid.end());
    grid.erase(std::unique(grid.begin(), grid.end(), [](double a, double b) { return b - a < 1 * ps; }), grid.end());

    std::vector<double> line_value, flag_value, bus_value;
    for (double t : grid) {
        line_value.push_back(line(t));
        bus_value.push_back(bus(t));
        flag_value.push_back(vdd - level(low, t, vdd));
    }
    return waveform({"time", "v(g3)", "v(at_rail)", "v(xbank.bus)"}, {grid, line_value, flag_value, bus_value});
}

params::RampFigures measure_ramp(const meas::Waveform& wave, double preset_from, double first = up_from,
                                 double second = down_from)
{
    return params::slewed_ramp(wave, "v(g3)", "v(at_rail)", "v(xbank.bus)", ramp_vdd, first, second, preset_from);
}

void test_slewed_ramp()
{
    // up over 8 ms after 3 ms, down over 12 ms after 4 ms, so a swap of the moves shows
    const RampRun run;
    const params::RampFigures ramp = measure_ramp(ramp_wave(run), run.preset_from);
    check_near(ramp.up, 8e-3, 1e-9, "up move");
    check_near(ramp.down, 12e-3, 1e-9, "down move");
    check_near(ramp.mean, 10e-3, 1e-9, "ramp");
    check_near(ramp.delay_up, 3e-3, 1e-9, "dead time up");
    check_near(ramp.delay_down, 4e-3, 1e-9, "dead time down");
    check_near(ramp.delay, 3.5e-3, 1e-9, "ramp_delay");
    check_near(ramp.flag_up, 12.5e-3, 1e-9, "flag up");
    check_near(ramp.flag_down, 17e-3, 1e-9, "flag down");
    check_near(ramp.flag, 14.75e-3, 1e-9, "ramp_flag");
    check_near(ramp.preset, 0.3e-3, 1e-9, "ramp_preset");

    // moves twice as fast and a preset twice as slow
    RampRun fast = run;
    fast.up = 4e-3;
    fast.down = 6e-3;
    fast.preset = 0.4e-3;
    const params::RampFigures quick = measure_ramp(ramp_wave(fast), fast.preset_from);
    check_near(quick.mean, 5e-3, 1e-9, "ramp at twice the speed");
    check_near(quick.delay, 3.5e-3, 1e-9, "dead time unchanged");
    check_near(quick.preset, 0.4e-3, 1e-9, "slower preset");
}

void test_slewed_ramp_partial_preset()
{
    // dir falls 0.1 ms after s clears, while the bus is still on its way back to VSS, so at_rail is
    // already low and the preset reads the bus's return from 1.2 V
    RampRun run;
    run.preset_from = 22.1e-3;
    const params::RampFigures ramp = measure_ramp(ramp_wave(run), run.preset_from);
    check_near(ramp.preset, 0.099e-3, 1e-9, "preset from a bus part of the way back");
    check_near(ramp.flag_down, 17e-3, 1e-9, "down move unchanged");
}

void test_slewed_ramp_errors()
{
    const RampRun run;
    const meas::Waveform wave = ramp_wave(run);
    check_throws([&] { measure_ramp(wave, run.preset_from, down_from, up_from); }, "raise s for the up move",
                 "moves swapped");
    check_throws([&] { measure_ramp(wave, run.preset_from, up_from, 46e-3); }, "the line sits at",
                 "down move taken after the line came down");

    RampRun high = run;
    high.bus_high_at_start = true;
    check_throws([&] { measure_ramp(ramp_wave(high), high.preset_from); }, "not at its starting rail",
                 "bus left at VDD");

    RampRun switched = run;
    switched.down_switch = 20 * ns;
    check_throws([&] { measure_ramp(ramp_wave(switched), switched.preset_from); }, "switched",
                 "down move switched");

    RampRun stuck = run;
    stuck.flag_stuck_low = true;
    check_throws([&] { measure_ramp(ramp_wave(stuck), stuck.preset_from); }, "never rises again",
                 "at_rail low to the preset");

    // with dir already low the bus rests at VDD, so at_rail has nothing to fall for
    check_throws([&] { measure_ramp(wave, 22.9e-3); }, "never falls", "preset after the bus is back");

    std::vector<double> time, flat;
    for (double t = 0; t <= 60e-3; t += 10e-6) {
        time.push_back(t);
        flat.push_back(0);
    }
    const meas::Waveform stillborn = waveform({"time", "v(g3)", "v(at_rail)", "v(xbank.bus)"},
                                              {time, flat, std::vector<double>(time.size(), ramp_vdd), flat});
    check_throws([&] { measure_ramp(stillborn, run.preset_from); }, "never crosses", "line that never moves");

    const meas::Waveform no_bus = waveform({"time", "v(g3)", "v(at_rail)"}, {wave.columns[0], wave.columns[1],
                                                                             wave.columns[2]});
    check_throws([&] { measure_ramp(no_bus, run.preset_from); }, "no column 'v(xbank.bus)'", "bus column missing");
    std::istringstream garbled("time v(g3) v(at_rail) v(xbank.bus)\n0 0 1.8 0\n1e-5 0 1,8 0\n");
    check_throws([&] { meas::read_waveform(garbled, "ramp.txt"); }, "'1,8' is not a number", "garbled run");
}

// Thresholds from a ladder of levels

void test_threshold_ladder()
{
    const std::vector<double> levels{1.20, 1.05, 1.10, 1.15, 1.25};
    check_near(params::threshold_from_ladder(levels, {true, false, false, true, true}, true), 1.125, 1e-12,
               "hi sets above");
    check_near(params::threshold_from_ladder(levels, {false, true, true, false, false}, false), 1.125, 1e-12,
               "lo sets below");
    check_throws([&] { params::threshold_from_ladder(levels, {false, true, true, false, false}, true); },
                 "wrong way", "hi set below");
    check_throws([&] { params::threshold_from_ladder(levels, {true, false, true, false, true}, true); },
                 "changes", "flag not monotonic");
    check_throws([&] { params::threshold_from_ladder(levels, {true, true, true, true, true}, true); },
                 "does not change", "ladder misses the threshold");

    // a finer run inside the bracket, repeating one level of the coarse run
    std::vector<double> merged = levels;
    std::vector<bool> flags{true, false, false, true, true};
    for (double level : {1.10, 1.11, 1.12, 1.13, 1.14}) {
        merged.push_back(level);
        flags.push_back(level > 1.125);
    }
    check_near(params::threshold_from_ladder(merged, flags, true), 1.125, 1e-12, "merged runs");
    flags.back() = false;
    check_throws([&] { params::threshold_from_ladder(merged, flags, true); }, "changes", "finer run contradicts");
    flags.back() = true;
    flags[5] = true;
    check_throws([&] { params::threshold_from_ladder(merged, flags, true); }, "disagree", "runs disagree at 1.10 V");
}

// Parameter file

std::string pump_table(const std::string& key, int first, int count)
{
    std::string text;
    for (int code = first; code < first + count; ++code)
        text += key + " " + std::to_string(code) + " " + std::to_string(code * 1.5e-5) + "\n";
    return text;
}

params::CheckSummary check_text(const std::string& text)
{
    std::istringstream input(text);
    return params::check_parameters(input, "params");
}

void test_check_parameters()
{
    const std::string good = "# parameters\ncorner tt\nvdd 1.8\ntemp 27\nfref 50e6\nrp 3e4 # ohm\n"
                             "ring 2 0.9 0.9 8e8\nring 2 0.9 1.1 8.1e8\nring_slow 2 0.9 0.9 7e8\nqsw_i 8 -2.7e-16\n" +
                             pump_table("ip_up", 0, 32) + "ip_dn 0 -1e-12\n" + pump_table("ip_dn", 1, 31);
    const params::CheckSummary summary = check_text(good);
    check(summary.records == 73, "73 records, got " + std::to_string(summary.records));
    check(summary.ring_points == 3, "three ring points");

    check_throws([] { check_text("cq 1e-12\n"); }, "unknown record", "misspelt key");
    check_throws([] { check_text("rp 3e4 1\n"); }, "takes 1 fields", "extra field");
    check_throws([] { check_text("rp 3e4\nrp 3.1e4\n"); }, "second 'rp'", "repeated scalar");
    check_throws([] { check_text("ring 2 0.9 0.9 8e8\nring 2 0.9 0.9 8.2e8\n"); }, "second 'ring 2 0.9 0.9'",
                 "repeated ring point");
    check_throws([] { check_text("ring 16 0.9 0.9 8e8\n"); }, "band", "band 16");
    check_throws([] { check_text("qsw_p 32 1e-15\n"); }, "code", "code 32");
    check_throws([] { check_text("cp -1e-13\n"); }, "positive", "negative capacitance");
    check_throws([] { check_text("rp 3e4x\n"); }, "not a number", "garbled number");
    check_throws([] { check_text(pump_table("ii_up", 0, 31)); }, "31 codes", "short pump table");
    check_throws([] { check_text("ip_up 5 -1e-5\n"); }, "must be positive", "negative pump current");
    check_throws([] { check_text("# nothing\n"); }, "no records", "empty file");
}

void test_check_parameter_files()
{
    std::ifstream missing(cases + "params_meas_pumps_short.txt");
    check(static_cast<bool>(missing), "case file present");
    check_throws([&] { params::check_parameters(missing, "params_meas_pumps_short.txt"); }, "31 codes",
                 "pump table missing a code");
}

}  // namespace

int main()
{
    const std::vector<std::pair<const char*, void (*)()>> tests{
        {"values", test_values},
        {"values_garbled", test_values_garbled},
        {"integral", test_integral},
        {"pfd_late_feedback", test_pfd_late_feedback},
        {"pfd_early_feedback", test_pfd_early_feedback},
        {"pfd_missing_pulse", test_pfd_missing_pulse},
        {"zero_phase", test_zero_phase},
        {"step_capacitance", test_step_capacitance},
        {"passives", test_passives},
        {"window_frequencies", test_window_frequencies},
        {"schedule", test_schedule},
        {"ring_rows", test_ring_rows},
        {"fill_bands", test_fill_bands},
        {"ring_grid", test_ring_grid},
        {"estimate_periods", test_estimate_periods},
        {"plan", test_plan},
        {"nearest_band", test_nearest_band},
        {"unit_shares", test_unit_shares},
        {"chain_delay", test_chain_delay},
        {"lock_window", test_lock_window},
        {"window_samples", test_window_samples},
        {"ramp_time", test_ramp_time},
        {"slewed_ramp", test_slewed_ramp},
        {"slewed_ramp_partial_preset", test_slewed_ramp_partial_preset},
        {"slewed_ramp_errors", test_slewed_ramp_errors},
        {"threshold_ladder", test_threshold_ladder},
        {"check_parameters", test_check_parameters},
        {"check_parameter_files", test_check_parameter_files},
    };
    return checks::run(tests);
}

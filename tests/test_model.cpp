// Known-answer tests of the loop model
#include "checks.hpp"
#include "../model/analyses.hpp"
#include "../model/blocks.hpp"
#include "../model/jitter.hpp"
#include "../model/loop.hpp"
#include "../model/params.hpp"
#include "../model/response.hpp"

#include <cmath>
#include <complex>
#include <cstdio>
#include <functional>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

namespace {

using namespace model;

constexpr double ns = 1e-9;
constexpr double ps = 1e-12;
constexpr double fF = 1e-15;
const std::string cases = "tests/cases/";

using checks::check;
using checks::check_near;

void check_throws(const std::function<void()>& body, const std::string& fragment, const std::string& what)
{
    checks::check_throws<Error>(body, fragment, what);
}

Params parse(const std::string& text)
{
    std::istringstream input(text);
    return read_params(input, "params");
}

// Band 2 only, f = 800 MHz + 200 MHz/V (vi - 0.9) + 40 MHz/V (vp - 0.9), so
// that every answer below can be worked out by hand
std::string small_params(double leakage = 0)
{
    std::ostringstream text;
    text << "vdd 1.8\nfref 50e6\nvmid 0.9\nzmid 1000\nrp 30e3\ncp 0.3e-12\ncvp 0.1e-12\n"
            "ci 7e-12\ncvi 1e-12\nt_reset 150e-12\ndiv_delay 1e-9\n"
            "ip_up 8 100e-6\nip_dn 8 80e-6\nii_up 8 5e-6\nii_dn 8 3e-6\nqsw_p 8 2e-15\nqsw_i 8 0.1e-15\n";
    text << "ileak_vi " << leakage << "\n";
    for (double vi : {0.35, 0.9, 1.4})
        for (double vp : {0.7, 0.9, 1.1})
            text << "ring 2 " << vi << " " << vp << " " << 800e6 + 200e6 * (vi - 0.9) + 40e6 * (vp - 0.9) << "\n";
    return text.str();
}

const FixedSettings band_two{16, 2, 6, true};

class EdgeLog : public Recorder {
public:
    void feedback_edge(double t) override { feedbacks.push_back(t); }
    void pair(double, double error) override { errors.push_back(error); }
    std::vector<double> feedbacks;
    std::vector<double> errors;
};

// Ring phase

void test_ring_phase_linear()
{
    RingMotion motion;
    motion.hz = 800e6;
    motion.rate = 1e15;
    motion.tau = 10 * ns;
    check_near(motion.cycles(10 * ns), 8.05, 1e-12, "cycles with a linear frequency");
    check_near(motion.time_to(8.05), 10 * ns, 1e-20, "time to 8.05 cycles");
    check_near(motion.frequency(10 * ns), 810e6, 1e-3, "frequency after 10 ns");
}

void test_ring_phase_relaxing()
{
    // f = 800 MHz + 50 MHz (1 - exp(-t / tau)), so one tau adds 50 MHz tau / e
    RingMotion motion;
    motion.hz = 800e6;
    motion.swing = 50e6;
    motion.tau = 12 * ns;
    const double expected = 800e6 * 12 * ns + 50e6 * 12 * ns / std::exp(1.0);
    check_near(motion.cycles(12 * ns), expected, 1e-12, "cycles over one tau");
    check_near(motion.time_to(expected), 12 * ns, 1e-20, "time to those cycles");

    // a segment moved along its closed form gives the same total
    RingMotion moved = motion;
    const double first = moved.cycles(5 * ns);
    moved.shift(5 * ns, std::expm1(-5 * ns / moved.tau));
    check_near(first + moved.cycles(7 * ns), expected, 1e-12, "cycles over two pieces");
}

void test_ring_phase_in_loop()
{
    // Pumps off and 10 uA of leakage ramp vi at 1.25 MV/s, so the frequency
    // rises by 250 MHz/us and the first 16 cycles end at the root of
    // 800e6 t + 0.5 * 250e12 t^2 = 16.
    const Params params = parse(small_params(10e-6));
    Loop loop(params, params.ring, {16, 2, 6, false}, 0);
    EdgeLog log;
    loop.recorder = &log;
    loop.run_until(50 * ns);
    const double a = 0.5 * 250e12;
    const double crossing = (-800e6 + std::sqrt(800e6 * 800e6 + 4 * a * 16)) / (2 * a);
    check(log.feedbacks.size() == 2, "two divided-clock edges in 50 ns, found " + std::to_string(log.feedbacks.size()));
    check_near(log.feedbacks[0], crossing + 1 * ns, 1e-15, "first divided-clock edge");
    const double second = (-800e6 + std::sqrt(800e6 * 800e6 + 4 * a * 32)) / (2 * a);
    check_near(log.feedbacks[1], second + 1 * ns, 1e-15, "second divided-clock edge");
    check_near(loop.vi(), 0.9 + 1.25e6 * 50 * ns, 1e-9, "vi after 50 ns");
}

// Pumps and loop filter

void test_pump_pulse_into_vi()
{
    // fb 300 ps late: up for 450 ps, dn for 150 ps, then the switch charge
    // tops the pair up to exactly Iup e + qsw = 1.6 fC on 8 pF
    const Params params = parse(small_params());
    Loop late = start_in_lock(params, params.ring, band_two, 0.9, 0.9, 300 * ps);
    late.run_until(1 * ns);
    check_near(late.vi() - 0.9, 1.6 * fF / (8e-12), 1e-10, "vi after a late pair");

    // fb 300 ps early: Idn e + qsw = -0.8 fC
    Loop early = start_in_lock(params, params.ring, band_two, 0.9, 0.9, -300 * ps);
    early.run_until(1 * ns);
    check_near(early.vi() - 0.9, -0.8 * fF / (8e-12), 1e-10, "vi after an early pair");
}

void test_pump_headroom()
{
    const Pump pump(100e-6, 80e-6, 0, 150 * ps, 1.8);
    check_near(pump.current(true, false, 0.9), 100e-6, 1e-15, "up current inside the window");
    check_near(pump.current(false, true, 0.9), -80e-6, 1e-15, "down current inside the window");
    check_near(pump.current(true, false, 1.6), 50e-6, 1e-15, "up current halfway from the window top to vdd");
    check_near(pump.current(false, true, 0.175), -40e-6, 1e-15, "down current halfway to ground");
    check_near(pump.current(true, true, 0.9), 20e-6, 1e-15, "both on");
    check_near(pump.extra_charge(), -3 * fF, 1e-20, "extra charge with no switch charge");
}

void test_vp_relaxation()
{
    ProportionalNode node(31e3, 0.4e-12, 0.9);
    node.v = 1.2;
    node.advance(node.time_constant(), 0);
    check_near(node.v, 0.9 + 0.3 / std::exp(1.0), 1e-12, "vp after one time constant");

    // in the loop with the pumps off, tau = (Rp + zmid)(Cp + Cvp) = 12.4 ns
    const Params params = parse(small_params());
    Loop loop(params, params.ring, {16, 2, 6, false}, 0);
    loop.set_voltages(0.9, 1.2);
    loop.run_until(12.4 * ns);
    check_near(loop.vp(), 0.9 + 0.3 / std::exp(1.0), 1e-9, "vp in the loop after 12.4 ns");
}

void test_locked_point()
{
    // q_i = 0.1 fC > 0, so the error is negative and set by the down current
    const Params params = parse(small_params());
    const LockedPoint point = locked_point(params, params.ring, 16, 2, 6);
    check_near(point.error, -0.1 * fF / 3e-6, 1e-17, "static error");
    const double vp = 0.9 + 31e3 * (2 * fF + 80e-6 * point.error) / (20 * ns);
    check_near(point.vp, vp, 1e-9, "locked vp");
    check_near(point.vi, 0.9 - 0.2 * (vp - 0.9), 1e-9, "locked vi");

    // the loop started there stays there
    StepCase step_case;
    step_case.band = 2;
    step_case.vi = point.vi;
    step_case.vp = point.vp;
    step_case.start_error = point.error;
    step_case.length = 4e-6;
    const StepFigures figures = step(params, step_case);
    check_near(figures.lock.mean_phase, point.error, 0.1 * ps, "final phase error");
}

void test_step_sign()
{
    const Params params = parse(small_params());
    const LockedPoint point = locked_point(params, params.ring, 16, 2, 6);
    for (const double start : {200 * ps, -200 * ps}) {
        StepCase step_case;
        step_case.band = 2;
        step_case.vi = point.vi;
        step_case.vp = point.vp;
        step_case.start_error = start;
        step_case.length = 6e-6;
        const StepFigures figures = step(params, step_case);
        const std::string name = start > 0 ? "late start" : "early start";
        check_near(figures.samples[0].error, start, 1e-16, name + ": first error");
        check(std::fabs(figures.samples[1].error) < std::fabs(start) && figures.samples[1].error * start > 0,
              name + ": the second error must be smaller and of the same sign");
        check(figures.lock.settling_time > 0 && figures.lock.settling_time < 5e-6, name + ": settles");
    }
}

void test_step_about_lock()
{
    // Taken about the locked point, a tighter band settles later, and the planned run
    // never holds fewer than 32 cycles
    const Params params = parse(small_params());
    const LockedPoint point = locked_point(params, params.ring, 16, 2, 6);
    StepCase step_case;
    step_case.band = 2;
    step_case.vi = point.vi;
    step_case.vp = point.vp;
    step_case.start_error = point.error + 200 * ps;
    step_case.length = 8e-6;
    step_case.about = point.error;
    step_case.settle_band = 10 * ps;
    const StepFigures wide = step(params, step_case);
    step_case.settle_band = 4 * ps;
    const StepFigures tight = step(params, step_case);
    check_near(wide.lock.about, point.error, 1e-18, "level is the locked error");
    check(tight.lock.settling_time > wide.lock.settling_time, "4 ps settles after 10 ps");
    check(tight.settle_predicted >= 40 * 20 * ns - 1e-15, "at least the 40 cycles of the end window");
    check(tight.settle_predicted >= tight.lock.settling_time + 20 * 20 * ns, "20 cycles inside after settling");
    check(tight.lock.settled_cycles >= 20, "the run ends inside the band");
    check(tight.end_distance <= 2 * ps && tight.end_distance >= 0, "slow mode within 2 ps of its end");
    check(tight.tau_slow > 0.1e-6 && tight.tau_slow < 10e-6, "slow time constant");

    // The end window's distance is the slow time constant times the slope, checked by hand
    const std::size_t count = static_cast<std::size_t>(std::lround(tight.settle_predicted / (20 * ns)));
    const std::vector<meas::PhaseSample> last(tight.samples.begin() + (count - 40), tight.samples.begin() + count);
    check_near(tight.end_distance, std::fabs(tight.tau_slow * meas::phase_slope(last)), 1e-18, "end distance");
}

void test_loop_modes()
{
    // s^2 + 5e6 s + 4e12 = (s + 1e6)(s + 4e6)
    LoopGains gains;
    gains.kp = 5e6;
    gains.ki = 4e12;
    LoopModes modes = loop_modes(gains);
    check_near(modes.slow, 1e-6, 1e-15, "slow time constant");
    check_near(modes.fast, 0.25e-6, 1e-15, "fast time constant");

    // complex poles decay as exp(-kp t / 2)
    gains.kp = 1e6;
    gains.ki = 1e12;
    modes = loop_modes(gains);
    check_near(modes.slow, 2e-6, 1e-15, "envelope, slow");
    check_near(modes.fast, 2e-6, 1e-15, "envelope, fast");

    gains.ki = 0;
    check_throws([&] { loop_modes(gains); }, "must be positive", "no integral gain");
}

// Closed-loop response

void test_closed_form_proportional()
{
    // L = Kp / s gives a first-order loop with its -3 dB point at Kp / 2 pi
    LoopGains gains;
    gains.kp = 1e7;
    gains.ki = 0;
    gains.wp = std::numeric_limits<double>::infinity();
    gains.period = 0;
    const ResponseFigures figures =
        response_figures([&gains](double hz) { return gains.closed_loop(hz); }, 1e4, 1e8, 50, 40);
    check_near(figures.bandwidth_hz, 1e7 / (2 * pi), 1, "bandwidth of Kp / s");
    check(figures.peaking_db < 1e-3, "no peaking for Kp / s");
}

void test_closed_form_second_order()
{
    // Ki = 1e14 and Kp = sqrt(2) 1e7 give zeta = 1/sqrt(2). Then
    // |H|^2 = (1 + 2u^2) / (1 + u^4) with u = w / 1e7, which peaks at
    // u^2 = (sqrt 5 - 1) / 2 with the golden ratio and halves at u^2 = 2 + sqrt 5.
    LoopGains gains;
    gains.kp = std::sqrt(2.0) * 1e7;
    gains.ki = 1e14;
    gains.wp = std::numeric_limits<double>::infinity();
    gains.period = 0;
    check_near(gains.zeta(), 1 / std::sqrt(2.0), 1e-12, "zeta");
    const ResponseFigures figures =
        response_figures([&gains](double hz) { return gains.closed_loop(hz); }, 1e4, 1e8, 50, 40);
    const double golden = (1 + std::sqrt(5.0)) / 2;
    check_near(figures.peaking_db, 10 * std::log10(golden), 1e-6, "peaking");
    check_near(figures.peak_hz, 1e7 * std::sqrt((std::sqrt(5.0) - 1) / 2) / (2 * pi), 1e2, "peak frequency");
    check_near(figures.bandwidth_hz, 1e7 * std::sqrt(2 + std::sqrt(5.0)) / (2 * pi), 1, "bandwidth");
}

void test_closed_form_delay_and_pole()
{
    // the delay and the ripple pole each leave |L| alone and add phase
    LoopGains gains;
    gains.kp = 1e7;
    gains.ki = 1e13;
    gains.wp = 1e8;
    gains.period = 20 * ns;
    const double hz = 1e6;
    const double w = 2 * pi * hz;
    const std::complex<double> s(0, w);
    const std::complex<double> expected = (1e7 / (1.0 + s / 1e8) + 1e13 / s) * std::exp(-s * 10e-9) / s;
    check_near(std::abs(gains.open_loop(hz) - expected), 0, 1e-12 * std::abs(expected), "open loop at 1 MHz");
}

void test_phasor_first_order()
{
    // A first-order system at its corner: the output is 1/sqrt 2 of the input, 45 degrees late
    const double hz = 2e6;
    const std::complex<double> h = 1.0 / std::complex<double>(1, 1);
    std::vector<double> time, input, output;
    for (int k = 0; k < 1000; ++k) {
        const double t = k * 20 * ns;
        time.push_back(t);
        input.push_back(10 * ps * std::sin(2 * pi * hz * t) + 3 * ps);
        output.push_back(10 * ps * std::abs(h) * std::sin(2 * pi * hz * t + std::arg(h)) - 7 * ps);
    }
    const std::complex<double> ratio = phasor(time, output, hz) / phasor(time, input, hz);
    check_near(std::abs(ratio), 1 / std::sqrt(2.0), 1e-9, "magnitude at the corner");
    check_near(std::arg(ratio), -pi / 4, 1e-9, "phase at the corner");

    const ResponseFigures figures =
        response_figures([](double f) { return 1.0 / std::complex<double>(1, f / 2e6); }, 1e4, 2e7, 12, 30);
    check_near(figures.bandwidth_hz, 2e6, 10, "bandwidth of a first-order response");
}

void test_phasor_needs_samples()
{
    check_throws([] { phasor({0, 1, 2}, {0, 1, 2}, 1); }, "at least four", "three samples");
    check_throws([] { phasor({0, 1, 2, 3}, {0, 1, 2}, 1); }, "differ in length", "unequal lengths");
}

void test_closed_form_gains()
{
    // At vi = vp = 0.9: kp = 40/800 /V, ki = 200/800 /V, Ip = 90 uA, Ii = 4 uA,
    // Rp + zmid = 31 kohm, Cp + Cvp = 0.4 pF, Ci + Cvi = 8 pF
    const Params params = parse(small_params());
    const ClosedForm form = closed_form(params, params.ring, 2, 6, {0.9, 0.9, 0});
    check_near(form.kp_per_v, 0.05, 1e-12, "kp");
    check_near(form.ki_per_v, 0.25, 1e-12, "ki");
    check_near(form.gains.kp, 90e-6 * 31e3 * 0.05 * 50e6, 1e-3, "Kp");
    check_near(form.gains.ki, 4e-6 * 0.25 * 50e6 / 8e-12, 1e2, "Ki");
    check_near(form.gains.wp, 1 / (31e3 * 0.4e-12), 1e-3, "wp");
    check_near(form.gains.period, 20 * ns, 1e-20, "T");
}

// The measured bandwidth against the sampled loop worked out in z. The
// proportional charge Ip e decays in vp with a = exp(-T/tau) and the
// integral charge Ii e stays, so per cycle
//   G(z) = kp Ip R (1 - a) z / (z - a) + ki Ii T / C z / (z - 1)
// and the divided clock follows the reference with H = G / (z - 1 + G).
void test_bandwidth_against_z_domain()
{
    const Params params = load_params(cases + "params_tt.txt");
    const BandwidthFigures figures = bandwidth(params, 16, 6);
    const double period = 20 * ns;
    const double resistance = params.get("rp") + params.get("zmid");
    const double tau = resistance * (params.get("cp") + params.get("cvp"));
    const double a = std::exp(-period / tau);
    const double proportional = figures.closed.kp_per_v * figures.closed.ip * resistance * (1 - a);
    const double integral =
        figures.closed.ki_per_v * figures.closed.ii * period / (params.get("ci") + params.get("cvi"));
    auto sampled = [&](double hz) {
        const std::complex<double> z = std::exp(std::complex<double>(0, 2 * pi * hz * period));
        const std::complex<double> g = proportional * z / (z - a) + integral * z / (z - 1.0);
        return g / (z - 1.0 + g);
    };
    const ResponseFigures expected = response_figures(sampled, 2e4, 2e7, 100, 40);
    check_near(figures.measured.bandwidth_hz, expected.bandwidth_hz, 0.01 * expected.bandwidth_hz, "bandwidth");
    check_near(figures.measured.peaking_db, expected.peaking_db, 0.05, "peaking");
    check(figures.band == 2, "band for 800 MHz at tt is 2, found " + std::to_string(figures.band));
}

// Ring table

std::string bilinear_rows(bool descending)
{
    // f = 100 + 10 vi + 20 vp + 5 vi vp (MHz), which bilinear interpolation reproduces exactly
    std::vector<std::string> rows;
    for (double vi : {0.4, 0.8, 1.2})
        for (double vp : {0.6, 1.0}) {
            std::ostringstream row;
            row << "ring 3 " << vi << " " << vp << " " << (100 + 10 * vi + 20 * vp + 5 * vi * vp) * 1e6 << "\n";
            rows.push_back(row.str());
        }
    std::string text;
    if (descending)
        for (auto row = rows.rbegin(); row != rows.rend(); ++row)
            text += *row;
    else
        for (const std::string& row : rows)
            text += row;
    return text;
}

void test_ring_table_interpolation()
{
    for (const bool descending : {false, true}) {
        const Params params = parse(bilinear_rows(descending));
        const std::string order = descending ? "descending rows: " : "ascending rows: ";
        const RingTable& table = params.ring;
        auto f = [](double vi, double vp) { return (100 + 10 * vi + 20 * vp + 5 * vi * vp) * 1e6; };
        for (double vi : {0.4, 0.8, 1.2})
            for (double vp : {0.6, 1.0})
                check_near(table.at(3, vi, vp).hz, f(vi, vp), 1e-3, order + "grid point");
        check_near(table.at(3, 0.5, 0.7).hz, f(0.5, 0.7), 1e-3, order + "between points");
        check_near(table.at(3, 1.1, 0.9).hz, f(1.1, 0.9), 1e-3, order + "second cell");
        const RingSample sample = table.at(3, 0.9, 0.8);
        check_near(sample.per_vi, (10 + 5 * 0.8) * 1e6, 1e-3, order + "df/dvi");
        check_near(sample.per_vp, (20 + 5 * 0.9) * 1e6, 1e-3, order + "df/dvp");
        check_near(table.at(3, 1.5, 1.2).hz, f(1.5, 1.2), 1e-3, order + "carried on beyond the grid");
    }
}

void test_ring_table_incomplete()
{
    std::istringstream rows(bilinear_rows(false));
    std::string text, row;
    while (std::getline(rows, row))
        if (row.rfind("ring 3 0.8 1 ", 0) != 0)
            text += row + "\n";
    check_throws([&] { parse(text); }, "no row at vi 0.8, vp 1", "missing grid point");
    check_throws([&] { parse(bilinear_rows(false) + "ring 3 0.8 1.0 1e8\n"); }, "two rows", "repeated point");
    check_throws([] { parse("ring 1 0.4 0.9 1e8\nring 1 0.8 0.9 1e8\n"); }, "two vp", "one vp value");
    check_throws([] { parse(bilinear_rows(false)).ring.at(4, 0.8, 0.8); }, "band 4", "missing band");
}

void test_search_band()
{
    // f(b) = 1600 MHz / (1 + b/4) at Vmid: 914 MHz in band 3, 800 MHz in band 4
    std::ostringstream text;
    for (int band = 0; band < band_count; ++band)
        for (double vi : {0.4, 1.4})
            for (double vp : {0.7, 1.1})
                text << "ring " << band << " " << vi << " " << vp << " " << 1600e6 / (1 + band / 4.0) << "\n";
    const Params params = parse(text.str());
    check(search_band(params.ring, 0.9, 850e6) == 4, "850 MHz is nearer band 4");
    check(search_band(params.ring, 0.9, 880e6) == 3, "880 MHz is nearer band 3");
    check(search_band(params.ring, 0.9, 2000e6) == 0, "above every band gives band 0");
    check(search_band(params.ring, 0.9, 10e6) == 15, "below every band gives band 15");
}

// Parameter files

void test_params_cases()
{
    const Params tt = load_params(cases + "params_tt.txt");
    check(tt.corner == "tt", "corner name");
    check_near(tt.get("rp"), 30e3, 1e-9, "rp");
    check_near(tt.ip_up.at(8), 125e-6, 1e-12, "ip_up at code 8");
    check_near(tt.qsw_p.interpolated(6), 6 * 0.375e-15, 1e-22, "qsw_p between rows");
    check_near(tt.qsw_p.interpolated(2), 4 * 0.375e-15, 1e-22, "qsw_p held below the rows");
    check_near(tt.qsw_p.interpolated(31), 31 * 0.375e-15, 1e-22, "qsw_p at its last row");

    const Params missing = load_params(cases + "params_missing.txt");
    check_throws([&] { locked_point(missing, missing.ring, 16, 2, 6); }, "no 'rp' record", "missing rp");
    check_throws([] { load_params(cases + "params_garbled.txt"); }, "'7,2e-12' is not a number", "garbled ci");
    check_throws([] { load_params(cases + "params_none.txt"); }, "cannot open", "absent file");
}

void test_params_garbled()
{
    check_throws([] { parse("rp 30e3 31e3\n"); }, "takes one number", "two values");
    check_throws([] { parse("rp\n"); }, "takes one number", "no value");
    check_throws([] { parse("rp 30e3\nrp 31e3\n"); }, "second 'rp'", "repeated record");
    check_throws([] { parse("rq 30e3\n"); }, "unknown record", "unknown record");
    check_throws([] { parse("rp inf\n"); }, "not a number", "infinite value");
    check_throws([] { parse("rp 0x10\n"); }, "not a number", "hex value");
    check_throws([] { parse("ip_up 32 1e-6\n"); }, "code '32'", "code out of range");
    check_throws([] { parse("ip_up 2.5 1e-6\n"); }, "code '2.5'", "fractional code");
    check_throws([] { parse("ip_up 3 -1e-6\n"); }, "must not be negative", "negative current");
    check_throws([] { parse("ip_up 3 1e-6\nip_up 3 2e-6\n"); }, "second row", "repeated code");
    check_throws([] { parse("ring 16 0.9 0.9 1e9\n"); }, "band '16'", "band out of range");
    check_throws([] { parse("ring 1 0.9 0.9 -1e9\n"); }, "positive", "negative frequency");
    check_throws([] { parse("# nothing\n\n"); }, "no records", "empty file");
    check_throws([] { parse("rp 30e3\n").ip_up.at(8); }, "no row for code 8", "missing code");
    check_throws([] { parse("rp -30e3\n").positive("rp"); }, "must be positive", "negative rp");
}

void test_params_needed_by_controller()
{
    class Idle : public Controller {
    public:
        const ControllerOutputs& eval(const ControllerInputs&) override { return outputs; }
        ControllerOutputs outputs;
    } idle;
    const Params params = parse(small_params());
    Loop loop(params, params.ring, band_two, 0);
    check_throws([&] { loop.attach(idle, 0, 50, 0); }, "no 'tw' record", "lock window without tw");
    check_throws([&] { drift(params, 16, true, nullptr); }, "no 'ring_slow' rows", "drift without its tables");
}

// Lock window, vi window and monitor seen by the controller

class Probe : public Controller {
public:
    Probe()
    {
        outputs.therm = 3;
        outputs.icp_p = outputs.icp_i = 8;
        outputs.en = true;
        outputs.hold = false;
    }

    const ControllerOutputs& eval(const ControllerInputs& in) override
    {
        if (in.clk_ref && !last.clk_ref && in.rst_n)
            seen.push_back(in);
        last = in;
        return outputs;
    }

    ControllerOutputs outputs;
    ControllerInputs last;
    std::vector<ControllerInputs> seen;
};

void test_lock_window_flags()
{
    std::string text = small_params() + "tw 1e-9\nvt_hi 1.1\nvt_lo 0.7\n";
    const Params params = parse(text);
    struct Case {
        double error;
        bool early;
        bool late;
    };
    for (const Case& c : {Case{2 * ns, false, true}, Case{-2 * ns, true, false}, Case{0.5 * ns, false, false},
                          Case{-0.5 * ns, false, false}}) {
        Loop loop = start_in_lock(params, params.ring, band_two, 0.9, 0.9, c.error);
        Probe probe;
        loop.attach(probe, -1, 50, 0);
        loop.run_until(25 * ns);
        const std::string name = "start error " + std::to_string(c.error / ps) + " ps";
        check(probe.seen.size() == 2, name + ": two reference edges");
        check(probe.seen[1].early == c.early && probe.seen[1].late == c.late,
              name + ": early " + std::to_string(probe.seen[1].early) + ", late " +
                  std::to_string(probe.seen[1].late));
    }
}

void test_vi_window_and_monitor()
{
    ViWindow window(1.1, 0.7);
    window.evaluate(1.2);
    check(window.high && !window.low, "vi above VT_HI");
    window.evaluate(0.6);
    check(!window.high && window.low, "vi below VT_LO");
    window.evaluate(0.9);
    check(!window.high && !window.low, "vi between");

    DutyMonitor monitor(55, 0);
    monitor.evaluate(true, 15);
    check(monitor.dout, "cal: 50 % is above code 15 (49.6 %)");
    monitor.evaluate(true, 16);
    check(!monitor.dout, "cal: 50 % is below code 16 (50.4 %)");
    monitor.evaluate(false, 21);
    check(monitor.dout, "55 % is above code 21 (54.4 %)");
    monitor.evaluate(false, 22);
    check(!monitor.dout, "55 % is below code 22 (55.2 %)");
    DutyMonitor skewed(50, 1);
    skewed.evaluate(true, 16);
    check(skewed.dout, "cal with +1 % offset: above code 16 (50.4 %)");
    skewed.evaluate(true, 17);
    check(!skewed.dout, "cal with +1 % offset: below code 17 (51.2 %)");
}

// Band steps and drift

UnitCurve test_curve()
{
    UnitCurve curve;
    curve.add(0, 0, "curve");
    curve.add(0.6, 0.2, "curve");
    curve.add(1.2, 0.9, "curve");
    curve.add(1.8, 1, "curve");
    curve.finish();
    return curve;
}

// 10 ms rail to rail after 2 ms of dead time, flag 13 ms after s, preset 0.5 ms
const RampTiming test_timing{10e-3, 2e-3, 13e-3, 0.5e-3};

void test_slewed_unit()
{
    const UnitCurve curve = test_curve();
    BankDriver bank(1.8, test_timing, &curve);
    bank.drive(0x3, 0, true, 0);
    check_near(bank.position(0), 2, 0, "band 2 switched at once");
    check(bank.at_rail(0) && bank.bus(0) == 0, "bus at rest at VSS with dir high");

    // unit 3 up from 1 ms: the bus holds to 3 ms, then rises 0.18 V a millisecond
    bank.drive(0x3, 0x4, true, 1e-3);
    check_near(bank.position(1e-3), 2, 0, "start of the ramp");
    check_near(bank.next_event(1e-3), 3e-3, 1e-15, "bus leaves after the dead time");
    check(bank.at_rail(2.9e-3) && bank.rate(2.9e-3) == 0, "flag high and line still in the dead time");
    check_near(bank.position(5e-3), 2.12, 1e-12, "gate at 0.36 V");
    check(!bank.at_rail(5e-3), "flag low once the bus has left");
    check_near(bank.position(8e-3), 2 + 0.2 + 0.7 * (0.9 - 0.6) / 0.6, 1e-12, "gate at 0.9 V");
    check_near(bank.rate(8e-3), 0.7 / 0.6 * 180, 1e-9, "rate at 0.9 V");
    check_near(bank.next_event(8e-3), 3e-3 + 10e-3 * 1.2 / 1.8, 1e-12, "next breakpoint");
    check_near(bank.next_event(12e-3), 13e-3, 1e-12, "arrival at VDD");
    bank.update(13e-3);
    check_near(bank.position(13.5e-3), 3, 0, "band 3 at the far rail");
    check(!bank.at_rail(13.9e-3) && bank.at_rail(14e-3), "flag rises 13 ms after s");

    // t then s: the line stays where it is, and the bus presets back to VSS
    bank.drive(0x7, 0x4, true, 16e-3);
    check_near(bank.position(16e-3), 3, 0, "t moved under the ramp");
    bank.drive(0x7, 0, true, 16.02e-3);
    check_near(bank.position(16.02e-3), 3, 0, "hand-back without a jump");
    check_near(bank.bus(16.27e-3), 0.9, 1e-12, "bus halfway back");
    check(!bank.at_rail(16.27e-3) && bank.units_on() == 3, "flag low while the bus presets");

    // a second step up before the preset has finished takes the bus where it is
    bank.drive(0x7, 0x8, true, 16.1e-3);
    check_near(bank.position(16.1e-3), 3 + 0.9 + 0.1 * (1.8 - 1.8 * 0.08 / 0.5 - 1.2) / 0.6, 1e-12,
               "line 4 jumps to the bus at 1.512 V");
    bank.drive(0x7, 0, true, 16.2e-3);
    bank.update(bank.next_event(16.2e-3));
    check(bank.at_rail(17e-3) && bank.bus(17e-3) == 0, "bus back at VSS");

    // dir low presets the bus to VDD, and a step down then starts at VDD
    bank.drive(0x7, 0, false, 20e-3);
    check_near(bank.bus(20.25e-3), 0.9, 1e-12, "preset halfway up");
    check(!bank.at_rail(20.25e-3), "flag low while the preset moves");
    bank.update(bank.next_event(20e-3));
    check(bank.at_rail(20.5e-3) && bank.bus(20.5e-3) == 1.8, "preset done");
    bank.drive(0x7, 0x4, false, 21e-3);
    check_near(bank.position(21e-3), 3, 0, "no jump as the step down starts");
    check_near(bank.position(28e-3), 2 + 0.2 + 0.7 * (0.9 - 0.6) / 0.6, 1e-12, "stepping down at 0.9 V");
    check(bank.rate(28e-3) < 0, "stepping down lowers the position");

    // two lines on the bus together
    BankDriver pair(1.8, test_timing, &curve);
    pair.drive(0, 0x3, true, 0);
    check_near(pair.position(6e-3), 2 * (0.2 + 0.7 * 0.12 / 0.6), 1e-12, "both lines at 0.72 V");
}

void test_slewed_unit_needs_records()
{
    const UnitCurve curve = test_curve();
    BankDriver bare(1.8, test_timing, nullptr);
    check_throws([&] { bare.drive(0x1, 0x1, true, 0); }, "'unit' records", "slewed step without its curve");
    const double nan = std::nan("");
    for (RampTiming timing : {RampTiming{nan, 2e-3, 13e-3, 0.5e-3}, RampTiming{10e-3, nan, 13e-3, 0.5e-3},
                              RampTiming{10e-3, 2e-3, nan, 0.5e-3}, RampTiming{10e-3, 2e-3, 13e-3, nan}}) {
        BankDriver bank(1.8, timing, &curve);
        bank.drive(0x3, 0, false, 0);
        check_near(bank.position(0), 2, 0, "switched lines need no ramp records");
        check_throws([&] { bank.drive(0x3, 0x4, false, 1e-3); }, "'ramp_preset'", "slewed step with a record missing");
    }
}

void test_drift_blend()
{
    std::string slow, fast;
    for (double vi : {0.4, 1.4})
        for (double vp : {0.7, 1.1}) {
            slow += "ring_slow 0 " + std::to_string(vi) + " " + std::to_string(vp) + " 600e6\n";
            fast += "ring_fast 0 " + std::to_string(vi) + " " + std::to_string(vp) + " 900e6\n";
        }
    const Params params = parse(slow + fast);
    Ring ring(params.ring_slow);
    ring.drift(params.ring_slow, params.ring_fast, 1e-3, 200e-3);
    check_near(ring.state(0, 0, 0.9, 0.9, 0).hz, 600e6, 1e-3, "before the drift");
    const RingState middle = ring.state(0, 0, 0.9, 0.9, 101e-3);
    check_near(middle.hz, 750e6, 1e-3, "halfway");
    check_near(middle.per_second, 300e6 / 200e-3, 1e-3, "rate of the drift");
    check_near(ring.state(0, 0, 0.9, 0.9, 0.3).hz, 900e6, 1e-3, "after the drift");
}

// Worst figures

void test_extremes()
{
    Extremes rising, falling;
    for (double v : {1.2, 3.4, 2.0})
        rising.add(v);
    for (double v : {2.0, 3.4, 1.2})
        falling.add(v);
    check(rising.low() == 1.2 && falling.low() == 1.2, "least, in both orders");
    check(rising.high() == 3.4 && falling.high() == 3.4, "largest, in both orders");
    Extremes none;
    check_throws([&] { none.high(); }, "no figures", "empty set");
}

// Jitter

// L(s) = wc/s with no delay, so 1/(1 + L) and L/(1 + L) are first-order at fc
JitterPlant first_order_plant(double fc)
{
    JitterPlant plant;
    plant.gains.kp = 2 * pi * fc;
    plant.gains.ki = 0;
    plant.gains.wp = INFINITY;
    plant.gains.period = 0;
    plant.carrier = 800e6;
    plant.kp_per_v = 0.5;
    plant.ki_per_v = 0.25;
    plant.r_vp = 30e3;
    plant.c_vp = 0.5e-12;
    plant.c_vi = 8e-12;
    plant.duty = 0.01;
    return plant;
}

std::vector<NoiseSeries> parse_noise(const std::string& text)
{
    std::istringstream input(text);
    return read_noise(input, "noise");
}

// ring at -100 dBc/Hz at 1 MHz falling 20 dB a decade, high-passed at 1 MHz:
// sigma^2 = 2 A / ((2 pi f0)^2 fc) [atan(f2/fc) - atan(f1/fc)] with L(f) = A/f^2
void test_jitter_ring_high_pass()
{
    const double fc = 1e6;
    const JitterPlant plant = first_order_plant(fc);
    const auto series = parse_noise("ring 1e3 -40\nring 1e9 -160\n");
    const double a = 1e-10 * 1e12;
    const double expected = std::sqrt(2 * a / (std::pow(2 * pi * 800e6, 2) * fc) *
                                      (std::atan(25e6 / fc) - std::atan(10e3 / fc)));
    const JitterFigures figures = integrated_jitter(plant, series, 10e3, 25e6);
    check(figures.shares.size() == 1 && figures.shares[0].source == "ring", "one ring share");
    check_near(figures.rms / expected, 1, 0.005, "ring jitter against the closed form");
    check_near(figures.shares[0].rms, figures.rms, 1e-18, "ring share is the total");
}

// flat timing noise at the PFD input, low-passed at 1 MHz:
// sigma^2 = S fc [atan(f2/fc) - atan(f1/fc)]
void test_jitter_timing_low_pass()
{
    const double fc = 1e6;
    const JitterPlant plant = first_order_plant(fc);
    const auto series = parse_noise("timing reference 1e3 1e-15\ntiming reference 1e9 1e-15\n");
    const double expected = std::sqrt(1e-30 * fc * (std::atan(25e6 / fc) - std::atan(10e3 / fc)));
    const JitterFigures figures = integrated_jitter(plant, series, 10e3, 25e6);
    check_near(figures.rms / expected, 1, 0.005, "timing jitter against the closed form");
    check_near(output_timing_density(plant, series[0], 1e6), 0.5e-30, 1e-33, "half power at fc");
    check_near(output_timing_density(plant, series[0], 100e6), 1e-30 / (1 + 1e4), 1e-35, "low pass above fc");
}

// 1 mV rms of supply noise from 10 kHz to 2 MHz on a ring pushed 500 MHz/V, high-passed at 1 MHz:
// sigma^2 = K^2 S_v / ((2 pi f0)^2 fc) [atan(f2/fc) - atan(f1/fc)]
void test_jitter_supply()
{
    const double fc = 1e6;
    const JitterPlant plant = first_order_plant(fc);
    const double density = 1e-6 / (2e6 - 10e3);
    const double expected = std::sqrt(500e6 * 500e6 * density / (std::pow(2 * pi * 800e6, 2) * fc) *
                                      (std::atan(2e6 / fc) - std::atan(10e3 / fc)));
    check_near(supply_jitter(plant, 500e6, 1e-3, 10e3, 2e6) / expected, 1, 0.005, "supply jitter, closed form");
    check_near(supply_jitter(plant, 500e6, 2e-3, 10e3, 2e6) / expected, 2, 0.01, "twice the noise, twice the jitter");
    check_near(supply_jitter(plant, 1000e6, 1e-3, 10e3, 2e6) / expected, 2, 0.01, "twice the pushing");
    check_throws([&] { supply_jitter(plant, -1, 1e-3, 10e3, 2e6); }, "positive pushing", "negative pushing");
    check_throws([&] { supply_jitter(plant, 500e6, 1e-3, 2e6, 10e3); }, "low < high", "band reversed");
}

// noise current into vp through R || C, into vi through C, pulsed ones scaled by the duty
void test_jitter_tuning_nodes()
{
    const double fc = 1e6;
    const JitterPlant plant = first_order_plant(fc);
    const auto series = parse_noise("current vp filter 1e3 1e-12\ncurrent vp filter 1e9 1e-12\n"
                                    "pulsed vp pumps 1e3 1e-12\npulsed vp pumps 1e9 1e-12\n"
                                    "current vi filter 1e3 1e-12\ncurrent vi filter 1e9 1e-12\n");
    check(series.size() == 3, "three series");
    const double f = 2e6;
    const double omega = 2 * pi * f;
    const double high_pass = f * f / (f * f + fc * fc);
    const double z_vp = std::pow(30e3, 2) / (1 + std::pow(omega * 30e3 * 0.5e-12, 2));
    check_near(output_timing_density(plant, series[0], f) /
                   (1e-24 * z_vp * 0.25 / (omega * omega) * high_pass), 1, 1e-9, "vp current");
    check_near(output_timing_density(plant, series[1], f) / output_timing_density(plant, series[0], f), 0.01, 1e-12,
               "pulsed current at the duty");
    const double z_vi = 1 / std::pow(omega * 8e-12, 2);
    check_near(output_timing_density(plant, series[2], f) /
                   (1e-24 * z_vi * 0.0625 / (omega * omega) * high_pass), 1, 1e-9, "vi current");

    // shares by source, summed in power, in the order of first appearance
    const JitterFigures figures = integrated_jitter(plant, series, 10e3, 25e6);
    check(figures.shares.size() == 2 && figures.shares[0].source == "filter" && figures.shares[1].source == "pumps",
          "filter then pumps");
    const JitterFigures vp_alone = integrated_jitter(plant, {series[0]}, 10e3, 25e6);
    const JitterFigures vi_alone = integrated_jitter(plant, {series[2]}, 10e3, 25e6);
    check_near(figures.shares[0].rms / std::hypot(vp_alone.rms, vi_alone.rms), 1, 1e-9, "filter share");
    check_near(figures.rms / std::hypot(figures.shares[0].rms, figures.shares[1].rms), 1, 1e-9, "total");
}

void test_jitter_noise_garbled()
{
    auto throws = [](const std::string& text, const std::string& fragment) {
        check_throws([&] { parse_noise(text); }, fragment, "noise '" + text + "'");
    };
    throws("", "no noise records");
    throws("ring 1e3 -40\n", "two frequencies");
    throws("ring 1e6 -40\nring 1e3 -60\n", "must rise");
    throws("ring 1e3 -40 5\n", "expected");
    throws("current vx filter 1e3 1e-12\ncurrent vx filter 1e6 1e-12\n", "neither vp nor vi");
    throws("timing reference 1e3 -1e-15\ntiming reference 1e6 1e-15\n", "negative");
    throws("timing reference 1e3 1e-15\ntiming reference 1e6 abc\n", "abc");
    throws("spur 1e3 1\n", "expected");

    const JitterPlant plant = first_order_plant(1e6);
    const auto narrow = parse_noise("ring 1e5 -60\nring 1e7 -100\n");
    check_throws([&] { integrated_jitter(plant, narrow, 10e3, 25e6); }, "outside", "a table short of the band");
}

}  // namespace

int main()
{
    const std::vector<std::pair<const char*, void (*)()>> tests = {
        {"ring_phase_linear", test_ring_phase_linear},
        {"ring_phase_relaxing", test_ring_phase_relaxing},
        {"ring_phase_in_loop", test_ring_phase_in_loop},
        {"pump_pulse_into_vi", test_pump_pulse_into_vi},
        {"pump_headroom", test_pump_headroom},
        {"vp_relaxation", test_vp_relaxation},
        {"locked_point", test_locked_point},
        {"step_sign", test_step_sign},
        {"step_about_lock", test_step_about_lock},
        {"loop_modes", test_loop_modes},
        {"closed_form_proportional", test_closed_form_proportional},
        {"closed_form_second_order", test_closed_form_second_order},
        {"closed_form_delay_and_pole", test_closed_form_delay_and_pole},
        {"closed_form_gains", test_closed_form_gains},
        {"phasor_first_order", test_phasor_first_order},
        {"phasor_needs_samples", test_phasor_needs_samples},
        {"bandwidth_against_z_domain", test_bandwidth_against_z_domain},
        {"ring_table_interpolation", test_ring_table_interpolation},
        {"ring_table_incomplete", test_ring_table_incomplete},
        {"search_band", test_search_band},
        {"params_cases", test_params_cases},
        {"params_garbled", test_params_garbled},
        {"params_needed_by_controller", test_params_needed_by_controller},
        {"lock_window_flags", test_lock_window_flags},
        {"vi_window_and_monitor", test_vi_window_and_monitor},
        {"slewed_unit", test_slewed_unit},
        {"slewed_unit_needs_records", test_slewed_unit_needs_records},
        {"drift_blend", test_drift_blend},
        {"extremes", test_extremes},
        {"jitter_ring_high_pass", test_jitter_ring_high_pass},
        {"jitter_timing_low_pass", test_jitter_timing_low_pass},
        {"jitter_tuning_nodes", test_jitter_tuning_nodes},
        {"jitter_supply", test_jitter_supply},
        {"jitter_noise_garbled", test_jitter_noise_garbled},
    };
    return checks::run(tests);
}

// Known-answer tests of the ISF and phase noise tools
#include "checks.hpp"
#include "../tools/isf.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

namespace {

using checks::check;
using checks::check_near;
using isf::pi;

void check_throws(const std::function<void()>& action, const std::string& fragment, const std::string& what)
{
    checks::check_throws<isf::Error>(action, fragment, what);
}

std::vector<isf::Sample> sampled(const std::function<double(double)>& function, int count, double offset = 0)
{
    std::vector<isf::Sample> samples;
    for (int k = 0; k < count; ++k) {
        const double phase = std::fmod(offset + 2 * pi * k / count, 2 * pi);
        samples.push_back({phase, function(phase)});
    }
    return samples;
}

// Periodic averages

void known_averages()
{
    const auto gamma = sampled([](double x) { return 0.1 + 0.4 * std::cos(x); }, 48);
    check_near(isf::periodic_mean(gamma), 0.1, 1e-9, "mean of 0.1 + 0.4 cos");
    check_near(isf::periodic_rms(gamma), 0.3, 1e-3, "rms of 0.1 + 0.4 cos");

    // uneven spacing, given in reverse
    std::vector<isf::Sample> uneven;
    for (int k = 59; k >= 0; --k) {
        const double x = 2 * pi * (k + 0.3 * std::sin(k)) / 60;
        uneven.push_back({x, -0.2 + std::sin(x)});
    }
    check_near(isf::periodic_mean(uneven), -0.2, 2e-3, "mean of -0.2 + sin, uneven");
    check_near(isf::periodic_rms(uneven), std::sqrt(0.04 + 0.5), 2e-3, "rms of -0.2 + sin, uneven");
}

void interpolation_wraps()
{
    const std::vector<isf::Sample> samples = {{0.5, 1.0}, {6.0, 3.0}};
    const double width = 0.5 + 2 * pi - 6.0;
    check_near(isf::periodic_value(samples, 0.1), 3.0 + (1.0 - 3.0) * (0.1 + 2 * pi - 6.0) / width, 1e-12,
               "value across the wrap");
    check_near(isf::periodic_value(samples, 3.25), 2.0, 1e-12, "value between the samples");
}

void bad_samples_fail()
{
    check_throws([] { isf::periodic_mean({{1.0, 2.0}}); }, "two samples", "one sample");
    check_throws([] { isf::periodic_rms({{1.0, 2.0}, {7.0, 1.0}}); }, "outside", "phase beyond 2 pi");
    check_throws([] { isf::periodic_mean({{1.0, 2.0}, {1.0, 1.0}}); }, "two samples at phase", "repeated phase");
    check_throws([] { isf::periodic_mean({{1.0, NAN}, {2.0, 1.0}}); }, "not a number", "not a number");
}

// Kick response on synthetic oscillators whose phase jumps by gamma(x) q / qmax at each kick

struct Synthetic {
    std::vector<double> time, value, reference;
    std::vector<isf::Kick> kicks;
    std::vector<double> expected; // gamma at each kick
    std::vector<double> phase;    // of each kick
};

const double period = 1.25e-9;
const double qmax = 200e-15;
const double drift = 0.003; // the period shortens by this share over the run, as a ring settling

double true_gamma(double x)
{
    return 0.25 + 0.5 * std::sin(x + 0.3);
}

Synthetic synthetic(const std::function<double(double)>& shape, double charge, int count = 24)
{
    Synthetic wave;
    for (int k = 0; k < count; ++k)
        wave.kicks.push_back({(8 + k * (4 + 1.0 / count) + 0.013) * period, charge});
    const double stop = wave.kicks.back().time + 4.3 * period;
    const double step = period / 200;
    auto theta = [&](double t) { return 2 * pi * t / period * (1 + drift * t / (2 * stop)); };

    // phase before each kick and its jump
    std::vector<double> jumps;
    double offset = 0;
    for (const auto& kick : wave.kicks) {
        const double before = std::fmod(theta(kick.time) + offset, 2 * pi);
        const double gamma = true_gamma(before);
        wave.phase.push_back(before);
        wave.expected.push_back(gamma);
        jumps.push_back(gamma * charge / qmax);
        offset += jumps.back();
    }
    std::size_t next = 0;
    offset = 0;
    for (double t = 0; t <= stop; t += step) {
        while (next < wave.kicks.size() && wave.kicks[next].time < t)
            offset += jumps[next++];
        wave.time.push_back(t);
        wave.value.push_back(0.9 + 0.9 * shape(theta(t) + offset));
        wave.reference.push_back(0.9 + 0.9 * shape(theta(t)));
    }
    return wave;
}

isf::KickResponse respond(const Synthetic& wave, const std::vector<isf::Kick>& kicks)
{
    return isf::kick_response(wave.time, wave.value, wave.time, wave.reference, 0.9, kicks, qmax, 2e-9);
}

double sine(double theta)
{
    return std::sin(theta);
}

double squarish(double theta)
{
    return std::tanh(3 * std::sin(theta)) / std::tanh(3.0);
}

void check_response(const Synthetic& wave, const isf::KickResponse& response, double scale, const std::string& what)
{
    check(response.gamma.size() == wave.kicks.size(), what + ": one sample a kick");
    check_near(response.period, period, drift * period, what + ": period");
    for (std::size_t k = 0; k < wave.kicks.size(); ++k) {
        check_near(response.gamma[k].value, scale * wave.expected[k], 3e-3,
                   what + ": gamma of kick " + std::to_string(k));
    }
}

void sine_kicks()
{
    const double charge = 2e-15;
    const Synthetic wave = synthetic(sine, charge);
    const auto response = respond(wave, wave.kicks);
    check_response(wave, response, 1.0, "sine");

    check_near(isf::periodic_mean(response.gamma), 0.25, 0.01, "sine: gamma_dc");
    check_near(isf::periodic_rms(response.gamma), std::sqrt(0.0625 + 0.125), 0.01, "sine: gamma_rms");

    // an advance is positive: the crossings after a positive gamma kick come earlier
    for (std::size_t k = 0; k < wave.kicks.size(); ++k)
        if (wave.expected[k] > 0.05)
            check(response.shift[k] < 0, "sine: a phase advance moves the crossings earlier");
}

void sine_kick_phases()
{
    const Synthetic wave = synthetic(sine, 2e-15);
    const auto response = respond(wave, wave.kicks);
    for (std::size_t k = 0; k < wave.kicks.size(); ++k)
        check_near(response.gamma[k].phase, wave.phase[k], 2e-3, "phase of kick " + std::to_string(k));
}

void reference_must_pair()
{
    // a reference a third of a period late pairs with no crossing
    Synthetic wave = synthetic(sine, 2e-15);
    Synthetic late = wave;
    for (std::size_t k = 0; k < late.time.size(); ++k)
        late.reference[k] = 0.9 + 0.9 * std::sin(2 * pi * late.time[k] / period - 2 * pi / 3);
    check_throws([&] { respond(late, late.kicks); }, "does not pair", "reference out of step");
}

void squarish_kicks()
{
    const Synthetic wave = synthetic(squarish, 2e-15);
    const auto response = respond(wave, wave.kicks);
    check_response(wave, response, 1.0, "square-ish");
}

void charge_scales_gamma()
{
    // the waveform of 2 fC kicks, read as 4 fC kicks, has half the sensitivity
    Synthetic wave = synthetic(sine, 2e-15);
    for (auto& kick : wave.kicks)
        kick.charge = 4e-15;
    const auto response = respond(wave, wave.kicks);
    check_response(wave, response, 0.5, "charge read twice as large");

    // and negative charge turns the sign
    Synthetic negative = synthetic(sine, -2e-15);
    const auto turned = respond(negative, negative.kicks);
    check_response(negative, turned, 1.0, "negative kicks");
}

void bad_kicks_fail()
{
    check_throws([] {
        std::istringstream input("# none\n");
        isf::read_kicks(input, "empty");
    }, "no kicks", "no kicks");
    check_throws([] {
        std::istringstream input("1e-9 2e-15\n2e-9 two\n");
        isf::read_kicks(input, "garbled");
    }, "garbled: line 2", "garbled charge");
    check_throws([] {
        std::istringstream input("2e-9 2e-15\n1e-9 2e-15\n");
        isf::read_kicks(input, "order");
    }, "must rise", "kicks out of order");
    check_throws([] {
        std::istringstream input("2e-9 0\n");
        isf::read_kicks(input, "zero");
    }, "no charge", "kick of no charge");
    check_throws([] {
        std::istringstream input("2e-9 2e-15 1\n");
        isf::read_kicks(input, "three");
    }, "fields", "extra field");

    const Synthetic wave = synthetic(sine, 2e-15);
    check_throws([&] {
        auto late = wave.kicks;
        late.push_back({wave.time.back() + 1e-9, 2e-15});
        respond(wave, late);
    }, "do not lie inside", "kick after the data");
    check_throws([&] {
        auto crowded = wave.kicks;
        crowded.insert(crowded.begin() + 3, {crowded[2].time + 0.6 * period, 2e-15});
        respond(wave, crowded);
    }, "fewer than two settled crossings", "kicks too close");
    check_throws([&] { isf::kick_response(wave.time, wave.value, wave.time, wave.reference, 0.9, wave.kicks, 0, 2e-9); }, "qmax",
                 "no qmax");
    check_throws([&] {
        std::vector<double> flat(wave.time.size(), 0.2);
        isf::kick_response(wave.time, flat, wave.time, flat, 0.9, wave.kicks, qmax, 2e-9);
    }, "rising crossings", "no oscillation");
}

// Bias points

double phase_distance(double a, double b)
{
    const double d = std::fmod(a - b, 2 * pi);
    return std::min(std::fabs(d), 2 * pi - std::fabs(d));
}

void bias_of_two_nodes()
{
    std::vector<double> time;
    std::vector<std::vector<double>> values(2);
    for (double t = 0; t <= 10 * period; t += period / 400) {
        time.push_back(t);
        values[0].push_back(0.9 + 0.9 * std::sin(2 * pi * t / period));
        values[1].push_back(0.9 + 0.8 * std::sin(2 * pi * t / period - 2 * pi / 3));
    }
    const auto bias = isf::bias_points(time, values, {"a", "b"}, 0.9, 1e-9, 12);
    check_near(bias.period, period, 1e-15, "bias period");
    check_near(bias.swing[0], 1.8, 1e-4, "swing of a");
    check_near(bias.swing[1], 1.6, 1e-4, "swing of b");
    check(bias.times.size() == 12, "twelve points");
    for (std::size_t k = 0; k < 12; ++k) {
        const double x = 2 * pi * k / 12;
        check_near(bias.phases[k][0], x, 1e-4, "phase of a at point " + std::to_string(k));
        check_near(phase_distance(bias.phases[k][1], x - 2 * pi / 3), 0, 1e-4,
                   "phase of b at point " + std::to_string(k));
        check_near(bias.levels[k][0], 0.9 + 0.9 * std::sin(x), 1e-4, "level of a");
        check_near(bias.levels[k][1], 0.9 + 0.8 * std::sin(x - 2 * pi / 3), 1e-4, "level of b");
    }
    check_throws([&] { isf::bias_points(time, values, {"a"}, 0.9, 1e-9, 12); }, "one column per node",
                 "names and columns differ");
    check_throws([&] { isf::bias_points(time, values, {"a", "b"}, 0.9, 9e-9, 12); }, "fewer than four",
                 "too late a start");
}

// Densities

const char* const density_table =
    "frequency onoise_spectrum onoise.m.xring.x1.msky130_fd_pr__nfet_01v8 "
    "onoise.m.xring.x1.msky130_fd_pr__nfet_01v8.1overf\n"
    "1e4 3e-11 5e-12 4e-12\n"
    "1e6 2e-11 1.3e-12 5e-13\n";

void densities_read()
{
    std::istringstream input(density_table);
    const auto densities = isf::read_densities(input, "table");
    check(densities.devices.size() == 1, "one device");
    check_near(densities.devices[0].white[0], 25e-24 - 16e-24, 1e-30, "white at 10 kHz");
    check_near(densities.devices[0].flicker[0], 16e-24, 1e-30, "flicker at 10 kHz");
    check_near(densities.devices[0].white[1], 1.69e-24 - 0.25e-24, 1e-30, "white at 1 MHz");
}

void bad_densities_fail()
{
    auto read = [](const std::string& text) {
        std::istringstream input(text);
        isf::read_densities(input, "table");
    };
    check_throws([&] { read(""); }, "empty", "empty table");
    check_throws([&] { read("time a a.1overf\n1 1 1\n"); }, "frequency", "wrong first column");
    check_throws([&] { read("frequency a\n1 1\n"); }, "has no 'a.1overf'", "no flicker column");
    check_throws([&] { read("frequency a.1overf\n1 1\n"); }, "no total", "flicker alone");
    check_throws([&] { read("frequency a a.1overf\n1 1e-12 2e-12\n"); }, "more flicker", "flicker above total");
    check_throws([&] { read("frequency a a.1overf\n1 1e-12 x\n"); }, "line 2", "garbled number");
    check_throws([&] { read("frequency a a.1overf\n1 1e-12\n"); }, "fields", "short row");
    check_throws([&] { read("frequency a a.1overf\n10 1e-12 1e-13\n1 1e-12 1e-13\n"); }, "rise", "falling frequency");
    check_throws([&] { read("frequency a a.1overf\n"); }, "no rows", "header only");
}

// Phase noise against the formulas worked by hand

isf::Densities hand_densities()
{
    isf::Densities densities;
    densities.frequency = {1e4, 1e5, 1e6, 1e7};
    isf::DeviceNoise device{"m1", {}, {}};
    for (double f : densities.frequency) {
        device.white.push_back(1e-24);
        device.flicker.push_back(1e-18 / f);
    }
    densities.devices.push_back(device);
    return densities;
}

isf::NodeNoise hand_node(const std::string& name)
{
    isf::NodeNoise node;
    node.node = name;
    node.qmax = 1e-13;
    node.gamma = sampled([](double x) { return 0.1 + 0.4 * std::cos(x); }, 48);
    for (int k = 0; k < 8; ++k) {
        node.bias_phase.push_back(2 * pi * k / 8);
        node.densities.push_back(hand_densities());
    }
    return node;
}

void hand_case()
{
    // gamma_rms^2 = 0.09, gamma_dc = 0.1, qmax = 0.1 pC, white 1e-24 A^2/Hz, flicker 1e-18/f A^2/Hz:
    // L = gamma^2 S / (8 pi^2 f^2 qmax^2), 8 pi^2 = 78.9568
    check_near(isf::white_sideband(0.3, 1e-24, 1e-13, 1e6) / 1.13986e-13, 1, 1e-4, "white formula");
    check_near(isf::flicker_sideband(0.1, 1e-24, 1e-13, 1e6) / 1.26651e-14, 1, 1e-4, "flicker formula");

    const auto noise = isf::phase_noise({hand_node("a")});
    check_near(noise.white[2] / 1.13986e-13, 1, 1e-3, "white at 1 MHz");
    check_near(noise.flicker[2] / 1.26651e-14, 1, 1e-3, "flicker at 1 MHz");
    check_near(noise.white[0] / 1.13986e-9, 1, 1e-3, "white at 10 kHz, 1/f^2");
    check_near(noise.flicker[0] / 1.26651e-8, 1, 1e-3, "flicker at 10 kHz, 1/f^3");
    check_near(isf::sideband_at(noise, 1e6) / (1.13986e-13 + 1.26651e-14), 1, 1e-3, "total at 1 MHz");

    // two nodes add, in either order
    const auto both = isf::phase_noise({hand_node("a"), hand_node("b")});
    check_near(both.white[2] / noise.white[2], 2, 1e-9, "two nodes");
}

void cyclostationary_white()
{
    // noise only where gamma is 1 and none where it is 0 counts half the cycle
    isf::NodeNoise node = hand_node("a");
    node.gamma = {{0.01, 1}, {pi - 0.01, 1}, {pi + 0.01, 0}, {2 * pi - 0.01, 0}};
    node.bias_phase = {0.5, 1.5, 2.5, 3.5, 4.5, 5.5};
    node.densities.assign(6, hand_densities());
    const auto noise = isf::phase_noise({node});
    // gamma^2 at the bias points is 1, 1, 1, 0, 0, 0
    check_near(noise.white[2] / isf::white_sideband(std::sqrt(0.5), 1e-24, 1e-13, 1e6), 1, 1e-9,
               "half the cycle");
}

void bad_noise_fails()
{
    check_throws([] { isf::phase_noise({}); }, "no nodes", "no nodes");
    check_throws([] {
        auto node = hand_node("a");
        node.bias_phase.pop_back();
        isf::phase_noise({node});
    }, "bias points", "a phase missing");
    check_throws([] {
        auto node = hand_node("a");
        node.densities[3].devices[0].name = "m2";
        isf::phase_noise({node});
    }, "in place of", "device names differ");
    check_throws([] {
        auto node = hand_node("a");
        node.densities[3].frequency[1] = 2e5;
        isf::phase_noise({node});
    }, "frequencies", "frequencies differ");
    check_throws([] { isf::sideband_at(isf::phase_noise({hand_node("a")}), 2e7); }, "outside", "beyond the table");
}

// Integrated jitter of a 1/f^2 sideband, with and without the high pass

void jitter_known()
{
    isf::PhaseNoise noise;
    const double a = 1e-3; // L = a / f^2
    for (double f = 1e3; f <= 1e9 * 1.001; f *= 10) {
        noise.frequency.push_back(f);
        noise.white.push_back(a / (f * f));
        noise.flicker.push_back(0);
    }
    const double f0 = 800e6;
    const double free = std::sqrt(2 * a * (1 / 1e4 - 1 / 25e6)) / (2 * pi * f0);
    check_near(isf::integrated_jitter(noise, f0, 1e4, 25e6, 0) / free, 1, 1e-3, "free-running jitter");
    const double corner = 2e6;
    const double shaped = std::sqrt(2 * a / corner * (std::atan(25e6 / corner) - std::atan(1e4 / corner))) /
                          (2 * pi * f0);
    check_near(isf::integrated_jitter(noise, f0, 1e4, 25e6, corner) / shaped, 1, 1e-3, "high-passed jitter");
    check_throws([&] { isf::integrated_jitter(noise, f0, 1e4, 2e9, 0); }, "outside", "range beyond the table");
}

}  // namespace

int main()
{
    return checks::run({
        {"known averages", known_averages},
        {"interpolation wraps", interpolation_wraps},
        {"bad samples fail", bad_samples_fail},
        {"sine kicks", sine_kicks},
        {"sine kick phases", sine_kick_phases},
        {"reference must pair", reference_must_pair},
        {"square-ish kicks", squarish_kicks},
        {"charge scales gamma", charge_scales_gamma},
        {"bad kicks fail", bad_kicks_fail},
        {"bias of two nodes", bias_of_two_nodes},
        {"densities read", densities_read},
        {"bad densities fail", bad_densities_fail},
        {"hand case", hand_case},
        {"cyclostationary white", cyclostationary_white},
        {"bad noise fails", bad_noise_fails},
        {"jitter known", jitter_known},
    });
}

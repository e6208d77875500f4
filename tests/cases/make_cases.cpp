// Generates the loopmeas test cases: g++ -std=c++17 -O2 -o /tmp/make_cases tests/cases/make_cases.cpp && /tmp/make_cases tests/cases
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <string>
#include <utility>
#include <vector>

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ns = 1e-9;
constexpr double ps = 1e-12;

// Piecewise-linear signal, held at its end values outside its corners
struct Signal {
    std::string name;
    std::vector<std::pair<double, double>> corners;

    double at(double t) const
    {
        if (t <= corners.front().first)
            return corners.front().second;
        if (t >= corners.back().first)
            return corners.back().second;
        const auto after = std::upper_bound(corners.begin(), corners.end(), std::make_pair(t, -1e300));
        const auto before = after - 1;
        const double fraction = (t - before->first) / (after->first - before->first);
        return before->second + fraction * (after->second - before->second);
    }
};

// Clock low at zero, with linear ramps centred on the edge times
Signal clock(const std::string& name, std::vector<std::pair<double, bool>> edges, double transition, double high)
{
    std::sort(edges.begin(), edges.end());
    Signal signal{name, {{0.0, 0.0}}};
    double level = 0;
    for (const auto& [t, rising] : edges) {
        const double next = rising ? high : 0.0;
        signal.corners.push_back({t - transition / 2, level});
        signal.corners.push_back({t + transition / 2, next});
        level = next;
    }
    return signal;
}

std::vector<std::pair<double, bool>> pulses(const std::vector<double>& rises, double width)
{
    std::vector<std::pair<double, bool>> edges;
    for (double t : rises) {
        edges.push_back({t, true});
        edges.push_back({t + width, false});
    }
    return edges;
}

FILE* open_file(const std::string& path)
{
    FILE* file = std::fopen(path.c_str(), "w");
    if (!file) {
        std::perror(path.c_str());
        std::exit(1);
    }
    return file;
}

// Rows at every corner of every signal, so that interpolation between rows is exact
void write_table(const std::string& path, const std::vector<Signal>& signals, double stop)
{
    std::vector<double> times{0.0, stop};
    for (const Signal& signal : signals)
        for (const auto& corner : signal.corners)
            if (corner.first > 0 && corner.first < stop)
                times.push_back(corner.first);
    std::sort(times.begin(), times.end());
    times.erase(std::unique(times.begin(), times.end()), times.end());

    FILE* file = open_file(path);
    std::fprintf(file, " %-19s", "time");
    for (const Signal& signal : signals)
        std::fprintf(file, " %-19s", signal.name.c_str());
    std::fprintf(file, "\n");
    for (double t : times) {
        std::fprintf(file, " % .12e", t);
        for (const Signal& signal : signals)
            std::fprintf(file, " % .12e", signal.at(t));
        std::fprintf(file, "\n");
    }
    std::fclose(file);
}

void write_text(const std::string& path, const std::string& text)
{
    FILE* file = open_file(path);
    std::fputs(text.c_str(), file);
    std::fclose(file);
}

// 250 MHz clock with 1.5 ns high time, and the same clock at half swing
void make_clock(const std::string& folder)
{
    std::vector<double> rises;
    for (int k = 0; k < 10; ++k)
        rises.push_back(1 * ns + 4 * k * ns);
    Signal full = clock("v(ck)", pulses(rises, 1.5 * ns), 100 * ps, 1.8);
    Signal half = clock("v(ckh)", pulses(rises, 1.5 * ns), 100 * ps, 0.9);
    write_table(folder + "/clock.txt", {full, half}, 41 * ns);
}

// Clock whose periods alternate between 1.2 and 1.3 ns, as a ring's do when one
// node carries a divider: 12 rises from 1 ns, so 11 periods and 13.7 ns
void make_alternating(const std::string& folder)
{
    std::vector<double> rises{1 * ns};
    for (int k = 1; k < 12; ++k)
        rises.push_back(rises.back() + (k % 2 ? 1.2 : 1.3) * ns);
    Signal alternating = clock("v(ck)", pulses(rises, 0.6 * ns), 50 * ps, 1.8);
    write_table(folder + "/alternating.txt", {alternating}, 16 * ns);
}

// 400 MHz output edges with sinusoidal time errors at 50 MHz and 3.125 MHz
std::vector<std::pair<double, bool>> output_clock(double stop, double reference_ps, double slow_ps)
{
    std::vector<std::pair<double, bool>> edges;
    for (int n = 0;; ++n) {
        const double nominal = 2.3 * ns + n * 2.5 * ns;
        if (nominal + 1.25 * ns > stop - 1 * ns)
            break;
        const double error = reference_ps * ps * std::sin(2 * pi * 50e6 * nominal + 0.7) +
                             slow_ps * ps * std::sin(2 * pi * 3.125e6 * nominal + 1.9);
        edges.push_back({nominal + error, true});
        edges.push_back({nominal + 1.25 * ns, false});
    }
    return edges;
}

// 6 mA with the reference low and 4 mA with it high, following its ramps
Signal supply_current(const Signal& reference)
{
    Signal current{"i(vdd)", {}};
    for (const auto& [t, v] : reference.corners)
        current.corners.push_back({t, -(6e-3 - 2e-3 * v / 1.8)});
    return current;
}

// Phase step of 200 ps settling to a 30 ps static error, a 400 MHz output
// with time errors of 5 ps at 50 MHz and 2 ps at 3.125 MHz, and a supply
// drawing 5 mA on average from 1.75 V
void make_loop(const std::string& folder)
{
    const std::vector<double> deviation_ps{170, 90, 30, -8, -21, -16, -9, -3, 1, 2, 1, 0, 1,
                                           1,   1,  1,  1,  1,   1,   1,  0, 0, 0, 0, 0, 0};
    const double period = 20 * ns;
    const double stop = 515 * ns;

    std::vector<double> reference_rises;
    std::vector<double> feedback_rises;
    for (std::size_t k = 0; k < deviation_ps.size(); ++k) {
        reference_rises.push_back(2 * ns + k * period);
        feedback_rises.push_back(reference_rises.back() + (30 + deviation_ps[k]) * ps);
    }
    std::vector<double> gap_rises = feedback_rises;
    gap_rises.erase(gap_rises.begin() + 12);

    Signal reference = clock("v(ref)", pulses(reference_rises, 10 * ns), 100 * ps, 1.8);
    Signal feedback = clock("v(fb)", pulses(feedback_rises, 10 * ns), 100 * ps, 1.8);
    Signal gap = clock("v(fbgap)", pulses(gap_rises, 10 * ns), 100 * ps, 1.8);
    Signal output = clock("v(out)", output_clock(stop, 5, 2), 50 * ps, 1.8);
    Signal supply{"v(vdd)", {{0.0, 1.75}}};

    write_table(folder + "/loop.txt", {reference, feedback, output, supply_current(reference), supply, gap}, stop);
}

// 41 reference edges for the default windows: the same step, then 3 ps more
// error in the first half of the last 20 periods than in the second, and
// time errors of 3 ps at 50 MHz and 4 ps at 3.125 MHz. The short table stops
// after 30 edges.
void make_long_loop(const std::string& folder)
{
    std::vector<double> deviation_ps{170, 90, 30, -8, -21, -16, -9, -3, 1, 2};
    deviation_ps.resize(21, 0.0);
    deviation_ps.resize(31, 3.0);
    deviation_ps.resize(41, 0.0);
    const double period = 20 * ns;

    for (const auto& [name, count] : {std::make_pair(std::string("loop_long.txt"), std::size_t{41}),
                                      std::make_pair(std::string("loop_short.txt"), std::size_t{30})}) {
        const double stop = 2 * ns + (count - 1) * period + 13 * ns;
        std::vector<double> reference_rises;
        std::vector<double> feedback_rises;
        for (std::size_t k = 0; k < count; ++k) {
            reference_rises.push_back(2 * ns + k * period);
            feedback_rises.push_back(reference_rises.back() + (30 + deviation_ps[k]) * ps);
        }
        Signal reference = clock("v(ref)", pulses(reference_rises, 10 * ns), 100 * ps, 1.8);
        Signal feedback = clock("v(fb)", pulses(feedback_rises, 10 * ns), 100 * ps, 1.8);
        Signal output = clock("v(out)", output_clock(stop, 3, 4), 50 * ps, 1.8);
        write_table(folder + "/" + name, {reference, feedback, output, supply_current(reference)}, stop);
    }
}

// A closed loop relaxing towards 50 ps along two modes from its first edge at 2 ns: 20 ps
// slow (1.2 us) and 30 ps fast (0.12 us), 150 reference edges over 3 us
void make_relaxing(const std::string& folder)
{
    const double period = 20 * ns;
    const std::size_t count = 150;
    std::vector<double> reference_rises;
    std::vector<double> feedback_rises;
    for (std::size_t k = 0; k < count; ++k) {
        const double t = k * period;
        reference_rises.push_back(2 * ns + t);
        feedback_rises.push_back(reference_rises.back() +
                                 (50 + 20 * std::exp(-t / 1.2e-6) + 30 * std::exp(-t / 0.12e-6)) * ps);
    }
    Signal reference = clock("v(ref)", pulses(reference_rises, 10 * ns), 100 * ps, 1.8);
    Signal feedback = clock("v(fb)", pulses(feedback_rises, 10 * ns), 100 * ps, 1.8);
    write_table(folder + "/relaxing.txt", {reference, feedback}, 2 * ns + count * period);
}

// Mid-band frequency 4050 / (4.5 + b) MHz, vi tuning 9% down and 11% up,
// with vp points in band 2
void make_bands(const std::string& folder)
{
    std::string text = "# band vi vp f_mhz\n";
    char line[100];
    for (int b = 0; b < 16; ++b) {
        const double middle = 4050 / (4.5 + b);
        std::snprintf(line, sizeof line, "%d 0.35 0.9 %.6f\n%d 0.9 0.9 %.6f\n%d 1.4 0.9 %.6f\n", b, middle * 1.11, b,
                      middle, b, middle * 0.91);
        text += line;
        if (b == 2) {
            std::snprintf(line, sizeof line, "\n# proportional path\n2 0.9 0.4 %.6f\n2 0.9 1.4 %.6f\n", middle * 0.97,
                          middle * 1.15);
            text += line;
        }
    }
    write_text(folder + "/bands.txt", text);

    // band 7 left out
    std::string missing;
    std::size_t start = 0;
    while (start < text.size()) {
        const std::size_t end = text.find('\n', start) + 1;
        const std::string row = text.substr(start, end - start);
        if (row.compare(0, 2, "7 ") != 0)
            missing += row;
        start = end;
    }
    write_text(folder + "/bands_missing.txt", missing);

    std::string garbled = text;
    const std::size_t row = garbled.find("\n3 0.9 0.9 ");
    garbled.replace(row + 1, 10, "3 0.9 0.9x ");
    write_text(folder + "/bands_garbled.txt", garbled);
}

// Broken tables
void make_faults(const std::string& folder)
{
    const std::string header = " time                v(a)                \n";
    write_text(folder + "/empty.txt", "");
    write_text(folder + "/header_only.txt", header);
    write_text(folder + "/no_time.txt", " t                   v(a)                \n 0.0 0.0\n 1.0e-09 1.8\n");
    write_text(folder + "/short_row.txt", header + " 0.0 0.0\n 1.0e-09\n 2.0e-09 1.8\n");
    write_text(folder + "/bad_number.txt", header + " 0.0 0.0\n 1.0e-09 0.0\n 2.0e-09 1.8e+0O\n");
    write_text(folder + "/time_repeats.txt", header + " 0.0 0.0\n 1.0e-09 0.0\n 1.0e-09 1.8\n 2.0e-09 1.8\n");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: make_cases FOLDER\n");
        return 2;
    }
    const std::string folder = argv[1];
    make_clock(folder);
    make_alternating(folder);
    make_loop(folder);
    make_long_loop(folder);
    make_relaxing(folder);
    make_bands(folder);
    make_faults(folder);
    return 0;
}

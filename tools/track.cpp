// trackmeas: slewed-unit curve and vi window figures for band tracking
#include "track.hpp"
#include "meas.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <limits>
#include <map>
#include <sstream>

namespace track {

namespace {

using meas::split_fields;
using meas::comment_or_blank;

double number(const std::string& text, const std::string& where)
{
    errno = 0;
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || end != text.c_str() + text.size() || errno == ERANGE || !std::isfinite(value))
        throw Error(where + ": '" + text + "' is not a number");
    return value;
}

int whole(const std::string& text, const std::string& where)
{
    const double value = number(text, where);
    if (value != std::floor(value) || std::fabs(value) > 1e6)
        throw Error(where + ": '" + text + "' is not a whole number");
    return static_cast<int>(value);
}

// Bench voltages are printed with a few digits, so match them to 0.1 mV
bool same(double a, double b)
{
    return std::fabs(a - b) <= 1e-4;
}

}  // namespace

std::vector<UnitPoint> read_unit(std::istream& input, const std::string& source)
{
    std::vector<UnitPoint> points;
    std::string line;
    int count = 0;
    while (std::getline(input, line)) {
        ++count;
        if (comment_or_blank(line))
            continue;
        const std::string where = source + ":" + std::to_string(count);
        const auto fields = split_fields(line);
        if (fields.size() != 2)
            throw Error(where + ": expected 'gate_v freq_mhz'");
        points.push_back({number(fields[0], where), number(fields[1], where)});
    }
    if (points.empty())
        throw Error(source + ": no points");
    return points;
}

UnitFigures unit_figures(const std::vector<UnitPoint>& points, double vdd, double tolerance_ppm)
{
    if (!(vdd > 0))
        throw Error("vdd must be positive");
    if (points.size() < 3)
        throw Error("the unit curve needs at least three points");
    for (std::size_t k = 0; k < points.size(); ++k) {
        if (!(points[k].frequency_mhz > 0))
            throw Error("point " + std::to_string(k) + " has no positive frequency");
        if (k > 0 && !(points[k].gate > points[k - 1].gate))
            throw Error("gate voltages must rise from point to point");
    }
    if (std::fabs(points.front().gate) > 1e-3)
        throw Error("the unit curve must start with the gate at 0 V");
    if (std::fabs(points.back().gate - vdd) > 1e-3)
        throw Error("the unit curve must end with the gate at vdd");

    const double first = points.front().frequency_mhz;
    const double last = points.back().frequency_mhz;
    if (!(first > last))
        throw Error("turning the unit on does not lower the frequency");

    UnitFigures figures{};
    figures.largest_rise_ppm = 0;
    for (std::size_t k = 0; k < points.size(); ++k) {
        figures.share.push_back((first - points[k].frequency_mhz) / (first - last));
        if (k > 0) {
            const double rise = 1e6 * (points[k].frequency_mhz - points[k - 1].frequency_mhz) /
                                points[k - 1].frequency_mhz;
            figures.largest_rise_ppm = std::max(figures.largest_rise_ppm, rise);
        }
    }
    figures.monotonic = figures.largest_rise_ppm <= tolerance_ppm;
    figures.step_pct = 100 * (first - last) / first;

    const UnitPoint& top = points[points.size() - 1];
    const UnitPoint& below = points[points.size() - 2];
    figures.top_ppm_per_mv = 1e6 * (below.frequency_mhz - top.frequency_mhz) / top.frequency_mhz /
                             (1e3 * (top.gate - below.gate));
    figures.bottom_ppm_per_mv = 1e6 * (first - points[1].frequency_mhz) / first / (1e3 * points[1].gate);
    return figures;
}

std::vector<WindowPoint> read_window(std::istream& input, const std::string& source)
{
    std::vector<WindowPoint> points;
    std::string line;
    int count = 0;
    while (std::getline(input, line)) {
        ++count;
        if (comment_or_blank(line))
            continue;
        const std::string where = source + ":" + std::to_string(count);
        const auto fields = split_fields(line);
        if (fields.size() != 3)
            throw Error(where + ": expected 'band vi freq_mhz'");
        points.push_back({whole(fields[0], where), number(fields[1], where), number(fields[2], where)});
    }
    if (points.empty())
        throw Error(source + ": no points");
    return points;
}

WindowFigures window_figures(const std::vector<WindowPoint>& points, double vmid, double vt_hi, double vt_lo)
{
    if (!(vt_hi > vmid && vmid > vt_lo))
        throw Error("the thresholds must sit either side of vmid, VT_HI above");

    // frequency of each band at vmid, VT_HI and VT_LO
    constexpr double none = std::numeric_limits<double>::quiet_NaN();
    std::vector<double> mid(band_count, none), high(band_count, none), low(band_count, none);
    for (const WindowPoint& point : points) {
        const std::string name = "band " + std::to_string(point.band);
        if (point.band < 0 || point.band >= band_count)
            throw Error(name + " is not one of 0 to 15");
        if (!(point.frequency_mhz > 0))
            throw Error(name + " has a point without a positive frequency");
        double* slot = nullptr;
        if (same(point.vi, vmid))
            slot = &mid[point.band];
        else if (same(point.vi, vt_hi))
            slot = &high[point.band];
        else if (same(point.vi, vt_lo))
            slot = &low[point.band];
        else
            throw Error(name + " has a point at vi = " + std::to_string(point.vi) +
                        " V, which is neither vmid nor a threshold");
        if (!std::isnan(*slot))
            throw Error(name + " has two points at vi = " + std::to_string(point.vi) + " V");
        *slot = point.frequency_mhz;
    }
    for (int b = 0; b < band_count; ++b) {
        const std::string name = "band " + std::to_string(b);
        if (std::isnan(mid[b]) || std::isnan(high[b]) || std::isnan(low[b]))
            throw Error(name + " lacks a point at vmid, VT_HI or VT_LO");
        if (!(high[b] > mid[b] && mid[b] > low[b]))
            throw Error(name + " does not rise with vi through the window");
        if (b > 0 && !(mid[b - 1] > mid[b]))
            throw Error(name + " is not slower than band " + std::to_string(b - 1) + " at vmid");
    }

    WindowFigures figures{};
    for (int b = 1; b < band_count; ++b)
        figures.hi_share.push_back((high[b] - mid[b]) / (mid[b - 1] - mid[b]));
    for (int b = 0; b + 1 < band_count; ++b)
        figures.lo_share.push_back((mid[b] - low[b]) / (mid[b] - mid[b + 1]));
    const auto hi = std::minmax_element(figures.hi_share.begin(), figures.hi_share.end());
    const auto lo = std::minmax_element(figures.lo_share.begin(), figures.lo_share.end());
    figures.hi_share_min = *hi.first;
    figures.hi_share_max = *hi.second;
    figures.lo_share_min = *lo.first;
    figures.lo_share_max = *lo.second;

    // After a step the loop holds the frequency it had at the threshold. Both
    // distances to the new band's thresholds count, in steps between the two bands.
    figures.margin_min_steps = std::numeric_limits<double>::infinity();
    auto consider = [&figures](double margin, int band, int direction) {
        if (margin < figures.margin_min_steps) {
            figures.margin_min_steps = margin;
            figures.margin_band = band;
            figures.margin_direction = direction;
        }
    };
    for (int b = 1; b < band_count; ++b) {
        const double step = mid[b - 1] - mid[b];
        const double target = high[b];
        consider((target - low[b - 1]) / step, b, -1);
        consider((high[b - 1] - target) / step, b, -1);
    }
    for (int b = 0; b + 1 < band_count; ++b) {
        const double step = mid[b] - mid[b + 1];
        const double target = low[b];
        consider((high[b + 1] - target) / step, b, +1);
        consider((target - low[b + 1]) / step, b, +1);
    }
    return figures;
}

}  // namespace track

#ifndef TRACK_LIBRARY

namespace {

const char* const usage =
    "usage:\n"
    "  trackmeas unit FILE --vdd V [--tolerance-ppm P]\n"
    "      slewed unit from lines 'gate_v freq_mhz', gate from 0 V to vdd: unit_monotonic,\n"
    "      unit_rise_max_ppm, unit_step_pct, slopes at both ends and the share of the unit\n"
    "      at each point (unit_g_K_v, unit_x_K).\n"
    "  trackmeas window FILE --vmid V --vt-hi V --vt-lo V\n"
    "      thresholds in steps of reach from lines 'band vi freq_mhz', every band at vmid,\n"
    "      VT_HI and VT_LO: shares of the step to each neighbour and track_margin_min_steps.\n";

struct Usage {
    std::string message;
};

std::map<std::string, double> options(int argc, char** argv, int first, const std::vector<std::string>& names,
                                      const std::vector<std::string>& required)
{
    std::map<std::string, double> values;
    for (int k = first; k < argc; k += 2) {
        const std::string name = argv[k];
        if (std::find(names.begin(), names.end(), name) == names.end())
            throw Usage{"unknown option " + name};
        if (k + 1 >= argc)
            throw Usage{name + " needs a value"};
        values[name] = track::number(argv[k + 1], name);
    }
    for (const std::string& name : required)
        if (!values.count(name))
            throw Usage{name + " is required"};
    return values;
}

std::ifstream open(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw track::Error("cannot read " + path);
    return input;
}

void print(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
}

int run_unit(int argc, char** argv)
{
    if (argc < 3)
        throw Usage{"unit needs a file"};
    const auto values = options(argc, argv, 3, {"--vdd", "--tolerance-ppm"}, {"--vdd"});
    auto input = open(argv[2]);
    const auto points = track::read_unit(input, argv[2]);
    const double tolerance = values.count("--tolerance-ppm") ? values.at("--tolerance-ppm") : 5;
    const auto figures = track::unit_figures(points, values.at("--vdd"), tolerance);
    print("unit_monotonic", figures.monotonic ? 1 : 0);
    print("unit_rise_max_ppm", figures.largest_rise_ppm);
    print("unit_step_pct", figures.step_pct);
    print("unit_top_ppm_per_mv", figures.top_ppm_per_mv);
    print("unit_bottom_ppm_per_mv", figures.bottom_ppm_per_mv);
    for (std::size_t k = 0; k < points.size(); ++k) {
        print("unit_g_" + std::to_string(k) + "_v", points[k].gate);
        print("unit_x_" + std::to_string(k), figures.share[k]);
    }
    return 0;
}

int run_window(int argc, char** argv)
{
    if (argc < 3)
        throw Usage{"window needs a file"};
    const auto values = options(argc, argv, 3, {"--vmid", "--vt-hi", "--vt-lo"}, {"--vmid", "--vt-hi", "--vt-lo"});
    auto input = open(argv[2]);
    const auto points = track::read_window(input, argv[2]);
    const auto figures = track::window_figures(points, values.at("--vmid"), values.at("--vt-hi"), values.at("--vt-lo"));
    print("vt_hi_share_min", figures.hi_share_min);
    print("vt_hi_share_max", figures.hi_share_max);
    print("vt_lo_share_min", figures.lo_share_min);
    print("vt_lo_share_max", figures.lo_share_max);
    print("track_margin_min_steps", figures.margin_min_steps);
    print("track_margin_band", figures.margin_band);
    print("track_margin_direction", figures.margin_direction);
    for (std::size_t k = 0; k < figures.hi_share.size(); ++k)
        print("vt_hi_share_b" + std::to_string(k + 1), figures.hi_share[k]);
    for (std::size_t k = 0; k < figures.lo_share.size(); ++k)
        print("vt_lo_share_b" + std::to_string(k), figures.lo_share[k]);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        if (argc < 2)
            throw Usage{"no command"};
        const std::string command = argv[1];
        if (command == "unit")
            return run_unit(argc, argv);
        if (command == "window")
            return run_window(argc, argv);
        throw Usage{"unknown command " + command};
    } catch (const Usage& problem) {
        std::fprintf(stderr, "trackmeas: %s\n%s", problem.message.c_str(), usage);
        return 2;
    } catch (const track::Error& problem) {
        std::fprintf(stderr, "trackmeas: %s\n", problem.what());
        return 1;
    }
}

#endif

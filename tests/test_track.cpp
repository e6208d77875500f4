// Known-answer tests of the band tracking figures
#include "checks.hpp"
#include "../tools/track.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

namespace {

const std::string cases = "tests/cases/";

using checks::check;
using checks::check_near;

void check_throws(const std::function<void()>& action, const std::string& what)
{
    checks::check_throws<track::Error>(action, "", what);
}

std::vector<track::WindowPoint> window_file(const std::string& name)
{
    std::ifstream input(cases + name);
    check(static_cast<bool>(input), "cannot open " + name);
    return track::read_window(input, name);
}

// unit curve

void unit_known_answer()
{
    const std::vector<track::UnitPoint> points = {{0, 800}, {0.4, 800}, {0.6, 790}, {0.9, 740},
                                                  {1.2, 705}, {1.5, 701}, {1.8, 700}};
    const auto figures = track::unit_figures(points, 1.8);
    check(figures.monotonic, "a falling curve is monotonic");
    check_near(figures.step_pct, 12.5, 1e-9, "step");
    const double shares[] = {0, 0, 0.1, 0.6, 0.95, 0.99, 1};
    for (int k = 0; k < 7; ++k)
        check_near(figures.share[k], shares[k], 1e-12, "share " + std::to_string(k));
    check_near(figures.top_ppm_per_mv, 1e6 / 700 / 300, 1e-9, "top slope");
    check_near(figures.bottom_ppm_per_mv, 0, 1e-12, "bottom slope");
}

void unit_rise_is_caught()
{
    const std::vector<track::UnitPoint> points = {{0, 800}, {0.2, 800}, {0.4, 800.016}, {0.9, 740}, {1.8, 700}};
    const auto strict = track::unit_figures(points, 1.8);
    check(!strict.monotonic, "a 20 ppm rise breaks monotonicity at 5 ppm");
    check_near(strict.largest_rise_ppm, 20, 1e-6, "largest rise");
    check(track::unit_figures(points, 1.8, 25).monotonic, "a 20 ppm rise passes at 25 ppm");
}

void unit_rejects_bad_curves()
{
    const double vdd = 1.8;
    check_throws([&] { track::unit_figures({{0, 800}, {0.9, 740}, {0.6, 790}, {1.8, 700}}, vdd); }, "unsorted gates");
    check_throws([&] { track::unit_figures({{0.1, 800}, {0.9, 740}, {1.8, 700}}, vdd); }, "a start above 0 V");
    check_throws([&] { track::unit_figures({{0, 800}, {0.9, 740}, {1.5, 700}}, vdd); }, "an end short of vdd");
    check_throws([&] { track::unit_figures({{0, 700}, {0.9, 740}, {1.8, 800}}, vdd); }, "a unit that raises f");
    check_throws([&] { track::unit_figures({{0, 800}, {1.8, 700}}, vdd); }, "two points");
    check_throws([&] { track::unit_figures({{0, 800}, {0.9, 0}, {1.8, 700}}, vdd); }, "a zero frequency");
}

void unit_reader()
{
    std::ifstream good(cases + "track_unit.txt");
    check(track::read_unit(good, "track_unit.txt").size() == 7, "seven points in track_unit.txt");
    std::ifstream garbled(cases + "track_unit_garbled.txt");
    check_throws([&] { track::read_unit(garbled, "track_unit_garbled.txt"); }, "a line with three fields");
    std::istringstream empty("# comment only\n\n");
    check_throws([&] { track::read_unit(empty, "empty"); }, "a file without points");
}

// vi window

void window_known_answer()
{
    const auto figures = track::window_figures(window_file("track_window.txt"), 0.9, 1.15, 0.7);
    check(figures.hi_share.size() == 15 && figures.lo_share.size() == 15, "15 shares each way");
    check_near(figures.hi_share_min, 0.6, 1e-9, "VT_HI share min");
    check_near(figures.hi_share_max, 0.6, 1e-9, "VT_HI share max");
    check_near(figures.lo_share_min, 0.45, 1e-9, "VT_LO share min");
    check_near(figures.lo_share_max, 0.7, 1e-9, "VT_LO share max");
    check_near(figures.lo_share[3], 0.6, 1e-9, "VT_LO share of band 3");
    check_near(figures.margin_min_steps, 0.05, 1e-9, "least margin");
    check(figures.margin_band == 8 && figures.margin_direction == -1, "the worst step is band 8 down to 7");
}

void window_order_does_not_matter()
{
    const auto forward = track::window_figures(window_file("track_window.txt"), 0.9, 1.15, 0.7);
    const auto reversed = track::window_figures(window_file("track_window_reversed.txt"), 0.9, 1.15, 0.7);
    check_near(reversed.margin_min_steps, forward.margin_min_steps, 1e-12, "least margin in reverse order");
    check(reversed.margin_band == forward.margin_band, "worst band in reverse order");
    check_near(reversed.lo_share_min, forward.lo_share_min, 1e-12, "VT_LO share in reverse order");
}

void window_scales_with_the_step()
{
    // Every step 50 MHz and VT_HI 15 MHz above vmid: a share of 0.3, not 0.6 or 0.15.
    std::vector<track::WindowPoint> points;
    for (int b = 0; b < track::band_count; ++b) {
        const double mid = 1000 - 50 * b;
        points.push_back({b, 0.9, mid});
        points.push_back({b, 1.15, mid + 15});
        points.push_back({b, 0.7, mid - 35});
    }
    const auto figures = track::window_figures(points, 0.9, 1.15, 0.7);
    check_near(figures.hi_share_min, 0.3, 1e-9, "VT_HI share at 50 MHz steps");
    check_near(figures.lo_share_max, 0.7, 1e-9, "VT_LO share at 50 MHz steps");
    check_near(figures.margin_min_steps, 0.0, 1e-9, "a share of 0.3 and 0.7 leaves no margin");
}

void window_rejects_bad_input()
{
    const auto points = window_file("track_window.txt");
    check_throws([&] { track::window_figures(points, 0.9, 0.7, 1.15); }, "swapped thresholds");
    check_throws([&] { track::window_figures(window_file("track_window_missing.txt"), 0.9, 1.15, 0.7); },
                 "a missing VT_HI point");
    check_throws([&] { window_file("track_window_garbled.txt"); }, "a frequency that is not a number");
    auto extra = points;
    extra.push_back({16, 0.9, 50});
    check_throws([&] { track::window_figures(extra, 0.9, 1.15, 0.7); }, "band 16");
    auto stray = points;
    stray.push_back({4, 0.8, 1180});
    check_throws([&] { track::window_figures(stray, 0.9, 1.15, 0.7); }, "a point off the three voltages");
    auto swapped = points;
    for (auto& point : swapped)
        if (point.band == 5 && point.vi == 0.9)
            point.frequency_mhz = 1200;
    check_throws([&] { track::window_figures(swapped, 0.9, 1.15, 0.7); }, "a band faster than the one before");
}

}  // namespace

int main()
{
    const std::vector<std::pair<const char*, void (*)()>> tests = {
        {"unit_known_answer", unit_known_answer},
        {"unit_rise_is_caught", unit_rise_is_caught},
        {"unit_rejects_bad_curves", unit_rejects_bad_curves},
        {"unit_reader", unit_reader},
        {"window_known_answer", window_known_answer},
        {"window_order_does_not_matter", window_order_does_not_matter},
        {"window_scales_with_the_step", window_scales_with_the_step},
        {"window_rejects_bad_input", window_rejects_bad_input},
    };
    return checks::run(tests);
}

// Band tracking figures of the oscillator bench: the slewed unit and the vi window
#pragma once

#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace track {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Slewed unit: ring frequency against the gate voltage of one unit
struct UnitPoint {
    double gate;
    double frequency_mhz;
};

struct UnitFigures {
    bool monotonic;
    double largest_rise_ppm;   // worst rise of frequency with gate voltage
    double step_pct;           // frequency step from gate at 0 to gate at vdd
    std::vector<double> share; // unit in effect at each point, 0 at the first and 1 at the last
    double top_ppm_per_mv;     // frequency slope between the last two points
    double bottom_ppm_per_mv;  // frequency slope between the first two points
};

std::vector<UnitPoint> read_unit(std::istream& input, const std::string& source);

// Points must start at a gate of 0 V and end at vdd. A rise of more than
// tolerance_ppm between neighbours makes the curve non-monotonic.
UnitFigures unit_figures(const std::vector<UnitPoint>& points, double vdd, double tolerance_ppm = 5);

// Vi window in steps of reach: every band at vmid, at VT_HI and at VT_LO
struct WindowPoint {
    int band;
    double vi;
    double frequency_mhz;
};

struct WindowFigures {
    std::vector<double> hi_share; // bands 1 to 15: VT_HI as a share of the step to band b - 1
    std::vector<double> lo_share; // bands 0 to 14: VT_LO as a share of the step to band b + 1
    double hi_share_min;
    double hi_share_max;
    double lo_share_min;
    double lo_share_max;
    double margin_min_steps;      // least distance inside the thresholds after a step
    int margin_band;              // band the worst step starts from
    int margin_direction;         // +1: step to band + 1 (vi was low), -1: step to band - 1
};

constexpr int band_count = 16;

std::vector<WindowPoint> read_window(std::istream& input, const std::string& source);
WindowFigures window_figures(const std::vector<WindowPoint>& points, double vmid, double vt_hi, double vt_lo);

}  // namespace track

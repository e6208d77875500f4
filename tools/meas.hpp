// Waveform measurements for the PLL benches
#pragma once

#include <cstddef>
#include <istream>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

namespace meas {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// ngspice wrdata table, column 0 is time
struct Waveform {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& time() const { return columns.front(); }
    const std::vector<double>& column(const std::string& name) const;
    bool has_column(const std::string& name) const;
};

Waveform read_waveform(std::istream& input, const std::string& source);
Waveform load_waveform(const std::string& path);

double parse_number(const std::string& text, const std::string& what);

// Blank-separated fields of a line, and whether a line is blank or a '#' comment
std::vector<std::string> split_fields(const std::string& line);
bool comment_or_blank(const std::string& line);

// A number with an optional SPICE scale suffix (f p n u m k meg g t)
double parse_quantity(const std::string& text, const std::string& what);
double column_max(const std::vector<double>& values);

// Window checks
void check_window(const std::vector<double>& time, double start, double stop);

// Edges
enum class Slope { rise, fall };

// The hysteresis band is the given fraction of the distance from the
// threshold to each rail, with the rails taken as the signal's own extremes.
std::vector<double> edge_times(const std::vector<double>& time, const std::vector<double>& value,
                               double threshold, Slope slope, double hysteresis = 0.1);

std::vector<double> edges_between(const std::vector<double>& edges, double start, double stop);

double frequency(const std::vector<double>& edges, double start, double stop);

// The same from an even number of periods between the first edge in the window and the
// last edge that keeps the count even, for a clock whose periods alternate in length
double frequency_even(const std::vector<double>& edges, double start, double stop);
double mean_period(const std::vector<double>& edges);

// Phase error at each reference edge
struct PhaseSample {
    double time;
    double error;
};

std::vector<PhaseSample> phase_errors(const std::vector<double>& reference, const std::vector<double>& feedback,
                                      double start, double stop);

// First reference edge at or after start with a feedback edge inside half a period
double first_paired_edge(const std::vector<double>& reference, const std::vector<double>& feedback, double start);

// Step response and lock figures
struct LockFigures {
    double start_error;
    double peak_error;
    double settling_time;
    double wander;
    double static_phase;
    double mean_phase;
    double window_halves;
    double about;                // level that overshoot and settling are taken about
    std::size_t settled_cycles;  // trailing errors within the band about that level
    std::size_t cycles;
};

// Overshoot and settling are taken about the level 'about', or about the mean of the
// final window when it is NaN
LockFigures lock_figures(const std::vector<PhaseSample>& samples, std::size_t last = 20, double band = 10e-12,
                         double about = std::numeric_limits<double>::quiet_NaN());

// Least-squares slope of the phase errors against time (seconds per second)
double phase_slope(const std::vector<PhaseSample>& samples);

// Phase error relaxing to a level along the loop's two modes, e = level + slow
// exp(-(t - origin)/tau_slow) + fast exp(-(t - origin)/tau_fast), with both time constants
// given. Level and slow part come from a window that starts once the fast part has
// fallen below fast_limit; the fast part is then taken from the edges ahead of it, the
// first skip edges left out, since vp's own pole adds a transient of a few cycles there.
struct Relaxation {
    double level;
    double slow;  // at the origin
    double fast;  // at the origin
    double rms;   // residual over the window
    double window_start;
    std::size_t window_count;
};

Relaxation fit_relaxation(const std::vector<PhaseSample>& samples, double origin, double tau_slow, double tau_fast,
                          double fast_limit, std::size_t min_window, std::size_t skip = 1);

// One exponential with its time constant free, e = level + amplitude exp(-(t - origin)/tau).
// tau_low and tau_high bound the time constants whose residual lies within 20% (and at
// least 5 fs) of the best, so a window too short to fix tau shows a wide range.
struct ExponentialFit {
    double level;
    double amplitude;  // at the origin
    double tau;
    double tau_low;
    double tau_high;
    double rms;
    std::size_t count;
};

ExponentialFit fit_exponential(const std::vector<PhaseSample>& samples, double origin);

// Spurs from output edge times. The window must hold a whole number of periods
// of every spur frequency, and the spurs are fitted together with the carrier.
struct SpurFigures {
    double amplitude;
    double period;
    double dbc;
    std::size_t edges;
};

std::vector<SpurFigures> edge_spurs(const std::vector<double>& edges, double start, double stop,
                                    const std::vector<double>& spur_hz);

// Parameter records of the block measurements: a name and its fields, '#' starts a comment
struct Record {
    std::string name;
    std::vector<std::string> fields;
    std::size_t line;
};

std::vector<Record> read_records(std::istream& input, const std::string& source);

// Locked state at pump CODE. In lock the integral pump delivers no net charge per cycle,
// which sets the static phase error, and vp sits above vmid by the proportional pump's
// average current through Rp and vmid's own source resistance.
struct LockPoint {
    double static_phase;         // t_fb - t_ref
    double integral_charge;      // into vi per cycle at zero phase error, leakage included
    double proportional_charge;  // into vp per cycle in lock
    double vmid;
    double vp;
};

LockPoint lock_point(const std::vector<Record>& records, int code, double reference_hz);

// Time average of a piecewise-linear column over a window inside the data
double time_average(const std::vector<double>& time, const std::vector<double>& values, double start, double stop);

// Share of a window in which two columns lie on opposite sides of a threshold: near 1 for
// a ring's two rails in antiphase, near 0 in phase
double opposite_share(const std::vector<double>& time, const std::vector<double>& first,
                      const std::vector<double>& second, double threshold, double start, double stop);

// Supply power
double average_power(const std::vector<double>& time, const std::vector<double>& current,
                     const std::vector<double>& voltage, double start, double stop);
double average_power(const std::vector<double>& time, const std::vector<double>& current, double voltage,
                     double start, double stop);

// Oscillator band table
struct BandPoint {
    int band;
    double vi;
    double vp;
    double frequency_mhz;
};

struct BandFigures {
    double f_low_mhz;
    double f_high_mhz;
    double overlap_min_pct;
    double c0_over_cu;
    double c15_over_c0;
    double reach_min_steps;
};

constexpr int band_count = 16;

std::vector<BandPoint> read_band_table(std::istream& input, const std::string& source);
BandFigures band_figures(const std::vector<BandPoint>& points, double vmid, double span_low_mhz = 500,
                         double span_high_mhz = 800);

}  // namespace meas

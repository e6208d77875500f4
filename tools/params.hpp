// Block measurements behind the loop model's parameter file
#pragma once

#include "meas.hpp"

#include <cstddef>
#include <istream>
#include <map>
#include <string>
#include <vector>

namespace params {

using meas::Error;

// 'name = number' lines as the decks print them
using Values = std::map<std::string, double>;

Values read_values(std::istream& input, const std::string& source);
Values load_values(const std::string& path);
double value(const Values& values, const std::string& name);

// Trapezoidal integral and time average, interpolated at both ends
double integral(const std::vector<double>& time, const std::vector<double>& value, double start, double stop);
double average(const std::vector<double>& time, const std::vector<double>& value, double start, double stop);

// PFD driving both pumps, over whole reference cycles
struct PfdColumns {
    std::string reference = "v(refo)";
    std::string feedback = "v(fb)";
    std::string up = "v(up)";
    std::string down = "v(dn)";
    std::string current_p = "i(vforce_p)";
    std::string current_i = "i(vforce_i)";
};

struct PfdFigures {
    double phase = 0;
    double charge_p = 0;
    double charge_i = 0;
    double overlap = 0;
    double charge_p_spread = 0;
    double charge_i_spread = 0;
    std::size_t cycles = 0;
};

PfdFigures pfd_figures(const meas::Waveform& wave, const PfdColumns& columns, double threshold, double period,
                       double from);

// Straight line through two runs, read at zero phase error
double at_zero_phase(double phase_a, double value_a, double phase_b, double value_b);

// Capacitance from the charge that a small step draws, averaged over whole clock periods
struct StepFigures {
    double charge = 0;
    double step = 0;
    double capacitance = 0;
};

StepFigures step_capacitance(const std::vector<double>& time, const std::vector<double>& clock,
                             const std::vector<double>& voltage, const std::vector<double>& current,
                             double threshold, double before, double after, int periods);

// Small-signal and DC passives
double capacitance_from_admittance(double frequency, double real, double imaginary);
double resistance_from_points(double voltage_a, double current_a, double voltage_b, double current_b);

// Frequency over scheduled windows of one run
struct Window {
    std::vector<double> levels;
    double start = 0;
    double stop = 0;
};

std::vector<Window> read_schedule(std::istream& input, const std::string& source, std::size_t level_count);
std::vector<Window> load_schedule(const std::string& path, std::size_t level_count);
std::vector<double> window_frequencies(const std::vector<double>& time, const std::vector<double>& clock,
                                       double threshold, const std::vector<Window>& windows, int min_periods);

// Ring table rows and the timing of the next run
struct RingRow {
    int band = 0;
    double vi = 0;
    double vp = 0;
    double frequency = 0;
};

std::vector<RingRow> read_ring_rows(std::istream& input, const std::string& source);
std::vector<RingRow> load_ring_rows(const std::string& path);

// vi on seven points across the window, vp at vmid and vmid +- 0.2 V
std::vector<std::vector<double>> ring_grid(double vdd);
std::vector<std::vector<double>> pilot_grid(double vdd);

// Expected period at each point of the next run, from the bands measured so far
struct PeriodEstimate {
    std::vector<double> points;
    double slow = 0;
    double fast = 0;
};

PeriodEstimate estimate_periods(const std::vector<RingRow>& rows, int band,
                                const std::vector<std::vector<double>>& points);

struct Plan {
    std::vector<Window> windows;
    double max_step = 0;
    double stop = 0;
};

Plan plan_windows(const std::vector<std::vector<double>>& points, const PeriodEstimate& periods,
                  double window_periods);

// Gate of unit band + 1 in tenths of VDD, in band at vi = vp = vmid
Plan plan_unit(const std::vector<RingRow>& rows, int band, double vdd);

// Rows of every band from the lowest measured to the highest: a band missing between two
// measured ones is interpolated linearly in period at each of their common points, and
// its number is added to filled
std::vector<RingRow> fill_bands(const std::vector<RingRow>& rows, std::vector<int>& filled);

// Band whose frequency at vi = vp = vmid lies nearest the target
int nearest_band(const std::vector<RingRow>& rows, double vmid, double frequency);

// Share of one bank unit against its gate voltage, 0 at the first point and 1 at the last
std::vector<double> unit_shares(const std::vector<double>& frequency);

// Delay through a chain of stages, each edge taken from the latest edge of the stage before
struct ChainFigures {
    std::vector<double> stage_delays;
    double total = 0;
    std::size_t edges = 0;
};

ChainFigures chain_delay(const std::vector<std::vector<double>>& stage_edges, double from);

// Lock window from per-cycle phase errors and the flags sampled at the end of each cycle
struct WindowSample {
    double phase = 0;
    bool early = false;
    bool late = false;
};

// Each edge lies between the largest phase error with its flag clear and the smallest with it set
struct LockWindow {
    double early_clear = 0;
    double early_set = 0;
    double late_clear = 0;
    double late_set = 0;
    double early = 0;
    double late = 0;
    double width = 0;
};

LockWindow lock_window(const std::vector<WindowSample>& samples);

// Phase errors for a finer sweep, count points across each bracket, late side negative
std::vector<double> refine_window(const LockWindow& window, int count);

std::vector<WindowSample> window_samples(const meas::Waveform& wave, const std::string& reference,
                                         const std::string& feedback, const std::string& early,
                                         const std::string& late, double threshold, double from,
                                         double read_after);

// Linear ramp time rail to rail, from the 25% and 75% crossings
double ramp_time(const std::vector<double>& time, const std::vector<double>& value, double low, double high,
                 double from);

// First rise of at_rail after it has been low at or after from, both before until
double flag_return(const std::vector<double>& time, const std::vector<double>& flag, double threshold, double from,
                   double until);

// bank_driver run: the moving line, at_rail and the ramp bus
struct RampWaves {
    const std::vector<double>& time;
    const std::vector<double>& line;
    const std::vector<double>& flag;
    const std::vector<double>& bus;
};

// The bus may sit this share of the supply from its starting rail as s rises
constexpr double bus_rail_tolerance = 0.03;

// An up move and a down move of one line, each slewed over more than 1 us, and the bus preset
// between them. The dead time is taken back from the 25% crossing along the linear move.
struct RampFigures {
    double up = 0;
    double down = 0;
    double mean = 0;
    double delay_up = 0;
    double delay_down = 0;
    double delay = 0;
    double flag_up = 0;
    double flag_down = 0;
    double flag = 0;
    double preset = 0;
};

RampFigures slewed_ramp(const RampWaves& waves, double vdd, double up_from, double down_from, double preset_from);
RampFigures slewed_ramp(const meas::Waveform& wave, const std::string& line, const std::string& flag,
                        const std::string& bus, double vdd, double up_from, double down_from, double preset_from);

// Threshold from flags at a ladder of input levels, each flag set above (or below) the threshold,
// as the levels on either side of the one change
struct Bracket {
    double below = 0;
    double above = 0;
};

Bracket ladder_bracket(const std::vector<double>& levels, const std::vector<bool>& flags, bool set_above);
double threshold_from_ladder(const std::vector<double>& levels, const std::vector<bool>& flags, bool set_above);

// Parameter file
struct CheckSummary {
    std::size_t records = 0;
    std::size_t ring_points = 0;
};

CheckSummary check_parameters(std::istream& input, const std::string& source);

}  // namespace params

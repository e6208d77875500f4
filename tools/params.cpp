// params: block measurements behind the loop model's parameter file
#include "params.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iterator>
#include <iostream>
#include <limits>
#include <set>
#include <sstream>
#include <utility>

namespace params {

namespace {

constexpr double pi = 3.14159265358979323846;

using meas::split_fields;
using meas::comment_or_blank;

std::string text(double number)
{
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.9g", number);
    return buffer;
}

void check_columns(const std::vector<double>& time, const std::vector<double>& other, const std::string& what)
{
    if (other.size() != time.size())
        throw Error(what + " and time differ in length");
}

double value_at(const std::vector<double>& time, const std::vector<double>& value, double at)
{
    meas::check_window(time, at, at + 1e-30 + 1e-12 * std::fabs(at));
    const auto upper = std::upper_bound(time.begin(), time.end(), at);
    if (upper == time.begin())
        return value.front();
    if (upper == time.end())
        return value.back();
    const std::size_t k = upper - time.begin();
    const double share = (at - time[k - 1]) / (time[k] - time[k - 1]);
    return value[k - 1] + share * (value[k] - value[k - 1]);
}

// Running charge at every sample
std::vector<double> cumulative(const std::vector<double>& time, const std::vector<double>& value)
{
    std::vector<double> sum(time.size(), 0.0);
    for (std::size_t k = 1; k < time.size(); ++k)
        sum[k] = sum[k - 1] + 0.5 * (value[k] + value[k - 1]) * (time[k] - time[k - 1]);
    return sum;
}

// The single edge of a list inside [start, stop)
double only_edge(const std::vector<double>& edges, double start, double stop, const std::string& what)
{
    std::vector<double> inside;
    for (double t : edges)
        if (t >= start && t < stop)
            inside.push_back(t);
    if (inside.size() != 1)
        throw Error(std::to_string(inside.size()) + " " + what + " edges in the cycle at " + text(start) +
                    " s, expected one");
    return inside.front();
}

double first_after(const std::vector<double>& edges, double after, double before, const std::string& what)
{
    const auto found = std::upper_bound(edges.begin(), edges.end(), after);
    if (found == edges.end() || *found >= before)
        throw Error("no " + what + " edge between " + text(after) + " and " + text(before) + " s");
    return *found;
}

}  // namespace

// Values

Values read_values(std::istream& input, const std::string& source)
{
    Values values;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(input, line)) {
        ++line_number;
        if (comment_or_blank(line))
            continue;
        const std::string where = source + ": line " + std::to_string(line_number);
        const std::vector<std::string> fields = split_fields(line);
        if (fields.size() != 3 || fields[1] != "=")
            throw Error(where + ": expected 'name = number'");
        if (values.count(fields[0]))
            throw Error(where + ": '" + fields[0] + "' appears twice");
        values[fields[0]] = meas::parse_number(fields[2], where);
    }
    if (input.bad())
        throw Error(source + ": read error");
    if (values.empty())
        throw Error(source + ": no values");
    return values;
}

Values load_values(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw Error(path + ": cannot open");
    return read_values(input, path);
}

double value(const Values& values, const std::string& name)
{
    const auto found = values.find(name);
    if (found == values.end())
        throw Error("no value '" + name + "'");
    return found->second;
}

// Integrals

double integral(const std::vector<double>& time, const std::vector<double>& value, double start, double stop)
{
    check_columns(time, value, "value");
    meas::check_window(time, start, stop);
    double sum = 0;
    for (std::size_t k = 0; k + 1 < time.size(); ++k) {
        const double left = std::max(start, time[k]);
        const double right = std::min(stop, time[k + 1]);
        if (!(left < right))
            continue;
        const double slope = (value[k + 1] - value[k]) / (time[k + 1] - time[k]);
        const double at_left = value[k] + slope * (left - time[k]);
        const double at_right = value[k] + slope * (right - time[k]);
        sum += 0.5 * (at_left + at_right) * (right - left);
    }
    return sum;
}

double average(const std::vector<double>& time, const std::vector<double>& value, double start, double stop)
{
    return integral(time, value, start, stop) / (stop - start);
}

// PFD and pumps

PfdFigures pfd_figures(const meas::Waveform& wave, const PfdColumns& columns, double threshold, double period,
                       double from)
{
    if (!(period > 0))
        throw Error("reference period must be positive");
    const std::vector<double>& time = wave.time();
    const std::vector<double>& current_p = wave.column(columns.current_p);
    const std::vector<double>& current_i = wave.column(columns.current_i);
    const auto rising = [&](const std::string& name) {
        return meas::edge_times(time, wave.column(name), threshold, meas::Slope::rise);
    };
    const auto falling = [&](const std::string& name) {
        return meas::edge_times(time, wave.column(name), threshold, meas::Slope::fall);
    };
    const std::vector<double> reference = rising(columns.reference);
    const std::vector<double> feedback = rising(columns.feedback);
    const std::vector<double> up_rise = rising(columns.up);
    const std::vector<double> up_fall = falling(columns.up);
    const std::vector<double> down_rise = rising(columns.down);
    const std::vector<double> down_fall = falling(columns.down);

    PfdFigures figures;
    std::vector<double> charges_p;
    std::vector<double> charges_i;
    for (double edge : reference) {
        const double start = edge - period / 2;
        const double stop = edge + period / 2;
        if (start < from || stop > time.back())
            continue;

        // feedback edge nearest the reference edge
        const std::vector<double> near = meas::edges_between(feedback, start, stop);
        if (near.size() != 1)
            throw Error(std::to_string(near.size()) + " feedback edges within half a period of the reference edge at " +
                        text(edge) + " s, expected one");
        figures.phase += near.front() - edge;

        // pulses and their overlap
        const double up_start = only_edge(up_rise, start, stop, "up rising");
        const double down_start = only_edge(down_rise, start, stop, "dn rising");
        const double up_end = first_after(up_fall, up_start, stop, "up falling");
        const double down_end = first_after(down_fall, down_start, stop, "dn falling");
        const double overlap = std::min(up_end, down_end) - std::max(up_start, down_start);
        if (!(overlap > 0))
            throw Error("up and dn do not overlap in the cycle at " + text(edge) + " s");
        figures.overlap += overlap;

        charges_p.push_back(integral(time, current_p, start, stop));
        charges_i.push_back(integral(time, current_i, start, stop));
        ++figures.cycles;
    }
    if (figures.cycles < 2)
        throw Error(std::to_string(figures.cycles) + " whole reference cycles after " + text(from) +
                    " s, at least two are needed");

    const double count = static_cast<double>(figures.cycles);
    figures.phase /= count;
    figures.overlap /= count;
    for (double q : charges_p)
        figures.charge_p += q / count;
    for (double q : charges_i)
        figures.charge_i += q / count;
    const auto spread = [](const std::vector<double>& values) {
        const auto [low, high] = std::minmax_element(values.begin(), values.end());
        return *high - *low;
    };
    figures.charge_p_spread = spread(charges_p);
    figures.charge_i_spread = spread(charges_i);
    return figures;
}

double at_zero_phase(double phase_a, double value_a, double phase_b, double value_b)
{
    if (!(std::fabs(phase_b - phase_a) > 1e-15))
        throw Error("the two runs have the same phase error, no line through them");
    return value_b - phase_b * (value_b - value_a) / (phase_b - phase_a);
}

// Capacitance from a step

StepFigures step_capacitance(const std::vector<double>& time, const std::vector<double>& clock,
                             const std::vector<double>& voltage, const std::vector<double>& current,
                             double threshold, double before, double after, int periods)
{
    check_columns(time, clock, "clock");
    check_columns(time, voltage, "voltage");
    check_columns(time, current, "current");
    if (periods < 1)
        throw Error("the averages need at least one period");
    if (!(before < after))
        throw Error("the window before the step must end before the window after it begins");

    const std::vector<double> edges = meas::edge_times(time, clock, threshold, meas::Slope::rise);
    const auto last_before = std::upper_bound(edges.begin(), edges.end(), before);
    if (last_before - edges.begin() < periods + 1)
        throw Error("fewer than " + std::to_string(periods) + " clock periods before " + text(before) + " s");
    const double before_start = *(last_before - 1 - periods);
    const double before_stop = *(last_before - 1);
    const auto first_after = std::lower_bound(edges.begin(), edges.end(), after);
    if (edges.end() - first_after < periods + 1)
        throw Error("fewer than " + std::to_string(periods) + " clock periods after " + text(after) + " s");
    const double after_start = *first_after;
    const double after_stop = *(first_after + periods);

    // Averaging the running charge over whole periods takes the mean over every
    // phase of the cycle, which is the load the loop sees.
    const std::vector<double> charge = cumulative(time, current);
    StepFigures figures;
    figures.charge = average(time, charge, after_start, after_stop) - average(time, charge, before_start, before_stop);
    figures.step = average(time, voltage, after_start, after_stop) - average(time, voltage, before_start, before_stop);
    if (!(std::fabs(figures.step) > 1e-4))
        throw Error("the step moved the node by less than 0.1 mV");
    figures.capacitance = figures.charge / figures.step;
    if (!(figures.capacitance > 0))
        throw Error("the step drew charge of the wrong sign (" + text(figures.capacitance) + " F)");
    return figures;
}

// Passives

double capacitance_from_admittance(double frequency, double real, double imaginary)
{
    if (!(frequency > 0))
        throw Error("frequency must be positive");
    if (!std::isfinite(real) || !std::isfinite(imaginary))
        throw Error("admittance is not a number");
    const double capacitance = imaginary / (2 * pi * frequency);
    if (!(capacitance > 0))
        throw Error("admittance is not capacitive (" + text(capacitance) + " F)");
    return capacitance;
}

double resistance_from_points(double voltage_a, double current_a, double voltage_b, double current_b)
{
    if (!(std::fabs(current_b - current_a) > 0))
        throw Error("both points carry the same current");
    const double resistance = (voltage_b - voltage_a) / (current_b - current_a);
    if (!(resistance > 0) || !std::isfinite(resistance))
        throw Error("resistance is not positive (" + text(resistance) + " ohm)");
    return resistance;
}

// Scheduled windows

std::vector<Window> read_schedule(std::istream& input, const std::string& source, std::size_t level_count)
{
    std::vector<Window> windows;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(input, line)) {
        ++line_number;
        if (comment_or_blank(line))
            continue;
        const std::string where = source + ": line " + std::to_string(line_number);
        const std::vector<std::string> fields = split_fields(line);
        if (fields.size() != level_count + 2)
            throw Error(where + ": " + std::to_string(fields.size()) + " fields, expected " +
                        std::to_string(level_count) + " levels, start and stop");
        Window window;
        for (std::size_t i = 0; i < level_count; ++i)
            window.levels.push_back(meas::parse_number(fields[i], where));
        window.start = meas::parse_number(fields[level_count], where);
        window.stop = meas::parse_number(fields[level_count + 1], where);
        if (!(window.start < window.stop))
            throw Error(where + ": window is empty");
        windows.push_back(window);
    }
    if (input.bad())
        throw Error(source + ": read error");
    if (windows.empty())
        throw Error(source + ": no windows");
    return windows;
}

std::vector<Window> load_schedule(const std::string& path, std::size_t level_count)
{
    std::ifstream input(path);
    if (!input)
        throw Error(path + ": cannot open");
    return read_schedule(input, path, level_count);
}

std::vector<double> window_frequencies(const std::vector<double>& time, const std::vector<double>& clock,
                                       double threshold, const std::vector<Window>& windows, int min_periods)
{
    check_columns(time, clock, "clock");
    if (min_periods < 2)
        throw Error("a window needs at least two periods");
    const std::vector<double> rises = meas::edge_times(time, clock, threshold, meas::Slope::rise);
    const std::vector<double> falls = meas::edge_times(time, clock, threshold, meas::Slope::fall);
    std::vector<double> frequencies;
    for (const Window& window : windows) {
        meas::check_window(time, window.start, window.stop);

        // Either kind of edge will do, and the one that comes first leaves the most
        // periods, so a window of 2.5 periods always holds two.
        std::vector<double> inside = meas::edges_between(rises, window.start, window.stop);
        const std::vector<double> other = meas::edges_between(falls, window.start, window.stop);
        const auto enough = [&](const std::vector<double>& edges) {
            return edges.size() >= static_cast<std::size_t>(min_periods) + 1;
        };
        if (enough(other) && (!enough(inside) || other.front() < inside.front()))
            inside = other;
        if (!enough(inside))
            throw Error(std::to_string(inside.size()) + " edges of one kind between " + text(window.start) +
                        " and " + text(window.stop) + " s, at least " + std::to_string(min_periods + 1) +
                        " are needed");

        // div2 loads ck differently on alternate cycles, so take an even count of periods
        std::size_t periods = inside.size() - 1;
        if (periods % 2 == 1)
            --periods;
        frequencies.push_back(periods / (inside[periods] - inside.front()));
    }
    return frequencies;
}

// Ring table rows

std::vector<RingRow> read_ring_rows(std::istream& input, const std::string& source)
{
    std::vector<RingRow> rows;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(input, line)) {
        ++line_number;
        if (comment_or_blank(line))
            continue;
        const std::string where = source + ": line " + std::to_string(line_number);
        const std::vector<std::string> fields = split_fields(line);
        if (fields.size() != 5 || (fields[0] != "ring" && fields[0] != "ring_slow" && fields[0] != "ring_fast"))
            throw Error(where + ": expected 'ring BAND VI VP HZ'");
        RingRow row;
        const double band = meas::parse_number(fields[1], where);
        if (band != std::floor(band) || band < 0 || band > 15)
            throw Error(where + ": band '" + fields[1] + "' is not one of 0 to 15");
        row.band = static_cast<int>(band);
        row.vi = meas::parse_number(fields[2], where);
        row.vp = meas::parse_number(fields[3], where);
        row.frequency = meas::parse_number(fields[4], where);
        if (!(row.frequency > 0))
            throw Error(where + ": frequency must be positive");
        rows.push_back(row);
    }
    if (input.bad())
        throw Error(source + ": read error");
    return rows;
}

std::vector<RingRow> load_ring_rows(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw Error(path + ": cannot open");
    return read_ring_rows(input, path);
}

std::vector<std::vector<double>> ring_grid(double vdd)
{
    const double bottom = 0.35;
    const double top = vdd - 0.4;
    const double middle = vdd / 2;
    if (!(top > middle && middle > bottom))
        throw Error("the vi window does not hold vmid at " + text(vdd) + " V");
    // thirds on either side of vmid, so that vmid itself is a grid point
    std::vector<double> vi;
    for (int k = 0; k < 3; ++k)
        vi.push_back(bottom + k * (middle - bottom) / 3);
    for (int k = 0; k < 4; ++k)
        vi.push_back(middle + k * (top - middle) / 3);
    std::vector<std::vector<double>> points;
    for (double vp : {middle, middle - 0.2, middle + 0.2})
        for (double level : vi)
            points.push_back({level, vp});
    return points;
}

std::vector<std::vector<double>> pilot_grid(double vdd)
{
    const double middle = vdd / 2;
    return {{0.35, middle - 0.2}, {vdd - 0.4, middle + 0.2}};
}

PeriodEstimate estimate_periods(const std::vector<RingRow>& rows, int band,
                                const std::vector<std::vector<double>>& points)
{
    if (band < 0 || band > 15)
        throw Error("band " + std::to_string(band) + " is not one of 0 to 15");
    for (const std::vector<double>& point : points)
        if (point.size() != 2)
            throw Error("a ring point takes vi and vp");

    struct Known {
        double slow = 0;
        double fast = std::numeric_limits<double>::infinity();
        std::vector<RingRow> rows;
    };
    std::map<int, Known> measured;
    for (const RingRow& row : rows) {
        Known& known = measured[row.band];
        known.slow = std::max(known.slow, 1 / row.frequency);
        known.fast = std::min(known.fast, 1 / row.frequency);
        known.rows.push_back(row);
    }

    // Nothing measured yet: bounds that hold at every corner and drift end, so
    // that the pilot run finds its edges.
    PeriodEstimate estimate;
    if (measured.empty()) {
        estimate.slow = 1.76e-9 * (1 + 0.17 * band);
        estimate.fast = 0.45e-9;
        estimate.points.assign(points.size(), estimate.slow);
        return estimate;
    }

    // period growth per band, upper and lower bounds
    int nearest = measured.begin()->first;
    for (const auto& [known_band, known] : measured)
        if (std::abs(known_band - band) < std::abs(nearest - band))
            nearest = known_band;
    double up = 1.25;
    double down = 1.0;
    if (measured.size() >= 2) {
        int other = -1;
        for (const auto& [known_band, known] : measured)
            if (known_band != nearest && (other < 0 || std::abs(known_band - nearest) < std::abs(other - nearest)))
                other = known_band;
        const int low = std::min(nearest, other);
        const int high = std::max(nearest, other);
        const double ratio = std::clamp(std::pow(measured.at(high).slow / measured.at(low).slow, 1.0 / (high - low)),
                                        1.0, 1.3);
        up = ratio * 1.05;
        down = std::max(1.0, ratio / 1.05);
    }
    const Known& base = measured.at(nearest);
    const int distance = std::abs(band - nearest);
    const double longer = band >= nearest ? std::pow(up, distance) : 1 / std::pow(down, distance);
    const double shorter = band >= nearest ? 1.0 : 1 / std::pow(up, distance);

    // A point the nearest band lacks lies on the line in vi between that band's
    // lowest and highest vi, with 10% to spare. The period falls fastest at low vi,
    // so the line lies above the curve.
    const auto lowest = std::min_element(base.rows.begin(), base.rows.end(),
                                         [](const RingRow& a, const RingRow& b) { return a.vi < b.vi; });
    const auto highest = std::max_element(base.rows.begin(), base.rows.end(),
                                          [](const RingRow& a, const RingRow& b) { return a.vi < b.vi; });
    for (const std::vector<double>& point : points) {
        double period = base.slow;
        if (highest->vi > lowest->vi) {
            const double share = std::clamp((point[0] - lowest->vi) / (highest->vi - lowest->vi), 0.0, 1.0);
            period = std::min(base.slow, 1.1 * (1 / lowest->frequency +
                                                share * (1 / highest->frequency - 1 / lowest->frequency)));
        }
        period *= std::max(longer, 1.0);
        for (const RingRow& row : base.rows)
            if (std::fabs(row.vi - point[0]) < 1e-6 && std::fabs(row.vp - point[1]) < 1e-6)
                period = longer / row.frequency;
        estimate.points.push_back(period);
        estimate.slow = std::max(estimate.slow, period);
    }
    estimate.fast = base.fast * shorter;
    return estimate;
}

Plan plan_windows(const std::vector<std::vector<double>>& points, const PeriodEstimate& periods,
                  double window_periods)
{
    if (points.empty())
        throw Error("no points to plan");
    if (periods.points.size() != points.size())
        throw Error("the estimate has " + std::to_string(periods.points.size()) + " periods for " +
                    std::to_string(points.size()) + " points");
    if (!(periods.fast > 0) || !(periods.slow >= periods.fast))
        throw Error("period estimate is not positive and ordered");

    // Each point ramps in 0.2 ns, and vi and vp settle through 100 ohm within 0.6 ns.
    const double ramp = 0.2e-9;
    const double settle = 0.6e-9;
    Plan plan;
    double time = 1e-9 + 2 * periods.slow;
    for (std::size_t k = 0; k < points.size(); ++k) {
        Window window;
        window.levels = points[k];
        window.start = time + ramp + settle;
        window.stop = window.start + window_periods * periods.points[k];
        plan.windows.push_back(window);
        time = window.stop;
    }
    plan.max_step = periods.fast / 50;
    plan.stop = time + 0.1e-9;
    return plan;
}

Plan plan_unit(const std::vector<RingRow>& rows, int band, double vdd)
{
    if (band < 0 || band > 14)
        throw Error("the slewed unit needs a band of 0 to 14");
    const std::vector<std::vector<double>> middle{{vdd / 2, vdd / 2}};
    std::vector<std::vector<double>> points;
    for (int k = 0; k <= 10; ++k)
        points.push_back({vdd * k / 10});

    // between band and band + 1 at vmid
    PeriodEstimate periods;
    periods.slow = estimate_periods(rows, band + 1, middle).points.front();
    periods.fast = estimate_periods(rows, band, middle).fast;
    periods.points.assign(points.size(), periods.slow);
    return plan_windows(points, periods, 2.7);
}

int nearest_band(const std::vector<RingRow>& rows, double vmid, double frequency)
{
    int best = -1;
    double best_distance = 0;
    std::set<int> seen;
    for (const RingRow& row : rows) {
        if (std::fabs(row.vi - vmid) > 1e-4 || std::fabs(row.vp - vmid) > 1e-4)
            continue;
        if (!seen.insert(row.band).second)
            throw Error("band " + std::to_string(row.band) + " has two points at vmid");
        const double distance = std::fabs(row.frequency - frequency);
        if (best < 0 || distance < best_distance) {
            best = row.band;
            best_distance = distance;
        }
    }
    if (best < 0)
        throw Error("no ring row at vi = vp = " + text(vmid) + " V");
    return best;
}

std::vector<RingRow> fill_bands(const std::vector<RingRow>& rows, std::vector<int>& filled)
{
    // measured rows by band, each band's points by (vi, vp)
    std::map<int, std::map<std::pair<double, double>, double>> period;
    for (const RingRow& row : rows) {
        auto& points = period[row.band];
        if (!points.emplace(std::make_pair(row.vi, row.vp), 1 / row.frequency).second)
            throw Error("band " + std::to_string(row.band) + " has two rows at vi " + text(row.vi) + " V, vp " +
                        text(row.vp) + " V");
    }
    if (period.empty())
        throw Error("no ring rows to fill");
    filled.clear();
    std::vector<RingRow> out;
    const int first = period.begin()->first;
    const int last = period.rbegin()->first;
    for (int band = first; band <= last; ++band) {
        const auto found = period.find(band);
        if (found != period.end()) {
            for (const auto& [point, p] : found->second)
                out.push_back({band, point.first, point.second, 1 / p});
            continue;
        }
        // the measured bands on either side; a unit adds the same capacitance, so the
        // period is linear in the band between them
        const auto above = period.upper_bound(band);
        const auto below = std::prev(above);
        const double share = double(band - below->first) / (above->first - below->first);
        if (below->second.size() != above->second.size())
            throw Error("bands " + std::to_string(below->first) + " and " + std::to_string(above->first) +
                        " have different grids");
        for (const auto& [point, low] : below->second) {
            const auto high = above->second.find(point);
            if (high == above->second.end())
                throw Error("band " + std::to_string(above->first) + " has no row at vi " + text(point.first) +
                            " V, vp " + text(point.second) + " V");
            out.push_back({band, point.first, point.second, 1 / (low + share * (high->second - low))});
        }
        filled.push_back(band);
    }
    return out;
}

std::vector<double> unit_shares(const std::vector<double>& frequency)
{
    if (frequency.size() < 2)
        throw Error("the unit curve needs at least two points");
    const double off = frequency.front();
    const double on = frequency.back();
    if (!(off > on))
        throw Error("switching the unit on did not lower the frequency (" + text(off) + " Hz to " + text(on) +
                    " Hz)");
    std::vector<double> shares;
    for (double f : frequency)
        shares.push_back((off - f) / (off - on));
    return shares;
}

// Chain delay

ChainFigures chain_delay(const std::vector<std::vector<double>>& stage_edges, double from)
{
    if (stage_edges.size() < 2)
        throw Error("a chain needs at least two stages");
    std::vector<double> periods;
    for (std::size_t s = 0; s < stage_edges.size(); ++s) {
        if (stage_edges[s].size() < 2)
            throw Error("stage " + std::to_string(s) + " has fewer than two edges");
        periods.push_back(meas::mean_period(stage_edges[s]));
    }

    ChainFigures figures;
    figures.stage_delays.assign(stage_edges.size() - 1, 0.0);
    for (double last : stage_edges.back()) {
        if (last < from)
            continue;
        double edge = last;
        std::vector<double> delays(stage_edges.size() - 1, 0.0);
        bool complete = true;
        for (std::size_t s = stage_edges.size() - 1; s > 0; --s) {
            const std::vector<double>& earlier = stage_edges[s - 1];
            const auto found = std::lower_bound(earlier.begin(), earlier.end(), edge);
            if (found == earlier.begin()) {
                complete = false;
                break;
            }
            const double cause = *(found - 1);
            delays[s - 1] = edge - cause;

            // Pairing with the latest edge is only safe well inside one period
            if (delays[s - 1] > 0.75 * periods[s - 1])
                throw Error("stage " + std::to_string(s) + " delay " + text(delays[s - 1]) +
                            " s is near a whole period of its input (" + text(periods[s - 1]) +
                            " s), the edge pairing is ambiguous");
            edge = cause;
        }
        if (!complete || edge < from)
            continue;
        for (std::size_t s = 0; s < delays.size(); ++s)
            figures.stage_delays[s] += delays[s];
        ++figures.edges;
    }
    if (figures.edges == 0)
        throw Error("no complete edge chain after " + text(from) + " s");
    for (double& delay : figures.stage_delays) {
        delay /= static_cast<double>(figures.edges);
        figures.total += delay;
    }
    return figures;
}

// Lock window

LockWindow lock_window(const std::vector<WindowSample>& samples)
{
    double early_clear = -std::numeric_limits<double>::infinity();
    double early_set = std::numeric_limits<double>::infinity();
    double late_clear = -std::numeric_limits<double>::infinity();
    double late_set = std::numeric_limits<double>::infinity();
    for (const WindowSample& sample : samples) {
        if (sample.early && sample.late)
            throw Error("early and late both set at a phase error of " + text(sample.phase) + " s");
        if (sample.phase > 0) {
            if (sample.late)
                throw Error("late set with the feedback edge " + text(sample.phase) + " s after the reference");
            if (sample.early)
                early_set = std::min(early_set, sample.phase);
            else
                early_clear = std::max(early_clear, sample.phase);
        } else {
            if (sample.early)
                throw Error("early set with the feedback edge " + text(-sample.phase) + " s before the reference");
            if (sample.late)
                late_set = std::min(late_set, -sample.phase);
            else
                late_clear = std::max(late_clear, -sample.phase);
        }
    }
    if (!std::isfinite(early_set) || !std::isfinite(early_clear))
        throw Error("the sweep does not cross the early edge of the window");
    if (!std::isfinite(late_set) || !std::isfinite(late_clear))
        throw Error("the sweep does not cross the late edge of the window");
    if (!(early_clear < early_set))
        throw Error("early is not monotonic in the phase error");
    if (!(late_clear < late_set))
        throw Error("late is not monotonic in the phase error");

    LockWindow window;
    window.early_clear = early_clear;
    window.early_set = early_set;
    window.late_clear = late_clear;
    window.late_set = late_set;
    window.early = (early_clear + early_set) / 2;
    window.late = (late_clear + late_set) / 2;
    window.width = (window.early + window.late) / 2;
    return window;
}

std::vector<double> refine_window(const LockWindow& window, int count)
{
    if (count < 2)
        throw Error("a finer sweep needs at least two points a side");
    std::vector<double> phases;
    for (int k = 0; k < count; ++k) {
        const double share = static_cast<double>(k) / (count - 1);
        phases.push_back(window.early_clear + share * (window.early_set - window.early_clear));
        phases.push_back(-(window.late_clear + share * (window.late_set - window.late_clear)));
    }
    return phases;
}

std::vector<WindowSample> window_samples(const meas::Waveform& wave, const std::string& reference,
                                         const std::string& feedback, const std::string& early,
                                         const std::string& late, double threshold, double from, double read_after)
{
    const std::vector<double>& time = wave.time();
    const std::vector<double> references =
        meas::edge_times(time, wave.column(reference), threshold, meas::Slope::rise);
    const std::vector<double> feedbacks = meas::edge_times(time, wave.column(feedback), threshold, meas::Slope::rise);
    const std::vector<double>& early_value = wave.column(early);
    const std::vector<double>& late_value = wave.column(late);
    if (references.size() < 2)
        throw Error("fewer than two reference edges");
    const double half = meas::mean_period(references) / 2;
    if (!(read_after > 0 && read_after < 2 * half))
        throw Error("the flags must be read within the reference period");

    // A divided-clock edge well ahead of the next reference edge updates late
    // before that edge, so the flags are read a fixed time after their own edge.
    std::vector<WindowSample> samples;
    for (double edge : references) {
        if (edge < from || edge + read_after > time.back())
            continue;
        const std::vector<double> near = meas::edges_between(feedbacks, edge - half, edge + half);
        if (near.size() != 1)
            throw Error(std::to_string(near.size()) + " feedback edges near the reference edge at " + text(edge) +
                        " s, expected one");
        WindowSample sample;
        sample.phase = near.front() - edge;
        sample.early = value_at(time, early_value, edge + read_after) > threshold;
        sample.late = value_at(time, late_value, edge + read_after) > threshold;
        samples.push_back(sample);
    }
    if (samples.empty())
        throw Error("no reference cycle after " + text(from) + " s");
    return samples;
}

// Ramp

namespace {

// Times of the 25% and 75% crossings of the first move after from
std::pair<double, double> quarter_crossings(const std::vector<double>& time, const std::vector<double>& value,
                                            double low, double high, double from)
{
    check_columns(time, value, "value");
    if (!(high > low))
        throw Error("the high rail must lie above the low rail");
    meas::check_window(time, from, time.back());
    const double start_value = value_at(time, value, from);
    const bool rising = start_value < (low + high) / 2;
    const double first_level = rising ? low + 0.25 * (high - low) : high - 0.25 * (high - low);
    const double second_level = rising ? low + 0.75 * (high - low) : high - 0.75 * (high - low);

    const auto crossing = [&](double level, double after) {
        for (std::size_t k = 1; k < time.size(); ++k) {
            if (time[k] <= after)
                continue;
            const double a = value[k - 1];
            const double b = value[k];
            if ((rising && a < level && b >= level) || (!rising && a > level && b <= level)) {
                const double t = time[k - 1] + (level - a) * (time[k] - time[k - 1]) / (b - a);
                if (t >= after)
                    return t;
            }
        }
        throw Error("the line never crosses " + text(level) + " V after " + text(after) + " s");
    };
    const double first = crossing(first_level, from);
    return {first, crossing(second_level, first)};
}

}  // namespace

double ramp_time(const std::vector<double>& time, const std::vector<double>& value, double low, double high,
                 double from)
{
    const auto [first, second] = quarter_crossings(time, value, low, high, from);
    return 2 * (second - first);
}

double flag_return(const std::vector<double>& time, const std::vector<double>& flag, double threshold, double from,
                   double until)
{
    check_columns(time, flag, "at_rail");
    meas::check_window(time, from, std::min(until, time.back()));

    // first moment at or after from with the flag low
    double low_at = std::numeric_limits<double>::quiet_NaN();
    if (value_at(time, flag, from) < threshold) {
        low_at = from;
    } else {
        for (std::size_t k = 1; k < time.size() && time[k - 1] < until && std::isnan(low_at); ++k) {
            if (time[k] <= from || !(flag[k] < threshold))
                continue;
            const double a = flag[k - 1];
            const double b = flag[k];
            const double t = a > threshold ? time[k - 1] + (threshold - a) * (time[k] - time[k - 1]) / (b - a)
                                           : time[k - 1];
            if (t < until)
                low_at = std::max(t, from);
        }
    }
    if (std::isnan(low_at))
        throw Error("at_rail never falls between " + text(from) + " and " + text(std::min(until, time.back())) +
                    " s");

    for (std::size_t k = 1; k < time.size() && time[k - 1] < until; ++k) {
        if (time[k] <= low_at)
            continue;
        const double a = flag[k - 1];
        const double b = flag[k];
        if (a < threshold && b >= threshold) {
            const double t = time[k - 1] + (threshold - a) * (time[k] - time[k - 1]) / (b - a);
            if (t >= low_at && t < until)
                return t;
        }
    }
    throw Error("at_rail never rises again after falling at " + text(low_at) + " s");
}

RampFigures slewed_ramp(const RampWaves& waves, double vdd, double up_from, double down_from, double preset_from)
{
    const std::vector<double>& time = waves.time;
    check_columns(time, waves.line, "the line");
    check_columns(time, waves.flag, "at_rail");
    check_columns(time, waves.bus, "the bus");
    if (!(vdd > 0))
        throw Error("the supply must be positive");
    if (!(up_from < preset_from && preset_from < down_from))
        throw Error("the run must raise s for the up move, then drop dir, then raise s for the down move");

    struct Move {
        double time;
        double delay;
        double flag;
    };
    const auto measure = [&](double from, double until, bool rising) {
        const char* name = rising ? "up" : "down";

        // A line handed to a bus left at the other rail jumps as s rises
        const double start_rail = rising ? 0 : vdd;
        const double line = value_at(time, waves.line, from);
        const double bus = value_at(time, waves.bus, from);
        if (std::fabs(line - start_rail) > vdd / 2)
            throw Error(std::string("the line sits at ") + text(line) + " V as the " + name + " move's s rises at " +
                        text(from) + " s");
        if (std::fabs(bus - start_rail) > bus_rail_tolerance * vdd)
            throw Error(std::string("the bus sits at ") + text(bus) + " V as the " + name + " move's s rises at " +
                        text(from) + " s, not at its starting rail");

        const auto [first, second] = quarter_crossings(time, waves.line, 0, vdd, from);
        Move move;
        move.time = 2 * (second - first);
        move.delay = first - from - 0.25 * move.time;
        move.flag = flag_return(time, waves.flag, vdd / 2, from, until) - from;
        return move;
    };
    const Move up = measure(up_from, preset_from, true);
    const Move down = measure(down_from, time.back(), false);

    RampFigures figures;
    figures.up = up.time;
    figures.down = down.time;
    figures.delay_up = up.delay;
    figures.delay_down = down.delay;
    figures.flag_up = up.flag;
    figures.flag_down = down.flag;

    // A line that missed its hand-over switches the next move within nanoseconds
    for (double move : {figures.up, figures.down})
        if (move < 1e-6)
            throw Error("a move took " + text(move) + " s, so the line was switched, not slewed");

    figures.preset = flag_return(time, waves.flag, vdd / 2, preset_from, down_from) - preset_from;
    figures.mean = (figures.up + figures.down) / 2;
    figures.delay = (figures.delay_up + figures.delay_down) / 2;
    figures.flag = (figures.flag_up + figures.flag_down) / 2;
    return figures;
}

RampFigures slewed_ramp(const meas::Waveform& wave, const std::string& line, const std::string& flag,
                        const std::string& bus, double vdd, double up_from, double down_from, double preset_from)
{
    return slewed_ramp(RampWaves{wave.time(), wave.column(line), wave.column(flag), wave.column(bus)}, vdd, up_from,
                       down_from, preset_from);
}

// Ladder

Bracket ladder_bracket(const std::vector<double>& levels, const std::vector<bool>& flags, bool set_above)
{
    if (levels.size() != flags.size())
        throw Error("levels and flags differ in number");
    if (levels.size() < 2)
        throw Error("a ladder needs at least two levels");
    // Runs that share a level must agree on its flag
    std::vector<std::pair<double, bool>> points;
    for (std::size_t i = 0; i < levels.size(); ++i)
        points.emplace_back(levels[i], flags[i]);
    std::sort(points.begin(), points.end());
    for (std::size_t i = 1; i < points.size(); ++i)
        if (points[i].first == points[i - 1].first && points[i].second != points[i - 1].second)
            throw Error("two runs disagree at " + text(points[i].first) + " V");
    points.erase(std::unique(points.begin(), points.end()), points.end());
    if (points.size() < 2)
        throw Error("a ladder needs at least two levels");

    // flags as a step from clear to set, or set to clear, along the levels
    double below = std::numeric_limits<double>::quiet_NaN();
    double above = std::numeric_limits<double>::quiet_NaN();
    int changes = 0;
    for (std::size_t i = 1; i < points.size(); ++i) {
        if (points[i].second != points[i - 1].second) {
            ++changes;
            below = points[i - 1].first;
            above = points[i].first;
            if (points[i].second != set_above)
                throw Error("the flag changes the wrong way at " + text(above) + " V");
        }
    }
    if (changes == 0)
        throw Error("the flag does not change over the ladder");
    if (changes > 1)
        throw Error("the flag changes " + std::to_string(changes) + " times over the ladder");
    return {below, above};
}

double threshold_from_ladder(const std::vector<double>& levels, const std::vector<bool>& flags, bool set_above)
{
    const Bracket bracket = ladder_bracket(levels, flags, set_above);
    return (bracket.below + bracket.above) / 2;
}

// Parameter file

namespace {

enum class Kind { name, number, positive, nonnegative, code, band };

struct Layout {
    std::vector<Kind> fields;
    bool repeats;
};

const std::map<std::string, Layout>& layouts()
{
    using K = Kind;
    static const std::map<std::string, Layout> table = {
        {"corner", {{K::name}, false}},
        {"vdd", {{K::positive}, false}},
        {"temp", {{K::number}, false}},
        {"fref", {{K::positive}, false}},
        {"vmid", {{K::positive}, false}},
        {"zmid", {{K::nonnegative}, false}},
        {"rp", {{K::positive}, false}},
        {"cp", {{K::positive}, false}},
        {"cvp", {{K::positive}, false}},
        {"ci", {{K::positive}, false}},
        {"cvi", {{K::positive}, false}},
        {"t_reset", {{K::positive}, false}},
        {"ip_up", {{K::code, K::number}, true}},
        {"ip_dn", {{K::code, K::number}, true}},
        {"ii_up", {{K::code, K::number}, true}},
        {"ii_dn", {{K::code, K::number}, true}},
        {"qsw_p", {{K::code, K::number}, true}},
        {"qsw_i", {{K::code, K::number}, true}},
        {"ileak_vi", {{K::number}, false}},
        {"div_delay", {{K::positive}, false}},
        {"tw", {{K::positive}, false}},
        {"vt_hi", {{K::positive}, false}},
        {"vt_lo", {{K::positive}, false}},
        {"ramp", {{K::positive}, false}},
        {"ramp_delay", {{K::nonnegative}, false}},
        {"ramp_flag", {{K::positive}, false}},
        {"ramp_preset", {{K::positive}, false}},
        {"unit", {{K::number, K::number}, true}},
        {"ring", {{K::band, K::number, K::number, K::positive}, true}},
        {"ring_slow", {{K::band, K::number, K::number, K::positive}, true}},
        {"ring_fast", {{K::band, K::number, K::number, K::positive}, true}},
    };
    return table;
}

}  // namespace

CheckSummary check_parameters(std::istream& input, const std::string& source)
{
    static const std::set<std::string> pump_tables = {"ip_up", "ip_dn", "ii_up", "ii_dn"};
    CheckSummary summary;
    std::set<std::string> seen;
    std::map<std::string, std::set<int>> codes;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(input, line)) {
        ++line_number;
        const std::string content = line.substr(0, line.find('#'));
        if (comment_or_blank(content))
            continue;
        const std::string where = source + ": line " + std::to_string(line_number);
        const std::vector<std::string> fields = split_fields(content);
        const auto found = layouts().find(fields.front());
        if (found == layouts().end())
            throw Error(where + ": unknown record '" + fields.front() + "'");
        const Layout& layout = found->second;
        if (fields.size() != layout.fields.size() + 1)
            throw Error(where + ": '" + fields.front() + "' takes " + std::to_string(layout.fields.size()) +
                        " fields, found " + std::to_string(fields.size() - 1));

        for (std::size_t i = 0; i < layout.fields.size(); ++i) {
            const std::string& field = fields[i + 1];
            if (layout.fields[i] == Kind::name)
                continue;
            const double number = meas::parse_number(field, where);
            switch (layout.fields[i]) {
            case Kind::positive:
                if (!(number > 0))
                    throw Error(where + ": '" + field + "' must be positive");
                break;
            case Kind::nonnegative:
                if (number < 0)
                    throw Error(where + ": '" + field + "' must not be negative");
                break;
            case Kind::code:
                if (number != std::floor(number) || number < 0 || number > 31)
                    throw Error(where + ": code '" + field + "' is not one of 0 to 31");
                break;
            case Kind::band:
                if (number != std::floor(number) || number < 0 || number > 15)
                    throw Error(where + ": band '" + field + "' is not one of 0 to 15");
                break;
            default:
                break;
            }
        }

        // one record per key, or per key and code, band and grid point
        std::string identity = fields.front();
        if (layout.repeats)
            for (std::size_t i = 1; i + 1 < fields.size(); ++i)
                identity += " " + text(meas::parse_number(fields[i], where));
        if (!seen.insert(identity).second)
            throw Error(where + ": a second '" + identity + "' record");
        // Code 0 carries only leakage, which may have either sign
        if (pump_tables.count(fields.front())) {
            const int code = static_cast<int>(meas::parse_number(fields[1], where));
            if (code > 0 && !(meas::parse_number(fields[2], where) > 0))
                throw Error(where + ": " + fields.front() + " at code " + fields[1] + " must be positive");
            codes[fields.front()].insert(code);
        }
        if (fields.front().compare(0, 4, "ring") == 0)
            ++summary.ring_points;
        ++summary.records;
    }
    if (input.bad())
        throw Error(source + ": read error");
    if (summary.records == 0)
        throw Error(source + ": no records");

    // pump tables are whole or absent
    for (const auto& [key, present] : codes)
        if (present.size() != 32)
            throw Error(source + ": " + key + " has " + std::to_string(present.size()) + " codes, expected 32");
    return summary;
}

}  // namespace params

#ifndef PARAMS_LIBRARY

namespace {

const char* const help_text =
    "usage: params COMMAND ARGUMENTS\n"
    "\n"
    "Turns the block runs of the model bench into records of the loop model's\n"
    "parameter file (SI units). Waveforms are ngspice wrdata tables\n"
    "(wr_singlescale, wr_vecnames), and values files hold 'name = number' lines.\n"
    "Option values take SPICE scale suffixes (for example 2.5u or 50meg).\n"
    "\n"
    "  params check FILE\n"
    "      checks a parameter file and prints it unchanged\n"
    "  params pfd FILE --vdd V --from T [--period T]\n"
    "      phase_s, charge_p_c, charge_i_c, overlap_s of one PFD run, per cycle\n"
    "  params qsw CODE FILE_A FILE_B --vdd V --from T [--period T]\n"
    "      qsw_p and qsw_i at CODE, from two runs read at zero phase error\n"
    "  params reset FILE_A FILE_B --vdd V --from T [--period T]\n"
    "      t_reset, the up and dn overlap read at zero phase error\n"
    "  params passives VALUES\n"
    "      rp, cp and ci from rp_v1 rp_i1 rp_v2 rp_i2, cp_f cp_re cp_im, ci_f ci_re ci_im\n"
    "  params vmid VALUES\n"
    "      vmid and zmid from vmid_v and zmid_re, the real part of vmid's source impedance\n"
    "  params varactors FILE --vdd V --vp-step T0 T1 --vi-step T0 T1 [--periods N]\n"
    "      cvp and cvi from the charge drawn by steps of vp and vi\n"
    "  params ring LABEL BAND SCHEDULE FILE --vdd V [--periods N]\n"
    "      'LABEL BAND VI VP HZ' for every 'vi vp start stop' line of SCHEDULE\n"
    "  params plan BAND --vdd V --schedule OUT [ROWS...]\n"
    "      windows of the next ring run into OUT, with max_step and stop; the two\n"
    "      grid corners of a pilot run while no ring rows are given\n"
    "  params fill ROWS\n"
    "      the rows of ROWS by band, with every band missing between two measured ones\n"
    "      interpolated linearly in period at each of their common points\n"
    "  params nearest ROWS --vdd V --hz F\n"
    "      band, the one whose row at vi = vp = vdd/2 lies nearest F\n"
    "  params period BAND --vdd V [ROWS...]\n"
    "      slow and fast, the longest and shortest period expected in BAND\n"
    "  params plan-unit BAND --vdd V --schedule OUT [ROWS...]\n"
    "      'g start stop' windows of the slewed unit's gate from 0 to VDD in tenths\n"
    "  params unit SCHEDULE FILE --vdd V [--periods N]\n"
    "      'unit G X' for every 'g start stop' line of SCHEDULE\n"
    "  params delay FILE --vdd V --from T\n"
    "      div_delay from v(ck) through v(ck2) to v(fb), rising edges\n"
    "  params window FILE... --vdd V --from T [--refine N --offsets OUT]\n"
    "      tw from v(refo), v(fb), v(early) and v(late) over sweeps of phase errors,\n"
    "      or N phase errors (s) a side across each edge's bracket into OUT\n"
    "  params ramp FILE LINE FLAG BUS --vdd V --from T_UP T_DOWN --preset T_DIR\n"
    "      from the line, at_rail and bus columns of a run whose s rises at T_UP for an\n"
    "      up move and at T_DOWN for a down move, with dir falling at T_DIR between them:\n"
    "      ramp, the mean rail-to-rail time through 25% and 75% of the two moves,\n"
    "      ramp_delay, the mean dead time from s to the linear move, ramp_flag, the mean\n"
    "      time from s to at_rail back high, and ramp_preset, from T_DIR to at_rail back high\n"
    "  params thresholds VALUES... --vdd V [--refine N --levels OUT]\n"
    "      vt_hi and vt_lo from hi_level_K, hi_flag_K, lo_level_K and lo_flag_K\n"
    "      (K = 0, 1, ...) of every run, or N levels a side inside each bracket into OUT\n"
    "\n"
    "Any missing or malformed input exits non-zero with one line on stderr.\n";

struct Usage : params::Error {
    using params::Error::Error;
};

struct Arguments {
    std::vector<std::string> positional;
    std::map<std::string, std::vector<std::string>> options;

    const std::vector<std::string>& values(const std::string& name) const
    {
        const auto found = options.find(name);
        if (found == options.end())
            throw Usage("missing option " + name);
        return found->second;
    }

    double number(const std::string& name, std::size_t index = 0) const
    {
        return meas::parse_quantity(values(name).at(index), name);
    }

    double number_or(const std::string& name, double fallback) const
    {
        return options.count(name) ? number(name) : fallback;
    }
};

// option name and the number of values it takes
Arguments parse(int argc, char** argv, std::size_t positional_count, const std::map<std::string, std::size_t>& known,
                bool any_count = false)
{
    Arguments arguments;
    for (int i = 2; i < argc; ++i) {
        const std::string word = argv[i];
        if (word.compare(0, 2, "--") == 0) {
            const auto found = known.find(word);
            if (found == known.end())
                throw Usage("unknown option " + word);
            if (arguments.options.count(word))
                throw Usage("option " + word + " given twice");
            std::vector<std::string> values;
            for (std::size_t k = 0; k < found->second; ++k) {
                if (i + 1 >= argc)
                    throw Usage("option " + word + " needs " + std::to_string(found->second) + " values");
                values.push_back(argv[++i]);
            }
            arguments.options[word] = values;
        } else {
            arguments.positional.push_back(word);
        }
    }
    if (!any_count && arguments.positional.size() != positional_count)
        throw Usage(std::to_string(arguments.positional.size()) + " arguments, expected " +
                    std::to_string(positional_count));
    return arguments;
}

std::string number_text(double number)
{
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.9g", number);
    return buffer;
}

void record(const std::string& key, const std::vector<std::string>& fields)
{
    std::cout << key;
    for (const std::string& field : fields)
        std::cout << ' ' << field;
    std::cout << '\n';
}

void figure(const std::string& name, double number)
{
    std::cout << name << " = " << number_text(number) << '\n';
}

int code_argument(const std::string& text)
{
    const double code = meas::parse_number(text, "code");
    if (code != std::floor(code) || code < 0 || code > 31)
        throw Usage("code '" + text + "' is not one of 0 to 31");
    return static_cast<int>(code);
}

const double reference_period = 20e-9;

params::PfdFigures pfd_run(const std::string& path, const Arguments& arguments)
{
    const meas::Waveform wave = meas::load_waveform(path);
    try {
        return params::pfd_figures(wave, params::PfdColumns{}, arguments.number("--vdd") / 2,
                                   arguments.number_or("--period", reference_period), arguments.number("--from"));
    } catch (const params::Error& error) {
        throw params::Error(path + ": " + error.what());
    }
}

int run(int argc, char** argv)
{
    if (argc < 2)
        throw Usage("no command");
    const std::string command = argv[1];
    const std::map<std::string, std::size_t> pfd_options = {{"--vdd", 1}, {"--from", 1}, {"--period", 1}};

    if (command == "check") {
        const Arguments arguments = parse(argc, argv, 1, {});
        const std::string& path = arguments.positional[0];
        std::ifstream input(path);
        if (!input)
            throw params::Error(path + ": cannot open");
        params::check_parameters(input, path);
        std::ifstream again(path);
        std::cout << again.rdbuf();
        return 0;
    }

    if (command == "pfd") {
        const Arguments arguments = parse(argc, argv, 1, pfd_options);
        const params::PfdFigures run = pfd_run(arguments.positional[0], arguments);
        figure("phase_s", run.phase);
        figure("charge_p_c", run.charge_p);
        figure("charge_i_c", run.charge_i);
        figure("charge_p_spread_c", run.charge_p_spread);
        figure("charge_i_spread_c", run.charge_i_spread);
        figure("overlap_s", run.overlap);
        figure("cycles", static_cast<double>(run.cycles));
        return 0;
    }

    if (command == "qsw") {
        const Arguments arguments = parse(argc, argv, 3, pfd_options);
        const int code = code_argument(arguments.positional[0]);
        const params::PfdFigures a = pfd_run(arguments.positional[1], arguments);
        const params::PfdFigures b = pfd_run(arguments.positional[2], arguments);
        record("qsw_p", {std::to_string(code), number_text(params::at_zero_phase(a.phase, a.charge_p, b.phase, b.charge_p))});
        record("qsw_i", {std::to_string(code), number_text(params::at_zero_phase(a.phase, a.charge_i, b.phase, b.charge_i))});
        return 0;
    }

    if (command == "reset") {
        const Arguments arguments = parse(argc, argv, 2, pfd_options);
        const params::PfdFigures a = pfd_run(arguments.positional[0], arguments);
        const params::PfdFigures b = pfd_run(arguments.positional[1], arguments);
        const double overlap = params::at_zero_phase(a.phase, a.overlap, b.phase, b.overlap);
        if (!(overlap > 0))
            throw params::Error("the reset overlap at zero phase error is not positive");
        record("t_reset", {number_text(overlap)});
        return 0;
    }

    if (command == "passives") {
        const Arguments arguments = parse(argc, argv, 1, {});
        const params::Values v = params::load_values(arguments.positional[0]);
        using params::value;
        record("rp", {number_text(params::resistance_from_points(value(v, "rp_v1"), value(v, "rp_i1"),
                                                                 value(v, "rp_v2"), value(v, "rp_i2")))});
        record("cp", {number_text(params::capacitance_from_admittance(value(v, "cp_f"), value(v, "cp_re"),
                                                                      value(v, "cp_im")))});
        record("ci", {number_text(params::capacitance_from_admittance(value(v, "ci_f"), value(v, "ci_re"),
                                                                      value(v, "ci_im")))});
        return 0;
    }

    if (command == "vmid") {
        const Arguments arguments = parse(argc, argv, 1, {});
        const params::Values v = params::load_values(arguments.positional[0]);
        using params::value;
        const double level = value(v, "vmid_v");
        if (!(level > 0))
            throw params::Error("vmid is not positive");
        const double resistance = value(v, "zmid_re");
        if (!(resistance > 0))
            throw params::Error("vmid's source resistance is not positive");
        record("vmid", {number_text(level)});
        record("zmid", {number_text(resistance)});
        return 0;
    }

    if (command == "varactors") {
        const Arguments arguments =
            parse(argc, argv, 1, {{"--vdd", 1}, {"--vp-step", 2}, {"--vi-step", 2}, {"--periods", 1}});
        const std::string& path = arguments.positional[0];
        const meas::Waveform wave = meas::load_waveform(path);
        const int periods = static_cast<int>(arguments.number_or("--periods", 2));
        const double threshold = arguments.number("--vdd") / 2;
        const auto load = [&](const std::string& node, const std::string& option) {
            try {
                return params::step_capacitance(wave.time(), wave.column("v(ck)"), wave.column("v(" + node + ")"),
                                                wave.column("i(vsense_" + node + ")"), threshold,
                                                arguments.number(option, 0), arguments.number(option, 1), periods);
            } catch (const params::Error& error) {
                throw params::Error(path + ": " + node + ": " + error.what());
            }
        };
        record("cvp", {number_text(load("vp", "--vp-step").capacitance)});
        record("cvi", {number_text(load("vi", "--vi-step").capacitance)});
        return 0;
    }

    if (command == "ring") {
        const Arguments arguments = parse(argc, argv, 4, {{"--vdd", 1}, {"--periods", 1}});
        const std::string& label = arguments.positional[0];
        if (label != "ring" && label != "ring_slow" && label != "ring_fast")
            throw Usage("label '" + label + "' is not ring, ring_slow or ring_fast");
        const double band = meas::parse_number(arguments.positional[1], "band");
        if (band != std::floor(band) || band < 0 || band > 15)
            throw Usage("band '" + arguments.positional[1] + "' is not one of 0 to 15");
        const std::vector<params::Window> windows = params::load_schedule(arguments.positional[2], 2);
        const meas::Waveform wave = meas::load_waveform(arguments.positional[3]);
        const std::vector<double> frequencies =
            params::window_frequencies(wave.time(), wave.column("v(ck)"), arguments.number("--vdd") / 2, windows,
                                       static_cast<int>(arguments.number_or("--periods", 2)));
        for (std::size_t k = 0; k < windows.size(); ++k)
            record(label, {arguments.positional[1], number_text(windows[k].levels[0]),
                           number_text(windows[k].levels[1]), number_text(frequencies[k])});
        return 0;
    }

    if (command == "fill") {
        const Arguments arguments = parse(argc, argv, 1, {});
        std::vector<params::RingRow> rows = params::load_ring_rows(arguments.positional[0]);
        std::ifstream labels(arguments.positional[0]);
        std::string label;
        labels >> label;
        std::vector<int> filled;
        rows = params::fill_bands(rows, filled);
        if (!filled.empty()) {
            std::cout << "# " << label << " bands";
            for (int band : filled)
                std::cout << ' ' << band;
            std::cout << " interpolated linearly in period between the measured bands on either side\n";
        }
        for (const params::RingRow& row : rows)
            record(label, {std::to_string(row.band), number_text(row.vi), number_text(row.vp),
                           number_text(row.frequency)});
        return 0;
    }

    if (command == "nearest") {
        const Arguments arguments = parse(argc, argv, 1, {{"--vdd", 1}, {"--hz", 1}});
        const std::vector<params::RingRow> rows = params::load_ring_rows(arguments.positional[0]);
        figure("band", params::nearest_band(rows, arguments.number("--vdd") / 2, arguments.number("--hz")));
        return 0;
    }

    if (command == "period") {
        const Arguments arguments = parse(argc, argv, 0, {{"--vdd", 1}}, true);
        if (arguments.positional.empty())
            throw Usage("period needs a band");
        const double band = meas::parse_number(arguments.positional[0], "band");
        if (band != std::floor(band) || band < 0 || band > 15)
            throw Usage("band '" + arguments.positional[0] + "' is not one of 0 to 15");
        std::vector<params::RingRow> rows;
        for (std::size_t k = 1; k < arguments.positional.size(); ++k) {
            const std::vector<params::RingRow> more = params::load_ring_rows(arguments.positional[k]);
            rows.insert(rows.end(), more.begin(), more.end());
        }
        const params::PeriodEstimate periods = params::estimate_periods(
            rows, static_cast<int>(band), params::ring_grid(arguments.number("--vdd")));
        figure("slow", periods.slow);
        figure("fast", periods.fast);
        return 0;
    }

    if (command == "plan") {
        const Arguments arguments = parse(argc, argv, 0, {{"--vdd", 1}, {"--schedule", 1}}, true);
        std::vector<params::RingRow> rows;
        if (arguments.positional.empty())
            throw Usage("plan needs a band");
        const double band = meas::parse_number(arguments.positional[0], "band");
        if (band != std::floor(band) || band < 0 || band > 15)
            throw Usage("band '" + arguments.positional[0] + "' is not one of 0 to 15");
        for (std::size_t k = 1; k < arguments.positional.size(); ++k) {
            const std::vector<params::RingRow> more = params::load_ring_rows(arguments.positional[k]);
            rows.insert(rows.end(), more.begin(), more.end());
        }
        const double vdd = arguments.number("--vdd");
        const std::vector<std::vector<double>> points = rows.empty() ? params::pilot_grid(vdd) : params::ring_grid(vdd);
        const params::PeriodEstimate periods = params::estimate_periods(rows, static_cast<int>(band), points);
        const params::Plan plan = params::plan_windows(points, periods, rows.empty() ? 5 : 2.7);
        const std::string& path = arguments.values("--schedule").front();
        std::ofstream schedule(path);
        if (!schedule)
            throw params::Error(path + ": cannot write");
        for (const params::Window& window : plan.windows) {
            for (double level : window.levels)
                schedule << number_text(level) << ' ';
            schedule << number_text(window.start) << ' ' << number_text(window.stop) << '\n';
        }
        if (!schedule)
            throw params::Error(path + ": write error");
        figure("max_step", plan.max_step);
        figure("stop", plan.stop);
        return 0;
    }

    if (command == "plan-unit") {
        const Arguments arguments = parse(argc, argv, 0, {{"--vdd", 1}, {"--schedule", 1}}, true);
        if (arguments.positional.empty())
            throw Usage("plan-unit needs a band");
        const double band = meas::parse_number(arguments.positional[0], "band");
        if (band != std::floor(band) || band < 0 || band > 14)
            throw Usage("band '" + arguments.positional[0] + "' is not one of 0 to 14");
        std::vector<params::RingRow> rows;
        for (std::size_t k = 1; k < arguments.positional.size(); ++k) {
            const std::vector<params::RingRow> more = params::load_ring_rows(arguments.positional[k]);
            rows.insert(rows.end(), more.begin(), more.end());
        }
        const double vdd = arguments.number("--vdd");
        const params::Plan plan = params::plan_unit(rows, static_cast<int>(band), vdd);
        const std::string& path = arguments.values("--schedule").front();
        std::ofstream schedule(path);
        for (const params::Window& window : plan.windows)
            schedule << number_text(window.levels[0]) << ' ' << number_text(window.start) << ' '
                     << number_text(window.stop) << '\n';
        if (!schedule)
            throw params::Error(path + ": cannot write");
        figure("max_step", plan.max_step);
        figure("stop", plan.stop);
        return 0;
    }

    if (command == "unit") {
        const Arguments arguments = parse(argc, argv, 2, {{"--vdd", 1}, {"--periods", 1}});
        const std::vector<params::Window> windows = params::load_schedule(arguments.positional[0], 1);
        const meas::Waveform wave = meas::load_waveform(arguments.positional[1]);
        const std::vector<double> frequencies =
            params::window_frequencies(wave.time(), wave.column("v(ck)"), arguments.number("--vdd") / 2, windows,
                                       static_cast<int>(arguments.number_or("--periods", 2)));
        const std::vector<double> shares = params::unit_shares(frequencies);
        for (std::size_t k = 0; k < windows.size(); ++k)
            record("unit", {number_text(windows[k].levels[0]), number_text(shares[k])});
        return 0;
    }

    if (command == "delay") {
        const Arguments arguments = parse(argc, argv, 1, {{"--vdd", 1}, {"--from", 1}});
        const meas::Waveform wave = meas::load_waveform(arguments.positional[0]);
        const double threshold = arguments.number("--vdd") / 2;
        std::vector<std::vector<double>> stages;
        for (const char* name : {"v(ck)", "v(ck2)", "v(fb)"})
            stages.push_back(meas::edge_times(wave.time(), wave.column(name), threshold, meas::Slope::rise));
        const params::ChainFigures chain = params::chain_delay(stages, arguments.number("--from"));
        record("div_delay", {number_text(chain.total)});
        return 0;
    }

    if (command == "window") {
        const Arguments arguments =
            parse(argc, argv, 0, {{"--vdd", 1}, {"--from", 1}, {"--refine", 1}, {"--offsets", 1}}, true);
        if (arguments.positional.empty())
            throw Usage("window needs at least one run");
        std::vector<params::WindowSample> samples;
        for (const std::string& path : arguments.positional) {
            const meas::Waveform wave = meas::load_waveform(path);
            const std::vector<params::WindowSample> more =
                params::window_samples(wave, "v(refo)", "v(fb)", "v(early)", "v(late)",
                                       arguments.number("--vdd") / 2, arguments.number("--from"), 8e-9);
            samples.insert(samples.end(), more.begin(), more.end());
        }
        const params::LockWindow window = params::lock_window(samples);
        if (arguments.options.count("--refine")) {
            const std::string& path = arguments.values("--offsets").front();
            std::ofstream offsets(path);
            for (double phase : params::refine_window(window, static_cast<int>(arguments.number("--refine"))))
                offsets << number_text(phase) << '\n';
            if (!offsets)
                throw params::Error(path + ": cannot write");
            return 0;
        }
        std::cerr << "lockwin: early " << number_text(window.early) << " s, late " << number_text(window.late)
                  << " s\n";
        record("tw", {number_text(window.width)});
        return 0;
    }

    if (command == "ramp") {
        const Arguments arguments = parse(argc, argv, 4, {{"--vdd", 1}, {"--from", 2}, {"--preset", 1}});
        const meas::Waveform wave = meas::load_waveform(arguments.positional[0]);
        const params::RampFigures ramp = params::slewed_ramp(
            wave, arguments.positional[1], arguments.positional[2], arguments.positional[3], arguments.number("--vdd"),
            arguments.number("--from", 0), arguments.number("--from", 1), arguments.number("--preset"));
        std::cerr << "ramp: " << number_text(ramp.up) << " s up, " << number_text(ramp.down) << " s down, dead "
                  << number_text(ramp.delay_up) << " and " << number_text(ramp.delay_down) << " s, flag "
                  << number_text(ramp.flag_up) << " and " << number_text(ramp.flag_down) << " s after s\n";
        record("ramp", {number_text(ramp.mean)});
        record("ramp_delay", {number_text(ramp.delay)});
        record("ramp_flag", {number_text(ramp.flag)});
        record("ramp_preset", {number_text(ramp.preset)});
        return 0;
    }

    if (command == "thresholds") {
        const Arguments arguments = parse(argc, argv, 0, {{"--vdd", 1}, {"--refine", 1}, {"--levels", 1}}, true);
        if (arguments.positional.empty())
            throw Usage("thresholds needs at least one values file");
        const double half = arguments.number("--vdd") / 2;

        // hi_level_K with hi_flag_K, and lo_level_K with lo_flag_K, from every run
        struct Ladder {
            std::vector<double> levels;
            std::vector<bool> flags;
        } ladders[2];
        const char* const sides[2] = {"hi", "lo"};
        for (const std::string& path : arguments.positional) {
            const params::Values v = params::load_values(path);
            for (int side = 0; side < 2; ++side) {
                const std::string prefix = sides[side];
                for (int k = 0; v.count(prefix + "_level_" + std::to_string(k)); ++k) {
                    const std::string index = std::to_string(k);
                    ladders[side].levels.push_back(params::value(v, prefix + "_level_" + index));
                    ladders[side].flags.push_back(params::value(v, prefix + "_flag_" + index) > half);
                }
                if (ladders[side].levels.empty())
                    throw params::Error(path + ": no " + prefix + " ladder");
            }
        }
        const params::Bracket high = params::ladder_bracket(ladders[0].levels, ladders[0].flags, true);
        const params::Bracket low = params::ladder_bracket(ladders[1].levels, ladders[1].flags, false);

        if (arguments.options.count("--refine")) {
            const int count = static_cast<int>(arguments.number("--refine"));
            if (count < 1)
                throw Usage("--refine needs at least one level a side");
            const std::string& path = arguments.values("--levels").front();
            std::ofstream levels(path);
            for (int k = 1; k <= count; ++k) {
                const double share = static_cast<double>(k) / (count + 1);
                levels << "hi " << number_text(high.below + share * (high.above - high.below)) << '\n';
            }
            for (int k = 1; k <= count; ++k) {
                const double share = static_cast<double>(k) / (count + 1);
                levels << "lo " << number_text(low.below + share * (low.above - low.below)) << '\n';
            }
            if (!levels)
                throw params::Error(path + ": cannot write");
            return 0;
        }
        record("vt_hi", {number_text((high.below + high.above) / 2)});
        record("vt_lo", {number_text((low.below + low.above) / 2)});
        return 0;
    }

    throw Usage("unknown command '" + command + "'");
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const Usage& error) {
        std::cerr << "params: " << error.what() << "\n\n" << help_text;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "params: " << error.what() << '\n';
        return 1;
    }
}

#endif

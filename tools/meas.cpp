// Waveform measurements for the PLL benches
#include "meas.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <limits>
#include <sstream>

namespace meas {

namespace {

constexpr double pi = 3.14159265358979323846;

bool is_blank(const std::string& line)
{
    return line.find_first_not_of(" \t\r\n") == std::string::npos;
}

bool to_number(const std::string& text, double& value)
{
    // strtod also takes hex, inf and nan, none of which a table should hold
    if (text.empty() || text.find_first_not_of("0123456789+-.eE") != std::string::npos)
        return false;
    const char* begin = text.c_str();
    char* end = nullptr;
    value = std::strtod(begin, &end);
    return end == begin + text.size() && std::isfinite(value);
}

std::string format_number(double value)
{
    std::ostringstream text;
    text.precision(9);
    text << value;
    return text.str();
}

std::string format_time(double seconds)
{
    return format_number(seconds) + " s";
}

}  // namespace

std::vector<std::string> split_fields(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

bool comment_or_blank(const std::string& line)
{
    const std::size_t first = line.find_first_not_of(" \t\r");
    return first == std::string::npos || line[first] == '#';
}

// Waveform tables

const std::vector<double>& Waveform::column(const std::string& name) const
{
    for (std::size_t i = 0; i < names.size(); ++i)
        if (names[i] == name)
            return columns[i];
    throw Error("no column '" + name + "'");
}

bool Waveform::has_column(const std::string& name) const
{
    return std::find(names.begin(), names.end(), name) != names.end();
}

double parse_number(const std::string& text, const std::string& what)
{
    double value = 0;
    if (!to_number(text, value))
        throw Error(what + ": '" + text + "' is not a number");
    return value;
}

double parse_quantity(const std::string& text, const std::string& what)
{
    static const std::pair<const char*, double> suffixes[] = {
        {"meg", 1e6}, {"t", 1e12}, {"g", 1e9}, {"k", 1e3}, {"m", 1e-3},
        {"u", 1e-6},  {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15},
    };
    std::string lower = text;
    std::transform(lower.begin(), lower.end(), lower.begin(), [](unsigned char c) { return std::tolower(c); });
    double value = 0;
    if (to_number(lower, value))
        return value;
    for (const auto& [suffix, scale] : suffixes) {
        const std::size_t length = std::char_traits<char>::length(suffix);
        if (lower.size() > length && lower.compare(lower.size() - length, length, suffix) == 0 &&
            to_number(lower.substr(0, lower.size() - length), value))
            return value * scale;
    }
    throw Error(what + ": '" + text + "' is not a number");
}

Waveform read_waveform(std::istream& input, const std::string& source)
{
    Waveform wave;
    std::string line;
    std::size_t line_number = 0;

    // header
    while (std::getline(input, line)) {
        ++line_number;
        if (!is_blank(line))
            break;
    }
    if (is_blank(line))
        throw Error(source + ": empty file");
    wave.names = split_fields(line);
    if (wave.names.front() != "time")
        throw Error(source + ": line " + std::to_string(line_number) + ": header must begin with 'time', found '" +
                    wave.names.front() + "'");
    for (std::size_t i = 0; i < wave.names.size(); ++i)
        for (std::size_t j = 0; j < i; ++j)
            if (wave.names[i] == wave.names[j])
                throw Error(source + ": column '" + wave.names[i] + "' appears twice in the header");
    wave.columns.resize(wave.names.size());

    // rows
    while (std::getline(input, line)) {
        ++line_number;
        if (is_blank(line))
            continue;
        const std::vector<std::string> fields = split_fields(line);
        const std::string where = source + ": line " + std::to_string(line_number);
        if (fields.size() != wave.names.size())
            throw Error(where + ": " + std::to_string(fields.size()) + " fields, the header has " +
                        std::to_string(wave.names.size()));
        for (std::size_t i = 0; i < fields.size(); ++i) {
            double value = 0;
            if (!to_number(fields[i], value))
                throw Error(where + ": field '" + fields[i] + "' is not a number");
            wave.columns[i].push_back(value);
        }
        const std::vector<double>& time = wave.columns.front();
        if (time.size() > 1 && !(time.back() > time[time.size() - 2]))
            throw Error(where + ": time does not increase");
    }
    if (input.bad())
        throw Error(source + ": read error");
    if (wave.columns.front().size() < 2)
        throw Error(source + ": fewer than two data rows");
    return wave;
}

Waveform load_waveform(const std::string& path)
{
    std::error_code status;
    if (std::filesystem::is_directory(path, status))
        throw Error(path + ": is a directory");
    std::ifstream input(path);
    if (!input)
        throw Error(path + ": cannot open");
    return read_waveform(input, path);
}

double column_max(const std::vector<double>& values)
{
    if (values.empty())
        throw Error("empty column");
    return *std::max_element(values.begin(), values.end());
}

void check_window(const std::vector<double>& time, double start, double stop)
{
    if (time.size() < 2)
        throw Error("fewer than two samples");
    if (!std::isfinite(start) || !std::isfinite(stop) || !(start < stop))
        throw Error("window " + format_time(start) + " to " + format_time(stop) + " is empty");

    // Allow rounding of the end times as printed in the table
    const double slack = 1e-9 * (time.back() - time.front());
    if (start < time.front() - slack || stop > time.back() + slack)
        throw Error("window " + format_time(start) + " to " + format_time(stop) + " lies outside the data (" +
                    format_time(time.front()) + " to " + format_time(time.back()) + ")");
}

// Edges

std::vector<double> edge_times(const std::vector<double>& time, const std::vector<double>& value, double threshold,
                               Slope slope, double hysteresis)
{
    if (time.size() != value.size())
        throw Error("time and value differ in length");
    if (time.size() < 2)
        throw Error("fewer than two samples");
    if (!std::isfinite(threshold))
        throw Error("threshold is not a number");
    if (!(hysteresis >= 0 && hysteresis < 1))
        throw Error("hysteresis must lie in [0, 1)");

    // A falling edge is found as a rising edge of the mirrored signal
    const double sign = slope == Slope::rise ? 1.0 : -1.0;
    const double level = sign * threshold;
    double low = sign * value.front();
    for (double v : value)
        low = std::min(low, sign * v);
    const double arm = level - hysteresis * (level - low);

    std::vector<double> edges;
    if (!(low < level))
        return edges;

    bool armed = sign * value.front() <= arm;
    for (std::size_t i = 1; i < time.size(); ++i) {
        const double before = sign * value[i - 1];
        const double after = sign * value[i];
        if (armed && after >= level) {
            double t = time[i - 1];
            if (after != before)
                t += (level - before) * (time[i] - time[i - 1]) / (after - before);
            edges.push_back(t);
            armed = false;
        }
        if (after <= arm)
            armed = true;
    }
    return edges;
}

std::vector<double> edges_between(const std::vector<double>& edges, double start, double stop)
{
    std::vector<double> inside;
    for (double t : edges)
        if (t >= start && t <= stop)
            inside.push_back(t);
    return inside;
}

double frequency(const std::vector<double>& edges, double start, double stop)
{
    const std::vector<double> inside = edges_between(edges, start, stop);
    if (inside.size() < 2)
        throw Error(std::to_string(inside.size()) + " rising edges inside the window, frequency needs two");
    return (inside.size() - 1) / (inside.back() - inside.front());
}

double frequency_even(const std::vector<double>& edges, double start, double stop)
{
    std::vector<double> inside = edges_between(edges, start, stop);
    if (inside.size() % 2 == 0 && !inside.empty())
        inside.pop_back();
    if (inside.size() < 3)
        throw Error(std::to_string(inside.size()) +
                    " rising edges inside the window after an even count, two periods need three");
    return (inside.size() - 1) / (inside.back() - inside.front());
}

double mean_period(const std::vector<double>& edges)
{
    if (edges.size() < 2)
        throw Error(std::to_string(edges.size()) + " edges, a period needs two");
    return (edges.back() - edges.front()) / (edges.size() - 1);
}

// Phase error

namespace {

// Nearest feedback edge, as an error t_fb - t_ref
bool nearest_error(const std::vector<double>& feedback, double reference, double half_period, double& error)
{
    if (feedback.empty())
        return false;
    const auto after = std::lower_bound(feedback.begin(), feedback.end(), reference);
    double best = std::numeric_limits<double>::infinity();
    if (after != feedback.end())
        best = *after - reference;
    if (after != feedback.begin() && reference - *(after - 1) < std::fabs(best))
        best = *(after - 1) - reference;
    error = best;
    return std::fabs(best) <= half_period;
}

}  // namespace

std::vector<PhaseSample> phase_errors(const std::vector<double>& reference, const std::vector<double>& feedback,
                                      double start, double stop)
{
    const double half_period = mean_period(reference) / 2;
    std::vector<PhaseSample> samples;
    for (double t : reference) {
        if (t < start || t > stop)
            continue;
        double error = 0;
        if (!nearest_error(feedback, t, half_period, error))
            throw Error("no feedback edge within half a reference period of the reference edge at " +
                        format_time(t));
        samples.push_back({t, error});
    }
    if (samples.empty())
        throw Error("no reference edge inside the window");
    return samples;
}

double first_paired_edge(const std::vector<double>& reference, const std::vector<double>& feedback, double start)
{
    const double half_period = mean_period(reference) / 2;
    for (double t : reference) {
        double error = 0;
        if (t >= start && nearest_error(feedback, t, half_period, error))
            return t;
    }
    throw Error("no reference edge has a feedback edge within half a period");
}

// Lock figures

LockFigures lock_figures(const std::vector<PhaseSample>& samples, std::size_t last, double band, double about)
{
    if (last < 1)
        throw Error("the final window needs at least one reference edge");
    if (samples.size() < last)
        throw Error(std::to_string(samples.size()) + " phase errors, the final window needs " +
                    std::to_string(last));

    LockFigures figures{};
    figures.cycles = samples.size();
    figures.start_error = samples.front().error;

    // final window
    const std::size_t first_final = samples.size() - last;
    double sum = 0;
    for (std::size_t i = first_final; i < samples.size(); ++i)
        sum += samples[i].error;
    figures.mean_phase = sum / last;
    figures.static_phase = std::fabs(figures.mean_phase);
    for (std::size_t i = first_final; i < samples.size(); ++i)
        figures.wander = std::max(figures.wander, std::fabs(samples[i].error - figures.mean_phase));

    // halves of the final window, the middle edge left out when the count is odd
    const std::size_t half = last / 2;
    if (half > 0) {
        double early = 0;
        double late = 0;
        for (std::size_t i = 0; i < half; ++i) {
            early += samples[first_final + i].error;
            late += samples[samples.size() - half + i].error;
        }
        figures.window_halves = (early - late) / half;
    }

    // Overshoot is taken about the final mean, or the given level, rather than zero,
    // because a static phase error would otherwise hide it.
    if (!(band > 0))
        throw Error("the settling band must be positive");
    figures.about = std::isnan(about) ? figures.mean_phase : about;
    if (!std::isfinite(figures.about))
        throw Error("the level for overshoot and settling is not finite");
    const double direction = figures.start_error - figures.about;
    for (const PhaseSample& sample : samples) {
        const double deviation = sample.error - figures.about;
        if (direction > 0)
            figures.peak_error = std::max(figures.peak_error, -deviation);
        else if (direction < 0)
            figures.peak_error = std::max(figures.peak_error, deviation);
    }

    // settling, and the errors inside the band since the last one outside it
    figures.settled_cycles = samples.size();
    for (std::size_t i = 0; i < samples.size(); ++i)
        if (std::fabs(samples[i].error - figures.about) > band) {
            figures.settling_time = samples[i].time - samples.front().time;
            figures.settled_cycles = samples.size() - 1 - i;
        }
    return figures;
}

double phase_slope(const std::vector<PhaseSample>& samples)
{
    if (samples.size() < 2)
        throw Error(std::to_string(samples.size()) + " phase errors, a slope needs two");
    double mean_time = 0;
    double mean_error = 0;
    for (const PhaseSample& sample : samples) {
        mean_time += sample.time / samples.size();
        mean_error += sample.error / samples.size();
    }
    double spread = 0;
    double product = 0;
    for (const PhaseSample& sample : samples) {
        spread += (sample.time - mean_time) * (sample.time - mean_time);
        product += (sample.time - mean_time) * (sample.error - mean_error);
    }
    if (!(spread > 0))
        throw Error("phase errors all at one time, no slope");
    return product / spread;
}

// Exponential fits

namespace {

struct LineFit {
    double offset;
    double gain;
    double rms;
};

// Least squares of the errors on offset + gain * exp(-(t - origin) / tau)
LineFit fit_on_exponential(const std::vector<PhaseSample>& samples, std::size_t first, double origin, double tau)
{
    const std::size_t count = samples.size() - first;
    double mean_basis = 0;
    double mean_error = 0;
    for (std::size_t i = first; i < samples.size(); ++i) {
        mean_basis += std::exp(-(samples[i].time - origin) / tau) / count;
        mean_error += samples[i].error / count;
    }
    double spread = 0;
    double product = 0;
    for (std::size_t i = first; i < samples.size(); ++i) {
        const double basis = std::exp(-(samples[i].time - origin) / tau) - mean_basis;
        spread += basis * basis;
        product += basis * (samples[i].error - mean_error);
    }
    if (!(spread > 0))
        throw Error("the exponential does not change over the window, no fit");
    LineFit fit{};
    fit.gain = product / spread;
    fit.offset = mean_error - fit.gain * mean_basis;
    double squares = 0;
    for (std::size_t i = first; i < samples.size(); ++i) {
        const double residual =
            samples[i].error - fit.offset - fit.gain * std::exp(-(samples[i].time - origin) / tau);
        squares += residual * residual;
    }
    fit.rms = std::sqrt(squares / count);
    return fit;
}

void check_ordered(const std::vector<PhaseSample>& samples, double origin)
{
    for (std::size_t i = 0; i < samples.size(); ++i) {
        if (!std::isfinite(samples[i].time) || !std::isfinite(samples[i].error))
            throw Error("a phase error or its time is not finite");
        if (i > 0 && !(samples[i].time > samples[i - 1].time))
            throw Error("phase errors out of time order");
    }
    if (!std::isfinite(origin) || origin > samples.front().time)
        throw Error("the origin must lie at or before the first phase error");
}

}  // namespace

Relaxation fit_relaxation(const std::vector<PhaseSample>& samples, double origin, double tau_slow, double tau_fast,
                          double fast_limit, std::size_t min_window, std::size_t skip)
{
    if (skip < 1)
        throw Error("the first edge is always left out of the fast part");
    if (!(tau_fast > 0 && tau_slow > tau_fast))
        throw Error("the time constants must be positive with the slow one the longer");
    if (!(fast_limit > 0))
        throw Error("the fast limit must be positive");
    if (min_window < 3)
        throw Error("the window needs at least three phase errors");
    if (samples.size() < min_window + skip + 2)
        throw Error(std::to_string(samples.size()) + " phase errors, a window of " + std::to_string(min_window) +
                    " and the fast part need " + std::to_string(min_window + skip + 2));
    check_ordered(samples, origin);

    // A window over the last third to begin with, then one that starts where the
    // fast part estimated from the edges ahead of it falls below the limit
    std::size_t first = std::min(samples.size() - min_window, samples.size() * 2 / 3);
    Relaxation result{};
    for (int pass = 0; pass < 8; ++pass) {
        const LineFit slow = fit_on_exponential(samples, first, origin, tau_slow);
        double product = 0;
        double spread = 0;
        for (std::size_t i = skip; i < first; ++i) {
            const double basis = std::exp(-(samples[i].time - origin) / tau_fast);
            const double rest =
                samples[i].error - slow.offset - slow.gain * std::exp(-(samples[i].time - origin) / tau_slow);
            product += basis * rest;
            spread += basis * basis;
        }
        if (!(spread > 0))
            throw Error("no phase errors ahead of the window for the fast part");
        result.level = slow.offset;
        result.slow = slow.gain;
        result.fast = product / spread;
        result.rms = slow.rms;
        result.window_start = samples[first].time;
        result.window_count = samples.size() - first;

        const double clear = std::fabs(result.fast) > fast_limit
                                 ? origin + tau_fast * std::log(std::fabs(result.fast) / fast_limit)
                                 : origin;
        // two edges at least stay ahead of the window for the fast part
        std::size_t wanted = skip + 2;
        while (wanted < samples.size() && samples[wanted].time < clear)
            ++wanted;
        if (samples.size() - wanted < min_window)
            throw Error("the fast part falls below the limit only at " + format_time(clear) + ", which leaves " +
                        std::to_string(samples.size() - std::min(wanted, samples.size())) +
                        " phase errors, fewer than the window's " + std::to_string(min_window));
        // After the first guess the window only moves later, so that a fast part whose
        // estimate swings with the window cannot keep it moving; a window that already
        // starts past the clearing point stands.
        if (wanted == first || (pass > 0 && wanted < first))
            return result;
        first = wanted;
    }
    throw Error("the window's start did not settle");
}

ExponentialFit fit_exponential(const std::vector<PhaseSample>& samples, double origin)
{
    if (samples.size() < 8)
        throw Error(std::to_string(samples.size()) + " phase errors, an exponential fit needs 8");
    check_ordered(samples, origin);
    const double span = samples.back().time - samples.front().time;

    // Residual over a log grid of time constants from a hundredth of the span to ten
    // spans, then a golden-section search between the best point's neighbours
    constexpr int points = 241;
    const double low = span / 100;
    const double ratio = std::pow(1000.0, 1.0 / (points - 1));
    std::vector<double> taus(points);
    std::vector<double> residuals(points);
    int best = 0;
    for (int k = 0; k < points; ++k) {
        taus[k] = low * std::pow(ratio, k);
        residuals[k] = fit_on_exponential(samples, 0, origin, taus[k]).rms;
        if (residuals[k] < residuals[best])
            best = k;
    }
    if (best == 0 || best == points - 1)
        throw Error("the best time constant lies at the end of the search, from " + format_time(low) + " to " +
                    format_time(taus.back()) + ", so none fits");
    double a = std::log(taus[best - 1]);
    double b = std::log(taus[best + 1]);
    const double golden = (std::sqrt(5.0) - 1) / 2;
    for (int k = 0; k < 60; ++k) {
        const double c = b - golden * (b - a);
        const double d = a + golden * (b - a);
        if (fit_on_exponential(samples, 0, origin, std::exp(c)).rms <
            fit_on_exponential(samples, 0, origin, std::exp(d)).rms)
            b = d;
        else
            a = c;
    }
    const double tau = std::exp((a + b) / 2);
    const LineFit fit = fit_on_exponential(samples, 0, origin, tau);

    ExponentialFit result{};
    result.level = fit.offset;
    result.amplitude = fit.gain;
    result.tau = tau;
    result.rms = fit.rms;
    result.count = samples.size();

    // range of time constants that fit almost as well: the first grid points beyond the
    // bound on either side, then bisection towards the best
    const double bound = std::max(1.2 * fit.rms, fit.rms + 5e-15);
    if (residuals.front() <= bound || residuals.back() <= bound)
        throw Error("time constants at the end of the search fit as well as the best, so the window does not fix one");
    const auto edge = [&](double inside, double outside) {
        for (int k = 0; k < 50; ++k) {
            const double middle = std::sqrt(inside * outside);
            if (fit_on_exponential(samples, 0, origin, middle).rms <= bound)
                inside = middle;
            else
                outside = middle;
        }
        return inside;
    };
    int below = best;
    while (residuals[below] <= bound)
        --below;
    int above = best;
    while (residuals[above] <= bound)
        ++above;
    result.tau_low = edge(tau, taus[below]);
    result.tau_high = edge(tau, taus[above]);
    return result;
}

// Spurs

namespace {

// Normal equations by Gaussian elimination with partial pivoting
std::vector<double> solve(std::vector<std::vector<double>> matrix, std::vector<double> right)
{
    const std::size_t size = right.size();
    for (std::size_t column = 0; column < size; ++column) {
        std::size_t pivot = column;
        for (std::size_t row = column + 1; row < size; ++row)
            if (std::fabs(matrix[row][column]) > std::fabs(matrix[pivot][column]))
                pivot = row;
        if (!(std::fabs(matrix[pivot][column]) > 1e-12 * std::fabs(matrix[0][0])))
            throw Error("spur fit is singular");
        std::swap(matrix[column], matrix[pivot]);
        std::swap(right[column], right[pivot]);
        for (std::size_t row = column + 1; row < size; ++row) {
            const double factor = matrix[row][column] / matrix[column][column];
            for (std::size_t k = column; k < size; ++k)
                matrix[row][k] -= factor * matrix[column][k];
            right[row] -= factor * right[column];
        }
    }
    std::vector<double> solution(size);
    for (std::size_t row = size; row-- > 0;) {
        double sum = right[row];
        for (std::size_t k = row + 1; k < size; ++k)
            sum -= matrix[row][k] * solution[k];
        solution[row] = sum / matrix[row][row];
    }
    return solution;
}

}  // namespace

std::vector<SpurFigures> edge_spurs(const std::vector<double>& edges, double start, double stop,
                                    const std::vector<double>& spur_hz)
{
    if (spur_hz.empty())
        throw Error("no spur frequency given");
    if (!(stop > start))
        throw Error("spur window " + format_time(start) + " to " + format_time(stop) + " is empty");

    // A fraction of a period would leak the other spurs into the bin
    for (double frequency : spur_hz) {
        if (!(frequency > 0) || !std::isfinite(frequency))
            throw Error("spur frequency must be positive");
        const double periods = (stop - start) * frequency;
        if (periods < 0.98 || std::fabs(periods - std::round(periods)) > 0.02)
            throw Error("spur window holds " + format_number(periods) + " periods of " + format_number(frequency) +
                        " Hz, a whole number is needed");
    }

    std::vector<double> offset;
    for (double t : edges)
        if (t >= start && t < stop)
            offset.push_back(t - start);
    const std::size_t count = offset.size();
    const std::size_t unknowns = 2 + 2 * spur_hz.size();
    if (count < unknowns + 2)
        throw Error(std::to_string(count) + " output edges inside the spur window, at least " +
                    std::to_string(unknowns + 2) + " are needed");

    // line fit t_n = t0 + n T
    const double middle = (count - 1) / 2.0;
    double mean_time = 0;
    for (double t : offset)
        mean_time += t;
    mean_time /= count;
    double spread = 0;
    double covariance = 0;
    for (std::size_t n = 0; n < count; ++n) {
        spread += (n - middle) * (n - middle);
        covariance += (n - middle) * (offset[n] - mean_time);
    }
    const double period = covariance / spread;
    if (!(period > 0))
        throw Error("output edges do not advance");
    const double carrier = 1 / period;
    for (double frequency : spur_hz)
        if (carrier <= 2 * frequency)
            throw Error("output edges are too sparse to resolve " + format_number(frequency) + " Hz");

    // The residual is fitted again with the line and every spur together, because
    // a spur of only a few periods in the window is partly taken up by the line.
    std::vector<std::vector<double>> normal(unknowns, std::vector<double>(unknowns, 0.0));
    std::vector<double> right(unknowns, 0.0);
    std::vector<double> row(unknowns);
    for (std::size_t n = 0; n < count; ++n) {
        const double residual = offset[n] - (mean_time + (n - middle) * period);
        row[0] = 1;
        row[1] = (n - middle) / count;
        for (std::size_t k = 0; k < spur_hz.size(); ++k) {
            row[2 + 2 * k] = std::cos(2 * pi * spur_hz[k] * offset[n]);
            row[3 + 2 * k] = std::sin(2 * pi * spur_hz[k] * offset[n]);
        }
        for (std::size_t i = 0; i < unknowns; ++i) {
            for (std::size_t j = 0; j < unknowns; ++j)
                normal[i][j] += row[i] * row[j];
            right[i] += row[i] * residual * 1e12;
        }
    }
    const std::vector<double> fit = solve(normal, right);

    // Floor the ratio so that a clean clock still prints a finite figure
    const double floor_dbc = -300;
    std::vector<SpurFigures> spurs;
    for (std::size_t k = 0; k < spur_hz.size(); ++k) {
        SpurFigures figures{};
        figures.edges = count;
        figures.period = period;
        figures.amplitude = std::hypot(fit[2 + 2 * k], fit[3 + 2 * k]) * 1e-12;
        const double ratio = pi * carrier * figures.amplitude;
        figures.dbc = ratio > 0 ? std::max(floor_dbc, 20 * std::log10(ratio)) : floor_dbc;
        spurs.push_back(figures);
    }
    return spurs;
}

// Time average

double time_average(const std::vector<double>& time, const std::vector<double>& values, double start, double stop)
{
    if (values.size() != time.size())
        throw Error("time and value differ in length");
    check_window(time, start, stop);
    start = std::max(start, time.front());
    stop = std::min(stop, time.back());

    double area = 0;
    for (std::size_t k = 0; k + 1 < time.size(); ++k) {
        const double left = std::max(start, time[k]);
        const double right = std::min(stop, time[k + 1]);
        if (!(left < right))
            continue;
        const double slope = (values[k + 1] - values[k]) / (time[k + 1] - time[k]);
        area += 0.5 * (2 * values[k] + slope * (left - time[k] + right - time[k])) * (right - left);
    }
    return area / (stop - start);
}

double opposite_share(const std::vector<double>& time, const std::vector<double>& first,
                      const std::vector<double>& second, double threshold, double start, double stop)
{
    if (first.size() != time.size() || second.size() != time.size())
        throw Error("time and value differ in length");
    check_window(time, start, stop);
    start = std::max(start, time.front());
    stop = std::min(stop, time.back());

    // each piece of a segment is judged at its middle, with both columns interpolated there;
    // a segment is cut where either column crosses the threshold
    double opposite = 0;
    for (std::size_t k = 0; k + 1 < time.size(); ++k) {
        const double left = std::max(start, time[k]);
        const double right = std::min(stop, time[k + 1]);
        if (!(left < right))
            continue;
        const double span = time[k + 1] - time[k];
        std::vector<double> cuts{left, right};
        for (const std::vector<double>* column : {&first, &second}) {
            const double a = (*column)[k] - threshold;
            const double b = (*column)[k + 1] - threshold;
            if ((a < 0) != (b < 0)) {
                const double at = time[k] + span * a / (a - b);
                if (at > left && at < right)
                    cuts.push_back(at);
            }
        }
        std::sort(cuts.begin(), cuts.end());
        for (std::size_t piece = 0; piece + 1 < cuts.size(); ++piece) {
            const double middle = 0.5 * (cuts[piece] + cuts[piece + 1]);
            const double share = (middle - time[k]) / span;
            const double a = first[k] + share * (first[k + 1] - first[k]) - threshold;
            const double b = second[k] + share * (second[k + 1] - second[k]) - threshold;
            if ((a < 0) != (b < 0))
                opposite += cuts[piece + 1] - cuts[piece];
        }
    }
    return opposite / (stop - start);
}

// Supply power

double average_power(const std::vector<double>& time, const std::vector<double>& current,
                     const std::vector<double>& voltage, double start, double stop)
{
    if (current.size() != time.size() || voltage.size() != time.size())
        throw Error("time, current and voltage differ in length");
    check_window(time, start, stop);
    start = std::max(start, time.front());
    stop = std::min(stop, time.back());

    double energy = 0;
    for (std::size_t k = 0; k + 1 < time.size(); ++k) {
        const double left = std::max(start, time[k]);
        const double right = std::min(stop, time[k + 1]);
        if (!(left < right))
            continue;
        const double power_left = -voltage[k] * current[k];
        const double power_right = -voltage[k + 1] * current[k + 1];
        const double slope = (power_right - power_left) / (time[k + 1] - time[k]);
        const double at_left = power_left + slope * (left - time[k]);
        const double at_right = power_left + slope * (right - time[k]);
        energy += 0.5 * (at_left + at_right) * (right - left);
    }
    return energy / (stop - start);
}

double average_power(const std::vector<double>& time, const std::vector<double>& current, double voltage,
                     double start, double stop)
{
    if (!std::isfinite(voltage))
        throw Error("supply voltage is not a number");
    return average_power(time, current, std::vector<double>(time.size(), voltage), start, stop);
}

// Parameter records

std::vector<Record> read_records(std::istream& input, const std::string& source)
{
    std::vector<Record> records;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(input, line)) {
        ++line_number;
        const std::size_t comment = line.find('#');
        if (comment != std::string::npos)
            line.erase(comment);
        std::vector<std::string> fields = split_fields(line);
        if (fields.empty())
            continue;
        Record record{fields.front(), {}, line_number};
        record.fields.assign(fields.begin() + 1, fields.end());
        records.push_back(record);
    }
    if (input.bad())
        throw Error(source + ": read error");
    if (records.empty())
        throw Error(source + ": no records");
    return records;
}

namespace {

// The one record NAME, or NAME CODE when a code is given, and its last field
double record_value(const std::vector<Record>& records, const std::string& name, int code = -1)
{
    const std::size_t width = code < 0 ? 1 : 2;
    const std::string label = code < 0 ? "'" + name + "'" : "'" + name + " " + std::to_string(code) + "'";
    const Record* found = nullptr;
    for (const Record& record : records) {
        if (record.name != name)
            continue;
        const std::string where = "line " + std::to_string(record.line);
        if (record.fields.size() != width)
            throw Error(where + ": '" + name + "' needs " + std::to_string(width) + (width == 1 ? " field" : " fields"));
        if (code >= 0 && parse_number(record.fields[0], where + ": code of '" + name + "'") != code)
            continue;
        if (found)
            throw Error("record " + label + " appears twice (lines " + std::to_string(found->line) + " and " +
                        std::to_string(record.line) + ")");
        found = &record;
    }
    if (!found)
        throw Error("no record " + label);
    return parse_number(found->fields.back(), "line " + std::to_string(found->line) + ": " + label);
}

double positive_value(const std::vector<Record>& records, const std::string& name, int code = -1)
{
    const double value = record_value(records, name, code);
    if (!(value > 0))
        throw Error("record '" + name + (code < 0 ? "" : " " + std::to_string(code)) + "' must be positive");
    return value;
}

}  // namespace

LockPoint lock_point(const std::vector<Record>& records, int code, double reference_hz)
{
    if (code < 0 || code > 31)
        throw Error("pump code " + std::to_string(code) + " is not one of 0 to 31");
    if (!(reference_hz > 0) || !std::isfinite(reference_hz))
        throw Error("reference frequency must be positive");

    LockPoint point{};
    point.vmid = positive_value(records, "vmid");
    const double zmid = record_value(records, "zmid");
    if (zmid < 0)
        throw Error("record 'zmid' must not be negative");
    const double rp = positive_value(records, "rp");
    const double ip_up = positive_value(records, "ip_up", code);
    const double ip_dn = positive_value(records, "ip_dn", code);
    const double ii_up = positive_value(records, "ii_up", code);
    const double ii_dn = positive_value(records, "ii_dn", code);
    const double qsw_p = record_value(records, "qsw_p", code);
    const double qsw_i = record_value(records, "qsw_i", code);
    const double leakage = record_value(records, "ileak_vi");

    // A positive error widens the up pulse, a negative one the down pulse
    point.integral_charge = qsw_i + leakage / reference_hz;
    point.static_phase = point.integral_charge < 0 ? -point.integral_charge / ii_up : -point.integral_charge / ii_dn;
    const double ip = point.static_phase >= 0 ? ip_up : ip_dn;
    point.proportional_charge = ip * point.static_phase + qsw_p;
    point.vp = point.vmid + (rp + zmid) * reference_hz * point.proportional_charge;
    return point;
}

// Band table

std::vector<BandPoint> read_band_table(std::istream& input, const std::string& source)
{
    std::vector<BandPoint> points;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(input, line)) {
        ++line_number;
        const std::size_t first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '#')
            continue;
        const std::string where = source + ": line " + std::to_string(line_number);
        const std::vector<std::string> fields = split_fields(line);
        if (fields.size() != 4)
            throw Error(where + ": " + std::to_string(fields.size()) + " fields, expected 'band vi vp f_mhz'");
        double values[4];
        for (int i = 0; i < 4; ++i)
            if (!to_number(fields[i], values[i]))
                throw Error(where + ": field '" + fields[i] + "' is not a number");
        if (values[0] != std::floor(values[0]) || values[0] < 0 || values[0] >= band_count)
            throw Error(where + ": band '" + fields[0] + "' is not one of 0 to 15");
        if (!(values[3] > 0))
            throw Error(where + ": frequency must be positive");
        points.push_back({static_cast<int>(values[0]), values[1], values[2], values[3]});
    }
    if (input.bad())
        throw Error(source + ": read error");
    if (points.empty())
        throw Error(source + ": no band points");
    return points;
}

BandFigures band_figures(const std::vector<BandPoint>& points, double vmid, double span_low_mhz,
                         double span_high_mhz)
{
    // Match bench voltages to 0.1 mV because they are printed with few digits
    const double tolerance = 1e-4;
    auto same = [tolerance](double a, double b) { return std::fabs(a - b) <= tolerance; };

    struct Band {
        double low = std::numeric_limits<double>::infinity();
        double high = -std::numeric_limits<double>::infinity();
        double vi_low = std::numeric_limits<double>::infinity();
        double vi_high = -std::numeric_limits<double>::infinity();
        double middle = 0;
        int vmid_points = 0;
        std::vector<BandPoint> members;
    };
    Band bands[band_count];

    // group and check
    for (const BandPoint& point : points) {
        if (point.band < 0 || point.band >= band_count)
            throw Error("band " + std::to_string(point.band) + " is not one of 0 to 15");
        Band& band = bands[point.band];
        for (const BandPoint& other : band.members)
            if (same(other.vi, point.vi) && same(other.vp, point.vp))
                throw Error("band " + std::to_string(point.band) + " has two points at the same vi and vp");
        band.members.push_back(point);
        band.low = std::min(band.low, point.frequency_mhz);
        band.high = std::max(band.high, point.frequency_mhz);
        if (same(point.vp, vmid)) {
            band.vi_low = std::min(band.vi_low, point.frequency_mhz);
            band.vi_high = std::max(band.vi_high, point.frequency_mhz);
            if (same(point.vi, vmid)) {
                band.middle = point.frequency_mhz;
                ++band.vmid_points;
            }
        }
    }
    for (int b = 0; b < band_count; ++b) {
        const Band& band = bands[b];
        const std::string name = "band " + std::to_string(b);
        if (band.members.empty())
            throw Error(name + " has no points");
        if (band.vmid_points != 1)
            throw Error(name + " has no point at vi = vp = Vmid");
        int vi_points = 0;
        for (const BandPoint& point : band.members)
            if (same(point.vp, vmid))
                ++vi_points;
        if (vi_points < 3)
            throw Error(name + " has " + std::to_string(vi_points) +
                        " vi points at vp = Vmid, at least three are needed");
        if (!(band.high > band.low))
            throw Error(name + " does not tune");
    }

    BandFigures figures{};
    figures.f_low_mhz = bands[0].low;
    figures.f_high_mhz = bands[0].high;
    for (const Band& band : bands) {
        figures.f_low_mhz = std::min(figures.f_low_mhz, band.low);
        figures.f_high_mhz = std::max(figures.f_high_mhz, band.high);
    }

    // A pair counts when the hull of its two ranges meets the span, which
    // also catches a gap that straddles one end of the span.
    bool any_pair = false;
    for (int b = 0; b + 1 < band_count; ++b) {
        const Band& one = bands[b];
        const Band& two = bands[b + 1];
        if (std::min(one.low, two.low) > span_high_mhz || std::max(one.high, two.high) < span_low_mhz)
            continue;
        const double shared = std::min(one.high, two.high) - std::max(one.low, two.low);
        const double narrower = std::min(one.high - one.low, two.high - two.low);
        const double overlap = 100 * shared / narrower;
        figures.overlap_min_pct = any_pair ? std::min(figures.overlap_min_pct, overlap) : overlap;
        any_pair = true;
    }
    if (!any_pair)
        throw Error("no adjacent band pair reaches the span of " + format_number(span_low_mhz) + " to " +
                    format_number(span_high_mhz) + " MHz");

    // fit 1/f = a (C0 + b Cu)
    const double mean_band = (band_count - 1) / 2.0;
    double mean_inverse = 0;
    for (const Band& band : bands)
        mean_inverse += 1 / band.middle;
    mean_inverse /= band_count;
    double spread = 0;
    double covariance = 0;
    for (int b = 0; b < band_count; ++b) {
        spread += (b - mean_band) * (b - mean_band);
        covariance += (b - mean_band) * (1 / bands[b].middle - mean_inverse);
    }
    const double slope = covariance / spread;
    const double intercept = mean_inverse - slope * mean_band;
    if (!(slope > 0))
        throw Error("1/f at Vmid does not rise with the band number");
    if (!(intercept > 0))
        throw Error("the band fit gives no positive C0");
    figures.c0_over_cu = intercept / slope;
    figures.c15_over_c0 = 1 + (band_count - 1) / figures.c0_over_cu;

    // Reach uses the vi points only, because vp returns to Vmid in lock and
    // the integral path alone must hold the band's offset.
    bool any_reach = false;
    for (int b = 0; b < band_count; ++b) {
        for (int neighbour : {b - 1, b + 1}) {
            if (neighbour < 0 || neighbour >= band_count)
                continue;
            const double step = bands[neighbour].middle - bands[b].middle;
            if (step == 0)
                throw Error("bands " + std::to_string(b) + " and " + std::to_string(neighbour) +
                            " share one frequency at Vmid");
            const double reach = step > 0 ? bands[b].vi_high - bands[b].middle : bands[b].middle - bands[b].vi_low;
            const double steps = reach / std::fabs(step);
            figures.reach_min_steps = any_reach ? std::min(figures.reach_min_steps, steps) : steps;
            any_reach = true;
        }
    }
    return figures;
}

}  // namespace meas

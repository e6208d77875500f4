// Ring phase noise from the impulse sensitivity function and device noise
#include "isf.hpp"
#include "meas.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>

namespace isf {

namespace {

std::string text(double value)
{
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    return buffer;
}

double number(const std::string& field, const std::string& where)
{
    try {
        const double value = meas::parse_number(field, where);
        if (!std::isfinite(value))
            throw Error(where + ": '" + field + "' is not finite");
        return value;
    } catch (const meas::Error& problem) {
        throw Error(problem.what());
    }
}

double wrap(double phase)
{
    phase = std::fmod(phase, 2 * pi);
    return phase < 0 ? phase + 2 * pi : phase;
}

void sort_and_check(std::vector<Sample>& samples)
{
    if (samples.size() < 2)
        throw Error("a periodic function needs two samples, found " + std::to_string(samples.size()));
    for (const Sample& sample : samples)
        if (!std::isfinite(sample.phase) || !std::isfinite(sample.value) || sample.phase < 0 ||
            sample.phase >= 2 * pi)
            throw Error("sample at phase " + text(sample.phase) + " is outside [0, 2 pi) or not a number");
    std::sort(samples.begin(), samples.end(), [](const Sample& a, const Sample& b) { return a.phase < b.phase; });
    for (std::size_t k = 1; k < samples.size(); ++k)
        if (samples[k].phase == samples[k - 1].phase)
            throw Error("two samples at phase " + text(samples[k].phase));
}

// Gaussian elimination with partial pivoting, the matrix in rows
std::vector<double> solve(std::vector<std::vector<double>> matrix, std::vector<double> right)
{
    const std::size_t size = right.size();
    for (std::size_t column = 0; column < size; ++column) {
        std::size_t pivot = column;
        for (std::size_t row = column + 1; row < size; ++row)
            if (std::fabs(matrix[row][column]) > std::fabs(matrix[pivot][column]))
                pivot = row;
        if (!(std::fabs(matrix[pivot][column]) > 1e-300))
            throw Error("the crossing fit is singular");
        std::swap(matrix[pivot], matrix[column]);
        std::swap(right[pivot], right[column]);
        for (std::size_t row = column + 1; row < size; ++row) {
            const double factor = matrix[row][column] / matrix[column][column];
            for (std::size_t k = column; k < size; ++k)
                matrix[row][k] -= factor * matrix[column][k];
            right[row] -= factor * right[column];
        }
    }
    std::vector<double> result(size);
    for (std::size_t row = size; row-- > 0;) {
        double sum = right[row];
        for (std::size_t k = row + 1; k < size; ++k)
            sum -= matrix[row][k] * result[k];
        result[row] = sum / matrix[row][row];
    }
    return result;
}

std::vector<double> rising_edges(const std::vector<double>& time, const std::vector<double>& value, double threshold)
{
    try {
        return meas::edge_times(time, value, threshold, meas::Slope::rise);
    } catch (const meas::Error& problem) {
        throw Error(problem.what());
    }
}

double median_period(const std::vector<double>& edges)
{
    std::vector<double> periods;
    for (std::size_t k = 1; k < edges.size(); ++k)
        periods.push_back(edges[k] - edges[k - 1]);
    std::nth_element(periods.begin(), periods.begin() + periods.size() / 2, periods.end());
    return periods[periods.size() / 2];
}

}  // namespace

// Kicks

std::vector<Kick> read_kicks(std::istream& input, const std::string& source)
{
    std::vector<Kick> kicks;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(input, line)) {
        ++line_number;
        if (meas::comment_or_blank(line))
            continue;
        const std::string where = source + ": line " + std::to_string(line_number);
        const std::vector<std::string> fields = meas::split_fields(line);
        if (fields.size() != 2)
            throw Error(where + ": expected 'time charge', found " + std::to_string(fields.size()) + " fields");
        const Kick kick{number(fields[0], where), number(fields[1], where)};
        if (kick.charge == 0)
            throw Error(where + ": a kick of no charge");
        if (!kicks.empty() && !(kick.time > kicks.back().time))
            throw Error(where + ": kick times must rise");
        kicks.push_back(kick);
    }
    if (kicks.empty())
        throw Error(source + ": no kicks");
    return kicks;
}

// Periodic functions

double periodic_mean(std::vector<Sample> samples)
{
    sort_and_check(samples);
    double sum = 0;
    for (std::size_t k = 0; k < samples.size(); ++k) {
        const Sample& a = samples[k];
        const Sample& b = samples[(k + 1) % samples.size()];
        const double width = k + 1 < samples.size() ? b.phase - a.phase : b.phase + 2 * pi - a.phase;
        sum += 0.5 * (a.value + b.value) * width;
    }
    return sum / (2 * pi);
}

double periodic_rms(std::vector<Sample> samples)
{
    sort_and_check(samples);
    double sum = 0;
    for (std::size_t k = 0; k < samples.size(); ++k) {
        const Sample& a = samples[k];
        const Sample& b = samples[(k + 1) % samples.size()];
        const double width = k + 1 < samples.size() ? b.phase - a.phase : b.phase + 2 * pi - a.phase;
        sum += (a.value * a.value + a.value * b.value + b.value * b.value) * width / 3;
    }
    return std::sqrt(sum / (2 * pi));
}

double periodic_value(std::vector<Sample> samples, double phase)
{
    sort_and_check(samples);
    phase = wrap(phase);
    const std::size_t count = samples.size();
    std::size_t after = 0;
    while (after < count && samples[after].phase <= phase)
        ++after;
    const Sample& a = samples[(after + count - 1) % count];
    const Sample& b = samples[after % count];
    double width = b.phase - a.phase;
    double offset = phase - a.phase;
    if (width <= 0)
        width += 2 * pi;
    if (offset < 0)
        offset += 2 * pi;
    return a.value + (b.value - a.value) * offset / width;
}

// Kick response

KickResponse kick_response(const std::vector<double>& time, const std::vector<double>& value,
                           const std::vector<double>& reference_time, const std::vector<double>& reference_value,
                           double threshold, const std::vector<Kick>& kicks, double qmax, double from,
                           double settle_cycles)
{
    if (kicks.empty())
        throw Error("no kicks");
    if (!(qmax > 0))
        throw Error("qmax must be positive");
    if (!(settle_cycles >= 0))
        throw Error("settling must not be negative");

    auto after_from = [&](const std::vector<double>& t, const std::vector<double>& v) {
        std::vector<double> edges;
        for (double edge : rising_edges(t, v, threshold))
            if (edge >= from)
                edges.push_back(edge);
        return edges;
    };
    const std::vector<double> all_edges = rising_edges(time, value, threshold);
    const std::vector<double> kicked = after_from(time, value);
    const std::vector<double> reference = after_from(reference_time, reference_value);
    const std::size_t count = std::min(kicked.size(), reference.size());
    if (count < 4)
        throw Error(std::to_string(count) + " rising crossings after " + text(from) + " s");
    const double rough_period = median_period(reference);
    for (std::size_t n = 0; n < count; ++n)
        if (!(std::fabs(kicked[n] - reference[n]) < rough_period / 4))
            throw Error("crossing " + std::to_string(n) + " at " + text(kicked[n]) +
                        " s does not pair with the reference's at " + text(reference[n]) + " s");
    if (!(kicks.front().time > kicked.front() + rough_period) || !(kicks.back().time < kicked[count - 1]))
        throw Error("kicks from " + text(kicks.front().time) + " to " + text(kicks.back().time) +
                    " s do not lie inside the crossings from " + text(kicked.front()) + " to " +
                    text(kicked[count - 1]) + " s");

    // shift of each settled crossing against the reference: an offset plus a step at every kick
    const double guard = 0.03;
    const std::size_t unknowns = kicks.size() + 1;
    std::vector<int> per_segment(kicks.size() + 1, 0);
    std::vector<std::vector<double>> rows;
    std::vector<double> targets;
    for (std::size_t n = 0; n < count; ++n) {
        std::size_t before = 0;
        bool settling = false;
        for (const Kick& kick : kicks) {
            if (kick.time < kicked[n]) {
                ++before;
                if (kicked[n] < kick.time + settle_cycles * rough_period)
                    settling = true;
            } else if (kick.time - kicked[n] < guard * rough_period) {
                // A crossing just ahead of a kick is moved by the pulse and the time step around it
                settling = true;
            }
        }
        if (settling)
            continue;
        ++per_segment[before];
        std::vector<double> row(unknowns, 0);
        row[0] = 1;
        for (std::size_t k = 0; k < before; ++k)
            row[1 + k] = 1;
        rows.push_back(row);
        targets.push_back(kicked[n] - reference[n]);
    }
    for (std::size_t segment = 0; segment < per_segment.size(); ++segment)
        if (per_segment[segment] < 2)
            throw Error(segment == 0 ? std::string("fewer than two settled crossings before the first kick")
                                     : "fewer than two settled crossings after kick " + std::to_string(segment) +
                                           " at " + text(kicks[segment - 1].time) + " s");
    std::vector<std::vector<double>> normal(unknowns, std::vector<double>(unknowns, 0));
    std::vector<double> right(unknowns, 0);
    for (std::size_t r = 0; r < rows.size(); ++r)
        for (std::size_t i = 0; i < unknowns; ++i) {
            right[i] += rows[r][i] * targets[r];
            for (std::size_t j = 0; j < unknowns; ++j)
                normal[i][j] += rows[r][i] * rows[r][j];
        }
    const std::vector<double> fit = solve(normal, right);

    KickResponse response;
    response.period = (reference[count - 1] - reference.front()) / (count - 1);
    double residual = 0;
    for (std::size_t r = 0; r < rows.size(); ++r) {
        double model = 0;
        for (std::size_t i = 0; i < unknowns; ++i)
            model += rows[r][i] * fit[i];
        residual += (targets[r] - model) * (targets[r] - model);
    }
    response.fit_rms = std::sqrt(residual / rows.size());

    // each kick's phase from the last rising crossing before it, over the local period
    for (std::size_t k = 0; k < kicks.size(); ++k) {
        const double shift = fit[1 + k];
        auto after = std::upper_bound(all_edges.begin(), all_edges.end(), kicks[k].time);
        auto local = std::upper_bound(reference.begin(), reference.end(), kicks[k].time);
        if (after == all_edges.begin() || local == reference.begin() || local == reference.end())
            throw Error("kick at " + text(kicks[k].time) + " s has no rising crossing on both sides");
        const double period = *local - *(local - 1);
        const double phase = wrap(2 * pi * (kicks[k].time - *(after - 1)) / period);
        const double phase_shift = -2 * pi * shift / period;
        response.shift.push_back(shift);
        response.gamma.push_back({phase, phase_shift * qmax / kicks[k].charge});
    }
    return response;
}

// Bias points

Bias bias_points(const std::vector<double>& time, const std::vector<std::vector<double>>& values,
                 const std::vector<std::string>& nodes, double threshold, double from, int count)
{
    if (values.empty() || values.size() != nodes.size())
        throw Error("bias points need one column per node");
    if (count < 4)
        throw Error("bias points need a count of at least 4");
    Bias bias;
    bias.nodes = nodes;

    // one cycle of the first node, from its second rising crossing after `from`
    std::vector<std::vector<double>> edges;
    for (const auto& column : values) {
        if (column.size() != time.size())
            throw Error("a node column differs in length from time");
        std::vector<double> inside;
        for (double t : rising_edges(time, column, threshold))
            if (t >= from)
                inside.push_back(t);
        if (inside.size() < 4)
            throw Error("fewer than four rising crossings after " + text(from) + " s");
        edges.push_back(inside);
    }
    const double start = edges[0][1];
    bias.period = edges[0][2] - edges[0][1];
    const double stop = start + bias.period;

    auto level_at = [&](const std::vector<double>& column, double t) {
        auto after = std::lower_bound(time.begin(), time.end(), t);
        if (after == time.begin() || after == time.end())
            throw Error("bias time " + text(t) + " s lies outside the data");
        const std::size_t k = after - time.begin();
        return column[k - 1] + (column[k] - column[k - 1]) * (t - time[k - 1]) / (time[k] - time[k - 1]);
    };

    for (const auto& column : values) {
        double low = 1e300, high = -1e300;
        for (std::size_t k = 0; k < time.size(); ++k)
            if (time[k] >= start && time[k] <= stop) {
                low = std::min(low, column[k]);
                high = std::max(high, column[k]);
            }
        if (!(high > low))
            throw Error("a node does not swing over the bias cycle");
        bias.swing.push_back(high - low);
    }

    for (int point = 0; point < count; ++point) {
        const double t = start + bias.period * point / count;
        bias.times.push_back(t);
        std::vector<double> levels, phases;
        for (std::size_t node = 0; node < values.size(); ++node) {
            levels.push_back(level_at(values[node], t));
            auto after = std::upper_bound(edges[node].begin(), edges[node].end(), t);
            if (after == edges[node].begin())
                throw Error("node " + nodes[node] + " has no rising crossing before " + text(t) + " s");
            phases.push_back(wrap(2 * pi * (t - *(after - 1)) / bias.period));
        }
        bias.levels.push_back(levels);
        bias.phases.push_back(phases);
    }
    return bias;
}

// Device densities

Densities read_densities(std::istream& input, const std::string& source)
{
    std::string line;
    std::size_t line_number = 0;
    std::vector<std::string> names;
    while (std::getline(input, line)) {
        ++line_number;
        if (!meas::comment_or_blank(line)) {
            names = meas::split_fields(line);
            break;
        }
    }
    if (names.empty())
        throw Error(source + ": empty file");
    if (names.front() != "frequency")
        throw Error(source + ": header must begin with 'frequency', found '" + names.front() + "'");

    std::vector<std::vector<double>> columns(names.size());
    while (std::getline(input, line)) {
        ++line_number;
        if (meas::comment_or_blank(line))
            continue;
        const std::string where = source + ": line " + std::to_string(line_number);
        const std::vector<std::string> fields = meas::split_fields(line);
        if (fields.size() != names.size())
            throw Error(where + ": " + std::to_string(fields.size()) + " fields, the header has " +
                        std::to_string(names.size()));
        for (std::size_t k = 0; k < fields.size(); ++k) {
            const double value = number(fields[k], where);
            if (value < 0)
                throw Error(where + ": negative density or frequency");
            columns[k].push_back(value);
        }
        if (columns[0].size() > 1 && !(columns[0].back() > columns[0][columns[0].size() - 2]))
            throw Error(where + ": frequencies must rise");
    }
    if (columns[0].empty())
        throw Error(source + ": no rows");
    if (!(columns[0].front() > 0))
        throw Error(source + ": frequencies must be positive");

    Densities densities;
    densities.frequency = columns[0];
    const std::string suffix = ".1overf";
    for (std::size_t k = 1; k < names.size(); ++k) {
        const std::string& name = names[k];
        if (name.size() > suffix.size() && name.compare(name.size() - suffix.size(), suffix.size(), suffix) == 0)
            continue;
        auto flicker = std::find(names.begin(), names.end(), name + suffix);
        if (flicker == names.end()) {
            if (name == "onoise_spectrum" || name == "inoise_spectrum")
                continue;
            throw Error(source + ": column '" + name + "' has no '" + name + suffix + "'");
        }
        const auto& total = columns[k];
        const auto& part = columns[flicker - names.begin()];
        DeviceNoise device{name, {}, {}};
        for (std::size_t row = 0; row < total.size(); ++row) {
            const double all = total[row] * total[row];
            const double one_over_f = part[row] * part[row];
            // The rest is rounding when the flicker part is the whole
            if (one_over_f > all * (1 + 1e-6))
                throw Error(source + ": " + name + " has more flicker noise than noise at " +
                            text(densities.frequency[row]) + " Hz");
            device.white.push_back(std::max(0.0, all - one_over_f));
            device.flicker.push_back(one_over_f);
        }
        densities.devices.push_back(device);
    }
    for (std::size_t k = 1; k < names.size(); ++k) {
        const std::string& name = names[k];
        if (name.size() > suffix.size() && name.compare(name.size() - suffix.size(), suffix.size(), suffix) == 0 &&
            std::find(names.begin(), names.end(), name.substr(0, name.size() - suffix.size())) == names.end())
            throw Error(source + ": column '" + name + "' has no total beside it");
    }
    if (densities.devices.empty())
        throw Error(source + ": no device columns");
    return densities;
}

// Phase noise

double white_sideband(double gamma_rms, double density, double qmax, double offset)
{
    return gamma_rms * gamma_rms * density / (8 * pi * pi * offset * offset * qmax * qmax);
}

double flicker_sideband(double gamma_dc, double density_at_offset, double qmax, double offset)
{
    return gamma_dc * gamma_dc * density_at_offset / (8 * pi * pi * offset * offset * qmax * qmax);
}

PhaseNoise phase_noise(const std::vector<NodeNoise>& nodes)
{
    if (nodes.empty())
        throw Error("no nodes");
    PhaseNoise noise;
    for (const NodeNoise& node : nodes) {
        if (!(node.qmax > 0))
            throw Error(node.node + ": qmax must be positive");
        if (node.densities.size() != node.bias_phase.size() || node.densities.size() < 4)
            throw Error(node.node + ": needs densities at four or more bias points, one for each phase");
        const Densities& first = node.densities.front();
        if (noise.frequency.empty()) {
            noise.frequency = first.frequency;
            noise.white.assign(first.frequency.size(), 0);
            noise.flicker.assign(first.frequency.size(), 0);
        }
        for (const Densities& densities : node.densities) {
            if (densities.frequency != noise.frequency)
                throw Error(node.node + ": the bias points differ in their frequencies");
            if (densities.devices.size() != first.devices.size())
                throw Error(node.node + ": the bias points differ in their devices");
            for (std::size_t d = 0; d < first.devices.size(); ++d)
                if (densities.devices[d].name != first.devices[d].name)
                    throw Error(node.node + ": device " + densities.devices[d].name + " in place of " +
                                first.devices[d].name);
        }
        std::vector<double> gamma;
        for (double phase : node.bias_phase)
            gamma.push_back(periodic_value(node.gamma, phase));

        for (std::size_t f = 0; f < noise.frequency.size(); ++f) {
            const double scale = 8 * pi * pi * noise.frequency[f] * noise.frequency[f] * node.qmax * node.qmax;
            std::vector<Sample> white;
            for (std::size_t point = 0; point < gamma.size(); ++point) {
                double sum = 0;
                for (const DeviceNoise& device : node.densities[point].devices)
                    sum += device.white[f];
                white.push_back({node.bias_phase[point], gamma[point] * gamma[point] * sum});
            }
            noise.white[f] += periodic_mean(white) / scale;
            for (std::size_t d = 0; d < first.devices.size(); ++d) {
                std::vector<Sample> amplitude;
                for (std::size_t point = 0; point < gamma.size(); ++point)
                    amplitude.push_back(
                        {node.bias_phase[point], gamma[point] * std::sqrt(node.densities[point].devices[d].flicker[f])});
                const double mean = periodic_mean(amplitude);
                noise.flicker[f] += mean * mean / scale;
            }
        }
    }
    return noise;
}

double sideband_at(const PhaseNoise& noise, double offset)
{
    const auto& f = noise.frequency;
    if (f.size() < 2 || !(offset >= f.front() * (1 - 1e-9)) || !(offset <= f.back() * (1 + 1e-9)))
        throw Error("offset " + text(offset) + " Hz lies outside the table");
    std::size_t k = 1;
    while (k + 1 < f.size() && f[k] < offset)
        ++k;
    const double a = noise.white[k - 1] + noise.flicker[k - 1];
    const double b = noise.white[k] + noise.flicker[k];
    if (!(a > 0) || !(b > 0))
        throw Error("phase noise is not positive near " + text(offset) + " Hz");
    const double slope = std::log(b / a) / std::log(f[k] / f[k - 1]);
    return a * std::pow(offset / f[k - 1], slope);
}

double integrated_jitter(const PhaseNoise& noise, double f0, double low, double high, double corner)
{
    if (!(f0 > 0) || !(low > 0) || !(high > low) || !(corner >= 0))
        throw Error("jitter needs 0 < low < high, a carrier and a corner of 0 or more");
    const int steps = 4000;
    const double ratio = std::log(high / low) / steps;
    double sum = 0;
    for (int k = 0; k <= steps; ++k) {
        const double f = low * std::exp(ratio * k);
        const double shaping = corner > 0 ? f * f / (f * f + corner * corner) : 1;
        const double weight = (k == 0 || k == steps) ? 0.5 : 1;
        sum += weight * sideband_at(noise, f) * shaping * f * ratio;
    }
    return std::sqrt(2 * sum) / (2 * pi * f0);
}

}  // namespace isf

#ifndef ISF_LIBRARY

namespace {

const char* const usage =
    "usage:\n"
    "  isf kicks WAVE --reference WAVE --column NAME --kicks FILE --qmax C --vdd V --from T\n"
    "           [--settle CYCLES]\n"
    "      ISF samples of one node from a transient with charge kicks ('time charge' lines) and\n"
    "      the same transient without them:\n"
    "      'sample PHASE GAMMA SHIFT_S' lines, gamma_rms, gamma_dc, period_s, fit_rms_s, qmax_c.\n"
    "  isf bias WAVE --columns A,B,... --vdd V --from T --count N\n"
    "      N points over one cycle: 'point K TIME LEVELS...', 'phase K COLUMN RAD', 'swing COLUMN V'.\n"
    "  isf qmax VALUES --bias FILE --column NAME --label LABEL\n"
    "      qmax_c of a node: its mean small-signal capacitance from 'cnode_LABEL_K = C' lines,\n"
    "      one for each bias point, times its swing.\n"
    "  isf noise MANIFEST [--carrier HZ --corner HZ]\n"
    "      L(f) from lines 'node LABEL ISF_FILE' and 'density LABEL PHASE FILE': 'lf HZ WHITE\n"
    "      FLICKER TOTAL' in dBc/Hz and l_10k_dbc to l_10m_dbc; with a carrier and a corner, the\n"
    "      rms jitter from 10 kHz to 25 MHz under a first-order high pass at that corner.\n";

struct Usage {
    std::string message;
};

std::map<std::string, std::string> options(int argc, char** argv, int first, const std::vector<std::string>& names,
                                           const std::vector<std::string>& required)
{
    std::map<std::string, std::string> values;
    for (int k = first; k < argc; k += 2) {
        const std::string name = argv[k];
        if (std::find(names.begin(), names.end(), name) == names.end())
            throw Usage{"unknown option " + name};
        if (k + 1 >= argc)
            throw Usage{name + " needs a value"};
        values[name] = argv[k + 1];
    }
    for (const std::string& name : required)
        if (!values.count(name))
            throw Usage{name + " is required"};
    return values;
}

double option_number(const std::map<std::string, std::string>& values, const std::string& name)
{
    try {
        return meas::parse_quantity(values.at(name), name);
    } catch (const meas::Error& problem) {
        throw Usage{problem.what()};
    }
}

std::ifstream open(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw isf::Error("cannot read " + path);
    return input;
}

meas::Waveform waveform(const std::string& path)
{
    try {
        return meas::load_waveform(path);
    } catch (const meas::Error& problem) {
        throw isf::Error(problem.what());
    }
}

const std::vector<double>& column(const meas::Waveform& wave, const std::string& name, const std::string& path)
{
    if (!wave.has_column(name))
        throw isf::Error(path + ": no column " + name);
    return wave.column(name);
}

void print(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
}

int run_kicks(int argc, char** argv)
{
    if (argc < 3)
        throw Usage{"kicks needs a waveform"};
    const auto values =
        options(argc, argv, 3, {"--reference", "--column", "--kicks", "--qmax", "--vdd", "--from", "--settle"},
                {"--reference", "--column", "--kicks", "--qmax", "--vdd", "--from"});
    const meas::Waveform wave = waveform(argv[2]);
    const meas::Waveform reference = waveform(values.at("--reference"));
    auto input = open(values.at("--kicks"));
    const auto kicks = isf::read_kicks(input, values.at("--kicks"));
    const double qmax = option_number(values, "--qmax");
    const double settle = values.count("--settle") ? option_number(values, "--settle") : 1.5;
    const auto response = isf::kick_response(wave.time(), column(wave, values.at("--column"), argv[2]),
                                             reference.time(),
                                             column(reference, values.at("--column"), values.at("--reference")),
                                             option_number(values, "--vdd") / 2, kicks, qmax,
                                             option_number(values, "--from"), settle);
    for (std::size_t k = 0; k < response.gamma.size(); ++k)
        std::printf("sample %.6f %.6g %.6g\n", response.gamma[k].phase, response.gamma[k].value, response.shift[k]);
    print("gamma_rms", isf::periodic_rms(response.gamma));
    print("gamma_dc", isf::periodic_mean(response.gamma));
    print("period_s", response.period);
    print("fit_rms_s", response.fit_rms);
    print("qmax_c", qmax);
    return 0;
}

std::vector<std::string> comma_list(const std::string& text)
{
    std::vector<std::string> items;
    std::stringstream stream(text);
    std::string item;
    while (std::getline(stream, item, ','))
        if (!item.empty())
            items.push_back(item);
    if (items.empty())
        throw Usage{"an empty column list"};
    return items;
}

int run_bias(int argc, char** argv)
{
    if (argc < 3)
        throw Usage{"bias needs a waveform"};
    const auto values =
        options(argc, argv, 3, {"--columns", "--vdd", "--from", "--count"}, {"--columns", "--vdd", "--from", "--count"});
    const meas::Waveform wave = waveform(argv[2]);
    const auto names = comma_list(values.at("--columns"));
    std::vector<std::vector<double>> columns;
    for (const std::string& name : names)
        columns.push_back(column(wave, name, argv[2]));
    const double count = option_number(values, "--count");
    if (count != std::floor(count) || count > 1000)
        throw Usage{"--count must be a whole number up to 1000"};
    const auto bias = isf::bias_points(wave.time(), columns, names, option_number(values, "--vdd") / 2,
                                       option_number(values, "--from"), static_cast<int>(count));
    print("period_s", bias.period);
    for (std::size_t node = 0; node < names.size(); ++node)
        std::printf("swing %s %.6g\n", names[node].c_str(), bias.swing[node]);
    for (std::size_t point = 0; point < bias.times.size(); ++point) {
        std::printf("point %zu %.9g", point, bias.times[point]);
        for (double level : bias.levels[point])
            std::printf(" %.6f", level);
        std::printf("\n");
        for (std::size_t node = 0; node < names.size(); ++node)
            std::printf("phase %zu %s %.6f\n", point, names[node].c_str(), bias.phases[point][node]);
    }
    return 0;
}

int run_qmax(int argc, char** argv)
{
    if (argc < 3)
        throw Usage{"qmax needs a values file"};
    const auto values = options(argc, argv, 3, {"--bias", "--column", "--label"}, {"--bias", "--column", "--label"});
    const std::string column_name = values.at("--column");
    const std::string prefix = "cnode_" + values.at("--label") + "_";

    // swing and point count from the bias file
    auto bias_input = open(values.at("--bias"));
    std::string line;
    double swing = -1;
    std::size_t points = 0;
    while (std::getline(bias_input, line)) {
        const auto fields = meas::split_fields(line);
        if (fields.size() == 3 && fields[0] == "swing" && fields[1] == column_name)
            swing = meas::parse_number(fields[2], values.at("--bias"));
        if (!fields.empty() && fields[0] == "point")
            ++points;
    }
    if (!(swing > 0))
        throw isf::Error(values.at("--bias") + ": no swing of " + column_name);

    auto input = open(argv[2]);
    std::map<std::size_t, double> capacitance;
    while (std::getline(input, line)) {
        const auto fields = meas::split_fields(line);
        if (fields.size() != 3 || fields[1] != "=" || fields[0].compare(0, prefix.size(), prefix) != 0)
            continue;
        const std::string index = fields[0].substr(prefix.size());
        if (index.empty() || index.find_first_not_of("0123456789") != std::string::npos)
            throw isf::Error(std::string(argv[2]) + ": bad name " + fields[0]);
        const double value = meas::parse_number(fields[2], fields[0]);
        if (!(value > 0))
            throw isf::Error(std::string(argv[2]) + ": " + fields[0] + " is not a positive capacitance");
        if (!capacitance.emplace(std::stoul(index), value).second)
            throw isf::Error(std::string(argv[2]) + ": " + fields[0] + " appears twice");
    }
    if (points == 0 || capacitance.size() != points || capacitance.rbegin()->first != points - 1)
        throw isf::Error(std::string(argv[2]) + ": " + std::to_string(capacitance.size()) + " capacitances of " +
                         prefix + "K, the bias file has " + std::to_string(points) + " points");
    double sum = 0;
    for (const auto& [index, value] : capacitance)
        sum += value;
    const double mean = sum / capacitance.size();
    print("cnode_f", mean);
    print("swing_v", swing);
    print("qmax_c", mean * swing);
    return 0;
}

// 'sample' lines and qmax_c of a kicks output
isf::NodeNoise read_isf(const std::string& label, const std::string& path)
{
    auto input = open(path);
    isf::NodeNoise node;
    node.node = label;
    node.qmax = -1;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(input, line)) {
        ++line_number;
        const auto fields = meas::split_fields(line);
        const std::string where = path + ": line " + std::to_string(line_number);
        if (fields.size() == 4 && fields[0] == "sample")
            node.gamma.push_back({meas::parse_number(fields[1], where), meas::parse_number(fields[2], where)});
        else if (fields.size() == 3 && fields[0] == "qmax_c" && fields[1] == "=")
            node.qmax = meas::parse_number(fields[2], where);
    }
    if (node.gamma.size() < 2 || !(node.qmax > 0))
        throw isf::Error(path + ": needs sample lines and a positive qmax_c");
    return node;
}

int run_noise(int argc, char** argv)
{
    if (argc < 3)
        throw Usage{"noise needs a manifest"};
    const auto values = options(argc, argv, 3, {"--carrier", "--corner"}, {});
    const std::string manifest = argv[2];
    auto input = open(manifest);
    std::vector<isf::NodeNoise> nodes;
    std::map<std::string, std::size_t> index;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(input, line)) {
        ++line_number;
        if (meas::comment_or_blank(line))
            continue;
        const auto fields = meas::split_fields(line);
        const std::string where = manifest + ": line " + std::to_string(line_number);
        if (fields.size() == 3 && fields[0] == "node") {
            if (index.count(fields[1]))
                throw isf::Error(where + ": node " + fields[1] + " twice");
            index[fields[1]] = nodes.size();
            nodes.push_back(read_isf(fields[1], fields[2]));
        } else if (fields.size() == 4 && fields[0] == "density") {
            if (!index.count(fields[1]))
                throw isf::Error(where + ": density of " + fields[1] + " before its node line");
            auto density_input = open(fields[3]);
            isf::NodeNoise& node = nodes[index[fields[1]]];
            node.bias_phase.push_back(meas::parse_number(fields[2], where));
            node.densities.push_back(isf::read_densities(density_input, fields[3]));
        } else {
            throw isf::Error(where + ": expected 'node LABEL FILE' or 'density LABEL PHASE FILE'");
        }
    }
    const auto noise = isf::phase_noise(nodes);
    auto dbc = [](double value) { return 10 * std::log10(value); };
    for (std::size_t f = 0; f < noise.frequency.size(); ++f)
        std::printf("lf %.6g %.2f %.2f %.2f\n", noise.frequency[f], dbc(noise.white[f]), dbc(noise.flicker[f]),
                    dbc(noise.white[f] + noise.flicker[f]));
    const std::vector<std::pair<std::string, double>> offsets = {
        {"10k", 1e4}, {"100k", 1e5}, {"1m", 1e6}, {"10m", 1e7}};
    for (const auto& [name, offset] : offsets)
        print("l_" + name + "_dbc", dbc(isf::sideband_at(noise, offset)));
    if (values.count("--carrier") != values.count("--corner"))
        throw Usage{"--carrier and --corner go together"};
    if (values.count("--carrier"))
        print("jitter_highpass_ps", 1e12 * isf::integrated_jitter(noise, option_number(values, "--carrier"), 1e4,
                                                                  25e6, option_number(values, "--corner")));
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        if (argc < 2)
            throw Usage{"no command"};
        const std::string command = argv[1];
        if (command == "kicks")
            return run_kicks(argc, argv);
        if (command == "bias")
            return run_bias(argc, argv);
        if (command == "qmax")
            return run_qmax(argc, argv);
        if (command == "noise")
            return run_noise(argc, argv);
        throw Usage{"unknown command " + command};
    } catch (const Usage& problem) {
        std::fprintf(stderr, "isf: %s\n%s", problem.message.c_str(), usage);
        return 2;
    } catch (const isf::Error& problem) {
        std::fprintf(stderr, "isf: %s\n", problem.what());
        return 1;
    } catch (const meas::Error& problem) {
        std::fprintf(stderr, "isf: %s\n", problem.what());
        return 1;
    }
}

#endif

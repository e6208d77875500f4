// Integrated random jitter from device noise through the loop's transfer functions
#include "jitter.hpp"

#include "../tools/meas.hpp"
#include "analyses.hpp"

#include <cmath>
#include <complex>
#include <fstream>
#include <map>

namespace model {

namespace {

constexpr double two_pi = 6.283185307179586476925;

double number(const std::string& text, const std::string& where)
{
    try {
        return meas::parse_number(text, where);
    } catch (const meas::Error& problem) {
        throw Error(problem.what());
    }
}

std::string series_key(const NoiseSeries& series)
{
    static const char* kinds[] = {"ring", "current", "pulsed", "timing"};
    return std::string(kinds[static_cast<int>(series.kind)]) + " " + series.node + " " + series.source;
}

}  // namespace

double NoiseSeries::at(double f) const
{
    if (hz.size() < 2 || !(f >= hz.front() * (1 - 1e-9)) || !(f <= hz.back() * (1 + 1e-9)))
        throw Error(source + ": " + std::to_string(f) + " Hz lies outside its noise table");
    std::size_t k = 1;
    while (k + 1 < hz.size() && hz[k] < f)
        ++k;
    const double a = density[k - 1];
    const double b = density[k];
    if (a == 0 || b == 0)
        return a + (b - a) * (f - hz[k - 1]) / (hz[k] - hz[k - 1]);
    return a * std::pow(f / hz[k - 1], std::log(b / a) / std::log(hz[k] / hz[k - 1]));
}

std::vector<NoiseSeries> read_noise(std::istream& input, const std::string& source)
{
    std::vector<NoiseSeries> series;
    std::map<std::string, std::size_t> index;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(input, line)) {
        ++line_number;
        if (meas::comment_or_blank(line))
            continue;
        const std::string where = source + ": line " + std::to_string(line_number);
        const auto fields = meas::split_fields(line);
        NoiseSeries entry;
        std::size_t first = 0;
        if (fields[0] == "ring" && fields.size() == 3) {
            entry.kind = NoiseSeries::Kind::ring;
            entry.source = "ring";
            first = 1;
        } else if ((fields[0] == "current" || fields[0] == "pulsed") && fields.size() == 5) {
            entry.kind = fields[0] == "current" ? NoiseSeries::Kind::current : NoiseSeries::Kind::pulsed;
            entry.node = fields[1];
            entry.source = fields[2];
            if (entry.node != "vp" && entry.node != "vi")
                throw Error(where + ": node '" + entry.node + "' is neither vp nor vi");
            first = 3;
        } else if (fields[0] == "timing" && fields.size() == 4) {
            entry.kind = NoiseSeries::Kind::timing;
            entry.source = fields[1];
            first = 2;
        } else {
            throw Error(where + ": expected 'ring HZ DBC', 'current|pulsed NODE SOURCE HZ A_RTHZ' or "
                                "'timing SOURCE HZ S_RTHZ'");
        }
        const double hz = number(fields[first], where);
        const double value = number(fields[first + 1], where);
        if (!(hz > 0))
            throw Error(where + ": frequency must be positive");
        if (entry.kind != NoiseSeries::Kind::ring && value < 0)
            throw Error(where + ": negative density");
        const double density = entry.kind == NoiseSeries::Kind::ring ? std::pow(10.0, value / 10) : value * value;

        const std::string key = series_key(entry);
        if (!index.count(key)) {
            index[key] = series.size();
            series.push_back(entry);
        }
        NoiseSeries& target = series[index[key]];
        if (!target.hz.empty() && !(hz > target.hz.back()))
            throw Error(where + ": frequencies of '" + key + "' must rise");
        target.hz.push_back(hz);
        target.density.push_back(density);
    }
    if (series.empty())
        throw Error(source + ": no noise records");
    for (const NoiseSeries& entry : series)
        if (entry.hz.size() < 2)
            throw Error(source + ": '" + series_key(entry) + "' needs two frequencies or more");
    return series;
}

std::vector<NoiseSeries> load_noise(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw Error(path + ": cannot read");
    return read_noise(input, path);
}

JitterPlant jitter_plant(const Params& params, int ratio, int icp_base)
{
    const RingTable& table = params.rings(params.ring);
    const double fref = params.positive("fref");
    const int band = search_band(table, params.positive("vmid"), ratio * fref);
    const LockedPoint point = locked_point(params, table, ratio, band, icp_base);
    const ClosedForm form = closed_form(params, table, band, icp_base, point);

    JitterPlant plant;
    plant.gains = form.gains;
    plant.carrier = ratio * fref;
    plant.kp_per_v = form.kp_per_v;
    plant.ki_per_v = form.ki_per_v;
    plant.r_vp = params.positive("rp") + params.get("zmid");
    plant.c_vp = params.positive("cp") + params.get("cvp");
    plant.c_vi = params.positive("ci") + params.get("cvi");
    plant.duty = params.positive("t_reset") * fref;
    return plant;
}

double output_timing_density(const JitterPlant& plant, const NoiseSeries& series, double hz)
{
    const std::complex<double> open = plant.gains.open_loop(hz);
    const double high_pass = std::norm(1.0 / (1.0 + open));
    const double low_pass = std::norm(open / (1.0 + open));
    const double omega = two_pi * hz;
    const double density = series.at(hz);

    switch (series.kind) {
    case NoiseSeries::Kind::ring:
        // S_phi = 2 L(f), and a phase of one radian is 1/(2 pi f0) of time
        return 2 * density / std::pow(two_pi * plant.carrier, 2) * high_pass;
    case NoiseSeries::Kind::timing:
        return density * low_pass;
    case NoiseSeries::Kind::current:
    case NoiseSeries::Kind::pulsed: {
        // node voltage, then the ring's relative frequency deviation integrated into time
        const double share = series.kind == NoiseSeries::Kind::pulsed ? plant.duty : 1.0;
        double impedance, sensitivity;
        if (series.node == "vp") {
            impedance = std::norm(plant.r_vp / std::complex<double>(1, omega * plant.r_vp * plant.c_vp));
            sensitivity = plant.kp_per_v;
        } else {
            impedance = 1 / std::pow(omega * plant.c_vi, 2);
            sensitivity = plant.ki_per_v;
        }
        return share * density * impedance * sensitivity * sensitivity / (omega * omega) * high_pass;
    }
    }
    throw Error("unknown noise kind");
}

JitterFigures integrated_jitter(const JitterPlant& plant, const std::vector<NoiseSeries>& series, double low_hz,
                                double high_hz)
{
    if (!(low_hz > 0 && high_hz > low_hz))
        throw Error("jitter band needs 0 < low < high");
    if (!(plant.carrier > 0))
        throw Error("jitter needs a carrier");
    JitterFigures figures;
    std::map<std::string, std::size_t> index;
    const int steps = 4000;
    const double ratio = std::log(high_hz / low_hz) / steps;
    for (const NoiseSeries& entry : series) {
        double sum = 0;
        for (int k = 0; k <= steps; ++k) {
            const double f = low_hz * std::exp(ratio * k);
            const double weight = (k == 0 || k == steps) ? 0.5 : 1;
            sum += weight * output_timing_density(plant, entry, f) * f * ratio;
        }
        if (!index.count(entry.source)) {
            index[entry.source] = figures.shares.size();
            figures.shares.push_back({entry.source, 0});
        }
        JitterShare& share = figures.shares[index[entry.source]];
        share.rms = std::sqrt(share.rms * share.rms + sum);
        figures.rms = std::sqrt(figures.rms * figures.rms + sum);
    }
    return figures;
}

double supply_jitter(const JitterPlant& plant, double pushing, double rms, double low_hz, double band_hz)
{
    if (!(low_hz > 0 && band_hz > low_hz))
        throw Error("supply noise band needs 0 < low < high");
    if (!(pushing > 0) || !(rms >= 0))
        throw Error("supply jitter needs a positive pushing and a supply noise of 0 V or more");
    if (!(plant.carrier > 0))
        throw Error("jitter needs a carrier");
    // S_phi = (pushing / f)^2 S_v, one radian being 1/(2 pi f0) of time
    const double density = rms * rms / (band_hz - low_hz);
    const int steps = 4000;
    const double ratio = std::log(band_hz / low_hz) / steps;
    double sum = 0;
    for (int k = 0; k <= steps; ++k) {
        const double f = low_hz * std::exp(ratio * k);
        const double weight = (k == 0 || k == steps) ? 0.5 : 1;
        const double high_pass = std::norm(1.0 / (1.0 + plant.gains.open_loop(f)));
        sum += weight * std::pow(pushing / f, 2) * density * high_pass * f * ratio;
    }
    return std::sqrt(sum) / (two_pi * plant.carrier);
}

}  // namespace model

// Closed-loop response
#include "response.hpp"

#include "params.hpp"

#include <cmath>

namespace model {

namespace {

constexpr double two_pi = 6.283185307179586476925;

// |H| = 1/sqrt(2)
const double half_power_db = -10 * std::log10(2.0);

double decibels(const std::complex<double>& value)
{
    return 20 * std::log10(std::abs(value));
}

}  // namespace

double LoopGains::zeta() const
{
    return kp / (2 * std::sqrt(ki));
}

std::complex<double> LoopGains::open_loop(double hz) const
{
    const std::complex<double> s(0, two_pi * hz);
    const std::complex<double> proportional = std::isinf(wp) ? std::complex<double>(kp) : kp / (1.0 + s / wp);
    return (proportional + ki / s) * std::exp(-s * period / 2.0) / s;
}

std::complex<double> LoopGains::closed_loop(double hz) const
{
    const std::complex<double> open = open_loop(hz);
    return open / (1.0 + open);
}

ResponseFigures response_figures(const Response& response, double low_hz, double high_hz, int points_per_decade,
                                 int refinements)
{
    if (!(low_hz > 0 && high_hz > low_hz) || points_per_decade < 2)
        throw Error("response sweep needs 0 < low < high and two points a decade");
    const double step = std::log10(10.0) / points_per_decade;
    std::vector<double> frequency;
    std::vector<double> gain;
    for (double x = std::log10(low_hz); x <= std::log10(high_hz) + 1e-9; x += step) {
        frequency.push_back(std::pow(10.0, x));
        gain.push_back(decibels(response(frequency.back())));
    }

    // peak, refined by golden section between its neighbours
    std::size_t top = 0;
    for (std::size_t i = 1; i < gain.size(); ++i)
        if (gain[i] > gain[top])
            top = i;
    ResponseFigures figures;
    figures.peak_hz = frequency[top];
    figures.peaking_db = gain[top];
    if (top > 0 && top + 1 < gain.size()) {
        const double ratio = (std::sqrt(5.0) - 1) / 2;
        double a = std::log10(frequency[top - 1]);
        double b = std::log10(frequency[top + 1]);
        double c = b - ratio * (b - a);
        double d = a + ratio * (b - a);
        double gain_c = decibels(response(std::pow(10.0, c)));
        double gain_d = decibels(response(std::pow(10.0, d)));
        for (int i = 0; i < refinements; ++i) {
            if (gain_c > gain_d) {
                b = d;
                d = c;
                gain_d = gain_c;
                c = b - ratio * (b - a);
                gain_c = decibels(response(std::pow(10.0, c)));
            } else {
                a = c;
                c = d;
                gain_c = gain_d;
                d = a + ratio * (b - a);
                gain_d = decibels(response(std::pow(10.0, d)));
            }
        }
        const double best = gain_c > gain_d ? gain_c : gain_d;
        if (best > figures.peaking_db) {
            figures.peaking_db = best;
            figures.peak_hz = std::pow(10.0, gain_c > gain_d ? c : d);
        }
    }

    // first half-power crossing above the peak, refined by bisection in log f
    std::size_t below = top;
    while (below < gain.size() && gain[below] >= half_power_db)
        ++below;
    if (below == gain.size())
        throw Error("the response stays above -3 dB up to the end of the sweep");
    if (below == 0)
        throw Error("the response is below -3 dB at the start of the sweep");
    double a = std::log10(frequency[below - 1]);
    double b = std::log10(frequency[below]);
    for (int i = 0; i < refinements; ++i) {
        const double middle = 0.5 * (a + b);
        if (decibels(response(std::pow(10.0, middle))) >= half_power_db)
            a = middle;
        else
            b = middle;
    }
    figures.bandwidth_hz = std::pow(10.0, 0.5 * (a + b));
    return figures;
}

std::complex<double> phasor(const std::vector<double>& time, const std::vector<double>& value, double hz)
{
    if (time.size() != value.size())
        throw Error("phasor fit: time and value differ in length");
    if (time.size() < 4)
        throw Error("phasor fit needs at least four samples");

    // normal equations of [1, cos, sin]
    double m[3][4] = {};
    for (std::size_t k = 0; k < time.size(); ++k) {
        const double angle = two_pi * hz * time[k];
        const double basis[3] = {1, std::cos(angle), std::sin(angle)};
        for (int i = 0; i < 3; ++i) {
            for (int j = 0; j < 3; ++j)
                m[i][j] += basis[i] * basis[j];
            m[i][3] += basis[i] * value[k];
        }
    }
    for (int column = 0; column < 3; ++column) {
        int pivot = column;
        for (int row = column + 1; row < 3; ++row)
            if (std::fabs(m[row][column]) > std::fabs(m[pivot][column]))
                pivot = row;
        if (std::fabs(m[pivot][column]) < 1e-12 * time.size())
            throw Error("phasor fit is singular, the samples do not resolve the frequency");
        for (int j = 0; j < 4; ++j)
            std::swap(m[column][j], m[pivot][j]);
        for (int row = 0; row < 3; ++row) {
            if (row == column)
                continue;
            const double factor = m[row][column] / m[column][column];
            for (int j = column; j < 4; ++j)
                m[row][j] -= factor * m[column][j];
        }
    }
    const double a = m[1][3] / m[1][1];
    const double b = m[2][3] / m[2][2];
    return {a, -b};
}

}  // namespace model

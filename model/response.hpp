// Closed-loop response: the closed-form L(s) and measured phase modulation
#pragma once

#include <complex>
#include <functional>
#include <vector>

namespace model {

// L(s) = [Kp / (1 + s/wp) + Ki/s] exp(-s T/2) / s
struct LoopGains {
    double kp = 0;      // 1/s
    double ki = 0;      // 1/s^2
    double wp = 0;      // rad/s, infinite for no ripple pole
    double period = 0;  // s

    double zeta() const;
    std::complex<double> open_loop(double hz) const;
    std::complex<double> closed_loop(double hz) const;
};

struct ResponseFigures {
    double bandwidth_hz = 0;
    double peaking_db = 0;
    double peak_hz = 0;
};

using Response = std::function<std::complex<double>(double hz)>;

// -3 dB frequency above the peak and the peak itself, from a log sweep that
// is then refined by bisection and golden-section search
ResponseFigures response_figures(const Response& response, double low_hz, double high_hz, int points_per_decade,
                                 int refinements);

// Phasor a - jb of the least-squares fit c + a cos(wt) + b sin(wt)
std::complex<double> phasor(const std::vector<double>& time, const std::vector<double>& value, double hz);

}  // namespace model

// Ring phase noise from the impulse sensitivity function and device noise
#pragma once

#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace isf {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

constexpr double pi = 3.14159265358979323846;

// Charge kicks into one node
struct Kick {
    double time;   // middle of the pulse
    double charge; // into the node
};

std::vector<Kick> read_kicks(std::istream& input, const std::string& source);

// A sampled periodic function of phase, phase in [0, 2 pi)
struct Sample {
    double phase;
    double value;
};

// Linear between samples, wrapping from the last sample to the first
double periodic_mean(std::vector<Sample> samples);
double periodic_rms(std::vector<Sample> samples);
double periodic_value(std::vector<Sample> samples, double phase);

struct KickResponse {
    double period;
    double fit_rms;                 // residual of the crossing shifts about the fit
    std::vector<double> shift;      // crossing-time shift each kick leaves, later is positive
    std::vector<Sample> gamma;      // kick order, normalised by qmax
};

// The rising crossings through threshold from `from` on are compared with those of the same
// run without kicks, and the shifts are fitted with an offset plus a step at every kick, so a
// slow drift of the ring's own frequency drops out. Crossings within settle_cycles after a
// kick are left out. A kick that advances the crossings has a positive gamma, and phase 0 is
// the node's rising crossing.
KickResponse kick_response(const std::vector<double>& time, const std::vector<double>& value,
                           const std::vector<double>& reference_time, const std::vector<double>& reference_value,
                           double threshold, const std::vector<Kick>& kicks, double qmax, double from,
                           double settle_cycles = 1.5);

// Node levels at bias points spread evenly over one cycle
struct Bias {
    std::vector<std::string> nodes;
    double period;
    std::vector<double> swing;               // per node, over the cycle
    std::vector<double> times;               // per point
    std::vector<std::vector<double>> levels; // [point][node]
    std::vector<std::vector<double>> phases; // [point][node], from each node's rising crossing
};

Bias bias_points(const std::vector<double>& time, const std::vector<std::vector<double>>& values,
                 const std::vector<std::string>& nodes, double threshold, double from, int count);

// Short-circuit noise current of the devices on one node at one bias point, A^2/Hz
struct DeviceNoise {
    std::string name;
    std::vector<double> white;
    std::vector<double> flicker;
};

struct Densities {
    std::vector<double> frequency;
    std::vector<DeviceNoise> devices;
};

// ngspice noise1 table: frequency, then for each device its total density and the same name
// with .1overf, both in V/sqrt(Hz) across a 1 ohm transresistance
Densities read_densities(std::istream& input, const std::string& source);

// Single-sideband phase noise of one stationary source into one node (1/Hz)
double white_sideband(double gamma_rms, double density, double qmax, double offset);
double flicker_sideband(double gamma_dc, double density_at_offset, double qmax, double offset);

struct NodeNoise {
    std::string node;
    double qmax;
    std::vector<Sample> gamma;
    std::vector<double> bias_phase;    // per bias point
    std::vector<Densities> densities;  // per bias point
};

struct PhaseNoise {
    std::vector<double> frequency;
    std::vector<double> white;   // 1/f^2 part, 1/Hz
    std::vector<double> flicker; // 1/f^3 part, 1/Hz
};

// Sum over nodes and devices of the cyclostationary sources: white noise weighted by the
// ISF squared over the cycle, flicker by the cycle mean of the ISF times the noise amplitude,
// after the paper on phase noise in CMOS ring oscillators (sections II and IV.B)
PhaseNoise phase_noise(const std::vector<NodeNoise>& nodes);

// Phase noise at an offset, power-law between table points
double sideband_at(const PhaseNoise& noise, double offset);

// rms jitter (s) of a carrier at f0 from low to high, the phase noise shaped by a
// first-order high pass at corner (0 for none)
double integrated_jitter(const PhaseNoise& noise, double f0, double low, double high, double corner);

}  // namespace isf

// Integrated random jitter from device noise through the loop's transfer functions
#pragma once

#include "params.hpp"
#include "response.hpp"

#include <istream>
#include <string>
#include <vector>

namespace model {

// One noise spectrum, power law between its points
struct NoiseSeries {
    enum class Kind { ring, current, pulsed, timing };
    Kind kind = Kind::ring;
    std::string node;    // vp or vi for currents
    std::string source;  // group it is reported under
    std::vector<double> hz;
    std::vector<double> density;  // 1/Hz (ring, SSB), A^2/Hz (current, pulsed), s^2/Hz (timing)

    double at(double hz) const;
};

// Records, one a line:
//   ring HZ DBC                       free-running ring, SSB phase noise in dBc/Hz
//   current NODE SOURCE HZ A_RTHZ     noise current into vp or vi at all times
//   pulsed NODE SOURCE HZ A_RTHZ      the same, present only while the pump pulses are on
//   timing SOURCE HZ S_RTHZ           edge timing noise at the PFD inputs, one-sided
std::vector<NoiseSeries> read_noise(std::istream& input, const std::string& source);
std::vector<NoiseSeries> load_noise(const std::string& path);

// Loop at its locked point with what the sources see
struct JitterPlant {
    LoopGains gains;
    double carrier = 0;   // Hz at the output
    double kp_per_v = 0;  // (1/f) df/dvp
    double ki_per_v = 0;  // (1/f) df/dvi
    double r_vp = 0;      // Rp + zmid
    double c_vp = 0;      // Cp + Cvp
    double c_vi = 0;      // Ci + Cvi
    double duty = 0;      // share of a reference period with the pumps on
};

JitterPlant jitter_plant(const Params& params, int ratio, int icp_base);

// One-sided timing noise at the output (s^2/Hz) that a series leaves in closed loop:
// the ring's own noise and the tuning nodes' high-passed by 1/(1 + L), timing noise at
// the PFD inputs low-passed by L/(1 + L)
double output_timing_density(const JitterPlant& plant, const NoiseSeries& series, double hz);

struct JitterShare {
    std::string source;
    double rms = 0;  // s
};

struct JitterFigures {
    std::vector<JitterShare> shares;  // in the order the sources first appear
    double rms = 0;
};

JitterFigures integrated_jitter(const JitterPlant& plant, const std::vector<NoiseSeries>& series, double low_hz,
                                double high_hz);

// Jitter that supply noise of rms volts, spread evenly from low_hz to band_hz, leaves at the
// output of a ring pushed by pushing Hz/V: the ring's frequency follows the supply, and the
// loop high-passes the phase that this adds
double supply_jitter(const JitterPlant& plant, double pushing, double rms, double low_hz, double band_hz);

}  // namespace model

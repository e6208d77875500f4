// Analyses of the loop model
#pragma once

#include "../tools/meas.hpp"
#include "loop.hpp"
#include "params.hpp"
#include "response.hpp"

#include <functional>
#include <limits>
#include <memory>
#include <vector>

namespace model {

// Band search as the controller runs it, on the table at vi = vp = Vmid:
// successive approximation from the MSB, then the nearer of the final band
// and its slower neighbour
int search_band(const RingTable& table, double vmid, double target_hz);

// Locked state in a fixed band. The integral pump's charge per cycle is zero
// in lock, which sets the static error, and vp sits above Vmid by the
// proportional charge per cycle times Rp fref.
struct LockedPoint {
    double vi = 0;
    double vp = 0;
    double error = 0;
};

LockedPoint locked_point(const Params& params, const RingTable& table, int ratio, int band, int icp_base);

// Loop in a fixed band started from vi and vp with its first reference edge
// at t = 0 and the first divided-clock edge start_error later
Loop start_in_lock(const Params& params, const RingTable& table, const FixedSettings& fixed, double vi, double vp,
                   double start_error);

// Closed-form gains at a locked point, with zmid in series with Rp, Cvp
// beside Cp and Cvi beside Ci
struct ClosedForm {
    LoopGains gains;
    double kp_per_v = 0;
    double ki_per_v = 0;
    double ip = 0;
    double ii = 0;
};

ClosedForm closed_form(const Params& params, const RingTable& table, int band, int icp_base,
                       const LockedPoint& point);

struct BandwidthFigures {
    int band = 0;
    LockedPoint point;
    ClosedForm closed;
    ResponseFigures measured;
    ResponseFigures predicted;
};

BandwidthFigures bandwidth(const Params& params, int ratio, int icp_base);

struct StepCase {
    int ratio = 16;
    int band = 0;
    int icp_base = 6;
    double vi = 0;
    double vp = 0;
    double start_error = 0;
    double length = 20e-6;
    double settle_band = 10e-12;                             // settling band about the level below
    double about = std::numeric_limits<double>::quiet_NaN();  // NaN: the run's final mean
};

struct StepFigures {
    meas::LockFigures lock{};
    std::vector<meas::PhaseSample> samples;
    double settle_predicted = 0;  // run length after the step that a transistor run needs, 0 when
                                  // the run ended before it
    double end_distance = 0;      // at that length: slow time constant times the slope of the last 40 cycles
    double tau_slow = 0;          // closed form at the locked point
};

// Time constants of the closed loop's two poles, s^2 + kp s + ki = 0, from the
// closed-form gains; both are 2 / kp when the poles are complex
struct LoopModes {
    double slow = 0;
    double fast = 0;
};

LoopModes loop_modes(const LoopGains& gains);

StepFigures step(const Params& params, const StepCase& step_case);

// Cold start and drift with the controller

using ControllerFactory = std::function<std::unique_ptr<Controller>()>;

struct MonitorPlant {
    double duty_pct = 50;
    double offset_pct = 0;
};

struct LockFigures {
    double lock_time = 0;
    int band = 0;
    int lock_drops = 0;  // after the first lock, over the hold time
    int cal_code = 0;
    int duty_code = 0;
    int status = 0;
};

LockFigures cold_lock(const Params& params, int ratio, const ControllerFactory& factory,
                      const MonitorPlant& monitor = {});

struct DriftFigures {
    double lock_time = 0;
    double excursion = 0;
    int lock_drops = 0;
    int steps = 0;
    int band_start = 0;
    int band_end = 0;
    bool band_limit = false;
    bool locked_at_end = false;
    std::vector<meas::PhaseSample> samples;  // one reference cycle in 500 and every move of over 1 ps, from 20 us before the drift
};

DriftFigures drift(const Params& params, int ratio, bool from_slow, const ControllerFactory& factory);

// Largest and smallest of a set of figures
class Extremes {
public:
    void add(double value);
    double low() const;
    double high() const;
    bool empty() const { return count_ == 0; }

private:
    double low_ = 0;
    double high_ = 0;
    int count_ = 0;
};

}  // namespace model

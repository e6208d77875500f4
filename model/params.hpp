// Loop parameters measured by the block benches at one corner
#pragma once

#include <array>
#include <istream>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace model {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

constexpr int band_count = 16;
constexpr int code_count = 32;

// Pump current or charge against the 5-bit code
class CodeTable {
public:
    void add(int code, double value, const std::string& where);
    bool empty() const;

    // Exact row for the code, as the pump currents are given for every code
    double at(int code) const;

    // Linear in code between the rows given, ends held beyond them
    double interpolated(int code) const;

    std::string name;
    std::string origin;  // file, for messages

private:
    std::array<std::optional<double>, code_count> values_;
};

// Ring frequency and its partial derivatives at one point
struct RingSample {
    double hz = 0;
    double per_vi = 0;
    double per_vp = 0;
};

// Ring frequency on a grid of vi and vp for each band
class RingTable {
public:
    void add(int band, double vi, double vp, double hz, const std::string& where);
    void finish();
    bool empty() const;
    bool has_band(int band) const;

    // Bilinear inside the grid and carried on linearly from the end cells
    // outside it, with a floor that keeps the ring running.
    RingSample at(int band, double vi, double vp) const;

    // Same table with every frequency multiplied by factor
    RingTable scaled(double factor) const;

    std::string name;
    std::string origin;

private:
    struct Point {
        double vi;
        double vp;
        double hz;
    };
    // Each cell holds f = f0 + a dvi + b dvp + c dvi dvp about its low corner
    struct Cell {
        double f0, a, b, c;
    };
    struct Grid {
        std::vector<Point> points;
        std::vector<double> vi;
        std::vector<double> vp;
        std::vector<Cell> cells;  // cells[i * (vp.size() - 1) + j]
    };
    std::array<Grid, band_count> grids_;
};

// Share of one bank unit in effect against its gate voltage
class UnitCurve {
public:
    void add(double gate, double share, const std::string& where);
    void finish();
    bool empty() const;
    double share(double gate) const;
    double slope(double gate) const;
    const std::vector<double>& gates() const { return gates_; }

private:
    std::vector<std::pair<double, double>> rows_;
    std::vector<double> gates_;
    std::vector<double> shares_;
};

class Params {
public:
    std::string source;
    std::string corner;

    CodeTable ip_up, ip_dn, ii_up, ii_dn, qsw_p, qsw_i;
    RingTable ring, ring_slow, ring_fast;
    UnitCurve unit;

    bool has(const std::string& name) const;
    double get(const std::string& name) const;
    double positive(const std::string& name) const;

    // Tables that an analysis needs, named for the error message
    const CodeTable& codes(const CodeTable& table) const;
    const RingTable& rings(const RingTable& table) const;
    const UnitCurve& unit_curve() const;

    std::map<std::string, double> scalars;
};

Params read_params(std::istream& input, const std::string& source);
Params load_params(const std::string& path);

}  // namespace model

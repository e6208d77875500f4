// Parameter file reader
#include "params.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace model {

namespace {

// Bench voltages are printed with a few digits, so grid points match to 0.1 mV
constexpr double grid_tolerance = 1e-4;

// The ring is never allowed below this, whatever the extrapolation says
constexpr double ring_floor_hz = 10e6;

const std::set<std::string> scalar_names = {
    "vdd", "temp", "fref", "vmid", "zmid", "rp", "cp", "cvp", "ci", "cvi", "t_reset",
    "ileak_vi", "div_delay", "tw", "vt_hi", "vt_lo", "ramp", "ramp_delay", "ramp_flag", "ramp_preset",
};

std::string format(double value)
{
    std::ostringstream text;
    text.precision(6);
    text << value;
    return text.str();
}

double parse_number(const std::string& text, const std::string& where)
{
    // strtod also takes hex, inf and nan, none of which belongs in the file
    if (text.empty() || text.find_first_not_of("0123456789+-.eE") != std::string::npos)
        throw Error(where + ": '" + text + "' is not a number");
    const char* begin = text.c_str();
    char* end = nullptr;
    const double value = std::strtod(begin, &end);
    if (end != begin + text.size() || !std::isfinite(value))
        throw Error(where + ": '" + text + "' is not a number");
    return value;
}

int parse_index(const std::string& text, int count, const std::string& what, const std::string& where)
{
    const double value = parse_number(text, where);
    if (value != std::floor(value) || value < 0 || value >= count)
        throw Error(where + ": " + what + " '" + text + "' is not one of 0 to " + std::to_string(count - 1));
    return static_cast<int>(value);
}

// Distinct grid values, merged within the tolerance
std::vector<double> grid_values(std::vector<double> values)
{
    std::sort(values.begin(), values.end());
    std::vector<double> grid;
    for (double v : values)
        if (grid.empty() || v - grid.back() > grid_tolerance)
            grid.push_back(v);
    return grid;
}

std::size_t grid_index(const std::vector<double>& grid, double value)
{
    for (std::size_t i = 0; i < grid.size(); ++i)
        if (std::fabs(grid[i] - value) <= grid_tolerance)
            return i;
    throw Error("grid value " + format(value) + " not found");
}

// Cell of the grid that holds the value, the end cells when it lies outside.
// The grids are a few points long, so a scan beats a binary search.
std::size_t cell(const std::vector<double>& grid, double value)
{
    std::size_t index = 0;
    const std::size_t last = grid.size() - 2;
    while (index < last && value >= grid[index + 1])
        ++index;
    return index;
}

}  // namespace

// Code tables

void CodeTable::add(int code, double value, const std::string& where)
{
    if (values_[code])
        throw Error(where + ": " + name + " has a second row for code " + std::to_string(code));
    values_[code] = value;
}

bool CodeTable::empty() const
{
    return std::none_of(values_.begin(), values_.end(), [](const auto& v) { return v.has_value(); });
}

double CodeTable::at(int code) const
{
    if (code < 0 || code >= code_count)
        throw Error(name + ": code " + std::to_string(code) + " is not one of 0 to 31");
    if (!values_[code])
        throw Error(origin + name + " has no row for code " + std::to_string(code));
    return *values_[code];
}

double CodeTable::interpolated(int code) const
{
    if (code < 0 || code >= code_count)
        throw Error(name + ": code " + std::to_string(code) + " is not one of 0 to 31");
    int below = -1;
    int above = -1;
    for (int c = code; c >= 0 && below < 0; --c)
        if (values_[c])
            below = c;
    for (int c = code; c < code_count && above < 0; ++c)
        if (values_[c])
            above = c;
    if (below < 0 && above < 0)
        throw Error(name + " has no rows");
    if (below < 0)
        return *values_[above];
    if (above < 0 || above == below)
        return *values_[below];
    const double share = double(code - below) / (above - below);
    return *values_[below] + share * (*values_[above] - *values_[below]);
}

// Ring tables

void RingTable::add(int band, double vi, double vp, double hz, const std::string& where)
{
    if (!(hz > 0))
        throw Error(where + ": frequency must be positive");
    grids_[band].points.push_back({vi, vp, hz});
}

void RingTable::finish()
{
    for (int band = 0; band < band_count; ++band) {
        Grid& grid = grids_[band];
        if (grid.points.empty())
            continue;
        const std::string what = name + " band " + std::to_string(band);
        std::vector<double> vi, vp;
        for (const Point& p : grid.points) {
            vi.push_back(p.vi);
            vp.push_back(p.vp);
        }
        grid.vi = grid_values(vi);
        grid.vp = grid_values(vp);
        if (grid.vi.size() < 2 || grid.vp.size() < 2)
            throw Error(what + " needs at least two vi and two vp values, it has " +
                        std::to_string(grid.vi.size()) + " and " + std::to_string(grid.vp.size()));
        const std::size_t columns = grid.vp.size();
        std::vector<double> hz(grid.vi.size() * columns, 0);
        std::vector<bool> filled(hz.size(), false);
        for (const Point& p : grid.points) {
            const std::size_t index = grid_index(grid.vi, p.vi) * columns + grid_index(grid.vp, p.vp);
            if (filled[index])
                throw Error(what + " has two rows at vi " + format(p.vi) + ", vp " + format(p.vp));
            filled[index] = true;
            hz[index] = p.hz;
        }
        for (std::size_t i = 0; i < grid.vi.size(); ++i)
            for (std::size_t j = 0; j < columns; ++j)
                if (!filled[i * columns + j])
                    throw Error(what + " has no row at vi " + format(grid.vi[i]) + ", vp " + format(grid.vp[j]));

        grid.cells.clear();
        for (std::size_t i = 0; i + 1 < grid.vi.size(); ++i) {
            for (std::size_t j = 0; j + 1 < columns; ++j) {
                const double f00 = hz[i * columns + j];
                const double f01 = hz[i * columns + j + 1];
                const double f10 = hz[(i + 1) * columns + j];
                const double f11 = hz[(i + 1) * columns + j + 1];
                const double width = grid.vi[i + 1] - grid.vi[i];
                const double height = grid.vp[j + 1] - grid.vp[j];
                grid.cells.push_back(
                    {f00, (f10 - f00) / width, (f01 - f00) / height, (f11 - f10 - f01 + f00) / (width * height)});
            }
        }
    }
}

bool RingTable::empty() const
{
    return std::all_of(grids_.begin(), grids_.end(), [](const Grid& g) { return g.points.empty(); });
}

bool RingTable::has_band(int band) const
{
    return band >= 0 && band < band_count && !grids_[band].cells.empty();
}

RingSample RingTable::at(int band, double vi, double vp) const
{
    if (!has_band(band))
        throw Error(origin + name + " has no rows for band " + std::to_string(band));
    const Grid& grid = grids_[band];
    const std::size_t i = cell(grid.vi, vi);
    const std::size_t j = cell(grid.vp, vp);
    const Cell& c = grid.cells[i * (grid.vp.size() - 1) + j];
    const double dvi = vi - grid.vi[i];
    const double dvp = vp - grid.vp[j];

    RingSample sample;
    sample.hz = c.f0 + c.a * dvi + c.b * dvp + c.c * dvi * dvp;
    sample.per_vi = c.a + c.c * dvp;
    sample.per_vp = c.b + c.c * dvi;
    if (sample.hz < ring_floor_hz)
        sample = {ring_floor_hz, 0, 0};
    return sample;
}

RingTable RingTable::scaled(double factor) const
{
    if (!(factor > 0))
        throw Error(name + ": a ring table can only be scaled by a positive factor");
    RingTable table = *this;
    for (Grid& grid : table.grids_) {
        for (Point& point : grid.points)
            point.hz *= factor;
        for (Cell& c : grid.cells) {
            c.f0 *= factor;
            c.a *= factor;
            c.b *= factor;
            c.c *= factor;
        }
    }
    return table;
}

// Slewed unit curve

void UnitCurve::add(double gate, double share, const std::string& where)
{
    for (const auto& row : rows_)
        if (std::fabs(row.first - gate) <= grid_tolerance)
            throw Error(where + ": unit has a second row at gate " + format(gate));
    rows_.push_back({gate, share});
}

void UnitCurve::finish()
{
    if (rows_.empty())
        return;
    if (rows_.size() < 2)
        throw Error("unit needs at least two rows");
    std::sort(rows_.begin(), rows_.end());
    gates_.clear();
    shares_.clear();
    for (const auto& [gate, share] : rows_) {
        gates_.push_back(gate);
        shares_.push_back(share);
    }
}

bool UnitCurve::empty() const
{
    return gates_.empty();
}

double UnitCurve::share(double gate) const
{
    if (gate <= gates_.front())
        return shares_.front();
    if (gate >= gates_.back())
        return shares_.back();
    const std::size_t i = cell(gates_, gate);
    const double fraction = (gate - gates_[i]) / (gates_[i + 1] - gates_[i]);
    return shares_[i] + fraction * (shares_[i + 1] - shares_[i]);
}

double UnitCurve::slope(double gate) const
{
    if (gate < gates_.front() || gate >= gates_.back())
        return 0;
    const std::size_t i = cell(gates_, gate);
    return (shares_[i + 1] - shares_[i]) / (gates_[i + 1] - gates_[i]);
}

// Parameter set

bool Params::has(const std::string& name) const
{
    return scalars.count(name) != 0;
}

double Params::get(const std::string& name) const
{
    const auto found = scalars.find(name);
    if (found == scalars.end())
        throw Error(source + ": no '" + name + "' record");
    return found->second;
}

double Params::positive(const std::string& name) const
{
    const double value = get(name);
    if (!(value > 0))
        throw Error(source + ": '" + name + "' must be positive, it is " + format(value));
    return value;
}

const CodeTable& Params::codes(const CodeTable& table) const
{
    if (table.empty())
        throw Error(source + ": no '" + table.name + "' rows");
    return table;
}

const RingTable& Params::rings(const RingTable& table) const
{
    if (table.empty())
        throw Error(source + ": no '" + table.name + "' rows");
    return table;
}

const UnitCurve& Params::unit_curve() const
{
    if (unit.empty())
        throw Error(source + ": no 'unit' rows");
    return unit;
}

Params read_params(std::istream& input, const std::string& source)
{
    Params params;
    params.source = source;
    params.ip_up.name = "ip_up";
    params.ip_dn.name = "ip_dn";
    params.ii_up.name = "ii_up";
    params.ii_dn.name = "ii_dn";
    params.qsw_p.name = "qsw_p";
    params.qsw_i.name = "qsw_i";
    params.ring.name = "ring";
    params.ring_slow.name = "ring_slow";
    params.ring_fast.name = "ring_fast";
    const std::map<std::string, CodeTable*> code_tables = {
        {"ip_up", &params.ip_up}, {"ip_dn", &params.ip_dn}, {"ii_up", &params.ii_up},
        {"ii_dn", &params.ii_dn}, {"qsw_p", &params.qsw_p}, {"qsw_i", &params.qsw_i},
    };
    const std::map<std::string, RingTable*> ring_tables = {
        {"ring", &params.ring}, {"ring_slow", &params.ring_slow}, {"ring_fast", &params.ring_fast},
    };
    const std::set<std::string> pump_currents = {"ip_up", "ip_dn", "ii_up", "ii_dn"};
    for (const auto& [name, table] : code_tables)
        table->origin = source + ": ";
    for (const auto& [name, table] : ring_tables)
        table->origin = source + ": ";

    std::string line;
    std::size_t line_number = 0;
    bool any = false;
    while (std::getline(input, line)) {
        ++line_number;
        const std::size_t hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream stream(line);
        std::vector<std::string> fields;
        std::string field;
        while (stream >> field)
            fields.push_back(field);
        if (fields.empty())
            continue;
        any = true;

        const std::string where = source + ": line " + std::to_string(line_number);
        const std::string& record = fields.front();
        auto expect = [&](std::size_t count, const char* form) {
            if (fields.size() != count + 1)
                throw Error(where + ": '" + record + "' takes " + form + ", found " +
                            std::to_string(fields.size() - 1) + " fields");
        };

        if (record == "corner") {
            expect(1, "a name");
            if (!params.corner.empty())
                throw Error(where + ": second 'corner' record");
            params.corner = fields[1];
        } else if (scalar_names.count(record)) {
            expect(1, "one number");
            if (params.scalars.count(record))
                throw Error(where + ": second '" + record + "' record");
            params.scalars[record] = parse_number(fields[1], where);
        } else if (code_tables.count(record)) {
            expect(2, "a code and a number");
            const int code = parse_index(fields[1], code_count, "code", where);
            const double value = parse_number(fields[2], where);
            if (pump_currents.count(record) && value < 0)
                throw Error(where + ": pump current must not be negative");
            code_tables.at(record)->add(code, value, where);
        } else if (ring_tables.count(record)) {
            expect(4, "band, vi, vp and frequency");
            const int band = parse_index(fields[1], band_count, "band", where);
            ring_tables.at(record)->add(band, parse_number(fields[2], where), parse_number(fields[3], where),
                                        parse_number(fields[4], where), where);
        } else if (record == "unit") {
            expect(2, "a gate voltage and a share");
            params.unit.add(parse_number(fields[1], where), parse_number(fields[2], where), where);
        } else {
            throw Error(where + ": unknown record '" + record + "'");
        }
    }
    if (input.bad())
        throw Error(source + ": read error");
    if (!any)
        throw Error(source + ": no records");

    try {
        for (const auto& [name, table] : ring_tables)
            table->finish();
        params.unit.finish();
    } catch (const Error& error) {
        throw Error(source + ": " + error.what());
    }
    return params;
}

Params load_params(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw Error(path + ": cannot open");
    return read_params(input, path);
}

}  // namespace model

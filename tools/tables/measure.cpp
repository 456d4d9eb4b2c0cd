#include "tables.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

namespace tables {

namespace {

std::string format(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

double between(const std::vector<double>& t, const std::vector<double>& v, std::size_t i,
               double level)
{
    return t[i - 1] + (level - v[i - 1]) / (v[i] - v[i - 1]) * (t[i] - t[i - 1]);
}

}  // namespace

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    if (x.size() != y.size() || x.size() < 2)
        throw std::runtime_error("interpolation needs two or more points of equal length");
    const double tolerance = 1e-9 * std::fabs(x.back() - x.front());
    if (at < x.front() - tolerance || at > x.back() + tolerance)
        throw std::runtime_error("interpolation at " + format(at) + " is outside " +
                                 format(x.front()) + " to " + format(x.back()));
    std::size_t upper = 1;
    while (upper < x.size() - 1 && x[upper] < at) ++upper;
    const double span = x[upper] - x[upper - 1];
    if (span <= 0) throw std::runtime_error("interpolation needs an increasing abscissa");
    const double fraction = (at - x[upper - 1]) / span;
    return y[upper - 1] + fraction * (y[upper] - y[upper - 1]);
}

double central_difference(const std::vector<double>& x, const std::vector<double>& y,
                          double at, double step)
{
    return (interpolate(x, y, at + step) - interpolate(x, y, at - step)) / (2 * step);
}

std::vector<GmidRow> gmid_rows(double vds, double dvds, const Sweep& below, const Sweep& at,
                               const Sweep& above, const std::vector<double>& vgs_grid,
                               double dvgs)
{
    std::vector<GmidRow> rows;
    for (double vgs : vgs_grid) {
        GmidRow row{};
        row.vds = vds;
        row.vgs = vgs;
        row.id = interpolate(at.vgs, at.id, vgs);
        if (!(row.id > 0))
            throw std::runtime_error("drain current " + format(row.id) + " A at vds " +
                                     format(vds) + " V, vgs " + format(vgs) + " V is not positive");
        row.gm = central_difference(at.vgs, at.id, vgs, dvgs);
        row.gm_over_id = row.gm / row.id;
        row.gds = (interpolate(above.vgs, above.id, vgs) - interpolate(below.vgs, below.id, vgs)) /
                  (2 * dvds);
        row.cgg = interpolate(at.vgs, at.cgg, vgs);
        rows.push_back(row);
    }
    return rows;
}

double model_deviation(const std::vector<GmidRow>& rows, const Sweep& at)
{
    double worst = 0;
    for (const auto& row : rows) {
        const double gm = interpolate(at.vgs, at.model_gm, row.vgs);
        const double gds = interpolate(at.vgs, at.model_gds, row.vgs);
        if (!(gm > 0) || !(gds > 0))
            throw std::runtime_error("operating-point gm or gds at vds " + format(row.vds) +
                                     " V, vgs " + format(row.vgs) + " V is not positive");
        worst = std::max({worst, std::fabs(row.gm - gm) / gm, std::fabs(row.gds - gds) / gds});
    }
    return worst;
}

double crossing_after(const std::vector<double>& t, const std::vector<double>& v, double level,
                      Edge edge, double from)
{
    if (t.size() < 2 || v.size() != t.size())
        throw std::runtime_error("waveforms of unequal or too short length");
    for (std::size_t i = 1; i < t.size(); ++i) {
        if (t[i] < from) continue;
        const bool crossed = edge == Edge::rising ? (v[i - 1] < level && v[i] >= level)
                                                  : (v[i - 1] > level && v[i] <= level);
        if (crossed) {
            const double time = between(t, v, i, level);
            if (time >= from) return time;
        }
    }
    throw std::runtime_error(std::string("no ") + (edge == Edge::rising ? "rising" : "falling") +
                             " crossing of " + format(level) + " V after " + format(from) + " s");
}

double crossing_before(const std::vector<double>& t, const std::vector<double>& v, double level,
                       Edge edge, double until)
{
    if (t.size() < 2 || v.size() != t.size())
        throw std::runtime_error("waveforms of unequal or too short length");
    for (std::size_t i = t.size() - 1; i >= 1; --i) {
        if (t[i - 1] > until) continue;
        const bool crossed = edge == Edge::rising ? (v[i - 1] < level && v[i] >= level)
                                                  : (v[i - 1] > level && v[i] <= level);
        if (crossed) {
            const double time = between(t, v, i, level);
            if (time <= until) return time;
        }
    }
    throw std::runtime_error(std::string("no ") + (edge == Edge::rising ? "rising" : "falling") +
                             " crossing of " + format(level) + " V before " + format(until) + " s");
}

Fo4 measure_fo4(const std::vector<double>& t, const std::vector<double>& vin,
                const std::vector<double>& vout, double vdd)
{
    if (t.size() < 2 || vin.size() != t.size() || vout.size() != t.size())
        throw std::runtime_error("waveforms of unequal or too short length");
    const double start = t.front();
    const double half = 0.5 * vdd, low = 0.1 * vdd, high = 0.9 * vdd;

    const double in_rise = crossing_after(t, vin, half, Edge::rising, start);
    const double out_fall = crossing_after(t, vout, half, Edge::falling, in_rise);
    const double in_fall = crossing_after(t, vin, half, Edge::falling, in_rise);
    if (out_fall > in_fall) throw std::runtime_error("output did not fall before the input fell");
    const double out_rise = crossing_after(t, vout, half, Edge::rising, in_fall);

    Fo4 result{};
    result.tphl = out_fall - in_rise;
    result.tplh = out_rise - in_fall;
    result.tpd = 0.5 * (result.tphl + result.tplh);
    result.tf = crossing_after(t, vout, low, Edge::falling, out_fall) -
                crossing_before(t, vout, high, Edge::falling, out_fall);
    result.tr = crossing_after(t, vout, high, Edge::rising, out_rise) -
                crossing_before(t, vout, low, Edge::rising, out_rise);
    return result;
}

}  // namespace tables

#pragma once

#include <string>
#include <vector>

namespace tables {

struct Corner {
    std::string name;
    std::string process;
    double temp = 0;
    double vdd = 0;
    double vs = 0;
    double rscale = 0;
    double cscale = 0;
};

// throws std::runtime_error on a missing file or an incomplete corner
std::vector<Corner> read_corners(const std::string& path);

std::string model_file(const std::string& process);

struct Wrdata {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    std::size_t rows() const { return columns.empty() ? 0 : columns.front().size(); }
    const std::vector<double>& column(const std::string& name) const;
};

// reads ngspice wrdata output written with wr_singlescale and wr_vecnames
Wrdata read_wrdata(const std::string& path, std::size_t expected_rows = 0);

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at);
double central_difference(const std::vector<double>& x, const std::vector<double>& y,
                          double at, double step);

struct Sweep {
    std::vector<double> vgs;
    std::vector<double> id;
    std::vector<double> cgg;
    std::vector<double> model_gm;
    std::vector<double> model_gds;
};

struct GmidRow {
    double vds, vgs, id, gm, gm_over_id, gds, cgg;
};

// gm from the sweep at vds, gds from the sweeps at vds - dvds and vds + dvds
std::vector<GmidRow> gmid_rows(double vds, double dvds, const Sweep& below, const Sweep& at,
                               const Sweep& above, const std::vector<double>& vgs_grid,
                               double dvgs);

// largest relative difference of gm or gds from the device's own operating-point values
double model_deviation(const std::vector<GmidRow>& rows, const Sweep& at);

enum class Edge { rising, falling };

// first crossing of level in the given direction after time from
double crossing_after(const std::vector<double>& t, const std::vector<double>& v, double level,
                      Edge edge, double from);
// last crossing of level in the given direction at or before time until
double crossing_before(const std::vector<double>& t, const std::vector<double>& v, double level,
                       Edge edge, double until);

struct Fo4 {
    double tphl, tplh, tpd, tr, tf;
};

// input rises then falls once, output is inverted
Fo4 measure_fo4(const std::vector<double>& t, const std::vector<double>& vin,
                const std::vector<double>& vout, double vdd);

}  // namespace tables

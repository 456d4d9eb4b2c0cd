#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

namespace model {

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// The line rate is a run-time setting, 16 Gb/s unless a command sets another (--rate-gbps). The
// logic's clocks follow it, ck500 running at 32 UI a cycle.
constexpr double default_rate_gbps = 16;
constexpr double default_ui_s = 62.5e-12;
double ui_of_rate(double gbps);
constexpr int units = 64;
constexpr int max_post_code = 23;
constexpr int trim_bits = 8;

// rows of one table file, with the line each row came from
struct Table {
    std::string path;
    std::vector<std::string> columns;
    std::vector<std::vector<double>> rows;
    std::vector<int> lines;
    int end_line = 0;
    std::string about;  // the first line, without its '#'

    size_t index(const std::string& column) const;
    std::vector<double> column(const std::string& name) const;
    std::string where(size_t row) const;
};

struct TableShape {
    std::vector<std::string> columns;
    size_t min_rows = 1;
    size_t max_rows = 1;
    bool first_increases = false;
};

Table parse_table(const std::string& text, const std::string& path, const TableShape& shape);
Table read_table(const std::string& path, const TableShape& shape);
void write_table(const std::string& path, const std::string& about, const std::vector<std::string>& columns,
                 const std::vector<std::vector<double>>& rows);

struct Setup {
    double vdd = 0.7;
    double vs = 0.45;
    double cscale = 1;
    double rscale = 1;
    int pu_code = 81;
    int pd_code = 81;
};

// leg groups of one side against node voltage: base, bit 0 to 7, and optionally a half leg
struct LegGroups {
    std::vector<double> volts;
    std::vector<std::vector<double>> amps;  // [group][row]
    bool has_half = false;

    double group(size_t index, double v) const;
    double current(int code, bool half, double v) const;
};

struct DriverCap {
    double pullup_on = 0;
    double pulldown_on = 0;
};

struct PulseTable {
    std::string path;
    double ui_s = default_ui_s;  // width of the pulse sent
    double start = 0;
    double step = 0;
    std::vector<double> volts;
};

// mean Vs current over bit k for each post code and pattern d(k-2) d(k-1) d(k)
struct VsCurrent {
    std::array<std::array<double, 8>, max_post_code + 1> amps{};
};

struct Replica {
    LegGroups pu1, pu2, pd;
    double tap = 0;
    double r_ext = 0;
    double vs = 0;
};

// probability of cmp_out = 1 against v(replica node) - v(tap), per swap state
struct Comparator {
    std::vector<double> volts;
    std::vector<double> direct;
    std::vector<double> swapped;
};

struct Tables {
    std::string source;
    double ui_s = default_ui_s;
    Setup setup;
    LegGroups pullup, pulldown;
    DriverCap cap;
    PulseTable pulse_short, pulse_long;
    VsCurrent vs_current;
    Replica replica;
    Comparator comparator;

    const PulseTable& pulse(const std::string& channel) const;
};

const std::vector<std::string>& table_files();
const std::vector<std::string>& calibration_files();
const TableShape& table_shape(const std::string& file);

// every table of a corner, or the calibration tables alone; the latter leave every link table and
// every setup figure but vs empty or not a number, so that nothing can run on a stand-in
Tables read_tables(const std::string& folder, double ui_s = default_ui_s);
Tables read_calibration_tables(const std::string& folder);
void write_tables(const Tables& tables, const std::string& folder, const std::string& about);

// the rate that a table's first line states ("rate 20 Gb/s"), or 0 when it states none
double stated_rate_gbps(const Table& table);

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at);

}  // namespace model

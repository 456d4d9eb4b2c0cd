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

// differential pad voltage of the whole driver (64 units, post code 0) at one edge into the pads
// and 100 ohm, from the slice run (steps.txt); time from the edge's ideal grid time, so that each
// direction's step carries its own mean placement and with it the duty distortion
struct PadSteps {
    std::string path;
    double start = 0;
    double step = 0;
    std::vector<double> rising;   // 0 to +swing
    std::vector<double> falling;  // 0 to -swing
};

// each edge's deviation from its own direction's mean placement (edges.txt), by serialiser window
// (position of the bit in its byte, modulo 4), direction (0 falling, 1 rising) and the bit that
// the same window sent four UI earlier; the residual of the second period (jitter.txt) is the
// random transmitter jitter
struct EdgeTable {
    std::string path;
    std::array<std::array<std::array<double, 2>, 2>, 4> deviation_s{};
    double random_jitter_s = 0;
    double duty_distortion_s = 0;  // mean rising minus mean falling placement, for reports only
    std::array<std::array<std::array<long, 2>, 2>, 4> count{};  // edges of each cell in the first period
    double residual_pp_s = 0;
    long fit_edges = 0, check_edges = 0;
};

// far-end differential voltage per volt of differential pad step into a matched load
// (channel_short.txt, channel_long.txt), from an ideal source through 100 ohm in ngspice
struct ChannelStep {
    std::string path;
    double start = 0;
    double step = 0;
    std::vector<double> volts;
};

struct Tables {
    std::string source;
    std::string corner = "tt";
    double temp_c = 25;
    double ui_s = default_ui_s;
    Setup setup;
    LegGroups pullup, pulldown;
    DriverCap cap;
    PadSteps steps;
    EdgeTable edges;
    ChannelStep channel_short, channel_long;
    PulseTable pulse_short, pulse_long;  // far-end pulses formed from the steps and channels
    VsCurrent vs_current;
    Replica replica;
    Comparator comparator;

    const PulseTable& pulse(const std::string& channel) const;
    const ChannelStep& channel(const std::string& channel) const;
};

const std::vector<std::string>& table_files();
const std::vector<std::string>& calibration_files();
const TableShape& table_shape(const std::string& file);

// every table of a corner, or the calibration tables alone; the latter leave every link table and
// every setup figure but vs empty or not a number, so that nothing can run on a stand-in
Tables read_tables(const std::string& folder, double ui_s = default_ui_s);
Tables read_calibration_tables(const std::string& folder);
void write_tables(const Tables& tables, const std::string& folder, const std::string& about);

// corner, temperature, supplies, codes and rate from a table's first line, in the form
// "corner ss, temp 25 C, vdd 0.63 V, vs 0.4275 V, pu_code 115, pd_code 113, rate 16 Gb/s";
// a code of -1 or a rate of 0 stands for "any"
struct Conditions {
    std::string corner;
    double temp_c = 0;
    double vdd = 0;
    double vs = 0;
    int pu_code = -1;
    int pd_code = -1;
    double rate_gbps = 0;
};

Conditions stated_conditions(const Table& table);
std::string conditions_text(const Conditions& conditions);

// the rate that a table's first line states ("rate 20 Gb/s"), or 0 for "rate any"
double stated_rate_gbps(const Table& table);

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at);

}  // namespace model

#pragma once

#include "wave.hpp"

#include <istream>
#include <ostream>
#include <string>
#include <vector>

namespace calmeas {

using measure::Failure;

// columns of an ngspice wrdata file of a DC sweep (wr_singlescale, wr_vecnames); the first column is
// the swept value and must rise
struct Sweep {
    std::string source;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
    const std::vector<double>& scale() const { return columns.front(); }
};

Sweep parse_sweep(std::istream& in, const std::string& source);
Sweep read_sweep(const std::string& path);

// decisions of the comparator as the logic's flop holds them: its inverted output qn, read delay after
// the given rising clock edges, counted from 0 at the first edge at or after from; 1 means the plus
// input won
std::vector<int> decisions_at(const std::vector<double>& time, const std::vector<double>& clock,
                              const std::vector<double>& qn, double vdd, double from, const std::vector<long>& edges,
                              double delay);

// the same after count consecutive edges
std::vector<int> decisions(const std::vector<double>& time, const std::vector<double>& clock,
                           const std::vector<double>& qn, double vdd, double from, long count, double delay);

// a staircase of rising input levels: the highest level decided 0 and the lowest decided 1
struct Bracket {
    double below = 0;
    double above = 0;
};

Bracket threshold(const std::vector<double>& levels, const std::vector<int>& decided);

// the smallest distance from the threshold at which every decision is right, and every decision farther
// from it; a level above the threshold must give 1
double resolution(const std::vector<double>& levels, const std::vector<int>& decided, double threshold);

// the fractional code at which node crosses tap, from a sweep over consecutive codes; where the node
// steps back at a carry and crosses more than once, the first crossing
struct Null {
    double code = 0;
    long nearest = 0;
    long crossings = 0;
    long backward_steps = 0;  // codes at which the node moves against the direction of the whole sweep
};

Null null_code(const std::vector<double>& codes, const std::vector<double>& node, const std::vector<double>& tap);

enum class Side { pullup, pulldown };

// impedance of a leg whose current (positive, out of vs for a pull-up, into vss for a pull-down) is
// known at a node voltage at and at +-span about it
struct Impedance {
    double slope_ohm = 0;   // dV/dI
    double ratio_ohm = 0;   // V/I across the leg
    double offset_v = 0;    // V across the leg less I times dV/dI
};

Impedance impedance(Side side, const std::vector<double>& node, const std::vector<double>& current, double vs);
Impedance sweep_impedance(Side side, const std::vector<double>& v, const std::vector<double>& current, double at,
                          double span, double vs);

// largest of the slope and ratio errors of the replica against the driver, in percent, sign kept
double tracking_pct(const Impedance& replica, const Impedance& driver);

// time after from at which value enters, for good, the band of +-tolerance about its value at to
double settle_time(const std::vector<double>& time, const std::vector<double>& value, double from, double to,
                   double tolerance);

// current of a leg group at a code: the base, each set bit, and the half leg when asked
double group_current(const Sweep& sweep, const std::string& prefix, long code, bool half, double v);

// the node voltage at which a pull-up at pull_code meets its load: a resistor to vss (ohms > 0) or a
// pull-down group at push_code; both from leg tables over the same node voltages
double pullup_node(const Sweep& up, const std::string& up_group, long pull_code, double ohms);
double stack_node(const Sweep& up, const std::string& up_group, long pull_code, const Sweep& down,
                  const std::string& down_group, long push_code);

// the largest magnitude of a list
double largest_magnitude(const std::vector<double>& values);

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}

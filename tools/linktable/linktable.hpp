#pragma once

#include "calmeas.hpp"
#include "slice.hpp"
#include "tables.hpp"
#include "wave.hpp"

#include <ostream>
#include <string>
#include <vector>

namespace linktable {

using measure::Failure;

// replica_iv.txt from the two leg sweeps of the replica: PU1 against zq, PU2 and PD against ri,
// over the same node voltages
Rows replica_rows(const calmeas::Sweep& zq, const calmeas::Sweep& ri);

// the divider tap, which must hold still over the sweep, since it hangs on vs alone
double divider_tap(const calmeas::Sweep& zq);

// one staircase of comparator decisions: the input of each cycle (v(node) - v(tap), volts) and
// cmp_out as the logic's flop took it
struct Staircase {
    bool swapped = false;
    std::vector<double> levels;
    std::vector<int> decisions;
};

// comparator.txt rows over every level of every staircase; a state's share of ones at a level it
// did not decide is interpolated between the nearest levels that it did decide
Rows comparator_rows(const std::vector<Staircase>& runs);

// driver_iv.txt: each leg group's current summed over the segments, divided by the unit count
Rows driver_iv_rows(const calmeas::Sweep& sweep, int units);

// time of the first crossing of level after from, rising or falling
double crossing(const std::vector<double>& time, const std::vector<double>& value, double level, double from,
                bool rising);

// mean of value over [from, to], trapezoids on the wave's points
double mean_over(const std::vector<double>& time, const std::vector<double>& value, double from, double to);

// the Vs current run: a cyclic pattern repeated without a break, the post code held for lead
// bits and then one period of bits, which are measured, and so on over the codes in order
struct VsRun {
    std::string pattern;       // one period, every 3-bit window once (cyclic)
    std::vector<int> codes;    // simulated post codes, first 0 and last 23
    int lead = 3;
    double ui = 62.5e-12;
    double vdd = 0.7;
};

struct VsCurrent {
    Rows rows;                // post codes 0 to 23
    double delay = 0;         // input crossing to the pad crossing of the first edge
};

// Each bit's window starts at its input crossing plus the driver's delay, less a quarter UI, so that
// the charge of a pad edge falls in the bit that makes it. Codes between the simulated ones take a
// quadratic through the three nearest simulated codes.
VsCurrent vs_current_rows(const measure::Wave& wave, const std::string& input, const std::string& pads,
                          const std::string& current, const VsRun& run);

// ".nodeset v(node)=volts" lines for every node voltage of a wave at one time, so that a later
// operating point starts from a power-up transient's state; device-internal nodes and branch
// currents (names with '#') are left out
std::string nodesets(const measure::Wave& wave, double at);

// The first line of every table, for example
//   corner ss, temp 25 C, vdd 0.63 V, vs 0.4275 V, pu_code 115, pd_code 113, rate 16 Gb/s, schematic
// with "pu_code any, pd_code any" in a table that holds for every code and "rate any" in one that
// holds at every rate. Returns the line, or throws when a field is missing, out of order, malformed,
// or says any where the table depends on the codes or the rate (or a value where it does not).
std::string checked_heading(const std::string& line, bool codes, bool rate);

// shapes of steps.txt, edges.txt, jitter.txt and the two channel tables
const model::TableShape& slice_shape(const std::string& file);

// writes a table in the link model's format, the heading first and what the table holds on the
// second line, and reads it back with the model's own parser
void write_checked(const std::string& folder, const std::string& file, const std::string& heading,
                   const std::string& description, const model::TableShape& shape, const Rows& rows);

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}

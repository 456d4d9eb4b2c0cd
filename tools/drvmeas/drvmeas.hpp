#pragma once

#include "wave.hpp"

#include <ostream>
#include <string>
#include <vector>

namespace drvmeas {

using measure::Failure;
using measure::Wave;

enum class Leg { pullup, pulldown };

struct Impedance {
    double slope_ohm = 0;  // dV/dI between the outer points
    double ratio_ohm = 0;  // V/I across the leg at the middle point
};

// pad voltage and the current that the leg drives into the pad, at three forced levels in rising order
Impedance leg_impedance(Leg leg, const std::vector<double>& pad, const std::vector<double>& current, double vs);

// share of the leg voltage across the switch, from the pad and the inner node of the leg
double switch_share(Leg leg, double pad, double inner, double vs);

struct Crossing {
    double time = 0;
    bool rising = false;
};

std::vector<Crossing> crossings(const std::vector<double>& time, const std::vector<double>& value, double level,
                                double from, double to);

struct Edges {
    double rise = 0;  // slowest 10 to 90% rise
    double fall = 0;  // slowest 90 to 10% fall
    long count = 0;
};

// full transitions between 10% and 90% of vdd inside [from, to]
Edges gate_edges(const std::vector<double>& time, const std::vector<double>& value, double vdd, double from,
                 double to);

// effective input capacitance, charge over voltage across each full swing of the input
double input_capacitance(const std::vector<double>& time, const std::vector<double>& voltage,
                         const std::vector<double>& current, double vdd, double ui, double from, double to);

struct BitCheck {
    long bits = 0;
    long wrong = 0;
    double delay = 0;            // output zero crossing after the input crossing, median
    double deemphasis_db = 0;    // transition bits against repeated bits, at mid-bit
};

// input bit boundaries from the data input, output sampled at mid-bit after the measured delay
BitCheck check_bits(const std::vector<double>& time, const std::vector<double>& data,
                    const std::vector<double>& differential, const std::string& pattern, double vdd, double ui,
                    double from);

// relative change of a leg current over the last `before` seconds up to a sample at `at`
double hold_drift(const std::vector<double>& time, const std::vector<double>& current, double at, double before);

std::vector<double> parse_times(const std::string& text, const std::string& what);

struct WindowDeemphasis {
    double db = 0;         // transition bits against the last bit of their runs, at mid-bit
    double settle_db = 0;  // largest change between the last two bits of a run or before the first change
};

// one window of a periodic pattern whose first bit starts at start (at the driver's input), the
// differential sampled at mid-bit from its own zero crossings
WindowDeemphasis window_deemphasis(const std::vector<double>& time, const std::vector<double>& differential,
                                   const std::string& pattern, double start, double ui);

struct Deemphasis {
    std::vector<double> db;  // one per code, in the order of the windows
    double largest_step_db = 0;
    double smallest_step_db = 0;
    double settle_db = 0;
};

// consecutive windows, one per code in rising order
Deemphasis deemphasis_sweep(const std::vector<double>& time, const std::vector<double>& differential,
                            const std::string& pattern, double start, double ui, long windows);

struct Wake {
    double settle = 0;  // from the idle edge to the mid-bit of the first bit from which on every bit holds
    long bits = 0;      // bits compared with the final period
};

// a periodic pattern from start; every bit after the idle edge against the same bit of the last
// whole period, within tolerance of that bit's own final level; the last period must start at least
// horizon after the edge, so that a settling time up to horizon can be told
Wake wake_settle(const std::vector<double>& time, const std::vector<double>& differential,
                 const std::string& pattern, double start, double ui, double edge, double tolerance,
                 double horizon);

// mean of pad - vs/2 over [from, to]
double idle_offset(const std::vector<double>& time, const std::vector<double>& pad, const std::vector<double>& vs,
                   double from, double to);

// throws when the mean of pad - vs/2 over the second half of [from, to] differs from the first half's
// by more than limit (volts), so that a pad still settling is never read as an offset
void check_idle_settled(const std::vector<double>& time, const std::vector<double>& pad, const std::vector<double>& vs,
                        double from, double to, double limit, const std::string& name);

// delvtrand of each switch group of the driver and, drawn after them, of the replica groups and the
// comparator pairs (cmp_in, cmp_load, the value put on each pair as plus and minus), in volts
struct Mismatch {
    std::string name;
    std::vector<std::pair<std::string, double>> offsets;
};

// nominal, pn_plus, pn_minus, rd_plus, rd_minus (12.5 mV each way), seed1 to seed4 (sigma 5.9 mV)
Mismatch mismatch_case(const std::string& name);

// standard normal deviates from a 32-bit Mersenne twister, so that a seed draws the same values everywhere
std::vector<double> normal_draws(unsigned seed, size_t count);

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}

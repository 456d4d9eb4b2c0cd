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

std::vector<double> parse_times(const std::string& text, const std::string& what);

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}

#pragma once

#include "wave.hpp"

#include <istream>
#include <ostream>
#include <string>
#include <vector>

namespace drvcheck {

using measure::Failure;
using measure::Wave;

// one isolated input edge and the output step that follows it
struct Step {
    double input_time = 0;   // input crossing of the input level
    double output_time = 0;  // output crossing of the middle of its two settled levels
    bool input_rising = false;
    bool output_rising = false;
    bool other_high = false;  // the other tap's input during the edge
    double delay() const { return output_time - input_time; }
};

// every edge of input in [from, stop - window], each output step settled within window of it; edges
// of input or other closer than window to an edge of input are refused
std::vector<Step> steps(const std::vector<double>& time, const std::vector<double>& input,
                        const std::vector<double>& other, const std::vector<double>& output, double level,
                        double from, double window);

struct Skew {
    double worst = 0;                 // largest |post delay - main delay| over like output edges
    double main_rise[2] = {0, 0};     // by the other input's state, low then high
    double main_fall[2] = {0, 0};
    double post_rise[2] = {0, 0};
    double post_fall[2] = {0, 0};
};

// every output direction must appear with the other input low and high, for both taps
Skew skew(const std::vector<Step>& main, const std::vector<Step>& post);

// pad capacitance from an ac run: the imaginary part of the current into the pad over 2 pi f v
struct AcTable {
    std::string source;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;
    const std::vector<double>& column(const std::string& name) const;
};

AcTable parse_ac(std::istream& in, const std::string& source);
double capacitance(const AcTable& table, const std::string& imaginary, double frequency, double volts);

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}

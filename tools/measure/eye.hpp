#pragma once

#include <istream>
#include <ostream>
#include <string>
#include <vector>

namespace measure {

struct EyeSetup {
    double ui = 62.5e-12;
    double t0 = 0;
    long lead_in = 0;
    double max_latency = 5e-9;
    double step = 0.5e-12;
};

// slicer figures at one latency, decisions against 0 V
struct LatencyEye {
    long bits = 0;
    long ones = 0;
    long zeros = 0;
    long errors = 0;
    double inner = 0;

    bool valid() const { return ones > 0 && zeros > 0; }
    bool open() const { return valid() && errors == 0 && inner > 0; }
};

struct EyeResult {
    long bits = 0;
    long errors = 0;
    double height = 0;
    double width_ui = 0;
    double latency = 0;
    double phase_ui = 0;
};

std::vector<int> parse_bits(std::istream& in, const std::string& source);
std::vector<int> read_bits(const std::string& path);

LatencyEye eye_at(const std::vector<double>& time, const std::vector<double>& diff, const std::vector<int>& bits,
                  const EyeSetup& setup, double latency);

EyeResult measure_eye(const std::vector<double>& time, const std::vector<double>& diff,
                      const std::vector<int>& bits, const EyeSetup& setup);

void write_eye_data(std::ostream& out, const std::vector<double>& time, const std::vector<double>& diff,
                    const std::vector<int>& bits, const EyeSetup& setup, double latency);

int run_eye(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}

#pragma once

#include "runs.hpp"

#include <iosfwd>
#include <string>
#include <vector>

namespace model {

// the transistor lane's bits and codes, and its eye tool's rules
struct LaneEyeSetup {
    std::string channel = "long";
    long lead_in = 16;
    long compare = 0;
    int pu_code = 0;
    int pd_code = 0;
    int post_code = 0;
    double step = 0.5e-12;
};

// figures as the lane's eye tool prints them, latency counted from the bit's ideal edge time at
// the pads (the time axis of the pad steps)
struct LaneEye {
    long bits = 0;
    long errors = 0;
    double height = 0;
    double width_ui = 0;
    double latency = 0;
    double swing_ratio = 0;
    double ripple_v = 0;
    std::vector<double> samples;  // each compared bit at the chosen latency
};

std::vector<uint8_t> parse_lane_bits(std::istream& in, const std::string& source);
std::vector<uint8_t> read_lane_bits(const std::string& path);

LaneEye lane_eye(const Tables& tables, const std::vector<uint8_t>& bits, const LaneEyeSetup& setup);

// samples_path, when given, receives the compared bits' samples at the chosen latency
int run_lane_eye(const Source& source, const std::string& bits_path, const LaneEyeSetup& setup, std::ostream& out,
                 const std::string& samples_path = "");

}  // namespace model

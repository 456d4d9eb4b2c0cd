#pragma once

#include "tables.hpp"

namespace model {

// block parameters of the ideal-block mode
struct IdealBlocks {
    std::string corner = "tt";
    double temp_c = 25;
    double vdd = 0.7;
    double vs = 0.45;
    double cscale = 1;
    double pullup_offset = 0.0144;
    double tap_ratio = 0.484;
    double untrimmed_pullup_ohm = 50;    // whole driver at code 81
    double untrimmed_pulldown_ohm = 50;
    double pad_cap = 200e-15;
    double driver_cap = 200e-15;
    double edge = 15e-12;                // 0 to 100% of each data edge at the source
    double ui_s = default_ui_s;
    double r_ext = 50;
    double comparator_offset = 0;        // referred to the comparator's plus input
    double comparator_resolution = 0.5e-3;
    int pu_code = -1;                    // codes of the pad steps, -1: nearest to 50 ohm
    int pd_code = -1;
    double step = 0.5e-12;               // of the pad steps
};

constexpr double lsb_siemens = 1 / 464e3;  // per unit and code LSB at the design point
constexpr int design_code = 81;

double unit_lsb(double untrimmed_ohm);
int nearest_code(double untrimmed_ohm, double target_ohm = 50);
Tables ideal_tables(const IdealBlocks& blocks);
std::string describe(const IdealBlocks& blocks);

}  // namespace model

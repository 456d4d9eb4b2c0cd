#pragma once

#include "wave.hpp"

#include <ostream>
#include <string>
#include <vector>

namespace measure {

struct Supply {
    std::string column;
    std::string name;
    double volts = 0;
};

struct SupplyEnergy {
    std::string name;
    double pj_per_bit = 0;
};

struct EnergyResult {
    double total_pj_per_bit = 0;
    std::vector<SupplyEnergy> supplies;
};

std::string sanitise(const std::string& column);
Supply parse_supply(const std::string& spec);

// trapezoid over [from, to], ends interpolated
double integrate(const std::vector<double>& time, const std::vector<double>& value, double from, double to);

EnergyResult measure_energy(const Wave& wave, const std::vector<Supply>& supplies, double from, double to,
                            long bits);

int run_energy(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}

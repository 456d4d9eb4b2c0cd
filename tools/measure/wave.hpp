#pragma once

#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace measure {

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames
struct Wave {
    std::string source;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
    const std::vector<double>& time() const { return column("time"); }
    double start() const { return time().front(); }
    double stop() const { return time().back(); }
};

Wave parse_wave(std::istream& in, const std::string& source);
Wave read_wave(const std::string& path);

// linear interpolation, at must lie inside [time.front(), time.back()]
double interpolate(const std::vector<double>& time, const std::vector<double>& value, double at);

std::string show(double value);
double parse_number(const std::string& text, const std::string& what);
long parse_count(const std::string& text, const std::string& what);

}

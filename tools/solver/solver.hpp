#pragma once

#include <istream>
#include <map>
#include <ostream>
#include <string>
#include <vector>

namespace solver {

// the transient's counts from ngspice's "rusage all"
struct Rusage {
    long iterations = 0;
    long accepted = 0;
    long rejected = 0;
};

Rusage parse_rusage(std::istream& in, const std::string& source);
Rusage read_rusage(const std::string& path);

struct Effort {
    double simulated_ui = 0;
    double points_per_ui = 0;
    double iterations_per_point = 0;
};

// span: the transient's stop time, ui: the unit interval, both in seconds
Effort effort(const Rusage& counts, double span, double ui);

struct Cost {
    double per_ui = 0;
    double per_bit = 0;
};

Cost cost(double cpu, double span, double ui, long bits);

// "name = value" figures of a bench; comment lines start with #
std::map<std::string, double> parse_figures(std::istream& in, const std::string& source);
std::map<std::string, double> read_figures(const std::string& path);
double figure(const std::map<std::string, double>& figures, const std::string& name, const std::string& source);

// a trial run against its reference, and the limits that the trial must keep
struct Difference {
    double eye_height_mv = 0;
    double eye_width_ui = 0;
    double edges_ps = 0;
};

struct Rule {
    double eye_height_mv = 0.5;
    double eye_width_ui = 0.01;
    double edges_ps = 0.1;
};

Difference difference(const std::map<std::string, double>& reference, const std::map<std::string, double>& trial,
                      const std::map<std::string, double>& slice);
bool within(const Difference& found, const Rule& rule);

int run_solver(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}

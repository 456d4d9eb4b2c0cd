#pragma once

#include <istream>
#include <map>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace flowreport {

// a report that is missing, incomplete or cannot be read; the message names it
struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// one path of OpenSTA's full report, times in ps
struct Path {
    std::string startpoint;
    std::string endpoint;
    std::string launch_clock;
    bool launch_rise = true;
    double launch_ps = 0;
    double arrival_ps = 0;
    double slack_ps = 0;
};

struct Corner {
    Path setup;  // worst setup or recovery
    Path hold;   // worst hold or removal
    Path latest;    // latest arrival at the data ports after its launch edge
    Path earliest;  // earliest arrival at the data ports after its launch edge
    double derate_pct = 0;
    double area_um2 = 0;
    long cells = 0;
};

// sections start at a line "tx_report NAME"
std::map<std::string, std::string> split_sections(std::istream& in, const std::string& file);

std::vector<Path> parse_paths(const std::string& text, const std::string& where);

// the least of the early and late derates on cells and nets, in percent
double parse_derate(const std::string& text, const std::string& where);

double parse_area(const std::string& text, const std::string& where);

// every instance but fill and tap cells
long parse_cells(const std::string& text, const std::string& where);

Corner read_corner(std::istream& in, const std::string& file);

// violations left by the detailed router's last check
long read_route_violations(std::istream& in, const std::string& file);

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}

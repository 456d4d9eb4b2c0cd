#include "solver.hpp"

#include "cli.hpp"
#include "wave.hpp"

#include <cmath>
#include <fstream>
#include <sstream>

namespace solver {

using measure::Failure;

namespace {

std::string trim(const std::string& text)
{
    size_t first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    size_t last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

// a count that ngspice prints, a whole number and not negative
long count_value(const std::string& text, const std::string& where)
{
    long value = measure::parse_count(text, where);
    if (value < 0)
        throw Failure(where + ": " + text + " is negative");
    return value;
}

}

Rusage parse_rusage(std::istream& in, const std::string& source)
{
    // exact names: "Transient iterations for the last time point" must not count as the total
    const std::map<std::string, long Rusage::*> wanted = {
        {"Transient iterations", &Rusage::iterations},
        {"Accepted timepoints", &Rusage::accepted},
        {"Rejected timepoints", &Rusage::rejected}};
    Rusage counts;
    std::map<std::string, int> seen;
    std::string line;
    size_t number = 0;
    while (std::getline(in, line)) {
        number++;
        size_t equals = line.find('=');
        if (equals == std::string::npos)
            continue;
        auto found = wanted.find(trim(line.substr(0, equals)));
        if (found == wanted.end())
            continue;
        const std::string where = source + " line " + std::to_string(number);
        if (seen[found->first]++)
            throw Failure(where + ": '" + found->first + "' given twice, one transient a log is expected");
        counts.*(found->second) = count_value(trim(line.substr(equals + 1)), where);
    }
    if (in.bad())
        throw Failure(source + ": read failed");
    for (const auto& [name, member] : wanted)
        if (!seen.count(name))
            throw Failure(source + ": no '" + name + "' (is rusage all run after tran?)");
    if (counts.accepted == 0)
        throw Failure(source + ": no accepted time points");
    if (counts.iterations < counts.accepted)
        throw Failure(source + ": fewer iterations than accepted time points");
    return counts;
}

Rusage read_rusage(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Failure("cannot open log " + path);
    return parse_rusage(in, path);
}

Effort effort(const Rusage& counts, double span, double ui)
{
    if (!(ui > 0) || !(span >= ui))
        throw Failure("the span must hold at least one UI and the UI must be positive");
    if (counts.accepted <= 0 || counts.iterations < counts.accepted)
        throw Failure("the counts hold no accepted point or fewer iterations than points");
    Effort result;
    result.simulated_ui = span / ui;
    result.points_per_ui = double(counts.accepted) / result.simulated_ui;
    result.iterations_per_point = double(counts.iterations) / double(counts.accepted);
    return result;
}

Cost cost(double cpu, double span, double ui, long bits)
{
    if (!(cpu > 0) || !std::isfinite(cpu))
        throw Failure("the CPU time must be positive");
    if (!(ui > 0) || !(span >= ui))
        throw Failure("the span must hold at least one UI and the UI must be positive");
    if (bits <= 0)
        throw Failure("no compared bits");
    return {cpu / (span / ui), cpu / double(bits)};
}

std::map<std::string, double> parse_figures(std::istream& in, const std::string& source)
{
    std::map<std::string, double> figures;
    std::string line;
    size_t number = 0;
    while (std::getline(in, line)) {
        number++;
        const std::string text = trim(line);
        if (text.empty() || text[0] == '#')
            continue;
        std::istringstream fields(text);
        std::string name, equals, value, extra;
        const std::string where = source + " line " + std::to_string(number);
        if (!(fields >> name >> equals >> value) || equals != "=" || (fields >> extra))
            throw Failure(where + ": expected 'name = value'");
        if (!figures.emplace(name, measure::parse_number(value, where)).second)
            throw Failure(where + ": " + name + " given twice");
    }
    if (in.bad())
        throw Failure(source + ": read failed");
    return figures;
}

std::map<std::string, double> read_figures(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Failure("cannot open figures " + path);
    return parse_figures(in, path);
}

double figure(const std::map<std::string, double>& figures, const std::string& name, const std::string& source)
{
    auto found = figures.find(name);
    if (found == figures.end())
        throw Failure(source + ": no " + name);
    return found->second;
}

Difference difference(const std::map<std::string, double>& reference, const std::map<std::string, double>& trial,
                      const std::map<std::string, double>& slice)
{
    Difference found;
    found.eye_height_mv = std::abs(figure(trial, "eye_height_mv", "trial") - figure(reference, "eye_height_mv", "reference"));
    found.eye_width_ui = std::abs(figure(trial, "eye_width_ui", "trial") - figure(reference, "eye_width_ui", "reference"));
    // compare-slice gives the largest difference of any edge cell as a magnitude
    found.edges_ps = figure(slice, "deviation_max_difference_ps", "slice comparison");
    if (found.edges_ps < 0)
        throw Failure("slice comparison: a negative largest difference");
    return found;
}

bool within(const Difference& found, const Rule& rule)
{
    return found.eye_height_mv <= rule.eye_height_mv && found.eye_width_ui <= rule.eye_width_ui &&
           found.edges_ps <= rule.edges_ps;
}

int run_solver(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    try {
        if (args.empty())
            throw Failure("usage: tx_solver rusage|cost|compare ...");
        const std::string command = args[0];
        const std::vector<std::string> rest(args.begin() + 1, args.end());

        // every figure is worked out before any is printed, so a failure prints none
        if (command == "rusage") {
            measure::Options options(rest, {"log", "span", "ui"});
            Effort found = effort(read_rusage(options.get("log")), options.number("span"), options.number("ui"));
            measure::print_figure(out, "simulated_ui", found.simulated_ui);
            measure::print_figure(out, "points_per_ui", found.points_per_ui);
            measure::print_figure(out, "iterations_per_point", found.iterations_per_point);
            return 0;
        }
        if (command == "cost") {
            measure::Options options(rest, {"cpu", "span", "ui", "bits"});
            Cost found = cost(options.number("cpu"), options.number("span"), options.number("ui"), options.count("bits"));
            measure::print_figure(out, "cpu_per_ui_s", found.per_ui);
            measure::print_figure(out, "cpu_per_bit_s", found.per_bit);
            return 0;
        }
        if (command == "compare") {
            measure::Options options(rest, {"reference", "trial", "slice"});
            Difference found = difference(read_figures(options.get("reference")), read_figures(options.get("trial")),
                                          read_figures(options.get("slice")));
            measure::print_figure(out, "eye_height_difference_mv", found.eye_height_mv);
            measure::print_figure(out, "eye_width_difference_ui", found.eye_width_ui);
            measure::print_figure(out, "edge_table_difference_ps", found.edges_ps);
            measure::print_figure(out, "within_rule", long(within(found, Rule{})));
            return 0;
        }
        throw Failure("unknown command '" + command + "'");
    } catch (const std::exception& failure) {
        err << "tx_solver: " << failure.what() << "\n";
        return 1;
    }
}

}

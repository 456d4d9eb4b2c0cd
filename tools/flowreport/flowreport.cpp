#include "flowreport.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace flowreport {

namespace {

std::string trim(const std::string& text)
{
    auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

bool starts_with(const std::string& text, const std::string& head)
{
    return text.compare(0, head.size(), head) == 0;
}

bool ends_with(const std::string& text, const std::string& tail)
{
    return text.size() >= tail.size() && text.compare(text.size() - tail.size(), tail.size(), tail) == 0;
}

std::vector<std::string> words(const std::string& line)
{
    std::istringstream in(line);
    std::vector<std::string> out;
    std::string word;
    while (in >> word) out.push_back(word);
    return out;
}

double number(const std::string& word, const std::string& where)
{
    const char* begin = word.c_str();
    char* end = nullptr;
    double value = std::strtod(begin, &end);
    if (word.empty() || end != begin + word.size() || !std::isfinite(value))
        throw Failure(where + ": '" + word + "' is not a number");
    return value;
}

long count(const std::string& word, const std::string& where)
{
    if (word.empty() || word.find_first_not_of("0123456789") != std::string::npos)
        throw Failure(where + ": '" + word + "' is not a count");
    return std::stol(word);
}

std::string section(const std::map<std::string, std::string>& sections, const std::string& name,
                    const std::string& file)
{
    auto found = sections.find(name);
    if (found == sections.end()) throw Failure(file + ": no section " + name);
    return found->second;
}

const Path& worst_slack(const std::vector<Path>& paths)
{
    return *std::min_element(paths.begin(), paths.end(),
                             [](const Path& a, const Path& b) { return a.slack_ps < b.slack_ps; });
}

double after_launch(const Path& path)
{
    return path.arrival_ps - path.launch_ps;
}

// each data port exactly once, launched by a rising edge
void check_data_ports(const std::vector<Path>& paths, const std::string& where)
{
    std::set<std::string> expected;
    for (const char* bus : {"dm", "dp"})
        for (int bit = 0; bit < 8; ++bit) expected.insert(std::string(bus) + "[" + std::to_string(bit) + "]");
    std::set<std::string> seen;
    for (const auto& path : paths) {
        if (!expected.count(path.endpoint)) throw Failure(where + ": path to " + path.endpoint + ", not a data port");
        if (!seen.insert(path.endpoint).second) throw Failure(where + ": " + path.endpoint + " listed twice");
        if (!path.launch_rise) throw Failure(where + ": " + path.endpoint + " launched by a falling edge");
    }
    for (const auto& port : expected)
        if (!seen.count(port)) throw Failure(where + ": no path to " + port);
}

}

std::map<std::string, std::string> split_sections(std::istream& in, const std::string& file)
{
    std::map<std::string, std::string> sections;
    std::string line, current;
    bool inside = false;
    while (std::getline(in, line)) {
        auto text = trim(line);
        if (starts_with(text, "tx_report ")) {
            current = trim(text.substr(10));
            if (current.empty()) throw Failure(file + ": a section without a name");
            if (sections.count(current)) throw Failure(file + ": section " + current + " twice");
            sections[current];
            inside = true;
            continue;
        }
        if (inside) sections[current] += line + "\n";
    }
    if (sections.empty()) throw Failure(file + ": no sections (empty or not a timing report)");
    if (!sections.count("end")) throw Failure(file + ": no section end (the report stops short)");
    return sections;
}

std::vector<Path> parse_paths(const std::string& text, const std::string& where)
{
    std::vector<Path> paths;
    std::istringstream in(text);
    std::string line;
    Path path;
    bool open = false, launched = false, arrived = false;
    auto check_closed = [&]() {
        if (open) throw Failure(where + ": the path from " + path.startpoint + " has no slack");
    };
    while (std::getline(in, line)) {
        auto text_line = trim(line);
        if (starts_with(text_line, "Startpoint:")) {
            check_closed();
            path = Path{};
            auto rest = words(text_line.substr(11));
            if (rest.empty()) throw Failure(where + ": a startpoint without a name");
            path.startpoint = rest[0];
            open = true;
            launched = arrived = false;
            continue;
        }
        if (!open) continue;
        if (starts_with(text_line, "Endpoint:")) {
            auto rest = words(text_line.substr(9));
            if (rest.empty()) throw Failure(where + ": an endpoint without a name");
            path.endpoint = rest[0];
            continue;
        }
        auto fields = words(text_line);
        if (!launched && ends_with(text_line, " edge)") && fields.size() >= 5 && fields[2] == "clock") {
            path.launch_ps = number(fields[1], where);
            path.launch_clock = fields[3];
            path.launch_rise = fields[4] == "(rise";
            launched = true;
            continue;
        }
        if (!arrived && ends_with(text_line, "data arrival time")) {
            if (fields.size() != 4) throw Failure(where + ": unread arrival line '" + text_line + "'");
            path.arrival_ps = number(fields[0], where);
            arrived = true;
            continue;
        }
        if (fields.size() == 3 && fields[1] == "slack") {
            if (fields[2] != "(MET)" && fields[2] != "(VIOLATED)")
                throw Failure(where + ": unread slack line '" + text_line + "'");
            if (!launched || !arrived)
                throw Failure(where + ": the path to " + path.endpoint + " has no launch edge or arrival");
            path.slack_ps = number(fields[0], where);
            bool violated = fields[2] == "(VIOLATED)";
            if ((violated && path.slack_ps > 0) || (!violated && path.slack_ps < 0))
                throw Failure(where + ": slack and verdict disagree in '" + text_line + "'");
            // a miss that rounds to zero stays a miss
            if (violated && path.slack_ps == 0) path.slack_ps = -0.01;
            paths.push_back(path);
            open = false;
        }
    }
    check_closed();
    if (paths.empty()) throw Failure(where + ": no paths");
    return paths;
}

double parse_derate(const std::string& text, const std::string& where)
{
    // factor for each early/late, cell/net, clock/data, rise/fall
    std::map<std::string, double> factors;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
        auto fields = words(line);
        if (fields.empty()) continue;
        if (fields[0] != "set_timing_derate") throw Failure(where + ": unread line '" + trim(line) + "'");
        std::vector<std::string> timings, kinds, paths, edges;
        double factor = 0;
        bool have_factor = false;
        for (size_t i = 1; i < fields.size(); ++i) {
            const auto& field = fields[i];
            if (field == "-early" || field == "-late") timings.push_back(field.substr(1));
            else if (field == "-cell_delay" || field == "-net_delay") kinds.push_back(field.substr(1));
            else if (field == "-cell_check") kinds.push_back("cell_check");
            else if (field == "-clock" || field == "-data") paths.push_back(field.substr(1));
            else if (field == "-rise" || field == "-fall") edges.push_back(field.substr(1));
            else if (!have_factor) {
                factor = number(field, where);
                have_factor = true;
            } else
                throw Failure(where + ": a derate on named objects, '" + trim(line) + "'");
        }
        if (!have_factor || timings.size() != 1) throw Failure(where + ": unread derate '" + trim(line) + "'");
        if (kinds.empty()) kinds = {"cell_delay", "net_delay"};
        if (paths.empty()) paths = {"clock", "data"};
        if (edges.empty()) edges = {"rise", "fall"};
        for (const auto& kind : kinds)
            for (const auto& path : paths)
                for (const auto& edge : edges) factors[timings[0] + " " + kind + " " + path + " " + edge] = factor;
    }
    double least = 1e9;
    for (const char* timing : {"early", "late"})
        for (const char* kind : {"cell_delay", "net_delay"})
            for (const char* path : {"clock", "data"})
                for (const char* edge : {"rise", "fall"}) {
                    std::string key = std::string(timing) + " " + kind + " " + path + " " + edge;
                    auto found = factors.find(key);
                    if (found == factors.end()) throw Failure(where + ": no " + key + " derate");
                    double pct = (std::string(timing) == "late" ? found->second - 1 : 1 - found->second) * 100;
                    least = std::min(least, pct);
                }
    return least;
}

double parse_area(const std::string& text, const std::string& where)
{
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
        auto fields = words(line);
        if (fields.size() >= 4 && fields[0] == "Design" && fields[1] == "area" && fields[3] == "um^2")
            return number(fields[2], where);
    }
    throw Failure(where + ": no design area");
}

long parse_cells(const std::string& text, const std::string& where)
{
    std::istringstream in(text);
    std::string line;
    long total = -1, physical = 0;
    while (std::getline(in, line)) {
        auto fields = words(line);
        if (fields.size() < 3) continue;
        const auto& cell_count = fields[fields.size() - 2];
        if (fields.size() == 3 && fields[0] == "Total") total = count(cell_count, where);
        else if (fields.size() == 4 && (fields[0] == "Fill" || fields[0] == "Tap") && fields[1] == "cell")
            physical += count(cell_count, where);
    }
    if (total < 0) throw Failure(where + ": no total of the cell usage");
    if (physical > total) throw Failure(where + ": more fill and tap cells than cells");
    return total - physical;
}

Corner read_corner(std::istream& in, const std::string& file)
{
    auto sections = split_sections(in, file);
    Corner corner;
    corner.setup = worst_slack(parse_paths(section(sections, "setup", file), file + ", setup"));
    corner.hold = worst_slack(parse_paths(section(sections, "hold", file), file + ", hold"));

    auto latest = parse_paths(section(sections, "arrival_max", file), file + ", arrival_max");
    check_data_ports(latest, file + ", arrival_max");
    corner.latest = *std::max_element(latest.begin(), latest.end(),
                                      [](const Path& a, const Path& b) { return after_launch(a) < after_launch(b); });

    auto earliest = parse_paths(section(sections, "arrival_min", file), file + ", arrival_min");
    check_data_ports(earliest, file + ", arrival_min");
    corner.earliest = *std::min_element(earliest.begin(), earliest.end(),
                                        [](const Path& a, const Path& b) { return after_launch(a) < after_launch(b); });

    corner.derate_pct = parse_derate(section(sections, "derate", file), file + ", derate");
    corner.area_um2 = parse_area(section(sections, "area", file), file + ", area");
    corner.cells = parse_cells(section(sections, "cells", file), file + ", cells");
    return corner;
}

long read_route_violations(std::istream& in, const std::string& file)
{
    std::string line;
    long violations = -1;
    bool complete = false;
    const std::string marker = "Number of violations =";
    while (std::getline(in, line)) {
        auto at = line.find(marker);
        if (at != std::string::npos) {
            auto rest = trim(line.substr(at + marker.size()));
            if (!rest.empty() && rest.back() == '.') rest.pop_back();
            violations = count(rest, file);
            complete = false;
        }
        if (line.find("Complete detail routing") != std::string::npos) complete = true;
    }
    if (violations < 0) throw Failure(file + ": no count of violations from the detailed router");
    if (!complete) throw Failure(file + ": the detailed router did not complete after its last count");
    return violations;
}

namespace {

Corner read_corner_file(const std::string& file)
{
    std::ifstream in(file);
    if (!in) throw Failure(file + ": cannot be read");
    return read_corner(in, file);
}

std::string fixed(double value, int digits)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

void describe(std::ostream& out, const std::string& what, const Path& path, double value_ps)
{
    out << "# " << what << ": " << path.startpoint << " to " << path.endpoint << ", " << fixed(value_ps, 1)
        << " ps\n";
}

}

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    std::string slow_file, fast_file, route_file;
    for (size_t i = 0; i < args.size(); ++i) {
        auto value = [&]() -> std::string {
            if (i + 1 >= args.size()) throw Failure("tx_flowreport: " + args[i] + " needs a file");
            return args[++i];
        };
        try {
            if (args[i] == "--slow") slow_file = value();
            else if (args[i] == "--fast") fast_file = value();
            else if (args[i] == "--route") route_file = value();
            else {
                err << "tx_flowreport: unknown argument " << args[i] << "\n";
                return 2;
            }
        } catch (const Failure& failure) {
            err << failure.what() << "\n";
            return 2;
        }
    }
    if (slow_file.empty() || fast_file.empty() || route_file.empty()) {
        err << "usage: tx_flowreport --slow REPORT --fast REPORT --route LOG\n";
        return 2;
    }

    try {
        auto slow = read_corner_file(slow_file);
        auto fast = read_corner_file(fast_file);
        std::ifstream route_in(route_file);
        if (!route_in) throw Failure(route_file + ": cannot be read");
        long violations = read_route_violations(route_in, route_file);

        for (const auto& [name, corner] : {std::pair<std::string, const Corner&>{"slow", slow}, {"fast", fast}}) {
            describe(out, "worst setup at " + name, corner.setup, corner.setup.slack_ps);
            describe(out, "worst hold at " + name, corner.hold, corner.hold.slack_ps);
            describe(out, "latest data arrival at " + name, corner.latest, after_launch(corner.latest));
            describe(out, "earliest data arrival at " + name, corner.earliest, after_launch(corner.earliest));
        }
        out << "setup_slack_slow_ns = " << fixed(slow.setup.slack_ps / 1000, 5) << "\n";
        out << "hold_slack_slow_ns = " << fixed(slow.hold.slack_ps / 1000, 5) << "\n";
        out << "setup_slack_fast_ns = " << fixed(fast.setup.slack_ps / 1000, 5) << "\n";
        out << "hold_slack_fast_ns = " << fixed(fast.hold.slack_ps / 1000, 5) << "\n";
        out << "route_violations = " << violations << "\n";
        out << "derate_pct = " << fixed(std::min(slow.derate_pct, fast.derate_pct), 3) << "\n";
        out << "cells = " << slow.cells << "\n";
        out << "area_um2 = " << fixed(slow.area_um2, 1) << "\n";
        out << "output_arrival_min_ps = "
            << fixed(std::min(after_launch(slow.earliest), after_launch(fast.earliest)), 1) << "\n";
        out << "output_arrival_max_ps = "
            << fixed(std::max(after_launch(slow.latest), after_launch(fast.latest)), 1) << "\n";
    } catch (const Failure& failure) {
        err << "flow report failed: " << failure.what() << "\n";
        return 1;
    }
    return 0;
}

}

#include "calmeas.hpp"

#include "cli.hpp"
#include "energy.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <fstream>
#include <set>
#include <sstream>

namespace calmeas {

using measure::interpolate;
using measure::print_figure;
using measure::show;

const std::vector<double>& Sweep::column(const std::string& name) const
{
    for (size_t i = 0; i < names.size(); ++i)
        if (names[i] == name)
            return columns[i];
    throw Failure("no column '" + name + "' in " + source);
}

static std::vector<std::string> split(const std::string& line)
{
    std::istringstream fields(line);
    std::vector<std::string> out;
    std::string field;
    while (fields >> field)
        out.push_back(field);
    return out;
}

Sweep parse_sweep(std::istream& in, const std::string& source)
{
    Sweep sweep;
    sweep.source = source;
    std::string line;
    long number = 0;
    while (sweep.names.empty() && std::getline(in, line)) {
        ++number;
        sweep.names = split(line);
    }
    if (sweep.names.empty())
        throw Failure(source + " is empty");
    for (size_t i = 0; i < sweep.names.size(); ++i)
        for (size_t k = 0; k < i; ++k)
            if (sweep.names[i] == sweep.names[k])
                throw Failure(source + ": column '" + sweep.names[i] + "' appears twice");
    sweep.columns.resize(sweep.names.size());

    long blank = 0;
    while (std::getline(in, line)) {
        ++number;
        auto fields = split(line);
        if (fields.empty()) {
            if (!blank)
                blank = number;
            continue;
        }
        std::string where = source + " line " + std::to_string(number);
        if (blank)
            throw Failure(source + " line " + std::to_string(blank) + ": blank line inside the data");
        if (fields.size() != sweep.names.size())
            throw Failure(where + ": " + std::to_string(fields.size()) + " fields, expected " +
                          std::to_string(sweep.names.size()));
        for (size_t i = 0; i < fields.size(); ++i)
            sweep.columns[i].push_back(measure::parse_number(fields[i], where));
    }
    if (in.bad())
        throw Failure(source + ": read failed");
    const auto& scale = sweep.scale();
    if (scale.size() < 2)
        throw Failure(source + ": " + std::to_string(scale.size()) + " data rows, at least 2 needed");
    for (size_t i = 1; i < scale.size(); ++i)
        if (!(scale[i] > scale[i - 1]))
            throw Failure(source + " data row " + std::to_string(i + 1) + ": " + sweep.names.front() + " " +
                          show(scale[i]) + " does not rise");
    return sweep;
}

Sweep read_sweep(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Failure("cannot open sweep file " + path);
    return parse_sweep(in, path);
}

std::vector<int> decisions_at(const std::vector<double>& time, const std::vector<double>& clock,
                              const std::vector<double>& qn, double vdd, double from, const std::vector<long>& edges,
                              double delay)
{
    if (edges.empty())
        throw Failure("no clock edges to read decisions at");
    for (size_t k = 0; k < edges.size(); ++k)
        if (edges[k] < 0 || (k > 0 && edges[k] <= edges[k - 1]))
            throw Failure("edge numbers must rise from 0, got " + std::to_string(edges[k]));
    long needed = edges.back() + 1;
    std::vector<double> all;
    for (size_t i = 1; i < time.size() && static_cast<long>(all.size()) < needed; ++i) {
        double a = clock[i - 1] - 0.5 * vdd, b = clock[i] - 0.5 * vdd;
        if (a < 0 && b >= 0) {
            double at = time[i - 1] + (time[i] - time[i - 1]) * a / (a - b);
            if (at >= from)
                all.push_back(at);
        }
    }
    if (static_cast<long>(all.size()) < needed)
        throw Failure("found " + std::to_string(all.size()) + " rising clock edges after " + show(from) +
                      " s, expected " + std::to_string(needed));

    std::vector<int> out;
    for (long k : edges) {
        double at = all[k] + delay;
        if (at > time.back())
            throw Failure("decision read at " + show(at) + " s lies past the end of the waveform");
        double level = interpolate(time, qn, at);
        if (level > 0.1 * vdd && level < 0.9 * vdd)
            throw Failure("flop output at " + show(at) + " s is " + show(level) + " V, not a logic level");
        out.push_back(level < 0.5 * vdd ? 1 : 0);
    }
    return out;
}

std::vector<int> decisions(const std::vector<double>& time, const std::vector<double>& clock,
                           const std::vector<double>& qn, double vdd, double from, long count, double delay)
{
    if (count < 1)
        throw Failure("decision count " + std::to_string(count) + " is not positive");
    std::vector<long> edges;
    for (long k = 0; k < count; ++k)
        edges.push_back(k);
    return decisions_at(time, clock, qn, vdd, from, edges, delay);
}

Bracket threshold(const std::vector<double>& levels, const std::vector<int>& decided)
{
    if (levels.size() != decided.size())
        throw Failure(std::to_string(levels.size()) + " levels against " + std::to_string(decided.size()) +
                      " decisions");
    if (levels.size() < 2)
        throw Failure("a staircase needs at least two levels");
    for (size_t i = 1; i < levels.size(); ++i)
        if (!(levels[i] > levels[i - 1]))
            throw Failure("staircase level " + show(levels[i]) + " V does not rise");
    size_t first_one = std::find(decided.begin(), decided.end(), 1) - decided.begin();
    if (first_one == 0)
        throw Failure("threshold below the lowest level " + show(levels.front()) + " V");
    if (first_one == decided.size())
        throw Failure("threshold above the highest level " + show(levels.back()) + " V");
    for (size_t i = first_one; i < decided.size(); ++i)
        if (decided[i] != 1)
            throw Failure("decisions do not change once: 0 at " + show(levels[i]) + " V above a 1 at " +
                          show(levels[first_one]) + " V");
    return {levels[first_one - 1], levels[first_one]};
}

double resolution(const std::vector<double>& levels, const std::vector<int>& decided, double threshold)
{
    if (levels.size() != decided.size() || levels.empty())
        throw Failure(std::to_string(levels.size()) + " levels against " + std::to_string(decided.size()) +
                      " decisions");
    std::vector<std::pair<double, bool>> cases;
    for (size_t i = 0; i < levels.size(); ++i) {
        double distance = std::fabs(levels[i] - threshold);
        if (distance == 0)
            throw Failure("level " + show(levels[i]) + " V lies on the threshold");
        cases.push_back({distance, decided[i] == (levels[i] > threshold ? 1 : 0)});
    }

    // walk down from the largest distance; equal distances pass or fail together
    std::sort(cases.begin(), cases.end(), [](const auto& a, const auto& b) { return a.first > b.first; });
    double smallest = 0;
    for (size_t i = 0; i < cases.size();) {
        size_t end = i;
        bool right = true;
        for (; end < cases.size() && cases[end].first == cases[i].first; ++end)
            right = right && cases[end].second;
        if (!right)
            break;
        smallest = cases[i].first;
        i = end;
    }
    if (smallest == 0)
        throw Failure("wrong decision at the largest input, " + show(cases.front().first) + " V from the threshold");
    return smallest;
}

Null null_code(const std::vector<double>& codes, const std::vector<double>& node, const std::vector<double>& tap)
{
    if (codes.size() != node.size() || codes.size() != tap.size() || codes.size() < 2)
        throw Failure("null needs equal columns of at least two codes");
    for (size_t i = 1; i < codes.size(); ++i)
        if (codes[i] != codes[i - 1] + 1)
            throw Failure("codes must run in steps of one, " + show(codes[i - 1]) + " then " + show(codes[i]));
    double first = node.front() - tap.front(), last = node.back() - tap.back();
    if (!(last != first))
        throw Failure("node less tap is " + show(first) + " V at both ends of the codes");
    bool rising = last > first;

    Null null;
    bool found = false;
    for (size_t i = 1; i < codes.size(); ++i) {
        if ((node[i] - node[i - 1] > 0) != rising)
            ++null.backward_steps;
        double a = node[i - 1] - tap[i - 1], b = node[i] - tap[i];
        if ((a < 0) != (b < 0)) {
            ++null.crossings;
            if (!found) {
                null.code = codes[i - 1] + a / (a - b);
                found = true;
            }
        }
    }
    if (!found)
        throw Failure("null outside codes " + show(codes.front()) + " to " + show(codes.back()) +
                      " (node less tap " + show(first) + " V to " + show(last) + " V)");
    null.nearest = static_cast<long>(std::floor(null.code + 0.5));
    return null;
}

Impedance impedance(Side side, const std::vector<double>& node, const std::vector<double>& current, double vs)
{
    if (node.size() != 3 || current.size() != 3)
        throw Failure("impedance needs three node voltages, got " + std::to_string(node.size()));
    if (!(node[0] < node[1] && node[1] < node[2]))
        throw Failure("node voltages " + show(node[0]) + ", " + show(node[1]) + ", " + show(node[2]) +
                      " V do not rise");
    const char* name = side == Side::pullup ? "pull-up" : "pull-down";
    for (double value : current)
        if (!(value > 0))
            throw Failure(std::string(name) + " current " + show(value) + " A is not positive");
    Impedance z;
    double slope = (current[2] - current[0]) / (node[2] - node[0]);
    z.slope_ohm = side == Side::pullup ? -1 / slope : 1 / slope;
    if (!(z.slope_ohm > 0) || !std::isfinite(z.slope_ohm))
        throw Failure(std::string(name) + " current does not " + (side == Side::pullup ? "fall" : "rise") +
                      " with the node voltage");
    double across = side == Side::pullup ? vs - node[1] : node[1];
    if (!(across > 0))
        throw Failure(std::string(name) + " has " + show(across) + " V across it");
    z.ratio_ohm = across / current[1];
    z.offset_v = across - current[1] * z.slope_ohm;
    return z;
}

Impedance sweep_impedance(Side side, const std::vector<double>& v, const std::vector<double>& current, double at,
                          double span, double vs)
{
    if (!(span > 0))
        throw Failure("span must be positive");
    std::vector<double> node = {at - span, at, at + span}, sampled;
    for (double x : node)
        sampled.push_back(interpolate(v, current, x));
    return impedance(side, node, sampled, vs);
}

double tracking_pct(const Impedance& replica, const Impedance& driver)
{
    double slope = 100 * (replica.slope_ohm / driver.slope_ohm - 1);
    double ratio = 100 * (replica.ratio_ohm / driver.ratio_ohm - 1);
    return std::fabs(slope) >= std::fabs(ratio) ? slope : ratio;
}

double settle_time(const std::vector<double>& time, const std::vector<double>& value, double from, double to,
                   double tolerance)
{
    if (!(to > from))
        throw Failure("settling window " + show(from) + " to " + show(to) + " s is empty");
    if (!(tolerance > 0))
        throw Failure("settling tolerance must be positive");
    double final = interpolate(time, value, to);
    double last_out = from;
    for (size_t i = 0; i < time.size() && time[i] <= to; ++i)
        if (time[i] >= from && std::fabs(value[i] - final) > tolerance)
            last_out = time[i];
    return last_out - from;
}

double group_current(const Sweep& sweep, const std::string& prefix, long code, bool half, double v)
{
    if (code < 0 || code > 255)
        throw Failure("code " + std::to_string(code) + " outside 0 to 255");
    const auto& scale = sweep.scale();
    double sum = interpolate(scale, sweep.column(prefix + "_base"), v);
    for (int bit = 0; bit < 8; ++bit)
        if ((code >> bit) & 1)
            sum += interpolate(scale, sweep.column(prefix + "_b" + std::to_string(bit)), v);
    if (half)
        sum += interpolate(scale, sweep.column(prefix + "_half"), v);
    return sum;
}

// bisection on a difference that falls as the node voltage rises
static double balance(const std::function<double(double)>& excess, double low, double high)
{
    if (!(excess(low) > 0 && excess(high) < 0))
        throw Failure("no balance between " + show(low) + " and " + show(high) + " V");
    for (int i = 0; i < 60; ++i) {
        double mid = 0.5 * (low + high);
        (excess(mid) > 0 ? low : high) = mid;
    }
    return 0.5 * (low + high);
}

double pullup_node(const Sweep& up, const std::string& up_group, long pull_code, double ohms)
{
    if (!(ohms > 0))
        throw Failure("load resistance " + show(ohms) + " ohm is not positive");
    const auto& v = up.scale();
    return balance([&](double x) { return group_current(up, up_group, pull_code, false, x) - x / ohms; },
                   v.front(), v.back());
}

double stack_node(const Sweep& up, const std::string& up_group, long pull_code, const Sweep& down,
                  const std::string& down_group, long push_code)
{
    double low = std::max(up.scale().front(), down.scale().front());
    double high = std::min(up.scale().back(), down.scale().back());
    return balance([&](double x) {
        return group_current(up, up_group, pull_code, false, x) - group_current(down, down_group, push_code, false, x);
    }, low, high);
}

double largest_magnitude(const std::vector<double>& values)
{
    if (values.empty())
        throw Failure("no values to pick the largest from");
    double largest = 0;
    for (double value : values)
        largest = std::max(largest, std::fabs(value));
    return largest;
}

static std::vector<double> parse_list(const std::string& text, const std::string& what)
{
    std::vector<double> out;
    std::string item;
    std::istringstream items(text);
    while (std::getline(items, item, ','))
        out.push_back(measure::parse_number(item, what));
    if (out.empty())
        throw Failure(what + " is empty");
    return out;
}

static std::vector<long> parse_codes(const std::string& text)
{
    std::vector<long> out;
    for (double value : parse_list(text, "--codes")) {
        if (value != std::floor(value) || value < 0 || value > 255)
            throw Failure("--codes: " + show(value) + " is not a code from 0 to 255");
        out.push_back(static_cast<long>(value));
    }
    return out;
}

static Side parse_side(const std::string& text)
{
    if (text == "pullup")
        return Side::pullup;
    if (text == "pulldown")
        return Side::pulldown;
    throw Failure("--side must be pullup or pulldown, not '" + text + "'");
}

static std::vector<int> flop_decisions(const measure::Options& options, const measure::Wave& wave, long count)
{
    auto decided = decisions(wave.time(), wave.column(options.get("clock")), wave.column(options.get("qn")),
                             options.number("vdd"), options.number("from"), count, options.number("delay"));
    if (options.get("invert", "0") == "1")
        for (int& d : decided)
            d = 1 - d;
    return decided;
}

static const std::set<std::string> decision_options = {"wave", "clock", "qn", "vdd", "from", "delay", "levels",
                                                       "invert"};

static int run_stair(const std::vector<std::string>& args, std::ostream& out)
{
    measure::Options options(args, decision_options);
    auto levels = parse_list(options.get("levels"), "--levels");
    auto wave = measure::read_wave(options.get("wave"));
    auto bracket = threshold(levels, flop_decisions(options, wave, static_cast<long>(levels.size())));
    print_figure(out, "below", bracket.below);
    print_figure(out, "above", bracket.above);
    return 0;
}

static int run_resolve(const std::vector<std::string>& args, std::ostream& out)
{
    auto known = decision_options;
    known.insert("threshold");
    measure::Options options(args, known);
    auto levels = parse_list(options.get("levels"), "--levels");
    auto wave = measure::read_wave(options.get("wave"));
    auto decided = flop_decisions(options, wave, static_cast<long>(levels.size()));
    double at = options.number("threshold");
    long wrong = 0;
    for (size_t i = 0; i < levels.size(); ++i)
        wrong += decided[i] != (levels[i] > at ? 1 : 0);
    print_figure(out, "resolution", resolution(levels, decided, at));
    print_figure(out, "wrong", wrong);
    return 0;
}

// decisions against the expected ones, each at the edge that ends its window of clock cycles; edge 0
// is the first at or after from
static int run_verdicts(const std::vector<std::string>& args, std::ostream& out)
{
    measure::Options options(args, {"wave", "clock", "qn", "vdd", "from", "delay", "windows", "expect", "names"});
    auto expected = parse_list(options.get("expect"), "--expect");
    std::vector<std::string> names;
    std::string name;
    std::istringstream items(options.get("names"));
    while (std::getline(items, name, ','))
        names.push_back(name);
    if (names.size() != expected.size())
        throw Failure(std::to_string(names.size()) + " names against " + std::to_string(expected.size()) +
                      " expected decisions");
    auto windows = parse_list(options.get("windows"), "--windows");
    if (windows.size() != expected.size())
        throw Failure(std::to_string(windows.size()) + " windows against " + std::to_string(expected.size()) +
                      " expected decisions");
    std::vector<long> edges;
    long edge = 0;
    for (double cycles : windows) {
        if (cycles != std::floor(cycles) || cycles < 1)
            throw Failure("--windows: " + show(cycles) + " is not a whole number of cycles");
        edge += static_cast<long>(cycles);
        edges.push_back(edge);
    }
    auto wave = measure::read_wave(options.get("wave"));
    auto decided = decisions_at(wave.time(), wave.column(options.get("clock")), wave.column(options.get("qn")),
                                options.number("vdd"), options.number("from"), edges, options.number("delay"));
    long wrong = 0;
    for (size_t k = 0; k < expected.size(); ++k) {
        if (expected[k] != 0 && expected[k] != 1)
            throw Failure("--expect holds " + show(expected[k]) + ", not 0 or 1");
        print_figure(out, "decision_" + names[k], static_cast<long>(decided[k]));
        wrong += decided[k] != static_cast<int>(expected[k]);
    }
    print_figure(out, "wrong", wrong);
    return 0;
}

// a node's voltage in a transient against its value in a code table, at given times and codes
static int run_agree(const std::vector<std::string>& args, std::ostream& out)
{
    measure::Options options(args, {"wave", "column", "times", "sweep", "codes"});
    auto wave = measure::read_wave(options.get("wave"));
    auto sweep = read_sweep(options.get("sweep"));
    auto times = parse_list(options.get("times"), "--times");
    auto codes = parse_codes(options.get("codes"));
    if (times.size() != codes.size())
        throw Failure(std::to_string(times.size()) + " times against " + std::to_string(codes.size()) + " codes");
    std::vector<double> errors;
    for (size_t k = 0; k < times.size(); ++k) {
        double simulated = interpolate(wave.time(), wave.column(options.get("column")), times[k]);
        double table = interpolate(sweep.scale(), sweep.column("node"), static_cast<double>(codes[k]));
        errors.push_back(simulated - table);
    }
    print_figure(out, "worst_error", largest_magnitude(errors));
    return 0;
}

// plus less minus at given times, one figure a name
static int run_difference(const std::vector<std::string>& args, std::ostream& out)
{
    measure::Options options(args, {"wave", "plus", "minus", "times", "names", "scale"});
    auto wave = measure::read_wave(options.get("wave"));
    auto times = parse_list(options.get("times"), "--times");
    std::vector<std::string> names;
    std::string name;
    std::istringstream items(options.get("names"));
    while (std::getline(items, name, ','))
        names.push_back(name);
    if (names.size() != times.size())
        throw Failure(std::to_string(names.size()) + " names against " + std::to_string(times.size()) + " times");
    double scale = options.number("scale", 1);
    for (size_t k = 0; k < times.size(); ++k) {
        double plus = interpolate(wave.time(), wave.column(options.get("plus")), times[k]);
        double minus = interpolate(wave.time(), wave.column(options.get("minus")), times[k]);
        print_figure(out, names[k], scale * (plus - minus));
    }
    return 0;
}

static int run_null(const std::vector<std::string>& args, std::ostream& out)
{
    measure::Options options(args, {"sweep", "node", "tap"});
    auto sweep = read_sweep(options.get("sweep"));
    const auto& tap = sweep.column(options.get("tap"));
    auto null = null_code(sweep.scale(), sweep.column(options.get("node")), tap);
    print_figure(out, "null_code", null.code);
    print_figure(out, "code", null.nearest);
    print_figure(out, "tap", interpolate(sweep.scale(), tap, null.code));
    print_figure(out, "crossings", null.crossings);
    print_figure(out, "backward_steps", null.backward_steps);
    return 0;
}

static int run_zout(const std::vector<std::string>& args, std::ostream& out)
{
    measure::Options options(args, {"sweep", "group", "side", "code", "at", "span", "vs"});
    auto sweep = read_sweep(options.get("sweep"));
    long code = options.count("code");
    const auto& v = sweep.scale();
    std::vector<double> current;
    for (double x : v)
        current.push_back(group_current(sweep, options.get("group"), code, false, x));
    auto z = sweep_impedance(parse_side(options.get("side")), v, current, options.number("at"),
                             options.number("span"), options.number("vs"));
    print_figure(out, "slope_ohm", z.slope_ohm);
    print_figure(out, "ratio_ohm", z.ratio_ohm);
    print_figure(out, "offset_v", z.offset_v);
    return 0;
}

// driver: pad voltages and leg currents at three forced levels for each code, sampled at
// start + k period + offsets; replica: the same codes from the leg tables at the driver's pad voltages
static int run_track(const std::vector<std::string>& args, std::ostream& out)
{
    measure::Options options(args, {"sweep-up", "sweep-down", "wave", "codes", "start", "period", "offsets", "vs",
                                     "up", "down", "pad-up", "current-up", "pad-down", "current-down"});
    auto sweep_up = read_sweep(options.get("sweep-up"));
    auto sweep_down = read_sweep(options.get("sweep-down"));
    auto wave = measure::read_wave(options.get("wave"));
    auto codes = parse_codes(options.get("codes"));
    auto offsets = parse_list(options.get("offsets"), "--offsets");
    if (offsets.size() != 3)
        throw Failure("--offsets needs three sample times a code");
    double start = options.number("start"), period = options.number("period"), vs = options.number("vs");

    struct SideCase {
        Side side;
        const Sweep* sweep;
        std::string group, pad, current, name;
    };
    std::vector<SideCase> sides = {
        {Side::pullup, &sweep_up, options.get("up"), options.get("pad-up"), options.get("current-up"), "pu"},
        {Side::pulldown, &sweep_down, options.get("down"), options.get("pad-down"), options.get("current-down"),
         "pd"}};

    double worst = 0;
    for (size_t k = 0; k < codes.size(); ++k)
        for (const auto& s : sides) {
            std::vector<double> pad, driven, replica;
            for (double offset : offsets) {
                double at = start + static_cast<double>(k) * period + offset;
                double v = interpolate(wave.time(), wave.column(s.pad), at);
                pad.push_back(v);
                driven.push_back(interpolate(wave.time(), wave.column(s.current), at));
                replica.push_back(group_current(*s.sweep, s.group, codes[k], false, v));
            }
            auto zd = impedance(s.side, pad, driven, vs);
            auto zr = impedance(s.side, pad, replica, vs);
            double error = tracking_pct(zr, zd);
            std::string tag = s.name + "_c" + std::to_string(codes[k]);
            print_figure(out, "driver_" + tag + "_ohm", zd.slope_ohm);
            print_figure(out, "replica_" + tag + "_ohm", zr.slope_ohm);
            print_figure(out, "driver_" + tag + "_vi_ohm", zd.ratio_ohm);
            print_figure(out, "replica_" + tag + "_vi_ohm", zr.ratio_ohm);
            print_figure(out, "track_" + tag + "_pct", error);
            if (std::fabs(error) > std::fabs(worst))
                worst = error;
        }
    print_figure(out, "replica_track_pct", std::fabs(worst));
    return 0;
}

static int run_range(const std::vector<std::string>& args, std::ostream& out)
{
    measure::Options options(args, {"sweep", "group", "tap"});
    auto sweep = read_sweep(options.get("sweep"));
    double tap = options.number("tap");
    double weakest = group_current(sweep, options.get("group"), 0, false, tap);
    double strongest = group_current(sweep, options.get("group"), 255, false, tap);
    if (!(weakest > 0 && strongest > weakest))
        throw Failure("pull-up currents at the tap do not rise with the code (" + show(weakest) + " A at code 0, " +
                      show(strongest) + " A at code 255)");
    print_figure(out, "rext_min_ohm", tap / strongest);
    print_figure(out, "rext_max_ohm", tap / weakest);
    return 0;
}

// node voltage at every code, written as a sweep: code, node, tap, vs
static int run_solve(const std::vector<std::string>& args)
{
    measure::Options options(args, {"sweep", "group", "ohms", "down-sweep", "down-group", "code", "out"});
    auto up = read_sweep(options.get("sweep"));
    std::string group = options.get("group");
    const auto& taps = up.column("tap");
    const auto& supply = up.column("vs");
    bool stacked = options.has("down-group");
    Sweep down;
    long fixed = 0;
    if (stacked) {
        down = read_sweep(options.get("down-sweep"));
        fixed = options.count("code");
        if (fixed < 0 || fixed > 255)
            throw Failure("--code " + std::to_string(fixed) + " outside 0 to 255");
    }
    double ohms = stacked ? 0 : options.number("ohms");

    std::ostringstream text;
    text << "code node tap vs\n";
    char row[128];
    for (long code = 0; code <= 255; ++code) {
        double node = stacked ? stack_node(up, group, fixed, down, options.get("down-group"), code)
                              : pullup_node(up, group, code, ohms);
        std::snprintf(row, sizeof row, "%ld %.9g %.9g %.9g\n", code, node, interpolate(up.scale(), taps, node),
                      interpolate(up.scale(), supply, node));
        text << row;
    }
    std::ofstream file(options.get("out"));
    if (!(file << text.str()))
        throw Failure("cannot write " + options.get("out"));
    return 0;
}

static int run_settle(const std::vector<std::string>& args, std::ostream& out)
{
    measure::Options options(args, {"wave", "column", "from", "to", "tolerance"});
    auto wave = measure::read_wave(options.get("wave"));
    double t = settle_time(wave.time(), wave.column(options.get("column")), options.number("from"),
                           options.number("to"), options.number("tolerance"));
    print_figure(out, "settle", t);
    return 0;
}

// supply energy a decision, and the slowest decision: from the falling clock to either output at half vdd
static int run_cycle(const std::vector<std::string>& args, std::ostream& out)
{
    measure::Options options(args, {"wave", "supply", "volts", "clock", "o1", "o2", "vdd", "from", "count"});
    auto wave = measure::read_wave(options.get("wave"));
    double from = options.number("from"), vdd = options.number("vdd");
    long count = options.count("count");
    const auto& time = wave.time();
    const auto& clock = wave.column(options.get("clock"));
    const auto& o1 = wave.column(options.get("o1"));
    const auto& o2 = wave.column(options.get("o2"));

    std::vector<double> falls;
    for (size_t i = 1; i < time.size(); ++i) {
        double a = clock[i - 1] - 0.5 * vdd, b = clock[i] - 0.5 * vdd;
        if (a >= 0 && b < 0) {
            double at = time[i - 1] + (time[i] - time[i - 1]) * a / (a - b);
            if (at >= from)
                falls.push_back(at);
        }
    }
    if (static_cast<long>(falls.size()) < count + 1)
        throw Failure("found " + std::to_string(falls.size()) + " falling clock edges after " + show(from) +
                      " s, expected " + std::to_string(count + 1));

    double slowest = 0;
    for (long k = 0; k < count; ++k) {
        double edge = falls[k], end = falls[k + 1];
        double decided = -1;
        for (size_t i = 1; i < time.size() && time[i] < end; ++i) {
            if (time[i] <= edge)
                continue;
            if (std::max(o1[i], o2[i]) >= 0.5 * vdd) {
                double a = std::max(o1[i - 1], o2[i - 1]) - 0.5 * vdd, b = std::max(o1[i], o2[i]) - 0.5 * vdd;
                decided = a < 0 ? time[i - 1] + (time[i] - time[i - 1]) * a / (a - b) : time[i];
                break;
            }
        }
        if (decided < 0)
            throw Failure("no decision after the falling clock edge at " + show(edge) + " s");
        slowest = std::max(slowest, decided - edge);
    }
    double charge = measure::integrate(time, wave.column(options.get("supply")), falls.front(), falls[count]);
    print_figure(out, "energy_per_decision", std::fabs(charge) * options.number("volts") / static_cast<double>(count));
    print_figure(out, "slowest_decision", slowest);
    return 0;
}

// offsets of each case in both swap states: NAME,UNSWAPPED,SWAPPED in volts; the residual is what the
// two passes leave, their mean
static int run_offsets(const std::vector<std::string>& args, std::ostream& out)
{
    measure::Options options(args, {"case", "prefix"}, {"case"});
    std::string prefix = options.get("prefix");
    std::vector<double> offsets, residuals;
    for (const auto& spec : options.all("case")) {
        std::vector<std::string> fields;
        std::string field;
        std::istringstream items(spec);
        while (std::getline(items, field, ','))
            fields.push_back(field);
        if (fields.size() != 3 || fields[0].empty())
            throw Failure("--case '" + spec + "' is not NAME,UNSWAPPED,SWAPPED");
        double plain = measure::parse_number(fields[1], "--case " + fields[0]);
        double swapped = measure::parse_number(fields[2], "--case " + fields[0]);
        print_figure(out, prefix + "_offset_" + fields[0] + "_mv", 1e3 * plain);
        print_figure(out, prefix + "_offset_" + fields[0] + "_swap_mv", 1e3 * swapped);
        print_figure(out, prefix + "_residual_" + fields[0] + "_mv", 1e3 * 0.5 * (plain + swapped));
        offsets.push_back(plain);
        residuals.push_back(0.5 * (plain + swapped));
    }
    if (offsets.empty())
        throw Failure("no --case given");
    print_figure(out, prefix + "_offset_worst_mv", 1e3 * largest_magnitude(offsets));
    print_figure(out, prefix + "_residual_worst_mv", 1e3 * largest_magnitude(residuals));
    return 0;
}

static int run_worst(const std::vector<std::string>& args, std::ostream& out)
{
    measure::Options options(args, {"name", "scale", "value"}, {"value"});
    std::vector<double> values;
    for (const auto& text : options.all("value"))
        values.push_back(measure::parse_number(text, "--value"));
    print_figure(out, options.get("name"), options.number("scale", 1) * largest_magnitude(values));
    return 0;
}

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    try {
        if (args.empty())
            throw Failure("usage: tx_calmeas stair|resolve|verdicts|agree|difference|null|zout|track|range|solve|settle|cycle|offsets|worst --option value ...");
        std::vector<std::string> rest(args.begin() + 1, args.end());
        const std::string& command = args.front();
        if (command == "stair")
            return run_stair(rest, out);
        if (command == "resolve")
            return run_resolve(rest, out);
        if (command == "verdicts")
            return run_verdicts(rest, out);
        if (command == "agree")
            return run_agree(rest, out);
        if (command == "difference")
            return run_difference(rest, out);
        if (command == "null")
            return run_null(rest, out);
        if (command == "zout")
            return run_zout(rest, out);
        if (command == "track")
            return run_track(rest, out);
        if (command == "range")
            return run_range(rest, out);
        if (command == "solve")
            return run_solve(rest);
        if (command == "settle")
            return run_settle(rest, out);
        if (command == "offsets")
            return run_offsets(rest, out);
        if (command == "worst")
            return run_worst(rest, out);
        if (command == "cycle")
            return run_cycle(rest, out);
        throw Failure("unknown command '" + command + "'");
    } catch (const std::exception& failure) {
        err << "tx_calmeas: " << failure.what() << "\n";
        return 1;
    }
}

}

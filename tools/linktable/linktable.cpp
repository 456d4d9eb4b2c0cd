#include "linktable.hpp"

#include "cli.hpp"
#include "drvcheck.hpp"
#include "tables.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>

namespace linktable {

using measure::show;

namespace {

const std::vector<std::string> trim_legs = {"b0", "b1", "b2", "b3", "b4", "b5", "b6", "b7"};

std::vector<std::string> split(const std::string& text, char separator)
{
    std::vector<std::string> parts;
    std::string part;
    std::istringstream in(text);
    while (std::getline(in, part, separator))
        parts.push_back(part);
    return parts;
}

// every leg of a group in the column order of the model's tables: base, bit 0 to 7, half
std::vector<std::string> group(const std::string& prefix, bool half)
{
    std::vector<std::string> names{prefix + "_base"};
    for (const auto& leg : trim_legs)
        names.push_back(prefix + "_" + leg);
    if (half)
        names.push_back(prefix + "_half");
    return names;
}

void same_scale(const std::vector<double>& a, const std::vector<double>& b, const std::string& what)
{
    if (a.size() != b.size())
        throw Failure(what + ": " + std::to_string(a.size()) + " and " + std::to_string(b.size()) + " points");
    for (size_t i = 0; i < a.size(); ++i)
        if (std::abs(a[i] - b[i]) > 1e-9)
            throw Failure(what + ": point " + std::to_string(i + 1) + " at " + show(a[i]) + " and " + show(b[i]) + " V");
}

// a value that must hold still over a sweep, such as vs or the divider tap
double steady(const calmeas::Sweep& sweep, const std::string& name, double tolerance)
{
    const auto& values = sweep.column(name);
    auto [low, high] = std::minmax_element(values.begin(), values.end());
    if (*high - *low > tolerance)
        throw Failure(sweep.source + ": " + name + " moves from " + show(*low) + " to " + show(*high) +
                      " over the sweep");
    double sum = 0;
    for (double v : values)
        sum += v;
    return sum / double(values.size());
}

double lagrange(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    double total = 0;
    for (size_t i = 0; i < x.size(); ++i) {
        double term = y[i];
        for (size_t j = 0; j < x.size(); ++j)
            if (j != i)
                term *= (at - x[j]) / (x[i] - x[j]);
        total += term;
    }
    return total;
}

}  // namespace

Rows replica_rows(const calmeas::Sweep& zq, const calmeas::Sweep& ri)
{
    same_scale(zq.scale(), ri.scale(), "replica sweeps " + zq.source + " and " + ri.source);
    std::vector<const std::vector<double>*> columns;
    for (const auto& name : group("up1", true))
        columns.push_back(&zq.column(name));
    for (const auto& name : group("up2", false))
        columns.push_back(&ri.column(name));
    for (const auto& name : group("dn", true))
        columns.push_back(&ri.column(name));

    // pull-ups carry current out of vs at node 0, the pull-down into vss at the top of the sweep
    const size_t top = zq.scale().size() - 1;
    if (!(zq.column("up1_base")[0] > 0) || !(ri.column("up2_base")[0] > 0))
        throw Failure(zq.source + ": a pull-up base leg carries no current out of vs at node 0 (sign?)");
    if (!(ri.column("dn_base")[top] > 0))
        throw Failure(ri.source + ": the pull-down base leg carries no current into vss at the top (sign?)");

    Rows rows;
    for (size_t i = 0; i < zq.scale().size(); ++i) {
        std::vector<double> row{zq.scale()[i]};
        for (const auto* column : columns)
            row.push_back((*column)[i]);
        rows.push_back(row);
    }
    return rows;
}

double divider_tap(const calmeas::Sweep& zq)
{
    return steady(zq, "tap", 1e-4);
}

Rows comparator_rows(const std::vector<Staircase>& runs)
{
    // decisions of each state by level, a level decided more than once taking its share of ones
    std::map<double, std::pair<double, int>> decided[2];
    std::vector<double> levels;
    for (const auto& run : runs) {
        if (run.levels.size() != run.decisions.size())
            throw Failure("a staircase has " + std::to_string(run.levels.size()) + " levels and " +
                          std::to_string(run.decisions.size()) + " decisions");
        for (size_t k = 0; k < run.levels.size(); ++k) {
            auto& entry = decided[run.swapped][run.levels[k]];
            entry.first += run.decisions[k];
            entry.second += 1;
            levels.push_back(run.levels[k]);
        }
    }
    std::sort(levels.begin(), levels.end());
    levels.erase(std::unique(levels.begin(), levels.end(), [](double a, double b) { return b - a < 1e-9; }),
                 levels.end());

    std::vector<double> x[2], p[2];
    for (int state = 0; state < 2; ++state) {
        bool zero = false, one = false;
        for (const auto& [level, entry] : decided[state]) {
            x[state].push_back(level);
            p[state].push_back(entry.first / entry.second);
            zero = zero || p[state].back() < 1;
            one = one || p[state].back() > 0;
        }
        if (!zero || !one)
            throw Failure(std::string("the ") + (state ? "swapped" : "direct") +
                          " decisions hold no threshold: every level gave the same cmp_out");
    }

    Rows rows;
    for (double level : levels) {
        std::vector<double> row{level};
        for (int state = 0; state < 2; ++state) {
            const auto& xs = x[state];
            auto upper = std::lower_bound(xs.begin(), xs.end(), level - 1e-9);
            size_t i = upper - xs.begin();
            if (i < xs.size() && std::abs(xs[i] - level) <= 1e-9)
                row.push_back(p[state][i]);
            else if (i == 0)
                row.push_back(p[state].front());
            else if (i == xs.size())
                row.push_back(p[state].back());
            else
                row.push_back(p[state][i - 1] +
                              (level - xs[i - 1]) / (xs[i] - xs[i - 1]) * (p[state][i] - p[state][i - 1]));
        }
        rows.push_back(row);
    }
    return rows;
}

Rows driver_iv_rows(const calmeas::Sweep& sweep, int units)
{
    if (units < 1)
        throw Failure("unit count must be positive");
    std::vector<const std::vector<double>*> columns;
    for (const auto& name : group("pu", false))
        columns.push_back(&sweep.column(name));
    for (const auto& name : group("pd", false))
        columns.push_back(&sweep.column(name));
    const size_t top = sweep.scale().size() - 1;
    if (!(sweep.column("pu_base")[0] > 0))
        throw Failure(sweep.source + ": the pull-up base legs carry no current out of vs at pad 0 (sign?)");
    if (!(sweep.column("pd_base")[top] > 0))
        throw Failure(sweep.source + ": the pull-down base legs carry no current into vss at the top (sign?)");

    Rows rows;
    for (size_t i = 0; i < sweep.scale().size(); ++i) {
        std::vector<double> row{sweep.scale()[i]};
        for (const auto* column : columns)
            row.push_back((*column)[i] / units);
        rows.push_back(row);
    }
    return rows;
}

double crossing(const std::vector<double>& time, const std::vector<double>& value, double level, double from,
                bool rising)
{
    for (size_t i = 1; i < time.size(); ++i) {
        if (time[i] < from)
            continue;
        double a = value[i - 1] - level, b = value[i] - level;
        bool crosses = rising ? (a < 0 && b >= 0) : (a > 0 && b <= 0);
        if (crosses && time[i - 1] >= from)
            return time[i - 1] + (time[i] - time[i - 1]) * a / (a - b);
    }
    throw Failure(std::string("no ") + (rising ? "rising" : "falling") + " crossing of " + show(level) +
                  " after " + show(from) + " s");
}

double mean_over(const std::vector<double>& time, const std::vector<double>& value, double from, double to)
{
    if (!(to > from))
        throw Failure("empty averaging window at " + show(from) + " s");
    if (from < time.front() || to > time.back())
        throw Failure("averaging window " + show(from) + " to " + show(to) + " s leaves the waveform");
    double area = 0, last_t = from, last_v = measure::interpolate(time, value, from);
    auto i = std::upper_bound(time.begin(), time.end(), from) - time.begin();
    for (; size_t(i) < time.size() && time[i] < to; ++i) {
        area += 0.5 * (last_v + value[i]) * (time[i] - last_t);
        last_t = time[i];
        last_v = value[i];
    }
    area += 0.5 * (last_v + measure::interpolate(time, value, to)) * (to - last_t);
    return area / (to - from);
}

VsCurrent vs_current_rows(const measure::Wave& wave, const std::string& input, const std::string& pads,
                          const std::string& current, const VsRun& run)
{
    const auto& pattern = run.pattern;
    const long period = long(pattern.size());
    if (period < 3 || pattern.find_first_not_of("01") != std::string::npos || pattern[0] != '0')
        throw Failure("pattern '" + pattern + "' must be 0s and 1s, at least 3 long, starting with 0");
    auto bit = [&](long n) { return pattern[size_t(((n % period) + period) % period)] - '0'; };
    std::vector<int> seen(8, 0);
    for (long n = 0; n < period; ++n)
        ++seen[4 * bit(n - 2) + 2 * bit(n - 1) + bit(n)];
    for (int k = 0; k < 8; ++k)
        if (!seen[k])
            throw Failure("pattern '" + pattern + "' lacks a 3-bit window (cyclic)");
    const auto& codes = run.codes;
    if (codes.size() < 3 || codes.front() != 0 || codes.back() != model::max_post_code)
        throw Failure("the simulated post codes must number 3 or more and run from 0 to 23");
    for (size_t i = 1; i < codes.size(); ++i)
        if (codes[i] <= codes[i - 1])
            throw Failure("the simulated post codes must rise");
    if (run.lead < 2)
        throw Failure("each post code needs a lead of 2 or more bits, so that the bits before a measured one are sent at its code");

    // bit boundaries from the first rising input edge, and the driver's delay to the pads
    const auto& time = wave.time();
    const long first_one = long(pattern.find('1'));
    double edge = crossing(time, wave.column(input), 0.5 * run.vdd, time.front(), true);
    VsCurrent result;
    result.delay = crossing(time, wave.column(pads), 0, edge, true) - edge;
    // the crossing belongs to the first rising bit while it comes before the pattern's next rise,
    // which lets the driver's delay exceed a UI at the higher rates
    long next_rise = first_one + 1;
    while (!(bit(next_rise) == 1 && bit(next_rise - 1) == 0))
        ++next_rise;
    if (result.delay >= double(next_rise - first_one) * run.ui)
        throw Failure("the pads cross " + show(result.delay) + " s after the input, past the pattern's next rising bit");
    const auto& amps = wave.column(current);

    std::vector<std::vector<double>> measured(codes.size(), std::vector<double>(8, 0));
    for (size_t m = 0; m < codes.size(); ++m) {
        std::vector<int> count(8, 0);
        const long last = long(m + 1) * (run.lead + period);
        for (long n = last - period; n < last; ++n) {
            double from = edge + double(n - first_one) * run.ui + result.delay - 0.25 * run.ui;
            int index = 4 * bit(n - 2) + 2 * bit(n - 1) + bit(n);
            measured[m][index] += mean_over(time, amps, from, from + run.ui);
            ++count[index];
        }
        for (int k = 0; k < 8; ++k)
            measured[m][k] /= count[k];
    }

    for (int code = 0; code <= model::max_post_code; ++code) {
        std::vector<double> row{double(code)};
        auto exact = std::find(codes.begin(), codes.end(), code);
        // three neighbouring simulated codes around the code, the third on its nearer side
        long upper = long(std::upper_bound(codes.begin(), codes.end(), code) - codes.begin());
        long first = upper - 2;
        if (upper + 1 < long(codes.size()) && (upper < 2 || codes[upper + 1] - code < code - codes[upper - 2]))
            first = upper - 1;
        first = std::clamp(first, 0L, long(codes.size()) - 3);
        for (int k = 0; k < 8; ++k) {
            if (exact != codes.end()) {
                row.push_back(measured[exact - codes.begin()][k]);
                continue;
            }
            std::vector<double> x, y;
            for (long i = first; i < first + 3; ++i) {
                x.push_back(codes[i]);
                y.push_back(measured[i][k]);
            }
            row.push_back(lagrange(x, y, code));
        }
        result.rows.push_back(row);
    }
    return result;
}

std::string nodesets(const measure::Wave& wave, double at)
{
    std::ostringstream out;
    out.precision(9);
    size_t count = 0;
    for (size_t k = 0; k < wave.names.size(); ++k) {
        const std::string& name = wave.names[k];
        if (name == "time" || name.find('#') != std::string::npos)
            continue;
        if (name.find_first_of("()=") != std::string::npos)
            throw Failure(wave.source + ": column '" + name + "' is not a node name");
        out << ".nodeset v(" << name << ")=" << measure::interpolate(wave.time(), wave.columns[k], at) << "\n";
        ++count;
    }
    if (!count)
        throw Failure(wave.source + ": no node voltages");
    return out.str();
}

std::string checked_heading(const std::string& line, bool codes, bool rate)
{
    if (line.find('\n') != std::string::npos)
        throw Failure("the heading must be one line");
    if (line.empty() || line.back() == ',')
        throw Failure("heading '" + line + "': eight fields, the last the netlist's source (schematic)");
    auto fields = split(line, ',');
    auto value_of = [&](size_t index, const std::string& key, const std::string& unit) {
        std::string field = index < fields.size() ? fields[index] : "";
        if (index > 0) {
            if (field.empty() || field[0] != ' ')
                throw Failure("heading '" + line + "': fields must be separated by a comma and a space");
            field.erase(0, 1);
        }
        if (field.rfind(key + " ", 0) != 0)
            throw Failure("heading '" + line + "': field " + std::to_string(index + 1) + " must be '" + key + " ...'");
        std::string value = field.substr(key.size() + 1);
        if (!unit.empty() && value != "any") {
            if (value.size() <= unit.size() + 1 || value.compare(value.size() - unit.size() - 1, std::string::npos,
                                                                  " " + unit) != 0)
                throw Failure("heading '" + line + "': " + key + " needs its unit " + unit);
            value.erase(value.size() - unit.size() - 1);
        }
        if (value.empty() || value.find(' ') != std::string::npos)
            throw Failure("heading '" + line + "': " + key + " has no single value");
        return value;
    };
    auto number = [&](const std::string& key, const std::string& value) {
        measure::parse_number(value, "heading field " + key);
    };
    value_of(0, "corner", "");
    for (auto [index, key, unit] : {std::tuple<size_t, const char*, const char*>{1, "temp", "C"}, {2, "vdd", "V"},
                                    {3, "vs", "V"}})
        number(key, value_of(index, key, unit));
    for (auto [index, key] : {std::pair<size_t, const char*>{4, "pu_code"}, {5, "pd_code"}}) {
        std::string value = value_of(index, key, "");
        if (!codes && value != "any")
            throw Failure("heading '" + line + "': this table holds for every code, so " + key + " must be any");
        if (codes && (value.find_first_not_of("0123456789") != std::string::npos || std::stol(value) > 255))
            throw Failure("heading '" + line + "': " + key + " must be a code from 0 to 255");
    }
    std::string speed = value_of(6, "rate", "Gb/s");
    if (!rate && speed != "any")
        throw Failure("heading '" + line + "': this table holds at every rate, so the rate must be any");
    if (rate) {
        if (speed == "any")
            throw Failure("heading '" + line + "': this table depends on the rate, which must be given in Gb/s");
        number("rate", speed);
    }
    if (fields.size() != 8 || fields[7].size() < 2 || fields[7][0] != ' ' ||
        fields[7].find_first_not_of("abcdefghijklmnopqrstuvwxyz", 1) != std::string::npos)
        throw Failure("heading '" + line + "': eight fields, the last the netlist's source (schematic)");
    return line;
}

const model::TableShape& slice_shape(const std::string& file)
{
    const size_t many = 1000000;
    static const std::map<std::string, model::TableShape> shapes = {
        {"steps.txt", {{"time_s", "rising_v", "falling_v"}, 3, many, true}},
        {"edges.txt", {{"window", "direction", "earlier", "deviation_s", "count"}, cells, cells, false}},
        {"jitter.txt", {{"residual_rms_s", "residual_pp_s", "fit_edges", "check_edges", "duty_distortion_s"}, 1, 1, false}},
        {"channel_short.txt", {{"time_s", "volts"}, 2, many, true}},
        {"channel_long.txt", {{"time_s", "volts"}, 2, many, true}},
    };
    auto found = shapes.find(file);
    if (found == shapes.end())
        throw Failure("no table shape for " + file);
    return found->second;
}

void write_checked(const std::string& folder, const std::string& file, const std::string& heading,
                   const std::string& description, const model::TableShape& shape, const Rows& rows)
{
    if (description.empty() || description.find('\n') != std::string::npos)
        throw Failure(file + ": the description must be one line");
    const std::string path = folder + "/" + file;
    std::ofstream out(path);
    if (!out)
        throw Failure(path + ": cannot write");
    out << "# " << heading << "\n# " << description << "\n";
    for (size_t i = 0; i < shape.columns.size(); ++i)
        out << (i ? " " : "") << shape.columns[i];
    out << "\n";
    char text[32];
    for (const auto& row : rows) {
        if (row.size() != shape.columns.size())
            throw Failure(path + ": a row of " + std::to_string(row.size()) + " values");
        for (size_t i = 0; i < row.size(); ++i) {
            std::snprintf(text, sizeof text, "%.10g", row[i]);
            out << (i ? " " : "") << text;
        }
        out << "\n";
    }
    out << "# end\n";
    out.close();
    if (!out)
        throw Failure(path + ": write failed");
    model::read_table(path, shape);
}

namespace {

// the heading from --about, which must say whether the table depends on the codes and the rate
std::string heading(const measure::Options& options, bool codes, bool rate)
{
    return checked_heading(options.get("about"), codes, rate);
}

// a description with the bench's --note, such as the mismatch of a calibration case, after it
std::string described(const measure::Options& options, const std::string& what)
{
    std::string note = options.get("note", "");
    if (note.find('\n') != std::string::npos)
        throw Failure("--note must be one line");
    return note.empty() ? what : what + ", " + note;
}

std::vector<int> code_list(const std::string& text)
{
    std::vector<int> codes;
    for (const auto& part : split(text, ','))
        codes.push_back(int(measure::parse_count(part, "--codes")));
    return codes;
}

std::vector<double> level_list(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Failure("cannot open level list " + path);
    std::string text;
    std::getline(in, text);
    std::vector<double> levels;
    for (const auto& part : split(text, ','))
        levels.push_back(measure::parse_number(part, path + " line 1"));
    if (levels.empty())
        throw Failure(path + ": no levels");
    return levels;
}

int replica(const std::vector<std::string>& args, std::ostream& out)
{
    measure::Options options(args, {"zq", "ri", "r-ext", "about", "note", "out"});
    auto zq = calmeas::read_sweep(options.get("zq"));
    auto ri = calmeas::read_sweep(options.get("ri"));
    double vs = steady(zq, "vs", 1e-6);
    double tap = divider_tap(zq);
    double r_ext = options.number("r-ext");
    const std::string line = heading(options, false, false);
    write_checked(options.get("out"), "replica_iv.txt", line,
                  described(options, "replica leg groups against node voltage (PU1 at zq, PU2 and PD at ri), "
                                     "ngspice DC sweep"),
                  model::table_shape("replica_iv.txt"), replica_rows(zq, ri));
    write_checked(options.get("out"), "replica_setup.txt", line,
                  described(options, "divider tap, external resistor (a bench part) and vs"),
                  model::table_shape("replica_setup.txt"), {{tap, r_ext, vs}});
    measure::print_figure(out, "tap_v", tap);
    measure::print_figure(out, "tap_ratio", tap / vs);
    return 0;
}

int comparator(const std::vector<std::string>& args, std::ostream& out)
{
    measure::Options options(args, {"run", "vdd", "from", "delay", "about", "note", "out"}, {"run"});
    const std::string line = heading(options, false, false);
    std::vector<Staircase> runs;
    for (const auto& spec : options.all("run")) {
        auto parts = split(spec, ',');
        if (parts.size() != 3 || (parts[0] != "0" && parts[0] != "1"))
            throw Failure("--run '" + spec + "' is not SWAP,LEVELS,WAVE");
        Staircase run;
        run.swapped = parts[0] == "1";
        run.levels = level_list(parts[1]);
        auto wave = measure::read_wave(parts[2]);
        run.decisions = calmeas::decisions(wave.time(), wave.column("ck"), wave.column("qn"), options.number("vdd"),
                                           options.number("from"), long(run.levels.size()),
                                           options.number("delay"));
        runs.push_back(run);
    }
    if (runs.empty())
        throw Failure("no --run given");
    Rows rows = comparator_rows(runs);
    write_checked(options.get("out"), "comparator.txt", line,
                  described(options, "comparator decisions (cmp_out) against replica node minus tap, ngspice "
                                     "transient staircases"),
                  model::table_shape("comparator.txt"), rows);
    measure::print_figure(out, "comparator_levels", long(rows.size()));
    return 0;
}

int driver_iv(const std::vector<std::string>& args, std::ostream&)
{
    measure::Options options(args, {"sweep", "units", "about", "out"});
    auto sweep = calmeas::read_sweep(options.get("sweep"));
    write_checked(options.get("out"), "driver_iv.txt", heading(options, false, false),
                  "driver leg groups per unit against pad voltage, every trim leg on, every segment summed over "
                  "64 units, ngspice DC sweep",
                  model::table_shape("driver_iv.txt"), driver_iv_rows(sweep, int(options.count("units"))));
    return 0;
}

int driver_cap(const std::vector<std::string>& args, std::ostream& out)
{
    measure::Options options(args, {"ac", "frequency", "pullup", "pulldown", "about", "out"});
    std::ifstream in(options.get("ac"));
    if (!in)
        throw Failure("cannot open ac table " + options.get("ac"));
    auto table = drvcheck::parse_ac(in, options.get("ac"));
    double frequency = options.number("frequency");
    double up = drvcheck::capacitance(table, options.get("pullup"), frequency, 1.0);
    double down = drvcheck::capacitance(table, options.get("pulldown"), frequency, 1.0);
    write_checked(options.get("out"), "driver_cap.txt", heading(options, true, false),
                  "driver's own capacitance on one pad at " + show(frequency * 1e-9) + " GHz, ngspice AC",
                  model::table_shape("driver_cap.txt"), {{up, down}});
    measure::print_figure(out, "cpad_pu_ff", up * 1e15);
    measure::print_figure(out, "cpad_pd_ff", down * 1e15);
    return 0;
}

int vs_current(const std::vector<std::string>& args, std::ostream& out)
{
    measure::Options options(args, {"wave", "input", "pads", "current", "pattern", "codes", "lead", "ui", "vdd",
                                    "about", "out"});
    VsRun run;
    run.pattern = options.get("pattern");
    run.codes = code_list(options.get("codes"));
    run.lead = int(options.count("lead"));
    run.ui = options.number("ui");
    run.vdd = options.number("vdd");
    auto wave = measure::read_wave(options.get("wave"));
    VsCurrent result = vs_current_rows(wave, options.get("input"), options.get("pads"), options.get("current"), run);
    write_checked(options.get("out"), "vs_current.txt", heading(options, true, true),
                  "mean Vs current per bit pattern d(n-2) d(n-1) d(n) and post code, ngspice transient at post "
                  "codes " + options.get("codes") + ", the others quadratic between them",
                  model::table_shape("vs_current.txt"), result.rows);
    measure::print_figure(out, "vs_window_delay_ps", result.delay * 1e12);
    measure::print_figure(out, "vs_current_k0_ma", 1e3 * (result.rows[0][1] + result.rows[0][8]) / 2);
    return 0;
}

int nodeset(const std::vector<std::string>& args, std::ostream&)
{
    measure::Options options(args, {"wave", "at", "out"});
    // "wrdata all" lists the time vector again among the others; the copy is renamed aside
    std::ifstream in(options.get("wave"));
    if (!in)
        throw Failure("cannot open wave file " + options.get("wave"));
    std::string header, names, name;
    std::getline(in, header);
    std::istringstream fields(header);
    bool seen = false;
    while (fields >> name) {
        if (name == "time" && seen)
            name = "#time";
        seen = seen || name == "time";
        names += name + " ";
    }
    std::stringstream text_in;
    text_in << names << "\n" << in.rdbuf();
    auto wave = measure::parse_wave(text_in, options.get("wave"));
    std::string text = nodesets(wave, options.number("at"));
    std::ofstream file(options.get("out"));
    file << text;
    file.close();
    if (!file)
        throw Failure("cannot write " + options.get("out"));
    return 0;
}

int setup(const std::vector<std::string>& args, std::ostream&)
{
    measure::Options options(args, {"vdd", "vs", "cscale", "rscale", "pu", "pd", "about", "out"});
    for (const char* code : {"pu", "pd"})
        if (options.count(code) < 0 || options.count(code) > 255)
            throw Failure(std::string("--") + code + " " + options.get(code) + " lies outside 0 to 255");
    if (!(options.number("vs") > 0 && options.number("vs") < options.number("vdd")))
        throw Failure("supplies must satisfy 0 < vs < vdd");
    const std::string line = heading(options, true, false);
    for (const char* code : {"pu", "pd"})
        if (line.find(std::string(", ") + code + "_code " + std::to_string(options.count(code)) + ",") ==
            std::string::npos)
            throw Failure("--" + std::string(code) + " " + options.get(code) + " is not the heading's " + code +
                          "_code");
    write_checked(options.get("out"), "setup.txt", line, "supplies, passive scales and the trim codes",
                  model::table_shape("setup.txt"),
                  {{options.number("vdd"), options.number("vs"), options.number("cscale"), options.number("rscale"),
                    double(options.count("pu")), double(options.count("pd"))}});
    return 0;
}

int pattern(const std::vector<std::string>& args, std::ostream& out)
{
    measure::Options options(args, {});
    out << slice_pattern() << "\n";
    return 0;
}

// a words file for tx_pwl, whose format needs the tx_words title line
int slice_words_file(const std::vector<std::string>& args, std::ostream&)
{
    measure::Options options(args, {"pattern", "lead", "words", "out"});
    auto words = slice_words(options.get("pattern"), options.count("lead"), options.count("words"));
    std::ofstream file(options.get("out"));
    file << "# tx_words slice pattern " << options.get("pattern") << " from bit " << options.get("lead") << ": "
         << words.size() << " words at 2 GHz, columns cycle dm dp in hex, bit 0 sent first\n";
    char text[32];
    for (size_t w = 0; w < words.size(); ++w) {
        std::snprintf(text, sizeof text, "%zu %02x %02x\n", w, words[w].dm, words[w].dp);
        file << text;
    }
    file.close();
    if (!file)
        throw Failure("cannot write " + options.get("out"));
    return 0;
}

int slice_edges(const std::vector<std::string>& args, std::ostream& out)
{
    measure::Options options(args, {"wave", "pos", "neg", "pattern", "lead", "grid", "ui", "delay-max", "about", "out"});
    const std::string line = heading(options, true, true);
    SliceRun run;
    run.pattern = options.get("pattern");
    run.lead = options.count("lead");
    run.grid = options.number("grid");
    run.ui = options.number("ui");
    run.delay_max = options.number("delay-max");
    auto wave = measure::read_wave(options.get("wave"));
    const auto& pos = wave.column(options.get("pos"));
    const auto& neg = wave.column(options.get("neg"));
    std::vector<double> diff(pos.size());
    for (size_t i = 0; i < diff.size(); ++i)
        diff[i] = pos[i] - neg[i];
    SliceTables tables = slice_tables(wave.time(), diff, run);

    const std::string source = "slice run into the pads and 100 ohm at post code 0, pattern " + run.pattern +
                               " twice, ngspice transient";
    write_checked(options.get("out"), "steps.txt", line,
                  "rising and falling differential pad steps of the whole driver from the ideal grid time, least "
                  "squares over the first period, " + source,
                  slice_shape("steps.txt"), tables.steps);
    write_checked(options.get("out"), "edges.txt", line,
                  "mean deviation of each edge cell from its direction's mean placement over the first period, " +
                      source,
                  slice_shape("edges.txt"), tables.edges);
    write_checked(options.get("out"), "jitter.txt", line,
                  "residual of the second period's edges against the edge table, and the duty distortion, " + source,
                  slice_shape("jitter.txt"), tables.jitter);

    double low = INFINITY, high = -INFINITY;
    for (const auto& row : tables.edges) {
        low = std::min(low, row[3]);
        high = std::max(high, row[3]);
    }
    measure::print_figure(out, "slice_delay_ps", tables.delay * 1e12);
    measure::print_figure(out, "slice_swing_mv", tables.swing * 1e3);
    measure::print_figure(out, "slice_low_mv", tables.low * 1e3);
    measure::print_figure(out, "slice_duty_distortion_ps", tables.duty_distortion * 1e12);
    measure::print_figure(out, "slice_edge_spread_ps", (high - low) * 1e12);
    measure::print_figure(out, "slice_residual_rms_ps", tables.residual_rms * 1e12);
    measure::print_figure(out, "slice_residual_pp_ps", tables.residual_pp * 1e12);
    measure::print_figure(out, "slice_step_fit_rms_mv", tables.fit_rms * 1e3);
    return 0;
}

SliceTableSet slice_set(const std::string& folder)
{
    SliceTableSet set;
    set.steps = model::read_table(folder + "/steps.txt", slice_shape("steps.txt")).rows;
    set.edges = model::read_table(folder + "/edges.txt", slice_shape("edges.txt")).rows;
    set.jitter = model::read_table(folder + "/jitter.txt", slice_shape("jitter.txt")).rows;
    return set;
}

int compare_slice(const std::vector<std::string>& args, std::ostream& out)
{
    measure::Options options(args, {"reference", "trial"});
    SliceDifference difference = slice_difference(slice_set(options.get("reference")), slice_set(options.get("trial")));
    measure::print_figure(out, "steps_max_difference_mv", difference.steps * 1e3);
    measure::print_figure(out, "deviation_max_difference_ps", difference.deviation * 1e12);
    measure::print_figure(out, "swing_difference_mv", difference.swing * 1e3);
    measure::print_figure(out, "duty_distortion_difference_ps", difference.duty * 1e12);
    measure::print_figure(out, "residual_rms_difference_ps", difference.residual * 1e12);
    return 0;
}

int channel(const std::vector<std::string>& args, std::ostream& out)
{
    measure::Options options(args, {"wave", "output", "pads", "launch-until", "pad-step", "step", "stop", "channel",
                                    "about", "out"});
    std::string name = options.get("channel");
    if (name != "short" && name != "long")
        throw Failure("--channel must be short or long");
    auto wave = measure::read_wave(options.get("wave"));
    Rows rows = channel_rows(wave, options.get("output"), options.get("pads"), options.number("pad-step"),
                             options.number("launch-until"), options.number("step"), options.number("stop"));
    write_checked(options.get("out"), "channel_" + name + ".txt", heading(options, true, false),
                  "far-end differential voltage per volt of differential pad step into a matched load, " + name +
                      " channel, ideal source through 50 ohm a side with the near-end pads and the driver's own "
                      "capacitance, ngspice transient",
                  slice_shape("channel_" + name + ".txt"), rows);
    const double final = rows.back()[1];
    size_t half = 0;
    while (half < rows.size() && rows[half][1] < final / 2)
        ++half;
    measure::print_figure(out, "channel_" + name + "_final", final);
    measure::print_figure(out, "channel_" + name + "_half_ps", rows[std::min(half, rows.size() - 1)][0] * 1e12);
    return 0;
}

}  // namespace

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    try {
        if (args.empty())
            throw Failure("usage: tx_linktable replica|comparator|driver-iv|driver-cap|vs-current|setup|nodeset|"
                          "pattern|slice-words|slice-edges|channel|compare-slice ...");
        std::vector<std::string> rest(args.begin() + 1, args.end());
        const std::string& command = args[0];
        if (command == "replica")
            return replica(rest, out);
        if (command == "comparator")
            return comparator(rest, out);
        if (command == "driver-iv")
            return driver_iv(rest, out);
        if (command == "driver-cap")
            return driver_cap(rest, out);
        if (command == "pattern")
            return pattern(rest, out);
        if (command == "slice-words")
            return slice_words_file(rest, out);
        if (command == "slice-edges")
            return slice_edges(rest, out);
        if (command == "channel")
            return channel(rest, out);
        if (command == "compare-slice")
            return compare_slice(rest, out);
        if (command == "vs-current")
            return vs_current(rest, out);
        if (command == "setup")
            return setup(rest, out);
        if (command == "nodeset")
            return nodeset(rest, out);
        throw Failure("unknown command '" + command + "'");
    } catch (const std::exception& failure) {
        err << "tx_linktable: " << failure.what() << "\n";
        return 1;
    }
}

}

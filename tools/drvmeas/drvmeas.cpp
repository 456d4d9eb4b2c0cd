#include "drvmeas.hpp"

#include "cli.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

namespace drvmeas {

using measure::interpolate;
using measure::print_figure;
using measure::show;

Impedance leg_impedance(Leg leg, const std::vector<double>& pad, const std::vector<double>& current, double vs)
{
    if (pad.size() != 3 || current.size() != 3)
        throw Failure("impedance needs three forced levels, got " + std::to_string(pad.size()));
    if (!(pad[0] < pad[1] && pad[1] < pad[2]))
        throw Failure("forced pad levels " + show(pad[0]) + ", " + show(pad[1]) + ", " + show(pad[2]) +
                      " V do not rise");
    const char* name = leg == Leg::pullup ? "pull-up" : "pull-down";
    for (double value : current)
        if (leg == Leg::pullup ? !(value > 0) : !(value < 0))
            throw Failure(std::string(name) + " current " + show(value) + " A has the wrong sign");

    Impedance result;
    result.slope_ohm = -(pad[2] - pad[0]) / (current[2] - current[0]);
    if (!(result.slope_ohm > 0) || !std::isfinite(result.slope_ohm))
        throw Failure(std::string(name) + " current does not fall as the pad rises");
    double across = leg == Leg::pullup ? vs - pad[1] : pad[1];
    if (!(across > 0))
        throw Failure(std::string(name) + " has " + show(across) + " V across it at mid-swing");
    result.ratio_ohm = across / std::fabs(current[1]);
    return result;
}

double switch_share(Leg leg, double pad, double inner, double vs)
{
    double share = leg == Leg::pullup ? (inner - pad) / (vs - pad) : inner / pad;
    if (!(share >= 0 && share <= 1))
        throw Failure("switch share " + show(share) + " outside 0 to 1 (pad " + show(pad) + " V, inner node " +
                      show(inner) + " V)");
    return share;
}

std::vector<Crossing> crossings(const std::vector<double>& time, const std::vector<double>& value, double level,
                                double from, double to)
{
    std::vector<Crossing> out;
    for (size_t i = 1; i < time.size(); ++i) {
        double a = value[i - 1] - level, b = value[i] - level;
        if ((a < 0) == (b < 0))
            continue;
        double at = time[i - 1] + (time[i] - time[i - 1]) * a / (a - b);
        if (at >= from && at <= to)
            out.push_back({at, b >= 0});
    }
    return out;
}

Edges gate_edges(const std::vector<double>& time, const std::vector<double>& value, double vdd, double from,
                 double to)
{
    auto low = crossings(time, value, 0.1 * vdd, from, to);
    auto high = crossings(time, value, 0.9 * vdd, from, to);

    // a rise runs from the 10% crossing up to the next 90% crossing up, unless the gate turns back first
    Edges edges;
    long rises = 0, falls = 0;
    for (const auto& start : low) {
        if (!start.rising)
            continue;
        auto end = std::find_if(high.begin(), high.end(), [&](const Crossing& c) { return c.time > start.time; });
        auto back = std::find_if(low.begin(), low.end(), [&](const Crossing& c) { return c.time > start.time; });
        if (end == high.end() || !end->rising || (back != low.end() && back->time < end->time))
            continue;
        edges.rise = std::max(edges.rise, end->time - start.time);
        ++rises;
    }
    for (const auto& start : high) {
        if (start.rising)
            continue;
        auto end = std::find_if(low.begin(), low.end(), [&](const Crossing& c) { return c.time > start.time; });
        auto back = std::find_if(high.begin(), high.end(), [&](const Crossing& c) { return c.time > start.time; });
        if (end == low.end() || end->rising || (back != high.end() && back->time < end->time))
            continue;
        edges.fall = std::max(edges.fall, end->time - start.time);
        ++falls;
    }
    if (rises == 0 || falls == 0)
        throw Failure("gate made " + std::to_string(rises) + " full rises and " + std::to_string(falls) +
                      " full falls between " + show(from) + " and " + show(to) + " s");
    edges.count = rises + falls;
    return edges;
}

static double integrate(const std::vector<double>& time, const std::vector<double>& value, double from, double to)
{
    double sum = 0;
    double last_time = from, last_value = interpolate(time, value, from);
    size_t i = std::upper_bound(time.begin(), time.end(), from) - time.begin();
    for (; i < time.size() && time[i] < to; ++i) {
        sum += 0.5 * (value[i] + last_value) * (time[i] - last_time);
        last_time = time[i];
        last_value = value[i];
    }
    return sum + 0.5 * (interpolate(time, value, to) + last_value) * (to - last_time);
}

double input_capacitance(const std::vector<double>& time, const std::vector<double>& voltage,
                         const std::vector<double>& current, double vdd, double ui, double from, double to)
{
    double worst = 0;
    long count = 0;
    for (const auto& edge : crossings(time, voltage, 0.5 * vdd, from, to)) {
        double start = edge.time - 0.5 * ui, end = edge.time + 0.5 * ui;
        if (start < time.front() || end > time.back())
            continue;
        double swing = interpolate(time, voltage, end) - interpolate(time, voltage, start);
        if (std::fabs(swing) < 0.8 * vdd)
            continue;
        double capacitance = integrate(time, current, start, end) / swing;
        if (!(capacitance > 0))
            throw Failure("input draws " + show(capacitance) + " F at " + show(edge.time) +
                          " s (current sign or column wrong)");
        worst = std::max(worst, capacitance);
        ++count;
    }
    if (count == 0)
        throw Failure("no full input swing between " + show(from) + " and " + show(to) + " s");
    return worst;
}

static double median(std::vector<double> values)
{
    std::sort(values.begin(), values.end());
    size_t n = values.size();
    return n % 2 ? values[n / 2] : 0.5 * (values[n / 2 - 1] + values[n / 2]);
}

BitCheck check_bits(const std::vector<double>& time, const std::vector<double>& data,
                    const std::vector<double>& differential, const std::string& pattern, double vdd, double ui,
                    double from)
{
    if (pattern.size() < 3 || pattern.find_first_not_of("01") != std::string::npos)
        throw Failure("bit pattern '" + pattern + "' is not three or more 0s and 1s");
    long count = static_cast<long>(pattern.size());
    double end = from + count * ui;
    if (end > time.back())
        throw Failure("waveform ends at " + show(time.back()) + " s, before the pattern ends at " + show(end) +
                      " s");

    // every bit boundary with a change must show an input crossing of the same direction within a UI
    auto input = crossings(time, data, 0.5 * vdd, from, end);
    std::vector<double> input_delay;
    std::vector<Crossing> matched;
    for (long j = 0; j < count; ++j) {
        if (j > 0 && pattern[j] == pattern[j - 1])
            continue;
        double boundary = from + j * ui;
        bool rising = pattern[j] == '1';
        auto found = std::find_if(input.begin(), input.end(), [&](const Crossing& c) {
            return c.time >= boundary && c.time < boundary + ui;
        });
        if (found == input.end() || found->rising != rising)
            throw Failure("data input has no " + std::string(rising ? "rising" : "falling") + " crossing within " +
                          "a UI of bit " + std::to_string(j) + " at " + show(boundary) + " s");
        input_delay.push_back(found->time - boundary);
        matched.push_back(*found);
    }
    if (input.size() != matched.size())
        throw Failure("data input crosses " + std::to_string(input.size()) + " times, the pattern changes " +
                      std::to_string(matched.size()) + " times");

    // the first change follows a settled run, so the first output crossing after it is its own
    auto output = crossings(time, differential, 0.0, from, time.back());
    std::vector<double> delays;
    for (const auto& in : matched) {
        auto found = std::find_if(output.begin(), output.end(), [&](const Crossing& c) {
            return c.time > in.time && c.rising == in.rising &&
                   (delays.empty() || std::fabs(c.time - in.time - delays.front()) < 0.25 * ui);
        });
        if (found != output.end())
            delays.push_back(found->time - in.time);
        else if (delays.empty())
            throw Failure("output never follows the first input change at " + show(in.time) + " s");
    }

    BitCheck result;
    result.bits = count;
    result.delay = median(delays);
    double offset = median(input_delay) + result.delay;
    double changed = 0, repeated = 0;
    long changes = 0, repeats = 0;
    for (long j = 0; j < count; ++j) {
        double at = from + offset + (j + 0.5) * ui;
        if (at > time.back())
            throw Failure("waveform ends at " + show(time.back()) + " s, before bit " + std::to_string(j) +
                          " is sampled at " + show(at) + " s");
        double level = interpolate(time, differential, at);
        bool one = pattern[j] == '1';
        if ((level > 0) != one)
            ++result.wrong;
        if (j == 0 || pattern[j] != pattern[j - 1]) {
            changed += std::fabs(level);
            ++changes;
        } else {
            repeated += std::fabs(level);
            ++repeats;
        }
    }
    if (changes == 0 || repeats == 0)
        throw Failure("bit pattern '" + pattern + "' needs both changed and repeated bits");
    result.deemphasis_db = 20 * std::log10((changed / changes) / (repeated / repeats));
    return result;
}

std::vector<double> parse_times(const std::string& text, const std::string& what)
{
    std::vector<double> out;
    std::stringstream fields(text);
    std::string field;
    while (std::getline(fields, field, ','))
        out.push_back(measure::parse_number(field, what));
    if (out.size() != 3)
        throw Failure(what + ": '" + text + "' is not three comma-separated times");
    return out;
}

static std::vector<double> sample(const Wave& wave, const std::string& column, const std::vector<double>& at)
{
    std::vector<double> out;
    for (double t : at)
        out.push_back(interpolate(wave.time(), wave.column(column), t));
    return out;
}

static double worst_share(const Wave& wave, Leg leg, const std::string& prefix, const std::string& pad, double at)
{
    double vs = interpolate(wave.time(), wave.column("vs"), at);
    double padv = interpolate(wave.time(), wave.column(pad), at);
    double worst = -1;
    for (const auto& name : wave.names)
        if (name.rfind(prefix, 0) == 0)
            worst = std::max(worst, switch_share(leg, padv, interpolate(wave.time(), wave.column(name), at), vs));
    if (worst < 0)
        throw Failure("no " + prefix + "* column in " + wave.source);
    return worst;
}

namespace {

struct SideCase {
    const char* name;
    Leg leg;
    const char* pad;
    const char* current;
    bool first;
};

// P pull-up and N pull-down are on in the first phase, the other two in the second
const SideCase side_cases[] = {{"pullup_p", Leg::pullup, "v_txp", "i_txp", true},
                               {"pulldown_p", Leg::pulldown, "v_txp", "i_txp", false},
                               {"pullup_n", Leg::pullup, "v_txn", "i_txn", false},
                               {"pulldown_n", Leg::pulldown, "v_txn", "i_txn", true}};

}

static int run_zout(const std::vector<std::string>& args, std::ostream& out)
{
    measure::Options options(args, {"wave", "first", "second"});
    Wave wave = measure::read_wave(options.get("wave"));
    auto first = parse_times(options.get("first"), "--first");
    auto second = parse_times(options.get("second"), "--second");
    double vs = interpolate(wave.time(), wave.column("vs"), first[1]);

    for (const auto& c : side_cases) {
        const auto& at = c.first ? first : second;
        auto z = leg_impedance(c.leg, sample(wave, c.pad, at), sample(wave, c.current, at), vs);
        print_figure(out, std::string(c.name) + "_ohm", z.slope_ohm);
        print_figure(out, std::string(c.name) + "_vi_ohm", z.ratio_ohm);
    }
    print_figure(out, "switch_share_pu_pct", 100 * worst_share(wave, Leg::pullup, "mid_pu", "v_txp", first[1]));
    print_figure(out, "switch_share_pd_pct", 100 * worst_share(wave, Leg::pulldown, "mid_pd", "v_txp", second[1]));
    return 0;
}

double hold_drift(const std::vector<double>& time, const std::vector<double>& current, double at, double before)
{
    if (at - before < time.front() || at > time.back())
        throw Failure("sample at " + show(at) + " s with " + show(before) + " s of hold lies outside the waveform");
    double now = interpolate(time, current, at);
    double earlier = interpolate(time, current, at - before);
    if (now == 0)
        throw Failure("leg current is zero at " + show(at) + " s");
    return std::fabs(now - earlier) / std::fabs(now);
}

// one mismatch case: the judged names for each side, the side and case in a comment above them
static int run_zcase(const std::vector<std::string>& args, std::ostream& out)
{
    measure::Options options(args, {"wave", "first", "second", "case", "lookback"});
    Wave wave = measure::read_wave(options.get("wave"));
    auto first = parse_times(options.get("first"), "--first");
    auto second = parse_times(options.get("second"), "--second");
    std::string name = options.get("case");
    double lookback = options.number("lookback");
    if (!(lookback > 0))
        throw Failure("--lookback must be positive");
    double vs = interpolate(wave.time(), wave.column("vs"), first[1]);

    Impedance z[4];
    double drift = 0;
    for (int i = 0; i < 4; ++i) {
        const auto& c = side_cases[i];
        const auto& at = c.first ? first : second;
        z[i] = leg_impedance(c.leg, sample(wave, c.pad, at), sample(wave, c.current, at), vs);
        for (double t : at)
            drift = std::max(drift, hold_drift(wave.time(), wave.column(c.current), t, lookback));
    }
    for (int side = 0; side < 2; ++side) {
        const Impedance& up = z[side == 0 ? 0 : 2];
        const Impedance& down = z[side == 0 ? 1 : 3];
        out << "# case " << name << ", " << (side == 0 ? "P" : "N") << " side\n";
        print_figure(out, "pullup_ohm", up.slope_ohm);
        print_figure(out, "pullup_vi_ohm", up.ratio_ohm);
        print_figure(out, "pulldown_ohm", down.slope_ohm);
        print_figure(out, "pulldown_vi_ohm", down.ratio_ohm);
    }
    print_figure(out, "hold_drift_pct_" + name, 100 * drift);
    return 0;
}

static std::pair<long, long> parse_range(const std::string& text)
{
    auto dash = text.find('-');
    if (dash == std::string::npos)
        throw Failure("--codes '" + text + "' is not FIRST-LAST");
    long first = measure::parse_count(text.substr(0, dash), "--codes");
    long last = measure::parse_count(text.substr(dash + 1), "--codes");
    if (last <= first)
        throw Failure("--codes '" + text + "' does not rise");
    return {first, last};
}

static int run_deemph(const std::vector<std::string>& args, std::ostream& out)
{
    measure::Options options(args, {"wave", "column", "pattern", "start", "ui", "codes"});
    Wave wave = measure::read_wave(options.get("wave"));
    auto codes = parse_range(options.get("codes"));
    auto sweep = deemphasis_sweep(wave.time(), wave.column(options.get("column")), options.get("pattern"),
                                  options.number("start"), options.number("ui"), codes.second - codes.first + 1);
    for (size_t k = 0; k < sweep.db.size(); ++k)
        print_figure(out, "deemphasis_db_k" + std::to_string(codes.first + static_cast<long>(k)), sweep.db[k]);
    print_figure(out, "max_db", sweep.db.back());
    print_figure(out, "largest_step_db", sweep.largest_step_db);
    print_figure(out, "smallest_step_db", sweep.smallest_step_db);
    print_figure(out, "settle_db", sweep.settle_db);
    return 0;
}

static int run_wake(const std::vector<std::string>& args, std::ostream& out)
{
    measure::Options options(args, {"wave", "pattern", "start", "ui", "vdd", "tolerance", "horizon"});
    Wave wave = measure::read_wave(options.get("wave"));
    const auto& time = wave.time();
    double vdd = options.number("vdd");

    // the idle input falls once, where the driver wakes; it may rise before that, at power-up
    auto edges = crossings(time, wave.column("v_idle"), 0.5 * vdd, time.front(), time.back());
    long falls = std::count_if(edges.begin(), edges.end(), [](const Crossing& c) { return !c.rising; });
    if (falls != 1 || edges.back().rising)
        throw Failure("idle input crosses vdd/2 " + std::to_string(edges.size()) + " times, " +
                      std::to_string(falls) + " falling, expected one falling edge and no rise after it");
    auto wake = wake_settle(time, wave.column("vdiff"), options.get("pattern"), options.number("start"),
                            options.number("ui"), edges.back().time, options.number("tolerance"),
                            options.number("horizon"));
    print_figure(out, "settle_ns", wake.settle * 1e9);
    print_figure(out, "settle_bits", wake.bits);
    return 0;
}

static int run_idle(const std::vector<std::string>& args, std::ostream& out)
{
    measure::Options options(args, {"wave", "from", "to", "drift"});
    Wave wave = measure::read_wave(options.get("wave"));
    double from = options.number("from"), to = options.number("to");
    const auto& vs = wave.column("vs");
    if (options.has("drift")) {
        check_idle_settled(wave.time(), wave.column("v_txp"), vs, from, to, options.number("drift"), "txp");
        check_idle_settled(wave.time(), wave.column("v_txn"), vs, from, to, options.number("drift"), "txn");
    }
    print_figure(out, "idle_offset_p_mv", 1e3 * idle_offset(wave.time(), wave.column("v_txp"), vs, from, to));
    print_figure(out, "idle_offset_n_mv", 1e3 * idle_offset(wave.time(), wave.column("v_txn"), vs, from, to));
    return 0;
}

// the case's offsets as NAME VOLTS lines, for the bench script
static int run_mismatch(const std::vector<std::string>& args, std::ostream& out)
{
    measure::Options options(args, {"case"});
    auto m = mismatch_case(options.get("case"));
    char text[64];
    for (const auto& [group, volts] : m.offsets) {
        std::snprintf(text, sizeof text, "%.6g", volts);
        out << group << " " << text << "\n";
    }
    return 0;
}

static int run_tran(const std::vector<std::string>& args, std::ostream& out)
{
    measure::Options options(args, {"wave", "vdd", "ui", "bits", "from", "high", "low", "data", "gate", "input"},
                             {"gate", "input"});
    Wave wave = measure::read_wave(options.get("wave"));
    double vdd = options.number("vdd");
    double ui = options.number("ui");
    double from = options.number("from");
    std::string pattern = options.get("bits");
    const auto& time = wave.time();
    const auto& differential = wave.column("vdiff");

    double high = interpolate(time, differential, options.number("high"));
    double low = interpolate(time, differential, options.number("low"));
    if (!(high > 0 && low < 0))
        throw Failure("static levels " + show(high) + " V (data 1) and " + show(low) + " V (data 0) are not of " +
                      "opposite sign as expected");
    print_figure(out, "vppd", high - low);

    auto bits = check_bits(time, wave.column(options.get("data")), differential, pattern, vdd, ui, from);
    print_figure(out, "bits", bits.bits);
    print_figure(out, "bits_wrong", bits.wrong);
    print_figure(out, "delay_ps", bits.delay * 1e12);
    print_figure(out, "deemphasis_db", bits.deemphasis_db);

    auto gates = options.all("gate");
    if (gates.empty())
        throw Failure("no --gate column given");
    Edges worst;
    for (const auto& gate : gates) {
        auto edges = gate_edges(time, wave.column(gate), vdd, from, time.back());
        worst.rise = std::max(worst.rise, edges.rise);
        worst.fall = std::max(worst.fall, edges.fall);
    }
    print_figure(out, "gate_rise_ps", worst.rise * 1e12);
    print_figure(out, "gate_fall_ps", worst.fall * 1e12);

    double capacitance = 0;
    for (const auto& input : options.all("input")) {
        auto colon = input.find(':');
        if (colon == std::string::npos)
            throw Failure("--input '" + input + "' is not VOLTAGE:CURRENT");
        capacitance = std::max(capacitance, input_capacitance(time, wave.column(input.substr(0, colon)),
                                                              wave.column(input.substr(colon + 1)), vdd, ui, from,
                                                              time.back()));
    }
    if (capacitance > 0)
        print_figure(out, "input_cap_ff", capacitance * 1e15);
    return 0;
}

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    try {
        if (args.empty())
            throw Failure("usage: tx_drvmeas zout|zcase|tran|deemph|wake|idle|mismatch OPTIONS");
        std::vector<std::string> rest(args.begin() + 1, args.end());
        if (args[0] == "zout")
            return run_zout(rest, out);
        if (args[0] == "tran")
            return run_tran(rest, out);
        if (args[0] == "zcase")
            return run_zcase(rest, out);
        if (args[0] == "deemph")
            return run_deemph(rest, out);
        if (args[0] == "wake")
            return run_wake(rest, out);
        if (args[0] == "idle")
            return run_idle(rest, out);
        if (args[0] == "mismatch")
            return run_mismatch(rest, out);
        throw Failure("unknown command '" + args[0] + "'");
    } catch (const std::exception& failure) {
        err << "tx_drvmeas: " << failure.what() << "\n";
        return 1;
    }
}

}

#include "drvcheck.hpp"

#include "cli.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

namespace drvcheck {

using measure::interpolate;
using measure::print_figure;
using measure::show;

namespace {

struct Crossing {
    double time;
    bool rising;
};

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

}

std::vector<Step> steps(const std::vector<double>& time, const std::vector<double>& input,
                        const std::vector<double>& other, const std::vector<double>& output, double level,
                        double from, double window)
{
    if (time.size() != input.size() || time.size() != other.size() || time.size() != output.size())
        throw Failure("columns of unequal length");
    if (!(window > 0))
        throw Failure("window must be positive");
    double stop = time.back() - window;
    auto edges = crossings(time, input, level, from, stop);
    auto others = crossings(time, other, level, from, time.back());
    std::vector<Step> out;
    for (size_t k = 0; k < edges.size(); ++k) {
        double at = edges[k].time;
        if (k + 1 < edges.size() && edges[k + 1].time - at < window)
            throw Failure("input edges at " + show(at) + " and " + show(edges[k + 1].time) +
                          " s are closer than the window");
        for (const auto& o : others)
            if (std::fabs(o.time - at) < window)
                throw Failure("the other input moves at " + show(o.time) + " s, within the window of the edge at " +
                              show(at) + " s");

        // settled levels: just before the input edge, and at the end of the window
        double before = interpolate(time, output, at);
        double after = interpolate(time, output, at + window);
        double middle = 0.5 * (before + after);
        auto found = crossings(time, output, middle, at, at + window);
        if (found.empty())
            throw Failure("no output step within " + show(window) + " s of the input edge at " + show(at) + " s");
        Step step;
        step.input_time = at;
        step.input_rising = edges[k].rising;
        step.output_time = found.front().time;
        step.output_rising = after > before;
        step.other_high = interpolate(time, other, at) > level;
        out.push_back(step);
    }
    return out;
}

namespace {

// mean delay of the steps of one output direction and other-input state; every case must exist
double mean_delay(const std::vector<Step>& list, bool rising, bool other_high, const char* tap)
{
    double sum = 0;
    long count = 0;
    for (const auto& step : list)
        if (step.output_rising == rising && step.other_high == other_high) {
            sum += step.delay();
            ++count;
        }
    if (!count)
        throw Failure(std::string("no ") + (rising ? "rising" : "falling") + " output step of the " + tap +
                      " tap with the other input " + (other_high ? "high" : "low"));
    return sum / count;
}

}

Skew skew(const std::vector<Step>& main, const std::vector<Step>& post)
{
    Skew result;
    for (int high = 0; high < 2; ++high) {
        result.main_rise[high] = mean_delay(main, true, high, "main");
        result.main_fall[high] = mean_delay(main, false, high, "main");
        result.post_rise[high] = mean_delay(post, true, high, "post");
        result.post_fall[high] = mean_delay(post, false, high, "post");
    }
    for (int p = 0; p < 2; ++p)
        for (int m = 0; m < 2; ++m) {
            result.worst = std::max(result.worst, std::fabs(result.post_rise[p] - result.main_rise[m]));
            result.worst = std::max(result.worst, std::fabs(result.post_fall[p] - result.main_fall[m]));
        }
    return result;
}

const std::vector<double>& AcTable::column(const std::string& name) const
{
    for (size_t i = 0; i < names.size(); ++i)
        if (names[i] == name)
            return columns[i];
    throw Failure("no column '" + name + "' in " + source);
}

AcTable parse_ac(std::istream& in, const std::string& source)
{
    AcTable table;
    table.source = source;
    std::string line;
    long number = 0;
    while (table.names.empty() && std::getline(in, line)) {
        ++number;
        std::istringstream fields(line);
        std::string name;
        while (fields >> name)
            table.names.push_back(name);
    }
    if (table.names.empty())
        throw Failure(source + " is empty");
    if (table.names.front() != "frequency")
        throw Failure(source + ": the first column is '" + table.names.front() + "', not frequency");
    for (size_t i = 0; i < table.names.size(); ++i)
        for (size_t j = 0; j < i; ++j)
            if (table.names[i] == table.names[j])
                throw Failure(source + ": column '" + table.names[i] + "' appears twice");
    table.columns.resize(table.names.size());
    while (std::getline(in, line)) {
        ++number;
        std::istringstream fields(line);
        std::vector<std::string> row;
        std::string field;
        while (fields >> field)
            row.push_back(field);
        if (row.empty())
            continue;
        std::string where = source + " line " + std::to_string(number);
        if (row.size() != table.names.size())
            throw Failure(where + ": " + std::to_string(row.size()) + " fields, expected " +
                          std::to_string(table.names.size()));
        for (size_t i = 0; i < row.size(); ++i)
            table.columns[i].push_back(measure::parse_number(row[i], where));
    }
    const auto& frequency = table.column("frequency");
    if (frequency.empty())
        throw Failure(source + ": no data rows");
    for (size_t i = 1; i < frequency.size(); ++i)
        if (!(frequency[i] > frequency[i - 1]))
            throw Failure(source + " data row " + std::to_string(i + 1) + ": frequency does not increase");
    return table;
}

double capacitance(const AcTable& table, const std::string& imaginary, double frequency, double volts)
{
    const auto& f = table.column("frequency");
    const auto& value = table.column(imaginary);
    double current;
    if (f.size() == 1) {
        if (std::fabs(f.front() - frequency) > 1e-6 * frequency)
            throw Failure(table.source + " holds " + show(f.front()) + " Hz only, not " + show(frequency) + " Hz");
        current = value.front();
    } else {
        current = interpolate(f, value, frequency);
    }
    double c = current / (2 * M_PI * frequency * volts);
    if (!(c > 0))
        throw Failure("capacitance " + show(c) + " F from " + imaginary + " is not positive");
    return c;
}

namespace {

int run_skew(const std::vector<std::string>& args, std::ostream& out)
{
    measure::Options options(args, {"wave", "main-in", "post-in", "main-out", "post-out", "level", "from", "window",
                                    "name"});
    Wave wave = measure::read_wave(options.get("wave"));
    double level = options.number("level");
    double from = options.number("from");
    double window = options.number("window");
    const auto& time = wave.time();
    const auto& main_in = wave.column(options.get("main-in"));
    const auto& post_in = wave.column(options.get("post-in"));
    auto main = steps(time, main_in, post_in, wave.column(options.get("main-out")), level, from, window);
    auto post = steps(time, post_in, main_in, wave.column(options.get("post-out")), level, from, window);
    Skew result = skew(main, post);

    std::string name = options.get("name", "main_post_skew");
    print_figure(out, name + "_ps", result.worst * 1e12);
    const char* state[2] = {"low", "high"};
    for (int high = 0; high < 2; ++high) {
        print_figure(out, name + "_main_rise_post_" + state[high] + "_ps", result.main_rise[high] * 1e12);
        print_figure(out, name + "_main_fall_post_" + state[high] + "_ps", result.main_fall[high] * 1e12);
        print_figure(out, name + "_post_rise_main_" + state[high] + "_ps", result.post_rise[high] * 1e12);
        print_figure(out, name + "_post_fall_main_" + state[high] + "_ps", result.post_fall[high] * 1e12);
    }
    return 0;
}

// 10 to 90% of a step between two settled levels, the first crossings after from
double transition(const std::vector<double>& time, const std::vector<double>& value, double from, double to,
                  double start, double end)
{
    double a = start + 0.1 * (end - start), b = start + 0.9 * (end - start);
    auto first = crossings(time, value, a, from, to);
    auto second = crossings(time, value, b, from, to);
    if (first.empty() || second.empty())
        throw Failure("no full step between " + show(from) + " and " + show(to) + " s");
    if (!(second.front().time > first.front().time))
        throw Failure("the step between " + show(from) + " and " + show(to) + " s crosses 90% before 10%");
    return second.front().time - first.front().time;
}

// differential levels of a settled 1, 0 and 1 again, and the edges between them
int run_swing(const std::vector<std::string>& args, std::ostream& out)
{
    measure::Options options(args, {"wave", "column", "high", "low", "again"});
    Wave wave = measure::read_wave(options.get("wave"));
    const auto& time = wave.time();
    const auto& value = wave.column(options.get("column"));
    double t_high = options.number("high"), t_low = options.number("low"), t_again = options.number("again");
    if (!(t_high < t_low && t_low < t_again))
        throw Failure("--high, --low and --again must be in rising order");
    double high = interpolate(time, value, t_high);
    double low = interpolate(time, value, t_low);
    double again = interpolate(time, value, t_again);
    if (!(high > 0 && low < 0 && again > 0))
        throw Failure("levels " + show(high) + ", " + show(low) + " and " + show(again) +
                      " V are not of the signs of data 1, 0, 1");
    print_figure(out, "vppd", high - low);
    print_figure(out, "pad_fall_ps", transition(time, value, t_high, t_low, high, low) * 1e12);
    print_figure(out, "pad_rise_ps", transition(time, value, t_low, t_again, low, again) * 1e12);
    return 0;
}

int run_cpad(const std::vector<std::string>& args, std::ostream& out)
{
    measure::Options options(args, {"ac", "frequency", "volts", "pad"}, {"pad"});
    std::ifstream in(options.get("ac"));
    if (!in)
        throw Failure("cannot open ac table " + options.get("ac"));
    AcTable table = parse_ac(in, options.get("ac"));
    double frequency = options.number("frequency");
    double volts = options.number("volts", 1.0);
    auto pads = options.all("pad");
    if (pads.empty())
        throw Failure("no --pad NAME=COLUMN given");
    for (const auto& pad : pads) {
        auto split = pad.find('=');
        if (split == std::string::npos || split == 0 || split + 1 == pad.size())
            throw Failure("--pad '" + pad + "' is not NAME=COLUMN");
        print_figure(out, pad.substr(0, split),
                     capacitance(table, pad.substr(split + 1), frequency, volts) * 1e15);
    }
    return 0;
}

}

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    try {
        if (args.empty())
            throw Failure("usage: tx_drvcheck skew|swing|cpad ...");
        std::vector<std::string> rest(args.begin() + 1, args.end());
        if (args[0] == "skew")
            return run_skew(rest, out);
        if (args[0] == "swing")
            return run_swing(rest, out);
        if (args[0] == "cpad")
            return run_cpad(rest, out);
        throw Failure("unknown command '" + args[0] + "'");
    } catch (const std::exception& failure) {
        err << "tx_drvcheck: " << failure.what() << "\n";
        return 1;
    }
}

}

#define DOCTEST_CONFIG_IMPLEMENT_WITH_MAIN
#include <doctest/doctest.h>

#include "supply.hpp"

#include <cmath>
#include <functional>
#include <map>
#include <sstream>

using namespace supply;

namespace {

const std::string cases = SUPPLY_CASES;

doctest::Approx near(double value, double tolerance = 1e-9)
{
    return doctest::Approx(value).epsilon(tolerance).scale(0);
}

std::string failure_text(const std::function<void()>& action)
{
    try {
        action();
    } catch (const std::exception& failure) {
        return failure.what();
    }
    return "";
}

struct Run {
    int status = 0;
    std::string out;
    std::string err;
};

Run cli(const std::vector<std::string>& args)
{
    std::ostringstream out, err;
    int status = run_supply(args, out, err);
    return {status, out.str(), err.str()};
}

std::map<std::string, std::string> figures(const std::string& text)
{
    std::map<std::string, std::string> out;
    std::istringstream lines(text);
    std::string name, equals, value;
    while (lines >> name >> equals >> value)
        out[name] = value;
    return out;
}

// vs with a 3 mV sine at 356 MHz on 0.447 V, sampled at 1 ps
struct Ringing {
    std::vector<double> time, value;
    Ringing()
    {
        for (int i = 0; i <= 20000; ++i) {
            double at = i * 1e-12;
            time.push_back(at);
            value.push_back(0.447 + 3e-3 * std::sin(2 * M_PI * 356e6 * at));
        }
    }
};

}

TEST_CASE("a sine gives twice its amplitude and its offset over whole periods")
{
    Ringing vs;
    double period = 1 / 356e6;
    auto figures = node_figures(vs.time, vs.value, {1e-9, 1e-9 + 5 * period});
    CHECK(figures.ripple == near(6e-3, 1e-4));
    CHECK(figures.mean == near(0.447, 1e-6));

    // a window shorter than the swing sees part of it
    auto quarter = node_figures(vs.time, vs.value, {0, period / 4});
    CHECK(quarter.ripple == near(3e-3, 1e-4));
}

TEST_CASE("window ends are interpolated")
{
    std::vector<double> time = {0, 1e-9, 2e-9};
    std::vector<double> ramp = {0.40, 0.44, 0.40};
    auto rising = node_figures(time, ramp, {0.25e-9, 0.75e-9});
    CHECK(rising.ripple == near(0.02));
    CHECK(rising.mean == near(0.42));
    auto over = node_figures(time, ramp, {0.5e-9, 1.5e-9});
    CHECK(over.ripple == near(0.02));
    CHECK(over.mean == near(0.43));
}

TEST_CASE("peak to peak takes the lowest and highest point in either order")
{
    std::vector<double> time = {0, 1e-9, 2e-9, 3e-9, 4e-9};
    std::vector<double> dip_first = {0.45, 0.44, 0.45, 0.47, 0.45};
    std::vector<double> peak_first = {0.45, 0.47, 0.45, 0.44, 0.45};
    CHECK(node_figures(time, dip_first, {0, 4e-9}).ripple == near(0.03));
    CHECK(node_figures(time, peak_first, {0, 4e-9}).ripple == near(0.03));
    CHECK(node_figures(time, dip_first, {0, 2e-9}).ripple == near(0.01));
    CHECK(node_figures(time, peak_first, {2e-9, 4e-9}).ripple == near(0.01));
}

TEST_CASE("delivered current is the negated mean of the source current")
{
    std::vector<double> time = {0, 1e-9, 2e-9, 3e-9};
    std::vector<double> current = {-4e-3, -4e-3, -2e-3, -2e-3};
    CHECK(delivered_current(time, current, {0, 1e-9}) == near(4e-3));
    CHECK(delivered_current(time, current, {2e-9, 3e-9}) == near(2e-3));
    CHECK(delivered_current(time, current, {0, 3e-9}) == near(3e-3));
    std::vector<double> reversed = {4e-3, 4e-3, 2e-3, 2e-3};
    CHECK(failure_text([&] { delivered_current(time, reversed, {0, 3e-9}); }).find("takes in") != std::string::npos);
}

TEST_CASE("a window outside the waveform or of no length fails")
{
    std::vector<double> time = {0, 1e-9};
    std::vector<double> value = {0.45, 0.44};
    CHECK(failure_text([&] { node_figures(time, value, {-1e-12, 1e-9}); }).find("outside the waveform") !=
          std::string::npos);
    CHECK(failure_text([&] { node_figures(time, value, {0, 1.1e-9}); }).find("outside the waveform") !=
          std::string::npos);
    CHECK(failure_text([&] { node_figures(time, value, {0.5e-9, 0.5e-9}); }).find("not after") !=
          std::string::npos);
    CHECK(failure_text([&] { delivered_current(time, value, {0.6e-9, 0.5e-9}); }).find("not after") !=
          std::string::npos);
}

TEST_CASE("tx_supply command: figures and failures")
{
    std::vector<std::string> args = {"--wave", cases + "/supply.txt", "--node", "v(vsx)", "--source", "i(vsb)",
                                     "--from", "1e-9", "--to", "3e-9"};
    auto run = cli(args);
    REQUIRE(run.status == 0);
    CHECK(run.err.empty());
    auto figure = figures(run.out);
    CHECK(figure.size() == 3);
    CHECK(std::stod(figure["ripple_mv"]) == near(6, 1e-6));
    CHECK(std::stod(figure["mean_mv"]) == near(449.75, 1e-6));
    CHECK(std::stod(figure["current_ma"]) == near(2.5, 1e-6));

    auto node_only = figures(cli({"--wave", cases + "/supply.txt", "--node", "v(vsx)", "--from", "0", "--to",
                                  "1e-9"}).out);
    CHECK(node_only.size() == 2);
    CHECK(std::stod(node_only["ripple_mv"]) == near(4, 1e-6));

    auto fails = [&](std::vector<std::string> changed, const std::string& message) {
        auto result = cli(changed);
        CAPTURE(result.err);
        CHECK(result.status != 0);
        CHECK(result.out.empty());
        CHECK(result.err.rfind("tx_supply: ", 0) == 0);
        CHECK(result.err.find(message) != std::string::npos);
    };
    auto with = [&](size_t index, const std::string& value) {
        auto changed = args;
        changed[index] = value;
        return changed;
    };
    fails(with(1, cases + "/absent.txt"), "cannot open wave file");
    fails(with(1, cases + "/garbled.txt"), "line 3: '4.4600000O0e-01' is not a finite number");
    fails(with(1, cases + "/truncated.txt"), "line 4: 2 fields, expected 3");
    fails(with(3, "v(vs)"), "no column 'v(vs)'");
    fails(with(5, "i(vs)"), "no column 'i(vs)'");
    fails(with(5, "v(vsx)"), "takes in");
    fails(with(7, "1ns"), "--from: '1ns' is not a finite number");
    fails(with(9, "5e-9"), "outside the waveform");
    fails({"--wave", cases + "/supply.txt", "--from", "0", "--to", "1e-9"}, "give --node, --source or both");
    fails({args.begin() + 2, args.end()}, "option --wave is required");
    auto twice = args;
    twice.insert(twice.end(), {"--node", "v(vsx)"});
    fails(twice, "given twice");
}

namespace {

// a load of zero until the step, then the mean, sampled every 10 ps over 2 ns
Load step_load(double step, double mean)
{
    Load load;
    for (int i = 0; i <= 200; ++i) {
        double at = i * 10e-12;
        load.time.push_back(at);
        load.current.push_back(at < step ? 0 : mean);
    }
    return load;
}

}

TEST_CASE("without resistance a quarter period unloaded leaves the inductor idle and the bypass low by I*Z")
{
    Network network{0.45, 1e-9, 0, 200e-12};
    double z = std::sqrt(1e-9 / 200e-12);
    double quarter = M_PI / 2 * std::sqrt(1e-9 * 200e-12);
    Load idle{{0, 2e-9}, {0, 0}};
    auto start = settle_backward(network, 3.5e-3, idle, quarter);
    CHECK(std::fabs(start.current) < 1e-9);
    CHECK(start.bypass == near(0.45 - 3.5e-3 * z, 1e-7));

    // half a period back the current is reversed and the bypass is high by the drop it had
    auto half = settle_backward(network, 3.5e-3, idle, 2 * quarter);
    CHECK(half.current == near(-3.5e-3, 1e-6));
    CHECK(half.bypass == near(0.45, 1e-9));
}

TEST_CASE("a load that is already at its mean starts the network in its operating state")
{
    Network network{0.4275, 1e-9, 0.2, 240e-12};
    Load steady{{0, 1e-9, 2e-9}, {3.9e-3, 3.9e-3, 3.9e-3}};
    auto start = settle_backward(network, 3.9e-3, steady, 1.5e-9);
    CHECK(start.current == near(3.9e-3, 1e-9));
    CHECK(start.bypass == near(0.4275 - 0.2 * 3.9e-3, 1e-9));
}

TEST_CASE("the start runs forward into the operating state whatever the load before the end")
{
    Network network{0.4275, 1e-9, 0.2, 240e-12};
    for (double step : {0.0, 0.3e-9, 0.55e-9}) {
        CAPTURE(step);
        Load load = step_load(step, 3.9e-3);
        // a crowbar of 9 mA before the step, as a driver with equal data inputs draws
        for (size_t i = 0; i < load.time.size(); ++i)
            if (load.time[i] < step)
                load.current[i] = 9e-3;
        auto start = settle_backward(network, 3.9e-3, load, 0.7e-9);
        auto end = run_forward(network, start, load, 0.7e-9);
        CHECK(end.current == near(3.9e-3, 1e-6));
        CHECK(end.bypass == near(0.4275 - 0.2 * 3.9e-3, 1e-8));
    }

    // more charge drawn early asks for a higher start, in either order of the two loads
    auto light = settle_backward(network, 3.9e-3, step_load(0.2e-9, 3.9e-3), 0.5e-9);
    Load heavy = step_load(0.2e-9, 3.9e-3);
    for (size_t i = 0; i < heavy.time.size(); ++i)
        if (heavy.time[i] < 0.2e-9)
            heavy.current[i] = 9e-3;
    auto loaded = settle_backward(network, 3.9e-3, heavy, 0.5e-9);
    CHECK(loaded.bypass > light.bypass + 1e-3);
    CHECK(loaded.current > light.current);

    // the inductor and bypass set the swing: scaling them apart changes the start
    Network stiff{0.4275, 0.5e-9, 0.2, 480e-12};
    auto other = settle_backward(stiff, 3.9e-3, step_load(0.2e-9, 3.9e-3), 0.5e-9);
    CHECK(std::fabs(other.bypass - light.bypass) > 1e-3);
}

TEST_CASE("start failures")
{
    Network network{0.45, 1e-9, 0.2, 200e-12};
    Load load = step_load(0.3e-9, 3.5e-3);
    CHECK(failure_text([&] { settle_backward(network, 3.5e-3, load, 2.1e-9); }).find("outside the load") !=
          std::string::npos);
    CHECK(failure_text([&] { settle_backward(network, 3.5e-3, load, 0); }).find("outside the load") !=
          std::string::npos);
    CHECK(failure_text([&] { settle_backward(network, 0, load, 1e-9); }).find("must be above 0") != std::string::npos);
    CHECK(failure_text([&] { settle_backward({0.45, 0, 0.2, 200e-12}, 3.5e-3, load, 1e-9); }).find("network needs") !=
          std::string::npos);
    CHECK(failure_text([&] { settle_backward({0.45, 1e-9, -0.2, 200e-12}, 3.5e-3, load, 1e-9); })
              .find("network needs") != std::string::npos);
    Load backwards{{0, 1e-9, 0.5e-9}, {0, 0, 0}};
    CHECK(failure_text([&] { settle_backward(network, 3.5e-3, backwards, 0.2e-9); }).find("does not increase") !=
          std::string::npos);
    CHECK(failure_text([&] { settle_backward(network, 3.5e-3, {{0, 1}, {0, 0}}, 1); }).find("too long") !=
          std::string::npos);

    // the command reads the load from a wave file: 4 mA for the first nanosecond, then 2 mA
    std::ostringstream out, err;
    std::vector<std::string> args = {"--vs", "0.45", "--inductance", "1e-9", "--resistance", "0.2",
                                     "--capacitance", "200e-12", "--mean", "4e-3", "--wave", cases + "/supply.txt",
                                     "--source", "i(vsb)", "--end", "1e-9"};
    REQUIRE(run_start(args, out, err) == 0);
    auto figure = figures(out.str());
    CHECK(figure.size() == 2);
    CHECK(std::stod(figure["inductor_ma"]) == near(4, 1e-6));
    CHECK(std::stod(figure["bypass_v"]) == near(0.4492, 1e-6));

    auto fails = [&](std::vector<std::string> changed, const std::string& message) {
        std::ostringstream o, e;
        CHECK(run_start(changed, o, e) != 0);
        CHECK(o.str().empty());
        CHECK(e.str().rfind("tx_vsstart: ", 0) == 0);
        CHECK(e.str().find(message) != std::string::npos);
    };
    auto with = [&](size_t index, const std::string& value) {
        auto changed = args;
        changed[index] = value;
        return changed;
    };
    fails(with(9, "4mA"), "--mean: '4mA' is not a finite number");
    fails(with(11, cases + "/garbled.txt"), "is not a finite number");
    fails(with(11, cases + "/truncated.txt"), "2 fields, expected 3");
    fails(with(13, "v(vsx)"), "takes in");
    fails(with(13, "i(vs)"), "no column 'i(vs)'");
    fails(with(15, "5e-9"), "outside the load");
    fails({args.begin(), args.end() - 2}, "option --end is required");
}

#include <doctest/doctest.h>

#include "runs.hpp"
#include "test_support.hpp"

#include <cmath>
#include <map>
#include <sstream>

using namespace model;

namespace {

const double cursor = 1000e-12;
const double step = 0.5e-12;

// straight lines between knots one UI apart, the middle knot at the cursor, zero outside
double knotted(const std::vector<double>& knots, double t)
{
    const int middle = int(knots.size() / 2);
    double position = (t - cursor) / default_ui_s + middle;
    if (position <= 0 || position >= double(knots.size() - 1))
        return 0;
    int lower = int(position);
    double share = position - lower;
    return knots[lower] + share * (knots[lower + 1] - knots[lower]);
}

// v = v_zeros + 2 h, with v_zeros at minus the sum of the knots, so that the eye is centred on zero
Pulse pulse_of(const std::vector<double>& knots)
{
    PulseTable table;
    table.path = "test pulse";
    table.start = 0;
    table.step = step;
    double sum = 0;
    for (double knot : knots)
        sum += knot;
    for (int i = 0; i <= 5000; ++i)
        table.volts.push_back(-sum + 2 * knotted(knots, i * step));
    return Pulse(table);
}

// 5 mV a UI before the cursor, 100 mV at it, 20 mV a UI after
const std::vector<double> hat = {0, 0.005, 0.1, 0.02, 0};
const std::vector<double> symmetric = {0, 0.004, 0.02, 0.1, 0.02, 0.004, 0};

struct Record {
    std::vector<double> symbols;
    std::vector<uint8_t> bits;
};

// PRBS-7 as +-1 symbols, long enough that the compared bits are whole periods of 127
Record prbs7_record(const Pulse& pulse, long lead_in)
{
    Record record;
    unsigned history = 0x7f;
    auto next = [&] {
        int bit = ((history >> 6) ^ (history >> 5)) & 1;
        history = ((history << 1) | bit) & 0x7f;
        record.bits.push_back(uint8_t(bit));
        record.symbols.push_back(2 * bit - 1);
    };
    for (int i = 0; i < 5000; ++i)
        next();
    while (true) {
        RunSpan span = run_span(pulse, record.symbols.size(), lead_in);
        if ((span.last - span.first + 1) % 127 == 0)
            return record;
        next();
    }
}

double q(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

// log10 of the mean of Q(margin / sigma) over one period, given each margin's count in it
double period_log10(const std::vector<std::pair<double, int>>& margins, double sigma)
{
    double sum = 0;
    int count = 0;
    for (const auto& [margin, times] : margins) {
        sum += times * q(margin / sigma);
        count += times;
    }
    REQUIRE(count == 127);
    return std::log10(sum / 127);
}

Bathtub curve(const std::vector<double>& phase, const std::vector<double>& value)
{
    Bathtub tub;
    tub.phase_ui = phase;
    tub.log10_ber = value;
    return tub;
}

}  // namespace

TEST_CASE("bathtub of a known pulse, worked by hand at the cursor and a quarter UI either side")
{
    Pulse pulse = pulse_of(hat);
    Record record = prbs7_record(pulse, 64);
    Noise noise{0.01, 0, 1};
    Bathtub tub = bathtub(pulse, cursor, record.symbols, record.bits, 64, noise, 4);
    REQUIRE(tub.phase_ui.size() == 5);
    CHECK(tub.phase_ui[0] == doctest::Approx(-0.5));
    CHECK(tub.phase_ui[2] == 0);
    CHECK(tub.phase_ui[4] == doctest::Approx(0.5));

    // at the cursor the taps are 5, 100 and 20 mV, and each three-bit window comes 16 times a
    // period (000 15 times)
    double centre = period_log10({{0.075, 32}, {0.085, 32}, {0.115, 32}, {0.125, 31}}, 0.01);
    CHECK(centre == doctest::Approx(-14.095).epsilon(1e-4));
    CHECK(tub.log10_ber[2] == doctest::Approx(centre).epsilon(1e-9));

    // the same estimate as the eye of a long run at its cursor
    RunEye eye = analyse_run(pulse, cursor, record.symbols, record.bits, 64, noise);
    CHECK(tub.log10_ber[2] == eye.log10_ber);

    // a quarter UI late the taps are 1.25, 28.75, 80 and 15 mV, a quarter UI early 3.75, 76.25,
    // 40 and 5 mV, each four-bit window 8 times a period (0000 7 times)
    double late = period_log10({{0.035, 16},
                                {0.0375, 16},
                                {0.065, 16},
                                {0.0675, 16},
                                {0.0925, 16},
                                {0.095, 16},
                                {0.1225, 16},
                                {0.125, 15}},
                               0.01);
    double early = period_log10({{0.0275, 16},
                                 {0.035, 16},
                                 {0.0375, 16},
                                 {0.045, 16},
                                 {0.1075, 16},
                                 {0.115, 16},
                                 {0.1175, 16},
                                 {0.125, 15}},
                                0.01);
    CHECK(late == doctest::Approx(-4.39).epsilon(2e-3));
    CHECK(early == doctest::Approx(-3.38).epsilon(2e-3));
    CHECK(tub.log10_ber[3] == doctest::Approx(late).epsilon(1e-9));
    CHECK(tub.log10_ber[1] == doctest::Approx(early).epsilon(1e-9));

    // a UI either way from the cursor lands on the crossing, where about a quarter of the bits fail
    CHECK(tub.log10_ber[0] > -1);
    CHECK(tub.log10_ber[4] > -1);
}

TEST_CASE("bathtub of a symmetric pulse is symmetric about the slicer's phase and rises to the edges")
{
    Pulse pulse = pulse_of(symmetric);
    Record record = prbs7_record(pulse, 64);
    Noise noise{0.002, 1e-12, 1};
    const int steps = 32;
    Bathtub tub = bathtub(pulse, cursor, record.symbols, record.bits, 64, noise, steps);
    REQUIRE(int(tub.log10_ber.size()) == steps + 1);

    // within 0.001 decade, because PRBS-7 holds every window as often as its mirror image
    for (int k = 0; k < steps / 2; ++k) {
        CAPTURE(k);
        CHECK(tub.phase_ui[k] == doctest::Approx(-tub.phase_ui[steps - k]));
        CHECK(std::abs(tub.log10_ber[k] - tub.log10_ber[steps - k]) < 1e-3);
    }
    for (int k = steps / 2; k < steps; ++k) {
        CAPTURE(k);
        CHECK(tub.log10_ber[k + 1] > tub.log10_ber[k]);
        CHECK(tub.log10_ber[steps - k - 1] > tub.log10_ber[steps - k]);
    }
    CHECK(tub.log10_ber[steps / 2] < -12);
    CHECK(tub.log10_ber[0] > -1);

    // the width at 1e-12 is symmetric too, and inside the noise-free eye
    double width = bathtub_width_ui(tub, -12);
    RunEye eye = analyse_run(pulse, cursor, record.symbols, record.bits, 64, noise);
    CHECK(width > 0.3);
    CHECK(width < eye.width_ui);
    Bathtub left = tub, right = tub;
    for (int k = 0; k <= steps; ++k) {
        if (tub.phase_ui[k] > 0)
            left.log10_ber[k] = -100;
        if (tub.phase_ui[k] < 0)
            right.log10_ber[k] = -100;
    }
    CHECK(bathtub_width_ui(left, -12) - 0.5 == doctest::Approx(0.5 * width).epsilon(1e-3));
    CHECK(bathtub_width_ui(right, -12) - 0.5 == doctest::Approx(0.5 * width).epsilon(1e-3));
}

TEST_CASE("width below a target, interpolated, with unequal edges in both orders")
{
    const std::vector<double> phase = {-0.5, -0.25, 0, 0.25, 0.5};

    // left edge 0.2 of the way from -0.25 to 0, right edge 2/14 of the way from 0.25 to 0.5
    CHECK(bathtub_width_ui(curve(phase, {0, -10, -20, -14, 0}), -12) == doctest::Approx(0.2 + 0.25 + 2.0 / 56));
    CHECK(bathtub_width_ui(curve(phase, {0, -14, -20, -10, 0}), -12) == doctest::Approx(0.2 + 0.25 + 2.0 / 56));

    // measured around the lowest point, not the middle phase
    CHECK(bathtub_width_ui(curve(phase, {0, -30, -11, -3, 0}), -12) == doctest::Approx(0.25 * 18 / 30 + 0.25 * 18 / 19));

    // nothing below the target, and everything below it
    CHECK(bathtub_width_ui(curve(phase, {0, -5, -11.9, -5, 0}), -12) == 0);
    CHECK(bathtub_width_ui(curve(phase, {-13, -14, -20, -14, -13}), -12) == doctest::Approx(1));

    CHECK(!failure_of([] { bathtub_width_ui(curve({0}, {-20}), -12); }).empty());
    CHECK(!failure_of([&] { bathtub_width_ui(curve(phase, {0, -20}), -12); }).empty());
}

TEST_CASE("bathtub steps must be even, so that the slicer's phase is swept")
{
    Pulse pulse = pulse_of(hat);
    Record record = prbs7_record(pulse, 64);
    Noise noise;
    CHECK(failure_of([&] { bathtub(pulse, cursor, record.symbols, record.bits, 64, noise, 7); }).find("even") !=
          std::string::npos);
    CHECK(!failure_of([&] { bathtub(pulse, cursor, record.symbols, record.bits, 64, noise, 0); }).empty());

    // a record too short for its eye
    record.symbols.resize(600);
    record.bits.resize(600);
    CHECK(failure_of([&] { bathtub(pulse, cursor, record.symbols, record.bits, 64, noise, 8); }).find("too short") !=
          std::string::npos);
}

TEST_CASE("tx_model bathtub prints the statistical eye across one UI with its noise and jitter")
{
    std::ostringstream out, err;
    int status = tx_model({"bathtub", "--channel", "short", "--ideal", "--steps", "16"}, out, err);
    CAPTURE(err.str());
    CHECK(status == 0);
    const std::string text = out.str();
    CHECK(text.find("noise_mv = 1\n") != std::string::npos);
    CHECK(text.find("jitter_ps = 0.625\n") != std::string::npos);
    CHECK(text.find("slicer_jitter_ps = 0.625\n") != std::string::npos);
    CHECK(text.find("bathtub_steps = 16\n") != std::string::npos);
    CHECK(text.find("bathtub_phase_ui_0 = -0.5\n") != std::string::npos);
    CHECK(text.find("bathtub_phase_ui_8 = 0\n") != std::string::npos);
    CHECK(text.find("bathtub_phase_ui_16 = 0.5\n") != std::string::npos);
    CHECK(text.find("bathtub_log10_ber_17 = ") == std::string::npos);
    CHECK(text.find("not a measured rate") != std::string::npos);
    CHECK(text.find("1/16 UI steps") != std::string::npos);

    // every figure line reads back; the short channel's eye is deep, so its rate is floored
    std::istringstream lines(text);
    std::string line;
    std::map<std::string, double> figures;
    double lowest = 0;
    while (std::getline(lines, line)) {
        if (line.rfind("# ", 0) == 0)
            continue;
        auto equals = line.find(" = ");
        REQUIRE(equals != std::string::npos);
        const std::string name = line.substr(0, equals);
        figures[name] = std::stod(line.substr(equals + 3));
        if (name.rfind("bathtub_log10_ber_", 0) == 0)
            lowest = std::min(lowest, figures[name]);
    }
    CHECK(figures.at("log10_ber") == -40);
    CHECK(lowest == -40);
    CHECK(text.find("# log10_ber is floored: the estimate is ") != std::string::npos);
    CHECK(text.find("# every bathtub_log10_ber under -40 is printed as -40") != std::string::npos);
    CHECK(figures.at("bathtub_width_1e12_ui") == figures.at("eye_width_1e12_ui"));
    CHECK(figures.at("bathtub_width_1e12_ui") > 0.2);
    CHECK(figures.at("bathtub_width_1e12_ui") < 1);
    CHECK(figures.at("bathtub_width_1e15_ui") < figures.at("bathtub_width_1e12_ui"));
    CHECK(figures.at("eye_height_1e15_mv") < figures.at("eye_height_1e12_mv"));
    CHECK(figures.at("eye_height_1e12_mv") < figures.at("worst_eye_mv") + 14);
    CHECK(std::abs(figures.at("bathtub_lowest_phase_ui")) < 0.5);
}

TEST_CASE("tx_model bathtub fails on a missing or garbled option")
{
    const std::string nowhere = std::string(MODEL_SCRATCH) + "/nowhere";
    struct Case {
        std::vector<std::string> args;
        const char* message;
    } cases[] = {
        {{"bathtub", "--ideal"}, "--channel must be short or long"},
        {{"bathtub", "--ideal", "--channel", "medium"}, "--channel must be short or long"},
        {{"bathtub", "--ideal", "--channel", "long", "--steps", "7"}, "--steps must be an even number"},
        {{"bathtub", "--ideal", "--channel", "long", "--steps", "2"}, "--steps must be an even number"},
        {{"bathtub", "--ideal", "--channel", "long", "--steps", "l6"}, "--steps: 'l6' is not a number"},
        {{"bathtub", "--ideal", "--channel", "long", "--steps", "16.5"}, "is not an integer"},
        {{"bathtub", "--ideal", "--channel", "long", "--steps"}, "option --steps needs a value"},
        {{"bathtub", "--ideal", "--channel", "long", "--bits", "100000"}, "--bits belongs to prbs and bench"},
        {{"bathtub", "--ideal", "--channel", "long", "--poly", "31"}, "--poly belongs to prbs and bench"},
        {{"bathtub", "--ideal", "--channel", "long", "--phase", "0"}, "unknown option --phase"},
        {{"bathtub", "--channel", "long"}, "give exactly one of --tables FOLDER and --ideal"},
        {{"bathtub", "--channel", "long", "--tables", nowhere}, "/nowhere/setup.txt: missing table"},
        {{"prbs", "--ideal", "--channel", "long", "--steps", "16"}, "--steps belongs to bathtub"},
    };
    for (const auto& c : cases) {
        CAPTURE(c.message);
        std::ostringstream out, err;
        CHECK(tx_model(c.args, out, err) == 1);
        CHECK(err.str().find(c.message) != std::string::npos);
        CHECK(out.str().find("bathtub_") == std::string::npos);
    }
}

#include <doctest/doctest.h>

#include "edges.hpp"
#include "lane_eye.hpp"
#include "stateye.hpp"
#include "test_support.hpp"

#include <cmath>
#include <fstream>
#include <map>
#include <sstream>

using namespace model;

namespace {

const double ui = default_ui_s;

double bump(double x, double width) { return std::exp(-x * x / (2 * width * width)); }

// mean pulse against time in UI from the main cursor, with a tail of both signs to 7 UI
double pulse(double x)
{
    return 0.1 * bump(x, 0.3) + 0.03 * bump(x - 1, 0.5) - 0.012 * bump(x - 3, 0.8) + 0.006 * bump(x - 5.5, 1.0);
}

// rising edges settle faster than falling ones, so every transition adds the same bump, and each
// window moves its rising edges by its own share of a UI
double odd(double x) { return 0.01 * bump(x - 0.2, 0.3); }
const double rising_shift[4] = {0.03, -0.02, 0.05, 0};

double recent_of(double x, int window, int state)
{
    double y = 0;
    for (int i = 0; i < 4; ++i) {
        int now = state_symbol(state, i), before = state_symbol(state, i + 1);
        if (now == before)
            continue;
        y += odd(x + i);
        if (now > 0)
            y -= rising_shift[window] * (pulse(x + i + 1e-4) - pulse(x + i - 1e-4)) / 2e-4;
    }
    return y;
}

// eight cursors at time t (s) from the main cursor
WindowCursors short_response(double t)
{
    const double x = t / ui, dx = 1e-4;
    WindowCursors windows;
    for (int w = 0; w < 4; ++w) {
        EdgeCursors& c = windows[w];
        c.time = t;
        c.window = w;
        c.offset = 0.001;
        for (int j = 0; j < 8; ++j) {
            c.h.push_back(pulse(x + j));
            c.dh.push_back((pulse(x + j + dx) - pulse(x + j - dx)) / (2 * dx * ui));
        }
        for (int s = 0; s < 32; ++s) {
            c.recent[s] = recent_of(x, w, s);
            c.recent_slope[s] = (recent_of(x + dx, w, s) - recent_of(x - dx, w, s)) / (2 * dx * ui);
        }
    }
    return windows;
}

// every window and every history of all eight bits, each sample with its state's slope
struct Enumerated {
    std::vector<double> level, sigma;
    std::vector<int> one;

    Enumerated(const WindowCursors& windows, double sigma_v, double jitter_s)
    {
        for (const EdgeCursors& c : windows)
            for (int history = 0; history < (256 << c.ahead.size()); ++history) {
                double y = c.offset + c.recent[history & 31];
                for (int j = 0; j < 8; ++j)
                    y += c.h[j] * ((history >> j) & 1 ? 1 : -1);
                for (size_t i = 0; i < c.ahead.size(); ++i)
                    y += c.ahead[i] * ((history >> (8 + i)) & 1 ? 1 : -1);
                double slope = state_slope(c, history & 31);
                level.push_back(y);
                sigma.push_back(std::sqrt(sigma_v * sigma_v + jitter_s * jitter_s * slope * slope));
                one.push_back(history & 1);
            }
    }

    // ln of the mean over the rail's histories of its share beyond v
    double log_rail(double v, bool rail) const
    {
        double largest = -1e300, sum = 0;
        std::vector<double> terms;
        for (size_t k = 0; k < level.size(); ++k)
            if (one[k] == int(rail)) {
                terms.push_back(log_q((rail ? level[k] - v : v - level[k]) / sigma[k]));
                largest = std::max(largest, terms.back());
            }
        for (double term : terms)
            sum += std::exp(term - largest);
        return largest + std::log(sum / double(terms.size()));
    }

    double log10_ber() const
    {
        double one_rail = log_rail(0, true), zero_rail = log_rail(0, false);
        double larger = std::max(one_rail, zero_rail);
        return (larger + std::log(0.5 * (std::exp(one_rail - larger) + std::exp(zero_rail - larger)))) /
               std::log(10.0);
    }

    double contour(bool rail, double log10_probability) const
    {
        double low = -0.5, high = 0.5;
        for (int i = 0; i < 80; ++i) {
            double middle = 0.5 * (low + high);
            bool above = log_rail(middle, rail) > log10_probability * std::log(10.0);
            (above == rail ? high : low) = middle;
        }
        return 0.5 * (low + high);
    }
};

// the worked worst case: 10 cursors, J = 7 because the tail beyond j = 7 is 1.4 mV and beyond
// j = 6 is 2.9 mV
WindowCursors worked(double recent_two, double recent_three)
{
    const std::vector<double> h = {0.1, 0.03, -0.01, 0.008, 0.004, 0.003, -0.0025, 0.0015, 0.001, 0.0004};
    WindowCursors windows;
    for (int w = 0; w < 4; ++w) {
        windows[w].window = w;
        windows[w].h = h;
        windows[w].dh.assign(h.size(), 0);
    }
    windows[2].recent.fill(recent_two);
    windows[3].recent.fill(recent_three);
    return windows;
}

std::string text_of(const std::vector<uint8_t>& bits)
{
    std::string text;
    for (uint8_t bit : bits)
        text += char('0' + bit);
    return text;
}

}  // namespace

TEST_CASE("earlier cursors convolved on the grid: a known three-cursor distribution")
{
    // 0.1, 0.05 and 0.02 mV are whole grid steps, so every one of the eight sums lands on a bin
    std::vector<double> h = {1, 1, 1, 1, 1, 1e-4, 5e-5, 2e-5};
    IsiDistribution isi = isi_distribution(h, 5);
    double total = 0, mean = 0;
    for (size_t k = 0; k < isi.probability.size(); ++k) {
        total += isi.probability[k];
        mean += isi.probability[k] * isi.voltage(long(k));
    }
    CHECK(total == doctest::Approx(1).epsilon(1e-12));
    CHECK(std::abs(mean) < 1e-12);
    for (double sum : {1.7e-4, 1.3e-4, 0.7e-4, 0.3e-4, -0.3e-4, -0.7e-4, -1.3e-4, -1.7e-4}) {
        CAPTURE(sum);
        long bin = isi.origin + std::lround(sum / isi.grid);
        CHECK(isi.probability[bin] == doctest::Approx(0.125).epsilon(1e-9));
    }

    // a cursor between grid points is split so that the mean stays exact: 0.013 mV is 1.3 steps
    IsiDistribution split = isi_distribution({1, 1, 1, 1, 1, 1.3e-5}, 5);
    CHECK(split.probability[split.origin + 1] == doctest::Approx(0.35));
    CHECK(split.probability[split.origin + 2] == doctest::Approx(0.15));
    CHECK(split.probability[split.origin - 1] == doctest::Approx(0.35));
    CHECK(split.probability[split.origin - 2] == doctest::Approx(0.15));
}

TEST_CASE("statistical eye of eight cursors with unequal edges against every history enumerated")
{
    const StatNoise noise{2e-3, 0.625e-12, 1e-12};
    for (double phase : {-0.3, -0.1, 0.0, 0.15, 0.3}) {
        CAPTURE(phase);
        WindowCursors windows = short_response(phase * ui);
        Enumerated every(windows, noise.sigma_v, noise.jitter_s());

        // 0.02 decade and 0.01 mV: each of the three earlier cursors is split over two grid points
        CHECK(std::abs(stat_log10_ber(windows, noise) - every.log10_ber()) < 0.02);
        for (double probability : {-12.0, -15.0}) {
            CAPTURE(probability);
            CHECK(std::abs(rail_contour(windows, noise, true, probability) - every.contour(true, probability)) < 1e-5);
            CHECK(std::abs(rail_contour(windows, noise, false, probability) - every.contour(false, probability)) <
                  1e-5);
        }
    }

    // the rate moves over the sweep: the worked phases are not all alike
    CHECK(stat_log10_ber(short_response(0.3 * ui), noise) > stat_log10_ber(short_response(0), noise) + 3);
}

WindowCursors with_ahead(WindowCursors windows, const std::vector<double>& ahead)
{
    for (EdgeCursors& window : windows) {
        window.ahead = ahead;
        window.dahead.assign(ahead.size(), 0);
    }
    return windows;
}

TEST_CASE("the later bits' cursors join the earlier ones in the convolution and the worst case")
{
    const StatNoise noise{2e-3, 0.625e-12, 1e-12};
    WindowCursors plain = short_response(0.1 * ui);
    WindowCursors windows = with_ahead(plain, {0.004, -0.0015});
    Enumerated every(windows, noise.sigma_v, noise.jitter_s());
    const double rate = stat_log10_ber(windows, noise);
    CHECK(std::abs(rate - every.log10_ber()) < 0.02);
    CHECK(rate > stat_log10_ber(plain, noise) + 1);
    for (bool rail : {true, false}) {
        CAPTURE(rail);
        CHECK(std::abs(rail_contour(windows, noise, rail, -12) - every.contour(rail, -12)) < 1e-5);
    }
    CHECK(worst_case_eye(windows) == doctest::Approx(worst_case_eye(plain) - 2 * 0.0055));

    // on the worked sequence each target is followed by the later bit that hurts it, so the
    // sequence reaches the worst case
    const WindowCursors ahead = with_ahead(worked(-0.005, 0.004), {0.002});
    WorstSequence worst = worst_sequence(ahead);
    CHECK(worst.later == 1);
    CHECK(text_of(worst.bits) == "000" "0100010" "1" "0" "1011101" "0" "1");
    CHECK(worst.one_index == 10);
    CHECK(worst.zero_index == 19);
    CHECK(worst.one == doctest::Approx(0.0326));
    CHECK(worst.zero == doctest::Approx(-0.0356));
    CHECK(worst.one_later == doctest::Approx(-0.002));
    CHECK(worst.zero_later == doctest::Approx(0.002));

    // the one's later bit stands at j = 8 of the zero's history, in the tail beyond J, where the
    // worst case has the 1 mV cursor at its worst sign
    CHECK(worst.one - worst.zero == doctest::Approx(worst_case_eye(ahead) + 0.002));
    CHECK(!failure_of([] { worst_sequence(with_ahead(worked(0, 0), {std::nan("")})); }).empty());
    CHECK(!failure_of([&] { stat_log10_ber(with_ahead(plain, {0.001, INFINITY}), noise); }).empty());
    WindowCursors uneven = windows;
    uneven[2].dahead.pop_back();
    CHECK(failure_of([&] { stat_log10_ber(uneven, noise); }).find("differ in length") != std::string::npos);
}

TEST_CASE("a doubled noise or a dropped jitter term shows in the rate")
{
    const StatNoise noise{2e-3, 0.625e-12, 1e-12};
    WindowCursors windows = short_response(0.2 * ui);
    const double rate = stat_log10_ber(windows, noise);
    CHECK(std::abs(rate - Enumerated(windows, 2e-3, noise.jitter_s()).log10_ber()) < 0.02);

    // each wrong reading lies many tolerances away
    CHECK(std::abs(rate - Enumerated(windows, 4e-3, noise.jitter_s()).log10_ber()) > 1);
    CHECK(std::abs(rate - Enumerated(windows, 2e-3, 0.625e-12).log10_ber()) > 0.3);
    CHECK(std::abs(rate - Enumerated(windows, 2e-3, 1e-12).log10_ber()) > 0.1);
    CHECK(std::abs(rate - Enumerated(windows, 2e-3, 1.625e-12).log10_ber()) > 0.1);

    // and the eye's own figures move the right way
    StatNoise doubled = noise, slicer_only = noise;
    doubled.sigma_v *= 2;
    slicer_only.transmitter_jitter_s = 0;
    CHECK(stat_log10_ber(windows, doubled) > rate + 1);
    CHECK(stat_log10_ber(windows, slicer_only) < rate - 0.3);
    CHECK(rail_contour(windows, doubled, true, -12) < rail_contour(windows, noise, true, -12) - 5e-3);
}

TEST_CASE("statistical eye sweep: best phase, widths, heights and the worst case")
{
    const StatNoise noise{1e-3, 0.625e-12, 1e-12};
    StatEye eye = statistical_eye(short_response, 0, ui, noise, 64);
    REQUIRE(eye.tub.phase_ui.size() == 65);
    CHECK(eye.tub.phase_ui[1] - eye.tub.phase_ui[0] == doctest::Approx(1.0 / 64));
    CHECK(eye.tub.log10_ber.front() > -3);
    CHECK(eye.tub.log10_ber.back() > -3);
    CHECK(eye.log10_ber < -40);
    CHECK(floored_log10(eye.log10_ber) == -40);
    size_t lowest = 0;
    for (size_t k = 0; k < eye.tub.log10_ber.size(); ++k)
        if (eye.tub.log10_ber[k] < eye.tub.log10_ber[lowest])
            lowest = k;
    CHECK(eye.best_time == doctest::Approx(eye.tub.phase_ui[lowest] * ui));
    CHECK(eye.log10_ber == eye.tub.log10_ber[lowest]);

    // the 1e-15 eye lies inside the 1e-12 eye, which lies inside the noise-free worst case, and
    // every figure at the best phase matches the enumeration there
    CHECK(eye.width_1e15_ui < eye.width_1e12_ui);
    CHECK(eye.width_1e12_ui > 0.2);
    CHECK(eye.width_1e12_ui < 1);
    CHECK(eye.height_1e15 < eye.height_1e12);
    Enumerated every(eye.best, noise.sigma_v, noise.jitter_s());
    CHECK(std::abs(eye.height_1e12 - (every.contour(true, -12) - every.contour(false, -12))) < 2e-5);
    double lowest_one = 1, highest_zero = -1;
    for (size_t k = 0; k < every.level.size(); ++k)
        (every.one[k] ? lowest_one : highest_zero) =
            every.one[k] ? std::min(lowest_one, every.level[k]) : std::max(highest_zero, every.level[k]);
    CHECK(eye.worst_one == doctest::Approx(lowest_one).epsilon(1e-12));
    CHECK(eye.worst_zero == doctest::Approx(highest_zero).epsilon(1e-12));
    CHECK(eye.worst_eye == doctest::Approx(lowest_one - highest_zero).epsilon(1e-12));
    CHECK(eye.height_1e12 < eye.worst_eye + 2 * 7 * noise.sigma_v);
    CHECK(eye.cursors == 8);

    // the floor
    CHECK(floored_log10(-12.5) == -12.5);
    CHECK(floored_log10(-133) == -40);
}

TEST_CASE("worst-case sequence of a worked response, the worst one and zero in either window")
{
    // window 2 lowers every sample by 5 mV and window 3 raises it by 4 mV, so the one goes in
    // window 2 and the zero in window 3
    WorstSequence worst = worst_sequence(worked(-0.005, 0.004));
    CHECK(worst.cursors == 7);
    CHECK(worst.one_window == 2);
    CHECK(worst.zero_window == 3);
    CHECK(worst.one_state == 0b00101);
    CHECK(worst.zero_state == 0b11010);
    CHECK(worst.one_pad == 3);
    CHECK(worst.zero_pad == 1);
    CHECK(text_of(worst.bits) == "000" "0100010" "1" "1" "1011101" "0");
    CHECK(worst.one_index == 10);
    CHECK(worst.zero_index == 19);
    CHECK(worst.one == doctest::Approx(0.0346));
    CHECK(worst.zero == doctest::Approx(-0.0356));
    CHECK(worst_case_eye(worked(-0.005, 0.004)) == doctest::Approx(0.0702));

    // the other order
    WorstSequence swapped = worst_sequence(worked(0.004, -0.005));
    CHECK(swapped.one_window == 3);
    CHECK(swapped.zero_window == 2);
    CHECK(swapped.one_pad == 0);
    CHECK(swapped.zero_pad == 3);
    CHECK(text_of(swapped.bits) == "0100010" "1" "011" "1011101" "0");
    CHECK(swapped.one_index == 7);
    CHECK(swapped.zero_index == 18);
    CHECK(swapped.one == doctest::Approx(0.0346));
    CHECK(swapped.zero == doctest::Approx(-0.0356));

    // the sequence reads back as the lane's bits
    const std::string path = std::string(MODEL_SCRATCH) + "/worst_bits.txt";
    std::ofstream(path) << text_of(worst.bits) << "\n";
    CHECK(read_lane_bits(path) == worst.bits);
}

TEST_CASE("statistical eye and worst-case sequence fail on a missing or garbled response")
{
    WindowCursors good = short_response(0);
    const StatNoise noise;
    CHECK(failure_of([&] { stat_log10_ber(good, noise); }).empty());

    WindowCursors nan = good;
    nan[1].h[6] = std::nan("");
    CHECK(failure_of([&] { stat_log10_ber(nan, noise); }).find("not a finite number") != std::string::npos);
    CHECK(failure_of([&] { worst_sequence(nan); }).find("not a finite number") != std::string::npos);

    WindowCursors slope = good;
    slope[3].recent_slope[7] = INFINITY;
    CHECK(failure_of([&] { rail_contour(slope, noise, true, -12); }).find("not a finite number") != std::string::npos);

    WindowCursors empty = good;
    empty[0].h.clear();
    empty[0].dh.clear();
    CHECK(failure_of([&] { stat_log10_ber(empty, noise); }).find("fewer than five cursors") != std::string::npos);
    CHECK(failure_of([&] { worst_sequence(empty); }).find("fewer than five cursors") != std::string::npos);
    CHECK(failure_of([&] { worst_case_eye(empty); }).find("fewer than five cursors") != std::string::npos);

    WindowCursors short_slopes = good;
    short_slopes[2].dh.pop_back();
    CHECK(failure_of([&] { stat_log10_ber(short_slopes, noise); }).find("differ in length") != std::string::npos);

    WindowCursors misplaced = good;
    misplaced[1].window = 2;
    CHECK(failure_of([&] { stat_log10_ber(misplaced, noise); }).find("given for window 1") != std::string::npos);

    StatNoise silent = noise;
    silent.sigma_v = 0;
    CHECK(failure_of([&] { stat_log10_ber(good, silent); }).find("noise above zero") != std::string::npos);
    StatNoise garbled = noise;
    garbled.transmitter_jitter_s = std::nan("");
    CHECK(!failure_of([&] { stat_log10_ber(good, garbled); }).empty());

    CHECK(!failure_of([&] { statistical_eye(short_response, 0, ui, noise, 7); }).empty());
    CHECK(!failure_of([&] { statistical_eye([&](double) { return nan; }, 0, ui, noise, 8); }).empty());
    CHECK(!failure_of([] { isi_distribution({1, 1, 1, 1, 1, std::nan("")}, 5); }).empty());
}

TEST_CASE("tx_model worst writes the sequence as the lane's bits and prints its figures")
{
    const std::string path = std::string(MODEL_SCRATCH) + "/worst_long.txt";
    std::ostringstream out, err;
    int status = tx_model({"worst", "--ideal", "--channel", "long", "--post-code", "16", "--out", path}, out, err);
    CAPTURE(err.str());
    REQUIRE(status == 0);

    std::map<std::string, double> figures;
    std::istringstream lines(out.str());
    std::string line, previous;
    while (std::getline(lines, line)) {
        auto equals = line.find(" = ");
        if (line.rfind("# ", 0) != 0) {
            REQUIRE(equals != std::string::npos);
            const std::string name = line.substr(0, equals);
            figures[name] = std::stod(line.substr(equals + 3));
            if (name.rfind("worst_", 0) == 0)
                CHECK(previous.rfind("# " + name, 0) == 0);
        }
        previous = line;
    }
    std::vector<uint8_t> bits = read_lane_bits(path);
    CHECK(double(bits.size()) == figures.at("worst_bits"));
    CHECK(figures.at("worst_cursors") > 5);
    CHECK(figures.at("worst_later_bits") >= 1);
    CHECK(bits.size() >= 2 * (figures.at("worst_cursors") + figures.at("worst_later_bits")) + 2);
    CHECK(bits[bits.size() - 1 - size_t(figures.at("worst_later_bits"))] == 0);
    CHECK(figures.at("worst_one_mv") > 0);
    CHECK(figures.at("worst_zero_mv") < 0);
    CHECK(figures.at("worst_eye_mv") == doctest::Approx(figures.at("worst_one_mv") - figures.at("worst_zero_mv")));
}

TEST_CASE("tx_model worst fails on a missing or garbled option")
{
    const std::string path = std::string(MODEL_SCRATCH) + "/worst_bad.txt";
    struct Case {
        std::vector<std::string> args;
        const char* message;
    } cases[] = {
        {{"worst", "--ideal", "--channel", "long", "--post-code", "16"}, "worst needs --post-code N and --out FILE"},
        {{"worst", "--ideal", "--channel", "long", "--out", path}, "worst needs --post-code N and --out FILE"},
        {{"worst", "--ideal", "--channel", "long", "--post-code", "24", "--out", path}, "--post-code must lie between"},
        {{"worst", "--ideal", "--channel", "long", "--post-code", "x", "--out", path}, "is not a number"},
        {{"worst", "--ideal", "--channel", "wide", "--post-code", "3", "--out", path},
         "--channel must be short or long"},
        {{"worst", "--ideal", "--channel", "long", "--post-code", "3", "--out", path, "--bits", "100000"},
         "--bits belongs to prbs and bench"},
        {{"worst", "--ideal", "--channel", "long", "--post-code", "3", "--out", "/nonexistent/folder/bits.txt"},
         "cannot write the worst-case sequence"},
        {{"prbs", "--ideal", "--channel", "long", "--out", path}, "--out belongs to tables and worst"},
        {{"bench", "--ideal", "--post-code", "3"}, "--post-code belongs to lane and worst"},
    };
    for (const auto& c : cases) {
        CAPTURE(c.message);
        std::ostringstream out, err;
        CHECK(tx_model(c.args, out, err) == 1);
        CHECK(err.str().find(c.message) != std::string::npos);
        CHECK(out.str().find("worst_eye_mv") == std::string::npos);
    }
}

TEST_CASE("a channel's cursors are the edge model's in each window, with the edge table's residual as jitter")
{
    Source source;
    source.tables = ideal_tables(IdealBlocks{});
    source.tables.edges.random_jitter_s = 2e-12;
    source.tables.edges.deviation_s[1][1][0] = 3e-12;
    ChannelCursors cursors = channel_cursors(source, "long", 16);
    CHECK(cursors.transmitter_jitter_s == 2e-12);
    StatNoise noise = stat_noise(source, cursors);
    CHECK(noise.jitter_s() == doctest::Approx(std::sqrt(0.625 * 0.625 + 4) * 1e-12));

    const double time = cursors.centre_time + 0.1 * source.tables.ui_s;
    FarEndSteps steps(source.tables.steps, source.tables.channel("long"), source.tables.ui_s);
    WindowCursors windows = cursors.at(time);
    WindowCursors half = channel_cursors(source, "long", 16, 0.5).at(time);
    for (int w = 0; w < 4; ++w) {
        CAPTURE(w);
        EdgeCursors direct = edge_cursors(steps, source.tables.edges, 16, time, w);
        CHECK(windows[w].window == w);
        CHECK(windows[w].h == direct.h);
        CHECK(windows[w].ahead == direct.ahead);
        CHECK(windows[w].recent == direct.recent);
        CHECK(half[w].h[0] == doctest::Approx(0.5 * direct.h[0]));
        CHECK(half[w].ahead[0] == doctest::Approx(0.5 * direct.ahead[0]));
        CHECK(half[w].recent[5] == doctest::Approx(0.5 * direct.recent[5]));
    }
    CHECK(windows[1].recent != windows[0].recent);

    // the residual raises the rate on the eye's wall
    StatNoise slicer_only = noise;
    slicer_only.transmitter_jitter_s = 0;
    for (double phase : {-0.2, 0.2}) {
        CAPTURE(phase);
        WindowCursors wall = cursors.at(cursors.centre_time + phase * source.tables.ui_s);
        CHECK(stat_log10_ber(wall, noise) > stat_log10_ber(wall, slicer_only) + 2);
    }
    CHECK(!failure_of([&] { channel_cursors(source, "long", 16, 0); }).empty());
}

TEST_CASE("tx_model bench prints the statistical eye's figures, each after its assumptions")
{
    std::ostringstream out, err;
    REQUIRE(tx_model({"bench", "--ideal", "--bits", "20000"}, out, err) == 0);
    const std::string text = out.str();
    for (const char* name : {"log10_ber_long", "eye_height_1e12_long_mv", "eye_width_1e12_long_ui",
                             "eye_height_1e15_long_mv", "eye_width_1e15_long_ui", "worst_eye_long_mv"}) {
        CAPTURE(name);
        const auto at = text.find(std::string("\n") + name + " = ");
        REQUIRE(at != std::string::npos);
        const auto comment = text.rfind("\n# ", at - 1);
        const std::string line = text.substr(comment + 1, text.find('\n', comment + 1) - comment - 1);
        if (std::string(name) != "worst_eye_long_mv") {
            CHECK(line.find("128 states") != std::string::npos);
            CHECK(line.find("noise 1 mV rms, jitter 0.625 and 0 ps rms") != std::string::npos);
            CHECK(line.find("0.01 mV grid") != std::string::npos);
            CHECK(line.find("floor 1e-40") != std::string::npos);
        }
    }
    CHECK(text.find("\nlog10_ber_long = -40\n") != std::string::npos);
    CHECK(text.find("# log10_ber_long is floored: the estimate is ") != std::string::npos);
    CHECK(text.find("\neye_height_long_mv = ") != std::string::npos);
    CHECK(text.find("bits of PRBS-31") != std::string::npos);
}

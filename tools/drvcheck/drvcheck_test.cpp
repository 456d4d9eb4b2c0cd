#define DOCTEST_CONFIG_IMPLEMENT_WITH_MAIN
#include <doctest/doctest.h>

#include "drvcheck.hpp"

#include <cmath>
#include <fstream>
#include <sstream>

using namespace drvcheck;

namespace {

const std::string cases = DRVCHECK_CASES;
const double vdd = 0.7;
const double ps = 1e-12;

doctest::Approx near(double expected, double tolerance = 1e-3)
{
    return doctest::Approx(expected).epsilon(tolerance).scale(0);
}

struct Edge {
    double at;
    double to;
};

// piecewise-linear levels with 10 ps ramps
double level(const std::vector<Edge>& edges, double start, double t)
{
    double value = start;
    for (const auto& e : edges) {
        if (t <= e.at)
            break;
        value = t >= e.at + 10 * ps ? e.to : value + (e.to - value) * (t - e.at) / (10 * ps);
    }
    return value;
}

struct Bench {
    std::vector<double> time, main_in, post_in, main_out, post_out;
};

// main edges at 100, 500, 900, 1300 ps and post edges at 300, 700, 1100, 1500 ps, in the order that
// the skew bench drives them, so each tap switches with the other input low and high in both directions
Bench bench(double main_rise, double main_fall, double post_rise, double post_fall)
{
    std::vector<Edge> dm = {{100 * ps, vdd}, {500 * ps, 0}, {1300 * ps, vdd}, {1700 * ps, 0}};
    std::vector<Edge> dp = {{300 * ps, vdd}, {700 * ps, 0}, {900 * ps, vdd}, {1500 * ps, 0}};
    // the post tap carries the inverted bit: its output falls when dp rises
    std::vector<Edge> out_main, out_post;
    for (const auto& e : dm)
        out_main.push_back({e.at + (e.to > 0 ? main_rise : main_fall), e.to > 0 ? 0.3 : -0.3});
    for (const auto& e : dp)
        out_post.push_back({e.at + (e.to > 0 ? post_fall : post_rise), e.to > 0 ? -0.1 : 0.1});
    Bench b;
    for (double t = 0; t <= 2000 * ps; t += 0.5 * ps) {
        b.time.push_back(t);
        b.main_in.push_back(level(dm, 0, t));
        b.post_in.push_back(level(dp, 0, t));
        b.main_out.push_back(level(out_main, -0.3, t));
        b.post_out.push_back(level(out_post, 0.1, t));
    }
    return b;
}

}

TEST_CASE("steps find each edge's delay and the other input's state")
{
    auto b = bench(40 * ps, 42 * ps, 45 * ps, 41 * ps);
    auto main = steps(b.time, b.main_in, b.post_in, b.main_out, vdd / 2, 0, 150 * ps);
    REQUIRE(main.size() == 4);
    CHECK(main[0].output_rising);
    CHECK_FALSE(main[0].other_high);
    CHECK(main[0].delay() == near(40 * ps));
    CHECK_FALSE(main[1].output_rising);
    CHECK(main[1].other_high);
    CHECK(main[1].delay() == near(42 * ps));
    auto post = steps(b.time, b.post_in, b.main_in, b.post_out, vdd / 2, 0, 150 * ps);
    REQUIRE(post.size() == 4);
    CHECK_FALSE(post[0].output_rising);
    CHECK(post[0].delay() == near(41 * ps));
    CHECK(post[1].output_rising);
    CHECK(post[1].delay() == near(45 * ps));
}

TEST_CASE("skew is the worst difference over like edges, whichever tap is late")
{
    for (int order = 0; order < 2; ++order) {
        auto b = order ? bench(45 * ps, 41 * ps, 40 * ps, 42 * ps) : bench(40 * ps, 42 * ps, 45 * ps, 41 * ps);
        auto main = steps(b.time, b.main_in, b.post_in, b.main_out, vdd / 2, 0, 150 * ps);
        auto post = steps(b.time, b.post_in, b.main_in, b.post_out, vdd / 2, 0, 150 * ps);
        auto result = skew(main, post);
        CHECK(result.worst == near(5 * ps));
        CHECK(result.main_rise[0] == near(order ? 45 * ps : 40 * ps));
        CHECK(result.post_fall[1] == near(order ? 42 * ps : 41 * ps));
    }
}

TEST_CASE("a falling main edge is not compared with a rising post edge")
{
    auto b = bench(40 * ps, 60 * ps, 40 * ps, 60 * ps);
    auto result = skew(steps(b.time, b.main_in, b.post_in, b.main_out, vdd / 2, 0, 150 * ps),
                       steps(b.time, b.post_in, b.main_in, b.post_out, vdd / 2, 0, 150 * ps));
    CHECK(result.worst < 1e-15);
}

TEST_CASE("a missing case, crowded edges and a step outside the window fail")
{
    auto b = bench(40 * ps, 42 * ps, 45 * ps, 41 * ps);
    auto main = steps(b.time, b.main_in, b.post_in, b.main_out, vdd / 2, 0, 150 * ps);
    auto post = steps(b.time, b.post_in, b.main_in, b.post_out, vdd / 2, 0, 150 * ps);
    main.pop_back();
    CHECK_THROWS_AS(skew(main, post), Failure);
    CHECK_THROWS_AS(steps(b.time, b.main_in, b.post_in, b.main_out, vdd / 2, 0, 250 * ps), Failure);
    CHECK_THROWS_AS(steps(b.time, b.main_in, b.post_in, b.main_out, vdd / 2, 0, 30 * ps), Failure);
}

TEST_CASE("pad capacitance from an ac table")
{
    std::ifstream in(cases + "/ac_good.txt");
    REQUIRE(in);
    auto table = parse_ac(in, "ac_good.txt");
    CHECK(capacitance(table, "ip_im", 6e9, 1.0) == near(100e-15));
    CHECK(capacitance(table, "in_im", 6e9, 1.0) == near(50e-15));
    CHECK(capacitance(table, "in_im", 5.5e9, 1.0) == near(50e-15));
    CHECK(capacitance(table, "ip_im", 6e9, 2.0) == near(50e-15));
    CHECK_THROWS_AS(capacitance(table, "ip_im", 8e9, 1.0), Failure);
    CHECK_THROWS_AS(capacitance(table, "ip_re", 6e9, 1.0), Failure);
}

TEST_CASE("garbled, truncated and missing ac tables fail")
{
    for (const char* name : {"ac_garbled.txt", "ac_truncated.txt"}) {
        std::ifstream in(cases + "/" + name);
        REQUIRE(in);
        CHECK_THROWS_AS(parse_ac(in, name), Failure);
    }
    std::istringstream empty("");
    CHECK_THROWS_AS(parse_ac(empty, "empty"), Failure);
    std::ostringstream out, err;
    CHECK(run({"cpad", "--ac", cases + "/absent.txt", "--frequency", "6e9", "--pad", "c=ip_im"}, out, err) == 1);
    CHECK(out.str().empty());
    CHECK(run({"cpad", "--ac", cases + "/ac_good.txt", "--frequency", "6e9", "--pad", "cpad_ff=ip_im"}, out, err) ==
          0);
    CHECK(out.str() == "cpad_ff = 100\n");
}

TEST_CASE("swing and edges of a settled 1, 0, 1")
{
    const std::string path = "build/obj/drvcheck/swing_case.txt";
    {
        std::ofstream file(path);
        file << "time vdiff\n";
        // 0.2 V to -0.2 V in 20 ps from 100 ps, back to 0.19 V in 40 ps from 300 ps
        for (double t = 0; t <= 500 * ps; t += 0.5 * ps) {
            double v = level({{100 * ps, -0.2}}, 0.2, t);
            if (t > 300 * ps)
                v = t >= 340 * ps ? 0.19 : -0.2 + 0.39 * (t - 300 * ps) / (40 * ps);
            else if (t > 100 * ps)
                v = t >= 120 * ps ? -0.2 : 0.2 - 0.4 * (t - 100 * ps) / (20 * ps);
            file << t << " " << v << "\n";
        }
    }
    std::ostringstream out, err;
    REQUIRE(run({"swing", "--wave", path, "--column", "vdiff", "--high", "90e-12", "--low", "290e-12", "--again",
                 "490e-12"},
                out, err) == 0);
    CHECK(out.str() == "vppd = 0.4\npad_fall_ps = 16\npad_rise_ps = 32\n");
    std::ostringstream out2;
    CHECK(run({"swing", "--wave", path, "--column", "vdiff", "--high", "290e-12", "--low", "90e-12", "--again",
               "490e-12"},
              out2, err) == 1);
}

TEST_CASE("differential inputs cross at zero")
{
    auto b = bench(40 * ps, 42 * ps, 45 * ps, 41 * ps);
    for (auto* input : {&b.main_in, &b.post_in})
        for (auto& v : *input)
            v = 2 * v - vdd;
    auto result = skew(steps(b.time, b.main_in, b.post_in, b.main_out, 0, 0, 150 * ps),
                       steps(b.time, b.post_in, b.main_in, b.post_out, 0, 0, 150 * ps));
    CHECK(result.worst == near(5 * ps));
    CHECK(steps(b.time, b.main_in, b.post_in, b.main_out, 2 * vdd, 0, 150 * ps).empty());
}

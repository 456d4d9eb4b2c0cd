#include <doctest/doctest.h>

#include "ideal.hpp"
#include "lane_eye.hpp"

#include <sstream>

using namespace model;

namespace {

const std::string lane_cases = std::string(MODEL_CASES) + "/lane";
const double cursor = 1000e-12;

// 5 mV a UI before the cursor, 100 mV at it, 20 mV a UI after, straight lines between
double hat(double t)
{
    const double knots[] = {0, 0.005, 0.1, 0.02, 0};
    double position = (t - cursor) / default_ui_s + 2;
    if (position <= 0 || position >= 4)
        return 0;
    int lower = int(position);
    double share = position - lower;
    return knots[lower] + share * (knots[lower + 1] - knots[lower]);
}

// the hat as the short channel's pulse, no Vs current, codes of the tables (swing ratio 1)
Tables hat_tables()
{
    Tables tables = ideal_tables(IdealBlocks());
    tables.pulse_short.path = "hat pulse";
    tables.pulse_short.start = 0;
    tables.pulse_short.step = 0.5e-12;
    tables.pulse_short.volts.clear();
    for (int i = 0; i <= 5000; ++i)
        tables.pulse_short.volts.push_back(-0.125 + 2 * hat(i * 0.5e-12));
    for (auto& row : tables.vs_current.amps)
        row.fill(0);
    return tables;
}

LaneEyeSetup hat_setup(long compare)
{
    LaneEyeSetup setup;
    setup.channel = "short";
    setup.lead_in = 8;
    setup.compare = compare;
    setup.pu_code = 81;
    setup.pd_code = 81;
    return setup;
}

std::vector<uint8_t> repeat(const std::string& pattern, int times)
{
    std::vector<uint8_t> bits;
    for (int i = 0; i < times; ++i)
        for (char c : pattern)
            bits.push_back(uint8_t(c - '0'));
    return bits;
}

}  // namespace

TEST_CASE("lane eye of a known pulse over a given bit sequence, in two orders")
{
    Tables tables = hat_tables();
    REQUIRE(tables.setup.pu_code == 81);
    REQUIRE(tables.setup.pd_code == 81);

    // Alternating bits: at x UI from the cursor every one reads 75 - 150 |x| mV, so the eye is
    // 150 mV at the cursor and open over (-0.5, 0.5) UI, 125 steps of 0.5 ps.
    LaneEye eye = lane_eye(tables, repeat("01", 40), hat_setup(64));
    CHECK(eye.bits == 64);
    CHECK(eye.errors == 0);
    CHECK(eye.height == doctest::Approx(0.150).epsilon(1e-6));
    CHECK(eye.latency * 1e12 == doctest::Approx(1000).epsilon(1e-9));
    CHECK(eye.width_ui == doctest::Approx(1.0).epsilon(1e-9));
    CHECK(eye.swing_ratio == doctest::Approx(1).epsilon(1e-9));
    CHECK(eye.ripple_v == 0);

    // The same bits in pairs: after the cursor the first one of a pair reads 85 + 30 x mV and
    // the second 115 - 200 x mV, so the best phase on the 0.5 ps grid is 8 ps (x = 0.128) and the
    // eye 2 (85 + 30 x 0.128) = 177.68 mV.
    LaneEye pairs = lane_eye(tables, repeat("0011", 20), hat_setup(64));
    CHECK(pairs.errors == 0);
    CHECK(pairs.height == doctest::Approx(0.17768).epsilon(1e-6));
    CHECK(pairs.latency * 1e12 == doctest::Approx(1008).epsilon(1e-9));
}

TEST_CASE("lane eye takes the post tap by its symbols and the trim codes by the swing")
{
    Tables tables = hat_tables();
    LaneEyeSetup setup = hat_setup(64);

    // Pairs at post code 16 send 1, 0.5, -1, -0.5 for the bits 1 1 0 0. Before the cursor the
    // first one reads 92.5 + 157.5 x mV and the second 65 - 27.5 x mV, so the best phase on the
    // grid is -9 ps (x = -0.144) and the eye 2 (65 + 27.5 x 0.144) = 137.92 mV.
    setup.post_code = 16;
    LaneEye pairs = lane_eye(tables, repeat("0011", 20), setup);
    CHECK(pairs.height == doctest::Approx(0.13792).epsilon(1e-6));
    CHECK(pairs.latency * 1e12 == doctest::Approx(991).epsilon(1e-9));

    // a weaker trim code lowers the swing and the eye by the same ratio
    setup.post_code = 0;
    setup.pu_code = setup.pd_code = 40;
    LaneEye weak = lane_eye(tables, repeat("01", 40), setup);
    CHECK(weak.swing_ratio < 0.9);
    CHECK(weak.height == doctest::Approx(0.150 * weak.swing_ratio).epsilon(1e-6));
}

TEST_CASE("a missing, garbled or short bits file stops the lane eye")
{
    Tables tables = hat_tables();
    std::ostringstream out, err;

    CHECK_THROWS_WITH_AS(read_lane_bits(lane_cases + "/nowhere.txt"), doctest::Contains("missing bits file"),
                         Failure);
    CHECK_THROWS_WITH_AS(read_lane_bits(lane_cases + "/garbled_bits.txt"),
                         doctest::Contains("garbled_bits.txt:3: '2' is not a bit"), Failure);
    CHECK_THROWS_WITH_AS(read_lane_bits(lane_cases + "/empty_bits.txt"), doctest::Contains("holds no bits"),
                         Failure);
    CHECK_THROWS_WITH_AS(lane_eye(tables, repeat("01", 30), hat_setup(64)), doctest::Contains("the file holds 60"),
                         Failure);
    CHECK_THROWS_AS(lane_eye(tables, repeat("1", 100), hat_setup(64)), Failure);

    CHECK(tx_model({"lane", "--ideal", "--channel", "long", "--bits", lane_cases + "/garbled_bits.txt", "--lead-in",
                    "16", "--compare", "100", "--pu-code", "81", "--pd-code", "81", "--post-code", "20"},
                   out, err) == 1);
    CHECK(err.str().find("is not a bit") != std::string::npos);
    CHECK(out.str().find(" = ") == std::string::npos);
    CHECK(tx_model({"lane", "--ideal", "--channel", "long", "--bits", lane_cases + "/garbled_bits.txt", "--lead-in",
                    "16", "--compare", "100", "--pu-code", "81", "--pd-code", "81", "--post-code", "24"},
                   out, err) == 1);
    CHECK(tx_model({"lane", "--ideal", "--channel", "long", "--lead-in", "16", "--compare", "100", "--pu-code", "81",
                    "--pd-code", "81", "--post-code", "20"},
                   out, err) == 1);
}

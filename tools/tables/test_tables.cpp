#define DOCTEST_CONFIG_IMPLEMENT_WITH_MAIN
#include <doctest/doctest.h>

#include "tables.hpp"

#include <cmath>
#include <stdexcept>

using namespace tables;

namespace {

const std::string cases = "tests/cases/tables/";

std::string failure_of(void (*action)())
{
    try {
        action();
    } catch (const std::runtime_error& failure) {
        return failure.what();
    }
    return "";
}

}  // namespace

TEST_CASE("wrdata reader takes names and columns")
{
    const Wrdata data = read_wrdata(cases + "wrdata_good.txt", 3);
    REQUIRE(data.names.size() == 3);
    CHECK(data.names[0] == "v-sweep");
    CHECK(data.names[2] == "@nm1[cgg]");
    CHECK(data.rows() == 3);
    CHECK(data.column("v-sweep")[1] == doctest::Approx(0.01));
    CHECK(data.column("i(vd)")[2] == doctest::Approx(-4e-6));
    CHECK(data.column("@nm1[cgg]")[0] == doctest::Approx(5e-17));
    CHECK_THROWS_AS(data.column("i(vg)"), std::runtime_error);
}

TEST_CASE("wrdata reader rejects bad files")
{
    CHECK(failure_of([] { read_wrdata(cases + "no_such_file.txt"); }).find("cannot open") !=
          std::string::npos);
    CHECK(failure_of([] { read_wrdata(cases + "wrdata_truncated.txt"); }).find("truncated") !=
          std::string::npos);
    CHECK(failure_of([] { read_wrdata(cases + "wrdata_short_row.txt"); }).find("2 fields") !=
          std::string::npos);
    CHECK(failure_of([] { read_wrdata(cases + "wrdata_garbled.txt"); }).find("not a number") !=
          std::string::npos);
    CHECK(failure_of([] { read_wrdata(cases + "wrdata_no_header.txt"); }).find("header") !=
          std::string::npos);
    CHECK(failure_of([] { read_wrdata(cases + "wrdata_header_only.txt"); }).find("no data") !=
          std::string::npos);
    CHECK(failure_of([] { read_wrdata(cases + "wrdata_good.txt", 4); }).find("expected 4") !=
          std::string::npos);
}

TEST_CASE("central difference of a quadratic is exact")
{
    std::vector<double> x, y;
    for (int i = 0; i <= 100; ++i) {
        x.push_back(i * 0.01);
        y.push_back(3 * x.back() * x.back() - x.back());
    }
    CHECK(central_difference(x, y, 0.5, 0.01) == doctest::Approx(2.0));
    CHECK(central_difference(x, y, 0.2, 0.02) == doctest::Approx(0.2));
    CHECK(interpolate(x, y, 0.505) == doctest::Approx(0.5 * (y[50] + y[51])));
    CHECK_THROWS_AS(interpolate(x, y, 1.1), std::runtime_error);
    CHECK_THROWS_AS(central_difference(x, y, 0.0, 0.01), std::runtime_error);
}

TEST_CASE("gm/id and gds of a square-law device")
{
    const double k = 1e-4, vt = 0.25, lambda = 0.5, vds = 0.2, dvds = 0.002, dvgs = 0.001;
    auto sweep = [&](double drain) {
        Sweep result;
        for (int i = 0; i <= 600; ++i) {
            const double vgs = 0.3 + i * dvgs;
            result.vgs.push_back(vgs);
            result.id.push_back(k * (vgs - vt) * (vgs - vt) * (1 + lambda * drain));
            result.cgg.push_back(50e-18 + 20e-18 * vgs);
            result.model_gm.push_back(2 * k * (vgs - vt) * (1 + lambda * drain));
            result.model_gds.push_back(k * (vgs - vt) * (vgs - vt) * lambda);
        }
        return result;
    };
    const std::vector<double> grid = {0.35, 0.45, 0.75};
    const auto rows = gmid_rows(vds, dvds, sweep(vds - dvds), sweep(vds), sweep(vds + dvds), grid, dvgs);
    REQUIRE(rows.size() == 3);

    CHECK(rows[0].gm_over_id == doctest::Approx(20.0).epsilon(1e-4));
    CHECK(rows[1].gm_over_id == doctest::Approx(10.0).epsilon(1e-4));
    CHECK(rows[2].gm_over_id == doctest::Approx(4.0).epsilon(1e-4));
    CHECK(rows[1].gm == doctest::Approx(2 * k * 0.2 * 1.1).epsilon(1e-4));
    CHECK(rows[1].id == doctest::Approx(k * 0.04 * 1.1).epsilon(1e-6));
    CHECK(rows[1].gds == doctest::Approx(k * 0.04 * lambda).epsilon(1e-4));
    CHECK(rows[2].gds == doctest::Approx(k * 0.25 * lambda).epsilon(1e-4));
    CHECK(rows[1].cgg == doctest::Approx(59e-18));
    CHECK(rows[1].vds == doctest::Approx(vds));
    CHECK(rows[1].vgs == doctest::Approx(0.45));

    CHECK(model_deviation(rows, sweep(vds)) < 1e-3);
    Sweep doubled = sweep(vds);
    for (double& gm : doubled.model_gm) gm *= 2;
    CHECK(model_deviation(rows, doubled) == doctest::Approx(0.5).epsilon(1e-3));
    Sweep halved = sweep(vds);
    for (double& gds : halved.model_gds) gds *= 0.5;
    CHECK(model_deviation(rows, halved) == doctest::Approx(1.0).epsilon(1e-3));

    // the sweeps swapped give a negative gds, which the values above must not match
    const auto swapped = gmid_rows(vds, dvds, sweep(vds + dvds), sweep(vds), sweep(vds - dvds), grid, dvgs);
    CHECK(swapped[1].gds == doctest::Approx(-k * 0.04 * lambda).epsilon(1e-4));
}

TEST_CASE("gm/id refuses a current of zero or below")
{
    Sweep flat;
    flat.vgs = {0.0, 0.5, 1.0};
    flat.id = {0.0, 0.0, 0.0};
    flat.cgg = {1e-17, 1e-17, 1e-17};
    CHECK_THROWS_AS(gmid_rows(0.1, 0.002, flat, flat, flat, {0.5}, 0.001), std::runtime_error);
}

namespace {

// straight segments between corner points, sampled every 0.1 ps
std::vector<double> piecewise(const std::vector<double>& t, const std::vector<std::pair<double, double>>& points)
{
    std::vector<double> x, y;
    for (const auto& [time, value] : points) {
        x.push_back(time);
        y.push_back(value);
    }
    std::vector<double> v;
    for (double time : t) v.push_back(interpolate(x, y, time));
    return v;
}

}  // namespace

TEST_CASE("fo4 measurement on known edges")
{
    std::vector<double> t;
    for (int i = 0; i <= 5000; ++i) t.push_back(i * 0.1e-12);
    const double ps = 1e-12;
    const auto vin = piecewise(t, {{0, 0}, {100 * ps, 0}, {110 * ps, 1}, {300 * ps, 1}, {310 * ps, 0}, {500 * ps, 0}});
    const auto vout = piecewise(t, {{0, 1}, {112 * ps, 1}, {132 * ps, 0}, {315 * ps, 0}, {355 * ps, 1}, {500 * ps, 1}});

    const Fo4 edges = measure_fo4(t, vin, vout, 1.0);
    CHECK(edges.tphl == doctest::Approx(17 * ps).epsilon(1e-6));
    CHECK(edges.tplh == doctest::Approx(30 * ps).epsilon(1e-6));
    CHECK(edges.tpd == doctest::Approx(23.5 * ps).epsilon(1e-6));
    CHECK(edges.tf == doctest::Approx(16 * ps).epsilon(1e-6));
    CHECK(edges.tr == doctest::Approx(32 * ps).epsilon(1e-6));

    // levels follow vdd
    const auto scaled_in = piecewise(t, {{0, 0}, {100 * ps, 0}, {110 * ps, 0.7}, {300 * ps, 0.7}, {310 * ps, 0}, {500 * ps, 0}});
    const auto scaled_out = piecewise(t, {{0, 0.7}, {112 * ps, 0.7}, {132 * ps, 0}, {315 * ps, 0}, {355 * ps, 0.7}, {500 * ps, 0.7}});
    CHECK(measure_fo4(t, scaled_in, scaled_out, 0.7).tr == doctest::Approx(32 * ps).epsilon(1e-6));
}

TEST_CASE("fo4 measurement fails without an output edge")
{
    std::vector<double> t;
    for (int i = 0; i <= 5000; ++i) t.push_back(i * 0.1e-12);
    const double ps = 1e-12;
    const auto vin = piecewise(t, {{0, 0}, {100 * ps, 0}, {110 * ps, 1}, {300 * ps, 1}, {310 * ps, 0}, {500 * ps, 0}});
    const auto stuck = piecewise(t, {{0, 1}, {500 * ps, 1}});
    const auto late = piecewise(t, {{0, 1}, {112 * ps, 1}, {132 * ps, 0}, {495 * ps, 0}, {500 * ps, 0.3}});
    CHECK_THROWS_AS(measure_fo4(t, vin, stuck, 1.0), std::runtime_error);
    CHECK_THROWS_AS(measure_fo4(t, vin, late, 1.0), std::runtime_error);
    CHECK_THROWS_AS(measure_fo4(t, vin, std::vector<double>(10, 0.0), 1.0), std::runtime_error);
}

TEST_CASE("corner reader on the limits file")
{
    const auto corners = read_corners(cases + "limits_good.toml");
    REQUIRE(corners.size() == 3);
    CHECK(corners[0].name == "tt");
    CHECK(corners[1].name == "ss");
    CHECK(corners[1].process == "ss");
    CHECK(corners[1].temp == doctest::Approx(105));
    CHECK(corners[1].vdd == doctest::Approx(0.665));
    CHECK(corners[1].vs == doctest::Approx(0.4275));
    CHECK(corners[1].rscale == doctest::Approx(1.2));
    CHECK(corners[1].cscale == doctest::Approx(1.2));
    CHECK(corners[2].temp == doctest::Approx(-40));
    CHECK(corners[2].cscale == doctest::Approx(0.8));
    CHECK(model_file(corners[2].process) == "7nm_FF.pm");
}

TEST_CASE("corner reader rejects broken limits files")
{
    CHECK(failure_of([] { read_corners(cases + "no_such_limits.toml"); }).find("cannot open") !=
          std::string::npos);
    CHECK(failure_of([] { read_corners(cases + "limits_no_temp.toml"); }).find("'ss' has no temp") !=
          std::string::npos);
    CHECK(failure_of([] { read_corners(cases + "limits_no_process.toml"); }).find("has no process") !=
          std::string::npos);
    CHECK(failure_of([] { read_corners(cases + "limits_bad_process.toml"); }).find("unknown process 'sf'") !=
          std::string::npos);
    CHECK(failure_of([] { read_corners(cases + "limits_bad_number.toml"); }).find("not a number") !=
          std::string::npos);
    CHECK(failure_of([] { read_corners(cases + "limits_no_corners.toml"); }).find("no [[corner]]") !=
          std::string::npos);
}

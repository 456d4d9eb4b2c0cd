#define DOCTEST_CONFIG_IMPLEMENT_WITH_MAIN
#include <doctest/doctest.h>

#include "modeltable.hpp"

#include <cstdio>
#include <fstream>
#include <sstream>

using namespace modeltable;

namespace {

const std::string cases = TABLE_CASES;
const std::string scratch = TABLE_SCRATCH;

std::string slurp(const std::string& path)
{
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

}

TEST_CASE("a table starts with what it is and its corner, then names, then rows")
{
    auto sweep = calmeas::read_sweep(cases + "/sweep_good.txt");
    std::ostringstream out;
    write_table(out, sweep, {{"v_node_v", "v-sweep"}, {"i_b0_a", "up1_b0"}}, "replica PU1 leg I-V", "ss");
    CHECK(out.str() ==
          "# replica PU1 leg I-V, corner ss\n"
          "v_node_v i_b0_a\n"
          "0 0.0001\n"
          "0.1 7.5e-05\n"
          "0.2 5e-05\n");
}

TEST_CASE("a missing column, a bad column spec or an empty description fails")
{
    auto sweep = calmeas::read_sweep(cases + "/sweep_good.txt");
    std::ostringstream out;
    CHECK_THROWS_AS(write_table(out, sweep, {{"i", "up1_b7"}}, "x", "tt"), Failure);
    CHECK_THROWS_AS(write_table(out, sweep, {}, "x", "tt"), Failure);
    CHECK_THROWS_AS(write_table(out, sweep, {{"i", "up1_b0"}}, "", "tt"), Failure);
    CHECK_THROWS_AS(write_table(out, sweep, {{"i", "up1_b0"}}, "x\ny", "tt"), Failure);
    CHECK_THROWS_AS(parse_column("i_b0"), Failure);
    CHECK_THROWS_AS(parse_column("=up1_b0"), Failure);
    CHECK_THROWS_AS(parse_column("i b0=up1_b0"), Failure);
    CHECK(parse_column("i_b0_a=up1_b0").source == "up1_b0");
}

TEST_CASE("the command writes the file, and fails without touching it on a garbled sweep")
{
    std::ostringstream out, err;
    std::string path = scratch + "/table.txt";
    std::remove(path.c_str());
    CHECK(run({"--sweep", cases + "/sweep_good.txt", "--out", path, "--what", "replica PU1", "--corner", "tt",
               "--column", "v=v-sweep", "--column", "i=up1_base"},
              out, err) == 0);
    CHECK(slurp(path).rfind("# replica PU1, corner tt\nv i\n0 0.004\n", 0) == 0);

    std::remove(path.c_str());
    CHECK(run({"--sweep", cases + "/sweep_garbled.txt", "--out", path, "--what", "replica PU1", "--corner", "tt",
               "--column", "v=v-sweep"},
              out, err) == 1);
    CHECK(!std::ifstream(path));
    CHECK(run({"--sweep", cases + "/none.txt", "--out", path, "--what", "w", "--corner", "tt", "--column", "v=v"},
              out, err) == 1);
    CHECK(run({"--sweep", cases + "/sweep_good.txt", "--out", path, "--what", "w", "--corner", "tt"}, out, err) == 1);
}

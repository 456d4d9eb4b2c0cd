#define DOCTEST_CONFIG_IMPLEMENT_WITH_MAIN
#include <doctest/doctest.h>

#include "netcheck.hpp"

#include <algorithm>
#include <fstream>
#include <sstream>

using namespace netcheck;

namespace {

const std::string cases = NETCHECK_CASES;

struct Outcome {
    int status;
    std::string out;
    std::string err;
};

Outcome check_files(const std::vector<std::string>& args)
{
    std::ostringstream out, err;
    int status = run(args, out, err);
    return {status, out.str(), err.str()};
}

Outcome check_case(const std::string& name)
{
    return check_files({cases + "/" + name});
}

Netlist parse_text(const std::string& text)
{
    std::istringstream in(text);
    return parse(in, "text.sp");
}

long weight(const std::string& line)
{
    auto netlist = parse_text(".subckt t a\n" + line + "\n.ends t\n");
    REQUIRE(netlist.subckts.at(0).elements.size() == 1);
    return wire_load_weight(netlist.subckts[0].elements[0]);
}

std::vector<Violation> violations(const std::string& text, const std::set<std::string>& supplies = default_supplies())
{
    Tally tally;
    return check(parse_text(text), supplies, tally);
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

const std::string three_units = ".subckt unit vdd vss in\nnn x in vss vss nmos_lvt\ncx x vss {0.15f*cscale*wl}\n.ends\n"
                                ".subckt row vdd vss in\nxu0 vdd vss bus unit\nxu1 vdd vss bus unit\nxu2 vdd vss bus unit\n"
                                "nn bus in vss vss nmos_lvt\n";

}

TEST_CASE("wire-load weights: the count times m")
{
    CHECK(weight("c1 n vss {0.15f*cscale*wl}") == 1);
    CHECK(weight("c1 n vss {64*0.15f*cscale*wl}") == 64);
    CHECK(weight("c1 n vss {0.15f*cscale*wl} m=6") == 6);
    CHECK(weight("c1 n vss {2*0.15f*cscale*wl} m=3") == 6);
    CHECK(weight("c1 n vss {0.15f*cscale*wl} m = 2") == 2);
    CHECK(weight("c1 n vss {0.15f*cscale*wl} m={mult}") == 1);
    CHECK(weight("C1 N VSS {0.15F*CSCALE*WL}") == 1);
}

TEST_CASE("wire-load weights: anything else counts nothing")
{
    CHECK(weight("c1 n vss {0.15f*cscale}") == 0);
    CHECK(weight("c1 n vss {0.15f*wl}") == 0);
    CHECK(weight("c1 n vss 0.15f") == 0);
    CHECK(weight("c1 n vss {0.3f*cscale*wl}") == 0);
    CHECK(weight("c1 n vss {0.15f*cscale*wl*2}") == 0);
    CHECK(weight("c1 n vss {0*0.15f*cscale*wl}") == 0);
    CHECK(weight("c1 n vss {2.5*0.15f*cscale*wl}") == 0);
    CHECK(weight("c1 n vss {0.15f*cscale*wl} m=0") == 0);
    CHECK(weight("c1 n vss {0.15f*cscale*wl} m={2*mult}") == 0);
    CHECK(weight("c1 n vss {0.15f*cscale*wl} ic=0") == 0);
    CHECK(weight("r1 n vss {0.15f*cscale*wl}") == 0);
}

TEST_CASE("a cell with every net loaded passes")
{
    auto outcome = check_case("loaded.sp");
    CHECK(outcome.status == 0);
    CHECK(contains(outcome.out, "subcircuits 1, local nets 2, violations 0"));
    CHECK(outcome.err.empty());
}

TEST_CASE("a bare net fails and is named with its file, line and subcircuit")
{
    auto outcome = check_case("bare.sp");
    CHECK(outcome.status == 1);
    CHECK(contains(outcome.out, cases + "/bare.sp:5: chain: net m2 carries no wire load"));
    CHECK_FALSE(contains(outcome.out, "net m1"));
    CHECK(contains(outcome.out, "violations 1"));
}

TEST_CASE("a wire load written without wl does not count")
{
    auto outcome = check_case("no_wl.sp");
    CHECK(outcome.status == 1);
    CHECK(contains(outcome.out, "no_wl.sp:5: chain: net m2 carries no wire load"));
    CHECK(contains(outcome.out, "cm2 (line 10) is written {0.15f*cscale}"));
}

TEST_CASE("a net past three units needs a weight of three")
{
    auto two = check_case("past3_weight2.sp");
    CHECK(two.status == 1);
    CHECK(contains(two.out, "past3_weight2.sp:8: row: net bus runs past 3 instances of unit"));
    CHECK(contains(two.out, "weight 2, under 3"));

    auto three = check_case("past3_weight3.sp");
    CHECK(three.status == 0);
    CHECK(contains(three.out, "violations 0"));
}

TEST_CASE("wire loads on one net add up, written either way round")
{
    std::string big = "c1 bus vss {2*0.15f*cscale*wl}\n";
    std::string small = "c2 vss bus {0.15f*cscale*wl}\n";
    CHECK(violations(three_units + big + small + ".ends\n").empty());
    CHECK(violations(three_units + small + big + ".ends\n").empty());
    CHECK(violations(three_units + big + ".ends\n").size() == 1);
    CHECK(violations(three_units + small + ".ends\n").size() == 1);
}

TEST_CASE("an instance on one net through two pins counts once")
{
    std::string text = ".subckt pair vdd vss a b\n.ends\n"
                       ".subckt top vdd vss in\nnn n in vss vss nmos_lvt\nx0 vdd vss n n pair\n"
                       "cn n vss {0.15f*cscale*wl}\n.ends\n";
    CHECK(violations(text).empty());
}

TEST_CASE("a wire load to a bench supply counts when the supply is named")
{
    std::string text = ".subckt clocks vddb vssb out\nvsrc src vssb 0\nxb vssb vddb src out buf\n"
                       "cw src vssb {0.15f*cscale*wl}\n.ends\n";
    auto bare = violations(text);
    REQUIRE(bare.size() == 1);
    CHECK(bare[0].net == "src");
    CHECK(bare[0].line == 2);

    auto supplies = default_supplies();
    supplies.insert("vssb");
    CHECK(violations(text, supplies).empty());

    auto outcome = check_files({"--supply", "vddb,vssb", cases + "/loaded.sp"});
    CHECK(outcome.status == 0);
}

TEST_CASE("continuation lines and inline comments")
{
    auto netlist = parse_file(cases + "/continued.sp");
    REQUIRE(netlist.subckts.size() == 2);
    const auto& chain = netlist.subckts[0];
    CHECK(chain.ports == std::vector<std::string>{"vdd", "vss", "a", "y"});
    REQUIRE(chain.elements.size() == 7);
    CHECK(chain.elements[1].model == "pmos_lvt");
    CHECK(chain.elements[1].line == 5);
    CHECK(chain.elements[4].nodes == std::vector<std::string>{"y", "vss", "m1"});
    CHECK(chain.elements[4].model == "loadcell");
    CHECK(chain.elements[4].values == std::vector<std::string>{"mult=3"});
    CHECK(chain.elements[5].nodes == std::vector<std::string>{"y", "vss", "m1"});

    auto outcome = check_case("continued.sp");
    CHECK(outcome.status == 0);
    CHECK(contains(outcome.out, "subcircuits 2, local nets 2, violations 0"));
    CHECK_FALSE(contains(outcome.out, "ghost"));
}

TEST_CASE("a netlist that cannot be read fails with its file and line")
{
    auto garbled = check_case("garbled.sp");
    CHECK(garbled.status == 2);
    CHECK(contains(garbled.err, "garbled.sp:6: cannot classify 'the'"));

    auto no_ends = check_case("no_ends.sp");
    CHECK(no_ends.status == 2);
    CHECK(contains(no_ends.err, "no_ends.sp:2: .subckt chain has no .ends"));

    auto ends_alone = check_case("ends_alone.sp");
    CHECK(ends_alone.status == 2);
    CHECK(contains(ends_alone.err, "ends_alone.sp:6: .ends without .subckt"));

    auto leading_plus = check_case("leading_plus.sp");
    CHECK(leading_plus.status == 2);
    CHECK(contains(leading_plus.err, "leading_plus.sp:1: continuation line with no line before it"));

    auto missing = check_case("absent.sp");
    CHECK(missing.status == 2);
    CHECK(contains(missing.err, "absent.sp: cannot open"));

    CHECK_THROWS_AS(parse_text(".subckt t a\nnn1 x a vss nmos_lvt\n.ends\n"), Failure);
    CHECK_THROWS_AS(parse_text(".subckt t a\nc1 x {0.15f*cscale*wl\n.ends\n"), Failure);
    CHECK_THROWS_AS(parse_text(".subckt t a\nxu x unit m=2 y\n.ends\n"), Failure);
    CHECK_THROWS_AS(parse_text(".subckt t a\n.subckt u b\n.ends\n.ends\n"), Failure);
    CHECK_THROWS_AS(parse_text(".subckt t a\n.ends u\n"), Failure);
    CHECK_THROWS_AS(parse_text(".subckt t a\n.control\n.ends\n"), Failure);
}

TEST_CASE("a file that checks nothing fails, and the worst outcome wins in either order")
{
    auto empty = check_case("empty.sp");
    CHECK(empty.status == 2);
    CHECK(contains(empty.err, "empty.sp: no subcircuit to check"));

    auto loaded = cases + "/loaded.sp", bare = cases + "/bare.sp", garbled = cases + "/garbled.sp";
    CHECK(check_files({loaded, bare}).status == 1);
    CHECK(check_files({bare, loaded}).status == 1);
    auto both = check_files({bare, garbled});
    CHECK(both.status == 2);
    CHECK(contains(both.out, "net m2"));
    CHECK(check_files({garbled, bare}).status == 2);
    CHECK(check_files({}).status == 2);
    CHECK(check_files({"--wide", loaded}).status == 2);
}

TEST_CASE("tx_lmux2 as written: every net loaded, and the true mux node bare without cmt")
{
    std::ifstream in("cells/tx_lmux2.sp");
    REQUIRE(in);
    std::stringstream buffer;
    buffer << in.rdbuf();
    const std::string text = buffer.str();

    Tally tally;
    auto netlist = parse_text(text);
    CHECK(check(netlist, default_supplies(), tally).empty());
    CHECK(tally.subckts == 1);
    CHECK(tally.nets == 26);

    std::string cut = text;
    auto at = cut.find("cmt mt vss {0.15f*cscale*wl}\n");
    REQUIRE(at != std::string::npos);
    cut.erase(at, cut.find('\n', at) + 1 - at);
    // the net is named at its first device, nmtp3
    auto first = text.find("\nnmtp3 ");
    REQUIRE(first != std::string::npos);
    int line = 2 + static_cast<int>(std::count(text.begin(), text.begin() + first, '\n'));
    auto found = violations(cut);
    REQUIRE(found.size() == 1);
    CHECK(found[0].subckt == "tx_lmux2");
    CHECK(found[0].net == "mt");
    CHECK(found[0].line == line);
    CHECK(format(found[0]) ==
          "text.sp:" + std::to_string(line) + ": tx_lmux2: net mt carries no wire load {0.15f*cscale*wl}");
}

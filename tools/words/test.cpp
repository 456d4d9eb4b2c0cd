#define DOCTEST_CONFIG_IMPLEMENT_WITH_MAIN
#include <doctest/doctest.h>

#include "source.hpp"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <random>
#include <set>
#include <sstream>
#include <unistd.h>

#ifndef WORDS_CASES
#define WORDS_CASES "tests/cases/words"
#endif

namespace {

std::string case_file(const std::string& name)
{
    return std::string(WORDS_CASES) + "/" + name;
}

const std::string known40 = "1100101000111101100000100111010110011100";

std::vector<int> repeated(const std::string& pattern, size_t count)
{
    std::vector<int> bits(count);
    for (size_t i = 0; i < count; i++)
        bits[i] = pattern[i % pattern.size()] - '0';
    return bits;
}

std::vector<int> reference_bits(int poly, size_t count)
{
    PrbsReference reference(poly);
    std::vector<int> bits(count);
    for (int& bit : bits)
        bit = reference.next_bit();
    return bits;
}

std::vector<uint32_t> reference_words(int poly, size_t count)
{
    PrbsReference reference(poly);
    std::vector<uint32_t> words(count);
    for (uint32_t& word : words)
        word = reference.next_word();
    return words;
}

std::string as_text(const std::vector<int>& bits, size_t count)
{
    std::string text;
    for (size_t i = 0; i < count; i++)
        text += bits[i] ? '1' : '0';
    return text;
}

std::filesystem::path scratch(const std::string& name)
{
    auto folder = std::filesystem::temp_directory_path() / ("tx_words_test_" + std::to_string(getpid()));
    std::filesystem::create_directories(folder);
    return folder / name;
}

std::vector<std::string> read_lines(const std::filesystem::path& path)
{
    std::ifstream in(path);
    std::vector<std::string> lines;
    for (std::string line; std::getline(in, line);)
        lines.push_back(line);
    return lines;
}

}

TEST_CASE("reference PRBS-7 is the maximal sequence of x^7+x^6+1")
{
    auto bits = reference_bits(7, 254);
    CHECK(as_text(bits, 28) == "0000001000001100001010001111");

    for (size_t i = 0; i < 127; i++)
        CHECK(bits[i] == bits[i + 127]);

    int ones = 0;
    std::set<int> windows;
    for (size_t i = 0; i < 127; i++) {
        ones += bits[i];
        int window = 0;
        for (int k = 0; k < 7; k++)
            window |= bits[i + k] << k;
        windows.insert(window);
    }
    CHECK(ones == 64);
    CHECK(windows.size() == 127);
    CHECK(windows.count(0) == 0);
}

TEST_CASE("reference PRBS-31 follows x^31+x^28+1")
{
    auto bits = reference_bits(31, 64);
    CHECK(as_text(bits, 32) == "00000000000000000000000000001110");

    for (size_t n = 31; n < bits.size(); n++)
        CHECK(bits[n] == (bits[n - 31] ^ bits[n - 28]));

    CHECK_THROWS(PrbsReference(5));
}

TEST_CASE("RTL serial stream equals the reference")
{
    for (int poly : {7, 31}) {
        CAPTURE(poly);
        int cycles = poly == 7 ? 128 : 512;
        Capture capture = capture_words(poly, cycles, 0);
        REQUIRE(capture.dm.size() == size_t(cycles));
        auto bits = serial_bits(capture.dm);
        CHECK(bits == reference_bits(poly, bits.size()));
    }
}

TEST_CASE("post set is the main set one bit later")
{
    Capture capture = capture_words(7, 64, 0);
    auto bits = serial_bits(capture.dm);
    int mismatches = 0;
    for (size_t n = 0; n < capture.dp.size(); n++)
        for (int i = 0; i < 8; i++) {
            int expected = n == 0 && i == 0 ? 0 : bits[8 * n + i - 1];
            mismatches += ((capture.dp[n] >> i) & 1) != expected;
        }
    CHECK(mismatches == 0);
    CHECK(capture.dp[1] != capture.dm[1]);
}

// Every release phase must give the same bit order, and the first word must come out on the
// ck2i edge 1.5 ns after a ck500 edge, because the word halves are chosen from the slow toggles.
TEST_CASE("reset released at each ck2i phase gives the same bit order")
{
    for (int poly : {7, 31}) {
        auto expected = reference_bits(poly, 8 * 64);
        for (int phase = 0; phase < SourceSim::phases; phase++) {
            CAPTURE(poly);
            CAPTURE(phase);
            Capture capture = capture_words(poly, 64, phase);
            CHECK(serial_bits(capture.dm) == expected);
            CHECK(std::fmod(capture.first_word_ns, 2.0) == doctest::Approx(1.5));
            CHECK(capture.latency_ns == doctest::Approx(7.375 - 0.5 * phase));
        }
    }
    CHECK_THROWS(capture_words(7, 8, 4));
}

TEST_CASE("error injection flips exactly one bit per assertion")
{
    for (int held : {1, 3}) {
        CAPTURE(held);
        Capture capture = capture_words(7, 64, 1, 3, held);
        auto bits = serial_bits(capture.dm);
        auto expected = reference_bits(7, bits.size());
        std::vector<size_t> flipped;
        for (size_t i = 0; i < bits.size(); i++)
            if (bits[i] != expected[i])
                flipped.push_back(i);
        REQUIRE(flipped.size() == 1);
        CHECK(flipped[0] % 32 == 0);
    }
}

TEST_CASE("checker counts errors of a self-synchronising check")
{
    for (int poly : {7, 31}) {
        CAPTURE(poly);
        auto words = reference_words(poly, 64);
        CHECK(check_words(poly, words) == 0);

        // one flipped bit fails its own check and the two checks that tap it
        for (int bit : {0, 5, 31}) {
            auto single = words;
            single[10] ^= 1u << bit;
            CHECK(check_words(poly, single) == 3);
        }

        auto twice = words;
        twice[10] ^= 1u << 3;
        twice[40] ^= 1u << 17;
        CHECK(check_words(poly, twice) == 6);

        auto inverted = words;
        for (uint32_t& word : inverted)
            word = ~word;
        CHECK(check_words(poly, inverted) == 32 * 63);
    }

    CHECK(check_words(7, reference_words(31, 64)) > 100);
    CHECK(check_words(31, reference_words(7, 64)) > 100);
}

TEST_CASE("checker count saturates and clears")
{
    std::mt19937 random(7);
    std::vector<uint32_t> noise(8192);
    for (uint32_t& word : noise)
        word = uint32_t(random());
    CHECK(check_words(7, noise) == 0xffff);

    std::vector<uint32_t> recovered(noise.begin(), noise.begin() + 100);
    for (uint32_t word : reference_words(7, 50))
        recovered.push_back(word);
    CHECK(check_words(7, recovered) > 1000);
    CHECK(check_words(7, recovered, 100) == 0);
}

TEST_CASE("tx_words writes the words and bits files")
{
    auto words_path = scratch("prbs7.words");
    auto bits_path = scratch("prbs7.bits");
    REQUIRE(run_words({"--cycles", "40", "--poly", "7", "--out", words_path.string(), "--bits",
                       bits_path.string(), "--reset-phase", "2"}) == 0);

    auto lines = read_lines(words_path);
    REQUIRE(lines.size() == 41);
    CHECK(lines[0].rfind("# tx_words --cycles 40 --poly 7 --reset-phase 2: 40 words at 2 GHz", 0) == 0);

    Capture capture = capture_words(7, 40, 2);
    char expected[32];
    std::snprintf(expected, sizeof expected, "0 %02x %02x", capture.dm[0], capture.dp[0]);
    CHECK(lines[1] == expected);
    std::snprintf(expected, sizeof expected, "39 %02x %02x", capture.dm[39], capture.dp[39]);
    CHECK(lines[40] == expected);

    auto bits = read_lines(bits_path);
    REQUIRE(bits.size() == 1);
    CHECK(bits[0] == as_text(reference_bits(7, 320), 320));

    std::filesystem::remove_all(words_path.parent_path());
}

TEST_CASE("tx_words rejects bad arguments")
{
    auto out = scratch("bad.words").string();
    CHECK(run_words({}) != 0);
    CHECK(run_words({"--cycles", "8", "--poly", "7"}) != 0);
    CHECK(run_words({"--cycles", "8", "--poly", "5", "--out", out}) != 0);
    CHECK(run_words({"--cycles", "eight", "--out", out}) != 0);
    CHECK(run_words({"--cycles", "8x", "--out", out}) != 0);
    CHECK(run_words({"--cycles", "0", "--out", out}) != 0);
    CHECK(run_words({"--cycles", "8", "--out", out, "--reset-phase", "4"}) != 0);
    CHECK(run_words({"--cycles", "8", "--out", out, "--speed"}) != 0);
    CHECK(run_words({"--cycles", "8", "--out", "/nonexistent/folder/x.words"}) != 0);
    CHECK(!std::filesystem::exists(out));
    std::filesystem::remove_all(std::filesystem::path(out).parent_path());
}

TEST_CASE("pattern files are read as bits and whitespace")
{
    auto bits = read_pattern(case_file("known40.txt"));
    CHECK(as_text(bits, bits.size()) == known40);

    std::istringstream spaced(" 1 0\n\t0 1\n");
    CHECK(parse_pattern(spaced, "spaced") == std::vector<int>{1, 0, 0, 1});

    CHECK_THROWS_WITH(read_pattern(case_file("other_character.txt")),
                      doctest::Contains("other_character.txt:1: '2' is not a bit"));
    CHECK_THROWS_WITH(read_pattern(case_file("empty.txt")), doctest::Contains("holds no bits"));
    CHECK_THROWS_WITH(read_pattern(case_file("blank.txt")), doctest::Contains("holds no bits"));
    CHECK_THROWS(read_pattern(case_file("missing.txt")));
}

TEST_CASE("pattern words take the sequence from bit 0 and wrap without a break")
{
    std::vector<int> five = {1, 0, 1, 1, 0};
    CHECK(pattern_word(five, 0) == 0x5ad6b5adu);
    for (long long n : {0LL, 1LL, 7LL, 1000LL})
        for (int i = 0; i < 32; i++)
            CHECK(((pattern_word(five, n) >> i) & 1u) == uint32_t(five[(32 * n + i) % 5]));

    std::vector<int> one = {1};
    CHECK(pattern_word(one, 3) == 0xffffffffu);
    CHECK_THROWS(pattern_word({}, 0));
}

TEST_CASE("a bench pattern leaves the serialiser bit for bit, repeated")
{
    auto pattern = read_pattern(case_file("known40.txt"));
    for (int phase : {0, 3}) {
        CAPTURE(phase);
        Capture capture = capture_pattern(pattern, 27, phase);
        REQUIRE(capture.dm.size() == 27);
        auto bits = serial_bits(capture.dm);
        CHECK(bits == repeated(known40, bits.size()));

        // the serialiser's latency is the generator's
        Capture prbs = capture_words(7, 4, phase);
        CHECK(capture.latency_ns == doctest::Approx(prbs.latency_ns));
        CHECK(capture.first_word_ns == doctest::Approx(prbs.first_word_ns));

        int mismatches = 0;
        for (size_t n = 0; n < capture.dp.size(); n++)
            for (int i = 0; i < 8; i++) {
                int expected = n == 0 && i == 0 ? 0 : bits[8 * n + i - 1];
                mismatches += ((capture.dp[n] >> i) & 1) != expected;
            }
        CHECK(mismatches == 0);
    }

    // a sequence that is not a whole number of bytes
    std::vector<int> odd = {1, 1, 1, 0, 0, 1, 0};
    auto bits = serial_bits(capture_pattern(odd, 16, 1).dm);
    CHECK(bits == repeated("1110010", bits.size()));
}

TEST_CASE("tx_words --pattern writes the sequence repeated in the words and bits files")
{
    auto words_path = scratch("known40.words");
    auto bits_path = scratch("known40.bits");
    std::string pattern = case_file("known40.txt");
    REQUIRE(run_words({"--cycles", "25", "--pattern", pattern, "--out", words_path.string(), "--bits",
                       bits_path.string()}) == 0);

    auto lines = read_lines(words_path);
    REQUIRE(lines.size() == 26);
    CHECK(lines[0].rfind("# tx_words --cycles 25 --pattern " + pattern + " --reset-phase 0: 25 words at 2 GHz", 0) ==
          0);
    CHECK(lines[0].find("the pattern's 40 bits repeated") != std::string::npos);

    // dm is byte n of the sequence repeated, dp the same stream one bit later
    auto expected_bits = repeated(known40, 25 * 8);
    for (size_t n = 0; n < 25; n++) {
        unsigned dm = 0, dp = 0;
        for (int i = 0; i < 8; i++) {
            size_t k = 8 * n + i;
            dm |= unsigned(expected_bits[k]) << i;
            dp |= unsigned(k == 0 ? 0 : expected_bits[k - 1]) << i;
        }
        char expected[32];
        std::snprintf(expected, sizeof expected, "%zu %02x %02x", n, dm, dp);
        CAPTURE(n);
        CHECK(lines[n + 1] == expected);
    }

    auto bits = read_lines(bits_path);
    REQUIRE(bits.size() == 1);
    CHECK(bits[0] == known40 + known40 + known40 + known40 + known40);

    std::filesystem::remove_all(words_path.parent_path());
}

TEST_CASE("tx_words refuses a bad pattern")
{
    auto out = scratch("bad_pattern.words");
    auto bits = scratch("bad_pattern.bits");
    for (const char* name : {"other_character.txt", "empty.txt", "blank.txt", "missing.txt"}) {
        CAPTURE(name);
        CHECK(run_words({"--cycles", "8", "--pattern", case_file(name), "--out", out.string(), "--bits",
                         bits.string()}) != 0);
        CHECK(!std::filesystem::exists(out));
        CHECK(!std::filesystem::exists(bits));
    }
    CHECK(run_words({"--cycles", "8", "--poly", "7", "--pattern", case_file("known40.txt"), "--out",
                     out.string()}) != 0);
    CHECK(run_words({"--cycles", "8", "--out", out.string(), "--pattern"}) != 0);
    CHECK(!std::filesystem::exists(out));
    std::filesystem::remove_all(out.parent_path());
}

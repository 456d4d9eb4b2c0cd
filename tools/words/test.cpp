#define DOCTEST_CONFIG_IMPLEMENT_WITH_MAIN
#include <doctest/doctest.h>

#include "source.hpp"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <random>
#include <set>
#include <unistd.h>

namespace {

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

#include <fstream>
#include <sstream>

#include "model/json.hpp"
#include "check.hpp"
#include "model/params.hpp"

using namespace model;

namespace {

std::string typical_text()
{
    std::ifstream file(std::string(CASES_DIR) + "/typical.json");
    std::ostringstream text;
    text << file.rdbuf();
    if (text.str().empty())
        throw std::runtime_error("typical.json is missing");
    return text.str();
}

std::string without_line(const std::string& text, const std::string& start)
{
    const auto at = text.find(start);
    if (at == std::string::npos)
        throw std::runtime_error("no line " + start);
    const auto end = text.find('\n', at);
    return text.substr(0, at) + text.substr(end + 1);
}

std::string without_list(const std::string& text, const std::string& start)
{
    const auto at = text.find(start);
    if (at == std::string::npos)
        throw std::runtime_error("no list " + start);
    const auto end = text.find("],\n", at);
    return text.substr(0, at) + text.substr(end + 3);
}

std::string replaced(const std::string& text, const std::string& from, const std::string& to)
{
    const auto at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("no text " + from);
    return text.substr(0, at) + to + text.substr(at + from.size());
}

}  // namespace

TEST_CASE(typical_reads)
{
    const Params p = read_params(std::string(CASES_DIR) + "/typical.json");
    CHECK_NEAR(p.ui_s, 40e-12, 1e-18);
    for (const Response& pulse : p.pulses) {
        CHECK_NEAR(pulse.at(0.0), 51.1e-3, 1e-9);
        CHECK_NEAR(pulse.at(40e-12), 8.85e-3, 1e-9);
        CHECK_NEAR(pulse.at(-40e-12), 0.87e-3, 1e-9);
        CHECK_NEAR(pulse.peak_s(), 0.0, 1e-18);
    }
    CHECK_EQUAL(p.neighbour_shift_symbols[0], 41L);
    CHECK_EQUAL(p.neighbour_shift_symbols[1], 83L);
    CHECK_NEAR(p.delay_s[64], 58.9e-12, 1e-16);
    CHECK_NEAR(p.delay_s[127], 107.6e-12, 1e-16);
    CHECK_NEAR(p.t0_s, 2.72e-12, 1e-18);
    CHECK_EQUAL(p.wake.clock_path_words, 10);
}

TEST_CASE(phase_skews)
{
    const std::string text = typical_text();
    const std::string zero = "\"phase_skew_s\": [[0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0]]";
    const Params p = parse_params(replaced(text, zero, "\"phase_skew_s\": [[1e-12, 4.5e-12, -2e-12, 6e-12], [0.0, -3e-12, 7e-12, 0.5e-12]]"));
    CHECK_NEAR(p.phase_skew_s[0][0], 1e-12, 1e-18);
    CHECK_NEAR(p.phase_skew_s[0][1], 4.5e-12, 1e-18);
    CHECK_NEAR(p.phase_skew_s[0][2], -2e-12, 1e-18);
    CHECK_NEAR(p.phase_skew_s[0][3], 6e-12, 1e-18);
    CHECK_NEAR(p.phase_skew_s[1][0], 0.0, 1e-18);
    CHECK_NEAR(p.phase_skew_s[1][1], -3e-12, 1e-18);
    CHECK_NEAR(p.phase_skew_s[1][2], 7e-12, 1e-18);
    CHECK_NEAR(p.phase_skew_s[1][3], 0.5e-12, 1e-18);
    CHECK_THROWS(parse_params(replaced(text, zero, "\"phase_skew_s\": [0.0, 4.5e-12, -2e-12, 6e-12]")));
    CHECK_THROWS(parse_params(replaced(text, zero, "\"phase_skew_s\": [[0.0, 4.5e-12, -2e-12, 6e-12]]")));
    CHECK_THROWS(parse_params(replaced(text, zero, "\"phase_skew_s\": [[0.0, 4.5e-12, -2e-12], [0.0, 0.0, 0.0, 0.0]]")));
    CHECK_THROWS(parse_params(replaced(text, zero, "\"phase_skew_s\": [[0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0]]")));
    CHECK_THROWS(parse_params(replaced(text, zero, "\"phase_skew_s\": [[0.0, 21e-12, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0]]")));
    CHECK_THROWS(parse_params(replaced(text, zero, "\"phase_skew_s\": [[0.0, 0.0, 0.0, 0.0], [0.0, -21e-12, 0.0, 0.0]]")));
    CHECK_THROWS(parse_params(replaced(text, zero, "\"phase_skew_s\": [[0.0, 0.0, 0.0, 0.0], [0.0, \"1e-12\", 0.0, 0.0]]")));
}

TEST_CASE(phase_trims)
{
    const std::string text = typical_text();
    const Params p = parse_params(text);
    CHECK_NEAR(p.phase_trim_s[0], 0.0, 1e-18);
    CHECK_NEAR(p.phase_trim_s[16], 16e-12, 1e-18);
    CHECK_NEAR(p.phase_trim_s[31], 31e-12, 1e-18);

    const std::string first = "\"phase_trim_s\": [\n    0.0, 1e-12, ";
    CHECK_THROWS(parse_params(replaced(text, first, "\"phase_trim_s\": [\n    0.5e-12, 1e-12, ")));
    CHECK_THROWS(parse_params(replaced(text, first, "\"phase_trim_s\": [\n    ")));
    CHECK_THROWS(parse_params(replaced(text, "30e-12, 31e-12", "30e-12, 31e-12, 32e-12")));
    CHECK_THROWS(parse_params(replaced(text, "12e-12, 13e-12", "13e-12, 12e-12")));
    CHECK_THROWS(parse_params(replaced(text, "30e-12, 31e-12", "30e-12, 31")));
    CHECK_THROWS(parse_params(replaced(text, "12e-12, 13e-12", "12e-12, null")));
    CHECK_THROWS(parse_params(replaced(text, "\"phase_trim_s\"", "\"phase_trims_s\"")));
}

TEST_CASE(missing_file) { CHECK_THROWS(read_params(std::string(CASES_DIR) + "/no_such_file.json")); }

TEST_CASE(garbled_text)
{
    const std::string text = typical_text();
    CHECK_THROWS(parse_params(text.substr(0, text.size() / 2)));
    CHECK_THROWS(parse_params(replaced(text, "\"t0_s\": 2.72e-12", "\"t0_s\": 2.72e-12 3")));
    CHECK_THROWS(parse_params(""));
}

TEST_CASE(missing_field)
{
    const std::string text = typical_text();
    CHECK_THROWS(parse_params(without_line(text, "  \"t0_s\"")));
    CHECK_THROWS(parse_params(without_line(text, "  \"phase_skew_s\"")));
    CHECK_THROWS(parse_params(without_list(text, "  \"phase_trim_s\"")));
    CHECK_THROWS(parse_params(without_line(text, "  \"noise_v\"")));
    CHECK_THROWS(parse_params(without_line(text, "    \"driver_words\"")));
}

TEST_CASE(short_delay_list)
{
    CHECK_THROWS(parse_params(replaced(typical_text(), "\"delay_s\": [\n    0.0, ", "\"delay_s\": [\n    ")));
}

TEST_CASE(unknown_field)
{
    CHECK_THROWS(parse_params(replaced(typical_text(), "\"noise_v\"", "\"noise\"")));
}

TEST_CASE(falling_levels)
{
    CHECK_THROWS(parse_params(replaced(typical_text(), "\"levels\": [-3, -1, 1, 3]", "\"levels\": [-3, 1, -1, 3]")));
}

TEST_CASE(text_for_number)
{
    CHECK_THROWS(parse_params(replaced(typical_text(), "\"t0_s\": 2.72e-12", "\"t0_s\": \"2.72e-12\"")));
}

TEST_CASE(signed_codes)
{
    CHECK_EQUAL(signed_code(0u, 7), 0);
    CHECK_EQUAL(signed_code(41u, 7), 41);
    CHECK_EQUAL(signed_code(63u, 7), 63);
    CHECK_EQUAL(signed_code(64u, 7), -64);
    CHECK_EQUAL(signed_code(128u - 41u, 7), -41);
    CHECK_EQUAL(signed_code(127u, 7), -1);
    CHECK_EQUAL(signed_code(31u, 6), 31);
    CHECK_EQUAL(signed_code(32u, 6), -32);
    Params p;
    p.thr_lsb_v = 2.5e-3;
    p.trim_lsb_v = 3e-3;
    CHECK_NEAR(thr_volts(p, 41u), 102.5e-3, 1e-12);
    CHECK_NEAR(thr_volts(p, 87u), -102.5e-3, 1e-12);
    CHECK_NEAR(trim_volts(p, 63u), -3e-3, 1e-12);
}

TEST_CASE(level_from_pulse)
{
    const Params typical = parse_params(typical_text());
    CHECK_EQUAL(level_code(typical), 61u);

    Params p = typical;
    const auto all = [&](std::vector<double> values) {
        for (Response& pulse : p.pulses)
            pulse.values_v = values;
    };
    all({0.0, 0.0, 0.0392, 0.0, 0.0, 0.0});
    CHECK_EQUAL(level_code(p), 47u);
    all({0.0, 0.0, -0.0392, 0.0, 0.0, 0.0});
    CHECK_EQUAL(level_code(p), 47u);
    all({0.0, 0.0, 0.0196, 0.0392, 0.0, 0.0});
    CHECK_EQUAL(level_code(p), 47u);
    p.thr_lsb_v = 5e-3;
    CHECK_EQUAL(level_code(p), 24u);
    all({0.0, 0.0, 0.5, 0.0, 0.0, 0.0});
    CHECK_EQUAL(level_code(p), 127u);

    // the four drivers at driver 0's peak: 39.2, 39.2, 19.6 and 39.2 mV average 34.3 mV
    p.thr_lsb_v = 2.5e-3;
    all({0.0, 0.0, 0.0392, 0.0, 0.0, 0.0});
    p.pulses[2].values_v = {0.0, 0.0, 0.0196, 0.0392, 0.0, 0.0};
    CHECK_EQUAL(level_code(p), 41u);
}

TEST_CASE(four_pulses)
{
    const std::string text = typical_text();
    const std::string opening = "\"pulses\": [\n    {";
    CHECK_THROWS(parse_params(replaced(text, "\"pulses\"", "\"pulse\"")));
    CHECK_THROWS(parse_params(without_list(text, "  \"pulses\"")));
    CHECK_THROWS(parse_params(replaced(without_list(text, "  \"pulses\""), "  \"crosstalk\"", "  \"pulses\": 0.0,\n  \"crosstalk\"")));
    CHECK_THROWS(parse_params(replaced(text, opening, "\"pulses\": [\n    {\"start_s\": 0.0, \"step_s\": 4e-11, \"values_v\": [0.0, 0.01]},\n    {")));
    CHECK_THROWS(parse_params(replaced(text, opening + "\n      \"start_s\": -8e-11,\n      \"step_s\": 4e-11,\n      \"values_v\": [0.0, 0.00087, 0.0511, 0.00885, 0.00297, 0.0]\n    },\n    {", opening)));

    const std::string first = "      \"values_v\": [0.0, 0.00087, 0.0511, 0.00885, 0.00297, 0.0]\n    },\n    {";
    const Params p = parse_params(replaced(text, first, "      \"values_v\": [0.0, 0.00087, 0.0411, 0.00885, 0.00297, 0.0]\n    },\n    {"));
    CHECK_NEAR(p.pulses[0].at(0.0), 41.1e-3, 1e-9);
    CHECK_NEAR(p.pulses[1].at(0.0), 51.1e-3, 1e-9);
    CHECK_THROWS(parse_params(replaced(text, first, "      \"values_v\": [0.0, 0.0, 0.0, 0.0, 0.0, 0.0]\n    },\n    {")));
    CHECK_THROWS(parse_params(replaced(text, first, "      \"values_v\": [0.0511]\n    },\n    {")));
    CHECK_THROWS(parse_params(replaced(text, first, "      \"values_v\": \"0.0511\"\n    },\n    {")));

    const std::string last = "    }\n  ],\n  \"crosstalk\"";
    const std::string lone = "      \"values_v\": [0.0, 0.00087, 0.0511, 0.00885, 0.00297, 0.0]\n" + last;
    CHECK_THROWS(parse_params(replaced(text, "\"step_s\": 4e-11,\n" + lone, "\"step_s\": 4e-11\n" + last)));
}

TEST_CASE(neighbour_shifts)
{
    const std::string text = typical_text();
    const std::string shifts = "\"neighbour_shift_symbols\": [41, 83]";
    const Params p = parse_params(replaced(text, shifts, "\"neighbour_shift_symbols\": [-5, 0]"));
    CHECK_EQUAL(p.neighbour_shift_symbols[0], -5L);
    CHECK_EQUAL(p.neighbour_shift_symbols[1], 0L);
    CHECK_THROWS(parse_params(without_line(text, "  \"neighbour_shift_symbols\"")));
    CHECK_THROWS(parse_params(replaced(text, shifts, "\"neighbour_shift_symbols\": [41]")));
    CHECK_THROWS(parse_params(replaced(text, shifts, "\"neighbour_shift_symbols\": [41, 83, 7]")));
    CHECK_THROWS(parse_params(replaced(text, shifts, "\"neighbour_shift_symbols\": [41.5, 83]")));
    CHECK_THROWS(parse_params(replaced(text, shifts, "\"neighbour_shift_symbols\": [41, \"83\"]")));
    CHECK_THROWS(parse_params(replaced(text, shifts, "\"neighbour_shift_symbols\": 41")));
}

int main(int argc, char** argv) { return check::main(argc, argv); }

#include "model/params.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

#include "model/json.hpp"

namespace model {

double Response::at(double t) const
{
    const double x = (t - start_s) / step_s;
    if (x < 0.0 || x > static_cast<double>(values_v.size() - 1))
        return 0.0;
    const auto i = static_cast<std::size_t>(x);
    if (i + 1 >= values_v.size())
        return values_v.back();
    const double f = x - static_cast<double>(i);
    return values_v[i] + f * (values_v[i + 1] - values_v[i]);
}

double Response::peak_s() const
{
    std::size_t best = 0;
    for (std::size_t i = 1; i < values_v.size(); ++i)
        if (std::abs(values_v[i]) > std::abs(values_v[best]))
            best = i;
    return start_s + step_s * static_cast<double>(best);
}

int signed_code(unsigned code, int bits)
{
    const unsigned mask = (1u << bits) - 1u;
    code &= mask;
    return (code & (1u << (bits - 1))) ? static_cast<int>(code) - static_cast<int>(1u << bits) : static_cast<int>(code);
}

double thr_volts(const Params& params, unsigned code) { return params.thr_lsb_v * signed_code(code, thr_bits); }

double trim_volts(const Params& params, unsigned code) { return params.trim_lsb_v * signed_code(code, trim_bits); }

unsigned level_code(const Params& params)
{
    const double cursor = params.pulses[0].peak_s();
    double sum = 0.0;
    for (const Response& pulse : params.pulses)
        sum += pulse.at(cursor);
    const double outer = params.levels[3] * std::abs(sum / phases);
    return static_cast<unsigned>(std::clamp(std::lround(outer / params.thr_lsb_v), 1L, 127L));
}

namespace {

double positive(const Json& node, const std::string& where)
{
    const double value = node.number(where);
    if (!(value > 0.0))
        throw Error(where + ": must be above zero");
    return value;
}

double not_negative(const Json& node, const std::string& where)
{
    const double value = node.number(where);
    if (value < 0.0)
        throw Error(where + ": must not be negative");
    return value;
}

std::vector<double> numbers(const Json& node, const std::string& where, std::size_t count)
{
    const auto& items = node.array(where);
    if (count != 0 && items.size() != count)
        throw Error(where + ": " + std::to_string(items.size()) + " values, " + std::to_string(count) + " wanted");
    std::vector<double> values;
    for (std::size_t i = 0; i < items.size(); ++i)
        values.push_back(items[i].number(where + "[" + std::to_string(i) + "]"));
    return values;
}

void only(const Json& node, const std::string& where, const std::set<std::string>& allowed)
{
    for (const auto& key : node.keys())
        if (!allowed.count(key))
            throw Error(where + ": unknown field '" + key + "'");
}

Response response(const Json& node, const std::string& where)
{
    only(node, where, {"start_s", "step_s", "values_v"});
    Response r;
    r.start_s = node.at("start_s", where).number(where + ".start_s");
    r.step_s = positive(node.at("step_s", where), where + ".step_s");
    r.values_v = numbers(node.at("values_v", where), where + ".values_v", 0);
    if (r.values_v.size() < 2)
        throw Error(where + ".values_v: fewer than two samples");
    return r;
}

int words(const Json& node, const std::string& key, const std::string& where)
{
    const double value = not_negative(node.at(key, where), where + "." + key);
    if (value != std::floor(value) || value > 1000)
        throw Error(where + "." + key + ": not a whole number of word clocks up to 1000");
    return static_cast<int>(value);
}

}  // namespace

Params parse_params(const std::string& text)
{
    const Json root = Json::parse(text);
    const std::string top = "parameters";
    only(root, top,
         {"source", "ui_s", "pulses", "crosstalk", "neighbour_shift_symbols", "levels", "thr_lsb_v", "trim_lsb_v", "offsets_v", "delay_s", "t0_s", "phase_skew_s",
          "phase_trim_s", "noise_v", "jitter_s", "ref_clock_ppm", "seed", "wake"});

    Params p;
    p.source = root.at("source", top).text("source");
    p.ui_s = positive(root.at("ui_s", top), "ui_s");

    const auto& drivers = root.at("pulses", top).array("pulses");
    if (drivers.size() != phases)
        throw Error("pulses: four drivers wanted, driver 0 first");
    for (std::size_t d = 0; d < phases; ++d) {
        const std::string where = "pulses[" + std::to_string(d) + "]";
        p.pulses[d] = response(drivers[d], where);
        if (std::abs(p.pulses[d].at(p.pulses[d].peak_s())) <= 0.0)
            throw Error(where + ": no response");
    }
    const auto& neighbours = root.at("crosstalk", top).array("crosstalk");
    if (neighbours.size() != 2)
        throw Error("crosstalk: two neighbours wanted, lower lane first");
    for (std::size_t j = 0; j < 2; ++j)
        p.crosstalk[j] = response(neighbours[j], "crosstalk[" + std::to_string(j) + "]");

    const auto shifts = numbers(root.at("neighbour_shift_symbols", top), "neighbour_shift_symbols", 2);
    for (std::size_t j = 0; j < 2; ++j) {
        if (shifts[j] != std::floor(shifts[j]) || std::abs(shifts[j]) > 1e6)
            throw Error("neighbour_shift_symbols[" + std::to_string(j) + "]: not a whole number of symbols");
        p.neighbour_shift_symbols[j] = static_cast<long>(shifts[j]);
    }

    const auto levels = numbers(root.at("levels", top), "levels", 4);
    for (std::size_t i = 0; i < 4; ++i) {
        p.levels[i] = levels[i];
        if (i > 0 && !(levels[i] > levels[i - 1]))
            throw Error("levels: must rise from the first (-3) to the last (+3)");
    }

    p.thr_lsb_v = positive(root.at("thr_lsb_v", top), "thr_lsb_v");
    p.trim_lsb_v = positive(root.at("trim_lsb_v", top), "trim_lsb_v");

    const auto& lanes_list = root.at("offsets_v", top).array("offsets_v");
    if (lanes_list.size() != lanes)
        throw Error("offsets_v: " + std::to_string(lanes_list.size()) + " lanes, 8 wanted");
    for (std::size_t l = 0; l < lanes; ++l) {
        const auto values = numbers(lanes_list[l], "offsets_v[" + std::to_string(l) + "]", slicers);
        std::copy(values.begin(), values.end(), p.offsets_v[l].begin());
    }

    const auto delays = numbers(root.at("delay_s", top), "delay_s", delay_codes);
    for (std::size_t c = 0; c < delay_codes; ++c) {
        p.delay_s[c] = delays[c];
        if (c > 0 && delays[c] < delays[c - 1])
            throw Error("delay_s: falls at code " + std::to_string(c));
    }

    p.t0_s = root.at("t0_s", top).number("t0_s");
    const auto& states = root.at("phase_skew_s", top).array("phase_skew_s");
    if (states.size() != 2)
        throw Error("phase_skew_s: two lists wanted, divider state 0 first");
    for (std::size_t d = 0; d < 2; ++d) {
        const std::string where = "phase_skew_s[" + std::to_string(d) + "]";
        const auto skews = numbers(states[d], where, phases);
        for (std::size_t k = 0; k < phases; ++k) {
            if (!(std::abs(skews[k]) < p.ui_s / 2))
                throw Error(where + ": phase " + std::to_string(k) + " beyond half a UI");
            p.phase_skew_s[d][k] = skews[k];
        }
    }

    const auto trims = numbers(root.at("phase_trim_s", top), "phase_trim_s", ptrim_codes);
    if (trims[0] != 0.0)
        throw Error("phase_trim_s: code 0 must be 0");
    for (std::size_t c = 0; c < ptrim_codes; ++c) {
        if (c > 0 && trims[c] < trims[c - 1])
            throw Error("phase_trim_s: falls at code " + std::to_string(c));
        if (!(trims[c] < 2 * p.ui_s))
            throw Error("phase_trim_s: code " + std::to_string(c) + " beyond two UI");
        p.phase_trim_s[c] = trims[c];
    }

    p.noise_v = not_negative(root.at("noise_v", top), "noise_v");
    p.jitter_s = not_negative(root.at("jitter_s", top), "jitter_s");
    p.ref_clock_ppm = root.at("ref_clock_ppm", top).number("ref_clock_ppm");
    if (std::abs(p.ref_clock_ppm) > 1000.0)
        throw Error("ref_clock_ppm: beyond +-1000");
    const double seed = not_negative(root.at("seed", top), "seed");
    if (seed != std::floor(seed))
        throw Error("seed: not a whole number");
    p.seed = static_cast<std::uint64_t>(seed);

    const Json& wake = root.at("wake", top);
    only(wake, "wake", {"bias_words", "clock_path_words", "lane_rx_words", "driver_words"});
    p.wake.bias_words = words(wake, "bias_words", "wake");
    p.wake.clock_path_words = words(wake, "clock_path_words", "wake");
    p.wake.lane_rx_words = words(wake, "lane_rx_words", "wake");
    p.wake.driver_words = words(wake, "driver_words", "wake");
    return p;
}

Params read_params(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error("cannot read the parameter file " + path);
    std::ostringstream text;
    text << file.rdbuf();
    try {
        return parse_params(text.str());
    } catch (const Error& error) {
        throw Error(path + ": " + error.what());
    }
}

}  // namespace model

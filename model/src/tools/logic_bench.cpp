#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <functional>
#include <iostream>
#include <string>
#include <vector>

#include "model/eye.hpp"
#include "model/json.hpp"
#include "model/link.hpp"

using namespace model;

namespace {

constexpr long train_limit_words = 400000;
constexpr long traffic_words = 64;
constexpr unsigned reference_code = 64;

// die_b register of lane 0's delay code, rotation and error count; lane l at +l
constexpr unsigned lane_registers = 0x08;

constexpr unsigned state_search_register = 0x06;
constexpr unsigned default_tries = 8;

// sequencer states as die_b reports them on state and fail_cause
constexpr unsigned state_wake = 1;
constexpr unsigned state_trim = 2;
constexpr unsigned state_framing = 7;
constexpr unsigned state_phase_trim = 11;
constexpr unsigned idle_state = 10;

// a listed miss fails today and stays in: it runs and prints, and is counted apart from the failures
struct Case {
    std::string name;
    std::function<std::string()> run;
    bool listed_miss = false;
};

std::string hex(unsigned value)
{
    char text[16];
    std::snprintf(text, sizeof text, "0x%02x", value);
    return text;
}

std::string describe(const Training& t)
{
    return "link_up " + std::to_string(t.up) + ", fail " + std::to_string(t.failed) + ", cause " +
           std::to_string(t.cause) + ", lanes " + hex(t.lanes_failed) + " after " + std::to_string(t.words) +
           " words";
}

// residual offset of every slicer
std::string trims_cancel_offsets(const Link& link, const Params& params)
{
    std::string problems;
    int untrimmed = 0;
    for (int l = 0; l < lanes; ++l) {
        const SlicerCodes c = link.codes(l);
        for (int s = 0; s < slicers; ++s) {
            const double residual = params.offsets_v[l][s] + trim_volts(params, c.trim[s]);
            if (std::abs(residual) > params.trim_lsb_v + 1e-12 && ++untrimmed <= 3)
                problems += " lane " + std::to_string(l) + " slicer " + std::to_string(s) + " left " +
                            std::to_string(residual * 1e3) + " mV;";
        }
    }
    if (untrimmed > 3)
        problems += " " + std::to_string(untrimmed) + " slicers in all left more than one trim step;";
    return problems;
}

// framing must take the word apart where the transmitter put it together: the first symbol of a
// received word is line symbol 0 of a transmitted word
std::string framing_restores(Link& link)
{
    std::string problems;
    for (int l = 0; l < lanes; ++l) {
        const std::uint32_t lane_register = link.read_b(lane_registers + static_cast<unsigned>(l));
        const long rotation = (lane_register >> 8) & 31u;
        const long shift = link.latency_symbols() + 2 * link.divider_state() + link.line().sampled_symbol(0, link.codes(l).dly);
        const long expected = ((-shift) % symbols_per_word + symbols_per_word) % symbols_per_word;
        if (rotation != expected)
            problems += " lane " + std::to_string(l) + ": rotation " + std::to_string(rotation) + ", expected " +
                        std::to_string(expected) + ";";
    }
    return problems;
}

std::string trains_clean(const Params& params, const LinkOptions& options)
{
    Link link(params, options);
    const Training t = train(link, train_limit_words);
    if (!t.up || t.failed)
        return " training: " + describe(t);
    std::string problems = check_traffic(link, traffic_words) + framing_restores(link);
    problems += trims_cancel_offsets(link, params);
    return problems;
}

// train, then wake into each start state of the divider; every wake sends the marker again
std::string trains_and_wakes_in_both_states(const Params& params)
{
    Link link(params, LinkOptions{});
    const Training t = train(link, train_limit_words);
    if (!t.up || t.failed)
        return " training: " + describe(t);
    std::string problems = check_traffic(link, traffic_words) + framing_restores(link);
    for (int state = 0; state < 2; ++state) {
        link.force_divider_state(state);
        const WakeTime wake = sleep_and_wake(link, 200, 4000);
        if (wake.link_up_words < 0 || link.divider_state() != state) {
            problems += " no link_up after a wake into divider state " + std::to_string(state) + ";";
            continue;
        }
        problems += framing_restores(link) + check_traffic(link, traffic_words);
    }
    return problems;
}

std::string fails_with(const Params& params, const LinkOptions& options, unsigned cause, int lanes_expected)
{
    Link link(params, options);
    const Training t = train(link, train_limit_words);
    if (!t.failed)
        return " no failure status: " + describe(t);
    if (t.up)
        return " link_up with the failure status: " + describe(t);
    if (t.cause != cause)
        return " cause " + std::to_string(t.cause) + ", expected " + std::to_string(cause) + ": " + describe(t);
    if (lanes_expected >= 0 && t.lanes_failed != static_cast<unsigned>(lanes_expected))
        return " failed lanes " + hex(t.lanes_failed) + ", expected " + hex(static_cast<unsigned>(lanes_expected)) +
               ": " + describe(t);
    std::cout << "  cause " << t.cause << ", lanes " << hex(t.lanes_failed) << " after " << t.words << " words\n";
    return "";
}

// error-free delay codes, replayed on the lane's last symbols
std::vector<bool> clean_codes(Line& line, int lane, const SlicerCodes& codes)
{
    const long last = line.sent(lane) - 16;
    const long first = last - 4 * 127;
    std::vector<bool> clean(delay_codes, false);
    for (unsigned dly = 0; dly < delay_codes; ++dly) {
        SlicerCodes c = codes;
        c.dly = dly;
        const long shift = line.sampled_symbol(0, dly);
        bool ok = true;
        for (long sent = first; sent < last && ok; ++sent) {
            const long index = sent - shift;
            const auto t = line.decide(lane, line.sample_time(index, dly), static_cast<int>(index % phases), c);
            const unsigned gray = 2u * t[1] + (t[0] ^ t[2]);
            ok = line.level(lane, sent) >= 0 && gray == gray_of_level(line.level(lane, sent));
        }
        clean[dly] = ok;
    }
    return clean;
}

std::string deskew_across_eyes(Params params)
{
    // post-cursors cancelled as the taps would, so each eye is many codes wide and the
    // centre of a run stands apart from its edges
    for (Response& pulse : params.pulses) {
        const double peak = pulse.peak_s();
        for (std::size_t i = 0; i < pulse.values_v.size(); ++i)
            if (pulse.start_s + static_cast<double>(i) * pulse.step_s >= peak + params.ui_s - 1e-15)
                pulse.values_v[i] = 0.0;
    }
    for (int c = 0; c < delay_codes; ++c)
        params.delay_s[c] = c * 1.6e-12;
    params.noise_v = 0.0;
    params.jitter_s = 0.0;
    Link link(params, LinkOptions{});
    const Training t = train(link, train_limit_words);
    if (!t.up || t.failed)
        return " training: " + describe(t);
    std::string problems = check_traffic(link, traffic_words) + framing_restores(link);

    struct Run {
        unsigned first, last;
    };
    for (int l = 0; l < lanes; ++l) {
        const SlicerCodes codes = link.codes(l);
        const auto clean = clean_codes(link.line(), l, codes);
        std::vector<Run> runs;
        for (unsigned c = 0; c < delay_codes; ++c)
            if (clean[c] && (c == 0 || !clean[c - 1])) {
                unsigned e = c;
                while (e + 1 < delay_codes && clean[e + 1])
                    ++e;
                if (c > 0 && e + 1 < delay_codes)
                    runs.push_back({c, e});
            }
        if (runs.size() < 2) {
            problems += " lane " + std::to_string(l) + ": the line spans " + std::to_string(runs.size()) +
                        " complete eyes, not several;";
            continue;
        }
        const auto distance = [](const Run& r) { return std::abs(0.5 * (r.first + r.last) - reference_code); };
        Run nearest = runs.front();
        for (const Run& r : runs)
            if (distance(r) < distance(nearest))
                nearest = r;
        std::cout << "  lane " << l << ": " << runs.size() << " complete runs, nearest the reference code "
                  << reference_code << " " << nearest.first << " to " << nearest.last << ", delay code " << codes.dly
                  << "\n";
        const double centre = 0.5 * (nearest.first + nearest.last);
        if (codes.dly < nearest.first || codes.dly > nearest.last || std::abs(codes.dly - centre) > 1.0)
            problems += " lane " + std::to_string(l) + ": delay code " + std::to_string(codes.dly) +
                        " is not the centre of the run " + std::to_string(nearest.first) + " to " +
                        std::to_string(nearest.last) + ";";
    }
    return problems;
}

// a smooth pulse leaves eye edges where only a few patterns fail, so a code at an edge can pass
// a short count by chance; every outer threshold must still land in the middle half of its eye
std::string trains_centred(const Params& params, bool report)
{
    Link link(params, LinkOptions{});
    const Training t = train(link, train_limit_words);
    if (!t.up || t.failed)
        return " training: " + describe(t);
    std::string problems = check_traffic(link, traffic_words) + framing_restores(link);
    problems += trims_cancel_offsets(link, params);

    const double peak = std::abs(params.pulses[0].at(params.pulses[0].peak_s()));
    for (int l = 0; l < lanes; ++l) {
        const SlicerCodes c = link.codes(l);
        const Eye eye = lane_eye(params, l, c.dly, link.latency_symbols() + 2 * link.divider_state());
        for (int p = 0; p < phases; ++p)
            for (const int k : {0, 2}) {
                const double nominal = peak * 0.5 * (params.levels[k] + params.levels[k + 1]);
                const double threshold = thr_volts(params, c.thr[3 * p + k]);
                const double limit = 0.25 * eye.height[k];
                if (std::abs(threshold - nominal) > limit)
                    problems += " lane " + std::to_string(l) + " slicer " + std::to_string(3 * p + k) + " at " +
                                std::to_string(threshold * 1e3) + " mV, " + std::to_string(nominal * 1e3) +
                                " mV +- " + std::to_string(limit * 1e3) + " wanted;";
            }
    }
    if (report) {
        const SlicerCodes c = link.codes(0);
        std::cout << "  lane 0: delay code " << c.dly << ", upper thresholds";
        for (int p = 0; p < phases; ++p)
            std::cout << " " << signed_code(c.thr[3 * p + 2], thr_bits);
        std::cout << ", lower";
        for (int p = 0; p < phases; ++p)
            std::cout << " " << signed_code(c.thr[3 * p], thr_bits);
        std::cout << "\n";
    }
    return problems;
}

// the lane bench's noise and jitter at tt, on a delay line whose eye edge lies a few codes
// from the reference code, so that some draws pass an edge code by chance
std::string trains_centred_in_noise(Params params)
{
    for (int c = 0; c < delay_codes; ++c)
        params.delay_s[c] = c * 0.87e-12;
    params.t0_s = 7.07e-12;
    for (auto& lane : params.offsets_v)
        lane.fill(0.0);
    params.noise_v = 0.001;
    params.jitter_s = 0.5e-12;
    std::string problems;
    for (std::uint64_t seed = 1; seed <= 8; ++seed) {
        params.seed = seed;
        const std::string found = trains_centred(params, false);
        if (!found.empty())
            problems += " seed " + std::to_string(seed) + ":" + found;
    }
    return problems;
}

// every driver's post-cursors halved, which leaves the model an eye of about 0.32 UI, near the
// lane's narrowest on transistors; the typical input's own eye (0.15 UI) is narrower than that
Params halved_post_cursors(Params params)
{
    for (Response& pulse : params.pulses) {
        const double peak = pulse.peak_s();
        for (std::size_t i = 0; i < pulse.values_v.size(); ++i)
            if (pulse.start_s + static_cast<double>(i) * pulse.step_s >= peak + params.ui_s - 1e-15)
                pulse.values_v[i] *= 0.5;
    }
    return params;
}

// slicer-clock lags in ps, sclk0 first, in divider states 0 and 1
Params with_skews(Params params, const std::array<double, phases>& state_0_ps, const std::array<double, phases>& state_1_ps)
{
    for (int p = 0; p < phases; ++p) {
        params.phase_skew_s[0][static_cast<std::size_t>(p)] = state_0_ps[static_cast<std::size_t>(p)] * 1e-12;
        params.phase_skew_s[1][static_cast<std::size_t>(p)] = state_1_ps[static_cast<std::size_t>(p)] * 1e-12;
    }
    return params;
}

// one phase's decisions replayed on the lane's last symbols, its instant moved by shift_s
bool phase_clean(Link& link, int lane, const SlicerCodes& codes, int phase, double shift_s)
{
    Line& line = link.line();
    const long last = line.sent(lane) - 16;
    const long first = last - 4 * 127;
    const long shift = line.sampled_symbol(0, codes.dly);
    const long origin = link.latency_symbols() + 2 * link.divider_state();
    for (long sent = first; sent < last; ++sent) {
        const long index = sent - shift;
        if (((index - origin) % phases + phases) % phases != phase)
            continue;
        const auto t = line.decide(lane, line.sample_time(index, codes.dly) + shift_s, phase, codes);
        const unsigned gray = 2u * t[1] + (t[0] ^ t[2]);
        const int level = line.level(lane, sent);
        if (level < 0 || gray != gray_of_level(level))
            return false;
    }
    return true;
}

// each phase's instant must lie within two trim steps of the centre of its own error-free
// interval, found by moving that phase alone in 0.25 ps steps. The trims must also cancel the
// skews: each phase's lag plus its trim's delay from mid-code within two steps of their mean.
std::string phase_trims_centred(Link& link, const Params& params, bool report)
{
    const double step = (params.phase_trim_s[ptrim_codes - 1] - params.phase_trim_s[0]) / (ptrim_codes - 1);
    const auto& lags = params.phase_skew_s[static_cast<std::size_t>(link.divider_state())];
    std::string problems;
    for (int l = 0; l < lanes; ++l) {
        const SlicerCodes c = link.codes(l);
        std::array<double, phases> centre{};
        std::array<double, phases> residual{};
        double mean = 0.0;
        for (int p = 0; p < phases; ++p) {
            const auto at = [&](int quarter) { return phase_clean(link, l, c, p, quarter * 0.25e-12); };
            if (!at(0)) {
                problems += " lane " + std::to_string(l) + " phase " + std::to_string(p) + " samples outside its eye;";
                continue;
            }
            int early = 0, late = 0;
            while (early > -80 && at(early - 1))
                --early;
            while (late < 80 && at(late + 1))
                ++late;
            centre[static_cast<std::size_t>(p)] = 0.125e-12 * (early + late);
            if (std::abs(centre[static_cast<std::size_t>(p)]) > 2.0 * step)
                problems += " lane " + std::to_string(l) + " phase " + std::to_string(p) + ": trim code " +
                            std::to_string(c.ptrim[static_cast<std::size_t>(p)]) + " samples " +
                            std::to_string(-centre[static_cast<std::size_t>(p)] * 1e12) + " ps from its eye centre;";
            residual[static_cast<std::size_t>(p)] = lags[static_cast<std::size_t>(p)] +
                                                    params.phase_trim_s[c.ptrim[static_cast<std::size_t>(p)]] -
                                                    params.phase_trim_s[ptrim_mid];
            mean += residual[static_cast<std::size_t>(p)] / phases;
        }
        for (int p = 0; p < phases; ++p)
            if (std::abs(residual[static_cast<std::size_t>(p)] - mean) > 2.0 * step)
                problems += " lane " + std::to_string(l) + " phase " + std::to_string(p) + ": lag and trim leave " +
                            std::to_string((residual[static_cast<std::size_t>(p)] - mean) * 1e12) +
                            " ps from the phases' mean;";
        if (report && l == 0) {
            std::cout << "  lane 0: divider state " << link.divider_state() << ", delay code " << c.dly << ", trims";
            for (int p = 0; p < phases; ++p)
                std::cout << " " << c.ptrim[static_cast<std::size_t>(p)];
            std::cout << ", lag plus trim";
            for (int p = 0; p < phases; ++p)
                std::cout << " " << residual[static_cast<std::size_t>(p)] * 1e12;
            std::cout << " ps, eye centre from the instant";
            for (int p = 0; p < phases; ++p)
                std::cout << " " << centre[static_cast<std::size_t>(p)] * 1e12;
            std::cout << " ps\n";
        }
    }
    return problems;
}

std::string trains_with_skews(const Params& params, int divider)
{
    LinkOptions options;
    options.divider_state = divider;
    Link link(params, options);
    const Training t = train(link, train_limit_words);
    if (!t.up || t.failed)
        return " training: " + describe(t);
    std::string problems = check_traffic(link, traffic_words) + framing_restores(link);
    problems += trims_cancel_offsets(link, params);
    return problems + phase_trims_centred(link, params, true);
}

// the phase trims through the registers: read as trained, written, read back and driven
std::string phase_trim_registers(const Params& params)
{
    constexpr unsigned phase_trim_registers = 0x10;
    Link link(params, LinkOptions{});
    const Training t = train(link, train_limit_words);
    if (!t.up || t.failed)
        return " training: " + describe(t);
    std::string problems;
    const auto packed = [](const SlicerCodes& c) {
        std::uint32_t value = 0;
        for (int p = 0; p < phases; ++p)
            value |= c.ptrim[static_cast<std::size_t>(p)] << (ptrim_bits * p);
        return value;
    };
    std::array<SlicerCodes, lanes> trained;
    for (int l = 0; l < lanes; ++l) {
        trained[l] = link.codes(l);
        const std::uint32_t read = link.read_b(phase_trim_registers + static_cast<unsigned>(l));
        if (read != packed(trained[l]))
            problems += " lane " + std::to_string(l) + " reads " + hex(read) + " for trims " + hex(packed(trained[l])) + ";";
    }

    const std::uint32_t written = 1u | 30u << 5 | 7u << 10 | 22u << 15;
    link.write_b(phase_trim_registers + 3, written | 0xfff00000u);
    const std::uint32_t read = link.read_b(phase_trim_registers + 3);
    if (read != written)
        problems += " lane 3 reads " + hex(read) + " after a write of " + hex(written) + ";";
    for (int l = 0; l < lanes; ++l) {
        const SlicerCodes c = link.codes(l);
        const std::uint32_t expected = l == 3 ? written : packed(trained[l]);
        if (packed(c) != expected)
            problems += " lane " + std::to_string(l) + " drives trims " + hex(packed(c)) + ", not " + hex(expected) + ";";
    }
    return problems;
}

// after a search that never woke in the other start state: the status bit set, every try used and
// the other state's set a copy of the one trained
std::string copied_set(Link& link, unsigned tries)
{
    std::string problems;
    for (int l = 0; l < lanes; ++l) {
        const PhaseTrimSets sets = phase_trim_sets(link, l);
        if (sets.other_trained)
            problems += " lane " + std::to_string(l) + ": the other start state counts as trained;";
        if (sets.tries != tries)
            problems += " lane " + std::to_string(l) + ": " + std::to_string(sets.tries) + " tries, expected " +
                        std::to_string(tries) + ";";
        if (sets.by_state[0] != sets.by_state[1])
            problems += " lane " + std::to_string(l) + ": the untrained set is no copy of the trained one;";
    }
    return problems;
}

// the search's register: its try limit, and each lane's label of the state trained first against the
// label of the set in use, which differ once the search has moved to the other state
std::string search_register(Link& link, unsigned limit, bool moved)
{
    const std::uint32_t search = link.read_b(state_search_register);
    std::string problems;
    if ((search & 15u) != limit)
        problems += " STATE_SEARCH reads a limit of " + std::to_string(search & 15u) + ", not " + std::to_string(limit) + ";";
    for (int l = 0; l < lanes; ++l) {
        const unsigned trained = (search >> (16 + l)) & 1u;
        const unsigned in_use = (link.read_b(lane_registers + static_cast<unsigned>(l)) >> 15) & 1u;
        if ((trained != in_use) != moved)
            problems += " lane " + std::to_string(l) + ": trained label " + std::to_string(trained) + ", label in use " +
                        std::to_string(in_use) + ";";
    }
    return problems;
}

// die_b's record of the wakes: the rotation of every lane, the parity of the set it drives, and
// the relation of the rotation to the divider's start state
struct Rotations {
    std::array<long, lanes> rotation{};
    std::array<int, lanes> set_parity{};
};

Rotations read_rotations(Link& link)
{
    Rotations r;
    for (int l = 0; l < lanes; ++l) {
        const std::uint32_t lane_register = link.read_b(lane_registers + static_cast<unsigned>(l));
        r.rotation[static_cast<std::size_t>(l)] = (lane_register >> 8) & 31u;
        r.set_parity[static_cast<std::size_t>(l)] = static_cast<int>((lane_register >> 15) & 1u);
    }
    return r;
}

// the divider's start state must show in the framing's rotation: the two states 2 symbols apart,
// so bit 1 of the rotation follows the state and bit 0 does not, over wakes into each state
std::string rotation_follows_divider(const Params& params)
{
    Link link(params, LinkOptions{});
    const Training t = train(link, train_limit_words);
    if (!t.up || t.failed)
        return " training: " + describe(t);
    std::string problems;
    std::array<std::array<long, 2>, lanes> seen{};
    for (auto& lane : seen)
        lane.fill(-1);
    std::array<int, 2> wakes_in{};
    const std::array<int, 7> states{-1, 0, 1, 1, 0, 1, 0};
    std::cout << "  lane 0 rotation, divider state:";
    for (const int state : states) {
        if (state >= 0) {
            link.force_divider_state(state);
            const WakeTime wake = sleep_and_wake(link, 200, 4000);
            if (wake.link_up_words < 0)
                return problems + " no idle or no wake into state " + std::to_string(state) + ";";
        }
        const int divider = link.divider_state();
        ++wakes_in[static_cast<std::size_t>(divider)];
        const Rotations r = read_rotations(link);
        std::cout << " " << r.rotation[0] << ", " << divider << ";";
        for (int l = 0; l < lanes; ++l) {
            const long rotation = r.rotation[static_cast<std::size_t>(l)];
            long& same = seen[static_cast<std::size_t>(l)][static_cast<std::size_t>(divider)];
            if (same >= 0 && same != rotation)
                problems += " lane " + std::to_string(l) + ": rotation " + std::to_string(rotation) + " in state " +
                            std::to_string(divider) + ", " + std::to_string(same) + " before;";
            same = rotation;
            if (r.set_parity[static_cast<std::size_t>(l)] != static_cast<int>((rotation >> 1) & 1))
                problems += " lane " + std::to_string(l) + ": drives the set of parity " +
                            std::to_string(r.set_parity[static_cast<std::size_t>(l)]) + " at rotation " +
                            std::to_string(rotation) + ";";
        }
    }
    std::cout << "\n";
    if (wakes_in[0] < 3 || wakes_in[1] < 3)
        problems += " woke " + std::to_string(wakes_in[0]) + " and " + std::to_string(wakes_in[1]) +
                    " times into states 0 and 1, not three times each;";
    for (int l = 0; l < lanes; ++l) {
        const auto& r = seen[static_cast<std::size_t>(l)];
        if (r[0] < 0 || r[1] < 0)
            continue;
        const long apart = ((r[1] - r[0]) % symbols_per_word + symbols_per_word) % symbols_per_word;
        if (apart != 2 && apart != symbols_per_word - 2)
            problems += " lane " + std::to_string(l) + ": rotations " + std::to_string(r[0]) + " and " +
                        std::to_string(r[1]) + " in states 0 and 1, not 2 symbols apart;";
    }
    return problems;
}

// training in one start state, then the search wakes twice into the same state and once into the
// other, where it centres that state's trims. Every later wake must drive the set of its own state,
// each centred on its own lags.
std::string trims_per_state(const Params& params, int trained_in)
{
    constexpr unsigned tries = 3;
    LinkOptions options;
    options.divider_state = trained_in;
    Link link(params, options);
    link.on_ref_word = [&]() {
        if (link.wakes() >= static_cast<int>(tries))
            link.force_divider_state(1 - trained_in);
    };
    const Training t = train(link, train_limit_words);
    link.on_ref_word = nullptr;
    if (!t.up || t.failed)
        return " training: " + describe(t);
    std::string problems = check_traffic(link, traffic_words) + framing_restores(link);
    problems += trims_cancel_offsets(link, params);
    if (link.divider_state() != 1 - trained_in)
        problems += " training ended in divider state " + std::to_string(link.divider_state()) + ";";
    problems += phase_trims_centred(link, params, true) + search_register(link, default_tries, true);

    std::array<PhaseTrimSets, lanes> sets;
    std::array<SlicerCodes, lanes> trained;
    for (int l = 0; l < lanes; ++l) {
        sets[l] = phase_trim_sets(link, l);
        trained[l] = link.codes(l);
        if (!sets[l].other_trained)
            problems += " lane " + std::to_string(l) + ": the other start state counts as untrained;";
        if (sets[l].tries != tries)
            problems += " lane " + std::to_string(l) + ": " + std::to_string(sets[l].tries) + " tries, expected " +
                        std::to_string(tries) + ";";
        if (sets[l].by_state[0] == sets[l].by_state[1])
            problems += " lane " + std::to_string(l) + ": both states have the same trims, so the case shows nothing;";
    }
    std::cout << "  training took " << t.words << " words; lane 0 trims";
    for (int state = 0; state < 2; ++state) {
        std::cout << " in state " << state << ":";
        for (const unsigned code : sets[0].by_state[static_cast<std::size_t>(state)])
            std::cout << " " << code;
    }
    std::cout << "\n";

    for (const int woken_in : {trained_in, 1 - trained_in}) {
        link.force_divider_state(woken_in);
        const WakeTime wake = sleep_and_wake(link, 200, 4000);
        if (wake.link_up_words < 0)
            return problems + " no idle or no wake into state " + std::to_string(woken_in) + ";";
        problems += check_traffic(link, traffic_words) + framing_restores(link);
        if (wake.link_up_words > 64 || wake.clean_words > 64)
            problems += " wake into state " + std::to_string(woken_in) + " took " +
                        std::to_string(std::max(wake.link_up_words, wake.clean_words)) + " word clocks;";
        for (int l = 0; l < lanes; ++l) {
            const SlicerCodes now = link.codes(l);
            if (now.ptrim != sets[l].by_state[static_cast<std::size_t>(woken_in)])
                problems += " lane " + std::to_string(l) + ": drives other trims than its set of state " +
                            std::to_string(woken_in) + ";";
            if (now.trim != trained[l].trim || now.thr != trained[l].thr || now.dly != trained[l].dly)
                problems += " lane " + std::to_string(l) + ": codes changed over idle;";
        }
        problems += phase_trims_centred(link, params, true);
        std::cout << "  link_up " << wake.link_up_words << " and error-free traffic " << wake.clean_words
                  << " word clocks after the wake request, divider state " << link.divider_state() << "\n";
    }
    return problems;
}

// with the divider held in one state the search gives up after the host's count of tries, and a
// wake into the other state drives the copy
std::string other_state_never_reached(const Params& params)
{
    constexpr unsigned tries = 3;
    LinkOptions options;
    options.divider_state = 0;
    Link link(params, options);
    const Training t = train(link, train_limit_words, [](Link& host) { host.write_b(state_search_register, tries); });
    if (!t.up || t.failed)
        return " training: " + describe(t);
    std::string problems = check_traffic(link, traffic_words) + copied_set(link, tries) + search_register(link, tries, false);
    if (link.wakes() != static_cast<int>(tries) + 1)
        problems += " the RX clock started " + std::to_string(link.wakes()) + " times;";
    std::array<SlicerCodes, lanes> before;
    for (int l = 0; l < lanes; ++l)
        before[l] = link.codes(l);

    link.force_divider_state(1);
    const WakeTime wake = sleep_and_wake(link, 200, 4000);
    if (wake.link_up_words < 0)
        return problems + " no idle or no wake;";
    problems += check_traffic(link, traffic_words) + framing_restores(link);
    for (int l = 0; l < lanes; ++l)
        if (link.codes(l).ptrim != before[l].ptrim)
            problems += " lane " + std::to_string(l) + ": drives other trims than the copy;";
    std::cout << "  training took " << t.words << " words, link_up " << wake.link_up_words
              << " word clocks after the wake into state 1\n";
    return problems;
}

// a limit of 0 turns the search off: training ends on its own framing with the copy, and no wake
std::string search_off(const Params& params)
{
    Link link(params, LinkOptions{});
    const Training t = train(link, train_limit_words, [](Link& host) { host.write_b(state_search_register, 0); });
    if (!t.up || t.failed)
        return " training: " + describe(t);
    std::string problems = check_traffic(link, traffic_words) + copied_set(link, 0) + search_register(link, 0, false);
    if (link.wakes() != 1)
        problems += " the RX clock started " + std::to_string(link.wakes()) + " times;";
    return problems;
}

// idle and wake, the divider starting in woken_in at the wake
std::string sleep_wake(const Params& params, int trained_in, int woken_in)
{
    LinkOptions options;
    options.divider_state = trained_in;
    Link link(params, options);
    const Training t = train(link, train_limit_words);
    if (!t.up || t.failed)
        return " training: " + describe(t);
    std::string problems = copied_set(link, default_tries);
    std::array<SlicerCodes, lanes> before;
    for (int l = 0; l < lanes; ++l)
        before[l] = link.codes(l);
    const int wakes = link.wakes();

    link.force_divider_state(woken_in);
    const WakeTime wake = sleep_and_wake(link, 200, 4000);
    if (wake.link_up_words < 0)
        return problems + " no idle or no wake: state " + std::to_string(link.state()) + ", fail " + std::to_string(link.fail());
    problems += check_traffic(link, traffic_words) + framing_restores(link);
    for (int l = 0; l < lanes; ++l) {
        const SlicerCodes now = link.codes(l);
        if (now.trim != before[l].trim || now.thr != before[l].thr || now.dly != before[l].dly ||
            now.ptrim != before[l].ptrim)
            problems += " lane " + std::to_string(l) + ": codes changed over idle;";
    }
    if (link.wakes() != wakes + 1)
        problems += " the RX clock started " + std::to_string(link.wakes() - wakes) + " times;";
    if (link.divider_state() != woken_in)
        problems += " the divider woke in state " + std::to_string(link.divider_state()) + ";";
    if (wake.link_up_words > 64 || wake.clean_words > 64)
        problems += " wake took " + std::to_string(std::max(wake.link_up_words, wake.clean_words)) + " word clocks;";
    std::cout << "  link_up " << wake.link_up_words << " and error-free traffic " << wake.clean_words
              << " word clocks after the wake request, divider state " << link.divider_state() << "\n";
    return problems;
}

// sleep into idle, then wake into the given noise; counts from the wake request
struct NoisyWake {
    std::string problems;
    bool rose = false;
    long errors = 0;
    long errored_words = 0;
    long words = 0;
};

NoisyWake wake_into(const Params& params, double noise_v)
{
    NoisyWake result;
    Link link(params, LinkOptions{});
    const Training t = train(link, train_limit_words);
    if (!t.up || t.failed) {
        result.problems = " training: " + describe(t);
        return result;
    }
    result.problems = check_traffic(link, traffic_words);
    if (!result.problems.empty())
        return result;

    link.set_sleep(true);
    link.run_until([&]() { return link.state() == idle_state || link.fail(); }, 4000);
    if (link.state() != idle_state) {
        result.problems = " no idle: state " + std::to_string(link.state());
        return result;
    }
    link.line().set_noise(noise_v);
    link.clear_runs();
    link.clear_counts();
    const long rx_words = link.rx_words();
    link.on_ref_word = [&]() {
        result.rose = result.rose || link.link_up();
        for (int l = 0; l < lanes; ++l)
            result.errored_words += link.last_word(l).errors > 0;
    };
    link.set_sleep(false);
    link.run_until([&]() { return link.link_up() || link.fail(); }, 4000);
    link.on_ref_word = nullptr;

    for (int l = 0; l < lanes; ++l)
        result.errors += link.count(l).errors;
    result.words = lanes * (link.rx_words() - rx_words);
    std::cout << "  " << result.errors << " symbol errors, errors in " << result.errored_words << " of about "
              << result.words << " received words; link_up " << link.link_up() << ", fail " << link.fail()
              << ", cause " << link.fail_cause() << ", lanes " << hex(link.lane_fail()) << "; longest error-free runs";
    for (int l = 0; l < lanes; ++l)
        std::cout << " " << link.longest_clean_run(l);
    std::cout << "\n";

    if (link.link_up()) {
        // one word less than the framing's 8 is accepted, because the logic checks rotated
        // words that straddle two received ones
        for (int l = 0; l < lanes; ++l)
            if (link.longest_clean_run(l) < 7)
                result.problems += " lane " + std::to_string(l) + " received at most " +
                                   std::to_string(link.longest_clean_run(l)) + " error-free words in a row before link_up;";
    } else if (link.fail()) {
        for (int l = 0; l < lanes; ++l)
            if (link.longest_clean_run(l) < 7 && !((link.lane_fail() >> l) & 1u))
                result.problems += " lane " + std::to_string(l) + " counts as framed after at most " +
                                   std::to_string(link.longest_clean_run(l)) + " error-free words in a row;";
        if (link.fail_cause() != state_framing)
            result.problems += " failure cause " + std::to_string(link.fail_cause()) + ", not framing;";
        if (link.lane_fail() == 0)
            result.problems += " framing failed with no lane named;";
    } else {
        result.problems += " neither link_up nor the failure status after 4000 words;";
    }
    return result;
}

// link_up stands for checked traffic. 10 mV of noise leaves errors in many words, but error-free
// runs longer than the framing's check, so every lane must come up, and only once it has received
// such a run
std::string wake_into_noise(const Params& params)
{
    const NoisyWake wake = wake_into(params, 0.010);
    std::string problems = wake.problems;
    if (!problems.empty())
        return problems;
    if (wake.errored_words * 10 < wake.words)
        problems += " errors in only " + std::to_string(wake.errored_words) + " words, so the case shows nothing;";
    if (!wake.rose)
        problems += " link_up never rose;";
    return problems;
}

// with errors in most words no lane can pass the framing's check: link_up must stay low, and
// framing times out into the failure status with every lane that was not framed
std::string wake_into_heavy_noise(const Params& params)
{
    const NoisyWake wake = wake_into(params, 0.015);
    std::string problems = wake.problems;
    if (!problems.empty())
        return problems;
    if (wake.errored_words * 2 < wake.words)
        problems += " errors in only " + std::to_string(wake.errored_words) + " words, so the case shows nothing;";
    if (wake.rose)
        problems += " link_up rose;";
    return problems;
}

// while one outer slicer of a phase steps its trim, the other must hold a full-scale threshold
std::string outer_trim_alone(Params params, int lane, int phase, int trimmed)
{
    const int other = 2 - trimmed;
    params.offsets_v[lane][3 * phase + trimmed] = trimmed == 0 ? 0.047 : -0.062;
    params.offsets_v[lane][3 * phase + other] = trimmed == 0 ? -0.021 : 0.018;
    Link link(params, LinkOptions{});
    std::string problems;
    SlicerCodes previous = link.codes(lane);
    long steps = 0;
    link.on_ref_word = [&]() {
        const SlicerCodes now = link.codes(lane);
        const int s = 3 * phase + trimmed;
        if (now.trim[s] != previous.trim[s]) {
            ++steps;
            const int held = signed_code(now.thr[3 * phase + other], thr_bits);
            if (held != 63 && held != -64 && problems.size() < 200)
                problems += " word " + std::to_string(link.ref_words()) + ": trim stepped while the other outer slicer held " +
                            std::to_string(held) + ";";
        }
        previous = now;
    };
    const Training t = train(link, train_limit_words);
    link.on_ref_word = nullptr;
    if (!t.up || t.failed)
        return problems + " training: " + describe(t);
    const SlicerCodes c = link.codes(lane);
    for (const int s : {3 * phase + trimmed, 3 * phase + other}) {
        const double residual = params.offsets_v[lane][s] + trim_volts(params, c.trim[s]);
        if (std::abs(residual) > params.trim_lsb_v + 1e-12)
            problems += " slicer " + std::to_string(s) + " left " + std::to_string(residual * 1e3) + " mV;";
    }
    if (steps < 10)
        problems += " the trim stepped only " + std::to_string(steps) + " times;";
    std::cout << "  trim of slicer " << 3 * phase + trimmed << " stepped " << steps << " times, ends at "
              << signed_code(c.trim[3 * phase + trimmed], trim_bits) << "\n";
    return problems + check_traffic(link, traffic_words);
}

}  // namespace

int main(int argc, char** argv)
{
    Params typical;
    std::string smooth_path;
    std::string unequal_path;
    try {
        if (argc != 3 || std::string(argv[1]) != "--params")
            throw Error("usage: logic_bench --params FILE");
        typical = read_params(argv[2]);

        // the smooth pulse and unequal driver cases read their own files from the folder of the given one
        const std::string given = argv[2];
        const auto slash = given.find_last_of('/');
        const std::string folder = slash == std::string::npos ? std::string() : given.substr(0, slash + 1);
        smooth_path = folder + "smooth_pulse.json";
        unequal_path = folder + "unequal_drivers.json";
    } catch (const std::exception& error) {
        std::cerr << "logic_bench: " << error.what() << "\n";
        return 2;
    }

    std::vector<Case> cases;
    cases.push_back({"train_from_reset", [&]() { return trains_clean(typical, LinkOptions{}); }});
    cases.push_back({"trim_beyond_range_high", [&]() {
                         Params p = typical;
                         p.offsets_v[3][7] = 0.120;
                         return fails_with(p, LinkOptions{}, state_trim, 1 << 3);
                     }});
    cases.push_back({"trim_beyond_range_low", [&]() {
                         Params p = typical;
                         p.offsets_v[6][0] = -0.110;
                         return fails_with(p, LinkOptions{}, state_trim, 1 << 6);
                     }});
    cases.push_back({"forwarded_clock_never_returns", [&]() {
                         LinkOptions o;
                         o.forwarded_clock_off = true;
                         return fails_with(typical, o, state_wake, -1);
                     }});
    for (int state = 0; state < 2; ++state)
        cases.push_back({"divider_start_state_" + std::to_string(state), [&, state]() {
                             LinkOptions o;
                             o.divider_state = state;
                             return trains_clean(typical, o);
                         }});
    for (int t0 = 0; t0 < 40; t0 += 5)
        cases.push_back({"t0_" + std::to_string(t0) + "ps", [&, t0]() {
                             Params p = typical;
                             p.t0_s = t0 * 1e-12;
                             return trains_clean(p, LinkOptions{});
                         }});
    for (int state = 0; state < 2; ++state)
        cases.push_back({"sleep_and_wake_divider_" + std::to_string(state),
                         [&, state]() { return sleep_wake(typical, state, state); }});
    for (int state = 0; state < 2; ++state)
        cases.push_back({"wake_in_divider_" + std::to_string(1 - state) + "_after_training_in_" + std::to_string(state),
                         [&, state]() {
                             const Params p = halved_post_cursors(typical);
                             return sleep_wake(with_skews(p, {0.0, 11.0, 7.1, 5.9}, {1.25, 9.75, 8.35, 4.65}), state,
                                               1 - state);
                         }});
    cases.push_back({"rotation_follows_divider_state", [&]() { return rotation_follows_divider(typical); }});
    // the lane's sample in state 0, and each lag moved by 2.5 ps in state 1, the alternation's sign on
    // alternate phases; 2.51 ps is the skew testbench's largest state difference at ss_hot
    for (int state = 0; state < 2; ++state)
        cases.push_back({"trims_per_state_halved_post_cursors_trained_in_" + std::to_string(state), [&, state]() {
                             const Params p = halved_post_cursors(typical);
                             return trims_per_state(with_skews(p, {0.0, 11.0, 7.1, 5.9}, {2.5, 8.5, 9.6, 3.4}), state);
                         }});
    cases.push_back({"other_state_never_reached_halved_post_cursors", [&]() {
                         const Params p = halved_post_cursors(typical);
                         return other_state_never_reached(with_skews(p, {0.0, 11.0, 7.1, 5.9}, {2.5, 8.5, 9.6, 3.4}));
                     }});
    cases.push_back({"state_search_off", [&]() { return search_off(typical); }});
    // the two searches above in the typical input's own eye (0.163 UI), which cannot take 2.5 ps of
    // the other state's lags: the marker after a wake is lost to the previous state's set or to the copy
    for (int state = 0; state < 2; ++state)
        cases.push_back({"trims_per_state_trained_in_" + std::to_string(state), [&, state]() {
                             return trims_per_state(with_skews(typical, {0.0, 11.0, 7.1, 5.9}, {2.5, 8.5, 9.6, 3.4}), state);
                         }, true});
    cases.push_back({"other_state_never_reached", [&]() {
                         return other_state_never_reached(with_skews(typical, {0.0, 11.0, 7.1, 5.9}, {2.5, 8.5, 9.6, 3.4}));
                     }, true});
    cases.push_back({"wake_into_noise", [&]() { return wake_into_noise(typical); }});
    cases.push_back({"wake_into_heavy_noise", [&]() { return wake_into_heavy_noise(typical); }});
    cases.push_back({"delay_spans_several_eyes", [&]() { return deskew_across_eyes(typical); }});
    cases.push_back({"outer_trim_lower_alone", [&]() { return outer_trim_alone(typical, 5, 1, 0); }});
    cases.push_back({"outer_trim_upper_alone", [&]() { return outer_trim_alone(typical, 2, 3, 2); }});
    cases.push_back({"smooth_pulse", [&]() { return trains_centred(read_params(smooth_path), true); }});
    // the slicer-clock lags of the skew bench at ss_hot: its worst seed in both divider states,
    // and the lane's own sample
    for (int state = 0; state < 2; ++state)
        cases.push_back({"skew_worst_seed_divider_" + std::to_string(state), [&, state]() {
                             return trains_with_skews(with_skews(typical, {0.0, -0.3, 2.1, 14.9}, {0.0, 11.0, -7.7, -5.7}),
                                                      state);
                         }});
    cases.push_back({"skew_lane_sample", [&]() {
                         return trains_with_skews(with_skews(typical, {0.0, 11.0, 7.1, 5.9}, {0.0, 11.0, 7.1, 5.9}), 0);
                     }});
    cases.push_back({"skew_none", [&]() { return trains_with_skews(typical, 0); }});
    // a trim of 3.1 ps in all cannot bring sclk3, 12 ps behind the others, into its eye
    cases.push_back({"phase_trim_beyond_range", [&]() {
                         Params p = with_skews(typical, {0.0, 0.0, 0.0, 12.0}, {0.0, 0.0, 0.0, 12.0});
                         for (int c = 0; c < ptrim_codes; ++c)
                             p.phase_trim_s[static_cast<std::size_t>(c)] = c * 0.1e-12;
                         LinkOptions o;
                         o.divider_state = 0;
                         return fails_with(p, o, state_phase_trim, 0xff);
                     }});
    cases.push_back({"phase_trim_registers", [&]() { return phase_trim_registers(typical); }});
    cases.push_back({"marker_on_unequal_drivers", [&]() { return trains_and_wakes_in_both_states(read_params(unequal_path)); }});
    cases.push_back({"smooth_pulse_in_noise", [&]() { return trains_centred_in_noise(read_params(smooth_path)); }});

    int failures = 0;
    int misses = 0;
    for (const Case& c : cases) {
        std::string problems;
        try {
            problems = c.run();
        } catch (const std::exception& error) {
            problems = std::string(" could not run: ") + error.what();
        }
        if (problems.empty())
            std::cout << c.name << ": pass\n";
        else if (c.listed_miss) {
            ++misses;
            std::cout << c.name << ": MISS (listed)," << problems << "\n";
        } else {
            ++failures;
            std::cout << c.name << ": FAIL," << problems << "\n";
        }
        std::cout.flush();
    }
    std::printf("failures = %d\ncases = %zu\nlisted_misses = %d\n", failures, cases.size(), misses);
    return 0;
}

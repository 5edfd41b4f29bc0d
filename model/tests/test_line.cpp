#include "model/json.hpp"
#include "check.hpp"
#include "model/line.hpp"

using namespace model;

namespace {

Params simple()
{
    Params p;
    p.ui_s = 40e-12;
    p.pulses.fill({-40e-12, 40e-12, {0.0, 0.05, 0.01, 0.0}});
    p.crosstalk[0] = {0.0, 40e-12, {0.0, 0.0}};
    p.crosstalk[1] = {0.0, 40e-12, {0.0, 0.0}};
    p.levels = {-3.0, -1.0, 1.0, 3.0};
    p.thr_lsb_v = 2.5e-3;
    p.trim_lsb_v = 3e-3;
    for (int c = 0; c < delay_codes; ++c)
        p.delay_s[c] = 50e-12 + c * 1e-12;
    return p;
}

void send_all(Line& line, int lane, long count, int level, double volts)
{
    for (long k = 0; k < count; ++k)
        line.send(lane, k, volts, level);
}

}  // namespace

TEST_CASE(gray_table)
{
    CHECK_EQUAL(level_index(0, 0), 0);
    CHECK_EQUAL(level_index(0, 1), 1);
    CHECK_EQUAL(level_index(1, 0), 2);
    CHECK_EQUAL(level_index(1, 1), 3);
    CHECK_EQUAL(gray_of_level(0), 0u);
    CHECK_EQUAL(gray_of_level(1), 1u);
    CHECK_EQUAL(gray_of_level(2), 3u);
    CHECK_EQUAL(gray_of_level(3), 2u);
}

TEST_CASE(pulse_interpolation)
{
    const Params p = simple();
    CHECK_NEAR(p.pulses[0].at(0.0), 0.05, 1e-12);
    CHECK_NEAR(p.pulses[0].at(10e-12), 0.04, 1e-12);
    CHECK_NEAR(p.pulses[0].at(-10e-12), 0.0375, 1e-12);
    CHECK_NEAR(p.pulses[0].at(-50e-12), 0.0, 1e-12);
    CHECK_NEAR(p.pulses[0].at(90e-12), 0.0, 1e-12);

    Line line(p);
    for (long k = 0; k < 10; ++k)
        line.send(0, k, k == 5 ? 1.0 : 0.0, 2);
    for (int l = 1; l < lanes; ++l)
        send_all(line, l, 10, 0, 0.0);
    CHECK_NEAR(line.input(0, 5 * 40e-12), 0.05, 1e-12);
    CHECK_NEAR(line.input(0, 6 * 40e-12), 0.01, 1e-12);
    CHECK_NEAR(line.input(0, 4 * 40e-12), 0.0, 1e-12);
}

TEST_CASE(offset_and_trim_add)
{
    Params p = simple();
    p.offsets_v[2][4] = 0.010;
    Line line(p);
    for (int l = 0; l < lanes; ++l)
        send_all(line, l, 20, 2, 0.1);
    const double t = line.sample_time(10, 0);
    CHECK_NEAR(line.input(2, t), 0.006, 1e-12);

    // slicer 4 is the middle one of phase 1: 6 mV against 10 mV of offset plus its codes
    SlicerCodes codes;
    CHECK(!line.decide(2, t, 1, codes)[1]);
    codes.trim[4] = 63;
    CHECK(!line.decide(2, t, 1, codes)[1]);
    codes.trim[4] = 62;
    CHECK(line.decide(2, t, 1, codes)[1]);
    codes.thr[4] = 127;
    CHECK(line.decide(2, t, 1, codes)[1]);
    codes.thr[4] = 2;
    CHECK(!line.decide(2, t, 1, codes)[1]);
    CHECK(line.decide(2, t, 1, codes)[0]);
    CHECK(line.decide(2, t, 1, codes)[2]);
    CHECK(line.decide(3, t, 1, codes)[1]);
}

TEST_CASE(zero_input_shows_offset)
{
    Params p = simple();
    p.offsets_v[0] = {-0.003, 0.003, -0.003, 0.003, -0.003, 0.003, -0.003, 0.003, -0.003, 0.003, -0.003, 0.003};
    Line line(p);
    for (int l = 0; l < lanes; ++l)
        send_all(line, l, 20, -1, 0.0);
    SlicerCodes codes;
    for (int phase = 0; phase < phases; ++phase) {
        const auto d = line.decide(0, line.sample_time(8 + phase, 0), phase, codes);
        CHECK_EQUAL(d[0], phase % 2 == 0);
        CHECK_EQUAL(d[1], phase % 2 != 0);
        CHECK_EQUAL(d[2], phase % 2 == 0);
    }
}

TEST_CASE(crosstalk_from_neighbours)
{
    Params p = simple();
    p.crosstalk[0] = {0.0, 40e-12, {0.002, 0.0}};
    p.crosstalk[1] = {0.0, 40e-12, {-0.005, 0.0}};
    Line line(p);
    for (int l = 0; l < lanes; ++l)
        send_all(line, l, 20, 2, l == 3 ? 1.0 : 0.0);
    CHECK_NEAR(line.input(4, 10 * 40e-12), 0.002, 1e-12);
    CHECK_NEAR(line.input(2, 10 * 40e-12), -0.005, 1e-12);
    CHECK_NEAR(line.input(5, 10 * 40e-12), 0.0, 1e-12);
}

TEST_CASE(sampled_symbol_moves_with_delay)
{
    Params p = simple();
    p.t0_s = 3e-12;
    Line line(p);
    CHECK_NEAR(line.sample_offset(0), 3e-12, 1e-18);
    CHECK_NEAR(line.sample_offset(40), 43e-12, 1e-18);
    CHECK_EQUAL(line.sampled_symbol(100, 0), 100L);
    CHECK_EQUAL(line.sampled_symbol(100, 40), 101L);
    CHECK_EQUAL(line.sampled_symbol(100, 120), 103L);
    CHECK_NEAR(line.sample_time(100, 40), 100 * 40e-12 + 43e-12, 1e-18);
}

TEST_CASE(unsent_symbol_fails)
{
    Line line(simple());
    for (int l = 0; l < lanes; ++l)
        send_all(line, l, 10, 0, 0.0);
    CHECK_THROWS(line.input(0, 12 * 40e-12));
}

// one sigma above the mean is exceeded 15.9 % of the time; half or twice the sigma gives 2.3 % or 31 %
TEST_CASE(noise_sigma)
{
    Params p = simple();
    p.noise_v = 0.004;
    p.offsets_v[0][1] = 0.004;
    Line line(p);
    for (int l = 0; l < lanes; ++l)
        send_all(line, l, 20, -1, 0.0);
    SlicerCodes codes;
    int above = 0;
    const int draws = 20000;
    for (int i = 0; i < draws; ++i)
        above += line.decide(0, line.sample_time(10, 0), 0, codes)[1];
    CHECK_NEAR(above / static_cast<double>(draws), 0.1587, 0.012);
}

// halfway down the rising slope, 4 ps of jitter moves y by 5 mV for one sigma
TEST_CASE(jitter_sigma)
{
    Params p = simple();
    p.pulses.fill({-40e-12, 40e-12, {0.0, 0.05, 0.0}});
    p.jitter_s = 4e-12;
    p.t0_s = -20e-12;
    p.offsets_v[0][1] = 0.030;
    Line line(p);
    for (int l = 0; l < lanes; ++l)
        for (long k = 0; k < 20; ++k)
            line.send(l, k, k == 10 ? 1.0 : 0.0, 2);
    SlicerCodes codes;
    CHECK_NEAR(line.input(0, line.sample_time(10, 0)), 0.025, 1e-12);
    int above = 0;
    const int draws = 20000;
    for (int i = 0; i < draws; ++i)
        above += line.decide(0, line.sample_time(10, 0), 0, codes)[1];
    CHECK_NEAR(above / static_cast<double>(draws), 0.1587, 0.012);
}

// a phase's skew moves only that phase's sampling instant, whichever way it points
TEST_CASE(phase_skew_moves_one_phase)
{
    Params p = simple();
    p.pulses.fill({-40e-12, 40e-12, {0.0, 0.05, 0.0}});
    p.t0_s = -20e-12;
    for (int phase = 0; phase < phases; ++phase)
        p.offsets_v[0][3 * phase + 1] = 0.030;
    p.phase_skew_s[0] = {0.0, 8e-12, -8e-12, 0.0};
    Line line(p);
    for (int l = 0; l < lanes; ++l)
        for (long k = 0; k < 20; ++k)
            line.send(l, k, k == 10 ? 1.0 : 0.0, 2);
    SlicerCodes codes;
    const double t = line.sample_time(10, 0);
    // 25 mV on the slope at phase 0; 35 mV 8 ps later and 15 mV 8 ps earlier, against 30 mV
    CHECK(!line.decide(0, t, 0, codes)[1]);
    CHECK(line.decide(0, t, 1, codes)[1]);
    CHECK(!line.decide(0, t, 2, codes)[1]);
    CHECK(!line.decide(0, t, 3, codes)[1]);
}

// symbol k takes driver k mod 4's pulse, and the sampling instant follows driver 0's peak
TEST_CASE(drivers_keep_their_symbols)
{
    Params p = simple();
    p.pulses[2] = {-40e-12, 40e-12, {0.0, 0.03, 0.02, 0.0}};
    for (long k = 8; k < 16; ++k) {
        Line line(p);
        for (int l = 0; l < lanes; ++l)
            for (long i = 0; i < 24; ++i)
                line.send(l, i, l == 0 && i == k ? 1.0 : 0.0, 2);
        const double t = k * 40e-12;
        CHECK_NEAR(line.input(0, t), k % 4 == 2 ? 0.03 : 0.05, 1e-12);
        CHECK_NEAR(line.input(0, t + 40e-12), k % 4 == 2 ? 0.02 : 0.01, 1e-12);
        CHECK_NEAR(line.input(0, t - 40e-12), 0.0, 1e-12);
    }

    p.pulses[0] = {-32e-12, 40e-12, {0.0, 0.05, 0.01, 0.0}};
    p.pulses[1] = {-48e-12, 40e-12, {0.0, 0.06, 0.01, 0.0}};
    Line line(p);
    CHECK_NEAR(line.sample_time(10, 0), 10 * 40e-12 + 8e-12, 1e-18);
}

// on a 1.25 mV/ps slope a trim code moves phase 1 by exactly its table entry less the preset's
TEST_CASE(trim_code_moves_by_its_delay)
{
    Params p = simple();
    p.pulses.fill({-40e-12, 40e-12, {0.0, 0.05, 0.0}});
    p.t0_s = -20e-12;
    for (int c = 0; c < ptrim_codes; ++c)
        p.phase_trim_s[c] = c * 1e-12 + (c >= 20 ? 0.5e-12 : 0.0);
    p.offsets_v[0][4] = 0.0305;
    Line line(p);
    for (int l = 0; l < lanes; ++l)
        for (long k = 0; k < 20; ++k)
            line.send(l, k, k == 10 ? 1.0 : 0.0, 2);
    const double t = line.sample_time(10, 0);

    SlicerCodes codes;
    CHECK_NEAR(line.phase_lag(1, codes), 0.0, 1e-18);
    codes.ptrim[1] = 20;
    CHECK_NEAR(line.phase_lag(1, codes), 4.5e-12, 1e-18);
    CHECK_NEAR(line.phase_lag(0, codes), 0.0, 1e-18);
    CHECK_NEAR(line.input(0, t + line.phase_lag(1, codes)), 0.030625, 1e-12);
    CHECK(line.decide(0, t, 1, codes)[1]);
    codes.ptrim[1] = 19;
    CHECK_NEAR(line.phase_lag(1, codes), 3e-12, 1e-18);
    CHECK(!line.decide(0, t, 1, codes)[1]);
    codes.ptrim[1] = 12;
    CHECK_NEAR(line.phase_lag(1, codes), -4e-12, 1e-18);
    codes.ptrim[1] = ptrim_mid;
    codes.ptrim[0] = 31;
    CHECK(!line.decide(0, t, 1, codes)[1]);
}

// each divider state has its own skews, and the line samples in the state it was last given
TEST_CASE(skew_follows_divider_state)
{
    Params p = simple();
    p.phase_skew_s[0] = {0.0, -4e-12, 0.0, 0.0};
    p.phase_skew_s[1] = {1e-12, 8e-12, 0.0, 0.0};
    Line line(p);
    const SlicerCodes codes;
    CHECK_EQUAL(line.divider_state(), 0);
    CHECK_NEAR(line.phase_lag(0, codes), 0.0, 1e-18);
    CHECK_NEAR(line.phase_lag(1, codes), -4e-12, 1e-18);
    line.set_divider_state(1);
    CHECK_NEAR(line.phase_lag(0, codes), 1e-12, 1e-18);
    CHECK_NEAR(line.phase_lag(1, codes), 8e-12, 1e-18);
    CHECK_NEAR(line.phase_lag(2, codes), 0.0, 1e-18);
    line.set_divider_state(0);
    CHECK_NEAR(line.phase_lag(1, codes), -4e-12, 1e-18);
}

int main(int argc, char** argv) { return check::main(argc, argv); }

#include <algorithm>
#include <cmath>

#include "model/json.hpp"
#include "check.hpp"
#include "model/eye.hpp"

using namespace model;

namespace {

constexpr double ui = 40e-12;

Params triangle(double h0, double h1)
{
    Params p;
    p.ui_s = ui;
    p.pulses.fill({-40e-12, 40e-12, {0.0, h0, h1, 0.0}});
    p.crosstalk[0] = {0.0, 40e-12, {0.0, 0.0}};
    p.crosstalk[1] = {0.0, 40e-12, {0.0, 0.0}};
    p.levels = {-3.0, -1.0, 1.0, 3.0};
    p.thr_lsb_v = 2.5e-3;
    p.trim_lsb_v = 3e-3;
    for (int c = 0; c < delay_codes; ++c)
        p.delay_s[c] = c * 1e-12;
    return p;
}

}  // namespace

// a triangle pulse reaches its neighbours' cursors, so each eye is 2 h0 high and half a unit interval wide
TEST_CASE(triangle_without_isi)
{
    const Eye eye = lane_eye(triangle(0.05, 0.0), 0, 0);
    for (int e = 0; e < 3; ++e) {
        CHECK_NEAR(eye.height[e], 0.1, 1e-9);
        CHECK_NEAR(eye.width_ui[e], 0.5, 0.002);
    }
    CHECK_NEAR(eye.smallest_height, 0.1, 1e-9);
    CHECK_NEAR(eye.smallest_width_ui, 0.5, 0.002);
}

TEST_CASE(post_cursor_closes_eye)
{
    const Eye eye = lane_eye(triangle(0.05, 0.01), 0, 0);
    CHECK_NEAR(eye.smallest_height, 0.1 - 0.06, 1e-9);
}

// 4 ps late leaves 2 (0.6 h0 - 2.6 h1) and 4 ps early 2 (0.6 h0 - 3 h1), because the early
// sample also picks up a tenth of the second post-cursor slope
TEST_CASE(early_and_late_sample)
{
    Params late = triangle(0.05, 0.008);
    late.t0_s = 4e-12;
    CHECK_NEAR(lane_eye(late, 0, 0).smallest_height, 0.0184, 1e-9);
    Params early = triangle(0.05, 0.008);
    early.t0_s = -4e-12;
    CHECK_NEAR(lane_eye(early, 0, 0).smallest_height, 0.012, 1e-9);
    CHECK_NEAR(lane_eye(early, 0, 8).smallest_height, 0.0184, 1e-9);
}

// one phase 4 ps late closes the eye as far as the whole lane 4 ps late, at any phase origin
TEST_CASE(one_skewed_phase_sets_the_eye)
{
    Params p = triangle(0.05, 0.0);
    p.phase_skew_s[0] = {0.0, 4e-12, 0.0, 0.0};
    CHECK_NEAR(lane_eye(p, 0, 0).smallest_height, 0.06, 1e-9);
    CHECK_NEAR(lane_eye(p, 0, 0, 3).smallest_height, 0.06, 1e-9);
    p.phase_skew_s[0] = {0.0, 0.0, -4e-12, 0.0};
    CHECK_NEAR(lane_eye(p, 0, 0, 1).smallest_height, 0.06, 1e-9);
    p.phase_skew_s[0] = {0.0, 0.0, 0.0, 0.0};
    CHECK_NEAR(lane_eye(p, 0, 0, 2).smallest_height, 0.1, 1e-9);
}

TEST_CASE(lower_eye_smallest)
{
    Params p = triangle(0.05, 0.0);
    p.levels = {-2.5, -1.0, 1.0, 3.0};
    const Eye eye = lane_eye(p, 0, 0);
    CHECK_NEAR(eye.height[0], 0.075, 1e-9);
    CHECK_NEAR(eye.height[1], 0.1, 1e-9);
    CHECK_NEAR(eye.height[2], 0.1, 1e-9);
    CHECK_NEAR(eye.smallest_height, 0.075, 1e-9);
    CHECK(eye.width_ui[0] < eye.width_ui[2] - 0.05);
    CHECK_NEAR(eye.smallest_width_ui, eye.width_ui[0], 1e-12);
}

TEST_CASE(upper_eye_smallest)
{
    Params p = triangle(0.05, 0.0);
    p.levels = {-3.0, -1.0, 1.0, 2.5};
    const Eye eye = lane_eye(p, 0, 0);
    CHECK_NEAR(eye.height[0], 0.1, 1e-9);
    CHECK_NEAR(eye.height[2], 0.075, 1e-9);
    CHECK_NEAR(eye.smallest_height, 0.075, 1e-9);
    CHECK(eye.width_ui[2] < eye.width_ui[0] - 0.05);
    CHECK_NEAR(eye.smallest_width_ui, eye.width_ui[2], 1e-12);
}

TEST_CASE(missing_level)
{
    const auto flat = [](std::size_t, double) { return 0.0; };
    CHECK_THROWS(measure_eye(flat, {0, 1, 2, 2, 1, 0}, ui));
    CHECK_THROWS(measure_eye(flat, {0, 1, 2, 4}, ui));
}

TEST_CASE(prbs7_period)
{
    const auto levels = prbs7_levels(254);
    std::array<int, 4> members{};
    for (std::size_t j = 0; j < 127; ++j) {
        CHECK_EQUAL(levels[j], levels[j + 127]);
        ++members[static_cast<std::size_t>(levels[j])];
    }
    bool repeats_early = true;
    for (std::size_t j = 0; j < 63; ++j)
        repeats_early = repeats_early && levels[j] == levels[j + 63];
    CHECK(!repeats_early);
    CHECK(members[0] > 20 && members[1] > 20 && members[2] > 20 && members[3] > 20);
}

// with a triangle pulse and a one-sample crosstalk response each sample holds only the symbol it
// is credited with and the neighbour's symbol sent at the same index
TEST_CASE(neighbours_advanced_by_their_shifts)
{
    const auto sequence = prbs7_levels(127);
    const auto level_at = [&](long k) { return sequence[static_cast<std::size_t>((k % 127 + 127) % 127)]; };
    const auto check_neighbour = [&](const Params& p, int lane, long advance) {
        const LaneSampling sampling(p, lane, SlicerCodes{}, 0, 0);
        CHECK_EQUAL(sampling.size(), std::size_t{127});
        for (std::size_t j = 0; j < sampling.size(); ++j) {
            const long k = sampling.symbol(j);
            CHECK_EQUAL(sampling.levels()[j], level_at(k));
            const double wanted = 0.05 * p.levels[level_at(k)] + 0.01 * p.levels[level_at(k + advance)];
            CHECK_NEAR(sampling.sample(j, 0.0), wanted, 1e-12);
        }
    };

    Params p = triangle(0.05, 0.0);
    p.neighbour_shift_symbols = {41, 83};
    p.crosstalk[0] = {-40e-12, 40e-12, {0.0, 0.01, 0.0}};
    check_neighbour(p, 0, 41);
    check_neighbour(p, 3, 41);
    p.crosstalk[0] = {0.0, 40e-12, {0.0, 0.0}};
    p.crosstalk[1] = {-40e-12, 40e-12, {0.0, 0.01, 0.0}};
    check_neighbour(p, 5, 83);
    check_neighbour(p, 7, 83);
    p.neighbour_shift_symbols = {41, -83};
    check_neighbour(p, 5, -83);
}

// every phase's trim 4 ps late, so the eye is whole 4 ps before the trained instants and a
// triangle's 2 (1 - 4f) h0 with f the fraction of a UI away from them
TEST_CASE(trims_and_offset_move_every_phase)
{
    Params p = triangle(0.05, 0.0);
    for (int c = 0; c < ptrim_codes; ++c)
        p.phase_trim_s[c] = c * 1e-12;
    SlicerCodes codes;
    const LaneSampling centred(p, 0, codes, 0, 0);
    CHECK_NEAR(centred.eye().smallest_height, 0.1, 1e-9);
    CHECK_NEAR(centred.eye(4e-12).smallest_height, 0.06, 1e-9);
    CHECK_NEAR(centred.eye(-4e-12).smallest_height, 0.06, 1e-9);
    CHECK_NEAR(centred.eye(10e-12).smallest_height, 0.0, 1e-9);

    codes.ptrim = {20, 20, 20, 20};
    const LaneSampling late(p, 0, codes, 0, 0);
    CHECK_NEAR(late.eye().smallest_height, 0.06, 1e-9);
    CHECK_NEAR(late.eye(-4e-12).smallest_height, 0.1, 1e-9);
    CHECK_NEAR(late.eye(4e-12).smallest_height, 0.02, 1e-9);

    codes.ptrim = {16, 16, 12, 16};
    CHECK_NEAR(lane_eye(p, 0, codes, 0, 0).smallest_height, 0.06, 1e-9);
    CHECK_NEAR(lane_eye(p, 0, codes, 0, 0, 4e-12).smallest_height, 0.06, 1e-9);
    CHECK_NEAR(lane_eye(p, 0, codes, 0, 0, -2e-12).smallest_height, 0.04, 1e-9);
}

// the lags of divider state 1 apply in state 1 alone
TEST_CASE(skews_of_the_drawn_state)
{
    Params p = triangle(0.05, 0.0);
    p.phase_skew_s[1] = {0.0, 0.0, 4e-12, 0.0};
    CHECK_NEAR(lane_eye(p, 0, SlicerCodes{}, 0, 0).smallest_height, 0.1, 1e-9);
    CHECK_NEAR(lane_eye(p, 0, SlicerCodes{}, 1, 0).smallest_height, 0.06, 1e-9);
    p.phase_skew_s[0] = {-8e-12, 0.0, 0.0, 0.0};
    CHECK_NEAR(lane_eye(p, 0, SlicerCodes{}, 0, 0).smallest_height, 0.02, 1e-9);
    CHECK_NEAR(lane_eye(p, 0, SlicerCodes{}, 1, 0).smallest_height, 0.06, 1e-9);
}

int main(int argc, char** argv) { return check::main(argc, argv); }

#include <cmath>

#include "model/json.hpp"
#include "check.hpp"
#include "model/eye.hpp"

using namespace model;

namespace {

constexpr double ui = 40e-12;

// driver d's triangle peaks at h0 (1 + d/10), so with no skew phase p samples driver p's symbols alone
Params drivers(double h0)
{
    Params p;
    p.ui_s = ui;
    for (int d = 0; d < phases; ++d)
        p.pulses[static_cast<std::size_t>(d)] = {-40e-12, 40e-12, {0.0, h0 * (1.0 + 0.1 * d), 0.0, 0.0}};
    p.crosstalk[0] = {0.0, 40e-12, {0.0, 0.0}};
    p.crosstalk[1] = {0.0, 40e-12, {0.0, 0.0}};
    p.levels = {-3.0, -1.0, 1.0, 3.0};
    p.thr_lsb_v = 2.5e-3;
    p.trim_lsb_v = 3e-3;
    for (int c = 0; c < delay_codes; ++c)
        p.delay_s[c] = c * 1e-12;
    return p;
}

std::array<PhaseEye, phases> eyes_of(const Params& params, long phase_origin = 0)
{
    SlicerCodes codes;
    return LaneSampling(params, 0, codes, 0, phase_origin).phase_eyes();
}

}  // namespace

TEST_CASE(each_phase_sees_its_own_driver)
{
    const auto eyes = eyes_of(drivers(0.05));
    for (int p = 0; p < phases; ++p) {
        const double h0 = 0.05 * (1.0 + 0.1 * p);
        const auto& eye = eyes[static_cast<std::size_t>(p)];
        CHECK_NEAR(eye.smallest_height, 2 * h0, 1e-9);
        CHECK_NEAR(eye.mean[0], -3 * h0, 1e-9);
        CHECK_NEAR(eye.mean[1], -1 * h0, 1e-9);
        CHECK_NEAR(eye.mean[2], 1 * h0, 1e-9);
        CHECK_NEAR(eye.mean[3], 3 * h0, 1e-9);
    }
    CHECK_EQUAL(eyes[0].samples + eyes[1].samples + eyes[2].samples + eyes[3].samples, std::size_t{127});
    CHECK_EQUAL(worst_phase(eyes), std::size_t{0});
}

TEST_CASE(twice_the_pulse_twice_the_eye)
{
    const auto once = eyes_of(drivers(0.05));
    const auto twice = eyes_of(drivers(0.10));
    for (std::size_t p = 0; p < phases; ++p) {
        CHECK_NEAR(twice[p].smallest_height, 2 * once[p].smallest_height, 1e-9);
        CHECK_NEAR(twice[p].mean[3], 2 * once[p].mean[3], 1e-9);
    }
}

// 4 ps off its centre a phase keeps 0.9 h0 of its own symbol and takes 0.1 h0 of a neighbouring one
TEST_CASE(skewed_phase_is_the_worst_in_either_order)
{
    Params params = drivers(0.05);
    for (auto& pulse : params.pulses)
        pulse.values_v = {0.0, 0.05, 0.0, 0.0};
    params.phase_skew_s[0] = {0.0, 0.0, 4e-12, 0.0};
    auto eyes = eyes_of(params);
    CHECK_NEAR(eyes[2].smallest_height, 0.06, 1e-9);
    CHECK_NEAR(eyes[1].smallest_height, 0.1, 1e-9);
    CHECK_EQUAL(worst_phase(eyes), std::size_t{2});
    params.phase_skew_s[0] = {0.0, -4e-12, 0.0, 0.0};
    eyes = eyes_of(params);
    CHECK_NEAR(eyes[1].smallest_height, 0.06, 1e-9);
    CHECK_NEAR(eyes[2].smallest_height, 0.1, 1e-9);
    CHECK_EQUAL(worst_phase(eyes), std::size_t{1});
}

TEST_CASE(phase_origin_moves_the_phases)
{
    // with the origin at 1, slot n is sampled by phase n - 1, which then sees driver (p + 1) mod 4
    const auto eyes = eyes_of(drivers(0.05), 1);
    for (int p = 0; p < phases; ++p)
        CHECK_NEAR(eyes[static_cast<std::size_t>(p)].smallest_height, 2 * 0.05 * (1.0 + 0.1 * ((p + 1) % 4)), 1e-9);
    CHECK_EQUAL(worst_phase(eyes), std::size_t{3});
}

TEST_CASE(known_samples_and_negative_eye)
{
    // phase 0 holds an inverted pair, so its middle eye is closed
    const std::vector<double> values = {-0.3, -0.1, 0.1, 0.3, -0.3, 0.1, -0.1, 0.3};
    const std::vector<int> levels = {0, 1, 2, 3, 0, 1, 2, 3};
    std::vector<double> spread;
    std::vector<int> all_levels, phase_of;
    for (int p = 0; p < phases; ++p)
        for (std::size_t j = 0; j < values.size(); ++j) {
            spread.push_back(p == 0 ? values[j] : values[j % 4] * (1.0 + 0.1 * p));
            all_levels.push_back(levels[j]);
            phase_of.push_back(p);
        }
    const auto eyes = measure_phase_eyes([&](std::size_t j) { return spread[j]; }, all_levels, phase_of);
    CHECK_NEAR(eyes[0].height[1], -0.1 - 0.1, 1e-12);
    CHECK_NEAR(eyes[0].mean[1], 0.0, 1e-12);
    CHECK_NEAR(eyes[2].height[1], 0.2 * 1.2, 1e-12);
    CHECK_EQUAL(worst_phase(eyes), std::size_t{0});
}

TEST_CASE(phase_without_a_level_fails)
{
    const std::vector<int> levels = {0, 1, 2, 3, 0, 1, 2, 2};
    const std::vector<int> phase_of = {0, 0, 0, 0, 1, 1, 1, 1};
    CHECK_THROWS(measure_phase_eyes([](std::size_t j) { return 0.1 * static_cast<double>(j); }, levels, phase_of));
}

TEST_CASE(garbled_phase_list_fails)
{
    std::vector<int> levels;
    std::vector<int> phase_of;
    for (int p = 0; p < phases; ++p)
        for (int l = 0; l < 4; ++l) {
            levels.push_back(l);
            phase_of.push_back(p);
        }
    const auto sample = [](std::size_t j) { return 0.01 * static_cast<double>(j % 4); };
    const std::vector<int> short_list(phase_of.begin(), phase_of.end() - 1);
    CHECK_THROWS(measure_phase_eyes(sample, levels, short_list));
    auto beyond = phase_of;
    beyond[3] = 4;
    CHECK_THROWS(measure_phase_eyes(sample, levels, beyond));
    auto negative = phase_of;
    negative[5] = -1;
    CHECK_THROWS(measure_phase_eyes(sample, levels, negative));
}

int main(int argc, char** argv) { return check::main(argc, argv); }

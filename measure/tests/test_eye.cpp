#include <array>
#include <cmath>
#include <fstream>

#include "check.hpp"
#include "synthetic_eye.hpp"
#include "measure/common.hpp"
#include "measure/eye.hpp"
#include "measure/prbs.hpp"
#include "measure/scan.hpp"
#include "measure/words.hpp"

using namespace measure;
using namespace synthetic;

namespace {

// worst case at a shift past the flat top: the upper level ramps towards -3 while the lower ramps towards +3
double expected_width(double height, double swing)
{
    const double edge = flat + (ui - 2 * flat) * height / (height + swing);
    return 2 * edge / ui;
}

void check_eye(const EyeResult& eye, const std::array<double, 4>& volts)
{
    const double swing = volts[3] - volts[0];
    for (int e = 0; e < 3; ++e) {
        const double height = volts[e + 1] - volts[e];
        CHECK_NEAR(eye.height[e], height, 1e-9);
        CHECK_NEAR(eye.width[e], expected_width(height, swing), 1e-6);
    }
    for (int i = 0; i < 4; ++i)
        CHECK_NEAR(eye.mean[i], volts[i], 1e-9);
    CHECK_EQUAL(eye.samples, std::size_t{last_sampled - first_sampled + 1});
    CHECK_EQUAL(eye.offset, long{first_sampled});
    CHECK(eye.correlation > 0.99);
}

const std::array<double, 4> high_eye_smallest = {-0.300, -0.120, 0.100, 0.260};
const std::array<double, 4> low_eye_smallest = {-0.260, -0.100, 0.120, 0.300};

}  // namespace

TEST_CASE(high_eye_smallest_case)
{
    const auto levels = sent_levels();
    const auto wave = build(levels, high_eye_smallest);
    const auto eye = measure_eye(wave.time, wave.signal, wave.clocks, levels, window());
    check_eye(eye, high_eye_smallest);
    CHECK_NEAR(eye.smallest_height, 0.160, 1e-9);
    CHECK_NEAR(eye.smallest_width, expected_width(0.160, 0.560), 1e-6);
    CHECK_NEAR(eye.smallest_width, 0.583333, 1e-5);
}

TEST_CASE(low_eye_smallest_case)
{
    const auto levels = sent_levels();
    const auto wave = build(levels, low_eye_smallest);
    const auto eye = measure_eye(wave.time, wave.signal, wave.clocks, levels, window());
    check_eye(eye, low_eye_smallest);
    CHECK_NEAR(eye.smallest_height, 0.160, 1e-9);
    CHECK_NEAR(eye.height[2], 0.180, 1e-9);
    CHECK_NEAR(eye.smallest_width, eye.width[0], 0.0);
}

TEST_CASE(aperture_offset)
{
    // clocks 7 ps early, put back by the aperture
    const auto levels = sent_levels();
    const auto wave = build(levels, high_eye_smallest, -7e-12);
    auto setup = window();
    setup.aperture = 7e-12;
    check_eye(measure_eye(wave.time, wave.signal, wave.clocks, levels, setup), high_eye_smallest);
}

TEST_CASE(inverted_signal_closed)
{
    const auto levels = sent_levels();
    auto wave = build(levels, high_eye_smallest);
    for (auto& v : wave.signal)
        v = -v;
    const auto eye = measure_eye(wave.time, wave.signal, wave.clocks, levels, window());
    CHECK(eye.smallest_height < 0.0);
    CHECK_NEAR(eye.smallest_width, 0.0, 0.0);
}

TEST_CASE(falling_edges_closed)
{
    // the inverted clocks rise 60 ps after the centres, in the middle of a transition
    const auto levels = sent_levels();
    auto wave = build(levels, high_eye_smallest);
    for (auto& clock : wave.clocks)
        for (auto& v : clock)
            v = vdd - v;
    const auto eye = measure_eye(wave.time, wave.signal, wave.clocks, levels, window());
    CHECK(eye.smallest_height < 0.0);
}

TEST_CASE(missing_clock_phase)
{
    const auto levels = sent_levels();
    auto wave = build(levels, high_eye_smallest);
    wave.clocks.pop_back();
    CHECK_THROWS(measure_eye(wave.time, wave.signal, wave.clocks, levels, window()));
}

TEST_CASE(too_few_levels)
{
    const auto levels = sent_levels();
    const auto wave = build(levels, high_eye_smallest);
    const std::vector<int> short_levels(levels.begin(), levels.begin() + 300);
    CHECK_THROWS(measure_eye(wave.time, wave.signal, wave.clocks, short_levels, window()));
}

TEST_CASE(empty_window)
{
    const auto levels = sent_levels();
    const auto wave = build(levels, high_eye_smallest);
    auto setup = window();
    setup.to = setup.from;
    CHECK_THROWS(measure_eye(wave.time, wave.signal, wave.clocks, levels, setup));
}

TEST_CASE(level_missing_in_window)
{
    const auto levels = sent_levels();
    const auto wave = build(levels, high_eye_smallest);
    auto setup = window();
    setup.to = centre(first_sampled + 2) + 1e-12;
    CHECK_THROWS(measure_eye(wave.time, wave.signal, wave.clocks, levels, setup));
}

TEST_CASE(flat_signal)
{
    const auto levels = sent_levels();
    auto wave = build(levels, high_eye_smallest);
    for (auto& v : wave.signal)
        v = 0.1;
    CHECK_THROWS(measure_eye(wave.time, wave.signal, wave.clocks, levels, window()));
}

TEST_CASE(scan_outside_table)
{
    // the last instant sits 10 ps before the end of the table, inside the 20 ps scan
    const auto levels = sent_levels();
    auto wave = build(levels, high_eye_smallest);
    const double end = centre(last_sampled) + 10e-12;
    while (wave.time.back() > end) {
        wave.time.pop_back();
        wave.signal.pop_back();
        for (auto& clock : wave.clocks)
            clock.pop_back();
    }
    CHECK_THROWS(measure_eye(wave.time, wave.signal, wave.clocks, levels, window()));
}

TEST_CASE(garbled_levels_file)
{
    {
        std::ofstream out("eye_levels_garbled.txt");
        out << "1\n-3\n2\n";
    }
    CHECK_THROWS(read_levels("eye_levels_garbled.txt"));
    {
        std::ofstream out("eye_levels_text.txt");
        out << "1\n-3\nplus\n";
    }
    CHECK_THROWS(read_levels("eye_levels_text.txt"));
    CHECK_THROWS(read_levels("no_such_levels.txt"));
}

// the smallest eye closes from its flat top at the rate of its own height plus the whole swing
double expected_scan(double offset)
{
    const double height = 0.160, swing = 0.560;
    const double beyond = std::max(0.0, std::abs(offset) - flat);
    return height - (height + swing) * beyond / (ui - 2 * flat);
}

TEST_CASE(scan_known_answer)
{
    const auto levels = sent_levels();
    const auto wave = build(levels, high_eye_smallest);
    const auto eye = measure_eye(wave.time, wave.signal, wave.clocks, levels, window());
    CHECK_EQUAL(eye.scan.size(), std::size_t{21});
    for (std::size_t k = 0; k < eye.scan.size(); ++k) {
        CHECK_NEAR(eye.scan[k].offset, (static_cast<double>(k) - 10.0) * 1e-12, 1e-18);
        CHECK_NEAR(eye.scan[k].height, expected_scan(eye.scan[k].offset), 1e-9);
    }
    CHECK_NEAR(eye.scan[10].height, eye.smallest_height, 1e-12);
    CHECK_NEAR(eye.scan[0].height, 0.040, 1e-9);
}

TEST_CASE(scan_follows_late_clocks)
{
    // clocks 3 ps late: the flat top reaches 8 ps back and only 2 ps forward
    const auto levels = sent_levels();
    const auto wave = build(levels, high_eye_smallest, 3e-12);
    const auto eye = measure_eye(wave.time, wave.signal, wave.clocks, levels, window());
    CHECK_NEAR(eye.scan[2].height, expected_scan(-8e-12 + 3e-12), 1e-9);
    CHECK_NEAR(eye.scan[2].height, 0.160, 1e-9);
    CHECK_NEAR(eye.scan[18].height, expected_scan(8e-12 + 3e-12), 1e-9);
    CHECK(eye.scan[18].height < 0.020);
}

std::vector<ScanPoint> points(const std::vector<double>& heights_mv)
{
    std::vector<ScanPoint> scan;
    const double first = -static_cast<double>(heights_mv.size() / 2);
    for (std::size_t k = 0; k < heights_mv.size(); ++k)
        scan.push_back({(first + static_cast<double>(k)) * 1e-12, heights_mv[k] * 1e-3});
    return scan;
}

TEST_CASE(scan_difference_known_answer)
{
    const auto result = compare_scans(points({40, 50, 40}), points({38, 50, 45}));
    CHECK_NEAR(result.largest, 5e-3, 1e-12);
    CHECK_NEAR(result.offset, 1e-12, 1e-18);
    CHECK_NEAR(result.reference, 50e-3, 1e-12);
    CHECK_NEAR(result.error_pct, 10.0, 1e-9);
}

TEST_CASE(scan_difference_worst_in_either_order)
{
    const auto first = compare_scans(points({40, 50, 40}), points({33, 50, 38}));
    CHECK_NEAR(first.largest, 7e-3, 1e-12);
    CHECK_NEAR(first.offset, -1e-12, 1e-18);
    const auto last = compare_scans(points({40, 50, 40}), points({38, 50, 33}));
    CHECK_NEAR(last.largest, 7e-3, 1e-12);
    CHECK_NEAR(last.offset, 1e-12, 1e-18);
}

TEST_CASE(scan_difference_either_sign)
{
    const auto above = compare_scans(points({40, 50, 40}), points({40, 60, 40}));
    const auto below = compare_scans(points({40, 50, 40}), points({40, 40, 40}));
    CHECK_NEAR(above.largest, 10e-3, 1e-12);
    CHECK_NEAR(below.largest, 10e-3, 1e-12);
    CHECK_NEAR(above.error_pct, 20.0, 1e-9);
}

TEST_CASE(scan_difference_mismatched_scans)
{
    CHECK_THROWS(compare_scans(points({40, 50, 40}), points({40, 50, 40, 30, 20})));
    auto shifted = points({40, 50, 40});
    for (auto& point : shifted)
        point.offset += 0.5e-12;
    CHECK_THROWS(compare_scans(points({40, 50, 40}), shifted));
    CHECK_THROWS(compare_scans(shifted, shifted));
    CHECK_THROWS(compare_scans(points({40, 0, 40}), points({40, 50, 40})));
    CHECK_THROWS(compare_scans(points({40, -5, 40}), points({40, 50, 40})));
    CHECK_THROWS(compare_scans({}, {}));
}

TEST_CASE(scan_file_round_trip)
{
    write_scan("eye_scan_round_trip.csv", points({40, 50.25, 39.5}));
    const auto scan = read_scan("eye_scan_round_trip.csv");
    CHECK_EQUAL(scan.size(), std::size_t{3});
    CHECK_NEAR(scan[0].offset, -1e-12, 1e-18);
    CHECK_NEAR(scan[1].height, 50.25e-3, 1e-9);
    CHECK_NEAR(scan[2].height, 39.5e-3, 1e-9);
}

TEST_CASE(scan_file_garbled)
{
    const auto written = [](const char* name, const char* text) {
        std::ofstream out(name);
        out << text;
        return std::string(name);
    };
    CHECK_THROWS(read_scan(written("scan_header.csv", "offset,height\n-1,40\n0,50\n")));
    CHECK_THROWS(read_scan(written("scan_field.csv", "offset_ps,height_mv\n-1,40\n0,5x0\n")));
    CHECK_THROWS(read_scan(written("scan_fields.csv", "offset_ps,height_mv\n-1,40,2\n0,50\n")));
    CHECK_THROWS(read_scan(written("scan_falling.csv", "offset_ps,height_mv\n0,50\n-1,40\n")));
    CHECK_THROWS(read_scan(written("scan_blank.csv", "offset_ps,height_mv\n-1,40\n\n0,50\n")));
    CHECK_THROWS(read_scan(written("scan_empty.csv", "offset_ps,height_mv\n")));
    CHECK_THROWS(read_scan("no_such_scan.csv"));
}

int main(int argc, char** argv) { return check::main(argc, argv); }

#pragma once

#include <string>
#include <vector>

#include "measure/eye.hpp"

namespace measure {

// an eye scan as CSV: a header line offset_ps,height_mv, then one row an offset in rising order
std::vector<ScanPoint> read_scan(const std::string& path);
void write_scan(const std::string& path, const std::vector<ScanPoint>& scan);

struct ScanDifference {
    double largest = 0.0;
    double offset = 0.0;
    double reference = 0.0;
    double error_pct = 0.0;
};

// largest |model - transistors| over the common offsets, and its share of the transistors' height at offset 0
ScanDifference compare_scans(const std::vector<ScanPoint>& transistors, const std::vector<ScanPoint>& model);

}  // namespace measure

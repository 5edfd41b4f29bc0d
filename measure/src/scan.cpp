#include "measure/scan.hpp"

#include <cmath>
#include <fstream>
#include <iomanip>

#include "measure/common.hpp"

namespace measure {

namespace {

const std::string header = "offset_ps,height_mv";

// offsets agree to a thousandth of a picosecond
constexpr double same_offset = 1e-15;

std::string without_return(std::string line)
{
    if (!line.empty() && line.back() == '\r')
        line.pop_back();
    return line;
}

}  // namespace

std::vector<ScanPoint> read_scan(const std::string& path)
{
    auto lines = read_lines(path);
    while (!lines.empty() && without_return(lines.back()).empty())
        lines.pop_back();
    if (lines.empty() || without_return(lines.front()) != header)
        throw Error(path + ": the first line must be " + header);

    std::vector<ScanPoint> scan;
    for (std::size_t n = 1; n < lines.size(); ++n) {
        const std::string where = path + ":" + std::to_string(n + 1);
        const auto fields = split(without_return(lines[n]), ',');
        if (fields.size() != 2)
            throw Error(where + ": " + std::to_string(fields.size()) + " fields, not offset_ps,height_mv");
        const ScanPoint point{parse_number(fields[0], where) * 1e-12, parse_number(fields[1], where) * 1e-3};
        if (!scan.empty() && !(point.offset > scan.back().offset + same_offset))
            throw Error(where + ": offsets must rise from row to row");
        scan.push_back(point);
    }
    if (scan.empty())
        throw Error(path + ": no rows");
    return scan;
}

void write_scan(const std::string& path, const std::vector<ScanPoint>& scan)
{
    std::ofstream out(path);
    out << header << "\n" << std::fixed;
    for (const auto& point : scan)
        out << std::setprecision(3) << point.offset * 1e12 << "," << std::setprecision(4) << point.height * 1e3 << "\n";
    out.flush();
    if (!out)
        throw Error(path + ": cannot write the scan");
}

ScanDifference compare_scans(const std::vector<ScanPoint>& transistors, const std::vector<ScanPoint>& model)
{
    if (transistors.empty() || transistors.size() != model.size())
        throw Error("the scans hold " + std::to_string(transistors.size()) + " and " + std::to_string(model.size()) +
                    " offsets, not the same number");

    ScanDifference result;
    bool centred = false;
    for (std::size_t j = 0; j < transistors.size(); ++j) {
        if (std::abs(transistors[j].offset - model[j].offset) > same_offset)
            throw Error("row " + std::to_string(j + 1) + " of the scans is at " + std::to_string(transistors[j].offset * 1e12) +
                        " and " + std::to_string(model[j].offset * 1e12) + " ps");
        if (std::abs(transistors[j].offset) <= same_offset) {
            centred = true;
            result.reference = transistors[j].height;
        }
        const double difference = std::abs(model[j].height - transistors[j].height);
        if (j == 0 || difference > result.largest) {
            result.largest = difference;
            result.offset = transistors[j].offset;
        }
    }
    if (!centred)
        throw Error("the scans have no row at offset 0");
    if (!(result.reference > 0.0))
        throw Error("the transistors' eye height at offset 0 is " + std::to_string(result.reference * 1e3) +
                    " mV, so the model cannot be compared");
    result.error_pct = 100.0 * result.largest / result.reference;
    return result;
}

}  // namespace measure

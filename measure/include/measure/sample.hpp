#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "measure/table.hpp"

namespace measure {

enum class HalfOrder { low_first, high_first };

struct SampleSetup {
    std::string prefix;
    std::string strobe_low;
    std::string strobe_high;
    double vth = 0.0;
    double guard = 0.0;
    HalfOrder order = HalfOrder::low_first;
};

std::vector<std::uint64_t> sample_words(const Table& table, const SampleSetup& setup);

}  // namespace measure

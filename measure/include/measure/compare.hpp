#pragma once

#include <cstddef>
#include <cstdint>
#include <vector>

namespace measure {

struct Alignment {
    long errors = 0;
    long symbols = 0;
    long delay_symbols = 0;
    long latency_words = 0;
    int rotation = 0;
};

// received symbol m = 32 i + k carries sent symbol m - delay_symbols
Alignment align_words(const std::vector<std::uint64_t>& sent,
                      const std::vector<std::uint64_t>& received, std::size_t warmup);

}  // namespace measure

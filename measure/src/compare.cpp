#include "measure/compare.hpp"

#include <algorithm>

#include "measure/common.hpp"
#include "measure/prbs.hpp"

namespace measure {

namespace {

std::vector<int> pairs_of(const std::vector<std::uint64_t>& words)
{
    std::vector<int> pairs;
    pairs.reserve(words.size() * word_symbols);
    for (const auto word : words)
        for (int k = 0; k < word_symbols; ++k)
            pairs.push_back(gray_pair(word, k));
    return pairs;
}

}  // namespace

Alignment align_words(const std::vector<std::uint64_t>& sent,
                      const std::vector<std::uint64_t>& received, std::size_t warmup)
{
    if (sent.empty())
        throw Error("no sent words");
    if (received.size() <= warmup)
        throw Error("no received word left after a warm-up of " + std::to_string(warmup) + " words");

    const auto sent_pairs = pairs_of(sent);
    const auto received_pairs = pairs_of(received);
    const long sent_count = static_cast<long>(sent_pairs.size());
    const long received_count = static_cast<long>(received_pairs.size());
    const long first = static_cast<long>(warmup) * word_symbols;

    // the first and last compared words may be partial, every word between them is whole
    const long lowest = std::max(0L, received_count - word_symbols - sent_count + 1);
    const long highest = first + word_symbols - 1;
    if (lowest > highest)
        throw Error("received words after warm-up outnumber the sent words");

    bool found = false;
    Alignment best;
    for (long delay = lowest; delay <= highest; ++delay) {
        const long begin = std::max(first, delay);
        const long end = std::min(received_count, sent_count + delay);
        long errors = 0;
        for (long m = begin; m < end; ++m)
            errors += received_pairs[m] != sent_pairs[m - delay];
        const long symbols = end - begin;
        const bool better = !found || errors < best.errors ||
                            (errors == best.errors && symbols > best.symbols);
        if (better) {
            found = true;
            best.errors = errors;
            best.symbols = symbols;
            best.delay_symbols = delay;
        }
    }
    best.latency_words = best.delay_symbols / word_symbols;
    best.rotation = static_cast<int>(best.delay_symbols % word_symbols);
    return best;
}

}  // namespace measure

#include "measure/prbs.hpp"

namespace measure {

std::vector<int> prbs7_bits(std::size_t count)
{
    std::vector<int> bits(count);
    for (std::size_t n = 0; n < count; ++n)
        bits[n] = n < 7 ? 1 : bits[n - 6] ^ bits[n - 7];
    return bits;
}

std::vector<std::uint64_t> prbs7_words(std::size_t count)
{
    const auto bits = prbs7_bits(count * word_bits);
    std::vector<std::uint64_t> words(count, 0);
    for (std::size_t w = 0; w < count; ++w)
        for (int j = 0; j < word_bits; ++j)
            if (bits[w * word_bits + j])
                words[w] |= std::uint64_t{1} << j;
    return words;
}

int gray_pair(std::uint64_t word, int symbol)
{
    const int msb = static_cast<int>((word >> (2 * symbol)) & 1);
    const int lsb = static_cast<int>((word >> (2 * symbol + 1)) & 1);
    return 2 * msb + lsb;
}

int gray_level(int pair)
{
    static const int levels[4] = {-3, -1, 3, 1};
    return levels[pair & 3];
}

std::uint64_t gray_to_binary(std::uint64_t word)
{
    std::uint64_t binary = 0;
    for (int k = 0; k < word_symbols; ++k) {
        const std::uint64_t g1 = (word >> (2 * k)) & 1;
        const std::uint64_t g0 = (word >> (2 * k + 1)) & 1;
        binary |= g1 << (2 * k);
        binary |= (g1 ^ g0) << (2 * k + 1);
    }
    return binary;
}

std::vector<int> symbol_levels(const std::vector<std::uint64_t>& words)
{
    std::vector<int> levels;
    levels.reserve(words.size() * word_symbols);
    for (const auto word : words)
        for (int k = 0; k < word_symbols; ++k)
            levels.push_back(gray_level(gray_pair(word, k)));
    return levels;
}

}  // namespace measure

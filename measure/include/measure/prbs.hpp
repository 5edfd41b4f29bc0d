#pragma once

#include <cstddef>
#include <cstdint>
#include <vector>

namespace measure {

constexpr int word_bits = 64;
constexpr int word_symbols = 32;
constexpr int prbs7_period = 127;

std::vector<int> prbs7_bits(std::size_t count);
std::vector<std::uint64_t> prbs7_words(std::size_t count);

// gray pair of symbol k, msb in bit 1 of the result
int gray_pair(std::uint64_t word, int symbol);
int gray_level(int pair);
std::uint64_t gray_to_binary(std::uint64_t word);
std::vector<int> symbol_levels(const std::vector<std::uint64_t>& words);

}  // namespace measure

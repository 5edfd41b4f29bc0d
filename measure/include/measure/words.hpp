#pragma once

#include <cstdint>
#include <istream>
#include <string>
#include <vector>

namespace measure {

std::string format_word(std::uint64_t word);
std::vector<std::uint64_t> parse_words(std::istream& in, const std::string& source);
std::vector<std::uint64_t> read_words(const std::string& path);
std::vector<int> read_levels(const std::string& path);

}  // namespace measure

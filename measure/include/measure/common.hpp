#pragma once

#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

namespace measure {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

double parse_number(const std::string& text, const std::string& what);
long parse_integer(const std::string& text, const std::string& what);
std::vector<std::string> split(const std::string& text, char separator);
std::vector<std::string> split_whitespace(const std::string& line);
std::string lower(std::string text);

// lines of a text file, each without its line ending
std::vector<std::string> read_lines(const std::string& path);

}  // namespace measure

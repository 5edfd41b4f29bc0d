#include "measure/common.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>

namespace measure {

double parse_number(const std::string& text, const std::string& what)
{
    if (text.empty() || std::isspace(static_cast<unsigned char>(text.front())))
        throw Error(what + ": not a number: '" + text + "'");
    errno = 0;
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (end != text.c_str() + text.size() || errno == ERANGE || !std::isfinite(value))
        throw Error(what + ": not a number: '" + text + "'");
    return value;
}

long parse_integer(const std::string& text, const std::string& what)
{
    if (text.empty() || std::isspace(static_cast<unsigned char>(text.front())))
        throw Error(what + ": not an integer: '" + text + "'");
    errno = 0;
    char* end = nullptr;
    const long value = std::strtol(text.c_str(), &end, 10);
    if (end != text.c_str() + text.size() || errno == ERANGE)
        throw Error(what + ": not an integer: '" + text + "'");
    return value;
}

std::vector<std::string> split(const std::string& text, char separator)
{
    std::vector<std::string> parts;
    std::string::size_type start = 0;
    while (true) {
        const auto stop = text.find(separator, start);
        parts.push_back(text.substr(start, stop - start));
        if (stop == std::string::npos)
            break;
        start = stop + 1;
    }
    return parts;
}

std::vector<std::string> split_whitespace(const std::string& line)
{
    std::vector<std::string> fields;
    std::string::size_type i = 0;
    while (i < line.size()) {
        while (i < line.size() && std::isspace(static_cast<unsigned char>(line[i])))
            ++i;
        const auto start = i;
        while (i < line.size() && !std::isspace(static_cast<unsigned char>(line[i])))
            ++i;
        if (i > start)
            fields.push_back(line.substr(start, i - start));
    }
    return fields;
}

std::string lower(std::string text)
{
    for (auto& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::vector<std::string> read_lines(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Error(path + ": cannot open");
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        lines.push_back(line);
    }
    if (in.bad())
        throw Error(path + ": read error");
    return lines;
}

}  // namespace measure

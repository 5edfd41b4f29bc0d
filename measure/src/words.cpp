#include "measure/words.hpp"

#include <cctype>
#include <cstdio>
#include <fstream>

#include "measure/common.hpp"

namespace measure {

std::string format_word(std::uint64_t word)
{
    char text[17];
    std::snprintf(text, sizeof text, "%016llx", static_cast<unsigned long long>(word));
    return text;
}

std::vector<std::uint64_t> parse_words(std::istream& in, const std::string& source)
{
    std::vector<std::uint64_t> words;
    std::string line;
    long number = 0;
    while (std::getline(in, line)) {
        ++number;
        const auto fields = split_whitespace(line);
        if (fields.empty())
            continue;
        const std::string& text = fields.front();
        bool good = fields.size() == 1 && text.size() == 16;
        std::uint64_t word = 0;
        for (std::size_t i = 0; good && i < text.size(); ++i) {
            const auto c = static_cast<unsigned char>(text[i]);
            if (!std::isxdigit(c)) {
                good = false;
                break;
            }
            const int digit = std::isdigit(c) ? c - '0' : std::tolower(c) - 'a' + 10;
            word = (word << 4) | static_cast<std::uint64_t>(digit);
        }
        if (!good)
            throw Error(source + ":" + std::to_string(number) + ": not a word of 16 hex digits: '" + line + "'");
        words.push_back(word);
    }
    if (in.bad())
        throw Error(source + ": read error");
    return words;
}

std::vector<std::uint64_t> read_words(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Error(path + ": cannot open");
    auto words = parse_words(in, path);
    if (words.empty())
        throw Error(path + ": no words");
    return words;
}

std::vector<int> read_levels(const std::string& path)
{
    std::vector<int> levels;
    long number = 0;
    for (const auto& line : read_lines(path)) {
        ++number;
        const auto fields = split_whitespace(line);
        if (fields.empty())
            continue;
        const std::string where = path + ":" + std::to_string(number);
        if (fields.size() != 1)
            throw Error(where + ": expected one level");
        const long level = parse_integer(fields.front(), where);
        if (level != -3 && level != -1 && level != 1 && level != 3)
            throw Error(where + ": level must be -3, -1, 1 or 3");
        levels.push_back(static_cast<int>(level));
    }
    if (levels.empty())
        throw Error(path + ": no levels");
    return levels;
}

}  // namespace measure

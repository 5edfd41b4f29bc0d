#include "model/json.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>

namespace model {

class Parser {
public:
    explicit Parser(const std::string& text) : text_(text) {}

    Json document()
    {
        Json value = any();
        blank();
        if (position_ != text_.size())
            fail("text after the end of the document");
        return value;
    }

private:
    const std::string& text_;
    std::size_t position_ = 0;

    [[noreturn]] void fail(const std::string& what) const
    {
        std::size_t line = 1;
        for (std::size_t i = 0; i < position_ && i < text_.size(); ++i)
            line += text_[i] == '\n';
        throw Error("JSON line " + std::to_string(line) + ": " + what);
    }

    void blank()
    {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
    }

    char peek()
    {
        blank();
        if (position_ >= text_.size())
            fail("unexpected end of the document");
        return text_[position_];
    }

    void expect(char c)
    {
        if (peek() != c)
            fail(std::string("expected '") + c + "'");
        ++position_;
    }

    bool word(const char* literal)
    {
        const std::string w(literal);
        if (text_.compare(position_, w.size(), w) != 0)
            return false;
        position_ += w.size();
        return true;
    }

    Json any()
    {
        Json value;
        const char c = peek();
        if (c == '{') {
            value.kind_ = Json::Kind::object;
            ++position_;
            if (peek() == '}') {
                ++position_;
                return value;
            }
            for (;;) {
                if (peek() != '"')
                    fail("expected a member name");
                const std::string key = string();
                expect(':');
                if (value.members_.count(key))
                    fail("member '" + key + "' given twice");
                value.members_[key] = any();
                if (peek() == ',') {
                    ++position_;
                    continue;
                }
                expect('}');
                return value;
            }
        }
        if (c == '[') {
            value.kind_ = Json::Kind::array;
            ++position_;
            if (peek() == ']') {
                ++position_;
                return value;
            }
            for (;;) {
                value.items_.push_back(any());
                if (peek() == ',') {
                    ++position_;
                    continue;
                }
                expect(']');
                return value;
            }
        }
        if (c == '"') {
            value.kind_ = Json::Kind::string;
            value.text_ = string();
            return value;
        }
        if (word("true")) {
            value.kind_ = Json::Kind::boolean;
            value.boolean_ = true;
            return value;
        }
        if (word("false")) {
            value.kind_ = Json::Kind::boolean;
            return value;
        }
        if (word("null"))
            return value;
        if (c != '-' && !std::isdigit(static_cast<unsigned char>(c)))
            fail("expected a value");
        value.kind_ = Json::Kind::number;
        value.number_ = number();
        return value;
    }

    std::string string()
    {
        expect('"');
        std::string out;
        while (position_ < text_.size() && text_[position_] != '"') {
            char c = text_[position_++];
            if (c == '\\') {
                if (position_ >= text_.size())
                    fail("unfinished escape");
                const char e = text_[position_++];
                switch (e) {
                case 'n': c = '\n'; break;
                case 't': c = '\t'; break;
                case '"': case '\\': case '/': c = e; break;
                default: fail(std::string("unsupported escape \\") + e);
                }
            }
            out.push_back(c);
        }
        if (position_ >= text_.size())
            fail("unfinished string");
        ++position_;
        return out;
    }

    double number()
    {
        const char* begin = text_.c_str() + position_;
        char* end = nullptr;
        const double value = std::strtod(begin, &end);
        if (end == begin)
            fail("expected a value");
        if (!std::isfinite(value))
            fail("number out of range");
        position_ += static_cast<std::size_t>(end - begin);
        return value;
    }
};

Json Json::parse(const std::string& text) { return Parser(text).document(); }

double Json::number(const std::string& where) const
{
    if (kind_ != Kind::number)
        throw Error(where + ": not a number");
    return number_;
}

const std::string& Json::text(const std::string& where) const
{
    if (kind_ != Kind::string)
        throw Error(where + ": not a string");
    return text_;
}

const std::vector<Json>& Json::array(const std::string& where) const
{
    if (kind_ != Kind::array)
        throw Error(where + ": not a list");
    return items_;
}

const Json& Json::at(const std::string& key, const std::string& where) const
{
    if (kind_ != Kind::object)
        throw Error(where + ": not an object");
    const auto found = members_.find(key);
    if (found == members_.end())
        throw Error(where + ": missing field '" + key + "'");
    return found->second;
}

bool Json::has(const std::string& key) const { return kind_ == Kind::object && members_.count(key) != 0; }

std::vector<std::string> Json::keys() const
{
    std::vector<std::string> names;
    for (const auto& member : members_)
        names.push_back(member.first);
    return names;
}

}  // namespace model

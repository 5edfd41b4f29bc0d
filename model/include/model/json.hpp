#pragma once

#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace model {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

class Json {
public:
    enum class Kind { null, boolean, number, string, array, object };

    static Json parse(const std::string& text);

    Kind kind() const { return kind_; }
    double number(const std::string& where) const;
    const std::string& text(const std::string& where) const;
    const std::vector<Json>& array(const std::string& where) const;
    const Json& at(const std::string& key, const std::string& where) const;
    bool has(const std::string& key) const;
    std::vector<std::string> keys() const;

private:
    friend class Parser;
    Kind kind_ = Kind::null;
    bool boolean_ = false;
    double number_ = 0.0;
    std::string text_;
    std::vector<Json> items_;
    std::map<std::string, Json> members_;
};

}  // namespace model

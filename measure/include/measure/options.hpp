#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

namespace measure {

class Options {
public:
    Options(const std::vector<std::string>& args, const std::set<std::string>& valued,
            const std::set<std::string>& flags);

    bool has(const std::string& name) const;
    bool flag(const std::string& name) const;
    std::string text(const std::string& name) const;
    double number(const std::string& name) const;
    long integer(const std::string& name) const;
    std::vector<std::string> list(const std::string& name) const;

private:
    std::map<std::string, std::string> values_;
    std::set<std::string> flags_;
};

}  // namespace measure

#include "measure/options.hpp"

#include "measure/common.hpp"

namespace measure {

Options::Options(const std::vector<std::string>& args, const std::set<std::string>& valued,
                 const std::set<std::string>& flags)
{
    for (std::size_t i = 0; i < args.size(); ++i) {
        const std::string& name = args[i];
        if (valued.count(name)) {
            if (i + 1 >= args.size())
                throw Error("option " + name + " needs a value");
            if (values_.count(name))
                throw Error("option " + name + " given twice");
            values_[name] = args[++i];
        } else if (flags.count(name)) {
            if (flags_.count(name))
                throw Error("option " + name + " given twice");
            flags_.insert(name);
        } else {
            throw Error("unknown argument '" + name + "'");
        }
    }
}

bool Options::has(const std::string& name) const { return values_.count(name) > 0; }

bool Options::flag(const std::string& name) const { return flags_.count(name) > 0; }

std::string Options::text(const std::string& name) const
{
    const auto found = values_.find(name);
    if (found == values_.end())
        throw Error("option " + name + " is required");
    if (found->second.empty())
        throw Error("option " + name + " is empty");
    return found->second;
}

double Options::number(const std::string& name) const { return parse_number(text(name), name); }

long Options::integer(const std::string& name) const { return parse_integer(text(name), name); }

std::vector<std::string> Options::list(const std::string& name) const
{
    auto items = split(text(name), ',');
    for (const auto& item : items)
        if (item.empty())
            throw Error("option " + name + " has an empty item");
    return items;
}

}  // namespace measure

#include "measure/table.hpp"

#include <algorithm>
#include <fstream>
#include <set>

#include "measure/common.hpp"

namespace measure {

std::size_t Table::find(const std::string& name) const
{
    const std::string wanted = lower(name);
    for (std::size_t i = 0; i < names.size(); ++i)
        if (lower(names[i]) == wanted)
            return i;
    throw Error(source + ": no column '" + name + "'");
}

const std::vector<double>& Table::column(const std::string& name) const { return columns[find(name)]; }

Table parse_table(std::istream& in, const std::string& source)
{
    Table table;
    table.source = source;
    std::string line;
    long number = 0;
    bool header = false;
    std::set<std::string> seen;

    while (std::getline(in, line)) {
        ++number;
        const auto fields = split_whitespace(line);
        if (fields.empty())
            continue;
        const std::string where = source + ":" + std::to_string(number);

        if (!header) {
            if (lower(fields.front()) != "time")
                throw Error(where + ": first column must be time, found '" + fields.front() + "'");
            for (const auto& name : fields)
                if (!seen.insert(lower(name)).second)
                    throw Error(where + ": column '" + name + "' appears twice");
            table.names = fields;
            table.columns.resize(fields.size());
            header = true;
            continue;
        }

        if (fields.size() != table.names.size())
            throw Error(where + ": " + std::to_string(fields.size()) + " fields, header has " +
                        std::to_string(table.names.size()));
        for (std::size_t c = 0; c < fields.size(); ++c)
            table.columns[c].push_back(parse_number(fields[c], where + " column " + table.names[c]));

        const auto& time = table.columns.front();
        if (time.size() > 1 && time.back() < time[time.size() - 2])
            throw Error(where + ": time goes backwards");
    }
    if (in.bad())
        throw Error(source + ": read error");
    if (!header)
        throw Error(source + ": empty table");
    if (table.columns.front().size() < 2)
        throw Error(source + ": fewer than two rows");
    return table;
}

Table read_table(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Error(path + ": cannot open");
    return parse_table(in, path);
}

double interpolate(const std::vector<double>& time, const std::vector<double>& value, double at)
{
    if (time.empty() || at < time.front() || at > time.back())
        throw Error("time " + std::to_string(at) + " s lies outside the table");
    const auto next = std::upper_bound(time.begin(), time.end(), at);
    if (next == time.end())
        return value.back();
    const auto i = static_cast<std::size_t>(next - time.begin());
    const double span = time[i] - time[i - 1];
    if (span <= 0.0)
        return value[i];
    return value[i - 1] + (value[i] - value[i - 1]) * (at - time[i - 1]) / span;
}

namespace {

double crossing_time(const std::vector<double>& time, const std::vector<double>& value, std::size_t i,
                     double level)
{
    const double fraction = (level - value[i]) / (value[i + 1] - value[i]);
    return time[i] + fraction * (time[i + 1] - time[i]);
}

}  // namespace

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge)
{
    std::vector<double> found;
    for (std::size_t i = 0; i + 1 < value.size(); ++i) {
        const bool before = value[i] >= level;
        const bool after = value[i + 1] >= level;
        if (before == after)
            continue;
        if ((edge == Edge::rising) == after)
            found.push_back(crossing_time(time, value, i, level));
    }
    return found;
}

std::vector<Pulse> high_pulses(const std::vector<double>& time, const std::vector<double>& value,
                               double level)
{
    std::vector<Pulse> pulses;
    bool open = false;
    double start = 0.0;
    for (std::size_t i = 0; i + 1 < value.size(); ++i) {
        const bool before = value[i] >= level;
        const bool after = value[i + 1] >= level;
        if (before == after)
            continue;
        const double t = crossing_time(time, value, i, level);
        if (after) {
            open = true;
            start = t;
        } else if (open) {
            pulses.push_back({start, t});
            open = false;
        }
    }
    return pulses;
}

}  // namespace measure

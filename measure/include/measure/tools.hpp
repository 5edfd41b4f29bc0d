#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace measure {

void prbs_words(const std::vector<std::string>& args, std::ostream& out);
void lane_compare(const std::vector<std::string>& args, std::ostream& out);
void word_sample(const std::vector<std::string>& args, std::ostream& out);
void eye_measure(const std::vector<std::string>& args, std::ostream& out);
void eye_scan_compare(const std::vector<std::string>& args, std::ostream& out);
void supply_energy(const std::vector<std::string>& args, std::ostream& out);

using ToolBody = void (*)(const std::vector<std::string>&, std::ostream&);

// output reaches stdout only when the whole run succeeds
int run_tool(const char* name, int argc, char** argv, ToolBody body);

}  // namespace measure

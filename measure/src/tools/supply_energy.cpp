#include "measure/tools.hpp"

int main(int argc, char** argv) { return measure::run_tool("supply_energy", argc, argv, measure::supply_energy); }

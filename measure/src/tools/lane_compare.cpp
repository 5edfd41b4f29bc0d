#include "measure/tools.hpp"

int main(int argc, char** argv) { return measure::run_tool("lane_compare", argc, argv, measure::lane_compare); }

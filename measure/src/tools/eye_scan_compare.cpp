#include "measure/tools.hpp"

int main(int argc, char** argv) { return measure::run_tool("eye_scan_compare", argc, argv, measure::eye_scan_compare); }

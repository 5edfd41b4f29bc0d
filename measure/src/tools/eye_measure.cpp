#include "measure/tools.hpp"

int main(int argc, char** argv) { return measure::run_tool("eye_measure", argc, argv, measure::eye_measure); }

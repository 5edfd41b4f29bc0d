#include "measure/tools.hpp"

int main(int argc, char** argv) { return measure::run_tool("prbs_words", argc, argv, measure::prbs_words); }

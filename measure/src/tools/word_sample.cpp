#include "measure/tools.hpp"

int main(int argc, char** argv) { return measure::run_tool("word_sample", argc, argv, measure::word_sample); }

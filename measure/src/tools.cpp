#include "measure/tools.hpp"

#include <iomanip>
#include <iostream>
#include <sstream>

#include "measure/common.hpp"
#include "measure/compare.hpp"
#include "measure/energy.hpp"
#include "measure/eye.hpp"
#include "measure/options.hpp"
#include "measure/scan.hpp"
#include "measure/prbs.hpp"
#include "measure/sample.hpp"
#include "measure/table.hpp"
#include "measure/words.hpp"

namespace measure {

namespace {

void print(std::ostream& out, const std::string& name, double value)
{
    out << name << " = " << std::setprecision(6) << value << "\n";
}

void print(std::ostream& out, const std::string& name, long value) { out << name << " = " << value << "\n"; }

}  // namespace

void prbs_words(const std::vector<std::string>& args, std::ostream& out)
{
    const Options options(args, {"--words"}, {"--binary", "--levels"});
    const long count = options.integer("--words");
    if (count < 1)
        throw Error("--words must be at least 1");
    if (options.flag("--binary") && options.flag("--levels"))
        throw Error("--binary and --levels exclude each other");

    const auto words = prbs7_words(static_cast<std::size_t>(count));
    if (options.flag("--levels")) {
        for (const int level : symbol_levels(words))
            out << level << "\n";
        return;
    }
    for (const auto word : words)
        out << format_word(options.flag("--binary") ? gray_to_binary(word) : word) << "\n";
}

void lane_compare(const std::vector<std::string>& args, std::ostream& out)
{
    const Options options(args, {"--sent", "--received", "--warmup"}, {});
    const long warmup = options.integer("--warmup");
    if (warmup < 0)
        throw Error("--warmup must not be negative");
    const auto sent = read_words(options.text("--sent"));
    const auto received = read_words(options.text("--received"));

    const auto alignment = align_words(sent, received, static_cast<std::size_t>(warmup));
    print(out, "errors", alignment.errors);
    print(out, "symbols", alignment.symbols);
    print(out, "rotation", static_cast<long>(alignment.rotation));
    print(out, "latency_words", alignment.latency_words);
}

void word_sample(const std::vector<std::string>& args, std::ostream& out)
{
    const Options options(
        args, {"--wave", "--prefix", "--strobe-low", "--strobe-high", "--vth", "--order", "--guard"}, {});
    SampleSetup setup;
    setup.prefix = options.text("--prefix");
    setup.strobe_low = options.text("--strobe-low");
    setup.strobe_high = options.text("--strobe-high");
    setup.vth = options.number("--vth");
    setup.guard = options.has("--guard") ? options.number("--guard") : 0.2 * setup.vth;
    const std::string order = options.text("--order");
    if (order == "low-first")
        setup.order = HalfOrder::low_first;
    else if (order == "high-first")
        setup.order = HalfOrder::high_first;
    else
        throw Error("--order must be low-first or high-first");

    const auto table = read_table(options.text("--wave"));
    for (const auto word : sample_words(table, setup))
        out << format_word(word) << "\n";
}

void eye_measure(const std::vector<std::string>& args, std::ostream& out)
{
    const Options options(args,
                          {"--wave", "--signal", "--plus", "--minus", "--clocks", "--vth", "--aperture-ps",
                           "--levels", "--from", "--to", "--scan"},
                          {});
    const bool single = options.has("--signal");
    if (single == (options.has("--plus") || options.has("--minus")))
        throw Error("give either --signal or both --plus and --minus");

    EyeSetup setup;
    setup.vth = options.number("--vth");
    setup.aperture = options.has("--aperture-ps") ? options.number("--aperture-ps") * 1e-12 : 0.0;
    setup.from = options.number("--from");
    setup.to = options.number("--to");
    const auto clock_names = options.list("--clocks");
    const auto levels = read_levels(options.text("--levels"));
    const auto table = read_table(options.text("--wave"));

    std::vector<double> signal;
    if (single) {
        signal = table.column(options.text("--signal"));
    } else {
        const auto& plus = table.column(options.text("--plus"));
        const auto& minus = table.column(options.text("--minus"));
        for (std::size_t i = 0; i < plus.size(); ++i)
            signal.push_back(plus[i] - minus[i]);
    }
    std::vector<std::vector<double>> clocks;
    for (const auto& name : clock_names)
        clocks.push_back(table.column(name));

    const auto eye = measure_eye(table.time(), signal, clocks, levels, setup);
    print(out, "eye_height_mv", eye.smallest_height * 1e3);
    print(out, "eye_height_low_mv", eye.height[0] * 1e3);
    print(out, "eye_height_mid_mv", eye.height[1] * 1e3);
    print(out, "eye_height_high_mv", eye.height[2] * 1e3);
    print(out, "eye_width_ui", eye.smallest_width);
    print(out, "eye_width_low_ui", eye.width[0]);
    print(out, "eye_width_mid_ui", eye.width[1]);
    print(out, "eye_width_high_ui", eye.width[2]);
    print(out, "samples", static_cast<long>(eye.samples));
    print(out, "offset_symbols", eye.offset);
    print(out, "correlation", eye.correlation);
    print(out, "mean_m3_mv", eye.mean[0] * 1e3);
    print(out, "mean_m1_mv", eye.mean[1] * 1e3);
    print(out, "mean_p1_mv", eye.mean[2] * 1e3);
    print(out, "mean_p3_mv", eye.mean[3] * 1e3);
    static const char* level_names[4] = {"m3", "m1", "p1", "p3"};
    for (std::size_t c = 0; c < eye.phases.size(); ++c) {
        const auto& phase = eye.phases[c];
        const std::string name = "phase" + std::to_string(c);
        print(out, name + "_eye_height_mv", phase.smallest_height * 1e3);
        for (int i = 0; i < 4; ++i)
            print(out, name + "_mean_" + level_names[i] + "_mv", phase.mean[i] * 1e3);
        print(out, name + "_samples", static_cast<long>(phase.samples));
    }
    print(out, "phase_eye_height_min_mv", eye.phases[eye.worst_phase].smallest_height * 1e3);
    print(out, "phase_eye_worst", static_cast<long>(eye.worst_phase));
    if (options.has("--scan"))
        write_scan(options.text("--scan"), eye.scan);
}

void eye_scan_compare(const std::vector<std::string>& args, std::ostream& out)
{
    const Options options(args, {"--transistors", "--model"}, {});
    const auto transistors = read_scan(options.text("--transistors"));
    const auto model = read_scan(options.text("--model"));
    const auto result = compare_scans(transistors, model);
    print(out, "eye_scan_difference_mv", result.largest * 1e3);
    print(out, "eye_scan_worst_offset_ps", result.offset * 1e12);
    print(out, "eye_scan_reference_mv", result.reference * 1e3);
    print(out, "model_scan_error_pct", result.error_pct);
}

void supply_energy(const std::vector<std::string>& args, std::ostream& out)
{
    const Options options(args, {"--wave", "--supplies", "--from", "--to", "--bit-rate", "--ripple"}, {});
    std::vector<Supply> supplies;
    for (const auto& pair : options.list("--supplies")) {
        const auto parts = split(pair, ':');
        if (parts.size() != 2 || parts[0].empty() || parts[1].empty())
            throw Error("--supplies item '" + pair + "' is not current:voltage");
        supplies.push_back({parts[0], parts[1]});
    }
    const auto ripple_columns = options.list("--ripple");
    const double from = options.number("--from");
    const double to = options.number("--to");
    const double bit_rate = options.number("--bit-rate");
    const auto table = read_table(options.text("--wave"));

    const auto result = measure_energy(table, supplies, ripple_columns, from, to, bit_rate);
    print(out, "energy_pj", result.energy_per_bit * 1e12);
    print(out, "power_mw", result.power * 1e3);
    print(out, "ripple_mv", result.ripple * 1e3);
    for (std::size_t k = 0; k < result.supply_power.size(); ++k)
        print(out, "power_" + std::to_string(k + 1) + "_mw", result.supply_power[k] * 1e3);
    for (std::size_t k = 0; k < result.column_ripple.size(); ++k)
        print(out, "ripple_" + std::to_string(k + 1) + "_mv", result.column_ripple[k] * 1e3);
}

int run_tool(const char* name, int argc, char** argv, ToolBody body)
{
    std::ostringstream out;
    try {
        body(std::vector<std::string>(argv + 1, argv + argc), out);
    } catch (const std::exception& failure) {
        std::cerr << name << ": " << failure.what() << std::endl;
        return 1;
    }
    std::cout << out.str() << std::flush;
    if (!std::cout) {
        std::cerr << name << ": cannot write the output" << std::endl;
        return 1;
    }
    return 0;
}

}  // namespace measure

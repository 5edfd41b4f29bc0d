#include <algorithm>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <string>

#include "model/eye.hpp"
#include "model/json.hpp"
#include "model/link.hpp"

using namespace model;

namespace {

constexpr long train_limit_words = 400000;

struct Options {
    std::string params;
    std::string trace;
    std::string eye_scan;
    bool train = false;
    bool wake = false;
};

Options parse(int argc, char** argv)
{
    Options o;
    for (int i = 1; i < argc; ++i) {
        const std::string arg = argv[i];
        const auto value = [&]() {
            if (i + 1 >= argc)
                throw Error(arg + " needs a value");
            return std::string(argv[++i]);
        };
        if (arg == "--params")
            o.params = value();
        else if (arg == "--trace")
            o.trace = value();
        else if (arg == "--eye-scan")
            o.eye_scan = value();
        else if (arg == "--train")
            o.train = true;
        else if (arg == "--wake")
            o.wake = true;
        else
            throw Error("unknown argument " + arg);
    }
    if (o.params.empty())
        throw Error("--params FILE is required");
    if (!o.trace.empty() && o.trace.rfind("--", 0) == 0)
        throw Error("--trace needs a file name");
    if (!o.eye_scan.empty() && o.eye_scan.rfind("--", 0) == 0)
        throw Error("--eye-scan needs a file name");
    if (!o.train)
        throw Error("nothing to do: give --train");
    return o;
}

std::string code_name(const char* kind, int s) { return std::string(kind) + "_" + std::to_string(s / 3) + "_" + std::to_string(s % 3); }

}  // namespace

int main(int argc, char** argv)
{
    try {
        const Options options = parse(argc, argv);
        const Params params = read_params(options.params);
        Link link(params, LinkOptions{});

        std::ofstream trace;
        if (!options.trace.empty()) {
            trace.open(options.trace);
            if (!trace)
                throw Error("cannot write " + options.trace);
            trace << "word,state,code,value,errors\n";
        }
        std::ofstream scan;
        if (!options.eye_scan.empty()) {
            scan.open(options.eye_scan);
            if (!scan)
                throw Error("cannot write " + options.eye_scan);
        }

        SlicerCodes previous = link.codes(0);
        std::string swept = "none";
        unsigned swept_value = 0;
        link.on_ref_word = [&]() {
            if (!trace.is_open())
                return;
            const SlicerCodes now = link.codes(0);
            if (link.state() == 0)
                previous = now;
            if (now.dly != previous.dly) {
                swept = "delay";
                swept_value = now.dly;
            }
            for (int p = 0; p < phases; ++p)
                if (now.ptrim[p] != previous.ptrim[p]) {
                    swept = "ptrim_" + std::to_string(p);
                    swept_value = now.ptrim[p];
                }
            for (int s = 0; s < slicers; ++s) {
                if (now.thr[s] != previous.thr[s]) {
                    swept = code_name("thr", s);
                    swept_value = now.thr[s];
                }
                if (now.trim[s] != previous.trim[s]) {
                    swept = code_name("trim", s);
                    swept_value = now.trim[s];
                }
            }
            previous = now;
            trace << link.ref_words() << "," << link.state() << "," << swept << "," << swept_value << ","
                  << link.last_word(0).errors << "\n";
        };

        const Training result = train(link, train_limit_words);
        if (result.failed) {
            std::cerr << "lane_model: training ended in the failure status, cause " << result.cause << ", lanes 0x"
                      << std::hex << result.lanes_failed << std::dec << "\n";
            return 1;
        }
        if (!result.up) {
            std::cerr << "lane_model: no link_up within " << train_limit_words << " ref_clk_b words\n";
            return 1;
        }
        const std::string problems = check_traffic(link, 64);
        if (!problems.empty()) {
            std::cerr << "lane_model: traffic after training:" << problems << "\n";
            return 1;
        }

        std::cout << "model.train_words = " << result.words << "\n";

        // the transistor decks run in divider state 0, so the codes and the eye are state 0's
        const PhaseTrimSets sets = phase_trim_sets(link, 0);
        SlicerCodes codes = link.codes(0);
        codes.ptrim = sets.by_state[0];
        for (int s = 0; s < slicers; ++s)
            std::cout << "code." << code_name("trim", s) << " = " << codes.trim[s] << "\n";
        for (int s = 0; s < slicers; ++s)
            std::cout << "code." << code_name("thr", s) << " = " << codes.thr[s] << "\n";
        std::cout << "code.delay = " << codes.dly << "\n";
        for (int state = 0; state < 2; ++state)
            for (int p = 0; p < phases; ++p)
                std::cout << "code.ptrim_state" << state << "_" << p << " = " << sets.by_state[state][p] << "\n";
        std::cout << "model.other_state_trained = " << sets.other_trained << "\n";
        std::cout << "model.state_tries = " << sets.tries << "\n";
        std::cout << "model.divider_state = " << link.divider_state() << "\n";

        const LaneSampling sampling(params, 0, codes, 0, link.latency_symbols());
        const Eye eye = sampling.eye();
        std::printf("model.eye_height_mv = %.3f\n", eye.smallest_height * 1e3);
        std::printf("model.eye_width_ui = %.4f\n", eye.smallest_width_ui);
        const auto own = sampling.phase_eyes();
        static const char* level_names[4] = {"m3", "m1", "p1", "p3"};
        for (int p = 0; p < phases; ++p) {
            std::printf("model.phase%d_eye_height_mv = %.3f\n", p, own[p].smallest_height * 1e3);
            for (int l = 0; l < 4; ++l)
                std::printf("model.phase%d_mean_%s_mv = %.3f\n", p, level_names[l], own[p].mean[l] * 1e3);
        }
        std::printf("model.phase_eye_height_min_mv = %.3f\n", own[worst_phase(own)].smallest_height * 1e3);
        std::printf("model.phase_eye_worst = %zu\n", worst_phase(own));

        if (scan.is_open()) {
            scan << "offset_ps,height_mv\n";
            for (int offset_ps = -10; offset_ps <= 10; ++offset_ps) {
                char row[64];
                std::snprintf(row, sizeof row, "%d,%.3f\n", offset_ps, sampling.eye(offset_ps * 1e-12).smallest_height * 1e3);
                scan << row;
            }
            scan.close();
            if (!scan)
                throw Error("cannot write " + options.eye_scan);
        }

        if (options.wake) {
            const WakeTime wake = sleep_and_wake(link, 200, 4000);
            if (wake.link_up_words < 0) {
                std::cerr << "lane_model: no idle, or no link_up after the wake request\n";
                return 1;
            }
            const std::string after = check_traffic(link, 64);
            if (!after.empty()) {
                std::cerr << "lane_model: traffic after the wake:" << after << "\n";
                return 1;
            }
            std::cout << "model.wake_link_up_words = " << wake.link_up_words << "\n";
            std::cout << "model.wake_words = " << std::max(wake.link_up_words, wake.clean_words) << "\n";
        }
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "lane_model: " << error.what() << "\n";
        return 1;
    }
}

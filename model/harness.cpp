// Model bench driver
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <memory>
#include <string>

#include "Vmodel_bench.h"
#include "verilated.h"

namespace {

const double PERIOD = 15.625e-9;
const double PI = 3.14159265358979323846;

std::map<std::string, std::string> read_arguments(int argc, char** argv) {
    std::map<std::string, std::string> arguments;
    for (int k = 1; k < argc; k++) {
        std::string word = argv[k];
        if (word.rfind("+verilator", 0) == 0) continue;
        std::size_t equal = word.find('=');
        if (equal == std::string::npos || equal == 0) {
            std::fprintf(stderr, "harness: argument '%s' is not key=value\n", argv[k]);
            std::exit(2);
        }
        arguments[word.substr(0, equal)] = word.substr(equal + 1);
    }
    return arguments;
}

double number(const std::map<std::string, std::string>& arguments, const std::string& key) {
    auto found = arguments.find(key);
    if (found == arguments.end()) {
        std::fprintf(stderr, "harness: no %s= argument\n", key.c_str());
        std::exit(2);
    }
    char* end = nullptr;
    double value = std::strtod(found->second.c_str(), &end);
    if (end == found->second.c_str() || *end != '\0' || !std::isfinite(value)) {
        std::fprintf(stderr, "harness: %s=%s is not a number\n", key.c_str(), found->second.c_str());
        std::exit(2);
    }
    return value;
}

}  // namespace

// rst falls at the falling edge of clock reset_clocks, as in the loop bench, and q is counted before each
// rising edge from clock reset_clocks + 1 + skip on. The input takes its value at the middle of each half
// period and is held over that half.
int main(int argc, char** argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    auto arguments = read_arguments(argc, argv);
    const bool tone = arguments.count("amplitude") > 0;
    const double level = tone ? number(arguments, "amplitude") : number(arguments, "dc");
    const long record = static_cast<long>(number(arguments, "record"));
    const long reset_clocks = static_cast<long>(number(arguments, "reset_clocks"));
    const long skip = static_cast<long>(number(arguments, "skip"));
    const double tone_hz = tone ? number(arguments, "tone_bin") / (record * PERIOD) : 0.0;
    // the tone's phase at time zero, the first rising edge, in degrees; the spectrum bench's tone_phase is
    // taken 1 ns before its first rising edge, 0.06 degrees earlier at 156.25 kHz
    const double phase = arguments.count("tone_phase") ? number(arguments, "tone_phase") * PI / 180.0 : 0.0;
    if (record < 1 || reset_clocks < 1 || skip < 0) {
        std::fprintf(stderr, "harness: record, reset_clocks or skip out of range\n");
        return 2;
    }
    if (!arguments.count("noisy") || !arguments.count("quiet")) {
        std::fprintf(stderr, "harness: no noisy= or quiet= bit file\n");
        return 2;
    }
    FILE* noisy = std::fopen(arguments["noisy"].c_str(), "w");
    FILE* quiet = std::fopen(arguments["quiet"].c_str(), "w");
    if (!noisy || !quiet) {
        std::fprintf(stderr, "harness: cannot write the bit files\n");
        return 2;
    }
    auto input = [&](double t) { return tone ? level * std::sin(2.0 * PI * tone_hz * t + phase) : level; };

    auto bench = std::make_unique<Vmodel_bench>(context.get());
    bench->clk = 0;
    bench->rst = 1;
    bench->vin = input(0.0);
    bench->eval();

    const long first = reset_clocks + 1 + skip;
    double o1_peak = 0.0;
    for (long clock = 0; clock < first + record; clock++) {
        const double rise = clock * PERIOD;
        if (clock >= first) {
            std::fputs(bench->q_noisy ? "1\n" : "0\n", noisy);
            std::fputs(bench->q_quiet ? "1\n" : "0\n", quiet);
        }
        bench->rst = clock <= reset_clocks;
        bench->vin = input(rise + PERIOD / 4);
        bench->clk = 1;
        bench->eval();
        if (clock >= first) o1_peak = std::fmax(o1_peak, std::fabs(bench->o1_quiet));
        bench->rst = clock < reset_clocks;
        bench->vin = input(rise + 3 * PERIOD / 4);
        bench->clk = 0;
        bench->eval();
        if (clock >= first) o1_peak = std::fmax(o1_peak, std::fabs(bench->o1_quiet));
    }
    bench->final();
    if (std::fclose(noisy) != 0 || std::fclose(quiet) != 0) {
        std::fprintf(stderr, "harness: the bit files were not written\n");
        return 2;
    }
    std::printf("clocks = %ld\n", first + record);
    std::printf("o1_peak_v = %.6g\n", o1_peak);
    return 0;
}

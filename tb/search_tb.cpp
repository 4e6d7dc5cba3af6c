#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <utility>

#include "Vsequencer.h"
#include "verilated.h"

namespace {

const int state_band = 3;
const int state_close = 4;
const int state_failed = 6;
const int fail_trim_range = 1;
const int fail_trim_stopped = 2;
const int fail_band_range = 3;
const int fail_band_stopped = 4;

using CountTable = std::map<std::pair<int, int>, int>;

bool read_counts(const char *path, CountTable &table) {
    std::ifstream input(path);
    if (!input) {
        std::fprintf(stderr, "search_tb: cannot read %s\n", path);
        return false;
    }
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        number++;
        if (line.empty() || line[0] == '#') continue;
        std::istringstream fields(line);
        int code, window, count;
        std::string rest;
        if (!(fields >> code >> window >> count) || (fields >> rest)) {
            std::fprintf(stderr, "search_tb: line %d of %s is not 'code window count'\n", number, path);
            return false;
        }
        table[{code, window}] = count;
    }
    if (table.empty()) {
        std::fprintf(stderr, "search_tb: %s holds no counts\n", path);
        return false;
    }
    return true;
}

}  // namespace

int main(int argc, char **argv) {
    if (argc != 3 || (std::string(argv[1]) != "trim" && std::string(argv[1]) != "band")) {
        std::fprintf(stderr, "usage: search_tb trim|band COUNTS\n");
        return 2;
    }
    const bool band_search = std::string(argv[1]) == "band";
    CountTable table;
    if (!read_counts(argv[2], table)) return 2;

    VerilatedContext context;
    Vsequencer dut{&context};

    dut.clk = 0;
    dut.rst_n = 0;
    dut.en = 0;
    dut.manual = 0;
    dut.auto_recal = 0;
    dut.recalibrate = 0;
    dut.preset_dac = 32;
    dut.preset_band = 8;
    dut.trim_step_exp = 6;
    dut.trim_final_exp = 7;
    dut.band_step_exp = 7;
    dut.band_final_exp = 8;
    dut.count_busy = 0;
    dut.count_done = 0;
    dut.count = 0;
    dut.lock_detected = 0;
    dut.loss = 0;
    dut.eval();
    dut.rst_n = 1;
    dut.en = 1;

    std::string steps;
    int reply_in = -1;
    int reply_count = 0;
    bool done = false;

    for (long cycle = 0; cycle < 200000 && !done; cycle++) {
        dut.clk = 1;
        dut.eval();
        dut.clk = 0;
        dut.eval();

        dut.count_done = 0;
        if (reply_in == 0) {
            dut.count_done = 1;
            dut.count = reply_count;
        }
        if (reply_in >= 0) reply_in--;
        dut.count_busy = reply_in >= 0;

        if (dut.count_start) {
            const int window = 1 << dut.count_exp;
            const bool in_band = dut.state == state_band;
            int count = window;
            if (in_band == band_search) {
                const int code = in_band ? dut.band : dut.dac;
                auto found = table.find({code, window});
                if (found == table.end()) {
                    std::fprintf(stderr, "search_tb: no count for code %d in window %d\n", code, window);
                    return 1;
                }
                count = found->second;
                steps += (steps.empty() ? "" : " ") + std::to_string(code) + " " + std::to_string(count);
            }
            // a count of 0 comes back as a done with 0, as the counter ends a window that saw no edge
            reply_in = 4;
            reply_count = count;
            dut.count_busy = 1;
        }

        const bool failed = dut.state == state_failed;
        if (band_search) {
            if (dut.state == state_close
                || (failed && (dut.failure == fail_band_range || dut.failure == fail_band_stopped))) {
                std::printf("steps %s\ncode %d\ncount %d\nok %d\nfailure %d\n", steps.c_str(), dut.band,
                            dut.band_count, dut.state == state_close ? 1 : 0, dut.failure);
                done = true;
            }
        } else if (dut.state == state_band
                   || (failed && (dut.failure == fail_trim_range || dut.failure == fail_trim_stopped))) {
            std::printf("steps %s\ncode %d\ncount %d\nok %d\nfailure %d\n", steps.c_str(), dut.dac, dut.trim_count,
                        dut.state == state_band ? 1 : 0, dut.failure);
            done = true;
        }
        if (dut.state == state_failed && !done) {
            std::fprintf(stderr, "search_tb: the sequencer failed with code %d\n", dut.failure);
            return 1;
        }
    }
    if (!done) {
        std::fprintf(stderr, "search_tb: the search did not finish\n");
        return 1;
    }
    dut.final();
    return 0;
}

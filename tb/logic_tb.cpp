#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <memory>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "Vpll_ctrl.h"
#include "Vpll_ctrl___024root.h"
#include "verilated.h"

namespace {

// register map and codes of rtl/pll_ctrl_pkg.sv
enum Register {
    reg_control = 0x00,
    reg_status = 0x01,
    reg_failure = 0x02,
    reg_preset_dac = 0x03,
    reg_preset_band = 0x04,
    reg_trim_windows = 0x05,
    reg_band_windows = 0x06,
    reg_dac = 0x07,
    reg_band = 0x08,
    reg_trim_count_low = 0x09,
    reg_trim_count_high = 0x0a,
    reg_band_count_low = 0x0b,
    reg_band_count_high = 0x0c,
    reg_loss_events = 0x0d
};

enum State { state_idle, state_settle, state_trim, state_band, state_close, state_locked, state_failed };
enum Failure { fail_none, fail_trim_range, fail_trim_stopped, fail_band_range, fail_band_stopped, fail_no_lock };

const int trim_tolerance = 8;
const int band_tolerance = 4;
const int register_count = 0x0e;

// pump, filter and divide ratio
const double pump_current = 260e-6;
const double filter_r = 9e3;
const double filter_c1 = 17.7e-12;
const double filter_c2 = 1.1e-12;
const double divide_ratio = 32.0;

int failures = 0;
int searches_printed = 0;
std::string case_name;

void check(bool ok, const std::string &what) {
    if (!ok) {
        failures++;
        std::printf("# FAIL %s: %s\n", case_name.c_str(), what.c_str());
    }
}

std::string format(const char *pattern, double a, double b = 0, double c = 0, double d = 0) {
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b, c, d);
    return text;
}

struct Curves {
    std::string corner;
    double vcc = 0;
    double late_ps = 0;
    double vlow = 0;
    double vhigh = 0;
    std::map<int, double> fso_ghz;
    std::map<int, std::map<double, double>> vco_ghz;

    // linear between the divider bench's codes
    double fso(int code) const {
        auto above = fso_ghz.lower_bound(code);
        if (above == fso_ghz.end()) return std::prev(above)->second * 1e9;
        if (above->first == code || above == fso_ghz.begin()) return above->second * 1e9;
        auto below = std::prev(above);
        double share = double(code - below->first) / (above->first - below->first);
        return (below->second + share * (above->second - below->second)) * 1e9;
    }

    // linear between tuning points, and along the end segments outside them
    double vco(int band, double vtune) const {
        const auto &points = vco_ghz.at(band);
        auto above = points.lower_bound(vtune);
        if (above == points.begin()) above = std::next(above);
        if (above == points.end()) above = std::prev(above);
        auto below = std::prev(above);
        double share = (vtune - below->first) / (above->first - below->first);
        return (below->second + share * (above->second - below->second)) * 1e9;
    }
};

bool load_curves(const std::string &path, const std::string &corner, Curves &curves) {
    std::ifstream input(path);
    if (!input) {
        std::printf("# cannot read %s\n", path.c_str());
        return false;
    }
    curves.corner = corner;
    std::string line;
    while (std::getline(input, line)) {
        if (line.empty() || line[0] == '#') continue;
        std::istringstream fields(line);
        std::string key;
        fields >> key;
        bool ok = true;
        if (key == "vcc") ok = bool(fields >> curves.vcc);
        else if (key == "late_ps") ok = bool(fields >> curves.late_ps);
        else if (key == "vlow_v") ok = bool(fields >> curves.vlow);
        else if (key == "vhigh_v") ok = bool(fields >> curves.vhigh);
        else if (key == "fso") {
            int code;
            double ghz;
            ok = bool(fields >> code >> ghz);
            if (ok) curves.fso_ghz[code] = ghz;
        } else if (key == "vco") {
            int band;
            double vtune, ghz;
            ok = bool(fields >> band >> vtune >> ghz);
            if (ok) curves.vco_ghz[band][vtune] = ghz;
        } else {
            ok = false;
        }
        if (!ok) {
            std::printf("# %s: unreadable line '%s'\n", path.c_str(), line.c_str());
            return false;
        }
    }
    bool complete = curves.vcc > 0 && curves.late_ps > 0 && curves.vlow > 0 && curves.vhigh > curves.vlow
                    && curves.fso_ghz.size() >= 2 && curves.vco_ghz.size() == 16;
    for (const auto &band : curves.vco_ghz) complete = complete && band.second.size() >= 2;
    if (!complete) std::printf("# %s is incomplete\n", path.c_str());
    return complete;
}

// fso of every code from a "code fso_hz" table, in place of the corner's curve
bool load_fso(const std::string &path, Curves &curves) {
    std::ifstream input(path);
    if (!input) {
        std::printf("# cannot read %s\n", path.c_str());
        return false;
    }
    std::map<int, double> fso_ghz;
    std::string line;
    while (std::getline(input, line)) {
        if (line.empty() || line[0] == '#') continue;
        std::istringstream fields(line);
        int code;
        double hz;
        std::string rest;
        if (!(fields >> code >> hz) || (fields >> rest) || code < 0 || code > 63 || hz < 0) {
            std::printf("# %s: unreadable line '%s'\n", path.c_str(), line.c_str());
            return false;
        }
        fso_ghz[code] = hz / 1e9;
    }
    if (fso_ghz.size() != 64) {
        std::printf("# %s holds %zu codes, not 64\n", path.c_str(), fso_ghz.size());
        return false;
    }
    curves.fso_ghz = fso_ghz;
    return true;
}

// a search as the logic ran it: code, window and count of every window, then the kept code
struct Search {
    std::string kind;
    std::vector<std::array<int, 3>> readings;
    bool ok = false;
    int code = 0;
    int count = 0;
    int step_window = 0;
    int final_window = 0;
};

// the analog part around the logic, advanced edge by edge
class Bench {
  public:
    Bench(const Curves &curves, double fref) : curves(curves), fref(fref) {
        dut = std::make_unique<Vpll_ctrl>(&context);
        vmid = curves.vcc / 2;
        vtune = vmid;
        held = vmid;
        dut->clk = 0;
        dut->cnt_clk = 0;
        dut->rst_n = 0;
        dut->en = 0;
        dut->late = 0;
        dut->low = 0;
        dut->high = 0;
        dut->reg_addr = reg_status;
        dut->reg_wdata = 0;
        dut->reg_we = 0;
        dut->eval();
        next_ref = 0.5 / fref;
        advance(40e-9);
        dut->rst_n = 1;
        dut->eval();
        advance(100e-9);
    }

    ~Bench() { dut->final(); }

    const Curves &curves;
    double fref;
    double time = 0;

    // conditions of a case
    bool reference_running = true;
    bool counter_running = true;
    double fso_scale = 1.0;
    double chain_limit = 1e12;
    double pump_scale = 1.0;
    double leak_current = 0;
    std::set<int> stopped_codes;

    // loop state
    double vmid;
    double vtune;
    double held;
    double phase_error = 0;
    bool late = false;

    // observations
    int highest_state = 0;
    bool mute_fault = false;
    bool hold_fault = false;
    std::vector<Search> searches;

    // register reads compared with their values at the last rising edge of clk
    int register_changes = 0;

    VerilatedContext context;
    std::unique_ptr<Vpll_ctrl> dut;

    // a chain driven above its limit divides by three too many
    double chain_frequency() const {
        if (dut->mute && stopped_codes.count(dut->dac)) return 0;
        double frequency = dut->mute ? fso_scale * curves.fso(dut->dac) : curves.vco(dut->band, vtune);
        return frequency > chain_limit ? frequency / 3 : frequency;
    }

    void advance(double duration) {
        double end = time + duration;
        while (true) {
            double frequency = counter_running ? chain_frequency() / 128.0 : 0.0;
            double next_counter = frequency > 0 ? time + (0.5 - counter_phase) / frequency : 1e9;
            double next = std::min(next_counter, reference_running ? next_ref : 1e9);
            if (next > end) {
                if (frequency > 0) counter_phase += (end - time) * frequency;
                time = end;
                return;
            }
            if (frequency > 0) counter_phase += (next - time) * frequency;
            time = next;
            if (next == next_counter) {
                counter_phase = 0;
                dut->cnt_clk = !dut->cnt_clk;
                dut->eval();
                if (watch_registers) compare_registers();
            } else {
                reference_edge();
            }
        }
    }

    // time until a condition holds, or -1 past the limit
    double advance_until(const std::function<bool()> &done, double limit) {
        double start = time;
        while (time - start < limit) {
            if (done()) return time - start;
            advance(2e-9);
        }
        return done() ? time - start : -1;
    }

    void write_register(int address, int value) {
        dut->reg_addr = address;
        dut->reg_wdata = value;
        dut->reg_we = 1;
        dut->eval();
        wait_clk_rising();
        dut->reg_we = 0;
        dut->reg_addr = reg_status;
        dut->eval();
    }

    int read_register(int address) {
        dut->reg_addr = address;
        dut->eval();
        int value = dut->reg_rdata;
        dut->reg_addr = reg_status;
        dut->eval();
        return value;
    }

    int state() { return (read_register(reg_status) >> 4) & 7; }

    int trims() const { return completed("trim"); }
    int bands() const { return completed("band"); }

    // the count the logic read at a code, or -1
    int reading(const std::string &kind, int code, int window) const {
        for (const auto &search : searches)
            if (search.kind == kind)
                for (const auto &entry : search.readings)
                    if (entry[0] == code && entry[1] == window) return entry[2];
        return -1;
    }

    void next_clk_rising() { wait_clk_rising(); }

    void watch() {
        latch_registers();
        watch_registers = true;
    }

    void stop_reference() {
        reference_running = false;
    }

    void start_reference() {
        reference_running = true;
        next_ref = time + 1.0 / fref;
    }

  private:
    double next_ref = 0;
    double counter_phase = 0;
    int reference_count = 0;

    void wait_clk_rising() {
        int start = clk_rising_count;
        while (clk_rising_count == start) advance(1e-9);
    }

    int clk_rising_count = 0;

    // searches as they run
    bool watch_registers = false;
    int last_state = state_idle;
    bool pending = false;
    int pending_code = 0;
    int pending_window = 0;
    Search current;
    std::array<int, register_count> registers_at_edge{};

    int completed(const std::string &kind) const {
        return int(std::count_if(searches.begin(), searches.end(),
                                 [&](const Search &search) { return search.kind == kind; }));
    }

    // a register read that leaves the bus as it was
    int peek_register(int address) {
        int saved = dut->reg_addr;
        dut->reg_addr = address;
        dut->eval();
        int value = dut->reg_rdata;
        dut->reg_addr = saved;
        dut->eval();
        return value;
    }

    void latch_registers() {
        for (int address = 0; address < register_count; address++)
            registers_at_edge[address] = peek_register(address);
    }

    void compare_registers() {
        for (int address = 0; address < register_count; address++) {
            int value = peek_register(address);
            if (value != registers_at_edge[address]) {
                register_changes++;
                registers_at_edge[address] = value;
            }
        }
    }

    void close_search(int state) {
        bool trim = current.kind == "trim";
        bool passed = trim ? state == state_band : state == state_close;
        if (!passed && state != state_failed) return;
        current.ok = passed;
        if (trim) {
            current.code = dut->dac;
            current.count = peek_register(reg_trim_count_low) | (peek_register(reg_trim_count_high) << 8);
        } else {
            current.code = dut->band;
            current.count = peek_register(reg_band_count_low) | (peek_register(reg_band_count_high) << 8);
        }
        searches.push_back(current);

        std::string readings;
        for (const auto &entry : current.readings)
            readings += (readings.empty() ? "" : " ") + std::to_string(entry[0]) + " " + std::to_string(entry[1]) +
                        " " + std::to_string(entry[2]);
        std::printf("search {%s} %s %d %d %d %d %d {%s}\n", case_name.c_str(), current.kind.c_str(),
                    current.ok ? 1 : 0, current.code, current.count, current.step_window, current.final_window,
                    readings.c_str());
        searches_printed++;
    }

    // every window the sequencer starts and the count it takes back, at each rising edge of clk
    void record() {
        const auto *root = dut->rootp;
        int state = root->pll_ctrl__DOT__state;
        if (state != last_state) {
            if (last_state == state_trim || last_state == state_band) close_search(state);
            if (state == state_trim || state == state_band) {
                current = Search();
                current.kind = state == state_trim ? "trim" : "band";
                int exponents = peek_register(state == state_trim ? reg_trim_windows : reg_band_windows);
                current.step_window = 1 << std::clamp(exponents & 15, 3, 9);
                current.final_window = 1 << std::clamp(exponents >> 4, 3, 9);
            }
            pending = false;
            last_state = state;
        }
        if (state != state_trim && state != state_band) return;
        if (root->pll_ctrl__DOT__count_done && pending) {
            current.readings.push_back({pending_code, pending_window, int(root->pll_ctrl__DOT__count)});
            pending = false;
        }
        if (root->pll_ctrl__DOT__count_start) {
            pending = true;
            pending_code = state == state_trim ? dut->dac : dut->band;
            pending_window = 1 << root->pll_ctrl__DOT__count_exp;
        }
    }

    void reference_edge() {
        double period = 1.0 / fref;
        next_ref += period;
        loop_cycle(period);

        // clk is the reference divided by four
        reference_count++;
        bool rising = false;
        if (reference_count % 2 == 0) {
            dut->clk = !dut->clk;
            rising = dut->clk;
            if (rising) clk_rising_count++;
        }
        dut->eval();
        if (rising) record();
        if (watch_registers) {
            if (rising) latch_registers();
            else compare_registers();
        }
        if (dut->clk) observe();
    }

    void loop_cycle(double period) {
        bool closed = !dut->hold && !dut->mute;
        double charge = 0;
        if (dut->hold) {
            vtune = held = vmid;
            phase_error = 0;
        } else {
            double frequency = curves.vco(dut->band, vtune);
            phase_error += divide_ratio / frequency - period;

            // a tri-state detector keeps its sign past a full cycle
            if (phase_error > period) phase_error -= period;
            if (phase_error < -period) phase_error += period;
            if (closed) charge = pump_scale * pump_current * phase_error;
            charge -= leak_current * period;

            // pump charge on c2, then c2 and the r-c1 branch share it over the cycle
            vtune += charge / filter_c2;
            double total = filter_c1 * held + filter_c2 * vtune;
            double settled = total / (filter_c1 + filter_c2);
            double tau = filter_r * filter_c1 * filter_c2 / (filter_c1 + filter_c2);
            double difference = (vtune - held) * std::exp(-period / tau);
            vtune = settled + difference * filter_c1 / (filter_c1 + filter_c2);
            held = settled - difference * filter_c2 / (filter_c1 + filter_c2);
            vtune = std::clamp(vtune, 0.3, curves.vcc - 0.3);
        }

        // lockwin and vtwin
        if (dut->lockclr) late = false;
        else if (std::fabs(phase_error) > curves.late_ps * 1e-12) late = true;
        dut->late = late;
        dut->low = vtune < curves.vlow;
        dut->high = vtune > curves.vhigh;
    }

    void observe() {
        int status = dut->reg_rdata;
        if (dut->reg_addr != reg_status) return;
        int current = (status >> 4) & 7;
        highest_state = std::max(highest_state, current);
        if (current == state_trim && (!dut->mute || !dut->hold)) mute_fault = true;
        if (current == state_band && (dut->mute || !dut->hold)) hold_fault = true;
    }
};

int count_of(double frequency, double fref, int window) {
    return int(std::floor(window * frequency / (divide_ratio * fref)));
}

std::map<std::string, Curves> corners;

// time from enable to lock, or -1
double calibrate_and_lock(Bench &bench, double limit = 20e-6) {
    bench.dut->en = 1;
    bench.dut->eval();
    double taken = bench.advance_until([&] { return bench.dut->lock || bench.dut->cal_fail; }, limit);
    return taken >= 0 && bench.dut->lock ? taken : -1;
}

void check_locked(Bench &bench, double fref) {
    int dac = bench.dut->dac;
    int band = bench.dut->band;
    double fso = bench.curves.fso(dac);
    double fband = bench.curves.vco(band, bench.vmid);
    int trim_count = count_of(fso, fref, 128);
    int band_count = count_of(fband, fref, 256);
    check(std::abs(trim_count - 128) <= trim_tolerance + 1,
          format("trimmed code %.0f counts %.0f of 128", dac, trim_count));
    check(std::abs(band_count - 256) <= band_tolerance + 1,
          format("band %.0f counts %.0f of 256 at vmid", band, band_count));
    check(!bench.mute_fault, "the oscillator was not muted with vtune held during the trim");
    check(!bench.hold_fault, "vtune was not held with the oscillator running during the band search");
    check(bench.vtune > bench.curves.vlow && bench.vtune < bench.curves.vhigh,
          format("vtune %.3f V left the window at lock", bench.vtune));
    int status = bench.read_register(reg_status);
    check((status & 1) && ((status >> 4) & 7) == state_locked, format("status reads 0x%02x in lock", status));
    int read_trim = bench.read_register(reg_trim_count_low) | (bench.read_register(reg_trim_count_high) << 8);
    int read_band = bench.read_register(reg_band_count_low) | (bench.read_register(reg_band_count_high) << 8);
    check(std::abs(read_trim - trim_count) <= 1, format("trim count reads %.0f against %.0f", read_trim, trim_count));
    check(std::abs(read_band - band_count) <= 1, format("band count reads %.0f against %.0f", read_band, band_count));
}

void normal(const std::string &corner, double fref) {
    case_name = "lock " + corner + format(" %.1f MHz", fref / 1e6);
    Bench bench(corners.at(corner), fref);
    double lock_time = calibrate_and_lock(bench);
    check(lock_time > 0, "no lock within 20 us of enable");
    if (lock_time < 0) {
        std::printf("# %s: state %d, failure %d\n", case_name.c_str(), bench.state(),
                    bench.read_register(reg_failure));
        return;
    }
    int kept = bench.read_register(reg_band_count_low) | (bench.read_register(reg_band_count_high) << 8);
    std::printf("# %s: dac %d, band %d counting %d of 256, lock %.2f us after enable\n", case_name.c_str(),
                bench.dut->dac, bench.dut->band, kept, lock_time * 1e6);
    check_locked(bench, fref);
    check(bench.trims() == 1 && bench.bands() == 1,
          format("%.0f trims and %.0f band searches recorded, not one each", bench.trims(), bench.bands()));

    // holds lock
    bench.advance(5e-6);
    check(bench.dut->lock, "lock dropped within 5 us");
    check(std::fabs(bench.phase_error) < bench.curves.late_ps * 1e-12,
          format("phase error %.1f ps after 5 us", bench.phase_error * 1e12));
    check(!(bench.read_register(reg_status) & 4), "loss of lock recorded in a clean lock");
}

// counts reach past 255 at the top band and the lowest reference
void top_band() {
    case_name = "top band at 487.5 MHz";
    double fref = 487.5e6;
    Curves curves = corners.at("slow");
    double scale = divide_ratio * fref / curves.vco(15, curves.vcc / 2) * 1.002;
    for (auto &band : curves.vco_ghz)
        for (auto &point : band.second) point.second *= scale;
    Bench bench(curves, fref);
    double lock_time = calibrate_and_lock(bench);
    check(lock_time > 0, "no lock within 20 us of enable");
    check(bench.dut->band == 15, format("band %.0f chosen, not 15", bench.dut->band));
    int read_band = bench.read_register(reg_band_count_low) | (bench.read_register(reg_band_count_high) << 8);
    check(read_band >= 256 - band_tolerance && read_band <= 256 + band_tolerance,
          format("band count reads %.0f", read_band));
    std::printf("# %s: band %d, count %d\n", case_name.c_str(), bench.dut->band, read_band);
}

void trim_out_of_reach() {
    case_name = "fso never reaches 16 GHz";
    Bench bench(corners.at("tt"), 500e6);
    bench.fso_scale = 14.0 / (bench.curves.fso(63) / 1e9);
    bench.dut->en = 1;
    bench.advance_until([&] { return bool(bench.dut->cal_fail); }, 20e-6);
    check(bench.dut->cal_fail, "cal_fail not set");
    check(!bench.dut->lock, "lock set");
    check(bench.dut->hold, "loop not left open");
    check(bench.dut->dac == 63, format("trim ended at code %.0f, not 63", bench.dut->dac));
    check(bench.read_register(reg_failure) == fail_trim_range,
          format("failure code %.0f, not %.0f", bench.read_register(reg_failure), fail_trim_range));
    check(bench.state() == state_failed, "sequencer not parked in failed");
    bench.advance(5e-6);
    check(bench.dut->cal_fail && !bench.dut->lock, "failed state did not hold");
}

// every window of a stopped cnt_clk reads 0, so the search climbs to its top code and fails there
void stopped_counter(bool during_band) {
    case_name = during_band ? "cnt_clk stops in the band search" : "cnt_clk stopped from the start";
    Bench bench(corners.at("tt"), 500e6);
    bench.counter_running = during_band;
    bench.dut->en = 1;
    if (during_band) {
        bench.advance_until([&] { return bench.state() == state_band; }, 20e-6);
        bench.advance(1e-6);
        bench.counter_running = false;
    }
    bench.advance_until([&] { return bool(bench.dut->cal_fail); }, 20e-6);
    int expected = during_band ? fail_band_stopped : fail_trim_stopped;
    check(bench.dut->cal_fail, "cal_fail not set");
    check(bench.read_register(reg_failure) == expected,
          format("failure code %.0f, not %.0f", bench.read_register(reg_failure), expected));
    check(bench.dut->hold && !bench.dut->lock, "loop not left open");
    int code = during_band ? bench.dut->band : bench.dut->dac;
    int top = during_band ? 15 : 63;
    check(code == top, format("search ended at code %.0f, not %.0f", code, top));
}

// mismatch sample 7 at tt: fso is far below its nominal value at mid codes and codes 0, 3 and 4 stop
void sample7(const Curves &curves) {
    case_name = "mismatch sample 7 at tt, 500.0 MHz";
    Bench bench(curves, 500e6);
    double lock_time = calibrate_and_lock(bench);
    check(lock_time > 0, "no lock within 20 us of enable");
    check(bench.trims() == 1 && bench.bands() == 1, "a search was not recorded");
    if (lock_time > 0) check_locked(bench, 500e6);
    std::printf("# %s: dac %d, band %d, lock %.2f us after enable\n", case_name.c_str(), bench.dut->dac,
                bench.dut->band, lock_time * 1e6);
}

// the trim steps onto a stopped code, reads 0 there and carries on upwards
void stopped_step() {
    case_name = "code 8 stopped at fast, 487.5 MHz";
    Bench bench(corners.at("fast"), 487.5e6);
    bench.stopped_codes = {8};
    double lock_time = calibrate_and_lock(bench);
    check(lock_time > 0, "no lock within 20 us of enable");
    check(bench.reading("trim", 8, 64) == 0,
          format("the trim read %.0f at the stopped code 8, not 0", bench.reading("trim", 8, 64)));
    check(bench.trims() == 1 && bench.bands() == 1, "a search was not recorded");
    if (lock_time > 0) check_locked(bench, 487.5e6);
    std::printf("# %s: dac %d, band %d, lock %.2f us after enable\n", case_name.c_str(), bench.dut->dac,
                bench.dut->band, lock_time * 1e6);
}

// every code above 16 GHz except a stopped code 8, where the trim ends
void trim_ends_stopped() {
    case_name = "trim ending on stopped code 8";
    Bench bench(corners.at("fast"), 500e6);
    bench.fso_scale = 1.5;
    bench.stopped_codes = {8};
    bench.dut->en = 1;
    bench.advance_until([&] { return bool(bench.dut->cal_fail); }, 20e-6);
    check(bench.dut->cal_fail && !bench.dut->lock, "cal_fail not set");
    check(bench.dut->dac == 8, format("trim ended at code %.0f, not 8", bench.dut->dac));
    check(bench.read_register(reg_failure) == fail_trim_stopped,
          format("failure code %.0f, not %.0f", bench.read_register(reg_failure), fail_trim_stopped));
    check(bench.dut->hold, "loop not left open");
}

void stopped_reference() {
    case_name = "reference stops";
    Bench bench(corners.at("tt"), 500e6);
    check(calibrate_and_lock(bench) > 0, "no lock before the reference stops");
    bench.stop_reference();
    double clear = bench.advance_until([&] { return !bench.dut->lock; }, 2e-6);
    check(clear >= 0, "lock held 2 us after the reference stopped");
    bench.advance(3e-6);
    check(!bench.dut->lock, "lock returned without a reference");
    if (clear >= 0) std::printf("# %s: lock cleared %.2f us after the last edge\n", case_name.c_str(), clear * 1e6);

    bench.start_reference();
    bench.advance(1e-6);
    check(bench.read_register(reg_status) & 4, "loss of lock not recorded");
    double relock = bench.advance_until([&] { return bool(bench.dut->lock); }, 10e-6);
    check(relock >= 0, "no lock within 10 us of the reference returning");
}

void slipping_loop() {
    case_name = "slipping loop";
    Bench bench(corners.at("tt"), 500e6);
    check(calibrate_and_lock(bench) > 0, "no lock before the slip");
    bench.pump_scale = 0.001;
    bench.fref = 500e6 * 1.002;
    double lost = bench.advance_until([&] { return !bench.dut->lock; }, 3e-6);
    check(lost >= 0, "lock held through a slipping loop");
    check(!bench.dut->low && !bench.dut->high, "vtune left the window, so the slip was not seen by itself");
    check(bench.read_register(reg_status) & 4, "loss of lock not recorded");
    if (lost >= 0) std::printf("# %s: lock lost %.2f us after the slip began\n", case_name.c_str(), lost * 1e6);
}

void railed_vtune(bool auto_recal) {
    case_name = auto_recal ? "railed vtune with auto recalibration" : "railed vtune";
    Bench bench(corners.at("tt"), 500e6);
    if (auto_recal) bench.write_register(reg_control, 2);
    check(calibrate_and_lock(bench) > 0, "no lock before the reference moves");
    int first_band = bench.dut->band;
    bench.fref = 512.5e6;
    double lost = bench.advance_until([&] { return !bench.dut->lock; }, 5e-6);
    check(lost >= 0, "lock held with vtune railed");
    check(bench.read_register(reg_status) & 4, "loss of lock not recorded");
    if (!auto_recal) {
        double railed = bench.advance_until([&] { return bool(bench.dut->high); }, 5e-6);
        check(railed >= 0, format("vtwin high not set at vtune %.3f V", bench.vtune));
        bench.advance(20e-6);
        check(!bench.dut->lock, "lock returned with vtune railed");
        return;
    }
    double relock = bench.advance_until([&] { return bool(bench.dut->lock); }, 20e-6);
    check(relock >= 0, "no lock within 20 us of the loss");
    check(bench.dut->band > first_band, format("recalibration kept band %.0f", bench.dut->band));
    check(bench.read_register(reg_loss_events) >= 1, "loss events not counted");
    if (relock >= 0)
        std::printf("# %s: band %d to %d, relock %.2f us after the loss\n", case_name.c_str(), first_band,
                    bench.dut->band, relock * 1e6);
}

void dead_pump() {
    case_name = "dead pump";
    Bench bench(corners.at("tt"), 500e6);
    check(calibrate_and_lock(bench) > 0, "no lock before the pump fails");
    bench.pump_scale = 0;
    bench.leak_current = 2e-6;
    double lost = bench.advance_until([&] { return !bench.dut->lock; }, 10e-6);
    check(lost >= 0, "lock held with a dead pump");
    check(bench.read_register(reg_status) & 4, "loss of lock not recorded");
    if (lost >= 0) std::printf("# %s: lock lost %.2f us after the pump failed\n", case_name.c_str(), lost * 1e6);
}

void registers() {
    case_name = "registers";
    Bench bench(corners.at("tt"), 500e6);
    const int resets[][2] = {{reg_control, 0x00}, {reg_status, 0x00}, {reg_failure, 0x00},
                             {reg_preset_dac, 32}, {reg_preset_band, 8}, {reg_trim_windows, 0x76},
                             {reg_band_windows, 0x87}, {reg_dac, 32}, {reg_band, 8}, {reg_loss_events, 0},
                             {0x1f, 0x00}};
    for (const auto &reset : resets) {
        int value = bench.read_register(reset[0]);
        check(value == reset[1], format("register 0x%02x reads 0x%02x after reset, not 0x%02x", reset[0], value,
                                        reset[1]));
    }
    const int writes[][3] = {{reg_control, 0xff, 0x03}, {reg_control, 0x00, 0x00}, {reg_preset_dac, 0xff, 0x3f},
                             {reg_preset_dac, 0x15, 0x15}, {reg_preset_band, 0xff, 0x0f},
                             {reg_preset_band, 0x05, 0x05}, {reg_trim_windows, 0x5a, 0x5a},
                             {reg_band_windows, 0xa5, 0xa5}, {reg_status, 0xff, 0x00}, {reg_failure, 0xff, 0x00},
                             {reg_dac, 0x01, 0x15}, {reg_band, 0x01, 0x05}, {reg_loss_events, 0x7f, 0x00}};
    for (const auto &write : writes) {
        bench.write_register(write[0], write[1]);
        int value = bench.read_register(write[0]);
        check(value == write[2], format("register 0x%02x reads 0x%02x after 0x%02x", write[0], value, write[1]));
    }
}

// no register read changes between rising edges of clk, so STATUS takes the synchronised stop mark
void status_read() {
    case_name = "register reads with the reference stopped";
    Bench bench(corners.at("tt"), 500e6);
    check(calibrate_and_lock(bench) > 0, "no lock before the reference stops");
    bench.watch();
    check((bench.read_register(reg_status) & 1) && bench.dut->lock, "STATUS bit 0 and lock disagree in lock");

    bench.stop_reference();
    bench.advance(2e-6);
    check(!bench.dut->lock, "lock held 2 us after the reference stopped");

    // the stop mark reaches STATUS two edges of clk after the return
    bench.start_reference();
    int differing = 0;
    for (int edge = 0; edge < 400; edge++) {
        bench.next_clk_rising();
        if (bool(bench.read_register(reg_status) & 1) != bool(bench.dut->lock)) differing++;
    }
    check(differing <= 2, format("STATUS bit 0 and lock differ at %.0f edges of clk after the return", differing));
    check(bench.register_changes == 0,
          format("register reads changed %.0f times between rising edges of clk", bench.register_changes));
    check(bench.read_register(reg_status) & 4, "loss of lock not recorded");
    std::printf("# %s: %d reads changed between edges of clk, STATUS bit 0 and lock differed at %d edges\n",
                case_name.c_str(), bench.register_changes, differing);
}

// codes of an uncut calibration at tt and 500 MHz; one model at a time, since two models with
// public signals alive together crash Verilator's scope table on destruction
std::pair<int, int> calibrated_codes() {
    Bench reference(corners.at("tt"), 500e6);
    calibrate_and_lock(reference);
    return {reference.dut->dac, reference.dut->band};
}

// preset codes with manual override skip both calibrations
void manual_override() {
    case_name = "manual override";
    auto [dac, band] = calibrated_codes();

    Bench bench(corners.at("tt"), 500e6);
    bench.write_register(reg_preset_dac, dac);
    bench.write_register(reg_preset_band, band);
    bench.write_register(reg_control, 1);
    double lock_time = calibrate_and_lock(bench);
    check(lock_time > 0, "no lock from preset codes");
    check(bench.dut->dac == dac && bench.dut->band == band, "outputs are not the preset codes");
    check(bench.highest_state == state_locked && !bench.mute_fault && !bench.hold_fault, "a state was missed");
    // no search ran, so the kept counts are still zero
    int counts = bench.read_register(reg_trim_count_low) | bench.read_register(reg_band_count_low);
    check(counts == 0, "a calibration ran under manual override");
    if (lock_time >= 0)
        std::printf("# %s: lock %.2f us after enable at dac %d, band %d\n", case_name.c_str(), lock_time * 1e6,
                    dac, band);
}

// window exponents from the registers, held to the counter's range
void window_registers() {
    case_name = "window exponents";
    Bench bench(corners.at("tt"), 500e6);
    bench.write_register(reg_trim_windows, 0xf7);
    double lock_time = calibrate_and_lock(bench, 40e-6);
    check(lock_time > 0, "no lock with longer trim windows");
    int read_trim = bench.read_register(reg_trim_count_low) | (bench.read_register(reg_trim_count_high) << 8);
    check(std::abs(read_trim - 512) <= trim_tolerance, format("trim count %.0f in a window of 512", read_trim));
    if (lock_time >= 0) std::printf("# %s: trim count %d in the held window of 512\n", case_name.c_str(), read_trim);
}

// references across the range, so the search lands on many bands
void across_bank(const std::string &corner) {
    case_name = "bank sweep " + corner;
    const Curves &curves = corners.at(corner);
    double worst = 0;
    int lowest = 16, highest = -1;
    for (int step = 0; step <= 20; step++) {
        double fref = 487.5e6 + step * 1.25e6;
        Bench bench(curves, fref);
        double lock_time = calibrate_and_lock(bench);
        check(lock_time > 0, format("no lock within 20 us at %.2f MHz", fref / 1e6));
        if (lock_time < 0) continue;
        int band = bench.dut->band;
        double residual = curves.vco(band, bench.vmid) - divide_ratio * fref;
        check(std::fabs(residual) <= (band_tolerance + 1) * divide_ratio * fref / 256,
              format("band %.0f is %.0f MHz from the target at %.2f MHz", band, residual / 1e6, fref / 1e6));
        worst = std::max(worst, std::fabs(residual));
        lowest = std::min(lowest, band);
        highest = std::max(highest, band);
    }
    std::printf("# %s: bands %d to %d, worst residual at vmid %.0f MHz\n", case_name.c_str(), lowest, highest,
                worst / 1e6);
}

void enable_cycle() {
    case_name = "enable low and high again";
    Bench bench(corners.at("tt"), 500e6);
    check(calibrate_and_lock(bench) > 0, "no first lock");
    bench.dut->en = 0;
    bench.advance(200e-9);
    check(!bench.dut->lock && bench.dut->mute && bench.dut->hold, "enable low left the loop running");
    check(bench.state() == state_idle, "enable low did not return to idle");
    check(!(bench.read_register(reg_status) & 4), "enable low recorded a loss of lock");
    check(calibrate_and_lock(bench) > 0, "no lock after enable returned");
}

void recalibrate_register() {
    case_name = "recalibration by register";
    Bench bench(corners.at("tt"), 500e6);
    check(calibrate_and_lock(bench) > 0, "no first lock");
    bench.write_register(reg_control, 4);
    bench.advance(100e-9);
    check(!bench.dut->lock && bench.dut->mute && bench.dut->hold, "recalibration did not open the loop");
    check(bench.read_register(reg_control) == 0, "the recalibration bit did not clear itself");
    double relock = bench.advance_until([&] { return bool(bench.dut->lock); }, 20e-6);
    check(relock >= 0, "no lock within 20 us of the recalibration");
}

void clear_loss() {
    case_name = "loss of lock cleared";
    Bench bench(corners.at("tt"), 500e6);
    check(calibrate_and_lock(bench) > 0, "no first lock");
    bench.stop_reference();
    bench.advance(2e-6);
    bench.start_reference();
    bench.advance_until([&] { return bool(bench.dut->lock); }, 10e-6);
    check(bench.read_register(reg_status) & 4, "loss of lock not recorded");
    bench.write_register(reg_status, 4);
    check(!(bench.read_register(reg_status) & 4), "loss of lock not cleared by a write");
    check(bench.read_register(reg_loss_events) == 1,
          format("loss events read %.0f, not 1", bench.read_register(reg_loss_events)));
}

void wrong_presets() {
    case_name = "manual override at a wrong band";
    Bench bench(corners.at("tt"), 500e6);
    bench.write_register(reg_preset_band, 0);
    bench.write_register(reg_control, 1);
    bench.dut->en = 1;
    bench.advance_until([&] { return bool(bench.dut->cal_fail); }, 20e-6);
    check(bench.dut->cal_fail && !bench.dut->lock, "no failure from a band that cannot lock");
    check(bench.read_register(reg_failure) == fail_no_lock,
          format("failure code %.0f, not %.0f", bench.read_register(reg_failure), fail_no_lock));
    check(bench.dut->hold, "loop not left open");
}

// en drops in the band search's final window and returns before the window has run out
void enable_cut() {
    case_name = "enable cut during the band search";
    auto [dac, band] = calibrated_codes();

    Bench bench(corners.at("tt"), 500e6);
    bench.dut->en = 1;
    bench.advance_until([&] { return bench.state() == state_band; }, 10e-6);
    bench.advance(5.0e-6);
    bench.dut->en = 0;
    bench.advance(60e-9);
    check(bench.state() == state_idle, "enable low did not return to idle");
    double lock_time = calibrate_and_lock(bench);
    check(lock_time > 0, "no lock after the cut");
    if (lock_time > 0) check_locked(bench, 500e6);

    // the edges fall differently after the cut, so a count may differ by one
    check(std::abs(bench.dut->dac - dac) <= 1 && std::abs(bench.dut->band - band) <= 1,
          format("codes %.0f and %.0f after the cut, against %.0f and %.0f from an uncut start", bench.dut->dac,
                 bench.dut->band, dac, band));
}

// the trim reads a chain that fails above a speed as a slow divider, climbs and fails. the limit sits
// 100 MHz under DIV1's frequency at the trim's first trial (code 32, the top bit) at tt, so the first count
// already fails whatever the divider's curve; a fixed 17 GHz stopped failing once code 32 fell under it
void chain_too_slow() {
    case_name = "chain failing just under the trim's first trial";
    Bench bench(corners.at("tt"), 500e6);
    bench.chain_limit = bench.curves.fso(32) - 100e6;
    bench.dut->en = 1;
    bench.advance_until([&] { return bool(bench.dut->cal_fail); }, 20e-6);
    check(bench.dut->cal_fail && !bench.dut->lock, "cal_fail not set");
    check(bench.dut->dac == 63, format("trim ended at code %.0f, not 63", bench.dut->dac));
    check(bench.read_register(reg_failure) == fail_trim_range,
          format("failure code %.0f, not %.0f", bench.read_register(reg_failure), fail_trim_range));
}

}  // namespace

int main(int argc, char **argv) {
    Verilated::commandArgs(argc, argv);
    if (argc != 3) {
        std::printf("# usage: Vpll_ctrl TABLES SAMPLE7\n");
        return 1;
    }
    std::string folder = argv[1];
    for (const char *corner : {"tt", "slow", "fast"}) {
        Curves curves;
        if (!load_curves(folder + "/" + corner + ".txt", corner, curves)) {
            std::printf("# the tables of corner %s cannot be read\n", corner);
            return 1;
        }
        corners[corner] = curves;
    }
    Curves sample = corners.at("tt");
    if (!load_fso(argv[2], sample)) {
        std::printf("# the table of mismatch sample 7 cannot be read\n");
        return 1;
    }

    for (const char *corner : {"tt", "slow", "fast"})
        for (double fref : {487.5e6, 500e6, 512.5e6}) normal(corner, fref);
    for (const char *corner : {"tt", "slow", "fast"}) across_bank(corner);
    top_band();
    sample7(sample);
    stopped_step();
    trim_out_of_reach();
    chain_too_slow();
    trim_ends_stopped();
    stopped_counter(false);
    stopped_counter(true);
    stopped_reference();
    slipping_loop();
    railed_vtune(false);
    railed_vtune(true);
    dead_pump();
    registers();
    status_read();
    manual_override();
    window_registers();
    enable_cycle();
    enable_cut();
    recalibrate_register();
    clear_loss();
    wrong_presets();

    std::printf("searches = %d\n", searches_printed);
    std::printf("failures = %d\n", failures);
    return 0;
}

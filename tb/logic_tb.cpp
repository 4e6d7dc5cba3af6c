#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Vpll_ctrl.h"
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
enum Failure { fail_none, fail_trim_range, fail_trim_timeout, fail_band_range, fail_band_timeout, fail_no_lock };

const int trim_tolerance = 8;
const int band_tolerance = 4;

// pump, filter and divide ratio
const double pump_current = 260e-6;
const double filter_r = 9e3;
const double filter_c1 = 17.7e-12;
const double filter_c2 = 1.1e-12;
const double divide_ratio = 32.0;

int failures = 0;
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

    VerilatedContext context;
    std::unique_ptr<Vpll_ctrl> dut;

    // a chain driven above its limit divides by three too many
    double chain_frequency() const {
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

    void reference_edge() {
        double period = 1.0 / fref;
        next_ref += period;
        loop_cycle(period);

        // clk is the reference divided by four
        reference_count++;
        if (reference_count % 2 == 0) {
            dut->clk = !dut->clk;
            if (dut->clk) clk_rising_count++;
        }
        dut->eval();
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
    int expected = during_band ? fail_band_timeout : fail_trim_timeout;
    check(bench.dut->cal_fail, "cal_fail not set");
    check(bench.read_register(reg_failure) == expected,
          format("failure code %.0f, not %.0f", bench.read_register(reg_failure), expected));
    check(bench.dut->hold && !bench.dut->lock, "loop not left open");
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

// preset codes with manual override skip both calibrations
void manual_override() {
    case_name = "manual override";
    Bench reference(corners.at("tt"), 500e6);
    calibrate_and_lock(reference);
    int dac = reference.dut->dac;
    int band = reference.dut->band;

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
    Bench reference(corners.at("tt"), 500e6);
    calibrate_and_lock(reference);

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
    check(std::abs(bench.dut->dac - reference.dut->dac) <= 1 && std::abs(bench.dut->band - reference.dut->band) <= 1,
          format("codes %.0f and %.0f after the cut, against %.0f and %.0f from an uncut start", bench.dut->dac,
                 bench.dut->band, reference.dut->dac, reference.dut->band));
}

// the trim reads a chain that fails above a speed as a slow divider, climbs and fails
void chain_too_slow() {
    case_name = "chain failing above 17 GHz";
    Bench bench(corners.at("tt"), 500e6);
    bench.chain_limit = 17e9;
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
    std::string folder = argc > 1 ? argv[1] : "tb/tables";
    for (const char *corner : {"tt", "slow", "fast"}) {
        Curves curves;
        if (!load_curves(folder + "/" + corner + ".txt", corner, curves)) {
            std::printf("# the tables of corner %s cannot be read\n", corner);
            return 1;
        }
        corners[corner] = curves;
    }

    for (const char *corner : {"tt", "slow", "fast"})
        for (double fref : {487.5e6, 500e6, 512.5e6}) normal(corner, fref);
    for (const char *corner : {"tt", "slow", "fast"}) across_bank(corner);
    top_band();
    trim_out_of_reach();
    chain_too_slow();
    stopped_counter(false);
    stopped_counter(true);
    stopped_reference();
    slipping_loop();
    railed_vtune(false);
    railed_vtune(true);
    dead_pump();
    registers();
    manual_override();
    window_registers();
    enable_cycle();
    enable_cut();
    recalibrate_register();
    clear_loss();
    wrong_presets();

    std::printf("failures = %d\n", failures);
    return 0;
}

// Harness of the real-number model: clocks, power-up, scenarios and figures
#include "Vrx_model.h"
#include "rxm_margin.h"
#include "verilated.h"

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <ctime>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

enum Mode { RESET = 0, OFFSET_CAL = 1, CTLE_SEARCH = 2, DFE_ADAPT = 3, MISSION = 4, FROZEN = 5 };
enum Register { CONTROL = 0, STATUS = 1, START_TAPS = 4, START_CTLE = 5, TIMEOUT_RESET = 6,
                TIMEOUT_OFFSET = 7, TIMEOUT_CTLE = 8, TIMEOUT_DFE = 9, TIMEOUT_MISSION = 10,
                PRBS_ERRORS = 12, PRBS_WORDS = 13 };
enum Pattern { PRBS31 = 0, PRBS7 = 1, IDLE = 2, ZEROS = 3 };

const char *kCodeNames[9] = {"ctle1", "ctle2", "tap1", "tap2", "tap3", "dlev", "trim0", "trim1", "trime"};
const double kClk125 = 8e-9;
const int kTrainingLimit = 40000;  // clk125 cycles, 320 us
const double kSupplyDrop = 0.05;    // of the corner's vcc, vdd moving with it

// Exit 3 means the design failed the scenario, any other non-zero exit that the run cannot be made.
[[noreturn]] void fail(const std::string &message) {
    std::fflush(stdout);
    std::fprintf(stderr, "error: %s\n", message.c_str());
    std::exit(2);
}

[[noreturn]] void design_fail(const std::string &message) {
    std::fflush(stdout);
    std::fprintf(stderr, "failed: %s\n", message.c_str());
    std::exit(3);
}

std::string plusarg(const char *name, const char *fallback = nullptr) {
    std::string match = Verilated::commandArgsPlusMatch(name);
    std::string prefix = std::string("+") + name + "=";
    if (match.rfind(prefix, 0) == 0) return match.substr(prefix.size());
    if (fallback == nullptr) return "";
    return fallback;
}

long plusarg_int(const char *name, long fallback) {
    std::string text = plusarg(name);
    if (text.empty()) return fallback;
    char *end = nullptr;
    long value = std::strtol(text.c_str(), &end, 0);
    if (*end != '\0') fail(std::string("+") + name + " needs an integer");
    return value;
}

int signed_code(uint64_t code) {
    int magnitude = static_cast<int>(code & 63);
    return (code & 64) ? -magnitude : magnitude;
}

uint32_t code_bits(int value) {
    if (value < -63 || value > 63) fail("code out of range");
    return value < 0 ? (64u | static_cast<uint32_t>(-value)) : static_cast<uint32_t>(value);
}

struct Lane {
    Vrx_model *top;
    uint64_t words = 0;  // clk250 cycles since power-up
    uint64_t reset_release = 0;
    bool seen[6] = {false, false, false, false, false, false};
    double code_sum[9] = {0, 0, 0, 0, 0, 0, 0, 0, 0};
    long code_samples = 0;

    explicit Lane(Vrx_model *model) : top(model) {}

    // one clk250 cycle, clk125 rising with every other edge
    void word() {
        top->clk250 = 1;
        top->clk125 = (words % 2 == 0) ? 1 : 0;
        top->eval();
        top->clk250 = 0;
        top->eval();
        top->load_seed = 0;
        top->monitor_clear = 0;
        top->monitor_check = 0;
        top->flip = 0;
        words++;
        if (top->failed) design_fail("model assertion fired");
    }

    std::FILE *trace = nullptr;
    std::FILE *ramp_trace = nullptr;
    long traced = 0;

    void cycle() {
        word();
        word();
        seen[top->mode] = true;
        if (trace != nullptr && traced++ % 16 == 0) {
            std::fprintf(trace, "%.3f %d", time_us(), static_cast<int>(top->mode));
            for (int c = 0; c < 9; c++) std::fprintf(trace, " %d", code(c));
            std::fprintf(trace, "\n");
        }
    }

    void cycles(long count) {
        for (long i = 0; i < count; i++) cycle();
    }

    void write(int address, uint32_t value) {
        top->reg_addr = address;
        top->reg_wdata = value;
        top->reg_write = 1;
        cycle();
        top->reg_write = 0;
    }

    uint32_t read(int address) {
        top->reg_addr = address;
        cycle();
        cycle();
        return top->reg_rdata;
    }

    int code(int index) const {
        uint64_t all = top->codes;
        if (index == 0) return static_cast<int>((all >> 1) & 7);
        if (index == 1) return static_cast<int>((all >> 4) & 7);
        return signed_code((all >> (7 + 7 * (index - 2))) & 127);
    }

    double time_us() const { return (words - reset_release) * 4e-3; }

    void power_up(uint64_t seed) {
        uint64_t state = seed * 0x9e3779b97f4a7c15ull + 0x632be59bd9b4e019ull;
        auto draw = [&state]() {
            state ^= state >> 12;
            state ^= state << 25;
            state ^= state >> 27;
            return (state * 0x2545f4914f6cdd1dull) >> 33;
        };
        top->seed = seed;
        top->load_seed = 1;
        top->boundary = 2 * (draw() % 32);
        top->true_slot = 2 * (draw() % 32);
        top->rst_n = 0;
        top->pattern = PRBS31;
        cycles(4);
        top->rst_n = 1;
        reset_release = words;
    }

    int run_until_end(long limit) {
        for (long i = 0; i < limit; i++) {
            cycle();
            if (top->mode == MISSION || top->mode == FROZEN) return top->mode;
        }
        return top->mode;
    }
};

struct Eye {
    double inner_v, slope_rms, sigma_v, margin_v;
};

Eye eye_of(Vrx_model *top) {
    if (top->samples <= 0) fail("no samples in the eye window");
    for (int phase = 0; phase < 2; phase++)
        if (top->one_min[phase] > 1e8 || top->zero_max[phase] < -1e8) fail("eye window without both levels");
    Eye eye;
    eye.inner_v = rxm::lower_eye(top->one_min[0], top->zero_max[0], top->one_min[1], top->zero_max[1]);
    eye.slope_rms = std::sqrt(top->slope_square_sum / static_cast<double>(top->samples));
    rxm::Margin margin = rxm::margin_at_1e12(eye.inner_v, top->noise_rms, top->jitter_rms, eye.slope_rms,
                                             top->gain_now);
    eye.sigma_v = margin.sigma_v;
    eye.margin_v = margin.margin_v;
    return eye;
}

void print_codes(Lane &lane) {
    for (int i = 0; i < 9; i++) std::printf("code_%s = %d\n", kCodeNames[i], lane.code(i));
    if (lane.code_samples > 0)
        for (int i = 0; i < 9; i++)
            std::printf("mean_code_%s = %.2f\n", kCodeNames[i], lane.code_sum[i] / lane.code_samples);
}

void print_eye(Vrx_model *top, const Eye &eye) {
    std::printf("inner_eye_mv = %.2f\n", eye.inner_v * 1e3);
    std::printf("margin_mv = %.2f\n", eye.margin_v * 1e3);
    std::printf("noise_mv = %.3f\n", top->noise_rms * 1e3);
    std::printf("jitter_ps = %.3f\n", top->jitter_rms * 1e12);
    std::printf("slope_rms_v_per_ps = %.5f\n", eye.slope_rms * 1e-12);
    std::printf("sigma_mv = %.3f\n", eye.sigma_v * 1e3);
}

void print_state(Lane &lane) {
    uint32_t status = lane.read(STATUS);
    std::printf("mode = %u\n", status & 7);
    std::printf("status = %u\n", (status >> 3) & 15);
    std::printf("cal_fail = %u\n", (status >> 7) & 1);
    std::printf("error_slot = %u\n", (status >> 8) & 63);
    std::printf("true_slot = %u\n", static_cast<unsigned>(lane.top->true_slot));
    std::printf("reached_mission = %d\n", lane.seen[MISSION] ? 1 : 0);
    std::printf("main_cursor_code = %.2f\n", lane.top->main_cursor_code);
}

// The checker counts only while locked, and the window ends once 1e6 bits are counted.
bool prbs_window(Lane &lane, uint32_t &errors, uint32_t &bits) {
    for (int i = 0; i < 1000 && !lane.top->prbs_locked; i++) lane.cycle();
    if (!lane.top->prbs_locked) return false;
    // the clear reaches the counters two cycles after the write
    lane.write(CONTROL, 2 | 4);
    lane.top->reg_addr = PRBS_WORDS;
    lane.cycles(3);
    lane.top->monitor_clear = 1;
    const uint32_t needed = (1000000 + 127) / 128;
    for (int c = 0; c < 9; c++) lane.code_sum[c] = 0.0;
    lane.code_samples = 0;
    for (long i = 0; i < 20000; i++) {
        lane.cycle();
        for (int c = 0; c < 9; c++) lane.code_sum[c] += lane.code(c);
        lane.code_samples++;
        if (lane.top->reg_rdata >= needed) break;
    }
    bits = lane.read(PRBS_WORDS) * 128u;
    errors = lane.read(PRBS_ERRORS);
    return bits >= 1000000u;
}

void apply_settings(Lane &lane) {
    std::string taps = plusarg("start_taps");
    if (!taps.empty()) {
        int value[4];
        if (std::sscanf(taps.c_str(), "%d,%d,%d,%d", &value[0], &value[1], &value[2], &value[3]) != 4)
            fail("+start_taps needs tap1,tap2,tap3,dlev");
        lane.write(START_TAPS, code_bits(value[0]) | code_bits(value[1]) << 7 | code_bits(value[2]) << 14 |
                                   code_bits(value[3]) << 21);
    }
    const char *names[5] = {"timeout_reset", "timeout_offset", "timeout_ctle", "timeout_dfe", "timeout_mission"};
    for (int i = 0; i < 5; i++) {
        long value = plusarg_int(names[i], -1);
        if (value >= 0) lane.write(TIMEOUT_RESET + i, static_cast<uint32_t>(value));
    }
}

int train(Lane &lane, bool print) {
    lane.power_up(plusarg_int("seed", 1));
    apply_settings(lane);
    int mode = lane.run_until_end(kTrainingLimit);
    if (print) std::printf("training_mode_us = %.2f\n", lane.time_us());
    return mode;
}

int scenario_train(Lane &lane, bool ramp) {
    Vrx_model *top = lane.top;
    if (ramp) top->temp_c = -40.0;
    int mode = train(lane, true);
    if (mode != MISSION) {
        print_state(lane);
        print_codes(lane);
        design_fail("training ended outside MISSION");
    }
    uint32_t errors = 0, bits = 0;
    if (!prbs_window(lane, errors, bits)) design_fail("PRBS31 checker never locked or counted too few bits");
    top->monitor_check = 1;
    lane.word();
    Eye trained = eye_of(top);
    std::printf("training_us = %.2f\n", lane.time_us());
    std::printf("prbs31_errors = %u\n", errors);
    std::printf("prbs31_bits = %u\n", bits);
    print_codes(lane);
    print_state(lane);
    print_eye(top, trained);
    if (!ramp) return 0;

    // ramp: -40 C to 105 C and both supplies down 5% over 1.6e8 UI, in windows of 2^20 UI
    const double total_ui = 1.6e8;
    const long window_words = (1L << 20) / 64;
    const int windows = static_cast<int>(std::ceil(total_ui / (1L << 20)));
    double worst = 1e9;
    for (int w = 0; w < windows; w++) {
        double fraction = (w + 0.5) / windows;
        top->temp_c = -40.0 + 145.0 * fraction;
        top->vcc_delta = -kSupplyDrop * top->corner_supply * fraction;
        top->monitor_clear = 1;
        for (long i = 0; i < window_words / 2; i++) lane.cycle();
        top->monitor_check = 1;
        lane.cycle();
        if (top->mode != MISSION) design_fail("the lane left MISSION during the ramp");
        double margin = eye_of(top).margin_v;
        worst = std::min(worst, margin);
        if (lane.ramp_trace != nullptr)
            std::fprintf(lane.ramp_trace, "%.3f %.2f %.4f %.3f\n", lane.time_us(), top->temp_c,
                         top->vcc_delta, margin * 1e3);
    }
    std::printf("trained_margin_mv = %.2f\n", trained.margin_v * 1e3);
    std::printf("worst_margin_mv = %.2f\n", worst * 1e3);
    std::printf("tracking_margin_pct = %.2f\n", 100.0 * worst / trained.margin_v);
    return 0;
}

int scenario_eye(Lane &lane) {
    std::string path = plusarg("codes");
    if (path.empty()) fail("the eye scenario needs +codes=FILE");
    std::ifstream file(path);
    if (!file) fail("cannot open " + path);
    std::map<std::string, int> codes;
    std::string line;
    while (std::getline(file, line)) {
        if (line.empty() || line[0] == '#') continue;
        char name[64];
        int value;
        if (std::sscanf(line.c_str(), " code_%63[a-z0-9] = %d", name, &value) != 2) fail("bad line in " + path + ": " + line);
        codes[name] = value;
    }
    uint64_t forced = 0;
    for (int i = 0; i < 9; i++) {
        if (!codes.count(kCodeNames[i])) fail(std::string("missing code_") + kCodeNames[i] + " in " + path);
        int value = codes[kCodeNames[i]];
        if (i < 2) {
            if (value < 0 || value > 7) fail("CTLE code out of range");
            forced |= static_cast<uint64_t>(value) << (1 + 3 * i);
        } else {
            forced |= static_cast<uint64_t>(code_bits(value)) << (7 + 7 * (i - 2));
        }
    }
    // noiseless, as the transistor lane's eye
    lane.top->force_codes = 1;
    lane.top->forced = forced;
    lane.top->quiet = 1;
    lane.power_up(plusarg_int("seed", 1));
    lane.top->pattern = PRBS7;
    lane.cycles(16);
    lane.top->monitor_clear = 1;
    lane.cycles(65536 / 128);
    print_codes(lane);
    print_eye(lane.top, eye_of(lane.top));
    return 0;
}

// start request in one mode, FROZEN reached by a short DFE time-out
int scenario_start(Lane &lane) {
    long target = plusarg_int("start_mode", -1);
    if (target < RESET || target > FROZEN) fail("+start_mode must be 0 to 5");
    lane.power_up(plusarg_int("seed", 1));
    apply_settings(lane);
    if (target == FROZEN) lane.write(TIMEOUT_DFE, 100);
    bool reached = false;
    for (long i = 0; i < kTrainingLimit && !reached; i++) {
        lane.cycle();
        reached = lane.top->mode == target;
    }
    std::printf("reached_mode = %d\n", reached ? 1 : 0);
    if (!reached) {
        std::printf("mode_after_start = -1\n");
        std::printf("final_mode = %d\n", static_cast<int>(lane.top->mode));
        print_state(lane);
        return 0;
    }
    lane.cycles(3);
    if (target == FROZEN) lane.write(TIMEOUT_DFE, 5000);
    lane.write(CONTROL, 1 | 2);
    int after = -1;
    for (int i = 0; i < 3 && after != RESET; i++) {
        after = lane.top->mode;
        if (after != RESET) lane.cycle();
    }
    std::printf("mode_after_start = %d\n", static_cast<int>(lane.top->mode));
    for (int i = 0; i < 6; i++) lane.seen[i] = false;
    int mode = lane.run_until_end(kTrainingLimit);
    std::printf("final_mode = %d\n", mode);
    print_state(lane);
    print_codes(lane);
    return 0;
}

// time-outs from +timeout_*, and an idle transmitter in MISSION with +idle_in_mission=1
int scenario_timeout(Lane &lane) {
    lane.power_up(plusarg_int("seed", 1));
    apply_settings(lane);
    bool idle = plusarg_int("idle_in_mission", 0) != 0;
    for (long i = 0; i < kTrainingLimit + 20000; i++) {
        lane.cycle();
        if (lane.top->mode == MISSION && idle) lane.top->pattern = IDLE;
        if (lane.top->mode == FROZEN) break;
        if (lane.top->mode == MISSION && !idle) break;
    }
    print_state(lane);
    return 0;
}

int scenario_prbs(Lane &lane) {
    long planted = plusarg_int("planted", 10);
    if (train(lane, false) != MISSION) design_fail("training ended outside MISSION");
    for (int i = 0; i < 1000 && !lane.top->prbs_locked; i++) lane.cycle();
    if (!lane.top->prbs_locked) design_fail("checker never locked");
    lane.write(CONTROL, 2 | 4);
    lane.cycles(64);
    uint32_t before = lane.read(PRBS_ERRORS);
    for (long i = 0; i < planted; i++) {
        lane.top->flip = 1;
        lane.top->flip_bit = (7 * i + 3) % 64;
        lane.word();
        lane.cycles(8);
    }
    lane.cycles(64);
    uint32_t after = lane.read(PRBS_ERRORS);
    std::printf("errors_before = %u\n", before);
    std::printf("planted = %ld\n", planted);
    std::printf("counted = %u\n", after - before);
    std::printf("locked = %d\n", lane.top->prbs_locked ? 1 : 0);
    return 0;
}

// a long run of zeros in MISSION must leave dLev and the taps alone
int scenario_zeros(Lane &lane) {
    if (train(lane, false) != MISSION) design_fail("training ended outside MISSION");
    lane.cycles(256);

    // the codes are taken once the zeros have reached the loops
    lane.top->pattern = ZEROS;
    lane.cycles(16);
    int before[9];
    for (int i = 0; i < 9; i++) before[i] = lane.code(i);
    lane.cycles(plusarg_int("zero_cycles", 1000));
    for (int i = 0; i < 9; i++) std::printf("moved_%s = %d\n", kCodeNames[i], lane.code(i) - before[i]);
    print_state(lane);
    return 0;
}

// offset calibration alone: the kept trims against each slicer's true trip
int scenario_offset(Lane &lane) {
    lane.power_up(plusarg_int("seed", 1));
    apply_settings(lane);
    double trimmed_us = -1.0;
    for (long i = 0; i < kTrainingLimit; i++) {
        lane.cycle();
        if (trimmed_us < 0 && lane.top->mode == OFFSET_CAL && !lane.top->mute) trimmed_us = lane.time_us();
        if (lane.top->mode != RESET && lane.top->mode != OFFSET_CAL) break;
    }
    if (lane.top->mode == RESET || lane.top->mode == OFFSET_CAL) design_fail("offset calibration never ended");
    std::printf("offset_cal_us = %.3f\n", lane.time_us());
    if (trimmed_us >= 0) std::printf("trim_us = %.3f\n", trimmed_us);
    const char *slicers[3] = {"l1_0", "l1_1", "error"};
    for (int i = 0; i < 3; i++) std::printf("trip_code_%s = %.3f\n", slicers[i], lane.top->trip_code[i]);
    print_codes(lane);
    print_state(lane);
    return 0;
}

// codes against time for the plot: training, then 40 us of MISSION
int scenario_trace(Lane &lane) {
    if (lane.trace == nullptr) fail("the trace scenario needs +trace=FILE");
    lane.power_up(plusarg_int("seed", 1));
    apply_settings(lane);
    int mode = lane.run_until_end(kTrainingLimit);
    if (mode == MISSION) {
        if (plusarg_int("idle_in_mission", 0) != 0) lane.top->pattern = IDLE;
        lane.cycles(5000);
    }
    print_state(lane);
    return 0;
}

}  // namespace

int main(int argc, char **argv) {
    Verilated::commandArgs(argc, argv);
    std::string scenario = plusarg("scenario");
    if (plusarg("params").empty()) fail("+params=FILE is needed");
    Vrx_model *top = new Vrx_model;
    Lane lane(top);
    top->reg_write = 0;
    top->quiet = 0;
    top->rst_n = 0;
    top->vcc_delta = 0.0;
    top->eval();
    top->temp_c = top->corner_temp;
    std::string temp = plusarg("temp_c");
    if (!temp.empty()) {
        char *end = nullptr;
        top->temp_c = std::strtod(temp.c_str(), &end);
        if (*end != '\0' || top->temp_c < -40.0 || top->temp_c > 105.0) fail("+temp_c needs a temperature from -40 to 105");
    }

    std::string trace = plusarg("trace");
    if (!trace.empty()) {
        lane.trace = std::fopen(trace.c_str(), "w");
        if (lane.trace == nullptr) fail("cannot write " + trace);
        std::fprintf(lane.trace, "time_us mode ctle1 ctle2 tap1 tap2 tap3 dlev trim0 trim1 trime\n");
    }

    std::string ramp_trace = plusarg("ramp_trace");
    if (!ramp_trace.empty()) {
        lane.ramp_trace = std::fopen(ramp_trace.c_str(), "w");
        if (lane.ramp_trace == nullptr) fail("cannot write " + ramp_trace);
        std::fprintf(lane.ramp_trace, "time_us temp_c vcc_delta_v margin_mv\n");
    }

    std::clock_t started = std::clock();
    int result;
    if (scenario == "train") {
        result = scenario_train(lane, false);
    } else if (scenario == "ramp") {
        result = scenario_train(lane, true);
    } else if (scenario == "eye") {
        result = scenario_eye(lane);
    } else if (scenario == "start") {
        result = scenario_start(lane);
    } else if (scenario == "timeout") {
        result = scenario_timeout(lane);
    } else if (scenario == "prbs") {
        result = scenario_prbs(lane);
    } else if (scenario == "zeros") {
        result = scenario_zeros(lane);
    } else if (scenario == "offset") {
        result = scenario_offset(lane);
    } else if (scenario == "trace") {
        result = scenario_trace(lane);
    } else {
        fail("unknown +scenario=" + scenario);
    }
    double seconds = static_cast<double>(std::clock() - started) / CLOCKS_PER_SEC;
    double ui = static_cast<double>(lane.words) * 64.0;
    std::printf("ui_simulated = %.0f\n", ui);
    std::printf("ui_per_s = %.0f\n", seconds > 0 ? ui / seconds : 0.0);
    if (lane.trace != nullptr) std::fclose(lane.trace);
    if (lane.ramp_trace != nullptr) std::fclose(lane.ramp_trace);
    top->final();
    delete top;
    return result;
}

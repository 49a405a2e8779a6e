// ==============================================================================
// harness.cpp  lane model commands: train, lock sweep, error rate
// ==============================================================================
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <map>
#include <string>
#include <vector>

#include "harness.h"
#include "lane.h"
#include "params.h"

// ------------------------------------------------------------------------------
// Output
// ------------------------------------------------------------------------------
void emit(const char *name, double value)
{
    std::printf("%s = %.6g\n", name, value);
    std::fflush(stdout);
}

[[noreturn]] void die(const char *message)
{
    std::fprintf(stderr, "hakro_model: %s\n", message);
    std::exit(2);
}

// ------------------------------------------------------------------------------
// Options
// ------------------------------------------------------------------------------
Options::Options(int argc, char **argv, int first, const std::map<std::string, std::string> &defaults)
    : values(defaults)
{
    for (int i = first; i < argc; i += 2) {
        if (std::strncmp(argv[i], "--", 2) != 0 || i + 1 >= argc)
            die((std::string("expected --option value, got ") + argv[i]).c_str());
        std::string name = argv[i] + 2;
        if (!values.count(name))
            die(("unknown option --" + name).c_str());
        values[name] = argv[i + 1];
    }
}

double Options::number(const std::string &name) const
{
    const std::string &text = values.at(name);
    char *end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        die(("--" + name + " needs a number, got '" + text + "'").c_str());
    return value;
}

const std::string &Options::text(const std::string &name) const
{
    return values.at(name);
}

// ------------------------------------------------------------------------------
// Ring table figures
// ------------------------------------------------------------------------------
double ring_target_hz(double ref_ppm)
{
    return 1.0 / (2.0 * params_value("ui_s", 0)) * (1.0 + ref_ppm * 1e-6);
}

double table_hz(int band, int fine, double temp_c)
{
    double scale = 1.0 + params_value("ring_tc_per_c", 0) * (temp_c - params_value("temp_c", 0));
    return params_ring_hz(band, fine) * scale;
}

// Band and fine code nearest to hz, preferring the band whose code lies
// nearest the middle of the fine range.
Code nearest_code(double hz, double temp_c)
{
    Code best = {-1, -1, 0.0};
    int best_distance = 1 << 30;
    for (int band = 0; band < PARAMS_BANDS; band++) {
        if (hz < table_hz(band, 0, temp_c) || hz > table_hz(band, PARAMS_FINES - 1, temp_c))
            continue;
        int fine = 0;
        while (fine + 1 < PARAMS_FINES && table_hz(band, fine + 1, temp_c) <= hz)
            fine++;
        int distance = std::abs(fine - PARAMS_FINES / 2);
        if (distance < best_distance) {
            best_distance = distance;
            best.band = band;
            best.fine = fine;
            best.step_hz = table_hz(band, fine + 1, temp_c) - table_hz(band, fine, temp_c);
        }
    }
    return best;
}

// ------------------------------------------------------------------------------
// One training run
// ------------------------------------------------------------------------------
RunResult train_lane(Lane &lane, const struct train_settings &settings, double limit_s, double temp_c,
                     double ref_ppm)
{
    RunResult result;
    struct host port = lane.host();
    lane.reset();
    lane.arm_watch();
    double start_s = lane.now();
    result.locked = train_run(&port, &settings, limit_s, &result.lock_time_s, &result.status);
    if (lane.handover_seen()) {
        Code target = nearest_code(ring_target_hz(ref_ppm), temp_c);
        double step_hz = target.step_hz > 0.0 ? target.step_hz : 1.0;
        result.handover = true;
        result.handover_band = lane.handover_band();
        result.handover_fine = lane.handover_fine();
        result.handover_error_steps =
            (table_hz(result.handover_band, result.handover_fine, temp_c) - ring_target_hz(ref_ppm)) / step_hz;
        result.handover_s = lane.handover_time() - start_s;
    }
    return result;
}

static int fine_step_ppm(double *step_ppm)
{
    Code code = nearest_code(ring_target_hz(0.0), params_value("temp_c", 0));
    if (code.band < 0)
        return -1;
    *step_ppm = code.step_hz / ring_target_hz(0.0) * 1e6;
    return 0;
}

struct train_settings default_settings()
{
    double step_ppm;
    if (fine_step_ppm(&step_ppm) != 0)
        die("no band of the ring table reaches 8 times the reference");
    struct train_settings settings;
    train_defaults(&settings, step_ppm);
    return settings;
}

// Register settings a command line may override, each under its field name
const std::map<std::string, std::string> &setting_options()
{
    static const std::map<std::string, std::string> names = {
        {"kp-acq", ""}, {"kp-track", ""}, {"threshold-acq", ""}, {"threshold-track", ""},
        {"acq-length", ""}, {"tolerance", ""}};
    return names;
}

std::map<std::string, std::string> with_settings(std::map<std::string, std::string> defaults)
{
    for (const auto &item : setting_options())
        defaults.insert(item);
    return defaults;
}

void apply_settings(const Options &options, struct train_settings &settings)
{
    struct Field {
        const char *name;
        unsigned   *value;
    };
    const Field fields[] = {
        {"kp-acq", &settings.kp_acq},          {"kp-track", &settings.kp_track},
        {"threshold-acq", &settings.threshold_acq}, {"threshold-track", &settings.threshold_track},
        {"acq-length", &settings.acq_length},  {"tolerance", &settings.tolerance}};
    for (const Field &field : fields)
        if (!options.text(field.name).empty())
            *field.value = (unsigned)options.number(field.name);
}

void emit_faults()
{
    emit("model_faults", (double)recording().faults.size());
}

// ------------------------------------------------------------------------------
// Commands
// ------------------------------------------------------------------------------
static int command_train(int argc, char **argv)
{
    Options options(argc, argv, 3, with_settings({{"ppm", "300"}, {"ref-ppm", "0"}, {"band", "0"}, {"seed", "1"},
                                                  {"prbs", "7"}, {"temp", ""}, {"limit-us", "200"},
                                                  {"trace", ""}, {"hold-us", "5"}}));
    LaneSettings lane_settings;
    lane_settings.data_ppm = options.number("ppm");
    lane_settings.ref_ppm = options.number("ref-ppm");
    lane_settings.seed = (uint64_t)options.number("seed");
    lane_settings.prbs31 = options.number("prbs") == 31;
    lane_settings.temp_c = options.text("temp").empty() ? params_value("temp_c", 0) : options.number("temp");

    struct train_settings settings = default_settings();
    settings.start_band = (unsigned)options.number("band");
    settings.prbs31 = lane_settings.prbs31;
    apply_settings(options, settings);

    std::FILE *trace = nullptr;
    if (!options.text("trace").empty()) {
        trace = std::fopen(options.text("trace").c_str(), "w");
        if (!trace)
            die(("cannot write " + options.text("trace")).c_str());
    }

    recording().faults.clear();
    Lane lane(lane_settings);
    if (trace)
        lane.trace_to(trace, 20e-9);
    RunResult result = train_lane(lane, settings, options.number("limit-us") * 1e-6, lane_settings.temp_c,
                                  lane_settings.ref_ppm);
    unsigned drops_before = lane.lock_drops();
    struct train_status after;
    struct host port = lane.host();
    if (result.locked)
        lane.run(options.number("hold-us") * 1e-6);
    train_read(&port, &after);

    // A run that never locks counts as its whole limit, also when the
    // time-out flag ended it sooner.
    emit("lock", result.locked);
    emit("lock_time_us", result.locked ? result.lock_time_s * 1e6 : options.number("limit-us"));
    emit("timeout", result.status.timeout);
    emit("timeout_step", result.status.timeout_step);
    emit("band", result.status.band);
    emit("fine", result.status.fine);
    emit("searches", result.status.searches);
    emit("handover_us", result.handover ? result.handover_s * 1e6 : NAN);
    emit("handover_error_steps", result.handover ? result.handover_error_steps : NAN);
    emit("lock_held", after.lock && lane.lock_drops() == drops_before);
    emit("prbs_errors_after_lock", result.locked ? after.errors - result.status.errors : NAN);
    emit("model_decision_errors", (double)recording().wrong);
    emit("sim_us", lane.now() * 1e6);
    emit_faults();
    if (trace)
        std::fclose(trace);
    return recording().faults.empty() ? 0 : 1;
}

static int command_lock_sweep(int argc, char **argv)
{
    Options options(argc, argv, 3, with_settings({{"ppm", "300"}, {"seed", "1"}, {"limit-us", "200"},
                                                  {"hold-us", "2"}, {"runs", ""}}));
    double ppm = options.number("ppm");
    double temp_c = params_value("temp_c", 0);
    struct train_settings settings = default_settings();
    apply_settings(options, settings);

    // The reference sits half a fine step between two codes of the band
    // nearest the middle of its fine range, the hardest case for the search.
    Code code = nearest_code(ring_target_hz(0.0), temp_c);
    double middle_hz = table_hz(code.band, code.fine, temp_c) + 0.5 * code.step_hz;
    double ref_ppm = (middle_hz / ring_target_hz(0.0) - 1.0) * 1e6;

    std::FILE *runs = nullptr;
    if (!options.text("runs").empty()) {
        runs = std::fopen(options.text("runs").c_str(), "w");
        if (!runs)
            die(("cannot write " + options.text("runs")).c_str());
        std::fprintf(runs, "# band data_ppm locked lock_time_us handover_error_steps band_final fine_final\n");
    }

    double worst_us = 0.0;
    double worst_handover = 0.0;
    int unlocked = 0;
    int dropped = 0;
    int count = 0;
    double simulated_s = 0.0;
    recording().faults.clear();
    for (int sign = 1; sign >= -1; sign -= 2) {
        for (int band = 0; band < PARAMS_BANDS; band++) {
            LaneSettings lane_settings;
            lane_settings.ref_ppm = ref_ppm;
            lane_settings.data_ppm = ref_ppm + sign * ppm;
            lane_settings.temp_c = temp_c;
            lane_settings.seed = (uint64_t)options.number("seed") + count;
            settings.start_band = band;

            Lane lane(lane_settings);
            RunResult result = train_lane(lane, settings, options.number("limit-us") * 1e-6, temp_c, ref_ppm);
            unsigned drops = lane.lock_drops();
            if (result.locked) {
                lane.run(options.number("hold-us") * 1e-6);
                if (lane.lock_drops() != drops || !lane.top_lock())
                    dropped++;
            } else {
                unlocked++;
            }
            double time_us = result.locked ? result.lock_time_s * 1e6 : options.number("limit-us");
            if (time_us > worst_us)
                worst_us = time_us;
            if (result.handover && std::fabs(result.handover_error_steps) > worst_handover)
                worst_handover = std::fabs(result.handover_error_steps);
            if (!result.handover)
                worst_handover = INFINITY;
            if (runs)
                std::fprintf(runs, "%d %.1f %d %.3f %.3f %u %u\n", band, lane_settings.data_ppm, result.locked,
                             time_us, result.handover_error_steps, result.status.band, result.status.fine);
            simulated_s += lane.now();
            count++;
        }
    }
    if (runs)
        std::fclose(runs);

    emit("lock_time_us", worst_us);
    emit("unlocked_runs", unlocked);
    emit("lock_lost_runs", dropped);
    emit("runs", count);
    emit("ref_ppm", ref_ppm);
    emit("handover_error_steps", worst_handover);
    emit("sweep_sim_us", simulated_s * 1e6);
    emit_faults();
    return recording().faults.empty() ? 0 : 1;
}

// ------------------------------------------------------------------------------
// Noise
// ------------------------------------------------------------------------------
// Sets every simulated noise of the folder to zero: the ring's period jitter,
// the samplers' decision noise and the front end's noise.
void silence_noise()
{
    if (params_set("ring_jitter_s", 0, 0.0) || params_set("sampler_noise_v", 0, 0.0)
        || params_set("front_noise_v", 0, 0.0))
        die("cannot set the folder's noise to zero");
}

// ------------------------------------------------------------------------------
// Transistor lane replica
// ------------------------------------------------------------------------------
// The lane's loop on the lane's held codes and timeline, with the lane's PRBS7
// and aggressors aligned at 0 ppm. ngspice adds no noise in a transient run
// and the lane's samplers hold no mismatch, so noise and offsets are set to
// zero. Every ck0 rise goes to the edges file.
static int command_lane(int argc, char **argv)
{
    Options options(argc, argv, 3, {{"band", ""}, {"fine", ""}, {"enable-ns", "1"}, {"reset-ns", "24"},
                                    {"data-ns", "2"}, {"acq-cycles", "25"}, {"switch-cycle", "0"},
                                    {"kp-acq", "3"}, {"kp-track", "1"}, {"threshold-acq", "8"},
                                    {"threshold-track", "32"}, {"stop-ns", ""}, {"edges", ""}, {"seed", "1"}});
    for (const char *name : {"band", "fine", "stop-ns", "edges"})
        if (options.text(name).empty())
            die((std::string("lane needs --") + name).c_str());
    double enable_s = options.number("enable-ns") * 1e-9;
    double reset_s = options.number("reset-ns") * 1e-9;
    double stop_s = options.number("stop-ns") * 1e-9;
    if (!(0.0 <= enable_s && enable_s <= reset_s && reset_s < stop_s))
        die("lane needs 0 <= enable <= reset < stop");

    LaneLoop loop;
    struct Field {
        const char *name;
        unsigned   *value;
        unsigned    most;
    };
    const Field fields[] = {
        {"band", &loop.band, 31},           {"fine", &loop.fine, 127},
        {"acq-cycles", &loop.acq_length, 4095}, {"switch-cycle", &loop.switch_cycle, 4095},
        {"kp-acq", &loop.kp_acq, 3},        {"kp-track", &loop.kp_track, 3},
        {"threshold-acq", &loop.threshold_acq, 255}, {"threshold-track", &loop.threshold_track, 255}};
    for (const Field &field : fields) {
        double value = options.number(field.name);
        if (value < 0 || value > field.most || value != std::floor(value))
            die((std::string("--") + field.name + " must be a whole number from 0 to "
                 + std::to_string(field.most)).c_str());
        *field.value = (unsigned)value;
    }

    silence_noise();
    for (int index = 0; index < 4; index++)
        if (params_set("sampler_offset_v", index, 0.0))
            die("cannot set the sampler offsets to zero");

    LaneSettings settings;
    settings.temp_c = params_value("temp_c", 0);
    settings.seed = (uint64_t)options.number("seed");
    settings.data_start_s = options.number("data-ns") * 1e-9;
    settings.lane_patterns = true;

    recording().faults.clear();
    std::vector<double> rises;
    Lane lane(settings);
    lane.lane_loop(loop);
    lane.keep_ck0_rises(&rises);
    lane.run(enable_s);
    lane.lane_enable(true);
    lane.run(reset_s - enable_s);
    lane.lane_release(true);

    // the first ck156 rise in tracking, to 1 ns; a rest under half a tick
    // rounds to no step, so it ends the run
    double tracking_s = NAN;
    while (stop_s - lane.now() >= 0.5 * lane.tick()) {
        lane.run(std::fmin(1e-9, stop_s - lane.now()));
        if (std::isnan(tracking_s) && lane.lane_tracking())
            tracking_s = lane.now();
    }

    std::FILE *file = std::fopen(options.text("edges").c_str(), "w");
    if (!file)
        die(("cannot write " + options.text("edges")).c_str());
    std::fprintf(file, "# ck0 rise at the 0 degree sampler's clock pin, s: lane replica, band %u fine %u\n",
                 loop.band, loop.fine);
    for (double rise : rises)
        std::fprintf(file, "%.15e\n", rise);
    std::fclose(file);

    emit("ck0_rises", (double)rises.size());
    emit("tracking_ns", tracking_s * 1e9);
    emit("fine_end", (double)lane.fine_code());
    emit("sim_us", lane.now() * 1e6);
    emit_faults();
    return recording().faults.empty() ? 0 : 1;
}

// ------------------------------------------------------------------------------
// Main
// ------------------------------------------------------------------------------
static void usage()
{
    std::fprintf(stderr,
                 "usage: hakro_model PARAMS COMMAND [--option value ...]\n"
                 "  train       --ppm --ref-ppm --band --seed --prbs 7|31 --temp --limit-us --hold-us --trace FILE\n"
                 "  lock-sweep  --ppm --seed --limit-us --hold-us --runs FILE\n"
                 "  error-rate  --ppm --seed --phases --settle-us --record-us --wander-us --bathtub FILE\n"
                 "  bench       --seed --cases FILE\n"
                 "  lane        --band --fine --enable-ns --reset-ns --data-ns --acq-cycles --switch-cycle --kp-acq\n"
                 "              --kp-track --threshold-acq --threshold-track --stop-ns --edges FILE --seed\n");
}

int main(int argc, char **argv)
{
    if (argc < 3) {
        usage();
        return 2;
    }
    char error[1024];
    if (params_load(argv[1], error, sizeof error) != 0) {
        std::fprintf(stderr, "hakro_model: %s\n", error);
        return 2;
    }

    std::string command = argv[2];
    if (command == "train")
        return command_train(argc, argv);
    if (command == "lock-sweep")
        return command_lock_sweep(argc, argv);
    if (command == "error-rate")
        return command_error_rate(argc, argv);
    if (command == "bench")
        return command_bench(argc, argv);
    if (command == "lane")
        return command_lane(argc, argv);
    usage();
    return 2;
}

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
// Main
// ------------------------------------------------------------------------------
static void usage()
{
    std::fprintf(stderr,
                 "usage: hakro_model PARAMS COMMAND [--option value ...]\n"
                 "  train       --ppm --ref-ppm --band --seed --prbs 7|31 --temp --limit-us --hold-us --trace FILE\n"
                 "  lock-sweep  --ppm --seed --limit-us --hold-us --runs FILE\n"
                 "  error-rate  --ppm --seed --phases --settle-us --record-us --wander-us --bathtub FILE\n"
                 "  bench       --seed --cases FILE\n");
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
    usage();
    return 2;
}

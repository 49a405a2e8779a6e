// ==============================================================================
// error_rate.cpp  error-rate estimate, wander, margin and eyes
// ==============================================================================
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "estimate.h"
#include "harness.h"
#include "lane.h"
#include "params.h"

// ------------------------------------------------------------------------------
// Eye heights of the latest scan
// ------------------------------------------------------------------------------
static double node_height(int node)
{
    Recording &record = recording();
    const double *values = record.eye.data() + (long)node * record.eye_count * 128;
    return eye_height(values, record.eye_bits.data(), record.eye_count, 64, nullptr);
}

static void emit_eyes(Lane &lane, double aggressor_ui, const char *suffix)
{
    static const char *NODES[3] = {"pad", "amp", "smp"};
    lane.eye_scan(aggressor_ui);
    for (int node = 0; node < 3; node++) {
        std::string name = std::string("eye_") + NODES[node] + "_mv" + suffix;
        emit(name.c_str(), node_height(node) * 1e3);
    }
}

// ------------------------------------------------------------------------------
// Command
// ------------------------------------------------------------------------------
// Trains on PRBS31 at the given offset, measures the phase wander without
// jitter, then adds 0.3 UIpp at 1 MHz and records every data decision's
// margins at each aggressor phase. The worst phase gives the estimate.
int command_error_rate(int argc, char **argv)
{
    Options options(argc, argv, 3, with_settings({{"ppm", "300"}, {"seed", "1"}, {"phases", "8"},
                                                  {"settle-us", "2"}, {"record-us", "8"}, {"wander-us", "10"},
                                                  {"sj-uipp", "0.3"}, {"sj-hz", "1e6"}, {"limit-us", "200"},
                                                  {"bathtub", ""}, {"phases-file", ""}}));
    double ui_s = params_value("ui_s", 0);
    double rj_ui = params_value("rj_rms_s", 0) / ui_s;
    int phases = (int)options.number("phases");
    if (phases < 1 || phases > 64)
        die("--phases must be 1 to 64");

    LaneSettings lane_settings;
    lane_settings.data_ppm = options.number("ppm");
    lane_settings.seed = (uint64_t)options.number("seed");
    lane_settings.prbs31 = true;
    lane_settings.temp_c = params_value("temp_c", 0);
    struct train_settings settings = default_settings();
    settings.prbs31 = 1;
    apply_settings(options, settings);

    recording().faults.clear();
    recording().clear_decisions();
    Lane lane(lane_settings);
    RunResult result = train_lane(lane, settings, options.number("limit-us") * 1e-6, lane_settings.temp_c, 0.0);
    emit("lock", result.locked);
    if (!result.locked) {
        std::fprintf(stderr, "hakro_model: the lane did not lock, so no error rate can be estimated\n");
        emit_faults();
        return 1;
    }
    unsigned drops = lane.lock_drops();

    // wander without jitter
    lane.run(options.number("settle-us") * 1e-6);
    recording().clear_decisions();
    lane.set_record(true, false);
    lane.run(options.number("wander-us") * 1e-6);
    lane.set_record(false, false);
    double wander = span(recording().phase_ui.data(), (long)recording().phase_ui.size());
    if (!options.text("phases-file").empty()) {
        std::FILE *file = std::fopen(options.text("phases-file").c_str(), "w");
        if (!file)
            die(("cannot write " + options.text("phases-file")).c_str());
        std::fprintf(file, "# phase_ui of each data decision in tracking, no sinusoidal jitter\n");
        for (double phase : recording().phase_ui)
            std::fprintf(file, "%.5f\n", phase);
        std::fclose(file);
    }
    emit("wander_uipp", wander);
    emit("wander_bits", (double)recording().phase_ui.size());

    // aggressor phases under sinusoidal jitter
    lane.set_jitter(options.number("sj-uipp"), options.number("sj-hz"));
    std::vector<double> log10_ber(phases);
    std::vector<struct estimate> estimates(phases);
    double wander_jitter = 0.0;
    double least_margin_v = 1e9;
    long wrong = 0;
    long bits = 0;
    long bad = 0;
    double sigma_v = 0.0;
    double sigma_wander_v = 0.0;
    for (int i = 0; i < phases; i++) {
        double aggressor_ui = (double)i / phases;
        lane.set_aggressors(aggressor_ui);
        lane.run(options.number("settle-us") * 1e-6);
        recording().clear_decisions();
        lane.set_record(true, true);
        lane.run(options.number("record-us") * 1e-6);
        lane.set_record(false, false);

        Recording &record = recording();
        estimates[i] = record.estimate;
        log10_ber[i] = estimate_log10_ber(&record.estimate, rj_ui);
        double phase_span = span(record.phase_ui.data(), (long)record.phase_ui.size());
        if (!(phase_span <= wander_jitter))
            wander_jitter = phase_span;
        if (record.least_margin_v < least_margin_v)
            least_margin_v = record.least_margin_v;
        wrong += record.wrong;
        bits += record.estimate.bits;
        bad += record.bad_records;
        sigma_v = record.sigma_v;
        sigma_wander_v = record.sigma_wander_v;
    }
    int worst = worst_index(log10_ber.data(), phases, 1);
    if (worst < 0 || bad)
        die("an aggressor phase gave no usable estimate");

    double worst_log10 = log10_ber[worst];
    emit("ber", worst_log10 < -300.0 ? 1e-300 : std::pow(10.0, worst_log10));
    emit("log10_ber", worst_log10);
    emit("ber_bits", (double)estimates[worst].bits);
    emit("ber_bits_all_phases", (double)bits);
    emit("worst_aggressor_ui", (double)worst / phases);
    emit("wander_sj_uipp", wander_jitter);
    emit("margin_pad_mv", least_margin_v * 1e3);
    emit("noise_pad_uv", sigma_v * 1e6);
    emit("wander_sigma_pad_uv", sigma_wander_v * 1e6);
    emit("rj_ui", rj_ui);
    emit("model_decision_errors", (double)wrong);

    // bathtub at the worst phase
    if (!options.text("bathtub").empty()) {
        std::vector<double> curve(ESTIMATE_POINTS);
        if (estimate_bathtub(&estimates[worst], rj_ui, curve.data(), ESTIMATE_POINTS) != 0)
            die("no bathtub from the worst phase");
        std::FILE *file = std::fopen(options.text("bathtub").c_str(), "w");
        if (!file)
            die(("cannot write " + options.text("bathtub")).c_str());
        std::fprintf(file, "# offset_ui log10_ber  (%ld bits, aggressors at %.4f UI, rj %.4f UI rms)\n",
                     estimates[worst].bits, (double)worst / phases, rj_ui);
        for (int point = 0; point < ESTIMATE_POINTS; point++)
            std::fprintf(file, "%.6f %.4f\n", estimate_offset_ui(point), curve[point]);
        std::fclose(file);
    }

    // checker and lock over the whole run
    struct train_status status;
    struct host port = lane.host();
    train_read(&port, &status);
    emit("prbs_errors", status.errors);
    emit("lock_held", status.lock && lane.lock_drops() == drops);

    // eyes on the lane's patterns
    emit_eyes(lane, 0.0, "");
    emit_eyes(lane, (double)worst / phases, "_worst");
    emit("eye_bits", recording().eye_count);
    emit("sim_us", lane.now() * 1e6);
    emit_faults();
    return recording().faults.empty() ? 0 : 1;
}

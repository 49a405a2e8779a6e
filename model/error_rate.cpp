// ==============================================================================
// error_rate.cpp  error-rate estimate, wander, margin and eyes
// ==============================================================================
#include <cmath>
#include <cstdio>
#include <memory>
#include <string>
#include <vector>

#include "estimate.h"
#include "harness.h"
#include "lane.h"
#include "params.h"

namespace {

// ------------------------------------------------------------------------------
// One far-end offset
// ------------------------------------------------------------------------------
struct OffsetResult {
    double                       ppm = 0.0;
    double                       wander_uipp = NAN;
    long                         wander_bits = 0;
    double                       wander_noise_uipp = NAN;
    long                         wander_noise_bits = 0;
    double                       wander_sj_uipp = 0.0;
    double                       least_margin_v = 1e9;
    std::vector<double>          log10_ber;
    std::vector<struct estimate> estimates;
    int                          worst = -1;
    long                         bits = 0;
    long                         wrong = 0;
    double                       sigma_v = 0.0;
    double                       sigma_wander_v = 0.0;
    unsigned                     prbs_errors = 0;
    bool                         lock_held = false;
};

// Keeps the folder's noise at zero while it lives, and restores it after.
class NoiseOff {
public:
    NoiseOff()
    {
        for (int i = 0; i < COUNT; i++)
            kept[i] = params_value(NAMES[i], 0);
        silence_noise();
    }
    ~NoiseOff()
    {
        for (int i = 0; i < COUNT; i++)
            params_set(NAMES[i], 0, kept[i]);
    }

private:
    static constexpr int COUNT = 3;
    static constexpr const char *NAMES[COUNT] = {"ring_jitter_s", "sampler_noise_v", "front_noise_v"};
    double kept[COUNT];
};

bool train_tracking(Lane &lane, const Options &options, double ppm)
{
    struct train_settings settings = default_settings();
    settings.prbs31 = 0;
    apply_settings(options, settings);
    RunResult result = train_lane(lane, settings, options.number("limit-us") * 1e-6, params_value("temp_c", 0), 0.0);
    if (!result.locked) {
        std::fprintf(stderr, "hakro_model: no lock at %+g ppm, so no error rate can be estimated\n", ppm);
        return false;
    }

    // training on PRBS7, then random data
    lane.set_far_end(FarEnd::random);
    return true;
}

// Phase of every data decision over --wander-us after --settle-us
std::vector<double> tracking_phases(Lane &lane, const Options &options)
{
    lane.run(options.number("settle-us") * 1e-6);
    recording().clear_decisions();
    lane.set_record(true, false);
    lane.run(options.number("wander-us") * 1e-6);
    lane.set_record(false, false);
    return recording().phase_ui;
}

// The wander without sinusoidal jitter and without any noise, on its own
// trained lane.
void measure_quiet(Lane &lane, const Options &options, double ppm, OffsetResult &out)
{
    if (!train_tracking(lane, options, ppm))
        return;
    std::vector<double> phases = tracking_phases(lane, options);
    out.wander_uipp = span(phases.data(), (long)phases.size());
    out.wander_bits = (long)phases.size();
    if (!options.text("phases-file").empty() && ppm > 0) {
        std::FILE *file = std::fopen(options.text("phases-file").c_str(), "w");
        if (!file)
            die(("cannot write " + options.text("phases-file")).c_str());
        std::fprintf(file, "# phase_ui of each data decision in tracking at %+g ppm, no sinusoidal jitter, "
                     "no noise\n", ppm);
        for (double phase : phases)
            std::fprintf(file, "%.5f\n", phase);
        std::fclose(file);
    }
}

// Trains on PRBS7, tracks random data, measures the phase wander with the folder's noise and no
// sinusoidal jitter, then adds the sinusoidal jitter and records every data
// decision's margins at each aggressor phase.
void measure_offset(Lane &lane, const Options &options, double rj_ui, int phases, OffsetResult &out)
{
    if (!train_tracking(lane, options, out.ppm))
        return;
    unsigned drops = lane.lock_drops();
    struct host port = lane.host();
    struct train_status at_lock;
    train_read(&port, &at_lock);

    std::vector<double> noisy = tracking_phases(lane, options);
    out.wander_noise_uipp = span(noisy.data(), (long)noisy.size());
    out.wander_noise_bits = (long)noisy.size();

    // aggressor phases under sinusoidal jitter
    lane.set_jitter(options.number("sj-uipp"), options.number("sj-hz"));
    long bad = 0;
    for (int i = 0; i < phases; i++) {
        lane.set_aggressors((double)i / phases);
            lane.run(options.number("settle-us") * 1e-6);
            recording().clear_decisions();
        lane.set_record(true, true);
        lane.run(options.number("record-us") * 1e-6);
        lane.set_record(false, false);

        Recording &record = recording();
        out.estimates.push_back(record.estimate);
        out.log10_ber.push_back(estimate_log10_ber(&record.estimate, rj_ui));
        double phase_span = span(record.phase_ui.data(), (long)record.phase_ui.size());
        if (!(phase_span <= out.wander_sj_uipp))
            out.wander_sj_uipp = phase_span;
        if (record.least_margin_v < out.least_margin_v)
            out.least_margin_v = record.least_margin_v;
        out.wrong += record.wrong;
        out.bits += record.estimate.bits;
        bad += record.bad_records;
        out.sigma_v = record.sigma_v;
        out.sigma_wander_v = record.sigma_wander_v;
    }
    out.worst = worst_index(out.log10_ber.data(), phases, 1);
    if (bad)
        out.worst = -1;

    struct train_status status;
    train_read(&port, &status);
    out.prbs_errors = status.errors - at_lock.errors;
    out.lock_held = status.lock && lane.lock_drops() == drops;
}

// ------------------------------------------------------------------------------
// Eye heights of a scan
// ------------------------------------------------------------------------------
void emit_eyes(Lane &lane, double aggressor_ui, const char *suffix)
{
    static const char *NODES[3] = {"pad", "amp", "smp"};
    lane.eye_scan(aggressor_ui);
    Recording &record = recording();
    for (int node = 0; node < 3; node++) {
        const double *values = record.eye.data() + (long)node * record.eye_count * 128;
        double height = eye_height(values, record.eye_bits.data(), record.eye_count, 64, nullptr);
        std::string name = std::string("eye_") + NODES[node] + "_mv" + suffix;
        emit(name.c_str(), height * 1e3);
    }
}

}  // namespace

// ------------------------------------------------------------------------------
// Command
// ------------------------------------------------------------------------------
// Runs at +ppm and -ppm and prints the worse of the two for every figure.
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
    double ppm = std::fabs(options.number("ppm"));
    std::vector<double> offsets = {ppm};
    if (ppm > 0.0)
        offsets.push_back(-ppm);

    recording().faults.clear();
    std::vector<OffsetResult> results;
    std::unique_ptr<Lane> last;
    double simulated_s = 0.0;
    for (size_t i = 0; i < offsets.size(); i++) {
        LaneSettings lane_settings;
        lane_settings.data_ppm = offsets[i];
        lane_settings.seed = (uint64_t)options.number("seed") + i;
        lane_settings.prbs31 = false;
        lane_settings.temp_c = params_value("temp_c", 0);
        OffsetResult result;
        result.ppm = offsets[i];

        // The old model goes first, because a new one of the same name would
        // lose its scopes when the old one is deleted.
        {
            NoiseOff quiet;
            recording().clear_decisions();
            last.reset();
            last.reset(new Lane(lane_settings));
            measure_quiet(*last, options, offsets[i], result);
            simulated_s += last->now();
            last.reset();
        }
        recording().clear_decisions();
        last.reset(new Lane(lane_settings));
        measure_offset(*last, options, rj_ui, phases, result);
        simulated_s += last->now();
        results.push_back(result);
    }

    // worst offset and phase
    bool usable = true;
    std::vector<double> worst_of_offset;
    for (const OffsetResult &result : results) {
        usable &= result.worst >= 0 && std::isfinite(result.wander_uipp) && std::isfinite(result.wander_noise_uipp);
        worst_of_offset.push_back(result.worst >= 0 ? result.log10_ber[result.worst] : NAN);
    }
    emit("lock", usable);
    if (!usable) {
        emit_faults();
        std::fprintf(stderr, "hakro_model: an offset or aggressor phase gave no usable estimate\n");
        return 1;
    }
    int worst = worst_index(worst_of_offset.data(), (int)results.size(), 1);
    const OffsetResult &bad = results[worst];
    double log10_ber = worst_of_offset[worst];
    double worst_ui = (double)bad.worst / phases;

    double wander = 0.0;
    double wander_noise = 0.0;
    double wander_sj = 0.0;
    double margin_v = 1e9;
    long bits = 0;
    long wrong = 0;
    unsigned prbs_errors = 0;
    bool held = true;
    for (const OffsetResult &result : results) {
        wander = std::fmax(wander, result.wander_uipp);
        wander_noise = std::fmax(wander_noise, result.wander_noise_uipp);
        wander_sj = std::fmax(wander_sj, result.wander_sj_uipp);
        margin_v = std::fmin(margin_v, result.least_margin_v);
        bits += result.bits;
        wrong += result.wrong;
        prbs_errors += result.prbs_errors;
        held &= result.lock_held;
    }

    emit("ber", log10_ber < -300.0 ? 1e-300 : std::pow(10.0, log10_ber));
    emit("log10_ber", log10_ber);
    emit("ber_bits", (double)bad.estimates[bad.worst].bits);
    emit("ber_bits_all", (double)bits);
    emit("worst_ppm", bad.ppm);
    emit("worst_aggressor_ui", worst_ui);
    emit("wander_uipp", wander);
    emit("wander_bits", (double)results[0].wander_bits);
    emit("wander_noise_uipp", wander_noise);
    emit("wander_noise_bits", (double)results[0].wander_noise_bits);
    emit("wander_sj_uipp", wander_sj);
    emit("wander_sj_bits", (double)bits / phases / results.size());
    emit("margin_pad_mv", margin_v * 1e3);
    emit("margin_bits", (double)bits);
    emit("noise_pad_uv", bad.sigma_v * 1e6);
    emit("wander_sigma_pad_uv", bad.sigma_wander_v * 1e6);
    emit("rj_ui", rj_ui);
    emit("model_decision_errors", (double)wrong);
    emit("prbs_errors_after_lock", prbs_errors);
    emit("lock_held", held);

    // bathtub at the worst offset and phase
    if (!options.text("bathtub").empty()) {
        std::vector<double> curve(ESTIMATE_POINTS);
        const struct estimate &estimate = bad.estimates[bad.worst];
        if (estimate_bathtub(&estimate, rj_ui, curve.data(), ESTIMATE_POINTS) != 0)
            die("no bathtub from the worst phase");
        std::FILE *file = std::fopen(options.text("bathtub").c_str(), "w");
        if (!file)
            die(("cannot write " + options.text("bathtub")).c_str());
        std::fprintf(file,
                     "# offset_ui log10_ber: estimate from %ld bits at %+g ppm, aggressors at %.4f UI, "
                     "%.2f UIpp at %g Hz, rj %.4f UI rms\n",
                     estimate.bits, bad.ppm, worst_ui, options.number("sj-uipp"), options.number("sj-hz"), rj_ui);
        for (int point = 0; point < ESTIMATE_POINTS; point++)
            std::fprintf(file, "%.6f %.4f\n", estimate_offset_ui(point), curve[point]);
        std::fclose(file);
    }

    // eyes on the lane's patterns
    emit_eyes(*last, 0.0, "");
    emit_eyes(*last, worst_ui, "_worst");
    emit("eye_bits", recording().eye_count);
    emit("sim_us", simulated_s * 1e6);
    emit_faults();
    return recording().faults.empty() ? 0 : 1;
}

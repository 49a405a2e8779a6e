// ==============================================================================
// bench.cpp  self-checking logic bench closed around the lane model
// ==============================================================================
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "harness.h"
#include "lane.h"
#include "params.h"

namespace {

const double LOCK_LIMIT_S = 200e-6;
const double HOLD_S = 5e-6;
const double HANDOVER_STEPS = 2.0;       // search error the logic's design allows
const double COUNT_ERROR = 2.0;          // counts, both window ends

int failures = 0;
int cases = 0;
uint64_t next_seed = 1;
bool verbose = false;

// ------------------------------------------------------------------------------
// Case bookkeeping
// ------------------------------------------------------------------------------
void report(const std::string &name, bool passed, const std::string &reason)
{
    cases++;
    if (!recording().faults.empty()) {
        passed = false;
        std::fprintf(stderr, "bench: %s: model fault: %s\n", name.c_str(), recording().faults.front().c_str());
    }
    if (!passed) {
        failures++;
        std::fprintf(stderr, "bench: %s failed: %s\n", name.c_str(), reason.c_str());
    } else if (verbose) {
        std::fprintf(stderr, "bench: %s passed: %s\n", name.c_str(), reason.c_str());
    }
    emit(("case_" + name).c_str(), passed);
    recording().faults.clear();
}

std::string format(const char *pattern, double a = 0.0, double b = 0.0, double c = 0.0, double d = 0.0)
{
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b, c, d);
    return text;
}

double table_temp_c()
{
    return params_value("temp_c", 0);
}

double table_extreme(bool highest)
{
    double value = table_hz(0, 0, table_temp_c());
    for (int band = 0; band < PARAMS_BANDS; band++)
        for (int fine = 0; fine < PARAMS_FINES; fine++)
            value = highest ? std::max(value, table_hz(band, fine, table_temp_c()))
                            : std::min(value, table_hz(band, fine, table_temp_c()));
    return value;
}

double step_hz(int band, int fine)
{
    int low = std::min(fine, PARAMS_FINES - 2);
    return table_hz(band, low + 1, table_temp_c()) - table_hz(band, low, table_temp_c());
}

double ppm_of(double ring_hz)
{
    return (ring_hz / ring_target_hz(0.0) - 1.0) * 1e6;
}

LaneSettings lane_at(double ref_ppm, double data_ppm)
{
    LaneSettings settings;
    settings.ref_ppm = ref_ppm;
    settings.data_ppm = data_ppm;
    settings.temp_c = table_temp_c();
    settings.seed = next_seed++;
    return settings;
}

struct train_status read_status(Lane &lane)
{
    struct host port = lane.host();
    struct train_status status;
    train_read(&port, &status);
    return status;
}

// ------------------------------------------------------------------------------
// Locked lane
// ------------------------------------------------------------------------------
// Trains to lock, then holds for HOLD_S: lock must stay and the checker must
// count no error.
struct Outcome {
    bool      passed;
    std::string reason;
    RunResult result;
};

Outcome lock_and_hold(Lane &lane, const struct train_settings &settings, double ref_ppm, bool check_handover)
{
    Outcome outcome;
    outcome.result = train_lane(lane, settings, LOCK_LIMIT_S, table_temp_c(), ref_ppm);
    const RunResult &result = outcome.result;
    if (!result.locked) {
        outcome.passed = false;
        outcome.reason = format("no lock within 200 us (timeout %g, step %g, searches %g)", result.status.timeout,
                                result.status.timeout_step, result.status.searches);
        return outcome;
    }
    struct train_status before = read_status(lane);
    unsigned drops = lane.lock_drops();
    lane.run(HOLD_S);
    struct train_status after = read_status(lane);
    bool held = after.lock && lane.lock_drops() == drops;
    bool clean = after.errors == before.errors;
    bool handover = !check_handover
                    || (result.handover && std::fabs(result.handover_error_steps) <= HANDOVER_STEPS);
    outcome.passed = held && clean && handover;
    outcome.reason = format("lock held %g, checker errors %g, hand-over error %g steps, lock at %g us", held,
                            after.errors - (double)before.errors, result.handover_error_steps,
                            result.lock_time_s * 1e6);
    return outcome;
}

// ------------------------------------------------------------------------------
// Lock from every starting band
// ------------------------------------------------------------------------------
void lock_case(int band, double ppm)
{
    Lane lane(lane_at(0.0, ppm));
    struct train_settings settings = default_settings();
    settings.start_band = band;
    Outcome outcome = lock_and_hold(lane, settings, 0.0, false);
    report(format("lock_b%02.0f_", band) + (ppm > 0 ? "plus300" : "minus300"), outcome.passed, outcome.reason);
}

// ------------------------------------------------------------------------------
// Targets at the search's decision points
// ------------------------------------------------------------------------------
// Each band trial compares the count at fine 64 with the target, the band
// pick takes the nearer of two bands, and the first fine code is read from
// the nearer of the counts at 16 and 112, whose midpoint lies near fine 64.
// Targets are placed at those frequencies and two codes either side.
void decision_case(const std::string &name, double ring_hz, double ppm)
{
    double ref_ppm = ppm_of(ring_hz);
    Lane lane(lane_at(ref_ppm, ref_ppm + ppm));
    struct train_settings settings = default_settings();
    settings.start_band = (unsigned)(next_seed % PARAMS_BANDS);
    Outcome outcome = lock_and_hold(lane, settings, ref_ppm, true);
    report(name, outcome.passed, outcome.reason);
}

void decision_cases()
{
    double temp_c = table_temp_c();
    int parity = 0;
    for (int band = 0; band < PARAMS_BANDS; band++) {
        double trial_hz = table_hz(band, 64, temp_c);
        double step = step_hz(band, 64);
        decision_case(format("trial_b%02.0f_plus300", band), trial_hz, 300.0);
        decision_case(format("trial_b%02.0f_minus300", band), trial_hz, -300.0);
        decision_case(format("trial_b%02.0f_up2", band), trial_hz + 2.0 * step, parity++ % 2 ? -300.0 : 300.0);
        decision_case(format("trial_b%02.0f_down2", band), trial_hz - 2.0 * step, parity++ % 2 ? -300.0 : 300.0);
    }
    for (int band = 0; band + 1 < PARAMS_BANDS; band++) {
        double pick_hz = 0.5 * (table_hz(band, 64, temp_c) + table_hz(band + 1, 64, temp_c));
        double step = step_hz(band, 64);
        decision_case(format("pick_b%02.0f_plus300", band), pick_hz, 300.0);
        decision_case(format("pick_b%02.0f_minus300", band), pick_hz, -300.0);
        decision_case(format("pick_b%02.0f_up1", band), pick_hz + step, parity++ % 2 ? -300.0 : 300.0);
        decision_case(format("pick_b%02.0f_down1", band), pick_hz - step, parity++ % 2 ? -300.0 : 300.0);
    }

    // reachable targets two codes inside the ends of the range
    decision_case("end_top_inside", table_hz(0, 125, temp_c), 0.0);
    decision_case("end_bottom_inside", table_hz(31, 2, temp_c), 0.0);
}

// ------------------------------------------------------------------------------
// Count one fine step either side of the target
// ------------------------------------------------------------------------------
// The ring is held by the loop on far-end data one fine step off the
// target, in manual mode at that code. The final count must fall on the
// right side of the target, and pass or fail the tolerance accordingly.
void count_case(int side, bool tight)
{
    Code code = nearest_code(ring_target_hz(0.0), table_temp_c());
    double target_hz = table_hz(code.band, code.fine, table_temp_c());
    double ring_hz = table_hz(code.band, code.fine + side, table_temp_c());
    double ref_ppm = ppm_of(target_hz);
    Lane lane(lane_at(ref_ppm, ppm_of(ring_hz)));
    struct train_settings settings = default_settings();
    settings.manual = 1;
    settings.manual_band = code.band;
    settings.manual_fine = code.fine + side;
    double counts_per_step = settings.target * (ring_hz / target_hz - 1.0);
    if (tight)
        settings.tolerance = (unsigned)std::floor(std::fabs(counts_per_step) - COUNT_ERROR);

    RunResult result = train_lane(lane, settings, LOCK_LIMIT_S, table_temp_c(), ref_ppm);
    struct train_status status = read_status(lane);
    double error = (double)status.count - settings.target;
    bool right_side = status.count_log2 == settings.final_log2 && error * side > 0;
    bool decided = tight ? (!result.locked && status.timeout && status.timeout_step == 4) : result.locked;
    std::string name = std::string("count_") + (side > 0 ? "above" : "below") + (tight ? "_reject" : "_accept");
    report(name, right_side && decided,
           format("count error %g (window 2^%g), tolerance %g, lock %g", error, status.count_log2,
                  settings.tolerance, result.locked));
}

// ------------------------------------------------------------------------------
// Reference phase across the counter's wrap
// ------------------------------------------------------------------------------
// With the far end at exactly 16 UI a reference cycle, every tracking count
// must read the target within the quantisation of its two ends, wherever
// the window's edges fall against the ring.
void phase_case(int index, int steps)
{
    LaneSettings lane_settings = lane_at(0.0, 0.0);
    double ck312_s = 8.0 * params_value("ui_s", 0) / 2.0;
    lane_settings.ref_first_rise_s = 3e-9 + ck312_s * index / steps;
    Lane lane(lane_settings);
    struct train_settings settings = default_settings();
    Outcome outcome = lock_and_hold(lane, settings, 0.0, false);

    double worst = 0.0;
    if (outcome.passed) {
        double window_s = (1 << settings.final_log2) * 16.0 * params_value("ui_s", 0);
        for (int i = 0; i < 3; i++) {
            lane.run(window_s);
            struct train_status status = read_status(lane);
            if (status.count_log2 == settings.final_log2)
                worst = std::max(worst, std::fabs((double)status.count - settings.target));
            else
                worst = INFINITY;
        }
    }
    report(format("ref_phase_%02.0f", index), outcome.passed && worst <= COUNT_ERROR,
           outcome.reason + format(", worst tracking count error %g", worst));
}

// ------------------------------------------------------------------------------
// Temperature drift after lock
// ------------------------------------------------------------------------------
// Locked at -40 C, the die warms to 125 C over ramp_s. The ring moves by
// ring_tc_per_c a kelvin at fixed codes, so the loop runs the fine code to an
// end and the logic must search again and lock at the new temperature.
void drift_case(double ramp_s)
{
    LaneSettings lane_settings = lane_at(0.0, 300.0);
    lane_settings.temp_c = -40.0;
    Lane lane(lane_settings);
    struct train_settings settings = default_settings();
    RunResult result = train_lane(lane, settings, LOCK_LIMIT_S, -40.0, 0.0);
    if (!result.locked) {
        report("drift_m40_to_125", false, "no first lock at -40 C");
        return;
    }
    unsigned drops = lane.lock_drops();
    const int steps = 1000;
    for (int i = 1; i <= steps; i++) {
        lane.set_temperature(-40.0 + 165.0 * i / steps);
        lane.run(ramp_s / steps);
    }
    double end_s = lane.now() + LOCK_LIMIT_S;
    while (!lane.top_lock() && !lane.top_timeout() && lane.now() < end_s)
        lane.run(1e-6);
    struct train_status status = read_status(lane);
    unsigned relocks = lane.lock_drops() - drops;
    bool passed = status.lock && !status.timeout && relocks > 0;
    emit("drift_searches", status.searches);
    report("drift_m40_to_125", passed,
           format("lock %g, timeout %g (step %g), lock lost %g times", status.lock, status.timeout,
                  status.timeout_step, relocks));
}

// ------------------------------------------------------------------------------
// References that no band reaches
// ------------------------------------------------------------------------------
// Lock must never rise, and the run must end in the time-out flag.
bool unreachable_case(const std::string &name, double ring_hz)
{
    double ref_ppm = ppm_of(ring_hz);
    Lane lane(lane_at(ref_ppm, ref_ppm));
    struct train_settings settings = default_settings();
    struct host port = lane.host();
    lane.reset();
    unsigned rises = lane.lock_rises();
    train_configure(&port, &settings);
    train_start(&port, &settings);

    double start_s = lane.now();
    while (!lane.top_timeout() && lane.now() - start_s < 1e-3 && lane.lock_rises() == rises)
        lane.run(1e-6);
    struct train_status status = read_status(lane);
    bool flagged = status.timeout && lane.lock_rises() == rises;
    report(name, flagged,
           format("timeout %g (step %g), lock rose %g times, after %g us", status.timeout, status.timeout_step,
                  (double)(lane.lock_rises() - rises), (lane.now() - start_s) * 1e6));
    return flagged;
}

}  // namespace

// ------------------------------------------------------------------------------
// Command
// ------------------------------------------------------------------------------
int command_bench(int argc, char **argv)
{
    Options options(argc, argv, 3, {{"seed", "1"}, {"drift-us", "1000"}, {"only", ""}, {"verbose", "0"}});
    next_seed = (uint64_t)options.number("seed");
    verbose = options.number("verbose") != 0;
    std::string only = options.text("only");
    auto wanted = [&](const char *group) { return only.empty() || only == group; };

    if (wanted("lock"))
        for (int sign = 1; sign >= -1; sign -= 2)
            for (int band = 0; band < PARAMS_BANDS; band++)
                lock_case(band, 300.0 * sign);

    bool flagged = true;
    if (wanted("unreachable")) {
        double top_hz = table_extreme(true);
        double bottom_hz = table_extreme(false);
        flagged &= unreachable_case("unreachable_top_x1p1", 1.1 * top_hz);
        flagged &= unreachable_case("unreachable_bottom_x0p9", 0.9 * bottom_hz);
        flagged &= unreachable_case("unreachable_top_400ppm", top_hz * (1.0 + 400e-6));
        flagged &= unreachable_case("unreachable_bottom_400ppm", bottom_hz * (1.0 - 400e-6));
    }

    if (wanted("decision"))
        decision_cases();

    if (wanted("count"))
        for (int side = 1; side >= -1; side -= 2) {
            count_case(side, false);
            count_case(side, true);
        }

    if (wanted("phase"))
        for (int index = 0; index < 8; index++)
            phase_case(index, 8);

    if (wanted("drift"))
        drift_case(options.number("drift-us") * 1e-6);

    emit("cases", cases);
    emit("failures", failures);
    emit("unreachable_timeout_flag", wanted("unreachable") && flagged);
    return 0;
}

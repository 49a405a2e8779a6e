// ==============================================================================
// bench.cpp  self-checking logic bench closed around the lane model
// ==============================================================================
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "Vmodel_top.h"
#include "harness.h"
#include "lane.h"
#include "params.h"

namespace {

const double LOCK_LIMIT_S = 200e-6;
const double HOLD_S = 5e-6;
const double HANDOVER_STEPS = 2.0;       // search error the logic's design allows
const double COUNT_ERROR = 2.0;          // counts, both window ends
const double TRAFFIC_S = 100e-6;         // each kind of traffic after lock
const double SLOW_S = 1e-3;              // ring slowed by SLOW_PPM over this time
const double SLOW_PPM = -50000.0;
const double STILL_S = 100e-6;
const double ACTIVITY_S = 30e-6;         // two windows of the activity bit and more
const double COMPARED_S = 10e-6;         // decisions compared after the data returns
const unsigned STATUS_VOTING = 1u << 26;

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
// end again and again. The band moves in tracking, or a search from tracking,
// must carry the lane to 125 C with lock at the end and no time-out.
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
    unsigned moves = 0;
    const int steps = 1000;
    for (int i = 1; i <= steps; i++) {
        lane.set_temperature(-40.0 + 165.0 * i / steps);
        lane.clear_watched();
        lane.run(ramp_s / steps);
        moves += lane.watched().band_moves;
    }
    double end_s = lane.now() + LOCK_LIMIT_S;
    while (!lane.top_lock() && !lane.top_timeout() && lane.now() < end_s)
        lane.run(1e-6);
    struct train_status status = read_status(lane);
    unsigned relocks = lane.lock_drops() - drops;
    bool passed = status.lock && !status.timeout;
    emit("drift_searches", status.searches);
    emit("drift_band_moves", moves);
    emit("drift_lock_drops", relocks);
    report("drift_m40_to_125", passed,
           format("lock %g, timeout %g (step %g), lock lost %g times, ", status.lock, status.timeout,
                  status.timeout_step, relocks)
               + format("band moves %g, searches %g", moves, status.searches));
}

// ------------------------------------------------------------------------------
// Traffic after lock
// ------------------------------------------------------------------------------
// The lane locks on PRBS7 and the checker stays on PRBS7 while the far end
// sends other data. Lock must hold with the loop running and no time-out,
// and every data decision must be right.
struct Link {
    bool     held;          // lock never fell
    bool     locked;        // lock high at the end
    double   outage_us;
    bool     running;       // the loop never stopped
    bool     timeout;
    unsigned band_moves;
    double   phase_span_ui;
    long     decision_errors;
};

Link watch_link(Lane &lane, double seconds, FarEnd mode)
{
    unsigned drops = lane.lock_drops();
    long errors = lane.top().decision_errors;
    lane.set_far_end(mode);
    lane.clear_watched();
    lane.run(seconds);
    const Watched &seen = lane.watched();
    Link link;
    link.held = lane.lock_drops() == drops && lane.top_lock();
    link.locked = lane.top_lock();
    link.outage_us = seen.unlocked_s * 1e6;
    link.running = seen.loop_stops == 0 && lane.top().loop_running;
    link.timeout = lane.top_timeout();
    link.band_moves = seen.band_moves;
    link.phase_span_ui = seen.phase_seen ? seen.phase_high_ui - seen.phase_low_ui : INFINITY;
    link.decision_errors = lane.top().decision_errors - errors;
    return link;
}

void emit_link(const std::string &prefix, const Link &link, bool data = true)
{
    emit((prefix + "_lock_held").c_str(), link.held);
    emit((prefix + "_outage_us").c_str(), link.outage_us);
    emit((prefix + "_loop_running").c_str(), link.running);
    emit((prefix + "_timeout").c_str(), link.timeout);
    if (data)
        emit((prefix + "_decision_errors").c_str(), (double)link.decision_errors);
}

std::string describe(const Link &link)
{
    return format("lock held %g, outage %g us, loop running %g, timeout %g", link.held, link.outage_us,
                  link.running, link.timeout)
         + format(", band moves %g, phase span %g UI, decision errors %g", link.band_moves, link.phase_span_ui,
                  (double)link.decision_errors);
}

bool locked_on_prbs7(Lane &lane, const std::string &name)
{
    struct train_settings settings = default_settings();
    Outcome outcome = lock_and_hold(lane, settings, 0.0, false);
    if (!outcome.passed)
        report(name, false, "no lock on PRBS7: " + outcome.reason);
    return outcome.passed;
}

void traffic_cases()
{
    struct Kind {
        const char *name;
        FarEnd      mode;
    };
    const Kind kinds[] = {{"random", FarEnd::random}, {"idle", FarEnd::idle}, {"prbs31", FarEnd::prbs31}};

    Lane lane(lane_at(0.0, 300.0));
    if (!locked_on_prbs7(lane, "traffic"))
        return;
    double outage_us = 0.0;
    double timeouts = 0.0;
    double stops = 0.0;
    for (const Kind &kind : kinds) {
        Link link = watch_link(lane, TRAFFIC_S, kind.mode);
        emit_link(std::string("traffic_") + kind.name, link);
        outage_us = std::max(outage_us, link.outage_us);
        timeouts += link.timeout;
        stops += !link.running;
        report(std::string("traffic_") + kind.name,
               link.held && link.running && !link.timeout && link.decision_errors == 0, describe(link));
    }
    emit("traffic_outage_us", outage_us);
    emit("traffic_timeouts", timeouts);
    emit("traffic_loop_stops", stops);
}

// ------------------------------------------------------------------------------
// Ring slowing under traffic
// ------------------------------------------------------------------------------
// The ring slows by 5% over 1 ms while the far end cycles through random
// data, idle words and PRBS31, so the loop's fine code reaches an end band
// step after band step. Each end must move the band and re-centre fine in
// tracking, with lock held and every data decision right.
void slow_case()
{
    const FarEnd cycle[] = {FarEnd::random, FarEnd::idle, FarEnd::prbs31};
    Lane lane(lane_at(0.0, 300.0));
    if (!locked_on_prbs7(lane, "slow_ring"))
        return;
    struct train_status before = read_status(lane);
    const int steps = 1000;
    Link total = {true, true, 0.0, true, false, 0, 0.0, 0};
    double low_ui = INFINITY;
    double high_ui = -INFINITY;
    for (int i = 0; i < steps; i++) {
        lane.set_ring_drift(SLOW_PPM * (i + 1) / steps);
        Link link = watch_link(lane, SLOW_S / steps, cycle[(i * 10 / steps) % 3]);
        total.held &= link.held;
        total.outage_us += link.outage_us;
        total.running &= link.running;
        total.timeout |= link.timeout;
        total.band_moves += link.band_moves;
        total.decision_errors += link.decision_errors;
        if (lane.watched().phase_seen) {
            low_ui = std::min(low_ui, lane.watched().phase_low_ui);
            high_ui = std::max(high_ui, lane.watched().phase_high_ui);
        }
    }
    total.locked = lane.top_lock();
    total.phase_span_ui = high_ui - low_ui;
    struct train_status after = read_status(lane);

    emit_link("slow", total);
    emit("slow_band_moves", total.band_moves);
    emit("slow_phase_span_ui", total.phase_span_ui);
    emit("slow_band_step_codes", (lane.read(REG_COUNT) >> 20) & 0x7Fu);
    emit("slow_searches", after.searches - (double)before.searches);
    report("slow_ring", total.held && total.running && !total.timeout && total.band_moves > 0
                        && total.decision_errors == 0,
           describe(total) + format(", band %g to %g", before.band, after.band));
}

// ------------------------------------------------------------------------------
// Far end held still
// ------------------------------------------------------------------------------
// After lock the far end stops, and the status must show the silent line:
// the activity bit falls while lock, a frequency lock, stays. When the data
// comes back the bit rises, and the loop takes the data again. The bit is
// read only after two of its windows have passed in each state.
void still_case()
{
    Lane lane(lane_at(0.0, 300.0));
    if (!locked_on_prbs7(lane, "still"))
        return;
    lane.run(ACTIVITY_S);
    bool voting_before = lane.read(REG_STATUS) & STATUS_VOTING;

    Link still = watch_link(lane, STILL_S, FarEnd::still);
    bool voting_still = lane.read(REG_STATUS) & STATUS_VOTING;

    lane.set_far_end(FarEnd::prbs7);
    lane.run(ACTIVITY_S);
    bool voting_after = lane.read(REG_STATUS) & STATUS_VOTING;
    Link resumed = watch_link(lane, COMPARED_S, FarEnd::prbs7);

    emit_link("still", still, false);
    emit("still_voting", voting_still);
    emit("still_voting_after", voting_after);
    emit("still_resumed_decision_errors", (double)resumed.decision_errors);
    report("still", voting_before && !voting_still && voting_after && still.held && still.running
                    && !still.timeout && resumed.held && resumed.decision_errors == 0,
           format("voting %g, then %g still, then %g; ", voting_before, voting_still, voting_after)
               + describe(still) + format(", decision errors after the data returned %g",
                                          (double)resumed.decision_errors));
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

    if (wanted("traffic"))
        traffic_cases();

    if (wanted("slow"))
        slow_case();

    if (wanted("still"))
        still_case();

    emit("cases", cases);
    emit("failures", failures);
    emit("unreachable_timeout_flag", wanted("unreachable") && flagged);
    return 0;
}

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

int failures = 0;
int cases = 0;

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
    }
    emit(("case_" + name).c_str(), passed);
    recording().faults.clear();
}

std::string format(const char *pattern, double a = 0.0, double b = 0.0, double c = 0.0)
{
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b, c);
    return text;
}

double table_extreme(bool highest)
{
    double temp_c = params_value("temp_c", 0);
    double value = table_hz(0, 0, temp_c);
    for (int band = 0; band < PARAMS_BANDS; band++)
        for (int fine = 0; fine < PARAMS_FINES; fine++)
            value = highest ? std::max(value, table_hz(band, fine, temp_c))
                            : std::min(value, table_hz(band, fine, temp_c));
    return value;
}

// ------------------------------------------------------------------------------
// Lock from every starting band
// ------------------------------------------------------------------------------
void lock_case(uint64_t seed, int band, double ppm)
{
    LaneSettings lane_settings;
    lane_settings.data_ppm = ppm;
    lane_settings.seed = seed;
    lane_settings.temp_c = params_value("temp_c", 0);
    struct train_settings settings = default_settings();
    settings.start_band = band;

    Lane lane(lane_settings);
    RunResult result = train_lane(lane, settings, 200e-6, lane_settings.temp_c, 0.0);
    std::string name = format("lock_b%02.0f", band) + (ppm > 0 ? "_plus300" : "_minus300");
    if (!result.locked) {
        report(name, false, format("no lock within 200 us (timeout %g, step %g)", result.status.timeout,
                                   result.status.timeout_step));
        return;
    }

    struct host port = lane.host();
    struct train_status before;
    train_read(&port, &before);
    unsigned drops = lane.lock_drops();
    lane.run(5e-6);
    struct train_status after;
    train_read(&port, &after);
    bool held = after.lock && lane.lock_drops() == drops;
    bool clean = after.errors == before.errors;
    report(name, held && clean,
           format("lock held %g, checker errors %g after lock", held, after.errors - (double)before.errors));
}

// ------------------------------------------------------------------------------
// References that no band reaches
// ------------------------------------------------------------------------------
bool unreachable_case(uint64_t seed, const std::string &name, double ring_hz)
{
    LaneSettings lane_settings;
    lane_settings.ref_ppm = (ring_hz / ring_target_hz(0.0) - 1.0) * 1e6;
    lane_settings.data_ppm = lane_settings.ref_ppm;
    lane_settings.seed = seed;
    lane_settings.temp_c = params_value("temp_c", 0);
    struct train_settings settings = default_settings();

    Lane lane(lane_settings);
    struct host port = lane.host();
    lane.reset();
    unsigned rises = lane.lock_rises();
    train_configure(&port, &settings);
    train_start(&port, &settings);

    // lock must never rise, so the run goes on to the time-out flag
    double limit_s = 1e-3;
    double start_s = lane.now();
    while (!lane.top_timeout() && lane.now() - start_s < limit_s && lane.lock_rises() == rises)
        lane.run(1e-6);
    struct train_status status;
    train_read(&port, &status);
    bool flagged = status.timeout && lane.lock_rises() == rises;
    report(name, flagged,
           format("timeout %g, lock rose %g times, after %g us", status.timeout,
                  (double)(lane.lock_rises() - rises), (lane.now() - start_s) * 1e6));
    return flagged;
}

}  // namespace

// ------------------------------------------------------------------------------
// Command
// ------------------------------------------------------------------------------
int command_bench(int argc, char **argv)
{
    Options options(argc, argv, 3, {{"seed", "1"}});
    uint64_t seed = (uint64_t)options.number("seed");

    for (int sign = 1; sign >= -1; sign -= 2)
        for (int band = 0; band < PARAMS_BANDS; band++)
            lock_case(seed++, band, 300.0 * sign);

    double top_hz = table_extreme(true);
    double bottom_hz = table_extreme(false);
    bool flagged = true;
    flagged &= unreachable_case(seed++, "unreachable_top_x1p1", 1.1 * top_hz);
    flagged &= unreachable_case(seed++, "unreachable_bottom_x0p9", 0.9 * bottom_hz);
    flagged &= unreachable_case(seed++, "unreachable_top_400ppm", top_hz * (1.0 + 400e-6));
    flagged &= unreachable_case(seed++, "unreachable_bottom_400ppm", bottom_hz * (1.0 - 400e-6));

    emit("cases", cases);
    emit("failures", failures);
    emit("unreachable_timeout_flag", flagged);
    return 0;
}

// ==============================================================================
// harness.h  shared pieces of the lane model commands
// ==============================================================================
#ifndef HAKRO_HARNESS_H
#define HAKRO_HARNESS_H

#include <map>
#include <string>

#include "lane.h"
#include "train.h"

void emit(const char *name, double value);
[[noreturn]] void die(const char *message);
void emit_faults();
void silence_noise();

// ------------------------------------------------------------------------------
// Options
// ------------------------------------------------------------------------------
class Options {
public:
    Options(int argc, char **argv, int first, const std::map<std::string, std::string> &defaults);
    double             number(const std::string &name) const;
    const std::string &text(const std::string &name) const;

private:
    std::map<std::string, std::string> values;
};

// ------------------------------------------------------------------------------
// Ring table and training
// ------------------------------------------------------------------------------
struct Code {
    int    band;
    int    fine;
    double step_hz;
};

struct RunResult {
    bool                locked = false;
    double              lock_time_s = 0.0;
    struct train_status status = {};
    bool                handover = false;
    int                 handover_band = -1;
    int                 handover_fine = -1;
    double              handover_error_steps = 0.0;
    double              handover_s = 0.0;
};

std::map<std::string, std::string> with_settings(std::map<std::string, std::string> defaults);
void apply_settings(const Options &options, struct train_settings &settings);

double ring_target_hz(double ref_ppm);
double table_hz(int band, int fine, double temp_c);
Code   nearest_code(double hz, double temp_c);
struct train_settings default_settings();
RunResult train_lane(Lane &lane, const struct train_settings &settings, double limit_s, double temp_c,
                     double ref_ppm);

int command_error_rate(int argc, char **argv);
int command_bench(int argc, char **argv);

#endif

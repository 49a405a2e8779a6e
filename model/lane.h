// ==============================================================================
// lane.h  one Verilated lane model and its host port
// ==============================================================================
#ifndef HAKRO_LANE_H
#define HAKRO_LANE_H

#include <cstdint>
#include <cstdio>
#include <memory>
#include <string>
#include <vector>

#include "estimate.h"
#include "train.h"

class VerilatedContext;
class Vmodel_top;

// ------------------------------------------------------------------------------
// Bench settings of one run
// ------------------------------------------------------------------------------
struct LaneSettings {
    double   data_ppm         = 0.0;
    double   ref_ppm          = 0.0;
    double   ref_first_rise_s = 3e-9;
    double   sj_uipp          = 0.0;
    double   sj_hz            = 1e6;
    double   aggressor_ui     = 0.0;
    double   temp_c           = 25.0;
    uint64_t seed             = 1;
    bool     prbs31           = false;
    double   data_start_s     = 0.0;
    bool     lane_patterns    = false;   // the transistor lane's bits from their seeds
};

// ------------------------------------------------------------------------------
// Transistor lane's loop on held codes
// ------------------------------------------------------------------------------
struct LaneLoop {
    unsigned band            = 0;
    unsigned fine            = 64;
    unsigned acq_length      = 25;
    unsigned switch_cycle    = 0;      // 0: thresholds change with tracking
    unsigned kp_acq          = 3;
    unsigned kp_track        = 1;
    unsigned threshold_acq   = 8;
    unsigned threshold_track = 32;
};

// Victim data at the far end; the codes are model_far_end's modes
enum class FarEnd { prbs7, prbs31, random, idle, still };

// Link state seen at every model step since the last clear
struct Watched {
    double   unlocked_s    = 0.0;       // time with lock low
    unsigned loop_stops    = 0;         // falls of the loop's run
    unsigned band_moves    = 0;         // band changes with the loop driving the codes
    double   phase_low_ui  = 0.0;       // data sampling phase range while locked
    double   phase_high_ui = 0.0;
    bool     phase_seen    = false;
};

// ------------------------------------------------------------------------------
// Recorded decisions
// ------------------------------------------------------------------------------
struct Recording {
    bool                phases   = false;   // keep each data sample's phase
    bool                margins  = false;   // and its margins for the estimate
    std::vector<double> phase_ui;
    struct estimate     estimate;
    double              margin[ESTIMATE_OFFSETS];
    int                 margin_count = 0;
    double              least_margin_v = 1e9;
    double              sigma_v = 0.0;
    double              sigma_wander_v = 0.0;
    long                decisions = 0;
    long                wrong = 0;
    long                bad_records = 0;

    // eye scan: [node][bit][phase]
    std::vector<double>        eye;
    std::vector<unsigned char> eye_bits;
    int                        eye_count = 0;

    std::vector<std::string> faults;

    Recording() { estimate_init(&estimate); }
    void clear_decisions();
};

Recording &recording();

// ------------------------------------------------------------------------------
// Lane
// ------------------------------------------------------------------------------
class Lane {
public:
    explicit Lane(const LaneSettings &settings);
    ~Lane();

    double   now() const;
    double   tick() const { return tick_s; }   // the simulation's time step, s
    int      run(double seconds, bool stop_on_flag = false);
    void     write(unsigned address, uint32_t value);
    uint32_t read(unsigned address);
    void     reset(double seconds = 50e-9);
    struct host host();
    Vmodel_top &top() { return *model; }

    void lane_loop(const LaneLoop &loop);
    void lane_enable(bool on);
    void lane_release(bool released);
    bool lane_tracking() const;
    unsigned fine_code() const;
    void keep_ck0_rises(std::vector<double> *rises) { ck0_rises = rises; }

    void set_record(bool phases, bool margins);
    void set_temperature(double temp_c);
    void set_jitter(double uipp, double hz);
    void set_aggressors(double ui);
    void set_far_end(FarEnd mode);
    void set_ring_drift(double ppm);
    void trace_to(std::FILE *file, double interval_s);
    void eye_scan(double aggressor_ui);

    // hand-over: the first pup or pdn after arming, with the codes then
    void     arm_watch();
    bool     handover_seen() const { return watch_seen; }
    double   handover_time() const { return watch_time_s; }
    int      handover_band() const { return watch_band; }
    int      handover_fine() const { return watch_fine; }
    unsigned lock_drops() const { return drops; }
    unsigned lock_rises() const { return rises; }
    bool     top_lock() const;
    bool     top_timeout() const;

    void           clear_watched();
    const Watched &watched() const { return seen; }

private:
    void step_to(uint64_t ticks);
    void trace_line();
    void watch();

    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vmodel_top>       model;
    double      tick_s;
    std::FILE  *trace = nullptr;
    double      trace_interval_s = 0.0;
    double      trace_next_s = 0.0;
    bool        watch_armed = false;
    bool        watch_seen = false;
    double      watch_time_s = 0.0;
    int         watch_band = -1;
    int         watch_fine = -1;
    bool        last_lock = false;
    unsigned    drops = 0;
    unsigned    rises = 0;
    Watched     seen;
    double      seen_s = 0.0;
    bool        last_running = false;
    unsigned    last_band = 0;
    std::vector<double> *ck0_rises = nullptr;
    long long   last_cycle = 0;
};

#endif

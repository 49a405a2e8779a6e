/* ==============================================================================
 * train.h  lane training through the rx_logic host port
 * ============================================================================== */
#ifndef HAKRO_TRAIN_H
#define HAKRO_TRAIN_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* ------------------------------------------------------------------------------
 * Registers
 * ------------------------------------------------------------------------------ */
enum {
    REG_CONTROL  = 0,
    REG_TARGET   = 1,
    REG_WINDOWS  = 2,
    REG_LOOP     = 3,
    REG_TIMEOUTS = 4,
    REG_STATUS   = 5,
    REG_COUNT    = 6,
    REG_ERRORS   = 7
};

/* The host port as the harness gives it. wait runs the lane for up to
 * seconds, or until lock or timeout rises when stop_on_flag is set, and
 * returns 1 if a flag stopped it. */
struct host {
    void     *context;
    void     (*write)(void *context, unsigned address, uint32_t value);
    uint32_t (*read)(void *context, unsigned address);
    int      (*wait)(void *context, double seconds, int stop_on_flag);
    double   (*now)(void *context);
};

struct train_settings {
    unsigned target;             /* ck312 count of a final window */
    unsigned tolerance;
    unsigned band_log2;
    unsigned fine_log2;
    unsigned final_log2;
    unsigned repeats;
    unsigned lock_log2;          /* optional field of WINDOWS, lock-detect span */
    unsigned acq_length;         /* ck156 cycles */
    unsigned kp_acq;
    unsigned kp_track;
    unsigned threshold_acq;
    unsigned threshold_track;
    unsigned ring_start_timeout; /* units of 16 refclk cycles */
    unsigned step_timeout;
    unsigned lock_timeout;
    unsigned prbs31;
    unsigned start_band;
    unsigned manual;
    unsigned manual_band;
    unsigned manual_fine;
};

struct train_status {
    unsigned state;
    unsigned lock;
    unsigned timeout;
    unsigned timeout_step;
    unsigned band;
    unsigned fine;
    unsigned searches;
    unsigned tracking;
    unsigned count;
    unsigned count_log2;
    unsigned errors;
    unsigned checker_sync;
};

void train_defaults(struct train_settings *settings, double fine_step_ppm);
void train_configure(const struct host *host, const struct train_settings *settings);
void train_start(const struct host *host, const struct train_settings *settings);
void train_stop(const struct host *host, const struct train_settings *settings);
void train_read(const struct host *host, struct train_status *status);
int  train_run(const struct host *host, const struct train_settings *settings, double limit_s,
               double *lock_time_s, struct train_status *status);

#ifdef __cplusplus
}
#endif

#endif

/* ==============================================================================
 * train.c  lane training through the rx_logic host port
 * ============================================================================== */
#include "train.h"

#include <math.h>

#define FIELD(value, low, width) (((uint32_t)(value) & ((1u << (width)) - 1u)) << (low))
#define BITS(word, low, width)   (((word) >> (low)) & ((1u << (width)) - 1u))

/* ------------------------------------------------------------------------------
 * Settings
 * ------------------------------------------------------------------------------ */
/* The final window is the shortest whose count resolves a fine step to half
 * a step. The tolerance takes 300 ppm between the far end and the reference
 * and two fine steps of the loop's pull-in while the final count runs, plus
 * two counts of quantisation at the window's ends. */
void train_defaults(struct train_settings *settings, double fine_step_ppm)
{
    unsigned final_log2 = 8;
    while (final_log2 < 13 && 4.0 * (1u << final_log2) * fine_step_ppm * 1e-6 < 2.0)
        final_log2++;

    settings->final_log2 = final_log2;
    settings->fine_log2 = final_log2 - 2;
    settings->band_log2 = final_log2 - 4;
    settings->lock_log2 = final_log2 - 2;
    settings->target = 4u << final_log2;
    settings->tolerance = (unsigned)ceil((300.0 + 2.0 * fine_step_ppm) * 1e-6 * settings->target) + 2;
    settings->repeats = 3;

    settings->acq_length = 625;
    settings->kp_acq = 3;
    settings->kp_track = 1;
    settings->threshold_acq = 8;
    settings->threshold_track = 32;

    // units of 16 refclk cycles; a step covers the final window and 256 more,
    // and the lock step two final windows and 256 more
    settings->ring_start_timeout = 4;
    settings->step_timeout = ((1u << final_log2) + 256) / 16;
    settings->lock_timeout = ((2u << final_log2) + 256) / 16;

    settings->prbs31 = 0;
    settings->start_band = 0;
    settings->manual = 0;
    settings->manual_band = 0;
    settings->manual_fine = 64;
}

/* ------------------------------------------------------------------------------
 * Registers
 * ------------------------------------------------------------------------------ */
static uint32_t control_word(const struct train_settings *settings, unsigned start)
{
    return FIELD(start, 0, 1) | FIELD(settings->prbs31, 1, 1) | FIELD(settings->manual, 2, 1)
         | FIELD(settings->manual_band, 3, 5) | FIELD(settings->manual_fine, 8, 7)
         | FIELD(settings->start_band, 15, 5);
}

void train_configure(const struct host *host, const struct train_settings *settings)
{
    host->write(host->context, REG_CONTROL, control_word(settings, 0));
    host->write(host->context, REG_TARGET, FIELD(settings->target, 0, 16) | FIELD(settings->tolerance, 16, 12));
    host->write(host->context, REG_WINDOWS,
                FIELD(settings->band_log2, 0, 4) | FIELD(settings->fine_log2, 4, 4)
                | FIELD(settings->final_log2, 8, 4) | FIELD(settings->repeats, 12, 4)
                | FIELD(settings->lock_log2, 16, 4));
    host->write(host->context, REG_LOOP,
                FIELD(settings->acq_length, 0, 12) | FIELD(settings->kp_acq, 12, 2)
                | FIELD(settings->kp_track, 14, 2) | FIELD(settings->threshold_acq, 16, 8)
                | FIELD(settings->threshold_track, 24, 8));
    host->write(host->context, REG_TIMEOUTS,
                FIELD(settings->ring_start_timeout, 0, 8) | FIELD(settings->step_timeout, 8, 12)
                | FIELD(settings->lock_timeout, 20, 12));
}

void train_start(const struct host *host, const struct train_settings *settings)
{
    host->write(host->context, REG_CONTROL, control_word(settings, 1));
}

void train_stop(const struct host *host, const struct train_settings *settings)
{
    host->write(host->context, REG_CONTROL, control_word(settings, 0));
}

void train_read(const struct host *host, struct train_status *status)
{
    uint32_t word = host->read(host->context, REG_STATUS);
    status->state = BITS(word, 0, 4);
    status->lock = BITS(word, 4, 1);
    status->timeout = BITS(word, 5, 1);
    status->timeout_step = BITS(word, 6, 3);
    status->band = BITS(word, 9, 5);
    status->fine = BITS(word, 14, 7);
    status->searches = BITS(word, 21, 4);
    status->tracking = BITS(word, 25, 1);

    word = host->read(host->context, REG_COUNT);
    status->count = BITS(word, 0, 16);
    status->count_log2 = BITS(word, 16, 4);

    word = host->read(host->context, REG_ERRORS);
    status->errors = BITS(word, 0, 16);
    status->checker_sync = BITS(word, 16, 1);
}

/* ------------------------------------------------------------------------------
 * Bring-up
 * ------------------------------------------------------------------------------ */
/* Returns 1 when lock rose within limit_s of start, 0 when the time-out flag
 * rose or the limit passed. */
int train_run(const struct host *host, const struct train_settings *settings, double limit_s,
              double *lock_time_s, struct train_status *status)
{
    train_configure(host, settings);
    train_start(host, settings);
    double start_s = host->now(host->context);

    host->wait(host->context, limit_s, 1);
    train_read(host, status);
    *lock_time_s = host->now(host->context) - start_s;
    return status->lock && !status->timeout;
}

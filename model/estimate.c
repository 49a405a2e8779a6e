/* ==============================================================================
 * estimate.c  error-rate estimate, wander, eye and worst case
 * ============================================================================== */
#include "estimate.h"

#include <math.h>

#define LN_SQRT_2PI 0.91893853320467274178

/* ------------------------------------------------------------------------------
 * Gaussian tail
 * ------------------------------------------------------------------------------ */
/* ln Q(x), Q(x) = P(N(0,1) > x). erfc holds to x = 20 (Q near 1e-89); past it
 * the asymptotic series, cut after its sixth term, is within 3e-12. */
double log_q(double x)
{
    if (x < 20.0)
        return log(0.5 * erfc(x / sqrt(2.0)));
    double inverse = 1.0 / (x * x);
    double term = 1.0;
    double series = 1.0;
    for (int k = 1; k <= 5; k++) {
        term *= -(2.0 * k - 1.0) * inverse;
        series += term;
    }
    return -0.5 * x * x - log(x) - LN_SQRT_2PI + log(series);
}

static double log_add(double a, double b)
{
    if (a == -INFINITY)
        return b;
    if (b == -INFINITY)
        return a;
    return a > b ? a + log1p(exp(b - a)) : b + log1p(exp(a - b));
}

/* ------------------------------------------------------------------------------
 * Accumulation
 * ------------------------------------------------------------------------------ */
void estimate_init(struct estimate *estimate)
{
    estimate->bits = 0;
    for (int i = 0; i < ESTIMATE_POINTS; i++)
        estimate->log_sum[i] = -INFINITY;
}

double estimate_offset_ui(int point)
{
    return (double)(point - (ESTIMATE_POINTS - 1) / 2) / (ESTIMATE_POINTS - 1);
}

/* One decision: its noiseless margins at the ESTIMATE_OFFSETS offsets and the
 * rms of the noise that adds to them. The margin is taken as linear between
 * offsets, and Q(m / sigma) is summed at every interpolated point. */
int estimate_add(struct estimate *estimate, const double *margin_v, int count, double sigma_v)
{
    if (count != ESTIMATE_OFFSETS || !(sigma_v > 0.0) || !isfinite(sigma_v))
        return -1;
    for (int i = 0; i < count; i++)
        if (!isfinite(margin_v[i]))
            return -1;

    for (int point = 0; point < ESTIMATE_POINTS; point++) {
        int low = point / ESTIMATE_SPLIT;
        double fraction = (double)(point % ESTIMATE_SPLIT) / ESTIMATE_SPLIT;
        double margin = low + 1 < count ? margin_v[low] + fraction * (margin_v[low + 1] - margin_v[low])
                                        : margin_v[low];
        estimate->log_sum[point] = log_add(estimate->log_sum[point], log_q(margin / sigma_v));
    }
    estimate->bits++;
    return 0;
}

/* ------------------------------------------------------------------------------
 * Bathtub
 * ------------------------------------------------------------------------------ */
/* Error rate against a fixed shift of every sampling instant, with random
 * jitter of rj_ui rms added as a Gaussian over the offsets by the trapezoid
 * rule. A sampling instant beyond half a UI either side counts as a coin
 * toss (error probability 1/2). */
static double log_rate_at(const struct estimate *estimate, int point, double rj_ui)
{
    double step = 1.0 / (ESTIMATE_POINTS - 1);
    double log_bits = log((double)estimate->bits);
    if (rj_ui <= 0.0)
        return estimate->log_sum[point] - log_bits;

    double total = -INFINITY;
    double log_step = log(step / rj_ui);
    for (int k = 0; k < ESTIMATE_POINTS; k++) {
        double z = (k - point) * step / rj_ui;
        double end = (k == 0 || k == ESTIMATE_POINTS - 1) ? log(0.5) : 0.0;
        total = log_add(total, estimate->log_sum[k] - log_bits + log_step + end - 0.5 * z * z - LN_SQRT_2PI);
    }
    double shift = estimate_offset_ui(point);
    double below = log_q((0.5 + shift) / rj_ui);
    double above = log_q((0.5 - shift) / rj_ui);
    return log_add(total, log_add(below, above) + log(0.5));
}

int estimate_bathtub(const struct estimate *estimate, double rj_ui, double *log10_ber, int count)
{
    if (estimate->bits <= 0 || count != ESTIMATE_POINTS || rj_ui < 0.0 || !isfinite(rj_ui))
        return -1;
    for (int point = 0; point < count; point++)
        log10_ber[point] = log_rate_at(estimate, point, rj_ui) / log(10.0);
    return 0;
}

double estimate_log10_ber(const struct estimate *estimate, double rj_ui)
{
    if (estimate->bits <= 0 || rj_ui < 0.0 || !isfinite(rj_ui))
        return NAN;
    return log_rate_at(estimate, (ESTIMATE_POINTS - 1) / 2, rj_ui) / log(10.0);
}

/* ------------------------------------------------------------------------------
 * Wander
 * ------------------------------------------------------------------------------ */
double span(const double *values, long count)
{
    if (count <= 0)
        return NAN;
    double low = values[0];
    double high = values[0];
    for (long i = 1; i < count; i++) {
        if (!isfinite(values[i]))
            return NAN;
        if (values[i] < low)
            low = values[i];
        if (values[i] > high)
            high = values[i];
    }
    return isfinite(values[0]) ? high - low : NAN;
}

/* ------------------------------------------------------------------------------
 * Eye
 * ------------------------------------------------------------------------------ */
/* values[k * 2 steps + p] is bit k at (p - steps) / steps UI from its centre.
 * The opening at a phase is the lowest 1 less the highest 0, and the height is
 * the opening at the best phase within +-0.5 UI, the middle of a flat top, as
 * in the lane's eye measurement. */
double eye_height(const double *values, const unsigned char *bits, int count, int steps, int *best)
{
    if (count <= 0 || steps < 4)
        return NAN;
    int phases = 2 * steps;
    double largest = 0.0;
    int ones = 0;
    for (int k = 0; k < count; k++) {
        ones += bits[k] != 0;
        for (int p = 0; p < phases; p++) {
            double value = values[(long)k * phases + p];
            if (!isfinite(value))
                return NAN;
            if (fabs(value) > largest)
                largest = fabs(value);
        }
    }
    if (ones == 0 || ones == count)
        return NAN;

    double opening[512];
    if (phases > 512)
        return NAN;
    for (int p = 0; p < phases; p++) {
        double low_one = INFINITY;
        double high_zero = -INFINITY;
        for (int k = 0; k < count; k++) {
            double value = values[(long)k * phases + p];
            if (bits[k] && value < low_one)
                low_one = value;
            if (!bits[k] && value > high_zero)
                high_zero = value;
        }
        opening[p] = low_one - high_zero;
    }

    double tolerance = 1e-9 * (largest > 1e-12 ? largest : 1e-12);
    int first = steps / 2;
    int stop = steps + steps / 2;
    for (int p = first + 1; p < stop; p++)
        if (opening[p] > opening[first])
            first = p;
    int last = first;
    while (last + 1 < stop && opening[last + 1] >= opening[first] - tolerance)
        last++;
    int middle = (first + last) / 2;
    if (best)
        *best = middle;
    return opening[middle];
}

/* ------------------------------------------------------------------------------
 * Worst case
 * ------------------------------------------------------------------------------ */
int worst_index(const double *values, int count, int highest)
{
    if (count <= 0)
        return -1;
    int worst = 0;
    for (int i = 0; i < count; i++) {
        if (!isfinite(values[i]))
            return -1;
        if (highest ? values[i] > values[worst] : values[i] < values[worst])
            worst = i;
    }
    return worst;
}

/* ==============================================================================
 * estimate.h  error-rate estimate, wander, eye and worst case
 * ============================================================================== */
#ifndef HAKRO_ESTIMATE_H
#define HAKRO_ESTIMATE_H

#ifdef __cplusplus
extern "C" {
#endif

#define ESTIMATE_OFFSETS 33      /* margins a bit, -0.5 to 0.5 UI */
#define ESTIMATE_SPLIT   16      /* interpolated steps between two offsets */
#define ESTIMATE_POINTS  ((ESTIMATE_OFFSETS - 1) * ESTIMATE_SPLIT + 1)

struct estimate {
    long   bits;
    double log_sum[ESTIMATE_POINTS];     /* ln of the summed error probability at each offset */
};

double log_q(double x);

void   estimate_init(struct estimate *estimate);
int    estimate_add(struct estimate *estimate, const double *margin_v, int count, double sigma_v);
int    estimate_bathtub(const struct estimate *estimate, double rj_ui, double *log10_ber, int count);
double estimate_log10_ber(const struct estimate *estimate, double rj_ui);
double estimate_offset_ui(int point);

double span(const double *values, long count);
double eye_height(const double *values, const unsigned char *bits, int count, int steps, int *best);
int    worst_index(const double *values, int count, int highest);

#ifdef __cplusplus
}
#endif

#endif

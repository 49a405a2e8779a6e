/* ==============================================================================
 * params.h  model parameter folder reader
 * ============================================================================== */
#ifndef HAKRO_PARAMS_H
#define HAKRO_PARAMS_H

#include <stddef.h>

#ifdef __cplusplus
extern "C" {
#endif

#define PARAMS_BANDS 32
#define PARAMS_FINES 128

int         params_load(const char *folder, char *error, size_t error_size);
void        params_free(void);
int         params_loaded(void);

int         params_set(const char *name, int index, double value);
int         params_count(const char *name);
double      params_value(const char *name, int index);
const char *params_text(const char *name);
double      params_ring_hz(int band, int fine);
int         params_pulse_length(const char *name);
double      params_pulse(const char *name, int index);

#ifdef __cplusplus
}
#endif

#endif

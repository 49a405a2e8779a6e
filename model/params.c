/* ==============================================================================
 * params.c  model parameter folder reader
 * ============================================================================== */
#include "params.h"

#include <ctype.h>
#include <errno.h>
#include <math.h>
#include <stdarg.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

enum kind { NUMBER, TEXT, FILENAME };

struct item_spec {
    const char *name;
    enum kind   kind;
    int         count;
    int         required;
    double      low;
    double      high;
};

/* ------------------------------------------------------------------------------
 * Accepted names
 * ------------------------------------------------------------------------------ */
static const struct item_spec SPECS[] = {
    {"corner",             TEXT,     1, 1, 0, 0},
    {"temp_c",             NUMBER,   1, 1, -60, 160},
    {"vdd",                NUMBER,   1, 1, 1.0, 2.2},
    {"ui_s",               NUMBER,   1, 1, 100e-12, 10e-9},
    {"ring_table",         FILENAME, 1, 1, 0, 0},
    {"prop_units",         NUMBER,   4, 1, -64, 64},
    {"prop_down_units",    NUMBER,   4, 1, -64, 64},
    {"ring_jitter_s",      NUMBER,   1, 1, 0, 20e-12},
    {"ring_tc_per_c",      NUMBER,   1, 1, -0.01, 0.01},
    {"ring_start_s",       NUMBER,   1, 1, 0, 1e-6},
    {"ring_settle_s",      NUMBER,   1, 1, 0, 1e-6},
    {"ring_jump",          NUMBER,   4, 1, -50, 50},
    {"clk_tree_s",         NUMBER,   1, 1, 0, 5e-9},
    {"quad_error_s",       NUMBER,   4, 1, -100e-12, 100e-12},
    {"div_delay_s",        NUMBER,   3, 1, 0, 5e-9},
    {"sampler_offset_v",   NUMBER,   4, 1, -0.2, 0.2},
    {"sampler_noise_v",    NUMBER,   1, 1, 0, 0.1},
    {"sampler_aperture_s", NUMBER,   1, 1, 0, 1e-9},
    {"deser_delay_s",      NUMBER,   1, 1, 1e-12, 6.4e-9},
    {"amp_gain",           NUMBER,   1, 1, 1e-3, 1000},
    {"amp_pole_hz",        NUMBER,   1, 1, 1e6, 1e12},
    {"amp_zero_hz",        NUMBER,   1, 1, 0, 1e8},
    {"amp_load_zero_hz",   NUMBER,   1, 1, 1e6, 1e12},
    {"amp_load_pole_hz",   NUMBER,   1, 1, 1e6, 1e12},
    {"amp_node_pole_hz",   NUMBER,   1, 1, 1e6, 1e12},
    {"amp_limit_v",        NUMBER,   1, 1, 1e-3, 10},
    {"buf_gain",           NUMBER,   1, 1, 1e-3, 1000},
    {"buf_pole_hz",        NUMBER,   1, 1, 1e6, 1e12},
    {"buf_limit_v",        NUMBER,   1, 1, 1e-3, 10},
    {"front_noise_v",      NUMBER,   1, 1, 0, 0.1},
    {"pulse_dt_s",         NUMBER,   1, 1, 0.1e-12, 100e-12},
    {"pulse_victim",       FILENAME, 1, 1, 0, 0},
    {"pulse_fext1",        FILENAME, 1, 1, 0, 0},
    {"pulse_fext2",        FILENAME, 1, 1, 0, 0},
    {"rj_rms_s",           NUMBER,   1, 0, 0, 100e-12},
};

#define SPEC_COUNT ((int)(sizeof SPECS / sizeof SPECS[0]))
#define MAX_VALUES 4
#define PULSE_NAMES 3

static const char *PULSES[PULSE_NAMES] = {"pulse_victim", "pulse_fext1", "pulse_fext2"};

struct item {
    int    present;
    int    line;
    double value[MAX_VALUES];
    char   text[256];
};

static struct {
    int     loaded;
    struct item items[SPEC_COUNT];
    double  ring_hz[PARAMS_BANDS][PARAMS_FINES];
    double *pulse[PULSE_NAMES];
    int     pulse_length[PULSE_NAMES];
} set;

/* ------------------------------------------------------------------------------
 * Helpers
 * ------------------------------------------------------------------------------ */
static int fail(char *error, size_t size, const char *format, ...)
{
    va_list args;
    va_start(args, format);
    if (error && size)
        vsnprintf(error, size, format, args);
    va_end(args);
    return -1;
}

static int spec_index(const char *name)
{
    for (int i = 0; i < SPEC_COUNT; i++)
        if (strcmp(SPECS[i].name, name) == 0)
            return i;
    return -1;
}

static int parse_number(const char *token, double *value)
{
    char *end;
    errno = 0;
    *value = strtod(token, &end);
    return errno == 0 && end != token && *end == '\0' && isfinite(*value);
}

static void strip_comment(char *line)
{
    char *hash = strchr(line, '#');
    if (hash)
        *hash = '\0';
}

static FILE *open_in(const char *folder, const char *name, char *path, size_t size)
{
    if (name[0] == '/')
        snprintf(path, size, "%s", name);
    else
        snprintf(path, size, "%s/%s", folder, name);
    return fopen(path, "r");
}

/* ------------------------------------------------------------------------------
 * params.txt
 * ------------------------------------------------------------------------------ */
static int read_items(const char *folder, char *error, size_t size)
{
    char path[4096];
    FILE *file = open_in(folder, "params.txt", path, sizeof path);
    if (!file)
        return fail(error, size, "%s: cannot open", path);

    char line[4096];
    int number = 0;
    int status = 0;
    while (status == 0 && fgets(line, sizeof line, file)) {
        number++;
        if (!strchr(line, '\n') && !feof(file)) {
            status = fail(error, size, "%s:%d: line too long", path, number);
            break;
        }
        strip_comment(line);
        char *tokens[MAX_VALUES + 2];
        int count = 0;
        for (char *token = strtok(line, " \t\r\n"); token; token = strtok(NULL, " \t\r\n")) {
            if (count == MAX_VALUES + 2) {
                count++;
                break;
            }
            tokens[count++] = token;
        }
        if (count == 0)
            continue;

        int index = spec_index(tokens[0]);
        if (index < 0) {
            status = fail(error, size, "%s:%d: unknown name '%s'", path, number, tokens[0]);
            break;
        }
        const struct item_spec *spec = &SPECS[index];
        struct item *item = &set.items[index];
        if (item->present) {
            status = fail(error, size, "%s:%d: '%s' given twice (first on line %d)", path, number,
                          spec->name, item->line);
            break;
        }
        if (count - 1 != spec->count) {
            status = fail(error, size, "%s:%d: '%s' needs %d value%s, got %d", path, number, spec->name,
                          spec->count, spec->count > 1 ? "s" : "", count - 1);
            break;
        }
        item->present = 1;
        item->line = number;
        if (spec->kind != NUMBER) {
            snprintf(item->text, sizeof item->text, "%s", tokens[1]);
            continue;
        }
        for (int k = 0; k < spec->count; k++) {
            double value;
            if (!parse_number(tokens[1 + k], &value)) {
                status = fail(error, size, "%s:%d: '%s' value '%s' is not a number", path, number,
                              spec->name, tokens[1 + k]);
                break;
            }
            if (value < spec->low || value > spec->high) {
                status = fail(error, size, "%s:%d: '%s' value %g outside %g to %g", path, number,
                              spec->name, value, spec->low, spec->high);
                break;
            }
            item->value[k] = value;
        }
    }
    if (status == 0 && ferror(file))
        status = fail(error, size, "%s: read error", path);
    fclose(file);
    if (status)
        return status;

    for (int i = 0; i < SPEC_COUNT; i++)
        if (SPECS[i].required && !set.items[i].present)
            return fail(error, size, "%s: '%s' is missing", path, SPECS[i].name);
    return 0;
}

/* ------------------------------------------------------------------------------
 * Tables
 * ------------------------------------------------------------------------------ */
static int read_ring_table(const char *folder, char *error, size_t size)
{
    char path[4096];
    const char *name = set.items[spec_index("ring_table")].text;
    FILE *file = open_in(folder, name, path, sizeof path);
    if (!file)
        return fail(error, size, "%s: cannot open ring table", path);

    char line[16384];
    int band = 0;
    int number = 0;
    int status = 0;
    while (status == 0 && fgets(line, sizeof line, file)) {
        number++;
        if (!strchr(line, '\n') && !feof(file)) {
            status = fail(error, size, "%s:%d: line too long", path, number);
            break;
        }
        strip_comment(line);
        int fine = 0;
        for (char *token = strtok(line, " \t\r\n"); token; token = strtok(NULL, " \t\r\n")) {
            double value;
            if (band >= PARAMS_BANDS) {
                status = fail(error, size, "%s:%d: more than %d bands", path, number, PARAMS_BANDS);
                break;
            }
            if (fine >= PARAMS_FINES) {
                status = fail(error, size, "%s:%d: more than %d fine codes", path, number, PARAMS_FINES);
                break;
            }
            if (!parse_number(token, &value) || value < 1e6 || value > 1e11) {
                status = fail(error, size, "%s:%d: '%s' is not a ring frequency in Hz", path, number, token);
                break;
            }
            set.ring_hz[band][fine++] = value;
        }
        if (status)
            break;
        if (fine == 0)
            continue;
        if (fine != PARAMS_FINES) {
            status = fail(error, size, "%s:%d: band %d holds %d fine codes, not %d", path, number, band,
                          fine, PARAMS_FINES);
            break;
        }
        band++;
    }
    fclose(file);
    if (status)
        return status;
    if (band != PARAMS_BANDS)
        return fail(error, size, "%s: %d bands, not %d", path, band, PARAMS_BANDS);
    return 0;
}

static int read_pulse(const char *folder, int which, char *error, size_t size)
{
    char path[4096];
    const char *name = set.items[spec_index(PULSES[which])].text;
    FILE *file = open_in(folder, name, path, sizeof path);
    if (!file)
        return fail(error, size, "%s: cannot open %s", path, PULSES[which]);

    int capacity = 4096;
    int length = 0;
    double *values = malloc(capacity * sizeof *values);
    char line[1024];
    int number = 0;
    int status = values ? 0 : fail(error, size, "out of memory");
    while (status == 0 && fgets(line, sizeof line, file)) {
        number++;
        strip_comment(line);
        char *token = strtok(line, " \t\r\n");
        if (!token)
            continue;
        double value;
        if (!parse_number(token, &value) || fabs(value) > 10.0 || strtok(NULL, " \t\r\n")) {
            status = fail(error, size, "%s:%d: not one voltage a line", path, number);
            break;
        }
        if (length == capacity) {
            capacity *= 2;
            double *grown = realloc(values, capacity * sizeof *values);
            if (!grown) {
                status = fail(error, size, "out of memory");
                break;
            }
            values = grown;
        }
        values[length++] = value;
    }
    fclose(file);

    double dt = set.items[spec_index("pulse_dt_s")].value[0];
    double ui = set.items[spec_index("ui_s")].value[0];
    if (status == 0 && length * dt < 4 * ui)
        status = fail(error, size, "%s: %d samples span less than 4 UI", path, length);
    if (status) {
        free(values);
        return status;
    }
    set.pulse[which] = values;
    set.pulse_length[which] = length;
    return 0;
}

/* ------------------------------------------------------------------------------
 * Load
 * ------------------------------------------------------------------------------ */
void params_free(void)
{
    for (int i = 0; i < PULSE_NAMES; i++)
        free(set.pulse[i]);
    memset(&set, 0, sizeof set);
}

int params_load(const char *folder, char *error, size_t size)
{
    params_free();
    if (read_items(folder, error, size) || read_ring_table(folder, error, size)) {
        params_free();
        return -1;
    }
    for (int i = 0; i < PULSE_NAMES; i++) {
        if (read_pulse(folder, i, error, size)) {
            params_free();
            return -1;
        }
    }

    // checks across items
    double ui = set.items[spec_index("ui_s")].value[0];
    if (set.items[spec_index("sampler_aperture_s")].value[0] > 0.5 * ui) {
        params_free();
        return fail(error, size, "sampler_aperture_s exceeds half a UI");
    }
    if (set.items[spec_index("pulse_dt_s")].value[0] > 0.25 * ui) {
        params_free();
        return fail(error, size, "pulse_dt_s exceeds a quarter UI");
    }
    int rj = spec_index("rj_rms_s");
    if (!set.items[rj].present) {
        set.items[rj].value[0] = 0.008 * ui;
        set.items[rj].present = 1;
    }
    set.loaded = 1;
    return 0;
}

int params_loaded(void)
{
    return set.loaded;
}

/* ------------------------------------------------------------------------------
 * Access
 * ------------------------------------------------------------------------------ */
// Every name is checked at load, so an access to an unknown name is a
// programming error and stops the run.
static const struct item *lookup(const char *name, int index)
{
    int i = spec_index(name);
    if (!set.loaded || i < 0 || !set.items[i].present || index < 0 || index >= SPECS[i].count) {
        fprintf(stderr, "params: no value %s[%d]\n", name, index);
        abort();
    }
    return &set.items[i];
}

// A command may set a value of a loaded folder before it builds a lane, for
// example to run without noise. The value must lie in the item's range.
int params_set(const char *name, int index, double value)
{
    int i = spec_index(name);
    if (!set.loaded || i < 0 || SPECS[i].kind != NUMBER || !set.items[i].present || index < 0
        || index >= SPECS[i].count || !isfinite(value) || value < SPECS[i].low || value > SPECS[i].high)
        return -1;
    set.items[i].value[index] = value;
    return 0;
}

int params_count(const char *name)
{
    int i = spec_index(name);
    return i < 0 ? 0 : SPECS[i].count;
}

double params_value(const char *name, int index)
{
    return lookup(name, index)->value[index];
}

const char *params_text(const char *name)
{
    return lookup(name, 0)->text;
}

double params_ring_hz(int band, int fine)
{
    if (!set.loaded || band < 0 || band >= PARAMS_BANDS || fine < 0 || fine >= PARAMS_FINES) {
        fprintf(stderr, "params: no ring table entry %d, %d\n", band, fine);
        abort();
    }
    return set.ring_hz[band][fine];
}

static int pulse_index(const char *name)
{
    for (int i = 0; i < PULSE_NAMES; i++)
        if (strcmp(PULSES[i], name) == 0)
            return i;
    fprintf(stderr, "params: no pulse %s\n", name);
    abort();
}

int params_pulse_length(const char *name)
{
    return set.pulse_length[pulse_index(name)];
}

double params_pulse(const char *name, int index)
{
    int i = pulse_index(name);
    if (!set.loaded || index < 0 || index >= set.pulse_length[i]) {
        fprintf(stderr, "params: %s has no sample %d\n", name, index);
        abort();
    }
    return set.pulse[i][index];
}

// ==============================================================================
// lane.cpp  one Verilated lane model and its host port
// ==============================================================================
#include "lane.h"

#include <cmath>
#include <cstdlib>

#include "Vmodel_top.h"
#include "Vmodel_top__Dpi.h"
#include "svdpi.h"
#include "verilated.h"

// ------------------------------------------------------------------------------
// Recording and the model's callbacks
// ------------------------------------------------------------------------------
Recording &recording()
{
    static Recording instance;
    return instance;
}

void Recording::clear_decisions()
{
    phase_ui.clear();
    estimate_init(&estimate);
    margin_count = 0;
    least_margin_v = 1e9;
    decisions = 0;
    wrong = 0;
    bad_records = 0;
}

static uint64_t current_seed = 1;
static int      current_mode = 0;
static bool     current_patterns = false;

extern "C" unsigned long long lane_seed()
{
    return current_seed;
}

extern "C" int far_end_mode()
{
    return current_mode;
}

extern "C" int far_end_patterns()
{
    return current_patterns ? 1 : 0;
}

extern "C" void model_fault(const char *message)
{
    recording().faults.emplace_back(message);
    std::fprintf(stderr, "model: %s\n", message);
}

extern "C" void record_margin(int offset, double margin_v)
{
    Recording &record = recording();
    if (offset != record.margin_count || offset >= ESTIMATE_OFFSETS) {
        record.bad_records++;
        return;
    }
    record.margin[offset] = margin_v;
    record.margin_count++;
}

extern "C" void record_decision(int, double phase_ui, double margin_v, double wander_v, double sigma_v,
                                double sigma_wander_v, int correct)
{
    Recording &record = recording();
    if (record.phases)
        record.phase_ui.push_back(phase_ui);
    record.decisions++;
    if (!correct)
        record.wrong++;
    if (record.margins) {
        double sigma = std::sqrt(sigma_v * sigma_v + sigma_wander_v * sigma_wander_v);
        if (record.margin_count != ESTIMATE_OFFSETS
            || estimate_add(&record.estimate, record.margin, ESTIMATE_OFFSETS, sigma) != 0)
            record.bad_records++;
        if (margin_v + wander_v < record.least_margin_v)
            record.least_margin_v = margin_v + wander_v;
        record.sigma_v = sigma_v;
        record.sigma_wander_v = sigma_wander_v;
    }
    record.margin_count = 0;
}

extern "C" void record_eye(int node, int bit_index, int phase, double value_v, int bit_value)
{
    Recording &record = recording();
    long index = ((long)node * record.eye_count + bit_index) * 128 + phase;
    if (node < 0 || node > 2 || bit_index < 0 || bit_index >= record.eye_count || phase < 0 || phase >= 128) {
        record.bad_records++;
        return;
    }
    record.eye[index] = value_v;
    if (node == 0 && phase == 0)
        record.eye_bits[bit_index] = (unsigned char)bit_value;
}

// ------------------------------------------------------------------------------
// Construction
// ------------------------------------------------------------------------------
Lane::Lane(const LaneSettings &settings)
    : context(new VerilatedContext), model(nullptr)
{
    current_seed = settings.seed;
    current_mode = 0;
    current_patterns = settings.lane_patterns;
    context->fatalOnError(false);
    context->fatalOnVpiError(false);
    model.reset(new Vmodel_top(context.get(), "lane"));
    tick_s = std::pow(10.0, context->timeprecision());

    Vmodel_top &top = *model;
    top.rst_n            = 0;
    top.addr             = 0;
    top.wr               = 0;
    top.wdata            = 0;
    top.prbs31           = settings.prbs31;
    top.data_ppm         = settings.data_ppm;
    top.ref_ppm          = settings.ref_ppm;
    top.ref_first_rise_s = settings.ref_first_rise_s;
    top.sj_uipp          = settings.sj_uipp;
    top.sj_hz            = settings.sj_hz;
    top.aggressor1_ui    = settings.aggressor_ui;
    top.aggressor2_ui    = settings.aggressor_ui;
    top.temp_c           = settings.temp_c;
    top.ring_drift_ppm   = 0.0;
    top.seed             = settings.seed;
    top.record           = 0;
    top.data_start_s     = settings.data_start_s;
    top.lane_mode        = 0;
    top.lane_en          = 0;
    top.lane_rst_n       = 0;
    top.eval();
}

Lane::~Lane()
{
    model->final();
}

double Lane::now() const
{
    return context->time() * tick_s;
}

// ------------------------------------------------------------------------------
// Time
// ------------------------------------------------------------------------------
void Lane::step_to(uint64_t ticks)
{
    context->time(ticks);
    model->eval();
    watch();
    if (trace && now() >= trace_next_s)
        trace_line();
}

void Lane::watch()
{
    Vmodel_top &top = *model;
    if (watch_armed && !watch_seen && (top.pup || top.pdn)) {
        watch_seen = true;
        watch_time_s = now();
        watch_band = top.band;
        watch_fine = top.fine;
    }
    if (ck0_rises && top.cycle != last_cycle)
        ck0_rises->push_back(now());
    last_cycle = top.cycle;
    if (last_lock && !top.lock)
        drops++;
    if (!last_lock && top.lock)
        rises++;

    if (!last_lock)
        seen.unlocked_s += now() - seen_s;
    if (last_running && !top.loop_running)
        seen.loop_stops++;
    if (top.loop_running && top.band != last_band)
        seen.band_moves++;
    if (top.lock && last_lock) {
        if (!seen.phase_seen || top.phase_ui < seen.phase_low_ui)
            seen.phase_low_ui = top.phase_ui;
        if (!seen.phase_seen || top.phase_ui > seen.phase_high_ui)
            seen.phase_high_ui = top.phase_ui;
        seen.phase_seen = true;
    }
    seen_s = now();
    last_lock = top.lock;
    last_running = top.loop_running;
    last_band = top.band;
}

void Lane::clear_watched()
{
    seen = Watched();
    seen_s = now();
}

void Lane::arm_watch()
{
    watch_armed = true;
    watch_seen = false;
}

bool Lane::top_lock() const
{
    return model->lock;
}

bool Lane::top_timeout() const
{
    return model->timeout;
}

// Runs for seconds, or until lock or timeout rises when stop_on_flag is set.
int Lane::run(double seconds, bool stop_on_flag)
{
    Vmodel_top &top = *model;
    uint64_t stop = context->time() + (uint64_t)std::llround(seconds / tick_s);
    bool lock_before = top.lock;
    bool timeout_before = top.timeout;
    top.eval();
    for (;;) {
        if (stop_on_flag && ((top.lock && !lock_before) || (top.timeout && !timeout_before)))
            return 1;
        if (!top.eventsPending()) {
            std::fprintf(stderr, "lane: nothing scheduled at %.9g s\n", now());
            std::exit(1);
        }
        uint64_t next = top.nextTimeSlot();
        if (next > stop) {
            step_to(stop);
            return 0;
        }
        step_to(next);
    }
}

// ------------------------------------------------------------------------------
// Host port
// ------------------------------------------------------------------------------
// A write is taken on a refclk rise, so wr is held until one has passed.
void Lane::write(unsigned address, uint32_t value)
{
    Vmodel_top &top = *model;
    top.addr = address;
    top.wdata = value;
    top.wr = 1;
    top.eval();
    bool last = top.refclk;
    for (;;) {
        if (!top.eventsPending()) {
            std::fprintf(stderr, "lane: nothing scheduled during a host write at %.9g s\n", now());
            std::exit(1);
        }
        uint64_t next = top.nextTimeSlot();
        step_to(next);
        if (top.refclk && !last)
            break;
        last = top.refclk;
    }
    top.wr = 0;
    top.eval();
}

uint32_t Lane::read(unsigned address)
{
    Vmodel_top &top = *model;
    unsigned kept = top.addr;
    top.addr = address;
    top.eval();
    uint32_t value = top.rdata;
    top.addr = kept;
    top.eval();
    return value;
}

void Lane::reset(double seconds)
{
    model->rst_n = 0;
    run(seconds);
    model->rst_n = 1;
    run(seconds);
}

static void host_write(void *context, unsigned address, uint32_t value)
{
    static_cast<Lane *>(context)->write(address, value);
}

static uint32_t host_read(void *context, unsigned address)
{
    return static_cast<Lane *>(context)->read(address);
}

static int host_wait(void *context, double seconds, int stop_on_flag)
{
    return static_cast<Lane *>(context)->run(seconds, stop_on_flag != 0);
}

static double host_now(void *context)
{
    return static_cast<Lane *>(context)->now();
}

struct host Lane::host()
{
    struct host port = {this, host_write, host_read, host_wait, host_now};
    return port;
}

// ------------------------------------------------------------------------------
// Transistor lane's loop
// ------------------------------------------------------------------------------
// rx_logic stays in reset while the lane's own loop drives the ring.
void Lane::lane_loop(const LaneLoop &loop)
{
    Vmodel_top &top = *model;
    top.rst_n                = 0;
    top.lane_mode            = 1;
    top.lane_band            = loop.band;
    top.lane_fine            = loop.fine;
    top.lane_acq_length      = loop.acq_length;
    top.lane_switch_cycle    = loop.switch_cycle;
    top.lane_kp_acq          = loop.kp_acq;
    top.lane_kp_track        = loop.kp_track;
    top.lane_threshold_acq   = loop.threshold_acq;
    top.lane_threshold_track = loop.threshold_track;
    top.eval();
}

void Lane::lane_enable(bool on)
{
    model->lane_en = on;
    model->eval();
}

void Lane::lane_release(bool released)
{
    model->lane_rst_n = released;
    model->eval();
}

bool Lane::lane_tracking() const
{
    return model->lane_tracking;
}

unsigned Lane::fine_code() const
{
    return model->fine;
}

// ------------------------------------------------------------------------------
// Bench controls
// ------------------------------------------------------------------------------
void Lane::set_record(bool phases, bool margins)
{
    recording().phases = phases;
    recording().margins = margins;
    model->record = (phases || margins ? 1 : 0) | (margins ? 2 : 0);
    model->eval();
}

void Lane::set_temperature(double temp_c)
{
    model->temp_c = temp_c;
    model->eval();
}

void Lane::set_jitter(double uipp, double hz)
{
    model->sj_uipp = uipp;
    model->sj_hz = hz;
    model->eval();
}

void Lane::set_aggressors(double ui)
{
    model->aggressor1_ui = ui;
    model->aggressor2_ui = ui;
    model->eval();
}

void Lane::set_far_end(FarEnd mode)
{
    switch (mode) {
    case FarEnd::prbs7:  current_mode = 0; model->prbs31 = 0; break;
    case FarEnd::prbs31: current_mode = 0; model->prbs31 = 1; break;
    case FarEnd::random: current_mode = 1; break;
    case FarEnd::idle:   current_mode = 2; break;
    case FarEnd::still:  current_mode = 3; break;
    }
    model->eval();
}

void Lane::set_ring_drift(double ppm)
{
    model->ring_drift_ppm = ppm;
    model->eval();
}

// ------------------------------------------------------------------------------
// Trace
// ------------------------------------------------------------------------------
void Lane::trace_to(std::FILE *file, double interval_s)
{
    trace = file;
    trace_interval_s = interval_s;
    trace_next_s = now();
    if (trace)
        std::fprintf(trace, "# time_us count count_log2 band fine phase_ui lock timeout\n");
}

void Lane::trace_line()
{
    Vmodel_top &top = *model;
    std::FILE *file = trace;
    trace = nullptr;
    uint32_t count = read(REG_COUNT);
    trace = file;
    std::fprintf(trace, "%.4f %u %u %u %u %.4f %u %u\n", now() * 1e6, count & 0xFFFFu, (count >> 16) & 0xFu,
                 (unsigned)top.band, (unsigned)top.fine, top.phase_ui, (unsigned)top.lock,
                 (unsigned)top.timeout);
    while (trace_next_s <= now())
        trace_next_s += trace_interval_s;
}

// ------------------------------------------------------------------------------
// Eye scan
// ------------------------------------------------------------------------------
void Lane::eye_scan(double aggressor_ui)
{
    Recording &record = recording();
    record.eye_count = 2000;
    record.eye.assign(3L * record.eye_count * 128, NAN);
    record.eye_bits.assign(record.eye_count, 0);
    std::string name = std::string(model->name()) + ".model_top.receiver";
    svScope scope = svGetScopeFromName(name.c_str());
    if (!scope) {
        std::fprintf(stderr, "lane: no receiver scope for the eye scan\n");
        std::exit(1);
    }
    svSetScope(scope);
    ::eye_scan(aggressor_ui);
}

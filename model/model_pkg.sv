// ==============================================================================
// model_pkg.sv  parameter access and seeded noise for the models
// ==============================================================================
package model_pkg;
    timeunit 1ns;
    timeprecision 1fs;

    // ------------------------------------------------------------------------
    // Parameter folder (model/params.c)
    // ------------------------------------------------------------------------
    import "DPI-C" function real params_value(input string name, input int index);
    import "DPI-C" function real params_ring_hz(input int band, input int fine);
    import "DPI-C" function int  params_pulse_length(input string name);
    import "DPI-C" function real params_pulse(input string name, input int index);

    // ------------------------------------------------------------------------
    // Harness hooks (model/harness.cpp)
    // ------------------------------------------------------------------------
    import "DPI-C" function void model_fault(input string message);
    import "DPI-C" function void record_margin(input int offset, input real margin_v);
    import "DPI-C" function void record_decision(input int sampler, input real phase_ui, input real margin_v,
                                                 input real wander_v, input real sigma_v,
                                                 input real sigma_wander_v, input int correct);
    import "DPI-C" function void record_eye(input int node, input int bit_index, input int phase,
                                            input real value_v, input int bit_value);

    localparam real NS = 1e-9;

    // signal nodes of the pulse tables
    localparam int NODE_PAD = 0;     // pads
    localparam int NODE_AMP = 1;     // after the amplifier pole
    localparam int NODE_BUF = 2;     // after the buffer pole
    localparam int NODE_DEC = 3;     // averaged over the sampler aperture

    // $realtime is copied to a variable first, because Verilator truncates it
    // to whole time units inside a larger expression.
    function automatic real now_s();
        real time_ns;
        time_ns = $realtime;
        return time_ns * NS;
    endfunction

    function automatic real magnitude(input real x);
        return (x < 0.0) ? -x : x;
    endfunction

    // ------------------------------------------------------------------------
    // Seeded generator
    // ------------------------------------------------------------------------
    // xorshift64* seeded through splitmix64, so that every stream of a run
    // is fixed by the run's seed and the stream's own number.
    function automatic longint unsigned seed_state(input longint unsigned seed, input int stream);
        longint unsigned z;
        z = seed + 64'h9E3779B97F4A7C15 * longint'(stream + 1);
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        z = z ^ (z >> 31);
        return (z == 0) ? 64'h1 : z;
    endfunction

    function automatic real uniform(inout longint unsigned state);
        state = state ^ (state >> 12);
        state = state ^ (state << 25);
        state = state ^ (state >> 27);
        return (real'((state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian(inout longint unsigned state);
        real radius;
        real angle;
        radius = $sqrt(-2.0 * $ln(uniform(state)));
        angle  = 6.283185307179586 * uniform(state);
        return radius * $cos(angle);
    endfunction

endpackage

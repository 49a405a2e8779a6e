.. ==============================================================================
.. model.rst  real-number lane model, harness and logic bench
.. ==============================================================================

==========
Lane Model
==========

1. Design
=========

The lane model runs the real rx_logic RTL around real-number SystemVerilog models of the far end, the channel,
the amplifier and buffer, the four samplers, the ring with its clock tree and divider, the deserialiser and the
reference clock. Verilator compiles the models, the logic and a C++ harness into one program, hakro_model. C
training code (model/train.c) sets the logic's registers through the host port and reads back band, fine, lock
and the flags, as a host would.

The model is evaluated at the ring's sampling instants, not on a fixed time step. The ring is a phase accumulator
that computes the time of each quarter cycle from its codes. At each sampler clock edge the far end's bits, each
with its own start time, are summed through the pulse responses to give the signal at that instant. Each sampler
adds its offset and a seeded Gaussian noise and decides. The decisions enter a behavioural deserialiser, whose
word drives rx_logic, and rx_logic drives the ring's codes. Everything between the pads and the decision is
therefore evaluated once for each sample, and the run's length is set by counts of cycles and bits alone.

Every model reads its parameters from a parameter folder (section 3) through DPI, and checks what it relies on
with assertions. A failed assertion is reported as a model fault, and every command prints ``model_faults`` and
returns a non-zero status when it is not 0.

The block diagram shows the models and the signals between them.

.. code-block:: text

   model_far_end ─ bits, start times ─ model_channel ─ model_front ─ model_sampler x4 ─ model_deser ─ q[15:0]
      (victim, 2 aggressors)            (pulses)       (zero, poles,   (offset, noise,     (word order)    │
                                                        limits)         aperture)                          ▼
   model_refclk ─ refclk ───────────────────────────────────────────────────────────────────────────► rx_logic
   model_ring ─ ck0/90/180/270 at the sampler pins ─ model_divider ─ ck312, ck156, ck78 ──────────────► (RTL)
        ▲                                                                                                  │
        └──────────────────────────── en, band, fine, pup, pdn, kp ────────────────────────────────────────┘

2. Models
=========

2.1 Far End and Reference
-------------------------

model_far_end holds the victim's PRBS7 or PRBS31 and the two aggressors' own PRBS9 and PRBS15, each from the
seeds of the lane's drivers. Bit n of the victim starts at

   t_n = g_n + (A / 2) UI sin(2 pi f_sj g_n),   g_(n+1) = g_n + ui_s / (1 + ppm 1e-6)

where A is the sinusoidal jitter in UIpp. Each aggressor starts its bit n a fixed fraction of a UI after the
victim's (its own phase). The aggressors are lanes of the same far die, so they share the victim's rate and
sinusoidal jitter. model_refclk gives a reference of 1 / (16 ui_s) x (1 + ppm_ref 1e-6), which is 78.125 MHz at
1.25 Gb/s, with its first rise at a set time.

2.2 Channel
-----------

model_channel resamples each pulse file to 128 points a UI and sums

   v(t) = sum_s sum_n b_s,n p_s(t - t_s,n),   b = +1 or -1

over the victim and both crosstalk pulses, as the folder format defines them. The pulse is zero before the bit
starts and after the end of its file. An assertion requires the victim pulse to end below 2% of its peak and the
bit history to outlast the pulse.

2.3 Amplifier and Buffer
------------------------

The amplifier and buffer are referred to the pads. The amplifier pole and then the buffer pole are applied to
each pulse table, exactly for a signal linear between table points, so the channel gives the linear signal x at
the pads, at the amplifier output and at the buffer output. The limits then act as

   v_amp = L_a tanh(G_a x_amp / L_a),   v_smp = L_b tanh(G_b v_amp(x_buf) / L_b)

with G and L the gains and limits of the folder. Both poles come before either limit, which is exact while neither
limits and keeps the sign of every decision.

The buffer's input impedance rises with frequency, so the amplifier's own node peaks (at ss, 2.5 at mid band and
5.2 at 2 GHz) while the cascade to the samplers stays flat. The cascade keeps the single amplifier pole above, and
x_amp, which only the amplifier eye reads, takes its own response from the pads,

   H_amp(s) = (1 + s/w_z) / (1 + s/w_p) / (1 + s/w_a)^2,   w_z <= w_p

the shelf being applied as k x - (k - 1) x filtered by the pole w_p, with k = w_p / w_z. The bench model fits
w_z, w_p and w_a to the node's log magnitude from mid band to four times the Nyquist frequency. The node's gain also
rises once the buffer clips (the limit fit's large-signal G_a is 1.3 to 1.4 times the small-signal one), which the
model leaves out, so the amplifier eye stays below the transistor lane's (section 10).

The coupling zero removes the low-passed pad level w from the amplifier input. The corner lies far below the bit
rate, so w moves once a bit as

   w_n = h w_(n-1) + (1 - h) sum_s b_s,n dc_s,   h = exp(-UI 2 pi f_z)

where dc_s is the level of a long run of +1 on source s. This is the baseline wander of the bit stream. For random
data its rms is sqrt(sum_s dc_s^2 (1 - h) / (1 + h)).

2.4 Samplers
------------

Each sampler averages its input over sampler_aperture_s, centred on its clock edge (Simpson's rule on three
points, applied to the pulse tables). Sampler j decides 1 when v_smp + offset_j + n > 0, where n is drawn from its
own seeded Gaussian stream with sampler_noise_v rms. The front end's noise front_noise_v is referred to the pads
by the chain's small-signal gain G_a G_b and added to x before the limits.

2.5 Ring, Clock Tree and Divider
--------------------------------

model_ring integrates the frequency

   f_t = T(band, fine + pup prop_units[kp] - pdn prop_down_units[kp]) (1 + ring_tc_per_c (T_die - temp_c))

where T is the ring table, linear between fine codes and extended past 0 and 127 by the end step. Both unit
counts carry their sign, so a proportional segment that slows the ring on pup is modelled as it is and the loop
diverges. When a code changes f_t, the frequency moves at once by ring_jump[kp] times the change and then
settles as f_t + (f_0 - f_t) exp(-s / ring_settle_s), and each quarter cycle is solved from that curve by
Newton's method. A jump of 0 is a plain lag, and one above 1 is the overshoot that the ring shows on every pup
and pdn edge (section 3.1). The jump of the present kp also acts on a fine code step, which the proportional deck
does not measure. Each quarter adds a Gaussian period error of ring_jitter_s / 2, so the period
jitter is ring_jitter_s rms and the phase is a random walk. The sampler clock of phase j rises clk_tree_s plus
quad_error_s[j] after its ring node. The codes are read at each clock pin edge. The ring starts ring_start_s after
en rises and stops when en falls. An assertion holds pup and pdn never both high.

model_divider toggles ck312 on each ck0 rise, ck156 on each ck312 rise and ck78 on each ck156 rise, each edge
div_delay_s after the ck0 rise behind it. It has no reset and starts from a state set by the seed.

2.6 Deserialiser
----------------

model_deser gives the word of the circuit's own order (Samplers, section 2). When a ck156 rise is raised by ck0 rise
n, q changes deser_delay_s after ck0 rise n + 2, to the d0, d1, e0 and e1 samples of ck0 cycles n - 2 to n + 1. The
change follows ck0 because the deserialiser's last latches are clocked by the ring, so a slow band does not leave
a sample untaken. An assertion
requires every one of those samples to have been taken when q changes.

3. Parameters
=============

A parameter folder holds params.txt and the ring table and pulse files it names. Every line of params.txt is
``name value ...`` in SI units, and ``#`` starts a comment in every file of the folder. A name that is unknown,
missing or given twice, a value that is not a finite number or lies outside its range, a ring table that is not
32 lines of 128 frequencies, or a pulse file that is not one voltage a line of at least 4 UI, stops the program
with a message. The names are listed in the table below with the design values of tests/cases/model_typical.

.. list-table::
   :header-rows: 1
   :widths: 22 8 22 48

   * - Name
     - Values
     - Design value
     - Source of the design value
   * - corner, temp_c, vdd
     - 1 each
     - tt, 25, 1.8
     -
   * - ui_s
     - 1
     - 800 ps
     - 1.25 Gb/s
   * - ring_table
     - file
     - 520 to 740 MHz
     - period linear in band, 560 ppm a fine code (Architecture 3.3)
   * - prop_units, prop_down_units
     - 4 each
     - 1, 3, 5, 7
     - 1 + 2 kp (Ring Oscillator 1), for pup and for pdn
   * - ring_jitter_s
     - 1
     - 0.5 ps
     - period jitter budget (Architecture 3.2)
   * - ring_tc_per_c
     - 1
     - -860 ppm/K
     - band 0 at fine 0 from -40 to 125 C (Ring Oscillator 5)
   * - ring_start_s
     - 1
     - 9.43 ns
     - worst start from a supply ramp (Ring Oscillator 5)
   * - ring_settle_s
     - 1
     - 2.4 ns
     - 5.51 ns to 10% of a proportional step (Ring Oscillator 5)
   * - ring_jump
     - 4
     - 0, 0, 0, 0
     - a plain lag at every kp, design value
   * - clk_tree_s
     - 1
     - 100 ps
     - two clk_buf inverters, estimate
   * - quad_error_s
     - 4
     - 0, 3.5, 0, 3.5 ps
     - alternating quarter error (Ring Oscillator 5)
   * - div_delay_s
     - 3
     - 150, 300, 450 ps
     - ripple divider, estimate
   * - sampler_offset_v
     - 4
     - 10, -10, 10, -10 mV
     - offset sigma budget (Architecture 2)
   * - sampler_noise_v
     - 1
     - 1 mV
     - StrongARM decision noise, estimate
   * - sampler_aperture_s
     - 1
     - 40 ps
     - aperture and setup budget of 0.05 UI (Architecture 3.2)
   * - deser_delay_s
     - 1
     - 0.33 ns
     - q change after ck0 rise n + 2 (Samplers 4)
   * - amp_gain, amp_pole_hz, amp_zero_hz, amp_limit_v
     - 1 each
     - 2.93, 1.5 GHz, 79.2 kHz, 0.45 V
     - gain and corner from Front End 3, pole and limit estimates
   * - amp_load_zero_hz, amp_load_pole_hz, amp_node_pole_hz
     - 1 each
     - 1.5 GHz, 1.5 GHz, 3 GHz
     - no shelf; the amplifier node's own response, read only by the amplifier eye (estimates)
   * - buf_gain, buf_pole_hz, buf_limit_v
     - 1 each
     - 4.71, 2 GHz, 1.52 V
     - gain and limit from Front End 3, pole estimate
   * - front_noise_v
     - 1
     - 2 mV
     - amplifier and buffer noise at the sampler input, estimate
   * - pulse_dt_s, pulse_victim, pulse_fext1, pulse_fext2
     - 1 each
     - 5 ps, files
     - 150 mV drive with 60 ps edges, 4 dB at 625 MHz (3 dB skin loss), FEXT -26 dB at 625 MHz
   * - rj_rms_s (optional)
     - 1
     - 6.4 ps
     - random jitter of the estimate, default 0.008 UI (Architecture 3.2)

model/design_params.py writes the design folder (``make model-params``), and its files say so in their first
lines. These are design values and estimates, not simulations at a corner. The folder that the model bench uses at
each corner is written from the block benches. Its divider and deserialiser delays come from the timing deck
(benches/blocks/timing.sp), whose divided clocks carry the logic's clock-tree roots and route (cells/clk_roots.sp),
so div_delay_s is taken at the receiver's ports.

3.1 Proportional Steps at a Corner
----------------------------------

The model bench takes prop_units, prop_down_units, ring_settle_s and ring_jump from its own ring deck,
benches/blocks/prop.sp, at the model's start code (the code nearest half the bit rate, as the timing deck uses).
The loop tracks near that code, and the step in ppm depends on the DAC's base current and the band's load, so the
ring_prop bench's band 15 and fine 64 would describe another operating point. The deck holds the ring and its
eight clock buffers as the receiver's top level instantiates them (the lines are copied from hakro_rx.sp, so a
slip in how the top level wires pup, pdn or kp reaches the model), rx_bias, and a sampler clock pin load on every
buffer. For each kp from 0 to 3 it sets kp, waits 20 ns, raises pup, moves from pup to pdn and drops pdn, each
level held 14 ns. The largest time step is 20 ps, which moved the steps by under 1.3% and the lags by under 2%
against 10 ps at tt.

Each level is fitted from 4 ns after its edge (8 ns after a kp change) to the next edge as a settled frequency
with one decaying tail, on the ring's crossings in both directions. The settled levels give the up and down steps of each kp, and the tails
give ring_settle_s as their median time constant. An edge's lag is how much later its settled phase lies than
that of an ideal step at the edge. The ring overshoots every pup and pdn edge and then settles, so the lag is
negative. The model's response (a jump of j times the step that settles with tau) leaves the lag (1 - j) tau, so
each kp's ring_jump is 1 less its edges' lag over ring_settle_s, with the edges weighted by the square of their
steps. The bench also prints the time at which the kp = 1 edges that switch one group are within 10% of their
step (prop_settle_ns), as the ring_prop bench takes it, and the deck's time points, iterations and CPU time.

A kp change alone, with pup and pdn low, kicks the ring by up to 1.8% (tt, kp 1 to 2) for a few ns and moves no
settled level. The model leaves that kick out, so the switch from acquisition to tracking carries no phase step
in the model.

4. Noise and Jitter
===================

The model assumes the noise and jitter in the table below and no other. Each figure is a parameter, so its value
at a corner comes from that corner's folder.

.. list-table::
   :header-rows: 1
   :widths: 26 20 54

   * - Figure
     - Parameter
     - Use
   * - ring period jitter
     - ring_jitter_s
     - simulated, a Gaussian of ring_jitter_s / 2 each quarter cycle, random walk in phase
   * - sampler decision noise
     - sampler_noise_v
     - simulated at every decision, and as a Gaussian tail in the estimate (pad-referred by the chain's slope at
       the threshold)
   * - front-end noise
     - front_noise_v
     - simulated at every decision referred to the pads by G_a G_b, and as a Gaussian tail in the estimate
   * - baseline wander
     - amp_zero_hz
     - simulated as w_n, and in the estimate as a Gaussian of the random-data rms of section 2.3
   * - random jitter
     - rj_rms_s
     - not simulated, a Gaussian over the sampling instant in the estimate only
   * - sinusoidal jitter
     - command option
     - simulated at the far end, 0.3 UIpp at 1 MHz in the error-rate run

The far end has no random jitter of its own in the simulation, so rj_rms_s stands for it and for the ring's jitter
together. The ring's jitter is therefore counted both in the simulated phase and in the Gaussian, which errs on the
side of a higher rate.

5. Harness
==========

5.1 Build
---------

``make -f mk/model.mk model`` builds build/model/hakro_model from model/, rtl/ and the C sources, and
``MODEL_BUILD=folder`` builds it elsewhere, such as a sign-off run folder. The build uses Verilator with
``--timing`` and gcc without -march=native. ``make model-logic-bench`` builds a second copy under
MODEL_BUILD/bench in which model/rx_sync_random.sv replaces rtl/rx_sync.sv, and runs the logic bench (section 7)
on MODEL_PARAMS (default tests/cases/model_typical).

5.2 Commands
------------

The harness is called as ``hakro_model FOLDER COMMAND [--option value ...]``. Every figure is printed as a line
``name = number``, and nothing else goes to stdout. Messages go to stderr. A folder that cannot be read ends the
program with status 2, an unknown option with status 2, and a model fault with status 1. The commands are listed
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 36 50

   * - Command
     - Options (default)
     - Figures
   * - train
     - --ppm far end against the reference (300), --ref-ppm (0), --band starting band (0), --seed (1), --prbs 7
       or 31 (7), --temp die temperature (the folder's), --limit-us (200), --hold-us after lock (5), --trace FILE
     - lock, lock_time_us, timeout, timeout_step, band, fine, searches, handover_us, handover_error_steps,
       lock_held, prbs_errors_after_lock, model_decision_errors, sim_us, model_faults
   * - lock-sweep
     - --ppm (300), --seed (1), --limit-us (200), --hold-us (2), --runs FILE
     - lock_time_us (worst), unlocked_runs, lock_lost_runs, runs, ref_ppm, handover_error_steps (worst),
       sweep_sim_us, model_faults
   * - error-rate
     - --ppm (300), --seed (1), --phases aggressor phases (8), --settle-us (2), --record-us each phase (8),
       --wander-us (10), --sj-uipp (0.3), --sj-hz (1e6), --limit-us (200), --bathtub FILE, --phases-file FILE
     - lock, ber, log10_ber, ber_bits, ber_bits_all, worst_ppm, worst_aggressor_ui, wander_uipp, wander_bits,
       wander_noise_uipp, wander_noise_bits, wander_sj_uipp, wander_sj_bits, margin_pad_mv, margin_bits,
       noise_pad_uv, wander_sigma_pad_uv, rj_ui,
       model_decision_errors, prbs_errors_after_lock, lock_held, eye_pad_mv, eye_amp_mv, eye_smp_mv and the same
       with _worst, eye_bits, sim_us, model_faults
   * - bench
     - --seed (1), --only group, --drift-us (1000), --verbose 0 or 1
     - one case_NAME = 1 or 0 a case, drift_searches, cases, failures, unreachable_timeout_flag
   * - lane
     - --band, --fine, --stop-ns (all three needed), --enable-ns (1), --reset-ns (24), --data-ns (2),
       --acq-cycles (25), --switch-cycle (0), --kp-acq (3), --kp-track (1), --threshold-acq (8),
       --threshold-track (32), --seed (1), --edges FILE (needed)
     - ck0_rises, tracking_ns, fine_end, sim_us, model_faults

train, lock-sweep and error-rate also take --kp-acq, --kp-track, --threshold-acq, --threshold-track, --acq-length
and --tolerance, which replace the training code's register values.

The trace file of train holds a line every 20 ns: time (us), COUNT's count and window log2, band, fine, the latest
data sampling phase (UI) and lock and timeout. The lock time is taken from the refclk rise that registers
CONTROL.start to the rise of lock. The hand-over is the first pup or pdn after start, and its error is the ring
table's frequency at the codes then against 8 x refclk, in fine steps of the band nearest the target.

lock-sweep trains from every one of the 32 starting bands at +ppm and -ppm, 64 runs. The reference is set half a
fine step between two codes of the band whose code lies nearest fine 64, so that no code matches it exactly and
the hand-over error cannot be below half a step. A run that does not lock counts as its whole limit in
lock_time_us, and after lock each run holds for --hold-us and counts in lock_lost_runs if lock falls.

error-rate trains on PRBS7 at +ppm and again at -ppm, and after lock the far end sends random data with the
checker left on PRBS7, as a lane carries traffic. At each offset it first trains a lane with every simulated
noise of section 4 at zero and measures the sampling phase of every data decision for --wander-us after
--settle-us (wander_uipp). It then trains a second lane with the folder's noise, measures the same again
(wander_noise_uipp), turns on the sinusoidal jitter and records every data decision for --record-us at each
aggressor phase k / phases UI, both aggressors together, after --settle-us of settling. Every figure is the worse
of the two offsets, and the bathtub file belongs to the worst offset and phase.

lane is the model's replica of the transistor lane. rx_logic stays in reset, and the lane's own loop wrapper
(model/model_lane_loop.sv around rx_loop) drives the ring from the held band and fine codes, as
benches/cosim/lane_loop.sv does in ngspice. The ring is enabled at --enable-ns, the loop's reset is released at
--reset-ns, and the far end leaves its balanced start at --data-ns with the lane's own PRBS7 and aggressor patterns
from their seeds, aligned and at 0 ppm, with no sinusoidal jitter. The loop runs --acq-cycles ck156 cycles of
acquisition. Both integral thresholds change from --threshold-acq to --threshold-track at --switch-cycle, counted
as rx_loop_filter counts its acquisition cycles (the first ck156 rise after the loop's reset synchroniser releases
is cycle 1), or with tracking when it is 0. The ring's jitter, the samplers' and front end's noise and the sampler
offsets are set to zero, because ngspice adds no noise in a transient run and the lane's samplers hold no
mismatch. The time of every ck0 rise at the 0 degree sampler's clock pin goes to the edges file, and
hakro.model_bench.lane_wander reads it back and gives the peak-to-peak wander of those rises against the far
end's bit grid (data start plus k UI) over a window, in UI, with the number of rises it spans. The divider starts
from the state set by the seed, which need not be the transistor divider's.

5.3 Training
------------

The training code computes its register values from the folder, as listed in the next table, and writes them
before it writes CONTROL.start with the starting band.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Register field
     - Value at 0.35 MHz a step
     - Rule
   * - final_log2, fine_log2, band_log2
     - 10, 8, 6
     - final window the shortest in which a fine step is at least 2 counts, then 4 and 16 times shorter
   * - target
     - 4096
     - 4 x 2^final_log2
   * - tolerance
     - 8
     - (300 ppm + 2 fine steps) of the target, rounded up, plus 2 counts
   * - lock_log2, repeats
     - 8, 3
     -
   * - acq_length, kp_acq, kp_track, threshold_acq, threshold_track
     - 625, 3, 1, 8, 32
     - 4 us of acquisition at about 4000 ppm, tracking at 3 fine steps
   * - ring_start, step, lock time-outs
     - 4, 80, 128
     - in units of 16 refclk cycles, a step covering the final window and 256 cycles more

6. Error-Rate Estimate
======================

At each recorded data decision the model takes the pad-referred margin s (x - theta) at 33 shifts of the sampling
instant from -0.5 to 0.5 UI, where s is the sign of the bit sent, x the aperture-averaged linear signal without
the wander, and theta the sampler's threshold referred to the pads. The harness interpolates the margins to 513
points and adds Q(m / sigma) at each point, with sigma the root sum of squares of the pad-referred noise and the
wander's rms. The sum over N decisions, divided by N, is the error rate against a fixed shift of the sampling
instant. The random jitter rj_rms_s is then convolved over the shifts by the trapezoid rule, with a shift beyond
half a UI counted as an error probability of 1/2. The bathtub file holds log10 of the result at every shift, and
ber is its value at no shift.

The recorded decisions carry the sampling phase as the loop placed it, with its limit cycle, the sinusoidal jitter's
residue and the ring's jitter, and the margins carry the ISI, the crosstalk at its phase and the offsets. The
Gaussian tails carry what a run of some ten thousand bits cannot show. The result is an estimate of the rate with
those figures, and the number of decisions behind it is printed beside it (ber_bits). Rates below 1e-300 are
printed as 1e-300, and log10_ber gives the exponent. The sums are kept as logarithms, so no term underflows.

wander_uipp is the peak-to-peak sampling phase of the data decisions in tracking without sinusoidal jitter and
without noise, measured from the victim pulse's peak at the decision node. It is the loop's limit cycle over the
whole delay from sample to DAC, because the deserialiser, the logic's registers and the ring's response are all
in the loop, and it is the figure that the project's wander row holds. The timing budget of the Architecture
(section 3.2) counts the random jitter apart from the limit cycle. wander_noise_uipp is the same with the
folder's ring jitter, sampler noise and front-end noise, and wander_sj_uipp adds the sinusoidal jitter to that. margin_pad_mv is the smallest pad-referred margin at the
loop's sampling instants, with the simulated wander and without noise, over every recorded decision.

The eye heights follow the lane's eye measurement (hakro/eye.py): the lane's PRBS7 and aggressor patterns at the
nominal rate without jitter or wander, 2000 bits folded at 64 phases a UI over +-1 UI around the victim pulse's
peak at each node, and the height of the inner opening at the best phase within +-0.5 UI. The pads, the amplifier
outputs and the sampler inputs are scanned with the aggressors aligned (the phase the transistor lane uses) and at
the worst aggressor phase of the estimate.

7. Logic Bench
==============

The logic bench closes the logic's loops around the model, with every rx_sync replaced by a model that gives each
changing bit a seeded random extra capture cycle. It prints one line a case, ``failures`` and
``unreachable_timeout_flag``. A case passes only with no model fault. The cases are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 24 10 66

   * - Group
     - Cases
     - Pass
   * - lock
     - 64
     - from every starting band at +300 and -300 ppm: lock within 200 us, held for 5 us with no new checker error
   * - unreachable
     - 4
     - reference at 1.1 times the top of the table, 0.9 times its bottom, and 400 ppm beyond each end: time-out
       flag set with lock never asserted, within 1 ms
   * - decision
     - 254
     - target at each band's fine-64 frequency (each band trial, and the choice of the nearer slope count) and
       at the midpoint of neighbouring bands (the band pick), each at +300 and -300 ppm and two codes (one code
       at a midpoint) either side, and two codes inside each end of the range: lock held as above and a
       hand-over error of at most 2 fine steps
   * - count
     - 4
     - manual codes one fine step above and below the target with the far end there: the final count on the
       right side of the target, and lock with the tolerance of section 5.3, or the flag at the final check
       (step 4) with the tolerance set below a step's counts less 2
   * - phase
     - 8
     - reference's first rise swept over a ck312 period at 0 ppm: lock held and three tracking counts within
       2 counts of the target
   * - drift
     - 1
     - lock at -40 C, then a die ramp to 125 C over 1 ms: lock lost at least once, and lock again with no
       time-out flag

unreachable_timeout_flag is 1 when all four unreachable cases pass. The drift ramp of 165 K in 1 ms is far faster
than a die warms, and moves the ring by about 14% at fixed codes.

8. Results at the Design Values
===============================

The table gives the figures printed on tests/cases/model_typical by lock-sweep, error-rate and bench at seed 1.
Every figure is from the model, with the logic's RTL, none from a schematic.

.. list-table::
   :header-rows: 1
   :widths: 34 18 48

   * - Figure
     - Value
     - Command and bits behind it
   * - lock_time_us (worst of 64 runs)
     - 39.80 us
     - lock-sweep, 0 runs unlocked, 0 losing lock
   * - handover_error_steps (worst)
     - 0.50
     - lock-sweep, reference half a step off a code
   * - ber (estimate)
     - 1.9e-170
     - error-rate, 9997 decisions at -300 ppm and aggressors at 0.375 UI, 160001 in all
   * - wander_uipp, no sinusoidal jitter, no noise
     - 0.130 UIpp
     - error-rate, 12504 decisions
   * - wander_noise_uipp, no sinusoidal jitter
     - 0.138 UIpp
     - error-rate, 12504 decisions
   * - wander_sj_uipp, 0.3 UIpp at 1 MHz
     - 0.167 UIpp
     - error-rate, 10000 decisions a phase
   * - margin_pad_mv
     - 60.8 mV
     - error-rate, 160001 decisions
   * - pad-referred noise, wander rms
     - 162 uV, 2.06 mV
     -
   * - eye height, pads / amplifier / sampler inputs, aligned
     - 206 / 513 / 1938 mV
     - error-rate, 2000 bits
   * - the same at the worst aggressor phase
     - 199 / 489 / 1843 mV
     - error-rate, 2000 bits
   * - logic bench
     - 0 failures of 335, flag 1
     - bench

doc/img/training_tt.png shows a training trace from band 0 at +300 ppm and doc/img/bathtub_tt.png the bathtub of
the error-rate run, both made by ``make model-plots`` at an earlier revision. The lock sweep took 22 CPU s, the
error-rate run 22 CPU s and the logic bench about 2 CPU minutes after a build of about 1 CPU minute.

The wander of 0.130 UIpp without noise exceeds the 0.08 UIpp of the project's row. The runs in the next table
(error-rate with --phases 2) were made at an earlier revision, when wander_uipp still held the folder's noise, and
show how it moves. The runs marked as a copy changed the RTL or the folder in a scratch copy only.

.. list-table::
   :header-rows: 1
   :widths: 56 22 22

   * - Change
     - wander_uipp
     - wander_sj_uipp
   * - none
     - 0.148
     - 0.174
   * - kp_track = 0 (1 fine step)
     - 0.086
     - 0.573
   * - prop_units[1] = 2 (copy of the folder)
     - 0.117
     - 0.155
   * - votes taken from q without rx_bbpd's input register, one ck156 cycle less (copy of the RTL)
     - 0.111
     - 0.131
   * - both of the two above
     - 0.099
     - 0.135

9. Results at the Corners
=========================

The model bench (``signoff sim signoff/hakro_rx.toml model --corner CORNER``) measured the blocks at tt, ss and
ff on the extracted ring, wrote each corner's folder and ran the model on it. The proportional deck gave the steps
and response in the next table, beside the ring_prop bench (``signoff sim signoff/hakro_rx.toml ring_prop
--corner CORNER``, band 15 fine 64, kp = 1 up), run apart at the same corners.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - start code (band, fine)
     - 16, 59
     - 8, 56
     - 28, 63
   * - pup step, kp = 0, 1, 2, 3 (ppm)
     - 626, 1818, 3028, 4237
     - 572, 1764, 2950, 4122
     - 621, 1857, 3088, 4324
   * - pdn step, kp = 0, 1, 2, 3 (ppm)
     - 604, 1807, 3066, 4292
     - 598, 1774, 2932, 4123
     - 636, 1865, 3096, 4348
   * - ring_prop, kp = 1 (ppm)
     - 1826
     - 1774
     - 1813
   * - ring_settle_s, the tails' time constant
     - 2.03 ns
     - 2.21 ns
     - 1.71 ns
   * - lag of the kp = 1 edges
     - -4.99 ns
     - -3.60 ns
     - -5.82 ns
   * - ring_jump, kp = 0, 1, 2, 3
     - 7.75, 3.46, 2.50, 2.12
     - 6.17, 2.62, 1.95, 1.65
     - 10.40, 4.41, 3.24, 2.71
   * - 10% settling of the kp = 1 edges (prop_settle_ns)
     - 8.33 ns
     - 9.08 ns
     - 7.55 ns
   * - ring_prop's 10% settling, kp = 1
     - 9.17 ns
     - 10.35 ns
     - 7.80 ns
   * - deck time points, Newton iterations
     - 15982, 64359
     - 13736, 56165
     - 17326, 74057
   * - deck CPU time
     - 165 s
     - 103 s
     - 143 s

The timing deck's fit that the folder used before (one kp = 3 pup edge 16.5 ns after enable, shared over kp as
1 : 3 : 5 : 7) gave 6773 ppm at kp = 3 at tt, 2903 ppm for kp = 1, and a settling of 2.6 ps. The deck's CPU times
were taken on a machine with six to seven runs at once on eight cores, where the ring_prop bench took 42 to 65
CPU s for its 90 ns (5075 to 6922 saved points).

The model's figures at the corners are listed in the next table, each from the bench at seed 1, in the CI run of
revision ee28872 (`.ci/run` on a clean clone), after the logic's tracking on any data was merged. The bench
measured its own ring table at each corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - wander_uipp, no noise (row 0.08 UIpp)
     - 0.140
     - 0.143
     - 0.156
   * - wander_noise_uipp, ring jitter estimate and noise
     - 0.222
     - 0.171
     - 0.231
   * - wander_sj_uipp, 0.3 UIpp at 1 MHz (row 0.20 UIpp)
     - 0.232
     - 0.206
     - 0.281
   * - ring_jitter_ps, estimate
     - 4.92
     - 4.05
     - 5.77
   * - lock_time_us, worst of 64
     - 43.51
     - 43.53
     - 43.47
   * - ber (estimate), decisions behind it
     - 1.8e-253, 9997
     - 1e-300 (the least it prints), 10003
     - 1.9e-137, 10003
   * - model bench CPU time, its ring table included
     - 181 s
     - 160 s
     - 202 s

The lock time grew from about 39.8 us with the band step's count of the search (Logic document, section 9). The
wander figures of the table before it and of the Phase Loop document's attempts (section 8.4) were taken before
that merge, on the same blocks: 0.149, 0.127 and 0.157 UIpp without noise. The wander rows stay unmet. Their
analysis and the attempts to meet them are in the Phase Loop document (section 8.4).

The lane command gives the replica of the transistor lane on the same folders. On the codes that each lane of
revision cbc4c7d started from (tt 16 and 59, ss 8 and 56, ff 28 and 64) and the lane's timeline (ring enabled at
1 ns, loop released at 4 ns, data from 1.85 ns, 12 cycles of acquisition, both thresholds 32), the replica's ck0
wandered 0.088, 0.120 and 0.108 UIpp against the far end's bit grid over the 124 rises of the compare window,
where the lanes' ck0 wandered 0.125, 0.122 and 0.102 UIpp (design notes 1.57). The typical corner misses the
project's agreement row. On an earlier timeline (loop released at 24 ns, data from 2 ns, 25 cycles of
acquisition) the replica wandered 0.091, 0.086 and 0.091 UIpp over 256 ns of tracking and 0.122, 0.110 and 0.136
UIpp over 2 us. The longer the window, the wider the wander, so the row's 10 us at +300 and -300 ppm reads more
than a lane's 256 bits.

10. Limitations
===============

Both poles act before both limits, so a limited waveform is filtered as if it were linear, and the limits keep the
sign of every decision. The aperture is a centred average of the linear signal. The aggressors share the victim's
sinusoidal jitter and are swept together. The far end's own random jitter is not simulated. The codes reach the
ring at the clock pins, a tree delay after the ring node. The ring's temperature term is linear. The deserialiser
has no timing of its own beyond deser_delay_s and the word order. The amplifier node's response is small-signal, so
its eye leaves out the gain that the amplifier gains when the buffer clips; in the transistor lanes of the design
notes (1.27) the model's amplifier eye came out 5.7% (ff), 9.1% (tt) and 19.0% (ss) below the lane's.

.. ==============================================================================
.. design_notes.rst  design failures met, with cause and fix
.. ==============================================================================

============
Design Notes
============

1. Failures and Fixes
=====================

Each entry below is a failure met while the first lane was brought up, with its cause and the fix that was
taken. All were seen in ngspice on the schematic at the typical corner unless the entry says otherwise.

1.1 Band capacitors pumped below ground
---------------------------------------

With the band switches between the MIM capacitors and vss, an off capacitor's lower plate floated and was
pumped below ground by the ring swing, and the ring frequency drifted by about 0.15 MHz over 100 ns. The switches
now sit between the ring node and the capacitors, so an off capacitor floats behind a reverse-biased junction.

1.2 Ring start pull-up lost to stage 1
--------------------------------------

A start pull-up fed from vtop could not hold p180 against stage 1, because vtop is current limited, and both
outputs rested low (the latched state of review finding R4). The pull-up is now fed from vdd.

1.3 Fine-code carry misread in the ring table
---------------------------------------------

The 63 to 64 carry kicks the shared gate of the DAC mirror. With 2 ns of settling the table read that step as
0.9 MHz. The table now settles longer after a multi-bit fine change.

1.4 Time step too small in the ring table at 125 C
--------------------------------------------------

The ring-table deck stopped with "timestep too small" at 125 C when its ideal code steps hit the DAC switches.
The deck now uses Gear integration and drives the code pins through resistors.

1.5 Dead state of the bias generator
------------------------------------

rx_bias has a second operating point with vgn at ground and every branch off. A res_xhigh_po resistor from vdd
to vgn (about 0.5 uA) now starts it.

1.6 Gate biases away from the plan
----------------------------------

vgn and vgp settle at 1.24 V and 0.47 V instead of the planned 1.0 V and 0.7 V, because the kit's pMOS needs
about 1 V of gate drive at the pair's current density. The pMOS wells are tied to their common source to remove
the body effect. Headroom holds at 127 mV beyond vdsat at the typical corner.

1.7 Sampler latch
-----------------

The NAND set-reset latch behind the StrongARM showed a systematic offset of −8.7 mV with mismatch off and a slow
q fall. The output stage now drives q and qb both ways from the StrongARM outputs and their inverses, with weak
keepers, which gave under 1 mV without mismatch. This departs from the plan's NAND latch. The standard nMOS input
pair could not meet 250 ps clock to q at a 0.9 V common mode, so the pair is nfet_01v8_lvt at 6/0.4 um.

1.8 Co-simulation port width
----------------------------

ngspice's ivlng bridge dropped the inputs of a port wider than 32 bits. The acquisition length is therefore a
parameter of the co-simulation wrapper, set to 25 ck156 cycles when the image is built.

1.9 Unknown check in Icarus
---------------------------

Icarus 13 returns a wrong $isunknown for a concatenation, so the reset testbench checks every output bit on its
own.

1.10 Slow transmission lines
----------------------------

With their default breakpoint control the channel's T lines cost 75 CPU seconds for 400 ns, and 23 s with
rel=10.

1.11 Lane too slow with the first deserialiser
----------------------------------------------

The first deserialiser held 618 transistors in static master-slave flops, more than half of the lane. The lane
ran at about 4.5 CPU seconds a nanosecond (25 ps maximum step, about 140 time points a nanosecond, 30 ms a
point) and did not finish 450 ns within its 40-minute limit. The deserialiser and divider were redrawn with
fewer devices, and each code line of the loop now passes one kit inverter behind an inverting bridge instead of
two.

1.12 Ring table off the lane by 5%
----------------------------------

The first ring table fed the DAC from a bench mirror and loaded each clock buffer with 25 fF. At its code for
625 MHz the ring in the whole receiver ran at 658 MHz, 86 fine steps away, and the loop never locked (130 errors
in 312 bits at the typical corner). The table deck now takes nbias from rx_bias and loads each buffer with the
gate area of a sampler clock pin and a deserialiser phase pin, which left 1.24 MHz (3.4 steps). The lane then
runs the whole receiver for 24 ns at the table's code, scales the table by the ratio it measures, and picks the
code again. At the typical corner the second pick ran at 625.14 MHz (0.4 fine steps from half the data rate),
and the loop locked with no error in 288 bits.

1.13 Dynamic deserialiser outputs under the logic's load
---------------------------------------------------------

With each q loaded by a sky130_fd_sc_hd__dfrtp_1 D input and 15 fF of route, the first deserialiser gave 42 wrong
bits in 14 words at the typical corner and 2.33 ns of hold. Its q was driven by a clocked inverter for about
0.35 ns a word and floated otherwise, and two 0.64 um pMOS in series could not carry about 20 fF past half supply
in that window. Each q now comes from a static latch driven by a static inverter, and the streams are inverted on
entry so that the latch restores the right sense. A first static latch held its node with an always-on weak
inverter, which the clocked inverter's series pMOS could lift only to 0.68 V (115 wrong bits), so the hold
inverter is now clocked off during the load window. Bench deser gives 0 errors at tt, ss and ff.

1.14 Band unit that the generator cannot draw
---------------------------------------------

The 1 um MIM band unit lies below the kit generator's 2 um, and rx_amp's 31 um coupling capacitors above its
30 um. Each coupling capacitor is now two 22 um units (corner 78.4 kHz against 79.2 kHz). The 2 um band unit
(about 9.5 fF) made one band step a large share of the first ring's node capacitance, so the stages were scaled
by about 4.4, the ring current rose from 1.12 to 3.53 mA, and the DAC base was cut from 920 to 880 units to widen
the fine range, which brought the band step to 0.30 of the fine range at ss and 125 C.

1.15 Band switches on the logic supply
--------------------------------------

On the first lane's cells a 5% change of vdd_logic moved the ring by 34,000 ppm at band 31, because the nMOS
band switches were gated from the logic supply and nearly cut off at the 1.1 V top of the swing. The band bits
are now restored on vdd and each unit has a transmission gate. en, pdn and kp, which also gated devices straight
from the logic supply (en moved the ring by 63.8 ppm at 125 C), are restored on vdd too.

1.16 Ring table slow by the integrator, not by the loads
--------------------------------------------------------

The first table ran about 2000 ppm slow against the lane because of Gear integration at a 20 ps maximum step,
not because of its clock loads. The table is now taken at 15 ps with trapezoidal integration and scaled at the
codes nearest 625 and 750 MHz by runs at 5 ps, and it agrees with a whole-receiver deck within 0.02 fine steps
at tt. The same receiver deck at the lane's former 25 ps maximum step ran 386 ppm slow at band 12, fine 59, and
at 10 ps 198 ppm slow in the same CPU time over 100 ns, so the lane now runs at 10 ps. Grid points taken 5 ns
after a band change read up to 290 ppm low at ss and 125 C while vtop recovered from the charge drawn by the
capacitors, so the grid now steps towards fewer capacitors with 9 to 12 ns of settling.

1.17 Ring start on a shared reference
-------------------------------------

The supply-ramp start took 10.57 ns, over the 10 ns row, because the start bench fed four rings from one 50 uA
reference device. With an rx_bias for each ring the worst start is 1.37 ns.

1.18 Decision register on the first ck156 rise
----------------------------------------------

With the votes taken straight from the static word, a register on the next ck156 rise leaves the majority
2.70 ns at the slow corner, against about 4.8 ns that the synthesised tree needs. pup and pdn are now registered
on the ck156 fall after that rise, which gives the tree 5.9 ns and gains half a cycle of the loop's delay instead
of a whole one. Hold on q to pup then rests on the tree's least delay, which the logic flow must check.

1.19 Sampling-phase wander above its row
----------------------------------------

On the model the data sampling phase in tracking wanders 0.131 UIpp without sinusoidal jitter on the design
values, and 0.22 UIpp on the typical corner's measured folder, against the project's 0.08 UIpp. The limit cycle
(2D + 1) x 8 x Kp with every term of D counted gives 0.066 UIpp, and the model sits about 0.06 UI above that for
every delay and step tried, because the votes near the lock point are random and about 16% of half-words give no
vote. Registering the decision half a cycle sooner (1.18), the four gains and thresholds that the DAC offers,
the ring's supply settling, a vote only after two equal bits and a dead zone were each tried on the model and
recorded with their figures in the phase loop's datasheet. None brings it to 0.08 UIpp, so the row stays open.

1.20 Ring period jitter from the bias reference
-----------------------------------------------

The model bench's estimate of the ring's period jitter came to 4.2 to 5.8 ps rms against the 0.5 ps budget. At
tt 80% of the DAC's current noise at 1 MHz was 1/f noise of rx_bias's 50 uA reference nMOS, multiplied by the
DAC's reference sink and mirror. With it the model's wander under 0.3 UIpp of 1 MHz jitter was 0.24 to 0.32 UIpp
against the row's 0.20.

1.21 The model's word timing tripped its own assertion
------------------------------------------------------

The model changed q a fixed 3.3 ns after ck156, but in the circuit q changes a fixed delay after the second ck0
rise that follows the capturing ck156 rise (about 0.33 to 0.57 ns). When the lock sweep started the ring at a slow
band (371 MHz at ss), the last edge sample of the word had not been taken at 3.3 ns and the model stopped on its
assertion. The model's q now follows ck0, and the model bench measures the delay from that ck0 rise.

1.22 A lock sweep that never locked met its row
-----------------------------------------------

With the proportional step's sign taken from the receiver, a ring whose pup and pdn were swapped left all 64 runs
of the model's lock sweep unlocked, yet the sweep printed a worst lock time of 52 us, because each run ended at
the time-out flag and that time was taken as its lock time. A run that does not lock now counts as its whole
limit, as the model's datasheet says, and the proportional step enters the model with its measured sign.

1.23 A stale model program after a C change
-------------------------------------------

Verilator's own make did not link the harness again when only a C object of the training code changed, so a
folder check that had been widened still failed on the old program. The harness is now removed before each build
and always linked again.

1.24 Test benches without a reset edge
--------------------------------------

With rst_n held low from its declaration, Icarus saw no falling edge at time zero, so the ring-domain registers,
whose clocks were still stopped, stayed unknown and the closed-loop search bench never started. The benches now
drive rst_n low after time zero, as the reset test does.

1.25 A planted logic slip stopped the logic bench
-------------------------------------------------

With the search's correction sign reversed, the Icarus search bench failed, make stopped at it, and the model
bench that counts logic.failures never ran, so the sign-off run saw an error in place of a failed row. The logic
bench now runs every Icarus bench, counts those that end in their own failure verdict (row logic_rtl_benches),
runs the model bench after them, and stops with an error only where a bench ends without a verdict. The model
bench counted 84 failures of 335 cases under the slip.

1.26 Lanes side by side shared one model build
----------------------------------------------

Four slow-corner lanes started together each built the model harness in build/model, which the build removes and
links again every time, and three of them stopped on Verilator errors while another was building. Each run then
built the harness in its own folder, at about 60 CPU s a run and eight runs in CI. The model bench now calls the
shared build in build/model under an exclusive file lock, so the first run builds it and make leaves it alone for
the others. A typical-corner model bench alone (`signoff sim signoff/hakro_rx.toml model --corner tt` on a clone of
the revision with the lock) took 268 CPU s, of which 233 s were the block decks.

1.27 The model's amplifier eye 20.5% low at the slow corner
-----------------------------------------------------------

The slow-corner lane's eye at the amplifier outputs was 715.9 mV and the model's 568.9 mV, 20.5% below it against
the project's 20%. The model gave the amplifier output the single pole fitted for the cascade, but the buffer's
input impedance rises with frequency, so the node itself rises from 2.54 at mid band to 3.31 at 625 MHz and 5.17 at
2 GHz while the cascade to the samplers stays flat. The amplifier node now takes its own shelf and double pole,
fitted to its response, and the cascade is unchanged. On the parameter folders of the same lanes the model's
amplifier eye came to 579.8 mV at ss (19.0% low), 564.3 mV at tt (9.1%) and 464.5 mV at ff (5.7%), with the
sampler eye unchanged. The rest is the gain the node gains when the buffer clips (the limit fit's large-signal
gain is 3.21 at ss against 2.54), which the small-signal node leaves out, so the slow corner stays near its row.

1.28 The 1.5 Gb/s lane's model folder could not be read back
------------------------------------------------------------

At 1.5 Gb/s the bit (666.67 ps) and its 32nd have endless decimals, and the parameter folder wrote six significant
digits, so the bit read back as 32.00005 pulse steps and the folder check refused it. The folder now writes ten
significant digits.

1.29 A lane with a shut amplifier eye stopped before its last figures
---------------------------------------------------------------------

The victim-tail sweep's lanes at 0.047 and 0.023 mA printed their errors and eyes and then stopped, because the
model's eye error cannot be taken on a shut eye, so the sweep could not finish its table. The lane now compares the
model's eyes only on a lane with the victim's full tail, since the model's pulses are taken with it, and leaves the
error of a shut eye unprinted, so that its row reads as not measured while the lane prints the rest.

1.30 The planted logic slip voided the logic bench
-------------------------------------------------

With the logic bench counting failed Icarus benches (1.25), the CI run's fault check still saw no value, because
the failing search bench's log, printed whole, held its FATAL line, and the sign-off command takes a printed FATAL
for a run that could not finish. The logic bench now keeps that line in the bench's own log and prints its own
line for the failure verdict in its place.

1.31 Sampler too slow at the slow corner
----------------------------------------

The sampler's clock to q was 310 to 318 ps at ss against its 250 ps row, because its 0.4 um input pair and 0.3 um
regeneration devices had been chosen for offset. The pair is now 0.2 um long and the regeneration devices are at
the minimum length, for 233.4 ps at ss, 183.7 ps at tt and 150.6 ps at ff (sampler bench, schematic). The
offset's sigma rose from 6.0 to 8.1 mV, and the worst of 30 samples is 17.0 mV against 35 mV.

1.32 Sampler memory from an incomplete reset
--------------------------------------------

At ss the threshold after a high decision sat 9 to 13 mV below the one after a low decision, because the 0.5 um
reset devices did not bring the internal nodes fully back in the low phase. They are now 0.8 um wide, and the
slow-corner lane's model bench read -0.39 mV.

1.33 Buffer without gain at slow transistors and -40 C
------------------------------------------------------

At ss and -40 C (the crossed corners ss_cold and ss_rc_low_cold) the standard-threshold inverters of rx_buf drew
58 to 60 uA and their gain fell to 1.22 and 0.85 against 2, because the two thresholds nearly add up to the 1.71 V
supply. An lvt nMOS restored the gain but pulled the trip point 0.1 V down, and the sampler, which takes its common
mode from the buffer, then needed 305 ps at ss. The inverters now have an lvt pMOS of 16 / 0.35 um, which gives a
gain of 4.88 at ss and -40 C with the output common mode at 0.89 to 0.94 V. The buffer's current at tt rose from
0.46 to 0.85 mA.

1.34 Amplifier headroom while the signal swings
-----------------------------------------------

With the headroom taken over a +-150 mV pad swing in 7 UI runs, it missed its 50 mV by up to 190 mV (ss, 125 C).
rx_amp has no load of its own, so a large input steers the whole tail current to one output, and once the buffer
limits its input resistance rises towards the 3 kohm feedback resistor, so the outputs swing until the pair that
carries the current is in triode. The pMOS pair also had only 88 mV to spare at ss and 125 C above the 0.89 V
common mode. Two recorded attempts were made. The first put two anti-parallel native diodes (nfet_03v3_nvt, 4 /
0.5 um) across the outputs, which hold them 0.52 V apart at ss and 125 C, made both pairs four times wider and
shortened the tail-drop resistors. It held at the locked corners and missed at ss_rc_low (33.6 mV) and
ss_rc_low_cold (47.9 mV) at the pMOS tail, whose drop shrinks with low resistors. The second also doubled the width
of the pMOS tail and its references. The worst headroom is now 72.1 mV at ss and 125 C and 65.9 mV at ss_rc_low.
The clamp conducts slightly at zero difference, which leaves the amplifier gain at ff and 125 C at 2.10 against 2,
and the wider pairs raise the receiver's capacitance on each pad from 103 to 185 fF at tt.

1.35 Tail headroom with low resistors
-------------------------------------

At ss, low resistors and 125 C the worst amplifier device was 53 mV beyond vdsat at the operating point, and the
pMOS tail 45 mV under swing, because the tail-drop resistors of rx_bias set the tails' room and the low resistor
corner shrinks it. The drops were rebalanced with the amplifier's fix (1.34).

1.36 Ring nodes loaded by the drawn wiring
------------------------------------------

The schematic carried 6 fF of route on each ring node, and the drawn ring extracts 109 to 134 fF, over the long
metal 3 tracks of a single device column, the straps and the contact strips. The extracted ring ran about 20%
slow (tt and -40 C, bands 372.8 to 709.8 MHz against 466.6 to 919.9), so the top band reached only 627 MHz at tt
and 125 C, the cover fell to 53% there and 63% at ff and 125 C, and the fine step (0.82 to 0.94 MHz) and band
step ratio (0.38) missed. Contacting fingers of 2 um or wider over their middle 1 um only cut about 36 fF a node,
and giving the nearest tracks to the four nodes with the longest spans brought the node loads from 77 to 156 fF
to 109 to 134 fF. A two-sided column of half the height was tried and kept no better, because every shared net
then needed a track on each side.

The DAC base was then raised to centre the bands on the drawn load, in three recorded attempts on the
extracted ring (`signoff sim signoff/hakro_rx.toml ring --corner C --at temp=T`). At 1122 units the bands reached
447 to 816 MHz at tt and -40 C, with a band step ratio of 0.42 at 125 C. At 1408 units (drawn as 22 by 64) the
bands that reach 590 to 660 MHz run from band 5 (ss, 125 C) to band 31 (ff, -40 C), and the cover holds at the
points run, but band 31 at ff and -40 C already starts at 584.5 MHz, so the base cannot rise further. The fine step
(0.80 to 0.88 MHz against 0.6) and the band step ratio (0.30 to 0.42 against 0.333) still miss, because neither code
is binary on the drawn ring. Each band bit switches 21 to 40 fF of upper-plate wiring with its 9.5 to 152 fF of
capacitors, so the smallest band step is about three times its design value and the carries into bits 3 and 4 go
the wrong way (tt, -40 C, fine 64: band 7 at 668.05 MHz and band 8 at 673.47 MHz). The DAC's single-bit steps read
0.68 to 0.80 MHz after 30 ns of settling, against 0.244 MHz a unit on average and 0.24 to 0.28 MHz at the 63 to 64
carry; their cause was the table's settling (1.43). The band bank was redrawn with each switch beside its
capacitors (1.42). With 1408 units the ring draws 5.0 to 5.3 mA at tt, and the proportional
step fell from 2176 to 1345 ppm, because the proportional units are a smaller share of the current.

1.37 Extracted ring too slow to simulate
----------------------------------------

Magic's extraction of the ring holds 2270 transistor fingers and capacitor units, and a 40 ns ring run took 391 s
on it against 18 s on the schematic. make layout now joins parallel fingers with equal nets, w and l into one
device with m, keeps the junction areas on their own nets and keeps every extracted capacitor, which brings the
run to 24 to 36 s. The sign-off command checks that this netlist matches the schematic and keeps at least half of
Magic's capacitance.

1.38 Magic traps met in the ring script
---------------------------------------

The kit's MIM generator sets a fixed bounding box of one unit, and getcell places a cell by it, so capacitor blocks
landed off their planned places until they were placed by that box. Metal 3 painted over a MIM unit replaces the
capacitor layer on the same plane, and LVS lost units, so the lower plates are joined on metal 4 bars. A 40-finger
pMOS array broke the latch-up rule LU.3 (diffusion 15.8 um from its guard ring), so no array is wider than 22 to
32 fingers. A lone gate pad of the generator is below the metal 1 area rule, so the pads of a row are tied.

1.39 Ring table on the drawn ring
---------------------------------

On the extracted ring the ring table read false fine steps after large code changes, because the drawn ring still
drifts about 1 MHz 11 ns after a move of twelve bands, and one move of eight bands read 38 MHz off after 9 ns (ss,
-40 C). The table now settles for 20 ns after a move of more than four bands and for 30 ns after the start or a
change of more than one fine unit. The 5 ps time-step scaling was anchored on an interpolated code, which set the
slow bands 2% high on the drawn ring, and it is now anchored on measured grid codes.

1.40 Training did not lock on the drawn ring
--------------------------------------------

In the CI run of revision 3ce3cda, the first with the drawn ring in the lane, the logic found its codes on the
model at every corner (band 18 fine 74 at tt, band 9 fine 70 at ss, band 29 fine 72 at ff, each within 0.34 fine
steps of the target at the hand-over) and then timed out in its lock step, with 64 of 64 lock-sweep runs
unlocked, so the three lanes had no trained codes and stopped. The re-centred ring's fine step is about 390 ppm
against about 560 on the schematic ring, so the training code chose a final window of 2^11 reference cycles
(26.2 us) in place of 2^10 to resolve half a step, and every search window doubled with it. The lock step's
time-out stayed at 2048 reference cycles, shorter than the final window itself. The lock time-out now covers two
final windows. Run by hand on the CI run's parameter folders with that change, the harness locked at tt, ss and
ff, at 76.1 us against the 60 us row, with the hand-over at 49.9 us. The search windows must be shortened against
the new fine step before the lock-time row can hold on the drawn ring.

1.41 Other rows missed on the drawn ring in CI
----------------------------------------------

The same CI run (revision 3ce3cda) gave two more misses on the extracted ring. ring_logic_supply read 119.8 ppm
at ss and 125 C against 100 (14.5 to 119.8 ppm over the six points). The re-centred DAC's larger base current
leaves its pMOS less room, which is the first suspect. The ring_start bench at tt and -40 C stopped in its script with "stage never holds its
swing", while the other five points gave their start times. Neither was looked into further.

1.42 Band banks beside their capacitors
---------------------------------------

The band switches stood in the device column and their capacitors right of the tracks, so each bit's upper plates
carried 21 to 40 fF of wiring across the track field (1.36). The banks now stand right of the tracks: a local
track for the node, reached by one strap, the ten switches with the smallest bit at the top, a local track for each
bit's upper plates and then the capacitors (Ring Oscillator Layout, section 2). The upper-plate wiring is now 4.3,
8.4, 14.0, 22.9 and 35.7 fF for bits 0 to 4, which grows with the bit, and the bits with their wiring stand at
13.8, 27.4, 52, 99 and 188 fF, a radix of 1.9 to 2.0 in place of 1.6. The node loads are 102 to 125 fF. DRC and
LVS held at the first run of the new script. On the extracted ring at tt the band step ratio is 0.236 at -40 C
and 0.243 at 125 C (`signoff sim signoff/hakro_rx.toml ring --corner tt`, DAC base 1408 units). Band 31 then
started at 549 MHz at tt and -40 C, 4% above the old drawing, so the base is now 1320 units.

1.43 Fine step read while vtop still moved
------------------------------------------

The largest fine step read 0.79 to 0.97 MHz on the drawn ring (1.36). The frequency table gave a change of one fine
unit 2 ns before its window. A run of fine 0, 1, 0, 3, 63 and 64 at band 17 (tt, -40 C, the CI run's extracted
ring, 30 ns a code) shows why: one unit switched on kicks vtop with its drain node's charge, and the ring reads
about 1.2 MHz fast 1 to 5 ns later, against a settled step of 0.32 MHz, then settles within 8 ns. The 63 to 64
carry, read after 30 ns, gave 0.30 MHz. A change of one fine unit now waits 12 ns. The kick moves the sampling
phase by under 0.01 UI. With fine units of 1.5 base units (Ring Oscillator, section 1) the fine step on the
extracted ring at tt is 0.404 MHz at -40 C and 0.386 MHz at 125 C.

1.44 Logic supply window in the start-up drift
----------------------------------------------

ring_logic_supply read 119.8 ppm at ss and 125 C on the drawn ring (1.41). Its reference window opened 11 ns
after enable, while the drawn ring still drifted from its start, and the DAC was not the cause. The first window
now opens 30 ns after enable, as the frequency table's does, and each supply step has 12 ns before its window. At
ss the row reads 7.6 ppm at -40 C and 5.2 ppm at 125 C (`signoff sim signoff/hakro_rx.toml ring_logic --corner
ss`).

1.45 Start after a supply ramp
------------------------------

ring_start stopped at tt and -40 C with 'stage never holds its swing' (1.41). After the supply ramp the drawn
ring's swing falls from about 1.7 V to 1.2 V over 18 to 22 ns while the DAC's shared gate settles, and the script
took the largest peak of the last 5 ns as the swing, which the last half cycles no longer reached. The swing is
now the peak of the last complete half cycle, so a swing that still grows stays a strict reference and one that
falls from above counts from its first good half cycle. At tt the ring starts within 1.71 ns at -40 C and
5.62 ns at 125 C (`signoff sim signoff/hakro_rx.toml ring_start --corner tt`, DAC base 1408 units).

1.46 The planted polarity slip no longer reached the benches
------------------------------------------------------------

The planted slip ring_prop_polarity swapped pup and pdn where ring.sp takes its DAC. Since the benches simulate
the drawn ring's extraction, ring.sp is only what LVS compares, so the slip no longer reached the model's timing
deck. It now swaps them where the receiver's top level (hakro_rx.sp) connects the ring, which the timing deck and
the lane simulate.

1.47 Model table between grid bands
-----------------------------------

The frequency table measured bands 0, 5, 10, 16, 21, 26 and 31 and took the others from a cubic in the period,
which assumed a binary band code. On the drawn ring the band bits run at a radix of 1.9 to 2.0 (1.42), and the
ring bench's own step runs at bands between the grid read -1280 to +3976 ppm off the table (ss and ff, both
temperature ends, 10 ps step against the 5 ps table, whose own difference is -110 to -245 ppm at grid bands).
The typical lane (`signoff sim signoff/hakro_rx.toml lane --corner tt`) met prbs7_errors with 0 errors in 296
bits from the codes trained on the model (band 17, fine 69), but its ring ran at 624.569 MHz against the table's
625.173, 1.61 fine steps against the lane_start_frequency row's 1. The table now measures every band at both fine
ends, and a band move that switches on more than bit 0's capacitors waits 20 ns, which about doubles the grid's
run time. With it the model at tt trained band 17, fine 70, where the table reads 625.037 MHz, and its table puts
band 17, fine 69 at about 624.66 MHz, 0.09 MHz above what the lane above measured there
(`signoff sim signoff/hakro_rx.toml model --corner tt`; the lane was not run again). At ss the ring bench on the
new table gave a band step ratio of 0.246 at -40 C and 0.296 at 125 C against 0.333, with a cover of 100% at both.

1.48 Ring tables measured over and over in CI
---------------------------------------------

The CI run of revision 0df7e4a was stopped at the 120-minute limit on a landing. On a clean clone here the same
run took 144 minutes, of which the receiver's `signoff run` took 7106 s and the drawn ring's 1373 s. Most of it
was the ring table of 1.47, which the ring bench, the model bench and each lane measured again at their own
corner, about twenty times in all at 1045 to 1400 CPU s each, for nine distinct corners and temperatures. Each
table run is now kept in build/ring_table under the digest of its deck, the netlist it reads and the table code,
and a later bench that asks for the same run reads its frequencies back. The netlist is cut down to the ring,
clk_buf, rx_bias and clk_load before the digest is taken, so the same circuit gives the same digest whichever
bench's netlist it came from, and two different definitions of one cell fail the run. A bench that asks for a
run while another makes it waits on the run's lock. The grid is now taken in four runs of 16 to 19 codes, four
at a time, where it was two runs of 32 and 35 codes one after the other. At tt the table took 935 CPU s and
about 5 minutes of wall time, and the model bench gave the same trained codes as before (band 17, fine 70,
table error 0.139% against 0.140%). Run again with the table kept, the model bench took 155 CPU s against 1108 s
(`signoff sim signoff/hakro_rx.toml model --corner tt`, twice). The model bench prints ring_runs_cpu_s, the CPU
time of every table run its figures rest on, and ring_runs_kept_cpu_s, the part of it read back. CI now signs
off the receiver first, so that the drawn ring's configuration reads back the tables of the ring bench. The CI
run of revision 6139bb9 then took 73 minutes on a clean clone: 4220 s for the receiver's `signoff run`, in which
the logic flow ran beside the lanes, and 48 s for the drawn ring's. Each ring point was measured once (1021 to
1251 CPU s at the model's corners) and read back by the other benches; the lanes took 1469 to 1875 CPU s each, and
the typical lane 2793 CPU s with the typical table that it measured first.

1.49 Clock buffer edges at 125 C
--------------------------------

On the extracted ring the clk_buf outputs rose in 63.6 ps at ff and 125 C and 63.3 ps at ff_hot_low against the
architecture's 60 ps, and in 56 to 57 ps at tt and ss. At 125 C a ring node tops out at vtop, 1.06 to 1.17 V, on
a supply of up to 1.89 V, so the standard input pMOS stayed on at the top of the swing. The first inverter's
output crossed half supply only when the node had fallen back to about 0.9 V, and the same pMOS drew crowbar
current for half of each cycle. Three changes were run with ring_quad at every corner and both temperature ends,
and at ff_hot_low (extracted ring, `signoff sim signoff/hakro_rx.toml ring_quad --corner CORNER --at temp=T`):

- A low-Vt input nMOS of 12 um beside the 5 um standard pMOS brought every edge under 60 ps (53.0 ps rise at
  ff_hot_low, 56.1 ps fall at ss and 125 C) but kept the half-on pMOS, and the eight buffers drew 1.98 mA at ff
  and 125 C against 1.78 mA. It was dropped.
- An input pMOS of 3 / 0.3 um fought the nMOS less, and the rise just met 60 ps (59.4 ps at ff_hot_low), but it
  could no longer charge the output stage's 25 um of gate, and the fall took 67.5 to 89.2 ps at every point but
  ff and -40 C. It was dropped.
- An output pMOS of 24 um left the late first inverter as it was and loaded it more. The rise stayed at 62.3 ps
  at ff and 125 C. It was dropped.

The kept buffer has a high-Vt input pMOS of 8 um, which is nearly off at the top of the ring swing, and a low-Vt
input nMOS of 10 um, which pulls the first inverter's output down while the node still rises. Its edges are 34.3
to 53.0 ps at every corner, both temperature ends and ff_hot_low, the quarters are within 2.21 to 3.58 ps, and the
eight buffers draw 0.81 mA at tt and 25 C against 2.0 mA. The input gate on each ring node grew from 13 to 18 um,
and the band ends moved 0.8 to 1.6% lower (`signoff sim signoff/hakro_ring.toml ring`, ff at both ends and ss at
both ends, cover 100% at each). Band 31 at ff and -40 C now starts at 578.9 MHz, 11.1 MHz below the cover, and
the ring started in 1.67 ns at tt and -40 C and 5.07 ns at 125 C against 10.

1.50 A filtered DAC reference, not taken
----------------------------------------

The ring's period jitter estimate of 1.20 comes mostly from the 1/f noise of rx_bias's reference nMOS, which the
DAC's sink and mirror multiply about 95 times. nbias was taken from the reference gate through a low-pass of
1 Mohm (res_high_po) and 7.2 pF (four cap_mim_m3_1 of 30 um square), with its corner near 22 kHz. In the DAC noise
run of the model bench (schematic rx_bias and ring_dac) the noise at 1 MHz fell from 1.29 to 0.47 nA/rtHz at tt,
and was 0.41 and 0.54 nA/rtHz at ss and ff. After a fast supply ramp the filter held nbias near ground for
several microseconds and the ring did not start within the ring start bench's 22 ns, so a power-on timer
(res_xhigh_po into 3.6 pF, 21 us at ff to more than 40 us at ss) had an lvt transmission gate short the filter
until it passed. With it the ring start bench gave 2.58 to 7.32 ns over tt, ss and ff at both temperature ends
against 10 (1.44 to 6.17 ns without the filter). Until the timer passes, the filter capacitor charges in the
background and takes about 5% of the reference current, so every lane, which ends long before the timer,
would run on a bias 5% away from its operating point. The model was not run with the filter. It was not taken,
because it cannot bring the row within reach: without any sinusoidal jitter the model already wanders 0.20 to
0.30 UIpp at the corners (1.19), at or above the 0.20 UIpp that the row allows with 0.3 UIpp of 1 MHz jitter, so
the limit cycle of 1.19 and not the ring's jitter sets the row. The ring start figures come from
``signoff sim signoff/hakro_rx.toml ring_start --corner CORNER`` on the extracted ring, with the filter cell in
place, on a branch that was not merged.

1.51 Logic timing at the ring's fastest band
--------------------------------------------

The first runs of the stock OpenROAD flow left setup misses of up to several nanoseconds at the slow corner
with every clock at the drawn ring's fastest band: long counters in the frequency count and the search, the
search's estimate and divider, the PRBS checker's running popcount, and the phase loop. Each was mended in the
RTL (Logic Place and Route document, section 5), and every Icarus testbench, the logic bench and the model at
tt, ss and ff gave their rows again (lock time 39.29 to 39.35 us, 0 runs unlocked). Three paths of the phase
loop remained after global routing: the vote tree from q to pup and pdn (-2.15 ns), pup and pdn to their sum on
the next ck156 rise (-0.52 ns) and the loop filter's accumulator to its fine code (-0.23 ns). The vote tree
needs about 5.5 ns at the slow corner, and a register in it would add a cycle to the loop's delay, which the
wander row cannot spare (1.19). The loop filter's sums were rewritten as two three-input sums whose signs decide
the step, with the same steps in the same cycles (the model at tt gave the same lock time, error-rate estimate
and wander to the last digit), but after global routing its path missed by 1.29 ns, worse than before, and it
was put back. The loop runs only on the trained codes, after the search, so its own paths are now timed at what
a 660 MHz ring, the top of the band cover, gives them, and every other path at the fastest band. With those
bounds, two runs of the flow ended global routing 0.064 ns short on the lowest bit of the ring count and 0.435 ns
short on the vote tree, the synthesised tree differing between the runs. The lowest count bit now toggles from a
lightly loaded complement register, and the vote tree counts the late and the early votes with full adders and
compares the counts; each is formally equal to its form before (Yosys equiv_induct and equiv_simple, run by hand
against the previous revision), and the model at tt again gave the same figures. Four runs of the flow on this
logic then ended global routing short at the slow corner: -0.111 ns on the vote tree with the settings of the
Logic Place and Route document, -0.083 ns on the PRBS error count with a setup repair margin of 0.15 ns,
-0.096 ns on the vote tree with a placement density of 0.65, and -0.082 ns on the vote tree with a setup repair
margin of 0.30 ns. In each the repair had put a delay buffer of about 0.76 ns (slow corner) on q's inputs for
hold, since q changes 0.22 ns after the ck156 fall at the port while the logic's own clock tree delays the fall
by about 0.8 ns, and the detailed router needed more than half an hour on two cores. The first of them, with
the committed settings, ran to the end in 65 minutes and gave -0.098 ns of setup slack at the slow corner, with
every other flow row met. The five flow rows stood in signoff/pending with these figures until the change of
1.52, and the flow now routes on four cores.

1.52 The ring count's lowest bits at the slow corner
---------------------------------------------------

The -0.098 ns of 1.51 lay on the ring count's bit 1 (frequency.low[1]), in the run by hand and in the CI run of
revision 6139bb9, not on the vote tree that led the repair log after global routing; bit 2 missed by 0.035 ns and
the rest of the count met by 0.03 to 0.22 ns (OpenSTA on the CI run's 6_final.odb and 6_final.spef). Yosys had
merged the count enable with the gate's last value, both being the synchronised gate one rise late, and the one
register fed the load decode, every bit of the lowest stage, its carry and the drain. The path ran from that
register (0.91 ns from the clock to q at the slow corner) through a repair buffer (0.33 ns), a nand of the
enable and bit 0, an exclusive or and the load (0.59 ns), into a 2.04 ns cycle with 0.28 ns of setup. Each
stage of at most 4 bits had the same shape, a loaded carry register through an and, an exclusive or and the
load, so the middle stages held only 0.08 to 0.2 ns.

The counter is now a carry-save counter of 18 bits: each bit has its own registered carry, the count is the sum
bits plus the carries, and every rise adds the sum and carry bits of each place and moves the carry one place up.
No ck312 path has more than an exclusive or and the load, and no carry drives more than two bits. A carry takes
up to 17 rises to reach the top bit, so the acknowledge is the count enable delayed 19 rises against 5, and a
cancelled window's flush waits 16 refclk cycles against 8, enough for an acknowledge still on its way at the count
bench's slowest ring (2.6 refclk). Every Icarus testbench passed (tb_freq_detect 123 cases, among them the
reference's phase swept at counts that end on powers of two, windows 2^0 to 2^15, a cancel and a stopped ring);
the search bench's lock with the default registers moved from 39.3 to 39.8 us. The model gave lock times of
39.82, 39.84 and 39.78 us at tt, ss and ff with 0 runs unlocked, and the typical lane met every row with 0 errors
in 296 bits (`signoff sim signoff/hakro_rx.toml model` at each corner and `lane --corner tt`, extracted ring,
revision edcafc5). The flow with the settings of the Logic Place and Route document then met all five rows: setup
0.145 ns and hold 0.247 ns at the slow corner, setup 1.215 ns and hold 0.096 ns at the fast corner, and 0 router
violations, with no ck312 path under 0.376 ns (the run then given in section 6 of the Logic Place and Route
document, which now gives the run of 1.56). The CI run of revision 3be6a07 printed the same five flow figures and
the same model figures, and its spec check failed only on the two wander rows.

1.53 Tracking that needed PRBS
------------------------------

rx_sequencer left tracking when the PRBS checker lost sync, so a lane that locked on PRBS7 and then carried
random data, idle words or PRBS31 with the checker on PRBS7 stopped its loop within about 51 ns, searched again,
and ended in the time-out flag, since the lock check waited for a PRBS sync that never came (Design Review Table,
section 5, C4). Moving that dependence to the relock left a lane that warms after training to reach a fine end
near 110 C and time out about 30 us later (section 6, D1). The checker now decides the first lock after start
only and then just counts errors. In tracking the loop filter moves the band by one when fine reaches 119 or 8
and moves fine back by the band step that the search measured, both on one ck78 edge, and runs at its
acquisition gains for 64 ck78 cycles after a move. A search started from tracking takes lock from its final count
and the loop reaching tracking gain. STATUS.voting reports line activity from the words that contradict their
neighbours, so a silent line is seen beside a lock that stays high (D6). The logic bench of revision da4e238 ran
340 cases with no failure, among them 100 us each of random data, idle words and PRBS31 after a PRBS7 lock, the
same traffic with the model's ring slowing by 5% over 1 ms (three band moves, no outage, no search), a far end
held still for 100 us (STATUS.voting 1, 0, 1) and a die warming from -40 to 125 C over 1 ms (Logic document,
sections 7 and 11). The model's error-rate run now trains on PRBS7 and tracks random data. The band and fine
codes leave the logic on one ck78 edge but reach the ring through drivers of their own, so a band move steps the
ring by the step's error and by whatever the two codes' skew does there; that skew was not measured and belongs
with the DAC's retiming register bank of the next ring (signoff/pending).

1.54 The model's proportional step from another operating point
---------------------------------------------------------------

The model took its proportional step from one kp = 3 pup edge 16.5 ns after ring enable, shared over kp as
1 : 3 : 5 : 7, which gave 2554 to 3079 ppm for kp = 1 where ring_prop reads 1774 to 1826 ppm, and a settling of
1.2 to 143 ps where the ring takes 7.8 to 10.4 ns. Its wander run without jitter still held the ring's period
jitter estimate (Design Review Table, section 5, C3). The model bench now runs its own deck,
benches/blocks/prop.sp, with the receiver's ring and buffers at the model's start code, and takes the pup and pdn
steps of every kp, the ring's overshoot (ring_jump) and its settling from it: kp = 1 gives 1818, 1764 and
1857 ppm at tt, ss and ff, within 2.4% of ring_prop (Lane Model document, sections 3.1 and 9). wander_uipp is now
the noiseless limit cycle and wander_noise_uipp the same with the ring jitter estimate and the front end's noise.
The model also runs a replica of the transistor lane (the lane command) on the lane's codes and timeline, and the
lane holds the two wanders to each other (1.57). On the corrected model, before the logic's tracking changes of
1.53, wander_uipp was 0.149, 0.127 and 0.157 UIpp at tt, ss and ff against 0.08, and wander_sj_uipp 0.242, 0.213
and 0.320 against 0.20; in the CI run of revision ee28872, with those changes, they are 0.140, 0.143 and 0.156,
and 0.232, 0.206 and 0.281 UIpp. Three attempts were made on the earlier model at seeds 1 to 3 at each corner
(Phase Loop document, section 8.4): every kp_track and
threshold_track that the registers offer; the filtered DAC reference of 1.50 as a lower ring jitter; and pup and
pdn driven only in the half cycle after the ck156 fall, with kp = 1 also scaled to 1000 and 1250 ppm in copies of
the folders. No usable setting brought wander_uipp under about 0.10 UIpp; where it fell that far, the loop
followed the 1 MHz jitter with too little to spare. wander_sj_uipp met 0.20 only with the filtered reference
(0.180 and 0.169 UIpp at tt and ss, 0.199 at ff with a worst seed of 0.216, kp_track 1 and threshold 128), which
the next ring's quieter reference is to give. Both rows stay on signoff/pending. The limit deck now loads the
buffer with the samplers, which moved the clip level by less than 0.06%.

1.55 Ring tables shared between benches
---------------------------------------

The kept ring tables of 1.48 broke the rule that benches share no results: a planted fault or a changed cell
reached a bench only if the table's digest changed, and the drawn ring's configuration read back what the
receiver's runs had measured (Design Review Table, section 5, C5). The kept runs and the read-back are gone, and
every bench measures the codes it uses at its own corner. A full table cost 1000 to 1400 CPU s a corner, so the
model's table now comes from the ring's own law, period following node capacitance over DAC current, fitted to
seven codes and made exact at an anchor near the target. Its fine axis is a fitted power of the current, since the
fine code's 14.4% of the current moves the drawn ring by 7.4 to 8.2% (D4). The ring rows rest on measured codes
only: a band sweep reads both fine ends of every band that reaches 590 to 660 MHz and the fine steps in the
fastest of them. `make ring-law` compared the law's table with codes read in paced windows on the extracted ring:
at worst 0.523 fine steps at tt (every band at both ends), 0.726 at ss and 125 C and 0.766 at ff and -40 C (bands
0, 15, 16 and 31 at both ends), and 0.012 to 0.029 steps within three codes of the anchor, against one step and a
quarter (Ring Oscillator document, section 4.2). Every ring row held at every corner and both temperature ends
with the sweep (cover 100%, fine step at most 0.436 MHz, band step ratio at most 0.290). Both runs exceed the
architecture's time points: the model's table 11 711 to 13 269 against 10 000, and the sweep 24 800 to 32 518
against 25 000, met only at ss and 125 C, because each code needs 12 to 19 ns of settling on the drawn ring, whose
band bits act 3 to 5 ns late through weak restoring inverters (section 4.4 there). Their project rows stay open
for the redrawn ring. clk_load now carries the sampler's 0.8 um resets, 6.35 um of pMOS gate a pin.

1.56 Detailed routing of the logic
----------------------------------

With every table measured by its own bench, CI has less time to give the logic flow, which took 2234 s of wall
time and 6328 CPU s in the run of revision da4e238 beside other runs. Detailed routing took most of it (1542 s of
wall and 4785 CPU s, 7177 violations after the first router iteration). A placement density of 0.45, one site of
detailed placement padding and met1 at 40% of its tracks in global routing (flow/fastroute.tcl) brought the flow to
1226 s of wall time and 3406 CPU s beside other runs, with 0 router violations and every flow row met (setup
0.0817 ns and hold 0.2622 ns at the slow corner, setup 1.1718 ns and hold 0.0946 ns at the fast corner; Logic Place
and Route document, sections 6 and 7). q's minimum input delay is now 0.13 ns, the lanes' earliest change of
164 ps less a margin, where it was 0.22 ns.

1.57 Lanes compared while the loop unwound
------------------------------------------

In the CI run of revision 4d8c4a5 the integral path stepped fine one code during acquisition in every lane, and
pup was high on 23 to 30 of the 40 ck156 cycles of the compare window, so bits were compared while the loop still
unwound about 1000 ppm (Design Review Table, section 5, m3). Waiting for the integral path at its tracking
threshold would have doubled the lane (D3). The lane now converges before it compares. A start deck runs the
whole lane with the loop held in reset at the trained codes and measures the ring from 12 to 24 ns; the fine
code is then corrected to the one that the model's table, shifted to the measured frequency, puts nearest half
the bit rate. The loop's reset is released at 4 ns (24 ns before), the far end leaves its balanced start at
1.85 ns, and with the integral path left nothing to pull in, both thresholds are 32. Keeping the acquisition
threshold at 8 let the phase pull-in's votes step fine the wrong way (58 to 57 at tt). Acquisition lasts 12
ck156 cycles (96 UI, just under the 100 to 200 UI of the Architecture, section 3.6) and the window opens at
cycle 13, counted as the loop counts its acquisition, after which 32 words are simulated. The lane fails unless
the window's net votes, times the tracking gain's step in fine steps, stay within one fine step and fine moves by
at most one code. The codes are no longer read from another run. The lane prints the window's cycle, its votes,
the start and lane decks' time points, and the wander of ck0 against the far end's bit grid over the compared bits
beside the model's lane replica on the same codes and schedule (lane_wander_agreement).

The table gives the lanes of revision cbc4c7d (`signoff sim signoff/hakro_rx.toml BENCH --corner C -j 1`,
schematic front end and samplers, extracted ring, eight runs at once on this machine). The replica's wander was
taken again by hand on the mended harness (below), from the same folders, codes and window.

.. list-table::
   :header-rows: 1
   :widths: 22 11 11 11 11 11 12 11

   * - Figure
     - lane tt
     - lane ss
     - lane ff
     - 1.5 Gb/s
     - -20 dB
     - Limit
     -
   * - trained fine, correction
     - 59, 0
     - 56, 0
     - 63, +1
     - 68, 0
     - 59, 0
     -
     -
   * - start error (fine steps)
     - 0.258
     - 0.178
     - 0.343
     - 0.249
     - 0.213
     - 1
     -
   * - window cycle; net votes of allowed; fine moved
     - 13; -2 of 10.4; 0
     - 13; +1 of 10.3; 0
     - 13; -7 of 10.3; 0
     - 13; -2 of 10.3; 0
     - 13; -3 of 10.4; 0
     -
     -
   * - pup, pdn cycles in the window
     - 12, 14
     - 15, 14
     - 10, 17
     - 14, 16
     - 13, 16
     -
     -
   * - errors in bits compared
     - 0 in 256
     - 0 in 256
     - 0 in 256
     - 0 in 256
     - 0 in 256
     - 0, at least 254
     -
   * - time points, start and lane decks
     - 3227 + 41203
     - 3007 + 38138
     - 3430 + 45446
     - 3381 + 36299
     - 3402 + 44057
     - 50000
     -
   * - ring table time points (model part)
     - 11722
     - 11711
     - 13269
     - 11600
     - 11722
     - 10000
     -
   * - CPU s: model, start, deck
     - 160, 49, 526
     - 151, 55, 452
     - 211, 64, 531
     - 171, 72, 474
     - 158, 66, 564
     -
     -
   * - ck0 wander, lane and replica (UIpp)
     - 0.125, 0.088
     - 0.122, 0.120
     - 0.102, 0.108
     - 0.154, 0.117
     - 0.128, 0.107
     -
     -
   * - wander agreement
     - 1.18
     - 0.08
     - 0.23
     - 0.98
     - 0.67
     - 1
     -

Every lane balanced within its window and compared 256 bits with no error in at most 48 876 time points. The
replica's wander agrees at ss and ff but not at tt, where the lane's ck0 holds one direction of its limit cycle for
up to about 16 ns where the replica turns after about 8 ns (edge by edge over the window); the cause has not been
found and the row stands on signoff/pending. The model bench's own noiseless wander, over 10 us at +300 and
-300 ppm, reads 0.140, 0.143 and 0.156 UIpp at these corners, wider than either 256-bit figure.

`make lane-fine` started the typical lane one fine code below and one above its trained code (58 and 60). The
start deck corrected both back to 59, and both lanes then ran as the typical lane: window at cycle 13, net votes
-2 of 10.4, 0 errors in 256 bits, 44 414 and 44 415 time points, and a wander agreement of 1.18 as at tt (run of
revision ee28872 beside three other simulations, 767 and 788 CPU s). In its first run and in the lanes above, on
revision cbc4c7d, the model replica never ended: the harness's lane command stepped 1 ns at a time while the rest to the stop time was
positive, and a rest under half of the model's time step rounds to no step, so at a stop time such as 306.6 ns it
looped for ever. Those replica runs were stopped, and the lanes ended without a wander agreement. The command now
ends once the rest is under half a step, and a test runs it at stop times between steps.

1.58 Divided clocks under the logic's clock roots
-------------------------------------------------

The routed logic takes each of ck312, ck156 and ck78 into one clkbuf_16 at the root of its clock tree, behind
8.7, 20.1 and 27.3 fF of its own wire (the flow's extraction) and about 15 fF from the receiver. No bench carried
that load. The divider's 0.84 / 1.26 um output inverters drove the port, the next stage and, for ck156, the
deserialiser's word window from one node, and the window samples ck156 on the next ck180 rise. With the roots and
25, 40 and 45 fF of route on the ports (cells/clk_roots.sp, now in the lanes and in the deserialiser, divider and
model testbenches), the lanes of revision 373653d at ss and at ss and -40 C (crossing ss_cold) compared 0 errors
in 256 bits, because their far end runs at the nominal rate, but every word loaded one ck0 cycle late. q changed
1.48 to 1.66 ns after the ck156 fall at the port, 1.59 and 1.66 ns before the next rise against the 2.5 ns of the
deserialiser rows, and the ports' edges took 479 and 560 ps from 20 to 80%. The new lane rows lane_word_setup and
lane_q_fall_latest missed at both corners (41 118 and 43 795 time points, 745 and 799 CPU s).

The stages and the window now run on local clocks. Each stage's output drives its local inverter, as before, and
a port driver in parallel (1.26 / 3.15, 1.68 / 4.2 and 2.1 / 5.25 um), so the port's load reaches the local
clocks only through the driver's gate-to-drain capacitance. The deserialiser takes the local ck156 (new port
ck156_local of clk_div) with the top level's 10 fF of wire. Copies of the deserialiser testbench with capacitance
added on the local ck156 place the window's limit between 0.603 and 0.627 ns from the ck0 rise at ss and -40 C
and between 0.611 and 0.631 ns at ss and 125 C, where the testbench gives 0.381 and 0.406 ns.

The lanes of the mended circuit, with the same loads, are listed in the table below (`signoff sim
signoff/hakro_rx.toml lane --corner C -j 1` and the crossing ss_cold, six simulations at once on this machine).

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14 10

   * - Figure
     - tt
     - ss
     - ff
     - ss_cold
     - Limit
   * - errors in bits compared, words missed
     - 0 in 256, 0
     - 0 in 256, 0
     - 0 in 256, 0
     - 0 in 256, 0
     - 0
   * - q change after the ck156 fall (ns)
     - 0.079 to 0.191
     - 0.099 to 0.255
     - 0.072 to 0.141
     - 0.125 to 0.288
     - 0.03 to 0.40
   * - word setup and hold at the ck156 rise (ns)
     - 2.90, 3.36
     - 2.81, 3.40
     - 2.95, 3.35
     - 2.77, 3.44
     - 2.5
   * - clock ports' worst 20 to 80% edge (ps)
     - 102
     - 131
     - 85
     - 128
     -
   * - ck156 and ck78 after ck312 at the ports (ps)
     - 147, 347
     - 201, 464
     - 111, 269
     - 186, 446
     -
   * - time points, CPU s
     - 44 517, 836
     - 41 139, 702
     - 49 621, 905
     - 43 787, 771
     - 50 000
   * - energy (pJ/bit)
     - 12.41
     - 11.43
     - 14.08
     - 10.66
     - 24 at tt

The flow's input delays on q (0.03 to 0.40 ns after the ck156 fall) and the clocks' source latencies (ck156 0.111
to 0.201 ns and ck78 0.269 to 0.464 ns after ck312) now come from these lanes. The ports' edges stay under the
flow's 0.15 ns input transition. With those constraints and the setup repair margin of 0.05 ns the vote tree from
last_edge to pup missed setup at the slow corner by 0.025 ns after routing, because the wider latency span counts
against a path from ck156 to ck156. With a margin of 0.10 ns it met by 0.018 ns, and with 0.15 ns, now in
flow/config.mk, every flow row held (Logic Place and Route document, section 6).

At ss and -40 C the first word after the loop's reset loaded 1.31 ns before a ck156 fall, from the window's own
flops, which start in any state. The word's timing is therefore taken from the first ck156 rise after the reset.
The divider's current, now charging the roots and their route, is 0.068 to 0.081 mA against 0.024 to 0.029 mA
with the few clock pins that the divider testbench loaded before (limit 0.3 mA).

2. Run Times
============

2.1 Lanes in CI
---------------

The table gives the CPU and wall time that each lane printed in a CI run of revision a08a6d0, whose circuits,
logic, model and lanes are this revision's (`.ci/run` on a clean clone, with signoff running eight simulations at
once on eight cores). cpu_s counts the children of the lane
script: the model bench at the corner (its block decks, harness build, lock sweep, training and error-rate run)
and the transistor deck. Each deck runs with KLU and a 10 ps maximum step, and compares 296 bits.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14 14 20

   * - Bench and corner
     - CPU, model (s)
     - CPU, deck (s)
     - CPU, all (s)
     - Wall (s)
     - First lane's CPU (s)
   * - lane, tt
     - 534
     - 1821
     - 2356
     - 2377
     - 2677
   * - lane, ss
     - 523
     - 1707
     - 2231
     - 2250
     - 2297
   * - lane, ff
     - 624
     - 2022
     - 2647
     - 2670
     - 3047
   * - lane_1g5, tt (1.5 Gb/s)
     - 527
     - 1556
     - 2085
     - 2040
     - 2439
   * - lane_xtalk20, tt (−20 dB crosstalk)
     - 491
     - 1718
     - 2211
     - 2154
     - 2685

In the same run the model bench took 480 to 598 CPU s a corner (355 to 472 s of it in its block decks), and the
ring bench, the logic bench and the block benches ran beside the lanes; they were not timed one by one. The whole
`signoff run` took 3498 s of wall time, and the chain of lanes was its longest part.

2.2 Side by side
----------------

Run side by side on this machine at tt, the first lane's bench (ring table, calibration runs and a Sparse deck with
the loop in d_cosim) took 3509 CPU s for 288 compared bits, and the lane with KLU, the loop in XSPICE's digital
models and the table's codes took 2161 CPU s for 296 bits, 38% less, both with a 25 ps maximum step. The lane now
also trains on the model and steps at 10 ps at most, and took 1969 CPU s at tt in a run outside CI. Only tt was run
side by side. Against the first lane's CI run, the lanes of this CI run took 3% (ss) to 18% (−20 dB crosstalk) less
CPU, short of the third that the plan asks for each lane, and each lane stays above the plan's 15 CPU minutes for
one chain (signoff/pending). The model bench inside each lane costs 491 to 624 CPU s of it.

2.3 Lanes in the CI run of revision 3be6a07
-------------------------------------------

The table gives what each lane printed in the CI run of revision 3be6a07 (`.ci/run` on a clean clone, eight
simulations at once; the logic flow ran beside the lanes on four threads). The model part is the model bench at
the corner inside the lane script; every ring table was measured once, by the typical lane and by the model
benches at ss and ff, and read back by the others (1.48). The last column is the lane's CPU time against the
first lane's CI run in 2.1.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14 14 20

   * - Bench and corner
     - CPU, model (s)
     - CPU, deck (s)
     - CPU, all (s)
     - Wall (s)
     - Against the first lane
   * - lane, tt
     - 1248 (1080 of it the ring table)
     - 1571
     - 2820
     - 2874
     - 35.0% less without the table
   * - lane, ss
     - 158
     - 1413
     - 1572
     - 2664
     - 31.5% less
   * - lane, ff
     - 198
     - 1756
     - 1955
     - 3238
     - 35.8% less
   * - lane_1g5, tt (1.5 Gb/s)
     - 151
     - 1441
     - 1594
     - 1881
     - 34.6% less
   * - lane_xtalk20, tt (−20 dB crosstalk)
     - 145
     - 1643
     - 1789
     - 2152
     - 33.4% less

The model benches took 158, 144 and 194 CPU s of their own at tt, ss and ff, beside ring tables of 1080, 1041
and 1254 CPU s. The receiver's `signoff run` took 4337 s of wall time and the drawn ring's 54 s, and the whole
run 76 minutes. The lanes' decks stay at 1413 to 1756 CPU s, above the plan's 15 CPU minutes for a whole chain,
and the ss lane falls 31.5% against the first lane's, short of a third (signoff/pending).

2.4 Where the run-time rows stand
---------------------------------

Three rows of signoff/pending hold the plan's run-time budgets: lane_cpu_time (15 CPU minutes for a chain),
lane_cpu_cut (each lane a third less than the first lane's, side by side) and model_bench_cost (6 CPU minutes
for the model bench). The attempts on them so far are KLU in place of Sparse 1.3 and the loop as XSPICE gates
in place of d_cosim (2.2), the one shared model build (1.26), and the kept ring tables (1.48).

Alone on the machine, the ss lane of revision 28a675e (the logic of 3be6a07;
`signoff sim signoff/hakro_rx.toml lane --corner ss -j 1`, ring table read back) took 1448 CPU s: 162 s of model
bench and 1285 s of deck. The deck took 57 645 time points over 452.8 ns with 207 908 Newton iterations, 22.3 ms
of CPU a point (24.5 ms in the CI run of 3be6a07, beside seven other runs), or 127 points a nanosecond. The
10 ps maximum step hardly sets that count: the points are 7.9 ps apart on average, and a receiver deck took the
same CPU time over 100 ns at 25 ps as at 10 ps (1.12), since the ring's and the samplers' edges hold the step
down. A lane of the fewest bits the bench allows (200 UI of acquisition, 32 bits after the lock indication and
254 compared, about 500 bits or 400 ns) then needs about 50 000 points, 1100 CPU s of deck at the idle cost,
above the 900 s of a whole chain before the model bench's 130 to 200 s. The chain fits
only if the cost of a time point falls by about a third on the same circuit. No attempt has shown a way to do
that.

The first lane's bench (revision 611fc2a: a ring table, calibration runs and a Sparse deck with the loop in
d_cosim) and the present lane (revision 28a675e, ring tables read back) were run side by side, eight runs at
once, each `signoff sim signoff/hakro_rx.toml BENCH --corner C -j 1`. The first lane's ff, 1.5 Gb/s and crosstalk
runs ended after the present ones, so they ran their last minutes on a lighter load.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 16 18

   * - Bench and corner
     - First lane (CPU s, bits)
     - Present lane (CPU s, bits)
     - Less
     - Present, with its table
   * - lane, ss
     - 2307, 288
     - 1647, 296
     - 28.6%
     - 2668
   * - lane, ff
     - 3117, 296
     - 2039, 296
     - 34.6%
     - 3290
   * - lane_1g5, tt
     - 2470, 296
     - 1711, 296
     - 30.7%
     - 2806
   * - lane_xtalk20, tt
     - 2671, 296
     - 1917, 296
     - 28.2%
     - 3012

With the typical lane of 2.2 (38% less, at tt, before the training was added), only ff and tt fall by a third,
so lane_cpu_cut stays open with these figures. The ring table that each present lane reads back was measured
once for all the benches at its corner; counted with it, each present lane costs more than the first lane's.
A lane that compares 254 bits in place of 296 would take about 8% less deck time; it was not run.

2.5 The CI run of revision ee28872
----------------------------------

With no kept results, `.ci/run` on a clean clone of revision ee28872, with an empty HOME, took 28 min 54 s of wall
time on this eight-core machine: 1492 s for the receiver's `signoff run` (SIGNOFF OPEN, 71 of 76 spec items,
every fault caught) and 118 s for the drawn ring's (SIGNOFF PASS), the rest for the build and the tests. The
whole run took 10 397 s of user and 136 s of system CPU time (`time` around `.ci/run`, and the shell's `times`
at its end). The logic flow ran inside the receiver's run for 906 s of wall time, beside the lanes. A second
run of `.ci/run` on a clean clone of revision 95d0eda, which changed only documents, the datasheet's readers and
the eye plot, gave every value of values.csv the same, in 32 min 44 s and 12 320 s of user and 143 s of system
CPU time (1715 s for the receiver's `signoff run`, 124 s for the drawn ring's). Its lanes took 812 to 1050 CPU s
against 648 to 862 in the first, on the same machine with the same time points, so CPU times of runs that were not
side by side differ by a fifth here.

The next table gives what each lane printed in that run, with eight simulations at once. CPU and wall time are
the lane script's: the model bench at its corner, the start deck and the lane deck (the model's lane replica took
0.01 to 0.02 CPU s).

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 14 12 12

   * - Bench and corner
     - CPU s: model, start, deck (all)
     - Time points: start + lane (table)
     - Wall (s)
     - Window cycle
     - Errors, bits
   * - lane, tt
     - 169, 39, 541 (749)
     - 3227 + 41203 (11722)
     - 852
     - 13
     - 0, 256
   * - lane, ss
     - 158, 34, 468 (661)
     - 3007 + 38138 (11711)
     - 757
     - 13
     - 0, 256
   * - lane, ff
     - 194, 52, 615 (862)
     - 3430 + 45446 (13269)
     - 1012
     - 13
     - 0, 256
   * - lane_1g5, tt
     - 178, 43, 425 (648)
     - 3381 + 36299 (11600)
     - 761
     - 13
     - 0, 256
   * - lane_xtalk20, tt
     - 168, 45, 515 (729)
     - 3402 + 44057 (11722)
     - 830
     - 13
     - 0, 256

The model bench took 181, 160 and 202 CPU s at tt, ss and ff, of which its proportional deck took 58, 53 and 69 s
(15 934, 13 724 and 17 036 time points) and its ring table 38, 34 and 42 s (11 722, 11 711 and 13 269 time points,
44 929, 42 377 and 52 860 Newton iterations). Its other block decks (front end, samplers, divider, DAC noise)
do not print their time points, so the model bench's whole count is not given here. The ring benches printed the time points below (the band sweep's
CPU time in brackets, as the receiver's run printed it; the drawn ring's run repeated the same sweeps in 71 to
97 CPU s).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Bench
     - tt, -40 C
     - tt, 125 C
     - ss, -40 C
     - ss, 125 C
     - ff, -40 C
     - ff, 125 C
   * - ring (band sweep)
     - 32518 (108 s)
     - 27951 (96 s)
     - 31538 (106 s)
     - 24800 (83 s)
     - 29934 (113 s)
     - 31344 (92 s)
   * - ring_logic
     - 8177
     - 8177
     - 8177
     - 8177
     - 8177
     - 8177
   * - ring_start
     - 2747
     - 2225
     - 2443
     - 2225
     - 2944
     - 2240
   * - ring_quad
     - 2744
     - 2615
     - 2623
     - 2615
     - 2963
     - 2623

ring_prop printed 5684, 5045 and 6847 time points at tt, ss and ff. The decks run by signoff print their points
from the rows of their wave files, which ngspice writes one an accepted time point (a test holds that against
ngspice's own count). The band sweep and the model's table stay above the architecture's 25 000 and 10 000
points (1.55). The pending row on the model bench's cost (2.4) is closed: with its own ring table the bench now
takes 160 to 202 CPU s a corner on this machine, within the plan's 6 CPU minutes, and the table's time points are
held by their own row.

Run side by side on this machine, eight simulations at once, the ss lane of revision cbc4c7d (this lane) took
658 CPU s: 151 s of model bench, 55 s of start deck and 452 s of lane deck for 41 145 time points. The ss lane of
revision 4d8c4a5 (`signoff sim signoff/hakro_rx.toml lane --corner ss -j 1` in a clone of its own, with nothing
kept under build/) took 1044 CPU s: 365 s of model bench, 301 s of it the 64-code ring table that it measured
itself, and 678 s of deck for 57 645 time points. The new lane took 37% less CPU time. A time point cost the same
in both (11.8 ms), so the saving comes from 29% fewer deck points and a ring table of about 40 CPU s in place of
301 s.

The plan asks each lane to take a third less CPU time than the first lane's bench (revision 611fc2a: a ring
table, two calibration decks and a Sparse deck with the loop in d_cosim). Run side by side on this machine, four
simulations at once (`signoff sim signoff/hakro_rx.toml lane --corner ss -j 1` in a clone of each revision, beside
`make lane-fine`), the ss lane of revision ee28872 took 706 CPU s for 256 compared bits (147 s of model bench,
38 s of start deck and 521 s of deck, 41 145 time points), and the first lane's 1006 CPU s for 288 bits (a lane
deck of 55 054 time points, calibration decks of 2746 and 2759, and its ring table runs). That is 29.8% less, short
of a third, so lane_cpu_cut stays open. The model bench that trains the lane's codes costs 147 s of it; the
first lane had no training and read its codes from its own ring table.

3. Slow-corner Sweeps on Transistors
====================================

Both sweeps below ran the whole receiver on its schematic at ss (1.71 V, 125 C), each lane starting from the codes
that the logic trained on the model at that corner, with PRBS7 on the victim and both aggressors on. They are
make targets outside CI, run four lanes at a time beside other lanes, so their CPU times run high. Each lane
compares 296 bits, so a run without error shows no error rate below a few parts in a thousand.

3.1 Aggressor phase
-------------------

`make lane-phase` delays both aggressors by 0, 0.25, 0.5 and 0.75 UI against the victim (build/lane/phase.csv).

.. list-table::
   :header-rows: 1
   :widths: 16 10 16 16 16 14 12

   * - Aggressor delay (UI)
     - Errors
     - Pad eye height (mV)
     - Pad eye width (UI)
     - Amplifier eye height (mV)
     - Sampler eye height (mV)
     - Sampler eye width (UI)
   * - 0
     - 0
     - 229.1
     - 0.875
     - 715.9
     - 2651
     - 0.887
   * - 0.25
     - 0
     - 228.7
     - 0.997
     - 709.0
     - 2655
     - 0.992
   * - 0.5
     - 0
     - 224.2
     - 0.996
     - 715.5
     - 2647
     - 0.995
   * - 0.75
     - 0
     - 217.2
     - 0.985
     - 711.2
     - 2579
     - 0.992

The aligned aggressors give the narrowest eye, since their far-end pulses then fall on the victim's crossings, and
0.75 UI gives the lowest pad and sampler eye heights, 5% below the aligned case. The eye width row, at 0.5 UI, lies
nearer its limit than the height row at 150 mV, so the CI lanes keep the aligned phase. The model's error-rate
estimate takes the worst of eight phases.

3.2 Victim tail
---------------

`make lane-tail` halves the victim driver's tail current from 1.5 mA, against the 6 mA of the bench driver, until
PRBS7 fails (build/lane/tail.csv). The pad eye is the voltage margin that the transistors carry.

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 16 16 14 14

   * - Victim tail (mA)
     - Errors
     - Pad eye height (mV)
     - Pad eye width (UI)
     - Amplifier eye height (mV)
     - Sampler eye height (mV)
     - Sampler eye width (UI)
   * - 1.5
     - 0
     - 57.18
     - 0.802
     - 147.8
     - 803.4
     - 0.735
   * - 0.75
     - 0
     - 28.47
     - 0.690
     - 71.07
     - 403.8
     - 0.667
   * - 0.38
     - 0
     - 14.41
     - 0.619
     - 34.92
     - 212.9
     - 0.611
   * - 0.19
     - 0
     - 7.149
     - 0.556
     - 16.16
     - 99.51
     - 0.568
   * - 0.094
     - 0
     - 3.482
     - 0.458
     - 4.853
     - 37.49
     - 0.238
   * - 0.047
     - 68
     - 1.569
     - 0.154
     - shut (-0.137)
     - 5.090
     - 0.071
   * - 0.023
     - 110
     - 0.760
     - 0.107
     - shut (-2.82)
     - shut (-1.13)
     - 0

The least tail carried without error is 0.094 mA, with a pad eye of 3.5 mV and 0.46 UI, against the 50 mV of the
project's pad eye row; the first tail that fails is 0.047 mA. The two failing lanes printed their error counts and
eyes and then stopped on the model comparison of a shut amplifier eye (1.29), so their CPU times are not given.
The sweep's runs took 1882 to 2137 CPU s each, with more lanes than cores running at times.

4. Review Runs
==============

4.1 Far-end data delay and rate
-------------------------------

`make lane-delay` runs the typical lane on its schematic with the far end's data (victim and both aggressors) late
by 0, 0.25, 0.5 and 0.75 UI, each with the far end's bit rate 300 ppm above and below nominal. The eight lanes
share one training on the model at tt (band 12, fine 59), which is valid because each lane's own training runs at
nominal rate with undelayed data. The run recorded here was made on the revision before the sampler, buffer and
amplifier changes of 1.31 to 1.35 and before the drawn ring, with three lanes at a time (build/lane/delay.csv).

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 12 12 14 16 14

   * - Delay (UI)
     - Rate (ppm)
     - Errors
     - Bits compared
     - Lead-in (bits)
     - Tracking from (ns)
     - Start error (fine steps)
     - CPU (s)
   * - 0
     - -300
     - 0
     - 296
     - 259
     - 194.26
     - 0.277
     - 1619
   * - 0
     - +300
     - 0
     - 296
     - 259
     - 194.11
     - 0.272
     - 1584
   * - 0.25
     - -300
     - 0
     - 296
     - 258
     - 193.59
     - 0.248
     - 1838
   * - 0.25
     - +300
     - 0
     - 296
     - 258
     - 193.46
     - 0.245
     - 1644
   * - 0.5
     - -300
     - 0
     - 296
     - 258
     - 193.81
     - 0.226
     - 1768
   * - 0.5
     - +300
     - 0
     - 296
     - 258
     - 193.69
     - 0.233
     - 1757
   * - 0.75
     - -300
     - 0
     - 288
     - 266
     - 194.08
     - 0.210
     - 1704
   * - 0.75
     - +300
     - 0
     - 296
     - 258
     - 193.88
     - 0.210
     - 1677

Every lane compared its bits without error and moved the fine code by at most one step. The pad eye was 205.8 mV
and 0.876 UI in each. At 0.75 UI and -300 ppm the word alignment moved by one 8-bit word, so that lane compared 288
bits after 266 of lead-in. The lane's switch to tracking comes after a fixed 25 ck156 cycles of acquisition, not
from a detected phase lock, and the compared bits show that the loop had pulled in by then.

4.2 Amplifier baseline
----------------------

Bench amp_step drives the pads through 50 ohm a side with a balanced start, a 150 mV step held for 400 bits and
then 31 PRBS7 bits, into rx_term, rx_bias, rx_amp and rx_buf with four samplers. It reads the baseline at the
amplifier gates at each bit centre and compares it with the model's coupling recursion at the measured zero. The
table gives the figures of `signoff sim signoff/hakro_rx.toml amp_step` at each corner, on the schematic before the
amplifier changes of 1.34 (the CI run gives them on the present amplifier).

.. list-table::
   :header-rows: 1
   :widths: 12 16 24 24 12 12

   * - Corner
     - Zero (kHz)
     - Step end, transistors / model (mV)
     - Run end, transistors / model (mV)
     - Worst difference (mV)
     - Difference (%)
   * - tt
     - 78.3
     - 22.05 / 21.90
     - 20.83 / 21.22
     - 0.405
     - 1.81
   * - ss
     - 60.8
     - 19.05 / 18.81
     - 17.98 / 18.29
     - 0.326
     - 1.69
   * - ff
     - 103.9
     - 25.92 / 25.88
     - 24.76 / 24.97
     - 0.211
     - 0.80

The model's single coupling zero follows the gates' baseline within 2% of the largest shift, so it carries the
coupling as the review asked.

4.3 Crossed corners
-------------------

benches/crossings.toml adds five corners that the specification's ranges allow beyond the locked ones, and
`make crossings` runs each block bench once at each of them (build/crossings/summary.md).

.. list-table::
   :header-rows: 1
   :widths: 20 12 10 12 12 18

   * - Corner
     - Transistors
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
     - Far-end supply (V)
   * - ss_cold
     - ss
     - 1.71
     - -40
     - high
     - 1.89
   * - ff_hot_low
     - ff
     - 1.71
     - 125
     - low
     - 1.89
   * - ff_rc_high
     - ff
     - 1.89
     - -40
     - high
     - 1.71
   * - ss_rc_low
     - ss
     - 1.71
     - 125
     - low
     - 1.89
   * - ss_rc_low_cold
     - ss
     - 1.71
     - -40
     - low
     - 1.89

The first run, on the schematic before the changes of 1.31 to 1.35, missed four times. The buffer's gain fell to
1.22 at ss_cold and 0.85 at ss_rc_low_cold (1.33), the sampler's clock to q was 300 to 310 ps at the three slow
crossed corners (1.31), and the amplifier's headroom while swinging missed at four of the five (1.34). The
amplifier's nMOS tail at ss_rc_low, estimated at about 10 mV beyond vdsat at the operating point, was 53 mV there
for the worst device. After the changes every front row holds at every crossed corner, and the table gives the
least margin of each, from `make crossings` on the revision that merged the drawn ring (schematic front blocks).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Row
     - Limit
     - Worst at a crossed corner
     - Corner
   * - term_resistance (ohm)
     - 83 to 121
     - 84.0
     - ss_rc_low_cold
   * - amp_headroom (mV)
     - at least 50
     - 65.9
     - ss_rc_low
   * - amp_gain
     - at least 2
     - 2.09
     - ff_hot_low
   * - buf_gain
     - at least 2
     - 4.01
     - ss_rc_low_cold
   * - front_gain
     - at least 3
     - 8.71
     - ff_hot_low
   * - amp_cm_offset (mV)
     - within 140
     - 17.4
     - ff_hot_low
   * - buf_current (mA)
     - at most 2
     - 1.38
     - ff_rc_high
   * - sampler_clk_to_q (ps)
     - at most 250
     - 234.1
     - ss_cold
   * - sampler_current (uA)
     - at most 75
     - 64.9
     - ss_rc_low
   * - deser_setup (ns)
     - at least 2.5
     - 2.67
     - ss_cold
   * - deser_word_errors
     - 0
     - 0
     - every corner
   * - div_start
     - 1
     - 1
     - every corner

The ring's benches (ring_prop, ring_quad, ring_start and the band cover) held every row at every crossed corner on
the schematic ring with its estimated wire loads (Ring Oscillator, section 7). The clock buffer's rise was 78 ps
at ff_hot_low against the architecture's 60 ps, which no row holds (signoff/pending, clk_buf_edges).
On the drawn ring with the DAC base at 1408 units (revision 3ce3cda, `make crossings` runs of ring_prop, ring_quad
and ring_start), the proportional step settled in 8.97 to 10.11 ns against 12.8, the quarters were within 3.34 to
4.39 ps against 16, and the ring started in 1.93 ns at ss_cold and 6.07 ns at ff_hot_low against 10.

On the redrawn ring (band banks beside their capacitors, fine units of 1.5 base units, DAC base 1320 units,
revision ded9551), ring_prop, ring_quad and ring_start ran at all five crossed corners and held every row: the
proportional step (1745 to 1890 ppm) settled in 8.71 to 10.22 ns against 12.8, the quarters were within 3.16 to
4.36 ps against 16, and the ring started within 1.52 to 5.92 ns against 10, the slowest at ff_hot_low. The
band cover bench ran at ss_cold (cover 100%, fine step 0.4322 MHz, band step ratio 0.2277) and ff_hot_low
(100%, 0.4108 MHz, 0.2152), with the frequency table of seven grid bands that 1.47 replaced. It was stopped at
ff_rc_high, ss_rc_low and ss_rc_low_cold to leave the machine to the CI run, and was not run there. The clock
buffer rose in 63.3 ps at ff_hot_low against the architecture's 60 ps. With the clk_buf of 1.49 it rose in
53.0 ps there and fell in 50.8 ps.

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

2. Run Times
============

The table gives the CPU time that each lane printed (cpu_s, the children of the lane script: ring table,
calibration runs and the lane) in the CI run of the first lane, with signoff running eight simulations at once.
That whole `signoff run` took 3247 s of wall time, and the lanes were its longest chain. The ring bench took about
4 CPU minutes a temperature on its own. The other benches were not timed one by one.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Bench and corner
     - CPU time (s)
     - Note
   * - lane, tt
     - 2677
     - 452 ns, about 600 MOSFETs, 25 ps maximum step
   * - lane, ss
     - 2297
     -
   * - lane, ff
     - 3047
     -
   * - lane_1g5, tt
     - 2439
     - 1.5 Gb/s, stretch
   * - lane_xtalk20, tt
     - 2685
     - −20 dB crosstalk, stretch

Each lane is about three times the plan's 15 CPU minutes for one chain. The cost is in device evaluation: about
140 time points a nanosecond at 15 to 30 ms a point.

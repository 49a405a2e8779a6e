.. ==============================================================================
.. channel.rst  bench channel, driver and data sources
.. ==============================================================================

=====================
HAKRO Bench Channel
=====================

1. Structure
============

The channel (benches/lib/channel.sp) is a coupled RLGC model of three differential lanes that run side by
side, with the victim pair between two aggressor pairs. It belongs to the testbench, not to the IP, and it
is the same at every corner. Each of the six conductors runs through the following parts in order:

#. 200 fF of pad and ESD to ground at the driving die.
#. 3 mm of on-die coplanar line in two coupled sections of 1.5 mm.
#. A 30 mm package trace. Its resistance, skin and dielectric branches and its coupling are held in five
   coupled sections. These sections keep 75% of the trace's delay (pkg_lumped), and a lossless T line on
   each conductor (z0 = 50 Ω, rel=10) carries the remaining 46 ps.
#. 3 mm of on-die coplanar line at the receiving die, in two sections.
#. 200 fF of pad and ESD to ground at the receiving die.

Every section couples each conductor to its neighbours with mutual inductance (K elements) and mutual
capacitance. The conductors lie in pin order, so a1n and vp, and vn and a2p, are the lane-to-lane
neighbours. The subcircuit is ``.subckt channel a1p a1n vp vn a2p a2n b1p b1n wp wn b2p b2n``. The table
gives its pins.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Near end
     - Far end
     - Conductor
   * - a1p, a1n
     - b1p, b1n
     - aggressor 1 pair, driven at the near end
   * - vp, vn
     - wp, wn
     - victim pair, driven at the near end and received at the far end
   * - a2p, a2n
     - b2p, b2n
     - aggressor 2 pair, driven at the near end

The ground of every capacitor and T line is node 0. The instance parameters are listed below. Only
pkg_mm is meant to be changed, for the package length sweep. Loss and crosstalk both grow with it.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Parameter
     - Default
     - Meaning
   * - pkg_mm
     - 30
     - package trace length (mm, above 0)
   * - pkg_lumped
     - 0.75
     - share of the package delay held in the coupled sections
   * - die_r
     - 6.67
     - on-die DC resistance (Ω/mm), set for 4 dB of loss at 625 MHz
   * - kl_lane
     - 0.473
     - inductive coupling between lane neighbours, set for −26 dB of far-end crosstalk at 625 MHz
   * - kc_lane
     - 0.02
     - capacitive coupling between lane neighbours (share of the odd-mode capacitance)

2. Element Values
=================

All values are per conductor and per mm. Inductance and capacitance are the odd-mode values of a pair, so
each pair is a 100 Ω differential line. The self inductance of every section is raised by 1/(1 − 0.2) and
its capacitance to ground lowered by 2 × 0.1 to keep these odd-mode values with the pair coupling in place.
The table gives the values and how each was obtained.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 46

   * - Quantity
     - On-die line
     - Package trace
     - Derivation
   * - odd-mode inductance
     - 0.333 nH
     - 0.308 nH
     - 50 Ω × delay per mm
   * - odd-mode capacitance
     - 0.133 pF
     - 0.123 pF
     - delay per mm / 50 Ω
   * - delay
     - 6.67 ps
     - 6.16 ps
     - oxide with εr = 4.0, build-up with effective εr = 3.4
   * - DC resistance
     - 6.67 Ω
     - 0.100 Ω
     - on-die value set for the 4 dB loss (a met5 line about 4.3 µm wide at 0.0285 Ω/sq), package copper
       15 µm × 12 µm with its return
   * - skin effect
     - √(1 + f / 23 GHz)
     - √(1 + f / 121 MHz)
     - resistance over its DC value, the corner being where the skin depth is half the metal thickness
       (1.26 µm aluminium, 12 µm copper)
   * - loss tangent
     - 0.005
     - 0.02
     - oxide and substrate under the coplanar line, organic build-up
   * - pair coupling
     - kL 0.2, kC 0.1
     - kL 0.2, kC 0.1
     - within each pair
   * - lane coupling
     - kL 0.473, kC 0.02
     - kL 0.473, kC 0.02
     - between lane neighbours, set for the −26 dB far-end crosstalk

The skin effect is fitted by a resistor ra in parallel with two R-L branches (rb, lb and rc, lc), which
follows the square-root law within 1% on die and 14% in the package from 50 MHz to 10 GHz. The dielectric
loss is fitted by two R-C branches to ground (gr1, gc1 and gr2, gc2), whose conductance is within 14% of
ωC·tan δ from 0.2 to 8 GHz. The fitted branch values are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Branch element (per mm)
     - On-die line
     - Package trace
   * - ra, rb, rc
     - 13.3 Ω, 66.7 Ω, 16.7 Ω
     - 1.025 Ω, 0.148 Ω, 0.443 Ω
   * - lb, lc
     - 5.32 nH, 0.166 nH
     - 0.235 nH, 0.059 nH
   * - gr1, gc1 (resistance divides by length)
     - 301 kΩ, 1.33 fF
     - 81.4 kΩ, 4.91 fF
   * - gr2, gc2 (resistance divides by length)
     - 20.1 kΩ, 1.33 fF
     - 5.43 kΩ, 4.91 fF

The lane coupling is large because inductive and capacitive coupling cancel in the far-end term, and because
the coupled length is short. It is not derived from a drawn cross-section. A coupling this strong splits the
modes of neighbouring conductors, which puts a notch near 4.8 GHz in the victim's response (see the plot).

3. Loss and Crosstalk
=====================

The victim is driven differentially by 1 V behind 50 Ω on each conductor, and every other conductor end is
terminated in 50 Ω to ground, which is 100 Ω differential. S21 is twice the far-end differential voltage.
The two specification figures are printed by bench channel (benches/channel_bench.py, which runs
``sparam.ac_deck`` at 625 MHz). The other figures come from the same deck swept from 0 to 20 GHz in 513
points. The table gives the results, which were run at tt. The model has no process, supply or
temperature term.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Frequency
     - Victim loss (dB)
     - FEXT, each aggressor (dB)
     - NEXT, each aggressor (dB)
   * - DC
     - 3.11
     - none
     - none
   * - 312.5 MHz
     - 3.45
     - −32.5
     - −31.7
   * - 625 MHz
     - 4.00 (loss_db_625 = 3.99708)
     - −26.0 (fext_db_625 = −26.0054)
     - −25.8
   * - 1.25 GHz
     - 5.28
     - −19.4
     - −20.1
   * - 2.5 GHz
     - 8.39
     - −13.5
     - −25.9

Most of the loss is the series resistance of the on-die lines, so about 3.1 dB of it is flat. The two
aggressors give equal crosstalk because the layout is symmetric. The far-end crosstalk is a derivative of
the aggressor, and it peaks near the aggressor's edges. NEXT appears at the driving die and does not reach the
receiver. The victim's delay is 256 ps at the 50% point of its pulse, and its group delay is 252 ps at
625 MHz.

The package length moves both figures, as the next table shows for the same deck at 625 MHz with only
pkg_mm changed.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - pkg_mm
     - Victim loss (dB)
     - Worst FEXT (dB)
   * - 10
     - 3.25
     - −32.5
   * - 20
     - 3.59
     - −28.7
   * - 30
     - 4.00
     - −26.0
   * - 45
     - 4.68
     - −23.1
   * - 60
     - 5.39
     - −21.1

.. image:: img/channel_loss.png

The plot is written by ``make channel-plot`` (matplotlib 3.11.2 in its own environment under build/).

4. Pulse Response Check
=======================

tests/test_channel.py runs an AC sweep of the victim (0 to 20 GHz, 39.0625 MHz steps) and a transient of one
isolated 800 ps bit of 1 V differential with 60 ps edges through the same terminations. The inverse FFT of
S21 times the pulse's spectrum is compared with the transient at the transient's peak and at one and two UI
after it. The tolerance is 1% of the peak. The results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Cursor
     - Transient (mV)
     - Inverse FFT (mV)
     - Difference (% of peak)
   * - peak
     - 344.5
     - 344.2
     - 0.09
   * - first post-cursor
     - 3.89
     - 3.88
     - 0.00
   * - second post-cursor
     - 0.75
     - 0.75
     - 0.00

5. Bench Driver
===============

The far-end driver (benches/lib/driver.sp, ``.subckt txdrv outp outn ctrl vdd_tx``) has 50 Ω from each
output to vdd_tx and a 6 mA tail made of two behavioural current sources. The control input is a level from
−1 to +1, and +1 steers the whole tail into outn so that outp is high. At 0 the tail splits 3 mA and 3 mA,
which is the level to hold through the operating point so that the receiver's coupling capacitors start
uncharged. Into a floating 100 Ω load it gives
±150 mV at a common mode of vdd_tx − 0.15 V, with the 60 ps edges of its control input
(test_driver_levels_and_edges). The table gives its ports.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Function
   * - outp, outn
     - differential output, to the channel's near-end pins
   * - ctrl
     - steering level (−1 to +1) from a PWL source written by hakro.pwl
   * - vdd_tx
     - far-end supply ({vdd_tx})

6. Data Sources
===============

hakro.prbs generates each sequence from b[n] = b[n − order] XOR b[n − tap], and the first ``order`` output
bits are the seed, MSB first. A seed of 0 or one that does not fit the order is refused. The victim runs
PRBS7 or PRBS31, and each aggressor has its own sequence (``prbs.aggressor_bits``). The sequences are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 20 30 20 30

   * - Name
     - Polynomial
     - Period
     - Default use
   * - prbs7
     - x\ :sup:`7` + x\ :sup:`6` + 1
     - 127
     - victim
   * - prbs9
     - x\ :sup:`9` + x\ :sup:`5` + 1
     - 511
     - aggressor 1, seed 0x1FF
   * - prbs15
     - x\ :sup:`15` + x\ :sup:`14` + 1
     - 32767
     - aggressor 2, seed 0x2A5B
   * - prbs23
     - x\ :sup:`23` + x\ :sup:`18` + 1
     - 8388607
     - spare
   * - prbs31
     - x\ :sup:`31` + x\ :sup:`28` + 1
     - 2147483647
     - victim

hakro.pwl writes a PWL source that holds 0 (the balanced driver) until a start time and then sends −1 for a
0 bit and +1 for a 1 bit. The edge time is 10-90%, so each change is a linear ramp of 1.25 times the edge
time centred on the bit boundary.

7. Transient Cost
=================

``python3 benches/channel_bench.py --cost-ns 400`` runs the channel alone for 400 ns with three bench drivers
on PRBS7, PRBS9 and PRBS15, a floating 100 Ω load on each far-end pair and a 5 ps step. It took 22.5 and
24.2 CPU seconds in two runs in one ngspice thread, and 11.0 s at a 10 ps step. With the T lines at their
default rel the same run took 75 s.

8. Use in a Deck
================

A lane deck includes both files and joins the drivers' outputs to the near-end pins. The lines below show
the victim and one aggressor (the node names are examples).

.. code-block:: text

   .include $ROOT/benches/lib/channel.sp
   .include $ROOT/benches/lib/driver.sp
   xdrv_v   tx_vp   tx_vn   ctrl_v   vdd_tx  txdrv
   xdrv_a1  tx_a1p  tx_a1n  ctrl_a1  vdd_tx  txdrv
   xch tx_a1p tx_a1n tx_vp tx_vn tx_a2p tx_a2n rx_a1p rx_a1n pad_p pad_n rx_a2p rx_a2n channel

Each ctrl node is fed by ``pwl.pwl_line`` from ``pwl.nrz_points``, with the victim's bits from
``prbs.bits`` and the aggressors' from ``prbs.aggressor_bits``. Each aggressor's far-end pair needs its own
100 Ω load.

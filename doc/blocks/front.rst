.. ==============================================================================
.. front.rst  analog front end of the receive lane
.. ==============================================================================

=========
Front End
=========

1. Design
=========

The front end takes the lane from the pads to the four sampler inputs. It consists of four cells: the
termination (rx_term), the bias generator (rx_bias), the complementary-pair amplifier (rx_amp) and the inverter
buffer (rx_buf).

rx_term places three res_high_po strips of 5.73 um in parallel across the pads, with no connection to the centre.
The kit model lumps the poly heads of each strip into about 59 ohm, which is a fifth of each strip, and the body
length is set so that the total is 100 ohm. The cell has no ground port, so the resistor bodies are tied to the
global substrate node.

rx_amp couples each pad to an nMOS gate and a pMOS gate through 1.9 pF MIM capacitors. Each capacitor is two
cap_mim_m3_1 units of 22 um square in parallel, because the kit's Magic generator draws that device only from 2 to
30 um a side. Each gate is biased through a 1 Mohm res_xhigh_po resistor, at vgn for the nMOS pair and at vgp for
the pMOS pair, which sets the coupling corner near 80 kHz. The pad common mode (1.56 to 1.74 V) therefore never
reaches the gates. The bottom plates face the gates, where their parasitic only loads the capacitive divider. Both
pairs drive the same two outputs, so the pMOS tail current flows through the pMOS pair, the outputs and the nMOS
pair into the nMOS tail, and the 1 mA is used twice. The wells of the pMOS pair are tied to its common source to
remove the body effect, because the kit's pMOS already needs about 1 V of gate drive. Both pairs are 40 units
wide, so that they run at a low current density and their vdsat leaves room for the signal swing.

Two native nMOS diodes (nfet_03v3_nvt, 4 / 0.5) are connected in anti-parallel between the amplifier outputs.
When the pads swing well beyond the buffer's linear range, the buffer limits and its input resistance rises
towards the 3 kohm feedback resistor. Without the diodes, the whole tail current steered to one output then drives
the outputs apart until the pair devices that carry it reach triode. The diodes take part of that current, and
at ss and 125 C they hold the outputs 0.52 V apart in a long run. In a run of the same bench by hand without the
diodes, the outputs went 0.82 V apart there and the headroom was -71 mV. The native devices conduct even at zero
difference. At ff and 125 C the same hand run gave an amplifier gain of 3.13 against 2.10 with the diodes, so they
are kept to one 4 um device each.

No load in rx_amp sets the output common mode. The feedback inverters of rx_buf hold their inputs near their own
switching threshold, so the amplifier outputs sit at that level. Any difference between the nMOS and pMOS tail
currents must flow through the feedback resistors and moves the buffer outputs by half the difference times 3 kohm.
The tails are therefore built from unit devices equal to the references in rx_bias, and each reference is cascoded
so that its drain sits at the same voltage as its tail. The buffer's gain falls as its input moves off the trip
point, so the offset of the amplifier outputs from the trip point is held by a row of its own (section 3).

rx_bias sinks the 50 uA reference current through an nMOS unit cascoded by a pair replica on vgn, and the gate of
that unit is nbias. A second nMOS unit pulls 50 uA from a cascoded pMOS unit, whose gate is pbias. Each tail in
rx_amp is 20 units, so both carry 1 mA. vgn is the gate-source voltage of a 10:1 nMOS pair replica (4 units at
50 uA) above a resistor drop, and vgp is the same for the pMOS pair below vdd. The tail drain voltages follow the
resistor drops rather than the supply. The nMOS drop is 0.34 V at typical and the pMOS drop 0.26 V, because the
pMOS pair needs the larger share of the room above the 0.89 V output common mode. Over the resistor corners the
drops range from 0.29 to 0.40 V (nMOS) and from 0.23 to 0.30 V (pMOS). The pMOS tail and its references are 20 um
wide, so that the tail keeps 50 mV beyond vdsat at the low end. A res_xhigh_po resistor from vdd to vgn starts the
cell, because with vgn at ground every branch is off.

rx_buf has one inverter per side with a 3 kohm res_high_po resistor from output to input. The inverter fed from
inn drives outp, so the block does not invert. The pMOS devices are lvt. With standard devices the two thresholds
add up to nearly the 1.71 V supply at ss and -40 C, where the inverters drew 58 uA and the buffer gain fell to 1.2.
An lvt nMOS would also restore the gain, but it lowers the trip point by about 0.1 V, and the samplers take their
common mode from the buffer outputs. With the lvt pMOS the buffer outputs sit between 0.89 and 0.94 V at tt, ss
and ff. The buffer drives the four samplers and their wire.

2. Sizes
========

The table lists the devices and the reason for each size. Widths and lengths are in um, and m is the number of
parallel units.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 42

   * - Cell
     - Device
     - Size
     - Reason
   * - rx_term
     - res_high_po, 3 in parallel
     - w 5.73, l 4.04
     - 100 ohm at typical including the heads
   * - rx_amp
     - coupling MIM, 4, each two units
     - 22 x 22 a unit (1.9 pF a pair)
     - corner near 80 kHz with 1 Mohm, units within the generator's 30 um
   * - rx_amp
     - gate resistor res_xhigh_po, 4
     - w 0.35, l 135
     - 1 Mohm
   * - rx_amp
     - nMOS pair
     - 2 / 0.15, m 40
     - 10 copies of the vgn replica, low density for headroom
   * - rx_amp
     - nMOS tail
     - 5 / 0.5, m 20
     - 20 copies of the reference, 1 mA
   * - rx_amp
     - pMOS pair
     - 4 / 0.15, m 40
     - 10 copies of the vgp replica, low density for headroom
   * - rx_amp
     - pMOS tail
     - 20 / 0.15, m 20
     - 20 copies of the reference, 1 mA
   * - rx_amp
     - output clamp nfet_03v3_nvt, 2
     - 4 / 0.5
     - holds the swing when the buffer limits, small enough for the gain at ff and 125 C
   * - rx_bias
     - references and sinks
     - nMOS 5 / 0.5, pMOS 20 / 0.15
     - one unit of each tail, 50 uA
   * - rx_bias
     - cascodes and replicas
     - nMOS 2 / 0.15, m 4, pMOS 4 / 0.15, m 4
     - a tenth of each pair device, 50 uA
   * - rx_bias
     - nMOS tail drop res_high_po
     - w 0.35, l 6
     - 0.34 V at 50 uA
   * - rx_bias
     - pMOS tail drop res_high_po
     - w 0.35, l 4
     - 0.26 V at 50 uA
   * - rx_buf
     - inverter
     - nMOS 8 / 0.15, pMOS lvt 16 / 0.35
     - gain of 2.8 or more into the sampler load, 0.35 mA a side at typical
   * - rx_buf
     - feedback res_high_po
     - w 0.35, l 2
     - 3 kohm, which keeps the tail mismatch shift small

Every transistor carries junction areas for one finger. The named wire loads are 35 fF on each amplifier gate
(the MIM bottom plate is about 18 fF of it), 5 fF on each amplifier output and 10 fF on each buffer output.


3. Results
==========

The bench benches/amp.sp drives the pads from 50 ohm sources with 200 fF on each pad, and loads the buffer with
four sampler cells (clocks held low) and 20 fF of wire on each side. Because the gates are coupled from the pads,
neither the pad common mode nor a static pad differential reaches them, and the bench solves one operating point.
It prints the currents, the gain at 625 MHz and the coupling corner from that point. The buffer's trip point is
read from a second rx_buf in the bench whose inputs are tied to its outputs, and the output offset is the
amplifier output common mode less that trip point.

The headroom is taken while the pads swing. The far end drives a square wave of +-150 mV at the pads in runs of
7 UI, the longest run of PRBS7, with 50 ps edges, starting balanced so that the coupling capacitors hold no offset.
The third cycle is judged, and the headroom is the smallest drain-source voltage beyond vdsat that either pair or
either tail reaches in it. The headroom at the operating point is printed as well (amp_op_margin_mv).

The next table gives the figures that the schematic printed in the runs ``signoff sim signoff/hakro_rx.toml amp
--corner CORNER`` for tt, ss and ff. Each corner ran at its own temperature and at -40 C and 125 C. The gains,
headroom and offset are judged at both temperature ends, and the coupling corner and currents at the corner's own
temperature (tt 25 C, ss 125 C, ff -40 C).

.. list-table::
   :header-rows: 1
   :widths: 26 9 9 9 9 9 9 9 11

   * - Figure
     - tt 25 C
     - tt -40 C
     - tt 125 C
     - ss -40 C
     - ss 125 C
     - ff -40 C
     - ff 125 C
     - Limit
   * - headroom while swinging (mV)
     - 125.8
     - 128.8
     - 126.4
     - 87.8
     - 72.1
     - 117.9
     - 111.2
     - at least 50
   * - headroom at the operating point (mV)
     - 121.7
     - 122.9
     - 123.8
     - 132.2
     - 135.0
     - 116.9
     - 110.4
     - none
   * - amplifier gain at 625 MHz
     - 3.14
     - 3.57
     - 2.55
     - 4.80
     - 3.17
     - 2.88
     - 2.10
     - at least 2
   * - buffer gain at 625 MHz
     - 5.56
     - 6.05
     - 5.10
     - 4.88
     - 5.16
     - 5.79
     - 4.39
     - at least 2
   * - pads to sampler inputs at 625 MHz
     - 17.4
     - 21.6
     - 13.0
     - 23.4
     - 16.3
     - 16.7
     - 9.2
     - at least 3
   * - output offset from the trip point (mV)
     - 0.9
     - -4.8
     - 8.9
     - -6.3
     - 2.8
     - 0.9
     - 24.1
     - -140 to 140
   * - coupling corner (kHz)
     - 73.9
     - 73.7
     - 74.3
     - 57.2
     - 57.9
     - 97.5
     - 98.2
     - at most 1000
   * - rx_amp supply (mA)
     - 1.006
     - 0.976
     - 1.039
     - 0.974
     - 1.012
     - 1.007
     - 1.102
     - at most 2.5
   * - rx_buf supply (mA)
     - 0.853
     - 0.740
     - 1.017
     - 0.341
     - 0.654
     - 1.376
     - 1.433
     - at most 2
   * - rx_bias supply, reference excluded (mA)
     - 0.152
     - 0.150
     - 0.155
     - 0.148
     - 0.152
     - 0.153
     - 0.161
     - at most 0.2

The same bench prints figures that hold no row. At tt and 25 C vgn and vgp were 1.128 V and 0.729 V, the
amplifier output common mode 0.914 V against a trip point of 0.913 V, the tails 1.002 mA and 1.006 mA, and the
front-end capacitance on each pad 185 fF at 625 MHz. The sampler input differential settled at +1456 and -1457 mV
in the swinging run. The least headroom while swinging is at the nMOS pair at ss (72.8 mV at 125 C) and at the
pMOS tail at tt and ff.

The offset limit comes from the buffer's gain curve. The amplifier's own row keeps its gain at 2 or more, so the
chain keeps 3 while the buffer keeps 1.5. Equal currents were forced into both amplifier outputs in a separate
operating-point and 625 MHz run of the same bench by hand. The buffer gain fell to 1.5 at -143 mV from the trip
point at ss and 125 C and at +146 mV at tt and -40 C, the nearest of tt, ss and ff at both temperature ends. The row
is set at +-140 mV.

The bench benches/term.sp reads the termination from its operating point. It printed 100.45 ohm at tt, 119.62 ohm
at ss and 84.32 ohm at ff (limit 83 to 121 ohm).

4. Crossed Corners
==================

The crossed corners pair a process corner with the supply, temperature or passive corner of the other extreme.
They are kept outside CI and are listed in the next table.

==============  =======  =======  ======  ===================
Corner          Process  vdd (V)  T (C)   Resistors, capacitors
==============  =======  =======  ======  ===================
ss_rc_low       ss       1.71     125     low
ss_cold         ss       1.71     -40     high
ff_hot_low      ff       1.71     125     low
ff_rc_high      ff       1.89     -40     high
ss_rc_low_cold  ss       1.71     -40     low
==============  =======  =======  ======  ===================

The next table gives the figures that the schematic printed in the runs ``signoff sim benches/crossings.toml BENCH
--corner CORNER`` with BENCH set to ``term`` and ``amp``, the amplifier at the corner's own temperature.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12 10

   * - Figure
     - ss_rc_low
     - ss_cold
     - ff_hot_low
     - ff_rc_high
     - ss_rc_low_cold
     - Limit
   * - termination (ohm)
     - 90.20
     - 111.35
     - 90.54
     - 111.77
     - 84.00
     - 83 to 121
   * - headroom while swinging (mV)
     - 65.9
     - 87.8
     - 97.5
     - 171.7
     - 85.4
     - at least 50
   * - headroom at the operating point (mV)
     - 64.2
     - 132.2
     - 95.9
     - 172.2
     - 78.6
     - none
   * - amplifier gain at 625 MHz
     - 2.89
     - 4.80
     - 2.09
     - 3.19
     - 4.35
     - at least 2
   * - buffer gain at 625 MHz
     - 4.32
     - 4.88
     - 4.16
     - 6.44
     - 4.01
     - at least 2
   * - pads to sampler inputs at 625 MHz
     - 12.5
     - 23.4
     - 8.7
     - 20.5
     - 17.4
     - at least 3
   * - output offset from the trip point (mV)
     - 2.8
     - -6.3
     - 17.4
     - 1.9
     - -6.7
     - -140 to 140
   * - rx_amp supply (mA)
     - 1.014
     - 0.974
     - 1.071
     - 1.010
     - 0.970
     - at most 2.5
   * - rx_buf supply (mA)
     - 0.653
     - 0.341
     - 1.054
     - 1.375
     - 0.343
     - at most 2
   * - rx_bias supply, reference excluded (mA)
     - 0.155
     - 0.148
     - 0.158
     - 0.150
     - 0.150
     - at most 0.2

Every row holds at the crossed corners, and also at the other temperature end of each. The least headroom while
swinging is 65.9 mV, at the nMOS tail with low resistors at ss and 125 C, where the tail drop is smallest. The
least amplifier gain is 2.09, at ff_hot_low.

5. Limitations
==============

The output clamp conducts a little at zero difference, and more so at ff and 125 C, where the amplifier gain is
2.10 against its limit of 2. A wider clamp would hold the swing closer but would take the gain below its row
there. The wider pairs raised the front-end capacitance on each pad from 103 fF to 185 fF at tt.

The sampler load is the sampler cell with its clock held low, so the input capacitance during evaluation is not
included.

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
remove the body effect, because the kit's pMOS already needs about 1 V of gate drive at this current density.

No load in rx_amp sets the output common mode. The feedback inverters of rx_buf hold their inputs near their own
switching threshold, so the amplifier outputs sit at that level. Any difference between the nMOS and pMOS tail
currents must flow through the feedback resistors and moves the buffer outputs by half the difference times 3 kohm.
The tails are therefore built from unit devices equal to the references in rx_bias, and each reference is cascoded
so that its drain sits at the same voltage as its tail.

rx_bias sinks the 50 uA reference current through an nMOS unit cascoded by a pair replica on vgn, and the gate of
that unit is nbias. A second nMOS unit pulls 50 uA from a cascoded pMOS unit, whose gate is pbias. Each tail in
rx_amp is 20 units, so both carry 1 mA. vgn is the gate-source voltage of a 10:1 nMOS pair replica above a
resistor drop of about 0.35 V, and vgp is the same for the pMOS pair below vdd. The tail drain voltages follow the
resistor drop rather than the supply. A res_xhigh_po resistor from vdd to vgn carries about 0.5 uA and starts the
cell, because with vgn at ground every branch is off.

rx_buf has one inverter per side with a 3 kohm res_high_po resistor from output to input. The inverter fed from
inn drives outp, so the block does not invert. It drives the four samplers and their wire.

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
     - 2 / 0.15, m 10
     - 10 copies of the vgn replica
   * - rx_amp
     - nMOS tail
     - 5 / 0.5, m 20
     - 20 copies of the reference, 1 mA
   * - rx_amp
     - pMOS pair
     - 4 / 0.15, m 10
     - 10 copies of the vgp replica
   * - rx_amp
     - pMOS tail
     - 5 / 0.15, m 20
     - 20 copies of the reference, 1 mA
   * - rx_bias
     - references and sinks
     - nMOS 5 / 0.5, pMOS 5 / 0.15
     - one unit of each tail, 50 uA
   * - rx_bias
     - cascodes and replicas
     - nMOS 2 / 0.15, pMOS 4 / 0.15
     - one unit of each pair, 50 uA
   * - rx_bias
     - tail drop res_high_po, 2
     - w 0.35, l 6.5
     - about 0.35 V at 50 uA
   * - rx_buf
     - inverter
     - nMOS 8 / 0.15, pMOS 16 / 0.15
     - gain above 4 into the sampler load at 0.23 mA a side
   * - rx_buf
     - feedback res_high_po
     - w 0.35, l 2
     - 3 kohm, which keeps the tail mismatch shift small

Every transistor carries junction areas for one finger. The named wire loads are 35 fF on each amplifier gate
(the MIM bottom plate is about 18 fF of it), 5 fF on each amplifier output and 10 fF on each buffer output.

3. Results at Typical
=====================

The bench benches/amp.sp drives the pads from 50 ohm sources with 200 fF on each pad, and loads the buffer with
four sampler cells (clocks held low) and 20 fF of wire on each side. It solves the operating point and the gain
at 625 MHz at pad common modes of 1.56, 1.65 and 1.74 V, each with +150 mV and -150 mV of pad differential, and
prints the worst case. The headroom is the smallest drain-source voltage beyond vdsat among the two pairs and two
tails. The bench benches/term.sp reads the termination from its operating point. The table gives the figures
that the schematic printed at tt (1.80 V, 25 C) in the runs ``signoff sim signoff/hakro_rx.toml amp --corner tt``
and ``signoff sim signoff/hakro_rx.toml term --corner tt``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Bench figure
     - tt
     - Limit
   * - termination (ohm)
     - term.term_ohm
     - 100.45
     - 83 to 121
   * - headroom beyond vdsat (mV)
     - amp.amp_margin_mv
     - 126.6
     - at least 50
   * - amplifier gain at 625 MHz
     - amp.amp_gain_625
     - 2.98
     - at least 2
   * - buffer gain at 625 MHz
     - amp.buf_gain_625
     - 4.62
     - at least 2
   * - pads to sampler inputs at 625 MHz
     - amp.chain_gain_625
     - 13.8
     - at least 3
   * - coupling corner (Hz)
     - amp.corner_hz
     - 78.4 k
     - at most 1 M
   * - rx_amp supply (mA)
     - amp.amp_ma
     - 0.997
     - at most 2.5
   * - rx_buf supply (mA)
     - amp.buf_ma
     - 0.461
     - at most 2
   * - rx_bias supply, reference excluded (mA)
     - amp.bias_ma
     - 0.149
     - at most 0.2

The same bench also prints figures that hold no row. They are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Bench figure
     - tt
   * - vgn, vgp (V)
     - vgn_v, vgp_v
     - 1.244, 0.471
   * - amplifier and buffer output common mode (V)
     - amp_out_cm_v, buf_out_cm_v
     - 0.837, 0.842
   * - nMOS and pMOS tail currents (mA)
     - tail_n_ma, tail_p_ma
     - 1.000, 0.997
   * - front-end capacitance on each pad at 625 MHz, common mode (fF)
     - pad_load_ff
     - 104
   * - headroom while limiting, pads stepped to +150 and -150 mV (mV)
     - amp_limit_margin_mv
     - -5.3
   * - sampler input differential after those steps (mV)
     - smp_high_mv, smp_low_mv
     - 1521, -1522

The rows at the amplifier bench are held at tt only so far. The termination row holds at every corner, and term.sp
printed 119.62 ohm at ss and 84.32 ohm at ff.

4. Limitations
==============

The amplifier bench was run once at ss (1.71 V, 125 C) with ``signoff sim signoff/hakro_rx.toml amp --corner ss``
on the schematic. It printed a headroom of 127.2 mV, gains of 2.95, 4.86 and 14.3, a corner of 60.9 kHz and supply
currents of 1.001, 0.446 and 0.146 mA, so every row held there. The ff corner and both temperature ends have not
been run on the amplifier.

The headroom rows are taken from the operating point. While the pads swing the full 150 mV, the conducting input
devices enter triode by 5.3 mV at tt and by 165 mV at ss, because the amplifier outputs swing widely once the
buffer limits. This does not break a row, but recovery from long runs has not been measured.

The vgn and vgp biases come out at 1.24 V and 0.47 V rather than the 1.0 V and 0.7 V first planned, because of
the kit's pMOS threshold and the nMOS body effect. The sampler load is the sampler cell with its clock held low,
so the input capacitance during evaluation is not included.

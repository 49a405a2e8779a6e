* HAKRO front end, amplifier and buffer operating point, gain and headroom
* ==============================================================================
* amp.sp  amplifier and buffer operating point, gain and headroom
* ==============================================================================

.param cm   = 1.65
.param diff = 0
.param swing = 0
.param acn  = -1

* ------------------------------------------------------------------------------
* Supplies, one source a block for its current
* ------------------------------------------------------------------------------
vamp       vdd_amp  0        {vdd}
vbuf       vdd_buf  0        {vdd}
vbias      vdd_bias 0        {vdd}
vsmp       vdd_smp  0        {vdd}
vtrip      vdd_trip 0        {vdd}
iref       vdd_ref  iref     50u
vref       vdd_ref  0        {vdd}

* ------------------------------------------------------------------------------
* Far end: 50 ohm a side, pads with 200 fF of pad and ESD
* ------------------------------------------------------------------------------
* The sources swing twice the pad differential, which the line termination halves.
* The swing source is a square wave of the longest PRBS7 run (7 UI at 1.25 Gb/s)
* with 50 ps edges. It starts at zero, so the coupling capacitors hold no offset.
vsrcp      src_p    swp_p    dc {cm+diff} ac 1
vsrcn      src_n    swp_n    dc {cm-diff} ac {acn}
vswp       swp_p    0        pwl(0 0 1n 0 1.05n {swing} 6.6n {swing} 6.65n {-swing} 12.2n {-swing} 12.25n {swing}) r=1.05n
vswn       swp_n    0        pwl(0 0 1n 0 1.05n {-swing} 6.6n {-swing} 6.65n {swing} 12.2n {swing} 12.25n {-swing}) r=1.05n
rsrcp      src_p    pad_p    50
rsrcn      src_n    pad_n    50
cpadp      pad_p    0        200f
cpadn      pad_n    0        200f

* ------------------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------------------
xterm      pad_p    pad_n    rx_term
xbias      iref     nbias    pbias    vgn      vgp      vdd_bias 0        rx_bias
xamp       pad_p    pad_n    amp_p    amp_n    vgn      vgp      nbias    pbias    vdd_amp  0  rx_amp
xbuf       amp_p    amp_n    smp_p    smp_n    vdd_buf  0        rx_buf

* Buffer trip point: a second buffer with every input tied to its outputs, so
* no current flows in its feedback resistors.
xtrip      trip     trip     trip     trip     vdd_trip 0        rx_buf

* ------------------------------------------------------------------------------
* Four samplers with their clocks parked low, and the wire to them
* ------------------------------------------------------------------------------
vclk       clk_src  0        0
rclk       clk_src  clk      50
xsd0       smp_p    smp_n    clk      d0       d0b      vdd_smp  0  sampler
xse0       smp_p    smp_n    clk      e0       e0b      vdd_smp  0  sampler
xsd1       smp_p    smp_n    clk      d1       d1b      vdd_smp  0  sampler
xse1       smp_p    smp_n    clk      e1       e1b      vdd_smp  0  sampler
cwire_p    smp_p    0        20f
cwire_n    smp_n    0        20f

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* The gates are coupled from the pads, so neither the pad common mode nor a
* static pad differential reaches them, and one operating point serves all.
op
let amp_ma   = -1e3 * vamp#branch
let buf_ma   = -1e3 * vbuf#branch
let bias_ma  = -1e3 * vbias#branch
let vgn_v    = v(vgn)
let vgp_v    = v(vgp)
let amp_out_cm_v = v(amp_p)
let buf_out_cm_v = v(smp_p)
let trip_v   = v(trip)
let amp_cm_offset_mv = 1e3 * (v(amp_p) - v(trip))
let tail_n_ma = abs(1e3 * @m.xamp.xmnt.msky130_fd_pr__nfet_01v8[id])
let tail_p_ma = abs(1e3 * @m.xamp.xmpt.msky130_fd_pr__pfet_01v8[id])
let op_margin = 1e3
foreach dev xmn1 xmn2 xmnt
  let beyond = 1e3 * (abs(@m.xamp.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xamp.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
  if beyond < op_margin
    let op_margin = beyond
  end
end
foreach dev xmp1 xmp2 xmpt
  let beyond = 1e3 * (abs(@m.xamp.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
  if beyond < op_margin
    let op_margin = beyond
  end
end
let amp_op_margin_mv = op_margin
print amp_ma buf_ma bias_ma vgn_v vgp_v amp_out_cm_v buf_out_cm_v trip_v amp_cm_offset_mv
print tail_n_ma tail_p_ma amp_op_margin_mv

* ------------------------------------------------------------------------------
* Gain at 625 MHz
* ------------------------------------------------------------------------------
ac lin 1 625meg 625meg
let pad_diff   = abs(v(pad_p) - v(pad_n))
let amp_diff   = abs(v(amp_p) - v(amp_n))
let smp_diff   = abs(v(smp_p) - v(smp_n))
let amp_gain_625   = amp_diff / pad_diff
let chain_gain_625 = smp_diff / pad_diff
let buf_gain_625   = smp_diff / amp_diff
print amp_gain_625 chain_gain_625 buf_gain_625

* ------------------------------------------------------------------------------
* Coupling corner, half power below the 10 MHz gain
* ------------------------------------------------------------------------------
ac dec 40 1k 100meg
let gain_low = abs(v(amp_p) - v(amp_n)) / abs(v(pad_p) - v(pad_n))
meas ac gain_mid find gain_low at=10meg
let half_power = gain_mid * 0.7071
meas ac corner_hz when gain_low=half_power cross=1

* ------------------------------------------------------------------------------
* Front-end capacitance on each pad
* ------------------------------------------------------------------------------
* Both pads are driven in phase, so the termination carries no current and
* the bench's own 200 fF is taken out.
alterparam acn = 1
reset
ac lin 1 625meg 625meg
let pad_current = (v(src_p) - v(pad_p)) / 50
let pad_load_ff = 1e15 * imag(pad_current / v(pad_p)) / (2 * pi * 625e6) - 200
print pad_load_ff
alterparam acn = -1

* ------------------------------------------------------------------------------
* Headroom with the pads swinging +-150 mV
* ------------------------------------------------------------------------------
* Two cycles of the square wave settle the outputs, and the third is judged.
alterparam swing = 0.15
reset
save v(pad_p) v(pad_n) v(amp_p) v(amp_n) v(smp_p) v(smp_n)
foreach dev xmn1 xmn2 xmnt
  save @m.xamp.{$dev}.msky130_fd_pr__nfet_01v8[vds] @m.xamp.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
end
foreach dev xmp1 xmp2 xmpt
  save @m.xamp.{$dev}.msky130_fd_pr__pfet_01v8[vds] @m.xamp.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
end
tran 5p 34.6n
let judged = time ge 23.4e-9
let margin = 1e3
foreach dev xmn1 xmn2 xmnt
  let beyond = 1e3 * (abs(@m.xamp.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xamp.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
  let worst = vecmin(beyond + 1e6 * (1 - judged))
  let margin_{$dev}_mv = worst
  if worst < margin
    let margin = worst
  end
end
foreach dev xmp1 xmp2 xmpt
  let beyond = 1e3 * (abs(@m.xamp.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
  let worst = vecmin(beyond + 1e6 * (1 - judged))
  let margin_{$dev}_mv = worst
  if worst < margin
    let margin = worst
  end
end
let amp_margin_mv = margin
print margin_xmn1_mv margin_xmn2_mv margin_xmnt_mv margin_xmp1_mv margin_xmp2_mv margin_xmpt_mv
print amp_margin_mv
let pad_swing = 1e3 * (v(pad_p) - v(pad_n))
let smp_swing = 1e3 * (v(smp_p) - v(smp_n))
meas tran pad_high_mv avg pad_swing from=27.9n to=28.9n
meas tran pad_low_mv  avg pad_swing from=33.5n to=34.5n
meas tran smp_high_mv avg smp_swing from=27.9n to=28.9n
meas tran smp_low_mv  avg smp_swing from=33.5n to=34.5n
.endc

.end

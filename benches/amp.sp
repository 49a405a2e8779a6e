* HAKRO front end, amplifier and buffer operating point and gain
* ==============================================================================
* amp.sp  amplifier and buffer operating point and gain
* ==============================================================================

.param cm   = 1.65
.param diff = 0.15
.param step = 0
.param acn  = -1

* ------------------------------------------------------------------------------
* Supplies, one source a block for its current
* ------------------------------------------------------------------------------
vamp       vdd_amp  0        {vdd}
vbuf       vdd_buf  0        {vdd}
vbias      vdd_bias 0        {vdd}
vsmp       vdd_smp  0        {vdd}
iref       vdd_ref  iref     50u
vref       vdd_ref  0        {vdd}

* ------------------------------------------------------------------------------
* Far end: 50 ohm a side, pads with 200 fF of pad and ESD
* ------------------------------------------------------------------------------
* The sources swing twice the pad differential, which the line termination halves.
vsrcp      src_p    stp_p    dc {cm+diff} ac 1
vsrcn      src_n    stp_n    dc {cm-diff} ac {acn}
vstepp     stp_p    0        pwl(0 0 1n 0 1.06n {step}  6n {step}  6.06n {-step})
vstepn     stp_n    0        pwl(0 0 1n 0 1.06n {-step} 6n {-step} 6.06n {step})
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
* Operating point and gain at each pad common mode and sign
* ------------------------------------------------------------------------------
set margin_worst = 1e3
set amp_worst    = 1e3
set chain_worst  = 1e3
set buf_worst    = 1e3
set amp_most     = 0
set buf_most     = 0
set bias_most    = 0
foreach cmtag 156 165 174
  foreach sign 1 -1
    let cmval   = $cmtag / 100
    let diffval = 0.15 * $sign
    alterparam cm   = $&cmval
    alterparam diff = $&diffval
    reset
    if $sign > 0
      set tag = cm{$cmtag}_pos
    else
      set tag = cm{$cmtag}_neg
    end

    op
    let margin = 1e3
    foreach dev xmn1 xmn2 xmnt
      let beyond = 1e3 * (abs(@m.xamp.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xamp.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
      if beyond < margin
        let margin = beyond
      end
    end
    foreach dev xmp1 xmp2 xmpt
      let beyond = 1e3 * (abs(@m.xamp.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
      if beyond < margin
        let margin = beyond
      end
    end
    let margin_mv_{$tag} = margin
    print margin_mv_{$tag}
    set margin_now = "$&margin"
    let amp_now  = -1e3 * vamp#branch
    let buf_now  = -1e3 * vbuf#branch
    let bias_now = -1e3 * vbias#branch
    if amp_now > $amp_most
      set amp_most = "$&amp_now"
    end
    if buf_now > $buf_most
      set buf_most = "$&buf_now"
    end
    if bias_now > $bias_most
      set bias_most = "$&bias_now"
    end
    set vgn_op  = "$&v(vgn)"
    set vgp_op  = "$&v(vgp)"
    set amp_cm  = "$&v(amp_p)"
    set buf_cm  = "$&v(smp_p)"
    set tail_n  = "$&@m.xamp.xmnt.msky130_fd_pr__nfet_01v8[id]"
    set tail_p  = "$&@m.xamp.xmpt.msky130_fd_pr__pfet_01v8[id]"

    ac lin 1 625meg 625meg
    let pad_diff   = abs(v(pad_p) - v(pad_n))
    let amp_diff   = abs(v(amp_p) - v(amp_n))
    let smp_diff   = abs(v(smp_p) - v(smp_n))
    let amp_gain_625_{$tag}   = amp_diff / pad_diff
    let chain_gain_625_{$tag} = smp_diff / pad_diff
    let buf_gain_625_{$tag}   = smp_diff / amp_diff
    print amp_gain_625_{$tag} chain_gain_625_{$tag} buf_gain_625_{$tag}
    let amp_gain   = amp_diff / pad_diff
    let chain_gain = smp_diff / pad_diff
    let buf_gain   = smp_diff / amp_diff
    if $margin_now < $margin_worst
      set margin_worst = "$margin_now"
    end
    if amp_gain < $amp_worst
      set amp_worst = "$&amp_gain"
    end
    if chain_gain < $chain_worst
      set chain_worst = "$&chain_gain"
    end
    if buf_gain < $buf_worst
      set buf_worst = "$&buf_gain"
    end
  end
end

let amp_margin_mv  = $margin_worst
let amp_gain_625   = $amp_worst
let chain_gain_625 = $chain_worst
let buf_gain_625   = $buf_worst
let amp_ma         = $amp_most
let buf_ma         = $buf_most
let bias_ma        = $bias_most
print amp_margin_mv amp_gain_625 chain_gain_625 buf_gain_625 amp_ma buf_ma bias_ma

let vgn_v        = $vgn_op
let vgp_v        = $vgp_op
let amp_out_cm_v = $amp_cm
let buf_out_cm_v = $buf_cm
let tail_n_ma    = abs(1e3 * $tail_n)
let tail_p_ma    = abs(1e3 * $tail_p)
print vgn_v vgp_v amp_out_cm_v buf_out_cm_v tail_n_ma tail_p_ma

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
* Headroom while limiting
* ------------------------------------------------------------------------------
* The pads start balanced and then step to +150 mV and -150 mV, so the
* coupling capacitors carry no offset and the gates see the full swing.
alterparam cm   = 1.65
alterparam diff = 0
alterparam step = 0.15
reset
save v(pad_p) v(pad_n) v(amp_p) v(amp_n) v(smp_p) v(smp_n)
foreach dev xmn1 xmn2 xmnt
  save @m.xamp.{$dev}.msky130_fd_pr__nfet_01v8[vds] @m.xamp.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
end
foreach dev xmp1 xmp2 xmpt
  save @m.xamp.{$dev}.msky130_fd_pr__pfet_01v8[vds] @m.xamp.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
end
tran 5p 11n
let limit_margin = 1e3
foreach dev xmn1 xmn2 xmnt
  let beyond = 1e3 * (abs(@m.xamp.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xamp.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
  let worst = vecmin(beyond)
  if worst < limit_margin
    let limit_margin = worst
  end
end
foreach dev xmp1 xmp2 xmpt
  let beyond = 1e3 * (abs(@m.xamp.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
  let worst = vecmin(beyond)
  if worst < limit_margin
    let limit_margin = worst
  end
end
let amp_limit_margin_mv = limit_margin
print amp_limit_margin_mv
let smp_diff = 1e3 * (v(smp_p) - v(smp_n))
meas tran smp_high_mv avg smp_diff from=5n to=6n
meas tran smp_low_mv  avg smp_diff from=10n to=11n
.endc

.end

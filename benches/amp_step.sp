* HAKRO front end, coupling baseline after a step and a PRBS run
* ==============================================================================
* amp_step.sp  baseline shift at the amplifier gates
* ==============================================================================
.include @HEADER@
.include @NETLIST@

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdd        vdd      0        {vdd}
vbref      bref     0        {vdd}
iref       bref     iref     50u

* ------------------------------------------------------------------------------
* Far end: 50 ohm a side at the link's common mode, 200 fF on each pad
* ------------------------------------------------------------------------------
* Each data source swings half the source differential, which the line
* termination halves again at the pads. Both hold zero through the
* operating point, so the coupling capacitors start without charge.
vsrcp      src_p    dat_p    dc {vdd_tx-0.15} ac 0.5
vsrcn      src_n    dat_n    dc {vdd_tx-0.15} ac -0.5
@DATA_P@
@DATA_N@
rsrcp      src_p    pad_p    50
rsrcn      src_n    pad_n    50
cpadp      pad_p    0        200f
cpadn      pad_n    0        200f

* ------------------------------------------------------------------------------
* Front end, loaded as in the receiver
* ------------------------------------------------------------------------------
xterm      pad_p    pad_n    rx_term
xbias      iref     nbias    pbias    vgn      vgp      vdd      0        rx_bias
xamp       pad_p    pad_n    amp_p    amp_n    vgn      vgp      nbias    pbias    vdd  0  rx_amp
xbuf       amp_p    amp_n    smp_p    smp_n    vdd      0        rx_buf
@WIRE@
rcklo      cklo     0        200
rckhi      vdd      ckhi     200
xs0        smp_p    smp_n    cklo     d0       d0b      vdd      0        sampler
xs90       smp_p    smp_n    cklo     e0       e0b      vdd      0        sampler
xs180      smp_p    smp_n    ckhi     d1       d1b      vdd      0        sampler
xs270      smp_p    smp_n    ckhi     e1       e1b      vdd      0        sampler

.control
set num_threads=1
set noaskquit
set filetype=binary

* ------------------------------------------------------------------------------
* Gate gain in mid band
* ------------------------------------------------------------------------------
op
ac lin 1 @MID_HZ@ @MID_HZ@
let pad_ac     = abs(v(pad_p) - v(pad_n))
let gate_gain_n = abs(v(xamp.gnp) - v(xamp.gnn)) / pad_ac
let gate_gain_p = abs(v(xamp.gpp) - v(xamp.gpn)) / pad_ac
print gate_gain_n gate_gain_p

* ------------------------------------------------------------------------------
* Step and PRBS run
* ------------------------------------------------------------------------------
save v(pad_p) v(pad_n) v(xamp.gnp) v(xamp.gnn) v(xamp.gpp) v(xamp.gpn)
tran 5p @STOP_S@ 0 20p
write amp_step.raw
.endc

.end

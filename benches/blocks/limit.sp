* HAKRO front-end limits, kit and cells from the sign-off header and netlist
* ==============================================================================
* limit.sp  front-end transfer curves
* ==============================================================================
.include @HEADER@
.include @NETLIST@

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vbref   bref    0       {vdd}
iref    bref    iref    50u

* ------------------------------------------------------------------------------
* Far end: 50 ohm a side, 200 fF on each pad
* ------------------------------------------------------------------------------
* The pads start balanced, ramp to +@SWING@ V differential, down to -@SWING@ V
* and back. The coupling corner is far below the ramp rate, so the gates follow.
vcmp    cm_p    0       {vdd_tx-0.15}
vcmn    cm_n    0       {vdd_tx-0.15}
vsrcp   src_p   cm_p    pwl(0 0 1n 0 6n @SWING@ 16n -@SWING@ 21n 0)
vsrcn   src_n   cm_n    pwl(0 0 1n 0 6n -@SWING@ 16n @SWING@ 21n 0)
rsrcp   src_p   pad_p   50
rsrcn   src_n   pad_n   50
cpadp   pad_p   0       200f
cpadn   pad_n   0       200f

* ------------------------------------------------------------------------------
* Front end with the receiver's wire loads and four samplers
* ------------------------------------------------------------------------------
* The sampler clocks are held, two low and two high, as in front.sp. Each q
* carries a deserialiser input and 5 fF of wire.
xterm   pad_p   pad_n   rx_term
xbias   iref    nbias   pbias   vgn     vgp     vdd     0       rx_bias
xamp    pad_p   pad_n   amp_p   amp_n   vgn     vgp     nbias   pbias   vdd  0  rx_amp
xbuf    amp_p   amp_n   smp_p   smp_n   vdd     0       rx_buf
@WIRE@
rcklo   cklo    0       200
rckhi   vdd     ckhi    200
.subckt deser_input d vdd vss
xin     vss     d       vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xip     vdd     d       vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86
cwire   d       vss     5f
.ends deser_input
xs0     smp_p   smp_n   cklo    d0      d0b     vdd     0       sampler
xs90    smp_p   smp_n   cklo    e0      e0b     vdd     0       sampler
xs180   smp_p   smp_n   ckhi    d1      d1b     vdd     0       sampler
xs270   smp_p   smp_n   ckhi    e1      e1b     vdd     0       sampler
xld0    d0      vdd     0       deser_input
xle0    e0      vdd     0       deser_input
xld1    d1      vdd     0       deser_input
xle1    e1      vdd     0       deser_input

.control
set num_threads=1
set noaskquit
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Transfer curves
* ------------------------------------------------------------------------------
tran 5p 21n 0 20p
let pad_diff = v(pad_p) - v(pad_n)
let amp_diff = v(amp_p) - v(amp_n)
let smp_diff = v(smp_p) - v(smp_n)
wrdata limit_tran.txt pad_diff amp_diff smp_diff
quit
.endc
.end

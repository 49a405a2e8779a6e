* HAKRO front end in the receiver, kit and cells from the sign-off header and netlist
* ==============================================================================
* front.sp  front-end response, limit and noise in the receiver
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/ring.sp
.include @ROOT@/cells/hakro_rx.sp

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vss     vss     0       0
vbref   bref    0       {vdd}
iref    bref    iref    50u

* ------------------------------------------------------------------------------
* Far end: 50 ohm a side at the link's common mode, 200 fF on each pad
* ------------------------------------------------------------------------------
vsrcp   src_p   0       dc {vdd_tx-0.15} ac 0.5
vsrcn   src_n   0       dc {vdd_tx-0.15} ac 0.5 180
rsrcp   src_p   pad_p   50
rsrcn   src_n   pad_n   50
cpadp   pad_p   0       200f
cpadn   pad_n   0       200f

* ------------------------------------------------------------------------------
* Receiver with the ring held off
* ------------------------------------------------------------------------------
* Every code input is low through 1 kohm. The samplers keep the clock levels of
* the stopped ring, two low and two high.
rcode   code    0       1k
xrx pad_p pad_n iref code code code code code code code code code code code code code code code code code
+   q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ck312 ck156 ck78 vdd vss hakro_rx

.control
set num_threads=1
set noaskquit
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let smp_cm_v = (v(xrx.smp_p) + v(xrx.smp_n)) / 2
let smp_dc_v = v(xrx.smp_p) - v(xrx.smp_n)
let amp_cm_v = (v(xrx.amp_p) + v(xrx.amp_n)) / 2
print smp_cm_v smp_dc_v amp_cm_v

* ------------------------------------------------------------------------------
* Response, pads to amplifier outputs to sampler inputs
* ------------------------------------------------------------------------------
ac dec 20 1k 20g
let pad_diff = v(pad_p) - v(pad_n)
let amp_diff = v(xrx.amp_p) - v(xrx.amp_n)
let smp_diff = v(xrx.smp_p) - v(xrx.smp_n)
wrdata front_ac.txt pad_diff amp_diff smp_diff

* ------------------------------------------------------------------------------
* Noise at the sampler inputs
* ------------------------------------------------------------------------------
noise v(xrx.smp_p, xrx.smp_n) vsrcp dec 10 1k 20g
setplot noise2
let front_noise_v = onoise_total
print front_noise_v
quit
.endc
.end

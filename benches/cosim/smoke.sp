* loop RTL in d_cosim drives pup through kit inverters
* ==============================================================================
* smoke.sp  loop RTL co-simulation smoke test
* ==============================================================================
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period = 6.4n
.param edge   = 60p
.param first  = 1n
.param skew78 = 150p
.param vmid   = {vdd / 2}
.param switch = 68.6n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvdd       vdd       0 {vdd}
vvss       vss       0 0
vvdd_logic vdd_logic 0 {vdd}

* ------------------------------------------------------------------------------
* Clocks, reset and sample word through 200 ohm
* ------------------------------------------------------------------------------
* ck78 is delayed by one divider stage against ck156, as in the lane
vck156 ck156_src vss PULSE(0 {vdd} {first} {edge} {edge} {period / 2 - edge} {period})
vck78  ck78_src  vss PULSE(0 {vdd} {first + skew78} {edge} {edge} {period - edge} {2 * period})
vrst   rst_src   vss PWL(0 0 30n 0 {30n + edge} {vdd})
vqhi   qhi_src   vss {vdd}
vqsw   qsw_src   vss PWL(0 {vdd} {switch} {vdd} {switch + edge} 0)

rck156 ck156_src ck156 200
rck78  ck78_src  ck78  200
rrst   rst_src   rst   200
rqhi   qhi_src   qhi   200
rqsw   qsw_src   qsw   200

cw_ck156 ck156 vss 2f
cw_ck78  ck78  vss 2f

* ------------------------------------------------------------------------------
* Bridges into the RTL
* ------------------------------------------------------------------------------
ain [ck156 ck78 rst qhi qsw] [d_ck156 d_ck78 d_rst d_qhi d_qsw] to_logic
.model to_logic adc_bridge in_low={vmid} in_high={vmid} rise_delay=10p fall_delay=10p

aone  d_one  tie_high
azero d_zero tie_low
.model tie_high d_pullup
.model tie_low  d_pulldown

* ------------------------------------------------------------------------------
* Loop RTL
* ------------------------------------------------------------------------------
* Word 55AA votes late on every transition, FFFF votes nothing.
* fine_init = 64, acq_cycles = 25 (built into the image).
aloop [d_ck156 d_ck78 d_rst
+      d_qsw d_qhi d_qsw d_qhi d_qsw d_qhi d_qsw d_qhi
+      d_qhi d_qsw d_qhi d_qsw d_qhi d_qsw d_qhi d_qsw
+      d_one d_zero d_zero d_zero d_zero d_zero d_zero]
+     [d_pup d_pdn d_kp1 d_kp0
+      d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_tracking d_window] loop
.model loop d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/lane_loop.vvp"] delay=10p

* ------------------------------------------------------------------------------
* Bridges out and kit inverters on vdd_logic
* ------------------------------------------------------------------------------
aout [d_pup d_pdn d_kp1 d_kp0 d_tracking] [pup_bridge pdn_bridge kp1_bridge kp0_bridge
+     tracking] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p

xpup1 pup_bridge vss vss vdd_logic vdd_logic pup_bar sky130_fd_sc_hd__inv_1
xpup2 pup_bar    vss vss vdd_logic vdd_logic pup     sky130_fd_sc_hd__inv_1
xpdn1 pdn_bridge vss vss vdd_logic vdd_logic pdn_bar sky130_fd_sc_hd__inv_1
xpdn2 pdn_bar    vss vss vdd_logic vdd_logic pdn     sky130_fd_sc_hd__inv_1
xkp11 kp1_bridge vss vss vdd_logic vdd_logic kp1_bar sky130_fd_sc_hd__inv_1
xkp12 kp1_bar    vss vss vdd_logic vdd_logic kp1     sky130_fd_sc_hd__inv_1
xkp01 kp0_bridge vss vss vdd_logic vdd_logic kp0_bar sky130_fd_sc_hd__inv_1
xkp02 kp0_bar    vss vss vdd_logic vdd_logic kp0     sky130_fd_sc_hd__inv_1

* DAC code inputs
cl_pup pup vss 10f
cl_pdn pdn vss 10f
cl_kp1 kp1 vss 10f
cl_kp0 kp0 vss 10f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
tran 5p 260n

* The word switches at 68.6 ns, 3.6 ns after a ck156 rise as the
* deserialiser's word does, and the next rise is the capturing edge.
let period = 6.4e-9
let vmid   = v(vdd)[0] / 2
meas tran t_capture  when v(ck156)=$&vmid rise=1 td=68.6n
meas tran t_pup      when v(pup)=$&vmid rise=1
meas tran t_release  when v(rst)=$&vmid rise=1
meas tran t_tracking when v(tracking)=$&vmid rise=1
meas tran t_kp1      when v(kp1)=$&vmid fall=1
meas tran pdn_peak   max v(pdn)

let pup_delay      = (t_pup - t_capture) / period
let tracking_delay = (t_tracking - t_release) / period
let kp_delay       = (t_kp1 - t_tracking) * 1e12
let pdn_peak_mv    = pdn_peak * 1000
echo "pup_delay_ck156 = $&pup_delay"
echo "tracking_delay_ck156 = $&tracking_delay"
echo "kp_after_tracking_ps = $&kp_delay"
echo "pdn_peak_mv = $&pdn_peak_mv"
.endc
.end

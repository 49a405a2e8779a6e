* HAKRO receiver clock and data timing, kit and cells from the sign-off header and netlist
* ==============================================================================
* timing.sp  clock tree, divider, deserialiser and ring step in the receiver
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/clk_load.sp
.include @ROOT@/cells/clk_roots.sp
.include @ROOT@/cells/hakro_rx.sp
.include @KIT_CELLS@

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vss     vss     0       0
vlogic  vlogic  0       {vdd}
vbref   bref    0       {vdd}
iref    bref    iref    50u

* ------------------------------------------------------------------------------
* Far end: PRBS7 at 50 ohm a side, balanced until the data starts
* ------------------------------------------------------------------------------
vcmp    cm_p    0       {vdd_tx-0.15}
vcmn    cm_n    0       {vdd_tx-0.15}
@DATA@
rsrcp   src_p   pad_p   50
rsrcn   src_n   pad_n   50
cpadp   pad_p   0       200f
cpadn   pad_n   0       200f

* ------------------------------------------------------------------------------
* Codes through 1 kohm, enable and the proportional step
* ------------------------------------------------------------------------------
@CODES@

* ------------------------------------------------------------------------------
* Receiver
* ------------------------------------------------------------------------------
xrx pad_p pad_n iref en band4 band3 band2 band1 band0 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+   pup pdn kp1 kp0 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ck312 ck156 ck78 vdd vss hakro_rx

* the logic's clock-tree roots on the divided clocks
xroots  ck312   ck156   ck78    vlogic  vss     clk_roots

.control
set num_threads=1
set noaskquit
set filetype=binary
save @SAVE@
tran 5p @STOP@ 0 20p
write timing.raw
quit
.endc
.end

* HAKRO ring proportional steps as the receiver connects the ring, kit and cells from the sign-off header and netlist
* ==============================================================================
* prop.sp  proportional segment steps and settling at one code
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/clk_load.sp

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vss     vss     0       0
vbref   bref    0       {vdd}
iref    bref    iref    50u
xbias   iref    nbias   pbias   vgn     vgp     vdd     0       rx_bias

* ------------------------------------------------------------------------------
* Codes through 1 kohm, enable, kp and the proportional edges
* ------------------------------------------------------------------------------
@CODES@

* ------------------------------------------------------------------------------
* Ring and clock buffers, copied from the receiver's top level
* ------------------------------------------------------------------------------
* The instance lines come from hakro_rx.sp, so a slip in how the top level
* wires pup, pdn or kp reaches these steps.
@RING@

* ------------------------------------------------------------------------------
* Sampler and deserialiser clock pins
* ------------------------------------------------------------------------------
xl0     ck0     vdd     0       clk_load
xl45    ck45    vdd     0       clk_load
xl90    ck90    vdd     0       clk_load
xl135   ck135   vdd     0       clk_load
xl180   ck180   vdd     0       clk_load
xl225   ck225   vdd     0       clk_load
xl270   ck270   vdd     0       clk_load
xl315   ck315   vdd     0       clk_load

.control
set num_threads=1
set noaskquit
set wr_singlescale
save v(p0) v(p180)
tran 5p @STOP@ 0 @STEP@
let diff = v(p0) - v(p180)
rusage traniter tranpoints
wrdata prop.txt diff
quit
.endc
.end

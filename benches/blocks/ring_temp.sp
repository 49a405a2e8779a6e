* HAKRO ring frequency either side of the corner temperature, kit and cells from the sign-off header and netlist
* ==============================================================================
* ring_temp.sp  ring frequency at two temperatures
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/clk_load.sp

* ------------------------------------------------------------------------------
* Supply, reference and codes
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vbref   bref    0       {vdd}
iref    bref    iref    50u
xbias   iref    nbias   pbias   vgn     vgp     vdd     0       rx_bias
@CODES@

* ------------------------------------------------------------------------------
* Ring with a clock buffer on every node
* ------------------------------------------------------------------------------
* Each buffer carries the load of a sampler phase, as in the receiver.
xring   en band4 band3 band2 band1 band0 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+       pup pdn kp1 kp0 nbias p0 p45 p90 p135 p180 p225 p270 p315 vdd 0 ring
.subckt phase_load in vdd vss
xbuf    in      out     vdd     vss     clk_buf
xload   out     vdd     vss     clk_load
.ends phase_load
xl0     p0      vdd     0       phase_load
xl45    p45     vdd     0       phase_load
xl90    p90     vdd     0       phase_load
xl135   p135    vdd     0       phase_load
xl180   p180    vdd     0       phase_load
xl225   p225    vdd     0       phase_load
xl270   p270    vdd     0       phase_load
xl315   p315    vdd     0       phase_load

.control
set num_threads=1
set noaskquit
set wr_singlescale
save v(p0) v(p180)
option temp=@COLD@
tran 5p @STOP@ 0 20p
let diff = v(p0) - v(p180)
wrdata ring_cold.txt diff
destroy all
option temp=@HOT@
reset
tran 5p @STOP@ 0 20p
let diff = v(p0) - v(p180)
wrdata ring_hot.txt diff
quit
.endc
.end

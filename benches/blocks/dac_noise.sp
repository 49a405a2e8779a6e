* HAKRO ring DAC current noise, kit and cells from the sign-off header and netlist
* ==============================================================================
* dac_noise.sp  ring DAC output current, step and noise
* ==============================================================================
.include @HEADER@
.include @NETLIST@

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vbref   bref    0       {vdd}
iref    bref    iref    50u
xbias   iref    nbias   pbias   vgn     vgp     vdd     0       rx_bias

* ------------------------------------------------------------------------------
* Two DACs, at the fine code and @SPAN@ codes above, into the ring's supply level
* ------------------------------------------------------------------------------
@CODES@
rlow    low     0       1k
xdaca   nbias   fa6 fa5 fa4 fa3 fa2 fa1 fa0  low low low low  outa  vdd  0  ring_dac
xdacb   nbias   fb6 fb5 fb4 fb3 fb2 fb1 fb0  low low low low  outb  vdd  0  ring_dac
vsensea outa    topa    0
vsenseb outb    topb    0
vtopa   topa    0       dc @VTOP@ ac 1
vtopb   topb    0       @VTOP@
hsense  sense   0       vsensea 1

.control
set num_threads=1
set noaskquit
set wr_singlescale
set wr_vecnames
op
let dac_a = i(vsensea)
let dac_b = i(vsenseb)
print dac_a dac_b
noise v(sense) vtopa dec 10 100k 100meg
setplot noise1
wrdata dac_noise.txt onoise_spectrum
quit
.endc
.end

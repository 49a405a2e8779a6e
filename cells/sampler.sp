* ==============================================================================
* sampler.sp  StrongARM sampler with set-reset output latch
* ==============================================================================
.subckt sampler inp inn clk q qb vdd vss

* ------------------------------------------------------------------------------
* StrongARM stage
* ------------------------------------------------------------------------------
* tail
Xmtail     tail     clk      vss      vss  sky130_fd_pr__nfet_01v8     w=6     l=0.15  ad=1.74 as=1.74 pd=12.58 ps=12.58

* input pair, lvt for overdrive at a 0.9 V common mode
Xmin1      xp       inp      tail     vss  sky130_fd_pr__nfet_01v8_lvt w=6     l=0.2   ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmin2      xn       inn      tail     vss  sky130_fd_pr__nfet_01v8_lvt w=6     l=0.2   ad=1.74 as=1.74 pd=12.58 ps=12.58

* regeneration
* Minimum length here and 0.2 um on the input pair keep clock to q under
* 250 ps at the slow corner. With 0.3 and 0.4 um the offset sigma was 6 mV
* rather than 8 mV, but clock to q took 310 ps there.
Xmcn1      on       op       xp       vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmcn2      op       on       xn       vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmcp1      on       op       vdd      vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmcp2      op       on       vdd      vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset while clk is low
* 0.8 um resets every node within the low phase at the slow corner. At 0.5 um
* the threshold after a high decision sat 9 to 13 mV below that after a low one.
Xmrs1      on       clk      vdd      vdd  sky130_fd_pr__pfet_01v8     w=0.8   l=0.15  ad=0.232 as=0.232 pd=2.18 ps=2.18
Xmrs2      op       clk      vdd      vdd  sky130_fd_pr__pfet_01v8     w=0.8   l=0.15  ad=0.232 as=0.232 pd=2.18 ps=2.18
Xmrs3      xp       clk      vdd      vdd  sky130_fd_pr__pfet_01v8     w=0.8   l=0.15  ad=0.232 as=0.232 pd=2.18 ps=2.18
Xmrs4      xn       clk      vdd      vdd  sky130_fd_pr__pfet_01v8     w=0.8   l=0.15  ad=0.232 as=0.232 pd=2.18 ps=2.18

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------
* q and qb are pulled both ways at once from on, op and their inverses, and a
* weak inverter pair holds them through the reset phase. A NAND set-reset latch
* was tried first. It loads on and op according to its state, which showed as
* 9 mV of offset without mismatch, and it adds a gate to the q fall path.
Xmion      onb      on       vss      vss  sky130_fd_pr__nfet_01v8     w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmiop      onb      on       vdd      vdd  sky130_fd_pr__pfet_01v8     w=0.96  l=0.15  ad=0.2784 as=0.2784 pd=2.5 ps=2.5
Xmipn      opb      op       vss      vss  sky130_fd_pr__nfet_01v8     w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmipp      opb      op       vdd      vdd  sky130_fd_pr__pfet_01v8     w=0.96  l=0.15  ad=0.2784 as=0.2784 pd=2.5 ps=2.5

* drivers
Xmqup      q        on       vdd      vdd  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15  ad=0.435 as=0.435 pd=3.58 ps=3.58
Xmqdn      q        opb      vss      vss  sky130_fd_pr__nfet_01v8     w=1.5   l=0.15  ad=0.435 as=0.435 pd=3.58 ps=3.58
Xmbup      qb       op       vdd      vdd  sky130_fd_pr__pfet_01v8     w=1.5   l=0.15  ad=0.435 as=0.435 pd=3.58 ps=3.58
Xmbdn      qb       onb      vss      vss  sky130_fd_pr__nfet_01v8     w=1.5   l=0.15  ad=0.435 as=0.435 pd=3.58 ps=3.58

* weak keepers, long channel
Xmkqn      q        qb       vss      vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmkqp      q        qb       vdd      vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmkbn      qb       q        vss      vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmkbp      qb       q        vdd      vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
cw_on   on   vss 2f
cw_op   op   vss 2f
cw_xp   xp   vss 2f
cw_xn   xn   vss 2f
cw_onb  onb  vss 2f
cw_opb  opb  vss 2f
cw_q    q    vss 2f
cw_qb   qb   vss 2f
.ends sampler

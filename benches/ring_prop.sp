ring_prop  proportional step settling at the ring
* ==============================================================================
* ring_prop.sp  proportional segment step and settling
* ==============================================================================
.include $ROOT/cells/clk_load.sp

* ------------------------------------------------------------------------------
* Supply, reference and enable
* ------------------------------------------------------------------------------
vsup    vdd     0       {vdd}
iref    vdd     nbias   50u
xmref   nbias   nbias   0     0  sky130_fd_pr__nfet_01v8  w=5  l=0.5  ad=1.45  as=1.45  pd=10.6  ps=10.6
ven     en_src  0       pwl(0 0 1n 0 1.05n {vdd})
ren     en_src  en      1k

* ------------------------------------------------------------------------------
* Codes: band 15, fine 64, kp = 1, pup high from 30 to 60 ns
* ------------------------------------------------------------------------------
rhi     vdd     hi      1k
rlo     lo      0       1k
vpup    pup_src 0       pwl(0 0 30n 0 30.05n {vdd} 60n {vdd} 60.05n 0)
rpup    pup_src pup     1k
vkp     kp_src  0       {vdd}
rkp     kp_src  kp0     1k

* ------------------------------------------------------------------------------
* Ring and clock buffers, 25 fF each
* ------------------------------------------------------------------------------
xring  en lo hi hi hi hi hi lo lo lo lo lo lo pup lo lo kp0 nbias
+      p0 p45 p90 p135 p180 p225 p270 p315 vdd 0 ring
xb0    p0    c0    vdd  0  clk_buf
xb45   p45   c45   vdd  0  clk_buf
xb90   p90   c90   vdd  0  clk_buf
xb135  p135  c135  vdd  0  clk_buf
xb180  p180  c180  vdd  0  clk_buf
xb225  p225  c225  vdd  0  clk_buf
xb270  p270  c270  vdd  0  clk_buf
xb315  p315  c315  vdd  0  clk_buf
xl0    c0    vdd  0  clk_load
xl45   c45   vdd  0  clk_load
xl90   c90   vdd  0  clk_load
xl135  c135  vdd  0  clk_load
xl180  c180  vdd  0  clk_load
xl225  c225  vdd  0  clk_load
xl270  c270  vdd  0  clk_load
xl315  c315  vdd  0  clk_load

.control
set num_threads=1
save v(p0) v(p180)
option method=gear
tran 5p 90n 0 20p
let diff = v(p0) - v(p180)
set wr_singlescale
wrdata ring_prop.txt diff
.endc
.end

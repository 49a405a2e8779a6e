* ==============================================================================
* ring_dac.sp  ring supply current DAC with proportional segment
* ==============================================================================
.subckt ring_dac nbias fine6 fine5 fine4 fine3 fine2 fine1 fine0 pup pdn kp1 kp0 iout vdd vss

* ------------------------------------------------------------------------------
* Reference mirror
* ------------------------------------------------------------------------------
* Ten copies of the rx_bias reference device give 500 uA, shared by 151 units
* of 3.3 uA. The shared gate carries about 9 pF, and this current brings it
* down within a few ns of a supply ramp.
Xmsink  pref  nbias  vss  vss  sky130_fd_pr__nfet_01v8  w=5    l=0.5   m=10   ad=1.45   as=1.45   pd=10.6  ps=10.6
Xmpref  pref  pref   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.7  l=0.5   m=151  ad=0.493  as=0.493  pd=3.98  ps=3.98

* ------------------------------------------------------------------------------
* Base current
* ------------------------------------------------------------------------------
* 1320 units (4.4 mA) centre the bands on the drawn nodes' 102 to 125 fF of
* wiring: with the band banks beside their capacitors, 1408 units started
* band 31 at 549 MHz at tt and -40 C, too close to 590 for the fast corner.
Xmbase  iout  pref   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.7  l=0.5   m=1320 ad=0.493  as=0.493  pd=3.98  ps=3.98

* ------------------------------------------------------------------------------
* Code inverters
* ------------------------------------------------------------------------------
Xin6    fb6   fine6  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
Xip6    fb6   fine6  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
Xin5    fb5   fine5  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
Xip5    fb5   fine5  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
Xin4    fb4   fine4  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
Xip4    fb4   fine4  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
Xin3    fb3   fine3  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
Xip3    fb3   fine3  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
Xin2    fb2   fine2  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
Xip2    fb2   fine2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
Xin1    fb1   fine1  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
Xip1    fb1   fine1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
Xin0    fb0   fine0  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
Xip0    fb0   fine0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
Xinu    pupb  pup    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
Xipu    pupb  pup    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
Xink1   kpb1  kp1    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
Xipk1   kpb1  kp1    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
Xink0   kpb0  kp0    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
Xipk0   kpb0  kp0    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
* pdn and kp gate pMOS switches whose sources sit near vdd, so they are
* restored on vdd as well, to keep a low logic supply from leaking them on
Xinpd   pdnb  pdn    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
Xippd   pdnb  pdn    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
Xinpr   pdnr  pdnb   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
Xippr   pdnr  pdnb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
Xinkr1  kpr1  kpb1   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
Xipkr1  kpr1  kpb1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
Xinkr0  kpr0  kpb0   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
Xipkr0  kpr0  kpb0   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26

* ------------------------------------------------------------------------------
* Integral bits
* ------------------------------------------------------------------------------
* A fine unit is 1.5 base units wide (5.0 uA), so that the fine code spans
* about 13% of the current: the drawn nodes' wiring asked for more base
* units, and with 1.7 um fine units the fine range fell to 31 to 38 MHz, a
* band step took up to 0.39 of it, and the fine step fell to about 390 ppm,
* which doubled the training's count windows. The proportional groups use
* the same unit.
Xmf6    df6   pref   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.55 l=0.5   m=64   ad=0.740  as=0.740  pd=5.68  ps=5.68
Xsf6    iout  fb6    df6  vdd  sky130_fd_pr__pfet_01v8  w=2.55 l=0.15  m=64   ad=0.740  as=0.740  pd=5.68  ps=5.68
Xmf5    df5   pref   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.55 l=0.5   m=32   ad=0.740  as=0.740  pd=5.68  ps=5.68
Xsf5    iout  fb5    df5  vdd  sky130_fd_pr__pfet_01v8  w=2.55 l=0.15  m=32   ad=0.740  as=0.740  pd=5.68  ps=5.68
Xmf4    df4   pref   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.55 l=0.5   m=16   ad=0.740  as=0.740  pd=5.68  ps=5.68
Xsf4    iout  fb4    df4  vdd  sky130_fd_pr__pfet_01v8  w=2.55 l=0.15  m=16   ad=0.740  as=0.740  pd=5.68  ps=5.68
Xmf3    df3   pref   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.55 l=0.5   m=8    ad=0.740  as=0.740  pd=5.68  ps=5.68
Xsf3    iout  fb3    df3  vdd  sky130_fd_pr__pfet_01v8  w=2.55 l=0.15  m=8    ad=0.740  as=0.740  pd=5.68  ps=5.68
Xmf2    df2   pref   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.55 l=0.5   m=4    ad=0.740  as=0.740  pd=5.68  ps=5.68
Xsf2    iout  fb2    df2  vdd  sky130_fd_pr__pfet_01v8  w=2.55 l=0.15  m=4    ad=0.740  as=0.740  pd=5.68  ps=5.68
Xmf1    df1   pref   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.55 l=0.5   m=2    ad=0.740  as=0.740  pd=5.68  ps=5.68
Xsf1    iout  fb1    df1  vdd  sky130_fd_pr__pfet_01v8  w=2.55 l=0.15  m=2    ad=0.740  as=0.740  pd=5.68  ps=5.68
Xmf0    df0   pref   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.55 l=0.5   m=1    ad=0.740  as=0.740  pd=5.68  ps=5.68
Xsf0    iout  fb0    df0  vdd  sky130_fd_pr__pfet_01v8  w=2.55 l=0.15  m=1    ad=0.740  as=0.740  pd=5.68  ps=5.68

* ------------------------------------------------------------------------------
* Proportional segment, up
* ------------------------------------------------------------------------------
Xmu0    du0   pref   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.55 l=0.5   m=1    ad=0.740  as=0.740  pd=5.68  ps=5.68
Xsu0    iout  pupb   du0  vdd  sky130_fd_pr__pfet_01v8  w=2.55 l=0.15  m=1    ad=0.740  as=0.740  pd=5.68  ps=5.68
Xmu1    du1   pref   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.55 l=0.5   m=2    ad=0.740  as=0.740  pd=5.68  ps=5.68
Xtu1    su1   kpb0   du1  vdd  sky130_fd_pr__pfet_01v8  w=2.55 l=0.15  m=2    ad=0.740  as=0.740  pd=5.68  ps=5.68
Xsu1    iout  pupb   su1  vdd  sky130_fd_pr__pfet_01v8  w=2.55 l=0.15  m=2    ad=0.740  as=0.740  pd=5.68  ps=5.68
Xmu2    du2   pref   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.55 l=0.5   m=4    ad=0.740  as=0.740  pd=5.68  ps=5.68
Xtu2    su2   kpb1   du2  vdd  sky130_fd_pr__pfet_01v8  w=2.55 l=0.15  m=4    ad=0.740  as=0.740  pd=5.68  ps=5.68
Xsu2    iout  pupb   su2  vdd  sky130_fd_pr__pfet_01v8  w=2.55 l=0.15  m=4    ad=0.740  as=0.740  pd=5.68  ps=5.68

* ------------------------------------------------------------------------------
* Proportional segment, down
* ------------------------------------------------------------------------------
* pdn cuts the 1-unit group, and the 2 and 4 unit groups only with their kp bit
Xmd0    dd0   pref   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.55 l=0.5   m=1    ad=0.740  as=0.740  pd=5.68  ps=5.68
Xsd0    iout  pdnr   dd0  vdd  sky130_fd_pr__pfet_01v8  w=2.55 l=0.15  m=1    ad=0.740  as=0.740  pd=5.68  ps=5.68
Xmd1    dd1   pref   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.55 l=0.5   m=2    ad=0.740  as=0.740  pd=5.68  ps=5.68
Xsd1    iout  pdnr   dd1  vdd  sky130_fd_pr__pfet_01v8  w=2.55 l=0.15  m=2    ad=0.740  as=0.740  pd=5.68  ps=5.68
Xtd1    iout  kpr0   dd1  vdd  sky130_fd_pr__pfet_01v8  w=2.55 l=0.15  m=2    ad=0.740  as=0.740  pd=5.68  ps=5.68
Xmd2    dd2   pref   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.55 l=0.5   m=4    ad=0.740  as=0.740  pd=5.68  ps=5.68
Xsd2    iout  pdnr   dd2  vdd  sky130_fd_pr__pfet_01v8  w=2.55 l=0.15  m=4    ad=0.740  as=0.740  pd=5.68  ps=5.68
Xtd2    iout  kpr1   dd2  vdd  sky130_fd_pr__pfet_01v8  w=2.55 l=0.15  m=4    ad=0.740  as=0.740  pd=5.68  ps=5.68

* ------------------------------------------------------------------------------
* Supply decoupling
* ------------------------------------------------------------------------------
* 4.5 pF holds vtop steady within a cycle
Xcdec   iout  vss    sky130_fd_pr__cap_mim_m3_1  w=27  l=27  m=3

.ends ring_dac

* ==============================================================================
* rx_bias.sp  tail mirrors and replica gate biases
* ==============================================================================
.subckt rx_bias iref nbias pbias vgn vgp vdd vss

* ------------------------------------------------------------------------------
* nMOS tail reference
* ------------------------------------------------------------------------------
* The reference is cascoded by a pair replica on vgn, so its drain sits at the
* same voltage as the amplifier tail and the 1:20 ratio holds.
Xmncas     iref     vgn      ntr      vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58  m=4
* filters the tail gates
Xrnf       iref     nbias    vss      sky130_fd_pr__res_high_po  w=0.35  l=10
Xmntr      ntr      nbias    vss      vss  sky130_fd_pr__nfet_01v8  w=5     l=0.5   ad=1.45  as=1.45  pd=10.58  ps=10.58

* ------------------------------------------------------------------------------
* pMOS tail reference
* ------------------------------------------------------------------------------
Xmpsink    psk      nbias    vss      vss  sky130_fd_pr__nfet_01v8  w=5     l=0.5   ad=1.45  as=1.45  pd=10.58  ps=10.58
Xmpskc     pbias    vgn      psk      vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58  m=4
Xmpcas     pbias    vgp      ptr      ptr  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58  m=4
Xmptr      ptr      pbias    vdd      vdd  sky130_fd_pr__pfet_01v8  w=20    l=0.15  ad=5.8   as=5.8   pd=40.58  ps=40.58

* ------------------------------------------------------------------------------
* vgn replica: nMOS pair device over a tail drop
* ------------------------------------------------------------------------------
Xmgsrc     gsr      pbias    vdd      vdd  sky130_fd_pr__pfet_01v8  w=20    l=0.15  ad=5.8   as=5.8   pd=40.58  ps=40.58
Xmgsrcc    vgn      vgp      gsr      gsr  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58  m=4
Xmnrep     vgn      vgn      nrs      vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58  m=4
* Tail drop 0.34 V at typical, from 0.29 V to 0.40 V over the resistor
* corners. The low end sets the tail's headroom at ss and 125 C.
Xrn        nrs      vss      vss      sky130_fd_pr__res_high_po  w=0.35  l=6

* ------------------------------------------------------------------------------
* vgp replica: pMOS pair device under a tail drop
* ------------------------------------------------------------------------------
* Tail drop 0.26 V at typical, from 0.23 V to 0.30 V over the resistor corners.
* It is shorter than the nMOS drop because the pMOS pair needs the room above
* the 0.89 V output common mode. The tail and its references are 20 um wide so
* that the tail keeps its headroom at the low end.
Xrp        vdd      prs      vss      sky130_fd_pr__res_high_po  w=0.35  l=4
Xmprep     vgp      vgp      prs      prs  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58  m=4
Xmgsnk     vgp      nbias    vss      vss  sky130_fd_pr__nfet_01v8  w=5     l=0.5   ad=1.45  as=1.45  pd=10.58  ps=10.58

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* With vgn at ground every branch is off and the reference current alone
* cannot start the cell. About 0.5 uA through this resistor lifts vgn clear.
Xrstart    vdd      vgn      vss      sky130_fd_pr__res_xhigh_po  w=0.35  l=150

.ends rx_bias

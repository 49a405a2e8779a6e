* ==============================================================================
* rx_amp.sp  complementary-pair input amplifier
* ==============================================================================
.subckt rx_amp inp inn outp outn vgn vgp nbias pbias vdd vss

* ------------------------------------------------------------------------------
* Coupling from the pads
* ------------------------------------------------------------------------------
* Bottom plates (c1) face the gates, so their parasitic loads the divider
* rather than the pads. Each coupling capacitor is two 22 um units, because
* the kit's generator draws cap_mim_m3_1 only up to 30 um a side.
Xcnp1      inp      gnp      sky130_fd_pr__cap_mim_m3_1  w=22  l=22
Xcnp2      inp      gnp      sky130_fd_pr__cap_mim_m3_1  w=22  l=22
Xcnn1      inn      gnn      sky130_fd_pr__cap_mim_m3_1  w=22  l=22
Xcnn2      inn      gnn      sky130_fd_pr__cap_mim_m3_1  w=22  l=22
Xcpp1      inp      gpp      sky130_fd_pr__cap_mim_m3_1  w=22  l=22
Xcpp2      inp      gpp      sky130_fd_pr__cap_mim_m3_1  w=22  l=22
Xcpn1      inn      gpn      sky130_fd_pr__cap_mim_m3_1  w=22  l=22
Xcpn2      inn      gpn      sky130_fd_pr__cap_mim_m3_1  w=22  l=22

* 1 Mohm to the replica biases, for a corner near 80 kHz
Xrnp       gnp      vgn      vss  sky130_fd_pr__res_xhigh_po  w=0.35  l=135
Xrnn       gnn      vgn      vss  sky130_fd_pr__res_xhigh_po  w=0.35  l=135
Xrpp       gpp      vgp      vss  sky130_fd_pr__res_xhigh_po  w=0.35  l=135
Xrpn       gpn      vgp      vss  sky130_fd_pr__res_xhigh_po  w=0.35  l=135

* M3 bottom plate (about 18 fF) and gate routing
cw_gnp     gnp      vss      35f
cw_gnn     gnn      vss      35f
cw_gpp     gpp      vss      35f
cw_gpn     gpn      vss      35f

* ------------------------------------------------------------------------------
* nMOS pair
* ------------------------------------------------------------------------------
* No load sets the output common mode here. The buffer's feedback inverters
* hold it, and any difference between the two tails flows through their
* feedback resistors, so both tails are unit copies of the rx_bias references.
* 10 times the vgn replica
Xmn1       outn     gnp      tn       vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58   m=40
Xmn2       outp     gnn      tn       vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58   m=40
* 20 units of the reference, 1 mA
Xmnt       tn       nbias    vss      vss  sky130_fd_pr__nfet_01v8  w=5     l=0.5   ad=1.45  as=1.45  pd=10.58  ps=10.58  m=20

* ------------------------------------------------------------------------------
* pMOS pair
* ------------------------------------------------------------------------------
* 10 times the vgp replica, each well on the common source to lower |Vt|
Xmp1       outn     gpp      tp       tp   sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58   m=40
Xmp2       outp     gpn      tp       tp   sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58   m=40
* 20 units of the reference, 1 mA
Xmpt       tp       pbias    vdd      vdd  sky130_fd_pr__pfet_01v8  w=20    l=0.15  ad=5.8   as=5.8   pd=40.58  ps=40.58  m=20

* ------------------------------------------------------------------------------
* Output clamp
* ------------------------------------------------------------------------------
* Once the buffer limits, its input resistance rises towards the feedback
* resistor and the tail current would drive the pairs into triode. These native
* diodes take that current beyond the small-signal swing. Keep them small,
* because their conductance at zero difference lowers the gain at ff and 125 C.
Xmcp       outp     outp     outn     vss  sky130_fd_pr__nfet_03v3_nvt  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
Xmcn       outn     outn     outp     vss  sky130_fd_pr__nfet_03v3_nvt  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_outp    outp     vss      5f
cw_outn    outn     vss      5f

.ends rx_amp

* ==============================================================================
* ring_stage.sp  current-starved pseudo-differential delay cell
* ==============================================================================
.subckt ring_stage inp inn outp outn vtop vss

* ------------------------------------------------------------------------------
* Main inverters
* ------------------------------------------------------------------------------
* Four fingers each. The cell carries most of the node capacitance, so that one
* 2 um band capacitor stays a small step of the frequency. Low-Vt pMOS keeps
* vtop near 1.1 V at full current, leaving the DAC its headroom.
Xmpp  outp  inp   vtop  vtop  sky130_fd_pr__pfet_01v8_lvt  w=17.6 l=0.35  m=4  ad=5.10   as=5.10   pd=35.8   ps=35.8
Xmnp  outp  inp   vss   vss   sky130_fd_pr__nfet_01v8      w=8.8  l=0.15  m=4  ad=2.55   as=2.55   pd=18.2   ps=18.2
Xmpn  outn  inn   vtop  vtop  sky130_fd_pr__pfet_01v8_lvt  w=17.6 l=0.35  m=4  ad=5.10   as=5.10   pd=35.8   ps=35.8
Xmnn  outn  inn   vss   vss   sky130_fd_pr__nfet_01v8      w=8.8  l=0.15  m=4  ad=2.55   as=2.55   pd=18.2   ps=18.2

* ------------------------------------------------------------------------------
* Cross-coupled keepers
* ------------------------------------------------------------------------------
* 40% of the main inverters holds the pair apart without slowing it
Xkpp  outp  outn  vtop  vtop  sky130_fd_pr__pfet_01v8_lvt  w=7.04 l=0.35  m=4  ad=2.04   as=2.04   pd=14.7   ps=14.7
Xknp  outp  outn  vss   vss   sky130_fd_pr__nfet_01v8      w=3.52 l=0.15  m=4  ad=1.02   as=1.02   pd=7.62   ps=7.62
Xkpn  outn  outp  vtop  vtop  sky130_fd_pr__pfet_01v8_lvt  w=7.04 l=0.35  m=4  ad=2.04   as=2.04   pd=14.7   ps=14.7
Xknn  outn  outp  vss   vss   sky130_fd_pr__nfet_01v8      w=3.52 l=0.15  m=4  ad=1.02   as=1.02   pd=7.62   ps=7.62

.ends ring_stage

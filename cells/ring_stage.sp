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
Xmpp  outp  inp   vtop  vtop  sky130_fd_pr__pfet_01v8_lvt  w=18   l=0.35  m=4  ad=5.22   as=5.22   pd=36.6   ps=36.6
Xmnp  outp  inp   vss   vss   sky130_fd_pr__nfet_01v8      w=9    l=0.15  m=4  ad=2.61   as=2.61   pd=18.6   ps=18.6
Xmpn  outn  inn   vtop  vtop  sky130_fd_pr__pfet_01v8_lvt  w=18   l=0.35  m=4  ad=5.22   as=5.22   pd=36.6   ps=36.6
Xmnn  outn  inn   vss   vss   sky130_fd_pr__nfet_01v8      w=9    l=0.15  m=4  ad=2.61   as=2.61   pd=18.6   ps=18.6

* ------------------------------------------------------------------------------
* Cross-coupled keepers
* ------------------------------------------------------------------------------
* 40% of the main inverters holds the pair apart without slowing it
Xkpp  outp  outn  vtop  vtop  sky130_fd_pr__pfet_01v8_lvt  w=7.2  l=0.35  m=4  ad=2.09   as=2.09   pd=15.0   ps=15.0
Xknp  outp  outn  vss   vss   sky130_fd_pr__nfet_01v8      w=3.6  l=0.15  m=4  ad=1.04   as=1.04   pd=7.78   ps=7.78
Xkpn  outn  outp  vtop  vtop  sky130_fd_pr__pfet_01v8_lvt  w=7.2  l=0.35  m=4  ad=2.09   as=2.09   pd=15.0   ps=15.0
Xknn  outn  outp  vss   vss   sky130_fd_pr__nfet_01v8      w=3.6  l=0.15  m=4  ad=1.04   as=1.04   pd=7.78   ps=7.78

.ends ring_stage

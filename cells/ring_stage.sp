* ==============================================================================
* ring_stage.sp  current-starved pseudo-differential delay cell
* ==============================================================================
.subckt ring_stage inp inn outp outn vtop vss

* ------------------------------------------------------------------------------
* Main inverters
* ------------------------------------------------------------------------------
* low-Vt pMOS keeps vtop near 1.1 V at full current, leaving the DAC its headroom
Xmpp  outp  inp   vtop  vtop  sky130_fd_pr__pfet_01v8_lvt  w=16   l=0.35  ad=4.64   as=4.64   pd=32.6   ps=32.6
Xmnp  outp  inp   vss   vss   sky130_fd_pr__nfet_01v8      w=8    l=0.15  ad=2.32   as=2.32   pd=16.6   ps=16.6
Xmpn  outn  inn   vtop  vtop  sky130_fd_pr__pfet_01v8_lvt  w=16   l=0.35  ad=4.64   as=4.64   pd=32.6   ps=32.6
Xmnn  outn  inn   vss   vss   sky130_fd_pr__nfet_01v8      w=8    l=0.15  ad=2.32   as=2.32   pd=16.6   ps=16.6

* ------------------------------------------------------------------------------
* Cross-coupled keepers
* ------------------------------------------------------------------------------
* 40% of the main inverters holds the pair apart without slowing it
Xkpp  outp  outn  vtop  vtop  sky130_fd_pr__pfet_01v8_lvt  w=6.4  l=0.35  ad=1.86   as=1.86   pd=13.4   ps=13.4
Xknp  outp  outn  vss   vss   sky130_fd_pr__nfet_01v8      w=3.2  l=0.15  ad=0.928  as=0.928  pd=6.98   ps=6.98
Xkpn  outn  outp  vtop  vtop  sky130_fd_pr__pfet_01v8_lvt  w=6.4  l=0.35  ad=1.86   as=1.86   pd=13.4   ps=13.4
Xknn  outn  outp  vss   vss   sky130_fd_pr__nfet_01v8      w=3.2  l=0.15  ad=0.928  as=0.928  pd=6.98   ps=6.98

.ends ring_stage

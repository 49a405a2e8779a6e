* ==============================================================================
* driver.sp  far-end current-steering bench driver
* ==============================================================================
* ctrl is a level from -1 to +1 (0 splits the tail 3 mA and 3 mA). A ctrl of +1
* steers the whole tail into outn, so outp sits above outn.
.subckt txdrv outp outn ctrl vdd_tx
+ itail=6m rside=50

* loads
rload_p vdd_tx outp {rside}
rload_n vdd_tx outn {rside}

* steered tail
btail_p outp 0 i = {itail/2} * (1 - max(-1, min(1, v(ctrl))))
btail_n outn 0 i = {itail/2} * (1 + max(-1, min(1, v(ctrl))))
.ends txdrv

* HAKRO channel pulse responses at the receiver pads, kit and cells from the sign-off header and netlist
* ==============================================================================
* pulses.sp  victim and far-end crosstalk pulses at the pads
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/lib/channel.sp
.include @ROOT@/benches/lib/driver.sp

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vtx     vdd_tx  0       {vdd_tx}
vbref   bref    0       {vdd}

* ------------------------------------------------------------------------------
* Four copies of the bench channel with its drivers and the front end
* ------------------------------------------------------------------------------
* Copy quiet has every far-end driver at -1 after its balanced start. Copies
* victim, first and second each send one +1 bit on one lane, so their pads less
* those of quiet give twice the pulse response. The pads are loaded by the
* termination and the amplifier with its buffer, and each aggressor's far end
* by 100 ohm.
.subckt lane_copy ctrl_v ctrl_a1 ctrl_a2 pad_p pad_n bref vdd vdd_tx
xdrv_a1 tx_a1p tx_a1n ctrl_a1 vdd_tx txdrv
xdrv_v  tx_vp  tx_vn  ctrl_v  vdd_tx txdrv
xdrv_a2 tx_a2p tx_a2n ctrl_a2 vdd_tx txdrv
xch tx_a1p tx_a1n tx_vp tx_vn tx_a2p tx_a2n far_a1p far_a1n pad_p pad_n far_a2p far_a2n channel @CHANNEL@
rfar_a1 far_a1p far_a1n 100
rfar_a2 far_a2p far_a2n 100
iref    bref    iref    50u
xterm   pad_p   pad_n   rx_term
xbias   iref    nbias   pbias   vgn     vgp     vdd     0       rx_bias
xamp    pad_p   pad_n   amp_p   amp_n   vgn     vgp     nbias   pbias   vdd  0  rx_amp
xbuf    amp_p   amp_n   smp_p   smp_n   vdd     0       rx_buf
.ends lane_copy

@SOURCES@

xquiet  low     low     low     quiet_p  quiet_n  bref vdd vdd_tx lane_copy
xvictim single  low     low     victim_p victim_n bref vdd vdd_tx lane_copy
xfirst  low     single  low     first_p  first_n  bref vdd vdd_tx lane_copy
xsecond low     low     single  second_p second_n bref vdd vdd_tx lane_copy

.control
set num_threads=1
set noaskquit
set filetype=binary
save v(quiet_p) v(quiet_n) v(victim_p) v(victim_n) v(first_p) v(first_n) v(second_p) v(second_n)
tran @STEP@ @STOP@ 0 @STEP@
write pulses.raw
quit
.endc
.end

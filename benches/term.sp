* HAKRO front end, termination resistance
* ==============================================================================
* term.sp  termination resistance at the pad common mode
* ==============================================================================

* ------------------------------------------------------------------------------
* Far end at the link common mode, 50 ohm a side
* ------------------------------------------------------------------------------
vsrcp      src_p    0        {vdd_tx-0.15+0.15}
vsrcn      src_n    0        {vdd_tx-0.15-0.15}
rsrcp      src_p    pad_p    50
rsrcn      src_n    pad_n    50

xterm      pad_p    pad_n    rx_term

.control
set num_threads=1
op
let term_ohm = (v(pad_p) - v(pad_n)) / (-i(vsrcp))
print term_ohm
.endc

.end

channel_bad_deck  instance of a subcircuit that does not exist
* ==============================================================================
* channel_bad_deck.sp  deck that ngspice must refuse
* ==============================================================================
vsp  src  0  dc 0 ac 1
rs   src  a  50
x1   a    b  missing_channel
rt   b    0  50

.control
set num_threads=1
ac lin 1 625meg 625meg
.endc
.end

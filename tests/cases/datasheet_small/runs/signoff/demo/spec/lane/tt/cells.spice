* The cells of bench lane
* ring, extracted by the project
* ring
.subckt ring a b
.ends
* rx_amp
.subckt rx_amp a b
.ends

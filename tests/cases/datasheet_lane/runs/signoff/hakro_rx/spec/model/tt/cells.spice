* The cells of bench model
* ring, extracted by the project
* ring
.subckt ring a b
.ends
* rx_amp
.subckt rx_amp a b
.ends

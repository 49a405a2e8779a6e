* The cells of bench amp
* rx_amp
.subckt rx_amp a b
.ends

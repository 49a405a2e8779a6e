* The cells of bench amp
* rx_amp
.subckt rx_amp a b
.ends
* rx_buf
.subckt rx_buf a b
.ends
* rx_bias
.subckt rx_bias a b
.ends

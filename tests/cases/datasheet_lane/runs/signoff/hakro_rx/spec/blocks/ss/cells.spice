* The cells of bench blocks
* sampler
.subckt sampler a b
.ends
* deser
.subckt deser a b
.ends
* clk_div
.subckt clk_div a b
.ends

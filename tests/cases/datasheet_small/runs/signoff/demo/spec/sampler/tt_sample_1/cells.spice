* The cells of bench sampler
* sampler
.subckt sampler a b
.ends

* The cells of bench ring
* ring, extracted by the project
* ring
.subckt ring a b
.ends

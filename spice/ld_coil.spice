.subckt ld_coil p n l=1n
L1 p mid {l}
* Q of 12 at 1.95 GHz, so R = 2 pi 1.95 GHz L / 12, also the DC resistance
R1 mid n {l*6.283185307*1.95e9/12}
.ends ld_coil

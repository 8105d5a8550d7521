* SUPPLIES AND BIAS
vvcc vcc 0 {vdd}
vvddl vddl 0 {vlogic}
iiref 0 iref 50u

* STATIC LOGIC
* test low: the sequencer holds check_ref, the mux select and enable low, and mode_sense follows mode.
vmode mode_d 0 {mode_level*vlogic}
vref ref_d 0 0
vsel sel_d 0 0
ven en_d 0 0
catest atest 0 10p

* PORTS
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

xdut rfin rfout vcc vddl 0 iref atest mode_d mode_d ref_d sel_d sel_d en_d low_ok high_ok ld_core

.control
sp lin 21 1.9g 2.0g
let s11r = real(S_1_1)
let s11i = imag(S_1_1)
let s12r = real(S_1_2)
let s12i = imag(S_1_2)
let s21r = real(S_2_1)
let s21i = imag(S_2_1)
let s22r = real(S_2_2)
let s22i = imag(S_2_2)
set wr_singlescale
set wr_vecnames
wrdata sp_band.dat s11r s11i s12r s12i s21r s21i s22r s22i
sp dec 25 100meg 10g
let s11r = real(S_1_1)
let s11i = imag(S_1_1)
let s12r = real(S_1_2)
let s12i = imag(S_1_2)
let s21r = real(S_2_1)
let s21i = imag(S_2_1)
let s22r = real(S_2_2)
let s22i = imag(S_2_2)
wrdata sp_wide.dat s11r s11i s12r s12i s21r s21i s22r s22i
.endc

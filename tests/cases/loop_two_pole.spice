* Two-pole transconductance loop whose loop gain is known in closed form
* T = gm1 R1 / (1 + s R1 C1) * gm2 Ra / (1 + s Ra Ca), where node a has Ra = r2 || rin of xamp1 and Ca = c2 + cin of xamp1.
* The tests cut it at the input of xamp1, so both sides of the cut load node a.
.subckt ota in out gnd params: gm=1m rin=1e12 cin=1e-18 sign=1
rin in gnd {rin}
cin in gnd {cin}
gout out gnd in gnd {sign*gm}
.ends ota

.subckt two_pole_loop gnd
xamp1 a mid gnd ota gm=10m rin=2k cin=0.75p sign=1
r1 mid gnd 1k
c1 mid gnd 159p
xamp2 mid a gnd ota gm=10m sign=-1
r2 a gnd 2k
c2 a gnd 1p
.ends two_pole_loop

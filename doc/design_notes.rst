Design notes
============

Each design failure met on the way is kept here with its cause and fix. Figures come from the block benches in
benches/blocks (run with scripts/blocksim) or from signoff's runs of the benches in benches/, on the schematic.

Sense, window and detector
--------------------------

* **The window's ladder bottom fell out of the reference check.** With the ith node 0.5 V under vddl (a 25 kohm
  ladder at 20 uA) the bottom sat at 0.497 of vddl at slow cold, where rppd is 8.7% high, against the 0.5 bound of
  step 0. We cut the ladder to 65 units (19.5 kohm), which puts the bottom at 0.675 of vddl at typical, 0.61 at
  slow cold and 0.73 at fast cold. The DAC's ith sink therefore works at 0.66 to 0.97 V.
* **The high-mode short in ld_sense was too resistive.** A 20 um sg13_lv PMOS of about 200 ohm pulled the replica
  collector 82 mV under its low-mode level. At 60 um with 12 fingers the difference is 29 mV.
* **Detector ripple.** A 0.94 pF hold capacitor gave 47 mV of ripple at 10 dBm, since the load resistor discharges
  it between peaks. At 1.95 pF the ripple is 23 mV at vdet and 0.7 mV at atest behind the mux and the tester's
  10 pF.

Bias DAC and level shifter
--------------------------

* **pbias recovered slowly after a change to high mode.** The three switched legs dump about 8 pC of gate charge
  into pbias, and the diode's fixed current limits the recovery: 63% took 105 ns at 100 uA and 36 ns at 300 uA.
  We run the diode at 200 uA and add a 5 pF charge-compensation capacitor whose far plate steps with mode_hv_b,
  so the switched gates move from vcc to pbias with little charge drawn from the diode. The slowest output now
  settles to 1% in 31 ns at typical and 92 ns at slow cold (63% in 12 ns).
* **A flipped-follower pbias was dropped.** Its reference device sat at 1.3 V of Vsd against 0.4 V on the legs, and
  barrier lowering in weak inversion left the legs 22% low. It would also have added a bias loop.
* **The leg pull-up and the pass switch conducted together.** mode_hv_b fell before mode_hv rose, so vcc fed
  pbias. The level shifter now takes out from one latch node and out_b from the other, the pull-up is a weak 4 um
  device, and the compensation plate is driven from mode_hv_b, which carries no outside load.

Sequencer
---------

* **Unknown outputs in Icarus with test low from time zero.** The asynchronous reset never saw an edge. test now
  also gates every output directly, so the outputs idle correctly without a clock.
* **Synthesis merged the mode_sense flops into the mode_eff flops,** even with keep attributes, which would undo
  the separate sense-mode output. The mode_sense flops hold inverted values.

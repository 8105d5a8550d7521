Design notes
============

Each design failure met on the way is kept here with its cause and fix. Figures come from the block benches in
benches/blocks (run with scripts/blocksim) or from signoff's runs of the benches in benches/, on the schematic.

RF chain
--------

* **Negative input resistance at stage 2 (about -5 ohm, K below 0).** The kit's sg13_hv NMOS model puts a fixed
  35 ohm of gate resistance in each instance, whatever its width or finger count. On the 3000 um cascode this made
  the source inductive, and the array's Cbc turned that into negative conductance. The cascode is now ten
  instances (m=10 on the kit device), so its source looks like a 3 ohm resistor.
* **About 41 dB of gain with lossless matches,** which compressed a -25 dBm tone in low mode. The input match is
  now resistive and uses up about 17 dB of the excess gain. Its noise figure is high, and the specification has no
  noise row.
* **About 11 dB of gain spread over the corners, 17 dB at slow hot.** rsil's +3100 ppm/K in both stages'
  degeneration moved gm x Re with temperature. Stage 2's ballast, its reference and its replica are rppd. The input
  network has an rsil shunt and an rppd series resistor, so it partly compensates with temperature.
* **Stage 1 settled with a 40 ns time constant after a change to low mode.** The follower only sources current,
  so about 30 uA had to discharge 27 pF of input DC blocks. The input capacitors total 5 pF or less.
* **Mirror phase margin of 50 to 52 degrees in low mode,** from the pole of the base resistor with the reference
  diode's input capacitance and from the follower's output resistance. An 80 fF feedforward capacitor across the
  base resistor and a bleed on each base line raise it to 56.5 degrees at typical (loops bench).
* **gm x Z of stage 2 moved 2.25 dB between modes.** The inter-stage shunt went from 115 to 140 ohm, and its
  switched segment from 371 to 330 ohm. The difference is now 1.06 dB.
* **The stage-2 follower reached 1.61 V of Vce under overdrive at fast cold.** Its collector now sits on a
  1.5 kohm and 11 kohm divider at about 0.88 of vcc. This costs 0.17 mA and raises the slow-cold head to 1.688 V.
* **The mode ratio is 2.496, not 2.5.** The array's Vce rises 0.16 V in low mode as the cascode's Vgs falls, and
  the reference's does not, so Early effect leaves 0.15%. A reference that tracks the cascode is outside the
  architecture, and the ratio rows allow 2.4 to 2.6.

* **Low-mode gain fell with temperature (T2).** With gm x Re near 1.2 in low mode the gain follows gm, and stage
  1's rsil degeneration added its +3100 ppm/K. Each stage-1 degeneration resistor is now an rsil and an rppd in
  series, half and half, which keeps the rsil that the specification names and halves the drift. The low-mode
  segment of the inter-stage shunt is a 420 ohm rsil in place of a 330 ohm rppd, so the load rises as gm falls.
  The figures below are S21 at 1.95 GHz from sp_low and sp_high on the schematic (``signoff sim ... --at
  temp=-20,27,85``).

  .. list-table::
     :header-rows: 1

     * - Case
       - Low mode before
       - Low mode after
       - High mode before
       - High mode after
     * - slow hot
       - 19.63 dB
       - 21.00 dB
       - 23.22 dB
       - 24.18 dB
     * - typical, -20 C
       - 26.04 dB
       - 26.17 dB
       - 27.72 dB
       - 27.50 dB
     * - typical, 27 C
       - 24.14 dB
       - 24.95 dB
       - 26.30 dB
       - 26.57 dB
     * - typical, 85 C
       - 21.98 dB
       - 23.41 dB
       - 24.72 dB
       - 25.47 dB
     * - fast cold
       - 27.61 dB
       - 27.42 dB
       - 28.86 dB
       - 28.41 dB

  We tried all-rppd degeneration first (20.70 dB at slow hot) and dropped it, since stage 1 would have lost its
  rsil. The rsil segment alone, with stage 1 unchanged, gave 19.83 dB at 330 ohm. With both stages drawn and
  extracted, the whole run of ``make test`` reads 20.15 dB in low mode and 23.72 dB in high mode at slow hot.

* **The stage-1 follower reached 1.50 V of Vce at power-up.** In the powerup bench at fast cold, with vcc ramped
  over 100 ns before vddl, the follower's Vce peaked at 1.5006 V 150 ns into the run, while vb was still rising and
  the device carried almost no current. Its collector sat on vcc. It now sits on fc, a 2.9 kohm and 16.6 kohm rppd
  divider (R5, R6) at about 0.85 of vcc, as stage 2's followers do, which costs about 0.1 mA. The powerup bench
  (``signoff sim`` at fast cold, stages extracted) now reads 1.18 V on the follower and 1.458 V at most on any
  npn13G2 (the stage-2 array). At slow cold the follower keeps 0.59 V of Vce, and stage 1's loop margin fell by
  about 0.9 deg (54.5 deg at fast cold). The stress probe of the follower reads from fc now, in the powerup,
  compression and block benches.
* **The first divider sizes left the RF benches without an operating point.** With 3.0 and 17.1 kohm, the
  operating point at full supply of p1db_high at slow hot and of modestep at tt did not converge (gmin and source
  stepping both failed). Neighbouring sizes converged or failed with no pattern, and 2.9 and 16.6 kohm converge at
  every corner of every RF bench. These benches start from the operating point with no nodeset, so a later change
  may meet the same. In a scratch copy ``.option rshunt=1e12`` made the failing case converge.

Sense, window and detector
--------------------------

* **The window's ladder bottom fell out of the reference check.** With the ith node 0.5 V under vddl (a 25 kohm
  ladder at 20 uA) the bottom sat at 0.497 of vddl at slow cold, where rppd is 8.7% high, against the 0.5 bound of
  step 0. We cut the ladder to 65 units (19.5 kohm), which puts the bottom at 0.675 of vddl at typical, 0.61 at
  slow cold and 0.73 at fast cold. The DAC's ith sink therefore works at 0.66 to 0.97 V.
* **The self-test's window margin was thin over mismatch (T4).** The kit draws an npn13G2's emitter area with
  10% spread per instance whatever its Nx, so one replica against one reference diode gave the low-mode drop a
  spread near 20 mV. The reference of each stage is now four (stage 1) or five (stage 2) separate Nx=1 devices and
  the replica five, each with ten units of ballast, at the array's density. Stage 1's iref1 rose from 100 to
  400 uA in high mode to feed its four reference units, so its DAC legs are four times as wide and the charge
  compensation capacitor grew from 5 to 7.5 pF. The table gives each step's drop over 30 fixed-seed samples at
  typical (``signoff sim signoff/ledge_drive.toml selftest --corner tt --samples 30``, schematic). The after
  column was run with the reference and replica split but before T2's split of stage 1's degeneration.

  .. list-table::
     :header-rows: 1

     * - Figure
       - Before, mean and sigma
       - After, mean and sigma
     * - step 1 drop (stage 1, high)
       - 306.7 mV, 11.9 mV
       - 303.2 mV, 5.7 mV
     * - step 2 drop (stage 2, high)
       - 306.8 mV, 9.8 mV
       - 304.2 mV, 6.2 mV
     * - step 3 drop (stage 1, low)
       - 308.7 mV, 20.3 mV
       - 303.9 mV, 8.8 mV
     * - step 4 drop (stage 2, low)
       - 310.0 mV, 18.1 mV
       - 304.5 mV, 9.3 mV
     * - least window margin
       - 37.8 mV, 11.8 mV (least 9.2 mV)
       - 49.9 mV, 5.7 mV (least 38.1 mV)

  The window's edges lie 60 mV either side of 300 mV, so the worst step now keeps about 6 sigma to an edge at
  typical, where it kept about 2.5.

* **The high-mode short in ld_sense was too resistive.** A 20 um sg13_lv PMOS of about 200 ohm pulled the replica
  collector 82 mV under its low-mode level. At 60 um with 12 fingers the difference is 29 mV.
* **Detector ripple.** A 0.94 pF hold capacitor gave 47 mV of ripple at 10 dBm, since the load resistor discharges
  it between peaks. At 1.95 pF the ripple is 23 mV at vdet and 0.7 mV at atest behind the mux and the tester's
  10 pF.

Bias DAC and level shifter
--------------------------

* **vcc without vddl left the DAC in contention (T1).** With vddl absent neither of the level shifter's input
  devices conducts, both latch nodes floated high and both outputs went low, so the DAC's pass switch and leg
  pull-up fought and both stages sat at zero current, where the cascodes hold little Vce off the HBTs. A weak
  always-on PMOS (0.5 um by 20 um) and an NMOS gated by vddl now make a node that sits at vcc without vddl and
  pulls the latch's b node low through a 1 um NMOS, so the part rests in low mode. The powerup bench at fast cold
  (vcc first, then vddl first) read these figures on the schematic.

  .. list-table::
     :header-rows: 1

     * - Figure
       - Before
       - After
     * - stage 1 and stage 2 current, vcc alone
       - 0.002 mA, 0.001 mA
       - 3.65 mA, 20.2 mA
     * - peak Vce from time zero, stage-2 array
       - 1.70 V
       - 1.43 V
     * - peak Vce from time zero, stage-2 follower
       - 1.82 V
       - 1.24 V
     * - peak Vce from time zero, any npn13G2
       - 1.82 V
       - 1.46 V (stage-1 follower)
     * - self-test after both supply orders
       - pass
       - pass


* **pbias recovered slowly after a change to high mode.** The three switched legs dump about 8 pC of gate charge
  into pbias, and the diode's fixed current limits the recovery: 63% took 105 ns at 100 uA and 36 ns at 300 uA.
  We run the diode at 200 uA and add a 5 pF charge-compensation capacitor whose far plate steps with mode_hv_b,
  so the switched gates move from vcc to pbias with little charge drawn from the diode. The slowest output now
  settles to 1% in 31 ns at typical and 92 ns at slow cold (63% in 12 ns).
* **pbias recovered too slowly at slow MOS with fast passives.** Stage 1's wider legs (T4) put about 40% more
  gate on pbias. At the crossing slow_passive_bcs (ss, -20 C, 1.9 V, passives and HBTs at bcs) the outputs then
  settled after a change to high mode with a 49.9 ns time constant, over the plan's 40 ns, and reached 1% in
  172 ns. The PMOS diode now runs at 300 uA (MNP 600 um, MPREF 3000 um, the same density as before), and the dac
  block bench reads 32.4 ns and 140 ns there.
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
* **Step 0 lasted 15 clocks, the others 16.** The sequencer's own bench (``signoff sim signoff/ledge_drive.toml
  logic``) counts the clocks that each step's outputs hold, and found step 0 one short. The wait counter ran from
  the first clock after release, while the step's outputs only showed one clock later, since they reset to idle.
  The counter now starts once amux_en is up. Every step holds 16 clocks, and done comes one clock later, on the
  83rd rising edge after test, 2.77 us at 30 MHz. The self-test benches read it 180 ns after that.

Benches
-------

* **A comparison in a control-language let wrote a file.** ngspice reads > as an output redirection, so
  ``let done_bit = done_end > 0.5*vddl_end`` printed done as 1.2 V and no pass figure. Comparisons in the decks
  use gt and lt.
* **The sequencer's co-simulation doubles the time of an RF transient.** 160 ns of the whole IP took 73 s with
  the d_cosim model and its bridges, against 41 s for the analog core alone, even with clk held still. Benches
  whose logic is static for the whole run (sp_high, sp_low, p1db_high, p1db_low, power, detector) hold the mode
  level at the buffers' inputs. modestep and the self-test benches keep the logic.
* **Relative tolerance.** modestep at reltol 1e-3 ran in 5.5 minutes against 12 minutes at 1e-4, but its
  low-mode gain moved by 0.14 dB. The benches keep 1e-4.
* **A failed operating point printed a leg margin of zero.** The power bench read each DAC leg's saturation
  margin from an operating point with the supplies held, and in one mismatch sample that operating point did not
  converge, so the margin printed 0 and the run was void. The margins are now averaged over each mode's window of
  the transient, which gives the same figure (100.8 mV at slow cold) with no second solve.

Bench time
----------

The four RF transients took 136 of the 151 CPU minutes of the first whole run. They now start from the operating
point at full supply. The power, powerup and self-test benches keep the supply ramps and the start-up.

* **modestep** holds 100 ns in high mode, then 110 ns in low mode and 110 ns in high mode, which is 90 ns of
  settling (twice the slowest with the stages extracted, 43 ns at slow hot) and the 40 cycles that read the final
  value. A window that has not settled fails the read window's check that its two halves agree within 0.05 dB. The
  co-simulated sequencer posts its outputs only after the operating point, which it solves in low mode, so the
  first window opens with a change to high mode and must let the gain settle. The table below was run with windows
  of 150, 225 and 225 ns. With the stages extracted, 100, 150 and 150 ns read gain_high_db 26.072 dB against
  26.068 dB at tt and 25.756 dB against 25.754 dB at slow cold, the same low-mode gain and settling within 1 ns.
  From 150 to 110 ns the gains moved by at most 0.001 dB at tt and slow hot, settle_low_ns not at all and
  settle_high_ns from 42.6 to 40.5 ns at slow hot, since the final value is read 40 ns earlier on the slow tail. A
  run at tt takes 4.4 CPU minutes, against 5.4 with 150 ns windows and 6.1 with a first window of 150 ns. With the
  d_cosim model and its bridges in the deck, reltol 1e-4 rejects about two time points in five. reltol 3e-4 and
  1e-3 halve the run but move the gain by 0.06 to 0.18 dB, so modestep keeps 1e-4.
* **p1db_high and p1db_low** keep their two reference levels, then step 1 dB every 20 ns from 3 dB under the
  lowest compression point of the corners to about 3 dB over the highest. Up to compression the output settles
  within 0.02 dB in 10 ns, and the last 20 cycles of a step are read. The fit fails if the two levels around the
  compression point lie more than 1.5 dB apart.
* **detector** keeps its 19 levels at 25 ns each. atest follows vdet behind the tester's 10 pF with about 8 ns, so
  it is read over the last 5 cycles of a step, about 1 mV short of its settled value. The nominal curve comes from
  the same bench at tt (``make detector-curve``), now with the stages extracted.
* The three decks use KLU. Sparse kept a poor pivot order from the operating point at some corners, and both give
  the same time points and figures within 1e-4 dB.
* **The self-test, power and powerup decks use KLU too.** In single ``signoff sim`` runs with the stages
  extracted, at tt the self-test took 1.0 CPU minute against 2.1 and the power bench 0.5 against 0.8, and at fast
  cold the powerup bench 1.0 against 2.2. Every figure of the self-test, and the power bench's currents, heads and
  DAC margins, printed the same to the last digit (window_margin_mv 57.024, pdc_high_mw 123.675), and startup_ns
  read 256.0 against 256.3 ns. We compared the powerup bench's stage currents, peak Vce and pass only, which also
  printed the same (vce_peak_v 1.5006 before the collector divider).
* The self-test benches run on the 30 MHz clock, the fastest of the pins table, which shortens each run by a
  quarter and leaves each step the least time to settle.
* **powerup** runs at reltol 1e-3, set by the option command ahead of tran (a second .option line after
  signoff's own did not change the run). At fast cold it read the same stage currents (20.167 mA in stage 2 with
  vcc alone), a peak Vce of 1.50059 V against 1.50036 V at 1e-4, and pass, in 2.2 CPU minutes against 6.6. The
  same option made no difference to the time of the self-test, power and detector benches, whose steps are set by
  the clock edges or the tone, so they keep 1e-4. Its rows run at fast cold, where the stress is highest. In the
  whole run with slow hot as well, slow hot read 20.36 mA with vcc alone, 1.383 V of peak Vce and pass.

The table compares the old and new decks on the same schematics, one run each (``signoff sim ... -j 1`` under
``/usr/bin/time``, on a loaded machine, so CPU times are good to about 20%). CPU is user plus sys in minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figure
     - Old
     - New
     - Old CPU
     - New CPU
   * - modestep
     - tt
     - gain_high_db, gain_low_db
     - 26.224, 23.841
     - 26.222, 23.842
     - 13.7
     - 6.6
   * - modestep
     - tt
     - settle_low_ns, settle_high_ns
     - 34.36, 15.90
     - 34.36, 15.90
     -
     -
   * - modestep
     - slow_hot
     - gain_high_db, gain_low_db
     - 23.129, 19.381
     - 23.140, 19.381
     - 13.9
     - 7.1
   * - p1db_high
     - tt
     - op1db_dbm
     - 12.24
     - 12.25
     - 12.0
     - 2.0
   * - p1db_high
     - slow_hot
     - op1db_dbm
     - 11.264
     - 11.273
     - 11.3
     - 1.6
   * - p1db_high
     - fast_cold
     - op1db_dbm, vce_peak_v, vds_peak_v
     - 12.604, 1.302, 1.563
     - 12.627, 1.302, 1.563
     - 14.9
     - 2.5
   * - p1db_low
     - tt
     - op1db_dbm
     - 5.794
     - 5.785
     - 9.9
     - 2.2
   * - p1db_low
     - slow_hot
     - op1db_dbm
     - 5.517
     - 5.514
     - 10.1
     - 1.8
   * - p1db_low
     - fast_cold
     - op1db_dbm, vce_peak_v, vds_peak_v
     - 6.054, 1.302, 1.149
     - 6.050, 1.302, 1.149
     - 11.3
     - 2.6
   * - detector
     - tt
     - error_db
     - 0.001
     - 0.000
     - 8.2
     - 2.8
   * - detector
     - slow_hot
     - error_db
     - 0.245
     - 0.290
     - 8.0
     - 2.4

Every figure moved by less than 0.05 dB, settling did not move, and the peak voltages moved by less than 1 mV. The
run peaks (vce_run_peak_v and vds_run_peak_*) cover a different sweep now and are not compared.

CI's CPU time
-------------

CI must fit 100 CPU minutes. We recorded four attempts, each measured by ``time .ci/run`` on a clean clone with
an empty HOME:

* The shorter RF benches above, with the stages on their schematics, came to about 63 CPU minutes for the benches
  (an estimate from single runs, not a whole run).
* With both stages extracted finger by finger the first whole ``make test`` took 138 CPU minutes at eight runs at
  a time. Merging the fingers, 150 ns mode windows and a first window of 100 ns, the power-up rows at two corners
  and four runs at a time brought a clean-clone run to 107.7.
* The powerup bench at reltol 1e-3 and at fast cold alone saves about 9 minutes, yet the next clean-clone run
  took 116.5, since every bench ran about a fifth slower than in the run before it.
* KLU in the self-test, power and powerup decks, and mode windows of 110 ns in modestep, brought a clean-clone run
  to 71.2 CPU minutes (21 minutes of wall time). The 24 self-test runs, which took about 40 CPU minutes, now take
  about 15.

* **The repaired drawn core made CI half as slow again (first attempt).** We drew the repairs of the layout review
  (straps within the kit's current density, reference and replica ballasts as strings of ten array units in both
  stages, five ground pins and a split gate capacitor on stage 2) and the DAC, all simulated extracted. A
  clean-clone run then took 143 CPU minutes and 37 minutes of wall time, against 85 and 23 before. Every row held at
  tt, and it failed three ways: the model bench's low-mode sweep at slow hot ended 2.86 dB into compression, short
  of the 3 dB that its fit needs, the DAC fault's model run at slow hot found no operating point without KLU, and
  the time. signoff's modestep at tt, three runs at a time, took 149 CPU seconds with the old stages, 166 with the
  new stage 2, 177 with the new stage 1 and 224 with both. The stages' extracted netlists grew from 298 to 1,444
  capacitors (stage 1) and 824 to 2,054 (stage 2), and by 260 kit resistors in the strings. The resistors' model,
  not the capacitors, takes the time. Run alone by ngspice at tt, the repaired core's extracted modestep deck took
  187 CPU seconds, 177 with its 1,900 capacitors under 0.1 fF left out, and 143 with every unit resistor of the
  ballasts as an ideal resistor of about the same value (timing runs only). The repair is kept out of this release,
  and signoff/pending holds its rows. The next attempt has to cut the cost of the kit's resistor model in the
  transients or find the time elsewhere.

The README gives each bench's share. modestep, detector and the two compression benches are now 45 of the 71
minutes.

Crossings of the ranges
-----------------------

We ran each block bench once outside CI (``make crossings``, which calls scripts/crossings) at three crossings of
the specification's ranges, on the schematics. The script judges each run by conditions taken from the rows, or
from the block's job where a block bench prints no row's figure, and a run that does not finish fails.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Temperature
     - vcc, vddl
     - Passives and HBTs
   * - fast_hot_low
     - ff
     - 85 C
     - 1.9 V, 1.08 V
     - typical
   * - slow_passive_bcs
     - ss
     - -20 C
     - 1.9 V, 1.08 V
     - bcs
   * - fast_passive_wcs
     - ff
     - 85 C
     - 2.1 V, 1.32 V
     - wcs

All 21 runs work. The DAC keeps its 2.5 ratio and settles with a time constant of 6.7 to 32.4 ns after a change
to high mode, after the fix to pbias above (49.9 ns at slow_passive_bcs before it). Its outputs stay within 1%
up to 8 mV under the mirror head at fast_passive_wcs, the least of the three. rf_chain reads S21 of 25.4, 28.3
and 24.5 dB in high mode and 23.5, 27.1 and 21.8 dB in low mode, with S11 of -11.4 dB or less and no array over
1.19 V of Vce. The sense drops read 0.273 to 0.328 V, which the window's ladder follows with the resistor corner.
Detector, mux, sequencer and window work at all three. At slow_passive_bcs with iref open only the reference check
of step 0 fails, which is enough to make the self-test report a fail.

After stage 1's collector divider we ran rf_chain again at the three crossings (``scripts/crossings --bench
rf_chain``). All three work with the same S21 and currents, and the stage-1 follower keeps 0.67 to 0.97 V of Vce.

Extraction
----------

* **Magic extracts a multi-finger MOS one finger at a time,** so the two cascodes came out as 60 and 300 PSP
  instances where the schematics have ten each. A p1db_high run at tt took 5.5 CPU minutes against 2.0 on the
  schematic. python/merge_fingers.py writes each group of parallel fingers back as the schematic's instances, with
  the fingers' own junction areas and perimeters summed and every extracted capacitor kept, and both the
  configurations simulate that netlist (``extracted`` in signoff/). The same run then took 2.8 minutes.
* **The merged netlist reads about 0.8 dB more gain than the finger-by-finger one.** p1db_high at tt gave a
  small-signal gain of 26.02 dB and an op1db of 12.33 dBm merged, against 25.26 dB and 12.69 dBm finger by finger.
  Simulated one finger at a time, the kit's PSP model adds gate capacitance at each finger's edges, and the kit
  puts its fixed 35 ohm of gate resistance in every instance. The merged netlist models the cascodes as drawn in
  the schematic, as multi-finger devices, with the layout's junctions. S21 of both stages extracted finger by
  finger was 19.70 dB in low mode at slow hot, over the 18 dB row.
* **The emitter nets of alike units carry no schematic names after LVS,** since netgen cannot tell alike units
  apart, so the stress probes of the array, reference and replica emitters found no vector. Each layout labels the
  emitter net of its first array, reference and replica unit (e[0], eref[0], erep[0]).
* **Stage 2's gate capacitor C1** is four 50 um plates (m=4) in place of one 100 um plate, since the kit's MIM
  rule allows at most 5625 um2 a plate. The model gives 15.03 pF against 15.02 pF.
* **Stage 2's bref line loaded the mirror loop.** bref runs 21.8 kohm to five reference units spread along the
  row, and 126 fF of wiring on it took 16 deg of phase margin (43.8 deg at fast cold in low mode). It now runs alone
  on Metal5, with RB1 and C2 beside the row, at about 35 fF.
* **Magic's extraction hung while the guard ring was not tied to gnd.** The ring is now strapped to the ground
  rail in both stages.

Model bench
-----------

The model bench (python/ld_model.py) runs the analog core with both stages extracted under a stepped 1.95 GHz tone,
one run a mode, and reads each level over the last 10 cycles of its hold. It fits the model's AM-AM and AM-PM
curves to those readings and runs the fitted model in Icarus. Until this section's last fixes it ran a 185 ns
dB-linear ramp instead, and the first bullets below describe that bench.

* **KLU found no operating point in some corners.** With the stage supplies split for the efficiency readings,
  the operating point at full supply failed in low mode at tt and in high mode at slow_hot, and a 1 Tohm shunt at
  every node mended one case and broke the other. A 0 V probe in series with vcc also stopped it converging, so
  each stage has a supply source of its own. With the planted DAC fault, every KLU setting we tried failed at
  slow_hot, while ngspice's default solver found the point in every case we tried. The bench now solves the operating
  point with the default solver, hands it to KLU through .nodeset, and falls back to KLU alone under three settings
  only where the operating point fails. The transient itself stays on KLU, which is several times faster.
* **The first cycles read 0.06 dB more gain at fast_cold,** enough to fail the P1dB code's check on its reference
  points. The tone held its first level for 10 ns and then ramped, and the output still showed the held level for
  a cycle or two after the input began to rise. The tone now ramps from the start, and the first 10 ns, while the
  matches ring up, are not read.
* **Ramp against stepped sweep (the ramp bench).** The ramp and the p1db benches' stepped sweep (1 dB steps of 20 ns)
  were run on the same tree (``signoff sim ... model --corner tt,slow_hot,slow_cold,fast_cold`` and ``signoff sim ...
  p1db_high p1db_low --corner slow_hot,fast_cold``, plus p1db_high at tt). Both are transistor figures with the
  stages extracted.

  .. list-table::
     :header-rows: 1

     * - Mode, corner
       - Output P1dB, ramp
       - Output P1dB, stepped
       - Difference
     * - high, tt
       - 12.40 dBm
       - 12.32 dBm
       - 0.08 dB
     * - high, slow_hot
       - 11.44 dBm
       - 11.40 dBm
       - 0.04 dB
     * - high, fast_cold
       - 12.73 dBm
       - 12.68 dBm
       - 0.05 dB
     * - low, slow_hot
       - 7.34 dBm
       - 6.97 dBm
       - 0.38 dB
     * - low, fast_cold
       - 7.05 dBm
       - 6.74 dBm
       - 0.31 dB

  High mode agrees within 0.1 dB. Low mode does not. Its compression is soft, about 0.13 dB of gain a dB of input
  near P1dB, and stage 2's DC current rises by a third over the ramp. Within each 20 ns step the gain still falls
  by 0.03 to 0.09 dB as the bias settles, and the ramp, which rises 0.13 dB a ns, reads about 0.06 dB less
  compression than the steps at -11 dBm in. That small lag moves P1dB by tenths of a dB. The p1db_low bench at tt did
  not reach its operating point, so tt is missing from the table. The low-mode agreement stays open in
  signoff/pending. A slower ramp would need more than the 200 ns the bench may spend, and the stepped sweep is not
  settled either, so the static P1dB may lie below both.
* **The fault that moves the model's figure.** We looked for a slip that lowers the model's high-mode P1dB at
  slow_hot below 10 dBm, where the good part reads 11.44 dBm, one run each at slow_hot:

  .. list-table::
     :header-rows: 1

     * - Slip
       - Output P1dB, high mode, slow_hot
     * - one of stage 2's switched DAC legs wired to iref1
       - 10.39 dBm
     * - the output match's shunt coil at 1.79 nH instead of 2.79 nH
       - 10.49 dBm
     * - the output match's series capacitor 36.1 um wide instead of 46.1 um
       - 11.76 dBm
     * - the DAC's PMOS diode MPREF at 6000 um instead of 3000 um
       - 7.03 dBm

  The last halves every leg's current, so stage 2 runs near 26 mA in high mode, and it is the planted fault
  (tests/faults/ld_dac_wide_reference.patch). With it the low-mode ramp compresses by only 0.4 dB, so that mode's
  figures are not printed and its rows fail as not measured, while the high-mode figures are still judged.
* **The ramp lagged, and the agreement rows could not see it.** The rows compared the model with the ramp that it
  was fitted to, so the ramp's own lag of 0.31 to 0.38 dB in low mode never showed. The bench now steps the tone,
  two reference levels deep in small signal and then steps of 1 dB where any corner reaches 1 dB of compression and
  of 2 dB outside, up to 3 dB of compression or more at every corner. A high-mode level is held 14 ns and a
  low-mode level 20 ns. After a step the high-mode gain settles to 0.003 dB within about 10 ns, while the low
  mode's bias rings with a period of about 25 ns, overshooting the gain by up to 0.27 dB and undershooting by
  0.09 dB, and is within 0.005 dB after 20 ns (cycle by cycle readings of a 20 ns step at tt). A first try read
  each level at half its hold as well as at its end, but the ringing made that figure 0.06 dB at tt in low mode
  while the end readings were settled, so a second, short run now holds the two levels around P1dB for twice
  the hold, and the change of P1dB that it gives is the figure that rows model_hold_high and model_hold_low hold
  at 0.05 dB.
* **Rapp's curve with a smoothness under 1 never reaches its gain.** The ramp's fit put the low mode's smoothness at
  0.57, so the model's gain still fell 0.15 dB under its own small-signal gain at -32 dBm in. The curve is now
  a soft compression of the drive with a square-law onset, u = G a (1 + (a/a_soft)^2)^(-q), followed by Rapp's
  limiter with a smoothness of 1 or more. Both terms are flat at small signal, and the limiter keeps the output
  bounded by Vsat.
* **The low mode's phase turns back past 3 dB of compression.** At fast_cold the low-mode phase rose by 11 degrees
  up to -8 dBm in and fell by 4 degrees beyond, which Saleh's monotonic curve cannot follow (1.37 degrees rms
  over the whole sweep). The fit now takes the readings up to the first that is compressed by 3 dB or more
  (0.57 degrees rms), and the model warns once of an input beyond that range.
* **The planted DAC fault left the fits without a limiter.** With the DAC's reference drawn twice as wide, stage 2
  runs at half its current, and at slow_hot the high-mode sweep first ended at 2.95 dB of compression, so the bench
  printed nothing and the fault went uncaught. With one more level at -2 dBm the sweep reached 3.8 dB, but the
  readings showed only the soft compression, and the fit drove Vsat and p toward infinity and never converged. The
  phase barely turned, and Saleh's a_phi ran away in the same way. The fit now holds Vsat between the largest
  output read and four times it, p between 1 and 20, and a_phi between a hundredth of the largest input and four
  times it. The good part's fits did not move, and the faulty sweep fits with 0.013 dB and 0.29 degrees rms.
* **A longer step is not faster.** Trapezoidal integration with a 25.6 ps largest step took 238 s for the
  high-mode sweep at tt where 12.8 ps took 204 s, because the truncation error held the step near 13 ps anyway
  (30,487 time points against 37,579). The bench keeps 12.8 ps.
* **The bench cost twice the ramp's CPU time.** The settled sweeps and the hold runs simulate about 740 ns at each
  corner against the ramp's 370 ns, about 6 CPU minutes a corner. The sweeps now take a relative tolerance of 1e-3
  in place of the configuration's 1e-4. Rerunning the high-mode sweep of tt by hand, 1e-3 took 78 s of CPU where
  1e-4 took 103 s, moved no level's gain by more than 0.008 dB and P1dB by 0.010 dB, and moved the phase by
  0.41 degrees at most, at the top of the sweep. 3e-4 took 95 s.

The table gives the bench's figures at each corner from the whole run of ``make test`` on a clean clone that the
README reports, transistors with both stages extracted and the model in Icarus.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output P1dB high, transistors and model
     - Output P1dB low, transistors and model
     - Hold figure, high and low
     - AM-AM fit rms, high and low
     - AM-PM fit rms, high and low
   * - tt
     - 12.17, 11.96 dBm
     - 6.28, 6.31 dBm
     - 0.014, 0.014 dB
     - 0.032, 0.016 dB
     - 0.22, 0.54 deg
   * - slow_hot
     - 11.18, 11.22 dBm
     - 6.12, 6.20 dBm
     - 0.001, 0.002 dB
     - 0.002, 0.016 dB
     - 0.16, 0.42 deg
   * - slow_cold
     - 11.88, 11.86 dBm
     - 5.48, 5.47 dBm
     - 0.020, 0.006 dB
     - 0.011, 0.031 dB
     - 0.25, 0.63 deg
   * - fast_cold
     - 12.51, 12.44 dBm
     - 6.34, 6.31 dBm
     - 0.001, 0.024 dB
     - 0.027, 0.014 dB
     - 0.25, 0.57 deg

The ramp read low-mode P1dB of 7.34 dBm at slow_hot and 7.05 dBm at fast_cold, against 6.12 and 6.34 dBm now. Most
of that difference is Gear's damping (design review M1), and the rest the ramp's lag.

* **The planted model fault.** The fault rapp_exponent writes Rapp's exponent 1/p where the form has 1/(2p). In the
  fault's run of make test the model's high-mode P1dB at tt fell from 11.96 to 10.40 dBm against the transistors'
  12.17 dBm, an error of 1.76 dB against the row's 0.5 dB. Low mode barely moves, because its limiter is sharp
  (p near 8). The fault aims at the agreement row at tt. In the DAC fault's run at slow_hot the transistors read a
  high-mode P1dB of 6.55 dBm and the model 6.47 dBm, against the 10 dBm of model_op1db_high.

Efficiency bench
----------------

The efficiency bench (python/ld_efficiency.py) takes E1 from stage 1 alone and E2 and G2 from stage 2 alone, at the
whole core's operating point at P1dB, between terminations from the core's own small-signal runs. Its figures are
in the datasheet.

* **The gain already falls at -26 dBm in.** At tt the core's gain falls 0.0119 dB a dB at -26 dBm in (high mode)
  and 0.0103 dB a dB at -32 dBm (low mode), over the P1dB code's 0.01 dB a dB, so the bench's references sit at
  -36 and -40 dBm, as the model bench's do.
* **20 ns holds do not settle in low mode.** In a trial sweep with 20 ns steps at tt, the gain over each step's
  last 10 cycles read 0.014 to 0.027 dB above its last 20 cycles, from -20 to -9 dBm in. The bench holds each step
  59 cycles and requires each read's two halves to agree within 0.01 dB. They agreed within 0.003 dB.
* **The terminations are small-signal.** With stage 2's small-signal input impedance as its load, stage 1 alone
  delivers 0.11 dB more at P1dB than in the core in high mode, and 0.03 dB less in low mode. This is most of the
  0.3 to 0.5% between the formula and the core.
* **The rows can fail.** In a run by hand in high mode with stage 1 loaded by a plain 50 ohm resistor in place of
  stage 2's impedance, E1 fell to 0.65% and the formula missed the core by 21.9%. The same code at a 6.4 ps step
  read 0.446% and 0.330% against 0.448% and 0.313% at 12.8 ps.

Time step of the RF transients
------------------------------

Gear integration at 12.8 ps, 40 points a cycle, damped the RF path: the p1db decks read the low-mode gain at slow
hot 0.31 dB low and its output P1dB 0.77 dB high. Every RF transient now integrates trapezoidally, and each deck's
step is one parameter, tstep, so that ``signoff sim ... --at tstep=6.4p`` runs it at half the step. ``make
convergence`` runs the deck benches at both steps at slow hot and fast cold and prints how far each figure moved
(scripts/convergence). The model bench takes the step from the same parameter. The table gives the runs, one each,
with the stages extracted.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figure
     - At the bench's step
     - At half the step
   * - p1db_high, 12.8 ps, slow_hot
     - small-signal gain, output P1dB
     - 23.685 dB, 11.222 dBm
     - 23.706 dB, 11.233 dBm
   * - p1db_high, 12.8 ps, fast_cold
     - small-signal gain, output P1dB, peak Vce, peak Vds
     - 27.974 dB, 12.564 dBm, 1.3022 V, 1.5707 V
     - 27.965 dB, 12.583 dBm, 1.3021 V, 1.5692 V
   * - p1db_low, 6.4 ps, slow_hot
     - small-signal gain, output P1dB
     - 20.121 dB, 6.110 dBm
     - 20.136 dB, 6.107 dBm
   * - p1db_low, 6.4 ps, fast_cold
     - small-signal gain, output P1dB, peak Vce, peak Vds
     - 26.946 dB, 6.382 dBm, 1.3029 V, 1.1616 V
     - 26.944 dB, 6.382 dBm, 1.3030 V, 1.1611 V
   * - modestep, 12.8 ps, slow_hot
     - gain low, gain high, settling to high, to low
     - 20.003 dB, 23.707 dB, 40.83 ns, 34.93 ns
     - 20.042 dB, 23.719 dB, 40.73 ns, 34.92 ns
   * - modestep, 12.8 ps, fast_cold
     - gain low, gain high, settling to high, to low
     - 26.647 dB, 27.919 dB, 11.70 ns, 30.27 ns
     - 26.644 dB, 27.913 dB, 11.69 ns, 30.25 ns
   * - detector, 12.8 ps, slow_hot
     - error, output of the first level
     - 0.292 dB, 0.614 dBm
     - 0.303 dB, 0.646 dBm
   * - detector, 12.8 ps, fast_cold
     - error
     - 0.166 dB
     - 0.152 dB
   * - model, 12.8 ps, slow_hot
     - output P1dB high and low, small-signal gain high and low
     - 11.183, 6.118 dBm, 23.696, 20.061 dB
     - 11.204, 6.105 dBm, 23.714, 20.124 dB
   * - model, 12.8 ps, fast_cold
     - output P1dB high and low, small-signal gain high and low
     - 12.513, 6.341 dBm, 27.990, 26.966 dB
     - 12.532, 6.341 dBm, 27.981, 26.960 dB

* **The low mode's small-signal gain at slow hot needs a shorter step.** At 12.8 ps it moves 0.063 dB when the
  step is halved, in p1db_low (20.057 to 20.121 dB) and in the model bench, against 0.05 dB. Trapezoidal
  integration is the bilinear transform, which evaluates the circuit at (2/h) tan(w h/2), about 4 MHz above
  1.95 GHz at 40 points a cycle, and the low mode at slow hot has the steepest gain slope across the band. An AC run
  of the same circuit reads 20.15 dB. p1db_low therefore runs at 6.4 ps, at about 1.5 times the CPU time. The model
  bench read 20.094 dB at 10 ps against 20.132 dB at 5 ps, which passes, at 16% more CPU time (5.96 against 5.14
  minutes at slow hot). CI cannot hold that with the settled sweeps at four corners and two faults, so the model
  bench stays at 12.8 ps and its low-mode gain stands in signoff/pending as a first attempt. Its rows move far less
  (P1dB 0.021 dB at most).
* **Trapezoidal integration at 25.6 ps is neither converged nor cheaper.** p1db_high's output P1dB moved 0.067 dB
  at slow hot against 12.8 ps, and the detector's error 0.050 dB at fast cold, for about the same CPU time, since
  the truncation error holds the step near 13 ps anyway.
* **Modestep does not need Gear.** A first cut kept Gear for modestep, whose co-simulated logic drives the
  sg13g2_buf_2 cells with real edges, on the view that trapezoidal integration would ring there. Gear at 6.4 ps
  still read the low-mode gain 0.063 dB under Gear at 3.2 ps at slow hot, and 3.2 ps cost 5.1 to 5.3 CPU minutes a
  corner. Trapezoidal integration at 12.8 ps read every figure within 0.04 dB and 0.4% of Gear at 3.2 ps, with the
  same peaks, in about 3.1 CPU minutes, and it moved less than 0.04 dB when halved (table).
* **p1db_low's informational peaks at slow hot jump with P1dB.** The peaks are read over the two levels around P1dB,
  so when P1dB crosses a level they are read over another pair, and they move 1 to 3%. This happened at slow hot in
  low mode between 12.8 and 6.4 ps. The stress rows sit at fast cold, where the peaks moved 0.1% or less.
* **The p1db benches' hold.** Each level is held 20 ns and its last 20 cycles read. Runs with every hold doubled
  (``--at t_first=6e-08 --at t_step=4e-08``) moved output P1dB by -0.008 and -0.013 dB in high mode and by +0.015
  and +0.012 dB in low mode (slow_hot, fast_cold).
* **p1db_low at tt found no operating point under KLU.** The plain RF decks now solve the operating point with
  ngspice's default solver in a first pass, and scripts/op_nodesets writes a deck that includes the running one
  with that point as nodesets and KLU on, which the first pass then sources. KLU cannot place a nodeset on a node
  with no diagonal element, as between two of the kit's resistors, so every node has 1 Tohm to ground in both
  passes. ngspice's nodesets cannot be set from the control language, and switching to KLU within a run, snload and
  optran all failed here. One run of p1db_high and p1db_low at tt and slow_cold (``signoff sim
  signoff/ledge_drive.toml p1db_high p1db_low --corner tt,slow_cold``) reached every operating point. It read output
  P1dB of 12.21 and 11.93 dBm in high mode and 6.28 and 5.51 dBm in low mode (tt, slow_cold).
* **A 0.018 dB low reading of every sine.** The DFT interpolates linearly between time points, which reads a sine
  0.018 dB low at 40 points a cycle and 0.005 dB low at 80. Gains are ratios and do not see it, but an absolute
  level in dBm moves by 0.013 dB when the step is halved. This is part of the P1dB moves above.

Design review
=============

The plan was reviewed before any design work, by reviewers who saw only the specification and the plan. They
worked each case by hand from the kit's model cards and reported only faults that they could show. The plan was
fixed before the first circuit. Each finding is kept below with the test or run that covers it. Later changes to
the architecture get the same review, and their findings are added here.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Stage 1 fed from an rppd collector rail reaches 1.45 to 1.57 V of Vce at P1dB drive at fast cold, about
       1.63 V for 20 ns after a change to high mode, and vcc with no bias.
     - Serious
     - Stage 1 sits under an sg13_hv common-gate device with its gate on vcc, and the inter-stage coil feeds its
       drain from vcc.
     - Rows vce_high and vce_low at fast cold. The modestep bench prints the peak Vce of every npn13G2 across
       both mode changes (vce_run_peak_v).
   * - R2
     - A cascode gate biased from a PMOS leg reaches only 1.7 V at slow hot, leaving the HBT 0.45 V of Vce.
     - Serious
     - Both cascode gates sit on vcc through a damping rppd with a cap_cmim, sized for a Vgs near 1.1 V at the
       high-mode current.
     - Rows op1db_high and op1db_low at slow hot, vce_high and vce_low at fast cold.
   * - R3
     - With fixed matches the low-mode gain follows gm and falls to 10 to 13 dB at typical.
     - Serious
     - Both stages are degenerated to gm x Re of 3 or more, and a mode-switched shunt rppd at the inter-stage node
       holds stage 2's gm times its load within 2 dB.
     - Rows s21_low, s11_low, k_low and gain_low at every corner, gain_low_typ at typical.
   * - R4
     - At slow cold a two-diode mirror head of 1.69 to 1.88 V leaves a PMOS leg 0.02 to 0.21 V.
     - Serious
     - Long PMOS legs in moderate inversion, switched at their gates. The second review showed that the head is
       the stage's base voltage plus the follower's Vbe (S2-4 below).
     - The power bench prints the least leg margin and the current of each supply in each mode, at every corner.
   * - R5
     - At slow cold with rppd at wcs the window's upper tap falls to 0.61 V, under the comparator's 0.64 V floor.
     - Serious
     - A drop of 0.30 V in both modes puts the lowest tap at 0.69 V.
     - The selftest bench prints each sense voltage, each tap and the least window margin, at every corner, and
       row selftest_mismatch.
   * - R6
     - With iref open every comparator sees 0 V and decides by its offset, so about one dead part in four passes.
     - Serious
     - Step 0 checks that the ladder bottom lies between 0.5 and 0.85 of vddl.
     - Project row selftest_iref_open (pass = 0) and selftest_no_clock (done = 0).
   * - R7
     - The replicas read the bias line, so a dead cascode or an open choke passes the self-test.
     - Serious
     - In part. The self-test covers the bias chain, and the supply current of each mode covers stage conduction.
       Sensing the array current across rsil would move a ratiometric window by about 30% over temperature.
     - Planted fault swapped_level_shift (the level shifter's outputs swapped at the DAC) must fail
       selftest_typ. The power bench prints the current of each supply in each mode.
   * - R8
     - Stage 1 scaled by 2.25 while the taps assume 2.5.
     - Serious
     - Both stages scale by 2.5, from DAC legs of 5 and 2 units.
     - Project rows mode_ratio_stage1 and mode_ratio_stage2, selftest at every corner, selftest_mismatch.
   * - R9
     - With test strapped high at power-up the flops start at random, so done and pass may read 1.
     - Minor
     - test stays low while vddl rises and for two clocks after. Every bench ramps the supplies with test low.
     - The selftest decks. Row logic_reset, which is not built yet.
   * - R10
     - The CPU time of the stepped-tone runs was not shown to fit.
     - Minor
     - Each bench stays under 200,000 accepted points at one corner, and the mismatch samples run at typical only.
     - The CPU time of each bench, recorded in the README.
   * - R11
     - With one sense resistor the low-mode taps sit 0.1 to 0.14 V under vddl, at the top of the comparators'
       input range.
     - Serious
     - Two rppd in series per replica (1 to 1.5), so both modes read 0.30 V.
     - The selftest bench at every corner prints each sense voltage and tap.

Second review
-------------

Two cases came from a second reading of the plan. We ran the shortest simulation that would show each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - One mode output drives both the DAC and the sense load. With mode_eff stuck, the stage currents and the sense
       load stay in one mode together, every step reads 0.30 V, and the part passes.
     - Serious
     - ld_seq drives ld_sense from a separate output, mode_sense, with its own register and buffer, carrying the
       mode that each step expects.
     - Planted fault stuck_mode (mode_eff tied to vddl after its buffer) must fail selftest_typ.
   * - S2
     - The stage drops 78 mV across its degeneration at 50 mA while the mirror drops 25 mV, so low mode runs near
       28 mA instead of 20 mA and DC power near 70 mW.
     - Serious
     - The diode that sets each base voltage runs at the stage's current density with the same ballast per emitter
       (S2-2 below).
     - Project rows mode_ratio_stage1 and mode_ratio_stage2 at every corner.

Review of the changes S1 and S2
-------------------------------

The two fixes changed the architecture, so they were reviewed the same way, from the specification and the plan
alone, with short ngspice runs on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S2-1
     - Scaling the mirror's ballast by the area ratio while the diode runs at a lower density gives it only about
       10 mV of drop. The ratio falls to 1.72 and every good part fails steps 3 and 4.
     - Serious
     - The rule is an equal drop, not an area ratio.
     - Rows mode_ratio_stage1 and mode_ratio_stage2.
   * - S2-2
     - Equal external drops still leave the HBT's own emitter resistance and high injection unequal between a
       diode at 0.05 mA and a stage at 0.78 mA per emitter. The ratio is 1.94 to 2.34 over the corners.
     - Serious
     - The diode that sets the base voltage is a unit of the stage, at the same density and with the same ballast.
     - Rows mode_ratio_stage1 and mode_ratio_stage2.
   * - S2-3
     - At a fixed iref the stage current moves with beta and temperature, from 42 mA at slow hot to 61 mA at fast
       cold in high mode. Good parts then read 1.23 and 1.59 of nominal at fast cold, and P1dB falls to about
       9.5 dBm at slow hot.
     - Serious
     - Fixed by S2-2's rule. With the reference diode a unit of the stage, the power bench reads stage 2 at 49.8 to
       50.8 mA in high mode and 20.0 to 20.4 mA in low mode over the four corners, and P1dB at slow hot is 11.2 dBm.
     - Rows selftest and op1db_high at every corner; the stage currents that the power bench prints.
   * - S2-4
     - The mirror head is the stage's base voltage plus the follower's Vbe, 1.73 to 1.83 V at slow cold, so the
       diode density is no free knob. A 20 um leg then delivers 35 to 70% of its current.
     - Serious
     - The head is budgeted as base plus follower Vbe, with a follower of 80 emitters at about 1.2 uA each. The head
       is 1.69 V at slow cold, and the DAC's legs (1000 um by 1.5 um for 100 uA) keep 101 mV of Vsd above their
       saturation voltage there.
     - The least leg margin that the power bench prints at every corner (dac_margin_high_mv).
   * - S1-5
     - No step expects a reading outside the window, so a stuck decode that feeds both mode registers, or a stuck
       low_ok or high_ok, goes unseen.
     - Minor
     - None. Each of these faults lies in the self-test's own path and leaves normal operation as it is, since
       mode_eff follows the pin through the output gate while test is low. A part with one of them is a good
       part, and the self-test reports the bias it reads truly. A bad part passes only with a second, independent
       fault in the bias chain, and the tester also reads the supply current in each mode with the mode pin. The
       cross steps do not serve. Bias high with sense low puts 2.5 times the drop, 0.75 V, across the load. The
       window input would then sit near 0.33 V at vddl 1.08 V, where the replica saturates, below the
       comparators' 0.69 V input floor, so that step's reading is not defined. The other cross step reads a
       0.12 V drop and would test low_ok alone. Separate decodes in the RTL are merged by synthesis, as the
       mode_sense flops were before they held inverted values.
     - The logic bench's case "both mode lines stuck at 0" shows the blind spot (pass 1), and its cases with
       low_ok or high_ok stuck at 0, a stuck mode_eff and a stuck mode_sense each fail.

The reviewers found sound: both stuck levels of mode_eff and of mode_sense fail step 1 or step 3 at every corner,
swapping mode_eff and mode_sense is harmless because they carry the same value in every state, an inverted
short or transmission gate in ld_sense is caught, both mode outputs change on one edge, and 16 clocks at 30 MHz
exceed the 200 ns settling. Settling holds only while each stage-2 base line carries 40 pF or less, since the
follower turns off on a change to low mode and only the base current discharges the line.

Review of the first landing
---------------------------

Four cases came from a review of the first whole circuit on its schematic. Each was run on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - With vcc up and vddl still at 0 (vcc over 0 to 100 ns, vddl over 300 to 400 ns, fast cold) both latch nodes
       of ld_level_shift float high and both outputs are low. The DAC's pass switch and leg pull-up then conduct
       together, pbias rises to about 1.75 V, and both stages carry no current until vddl arrives. The powerup
       bench on that circuit read 1.70 V of Vce on the stage-2 array and 1.82 V on the stage-2 follower.
     - Minor
     - Low mode without vddl, by design. A weak always-on sg13_hv PMOS and an NMOS gated by vddl make a node that
       sits at vcc while vddl is absent, and it turns on a pull-down on the latch's b node. The latch then settles
       with mode_hv low and mode_hv_b high, and both stages carry their low-mode bias.
     - Project bench powerup (vcc before vddl, then vddl before vcc) and its rows powerup_low_mode,
       powerup_vce and powerup_selftest at fast cold.
   * - T2
     - Low-mode S21 at slow hot is 19.6 dB against 23.2 dB in high mode, and falls 4.1 dB from -20 to 85 C at
       typical. In low mode gm x Re is near 1.2, so the gain follows gm, and stage 1's rsil degeneration adds its
       +3100 ppm/K. Extraction will eat most of the 1.6 dB left.
     - Serious
     - Each of stage 1's degeneration resistors (array, reference and replica) is half rsil and half rppd in
       series, so it rises half as fast with temperature (T-R1 below). The low-mode segment of the inter-stage
       shunt is a 420 ohm rsil, whose rise with temperature offsets the fall of gm.
     - Rows s21_low, gain_low and gain_low_typ at every corner they name. Before and after figures are in the
       design notes.
   * - T3
     - The stress figures of modestep and the compression benches start at 400 ns, after start-up, so no bench
       looks at power-up.
     - Minor
     - The powerup bench prints the peak Vce of every npn13G2 kind from time zero, over both supply orders.
     - Project row powerup_vce at fast cold. The stage-1 follower first missed it by 0.6 mV at power-up, and its
       collector now sits on a divider as stage 2's does (design notes).
   * - T4
     - Over 30 fixed-seed samples at typical the least window margin was 9 mV (mean 38 mV, standard deviation
       12 mV). The low-mode drop has a standard deviation near 20 mV in stage 1 and 18 mV in stage 2 against a
       window of 60 mV either side of 300 mV, so good parts fail near one in a thousand.
     - Serious
     - The kit draws an npn13G2's emitter area with 10% spread per instance whatever its Nx, so only separate
       instances average. The reference is now four (stage 1) or five (stage 2) Nx=1 devices, and the replica five,
       each with its own ballast of ten array units, at the array's density. Stage 1's iref1 rises to 400 uA in
       high mode to feed them.
     - Row selftest_mismatch (ten samples), and the 30-sample run recorded in the design notes.

Review of the changes T1, T2 and T4
-----------------------------------

The fixes of T1, T2 and T4 change the plan's blocks, so they were reviewed the same way, from the specification
and the plan alone, with short ngspice runs on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T-R1
     - T2 as first proposed moved all of stage 1's degeneration to rppd, which leaves stage 1 without the rsil
       emitter degeneration that the specification names.
     - Serious
     - Each degeneration resistor of stage 1 is an rsil and an rppd in series, half and half, the same split in the
       array, the reference and the replica. Low-mode S21 at slow hot is 21.0 dB on the schematic (19.6 dB before
       T2), where all-rppd gave 20.7 dB.
     - Rows s21_low and gain_low at every corner; the design notes give the figures.
   * - T-R2
     - The plan's R4 budget allows 25 mV of ballast drop in the mirror diodes, and a reference unit with ten units
       of ballast drops about 80 mV at 0.1 mA, so the head rises and the DAC legs lose headroom at slow cold.
     - Minor
     - No change. Since S2-2 the reference is a unit of the stage with the array's drop, before T4 as after, so the
       head did not move (1.676 V at slow cold, 1.688 V before). The legs keep 100.8 mV above their saturation
       voltage in high mode at slow cold, and 98 to 104 mV over ten mismatch samples.
     - The least leg margin that the power bench prints at every corner, and rows mode_ratio_stage1 and
       mode_ratio_stage2 with their mismatch rows.
   * - T-R3
     - The plan says the stage arrays run near 0.8 mA per emitter. If stage 2 did, its Nx=1 reference and replica
       at 0.1 mA per emitter would sit 47 to 55 mV of Vbe away from the array.
     - Minor
     - The plan's figure is not the design's. Stage 2 is 50 units of Nx=10 at 1 mA each, so 0.1 mA per emitter,
       the density of its reference and replica, and stage 1 runs at the same density.
     - Rows mode_ratio_stage2 and mode_ratio_stage2_mismatch.

The reviewers found sound: the mismatch of the new reference and replica (replica current spread of 1.9 to 3.3%
over 200 samples at -20 and 85 C), their densities, the base drops and the feedforward zero of stage 1's mirror,
the compensation capacitor's scaling, the power added by the larger iref1 (0.6 mW in high mode), and the T1
detector at every corner, with and without vddl (it lets go between 0.45 and 0.7 V of vddl, before a level-shifter
input can flip the latch, and draws about 1 uA). They did not rerun stability after T2 or the mode-step settling
after T4, which the sp and modestep rows cover.

Review of the compression benches and the model
-----------------------------------------------

Nine cases came from runs of the compression decks with other integration settings and from a reading of the model
bench, the ACLR code and the datasheet. None changes the architecture. Each fix is covered as named below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - Gear integration at 12.8 ps, 40 points a cycle, damps the RF path. At slow hot the p1db decks read low-mode
       gain 19.73 dB where Gear at 6.4 ps and trapezoidal integration at 12.8 ps both read 20.05 dB, and low-mode
       output P1dB 6.97 dBm where both read 6.20 dBm.
     - Serious
     - Every RF transient bench integrates trapezoidally, p1db_low at 6.4 ps and the others at 12.8 ps. Each
       bench's step is one parameter, so a halved-step run needs no edit. The model bench's low-mode small-signal
       gain at slow hot still moves 0.063 dB when the step is halved, and stands in signoff/pending.
     - ``make convergence``, which runs each deck bench at its step and at half its step at slow hot and fast
       cold, and the model bench's runs at both steps. The figures are in the design notes.
   * - M2
     - The model's agreement rows compared it with the 185 ns ramp that it was fitted to. That ramp read low-mode
       P1dB 0.31 to 0.38 dB above the stepped p1db_low bench, so the rows could not see the ramp's own lag.
     - Serious
     - The model bench steps the tone and reads each level at the end of its hold, fits the model to those
       settled readings and compares it with them. A second run holds the two levels around P1dB twice as long.
       The pending row model_ramp_low is closed.
     - Project rows model_hold_high and model_hold_low (the change of P1dB when the hold is doubled, at most
       0.05 dB, every corner). The p1db benches' own hold was tested the same way outside CI (design notes).
   * - M3
     - Rapp's curve with a smoothness of 0.57 never reaches its small-signal gain. At -32 dBm in the low-mode model
       sat 0.15 dB under its own gain, and measured against that gain its output P1dB was 1 dB lower than the
       agreement row read.
     - Serious
     - The AM-AM curve is a soft compression of the drive with a square-law onset, followed by Rapp's limiter with
       a smoothness of 1 or more, so the model is flat at small signal. Each P1dB is taken against the curve's
       own small-signal gain, and the project's P1dB code refuses a reference whose gain moves by more than
       0.01 dB a dB.
     - Tests of the P1dB code with a compressing and a flat reference, tests of the fit's flatness, and the
       model bench's gain_error figures.
   * - M4
     - VSAT_LOW of 4.13 V against VSAT_HIGH of 2.44 V made the low-mode model deliver more than the high mode above
       0 dBm in, and A_PHI_LOW lay beyond the largest input fitted.
     - Moderate
     - Each mode is driven to 3 dB of compression or more and fitted up to it, so saturation is fitted. ld_rf
       warns once of an input beyond the fitted range (A_MAX). The fit raises where it has not converged.
     - Project rows model_fit_high and model_fit_low (AM-AM, 0.1 dB rms) and model_fit_phase_high and
       model_fit_phase_low (AM-PM, 1 degree rms) at every corner, and tests of the solver.
   * - M5
     - E1 and G2 were both taken at stage 1's output in one run, so the cascade formula equalled the output power
       over both stages' DC power whatever the probes read, and the efficiency rows could not fail.
     - Serious
     - The efficiency bench simulates stage 1 alone and stage 2 alone at the whole driver's operating point at
       P1dB, with terminations derived from its own small-signal runs, and compares the formula with the whole
       driver.
     - Project rows efficiency_high and efficiency_low at tt.
   * - M6
     - ACLR was read in rectangular 3.84 MHz channels, where the UTRA FDD specifications measure through a
       root-raised-cosine filter of roll-off 0.22.
     - Moderate
     - Every channel is weighted by that filter, and the figure is the worst of five fixed seeds. A real-valued
       record is refused.
     - Known-answer tests of tones in the filter's roll-off, and an end-to-end test of the model's ACLR run at
       8 dBm of mean output.
   * - M7
     - No planted fault could fail the agreement rows.
     - Moderate
     - Planted fault rapp_exponent writes Rapp's exponent 1/p where the form has 1/(2p).
     - The fault fails model_p1db_high_typ, the agreement at tt.
   * - M8
     - p1db_low at tt did not reach its operating point under KLU.
     - Moderate
     - The plain RF decks solve the operating point with ngspice's default solver first, and scripts/op_nodesets
       hands it to the transient under KLU as nodesets, from the decks' shared includes.
     - p1db_high and p1db_low run once at tt and slow cold outside CI (design notes), and at slow hot and fast
       cold in every CI run.
   * - M9
     - The README said that no RF figure came from the model, and named two planted circuit faults where there
       were three. The datasheet compared DC power at P1dB with DC power without RF, left PHASE out of its
       parameter table, and did not say which netlist its gain rows used.
     - Minor
     - The documents say so and give the model bench's settled DC power at P1dB.
     - README and datasheet.

Review of the conditions of use
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - Inductance in common between gnd and the ground of the ports and supplies lowers K quickly, and no
       document said so.
     - Moderate
     - The datasheet states the ground connection that every figure assumes.
     - Datasheet. No bench can show it.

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
     - Open. Separate decodes for the two mode registers, and two cross steps (bias high with sense low must read
       too large, bias low with sense high too small).
     - Planned with the logic's own bench, listed in signoff/pending.

The reviewers found sound: both stuck levels of mode_eff and of mode_sense fail step 1 or step 3 at every corner,
swapping mode_eff and mode_sense is harmless because they carry the same value in every state, an inverted
short or transmission gate in ld_sense is caught, both mode outputs change on one edge, and 16 clocks at 30 MHz
exceed the 200 ns settling. Settling holds only while each stage-2 base line carries 40 pF or less, since the
follower turns off on a change to low mode and only the base current discharges the line.

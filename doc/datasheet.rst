Ledge-drive datasheet
=====================

Ledge-drive is a two-stage class-A transmit driver for 1.95 GHz on IHP SG13G2. It takes a tone from a 50 ohm
source and drives an external power amplifier, a 50 ohm load, through a lumped output match. Both stages are
npn13G2 common-emitter arrays under an sg13_hv common-gate cascode whose gate sits on vcc, so no HBT sees more than
its breakdown. A static mode pin scales the bias of both stages by 2.5 through a switched current DAC, and a
mode-switched shunt at the inter-stage node holds the gain between modes. In test mode a sequencer steps through
both modes, reads each stage's bias on a window comparator and reports pass and done, so a production tester needs
no RF source. An HBT envelope detector on the output can be read at the analog test pin.

Block diagram
-------------

::

    rfin -> ld_match_in -> ld_stage1 -> ld_match_inter -> ld_stage2 -> ld_match_out -> rfout
                            iref1 ^      mode_hv ^          iref2 ^                    |
                             rep1 |                          rep2 |                    +-> ld_detector -> vdet
    iref -> ld_dac --------------+--------------------------------+--> ith, idet
              ^ mode_hv, mode_hv_b
        ld_level_shift <- mode_eff <- ld_seq <- mode, test, clk
                                       |  ^ low_ok, high_ok
                          mode_sense   |  |
    rep1, rep2 -> ld_sense -> sense1, sense2
    sense1, sense2, vdet -> ld_atest_mux -> atest -> ld_window (ladder sunk by ith)

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - Pin
     - Kind
     - Use
   * - rfin
     - RF in
     - 50 ohm source, DC-blocked inside
   * - rfout
     - RF out
     - 50 ohm load through the output match
   * - vcc
     - supply
     - RF supply for the stages, mirrors, DAC and level shifter
   * - vddl
     - supply
     - logic supply for the sequencer, window, detector, sense loads and test mux
   * - gnd
     - ground
     - one ground for both supplies
   * - iref
     - analog in
     - 50 uA sourced into an sg13_hv NMOS diode
   * - mode
     - logic in, static
     - 1 selects high mode, 0 low mode
   * - test
     - logic in, static
     - 1 starts the self-test, 0 holds the sequencer in reset
   * - clk
     - logic in
     - reference clock, needed in test mode only
   * - pass, done
     - logic out
     - self-test result on vddl, pass valid while done is 1
   * - atest
     - analog out
     - the selected sense voltage or the detector output, open outside test mode

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - vcc
     - 1.9
     - 2.0
     - 2.1
     - V
   * - vddl
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Junction temperature
     - -20
     - 27
     - 85
     - C
   * - iref, sourced into the pin
     -
     - 50
     -
     - uA
   * - clk, test mode only
     - 10
     -
     - 30
     - MHz
   * - Band
     - 1.9
     - 1.95
     - 2.0
     - GHz

vcc and vddl may rise in either order. With vcc up and vddl absent the part rests in low mode, with both stages at
their low-mode bias. test must stay low while vddl rises and for two clocks after. Outside test mode the mode pin
reaches the stages through gates, so no clock is needed.

Every figure holds with gnd tied directly to the ground to which the RF source, the load and both supplies return.
Inductance in common with that ground lowers K quickly, and no tolerated value is given. ngspice reads a node named
gnd as node 0 inside every subcircuit, so an impedance placed at the gnd pin has no effect in simulation.

The design is signed off at the four corners below, which are those of the specification's lock, and at ten
fixed-seed mismatch samples at tt for the self-test and the mode ratio. Passives and HBTs take the kit's typical,
worst-case (wcs) or best-case (bcs) models.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Passives and HBTs
     - vcc
     - vddl
     - Temperature
   * - tt
     - tt
     - typical
     - 2.0 V
     - 1.2 V
     - 27 C
   * - slow_hot
     - ss
     - wcs
     - 1.9 V
     - 1.08 V
     - 85 C
   * - slow_cold
     - ss
     - wcs
     - 1.9 V
     - 1.08 V
     - -20 C
   * - fast_cold
     - ff
     - bcs
     - 2.1 V
     - 1.32 V
     - -20 C

Results
-------

Every figure below comes from ngspice on the kit's models, with both stages simulated as drawn and extracted and
every other block from its schematic. We call this "schematic with extracted stages". No figure in this section
comes from the model, whose own figures are under Model below. Each figure names its bench and one of the runs
below.

* **make test** is the last whole ``make test`` on a clean clone, over the four corners and the mismatch samples,
  as reported in the README's results table. Where a row holds at several corners, that table gives the worst
  figure with its corner, and so do we.
* **sim tt** is one run of ``signoff sim signoff/ledge_drive.toml BENCH --corner tt -j 1`` of the bench named,
  whose folder is build/signoff/ledge_drive.sim.BENCH/spec/BENCH/tt. We use it where the README gives no figure
  for a corner, and give no other corner for such a figure.
* The model and efficiency benches' figures come from the same whole ``make test``, at each corner that their rows
  name.

signoff's own tables mark these runs "on the schematic", because every block other than the two stages stays a
schematic.

Small signal
~~~~~~~~~~~~

The sp_high and sp_low benches run an S-parameter analysis of the analog core from 0.1 to 10 GHz, with the mode
level held at the logic buffers' inputs. S21 is read at 1.95 GHz, S11 as its worst from 1.9 to 2.0 GHz, and K and
\|Δ\| over the whole sweep. All are schematic with extracted stages.

.. list-table::
   :header-rows: 1
   :widths: 26 18 12 12 16 16

   * - Figure
     - Corner
     - High mode
     - Low mode
     - Limit
     - Run
   * - S21 at 1.95 GHz
     - tt
     - 26.1 dB
     - 24.2 dB
     - at least 18 dB
     - sp_high, sp_low, make test
   * - S21 at 1.95 GHz
     - slow_hot, worst
     - 23.7 dB
     - 20.1 dB
     - at least 18 dB
     - sp_high, sp_low, make test
   * - Worst S11, 1.9 to 2.0 GHz
     - tt
     - -15.6 dB
     - -15.9 dB
     - at most -10 dB
     - sp_high, sp_low, sim tt
   * - Worst S11, 1.9 to 2.0 GHz
     - fast_cold, worst
     - -11.4 dB
     - -11.5 dB
     - at most -10 dB
     - sp_high, sp_low, make test
   * - S22 at 1.95 GHz
     - tt
     - -2.4 dB
     - -2.7 dB
     - none
     - sp_high, sp_low, sim tt
   * - Worst S22, 1.9 to 2.0 GHz
     - tt
     - -2.1 dB
     - -1.9 dB
     - none
     - sp_high, sp_low, sim tt
   * - Least Rollett K, 0.1 to 10 GHz
     - tt
     - 150
     - 105
     - above 1
     - sp_high, sp_low, sim tt
   * - Least Rollett K, 0.1 to 10 GHz
     - fast_cold, worst
     - 145
     - 71
     - above 1
     - sp_high, sp_low, make test
   * - Greatest \|Δ\|, 0.1 to 10 GHz
     - tt
     - 0.886
     - 0.891
     - below 1
     - sp_high, sp_low, sim tt
   * - Greatest \|Δ\|, 0.1 to 10 GHz
     - worst
     - 0.887 (fast_cold)
     - 0.897 (slow_hot)
     - below 1
     - sp_high, sp_low, make test

Every gain figure in this datasheet (S21, and the modestep, compression and model benches) simulates the stages from
Magic's extraction with each cascode's fingers merged back into the schematic's ten instances
(python/merge_fingers.py), which keeps every extracted capacitor. The netlist extracted finger by finger reads about
0.8 dB less gain, 25.26 dB against 26.02 dB in a p1db_high run at tt (design notes, Extraction). Both runs used Gear
integration at 12.8 ps, before the benches were converged, so the figures are low but their gap compares two
netlists under one setting. The gap arises because the kit's PSP model adds gate capacitance at each finger's edges
and the kit puts a fixed 35 ohm of gate resistance in every instance. The merged netlist models the cascodes as
drawn, as multi-finger devices. Finger by finger, the low-mode S21 at slow hot was 19.70 dB (an AC run, which no
integration affects), still over the 18 dB row.

S22 is poor, about -2 dB across the band. The output match transforms the 50 ohm load to the drain load that gives
the stage its P1dB, and is not a conjugate match of the stage's output. The specification sets no S22 limit. A
power amplifier that needs a 50 ohm source at its input will see a reflective driver, and its input match should
be designed with that in mind.

.. figure:: sparams.png

   \|S21\|, \|S11\| and \|S22\| of both modes from the sp_high and sp_low runs of sim tt, schematic with extracted
   stages. The shaded strip is the band. Generated by python/plots/sparams.py (``make plots``).

Compression and device stress
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The p1db benches step a 1.95 GHz tone and read the fundamental by DFT. The specification holds P1dB at slow hot
and 1.9 V, and device stress at P1dB drive at fast cold and 2.1 V, so each bench runs at these two corners. The
README gives P1dB at slow_hot and the stress at fast_cold only, so we leave out the other two figures.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 12 16 16

   * - Figure
     - Corner
     - High mode
     - Low mode
     - Limit
     - Run
   * - Output P1dB
     - slow_hot
     - 11.2 dBm
     - 6.1 dBm
     - at least 10 dBm high, 2 dBm low
     - p1db_high, p1db_low, make test
   * - Peak Vce of every npn13G2 at P1dB drive
     - fast_cold
     - 1.30 V
     - 1.30 V
     - at most 1.5 V
     - p1db_high, p1db_low, make test
   * - Peak cascode Vds at P1dB drive
     - fast_cold
     - 1.57 V
     - 1.16 V
     - at most 3.6 V
     - p1db_high, p1db_low, make test

Mode change
~~~~~~~~~~~

The modestep bench runs the whole IP, with the sequencer co-simulated from its RTL, on a -25 dBm tone and moves the
mode pin from low to high and back. Settling is the time until the output stays within 0.5 dB of its final value.
All figures are schematic with extracted stages.

.. list-table::
   :header-rows: 1
   :widths: 30 18 12 12 14 14

   * - Figure
     - Corner
     - High mode
     - Low mode
     - Limit
     - Run
   * - Gain at -25 dBm
     - tt
     - 26.1 dB
     - 24.0 dB
     - at least 18 dB
     - modestep, make test
   * - Gain at -25 dBm
     - slow_hot, worst
     - 23.7 dB
     - 20.0 dB
     - at least 18 dB
     - modestep, make test
   * - Settling after a change to this mode
     - worst
     - 40.8 ns (slow_hot)
     - 35.3 ns (tt)
     - at most 200 ns
     - modestep, make test

DC power and supply current
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The power bench ramps both supplies without RF, with rfin and rfout terminated in 50 ohm, then holds high mode and
low mode in turn. It runs the analog core with the mode level at the logic buffers' inputs, so the sequencer's own
standard cells are not in its vddl current. The stage currents are those of each stage's choke.

.. list-table::
   :header-rows: 1
   :widths: 30 18 12 12 14 14

   * - Figure
     - Corner
     - High mode
     - Low mode
     - Limit
     - Run
   * - DC power, both supplies
     - tt
     - 123.9 mW
     - 50.5 mW
     - at most 150 mW high, 60 mW low
     - power, make test
   * - vcc current
     - tt
     - 61.2 mA
     - 24.9 mA
     - none
     - power, sim tt
   * - vddl current
     - tt
     - 1.16 mA
     - 0.56 mA
     - none
     - power, sim tt
   * - Stage 1 current
     - tt
     - 9.13 mA
     - 3.66 mA
     - none
     - power, sim tt
   * - Stage 2 current
     - tt
     - 50.5 mA
     - 20.3 mA
     - none
     - power, sim tt
   * - Stage 2 current
     - all four
     - 50.0 to 50.9 mA
     - 20.1 to 20.4 mA
     - none
     - power, make test
   * - Mode ratio, stage 1 and stage 2
     - fast_cold, worst
     - 2.488, 2.482
     -
     - 2.4 to 2.6
     - power, make test
   * - Start-up, both stage currents within 2%
     - slow_cold, worst
     - 311 ns
     -
     - at most 1000 ns
     - power, make test
   * - Stage 2 current with vcc up and vddl absent
     - fast_cold
     -
     - 20.2 mA
     - 15 to 25 mA
     - powerup, make test

The remaining 1.6 mA of vcc current in high mode (1.0 mA in low mode) feeds the mirrors, the DAC and the level
shifter.

Self-test
~~~~~~~~~

Each step of the self-test reads one stage's replica drop in one mode, which must lie between 0.24 and 0.36 V
under vddl, and step 0 checks that the window's ladder carries its current.

.. list-table::
   :header-rows: 1
   :widths: 40 24 12 12 12

   * - Case
     - Corner
     - Result
     - Required
     - Bench
   * - Good part
     - every corner
     - pass = 1
     - pass = 1
     - selftest
   * - Good part, ten mismatch samples
     - tt
     - pass = 1
     - pass = 1
     - selftest
   * - iref open
     - every corner
     - pass = 0
     - pass = 0
     - selftest_iref_open
   * - clk stopped
     - every corner
     - done = 0
     - done = 0
     - selftest_no_clock
   * - Good part after each supply order
     - fast_cold
     - pass = 1
     - pass = 1
     - powerup
   * - Least window margin of the four sense steps
     - tt
     - 57 mV
     - above 0 for pass
     - selftest

All are from make test, schematic with extracted stages, with the sequencer co-simulated from its RTL.

Detector
~~~~~~~~

The detector bench holds the sequencer's done state in high mode, so the test mux puts vdet on atest, loaded by a
tester's 10 pF. It steps the tone at rfin by 1 dB every 25 ns, from -28 to -13 dBm, and reads atest at the end of
each step. The error is the output power read back from vdet through the nominal transfer, which is this bench's
own transfer at tt (benches/detector_curve.txt, made by ``make detector-curve``), less the true output power,
untrimmed. At tt it is therefore near zero by construction. The detector is not characterised in low mode.

.. list-table::
   :header-rows: 1
   :widths: 40 20 14 14 12

   * - Figure
     - Corner
     - Value
     - Limit
     - Run
   * - Error from 0 to 10 dBm output
     - slow_hot, worst
     - 0.29 dB
     - at most 2.5 dB, stretch
     - detector, make test
   * - Error from 0 to 10 dBm output
     - tt
     - 0.0001 dB
     - at most 2.5 dB, stretch
     - detector, sim tt

.. list-table:: Detector transfer, high mode, tt, detector bench of sim tt, schematic with extracted stages
   :header-rows: 1

   * - Output power
     - vdet at atest
   * - 0.1 dBm
     - 141.2 mV
   * - 2.1 dBm
     - 179.2 mV
   * - 4.0 dBm
     - 228.9 mV
   * - 5.9 dBm
     - 293.2 mV
   * - 7.8 dBm
     - 375.3 mV
   * - 9.7 dBm
     - 477.6 mV

.. figure:: detector.png

   vdet at atest against the output power at rfout, high mode, from the detector run of sim tt, schematic with
   extracted stages. Generated by python/plots/detector.py (``make plots``).

Efficiency
~~~~~~~~~~

The efficiency bench (python/ld_efficiency.py) checks the cascade formula

    1/Etot = 1/E2 + 1/(G2 E1)

against the whole core. It finds each mode's P1dB with a stepped tone (1 dB steps of 59 cycles, the last 20 read
by DFT) and holds the core at that input. It then simulates each stage alone at the same operating point, between
fixed terminations taken from small-signal runs of the core.

* Stage 1 is driven from the 50 ohm source at the core's P1dB input through ld_match_in. It drives ld_match_inter
  ended in stage 2's small-signal input impedance, a resistor and a capacitor in parallel.
* Stage 2 is driven through ld_match_inter from a source with stage 1's small-signal output impedance, a resistor
  and a capacitor in series, and drives ld_match_out and 50 ohm. Its drive is set so that it takes stage 1's
  output power in the core from its source.
* ld_match_inter stays whole in both runs, so its coil feeds stage 1 from vcc and ld_match_out's choke feeds
  stage 2, as in the core.

E1 is stage 1's output power over its DC power, E2 the output power over stage 2's DC power, and G2 the output
power over the power delivered into ld_match_inter. DC power is the supply voltage times the mean of each stage's
own supply current over a settled window. The project rows efficiency_high and efficiency_low hold the formula's
Etot within 5% of the core's output power over both stages' DC power. The terminations are small-signal, so the
rows see how far the stages' large-signal impedances move at P1dB. The inter-stage match dissipates most of what
stage 1 delivers (its resistive loading keeps K above 1 and holds the gain between modes), so E1 is low and
stage 1 costs little of the total.

All figures are at tt, schematic with extracted stages, from the efficiency bench. The differences are those of
make test; the other figures come from one run of ``signoff sim signoff/ledge_drive.toml efficiency --corner tt``,
which printed the same differences.

.. list-table::
   :header-rows: 1

   * - Figure at P1dB
     - High mode
     - Low mode
   * - Input and output P1dB
     - -12.97, 12.17 dBm
     - -16.92, 6.27 dBm
   * - Stage 2's input impedance
     - 0.64 - j21.3 ohm
     - 2.41 - j19.6 ohm
   * - Stage 1's output impedance
     - 16.3 - j308 ohm
     - 13.5 - j318 ohm
   * - Stage 1's output, in the core and alone
     - -4.56, -4.45 dBm
     - -9.54, -9.57 dBm
   * - Stage 1's DC power, in the core and alone
     - 18.60, 18.59 mW
     - 7.62, 7.62 mW
   * - Stage 2's DC power, in the core and alone
     - 107.48, 107.46 mW
     - 48.23, 48.22 mW
   * - E1, G2, E2
     - 1.93%, 16.72 dB, 15.30%
     - 1.45%, 15.82 dB, 8.79%
   * - Etot from the formula, and the core's
     - 13.09%, 13.03%
     - 7.59%, 7.56%
   * - Difference (rows efficiency_high and efficiency_low, at most 5%)
     - 0.45%
     - 0.31%

The whole part draws more DC power at P1dB than without RF (123.9 and 50.5 mW at tt), because the stages' current
rises with drive. The model bench reads the whole part's DC power, both supplies, over the settled last cycles of
the level at P1dB. The stage currents alone are in the table above.

.. list-table::
   :header-rows: 1

   * - Corner
     - DC power at P1dB, high mode
     - DC power at P1dB, low mode
   * - tt
     - 130.2 mW
     - 58.0 mW
   * - slow_hot
     - 123.2 mW
     - 55.7 mW
   * - slow_cold
     - 121.6 mW
     - 53.2 mW
   * - fast_cold
     - 135.7 mW
     - 60.0 mW

Model
-----

model/ is a real-number SystemVerilog model of the whole driver: the sequencer's RTL, the bias and self-test path
(model/ld_bias.sv, which the sequencer's own bench also uses) and the RF path (model/ld_rf.sv), joined in
model/ledge_drive_model.sv. The RF path works on the complex envelope at 1.95 GHz. Its input is the incident wave
at rfin and its output the voltage across the 50 ohm load, both as peak volts. In each mode

    u = G a (1 + (a/a_soft)^2)^(-q)

    \|out\| = u / (1 + (u/Vsat)^(2p))^(1/(2p))

    phase = phase0 + phi_sat (a/a_phi)^2 / (1 + (a/a_phi)^2)

with a the input amplitude. The first term is a soft compression of the drive, which sets the low mode's gradual
fall of gain, and the second Rapp's limiter. With p of 1 or more and q under 1/2 both start as a^2, so the gain is
flat at small signal, and the output rises to Vsat and no further. Between the modes every parameter follows stage
2's bias current from ld_bias, so the output settles after a mode change as the mirrors do.

The model bench steps the tone on the transistors and reads each level once it has settled, and the fit takes the
readings up to the first that is compressed by 3 dB or more. That input is A_MAX, and ld_rf warns once when it is
driven beyond it, since the curves are extrapolated there. model/ld_model_params.sv holds the typical corner's
fit and is generated by ``make model-params``. The bench writes each corner's own file into its run folder. The
model stays at 1.95 GHz.

The figures below come from the model bench in the whole ``make test`` that the README reports. The transistor
figures are schematic with extracted stages, under a stepped tone read at the end of each level's hold. The model
figures come from the fitted model in Icarus. Each P1dB is taken against the curve's own small-signal gain, two
levels 1 dB apart, 20 dB or more under compression.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output P1dB high, transistors
     - Model
     - Output P1dB low, transistors
     - Model
     - AM-AM fit rms, high and low
     - AM-PM fit rms, high and low
   * - tt
     - 12.17 dBm
     - 11.96 dBm
     - 6.28 dBm
     - 6.31 dBm
     - 0.032, 0.016 dB
     - 0.22, 0.54 deg
   * - slow_hot
     - 11.18 dBm
     - 11.22 dBm
     - 6.12 dBm
     - 6.20 dBm
     - 0.002, 0.016 dB
     - 0.16, 0.42 deg
   * - slow_cold
     - 11.88 dBm
     - 11.86 dBm
     - 5.48 dBm
     - 5.47 dBm
     - 0.011, 0.031 dB
     - 0.25, 0.63 deg
   * - fast_cold
     - 12.51 dBm
     - 12.44 dBm
     - 6.34 dBm
     - 6.31 dBm
     - 0.027, 0.014 dB
     - 0.25, 0.57 deg

The model's P1dB lies within 0.21 dB of the transistors' in high mode (tt) and 0.08 dB in low mode (slow_hot),
against the specification's 0.5 dB. Holding the two levels around P1dB twice as long moves the transistors' P1dB
by 0.024 dB at most (low mode, fast_cold), against the project's 0.05 dB.

.. list-table:: Fitted parameters at tt (model/ld_model_params.sv)
   :header-rows: 1

   * - Parameter
     - High mode
     - Low mode
   * - G, small-signal gain
     - 26.18 dB
     - 24.22 dB
   * - Vsat
     - 2.77 V
     - 1.53 V
   * - p, the limiter's smoothness
     - 1.31
     - 8.34
   * - a_soft
     - 121 mV
     - 38 mV
   * - q
     - 0.226
     - 0.133
   * - phase0, small-signal phase
     - -12.9 deg
     - -42.0 deg
   * - phi_sat
     - -13.0 deg
     - 23.8 deg
   * - a_phi
     - 109 mV
     - 113 mV
   * - A_MAX, largest input fitted
     - 158 mV (-6.0 dBm)
     - 126 mV (-8.0 dBm)

.. figure:: compression.png

   Gain and AM-PM against available input power in both modes at tt and slow_hot, transistors (schematic with
   extracted stages, stepped tone) and the fitted model (Icarus), from the model bench of the make test above. Past
   A_MAX (-6 dBm in high mode and -8 dBm in low mode at tt) the model is extrapolated. Generated by
   python/plots/compression.py (``make plots``).

ACLR
~~~~

The bench drives the fitted model in high mode with five records of QPSK at 3.84 Mchip/s. Each record is 4096
chips from its own fixed seed, root-raised-cosine filtered with a roll-off of 0.22 and sampled 16 times a chip. We
raise each record's input until its mean output is 8 dBm within 0.01 dB. Each record's spectrum comes from
Welch's method with a Blackman-Harris window, and the main channel and the adjacent channels 5 MHz below and above
are read through the UTRA FDD measurement filter, a root-raised-cosine filter of roll-off 0.22 at 3.84 Mchip/s
(python/ldmeas/aclr.py). The figure is the worst of the ten adjacent readings. Undistorted, the records read
-70.4 dBc at worst, so the floor lies about 30 dB under the model's figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - ACLR, worst of five records
     - Mean input power
   * - tt
     - -41.2 dBc
     - -17.7 dBm
   * - slow_hot
     - -39.8 dBc
     - -15.2 dBm
   * - slow_cold
     - -41.0 dBc
     - -17.4 dBm
   * - fast_cold
     - -42.0 dBc
     - -19.7 dBm

The stretch row asks for -38 dBc, which every corner meets on the model.

Production self-test
--------------------

The self-test checks the bias chain of both stages in both modes without an RF source. The replicas read the bias
line that each mirror delivers, so a fault after it, such as a dead cascode or an open choke, passes the self-test
(design review R7). The tester therefore also reads the vcc current in each mode.

Set-up
~~~~~~

* Terminate rfin and rfout in 50 ohm. No RF is applied.
* Source 50 uA into iref.
* Load atest with no more than 10 pF, as the benches do, and read pass and done as logic levels on vddl.
* Hold test low, and set mode to either level.

Sequence
~~~~~~~~

#. With test low, raise vcc to 1.9 to 2.1 V and vddl to 1.08 to 1.32 V in either order, and apply iref.
#. Wait at least 1 us after the last supply is up. Start-up takes 311 ns at worst (slow_cold).
#. With clk stopped, read the vcc current with mode at 1, then with mode at 0, waiting at least 1 us after each
   change. The power bench that gives the expected currents has no clock.
#. Start clk at 10 to 30 MHz and run it for at least two cycles with test low.
#. Raise test and keep it high. done rises on the 83rd rising clock edge after test rises, which is 2.77 us at
   30 MHz and 8.3 us at 10 MHz. Wait at least 90 clocks.
#. Read done and pass.
#. Lower test. The sequencer resets at once, the stages follow the mode pin and atest is left open.

While test is high and done is 1, atest carries vdet and the stages follow the mode pin, so the detector can be
read with an RF source if one is present.

Result
~~~~~~

.. list-table::
   :header-rows: 1

   * - done
     - pass
     - Meaning
   * - 1
     - 1
     - Every step was in the window. Both mirrors deliver their bias in both modes, and iref and the window's
       reference are present.
   * - 1
     - 0
     - At least one step was out of the window. The part fails.
   * - 0
     - any
     - The sequence did not end, for example with no clock. The part fails.

Supply current
~~~~~~~~~~~~~~

The tester must read the vcc current in each mode, with test low and no RF, because it is the only test of stage
conduction. The power bench at tt (sim tt, schematic with extracted stages) prints these figures.

.. list-table::
   :header-rows: 1

   * - Mode pin
     - vcc current
     - Stage 1 share
     - Stage 2 share
     - vddl current
   * - 1 (high mode)
     - 61.2 mA
     - 9.13 mA
     - 50.5 mA
     - 1.16 mA
   * - 0 (low mode)
     - 24.9 mA
     - 3.66 mA
     - 20.3 mA
     - 0.56 mA

A dead stage 1, through a dead cascode or an open inter-stage coil, removes about its share of the vcc current,
9.1 mA in high mode and 3.7 mA in low mode. A dead stage 2 removes about 50.5 mA and 20.3 mA. The tester's limits
on the vcc current must be narrow enough to see the smaller of these in each mode. The vddl current above leaves
out the sequencer's own cells.

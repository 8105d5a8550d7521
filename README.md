# Ledge-drive

Ledge-drive is a two-stage class-A transmit driver for 1.95 GHz on IHP SG13G2. It takes a tone from a 50 ohm
source and drives an external power amplifier, a 50 ohm load, with an output 1 dB compression point of at least
10 dBm. A static mode pin scales the bias of both stages by 2.5, which lowers the output P1dB by 4 to 6 dB and saves most
of the current at back-off. In test mode a sequencer steps through both modes, reads each stage's bias on a window
comparator and reports pass or fail, so a production tester needs no RF source. An HBT envelope detector on the
output can be read at the analog test pin.

Both stages are npn13G2 common-emitter arrays under an sg13_hv common-gate cascode whose gate sits on vcc, so no
HBT sees more than its breakdown. Bias comes from ballasted diode-and-follower HBT mirrors fed by a switched
sg13_hv current DAC, and a mode-switched shunt at the inter-stage node holds the gain between modes. The two
stages, with their cascodes, mirrors and sense replicas, are drawn in Magic and simulated as extracted; the other
blocks are simulated from their schematics.

## Block diagram

```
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
```

Each logic output of ld_seq drives an sg13g2_buf_2 at transistor level before it reaches an analog block.

## Pins

| Pin | Kind | Use |
|---|---|---|
| rfin | RF in | 50 ohm source, DC-blocked inside |
| rfout | RF out | 50 ohm load through the output match |
| vcc | supply | RF supply, 1.9 to 2.1 V. With vcc up and vddl absent the part rests in low mode (both stages at their low-mode bias) |
| vddl | supply | logic supply, 1.08 to 1.32 V, rising before or after vcc |
| gnd | ground | one ground, tied as the datasheet's operating conditions say |
| iref | analog in | 50 uA sourced into an sg13_hv NMOS diode |
| mode | logic in, static | 1 selects high mode |
| test | logic in, static | 1 starts the self-test, 0 holds the sequencer in reset; low while vddl rises and for two clocks after |
| clk | logic in | 10 to 30 MHz reference clock, needed in test mode only |
| pass, done | logic out | self-test result, valid while done is 1 |
| atest | analog out | the selected sense voltage or the detector output; open outside test mode |

## Results

Both stages are simulated as drawn and extracted (capacitance only, from Magic, with the MOS fingers merged back
into the schematic's devices), and every other block from its schematic, in ngspice on the kit's models. The RF
figures come from the transistors, except the model rows (model_op1db_high and aclr), which come from the
real-number model fitted at the corner. The RF transients integrate trapezoidally. The sequencer's rows come from
its own bench in Icarus, against the real-number model of the bias path, and from its OpenROAD flow. Each was
printed by the bench named beside it in one whole `make test` on a clean clone, over the corners of the lock (tt,
slow_hot, slow_cold, fast_cold) and ten mismatch samples at tt. Where a row holds at several corners, the worst
figure is given with its corner. `make test` leaves the full tables in build/signoff/NAME/spec/table.md, where the
whole driver's rows read "on the schematic" because the blocks other than the stages stay schematics.

| Row | Figure | Corner | Limit | Bench |
|---|---|---|---|---|
| gain_high_typ, gain_low_typ | 26.1 dB, 24.0 dB | tt | at least 18 dB | modestep |
| gain_high, gain_low | 23.7 dB, 20.0 dB | slow_hot | at least 18 dB | modestep |
| settle_to_high, settle_to_low | 40.8 ns, 35.3 ns | slow_hot, tt | at most 200 ns | modestep |
| s21_high, s21_low | 23.7 dB, 20.1 dB (26.1 dB, 24.2 dB at tt) | slow_hot | at least 18 dB | sp_high, sp_low |
| s11_high, s11_low | -11.4 dB, -11.5 dB | fast_cold | at most -10 dB | sp_high, sp_low |
| k_high, k_low | 145, 71 | fast_cold | above 1 | sp_high, sp_low |
| delta_high, delta_low | 0.887, 0.897 | fast_cold, slow_hot | below 1 | sp_high, sp_low |
| op1db_high, op1db_low | 11.2 dBm, 6.1 dBm | slow_hot | at least 10 and 2 dBm | p1db_high, p1db_low |
| vce_high, vce_low | 1.30 V, 1.30 V | fast_cold | at most 1.5 V | p1db_high, p1db_low |
| vds_high, vds_low | 1.57 V, 1.16 V | fast_cold | at most 3.6 V | p1db_high, p1db_low |
| pdc_high, pdc_low | 123.9 mW, 50.5 mW | tt | at most 150 and 60 mW | power |
| startup | 311 ns | slow_cold | at most 1000 ns | power |
| bias_loops | 50.9 deg | fast_cold | at least 45 deg | loops |
| loop_stage1, loop_stage2 | 54.5 deg, 50.9 deg | fast_cold | at least 45 deg | loop (ld_stage1, ld_stage2) |
| selftest_typ, selftest | pass = 1 | every corner | pass = 1 | selftest |
| selftest_mismatch | pass = 1 | ten samples at tt | pass = 1 | selftest |
| selftest_iref_open | pass = 0 | every corner | pass = 0 | selftest_iref_open |
| selftest_no_clock | done = 0 | every corner | done = 0 | selftest_no_clock |
| mode_ratio_stage1, mode_ratio_stage2 | 2.488, 2.482 | fast_cold | 2.4 to 2.6 | power |
| mode_ratio_stage1_mismatch, mode_ratio_stage2_mismatch | 2.458 to 2.561, 2.457 to 2.520 | ten samples at tt | 2.4 to 2.6 | power |
| powerup_low_mode | 20.2 mA | fast_cold | 15 to 25 mA | powerup |
| powerup_vce | 1.458 V | fast_cold | at most 1.5 V | powerup |
| powerup_selftest | pass = 1 | fast_cold | pass = 1 | powerup |
| detector_error (stretch) | 0.29 dB | slow_hot | at most 2.5 dB | detector |
| model_p1db_high, model_p1db_low | 0.21 dB, 0.08 dB | tt, slow_hot | at most 0.5 dB | model |
| model_p1db_high_typ | 0.21 dB | tt | at most 0.5 dB | model |
| model_op1db_high | 11.22 dBm | slow_hot | at least 10 dBm | model |
| model_hold_high, model_hold_low | 0.020 dB, 0.024 dB | slow_cold, fast_cold | at most 0.05 dB | model |
| model_fit_high, model_fit_low | 0.032 dB, 0.031 dB rms | tt, slow_cold | at most 0.1 dB | model |
| model_fit_phase_high, model_fit_phase_low | 0.25 deg, 0.63 deg rms | slow_cold | at most 1 deg | model |
| efficiency_high, efficiency_low | 0.45%, 0.31% (Etot 13.09% and 7.59% by the formula, 13.03% and 7.56% simulated) | tt | at most 5% | efficiency |
| aclr (stretch) | -39.8 dBc | slow_hot | at most -38 dBc | model |
| logic_bench | 0 failures of 510 checks, on the RTL and on the routed netlist | none | 0 | logic |
| logic_reset | 0 unknown output bits | none | 0 | logic |
| setup_slow, hold_slow | 19.06 ns, 0.303 ns | the flow's slow corner | at least 0 | flow |
| setup_fast, hold_fast | 19.50 ns, 0.093 ns | the flow's fast corner | at least 0 | flow |
| route | 0 violations | none | 0 | flow |

The benches print more than their rows. The power bench reads stage 2 at 50.0 to 50.9 mA in high mode and 20.1
to 20.4 mA in low mode over the four corners, and the DAC's legs keep at least 100 mV of Vsd above saturation
(slow cold). The self-test's least window margin is 57 mV at tt. With vcc up and vddl absent both stages sit at
their low-mode bias. Of the three planted circuit faults, the level shifter's outputs swapped at the DAC and
mode_eff stuck high fail selftest_typ, and the DAC's reference diode drawn at twice its width fails
model_op1db_high. The planted model fault (Rapp's exponent written 1/p where the form has 1/(2p)) fails
model_p1db_high_typ, the agreement of model and transistors at tt. The planted layout fault (one stage-1 array unit
drawn without its ballast) fails the block's LVS, and the planted logic fault fails logic_bench.

Every row of the lock and of the project is met. signoff/pending, which CI prints before it runs, lists what is
not met yet. The model bench's low-mode small-signal gain at slow hot moves 0.063 dB when its step is halved, over
the 0.05 dB that a converged RF figure may move (first attempt in the design notes). The drawn stages' current
density, their ballasts built from unit resistors, stage 2's grounds, the drawn DAC and the band bank are not built
yet. The datasheet (doc/datasheet.rst) gives the results per mode and corner, the model, the efficiency and the
production self-test.

## Drawn core

The two stages are drawn in Magic Tcl (layout/ld_stage1.tcl, layout/ld_stage2.tcl), from IHP's KLayout PCells
made one at a time and wired by hand-placed straps. In each, the array units, the reference units and the replica
units stand at one pitch and orientation in one row, the reference and replica units interleaved in mirrored
pairs about the row's centre, with a dummy unit at each end. Each unit's ballast sits under its emitter, the
cascode and its gate network lie along the array, and a substrate ring surrounds the block. In stage 1 a tie strip
above the cascode keeps every part of its NMOS within the kit's 20 um latch-up distance of a substrate tie (LU.b),
since the ring and the npn cells' own ties lie further off. Each block has its own configuration of kind analog.

| Block | Size | Area | Wiring capacitance | DRC | LVS | Loop margin, extracted |
|---|---|---|---|---|---|---|
| ld_stage1 | 712 by 159 um | 113,545 um2 | 856 fF | no errors | match | 54.5 deg (fast cold) |
| ld_stage2 | 669 by 111 um | 74,306 um2 | 2,185 fF | no errors | match | 50.9 deg (fast cold) |

The pictures are generated by `make layout-plots` from the drawn GDS.

![ld_stage1](doc/ld_stage1_layout.png)
![ld_stage2](doc/ld_stage2_layout.png)

## Sequencer

ld_seq (rtl/ld_seq.sv) is the mode multiplexer and the self-test sequencer, on vddl. Outside test mode mode_eff
and mode_sense follow the mode pin through gates, so no clock is needed. Each output drives an sg13g2_buf_2 at
transistor level in the whole-IP benches.

| Port | Direction | Use |
|---|---|---|
| clk | in | 10 to 30 MHz, needed in test mode only |
| test | in | 1 runs the self-test, 0 clears every register at once and idles every output |
| mode | in | the mode pin, 1 for high mode |
| low_ok, high_ok | in | the window's comparators, asynchronous to clk, each read through two flops |
| mode_eff | out | to the level shifter and the DAC: the mode that the stages run in |
| mode_sense | out | to ld_sense: the mode that the sense loads read, from registers of its own |
| check_ref | out | the window compares its ladder's bottom with vddl instead of the test mux |
| amux_sel[1:0] | out | test mux input: 0 sense1, 1 sense2, 2 vdet |
| amux_en | out | test mux on |
| pass | out | every step was in the window; valid while done is 1 |
| done | out | the self-test has ended |

test rises, passes two synchronising flops, and releases the sequencer. Each step then holds its outputs for 16
clocks and samples the window's two outputs at its end. done rises on the 83rd rising clock edge after test,
2.77 us at 30 MHz.

| Step | mode_eff, mode_sense | amux_sel | check_ref | In the window when |
|---|---|---|---|---|
| 0 | mode pin | 0 | 1 | the ladder's bottom lies between 0.5 and 0.85 of vddl, so ith flows |
| 1 | high | 0 (sense1) | 0 | stage 1's replica drop is 0.24 to 0.36 V |
| 2 | high | 1 (sense2) | 0 | as step 1, stage 2 |
| 3 | low | 0 (sense1) | 0 | as step 1 |
| 4 | low | 1 (sense2) | 0 | as step 2 |
| done | mode pin | 2 (vdet) | 0 | |

### Its own bench

The bench (tests/logic/ld_seq_tb.sv, run by python/ld_logic.py as the sign-off bench `logic`) drives the sequencer
with a real-number model of what it sees, model/ld_bias.sv: the replica currents of both stages in each mode with
their settling, the sense loads' drops, the test mux and the window's ladder, all from iref, vddl and the rppd
corner. low_ok and high_ok come from the model. The bench checks every step's outputs and length, and the pass and
done of each case below. The reset test (tests/logic/ld_seq_reset_tb.sv) holds test low from time zero, with and
without a clock and in both mode-pin states, and counts every output bit that is x or z. Both run on the RTL and on
the flow's routed netlist (6_final.v) with the kit's Verilog cell models, in Icarus.

| Case | pass | done |
|---|---|---|
| good part, mode pin 0 and 1, at 30 and 10 MHz | 1 | 1 |
| good part at vddl 1.08 V with rppd 9% high, and at 1.32 V with rppd 9% low | 1 | 1 |
| good part with both mirrors 15% high or 15% low | 1 | 1 |
| one mirror 30% high or 30% low | 0 | 1 |
| mode_eff stuck at 0 or 1, mode_sense stuck at 0 or 1, mode_eff inverted at the DAC | 0 | 1 |
| stage 1 dead, stage 2 dead, iref open | 0 | 1 |
| low_ok or high_ok stuck at 0, and each of the five steps alone out of the window | 0 | 1 |
| clk stopped | 0 | 0 |
| both mode lines stuck at 0 (the blind spot of design review S1-5) | 1 | 1 |

The bench also checks the outputs with test low and no clock, and a return to idle with no clock edge when test
falls mid-run. The planted fault tests/faults/ld_seq_early_sample.patch (the step counter samples one clock early)
fails the bench.

### Flow

flow/run takes ld_seq through the stock OpenROAD flow on the ihp-sg13g2 platform (flow/config.mk), at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) corners of sg13g2_stdcell with a 5% derate on cell and net delays and
clk at 30 MHz (flow/constraint.sdc), and prints the flow's figures (python/flow_report.py). It is the sign-off
bench `flow`, and `make flow` runs it alone.

The figures below are from the flow bench of the whole `make test` on a clean clone that the results table
reports.

| Figure | Value |
|---|---|
| standard-cell area | 1,912 um2, in a core of 100.8 by 102.1 um and a die of 141.1 by 147.4 um |
| cells | 98, and 757 with fill |
| setup slack, slow and fast corners | 19.06 ns, 19.50 ns |
| hold slack, slow and fast corners | 0.303 ns, 0.093 ns |
| router violations | 0 |

The worst setup path runs from test to mode_eff through the output gate, against the SDC's input and output
budgets of 20% of the period each. The worst hold path is a flop to mode_sense at the fast corner.

The whole-IP benches co-simulate the RTL through d_cosim, not the routed netlist. Verilator ignores the specify
blocks of the kit's cell models, and the kit's flip-flops clock through the delayed copies of their inputs that
only those blocks drive, so a model built from the netlist stays in reset. The routed netlist is checked in
Icarus by the sequencer's own bench instead.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It judges what the
project builds against the specification's rows in signoff/ledge_drive.limits.toml, an exact copy of the locked
limits. Only a run that ends in SIGNOFF PASS is signed off. Until then a run ends in SIGNOFF OPEN, where every
failure is one of the rows in signoff/pending.

## Running it

Two commands do all the set-up on a fresh machine:

- `make main` installs what the build uses, builds the netlists and the sequencer model, and runs the whole driver
  at the typical corner. It prints the gain in each mode (modestep) and the self-test result (selftest).
- `make test` does the same set-up, draws the stages (`make layout`), runs `signoff run` on every configuration in
  signoff/ (each drawn stage, then the whole driver) over every corner, sample and planted fault, and then the
  project's own tests with pytest. CI runs it through .ci/run.

A block bench in benches/blocks runs alone with `CELLS="ld_dac ld_level_shift" scripts/blocksim
benches/blocks/dac.sp tt`, after `make netlists`. `make crossings` runs every block bench at the crossings of the
ranges, outside CI, and `make layout-plots` remakes the layout pictures in doc/ (generated files) from the drawn
stages. `make model-params` runs the model bench at tt and copies its fit to model/ld_model_params.sv, and `make
plots` remakes the datasheet's plots from the `signoff sim` runs that each script names (matplotlib, from
requirements-doc.txt, is installed for it only). `make convergence` runs each RF deck bench at its time step and
at half of it, at slow hot and fast cold, outside CI, and fails where a figure moves more than 0.05 dB or 1%. The
model bench runs at half its step with `signoff sim signoff/ledge_drive.toml model --at tstep=6.4p`.

## CPU time of the benches

A whole run of `.ci/run` on a clean clone (empty HOME, ../shared beside it) took 23.5 minutes and 88.9 CPU minutes
(87.9 user, 1.1 sys of `time .ci/run`), against the 100 CPU minutes and 30 minutes of wall time that CI must fit,
and ended in SIGNOFF PASS for all three configurations with 290 pytest tests passed. The last one, of the same
design and benches, took 24.4 minutes and 93.2 CPU minutes (92.1 user, 1.1 sys) with the same verdicts. Both ran six
runs at a time (`JOBS`, at most six, or the machine's cores if fewer), one ngspice thread a run. An earlier run,
with modestep on Gear at 3.2 ps and one fault not yet caught, took 26 minutes and 100.8 CPU minutes while other runs
shared the machine. Clean-clone runs of nearly the same decks have varied by a tenth from run to run on this
machine.

The table gives each bench's time in the first of these runs, from its run folders' first and last files, so each
figure is good to about 10%. Runs that share the machine with five others take longer than alone: the model bench
took 4.3 to 4.8 minutes a corner among the corners' runs and about 2 minutes in the fault runs at the end.

| Bench | Time of one run | Runs | In all | What it simulates |
|---|---|---|---|---|
| model | 4.3 to 4.8 min, about 2 min for a fault | 4 and 2 for the faults | 22.3 min | analog core on split stage supplies, a stepped tone in each mode and the two levels around P1dB held twice as long, then the fit, the model's sweeps and its ACLR in Icarus |
| modestep | 2.3 min | 4 | 9.2 min | whole IP with its logic, 240 ns of a 1.95 GHz tone, mode low, high, low |
| detector | 2.2 to 2.3 min | 4 | 9.0 min | analog core with the static mode level, 405 ns of 16 tone levels |
| selftest | 0.6 to 0.7 min | 14 and 2 for the faults | 9.9 min | whole IP with its logic, 3.3 us without RF, on a 30 MHz clock |
| p1db_low | 3.9 min | 2 | 7.8 min | analog core with the static mode level, two reference levels and 1 dB steps of 20 ns, at 6.4 ps |
| efficiency | 4.2 min | 1 | 4.2 min | analog core and each stage alone at P1dB in each mode, and their small-signal runs |
| p1db_high | 1.7 to 2.2 min | 2 | 3.9 min | as p1db_low, at 12.8 ps |
| power | 0.2 min | 14 | 2.8 min | analog core, 1.3 us without RF, ramp and both modes |
| loops | 0.4 to 1.0 min | 4 | 2.7 min | analog core, the two mirror loops by Tian's method in both modes |
| selftest_iref_open, selftest_no_clock | 0.3 to 0.4 min | 4 each | 2.9 min | as selftest |
| ld_stage1, ld_stage2 | about 1.5 min each | 1 each | about 3 min | DRC, LVS, extraction, the stage's loop at four corners, and the layout fault |
| logic | 0.1 min, 1.1 min for the fault | 1 and 1 for the fault | 1.2 min | the sequencer's bench and reset test in Icarus, on the RTL and the routed netlist; the fault's copy reruns the flow on its patched RTL |
| sp_high, sp_low | 0.1 min | 4 each | 0.9 min | analog core, S-parameters from 0.1 to 10 GHz |
| powerup | 0.6 min | 1 | 0.6 min | whole IP with its logic, both supply orders, then the self-test |
| flow | 0.1 min | 1 | 0.1 min | the sequencer from RTL to routed GDS at two corners, run by the build; the bench then finds it up to date |

The rest, about 8 CPU minutes, is the build (netlists, the Verilator model, the flow, the layouts and their
extraction), the packages' installation and pytest.

## Files

| Folder | Contents |
|---|---|
| xschem/ | the leaf cells, one block a file, with the reason for each size beside the device |
| layout/ | the Magic Tcl script of each drawn stage, the script that makes IHP's PCells for them, and the plot script |
| spice/ | the top level (ld_core and ledge_drive) and the coil model |
| rtl/ | the sequencer and its co-simulation wrapper |
| model/ | the real-number model of the whole driver: the bias and self-test path, the RF path's AM-AM and AM-PM, the top level with the sequencer's RTL, and the typical corner's fitted parameters (a generated file) |
| flow/ | the sequencer's OpenROAD flow: configuration, constraints, hooks and the script that runs it |
| benches/ | the decks that signoff runs; benches/blocks holds the block benches, which scripts/blocksim and scripts/crossings run |
| python/ | the measurements that ngspice cannot make by itself (fundamental by DFT, settling, P1dB, K, window margins, loop gain), the merge of the extracted stages' MOS fingers, the sequencer bench's runner, the flow's report reader, the model bench (settled stepped sweep, fit, ACLR), the efficiency bench and the datasheet's plot scripts (python/plots) |
| signoff/ | the configurations (the whole driver, and each drawn stage), the locked limits and the pending list |
| tests/ | pytest tests of the measurements and readers, the sequencer's benches in tests/logic, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | the datasheet, the design review, the design notes, the layout pictures and the datasheet's plots |

All packages named by the specification are served on this machine, so none was replaced.

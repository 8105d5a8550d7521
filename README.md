# Ledge-drive

Ledge-drive is a two-stage class-A transmit driver for 1.95 GHz on IHP SG13G2. It takes a tone from a 50 ohm
source and drives an external power amplifier, a 50 ohm load, with an output 1 dB compression point of at least
10 dBm. A static mode pin scales the bias of both stages by 2.5, which lowers P1dB by about 7 dB and saves most of
the current at back-off. In test mode a sequencer steps through both modes, reads each stage's bias on a window
comparator and reports pass or fail, so a production tester needs no RF source. An HBT envelope detector on the
output can be read at the analog test pin.

Both stages are npn13G2 common-emitter arrays under an sg13_hv common-gate cascode whose gate sits on vcc, so no
HBT sees more than its breakdown. Bias comes from ballasted diode-and-follower HBT mirrors fed by a switched
sg13_hv current DAC, and a mode-switched shunt at the inter-stage node holds the gain between modes.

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
| vcc | supply | RF supply, 1.9 to 2.1 V |
| vddl | supply | logic supply, 1.08 to 1.32 V |
| gnd | ground | one ground |
| iref | analog in | 50 uA sourced into an sg13_hv NMOS diode |
| mode | logic in, static | 1 selects high mode |
| test | logic in, static | 1 starts the self-test, 0 holds the sequencer in reset; low while vddl rises and for two clocks after |
| clk | logic in | 10 to 30 MHz reference clock, needed in test mode only |
| pass, done | logic out | self-test result, valid while done is 1 |
| atest | analog out | the selected sense voltage or the detector output; open outside test mode |

## Results

Every figure below comes from the schematic, simulated in ngspice on the kit's models, with estimated wire loads.
None comes from an extracted layout or from the model, which do not exist yet. Each was printed by the bench named
beside it, run by `signoff sim signoff/ledge_drive.toml BENCH --corner tt` or by `signoff run`. The table of every
row at every corner is left in build/signoff/ledge_drive/ by `make test`.

| Figure | Value at tt | Limit | Bench |
|---|---|---|---|
| Gain with a -25 dBm tone, high mode | 26.2 dB | at least 18 dB | modestep, schematic |
| Gain with a -25 dBm tone, low mode | 23.7 dB | at least 18 dB | modestep, schematic |
| Settling after a change to low and to high mode | 35 ns, 13 ns | at most 200 ns | modestep, schematic |
| S21 at 1.95 GHz, high and low mode | 26.3 dB, 24.1 dB | at least 18 dB | sp_high, sp_low, schematic |
| Worst S11 from 1.9 to 2.0 GHz, high and low | -15.4 dB, -15.7 dB | at most -10 dB | sp_high, sp_low, schematic |
| Least Rollett K, 0.1 to 10 GHz, high and low | 144, 122 | above 1 | sp_high, sp_low, schematic |
| Self-test of a good part | pass = 1 | pass = 1 | selftest, schematic |
| Least window margin over steps 1 to 4 | 57 mV | | selftest, schematic |
| Self-test with iref open | pass = 0 | pass = 0 | selftest_iref_open, schematic |
| Self-test with clk stopped | done = 0 | done = 0 | selftest_no_clock, schematic |
| DC power without RF, high and low mode | 122.8 mW, 49.8 mW | at most 150 and 60 mW | power, schematic |
| Stage currents, high and low mode | 9.09 and 50.5 mA, 3.64 and 20.3 mA | | power, schematic |
| Mode ratio of stage 1 and stage 2 | 2.493, 2.492 | 2.4 to 2.6 | power, schematic |
| Start-up of both stage currents to 2% | 224 ns | at most 1000 ns | power, schematic |
| Least phase margin of the bias loops | 56.5 deg | at least 45 deg | loops, schematic |

The rows that are not met, or not yet built, are listed in signoff/pending, which CI prints before it runs.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It judges what the
project builds against the specification's rows in signoff/ledge_drive.limits.toml, an exact copy of the locked
limits. Only a run that ends in SIGNOFF PASS is signed off. Until then a run ends in SIGNOFF OPEN, where every
failure is one of the rows in signoff/pending.

## Running it

Two commands do all the set-up on a fresh machine:

- `make main` installs what the build uses, builds the netlists and the sequencer model, and runs the whole driver
  at the typical corner. It prints the gain in each mode (modestep) and the self-test result (selftest).
- `make test` does the same set-up, runs `signoff run signoff/ledge_drive.toml` over every corner, sample and
  planted fault, and then the project's own tests with pytest. CI runs it through .ci/run.

A block bench in benches/blocks runs alone with `CELLS="ld_dac ld_level_shift" scripts/blocksim
benches/blocks/dac.sp tt`, after `make netlists`.

## CPU time of the benches

One run at tt, one thread, on this machine:

| Bench | CPU time | What it simulates |
|---|---|---|
| modestep | RUNTIME_MODESTEP | whole IP with its logic, 1.2 us of a 1.95 GHz tone at 40 points a cycle |
| selftest | 34 s | whole IP with its logic, 4.4 us without RF |
| selftest_iref_open, selftest_no_clock | 34 s each | as selftest |
| power | 12 s | analog core, 1.3 us without RF, then two operating points |
| sp_high, sp_low | SP_TIME each | analog core, three S-parameter sweeps |
| loops | 7 s | analog core, four loops by Tian's method |
| p1db_high, p1db_low | P1DB_TIME each | whole IP with its logic, 25 tone levels |
| detector | DET_TIME | analog core, 18 tone levels |

## Files

| Folder | Contents |
|---|---|
| xschem/ | the leaf cells, one block a file, with the reason for each size beside the device |
| spice/ | the top level (ld_core and ledge_drive) and the coil model |
| rtl/ | the sequencer and its co-simulation wrapper |
| benches/ | the decks that signoff runs; benches/blocks holds the block benches |
| python/ | the measurements that ngspice cannot make by itself (fundamental by DFT, settling, P1dB, K, window margins, loop gain) |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurements, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | the design review and the design notes |

All packages named by the specification are served on this machine, so none was replaced.

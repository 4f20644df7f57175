# gazflash

gazflash is a 4-bit, 200 MS/s differential flash ADC for the baseband of a wideband FSK receiver, built at transistor level on SKY130 (sky130A). It has two full-scale ranges, 1.0 Vpp and 0.5 Vpp differential, chosen by a pin that follows the receiver's AGC step. Comparator offset is cancelled outside the comparator: each of the fifteen four-input StrongARM comparators picks its own reference taps from a quarter-LSB ladder through transmission-gate selectors, and a calibration search sets each comparator's trim code.

## Block diagram

```
 VINP ──[bootstrap_switch]──┬── HOLDP (CH 1.2 pF) ─────►┌──────── comparator k (x15) ─────────┐
 VINN ──[bootstrap_switch]──┼── HOLDN (CH 1.2 pF) ─────►│ INP, INN                            │
  cal_mux (15:1 x2) ──[replica bootstrap pair]──┘       │ four-input StrongARM ──► SR latch ──┼──► D[k-1]
                                                        │ REFP ◄─ ref_sampler ◄─ tap_selector │◄── SELP[k][10:0]
                                                        │ REFN ◄─ ref_sampler ◄─ tap_selector │◄── SELN[k][10:0]
                                                        └─────────────────────────────────────┘
 REFP ──[33 outer]──┬──[66 fine units, taps T-33 .. T+33]──┬──[33 outer]── REFN
                    └──── RANGE_SYNC shorts both outer strings ──┘
 CLK ──► clock_gen ──► PHI_S, PHI_M (main switches), PHI_K (replica pair), PHI_C (comparators)
```

Comparator k compares VINP - VINN with REFP_k - REFN_k = T(4(k-8)+c) - T(-4(k-8)-c), where c is its trim code from -5 to +5. Its threshold is (k-8) LSB + c LSB/4, and the reference common mode stays at VCM for every code. Bit i of SELP[k] and of SELN[k] is trim code i-5.

| Range | RANGE | Full scale (differential) | LSB | Trim step |
|---|---|---|---|---|
| large | 1 | 1.0 Vpp | 62.5 mV | 15.625 mV |
| small | 0 | 0.5 Vpp | 31.25 mV | 7.8125 mV |

## Results

Every figure below comes from the schematic (no layout is drawn yet), in the CI run of `make test` on a clean clone of commit 7afe017, whose `signoff run signoff/gazflash.toml` ended SIGNOFF OPEN. A second clean-clone run of commit 5739aef gave the same figures. Rows marked pending stand in `signoff/pending` with their reasons.

| Row | Limit | Value | Where | Source | Status |
|---|---|---|---|---|---|
| ramp_missing_codes_tt | 0 codes | 0 | tt, both ranges | schematic | met |
| ramp_reversals_tt | 0 steps | 0 | tt, both ranges | schematic | met |
| ramp_missing_codes | 0 codes | 2 (codes 0 and 15) | ff, large range (0 elsewhere) | schematic | pending |
| ramp_reversals | 0 steps | 0 | every corner, both ranges | schematic | met |
| power | at most 3 mW | 1.387 mW | tt, large range (1.359 mW small) | schematic | met |
| bootstrap_startup | at most 4 cycles | 2 cycles | every corner | schematic | met |
| offset_sigma | at most 8 mV | 6.62 mV | ff, 20 seeds (5.90 to 6.62 over the corners) | schematic | met |
| offset_sigma_stretch | at most 5 mV | 6.62 mV | ff, 20 seeds | schematic | stretch, missed |
| trim_residual | at most 0.3 LSB | 0.127 LSB | ff, seed 15 | schematic | met |
| decision_time | at most 2.0 ns | 1.27 ns | ss, from the CLK pin | schematic | met |
| model_dnl, model_inl, model_sndr, model_agreement | see the specification | not measured | | model not built | pending |
| logic_bench, logic_reset, flow_violations, flow_setup_slack, flow_hold_slack | see the specification | not measured | | logic not built | pending |
| stress_device_voltage (own) | at most 1.95 V | 1.938 V | ff | schematic | met |
| track_error (own) | at most 0.05 LSB | 0.0107 LSB | ss (0.0081 to 0.0107) | schematic | met |
| cm_sensitivity (own) | at most 0.05 mV/mV | 1.19 mV/mV | ss (0.78 to 1.19) | schematic | pending |
| calpath_difference (own) | at most 0.05 LSB | 0.419 LSB | ss (0.012 at tt, 0.062 at ff) | schematic | pending |

The thresholds that the ramp bench extracts show a gain error at nominal trim: comparator 15 trips at 246 mV against 218.75 mV in the small range at tt, and every other threshold scales alike. Calibration removes it, and the design notes give its cause.

### Run time

Each bench was timed in the same CI run, one ngspice thread a run (wall time of each run, from `tools/bench_times.py`). The plan's ceilings are per run unless noted.

| Bench | Runs | Slowest run at ss | Plan's ceiling |
|---|---|---|---|
| ramp | 6 | 36.5 min | 10 min |
| slice | 60 | 1.8 min | 0.75 min |
| decision | 1 | 2.1 min | 10 min in all for decision, startup, cm, calpath and stress |
| startup | 3 | 1.1 min | (as above) |
| cm | 3 | 9.8 min | (as above) |
| calpath | 3 | 4.3 min | (as above) |
| stress | 1 | 7.9 min (ff) | (as above) |
| track | 3 | 7.9 min | none in the plan |

The whole run took 377 minutes of one-thread runs and 51 minutes of wall time on 8 cores, against the plan's 25. The ramp and the slice are over their ceilings, and the five short benches take 25 minutes at ss against 10.

## Use

The project needs the `signoff` command, which is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Run the main job, the whole converter's ramp at the typical corner in both ranges:

```
make ramp
```

Run the tests, which is what CI runs (pytest, then `signoff run signoff/gazflash.toml` whole, then the bench times):

```
make test
```

`make sim-BENCH CORNER=ss` runs one bench at one corner, for example `make sim-track CORNER=ff`. The benches comparator_offset and comparator_decision characterise one comparator among fourteen others for sizing. Their hold nodes are charged through a plain nfet whose gate pulse from the bench stands in for the bootstrap switch, so no row reads them and CI does not run them. `make tables` sweeps the kit's devices into gm/ID, switch and delay tables under build/tables, and `make sizes` prints each block's sizes with their reasons from those tables.

CI (`.ci/run`) installs the pinned Python packages of `requirements.txt`, installs numpy into the interpreter that `signoff` runs on (this machine image ships that interpreter without it), prints `signoff/pending` and runs `make test`.

## Files

| Folder | Content |
|---|---|
| cells/ | one SPICE subcircuit a block, and the generated top `gazflash_analog.spice` |
| benches/ | ngspice testbenches and the generated trim presets |
| gazflash/ | measurement code in Python (waveform reading, thermometer decoding, ramp figures, linearity) |
| tools/ | device tables, sizing scripts, netlist generators, bench times |
| tests/ | pytest cases, with the inputs they need in tests/cases |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |

The IP has no feedback amplifier, so no stability row applies. The bootstrap switches are the only blocks that must start from empty capacitors, and the startup bench shows it.

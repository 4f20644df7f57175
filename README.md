# gazflash

gazflash is a 4-bit, 200 MS/s differential flash ADC for the baseband of a wideband FSK receiver, built at transistor level on SKY130 (sky130A). It has two full-scale ranges, 1.0 Vpp and 0.5 Vpp differential, chosen by a pin that follows the receiver's AGC step. Comparator offset is cancelled outside the comparator: each of the fifteen four-input StrongARM comparators picks its own reference taps from a quarter-LSB ladder through transmission-gate selectors, and a calibration search sets each comparator's trim code.

The reference taps reach each comparator as a scaled copy of the held input. Each tap pair is sampled onto its own capacitor CR (83 fF, about CH/15) by an nfet switch S whose gate is one boosted line, PHI_S, so the reference pair sees the same common-mode step and the same kickback division as the hold node when the comparators fire.

## Block diagram

```
 VINP ──[bootstrap_switch]──┬── HOLDP (CH 1.2 pF) ─────►┌──────── comparator k (x15) ─────────┐
 VINN ──[bootstrap_switch]──┼── HOLDN (CH 1.2 pF) ─────►│ INP, INN                            │
  cal_mux (15:1 x2) ──[replica_switch pair]─────┘       │ four-input StrongARM ──► SR latch ──┼──► D[k-1]
                                                        │ REFP ◄─ ref_sampler ◄─ tap_selector │◄── SELP[k][10:0]
                                                        │ REFN ◄─ ref_sampler ◄─ tap_selector │◄── SELN[k][10:0]
                                                        └─────────────────────────────────────┘
 REFP ──[33 outer]──┬──[66 fine units, taps T-33 .. T+33]──┬──[33 outer]── REFN
                    └──── RANGE_SYNC shorts both outer strings ──┘
 CLK ──► clock_gen ──► PHI_S (boosted, switches S), PHI_M (main switches), PHI_K (replica pair), PHI_C (comparators)
 core: comparators 14 and 15 with their four selectors, four reference samplers and the ladder units between T±19 and T±33, drawn
```

Comparator k compares VINP - VINN with REFP_k - REFN_k = T(4(k-8)+c) - T(-4(k-8)-c), where c is its trim code from -5 to +5. Its threshold is (k-8) LSB + c LSB/4, and the reference common mode stays at VCM for every code. Bit i of SELP[k] and of SELN[k] is trim code i-5.

| Range | RANGE | Full scale (differential) | LSB | Trim step |
|---|---|---|---|---|
| large | 1 | 1.0 Vpp | 62.5 mV | 15.625 mV |
| small | 0 | 0.5 Vpp | 31.25 mV | 7.8125 mV |

A calibration decision takes N_SETTLE = 10 clock cycles, of which the replica pair tracks during the first 6. Both numbers are defined once, in benches/calibration_timing.spice.
## Results

Every figure below comes from the schematic, in the run of `.ci/run` (which runs `make test`) on a clean clone of commit 0dd13ac, where `signoff run` ended SIGNOFF OPEN on both configurations. The converter's configuration still simulates the core's schematic, and only the core's own configuration simulates its extraction (marked extracted). Rows marked pending stand in `signoff/pending` with their reasons.

| Row | Limit | Value | Where | Source | Status |
|---|---|---|---|---|---|
| ramp_missing_codes_tt | 0 codes | 0 | tt, both ranges | schematic | met |
| ramp_reversals_tt | 0 steps | 0 | tt, both ranges | schematic | met |
| ramp_missing_codes | 0 codes | 0 | every corner, both ranges | schematic | met |
| ramp_reversals | 0 steps | 0 | every corner, both ranges | schematic | met |
| power | at most 3 mW | 1.969 mW | tt, large range (1.884 mW small) | schematic | met |
| bootstrap_startup | at most 4 cycles | 2 cycles | every corner | schematic | met |
| offset_sigma | at most 8 mV | 5.15 mV | ss, 20 seeds (4.83 to 5.15 over the corners) | schematic | met |
| offset_sigma_stretch | at most 5 mV | 5.15 mV | ss, 20 seeds | schematic | stretch, missed |
| trim_residual | at most 0.3 LSB | 0.122 LSB | ff, seed 13 | schematic | met |
| decision_time | at most 2.0 ns | 1.354 ns | ss, from the CLK pin | schematic | met |
| core_decision_time | at most 2.0 ns | 2.056 ns | ss, from the CLK pin | extracted core | pending |
| model_dnl, model_inl, model_sndr, model_agreement | see the specification | not measured | | model not built | pending |
| logic_bench, logic_reset, flow_violations, flow_setup_slack, flow_hold_slack | see the specification | not measured | | logic not built | pending |
| threshold_error (own) | at most 0.25 LSB | 0.3125 LSB | ff, large range (0.0625 to 0.25 elsewhere) | schematic | pending |
| memory (own) | at most 0.03 LSB | 0.006 LSB | tt and ss (0.002 at ff) | schematic | met |
| stress_device_voltage (own) | at most 1.95 V | 1.938 V | ff | schematic | met |
| stress_device_voltage_cold (own) | at most 1.95 V | 1.946 V | ff, -40 C | schematic | met |
| track_error (own) | at most 0.05 LSB | 0.0134 LSB | ss (0.0085 to 0.0134) | schematic | met |
| cm_sensitivity (own) | at most 0.05 mV/mV | 1.13 mV/mV | ss (0.70 to 1.13) | schematic | pending |
| calpath_difference (own) | at most 0.05 LSB | 0.085 LSB | ff, comparator 15 (0.001 to 0.026 at tt and ss) | schematic | pending |
| calpath_difference_hot_low (own) | at most 0.05 LSB | 0.061 LSB | ff, 85 C, 1.71 V, comparator 15 | schematic | pending |
| calpath_common_mode (own) | at most 1.3 mV | 4.43 mV | ff, comparator 15 (1.84 to 4.43) | schematic | pending |

The drawn core has zero DRC errors in the kit's KLayout deck and in Magic's full rules, and its extraction matches its schematic in netgen. On the extraction comparator 15 decides in 2.056 ns at ss, against 1.354 ns on the schematic. In a scratch run of the decision bench on an earlier extraction of the same layout, its trip point moved by about -33 mV (design notes), which is why the converter's configuration does not yet simulate the extraction.

At nominal trim comparator 15 trips at 220.7 mV in the small range at tt, against a tap difference of 218.75 mV, and at 429.7 mV against 437.5 mV in the large range. In the large range it trips 0.9% outside its taps at ss and 1.8% and 4.5% inside them at tt and ff. The range switches alone lower the large range's gain by about 0.9% at tt.

The doc/crossed_corners.md table gives each block's shortest bench at seven crossings of process, supply, temperature and passives, run outside CI on the schematic. Only the calibration path at ff, 85 C and 1.71 V failed there, and it is kept as an own row.

### Run time

Each bench was timed in the same clean-clone run, one ngspice thread a run, with `tools/bench_times.py`. Every figure is the wall time of one run on the 8-core machine, which ran 8 runs at once.

| Bench | Runs | Longest run | Plan's ceiling |
|---|---|---|---|
| ramp | 6 | 38.5 min | 20 min |
| slice | 60 | 2.1 min | 1.2 min |
| cm | 3 | 7.9 min | 2 min |
| track | 3 | 2.6 min | 2 min |
| memory | 3 | 2.2 min | 2 min |
| decision | 1 | 2.1 min | 2 min |
| calpath | 8 | 1.7 min | 2 min |
| startup | 3 | 1.5 min | 2 min |
| stress | 2 | 1.5 min | 2 min |
| decision on the extracted core | 1 | 1.7 min | 2 min |

The runs took 383 CPU-minutes in all, against the plan's 300, and the bench runs 52 minutes of wall time, against the aim of 30. The whole `.ci/run` took 53 minutes, and its log ends with the bench times and no make error. The ramp, slice, cm, track, memory and decision runs are over their ceilings. The design notes say why the ramp's simulator settings stay as they are.
## Drawn core

![Drawn core](doc/core_layout.png)

The core (cells/core.spice) holds comparators 14 and 15 with their four tap selectors, their four reference samplers and the 28 ladder units between T±19 and T±33. The top and every bench instantiate it, and the ladder cell leaves its units out, so one netlist serves the schematic and the extracted view. `make layout` draws it into build/layout/core.gds: Magic's own sky130 generators write each device (layout/devices.tcl, with the sizes read from the cells' netlists), and layout/core.py places them at hand-written coordinates with gdstk. Each input quad is a common centroid (ABCD TT DCBA, each device split in two), each ladder string and each CR pair has dummies at its ends, and slice 14 is the mirror image of slice 15 about the vertical axis. Wires are straight trunks on fixed layers; within each channel the script packs the trunks onto tracks by their spans and searches the corridors between devices for the spines, with no maze routing. The core measures 223.5 x 132.3 um.

`signoff/core.toml` (kind analog) runs the kit's KLayout deck and Magic's full rules, LVS with Magic and netgen, and the decision bench on the extraction. `make picture` redraws doc/core_layout.png from the GDS with KLayout.

## Use

The project needs the `signoff` command, which is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Run the main job, the whole converter's ramp at the typical corner in both ranges:

```
make ramp
```

It prints a progress line at every eighth of each ramp. A ramp run takes about an hour on one thread.

Run the tests, which is what CI runs (pytest, then `signoff run` whole on signoff/gazflash.toml and signoff/core.toml, then the bench times):

```
make test
```

Both targets first run `make setup`, which installs the pinned Python packages of `requirements.txt` and gives the interpreter that `signoff` runs on numpy where it lacks it. The ramp's post script runs on that interpreter, and some machine images ship it without numpy.

`make sim-BENCH CORNER=ss` runs one bench at one corner, for example `make sim-memory CORNER=ff`. `make layout` draws the core and `make picture` its PNG. The benches comparator_offset and comparator_decision characterise one comparator among fourteen others for sizing. Their hold nodes are charged through a plain nfet whose gate pulse from the bench stands in for the bootstrap switch, so no row reads them and CI does not run them. `make tables` sweeps the kit's devices into gm/ID, switch and delay tables under build/tables, and `make sizes` prints each block's sizes with their reasons from those tables.

CI (`.ci/run`) installs the system tools that it lacks (make, ngspice, Magic, netgen, KLayout, patch), runs `make setup`, prints `signoff/pending` and runs `make test`.

## Files

| Folder | Content |
|---|---|
| cells/ | one SPICE subcircuit a block, the core, and the generated top `gazflash_analog.spice` |
| benches/ | ngspice testbenches, the calibration timing and the generated trim presets |
| layout/ | the core's device script, layout script and picture script |
| gazflash/ | measurement code in Python (waveform reading, thermometer decoding, ramp figures, linearity) |
| tools/ | device tables, sizing scripts, netlist generators, bench times and the progress follower |
| tests/ | pytest cases with their inputs in tests/cases, and the planted faults in tests/faults |
| signoff/ | both signoff configurations, the locked limits and the pending list |
| doc/ | design review table, design notes, crossed corners and the layout picture |

The IP has no feedback amplifier, so no stability row applies. The bootstrap switches are the only blocks that must start from empty capacitors, and the startup bench shows it.

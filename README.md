# gazflash

gazflash is a 4-bit, 200 MS/s differential flash ADC for the baseband of a wideband FSK receiver, built at transistor level on SKY130 (sky130A). It has two full-scale ranges, 1.0 Vpp and 0.5 Vpp differential, chosen by a pin that follows the receiver's AGC step. Comparator offset is cancelled outside the comparator: each of the fifteen four-input StrongARM comparators picks its own reference taps from a quarter-LSB ladder through transmission-gate selectors, and a calibration search sets each comparator's trim code.

The reference taps reach each comparator as a scaled copy of the held input. Each tap pair is sampled onto its own capacitor CR (59 fF drawn, which with the 25 fF of its wiring makes about CH/15) by an nfet switch S whose gate is one boosted line, PHI_S, so the reference pair sees the same common-mode step and the same kickback division as the hold node when the comparators fire.

The calibration search is synthesisable SystemVerilog (rtl/gazflash_cal.sv, for sky130_fd_sc_hd), taken through the kit's stock OpenROAD flow. It runs at reset and after every change of RANGE, steps one comparator's code at a time from -5 and keeps the first code at which at least 6 of 10 decisions are 0. A real-number SystemVerilog model of the analog macro (model/gazflash_analog_model.sv), with that logic in the loop in Icarus, gives the linearity after calibration over 200 mismatch draws. The model takes every parameter from transistor simulations that its bench runs at the same corner and seed, and doc/datasheet.md gives the figures that a user of the IP needs.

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

Every figure below comes from a signoff run on a clean clone of commit ffb2d5f (`make setup netlists layout`, then `signoff run` on signoff/gazflash.toml and signoff/core.toml and `tools/bench_times.py`, as `make test` runs them). signoff/core.toml ended SIGNOFF PASS. signoff/gazflash.toml ended SIGNOFF FAIL for one reason alone: calpath_difference, met in that run, still stood in the pending list, which no longer holds it; every other failed row is in the list, and all four planted faults were caught. Comparators 14 and 15 with their selectors, samplers and ladder units are simulated from the extraction of the drawn core (extracted), and the rest of the converter from its schematic, so every converter row below mixes both. The model's rows come from the real-number model, whose inputs its own bench simulates on those same netlists at each corner and seed. Rows marked pending stand in `signoff/pending` with their reasons. doc/datasheet.md collects the figures for a user of the IP.

| Row | Limit | Value | Where | Source | Status |
|---|---|---|---|---|---|
| ramp_missing_codes, ramp_reversals | 0 | 0 | every corner, both ranges | schematic with extracted core | met |
| power | at most 3 mW | 2.195 mW | tt, large range (2.113 mW small) | schematic with extracted core | met |
| bootstrap_startup | at most 4 cycles | 2 cycles | every corner | schematic | met |
| offset_sigma | at most 8 mV | 6.01 mV | comparator 15, ff, 20 seeds (5.84 to 6.01 over the corners; comparator 14, which the row does not read, 5.15 to 5.72) | extracted core | met |
| offset_sigma_stretch | at most 5 mV | 6.01 mV | comparator 15, ff, 20 seeds (comparator 14 5.15 to 5.72; over seeds 1 to 60 at tt, 5.10 and 5.30 at 15 and 14, scratch `signoff sim`) | extracted core | stretch, not met (pending list) |
| trim_residual | at most 0.3 LSB | 0.122 LSB | ff, 60 seeds over the corners | extracted core | met |
| decision_time | at most 2.0 ns | 1.893 ns | ss, from the CLK pin, slower of comparators 14 and 15 (14), CLK from a sky130_fd_sc_hd__clkbuf_16, each D loaded by one sky130_fd_sc_hd__inv_2 input and 20 fF | extracted core | met |
| core_decision_time | at most 2.0 ns | 1.898 ns | the same, signoff/core.toml | extracted core | met |
| model_dnl | at most 0.3 LSB | 0.268 LSB | tt, seed 2 (0.248 to 0.268 over the corners and seeds) | model | met |
| model_inl | at most 0.4 LSB | 0.246 LSB | tt, seed 2 (0.225 to 0.246) | model | met |
| model_sndr | at least 23.5 dB | 25.47 dB | tt, seed 2 (25.47 to 25.63) | model | met |
| model_sndr_stretch | at least 24.5 dB | 25.47 dB | tt, seed 2 | model | stretch, met |
| model_agreement | at most 0.1 LSB | 0.012 LSB | tt and ff, seed 1 (0.000 to 0.012) | model against extracted core | met |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | Icarus | RTL with the model | met |
| flow_violations | 0 | 0 | routed | OpenROAD flow, sky130_fd_sc_hd | met |
| flow_setup_slack, flow_hold_slack | at least 0 | +0.061 and +0.108 ns | slow and fast corners, 5% derate | OpenROAD flow | met |
| threshold_error (own) | at most 0.25 LSB | 0.25 LSB | ff, large range (0.125 to 0.25) | schematic with extracted core | met |
| memory (own) | at most 0.03 LSB | 0.014 LSB | ff (0.006 to 0.014) | extracted core | met |
| stress_device_voltage (own) | at most 1.95 V | 1.938 V | sampling switches alone, ff | schematic | met |
| stress_device_voltage_cold (own) | at most 1.95 V | 1.946 V | sampling switches alone, ff, -40 C | schematic | met |
| track_error (own) | at most 0.05 LSB | 0.0134 LSB | ss (0.0084 to 0.0134) | schematic | met |
| calpath_difference_hot_low (own) | at most 0.05 LSB | 0.010 LSB | ff, 85 C, 1.71 V, comparator 15 | schematic with extracted core | met |
| model_offset_sigma (own) | at most 8 mV | 5.85 mV | tt, seed 1 (3.82 and 5.85) | schematic, ten comparator instances | met |
| rtl_code_span, rtl_code_order (own) | 9 to 11 steps, 0 | 9.76 steps, 0 | tt, select lines from the RTL | schematic with extracted core | met |
| cm_sensitivity (own) | at most 0.05 mV/mV | 1.09 mV/mV | ss (0.66 to 1.09) | schematic with extracted core | pending |
| calpath_difference (own) | at most 0.05 LSB | 0.049 LSB | tt, comparator 1 (0.002 to 0.049) | schematic with extracted core | met |
| calpath_common_mode (own) | at most 1.3 mV | 7.49 mV | ff, comparator 1 (3.02 to 7.49) | schematic with extracted core | pending |
| model_noise_term (own) | at most 0.01 LSB | 0.0105 LSB | tt | schematic, .noise estimate | pending |
| flow_idle_power (own) | at most 0.05 mW | 0.218 mW | typical library | routed logic, gate-level activity | pending |

The drawn core has zero DRC errors in the kit's KLayout deck and in Magic's full rules, and its extraction matches its schematic in netgen. After calibration the model puts the converter's offset at -0.003, -0.022 and +0.027 LSB and its gain error at +1.07, +1.46 and +1.18% in the small range at tt, ss and ff, seed 1, and at +0.069, +0.060 and +0.085 LSB and -0.02, +0.12 and +0.01% in the large range (`make model-ranges` on the seed-1 model inputs of the same run). The model's calibration term, the conversion threshold at code 0 less the trip point that the calibration search sees there, comes from decisions through both paths in the whole converter at comparators 1 and 15, which the model bench simulates at its own corner and seed (calterm bench, schematic with extracted core). The term was measured in the small range only, and the large range uses it too. Measured without mismatch in both ranges (`make calterm` and `make calterm-large` on commit ffb2d5f, outside CI), comparator 1's term lies 2.6 to 5.7 mV below the small range's, which would move the large range's offset by about -0.03 to -0.04 LSB and its gain error by +0.2 to +0.9% over the corners (design notes, calibration term against a direct search); the key calibration_term stands in the pending list for it.


### Run time

Each bench was timed in the same clean-clone run, one ngspice thread a run, with `tools/bench_times.py`. Every figure is the wall time of one run on the 8-core machine, which ran 8 runs at once. The flow's run used every core of the machine beside the other runs.

| Bench | Runs | Longest run | Plan's ceiling |
|---|---|---|---|
| ramp | 6 | 17.6 min | 20 min |
| model | 6 | 12.6 min | 12 min |
| flow | 1 | 6.1 min | 15 min |
| cm | 3 | 1.8 min | 2 min |
| decision on the extracted core | 1 | 1.4 min | 2 min |
| decision | 1 | 1.1 min | 2 min |
| memory | 3 | 0.7 min | 2 min |
| model_offset | 2 | 0.7 min | 2 min |
| slice | 60 | 0.7 min | 1.2 min |
| calpath | 8 | 0.6 min | 2 min |
| selorder | 1 | 0.6 min | 2 min |
| track | 3 | 0.6 min | 2 min |
| startup | 3 | 0.5 min | 2 min |
| stress | 2 | 0.4 min | 2 min |
| logic | 1 | 0.2 min | 2 min |
| model_noise | 1 | under 0.1 min | 2 min |

The runs took 221.2 CPU-minutes in all, against the plan's 300, and the bench runs 31.0 minutes of wall time, against the aim of 30. A model run spends about 9 minutes in its two calterm runs, which measure the calibration term from decisions, about 1.5 in its other transistor simulations and 2 to 3 in the model, where the calibration logic costs about 27 us a cycle in Icarus; it is over its 12-minute ceiling, and the run_time entry of the pending list carries it. The clean-clone CI run of commit 08df71e took 542.9 CPU-minutes on the same benches apart from the decision deck, with a ramp run at 37.8 minutes and a model run at 31.5, so this machine's speed has differed by about two between runs, and at the slower speed the ramp and model runs are well over their ceilings. The clean-clone CI run of commit 003dc5e, with the same circuits, took 286.8 CPU-minutes and 39.8 minutes of bench wall time (40 minutes for the whole `.ci/run`), with a ramp run at 21.9 minutes against 20, a model run at 16.4 and cm at 2.7 against 2. The design notes say why the ramp's simulator settings stay as they are.

## Drawn core

![Drawn core](doc/core_layout.png)

The core (cells/core.spice) holds comparators 14 and 15 with their four tap selectors, their four reference samplers and the 28 ladder units between T±19 and T±33. The top and every bench instantiate it, and the ladder cell leaves its units out, so one netlist serves the schematic and the extracted view. `make layout` draws it into build/layout/core.gds: Magic's own sky130 generators write each device (layout/devices.tcl, with the sizes read from the cells' netlists), and layout/core.py places them at hand-written coordinates with gdstk. Each input quad is a common centroid (ABCD TT DCBA, each device split in two), each ladder string and each CR pair has dummies at its ends, and slice 14 is the mirror image of slice 15 about the vertical axis. Beyond its quad each comparator is its own mirror image about the corridor of its output spines, with the reset side's devices drawn mirrored. Wires are straight trunks on fixed layers. Interleaved halves of a pair lie mirrored about a middle track (the tail, or PHI_C), halves that stand apart share one track, and each reference spine runs between a shield spine of each hold net, the nearer one spaced to balance what the comparator's channel couples to it, so that a differential step of the hold nodes does not reach the reference. CR is drawn 25 fF smaller than CH/15 for its wiring, and the converter carries that estimate on the reference nets outside the core. The script packs trunks onto tracks by their spans and searches the corridors between devices for the spines, with no maze routing. The core measures 234.8 x 136.0 um.

`signoff/core.toml` (kind analog) runs the kit's KLayout deck and Magic's full rules, LVS with Magic and netgen, and the decision bench on the extraction. The converter's configuration lists the core with its layout too, so every converter bench simulates comparators 14 and 15 from the extraction and the other thirteen from their schematics. `make picture` redraws doc/core_layout.png from the GDS with KLayout.

## Use

The project needs the `signoff` command, which is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Run the main job, the whole converter's ramp at the typical corner in both ranges:

```
make ramp
```

It prints a progress line at every eighth of each ramp. A ramp run took 17.6 minutes at most with eight runs at once in the run of the results above.

Run the tests, which is what CI runs (pytest, then `signoff run` whole on signoff/gazflash.toml and signoff/core.toml, then the bench times):

```
make test
```

Both targets first run `make setup` and `make layout`, because the converter's benches simulate the drawn core from its extraction. `make setup` installs the pinned Python packages of `requirements.txt` and gives the interpreter that `signoff` runs on numpy where it lacks it. The ramp's post script runs on that interpreter, and some machine images ship it without numpy.

`make sim-BENCH CORNER=ss` runs one bench at one corner, for example `make sim-memory CORNER=ff`. `make layout` draws the core and `make picture` its PNG. The benches comparator_offset and comparator_decision characterise one comparator among fourteen others for sizing. Their hold nodes are charged through a plain nfet whose gate pulse from the bench stands in for the bootstrap switch, so no row reads them and CI does not run them. `make tables` sweeps the kit's devices into gm/ID, switch and delay tables under build/tables, and `make sizes` prints each block's sizes with their reasons from those tables.

`make logic` runs the calibration logic's testbench and reset test in Icarus, `make flow` takes the logic through the kit's stock OpenROAD flow, and `make model CORNER=ss` runs the model bench at one corner for both seeds. `make plots` redraws the datasheet's plots from the ramp and model runs of the last `signoff run`, and `make model-ranges` runs the model in both ranges on that run's model inputs for the calibrated offset and gain error. `make direct-search` runs the first-flip search through the calibration path on transistors, one decision a code, for comparator 1 at tt and comparator 15 at tt and ss, and then finds the conversion thresholds at the kept code and the code below it. It takes about ten minutes a run and is not part of CI. `make calterm` runs the calterm bench without mismatch at tt, ss and ff for comparators 1 and 15, in about 10 minutes a run with six runs at once; the model bench runs the same bench at its own corner and seed, and its calibration term, the conversion threshold at code 0 less the trip point that the calibration search sees there, both from decisions, is the model's. `make calterm-large` runs the calterm bench with RANGE_SYNC high, in the large range, which no bench in CI measures.

Each fault is planted in a copy of the project, from a patch in tests/faults, and `signoff run` must see it fail a check. In signoff/gazflash.toml the FIRE buffer's pfet in clock_gen is 1.5 um long, which must fail decision_time at ss. The comparator's input quad drawn at 0.15 um instead of 0.75 um must fail model_offset_sigma, the offset spread that the model draws from. The calibration logic taking 5 zeros of 10 as a flip must fail the logic bench. In signoff/core.toml every selector input of the drawn core lands on the next tap, which LVS must catch.

CI (`.ci/run`) installs the system tools that it lacks (make, ngspice, Magic, netgen, KLayout, patch, Icarus Verilog), checks that Yosys, OpenROAD and the OpenROAD flow scripts under `FLOW_HOME` are there (they come with the machine image), runs `make setup`, prints `signoff/pending` and runs `make test`.

## Files

| Folder | Content |
|---|---|
| cells/ | one SPICE subcircuit a block, the core, and the generated top `gazflash_analog.spice` |
| benches/ | ngspice testbenches, the calibration timing and the generated trim presets |
| layout/ | the core's device script, layout script and picture script |
| rtl/ | the calibration logic in SystemVerilog and its generated timing header |
| model/ | the real-number SystemVerilog model of the analog macro and its testbench with the calibration logic |
| flow/ | the OpenROAD flow's configuration, constraints and script for the calibration logic |
| gazflash/ | measurement code in Python (waveform reading, thermometer decoding, ramp figures, linearity, the calibration term), the model bench's transistor characterisation and the model runs |
| tools/ | device tables, sizing scripts, netlist and header generators, bench times, datasheet plots and the progress follower |
| tests/ | pytest cases with their inputs in tests/cases, and the planted faults in tests/faults |
| signoff/ | both signoff configurations, the locked limits and the pending list |
| doc/ | datasheet, design review table, design notes, crossed corners, plots and the layout picture |

The IP has no feedback amplifier, so no stability row applies. The bootstrap switches are the only blocks that must start from empty capacitors, and the startup bench shows it.

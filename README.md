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

RESULTS_TABLE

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

`make sim-BENCH CORNER=ss` runs one bench at one corner, for example `make sim-track CORNER=ff`. `make tables` sweeps the kit's devices into gm/ID, switch and delay tables under build/tables, and `make sizes` prints each block's sizes with their reasons from those tables.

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

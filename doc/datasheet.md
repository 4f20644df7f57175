# gazflash datasheet

gazflash is a 4-bit, 200 MS/s differential flash ADC for the baseband of a wideband FSK receiver, on SKY130 (sky130A). It samples VINP and VINN onto two hold capacitors through bootstrapped switches, and fifteen four-input StrongARM comparators compare the held input with reference tap pairs from one res_high_po ladder. Each comparator's SR latch drives one bit of the thermometer word D. Comparator offset is cancelled outside the comparator: each comparator selects its own reference taps from a quarter-LSB grid, and the calibration logic finds each comparator's trim code at reset and after every change of RANGE.

The IP has two parts that you connect together: the analog macro (cells/gazflash_analog.spice, with the drawn core of comparators 14 and 15) and the calibration logic (rtl/gazflash_cal.sv, for sky130_fd_sc_hd).

## Operating conditions

| Parameter | Value |
|---|---|
| Supply VDD | 1.71 to 1.89 V |
| Temperature | -40 to 85 C |
| Sampling clock CLK | 200 MHz, 50% duty cycle, the rising edge samples |
| CLK drive | a sky130_fd_sc_hd__clkbuf_16 on VDD or stronger (89 ps from 20 to 80% at the CLK pin at ss); the decision time and the conversion timing hold for that drive |
| Input common mode | 1.0 V |
| REFP, REFN | 1.2578125 V and 0.7421875 V, each from a source of 5 ohm or less |
| Input source | 50 ohm a side |

## Ranges

| RANGE | Full scale (differential) | LSB | Trim step | Trim reach |
|---|---|---|---|---|
| 1 (large) | 1.0 Vpp | 62.5 mV | 15.625 mV | +-78.1 mV |
| 0 (small) | 0.5 Vpp | 31.25 mV | 7.8125 mV | +-39.1 mV |

Comparator k trips at (k - 8) LSB + c LSB/4 of VINP - VINN, where c is its trim code from -5 to +5. The reference pair of every code has the common mode of the ladder's centre.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | analog and logic supply |
| VINP, VINN | analog in | differential input |
| REFP, REFN | analog in | ladder references |
| CLK | in | sampling clock |
| RST_N | in | asynchronous reset, low active; calibration starts on its release |
| RANGE | in | range select, asynchronous, 1 for 1.0 Vpp |
| D[14:0] | out | thermometer word, D[k-1] is 1 when the input lies above threshold k; each D drives one sky130_fd_sc_hd__inv_2 input and 20 fF of wire, the load for which the conversion timing holds |
| BUSY | out | calibration running, D not valid |
| CAL_ERR | out | sticky, a comparator kept an end code (-5 or +5 without a flip) |

The analog macro takes SELP[k][10:0], SELN[k][10:0] and their complements, CALSEL[15:1] with complements, CAL_EN, CAL_TRACK, CAL_FIRE and RANGE_SYNC from the calibration logic. Bit i of SELP[k] and of SELN[k] is trim code i - 5.

## Conversion timing

The times below are taken at VDD/2 from the CLK rise at the pin, with CLK from a sky130_fd_sc_hd__clkbuf_16 and each D loaded by one sky130_fd_sc_hd__inv_2 input and 20 fF of wire (decision bench and scratch runs of its deck, extracted core, commit ffb2d5f).

| Time from the CLK rise, ff to ss | Event |
|---|---|
| 0.16 to 0.22 ns | the sampling switches open (PHI_M falls) |
| 0.24 to 0.35 ns | the reference switches open (PHI_S falls) |
| 0.47 to 0.68 ns | the comparators fire (PHI_C rises) |
| 1.90 ns at most | D has settled, at 7.8 mV of overdrive at ss, 1.71 V and -40 C |
| 0.08 to 0.13 ns after the CLK fall | the comparators reset (PHI_C falls) |
| 0.24 to 0.39 ns after the CLK fall | the sampling switches start to track (PHI_M rises) |

D holds the decision of one sample until the next. Read it at the falling CLK edge that follows the rise, or later in the same cycle. A falling D settles earlier than a rising one (1.72 ns at ss).

## Calibration

The logic calibrates at reset release and after every change of RANGE, which it synchronises with two flops. It raises BUSY, waits 64 cycles for the ladder, and then searches the comparators one at a time from 1 to 15. Every trim code is 0 when a search starts. For the comparator under search, the logic switches the hold nodes to a replica switch pair fed from the comparator's nominal taps, tracks for 64 cycles, and then steps the comparator's code from -5 upwards. At each code it takes 10 decisions, each in a slot of 10 cycles whose first 6 cycles track. A code at which at least 6 of the 10 decisions are 0 is a flip, and the first flip is kept. A 5 to 5 tie is not a flip. A comparator that flips at -5, or never flips by +5, keeps that end code and sets CAL_ERR.

| Figure | Value |
|---|---|
| Longest BUSY time after reset release or a RANGE change | 17,526 cycles (87.63 us at 200 MHz) |
| D valid | from the second CLK rise after BUSY falls |
| A RANGE change during a search | aborts it and starts the wait again |

The logic launches CAL_EN, CAL_TRACK, CAL_FIRE, CALSEL and the select lines from the falling CLK edge, and gates its own clock while BUSY is low, so only its reset and RANGE synchronisers and the BUSY flop run. After BUSY falls, the first conversion samples while the sampling switches have tracked for less than a cycle, and the last comparator's select lines settle at the same edge, so D is valid from the second rise.

## Results

Unless a row says otherwise, every figure comes from a signoff run on a clean clone of commit ffb2d5f (`signoff run` on signoff/gazflash.toml and signoff/core.toml, as `make test` runs them). Converter rows simulate comparators 14 and 15 with their selectors, samplers and ladder units from the extraction of the drawn core and the rest from the schematic. Model rows come from the real-number model, with every input simulated on transistors at the same corner and seed. The corners are tt (1.8 V, 27 C), ss (1.71 V, -40 C, high resistance and capacitance) and ff (1.89 V, 85 C, low resistance and capacitance).

### Converter on transistors

| Figure | Condition | Value | Source |
|---|---|---|---|
| Missing codes, code reversals | 256-clock ramp from 50 ohm, nominal trim, every corner, both ranges | 0, 0 | schematic with extracted core |
| Threshold error at nominal trim | every corner, both ranges | 0.125 to 0.25 LSB | schematic with extracted core |
| Power, supply and references | tt, 200 MS/s, large and small range | 2.195 and 2.113 mW | schematic with extracted core |
| Power with the logic idle | tt, large range, adding the flow's 0.218 mW | 2.41 mW | schematic with extracted core, and routed logic |
| Offset sigma before trim, comparator 15 | 20 seeds, every corner, small range | 5.84 to 6.01 mV | extracted slice |
| Offset sigma before trim, comparator 14 | the same runs | 5.15 to 5.72 mV | extracted slice |
| Offset sigma before trim, 60 seeds | tt, small range, comparators 15 and 14 (`signoff sim` of the slice bench on seeds 1 to 60) | 5.10 and 5.30 mV | extracted slice |
| Threshold residual after the best code | 20 seeds, every corner, small range | 0.122 LSB at most | extracted slice |
| Decision time, CLK to D | ss, 1.71 V, -40 C, 7.8 mV overdrive, slower of comparators 14 and 15, CLK from a sky130_fd_sc_hd__clkbuf_16, each D loaded by one sky130_fd_sc_hd__inv_2 input and 20 fF | 1.893 ns (core alone 1.898 ns) | extracted core |
| Threshold memory of the previous sample | comparator 15, every corner | 0.006 to 0.014 LSB | extracted core |
| Tracking error, 97 MHz tone | every corner, small range, after a gain, offset and delay fit | 0.008 to 0.013 LSB | schematic |
| Bootstrap start-up | from empty capacitors, every corner | 2 cycles | schematic |
| Largest sampling-switch device voltage | the sampling switches alone, ff, full-scale 97 MHz tone, 10% overrange, 85 C and -40 C | 1.938 and 1.946 V | schematic |
| Comparator 15's threshold from code -5 to +5 | tt, select lines written by the calibration RTL | 9.76 trim steps, rising | schematic with extracted core |

### After calibration (model)

| Figure | Condition | Value | Limit |
|---|---|---|---|
| DNL, 95th percentile of the largest over 200 draws | small range, against the end-point step, every corner and seed | 0.248 to 0.268 LSB | 0.3 LSB |
| INL, 95th percentile of the largest over 200 draws | small range, against the end-point line | 0.225 to 0.246 LSB | 0.4 LSB |
| SNDR, lowest of 200 draws | small range, 97.07 MHz coherent tone, 0.99 of full scale | 25.47 to 25.63 dB | 23.5 dB |
| Agreement with the extracted slice | comparators 14 and 15, at the code that the slice's first flip keeps | 0.000 to 0.012 LSB | 0.1 LSB |
| Offset after calibration, small range | mean of 200 draws, seed 1, tt, ss and ff | -0.003, -0.022 and +0.027 LSB | stated |
| Gain error after calibration, small range | the same | +1.07, +1.46 and +1.18% | stated |
| Offset after calibration, large range | mean of 200 draws, seed 1, tt, ss and ff, with the small range's calibration term (`make model-ranges` on the model inputs of the same run) | +0.069, +0.060 and +0.085 LSB | stated |
| Gain error after calibration, large range | the same | -0.02, +0.12 and +0.01% | stated |
| Per-decision noise | estimate from .noise and the sampled kT/C, every corner | 0.68 to 0.97 mV | |
| Trim codes kept | 1200 draws of 15 comparators over the corners | no end code | |

The offset and gain error after calibration come from the calibration term and from the first flip, which leaves each threshold between 0 and one trim step above its tap. The term is the conversion threshold less the trip point that the calibration search sees through the replica path, both at code 0. The model bench measures it from decisions in the whole converter at comparators 1 and 15 at its own corner and seed (calterm bench, schematic with extracted core), and takes it as linear across the comparators; with mismatch it reads -6.7 to -8.8 mV at comparator 1 and -1.2 to +0.7 mV at comparator 15 over the corners and seeds of these runs. It is measured in the small range only, and the large range uses it too. Measured without mismatch in both ranges (`make calterm` and `make calterm-large` on commit ffb2d5f, schematic with extracted core, outside CI), comparator 1's term lies 5.1, 5.7 and 2.6 mV below the small range's at tt, ss and ff, and comparator 15's 0.4 mV below, 2.2 mV above and 1.1 mV below it. Taken as linear across the comparators, that would move the large range's offset by -0.044, -0.028 and -0.030 LSB and its gain error by +0.54, +0.91 and +0.17% at tt, ss and ff, so expect about +0.03, +0.03 and +0.06 LSB and +0.5, +1.0 and +0.2% in the large range (model figures corrected by those shifts, an estimate that also carries the term's numerical scatter of about 0.4 mV).

### Input common mode

The comparators' thresholds move with the input common mode by up to 1.09 mV per mV (comparator 1 at ss, cm bench, schematic with extracted core), so a common-mode error of 2.9 mV moves comparator 1 or 15 by 0.1 LSB in the small range (3.7 mV at tt, 4.8 mV at ff). Keep the input common mode within that of 1.0 V, or calibrate again after it moves.

### Calibration logic

| Figure | Value | Source |
|---|---|---|
| Self-checking bench, failures | 0 | RTL with the model, Icarus |
| Unknown outputs after reset | 0 | RTL, Icarus |
| Routing and DRC violations | 0 | routed logic, stock OpenROAD flow, sky130_fd_sc_hd |
| Worst setup and hold slack, slow and fast corners, 5% derate | +0.061 and +0.108 ns | routed logic |
| Power with BUSY low | 0.218 mW against a 0.05 mW goal | routed logic, gate-level activity |
| Cells and area | 1406 cells, 12,373 um2 | routed logic |

The slow library is ss, -40 C at 1.76 V, the nearest that the kit has to the 1.71 V supply. CAL_FIRE settles 2.28 ns and the select lines 3.46 ns after the falling CLK edge at that corner.

### Not met

These figures miss their lines and stand in the project's pending list with their reasons:

| Figure | Value | Line |
|---|---|---|
| Offset sigma before trim, stretch goal | 5.84 to 6.01 mV at comparator 15, 5.15 to 5.72 mV at comparator 14 | 5 mV |
| Common-mode sensitivity | 0.66 to 1.09 mV/mV | 0.05 mV/mV |
| Calibration path against the 50 ohm path, common mode | 7.5 mV (ff, comparator 1) | 1.3 mV |
| Comparator noise after the majority of 10 | 0.0105 LSB at tt | 0.01 LSB |
| Logic power with BUSY low | 0.218 mW | 0.05 mW |

## Curves

![Ramp transfer](ramp_transfer.png)

The ramp transfer at tt in both ranges, 256 clocks from 50 ohm at nominal trim (schematic with extracted core, clean-clone signoff run of commit ffb2d5f).

![DNL and INL after calibration](model_dnl_inl.png)

DNL and INL after calibration over 200 draws at ss, seed 1 (model, clean-clone signoff run of commit ffb2d5f, as are the next two plots).

![Spectrum](model_spectrum.png)

The spectrum of the draw with the lowest SNDR at ss, seed 1 (model).

![Offsets before and after calibration](model_offsets.png)

Comparator offsets before calibration and threshold errors after it, 200 draws at ss, seed 1 (model). The errors after calibration include the first flip's quantisation and the calibration term, so they are not centred on zero.

## Layout

![Drawn core](core_layout.png)

The drawn core holds comparators 14 and 15 with their tap selectors, reference samplers and the 28 ladder units between T(+-19) and T(+-33), and measures 234.8 x 136.0 um. The calibration logic, routed by the kit's stock OpenROAD flow, holds 1406 cells on 12,373 um2.

## Limits of this data

The model draws each comparator's offset from the spread of ten schematic comparator instances and leaves out the systematic offset of about -1 to +4 mV that the slice shows at comparators 14 and 15, which calibration removes while it stays within the trim reach. It takes its decision times from schematic comparators (1.34 ns at 7.8 mV at ss from the CLK rise at the clock generator, where the extracted core in the decision bench reads 1.893 ns), its tracking residual from ten samples of the tone, and not the sampling path's gain loss at 97 MHz. Its noise is an estimate from .noise, because ngspice has no periodic noise analysis. The large range uses the small range's calibration term, code gains and noise in mV. No bench checks device voltages outside the sampling switches: the replica switch pair during calibration, the boosted PHI_S driver, the comparators and clock_gen have none.

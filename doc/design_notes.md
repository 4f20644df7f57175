# Design notes

Each entry is a design failure met while building gazflash, with its cause and the fix that is now in the design.

## Transmission gates off at mid-rail in the slow corner
In a DC sweep of one transistor pair (a scratch deck, not kept), a regular-Vt transmission gate of 1 um devices measured 180 kohm at 1.0 V and 350 kohm at 0.9 V at ss, 1.71 V and -40 C, against about 19 kohm at tt. Both halves lose their drive near 1 V, because the nfet's body effect and the cold threshold leave it almost off while the pfet has only 0.9 to 1.0 V of gate drive. The reference taps and the hold node all sit within 0.26 V of VCM = 1.0 V, so every selector, the calibration multiplexers and switch S would have failed to settle in the tracking window.
Fix: tg_switch and ref_sampler use the kit's low-Vt pair (nfet_01v8_lvt 2/0.15, pfet_01v8_lvt 2/0.35), which measured 17 kohm um at worst at ss, -40 C. The same cause set the range switches to a regular pfet at REFP and a low-Vt nfet at REFN, each where it has about 1 V of drive.

## Select lines floating in the first whole-converter run
The first ramp ran about a hundred times slower than planned and reported a singular matrix at the preset wrapper's supply node. ngspice replaces a node token that has the name of a .param (here vdd) with the parameter after about a hundred uses on one instance line, so the wrapper that ties 346 select and calibration inputs high left most of them floating.
Fix: the preset wrapper names its rails VPWR and VGND. A test counts the uses of vdd on any one line of the generated netlists.

## Comparator energy over its line
The first comparator, with 6/0.5 input devices, an 8 um tail and 2 um cross-coupled pfets, took 0.298 pJ a decision at tt against the 0.25 pJ line. Most of it charged drain and gate capacitance that the offset and speed did not need.
Fix: the input devices went to 4/0.75 at the same gate area (so the same offset), the tail to 4 um, the pfet pair to 1 um, the latch pull-ups to 2 um and the output reset devices to 0.6 um. The comparator_decision bench, run by hand at tt, reads 0.253 pJ with Q toggling on every decision.

## Mismatch estimate three times too high for the pfets
The sizing script first scaled the pfet threshold mismatch with the device's geometry factor, which the kit's model applies to the nfet alone. Its pfet offset estimate came out about three times the simulated one.
Fix: the script applies the factor only where the model does.

## Boost capacitor bottom plate below ground
At the start of tracking the bottom plate of the boost capacitor dropped to about -0.5 V, which put 2.4 V across the devices on node P at ff. The plate floated between PHIB falling and the input switch turning on, while the gate charge was drawn through the capacitor.
Fix: a self-timed keeper holds the plate, the top-plate switch is slower and the input switch is wider.

## Gate pull-down cascode at 2.0 V
The cascode of the gate pull-down carried 2.01 V drain to source through the whole tracking phase at ss, because its source node settled at VDD minus a threshold.
Fix: a pfet pulls that node to VDD while tracking. It also precharges the gate, which raised the boost ratio, so the boost capacitor went from 12 x 12 um to 10 x 10 um to keep the ratio at 0.81 at ff.

## Clock edges overshooting the rails
Clock edges coupled 40 to 70 mV of overshoot onto the switch's internal nodes, against 60 mV of room between 1.89 V and the 1.95 V limit at ff.
Fix: a narrow pull-up on P, small MOS capacitors on BL, P and Y, and a pull-down sized to match the cascode. The stress bench reads 1.937 V at ff with the planned 30 fF of wire on PHI_M and PHI_MB, so less wire there would cost margin.

## Slice bench without the other comparators
A slice bench with only comparators 14 and 15 on the hold nodes put comparator 15 about 30 mV below its tap difference, while the full converter puts it 15 to 27 mV above. CR is CH/15 so that fifteen gates divide the hold node as one gate divides CR, and that balance holds only with all fifteen comparators present.
Fix: the slice bench carries the other thirteen comparators on their nominal taps, each with its two reference samplers. Their selectors are left out, because at a fixed code a selector only adds series resistance.

## Reference common mode and tap-dependent charge of switch S
The transmission-gate switch S raised CR's common mode when it opened, while the NMOS main switches lowered the hold node's by 15 to 19 mV. Both halves of S also injected more charge at a higher tap (3.9% of the tap difference at tt). Through the comparator's common-mode sensitivity this gave comparator 15 an offset of 15 to 27 mV and a threshold gain error of 12 to 15%, and at ff in the large range codes 0 and 15 were missing.
Fix: S is an nfet (2/0.15) whose gate is one boosted line, PHI_S. clock_gen drives it at VM plus about 0.83 VDD, where VM comes from a follower off VDD and never from a tap. A minimum low-Vt pfet on CR, gated by PHI_S, forms its channel after S opens and cancels the tap-dependent part of the charge (0.1 to 0.5% of the tap difference remains). The ladder is four times stiffer and the selector gates twice as wide. Scratch runs of the slice bench without mismatch put comparator 15 at +3.7, +6.7 and -1.1 mV from its taps at tt, ss and ff (before: +15 to +27 mV), and the ramp reads 0.0625 and 0.125 LSB of threshold error at tt, with no missing code at ff in the large range.
Attempts on the way, at comparator 15 in the small range: an nfet S of 0.84 um with VM from a 20 kohm divider (VM drooped to 0.56 V, CR 0.27 LSB short at tt), VM from a follower (common mode -9.0 mV at tt, but the line cannot be boosted at the operating point, see below), a keeper with the stiffer ladder (-8.3 to -13 mV over the corners), S of 2.5 um (-3.0 to -0.1 mV, but 1.15 to 1.36% of charge), and S of 2 um with the low-Vt dummy (-2.9, +1.6 and +7.9 mV at ss, tt and ff). A regular-Vt dummy left 1.1 to 1.3% of charge and no dummy 1.6 to 1.7%.
The held and CR common modes then still differed by several millivolts over the corners (next entry). CR also ends tracking 0.002 to 0.045 LSB from its taps against 0.01 LSB, mostly from the ladder's own disturbance.

## Reference common mode over the corners (open)
Scratch runs of the whole converter without mismatch put the held common mode 2.2 mV below to 12.4 mV above CR's at comparator 15 when PHI_C rose, and the ramp read 0.3125 LSB of threshold error at ff in the large range. When the switches opened, CR fell by 15.7 mV at ss and 35.7 mV at ff, while the hold nodes fell by 15.9 and 22.1 mV. Switch S is about 2.4 times larger against CR than the main switch is against CH. VM is VDD less a follower's Vgs and rises from 0.75 V at ss to 1.03 V at ff, so the charge of S grows much faster over the corners than the main switches' does. CR's step moves by about 16 mV for every volt of VM.
Attempts, each at tt, ss and ff in both ranges: a loop around a wide low-Vt nfet in weak inversion that sets VM at twice its Vgs (+2.2 and +3.3 mV at ff), the same with a lower VM (-2.6 mV at ss in the small range), a slower PHI_S fall (0.55 mV less at ff for 55 ps more before PHI_C), and VM at 2.5 and 2.6 times the sensor's Vgs. The last put VM at 0.81, 0.60 and 0.34 V at ss, tt and ff, the common-mode difference at -1.9 to +1.1 mV, the charge from S below 0.40% of the tap difference, and a scratch ramp at ff in the large range at 0.0625 LSB with the core's schematic. The full run of that version with the extracted core (signoff run of commit 58a3b92) read calpath_difference 0.085 LSB at ss at comparator 1, 0.099 LSB at ff, 85 C and 1.71 V, and calpath_common_mode up to 8.2 mV, against 0.069 LSB, 0.065 LSB (at ss, 85 C, 1.71 V) and 5.6 mV in scratch runs of the present VM with the same extraction. From a cold start at ss VM dipped to -0.14 V and took about 80 cycles to settle through the 190 kohm feed of the follower's gate, and CR ended tracking 0.016 to 0.065 LSB from its taps. Calibration removes a static threshold error only when the calibration path matches conversion, and that version moved the calibration path further from conversion and needed a start-up path, so it was not kept.
Still open: the held and CR common modes differ by -2.2 to +12.4 mV over the corners. A fix must move the replica path's common mode with the reference path's, and start within a few cycles.

## Boosted gate line at the operating point
The operating point cannot boost PHI_S. At ss the line sat at 1.47 V, the nfet S was nearly off, and CR settled by leakage to 0.965 V against a 1.109 V tap. In the first cycle thirty CRs recharged from there and pulled the ladder by 1.2 LSB.
Fix: a minimum pfet in each sampler, gated by PHI_SB, keeps CR on its tap at the operating point.

## Bootstrap in every sampler draws its charge from the taps
A bootstrapped S in every sampler, a scaled copy of the main switch, took about 27 fC of boost charge a cycle from each tap, and the ladder's common mode sagged by 10 to 22 mV during tracking.
Fix: one boosted line for all samplers, charged from its own VM node.

## Select lines of the core floating in the benches
On the long core instance line of the slice bench, ngspice replaced the node vdd by the parameter, as it does after many uses on one line. The P15 selector was then nearly open, and its node sat 5.5 mV above its tap.
Fix: benches feed the select lines from their own rail, vsel.

## Common-mode sensitivity (open)
The cm bench reads a threshold shift of 0.78 to 1.19 mV per mV of input common mode over the corners (0.93 at comparator 15 at tt), so a 10 mV common-mode error costs about 0.3 LSB in the small range. The trim step seen at the comparator was 0.27 to 0.29 LSB against a tap step of 0.25 LSB, and with the boosted switch S it reads 0.246 to 0.258 LSB at tt. The four-input pair causes most of it (0.58 mV per mV for one comparator from ideal sources), because the threshold scales as the reference difference over the overdrive. The same scratch runs cut it to 0.60 in the full converter with the tail split between the input pair and the reference pair (7 ps slower at ss, energy unchanged), and to 0.46 for one comparator with 3/1.0 input devices (76 ps slower). None of the sizings tried comes near the own row's 0.05 mV per mV. That needs the references' common mode to follow the held common mode, or a switched-capacitor subtraction of input and reference, and neither has been simulated.
Fix: not made yet. The own row stands in the pending list with its best figure.

## Replica path short of its taps
The first calpath bench read 0.96 LSB at tt, 2.4 LSB at ss and 0.39 LSB at ff between the calibration path and the 50 ohm path, against 0.05 LSB. The replica pair reopened at every CLK rise, and each opening and each start of tracking drew about 50 mV of charge from the multiplexer nodes, whose tap paths measured 1.3 to 2.8 kohm. Tracking for 2.2 ns a cycle left the hold nodes 22 to 53 mV short of their taps, and the pumping pulled the ladder's common mode down by about 110 mV.
Fix: clock_gen drives the replica phase as NOR(PHI_C, KEN) without CLK, so the replica pair tracks for all four tracking cycles and opens when CAL_TRACK falls. The same bench reads 0.012 LSB at tt, 0.42 LSB at ss and 0.062 LSB at ff in the CI run. At ss the hold nodes still end the four tracking cycles about 12 mV short of their taps after the previous firing, and a multiplexer four times wider made that worse (0.56 LSB), so the multiplexer's resistance is not the cause. The opening is then set by the logic's CAL_TRACK edge, not by CLK, which is harmless for a static calibration input. The rest of that difference had two causes of its own, described in the next entry.

## Calibration path settling through the ladder
The calpath bench read 0.42 LSB at ss, with the hold nodes 11.6 mV short of their taps after four tracking cycles. Each firing lowers the hold nodes by 60 to 150 mV, and the replica pair recharges them from the ladder, so the current flows through the ladder as well as the multiplexer. While it flowed, T(28) sagged by 13 mV and T0 by 10 mV at the end of tracking, and the hold nodes settled toward those lowered taps with a time constant near 10 ns. A wider multiplexer moved more of the drop into the ladder, which is why it made the difference larger. At the opening, the replica's bottom-plate pull-down on PHIB dragged the multiplexer node down by about 285 mV through XMI while the sampling device was still on, so the hold nodes opened 16 to 18 mV lower in common mode than in conversion, and the ladder was still 7.5 mV low when the comparators fired.
Fix: the multiplexer gates are 6 um pairs (near 3 kohm from the references to the hold node at ss, time constant near 4 ns). The replica pair is the cell replica_switch, whose bottom plate is pulled down by BL after the gate has fallen. A decision takes N_SETTLE = 10 cycles with 6 tracking cycles, defined once in benches/calibration_timing.spice. At ss comparator 15 reads 0.026 LSB with a hold error of 0.08 mV. Twenty tracking cycles read 0.17 LSB with the old reference samplers, and twelve of sixteen read 0.025 LSB.
Still open: at ff a differential step about 1.9 mV larger than the main switches' remains (0.073 LSB at comparator 15 in the scratch run, 0.085 LSB in the clean-clone CI run after the selector gates were merged and the ladder units lengthened, and 0.084 LSB in the clean-clone CI run of commit 4aa21f8 with the redrawn core, where comparator 1 reads 0.002 LSB at ff and 0.054 LSB at ss). A 1.2 or 2.4 pF capacitor on the multiplexer output cut that to 0.035 and 0.028 LSB, but moved the held common mode 9.8 and 12.7 mV from conversion, so it was not kept.

## Ladder unit too short for Magic's rules
Magic's full rules flagged every res_high_po strip of the drawn core (P+poly.1a, 128 markers). Magic takes the resistor body as the marked length less a 0.08 um contact surround at each end, so a 0.5 um unit measured 0.34 um against its 0.35 um rule. The KLayout deck passed the same layout.
Fix: every ladder unit is 0.51 um long, which raises each unit by about 1% and leaves the ratios alone.

## Decision time of the drawn core
The first drawn core could not decide in the decision bench, because D14 was still low at the end of the window even 64 mV above nominal. The channel wiring put 40 to 60 fF on each fast comparator node, and adjacent tracks coupled outp to outn by 6 fF. Seven layout versions then brought the extracted time at ss to 2.05 ns.
Fix: each comparator's latch, output inverters and regenerative pair mirror each other about a 2 um corridor that holds only the outn and outp spines. The xa and xb precharge pfets stand between the quad and the latch. Halves that stand apart share one track next to the row (outn and outp, set and rst, the pull-up midpoints), Q and QB cross over below them, and xa and xb lie on either side of the tail further out. The fast nodes now carry 9.1 fF (outn, outp), 5.1 fF (set, rst), 11.5 fF (Q, QB) and 17.7 fF (xa, xb, of which 6.9 fF to the tail). The decision bench reads 1.966 ns at ss on the extraction, against 1.354 ns on the schematic. With xa and xb on neighbouring tracks and no tail between them it read 1.906 ns at the same trip point, but its halves were 0.45 fF apart, and that layout was not kept.

## Comparator 15's threshold moves on the extracted core
With the first drawn core the decision bench found comparator 15's trip point at 189.8 mV at ss, against 223.1 mV on the schematic. RP15's spine ran 1.2 um from the PHI_S spine and took 3.55 fF from it, against 0.62 fF on RN15 (RP14 took 3.46 fF from PHI_SB), so the falling PHI_S pulled RP15 down after S had opened. Removing only those capacitances from the extraction moved the trip point to 262.9 mV. The rest came from unequal loading of the comparator's own halves: removing the wiring on outp and outn, or on set, rst, Q and QB, moved it by -24 mV each, and on the tail by -9 mV. Measured sensitivities are 13.5 mV per fF on xa, 6.3 mV per fF on outn, and 34 mV per fF between outn and PHI_C.
Fix: the reference spines run between shield spines of the hold nets, which keep the switch phases off them, and the reference tracks lie between the hold tracks. (At first both shields of a reference were its own side's hold net, on the view that such wiring shares the hold node's kickback; that gave the memory of the next entry, and each reference now has one shield of each hold net.) Each comparator is mirrored as in the previous entry, the stubs of both halves of a pair reach across the far half's track, and 4.8 um more track on xa and 4.0 um on outp balance what the channel leaves. The extracted halves now differ by 0.03 fF (xa, xb), 0.05 fF (outn, outp) and 0.04 fF to PHI_C.
That layout left comparator 15 tripping at 236.1 mV at ss and comparator 14 at 202.0 mV, 12.8 and 10.5 mV above the schematic. Loads on both halves move the trip point without any mismatch. On the schematic, 17 fF on both xa and xb raise it by 9.0 mV, 27 fF on the tail by 5.1 mV and 9.5 fF on each reference by 5.6 mV, while 9 fF on outn and outp move it by 0.3 mV. Wiring from a reference to ground upsets the CH/15 balance of CR by about 0.6 mV per fF, and about 9.6 fF remain on each reference. A CR about 9 fF smaller (5.93 um) took 5.6 mV off comparator 15 and 4.8 mV off comparator 14 on the extraction. The rest comes from the load on xa and xb.
With the extraction in the converter (clean-clone CI run of commit 172ec4f), the ramp puts comparators 14 and 15 13.7 and 15.6 mV above their ideal thresholds at tt in the small range, against at most 7.8 mV for the thirteen comparators on the schematic, so threshold_error reads 0.44 to 0.69 LSB. The slice offsets average +16.4 to +23.5 mV over the corners, and the largest, 35.9 mV at ss, leaves 3.2 mV of the trim's 39.1 mV reach. A version with a corner-following VM (signoff run of commit 58a3b92) reached 40.4 mV, just beyond it.
Fix: CR is drawn 5.25 um (59 fF) instead of 6.3 um (84 fF), so that CR and the 25 fF of its reference net's wiring that holds still while the comparator fires make CH/15 again, and each reference runs between a shield of each hold net (next entry). The converter and the benches that build their own converter carry the same 25 fF as an estimate on the reference nets outside the core, so the thirteen comparators on the schematic keep their balance. In scratch runs at ss the decision bench's trip point moved from 236.1 to 224.6 mV with CR at 5.4 um and to 221.6 mV at 5.25 um, against 217.9 mV nominal. In the clean-clone CI run of commit 4aa21f8 the ramp reads 0.0625 to 0.25 LSB of threshold error (worst at ff in the large range, at comparator 1 on the schematic, where comparators 14 and 15 sit within 0.0625 LSB of their taps), the slice offsets at the nominal code average +3.9 to +9.9 mV over the corners with the largest at 19.6 mV, and offset_sigma reads 4.41 to 4.46 mV. The decision time at ss rose to 1.987 ns, 13 ps short of the row's 2.0 ns.

## Memory of the extracted core
On the extracted core the memory bench at ss found comparator 15 at 234.4 mV after a sample at -8 LSB and at 241.1 mV after one at +8 LSB, 0.214 LSB apart against 0.03 LSB (0.006 LSB on the schematic), and 0.078 and 0.018 LSB at tt and ff (clean-clone CI run of commit 172ec4f). The extraction coupled RP15 to HOLDN by 12.6 fF and RN15 to HOLDP by 15.5 fF, because each reference spine ran between two spines of one hold net. A differential step of the hold nodes at the start of tracking then kicks the references differentially, and S and the selector do not restore CR before it opens.
Cause, in scratch runs of the memory bench at ss on copies of the extraction: with those four couplings removed the memory read 0.002 LSB, and with them moved to ground 0.010 LSB, with comparator 15 5.8 mV higher.
Attempts, each drawn, extracted and run in the memory bench at ss:
- ground shields in place of the hold-net spines: 0.082 LSB, because 3.0 fF from the comparator's channel still coupled each reference to one hold net, and comparator 15 at 244.3 mV; the ground spines also ran over the far side's capacitors, which DRC flagged.
- one spine of each hold net beside each reference, the near one (0.3 um) of the net that the channel does not couple to it and the far one (0.6 um) of the net that it does: RP15 couples 6.92 fF to HOLDN and 5.50 fF to HOLDP, RN15 8.07 fF to HOLDP and 7.51 fF to HOLDN, and the memory reads 0.002 LSB, with comparator 15 at 242.3 mV.
- the same, with CR drawn 5.4 um (62 fF) instead of 6.3 um (84 fF), so that CR and 22 fF of its wiring again make CH/15: 0.006 LSB, with comparator 15 at 226.6 mV (224.6 mV in the core's decision bench).
- the same, with CR drawn 5.25 um (59 fF) for the 25 fF of its wiring that holds still while the comparator fires (9 fF to ground, 12 fF to the hold shields, 2 fF to VDD, 2 fF to its tap): 0.006 LSB at tt and ss, with comparator 15 at 221.6 and 223.6 mV against 217.8 and 217.9 mV nominal (221.6 mV in the core's decision bench at ss).
Fix: the last of these. The layout script draws the shields and reads CR's size from the sampler's netlist, and the converter and every bench that builds its own converter carry 25 fF of estimated wiring on each reference net outside the drawn core, so the thirteen comparators on the schematic see the same CR and wiring as before. The figures over the corners are in the README's results.

## Simulator settings of the ramp
A ramp run took 36.5 minutes at ss in CI, against a 20-minute ceiling. Side-by-side runs of the whole 256-clock ramp at tt on the first reference path, one thread each on a loaded machine, compared three settings. The present one (20 ps maximum step) took 69,496 time points and about 45 minutes. reltol = 3e-3 with trtol = 15 and a 50 ps maximum step took 29,680 points and 24.6 minutes, and moved 8 of 15 thresholds inward by one ramp step (1.95 mV) in the small range and 3 in the large range. A 50 ps maximum step alone took 35,918 points and 27.6 minutes, matched the small range exactly and moved 10 of 15 thresholds outward by one step (3.9 mV) in the large range. The ramp starts half a clock before the first counted edge, so sample j sits at -8 + (j + 0.5)/16 LSB, half a ramp step from every nominal threshold, and a reported threshold is the midpoint between two samples. A threshold that sits near a sample is still decided by differences far below 0.02 LSB, and neither setting passes a side-by-side comparison. The 20 ps step stays. The progress pauses that the ramp now makes (ngspice stop and resume at every eighth of the ramp) gave the same codes, thresholds and power as a run without them in the large range at tt.
The boosted reference path then took 68 minutes a ramp run at tt and 80 at ff on the loaded machine, partly from the selector gates doubled as separate instances. The selector gates are now one 4 um pair a tap (tg_switch), the same circuit with half the devices to evaluate.
A 16-clock ramp at tt spent 73% of its time loading devices, 10% factoring and 3% solving, and took 5,517 points, against 5,300 from the 20 ps step alone, at 3.5 Newton iterations each. The netlist holds 1,366 MOSFETs, 660 of them in the 30 tap selectors. Run side by side on those 16 clocks, bypass = 1 took 253 s against 290 s without it, and it stays. Gear integration took 268 s with 531 rejected points against 163. A 50 ps step with trtol = 2 took 197 s and a 100 ps step with trtol = 1 took 209 s, against 215 s, and they moved the input seen by comparators 1, 8 and 15 at their firing by up to 0.77 and 0.99 mV (0.025 and 0.032 LSB). The progress pauses and a 20 ps tstep left the points unchanged. No setting gives the factor of two that the 20-minute ceiling needs, so the ramp stays over it. With the extracted core in the converter, the same 16-clock ramp at tt took 170 s alone on the machine (scratch run), with 5,597 points, 3.45 Newton iterations a point, 7,721 equations, and 121 s of its 167 s analysis loading devices. At that rate the 256-clock ramp takes about 36 minutes a run on an idle core and 45 with eight runs at once, and its six runs alone take more than the 300 CPU-minutes' share that the plan gives the other benches. Splitting a ramp into segments run side by side would bring a run under its ceiling, but not the CPU-minutes. The selectors hold 660 of the 1,366 MOSFETs. The trim needs eleven switches a selector, and every tap lies within 0.26 V of 1.0 V, where both halves of a pair lose drive at ss (first entry), so a single device a tap was not tried.

## Slice bench judged before the kick settled
The slice bench judged the second clock edge of each transient and ran 20 transients of 7.6 ns, each with its own operating point. Without mismatch at tt, the same search judged at the second, third, fourth and sixth edges put comparator 15 at +3.56, +5.44, +5.94 and +6.06 mV from its taps. A run took 2.1 minutes at ss in CI against a 1.2-minute ceiling.
Fix: the bench runs one transient, with three cycles to settle and then one bisection step per clock cycle. The input moves 2.4 ns after an edge, while the hold nodes are isolated. Ten steps over 64 mV each way keep the 0.125 mV bracket. Over the 20 seeds at tt, offset_sigma reads 5.091 mV and trim_residual 0.1249 LSB. The old search judged at the sixth edge reads 5.142 mV and 0.1249 LSB, and judged at the second edge 5.065 mV and 0.1148 LSB, with every seed's offset 2.4 to 2.9 mV lower. A run takes 0.95 minutes on average at ss (longest 1.1) with three at once on the loaded machine.

## Bench searches longer than their figures need
The memory, decision and cm searches started wider than their thresholds need, and the decision search was finer than its timed overdrive needs. A memory search of 16 mV and then 2 mV each way read 0.006 LSB at ss as before, in 1.4 minutes against 1.7, but on the extracted core comparator 15 sits 17.6 mV above its taps, outside that window, so the memory bench keeps 32 mV and 4 mV. The decision bench takes 8 steps (0.5 mV) and reads 1.3526 ns against 1.354 ns at ss, in 1.4 minutes against 1.7. The cm bench's code +1 windows are 4 mV each way, and every threshold at ss is unchanged, in 7.9 minutes against 8.2. Judging cm in one transient took 4.7 minutes, but it read 1.156 against 1.131 mV/mV because the kick settles, and it was not kept at first. The cm bench judged the second edge after an operating point, which is the slice bench's old error (previous entry), so it now runs one transient as the slice bench does: three cycles to settle, two more after each change of code, and one bisection step a clock cycle. Side by side at ss with the present core (scratch runs, four at once), the old search read 1.072 mV/mV and code steps of 0.262, 0.261 and 0.248 LSB at comparators 1, 8 and 15 in 9.2 minutes, and the new one 1.122 mV/mV and 0.244, 0.269 and 0.254 LSB in 6.0 minutes. A 30 ps step in the track bench read 0.014475 against 0.013448 LSB, and a 25 ps step read 0.06724 LSB, so track keeps 20 ps.

## Calibration path bench timed as logic on the rising edge
The calpath bench moved CAL_TRACK 0.3 ns after a rising edge, as registered logic on the rising edge would. The calibration logic launches every control from the falling edge (design review R5-3), and its routed netlist puts CAL_TRACK and CAL_FIRE up to 2.2 and 2.3 ns after that edge at the slow corner. In use the replica pair therefore starts tracking half a cycle plus that delay after a firing, and the ladder has 3.5 cycles less 2.3 ns to recover before the next firing, against 4 cycles less 0.3 ns in the bench. With the old timing, a direct search through the calibration path (next entries) disagreed with the calibration term that the bench's figures predict at comparator 15 at tt.
Fix: the calpath bench and the direct search launch CAL_TRACK, CAL_FIRE and CAL_EN 2.3 ns after the falling edge, and the direct search moves the select lines 3.2 ns after it, the slow corner's largest delays of the routed logic. Every row of the calpath bench was rerun (scratch runs of the working tree, and the same figures in the clean-clone CI run of commit 264ad04): calpath_difference reads up to 0.054 LSB (ss, comparator 1) against 0.084 LSB (ff, comparator 15) before, calpath_difference_hot_low 0.013 LSB against 0.070 LSB, so that row is met, and calpath_common_mode up to 7.6 mV (ff, comparator 1) against 6.5 mV.

## First decision after the operating point
The first direct search at ss read a 0 from comparator 15 at code -5, its first firing after the operating point, although its conversion threshold at -5 lay 34 mV below the input. The first firing starts from a hold node and references that no earlier firing has kicked, so its decision is not the one that calibration makes in use, where the comparators have fired every ten cycles since the search began.
Fix: the direct search fires once in a slot that is not judged before its first judged code, as the calpath bench does. Comparator 15 at ss then flipped at code 0.

## Comparator noise over its line (open)
The model_noise bench puts the per-decision noise at 0.888 mV at tt (0.826 mV from the comparator over its 249 ps integration window, 0.325 mV sampled on CH and CR), which spreads the first flip's trip point under the majority of 10 by 0.0110 LSB, against the plan's 0.01 LSB line for that term. It reads 0.009 LSB at ss. The input quad's devices at L = 0.75 um have little gm for their current, and two other choices of window and frequency range in the .noise estimate did not bring it under the line.
Fix: not made. A wider input quad would lower the noise, but it would load the hold nodes and PHI_C and slow the decision, whose row holds by about 0.1 ns at ss with a standard-cell clock driver (entry "Decision time with a standard-cell clock driver"), so the quad is left as it is. On commit ffb2d5f the bench reads 0.777 mV from the comparator over a 288 ps window and 0.0105 LSB at tt. The own row model_noise_term stands in the pending list with its figure. The model carries the measured noise, and its DNL and SNDR rows include it.

## Track term blind to a sampling-switch fault
The first planted fault aimed at a model figure made the bootstrap switch's sampling device 1.2 um wide instead of 12 um, against a row on the model's track term at tt. In scratch runs of that bench the held amplitude of the 97 MHz tone fell from 0.247 to 0.142 V, but the track term read 0.0056 LSB against 0.0039 LSB, because the term is taken after a gain, offset and delay fit, which absorbs a slower but still linear switch. A boost capacitor 4 or 2.5 um wide instead of 10 um read 0.0039 and 0.0028 LSB, and 1 um wide left a gain of 0.15, which stops the fit.
Fix: the model fault plants a slip that a model figure does see, the comparator's input quad drawn at 0.15 um instead of 0.75 um, against the offset spread that the model draws from (model_offset_sigma, 11.8 and 17.0 mV at tt with the slip against 3.8 and 5.8 mV without it, limit 8 mV). The sampling path's gain loss at 97 MHz, which the replica path does not see and calibration therefore does not remove, is still not a term of the model. It stands in the pending list as model_track_gain.

## Calibration term against a direct search
The model first placed each calibrated threshold at tap + u + (e_cal - e_conv) - s_k dcm, superposing the calpath bench's signed figures on the cm bench's common-mode sensitivity (design review R5-1). `make direct-search` checks that term on transistors without superposition. In the whole converter without mismatch it steps the comparator's code from -5 through the calibration path itself, one decision a code in the logic's 10-cycle slots with its edges at the slow corner's delays, keeps the first code that decides 0, and then finds the conversion thresholds through the 50 ohm path at that code and the code below it. The prediction applies the first-flip rule to those two thresholds with the superposed term (calpath figures from scratch runs of the working tree with the same edges, cm figures from the clean-clone CI run of commit 4aa21f8).

| Corner, comparator | Conversion threshold at -1 and 0, less the code 0 taps | Superposed term | Term allowed by the direct search | Code kept, direct | Code predicted |
|---|---|---|---|---|---|
| tt, 1 | -10.41 and -3.01 mV | -4.60 mV | -10.41 to -3.01 mV | 0 | 0 |
| tt, 15 | -4.71 and +3.01 mV | +3.31 mV | -4.71 to +3.01 mV | 0 | +1 |
| ss, 15 | -2.83 and +4.88 mV | +2.96 mV | -2.83 to +4.88 mV | 0 | 0 |

At comparator 15 at tt the superposed term is at least 0.30 mV too large, so its first flip lies one code above the direct search's.

The term itself, measured: the calterm bench as first built (commit 72c66ca, `make calterm`, outside CI; run of its working tree) found, at code 0 in the whole converter without mismatch, the trip point that the calibration search sees and the conversion threshold, both from decisions. Two 10 fF bench capacitors step the hold nodes while the replica pair is open, one step a slot in the logic's 10-cycle slots with the same edges, and the step is read from the held difference before the firing; six slots bisect the step that turns the comparator from 0 to 1 within a 12 mV window. The conversion threshold is a bisection through the 50 ohm path to 0.125 mV. The term is the conversion threshold less the calibration trip point. That version ran at reltol 1e-4 without device bypass throughout (next paragraph but one). The superposed terms are from the calpath and cm figures of the clean-clone CI run of commit 7376b52.

| Corner, comparator | Conversion threshold less the taps | Calibration trip point less the taps (bracket) | Term from decisions | Superposed term | Difference |
|---|---|---|---|---|---|
| tt, 1 | -2.56 mV | +4.33 mV (0.38 mV) | -6.89 mV | -4.60 mV | -2.29 mV |
| tt, 15 | +2.69 mV | +2.83 mV (0.36 mV) | -0.15 mV | +3.31 mV | -3.46 mV |
| ss, 1 | -5.94 mV | +2.23 mV (0.34 mV) | -8.17 mV | -6.30 mV | -1.87 mV |
| ss, 15 | +3.94 mV | +4.94 mV (0.34 mV) | -1.00 mV | +2.96 mV | -3.96 mV |
| ff, 1 | +0.69 mV | +7.26 mV (0.33 mV) | -6.57 mV | -5.19 mV | -1.38 mV |
| ff, 15 | +1.06 mV | -0.25 mV (0.49 mV) | +1.31 mV | +3.88 mV | -2.57 mV |

With the terms from decisions the first-flip rule keeps code 0 at all three points of the direct search: each lies inside the range that the direct search allows, and each calibration trip point at code 0 lies above its tap by less than a trim step. The superposition misses by 1.4 to 4.0 mV, and not by a fraction of a millivolt. Its cause, as far as scratch runs of copies of the calpath and direct-search benches showed it: the comparator's trip point depends on what the hold nodes do during its integration window and on how long it has rested since its last firing, and neither is in the node voltages at the PHI_C rise that the calpath bench reads. Separate sensitivities to the held and the reference common mode (about -0.74 and +0.88 mV/mV at comparator 15 at tt, from threshold bisections with the input and the ladder moved) still left about +3.1 mV there; the held difference averaged over the first 0.2 or 0.3 ns of the firing fitted comparator 15 but not comparator 1; and firing twice in the last two cycles of a slot moved the trip point by 3.5 mV.

The simulator settings limit these figures. The converter benches run at ngspice's default reltol of 1e-3 with device bypass. In scratch runs at tt, comparator 15's conversion threshold at code 0 read +2.50 to +3.01 mV over the taps for bisection windows of 5 to 40 mV at those settings, and +3.12 to +3.17 mV for all of them at reltol 1e-4 without bypass, in a copy of the direct search whose select lines come from bench sources; the calterm bench, whose select lines are tied at code 0, reads +2.69 mV at the tighter settings. The calpath bench's e_cal at comparator 15 at tt read -3.05 mV at the default settings and -2.26 mV at the tighter ones. A first version of the calterm bench at the default settings (five slots in an 8 mV window) put the terms 0.3 to 1.2 mV away from the table above, and left comparator 1 at ff unbracketed. The table is therefore good to about 0.5 mV; its differences from the superposition are larger than that, and the codes that it predicts for the direct search do not turn on it. The other benches that bisect thresholds at the default settings carry the same scatter; they were not rerun.

Fix: the model bench measures the term itself. Its characterisation runs the calterm bench at comparators 1 and 15 at its own corner and seed, in place of the calpath bench, and the model takes the term as linear in k between them (gazflash/calterm.py); the common-mode sensitivities stay in its report only. For that the calterm bench changed in three ways:

- It bisects the conversion threshold first, to 0.125 mV in a window of 32 mV each way, which holds a comparator's own offset under mismatch, and centres the calibration search 3.5 mV above it with 10 mV each way, since the table above puts the trip points from 1.3 mV below to 8.2 mV above the conversion thresholds.
- Every slot is judged. A slot's step is its held difference before the firing less the one that the replica pair leaves alone, and that one comes from a straight line through the held differences and source values of all slots, instead of from a slot without a step. The line's largest residual was 0.06 mV in the runs below.
- The calibration search runs at reltol 3e-4 without bypass, and the conversion search at 1e-4. Scratch runs of the earlier bench at 3e-4 put the trip point within 0.07 mV of 1e-4 at tt/15, ss/1, ss/15 and ff/1 in two thirds of the time, but two of the conversion thresholds one bisection step (0.125 mV) away.

Without mismatch the reworked bench reads (signoff sim of the working tree of commit 4dd3017, whose deck then tied RANGE_SYNC low and held its window as fixed values where the commit makes both parameters with the same defaults; build/calterm_final, schematic with extracted core):

| Corner, comparator | Conversion threshold less the taps | Calibration trip point less the taps (bracket) | Term | Term at 1e-4 (table above) |
|---|---|---|---|---|
| tt, 1 | -2.56 mV | +4.24 mV (0.31 mV) | -6.80 mV | -6.89 mV |
| tt, 15 | +2.69 mV | +2.92 mV (0.33 mV) | -0.24 mV | -0.15 mV |
| ss, 1 | -5.94 mV | +2.20 mV (0.27 mV) | -8.14 mV | -8.17 mV |
| ss, 15 | +3.94 mV | +4.65 mV (0.29 mV) | -0.72 mV | -1.00 mV |
| ff, 1 | +0.69 mV | +7.28 mV (0.35 mV) | -6.59 mV | -6.57 mV |
| ff, 15 | +1.19 mV | -0.50 mV (0.31 mV) | +1.69 mV | +1.31 mV |

Each term lies within 0.4 mV of the earlier run and inside the range that the direct search allows at its three points, so the first-flip rule keeps code 0 there. With mismatch, the model bench's terms at ss over eight seeds lie from -8.78 to -7.13 mV at comparator 1 and from -0.72 to +0.31 mV at comparator 15 (signoff sim of the working tree of commit 4dd3017, build/model_ss8). At ss, seed 1, the model's calibrated offset and gain error in the small range move from +0.114 LSB and +2.08% with the superposed term to -0.010 LSB and +1.44% (clean-clone CI run of commit 08df71e), against the estimate of about +0.02 LSB and +1.6% that the differences gave.

The calibration search at 3e-4 is good to about 0.4 mV. The CI run of commit 08df71e simulates the same circuit as the runs of 4dd3017's working tree, but with RANGE_SYNC held by a 0 V source instead of ground and the window as parameters. Its terms differ from theirs by up to 0.39 mV (comparator 15 at ss, seed 2), 0.28 mV (comparator 1 at tt, seed 2) and 0.10 mV or less elsewhere, because the timestep path changes. Near a trim-step boundary, such a difference moves a few first flips by a code, and it moved the model's DNL at ss, seed 1 from 0.256 to 0.262 LSB.

The cost is run time. A calterm run takes about 11 minutes at ss with eight runs at once, and a model run took 29.8 minutes against its 12-minute ceiling (eight model runs at ss at once, of which 22.6 minutes in the two calterm runs and 4.2 in the other transistor simulations). That stands in the run_time entry of the pending list. The model bench measures the term in the small range only, and the model applies it in the large range too. In the large range without mismatch, with the window at 6 mV above the conversion threshold and 16 mV each way (`make calterm-large` on the working tree of commit 4dd3017, build/calterm_large), the terms read -11.91 and -0.25 mV at comparators 1 and 15 at tt, -13.80 and +1.60 mV at ss and -9.74 and +1.27 mV at ff, brackets 0.45 to 0.56 mV. Comparator 1's term is thus 3.2 to 5.7 mV lower than in the small range, which would move the large range's calibrated offset by -0.03 to -0.04 LSB and its gain error by +0.3 to +0.9%. On commit ffb2d5f, after the SR latch was widened, `make calterm` and `make calterm-large` read -6.83, -8.14 and -6.57 mV at comparator 1 and -0.84, -1.01 and +0.79 mV at comparator 15 in the small range at tt, ss and ff, and -11.90, -13.83 and -9.16 mV and -1.22, +1.22 and -0.33 mV in the large range (brackets 0.28 to 0.56 mV), so the shifts read -0.044, -0.028 and -0.030 LSB and +0.54, +0.91 and +0.17%. The datasheet states those shifts, and the key calibration_term stays in the pending list for the large range.

## Select lines held to a half cycle in the flow
The first flow run of the calibration logic missed setup by 0.962 ns at the slow corner (ss, -40 C, 1.76 V, with a 5% derate). The constraints held every output to the rising edge that follows its falling-edge launch, and the select lines leave the code flops through the clock gate and its tree (about 1.2 ns), the flop (0.9 ns) and two decode gates. The analog macro reads CAL_EN and CAL_FIRE while CLK is high, so those two, CAL_TRACK, BUSY and CAL_ERR keep the half-cycle requirement. A comparator's selectors and reference samplers get at least five tracking cycles after its code changes before it fires again, and CALSEL changes only as a new comparator starts its 64 cycles of tracking.
Fix: the constraints give the select lines and CALSEL one whole cycle more, up to the second rising edge. The flow then reads 0.061 ns of setup slack and 0.108 ns of hold slack with no violation (scratch run on 4 cores), and the slow corner puts CAL_FIRE 2.28 ns and the select lines up to 3.46 ns after the falling edge.

## Idle power of the calibration logic (open)
With BUSY low the flow's routed logic draws 0.218 mW at the typical corner (activity from a gate-level simulation of the routed netlist into idle), against the plan's 0.05 mW goal. The gated tree draws nothing. The clock tree builder put three 16x buffers on the free-running branch that clocks the synchronisers and BUSY (about 146 uW), and five flops run free (about 8 uW each).
Fix: not made. Clocking the reset synchroniser from the gated tree, which reset opens, and keeping the tree builder off the free-running branch have not been tried. The bound was first a signoff goal on the flow bench's figure, which a goal cannot read (goals see the rows' figures only), so in the clean-clone CI run of commit 264ad04 that check could not run and stood open. It is now the own row flow_idle_power, which stands in the pending list, and the datasheet adds the figure to the converter's power.

## Codes read as BUSY falls
A test of the model that compares the kept codes with the first-flip rule failed at comparator 15 once the calibration logic took its final form: the model read +1 where the equations keep 0. The logic steps a code before its last decision is read and takes it back on a flip, and for the last comparator that happens at the very edge where BUSY falls, so the testbench read the code a delta before it settled. In the circuit the select lines settle up to 3.5 ns after that edge, and the first conversion after it samples with the sampling switches barely tracking.
Fix: the model's testbench reads the codes, and the datasheet declares D valid, from the second rising edge after BUSY falls. The logic bench counts BUSY as the plan does, 17,526 cycles at most.

## Decision time with a standard-cell clock driver
The decision bench drove CLK from an ideal pulse through 50 ohm, a 30 ps edge at the pin, and timed comparator 15 alone, which read 1.987 ns at ss on the extraction. With CLK from a sky130_fd_sc_hd__clkbuf_16 (89 ps from 20 to 80% at the pin at ss) and comparator 14 timed as well, the same bench read 2.004 and 2.015 ns at comparators 15 and 14, against the 2.0 ns row. Node crossings of that run at ss put PHI_C 0.68 ns after the CLK pin, the output node (outn) 0.58 ns later, the set inverter 0.24 ns and QB 0.12 ns after that, and then the NOR latch's series pull-up took 0.39 ns to charge D. Falling decisions took 1.70 ns, because the latch's pull-down drives D directly.
Attempts, each on a copy of the extracted core with the devices changed in its netlist and new nodes given about 2 fF of wiring, at ss (scratch runs):
- an output inverter, D = NOT(QB): 1.75 ns rising, but 2.03 ns falling, because the slow series pull-up then charges QB;
- a non-inverting buffer of two inverters after Q: 2.07 ns rising;
- the latch and its input inverters widened, with the topology unchanged: pull-ups of 4 um read 1.90 ns rising with the inverters as they were, 1.80 ns with the inverters (1/2 um) and pull-downs twice as wide (1.67 ns falling), and pull-ups of 6 um 1.76 to 1.79 ns.

The fourth, drawn (commit 6a6afb6), read 1.861 ns at ss, but its signoff run read a memory of 0.038 LSB at ss against the 0.03 LSB row (0.006 before). At the same input, the held input less the reference pair differed by only 0.36 mV between a previous sample at -8 and at +8 LSB, while the thresholds differed by 1.19 mV, so most of it came from the comparator. Near the trip point both outputs hover undecided, both inverters turn partly on, and the wider pull-downs on set and rst pull whichever latch node is high, which couples back into the comparator (0.92 fF from D14 to xa, 0.33 fF from DB14). The old sizes on the new layout read 0.026 LSB and the new sizes on the old layout 0.030 LSB. Memory at ss on copies of that extraction, with the rising decision:
- pull-downs on set and rst back at 1 um: 0.010 LSB, 1.915 ns; at 1.5 um: 0.010 LSB, 1.880 ns;
- inverters at Wn = Wp = 2 um: 0.006 LSB, 1.884 ns; at 1.5/1.5 um 0.010 LSB and 1.907 ns, at 2/1.5 um 0.014 LSB and 1.916 ns, at 2.5/2 um 0.006 LSB and 1.902 ns.

Fix: the latch's pull-ups are 4 um in two fingers and its pull-downs 2 um, and the set and rst inverters are 2/2 um, whose low switching point keeps them off while the outputs are undecided. The core draws each pull-up as two 2 um devices side by side, so the comparator row keeps its height and the core grows to 234.8 x 136.0 um. On the extraction of commit ffb2d5f the bench reads 1.893 ns at ss in the converter's signoff run and 1.898 ns in the core's (clean-clone signoff runs), 1.613 ns at tt and 1.432 ns at ff (`signoff sim`), the slower comparator being 14 at every corner, and falling decisions take 1.70 and 1.72 ns at ss (scratch). The memory bench reads 0.010, 0.006 and 0.014 LSB at tt, ss and ff, and the converter's power at tt in the large range rose from 2.099 to 2.195 mW. A decision with Q toggling takes 0.319 pJ at tt in the comparator_decision bench, against 0.254 pJ before and the plan's 0.25 pJ line. CLK to PHI_C is unchanged: 0.68, 0.54 and 0.47 ns at ss, tt and ff, where the plan counted on about 0.45 ns at ss.

## Offset spread after the SR latch change
In the clean-clone signoff run of commit ffb2d5f the slice bench reads comparator 15's offset spread over 20 seeds at 5.98, 5.84 and 6.01 mV at tt, ss and ff, against 4.41 to 4.46 mV before the SR latch and its set and rst inverters were widened, and comparator 14's at 5.35, 5.72 and 5.15 mV. The offset_sigma row reads comparator 15 alone and holds its 8 mV line; the 5 mV stretch row is missed at both comparators.
Cause: the draw, not the circuit. Scratch `signoff sim` runs of the slice bench at tt on seeds 1 to 60, on commit 7701fb8 and on commit ffb2d5f, read 6.01 and 7.46 mV before the change and 5.10 and 5.30 mV after it at comparators 15 and 14; seeds 1 to 20 of the same runs give the 4.41 and 5.59 mV of before and the 5.98 and 5.35 mV of after. The per-seed offsets of the two circuits correlate by 0.00 at comparator 15 and 0.11 at comparator 14 over the 60 seeds, so the extracted core's new devices give every device another mismatch draw for the same seed, and a sigma from 20 draws has a standard error of about 16%. The mean offsets fell from +4.0 to +1.8 mV at comparator 15 and from +6.8 to +1.5 mV at comparator 14 over the 60 seeds, a systematic shift that calibration removes. The ten schematic instances of the model_offset bench read 5.85 mV at seed 1, against 5.75 mV before.
Fix: none made. The offset_sigma_stretch entry of the pending list carries the stretch row with both comparators' figures.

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

## Systematic offset of comparator 15 beyond one trim step (open)
Comparator 15 sits 15 to 27 mV (two to three and a half trim steps) above its tap difference at every corner, where the plan allowed one step. The calibration still removes it, because it is inside the trim range of five steps, but it leaves less range for mismatch.
Scratch benches derived from the slice, cm and decision benches, each run once with `signoff sim` at tt without mismatch and not kept in the project, split the +20.4 mV as follows. The NMOS bootstrap switches lower the hold common mode by 18.3 mV when they open, while switch S raises CR's common mode by about 2 mV, and through the common-mode sensitivity that mismatch gives about +18 mV (lowering CR's common mode by 19.8 mV in a test bench left +2.5 mV). The charge that S leaves on CR grows with the tap voltage and adds 7 to 8 mV. CR ends tracking about 4 mV short of its taps when the other comparators share the ladder. The decision-dependent kick of the other fourteen comparators adds only about 2.6 mV, far less than the plan's 7.7 mV estimate.
Fix: not made yet. The candidates measured at tt are a 20 mV lower common mode on CR after opening (for example S as a bootstrapped nfet scaled to CR, which also removes the signal-dependent charge), a 2.4 pF hold capacitor with CR doubled (6.3 mV left), and a smaller CR (about 53 fF cancels it at tt but breaks the CH/15 rule and will drift with corner).

## Common-mode sensitivity (open)
The cm bench reads a threshold shift of 0.78 to 1.19 mV per mV of input common mode over the corners (0.93 at comparator 15 at tt), so a 10 mV common-mode error costs about 0.3 LSB in the small range. The trim step seen at the comparator is also 0.27 to 0.29 LSB against a tap step of 0.25 LSB. The four-input pair causes most of it (0.58 mV per mV for one comparator from ideal sources), because the threshold scales as the reference difference over the overdrive. The same scratch runs cut it to 0.60 in the full converter with the tail split between the input pair and the reference pair (7 ps slower at ss, energy unchanged), and to 0.46 for one comparator with 3/1.0 input devices (76 ps slower). None of the sizings tried comes near the own row's 0.05 mV per mV. That needs the references' common mode to follow the held common mode, or a switched-capacitor subtraction of input and reference, and neither has been simulated.
Fix: not made yet. The own row stands in the pending list with its best figure.

## Replica path short of its taps
The first calpath bench read 0.96 LSB at tt, 2.4 LSB at ss and 0.39 LSB at ff between the calibration path and the 50 ohm path, against 0.05 LSB. The replica pair reopened at every CLK rise, and each opening and each start of tracking drew about 50 mV of charge from the multiplexer nodes, whose tap paths measured 1.3 to 2.8 kohm. Tracking for 2.2 ns a cycle left the hold nodes 22 to 53 mV short of their taps, and the pumping pulled the ladder's common mode down by about 110 mV.
Fix: clock_gen drives the replica phase as NOR(PHI_C, KEN) without CLK, so the replica pair tracks for all four tracking cycles and opens when CAL_TRACK falls. The same bench reads 0.012 LSB at tt, 0.42 LSB at ss and 0.062 LSB at ff in the CI run. At ss the hold nodes still end the four tracking cycles about 12 mV short of their taps after the previous firing, and a multiplexer four times wider made that worse (0.56 LSB), so the multiplexer's resistance is not the cause. That part stays open in the pending list. The opening is then set by the logic's CAL_TRACK edge, not by CLK, which is harmless for a static calibration input.

## Threshold gain error and missing end codes at ff (open)
The ramp at nominal trim puts every threshold about 12.5% further from zero than its taps at tt (comparator 15 at 246 mV against 218.75 mV in the small range, 492 mV against 437.5 mV in the large range) and about 14.5% at ff. In the large range at ff comparators 1 and 15 then lie beyond the 0.5 V full scale, so codes 0 and 15 never appear. The gain error is the threshold-proportional part of comparator 15's systematic offset: the hold node's common mode drops when the NMOS switches open while CR's rises, and the comparator's common-mode sensitivity turns that into a shift in proportion to the threshold, to which switch S adds its signal-dependent charge. Calibration removes it, but the ramp runs at nominal trim.
Fix: not made yet. It belongs with the common-mode step at opening (see the systematic offset above), and the ramp row at every corner stands in the pending list.

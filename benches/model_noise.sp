gazflash model noise, input-referred noise of one decision from .noise
.csparam lsb=0.03125
.csparam supply={vdd}
.csparam majority=0.38866

* Sparse, because KLU breaks .noise.
.option sparse

* ngspice has no periodic noise analysis, and its devices are silent in transient, so every
* figure here is an estimate. The comparator is taken at the operating point with its clock
* high and both pairs at VCM, its noise density at XA and XB is referred to its input, and the
* sinc window of an integration as long as its own integration phase weights it. The sampled
* noise is kT/C of the kit's capacitors with their wiring, two hold nodes and two references.

* supply and the comparator under test, comparator 8, tail on
Vdd vdd 0 {vdd}
Vcm cm 0 1.0
Vin inp cm dc 0 ac 1
XN inp cm cm cm vdd q qb vdd 0 comparator
* Noiseless pull-ups hold XA and XB near the middle of their integration swing, where the quad
* conducts in saturation. Without them the operating point is the latched metastable one, with
* the quad in deep triode.
RPA xn.xa vdd 2k noisy=0
RPB xn.xb vdd 2k noisy=0
XLN q 0 0 vdd vdd y sky130_fd_sc_hd__inv_2
CW_Q q 0 20f

* the same comparator clocked from 50 ohm with 1 mV of input, to time its integration
Vclk clk_src 0 pulse(0 {vdd} 0.2n 50p 50p 2.45n 5n)
Rclk clk_src clk 50
Vstep tinp cm 0.001
XT tinp cm cm cm clk tq tqb vdd 0 comparator
XLT tq 0 0 vdd vdd ty sky130_fd_sc_hd__inv_2
CW_TQ tq 0 20f
CW_CLK clk 0 100f

* hold and reference capacitors with their wiring, each charged through 1 kohm
Vsample sample 0 dc 1.0 ac 0
Rhold sample hold 1k
XCH hold 0 sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
CW_HOLD hold 0 30f
Rref sample ref 1k
XCR ref 0 sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25
CW_REF ref 0 25f

.control
set num_threads=1
set failed = 0

* integration window, from the CLK rise to the mean of both outputs at half the supply
tran 5p 3n
let half = supply / 2
let clk_rise = -1
let settled = -1
meas tran clk_rise when v(clk)=$&half rise=1
let integrating = v(xt.outp) + v(xt.outn)
meas tran settled when integrating=$&supply fall=1 td=0.2n
if clk_rise < 0 or settled < clk_rise
  echo "noise: the integration window was not found"
  let tally = $failed + 1
  set failed = "$&tally"
end
setplot const
let window = tran1.settled - tran1.clk_rise
destroy tran1

* comparator noise density at the integration nodes referred to the input
noise v(xn.xa, xn.xb) vin dec 20 1e6 1e11
setplot const
let f = real(noise1.frequency)
let points = length(f)
let x = pi * f * window
let weight = (sin(x) / x) ^ 2
let density = noise1.inoise_spectrum ^ 2 * weight
let low = density[0, points - 2]
let high = density[1, points - 1]
let width = f[1, points - 1] - f[0, points - 2]
let comparator = 1000 * sqrt(mean((low + high) / 2 * width) * (points - 1))

* sampled noise of one hold and one reference capacitor, integrated to far above their corners
noise v(hold) vsample dec 10 1 1e13
setplot const
let hold_noise = noise4.onoise_total
noise v(ref) vsample dec 10 1 1e14
setplot const
let ref_noise = noise6.onoise_total
let sampled = 1000 * sqrt(2 * hold_noise ^ 2 + 2 * ref_noise ^ 2)
let hold_uv = 1e6 * hold_noise
let ref_uv = 1e6 * ref_noise
echo "noise_hold_uv = $&hold_uv"
echo "noise_reference_uv = $&ref_uv"

* per decision, and the spread of the trip point that a majority of 10 leaves
let decision = sqrt(comparator ^ 2 + sampled ^ 2)
let term = majority * decision / (1000 * lsb)
let window_ps = 1e12 * window
echo "noise_window_ps = $&window_ps"
echo "noise_comparator_mv = $&comparator"
echo "noise_sampled_mv = $&sampled"
echo "noise_decision_mv = $&decision"
echo "noise_term_lsb = $&term"
echo "search_failures = $failed"
.endc
.end

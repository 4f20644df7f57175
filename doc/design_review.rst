Design review
=============

The plan was reviewed before design work against the specification alone. Each
finding below is a failing case that the reviewers worked by hand, with the fix
now in the design and the bench or test that covers it. A second reading of the
plan added the cases R2-1 to R2-3. The first transistor netlist was then read and
simulated again (R3-1 to R3-6), the revised plan reviewed once more (R4-1 to
R4-5), and the drawn converter with the plan for the logic and the model read
again (R5-1 to R5-7). The status column says what CI runs today.

.. list-table::
   :header-rows: 1
   :widths: 8 30 9 30 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by (status)
   * - DR-01
     - A trim split between the two sides moved the reference common mode by half a step, so odd and even trim steps differed and the first-flip DNL reached 0.29 to 0.43 LSB.
     - serious
     - Taps are spaced LSB/8 and both sides move together, so REFP_k + REFN_k is 2 VCM at every code. The selectors are 11:1 on each side.
     - cm bench, codes 0 and +1 at comparators 1, 8 and 15 (runs in CI; the trim step seen at the comparator is 0.232 to 0.262 LSB against 0.25)
   * - DR-02
     - The four-input comparator turns a 10 mV input common-mode error into up to 0.6 LSB at comparator 15, far above the plan's budget.
     - serious
     - The sensitivity is measured and stated as an input common-mode tolerance, and INL is taken against the end-point line.
     - cm bench and own row cm_sensitivity (runs in CI, unmet and pending), model common-mode term (not built)
   * - DR-03
     - Fifteen input gates divide the floating hold node by about 15% when they fire, while the ladder re-drives the reference gates, so comparators 1 and 15 spend most of their trim range on it.
     - serious
     - Each reference gate sits on its own sampled capacitor CR of CH/15 (ref_sampler), isolated while the comparators fire, so both inputs see the same division.
     - slice bench, nominal-code offset of comparators 14 and 15 (runs in CI; the mean offset of comparator 15 over 20 seeds is +1.5 to +9.1 mV over the corners, within one 7.8 mV step except at ss)
   * - DR-04
     - At comparator 15 the other fourteen comparators kick the hold node one way by about 7.7 mV, and a bench at the centre comparator would see the benign case.
     - serious
     - The kick repeats between calibration and conversion and is calibrated. Decision time is taken at comparator 15 with all fifteen comparators on the hold node, from its own trip point.
     - decision bench at comparator 15 with all fifteen comparators (runs in CI), slice bench (runs in CI)
   * - DR-05
     - The replica switch's charge goes into the taps next to the comparator under calibration just before it fires.
     - serious
     - The replica pair opens four cycles before the comparators fire (N_SETTLE = 10 with 6 tracking cycles, from benches/calibration_timing.spice).
     - calpath bench and own row calpath_difference at comparators 1 and 15, with CAL_TRACK and CAL_FIRE launched from the falling edge with the routed logic's delays (runs in CI; unmet at ss at comparator 1 and pending)
   * - DR-06
     - About 90 flip-flops clocked while idle and registered one-hot select lines draw several times the logic's power line.
     - serious
     - The logic gates its own clock while idle and decodes binary codes with gates.
     - flow bench idle_power_mw and own row flow_idle_power at 0.05 mW (runs in CI; 0.218 mW, unmet and pending, because the clock tree builder put 16x buffers on the free-running clock)
   * - DR-07
     - The agreement row compared the slice's best-code residual with the model's first-flip residual.
     - serious
     - The model bench applies the first-flip search to the extracted slice and to the model alike.
     - model bench, agreement_lsb, which applies the first-flip rule with the calibration term to the extracted slice's thresholds and compares the model at the same code (runs in CI)
   * - DR-08
     - Kind models has no DRC, LVS or extraction check for the drawn core.
     - serious
     - The core gets a second configuration of kind analog when it is drawn.
     - signoff/core.toml with DRC, LVS and core_decision_time on the extraction (runs in CI; met)
   * - DR-09
     - D was marked valid while the ladder still carried the old range, and a range change during a search was undefined.
     - moderate
     - BUSY is high from reset and from every synchronised change, a change restarts the wait, and the synchroniser has a reset value.
     - logic bench, with a range change mid-count, during the wait, twice within the wait and at reset release (runs in CI)
   * - DR-10
     - With the previous sample still on the hold capacitor, the boosted gate-to-channel voltage exceeds 1.95 V at ff for a boost ratio of 0.89 or more.
     - moderate
     - The boost ratio is held at or below 0.84 at ff and Ron is checked again at ss.
     - stress bench and own row stress_device_voltage at ff (runs in CI)
   * - DR-11
     - N_SETTLE was defined two ways, one cycle apart.
     - moderate
     - One definition, now 10 cycles a decision with 6 of tracking (benches/calibration_timing.spice) and 64 cycles for a new comparator.
     - calpath bench and the RTL read the definition, the RTL through a header that tools/make_timing.py writes from it, and the logic bench checks the slot timing (runs in CI)
   * - DR-12
     - Four 0.02 LSB error terms give a 95th-percentile DNL of 0.305 LSB.
     - moderate
     - The terms are sigmas whose root-sum-square is at most 0.03 LSB.
     - model bench, dnl_p95_lsb (runs in CI)
   * - DR-13
     - The plan's run-time ceilings summed past the CI budget.
     - moderate
     - Per-run ceilings, threshold searches by bisection inside one ngspice run, each bench timed at the slow corner.
     - CI log, where tools/bench_times.py prints each bench's CPU time and the total
   * - DR-14
     - The SNDR row took a 95th percentile where the specification gives a plain minimum.
     - moderate
     - The figure is the lowest SNDR of the 200 draws.
     - model bench, sndr_db, the lowest of 200 draws (runs in CI)
   * - R2-1
     - A sampling path that leaves 3 to 8% of each step untracked distorts a 97 MHz tone by about 1 LSB, yet passes the slow ramp, the start-up and the stress rows, and the model has no term for it.
     - serious
     - A transistor bench drives the loaded sampling path with a full-scale tone near 97 MHz at every corner and holds the per-sample error to 0.05 LSB. The model will take that error.
     - track bench and own row track_error at every corner (runs in CI). The model bench takes the residual from its own shorter track simulation at its corner (runs in CI), but not the sampling path's gain loss (pending as model_track_gain)
   * - R2-2
     - The bit order of SELN was undefined, so the logic and the selector could disagree and every code would move only the reference common mode. Code 0 hides it.
     - serious
     - Bit i of both buses is trim code i - 5, so SELN[k][10] selects T(-4(k-8)-5). The top wires each selector in that order.
     - tests/test_netlists.py checks the top's selector wiring and the preset at codes -5, 0 and +5, and the selorder bench finds comparator 15's threshold at codes -5, 0 and +5 on select lines that the RTL drives, held by own rows rtl_code_span and rtl_code_order (run in CI)
   * - R2-3
     - Comparators still waiting for calibration at code -5 decide differently from conversion, so the kickback that comparator 1 is trimmed against never occurs in use.
     - moderate
     - Every code is set to 0 at the start of a search and only the comparator under search steps from -5.
     - calpath bench at comparator 1 with every other code at 0, and the logic bench, which checks every code at 0 when a search starts (run in CI)
   * - R3-1
     - At PHI_C the reference pairs on CR sat 12 to 19 mV above the held common mode, because the NMOS main switches lowered the hold node while the transmission-gate switch S raised CR. Through the comparator's common-mode sensitivity that was most of a 12 to 15% threshold gain error.
     - serious
     - S is an nfet on one boosted gate line PHI_S, scaled to take the hold node's step, with a low-Vt pfet dummy on CR.
     - own row threshold_error on the ramp at every corner and range, slice offset, cm bench (run in CI; threshold_error met at 0.0625 to 0.25 LSB with the extracted core, after its reference spines were shielded by both hold nets and CR was drawn for its wiring; the common modes still differ by -2.2 to +12.4 mV, and cm_sensitivity is pending)
   * - R3-2
     - Switch S left 7 to 9 mV on CR's differential, growing with the tap, because both halves of a transmission gate inject the same sign.
     - serious
     - The nfet S with a constant overdrive and the pfet dummy leave 0.1 to 0.5% of the tap difference (scratch runs).
     - threshold_error row and slice offset (run in CI)
   * - R3-3
     - CR ended tracking 3 to 4 mV short of its taps at ss, and comparator 15 remembered the previous sample by 0.085 LSB.
     - serious
     - A stiffer ladder, wider selector gates and the nfet S. CR ends 0.002 to 0.045 LSB from its taps in scratch runs, mostly from the ladder's own disturbance. On the drawn core each reference spine runs between one shield spine of each hold net, so a differential step of the hold nodes does not reach CR.
     - memory bench and own row memory at every corner (runs in CI; met at 0.006 LSB on the extracted core)
   * - R3-4
     - Codes 0 and 15 were missing at ff in the large range, from the gain error of R3-1 and R3-2.
     - serious
     - The fixes of R3-1 and R3-2.
     - ramp_missing_codes and threshold_error at every corner and range (run in CI)
   * - R3-5
     - calpath_difference read 0.42 LSB at ss, with the hold nodes 11.6 mV short of their taps, and a wider multiplexer made it worse.
     - serious
     - The replica pair's recharge current sagged the ladder itself, and the replica's bottom plate dragged the multiplexer node at the opening. Wider multiplexer gates, the cell replica_switch, and 6 tracking cycles of 10.
     - calpath bench with hold_error_mv, own rows calpath_difference and calpath_common_mode (run in CI; unmet and pending)
   * - R3-6
     - The whole CI run took 51 minutes and 377 CPU-minutes, and one ramp run 36.5 minutes at ss.
     - moderate
     - Ceilings a run from the plan, bench times printed against them. No simulator setting passed the side-by-side ramp comparison, so none changed.
     - tools/bench_times.py in the CI log (the ramp, slice, cm, memory and track runs are over their ceilings with eight runs at once, the ramp most, and the runs are over 300 CPU-minutes; pending as run_time)
   * - R4-1
     - Benches share no results, so the model bench cannot read the block benches' figures.
     - serious
     - The model bench simulates its own inputs in each run.
     - model bench, which runs its own calterm, comparator-instance, noise, track and converter simulations at its corner and seed (runs in CI)
   * - R4-2
     - The plan's CI table did not close at 300 CPU-minutes.
     - serious
     - A table that closes at 300 CPU-minutes with per-run ceilings.
     - tools/bench_times.py in the CI log (over the budget, pending, see the README's run times)
   * - R4-3
     - The replica bootstrap draws 50 to 100 fC through the calibration multiplexer, recovering with a time constant near 13 ns.
     - serious
     - Confirmed in part at ss. The ladder sag of R3-5 was the larger cause. A path near 3 kohm at ss, replica_switch, and 6 tracking cycles.
     - calpath bench, which prints hold_error_mv (runs in CI)
   * - R4-4
     - The reference-path limits and the kick added to 1.6 trim steps against a one-step row.
     - moderate
     - The measured kick (2.6 mV) closes the budget at 7.5 mV against a 7.8 mV step.
     - own row threshold_error at 0.25 LSB (runs in CI)
   * - R4-5
     - The decision budget started at PHI_C while the locked row starts at CLK.
     - moderate
     - Every time is counted from CLK, and the decision bench measures from the CLK pin.
     - decision bench and decision_time on the extracted core (runs in CI), core_decision_time on the extracted core (runs in CI)
   * - R5-1
     - Calibration lands each threshold where its own path puts it. The replica path's common-mode difference, through the comparator's common-mode sensitivity, moves comparator 1's calibrated threshold by about 0.18 LSB at tt.
     - serious
     - The model carries for each comparator the term that its bench measures from decisions at comparators 1 and 15 at its own corner and seed, linear in k between them and defined once in gazflash/calterm.py: the calterm bench's conversion threshold through the 50 ohm path less the trip point that the calibration search sees through the replica path, both at code 0. The superposed term (e_cal - e_conv) - s_k dcm, which the model carried first, lay 1.4 to 4.0 mV above it and kept a code one above a direct first-flip search through the calibration path at comparator 15 at tt; the measured term keeps the direct search's code at all three of its points (design notes). The term is measured in the small range only, and the key calibration_term stands in the pending list for the large range.
     - model bench, which runs benches/calterm.sp at comparators 1 and 15, and tests/test_model.py for the term's sign (run in CI); make direct-search and make calterm (outside CI, recorded in the design notes)
   * - R5-2
     - The agreement figure jumped by a whole trim step when two quantising searches differed near a flip.
     - serious
     - The agreement compares the model and the slice at the code that the transistor side's first-flip rule keeps, with a noiseless model.
     - model bench, agreement_lsb (runs in CI)
   * - R5-3
     - CAL_FIRE launched from the rising edge would move PHI_C late and cut off the decisions nearest the flip.
     - serious
     - Every control of the calibration logic is launched from the falling edge. The flow holds CAL_EN, CAL_FIRE and CAL_TRACK to the next rising edge, and the calpath bench and the direct search take their edges from the routed logic at ss.
     - flow bench setup and hold slack, calpath bench, direct search (run in CI, except the direct search)
   * - R5-4
     - The model, its fault and the logic would push CI past its limit.
     - serious
     - The model bench's transistor simulations are shortened, and the model fault is aimed at a two-run own row (model_offset_sigma) instead of the model rows.
     - tools/bench_times.py in the CI log (the model bench's time against its 12-minute ceiling is in the README)
   * - R5-5
     - The DNL row had almost no margin against the ideal LSB at ss.
     - moderate
     - DNL is taken against the end-point step and INL against the end-point line.
     - model bench, dnl_p95_lsb and inl_p95_lsb, and tests/test_linearity.py (run in CI)
   * - R5-6
     - The decision row is met by 13 ps at ss on the extraction.
     - moderate
     - Wider SR latch and set/rst inverters; the bench times both drawn comparators behind sky130_fd_sc_hd__clkbuf_16 and reads 1.898 ns.
     - decision_time, core_decision_time, memory (run in CI)
   * - R5-7
     - BUSY lasts longer than the search, up to 17,526 cycles.
     - moderate
     - The datasheet quotes 17,526 cycles (87.63 us).
     - logic bench, which counts BUSY with no comparator flipping (runs in CI)


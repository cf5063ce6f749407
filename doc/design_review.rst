OPHAB design review
===================

The plan was reviewed before design by reviewers who had only the specification and the plan, a second reading of the plan added the cases W1 to W5, a review of the first built stage added L1 to L13, and a review of the drawn core and a reading of the plan for the last parts added the D and P cases. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose test is not built yet says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At ss_cold a transmission gate at mid-supply sees about 0.54 V of drive against thresholds near 0.65 V, so a sampling switch of W/L 20 is near 0.5 Mohm and Cs cannot track in a phase.
     - high
     - Every mid-supply signal switch is a bootstrapped NMOS switch (ophab_bsw). The CMFB switches stay transmission gates sized for their small charge.
     - ``make ron`` sweeps every switch kind over its signal range at all four corners into ``doc/switch_ron.md``. transfer and settle_fast run at ss_cold in CI.
   * - R2
     - A stage that settles to minus twice the input fails the gain rows (1.96 to 2.04) at every corner.
     - high
     - Cs of vinp reaches the OTA input that Cf feeds back from voutp, so voutp - voutn = +2 (vinp - vinn).
     - transfer at every corner, and a measurement test in which a slope of -2 is reported as -2.
   * - R3
     - In an operating point of the p2 state ctl1, ctl2 and the summing nodes touch only capacitors and open switches, so leakage places them and the loop margins come from a wrong bias.
     - high
     - The loop benches hold each switched-capacitor node with a DC path to its converged value (1 Mohm in series with 1e12 H, open in the transient), with the CMFB charge offsets measured at the end of the transient, and force the clock logic to its p2 state. The held operating points converge at every corner, ss_cold included, since the decks start in power-down and seed them from their own transient (L2).
     - loop_fast and loop_lp fail when the AC operating point is more than 5 mV from the clocked transient at o1, the outputs, ctl1 or ctl2 (figure op_diff_mv).
   * - R4
     - A bench whose iref mirror and clock buffers share vdd reads at least 11 uA at power-down against the 5 uA limit.
     - high
     - The supply rows measure the vdd pin through a 0 V source plus the iref pin. The bench mirror, buffers and next-stage switches have supplies of their own.
     - supply_fast, supply_lp and supply_pd, the last at ff_hot.
   * - R5
     - With both inputs at vcmi the open first stage amplifies its offset and o1 sits hundreds of millivolts apart at the end of p1.
     - medium
     - An ophab_bsw shorts o1p and o1n in p1 and opens with the early p1 edge.
     - settle_fast prints o1_diff_mv, the largest o1p - o1n at the end of p1, at every corner and mismatch sample (below 20 mV expected).
   * - R6
     - With ctl1 on the whole tail, the first-stage CM loop crosses near the folding-node pole and its margin falls to about 45 degrees.
     - medium
     - ctl1 drives MT2, a third of the tail. The fixed mirror MT1 carries the rest.
     - cm1_pm_fast and cm1_pm_lp at every corner.
   * - R7
     - Floating refresh capacitors leak through their open switches during sleep, and the first refresh after release samples moving bias lines.
     - medium
     - Asleep, each refresh capacitor sits across its sense capacitor with its reference side open. After a release the refresh stays held for at least 300 ns, two whole periods for any release instant (clk_hold in the clkgen block bench).
     - The wake testbench prints the held drifts of each case over its 5 us of sleep and the phase at which ctl1, ctl2, vb1 and vb2 are back within 1 mV. In the CI run of f4b7606 CMFB1 holds within 1.04 mV everywhere, CMFB2 moves by up to 19.5 mV (wake case) and 61.7 mV (mode-change case) at ff_hot, every case is back by phase 9, and the wake rows read at most 0.047 %. The 5 mV aim is missed at ff_hot and listed as held_charge. ``make sleep`` on 38db6a4 recorded the 50 us sleep at ff_hot (doc/wake_sleep.md) and was not rerun on this circuit.
   * - R8
     - Flops without reset let ready be high at the first phase after power-up, or survive sleep.
     - medium
     - pd clears ophab_ctrl asynchronously and its release passes two p1 flops.
     - Not built yet: ophab_ctrl and its bench are listed.
   * - R9
     - Mc1 and Mc2 only sink, so when I15 exceeds I9 by more than the standing current of Mc the output common mode leaves its range, about one sample in seven in low-power mode with Mc at a quarter of the branch.
     - medium
     - Mc1 stands at a mean of 65.0 uA in fast mode and 15.1 uA in low-power mode at tt over 30 samples (mirror ratio 2.5, L = 0.4 um mirror devices to cut the spread). The spread of ctl1 - vb1, which CMFB1 carries onto o1, came mostly from the quarter-size vb1 replica, which is now a full-size half of the folded cascode, and in low-power mode MT2 carries two thirds of the tail. ``make spread`` (30 fixed-seed samples of the bias_op testbench through signoff sim, with each CMFB replaced by its switched-capacitor law) reads a mean of 5.2 sigma at tt and 4.4 sigma at ss_cold in low-power mode on commit 359092a, so the four-sigma aim is met. The earlier 5.0 sigma came from stand-ins with a gain of 20 and did not hold.
     - ``make spread`` writes ``doc/branch_spread.md``. ``make mismatch`` writes ``doc/lp_mismatch.md`` (settle_lp and loop_lp over 10 samples at tt and ss_cold, on the extracted core), which meets every row in all 20 samples on commit e2d02d6, pm_lp at 66.9 degrees at least.
   * - R10
     - The CPU time of the longest runs was not costed, and a held reference per wake phase would cost about 80 us of simulation per corner.
     - medium
     - wake and startup use steady-state held references in the same transient, the logic appears only where ready is judged, and planted faults aim at short rows.
     - ``make cputime`` tallies the ngspice runs of a whole CI run into the README's CPU table. The CI run of f4b7606, pinned to two cores, took 87.5 minutes, 119.0 scaled to the reference machine, against the aim of 80, and the CI run of d4564da with the model bench 77.4 minutes, 126.9 scaled, against the aim of 90, which is listed as ci_cpu after three attempts.
   * - W1
     - After a supply ramp with pd high, or a long sleep, ready rises at the fourth phase while the CMFB capacitors are still far from their bias values.
     - medium
     - ophab_ctrl must hold ready low after every release for the recovery count measured from discharged CMFB capacitors, and a bench must ramp with pd high and then release it.
     - Not built yet: ophab_ctrl is listed with this rule.
   * - W2
     - A mode change made while asleep reaches the applied mode only after two p1 edges following release, just as the refresh resumes, so the refresh samples bias lines of the other mode.
     - medium
     - While pd is high, ophab_clkgen opens all four latches of its mode synchroniser, so modeq follows the pin and the bias wakes in the new mode.
     - The mode case of the wake testbench sleeps in low-power mode, raises mode and the clock rate while asleep, and holds every phase from the fourth to the end of its window to 0.1 % (row wake_mode_change). The ready count after such a wake waits for ophab_ctrl.
   * - W3
     - supply_pd leaves out ophab_ctrl, whose clocked flops could add 2 uA or more at ff_hot.
     - medium
     - The synthesised ophab_ctrl must be included, with its real clock connection, in all three supply decks.
     - Not built yet: listed with ophab_ctrl.
   * - W4
     - A release just before p1 rises gives the first p1 edges about 50 ns earlier than a release just before p2, which shortens a refresh hold counted on p1 edges and can make a phase count one phase early.
     - medium
     - The hold counts three falling edges of p1, at least 300 ns from any release instant in the block bench. The ready count must be sized for the earliest capture.
     - The p1 case of the wake testbench releases pd 2 ns before p1 rises and holds every phase from the fourth to the end of its window to 0.1 % (row wake_release_p1).
   * - W5
     - After the user raises mode and the clock rate together, one or two phases run at 10 MS/s on low-power bias while ready stays high.
     - medium
     - ophab_ctrl must force ready low as soon as the mode pin differs from the applied mode, until the recovery count ends.
     - Not built yet: listed with ophab_ctrl and the mode-change bench.
   * - L1
     - The CMFB transmission gates read 250 to 265 kohm at ss_cold over 0.43 to 0.55 V, so their time constant with 200 fF is longer than a fast p1 and settle_fast carries a slow tail there.
     - high
     - A gate-boosted version that took its charge from vb1 and vb2 kicked them at every edge and was taken out again. Every NMOS of the CMFB refresh and sharing switches is now gated from boosted lines (cmrh, cmxh) that ophab_clkgen makes from vdd, and the vb1 and vb2 refresh switches are NMOS only (doc/failures.md). The lines are clamped to a level that does not follow vdd, at 1.5 V or less (rows boost_peak and boost_line, D1). Every path meets at ss_cold, but at tt and ff_hot the clamp level sits below vdd, the lines stay at vdd and the vb1 path is slow, which is listed as cmfb_refresh_tt_ff_hot.
     - ``make ron`` judges every CMFB path against a seventh of the fast p1, through signoff sim at the four corners (doc/switch_ron.md). settle_fast at ss_cold, and boost_peak and boost_line at every corner in CI.
   * - L2
     - Every transient deck started by source stepping from arbitrary CMFB charges, and at ss_cold settle_lp and the held loop operating point had no solution.
     - high
     - Decks start with pd high for 198 ns and .ic on the CMFB control, summing, plate and output nodes. The loop decks seed 64 nodes of the held operating point from the end of their own transient. A 10 Gohm shunt stays as a regulariser, which the power-down operating points of settle_fast and settle_lp needed at ss_cold (the wake decks, which report held drifts, widen it to 10 Tohm), and the transient decks solve with KLU, which the extracted CMFBs need there.
     - settle_lp, loop_lp, startup_lp and loop_fast have figures at ss_cold (CI, and signoff sim of loop_fast at each corner).
   * - L3
     - CMFB2 loses 56 mV of held charge in 5 us of sleep at ff_hot.
     - medium
     - Asleep, vb1 and vb2 go to vdd above the plates, their refresh switches are NMOS only, MND's source opens, and MPD3 in the OTA opens the sources of Mc1 and Mc2, so the outputs no longer drag ctl2 below vss. The fixture's shunt drained the held nodes through every device terminal, and the wake decks widen it. CMFB1 then holds within 5 mV at ff_hot. CMFB2's outcm - ctl2 still moves by about 15 mV, because the outputs float between the next-stage samples asleep, and clamping them to vdd cost 18.1 uA of ipd. Listed as held_charge after three attempts (doc/failures.md).
     - wake prints held1_drift_mv and held2_drift_mv at every corner. ``make sleep`` records the 50 us sleep in doc/wake_sleep.md.
   * - L4
     - Bias legs at other drain voltages than their diodes carry up to 1.5 times their design current in low-power mode.
     - medium
     - Cascoded diodes and legs, units with the finger width of their devices. Measured ratios are stated in the cell. ff_hot in low-power mode stays at 1.30 to 1.36 after three attempts (the cascodes and two vbn followers, doc/failures.md) and is listed as bias_lp_ff_hot, with every row still met there.
     - bias_op testbench (operating points at every corner, both modes), supply_fast and supply_lp.
   * - L5
     - The vb1 replica servo, the vcmi follower and both CM loops in the p1 state have no margin figure.
     - medium
     - Own rows vb1_servo_pm_fast, vb1_servo_pm_lp and vcmi_follower_pm (bias_loops), and cm1_pm_p1_fast, cm2_pm_p1_fast, cm1_pm_p1_lp and cm2_pm_p1_lp from a held p1 operating point in the loop decks, each at least 45 degrees.
     - bias_loops, loop_fast and loop_lp at every corner in CI.
   * - L6
     - Comments of M1, M3, CCM and the failure notes contradicted the runs.
     - low
     - Corrected from the bias_op and bias_loops runs, with the run named beside each figure.
     - Reading of the cells and doc/failures.md.
   * - L7
     - Stimulus times written with four digits merged past 10 us.
     - medium
     - Times in ns with four decimals, and the generator stops on a repeated or decreasing time.
     - ``make check-stimulus`` and meas/tests/test_stimgen.py.
   * - L8
     - ``make netlists`` retyped each schematic from its listing, so check-schematics could not fail.
     - medium
     - Each leaf is an xschem schematic drawn as its own source, with tools/schgen.py, cells/src and check-schematics removed. The first netlists of the drawn schematics held the same lines as those of the typed ones, cell by cell.
     - ``make netlists``; the two circuit faults now patch cells/ophab_ota.sch.
   * - L9
     - Pending reasons cited runs that no longer held.
     - low
     - Every reason was rewritten from a run of this tree or of the named commit, and unbuilt parts (the rule script, the datasheet, the schematics) were added.
     - signoff/pending, printed by CI.
   * - L10
     - Measurement tests missed a factor of 2 in noise, a wrong skip count, a held phase shorter than 1 us, and wake judged phases 4 to 12 only.
     - medium
     - The noise test reads an inoise that is not onoise / 2, transfer has an exact skip test, settle and phases refuse a reference shorter than 1 us and the stimuli hold exactly 1 us, wake judges every phase from the fourth to the end of each case, and each case runs until ctl1, ctl2, vb1 and vb2 are back within 1 mV of their levels before its sleep. The clock checks are meas.clkgen with tests.
     - ``make test``.
   * - L11
     - The README's test command needed pytest that only CI installed, figures did not name their run, noise was not called an estimate.
     - low
     - requirements.txt installed by the README's command and by CI, PDK_ROOT taken from the environment with a clear error, the results and CPU tables name their run, noise is labelled as a .noise estimate.
     - The README and a clean-clone CI run.
   * - L12
     - The switch and spread records carried their own corner tables and ngspice runner.
     - low
     - Both run benches of signoff/ophab.toml through signoff sim, which no row names, so CI does not run them.
     - ``make ron`` and ``make spread``.
   * - L13
     - The ss_cold step rang with a 2.5 % overshoot, suggesting a short margin.
     - high until measured
     - With the defined start the step is monotonic, and loop_fast reads 70.4 degrees at ss_cold, so the differential margin needed no repair. The first-stage CM loop there was positive at DC through the tail's output conductance, which the 1 um tail devices removed (doc/failures.md).
     - settle_fast and loop_fast at ss_cold, loop_lp at ss_cold (74.6 degrees).
   * - D1
     - At 1.32 V the boosted CMFB lines passed the kit's rating (1.775 V on cmxh at ss_cold, 1.62 V at ss_hot and tt), because the clamp gate followed vdd and the clamp added a threshold that grows in the cold. No row read a drain-source voltage or the bootstrapped switches.
     - high
     - ophab_bias makes the clamp gate vclamp from two cascoded units of the iref mirror into a 172 kohm poly resistor, so it does not follow vdd. ophab_clkgen pulls each line down one gate before its inverted phase rises, drives each boost capacitor through 40 kohm, and has no clamp from the lines to vdd. In ophab_bsw a PMOS holds the turn-off cascode's source at vdd while on, and MOFF1 is 0.5 um (doc/failures.md). At tt and ff_hot the clamp level then sits below vdd, so the lines stay at vdd there and the NMOS-only refresh from vb1 is slow at tt too (listed as cmfb_refresh_tt_ff_hot). The gate of a conducting bootstrapped switch sits at its input plus vdd, 2.10 V against vss at ss_cold and 1.32 V in the boost testbench, which its inverted channel keeps off the oxide (stated in the cell), and the drain junction of MOFF2 sees the same; both rise further at the first p1 after a release (D8). The kit's cards give the same 1.6 V VDB_MAX to their 3.3 V devices, whose drains reach 3.0 V over a grounded bulk in normal use, so the junction pairs are printed and not held to it.
     - boost_peak (gate-source, gate-drain, gate-bulk at most 1.6 V) and boost_line (lines, boost nodes and every drain-source voltage at most 1.5 V) at 1.08 and 1.32 V at every corner in CI, with an o1 and an output switch in the boost testbench at the top of their range. ``make ron`` on 6f71963 reads the CMFB paths at ss_cold at 4.62, 5.40 and 6.69 ns at most, against 6.71 ns.
   * - D2
     - The wake decks ended at phase twelve, so the wake rows judged nine phases while the CMFB2 charge still moved.
     - medium
     - One wake testbench runs the wake, release-before-p1 and mode-change cases in turn, each until ctl1, ctl2, vb1 and vb2 are back within 1 mV of their levels before its sleep, with at least twice the recovery phase found at tt and ff_hot, and judges every phase from the fourth to its end. A case that is not back for its last three phases fails.
     - The wake rows in CI print the recovery phase and time of each case. ``make sleep`` judges the 50 us sleep the same way, over 40 phases.
   * - D3
     - The crossings record predated the boost and had no boost testbench.
     - medium
     - ``make crossings`` runs the boost testbench too, with its rows at both supplies.
     - doc/crossings.md on commit fe7aa39: every binding and block row met at the six crossings, boost_line at 1.489 V at most (ss_cold and 1.32 V). The stretch row dc_gain_fast reads 62.9 to 65.6 dB at ss_hot_bcs, ff_hot_low and ff_hot_wcs.
   * - D4
     - CI took about 215 minutes on two cores of the slowest machine against 120.
     - high
     - ophab_clkgen in 198 transistors from 408 (static latches for the refresh hold and the mode synchroniser, an RC bias delay), the drawn core simulated with one instance per device from the merged extraction (68 from 258), and one wake testbench for the three wake cases.
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone of f4b7606: 87.5 minutes and 170.4 CPU minutes, 119.0 minutes scaled by the calibration deck (factor 1.36 right after it), against the aim of 80, so ci_cpu stays listed after three attempts. The wake testbench is 62.5 of the CPU minutes. With the model bench, the CI run of d4564da took 77.4 minutes and 152.9 CPU minutes, 126.9 minutes scaled (factor 1.64 right after it), over CI's 120.
   * - D5
     - No table gave the pins, iref, the timing after a release, the clocks asleep or the load.
     - medium
     - The README gives pin, timing and operating-condition tables, each figure with its run, and says which sleep cases were not run.
     - Reading of the README; the clock figures from the clkgen block bench at the four corners and the crossings on 340a9aa.
   * - D6
     - Review rows and the README had drifted from the design, and the class AB driver pair and Mc1 and Mc2 were drawn apart.
     - low
     - R3 and R9 restated from their runs, R7 from the CI run, the README's Cc1 and Cc2 read from the drawing. M11 and M12 share an exact common centroid in two crossed rows. Mc1 and Mc2 are interleaved in one row, A BB AA BB AA B, because five fingers each on shared strips cannot balance exactly, which the layout script says.
     - ``signoff run signoff/ophab_amp.toml`` (DRC, LVS, amp_pm) on 2e4d6fa and in CI; ``make spread`` on 359092a.
   * - D7
     - On a fresh clone ``make settle`` stopped on a missing ``build/layout/ophab_ota.mag``, because the bench targets built the netlists but not the layouts that signoff simulates.
     - medium
     - Every target that runs a bench (settle, ron, sleep, spread, crossings, mismatch) depends on the netlists and the layouts, and ``make layout`` also writes the merged netlists of the drawn core.
     - ``make settle`` on a clean clone of the branch.
   * - D8
     - The boost testbench misses MPD1, MPU and the o1 switch closing on o1 held at vdd after a release, which exceed the kit's values at 1.32 V.
     - medium
     - The README, boost_junctions and the cell's note state it.
     - Documents only.
   * - P2
     - A merged netlist made once would still describe the clean layout in a fault's copy.
     - high
     - ``make layout`` extracts each drawn block with Magic and merges its fingers from the present layout, so the fault build (``make netlists layout`` or ``make layout``) rebuilds it. Nothing merged is stored.
     - ``signoff run signoff/ophab.toml --only faults`` (crossed_compensation) and ``signoff run signoff/ophab_amp.toml`` (ota_crossed_finger).
   * - P1
     - CI times taken on a fast machine hide a slow one.
     - high
     - Every CI time is scaled by the calibration deck to the slowest machine seen, and the CPU table gives the factor.
     - The README's CPU table.
   * - P3
     - A bench with no corner cannot fill the model from the circuit, benches share no results, and the locked sfdr row names no corners, so the model would have to be filled at every corner by each bench that uses it.
     - high
     - One characterisation script (``meas/characterise.py``) runs at the bench's corner through the corner header and netlist that signoff gives it, and measures the loop, the gain against output swing, slew, offset and wake-up delay. The model bench runs it at every corner and compares the model with the extracted transistors at tt. The logic bench will run the same script at tt before Verilator and Icarus.
     - The model bench at every corner in CI (model_agreement, model_step and model_pm at tt, sfdr printed at each corner), all met in the CI run of d4564da. The logic bench is not built yet (ophab_ctrl in ``signoff/pending``).
   * - P5
     - The model is filled from the circuit that it is compared with, so a circuit fault moves both sides of the agreement, and a fault run judges no stretch row.
     - medium
     - The second planted circuit fault shrinks both compensation capacitors to a third of their area in the schematic and the layout script. The own binding row model_pm holds the phase margin that the model's filled parameters give at 55 degrees or more at tt.
     - Fault small_compensation, caught by model_pm in the CI run of d4564da. Before it was planted, one ``signoff sim signoff/ophab.toml model --corner tt`` on a copy with the patch applied read a filled gain-bandwidth of 564 MHz against 216 MHz and a second pole of 77 MHz against 147 MHz, and a margin of 37.8 degrees against 68.3.
   * - P4
     - boost_peak held the lines at 1.6 V where the plan asks for 1.5 V.
     - medium
     - A second row, boost_line, holds the lines, boost nodes and every drain-source voltage on the lines and on the gate and top-plate nodes at 1.5 V, and both rows run at 1.08 and 1.32 V.
     - boost_line and boost_peak at every corner in CI.

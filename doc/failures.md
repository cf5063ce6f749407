# Design failures

Each entry gives what failed, its cause and the fix. Figures name the run that showed them. An entry that is still open says so, and its row stands in signoff/pending.

## Folding node at 0.09 V in low-power mode

The first bias cell made vbnc with a long, narrow NMOS diode fed from the mode-scaled master. In low-power mode its Vgs fell by 0.22 V while the cascode's fell far less, so the folding node sat at 0.09 V, M3 and M4 entered triode, and o1 rose to 1.07 V, out of the CMFB1 range (operating point of the OTA with the bias cell, tt, mode 0). A stacked replica of M5 over a narrow triode foot, fed by a fixed 5 uA leg that does not follow the mode, now holds the folding node near 0.17 V in fast mode and 0.22 V in low-power mode.

## Class AB mirror ratio high by 15 %

With L = 0.2 um mirrors, M15 sat 0.2 V higher in drain voltage than its diode M13 and drew 4.58 times the diode current instead of 4. I15 then exceeded I9 less the standing current of Mc1, ctl2 went to 0 V in low-power mode and the output common mode fell to 0.52 V (same operating point run). The mirrors are now L = 0.4 um, the drivers L = 0.3 um, and the ratio M15/M13 is 2.5. With the cascoded bias legs below, Mc1 carries 61 uA in fast mode and 12.5 uA in low-power mode at tt (bias_op testbench, `make spread`).

## Stand-in amplifier kept the network from resetting

The network bench first used one stand-in amplifier of gain 10^4, which kept its gain in p1. With Cf and the vcmi switch it formed a reset mode of about 250 ns, so the outputs were not reset at the end of p1 and the gain read 0.283. The stand-in is now two stages of gain 100 with an ophab_bsw shorting its first-stage outputs in p1, as the stage does, and the gain reads 1.9989 (benches/blocks/ophab_scnet.sp, tt).

## Kit capacitor written as a primitive

The first ophab_bsw block bench instanced its cap_cmim load with a C prefix, which ngspice rejects because the kit's cap_cmim is a subcircuit. The bench now uses an X prefix, as the schematics do.

## Bias gate rose too soon at power-down

With two kit delay cells, pda rose 0.88 ns after pd, only 0.06 ns after the last switch line had settled at tt, because the longest kit delay cell gives only 0.34 to 0.47 ns. A chain of six cells gives 2.1 to 2.9 ns and at least 1.28 ns of margin at tt, ff_hot and ss_cold (benches/blocks/ophab_clkgen.sp).

## Operating point of the loop bench set by leakage

The first loop bench held the switched-capacitor nodes with 10 Tohm paths. The open CMFB switches leak far more than that, so ctl2 was pulled toward vb2, and the AC operating point sat 46 mV from the clocked transient at voutn (loop_fast, tt). Each hold path is now a 1 Mohm resistor in series with a 1e12 H inductor, which beats the leakage at DC and opens above a few hundred hertz, and the transient runs with the paths open.

## CMFB charge injection

The same loop_fast run showed that the clocked stage itself converges with the second-stage sense voltage at 0.203 V against its reference difference of 0.217 V, so the output common mode sat 26 mV below vcmo. The control-side switches of each CMFB inject their channel charge onto the control node every cycle, and only the NMOS half conducts near 0.37 V, so nothing cancels it. The refresh capacitors are now 100 fF instead of 50 fF, and a half-size dummy pair on each control node takes the charge back as cmx opens.

## Input pair in triode at ff_hot

At ff_hot the tail of the input pair sat at 0.32 V with its gates at vss, only 0.07 V above the folding node, so M1 and M2 left saturation. The open-loop gain fell to 46 dB and the phase margin to 53.7 degrees (loop_fast, ff_hot). The bodies of M1 and M2 now sit on vdd, and the body effect lifts the tail to 0.44 V at ff_hot and 0.57 V at ss_cold, where the tail source still has 0.5 V. The OTA alone then reads 63 dB at ff_hot against 54 dB before (operating point and AC of the OTA with the bias cell).

## Clock logic in the wrong state in the loop operating point

The latches and flops of ophab_clkgen are bistable in an operating point. Nodesets placed them at tt in fast mode, but in low-power mode the operating point fell back on source stepping and the mode flops came out in fast mode, 103 mV from the clocked transient at the outputs (loop_lp, tt). The loop and noise benches now force the mode flops, the release latches and the hold flops through 100 ohm paths that open above a few hundred hertz, and they compare p2d, cmx and modeq with the transient as well.

## CMFB offsets starved the class AB branch at ff_hot

A switched-capacitor CMFB holds its sensed level minus its control voltage at the reference difference, so the common mode it sets is off by the distance between the control voltage that the stage needs and the reference that stands for it. With vb1 taken from the tail diode, the ctl1 that balances the first stage sat 17 to 116 mV away from vb1 over the corners (operating points of ophab_ota with ophab_bias and ideal loop stand-ins, tt to ff_hot, both modes). At ff_hot in low-power mode o1 settled 95 mV above vref1, I9 fell below I15, ctl2 ran down to 0.08 V, the output common mode sat 0.53 V against vcmo of 0.66 V, and the loop bench's operating point lay 7.2 mV from the clocked transient (loop_lp, ff_hot). vb1 now comes from a quarter-scale replica of one half of the folded cascode in ophab_bias, whose MT2 gate is closed on its own o1, so it is the ctl1 that balances the stage; the replica was trimmed (MRT2 a tenth of MT2, MRS 2% wide) to hold ctl1 - vb1 within 25 mV. The Mc reference diode MND was widened the same way so that ctl2 - vb2 stays within 15 mV. The same loop run now reads o1 at 0.976 V (vref1 is 0.975 V in the operating point of the bias cell at that corner), the outputs at 0.640 V and ctl2 at 0.168 V, with the operating point 1.3 mV from the transient.

## Planted Miller compensation not caught

The first planted circuit fault returned Cc1 and Cc2 to the first-stage outputs, as in Miller compensation (tests/faults/miller_compensation.patch). The stage still meets every row that was run on it: loop_fast reads 67.4 degrees of margin at tt and 67.8 degrees at ff_hot against 71.4 and 70.3 degrees without the fault, and settle_fast reads 0.0049 % at tt and 0.041 % at ss_hot against 0.0018 % and 0.0083 % (signoff sim, each bench at one corner, schematic, before vcmi was added). Miller compensation of this size is a working, slower design rather than a slip that the specification can see, so it stays in as a [[fault]] entry that is listed in the pending list as a miss. The fault that CI relies on crosses the two capacitors to the wrong folding nodes (tests/faults/crossed_compensation.patch), which turns the loop positive and reads a gain of -5.64 at tt (faults check of the CI run on commit a8545b0).

## No operating point at ss_cold

Every bench failed at ss_cold before its transient began: gmin stepping, source stepping and ngspice's transient fallback all ended in a singular matrix (signoff run, all benches at ss_cold). tt at -40 C and ss at 27 C converged, and a bench with ophab_clkgen emptied converged through the fallback. The switched-capacitor nodes have no DC path, and at ss_cold the junction leakage that places them at the other corners is too small. The bench fixture now sets rshunt to 100 Gohm on every node; 1 Tohm did not converge and 100 Gohm did (operating point of the settle_fast deck at ss_cold). The shunt carries under 13 pA, far below the leakage at 125 C. settle_fast then reads 0.024 % at ss_cold and 0.0011 % at tt (signoff sim, one corner each). Two decks still have no operating point at ss_cold with 100 Gohm: settle_lp, which converges with 10 Gohm and reads 0.083 % (signoff sim settle_lp at ss_cold on a copy with that shunt), and the loop decks, whose held operating point after the transient fails with 10 Gohm as well (loop_fast at ss_cold). Those rows stay listed at ss_cold.

## Loop operating point missed the CMFB charge offset at ss_cold

With the operating point found, loop_fast at ss_cold stopped at its own comparison: the outputs lay 8.2 mV from the clocked transient (signoff sim loop_fast, ss_cold). The hold paths set each CMFB control node to the level that an ideal refresh gives, but the clocked CMFB settles a few millivolts away by the charge its switches leave, more at ss_cold. The loop decks now measure that offset at the end of the transient and add it to the hold paths before the operating point.

## Held phase drifted at 125 C

At ff_hot every held-phase row failed: settle_fast read 0.128 %, settle_lp 0.155 %, wake 0.214 % and startup 0.125 % (signoff run). The output drifted linearly by 0.55 mV per microsecond of the held phase, so the 1 us reference had moved, while the same bench with ff devices at 27 C read 0.0049 %. The summing nodes sat 58 mV below vss in p2, since the bottom plates and outputs step their common mode when p2 starts, which forward-biased the drain junctions of the vcmi switches; the summing nodes rose 14 mV in the held microsecond (diagnostic run of the settle_fast deck at ff_hot). Two attempts: vcmi switches of 8u/0.5u, to cut their leakage, read 0.90 % because their larger charge pushed the summing nodes further down; a bench-only 0.10 V and 0.15 V in place of vss read 0.027 % and 0.012 %. ophab_bias now makes vcmi at about 0.15 V with a follower from fixed legs and a 1 pF reservoir, and settle_fast reads 0.0064 % at ff_hot and settle_lp 0.0086 % (signoff sim, one corner each).

## Bias legs off by half in low-power mode

The legs mirrored from the bias diodes sat at other drain voltages than their diodes. MN0 sat at 0.37 V against its units at 0.5 to 0.7 V, and the vbn diode at 0.29 V against legs at 0.75 V, so in low-power mode MT1, M7, M9 and M11 carried about 1.5 times their design current, and I9 read 172 uA against 150 in fast mode (operating point at tt). The diodes and legs are now cascoded (MN0C, MNMC1 to MNMC4, MNBC, MNEC, MNFC, MNGC), and each unit has the finger width of the device that it sets. The legs read 0.98 to 1.04 of design in fast mode at tt and 0.89 to 1.01 at ss_cold, and I9 reads 151 uA (bias_op testbench). A narrower MNBC (w = 1.0 or 0.6 um) made the legs worse, 1.08 and 1.18, because the narrow devices show a lower Vgs here, and a longer one (l = 0.2 um) is what worked. At ff_hot in low-power mode the legs still read 1.30, because vbn drops to 0.17 V under the 0.35 V folding node and MNB leaves saturation. This is still open.

## Ringing of the ss_cold step came from the start

The held phase of settle_fast at ss_cold overshot by 2.5 % and rang with an 8 ns period (CI run of 82dc412), which suggested a short margin. With the decks started in power-down and the stored charges set by .ic, the same step is monotonic, and loop_fast at ss_cold reads 68.8 degrees at 66.7 MHz (signoff sim on the bench work, before the bias legs were cascoded). The margin needed no repair. The ringing came from the arbitrary CMFB charges from which the old decks started.

## Power-down start ran its operating point with pd low

ngspice takes a PWL source's DC value for the operating point of a transient, so a deck whose pd starts high still found its operating point with pd low. The stimuli now give each source its time-zero level as the DC value.

## Held loop operating point at ss_cold

With the transient's end values of 26 analog nodes as .nodeset, the held operating point of loop_fast still failed at ss_cold (source stepping and the transient fallback, with 'trouble with node mset'). Seeding the 38 nets of ophab_clkgen as well, 64 nodes in all, converges through dynamic gmin stepping.

## Shunt still needed at ss_cold

Without the 100 Gohm rshunt, the power-down operating point of settle_fast fails at ss_cold, and with 1 Tohm or 100 Tohm as well. The shunt is kept as a regulariser of the matrix. The stored charges come from .ic, so no deck depends on the shunt for its start.

## AC runs lost in the loop script

An ngspice control script cannot address a vector as $plotname.vector, and the loop script silently stopped there. Each AC run now writes its own file.

## Low-power supply current rises after start

In low-power mode the supply current keeps rising for about 4 us after the stage starts, from 183 to 247 uA per 400 ns period (supply_lp at tt on the bench work). The old deck read 0.2053 mA mid-rise. The supply window still opens at 2 us, so the figure includes part of the rise. Steady state is near 0.25 mA, under the 0.3 mA limit.

## Stimulus times merged past 10 us

tools/stimgen.py wrote times with four significant digits, so past 10 us the 0.2 ns edges merged and time points repeated (24 on each clock of wake_mode). Times are now written in ns with four decimals, and the generator stops on a repeated or decreasing time.

## Held phases 2 ns short

Every held reference phase was 998 ns of p2, 2 ns short of the 1 us that defines the settled value. The stimuli now hold p2 for exactly 1 us between its edges, and settle and phases refuse a reference phase shorter than that.

## Boosted CMFB switches kicked their references

The first repair of the slow CMFB transmission gates boosted each NMOS gate line one vdd above vb1 or vb2 with a small bootstrap in the cell. Alone it met the aim: every CMFB path read under a seventh of the fast p1 (3.08 ns worst, make ron on that work) and settle_fast read 0.00126 % at ss_cold. Two slips came up on the way. With a booster on both sides of CMFB1, the ss_cold operating point of settle_fast failed until the control-node dummies were removed. Without any PMOS to vb1, the CMFB1 plates rose to 1.035 V in a long sleep, MT2 turned on and ipd read 5.74 uA at ff_hot, which narrow long keepers (MR2P, MR4P) brought to 2.99 uA. Merged with the cascoded bias legs, loop_fast at tt failed its p1 operating-point comparison by 7.65 mV at o1n (signoff sim loop_fast --corner tt). Each booster takes the charge of its bottom plate from vb1 or vb2 at every edge, which kicked vb1 by about 25 mV and left it about 8 mV low at the end of p1. The boosted switches were taken out again and the plain gates restored, so the slow tail is still open. Drawing the boost charge from a low-impedance level of its own is the next attempt.

## CMFB2 held charge lost asleep

Asleep at ff_hot the outputs fall to 0.23 to 0.30 V while the CMFB2 sense capacitors hold 0.33 V, so ctl2 is dragged below vss, and the junctions and open refresh switches then drain it as the outputs keep falling. wake at ff_hot reads a held drift of 71.0 mV over 5 us against the 5 mV of design review R7 (CI run of 2b778d9), although the wake row itself reads 0.0088 %. Leaving vb2 unrailed asleep, so that the open refresh switches see no drain voltage, did not help (55.5 mV). No reference level on the refresh side can stop it, because the charge leaves through ctl2 itself. The fix needs the outputs held asleep with Mc1 and Mc2 off. CMFB1 drifts 53.3 mV in the same run, up from 6.6 mV, because the cascoded bias legs raised its held difference vref1 - vb1 from about -5 to +57 mV, which its open refresh switches leak toward the railed references. Both are still open.

## First-stage CM loop positive at DC at ss_cold

With the cascoded bias legs, loop_fast at ss_cold stopped in its measurement: the first-stage CM loop in the p2 state read -126.5 degrees at the 100 kHz start of its sweep (signoff sim loop_fast --corner ss_cold). A 1 pF decoupling capacitor on vbn or on vbpt left it unchanged (trial copies of the tree). Started at 1 kHz, the sweep showed the cause: the loop read 180 degrees and a gain of 266 at DC, rising to 272 degrees before its crossover, so its return ratio had a right-half-plane pole. With ctl1 held, the rest of the stage formed a regenerative loop of its own. The output common mode reaches the floating summing nodes through Cf, lifts the tail, and the tail's output conductance (MT1 and MT2 read 8.5 and 5.6 uS at 0.35 V across them, operating point of that run) lowers the tail current and o1, which raises the outputs through M9 and M10. The CM1 loop closed around it and kept the stage stable, but with no DC phase margin to show. MT1, MT2, the tail diode MPT and the replica MRT1 and MRT2 are now 1 um long at twice the width. The loop then reads 1.4 degrees at 1 kHz and 89.7 degrees of margin at ss_cold, and every loop_fast and loop_lp row has a figure at all four corners (signoff sim loop_fast and loop_lp at each corner). The common-mode sweeps now start as low as the differential one, so that a phase that turns at low frequency reaches the measurement.

## settle_lp without an operating point at ss_cold

With the plain CMFB gates and the cascoded bias legs, the power-down operating point of settle_lp failed at ss_cold in CI (gmin stepping, source stepping and the transient fallback, with 'trouble with node mset'; CI run of 2b778d9). Raising the iteration limits did not help, and neither did the limits together with a 10 Gohm shunt. The 10 Gohm shunt alone converges. settle_lp now sets it in its own deck, with the drift it costs stated beside it, and reads 0.0056 % at ss_cold, 0.000064 % at tt, 0.00079 % at ss_hot and 0.0070 % at ff_hot (signoff sim settle_lp at each corner). This deck still needs the shunt to find its start, which is what design review L2 set out to remove.

## settle_fast lost its ss_cold start with the 1 um tail

With the tail devices at 1 um, settle_fast at ss_cold found no power-down operating point (gmin and source stepping failed, and the transient fallback stopped on node mset; signoff sim settle_fast --corner ss_cold). On copies of that deck, 100 source steps or a nodeset on the bench mirror did not help, and a 10 Gohm shunt converged. The fixture's shunt went from 100 Gohm to 10 Gohm for every deck, with its drift stated beside it, and settle_lp lost its own override. settle_fast then read 0.0338 % at ss_cold, still on the schematic core.

## startup stopped at 4 ns time steps

With its maximum time step raised from 1 ns to 4 ns to save run time, startup at ss_cold stopped on a time step too small at 689 ns of its supply ramp (trouble with node p1; signoff sim startup --corner ss_cold). At 1 ns it reads 0.0226 %. startup keeps 1 ns. wake, wake_p1, wake_mode, startup_lp and settle_lp run at 4 ns.

## OTA layout: implant and gate-pad spacing

The first drawing of the OTA failed the kit's DRC on pSD.i and pSD.j (134 and 70 markers), because with no bottom gate contact the generator places the guard ring 0.25 um from the gate end, where the implant needs 0.3 um. It also failed M1.b (20 markers), because with conn_gates 0 the generator grows each gate pad to 0.43 um and at a finger pitch of 0.58 um (l = 0.2 um) or 0.51 um (l = 0.13 um) the pads sit 0.15 um and 0.08 um apart. The script now passes diff_gate_space 0.17 and spreads short fingers to a 0.64 um pitch through gate_to_diffcont.

## OTA layout: coupling between the halves

In the first cut the differential tracks and straps ran side by side and the bands sat 0.3 um apart, so the extraction gave 38 fF from o1n to o1p and 8.8 fF from fn to fp (signoff extract). A quiet track or an empty slot now parts the two halves of each pair, and the bands are 1.2 um apart, which brings the two to 9.4 fF and 1.6 fF.

## Pair end dummies carried the tail junction

With the input pair's end dummies wired gate, drain and source to tail, Magic placed the whole junction area of the tail net (20.6 pm2, 0.164 mm of perimeter) on one dummy, and settle_fast at ss_cold found no operating point on the extracted OTA. Copies of the deck with that area zeroed or moved to a pair finger converged. The dummies now hold their gate and outer strip on vdd, and stand in the schematic as MD1 and MD2, because LVS drops only dummies whose terminals are all shorted.

## CMFB layout: gate vias, dummy metal and clock coupling

The kit's MOS generator with gate vias on placed the gate Metal2 pad 0.118 um from the terminal Metal2 (M2.b, V1.b in Magic's DRC), so each gate now leaves on Metal1 for 0.3 um before its via. The 0.25 um dummies had 0.063 um2 of terminal Metal1 (M1.d), now widened away from the gate. A jogged Metal2 strip formed a notch, and the CMFB2 outp track was 0.095 um long (M3.d). In the first routing the gate buses coupled the non-overlapping clocks by 18.4 to 18.7 fF (cmr to cmx, cmrb to cmx, cmrb to cmxb, signoff extract). The buses are now ordered by clock group with 0.9 um between groups, and the only pair across groups is cmrb to cmxb at 7.4 fF.

## Extracted CMFBs without an ss_cold start

With both CMFBs extracted, settle_fast at ss_cold found no operating point with ngspice's default solver, while the same bench on their schematics read 0.0352 %. Copies of the deck converged once the extracted coupling capacitors were removed, so the matrix rather than the circuit was at fault. Neither zeroed junction areas, pre_layout = 0 nor 100 source steps helped. KLU converges, and settle_fast reads the same at tt with either solver (0.00115 %). The transient decks now set klu. The loop decks tried it too, and their held operating points then failed at ss_cold (trouble with node mset), while with the default solver loop_lp reads 73.7 degrees there (signoff sim at ss_cold), so they keep the default solver, as the noise deck must.

## Long-sleep record deck out of step with its stimulus

`make sleep` refused its own deck: the deck stopped at 54600 ns while the stimulus, longer since the held phases became exactly 1 us, ends at 54804 ns, and its reader did not accept a tran line with a maximum step. The deck now stops with its stimulus and runs at 4 ns steps on KLU like the wake decks, and the reader takes the optional maximum step.

## Low-power margin lost over mismatch

make mismatch on the extracted core reads pm_lp at 45.8 degrees in sample 8 at tt and 40.1 degrees in the same sample at ss_cold, against 55 degrees. The other 18 samples read 57.96 to 79.85 degrees (doc/lp_mismatch.md). The held operating point of that sample has o1 64 mV above the nominal sample's level, so M9 carries 9.1 uA against 38.3 uA and Mc1 2.8 against 12.4 uA (probed on a copy of the run's deck by summing the extracted fingers). The class AB stage runs at a quarter of its current, and its pole falls toward the crossover. CMFB1 still holds o1 - ctl1 at vref1 - vb1 (26 mV), but ctl1 sits 74 mV above vb1, against 9 mV in the nominal sample. The current mismatch of the folding sinks, loads and pair must be taken up by MT2, whose transconductance is small in low-power mode, and CMFB1 carries the shift of its gate onto o1, where the drivers sit in weak inversion and 64 mV is a factor of four. A sensitivity run of the bias cell's thresholds (a block deck outside the project) then showed that the vb1 replica itself set most of that spread: its sink MRS, at a quarter of M3, gave 16 mV of the 17.8 mV sigma of ctl1 - vb1 in low-power mode at tt. The replica is now one half of the folded cascode at full size (MRT1, MRT2, MRI, MRL, MRC and MRS), with MRT2 at 8 um so that ctl1 - vb1 reads -1.1 to -1.9 mV in fast mode and -2.6 to -5.7 mV in low-power mode over the corners (bias_op testbench; 6.4 um read +12 to +24 mV). In low-power mode a second tail diode MPT2, switched in by MSPT, lowers MT1 to a third of its share, so MT2 on ctl1 carries two thirds of the tail. make spread then reads a sigma of ctl1 - vb1 of 5.7 mV at tt and 5.9 mV at ss_cold in low-power mode, and pm_lp reads 67.3 to 74.8 degrees over the 10 samples at tt (signoff sim records/mismatch.toml loop_lp --corner tt --samples 10). The split costs low-power settling at ss_cold, where settle_lp reads 0.0204 % against 0.0033 % and startup_lp 0.0171 % against 0.0037 % (signoff sim at ss_cold), still well within the rows. The first cut of startup_lp at ss_cold stopped on 'timestep too small' at 720 ns until the new node pt2 got its wire load (CW13, 3 fF). With the boosted CMFB switches merged as well, make mismatch meets every row in all 20 samples, pm_lp at 66.9 to 78.7 degrees (doc/lp_mismatch.md, commit e2d02d6).

## Held loop operating point under mismatch missed the offset on Cf

With the new replica, 5 of the 20 loop_lp runs of make mismatch failed their operating-point comparison by 5.0 to 9.9 mV, differentially at the outputs (tt samples 6 and 9, ss_cold samples 2, 6 and 9). The old bias failed on the same draws when it was rerun by hand, so the circuit was not the cause. In p2 the offset of the amplifier leaves its own charge on Cf, while the DC path of the hold held Cf at the output less vcmo, which closes the amplifier at unity feedback and gives another differential output. The loop decks now measure that charge at the end of the last p2 and add it to the Cf holds (vholdfpoff and vholdfnoff), as they do for the CMFB charge offsets. The 11 runs at tt then read 0.62 to 0.66 mV (signoff sim records/mismatch.toml loop_lp --corner tt --samples 10).

## Low-power bias legs at ff_hot

At ff_hot in low-power mode the legs mirrored from MNB read 1.30 to 1.36 of design and M9 1.52 (bias_op testbench), because vbn drops to 0.17 V under the folding node and MNB leaves saturation. The cascoded legs were the first attempt. The second drove vbn from the MNBC drain through an NMOS follower (4 um by 0.13 um, 5 uA sink, 0.3 pF on its gate node). It brought ff_hot to 1.07 to 1.11, but at ss_cold in fast mode the follower's gate node sat at 0.98 V, MPA lost its headroom and the legs fell to 0.54 to 0.60. The third used an 8 um follower with a 2.5 uA sink, MNBC at 0.13 um and MP0, MPA and MPD four times wider. ff_hot read 1.15 to 1.20 and ss_hot 1.02 to 1.06, but ss_cold fast fell to 0.84 to 0.88, because the follower's Vgs moves by about 0.3 V over the corners against a window of about 0.17 V. Both trials were operating points on copies of the cell and were not kept. Every row still holds at ff_hot in low-power mode, and the case stays listed as bias_lp_ff_hot after three attempts.

## Branch spread stand-ins hid the o1 shift

The bias_op testbench closed its CMFB stand-ins with a gain of 20, which attenuated the shift of ctl1 that a switched-capacitor CMFB carries onto o1 one for one. Its earlier figure of 5.0 sigma of Mc standing current in low-power mode at tt came from them, and under stand-ins that follow the switched-capacitor law the old design reads 1.2 sigma. The stand-ins now hold each control node at its sensed level less the reference difference, and make spread runs the schematics, because the probes of the extracted OTA carry other names.

## Boosted CMFB gate lines

The second repair of the slow CMFB switches takes the boost charge from lines of their own. ophab_clkgen makes cmrh and cmxh, each from a 200 fF boost capacitor driven by a kit cell, a precharge PMOS, a diode clamp to vdd and a driver, and every NMOS of the CMFB refresh and sharing switches is gated from them, so vb1 and vb2 no longer supply the boost charge. make ron then reads every CMFB path at ss_cold at 2.14 ns at most against 6.71 ns, and settle_fast at ss_cold reads 0.00277 % against 0.0338 % (signoff sim settle_fast --corner ss_cold on the branch of this work). Three slips came up on the way. On the cmr and cmx ports the boosted nodes broke loop_fast at tt, whose operating-point comparison read 456.7 mV at cmx and 464.0 mV at cmr, because a boosted node has no DC level, so the lines got nets of their own. A 110 fF boost capacitor lifted the line to only 1.195 V at ss_cold (ron_cmfb1 at ss_cold), because the switch gates load it more than estimated, so it is 200 fF with a clamp. At ff_hot the first cut peaked at 1.78 V at its edges, over the kit's 1.6 V rating; the 16 um clamp and weaker bottom-plate drivers brought it to 1.71 V, still over (trial deck of ophab_clkgen with both extracted CMFBs). With the PMOS halves of the vb1 and vb2 refresh switches removed (below), the vb1 path at ff_hot in low-power mode reads 10.32 ns, because vb1 sits at 0.985 V there and the NMOS alone has little drive; that is a seventh of the low-power p1 but over the fast-mode target that make ron applies at every corner.

## Held charge asleep, third attempt

The refresh switches to vb1 and vb2 are now NMOS only. Asleep, vb1 goes to vdd as before (MQ9) and vb2 now goes to vdd (MQ3) instead of vss, above the plates, so those switches stay off with a negative gate drive, and MND's source opens (MQ11). In the OTA, MPD3 opens the sources of Mc1 and Mc2 asleep, so the outputs no longer pull ctl2 below vss. A first cut with vb1 floating asleep read 11.1 and 8.8 mV of held drift at ff_hot (wake, ff_hot), because ctl1 rose to 1.20 V asleep and the PMOS halves of the vb1 switches leaked, and cmxh drooped from 1.49 to 1.30 V within 1 us through its off pull-down, which MQX and XBX now hold at vdd. Clamping the outputs to vdd asleep cost 18.1 uA of ipd at ff_hot, because the bench's next stage is reset to vdd/2 in p1 and sampled in p2, so the clamps recharged 1 pF a side every period. Without the clamps ipd reads 2.80 uA, and wake at ff_hot reads 5.72 mV (CMFB1) and 13.42 mV (CMFB2) of held drift over 5 us against 5 mV, with the wake row at 0.0060 %. The outputs float between the next-stage samples asleep, so the CMFB2 sense plates ripple by about 40 mV peak to peak.

## The fixture's shunt drained the held nodes

ngspice places the fixture's 10 Gohm shunt on every node, the internal nodes of each device included. Asleep, three NMOS gates on one source drew 339 pA at 0.854 V with the shunt and 2.6 pA without it (a trial copy of the wake deck), and ctl2, on the gates of the extracted Mc fingers, lost about 0.85 nA, so the shunt and not the circuit set most of the held drift that the wake decks reported. The wake decks now widen it to 10 Tohm, and their power-down start still converges at ss_cold. wake at ff_hot then reads held drifts of 0.87 mV (CMFB1) and 15.0 mV (CMFB2) over 5 us, and at ss_cold 0.50 and 1.62 mV (signoff sim wake at each corner). The CMFB2 figure barely moved with the shunt, so it is not set by leakage. Asleep the outputs float between the next-stage samples and wander in common mode, and ctl2 follows them only by the ratio of the sense capacitors to everything on ctl2, so outcm - ctl2 moves with the outputs' wander even where no charge is lost. The charge on ctl2 itself was not measured.

## Boosted lines over the kit's rating

The boosted CMFB gate lines peaked at 1.69 V (cmrh) and 1.75 V (cmxh) at ff_hot, over the 1.6 V that the kit's model card allows for VGS, VGD and VGB, with the cmxh peak at the pd release (boost testbench, benches/blocks/ophab_boost.sp, at ff_hot). A 20 kohm resistor in series with each bottom plate left the plate floating, so the turn-off edge lifted the boost node to 1.73 V at ss_cold. 80 fF boost capacitors cut the peak but left the lines at 1.10 and 1.18 V at ss_cold, too low for the switches. An inv_1 in place of the nor2 that drives the cmxh plate removed the boost at the pd release but left both lines near 1.70 V. Clamps referenced to a level below vdd brought ss_cold to 1.58 and 1.66 V, 24 um clamps made it worse (1.64 V), and the clamp reference rose by 0.06 V at each edge. The turn-off kick of about 0.24 V came from the coupling of cmrb into cmr and of cmxb into cmx in the extracted CMFB layouts (18.8 + 15.0 fF and 18.4 + 14.5 fF). The lines now have clamps on a reference a tenth of vdd below vdd (a 400 kohm divider opened asleep, with 300 fF on it), clamps on the lines themselves, and 38 fF capacitors from each line to its complement that cancel that coupling. The boost_peak row reads 1.53 V at most over the four corners. The clamps hold the lines near vdd at ff_hot, so the CMFB1 refresh through vb1 slowed there (listed as cmfb_refresh_ff_hot).

## CI cost over its aim

With the extracted core CI took 264.5 CPU minutes (clean clone of 4475d91) against the aim of 200. The second attempt set ngspice's usual tolerance of 1e-3 in the decks that read averages or levels at the end of a phase (transfer, offset, the supply decks and the loop transients), gave settle_fast 4 ns steps through its held phases, cut the transfer deck to four warm-up cycles and two cycles a level, and ended the wake decks at phase twelve. The figures moved by little at tt (gain 1.9967 against 1.997, offset of two samples within 0.002 mV, idd_fast 0.581 against 0.5806 mA, loop_fast 67.72 against 67.71 degrees; signoff sim of each bench at tt). Shorter warm-ups elsewhere moved the figures and were not kept: settle_fast with four alternating cycles read 0.0325 % at ss_hot against 0.0385 % with six, the wake decks with four cycles before their held references read 0.0058 % at tt against 0.00097 %, and loop_fast with 12 cycles moved pm_fast by 0.9 degrees at ss_cold, because the common modes are still settling there. The CI run of 8803ba9 then took 224.9 CPU minutes, with the new boost testbench, the larger replica and make ron and make sleep running beside it. The three wake decks cost about 37 minutes each, half of it in their 5 us of sleep, where the bench's next-stage switches still switch every period.


## Inner nets of the merged core

The merged netlists are made from Magic's own extraction of each layout, where only the port labels name nets, so the first ones named the inner nets of the OTA and the CMFBs after their positions (a_186_6060# and the like). The loop decks seed xdut.xota.tail, fn, fp, m13 and m14 from the end of their transient, and the boost testbench saves xcmfb1.ap, an, bp and bn, which signoff's own extraction had named after the schematic through its match. The layout scripts now label those nets without making them ports, and signoff extract still matches all three blocks uniquely. Magic also lists the ports in the order of their labels, not of the schematic, so the merge script takes the port order from the schematic netlist and fails when the two sets differ.
## Boosted lines followed vdd

At 1.32 V the boosted CMFB lines passed the kit's rating, because the clamp gate sat a tenth of vdd below vdd and the clamp added a PMOS threshold that grows in the cold. On 846af06 the boost testbench read 1.775 V on cmxh at ss_cold and 1.32 V (on level 1.596 V), 1.62 V at ss_hot and tt, and at ss_cold and 1.08 V a peak of 1.53 V against an on level of 1.355 V (signoff sim boost --at vdd=1.08,1.32 at each corner). The 0.18 V between that peak and the on level came at the turn-off, not from the boost: the inverters driven by cmxb lift their outputs by about 0.15 V through their gate-drain capacitance before their NMOS conducts at ss_cold, and those outputs (the bottom plate and cmx) kick the line and the boost node up while the pull-down on cmxb is still off. A pull-down on cmxoff (cmrn for the refresh line), one gate ahead of cmxb, removed the spike. A stiff clamp gate at a fixed level then showed the 0.2 V that the line falls over a phase as the clamp conducts in weak inversion, and a 40 kohm resistor in series with each bottom plate cut the overshoot at the turn-on from about 0.19 to 0.09 V (trial netlists of ophab_clkgen with the gate from an ideal source, not kept).

The fixed level is a current into a poly resistor in ophab_bias. The first cut mirrored the fixed leg of vbpf with an uncascoded 2 um by 1 um PMOS, and vclamp read 0.81 V at 1.08 V and 0.99 V at 1.32 V at ss_cold, because the mirror ran out of headroom at the low supply and the uncascoded leg gained current at the high one. The leg is now two cascoded units of the iref mirror into a wide 16 um by 2 um PMOS pair, and vclamp reads within 0.11 V over the supply range, of which the bench's own reference mirror gives about half.

With vclamp fixed, the clamps on the lines themselves conducted from vdd into each line while it was off, since vdd then sat more than a threshold above their gates. supply_pd read 3.34 mA at ff_hot, from the first point on. Those two clamps are removed, and the boost-node clamps hold the lines through their pull-ups, with the turn-off kick now taken by the early pull-downs.

The bootstrapped switches joined the testbench at the top of their signal range. The cascode MOFF2 carried a + vdd - vth across drain and source while on, 1.64 V at ss_cold and 1.32 V. A PMOS now holds its source node at vdd while on, and MOFF1 at 0.5 um lets that node fall no faster than the gate at turn-off, which brought the transient from 1.57 V (MOFF1 at 1 um) to 1.49 V. The gate of a bootstrapped switch reaches 2.10 V against vss there, so MOFF2's drain junction and the conducting devices' gate-to-bulk voltage are printed apart (see the boost rows).
## Wake recovery measured against an unsettled level

The first cut of the single wake testbench kept two cycles between the held references and the first sleep, as the wake deck had. At ff_hot its wake case never came back within 1 mV in 40 phases after release: ctl2 settled 0.97 and 1.73 mV (the two input signs) from its pre-sleep level and stayed there (signoff sim wake at ff_hot, 40-phase windows). The held phases stop the CMFB2 refresh for 1 us each and pull ctl2 off its level, so two cycles later it still sat 1.1 to 1.8 mV above the 0.2400 V that the other cases found before their sleeps. At tt the same offset was 0.2 to 0.3 mV and the case passed. Eight cycles now follow the held references, so the first sleep starts from a settled ctl2, and the wake case at ff_hot is back within 1 mV from phase 5 (signoff sim wake at tt and ff_hot).

## CI cost, third attempt

ophab_clkgen in 198 transistors, the drawn core merged to one instance per device and one wake testbench for the three wake cases halve the MOS instances of a stage deck (about 440 with the bench's own, from about 840). Three cuts in time steps moved their figures and were not kept. startup with a 4 ns maximum step instead of 1 ns read 0.00291 % at tt against 0.00336 % and 0.00723 % at ss_cold against 0.00528 % (signoff sim startup at each corner). The offset deck cut to five cycles read -0.885, -0.205 and 1.017 mV on the first three samples against -0.789, -0.219 and 0.997 mV. settle_fast with a 10 ns maximum step read the same 0.00295 % at tt but 0.00122 % at ss_hot against 0.00388 %, so the held phases are not as quiet as they look there. The CI run of f4b7606 pinned to two cores then took 87.5 minutes and 170.4 CPU minutes, 119.0 minutes on the reference machine by the calibration deck run right after it (factor 1.36 on core 0; the same deck read a factor of 1.05 at the start of the session, so this machine's speed varies by about a quarter), against the aim of 80. The wake testbench took 62.5 of those CPU minutes, because running each case to its recovery with margin cost most of what the shared warm-up saved, and half of its time points lie in its three 5 us sleeps.

## Model phases lost to the time grid

The first cut of the model harness switched each logic input when the step time, the step count times 10 ps, reached the time of its row. 290210 steps came out just below 2902.1 ns, so the last p2 fall of the settle_fast table was never seen and the run reported seven amplification phases instead of eight. Each row now takes effect at the step nearest its time (its time over the step, rounded), and every table ends at the end of its sequence, 1.9 ns after the last fall, so the last phase is reported.

The first cut of `make transfer-model` took an output of exactly zero after the warm-up as a sign that the OTA was still waking, which the zero input level also gives at zero offset. It now compares the rise of the first kept phase with the pd release plus t_wake.

## Model characterisation without the seed transient

The held p2 operating point of the model characterisation, started with no seed and the CMFB offsets at 0, landed at tt with voutp at 0.5 mV and voutn at 1.19 V, a valid but railed solution of the high-gain loop. Nodesets on o1, the outputs and the two control lines at their tt levels (as fractions of vdd) bring it to the clocked stage's p2 state, and the loop then crosses at 58.48 MHz with 68.3 degrees against 58.11 MHz and 67.7 degrees of loop_fast at tt. The output levels were first set by seven separate operating points with opposite Cf offsets. Each started again from the nodesets, one of the seven fell back on a transient operating point and failed, and the deck took 114 s. A current from xp into xn through the two 1 Mohm Cf paths now sets the level in two DC sweeps that step outwards from zero, and the whole deck takes about 10 s.

The largest rate of change of vod at the start of a full-scale p2 read 440 to 950 V/us at tt in fast mode and more in low-power mode, because the switching of the bottom plates and summing nodes kicks the output by about 0.06 V in half a nanosecond, as fast in a zero-input phase (about 320 V/us). The zero-input phase is now subtracted from each full-scale phase and the first nanosecond skipped, which leaves the slew of the output itself.

The OTA tail current, read as the sum of the PSP ids of the two tail sources (the model reads ids positive in either orientation of drain and source), jumps by about 10 % at every clock edge and moves with the signal, so the last time it left a 10 % band lay 400 ns after the release. It is now read 1 ns before the end of each phase and compared with the end of the last phase of the same clock.

## Model step ahead of the transistors

The first model bench at tt read model_step 8.44 % against its 5 % (signoff sim model at tt): the model's output led the transistors' by 49 mV and 84 mV at 5 ns into the two held phases. The two-pole model starts to slew as soon as p2 rises, where the transistors first see the clock generator's delay (0.24 ns from p2 at the pin to p2d), the turn-on of the bottom-plate switch, a kick of about 0.14 V against the step in the negative phase, and a first stage that must move o1 before the class AB stage reaches its full current. A pedestal and a kick at the start of p2, read from the transient, made the match worse (3.12 % with them against 2.66 % without, both with a 1 ns delay, model runs against the transistor run of that bench), so the model keeps one delay, t_clock, before the OTA integrates. The characterisation fits it by running the model on the stage transient's own clocks and input over a 0.05 ns grid, and model_step then read 2.87 % at tt with t_clock at 1.00 ns.

At ss_cold the first fit chose no delay, because the model was still waking in the first full-scale phases, where its t_wake (178 ns, tail current within 10 %) is later than the stage's first good phase. The fit now uses only the phases that start after the model's wake-up, and reads 1.85 ns there. With the compensation capacitors at a third of their size the stage slews as early as the model, so the fit lands at zero, which is now taken as a delay and not as a failed fit; only the far end of the grid fails.

## Where CI's time goes

An analysis of the time points of the CI run of f4b7606 shows why the cuts so far could not reach the aim. In the settle_fast deck at tt, 380 of the 442 time points of a fast cycle lie within about 1.5 ns of the four clock edges, where the bench's next-stage bootstrapped switches, the stage's own and the clock generator's gates switch at 10 to 50 ps, and the steps between edges already reach 3 to 4 ns. In the wake testbench asleep, each edge still costs about 45 time points, almost all in the next stage's four bootstrapped switches, which the bench clocks whether the stage sleeps or not, so the three 5 us sleeps hold half of its 61763 points. A stopped transient resumed with a looser reltol or trtol took the same time points, because ngspice does not apply a changed option to a running analysis (tt, 4.4 us of the wake testbench). The tolerance itself moves the settling figures, which lie at the numerical floor: settle_fast at tt read 0.00295 % and 0.00143 % (the two signs) with the decks' reltol of 1e-4 and 4 ns steps in 52 s, 0.00347 % and 0.00175 % with reltol 1e-5 and 1 ns steps in 123 s, 0.00174 % and 0.00063 % with reltol 1e-3 in 28 s, 0.00140 % and 0.00001 % with 3e-4 in 37 s, 0.00142 % and 0.00035 % with trtol 20 in 41 s, and 0.00327 % and 0.00117 % with the trapezoidal rule in 43 s (runs of the CI run's deck, one thread each, side by side). None of these was kept.

## startup_lp stopped at 4 ns time steps

The CI run of 3ff3591 failed on startup_lp at ss_cold: the deck stopped on a time step too small at 555 ns of its supply ramp (trouble with node mset), where the CI run of d4564da had read 0.000235 %. No circuit or deck had changed. Magic writes the extracted devices and capacitors of the drawn core in a different order, and a capacitor's two nodes in either order, on each build, and the merged netlists of the two builds hold the same elements in different orders; ngspice's step control at the ramp then differs. At 4 ns maximum step the bench had no margin at ss_cold, as startup before it. Cause: the time step, not the circuit. Fix: startup_lp now runs at 1 ns, as startup does. On the same build as the failing run it reads 0.000242 % at ss_cold and 0.000315 % at tt (signoff sim startup_lp), at about 1.25 times the run time. The order of Magic's extraction is not fixed by the build, so figures of the extracted core differ slightly between builds of one commit.

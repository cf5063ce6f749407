# OPHAB

OPHAB is a fully differential switched-capacitor gain-of-two stage for the front end of a sensor ADC that sleeps between bursts. It is built on IHP SG13G2 at 1.2 V with sg13_lv devices and MIM capacitors. In fast mode it settles a 1.0 Vpp differential output step to 0.1 % in 40 ns at 10 MS/s, a low-power mode runs at 2.5 MS/s, and a power-down pin gates every bias current while the CMFB capacitors keep their charge.

The amplifier is a hybrid class A/AB OTA. A PMOS-input folded cascode drives a class AB second stage with gain-scaled NMOS active mirrors, compensated by cascode (Ahuja) capacitors into the folding nodes. A switched-capacitor CMFB servoes the first-stage outputs to a replica level that sets the class AB current, and a second, independent one sets the output common mode. The reference that CMFB1 compares its control voltage with comes from a full-size replica of one half of the folded cascode, so the first-stage common mode stays at the replica level over the corners and over mismatch. The CMFB switches are gated from boosted lines, so they stay fast at ss_cold, and asleep the CMFB references sit above their plates, so the held charge survives a sleep.

## Block diagram

```
              p1 p2 mode pd                        iref
                   |                                 |
             +-------------+  phases, refresh   +-----------+
             | ophab_clkgen|------------------->| ophab_bias|  vbn vbnc vbpt vbpl
             +-------------+  modeq, pda        +-----------+  vref1 vb2 vcmo
                   | p1e p1d p2d                     |
   vinp --[bsw]--+ |                                 v
                 Cs (1 pF)     +-----------------------------------------+
   vinn --[bsw]--+-+---xp/xn-->| ophab_ota: folded cascode -> o1 -> class AB -> voutp/voutn
             [bsw] bottom      |   Cc to folding nodes, Mc1/Mc2 on ctl2  |
               short in p2     +-----------------------------------------+
                 Cf (0.5 pF) <-------------- feedback ------------|    |
                               o1p/o1n --> ophab_cmfb1 --> ctl1   |    |
                               voutp/voutn --> ophab_cmfb2 --> ctl2    |
                               [bsw] output short and o1 short in p1   |
                                                   each output: [bsw] + 1 pF (next stage)
```

| block | contents |
|---|---|
| ophab_ota | PMOS input pair, folded cascode, class AB drivers and mirrors, Ahuja capacitors, Mc1 and Mc2 with their power-down source switch, power-down clamps |
| ophab_cmfb1, ophab_cmfb2 | sense and refresh capacitors, switches gated from the boosted lines (NMOS only toward vb1 and vb2), charge-cancelling dummies |
| ophab_bias | mode-scaled bias from iref with cascoded diodes and legs, a second tail diode in low-power mode, replica level vref1, full-size first-stage replica that gives the CMFB1 reference vb1, vcmi follower, vcmo divider, the clamp level vclamp of the boosted lines from a fixed current into a poly resistor, power-down pulls, loop-break pins for the bias loop testbench |
| ophab_bsw | bootstrapped NMOS switch for every mid-supply signal switch, its turn-off cascode held at vdd while on |
| ophab_scnet | Cs, Cf and the switches that reset the summing nodes to vcmi |
| ophab_clkgen | early and late phases, refresh hold after release counted in six static latches, boosted CMFB gate lines clamped to a level from ophab_bias that does not follow vdd, with early pull-downs, mode synchroniser of four static latches loaded from the pin while asleep, bias gate behind an RC delay |
| ophab (top/ophab.spice) | hand-written top level, with ophab_core exposing the loop-break points for the loop benches |

## Using the stage

You drive the stage with two non-overlapping clocks, a mode pin, a power-down pin and a reference current, and you load each output with the sampling capacitor of the next stage. The stage rows named below are in the Results table, with the run that gives them.

### Pins

| pin | direction | level | function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | the one supply of the stage |
| vss | supply | 0 V | ground |
| vinp, vinn | input | vdd/2 common mode, 0.5 Vpp differential full scale | tracked onto Cs (1 pF per side) while p1 is high and sampled as p1 falls |
| voutp, voutn | output | vdd/2 common mode, 1.0 Vpp differential full scale | voutp - voutn = +2 (vinp - vinn), read by the next stage during p2. The outputs are shorted together while p1 is high |
| p1 | input | CMOS, 0 to vdd | sampling phase, active high |
| p2 | input | CMOS, 0 to vdd | amplification phase, active high |
| mode | input | CMOS, 0 to vdd | 1 for fast mode (10 MS/s), 0 for low-power mode (2.5 MS/s), synchronised inside to p1 |
| pd | input | CMOS, 0 to vdd | 1 powers the stage down. It gates every bias current, stops every internal clock edge and holds the CMFB charge |
| iref | input | 10 uA into the pin | reference of every bias current, opened inside while pd is high |

The ready output, which is to rise once the stage has recovered after a release or a mode change, is not built yet and stands in `signoff/pending` as ophab_ctrl.

### Timing

Drive p1 and p2 as non-overlapping CMOS clocks from 0 to vdd, each high for half a period less the non-overlap. Every testbench drives them from kit buffers (sg13g2_buf_4) on a supply at vdd, with 0.2 ns edges at the buffer inputs and 2 ns between the middle of one phase's fall and the middle of the other's rise. Give at least 2 ns, because a smaller non-overlap, or overlapping clocks, was not run. Inside, ophab_clkgen lets p1 pass only after the p2 switch line has fallen and p2 only after the late p1 line has fallen, and opens the input switches on the late p1 after the top-plate switches have opened on the early p1, which gives bottom-plate sampling. The table below gives these internal gaps.

Each phase passes again only from its first rising edge after pd falls, and a release inside a phase therefore never gives a short phase. The bias gate opens within a fraction of a nanosecond. The CMFB refresh stays held, with each refresh capacitor across its sense capacitor, until the third fall of p1 after the release, and the first refresh comes in the p1 that follows. A release just before p1 rises gives the shortest hold. The bias lines are designed to return within two phases, ahead of that first refresh, but their recovery has no figure of its own (not run). The rows wake, wake_release_p1 and wake_mode_change judge the output from the fourth amplification phase after the release. Release pd with the clocks running, as every wake row does.

modeq, the mode that the bias and the refresh use, follows the pin at the second rising edge of p1 after a change, so a change made while the clocks run lands at the start of a sampling phase. If you change the clock rate at the same time, up to two phases run at the new rate on the old bias. A mode change while the clocks run has no stage testbench yet (bench_mode_change in `signoff/pending`). While pd is high the synchroniser passes the pin straight through. You may therefore change mode while asleep, and the stage wakes in the new mode. The row wake_mode_change sleeps in low-power mode and raises mode and the clock rate while asleep.

Keep pd high while vdd ramps and until the clocks run. The refresh hold counter, the phase release latches and the mode synchroniser are static latches with no power-on clear, and pd puts each of them in its sleep state. A ramp with pd high followed by a release was not run (bench_wake_pd_ramp in `signoff/pending`). The rows startup and startup_lp ramp vdd from 0 V in 1 us with pd low and the clocks running, and show that the analog stage settles from whatever state the latches take.

When pd rises, ophab_clkgen first opens every signal switch and puts the CMFB capacitors in their held state, and only then gates the bias through an RC delay (pda), so that no held capacitor sees a moving bias line. Asleep, no internal clock edge runs whether or not p1 and p2 toggle.

| figure | target | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| non-overlap of the p1 and p2 switch lines, clk_gap (ns) | at least 0.5 | 1.534 | 1.387 | 1.283 | 1.629 |
| late p1 behind early p1, clk_lag (ns) | at least 0.2 | 0.615 | 0.876 | 0.970 | 0.508 |
| non-overlap of the CMFB refresh and sharing lines, clk_cm_gap (ns) | at least 0.05 | 0.336 | 0.593 | 0.562 | 0.237 |
| refresh hold after a release 0.5 ns before p1 rises, clk_hold (ns) | at least 300 | 301.1 | 301.5 | 301.5 | 301.0 |
| refresh hold after a release 25 ns into p2 (ns) | | 325.6 | 326.0 | 326.0 | 325.5 |
| refresh hold after a release as p1 falls (ns) | | 352.6 | 353.0 | 353.0 | 352.5 |
| bias released after pd falls (ns) | | 0.199 | 0.288 | 0.289 | 0.152 |
| bias gated after pd rises (ns) | | 3.678 | 6.558 | 4.308 | 2.071 |
| bias gated after the last switch line settles, clk_bias_order (ns) | at least 0.5 | 2.689 | 5.135 | 2.798 | 1.290 |
| p1 rising edges from a mode change to modeq | | 2 | 2 | 2 | 2 |
| modeq behind that p1 edge (ns) | | 0.580 | 0.932 | 0.923 | 0.436 |
| internal clock edges asleep with the clocks running, clk_quiet | 0 | 0 | 0 | 0 | 0 |

The figures come from `signoff sim records/crossings.toml clkgen --corner tt` and `signoff sim records/crossings.toml clkgen --corner ss_cold,ss_hot,ff_hot -j 2` on commit 340a9aa, 2026-12-26. That block testbench runs ophab_clkgen as a schematic with estimated wire loads, at 10 MS/s from kit buffers, with its clamp gate held at 0.9 V and each output loaded with an estimate of the switches that it drives. It sleeps three times, changes mode once while asleep and once while running (in p1), and met every target at the four corners. At the six crossing corners of `make crossings` on the same commit (`signoff sim records/crossings.toml clkgen --corner ss_cold_high,ss_cold_bcs,ss_hot_bcs,ff_hot_low,ff_hot_wcs,ff_cold -j 2`) it met every target as well, with clk_gap at 1.283 ns and clk_hold at 300.9 ns at the least. The testbench runs no low-power clock rate, and the hold at 2.5 MS/s, also three falls of p1, was not run.

### Operating conditions

| condition | value | as run |
|---|---|---|
| supply | 1.08 to 1.32 V | tt at 1.2 V and 27 C, ss_cold at 1.08 V and -40 C, ss_hot at 1.08 V and 125 C, ff_hot at 1.32 V and 125 C (the CI run of the Results), and the fast-mode stage benches and the block benches at six crossing corners, among them ss at 1.32 V and ff at 1.08 V, where every binding and block row was met and the stretch DC gain missed 66 dB at three (`make crossings` on fe7aa39, with the boost testbench at 1.08 and 1.32 V) |
| temperature | -40 to 125 C | as for the supply |
| reference current | 10 uA into iref | from a PMOS mirror (two 4 um by 1 um devices) on a supply of its own at vdd. While pd is high the stage opens the pin with an NMOS switch in series with its input diode, and your source must tolerate that open load. The supply rows count the current into iref. No other value was run |
| clock rate | 10 MS/s in fast mode, 2.5 MS/s in low-power mode | every testbench |
| load | per output, a 1 pF cap_cmim next-stage sampling capacitor through an ophab_bsw closed in p2, reset to vdd/2 through a second ophab_bsw in p1 | every stage testbench, with the switches on a supply of their own. No larger load was run |
| source impedance | 200 ohm per side | every stage testbench, from ideal sources |
| input common mode | vdd/2 | every stage testbench. No other level was run |
| input full scale | 0.5 Vpp differential | transfer at five levels across it, the settling rows at its ends |
| output common mode | vcmo, vdd/2 from a divider in ophab_bias, held by CMFB2 | not printed as a figure by any testbench |
| output full scale | 1.0 Vpp differential | settle_fast and settle_lp at its ends |
| clocks while asleep | running or stopped | only running clocks were judged on a wake, see below |

While pd is high the stage blocks p1 and p2 at its inputs. The design needs nothing of the clocks asleep, and you may stop them. What was run with a sleep:
- The wake rows sleep for 5 us with the clocks running, at the four corners in the CI run of the Results.
- `make sleep` sleeps for 50 us with the clocks running at ff_hot, on 38db6a4 (the record Wake after a long sleep).
- Every stage testbench starts with 198 ns of pd high and both clocks held low, from CMFB charges that the deck seeds near their bias values, and releases pd before the first p1. That start is not judged as a wake.

A wake after a sleep with the clocks stopped, held low or high, was not run, nor was any sleep longer than 50 us. Asleep, the held CMFB2 charge drifts with the outputs, which float between the next-stage samples (held_charge in `signoff/pending`). With the clocks stopped the next stage of the testbench would stop sampling too, and that drift has no run. The ready count, which is to cover a sleep with the clocks running or stopped, waits for ophab_ctrl.

## Results

<!-- results begin -->
<!-- generated by tools/results.py (make results) from the last signoff run; edit that file -->

Figures of the CI run (taskset -c 0,1 bash .ci/run, which calls make check) on a clean clone of commit d4564da with an empty HOME, 2026-12-26 (signoff 1.6c, verdict OPEN), with ophab_ota, ophab_cmfb1, ophab_cmfb2 extracted from their layouts (capacitance only) with the fingers of each device merged and the other blocks as schematics with estimated wire loads. A cell reads 'failed' where the bench ran at that corner and gave no figure, and 'not run' where the row does not run there. Each row whose verdict is error or fail stands in signoff/pending with its reason. Rows whose bench is not built yet are left out here and listed there. Noise is an estimate from .noise with the sampled kT/C added, since ngspice has no periodic noise analysis.

| row | limit | tt | ss_cold | ss_hot | ff_hot | verdict |
|---|---|---|---|---|---|---|
| gain_typical (V/V) | 1.96 to 2.04 (tt only) | 1.997 | not run | not run | not run | pass |
| gain (V/V) | 1.96 to 2.04 | 1.997 | 1.998 | 1.995 | 1.996 | pass |
| settle_fast (%) | at most 0.1 | 0.002952 | 0.008428 | 0.003876 | 0.006764 | pass |
| settle_lp (%) | at most 0.1 | 0.0002015 | 0.0003492 | 0.001157 | 0.005644 | pass |
| wake (%) | at most 0.1 | 0.003289 | 0.01844 | 0.04151 | 0.006505 | pass |
| startup (%) | at most 0.1 | 0.003363 | 0.005275 | 0.009849 | 0.007622 | pass |
| pm_fast (deg) | at least 55 | 67.74 | 68.29 | 71.58 | 64.9 | pass |
| pm_lp (deg) | at least 55 | 69.06 | 73.15 | 72.29 | 68.83 | pass |
| cm1_pm_fast (deg) | at least 45 | 90.72 | 92.48 | 91.11 | 94.14 | pass |
| cm1_pm_lp (deg) | at least 45 | 93.93 | 93.85 | 95.05 | 96.46 | pass |
| cm2_pm_fast (deg) | at least 45 | 112.5 | 113.2 | 110.5 | 115 | pass |
| cm2_pm_lp (deg) | at least 45 | 108.3 | 108.4 | 109 | 111 | pass |
| idd_fast (mA) | at most 1.2 (tt only) | 0.6761 | not run | not run | not run | pass |
| idd_lp (mA) | at most 0.3 (tt only) | 0.2287 | not run | not run | not run | pass |
| ipd (uA) | at most 5 (ff_hot only) | not run | not run | not run | 2.305 | pass |
| model_agreement, model against extracted transistors (%) | at most 0.05 (tt only) | 0.001473 | not run | not run | not run | pass |
| dc_gain_fast (dB) | stretch, at least 66 | 67.62 | 69.25 | 63.64 | 65.5 | stretch |
| dc_gain_lp (dB) | stretch, at least 66 | 70.46 | 72.11 | 65.27 | 66.97 | stretch |
| sfdr, from the model (dB) | stretch, at least 66 | 99.84 | 99.6 | 90.52 | 97.8 | stretch |
| noise, a .noise estimate (uVrms) | stretch, reported | 285.4 | 247.8 | 309.3 | 344.6 | stretch |
| wake_release_p1 (%) | at most 0.1 | 0.003289 | 0.007314 | 0.002489 | 0.006505 | pass |
| wake_mode_change (%) | at most 0.1 | 0.005543 | 0.01796 | 0.04684 | 0.006505 | pass |
| startup_lp (%) | at most 0.1 | 0.0003149 | 0.0002354 | 0.001187 | 0.006611 | pass |
| cm1_pm_p1_fast (deg) | at least 45 | 94.46 | 93.54 | 95.99 | 96.59 | pass |
| cm2_pm_p1_fast (deg) | at least 45 | 122.2 | 120.6 | 121.9 | 123.8 | pass |
| cm1_pm_p1_lp (deg) | at least 45 | 93.41 | 92.93 | 94.87 | 94.95 | pass |
| cm2_pm_p1_lp (deg) | at least 45 | 117.2 | 115.4 | 118.1 | 120.1 | pass |
| vb1_servo_pm_fast (deg) | at least 45 | 96.54 | 91.07 | 100.2 | 99.13 | pass |
| vb1_servo_pm_lp (deg) | at least 45 | 88.03 | 86.27 | 91.78 | 89.89 | pass |
| vcmi_follower_pm (deg) | at least 45 | 91.94 | 92.01 | 92.76 | 92.26 | pass |
| boost_peak (V) | at most 1.6, at vdd = 1.08 and 1.32 | 1.249 / 1.432 | 1.332 / 1.476 | 1.291 / 1.425 | 1.165 / 1.409 | pass |
| boost_line (V) | at most 1.5, at vdd = 1.08 and 1.32 | 1.249 / 1.412 | 1.332 / 1.49 | 1.291 / 1.419 | 1.139 / 1.385 | pass |
| model_step, model against extracted transistors (%) | at most 5 (tt only) | 2.87 | not run | not run | not run | pass |
| model_pm, from the model's parameters (deg) | at least 55 (tt only) | 68.33 | not run | not run | not run | pass |

settle_fast_mismatch: pass: 0.010291 % (at most 0.1) at tt sample 7; 10 values from 0.0023151 to 0.010291

offset: measured: -10.12578 mV (no limit) at tt, 3sigma of 30 samples; 2 values from -10.126 to 12.351

The drawn core alone, from signoff/ophab_amp.toml in the same run (verdict PASS, drc pass, lvs pass, pex pass):

| row | limit | tt | ss_cold | ss_hot | ff_hot | verdict |
|---|---|---|---|---|---|---|
| amp_pm (deg) | at least 55 | 67.76 | 68.28 | 71.58 | 64.93 | pass |
| ota_area (um2) | stretch, at most 6000 | 5816 |  |  |  | stretch |
| cmfb1_area (um2) | stretch, at most 2500 | 1902 |  |  |  | stretch |
| cmfb2_area (um2) | stretch, at most 2500 | 1306 |  |  |  | stretch |
<!-- results end -->

Every binding row of the stage is met at all four corners in that run, with the drawn core extracted and merged, and signoff/ophab.toml ends OPEN only on items that stand in signoff/pending (the ready logic, not built yet, and the Miller compensation fault, which the design tolerates). The planted fault small_compensation is caught by model_pm. signoff/ophab_amp.toml ends with SIGNOFF PASS: DRC, LVS and extraction of the three drawn blocks, amp_pm and the planted layout fault. The boost rows give the figure at 1.08 V, then at 1.32 V.

The wake testbench runs the wake, wake_release_p1 and wake_mode_change cases in turn after one warm-up and one pair of held references. Each case runs 14, 12 or 22 phases after its release, at least twice the phase at which ctl1, ctl2, vb1 and vb2 came back within 1 mV of their levels before its sleep, and fails if they are not back for its last three phases. In the CI run the cases came back at phase 4 to 6 (wake), 3 to 5 (release before p1) and 8 to 9 (mode change) over the four corners, and every phase from the fourth to the end of each case is judged. It also prints the drift of the held CMFB voltages over each 5 us sleep. CMFB1 holds within 1.04 mV in every case at every corner. CMFB2 reads up to 19.5 mV in the wake case and 61.7 mV in the mode-change case at ff_hot, against the 5 mV of the plan, which stands in signoff/pending as held_charge.

The boosted CMFB lines are clamped to a level that does not follow vdd, so they stay at 1.5 V or less from 1.08 to 1.32 V. The boost rows also read the devices on the gate and top-plate nodes of an o1 and an output switch in running cycles from mid-range inputs, where the gate of a conducting switch and the drain junction of its turn-off cascode reach 2.10 V against vss at ss_cold and 1.32 V (signoff sim boost at ss_cold on e0b434a). They do not cover the whole switch. In the stage run that the message of commit 3ff3591 describes, at 1.32 V, MPD1 and MPU of each bootstrapped switch exceed the kit's 1.6 V gate-source and 1.5 V drain-source values at every turn-on. At the first p1 after a release, the o1 switch closes on o1 held at vdd, so its MIN exceeds 1.5 V drain-source and its gate and MOFF2's drain junction rise above 2.10 V. The gate-to-bulk and junction figures of the boost testbench are printed as vgb_shielded_max_v and vdb_max_v and not held to the kit's 1.6 V card values (boost_junctions in signoff/pending gives the reason). The clamp level lies below vdd at tt and ff_hot, so the lines stay at vdd there and the NMOS-only CMFB1 refresh from vb1 is slow at those corners (cmfb_refresh_tt_ff_hot in signoff/pending). doc/crossings.md repeats the block benches, the boost testbench and the fast-mode stage benches at six crossing corners on commit fe7aa39, where every binding and block row is met.

The model rows compare the real-number model, filled at each corner from the transistors, with the extracted transistors at tt. Its settling error at 40 ns differs from theirs by 0.0015 % of full scale, its output stays within 2.87 % of full scale of theirs from 5 ns on, and the margin of its filled loop is 68.3 degrees. The plot below shows both held phases of that comparison, from the model bench at tt in the same CI run (`tools/plot_model.py` on its run folder).

![Model against extracted transistors at tt](doc/model_settle_tt.png)

CI took 126.9 minutes on two cores, scaled to the reference machine, against the aim of 90 (ci_cpu in signoff/pending). The wake testbench is 59.9 of the 153 CPU minutes and the model bench 9.1, with 1.9 more for its fault. The eight-core wall time of this tree was not measured, because the two-core run was the one whole CI run of this work. After commit d4564da only documents, records and the README's tables changed, and they were not run through CI again.

## Running it

On a fresh machine with the PDK, xschem, ngspice and signoff installed, the main job runs fast-mode settling at typical and writes its plot to `doc/settle_fast_tt.png` (the plot needs NumPy and matplotlib):

```
python3 -m pip install -r requirements.txt matplotlib && make settle
```

The tests, as CI runs them (netlists from the xschem schematics, the layouts from their Magic scripts, the comparison of the stimuli with their generator, the measurement and rule-script tests, the rule script on the three layouts, `signoff run` on each configuration in `signoff/`, then the pending list). The check needs xschem, ngspice, Magic and signoff on the path, and the klayout Python module from requirements.txt. `PDK_ROOT` must point at the folder that holds ihp-sg13g2. `.ci/run` installs the same packages and then calls `make check`:

```
python3 -m pip install -r requirements.txt && make check
```

![Fast-mode settling at tt](doc/settle_fast_tt.png)

The plot comes from `make settle` on commit 182c406, whose circuit and benches are those of the CI run of f4b7606: one `signoff sim signoff/ophab.toml settle_fast --corner tt --samples 0` run with the OTA and both CMFBs extracted and their fingers merged (0.00295 % at 40 ns, the worse of the two signs), plotted by `tools/plot_settle.py`.

## Model

The real-number model in `model/ophab.sv` carries the differential output (v = voutp - voutn) of the stage through its two phases. In p1 it tracks the input and resets the OTA and the output, and the input held at p1's fall is the sample vs. In p2 the OTA is a two-pole amplifier in the feedback loop, with these state equations:

```
e       = beta * ((cs/cf) * (vs + vos) - vo)
1/A(vo) = ginv0 + ginv1*vo + ginv2*vo^2
dy/dt   = 2*pi*gbw * (e - y/A(vo)),   |dy/dt| <= slew
dvo/dt  = 2*pi*p2 * (y - vo)
```

The OTA starts to integrate t_clock after p2 rises at the pin. This delay stands for the clock generator, the turn-on of the bottom-plate switch and the first stage, which start the transistors' slewing later than a two-pole amplifier would. The characterisation fitted it at 1.00 ns at tt and from 0.85 to 1.85 ns over the four corners in the CI run of d4564da.

The mode pin selects the fast or low-power parameter set as p1 rises, which is when the stage's synchroniser takes it. While pd is high the output and the OTA state are held at zero, and after pd falls the OTA does not integrate for t_wake (the fast-mode figure is used in both modes). The load cload is already inside the measured gbw and slew, so it is only printed. The model is stepped at 10 ps with forward Euler for y and the exact pole response for vo.

`make model` builds `build/model/ophab_model` with Verilator 5. It is run as

```
build/model/ophab_model +params=FILE +stim=FILE [+out=FILE] [+dt=10e-12] [+outstep=50e-12]
```

and prints one line per amplification phase (`phase N rise_s T end_vo V`), with end_vo taken at p2's fall, where the next stage samples. The optional output file holds `time vo` rows every outstep.

The parameter file has one `name value` line per parameter in SI units, and `#` starts a comment. Every name must be present exactly once, and the model stops with a message naming the line or the key on a missing, repeated, unknown or unparsed entry.

| name | unit | meaning |
|---|---|---|
| corner | text | corner name, printed only |
| vdd | V | supply of the run |
| cs, cf, cload | F | sampling, feedback and next-stage load capacitance, one side |
| beta_fast, beta_lp | 1 | feedback factor of the p2 loop |
| gbw_fast, gbw_lp | Hz | OTA unity-gain frequency in the stage's p2 configuration |
| p2_fast, p2_lp | Hz | second pole of the loop |
| slew_fast, slew_lp | V/s | differential output slew rate |
| ginv0, ginv1, ginv2 (each _fast and _lp) | 1, 1/V, 1/V^2 | inverse DC gain against the output, 1/A(v) = ginv0 + ginv1*v + ginv2*v^2 |
| vos | V | input-referred offset, added to the sample |
| t_wake | s | delay from pd falling to a running OTA |
| t_clock | s | delay from p2 rising at the pin to the start of integration |

A stimulus table has rows of `time_s p1 p2 mode pd vid` at each change point, starting at time 0. Logic holds its value from its row, and vid is linear between rows. `make stimulus` types `benches/stim/settle_fast.tbl`, `settle_lp.tbl` and `transfer.tbl` from the same sequences as the benches' sources, with each logic change at the middle of its 0.2 ns edge, and `make check-stimulus` compares them with their generator.

### Filling the model

`meas/characterise.py` writes the parameter file at the corner of its run, from simulations of the netlist that signoff gives the model bench: the OTA and both CMFBs extracted with their fingers merged, the other blocks from their schematics.

| parameters | simulation |
|---|---|
| cs, cf, cload | a 1 MHz AC run of each capacitor at the corner |
| beta, gbw, p2 | the p2 configuration held by DC paths (as in the loop testbenches, but from fixed starting levels and with the CMFB offsets at zero), the loop's return ratio fitted with two poles |
| ginv0, ginv1, ginv2 | DC sweeps of the output from -0.6 to +0.6 V in the same held state, the OTA's input against its output |
| slew, vos, t_wake | a transient of the stage from power-down, four full-scale and three zero-input cycles in fast mode, three and one in low-power mode |
| t_clock | the model run on the fast transient's own clocks and input, over delays from 0 to 3 ns in 0.05 ns steps, keeping the one that matches the full-scale steps best from 5 to 40 ns |

The model bench (bench model in `signoff/ophab.toml`, `python3 -m meas.model`) fills the model at every corner, runs it on the settle_fast stimulus and on the spectrum, and at tt also runs the settle_fast testbench on the transistors. Its rows are model_agreement (the 40 ns errors of the model and the transistors within 0.05 % of full scale), model_step (the largest difference of the two outputs from 5 to 40 ns after p2 rises, within 5 % of full scale), model_pm (the margin that the filled parameters give, at least 55 degrees) and the stretch row sfdr. The stage will be the integrator of a second-order modulator, which is designed with the model at shorter phases too, so the model must place the transistors' step in time: 5 % of full scale at the largest slew rate of 0.14 V/ns is 0.35 ns, an eighth of the closed-loop time constant of 2.7 ns (the fast-mode slew and the 58.5 MHz crossover that the model bench filled at tt in the CI run of d4564da), which keeps the settling error that the model predicts for any phase from 5 ns on within about 14 % of the transistors'.

Two records come from the model. `python3 -m meas.spectrum PARAMS` runs a full-scale sine of 2047 cycles in 4096 samples at 10 MS/s (4.998 MHz), takes vo at the end of every p2 and prints `sfdr_db` from a rectangular window, since the sampling is coherent. It took 4.7 s on the test parameter file in tests/cases/model. The spectrum holds only the distortion that the model carries, the fall of the gain with swing and the settling with its slew, and not that of the switches' charge injection and on-resistance. `make transfer-model` fills the model at tt with one run of the model bench, then runs 41 input levels from -250 to +250 mV, two cycles each, and writes the residual vo - 2*vin of the second cycle to `records/model_transfer.md` and `doc/model_transfer.png` (`PARAMS=FILE` takes a parameter file instead).

## Layout

The OTA and both CMFBs are drawn, each by a short Magic Tcl script in `layout/` that places the kit's generated devices and wires them with explicit rectangles and vias. `make layout` writes each block's .mag and .gds in `build/layout`, then extracts each block with Magic (flat, capacitance only, as signoff extracts it) and merges the fingers of each device into one instance with `tools/merge_fingers.py`, which writes `build/merged/CELL.spice`. The stage benches of `signoff/ophab.toml` and `signoff/ophab_amp.toml` simulate these merged netlists through signoff's `extracted` key, and signoff checks that each one matches its schematic. The merge keeps every capacitor and sums w, ad, as, pd and ps, with ng the finger count, so the OTA runs as 28 instances instead of 218. `doc/extraction_merge.md` compares it with the finger-by-finger netlist. A fault that patches a layout rebuilds its merged netlist with `make layout`. The layout scripts also label the inner nets that the testbenches seed or save (fn, fp, tail, m13, m14 and mcs in the OTA, ap, an, bp and bn in the CMFBs). The other blocks are still schematics with estimated wire loads.

| block | size (um) | matching |
|---|---|---|
| ophab_ota | 78.7 x 73.9 | input pair ABBAABBA in 2-finger units with end dummies, M3 and M4 interdigitated, M7 and M8 and the class AB drivers M9 and M10 each in two crossed rows, M11 and M12 common-centroid in two crossed rows in finger units (M11 as A, B AA BB A over A BB AA B), each output mirror centred on its diode, Mc1 and Mc2 interleaved in one row (A BB AA BB AA B, centroids 0.16 um apart, because each has five fingers), the power-down switch of the Mc sources in a row of its own, Cc1 and Cc2 one above the other left of the devices |
| ophab_cmfb1 | 58.3 x 32.7 | sense and refresh capacitors in one mirrored row, sense-refresh-refresh-sense, switches mirrored about the middle |
| ophab_cmfb2 | 44.7 x 29.3 | as ophab_cmfb1, with the smaller capacitors |

The sizes are the bounding boxes that `make layout` printed, and the pictures below come from `make layout-plots`, for ophab_ota on commit 2e4d6fa and for both CMFBs on commit d61fcdf, and the CI run of f4b7606 reads areas of 5816, 1902 and 1306 um2. The OTA of commit 2e4d6fa keeps the same bounding box, and `signoff run signoff/ophab_amp.toml` on it reads 5816 um2.

`signoff/ophab_amp.toml` judges the drawn core on its own: the kit's DRC, LVS against the schematics, the extraction, the planted layout fault (a crossed input-pair unit, caught by LVS) and the row amp_pm from the bench amp_loop, which places the extracted core in the stage's loop testbench. `make rules` measures the latch-up rule LU.b and the wide-metal spacing rules on the three layouts with `tools/rules.py`, whose passing and failing cases are in `tests/cases/`. `make layout-plots` writes the pictures below.

![ophab_ota](doc/ophab_ota.png)

![ophab_cmfb1](doc/ophab_cmfb1.png) ![ophab_cmfb2](doc/ophab_cmfb2.png)

## Sign-off

The project needs `signoff`, which judges every row of the specification against the benches in `benches/` and the measurements in `meas/`. Only a last line of SIGNOFF PASS is signed off. While rows or parts stand in `signoff/pending`, the verdict is SIGNOFF OPEN, and CI prints that list. The leaf schematics in `cells/` are the sources of the circuit, drawn in xschem with the reason for each size beside its device, and the Makefile netlists them. The bench stimuli in `benches/stim/` are typed by `tools/stimgen.py`.

The review findings and the test or run that covers each are in `doc/design_review.rst`, and the design failures met so far in `doc/failures.md`. Longer runs are kept out of CI as make targets, whose records name the commit and day of their run, misses too:

| target | record | what it runs |
|---|---|---|
| `make ron` | `doc/switch_ron.md` | on-resistance of every switch kind over its signal range at the four corners, each CMFB path against a seventh of the fast p1 |
| `make spread` | `doc/branch_spread.md` | class AB branch-current spread over 30 mismatch samples at tt and ss_cold |
| `make sleep` | `doc/wake_sleep.md` | wake after 50 us of sleep at ff_hot |
| `make crossings` | `doc/crossings.md` | block benches and the fast-mode stage benches at six crossing corners (`records/crossings.toml`) |
| `make mismatch` | `doc/lp_mismatch.md` | settle_lp and loop_lp over 10 mismatch samples at tt and ss_cold (`records/mismatch.toml`) |

The record benches sit in `signoff/ophab.toml` or in `records/`, named by no row of the CI configuration, so `signoff run` leaves them out. `make results` writes the table above from the last `signoff run`.

## CPU time

<!-- cputime begin -->
<!-- generated by tools/cputime.py from the run.log and command.log files of a whole run; edit that file -->

Cost of the CI run on a clean clone of commit d4564da, 2026-12-26, pinned to 2 cores: 77.4 minutes on the clock and 152.9 CPU minutes for the whole of .ci/run (`time .ci/run`). The calibration deck ran 1.64 times as long on the reference machine, the slowest seen, so there this run would take 126.9 minutes on the clock. Each bench's cost is the time of its ngspice runs, one thread each (a command bench's simulations run one after another), from each run's command file to its log's last write, summed over its corners, samples and fault reruns (152.7 minutes in all).

| bench | runs | total (min) | per run (s) |
|---|---|---|---|
| wake | 4 | 59.9 | 898 |
| offset | 30 | 11.7 | 23 |
| startup | 4 | 10.7 | 161 |
| settle_fast | 14 | 9.6 | 41 |
| model | 4 | 9.1 | 136 |
| loop_lp | 4 | 8.4 | 125 |
| startup_lp | 4 | 7.6 | 113 |
| amp_loop | 4 | 6.6 | 98 |
| loop_fast | 4 | 6.4 | 97 |
| settle_fast (faults) | 4 | 4.8 | 71 |
| boost | 8 | 4.7 | 35 |
| settle_lp | 4 | 2.7 | 41 |
| supply_fast | 1 | 2.3 | 140 |
| transfer | 4 | 2.3 | 35 |
| model (faults) | 1 | 1.9 | 115 |
| supply_lp | 1 | 1.5 | 87 |
| supply_pd | 1 | 1.3 | 77 |
| transfer (faults) | 1 | 0.8 | 46 |
| noise | 4 | 0.4 | 6 |
| bias_loops | 4 | 0.1 | 1 |
<!-- cputime end -->

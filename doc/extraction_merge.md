# Merged extraction of the drawn core

The benches simulate ophab_ota, ophab_cmfb1 and ophab_cmfb2 from their layouts. `make layout` extracts each block with Magic (flat, capacitance only, the same settings as signoff's own extraction) and `tools/merge_fingers.py` merges the fingers of each device into one instance. Fingers merge when they share the model, gate, bulk, l and the pair of drain and source nets in either order. The merged device has w summed, ng equal to the finger count, and ad, as, pd and ps summed, with a swapped finger's drain area and perimeter counted on the source side. Every wiring capacitor and MIM capacitor is kept. signoff reads the result through the `extracted` key of each block in `signoff/ophab.toml` and `signoff/ophab_amp.toml`, matches it with the schematic and requires at least half of the capacitance of its own extraction.

| block | fingers | merged instances | wiring capacitance (fF) |
|---|---|---|---|
| ophab_ota | 218 | 28 | 476.95 |
| ophab_cmfb1 | 20 | 20 | 136.01 |
| ophab_cmfb2 | 20 | 20 | 109.57 |

The CMFB switches are single-finger devices, so only the OTA shrinks. Its 28 MOS instances are the schematic's 25 devices, with the two end dummies of the input pair (MD1 and MD2) in one instance because they share every net, and four groups of generator dummies whose terminals all sit on one supply, which LVS drops and the schematic does not hold. The drawn core thus runs as 68 MOS instances instead of 258.

## Comparison with the finger-by-finger netlist

Each bench ran at each corner once with the merged netlists and once with signoff's own finger-by-finger extraction, the two side by side on one machine that other work shared. The finger-by-finger runs used a clone of the same commit with the three `extracted` keys removed from `signoff/ophab.toml`. Mismatch was off. Times are the wall time of the whole `signoff sim` command (extraction and match included, a few seconds), so they compare the two netlists only within a pair.

| bench | corner | figure | merged | finger by finger | wall time merged (s) | wall time finger by finger (s) |
|---|---|---|---|---|---|---|
| settle_fast | tt | err_pct (%) | 0.0026434 | 0.0022325 | 158.5 | 187.9 |
| settle_fast | ss_hot | err_pct (%) | 0.0047642 | 0.0049186 | 112.5 | 141.7 |
| loop_fast | tt | pm_deg | 68.17 | 68.90 | 228.6 | 297.3 |
| loop_fast | tt | ugf_mhz | 58.25 | 59.16 | | |
| loop_fast | tt | gain_db | 67.64 | 67.61 | | |
| loop_fast | tt | cm1_pm_deg, cm2_pm_deg | 90.62, 112.49 | 90.70, 112.02 | | |
| loop_fast | ss_hot | pm_deg | 71.85 | 72.44 | 218.0 | 254.9 |
| loop_fast | ss_hot | ugf_mhz | 43.26 | 43.83 | | |
| loop_fast | ss_hot | gain_db | 63.65 | 63.63 | | |
| loop_fast | ss_hot | cm1_pm_deg, cm2_pm_deg | 91.02, 110.56 | 91.18, 110.26 | | |

The settle_fast pair at tt did not start together: the finger-by-finger run began about 100 s after the merged one, so the merged run had the machine to itself for most of its time. The other three pairs started together.

The merged core saves 16 to 23 % of the wall time of these benches, less than the fall from 258 to 68 MOS instances, because the clock generator (408 transistors) and the other schematic blocks are unchanged. The 40 ns error differs by 0.0004 % at tt (higher merged) and by 0.00015 % at ss_hot (lower merged), while both readings stay at least 20 times under the specification's 0.1 %. The differential loop reads 0.6 to 0.7 degrees less phase margin and 1 to 1.5 % less crossover merged, and the DC gain and both common-mode margins agree within 0.5 degrees and 0.03 dB. The cause of the margin shift was not traced. The kit's MOS subcircuits pass ng to the PSP model as its finger count, whose treatment of a multi-finger device is the most likely source. Every row of these benches is met both ways with margin, except the stretch row on DC gain, which reads 63.6 dB at ss_hot both ways.

## Planted faults on the merged core

Each fault build runs `make layout`, so the merged netlists of a fault's copy come from its patched layout. crossed_compensation, which crosses Cc1 and Cc2 in the OTA's schematic and layout, breaks the gain row at tt: the transfer bench of its copy reads a gain of 2.2011 against 1.9967 without the fault and the specification's 1.96 to 2.04. miller_compensation stays a listed miss, as it was finger by finger, with settle_fast at 0.0278 % (tt), 0.0358 % (ss_cold), 0.0349 % (ss_hot) and 0.0174 % (ff_hot) against 0.0026 to 0.0051 % without the fault. In `signoff/ophab_amp.toml` the layout fault ota_crossed_finger is caught by LVS of the OTA, and amp_pm reads 65.25 to 71.85 degrees over the four corners.

`signoff run signoff/ophab.toml --only faults` also runs every row on the clean design before it judges the faults. That part was stopped after transfer, settle_fast with its ten mismatch samples and three corners of settle_lp, so the run printed no verdict, and the figures above come from its fault and clean folders.

## How the runs were made

The runs were made on commit d582373. Each pair ran as two commands at once, one in each tree:

```
signoff sim signoff/ophab.toml settle_fast --corner tt --samples 0
signoff sim signoff/ophab.toml settle_fast --corner ss_hot --samples 0
signoff sim signoff/ophab.toml loop_fast --corner tt --samples 0
signoff sim signoff/ophab.toml loop_fast --corner ss_hot --samples 0
```

The faults ran on commit f949ce7, whose circuit is that of d582373, with `signoff run signoff/ophab.toml --only faults` pinned to one core and `signoff run signoff/ophab_amp.toml` (SIGNOFF PASS) pinned to another. The finger-by-finger tree was made with `git clone` of the commit, `sed -i '/^extracted = /d' signoff/ophab.toml` and `make netlists layout`.

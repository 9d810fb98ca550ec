# Results

Each figure names the run that made it.  "The CI run" is `HOME=$(mktemp -d) bash .ci/run` on a
clean clone of commit da84d7e with `../shared` beside it, started 2026-12-17 08:44 UTC on the
8-core development machine (the Makefile's JOBS is the core count); its gate reports are the
files that `make test` prints from `build/reports/`.  In that run the tests ended with 419 passed
and 1 failed: the planted-bug patch for the droop step no longer applied to the changed
`nadro/supply.py`; it was regenerated in the next commit, and the whole run was repeated on the
commit that holds this page (see the closing note of issue 2).

## Characterisation (nadro char, both kits, nand3_4, tt_025C_1v80)

| run | what | figure |
|---|---|---|
| the CI run, `nadro char --kit hd,hdll --cells cells.txt --vdd-steps 40mV --jobs 8 -o build/vdd/` | 12 libraries (6 steps x 2 kits) | 144 ngspice runs (72 delay sweeps of 49 points, 72 capacitance runs), 45.9 s wall, 27.6 transients/s/core, overhead 1.005 x ngspice time / workers |
| the CI run, kit agreement at 1.80 V | median abs error | hd 16.46 %, hdll 19.36 % (limit 25 %); per table kind in docs/kit-agreement.md |

## Gates at the unseen supplies (1.78, 1.74, 1.70, 1.66, 1.63 V)

| run | gate | judged | worst item |
|---|---|---|---|
| the CI run | scaled delay, hd (5 % or 2 ps) | 2940 entries, 0 miss | B->Y cell_fall[6, 0] at 1.78 V: 12.996 ps scaled, 12.585 ps characterised, +3.27 % (0.41 ps) |
| the CI run | scaled delay, hdll | 2940 entries, 0 miss | B->Y cell_fall[6, 0] at 1.78 V: 30.465 ps, 30.202 ps, +0.87 % |
| the CI run | capacitance, both kits (5 % or 0.1 fF) | 120 values, 0 miss | hdll pin B Miller part at 1.78 V: 0.7714 fF interpolated, 0.7636 fF measured, +1.03 % |

## Pin capacitance at 1.80 V (nadro cap, fF)

From `nadro cap --kit hdll,hd --cells cells.txt --vdd-steps 40mV --jobs 3 -o build/cap/steps.json`
(2026-12-17, with the CDL conversion of this commit); the kits' values are shown for comparison only.

| kit | pin | rise | fall | capacitance | Miller part | kit rise / fall / capacitance |
|---|---|---|---|---|---|---|
| hd | A | 8.225 | 8.226 | 8.225 | 2.534 | 8.843 / 8.482 / 8.663 |
| hd | B | 8.086 | 8.019 | 8.052 | 0.766 | 8.889 / 8.285 / 8.587 |
| hd | C | 8.069 | 8.014 | 8.042 | 0.793 | 9.225 / 8.326 / 8.776 |
| hdll | A | 8.889 | 8.887 | 8.888 | 2.526 | 9.179 / 8.506 / 8.842 |
| hdll | B | 8.750 | 8.674 | 8.712 | 0.781 | 9.181 / 8.284 / 8.733 |
| hdll | C | 8.735 | 8.661 | 8.698 | 0.785 | 9.505 / 8.326 / 8.915 |

The charge settles to the same value for a rising and a falling input where every stack node is
driven (pin A); rise and fall differ by 0.7 to 0.9 % at B and C, whose falling edge leaves a
stack node floating.  The kits' 4 to 12 % rise/fall gap is not reproduced by the charge method
of the specification, section 6.

## chain5: droop and correlation

| run | what | figure |
|---|---|---|
| the CI run, `make -C flow chain5` | OpenROAD flow, sky130hd, netlist fed, no port buffers | 25 nand3_4 kept by name and type; 0 routing DRC, 0 antenna violations (flow reports) |
| the CI run, `nadro droop ... flow/chain5/drops.csv` | per-instance SDF | 25 instances on all six steps; 75 of 75 cell arcs annotated (read_sdf, report_annotated_delay) |
| the CI run, `nadro correlate ... --paths 5` | SDF-annotated STA against ngspice (limit 10 %) | in4->out4 -0.24 %, in3->out3 +3.87 %, in2->out2 +5.21 %, in1->out1 +3.48 %, in0->out0 +6.76 % |

STA is pessimistic on the drooped paths, as expected: each instance takes the library of the
step at or below its local supply, while ngspice runs it at the local supply itself.

## Round trips and readers

| run | gate | figure |
|---|---|---|
| the CI run | parse, write, parse of the hd and hdll tt libraries | identical trees (428 and 324 cells) |
| the CI run | report_dcalc -digits 6, kit library against nadro's rewrite | identical text on every arc of the small mapped design: hd 154 arcs, hdll 296 arcs |
| the CI run | OpenSTA read_liberty and Yosys read_liberty -lib | 22 written libraries, no error and no warning |

## Benchmarks (section 12)

`make bench`, 2026-12-17 08:35 UTC, 8 cores (bench/report.txt):

| figure | measured | target |
|---|---|---|
| parse the hd tt library (12.8 MB), best of 3 | nadro 4.38 s, liberty-parser 5.93 s, OpenSTA read_liberty 0.42 s (including its 0.05 s start-up): nadro at 10.4x OpenSTA | at most 2x: missed, on `nadro unmet` |
| parse peak memory | nadro 89 MiB | at most 1 GiB |
| characterisation overhead | 1.006 (8 workers), 1.004 (one worker) | at most 1.1 |
| parallel efficiency, 1 to 8 workers | 105.1 % (373.5 s on one worker, 44.4 s on eight); the decks' own ngspice time was 372 s on one worker and 353 s on eight, so part of it is the machine, not nadro | at least 90 % |
| characterisation throughput | 28.5 transients/s/core | (reported) |
| the whole cell list, both kits, tt, six steps | not measurable: seven of the eight cells are not built | 10 min on 8 cores: on `nadro unmet` |

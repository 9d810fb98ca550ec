# Results

Each figure names the run that made it.  "The CI run" is `HOME=$(mktemp -d) bash .ci/run` on a
clean clone of the commit that holds this page, with `../shared` beside it, run on 2026-12-17 on
the 8-core development machine (the Makefile's JOBS is the core count); the closing note of
issue 5 gives its wall time and that of the same run under `taskset -c 0,1`.  Its gate reports
are the files that `make test` prints from `build/reports/`; the figures below are copied from
that printout.  (The same figures were printed, identical, by the CI runs of commits e2a474c
and 3e1a437 the same day.)

## Characterisation (nadro char, both kits, nand3_4, tt_025C_1v80)

| run | what | figure |
|---|---|---|
| the CI run, `nadro char --kit hd,hdll --cells cells.txt --vdd-steps 40mV --jobs 8 -o build/vdd/` | 12 libraries (6 steps x 2 kits) | 144 ngspice runs (72 delay sweeps of 49 points, 72 capacitance runs), 69.8 s wall, 18.1 transients/s/core, overhead 1.005 x ngspice time / workers |
| the CI run, kit agreement at 1.80 V, per cell and per kit (section 9) | median abs error over 588 entries | hd 16.46 %, hdll 19.36 % (limit 25 %); per table kind in docs/kit-agreement.md; no cell left out |

## Gates at the unseen supplies (1.78, 1.74, 1.70, 1.66, 1.63 V)

| run | gate | judged | worst item |
|---|---|---|---|
| the CI run | scaled delay, hd (5 % or 2 ps) | 2940 entries, 0 miss | B->Y cell_fall[6, 0] at 1.78 V: 12.996 ps scaled, 12.585 ps characterised, +3.27 % (0.41 ps) |
| the CI run | scaled delay, hdll | 2940 entries, 0 miss | B->Y cell_fall[6, 0] at 1.78 V: 30.465 ps, 30.202 ps, +0.87 % |
| the CI run | capacitance, both kits (5 % or 0.1 fF) | 120 values, 0 miss | hdll pin B Miller part at 1.78 V: 0.7734 fF interpolated, 0.7656 fF measured, +1.03 % |

## The written libraries against independent decks

`tests/test_independent_liberty.py` compares the hd and hdll libraries at 1.80 V and 1.62 V with
decks written out in full in `tests/independent_decks.py` (docs/independent-checks.md says how
they are made and what their tolerances catch).  In the CI run:

| entries | compared | largest difference | tolerance |
|---|---|---|---|
| cell_rise, cell_fall, rise_transition, fall_transition of A->Y, B->Y, C->Y, at the table corner (index_1[6], index_2[0]) and at (index_1[3], index_2[1]) | 96 (24 per kit and supply) | 0.106 ps (hd 1.62 V, C->Y cell_rise at the corner) | 0.25 ps |
| rise_capacitance, fall_capacitance, capacitance of A, B and C | 36 | every value inside its reference range; where nothing floats, at most 0.031 % from the settled charge (hd 1.62 V, pin B rise) | 0.05 % outside the range |

## Pin capacitance (nadro cap, fF)

docs/capacitance.md gives the values at 1.80 V and 1.62 V from the CI run's
`nadro cap --kit hdll,hd --cells cells.txt --vdd-steps 40mV --jobs 8 -o build/cap/steps.json`,
and how far the charge moves with the slew and load of the runs.

## chain5: droop and correlation

| run | what | figure |
|---|---|---|
| the CI run, `make -C flow chain5` | OpenROAD flow, sky130hd, netlist fed, no port buffers | 25 nand3_4 kept by name and type (tests/test_flow_chain5.py) |
| the CI run, `nadro droop ... flow/chain5/drops.csv` | per-instance SDF | 75 of 75 cell arcs annotated (read_sdf, report_annotated_delay; tests/test_gates_build.py) |
| the CI run, `nadro correlate ... --paths 5` | SDF-annotated STA against ngspice (limit 10 %) | in4->out4 -0.24 %, in3->out3 +3.87 %, in2->out2 +5.21 %, in1->out1 +3.48 %, in0->out0 +6.76 % |

STA is pessimistic on the drooped paths, as expected: each instance takes the library of the
step at or below its local supply, while ngspice runs it at the local supply itself.

## Round trips and readers

| run | gate | figure |
|---|---|---|
| the CI run | parse, write, parse of the hd and hdll tt libraries | identical trees (tests/test_roundtrip_gates.py) |
| the CI run | report_dcalc -digits 6, kit library against nadro's rewrite | identical text on every arc of the small mapped design (tests/test_roundtrip_gates.py) |
| the CI run | OpenSTA read_liberty and Yosys read_liberty -lib | 22 written libraries, no error and no warning |

## Planted bugs

`tests/test_planted_bugs.py` in the CI run: each of the 8 patches under `tests/planted/` was
caught (exactly the tests its header names failed, each with its phrase, and the same tests
passed on an unpatched copy).  docs/ARCHITECTURE.md says how the harness works; each patch's
header names its tests.

## Benchmarks (section 12)

`make bench`, 2026-12-17 13:28 UTC, 8 cores, on the code of commit e2a474c (bench/report.txt;
the later commits do not change what it measures):

| figure | measured | limit |
|---|---|---|
| parse the hd tt library (12.8 MB), best of 3 | nadro 6.36 s, liberty-parser 7.08 s, OpenSTA read_liberty 0.55 s (including its 0.06 s start-up): nadro at 11.6x OpenSTA | at most 2x: missed, on `nadro unmet` |
| parse peak memory, the greatest of the 3 runs | nadro 90 MiB (OpenSTA 49 MiB) | at most 1 GiB |
| characterisation overhead | 1.005 (8 workers), 1.003 (one worker) | at most 1.1 |
| parallel efficiency, 1 to 8 workers | 99.9 % (570.3 s on one worker, 71.4 s on eight) | at least 90 % |
| transients per delay-table entry | 2.85 (10061 transients of the delay sweeps for 3528 cell_rise and cell_fall entries) | at most 1.5: missed, on `nadro unmet` |
| characterisation throughput | 17.8 transients/s/core | (reported) |
| the whole cell list, both kits, tt, six steps | not measurable: seven of the eight cells are not built | 10 min on 8 cores: on `nadro unmet` |

The same machine was slower in this run than in the benchmark of 08:35 UTC the same day (one
worker 373 s then, 570 s now, for the same 144 runs and transients): the figures are of this run.

# Results

Each figure names the run that made it.  "The CI run" is `HOME=$(mktemp -d) bash .ci/run` on a
clean clone of commit 48e2e5e (issue 6: the seven cells), with `../shared` beside it, run on
2026-12-17 on the 8-core development machine (the Makefile's JOBS is the core count): 1152 s
wall, 771 tests passed; the closing note of issue 6 gives the wall time of the same run under
`taskset -c 0,1`.  Its gate reports are the files that `make test` prints from
`build/reports/`; the figures below are copied from that printout.  (The CI run of commit
5629a27, the same day, printed the same gate reports, but for the ngspice wall times of the
independent decks.)  The later commits of issue 6 change `bench/` and these pages only.

## Characterisation (nadro char, both kits, seven cells, tt_025C_1v80)

| run | what | figure |
|---|---|---|
| the CI run, `nadro char --kit hd,hdll --cells cells.txt --vdd-steps 40mV --jobs 8 -o build/vdd/` | 12 libraries (6 steps x 2 kits), a21oi_2, mux2i_1, xor2_1, o22ai_1, nand3_4, buf_8, einvp_1 | 1104 ngspice runs (672 delay sweeps of 49 points, 432 capacitance runs), 309.1 s wall on 8 workers, ngspice 2451.9 s, 31.4 transients/s/core, overhead 1.008 x ngspice time / workers |
| the CI run, kit agreement at 1.80 V per cell and per kit (section 9) | median abs error | per kit: hd 13.17 % over 4214 entries, hdll 11.83 % over 6566 entries (limit 25 %); per cell 9.28 % (hdll a21oi_2) to 19.60 % (hdll buf_8), every table kind in docs/kit-agreement.md; no cell left out |
| the CI run, `nadro char ... --supplies 1.78,1.74,1.70,1.66,1.63 --table-indices 0,3,-1 -o build/unseen/` | 10 proof libraries, every timing group at positions 0, 3, 6 of each table's index_1 and index_2 | 920 ngspice runs, 67.7 s wall on 8 workers |

The three-state groups of einvp_1 are measured as section 6 says; the disable resistor is
100 kOhm to the opposite rail (nadro/char/tables.py says why), stated in `build/vdd/report.txt`.

## Gates at the unseen supplies (1.78, 1.74, 1.70, 1.66, 1.63 V)

The scaled-delay gate judges every table kind of every timing group of every cell at positions
0, 3 and 6 of each table's index_1 and index_2 (9 of the 49 entries of a 7 x 7 table): the proof
runs at the unseen supplies are made on those positions only (`--table-indices 0,3,-1`), so that
the whole test run fits the CI budget of a 2-core machine.  The other 40 entries of each table
are not judged at the unseen supplies.

| run | gate | judged | worst item |
|---|---|---|---|
| the CI run | scaled delay, hd (5 % or 2 ps) | 3870 entries, 0 miss | buf_8 A->X cell_rise[6, 0] at 1.78 V: -4.098 ps scaled, -4.936 ps characterised (0.84 ps, 42 % of the 2 ps allowance) |
| the CI run | scaled delay, hdll | 6030 entries, 0 miss | nand3_4 B->Y cell_fall[6, 0] at 1.78 V: 30.460 ps, 30.188 ps, +0.90 % |
| the CI run | capacitance, both kits, every input pin (5 % or 0.1 fF) | 670 values, 0 miss | hd einvp_1 pin TE fall_capacitance at 1.78 V: 1.8822 fF interpolated, 1.9007 fF measured, -0.97 % |

## The written libraries against independent decks

`tests/test_independent_liberty.py` and `tests/test_independent_kinds.py` compare the written
libraries with decks written out in full in `tests/independent_decks.py`
(docs/independent-checks.md says how they are made and what their tolerances catch).  In the CI
run:

| entries | compared | largest difference | tolerance |
|---|---|---|---|
| nand3_4: cell_rise, cell_fall, rise_transition, fall_transition of A->Y, B->Y, C->Y, at (index_1[6], index_2[0]) and (index_1[3], index_2[1]), hd and hdll, 1.80 V and 1.62 V | 96 | 0.076 ps (hd 1.62 V, C->Y cell_rise at the corner: 464.276 ps written, 464.352 ps independent) | 0.25 ps |
| hdll a21oi_2 B1->Y (three when-split groups), xor2_1 A->X positive and negative unate (both kits), einvp_1 enable and disable groups (both kits, 1.80 V and 1.62 V) | 104 | 0.064 ps (hdll xor2_1 A->X when (!B) rise_transition at the corner: 57.519 ps written, 57.455 ps independent) | 0.25 ps |
| nand3_4: rise_capacitance, fall_capacitance, capacitance of A, B and C | 36 | every value inside its reference range; where nothing floats, at most 0.031 % from the settled charge (hd 1.62 V, pin B rise) | 0.05 % outside the range |

## Pin capacitance (nadro cap, fF)

docs/capacitance.md gives the values of every input pin of the seven cells at 1.80 V, and of
nand3_4 at 1.80 V and 1.62 V with the settle windows, from the CI run's
`nadro cap --kit hdll,hd --cells cells.txt --vdd-steps 40mV --jobs 8 -o build/cap/steps.json`.

## chain5 and mix7: droop and correlation

| run | what | figure |
|---|---|---|
| the CI run, `make -C flow chain5` | OpenROAD flow, sky130hd, netlist fed, no port buffers | 25 nand3_4 kept by name and type (tests/test_flow_chain5.py) |
| the CI run, `nadro droop ... flow/chain5/drops.csv` | per-instance SDF | 75 of 75 cell arcs annotated (read_sdf, report_annotated_delay; tests/test_gates_build.py) |
| the CI run, `nadro droop flow/mix7/mix7.v flow/mix7/drops.csv --libs build/vdd/` (no layout, no SPEF) | per-instance SDF of 14 hd instances, each of the seven cells twice, on all six steps | 44 of 44 cell arcs annotated; xor2_1 and mux2i_1 S edge-qualified, einvp_1 TE->Z one IOPATH with six triples (tests/test_droop_mix7.py) |
| the CI run, `nadro correlate ... --paths 5` | SDF-annotated STA against ngspice (limit 10 %) | in4->out4 -0.24 %, in3->out3 +3.87 %, in2->out2 +5.21 %, in1->out1 +3.48 %, in0->out0 +6.76 % |

STA is pessimistic on the drooped paths, as expected: each instance takes the library of the
step at or below its local supply, while ngspice runs it at the local supply itself.

## Round trips and readers

| run | gate | figure |
|---|---|---|
| the CI run | parse, write, parse of the hd and hdll tt libraries | identical trees (tests/test_roundtrip_gates.py) |
| the CI run | report_dcalc -digits 6, kit library against nadro's rewrite | identical text on every arc of the small mapped design (tests/test_roundtrip_gates.py) |
| the CI run | OpenSTA read_liberty and Yosys read_liberty -lib | 22 written libraries, no error and no warning |
| the CI run | parse, write, parse of every written library | identical trees, 22 libraries (tests/test_gates_build.py) |

## Planted bugs

`tests/test_planted_bugs.py` in the CI run: each of the 10 patches under `tests/planted/` was
caught (exactly the tests its header names failed, each with its phrase, and the same tests
passed on an unpatched copy).  docs/ARCHITECTURE.md says how the harness works; each patch's
header names its tests.

## Benchmarks (section 12)

`make bench`, 2026-12-17 18:47 UTC, 8 cores, on the code of commit 48e2e5e, the machine running
nothing else of this project (bench/report.txt):

| figure | measured | limit |
|---|---|---|
| parse the hd tt library (12.8 MB), best of 3 | nadro 7.47 s, liberty-parser 9.24 s, OpenSTA read_liberty 0.60 s (including its 0.04 s start-up): nadro at 12.5x OpenSTA | at most 2x: missed, on `nadro unmet` |
| parse peak memory, the greatest of the 3 runs | nadro 90 MiB (OpenSTA 49 MiB) | at most 1 GiB |
| characterisation overhead (nand3_4, both kits, six steps) | 1.007 (8 workers), 1.005 (one worker) | at most 1.1 |
| parallel efficiency, 1 to 8 workers | 80.6 % (351.4 s on one worker, 54.5 s on eight) | at least 90 %: missed, on `nadro unmet` |
| transients per delay-table entry | 2.41 (8495 transients of the delay sweeps for 3528 cell_rise and cell_fall entries) | at most 1.5: missed, on `nadro unmet` |
| characterisation throughput | 19.6 transients/s/core | (reported) |
| the seven built cells, both kits, tt, six steps (`nadro char` of cells.txt) | 316.3 s (5.27 min) on 8 workers, 1104 ngspice runs | the whole list (with sdfrtp_1) in 10 min on 8 cores: not measurable until sdfrtp_1 is built, on `nadro unmet` |

The job control is not what lost the parallel efficiency: the overhead is 1.007 on 8 workers,
while ngspice's own time for the same 144 decks grew from 349.6 s (one at a time) to 433.3 s
(eight at once), 24 % more per run.  The benchmark of 13:28 the same day (code of e2a474c)
measured 99.9 % on the same machine (568.4 s and 567.9 s of ngspice); what makes the decks slower
when eight run at once in this run was not investigated (top showed 17 to 28 % steal time on this
virtual machine earlier in the session).  The window search of issue 6 (the search carried along
a table row, the measured window 1.2 x the settling time) brought the transients per entry of
the same job from 2.85 to 2.41 (a count; the wall times of the two benchmarks are not compared,
since the machine's speed varied during the day).

# Results

Each figure names the run that made it.  "The CI run" is `HOME=$(mktemp -d) bash .ci/run` on a
clean clone of commit a702cd6 (issue 18: worst case over side-input states, three_state_disable
without a load capacitor, kit agreement per timing group), with `../shared` beside it, run on
2026-12-18 on the 8-core development machine (the Makefile's JOBS is the core count): 1184 s
wall, 1020 tests passed; the closing note of issue 18 gives the wall time of the same commit
under `taskset -c 0,1`.  Its gate reports are the files that `make test` prints from
`build/reports/`; the figures below are copied from that printout.  The later commits of issue
18 are a review commit (70fa029: one error collection for the kit-agreement rows, one port
helper for the independent decks; no behaviour changed) and `bench/` and these pages; the
closing note of issue 18 gives the wall times of `.ci/run` on the last of them.  Issue 19 changed
nadro correlate (each gate's side inputs, the paths of distinct start and end pins) and the hdll
netlist conversion (narrow nfets written as special_nfet_01v8, which none of the seven cells
has); its figures, mix7's paths below, name their own run.

## Characterisation (nadro char, both kits, seven cells, tt_025C_1v80)

| run | what | figure |
|---|---|---|
| the CI run, `nadro char --kit hd,hdll --cells cells.txt --vdd-steps 40mV --jobs 8 -o build/vdd/` | 12 libraries (6 steps x 2 kits), a21oi_2, mux2i_1, xor2_1, o22ai_1, nand3_4, buf_8, einvp_1 | 1632 ngspice runs (816 delay sweeps, one per arc, output edge, side-input state and step; 816 capacitance runs, one per pin, switching state, edge and step), 255.8 s wall on 8 workers, ngspice 2027.4 s, 45.1 transients/s/core, overhead 1.009 x ngspice time / workers |
| the CI run, kit agreement at 1.80 V per cell, per timing group and per kit (section 9) | median abs error | per kit: hd 10.82 % over 4214 entries, hdll 11.65 % over 6566 entries (limit 25 %); per cell 7.31 % (hd o22ai_1) to 19.60 % (hdll buf_8); per group 2.60 % to 19.60 % but one: hdll einvp_1 TE->Z three_state_disable_rise when (A), 75.46 %, left out alone (the cell kept); every figure in docs/kit-agreement.md |
| the CI run, `nadro char ... --supplies 1.78,1.74,1.70,1.66,1.63 --table-indices 0,3,-1 -o build/unseen/` | 10 proof libraries, every timing group at positions 0, 3, 6 of each table's index_1 and index_2 | 1360 ngspice runs, 51.7 s wall on 8 workers |

The three-state groups of einvp_1 are measured as section 6 says; the disable resistor is
100 kOhm to the opposite rail, with no load capacitor (why this value: docs/measurements.md, 'disable resistor'), stated in
`build/vdd/report.txt`, which also lists every timing group measured in several side-input states
and the states each written pin capacitance came from.

## Gates at the unseen supplies (1.78, 1.74, 1.70, 1.66, 1.63 V)

The scaled-delay gate judges every table kind of every timing group written in the step
libraries, at positions 0, 3 and 6 of each table's index_1 and index_2 (9 of the 49 entries of a
7 x 7 table): the proof runs at the unseen supplies are made on those positions only
(`--table-indices 0,3,-1`), so that the whole test run fits the CI budget of a 2-core machine.
The other 40 entries of each table are not judged at the unseen supplies, nor the group left out
of the step libraries (hdll einvp_1 three_state_disable_rise).

| run | gate | judged | worst item |
|---|---|---|---|
| the CI run | scaled delay, hd (5 % or 2 ps) | 3870 entries, 0 miss | buf_8 A->X cell_rise[6, 0] at 1.78 V: -4.098 ps scaled, -4.936 ps characterised (0.84 ps, 42 % of the 2 ps allowance) |
| the CI run | scaled delay, hdll | 5985 entries, 0 miss | nand3_4 B->Y cell_fall[6, 0] at 1.78 V: 30.460 ps, 30.188 ps, +0.90 % |
| the CI run | capacitance, both kits, every input pin (5 % or 0.1 fF) | 670 values, 0 miss | hdll nand3_4 pin B Miller part at 1.78 V: 0.7734 fF interpolated, 0.7656 fF measured, +1.03 % |

## The written libraries against independent decks

`tests/test_independent_liberty.py`, `tests/test_independent_kinds.py` and
`tests/test_independent_cap.py` compare the written libraries and `nadro cap`'s results with
decks written out in full in `tests/independent_decks.py` (docs/independent-checks.md says how
they are made and what their tolerances catch).  In the CI run:

| entries | compared | largest difference | tolerance |
|---|---|---|---|
| nand3_4: cell_rise, cell_fall, rise_transition, fall_transition of A->Y, B->Y, C->Y, at (index_1[6], index_2[0]) and (index_1[3], index_2[1]), hd and hdll, 1.80 V and 1.62 V | 96 | 0.076 ps (hd 1.62 V, C->Y cell_rise at the corner: 464.276 ps written, 464.352 ps independent) | 0.25 ps |
| hdll a21oi_2 B1->Y (three when-split groups), hd a21oi_2 B1->Y and mux2i_1 A0->Y (the greatest over three and two states), xor2_1 A->X positive and negative unate (both kits), einvp_1 enable and disable groups (both kits, 1.80 V and 1.62 V; disable without a load capacitor), hd mux2i_1 also at 1.62 V | 128 | 0.064 ps (hdll xor2_1 A->X when (!B) rise_transition at the corner: 57.519 ps written, 57.455 ps independent) | 0.25 ps |
| nand3_4: rise_capacitance, fall_capacitance, capacitance of A, B and C | 36 | where nothing floats, at most 0.004 % from the settled charge (hd 1.80 V, pin A fall), 14 values just outside their narrow ranges by at most 0.0032 %; the falling edges of B and C inside their ranges | 0.05 % outside the range |

## Pin capacitance (nadro cap, fF)

docs/capacitance.md gives the values of every input pin of the seven cells at 1.80 V, and of
nand3_4 at 1.80 V and 1.62 V with the settle windows, from the CI run's
`nadro cap --kit hdll,hd --cells cells.txt --vdd-steps 40mV --jobs 8 -o build/cap/steps.json`.

## chain5 and mix7: droop and correlation

| run | what | figure |
|---|---|---|
| the CI run, `make -C flow chain5` | OpenROAD flow, sky130hd, netlist fed, no port buffers | 25 nand3_4 kept by name and type (tests/test_flow_chain5.py) |
| the CI run, `nadro droop ... flow/chain5/drops.csv` | per-instance SDF | 75 of 75 cell arcs annotated (read_sdf, report_annotated_delay; tests/test_gates_build.py) |
| the CI run, `nadro droop flow/mix7/mix7.v flow/mix7/drops.csv --libs build/vdd/` (no layout, no SPEF) | per-instance SDF of 14 hd instances, each of the seven cells twice, on all six steps | 44 of 44 cell arcs annotated; xor2_1 and mux2i_1 S edge-qualified, einvp_1 TE->Z one IOPATH with six triples; the report names no kit arc that the libraries lack (tests/test_droop_mix7.py) |
| the CI run, the same with einvp_1's three_state_disable group cut out of every step library (tests/test_droop_mix7.py) | what droop annotates and names after a group is left out | 42 of 42 cell arcs the libraries hold annotated; "1 timing group(s) of 1 cell(s), used by 2 instance(s): sky130_fd_sc_hd__einvp_1 TE->Z three_state_disable negative_unate (instances ua_einvp, ub_einvp ...)" |
| the CI run, `nadro correlate ... --paths 5` | SDF-annotated STA against ngspice (limit 10 %) | in4->out4 -0.23 %, in3->out3 +3.88 %, in2->out2 +5.22 %, in1->out1 +3.49 %, in0->out0 +6.76 % |

Under the step rule STA is slower than ngspice on four of the five paths (in0 to in3: +3.49 to
+6.76 %) and faster on in4 (-0.23 %).  The step rule takes for each instance the library of the
step at or below its local supply, which is slower than the supply itself, while ngspice runs
each instance at its own supply; what else moves the figures either way (the STA delay
calculation against the transistor-level run) is not separated here.

### mix7's drooped paths in ngspice (issue 19)

The CI run of commit 49c161d on a clean clone (issue 19; `HOME=$(mktemp -d) taskset -c 2-7 bash
.ci/run`, 2026-12-18: 1298 s wall, 1061 tests passed), `make correlate-mix7`: `nadro correlate
flow/mix7/mix7.v flow/mix7/constraint.sdc --libs build/vdd/ --drops flow/mix7/drops.csv --paths
20` (no layout, no SPEF).  The 20 worst paths of distinct start and end pins, every gate's side
inputs chosen by nadro (nadro/sta/sensitise.py) and named in its deck and in
`build/correlate-mix7/correlate.txt`; SDF-annotated STA against ngspice (limit 10 %), from
`build/reports/gate_drooped_paths_mix7.txt`:

| path | STA ns | ngspice ns | error | stages (cell:input pin) |
|---|---|---|---|---|
| i0 fall -> out1 | 0.9388 | 0.9019 | +4.09 % | buf_8:A xor2_1:A mux2i_1:A0 mux2i_1:S xor2_1:B buf_8:A einvp_1:A |
| i0 fall -> out0 | 0.9044 | 0.8727 | +3.63 % | buf_8:A xor2_1:A mux2i_1:A0 a21oi_2:A1 o22ai_1:A1 nand3_4:A einvp_1:A |
| i1 fall -> out1 | 0.8456 | 0.8094 | +4.47 % | xor2_1:B mux2i_1:A0 mux2i_1:S xor2_1:B buf_8:A einvp_1:A |
| i1 fall -> out0 | 0.8112 | 0.7802 | +3.98 % | xor2_1:B mux2i_1:A0 a21oi_2:A1 o22ai_1:A1 nand3_4:A einvp_1:A |
| s0 rise -> out1 | 0.7737 | 0.7425 | +4.21 % | mux2i_1:S mux2i_1:S xor2_1:B buf_8:A einvp_1:A |
| i6 rise -> out1 | 0.7604 | 0.7520 | +1.11 % | nand3_4:C o22ai_1:A1 a21oi_2:B1 mux2i_1:A1 xor2_1:B buf_8:A einvp_1:A |
| i5 rise -> out1 | 0.7576 | 0.7491 | +1.13 % | nand3_4:B o22ai_1:A1 a21oi_2:B1 mux2i_1:A1 xor2_1:B buf_8:A einvp_1:A |
| i2 fall -> out1 | 0.7501 | 0.7187 | +4.38 % | mux2i_1:A1 mux2i_1:S xor2_1:B buf_8:A einvp_1:A |
| i4 rise -> out1 | 0.7495 | 0.7406 | +1.20 % | nand3_4:A o22ai_1:A1 a21oi_2:B1 mux2i_1:A1 xor2_1:B buf_8:A einvp_1:A |
| s0 rise -> out0 | 0.7393 | 0.7132 | +3.66 % | mux2i_1:S a21oi_2:A1 o22ai_1:A1 nand3_4:A einvp_1:A |
| i2 fall -> out0 | 0.7158 | 0.6895 | +3.81 % | mux2i_1:A1 a21oi_2:A1 o22ai_1:A1 nand3_4:A einvp_1:A |
| i7 fall -> out1 | 0.7074 | 0.6948 | +1.83 % | o22ai_1:A2 a21oi_2:B1 mux2i_1:A1 xor2_1:B buf_8:A einvp_1:A |
| i3 rise -> out1 | 0.5298 | 0.5234 | +1.24 % | a21oi_2:A2 mux2i_1:A1 xor2_1:B buf_8:A einvp_1:A |
| i3 rise -> out0 | 0.4859 | 0.4614 | +5.31 % | a21oi_2:A2 o22ai_1:A1 nand3_4:A einvp_1:A |
| i4 rise -> out0 | 0.4682 | 0.4438 | +5.49 % | a21oi_2:B1 o22ai_1:A1 nand3_4:A einvp_1:A |
| i5 fall -> out0 | 0.4290 | 0.4152 | +3.33 % | o22ai_1:A2 nand3_4:A einvp_1:A |
| i6 fall -> out0 | 0.4053 | 0.3915 | +3.53 % | o22ai_1:B1 nand3_4:A einvp_1:A |
| i7 fall -> out0 | 0.3908 | 0.3769 | +3.69 % | o22ai_1:B2 nand3_4:A einvp_1:A |
| te0 rise -> out0 | 0.1502 | 0.1504 | -0.11 % | einvp_1:TE (three_state_enable) |
| te1 rise -> out1 | 0.0552 | 0.0543 | +1.70 % | einvp_1:TE (three_state_enable) |

Every path within 10 %; STA is pessimistic by 1.1 to 5.5 % on every path but te0 -> out0
(-0.11 %).  Not run, and on `nadro unmet`: te1 fall -> out1 (STA 0.1103 ns), te1's worst path,
through einvp_1's three_state_disable arc, whose released output makes no driven edge to measure;
te1's enable path (rise) is run in its place.

### Correlation decks: what was seen making them

From runs made during the work of issue 19 on 2026-12-18, on the 1.80 to 1.62 V libraries of the
CI run of commit a702cd6:

- OpenSTA 3.1.0's write_path_spice ended in a segmentation fault, writing an empty deck, on every
  path whose gate is a three-state enable (a one-gate design, port te -> einvp_1 TE -> Z, gave
  the same); its side-input choice takes the Boolean difference of the output's function with
  respect to the gate's input, and einvp_1's TE is not in Z = !A.  nadro writes those decks from
  copies of the libraries in which each three-state output's function also holds its enable
  (`write_path_spice_libraries` in nadro/sta/pathspice.py); the side inputs are nadro's own.
- ngspice 45 stopped mix7's path i6 fall -> out0 with "Timestep too small; time = 3.5475e-09" at
  its end time, 3.5475 ns, not a whole number of its 1 ps step; the same deck ended at 3.6 ns ran
  through with the same measurements (0.3914753 ns).  The end time is now rounded up to a whole
  10 ps (`TSTOP_GRID` in nadro/sta/correlate.py).
- A failed measurement came out as "ngspice run failed: " with no reason: ngspice writes it as
  "\nError: measure  path_delay  trig(TARG) : out of interval", and the error pattern took the
  empty line before the word.  Now the error lines are read whole (nadro/tools/ngspice.py) and
  `tests/test_correlate_mix7.py` checks them on decks with a wrong side input.

## Round trips and readers

| run | gate | figure |
|---|---|---|
| the CI run | parse, write, parse of the hd and hdll tt libraries | identical trees (tests/test_roundtrip_gates.py) |
| the CI run | report_dcalc -digits 6, kit library against nadro's rewrite | identical text on every arc of the small mapped design (tests/test_roundtrip_gates.py) |
| the CI run | OpenSTA read_liberty and Yosys read_liberty -lib | 22 written libraries, no error and no warning |
| the CI run | parse, write, parse of every written library | identical trees, 22 libraries (tests/test_gates_build.py) |

## Planted bugs

`tests/test_planted_bugs.py` in the CI run: each of the 12 patches under `tests/planted/` was
caught (exactly the tests its header names failed, each with its phrase, and the same tests
passed on an unpatched copy).  docs/ARCHITECTURE.md says how the harness works; each patch's
header names its tests.

## Benchmarks (section 12)

`make bench`, 2026-12-18 06:27 UTC, 8 cores, on a clean clone of commit 70fa029 (issue 18, the
code of the CI run's commit a702cd6 with the review commit's refactors), the machine running
nothing else of this project (bench/report.txt):

| figure | measured | limit |
|---|---|---|
| parse the hd tt library (12.8 MB), best of 3 | nadro 3.80 s, liberty-parser 5.45 s, OpenSTA read_liberty 0.37 s (including its 0.05 s start-up): nadro at 10.2x OpenSTA | at most 2x: missed, on `nadro unmet` |
| parse peak memory, the greatest of the 3 runs | nadro 90 MiB (OpenSTA 49 MiB) | at most 1 GiB |
| characterisation overhead (nand3_4, both kits, six steps) | 1.007 (8 workers), 1.007 (one worker) | at most 1.1 |
| parallel efficiency, 1 to 8 workers | 94.2 % (261.3 s on one worker, 34.7 s on eight) | at least 90 % |
| transients per delay-table entry | 2.41 on the nand3_4 job (8495 transients of the delay sweeps for 3528 cell_rise and cell_fall entries); 2.78 on the whole list (91370 for 32928: every side-input state of a group without `when` is a sweep of its own, section 6) | at most 1.5: missed, on `nadro unmet` |
| characterisation throughput | 30.9 transients/s/core | (reported) |
| the seven built cells, both kits, tt, six steps (`nadro char` of cells.txt) | 220.2 s (3.67 min) on 8 workers, 1632 ngspice runs (816 delay, 816 capacitance) | the whole list (with sdfrtp_1) in 10 min on 8 cores: not measurable until sdfrtp_1 is built, on `nadro unmet` |

Runs per cell of that whole-list run (delay sweeps, one per arc, output edge, side-input state
and step; capacitance runs, one per pin, switching state, edge and step): hd o22ai_1 144 and 144
(four pins, three states each), hd mux2i_1 72 and 72, hd a21oi_2 60 and 60, hd xor2_1 48 and 48;
the same counts in hdll, whose when-split groups are one sweep per group (bench/report.txt lists
every cell).  Before issue 18 (bench of 2026-12-17, code of 48e2e5e) the same list took 1104 runs
(672 delay, 432 capacitance) and 316.3 s on the same machine; the machine's speed varied between
the two days (the nand3_4 job's ngspice time with one worker: 349.6 s then, 259.4 s now), so the
wall times are not compared, only the counts.  The parallel efficiency passed now (94.2 %) where
the benchmark of 2026-12-17 18:47 measured 80.6 % on the same job with the same job control; what
made the decks slower with eight at once then was not investigated.

# Pin capacitance from charge (nadro cap; specification, section 6)

The method is in the docstring of `nadro/char/capacitance.py`; this page gives what was measured,
with the run that measured it.

## Values (fF)

From the CI run named in docs/results.md: `nadro cap --kit hdll,hd --cells cells.txt
--vdd-steps 40mV --jobs 8 -o build/cap/steps.json` (nand3_4 below, every pin of the seven cells
in the next table; tt_025C_1v80; input slew 0.01 ns,
the smallest of the kit table's slew axis; load the middle of its load axis).  "window" is the
settle window the rule chose (`settle_ns`), rising / falling input, output switching.

| kit | pin | supply | rise | fall | capacitance | Miller part | fall against rise | window (ns) |
|---|---|---|---|---|---|---|---|---|
| hd | A | 1.80 | 8.226 | 8.226 | 8.226 | 2.532 | +0.00 % | 0.533 / 0.533 |
| hd | B | 1.80 | 8.086 | 8.019 | 8.053 | 0.766 | -0.83 % | 0.533 / 8.53 |
| hd | C | 1.80 | 8.070 | 8.014 | 8.042 | 0.792 | -0.68 % | 0.533 / 34.1 |
| hd | A | 1.62 | 8.001 | 8.002 | 8.001 | 2.439 | +0.00 % | 0.533 / 0.533 |
| hd | B | 1.62 | 7.853 | 7.826 | 7.840 | 0.776 | -0.34 % | 0.533 / 546 |
| hd | C | 1.62 | 7.835 | 7.814 | 7.824 | 0.801 | -0.27 % | 0.533 / 1090 |
| hdll | A | 1.80 | 8.893 | 8.893 | 8.893 | 2.531 | +0.00 % | 0.4 / 0.4 |
| hdll | B | 1.80 | 8.753 | 8.674 | 8.714 | 0.783 | -0.91 % | 0.4 / 3.2 |
| hdll | C | 1.80 | 8.736 | 8.661 | 8.699 | 0.785 | -0.86 % | 0.4 / 6.4 |
| hdll | A | 1.62 | 8.639 | 8.639 | 8.639 | 2.438 | +0.00 % | 0.4 / 0.4 |
| hdll | B | 1.62 | 8.491 | 8.437 | 8.464 | 0.765 | -0.64 % | 0.4 / 51.2 |
| hdll | C | 1.62 | 8.473 | 8.433 | 8.453 | 0.795 | -0.48 % | 0.4 / 205 |

### Every input pin of the seven cells at 1.80 V

From the same run: rise_capacitance, fall_capacitance and the Miller part (output switching
minus output held) in fF, the side inputs of the held runs, and the switching states.  Where a
pin's edge switches the output in several states of the other inputs, each is run and
rise_capacitance and fall_capacitance are each the greatest over them (section 6); the last
column names the state each came from (rise; fall), "one" a pin with a single state.  "no hold":
the pin cannot hold its output (every value of the other inputs lets the pin move the output, or,
for einvp_1 TE, drive or release it), so there is no Miller part; `nadro cap` says so in its
table.  einvp_1 TE switches as its three_state_enable arcs do, in both states of A (A=0: the
rising edge enables Z from high impedance held at 0 V; A=1: from Z held at the supply); the
falling edge releases it.  The held runs take the side inputs nearest to the first switching
state, and the Miller part is the greatest switching value minus the held one.

| cell | pin | hd rise | hd fall | hd Miller | hdll rise | hdll fall | hdll Miller | held with (hd; hdll) | states: greatest from (rise; fall) |
|---|---|---|---|---|---|---|---|---|---|
| a21oi_2 | A1 | 4.047 | 4.073 | 1.213 | 4.376 | 4.402 | 1.208 | A2=0 B1=0; A2=0 B1=0 | one (A2=1 B1=0) |
| a21oi_2 | A2 | 3.977 | 3.973 | 0.333 | 4.307 | 4.292 | 0.335 | A1=0 B1=0; A1=0 B1=0 | one (A1=1 B1=0) |
| a21oi_2 | B1 | 4.113 | 4.113 | 1.567 | 4.446 | 4.446 | 1.711 | A1=1 A2=1; A1=1 A2=1 | three: hd A1=0 A2=1; A1=0 A2=1. hdll A1=0 A2=0; A1=0 A2=1 |
| mux2i_1 | A0 | 2.056 | 2.056 | 0.639 | 2.223 | 2.223 | 0.637 | A1=0 S=1; A1=0 S=1 | two: A1=1 S=0; A1=0 S=0 (both kits) |
| mux2i_1 | A1 | 2.056 | 2.056 | 0.638 | 2.223 | 2.223 | 0.647 | A0=0 S=0; A0=0 S=0 | two: hd A0=1 S=1; A0=0 S=1. hdll A0=0 S=1; A0=0 S=1 |
| mux2i_1 | S | 4.046 | 4.034 | 0.182 | 4.375 | 4.367 | 0.181 | A0=0 A1=0; A0=0 A1=0 | two: A0=0 A1=1; A0=0 A1=1 (both kits) |
| xor2_1 | A | 3.846 | 3.819 | no hold | 4.175 | 4.147 | no hold | cannot hold; cannot hold | two: B=0; B=0 (both kits) |
| xor2_1 | B | 3.314 | 3.351 | no hold | 3.639 | 3.687 | no hold | cannot hold; cannot hold | two: hd A=1; A=0. hdll A=0; A=0 |
| o22ai_1 | A1 | 1.989 | 1.987 | 0.180 | 2.152 | 2.149 | 0.178 | A2=0 B1=0 B2=0; A2=0 B1=0 B2=0 | three: A2=0 B1=1 B2=1; A2=0 B1=1 B2=1 (both kits) |
| o22ai_1 | A2 | 2.022 | 2.007 | 0.207 | 2.188 | 2.170 | 0.206 | A1=0 B1=0 B2=0; A1=0 B1=0 B2=0 | three: A1=0 B1=1 B2=1; A1=0 B1=1 B2=1 (both kits) |
| o22ai_1 | B1 | 2.026 | 2.037 | 0.595 | 2.189 | 2.201 | 0.591 | A1=0 A2=0 B2=0; A1=0 A2=0 B2=0 | three: hd A1=1 A2=0 B2=0; A1=1 A2=1 B2=0. hdll A1=0 A2=1 B2=0; A1=1 A2=0 B2=0 |
| o22ai_1 | B2 | 2.056 | 2.056 | 0.620 | 2.223 | 2.223 | 0.619 | A1=0 A2=0 B1=0; A1=0 A2=0 B1=0 | three: hd A1=1 A2=1 B1=0; A1=0 A2=1 B1=0. hdll A1=0 A2=1 B1=0; A1=1 A2=0 B1=0 |
| nand3_4 | A | 8.226 | 8.226 | 2.532 | 8.893 | 8.893 | 2.531 | B=0 C=1; B=0 C=1 | one (B=1 C=1) |
| nand3_4 | B | 8.086 | 8.019 | 0.766 | 8.753 | 8.674 | 0.783 | A=0 C=1; A=0 C=1 | one (A=1 C=1) |
| nand3_4 | C | 8.070 | 8.014 | 0.792 | 8.736 | 8.661 | 0.785 | A=0 B=1; A=0 B=1 | one (A=1 B=1) |
| buf_8 | A | 6.169 | 6.168 | no hold | 6.669 | 6.670 | no hold | cannot hold; cannot hold | one (no side input) |
| einvp_1 | A | 2.056 | 2.056 | no hold | 2.223 | 2.223 | no hold | cannot hold; cannot hold | one (TE=1) |
| einvp_1 | TE | 2.034 | 1.903 | no hold | 2.099 | 1.968 | no hold | cannot hold; cannot hold | two: A=1; A=1 (both kits) |

The kits' own tt values (shown for comparison only) are 8.5 to 9.5 fF, with rise 4 to 12 % above
fall; that gap is not reproduced by the charge method of section 6.

## Rising and falling edges, and what "until it settles" reads

Where every node of the stack is driven (pin A, both edges; B and C rising) the charge settles
with the output: rise and fall are the same charge (the difference of the same two states).  The
falling edges of B and C leave a node of the NMOS stack floating; it charges through a device in
subthreshold and the charge creeps on for microseconds after the output has settled, at about
0.1 % per doubling of the window, which is the rate at which nadro's rule stops (the first
doubling that moves the charge by less than 0.1 %).  So the window of those edges varies from
supply to supply (3 ns to 1.1 us above), and the value read lies between the charge at the
output's settling and the fully settled charge.  The independent deck of
`tests/test_independent_liberty.py` reads the range over every window from the output's settling
(within 0.01 % of the supply) to 1 ms, where the charge has settled; in the CI run (its reports
`build/reports/independent_liberty_capacitance_*.txt`) the written fall_capacitance of B and C
lay 0.27 to 0.91 % below the fully settled charge, inside that range, and every edge where nothing
floats lay within 0.004 % of the settled charge (14 of the 36 values just outside their narrow
ranges, by at most 0.0032 %, inside the check's 0.05 %).  Which window section 6 means for such an edge
(the switching event, or full settling, where rise and fall become equal) is not decided by the
specification; nadro reads the rule above and says so.

In the same work (issue 5) the rule was changed in one point: the output must be within 0.1 % of
the supply from its final rail (it was within half its slew band, 10 %), so that the whole output
swing is in the window.  Issue 18 tightened it to 0.01 %, the independent decks' own criterion:
the independent check of the greatest over the switching states (hdll mux2i_1 pin S at 1.80 V,
`tests/test_independent_cap.py`) read nadro's rise_capacitance 4.37347 fF and fall_capacitance
4.36440 fF with the 0.1 % rule (windows 0.4 and 0.8 ns), below the independent deck's ranges
(4.37575 to 4.39008 fF and 4.36790 to 4.39048 fF, output settled within 0.01 % at 0.90 and
1.74 ns) by more than the check's 0.05 %; with 0.01 % nadro read 4.37543 fF and 4.36735 fF
(windows 0.8 and 1.6 ns), inside them (runs of 2026-12-18 on the issue-18 working tree).  The
checkpoints are read from the same one transient, so the rule costs no run.  Before that change (commit 46661c6, `nadro cap` of hdll nand3_4 at
1.80 V, 2026-12-17) hdll pin A fall was read one doubling early: 8.8865 fF, 0.066 % below the
independent deck's settled 8.8924 fF, past the 0.05 % that the independent capacitance check
allows; in the CI run it reads 8.8927 fF, 0.003 % above.

## Input slew and output load of the runs

`.venv/bin/python docs/runs/cap_sensitivity.py --kit hd --pin A` and `--kit hdll --pin B`
(2026-12-17, code of commit e2a474c), output switching, 1.80 V; change against the chosen point
(slew 0.01 ns, load the middle of the axis):

| kit, pin | slew 0.282 ns | slew 0.651 ns | load 0.0005 pF | largest load of the axis |
|---|---|---|---|---|
| hd A, rise / fall | -0.355 % / -0.303 % | -0.230 % / -0.188 % | +0.008 % / +0.005 % | +0.007 % / +0.006 % (0.470 pF) |
| hdll B, rise / fall | -0.055 % / +0.023 % | -0.238 % / +0.023 % | -0.023 % / +0.002 % | -0.020 % / +0.178 % (0.337 pF) |

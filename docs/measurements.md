# Measurements behind the code's choices

Dated measurements do not live in code comments.  Each passage below was taken, word for word as
far as possible, from the comment or page named in its heading, which now points here.  Each
says which constant or choice it supports, where that is in the code, and the run as the comment
gave it.  None of these runs is repeated in CI; the figures of the CI run are in
docs/results.md.

## nadro/char/tables.py

### disable resistor

Supports `DISABLE_RESISTOR_OHM = 100e3` in nadro/char/tables.py (the resistor of a
three_state_disable run to the opposite rail, module docstring, "Three-state arcs").

> Why 100 kOhm: the weakest driver of the listed three-state cells, einvp_1's pull-up at
> 1.80 V, has some 9.5 kOhm of on-resistance (operating point with the output 0.09 V off its
> rail), so that 100 kOhm keeps the driven level within 9 % of its rail, while the output, once
> released, still moves with a time constant of the resistor and the cell's own capacitance at
> its output.

Run: the comment named no run or date.  The passage came into the code with commit 5629a27
(issue 6, 2026-12-17); the run is not recorded further.

## tests/test_independent_kinds.py

### one deck per kit and point

Supports the choice, in the module docstring ("Supplies"), of one deck per kit and point that
holds the instances of both supplies, each on a supply node of its own.

> reading the model library costs some 8 s per deck

Run: the comment named no run or date.  The passage came into the code with commit 5629a27
(issue 6, 2026-12-17).

### step and reltol of the kinds decks

Supports the fixed step `STEP = 0.2e-12` of tests/test_independent_kinds.py (the step of
tests/test_independent_liberty.py) and reltol 1e-5 (`CELL_DELAY_OPTIONS` in
tests/independent_decks.py), module docstring, "Tolerance".

> with the default 1e-3 the slow crossing of a disable run carried 0.1 ps of noise.  Halving
> the step (0.2 ps to 0.1 ps) moved no value of these decks by more than 0.0007 ps (runs of
> 2026-12-17, 1.80 V, both kits, both points, every entry); the tolerance is then nadro's own
> accuracy (section 6 holds its decks to 0.1 ps) with room.  A step of 0.4 or 0.5 ps is not
> usable: ngspice stops with "timestep too small" on the hdll decks.

Run: as the comment gives it, runs of 2026-12-17; the passage came into the code with commit
5629a27 (issue 6).  In that commit the decks' disable instances still carried the table's load
capacitor; issue 18 (commit bab0bd7, 2026-12-18) removed it.  The runs have not been repeated
on the decks as they are now.  The reltol figure is the one of the next file's "reltol of the
delay decks".

## tests/independent_decks.py

### accuracy of the capacitance deck

Supports the capacitance tolerance `CAP_REL = 5e-4` (0.05 % outside the reference range) in
tests/independent_decks.py: the deck's own accuracy is inside it.

> This deck's own accuracy is far inside it (its settled values move by 0.0001 % and its
> driven-edge ranges by 0.004 % with reltol 1e-5 and a 1 us largest step).

Run: the comment named no run or date.  The passage came into the code with commit e2a474c
(issue 5, 2026-12-17).

### reltol of the delay decks

Supports `CELL_DELAY_OPTIONS = ".option reltol=1e-5"` in tests/independent_decks.py (the Newton
tolerance of `cell_delay_deck`).

> With ngspice's default reltol (1e-3) the slow crossing of a disable run (the output moving
> through 100 kOhm) carried some 0.1 ps of noise: hd einvp_1 disable cell_fall at (index_1[3],
> index_2[1]), 1.80 V, alone in a deck, gave 173.497, 173.518 and 173.461 ps at fixed steps of
> 0.2, 0.1 and 0.05 ps; with reltol 1e-5, 173.4005 ps at all three (runs of 2026-12-17).

Run: as the comment gives it, runs of 2026-12-17; the passage came into the code with commit
5629a27 (issue 6), when the disable instance still carried the table's load capacitor (removed
by issue 18, commit bab0bd7).  Not repeated since.

## docs/independent-checks.md

### runs of issue 5 (2026-12-17)

Supports the timing decks' fixed step (`STEP = 0.2e-12` in tests/test_independent_liberty.py)
and the tolerances of docs/independent-checks.md: 0.25 ps (`TIMING_ABS_NS` in
tests/independent_decks.py, used by tests/test_independent_delay.py) and 0.1 ps in
tests/test_correlate_run.py.

> From runs made during the work of issue 5 on 2026-12-17, before its last change (the
> capacitance window), which none of these depends on; they are not repeated in CI:
>
> - halving the step of the timing decks (0.2 ps to 0.1 ps, `STEP` of
>   tests/test_independent_liberty.py) moved none of the 96 values by more than 0.031 ps;
> - `tests/test_independent_delay.py`: nadro and the deck agreed within 0.013 ps at all eight
>   values;
> - `tests/test_correlate_run.py`: the test's own path decks gave 203.652 ps (in1 -> out1) and
>   144.580 ps (in0 -> out0); nadro's decks differed from them by 0.003 to 0.007 ps.

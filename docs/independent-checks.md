# Independent checks

Each figure nadro reports and each Liberty entry type it writes is compared with a simulation
that does not go through nadro's decks, runner or measures.  The decks are written out in full in
`tests/independent_decks.py` (nothing of nadro is imported there): the kit's whole model library
(`sky130.lib.spice`, section tt, not nadro's derived file), the hd cell cut from the kit netlist
and the hdll cell converted from the kit CDL by that file's own code (sa, sb, sd, area, perim and
topography left out, as section 3 says), its own ramp sources and charge meters, fixed-step
transients, waveforms written with `wrdata` and measured with numpy.  Thresholds and slew derate
are read from each kit Liberty's header there.

| test | what nadro side | points | tolerance |
|---|---|---|---|
| `tests/test_independent_liberty.py` | the libraries `nadro char` wrote (`build/vdd/`, hd and hdll, 1.80 V and 1.62 V) | cell_rise, cell_fall, rise_transition, fall_transition of A->Y, B->Y, C->Y of nand3_4 at the table corner (index_1[6], index_2[0]) and at (index_1[3], index_2[1]); rise_capacitance, fall_capacitance, capacitance of A, B, C | 0.25 ps; capacitance 0.05 % outside the reference range |
| `tests/test_independent_kinds.py` | the libraries `nadro char` wrote (`build/vdd/`, 1.80 V; einvp_1 and hd mux2i_1 also 1.62 V); a cell or group that the libraries' report names as left out is read from the raw results instead | the new kinds of arc: hdll a21oi_2 B1->Y, its three when-split groups, each measured with the side inputs the test reads from the group's `when`; the worst case over states of a group without `when` (hd a21oi_2 B1->Y in three states of A1 A2, hd mux2i_1 A0->Y in two of A1: each entry the greatest over the states); xor2_1 A->X positive_unate and negative_unate (both output edges of the non-unate pair) in both kits; einvp_1 three_state_enable and three_state_disable (hd) and their `_rise`/`_fall` groups (hdll), measured as section 6 says (disable without a load capacitor, its written value the same at every load), at (index_1[6], index_2[0]) and (index_1[3], index_2[1]) | 0.25 ps |
| `tests/test_independent_delay.py` | nadro's sweep (`nadro.char.tables.Sweep`) before any table is built | hd (3, 3) pin A, hdll (2, 4) pin C, 1.80 V, both edges | 0.25 ps |
| `tests/test_independent_cap.py` | `nadro cap`'s own results (`measure_kit`, `collect`, `entry_from`) | nand3_4 pins A, B, C at 1.80 V, both kits; hdll mux2i_1 pin S at 1.80 V, the greatest of rise_capacitance and fall_capacitance over its two switching states (A0 A1 = 01 and 10), and the state it came from | 0.05 % outside the reference range |
| `tests/test_correlate_run.py` | the write_path_spice decks of `nadro correlate` on the chains fixture | two paths, each instance at its local supply | 0.1 ps (nadro's ngspice against the test's own deck); SDF-annotated STA within 10 % |

Why these tolerances (`tests/independent_decks.py` keeps the reasons beside the numbers): two
decks, each held to 0.1 ps by section 6's time-step rule, may differ by 0.2 ps, and 0.25 ps adds
the crossing's linear interpolation.  For capacitance the reference is a range, not a point:
section 6 reads the charge "until it settles", and on the falling edges of nand3 pins B and C a
floating stack node makes the charge creep for microseconds after the output has settled
(docs/capacitance.md); the range spans every window from the output's settling (within 0.01 %
of the supply from its rail) to the fully settled charge at 1 ms.  0.05 % is the bound that
`tests/test_independent_cap.py` held before the independent reading chose its own window.

## What the tolerances catch

Each test asserts on the independent numbers alone (`test_the_tolerances_catch_swaps`,
`test_the_tolerance_catches_swaps`, `test_the_check_catches_swaps`) that these would fall
outside the tolerance:

- timing, for every pin and entry type at one of the two points at least: a factor of 2, a
  swapped edge (cell_rise for cell_fall, rise_transition for fall_transition), a swapped table
  kind (cell_* for *_transition) and a swapped pin (A/B, A/C, B/C), on both edges;
- capacitance: a factor of 2; a swapped pin on the rising edge for every pair, and on the
  falling edge wherever A is one of the two; a swapped rise and fall on B and C, as long as the
  falling edge is read before the creep has carried it into the rising edge's range.

What no tolerance can catch, because the physics gives the same number: a swapped rise and fall
on pin A (every stack node driven: rise and fall are the same charge), and a swapped B and C on
the falling edge (both creep over about the same range).  The planted bug
`tests/planted/cap_rise_fall_swapped.patch` is caught on pins B and C.

`tests/test_independent_kinds.py` asserts in the same way, on its own decks, that a factor of 2,
a swapped output edge, enable and disable swapped, and the side inputs of another `when` group
(or of the other timing_sense of xor2_1), and the least over a group's states in place of the
greatest, move the compared values by more than 1 ps (four times the tolerance); a21oi_2 B1's
cell_fall barely depends on A1/A2 (0.5 ps between the groups), so the wrong side input is judged
per group, over its entries.  The planted bug `tests/planted/worst_case_least_for_greatest.patch`
is caught there (its Prepare command writes the libraries with the patched code) and by the
unit tests of `tests/test_char_worst_case.py`; `tests/planted/cap_least_for_greatest.patch` by
the independent check of hdll mux2i_1 S and the unit tests of `tests/test_cap_rules.py`, whose
made-up inputs are unequal and given in both orders.

The wrong-side-input and enable/disable cases above put another group's independent values in
place; the planted bugs below put the real bug into nadro and let it reach what the tests read
(each patch's Prepare command rewrites the 1.80 V and 1.62 V libraries of the cells of
`tests/fixtures/cells_kinds.txt` with the patched code, in a copy):

- `tests/planted/when_ignored_first_sensitising_assignment.patch` (a when ignored): caught by
  the independent comparison of hdll a21oi_2's when groups
  (`test_written_tables_agree_with_independent_decks[hdll-1.80]`) and by the unit tests of
  `tests/test_char_arcs.py` that read the side inputs of every timing group against its `when`,
  function and three_state (evaluated by the test tree's own evaluator in
  `tests/independent_decks.py`);
- `tests/planted/three_state_groups_swapped_in_library.patch` (each three-state group written
  with the other kind's tables): caught by the independent comparison of einvp_1 in both kits at
  both supplies and by `test_written_groups_are_the_kits` (a transition table in a disable
  group);
- `tests/planted/three_state_enable_disable_swapped.patch` (enable and disable swapped where the
  stimuli are made): nadro char itself refuses to run it ("a three_state_disable run has no
  load capacitor", exit status 2, no library written), which the harness requires of its
  Prepare command; the unit tests of `tests/test_char_arcs.py` catch it too.  No library is
  written, so the independent comparison has nothing to read: the swap that reaches a library
  is the patch before.

## Choices made from runs

- The independent capacitance deck of hdll mux2i_1 pin S (`tests/test_independent_cap.py`,
  `WORST_TSTOP`) runs to 10 ms, not 1 ms: in a run on 2026-12-18 (the issue-18 working tree),
  the charge of S rising with A0=1 A1=0 moved by 0.043 % over the last decade of a 1 ms run
  (4.20951 fF at 0.1 ms, 4.21132 fF at 1 ms), more than the deck's 0.01 % settle rule; at 10 ms
  it settles within it.

## Figures

The figures of these comparisons are the figures of the CI run named in docs/results.md: its
reports `build/reports/independent_liberty_*.txt` (docs/results.md, "The written libraries
against independent decks").  The runs of issue 5 behind the timing decks' step and tolerances
(2026-12-17, not repeated in CI) are in docs/measurements.md, "runs of issue 5".

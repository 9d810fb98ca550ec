# nadro

An IR-to-delay database for the sky130 high-density standard-cell libraries (hd and hdll):
the delay of every timing arc as a function of input pin, edge, input transition, output load
and local supply, characterised with ngspice and written as Liberty per supply step; per-instance
SDF in which each instance takes its delays from the library of the supply it sees; and the
correlation of the result with SPICE.  The requirement is the specification
(`../shared/spec/nadro-specification.md`); what is not built yet is on `nadro unmet`.

## Two commands

Set up a fresh machine and run the main job (characterise the seven cells of `cells.txt` --
a21oi_2, mux2i_1, xor2_1, o22ai_1, nand3_4, buf_8, einvp_1 -- in hd and hdll at the six tt supply
steps, lay out chain5, write its drooped SDF and correlate its five paths with ngspice):

    bash .ci/setup && make main

Set up a fresh machine and run the tests (the main job, the proof runs at the unseen supplies
and of pin capacitance, then pytest):

    bash .ci/setup && make test

`.ci/setup` installs the Debian packages nadro uses (make, git, gzip) when run as root, checks
that ngspice, OpenSTA (`sta`), Yosys and OpenROAD are on PATH and that `$PDK_ROOT` holds sky130A
and sky130_fd_sc_hdll and `$FLOW_HOME` the OpenROAD flow scripts, and makes the Python 3.11
venv `.venv` with nadro installed in it.  CI runs `bash .ci/run`: the test command above, then
`nadro unmet`.

## Commands

| command | what it does |
|---|---|
| `nadro parse LIB --json` | parse a Liberty file (plain or .gz), print its tree as JSON |
| `nadro subset cells.txt in.lib -o DIR/` | one Liberty file per listed cell, each with the full header |
| `nadro merge DIR/*.lib -o out.lib` | merge one-cell files into one library (`mk/libsplit.mk` drives subset and merge with make) |
| `nadro edit LIB --suffix _1v76 ... -o out.lib` | rename cells or the library, add a supply suffix, set attributes |
| `nadro char --kit hd,hdll --cells cells.txt --vdd-steps 40mV -o build/vdd/` | characterise with ngspice: one Liberty per kit, corner and step |
| `nadro cap --kit hdll,hd --cells cells.txt --vdd-steps 40mV` | pin capacitance from charge, rise and fall, Miller part, hdll beside hd |
| `nadro scale v1.lib v2.lib --vdd V -o vt.lib` | interpolate between two supply libraries |
| `nadro droop top.v drops.csv --libs build/vdd/ -o top.sdf` | per-instance SDF from each instance's local supply |
| `nadro correlate top.v top.sdc --libs build/vdd/ --drops drops.csv --paths N -o DIR/` | report_dcalc of every arc, the N worst paths in ngspice against SDF-annotated STA |
| `nadro unmet` | the list of unmet figures |

Every command exits non-zero with a message naming the file, line, cell or instance on bad
input, and writes its outputs through temporary files, so an earlier output stays intact.

## Layout

See `docs/ARCHITECTURE.md`: `nadro/liberty/` (grammar, model, writer, edit), `nadro/spice/`
(deck templates, runner, measures), `nadro/char/` (arcs, tables, capacitance), `nadro/scale.py`,
`nadro/droop/`, `nadro/sta/` (Tcl templates, correlation), `nadro/cli.py`; `flow/chain5/` is the
spine design of section 11.  Results go under `build/` (not committed).

## Benchmarks

`make bench` runs the benchmarks of section 12 side by side and writes `bench/report.txt`.

## Results

`docs/results.md` gives every figure with the run that made it; `docs/kit-agreement.md` the kit
agreement of the characterised cells and the runs behind the netlist rules (commands under `docs/runs/`);
`docs/capacitance.md` the pin capacitances and what the charge window reads;
`docs/independent-checks.md` the independent decks that nadro's figures and written libraries are
compared with, and what their tolerances catch.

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

The tests run the main job, the proof runs at the unseen supplies and of pin capacitance, then
pytest.  The scaled-delay proof judges 9 of the 49 entries of each 7 x 7 table, namely index_1
and index_2 positions 0, 3 and 6 (`nadro char --table-indices 0,3,-1` at the unseen supplies:
the Makefile's `unseen` target), at every unseen supply (1.78, 1.74, 1.70, 1.66, 1.63 V), in
every table of every timing group that the step libraries hold, in both kits; the other 40
entries of each table are not judged at the unseen supplies.  Set up a fresh machine and run the
tests:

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
| `nadro edit LIB --suffix _1v76 ... -o out.lib` | rename cells or the library, add a supply suffix, set attributes (`--set NAME=VALUE`: a number for a numeric attribute, no Liberty punctuation; what is written always parses back) |
| `nadro char --kit hd,hdll --cells cells.txt --vdd-steps 40mV -o build/vdd/` | characterise with ngspice: one Liberty per kit, corner and step (the step needs its unit: 40mV or 0.04V); a timing group without `when` that several side-input states sensitise is measured in each and written as the greatest; its kit-agreement verdicts (per cell, per timing group, per kit) go under `build/vdd/results/`, and `build/vdd/report.txt` names every cell and timing group left out; a folder holds the libraries of one run (those of an earlier run that this one does not write are removed, and said so); `--supplies` from half the corner's nom_voltage to 10 % above it |
| `nadro cap --kit hdll,hd --cells cells.txt --vdd-steps 40mV` | pin capacitance from charge, rise and fall, Miller part, hdll beside hd |
| `nadro scale v1.lib v2.lib --vdd V -o vt.lib` | interpolate between two supply libraries (`--vdd 1.78`, `1.78V` or `1780mV`) |
| `nadro droop top.v drops.csv --libs build/vdd/ -o top.sdf` | per-instance SDF from each instance's local supply; names the kit's timing groups of the netlist's cells that the libraries do not hold (left out by the kit agreement) |
| `nadro droop top.v drops.csv --libs build/vdd/ --interpolate -o top.sdf` | the same SDF by the interpolation rule (section 7): each instance's delays and timing checks linear in supply between the libraries of the two steps around its supply (one OpenSTA session per step in use); the SDF's PROGRAM and the command's report name the rule |
| `nadro correlate top.v top.sdc --libs build/vdd/ --paths N` | report_dcalc of every arc, the N worst paths of distinct start and end pins in ngspice against SDF-annotated STA, each gate's side inputs at the values that sensitise its arc (its `when`, the enable of a three-state cell, the SDC's case analysis), named in the deck and the report with each stage's arc and step; a path through a three_state_disable arc cannot be measured and is listed, not run; typed right after `nadro droop`, it takes the local supplies that droop kept beside its SDF (`top.droop/`) and writes `top.correlate/`; `--drops FILE`, `-o DIR` and `--spef FILE` override; with `--interpolate` the same paths are also timed with the interpolated SDF and both rules are judged against the same ngspice runs, side by side per path |
| `nadro unmet` | the list of unmet figures (`--results DIR` reads the verdicts of another `nadro char -o DIR` run; a folder that does not exist or holds none is an unreadable row and exit 1) |

Every command exits non-zero with a message naming the file, line, cell or instance on bad
input (exit 2, never a traceback), and writes its outputs through temporary files with the
user's umask, so an earlier output stays intact.  `nadro char` and `nadro cap` check the whole
cell list before any run and name every cell, arc and device that is not built in one message;
`nadro subset` names every listed cell its library lacks; `nadro droop` and `nadro correlate`
name every instance whose cell its step library lacks (file, line, instance, cell) before any
tool runs, and a correlate that fails leaves no empty output folder.  Every ngspice run is
bounded by count: a measurement that would take more time steps than its deck allows is not
run, and the point is an error naming the count.

Interrupt and resume: Ctrl-C (or SIGINT or SIGTERM to nadro) stops the ngspice runs, prints one
line saying how many finished, and exits 130.  Typed again, `nadro char` and `nadro cap` reuse
every finished run whose deck, included model file, spinit and ngspice version are unchanged
(kept under `<output>/runs/done/`; for `nadro cap -o X.json` under `X.json.runs/done/`, without
`-o` under the repository's `build/runs/cap/done/`) and say how many they reused; a change of
supply, corner, cell, arc, point, deck template or model file changes the deck or its model
file, and so is run anew.

### Reading the JSON

`nadro parse LIB --json` prints the tree: a group is `{"group", "args", "items"}`, a simple
attribute `{"attribute", "value"}`, a complex one `{"complex", "values"}`; a quoted value is
`{"text", "quoted": true}`. Tables are JSON numbers: each `index_N` a flat list, `values` a
list of rows (always, even one row or one number); other values stay text as written.
When LIB is missing but LIB.gz exists (the hdll kit ships only .lib.gz), nadro reads that and
says so on stderr. The table cell_rise of hdll nand3_4, pin Y from A, with jq and with pandas,
typed in any folder once the venv that `bash .ci/setup` made is active
(`source .venv/bin/activate` in the repository; it holds nadro and pandas; jq is the Debian
package that `.ci/setup` installs):

    nadro parse "$PDK_ROOT"/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib --json > hdll.json
    jq -c 'def sub(t; f): .items[] | select(.group == t and f); sub("cell"; .args[0].text == "sky130_fd_sc_hdll__nand3_4") | sub("pin"; .args[0].text == "Y") | sub("timing"; any(.items[]; .attribute == "related_pin" and .value.text == "A")) | sub("cell_rise"; true) | [.items[] | select(.complex) | {(.complex): .values}] | add' hdll.json
    python3 -c 'import json, pandas as pd; sub = lambda n, t, f: next(i for i in n["items"] if i.get("group") == t and f(i)); named = lambda s: lambda i: i["args"][0]["text"] == s; t = sub(sub(sub(sub(json.load(open("hdll.json")), "cell", named("sky130_fd_sc_hdll__nand3_4")), "pin", named("Y")), "timing", lambda i: {"attribute": "related_pin", "value": {"text": "A", "quoted": True}} in i["items"]), "cell_rise", lambda i: True); c = {i["complex"]: i["values"] for i in t["items"] if "complex" in i}; print(pd.DataFrame(c["values"], index=c["index_1"], columns=c["index_2"]))'

(rows: input transition `index_1` in ns; columns: load `index_2` in pF; values in ns).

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

# nadro architecture

The requirement is the specification (`../shared/spec/nadro-specification.md`, cited as "the
specification, section N").  This page says where each part lives.

| folder / file | what it holds |
|---|---|
| `nadro/liberty/` | `liberty.lark` (grammar), `parser.py` (the parser, built once; a Transformer named after the rules builds the tree), `model.py` (neutral tree: Group, Attribute, Complex, Value), `writer.py` (text and JSON), `edit.py` (subset, merge, suffix, rename, supply header), `tables.py` (NLDM tables as numbers, read from and written to groups; no lookup: nadro interpolates in supply only, `nadro/scale.py`), `header.py` (the section 3 header values), `roundtrip.py` (round-trip and reader gates; `check_readers_all` reads every library and names each one that fails), `yosys_*.ys` (Yosys script templates) |
| `nadro/tools/` | the bottom layer, one runner per outside tool, knowing no Liberty, cell or design: `ngspice.py` (one ngspice runner class, batch mode, one thread a run, one run folder per worker, a pool sized by the cores the process may use; the pool stops its running ngspice processes on an interrupt, and keeps each finished run under `<runs>/done/`, keyed by the sha256 of the deck text, every file it includes, the kit's spinit and `ngspice -v`, so that a run made again reuses it (section 2); the kit's spinit text is given by the caller, nadro.spice.models.spinit_text), `opensta.py` (OpenSTA in batch mode; its templates are the STA layer's `nadro/sta/tcl/*.tcl`), `yosys.py` (Yosys in batch mode on a script template of `nadro/liberty/`, its log returned for the caller's warning check) |
| `nadro/spice/` | `decks/*.sp` (deck templates), `deck.py` (rendering, cell sources), `measures.py`, `netlist.py` (hd spice and hdll CDL to ngspice subckts; says what it keeps and drops; hdll nfets narrower than nfet_01v8's smallest bin written as special_nfet_01v8, section 3), `models.py` (derived model file per corner, built at run time under `build/models/`, with the corner's legacy model files of a device that models_fet.spice lacks, such as special_nfet_01v8; `modelled_devices` says which devices it can carry) |
| `nadro/char/` | `kitlib.py` (the kit Liberty cut to the cells asked for), `cellcheck.py` (the whole-list check of `nadro char` and `nadro cap` before any run: every cell of the other kit, cell missing from the kit, arc class not built and device without a model, in one message), `function.lark` / `function.py` (Liberty function strings; the side inputs of combinational arcs by Boolean difference and of three-state arcs from `three_state`), `arcs.py` (arcs from the kit Liberty, each with its stimuli: input edge, output edge, side inputs -- every side-input state that sensitises a group without `when` -- and how the output starts: switching, enabled from high impedance, or released through the disable resistor; `GroupId`, what a timing group is: pin, related_pin, timing_type, timing_sense, when), `tables.py` (delay and transition sweeps, one per stimulus; `decks/delay_point.sp` and `decks/delay_point_disable.sp` per point; a disable sweep has no load capacitor, one point per input slew), `capacitance.py` (pin capacitance from charge, `nadro cap`: side inputs, decks, runs), `capdoc.py` (the results document of `nadro cap`: layout check, reading, printed table), `capgate.py` (the capacitance gate of section 9), `library.py` (supply libraries, less the timing groups left out alone), `agreement.py` (kit agreement, the three rows of section 9: per cell, per timing group, and per kit over every characterised cell; `decide` says which cells and groups are written and what is listed; `compare_written` takes what a written library left out from the raw results), `run.py` (`nadro char`: sweeps, `arc_tables` -- each entry the greatest over a group's side-input states --, libraries, report), `bench.py` |
| `nadro/scale.py` | interpolation in supply between two supply libraries (`nadro scale`) |
| `nadro/droop/` | `drops.py` (drops.csv, step per instance), `verilog.py`, `libs.py` (step libraries and their suffixed copies), `sdf.py` / `sdfio.py` (per-instance SDF by the step rule or, with `--interpolate`, by the interpolation rule: one OpenSTA session per step in use, each instance's arcs, timing checks and its nets' interconnect interpolated with its weights (`interpolate_arcs`, `interpolate_raw`; the two steps and the weight: `nadro.supply.Bracket`), annotation check, the kit's timing groups that the libraries lack; the record `<sdf stem>.droop/droop.json` and a copy of drops.csv, which `nadro correlate` typed without `--drops` reads) |
| `nadro/sta/` | `tcl/*.tcl` (OpenSTA templates: `sta_paths.tcl` lists the candidate paths with each gate's constant inputs, `path_spice.tcl` writes the chosen ones), `spice/*.sp`, `sensitise.py` (each stage's timing group and the side inputs that sensitise it), `pathspice.py` (write_path_spice decks prepared for ngspice, side inputs set by nadro; the library copies that keep write_path_spice from crashing on a three-state enable stage), `correlate.py` (`nadro correlate`: the N worst paths of distinct start and end pins, those through a three_state_disable arc listed and not run) |
| `nadro/kits.py`, `nadro/supply.py`, `nadro/limits.py`, `nadro/gates.py` | kits and corners (section 3); supply steps, names and the step an instance takes (sections 5, 7), with the one supply-grid type `SupplyGrid` (section 5's steps from V0, or the steps read from the libraries of a `--libs` folder: gaps and mislabelled libraries are errors) and the parsing of supplies as typed (`1.78`, `1.78V`, `1780mV`; a step needs its unit); every limit and constant of sections 6, 9 and 12 in one place; judging many comparisons against one limit |
| `nadro/unmet.py` | the list of unmet figures (section 10) |
| `nadro/specdoc.py` | reads the specification's tables and the limits written in its text (sections 6 and 12), for the tests that compare code and specification |
| `nadro/bench.py` | the benchmarks of section 12 (`make bench`) |
| `nadro/fileio.py` | reading (plain or gzip; a missing `X.lib` read from `X.lib.gz` with a note; a corrupt or truncated .gz named) and writing (through a temporary file, renamed when complete, with the user's umask; an unwritable output named) |
| `nadro/cli.py` | the one thin command line: a bad input is a message and exit 2, an interrupt one line and exit 130, never a traceback |
| `flow/` | the spine design chain5 (section 11): netlist, SDC, drops files, OpenROAD flow configuration; `flow/mix7/`: a netlist of hd cells using each of the seven built cells twice, its SDC and two drops files, for `nadro droop` and `nadro correlate` without layout (no SPEF; `make correlate-mix7`) |
| `mk/libsplit.mk` | subset and merge of a Liberty file driven by make |
| `tests/` | pytest; fixtures under `tests/fixtures/`; `tests/independent_decks.py`, the independent decks (written out in full, nothing of nadro imported) that `test_independent_*.py` compare nadro's measurements and written libraries with; planted bugs under `tests/planted/`: each patch names the tests that must fail and a phrase of their failure, and `tests/test_planted_bugs.py` applies it to a copy of the code (never the product) and counts it caught only when exactly those tests fail, with that phrase, and pass on an unpatched copy |
| `docs/runs/` | scripts and decks that repeat the runs the docs cite (netlist variants, the stress effect of the hdll placeholders, the capacitance runs' slew and load) |

Bulk results go under `build/` (ignored by git): `build/vdd/` (a library per kit and step),
`build/unseen/` (the proof runs at the unseen supplies), `build/cap/`, `build/flow/`,
`build/droop/`, `build/correlate/`, `build/results/` (measured misses of the tests' gates for `nadro unmet`; `nadro char` records its kit-agreement verdicts under its own output, `build/vdd/results/`) and
`build/reports/` (the gates' text reports).

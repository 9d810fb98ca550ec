# nadro architecture

The requirement is the specification (`../shared/spec/nadro-specification.md`, cited as "the
specification, section N").  This page says where each part lives.

| folder | what it holds |
|---|---|
| `nadro/liberty/` | `liberty.lark` (grammar), `model.py` (neutral tree: Group, Attribute, Complex, Value), `parser.py` (parser built once), `writer.py`, `edit.py` (rename, suffix, set attribute, subset, merge), `tables.py` (NLDM tables as numbers) |
| `nadro/spice/` | `decks/*.sp` (deck templates), `runner.py` (one ngspice runner class, batch mode, one thread, one run folder per worker), `measures.py`, `netlist.py` (hd spice and hdll CDL to ngspice subckts), `models.py` (derived model file per corner, built at run time under `build/`) |
| `nadro/char/` | `arcs.py` (arcs read from the kit Liberty), `tables.py` (delay and transition sweeps), `capacitance.py`, `library.py` (supply libraries written from the kit header) |
| `nadro/scale.py` | interpolation between two supply libraries |
| `nadro/droop/` | drops.csv, step choice per instance, per-instance SDF |
| `nadro/sta/` | `tcl/*.tcl` (OpenSTA templates), runner, `correlate.py` |
| `nadro/kits.py`, `nadro/supply.py`, `nadro/limits.py` | kits and corners (section 3), supply steps and names (section 5), limits (section 9) |
| `nadro/unmet.py` | the list of unmet figures (section 10) |
| `nadro/cli.py` | the one thin command line |
| `flow/chain5/` | the spine design of section 11: netlist, SDC, OpenROAD flow configuration |
| `tests/` | pytest; fixtures under `tests/fixtures/` |

Bulk results go under `build/` (ignored by git).

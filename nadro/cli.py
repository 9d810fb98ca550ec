"""The nadro command line: one thin layer over the library (specification, section 2)."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .errors import NadroError


def _cmd_parse(a) -> int:
    from .liberty.parser import parse_file
    from .liberty.writer import to_json
    lib = parse_file(a.lib)
    if a.json:
        sys.stdout.write(to_json(lib) + "\n")
    else:
        cells = sum(1 for _ in lib.cells())
        print(f"{a.lib}: library {lib.name}, {cells} cells")
    return 0


def _cmd_subset(a) -> int:
    from .fileio import check_output, read_cell_list
    from .liberty.edit import subset
    from .liberty.parser import parse_file
    from .liberty.writer import write_file
    check_output(a.output, folder=True)
    cells = read_cell_list(a.cells)
    lib = parse_file(a.lib)
    parts = subset(lib, cells)
    out = Path(a.output)
    for name, one in parts.items():
        write_file(one, out / f"{name}.lib")
        print(out / f"{name}.lib")
    return 0


def _cmd_merge(a) -> int:
    from .fileio import check_output
    from .liberty.edit import merge
    from .liberty.parser import parse_file
    from .liberty.writer import write_file
    check_output(a.output)
    libs = [parse_file(p) for p in a.libs]
    write_file(merge(libs), a.output)
    print(a.output)
    return 0


def _cmd_edit(a) -> int:
    from .fileio import check_output
    from .liberty import edit
    from .liberty.parser import parse_file
    check_output(a.output)
    lib = parse_file(a.lib)
    for rename in a.rename_cell or []:
        old, _, new = rename.partition("=")
        if not new:
            raise NadroError(f"--rename-cell {rename!r}: use OLD=NEW")
        edit.rename_cell(lib, old, new)
    if a.suffix:
        edit.suffix_cells(lib, a.suffix)
    if a.library_name:
        edit.rename_library(lib, a.library_name)
    for setting in a.set or []:
        name, _, value = setting.partition("=")
        if not _:
            raise NadroError(f"--set {setting!r}: use NAME=VALUE")
        edit.set_attribute(lib, name, value)
    # a written library is always one that nadro parses back: checked before it is written
    from .liberty.parser import parse_text
    from .liberty.writer import to_text
    text = to_text(lib)
    try:
        parse_text(text, f"{a.output} (as it would be written)")
    except NadroError as e:
        raise NadroError(f"{a.output}: not written: the edited library does not parse back: "
                         f"{e}") from None
    from .fileio import atomic_write_text
    atomic_write_text(a.output, text)
    print(a.output)
    return 0


def _cmd_char(a) -> int:
    from .char.run import char_command
    return char_command(a)


def _cmd_cap(a) -> int:
    from .char.capacitance import cap_command
    return cap_command(a)


def _cmd_scale(a) -> int:
    from .scale import scale_command
    return scale_command(a)


def _cmd_droop(a) -> int:
    from .droop.sdf import missing_arcs_text, write_droop_sdf
    from .supply import volts
    r = write_droop_sdf(a.netlist, a.drops, a.libs, a.output, sdc=a.sdc, spef=a.spef,
                        corner=a.corner, run_dir=a.run_dir, interpolate=a.interpolate)
    used = r.plan.steps_in_use()
    print(f"{r.sdf}: {len(r.plan.step)} instances, every cell arc annotated; steps used: "
          f"{', '.join(volts(v) for v in used)} V; above the highest step (each took it): "
          f"{len(r.plan.above)} instance(s)")
    print(f"rule: {r.plan.rule}")
    print(missing_arcs_text(r.missing))
    print(f"supply steps read: {r.plan.grid_text()}\nrecord for nadro correlate: {r.record}")
    return 0


def _cmd_correlate(a) -> int:
    from .sta.correlate import correlate_inputs, run_correlate, write_json
    given = correlate_inputs(a.netlist, a.drops, a.output, libs=a.libs, corner=a.corner,
                             sdc=a.sdc, spef=a.spef)
    for line in given.lines:
        print(f"nadro correlate: {line}", flush=True)
    out = given.output
    r = run_correlate(a.netlist, a.sdc, given.drops, a.libs, paths=a.paths, spef=a.spef,
                      corner=a.corner, run_dir=out, workers=a.jobs or 3,
                      drops_line=given.drops_line, interpolate=a.interpolate)
    write_json(r, out / "correlate.json")
    print(r.table, end="")
    print(f"report_dcalc: {r.dcalc_report}\nreport: {r.report}")
    if not r.passed:
        print("nadro correlate: a drooped path misses the 10 % limit", file=sys.stderr)
        return 1
    return 0


def _cmd_unmet(a) -> int:
    from .unmet import unmet_command
    return unmet_command(a)


def build_parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(
        prog="nadro",
        description="IR-to-delay database for the sky130 hd and hdll libraries: Liberty per "
                    "supply step from ngspice, per-instance SDF, correlation with SPICE.")
    sub = p.add_subparsers(dest="command", required=True, metavar="COMMAND")

    s = sub.add_parser("parse", help="parse a Liberty file (plain or .gz) and print its tree",
                       description="Parse a Liberty file (plain or .gz); with --json print its "
                                   "tree as JSON.")
    s.add_argument("lib")
    s.add_argument("--json", action="store_true", help="print the tree as JSON")
    s.set_defaults(func=_cmd_parse)

    s = sub.add_parser("subset", help="write one Liberty file per listed cell",
                       description="Write one Liberty file per cell of cells.txt into DIR, each "
                                   "with the full library header.")
    s.add_argument("cells", help="cells.txt: one cell (base name, e.g. nand3_4) per line")
    s.add_argument("lib")
    s.add_argument("-o", "--output", required=True, help="output folder")
    s.set_defaults(func=_cmd_subset)

    s = sub.add_parser("merge", help="merge one-cell Liberty files into one library",
                       description="Merge Liberty files that share one header into one library.")
    s.add_argument("libs", nargs="+")
    s.add_argument("-o", "--output", required=True)
    s.set_defaults(func=_cmd_merge)

    s = sub.add_parser("edit", help="rename cells or the library, set attributes, write",
                       description="Edit a Liberty file: rename cells, add a supply suffix to "
                                   "every cell name, rename the library, set library attributes.")
    s.add_argument("lib")
    s.add_argument("--suffix", help="append to every cell name, e.g. _1v76")
    s.add_argument("--rename-cell", action="append", metavar="OLD=NEW")
    s.add_argument("--library-name", help="new library name")
    s.add_argument("--set", action="append", metavar="NAME=VALUE",
                   help="set a library-level simple attribute")
    s.add_argument("-o", "--output", required=True)
    s.set_defaults(func=_cmd_edit)

    s = sub.add_parser("char", help="characterise with ngspice: one Liberty per kit, corner, step",
                       description="Characterise the listed cells with ngspice in each kit: "
                                   "every arc of the kit Liberty, on its own table axes, at each "
                                   "supply step; one Liberty per kit, corner and step.")
    s.add_argument("--kit", required=True, help="comma-separated kits, e.g. hd,hdll")
    s.add_argument("--cells", required=True, help="cells.txt")
    s.add_argument("--corner", default="tt_025C_1v80")
    s.add_argument("--vdd-steps", default="40mV", help="supply step with its unit: 40mV "
                                                      "(the default) or 0.04V")
    s.add_argument("--supplies", help="comma-separated supplies in V instead of the steps "
                                      "(used for the unseen supplies of the proof)")
    s.add_argument("--table-indices", help="a proof run: characterise and write each table only "
                                           "at these positions of its index_1 and index_2 "
                                           "(comma-separated, 0 first, -1 the last), e.g. 0,3,-1; "
                                           "not with the corner's own voltage")
    s.add_argument("--jobs", type=int, default=0, help="parallel ngspice runs (default: cores)")
    s.add_argument("-o", "--output", required=True, help="output folder, e.g. build/vdd/")
    s.set_defaults(func=_cmd_char)

    s = sub.add_parser("cap", help="pin capacitance from charge, rise and fall, Miller part",
                       description="Pin capacitance from the charge an ideal source delivers: "
                                   "rise_capacitance, fall_capacitance, capacitance (their mean) "
                                   "and the Miller part, per pin and step, kits side by side.")
    s.add_argument("--kit", required=True)
    s.add_argument("--cells", required=True)
    s.add_argument("--corner", default="tt_025C_1v80")
    s.add_argument("--vdd-steps", default="40mV")
    s.add_argument("--supplies", help="comma-separated supplies in V instead of the steps")
    s.add_argument("--jobs", type=int, default=0)
    s.add_argument("-o", "--output", help="write the results as JSON here")
    s.set_defaults(func=_cmd_cap)

    s = sub.add_parser("scale", help="interpolate between two supply libraries",
                       description="Interpolate every table and capacitance linearly in supply "
                                   "between two supply libraries of one kit and corner.")
    s.add_argument("lib1")
    s.add_argument("lib2")
    s.add_argument("--vdd", required=True, help="target supply: 1.78, 1.78V or 1780mV")
    s.add_argument("-o", "--output", required=True)
    s.set_defaults(func=_cmd_scale)

    s = sub.add_parser("droop", help="per-instance SDF from each instance's local supply",
                       description="Write SDF 3.0 in which each instance takes its delays from the "
                                   "library of the nearest step at or below its local supply.")
    s.add_argument("netlist", help="top.v")
    s.add_argument("drops", help="drops.csv: instance and vdd (V) or drop_mV")
    s.add_argument("--libs", required=True, help="folder of supply libraries; their names and "
                                                 "nom_voltage give the steps, per kit and corner")
    s.add_argument("--sdc", help="SDC of the design")
    s.add_argument("--spef", help="SPEF of the design")
    s.add_argument("--corner", default="tt_025C_1v80")
    s.add_argument("--run-dir", help="folder for the STA session, the record droop.json and a "
                                     "copy of drops.csv (default: <sdf stem>.droop/ beside the "
                                     "output)")
    s.add_argument("--interpolate", action="store_true",
                   help="each instance's delays and timing checks interpolated linearly in "
                        "supply between the libraries of the two steps around its supply "
                        "(default: the library of the step at or below it)")
    s.add_argument("-o", "--output", required=True)
    s.set_defaults(func=_cmd_droop)

    s = sub.add_parser("correlate", help="STA against ngspice on the N worst drooped paths",
                       description="report_dcalc of every arc at its instance's library; the N "
                                   "worst setup paths through write_path_spice into ngspice at the "
                                   "drooped supplies, compared with SDF-annotated STA.")
    s.add_argument("netlist")
    s.add_argument("sdc")
    s.add_argument("--libs", required=True)
    s.add_argument("--drops", help="drops.csv (the droop SDF is made anew from it); default: the "
                                   "copy kept by the last `nadro droop` of this netlist, found "
                                   "from its droop.json in the current or the netlist's folder")
    s.add_argument("--spef", help="SPEF of the design (without it the report says that wire "
                                   "parasitics are left out)")
    s.add_argument("--paths", type=int, default=5)
    s.add_argument("--interpolate", action="store_true",
                   help="also time the paths with the SDF of the interpolation rule (section 7) "
                        "and judge both rules against the same ngspice runs")
    s.add_argument("--jobs", type=int, default=0, help="parallel ngspice runs (default 3)")
    s.add_argument("--corner", default="tt_025C_1v80")
    s.add_argument("-o", "--output", help="output folder for reports and decks (default: "
                                          "<netlist stem>.correlate/ in the current folder)")
    s.set_defaults(func=_cmd_correlate)

    s = sub.add_parser("unmet", help="print the list of unmet figures",
                       description="Print every item of the specification not built yet and "
                                   "every measured miss, with its reason or measured error.")
    s.add_argument("--results", help="results folder (default: build/results of the repo)")
    s.add_argument("--bench", help="benchmark report (default: bench/report.json of the repo)")
    s.add_argument("--built", help="the main job's nadro char output folder (default: build/vdd "
                                    "of the repo)")
    s.set_defaults(func=_cmd_unmet)
    return p


def main(argv: list[str] | None = None) -> int:
    from .fileio import set_note_handler
    from .tools.ngspice import interrupted_line, signals_held, sigterm_as_interrupt
    parser = build_parser()
    args = parser.parse_args(argv)
    # Notes of the readers (e.g. "X.lib: no such file; read X.lib.gz instead") go to stderr, for
    # every command: stdout keeps only the command's output (pure JSON for nadro parse --json).
    previous = set_note_handler(lambda m: print(f"nadro {args.command}: note: {m}",
                                                file=sys.stderr, flush=True))
    try:
        # SIGTERM is an interrupt as SIGINT (Ctrl-C) is: the ngspice runs stop, one line says
        # how many finished, exit 130, no traceback (section 2)
        with sigterm_as_interrupt():
            return args.func(args)
    except NadroError as e:
        print(f"nadro {args.command}: error: {e}", file=sys.stderr)
        return 2
    except BrokenPipeError:
        return 1
    except KeyboardInterrupt as e:
        with signals_held():
            print(interrupted_line(args.command, e), file=sys.stderr, flush=True)
        return 130
    finally:
        set_note_handler(previous)


if __name__ == "__main__":
    sys.exit(main())

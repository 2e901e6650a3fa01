"""Command line of sawband."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import (bench, cellbench, check, corners, design, netlist, pair, resonance, schematic, spice, supply, tables,
               varactor)

SCHEMATIC_CELLS = ("gm_slice", "gm_switch", "negative_conductance", "gm_input", "cap_node_b", "cap_node_a",
                   "bias", "varactor_unit", "varactor_driver", "cmfb")


def _bus_width(folder, cell, bus, bits):
    """Check that a generated cell's symbol has a code bus of the width the design file asks for."""
    symbol = Path(folder) / f"{cell}.sym"
    if not symbol.is_file():
        raise design.DesignError(f"{symbol}: no such symbol")
    width = schematic.symbol_bits(symbol.read_text(), bus, cell)
    if width != bits:
        raise design.DesignError(f"{symbol} has a {bus} bus of {width} bits, but the design file asks for {bits}")


def _annotate(args):
    cells = design.load(args.design)
    stale = []
    base, bits = schematic.gyrator_parameters(cells)
    _bus_width(args.xschem, schematic.CELL, "gcode", bits)
    code_bits, lsb_units, row_pairs = schematic.bank_parameters(cells)
    _bus_width(args.xschem, schematic.BANK, "fcode", code_bits)
    generated = {schematic.CELL: schematic.gyrator(base, bits),
                 schematic.BANK: schematic.bank(code_bits, lsb_units, row_pairs, *schematic.unit_size(cells))}
    for cell in SCHEMATIC_CELLS + tuple(generated):
        path = Path(args.xschem) / f"{cell}.sch"
        if cell in generated:
            text = path.read_text() if path.is_file() else ""
            new = generated[cell]
        elif not path.is_file():
            raise design.DesignError(f"{path}: no such schematic")
        else:
            text = path.read_text()
            new = design.annotate(text, cell, cells)
        if new == text:
            print(f"annotate: {path} is up to date")
        elif args.check:
            stale.append(str(path))
        else:
            path.write_text(new)
            print(f"annotate: wrote sizes into {path}")
    if stale:
        print("annotate: sizes differ from the design file in " + ", ".join(stale)
              + "; run `sawband annotate`", file=sys.stderr)
        return 1
    return 0


def _layout_sizes(args):
    text = design.layout_sizes(design.load(args.design))
    out = Path(args.output)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"layout-sizes: wrote {out}")
    return 0


def _revision(root):
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True,
                              text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return done.stdout.strip()


def _cellbench(args):
    root = Path(args.root)
    runs = []
    for bench in args.benches or list(cellbench.BENCHES):
        if bench not in cellbench.BENCHES:
            raise cellbench.BenchError(f"unknown bench {bench}")
        runs += [(bench, corner) for corner in args.corner or cellbench.BENCHES[bench]["corners"]]

    # Run each view on its own, one ngspice thread each, the longest first, and store its figures
    def one(task):
        bench, corner, view = task
        return cellbench.run(bench, root, root / cellbench.RESULTS_DIR, corner, (view,), store=True)[view]

    tasks = sorted(((bench, corner, view) for bench, corner in runs for view in cellbench.VIEWS),
                   key=lambda task: -cellbench.BENCHES[task[0]].get("cost", 0))
    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        done = dict(zip(tasks, pool.map(one, tasks)))

    # Report in the benches' own order
    sections = []
    for bench, corner in runs:
        text = cellbench.table(bench, {view: done[(bench, corner, view)] for view in cellbench.VIEWS})
        print(f"\n{bench} at {corner}\n{text}\n")
        sections.append((bench, corner, text))
    if args.table:
        out = Path(args.table)
        out.write_text(cellbench.document(sections, _revision(root)))
        print(f"cellbench: wrote {out}")
    return 0


def _tables(args):
    wanted = corners.load(args.limits) + (corners.load(args.crossings) if args.crossings else [])
    if args.corner:
        wanted = [corner for corner in wanted if corner.name in args.corner]
        missing = set(args.corner) - {corner.name for corner in wanted}
        if missing:
            raise corners.CornerError(f"no corner named {', '.join(sorted(missing))}")
    tables.build(design.load(args.design), wanted, out=args.out, work=Path(args.out) / "runs", jobs=args.jobs)
    return 0


def _check(args):
    if args.relation == "pair":
        rows = check.pair_rows(args.root, args.corner or "tt", tables_dir=args.tables)
    elif args.relation == "gyrator":
        wanted = [args.corner] if args.corner else [corner.name for corner in corners.load(args.limits)]
        rows = check.gyrator_rows(args.root, wanted, tables_dir=args.tables)
    else:
        raise check.CheckError(f"unknown relation {args.relation}")
    passed, text = check.report(rows, f"check {args.relation}")
    print(text)
    return 0 if passed else 1


def _measure(args):
    figures = bench.measure(args.bench, args.dir, args.kick, args.log, args.netlist)
    print(resonance.report(figures))
    return 0


def _bench(args):
    figures = bench.run(args.bench, args.kick, args.root)
    print(resonance.report(figures))
    return 0


def _convergence(args):
    rows = bench.convergence(args.dir)
    for name, run, stepped, rerun in rows:
        print(f"{name:8s} {run:32s} {stepped} stepped" + ", ran again on Sparse 1.3" * rerun)
    stepped = [row for row in rows if row[2]]
    reruns = sum(row[3] for row in rows)
    print(f"convergence: {'FAIL' if stepped else 'PASS'}, {len(stepped)} of {len(rows)} runs needed gmin or "
          f"source stepping; {reruns} ran again on Sparse 1.3 after KLU stopped")
    return 1 if stepped else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sawband", description=__doc__)
    parser.add_argument("--design", default=str(design.DESIGN_FILE), help="design file")
    commands = parser.add_subparsers(dest="command", required=True)

    annotate = commands.add_parser("annotate", help="write the design sizes into the schematics")
    annotate.add_argument("--xschem", default="xschem", help="folder of the schematics")
    annotate.add_argument("--check", action="store_true", help="only report schematics whose sizes differ")
    annotate.set_defaults(run=_annotate)

    sizes = commands.add_parser("layout-sizes", help="write the Tcl include of the layout scripts")
    sizes.add_argument("output", help="Tcl file to write")
    sizes.set_defaults(run=_layout_sizes)

    cell_bench = commands.add_parser("cellbench", help="run the cell benches on schematic and extracted netlists")
    cell_bench.add_argument("benches", nargs="*", help="benches to run (default: all)")
    cell_bench.add_argument("--root", default=".", help="project root")
    cell_bench.add_argument("--corner", action="append", help="corner to run (default: each bench's own)")
    cell_bench.add_argument("--table", help="write the tables to this reStructuredText file")
    cell_bench.add_argument("--jobs", type=int, default=1, help="benches run at once")
    cell_bench.set_defaults(run=_cellbench)

    sweep = commands.add_parser("tables", help="sweep the kit's devices and passives into tables")
    sweep.add_argument("--corner", action="append", help="corner to sweep (default: every locked corner)")
    sweep.add_argument("--limits", default=str(corners.LIMITS_FILE), help="limits file with the corners")
    sweep.add_argument("--crossings", default=str(corners.CROSSINGS_FILE),
                       help="file of further corners to sweep ('' for none)")
    sweep.add_argument("--out", default=str(tables.TABLE_DIR), help="table folder")
    sweep.add_argument("--jobs", type=int, help="parallel ngspice workers (default: every core)")
    sweep.set_defaults(run=_tables)

    relation = commands.add_parser("check", help="compare a relation of the tool with ngspice")
    relation.add_argument("relation", choices=["pair", "gyrator"], help="relation to check")
    relation.add_argument("--root", default=".", help="project root")
    relation.add_argument("--corner", help="corner of the tables and the bench (pair: tt; gyrator: every corner)")
    relation.add_argument("--limits", default=str(corners.LIMITS_FILE), help="limits file with the corners")
    relation.add_argument("--tables", default=str(tables.TABLE_DIR), help="table folder")
    relation.set_defaults(run=_check)

    figures = commands.add_parser("measure", help="print the figures of a resonator bench's result files")
    figures.add_argument("bench", choices=["tune", "trim", "supply"], help="bench whose files to read")
    figures.add_argument("--dir", help="folder of the result files (default: $SIGNOFF_DIR, else the current folder)")
    figures.add_argument("--kick", type=float, help="time of the trim bench's kick, in seconds")
    figures.add_argument("--log", default=supply.LOG, help="the bench's ngspice log in that folder")
    figures.add_argument("--netlist", default=supply.NETLIST, help="the supply bench's netlist of the block")
    figures.set_defaults(run=_measure)

    run = commands.add_parser("bench", help="run a resonator bench at the sign-off's corner and print its figures")
    run.add_argument("bench", choices=list(bench.BENCHES), help="bench to run")
    run.add_argument("--kick", type=float, help="time of the trim bench's kick, in seconds")
    run.add_argument("--root", default=".", help="project root")
    run.set_defaults(run=_bench)

    converge = commands.add_parser("convergence", help="count the stepped operating points of the sign-off's bench runs")
    converge.add_argument("--dir", default="build/signoff/resonator/spec", help="the sign-off's spec folder")
    converge.set_defaults(run=_convergence)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (design.DesignError, cellbench.BenchError, spice.SpiceError, corners.CornerError,
            tables.TableError, netlist.NetlistError, pair.PairError, check.CheckError,
            varactor.VaractorError, resonance.ResonanceError, supply.SupplyError, bench.BenchError) as error:
        print(f"sawband: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())

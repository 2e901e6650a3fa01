"""Resonator benches run by the sign-off."""

import os
import re
import time
from pathlib import Path

from . import cmloop, corners, netlist, operating, resonance, spice, supply, tables

BENCHES = ("tune", "trim", "supply")
CELL = "resonator"
TOP = "xdut"
DECK = "run.sp"
LOG = supply.LOG
INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD")
NODESETS_A_LINE = 4
# Figures that each deck prints into its log, passed on with the command's own
PRINTED = {"tune": (*cmloop.PRINTED, "search_flips"),
           "trim": (*cmloop.PRINTED, "gcode", "fcode", "qcode", "search_flips",
                    *(f"final_{name}" for name in cmloop.PRINTED), "vn_nv"),
           "supply": (*cmloop.PRINTED, "idd_ma")}
KLU = re.compile(r"^\.option klu\s*$", re.M | re.I)
KLU_LOG = "run_klu.log"
KLU_DECK = "run_klu.sp"
IGNORED = re.compile(r"Nodeset on non-existent node - \S+")
NET_PATH = re.compile(rf"\b{TOP}\.([A-Za-z_][\w\[\]]*(?:\.[A-Za-z_][\w\[\]]*)*)")


class BenchError(Exception):
    """A bench that can't be set up, run or read."""


def condition(environment=None):
    """The run's folder, files, process, temperature and supply, from the sign-off's environment."""
    environment = os.environ if environment is None else environment
    missing = [name for name in ENVIRONMENT if not environment.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run the bench through signoff")
    try:
        temp, vdd = float(environment["SIGNOFF_TEMP"]), float(environment["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP {environment['SIGNOFF_TEMP']!r} or SIGNOFF_VDD "
                         f"{environment['SIGNOFF_VDD']!r} is not a number") from None
    found = {"folder": Path(environment["SIGNOFF_DIR"]), "header": Path(environment["SIGNOFF_HEADER"]),
             "netlist": Path(environment["SIGNOFF_NETLIST"]), "process": environment["SIGNOFF_PROCESS"],
             "temp": temp, "vdd": vdd, "corner": environment.get("SIGNOFF_CORNER", "")}
    for key in ("folder", "header", "netlist"):
        if not found[key].exists():
            raise BenchError(f"{found[key]} does not exist")
    return found


def table_corner(process, temp, root=".", name=""):
    """The tabulated corner of a process and temperature, of the limits file or the crossings file.

    The passives don't enter the block's DC solution (vcm is a ratio of like resistors), so any corner of the
    same process and temperature serves; one of the run's own name is taken first."""
    root = Path(root)
    known = corners.load(root / corners.LIMITS_FILE) + corners.load(root / corners.CROSSINGS_FILE)
    matches = [corner for corner in known if corner.process == process and abs(corner.temp - temp) < 1e-9]
    if not matches:
        raise BenchError(f"no corner of process {process} at {temp:g} C is tabulated; add one to "
                         f"{corners.CROSSINGS_FILE} and run sawband tables")
    matches.sort(key=lambda corner: corner.name != name)
    return matches[0].name


def bench_current(deck_text):
    """The reference current of a bench deck's Ibias source."""
    match = re.search(r"^Ibias\s+\S+\s+\S+\s+(\S+)\s*$", deck_text, re.M | re.I)
    if not match:
        raise BenchError("the bench deck has no Ibias source")
    return netlist.number(match.group(1))


def body(deck_text):
    """The bench's own lines: its cells' subcircuits, title, supply parameter, nodesets and .end dropped."""
    lines, depth = [], 0
    for line in deck_text.splitlines()[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0 and not (word in (".nodeset", ".end") or re.match(r"\.param\s+vdd\s*=", line, re.I)):
            lines.append(line)
    if depth != 0:
        raise BenchError("the bench deck's subcircuits don't close")
    if not any(line.split() and line.split()[0].lower() == TOP for line in lines):
        raise BenchError(f"the bench deck has no instance {TOP}")
    return lines


def nets_of(netlist_text):
    """The block's ports, and every net of the block with inner nets of a hierarchical netlist named by their
    path (x1/n)."""
    try:
        cell = netlist.flatten(netlist_text, CELL)
    except netlist.NetlistError as error:
        raise BenchError(f"the block's netlist: {error}") from None
    found = set(cell["ports"])
    for device in cell["devices"]:
        found.update(device[key] for key in ("d", "g", "s", "b"))
    for first, second, _ in cell["capacitors"]:
        found.update((first, second))
    for mim in cell["mims"]:
        found.update((mim["top"], mim["bottom"]))
    for resistor in cell["resistors"]:
        found.update(resistor[key] for key in ("a", "b", "body"))
    for varactor in cell["varactors"]:
        found.update(varactor[key] for key in ("gate", "well", "body"))
    return cell["ports"], found


def outer_nets(lines, ports):
    """The bench net on each port of the top instance."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found = [line.split() for line in joined if line.split() and line.split()[0].lower() == TOP]
    if len(found) != 1:
        raise BenchError(f"the bench deck has {len(found)} instances {TOP}, not one")
    nodes = found[0][1:-1]
    if len(nodes) != len(ports):
        raise BenchError(f"{TOP} has {len(nodes)} nodes, but the block's netlist has {len(ports)} ports")
    return dict(zip(ports, nodes))


def locate(path, nets, outer=None):
    """The ngspice name of a net of the top instance: the bench's net on a port, its path in a hierarchical
    netlist, or the flat name that an extraction gives it (x1.n becomes x1_n)."""
    if outer and path in outer:
        return outer[path]
    if path.replace(".", "/") in nets:
        return f"{TOP}.{path}"
    if path.replace(".", "_") in nets:
        return f"{TOP}.{path.replace('.', '_')}"
    raise BenchError(f"net {TOP}.{path} is not in the block's netlist")


def deck(bench_text, header, netlist_path, entries, netlist_text, title):
    """Runnable deck: the sign-off's header and netlist, the bench's lines and the tool's nodesets."""
    ports, nets = nets_of(netlist_text)
    lines = body(bench_text)
    outer = outer_nets(lines, ports)
    lines = [NET_PATH.sub(lambda match: locate(match.group(1), nets), line) for line in lines]
    sets = [f"v({locate(path, nets, outer)})={value}" for path, value in entries]
    nodesets = [".nodeset " + " ".join(sets[i:i + NODESETS_A_LINE]) for i in range(0, len(sets), NODESETS_A_LINE)]
    return "\n".join([title, f".include {header}", f".include {netlist_path}",
                      "* nodesets from the tool's operating point at this process, temperature and supply",
                      *nodesets, *lines, ".end"]) + "\n"


def search_flips(log_text):
    """Fail a tune or trim log whose code sweep or search met a false operating point."""
    try:
        flips = spice.results(log_text, ["search_flips"])["search_flips"]
    except spice.SpiceError as error:
        raise BenchError(f"the bench log: {error}") from None
    if flips != 0:
        raise BenchError(f"Im(H) at 2 MHz changed sign at {flips:g} operating points of the codes' search, so the "
                         "bench ran through a false operating point")


def measure(name, folder=None, kick=None, log=LOG, netlist_name=supply.NETLIST):
    """Figures of a bench's files, after the checks of its operating points."""
    folder = resonance.bench_folder(folder)
    if name == "supply":
        if kick is not None:
            raise supply.SupplyError("supply takes no kick time")
        return supply.measure(folder, log, netlist_name)
    if name not in ("tune", "trim"):
        raise BenchError(f"unknown bench {name!r}; use one of {', '.join(BENCHES)}")
    supply.operating_point(folder / log)
    common = ("vc",)
    if name == "trim":
        # Check the fresh operating point at the trimmed codes
        supply.operating_point(folder / log, "final_")
        common = ("vc", "vcb")
    search_flips((folder / log).read_text(errors="replace"))
    return resonance.measure(name, folder, kick, common)


def execute(text, folder):
    """Run a bench deck in its folder; return the log text and 1 where it had to run again on Sparse 1.3."""
    try:
        return spice.run_in(text, folder, DECK, LOG, init=INIT, merge=True), 0
    except spice.SpiceError as error:
        # Rerun on Sparse 1.3 where KLU stops; the stopped run's deck and log stay beside the new ones
        if "Timestep too small" not in str(error) or not KLU.search(text):
            raise
    print(f"bench: KLU stopped at a time step too small, so the deck runs again on Sparse 1.3 ({KLU_LOG} keeps "
          "the log)", flush=True)
    (Path(folder) / LOG).replace(Path(folder) / KLU_LOG)
    (Path(folder) / DECK).replace(Path(folder) / KLU_DECK)
    return spice.run_in(KLU.sub("", text), folder, DECK, LOG, init=INIT, merge=True), 1


def run(name, kick=None, root=".", environment=None):
    """Write, run and measure a bench at the sign-off's corner; return its figures."""
    if name not in BENCHES:
        raise BenchError(f"unknown bench {name!r}; use one of {', '.join(BENCHES)}")
    root = Path(root)
    where = condition(environment)
    source = root / "build" / "bench" / f"{name}.spice"
    if not source.is_file():
        raise BenchError(f"no bench deck {source}; run make decks")
    bench_text = source.read_text()

    # Solve the block from the tables of the run's process and temperature, at its supply
    table_set = tables.Tables(table_corner(where["process"], where["temp"], root, where["corner"]),
                              root / tables.TABLE_DIR)
    point = operating.solve(table_set, operating.load_cells(root / "build" / "netlist"), where["vdd"],
                            bench_current(bench_text))
    title = f"* {name} at {where['process']}, {where['vdd']:g} V, {where['temp']:g} C"
    text = deck(bench_text, where["header"], where["netlist"], operating.nodesets(point),
                where["netlist"].read_text(), title)

    # Run it, then count the points that Newton's method alone did not solve
    print(f"bench: {name} at {where['corner'] or where['process']}, nodesets from the {table_set.corner} tables",
          flush=True)
    start = time.monotonic()
    output, rerun = execute(text, where["folder"])
    seconds = time.monotonic() - start
    if IGNORED.search(output):
        raise BenchError(f"ngspice ignored a nodeset: {IGNORED.search(output).group(0)}")
    printed = spice.results(output, PRINTED[name])
    figures = measure(name, where["folder"], kick, netlist_name=where["netlist"])
    stepped = spice.stepped_points(output)
    if rerun:
        stepped += spice.stepped_points((where["folder"] / KLU_LOG).read_text(errors="replace"))
    return {"stepped_ops": stepped, "sparse_rerun": rerun, "ngspice_s": seconds, **printed,
            **figures}


def convergence(folder, benches=BENCHES):
    """Stepped operating points of every run of the resonator benches in a sign-off's spec folder.

    Returns (bench, run, stepped, rerun) rows, rerun being 1 where KLU stopped and the deck ran again on Sparse
    1.3; a bench without runs or a run without its log is an error."""
    folder = Path(folder)
    rows = []
    for name in benches:
        runs = sorted(path for path in (folder / name).glob("*") if path.is_dir())
        if not runs:
            raise BenchError(f"no runs of {name} in {folder}")
        for run in runs:
            log = run / LOG
            if not log.is_file():
                raise BenchError(f"{run} has no {LOG}")
            # Count a stopped KLU run's points too
            logs = [log] + [path for path in (run / KLU_LOG,) if path.is_file()]
            rows.append((name, run.name, sum(spice.stepped_points(path.read_text(errors="replace")) for path in logs),
                         len(logs) - 1))
    return rows

"""Cell benches on schematic and extracted netlists."""

import hashlib
import json
import math
import os
import re
from pathlib import Path

from . import cmloop, corners, spice, varactor

RESULTS_DIR = Path("build") / "cellbench"
RESULT_FORMAT = 1
VIEWS = ("schematic", "extracted")

GYRATOR_CODES = (0, 8, 15)
TOP_CELLS = ("cmfb", "gm_gyrator", "gm_input", "cap_node_a", "cap_node_b", "negative_conductance", "bias",
             "varactor_bank")
# A bench's cost is its run time against the others', so that the longest runs start first
BENCHES = {
    "gm_gyrator_cell": {
        "cell": "gm_gyrator",
        "corners": ("tt", "slow_hot", "fast_cold"),
        "rows": [row for code in GYRATOR_CODES for row in (
            (f"y21_mag_us_g{code}", f"abs(y21) at 25 MHz, gcode {code}", "uS"),
            (f"y21_phase_deg_g{code}", f"phase of y21 at 25 MHz, gcode {code}", "deg"),
            (f"y22_re_us_g{code}", f"Re(y22) at 25 MHz, gcode {code}", "uS"),
            (f"y22_c_ff_g{code}", f"output capacitance, gcode {code}", "fF"),
            (f"y11_c_ff_g{code}", f"input capacitance, gcode {code}", "fF"),
            (f"slice_ua_g{code}", f"tail current of one slice, gcode {code}", "uA"))],
    },
    "negative_conductance_cell": {
        "cell": "negative_conductance",
        "corners": ("tt",),
        "rows": [(f"gn_us_q{q}", f"G_n at 25 MHz, qcode {q}", "uS") for q in (0, 8, 15)]
        + [(f"cn_ff_q{q}", f"C_n at 25 MHz, qcode {q}", "fF") for q in (0, 8, 15)]
        + [(f"gn_lf_us_q{q}", f"G_n at 100 kHz, qcode {q}", "uS") for q in (0, 8, 15)],
    },
    "bias_cell": {
        "cell": "bias",
        "corners": ("tt", "slow_hot", "fast_cold", "ss_cold"),
        "rows": [("vcm_v", "vcm", "V"), ("vtail_gyrator_v", "slice tail gate", "V"),
                 ("vtail_input_v", "input tail gate", "V"), ("qbias_v", "qbias", "V"),
                 ("slice_ua", "tail current of one gyrator slice", "uA"),
                 ("input_tail_ua", "input stage tail current", "uA"),
                 ("dac_unit_na", "negative-conductance DAC unit", "nA"),
                 ("idd_ua", "bias supply current, reference included", "uA")],
    },
    "varactor_bank_cell": {
        "cell": varactor.CELL,
        "corners": ("tt", "slow_hot", "fast_cold"),
        "rows": varactor.bench_rows(),
        "reader": varactor.bench_figures,
        "cost": 1,
    },
    "cmfb_loop": {
        "cell": "cmfb",
        "swap": TOP_CELLS,
        "corners": ("tt", "slow_hot", "fast_cold"),
        "rows": cmloop.LOOP_ROWS,
        "printed": cmloop.PRINTED,
        "figures": cmloop.loop_figures,
        "varactor_overflow": True,
        "cost": 2,
    },
    "cmfb_step": {
        "cell": "cmfb",
        "swap": TOP_CELLS,
        "corners": ("tt", "slow_hot", "fast_cold"),
        "rows": cmloop.STEP_BENCH_ROWS,
        "printed": cmloop.PRINTED,
        "figures": cmloop.step_figures,
        "varactor_overflow": True,
        "cost": 4,
    },
}


class BenchError(Exception):
    """A bench deck or netlist that can't be used."""


def _swap(lines, cell, extracted):
    """Lines with the bench's own definition of a cell replaced by an include of its extracted netlist."""
    start = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.I)]
    if len(start) != 1:
        raise BenchError(f"the bench deck holds {len(start)} definitions of {cell}, not one")
    end = next((i for i in range(start[0], len(lines)) if re.match(r"\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise BenchError(f"the definition of {cell} has no .ends")
    netlist = Path(extracted)
    if not netlist.is_file():
        raise BenchError(f"no extracted netlist {netlist}")
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", netlist.read_text(), re.I | re.M):
        raise BenchError(f"{netlist} defines no subcircuit {cell}")
    return lines[:start[0]] + [f".include {netlist.resolve()}"] + lines[end + 1:]


def _flat_nodesets(lines, cells):
    """Nodeset lines with the nets below an instance of a swapped cell named as its extracted netlist names them.

    The extracted netlist is flat, so a net of a subcircuit inside the cell (xfwd.xswitch0.gb) is named by its
    path joined with underscores (xfwd.xswitch0_gb)."""
    joined = "\n".join(lines).replace("\n+", " ")
    instances = {words[0].lower() for words in (line.split() for line in joined.splitlines())
                 if len(words) > 1 and words[0][0] in "xX" and words[-1] in cells}

    def flat(match):
        instance, path = match.group(1), match.group(2)
        if instance.lower() not in instances:
            return match.group(0)
        return f"v({instance}.{path.replace('.', '_')})"

    return [re.sub(r"v\((\w+)\.([^()\s]+)\)", flat, line) if re.match(r"\.nodeset\s", line, re.I) else line
            for line in lines]


def deck(bench_text, process, cell=None, extracted=None):
    """Runnable deck text: the kit models added and, for an extracted run, the cell's own subcircuit swapped."""
    lines = bench_text.splitlines()
    if not lines:
        raise BenchError("the bench deck is empty")
    if cell is not None:
        lines = _swap(lines, cell, extracted)
    return "\n".join([lines[0], spice.model_lib(process)] + lines[1:]) + "\n"


def corner_deck(bench_text, corner, extracted=None):
    """Runnable deck at a corner of the specification: its models, temperature and supply.

    extracted maps cell names to extracted netlists that replace the bench's own definitions."""
    lines = bench_text.splitlines()
    if not lines:
        raise BenchError("the bench deck is empty")
    for cell, path in (extracted or {}).items():
        lines = _swap(lines, cell, path)
    if extracted:
        lines = _flat_nodesets(lines, set(extracted))
    supplies = [i for i, line in enumerate(lines) if re.match(r"Vdd\s+vdd\s+\S+\s+\S+\s*$", line, re.I)]
    if len(supplies) != 1:
        raise BenchError(f"the bench deck has {len(supplies)} plain Vdd sources, not one")
    name, plus, minus, _ = lines[supplies[0]].split()
    lines[supplies[0]] = f"{name} {plus} {minus} {corner.vdd:g}"

    # Set the supply parameter that nodesets follow
    lines = [re.sub(r"(?<=\s)vdd\s*=\s*\S+", f"vdd={corner.vdd:g}", line) if re.match(r"\.param\s", line, re.I)
             else line for line in lines]
    lines = [line for line in lines if not re.match(r"\.temp\b", line, re.I)]
    return "\n".join([lines[0], corners.header(corner)] + lines[1:]) + "\n"


def _bench(bench):
    if bench not in BENCHES:
        raise BenchError(f"unknown bench {bench}")
    return BENCHES[bench]


def view_deck(bench, root, corner, view):
    """Runnable deck of a bench at a corner on one view, and the fingerprint of everything it reads."""
    spec = _bench(bench)
    if view not in VIEWS:
        raise BenchError(f"unknown view {view}")
    root = Path(root)
    source = root / "build" / "bench" / f"{bench}.spice"
    if not source.is_file():
        raise BenchError(f"no bench deck {source}; run make decks")
    try:
        point = corners.find(corner, root / corners.LIMITS_FILE, root / corners.CROSSINGS_FILE)
    except corners.CornerError as error:
        raise BenchError(str(error)) from None
    cells = spec.get("swap", (spec["cell"],)) if view == "extracted" else ()
    swaps = {cell: root / "build" / "extracted" / f"{cell}.spice" for cell in cells}
    text = corner_deck(source.read_text(), point, swaps)

    # Hash the deck and every netlist that it includes
    digest = hashlib.sha256(text.encode())
    for cell in sorted(swaps):
        digest.update(swaps[cell].read_bytes())
    return text, digest.hexdigest()


def run(bench, root, work, corner="tt", views=VIEWS, store=False):
    """Figures of a bench at a corner on the schematic and on the extracted netlist: {view: {name: value}}.

    With store, each view's figures are written to the results folder for the tests to read."""
    spec = _bench(bench)
    names = spec.get("printed", [row[0] for row in spec["rows"]])
    figures = {}
    for view in views:
        text, fingerprint = view_deck(bench, root, corner, view)
        if store:
            result_path(root, bench, corner, view).unlink(missing_ok=True)
        print(f"cellbench: {bench} on the {view} netlist at {corner}", flush=True)
        folder = Path(work) / bench / corner / view
        output = spice.run(text, folder, varactor_overflow=spec.get("varactor_overflow", False))
        printed = {} if "reader" in spec else spice.results(output, names)
        if "figures" in spec:
            try:
                figures[view] = spec["figures"](folder, printed)
            except cmloop.CmLoopError as error:
                raise BenchError(f"{bench} at {corner} on the {view} netlist: {error}") from None
        else:
            figures[view] = spec["reader"](output) if "reader" in spec else printed
        if store:
            path = save(root, bench, corner, view, figures[view], fingerprint)
            print(f"cellbench: stored {path}", flush=True)
    return figures


def result_path(root, bench, corner, view):
    return Path(root) / RESULTS_DIR / bench / corner / f"{view}.json"


def save(root, bench, corner, view, figures, fingerprint):
    """Write one view's figures with the fingerprint of the deck that gave them; returns the file."""
    path = result_path(root, bench, corner, view)
    path.parent.mkdir(parents=True, exist_ok=True)
    data = {"format": RESULT_FORMAT, "bench": bench, "corner": corner, "view": view, "fingerprint": fingerprint,
            "figures": figures}

    # Write beside and rename, so that a run cut short leaves no half file
    partial = path.with_suffix(".partial")
    partial.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    os.replace(partial, path)
    return path


def stored(bench, root, corner, view):
    """Figures of one view of a bench at a corner, as the last `sawband cellbench` stored them.

    A missing or garbled result fails, and so does one made from other decks or netlists than the build holds."""
    spec = _bench(bench)
    path = result_path(root, bench, corner, view)
    again = "; run make cellbench"
    if not path.is_file():
        raise BenchError(f"no stored result {path}{again}")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise BenchError(f"{path} can't be read ({error}){again}") from None
    if not isinstance(data, dict) or data.get("format") != RESULT_FORMAT:
        raise BenchError(f"{path} is not a result of format {RESULT_FORMAT}{again}")
    for key, value in (("bench", bench), ("corner", corner), ("view", view)):
        if data.get(key) != value:
            raise BenchError(f"{path} holds the {key} {data.get(key)!r}, not {value!r}{again}")
    figures = data.get("figures")
    if not isinstance(figures, dict):
        raise BenchError(f"{path} holds no figures{again}")
    missing = [name for name, _, _ in spec["rows"] if name not in figures]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}{again}")
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{path}: {name} is {value!r}, not a finite number{again}")
    if data.get("fingerprint") != view_deck(bench, root, corner, view)[1]:
        raise BenchError(f"{path} was made from other decks, netlists or corners than the build holds now{again}")
    return {name: float(value) for name, value in figures.items()}


def table(bench, figures):
    """reStructuredText table of schematic against extracted."""
    rows = [("figure", "unit", "schematic", "extracted", "change")]
    for name, about, unit in BENCHES[bench]["rows"]:
        schematic = figures["schematic"][name]
        extracted = figures["extracted"][name]
        if abs(schematic) > 1e-12:
            change = f"{100 * (extracted - schematic) / abs(schematic):+.1f} %"
        else:
            change = "n/a"
        rows.append((about, unit, f"{schematic:.4g}", f"{extracted:.4g}", change))
    widths = [max(len(row[i]) for row in rows) for i in range(5)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    for row in rows[1:]:
        out.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    out.append(rule)
    return "\n".join(out)


def document(sections, revision):
    """Text of the cell bench report; sections is a list of (bench, corner, table text)."""
    out = ["Cell benches", "============", "",
           "Each cell is measured on its schematic netlist and on the netlist that ``signoff extract`` writes, at the",
           "corners of the specification and, for the bias cell, at the ss, -40 C, 1.62 V crossing. Admittances are",
           "for one side of the half circuit (y11, y21, y22) or across the pair (G_n, C_n), as the plan's half-circuit",
           "convention defines them.", "",
           "The gyrator transconductor is biased from the bias cell (10 uA reference), with its inputs and outputs at",
           "the bias cell's vcm and its load gates set by an ideal common-mode loop of the bench. The tail current of",
           "one slice is the cell's supply current over the slices that are on; the ``bias_cell`` tables give the copy",
           "that the bias cell makes of it at the same corner. The cross-coupled pair sits at 1.15 V",
           "with a 0.1 uA unit current from a bench reference. The bias cell drives a gyrator (base slices on), the",
           "input stage and the negative conductance (qcode 15), each with its nodes held at the bias cell's own vcm",
           "and its loads off, so every tail runs at the drain voltage that the top gives it. The varactor bank is",
           "driven across ap and an with its common mode at 2/3 of the supply, at 1.62 V and at 1.98 V in turn, and its",
           "steps are taken between adjacent codes of all 64. The common-mode loop benches join every cell as the",
           "top will (both loops closed, the 0.25 pF loads, the input stage driven from a copy of vcm); their",
           "extracted column swaps every cell for its extracted netlist. The loop gain is broken at each amplifier's",
           "output by double injection, and the step is 20 mV on one loop's reference at a time. Both benches start",
           "every operating point from nodesets near its solution and solve with ngspice's KLU at a relative",
           "tolerance of 1e-5, and the step bench bounds its time step to 4 ns.", "",
           f"These tables are generated by ``sawband cellbench --table`` (``make cellbench``) at revision {revision},",
           "from ngspice runs with the models, temperature and supply of each corner. Regenerate the file after a",
           "change of sizes or layout. Each run also stores its figures under ``build/cellbench``, where the tests",
           "read them.", ""]
    benches = []
    for bench, corner, text in sections:
        if bench not in benches:
            benches.append(bench)
            title = f"``{bench}``"
            out += [title, "-" * len(title), ""]
        out += [corner, "~" * len(corner), "", text, ""]
    return "\n".join(out)

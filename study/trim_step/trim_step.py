# Trim transient step and solver
import argparse
import queue
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from sawband import resonance, supply  # noqa: E402

SCRATCH = ROOT / "build" / "scratch" / "trim_step"
BENCH_DECK = ROOT / "build" / "bench" / "trim.spice"
KICK = 5e-7
STOP = 4.05e-6
STEPS_NS = (1, 1.25, 1.5, 2, 2.5)
CORES = (4, 5, 6, 7)
MINUTES = 20

# Trimmed codes (gcode, fcode, qcode) from earlier trim runs
CODES = {"tt": (5, 1, 3), "slow_hot": (10, 15, 4), "fast_cold": (3, 24, 3)}

# Extra conditions where KLU was seen to stop, run at the tt codes
EXTRA_CORNERS = {
    "ff_typical_high": {"process": "ff", "vdd": 1.8, "temp": 27, "res": "high", "cap": "high"},
    "ss_cold": {"process": "ss", "vdd": 1.62, "temp": -40},
}

SOLVERS = {"sparse": "", "klu": ".option klu", "klu_cshunt": ".option klu cshunt=1e-18"}

# Limits of the rules
DECAY_TOLERANCE = 0.02
KLU_TOLERANCE = 0.01
FIGURES = ("decay_per_us", "cm_decay_per_us", "ring_ratio", "cm_ring_ratio")


def step_name(step_ns):
    return f"{step_ns:g}".replace(".", "p") + "n"


def bench_name(corner, step_ns, solver):
    return f"trim_{corner}_{step_name(step_ns)}_{solver}"


def runs():
    """(corner, step, solver) of every run of the study."""
    wanted = [(corner, step, solver) for corner in CODES for solver in SOLVERS for step in STEPS_NS]
    wanted += [(corner, 1, solver) for corner in EXTRA_CORNERS for solver in SOLVERS]
    return wanted


def bits(code, count):
    return [(code >> bit) & 1 for bit in range(count)]


# Control block of a study deck
def control(step_ns, solver):
    step = f"{step_ns:g}n"
    lines = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set filetype=ascii",
        "* operating point at the fixed codes, printed under both of the bench's names",
        "op",
        "write trim_op.raw",
    ]
    for prefix in ("", "final_"):
        lines += [
            f"let {prefix}vdd_v = v(vdd)",
            f"let {prefix}vcm_v = v(vcm)",
            f"let {prefix}cm_a_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))",
            f"let {prefix}cm_b_mv = 1000 * ((v(xdut.bp) + v(xdut.bn)) / 2 - v(vcm))",
            f"let {prefix}vload_a_v = v(xdut.vla)",
            f"let {prefix}vload_b_v = v(xdut.vlb)",
            f"let {prefix}idd_ua = -1e6 * i(vdd)",
            f"print {prefix}vdd_v {prefix}vcm_v {prefix}cm_a_mv {prefix}cm_b_mv {prefix}vload_a_v "
            f"{prefix}vload_b_v {prefix}idd_ua",
        ]
    lines += [
        "destroy all",
        "* the trimmed response, as the bench writes it",
        "ac lin 201 23e6 27e6",
        "let h = v(outp) - v(outn)",
        "wrdata trim_ac.data h",
        "let hi = imag(h)",
        "meas ac fc_trimmed when hi=0 cross=1",
        'set fx = "$&fc_trimmed"',
        "destroy",
        "* a 13-point response for the solver comparison",
        "ac lin 13 22e6 28e6",
        "let h = v(outp) - v(outn)",
        "wrdata step_ac13.data h",
        "destroy",
        "* ring-down under study",
        f"tran {step} {STOP * 1e6:g}u 0 {step}",
        "let vd = v(outp) - v(outn)",
        "let vc = (v(outp) + v(outn)) / 2",
        "let vcb = (v(xdut.bp) + v(xdut.bn)) / 2",
        "wrdata trim_tran.data vd vc vcb",
        "* input-referred noise at the centre frequency",
        "noise v(outp,outn) vd lin 1 $fx $fx",
        "setplot noise1",
        "let vn_nv = 1e9 * inoise_spectrum",
        "print vn_nv",
    ]

    # Repeat the noise on Sparse 1.3, because ngspice refuses a noise analysis under KLU
    if solver != "sparse":
        lines += [
            "* the same noise after a switch back to Sparse 1.3",
            "option sparse",
            "noise v(outp,outn) vd lin 1 $fx $fx",
            "setplot noise1",
            "let vn_switched_nv = 1e9 * inoise_spectrum",
            "print vn_switched_nv",
        ]
    lines += ["rusage all", ".endc"]
    return lines


def study_deck(corner, step_ns, solver):
    """The bench's deck with fixed codes, the step under study and the solver option."""
    text = BENCH_DECK.read_text()
    gcode, fcode, qcode = CODES.get(corner, CODES["tt"])

    # Set the codes
    gbits = bits(gcode, 4)
    text, count = re.subn(r"^\.param g0=0 g1=0 g2=0 g3=0$",
                          ".param " + " ".join(f"g{bit}={value}" for bit, value in enumerate(gbits)),
                          text, flags=re.M)
    if count != 1:
        raise SystemExit(f"{BENCH_DECK}: no single '.param g0=0 ...' line")
    for letter, code, width in (("f", fcode, 6), ("q", qcode, 4)):
        for bit, value in enumerate(bits(code, width)):
            pattern = rf"^(E{letter}{bit} {letter}code\[{bit}\] GND vdd GND) 0$"
            text, count = re.subn(pattern, rf"\g<1> {value}", text, flags=re.M)
            if count != 1:
                raise SystemExit(f"{BENCH_DECK}: no single source line for {letter}code bit {bit}")

    # Replace the control block
    start, end = text.index("\n.control\n") + 1, text.index("\n.endc\n") + len("\n.endc\n")
    block = control(step_ns, solver)
    if SOLVERS[solver]:
        block.insert(0, SOLVERS[solver])
    return text[:start] + "\n".join(block) + "\n" + text[end:]


def config():
    """A scratch configuration with the extra corners and one bench a run."""
    library = (ROOT / "signoff" / "resonator.toml").read_text()
    start = library.index("[library]")
    end = library.index("# Resonator benches")
    lines = ['include = "signoff/resonator.limits.toml"', 'name = "trim_step"', "", library[start:end].rstrip(), ""]
    for name, corner in EXTRA_CORNERS.items():
        lines += ["[[corner]]", f'name = "{name}"']
        lines += [f"{key} = {value!r}".replace("'", '"') for key, value in corner.items()]
        lines.append("")
    for corner, step_ns, solver in runs():
        name = bench_name(corner, step_ns, solver)
        lines += ["[[bench]]", f'name = "{name}"', f'deck = "build/scratch/trim_step/decks/{name}.spice"',
                  'post = "python3 -m sawband measure trim --kick 5e-7"', f"minutes = {MINUTES}", ""]
    return "\n".join(lines)


def write_inputs():
    (SCRATCH / "decks").mkdir(parents=True, exist_ok=True)
    (SCRATCH / "trim_step.toml").write_text(config())
    for corner, step_ns, solver in runs():
        path = SCRATCH / "decks" / f"{bench_name(corner, step_ns, solver)}.spice"
        path.write_text(study_deck(corner, step_ns, solver))


# Runs
def run_one(item, cores):
    corner, step_ns, solver = item
    name = bench_name(corner, step_ns, solver)
    out = SCRATCH / "runs" / name
    shutil.rmtree(out, ignore_errors=True)
    core = cores.get()
    try:
        print(f"start {name} on core {core}", flush=True)
        begin = time.monotonic()
        command = ["taskset", "-c", str(core), "signoff", "sim", str(SCRATCH / "trim_step.toml"), name,
                   "--corner", corner, "--samples", "0", "--out", str(out)]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        wall = time.monotonic() - begin
    finally:
        cores.put(core)
    out.mkdir(parents=True, exist_ok=True)
    (out / "signoff_sim.out").write_text(result.stdout + result.stderr + f"\nexit {result.returncode}\n"
                                         f"wall {wall:.1f} s\n")
    print(f"done {name}: exit {result.returncode}, {wall:.0f} s", flush=True)


def run_all(items, jobs):
    cores = queue.Queue()
    for core in CORES[:jobs]:
        cores.put(core)
    with ThreadPoolExecutor(jobs) as pool:
        list(pool.map(lambda item: run_one(item, cores), items))


# Figures of one run
def log_of(folder):
    logs = sorted(folder.rglob("*.log"), key=lambda path: path.stat().st_size, reverse=True)
    texts = [path.read_text(errors="replace") for path in logs]
    for text in texts:
        if "Total analysis time" in text or "Using " in text:
            return text
    return texts[0] if texts else ""


def number(pattern, text):
    match = re.search(pattern, text, flags=re.M)
    return float(match.group(1)) if match else None


def find(folder, name):
    found = sorted(folder.rglob(name))
    return found[0] if found else None


def measure(item):
    corner, step_ns, solver = item
    name = bench_name(corner, step_ns, solver)
    folder = SCRATCH / "runs" / name
    result = {"name": name, "corner": corner, "step": step_ns, "solver": solver, "error": None}
    if not folder.is_dir():
        result["error"] = "not run"
        return result
    text = log_of(folder)
    wall = number(r"^wall ([0-9.]+) s", (folder / "signoff_sim.out").read_text()) \
        if (folder / "signoff_sim.out").is_file() else None
    result.update(
        wall_s=wall,
        elapsed_s=number(r"Total elapsed time \(seconds\) = +([0-9.eE+-]+)", text),
        total_s=number(r"Total analysis time \(seconds\) = +([0-9.eE+-]+)", text),
        tran_s=number(r"Transient analysis time = +([0-9.eE+-]+)", text),
        points=number(r"Transient timepoints = +([0-9]+)", text),
        rejected=number(r"Rejected timepoints = +([0-9]+)", text),
        vn_nv=number(r"^vn_nv = +([0-9.eE+-]+)", text),
        vn_switched_nv=number(r"^vn_switched_nv = +([0-9.eE+-]+)", text),
        solver_used=re.findall(r"Using (KLU|SPARSE 1\.3) as Direct Linear Solver", text),
        stops=[line.strip() for line in text.splitlines()
               if re.search(r"[Tt]imestep too small|singular|Error", line)][:6],
    )

    # Ring-down figures, as the bench's post step takes them
    tran = find(folder, "trim_tran.data")
    ac = find(folder, "trim_ac.data")
    try:
        if tran is None or ac is None:
            raise resonance.ResonanceError("no trim_tran.data or trim_ac.data")
        figures = resonance.trim_figures(ac, tran, KICK, common=("vc", "vcb")).figures()
        result.update(figures)
    except resonance.ResonanceError as error:
        result["error"] = str(error)
    if tran is not None:
        result["op"] = operating_point(tran.parent)
        result["ac13"] = ac13(tran.parent)
    return result


def operating_point(folder):
    path = folder / "trim_op.raw"
    if not path.is_file():
        return None
    return {name: value for name, value in supply.read_raw(path).items()}


def ac13(folder):
    path = folder / "step_ac13.data"
    if not path.is_file():
        return None
    vectors = resonance.read_wrdata(path)
    return vectors["h"]


# Comparisons
def change(value, reference):
    if value is None or reference is None or reference == 0:
        return None
    return (value - reference) / abs(reference)


def step_rule(result, reference):
    """Both decay rates within 2 % of the 1 ns run and neither ring ratio below it."""
    if result.get("error") or reference.get("error"):
        return False
    decays = all(abs(change(result[key], reference[key])) <= DECAY_TOLERANCE
                 for key in ("decay_per_us", "cm_decay_per_us"))
    ratios = all(result[key] >= reference[key] for key in ("ring_ratio", "cm_ring_ratio"))
    return decays and ratios


def solver_rule(result, reference):
    """Every figure within 1 % of the default solver's at the same step."""
    if result.get("error") or reference.get("error"):
        return False
    return all(abs(change(result[key], reference[key])) <= KLU_TOLERANCE for key in FIGURES)


def op_difference(result, reference):
    """Largest difference of any node voltage and of the supply current between two operating points."""
    if not result.get("op") or not reference.get("op"):
        return None, None
    nodes = [name for name in reference["op"] if name.startswith("v(") and name in result["op"]]
    volts = max(abs(result["op"][name] - reference["op"][name]) for name in nodes)
    current = change(result["op"].get("i(vdd)"), reference["op"].get("i(vdd)"))
    return volts, current


def ac_difference(result, reference):
    if result.get("ac13") is None or reference.get("ac13") is None:
        return None
    return float(np.max(np.abs(result["ac13"] - reference["ac13"]) / np.abs(reference["ac13"])))


# Report
def cell(value, digits=4):
    return "-" if value is None else f"{value:.{digits}g}"


def percent(value):
    return "-" if value is None else f"{100 * value:+.2f} %"


def table(results, corner):
    rows = [r for r in results if r["corner"] == corner]
    reference = next(r for r in rows if r["step"] == 1 and r["solver"] == "sparse")
    lines = ["| step | solver | decay_per_us | change | cm_decay_per_us | change | ring_ratio | change | "
             "cm_ring_ratio | change | vn_nv | transient | total | elapsed | wall | rule |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in rows:
        if result.get("error"):
            verdict = f"fails: {result['error']}"
        elif result["solver"] == "sparse":
            verdict = "reference" if result["step"] == 1 else ("met" if step_rule(result, reference) else "not met")
        else:
            same = next(r for r in rows if r["step"] == result["step"] and r["solver"] == "sparse")
            parts = ["within 1 %" if solver_rule(result, same) else "not within 1 %"]
            if result["step"] != 1:
                parts.append("step rule " + ("met" if step_rule(result, reference) else "not met"))
            verdict = ", ".join(parts)
        figures = []
        for key in FIGURES:
            figures += [cell(result.get(key)), percent(change(result.get(key), reference.get(key)))]
        vn = result.get("vn_nv") if result.get("vn_nv") is not None else result.get("vn_switched_nv")
        lines.append(f"| {result['step']:g} ns | {result['solver']} | " + " | ".join(figures) +
                     f" | {cell(vn)} | {cell(result.get('tran_s'), 3)} s | {cell(result.get('total_s'), 3)} s | "
                     f"{cell(result.get('elapsed_s'), 3)} s | {cell(result.get('wall_s'), 3)} s | {verdict} |")
    return "\n".join(lines)


def solver_table(results):
    lines = ["| corner | step | solver | solver used | op: largest node difference | op: idd change | "
             "13-point ac: largest change | vn under KLU | vn after switch to Sparse | change against Sparse |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        if result["solver"] == "sparse":
            continue
        reference = next(r for r in results if r["corner"] == result["corner"] and r["step"] == result["step"]
                         and r["solver"] == "sparse")
        volts, current = op_difference(result, reference)
        used = "then ".join(dict.fromkeys(result.get("solver_used") or ["-"]))
        lines.append(f"| {result['corner']} | {result['step']:g} ns | {result['solver']} | {used} | "
                     f"{'-' if volts is None else f'{volts * 1e6:.3g} uV'} | {percent(current)} | "
                     f"{percent(ac_difference(result, reference))} | {cell(result.get('vn_nv'))} | "
                     f"{cell(result.get('vn_switched_nv'))} | "
                     f"{percent(change(result.get('vn_switched_nv'), reference.get('vn_nv')))} |")
    return "\n".join(lines)


def report(results):
    corners = list(CODES) + list(EXTRA_CORNERS)
    for corner in corners:
        print(f"\n### {corner}\n")
        print(table(results, corner))
    print("\n### Solver checks\n")
    print(solver_table(results))
    print("\n### Stops and errors\n")
    for result in results:
        if result.get("error") or result.get("stops"):
            print(f"- {result['name']}: {result.get('error') or ''} {'; '.join(result.get('stops') or [])}")

    # Largest step that meets the rule at the three corners
    passing = []
    for step_ns in STEPS_NS[1:]:
        verdicts = []
        for corner in CODES:
            rows = [r for r in results if r["corner"] == corner and r["solver"] == "sparse"]
            reference = next(r for r in rows if r["step"] == 1)
            verdicts.append(step_rule(next(r for r in rows if r["step"] == step_ns), reference))
        if all(verdicts):
            passing.append(step_ns)
    print(f"\nsteps that meet the rule at every corner: {', '.join(f'{s:g} ns' for s in passing) or 'none'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--measure-only", action="store_true", help="read the run folders without running")
    parser.add_argument("--only", action="append", help="run only the benches whose name holds this text")
    parser.add_argument("--jobs", type=int, default=len(CORES), help="runs at once, one core each")
    args = parser.parse_args()
    if not BENCH_DECK.is_file():
        raise SystemExit(f"no {BENCH_DECK}; build it with 'make decks' first")

    write_inputs()
    items = runs()
    if not args.measure_only:
        wanted = [item for item in items if not args.only or any(text in bench_name(*item) for text in args.only)]

        # Start the finest steps first, which take longest
        wanted.sort(key=lambda item: item[1])
        print(f"running {len(wanted)} benches, {args.jobs} at once", flush=True)
        run_all(wanted, min(args.jobs, len(CORES)))
    results = [measure(item) for item in items]
    report(results)


if __name__ == "__main__":
    main()

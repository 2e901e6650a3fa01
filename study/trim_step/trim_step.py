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
STEPS_NS = (1, 1.1, 1.25, 1.5, 2, 2.5)
CORES = (4, 5, 6, 7)
MINUTES = 20

# Trimmed codes (gcode, fcode, qcode) from earlier trim runs
CODES = {"tt": (5, 1, 3), "slow_hot": (10, 15, 4), "fast_cold": (3, 24, 3)}

# Extra conditions, run at the tt codes: two where KLU was seen to stop, and the Monte Carlo supply
EXTRA_CORNERS = {
    "ff_typical_high": {"process": "ff", "vdd": 1.8, "temp": 27, "res": "high", "cap": "high"},
    "ss_cold": {"process": "ss", "vdd": 1.62, "temp": -40},
    "tt_low": {"process": "tt", "vdd": 1.62, "temp": 27},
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
        "* a centre outside the sweep (the extra corners) takes the noise at 25 MHz",
        "set fx = 25e6",
        "if hi[0] * hi[200] < 0",
        "meas ac fc_trimmed when hi=0 cross=1",
        'set fx = "$&fc_trimmed"',
        "end",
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
def run_one(item, cores, runs_dir):
    corner, step_ns, solver = item
    name = bench_name(corner, step_ns, solver)
    out = runs_dir / name
    shutil.rmtree(out, ignore_errors=True)
    core = cores.get()
    try:
        print(f"start {name} on core {core}", flush=True)
        begin = time.monotonic()
        command = ["taskset", "-c", str(core), "signoff", "sim", str(SCRATCH / "trim_step.toml"), name,
                   "--corner", corner, "--samples", "0", "--out", str(out)]
        # Every KLU run exits 1, because ngspice refuses its noise line; its files are read all the same
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        wall = time.monotonic() - begin
    finally:
        cores.put(core)
    out.mkdir(parents=True, exist_ok=True)
    (out / "signoff_sim.out").write_text(result.stdout + result.stderr + f"\nexit {result.returncode}\n"
                                         f"wall {wall:.1f} s\n")
    print(f"done {name}: exit {result.returncode}, {wall:.0f} s", flush=True)


def run_all(items, jobs, runs_dir):
    cores = queue.Queue()
    for core in CORES[:jobs]:
        cores.put(core)
    with ThreadPoolExecutor(jobs) as pool:
        list(pool.map(lambda item: run_one(item, cores, runs_dir), items))


# Figures of one run
def number(pattern, text):
    match = re.search(pattern, text, flags=re.M)
    return float(match.group(1)) if match else None


def ring_down(tran):
    """The four ring-down figures, as trim_figures takes them, for a run whose AC has no -3 dB band."""
    time, vd, *traces = resonance.read_trim_tran(tran, ("vd", "vc", "vcb"))
    if time[-1] - KICK < resonance.MIN_RUN * (1 - resonance.SLACK):
        raise resonance.ResonanceError(f"the run ends {(time[-1] - KICK) * 1e6:.6g} us after the kick")
    ratio, rate = resonance.envelope(time, vd, KICK)
    rings = [resonance.envelope(time, trace, KICK) for trace in traces]
    return {"ring_ratio": ratio, "cm_ring_ratio": max(ring[0] for ring in rings), "decay_per_us": rate,
            "cm_decay_per_us": min(ring[1] for ring in rings)}


def measure(item, runs_dir):
    corner, step_ns, solver = item
    name = bench_name(corner, step_ns, solver)
    folder = runs_dir / name
    if not folder.is_dir():
        return None
    result = {"name": name, "corner": corner, "step": step_ns, "solver": solver, "error": None, "notes": []}
    logs = sorted(folder.glob("spec/*/*/run.log"))
    if not logs:
        result["error"] = "no run log"
        return result
    run = logs[0].parent
    text = logs[0].read_text(errors="replace")
    sim = folder / "signoff_sim.out"
    result.update(
        wall_s=number(r"^wall ([0-9.]+) s", sim.read_text()) if sim.is_file() else None,
        elapsed_s=number(r"Total elapsed time \(seconds\) = +([0-9.eE+-]+)", text),
        total_s=number(r"Total analysis time \(seconds\) = +([0-9.eE+-]+)", text),
        tran_s=number(r"Transient analysis time = +([0-9.eE+-]+)", text),
        points=number(r"Transient timepoints = +([0-9]+)", text),
        vn_nv=number(r"^vn_nv = +([0-9.eE+-]+)", text),
        vn_switched_nv=number(r"^vn_switched_nv = +([0-9.eE+-]+)", text),
        klu_noise_refused="Noise simulation is not (yet) supported with 'option KLU'" in text,
        op=supply.read_raw(run / "trim_op.raw") if (run / "trim_op.raw").is_file() else None,
        ac13=resonance.read_wrdata(run / "step_ac13.data")["h"] if (run / "step_ac13.data").is_file() else None,
    )

    # A transient that ngspice gave up on voids the run, however much of it was written
    stop = re.search(r"TRAN: +Timestep too small; (.*)", text)
    if stop or "tran simulation(s) aborted" in text:
        result["error"] = "transient stopped: " + (stop.group(1).strip() if stop else "aborted")
        return result

    # Take the figures as the bench's post step does, or the ring-down alone where the AC has no band
    try:
        figures = resonance.trim_figures(run / "trim_ac.data", run / "trim_tran.data", KICK, common=("vc", "vcb"))
        result.update(figures.figures(), fc_mhz=figures.fc_hz / 1e6)
    except resonance.ResonanceError as error:
        result["notes"].append(f"AC: {error}")
        try:
            result.update(ring_down(run / "trim_tran.data"))
        except resonance.ResonanceError as error:
            result["error"] = str(error)
    return result


# Comparisons
def change(value, reference):
    if value is None or reference is None or reference == 0:
        return None
    return (value - reference) / abs(reference)


def usable(*results):
    return all(result and not result.get("error") and "decay_per_us" in result for result in results)


def step_rule(result, reference):
    """Both decay rates within 2 % of the 1 ns run and neither ring ratio below it."""
    if not usable(result, reference):
        return False
    decays = all(abs(change(result[key], reference[key])) <= DECAY_TOLERANCE
                 for key in ("decay_per_us", "cm_decay_per_us"))
    ratios = all(result[key] >= reference[key] for key in ("ring_ratio", "cm_ring_ratio"))
    return decays and ratios


def solver_rule(result, reference):
    """Every figure within 1 % of the default solver's at the same step."""
    if not usable(result, reference):
        return False
    return all(abs(change(result[key], reference[key])) <= KLU_TOLERANCE for key in FIGURES)


def op_difference(result, reference):
    """Largest difference of any node voltage between two operating points, and the change of the supply current."""
    if result.get("op") is None or reference.get("op") is None:
        return None, None
    nodes = [name for name in reference["op"] if name.startswith("v(") and name in result["op"]]
    volts = max(abs(result["op"][name] - reference["op"][name]) for name in nodes)
    return volts, change(result["op"].get("i(vdd)"), reference["op"].get("i(vdd)"))


def ac_difference(result, reference):
    if result.get("ac13") is None or reference.get("ac13") is None:
        return None
    return float(np.max(np.abs(result["ac13"] - reference["ac13"]) / np.abs(reference["ac13"])))


def pick(results, corner, step_ns, solver):
    return next((r for r in results if r["corner"] == corner and r["step"] == step_ns and r["solver"] == solver),
                None)


def verdict(result, results):
    reference = pick(results, result["corner"], 1, "sparse")
    if result.get("error"):
        return "fails: " + result["error"]
    if not usable(reference):
        return "no 1 ns reference"
    parts = []
    if result["solver"] != "sparse":
        same = pick(results, result["corner"], result["step"], "sparse")
        if not same:
            parts.append("no Sparse run at this step")
        else:
            parts.append("within 1 % of Sparse" if solver_rule(result, same) else "not within 1 % of Sparse")
    if result["step"] != 1:
        parts.append("step rule " + ("met" if step_rule(result, reference) else "not met"))
    return ", ".join(parts) or "reference"


# Report
def cell(value, digits=4):
    return "-" if value is None else f"{value:.{digits}g}"


def percent(value):
    return "-" if value is None else f"{100 * value:+.2f} %"


def seconds(value):
    return "-" if value is None else f"{value:.1f}"


def table(results, corner):
    reference = pick(results, corner, 1, "sparse") or {}
    lines = ["| step | solver | decay_per_us | change | cm_decay_per_us | change | ring_ratio | change | "
             "cm_ring_ratio | change | transient (s) | total (s) | elapsed (s) | wall (s) | rule |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in (r for r in results if r["corner"] == corner):
        figures = []
        for key in FIGURES:
            figures += [cell(result.get(key)), percent(change(result.get(key), reference.get(key)))]
        lines.append(f"| {result['step']:g} ns | {result['solver']} | " + " | ".join(figures) +
                     f" | {seconds(result.get('tran_s'))} | {seconds(result.get('total_s'))} | "
                     f"{seconds(result.get('elapsed_s'))} | {seconds(result.get('wall_s'))} | "
                     f"{verdict(result, results)} |")
    return "\n".join(lines)


def solver_table(results):
    lines = ["| corner | solver | op: largest node difference | op: idd change | 13-point ac: largest change | "
             "fc | vn under KLU | vn after option sparse | change |",
             "|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        if result["solver"] == "sparse" or result["step"] != 1:
            continue
        reference = pick(results, result["corner"], 1, "sparse") or {}
        volts, current = op_difference(result, reference)
        vn = "refused" if result.get("klu_noise_refused") else cell(result.get("vn_nv"))
        fc = "-"
        if result.get("fc_mhz") is not None and reference.get("fc_mhz") is not None:
            fc = f"{result['fc_mhz']:.4f} against {reference['fc_mhz']:.4f} MHz"
        lines.append(f"| {result['corner']} | {result['solver']} | "
                     f"{'-' if volts is None else f'{volts * 1e9:.2g} nV'} | {percent(current)} | "
                     f"{percent(ac_difference(result, reference))} | {fc} | {vn} | "
                     f"{cell(result.get('vn_switched_nv'))} | "
                     f"{percent(change(result.get('vn_switched_nv'), reference.get('vn_nv')))} |")
    return "\n".join(lines)


def report(results):
    corners = [name for name in list(CODES) + list(EXTRA_CORNERS) if any(r["corner"] == name for r in results)]
    for corner in corners:
        print(f"\n### {corner}\n")
        print(table(results, corner))
    print("\n### Solver checks at 1 ns\n")
    print(solver_table(results))
    print("\n### Notes\n")
    for result in results:
        for note in result["notes"]:
            print(f"- {result['name']}: {note}")

    # Largest step that meets the rule at the three corners
    passing = [step_ns for step_ns in STEPS_NS[1:]
               if all(step_rule(pick(results, corner, step_ns, "sparse"), pick(results, corner, 1, "sparse"))
                      for corner in CODES)]
    print(f"\nsteps that meet the step rule at {', '.join(CODES)}: "
          f"{', '.join(f'{step:g} ns' for step in passing) or 'none'}")
    for solver in SOLVERS:
        if solver != "sparse":
            meets = all(solver_rule(pick(results, corner, 1, solver), pick(results, corner, 1, "sparse"))
                        for corner in CODES)
            print(f"{solver} at 1 ns within 1 % of Sparse at {', '.join(CODES)}: {'yes' if meets else 'no'}")


def main():
    parser = argparse.ArgumentParser(description="Trim bench transient step and solver study")
    parser.add_argument("--measure-only", action="store_true", help="read the run folders without running")
    parser.add_argument("--only", action="append", help="run only the benches whose name holds this text")
    parser.add_argument("--jobs", type=int, default=len(CORES), help="runs at once, one core each")
    parser.add_argument("--runs", default="runs", help="folder of the run folders, under the scratch folder")
    args = parser.parse_args()
    if not BENCH_DECK.is_file():
        raise SystemExit(f"no {BENCH_DECK}; build it with 'make decks' first")

    write_inputs()
    items = runs()
    runs_dir = SCRATCH / args.runs
    if not args.measure_only:
        wanted = [item for item in items if not args.only or any(text in bench_name(*item) for text in args.only)]

        # Start the finest steps first, which take longest
        wanted.sort(key=lambda item: item[1])
        print(f"running {len(wanted)} benches, {args.jobs} at once", flush=True)
        run_all(wanted, min(args.jobs, len(CORES)), runs_dir)
    report([result for result in (measure(item, runs_dir) for item in items) if result])


if __name__ == "__main__":
    main()

"""ngspice runs in their own folders."""

import os
import re
import shutil
import subprocess
from pathlib import Path

MODEL_LIB = "libs.tech/combined/sky130.lib.spice"
INIT = ("set num_threads=1", "set ngbehavior=hsa", "set skywaterpdk")
CORNERS = {"tt": "tt", "slow_hot": "ss", "fast_cold": "ff"}
RESULT = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERRORS = re.compile(r"^(?:Error|ERROR)\b|\berror:|could not find a valid modelname|"
                    r"doAnalyses: .*|simulation\(s\) aborted|Timestep too small|no such vector", re.M)


# The kit varactor's charge expression takes log(cosh(v / slope)) and overflows while the operating point is
# iterated far from its solution; ngspice then falls back to gmin stepping. Benches that hold varactors accept
# this one message, and must check that the operating point they get is physical.
VARACTOR_OVERFLOW = re.compile(r"^Error: [-+]?[\d.]+(?:[eE][-+]?\d+)? out of range for cosh\n\s*in line b\.\S+\.bcg[ \t]*$",
                               re.M)


# ngspice's notes when Newton's method fails at an operating point and it falls back to a continuation
STEPPING_START = re.compile(r"Starting (?:dynamic gmin|true gmin|spice3 gmin|source) stepping")
STEPPING_END = re.compile(r"(?:stepping completed|[Ss]ource stepping failed)")


class SpiceError(Exception):
    """An ngspice run that failed or printed something that can't be read."""


def model_lib(process):
    """The .lib line of the kit's models for a process corner."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    pdk = os.environ.get("PDK", "sky130A")
    path = Path(root) / pdk / MODEL_LIB
    if not path.is_file():
        raise SpiceError(f"no model library at {path}")
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise SpiceError(f"unknown process corner {process!r}")
    return f".lib {path} {process}"


def run(deck_text, folder, timeout=None, varactor_overflow=False):
    """Run a deck in batch with one thread in a fresh folder; return the stdout text.

    Runs are bounded by the iteration limits of their decks; timeout (s) is only for callers that need one.
    With varactor_overflow, the kit varactor's overflow message is accepted and nothing else."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return run_in(deck_text, folder, "deck.spice", "ngspice.out", timeout=timeout,
                  varactor_overflow=varactor_overflow)


def run_in(deck_text, folder, deck_name, log_name, init=INIT, timeout=None, varactor_overflow=False, merge=False):
    """Run a deck in batch with one thread in a folder that keeps its other files; return the log text.

    With merge, ngspice's notes on standard error stay in place among its output, so that a stepped operating
    point can be found in the log."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    if not folder.is_dir():
        raise SpiceError(f"no run folder {folder}")
    (folder / ".spiceinit").write_text("".join(f"{line}\n" for line in init))
    deck = folder / deck_name
    deck.write_text(deck_text)
    try:
        # Flush ngspice's output a line at a time where its notes share the stream, so they keep their place
        command = ["ngspice", "-b", deck.name]
        if merge and shutil.which("stdbuf"):
            command = ["stdbuf", "-oL", *command]
        done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT if merge else subprocess.PIPE, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice timed out after {timeout} s in {folder}") from None
    output = done.stdout + (done.stderr or "")
    (folder / log_name).write_text(output)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited {done.returncode} in {folder}:\n{_tail(output)}")
    checked = VARACTOR_OVERFLOW.sub("", output) if varactor_overflow else output
    error = ERRORS.search(checked)
    if error:
        raise SpiceError(f"ngspice reported '{error.group(0).strip()}' in {folder}:\n{_tail(output)}")
    return output


def stepped_points(output):
    """Operating points of an ngspice log that needed gmin or source stepping.

    A point whose gmin stepping fails goes on to source stepping, which counts as the same point."""
    count, stepping = 0, False
    for line in output.splitlines():
        if STEPPING_START.search(line):
            count += not stepping
            stepping = True
        elif STEPPING_END.search(line):
            stepping = False
    return count


def results(output, names):
    """Values printed as 'name = number' for each of names; a missing or doubled name fails."""
    found = {}
    for line in output.splitlines():
        match = RESULT.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise SpiceError(f"'{match.group(1)}' is printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"ngspice printed no value for {', '.join(missing)}")
    return found


def _tail(text, lines=20):
    return "\n".join(text.splitlines()[-lines:])

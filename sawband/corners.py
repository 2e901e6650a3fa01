"""Corners of the specification and their model headers."""

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS_FILE = Path("signoff/resonator.limits.toml")
CROSSINGS_FILE = Path("design/corners.toml")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_LEVELS = {None: "nom", "typical": "nom", "high": "high", "low": "low"}


class CornerError(Exception):
    """A corner that can't be read or modelled."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


def load(path=LIMITS_FILE):
    """The corners of the limits file, in its order."""
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"{path}: no such limits file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None
    corners = []
    for entry in data.get("corner", []):
        try:
            name, process = entry["name"], entry["process"]
            vdd, temp = float(entry["vdd"]), float(entry["temp"])
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')} lacks or garbles {error}") from None
        if process not in PROCESSES:
            raise CornerError(f"{path}: corner {name} has unknown process {process!r}")
        levels = []
        for key in ("res", "cap"):
            if entry.get(key) not in PASSIVE_LEVELS:
                raise CornerError(f"{path}: corner {name} has unknown {key} {entry.get(key)!r}")
            levels.append(PASSIVE_LEVELS[entry.get(key)])
        corners.append(Corner(name, process, vdd, temp, *levels))
    if not corners:
        raise CornerError(f"{path}: no [[corner]]")
    return corners


def find(name, path=LIMITS_FILE, crossings=None):
    """A corner of the limits file, or of the crossings file when one is given."""
    found = load(path) + (load(crossings) if crossings is not None else [])
    for corner in found:
        if corner.name == name:
            return corner
    raise CornerError(f"no corner named {name!r} in {path}" + (f" or {crossings}" if crossings else ""))


def model_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set")
    folder = Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"
    if not (folder / "sky130.lib.spice").is_file():
        raise CornerError(f"no combined model library in {folder}")
    return folder


def header(corner):
    """Model and temperature lines for a corner.

    The kit's library section of the transistor process is copied with its resistor and capacitor
    parameters swapped for the corner's own, because the kit pairs every process with typical passives.
    """
    folder = model_dir()
    text = (folder / "sky130.lib.spice").read_text()
    match = re.search(rf"^\.lib {corner.process}\n(.*?)^\.endl {corner.process}$", text, re.S | re.M)
    if not match:
        raise CornerError(f"the model library has no section {corner.process}")
    passive = {"nom": "typical", "high": "high", "low": "low"}
    swaps = {"parameters_res_nom": f"parameters_res_{corner.res}",
             "parameters_cap_nom": f"parameters_cap_{corner.cap}",
             "res_typical__cap_typical": f"res_{passive[corner.res]}__cap_{passive[corner.cap]}"}
    lines = []
    for line in match.group(1).splitlines():
        include = re.match(r"\.include\s+(\S+)", line)
        if include:
            name = include.group(1).strip("\"'")
            for old, new in swaps.items():
                name = name.replace(old, new)
            path = (folder / name).resolve()
            if not path.is_file():
                raise CornerError(f"the model file {path} is missing")
            line = f".include {path}"
        lines.append(line)
    lines.append(f".temp {corner.temp:g}")
    return "\n".join(lines)

"""Resonator supply bench figures."""

import math
import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cmloop, netlist, resonance, spice

TOP = "resonator"
PREFIX = "xdut"
RAW = "supply.raw"
LOG = "run.log"
NETLIST = "cells.spice"
KIT = "sky130_fd_pr__"
GROUND = "0"
NODE_A = ("outp", "outn")
NODE_B = ("bp", "bn")
INPUT = ("inp", "inn")
SIGNAL_NETS = set(NODE_A + NODE_B + INPUT)

# Gate and drain nets of each group of pairs, where nc's drains are the outputs crossed over
GROUPS = {"fwd": (NODE_A, NODE_B), "fb": (NODE_B, NODE_A), "input": (INPUT, NODE_A), "nc": (NODE_A, NODE_A)}
TOKEN = re.compile(r"(?:[^\s'\"{]+|'[^']*'|\"[^\"]*\"|\{[^}]*\})+")


class SupplyError(Exception):
    """A supply bench result that is missing, garbled or can't give a figure."""


@dataclass(frozen=True)
class Device:
    """A kit device with its ngspice instance path and its terminal nets named as in the top."""

    path: str
    model: str
    nets: tuple
    multiplier: float

    def current(self):
        return f"@m.{self.path}.m{self.model}[id]"


# Raw file
def read_raw(path):
    """Vectors of an ngspice ASCII raw file of one operating point, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise SupplyError(f"no raw file {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not any(line.strip() for line in lines):
        raise SupplyError(f"the raw file {path} is empty")

    # Read the header up to the variable list
    header = {}
    number = 0
    while number < len(lines) and lines[number].strip() not in ("Variables:", "Values:", "Binary:"):
        key, colon, value = lines[number].partition(":")
        if not colon:
            raise SupplyError(f"{path} line {number + 1}: '{lines[number].strip()}' is no header line")
        header[key.strip().lower()] = value.strip()
        number += 1
    if number == len(lines) or lines[number].strip() != "Variables:":
        raise SupplyError(f"{path}: no variable list (write the file with 'set filetype=ascii')")
    try:
        count, points = int(header["no. variables"]), int(header["no. points"])
    except (KeyError, ValueError):
        raise SupplyError(f"{path}: the header gives no number of variables and points") from None
    if header.get("flags", "").split()[:1] != ["real"]:
        raise SupplyError(f"{path}: flags '{header.get('flags', '')}', not the real data of an operating point")
    if points != 1:
        raise SupplyError(f"{path}: {points} points, not the one of an operating point")

    # Read the names
    names = []
    for offset in range(count):
        number += 1
        fields = lines[number].split() if number < len(lines) else []
        if len(fields) < 3 or fields[0] != str(offset):
            raise SupplyError(f"{path} line {number + 1}: variable {offset} can't be read")
        names.append(fields[1].lower())
    number += 1
    if number >= len(lines) or lines[number].strip() != "Values:":
        raise SupplyError(f"{path} line {number + 1}: no 'Values:' after {count} variables")

    # Read the values, the first behind the point index
    fields = " ".join(lines[number + 1:]).split()
    if len(fields) != count + 1 or fields[0] != "0":
        raise SupplyError(f"{path}: {len(fields) - 1} values after the point index, not {count}")
    vectors = {}
    for name, text in zip(names, fields[1:]):
        try:
            value = float(text)
        except ValueError:
            raise SupplyError(f"{path}: {name} reads '{text}', which is not a number") from None
        if not math.isfinite(value):
            raise SupplyError(f"{path}: {name} is {text}, not finite")
        if name in vectors:
            raise SupplyError(f"{path}: {name} is written twice")
        vectors[name] = value
    return vectors


def vector(vectors, name, kind):
    """A vector by its ngspice name, written bare or wrapped as v(...) or i(...)."""
    for key in (f"{kind}({name})", name):
        if key in vectors:
            return vectors[key]
    raise SupplyError(f"the raw file holds no vector {name}")


# Netlist
def read_netlist(path, seen=()):
    """Text of a netlist with its .include files in place; the kit's model files are left out."""
    path = Path(path)
    if not path.is_file():
        raise SupplyError(f"no netlist {path}")
    if path.resolve() in seen:
        raise SupplyError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split(None, 1)
        if fields and fields[0].lower() in (".include", ".inc") and len(fields) == 2:
            name = Path(fields[1].strip().strip("'\""))
            name = name if name.is_absolute() else path.parent / name

            # Skip the kit's model files, which define the kit devices as subcircuits of their own
            if "libs.tech" in name.parts:
                continue
            lines.append(read_netlist(name, seen + (path.resolve(),)))
        else:
            lines.append(line)
    return "\n".join(lines)


def _statements(text):
    """Logical lines of a netlist, without comments and control blocks, as lower-case tokens."""
    statements = []
    control = False
    for raw in text.splitlines():
        line = re.sub(r"(?:\s\$|;).*", "", raw).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif control:
            continue
        elif line.startswith("+"):
            if not statements:
                raise SupplyError("a continuation line starts the netlist")
            statements[-1] += TOKEN.findall(line[1:])
        else:
            statements.append(TOKEN.findall(line))
    return statements


def _positional(tokens):
    """Tokens before the first parameter, and the parameters."""
    first = next((i for i, token in enumerate(tokens) if "=" in token or token == "params:"), len(tokens))
    params = {}
    for token in tokens[first:]:
        key, _, value = token.partition("=")
        params[key] = value
    return tokens[:first], params


def _subckts(text):
    """Ports and instance lines of every subcircuit, and the global nets."""
    cells = {}
    global_nets = {GROUND}
    current = None
    for tokens in _statements(text):
        keyword = tokens[0]
        if keyword == ".subckt":
            if current is not None:
                raise SupplyError(f"subcircuit {tokens[1]} starts inside {current}")
            positional, _ = _positional(tokens)
            current = positional[1]
            if current in cells:
                raise SupplyError(f"subcircuit {current} is defined twice")
            cells[current] = (positional[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise SupplyError(".ends without .subckt")
            current = None
        elif keyword == ".global":
            global_nets.update(tokens[1:])
        elif current is not None and keyword.startswith("x"):
            cells[current][1].append(tokens)
    if current is not None:
        raise SupplyError(f"subcircuit {current} has no .ends")
    return cells, global_nets


def _multiplier(params, name):
    value = 1.0
    for key in ("m", "mult"):
        if key in params:
            try:
                value *= netlist.number(params[key].strip("'\"{}"))
            except netlist.NetlistError:
                raise SupplyError(f"{name}: {key}={params[key]} can't be read as a number") from None
    return value


def flatten(text, top, prefix):
    """Kit devices of subcircuit top, each with its instance path under prefix and its nets named as in top."""
    cells, global_nets = _subckts(text)
    top, prefix = top.lower(), prefix.lower()
    if top not in cells:
        raise SupplyError(f"the netlist has no subcircuit {top}")
    devices = []

    def expand(cell, nets, path, scope, multiplier, depth):
        if depth > 20:
            raise SupplyError(f"subcircuits nest deeper than 20 levels at {path}")
        ports, body = cells[cell]
        for tokens in body:
            positional, params = _positional(tokens)
            if len(positional) < 3:
                raise SupplyError(f"{path}: instance line '{' '.join(tokens)}' can't be read")
            name, model, pins = positional[0], positional[-1], positional[1:-1]
            mapped = tuple(nets.get(pin, pin if pin in global_nets else scope + pin) for pin in pins)
            here = f"{path}.{name}"
            scale = multiplier * _multiplier(params, here)

            # Stop at kit devices, descend into every other cell
            if model.startswith(KIT):
                devices.append(Device(here, model, mapped, scale))
                continue
            if model not in cells:
                raise SupplyError(f"{here} is an instance of {model}, which the netlist does not define")
            inner_ports = cells[model][0]
            if len(inner_ports) != len(pins):
                raise SupplyError(f"{here} has {len(pins)} nets, but {model} has {len(inner_ports)} ports")
            inner_scope = here.removeprefix(prefix + ".") + "."
            expand(model, dict(zip(inner_ports, mapped)), here, inner_scope, scale, depth + 1)

    ports = cells[top][0]
    expand(top, {port: port for port in ports}, prefix, "", 1.0, 0)
    return devices


# Tails
def pairs(devices):
    """Pair devices of each group by tail net: {group: {tail: [device, ...]}}."""
    found = defaultdict(lambda: defaultdict(list))
    for device in devices:
        if "nfet" not in device.model:
            continue
        if len(device.nets) != 4:
            raise SupplyError(f"{device.path} has {len(device.nets)} terminals, not 4")
        drain, gate, source, _ = device.nets
        if drain == source:
            continue
        for group, (gates, drains) in GROUPS.items():
            if gate not in gates:
                continue
            for out, tail in ((drain, source), (source, drain)):
                if out in drains and out != gate and tail not in SIGNAL_NETS:
                    found[group][tail].append(device)
    return found


def tail_figures(devices, vectors, prefix=PREFIX):
    """Least and largest tail current, least tail voltage and tail count of each group."""
    found = pairs(devices)
    figures = {}
    for group in GROUPS:
        tails = found.get(group)
        gates, drains = GROUPS[group]
        if not tails:
            raise SupplyError(f"no {group} pair: no nfet has its gate on {' or '.join(gates)} and its drain on "
                              f"{' or '.join(drains)}")
        currents, voltages = [], []
        for tail, members in tails.items():
            # Check that the tail carries a pair, not one side of it
            sides = {device.nets[1] for device in members}
            if sides != set(gates):
                raise SupplyError(f"{group} tail {tail} holds devices gated by {', '.join(sorted(sides))} only")
            scaled = [device.path for device in members if device.multiplier != 1]
            if scaled:
                raise SupplyError(f"{', '.join(scaled)} carry a multiplier; their current can't be read")

            # Add the pair's currents
            # ngspice gives a MOSFET's id in its direction of conduction, so a finger that is listed with its
            # drain on the tail, as Magic often writes it, needs no change of sign.
            currents.append(sum(vector(vectors, device.current(), "i") for device in members))
            voltages.append(vector(vectors, f"{prefix.lower()}.{tail}", "v"))
        currents = np.array(currents) * 1e6
        figures[f"tail_ua_{group}_min"] = float(np.min(currents))
        figures[f"tail_ua_{group}_max"] = float(np.max(currents))
        figures[f"tail_v_{group}_min"] = float(np.min(voltages))
        figures[f"tails_{group}"] = len(tails)
    return figures


# Operating point
def operating_point(path, prefix=""):
    """Figures that a resonator bench printed into its log, once they pass the operating-point check.

    prefix picks a second set that the bench printed under other names (final_ for the trimmed codes)."""
    path = Path(path)
    if not path.is_file():
        raise SupplyError(f"no bench log {path}")
    try:
        printed = spice.results(path.read_text(errors="replace"), [prefix + name for name in cmloop.PRINTED])
        printed = {name[len(prefix):]: value for name, value in printed.items()}
        cmloop.check_operating_point(printed)
    except (spice.SpiceError, cmloop.CmLoopError) as error:
        raise SupplyError(f"{path}: {error}") from None
    return printed


# Command
def measure(folder=None, log=LOG, netlist_name=NETLIST, top=TOP, prefix=PREFIX):
    """Tail figures of the supply bench from its folder, after the operating-point check."""
    folder = resonance.bench_folder(folder)
    operating_point(folder / log)
    devices = flatten(read_netlist(folder / netlist_name), top, prefix)
    return tail_figures(devices, read_raw(folder / RAW), prefix)

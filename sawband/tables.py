"""gm/ID tables of the kit's devices, swept in ngspice."""

import math
import os
import zipfile
import zlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import NdBSpline, make_interp_spline
from scipy.optimize import brentq

from . import corners as corner_list
from . import design, spice


def _steps(start, stop, step):
    return np.round(start + step * np.arange(round((stop - start) / step) + 1), 4)


TABLE_DIR = Path("build/tables")
VGS_STEP = 0.025
# The grids reach past the highest supply of the corners (1.98 V).
VGS = _steps(0.0, 2.0, VGS_STEP)
# The currents rise from zero over a few kT/q of VDS, so the first 50 mV are swept finely.
VDS_SEGMENTS = ((0.0, 0.05, 0.005), (0.075, 0.3, 0.025), (0.35, 2.0, 0.05))
VDS = np.concatenate([_steps(*segment) for segment in VDS_SEGMENTS])
VSB = _steps(0.0, 2.0, 0.2)
MOS_QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdg", "cdd", "cdb", "cjd")
LOG_QUANTITIES = ("id", "gm", "gds", "gmb")
DRAIN_QUANTITIES = ("id", "gm", "gmb")
# At some VGS ngspice reports a smaller capbd when the drain-bulk bias is exactly zero, so the VDS 0 row of cjd is
# taken from the rows above it, as that of the drain quantities is.
EXTRAPOLATED_QUANTITIES = ("id", "gm", "gmb", "cjd")
NOISE_VGS = _steps(0.3, 1.2, 0.05)
NOISE_VDS = 0.6
NOISE_HZ = 25e6
JUNCTION_VDB = _steps(0.0, 1.8, 0.1)
VARACTOR_V = _steps(-1.8, 1.8, 0.1)
VARACTOR_SIZE = (5.0, 0.5)
MIM_SIZE = (10.0, 10.0)
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"
RESISTOR_SIZE = (0.35, 10.0)
BOLTZMANN_V_PER_K = 8.617333262e-5
EDGE = 1e-9


class TableError(Exception):
    """A table that is missing, garbled or asked for outside its grid."""


@dataclass(frozen=True)
class Geometry:
    device: str
    finger_w: float
    l: float

    @property
    def name(self):
        return f"{self.device}_w{self.finger_w:g}_l{self.l:g}"


def geometries(cells):
    """The finger geometries that the design uses, each once."""
    found = set()
    for entry in cells.values():
        for device in entry["devices"].values():
            if isinstance(device, design.Device):
                found.add(Geometry(device.device, device.finger_w, device.l))
    return sorted(found, key=lambda item: (item.device, item.finger_w, item.l))


def instance_forms(cells):
    """Finger counts of the instances of each geometry, with the single finger always among them."""
    found = {geometry: {1} for geometry in geometries(cells)}
    for entry in cells.values():
        for device in entry["devices"].values():
            if isinstance(device, design.Device):
                found[Geometry(device.device, device.finger_w, device.l)].add(device.fingers)
    return {geometry: tuple(sorted(fingers)) for geometry, fingers in found.items()}


def _probe(name, quantity, device):
    return f"@m.{name}.msky130_fd_pr__{device}[{quantity}]"


def _polarity(device):
    return 1 if device.startswith("n") else -1


def mos_deck(corner, geometry, fingers=1):
    """Deck that sweeps an instance over VGS and VDS at each VSB, one file per VSB and VDS segment.

    The tables sweep one finger, and fingers > 1 gives the deck of a whole instance of that many fingers."""
    device = geometry.device
    sign = _polarity(device)
    model_names = {"id": "id", "gm": "gm", "gds": "gds", "gmb": "gmbs", "cgg": "cgg", "cgs": "cgs",
                   "cgd": "cgd", "cdg": "cdg", "cdd": "cdd", "cdb": "cdb", "cjd": "capbd",
                   "cgso": "cgso", "cgdo": "cgdo"}
    probes = [_probe("xm1", name, device) for name in model_names.values()]
    title = geometry.name if fingers == 1 else f"{geometry.name}_nf{fingers}"
    lines = [f"* {title} sweep at {corner.name}", corner_list.header(corner),
             "Vg g 0 0", "Vd d 0 0", "Vb b 0 0",
             f"XM1 d g 0 b sky130_fd_pr__{device} W={geometry.finger_w * fingers:g} L={geometry.l:g} "
             f"nf={fingers} ad=0 as=0 pd=0 ps=0",
             ".options itl1=500 itl2=200",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save " + " ".join(probes)]
    for index, vsb in enumerate(VSB):
        lines.append(f"alter vb dc = {-sign * vsb:g}")
        for part, (start, stop, step) in enumerate(VDS_SEGMENTS):
            lines.append(f"dc vg {sign * VGS[0]:g} {sign * VGS[-1]:g} {sign * VGS_STEP:g} "
                         f"vd {sign * start:g} {sign * stop:g} {sign * step:g}")
            lines.append(f"wrdata sweep_{index}_{part}.txt " + " ".join(probes))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", list(model_names)


def noise_deck(corner, geometry):
    """Deck that gives the drain noise current density at 25 MHz over the noise subgrid."""
    device = geometry.device
    sign = _polarity(device)
    lines = [f"* {geometry.name} drain noise at {corner.name}", corner_list.header(corner),
             "Vg g 0 0 ac 1", f"Vd dd 0 {sign * NOISE_VDS:g}", "Vsense dd d 0", "Hsense sense 0 Vsense 1",
             f"XM1 d g 0 0 sky130_fd_pr__{device} W={geometry.finger_w:g} L={geometry.l:g} nf=1 "
             "ad=0 as=0 pd=0 ps=0",
             ".options itl1=500 itl2=200",
             ".control", "set num_threads=1"]
    for index, vgs in enumerate(NOISE_VGS):
        lines.append(f"alter vg dc = {sign * vgs:g}")
        lines.append(f"noise v(sense) vg lin 1 {NOISE_HZ:g} {NOISE_HZ:g}")
        lines.append(f"let noise_{index} = onoise_spectrum")
        lines.append(f"print noise_{index}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def delvto_deck(corner, forms):
    """Deck that prints the model's threshold shift (delvto) of every instance form at zero bias.

    forms is a list of (geometry, fingers). The kit sets delvto from the total width of the instance."""
    lines = [f"* threshold shift of each instance form at {corner.name}", corner_list.header(corner),
             "Vg g 0 0", "Vd d 0 0"]
    for index, (geometry, fingers) in enumerate(forms):
        lines.append(f"XF{index} d g 0 0 sky130_fd_pr__{geometry.device} W={geometry.finger_w * fingers:g} "
                     f"L={geometry.l:g} nf={fingers} ad=0 as=0 pd=0 ps=0")
    lines += [".options itl1=500 itl2=200", ".control", "set num_threads=1", "op"]
    for index, (geometry, _) in enumerate(forms):
        lines.append(f"let delvto_{index} = {_probe(f'xf{index}', 'delvto', geometry.device)}")
        lines.append(f"print delvto_{index}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def mim_units(cells):
    """The MIM unit sizes that the design uses, each once, with the plain 10 um square."""
    sizes = {MIM_SIZE}
    for entry in cells.values():
        for device in entry["devices"].values():
            if isinstance(device, design.Capacitor):
                sizes.add((device.w, device.l))
    return sorted(sizes)


def _mim_key(w, l):
    return f"{w:g}x{l:g}"


def resistor_units(cells):
    """The poly resistors that the design uses, as (device, L), each once."""
    return sorted({(device.device, device.l) for entry in cells.values() for device in entry["devices"].values()
                   if isinstance(device, design.Resistor)})


def _resistor_key(device, l):
    return f"{device}:{l:g}"


def passive_deck(corner, units=(MIM_SIZE,), resistors=()):
    """Deck of the junction, varactor, MIM and poly resistor figures of a corner."""
    omega = 2 * math.pi * NOISE_HZ
    varactor_w, varactor_l = VARACTOR_SIZE
    mim_w, mim_l = MIM_SIZE
    resistor_w, resistor_l = RESISTOR_SIZE
    lines = [f"* passive figures at {corner.name}", corner_list.header(corner),
             "Vjn dn 0 0", "Vjp dp 0 0", "Vgn gn 0 0", "Vgp gp 0 0"]
    for device, drain, gate in (("nfet_01v8", "dn", "gn"), ("pfet_01v8", "dp", "gp")):
        for case, (ad, pd) in {"zero": (0, 0), "area": (1, 0), "edge": (0, 11)}.items():
            lines.append(f"XJ{device[0]}{case} {drain} {gate} 0 0 sky130_fd_pr__{device} W=1 L=0.5 nf=1 "
                         f"ad={ad} as=0 pd={pd} ps=0")
    lines += ["Vvar top 0 0 ac 1", "Vwell well 0 0",
              f"XC1 top well 0 sky130_fd_pr__cap_var_lvt W={varactor_w:g} L={varactor_l:g}",
              "Vmim mtop 0 0 ac 1", f"XC2 mtop 0 sky130_fd_pr__cap_mim_m3_1 W={mim_w:g} L={mim_l:g}",
              *[f"Vmim{index} mtop{index} 0 0 ac 1\nXCU{index} mtop{index} 0 sky130_fd_pr__cap_mim_m3_1 "
                f"W={w:g} L={l:g}" for index, (w, l) in enumerate(units)],
              "Vres rtop 0 0.1", f"XR1 rtop 0 0 {RESISTOR} L={resistor_l:g}",
              *[f"Vres{index} rtop{index} 0 0.1\nXRU{index} rtop{index} 0 0 sky130_fd_pr__{device} L={l:g}"
                for index, (device, l) in enumerate(resistors)],
              ".options itl1=500 itl2=200", ".control", "set num_threads=1"]
    for index, vdb in enumerate(JUNCTION_VDB):
        lines += [f"alter vjn dc = {vdb:g}", f"alter vjp dc = {-vdb:g}", "op"]
        for device in ("nfet_01v8", "pfet_01v8"):
            for case in ("zero", "area", "edge"):
                name = f"xj{device[0]}{case}"
                lines.append(f"let j_{device[0]}_{case}_{index} = {_probe(name, 'capbd', device)}")
                lines.append(f"print j_{device[0]}_{case}_{index}")
    for index, volts in enumerate(VARACTOR_V):
        lines += [f"alter vvar dc = {volts:g}", f"ac lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
                  f"let varactor_{index} = -imag(i(vvar)) / {omega:.9g}", f"print varactor_{index}",
                  "setplot const"]
    lines += [f"ac lin 1 {NOISE_HZ:g} {NOISE_HZ:g}", f"let mim = -imag(i(vmim)) / {omega:.9g}", "print mim"]
    for index in range(len(units)):
        lines += [f"let mim_{index} = -imag(i(vmim{index})) / {omega:.9g}", f"print mim_{index}"]
    lines += ["setplot const", "op", "let resistor = 0.1 / -i(vres)", "print resistor"]
    for index in range(len(resistors)):
        lines += [f"let resistor_{index} = 0.1 / -i(vres{index})", f"print resistor_{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _read_sweep(path, columns, scale):
    """Columns of a wrdata file whose scale column must hold exactly the given values."""
    if not path.is_file():
        raise TableError(f"ngspice wrote no {path}")
    lines = path.read_text().splitlines()
    if not lines or len(lines[0].split()) != len(columns) + 1:
        raise TableError(f"{path}: header has {len(lines[0].split()) if lines else 0} columns, "
                         f"expected {len(columns) + 1}")
    try:
        values = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise TableError(f"{path}: {error}") from None
    if values.shape[1] != len(columns) + 1:
        raise TableError(f"{path}: {values.shape[1]} columns, expected {len(columns) + 1}")
    if not np.isfinite(values).all():
        raise TableError(f"{path}: a value is not finite")
    if len(values) != len(scale):
        raise TableError(f"{path}: {len(values)} rows, expected {len(scale)}")
    if not np.allclose(values[:, 0], scale, rtol=0, atol=1e-6):
        raise TableError(f"{path}: the sweep points differ from the grid")
    return values[:, 1:]


def _mos_table(corner, geometry, folder):
    deck, names = mos_deck(corner, geometry)
    spice.run(deck, folder)
    sign = _polarity(geometry.device)
    raw = np.empty((len(VSB), len(VDS), len(VGS), len(names)))
    for index in range(len(VSB)):
        row = 0
        for part, segment in enumerate(VDS_SEGMENTS):
            count = len(_steps(*segment))
            sweep = folder / f"sweep_{index}_{part}.txt"
            values = _read_sweep(sweep, names, np.tile(sign * VGS, count))
            sweep.unlink()
            # The grid is VGS fastest, then VDS.
            raw[index, row:row + count] = values.reshape(count, len(VGS), len(names))
            row += count

    # Order the axes as VGS, VDS, VSB
    value = {name: raw[..., position].transpose(2, 1, 0) for position, name in enumerate(names)}
    # Overlap capacitances are reported apart from the intrinsic charges, so fold them in.
    return {"id": np.abs(value["id"]), "gm": np.abs(value["gm"]), "gds": np.abs(value["gds"]),
            "gmb": np.abs(value["gmb"]),
            "cgg": value["cgg"] + value["cgso"] + value["cgdo"], "cgs": -value["cgs"] + value["cgso"],
            "cgd": -value["cgd"] + value["cgdo"], "cdg": -value["cdg"] + value["cgdo"],
            "cdd": value["cdd"] + value["cgdo"], "cdb": -value["cdb"], "cjd": value["cjd"]}


def _noise_table(corner, geometry, folder):
    output = spice.run(noise_deck(corner, geometry), folder)
    names = [f"noise_{index}" for index in range(len(NOISE_VGS))]
    found = spice.results(output, names)
    return np.array([found[name] for name in names])


def _delvto_table(corner, forms, folder):
    output = spice.run(delvto_deck(corner, forms), folder)
    names = [f"delvto_{index}" for index in range(len(forms))]
    found = spice.results(output, names)
    return {form: found[name] for form, name in zip(forms, names)}


def _passive_table(corner, folder, units=(MIM_SIZE,), resistors=()):
    output = spice.run(passive_deck(corner, units, resistors), folder)
    names = ["mim", "resistor"] + [f"varactor_{index}" for index in range(len(VARACTOR_V))]
    names += [f"mim_{index}" for index in range(len(units))]
    names += [f"resistor_{index}" for index in range(len(resistors))]
    names += [f"j_{kind}_{case}_{index}" for kind in "np" for case in ("zero", "area", "edge")
              for index in range(len(JUNCTION_VDB))]
    found = spice.results(output, names)
    junction = {}
    for kind, device in (("n", "nfet_01v8"), ("p", "pfet_01v8")):
        zero, area, edge = (np.array([found[f"j_{kind}_{case}_{index}"] for index in range(len(JUNCTION_VDB))])
                            for case in ("zero", "area", "edge"))
        junction[f"{device}_area"] = area - zero
        # The model counts only the perimeter beyond the gate edge (PD - W), 10 um of it here.
        junction[f"{device}_perimeter"] = (edge - zero) / 10.0
    mim_area = MIM_SIZE[0] * MIM_SIZE[1]
    squares = RESISTOR_SIZE[1] / RESISTOR_SIZE[0]
    return {"junction_vdb": JUNCTION_VDB, **junction,
            "varactor_v": VARACTOR_V, "varactor_size": np.array(VARACTOR_SIZE),
            "varactor_c": np.array([found[f"varactor_{index}"] for index in range(len(VARACTOR_V))]),
            "mim_f_per_um2": np.array(found["mim"] / mim_area),
            "mim_unit_size": np.array(units, dtype=float).reshape(-1, 2),
            "mim_unit_f": np.array([found[f"mim_{index}"] for index in range(len(units))]),
            "resistor": np.array(RESISTOR), "resistor_size": np.array(RESISTOR_SIZE),
            "resistor_ohm_per_square": np.array(found["resistor"] / squares),
            "resistor_unit_key": np.array([_resistor_key(*unit) for unit in resistors], dtype=str),
            "resistor_unit_ohm": np.array([found[f"resistor_{index}"] for index in range(len(resistors))])}


def _write(path, arrays):
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez(path, **arrays)


def build(cells, corners, out=TABLE_DIR, work=Path("build/tables/runs"), jobs=None):
    """Sweep every geometry at every corner, in parallel workers with a run folder each."""
    out, work = Path(out), Path(work)
    jobs = jobs or os.cpu_count() or 1
    forms = instance_forms(cells)
    form_list = [(geometry, fingers) for geometry, counts in forms.items() for fingers in counts]
    tasks = []
    for corner in corners:
        for geometry in forms:
            tasks.append(("mos", corner, geometry))
            tasks.append(("noise", corner, geometry))
        tasks.append(("delvto", corner, None))
        tasks.append(("passive", corner, None))
    results = {}

    def run(task):
        kind, corner, geometry = task
        place = geometry.name if geometry else kind
        label = f"{corner.name}/{place}/{kind}"
        folder = work / corner.name / place / kind
        print(f"tables: start {label}", flush=True)
        if kind == "mos":
            value = _mos_table(corner, geometry, folder)
        elif kind == "noise":
            value = _noise_table(corner, geometry, folder)
        elif kind == "delvto":
            value = _delvto_table(corner, form_list, folder)
        else:
            value = _passive_table(corner, folder, mim_units(cells), resistor_units(cells))
        print(f"tables: done {label}", flush=True)
        return task, value

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for task, value in pool.map(run, tasks):
            results[task] = value

    for corner in corners:
        shifts = results[("delvto", corner, None)]
        for geometry, fingers in forms.items():
            table = {"corner": np.array(corner.name), "device": np.array(geometry.device),
                     "finger_w": np.array(geometry.finger_w), "l": np.array(geometry.l),
                     "temp": np.array(corner.temp), "vgs": VGS, "vds": VDS, "vsb": VSB,
                     **results[("mos", corner, geometry)],
                     "noise_vgs": NOISE_VGS, "noise_vds": np.array(NOISE_VDS), "noise_hz": np.array(NOISE_HZ),
                     "noise": results[("noise", corner, geometry)],
                     "fingers": np.array(fingers),
                     "delvto": np.array([shifts[(geometry, count)] for count in fingers])}
            _write(out / corner.name / f"{geometry.name}.npz", table)
        _write(out / corner.name / "passive.npz", results[("passive", corner, None)])
    print(f"tables: wrote {len(tasks)} sweeps to {out}")


def _archive(path, names):
    """The named arrays of a table archive; a missing file or array, or a garbled file, fails."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table {path}; run sawband tables")
    unreadable = (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error)
    try:
        archive = np.load(path, allow_pickle=False)
    except unreadable as error:
        raise TableError(f"{path}: garbled ({error})") from None
    if not isinstance(archive, np.lib.npyio.NpzFile):
        raise TableError(f"{path}: garbled (a single array, not an archive)")
    with archive:
        missing = [name for name in names if name not in archive.files]
        if missing:
            raise TableError(f"{path}: missing entry {', '.join(missing)}")
        try:
            return {name: archive[name] for name in names}
        except unreadable as error:
            raise TableError(f"{path}: garbled ({error})") from None


def _number(arrays, name, path):
    value = arrays[name]
    if value.shape != () or value.dtype.kind not in "iuf" or not np.isfinite(value):
        raise TableError(f"{path}: {name} is not a finite number")
    return float(value)


def _vector(arrays, name, path, size=None, rising=False):
    value = arrays[name]
    if value.ndim != 1 or value.dtype.kind not in "iuf" or (size is not None and len(value) != size):
        raise TableError(f"{path}: {name} has shape {value.shape}, expected ({size if size else 'n'},)")
    if not np.isfinite(value).all():
        raise TableError(f"{path}: {name} holds a value that is not a finite number")
    if rising and (len(value) < 2 or np.any(np.diff(value) <= 0)):
        raise TableError(f"{path}: {name} must rise strictly over at least two points")
    return value.astype(float)


def _inside(grid, value, name):
    if not grid[0] - EDGE <= value <= grid[-1] + EDGE:
        raise TableError(f"{name} = {value:.4g} V lies outside the table ({grid[0]:g} to {grid[-1]:g} V)")
    return min(max(value, grid[0]), grid[-1])


def _tensor_spline(grids, values):
    """Interpolating tensor-product spline, cubic along every axis that has four points or more."""
    degrees = tuple(min(3, len(grid) - 1) for grid in grids)
    knots = []
    for axis, (grid, degree) in enumerate(zip(grids, degrees)):
        spline = make_interp_spline(grid, np.moveaxis(values, axis, 0), k=degree)
        values = np.moveaxis(spline.c, 0, axis)
        knots.append(spline.t)
    return NdBSpline(tuple(knots), values, degrees)


class _Lookup:
    """Bias searches shared by every lookup that has at() and vgs_range."""

    def vgs_for(self, quantity, target, vds, vsb=0.0):
        """VGS at which a monotonic quantity reaches target."""
        low, high = self.vgs_range
        miss = lambda vgs: self.at(vgs, vds, vsb)[quantity] - target
        if np.sign(miss(low)) * np.sign(miss(high)) > 0:
            raise TableError(f"{quantity} = {target:.4g} is not reached between VGS {low:g} and {high:g} V "
                             f"({self.name}, VDS {vds:.3g}, VSB {vsb:.3g})")
        return brentq(miss, low, high, xtol=1e-12)

    def vgs_for_current(self, current, vds, vsb=0.0):
        return self.vgs_for("id", current, vds, vsb)

    def vgs_for_gm_id(self, gm_id, vds, vsb=0.0):
        """VGS for a gm/ID, which falls as VGS rises; searched above the weak-inversion plateau."""
        low, high = 0.2, self.vgs_range[1]

        def ratio(vgs):
            point = self.at(vgs, vds, vsb)
            return point["gm"] / point["id"]

        if not ratio(high) <= gm_id <= ratio(low):
            raise TableError(f"gm/ID = {gm_id:.4g} is outside {ratio(high):.4g} to {ratio(low):.4g} "
                             f"({self.name})")
        return brentq(lambda vgs: ratio(vgs) - gm_id, low, high, xtol=1e-12)


class MosTable(_Lookup):
    """One finger of one device at one corner, with lookups on its bias grid.

    Every quantity is a tensor-product cubic spline over VGS, VDS and VSB, of the logarithm for currents and
    conductances. ID, gm and gmb vanish at VDS 0 as 1 - exp(-VDS/Vt) does in weak inversion, so they are
    divided by it before the spline and their VDS 0 row is extrapolated from the next four."""

    SCALARS = ("device", "finger_w", "l", "temp", "noise_vds", "noise_hz")
    ARRAYS = ("vgs", "vds", "vsb", *MOS_QUANTITIES, "noise_vgs", "noise", "fingers", "delvto")

    def __init__(self, path):
        path = Path(path)
        arrays = _archive(path, self.SCALARS + self.ARRAYS)
        if arrays["device"].dtype.kind != "U" or arrays["device"].shape != ():
            raise TableError(f"{path}: device is not a name")
        self.device = str(arrays["device"])
        self.finger_w, self.l, temp = (_number(arrays, name, path) for name in ("finger_w", "l", "temp"))
        self.noise_vds, self.noise_hz = _number(arrays, "noise_vds", path), _number(arrays, "noise_hz", path)
        self.vgs, self.vds, self.vsb = (_vector(arrays, name, path, rising=True) for name in ("vgs", "vds", "vsb"))
        shape = (len(self.vgs), len(self.vds), len(self.vsb))
        data = {}
        for quantity in MOS_QUANTITIES:
            values = arrays[quantity]
            if values.shape != shape or values.dtype.kind != "f":
                raise TableError(f"{path}: {quantity} has shape {values.shape}, expected {shape}")
            if not np.isfinite(values).all():
                raise TableError(f"{path}: {quantity} holds a value that is not a finite number")
            data[quantity] = values
        self.noise_vgs = _vector(arrays, "noise_vgs", path, rising=True)
        self.noise = _vector(arrays, "noise", path, size=len(self.noise_vgs))
        fingers = _vector(arrays, "fingers", path)
        shifts = _vector(arrays, "delvto", path, size=len(fingers))
        self.delvto = dict(zip(fingers.astype(int).tolist(), shifts.tolist()))
        if 1 not in self.delvto:
            raise TableError(f"{path}: the threshold shift of the single finger is missing")
        self.path, self.name = path, path.name
        self.vgs_range = (self.vgs[0], self.vgs[-1])
        self.vt = BOLTZMANN_V_PER_K * (temp + 273.15)
        self._fit(data)

    def _drain_scale(self, vds):
        return -np.expm1(-np.asarray(vds) / self.vt)

    def _fit(self, data):
        scale = self._drain_scale(self.vds)
        planes, self.logs = [], []
        for quantity in MOS_QUANTITIES:
            values = np.array(data[quantity], dtype=float)
            start = 1 if quantity in EXTRAPOLATED_QUANTITIES and self.vds[0] == 0 else 0
            if quantity in DRAIN_QUANTITIES:
                values[:, start:] /= scale[None, start:, None]
            # A current or conductance that reaches zero past VDS 0 can't go in log, so it stays linear.
            logarithmic = quantity in LOG_QUANTITIES and np.all(values[:, start:] > 0)
            if logarithmic:
                values[:, start:] = np.log(values[:, start:])
            if start:
                values[:, 0] = self._toward_zero(values[:, 1:])
            planes.append(values)
            self.logs.append(logarithmic)
        self.spline = _tensor_spline((self.vgs, self.vds, self.vsb), np.stack(planes, axis=-1))

    def _toward_zero(self, values):
        """Values at VDS 0 from the polynomial through the first four VDS points above it."""
        count = min(4, values.shape[1])
        points = np.moveaxis(values[:, :count], 1, 0).reshape(count, -1)
        fit = np.polynomial.polynomial.polyfit(self.vds[1:count + 1], points, count - 1)
        return fit[0].reshape(values.shape[0], values.shape[2])

    def _values(self, vgs, vds, vsb, shift=0.0):
        _inside(self.vgs, vgs, "VGS")
        vds = _inside(self.vds, vds, "VDS")
        vsb = _inside(self.vsb, vsb, "VSB")
        # A shifted finger may reach past the VGS grid by the shift, where the spline extends its end cell.
        gate = min(max(vgs, self.vgs[0]), self.vgs[-1]) - shift
        values = self.spline((gate, vds, vsb))
        scale = float(self._drain_scale(vds))
        result = {}
        for quantity, value, logarithmic in zip(MOS_QUANTITIES, values, self.logs):
            value = math.exp(value) if logarithmic else float(value)
            result[quantity] = value * scale if quantity in DRAIN_QUANTITIES else value
        return result

    def at(self, vgs, vds, vsb=0.0):
        """Every quantity of one finger at a bias point (magnitudes for a pfet)."""
        return self._values(vgs, vds, vsb)

    def noise_at(self, vgs, shift=0.0):
        """Drain noise current density (A/rtHz) of one finger at 25 MHz, on the noise subgrid."""
        _inside(self.noise_vgs, vgs, "VGS of the noise subgrid")
        return float(np.interp(vgs - shift, self.noise_vgs, self.noise))

    def finger_of(self, fingers):
        """One finger of an instance of that many fingers: the table moved by the difference in delvto."""
        if fingers == 1:
            return self
        if fingers not in self.delvto:
            raise TableError(f"{self.name} holds no instance of {fingers} fingers "
                             f"(tabulated: {sorted(self.delvto)})")
        return _FingerOf(self, fingers)


class _FingerOf(_Lookup):
    """One finger of a multi-finger instance, from the single-finger table and the kit's threshold shift.

    delvto adds to the model's vth0, which is negative for a pfet, while the table holds magnitudes."""

    def __init__(self, table, fingers):
        self.table, self.fingers = table, fingers
        self.device, self.finger_w, self.l, self.path = table.device, table.finger_w, table.l, table.path
        self.name = f"{table.name} at nf {fingers}"
        self.shift = _polarity(table.device) * (table.delvto[fingers] - table.delvto[1])
        self.vgs_range = table.vgs_range

    def at(self, vgs, vds, vsb=0.0):
        return self.table._values(vgs, vds, vsb, self.shift)

    def noise_at(self, vgs):
        return self.table.noise_at(vgs, self.shift)


class Tables:
    """The tables of one corner, found by device, finger width and length."""

    def __init__(self, corner, folder=TABLE_DIR):
        self.corner = corner
        self.folder = Path(folder) / corner
        if not self.folder.is_dir():
            raise TableError(f"no tables for corner {corner} in {self.folder}; run sawband tables")
        self._cache = {}

    def _load(self, name):
        if name not in self._cache:
            self._cache[name] = MosTable(self.folder / f"{name}.npz")
        return self._cache[name]

    def mos(self, device, finger_w, l, nf=1):
        """Table of one finger of an instance of nf fingers, at a length that is tabulated or lies between two.

        Widths are never interpolated, because the models are binned by width."""
        if isinstance(nf, bool) or not isinstance(nf, (int, float)) or not float(nf).is_integer() or nf < 1:
            raise TableError(f"a finger count of {nf!r} is not a whole number of at least 1")
        nf = int(nf)
        exact = Geometry(device, finger_w, l).name
        if (self.folder / f"{exact}.npz").is_file():
            return self._load(exact).finger_of(nf)
        lengths = []
        for path in self.folder.glob(f"{device}_w{finger_w:g}_l*.npz"):
            lengths.append(float(path.stem.rsplit("_l", 1)[1]))
        lower = [value for value in lengths if value < l]
        upper = [value for value in lengths if value > l]
        if not lower or not upper:
            raise TableError(f"no table of {device} at finger width {finger_w:g} um brackets L {l:g} um "
                             f"(tabulated lengths: {sorted(lengths) or 'none'})")
        return _LengthBlend(self._load(Geometry(device, finger_w, max(lower)).name).finger_of(nf),
                            self._load(Geometry(device, finger_w, min(upper)).name).finger_of(nf), l)

    def passive(self):
        """Junction, varactor, MIM and resistor figures of the corner."""
        path = self.folder / "passive.npz"
        names = ("junction_vdb", "varactor_v", "varactor_size", "varactor_c", "mim_f_per_um2", "mim_unit_size",
                 "mim_unit_f", "resistor", "resistor_size", "resistor_ohm_per_square", "resistor_unit_key",
                 "resistor_unit_ohm")
        junction_names = tuple(f"{device}_{part}" for device in design.DEVICES for part in ("area", "perimeter"))
        arrays = _archive(path, names + junction_names)
        vdb = _vector(arrays, "junction_vdb", path, rising=True)
        voltages = _vector(arrays, "varactor_v", path, rising=True)
        sizes = arrays["mim_unit_size"]
        if sizes.ndim != 2 or sizes.shape[1] != 2 or not np.isfinite(sizes).all():
            raise TableError(f"{path}: mim_unit_size has shape {sizes.shape}, expected (n, 2)")
        units = _vector(arrays, "mim_unit_f", path, size=len(sizes))
        return {"junction_vdb": vdb,
                "junction": {device: {part: _vector(arrays, f"{device}_{part}", path, size=len(vdb))
                                      for part in ("area", "perimeter")} for device in design.DEVICES},
                "varactor_v": voltages, "varactor_size": _vector(arrays, "varactor_size", path, size=2),
                "varactor_c": _vector(arrays, "varactor_c", path, size=len(voltages)),
                "mim_f_per_um2": _number(arrays, "mim_f_per_um2", path),
                "mim_unit_f": {_mim_key(w, l): float(value) for (w, l), value in zip(sizes, units)},
                "resistor": str(arrays["resistor"]), "resistor_size": _vector(arrays, "resistor_size", path, size=2),
                "resistor_ohm_per_square": _number(arrays, "resistor_ohm_per_square", path),
                "resistor_unit_ohm": dict(zip((str(key) for key in arrays["resistor_unit_key"]),
                                              _vector(arrays, "resistor_unit_ohm", path,
                                                      size=len(arrays["resistor_unit_key"]))))}

    def junction(self, device, vdb, area, perimeter, width, edge):
        """Drain or source junction capacitance: the table's gate-edge part plus area and outer perimeter."""
        table = self.passive()
        if device not in table["junction"]:
            raise TableError(f"no junction table of {device}")
        grid = table["junction_vdb"]
        vdb = _inside(grid, vdb, "VDB")
        per = table["junction"][device]
        per_area = np.interp(vdb, grid, per["area"])
        per_perimeter = np.interp(vdb, grid, per["perimeter"])
        return float(edge + per_area * area + per_perimeter * max(perimeter - width, 0.0))

    def resistor(self, device, l):
        """Resistance of one poly resistor of the design, as the tables measured it."""
        units = self.passive()["resistor_unit_ohm"]
        key = _resistor_key(device, l)
        if key not in units:
            raise TableError(f"no resistor {key} in the tables (tabulated: {sorted(units) or 'none'})")
        return float(units[key])

    def mim(self, w, l):
        """Capacitance of one MIM unit of a tabulated size."""
        units = self.passive()["mim_unit_f"]
        key = _mim_key(w, l)
        if key not in units:
            raise TableError(f"no MIM unit of {key} um in the tables (tabulated: {sorted(units) or 'none'})")
        return units[key]


class _LengthBlend(_Lookup):
    """Linear blend of two tables of one finger width at lengths either side of l."""

    def __init__(self, short, long, l):
        self.short, self.long = short, long
        self.weight = (l - short.l) / (long.l - short.l)
        self.device, self.finger_w, self.l = short.device, short.finger_w, l
        self.name = f"{short.name} and {long.name} at L {l:g}"
        self.vgs_range = (max(short.vgs_range[0], long.vgs_range[0]), min(short.vgs_range[1], long.vgs_range[1]))

    def at(self, vgs, vds, vsb=0.0):
        first, second = self.short.at(vgs, vds, vsb), self.long.at(vgs, vds, vsb)
        return {key: first[key] + self.weight * (second[key] - first[key]) for key in first}

    def noise_at(self, vgs):
        first, second = self.short.noise_at(vgs), self.long.noise_at(vgs)
        return first + self.weight * (second - first)

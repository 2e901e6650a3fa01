"""Relations of the tool against ngspice."""

from pathlib import Path

from . import bias, cellbench, corners, gyrator, netlist, pair, spice, tables

TOLERANCE = 0.05
G_N_FLOOR = 0.1e-6
CODES = (0, 8, 15)


class CheckError(Exception):
    """A comparison that can't be made."""


def relative_error(predicted, measured, floor=0.0):
    """Error of a prediction over the measured value, or over floor where the measured value is smaller."""
    scale = max(abs(measured), floor)
    if scale == 0:
        raise CheckError("the measured value is zero and no floor is set")
    return (predicted - measured) / scale


def worst(rows):
    """The row of largest error magnitude."""
    if not rows:
        raise CheckError("no row to judge")
    return max(rows, key=lambda row: abs(row["error"]))


def pair_rows(root, corner="tt", codes=CODES, tables_dir=tables.TABLE_DIR):
    """Predicted against simulated G_n and C_n of the cross-coupled pair, schematic and extracted."""
    root = Path(root)
    figures = cellbench.run("negative_conductance_cell", root, root / "build" / "check" / "pair", corner)
    deck = (root / "build" / "bench" / "negative_conductance_cell.spice").read_text()
    bias = pair.bench_bias(deck)
    table_set = tables.Tables(corner, root / tables_dir)
    sources = {"schematic": root / "build" / "netlist" / f"{pair.CELL}.spice",
               "extracted": root / "build" / "extracted" / f"{pair.CELL}.spice"}
    rows = []
    for view, path in sources.items():
        if not path.is_file():
            raise CheckError(f"no {view} netlist {path}")
        cell = netlist.subcircuit(path.read_text(), pair.CELL)
        for code in codes:
            predicted = pair.predict(table_set, cell, bias, code)
            try:
                g_n = figures[view][f"gn_us_q{code}"] * 1e-6
                c_n = figures[view][f"cn_ff_q{code}"] * 1e-15
            except KeyError:
                raise CheckError(f"the bench printed no figure for qcode {code}") from None
            rows.append({"view": view, "point": f"qcode {code}", "figure": "G_n", "unit": "uS", "scale": 1e6,
                         "predicted": predicted["g_n"], "measured": g_n,
                         "error": relative_error(predicted["g_n"], g_n, G_N_FLOOR)})
            rows.append({"view": view, "point": f"qcode {code}", "figure": "C_n", "unit": "fF", "scale": 1e15,
                         "predicted": predicted["c_n"], "measured": c_n,
                         "error": relative_error(predicted["c_n"], c_n)})
    return rows


def gyrator_rows(root, corner_names=("tt", "slow_hot", "fast_cold"), codes=gyrator.CODES,
                 tables_dir=tables.TABLE_DIR, views=("schematic", "extracted")):
    """Predicted against simulated node-A admittance of the gyrator at each code, view and corner."""
    root = Path(root)
    source = root / "build" / "bench" / "gyrator.spice"
    if not source.is_file():
        raise CheckError(f"no bench deck {source}; run make decks")
    deck = source.read_text()
    bench = gyrator.bench_bias(deck)
    bias_path = root / "build" / "netlist" / "bias.spice"
    if not bias_path.is_file():
        raise CheckError(f"no schematic netlist {bias_path}")
    bias_cell = netlist.flatten(bias_path.read_text(), "bias")
    folders = {"schematic": "netlist", "extracted": "extracted"}
    names = [f"{kind}_{part}_us_{int(frequency / 1e6)}_g{code}" for code in codes for kind in ("ya", "yp")
             for part in ("re", "im") for frequency in gyrator.FREQUENCIES]
    rows = []
    for name in corner_names:
        corner = corners.find(name, root / corners.LIMITS_FILE)
        table_set = tables.Tables(name, root / tables_dir)
        corner_bias = bias.bench_point(table_set, bias_cell, dict(bench, vdd=corner.vdd))
        for view in views:
            paths = {cell: root / "build" / folders[view] / f"{cell}.spice" for cell in (gyrator.CELL, gyrator.CAPACITOR)}
            for path in paths.values():
                if not path.is_file():
                    raise CheckError(f"no {view} netlist {path}")
            swaps = paths if view == "extracted" else {}
            print(f"check gyrator: {view} netlist at {name}", flush=True)
            output = spice.run(cellbench.corner_deck(deck, corner, swaps),
                               root / "build" / "check" / "gyrator" / name / view)
            figures = spice.results(output, names)
            transconductor = netlist.flatten(paths[gyrator.CELL].read_text(), gyrator.CELL)
            capacitor = netlist.flatten(paths[gyrator.CAPACITOR].read_text(), gyrator.CAPACITOR)
            for code in codes:
                for frequency in gyrator.FREQUENCIES:
                    predicted = gyrator.admittance(table_set, transconductor, capacitor, corner_bias, frequency, code)
                    mhz = int(frequency / 1e6)
                    for figure, value, key in (("Re Y_A", predicted["free"].real, f"ya_re_us_{mhz}_g{code}"),
                                               ("Im Y_A", predicted["free"].imag, f"ya_im_us_{mhz}_g{code}"),
                                               ("G_P", predicted["grounded"].real, f"yp_re_us_{mhz}_g{code}")):
                        measured = figures[key] * 1e-6
                        rows.append({"view": f"{view} {name}", "point": f"g{code} {mhz} MHz", "figure": figure,
                                     "unit": "uS", "scale": 1e6, "predicted": value, "measured": measured,
                                     "error": relative_error(value, measured)})
    return rows


def report(rows, title="check pair", tolerance=TOLERANCE):
    """Printed table and verdict of a set of rows; True when every error is within tolerance."""
    width = max(len(row["view"]) for row in rows) if rows else 10
    lines = [f"{'view':<{width}} {'at':>14} {'figure':<7} {'tool':>10} {'ngspice':>10} {'error':>8}"]
    for row in rows:
        lines.append(f"{row['view']:<{width}} {row['point']:>14} {row['figure']:<7} "
                     f"{row['predicted'] * row['scale']:>10.4g} {row['measured'] * row['scale']:>10.4g} "
                     f"{100 * row['error']:>+7.2f}% {row['unit']}")
    largest = worst(rows)
    passed = abs(largest["error"]) <= tolerance
    verdict = "PASS" if passed else "FAIL"
    lines.append(f"{title}: {verdict}, worst {100 * largest['error']:+.2f} % ({largest['figure']} "
                 f"{largest['view']} {largest['point']}) against {100 * tolerance:g} %")
    return passed, "\n".join(lines)

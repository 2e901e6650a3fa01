# sawband-sizer

sawband-sizer sizes differential Q-enhanced gyrator resonators on the SKY130 1.8 V devices. It rewrites the
equivalent-RLC analysis of the tunable active-inductor band-pass filter in "A frequency-tunable high-Q low-noise
band-pass filter using a novel tunable active inductor" (sections 1.3 to 1.5) for MOS devices, and turns it into
device sizes, bias currents and tuning codes. The first release proves it on one block, a differential Gm-C
resonator for a 100 MHz fs/4 band-pass delta-sigma modulator, with its centre frequency tunable over 20 to 30 MHz.

The resonator's node A carries the output. Two gyrator transconductors and the node-B capacitance make node A see
an inductor, a varactor bank sets the centre frequency, and a cross-coupled pair cancels part of the loss so that
Q can be set apart from fc.

## What is built

| cell | schematic | layout | state |
|---|---|---|---|
| `gm_gyrator` | `xschem/gm_gyrator.sch` (generated), with `gm_slice.sch` and `gm_switch.sch` | `layout/gm_gyrator.tcl` | drawn and laid out, passes DRC, LVS and extraction in `signoff` |
| `bias` | `xschem/bias.sch` | `layout/bias.tcl` | drawn and laid out, passes DRC, LVS and extraction in `signoff` |
| `negative_conductance` | `xschem/negative_conductance.sch` | `layout/negative_conductance.tcl` | drawn and laid out, passes DRC, LVS and extraction in `signoff` |
| `gm_input` | `xschem/gm_input.sch` | `layout/gm_input.tcl` | drawn and laid out, passes DRC, LVS and extraction in `signoff` |
| `cap_node_b` | `xschem/cap_node_b.sch` | `layout/cap_node_b.tcl` | drawn and laid out, passes DRC, LVS and extraction in `signoff` |
| `cap_node_a` | `xschem/cap_node_a.sch` | `layout/cap_node_a.tcl` | drawn and laid out, passes DRC, LVS and extraction in `signoff` |
| `varactor_bank` | `xschem/varactor_bank.sch` (generated), with `varactor_unit.sch` and `varactor_driver.sch` | `layout/varactor_bank.tcl` | drawn and laid out, passes LVS, extraction and the kit's KLayout DRC in `signoff`; Magic's DRC reports licon.16 on every varactor gate (see `signoff/pending`) |
| `cmfb` | `xschem/cmfb.sch` | `layout/cmfb.tcl` | drawn and laid out, passes DRC, LVS and extraction in `signoff` |
| the `resonator` top | `xschem/resonator.sch` | `layout/resonator.tcl` | drawn and laid out, passes LVS, extraction and the kit's KLayout DRC in `signoff`; Magic's DRC reports licon.16 on the bank's varactor gates, as for the bank (see `signoff/pending`) |

The sizes of every view come from `design/resonator.toml`, which holds a first cut until the sizing command is
built. `sawband annotate` writes them into the schematics, and writes the gyrator's schematic whole from its slice
count and the varactor bank's from its code bits, and `sawband layout-sizes` writes them into a Tcl include that the
layout scripts read, so a new sizing changes every view. The cell benches and their figures, schematic against
extracted, are in `doc/cell_bench.rst`, and the project's design review is in `doc/design_review.rst`.

## Gyrator

Each gyrator transconductor is a set of identical slices at one current density, so that its gm follows the number
of slices that are on and its linear range, VGS and headroom do not depend on the code. A slice is an NMOS pair
(W 1 um, L 0.5 um) with its own tail (W 1.5 um, L 1 um, 3.33 uA), two PMOS loads (W 1.5 um, L 1 um) and a park
device. Eight base slices are always on, and `gcode[3:0]` switches groups of 1, 2, 4 and 8 more, so 8 to 23 slices
are on (2.9:1, largest step 12.5 %). The same code drives both gyrators.

| pin | function |
|---|---|
| `inp`, `inn` | inputs (node A for the forward cell, node B for the feedback cell) |
| `outp`, `outn` | outputs, whose drains are crossed in the forward cell |
| `vtail` | slice tail gate from the bias cell |
| `vload` | PMOS load gate from the node's common-mode loop |
| `gcode[3:0]` | slice code, 1.62 to 1.98 V CMOS levels |
| `vdd`, `vss` | supply |

One `gm_switch` a code bit passes `vtail` and `vload` to the gates of its group through transmission gates when
the bit is set. When it is clear, the group's tail gates are pulled to `vss` and its load gates to `vdd`, and each
slice's park device (a PMOS from its own tail node to `vdd`, gated by the bit) pulls the tail node to `vdd`. The
pair of an off slice then sits cut off at VGS 0, with its capacitances fixed by the bias rather than by leakage.
No switch is in the signal or current path, and the tail nodes of different slices are never joined.

The layout places the slice columns so that every group has one centroid, with bit 0's single slice in the middle,
alternates the order of the p and n devices between mirrored columns, and puts dummies at the ends of every row.

## Bias

The `bias` cell sinks the 10 uA reference at `ibias` and makes every bias of the block from it. A diode of six
fingers (nfet W 2 um, L 4 um) and its copies turn the reference into a PMOS mirror of 1.67 uA a finger, which feeds
a replica of each stage: four slice tails under the pair devices of four slices with their gates at `vcm`, and one
input-stage tail finger under two input-pair fingers. Each replica's tail node therefore sits where the real tail
node sits, and the real tail copies the replica at its own drain voltage. A divider of twelve like poly resistors,
four over eight, makes `vcm`.

| pin | function |
|---|---|
| `ibias` | 10 uA reference, sunk |
| `vcm` | common-mode reference, 2/3 `vdd` (1.08 V at 1.62 V, 1.2 V at 1.8 V, 1.32 V at 1.98 V) |
| `vtail_gyrator` | slice tail gate of both gyrators (3.33 uA a slice) |
| `vtail_input` | tail gate of `gm_input` (133 uA) |
| `qbias` | gate of the negative-conductance DAC units (0.104 uA a unit) |
| `vdd`, `vss` | supply |

`vcm` is a fixed fraction of `vdd`, so that the ratio of like resistors cancels their process corner and their
temperature coefficient. The split between the stack's bottom and top then depends only on the supply: every PMOS
load keeps `vdd` / 3 (0.54 V at 1.62 V, against the input loads' 0.37 V of saturation voltage at 125 C and half of a
100 mV peak differential swing) and the tails keep 2/3 `vdd` less the pair's VGS (about 0.26 V at ss, -40 C,
1.62 V, against 0.11 to 0.13 V of saturation voltage). Note that ngspice drops the declared
temperature coefficient of the kit's poly resistors, whose resistance is an expression, so a bias that hung on a
current times one resistor would look flat over temperature in simulation and not in silicon. The `vcm` pin is a
reference for gates only and must take no DC load; its output impedance is 2.7 times one unit, about 96 kOhm.

## Varactor bank

The `varactor_bank` cell sets the centre frequency in 64 steps. It holds 63 unit pairs across node A, each pair two
`cap_var_lvt` (W 5 um, L 0.5 um) from `ap` and from `an` to a shared n-well. Bit k of `fcode` switches 2^k pairs on a
well of their own, which an inverter of kit devices (nfet and pfet, W 1 um, L 0.15 um) drives. A set bit pulls its
well to `vss`, so that its gates at `vcm` (2/3 `vdd`) are in accumulation, the largest capacitance. A clear bit
holds its well at `vdd`, and its gates see -`vdd`/3 (-0.54 to -0.66 V), on the flat part of the depletion curve.
Each unit pair carries a differential capacitance of about 9 fF more in accumulation than in depletion.

| pin | function |
|---|---|
| `ap`, `an` | node A, the gates of the unit pairs |
| `fcode[5:0]` | bank code, 1.8 V CMOS levels; a set bit puts its units in accumulation |
| `vdd`, `vss` | supply of the well drivers; `vss` also ties the substrate under the varactors |

| bit | unit pairs | layout rows |
|---|---|---|
| 0, 1, 2, 3 | 1, 2, 4, 8 | one row each |
| 4 | 16 | 2 rows |
| 5 | 32 | 4 rows |

The layout puts at most 8 pairs to a row, with a dummy unit at both ends whose gate is tied to its well (the
schematic carries the dummies too), and draws each bit's rows in one n-well. Upright units on `ap` alternate with
units turned by 180 degrees on `an`, so that every row maps onto itself with `ap` and `an` swapped when it is
turned, and the `ap` and `an` risers are mirrored about the middle. The drivers stand in a column on the left, the
NMOS in a ring on `vss` and the PMOS in an n-well on `vdd`. The cell is 39.8 by 69.3 um.

The extracted cell's differential capacitance at 1.62 V, from the `varactor_bank_cell` bench at 25 MHz, is:

| `fcode` | tt | slow_hot | fast_cold |
|---|---|---|---|
| 0 | 177.6 fF | 165.7 fF | 190.2 fF |
| 1 | 186.5 fF | 173.8 fF | 200.0 fF |
| 2 | 195.5 fF | 181.9 fF | 209.8 fF |
| 31 | 454.9 fF | 416.4 fF | 493.4 fF |
| 32 | 463.8 fF | 424.5 fF | 503.2 fF |
| 63 | 741.1 fF | 675.3 fF | 806.4 fF |

Every step between adjacent codes is 8.94 fF at tt (8.09 fF at slow_hot, 9.78 fF at fast_cold), and the bank is
monotonic over all 64 codes. At 1.98 V the capacitance differs by 0.2 % at most. The layout's wiring adds 43 fF
across the pair, which the node-A capacitor gives back (see below). Q at 25 MHz is at least 464 (slow_hot, `fcode`
63). `sawband.varactor` predicts the capacitance at each code from the tables' C-V curve at the unit's size and, for
an extracted netlist, its wiring, and `tests/test_varactor.py` holds it within 3 % of the bench (0.07 % at worst on
the schematic and extracted cell).

## Set-up

You need the SKY130 PDK (`sky130A`) under `PDK_ROOT`, and these tools on `PATH`:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's rows |
| xschem | schematics, symbols and testbenches, netlisted with the PDK's xschemrc |
| Magic | layouts, drawn by Tcl scripts with the PDK's device generators |
| Netgen, KLayout | called by `signoff` for LVS and DRC |
| ngspice | every simulation, in batch with one thread a run |
| Python 3.11 or newer with numpy, scipy 1.12 or newer, matplotlib and pytest | the `sawband` package and its tests |

Build every netlist, layout and table and run the sign-off:

    make

Run the tests, the cell benches and the same sign-off, as CI does:

    make test

CI calls `.ci/run`, which installs what is missing where a package provides it, runs `make test` in steps and
prints `signoff/pending` and each step's wall time.

Only a last line of `SIGNOFF PASS` from `signoff run signoff/resonator.toml` means that the block is signed off.
`SIGNOFF OPEN` means that every failure is on the pending list `signoff/pending`, which holds each row of the
specification, cell, view and fault that is not built or not met yet. No release is cut while it holds a row.

## CI time

CI must end within 60 minutes on a machine with two cores, which gives 7,200 core seconds. The run below is
`.ci/run` on a clean clone of commit e6eae0f with an empty HOME under `taskset -c 0,1`, which ended `SIGNOFF OPEN`
with every open item on the pending list and exited 0 in 2,014 s (33.6 minutes). Wall times are those that
`.ci/run` prints. The benches' core seconds are their run folders' times summed over runs; a step that runs two
jobs at once is counted at no more than twice its wall time.

| step | wall time | core seconds |
|---|---|---|
| netlists and decks | 14 s | 14 |
| layouts | 5 s | 5 |
| tables | 47 s | at most 94 |
| cell benches | 135 s | at most 270 |
| pytest | 90 s | at most 180 |
| pair check | 2 s | 2 |
| gyrator check | 33 s | 33 |
| sign-off | 1,686 s | at most 3,372 |
| of which `tune`, 3 runs | | 484 (161 a run) |
| of which `trim` at the three corners | | 180 (60 a run) |
| of which `trim`, 40 Monte Carlo samples | | 2,616 (65 a run) |
| of which `supply`, 3 runs | | 14 |
| of which DRC, LVS, extraction, the fault and the rest | | at most 78 |
| convergence | 1 s | 1 |
| total | 2,014 s | at most 3,971 |

A second run, of commit 69c599d (which changes only tests and documents), exited 0 in 2,316 s (38.6 minutes): the
same steps took 15, 6, 55, 125, 86, 1, 31 and 1,994 s, and the benches 3,240 s (`trim`, 75 s a run), 518 s (`tune`)
and 12 s (`supply`) of run time, so a run varies by about 15 % on the same machine. Even at the slower run, about
2,700 core seconds (21 minutes on two cores) are left for the `predict` and `modulator` benches, which need about 6
minutes. Before the benches got their nodesets from the tool, ran their search on KLU and their
transient at 2 ns from a converged operating point, and before each cell simulation ran once for the tests and the
report, the same run took 87 minutes (pytest 606 s, cell benches 764 s, sign-off 3,717 s, a trim about 142 s).

## Commands

| command | does |
|---|---|
| `sawband annotate [--check]` | writes the sizes of `design/resonator.toml` into the schematics, or reports the ones that differ |
| `sawband layout-sizes FILE` | writes the Tcl include of the layout scripts |
| `sawband cellbench [BENCH ...] [--corner NAME] [--table FILE]` | runs the cell benches on the schematic and extracted netlists at their corners and prints the tables |
| `sawband tables [--corner NAME] [--jobs N]` | sweeps the devices and passives of the design at every locked corner and every crossing of `design/corners.toml` into `build/tables` |
| `sawband check pair` | predicts G_n and C_n of `negative_conductance` from the tables and compares them with ngspice |
| `sawband check gyrator [--corner NAME]` | predicts the node-A admittance of the gyrator at `gcode` 0, 8 and 15 from the tables and compares it with ngspice |
| `sawband measure tune\|trim\|supply [--dir DIR] [--kick SECONDS] [--log NAME] [--netlist NAME]` | checks a resonator bench's operating point, reads its result files and prints their figures |
| `sawband bench tune\|trim\|supply [--kick SECONDS]` | runs a resonator bench as the sign-off's command, with nodesets from the tool's operating point, and prints its figures |
| `sawband convergence [--dir DIR]` | counts the stepped operating points of every resonator bench run of a sign-off and fails on any |

The commands `size`, `predict` and `codes` are not built yet.

## Tables

`sawband tables` sweeps one finger of every device geometry in `design/resonator.toml` with ngspice, at the
process, temperature and resistor and capacitor corner of each corner in `signoff/resonator.limits.toml` and of
each crossing in `design/corners.toml` (ss at -40 C and 1.62 V, which the bias cell bench runs). The
models come from the PDK's combined library. Each worker runs one ngspice process with one thread in its own run
folder under `build/tables/runs`. The tables are stored as numpy archives, one for each geometry at each corner
(for example `build/tables/tt/nfet_01v8_w3_l0.5.npz`) and one of the passives (`passive.npz`).

| grid | points |
|---|---|
| VGS | 0 to 2 V in 25 mV steps |
| VDS | 0 to 50 mV in 5 mV steps, then to 0.3 V in 25 mV steps and to 2 V in 50 mV steps |
| VSB | 0 to 2 V in 0.2 V steps |
| drain noise at 25 MHz | VGS 0.3 to 1.2 V in 50 mV steps, VDS 0.6 V, VSB 0 V |

Each point holds ID, gm, gds, gmb, Cgg, Cgs, Cgd, Cdg, Cdd, Cdb and the gate-edge junction capacitance of one
finger, with the overlap capacitances included. For a pfet every voltage and current is a magnitude. The junction
capacitance per area and per perimeter beyond the gate edge, the `cap_var_lvt` C-V curve (W 5 um, L 0.5 um), the
`cap_mim_m3_1` capacitance per area and of each MIM unit of the design, the `res_xhigh_po_0p35` resistance per drawn
square and the resistance of each poly resistor of the design (at 0.1 V) are tabulated apart.

A lookup interpolates every quantity with a tensor-product cubic spline (scipy's `NdBSpline`) across VGS, VDS and
VSB, of the logarithm for currents and conductances. ID, gm and gmb are zero at VDS 0 and rise over a few kT/q,
so they are divided by 1 - exp(-VDS/(kT/q)) before the spline, and their row at VDS 0 is extrapolated from the four
rows above it. The row of the junction capacitance at VDS 0 is extrapolated too, because at some gate voltages
ngspice reports a smaller one when the drain-bulk bias is exactly zero. The bias searches (VGS for a current or a
gm/ID) use Brent's method. A lookup never interpolates across finger widths, because the models are binned by
width, and it blends lengths only between two tabulated lengths of the same finger width. A bias outside the grid
is an error, and so is a missing or garbled table.

### Multi-finger instances

At the slow and fast corners the kit shifts the threshold of an instance (its `delvto`) by an amount that depends
on the total width of the instance, so an instance of several fingers is a different device from the same number
of single fingers. At slow_hot the shift of W 16 um in four fingers is 0.9 mV smaller than that of one finger of
4 um, and its drain current at VGS 0.7 V and VDS 0.45 V is 1 % higher. Extracted netlists hold single fingers,
which the tables match as they are. For the devices of a schematic or a bench, `sawband tables` reads `delvto` of
every instance form of the design file (finger width, finger count and length) from an ngspice operating point and
stores it with the table of the finger. `Tables.mos(device, finger_w, l, nf)` then gives one finger of an instance
of `nf` fingers, which is the finger's table moved along VGS by the difference in `delvto`. The sign is reversed
for a pfet, whose table holds magnitudes. A finger count that the design file does not use is an error.

## Pair check

`sawband check pair` solves the bias of `negative_conductance` at `qcode` 0, 8 and 15 from the tables, with the
tail current found at the solved node voltages, and predicts G_n and C_n at 25 MHz from equations 15 to 17 of the
paper with Cgs in place of Cbe, the MOS terms that the paper lacks (gds and the other gate and drain
capacitances), the junctions of the netlist's diffusions and, for an extracted netlist, its wiring capacitance.
It compares them with the `negative_conductance_cell` bench on the schematic and on the extracted netlist and
fails when an error exceeds 5 %. The error of G_n is taken over the larger of the simulated G_n and 0.1 uS, because
at `qcode` 0 the pair is off and G_n is a leakage figure near zero.

## Gyrator check

The `gyrator` bench joins two `gm_gyrator` cells and `cap_node_b`: the forward cell drives node B through crossed
drains, and the feedback cell drives node A straight. The bias cell sets the slice tails and the common mode, the
bench holds node A at `vcm` with its drive sources, and ideal common-mode loops set the loads of both nodes.
`sawband check gyrator` solves the bias cell from the tables, treats each transconductor as a two-port (y11, y12,
y21, y22 summed over its slices, with the wiring of its netlist) and gives the node-A admittance

    Y_A = y11 + y22 + (y21 - y12)^2 / (y22 + y11 + j omega C_B)

for one side of the half circuit, in which the overlap Cgd of the two cells cancels and the intrinsic
transcapacitance leaves the loop's excess delay. An on slice counts at its solved tail node. An off slice is parked:
its pair is taken with the node side as the source at VGS 0, where its source capacitance is Cgs and the junction,
and its transcapacitance equals Cgs. The check compares Re(Y_A) and Im(Y_A) at 20, 25 and 30 MHz, and G_P from a
second run with node B at AC ground, at `gcode` 0, 8 and 15, on the schematic netlists and on the extracted cells at
tt, slow_hot and fast_cold, and fails when an error exceeds 5 %.

Before the slices, this check missed by 2.5 to 3.9 % on the extracted cells at slow_hot and fast_cold against 0.5 %
at tt. The kit shifts the threshold of an instance at those corners by an amount set by its total width, and the
bench's tail reference was one instance of four fingers while the extracted tail was four single fingers, so the
tail current differed from the tables' by 1 to 1.5 %. The tables now give each instance form its own shift, and the
bench takes its tail gate from the bias cell's single-finger replica, so the extracted check is now within 1 % at
every corner and code.

## Bias check

The `bias_cell` bench drives a gyrator (base slices on), `gm_input` and `negative_conductance` (`qcode` 15) from the
bias cell, with their nodes held at the bias cell's own `vcm` and their loads off, so that every tail runs at the
drain voltage that the top gives it. It prints `vcm`, each gate voltage, the tail current of one slice, the input
tail, one DAC unit and the cell's supply current at tt, slow_hot, fast_cold and ss at -40 C and 1.62 V. The tool
solves the bias cell from the tables (each mirror and replica at its solved node voltages, the resistor as
tabulated) and `tests/test_bias.py` holds every figure within 3 % of ngspice on the schematic and extracted cell.

## Range of the first cut

`tests/test_slice_range.py` joins the extracted cells as the top will (two gyrators, both node capacitors,
`gm_input`, `negative_conductance` at `qcode` 0, the varactor bank and the bias cell), with the 0.25 pF load, the
common-mode sense resistors with their 0.1 pF bypass and ideal common-mode loops. It finds fc where the imaginary
part of the node-A admittance crosses zero and requires at least 32.4 MHz at slow_hot at `gcode` 15 with the bank at
its least capacitance, and at most 18.5 MHz at fast_cold at `gcode` 0 with the bank at its largest (8 % beyond 30
and 20 MHz). With the extracted bank these are 35.0 and 16.8 MHz. The bank's wiring added about 86 fF to each side
of node A, so the `cap_node_a` units were cut from 15 by 15 um to 14.5 by 14.5 um, which keeps the range that the
planned bank of kit varactors gave (34.9 and 16.8 MHz).

The same test requires the bank to span at least 1.25 times the gyrator's largest code step in fc (one slice over
the eight base slices, 12.5 %, so 15.6 %) at tt, slow_hot and fast_cold, each at 1.62 V and at 1.98 V. The span is
least at `gcode` 15, where it runs from 18.1 % (slow_hot, 1.62 V) to 24.0 % (fast_cold, 1.98 V). Near 20 MHz, at
the lowest `gcode` that reaches it, one code step moves fc by 0.28 to 0.37 % at tt and slow_hot and by 0.40 to
0.42 % at fast_cold, and every step over the 64 codes is positive (the study Varactor code steps near 20 MHz).

## Common-mode loop cell

Two `cmfb` cells hold the common mode of nodes A and B at `vcm`. Each senses the midpoint of its node pair through
two chains of four `res_xhigh_po_0p35` (L 34 um, about 1 Mohm a side), each chain bypassed by a 7 by 7 um MIM
(0.1 pF), and drives the PMOS load gates of its node (node A: the feedback gyrator's slices and `gm_input`; node B:
the forward gyrator's slices).

| pin | function |
|---|---|
| `inp`, `inn` | the node pair |
| `vcm` | common-mode reference from the bias cell (gates only) |
| `vtail` | slice tail gate from the bias cell |
| `vload` | load gate of the node's PMOS loads |
| `vdd`, `vss` | supply |

Every load at nodes A and B is a slice load unit (pfet W 1.5 um, L 1 um at 1.67 uA), because `gm_input`'s loads
are 40 of them a side. The amplifier's output is therefore a diode of 17 of the same units, which sits at the loads'
own gate voltage at every code and corner and keeps the amplifier's output pole high. Its wideband path is a pair of
16 slice pair units a side on two tails of 8 slice tail units, joined by a 36 kOhm poly resistor that sets the
transconductance and carries no DC current. A slow path (a pair of nfet W 1 um, L 16 um into a PMOS mirror and a
1 pF MIM) trims the output diode's current through a long nfet, so the DC loop gain is about 60 dB and the node's
offset from `vcm` is a few mV. The node's capacitance to vss is the loop's dominant pole. Each loop draws about 55 uA.
After power-up or a large common-mode kick, the common modes of nodes A and B settle through the slow path in
tens of microseconds, longest at slow_hot, and fc reads low until they have, so set or search the codes only after
that.

The `cmfb_loop` bench joins every cell as the top will, with the 0.25 pF loads and the input stage driven from a copy
of `vcm`, and breaks each loop in turn at its amplifier's output with the probe below, at `gcode` 0 and 15 and
`fcode` 0 and 63. The `cmfb_step` bench steps each loop's reference by 20 mV at `gcode` 15 and gives the node's
settling to 5 % of the step. `tests/test_cmfb_loop.py` holds every margin to 60 degrees at tt, slow_hot and
fast_cold on the extracted cells. The figures, schematic against extracted, are in `doc/cell_bench.rst`. Note that
ngspice drops the poly resistors' temperature coefficient, so the margins at 125 C and -40 C in silicon differ
from the simulated ones; the design review lists the runs with the resistors scaled to their silicon value.

The benches accept one kit message, the `cap_var_lvt` model's overflow of `log(cosh())` while the operating point
is iterated, and fail instead on an operating point that the circuit cannot have (a node more than 30 mV from `vcm`
or a load gate within 0.1 V of a rail).

## Common-mode loops

Each common-mode loop is measured by its loop gain T, broken at the output of the loop's amplifier with the real
loads left on both sides. The bench places the two elements that
`sawband.loop.probe(drive, load)` gives at the break: a 0 V source `Vloop` from the load side to the amplifier's
output and a 0 A source `Iloop` into the load side. `sawband.loop.control(outfile, load)` gives the lines for the
bench's control block. They run AC twice, by default 10 kHz to 1 GHz at 20 points a decade (the `cmfb_loop` bench
starts at 1 Hz, where its loop gain is still real), first with a unit voltage from
`Vloop` and then with a unit current from `Iloop`, switch between the runs with `alter`, and write the load-side
voltage and the probe current of both runs to one `wrdata` file. For a bench whose amplifier output is `vout` and
whose loop load is `vload`:

    Vloop vload vout DC 0 AC 0
    Iloop 0 vload DC 0 AC 0
    .control
    set num_threads=1
    alter @vloop[acmag] = 1
    alter @iloop[acmag] = 0
    ac dec 20 10000 1e+09
    set loop_vrun = $curplot
    alter @vloop[acmag] = 0
    alter @iloop[acmag] = 1
    ac dec 20 10000 1e+09
    alter @iloop[acmag] = 0
    let vload_v = {$loop_vrun}.v(vload)
    let iprobe_v = {$loop_vrun}.i(vloop)
    let vload_i = v(vload)
    let iprobe_i = i(vloop)
    set wr_singlescale
    set wr_vecnames
    wrdata loop.data vload_v iprobe_v vload_i iprobe_i
    .endc

`sawband.loop.read` combines the two runs into T by the double-injection formula of Tian et al., which stays exact
when both sides of the break are loaded, where a plain voltage break reads the amplifier's gain plus its output
impedance over the load. T is positive real at low frequency for a negative-feedback loop. `sawband.loop.margin`
then gives these figures:

| figure | meaning |
|---|---|
| `ugf_hz` | frequency where \|T\| crosses 1, interpolated in log frequency and log magnitude |
| `pm_deg` | 180 degrees plus the unwrapped phase of T at that frequency |
| `gain_db` | \|T\| at the lowest frequency |
| `crossings` | frequency and margin of every crossing |

Where \|T\| crosses 1 more than once, the crossing of least margin is reported and `note` says so. A loop passes
`sawband.loop.check` with a margin of at least 60 degrees, and `sawband.loop.worst` picks the loop of least margin
from several named results. A missing or garbled result file is an error, and so is a loop whose \|T\| is below 1
at the lowest frequency or still above 1 at the highest, or whose T at the lowest frequency has a negative real
part (positive feedback, or a first pole below the sweep). `sawband.loop.plot` draws magnitude and phase to a PNG
for the documentation.

The probe must be placed at the top level of the bench, because `alter` finds its sources by name. A bench with
two loops gives each probe its own name (`probe(drive, load, name="loop_b")` makes `Vloop_b` and `Iloop_b`) and
its own control lines and result file. A probe that is not being measured is a plain short. `sawband.loop.measure`
runs a deck without a control block of its own and returns (freq, T) in one call.

## Resonator top

The top, `xschem/resonator.sch` and `layout/resonator.tcl`, joins the eight cells (its pins, design and figures are
in `doc/resonator.rst`). The sign-off runs three benches on its extracted netlist at every corner:

| bench | deck | what it prints |
|---|---|---|
| `tune` | `bench/tune.sch` | `search_flips`, `fc_min_mhz`, `fc_max_mhz`, `step_max_pct` |
| `trim` | `bench/trim.sch` | the trimmed codes, `search_flips`, `vn_nv`, then `fc_error_pct`, `q`, `ring_ratio`, `cm_ring_ratio`, the decay rates and `tuned` |
| `supply` | `bench/supply.sch` | `idd_ma` and each tail's current and source voltage |

Each bench is drawn in xschem and netlisted to `build/bench/NAME.spice`, and the sign-off runs it as a command
bench, `sawband bench NAME`. The command solves the block's operating point from the tables at the run's process,
temperature and supply (`sawband.operating`), writes it as nodesets into the deck together with the sign-off's
header and the block's netlist, runs ngspice with one thread in the run folder, and prints the deck's own figures
and those of `sawband measure`. A net of the schematic (`xdut.xcma.x`) is written under the name that the netlist
gives it (`xdut.xcma_x` in an extracted netlist), a port under the bench's net, and a nodeset that ngspice ignores
fails the run. The tables of a run are those of a corner of the same process and temperature in
`signoff/resonator.limits.toml` or `design/corners.toml`; a run at another process or temperature fails until
its corner is added there and tabulated.

You run one while you work with

    signoff sim signoff/resonator.toml trim --corner fast_cold --samples 0 --out build/study/trim_ff

(`--out` keeps runs apart: two runs into one folder empty each other). A crossing is run from a scratch
configuration under `build/` that includes `signoff/resonator.toml` and adds a `[[corner]]` of its own, for
example ss, -40 C, 1.62 V:

    include = "signoff/resonator.toml"
    name = "resonator"

    [[corner]]
    name = "ss_cold"
    process = "ss"
    vdd = 1.62
    temp = -40

`gcode` is set by the parameters `g0` to `g3` and a reset, so that the nodesets of the gyrators' switch nets follow
the code; `fcode` and `qcode` are altered. The operating points and AC runs use ngspice's KLU solver, which gives
the figures of Sparse 1.3 to the printed digits in about a quarter of the time. The `trim` transient and noise run on
Sparse 1.3, because under mismatch the KLU transient stops at the kick or strays by over 1 %, and ngspice has no
noise analysis under KLU. Before the transient, `trim` tightens `reltol` to 1e-5, so that the transient starts from a
converged operating point: node B's slow common-mode tail is only some 10 uV, and the residue of an operating point
solved to the default tolerance relaxes into it. The transient's maximum step is 2 ns, which reads both decay rates
within 1.8 % of a 1 ns step and both ring ratios higher (design review, "Bench convergence and CI time"; the
solver and step study is in `study/trim_step/README.md`). Where KLU stops at a time step too small, the command
runs the deck again on Sparse 1.3, keeps the stopped run's deck and log as `run_klu.sp` and `run_klu.log`, and
prints `sparse_rerun = 1`.

Every command prints `stepped_ops`, the number of operating points that needed gmin or source stepping, and
`ngspice_s`, the simulation's wall time. After the sign-off, `sawband convergence` (`make convergence`) reads the
logs of every `tune`, `trim` and `supply` run in `build/signoff/resonator/spec` and fails when any operating point
needed stepping, when a bench has no run or when a run has no log.

### Code search

`trim` finds the lowest `gcode` whose top (`fcode` 0) reaches 25 MHz and the `fcode` nearest 25 MHz by bisection on
the sign of Im(H) at 25 MHz against its sign at 2 MHz at the first operating point, then the smallest `qcode` whose
Q is at least 30 (or negative), then the nearest `fcode` again. Every AC run of the search starts at 2 MHz (the sign
tests sweep 2, 13.5 and 25 MHz, because `ac lin 2` gives one point in ngspice 45; the fine centre and Q sweeps run
from 2 to 28 MHz and read 22 to 28 MHz), and counts in `search_flips` the points whose Im(H) at 2 MHz has the other
sign than at the first operating point. A false operating point inverts every later decision of the search without
an error, so `sawband measure trim` fails the run when `search_flips` is not 0. `tune` counts the same at a 2 MHz
point after each `gcode`'s reset, and `sawband measure tune` fails on it too; its `fcode` steps are not checked.

## Resonator figures

The tune and trim benches write their results with `wrdata`, under `set wr_singlescale` and `set wr_vecnames`, and
`sawband measure` turns them into the figures that the sign-off judges. H is the transfer from the input to the
differential output at node A, V(outp - outn) / V(input). You run it as

    sawband measure tune [--dir DIR] [--log NAME]
    sawband measure trim --kick SECONDS [--dir DIR] [--log NAME]
    sawband measure supply [--dir DIR] [--log NAME] [--netlist NAME]

and it prints one `name = value` line a figure. It reads the files from DIR, or from `$SIGNOFF_DIR` when that is
set, or else from the current folder. `--kick` is the time (s) at which the trim bench kicks the block. `--log`
names the bench's ngspice log in that folder (`run.log` by default), and `--netlist` the supply bench's netlist of
the block (`cells.spice` by default).

Every bench first checks its operating point. The deck prints `vdd_v`, `vcm_v`, `cm_a_mv`, `cm_b_mv`,
`vload_a_v`, `vload_b_v` and `idd_ua` into its log after its `op`, and the command fails when either common mode
is more than 30 mV from `vcm` or either load gate lies within 0.1 V of a rail, as the common-mode loop benches do.
The figures of a bench that fails this check would describe a circuit that the block cannot be. The trim bench
prints the same figures again under the names `final_vdd_v` and so on, after a fresh operating point at its trimmed
codes, and `measure trim` checks that set too, since every code change solves a new operating point.

| file | vectors |
|---|---|
| `tune.data` | `frequency`, `gcol`, `fcol` and `h`, one block a code pair, each block with its own header line (`set appendwrite`) |
| `trim_ac.data` | `frequency` and `h` |
| `trim_tran.data` | `time`, `vd` (v(outp) - v(outn)), `vc` ((v(outp) + v(outn)) / 2) and `vcb` ((v(bp) + v(bn)) / 2, node B's common mode) |

ngspice 45 writes a complex vector as two columns, real and imaginary, and heads both with the vector's name.
`gcol` and `fcol` must hold one whole number throughout their block. A code vector that is made from `frequency`
in an AC plot comes out complex, which is accepted as long as its imaginary part is zero.

### Centre frequency and Q

fc is the frequency where Im(H) crosses zero inside the -3 dB band around the peak of |H|. The crossing is found
with Brent's method on a cubic spline of the points around it, and it holds for a plain and an inverting transfer,
stable or unstable. Q is fc over the distance between the -3 dB points of |H|, which are found the same way on
both sides of the spline's peak. Its sign is taken from the slope of the unwrapped phase of H at fc. A falling
phase is a stable resonance and gives a positive Q, and a rising phase an unstable one with a negative Q. The
wrapped phase jumps by 360 degrees at fc of an inverting transfer and would read a stable resonator as unstable.

| figure | meaning |
|---|---|
| `fc_min_mhz`, `fc_max_mhz` | least and largest fc over every code pair of the tune bench |
| `step_max_pct` | largest step (f_hi - f_lo) / f_lo * 100 between adjacent fc values in 20 to 30 MHz |
| `fc_error_pct` | \|fc - 25 MHz\| / 25 MHz * 100 at the trimmed codes |
| `q` | signed Q at the trimmed codes |

`step_max_pct` also counts the gap from the last fc at or below 20 MHz to the first one above it, and the gap from
the last fc below 30 MHz to the first one at or above it, because a target inside either gap can't be reached.
Where fc doesn't reach a band edge, the steps start or end at the nearest fc, and `fc_min_mhz` or `fc_max_mhz`
shows the shortfall.

### Ring-down

The trim bench kicks the differential and the common mode at the same instant and writes both outputs. For each,
the deviation is the distance from its mean over the 20 ns before the kick. The decay rate comes from a straight
line through the logarithm of the largest deviation in each whole 0.1 us block after the kick, taken at the time
of that largest point. Blocks below 1e-4 of the peak are left out as numerical noise. When fewer than three blocks
remain, the rate is taken from the ring ratio instead, held at 1e-4, over the time from the kick to the start of
the last microsecond. The method does not need the common mode to ring, so it serves a slow or an overdamped
common-mode resonance as well.

| figure | meaning |
|---|---|
| `ring_ratio`, `cm_ring_ratio` | largest deviation over the last 1 us of the run, or over the 0.4 us before the kick where that is larger, over the largest one after the kick, of `vd` and of the worse of `vc` and `vcb` |
| `decay_per_us`, `cm_decay_per_us` | decay rate of the envelope of `vd` and of the slower of `vc` and `vcb` in 1/us, positive for a decaying one |
| `tuned` | 1 where \|fc error\| is at most 0.5 %, Q is at least 30 and both envelopes decay (rate above 0 and ring ratio below 1), else 0 |

The run must last at least 3.5 us after the kick. At Q 45 the envelope of a stable resonator falls to only 0.175
of its peak in 2 us, so a shorter run would fail it. The deviation before the kick counts in the ring ratio, so a
loop that already oscillates at a low level before it is kicked reads that level as ringing. `tuned` follows the
specification's wording: it does not hold Q to 45 or the ring ratio to 0.05, which the rows `q_step`, `ringing` and
`cm_ringing` judge at the three corners.

### Supply tails

The supply bench runs one operating point at the top codes (`gcode` 15, `qcode` 15, `fcode` 63) with
`.option savecurrents` and writes every vector to the ASCII raw file `supply.raw`. The command flattens the block's
netlist down to its kit devices, follows the deck's `.include` lines (but not the kit's model files), and sorts the
nfet pairs by the nets that they join, so it reads a flat extracted netlist, which names no cell, in the same way
as a hierarchical one.

| group | gates on | drains on |
|---|---|---|
| `fwd` | `outp`, `outn` | `bp`, `bn` |
| `fb` | `bp`, `bn` | `outp`, `outn` |
| `input` | `inp`, `inn` | `outp`, `outn` |
| `nc` | `outp`, `outn` | `outn`, `outp` (cross-coupled) |

A tail is the net on the other side of a group's pair devices. Its current is the sum of the `id` of those devices,
and its voltage is the node voltage from the raw file. Note that ngspice gives `id` in the direction of
conduction, so a finger that Magic lists with its drain on the tail counts the same. A device whose drain and
source are on one net is a dummy and is left out.

| figure | meaning |
|---|---|
| `tail_ua_<group>_min`, `tail_ua_<group>_max` | least and largest tail current of the group, in uA |
| `tail_v_<group>_min` | lowest tail voltage of the group, the headroom of its tail device, in V |
| `tails_<group>` | number of tails in the group: 23 for `fwd` and `fb` (one a slice), 1 for `input` and `nc` |

At the top codes every gyrator slice is on, so the 23 slice tails of each gyrator all carry about 3.33 uA. A group
without a pair device, a tail that holds only one side of a pair, a pair device with a multiplier and a vector that
the raw file lacks are errors.

### Errors

The command exits with status 2 and a message on standard error when a file is missing or empty, or holds a line
that is not all numbers, a row of the wrong width, a value that is not finite or a header that differs from the
first. It fails in the same way when a -3 dB point lies outside the sweep, when Im(H) doesn't cross zero in the
band, when the run ends less than 3.5 us after the kick, when a kick has no response and when trim is given no
kick time. Every bench fails when its log is missing, lacks one of the operating-point figures or shows a false
operating point, and the supply bench also when its raw file is missing, empty, binary or garbled, holds other than
one point, or holds a value that is not finite.

`tests/test_resonance.py` runs RLC decks from `tests/cases` through ngspice and holds fc within 0.1 % and Q within
1 % of the hand calculation, for plain, inverting and unstable tanks, and the decay rate within 3 % of pi fc / Q.
A pair of nodes with a 25 MHz differential and a 3 MHz common-mode resonance, kicked in both modes at once, gives
the same envelopes as each mode kicked alone. `tests/test_supply.py` reads the tails of a hand netlist, in
hierarchical and flat form, from a hand raw file against the hand sums, and runs a deck of kit pairs through ngspice
to show that each tail carries what its tail device sinks.

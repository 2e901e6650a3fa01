Resonator
=========

The resonator is the block that the first release proves the tool on: a differential Gm-C resonator for a 100 MHz
fs/4 band-pass delta-sigma modulator, tunable over 20 to 30 MHz. You drive it at ``inp`` and ``inn`` from a stage
whose common mode is ``vcm``, load each output with the next stage's 0.25 pF, sink 10 uA at ``ibias``, and set
its centre frequency and Q with three codes.

The design
----------

Node A (``outp``, ``outn``) carries the output. Two gyrator transconductors (``xfwd`` from A to B, ``xfb`` from B
back to A) and the node-B capacitance make node A see an inductor; ``gcode`` switches the number of slices on in
both. The varactor bank across node A sets fc (``fcode``), and the cross-coupled pair across node A cancels part of
the loss (``qcode``). Each node has its own common-mode loop.

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - joins
   * - ``xin``
     - ``gm_input``
     - ``inp``, ``inn`` to node A
   * - ``xfwd``, ``xfb``
     - ``gm_gyrator``
     - A to B (crossed), B to A
   * - ``xca``, ``xcb``
     - ``cap_node_a``, ``cap_node_b``
     - MIMs from each side of A and of B to vss
   * - ``xbank``
     - ``varactor_bank``
     - across node A, ``fcode[5:0]``
   * - ``xnc``
     - ``negative_conductance``
     - across node A, ``qcode[3:0]``
   * - ``xcma``, ``xcmb``
     - ``cmfb``
     - node A's and node B's common mode, to their load gates ``vla`` and ``vlb``
   * - ``xbias``
     - ``bias``
     - ``ibias`` to the tail biases, the DAC reference and ``vcm``

The schematic is ``xschem/resonator.sch``; the layout is ``layout/resonator.tcl``, which places the cells' layouts
and routes them (219.4 by 151.1 um, 33,142 um2). Node A runs as one pair between vss shields in a channel between
the cell columns, node B along the gyrators, both with no code or supply wire across them on an adjacent layer.
No fixed loss was added at node A: at the trimmed codes Q at ``qcode`` 0 is 24.4 (tt), 25.3 (slow_hot) and 24.5
(fast_cold) on the extracted top, below 30 (the first ``trim`` runs named below).

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - ``inp``, ``inn``
     - input
     - differential input, common mode at ``vcm``
   * - ``outp``, ``outn``
     - output
     - node A
   * - ``vcm``
     - output
     - common-mode reference of nodes A and B (2/3 vdd)
   * - ``ibias``
     - input
     - 10 uA reference current sunk by the block
   * - ``fcode[5:0]``
     - input
     - varactor bank code; a set bit adds capacitance
   * - ``gcode[3:0]``
     - input
     - gyrator code: 8 + gcode slices on in both transconductors
   * - ``qcode[3:0]``
     - input
     - negative-conductance tail code
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V nominal, 1.62 to 1.98 V

Benches
-------

Each bench is drawn in ``bench/`` and netlisted to a plain ngspice deck. The sign-off runs it on the extracted top
at every corner as the command ``sawband bench NAME``, which adds the nodesets of the block's operating point at
the run's process, temperature and supply, runs the deck and turns its data files into the figures (README,
"Resonator top" and "Resonator figures").

* ``tune`` runs an AC sweep at every ``gcode`` at ``fcode`` 0 and 63, and at every ``fcode`` between them for each
  ``gcode`` whose range meets 19.8 to 30.3 MHz. A set bit only adds capacitance, so every code of a ``gcode`` lies
  inside its two ends, and a range wholly outside the band can't change any of the three figures.
* ``trim`` finds the lowest ``gcode`` whose top reaches 25 MHz and the ``fcode`` nearest 25 MHz by bisection on the
  sign of Im(H) at 25 MHz against its sign at 2 MHz, then the smallest ``qcode`` whose Q is at least 30 (or
  negative), then the nearest ``fcode`` again. Every AC run of the search includes 2 MHz, and the run fails where
  Im(H) there has the other sign than at the first operating point. At the trimmed codes it checks the operating
  point again, writes a fine AC sweep, runs a 4.05 us transient with 0.04 pC differential and common-mode kicks
  together at 0.5 us, and the input-referred noise at the trimmed fc.
* ``supply`` solves the operating point at ``gcode`` 15, ``qcode`` 15 and ``fcode`` 63 and prints the supply
  current and every tail's current and source voltage.

``gcode`` is set by parameters and a reset, because a nodeset can follow a parameter but not an altered source, and
the gyrators' switch nets must start at their code's levels; ``fcode`` and ``qcode`` are altered. The nodesets
cover the bias cell's outputs and inner nodes, both load gates, the inner nodes of both common-mode loops, the switch
nets of both gyrators and the varactor wells. Their values come from ``sawband.operating``, which solves the bias
cell, a slice, the load units and each loop's wideband and slow paths from the tables, and lies within 1 mV of
ngspice on every such node but the loops' trim gates (within 17 mV) at tt and at ss, -40 C, 1.62 V
(``tests/test_bench.py``).

Results
-------

Figures on the extracted top, from the CI run of commit e6eae0f (``.ci/run`` on a clean clone under ``taskset -c
0,1``; README, "CI time"), in which every operating point of all 49 bench runs converged without gmin or source
stepping and no run had to fall back from KLU. ``tune`` and ``supply`` equal the earlier runs of the plain decks of
commit fb5500a to the printed digits. The ``trim`` ring ratios read higher than before, because the transient now
runs at a 2 ns step from a converged operating point (design review, K7).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow_hot
     - fast_cold
   * - ``fc_low`` (``tune.fc_min_mhz``)
     - at most 20 MHz
     - 12.92
     - 9.97
     - 16.23
   * - ``fc_high`` (``tune.fc_max_mhz``)
     - at least 30 MHz
     - 44.07
     - 33.25
     - 56.64
   * - ``fc_step`` (``tune.step_max_pct``)
     - at most 1 %
     - 0.283
     - 0.240
     - 0.331
   * - ``fc_trim`` (``trim.fc_error_pct``)
     - at most 0.5 %
     - 0.027
     - 0.067
     - 0.105
   * - ``q_settable``, ``q_step`` (``trim.q``)
     - 30 to 45
     - 31.17
     - 31.70
     - 31.92
   * - ``ringing`` (``trim.ring_ratio``)
     - at most 0.05
     - 0.0018
     - 0.0021
     - 0.0021
   * - ``cm_ringing`` (``trim.cm_ring_ratio``)
     - at most 0.05
     - 0.0291
     - 0.0251
     - 0.0199
   * - ``noise`` (``trim.vn_nv``)
     - at most 30 nV/rtHz
     - 14.65
     - 20.20
     - 11.77
   * - ``supply_current`` (``supply.idd_ma``)
     - at most 1.5 mA
     - 0.453
     - 0.451
     - 0.457
   * - ``area`` (``resonator.area_um2``)
     - at most 40,000 um2
     - 33,142
     -
     -
   * - ``mc_yield`` (``trim.tuned``, mean of 40 at tt, 1.62 V)
     - at least 0.95
     - 1.00 (40 of 40)
     -
     -
   * - ``fc_prediction``, ``q_prediction``
     - at most 10 %
     - not measured: the tool's prediction is not built yet
     -
     -

At fast_cold, ``cm_ring_ratio`` read 0.0088 in the earlier runs, whose transient started from an operating point
solved to ngspice's default tolerance. It is node B's common mode, whose kick reaches it only through the gyrators
(0.64 mV peak), so the ratio is set by some 13 uV left over the last microsecond, and the residue of an unconverged
operating point (82 uV at a trim gate) relaxed into that tail and partly cancelled it. From a converged point it
reads 0.0197 at 1 ns and 0.0199 at 2 ns (design review, K7).

The trimmed codes were ``gcode`` 5, ``fcode`` 1, ``qcode`` 3 at tt; 10, 15, 4 at slow_hot; 3, 24, 3 at fast_cold.
In the Monte Carlo (40 samples at tt, 1.62 V), ``gcode`` ran from 5 to 6, ``fcode`` from 0 to 24 and ``qcode`` from 3
to 4, Q from 30.04 to 32.77, the fc error up to 0.17 %, ``ring_ratio`` from 0.0015 to 0.0025 and ``cm_ring_ratio``
from 0.024 to 0.030; no sample's search changed the sign at 2 MHz, and each took 54 to 79 s of ngspice time. ``cm_ring_ratio`` is node B's common mode at tt and slow_hot (0.0047 and 0.0041 for node A alone): the
kick reaches node B only through the gyrators, and B's loop decays at 0.83 to 0.91 per us against A's 2.5.

Tails at the top codes (``supply``): each gyrator slice carries 3.31 to 3.34 uA with its source at 0.338 V
(slow_hot) to 0.513 V (fast_cold); the input tail carries 131.8 to 133.2 uA with its source at 0.325 to 0.496 V;
the negative-conductance tail 1.54 to 1.56 uA.

Slow and cold crossing
----------------------

The crossing at ss, -40 C, 1.62 V with nominal passives was run once outside CI, with ``signoff sim`` from a
scratch configuration (``build/scratch/ss_cold.toml``) that includes ``signoff/resonator.toml`` and adds the
corner, on the benches of commit fe20f43 (``trim`` and ``supply``, ``build/study/v3_*``) and e6eae0f (``tune``,
``build/study/v4_tune_ss_cold``). Before this work every operating point there fell
into gmin stepping, the kit varactor's ``log(cosh)`` overflowed and ``tune`` had not finished after 30 minutes. Now
every operating point of the three benches converges without gmin or source stepping, and no log holds an ngspice
error. (At commit 9870a3f, whose transient ran on KLU, the ``trim`` transient stopped at its first point there and
ran again on Sparse 1.3; the transient now runs on Sparse 1.3.)

.. list-table::
   :header-rows: 1

   * - bench
     - figures at ss, -40 C, 1.62 V
     - ngspice wall time
   * - ``tune``
     - fc 14.46 to 48.62 MHz, largest in-band step 0.268 %, no sign change at 2 MHz
     - 146 s
   * - ``trim``
     - codes 4, 7, 3; fc error 0.097 %; Q 31.70; ring ratio 0.0020; common-mode ring ratio 0.0272; noise
       11.98 nV/rtHz; tuned 1
     - 76 s
   * - ``supply``
     - 0.442 mA; slice tails 3.237 uA with their sources at 0.266 V; input tail 129.0 uA at 0.267 V
     - 3 s

Every figure meets its row. The wall times were taken with seven benches and a CI run sharing an eight-core
machine.
The load gates sit at 0.379 V, which the tool's nodesets give within 0.4 mV.

What is not run
---------------

* The noise at slow_hot with the highest ``gcode`` that reaches 25 MHz forced (``signoff sim ... trim --corner
  slow_hot --samples 0 --at pick_highest=1`` at commit 0e4afc0) is 21.55 nV/rtHz at ``gcode`` 12, ``fcode`` 58,
  ``qcode`` 3, against 20.20 at the lowest, ``gcode`` 10. The comparison with a hand sum of the device noise
  currents (R6) was not made.
* The other crossings of the specification's ranges (fast and hot at 1.62 V, passives against transistors) were not
  run (``release:study:crossings`` in ``signoff/pending``); their process and temperature must first be added to
  ``design/corners.toml`` and tabulated, or the bench command fails.
* The tool's prediction (``fc_prediction``, ``q_prediction``) is not built.

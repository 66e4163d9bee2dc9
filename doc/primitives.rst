Primitives
==========

Every figure on this page comes from ``signoff run signoff/primitives.toml`` (signoff 1.6c) on the netlists that it extracts from the layouts with wire resistance and capacitance (``parasitics = "rc"``), unless a line names another run. The tables of each run are left in ``build/signoff/primitives/spec/BENCH``, one folder for each bench. The corners are those of the specification (tt at 27 C, ss_hot at 85 C, ff_cold at -40 C, all at 1.2 V), and the mismatch rows use 30 samples at tt with the fixed seeds of ``signoff``.

.. list-table:: Signed-off cells, with their area and the worst figures of the signoff run of this page over the corners and the 30 samples
   :header-rows: 1
   :widths: 30 10 60

   * - cell
     - area (um2)
     - figures, against the row's limit
   * - ``trimmirror_n_w1p25_l0p5_r2_u8_f8_b3_s2x0p13_c4x0p3_a2x0p5x4_rh0p5x14_k3_g0p5``
     - 2205.7
     - trim steps 0.885 to 1.095 LSB over both mirrors (0.5 to 1.5); window edge 0.343 V (at most 0.45); Rout 39.3 kOhm (at least 20); full-scale error -8.01 to 6.30 % at mean +- 3 sigma (stretch, +-5, missed)
   * - ``trimmirror_p_w2p5_l0p5_r2_u8_f8_b3_s4x0p13_c12x0p13_a4x0p5x8_rh0p5x46_k3_g1``
     - 3888.0
     - window edge 0.846 V (at least 0.75); Rout 39.2 kOhm (at least 20); full-scale error -2.87 to 1.81 % at mean +- 3 sigma (stretch, +-5)
   * - ``trimmirror_n_w0p5_l1p6_r2_u8_f2_b3_s2x0p13_c4x0p3_a2x0p5x4_rh0p5x14_k3_g0p5``
     - 2588.7
     - no bench row; at its 6.6 uA reference, by hand on the schematic, steps 0.998 to 1.001 LSB and window edge 0.300 V at ss_hot (see its section)
   * - ``ring_p_w0p5_d2_1x0p5``
     - 16.9
     - no bench; pex open on a 'tool:' row
   * - ``ring_n_w1_d2_1x0p5``
     - 30.4
     - no bench
   * - ``pair_n_w2_l1_f4_t4_g0p5``
     - 142.3
     - input offset -4.03 to 4.90 mV at mean +- 3 sigma (stretch, +-10)
   * - ``pair_p_w2_l0p5_f4_t4_g1``
     - 143.5
     - input offset -4.82 to 4.84 mV at mean +- 3 sigma, judged by no row
   * - ``cascode_n_w1p25_l0p5_u2x0p5_f4_g0p5``
     - 59.1
     - Rout over ro of the lower device 18.2 at the corners, 16.1 at the supply and temperature crossings, 21.3 over the samples (stretch, at least 10)
   * - ``cascode_p_w2p5_l0p5_u4x0p5_f4_g1``
     - 126.4
     - the same ratio 18.8, 13.7 and 24.3 (stretch, at least 10)
   * - ``rarray_s16_w5_l20_d1_g0p5``
     - 2323.5
     - ratio of two units -0.571 to 0.646 % at mean +- 3 sigma (stretch, +-1); largest unit against the mean 0.180 % at the corners
   * - ``carray_u7p4_r2_abbabaab_d1``
     - 3075.6
     - ratio of the two groups -0.183 to 0.193 % at mean +- 3 sigma (stretch, +-0.5); 0 at the corners

Every cell passes drc, lvs and pex, except the pex of ``ring_p_w0p5_d2_1x0p5`` (see its section).

3-bit trim mirror
-----------------

Design
~~~~~~

The trim mirror is the one owner of a stage's bias current, and it must hold that current over the range of the node it feeds. The reference current enters the diode node ``iref``, which is the gate of the reference pair and the drain of the reference cascode. Every output unit is a copy of the reference pair, and the output current is the fixed units plus the binary legs of 1, 2 and 4 units that the trim bits switch in::

    I(out) = Iref * (unit fingers / reference fingers) * (fixed units + code)

With 50 uA into two reference fingers and eight fingers a unit, one unit carries 200 uA, so the mirror gives 1.6 mA at code 0 and 3.0 mA at code 7.

Each unit's drain reaches a common node ``a`` through a series switch, and ``a`` reaches ``out`` through one cascode of all the units. An amplifier (a common-source device on an ``rhigh`` load to the far rail) senses ``a`` and drives the cascode's gate ``go``, so ``a`` stays at the amplifier's own VGS whatever ``out`` does. The reference branch has the same stack at a quarter of a unit: the reference pair, an always-on switch, a cascode and a second amplifier of the same size that holds the node ``cr`` at the same voltage. The units' drains and the reference pair's drain therefore sit at one voltage at every code, one switch drop below ``a``, and the switch drop is the same in both branches because every switch carries the same current density. The amplifier multiplies the cascode's output resistance by its gain (about 7 in the NMOS cell and 10 in the PMOS cell at tt), so the units see no change of ``out`` until the cascode leaves saturation.

Two simpler forms were sized first in schematic runs at the three corners, which are not kept in the repository. A plain cascode whose bias copies the reference diode puts the units' drains a full VGS above the rail and needs about 0.7 V of headroom at ``out``. A low-voltage cascode biased from ``iref`` through a resistor kept the window inside 0.45 V of headroom but reached only 10 to 20 kOhm at 3 mA, even with devices larger than the whole old cell, because the lv devices have an intrinsic gain of about 20 at the 0.2 to 0.3 V of VDS they get there. A trim bit that moves a cascode gate between its bias and the rail, as the plan has it, would need a switch that passes a bias of about 0.8 V, which a single NMOS gate at 1.2 V cannot, and a complementary switch would put both wells in each cell. The switches therefore stay driven from the rail and sit under the regulated node, where their on-resistance costs only the switch drop.

The PMOS mirror is the same circuit with PMOS devices, sourcing into ``out``. Its switches conduct with the gate low, so its trim inputs are active low (``trim0_b`` to ``trim2_b``), and its loads run from the amplifiers to ``vss``.

.. list-table:: Devices of the signed-off trim mirrors (W of one finger / L in um)
   :header-rows: 1

   * - part
     - NMOS cell
     - PMOS cell
   * - mirror unit, 8 fingers; reference pair, 2 fingers
     - 1.25 / 0.5
     - 2.5 / 0.5
   * - switch, 8 fingers a unit, 2 for the reference
     - 2.0 / 0.13
     - 4.0 / 0.13
   * - cascode, 8 fingers a unit, 2 for the reference
     - 4.0 / 0.3
     - 12.0 / 0.13
   * - amplifier, each of two
     - 4 fingers of 2.0 / 0.5
     - 8 fingers of 4.0 / 0.5
   * - amplifier load, each of two
     - rhigh 0.5 / 14 (45.6 kOhm at tt)
     - rhigh 0.5 / 46 (149 kOhm at tt)

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - port
     - NMOS mirror
     - PMOS mirror
   * - ``iref``
     - reference current into the diode (about 0.55 V at tt)
     - reference current out of the diode (about 0.47 V at tt)
   * - ``gate``
     - unit gates; tie to ``iref`` directly or through an RC filter
     - unit gates; tie to ``iref`` directly or through an RC filter
   * - ``out``
     - output current, sunk
     - output current, sourced
   * - ``trim0`` to ``trim2``
     - trim bits, on at VDD
     - (``trim0_b`` to ``trim2_b``) trim bits, on at 0 V
   * - ``vdd``
     - on-level of the always-on switches, far end of the loads
     - supply, n-tap ring and NWell
   * - ``vss``
     - ground and p-tap ring
     - on-level of the always-on switches, far end of the loads

A filter between ``iref`` and ``gate`` carries no DC current, so it does not move the units' gate voltage. The amplifiers' loop is slow, because its pole is set by the load resistance and the cascode's gate capacitance (tens of ns), so the raised output resistance holds only far below the RF band, and at RF ``out`` sees the plain cascode. No transient or AC bench of the cell is in the configuration yet. The amplifiers draw about 10 uA (NMOS) and 2.4 uA (PMOS) each from the far rail, which is the cell's only current beyond the reference and the output.

Layout
~~~~~~

Every device row is a line of two-finger devices of the kit's ``nmos`` or ``pmos`` PCell, abutted on their shared outer columns, with a one-finger dummy of the row's finger size at each end. The dummies' gates and far columns are on the rail. In the mirror and amplifier rows the near column is the rail too, so those dummies are shorted. In the switch, cascode and reference rows the near column is the row's outer net (``a`` or ``cr``), so those dummies are off devices on that net, and LVS compares them. The row plan (``bustle/params/placement.py``) gives every row's order and nets, and both the schematic generator and the layout script are built from it, so the two cannot disagree on a device or a dummy.

The 61 mirror pairs are folded into three rows. The reference pair sits in the middle of the middle row, every other group is split between the middle row and the two outer rows, and the outer rows are each other's reverse, so every group (fixed, leg0, leg1, leg2) has its centroid at the reference pair in both dimensions. The two switch rows and the two cascode rows stand above the mirror rows, both switch rows holding half of every group in one order that is symmetric about the row's centre, because one column wire runs through both rows. The reference switch, the reference cascode and the amplifier row (the two amplifiers interleaved as ABBA) sit at the top, and the two ``rhigh`` loads stand upright at the right. Each cell sits in its own tap ring (p-tap on ``vss`` for the NMOS mirror, a 1 um n-tap on ``vdd`` in one NWell for the PMOS mirror). The PMOS cell also has two n-tap strips across its inside, joined to the ring, because its p+ Activ would otherwise lie more than 20 um from an n-tap (LU.a). Its loads lie in the NWell, so their bulk is ``vdd``.

Wiring
~~~~~~

The wiring is sized for the largest current of each net at code 7 and 85 C, from the current-density table of the SG13G2 process specification: Metal1 1 mA/um, Metal2 2 mA/um, 0.3 mA a contact and 0.4 mA a Via1. Every unit and reference finger carries 25 uA at code 7, so a column shared by two fingers carries 50 uA and lands on its track through one Via1. Where Metal1 and Metal2 are stacked, the capacity of the track is the sum of the two. The rail is ``vss`` in the NMOS cell and ``vdd`` in the PMOS cell, and the far rail is the other supply. The figures hold for both cells.

.. list-table::
   :header-rows: 1

   * - net
     - largest current
     - narrowest Metal1
     - narrowest Metal2
     - cuts at each landing
     - limit
   * - ``out``
     - 3.0 mA
     - 0.16 um column (50 uA)
     - 1.5 um track, pin at its middle
     - 1 Via1 a column
     - 1.5 um of Metal2
   * - ``a``
     - 3.0 mA
     - 0.16 um column (50 uA)
     - 1.5 um over the switch and cascode rows, joined by a plate across their gate lines
     - 1 Via1 a column
     - 1.5 um of Metal2
   * - rail
     - 3.1 mA
     - 1.05 um rail track
     - 1.05 um rail track stacked on the Metal1, pin at its middle
     - 6 Via1 where each mirror row lands (1.05 mA, 3 needed)
     - 1.05 mA + 2.1 mA = 3.15 mA
   * - rail over each mirror row
     - 1.05 mA
     - 0.16 um column (50 uA)
     - 0.55 um (middle row), 0.5 um (outer rows, 1.0 mA)
     - 1 Via1 a column
     - 0.53 um of Metal2
   * - ``fixed``
     - 1.6 mA
     - 0.16 um column
     - 0.8 um over the switch rows and at the side; 0.55 and 0.3 um beside the mirror rows (1.05 and 0.55 mA)
     - Metal2 to Metal2, no cut
     - 0.8 um of Metal2
   * - ``leg2``
     - 0.8 mA
     - 0.8 um side track
     - 0.4 um over the switch rows; 0.3 and 0.2 um beside the mirror rows (0.55 and 0.25 mA)
     - 2 Via1
     - 0.8 um of Metal1, 2 cuts
   * - ``leg1``
     - 0.4 mA
     - 0.4 um side track
     - 0.2 um
     - 1 Via1
     - 0.4 um of Metal1, 1 cut
   * - ``leg0``
     - 0.2 mA
     - 0.3 um side track
     - 0.2 um
     - 1 Via1
     - 0.2 um of Metal1, 1 cut
   * - far rail
     - 0.02 mA
     - 0.21 um gate line
     - 0.3 um side track
     - 1 Via1
     - minimum widths
   * - ``iref``, ``ar``, ``cr``
     - 0.05 mA
     - 0.16 um column
     - 0.2 um
     - 1 Via1
     - minimum widths
   * - ``gr``, ``go``
     - 0.01 mA
     - 0.16 um column
     - 0.3 um
     - 1 Via1
     - minimum widths

The rail track is the stacked strip at the right side of the mirror rows. Each mirror row lands on its Metal1 through a Via1 array beside its Metal2, so each landing carries exactly one row's current. The tap ring joins the rail at one place only, so its Metal1 carries no rail current. ``tests/test_layout.py`` reads the built GDS and holds the ``out`` track, the rail track and the three rail landings of each cell to this table, with copies narrowed or stripped of a via just past each limit.

.. list-table:: Areas
   :header-rows: 1

   * - cell
     - area (um2)
     - old cell (um2)
     - devices alone (um2)
   * - ``trimmirror_n_w1p25_l0p5_r2_u8_f8_b3_s2x0p13_c4x0p3_a2x0p5x4_rh0p5x14_k3_g0p5``
     - 2206 (54.7 x 40.3 um)
     - 3055
     - about 670
   * - ``trimmirror_p_w2p5_l0p5_r2_u8_f8_b3_s4x0p13_c12x0p13_a4x0p5x8_rh0p5x46_k3_g1``
     - 3888 (55.3 x 70.4 um)
     - 3798
     - about 1500

Neither cell reaches half of the old cell's area, and the miss is on ``signoff/pending``. The old cells held only the mirror units and their switches. The cascodes for 3 mA, the amplifiers and the loads add 1.3 to 2.5 times that device area, and the PMOS cascodes (12 um fingers) were kept wide for the compliance margin at ss, -40 C and 1.14 V.


Results
~~~~~~~

The bench ``mirror`` (``benches/mirror.sp`` with the post script ``bustle/bench/mirror.py``) ties ``gate`` to ``iref``, sweeps the trim code with ``out`` at VDD/2, and then sweeps ``out`` from 0 to VDD in 10 mV steps at code 7. One LSB is the unit current that the width ratio gives (200 uA at 50 uA of reference). The window is the range of ``out``, around VDD/2, over which the code-7 current stays within 1 % of its value at VDD/2, with each edge interpolated between sweep points. Rout is the slope of a least-squares line over VDD/2 +- 50 mV, as headroom over current. The figures below are from ``signoff run signoff/primitives.toml`` on the extracted layouts, in which every row of the configuration was met.

.. list-table:: Corners
   :header-rows: 1

   * - cell
     - corner
     - code 0 (mA)
     - code 7 (mA)
     - smallest step (LSB)
     - largest step (LSB)
     - full-scale error (%)
     - window (V)
     - Rout (kOhm)
   * - NMOS
     - tt
     - 1.603
     - 2.988
     - 0.946
     - 1.008
     - -0.40
     - 0.318 to 1.2
     - 67.3
   * - NMOS
     - ss_hot
     - 1.604
     - 2.982
     - 0.945
     - 1.001
     - -0.59
     - 0.343 to 1.2
     - 39.3
   * - NMOS
     - ff_cold
     - 1.603
     - 2.991
     - 0.941
     - 1.013
     - -0.31
     - 0.305 to 1.2
     - 109.5
   * - PMOS
     - tt
     - 1.599
     - 2.983
     - 0.955
     - 1.003
     - -0.57
     - 0 to 0.858
     - 68.1
   * - PMOS
     - ss_hot
     - 1.598
     - 2.974
     - 0.949
     - 0.997
     - -0.88
     - 0 to 0.846
     - 39.2
   * - PMOS
     - ff_cold
     - 1.599
     - 2.989
     - 0.957
     - 1.008
     - -0.38
     - 0 to 0.870
     - 122.7

An edge at 0 or at VDD is the end of the sweep: the current never left the 1 % band on that side. The rows ask for the NMOS window to reach 0.45 V or lower and 0.90 V or higher, and the PMOS window 0.30 V or lower and 0.75 V or higher, with Rout of at least 20 kOhm. The least margins at the corners are 107 mV on the NMOS low edge and 96 mV on the PMOS high edge, both at ss_hot.

.. list-table:: Mismatch, 30 samples at tt
   :header-rows: 1

   * - cell
     - smallest step, least (LSB)
     - largest step, greatest (LSB)
     - full-scale error, mean and sigma, least and greatest (%)
     - window edge, worst (V)
     - Rout, least (kOhm)
   * - NMOS
     - 0.885
     - 1.095
     - -0.85 and 2.38, -4.57 and 4.55
     - 0.320
     - 62.1
   * - PMOS
     - 0.939
     - 1.024
     - -0.53 and 0.78, -1.82 and 1.30
     - 0.856
     - 64.2

Every binding row holds over the samples with a margin of at least 0.38 LSB on the steps, 106 mV on the window and 42 kOhm on Rout.

Three stretch rows judge the full-scale error over the same 30 samples. ``mirror_fullscale_mc`` asks every sample to lie within +-5 % and is met, because the 30 of this run lay between -4.57 and 4.55 %. ``mirror_fullscale_n_3sigma`` and ``mirror_fullscale_p_3sigma`` ask the same of the mean +- 3 sigma of each mirror. The PMOS mirror's is -2.87 to 1.81 % and is met. The NMOS mirror's is -8.01 to 6.30 % (sigma 2.38 %), so it misses, and ``signoff/pending`` lists the miss. About one NMOS sample in 30 can be expected beyond +-5 %, and this draw of 30 holds none. A longer run, ``signoff sim signoff/primitives.toml mirror --samples 300``, completed all 300 samples. Over them the NMOS mirror's full-scale error spans -6.38 to 8.49 % with a sigma of 2.53 % (mean +- 3 sigma -8.02 to 7.16 %), and 17 of the 300 lie beyond +-5 %. The PMOS mirror's spans -2.93 to 1.44 % with a sigma of 0.75 %. The sigma of 1.86 % that this run prints for ``fullscale_err_pct`` pools the two mirrors' 600 values. The spread is common to every code (code 0 and code 7 move together), so it comes from the reference side. The kit gives lv NMOS a threshold mismatch of 3.9 mV um over the square root of the gate area, so the reference pair of 2 x 1.25 x 0.5 um (1.25 um2) has 3.5 mV of sigma, and at its gm/Id of 7.6 that is 2.7 % of current, which is the spread seen. A larger reference at the same W/L would reduce it as the square root of its area: a reference and units at 2.5/1.0 um fingers would halve it to about 1.3 %, at about 290 um2 more of mirror rows. The PMOS reference has 2.2 mV um and twice the area, which gives its 0.8 %. The LNA's trim and the self-tuning loop absorb a full-scale error of this size, so the smaller reference is kept.

.. list-table:: Supply and temperature crossings, code 7 at VDD/2 (mA), least window margin and least Rout
   :header-rows: 1

   * - process, temperature
     - NMOS at 1.14 V
     - NMOS at 1.26 V
     - PMOS at 1.14 V
     - PMOS at 1.26 V
   * - tt, -40 C
     - 2.991
     - 2.992
     - 2.989
     - 2.991
   * - tt, 85 C
     - 2.975
     - 2.981
     - 2.965
     - 2.972
   * - ss, -40 C
     - 2.991
     - 2.992
     - 2.989
     - 2.992
   * - ss, 85 C
     - 2.979
     - 2.985
     - 2.969
     - 2.977
   * - ff, -40 C
     - 2.990
     - 2.991
     - 2.987
     - 2.990
   * - ff, 85 C
     - 2.969
     - 2.976
     - 2.958
     - 2.965

The crossings are run by the ``at`` key of the crossing rows (1.14 and 1.26 V with -40 and 85 C at each corner) in every ``signoff run``. The supply moves the code-7 current by at most 0.25 % over 1.14 to 1.26 V, and the full-scale error stays between -1.41 and -0.26 % at the crossings. The locked step rows hold at every crossing (0.928 to 1.013 LSB), and so do the window and Rout rows, which are stretch rows there. Their least margins are the PMOS high edge at 0.761 V (ss, -40 C, 1.14 V, 10 mV of margin), the NMOS low edge at 0.362 V (ss, -40 C, 1.26 V), NMOS Rout of 23.3 kOhm (ff, 85 C, 1.14 V) and PMOS Rout of 29.4 kOhm (ss, 85 C, 1.14 V). Rout is lowest when hot, because the amplifiers' gain falls with the loads' resistance (rhigh loses about 13 % from 27 to 85 C). The PMOS high edge is lowest when cold at low supply, because the PMOS amplifier's VGS, and with it the units' VDS, is highest there.

Hand check
~~~~~~~~~~

``signoff`` does not re-simulate the window or Rout, so ``tests/test_mirror_hand.py`` compares them once with a hand calculation from the operating point. It runs ``benches/mirror_op.sp`` on the schematic netlists at tt, 27 C and 1.2 V, code 7, ``out`` at VDD/2, and ``python -m bustle.bench.handcheck`` prints the table below. The hand Rout is the regulated cascode's::

    Rout = (1 + A) * (gm_c + gmb_c) / gds_c * R_a,   A = gm_amp * (R_load || 1/gds_amp)

where the cascode terms are summed over its pairs and R_a is the resistance at ``a`` looking down (each leg's units in series with their switches, the legs in parallel).

.. list-table:: Hand figures against the same run's sweep
   :header-rows: 1

   * - figure
     - NMOS
     - PMOS
   * - gm_c + gmb_c, gds_c (mS)
     - 45.3, 2.72
     - 57.2, 3.70
   * - R_a (Ohm)
     - 574
     - 519
   * - A
     - 7.1
     - 9.6
   * - Rout, hand and sweep (kOhm)
     - 77.4 and 75.0 (1.03)
     - 84.8 and 80.8 (1.05)
   * - VDS,sat of unit plus cascode, and edge headroom from the sweep (V)
     - 0.395 and 0.308 (1.29)
     - 0.456 and 0.332 (1.37)
   * - V(a) plus VDS,sat of cascode, and edge headroom (V)
     - 0.449 and 0.308 (1.46)
     - 0.476 and 0.332 (1.43)

The test holds Rout to 0.8 to 1.25 of the sweep and the headroom estimates to 0.67 to 1.5, so a factor of 2 or a swapped edge fails it. The headroom estimates lie high because the amplifier raises ``go`` as ``out`` falls, so the cascode keeps its current some way into triode, and the edge comes only when ``go`` nears the far rail. The hand Rout at tt on the schematics (77 and 85 kOhm) also lies near the extracted bench's 67 and 68 kOhm, which include the wiring.

The arithmetic of the post script is compared with hand-worked tables in ``tests/test_mirror_bench.py``, and the deck itself is run there on ideal stand-ins with a known output resistance and compliance knee, whose window and Rout are worked in closed form.

NMOS trim mirror for the LNA
----------------------------

The LNA's output stage feeds its NMOS trim mirror about 6.6 uA of reference, an eighth of the 50 uA that ``trimmirror_n_w1p25_l0p5_r2_u8_f8_b3_s2x0p13_c4x0p3_a2x0p5x4_rh0p5x14_k3_g0p5`` was sized for. The amplifiers still hold ``a``, ``ar`` and ``cr`` at about 0.31 V, but the diode node ``iref`` falls to the units' VGS at 3.3 uA a finger, 0.36 V at tt for the 1.25/0.5 um fingers of that cell. Its reference cascode then has only about 55 mV across it and sits 65 to 69 mV under VDS,sat at the three corners. The cell ``trimmirror_n_w0p5_l1p6_r2_u8_f2_b3_s2x0p13_c4x0p3_a2x0p5x4_rh0p5x14_k3_g0p5`` is the same circuit with units and reference of 0.5/1.6 um fingers and two fixed units. The longer, narrower fingers raise ``iref`` to 0.44 to 0.56 V over the corners, which puts every conducting device in saturation. With a ratio of 4, one LSB is 26.4 uA at 6.6 uA of reference, so the output runs from 52.8 uA at code 0 to 237.6 uA at code 7, a span of 4.5 to 1 where the fifteen-unit cells give 1.9 to 1. The switches, cascodes, amplifiers and loads are those of the signed-off NMOS cell.

The row plan gives 12, 13 and 12 mirror pairs in the three mirror rows and 18 pairs in each switch and cascode row, with the reference pair at the centre as in the other cells. The wiring is sized by the same table at 25 uA a finger for 9 units (``out`` 1.8 mA on a 0.9 um track, the rail 1.9 mA on 0.65 um of stacked Metal1 and Metal2), which is about eight times the cell's own current. ``tests/test_layout.py`` holds the cell to that table. The cell's area is 2588.7 um2 (68.8 x 37.6 um). It is wider than the fifteen-unit cell because the 1.6 um fingers set the mirror rows' pitch.

Operation at 6.6 uA
~~~~~~~~~~~~~~~~~~~

``benches/mirror_lna.sp`` ties ``gate`` to ``iref``, feeds ``iref`` with 6.6 uA, holds ``out`` at 0.75 V, where the LNA's PMOS diode sits, and takes an operating point at every code. It then sweeps ``out`` from 0 to VDD in 5 mV steps at code 7. The deck is no row of ``signoff/primitives.toml``. The figures below were made by running it on the schematic netlist with ``bustle.bench.handcheck.run_cell_deck``, one folder a corner under ``build/mirror_lna``, for ss_hot as follows (tt with ``mos_tt``, ``res_typ`` and 27 C, ff_cold with ``mos_ff``, ``res_bcs`` and -40 C)::

    .venv/bin/python - <<'END'
    from pathlib import Path
    from bustle.bench.handcheck import NETLISTS, instances, kit, probe, run_cell_deck
    from bustle.params import TRIM_MIRROR_LNA as cell

    folder = Path("build/mirror_lna/ss_hot")
    folder.mkdir(parents=True, exist_ok=True)
    devices = [name for name, _, model in instances((NETLISTS / f"{cell.name}.spice").read_text(), cell.name)
               if model == "sg13_lv_nmos"]
    (folder / "probes.sp").write_text(".save all\n" + "".join(
        f".save {probe('xn', 'n', name, quantity)}\n" for name in devices for quantity in ("vds", "vdss", "ids")))
    models = kit() / "models"
    run_cell_deck(folder, "benches/mirror_lna.sp", cell.name, "mirror_lna.txt",
                  [f".lib {models}/cornerMOSlv.lib mos_ss", f".lib {models}/cornerRES.lib res_wcs", ".temp 85",
                   ".param vdd=1.2"])
    END

The currents are those of ``mirror_lna.txt``. The least VDS - VDS,sat is taken from ``op_0.txt`` to ``op_7.txt`` over every device that carries at least 1 % of the reference, so the switches, the dummies and the units of the legs that are off are left out. The window is the range of ``out`` over which the code-7 current stays within 1 % of its value at 0.75 V, and Rout is the slope over 0.75 V +- 50 mV.

.. list-table:: Output current at 0.75 V (uA)
   :header-rows: 1

   * - code
     - ideal
     - tt
     - ss_hot
     - ff_cold
   * - 0
     - 52.80
     - 52.93
     - 52.98
     - 52.90
   * - 1
     - 79.20
     - 79.35
     - 79.40
     - 79.32
   * - 2
     - 105.60
     - 105.77
     - 105.81
     - 105.74
   * - 3
     - 132.00
     - 132.17
     - 132.21
     - 132.14
   * - 4
     - 158.40
     - 158.56
     - 158.59
     - 158.54
   * - 5
     - 184.80
     - 184.95
     - 184.96
     - 184.94
   * - 6
     - 211.20
     - 211.33
     - 211.32
     - 211.33
   * - 7
     - 237.60
     - 237.71
     - 237.67
     - 237.72

.. list-table:: Steps, saturation margin and window
   :header-rows: 1

   * - corner
     - steps (LSB)
     - least VDS - VDS,sat, every code (mV)
     - window at code 7 (V)
     - Rout at 0.75 V (kOhm)
   * - tt
     - 0.999 to 1.001
     - 65.3, reference pair
     - 0.284 to 1.2
     - 2096
   * - ss_hot
     - 0.998 to 1.001
     - 26.2, reference pair
     - 0.300 to 1.2
     - 1364
   * - ff_cold
     - 1.000 to 1.001
     - 35.5, reference cascode
     - 0.281 to 1.2
     - 2879

The least margin is the same at every code because it lies in the reference branch, which the code does not change. It is the reference pair when hot, whose VDS,sat grows with its overdrive while its drain stays at the amplifier's level, and the reference cascode when cold, where ``iref`` is lowest. The high edge at 1.2 V is the end of the sweep. At 0.75 V the output has about 0.45 V of room above the low edge at every corner.

The same deck, run through ``bustle.bench.handcheck.run_deck`` with the netlist that ``signoff run signoff/primitives.toml --only drc,lvs,pex`` extracts (``build/signoff/primitives/netlists``) gives every current within 0.2 % of the schematic's, steps of 0.992 to 1.008 LSB and window low edges 2 mV higher. The deck was not run over mismatch or at the supply and temperature crossings.

Guard ring with dummies
-----------------------

The ring helper draws a closed Activ ring with contacts and Metal1 around a box. A p-tap ring is covered by pSD and ties the substrate to ``vss``. An n-tap ring is 1 um wide and lies in one NWell drawn over the devices and the ring, so the well is tied only through the ring. The standalone cells hold a row of two one-finger dummies of 1.0/0.5 um with every terminal on the rail, and they serve as the smallest signed-off instance of the helper.

.. list-table::
   :header-rows: 1

   * - cell
     - ring
     - port
     - area (um2)
   * - ``ring_p_w0p5_d2_1x0p5``
     - p-tap, 0.5 um
     - ``vss``
     - 16.9
   * - ``ring_n_w1_d2_1x0p5``
     - n-tap in NWell, 1.0 um
     - ``vdd``
     - 30.4

Both pass drc and lvs. The extraction of ``ring_p_w0p5_d2_1x0p5`` is open on ``signoff/pending``: its every shape is on ``vss``, which is also the substrate, so it has no wiring capacitance, and the pex check refuses a netlist with 0 fF. With ``parasitics = "rc"`` the extraction of that run gives 13 resistors, which join the two dummies' contact columns, gates and body terminals to the ``vss`` pin. ``tests/test_cells.py`` checks that its schematic has the single net ``vss``.

Differential pair
-----------------

Design
~~~~~~

The pair is the input of the flash ADC's comparators and of the detector's gain stage. Two matched devices share a source node ``tail``, which a tail device of the same finger size sinks (NMOS) or sources (PMOS) with its gate on ``bias``. The tail is part of the cell, so the pair and its current source share one ring and one row plan. The load is not, because the comparator and the gain stage load the pair differently.

The comparators resolve 50 mV steps of the reference ladder, and each has a 3-bit offset trim. The specification's stretch row holds the input offset, mean and 3 sigma over 30 samples, to 10 mV, which leaves the trim a range of a few LSB for the rest of the comparator. The offset of a pair is set by the threshold mismatch of its two sides, whose sigma is sqrt(2) AVT / sqrt(W L) for each side's total area. With the kit's AVT of 3.9 mV um for the lv NMOS and 2.2 mV um for the lv PMOS, a 3 sigma of 6 mV or less needs at least 7.6 um2 a side for the NMOS pair and 2.4 um2 for the PMOS pair. Both cells use four fingers of 2 um a side, at L of 1 um (NMOS, 8 um2) and 0.5 um (PMOS, 4 um2), which give 5.9 and 4.7 mV by the threshold term alone. The long channels also keep the pairs in moderate inversion at the comparators' 10 uA a side, where the current-factor mismatch adds little to the offset.

Both polarities are signed off because the ladder spans 0.8 V. An NMOS pair needs its input common mode a VGS and the tail's saturation voltage above ground, roughly 0.6 V by hand, and a PMOS pair the same below the supply. The comparators of the upper taps use the NMOS pair and those of the lower taps the PMOS pair.

.. list-table:: Signed-off pairs (W of one finger / L in um)
   :header-rows: 1

   * - cell
     - input devices
     - tail
     - ring
   * - ``pair_n_w2_l1_f4_t4_g0p5``
     - 4 fingers a side of 2 / 1, NMOS
     - 4 fingers of 2 / 1
     - p-tap, 0.5 um
   * - ``pair_p_w2_l0p5_f4_t4_g1``
     - 4 fingers a side of 2 / 0.5, PMOS
     - 4 fingers of 2 / 0.5
     - n-tap in NWell, 1.0 um

.. list-table:: Ports
   :header-rows: 1

   * - port
     - function
   * - ``inp``, ``inn``
     - gates of the two sides
   * - ``drain_p``, ``drain_n``
     - drains of the ``inp`` and the ``inn`` side
   * - ``bias``
     - tail gate, from a mirror diode outside the cell
   * - ``vss`` (NMOS) or ``vdd`` (PMOS)
     - tail source, bulk of every device, ring

Layout
~~~~~~

The cell has two rows. The tail row lies next to the rail, with its gate line below it and the rail on a Metal2 track over it. The pair's row above it is interdigitated as ABBA in two-finger devices (``a`` is the ``inp`` side), so both sides have their centroid at the row's centre and every device shares its outer columns with a neighbour on ``tail``. The tail's drains and the pair's sources meet on a Metal2 track in the channel between the rows. The two drains run on their own Metal2 tracks over the pair's row, and the two gate lines lie above it at the second and third level. Each row ends in a one-finger dummy of its finger size with its gate and far column on the rail. In the tail row the dummies are shorted, and in the pair's row they are off devices between ``tail`` and the rail. The PMOS cell has one pSD over both rows, because the rows' own implants would leave notches narrower than the pSD spacing rule across the channel.

The largest current in either cell is the 20 uA of the tail, which the narrowest wire (Metal1 of 0.16 um, 160 uA at 85 C in the current-density table of the SG13G2 process specification) and a single contact (300 uA) carry with room to spare.

Offset bench
~~~~~~~~~~~~

The bench ``pair`` (``benches/pair.sp`` with the post script ``bustle/bench/pair.py``) holds both drains of a pair at one voltage with ideal sources, so the two drain currents are compared with no load mismatch. The tail gate is driven by a diode-connected kit device of the tail's own size, fed by an ideal 20 uA. The differential input vid (``inp`` minus ``inn``) is applied as plus and minus vid/2 about the common mode and swept from -50 to +50 mV in 0.5 mV steps.

.. list-table:: Bias of the ``pair`` bench
   :header-rows: 1

   * - cell
     - tail diode, fed with 20 uA
     - common mode
     - drains
   * - ``pair_n_w2_l1_f4_t4_g0p5``
     - ``sg13_lv_nmos`` w=8u l=1u ng=4
     - 0.75 V
     - 0.8 V
   * - ``pair_p_w2_l0p5_f4_t4_g1``
     - ``sg13_lv_pmos`` w=8u l=0.5u ng=4
     - 0.45 V
     - 0.4 V

The post script finds the vid at which the two drain currents are equal, by linear interpolation between the two sweep points that bracket the sign change of their difference. A positive offset means that ``inp`` must be higher than ``inn`` for the currents to balance. The slope of the current difference at the crossing is the transconductance of one side. It fails when the currents do not cross in the sweep or cross more than once, when the difference slopes the wrong way for the cell (``inp`` and ``inn`` swapped), when a current flows against the cell's direction, and when the tail carries less than 1 % of the diode's current.

.. list-table:: Figures of the ``pair`` bench
   :header-rows: 1

   * - NMOS pair
     - PMOS pair
     - meaning
   * - ``offset_mv``
     - ``offset_p_mv``
     - input offset (mV)
   * - ``gm_us``
     - ``gm_p_us``
     - transconductance of one side at balance (uS)
   * - ``id_ua``
     - ``id_p_ua``
     - current of each side at balance (uA)

The specification's row ``pair_offset`` judges ``offset_mv`` only, because signoff takes one value a sample for a statistic. The NMOS pair is the comparators' first pair, and the PMOS pair's offset is printed as ``offset_p_mv`` and reported below without a row.

A schematic run at tt with a 2 mV source in series with ``inp`` (``tests/test_pair_bench.py``) moves the reported offset from 0.000001 mV to -1.999999 mV, so the sign and the scale of the post script are those of the input.

Results
~~~~~~~

In the signoff run of this page, the NMOS offset over 30 samples at tt on the extracted netlists has a mean of 0.435 mV and a sigma of 1.49 mV, so mean plus and minus 3 sigma lie at -4.03 and 4.90 mV against the row's 10 mV. The PMOS pair's offset over the same samples has a mean of 0.009 mV and a sigma of 1.61 mV (3 sigma of 4.8 mV). Both cells pass drc, lvs and pex, with areas of 142.3 um2 (NMOS) and 143.5 um2 (PMOS).

.. list-table:: Nominal figures, from ``signoff sim signoff/primitives.toml pair --samples 0`` on the extracted netlists
   :header-rows: 1

   * - corner
     - NMOS offset (mV)
     - NMOS gm (uS)
     - NMOS Id (uA)
     - PMOS offset (mV)
     - PMOS gm (uS)
     - PMOS Id (uA)
   * - tt
     - -0.016
     - 168.4
     - 10.13
     - 0.016
     - 129.9
     - 9.40
   * - ss_hot
     - -0.016
     - 139.4
     - 9.95
     - 0.016
     - 114.8
     - 9.31
   * - ff_cold
     - -0.016
     - 212.1
     - 10.32
     - 0.016
     - 151.5
     - 9.46

The systematic offset of 16 uV comes from the extracted wiring, since the schematic gives 0.000001 mV.

Offset against the Pelgrom estimate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit draws ``delvto``, ``factuo``, ``w`` and ``l`` independently for every device instance. The sigma of ``delvto`` and ``factuo`` is the kit's value divided by sqrt(W L) in um2, and that of ``w`` and ``l`` is absolute.

.. list-table:: Mismatch parameters of the kit's lv devices
   :header-rows: 1

   * - device
     - delvto
     - factuo
     - w
     - l
   * - NMOS
     - 3.9 mV um
     - 0.5 % um
     - 4 nm
     - 2 nm
   * - PMOS
     - 2.2 mV um
     - 0.33 % um
     - 4 nm
     - 2 nm

With n devices of width W and length L on each side, the estimated sigma of the offset is::

    sigma^2 = (2 / n) [ AVT^2 / (W L) + (Id / gm)^2 (Abeta^2 / (W L) + (sigma_W / W)^2 + (sigma_L / L)^2) ]

where Id/gm is the mean over the samples of the bench's ``id`` and ``gm``. The extracted netlist holds one device per finger (n = 4, W = 2 um). ``python -m bustle.bench.pelgrom build/signoff/primitives/spec`` reads the kit's mismatch files and the 30 samples of the signoff run of this page, and gives the table below. It fails when the ratio of estimate to sample sigma lies outside 0.75 to 1.33, which a factor of sqrt(2) or 2 would leave, and 30 samples give a sigma only to about 13 %.

.. list-table:: Offset sigma, Pelgrom estimate against 30 samples at tt (mV)
   :header-rows: 1

   * - pair
     - Id/gm
     - threshold term
     - current-factor term
     - estimate
     - samples
     - ratio
   * - ``pair_n_w2_l1_f4_t4_g0p5``
     - 60.1
     - 1.950
     - 0.192
     - 1.959
     - 1.490
     - 1.315
   * - ``pair_p_w2_l0p5_f4_t4_g1``
     - 72.4
     - 1.556
     - 0.285
     - 1.581
     - 1.610
     - 0.982

The NMOS ratio lies near the band's edge. Runs of ``signoff sim signoff/primitives.toml pair --samples 300`` gave ratios of 1.030 (NMOS) and 1.001 (PMOS) on the extracted netlists, so the 30 signed-off NMOS samples are a low draw, and the estimate holds. The seeds are fixed, so the signed-off figure is the same in every run.

Cascode stack
-------------

Design
~~~~~~

The cascode stack is a current source or sink of high output resistance for the LNA's bias distribution. The lower device's gate is ``gate``, its drain is ``mid``, and the cascode on top of it has its gate on ``cascode_gate`` and its drain on ``out``. The cascode holds ``mid`` at its own gate voltage less its VGS, so a change of ``out`` reaches the lower device divided by the cascode's intrinsic gain. The output resistance of the stack is::

    Rout = ro1 + ro2 + (gm2 + gmb2) ro1 ro2,   so   Rout / ro1 = 1 + ro2 / ro1 + (gm2 + gmb2) ro2

where 1 is the lower device and 2 the cascode. The specification's stretch row holds Rout / ro1 to at least 10 at every corner.

The lower device has the finger of the trim mirror's units (1.25 / 0.5 um in the NMOS cell, 2.5 / 0.5 um in the PMOS cell), so the stack can hang on the trim mirror's ``gate`` line and copy its reference. With four fingers against the mirror's two reference fingers it copies twice the 50 uA reference, 100 uA at equal drain voltages. The cascode is wider than the lower device at the same L of 0.5 um, so its VGS is smaller, and ``mid`` sits 0.27 to 0.29 V from the rail when the cascode gate is 0.25 V beyond the lower gate. At L of 0.5 um the lv devices have an intrinsic gain near 20, which sets the figure. ``mid`` is a port, so a low-voltage cascode mirror can sense it and a bench can force it.

.. list-table:: Signed-off stacks (W of one finger / L in um)
   :header-rows: 1

   * - cell
     - lower device
     - cascode
     - ring
   * - ``cascode_n_w1p25_l0p5_u2x0p5_f4_g0p5``
     - 4 fingers of 1.25 / 0.5, NMOS
     - 4 fingers of 2 / 0.5
     - p-tap, 0.5 um
   * - ``cascode_p_w2p5_l0p5_u4x0p5_f4_g1``
     - 4 fingers of 2.5 / 0.5, PMOS
     - 4 fingers of 4 / 0.5
     - n-tap in NWell, 1.0 um

.. list-table:: Ports
   :header-rows: 1

   * - port
     - function
   * - ``gate``
     - gate of the lower device
   * - ``cascode_gate``
     - gate of the cascode
   * - ``mid``
     - drain of the lower device and source of the cascode
   * - ``out``
     - drain of the cascode, the current output
   * - ``vss`` (NMOS) or ``vdd`` (PMOS)
     - source of the lower device, bulk of both, ring

Layout
~~~~~~

The stack is drawn in the pair's two-row form by the same script (``bustle/layout/stack.py``). The lower row lies next to the rail with its gate line below it and the rail on a Metal2 track over it. ``mid`` joins the lower row's drains and the cascode row's sources on a track in the channel between the rows, and ``out`` runs on a track over the cascode row, whose gate line lies above it. The kit's PCell draws the fingers of one device in parallel only, and the two devices have different widths, so they do not share a diffusion. The dummies of the lower row are shorted, and those of the cascode row are off devices between ``mid`` and the rail. The 100 uA of the stack is carried by Metal1 of 0.16 um or more (160 uA at 85 C), a contact on every column and a Via1 on every landing.

Results
~~~~~~~

The bench ``cascode`` (``benches/cascode.sp`` with the post script ``bustle/bench/cascode.py``) biases each stack from a diode like the trim mirror's and sweeps ``out`` around VDD/2, writing ``mid`` beside the stack's current. The output resistance of the stack is the slope of ``out`` against the current, and that of its lower device is the slope of ``mid`` against the same current: the lower device's gate and source are fixed, so its current moves only with its drain, and the figure comes from the very device of the stack at the stack's bias. ``rout_gain`` is their ratio, which is also how much the cascode divides a change of ``out`` before it reaches ``mid``. Both slopes are least-squares fits over the sweep. A second sweep takes ``out`` over the whole supply for the output window, whose edge is the ``out`` at which the current leaves a 1 % band around its value at VDD/2, walking from mid-supply toward the cell's own rail, as in the trim mirror's bench.

A second instance, with its cascode held off and its drain forced to the stack's ``mid``, gives the lower device alone as a cross-check. It is printed as ``ro_alone`` and ``current_alone`` and judged by no row. Under mismatch it is another device with its own threshold, so its current differs from the stack's: in the 300-sample run below by -6.8 % to +8.2 % for the NMOS stack and -2.4 % to +2.2 % for the PMOS one. An earlier form of the bench took ``rout_gain`` from this instance and failed a run whose two currents lay more than 1 % apart, which 243 of 300 samples did. On the schematic at tt, without mismatch, ``tests/test_cascode_hand.py`` holds the two currents to 0.1 % and the two slopes to 2 % of each other.

The post script fails on a sweep that is short, unordered or does not straddle its centre, on a ``mid`` column that is missing, garbled or does not straddle the bias point's ``mid``, on a current against the cell's direction, and on a slope that is not positive.

.. list-table:: Bias of the ``cascode`` bench
   :header-rows: 1

   * - item
     - NMOS stack
     - PMOS stack
   * - lower gate
     - diode ``sg13_lv_nmos`` w=5u l=0.5u ng=4, fed with 100 uA
     - diode ``sg13_lv_pmos`` w=10u l=0.5u ng=4, fed with 100 uA
   * - ``cascode_gate``
     - lower gate + 0.25 V
     - lower gate - 0.25 V
   * - ``out`` for Rout
     - VDD/2, swept by +-50 mV in 10 mV steps
     - VDD/2, swept by +-50 mV in 10 mV steps
   * - lower device alone
     - a second instance with ``cascode_gate`` on ``vss`` and ``out`` tied to ``mid``, ``mid`` forced to the stack's ``mid`` +-10 mV in 2 mV steps
     - the same with ``cascode_gate`` on ``vdd``
   * - ``out`` for the window
     - 0 to VDD in 10 mV steps
     - 0 to VDD in 10 mV steps

The cascode gate's offset from the lower gate was chosen from ngspice runs of the bench on the schematic netlists with the kit's MOS models alone (not kept in the repository). The table gives the stack's Rout in kOhm at ss, 85 C and 1.14 V, where it is lowest, and at tt. At 0.3 V the PMOS stack's two devices do not both fit in the 0.57 V between ``vdd`` and ``out``, and its Rout at the slow corner falls to 134 kOhm (a ``rout_gain`` of 8.0). At 0.2 V the PMOS lower device is pressed further under its VDS,sat, and the copied current falls to 87 uA at tt. The bench uses 0.25 V for both stacks.

.. list-table:: Rout (kOhm) against the cascode gate's offset, schematic netlists
   :header-rows: 1

   * - offset
     - NMOS, ss 85 C 1.14 V
     - NMOS, tt
     - PMOS, ss 85 C 1.14 V
     - PMOS, tt
   * - 0.2 V
     - 239
     - 341
     - 184
     - 320
   * - 0.25 V
     - 275
     - 414
     - 159
     - 335
   * - 0.3 V
     - 252
     - 430
     - 134
     - 317

.. list-table:: Extracted figures at the specification's corners, from the signoff run of this page
   :header-rows: 1

   * - cell, corner
     - ``rout_gain``
     - Rout (kOhm)
     - ro of the lower device (kOhm)
     - current (uA)
     - ``mid`` (V)
     - window edge (V)
     - headroom (V)
   * - NMOS, tt
     - 21.5
     - 415
     - 19.3
     - 89.8
     - 0.279
     - 0.408
     - 0.408
   * - NMOS, ss_hot
     - 18.2
     - 315
     - 17.3
     - 88.9
     - 0.288
     - 0.448
     - 0.448
   * - NMOS, ff_cold
     - 24.5
     - 498
     - 20.4
     - 90.4
     - 0.271
     - 0.369
     - 0.369
   * - PMOS, tt
     - 24.8
     - 333
     - 13.4
     - 90.3
     - 0.923
     - 0.732
     - 0.468
   * - PMOS, ss_hot
     - 18.8
     - 222
     - 11.8
     - 89.3
     - 0.916
     - 0.704
     - 0.496
   * - PMOS, ff_cold
     - 31.5
     - 501
     - 15.9
     - 91.3
     - 0.931
     - 0.769
     - 0.431

The row ``cascode_gain_crossings`` of ``signoff/primitives.toml`` runs the bench again at -40 and 85 C and at 1.14 and 1.26 V at each corner. Its lowest ``rout_gain`` is 13.7, for the PMOS stack at ss_hot, 85 C and 1.14 V, where its Rout is 158 kOhm and its headroom 0.487 V. The NMOS stack's lowest there is 16.1 (274 kOhm). The stacks need the most headroom, 0.503 V (PMOS) and 0.456 V (NMOS), at the slow corner's 85 C and 1.26 V. Both cells pass drc, lvs and pex, with areas of 59.1 um2 (NMOS) and 126.4 um2 (PMOS).

Over mismatch the row ``cascode_gain_mc`` judges 30 samples at tt in every signoff run, and its lowest ``rout_gain`` in the run of this page is 21.3. A longer run, ``signoff sim signoff/primitives.toml cascode --samples 300``, completed all 300 samples and gave the figures below. The ratio moves little, because the cascode's intrinsic gain changes only slowly with its current. Rout follows the lower device's ro, which falls as the current rises, and the current spreads with the lower device's threshold against the diode's.

.. list-table:: 300 mismatch samples at tt, extracted netlists
   :header-rows: 1

   * - figure
     - NMOS stack
     - PMOS stack
   * - ``rout_gain``, least to greatest
     - 21.0 to 21.9
     - 24.2 to 25.5
   * - ``rout_gain``, mean and sigma
     - 21.46 and 0.13
     - 24.84 and 0.26
   * - Rout (kOhm), least to greatest
     - 357 to 456
     - 303 to 354
   * - current (uA), mean and sigma
     - 89.8 and 2.37
     - 90.4 and 0.70
   * - lone instance's current against the stack's
     - -6.8 to +8.2 %
     - -2.4 to +2.2 %
   * - headroom (V), least to greatest
     - 0.402 to 0.415
     - 0.465 to 0.472

The stacks carry 88 to 92 uA rather than the diode's 100 uA, because the lower device's drain sits 0.27 to 0.29 V from its rail while the diode's sits at its VGS. At tt the PMOS lower device sits 20 mV under its VDS,sat (0.277 against 0.297 V in the hand check below), so its ro is 13.5 kOhm, where the NMOS one at 45 mV above has 19.3 kOhm, and part of the PMOS stack's higher ``rout_gain`` comes from that smaller ro. Its VDS,sat is fixed by the trim mirror's unit, whose gate line the stack shares. With ``out`` nearer ``vss`` than mid-supply the PMOS stack has more room, and its window edge is the highest ``out`` it serves.

Hand check
~~~~~~~~~~

``python -m bustle.bench.cascode_hand`` runs ``benches/cascode.sp`` on the schematic netlists at tt, 27 C and 1.2 V with op probes on every device of both stacks, and ``tests/test_cascode_hand.py`` holds Rout, ro and ``rout_gain`` to 0.8 to 1.25 of the sweeps of the same run, and the headroom to 0.67 to 1.5 of the window edge, as the trim mirror's hand check does, so a factor of 2 fails it. The upper and the lower devices are found from their nets and summed over their fingers, and the hand gain is the formula of the design section. The hand headroom is the sum of the two devices' VDS,sat.

.. list-table:: Hand figures against the same run's sweeps
   :header-rows: 1

   * - figure
     - NMOS
     - PMOS
   * - gm_up, gmb_up, gds_up (uS)
     - 841, 98.7, 48.1
     - 610, 106, 31.8
   * - ro_up, ro_low (kOhm)
     - 20.8, 19.3
     - 31.4, 13.5
   * - VDS and VDS,sat of the cascode (V)
     - 0.321, 0.199
     - 0.323, 0.252
   * - VDS and VDS,sat of the lower device (V)
     - 0.279, 0.234
     - 0.277, 0.297
   * - gm_up ro_up
     - 17.5
     - 19.2
   * - (gm_up + gmb_up) ro_up
     - 19.5
     - 22.5
   * - rout_gain, hand and sweep
     - 21.6 and 21.5 (1.004)
     - 25.8 and 24.8 (1.040)
   * - Rout, hand and sweep (kOhm)
     - 416 and 414 (1.005)
     - 349 and 335 (1.042)
   * - ro of the lower device, hand and sweep (kOhm)
     - 19.27 and 19.26 (1.001)
     - 13.53 and 13.49 (1.002)
   * - headroom, VDS,sat sum and window edge (V)
     - 0.433 and 0.407 (1.063)
     - 0.549 and 0.467 (1.177)

The body effect adds 12 % (NMOS) and 17 % (PMOS) to the cascode's gm ro, and ro_up / ro_low adds 1.1 (NMOS) and 2.3 (PMOS). The PMOS headroom lies 18 % under the VDS,sat sum, because its lower device already works under its VDS,sat at VDD/2 and the 1 % edge comes only when both devices are squeezed. The arithmetic of the post script is checked on made-up tables in ``tests/test_cascode_bench.py``.

Resistor array
--------------

Design
~~~~~~

The resistor array is a row of equal ``rppd`` units, either in series as a ladder with a tap between every two units or in parallel between two ports, with a dummy unit at each end. The signed-off cell is the flash ADC's reference ladder: 16 units, each 50 mV of the 0.8 V span, so the comparators' thresholds lie 50 mV apart.

The unit is sized for matching. The kit's rppd draws its sheet resistance, width and length per instance (1.5 % um on the sheet and 10 nm on each dimension), so the sigma of one unit is

    sigma^2 = (1.5 %)^2 / (W L) + (0.01 um)^2 / (W^2 L) + (0.01 um)^2 / (W L^2)

with W and L in um, times the body's share of the unit (the head resistance does not vary). A unit of 5 x 20 um gives 0.156 %, so two adjacent units differ by 0.22 % at one sigma and 0.66 % at 3 sigma, inside the specification's stretch row of +-1 %. Ngspice runs of single units with the kit's mismatch models (200 seeds a size, not kept in the repository) gave 0.164 % for this unit, and narrower or shorter units (4 x 16 um, 0.20 %) would reach 0.88 % at 3 sigma.

The unit is 4.0 squares of 260 Ohm plus 7 Ohm of head resistance at each end, 1052 Ohm at typical, 948 Ohm at bcs and 1155 Ohm at wcs. The ladder then draws 47.6 uA from the 0.8 V between its end taps, which keeps its power at 38 uW, and the middle tap, with eight units to each end, sees four units or 4.2 kOhm, which by hand settles a comparator's kickback into some tens of fF of gate in well under a nanosecond. Units of equal matching at other aspect ratios (4 x 24 um at 32 uA, 6 x 16 um at 71 uA) would trade that impedance against power, and the 5 x 20 um unit sits between them.

.. list-table:: Signed-off resistor array
   :header-rows: 1

   * - cell
     - units
     - unit (W x L, um)
     - ring
     - area (um2)
   * - ``rarray_s16_w5_l20_d1_g0p5``
     - 16 in series, a dummy at each end
     - 5 x 20, rppd, no bends
     - p-tap, 0.5 um
     - 2323.5

.. list-table:: Ports
   :header-rows: 1

   * - port
     - function
   * - ``t0`` to ``t16``
     - taps, ``tK`` between unit K-1 and unit K; ``t0`` and ``t16`` are the ends
   * - ``vss``
     - substrate under the units, both ends of each dummy, ring

A parallel array has the ports ``a``, ``b`` and ``vss`` instead. It is drawn and was checked once with drc, lvs and pex, but no parallel cell is registered yet.

Layout
~~~~~~

The 18 units stand upright side by side at a pitch of 5.18 um, so the gap between bodies is the GatPoly space of 0.18 um (Gat.b) and their SalBlock, EXTBlock and pSD merge across it. Metal1 straps join the heads as a serpentine, the odd taps at the top and the even ones at the bottom. Every tap comes down on Metal2 to a row of pins at the bottom edge, inside the ring, where a comparator row below can reach it. An inner tap's Via1 sits over the gap between the two units that it joins, so its strap adds the same resistance to each. Each unit, the dummies too, has a 0.3 um Metal2 line over its middle, so every unit sees the same metal above it. The dummies' heads are tied to the ring.

The end taps carry the ladder current (53 uA at ff_cold), which a single Via1 (0.4 mA) and the 0.3 um Metal1 straps (0.3 mA at 1 mA/um) carry. Each end tap still lands through four Via1 on a 1.6 um Metal2 line, which cuts its access resistance from 10.4 to 4 Ohm. The inner taps carry no DC current.

Bench
~~~~~

The bench ``rarray`` (``benches/rarray.sp`` with the post script ``bustle/bench/rarray.py``) holds ``t0`` at 0.2 V and ``t16`` at 1.0 V with ideal sources, as the reference buffers would, so the taps run from 0.2 to 1.0 V around the gain stage's mid-supply output. The inner taps are open, because the comparators are gate loads. One current flows through every unit, so the units' resistances are in the ratio of their voltage steps.

.. list-table:: Figures of the ``rarray`` bench
   :header-rows: 1

   * - figure
     - meaning
   * - ``ratio_err_pct``
     - unit 8 over unit 7, minus 1 (%), the two middle units; judged over 30 samples by ``rarray_ratio``
   * - ``dnl_max_pct``
     - the step of largest magnitude against the mean step, minus 1 (%), signed; judged at the corners by ``rarray_ratio_corners``
   * - ``inl_max_mv``
     - the tap of largest deviation from the straight line between ``t0`` and ``t16`` (mV), signed
   * - ``step_mv``, ``current_ua``, ``unit_ohm``
     - mean step, ladder current, and mean unit from the two

The post script fails on a missing or garbled table, a missing, repeated or extra tap, taps that do not rise from ``t0`` to ``t16``, a current that is not positive, and a cell that is not a series resistor array.

Results
~~~~~~~

.. list-table:: Extracted figures at the specification's corners, from the signoff run of this page
   :header-rows: 1

   * - corner
     - ``ratio_err_pct``
     - ``dnl_max_pct``
     - ``inl_max_mv``
     - current (uA)
     - unit (Ohm)
   * - tt
     - 0
     - 0.161
     - -0.080
     - 47.44
     - 1054.0
   * - ss_hot
     - 0
     - 0.145
     - -0.072
     - 42.74
     - 1169.9
   * - ff_cold
     - 0
     - 0.180
     - -0.090
     - 53.08
     - 942.1

Without mismatch the units differ only by their wiring. The two end units are 0.16 % long at every corner, because ``t0`` and ``t16`` reach them through wiring that carries the ladder current, while the inner taps carry none. Both ends are long by the same amount, so it is a gain error of the span and not an offset (``t8`` lies at 0.6000 V), and the largest tap error is 0.09 mV, under 0.2 % of a step.

Over the 30 samples at tt, ``ratio_err_pct`` has a mean of 0.037 % and a sigma of 0.203 %, so the row ``rarray_ratio`` reads -0.571 to 0.646 % against +-1 % and is met. Over the same samples the largest step error (``dnl_max_pct``) lies between -0.46 and 0.49 % and the largest tap error between -0.49 and 0.35 mV. The kit's mismatch draws are not centred (each draw is one standard deviation plus a unit normal), so every unit comes out 0.13 % above its nominal value in a mismatch run, which leaves the ratios alone.

``python -m bustle.bench.arraymatch build/signoff/primitives/spec`` compares the sample sigma with the estimate of the design section from the parameters it reads in the kit's model files. For this run the estimate is 0.221 % against the samples' 0.203 % (a ratio of 1.087), inside the band of 0.75 to 1.33 that the pair's Pelgrom comparison uses. ``tests/test_arraymatch.py`` checks its arithmetic on worked cases and made-up samples.

``python -m bustle.bench.rarray_hand`` runs the bench on the schematic netlist at tt and compares the unit and the current with the hand value 260 x 20 / 5.006 + 2 x 7 = 1052.75 Ohm from the kit's sheet resistance, width offset and head resistance. The bench gives 1051.5 Ohm and 47.55 uA (ratios 1.001 and 0.999), and ``tests/test_rarray_hand.py`` holds both to 1 %, so a factor of 2 or a lost head term fails it. The remaining 0.1 % is the model card's own width offset, which the kit adds on top of the subcircuit's.

Capacitor array
---------------

Design
~~~~~~

The capacitor array is a grid of equal ``cmim`` units in two groups, ``a`` and ``b``, with a ring of dummy units around it. Each column of the grid holds one group, and the column pattern is common-centroid, so the groups' ratio does not follow a gradient across the array. The signed-off cell is a matched pair of 8 units a group, such as the offset storage of a differential path needs.

The kit draws the capacitance of each cmim with a sigma of 1 % over the square root of its area in um2. A unit of 7.4 um (54.8 um2) has 0.135 %, and the ratio of two groups of 8 units has 0.135 % x sqrt(1/8 + 1/8) = 0.068 %, or 0.20 % at 3 sigma, against the specification's stretch row of +-0.5 %. Ngspice runs of the kit's model (200 seeds, not kept in the repository) gave 0.067 % for the ratio. The unit is 83.3 fF at typical (75.1 fF at bcs, 91.5 fF at wcs), 82.1 fF of area and 1.2 fF of edge, so a group is 666.6 fF.

The pattern is ``abbabaab`` in two rows. A plain ``abba`` puts the ``a`` columns next to the dummy frame, and its extraction gave 15.1 fF of wiring from ``top_a`` to ``bottom`` against 10.1 fF from ``top_b``, a systematic ratio error of +0.83 %, more than the whole stretch limit. In ``abbabaab`` each group has one column beside the frame, and both groups' columns have the same mean (3.5) and the same spread about it, so a linear and a quadratic gradient both cancel and the two groups get the same wiring. The unit of 7.4 um was chosen because the kit's PCell then places its TopMetal1 plate 0.55 um inside the MIM, so the grid can sit at the smallest MIM gap of 0.6 um (a pitch of 8.0 um) with neighbouring plates 1.7 um apart, more than the TopMetal1 space of 1.64 um. At 10 um the plate reaches past the MIM and the pitch grows to 11.72 um.

.. list-table:: Signed-off capacitor array
   :header-rows: 1

   * - cell
     - units
     - grid
     - area (um2)
   * - ``carray_u7p4_r2_abbabaab_d1``
     - 8 in ``a``, 8 in ``b``, 7.4 x 7.4 um
     - 2 rows of ``abbabaab`` in one ring of 24 dummies
     - 3075.6

.. list-table:: Ports
   :header-rows: 1

   * - port
     - function
   * - ``top_a``, ``top_b``
     - top plates of group ``a`` and group ``b``
   * - ``bottom``
     - bottom plates of every unit, and both plates of the dummies

Layout
~~~~~~

Every unit is the kit's ``cmim`` PCell, without its guard option, at a pitch of 8.0 um. The top plates of each active column are joined by a TopMetal1 strip. The dummies' top plates form one TopMetal1 frame, which is tied to the Metal5 bottom sheet through a column of TopVia1 on each side, outside the MIM. The frame closes the columns in, so each column climbs to TopMetal2 in the middle of its end unit, crosses the frame and drops onto its group's TopMetal1 bus, ``a`` above the grid and ``b`` below. Both buses span the whole active width, so the groups see the same wiring. The bottom plates share one Metal5 sheet, whose pin lies beside the grid. The cell holds no MOS and no tap ring, so the ring check prints it as ``no ring needed``, and the extraction keeps the substrate apart on its own node.

Bench
~~~~~

The bench ``carray`` (``benches/carray.sp`` with the post script ``bustle/bench/carray.py``) holds all three ports at 0 V DC and runs an ``.ac`` at 1 MHz twice, with 1 V AC on ``top_a`` and then on ``top_b``. A group's capacitance is the current in the bottom plate's source over 2 pi f, so a top plate's capacitance to the substrate and to the other group stays out of it, and the coupling between the two tops is read in the other top's source.

.. list-table:: Figures of the ``carray`` bench
   :header-rows: 1

   * - figure
     - meaning
   * - ``ratio_err_pct``
     - (C_a / N_a) / (C_b / N_b) - 1 (%); judged over 30 samples by ``carray_ratio`` and at the corners by ``carray_ratio_corners``
   * - ``c_a_ff``, ``c_b_ff``
     - each group to ``bottom`` (fF)
   * - ``c_ab_ff``
     - ``top_a`` to ``top_b`` (fF), read from both drives
   * - ``unit_ff``
     - mean capacitance of a unit (fF)

The post script fails on a missing or garbled table, a drive that is missing or leaves the other top moving, a capacitance that is not positive, two readings of the coupling more than 1 % apart, a frequency that is not positive and a cell that is not a capacitor array.

Results
~~~~~~~

.. list-table:: Extracted figures at the specification's corners, from the signoff run of this page
   :header-rows: 1

   * - corner
     - ``ratio_err_pct``
     - C_a and C_b (fF)
     - ``c_ab_ff``
     - unit (fF)
   * - tt
     - 0
     - 684.87
     - 6.08
     - 85.61
   * - ss_hot
     - 0
     - 750.74
     - 6.08
     - 93.84
   * - ff_cold
     - 0
     - 619.02
     - 6.08
     - 77.38

The two groups come out equal to every printed digit at every corner, because the pattern read backwards swaps ``a`` and ``b``, so both carry 18.3 fF of wiring to ``bottom``. The wiring capacitance of the extraction does not follow the capacitor corner, so ``c_ab_ff`` and the wiring part of each group are the same at every corner.

Over the 30 samples at tt, ``ratio_err_pct`` has a mean of 0.005 % and a sigma of 0.063 %, so the row ``carray_ratio`` reads -0.183 to 0.193 % against +-0.5 % and is met. ``python -m bustle.bench.arraymatch`` gives an estimate of 0.068 % against the samples' 0.063 % (a ratio of 1.079). The 18.3 fF of wiring a group dilutes the devices' mismatch by about 3 %.

``python -m bustle.bench.carray_hand`` runs the bench on the schematic netlist at tt and compares each group with 8 hand units from the kit's model card (CJ of 1.5 fF/um2 and CJSW of 40 aF/um, so 82.14 + 1.18 = 83.32 fF a unit). Hand and bench agree at 666.6 fF for both groups, and ``tests/test_carray_hand.py`` holds them to 2 %, so a factor of 2, a dropped column or a dropped unit fails it.

Ring and dummy check
--------------------

``make check-rings`` runs ``bustle/checks/rings.py`` on every built layout. Extraction gives only R and C, so a lost ring or dummy would not show in simulation, and LVS does not see a dummy whose terminals are all on one net.

The check reads a GDS file and looks for every cell whose name a parameter set of ``bustle/params`` registers, at any depth of the hierarchy. Each such cell is flattened on its own and judged in its own frame, so its placement and the name of the top cell do not matter. The ring that a cell needs (a p-tap ring on ``vss`` or an n-tap ring on ``vdd``) and the rail it is tied to come from the cell's parameter set. Gates that a registered cell placed below it makes on its own are left to that cell's verdict, at every placement. A gate that one cell's GatPoly makes over another's Activ belongs to neither. A registered cell that needs no ring is printed as ``PASS name: no ring needed``. A top cell that is not registered fails if it holds gates that no registered cell owns, and a file with no registered cell fails.

Diffusion is classed by implant and well. A p-tap is Activ under pSD outside NWell, an n-tap is Activ in NWell without pSD, and the area under GatPoly is cut out of both. NMOS rows are Activ outside pSD and NWell, and PMOS rows are Activ under pSD in NWell. The cell's rail pin is a text with the rail's name, among the cell's own shapes, that sits on a shape of a metal's pin purpose. Nets are traced from Activ and GatPoly through Cont, every metal and every via up to TopMetal2.

A registered cell that needs a ring is judged as follows, and the first message names the first fault found.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Message
     - Condition
   * - ``ring missing``
     - No tap Activ of the cell's type closes around the gates, even with gaps of up to 2 um filled.
   * - ``wrong ring type``
     - The gates sit in a closed ring of the other tap type.
   * - ``ring open``
     - Tap Activ of the right type would close around gates if its gaps of up to 2 um were filled. Pieces are joined only where they share an edge, so bars that touch at a corner leave the ring open, and so does a gap bridged in metal or a GatPoly line across the ring.
   * - ``ring not tied``
     - The cell has no rail pin or rail pins on nets it does not join, a side of the ring (bottom, top, left or right band between its outer box and the box of its holes) holds no contact under Metal1 that reaches the rail pin through metal and vias alone, or the ring's diffusion is not on the net of the rail pin. The dummies are not judged on an untied ring, because their tie may run through it.
   * - ``device outside ring``
     - A gate lies beyond the ring, a gate of the ring's own polarity (PMOS in a p-tap ring, NMOS in an n-tap ring) lies inside it, a PMOS gate lies outside the NWell that holds an n-tap ring, or a gate sits on tap Activ away from every device row.
   * - ``dummy missing``
     - An end gate of a device row is not on the rail, the diffusion beyond it is not on the rail, or the column between it and its neighbour is not as wide as the column two fingers in. A gate of the wrong implant at a row's end is not part of the row, so the row has lost its dummy.
   * - ``dummy of the wrong size``
     - An end gate on the rail has another width or length than its neighbour.

A resistor array holds no gates, so the bodies of its resistors (the kit's PolyRes marker) stand in for them: the ring must close around them, and the bodies are taken in order along the row. The first and the last dummies of the row must be on the rail net, which the check traces through the bodies' GatPoly, and each must have the size of the unit beside it. Otherwise the message is ``dummy missing``, and a cell without bodies fails as ``no devices``.

A device row is one line of gates on an NMOS or PMOS Activ polygon. The row's axis is the direction of the gates' channels, found from the gate edges that lie on the Activ outline, so the check gives the same answer in all eight orientations. A polygon that holds two parallel lines of gates, as where two rows share a far diffusion, is judged as two rows, and a polygon whose gates form no lines fails as ``dummy missing``. A dummy is held to its neighbour, so rows of mixed finger size or with wider drain columns pass when each dummy matches the device beside it. A row of dummies alone, as in the ring cells, takes its size from the parameter set. A dummy's inner diffusion is shared with the row's last device, so it is on that device's outer net. In the mirror rows this is the rail and the dummies are fully shorted. In the switch, cascode and reference rows it is ``a`` or ``cr``, so those dummies are off devices between that node and the rail. The check accepts both, and asks the rail only of the dummy's gate and far diffusion. Other messages are ``no devices``, ``empty cell``, ``empty layout``, ``cannot read`` and ``missing file``.

The cases are the klayout.db scripts in ``tests/cases/rings``. Each one makes a variant of a built cell at test time and states the answer a correct check must give. They hold renamed tops, the cell under a ``chip`` top and nested in a block, the eight orientations of the content and of an instance, narrow, short and off-pitch dummies (also by one 5 nm grid step), dummies of the wrong implant, a dummy tied through Metal3, rings without corner squares, a GatPoly line across the ring, rings butted by a row, untied rings, stray rail texts, an NWell only under the ring, loose devices beside a cell and gates that a chip shape makes over a cell. ``tests/test_rings.py`` runs every case, together with the older cases of removed rings, gaps and dummies, and the unreadable inputs. Every registered cell passes as built, and each pair and stack fails with its ring removed and with the left dummy of its lower row or the right dummy of its upper row removed. The ladder fails with its ring removed, with either end dummy or both removed, with an end dummy cut off from the ring, and with an end dummy shorter than the units.

Four faults of ``signoff/primitives.toml`` plant a layout bug for the check in a copy of the project: the NMOS mirror drawn without its ring, the lowest mirror row of the NMOS mirror without its right end dummy, the NMOS pair drawn without its ring, and the resistor ladder drawn without its right dummy unit. In the signoff run of this page the check caught all four, printing ``ring missing``, ``dummy missing``, ``ring missing`` and ``dummy missing``. LVS cannot catch the last, because it drops a dummy whose terminals are all on one net on both sides. A fifth fault, ``pair_spacing_cut``, moves the right half of the NMOS pair's row 0.4 um to the right, which leaves the two halves' Activ 0.1 um apart, and drc catches it on rule Act.b (0.21 um), together with the contact, GatPoly and Metal1 rules that the moved devices break against their unmoved straps.

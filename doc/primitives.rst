Primitives
==========

Every figure on this page comes from ``signoff run signoff/primitives.toml`` (signoff 1.6c) on the netlists that it extracts from the layouts with wire resistance and capacitance (``parasitics = "rc"``), unless a line names another run. The tables of each run are left in ``build/signoff/primitives/spec/mirror``. The corners are those of the specification (tt at 27 C, ss_hot at 85 C, ff_cold at -40 C, all at 1.2 V), and the mismatch rows use 30 samples at tt with the fixed seeds of ``signoff``.

3-bit trim mirror
-----------------

Design
~~~~~~

The trim mirror is the one owner of a stage's bias current. A diode-connected reference takes the reference current, and every output unit is a copy of it in the same row. The output current is the fixed units plus the binary legs of 1, 2 and 4 units that the trim bits switch in::

    I(out) = Iref * (unit fingers / reference fingers) * (fixed units + code)

Each leg reaches ``out`` through a series switch. The switches run in saturation and act as cascodes, so the drain of a unit sits one switch VGS below the gate of the switch. The fixed units reach ``out`` through switches of the same size per unit that are always on, so every unit sees the same drain voltage and the legs stay in ratio with the fixed part. The PMOS mirror uses PMOS switches, which conduct with the gate low, so its trim inputs are active low (``trim0_b`` to ``trim2_b``).

The reference is given in fingers rather than in units, so that a unit can carry several times the reference current. With the reference current of 50 uA into two fingers and eight fingers a unit, one unit carries 200 uA. Eight fixed units and the seven trim units then give 1.6 mA at code 0 and 3.0 mA at code 7. That is inside the LNA's budget of about 3.75 mA for its output stage, and it lets up to 120 um of output device run at 25 uA/um. One code step is 1/8 to 1/15 of the stage current, so with the output transconductance rising as a power of the current between 0.5 and 1 each step is worth 0.3 to 1 dB of gain.

The mirror devices use L = 0.5 um for output resistance and matching. They run at 20 uA/um (NMOS, 1.25 um fingers) and 10 uA/um (PMOS, 2.5 um fingers). The switches use L = 0.13 um, with 16 um (NMOS) and 24 um (PMOS) a unit. A wide switch keeps the cascode's VGS low, so the units' drains stay close to the reference diode's voltage. The widths were raised from 10 and 16 um after a crossing run of the bench on the extracted netlists of those earlier cells (``..._s5x2`` and ``..._s8x2``), in which the narrower switches left the full-scale current 6.3 % (NMOS) and 5.4 % (PMOS) low at ss, -40 C and 1.14 V.

.. list-table:: Signed-off trim mirrors
   :header-rows: 1

   * - cell
     - mirror fingers
     - reference
     - unit
     - fixed units
     - switch a unit
     - area (um2)
   * - ``trimmirror_n_w1p25_l0p5_r2_u8_f8_b3_s8x2``
     - NMOS 1.25/0.5 um
     - 2 fingers
     - 8 fingers
     - 8
     - 2 x 8.0/0.13 um
     - 3055
   * - ``trimmirror_p_w2p5_l0p5_r2_u8_f8_b3_s12x2``
     - PMOS 2.5/0.5 um
     - 2 fingers
     - 8 fingers
     - 8
     - 2 x 12.0/0.13 um
     - 3798

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - port
     - NMOS mirror
     - PMOS mirror
   * - ``iref``
     - reference current into the diode
     - reference current out of the diode
   * - ``out``
     - output current, sunk
     - output current, sourced
   * - ``trim0`` to ``trim2``
     - trim bits, on at VDD
     - (``trim0_b`` to ``trim2_b``) trim bits, on at 0 V
   * - ``vdd``
     - gate of the always-on switches
     - supply and n-tap ring
   * - ``vss``
     - ground and p-tap ring
     - gate of the always-on switches

Layout
~~~~~~

All mirror units are two-finger devices of the kit's ``nmos`` or ``pmos`` PCell, abutted on their shared source columns in one row, in a common-centroid order in which every group (reference, fixed, and each leg) has its centroid at the row centre. The reference pair sits at the centre. A one-finger dummy closes each row end, with its gate, source and drain on the rail. The gates are strapped in GatPoly below the row, and the reference drain joins the strap there. Drains and sources rise in Metal1 to Metal2 tracks above the row, one for the rail and one for each drain group.

The switch row stands beside the mirror row above the tracks, so that no Metal1 column of one row crosses one of the other. Its pairs share their outer columns on ``out``, and each middle column drops to its drain track. The end dummies of the switch row have their gate and far column on the rail and share the inner column with ``out``, so they are off devices rather than shorted ones, and LVS compares them. Each cell sits in its own tap ring (p-tap on ``vss`` for the NMOS mirror, a 1 um n-tap in one NWell on ``vdd`` for the PMOS mirror), and the rail track lands on the ring at both sides.

Results
~~~~~~~

The bench ``mirror`` (``benches/mirror.sp`` with the post script ``bustle/bench/mirror.py``) holds the output at VDD/2, sets each code in turn and reads the output current. One LSB is the unit current that the width ratio gives (200 uA at 50 uA of reference), so a gain error of the mirror shows in the steps as well as in the full-scale error.

.. list-table:: Corners
   :header-rows: 1

   * - cell
     - corner
     - code 0 (mA)
     - code 7 (mA)
     - smallest step (LSB)
     - largest step (LSB)
     - full-scale error (%)
   * - NMOS
     - tt
     - 1.603
     - 3.000
     - 0.996
     - 1.000
     - 0.01
   * - NMOS
     - ss_hot
     - 1.572
     - 2.943
     - 0.977
     - 0.980
     - -1.91
   * - NMOS
     - ff_cold
     - 1.636
     - 3.062
     - 1.016
     - 1.021
     - 2.07
   * - PMOS
     - tt
     - 1.568
     - 2.939
     - 0.978
     - 0.981
     - -2.02
   * - PMOS
     - ss_hot
     - 1.553
     - 2.911
     - 0.969
     - 0.971
     - -2.96
   * - PMOS
     - ff_cold
     - 1.581
     - 2.965
     - 0.987
     - 0.991
     - -1.16

.. list-table:: Mismatch, 30 samples at tt
   :header-rows: 1

   * - cell
     - smallest step, least (LSB)
     - largest step, greatest (LSB)
     - full-scale error, mean and sigma (%)
   * - NMOS
     - 0.920
     - 1.073
     - 0.23, 2.71
   * - PMOS
     - 0.954
     - 1.010
     - -2.20, 0.74

Every binding row (steps between 0.5 and 1.5 LSB) is met at the three corners and over the samples with a margin of more than 0.4 LSB. The full-scale error stays inside the ±5 % stretch row at the corners. Over mismatch the NMOS mirror's full-scale current has a sigma of 2.7 %, set by the reference pair's small area (2 x 1.25 um x 0.5 um). That row is judged at the corners only, and a larger reference would be the remedy if the LNA needs a tighter absolute current.

Supply and temperature crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The specification holds from -40 to 85 C and from 1.14 to 1.26 V. Outside CI, the bench was run on the extracted netlists at the crossings of the slow and fast processes with both temperature ends and both supply ends (``signoff sim signoff/primitives.toml mirror --corner ss_hot --at temp=-40,85 --at vdd=1.14,1.2 --samples 0``, and the same with ``--corner ff_cold`` and ``vdd=1.14,1.26``). The output is held at VDD/2 in each. The mirrors have no resistor or capacitor, so the crossings of the passives do not apply.

.. list-table:: Crossings, full-scale error (%) and smallest step (LSB)
   :header-rows: 1

   * - process, temperature, supply
     - NMOS error
     - NMOS step
     - PMOS error
     - PMOS step
   * - ss, -40 C, 1.14 V
     - -4.78
     - 0.948
     - -4.52
     - 0.953
   * - ss, -40 C, 1.2 V
     - -3.05
     - 0.966
     - -3.38
     - 0.965
   * - ss, 85 C, 1.14 V
     - -3.26
     - 0.963
     - -4.03
     - 0.957
   * - ff, -40 C, 1.14 V
     - 0.67
     - 1.002
     - -1.84
     - 0.980
   * - ff, -40 C, 1.26 V
     - 3.35
     - 1.029
     - -0.58
     - 0.992
   * - ff, 85 C, 1.14 V
     - 1.13
     - 1.007
     - -1.58
     - 0.982
   * - ff, 85 C, 1.26 V
     - 3.26
     - 1.029
     - -0.48
     - 0.993

The largest step at each crossing is at most 0.005 LSB above the smallest. Slow, cold and low supply is the worst case, because the switches' VGS is highest there and the units' drains sit lowest. The full-scale error there is 0.2 % inside the stretch row, which is the least margin of the cell.

Hand value of the full-scale current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At code 7, 15 units of 8 fingers against a reference of 2 fingers give a width ratio of 60, so the hand value is 60 x 50 uA = 3.000 mA for both mirrors. The bench at tt gives 3.000 mA (NMOS, 0.01 % high) and 2.939 mA (PMOS, 2.0 % low). The difference is the drain voltage of the units, which sit one switch VGS below the switch gate while the reference diode sits at its own VGS, acting through the finite output resistance of the 0.5 um devices. A factor of 2 in the ratio, a swapped bit or a reversed current would show as an error of tens of percent or as unequal steps. The arithmetic of the post script is compared with hand-worked tables in ``tests/test_mirror_bench.py``, and the deck itself is run there on ideal stand-ins whose steps are exactly one LSB.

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
     - 17.7
   * - ``ring_n_w1_d2_1x0p5``
     - n-tap in NWell, 1.0 um
     - ``vdd``
     - 31.4

Both pass drc and lvs. The extraction of ``ring_p_w0p5_d2_1x0p5`` is open on ``signoff/pending``: its every shape is on ``vss``, which is also the substrate, so it has no wiring capacitance, and the pex check refuses a netlist with 0 fF. ``tests/test_cells.py`` checks that its schematic has the single net ``vss``.

Ring and dummy check
--------------------

``make check-rings`` runs ``bustle/checks/rings.py`` on every built layout. Extraction gives only R and C, so a lost ring or dummy would not show in simulation. The check takes the ring type that a cell needs from its name, fails a cell whose gates are not all inside a closed tap ring of that type, and fails a device row whose first or last gate is not on the ring's net. Its messages contain ``ring missing``, ``wrong ring type``, ``ring open``, ``device outside ring``, ``dummy missing``, ``no devices``, ``empty layout``, ``cannot read`` and ``missing file``. Its cases are in ``tests/test_rings.py``.

Two faults of ``signoff/primitives.toml`` plant a layout bug in a copy of the project: the NMOS mirror drawn without its ring, and the mirror row of the NMOS mirror without its right end dummy. In the signoff run above the check caught both, printing ``ring missing`` and ``dummy missing``.

LNA
===

The LNA is an inductorless, single-ended wideband amplifier with 50 ohm ports, built as the noise-cancelling form that the LNA study chose (the page *LNA study*). A common-gate NMOS M1 gives the input match and carries its signal current to node X. A complementary common-source pair senses ``rfin`` directly and sums its current into ``rfout`` with the common-gate path's, so part of M1's channel noise cancels at the output while X stays a low-impedance current node. The output stage's current has one owner, a 3-bit trim mirror, so the trim code sets the gain. A calibration routine in every bench picks the code whose S21 at 1 GHz lies nearest 11.5 dB.

The top cell is ``lna_nc_m100_29829468``. Its parameter set is ``bustle.params.lna.LNA`` and its generator ``bustle/lna/cancelling.py`` with the parts of ``bustle/lna/parts.py``. The name is made from M1's width and a digest of the whole parameter set, so any change of a size gives a new cell name. No layout exists yet, and every figure on this page is from the schematic netlist with the kit's models.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - function
   * - ``rfin``
     - input
     - RF input, M1's source and the pair's drive, DC 0.23 to 0.26 V over the corners
   * - ``rfout``
     - output
     - RF current output into 50 ohm, DC at the NMOS devices' VGS, 0.56 to 0.62 V at the calibrated code
   * - ``iref``
     - input
     - 50 uA reference current into an NMOS diode
   * - ``trim0`` to ``trim2``
     - input
     - trim code, active high, 0 V or VDD
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V and ground

The cell holds only kit devices (``sg13_lv_nmos``, ``sg13_lv_pmos``, ``rppd``, ``rhigh`` and ``cap_cmim``) and the signed-off trim mirror ``trimmirror_n_w0p5_l1p6_r2_u8_f2_b3_s2x0p13_c4x0p3_a2x0p5x4_rh0p5x14_k3_g0p5`` as an instance. The benches hold the ideal parts: the supply, the 50 uA reference, the trim bits, and the 50 ohm ports with 1 uF DC blocks, as a network analyser's bias tees would be.

Design
------

.. list-table:: Devices, at L of 0.13 um unless given; currents at tt and the calibrated code
   :header-rows: 1
   :widths: 25 30 45

   * - part
     - size
     - function
   * - M1
     - NMOS 100 um in 40 fingers
     - common-gate input, 1.25 mA from its replica
   * - RS
     - 185 ohm rppd, 10 um wide
     - M1's DC path from ``rfin`` to ground, about a quarter of the input conductance
   * - load
     - 480 ohm rppd, 10 um wide
     - from ``vdd`` to X; with C_X it sets the pole at X
   * - gate replica
     - NMOS 3.85 um and 4.8 kOhm rppd, fed 50 uA
     - a copy of M1 and RS scaled 26 times; M1's gate follows it through 20 kOhm of rhigh into 4 pF, which is also M1's RF ground
   * - common-source pair
     - NMOS 90 um, PMOS 95 um, each AC-coupled from ``rfin`` through 4 pF
     - the cancelling transconductor; the NMOS half takes its gate DC from ``rfout`` through 20 kOhm, the PMOS half 1.39 mA from its own diode through 100 kOhm
   * - output device
     - NMOS 60 um, AC-coupled from X through 4 pF
     - sinks the trimmed current at ``rfout``; a 30 kOhm rppd from ``rfout`` to its gate makes it a diode at DC
   * - PMOS source
     - 360 um at L 0.2 um
     - copies the source diode (45 um) 8 times into ``rfout``; its gate line is filtered by 100 kOhm and 4 pF
   * - trim mirror
     - the cell above, fed about 6.6 uA
     - sinks 4 x Iref x (2 + code) from the source diode, so ``rfout`` takes about 0.42 to 1.9 mA more than the pair's PMOS half
   * - bias
     - NMOS diode 10 um at L 1 um, PMOS diode 24 um at L 1 um
     - the one 50 uA reference, with filtered sink and source mirrors to the replica, the trim mirror's reference and the pair's PMOS diode

Every mirror gate that feeds the signal path is filtered by 100 kOhm of rhigh and a cmim of 2 to 4 pF, about 0.4 to 0.8 MHz. The trim mirror's own unit gates are filtered the same way through its ``gate`` port (``xtrim_filter`` and ``xtrim_filter_cap`` in the output stage).

Changes from the study's form
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The study's form (its attempt 3) met every binding row at ss_hot, but its trim spanned only 1.1 to 1.2 dB, because the trimmed current was 8 to 15 units of a mirror whose fixed part was half of its range, and the calibrated code landed at 0 at ff_cold. Its trim mirror also ran at 3.75 uA, under a tenth of the 50 uA it was signed off at, with the reference cascode 84 to 99 mV under VDS,sat. Four changes were tried in schematic runs at the three corners (sp and op at every code) before the top cell was fixed:

.. list-table:: Gain at codes 0, 3 and 7 at tt and the calibrated codes at tt, ss_hot and ff_cold; schematic runs of the sp and op benches at every code
   :header-rows: 1
   :widths: 40 25 15 20

   * - change from the study's form
     - S21 at codes 0, 3, 7 at tt (dB)
     - calibrated codes
     - least margin over VDS,sat (mV)
   * - none (8 fixed units)
     - 10.97, 11.52, 12.14
     - 3, 5, 0
     - -94
   * - 4 fixed units, reference 0.82 of 50 uA
     - 10.38, 11.22, 12.08
     - 4, 6, 2
     - -78
   * - 2 fixed units, reference 1.0 of 50 uA
     - 9.83, 10.95, 12.03
     - 5, 7, 3
     - -67
   * - the same with the mirror at 0.5 um fingers and L of 1.6 um
     - 9.82, 10.93, 12.01
     - 5, 7, 3
     - 27
   * - the same, reference 1.05 of 50 uA and the pair's NMOS half at 90 um (the top cell)
     - 10.16, 11.32, 12.42
     - 4, 5, 2
     - 22

Two fixed units make the trimmed current span 2 to 9 units, so the trim spans about 2.3 dB in steps of 0.23 to 0.43 dB. The mirror's unit and reference fingers at 0.5 by 1.6 um keep the W/L per current of the signed-off cell at the lower reference, so the reference pair's VGS, and with it the reference cascode's VDS, returns to where the cell was sized. The smaller NMOS half of the pair moves part of the trimmed current into the output device, which raises S21 by about 0.3 dB at every code and centres the calibrated codes. Other ways to raise the gain cost more. A 70 um output device cost 0.19 GHz of bandwidth at ss_hot, 20 % more trimmed current put ff_cold at 6.00 mA at code 7, and a 520 ohm load cost 0.5 dB of S11.

Trim and calibration
--------------------

``benches/calibrate.inc`` runs inside each bench's ``.control`` block after the operating point. It sets the code on the bench's ``vcode`` source, measures S21 at 1 GHz by ``.ac`` at every code, and picks the code whose gain lies nearest 11.5 dB. A later code must be nearer by more than 1e-9 dB, so a tie, even one that the simulator's rounding splits, goes to the lower code. It leaves that code set for the bench's own analysis and prints ``cal_code``. A gain that is not finite or lies below -100 dB at any code voids the run, because ngspice then meets an undefined vector. The include keeps its vectors in ngspice's ``const`` plot, since a vector of the current plot is lost at the next analysis.

``bustle/bench/calibrate.py`` is its Python twin, with the same rule, and the study driver uses it. ``tests/test_calibrate.py`` runs both on nine tables worked by hand (plain, a tie, unordered entries, nearest at code 0 and at code 7, a missing code, a garbled line, a gain that is not a number and a code without signal). The include runs on a deck whose behavioural gain stage gives each code its table entry at 1 GHz. The two answers agree on every valid table, and every failing table voids both. After the include, one more ``.ac`` must give the gain of the chosen code, so the code stays set.

.. list-table:: S21 at 1 GHz (dB) at every code, from the trim bench of ``signoff run signoff/lna.toml``
   :header-rows: 1

   * - corner
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - calibrated code
   * - tt
     - 10.16
     - 10.59
     - 10.98
     - 11.32
     - 11.63
     - 11.92
     - 12.18
     - 12.42
     - 4
   * - ss_hot
     - 9.71
     - 10.14
     - 10.53
     - 10.88
     - 11.19
     - 11.47
     - 11.74
     - 11.98
     - 5
   * - ff_cold
     - 10.71
     - 11.12
     - 11.49
     - 11.82
     - 12.11
     - 12.39
     - 12.64
     - 12.87
     - 2

The calibrated code lies between 2 and 5 at every corner, and at 3, 4 or 5 in the 30 mismatch samples at tt (13, 16 and 1 of them). S21 at a fixed code spreads 0.9 to 1.0 dB over the corners. For the code to stay between 2 and 5, the target must lie above the gain half way between codes 1 and 2 at ff_cold (11.30 dB) and below the gain half way between codes 5 and 6 at ss_hot (11.61 dB), which leaves 0.20 and 0.11 dB to spare. The steps fall from 0.43 dB at code 0 to 0.24 dB at code 7, because each step adds one unit to a current of 2 to 8 units.

Benches
-------

``signoff/lna.toml`` runs four benches on the schematic. Each deck instantiates the top cell by name, drives the trim code through one source ``vcode`` whose bits follow by behavioural sources, and calibrates first.

.. list-table::
   :header-rows: 1
   :widths: 12 28 60

   * - bench
     - figures
     - method
   * - ``sp``
     - ``s21_1g_db``, ``bw_3db_ghz``, ``s11_max_db``, ``s22_1g_db``, ``k_min``, ``k_min_code``, ``cal_code``
     - ``benches/lna_sp.sp``: ``.sp`` from 0.1 to 10 GHz at 100 points a decade at every code, each written by ``wrs2p``; ``python -m bustle.bench.lna sp`` reads them with scikit-rf. S21, S11 and S22 are those of the calibrated code. The bandwidth is the first frequency above 1 GHz at which S21 falls 3 dB below its highest value from 0.2 to 1 GHz. ``k_min`` is the least Rollett factor over the band and all eight codes, counted as 0 wherever B1 is not positive, and ``k_min_code`` its code.
   * - ``trim``
     - ``gain_code0_db`` to ``gain_code7_db``, ``step_min_db``, ``step_max_db``, ``cal_code``
     - ``benches/lna_trim.sp``: the calibration's own table of S21 at 1 GHz, written to ``gains.txt`` and read by ``python -m bustle.bench.lna trim``
   * - ``op``
     - ``idd_ma`` (at the calibrated code and at code 7), ``margin_min_mv``, ``cal_code``
     - ``benches/lna_op.sp``: the operating point at every code, with the drain current and VDS,sat of every device saved (``benches/lna_op_probes.inc``, written by ``python -m bustle.bench.lna probes``). The margin is the least VDS - VDS,sat over the devices that conduct, apart from the trim mirror's switches, which work in triode by design; the post script prints it for every code with the device that sets it.
   * - ``spread``
     - ``gain_spread_db``
     - ``python -m bustle.bench.lna_spread``: the trim deck under each corner of the specification, one ngspice process each, with the corner's model sections, temperature and supply written into signoff's header; the spread of the calibrated S21

Two own rows judge ``op.margin_min_mv`` at least 0 at the corners and over the samples. They are stretch rows, printed and gating nothing.

Results
-------

.. list-table:: ``signoff run signoff/lna.toml`` on the schematic (signoff 1.6c); corners at the calibrated code, the samples at tt
   :header-rows: 1
   :widths: 30 12 12 12 18 16

   * - row
     - tt
     - ss_hot
     - ff_cold
     - 30 samples, worst
     - limit
   * - S21 at 1 GHz (dB)
     - 11.63
     - 11.47
     - 11.49
     - 11.34
     - at least 10
   * - 3 dB bandwidth (GHz)
     - 2.47
     - 2.42
     - 2.53
     - 2.45
     - at least 2
   * - worst S11, 0.2 to 2 GHz (dB)
     - -12.74
     - -12.32
     - -12.81
     - -12.59
     - at most -10
   * - S22 at 1 GHz (dB)
     - -3.92
     - -3.68
     - -3.91
     -
     -
   * - supply current at the calibrated code and at code 7 (mA)
     - 4.62, 5.35
     - 4.63, 5.09
     - 4.37, 5.67
     - 5.66
     - at most 6
   * - least trim step (dB)
     - 0.242
     - 0.241
     - 0.232
     - 0.228
     - at least 0.1
   * - largest trim step (dB)
     - 0.430
     - 0.434
     - 0.409
     - 0.476
     - at most 1.0
   * - NF at 1 GHz (dB)
     - 4.12
     - 4.61
     - 3.52
     - 4.22
     - at most 5
   * - IIP3 (dBm)
     - -1.37
     - -1.74
     - -1.99
     - -1.80
     - at least -5
   * - least Rollett K over all codes
     - 1.91
     - 1.87
     - 1.94
     -
     - at least 1
   * - least VDS - VDS,sat at any code (mV)
     - 58
     - 22
     - 49
     - 42
     - at least 0 (stretch)
   * - spread of the calibrated S21 over the corners (dB)
     - 0.16
     -
     -
     -
     - at most 1.0 (stretch)

Every binding row built here is met on the schematic at the three corners and over the 30 samples. NF is not met at the crossing of slow transistors with bcs passives (see Noise figure). The smallest margins are 0.39 dB of NF at ss_hot, 0.42 GHz of bandwidth at ss_hot, 0.33 mA of supply current at ff_cold at code 7 (code 7 is not the calibrated code there), and 2.3 dB of S11 at ss_hot. The least Rollett factor lies at 10 GHz, the top of the band, at code 0 or 1, and falls with frequency, so K above 10 GHz is not judged. S22 of about -3.9 dB is judged by no row: ``rfout`` is a current output whose impedance is set by the two NMOS devices' 1/gm and the PMOS source, not matched to 50 ohm.

Which device sets each figure, from the study's hand analysis and the runs above:

- S21 is set by the output device's and the pair's transconductance over the input conductance, and so by the trimmed current.
- The bandwidth is set by the pole at X. C_X is about 150 fF (M1's Cdd 66 fF, the output device's gate 72 fF, Miller 12 fF) against R_X of about 384 ohm, the load in parallel with M1's output.
- S11 near 2 GHz is set by the pair's gate and Miller capacitance at ``rfin``.
- The supply current at code 7 is set by the trim mirror's full scale times the source ratio of 8, plus M1's 1.25 mA and the pair's PMOS half.
- The least margin is that of a unit of the trim mirror at ss_hot (``xdut.xoutput.xtrim.xmirror1_6``) and of its reference cascode at ff_cold. The op bench prints the device for every code.


Headroom
~~~~~~~~

``python -m bustle.lna.study lna_nc_m100_29829468 --case headroom`` runs the operating point at every code at ss, -40 C and 1.14 V. The least margin over VDS,sat is 43 mV at every code, set by the bias's PMOS source into the replica (``xdut.xbias.xsource_replica``). The supply current is 3.11 to 4.65 mA over the codes and ``rfout`` sits at 0.63 to 0.67 V. The other crossings of the supply and temperature range, and those of the passives against the transistors, are not run with the LNA's benches yet, apart from one noise run. They come with the corner-crossing step. That run, slow transistors with bcs passives at 85 C and 1.2 V, already fails NF (see Noise figure).

Noise figure
~~~~~~~~~~~~

The ``noise`` bench (``benches/lna_noise.sp``) calibrates, then runs ``.ac`` and ``.noise`` at 1 GHz with the 50 ohm source resistor and the 50 ohm termination noiseless (``noisy=0``). ``python -m bustle.bench.lna noise`` adds the source's own noise at 290 K, 4 k T0 Rs times the gain squared, and prints ``nf_1g_db``. It refuses a run whose noise gain and ``.ac`` gain differ by more than 1 %, or whose device shares do not add up to the output noise within 2 %.

.. list-table:: Share of F - 1 at 1 GHz at the calibrated code, from the noise bench of ``signoff run signoff/lna.toml``
   :header-rows: 1
   :widths: 50 25 25

   * - contributor
     - tt (code 4)
     - ss_hot (code 5)
   * - input device M1
     - 0.354
     - 0.461
   * - its DC path RS
     - 0.280
     - 0.302
   * - load at X
     - 0.326
     - 0.375
   * - gain stage: output device, PMOS source and their filters
     - 0.310
     - 0.380
   * - gain stage: the common-source pair with its bias and feedback
     - 0.315
     - 0.369
   * - trim mirror with its gate filter
     - 4e-8
     - 3e-8
   * - M1's gate replica and its filter
     - 0.0007
     - 0.0008
   * - bias distribution
     - 0.0003
     - 0.0002
   * - NF (dB)
     - 4.12
     - 4.61

NF is 4.12, 4.61 and 3.52 dB at tt, ss_hot and ff_cold, and at most 4.22 dB over the 30 samples, against the 5 dB limit. With slow transistors and bcs resistors, capacitors and HBT at 85 C and 1.2 V, a crossing that the three corners do not hold, NF misses the 5 dB limit at every code, the calibrated one included. The M1, RS and load terms are set by the match and by f_X. The gate filters leave the bias mirrors, the replica and the trim mirror under 0.1 % of F - 1 together. NF at ss_hot is 0.10 dB above the study's form, because the pair's smaller NMOS half cancels less of M1's noise.

Linearity
~~~~~~~~~

The ``im3`` bench (``benches/lna_im3.sp``) calibrates, then drives two tones of -30 dBm each at 990 and 1010 MHz through 50 ohm and runs a transient at a fixed step of 31.25 ps (1/32 of a 1 GHz period) for 700 ns. ``python -m bustle.bench.lna im3`` takes the FFT over 200 ns from 500 ns on, two periods of the 10 MHz grid on which both tones and both products fall, and refuses a record that is not on one step or a window that is not coherent. The input power of each tone is the one the run measured at ``rfin`` (0.5 Re(V I*)), and the IM3 products at 970 and 1030 MHz must lie 10 dB or more above the median of the bins that no product reaches. The worse product sets ``iip3_dbm``. The DC blocks of this bench are 1 nF, because with 1 uF ngspice stopped the transient within its first 5 fs (time step too small).

The bias filters (0.2 to 0.4 us) move when the tones start. An analysis window from 100 ns, as the study used, put the floor at -108 dBm and read IIP3 0.5 dB high at tt (-0.85 against -1.35 dBm). From 500 ns the floor is -145 to -156 dBm. A step of 31.25 ps gives IIP3 within 0.02 dB of a step of 15.6 ps and halves the run time, about 45 s a run.

.. list-table:: From the im3 bench of ``signoff run signoff/lna.toml``
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - 30 samples, worst
     - limit
   * - IIP3 (dBm)
     - -1.37
     - -1.74
     - -1.99
     - -1.80
     - at least -5
   * - IM3 (dBc)
     - -57.5
     - -56.9
     - -56.2
     -
     -
   * - tone at ``rfin`` (dBm)
     - -30.14
     - -30.20
     - -30.11
     -
     -

The lower product at 970 MHz sets IIP3 at every corner. The upper one lies 1.4 dB (ss_hot) to 14.4 dB (ff_cold) lower, and over the 30 samples its own IIP3 figure moves from -0.04 to 9.87 dBm, so its terms partly cancel and mismatch shifts the balance.

Trim mirror in place
--------------------

The trim mirror of the output stage (``xdut.xoutput.xtrim``) is fed by a PMOS mirror of 2 um from the stage's reference diode (16 um), out of which the bias draws 52.5 uA, so it takes a nominal 6.56 uA (6.7 uA at tt, from its current at code 0). Its unit gates are filtered from its reference diode by 100 kOhm of rhigh (``xtrim_filter``) into 2 pF of cmim (``xtrim_filter_cap``). It sinks 4 x Iref x (2 + code) out of the PMOS source diode (``source_diode``, 45 um at L 0.2 um), whose gate line the 360 um source copies eight times into ``rfout`` through a second filter of 100 kOhm and 4 pF.

Testbench
~~~~~~~~~

The testbench places the mirror in a harness that ``harness()`` in ``bustle/bench/lna_trim_place.py`` builds from ``LNA.output`` with the functions of ``bustle/lna/parts.py`` and ``trim_mirror``. The harness holds every device of the output stage on the mirror's nets, under the stage's own instance names: the reference diode with its filter, the 2 um reference mirror, the trim mirror with its gate filter, the source diode with its filter, and the source. The output device, its coupling capacitor and its feedback resistor are left out, because they touch only ``rfout``. The stage's ``source_diode`` net is split into the ports ``out`` and ``diode`` so that a bench source can sit between them. The harness is named ``lna_trim_place_`` with the digest of the output stage's parameters (``lna_trim_place_24aef48b`` for the top cell), and a second harness (``_short``) replaces the gate filter resistor by a short while its capacitor stays.

Before any run the driver netlists the LNA top cell and both harnesses from the one parameter set and compares them. Every harness device must match the stage's in model, size and connections, the mirror cell must be the same subcircuit, and no device of the stage that the harness leaves out may sit on the harness's inner nets. A change of the stage's parameters therefore changes the harness with it, and a change of the stage's structure fails the check.

.. list-table:: Harness ports
   :header-rows: 1
   :widths: 20 80

   * - port
     - use in the testbench
   * - ``reference``
     - the stage's reference diode, 52.5 uA drawn out by an ideal sink
   * - ``trim0`` to ``trim2``
     - trim bits, active high, 0 V or VDD
   * - ``out``
     - the trim mirror's output
   * - ``diode``
     - the source diode, joined to ``out`` through a voltage source that reads the mirror's current
   * - ``rfout``
     - the source's drain, held at 0.6 V (``rfout``'s DC at the calibrated code is 0.56 to 0.62 V)
   * - ``vdd``, ``vss``
     - 1.2 V and ground

The transient deck (``benches/lna_trim_place_tran.sp``) runs at a fixed step of 0.2 ns, with the step also as the largest time step, and writes the record through ``linearize`` onto that grid. A record holds 1000 steps ahead of the first edge and 15000 steps (3 us) after each of the two edges, and its length is set by that count alone. Each trim bit has its own ramp of 1 ns, because the ``floor()`` of the project's code sources would switch in zero time. The code step goes from 0 to 7 and back to 0. The output step moves the source in series with the diode from 0 to 50 mV and back with edges of 1 ns, so ``out`` falls 50 mV below the diode and returns, at the calibrated code of the corner. The settled current of both states is taken from the operating point in the same deck, and each edge is judged against the current of the state that it goes to.

An edge passes when both rules hold:

- The current lies within 1 % of its settled value from the settling time on, and the settling time is at most 80 % of the window (2.4 us).
- Each excursion of the error beyond 0.1 % of the settled current peaks at most 0.99 times the one before, so a ring must decay.

The overshoot is the largest error on the far side of the settled value from the first excursion, in % of the current step. The settling time runs from the start of the edge to the first sample after the last one outside the band.

Code step
~~~~~~~~~

.. list-table:: Code step from 0 to 7 and back; ``python -m bustle.bench.lna_trim_place``, schematic netlists
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - mirror current at code 0 and code 7 (uA)
     - 53.90, 242.04
     - 53.50, 239.94
     - 54.51, 244.96
   * - overshoot, 0 to 7 (% of the step)
     - 17.4
     - 13.7
     - 21.7
   * - settling to 1 %, 0 to 7 (ns)
     - 799
     - 894
     - 684
   * - overshoot, 7 to 0 (% of the step)
     - 6.1
     - 5.6
     - 6.7
   * - settling to 1 %, 7 to 0 (ns)
     - 822
     - 915
     - 708
   * - worst ratio of successive peaks
     - 0.16
     - 0.13
     - 0.20
   * - settling to 0.1 %, slower edge (ns)
     - 1608
     - 1848
     - 1341
   * - move of the filtered gate line, 0 to 7 and 7 to 0 (mV)
     - +15.8, -18.3
     - +16.2, -18.6
     - +15.4, -17.9
   * - passes
     - yes
     - yes
     - yes

Every edge settles and none rings. Each record holds only two excursions, the step itself and one overshoot. The overshoot is not the regulation loop's. The bit edges couple onto the filtered gate line, which moves by 15 to 19 mV and then returns through the 100 kOhm filter resistor, so the current decays back to its settled value over about a microsecond. The settling time is set by that filter and scales with it.

Output step
~~~~~~~~~~~

.. list-table:: Output node stepped 50 mV down and back at the calibrated code; same run
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - calibrated code
     - 4
     - 5
     - 2
   * - mirror current (uA)
     - 161.46
     - 186.74
     - 108.95
   * - current step (nA)
     - 18.0
     - 34.4
     - 7.9
   * - output resistance, 50 mV over the current step (MOhm)
     - 2.78
     - 1.46
     - 6.36
   * - current through the edge, down and back (uA)
     - -16.0, +15.9
     - -17.5, +17.5
     - -13.9, +13.9
   * - overshoot after the edge, down and back (% of the current)
     - 0.85, 1.02
     - 0.55, 0.74
     - 1.21, 1.36
   * - settling to 1 %, down and back (ns)
     - 1.6, 2.4
     - 1.8, 1.6
     - 2.8, 2.6
   * - settling to 0.1 %, down and back (ns)
     - 5.0, 4.6
     - 5.6, 5.2
     - 4.4, 4.0
   * - worst ratio of successive peaks
     - 0.10
     - 0.08
     - 0.11
   * - passes
     - yes
     - yes
     - yes

The current step is only 0.007 to 0.02 % of the current, because the mirror's gain-boosted output resistance is 1.5 to 6.4 MOhm at its feed of about 6.7 uA. The overshoot is therefore given in % of the current. In % of the step it would read 3000 to 19000 %. During the edge the out node's capacitance draws 14 to 18 uA. The regulation loop then overshoots once, by 0.5 to 1.4 % of the current, and holds the current within 0.1 % of its settled value 4 to 6 ns after the edge.

Noise
~~~~~

The noise deck (``benches/lna_trim_place_noise.sp``) reads the current in a 0 V source between ``out`` and ``diode`` through a current-controlled voltage source of 1 V/A, so its output noise at 1 GHz is in A/sqrt(Hz). It runs at the calibrated code of each corner. The source diode's own noise partly flows through that source into the mirror's output capacitance. The noise of the mirror is therefore given as the total with the shares of the source diode, its filter and the source taken out.

.. list-table:: Noise current into the source diode at 1 GHz (pA/sqrt(Hz)); same run
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - total in the sensing source
     - 4.718
     - 5.154
     - 3.868
   * - source diode's own share
     - 3.249
     - 3.601
     - 2.689
   * - mirror, with the gate filter
     - 3.415
     - 3.682
     - 2.775
   * - mirror, filter resistor shorted
     - 3.417
     - 3.684
     - 2.776
   * - of which the output cascodes
     - 2.943
     - 3.232
     - 2.407
   * - of which the units
     - 1.551
     - 1.575
     - 1.206
   * - of which the amplifiers
     - 0.715
     - 0.725
     - 0.633
   * - reference mirror and reference diode, with the filter
     - 0.004
     - 0.003
     - 0.004
   * - reference mirror and reference diode, resistor shorted
     - 0.050
     - 0.045
     - 0.040

The output cascodes dominate the mirror's noise at 1 GHz, ahead of the units. Shorting the filter resistor raises the mirror's noise by less than 0.1 %, because the 2 pF capacitor that stays on the gate line already shunts the reference's noise at 1 GHz.

The share of the LNA's noise factor comes from the study's noise bench (``benches/lna_study_noise.sp``, read by ``noise_results`` in ``bustle/bench/lna.py``) run by the same command on the top cell at the calibrated code. A device's share is its output noise over the source's, so the shares and 1 add up to F.

.. list-table:: Share of the LNA's noise factor at 1 GHz; same run
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - NF (dB)
     - 4.12
     - 4.61
     - 3.52
   * - trim mirror, ``xdut.xoutput.xtrim``
     - 4.2e-8
     - 3.5e-8
     - 4.8e-8
   * - of which the output cascodes
     - 3.0e-8
     - 2.7e-8
     - 3.6e-8
   * - of which the units
     - 9.0e-9
     - 6.5e-9
     - 1.0e-8
   * - filter resistor, ``xdut.xoutput.xtrim_filter``
     - 7.2e-13
     - 4.3e-13
     - 8.0e-13
   * - PMOS source, ``xdut.xoutput.xsource``, for comparison
     - 0.21
     - 0.26
     - 0.15

The trim mirror adds about 4e-8 to F, because its noise reaches ``rfout`` only through the source's gate filter (100 kOhm into 4 pF, about 0.4 MHz). Within it the output cascodes give about three quarters. The filter resistor's share is below 1e-12. The output stage's noise is the PMOS source's and the output device's (0.07 to 0.12), not the mirror's.

Running
~~~~~~~

``python -m bustle.bench.lna_trim_place`` runs all three corners (``--corners`` picks some, ``--steps`` sets the steps after each edge). It writes ``build/lna_trim_place/CORNER/figures.json`` with one run folder a bench beside it, and fails when an edge does not settle or rings. Every figure above is from one run with the default 15000 steps, which took about 2 minutes with three ngspice processes of one thread each. ``tests/test_lna_trim_place.py`` checks the post-processing on made-up records worked by hand and runs the code step at tt with 6000 steps after each edge, which takes 17 to 21 s.

Only the schematic netlists were run. The headroom case (ss, -40 C, 1.14 V), mismatch samples and codes other than the 0 to 7 step and the calibrated code were not run.

Second methods
--------------

Every figure that the benches compute in Python is compared once with a second method in ``tests/test_lna_benches.py`` (about 5 s) and ``tests/test_lna_noise_im3.py`` (about 50 s, three transients at once), which run in CI. Each LNA figure is taken at tt at code 3 on the top cell's schematic.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - figure
     - bench
     - second method
     - held to
   * - S21 at 1 GHz
     - 11.321 dB from ``.sp``
     - 11.321 dB from ``.ac`` between 50 ohm resistors
     - 0.1 dB
   * - S11 at 0.2 GHz
     - -20.01 dB
     - -20.80 dB from ``input_admittance`` with M1's gm, gmb and gds from the operating point and 614 fF at ``rfin``
     - 1 dB; with M1's conductance doubled the hand figure lies 4.9 dB away and fails
   * - 3 dB bandwidth
     - 2.50 GHz
     - f_X of 2.92 GHz from ``pole_at_x`` (C_X 154 fF, R_X 354 ohm)
     - 25 %
   * - ``k_min``
     - ``s_figures`` on Touchstone files written by hand
     - K of 1.292 worked by hand, and 0 where B1 is not positive
     - exact
   * - NF of a matched 6 dB pad of rppd in the noise bench
     - 6.117 dB at 27 C, 6.681 dB at 85 C
     - 1 + (L - 1) T / 290 K with the loss L that the same run measured, 6.117 and 6.681 dB; a counted termination would read 9.15 and 9.80 dB, and a source at the circuit temperature 6.00 and 5.98 dB
     - 0.05 dB
   * - NF of the LNA at tt
     - 4.125 dB
     - 4.145 dB from ``cancelling_noise`` fed from an operating point and the kit's tables (M1 0.385, load 0.326, RS 0.280, output stage 0.302, pair 0.305)
     - 1 dB; the source read at 27 K in place of 290 K gives 12.6 dB and fails
   * - IIP3 from the two-tone FFT
     - a synthetic record of y = a1 x + a3 x^3 with a1 = 4 and a3 = -1.5
     - 15.509 dBm from sqrt(4 a1 / (3 a3)); unequal tones in both orders, where the worse product sets the figure
     - 0.2 dB
   * - IIP3 of the LNA at tt at -35 and -30 dBm
     - IM3 slope and the two IIP3 figures
     - slope 3
     - 0.3, and the two IIP3 within 1 dB

The S21 comparison checks the bench's ports (z0 of 50 ohm, the DC blocks and S21 = 2 v(port2)), since both runs solve the same small-signal circuit. The hand conductance at ``rfin`` reads 0.32 mS (1.9 %) high. The hand figure leaves out M1's gate filter capacitor, which is not a perfect AC ground at 0.2 GHz (about -0.3 mS), and the 20 kOhm feedback of the pair's NMOS half (about +0.25 mS); the rest of the difference was not traced. The post scripts' tests feed made-up run folders, with missing and garbled files that must fail, and both orders wherever a worst is picked. A window that is not coherent and IM3 under the floor must fail.

The two-tone test has one listed miss, kept as an expected failure: from -30 to -25 dBm the IM3 product at 970 MHz grows by about 2.6 dB a dB, outside 3 +- 0.3, with the analysis window from 100 ns and from 500 ns alike. From -35 to -30 dBm the slope is within 0.3 of 3 and the two IIP3 figures lie within 1 dB. A fifth-order term already shows 5 dB above the bench's tone level, so IIP3 read at -25 dBm per tone would lie 0.9 dB above the figure at -30 dBm.

Input device at half width
--------------------------

M1 at 50 um with its replica following (``dataclasses.replace(LNA, m1_w=50.0)``, cell ``lna_nc_m50_a32c3647``) was run once through the noise and sp benches at tt and ss_hot, outside CI.

.. list-table::
   :header-rows: 1

   * - M1
     - NF tt, ss_hot (dB)
     - worst S11 tt, ss_hot (dB)
     - calibrated code tt, ss_hot
   * - 100 um
     - 4.12, 4.61
     - -12.74, -12.32
     - 4, 5
   * - 50 um
     - 4.41, 4.96
     - -13.57, -12.48
     - 4, 6

NF rises by only 0.28 and 0.36 dB and stays inside the 5 dB limit, by 0.04 dB at ss_hot, because the cancelling pair takes up part of M1's extra noise. The fault entry for NF is therefore expected not to fail the top cell's schematic, and S11 improves, as the design review of the plan expected for the S11 entry. Both entries come with the layout and are listed on ``signoff/pending`` with these figures. The match and the noise are not weakened to catch them.

CI time
-------

``signoff run signoff/lna.toml`` runs the sp, trim, op, noise and im3 benches at three corners and over 30 samples, and the spread command, about 140 ngspice runs. In ``.ci/run`` on a clean clone of commit 173cb66 with an empty HOME it took 384 s on 8 cores, of which the 33 two-tone transients of about 45 s each take the most, inside the 8 minutes budgeted for it. The whole run took 838 s (14 minutes): setup 34 s, build 43 s, pytest 135 s (the two-tone and trim-mirror transients of the tests take about 70 s of it), signoff of the primitives 242 s and of the LNA 384 s.

Not yet done
------------

- The layout, its extraction and every row's figure on the extracted netlist (the LNA layout step). The op bench reads device probes by their schematic names, which an extracted netlist renumbers.
- The crossings of supply and temperature and of passives against transistors outside CI, with ss at 85 C and 1.14 V for NF. One of them, slow transistors with bcs passives at 85 C and 1.2 V, already misses the 5 dB NF limit at every code.
- The faults of the LNA (input device at half width, a shorted trim bit), which come with the layout.

LNA study
=========

The LNA is an inductorless, single-ended common-gate amplifier with 50 ohm ports. A common-gate NMOS M1 gives the input match, its signal current reaches node X, and a current-mode gain stage whose current is set by the 3-bit trim mirror drives ``rfout``. The design review of the plan showed that the plain cascade of these stages misses NF at ss_hot, that the pole at X sits near 1.5 GHz with the kit's real fT, and that a high-impedance load at X costs IIP3. This study builds three forms at the schematic level, measures each with the same benches at tt, ss_hot and ff_cold, sets the hand figures of ``bustle/analysis`` beside the simulated ones, and chooses the form with the largest worst-case margin over the binding rows at ss_hot. The three forms are the study's three recorded attempts.

No layout exists yet. Every figure on this page is from the schematic netlists with the kit's models, and each table names the command that made it. The commands write their figures to ``build/lna_study/FORM/CORNER/figures.json``.

Device tables
-------------

``python -m bustle.analysis.devices`` writes the kit's tables to ``build/analysis/devices_CORNER.csv`` for lv NMOS and PMOS at L of 0.13, 0.2, 0.3, 0.5 and 1.0 um, 10 um wide in 2 um fingers, at VDS of 0.6 V, from 0.8 to 120 uA/um. Each point has an operating point, an ``.ac`` run and a ``.noise`` run. fT is where the current gain of the ``.ac`` run with the drain held falls to 1, and never gm over 2 pi Cgg. The capacitances add the PSP model's overlap and junction parts to its intrinsic ones (Cgg with both overlaps, Cdd with the gate-drain overlap and the drain junction). gamma is the drain noise current at 1 GHz over 4 k T gm at the corner's temperature. ``bustle.analysis.devices.load(corner).at(polarity, length, density)`` interpolates the tables and refuses a point outside them. The full run takes about 6 s.

.. list-table:: L = 0.13 um, from ``python -m bustle.analysis.devices``
   :header-rows: 1

   * - corner, device, uA/um
     - gm/Id (1/V)
     - fT (GHz)
     - Cgg, Cdd, Cgd (fF/um)
     - gamma
   * - tt, NMOS, 10
     - 12.66
     - 18.4
     - 1.221, 0.658, 0.444
     - 0.85
   * - tt, NMOS, 25
     - 9.53
     - 32.5
     - 1.303, 0.665, 0.451
     - 0.85
   * - tt, PMOS, 8
     - 11.08
     - 13.0
     - 1.201, 0.587, 0.388
     - 1.39
   * - tt, PMOS, 25
     - 6.85
     - 24.0
     - 1.264, 0.599, 0.400
     - 1.55
   * - ss_hot, NMOS, 10
     - 12.03
     - 18.3
     - 1.167, 0.664, 0.428
     - 0.86
   * - ss_hot, NMOS, 25
     - 8.90
     - 31.6
     - 1.252, 0.670, 0.435
     - 0.87
   * - ss_hot, PMOS, 8
     - 10.18
     - 12.4
     - 1.155, 0.594, 0.374
     - 1.40
   * - ff_cold, NMOS, 10
     - 13.58
     - 18.4
     - 1.305, 0.657, 0.463
     - 0.83
   * - ff_cold, PMOS, 8
     - 12.39
     - 13.9
     - 1.257, 0.583, 0.403
     - 1.39

The tables agree with the design review's gm/Id, Cgg, Cdd and gamma within 3 %. fT from the ``.ac`` run lies 11 % above gm / (2 pi Cgg), because the drain also takes the current of the gate-drain capacitance, and the review's 16.4 and 11.6 GHz are the second of these two readings. ``tests/test_devices.py`` holds the two fT readings to 1.0 to 1.25 of each other in a short run at tt, Cgg to the gate current of the same ``.ac`` run within 2 %, and gm/Id at 10 uA/um to the review's 12.7 within 10 %. The PMOS flicker corner reaches 20 to 170 MHz, so gamma is read at 1 GHz, where flicker still adds 2 to 5 % for the PMOS.

Hand analysis
-------------

``bustle/analysis/lna.py`` holds the hand analysis as functions of plain numbers, fed from the tables. Every bad input raises (a missing or non-finite entry, a negative conductance, a zero gm), and ``tests/test_lna_analysis.py`` compares each function with a case worked by hand, with both orders wherever a worst case is picked.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - function
     - what it computes
   * - ``cg_admittance``, ``input_admittance``, ``s11_db``
     - the input admittance (gm1 (1 + A) + gmb1 + gds1) / (1 + gds1 Z_X) + 1/RS + j w C_in, where A is the boost (0 for the plain form) and Z_X the impedance at X apart from M1, and S11 from it; the complementary input of *Programmable and Tunable Circuits for Flexible RF Front Ends*, eq. 4.15
   * - ``plain_noise``, ``boosted_noise``, ``cancelling_noise``
     - the noise factor of each form, term by term (M1, RS, the load, the gain stage through Friis, eq. 4.1, the bias mirrors with their filters, and the output termination, zero by the specification's definition), devices at the corner's temperature and the source at 290 K; the common-gate term is eq. 4.10 with Q_in of 1, scaled for the match; the cancellation condition and the residual for a mismatch of the two paths
   * - ``combined_vip3``, ``cascaded_vip3``, ``x_gain``
     - the output devices' gate-referred VIP3 from the tables' gm/Id and the cascaded IIP3 of eq. 4.4 with v_x/v_in
   * - ``pole_at_x``
     - C_X term by term (M1's Cdd, every output gate including trim legs that are off, Miller, the MIM bottom plate, wiring), R_X and f_X
   * - ``headroom``, ``worst_headroom``
     - the margin of every stacked path from the supply, and the device that sets it
   * - ``s21_estimate``, ``trim_step_db``
     - S21 from the input match, the division at X and the output transconductance, and the trim step

With gm1 of 16.4 mS, gmb1 of 2.7 mS, gamma of 0.85, RS of 200 ohm and a 2 mS load at 27 C, ``plain_noise`` gives the terms 1.23 (M1), 0.26 (RS) and 0.55 (load), NF 4.83 dB, which are the design review's figures for the input stage alone.

Benches
-------

``python -m bustle.lna.study MODULE`` netlists a form with Hdl21, runs the four study benches (``benches/lna_study_*.sp``) at the corners, two runs at a time, and writes the figures. The benches hold only ideal sources, 50 ohm ports and DC blocks, as a network analyser's bias tees would be. 50 uA flows into ``iref`` from its own source, so the supply current is that of the ``vdd`` pin.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - bench
     - method
   * - ``sp``
     - ``.sp`` from 0.1 to 10 GHz at every code; S21 at 1 GHz, the 3 dB bandwidth (the first frequency above 1 GHz at which S21 falls 3 dB below its highest value between 0.2 and 1 GHz), the worst S11 from 0.2 to 2 GHz, S22, and the least Rollett K over the band and all eight codes. The calibrated code is the one whose S21 at 1 GHz lies nearest 11.5 dB, and the other benches run at it.
   * - ``noise``
     - ``.noise`` at 1 GHz with the source resistor and the output termination noiseless (``noisy=0``); the source's noise at 290 K, 4 k T0 Rs times the gain squared, is added in Python. Each device's share of the output noise is read from the same run.
   * - ``im3``
     - a two-tone transient at 990 and 1010 MHz, -30 dBm a tone, at a fixed step of 15.6 ps, with 200 ns (two periods of the 10 MHz grid) analysed after 100 ns; the products lie at 970 and 1030 MHz, the worse sets IIP3, and only tone levels that the run measured enter the figure. The run fails if IM3 lies less than 10 dB above the FFT's floor. Its DC blocks are 1 nF, because with 1 uF ngspice aborted the transient within its first 0.1 ps on every form whose trim mirror's output saw a low-impedance node.
   * - ``op``
     - the operating point at every code: supply current, the voltages at ``rfin``, ``x`` and ``rfout``, and the least VDS - VDS,sat over the devices that carry current, with the device that sets it. The trim mirror's switches work in triode by design and are reported apart.

``--case headroom`` runs the operating point at every code at ss, -40 C and 1.14 V, and ``--params m1_w=W`` builds a form with another input device width. ``tests/test_lna_study.py`` checks the post-processing on made-up data: S-parameters of a matched pad and an RC network, K and B1 of a known two-port, the 3 dB edge, IIP3 of a known cubic within 0.2 dB, the worse of two unequal products in both orders, a window that is not coherent and IM3 under the floor (both fail), and NF worked by hand.

Shared parts
------------

The three forms share their bias, M1's gate replica and the output stage (``bustle/lna/parts.py``), so they differ only in the input stage and the load at X.

- The bias distribution takes the one 50 uA reference into an NMOS diode, with filtered sink mirrors, and a PMOS diode with filtered source mirrors. Each filter is 100 kOhm of rhigh and 2 pF of cmim, about 0.8 MHz.
- M1's gate comes from a replica of M1 and RS scaled down 25 times (8 times in the boosted form), fed 50 uA, through 20 kOhm of rhigh into a cmim that is also M1's RF ground. M1's current therefore follows the replica over corners.
- The output stage has one owner of its current, the NMOS trim mirror, which is fed 6.25 uA (1/8 of the reference) and sinks 0.2 to 0.375 mA over the codes out of a PMOS diode. A PMOS source device 8 times the diode's width copies that into ``rfout`` through an RC filter whose capacitor is its RF ground, so ``rfout`` takes 1.6 to 3.0 mA. An NMOS output device at L of 0.13 um, AC-coupled from X, sinks exactly that current, because a 30 kOhm rppd from ``rfout`` to its gate makes it a diode at DC and leaves it a current source at RF. ``rfout`` sits at 0.63 to 0.78 V over every code and corner.

The first output stage put the PMOS trim mirror straight on ``rfout``. Its output cascodes (1440 um of PMOS) loaded ``rfout`` with about 1.4 pF, a pole near 2.4 GHz against the 50 ohm port, and the bandwidth came out at 1.46 to 1.68 GHz on every form that used it. The stage was therefore rebuilt around a PMOS source device of 600 um at L of 0.2 um, which the trim mirror biases from its side. The stage does not reuse its current in a PMOS transconductor: the two VGS would split the supply, the PMOS would run at about 13 uA/um and put some 300 fF more on X, and f_X is the binding limit.

The trim mirror was signed off at a 50 uA reference. At the 6.25 uA it gets here its reference cascode sits 61 to 68 mV under VDS,sat at every corner (14 mV in the headroom case). The steps stay monotonic, and this is the least margin that the ``op`` bench reports for every form. The LNA top cell (the page *LNA*) uses a trim mirror sized for its reference.

Attempt 1: the plain cascade
----------------------------

The baseline (``bustle/lna/plain.py``) is M1 of 120 um at L of 0.13 um with 1.25 mA, RS of 200 ohm (rppd) to ground, and the load at X. Once f_X is fixed, so is the conductance at X, and a resistor is the quietest load of a given conductance: a PMOS current source with a resistor across it adds gamma gm of noise (gamma 1.4) and no conductance, and a PMOS diode of the same conductance is noisier and costs headroom. The load is 520 ohm of rppd to ``vdd``. At 600 ohm M1 leaves saturation at ss_hot. The output device is 50 um.

.. list-table:: Attempt 1, ``python -m bustle.lna.study bustle.lna.plain --corners tt,ss_hot,ff_cold``; hand figures from ``bustle/analysis`` in parentheses
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - calibrated code
     - 1
     - 3
     - 0
     -
   * - S21 at 1 GHz (dB)
     - 11.47 (13.1)
     - 11.59 (13.8)
     - 11.51 (12.7)
     - at least 10
   * - 3 dB bandwidth (GHz)
     - 2.62
     - 2.52
     - 2.70
     - at least 2
   * - worst S11, 0.2 to 2 GHz (dB)
     - -16.8
     - -14.3
     - -18.6
     - at most -10
   * - NF at 1 GHz (dB)
     - 5.46 (5.41)
     - 6.00 (5.88)
     - 4.75 (4.75)
     - at most 5
   * - IIP3 (dBm)
     - -6.8
     - -8.3
     - -6.3
     - at least -5
   * - supply current at the calibrated code and at code 7 (mA)
     - 3.67, 5.04
     - 3.94, 4.81
     - 3.64, 5.33
     - at most 6
   * - f_X (GHz)
     - 2.80 (2.48)
     - 2.69 (2.32)
     - 2.88 (2.60)
     - target 2.5
   * - least Rollett K over all codes
     - 16.9
     - 14.9
     - 20.4
     - at least 1

f_X here is the 3 dB point of v_x/v_in from a separate ``.ac`` run of the form, not from the study benches. The hand S21 reads 1.6 to 2.2 dB high, because it leaves out the capacitive division at M1's gate and the output pole. The hand f_X reads about 12 % low, because the tables are taken at VDS of 0.6 V.

The plain cascade misses NF at ss_hot by 1.0 dB and IIP3 at every corner. Of F - 1 = 2.98 at ss_hot, M1 gives 1.46, the load 0.63, the output stage 0.61 (of which 0.42 is the PMOS source device), RS 0.28. The M1 and RS terms are set by the match, and the load term by f_X. X is a voltage node (v_x/v_in of 5.6 at ss_hot), so the output device's gate swing limits IIP3, as the design review's finding 3 expected. ff_cold calibrates at code 0, so the trim is not centred there.

Attempt 2: the gm-boosted common gate
-------------------------------------

In this form (``bustle/lna/boosted.py``) an inverting stage from ``rfin`` drives M1's gate, so M1's transconductance counts 1 + A times in the match, and M1's and the load's noise terms fall by 1 + A. The booster is an NMOS and PMOS common source (140 and 170 um at L of 0.13 um, 1.2 mA) with AC-coupled gates, the NMOS's current from a filtered bias mirror and the PMOS a diode at DC through 20 kOhm of rhigh. It drives M1's gate through 20 pF, and its load, 200 ohm of rppd to the replica's filtered gate voltage, sets A at about 3.8. M1 shrinks to 30 um at 0.41 mA, RS rises to 750 ohm and the load at X to 700 ohm. The output device (45 um) is coupled from X through only 52 fF, a divider that hides most of its gate from X, so X can carry the higher load. The gain then depends on that small capacitor against the gate, which layout parasitics will move, and the trim must absorb it.

.. list-table:: Attempt 2, ``python -m bustle.lna.study bustle.lna.boosted --corners tt,ss_hot,ff_cold``; hand figures in parentheses
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - calibrated code
     - 2
     - 1
     - 3
     -
   * - S21 at 1 GHz (dB)
     - 11.49 (11.1)
     - 11.33 (9.8)
     - 11.37 (12.4)
     - at least 10
   * - 3 dB bandwidth (GHz)
     - 2.91
     - 2.65
     - 3.21
     - at least 2
   * - worst S11, 0.2 to 2 GHz (dB)
     - -18.2 (-9.7)
     - -19.0 (-10.2)
     - -16.3 (-9.0)
     - at most -10
   * - NF at 1 GHz (dB)
     - 4.44 (4.5)
     - 4.92 (5.33)
     - 3.86 (3.56)
     - at most 5
   * - IIP3 (dBm)
     - -12.4 (-11.0)
     - -12.9 (-9.9)
     - -12.1 (-12.4)
     - at least -5
   * - supply current at the calibrated code and at code 7 (mA)
     - 4.49, 5.62
     - 4.03, 5.33
     - 5.00, 5.95
     - at most 6
   * - f_X (GHz)
     - 3.15 (4.9)
     - 2.9 (5.0)
     - 3.3 (4.7)
     - target 2.5
   * - least Rollett K over all codes
     - 118
     - 97
     - 152
     - at least 1

The hand S11 is pessimistic, because it counts about 1 pF at ``rfin`` (the booster's gates, the Miller term times A and M1's Cgs times 1 + A), and the hand f_X leaves out the booster's own roll-off. Of F - 1 = 2.10 at ss_hot, the output stage gives 0.62, the booster 0.71 (PMOS 0.41, NMOS 0.30), the load 0.32, M1 0.26, the gate resistor 0.11 and RS 0.07: the booster's noise replaces most of what the boost took off M1, so NF improves by only 1.1 dB on the baseline.

The boosted form misses IIP3 by 7 to 8 dB at every corner. A two-tone run with the inner nodes saved gave -7.9 dBm up to ``rfin``, -9.0 dBm up to X and -12.1 dBm at ``rfout`` at ss_hot: M1 sees 1 + A times the input, and the output device's gate swings about 5 times the input. Output devices of 70 and 100 um reached only -12.0 and -11.6 dBm and cost NF. Reaching -5 dBm would need A near 1, which removes the NF gain. The supply current at ff_cold, code 7, is 0.05 mA under the 6 mA limit.

Attempt 3: the noise-cancelling form
------------------------------------

In this form (``bustle/lna/cancelling.py``) the gain stage also takes a complementary common-source pair from ``rfin``, AC-coupled, whose drains sum their current into ``rfout`` with the common-gate path's. M1's channel noise reaches ``rfin`` and X with opposite signs, while the signal reaches them with the same sign, so M1's noise cancels at the output when the pair's transconductance equals the common-gate path's current gain times 1/Rs + 1/RS (``cancellation_gain``). X stays a current-mode node at a moderate impedance, which keeps f_X and IIP3. M1 is 100 um at L of 0.13 um with 1.25 mA, RS 185 ohm, and the load at X 480 ohm. The NMOS half of the pair (110 um) takes its gate DC from ``rfout`` through 20 kOhm, as the output device (60 um) does, so the two sit at one VGS and split the trimmed current by width, and the trim code scales the pair's NMOS half with the common-gate path. The PMOS half (95 um) carries a fixed 1.39 mA from its own filtered diode. Its current also flows through the two NMOS devices, so it is used twice, and the trimmed PMOS source (360 um at L of 0.2 um) supplies only 1.1 to 2.0 mA. The output stage's reference takes 0.6 of the 50 uA unit, so the trim mirror gets 3.75 uA.

.. list-table:: Attempt 3, ``python -m bustle.lna.study bustle.lna.cancelling --corners tt,ss_hot,ff_cold``; hand figures at ss_hot in parentheses
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - calibrated code
     - 3
     - 5
     - 0
     -
   * - S21 at 1 GHz (dB)
     - 11.52
     - 11.44 (12.27)
     - 11.46
     - at least 10
   * - 3 dB bandwidth at the calibrated code and the worst code (GHz)
     - 2.46, 2.41
     - 2.41, 2.38
     - 2.51, 2.42
     - at least 2
   * - worst S11, 0.2 to 2 GHz, at the calibrated code and the worst code (dB)
     - -12.30, -12.15
     - -11.93, -11.88
     - -12.33, -11.99
     - at most -10
   * - NF at 1 GHz (dB)
     - 4.04
     - 4.51 (4.58)
     - 3.46
     - at most 5
   * - IIP3 (dBm)
     - -0.69
     - -0.60
     - -1.62
     - at least -5
   * - supply current at the calibrated code and at code 7 (mA)
     - 4.77, 5.37
     - 4.83, 5.11
     - 4.58, 5.69
     - at most 6
   * - trim steps (dB)
     - 0.14 to 0.20
     - 0.14 to 0.20
     - 0.14 to 0.19
     - 0.1 to 1.0
   * - least Rollett K over all codes
     - 1.82
     - 1.77
     - 1.85
     - at least 1

The hand figures come from ``cancelling_noise``, ``pole_at_x`` and ``s21_estimate`` fed from the ss_hot tables at the simulated currents. The hand S21 leaves out ``rfout``'s capacitance and reads 0.8 dB high. ``pole_at_x`` gives f_X of 2.76 GHz (C_X of 150 fF, of which 66 fF is M1's Cdd, 72 fF the output gate and 12 fF Miller, and R_X of 384 ohm) against the simulated 3 dB bandwidth of 2.41 GHz. Of F - 1 = 1.83 at ss_hot, the hand terms and the noise run's shares agree within 0.04 each: M1 0.42 and 0.39, the load 0.39 and 0.35, RS 0.33 and 0.30, the output device and PMOS source 0.37 and 0.38, the pair 0.36 and 0.39.

The cancellation is partial. ``cancellation_gain`` asks for 122 mS of common-source transconductance at ss_hot and the pair has 31 mS, 0.26 of full, because a larger pair loads ``rfin`` (at about 0.9 pF of gate and Miller capacitance S11 near 2 GHz fell to -10.1 dB) and costs current. It falls from 0.27 at code 0 to 0.25 at code 7, because the PMOS half does not follow the code, and NF moves by less than 0.1 dB over the codes. The output stage has no port on its source diode's gate line, so the PMOS half cannot be trimmed with the rest without a change to the shared stage.

The IM3 products of this form are lopsided, up to 20 dB apart at ff_cold, and the lower product at 970 MHz sets IIP3 at every corner. With a 30 kOhm feedback at the pair's NMOS gate the upper product at ff_cold fell under the bench's floor rule and the run failed, so the feedback is 20 kOhm.

Comparison and choice
---------------------

Each form's worst-case margin over the binding rows at ss_hot, from the three tables above; a negative margin is a miss.

.. list-table:: Margins at ss_hot at the calibrated code
   :header-rows: 1

   * - row (limit)
     - plain
     - gm-boosted
     - noise-cancelling
   * - S21 at 1 GHz (10 dB)
     - 1.59 dB
     - 1.33 dB
     - 1.44 dB
   * - 3 dB bandwidth (2 GHz)
     - 0.52 GHz
     - 0.65 GHz
     - 0.41 GHz
   * - worst S11 (-10 dB)
     - 4.3 dB
     - 9.0 dB
     - 1.9 dB
   * - NF at 1 GHz (5 dB)
     - -1.00 dB
     - 0.08 dB
     - 0.49 dB
   * - IIP3 (-5 dBm)
     - -3.3 dB
     - -7.9 dB
     - 4.4 dB
   * - supply current at code 7 (6 mA)
     - 1.19 mA
     - 0.67 mA
     - 0.89 mA
   * - least Rollett K over all codes (1)
     - 13.9
     - 95.6
     - 0.77
   * - rows missed
     - NF, IIP3
     - IIP3
     - none

The noise-cancelling form is chosen. It is the only form that meets every binding row at ss_hot, and at tt and ff_cold, and its smallest margins there are 0.49 dB of NF and 0.41 GHz of bandwidth (0.38 GHz at its worst code), against misses of 1.0 dB of NF and 3.3 dB of IIP3 for the plain cascade and 7.9 dB of IIP3 for the gm-boosted form. Its IIP3 comes from keeping X at a moderate impedance, because the pair carries part of the gain from ``rfin`` directly, and its NF from cancelling part of M1's noise with the same pair. The costs are S11 (1.9 dB of margin against 4.3 dB for the baseline, from the pair's gate capacitance at ``rfin``), the trim range and the supply current at ff_cold, code 7 (5.69 mA, 0.31 mA under the limit).

The chosen form's weak points, each carried to the LNA top cell, whose datasheet (the page *LNA*) gives the changes made for the first and third:

- The trim spans only 1.1 to 1.2 dB in steps of 0.14 to 0.20 dB, because only part of the output current follows the code. S21 at a fixed code spreads 0.9 dB over the corners, so the calibrated code lands at 0 at ff_cold and 5 at ss_hot, not between 2 and 5 at every corner. Trimming the pair's PMOS half as well would widen the span, and needs a port on the shared stage's source diode.
- NF at ss_hot is 4.51 dB, within the 5 dB limit but over the study's 4.3 dB budget, and the 30-sample rows and the layout's wiring are still to come.
- The trim mirror's reference cascode works 84 to 99 mV under VDS,sat at the 3.75 uA that the form gives the mirror.

Input device at half width
--------------------------

The design review's finding 4 expected that halving M1's width cannot make S11 fail, because RS supplies part of the input conductance and M1's replica holds its current. Each form was run with its input device at half width, the replica following (``--params m1_w=W``, ``--corners tt,ss_hot``).

.. list-table:: M1 at half width; S11 and NF at the calibrated code
   :header-rows: 1

   * - form and command
     - S11 tt, ss_hot (dB)
     - NF tt, ss_hot (dB)
     - NF change at ss_hot
   * - plain, ``--params m1_w=60``
     - -15.7, -12.7
     - 6.08, 6.76
     - +0.76 dB
   * - gm-boosted, ``--params m1_w=15``
     - -16.9, -15.8
     - 4.71, 5.25
     - +0.33 dB
   * - noise-cancelling, ``--params m1_w=50``
     - -13.1, -12.1
     - 4.28, 4.81
     - +0.30 dB

S11 stays inside -10 dB in every form, as the finding expected, so the fault's S11 entry stays a listed miss. NF rises in every form, but in the chosen form only by 0.30 dB at ss_hot, to 4.81 dB, which still meets the 5 dB limit: the pair cancels part of the extra noise of the smaller M1. The fault's NF entry would not fail on the chosen form's schematic at ss_hot. Both entries come with the LNA layout, and ``signoff/pending`` records that the NF entry does not fail the chosen form's schematic.

Every code and the headroom case
--------------------------------

The ``op`` bench runs every code at every corner, and ``--case headroom`` runs it again at ss, -40 C and 1.14 V. In CI, ``tests/test_lna_forms.py`` runs each form's operating point on its schematic at tt at codes 0 and 7 and holds every signal-path device 50 mV above VDS,sat with at least 50 uA, besides checking its ports, that it holds only kit devices and subcircuits, that the trim mirror is placed once, and that M1 and its replica follow ``m1_w``. In every form and case the least margin is the trim mirror's reference cascode, for the reason given under the shared parts. Apart from it, every device that carries current stays saturated at every code.

.. list-table:: Least margin VDS - VDS,sat apart from the trim mirror's reference cascode (V)
   :header-rows: 1

   * - form
     - tt
     - ss_hot
     - ff_cold
     - ss, -40 C, 1.14 V
   * - noise-cancelling, M1
     - 0.153
     - 0.095
     - 0.214
     - 0.131
   * - noise-cancelling, any device
     - 0.143
     - 0.075
     - 0.197
     - 0.043

In the headroom case the chosen form's supply current is 3.74 to 4.67 mA over the codes, the reference cascode sits 35 mV under VDS,sat and the bias mirror's source replica has 43 mV of margin. In the plain form M1 keeps 0.115 V there, and in the boosted form every device of its own keeps 0.38 V or more. For the plain form, ``bustle.analysis.lna.headroom`` gives M1 only 8 mV by hand, because it takes VDS,sat from the ss_hot tables: the device tables hold no -40 C corner at 1.14 V.

What is not done
----------------

- The study runs on schematic netlists only. The LNA top cell, its layout, the 30-sample rows and the signoff benches come with the LNA schematic benches and the LNA layout step, and every LNA row stays on ``signoff/pending`` until then.
- The crossings other than the headroom case were not run.
- f_X was measured by the forms' own ``.ac`` runs for the plain and boosted forms and is not printed by the study benches.
- The hand figures at tt and ff_cold were worked for the plain and boosted forms only.

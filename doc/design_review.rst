Design review
=============

The LNA is a single-ended, inductorless common-gate amplifier with 50 ohm
ports, after sections 4.3 and 4.4 of *Programmable and Tunable Circuits for
Flexible RF Front Ends*. A current-reuse gain stage drives the output, and its
current is set by a 3-bit trim mirror, which makes the gain trimmable. In
release 3 an RF power detector, a 4-bit flash ADC and a self-tuning loop choose
the trim code on chip.

The primitives are built and run through ``signoff run signoff/primitives.toml``: the NMOS and PMOS 3-bit trim mirrors, the NMOS trim mirror sized for the LNA's reference, the differential pairs, the cascode stacks, the rppd reference ladder, the cmim ratio pair and the standalone guard ring with dummies. The verdict is OPEN while the extraction of the p-tap ring cell stands on ``signoff/pending`` as a fault of the tool (the datasheet of the primitives gives the reason). The LNA study (the page *LNA study*) compared three LNA forms at the schematic level, with the kit's device tables and the hand analysis of ``bustle/analysis``, and chose the noise-cancelling form. The LNA top cell is built at the schematic level with its sp, trim, op, noise, im3 and spread benches, and ``signoff run signoff/lna.toml`` judges it at the three corners and over 30 samples (the page *LNA*). Its layout, the detector and the ADC are not built yet. A row whose cover comes from a later step stays on ``signoff/pending`` until that step is done. The steps are named as in the plan (section Order of work): LNA schematic benches, LNA layout with its faults, corner crossings and self-tuning.

Rows 1 to 9 are the findings of the design review of the plan. Rows 7.1 to 7.4
are the cases of the second review of the plan. These four cases were found by
reading the plan, and their figures are estimates. Apart from the trim
mirrors' crossing runs in row 7.1, none of them has been simulated here.
Rows 10.1 to 10.5 are the findings of the circuit review of the first trim
mirrors, which ran their extracted netlists with the kit's models. Rows 14 to
18 are the findings of the review of the ratio scheme of self-tuning, worked by
hand and with a simulated detector. Rows 19.1 to 19.4 are the findings of a
probe of the ring and dummy check with 45 layout variants of the built cells,
and rows 19.5 and 19.6 those of two probes of the rewritten check with 25
variants each.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 15 30 8 27 25

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - fT too high, pole at X too low
     - The kit gives fT of 16.4 GHz (NMOS, 10 uA/um) and 11.6 GHz (PMOS,
       8 uA/um), not the 60 and 38 GHz the plan read from ``@m[cgg]``. About
       240 fF at X put the 3 dB bandwidth at 1.39 to 1.63 GHz, below the
       specification's 2 GHz limit.
     - high
     - fT and capacitances are taken from the kit's tables, and C_X is
       budgeted term by term, including trim legs that are off, Miller and the
       MIM bottom plate. Output devices run at 25 uA/um or more with both gates
       AC-coupled, the calibration target is 11.5 dB, and f_X must reach
       2.5 GHz at ss_hot.
     - LNA study: fT from an ``.ac`` run in the kit's tables, held to gm / (2 pi Cgg)
       in ``tests/test_devices.py``; C_X term by term in ``pole_at_x``
       (``tests/test_lna_analysis.py``). The rows ``bw_3db`` and
       ``bw_3db_mc`` of ``signoff run signoff/lna.toml`` on the top cell's
       schematic: 2.42 GHz at ss_hot, 2.45 GHz at worst over 30 samples.
       ``tests/test_lna_benches.py`` holds the bandwidth to the pole at X
       within 25 %. The extracted figure waits for the LNA layout.
   * - 2
     - NF of the plain cascade at ss_hot
     - The common-gate input stage alone reaches 5.23 dB at ss_hot (5.53 dB in
       a second run), and the rough full chain 6.2 dB, against the
       specification's 5 dB limit. An unfiltered 50 uA bias diode mirrored 40
       times adds 1.6 to F.
     - high
     - NF is budgeted at ss_hot and 358 K with every term, bias mirrors and
       termination included. The study compares the plain cascade, a
       gm-boosted common gate and a noise-cancelling form. Every mirror gate
       that feeds the signal path has an RC filter of a few MHz.
     - LNA study: NF per form at three corners with each device's share and
       the hand terms; the plain cascade misses with 6.00 dB at ss_hot. The
       rows ``nf_1g`` and ``nf_1g_mc`` of ``signoff run signoff/lna.toml`` on
       the top cell's schematic: 4.61 dB at ss_hot, 4.22 dB at worst over 30
       samples, with each contributor's share in the datasheet (the gate
       filters keep the bias mirrors and the trim mirror under 0.1 % of
       F - 1). ``tests/test_lna_noise_im3.py`` holds NF at tt to
       ``cancelling_noise`` within 1 dB (4.125 and 4.145 dB). The extracted
       figure waits for the LNA layout.
   * - 3
     - X as a voltage node
     - A resistive load lets X swing 5 to 6 times the input, which gives an
       IIP3 of about -10.9 dBm by hand. A 2 mS load simulated -4.3 dBm at
       ss_hot, only 0.7 dB above the specification's -5 dBm limit.
     - high
     - v_x/v_in is a budgeted figure, and every form is judged on NF,
       bandwidth and IIP3 together at ss_hot.
     - LNA study: two-tone IIP3 per form at three corners; the plain cascade
       gives -8.3 dBm and the gm-boosted form -12.9 dBm at ss_hot;
       ``cascaded_vip3`` with v_x/v_in in the hand analysis. The rows
       ``iip3`` and ``iip3_mc`` of ``signoff run signoff/lna.toml`` on the top
       cell's schematic: -1.99 dBm at worst (ff_cold), -1.80 dBm over 30
       samples. The study's window from 100 ns read IIP3 0.5 dB high; the
       bench's window starts at 500 ns. ``tests/test_lna_noise_im3.py``
       checks the post script on a known cubic and the IM3 slope from -35 to
       -30 dBm; the slope from -30 to -25 dBm (2.6) is a listed miss. The
       extracted figure waits for the LNA layout.
   * - 4
     - W/2 fault cannot fail S11
     - At W/2 the current of M1 falls only from 1.20 to 1.04 mA, and S11 stays
       at -16.8 to -12.6 dB, inside the specification's -10 dB limit. NF rises
       by 0.6 to 2.6 dB.
     - high
     - The plan no longer states that W/2 halves the current. No fix for the
       S11 entry, because the match is not weakened to catch a fault. The
       entry stays and is listed as a known miss (see below).
     - LNA study: M1 at half width in each form at tt and ss_hot; S11 stays
       at -12.1 dB or better in every form. On the top cell's schematic M1 at
       half width gives NF 4.41 and 4.96 dB and S11 -13.57 and -12.48 dB at
       tt and ss_hot (the page *LNA*), so neither entry fails there. Both
       fault entries come with the LNA layout and are on
       ``signoff/pending`` as expected misses.
   * - 5
     - NF testbench reads wrong
     - A resistor with ``temp=16.85`` is a 317 K source, so a true 5.25 dB
       reads 4.98 dB. Counting the output termination makes a matched 6 dB pad
       read 9.06 dB instead of 6.10 dB.
     - high
     - Source and output termination are noiseless (``noisy=0``), and the
       post script adds 4 k T0 Rs times the gain squared at 290 K.
     - The ``noise`` bench of ``signoff/lna.toml``, with both terminations
       noiseless. ``tests/test_lna_noise_im3.py`` runs a matched 6 dB pad of
       rppd in that bench and holds it to 1 + (L - 1) T / 290 K within
       0.05 dB at 27 C and 85 C (6.117 and 6.681 dB); a counted termination
       would read 9.15 and 9.80 dB.
   * - 6
     - Two owners of the output current
     - One trim step of about 0.17 mA moves the output about 65 mV, or 0.46 V
       over seven codes, against a saturation window of about 0.28 V. The end
       codes push a device into triode and the gain step drops to about 0 dB.
     - medium
     - The trim mirror is the one owner. The PMOS output gate is biased from
       it (or the trim legs form the PMOS output device), and the NMOS follows
       through its rppd feedback at DC.
     - The top cell's output stage with the NMOS trim mirror as the one owner.
       The ``op`` bench of ``signoff run signoff/lna.toml`` gives the least
       VDS - VDS,sat at every code, 22 mV at ss_hot and 42 mV over 30 samples
       (stretch rows ``saturation`` and ``saturation_mc``), and the trim
       steps are 0.23 to 0.48 dB at every corner and sample. The trim mirror
       of the top cell is sized for its 6.6 uA reference, so its reference
       cascode no longer works under VDS,sat. The forms' tests hold the
       signal path saturated at codes 0 and 7.
   * - 7
     - Detector too weak for a 50 mV LSB
     - The bare detector gives 17 mV/dB near -7 dBm output and 45 mV/dB near
       -0.5 dBm, where the LNA compresses by about 1.5 dB. One LSB is then 1.1
       to 3 dB (two to six trim codes), and the RF-off level moves 27 mV from
       tt to ss_hot.
     - high
     - The detector is read against an RF-off replica, and a DC gain stage (or
       a ladder span matched to the swing) makes one trim step worth one LSB
       plus the trimmed comparator offset. This budget is checked at every
       corner before the ADC is sized.
     - Self-tuning, with the resolution budget and a detector slope run. On
       ``signoff/pending`` until then.
   * - 8
     - Crossings miss slow, cold, low supply
     - A PMOS diode load at gm/Id of 6 leaves M1 with 0.14 V of VDS at ss,
       -40 C and 1.2 V, and 0.08 V at 1.14 V, which is about VDS,sat. The
       crossing list never combined ss, -40 C and 1.14 V.
     - medium
     - The crossings add ss at -40 C and 1.14 V and ff at -40 C and 1.26 V.
       ``bustle/analysis`` checks the headroom of every stacked path there.
     - LNA study: the ``op`` bench at every code at ss, -40 C and 1.14 V for
       each form (least signal-path margin 0.131 V on the chosen form's M1),
       and ``headroom`` in ``bustle/analysis``. The other crossings, on
       ``signoff/pending``.
   * - 9
     - CI time and ngspice threads
     - A transient of 200 PSP devices over 10,000 points took 68 s of CPU, and
       the loop rows would take about 28 minutes on 8 cores. ngspice started
       two threads per run even with ``OMP_NUM_THREADS=1``.
     - medium
     - ``num_threads`` is set to 1 in every configuration and every project
       deck. The loop runs one short transient per code and converts the
       settled level at DC, with a hold time constant of 30 ns or less.
     - The thread setting is in place now. The loop timing comes with the
       self-tuning work (see below).
   * - 7.1
     - Crossings run only the shortest bench
     - For the LNA the shortest bench is ``op``, which reports only
       ``idd_ma``. A device leaving saturation at ss, -40 C and 1.14 V lowers
       the current, so ``idd`` passes while S21, NF, S11 and IIP3 go
       unmeasured. ss at 85 C and 1.14 V is not on the list.
     - high
     - Not built yet for the LNA. The crossing list gains ss at 85 C and
       1.14 V, and every LNA testbench is run once at each crossing, outside
       CI. The trim mirrors' rows run at every combination of 1.14 and
       1.26 V with -40 and 85 C at each corner, through the ``at`` key of
       ``signoff/primitives.toml``, in every ``signoff run``.
     - Corner crossings for the LNA. On ``signoff/pending`` until then.
   * - 7.2
     - Detector scale error over temperature
     - A 10 % change in detector sensitivity or stage gain reads as about
       0.4 dB of LNA gain. A weak-inversion pair gains 29 % in gm from 27 to
       -40 C, about 1.1 dB or nearly three codes, against the specification's
       limit of one code.
     - high
     - Not built yet. The loop uses one target for all corners, and the
       replica detector sees a known RF amplitude through the same gain path.
       Scale error enters the resolution budget.
     - Self-tuning, with ``loop_code_error`` at every corner against the one
       target. On ``signoff/pending`` until then.
   * - 7.3
     - Gain stage output beyond the supply
     - A 0.2 dB trim step at 17 mV/dB is 3.4 mV, so reaching 60 mV takes a gain
       of 17.6. The detector then sits 74 mV above its RF-off replica, and the
       stage would have to deliver 1.3 V from 1.2 V.
     - high
     - Not built yet. The reference is taken near the target level, and output
       range enters the budget before the LNA's trim steps are fixed.
     - Self-tuning budget, worked before the LNA study fixes the trim steps.
       On ``signoff/pending`` until then.
   * - 7.4
     - Stability only at the calibrated code
     - At ff_cold calibration picks a low code (say 1, with K near 1.1). Code
       7 adds about 3 dB of S21, and K falls to about 0.8, although users and
       the loop apply that code.
     - medium
     - The ``sp`` bench computes K and B1 at all eight codes and reports the
       worst as ``k_min`` with its code. Every other figure stays at the
       calibrated code.
     - The ``stability`` row of ``signoff run signoff/lna.toml`` on the top
       cell's schematic: K at least 1.87 (ss_hot, at 10 GHz, code 0 or 1).
       ``tests/test_lna_benches.py`` checks ``k_min`` on a two-port written
       by hand. The extracted figure waits for the LNA layout.

   * - 10.1
     - Trim switches in triode, not cascodes
     - At code 7 with out at VDD/2 the NMOS switch had 59 mV of VDS against
       204 mV of VDS,sat at tt. The units' drains followed ``out``, the
       current stayed within 1 % only from 0.554 to 0.676 V, and Rout was
       1.84 kOhm (NMOS) and 4.33 kOhm (PMOS).
     - high
     - The units feed a common node held at a fixed voltage by a regulated
       cascode, whose amplifier is matched by one in the reference branch.
       The switches sit under that node, so their drop no longer moves the
       units' drains with ``out``.
     - Rows ``mirror_window_*`` and ``mirror_rout_*`` of
       ``signoff/primitives.toml``, binding at the three corners and over 30
       samples, and stretch rows at the crossings. The ``mirror`` bench
       sweeps ``out``.
   * - 10.2
     - Datasheet described a mechanism that does not happen
     - The datasheet said that the switches were saturated cascodes, gave the
       PMOS ring as 1 um wide where the GDS held 0.5 um, and gave no
       compliance, Rout or supply figure.
     - medium
     - The datasheet was rewritten for the regulated cascode, with each figure
       naming its run.
     - ``doc/primitives.rst``. The hand check of Rout and of the window edge
       (``tests/test_mirror_hand.py``).
   * - 10.3
     - Wiring over the kit's current-density limits
     - The rail landed on the ring through one Via1 a side (1.5 mA a cut
       against 0.4 mA), the 0.5 um ring Metal1 carried the rail current, and
       the 1 um Metal2 ``out`` track carried 3.0 mA to a pin at its end.
     - high
     - Via and contact arrays at every rail landing, tracks sized for the
       largest current of each net at 85 C, the ``out`` pin at the middle of
       its track and the rail pin on the rail track.
     - The wiring table of the datasheet, held against the built GDS by
       ``tests/test_layout.py``.
   * - 10.4
     - Two thirds of the mirror area empty
     - The mirror row was one 117 um line of fingers, and 3055 and 3798 um2
       inside the rings were mostly empty.
     - medium
     - The units are folded into three rows with a common centroid in two
       dimensions, the reference pair at the array's centre, and the ring is
       drawn tight.
     - Cell areas printed by ``signoff run`` (2206 and 3888 um2). Half of
       the old areas is not reached, because the cascodes, amplifiers and
       loads add device area, and the case stays in ``tests/test_layout.py``
       as an expected failure and on ``signoff/pending``.
   * - 10.5
     - No place for the gate filter
     - The unit gates and the reference diode were one net, so the RC filter
       that finding 2 asks for on every mirror gate feeding the signal path
       could not be placed.
     - medium
     - The unit gates are a port of their own (``gate``) beside the diode
       (``iref``). The benches tie them.
     - Port list of both cells in the schematic, the layout and LVS. The
       filter itself comes with the LNA study.
   * - 14
     - The input detector reads the incident wave times (1 + S11)
     - The loop zeroes S21/(1 + S11), which at S11 of -14 dB is -1.9 to
       +1.6 dB off, two codes at 1 dB steps.
     - high
     - The attenuator is set to the target less the typical
       20 log\|1 + S11\|, the spread of that term is budgeted, and the input
       detector moves to an incident-wave reference if the spread cannot be
       held under a step.
     - Self-tuning: the loop bench over corners and 30 samples on the
       extracted LNA with its detectors. On ``signoff/pending`` until then.
   * - 15
     - Offset of the difference path drives the ADC to its end codes
     - About 7.6 mV sigma at the difference path's input times a gain of 124
       to 1400 puts about 20 of 30 samples at code 0 or 15.
     - high
     - The offset is cancelled in the analog path with the RF off, ahead of
       the high gain, and only the residual is subtracted digitally.
     - Self-tuning: ``loop_code_error_mc``. On ``signoff/pending`` until then.
   * - 16
     - Two quantised readings leave a wide zero band
     - With 10 mV comparator offsets the zero band is up to 70 mV wide, 1.17
       steps at 60 mV a step, before the S11, loading and slope terms.
     - medium-high
     - The budget is written in steps with every term at its 30-sample worst
       and held under about 0.7 step. It sets the smallest trim step and the
       gain.
     - Self-tuning: the resolution budget and the detector bench, worked
       before the LNA's trim legs are fixed. On ``signoff/pending`` until
       then.
   * - 17
     - Detector slope at ff_cold 1.47 times that at ss_hot
     - With the gain set at ss_hot and the calibrated code 0 at ff_cold, code
       7 drives the stage 0.68 to 1.37 V above mid-supply against about 0.6 V
       available. ff at -40 C and 1.14 V was not a crossing.
     - medium
     - The trim range is centred so that the calibrated code is 2 to 5 at
       every corner, or a clipped reading is shown never to come nearest
       zero. ff at -40 C and 1.14 V is a crossing.
     - LNA schematic benches (the trim bench at the three corners) and the
       corner crossings. On ``signoff/pending`` until then.
   * - 18
     - No configuration held the loop's analog parts
     - The attenuator, the gain stage and the LNA with its detectors were in
       no configuration, so ``loop_code_error`` would never be measured after
       extraction.
     - medium
     - The attenuator and the gain stage are cells of ``selftune.toml``, and
       the loop and LNA rows run on one extracted LNA with its detectors and
       attenuator.
     - ``signoff run signoff/selftune.toml``. On ``signoff/pending`` until
       the self-tuning cells exist.
   * - 19.1
     - Ring check chosen by the top cell's name
     - A mirror without a ring under a top cell named ``chip``, or with its
       top renamed (``TOP``, or the name in upper case), passed as needing no
       ring.
     - high
     - The check finds every cell registered in ``bustle/params`` at any
       depth and takes the ring it needs from its parameter set. A file with
       no registered cell fails, and so do gates outside every registered
       cell.
     - Cases ``top_renamed``, ``top_upper_case``, ``chip_ringless_mirror``,
       ``chip_flattened``, ``chip_loose_device`` and the other ``chip_*``
       cases in ``tests/cases/rings``.
   * - 19.2
     - Dummies judged by x alone and by the gate's net alone
     - A good mirror turned by 90 or 270 degrees, mirrored about the diagonal
       or placed as an R90 instance failed with ``dummy missing``. A 0.5 um
       dummy in a row of 1.25 um fingers, or one of L = 0.13 um in a row of
       0.5 um, passed. A dummy tied through Via2 and Metal3 failed.
     - medium
     - Row ends are taken along the axis of each row, a dummy counts only with
       the row's finger size and pitch and with its gate and far diffusion on
       the rail, and nets are traced through every metal and via.
     - Cases ``rotated_*``, ``mirrored_*``, ``pmos_*``, ``ring_*rotated*``,
       ``chip_r90_instance``, ``chip_m45_instance``, ``dummy_narrow``,
       ``dummy_short``, ``dummy_off_pitch``, ``dummy_metal3`` and the other
       ``dummy_*`` cases.
   * - 19.3
     - Corner touches closed the ring, and the NWell was not asked for
     - A ring of four bars without corner squares, or with one missing,
       passed, because the merge joined shapes that touch only at a corner. An
       NWell drawn only under the n-tap ring, with the PMOS rows in the
       substrate, passed.
     - high
     - Tap pieces are joined only along an edge, and every PMOS gate must lie
       in the NWell that holds the n-tap ring.
     - Cases ``ring_no_corners``, ``ring_one_corner_missing``,
       ``ring_metal1_bridge`` and ``nwell_only_under_ring``.
   * - 19.4
     - An untied ring was reported as missing dummies
     - With every ring contact removed, or the link from the rail to the ring
       removed, the messages spoke of dummies, not of the ring.
     - low
     - Every side of the ring must hold a contact under Metal1 and the ring
       must be on the net of the cell's rail pin. The dummies are judged only
       on a tied ring.
     - Cases ``ring_contacts_removed``, ``ring_side_uncontacted`` and
       ``ring_rail_cut``.
   * - 19.5
     - Rewritten check misled by implants, labels and hierarchy
     - 13 of 25 variants were judged wrong, two of them arguably. A row
       butted to the ring, or a GatPoly line across it, read as a missing
       ring. A gate made by a chip shape over a cell went unseen. A stray
       ``vss`` text on a cut-off net passed as the pin. A dummy of the wrong
       implant passed, and two rows joined by a shared far diffusion failed.
     - medium
     - Diffusion is classed by implant and well and taps lose only their gate
       areas, rail pins are texts on a pin shape among the cell's own shapes,
       gates owned by registered sub-cells are left to them, chip-level gates
       are all gates less the owned ones, and a polygon's gates are split into
       lines.
     - The 25 variants, now cases in ``tests/cases/rings`` (for example
       ``butted_row_ring``, ``poly_across_ring``, ``chip_poly_over_ring``,
       ``label_on_cut_ring``, ``psd_over_dummy``, ``rows_joined_far``).
   * - 19.6
     - Rows, rings and owners judged too coarsely
     - 13 of 25 variants of the second rewrite were judged wrong. A 2 x 2
       grid of dummies failed when turned. A closed ring whose box covered a
       device outside it read as open. A PMOS row in an NMOS cell passed.
       Rows of mixed L, mixed W or wide drain columns failed. A device cell
       shared with a registered cell, or a gate made by two registered cells,
       went unowned and unseen.
     - medium
     - The row axis comes from the gate edges on the Activ outline, a ring is
       open only where filling gaps of up to 2 um closes it, the ring's own
       polarity is refused inside it, a dummy is held to its neighbour and to
       the column two fingers in, owned gates are taken per placement of each
       registered cell, and each ring side must reach the rail pin in metal.
     - The 25 variants, now cases in ``tests/cases/rings`` (for example
       ``ring_cell_two_rows_r90``, ``ring_notch_device``,
       ``nmos_cell_pmos_row``, ``extra_row_wide_drains``,
       ``chip_cells_overlap``, ``ring_left_metal_island``).

Finding 4, the W/2 fault
------------------------

RS supplies about 5 mS of the 20 mS input conductance whatever M1 does, and its
degeneration holds most of M1's current. S11 fails only below 10.4 mS of input
conductance, which W/2 does not reach.

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - Condition at W/2
     - S11
   * - replica holds the current
     - -16.8 dB
   * - gate held
     - -16.3 dB
   * - current halved
     - -12.6 dB

The ``spec:s11_band`` fault entry is therefore expected to survive. It stays as
a ``[[fault]]`` entry and is listed as a known miss, with these figures, in
``signoff/pending`` and here. The plan made the ``spec:nf_1g`` entry the catch
that gates CI, because NF of the review's plain cascade rose by 0.6 to 2.6 dB
(to 5.49 to 7.48 dB). The W/2 case was repeated for every form in the LNA
study, because the share of RS depends on the form. On the chosen
noise-cancelling top cell NF rises by only 0.28 and 0.36 dB, to 4.41 and
4.96 dB at tt and ss_hot, because the cancelling pair takes up part of M1's
extra noise. That entry is therefore expected to survive too and is listed as a
miss with its figures. The shorted trim bit, which must fail ``lvs`` and
``trim_step_min``, comes with the layout as the LNA's other fault.

Finding 9, threads and loop time
--------------------------------

Every configuration sets ``set num_threads=1`` in its ``[spice] init``, and so
does every project deck. One loop run is
timed in the self-tuning work before the 4 minute budget of ``selftune`` is
fixed.

Case 7.2, one target
--------------------

A target derived for each corner would pass ``loop_code_error`` in simulation,
but a chip does not know its corner, so every corner must use the same target.
The RF-off replica cancels only the offset. Driving the replica with a known RF
amplitude through the same gain path cancels the scale error of the detector
and the gain stage as well.

Case 7.3, reference level
-------------------------

A square-law detector sits at its slope divided by 0.23 per dB above its
RF-off level, so a steeper detector raises the level with the slope and does
not help. A narrower ladder leaves a 3.4 mV step under a 10 mV comparator
offset. With the reference near the target level, the stage amplifies only the
departure from the target. Resolution and output range are then worked through
together at every corner, before the smallest trim step of the LNA is fixed.

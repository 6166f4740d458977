=========================
stepfir design review
=========================

1. Findings
===========

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each finding below was worked through with a
concrete case. The table gives the failing case, its severity, the fix or
the reason for none, and the test or run that covers it. Cases S1 and S2
come from a second reading of the plan and were checked by simulation on
the first cut. The figures in the failing cases are the review's hand
calculations and numpy estimates on the plan, not simulations of this
design. The simulated results of each covering run are in the README.

.. list-table:: Review findings and their coverage.
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Rise-to-fall skew sets the in-band SNDR, so a driver inside a 15 ps
       budget passes the 25 ps skew row and fails the 55 dB SNDR row. The
       three paths carry the same error and get the FIR's gain of 3.
     - serious
     - Design budget of 8 ps rise-to-fall skew at every corner, extracted.
     - ``tests/test_sndr.py`` (clean stream at least 75 dB, 15 ps late
       rising and late falling edges within 1 dB of the plan's 52 to 54 dB).
       The ``model`` bench at all four corners, fitted to the extracted
       blocks (``sndr`` row). Its first figures, 47.8 dB at ss_hot with the
       first drawn driver, led to the doubled driver (failure log).
   * - R2
     - A model on a fixed step of T/32 snaps a 15 ps asymmetry to 0 or
       26 ps, and fs/4 power cannot catch wrong edges.
     - moderate
     - The model keeps each edge's real time and fits rise and fall
       separately.
     - ``tests/test_model.py``: rising edges 15 ps late and 15 ps early
       read the numpy SNDR of ``tests/test_sndr.py`` within 1 dB, a clean
       stream at least 75 dB, and the model's PRBS7 rise-to-fall skew is
       within 3 ps of the ``prbs`` bench at each corner (fit files and
       transistor figures of one named run, typed into the test).
   * - R3
     - At DC a coil is its series resistance, so paths at opposite levels
       fight through the combiner (about 350 mW at typical).
     - serious
     - A 30 pF MIM DC block in series with each coil and a 10 kohm bleed at
       each summing node.
     - ``make idle`` (ff_cold, clock stopped, static ``din``, all eight
       sign sets) and the peak coil current printed by ``prbs``.
   * - R4
     - A sigma of 5 ps per path makes the worst of 20 samples exceed 20 ps
       path-to-path skew about one time in five, and the seed is fixed.
     - serious
     - Sigma budget of 3.5 ps per path (clock 1.5, retime flop 2.2,
       driver 2.2 ps).
     - The 20-sample ``skew_paths`` row and ``make skew200``.
   * - R5
     - The longest run is ``dsm``, and a chain at 6 s/ns misses the run
       limit.
     - serious
     - Bench lengths and maximum steps of the plan, ``minutes`` on every
       bench, ``dsm`` from a settled start.
     - CPU time of every run printed by ``make check``. The extracted run at
       ss_cold waits for the layout and is listed as pending.
   * - R6
     - The summing nodes swing beyond both rails, so any junction there
       clips the output.
     - moderate
     - Only MIM plates, the poly bleed and the load touch ``rf_p`` and
       ``rf_n``.
     - ``fs4`` prints the extremes of the summing nodes, coil terminals and
       driver outputs at every corner.
   * - R7
     - A signed rise-to-fall figure fails a well matched path that reads
       negative and hides a bad path behind a good one.
     - moderate
     - The figure is the largest absolute skew over the paths.
     - ``tests/test_measure.py`` (30 ps in both edge orders and signs, worst
       of +3, -40 and +1 ps in both orders, missing crossings fail).
   * - R8
     - The zero formula missed the 250 MHz notch.
     - moderate
     - Zeros at plus or minus fs/24 plus k fs/8.
     - ``tests/test_fir.py`` (eight zeros and gain 3 for all positive taps,
       every sign set against its own zeros).
   * - R9
     - The line's clock spine and the tap 16 load were not simulated.
     - moderate
     - RC ladder spine fed at the D17 end and a dummy stage D17.
     - ``make line`` at tt and ff_cold.
   * - S1
     - The off-core coils had no terminals on the core, and the node
       between a coil and its DC block swings below ground.
     - serious
     - The combiner and ``stepfir`` bring each coil's DC-block end out as a
       port (``l_p0`` to ``l_n2``), the coils are a separate off-core model,
       and each terminal carries an estimated pad capacitance. The swing
       rule covers these nodes too.
     - ``fs4`` prints the coil terminal extremes, and the project's rows
       ``coil_swing_low`` and ``coil_swing_high`` hold them.
   * - S2
     - The stated summing-node swing assumed a mean of VDD/2, but the bleed
       holds the mean at 0 V, so a clamp rated for the stated range would
       clip every negative peak.
     - moderate
     - The swing is stated about 0 V, and the datasheet asks for a
       bidirectional clamp rated for it.
     - ``fs4`` prints the summing node extremes, and the project's rows
       ``rf_swing_low`` and ``rf_swing_high`` hold them.

2. Review of the first cut
==========================

The first cut, with every row met on schematics at the four corners, was
read as netlists and waveforms and rerun with ``signoff sim``. Its
findings are below. The figures in the failing cases are from that
review's runs on the first cut, and the covering runs are on the present
design.

.. list-table:: Findings on the first cut and their coverage.
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - Ideal supplies hid the drivers' 230 mA edges. Through bond wires the
       rails rang by 0.3 to 0.66 V, and ``prbs`` at ss_cold read 28 to
       42 ps rise-to-fall skew.
     - serious
     - Every supply and ground through bond wires in the harness, damped
       decoupling banks on ``vdd`` and ``vdd_drv``, and pads of their own
       for the receiver and tree. The mechanism and the attempts are in
       the failure log.
     - ``prbs``, ``fs4``, ``notch``, ``skew`` and ``dsm`` print
       ``vdd_ripple_mv``, ``vdd_drv_ripple_mv`` and ``vss_bounce_mv`` at
       every corner, and every row runs with the package.
   * - L2
     - ``skew_rise_fall`` was met by 1.4 ps at ss_cold, and drawing adds
       output resistance that a capacitance-only extraction omits.
     - serious
     - Final stage 1.5 times wider (225/810 um), stage 1 sized for its new
       load, estimated output metal in series at the top level. The whole
       driver was later doubled again for the in-band SNDR (450/1620 um,
       failure log), and the top level now carries 0.4 ohm.
     - ``prbs`` at every corner on the drawn blocks, and the driver's own
       ``skew_rise_fall`` row on its flat extraction. On the schematics
       (``signoff sim`` of ``prbs`` with the layout keys taken out of a
       working copy of the configuration, 2026-12-20) it read 6.2, 10.6,
       12.0 and 3.2 ps at tt, ss_hot, ss_cold and ff_cold, within the 15 ps
       aimed at before drawing.
   * - L3
     - Rise and fall fitted at the driver outputs book the combiner's
       pattern term as edge asymmetry.
     - moderate
     - The model fits its switch on the driver alone into resistors and
       into C1, takes its times from the chain's final-stage gates, and
       solves the combiner as state equations.
     - The PRBS7 skew test of R2. The model bench also prints its own
       ``skew_rf_ps`` at each corner.
   * - L4
     - ``make`` stopped on a fresh machine, because pydsm needs
       ``cblas.h``.
     - moderate
     - ``make`` checks for the header first and names the command that
       installs it.
     - ``make`` on a fresh clone with an empty HOME.
   * - L5
     - Clock loss and supply order were only run cold.
     - moderate
     - Crossed-corner runs, including the clock stopped at ff, 1.98 V,
       125 C and the two supplies at opposite ends of their range. They
       found the receiver and tree oscillating with the clock stopped,
       mended by a squaring stage that rests low and a damped bank on
       ``vdd_clk``, and the retime flops' outputs collapsing together at
       125 C once their dynamic nodes leak, which is not mended (failure
       log).
     - ``make crossed``, recorded in ``doc/records/crossed.txt`` on the
       first drawn driver and not rerun on the doubled one; the
       project's row ``clock_idle`` (``clock``, every corner) and the row
       ``retime_hold`` of ``signoff/retime_ff.toml`` (``hold``, every
       corner, listed as pending).
   * - L6
     - The retime bench kept an untrusted setup sweep and a typed-in
       pattern.
     - minor
     - The sweep is gone. The retime bench writes records, measures in
       Python and takes PRBS7 from ``stepfir/patterns.py``. Timing margin
       stands as zero errors with a 1.6 GHz clock.
     - The project's row ``retime_margin`` (``prbs`` at 1.6 GHz, all four
       corners) and the row of ``signoff/retime_ff.toml``.
   * - L7
     - The driver outputs left the rails on PRBS7 (2.21 V at ff_cold),
       which no row held.
     - serious
     - Rows of the project's own on the final-stage drain-source voltage
       and drain junction forward bias.
     - ``prbs``, ``fs4`` and ``dsm`` print the extremes, and the rows
       ``drv_stress_*`` and ``drv_forward_*`` hold them. The PRBS7 rows are
       not met yet and are listed as pending.
   * - L8
     - The receiver benches loaded the tree with 130 fF and 24 fF instead
       of the real 206 fF and 40 fF.
     - moderate
     - ``clock`` and ``rx_loop`` carry the real delay line and drawn
       retime flops. ``rx_start`` carries the drawn retime flops and the
       line's measured clock load (206 fF), because the line's devices
       stretch its 1.1 us ramp to about 20 CPU-minutes. The tree was
       resized on these loads.
     - ``clock``, ``rx_loop`` and ``rx_start`` at every corner.

3. Review of the built IP
=========================

The built IP, with every row of the specification met, was reviewed again
by a second reader with the project, the requirements, the plan and the
earlier findings, and by short runs. B1 and B3 are mended and covered
below; B2 and B4 to B7 have no covering test or run yet, and say so.

.. list-table:: Findings on the built IP and their coverage.
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - The DC block and coil of each section resonate in series at
       116 MHz, where a path that moves alone drove 6.4 to 6.6 times the
       carrier's coil current per volt round the other sections; PRBS7
       and the delta-sigma stream are strong there, and each edge met that
       current.
     - serious
     - A snubber of 55 ohm and 120 pF across each DC block, the block
       reduced to 25.9 pF so that the pair is the 17.6 ohm that the coil
       tunes out at 300 MHz. Its capacitor keeps DC out of the resistor,
       so static data draws nothing. A resistor across the block and one
       from the coil pin to ``vss`` were tried first (failure log).
     - The ``combiner_ac`` bench and the project row ``combiner_oob``
       (largest coil current per volt below 250 MHz at most 2.5 times the
       carrier's, one path driven, every corner); ``prbs`` and ``dsm``
       print the peak coil current; the terminal rows; ``pout_fs4`` and
       ``drain_efficiency`` give the snubber's cost; ``make idle`` gives
       the stopped-clock current of each sign set.
   * - B2
     - The SNDR row is judged on all taps positive only; on the model at
       ss_hot four of the eight sign sets read below 55 dB.
     - serious
     - The ``model`` bench runs every sign set at every corner.
     - The project row ``sndr_sets`` (worst of the eight sets, 16384 samples,
       at least 55 dB, every corner); on the working tree of d219696 it read
       57.04 dB at tt, 56.95 dB at ss_cold and 56.67 dB at ff_cold (``signoff
       sim`` of ``model``). ``make sndr_long`` ran every set at ss_cold on
       transistors: 55.70 dB (set 100) to 60.64 dB (set 111).
   * - B3
     - The pre-drivers' delay followed the die's ``vdd``, whose ripple
       followed the data: 5.3 to 8.4 ps rms of per-edge spread at ss_hot,
       and 46.96 dB of in-band SNDR on transistors at ss_hot against
       59.08 dB for the model on the same stream.
     - serious
     - 4 nF, then 8 nF, of gate oxide on ``vdd`` with no series resistor and
       MIM over it; the model's switch times follow the die's ``vdd`` over
       the pre-drivers' window with slopes fitted from the blocks.
     - ``edge_spread_prbs`` and ``edge_spread_dsm`` (at most 2 ps rms, every
       corner); the project row ``model_edges`` holds the model's
       driver-output crossings within 1 ps rms of the transistors' on 192
       samples of the delta-sigma stream (0.45 ps at tt, 0.60 ps at
       ss_cold, 0.53 ps at ff_cold, ``signoff sim`` of ``model`` on the
       working tree of d219696).
   * - B4
     - The notch figures come from three identical paths; over 8
       mismatch samples at tt ``notch`` read 57.4 to 72.3 dB.
     - moderate
     - Not yet mended.
     - Not yet run.
   * - B5
     - The clamp rule of the coil pins rests on the harness's initial
       charge of the DC blocks. The snubbers add their 120 pF to each
       block at low frequency, so the bleeds now take about 4.4 us
       (10 kohm times 438 pF a side, estimated) instead of about 1 us to
       remove an offset after power-up or a change of mean level.
     - moderate
     - The DC-block MIM's voltage is held by rows; the runs from uncharged
       DC blocks have not finished (pending, failure log).
     - The project rows ``dc_block_dsm`` and ``dc_block_prbs`` hold the
       largest voltage across a DC-block MIM to 5.0 V (2.34 V on the
       delta-sigma stream and 2.35 V on PRBS7 at ff_cold); ``make
       uncharged`` is pending.
   * - B6
     - ``vss`` and ``vss_clk`` share one p-substrate, which the benches do
       not model.
     - moderate
     - Not yet mended.
     - Not yet run.
   * - B7
     - The retime flop: hold with the clock stopped at 125 C, 1.6 GHz at
       ss_cold, and the harness's initial conditions on its outputs.
     - serious
     - Not yet mended; ``retime_hold`` and ``retime_margin`` are pending.
     - ``hold`` and ``prbs`` at 1.6 GHz at every corner (pending rows);
       power-up without initial conditions not yet run.
   * - B8
     - ``make check`` took 46 minutes and about 227 CPU-minutes on the CI
       machine, so a two-core machine would take about two hours, CI's
       limit.
     - moderate
     - Shorter windows and wider step caps where the figures allow, KLU for
       the flat driver, one core for each drawn block's configuration, the
       model bench's decks side by side, the receiver fault aimed at the
       small-signal bench, and one include for what the benches share.
       The chain's rows at a relative tolerance of 2e-3, and one
       Verilator build of the model for all its runs. Cuts that lose
       coverage or accuracy were tried and not kept.
     - ``make check`` prints the CPU and wall time of each configuration.
       Run side by side with 5c3eba7, each on four of the machine's eight
       cores (README, section 9): 9529 against 7002 CPU-seconds for
       3e5d97f, a ratio of 1.36 (1.18 for the design of run A), against
       the 1.5 aimed at; ``runtime`` stays pending. The earlier ratios of
       1.41 to 1.94 came from runs made hours apart, while the machine's
       speed moved by a factor of 1.6. 2254 s of ``.ci/run`` on four cores
       for 3e5d97f; on eight cores alone 1270 s for 2135576 and 2078 s for
       9e78774, and 1838 s on the CI service for 9e78774.
   * - C1
     - The transistors' in-band SNDR held only at ss_hot and tt with all
       taps positive: 53.53 dB at ss_cold and 49.51 dB there with the
       signs (+,-,-).
     - serious
     - The final stage at twice the width, the pre-drivers rescaled, an
       8 nF ``vdd`` bank and a 2 nF undamped ``vdd_drv`` bank.
     - ``make sndr_long`` on d219696 (``doc/records/sndr_long.txt``):
       63.49, 62.29, 60.50 and 61.75 dB at tt, ss_hot, ss_cold and
       ff_cold with all taps positive, 55.70 to 60.64 dB over the eight
       sign sets at ss_cold; before, on 0a11231, 58.91, 56.45, 53.53 and
       62.15 dB.
   * - C2
     - Edge timing and the ``vdd_drv`` ripple limited the transistors
       together.
     - serious
     - As C1. The ``vdd_drv`` ripple on the long record fell to 36 to
       45 mV peak to peak.
     - ``make sndr_long`` prints the edge-timed SNDR beside the output's:
       60.04 against 60.50 dB at ss_cold with all taps positive after the
       change.
   * - C3
     - The model's final stage was twice as strong as the transistors'
       and its supply ideal.
     - serious
     - The model's saturation currents are fitted from two load currents
       at the output, its edges follow ``vdd`` and its drive follows its
       rail, with the package and decoupling fitted from the blocks.
     - ``model_edges`` (above); the long record runs the model beside the
       transistors at each corner and sign set: within 2.5 dB everywhere
       (61.23 against 63.49 dB at tt, 60.80 against 60.50 dB at ss_cold).
   * - C4
     - The planted model fault was not caught.
     - moderate
     - A new fault: the ``vdd_drv`` bank's multiplier loses a digit
       (``tests/faults/drv_bank_digit.patch``), aimed at ``sndr_sets``.
     - The ``[[fault]]`` of ``signoff/stepfir.toml`` in ``make check``.
   * - C5
     - The datasheet gave the first driver's sizes, C1 share, decoupling
       and power, and allowed ``vdd_drv`` above ``vdd``.
     - moderate
     - Documents remade from the ``make check`` of c0d954d; ``vdd_drv``
       at most ``vdd``.
     - That run; ``combiner_ac``'s stale 2.24 pF is pending.

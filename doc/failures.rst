===========================
stepfir design failure log
===========================

1. Failures
===========

Each entry gives what failed, its cause and the fix. Entries are in the
order they were met on the schematic at typical unless a corner is named.
Every figure is from a ``signoff sim`` run of the schematic on the bench
that the entry names (``clock``, ``line``, ``retime``, ``combine`` and
``prbs``), except the driver's duty-distortion check, which was a separate
ngspice deck on the same models and is not kept.

.. list-table:: Design failures met during the first cut, in order.
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - ngspice reported ``unknown parameter (*)`` on device lines.
     - An inline ``*`` comment after an element is parsed as a token.
     - Comments beside devices use ``$``.
   * - The clock path delay read 704 ps and the line edges rose in 136 ps.
     - The first receiver and tree had an odd number of inversions and small
       final buffers, so the measure caught the opposite edge.
     - A four-stage chain from ``clk_rf`` with larger final inverters. The
       delay spread over corners fell from 182 ps (six stages) to 133 ps.
   * - ``vdd`` and ``fclk`` inside ``.control`` read the node vector or
       nothing, and the clock bench measured garbage.
     - Parameters are not visible in the control section.
     - ``.csparam`` copies the parameters into the control section.
   * - A 50 ohm termination in ``res_high_po`` needed an absurd width.
     - Its end resistance alone is 67 ohm at w = 5 um.
     - The termination is ``res_generic_po`` (w = 5, l = 5.15).
   * - The driver's capacitance probe read no current in ``.ac``.
     - ``.save`` also limits what the AC analysis keeps.
     - The probe branch currents are saved explicitly.
   * - Every retimed tap of the first ``prbs`` run at 1.2 GHz had 32 errors,
       while 1.6 GHz had none.
     - ``din`` was launched from a guessed insertion delay of 600 ps, so its
       edges fell 47 ps before D0's capture edge.
     - The launch offset is the measured clock arrival at D0 (235 ps at
       typical) plus half a period.
   * - Clock-to-q of the line flops was 148 ps at typical.
     - The spine clock edge took 124 ps (20 to 80 %), the stand-in clock
       inverter being too small for the spine.
     - Larger clock driver, and a larger flop output stage.
   * - The falling q path of the TSPC flop took 126 ps at typical.
     - About 25 fF on each output behind a three-stage path.
     - The y stack widened to 3 um and the retime input lightened, giving
       114 ps at typical and 165 ps at ss.
   * - The clock-to-q spread of the three taps was 1.34 ps at ss_cold,
       over the 1 ps allowed.
     - The spine resistance slowed D0's clock edge.
     - The spine was widened to 0.6 um of met2, halving its resistance, and
       the spread fell to 0.74 ps.
   * - The retime setup sweep stopped with ``timestep too small`` at a
       source edge.
     - Not found. It happened with PULSE and PWL sources and with the flops
       disconnected.
     - The sweep clock is a sine squared by two kit inverters. The setup
       figure of that sweep still disagrees between corners and is not
       used.
   * - Driver rise-to-fall skew grew under a duty-distorted input.
     - The P and N chains drift apart when their inputs are not exact
       complements.
     - Cross-coupled inverter pairs at the stage 2 and stage 3 outputs. With
       20 ps of input duty distortion the skew fell from 1.55 to 0.57 ps.
   * - ``skew_rise_fall`` read 26.1 ps at ss_cold on ``prbs``, over the
       specification's 25 ps, while the retimed flop outputs and the final
       stage gates of every path showed under 0.2 ps.
     - The figure is taken at the driver outputs, where the combiner's
       response to the other paths adds to each edge. PRBS7 (x^7 + x^6 + 1)
       obeys s[n] s[n-1] = -s[n+6], so with taps 8 samples apart every
       transition of path 2 meets path 1 holding the bit of two samples
       earlier at the same level (and path 1 meets path 0 likewise). That
       fixed back voltage moves rising and falling crossings in opposite
       directions. Path 0, whose partners carry later bits, reads 2 ps.
     - First attempt: sharper final-stage gate edges (stage 2 from 6/12 to
       9/18 um, stage 3 from 32/80 to 52/130 um), so the back voltage moves
       the crossing less. The figure fell to 23.6 ps at ss_cold. The row is
       met with little margin and is watched after extraction.

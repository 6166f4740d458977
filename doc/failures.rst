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
   * - With the supplies and ground taken through bond wires (two on
       ``vdd``, four on ``vdd_drv``, six on ``vss``, 1 nH and 0.2 ohm each),
       ``prbs`` at ss_cold read 28.5 ps rise-to-fall skew, 13 to 15 ps of it
       already at the final-stage gates. ``vdd`` rang 487 mV peak to peak,
       ``vdd_drv`` 658 mV and the on-chip ground 267 mV, and the retime
       clock period moved by 134 ps from cycle to cycle.
     - Each data edge charges up to three C1 of 5 pF from ``vdd_drv`` and
       up to six final-stage gates from ``vdd``, about 29 pC and 9 pC, while
       the decoupling held 100 pF and 20 pF. The bond wires and decoupling
       resonate near 0.5 to 1 GHz with a Q of 10 to 30, so the rails carry
       the data history. The receiver's input is a sine referred to board
       ground through its 50 ohm termination on the on-chip ground, so half
       the ground bounce adds to the clock (2.4 V/ns at the zero crossing),
       and the whole chain was retimed on a data-dependent clock. Runs with
       only the ground, or only the supplies, through bond wires read 41.8
       and 37.2 ps, so neither alone is the cause.
     - Damped decoupling banks of thin-oxide gate capacitance, 400 pF
       behind 1 ohm on ``vdd`` and 1 nF behind 0.5 ohm on ``vdd_drv``, each
       resistor near sqrt(L/C) of its bank and bond wires. The skew fell to
       22.7 ps, the gates to 1.9 ps, and the ripple to 60, 101 and 41 mV.
       The clock still moved by 11 to 22 ps, so the receiver and tree were
       moved onto pads of their own (``vdd_clk``, ``vss_clk``), after which
       the clock period moved by 0.3 ps. All runs are ``signoff sim prbs
       --corner ss_cold`` on working copies, schematic driver.
   * - ``skew_rise_fall`` at ss_cold stayed at 22.7 ps on quiet supplies,
       against the 15 ps that leaves room for the drawn output wiring.
     - The pattern term of the combiner's back voltage, which grows with the
       square of the final stage's output resistance.
     - Second attempt: the final stage widened 1.5 times to 225/810 um N/P,
       with stages 2 and 3 and the cross-coupling scaled with it and C1
       reduced to 4.5 pF for the larger drain capacitance. The same run read
       12.7 ps (12.6 ps with the clock pads), gates 2.5 ps.
   * - The drawn retime flop's clock-to-q was 132 ps at tt and 211 ps at
       ss_cold, against 90 and 127 ps on the schematic, and its ``d`` input
       loads the tap with 26 fF instead of 9 fF.
     - About 4 to 5 fF of wire on each internal TSPC node (x, y, z) and
       11 fF on ``d``, from the single channel of metal2 tracks between
       the PMOS and NMOS rows.
     - Kept, since 1.2 and 1.6 GHz still pass with no errors at every
       corner. The delay line's tap replicas carry the drawn input wiring
       (11 fF on the tap, 5.4 fF on each of ``dp`` and ``dn``), so every
       tap still sees the same load.
   * - ``prbs`` at ss_cold stopped with ``Timestep too small`` at 103 ns
       (trouble at a coil branch) once the retime flops were extracted,
       while ff_cold ran through. With gear integration it ran past its
       20 minute limit.
     - Not found. The extracted flops leave internal nodes of off stacks
       floating, which is a known cause of step collapse.
     - A 10 Gohm shunt on every node (``rshunt``), 0.2 nA at 1.98 V. The
       same run then finished and read 10.0 ps rise-to-fall skew.
   * - The drawn driver's own ``skew_rise_fall`` into one section read
       16.6 ps at ss_hot against 6.8 ps on its schematic.
     - Stage 1 (1/2 um) drove the 1.5 times wider stage 2 at a fanout of
       13, and its edge took 299 ps (20 to 80 %) at ss_hot, extracted. The
       per-edge delay then spread with the pattern.
     - Stage 1 widened to 2/4 um (fanout 7), in the schematic and the
       drawing, and the retime bench's load with it.
   * - The drawn driver's output capacitance is 1.26 pF, against the
       0.81 pF the wider schematic gave, so C1 was mistuned.
     - 0.53 pF of output-trunk wiring, 0.14 pF of it to the other output.
     - C1 reduced to 4.05 pF (MIM 25.85 um square, three units), from the
       ``combine`` bench on the drawn driver at typical.
   * - On PRBS7 the driver outputs rise 0.36 V above ``vdd_drv`` at
       ss_cold and reach 2.19 V against ground at ff_cold, past the
       forward-bias and drain-source limits of the project's rows.
     - As the final stage switches, the coil current of 26 to 50 mA keeps
       flowing into a device that is turning off, and the gate's edge
       kicks the drain through the final stage's gate-drain capacitance
       (about 0.1 V of the 0.36 V). Both terms grow together with width.
     - First attempt: the 1.5 times wider final stage of L2. The overshoot
       fell only from 0.375 to 0.36 V at ss_cold (``prbs``). Second and
       third attempts, on the driver's own bench into one section
       (schematic, ``signoff sim signoff/driver.toml driver``): a final
       stage twice as wide again raised the peak at ff_cold from 2.25 to
       2.30 V, and a stage 3 of half the width, for a slower gate edge,
       lowered it only to 2.23 V while adding 10 ps of delay. The kick
       through the gate-drain capacitance dominates and grows with the
       width that the skew needs, so the rows stay unmet on this output
       stage. A stacked or thick-oxide output stage would be the cure, which
       changes the architecture. Listed as pending with the best figures.
   * - The chain had 78 bit errors at ss_cold with a 1.6 GHz clock (none at
       ss_hot, ff_cold or 1.2 GHz), and the drawn retime flop alone had 111
       at ss_cold and 64 at ss_hot, where its schematic had none.
     - Every failing bit is the slow path of one sign level, from ``d``
       through ``d_b`` and a transmission gate to ``dp`` and ``x``. With the
       drawn wire on those nets (10.1, 5.4 and 3.7 fF) ``x`` reaches only
       about 0.95 V before the clock rises, so ``y`` cannot discharge in
       the half period.
     - Five floorplans on the retime bench at ss_cold, 1.6 GHz, extracted,
       each clean in DRC and LVS: the sign select beside the clock axis
       (111 errors), the first-stage devices beside the transmission gates
       (95), seven shared track levels instead of ten (79), the guard rings
       on the channel edge (64), and the sign track between ``dp`` and
       ``d`` (64). Resized x, y and z stages on the last one gave 32 errors
       on a copy of its extracted deck, which is not drawn. About 20 % less
       wire on ``d_b``, ``dp`` and ``x`` is still needed, which takes a
       floorplan without the full-height channel. None is kept, and the
       row is listed as pending.
   * - With the clock input stopped, ``clk_retime`` kept swinging 2.3 V
       peak to peak at 770 to 890 MHz (crossed-corner short runs at ff
       125 C and ff_cold, 150 ns after the clock stopped). On the ``clock``
       bench with the clock stopped at 30 ns, ``clk_retime`` swung 2.22 V
       at ff_cold and 2.10 V at ff 125 C 15 to 30 ns later, and the clock
       domain drew 2.8 and 3.9 mA, as much as when running.
     - The receiver rests at its trip point, the squaring stage and the
       tree at theirs, and the loop of their gain closes through the
       undamped ``vdd_clk`` and ``vss_clk`` bond wires (2 nH in all)
       against the 20 pF of clock decoupling, which resonate near 800 MHz.
     - Two changes, tried one at a time on working copies of the bench at
       ff_cold. A damped bank on ``vdd_clk`` (100 pF of gate oxide behind
       4 ohm) alone stopped the oscillation (6.8 mV) but left ``clk`` at
       0.98 V, mid-rail into the tree. The squaring stage's NMOS 1.75
       times the input stage's ratio alone made its trip point lower than
       the input stage's rest level, so a stopped clock leaves ``clk`` low
       (0.25 V) and the tree at its rails (8.9 mV, 0.97 mA). Both are kept:
       the bank also cut the ``vdd_clk`` ripple from 115 to 39 mV. Over
       ff 125 C, ss_cold, sf 125 C, fs -40 C and ss 125 C with low
       resistors and capacitors the rest swing was at most 7.9 mV and
       ``clk`` rested at 0.23 to 0.31 V; the duty of ``clk`` moved from 50
       to 45.5 to 47.7 % and its delay grew by 7 ps. The ``clock`` bench
       now stops the clock at 30 ns, and the row ``clock_idle`` holds the
       retime clock's swing 10 to 20 ns later within 0.1 V at every corner.
   * - The receiver and tree's ground ``vss_clk`` moved 0.73 V peak to peak
       against ``vss`` at ff_cold on the ``clock`` bench (0.21 to 0.73 V
       over the corners).
     - The tree charges the flops' clock pins, whose other plate is the
       core's ground, so each edge's current leaves the die through one
       domain's bond wire and returns through the other's: about 16 mA in
       35 ps through 1 nH.
     - Not changed, by analysis. The bounce repeats identically every
       cycle (the clock period spread is 0.3 ps), so it is part of the
       edges that every timing row measures. Tying the two grounds on the
       die would bring the drivers' data-dependent ground bounce (80 to
       150 mV) back into the receiver, the cause of the 134 ps clock
       movement above. Two bond wires each on ``vdd_clk`` and ``vss_clk``
       (working copy, ff_cold) lowered it only from 693 to 506 mV, and the
       pads stay one each. The ``clock`` bench prints it as
       ``ground_split_mv``.
   * - With the clock stopped and the dynamic nodes settled, the chain drew
       37 to 88 mA from ``vdd`` at every corner and 4.75 mA from
       ``vdd_drv`` at ff 125 C (operating point of the stopped chain, each
       of the eight sign sets, on a working copy of the ``idle`` bench).
       The ``idle`` bench itself ends 40 ns after the clock stops, before
       anything has leaked.
     - With the clock low, ``z`` in both halves of every retime flop
       floats and leaks to the same level, so ``qp`` and ``qn`` of each
       path fall together. The driver then sees equal inputs, and its
       cross-couplers fight its stage 2 and 3 (10 mA in each stage-3
       cross-coupler NMOS at ff 125 C), pulling the final PMOS gates 0.15 V
       below ``vdd_drv``. On the new ``hold`` bench of the drawn flop alone
       the outputs stay apart for 5 us at tt, ss_cold and ff_cold and fall
       together at ss_hot (0.057 V apart) and ff 125 C. Resting the clock
       high instead still gave 20 mA from ``vdd`` at fs -40 C for three
       sign sets.
     - Keepers on ``z``, gated so that they never fight stage 3 (PMOS
       gated by ``clk`` and ``q``, NMOS gated by ``q`` and ``y``), held
       both outputs at ff 125 C on the schematic and cost 6 to 15 ps of
       clock-to-q. Drawn, in three ways (both keepers gated; ungated PMOS;
       NMOS stack of three), each gave 32 bit errors at ss_cold at 1.2 GHz
       on the ``retime`` bench, DRC and LVS clean: at the failing edges
       ``x`` reached only 1.06 V at the clock edge, ``y`` fell slowly and
       the NMOS keeper, still on through ``y``, held ``z`` low. The same
       slow ``dp`` and ``x`` path limits the 1.6 GHz row. None is kept;
       the row ``retime_hold`` on the drawn flop is listed as pending until
       a floorplan with a shorter ``dp`` and ``x`` path takes the keepers.
   * - With the receiver resting low, ``prbs`` and ``fs4`` at ff_cold
       stopped with ``Timestep too small`` 2 to 4 ps into the run, with
       KLU or without and at a 5 ps or 10 ps cap (working copies of the
       run deck, 2 ns long).
     - In the operating point the stopped clock leaves both outputs of
       every retime flop at one level, so each driver's cross-couplers
       fight, and the drivers, now at their rails, fight the initial
       conditions that put the DC blocks at their mean charge: 0.85 A
       through the ``vdd_drv`` bond wires at time zero. Before, the
       mid-rail clock had left the drivers near mid-rail.
     - The harness starts the retime flops with complementary outputs
       (``.ic`` on ``qp`` and ``qn``), as after any clock edge. Every
       chain bench then started at every corner (3 ns runs of ``prbs``,
       ``fs4``, ``notch``, ``skew``, ``dsm`` and ``idle``, two mismatch
       samples each), and ``fs4`` and ``prbs`` at ff_cold ran through
       with 17.1 dBm, no bit errors and 3.45 ps rise-to-fall skew.
   * - ``make check`` took 62 minutes on eight cores against 30.
     - Every chain bench was capped at a 5 or 10 ps time step, and ngspice
       used its default sparse solver. At the cap nearly every time point
       is set by the cap, not by the truncation error.
     - KLU and caps of 10 ps (``prbs``, ``skew``) and 20 ps (``fs4``,
       ``notch``, ``dsm``, ``idle``). ngspice's analysis time on working
       copies at tt, two to four runs sharing the machine: ``fs4`` 181 s,
       132 s with KLU and 96 s with KLU and 20 ps, output power 16.1295
       and 16.129 dBm; ``prbs`` at 1.2 GHz with KLU 458 s at 5 ps and
       250 s at 10 ps, ``skew_rise_fall`` 7.038 and 7.049 ps. The
       ``make check`` that followed took 33 minutes, 28 of them for
       ``stepfir.toml`` after the two drawn blocks' configurations had run
       one after the other (3 minutes). Then ``rx_start`` went to a 20 ps
       cap as well (119 to 146 s against 233 to 268 s, start-up 0.03 to
       0.36 ns against 0.04 to 0.35 ns, the planted receiver fault still
       225 ns at ss_cold), and ``make check`` runs the three
       configurations side by side. That ``make check`` took 32 minutes,
       29.3 of them for the configurations, still over the 30 aimed at;
       listed as pending.
   * - The model's fit of the drawn retime flop and driver moved single
       edges by up to 400 ps at ss_hot (``model`` bench, first version).
     - The fit deck fed one path through one bond wire and 10 pF, so
       ``vdd`` rang between 1.33 and 1.93 V with the pre-drivers' edges.
     - The fit deck carries the chip's pads, decoupling and damped banks.
       ``vdd`` then moved by 25 mV.
   * - At ss_hot and ss_cold the fitted switch times of the two sides
       differed by up to 400 ps.
     - Their latency from the clock is longer than one period there, and
       each crossing was timed from the latest clock edge before it.
     - Each edge is timed from the clock edge at which the retime flop
       took its bit.
   * - With the data launched at mid-period, the fitted rising edges at
       ss_cold came 30 to 100 ps later after long runs of zeros than in
       alternating data.
     - The drawn retime flop's slow ``dp`` and ``x`` path (see the 1.6 GHz
       entry) had less than half a period to settle.
     - A line flop on the same clock launches the fit's data, as a tap does
       in the chain.
   * - The model read 1.8 ps of rise-to-fall skew on PRBS7 at tt against
       the transistors' 7.4 ps, and 75.7 dB in-band SNDR.
     - The switch was two conductances. A final device charging C1 at
       the start of an edge carries its saturation current, so the coil
       current of the moment moves the crossing, which a resistor does
       not show. With each device limited to its DC saturation current
       (``i_sat tanh(g v / i_sat)``) the model read half of the
       transistors' skew.
     - The saturation currents are scaled until the model's edge into C1
       crosses mid-rail when a second fitted path, loaded with C1, does
       (0.71 and 0.86 of the DC currents at tt). The model's PRBS7 skew
       then came within 2.1 ps of the transistors' at every corner
       (5.3, 9.9, 11.8 and 2.4 ps against 7.4, 11.9, 11.9 and 3.5 ps).
   * - With the first drawn driver (final stage 225 and 810 um) the model
       read 52.6, 47.8, 48.3 and 57.6 dB in-band SNDR at tt, ss_hot,
       ss_cold and ff_cold, against the 55 dB of the specification.
     - The pattern term of the combiner: the coil current at each edge
       adds to or takes from the current that charges C1, so each edge
       lands with the data's history. Raising the saturation currents in
       the model alone (1.5 and 3 times) raised the SNDR at tt from 56 to
       72 dB.
     - First attempt: every stage of the driver twice as wide (final stage
       450 and 1620 um, 2 ohm at tt) and stage 1 at 3 and 6 um, drawn and
       extracted, with C1 reduced to 3.07 pF for the driver's 2.24 pF:
       59.8, 55.8, 52.8 and 66.0 dB, read before the model's step was
       mended (next entry). At ss_cold the fitted switch was 12 ps
       late on rising edges, and the model with both sides made equal read
       56.1 dB where more current (1.5 times) gave only 53.3 dB. Second
       attempt: stage-2 cross-couplers at half of stage 2, to hold the two
       sides together. ss_cold fell to 50.9 dB (15.5 ps), so they stay at a
       quarter. The fit deck's own final-stage gates showed 12.1 ps of
       rise-to-fall skew at ss_cold while the chain's gates, on the same
       corner, showed 0.8 ps: the fit's clock and data source, not the
       drawn blocks, made the asymmetry. The model's switch times are now
       the chain's own final-stage gate times plus the final stage's delay
       from gate to switch fitted on its own. With that, the step of the
       next entry mended and 0.4 ohm of output metal, the ``make check``
       on 052d4d6 read 61.6, 57.9, 58.4 and 67.7 dB, and the transistors'
       PRBS7 skew fell from 7.4, 11.9, 11.9 and 3.5 ps to 3.0, 4.6, 4.1 and
       1.6 ps. The doubled driver costs 20 mW of supply at typical (118 mW)
       and 42 % of C1.
   * - With the doubled driver the model's SNDR at ff_cold moved from 50.3
       to 55.0 dB and its fs/4 output by 0.25 dB when every switch time
       moved by 24 ps.
     - The driver node's time constant (about 5 ps at ff_cold) is much
       shorter than the 26 ps step, on which the trapezoidal rule rings,
       and the ringing depends on where the edge falls in the step.
     - Steps in which a switch moves, or in which its device is far from
       linear, are taken in four parts with the devices linearised anew.
       The SNDR at ff_cold then read 69.2 dB for both shifts.
   * - The model's capacitance deck read -9 pF of driver output
       capacitance at ff_cold.
     - The on device returns the test current through the supply, and the
       package's inductance in that path reads as negative reactance at
       300 MHz.
     - That driver is fed from stiff supplies, and only the saturation
       current run goes through the package.
   * - ``make check`` took 49 minutes (2963 s of ``.ci/run``) and 266
       CPU-minutes on eight cores, on a clean clone of commit 5c3eba7
       (2026-12-21, CPU time of each configuration from the kernel).
     - The three configurations each ran eight jobs at once, so up to 25
       processes shared the eight cores. The drawn driver's flat
       netlist (1188 fingers) ran on the default sparse solver. The
       ``prbs`` and ``skew`` decks were capped at a 10 ps step, the
       ``notch`` bench took 48 periods of each pattern, the fit deck of
       the model 2 ps, and the model bench ran its chain deck after its
       fit decks. The receiver fault reran the 1.1 us ``rx_start`` ramp at
       every corner. The delta-sigma run on the critical path (``dsm``,
       548 periods) could start only after the 37 runs of the rows listed
       ahead of it.
     - The drawn blocks' configurations take one core each and the chain
       every core; KLU for the flat driver (97 s against 187 s of
       analysis at tt, same 6.8156 ps); 20 ps caps on ``prbs`` (270 s
       against 327 s at tt, rise-to-fall skew 3.14 against 3.00 ps) and
       ``skew`` (40 periods and a 16-period window, 53 s against 80 s a
       sample); ``notch`` 72 periods of each pattern and a 24-period
       window (121 s against 163 s, 80.6 against 83.2 dB); a 5 ps cap on
       the fit deck (14 s against 43 s, SNDR 61.66 against 61.61 dB at
       tt); the model bench's chain deck beside its fit decks and build;
       the receiver fault aimed at a new gain row on the 3 s
       small-signal bench. Times are ngspice's analysis time (elapsed) at
       tt on working copies, old beside new where it says so. The
       ``make check`` on a clean clone of 6fad362 then took 37.4 minutes
       and 189 CPU-minutes, on d090c94 (same design) 33.7 minutes and
       181 CPU-minutes, and on 65f3cb4 (same design) 25.6 minutes and 137
       CPU-minutes (README, section 9). The machine's speed moved by a
       factor of 1.4 between those runs, so the 30 minutes and a CPU ratio
       of 1.5, met in one run of three, stay listed as pending.
   * - Three cuts were tried and not kept.
     - A 256-sample delta-sigma stream halved ``dsm`` (388 s against
       688 s at tt) and read its tone 0.21 dB lower, but the final-stage
       extremes fell from 2.080 to 1.978 V and the coil pins from 3.89 to
       3.29 V: the shorter stream lacks the stretches that stress the
       final stage, and the ``drv_stress_dsm`` row would have read met at
       tt. ``fs4`` over 60 periods instead of 72 read the same power
       (16.345 against 16.346 dBm) but coil pins of 1.41 against 1.31 V,
       not yet settled, and moved the model's SNDR by 0.5 dB through the
       chain's gate times. A 40 ps cap saved 4 % on ``fs4`` (90 s against
       95 s, side by side); on ``rx_start`` it saved nothing (169 s against
       139 s, in different batches) and moved the start-up from 0.04 to
       0.41 ns; a 10 ps cap on ``clock`` saved 15 % and moved its edge
       times by up to 1.4 ps. The truncation error, not the cap, sets
       most steps of these decks.
     - The delta-sigma stream keeps 512 samples, ``fs4`` 72 periods, and
       ``fs4``, ``dsm``, ``clock`` and ``rx_start`` their caps.
   * - The ``clock``, ``rx_loop`` and ``rx_start`` benches loaded each
       retime flop output with a driver input of 2 and 4 um, the first
       driver's stage 1, after the driver had been doubled to 3 and 6 um.
       The driver bench had no output metal between the driver and its C1.
     - Each bench carried its own copy of the loads, the package and the
       decoupling, and the driver bench and the model's decks typed the
       combiner's sizes.
     - One include for each: ``benches/package.spice`` (bond wires),
       ``cells/decoupling.spice`` (the top level's decoupling and banks),
       ``benches/flop_fixture.spice`` (supply, clock buffer and loads of
       one retime flop, for ``retime`` and ``hold``),
       ``benches/driver_input.spice``, and the section parts and output
       metal in ``cells/combiner.spice``. At tt the clock bench then read
       rise times of 51.8 against 52.6 ps at D0, ``rx_loop`` 94.345
       against 94.347 degrees, and the driver alone 6.816 against
       6.858 ps of rise-to-fall skew.
   * - The whole chain on transistors read 46.96 dB of in-band SNDR at
       ss_hot on a circular 2048-sample period of the delta-sigma stream,
       against 59.08 dB for the model on the same stream and the 55 dB of
       the specification (design review, B3).
     - Two causes acting together. The DC block and coil of each section
       resonate in series at 116 MHz, where a path that moves alone drove
       6.4 to 6.6 times the carrier's coil current per volt round the
       other sections (``combiner_ac``), and each edge met that current.
       Each edge also takes about 5.4 pC from ``vdd`` into a final-stage
       gate, and the 478 ps from a retimed output to its final-stage gate
       moves by about 0.5 ps a millivolt of ``vdd``, so the last few bits
       moved each edge: 5.3 to 8.4 ps rms at ss_hot and up to 10.6 ps at
       ss_cold (``prbs``).
     - A snubber across each DC block and 5 nF more decoupling on
       ``vdd``, each chosen from the trials below; ``make sndr_long``
       records the SNDR before and after each.
   * - A 75 ohm and then a 68 ohm resistor across each DC block held the
       coil current ratio to 2.0 to 2.3 (``combiner_ac``, four corners)
       for 0.51 dB at the carrier, but ``fs4`` at ff_cold read the
       summing nodes up to 2.51 V against the 2.0 V of ``rf_swing_high``,
       and the coil pins up to 2.28 V.
     - The resistor is a DC path from each driver, whose mean level is
       VDD/2, through its coil to the summing node, so the summing nodes
       rest near VDD/2 instead of ``vss`` (the 10 kohm bleed cannot hold
       them against three 76 ohm paths), and static data would draw about
       12 mA.
     - Not kept.
   * - 70 ohm from each coil pin to ``vss`` held the ratio to 1.66 to
       2.22 without a DC path, but ``fs4`` at tt then drew 141.6 mW from
       ``vdd_drv`` against 78.5 mW, a drain efficiency of 23.3 % and
       179.2 mW of supply against the 160 mW of ``supply_power``.
     - The coil pin carries about 1.3 V of the carrier, which the resistor
       to ground burns (an AC sweep with ideal sources had shown the
       output power, not the power drawn).
     - Not kept. The snubber across the block (55 ohm and 120 pF, the
       block 25.9 pF so that the pair is still 17.6 ohm at 300 MHz) holds
       the ratio to 2.05 to 2.20 with no DC path, and ``fs4`` reads
       15.59 dBm and 116.4 mW at tt (16.35 dBm and 118.2 mW before).
   * - The first ``combiner_ac`` showed no resonance at 116 MHz.
     - It drove the three paths in phase, so the summing node moved with
       them and the load damped every section; the resonance lives in the
       mode where paths move apart and their current circulates through
       the shared summing node.
     - The bench drives one path at a time, the others resting on their
       on-resistance.
   * - Means of a quiet pre-driver supply that were tried on ``prbs`` at
       ss_hot, each with an ideal 75 ohm across each DC block (7.23 ps of
       per-edge spread with the decoupling as it was), and not kept.
     - A replica retime flop and driver on each path, fed each tap XOR a
       toggle at fs/2 so that every clock period has one edge per path,
       read 1.54 ps at ss_hot but 2.51 ps at ss_cold, and ``fs4`` at tt
       164.8 mW against the 160 mW of ``supply_power`` (the pre-drivers
       and flops draw about 34 mW, which the replicas double). Replicas of
       stages 1 to 3 alone with the final gates as MOS loads read 2.83 to
       3.07 ps. Four ``vdd`` pads instead of two read 7.47 ps: the ripple
       is the edge charge against the die's capacitance, not the bond
       wires. A 4 nF bank behind a 0.34 ohm damping resistor read
       2.06 ps, against 1.31 ps with no resistor: the resistor is in the
       path of the edge charge. Stage 3 moved to ``vdd_drv`` was not run,
       because signoff refuses an extraction that the layout does not
       give.
     - 4 nF of gate oxide on ``vdd`` with no series resistor and 1 nF of
       MIM over it (0.48 mm2) read 0.98 ps at ss_hot and 1.51 ps at
       ss_cold there, and 1.53 ps at ss_cold with the snubbers.
   * - With the snubbers and the ``vdd`` bank, the final-stage terminal
       rows still missed at ff_cold only: 2.07 V on PRBS7 and on the
       delta-sigma stream and 2.01 V on the fs/4 pattern, against 1.98 V
       (2.14, 2.19 and 2.00 V before).
     - On the delta-sigma stream the worst node read 2.065 V while the
       die's ``vdd_drv`` read 1.999 V and ``vss`` -0.003 V: the 1.98 V
       rail, 19 mV of ringing on it, and 66 mV across the on pull-up and
       its metal while the coil current returns into ``vdd_drv``.
     - 2 nF more gate oxide on ``vdd_drv``, with no series resistor, cut
       its ripple on the fs/4 pattern from 142 to 14 mV and read 2.004 V
       there and 2.063 V on PRBS7 at ff_cold, so the rail's ripple is not
       the cause and the bank was not kept. The rows stay pending: with
       the rail at 1.98 V any current returning through the pull-up puts
       the node above it.
   * - The CPU ratio of ``make check`` read 1.41, 1.47 and 1.94 against
       the 1.5 aimed at, each after-run set against one before-run made
       hours earlier. Run side by side, before (5c3eba7) on four cores
       and after (3d43598, same design as run A) on the other four, it
       read 1.18: 10071 against 8537 CPU-seconds.
     - The machine's speed moves between runs (the before-run of commit
       5c3eba7 read 15951 CPU-seconds in the first comparison and 10071
       side by side), so ratios of runs made at different times carry
       that spread. The cuts of the first comparison were each held to
       their deck side by side, but the sum was not.
     - Every ratio since is taken from two ``.ci/run`` started together,
       pinned to halves of the machine (``taskset``; ``nproc`` then gives
       each four cores).
   * - Solver settings that cut the chain's time were tried on the first
       80 periods of ``dsm`` at tt (76 s of analysis, 4687 time points,
       about four Newton iterations a time point, three quarters of the time
       in the devices' evaluation; the delay line holds 438 of the
       chain's 640 transistors). Each run was set against one at a
       relative tolerance of 1e-4 (222 s).
     - At ngspice's defaults the gate and flop-output crossings lie 1.3
       to 2.1 ps late against the tight run, and scatter by 0.39 ps rms
       about that offset. ``reltol=2e-3`` took 18 and 23 % less time in
       two side-by-side pairs and scattered by 0.49 ps; ``trtol=14``
       took nearly the same steps, 17 % less and 0.49 ps; device
       bypass (``bypass=1``) 16 % less and 0.47 ps, with ``reltol=2e-3``
       35 % less and 0.48 ps; ``chgtol=1e-13`` 7 % less and 0.41 ps; the
       Gear method 28 % more time (twice the rejected points) and
       0.29 ps. On the model
       bench at tt the SNDR read 71.46 dB at 1e-4, 71.58 dB at the
       defaults, 71.42 dB at ``reltol=2e-3``, 71.73 dB with bypass
       beside it, 71.08 dB with ``chgtol`` and 70.41 dB with bypass
       alone: the fit takes its switch times from the chain's gate
       crossings, so the model's SNDR carries about 1 dB of the solver's
       scatter. With bypass the ``fs4`` bench read 33.8 mW of core power
       against 37.5 mW (37.4 mW at 1e-4): bypass skips the evaluation of
       the line's small devices and loses their charge.
     - ``reltol=2e-3`` for the chain's configuration, which read every
       row at tt within the tolerances of section 9 of the README. Over
       the four corners the model's SNDR then read 72.47 dB at ff_cold
       against 74.26 dB at the default and 74.10 dB at 1e-4 (64.15,
       64.19 and 64.80 dB at ss_cold), so the model bench's own decks
       keep the default tolerance. Bypass was not kept, since it
       under-counts supply current and so supply noise. For the drawn
       driver alone ``reltol=2e-3`` saved 6 % (56 s against 60 s at tt)
       and was not taken.
   * - ``skew`` over 32 periods instead of 40 gave no figure: the third
       path's taps reach the driver 16 periods and the latency after the
       first path's, so a 16-period window needs 40 periods.
     - The record must hold the longest tap's delay before its window.
     - ``skew`` keeps 40 periods.
   * - The model bench, its planted fault, the logic bench and pytest
       each built the model with Verilator, eleven builds of about 18
       CPU-seconds in a ``make check``.
     - Each run built its own binary in its run folder.
     - ``model_run.build`` keeps one binary in ``build/model`` under a
       digest of the command and of the sources' names and texts, behind
       a lock, so the corners share one build and a changed source (the
       logic's planted fault) gets its own.
   * - The final stage and stage 3 at twice the width, with stages 1 and
       2 as before, 8 nF of gate oxide and 2 nF of MIM on ``vdd`` and 2 nF
       and 0.5 nF undamped on ``vdd_drv``, read 3.54 ps rms of per-edge
       spread on PRBS7 at ss_cold (extracted), against the 2 ps of
       ``edge_spread_prbs``, and 2.02 ps with the driver's schematic.
     - The drawn driver's wiring slowed the pre-drivers from 512 to 601 ps
       between the retimed output and the final-stage gate. Stage 2, at a
       fanout of 14, took 297 ps and stage 1 136 ps, and both carried the
       bit history: their delays correlated 0.7 with the time since the
       previous edge, 1.5 to 2 ps a bit of run length, beside about
       -1 ps/mV of ``vdd``. A ``vdd`` bank of 12 and 16 nF read 3.34 and
       3.11 ps, four ``vdd`` pads 4.18 ps, stage 3's cross-couplers at
       an eighth of the stage 3.52 ps, and stage 2 at 1.5 times with
       stage 1 as before 3.58 ps (stage 1 then slower).
     - Stage 1 at twice the width (6/12 um, the retime flop's fanout 4),
       stage 2 at 45/90 um and stage 3 at 240/600 um (fanout 5 into the
       final stage): 460 ps, and 1.75 ps on PRBS7 and 1.52 ps on the
       delta-sigma stream at ss_cold. With stage 3 at twice the width
       and a 12 nF bank the figures were 1.54 ps and 61.1 dB of
       transistor SNDR at ss_cold, against 60.5 dB, for 0.48 mm2 more
       gate oxide, which was not taken.
   * - The ``sndr_long`` post of the first long runs on the working copies
       stopped with no figures (``No module named 'pydsm'``).
     - ``signoff sim`` was called outside ``make``, so the post's
       ``python3`` was the machine's and not the project's environment.
     - The post was run again on the saved records with the project's
       Python; the long records are made through ``make sndr_long``,
       which puts the environment first on the path.
   * - The model's fit deck showed 10.4 ps of gate skew at ss_cold where
       the chain showed 2.02 ps, so the model's switch times were taken
       from the chain's fs/4 run instead of the blocks.
     - One data tap of the fit deck loaded three retime flops, which
       delayed the data into each flop's evaluation: its falling ``qn``
       edge moved with the next bit, from 227 to 315 ps, and the gate
       skew of that deck read 63 ps. The old deck's two-inverter clock
       buffer on ``vdd`` was not rerun to show whether it shared the
       cause.
     - The fit deck now runs the chain's own receiver, tree and delay line
       with one retime flop and driver for each tap: -0.57 ps at ss_cold
       against the chain's 2.02 ps, and the switch times come from the
       blocks.
   * - The model's crossings differed from the transistors' by 1.38 ps rms
       at ss_cold, and the residue followed ``vdd_drv`` (correlation
       -0.85).
     - The model's ``vdd_drv`` rippled by 22 mV rms at the crossings
       against 15 mV on the chain, because each final device's drive was
       taken as fixed while the rail under it moved.
     - Each final device's drive follows its own rail by a slope fitted
       from a second fit run with both board supplies 30 mV lower:
       0.78 ps at ss_cold.
   * - The model stopped at tt with its supply window closing after the
       switch ramp had begun.
     - The fit closed the pre-driver window exactly one step before the
       ramp, and rounding moved it past.
     - The window closes a step and a half before the earliest ramp.
   * - Two forms of Verilator code misbehaved in the model: an initialised
       variable inside an ``always`` block kept its first value, and a
       struct field written inside an array of queues landed in another
       queue.
     - Verilator evaluates such an initialiser once, and the
       array-of-queues write is mistranslated.
     - The model assigns those variables in the block's body and writes
       whole queue entries.
   * - The first ``.noise`` runs of the receiver and tree gave no output.
     - ngspice's noise analysis needs ``ac 1`` on its input source, writes
       nothing under a save list that lacks its own vectors, and control
       vectors made after the transient were not visible to the DC sweeps.
     - The jitter deck gives its source ``ac 1``, adds ``save all`` ahead
       of ``.noise`` and runs the sweeps under ``setplot const``.
   * - ``dsm`` at ff_cold from uncharged DC blocks
       (``--at block_start=0``) ran for 50 CPU-minutes on one copy and
       42 on another, against about 10 from the usual start, and was
       stopped both times with no figures.
     - Not found. The uncharged start leaves the coil pins and summing
       nodes to take up the blocks' offset through the bleeds, which may
       hold the time step short for the whole record; this was not
       checked.
     - Not mended; the uncharged runs stay on the pending list.
   * - The ``combiner_ac`` bench, which gives ``combiner_oob`` and
       ``combiner_ac.png``, kept 2.24 pF of driver output capacitance after
       the final stage was widened and C1's MIM cut to 1.26 pF, so its
       sections carry about 3.50 pF of C1 against 5.305 pF.
     - The bench's own parameter for the driver's share of C1 was not
       changed with the driver and the combiner's MIM.
     - Not mended; ``combiner_ac_cout`` is on the pending list, and the
       README and datasheet say that the row's figures and plot are not
       of the present combiner.

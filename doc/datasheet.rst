==================
stepfir datasheet
==================

1. Description
==============

stepfir is a single-bit RF DAC and switching driver for SKY130 with a
semi-digital FIR filter built into its output stage. A one-bit stream at
fs = 1.2 GS/s runs down a TSPC delay line. The line's outputs at delays of
0, 8 and 16 samples are retimed by differential TSPC flops on one clock
edge, so the three paths have the same latency, and each path drives a
tapered differential inverter chain. A combiner of lumped quarter-wave
pi-sections, tuned to 300 MHz, sums the three chains into a 100 ohm
differential load. The response is

::

    H(z) = s0 + s1 z^-8 + s2 z^-16

where the tap signs s0, s1 and s2 are set by three pins, which the SPI
register of the control logic ``stepfir_ctrl`` can drive. With every tap
positive the carrier at fs/4 = 300 MHz passes with a gain of 3, and the
notches nearest to it fall at 250 and 350 MHz.

The block diagram is below.

::

    clk_rf -[50R]-> clock_rx -> clock_tree --+-------------------+       (vdd_clk, vss_clk)
                                             | clk_line          | clk_retime, matched star
    din ---------> delay_line (D0..D16, D17) +-> tap0  -> retime_ff -> driver --+
                                                 tap8  -> retime_ff -> driver --+-> combiner -> rf_p, rf_n
                                                 tap16 -> retime_ff -> driver --+     |   ^
                   sign0..sign2 ---------------> (sign select in retime_ff)          v   |
                                                                         l_p0..l_n2 -> off-core coils

The receiver and clock tree sit on supply pads of their own (``vdd_clk``,
``vss_clk``), because the drivers' ground bounce moved the clock edges by
22 ps when they shared the core's ground. The final driver stages run from
``vdd_drv`` and everything else in the core from ``vdd``. The six coils of
the combiner are off the die. Each section's DC-block end is brought out as
a pin, and its coil runs from there to ``rf_p`` or ``rf_n``.

1.1 Features
------------

- One-bit input at 1.2 GS/s and a carrier at fs/4 = 300 MHz.
- Three-tap FIR with taps 8 samples apart and one sign per tap.
- 14.69 dBm or more at 300 MHz into 100 ohm differential over the four
  corners, extracted, against a limit of 10 dBm (section 4).
- Rise-to-fall skew of 2.40 ps or less per path, extracted (section 4).
- 140.7 mW from all supplies at typical with the fs/4 pattern, and a drain
  efficiency of 45.7 %, extracted (section 4).
- In-band SNDR within 2.5 MHz of the carrier on transistors, over a
  2048-sample record, of 60.50 dB or more over the four corners with all
  taps positive and 55.70 dB or more in every sign set at ss_cold, with
  the real-number model beside it within 2.5 dB (section 11).
- Combiner sections damped out of band by a snubber across each DC block,
  with no DC path (section 6).
- Self-biased clock receiver for a 0 dBm sine from 50 ohm, with its own
  supply pads.
- Drawn differential retime flop (32.0 x 14.0 um) and driver
  (330 x 69 um), simulated from their extraction.
- SPI register for the tap signs in ``stepfir_ctrl``, placed and routed on
  the sky130hd standard cells for a 50 MHz ``sclk`` (section 8).

2. Ports
========

The pins of the top level ``stepfir`` are listed below. Every supply and
ground pad takes one bond wire, which every testbench models as 1 nH and
0.2 ohm.

.. list-table:: Pins of stepfir.
   :header-rows: 1
   :widths: 22 12 8 58

   * - Pin
     - Direction
     - Pads
     - Function
   * - ``clk_rf``
     - input
     - 1
     - 1.2 GHz sine from a 50 ohm source, terminated on the die by 50 ohm
       to ``vss_clk`` and coupled into the receiver by 1 pF
   * - ``din``
     - input
     - 1
     - one-bit stream at 1.2 GS/s, CMOS levels on ``vdd``
   * - ``sign0``, ``sign1``, ``sign2``
     - input
     - 1 each
     - sign of the taps at delays 0, 8 and 16, high for a negative tap
   * - ``rf_p``, ``rf_n``
     - output
     - 1 each
     - summing nodes of the combiner, 100 ohm differential load, each held
       at ``vss`` by a 10 kohm bleed
   * - ``l_p0`` to ``l_p2``, ``l_n0`` to ``l_n2``
     - RF
     - 1 each
     - DC-block end of each section, one off-core coil to ``rf_p``
       (``l_pk``) or ``rf_n`` (``l_nk``)
   * - ``vdd``
     - supply
     - 2
     - delay line, retime flops and driver pre-stages
   * - ``vdd_drv``
     - supply
     - 4
     - final driver stages
   * - ``vdd_clk``
     - supply
     - 1
     - clock receiver and tree
   * - ``vss``
     - ground
     - 6
     - ground of the core and drivers
   * - ``vss_clk``
     - ground
     - 1
     - ground of the receiver, tree and clock termination

The core takes 27 pads. ``vss`` and ``vss_clk`` are separate on the die and
must be bonded to one board ground.

The control logic ``stepfir_ctrl`` has the pins below. Its outputs drive
``sign0`` to ``sign2``. Where it is placed beside the core, those three
become internal nets and the five SPI pins take pads instead. The flow
routes it as a block of 60 x 60 um on its own (section 8). No top level
joins it to the core, so its supply and pads are not fixed here.

.. list-table:: Pins of stepfir_ctrl.
   :header-rows: 1
   :widths: 22 12 8 58

   * - Pin
     - Direction
     - Pads
     - Function
   * - ``rst_n``
     - input
     - 1
     - asynchronous reset, active low, sets every tap positive
   * - ``sclk``
     - input
     - 1
     - SPI clock, 50 MHz at most
   * - ``cs_n``
     - input
     - 1
     - SPI chip select, active low
   * - ``mosi``
     - input
     - 1
     - SPI data in, sampled on the rising ``sclk`` edge
   * - ``miso``
     - output
     - 1
     - SPI data out, the present register, changing on the falling
       ``sclk`` edge
   * - ``sign0``, ``sign1``, ``sign2``
     - output
     - none
     - tap signs to the core, register bits 0 to 2

3. Operating conditions
=======================

The IP is specified over the conditions below. The supply and temperature
ranges are those of the stepfir specification.

===============================  =====  =====  ====  ======
Parameter                        Min    Typ    Max   Unit
===============================  =====  =====  ====  ======
vdd, vdd_drv, vdd_clk            1.62   1.80   1.98  V
vdd_drv against vdd              -0.36  0      0     V
vdd_clk against vdd              0      0      0     V
Temperature                      -40    27     125   C
Clock frequency                         1.2          GHz
Clock source, open-circuit sine         0.632        V peak
Clock source impedance                  50           ohm
din and sign levels              0             vdd   V
Load, rf_p to rf_n                      100          ohm
Stopped clock, 27 C and below                  5     us
===============================  =====  =====  ====  ======

3.1 Supplies
------------

``vdd`` and ``vdd_drv`` may each sit anywhere in 1.62 to 1.98 V, with
``vdd_drv`` at or below ``vdd``: it may lie up to 0.36 V below ``vdd``, and
not above it. The final-stage gates swing between ``vss`` and ``vdd``. With
``vdd_drv`` above ``vdd``, an off final-stage pull-up keeps the difference
as gate drive and conducts, and the ``vdd_drv`` current then rises steeply
at fast, hot corners. The project has no run of that current on the present
driver, so ``vdd_drv`` above ``vdd`` lies outside the operating conditions.

The supplies apart rest on ``make crossed`` (run E), which ran the ``fs4``
and ``prbs`` benches of the chain with one supply at 1.62 V and the other at
1.98 V, both ways, at ff 125 C and at ss -40 C. It was run on the first
drawn driver (final stage 225/810 um N/P, half the present width) and has
not been rerun on the present driver. Its results are below. Errors and
skew are on PRBS7 at 1.2 GHz, and the three stress columns are the
final-stage terminal figures of section 4. The two rows with ``vdd`` at
1.62 V and ``vdd_drv`` at 1.98 V are outside the operating conditions
above; they are kept as the record of that run.

=========  =======  ===========  ======  =========  ==========  ================  ===============  =================  ===============
Corner     vdd (V)  vdd_drv (V)  Errors  Skew (ps)  Pout (dBm)  Stress PRBS7 (V)  Stress fs/4 (V)  Forward PRBS7 (V)  Errors, 1.6 GHz
=========  =======  ===========  ======  =========  ==========  ================  ===============  =================  ===============
ff, 125 C  1.62     1.98         0       7.8        16.82       2.228             1.992            0.206              no figure
ff, 125 C  1.98     1.62         0       5.8        15.20       1.849             1.634            0.197              0
ss, -40 C  1.62     1.98         0       8.3        16.67       2.270             2.020            0.304              67
ss, -40 C  1.98     1.62         0       9.1        14.92       1.983             1.648            0.332              0
=========  =======  ===========  ======  =========  ==========  ================  ===============  =================  ===============

With ``vdd_drv`` 0.36 V below ``vdd`` the first drawn driver ran without bit
errors at 1.2 GHz and at 1.6 GHz, and its output power and skew met their
rows. At ss -40 C its final stage read 1.983 V across drain and source and
0.332 V of junction forward bias on PRBS7, against the 1.98 V and 0.3 V of
the project's rows (section 4). The ``notch``, ``dsm``, ``skew`` and receiver benches
were not run with the supplies apart, and no other process corner was.
How far a supply difference moves the present driver's figures has not
been simulated.

``vdd_clk`` was fed from the same board supply as ``vdd`` in every run, and
a difference between the two is not covered.

The die carries the decoupling below (``cells/decoupling.spice``). Each
edge of a path takes about 11 pC from ``vdd`` into a final-stage gate (the
model's fit reads 13.3 to 19.1 pC over the corners of run A), and the delay
from a retimed output to its final-stage gate, 243 ps at ff_cold to 460 ps
at ss_cold (``make sndr_long``, run S), moves by 0.22 to 1.23 ps a millivolt of
``vdd`` (the model's fit, run A). So ``vdd`` carries 8 nF of gate oxide
with no series resistor, which takes that charge without moving the
supply from edge to edge and holds each edge's delay within the
``edge_spread`` rows (section 4). The undamped ``vdd_drv`` bank holds the
final stages' edge charge, so that the output level, which follows
``vdd_drv``, does not follow the data: on the long delta-sigma record
(run S) ``vdd_drv`` rippled by 36 to 45 mV peak to peak over the corners
and sign sets.

.. list-table:: On-chip decoupling.
   :header-rows: 1
   :widths: 14 56 30

   * - Supply
     - Decoupling
     - Area of gate oxide
   * - ``vdd``
     - 20 pF MIM; 400 pF of gate oxide behind 1 ohm; 8 nF of gate oxide
       with no resistor and 2 nF of MIM over it
     - 1.01 mm2 (0.96 mm2 of it undamped)
   * - ``vdd_drv``
     - 100 pF MIM; 1 nF of gate oxide behind 0.5 ohm; 2 nF of gate oxide
       with no resistor and 0.5 nF of MIM over it
     - 0.36 mm2 (0.24 mm2 of it undamped)
   * - ``vdd_clk``
     - 20 pF MIM; 100 pF of gate oxide behind 4 ohm
     - 0.012 mm2

The banks take 1.38 mm2 of gate oxide in all. The undamped ``vdd`` bank and
the two ``vdd`` bond wires resonate near 70 MHz (from their values), which
the ``prbs``, ``dsm`` and ``rx_start`` runs include. The gate areas are the
devices' own (10 x 4 um each), without the spacing of a drawn bank, and
none of the banks is drawn.

3.2 Clock and data inputs
-------------------------

Every testbench drives ``clk_rf`` with a sine of 0.632 V peak behind
50 ohm, which is 0 dBm available and 316 mV peak at the pin across the
on-chip termination. No other level was run. The receiver's output ``clk``
has a duty of 46.1 to 47.7 % over the corners (run A, schematic). ``din``
is driven through 200 ohm with 40 ps edges, launched 253 ps plus half a
clock period after the rising zero crossing of the clock source. That
centres it on D0's capture edge at typical, while the insertion delay to
D0 moves from 198 to 331 ps over the corners.

3.3 Stopped clock
-----------------

With ``clk_rf`` stopped, the receiver rests low and the tree at its rails.
The retime flops keep their outputs apart only while their dynamic nodes
hold charge. On the ``hold`` bench of the drawn flop alone (run C) the
outputs stay apart for 5 us at tt, ss_cold and ff_cold, while at ss_hot
they are within 0.056 V of each other after 5 us. ``make crossed`` (run E)
showed the same collapse at every 125 C corner and at none of the -40 C
corners. Once both outputs of a flop fall, the driver's cross-couplers
fight. With the first drawn driver the stopped chain drew 37 to 88 mA from
``vdd`` (operating point at every corner, on a working copy of the
``idle`` bench, stepfir design failure log, Failures). The present
driver's cross-couplers are 1.5 to 1.65 times as wide, and this current has
not been simulated on it.

The clock may therefore stop for up to 5 us at 27 C or below. No hold time
is shown between 27 C and 125 C, and the hold bench samples only at 5 us,
so the time to collapse when hot is not known more closely. Above 27 C
``vdd`` must be taken down whenever the clock stops, until the flops get
keepers (section 10).

4. Electrical characteristics
=============================

4.1 Characteristics
-------------------

The figures in this section come from the runs below. A view of
*extracted* means that the retime flops and drivers are their extracted
layouts (the driver with its parallel fingers merged and all of Magic's
capacitance kept), the other blocks are schematics with estimated wire
loads, and every supply and ground runs through the package. Every run
below is of the present circuit unless its entry names another.

.. list-table:: Runs behind the figures.
   :header-rows: 1
   :widths: 6 60 34

   * - Run
     - Command
     - Netlists
   * - A
     - ``make check`` of ``.ci/run`` on a clean clone of commit c0d954d
       (2026-12-22, empty HOME, ``../shared`` beside it), ``signoff run``
       of ``signoff/stepfir.toml``, verdict SIGNOFF OPEN, every failure on the pending list; the chain's
       rows at a relative tolerance of 2e-3, the model bench's decks at
       ngspice's default
     - extracted
   * - B
     - the same ``make check``, ``signoff run`` of ``signoff/driver.toml``,
       verdict SIGNOFF PASS
     - drawn driver alone, Magic's flat extraction (*flat*)
   * - C
     - the same ``make check``, ``signoff run`` of
       ``signoff/retime_ff.toml``, verdict SIGNOFF OPEN
     - drawn retime flop alone, extracted
   * - D
     - ``signoff sim`` of ``combine`` on the working tree of commit
       046c4dd, tt
     - drawn driver, extracted
   * - E
     - ``make crossed``, 2026-12-20, recorded, on the first drawn driver
       (final stage at half the present width)
     - extracted
   * - F
     - ``make idle`` on the working tree of dc90006, 2026-12-21, ff_cold,
       recorded, on the first drawn driver
     - extracted
   * - S
     - ``make sndr_long``, recorded: on 3020b5f, on the snubbers alone and
       on dc90006 (2026-12-21), and on 0a11231 (2026-12-22), all on the
       first drawn driver; on d219696 (2026-12-22), the present circuit
     - extracted
   * - G
     - ``make line``, 2026-12-20, tt and ff_cold, recorded
     - schematic
   * - H
     - ``make skew200``, 2026-12-20, tt, 200 mismatch samples, recorded on
       the first cut of the design
     - schematics of the first cut

Minimum, typical and maximum are taken over the four corners of the
stepfir specification: tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 125 C),
ss_cold (ss, 1.62 V, -40 C) and ff_cold (ff, 1.98 V, -40 C), with resistors
and capacitors at their high corner for ss and low corner for ff. Typical
is tt, and a row run at typical alone gives only that figure. The limits
of the rows of the specification are the stepfir specification's (binding
rows, stretch rows). The project's own rows hold the final-stage terminals
within what the kit states for its 1.8 V models (1.95 V across drain and
source, 0.3 V of junction forward bias), taken at the specification's
highest supply of 1.98 V, and the swing of the RF pins within the clamp
rule of section 6. The receiver and tree are schematics only, so their
rows are marked schematic, although their benches load them with the
drawn retime flops. The characteristics are below.

=========================================  =============  =====  ==========  =====  =======  ===  =========
Figure                                     Limit          Min    Typ         Max    Status   Run  View
=========================================  =============  =====  ==========  =====  =======  ===  =========
**Rows of the specification**
prbs_errors, PRBS7 at 1.2 GHz (bits)       at most 0      0      0           0      met      A    extracted
pout_fs4, 1100 pattern (dBm)               at least 10    14.69  15.67       16.27  met      A    extracted
notch_7fs24 (dB)                           at least 25    57.4   58.5        63.3   met      A    extracted
skew_rise_fall, chain (ps)                 at most 25     0.75   0.92        2.40   met      A    extracted
skew_rise_fall, driver alone (ps)          at most 25     5.83   13.76       13.76  met      B    flat
skew_paths, worst of 20 samples (ps)       at most 20            3.45               met      A    extracted
supply_power, fs/4 (mW)                    at most 160           140.7              met      A    extracted
main_tt, main_corners (dBm)                at least 0.9   5.54   6.54        7.15   met      A    extracted
rx_stability, phase margin (deg)           at least 60    90.2   94.3        96.4   met      A    schematic
rx_startup (ns)                            at most 100    0.02   0.04        0.36   met      A    schematic
prbs_1g6, stretch (bits)                   at most 0             0                  met      A    extracted
drain_efficiency, stretch (%)              at least 40           45.7               met      A    extracted
sndr and model_agreement                   section 11                               met      A    model
logic and flow rows                        section 8                                met      A    RTL, flow
**Rows of the project**
retime_margin, 1.6 GHz (bits)              at most 0      0      0           69     unmet    A    extracted
retime_errors, flop alone (bits)           at most 0      0      0           0      met      C    extracted
retime_hold, flop alone (V)                at least 1.45  0.056  1.80        1.98   unmet    C    extracted
clock_idle (mV)                            at most 100    4.7    5.5         6.8    met      A    schematic
rx_gain, receiver loop gain (dB)           at least 10    17.6   19.1        20.8   met      A    schematic
drv_stress_prbs (V)                        at most 1.98   1.70   1.88        2.05   unmet    A    extracted
drv_forward_prbs (V)                       at most 0.3    0.07   0.08        0.17   met      A    extracted
drv_stress_fs4 (V)                         at most 1.98   1.64   1.83        2.02   unmet    A    extracted
drv_forward_fs4 (V)                        at most 0.3    0.02   0.03        0.05   met      A    extracted
drv_stress_dsm (V)                         at most 1.98   1.70   1.88        2.05   unmet    A    extracted
drv_forward_dsm (V)                        at most 0.3    0.07   0.08        0.18   met      A    extracted
rf_swing_low, fs/4 (V)                     at least -2    -1.54  -1.42       -1.28  met      A    extracted
rf_swing_high, fs/4 (V)                    at most 2      1.31   1.43        1.52   met      A    extracted
coil_swing_low, fs/4 (V)                   at least -2    -1.37  -1.26       -1.14  met      A    extracted
coil_swing_high, fs/4 (V)                  at most 2      1.12   1.26        1.39   met      A    extracted
coil_swing_prbs_low (V)                    at least -3.5  -2.12  -1.92       -1.72  met      A    extracted
coil_swing_prbs_high (V)                   at most 3.5    1.76   1.92        2.17   met      A    extracted
dc_block_dsm, across a DC block (V)        at most 5      2.02   2.21        2.34   met      A    extracted
dc_block_prbs, across a DC block (V)       at most 5      1.88   2.18        2.35   met      A    extracted
edge_spread_prbs (ps rms)                  at most 2      0.75   0.89        1.75   met      A    extracted
edge_spread_dsm (ps rms)                   at most 2      0.53   0.75        1.52   met      A    extracted
combiner_oob, coil current ratio           at most 2.5    2.08   2.08        2.22   see 10   A    see below
model_edges (ps rms)                       at most 1      0.45   0.45        0.60   met      A    model
sndr_sets, worst sign set (dB)             at least 55    55.18  57.04       57.04  met      A    model
**Figures held by no row**
vdd ripple, PRBS7 (mV pp)                  none           13     18          26              A    extracted
vdd_drv ripple, PRBS7 (mV pp)              none           36     45          64              A    extracted
vss bounce, PRBS7 (mV pp)                  none           44     76          135             A    extracted
vdd_drv ripple, fs/4 (mV pp)               none           9      12          15              A    extracted
vdd_drv ripple, delta-sigma (mV pp)        none           31     36          44              A    extracted
vdd_drv power, fs/4 (mW)                   none           62.0   80.8        97.1            A    extracted
vdd and vdd_clk power, fs/4 (mW)           none           43.7   59.8        73.8            A    extracted
all supplies, fs/4 (mW)                    none           105.8  140.7       170.9           A    extracted
all supplies, delta-sigma (mW)             none           100.3  131.7       163.1           A    extracted
retimed output to final-stage gate (ps)    none           243    334         460             A    extracted
rise-to-fall skew, final-stage gates (ps)  none           0.44   0.53        2.46            A    extracted
peak coil current, PRBS7 (mA)              none           26.5   28.7        31.7            A    extracted
peak coil current, delta-sigma (mA)        none           31.7   34.2        37.3            A    extracted
driver outputs, lowest, PRBS7 (V)          none           -0.09  -0.05       -0.05           A    extracted
driver outputs, highest, PRBS7 (V)         none           1.70   1.87        2.06            A    extracted
coil terminals, lowest, delta-sigma (V)    none           -2.32  -2.22       -2.01           A    extracted
coil terminals, highest, delta-sigma (V)   none           2.00   2.21        2.34            A    extracted
clock insertion delay to D0 (ps)           none           198    253         331             A    schematic
duty of clk (%)                            none           46.1   47.0        47.7            A    schematic
clk at rest, clock stopped (V)             none           0.23   0.23        0.30            A    schematic
vss_clk against vss (mV pp)                none           199    363         638             A    schematic
vdd_clk ripple (mV pp)                     none           31     34          39              A    schematic
=========================================  =============  =====  ==========  =====  =======  ===  =========

Rise-to-fall skew is the largest absolute difference, over the three paths,
between the mean delays of rising and falling differential crossings at the
driver outputs. It has two parts. One is the skew of the edges at the
final-stage gates (0.44 to 2.46 ps), which the supplies' ripple moves. The
other is a response of the combiner. PRBS7 obeys s[n] s[n-1] = -s[n+6], so
with taps 8 samples apart each transition of one path meets another path
holding a fixed level, and the back voltage through the final stage's
output resistance moves rising and falling crossings apart. The two parts
can take either sign. The driver-alone bench of run B loads the driver
with one section built from the combiner's own parts and output metal;
with the whole combiner and the other two paths the chain reads less.
``supply_power`` includes ``vdd_clk``, which shares the ``vdd`` source in
the testbench; the specification holds it at typical only, and at ff_cold
the chain draws 170.9 mW. ``rx_startup`` is the time from the supply
reaching 90 % to the next valid clock edge at the retime flops, because
the receiver starts while the supply ramps.

``combiner_oob`` comes from the ``combiner_ac`` bench, which takes the
drawn driver's on-resistance at each corner but still puts the first
drawing's 2.24 pF of driver capacitance beside C1's MIM of 1.26 pF, so
each section's C1 there is about 3.50 pF against the 5.305 pF of the
present combiner. Its figures are therefore not of the present combiner,
and the item is open (section 10).

Run A caught all three planted faults of ``signoff/stepfir.toml``. The
receiver built from standard-Vt devices brought ``rx_gain`` down to
-5.02 dB at ss_cold; the SPI bit order reversed gave 36 failures on the
logic bench; and the ``vdd_drv`` bank's multiplier with a digit lost
(600 devices for 6000) brought ``sndr_sets`` to 49.99 to 51.61 dB over the
four corners, against 55 dB. Run B caught its one planted fault, an open
finger in the drawn driver, by LVS.

``notch_7fs24`` reads 57.4 to 63.3 dB. Before the snubbers it read 74.0 to
83.3 dB on the first drawn driver, and the snubbers alone, with the
decoupling of that time, read 59.39 dB at tt (``signoff sim`` of ``notch``
on a working copy), so the fall came with the snubbers; its mechanism has
not been traced.

4.2 Unmet rows
--------------

Every row of the specification is met in run A. The rows of the project
marked unmet above are on the pending list, and section 10 gives their
causes.

4.3 Recorded runs
-----------------

The recorded runs of the design review gave the figures below. None is a
sign-off run.

.. list-table:: Figures of the recorded runs.
   :header-rows: 1
   :widths: 8 92

   * - Run
     - Result
   * - E
     - First drawn driver, not rerun on the present one. Every block worked
       at every crossed corner at 1.2 GHz, with no bit errors, rise-to-fall
       skew of at most 9.1 ps, output of at least 14.92 dBm and the retime
       clock at rest within 8 mV with the clock stopped. The supply results
       are in section 3.1 and the stopped-clock results in section 3.3. At
       ff 125 C, 40 ns after the clock stopped, ``vdd_drv`` drew -49 to
       319 uA and ``vdd`` 2.05 to 2.06 mA over the eight sign sets.
   * - F
     - First drawn driver, not rerun on the present one. At ff_cold, 150 ns
       after the clock stopped with ``din`` static,
       ``vdd_drv`` drew 1.6 to 15.2 uA over the eight sign sets (15.2 and
       14.7 uA with every tap alike, 1.6 to 1.8 uA otherwise), the bleeds
       still discharging the DC blocks and snubbers, and ``vdd`` 0.97 mA,
       mostly the receiver's self-biased stage. The snubbers add no DC
       path; before them, on 052d4d6, the figures 40 ns after the stop were
       -64 to 10 uA and 0.97 mA. Between 40 and 150 ns the load discharges
       the blocks and snubbers of the two sides against each other, with a
       time constant of about 22 ns.
   * - G
     - The line clock reached D16 first (0.5 ps) and D0 last (4.4 ps at tt,
       4.7 ps at ff_cold). Clock-to-q of the three taps was 116.6 ps at tt
       and 84.5 ps at ff_cold and agreed within 0.23 and 0.08 ps, with no
       tap errors. The delay line has not changed since.
   * - H
     - The delay sigma of paths 0, 1 and 2 was 1.41, 1.37 and 1.49 ps,
       against a budget of 3.5 ps, and the path-to-path skew 0.26 to
       6.22 ps over the 200 samples. This run is of the first cut of the
       design, before the drawn blocks and the present driver, and has not
       been repeated on the present design.

5. Driver output capacitance
============================

Each path's driver is two four-stage tapered inverter chains, one for each
side, of 6/12, 45/90, 240/600 and 900/3240 um (NMOS/PMOS width),
cross-coupled at stages 2 and 3 by a quarter of each stage. The final
stages run from ``vdd_drv`` and are about 1 ohm each at tt. Drawn, the
driver is 330 x 69 um. The chain simulates it with its parallel fingers
merged (1372 fingers into 26 devices), and the driver's own configuration
simulates the flat extraction.

The final stage is sized for the in-band SNDR. At each edge the coil
current of the moment adds to or takes from the current that charges C1,
so every edge lands according to the data's history. A final stage wide
enough that the current charging C1 stays well above the coil current
makes that history small. The first drawn driver, at half the present
final-stage width (225/810 um), read 52.6, 47.8, 48.3 and 57.6 dB of model
SNDR at tt, ss_hot, ss_cold and ff_cold against the 55 dB limit (stepfir
design failure log, Failures). The pre-drivers were rescaled with the
final stage, so that a retimed output reaches the final-stage gate in
243 ps at ff_cold to 460 ps at ss_cold (run S). The present driver's SNDR
is in section 11.

The drawn output metal is estimated at 0.36 ohm to the pull-up and
0.45 ohm to the pull-down. The estimate was worked out on the first drawing
and scaled by strap count and trunk length for the present one, not
re-measured. The extraction holds capacitance only, so the top level
carries 0.4 ohm in series with each driver output, in every chain bench
and in the model's fit.

Each section's first shunt capacitor C1 is 1/(w0 Z0) = 5.305 pF at
300 MHz for Z0 = 100 ohm, and the driver's output capacitance is part of
it. The split at typical is below, from the ``combine`` bench on the drawn
driver (run D).

=============================================  ===========  =====
Part of C1                                     Capacitance  Share
=============================================  ===========  =====
drawn driver, output high                      4.56 pF
drawn driver, output low                       3.52 pF
drawn driver, average                          4.04 pF      76 %
MIM capacitor (17.62 x 17.62 um, two units)    1.26 pF      24 %
=============================================  ===========  =====

Over the four corners of run A the model's fit read the driver's average
output capacitance as 3.59 to 4.31 pF (section 11).

6. Off-core coils and RF pins
=============================

6.1 Coils
---------

Every section needs one off-core coil. Each testbench models it as an
ideal 62.4 nH in series with 7.85 ohm, which is a Q of 15 at 300 MHz. The
coil's 117.6 ohm of reactance at 300 MHz makes up the 17.6 ohm of the
on-chip DC block and its snubber and leaves the section's 100 ohm. A coil
of lower Q, another inductance or a self-resonance near the band has not
been simulated. The requirements are below.

The DC block and the coil resonate in series. With a plain 30 pF block
the resonance sat at 116 MHz, where a path that moves alone drove 6.4 to
6.6 times the carrier's coil current per volt of drive round the other
sections through the shared summing node, and PRBS7 and the delta-sigma
stream are strong there. Each block is therefore 25.9 pF with a snubber of
55 ohm (poly) and 120 pF (MIM) across it, which is 17.6 ohm at 300 MHz as
the plain block was. The ``combiner_ac`` bench drives one path at a time
through each driver's on-resistance (read from the drawn driver at the
corner) and an output capacitance, and the row ``combiner_oob`` holds the
largest coil current per volt below 250 MHz to 2.5 times its value at
300 MHz (section 4). That bench still takes the first drawing's output
capacitance, so its figures are not yet of the present combiner (section
10). The snubber's capacitor keeps DC out of its resistor, so the combiner
adds no DC path: with the clock stopped and static data the drivers draw
only the settling of the blocks (section 4.3, run F). Its cost is the
carrier power lost in the resistor: on the first drawn driver the
snubbers took 0.44 to 1.04 dB of ``pout_fs4`` over the corners and the
drain efficiency at tt from 53.5 to 45.9 % (the ``make check`` runs on
6fad362 and dc90006). With the present driver ``pout_fs4`` reads 15.67,
14.76, 14.69 and 16.27 dBm at tt, ss_hot, ss_cold and ff_cold (run A),
4.69 dB or more above the limit, with 45.7 % drain efficiency at tt. C1
was not retuned for the snubber: block and snubber keep the plain block's
reactance at 300 MHz.

.. list-table:: Coil requirements.
   :header-rows: 1
   :widths: 50 25 25

   * - Parameter
     - Value
     - Run
   * - inductance
     - 62.4 nH
     -
   * - series resistance at 300 MHz
     - at most 7.85 ohm (Q of 15)
     -
   * - peak current, PRBS7, four corners
     - 26.5 to 31.7 mA
     - A
   * - peak current, delta-sigma stream, four corners
     - 31.7 to 37.3 mA
     - A
   * - peak current, PRBS7, supplies crossed, first drawn driver, before
       the snubbers
     - 40.3 to 56.1 mA
     - E

Each coil connects as below. The design carries an estimated pad
capacitance of 200 fF on each coil pin and 300 fF on each summing node, and
the summing node's C2 is reduced by its pad.

=====================  ==========  ==========
Coil                   From        To
=====================  ==========  ==========
path 0, positive side  ``l_p0``    ``rf_p``
path 1, positive side  ``l_p1``    ``rf_p``
path 2, positive side  ``l_p2``    ``rf_p``
path 0, negative side  ``l_n0``    ``rf_n``
path 1, negative side  ``l_n1``    ``rf_n``
path 2, negative side  ``l_n2``    ``rf_n``
=====================  ==========  ==========

6.2 Clamp rule
--------------

The summing nodes ``rf_p`` and ``rf_n`` and the coil pins ``l_p0`` to
``l_n2`` swing about 0 V, because the bleeds hold the summing nodes at
ground and every section is DC-blocked. They go below ground and above the
rail. On the die they carry MIM plates, the poly bleed and pad wiring only,
and no junction. Any pad protection on them lies outside this IP and must
be a bidirectional clamp that does not conduct between -4.5 V and +4.5 V.
The extremes measured in run A are below.

.. list-table:: Extremes of the RF pins, run A.
   :header-rows: 1
   :widths: 30 30 12 12 16

   * - Pins
     - Pattern, four corners
     - Lowest
     - Highest
     - Row limit
   * - ``rf_p``, ``rf_n``
     - fs/4
     - -1.54 V
     - 1.52 V
     - -2 to 2 V
   * - ``l_p0`` to ``l_n2``
     - fs/4
     - -1.37 V
     - 1.39 V
     - -2 to 2 V
   * - ``l_p0`` to ``l_n2``
     - PRBS7
     - -2.12 V
     - 2.17 V
     - -3.5 to 3.5 V
   * - ``l_p0`` to ``l_n2``
     - PRBS7 with a 1.6 GHz clock
     - -2.18 V
     - 2.19 V
     - none
   * - ``l_p0`` to ``l_n2``
     - delta-sigma
     - -2.32 V
     - 2.34 V
     - none
   * - across a DC block, driver node less coil pin
     - PRBS7 and delta-sigma
     -
     - 2.35 V
     - 5.0 V

The rows hold the pins to 2 V on the tone and to 3.5 V on PRBS7, and the
rows ``dc_block_dsm`` and ``dc_block_prbs`` hold the voltage across each
DC-block MIM to 5.0 V. The kit installed here states no rating for the
MIM capacitor; the SkyWater SKY130 PDK documentation (Device Details, MiM
Capacitor) gives 0 to 5.0 V across the plates as the range of its models.
The delta-sigma stream
takes the coil pins to -2.32 and +2.34 V at ff_cold, and no row holds that
swing. The DC blocks and their snubbers also carry an offset of up to
VDD/2 for about 4.4 us after power-up or after a change of the mean data
level (section 9). The review estimates about 1 V of that offset, which on
top of the delta-sigma stream's 2.34 V stays inside 4.5 V. The runs from
uncharged DC blocks have not finished (section 10), so this rests on that
estimate and is not yet backed by a run. With the first drawn driver and
no snubbers, the crossed-supply runs (run E) reached -3.98 and +3.83 V at
the coil pins on PRBS7 at 1.6 GHz; they have not been rerun since.

7. Tap signs
============

A sign pin held high makes its tap negative, and held low makes it
positive. The eight sign sets give the responses below, computed from H
with ``stepfir/fir.py``. The zeros are those of s0 + s1 w + s2 w^2 with
w = exp(-j 2 pi f 8 / fs) between 0 and fs/2 = 600 MHz, and the gain at
fs/4 is s0 + s1 + s2, because w = 1 there.

=================  ==  ==  ==  ======================================  ============
Register bits 2:0  s0  s1  s2  Zeros between 0 and 600 MHz (MHz)       Gain at fs/4
=================  ==  ==  ==  ======================================  ============
000                \+  \+  \+  50, 100, 200, 250, 350, 400, 500, 550    3
001                \-  \+  \+  none                                    1
010                \+  \-  \+  25, 125, 175, 275, 325, 425, 475, 575    1
011                \-  \-  \+  none                                    -1
100                \+  \+  \-  none                                    1
101                \-  \+  \-  25, 125, 175, 275, 325, 425, 475, 575    -1
110                \+  \-  \-  none                                    -1
111                \-  \-  \-  50, 100, 200, 250, 350, 400, 500, 550    -3
=================  ==  ==  ==  ======================================  ============

Bit 0 of the register is ``sign0`` and bit 2 is ``sign2``. A negative gain
is the carrier inverted. With every tap alike the notches nearest the
carrier are at fs/4 plus and minus 50 MHz, and with the middle tap alone
of the other sign they are at fs/4 plus and minus 25 MHz with a carrier
gain of 1. Where the outer taps differ (s0 = -s2) H has no zero on the
unit circle. Its magnitude then runs from 1 at multiples of 75 MHz, the
carrier among them, up to the square root of 5 at 37.5 MHz plus multiples
of 75 MHz, so those sets give no notch.

The logic bench of run A wrote every set over SPI into the model fitted at
typical. Each set's fs/4 output came within 0.01 dB of its gain above, and
every zero of the table lay 117.3 dB or more below the fs/4 output on the
model. On transistors only the set with every tap positive has had its
notch measured (``notch_7fs24``, section 4).

8. Control logic
================

8.1 Register and protocol
-------------------------

``stepfir_ctrl`` holds the three tap signs in one register written over
SPI. The register map is below.

====  ==========  =====  =============================================
Bits  Name        Reset  Function
====  ==========  =====  =============================================
7:3   reserved           write 0, read as 0
2     ``sign2``   0      sign of the tap at delay 16, 1 for negative
1     ``sign1``   0      sign of the tap at delay 8, 1 for negative
0     ``sign0``   0      sign of the tap at delay 0, 1 for negative
====  ==========  =====  =============================================

The port is SPI mode 0 (CPOL = 0, CPHA = 0). A frame is 8 bits, MSB first,
sent while ``cs_n`` is low, and ``mosi`` is sampled on the rising edge of
``sclk``. The register loads on the 8th rising edge. Bits after the 8th are
ignored, and a frame that ends before the 8th rising edge changes nothing.
``miso`` shifts out the present register MSB first. Its first bit is valid
once ``cs_n`` falls, and it changes on each falling edge of ``sclk``, so a
frame reads back the register that it replaces. ``rst_n`` low clears the
register at once, with every tap positive.

::

    cs_n  ~~~~\_______________________________________________________/~~~~~
    sclk  __________/~~\__/~~\__/~~\__/~~\__/~~\__/~~\__/~~\__/~~\__________
    mosi  -------< b7 >< b6 >< b5 >< b4 >< b3 >< b2 >< b1 >< b0 >-----------
    miso  -----<  r7  >< r6 >< r5 >< r4 >< r3 >< r2 >< r1 >< r0 >-----------
                                                              ^ register loads

The timing is below, at the block's pins. It is the budget of an SPI
master that launches ``mosi`` on the falling ``sclk`` edge and samples
``miso`` on the rising edge.

.. list-table:: SPI timing.
   :header-rows: 1
   :widths: 56 22 22

   * - Parameter
     - Min
     - Max
   * - ``sclk`` period
     - 20 ns
     -
   * - ``mosi`` change after falling ``sclk``
     - 0 ns
     - 5 ns
   * - ``cs_n`` low to first rising ``sclk``
     - 10 ns
     -
   * - ``miso`` valid ahead of rising ``sclk``, for the master's setup and
       return path
     - 5 ns
     -
   * - ``miso`` held after rising ``sclk``
     - 1 ns
     -
   * - ``sign0`` to ``sign2`` settled after the 8th rising ``sclk``
     -
     - 20 ns

Recovery and removal of ``cs_n`` and ``rst_n`` against ``sclk`` are not
timed, so both must change while ``sclk`` is low.

The flow timed the routed block at the slow (ss, 100 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) Liberty of the sky130hd cells with a 5 % derate and
0.2 ns of setup and 0.05 ns of hold uncertainty on ``sclk`` (run A). The
worst setup slack is 3.049 ns, at the slow corner, and the worst hold slack
0.158 ns, at the fast corner. The routed block has no routing or antenna
violation.

8.2 Sign changes
----------------

The sign outputs act on the retime flops' sign select at once, without
regard to the 1.2 GHz clock. A sign change can therefore disturb the output
for one or two clock cycles. For a stream whose mean is not half scale, a
sign change also moves the mean level of its path, and the DC blocks take
about 4.4 us to settle (section 9).

8.3 Rows
--------

The logic is held by five rows of the specification, all met in run A.
The self-checking bench (``benches/logic.sv`` in Verilator) writes every
sign set over SPI into the model fitted at typical, reads it back, and
checks each set's fs/4 output against its gain in section 7 within 1 dB
and every zero of the set at least 25 dB down. It reported no failure. The reset
test (``benches/logic_reset.sv`` in Icarus) resets the block with its
inputs unknown and at each level, and found no unknown output and no wrong
reset value over 4 outputs at 120 points and 8 read-back bits in 8 resets.
The flow (``scripts/flow.sh``) takes the RTL through the stock
OpenROAD-flow-scripts for sky130hd into a 60 x 60 um die and gives the
slacks of section 8.1.

9. Power-up
===========

The one power-up run is ``rx_start`` (run A), which ramps ``vdd`` and
``vdd_clk`` together from 0 V in 1 us with the clock running, and carries
the receiver, the tree and the drawn retime flops. The receiver starts
while the supply ramps and gives a valid clock at the retime flops 0.02 to
0.36 ns after the supply reaches 90 %. Its loop has a phase margin of 90.2
to 96.4 degrees. The order of ``vdd_drv`` against ``vdd`` and a ramp
without the clock have not been run. Because ``vdd_drv`` may not exceed
``vdd`` (section 3.1), ``vdd_drv`` should rise with or after ``vdd`` and
fall with or before it.

The clock should run by the time ``vdd`` is up. Without a clock the retime
flops have no defined state, and the operating point of the stopped chain
has both outputs of each flop at one level, where the drivers'
cross-couplers fight (section 3.3).

At power-up the DC blocks are uncharged, so the coil pins and summing nodes
start with an offset of up to VDD/2. The 10 kohm bleeds discharge the
438 pF of DC blocks and snubbers on each side in about 4.4 us (10 kohm
times 438 pF; 0.9 us before the snubbers), and the same offset follows any
change of the mean data level. This time is estimated from those values. The chain benches start with the DC blocks at
their mean charge and the retime flops at complementary outputs, and do not
simulate it.

``rst_n`` low sets every tap positive, which is the set that every chain
bench uses. Until the register is written, the output is H with every tap
positive.

10. Open items
==============

Every item that is not met is on the pending list, ``signoff/pending``,
which ``make check`` prints. The items are below, with their figures in
run A or C where those runs give one.

.. list-table:: Open items.
   :header-rows: 1
   :widths: 24 50 26

   * - Item
     - Reason
     - Best figure
   * - ``stepfir:spec:drv_stress_prbs``
     - At ff_cold only. The node rises above the 1.98 V rail while the coil
       current returns into ``vdd_drv`` through the on pull-up: on the
       delta-sigma stream the worst node read 2.065 V with the die's
       ``vdd_drv`` at 1.999 V, that is 19 mV of ringing on the rail and
       66 mV across the pull-up and its metal. A stage that holds more
       than 1.98 V (stacked or thick-oxide) is needed.
     - 2.05 V at ff_cold; 1.88 V at tt
   * - ``stepfir:spec:drv_stress_fs4``
     - Same cause, at ff_cold only.
     - 2.02 V at ff_cold
   * - ``stepfir:spec:drv_stress_dsm``
     - Same cause, at ff_cold only.
     - 2.05 V at ff_cold; 1.88 V at tt
   * - ``stepfir:spec:retime_margin``
     - The drawn retime flop's slow path through ``d_b``, ``dp`` and ``x``
       carries too much wire for 1.6 GHz at ss_cold. Five floorplans
       brought the flop alone to 64 errors, and about 20 % less wire on
       those nets is still needed.
     - 69 errors at ss_cold, 0 elsewhere
   * - ``retime_ff:spec:retime_hold``
     - With the clock stopped low, ``z`` floats in both halves of the flop
       and leaks high within 5 us at 125 C. Keepers drawn three ways each
       gave 32 bit errors at ss_cold at 1.2 GHz, and they wait for a
       floorplan with a shorter ``dp`` and ``x`` path.
     - 0.056 V at ss_hot
   * - ``combiner_ac_cout``
     - The ``combiner_ac`` bench, which gives ``combiner_oob`` and
       ``combiner_ac.png``, still puts the first drawing's 2.24 pF of
       driver capacitance beside C1's MIM, which is now 1.26 pF for the
       present driver's 4.04 pF. Each section's C1 there is about 3.50 pF
       against 5.305 pF, so its figures are not of the present combiner.
     - none for the present combiner
   * - ``uncharged_blocks``
     - The ``dsm`` and ``prbs`` runs at ff_cold from uncharged DC blocks
       (``make uncharged``) have not finished; two ``dsm`` runs were
       stopped after 42 and 50 CPU-minutes, cause not found. Until they
       run, the clamp rule of section 6.2 rests on an estimate of the
       block offset.
     - none
   * - ``model_cpu``
     - The model bench, with its planted fault, adds about an hour of CPU
       to ``make check``, against a tenth (about 10 CPU-minutes) allowed:
       the chain deck, the two fit decks and the model runs at each corner,
       all run again by the fault.
     - about 610 s for the chain deck a corner
   * - ``runtime``
     - ``make check``'s CPU time fell by a ratio of 1.36 against the 1.5
       aimed at, measured on the first drawn driver with the run before
       the cuts (commit 5c3eba7) and the run after them started together,
       each on four of the machine's eight cores. The time left is in the
       simulated time that the rows need and in the fs/4 pattern run again
       by ``notch`` and the model bench. The attempts are in the README
       (section 9) and the failure log.
     - 9529 against 7002 CPU-seconds (commit 3e5d97f); run A took
       6253 CPU-seconds and 1154 s of ``.ci/run`` on eight cores alone
   * - ``shared_runs``
     - signoff runs every bench's own simulations and lets no bench read
       another's results, so the ``fs4`` deck's pattern runs again in
       ``notch`` and in the model bench (a ``tool:`` item).
     - 824 s of the 6186 s of ngspice analysis of commit 3e5d97f (README,
       section 9)
   * - ``signoff_view``
     - signoff's tables say "met on the schematic" for every row of
       ``signoff/stepfir.toml``, although its netlists hold the extracted
       retime flops and driver (a ``tool:`` item). This datasheet names
       the view of each figure.
     - none

11. Model
=========

``model/stepfir_model.sv`` is a real-number SystemVerilog model of the
chain, run in Verilator. On every clock edge it takes one bit into the
line, forms the three path bits with their signs, and schedules each
side's switch edge. Over each sample period it solves, in 32 trapezoidal
steps, the combiner (the driver nodes with C1 and the driver's drain, the
DC blocks and coil pads, the snubbers, the coil currents, the summing
nodes, the bleeds and the load) and the die's ``vdd``, ``vdd_drv`` and
``vss`` with their bond-wire currents and damped banks. A switch is a
pull-up and a pull-down, each ``i_sat tanh(g v / i_sat)``, blended along a
linear ramp whose mean over a step is integrated exactly, so an edge keeps
its real time. The pull-up's drive follows ``vdd_drv`` and the
pull-down's follows ``vdd``. An edge moves by the fitted delay per volt of
the die's ``vdd`` over its pre-driver window and draws the pre-drivers'
edge charge from ``vdd``. README section 5 describes the model and its fit
in full.

The ``model`` bench fits the model at each corner from the configured
netlists, with the drawn retime flop and driver extracted: the driver's
output capacitance and saturation currents, a small-signal sweep of the
package and decoupling, and the chain's own receiver, tree and delay line
ahead of one retime flop and driver per tap, one path into resistors and
two into C1 with +20 and -20 mA at the output. It then runs the whole
chain on 72 samples of the fs/4 pattern and 200 samples of the delta-sigma
stream, and the model on the same bits. ``model_agreement`` compares the
fs/4 power, and ``model_edges`` is the rms difference of the differential
driver-output crossings of the last 192 samples once the mean of each path
and edge kind is removed. The model also runs on PRBS7, on 65536 samples
of the -6 dBFS tone of a fourth-order fs/4 bandpass delta-sigma modulator
(``sndr``, within 2.5 MHz of the carrier), and on 16384 samples of the same
stream in each of the eight sign sets (``sndr_sets``, the worst set). The
model's figures from run A are below.

====================================  ===========  =====  ======  =======  =======
Figure                                Limit        tt     ss_hot  ss_cold  ff_cold
====================================  ===========  =====  ======  =======  =======
sndr (dB)                             at least 55  60.03  58.79   58.75    59.70
sndr_sets, worst sign set (dB)        at least 55  57.04  55.18   56.96    56.67
model_agreement (dB)                  at most 1    0.054  0.066   0.055    0.053
model_edges (ps rms)                  at most 1    0.45   0.46    0.60     0.53
fs/4 output, model (dBm)                           15.62  14.70   14.63    16.22
fs/4 output, transistors (dBm)                     15.67  14.76   14.69    16.27
rise-to-fall skew, PRBS7, model (ps)               2.86   3.53    2.38     1.38
====================================  ===========  =====  ======  =======  =======

Every row is met at every corner. The worst sign set is (s0, s1, s2) =
(+, +, -) at tt, ss_hot and ff_cold and (+, -, -) at ss_cold, and the two
sets with every tap alike read 59.4 dB or more. The model's PRBS7 skew is
within 2.1 ps of the transistors' (section 4), and above it at every
corner but ss_cold.

The fitted parameters are below (run A). Switch times count from the
capturing clock edge and are those of the positive side.

=====================================  =====  ======  =======  =======
Parameter                              tt     ss_hot  ss_cold  ff_cold
=====================================  =====  ======  =======  =======
pull-up resistance (ohm)               1.42   1.68    1.69     1.22
pull-down resistance (ohm)             1.25   1.72    1.23     0.86
pull-up saturation current (mA)        202    136     141      323
pull-down saturation current (mA)      159    111     106      230
driver output capacitance (pF)         3.78   3.97    4.31     3.59
switch time, rising (ps)               484    669     684      355
switch time, falling (ps)              499    690     703      362
ramp, rising (ps)                      43.3   61.7    58.4     31.3
ramp, falling (ps)                     37.9   52.2    53.5     28.8
pre-drivers' edge charge (pC)          16.9   14.9    13.3     19.1
delay per mV of vdd, rising (ps)       -0.41  -0.71   -1.14    -0.22
delay per mV of vdd, falling (ps)      -0.43  -0.73   -1.23    -0.23
=====================================  =====  ======  =======  =======

The transistors themselves are run on one circular 2048-sample period of
the same modulator's tone by ``make sndr_long``, the whole chain with the
drawn blocks extracted, with the model fitted at the same corner in the
same run on the same stream. The records on commit d219696, whose circuit
is the present one (``doc/records/sndr_long.txt``, run S), are below, with
the same bench on 0a11231, the first drawn driver.

======================================  =====  ======  =======  =======
In-band SNDR within 2.5 MHz (dB)        tt     ss_hot  ss_cold  ff_cold
======================================  =====  ======  =======  =======
transistors, all taps positive          63.49  62.29   60.50    61.75
edge-timed square wave from crossings   66.09  63.09   60.04    64.49
model on the same stream                61.23  59.88   60.80    60.85
transistors, first drawn driver         58.91  56.45   53.53    62.15
======================================  =====  ======  =======  =======

At ss_cold the eight sign sets read 55.70 (tap 0 negative), 57.48 (tap 1),
56.17 (taps 1 and 2), 59.06 (tap 2), 56.67 (taps 0 and 2), 57.38 (taps 0
and 1), 60.50 (none) and 60.64 dB (all) on transistors, and 55.99 to
61.46 dB on the model beside them, 2.5 dB apart at most (set 110). Both
aims of the long record, 60 dB with every tap positive and 55 dB in every
sign set, are met on these records.

The retime clock's jitter, estimated from ``.noise`` at the trip point
over the edge slope (``make jitter``, ``doc/records/jitter.txt``), is
29.4 fs rms at tt and 57.4 fs at ss_hot, and costs no measurable in-band
SNDR on the delta-sigma stream (within 0.02 dB). On the delta-sigma
stream at ff_cold the chain draws 74.8 mW from ``vdd`` and 88.3 mW from
``vdd_drv`` for 7.15 dBm of tone, a drain efficiency of 5.9 % against
the fs/4 pattern's (``signoff sim`` of ``dsm`` at ff_cold on the working
tree of 046c4dd).

``make spectrum`` on the working tree of 052d4d6 (2026-12-21), on the
first drawn driver before the snubbers, with the model of that time, and
not rerun since, repeats the
same fits and runs the model on 262144 samples at each corner with every
tap positive and for every sign set at typical, and on a tone pattern at
every zero of every sign set. Its in-band SNDR is below, from
``doc/records/spectrum.txt``.

=====================  =====  ======  =======  =======
Record                 tt     ss_hot  ss_cold  ff_cold
=====================  =====  ======  =======  =======
+++, 262144 samples    62.1   58.1    58.3     68.3
=====================  =====  ======  =======  =======

At typical the eight sign sets read 57.0 dB (++-) to 63.0 dB (---) on the
long record. The sets whose gain at fs/4 is 1 give 9.5 dB less output
than those whose gain is 3, as the magnitude of H says. Every zero of every set lies more
than 190 dB below the all-positive fs/4 output in the model, which is the
floor of its arithmetic because its three paths are identical; the
transistors' notch is the ``notch_7fs24`` row of section 4.

.. image:: plots/spectrum_fs4.png
   :alt: model output spectrum of the delta-sigma tone

``spectrum_fs4.png``, the model's output spectrum for the -6 dBFS tone on
262144 samples at typical, whole band and within 10 MHz of the carrier
(the model of 052d4d6 on the first drawn driver, make spectrum).

.. image:: plots/notches.png
   :alt: notch responses of the sign sets

``notches.png``, ``|H|/3`` of the sign sets and the model's tone patterns at
every multiple of 25 MHz, with the gain of the set ++- divided out (the
model of 052d4d6, make spectrum).

12. Plots
=========

The plots below are in ``doc/plots``.

.. image:: plots/fs4_tt.png
   :alt: driver outputs and differential output on the fs/4 pattern

``fs4_tt.png``, the outputs of path 0's driver and the differential output
on the fs/4 pattern with every tap positive at typical, drawn by
``scripts/plots.py`` from the records of run A at tt (extracted; the
script was run on that run's records after it, outside ``make plots``).

.. image:: plots/prbs_tt.png
   :alt: PRBS7 eye at the differential driver outputs of the three paths

``prbs_tt.png``, the PRBS7 eye at the differential driver outputs of the
three paths at typical, from the same run and script (extracted).

.. image:: plots/combiner_ac.png
   :alt: coil current per volt of drive against frequency, one path driven

``combiner_ac.png``, the coil current of path 0 per volt of its own drive,
over its value at 300 MHz, from 1 to 600 MHz at the four corners, with the
``combiner_oob`` limit of 2.5 below 250 MHz; from the ``combiner_ac``
records of run A and the same script. The bench behind it still takes the
first drawing's output capacitance (2.24 pF against the present 4.04 pF
beside 1.26 pF of MIM), so the curves are not of the present combiner
(section 10).

.. image:: plots/layout_driver.png
   :alt: layout of the drawn driver

``layout_driver.png``, the drawn driver (330 x 69 um), from ``make plots``
(``scripts/layout_png.py`` on the layout of ``make layout``, commit
c0d954d).

.. image:: plots/layout_retime_ff.png
   :alt: layout of the drawn retime flop

``layout_retime_ff.png``, the drawn retime flop (32.0 x 14.0 um), from
``make plots`` (``scripts/layout_png.py`` on the layout of
``make layout``).

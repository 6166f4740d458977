# stepfir

stepfir is a single-bit RF DAC and switching driver for SKY130 with an
embedded semi-digital FIR filter. A one-bit stream at fs = 1.2 GS/s runs
down a TSPC delay line. Taps at 0, 8 and 16 samples are retimed by
differential TSPC flops on one clock edge and drive three tapered inverter
chains, which a combiner of lumped quarter-wave pi-sections sums into a
100 ohm differential load. The response is H(z) = s0 + s1 z^-8 + s2 z^-16
with tap signs set by three pins, so the 300 MHz carrier (fs/4) passes with
a gain of 3 and notches fall at fs/4 - 50 MHz and fs/4 + 50 MHz.

## 1. Block diagram

```
clk_rf -[50R]-> clock_rx -> clock_tree --+--------------------+      (vdd_clk, vss_clk)
                                         | clk_line           | clk_retime (matched star)
din ---------> delay_line (D0..D16, D17) +-> tap0  -> retime_ff -> driver --+
                                             tap8  -> retime_ff -> driver --+-> combiner -> rf_p, rf_n
                                             tap16 -> retime_ff -> driver --+      |   ^
               sign0..2 ---------------------------> (sign select)                 v   |
                                                              l_p0..l_n2 -> off-core coils
```

Each block is one hand-written SPICE subcircuit in `cells/`. The retime
flop and the driver are also drawn, by one Magic Tcl script each in
`layout/`, and the chain simulates their extracted netlists. The coils of
the combiner are off the die. Each coil runs from a core terminal
(`l_p0` to `l_n2`, the DC-block end of its section) back to `rf_p` or
`rf_n`, and `benches/coils.spice` models them as 62.4 nH with a series
7.85 ohm (Q = 15 at 300 MHz).

What the benches share is written once: the chip's bond wires in
`benches/package.spice`, the top level's decoupling and banks in
`cells/decoupling.spice`, the parts of one combiner section (C1, DC block,
C2) and the driver's output metal in `cells/combiner.spice`, one coil in
`benches/coils.spice`, a driver input as the load of a retime flop output
in `benches/driver_input.spice`, and the supply, clock buffer and loads of
one retime flop in `benches/flop_fixture.spice`. The benches that load a
driver alone (`driver`) and the model's fit decks take those same parts.

The receiver and clock tree sit on supply pads of their own (`vdd_clk`,
`vss_clk`). The receiver's input is a sine referred to board ground, and
on the core's ground the drivers' bounce moved the clock edges by 22 ps
from cycle to cycle.

## 2. Results

The full characteristics, with minimum, typical and maximum over the
corners, the sign sets, the register map and the open items, are in the
datasheet, `doc/datasheet.rst`. The table below holds every row of the
specification with its figure at each corner, from the `signoff run` of
`make check` in `.ci/run` on a clean clone of commit c0d954d (2026-12-22,
empty HOME, `../shared` beside it; verdict SIGNOFF OPEN, every failure on
the pending list). The retime flops and drivers are their extracted
layouts (the driver with its fingers merged), the other blocks are
schematics with estimated wire loads, and every supply and ground runs
through the package. The chain's rows run at a relative tolerance of
2e-3. The model rows are the real-number model fitted in the same run to
the extracted blocks, and its agreement is against the whole chain's fs/4
and delta-sigma runs inside the `model` bench at each corner. The
driver-alone row is from the `signoff run` of `signoff/driver.toml` in the
same `make check` (verdict SIGNOFF PASS), on Magic's flat extraction, with
the combiner's own section parts and output metal on the driver.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|-----|-------|----|--------|---------|---------|-------|
| prbs_errors (bits), extracted | at most 0 | 0 | 0 | 0 | 0 | `prbs` |
| pout_fs4 (dBm), extracted | at least 10 | 15.67 | 14.76 | 14.69 | 16.27 | `fs4` |
| notch_7fs24 (dB) | at least 25 | 58.5 | 63.3 | 60.3 | 57.4 | `notch` |
| skew_rise_fall (ps), extracted | at most 25 | 0.92 | 1.45 | 2.40 | 0.75 | `prbs` |
| skew_rise_fall (ps), driver alone into one section | at most 25 | 13.76 | 5.83 | 6.77 | 8.18 | `driver` |
| skew_paths (ps), worst of 20 samples | at most 20 | 3.45 | | | | `skew` |
| supply_power (mW) | at most 160 | 140.7 | | | | `fs4` |
| sndr (dB), model | at least 55 | 60.03 | 58.79 | 58.75 | 59.70 | `model` |
| model_agreement (dB) | at most 1 | 0.054 | 0.066 | 0.055 | 0.053 | `model` |
| main_tt, main_corners (dBm) | at least 0.9 | 6.54 | 5.60 | 5.54 | 7.15 | `dsm` |
| rx_stability (deg) | at least 60 | 94.3 | 93.1 | 90.2 | 96.4 | `rx_loop` |
| rx_startup (ns) | at most 100 | 0.04 | 0.05 | 0.36 | 0.02 | `rx_start` |
| prbs_1g6 (bits), stretch | at most 0 | 0 | | | | `prbs` at 1.6 GHz |
| drain_efficiency (%), stretch | at least 40 | 45.7 | | | | `fs4` |
| logic_bench (failures) | at most 0 | 0 | | | | `logic` |
| logic_reset (unknown outputs) | at most 0 | 0 | | | | `logic_reset` |
| flow_setup, flow_hold (ns), slow and fast corners, 5 % derate | at least 0 | 3.049, 0.158 | | | | `flow` |
| flow_routed (violations) | at most 0 | 0 | | | | `flow` |

`supply_power` is held at typical only; the same bench reads 114.6, 105.8
and 170.9 mW at ss_hot, ss_cold and ff_cold. All four planted faults were
caught: the receiver built from standard-threshold devices (`rx_gain`,
-5.02 dB of loop gain at ss_cold), the SPI bit order reversed
(`logic_bench`, 36 failures), the `vdd_drv` bank's multiplier with a digit
lost (`sndr_sets`, 49.99 to 51.61 dB over the four corners), and an open
final-stage finger in the driver's drawing (`lvs` of `driver.toml`).

The rows of the project's own are below, from the same run (the retime
flop alone from `signoff/retime_ff.toml`, verdict SIGNOFF OPEN). The
final-stage drain-source rows at ff_cold, the 1.6 GHz row and the
stopped-clock hold row are not met and are listed in `signoff/pending`
with their cause and attempts. The kit states its 1.8 V models valid up to
1.95 V across drain and source and for 0.3 V of junction forward bias. The
specification runs them at up to 1.98 V, so the rows hold the final stage
to 1.98 V.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|-----|-------|----|--------|---------|---------|-------|
| retime_margin (bits), 1.6 GHz | at most 0 | 0 | 0 | 69 | 0 | `prbs` |
| retime_errors (bits), flop alone | at most 0 | 0 | 0 | 0 | 0 | `retime` |
| retime_hold (V), flop alone, clock stopped 5 us | at least 1.45 | 1.80 | 0.06 | 1.62 | 1.98 | `hold` |
| clock_idle (mV), clock stopped | at most 100 | 5.5 | 4.7 | 4.7 | 6.8 | `clock` |
| rx_gain (dB), receiver loop gain at its bias point | at least 10 | 19.1 | 19.7 | 20.8 | 17.6 | `rx_loop` |
| drv_stress_prbs (V) | at most 1.98 | 1.88 | 1.70 | 1.79 | 2.05 | `prbs` |
| drv_forward_prbs (V) | at most 0.3 | 0.08 | 0.08 | 0.17 | 0.07 | `prbs` |
| drv_stress_fs4 (V) | at most 1.98 | 1.83 | 1.64 | 1.65 | 2.02 | `fs4` |
| drv_forward_fs4 (V) | at most 0.3 | 0.03 | 0.02 | 0.04 | 0.05 | `fs4` |
| drv_stress_dsm (V) | at most 1.98 | 1.88 | 1.70 | 1.80 | 2.05 | `dsm` |
| drv_forward_dsm (V) | at most 0.3 | 0.08 | 0.08 | 0.18 | 0.07 | `dsm` |
| rf_swing_low, rf_swing_high (V), fs/4 | -2 to 2 | -1.42, 1.43 | -1.28, 1.31 | -1.29, 1.32 | -1.54, 1.52 | `fs4` |
| coil_swing_low, coil_swing_high (V), fs/4 | -2 to 2 | -1.26, 1.26 | -1.14, 1.12 | -1.15, 1.14 | -1.37, 1.39 | `fs4` |
| coil_swing_prbs_low, _high (V) | -3.5 to 3.5 | -1.92, 1.92 | -1.86, 1.86 | -1.72, 1.76 | -2.12, 2.17 | `prbs` |
| dc_block_dsm (V), across a DC-block MIM | at most 5 | 2.21 | 2.11 | 2.02 | 2.34 | `dsm` |
| dc_block_prbs (V), across a DC-block MIM | at most 5 | 2.18 | 1.88 | 1.97 | 2.35 | `prbs` |
| edge_spread_prbs (ps rms), extracted | at most 2 | 0.89 | 1.18 | 1.75 | 0.75 | `prbs` |
| edge_spread_dsm (ps rms), extracted | at most 2 | 0.75 | 1.06 | 1.52 | 0.53 | `dsm` |
| combiner_oob (coil current ratio), see below | at most 2.5 | 2.08 | 2.14 | 2.09 | 2.22 | `combiner_ac` |
| model_edges (ps rms), model against transistors | at most 1 | 0.45 | 0.46 | 0.60 | 0.53 | `model` |
| sndr_sets (dB), model, worst of the eight sign sets | at least 55 | 57.04 | 55.18 | 56.96 | 56.67 | `model` |

`combiner_oob` is met as the bench stands, but the `combiner_ac` bench
still puts the first drawing's 2.24 pF of driver output capacitance beside
C1's 1.26 pF of MIM, about 3.50 pF of C1 against the present 5.305 pF, so
its figures are not of the present combiner; the item is listed in
`signoff/pending` (`combiner_ac_cout`).

The same run printed the figures below, which no row holds.

| Figure | tt | ss_hot | ss_cold | ff_cold | Bench |
|--------|----|--------|---------|---------|-------|
| `vdd` ripple, PRBS7 (mV peak to peak) | 18 | 13 | 13 | 26 | `prbs` |
| `vdd_drv` ripple, PRBS7 (mV peak to peak) | 45 | 38 | 36 | 64 | `prbs` |
| `vss` bounce, PRBS7 (mV peak to peak) | 76 | 44 | 56 | 135 | `prbs` |
| `vdd_drv` ripple, fs/4 (mV peak to peak) | 12 | 10 | 9 | 15 | `fs4` |
| `vdd_drv` ripple, delta-sigma (mV peak to peak) | 36 | 31 | 31 | 44 | `dsm` |
| `vdd_drv` power, fs/4 (mW) | 80.8 | 66.0 | 62.0 | 97.1 | `fs4` |
| `vdd` and `vdd_clk` power, fs/4 (mW) | 59.8 | 48.6 | 43.7 | 73.8 | `fs4` |
| all supplies, delta-sigma (mW) | 131.7 | 108.0 | 100.3 | 163.1 | `dsm` |
| retimed output to final-stage gate (ps) | 334 | 452 | 460 | 243 | `prbs` |
| rise-to-fall skew at the final-stage gates (ps) | 0.53 | 0.44 | 2.46 | 0.77 | `prbs` |
| peak coil current, PRBS7 (mA) | 28.7 | 26.9 | 26.5 | 31.7 | `prbs` |
| peak coil current, delta-sigma (mA) | 34.2 | 31.7 | 31.8 | 37.3 | `dsm` |
| driver outputs lowest and highest, PRBS7 (V) | -0.05, 1.87 | -0.05, 1.70 | -0.09, 1.79 | -0.08, 2.06 | `prbs` |
| coil terminals lowest and highest, delta-sigma (V) | -2.22, 2.21 | -2.10, 2.07 | -2.01, 2.00 | -2.32, 2.34 | `dsm` |
| clock insertion delay to D0 (ps) | 253 | 331 | 308 | 198 | `clock` |
| duty of the receiver output `clk` (%) | 47.0 | 46.1 | 47.7 | 47.1 | `clock` |
| `clk` at rest with the clock stopped (V) | 0.23 | 0.23 | 0.30 | 0.25 | `clock` |
| `vdd_clk` ripple (mV peak to peak) | 34 | 32 | 31 | 39 | `clock` |

The rise-to-fall skew at the driver outputs is mostly the pattern term of
the combiner, not edge asymmetry. PRBS7 (x^7 + x^6 + 1) obeys
s[n] s[n-1] = -s[n+6], so with taps 8 samples apart every transition of
path 2 meets path 1 holding its bit of two samples earlier at one fixed
level, and that back voltage moves rising and falling crossings apart. The
same term, through the coil current that each edge meets while it charges
C1, sets the in-band SNDR, which is why the final stage is as wide as it
is (failure log). The rest is the supplies' ripple moving the pre-drivers,
seen as the skew at the final-stage gates.

The in-band SNDR on transistors is below, beside the model's. `make
sndr_long` (`doc/records/sndr_long.txt`) runs the whole chain, with the
drawn blocks extracted, on one circular 2048-sample period of the
delta-sigma stream; the model beside each run is fitted at that corner in
the same run and runs the same stream. The records of the present circuit
are on commit d219696, whose circuit is that of c0d954d; the records of
the first drawn driver, with its decoupling, are on 0a11231.

| In-band SNDR within 2.5 MHz (dB), all taps positive | tt | ss_hot | ss_cold | ff_cold |
|------------------------------------------------------|----|--------|---------|---------|
| transistors, d219696 | 63.49 | 62.29 | 60.50 | 61.75 |
| edge-timed square wave, d219696 | 66.09 | 63.09 | 60.04 | 64.49 |
| model beside, d219696 | 61.23 | 59.88 | 60.80 | 60.85 |
| transistors, first drawn driver (0a11231) | 58.91 | 56.45 | 53.53 | 62.15 |
| ideal three-tap FIR, the 2048-sample stream | 80.20 | 80.20 | 80.20 | 80.20 |

In every sign set at ss_cold (d219696) the transistors read 55.70 dB
(set 100, tap 0 negative), 57.48 (010), 56.17 (011), 59.06 (001), 56.67
(101), 57.38 (110), 60.50 (000) and 60.64 dB (111), against 55.99 to
61.46 dB for the model beside them; the largest difference between the two
is 2.5 dB (set 110). The `vdd_drv` ripple on these records is 36 to 45 mV
peak to peak.

The receiver starts while the supply ramps, so the start-up figure is the
time from the supply reaching 90 % to the next valid clock edge.

The recorded runs of the design review gave the results below. None of
them has been rerun on the present driver except `make sndr_long` above.

| Run | Result | Record |
|-----|--------|--------|
| `make idle`, ff_cold, working tree of dc90006, first drawn driver | `vdd_drv` current from 1.6 to 15.2 uA 150 ns after the clock stops, every sign set, the bleeds still discharging the DC blocks and snubbers (the snubbers add no DC path; -64 to 10 uA 40 ns after the stop before them, on 052d4d6); 0.97 mA from `vdd`, mostly the receiver's self-biased stage, the same as before the 4 nF bank | `doc/records/idle.txt` |
| `make line`, tt and ff_cold, delay line unchanged since | clock reaches D16 first (0.5 ps) and D0 last (4.4 and 4.7 ps), clock-to-q of the three taps within 0.23 and 0.08 ps | `doc/records/line.txt` |
| `make skew200`, tt, 200 mismatch samples, first cut | mean delay sigma of 1.41, 1.37 and 1.49 ps for paths 0, 1 and 2 (budget 3.5 ps) | `doc/records/skew200.txt` |
| `make crossed`, first drawn driver (225/810 um) | every block worked at every crossed corner at 1.2 GHz: no bit errors, rise-to-fall skew at most 9.1 ps, output at least 14.9 dBm, the receiver and tree at rest within 8 mV with the clock stopped; the final-stage terminal rows missed with `vdd_drv` at 1.98 V, the 1.6 GHz row missed at ss -40 C with `vdd` at 1.62 V (67 errors) and its run at ff 125 C with `vdd` at 1.62 V stopped with `Timestep too small` at 98.7 of 98.7 ns, and the retime flops' outputs collapsed with the clock stopped at every 125 C corner | `doc/records/crossed.txt` |
| `make spectrum`, working tree of 052d4d6, model of the first drawn driver | see section 5 | `doc/records/spectrum.txt` |

The skew200 record is of the first cut, and the idle, crossed and spectrum
records are of the first drawn driver.

## 3. Ports

The ports of the top level `stepfir` are listed below. Every supply and
ground pad is bonded with one wire, which the benches model as 1 nH and
0.2 ohm.

| Port | Direction | Pads | Description |
|------|-----------|------|-------------|
| `clk_rf` | input | 1 | 1.2 GHz sine, 0 dBm from 50 ohm, terminated on chip to `vss_clk` |
| `din` | input | 1 | one-bit stream, CMOS levels |
| `sign0`, `sign1`, `sign2` | input | 1 each | tap signs, low for a positive tap |
| `rf_p`, `rf_n` | output | 1 each | summing nodes, 100 ohm differential load |
| `l_p0` to `l_p2`, `l_n0` to `l_n2` | RF | 1 each | DC-block end of each section, one off-core coil to `rf_p` or `rf_n` |
| `vdd` | supply | 2 | delay line, retime flops, driver pre-stages |
| `vdd_drv` | supply | 4 | final driver stages |
| `vdd_clk` | supply | 1 | clock receiver and tree |
| `vss` | supply | 6 | ground of the core and drivers |
| `vss_clk` | supply | 1 | ground of the clock receiver, tree and input termination |

The supplies take 1.62 to 1.98 V, with `vdd_drv` at or below `vdd` (up
to 0.36 V below it). The final-stage gates swing only to `vdd`, so with
`vdd_drv` above `vdd` an off final-stage pull-up keeps the difference as
gate drive and conducts, and the `vdd_drv` current rises steeply at fast,
hot corners; the project has no run of that current on the present
driver, so that case is outside the operating conditions (datasheet,
section 3.1). The crossed-corner runs with `vdd_drv` 0.36 V below `vdd`
were made on the first drawn driver and are not repeated on the present
one. `vdd_clk` was only run equal to `vdd`. Every ground pad is bonded to one
board ground.

With the clock input stopped, the receiver and tree rest low. The retime
flops keep their outputs apart only while their dynamic nodes hold: for
5 us at tt, ss_cold and ff_cold, but not at 125 C, where both outputs of
each flop fall within 5 us and the driver's cross-couplers then draw tens
of milliamperes from `vdd`. The `hold` bench looks only at 5 us, so the
time to collapse is not known more closely. Until the flops get keepers
(listed as pending), a system that stops the clock while hot must also
take `vdd` down.

The summing nodes and coil terminals swing about 0 V, since the bleed
resistors hold the summing nodes at ground and every section is DC-blocked.
They carry MIM plates, the poly bleed and pad wiring only. Any pad
protection on them is outside this IP and must be a bidirectional clamp that
does not conduct within plus or minus 4.5 V. The summing nodes reach
plus or minus 1.55 V, and the coil terminals plus or minus 2.1 V on PRBS7
and 2.35 V on the delta-sigma stream at ff_cold (3.2 and 4.15 V before the
snubbers). The DC blocks and their snubbers also carry an offset of up to
VDD/2 for about 4.4 us after power-up or a change of the mean data level
(10 kohm bleeds on 438 pF a side, estimated).

## 4. Blocks

The blocks are listed below with the choices that set their figures.

| Block | Design |
|-------|--------|
| `clock_rx` | 50 ohm `res_generic_po` termination, 1 pF MIM coupling, self-biased LVT inverter with a 22 kohm poly feedback resistor, one LVT squaring inverter. LVT devices keep gain at ss, 1.62 V, -40 C, where standard devices have no overdrive at the trip point. The squaring inverter's NMOS is 1.75 times the input stage's ratio, so it trips below the input stage's rest level: a stopped clock leaves `clk` low (0.23 to 0.31 V) and the tree at its rails, at a cost of 2 to 5 points of duty. |
| `clock_tree` | one shared inverter, a line branch into the delay line's clock spine and 18 flops (about 206 fF), and a retime branch into a star of three equal wires to the drawn retime flops (about 115 fF), sized so that the retime clock arrives between D16 and D0, within 2.5 ps of each, at every corner |
| `tspc_ff` | nine-transistor rising-edge TSPC flop with a static output inverter |
| `delay_line` | D0 to D16 and a dummy D17, every output carrying a 10 fF tap wire and either a retime flop input or its replica with the drawn flop's input wiring, clock spine of 17 RC segments fed at the D17 end |
| `retime_ff` | sign and data inverters, four transmission gates, two mirrored TSPC halves on one clock, so `qp` = `d` XOR `sign` and `qn` is its complement. Drawn, 32.0 x 14.0 um. |
| `driver` | two four-stage tapered chains (6/12, 45/90, 240/600, 900/3240 um N/P), cross-coupled at stages 2 and 3 by a quarter of each stage, final stage on `vdd_drv`, interdigitated final stages in guard rings. The final stage is wide enough that the current charging C1 at an edge stays well above the coil current of the moment, which sets the in-band SNDR; it has twice the width of the first drawing, about 1 ohm at tt, and the pre-drivers were rescaled so that the retimed output reaches the final-stage gate in 460 ps at ss_cold. Drawn, 330 x 69 um. |
| `combiner` | per side three sections of C1 (1.26 pF of MIM with the driver's 4.04 pF), a 25.9 pF DC block with a snubber of 55 ohm (poly) and 120 pF (MIM) across it and an off-core coil, the three C2 (5.3 pF each) at the summing node, a 10 kohm `res_high_po` bleed to `vss`; 0.4 ohm of drawn output metal between each driver and its section. The snubber damps the series resonance of block and coil (116 MHz without it), where a path moving alone drove 6.5 times the carrier's coil current round the other sections, to about 2.1 times; its capacitor keeps DC out of it, and block and snubber are the plain 30 pF block's 17.6 ohm at 300 MHz. |
| `decoupling` | 20 pF of MIM on each of `vdd` and `vdd_clk`, 100 pF on `vdd_drv`, damped banks of gate-oxide capacitance, 400 pF behind 1 ohm on `vdd`, 1 nF behind 0.5 ohm on `vdd_drv` and 100 pF behind 4 ohm on `vdd_clk`; undamped, 8 nF of gate oxide and 2 nF of MIM over it on `vdd` (0.96 mm2 of gate), which hold the pre-drivers' per-edge delay spread within 2 ps rms, and 2 nF of gate oxide and 0.5 nF of MIM on `vdd_drv` (0.24 mm2), which hold its ripple near 40 mV peak to peak |
| `stepfir` | the chain above with its decoupling |

The damping resistors are close to sqrt(L/C) of their bank and bond
wires, so the package resonance has a Q near 1. Without them the drivers'
edges (up to three C1 charged at once) rang the supplies by 0.5 to 0.66 V
and the data history moved the edges.
The undamped `vdd` bank
takes the pre-drivers' edge charge, about 11 pC an edge (the model's fit
reads 13.3 to 19.1 pC from the driver's `vdd` pin over the corners in the
run of section 2), which a damping
resistor would stand in the way of (failure log); with the `vdd` bond
wires it resonates near 70 MHz. The undamped `vdd_drv` bank holds the
final stages' edge charge, so that the output level, which follows
`vdd_drv`, does not follow the data.

The drawn driver's output path has about 0.36 ohm of metal to the pull-up
and 0.45 ohm to the pull-down (squares and vias, in a comment at the end of
`layout/driver.tcl`, worked out on the first drawing and scaled by strap
count and trunk length for the present one, not re-measured). The
extraction holds capacitance only, so the top level carries 0.4 ohm in
series with each driver output, and every chain bench simulates it at
every corner, as does the model's fit.

The driver's output capacitance is absorbed into the first shunt capacitor
of its section. The `combine` bench on the drawn driver at typical
(`signoff sim` on the working tree of commit 046c4dd) reads 4.56 pF with
the output high and 3.52 pF low, 4.04 pF on average. The driver therefore
supplies 76 % of the 5.305 pF of C1, and the MIM capacitor the other
1.26 pF. The first drawing, at half the final-stage width, supplied 2.24 pF
(42 %).

The chain simulates the drawn driver with its parallel fingers merged
(`scripts/merge_fingers.py` on `signoff extract`, 1372 fingers into 26
devices, all of Magic's capacitance kept), because the flat netlist ran
40 to 50 times slower than the schematic. The driver's own configuration
simulates the flat netlist.

## 5. Model

`model/stepfir_model.sv` is a real-number SystemVerilog model of the
chain. On every clock edge it takes one bit into the line, forms the three
path bits with their signs, schedules each side's switch edge, and solves
the combiner and the supplies over the sample period in 32 trapezoidal
steps. Its 34 states are the combiner's (driver nodes with C1 and the
driver's drain, DC blocks and coil pads, snubbers, coil currents, summing
nodes, bleeds and load) and the die's `vdd`, `vdd_drv` and `vss` with their
bond-wire currents and damped banks. Every combiner capacitor returns to
the die's `vss`. A switch is a pull-up and a pull-down, each
`i_sat tanh(g v / i_sat)`, blended along a linear ramp whose mean over a
step is integrated exactly, so an edge keeps its real time. The pull-up's
drive follows `vdd_drv` and the pull-down's follows `vdd`, each by its
fitted slope. An edge waits until its pre-driver window has passed, then
moves by the fitted delay per volt of the die's mean `vdd` over that
window, and draws the pre-drivers' edge charge from `vdd`. Steps in which a
switch moves are taken in parts, because the driver node's time constant
(5 to 10 ps) is shorter than the step. It runs in Verilator, and
`model/stepfir_model_tb.sv` feeds it a stream from a file.

The `model` bench fits the model at each corner through signoff's
configured netlists, from the blocks alone:

- `benches/model_caps.sp`: the driver's output capacitance and saturation
  currents, and the combiner's capacitors.
- `benches/model_supply.sp`: a small-signal sweep of the package and
  decoupling, read from `benches/package.spice` and
  `cells/decoupling.spice`, to which the bond wires, the direct bank and
  the damped bank of each rail are fitted.
- `benches/model_fit.sp`: the chain's own receiver, tree and delay line
  ahead of one retime flop and driver per tap, one path into resistors
  (on-resistance, ramps, switch times, the pre-drivers' window and edge
  charge) and two into C1 with +20 and -20 mA at the output. The
  saturation currents are set so that the crossing moves between the two
  load currents as the transistors' does (review C3). The deck runs again
  with both board supplies 30 mV lower for the supply slopes.

It then runs the whole chain (`benches/model_chain.sp`) on 72 samples of
the fs/4 pattern and 200 samples of the delta-sigma stream, and the model on
the same bits. The fs/4 power gives `agreement_db`. Each differential
driver-output crossing of the last 192 samples is matched with the
model's, and `edge_rms_ps` is the rms difference once the mean of each
path and edge kind is removed, because the model's time origin is its own
clock edge rather than the chain's receiver and tree; the removed offsets
are printed (`edge_offset_*`). The model also runs on PRBS7
(`skew_rf_ps`), on 65536 samples of the fourth-order bandpass modulator's
-6 dBFS tone (`sndr_db`, within 2.5 MHz of the carrier), and on 16384
samples of the same stream in each of the eight sign sets
(`sndr_set_*_db`, worst `sndr_sets_worst_db`). The fitted parameters are
printed (`fit_*`). `tests/cases/model_fit_*.txt`, which the model's tests
and the logic bench read, are the fits of the model bench at each corner on
the present driver (working tree of d219696); each file names its run.

`tests/test_model.py` holds the model's known answers: a clean stream reads
at least 75 dB, rising edges 15 ps late and 15 ps early read the numpy SNDR
of `tests/test_sndr.py` within 1 dB, an ideal switch into a lossless
combiner gives the ideal 3 x 2 x (2/pi) x vdd x 50/100 peak within 0.3 dB,
the model's PRBS7 skew with each corner's fit is within 3 ps of the `prbs`
bench's, and a missing, garbled or short fit file stops the model with a
message naming it.

`make spectrum` runs the same fits at the four corners, then the model on
262144 samples at each corner and for every sign set at typical, and on
tone patterns at every zero of every sign set. Its record is
`doc/records/spectrum.txt` and it writes `doc/plots/spectrum_fs4.png` and
`doc/plots/notches.png`. On the working tree of 052d4d6, on the first
drawn driver before the snubbers, with the model of that time, and not
rerun since, it read 62.1,
58.1, 58.3 and 68.3 dB in-band SNDR at tt, ss_hot, ss_cold and ff_cold on
262144 samples, and 57.0 to 63.0 dB over the eight sign sets at typical.

## 6. Control logic

`rtl/stepfir_ctrl.sv` holds the three tap signs in an SPI register (mode
0, 8-bit frames, MSB first, bits 2 to 0 = `sign2`, `sign1`, `sign0`,
loaded on the 8th rising `sclk` of a frame, read back on `miso` in the same
frame), reset asynchronously by `rst_n` to all positive. `benches/logic.sv`
writes every sign set over SPI around the model (fitted at typical), reads
it back, and checks the fs/4 gain of each set against |H|/3 within 1 dB and
the depth of every zero of the set at 25 dB. `benches/logic_reset.sv`
resets it in Icarus with its inputs unknown and at each level.
`scripts/flow.sh` takes it through OpenROAD-flow-scripts for sky130hd at a
50 MHz `sclk` and times the routed block at the slow and fast Liberty with
a 5 % derate.

## 7. Tools

The project needs these tools on the path:

- `signoff`, the sign-off command of this design flow. Its last line is the
  verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
  failure is on the pending list in `signoff/pending`.
- ngspice 45, Magic, KLayout and Netgen, and the SKY130 PDK under
  `$PDK_ROOT`.
- Verilator 5 for the model and the logic bench, Icarus Verilog for the
  reset test, and Yosys and OpenROAD with OpenROAD-flow-scripts under
  `$FLOW_HOME` for the control logic's flow.
- Python 3 with numpy, scipy, pytest, matplotlib and pydsm (the Python port
  of Schreier's Delta-Sigma Toolbox, which builds once Debian's
  `libopenblas-dev` is installed). `make` sets up the Python environment
  and stops at once, naming the command, when `libopenblas-dev` is missing.
  `.ci/run` installs it.

## 8. Use

`make` writes the data streams, draws the layouts, and runs the whole
chain at typical (`prbs`, `fs4`, `notch`, `dsm`), then prints a table of
its figures.

`make check` is the test command. It builds the streams and layouts from
source, then runs pytest and `signoff run` on each configuration in
`signoff/` (`driver` and `retime_ff` on one core each, `stepfir` on every
core) side by side, prints their logs (also kept in `build/check/`) with
the CPU and wall time of each configuration and the analysis time of every
ngspice deck, and prints `signoff/pending`.

`make layout` draws both blocks into `build/layout/` and writes the
driver's finger-merged netlist. `make plots` writes the pictures of the
drawn blocks, `doc/plots/layout_retime_ff.png` and
`doc/plots/layout_driver.png`, with `scripts/layout_png.py`, and runs
`prbs` and `fs4` at typical for `doc/plots/prbs_tt.png` (the PRBS7 eye at
the driver outputs) and `doc/plots/fs4_tt.png`, and `combiner_ac` at the
four corners for `doc/plots/combiner_ac.png` (coil current per volt of one
path's drive against frequency), with `scripts/plots.py`. The committed
three were drawn by the same script from the records of the `make check`
of section 2 (c0d954d), run on them after it; the `combiner_ac` plot
carries that bench's stale driver capacitance (section 2).
`make spectrum` is described in section 5. The plots in `doc/plots/` name
the run that made them. The recorded runs of the design review are
`make idle`, `make skew200`, `make line` and `make crossed`. Their last
outputs are kept in `doc/records/`.

`make sndr_long` is the judge of the in-band SNDR on transistors. It runs
the whole chain, with the drawn blocks extracted, on one circular
2048-sample period of the delta-sigma stream (its last 256 samples ahead of
it) for each corner of `CORNERS` and each sign set of `SIGNS`, each pair on
one core of its own, for example
`make sndr_long CORNERS=ss_cold SIGNS="000 011"` (defaults: the four
corners, all taps positive). A sign set is three digits, tap 0 first, and a
digit of 1 makes its tap negative (pin `sign<k>` high). Each run prints the
transistors' in-band SNDR within 2.5 MHz of the carrier (and the same with
the window 8 samples earlier), the SNDR of the edge-timed square wave
rebuilt from each path's measured driver-output crossings (the timing error
alone, `edge_sndr_db`), the in-band error density and the density within
5 MHz at fs/4 - 50 MHz and fs/4 + 50 MHz (dBc/Hz), the rms spread of each
driver output's crossings about the clock grid, the supply ripple, the
ideal three-tap FIR's figure on the same stream, and the model on the same
stream with fits made at that corner in the same run, with the difference.
It stays outside `make check`, and adds each run to
`doc/records/sndr_long.txt` under `SNDR_LABEL`, with its CPU time and any
failure. One run takes about 50 CPU-minutes.

`make jitter` estimates the retime clock's jitter at tt and ss_hot from a
`.noise` run of the receiver and tree held at their trip point, and its
cost in in-band SNDR on the delta-sigma stream (`doc/records/jitter.txt`).
`make uncharged` runs `dsm` and `prbs` at ff_cold with the DC blocks
starting uncharged (`doc/records/uncharged.txt`); it has not finished yet
(section 10).

## 9. Run time

The `make check` of section 2 (c0d954d, the present circuit), in
`.ci/run` on this machine's eight cores with nothing beside it, took
1154 s of `.ci/run` and 6253 CPU-seconds (pytest 139 s, `driver.toml`
335 s, `retime_ff.toml` 247 s, `stepfir.toml` 5532 s). The other runs of
this section were made on the first drawn driver, before the final stage
was widened. In it, *run A* is the `make check` on a clean clone of
dc90006 (2026-12-21, `.ci/run`) and *run R* the `.ci/run` on a clean
clone of 2135576 (2026-12-21); neither is the run of section 2.

`make check` runs pytest and the three configurations side by side. The
chain's configuration takes every core (`signoff run -j` with the
machine's core count) and the two drawn blocks' configurations one core
each, so the machine is never held at two or three times its cores. Each
configuration's log closes with its CPU time from the kernel (user and
system, every child process included) and its wall time, then the
analysis time of each ngspice deck (`scripts/cputime.py`). ngspice's
analysis time is elapsed time: a deck that shares its core reads longer
than its CPU time (16 copies of one deck on the eight cores read 41 s
each against 23 s of CPU).

### Before and after, side by side

This machine's speed moves from one run to the next: the same before
commit read 15951 CPU-seconds in the first comparison (below) and 10071
and 9529 CPU-seconds in the two pairs, all on 2026-12-21. So the ratio is taken from runs
made at the same time. Each pair is two `.ci/run`, each on a clean clone
with `../shared` beside it and an empty HOME, started 75 s apart on this
machine (eight cores) on 2026-12-21, *before* pinned to cores 0 to 3 and
*after* to cores 4 to 7 (`taskset`; `nproc` then gives each four cores).
*Before* is commit 5c3eba7 with only the CPU-time lines of `make check`
added to its Makefile, so each of its configurations ran signoff's
default jobs on its four cores. In pair 1 *after* is commit 3d43598, the
design and solver settings of run A, and read the same
figures as run A to the last digit; in pair 2 it is commit 3e5d97f, with
the chain at a relative tolerance of 2e-3 and one Verilator build of the
model for all of its runs (below).

| Configuration | Pair 1 before | Pair 1 after | Pair 2 before | Pair 2 after |
|---------------|---------------|--------------|---------------|--------------|
| pytest | 134 s (390 s) | 171 s (306 s) | 123 s (340 s) | 160 s (266 s) |
| `signoff/driver.toml` | 734 s (526 s) | 436 s (691 s) | 748 s (529 s) | 416 s (651 s) |
| `signoff/retime_ff.toml` | 397 s (312 s) | 382 s (627 s) | 361 s (280 s) | 363 s (529 s) |
| `signoff/stepfir.toml` | 8806 s (3013 s) | 7548 s (2538 s) | 8298 s (2823 s) | 6063 s (2138 s) |
| all of `make check`, CPU | 10071 s (168 min) | 8537 s (142 min) | 9529 s (159 min) | 7002 s (117 min) |
| `.ci/run`, wall | 3120 s | 2655 s | 2945 s | 2254 s |

CPU time, with the configuration's wall time in brackets (the drawn
blocks' configurations take one core each beside the chain's four jobs,
so their wall time is longer after than before).

The CPU time fell by a ratio of 1.18 in pair 1 and 1.36 in pair 2,
against the 1.5 aimed at, so `runtime` stays in `signoff/pending`. The
earlier comparison, which read 1.41 to 1.94 (below), set after-runs
against one before-run made while the machine ran about 1.6 times slower.
The two pairs' before-runs differ by 5 %, the spread left between pairs
made an hour and a half apart. pytest gained one test after pair 2 (the
shared model build, about 23 CPU-seconds). On a two-core machine pair 2's
117 CPU-minutes would take about an hour, inside CI's two hours.

The commit after pair 2 runs the model bench's decks at ngspice's default
tolerance again (below); in pair 1 those decks took 240 s more analysis
time than in pair 2, so with them pair 2's ratio would read about 1.31.

Wall time: pair 2's *after* took 2254 s (37.6 minutes) of `.ci/run` on
its four cores. On all eight cores alone, `.ci/run` on a clean clone of
2135576 (the model's decks at the default tolerance again; run R) took 1270 s (21.2 minutes) and 6593 CPU-seconds (pytest 164 s,
`driver.toml` 371 s, `retime_ff.toml` 322 s, `stepfir.toml` 5736 s) on
this machine, ending at 23:15 UTC on 2026-12-21, with no run of the
before commit beside it, so it gives no ratio. The last such run of the
design of run A (9e78774, the old tolerance) took 2078 s (34.6 minutes)
here, ending at 19:32 UTC the same day, and the CI service reported
1838 s (30.6 minutes) for its whole run of that commit.

What is left of the time is known. Of the 6186 s of ngspice analysis of
pair 2's *after*, `dsm` took 1604 s, `prbs` 1003 s at 1.2 GHz and 432 s at
1.6 GHz, `skew` 740 s (20 samples), `notch` 640 s, `fs4` 440 s, `clock`
369 s, `rx_start` 346 s, the `model` bench's decks 342 s and the same
decks in the planted fault 256 s; beside them each model run of 65536
samples of the delta-sigma stream takes about 32 s, eight of them. In the
locked order of the rows the four `dsm` runs start after the 37 runs ahead
of them, and the planted faults then run with a third of the cores each
(signoff's choice). The fs/4 pattern of `fs4` runs again as the first half
of `notch` and as the model bench's chain deck at every corner, and in
the model's fault: signoff runs each bench's own simulations and lets no
bench read another's (a `tool:` item in `signoff/pending`). The cuts left
would lose coverage or accuracy (failure log): a 256-sample delta-sigma
stream hid the final-stage extremes, `fs4` over 60 periods read the coil
pins before they had settled, `skew` over 32 periods has no window for the
third path, device bypass under-counts the supply current, and a looser
tolerance moves the edges further.

### The solver's tolerance

The chain's rows now run at `reltol=2e-3` (ngspice's default is 1e-3),
and the model bench's decks at the default. On the first 80 periods of
`dsm` at tt, against a run at 1e-4, the gate and flop-output crossings
scatter by 0.49 ps rms about their offset (0.39 ps at 1e-3), and the deck
takes 18 to 23 % less time (failure log, with the other settings tried).
Run through every bench at tt on working copies (`signoff sim`, the retime
flops and driver extracted as in run A, the model's rows the model fitted
to them), and against a run at 1e-4 where one was made:

| Bench | Figure at tt | 1e-3 (run A) | 2e-3 | 1e-4 | Tolerance |
|-------|--------------|--------------|------|------|-----------|
| `fs4` | pout_fs4 (dBm), supply_power (mW) | 15.5909, 116.40 | 15.5901, 116.44 | 15.5917, 116.31 | 0.01 dB, 1 % |
| `fs4` | drv_stress_fs4, coil_swing_high (V) | 1.8179, 1.2729 | 1.8167, 1.2665 | 1.8194, 1.2727 | 15 mV |
| `prbs` | skew_rise_fall, edge_spread_prbs (ps) | 2.25, 0.73 | 2.37, 0.76 | 2.15, 0.72 | 0.4 ps |
| `prbs` | bit errors at 1.2 and 1.6 GHz | 0, 0 | 0, 0 | 0, 0 | equal |
| `dsm` | main_tt (dBm), drv_stress_dsm (V) | 6.4352, 1.9185 | 6.4345, 1.9105 | | 0.01 dB, 15 mV |
| `dsm` | edge_spread_dsm (ps) | 0.876 | 0.888 | | 0.4 ps |
| `skew` | path_skew, 20 samples (ps) | 0.66 to 4.64 | 0.68 to 4.76 | | 0.4 ps a sample (largest change 0.23 ps) |
| `notch` | rejection (dB) | 59.36 | 59.40 | | 6 dB |
| `model` | sndr (dB), model_agreement (dB) | 71.58, 0.0880 | 71.42, 0.0872 | 71.46, 0.0887 | kept at 1e-3 |
| `clock` | clock_idle (mV) | 5.7 | 5.4 | | 2 mV |
| `rx_start` | rx_startup (ns) | 0.40 | 0.03 | | 1 ns |

Overlaid at tt, the load's differential voltage in the last 8 ns of `fs4`
and the last 40 ns of `dsm` differs by 0.6 and 2.1 mV rms (1.3 and 6.7 mV
at most) between run A and run R, on swings of 5.4 and 3.5 V peak to peak,
and the die's `vdd` and the final-stage gates lie on top of each other.

The model's SNDR carries the solver's scatter, since the fit takes its
switch times from the chain's gate crossings: at ff_cold it read 72.47 dB
at 2e-3 against 74.26 dB at the default and 74.10 dB at 1e-4, and at
ss_cold 64.15, 64.19 and 64.80 dB. So the model bench composes its decks
with `.option reltol=1e-3` after signoff's header (`stepfir.model_bench`),
and reads run A's figures to the last digit (71.5809 dB at tt and
74.258 dB at ff_cold, `signoff sim` on a working copy), as the whole of
run R does at every corner. Over all four corners run R reads every other
row within the tolerances above of run A (as pair 2's *after* does), the
largest changes being: notch_7fs24 57.54 to 57.24 dB at ff_cold,
skew_rise_fall 2.79 to 2.97 ps at ss_hot, edge_spread_prbs and
edge_spread_dsm 0.52 to 0.63 and 0.56 to 0.63 ps at ff_cold,
drv_stress_dsm 2.068 to 2.081 V at ff_cold (pending there before and
after), drv_stress_fs4 2.005 to 1.998 V at ff_cold (pending),
drv_forward_prbs 0.192 to 0.184 V at ss_cold, `retime_margin` 68 to 67
errors at ss_cold (pending), pout_fs4 0.0014 dB and main_tt 0.0006 dB;
the receiver's loop rows are the same, and its start-up moved from 0.40
to 0.03 ns at tt.

The model bench, its planted fault, the logic bench and pytest each built
the model with Verilator (about 18 CPU-seconds each, eleven builds in a
`make check`). `stepfir.model_run.build` now keeps one binary in
`build/model` under a digest of the command and of the sources' names and
texts, behind a lock, so the corners share one build and a changed source
(the logic's planted fault) gets its own.

### Earlier cuts

The first comparison, below, was made on this machine (eight cores)
earlier on 2026-12-21, one run at a time, as `.ci/run` on a clean clone
with `../shared` beside it and an empty HOME.
*Before* is commit 5c3eba7 with only the CPU-time lines of `make check`
added to its Makefile, so each of its configurations ran with signoff's
default of eight jobs. *After* was run three times on the same design:
on commit 6fad362 (then the run of section 2), and on commits d090c94 and
65f3cb4, which change only documents and comments; the three read the
same figures to the last digit.

| Configuration | Wall before | Wall after, three runs | CPU before | CPU after, three runs |
|---------------|-------------|------------------------|------------|-----------------------|
| pytest | 316 s | 222, 263, 155 s | 185 s | 165, 192, 119 s |
| `signoff/driver.toml` | 518 s | 679, 764, 515 s | 1063 s | 513, 560, 393 s |
| `signoff/retime_ff.toml` | 215 s | 581, 710, 464 s | 547 s | 445, 527, 347 s |
| `signoff/stepfir.toml` | 2805 s (rows 2182 s, faults 620 s) | 2099, 1846, 1428 s (rows 1607, 1518, 1126 s; faults 490, 294, 301 s) | 14157 s | 10206, 9604, 7350 s |
| all of `make check` | | | 15951 s (266 min) | 11329, 10883, 8209 s (189, 181, 137 min) |
| `.ci/run` | 2963 s (49.4 min) | 2244, 2023, 1535 s (37.4, 33.7, 25.6 min) | | |

Against the one run before, the CPU time fell by ratios of 1.41, 1.47
and 1.94; the three runs of one design spread by a factor of 1.38 in CPU
time. Run side by side, the design of run A (these cuts, with the
snubbers, the `vdd` bank and the `combiner_ac` bench added since) read
1.18 (pair 1 above). The
side-by-side runs of single decks below, old beside new at the same load,
measure each cut.

The analysis time of the decks of `signoff/stepfir.toml`, summed over
their runs, is below (elapsed, so the before column also carries the
sharing of the cores by three configurations of eight jobs each).

| Bench | Runs | Before | After | Change |
|-------|------|--------|-------|--------|
| `dsm` | 4 | 3968 s | 3003 s | none |
| `prbs`, 1.2 and 1.6 GHz | 8 | 3112 s | 1884 s | cap 10 to 20 ps |
| `skew` | 20 | 1911 s | 1483 s | cap 10 to 20 ps, 48 to 40 periods, window 24 to 16 periods |
| `notch` | 4 | 1393 s | 867 s | 96 to 72 periods a pattern, window 48 to 24 periods |
| `fs4` | 4 | 881 s | 548 s | none |
| `model`, its fit and chain decks | 8 | 618 s | 747 s | fit deck capped at 5 ps, not 2 ps; chain deck beside the fit decks and the model's build |
| `clock` | 4 | 717 s | 514 s | none |
| `rx_start` | 4 | 784 s | 576 s | none |
| `rx_loop` | 4 | 13 s | 10 s | margin measured only where the loop has gain |
| fault `driver_nmos_half` (`model`) | 8 | 590 s | 506 s | as `model` |
| fault `rx_standard_vt` | 4 | 586 s (`rx_start`) | 16 s (`rx_loop`) | aimed at the receiver's gain row |

The drawn driver's bench fell from 1476 s to 451 s of analysis over its
four corners, with KLU on the flat extraction, and the retime flop's two
benches from 372 s to 199 s.

Each change was held to the figures it may move, at tt, before (run of
5c3eba7) and after (run of 6fad362). The tolerance stated is the one each
figure was checked against.

| Bench | Figure at tt | Before | After | Tolerance |
|-------|--------------|--------|-------|-----------|
| `prbs` | bit errors, 1.2 and 1.6 GHz | 0, 0 | 0, 0 | equal |
| `prbs` | skew_rise_fall (ps) | 3.00 | 3.14 | 0.4 ps |
| `prbs` | drv_stress_prbs (V), coil peak (mA) | 2.019, 50.47 | 2.019, 50.50 | 15 mV, 1 % |
| `skew` | path_skew, worst of 20 samples (ps) | 5.62 | 5.59 | 0.4 ps a sample (largest change 0.36 ps) |
| `notch` | rejection (dB), fs/4 output (dBm) | 83.2, 16.3465 | 80.6, 16.3464 | 6 dB, 0.01 dB |
| `model` | sndr (dB), model_agreement (dB) | 61.61, 0.0885 | 61.66, 0.0884 | 0.1 dB, 0.01 dB |
| `clock` | clock_idle (mV), D0 delay (ps) | 6.5, 253.1 | 5.6, 253.0 | 2 mV, 1 ps |
| `rx_loop` | rx_stability (deg) | 94.35 | 94.35 | 0.1 degree |
| `rx_start` | rx_startup (ns) | 0.03 | 0.04 | 1 ns |
| `hold` | retime_hold at ss_hot (V) | 0.057 | 0.056 | 10 mV |

At the other corners the notch reads 74.0 to 83.3 dB against 78.6 to
89.4 dB (4.6 to 6.1 dB lower, still 49 dB or more above the limit), read
on a window of one period of the 7fs/24 pattern instead of two (the cause
of the difference was not traced); the model's SNDR moved by 0.05 dB or less except at
ff_cold, 68.47 against 67.71 dB, where the final stage's ramps are
shortest and the 5 ps cap of the fit moved them by up to 0.6 ps;
`retime_margin` reads 71 against 70 errors at ss_cold. The clock benches
and the retime flop's benches changed for another reason: their loads and
package now come from the shared includes of section 1, where the clock
benches had loaded each retime flop output with the first driver's stage 1
(failure log).

The snubbers, the `vdd` bank, the `combiner_ac` bench (an AC deck that
prints no analysis time; its four corners took about 40 s of wall time
under `signoff sim` alone) and the per-edge saves of `dsm` came after these
runs. Run A, `make check` on a clean clone of dc90006, took
2412 s of `.ci/run` (40.2 minutes) and 10428 CPU-seconds (174 minutes:
pytest 219 s, `driver.toml` 525 s, `retime_ff.toml` 492 s, `stepfir.toml`
9201 s), with six `make sndr_long` runs sharing the machine over its first
30 minutes. That lies inside the 137 to 189 CPU-minutes of the three runs
of the design before it, so these runs could not tell whether the CPU
time grew by more than a tenth; the pairs above stand in their place.

## 10. Open items

Every row that is not met, and every part that is not built yet, is listed
in `signoff/pending`, which `make check` prints. The design review and its
coverage are in `doc/design_review.rst`, and the failures met during design
are in `doc/failures.rst`.

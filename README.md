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

The receiver and clock tree sit on supply pads of their own (`vdd_clk`,
`vss_clk`). The receiver's input is a sine referred to board ground, and
on the core's ground the drivers' bounce moved the clock edges by 22 ps
from cycle to cycle.

## 2. Results

The full characteristics, with minimum, typical and maximum over the
corners, the sign sets, the register map and the open items, are in the
datasheet, `doc/datasheet.rst`. The table below holds every row of the
specification with its figure at each corner, from the `signoff run` of
`make check` on a clean clone of commit 052d4d6 (2026-12-21, `.ci/run`,
verdict SIGNOFF OPEN). The retime flops and drivers are their extracted
layouts (the driver with its fingers merged), the other blocks are
schematics with estimated wire loads, and every supply and ground runs
through the package. The model rows are the real-number model fitted in
the same run to the extracted blocks, and its agreement is against the
whole chain's `fs4` deck rerun inside the `model` bench at each corner.
The driver-alone row is from `signoff run signoff/driver.toml` on the
working tree of 052d4d6 with its bench's C1 made that of the combiner
(2026-12-21, verdict SIGNOFF PASS), on Magic's flat extraction.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|-----|-------|----|--------|---------|---------|-------|
| prbs_errors (bits), extracted | at most 0 | 0 | 0 | 0 | 0 | `prbs` |
| pout_fs4 (dBm), extracted | at least 10 | 16.35 | 15.08 | 15.12 | 17.26 | `fs4` |
| notch_7fs24 (dB) | at least 25 | 83.2 | 89.4 | 78.6 | 85.4 | `notch` |
| skew_rise_fall (ps), extracted | at most 25 | 3.0 | 4.6 | 4.1 | 1.6 | `prbs` |
| skew_rise_fall (ps), driver alone into one section | at most 25 | 6.9 | 10.8 | 14.4 | 13.7 | `driver` |
| skew_paths (ps), worst of 20 samples | at most 20 | 5.62 | | | | `skew` |
| supply_power (mW) | at most 160 | 118.2 | | | | `fs4` |
| sndr (dB), model | at least 55 | 61.6 | 57.9 | 58.4 | 67.7 | `model` |
| model_agreement (dB) | at most 1 | 0.09 | 0.10 | 0.10 | 0.08 | `model` |
| main_tt, main_corners (dBm) | at least 0.9 | 7.12 | 5.81 | 5.86 | 8.08 | `dsm` |
| rx_stability (deg) | at least 60 | 94.4 | 93.2 | 90.2 | 96.4 | `rx_loop` |
| rx_startup (ns) | at most 100 | 0.03 | 0.04 | 0.36 | 0.03 | `rx_start` |
| prbs_1g6 (bits), stretch | at most 0 | 0 | | | | `prbs` at 1.6 GHz |
| drain_efficiency (%), stretch | at least 40 | 53.5 | | | | `fs4` |
| logic_bench (failures) | at most 0 | 0 | | | | `logic` |
| logic_reset (unknown outputs) | at most 0 | 0 | | | | `logic_reset` |
| flow_setup, flow_hold (ns), slow and fast corners, 5 % derate | at least 0 | 3.049, 0.158 | | | | `flow` |
| flow_routed (violations) | at most 0 | 0 | | | | `flow` |

The model's own rise-to-fall skew on PRBS7 read 2.7, 3.4, 2.5 and 1.2 ps
against the transistors' 3.0, 4.6, 4.1 and 1.6 ps. Every planted fault was
caught: the receiver built from standard-threshold devices (`rx_startup`),
the driver's final NMOS at half width (`sndr`, through the model refitted
to the faulty driver), the SPI bit order reversed (`logic_bench`), and an
open final-stage finger in the driver's drawing (`lvs` of `driver.toml`).

The rows of the project's own are below, from the same run. The
final-stage terminal rows, the 1.6 GHz row and the stopped-clock hold
row are not met and are listed in `signoff/pending` with their cause and
attempts. The kit states its 1.8 V models valid up to 1.95 V across drain
and source and for 0.3 V of junction forward bias. The specification runs
them at up to 1.98 V, so the rows hold the final stage to 1.98 V.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|-----|-------|----|--------|---------|---------|-------|
| retime_margin (bits), 1.6 GHz | at most 0 | 0 | 0 | 70 | 0 | `prbs` |
| retime_errors (bits), flop alone | at most 0 | 0 | 0 | 0 | 0 | `retime` |
| retime_hold (V), flop alone, clock stopped 5 us | at least 1.45 | 1.80 | 0.06 | 1.62 | 1.98 | `hold` |
| clock_idle (mV), clock stopped | at most 100 | 6.5 | 5.8 | 5.7 | 7.7 | `clock` |
| drv_stress_prbs (V) | at most 1.98 | 2.02 | 1.86 | 1.97 | 2.16 | `prbs` |
| drv_forward_prbs (V) | at most 0.3 | 0.20 | 0.22 | 0.36 | 0.15 | `prbs` |
| drv_stress_fs4 (V) | at most 1.98 | 1.82 | 1.65 | 1.65 | 2.00 | `fs4` |
| drv_forward_fs4 (V) | at most 0.3 | 0.02 | 0.02 | 0.02 | 0.03 | `fs4` |
| drv_stress_dsm (V) | at most 1.98 | 2.08 | 1.92 | 2.06 | 2.19 | `dsm` |
| drv_forward_dsm (V) | at most 0.3 | 0.28 | 0.31 | 0.48 | 0.20 | `dsm` |
| rf_swing_low, rf_swing_high (V), fs/4 | -2 to 2 | -1.45, 1.52 | -1.29, 1.34 | -1.30, 1.35 | -1.61, 1.69 | `fs4` |
| coil_swing_low, coil_swing_high (V), fs/4 | -2 to 2 | -1.31, 1.31 | -1.14, 1.13 | -1.14, 1.14 | -1.48, 1.49 | `fs4` |
| coil_swing_prbs_low, _high (V) | -3.5 to 3.5 | -2.90, 2.88 | -2.60, 2.62 | -2.63, 2.67 | -3.21, 3.22 | `prbs` |

The same run printed the figures below, which no row holds.

| Figure | tt | ss_hot | ss_cold | ff_cold | Bench |
|--------|----|--------|---------|---------|-------|
| `vdd` ripple, PRBS7 (mV peak to peak) | 216 | 176 | 142 | 266 | `prbs` |
| `vdd_drv` ripple, PRBS7 (mV peak to peak) | 166 | 173 | 154 | 198 | `prbs` |
| `vss` bounce, PRBS7 (mV peak to peak) | 108 | 97 | 103 | 186 | `prbs` |
| `vdd_drv` ripple, fs/4 (mV peak to peak) | 105 | 95 | 81 | 125 | `fs4` |
| `vdd_drv` ripple, delta-sigma (mV peak to peak) | 187 | 177 | 162 | 209 | `dsm` |
| `vdd_drv` power, fs/4 (mW) | 80.6 | 63.0 | 61.2 | 97.9 | `fs4` |
| `vdd` power, fs/4 (mW) | 37.6 | 30.3 | 27.7 | 46.6 | `fs4` |
| rise-to-fall skew at the final-stage gates (ps) | 1.4 | 2.7 | 5.1 | 0.6 | `prbs` |
| peak coil current, PRBS7 (mA) | 50.5 | 48.3 | 49.6 | 54.7 | `prbs` |
| driver outputs lowest and highest, PRBS7 (V) | -0.14, 2.02 | -0.17, 1.86 | -0.27, 1.98 | -0.13, 2.17 | `prbs` |
| coil terminals lowest and highest, delta-sigma (V) | -3.88, 3.89 | -3.72, 3.70 | -3.80, 3.79 | -4.12, 4.15 | `dsm` |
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
C1, sets the model's in-band SNDR, which is why the driver was doubled
(failure log). The rest is the supplies' ripple moving the pre-drivers,
seen as the skew at the final-stage gates.

The receiver starts while the supply ramps, so the start-up figure is the
time from the supply reaching 90 % to the next valid clock edge.

The recorded runs of the design review gave the results below.

| Run | Result | Record |
|-----|--------|--------|
| `make idle`, ff_cold, working tree of 052d4d6 | `vdd_drv` current from -64 to 10 uA 40 ns after the clock stops, every sign set, the bleed discharging the DC blocks; 0.97 mA from `vdd`, mostly the receiver's self-biased stage | `doc/records/idle.txt` |
| `make line`, tt and ff_cold, delay line unchanged since | clock reaches D16 first (0.5 ps) and D0 last (4.4 and 4.7 ps), clock-to-q of the three taps within 0.23 and 0.08 ps | `doc/records/line.txt` |
| `make skew200`, tt, 200 mismatch samples, first cut | mean delay sigma of 1.41, 1.37 and 1.49 ps for paths 0, 1 and 2 (budget 3.5 ps) | `doc/records/skew200.txt` |
| `make crossed`, first drawn driver (225/810 um) | every block worked at every crossed corner at 1.2 GHz: no bit errors, rise-to-fall skew at most 9.1 ps, output at least 14.9 dBm, the receiver and tree at rest within 8 mV with the clock stopped; the final-stage terminal rows missed with `vdd_drv` at 1.98 V, the 1.6 GHz row missed at ss -40 C with `vdd` at 1.62 V (67 errors) and its run at ff 125 C with `vdd` at 1.62 V stopped with `Timestep too small` at 98.7 of 98.7 ns, and the retime flops' outputs collapsed with the clock stopped at every 125 C corner | `doc/records/crossed.txt` |
| `make spectrum`, working tree of 052d4d6, model | see section 5 | `doc/records/spectrum.txt` |

The skew200 record is of the first cut and the crossed record of the first
drawn driver. Neither has been rerun on the doubled driver.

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

The supplies take 1.62 to 1.98 V. `vdd` and `vdd_drv` may sit anywhere
in that range apart from each other, so they may differ by up to 0.36 V
in either sense: the crossed-corner runs at 1.62 V against 1.98 V, both
ways, at ff 125 C and ss -40 C, had no bit errors at 1.2 GHz and missed
only the final-stage terminal rows that also miss on equal supplies. Those
runs were made on the first drawn driver and are not repeated on the
doubled one.
`vdd_clk` was only run equal to `vdd`. Every ground pad is bonded to one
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
plus or minus 1.7 V, and the coil terminals plus or minus 3.2 V on PRBS7
and 4.15 V on the delta-sigma stream at ff_cold, whose long runs charge the DC blocks.
The DC blocks also carry
an offset of up to VDD/2 for about 1 us after power-up or a change of the
mean data level.

## 4. Blocks

The blocks are listed below with the choices that set their figures.

| Block | Design |
|-------|--------|
| `clock_rx` | 50 ohm `res_generic_po` termination, 1 pF MIM coupling, self-biased LVT inverter with a 22 kohm poly feedback resistor, one LVT squaring inverter. LVT devices keep gain at ss, 1.62 V, -40 C, where standard devices have no overdrive at the trip point. The squaring inverter's NMOS is 1.75 times the input stage's ratio, so it trips below the input stage's rest level: a stopped clock leaves `clk` low (0.23 to 0.31 V) and the tree at its rails, at a cost of 2 to 5 points of duty. |
| `clock_tree` | one shared inverter, a line branch into the delay line's clock spine and 18 flops (about 206 fF), and a retime branch into a star of three equal wires to the drawn retime flops (about 115 fF), sized so that the retime clock arrives between D16 and D0, within 2.5 ps of each, at every corner |
| `tspc_ff` | nine-transistor rising-edge TSPC flop with a static output inverter |
| `delay_line` | D0 to D16 and a dummy D17, every output carrying a 10 fF tap wire and either a retime flop input or its replica with the drawn flop's input wiring, clock spine of 17 RC segments fed at the D17 end |
| `retime_ff` | sign and data inverters, four transmission gates, two mirrored TSPC halves on one clock, so `qp` = `d` XOR `sign` and `qn` is its complement. Drawn, 32.0 x 14.0 um. |
| `driver` | two four-stage tapered chains (3/6, 27/54, 156/390, 450/1620 um N/P), cross-coupled at stages 2 and 3 by a quarter of each stage, final stage on `vdd_drv`, interdigitated final stages in guard rings. The final stage is wide enough that the current charging C1 at an edge stays well above the coil current of the moment, which sets the in-band SNDR. Drawn, 330 x 61 um. |
| `combiner` | per side three sections of C1 (3.07 pF of MIM with the driver's 2.24 pF), a 30 pF DC block and an off-core coil, the three C2 merged into 15.6 pF at the summing node, a 10 kohm `res_high_po` bleed to `vss` |
| `stepfir` | the chain above with 20 pF of MIM on each of `vdd` and `vdd_clk`, 100 pF on `vdd_drv`, and damped banks of gate-oxide capacitance, 400 pF behind 1 ohm on `vdd`, 1 nF behind 0.5 ohm on `vdd_drv` and 100 pF behind 4 ohm on `vdd_clk` |

The damping resistors are close to sqrt(L/C) of their bank and bond
wires, so the package resonance has a Q near 1. Without them the drivers'
edges (up to three C1 charged at once) rang the supplies by 0.5 to 0.66 V
and the data history moved the edges.

The drawn driver's output path has about 0.36 ohm of metal to the pull-up
and 0.45 ohm to the pull-down (squares and vias, in a comment at the end of
`layout/driver.tcl`, worked out on the first drawing and scaled by strap
count and trunk length for the doubled one, not re-measured). The
extraction holds capacitance only, so the top level carries 0.4 ohm in
series with each driver output, and every chain bench simulates it at
every corner, as does the model's fit.

The driver's output capacitance is absorbed into the first shunt capacitor
of its section. The `combine` bench on the drawn driver at typical
(`signoff sim` on the working tree of commit 2becfee) reads 2.49 pF with
the output high and 1.99 pF low, 2.24 pF on average. The driver therefore
supplies 42 % of the 5.305 pF of C1, and the MIM capacitor the other
3.07 pF.

The chain simulates the drawn driver with its parallel fingers merged
(`scripts/merge_fingers.py` on `signoff extract`, 1188 fingers into 26
devices, all of Magic's capacitance kept), because the flat netlist ran
40 to 50 times slower than the schematic. The driver's own configuration
simulates the flat netlist.

## 5. Model

`model/stepfir_model.sv` is a real-number SystemVerilog model of the
chain. On every clock edge it takes one bit into the line, forms the three
path bits with their signs, schedules each side's switch edge at its own
fitted time, and solves the combiner over the sample period in 32
trapezoidal steps. The combiner is written as its state equations, with
the driver nodes (C1 and the driver's drain), the DC blocks and coil pads,
the coil currents, the summing nodes, the bleeds and the load. A switch is
a pull-up and a pull-down, each `i_sat tanh(g v / i_sat)`, blended along a
linear ramp, and its mean over a step is integrated exactly, so an edge
keeps its real time. Steps in which a switch moves are taken in four parts,
because the driver node's time constant (5 to 10 ps) is shorter than the
step. It runs in Verilator; `model/stepfir_model_tb.sv` feeds it a stream
from a file.

The `model` bench fits the model at each corner from three simulations
through signoff's configured netlists: the drawn retime flop and driver
into resistors (on-resistance, ramps, the final stage's delay from gate to
switch), a second such path loaded with C1 (the saturation currents, scaled
so that the model's edge into C1 crosses mid-rail when the transistors'
does), and the whole chain on the fs/4 pattern (the final-stage gate times
of the chain itself, and the transistors' fs/4 output). It then runs the
model on the fs/4 pattern (`agreement_db`, against that chain run), on
PRBS7 (`skew_rf_ps`) and on 65536 samples of the fourth-order bandpass
modulator's -6 dBFS tone (`sndr_db`, within 2.5 MHz of the carrier). Every
figure is simulated in the run that prints it. Its figures are in the
table of section 2, and the fitted parameters of each corner are printed
by the bench (`fit_*`) and kept in `tests/cases/model_fit_*.txt`, which
the model's tests read.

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
`doc/plots/notches.png`. On the working tree of 052d4d6 it read 62.1,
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
`signoff/` (`driver`, `retime_ff` and `stepfir`) side by side, prints
their logs (also kept in `build/check/`), prints `signoff/pending`
and prints the wall time of each configuration and the CPU time of every
ngspice deck.

`make layout` draws both blocks into `build/layout/` and writes the
driver's finger-merged netlist. `make plots` writes the pictures of the
drawn blocks, `doc/plots/layout_retime_ff.png` and
`doc/plots/layout_driver.png`, with `scripts/layout_png.py`, and runs
`prbs` and `fs4` at typical for `doc/plots/prbs_tt.png` (the PRBS7 eye at
the driver outputs) and `doc/plots/fs4_tt.png`, with `scripts/plots.py`.
`make spectrum` is described in section 5. The plots in `doc/plots/` name
the run that made them. The recorded runs of the design review are
`make idle`, `make skew200`, `make line` and `make crossed`. Their last
outputs are kept in `doc/records/`.

## 9. Run time

The plan budgets 2 CPU-seconds per simulated nanosecond. `make check` in
the `.ci/run` of section 2 took 46 minutes on eight cores, almost all of
it the `stepfir.toml` configuration, which the two drawn blocks'
configurations and pytest run beside. That is over the 30 minutes aimed
at, which is listed as pending. The wall time of each configuration is
below.

| Configuration | Wall time | ngspice CPU time of its decks |
|---------------|-----------|-------------------------------|
| `signoff/driver.toml` (DRC, LVS, four corners, planted fault) | 506 s | 1484 s |
| `signoff/retime_ff.toml` (DRC, LVS, four corners of two benches) | 233 s | 390 s |
| `signoff/stepfir.toml` (every row, three planted faults) | 2627 s | 11764 s |

In `stepfir.toml` the rows took 2020 s and the three planted faults 606 s,
most of it the model's fault, which redraws the driver and reruns the
`model` bench at every corner. The `model` bench runs the whole chain's
`fs4` deck and two short fit decks through ngspice at each corner, which
the table below leaves out, builds the model with Verilator, and runs it
for about a minute. The CPU time of each deck of `stepfir.toml` is below,
with eight runs sharing the eight cores.

| Bench | Simulated | Maximum step | CPU time | Per ns |
|-------|-----------|--------------|----------|--------|
| `prbs`, 1.2 GHz | 131 ns | 10 ps | 457 to 499 s | 3.5 to 3.8 s |
| `prbs`, 1.6 GHz | 99 ns | 10 ps | 243 to 283 s | 2.5 to 2.9 s |
| `fs4` | 62 ns | 20 ps | 193 to 250 s | 3.1 to 4.0 s |
| `notch` | 2 x 81 ns | 20 ps | 306 to 388 s | 1.9 to 2.4 s |
| `skew`, per sample | 41 ns | 10 ps | 77 to 102 s | 1.9 to 2.5 s |
| `dsm` | 457 ns | 20 ps | 723 to 956 s | 1.6 to 2.1 s |
| `clock` | 50 ns | 5 ps | 139 to 162 s | 2.8 to 3.2 s |
| `rx_start` | 1.13 us, receiver, tree and retime flops | 20 ps | 160 to 203 s | 0.2 s |
| `rx_loop` | small-signal | | 2 to 4 s | |

The benches use KLU and caps of 10 or 20 ps on the time step (the failure
log gives the runs that chose them). The chain takes the driver with its
fingers merged, because Magic's flat driver ran the driver's own bench 40
to 50 times slower than its schematic.

## 10. Open items

Every row that is not met, and every part that is not built yet, is listed
in `signoff/pending`, which `make check` prints. The design review and its
coverage are in `doc/design_review.rst`, and the failures met during design
are in `doc/failures.rst`.

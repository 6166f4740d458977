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

The table below holds every row of the specification with its figure at
each corner. All figures are from the transistor schematics of every block
with estimated wire loads, in the `signoff run` of `make check` on a clean
clone (2026-12-20, verdict SIGNOFF OPEN). No block is drawn yet, so no
figure is extracted, and rows marked extracted in the specification are
judged on the schematics until the layouts exist.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|-----|-------|----|--------|---------|---------|-------|
| prbs_errors (bits) | at most 0 | 0 | 0 | 0 | 0 | `prbs` |
| pout_fs4 (dBm) | at least 10 | 15.93 | 14.49 | 14.64 | 16.97 | `fs4` |
| notch_7fs24 (dB) | at least 25 | 83.1 | 78.8 | 79.2 | 89.6 | `notch` |
| skew_rise_fall (ps) | at most 25 | 12.6 | 21.3 | 23.6 | 6.1 | `prbs` |
| skew_paths (ps), worst of 20 samples | at most 20 | 5.30 | | | | `skew` |
| supply_power (mW) | at most 160 | 87.1 | | | | `fs4` |
| main_tt, main_corners (dBm) | at least 0.9 | 6.67 | 5.20 | 5.33 | 7.78 | `dsm` |
| rx_stability (deg) | at least 60 | 94.4 | 93.1 | 91.1 | 96.5 | `rx_loop` |
| rx_startup (ns) | at most 100 | 0.27 | 0.36 | 0.36 | 0.20 | `rx_start` |
| prbs_1g6 (bits), stretch | at most 0 | 0 | | | | `prbs` at 1.6 GHz |
| drain_efficiency (%), stretch | at least 40 | 52.9 | | | | `fs4` |
| sndr (dB), model | at least 55 | not built | | | | `model` |
| model_agreement (dB) | at most 1 | not built | | | | `model` |
| logic and flow rows | | not built | | | | `logic`, `logic_reset`, `flow` |

The same run printed the figures below, which no row of the specification
holds. The swings of the summing nodes and coil terminals are held within
plus or minus 2 V by rows of the project's own.

| Figure | tt | ss_hot | ss_cold | ff_cold | Bench |
|--------|----|--------|---------|---------|-------|
| `vdd_drv` power, fs/4 (mW) | 74.1 | 56.7 | 56.6 | 90.2 | `fs4` |
| `vdd` power, fs/4 (mW) | 13.0 | 10.4 | 9.4 | 16.5 | `fs4` |
| `rf_p`, `rf_n` lowest and highest (V) | -1.41, 1.40 | -1.20, 1.21 | -1.24, 1.22 | -1.56, 1.54 | `fs4` |
| coil terminals lowest and highest (V) | -1.23, 1.24 | -1.09, 1.09 | -1.09, 1.10 | -1.42, 1.42 | `fs4` |
| driver outputs lowest and highest (V) | -0.02, 1.82 | -0.02, 1.65 | -0.02, 1.65 | -0.02, 2.00 | `fs4` |
| peak coil current, PRBS7 (mA) | 43.4 | 36.2 | 38.2 | 50.8 | `prbs` |
| rise-to-fall skew at the final-stage gates (ps) | 0.06 | 0.20 | 0.16 | 0.01 | `prbs` |

The rise-to-fall skew at the driver outputs is almost all pattern, not edge
asymmetry. The final-stage gates of every path show 0.2 ps or less, and the
fs/4 pattern shows under 0.01 ps. PRBS7 (x^7 + x^6 + 1) obeys
s[n] s[n-1] = -s[n+6], so with taps 8 samples apart every transition of
path 2 meets path 1 holding its bit of two samples earlier at one fixed level,
and that back voltage through the combiner moves rising and falling
crossings apart. Path 0 reads about 2 ps at every corner. The figure is met
with 1.4 ps to spare at ss_cold, and the row is watched once the driver is
extracted.

The receiver starts while the supply ramps, so the start-up figure is the
time from the supply reaching 90 % to the next valid clock edge. With the
clock stopped, the receiver idles at its trip point and draws 1.35 mA from
`vdd` at ff_cold (`make idle`, schematic).

The recorded runs of the design review gave the results below.

| Run | Result | Record |
|-----|--------|--------|
| `make idle`, ff_cold, clock stopped after 30 cycles of `din` high, all eight sign sets | `vdd_drv` current at most 45 uA, which is the bleed discharging the DC blocks (a fight through the coils would draw about 245 mA) | `doc/records/idle.txt` |
| `make line`, tt and ff_cold | clock reaches D16 first (0.5 ps) and D0 last (4.4 and 4.7 ps), clock-to-q of the three taps within 0.52 and 0.31 ps | `doc/records/line.txt` |
| `make skew200`, tt, 200 mismatch samples | mean delay sigma of 1.41, 1.37 and 1.49 ps for paths 0, 1 and 2 (budget 3.5 ps), path-to-path skew 0.26 to 6.22 ps (limit 20 ps) | `doc/records/skew200.txt` |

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

All three supplies take the same voltage, between 1.62 and 1.98 V.
`vdd` and `vdd_drv` may differ by up to 0.36 V in either sense, which
covers the whole range, and `vdd_clk` must follow `vdd` within 0.1 V
because the tree clocks the core's flops. Every ground pad is bonded to
one board ground.

The summing nodes and coil terminals swing about 0 V, since the bleed
resistors hold the summing nodes at ground and every section is DC-blocked.
They carry MIM plates, the poly bleed and pad wiring only. Any pad
protection on them is outside this IP and must be a bidirectional clamp that
does not conduct within plus or minus 3.5 V. The summing nodes reach
plus or minus 1.5 V and the coil terminals plus or minus 3.1 V on PRBS7
at ff_cold, whose long runs charge the DC blocks, and the DC blocks carry
an offset of up to VDD/2 for about 1 us after power-up or a change of the
mean data level.

## 4. Blocks

The blocks are listed below with the choices that set their figures.

| Block | Design |
|-------|--------|
| `clock_rx` | 50 ohm `res_generic_po` termination, 1 pF MIM coupling, self-biased LVT inverter with a 22 kohm poly feedback resistor, one LVT squaring inverter. LVT devices keep gain at ss, 1.62 V, -40 C, where standard devices have no overdrive at the trip point. |
| `clock_tree` | one shared inverter, a line branch into the delay line's clock spine and 18 flops, and a retime branch into a star of three equal wires to the drawn retime flops, sized so that both clocks arrive together on their real loads |
| `tspc_ff` | nine-transistor rising-edge TSPC flop with a static output inverter |
| `delay_line` | D0 to D16 and a dummy D17, every output carrying a 10 fF tap wire and either a retime flop input or its replica with the drawn flop's input wiring, clock spine of 17 RC segments fed at the D17 end |
| `retime_ff` | sign and data inverters, four transmission gates, two mirrored TSPC halves on one clock, so `qp` = `d` XOR `sign` and `qn` is its complement. Drawn, 32.0 x 14.0 um. |
| `driver` | two four-stage tapered chains (2/4, 13.5/27, 78/195, 225/810 um N/P), cross-coupled at stages 2 and 3, final stage on `vdd_drv`, interdigitated final stages in guard rings. Drawn, 174 x 60 um. |
| `combiner` | per side three sections of C1 (4.05 pF), a 30 pF DC block and an off-core coil, the three C2 merged into 15.6 pF at the summing node, a 10 kohm `res_high_po` bleed to `vss` |
| `stepfir` | the chain above with 20 pF of MIM on each of `vdd` and `vdd_clk`, 100 pF on `vdd_drv`, and damped banks of gate-oxide capacitance, 400 pF behind 1 ohm on `vdd` and 1 nF behind 0.5 ohm on `vdd_drv` |

The damping resistors are close to sqrt(L/C) of their bank and bond
wires, so the package resonance has a Q near 1. Without them the drivers'
edges (up to three C1 charged at once) rang the supplies by 0.5 to 0.66 V
and the data history moved the edges.

The drawn driver's output path has 0.20 ohm of metal to the pull-up and
0.32 ohm to the pull-down (squares and vias of the drawing, in a comment
at the end of `layout/driver.tcl`). The extraction holds capacitance only,
so the top level carries 0.3 ohm in series with each driver output, and
every chain bench simulates it at every corner.

The driver's output capacitance is absorbed into the first shunt capacitor
of its section. The `combine` bench on the drawn driver at typical reads
1.50 pF with the output high and 1.01 pF low, 1.26 pF on average, of which
about 0.53 pF is the output trunks' wiring. The driver therefore supplies
24 % of the 5.305 pF of C1, and the MIM capacitor the other 4.05 pF.

The chain simulates the drawn driver with its parallel fingers merged
(`scripts/merge_fingers.py` on `signoff extract`, 604 fingers into 26
devices, all of Magic's capacitance kept), because the flat netlist ran
40 to 50 times slower than the schematic. The driver's own configuration
simulates the flat netlist.

## 5. Tools

The project needs these tools on the path:

- `signoff`, the sign-off command of this design flow. Its last line is the
  verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
  failure is on the pending list in `signoff/pending`.
- ngspice 45 and the SKY130 PDK under `$PDK_ROOT`.
- Python 3 with numpy, scipy, pytest, matplotlib and pydsm (the Python port
  of Schreier's Delta-Sigma Toolbox, which builds once Debian's
  `libopenblas-dev` is installed). `.ci/run` installs all of them.

## 6. Use

`make` writes the data streams and runs the whole chain at typical
(`prbs`, `fs4`, `notch`, `dsm`), then prints a table of its figures.

`make check` is the test command. It builds the streams from source, runs
pytest, runs `signoff run` on each configuration in `signoff/`, prints
`signoff/pending` and prints the CPU time of every ngspice run.

The recorded runs of the design review are `make idle`, `make skew200` and
`make line`. Their last outputs are kept in `doc/records/`.

## 7. Run time

The plan budgets 2 CPU-seconds per simulated nanosecond. The CPU time of
each ngspice run in the `make check` run above, with eight runs sharing
eight cores, is below.

| Bench | Simulated | Maximum step | CPU time | Per ns |
|-------|-----------|--------------|----------|--------|
| `prbs`, 1.2 GHz | 131 ns | 5 ps | 506 to 569 s | 3.9 to 4.3 s |
| `prbs`, 1.6 GHz | 98 ns | 5 ps | 267 s | 2.7 s |
| `fs4` | 62 ns | 10 ps | 191 to 221 s | 3.1 to 3.6 s |
| `notch` | 2 x 81 ns | 10 ps | 266 to 330 s | 1.6 to 2.0 s |
| `skew`, per sample | 41 ns | 5 ps | 131 to 181 s | 3.2 to 4.5 s |
| `dsm` | 457 ns | 10 ps | 640 to 677 s | 1.4 to 1.5 s |
| `rx_start` | 1.13 us, receiver and tree only | 10 ps | 11 s (tt, alone) | 0.01 s |
| `rx_loop` | small-signal | | under 1 s | |

`prbs`, `fs4` and `skew` are over the budget. Run alone, `fs4` took 113 s
(1.8 s/ns), so part of the excess is the shared machine. The whole of
`make check` took 29 minutes on eight cores (162 CPU-minutes) when it had
the machine to itself.

## 8. Open items

Every row that is not met, and every part that is not built yet, is listed
in `signoff/pending`, which `make check` prints. The design review and its
coverage are in `doc/design_review.rst`, and the failures met during design
are in `doc/failures.rst`.

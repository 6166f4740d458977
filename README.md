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
clk_rf -[50R]-> clock_rx -> clock_tree --+--------------------+
                                         | clk_line           | clk_retime (matched star)
din ---------> delay_line (D0..D16, D17) +-> tap0  -> retime_ff -> driver --+
                                             tap8  -> retime_ff -> driver --+-> combiner -> rf_p, rf_n
                                             tap16 -> retime_ff -> driver --+      |   ^
               sign0..2 ---------------------------> (sign select)                 v   |
                                                              l_p0..l_n2 -> off-core coils
```

Each block is one hand-written SPICE subcircuit in `cells/`. The coils of
the combiner are off the die. Each coil runs from a core terminal
(`l_p0` to `l_n2`, the DC-block end of its section) back to `rf_p` or
`rf_n`, and `benches/coils.spice` models them as 62.4 nH with a series
7.85 ohm (Q = 15 at 300 MHz).

## 2. Ports

The ports of the top level `stepfir` are listed below.

| Port | Direction | Description |
|------|-----------|-------------|
| `clk_rf` | input | 1.2 GHz sine, 0 dBm from 50 ohm, terminated on chip |
| `din` | input | one-bit stream, CMOS levels |
| `sign0`, `sign1`, `sign2` | input | tap signs, low for a positive tap |
| `rf_p`, `rf_n` | output | summing nodes, 100 ohm differential load |
| `l_p0` to `l_p2`, `l_n0` to `l_n2` | RF | DC-block end of each section, one off-core coil to `rf_p` or `rf_n` |
| `vdd` | supply | receiver, clock tree, line and retime flops, driver pre-stages |
| `vdd_drv` | supply | final driver stages |
| `vss` | supply | ground |

The summing nodes and coil terminals swing about 0 V, since the bleed
resistors hold the summing nodes at ground and every section is DC-blocked.
They carry MIM plates, the poly bleed and pad wiring only. Any pad
protection on them is outside this IP and must be a bidirectional clamp that
does not conduct within plus or minus 3 V. That covers the steady swing
below and the offset of up to VDD/2 left on the DC blocks for about 1 us
after power-up or a change of the mean data level.

## 3. Results

The figures below come from the transistor schematics of every block with
estimated wire loads. No block is drawn yet, so no figure is extracted, and
the model does not exist yet. The run of each figure is named in the last
column; `signoff sim` runs were made with `signoff sim signoff/stepfir.toml
BENCH --corner CORNER`.

RESULTS_TABLE

## 4. Tools

The project needs these tools on the path:

- `signoff`, the sign-off command of this design flow. Its last line is the
  verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
  failure is on the pending list in `signoff/pending`.
- ngspice 45 and the SKY130 PDK under `$PDK_ROOT`.
- Python 3 with numpy, scipy, pytest, matplotlib and pydsm (the Python port
  of Schreier's Delta-Sigma Toolbox, which builds once Debian's
  `libopenblas-dev` is installed). `.ci/run` installs all of them.

## 5. Use

`make` writes the data streams and runs the whole chain at typical
(`prbs`, `fs4`, `notch`, `dsm`), then prints a table of its figures.

`make check` is the test command. It builds the streams from source, runs
pytest, runs `signoff run` on each configuration in `signoff/`, prints
`signoff/pending` and prints the CPU time of every ngspice run.

The recorded runs of the design review are `make idle`, `make skew200` and
`make line`. Their last outputs are kept in `doc/records/`.

## 6. Run time

RUN_TIME

## 7. Open items

Every row that is not met, and every part that is not built yet, is listed
in `signoff/pending`, which `make check` prints. The design review and its
coverage are in `doc/design_review.rst`, and the failures met during design
are in `doc/failures.rst`.

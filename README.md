# Siaquad

Siaquad is a trimmable quadrature oscillator IP on SKY130 with a 2.00 MHz and a
1.00 MHz range, the I/Q reference of a low-IF receiver. The loop is the VDDDA
oscillator of "VDDDA – New 'Voltage Differencing' Device for Analog Signal
Processing" (Herencsar, Sotner, Metin, Koton, Vrba), section 2: a first-order
all-pass filter on VDDDA1 with C1, cascaded with a lossy integrator on VDDDA2
with R and C2. It runs at omega0^2 = gm1/(R C1 C2). C1 and C2 are switched
capacitor banks: CB[1:0] picks one of four coarse settings about 11% apart,
and RNG adds a matched copy for the 1.00 MHz range. A 6-bit current-steering
DAC trims gm1 finely on the production tester, an amplitude loop in the bias
block holds OTA2's input swing, and in test mode a comparator and a
divide-by-16 counter bring the frequency out on FOUT. Every block is
transistors on the PDK's devices, and a Verilog-A model whose every
coefficient is measured on the blocks serves the code sweeps and the
production trim. The DAC unit array and the VDDDA are drawn in Magic from the
PDK's device generators, and their extracted netlists (capacitance only) stand
in for their schematics in every oscillator bench, in both VDDDA instances and
in both ranges.

```
        D[5:0] --> DAC --> I_B1 -------------+    0.375 I_B1 + amplitude loop
                                             v                  v
  x ----> VDDDA1 (all-pass) --> z1 = VO1 ---+---> VDDDA2 (lossy integrator) --> VO2 = x - z1 + vref
  ^          C1 on z1, ap = 2 z1 - x         |        z = x, R and C2 on x
  +------------------------------------------|--------------+
                                             +--> comparator --> divide by 16 --> FOUT   (TM only)
  CB[1:0], RNG --> C1 and C2 banks (fixed part, units on CB0 and CB1, copy on RNG)
  IREF --> bias mirror (every tail, DAC reference, comparator, amplitude loop on x - ap)
```

We take VO1 = z1 and VO2 = x - z1 + vref instead of the paper's all-pass
output, because that pair is in quadrature for every gm1, R and C, and the
trim only holds the frequency.

## Results

The figures below come from one clean-clone run of `.ci/run` on commit
914fe19 with an empty HOME on 8 cores (1201 s). `signoff run
signoff/siaquad.toml`, `signoff run signoff/dac_array.toml` and `signoff run
signoff/vddda.toml` each ended in SIGNOFF PASS. A later run on d79c45c, with
the ends bench queueing its runs together, gave the same figures in 1352 s.
Every oscillator figure comes
from transistors with both VDDDA instances and the DAC unit array drawn and
extracted with their capacitances. The bias block, the capacitor banks and
the comparator are transistor subcircuits with estimated wire loads, and the
divider is synthesised PDK cells. The model's figures come from the Verilog-A
model with its card characterised in the same run. The trimmed rows are at the
setting and code that the trim bench kept at that corner in each range, and
the range rows at the setting that the ends bench kept by the same rule.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Frequency after trim (MHz) | 1.97 to 2.03 | 1.996 | 2.005 | 1.997 |
| Kept setting and code |  | CB 1, 18 | CB 0, 24 | CB 3, 26 |
| Step to the neighbouring codes (%) | at most 1.0 | 0.68 | 0.63 | 0.52 |
| Quadrature phase error after trim (deg) | -3 to 3 | -0.09 | -0.32 | -0.42 |
| THD of Vo1 / Vo2 after trim (%) | at most 4 | 0.78 / 2.09 | 1.22 / 3.30 | 0.41 / 1.63 |
| Start-up / settling from EN (us) | at most 15 | 1.84 / 6.72 | 1.91 / 6.27 | 1.65 / 5.84 |
| Frequency after trim, 1.00 MHz range (MHz) | 0.985 to 1.015 | 1.000 | 1.000 | 0.998 |
| Kept setting and code, 1.00 MHz range |  | CB 1, 15 | CB 0, 21 | CB 3, 20 |
| Step to the neighbouring codes, 1.00 MHz range (%) | at most 1.0 | 0.75 | 0.69 | 0.61 |
| Quadrature phase error, 1.00 MHz range (deg) | -3 to 3 | -0.45 | -0.52 | -0.73 |
| THD of Vo1 / Vo2, 1.00 MHz range (%) | at most 4 | 0.64 / 1.87 | 0.95 / 2.67 | 0.39 / 1.64 |
| Start-up / settling, 1.00 MHz range (us) | at most 15 | 2.70 / 9.02 | 2.80 / 9.15 | 2.44 / 7.59 |
| Smaller amplitude, 1.00 MHz range (mV) | at least 50 | 71.8 | 67.5 | 75.7 |
| Ratio of the ranges at the 2.00 MHz trim (reported) |  | 0.5117 | 0.5088 | 0.5166 |
| Vo1/Vo2 amplitude ratio after trim (stretch) | 0.9 to 1.1 | 1.27 | 1.40 | 1.25 |
| Drift from a 27 C trim (%, reported) |  | 0 | 2.72 | -3.85 |
| Frequency at code 0 / 63, kept setting (MHz) | at most 1.80 / at least 2.20 | 1.697 / 2.428 | 1.614 / 2.373 | 1.645 / 2.283 |
| Smaller amplitude at codes 0 and 63 (mV) | at least 50 | 68.5 | 64.1 | 72.5 |
| Frequency at code 32, CB 1, untrimmed (MHz) | reported | 2.162 | 1.860 | 2.496 |
| Smaller amplitude at code 32, CB 1 (mV) | at least 50 | 69.5 | 65.5 | 73.0 |
| Model against transistors, worst of codes 0, 32, 63 (%) | -2 to 2 | -0.82 | -0.82 | -0.63 |
| Quadrature phase error at code 32, CB 1 (deg) | -3 to 3 | -0.48 |  |  |
| Same, 5 mismatch seeds (deg) | -3 to 3 | -0.77 to -0.47 |  |  |
| THD of Vo1 / Vo2 at code 32, 5 mismatch seeds (%) | at most 4 | 0.64 to 1.17 / 1.50 to 3.78 |  |  |
| Supply current, code 32, CB 1, TM off (uA) | at most 450 | 370.0 |  |  |
| DAC DNL, 30 mismatch seeds (LSB) | -0.5 to 0.5 | -0.21 to 0.14 |  |  |
| DAC non-monotonic steps, 30 seeds | 0 | 0 |  |  |
| Phase margin of OTA1, DDA1, DDA2, worst of codes 0, 32, 63 (deg) | at least 60 | 82.9, 76.2, 74.2 | 84.0, 80.8, 78.0 | 81.8, 70.0, 68.9 |
| DDA2 alone in its VO2 connection, VDDDA bench (deg) | at least 60 | 73.0 | 77.2 | 67.3 |
| Envelope overshoot after a 10% reference step, worst code (%) | at most 20 | 0.15 | 0.10 | 4.44 |
| Same, 1.00 MHz range, code 32 (%) | at most 20 | 0.02 | 0.13 | 5.60 |
| 16 x FOUT against Vo1 with TM off (%) | -0.25 to 0.25 | -0.006 | -0.005 | -0.007 |
| Bank span / largest coarse step (%) | at least 1.35 / at most 13 | 1.368 / 12.55 | 1.378 / 12.78 | 1.359 / 12.31 |
| Bank switch phase, omega R_on C (mrad) | at most 2 | 1.30 | 1.45 | 1.31 |
| Divider bench failures / unknown outputs after reset, Icarus | 0 | 0 / 0 |  |  |
| Divider DRC and routing violations after the OpenROAD flow | 0 | 0 |  |  |
| Divider setup / hold slack, worst of slow and fast, 5% derate (ns) | at least 0 | 197.25 / 0.112 |  |  |

The amplitude ratio is a stretch row: it follows omega R C2, which the trim
does not hold, and it misses at every corner. Drift from a 27 C trim is a
reported figure that a receiver sees as IF error; the datasheet says how to
live with it. The trim made 7, 10 and 10 transistor runs at tt, slow and fast
for both ranges, the 27 C trims for the drift and the neighbours of each kept
code.

Outside CI, every block's shortest bench ran at the ten crossings of the
specification's ranges with no row missed, and the trim bench ran at the four
crossings at the ends of the spread and where res and cap are low, with every
trimmed row met (design notes, section Crossings with the bank). Those runs
were made on 94560d6, with the schematic VDDDA and units of 19.7 um, and have
not been repeated on the drawn cell. The phase noise is an estimate from
.noise on the opened loop and Leeson's relation (datasheet, section Phase
noise).

The drawn array has zero DRC errors in the KLayout deck and in Magic's full
rules, and matches its schematic in LVS. It takes 5883 um².

The VDDDA is drawn once and used by both instances: the OTA input pair in
common centroid (A B B A) with a dummy at each end, each DDA pair interdigitated
in its own n-well on its tail, the two DDA pairs side by side, the mirrors and
tails as unit groups, the cascodes in their own wells, tap rings round every
group, and a 0.2 pF MIM from W to VSS that sets the output pole. It has zero
DRC errors, matches its schematic in LVS, and takes 61.07 x 88.40 um, 5399 um²
(`signoff run signoff/vddda.toml`, SIGNOFF PASS in the run above). Over 30
mismatch seeds at tt, OTA2's input imbalance on the drawn cell has a mean of
-4.3 mV and a sigma of 8.8 mV, 30.8 mV at 3 sigma with the mean, against the
20 mV budget of the Siaquad architecture (`make offset` on b4517ae, outside
CI). It is on the pending list.

Six planted faults are caught: the swapped DDA2 inputs by the oscillates_tt
row, the DAC's MSB steering pair with its gates swapped by the dac_monotonic
row and by the model's own range check, the copy's bank switch driven from a
coarse bit by the bank bench, a B4 unit strapped to the B3 bus by LVS, a
divider that leaves reset on the first clock edge by the logic bench, and the
VDDDA's OTA pair laid out A B A B by LVS.

![DAC unit array](doc/dac_array_layout.png)
![VDDDA](doc/vddda_layout.png)

The start-up time is taken from the EN edge to the end of the first cycle from
which on every cycle of both outputs swings at least 90% of its settled
amplitude, and the settling time from the EN edge until the swing of both
outputs stays within 10% of its settled value. The datasheet
(doc/datasheet.rst) has the trim procedure with the coarse step, the model,
the phase-noise estimate and the plots. The misses found outside CI are on the
pending list (signoff/pending) and in the design notes.

## Set-up

Run the oscillator at typical and print its figures:

    make osc

Run the tests (the Tcl tests, then `signoff run` on every configuration in
signoff/):

    make check

The second command is the project's test command, and `.ci/run` runs it. It
needs ngspice, OpenVAF, Yosys, Icarus Verilog, OpenROAD with
OpenROAD-flow-scripts under `FLOW_HOME` (default `/opt/orfs/flow`), Magic,
Netgen, KLayout, tclsh with tcllib, the SKY130 PDK under `PDK_ROOT` (default
`/opt/pdk`) and the sign-off command `signoff`, which judges every row of the
specification. `.ci/run` installs gnuplot (Debian's gnuplot-nox), which draws
the datasheet's plots. The last line that `signoff run` prints is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on
the pending list in signoff/pending.

The benches that start ngspice themselves (trim, model, ends and the model
targets below) share one pool of run tokens in build/slots, one a core, so
that the transistor and block runs of the three corners running side by side
stay within the machine's memory. The runs take tokens in the order they ask
for them, and the ends bench asks for each stage's runs together. Model runs,
about a second each, take no token. `MODEL_JOBS=N` sets another count (0 for no limit). The trim and the
model bench characterise the blocks once for each circuit and corner and keep
the card in build/cards, under a digest of the netlist, the corner's header
and the characterisation script.

Other targets, each outside CI:

| Target | What it does |
|---|---|
| `make trim CORNER=slow` | the production trim at one corner in both ranges: the coarse rule and the search on the model, then the transistors within its bound |
| `make model-bench CORNER=fast` | the model against the transistors at codes 0, 32 and 63 |
| `make model-sweep` | the model over all 64 codes at every bank setting in both ranges at tt, slow and fast, into build/model/sweep_*.txt, with each corner's model card |
| `make model-spectrum CORNER=tt` | 240 cycles of the model at its own trimmed code, for the spectrum |
| `make model-range CORNER=tt` | the model's codes 0 and 63 against the range rows; fails outside them |
| `make model-compare CORNER=tt` | the model against transistor runs at other codes, the outer bank settings and the 1.00 MHz range, into build/model/compare_CORNER.txt |
| `make phase-noise CORNER=tt` | the phase-noise estimate of the opened loop |
| `make logic`, `make flow` | the divider's Icarus benches, and its OpenROAD flow with the slack at slow and fast |
| `make layout`, `make layout-png` | the DAC unit array and the VDDDA in Magic, and their pictures |
| `make offset` | OTA2's input imbalance over 30 mismatch seeds at tt, the whole oscillator's operating point with the cells that signoff/siaquad.toml lists |
| `make crossings JOBS=4` | the block benches at the crossings of the specification's ranges, into build/crossings.rst |
| `make plots` | the datasheet's plots from recorded runs (the osc and dac benches, the model's sweep and spectrum) |

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level cells/siaquad.spice |
| cells/dac_array.tcl | script that types out cells/dac_array.spice |
| rtl/ | the FOUT divider in SystemVerilog |
| tb/ | the divider's self-checking testbench and its reset test (Icarus) |
| flow/fout_divider/ | the divider's OpenROAD-flow-scripts configuration, constraints and timing script |
| models/siaquad.va | the Verilog-A model of the whole IP |
| scripts/model/ | the block characterisation behind the model's card, and the model and transistor runs |
| scripts/ | divider synthesis and netlist scripts, the `wave` Tcl package |
| benches/ | ngspice decks, their Tcl post-processing, the model bench, the trim, the logic bench and the flow script |
| layout/dac_array.tcl, layout/vddda.tcl | Magic scripts that draw the DAC unit array and the VDDDA |
| scripts/crossings.tcl | crossing runs outside CI, with their list in scripts/crossings.txt |
| tests/ | tcltest cases of the `wave` and `model` packages, the plot script and the divider netlist script, and the planted faults |
| signoff/ | sign-off configurations (siaquad.toml, dac_array.toml, vddda.toml), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, and the datasheet's plots with the scripts that draw them (doc/plots/, doc/layout_png.py for the layout pictures) |

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| IREF | input | 10 uA bench current into the pin |
| EN | input | oscillator enable. Low turns the bias off and holds x and z1 at VSS. A few microamperes still flow in the amplitude loop's error stage (datasheet, section Pins) |
| TM | input | test mode: comparator and divider on |
| D[5:0] | input | fine trim code, D5 the MSB; the frequency rises with the code |
| CB[1:0] | input | coarse trim setting; each step adds capacitance and lowers the frequency by about 11% |
| RNG | input | range: low 2.00 MHz, high 1.00 MHz |
| VO1 | output | in-phase output (z1). Its load is part of C1, so the die is trimmed with the application's load on VO1 |
| VO2 | output | quadrature output, capacitive load of 0.2 pF at most. A larger load lags VO2 against VO1, and 1 pF fails the phase-error limit (datasheet, section Operating conditions) |
| FOUT | output | VO1 frequency / 16 in test mode, low otherwise, 5 pF load |

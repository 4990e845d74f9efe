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

The figures below come from one clean-clone run of `.ci/run` on commit 91ebed2
with an empty HOME on 8 cores (1423 s). `signoff run signoff/siaquad.toml`
ended in SIGNOFF PASS and `signoff run signoff/dac_array.toml` in SIGNOFF
PASS. Every oscillator figure comes from the schematic with the extracted DAC
unit array: the VDDDAs, the bias block, the capacitor banks and the comparator
as transistor subcircuits, the divider as synthesised PDK cells, and the drawn array
extracted with its capacitances. The model's figures come from the Verilog-A
model with its card characterised in the same run. The trimmed rows are at the
setting and code that the trim bench kept at that corner in each range, and
the range rows at the setting that the ends bench kept by the same rule.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Frequency after trim (MHz) | 1.97 to 2.03 | 2.002 | 1.996 | 1.997 |
| Kept setting and code |  | CB 1, 15 | CB 0, 20 | CB 3, 21 |
| Step to the neighbouring codes (%) | at most 1.0 | 0.74 | 0.70 | 0.58 |
| Quadrature phase error after trim (deg) | -3 to 3 | -0.03 | -0.08 | -0.32 |
| THD of Vo1 / Vo2 after trim (%) | at most 4 | 0.66 / 1.98 | 0.97 / 2.81 | 0.49 / 1.84 |
| Start-up / settling from EN (us) | at most 15 | 1.84 / 6.71 | 1.92 / 6.19 | 1.66 / 5.84 |
| Frequency after trim, 1.00 MHz range (MHz) | 0.985 to 1.015 | 0.998 | 0.997 | 1.003 |
| Kept setting and code, 1.00 MHz range |  | CB 1, 13 | CB 0, 19 | CB 3, 18 |
| Step to the neighbouring codes, 1.00 MHz range (%) | at most 1.0 | 0.79 | 0.72 | 0.64 |
| Quadrature phase error, 1.00 MHz range (deg) | -3 to 3 | -0.46 | -0.45 | -0.75 |
| THD of Vo1 / Vo2, 1.00 MHz range (%) | at most 4 | 0.58 / 1.91 | 0.85 / 2.50 | 0.40 / 1.79 |
| Start-up / settling, 1.00 MHz range (us) | at most 15 | 2.71 / 9.05 | 2.81 / 9.20 | 2.43 / 7.56 |
| Smaller amplitude, 1.00 MHz range (mV) | at least 50 | 72.4 | 68.2 | 76.2 |
| Ratio of the ranges at the 2.00 MHz trim (reported) |  | 0.5061 | 0.5030 | 0.5113 |
| Vo1/Vo2 amplitude ratio after trim (stretch) | 0.9 to 1.1 | 1.24 | 1.36 | 1.21 |
| Drift from a 27 C trim (%, reported) |  | 0 | 2.58 | -3.69 |
| Frequency at code 0 / 63, kept setting (MHz) | at most 1.80 / at least 2.20 | 1.738 / 2.490 | 1.649 / 2.427 | 1.690 / 2.346 |
| Smaller amplitude at codes 0 and 63 (mV) | at least 50 | 70.2 | 65.9 | 73.9 |
| Frequency at code 32, CB 1, untrimmed (MHz) | reported | 2.216 | 1.902 | 2.565 |
| Smaller amplitude at code 32, CB 1 (mV) | at least 50 | 70.8 | 66.7 | 74.3 |
| Model against transistors, worst of codes 0, 32, 63 (%) | -2 to 2 | -0.57 | -0.51 | -0.44 |
| Quadrature phase error at code 32, CB 1 (deg) | -3 to 3 | -0.32 |  |  |
| Same, 5 mismatch seeds (deg) | -3 to 3 | -0.47 to -0.35 |  |  |
| THD of Vo1 / Vo2 at code 32, 5 mismatch seeds (%) | at most 4 | 0.47 to 0.98 / 1.70 to 2.98 |  |  |
| Supply current, code 32, CB 1, TM off (uA) | at most 450 | 370.9 |  |  |
| DAC DNL, 30 mismatch seeds (LSB) | -0.5 to 0.5 | -0.21 to 0.14 |  |  |
| DAC non-monotonic steps, 30 seeds | 0 | 0 |  |  |
| Phase margin of OTA1, DDA1, DDA2, worst of codes 0, 32, 63 (deg) | at least 60 | 83.2, 81.2, 70.4 | 84.3, 84.0, 73.9 | 82.2, 77.5, 66.1 |
| Envelope overshoot after a 10% reference step, worst code (%) | at most 20 | 0.04 | 9.73 | 4.94 |
| Same, 1.00 MHz range, code 32 (%) | at most 20 | 0.03 | 0.05 | 4.62 |
| 16 x FOUT against Vo1 with TM off (%) | -0.25 to 0.25 | -0.006 | -0.005 | -0.007 |
| Bank span / largest coarse step (%) | at least 1.35 / at most 13 | 1.364 / 12.31 | 1.376 / 12.81 | 1.355 / 12.09 |
| Bank switch phase, omega R_on C (mrad) | at most 2 | 1.26 | 1.41 | 1.27 |
| Divider bench failures / unknown outputs after reset, Icarus | 0 | 0 / 0 |  |  |
| Divider DRC and routing violations after the OpenROAD flow | 0 | 0 |  |  |
| Divider setup / hold slack, worst of slow and fast, 5% derate (ns) | at least 0 | 197.25 / 0.112 |  |  |

The amplitude ratio is a stretch row: it follows omega R C2, which the trim
does not hold, and it misses at every corner. Drift from a 27 C trim is a
reported figure that a receiver sees as IF error; the datasheet says how to
live with it. The trim made 7, 9 and 10 transistor runs at tt, slow and fast
for both ranges, the 27 C trims for the drift and the neighbours of each kept
code.

Outside CI, every block's shortest bench ran at the ten crossings of the
specification's ranges with no row missed, and the trim bench ran at the four
crossings at the ends of the spread and where res and cap are low, with every
trimmed row met (design notes, section Crossings with the bank). The phase
noise is an estimate from .noise on the opened loop and Leeson's relation
(datasheet, section Phase noise).

The drawn array has zero DRC errors in the KLayout deck and in Magic's full
rules, and matches its schematic in LVS. It takes 5883 um².

The VDDDA is drawn once and used by both instances: the OTA input pair in
common centroid (A B B A) with a dummy at each end, each DDA pair interdigitated
in its own n-well on its tail, the two DDA pairs side by side, the mirrors and
tails as unit groups, the cascodes in their own wells, tap rings round every
group, and a 0.2 pF MIM from W to VSS that sets the output pole. It has zero
DRC errors, matches its schematic in LVS, and takes 61.07 x 88.40 um, 5399 um²
(`signoff run signoff/vddda.toml`, SIGNOFF PASS in the run above).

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
stay within the machine's memory. Model runs, about a second each, take no
token. `MODEL_JOBS=N` sets another count (0 for no limit). The trim and the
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
| EN | input | oscillator enable. Low turns every current off and holds x and z1 at VSS |
| TM | input | test mode: comparator and divider on |
| D[5:0] | input | fine trim code, D5 the MSB; the frequency rises with the code |
| CB[1:0] | input | coarse trim setting; each step adds capacitance and lowers the frequency by about 11% |
| RNG | input | range: low 2.00 MHz, high 1.00 MHz |
| VO1, VO2 | output | quadrature outputs, capacitive load of 0.2 pF each |
| FOUT | output | VO1 frequency / 16 in test mode, low otherwise, 5 pF load |

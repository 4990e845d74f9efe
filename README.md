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
production trim. The DAC unit array is drawn in Magic from the PDK's device
generators, and its extracted netlist (capacitance only) stands in for its
schematic in every oscillator bench.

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

The figures below come from one clean-clone run of `.ci/run` on commit a641b4f
(`signoff run signoff/siaquad.toml`, verdict SIGNOFF OPEN, and `signoff run
signoff/dac_array.toml`, verdict SIGNOFF PASS). Every oscillator figure comes
from the schematic with the extracted DAC unit array: the VDDDAs, the bias
block and the comparator as transistors, the divider as synthesised PDK cells,
and the drawn array extracted with its capacitances. The model's figures come
from the Verilog-A model with its card characterised in the same run. The
trimmed rows are at the code that the trim bench kept at that corner (15 at tt,
29 at slow, 7 at fast).

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Frequency after trim (MHz) | 1.97 to 2.03 | 1.986 | 1.996 | 2.014 |
| Quadrature phase error after trim (deg) | -3 to 3 | -0.14 | -0.56 | 0.20 |
| THD of Vo1 after trim (%) | at most 4 | 1.10 | 1.13 | 1.36 |
| THD of Vo2 after trim (%) | at most 4 | 2.93 | 3.19 | 3.25 |
| Start-up to 90% of settled amplitude (us) | at most 15 | 1.88 | 1.81 | 1.96 |
| Vo1/Vo2 amplitude ratio after trim (stretch) | 0.9 to 1.1 | 1.27 | 1.58 | 1.03 |
| Drift from a 27 C trim (%, reported) | none | 0 | 3.33 | -2.88 |
| Frequency at code 0 (MHz) | at most 1.80 | 1.289 | 1.039 | 1.576 |
| Frequency at code 63 (MHz) | at least 2.20 | 2.748 | 2.403 | 3.018 |
| Smaller amplitude at codes 0 and 63 (mV) | at least 50 | 62.8 | 55.7 | 70.4 |
| Frequency at code 32, untrimmed (MHz) | reported | 2.359 | 2.046 | 2.696 |
| Smaller amplitude at code 32 (mV) | at least 50 | 74.5 | 66.5 | 84.4 |
| Model against transistors, worst of codes 0, 32, 63 (%) | -2 to 2 | -0.45 | -0.16 | 2.07 (miss) |
| Quadrature phase error at code 32 (deg) | -3 to 3 | -0.66 | | |
| Same, 5 mismatch seeds (deg) | -3 to 3 | -0.67 to -0.52 | | |
| THD of Vo1 at code 32, 5 mismatch seeds (%) | at most 4 | 0.64 to 0.84 | | |
| THD of Vo2 at code 32, 5 mismatch seeds (%) | at most 4 | 1.97 to 2.83 | | |
| Supply current, code 32, TM off (uA) | at most 450 | 378.2 | | |
| DAC DNL, 30 mismatch seeds (LSB) | -0.5 to 0.5 | -0.10 to 0.15 | | |
| DAC non-monotonic steps, 30 seeds | 0 | 0 | | |
| Phase margin, OTA1 on the all-pass filter, worst of codes 0, 32, 63 (deg) | at least 60 | 84.1 | 85.0 | 83.2 |
| Phase margin, DDA1, worst of codes 0, 32, 63 (deg) | at least 60 | 78.5 | 81.6 | 74.3 |
| Phase margin, DDA2, worst of codes 0, 32, 63 (deg) | at least 60 | 70.4 | 73.9 | 66.1 |
| Envelope overshoot after a 10% reference step, worst of codes 0, 32, 63 (%) | at most 20 | 6.52 | 0.08 | 8.80 |
| 16 x FOUT against Vo1 with TM off (%) | -0.25 to 0.25 | -0.001 | 0.013 | -0.007 |
| Divider bench failures, Icarus | 0 | 0 | | |
| Unknown divider outputs after reset, Icarus | 0 | 0 | | |
| Divider DRC and routing violations after the OpenROAD flow | 0 | 0 | | |
| Divider setup slack, worst of slow and fast, 5% derate (ns) | at least 0 | 197.25 | | |
| Divider hold slack, worst of slow and fast, 5% derate (ns) | at least 0 | 0.112 | | |
| DNL with the drawn array alone, 30 seeds (LSB, dac_array.toml) | -0.5 to 0.5 | -0.10 to 0.15 | | |

The model misses at fast, code 63, where it runs 2.07% above the transistors
(3.080 against 3.018 MHz). Its other eight figures lie within 0.98%. That row
is on the pending list with what the design notes found about it. The trim
made 2, 5 and 4 transistor runs at tt, slow and fast, where the search on
transistors alone made 7, 14 and 13.

The phase noise is an estimate from .noise on the opened loop and Leeson's
relation (phase-noise bench on the schematic, run once on a641b4f outside CI):
-77.9 dBc/Hz at 10 kHz and -99.3 dBc/Hz at 100 kHz at tt, code 16.

The drawn array has zero DRC errors in the KLayout deck and in Magic's full
rules, and matches its schematic in LVS (73 devices and 9 ports). It takes
6179 um². Four planted faults are caught: the swapped DDA2 inputs by the
oscillates_tt row, the DAC's MSB steering pair with its gates swapped by the
frequency_code0 row and by the model's own range check (`make model-range`,
which prints the model's moved code 0), a B4 unit strapped to the B3 bus by
LVS, and a divider that leaves reset on the first clock edge by the logic
bench.

![DAC unit array](doc/dac_array_layout.png)

The start-up time is taken from the EN edge to the end of the first cycle from
which on every cycle of both outputs swings at least 90% of its settled
amplitude. The amplitude ratio is a stretch row: it follows omega R C2, which
the trim does not hold, and it misses at tt and slow. The datasheet
(doc/datasheet.rst) has the model, the trim on the tester, the phase-noise
estimate and the plots. The crossing misses found outside CI are on the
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
that the three corners running side by side stay within the machine's memory.
`MODEL_JOBS=N` sets another count (0 for no limit).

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
| `make layout`, `make layout-png` | the DAC unit array in Magic, and its picture |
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
| layout/dac_array.tcl | Magic script that draws the DAC unit array |
| scripts/crossings.tcl | crossing runs outside CI, with their list in scripts/crossings.txt |
| tests/ | tcltest cases of the `wave` and `model` packages, the plot script and the divider netlist script, and the planted faults |
| signoff/ | sign-off configurations (siaquad.toml, dac_array.toml), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, and the datasheet's plots with the scripts that draw them (doc/plots/, doc/dac_array_layout.py) |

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

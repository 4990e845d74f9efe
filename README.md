# Siaquad

Siaquad is a trimmable 2.00 MHz quadrature oscillator IP on SKY130, the I/Q
reference of a low-IF receiver. The loop is the VDDDA oscillator of "VDDDA –
New 'Voltage Differencing' Device for Analog Signal Processing" (Herencsar,
Sotner, Metin, Koton, Vrba), section 2: a first-order all-pass filter on VDDDA1
with C1, cascaded with a lossy integrator on VDDDA2 with R and C2. A 6-bit
current-steering DAC trims gm1 on the production tester, an amplitude loop in
the bias block holds the output level, and in test mode a comparator and a
divide-by-16 counter bring the frequency out on FOUT. Every block is
transistors on the PDK's devices. The DAC unit array is drawn in Magic from
the PDK's device generators, and its extracted netlist (capacitance only)
stands in for its schematic in every oscillator bench.

```
        D[5:0] --> DAC --> I_B1 -------------+    0.375 I_B1 + amplitude loop
                                             v                  v
  x ----> VDDDA1 (all-pass) --> z1 = VO1 ---+---> VDDDA2 (lossy integrator) --> VO2 = x - z1 + vref
  ^          C1 on z1, ap = 2 z1 - x         |        z = x, R and C2 on x
  +------------------------------------------|--------------+
                                             +--> comparator --> divide by 16 --> FOUT   (TM only)
  IREF --> bias mirror (every tail, DAC reference, comparator, amplitude loop on x)
```

We take VO1 = z1 and VO2 = x - z1 + vref instead of the paper's all-pass
output, because that pair is in quadrature for every gm1, R and C, and the
trim only holds the frequency.

## Results

The figures below come from one clean-clone run of `.ci/run` on commit a318dc0
(`signoff run signoff/siaquad.toml`, verdict SIGNOFF OPEN, and `signoff run
signoff/dac_array.toml`, verdict SIGNOFF PASS). Every oscillator figure comes
from the schematic with the extracted DAC unit array: the VDDDAs, the bias
block and the comparator as transistors, the divider as synthesised PDK cells,
and the drawn array extracted with its capacitances. The trimmed rows are at
the code that the trim bench picked at that corner (16 at tt, 29 at slow, 7 at
fast).

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Frequency after trim (MHz) | 1.97 to 2.03 | 2.014 | 1.996 | 2.014 |
| Quadrature phase error after trim (deg) | -3 to 3 | -0.18 | -0.56 | 0.20 |
| THD of Vo1 after trim (%) | at most 4 | 1.05 | 1.13 | 1.36 |
| THD of Vo2 after trim (%) | at most 4 | 2.85 | 3.19 | 3.25 |
| Start-up to 90% of settled amplitude (us) | at most 15 | 1.85 | 1.81 | 1.96 |
| Vo1/Vo2 amplitude ratio after trim (stretch) | 0.9 to 1.1 | 1.29 | 1.58 | 1.03 |
| Drift from a 27 C trim (%, reported) | none | 0 | 3.29 | -2.89 |
| Frequency at code 0 (MHz) | at most 1.80 | 1.289 | 1.039 | 1.576 |
| Frequency at code 63 (MHz) | at least 2.20 | 2.748 | 2.403 | 3.018 |
| Smaller amplitude at codes 0 and 63 (mV) | at least 50 | 62.8 | 55.7 | 70.4 |
| Frequency at code 32, untrimmed (MHz) | reported | 2.359 | 2.046 | 2.696 |
| Smaller amplitude at code 32 (mV) | at least 50 | 74.5 | 66.5 | 84.4 |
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
| Envelope overshoot after a 10% reference step, worst of codes 0, 32, 63 (%) | at most 20 | 6.52 | 0.23 | 8.80 |
| 16 x FOUT against Vo1 with TM off (%) | -0.25 to 0.25 | -0.001 | 0.013 | -0.007 |
| DNL with the drawn array alone, 30 seeds (LSB, dac_array.toml) | -0.5 to 0.5 | -0.10 to 0.15 | | |

The drawn array has zero DRC errors in the KLayout deck and in Magic's full
rules, and matches its schematic in LVS (73 devices and 9 ports). It takes
6179 um². The planted layout fault (a B4 unit strapped to the B3 bus) is
caught by LVS, and the swapped DDA2 inputs by the oscillates_tt row.

![DAC unit array](doc/dac_array_layout.png)

The start-up time is taken from the EN edge to the end of the first cycle from
which on every cycle of both outputs swings at least 90% of its settled
amplitude. The amplitude ratio is a stretch row: it follows omega R C2, which
the trim does not hold, and it misses at tt and slow. The model, the divider's
logic bench and its OpenROAD flow are not built yet. Those rows stand on the
pending list together with the other parts that are not built, and the
crossing misses found outside CI (signoff/pending, and the design notes).

## Set-up

Run the oscillator at typical and print its figures:

    make osc

Run the tests (the Tcl measurement tests, then `signoff run` on every
configuration in signoff/):

    make check

The second command is the project's test command, and `.ci/run` runs it.
It needs ngspice, Yosys, Magic, Netgen, KLayout, tclsh with tcllib, the SKY130
PDK under `PDK_ROOT` (default `/opt/pdk`) and the sign-off command `signoff`,
which judges every row of the specification. `make layout` draws the DAC unit
array into build/layout/, and `make crossings JOBS=8` runs the block benches
at the crossings of the specification's ranges, outside CI, into
build/crossings.rst. The last line that `signoff run` prints is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
miss is on the pending list in signoff/pending.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level cells/siaquad.spice |
| cells/dac_array.tcl | script that types out cells/dac_array.spice |
| rtl/ | the FOUT divider in SystemVerilog |
| scripts/ | divider synthesis and netlist scripts, the `wave` Tcl package |
| benches/ | ngspice decks, their Tcl post-processing and the trim search |
| layout/dac_array.tcl | Magic script that draws the DAC unit array |
| scripts/crossings.tcl | crossing runs outside CI, with their list in scripts/crossings.txt |
| tests/ | tcltest cases of the `wave` package and the divider netlist script, and the planted faults |
| signoff/ | sign-off configurations (siaquad.toml, dac_array.toml), the locked limits and the pending list |
| doc/ | design review, design notes, and the picture of the drawn array with its script |

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| IREF | input | 10 uA bench current into the pin |
| EN | input | oscillator enable. Low turns every current off and holds x and z1 at VSS |
| TM | input | test mode: comparator and divider on |
| D[5:0] | input | trim code, static |
| VO1, VO2 | output | quadrature outputs, capacitive load of 0.2 pF each |
| FOUT | output | VO1 frequency / 16 in test mode, low otherwise, 5 pF load |

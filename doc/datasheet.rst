Siaquad datasheet
=================

Siaquad is a quadrature oscillator for SKY130 (sky130A) with two ranges,
2.00 MHz and 1.00 MHz, trimmed per die on the production tester. It gives the
I and Q reference of a low-IF receiver on two outputs, VO1 and VO2, which sit
at VDD/3 and are 90 degrees apart.

Design
------

The loop is the VDDDA oscillator of "VDDDA – New 'Voltage Differencing'
Device for Analog Signal Processing" (Herencsar, Sotner, Metin, Koton, Vrba),
section 2. A first-order all-pass filter on VDDDA1 with C1 is cascaded with a
lossy integrator on VDDDA2 with R and C2 (R = 12.4 kohm of res_high_po). VO1
is the all-pass filter's capacitor node and VO2 is formed as x - z1 + vref,
where x is the integrator node. We use this pair rather than the paper's
all-pass output because it is in quadrature for every gm1, R and C, so the
trim only has to hold the frequency. The loop oscillates at

    omega0^2 = gm1 / (R C1 C2),

and the amplitude ratio VO1/VO2 is k = omega0 R C2, which the trim does not
hold.

C1 and C2 are two identical capacitor banks of cap_mim_m3_1. Each has a fixed
part of 5.26 pF, coarse units of 0.82 pF on CB0 and 1.64 pF on CB1, and a copy
of that set (6.18 pF fixed and the same units) that RNG adds for the 1.00 MHz
range. Every switched capacitor has its bottom plate on an nfet to VSS, and
every switch is on while EN is low. The capacitances are the MIM's at typical.
A coarse step moves the frequency by 9.6% to 12.8%, and the four settings span
1.359 to 1.378 times over tt, slow and fast (bank bench, extracted VDDDA, CI
run of 914fe19), which takes the spread of gm1/C over process, supply and
temperature.

A 6-bit binary-weighted current-steering DAC above a base of 27 units sets the
tail current I_B1 of VDDDA1, and so gm1, for the fine trim. I(63)/I(0) is 90/27
by design, and f(63)/f(0) at the kept setting is 1.43 at tt, 1.47 at slow and
1.39 at fast (ends bench, extracted VDDDA, CI run of 914fe19). VDDDA2 gets
0.375 I_B1 plus a part
steered by an amplitude loop. The loop in the bias block holds OTA2's input
swing, x - ap = 2 (VO2 - vref), to a reference taken from a resistor divider on
VDD, with a full-wave averaging detector whose set point does not follow the
frequency. All currents come from a cascoded mirror on the IREF pin.

In test mode a comparator squares VO1 against vref and a divide-by-16 counter
brings the frequency out on FOUT for the tester. The comparator's input stays
connected with TM low, so the load on VO1 is the same in both modes. Every
block is transistors on the PDK's devices, and the DAC unit array is drawn in
common centroid with dummies.

Pins
----

Every digital input is a CMOS input in the VDD domain. The testbenches set
the trim (CB1, CB0 and D5 to D0) and RNG before EN rises. The tester changes
them with EN high and waits for the loop to settle (15 us) before it measures.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 62

   * - Pin
     - Direction
     - Domain
     - Function
   * - VDD
     - supply
     - VDD
     - 1.8 V supply
   * - VSS
     - supply
     - VSS
     - ground
   * - IREF
     - input
     - analog, VDD
     - bias current, 10 uA into the pin (an nfet diode to VSS)
   * - EN
     - input
     - digital, VDD
     - enable. Low turns the bias off and holds x and VO1 at VSS. The
       amplitude loop's error stage still draws a few microamperes, because
       its input pair's gates float high once the detector's followers lose
       their tail (2.32 uA at tt, 1.67 uA at slow and 5.26 uA at fast, from
       an operating point at code 32, CB 1, with the VDDDA and the DAC array
       extracted, run outside CI on b737f49). The oscillator starts from the
       rising edge.
   * - TM
     - input
     - digital, VDD
     - test mode. High turns on the comparator and the divider.
   * - D0 to D5
     - input
     - digital, VDD
     - fine trim code, static, D5 the MSB. The frequency rises with the code.
   * - CB0, CB1
     - input
     - digital, VDD
     - coarse trim setting, static, CB1 the MSB. Each step adds capacitance
       and lowers the frequency by about 11%.
   * - RNG
     - input
     - digital, VDD
     - range, static. Low for 2.00 MHz, high for 1.00 MHz.
   * - VO1
     - output
     - analog, VDD
     - in-phase output (z1), centred at VDD/3. Its load is part of C1, so
       the die is trimmed with the application's load on VO1.
   * - VO2
     - output
     - analog, VDD
     - quadrature output, leads VO1 by 90 degrees, centred at VDD/3. Its
       load must not exceed 0.2 pF, because a larger load lags VO2 against
       VO1 and 1 pF fails the phase-error limit (see Operating conditions).
   * - FOUT
     - output
     - digital, VDD
     - VO1 frequency divided by 16 with TM high, held low with TM low

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply VDD (V)
     - 1.71
     - 1.80
     - 1.89
   * - Temperature (C)
     - -20
     - 27
     - 85
   * - IREF, into the pin (uA)
     -
     - 10
     -
   * - Load on VO1 (pF)
     -
     - 0.2
     -
   * - Load on VO2 (pF)
     -
     - 0.2
     - 0.2
   * - Load on FOUT (pF)
     -
     - 5
     -

The oscillator figures in this datasheet are measured with 0.2 pF on VO1 and
on VO2. VO2 is VDDDA2's output, which has no compensation but its own 0.2 pF
MIM, so a larger load on VO2 lags VO2 against VO1, and 1 pF fails the
phase-error limit (-3.65 degrees at fast, CB 3, code 26, and -3.20 degrees at
tt, CB 1, code 18, from the osc bench's deck with 1 pF on VO2, with the VDDDA
and the DAC array extracted, run outside CI on b737f49).

Every figure in this datasheet is taken at one of three corners of process,
supply and temperature:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - R and C
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - slow
     - ss
     - 1.71
     - -20
     - high
   * - fast
     - ff
     - 1.89
     - 85
     - low

The testbenches drive IREF from a 10 uA source with 10 Mohm in parallel with
1 pF, and the digital inputs through 100 ohm with 2 ns edges. They apply the
trim code before EN rises.

Trim procedure
--------------

Each die is trimmed once in each range on the tester. The surrounding chip
holds two trims (CB1, CB0 and D5 to D0 for each range) and applies the one
that RNG selects. One trim cannot serve both ranges, because the MIM moves with
process while the load on x and z1 that does not switch does not, so the ratio
of the ranges at one trim lies between 0.509 and 0.517 rather than at 0.500
(trim bench, extracted VDDDA, CI run of 914fe19).

For each range (RNG low for 2.00 MHz, RNG high for 1.00 MHz):

1. Apply VDD and IREF, set TM high and raise EN.
2. Coarse step. At each of the four settings CB = 0 to 3, measure FOUT at
   codes 0 and 63, and keep the setting whose geometric mean of the two
   frequencies, sqrt(f(0) f(63)), lies nearest the range's frequency.
3. Fine search. At that setting, search the six bits from D5 down to D0. For
   each bit, set it, wait until the loop has settled and measure FOUT. Keep
   the bit where the frequency is at most the range's frequency and clear it
   otherwise. The frequency rises with the code.
4. Measure the codes next to the pick and keep the one whose frequency is
   nearest to the range's frequency.
5. Store the setting and the code for the range. Set TM low for normal
   operation.

FOUT is VO1 divided by 16, so the 2.00 MHz target is a period of 8.00 us and
the specification's 1.97 to 2.03 MHz is 8.12 to 7.88 us. In the 1.00 MHz range
the target is 16.0 us. A range takes 8 measurements for the coarse step, 6 for
the search and 2 for the neighbours, 16 in all, or 32 for both ranges.

The specification's frequency rows are taken with TM low. The testmode bench
holds 16 x FOUT to VO1 within 0.25% in the 2.00 MHz range (-0.006% at tt,
-0.005% at slow and -0.007% at fast in the CI run of 914fe19). In the
1.00 MHz range the same check at code 32, CB 1, run once outside CI on
94560d6, reads -0.002% at tt, -0.002% at slow and -0.003% at fast.

The trim bench (`make trim CORNER=...`) makes the same procedure in
simulation for both ranges after one characterisation of the blocks. The
coarse step and the search run on the Verilog-A model with the card of that
corner. The transistors then run at the model's pick, where their ratio to
the model gives the model's error, and at every code whose model frequency,
corrected by that error, lies within 0.25% plus half a model step of the
target. The bench keeps the nearest measured code. The candidates run with TM
low, which the testmode row allows.

Characteristics
---------------

Every figure below comes from the clean-clone CI run of commit 914fe19
(`signoff run signoff/siaquad.toml`, SIGNOFF PASS). Figures marked E come from
transistors with both VDDDA instances and the DAC unit array drawn and
extracted, the other blocks as schematics, and M from the Verilog-A model
with its card from the same run. The trimmed figures are at the setting
and code that the trim bench kept at that corner in each range, and the range
rows at the setting that the ends bench kept by the same coarse rule.

.. list-table::
   :header-rows: 1
   :widths: 44 16 8 10 10 12

   * - Parameter
     - Limit
     - Source
     - tt
     - slow
     - fast
   * - Kept setting and code, 2.00 MHz range
     - 
     - E
     - CB 1, 18
     - CB 0, 24
     - CB 3, 26
   * - Frequency after trim (MHz)
     - 1.97 to 2.03
     - E
     - 1.996
     - 2.005
     - 1.997
   * - Step to the neighbouring codes (%)
     - at most 1.0
     - E
     - 0.68
     - 0.63
     - 0.52
   * - Quadrature phase error after trim (deg)
     - -3 to 3
     - E
     - -0.09
     - -0.32
     - -0.42
   * - THD of VO1 after trim (%)
     - at most 4
     - E
     - 0.78
     - 1.22
     - 0.41
   * - THD of VO2 after trim (%)
     - at most 4
     - E
     - 2.09
     - 3.30
     - 1.63
   * - Start-up from EN to 90% amplitude (us)
     - at most 15
     - E
     - 1.84
     - 1.91
     - 1.65
   * - Settling from EN to within 10% (us)
     - at most 15
     - E
     - 6.72
     - 6.27
     - 5.84
   * - VO1/VO2 amplitude ratio after trim
     - 0.9 to 1.1 (stretch)
     - E
     - 1.27
     - 1.40
     - 1.25
   * - Drift with the trim kept at 27 C (%)
     - reported
     - E
     - 0
     - 2.72
     - -3.85
   * - Kept setting and code, 1.00 MHz range
     - 
     - E
     - CB 1, 15
     - CB 0, 21
     - CB 3, 20
   * - Frequency after trim, 1.00 MHz range (MHz)
     - 0.985 to 1.015
     - E
     - 1.000
     - 1.000
     - 0.998
   * - Step to the neighbouring codes, 1.00 MHz range (%)
     - at most 1.0
     - E
     - 0.75
     - 0.69
     - 0.61
   * - Quadrature phase error, 1.00 MHz range (deg)
     - -3 to 3
     - E
     - -0.45
     - -0.52
     - -0.73
   * - THD of VO1, 1.00 MHz range (%)
     - at most 4
     - E
     - 0.64
     - 0.95
     - 0.39
   * - THD of VO2, 1.00 MHz range (%)
     - at most 4
     - E
     - 1.87
     - 2.67
     - 1.64
   * - Start-up, 1.00 MHz range (us)
     - at most 15
     - E
     - 2.70
     - 2.80
     - 2.44
   * - Settling, 1.00 MHz range (us)
     - at most 15
     - E
     - 9.02
     - 9.15
     - 7.59
   * - Smaller amplitude, 1.00 MHz range (mV)
     - at least 50
     - E
     - 71.8
     - 67.5
     - 75.7
   * - Ratio of the ranges at the 2.00 MHz trim
     - reported
     - E
     - 0.5117
     - 0.5088
     - 0.5166
   * - Frequency at code 0, kept setting (MHz)
     - at most 1.80
     - E
     - 1.697
     - 1.614
     - 1.645
   * - Frequency at code 63, kept setting (MHz)
     - at least 2.20
     - E
     - 2.428
     - 2.373
     - 2.283
   * - Smaller amplitude at codes 0 and 63 (mV)
     - at least 50
     - E
     - 68.5
     - 64.1
     - 72.5
   * - Frequency at code 32, CB 1 (MHz)
     - reported
     - E
     - 2.162
     - 1.860
     - 2.496
   * - Smaller amplitude at code 32, CB 1 (mV)
     - at least 50
     - E
     - 69.5
     - 65.5
     - 73.0
   * - Supply current, code 32, CB 1, TM low (uA)
     - at most 450
     - E
     - 370.0
     - 
     - 
   * - Phase error at code 32, 5 mismatch seeds (deg)
     - -3 to 3
     - E
     - -0.77 to -0.47
     - 
     - 
   * - THD of VO1 / VO2 at code 32, 5 mismatch seeds (%)
     - at most 4
     - E
     - 0.64 to 1.17 / 1.50 to 3.78
     - 
     - 
   * - DAC DNL, 30 mismatch seeds (LSB)
     - -0.5 to 0.5
     - E
     - -0.21 to 0.14
     - 
     - 
   * - Phase margin of OTA1, DDA1 and DDA2, worst code (deg)
     - at least 60
     - E
     - 82.9, 76.2, 74.2
     - 84.0, 80.8, 78.0
     - 81.8, 70.0, 68.9
   * - Phase margin of DDA2 alone in its VO2 connection, VDDDA bench (deg)
     - at least 60
     - E
     - 73.0
     - 77.2
     - 67.3
   * - Envelope overshoot after a 10% step, worst code (%)
     - at most 20
     - E
     - 0.15
     - 0.10
     - 4.44
   * - Same, 1.00 MHz range, code 32 (%)
     - at most 20
     - E
     - 0.02
     - 0.13
     - 5.60
   * - 16 x FOUT against VO1 (%)
     - -0.25 to 0.25
     - E
     - -0.006
     - -0.005
     - -0.007
   * - Bank span, highest over lowest setting
     - at least 1.35
     - E
     - 1.368
     - 1.378
     - 1.359
   * - Largest coarse step (%)
     - at most 13
     - E
     - 12.55
     - 12.78
     - 12.31
   * - Switch phase, omega R_on C (mrad)
     - at most 2
     - E
     - 1.30
     - 1.45
     - 1.31
   * - Model against transistors, worst of codes 0, 32, 63 (%)
     - -2 to 2
     - M, E
     - -0.82
     - -0.82
     - -0.63

The divider passes its Icarus testbench (0 failures) and reset test (0 unknown
outputs), and after the OpenROAD flow on sky130hd it has no DRC or routing
violation, 197.25 ns of setup slack and 0.112 ns of hold slack at the worst of
the slow and fast corners with a 5% derate, against its 250 ns clock.

The VO1/VO2 ratio is a stretch goal and is missed at every corner, because it
follows omega R C2, which the trim does not hold.

The frequency moves with temperature after the trim: a die trimmed at 27 C runs
2.72% high at -20 C (slow) and 3.85% low at 85 C (fast) in the 2.00 MHz range,
about 54 to 77 kHz. A low-IF receiver sees that as an error of its IF. Where
the channel filter cannot take it, the receiver must either track the IF in
its own digital part or have the tester's trim repeated by the chip at its
operating temperature, which takes 16 FOUT measurements a range.

Waveforms and spectrum
----------------------

.. figure:: waveforms.png

   VO1 and VO2 over the last cycles of the osc bench record at tt, code 32,
   CB 1, 2.00 MHz range, TM off, with the extracted VDDDA and DAC unit array
   (CI run of 914fe19).

.. figure:: spectrum.png

   Spectra of VO1 and VO2 in dBc from the trim bench's kept transistor
   records at tt in the CI run of 914fe19 (extracted VDDDA and DAC array):
   CB 1, code 18 at 1.996 MHz (top) and CB 1, code 15 at 1.000 MHz (bottom),
   each over 16 cycles after 20 us and 30 us with a Hann window. The third
   harmonic of VO2 is the largest, at -35.4 and -35.8 dBc.

Start-up and settling
---------------------

.. figure:: settling.png

   Swing of each cycle of VO1 and VO2 from EN in the same records (CI run of
   914fe19), with the settled swing and 10% either side. Start-up (the first
   cycle from which every cycle swings at least 90% of the settled swing)
   takes 1.84 us and settling (the swing of both outputs stays within 10% of
   its settled value) 6.72 us in the 2.00 MHz range, and 2.70 us and 9.02 us
   in the 1.00 MHz range.

The first cycles swing several times the settled value, because the loop
starts at full gain and the amplitude loop holds until the envelope first
reaches its reference. Settling, not start-up, is the time to wait before a
receiver or the tester relies on the amplitude.

Frequency against trim code
---------------------------

.. figure:: frequency_code.png

   Frequency against trim code from the model at tt, slow and fast, for every
   bank setting (CB 0 to 3) in the 2.00 MHz range (left) and the 1.00 MHz
   range (right), from `make model-sweep` on 914fe19, with the cards
   characterised on the extracted VDDDA. The heavy curve at each
   corner is the setting that the coarse rule keeps (CB 0 at slow, CB 1 at
   tt, CB 3 at fast, in both ranges), and the bars mark the limits at codes 0
   and 63 (1.80 and 2.20 MHz, halved in the 1.00 MHz range).

At the kept settings the model gives code 0 at 1.601 to 1.683 MHz and code 63
at 2.273 to 2.420 MHz, or 0.804 to 0.854 MHz and 1.180 to 1.247 MHz in the
1.00 MHz range. The frequency rises with every code at every setting. The
largest step is 1.24% at tt, 1.36% at slow and 1.15% at fast (at code 1), and
the step next to the code nearest the target is 0.68% at tt, 0.64% at slow and
0.51% at fast.

DAC linearity and layouts
-------------------------

.. figure:: dac_dnl.png

   DNL of the trim DAC on IOUT1 (I_B1) at tt over the dac bench's 30
   mismatch samples, with the extracted unit array (CI run of 914fe19). The
   step into each code is compared with the average step from code 0 to
   code 63.

.. figure:: dac_array_layout.png

   The drawn DAC unit array, 27 base units and binary groups of 1 to 32
   units in common centroid with a ring of dummies (5883 um²).

.. figure:: vddda_layout.png

   The drawn VDDDA, 61.07 x 88.40 um (5399 um², the layout's area in
   `signoff run signoff/vddda.toml` in the CI run of 914fe19). The OTA
   column is on the left: its tail and bias units at the top, the input pair
   below them and its nfet mirror and cascodes at the bottom. The DDA column
   is on the right: the tail and bias units at the top, the two input pairs
   side by side, the fold sinks and cascodes at the bottom, and the pfet
   mirror with its cascodes at the right edge. The W compensation MIM sits
   above the pairs.

Both instances of the VDDDA run as this layout's extraction. The OTA pair
(w=32 l=2 each) is four fingers in common centroid, A B B A, with a dummy at
each end, in an n-well on its tail. Each DDA pair (w=60 l=0.7 each) is twelve
fingers interdigitated A B B A A B B A A B B A with a dummy at each end, in an
n-well on its own tail, and the two pairs sit side by side with the same
pattern. The dummies are shorted to the neighbouring drain. The tail, diode
and reference units of each stage are single fingers of one size in a row,
with the tails of the two DDA pairs alternating around their diode. The nfet
mirror and the fold sinks share their source diffusion, and their cascodes sit
above them. The pfet mirror's cascodes each have a well on their source. Tap
rings enclose every group, and the pairs' wells are ringed by p-taps as
guards. The ports are labelled on metal at the left and right edges (metal2)
and on the VDD and VSS rails (metal3) at the top and bottom. The layout
passes the PDK's KLayout DRC deck and Magic's full rules and matches
cells/vddda.spice in LVS (`signoff run signoff/vddda.toml`).

The plots are drawn by doc/plots/plots.tcl from recorded runs (`make plots`).

Model
-----

models/siaquad.va is a Verilog-A model of the whole IP with the same pins as
the transistor subcircuit. It is written term by term from the loop's
characteristic equation, s^2 C1 C2 + s (gm1 C2 + G C1 - 2 gm2 C1) + G gm1 = 0
with G = 1/R, and every coefficient is measured on the blocks at one corner:

* R with its DC level, and C1 and C2 at each of the eight bank settings (CB
  and RNG) with the MIM capacitors, switches, wire loads, clamps, the
  amplitude detector's coupling and the comparator's input;
* the trim DAC as a base and six bit currents (and a small term in code^2);
* OTA1 and OTA2 as tanh pairs whose gm, linear range and mirror lag follow
  their tail current (cubic laws in ln I over 2 to 48 uA), with a static
  remainder over both inputs and the input and output loads of each VDDDA on
  x, z1 and ap;
* DDA1 as its two compressing pairs into its output pole, loaded by the MIM
  and wire on ap, and DDA2 as two paths with one pole each;
* OTA2's current set by the amplitude loop, with its set point on OTA2's
  input swing measured at two frequencies in each range;
* the comparator's extra input load on VO1 with TM high.

The model is continuous-time. FOUT is held low through 1 kohm (take the
tester's period as 16 periods of VO1), IREF is a conductance, and the model
draws no supply current and makes no noise. Its amplitude loop is not
characterised for speed, so start-up and envelope steps are the model's own.

To use it in a receiver simulation, build it and write the card for a corner:

.. code-block:: sh

   make model                      # build/model/siaquad.osdi
   make model-sweep                # cards build/model/siaquad_{tt,slow,fast}.mod

and instantiate it in place of the transistor subcircuit:

.. code-block:: spice

   .include build/model/siaquad_tt.mod
   nosc vdd 0 iref en tm d0 d1 d2 d3 d4 d5 cb0 cb1 rng vo1 vo2 fout siaquad_card
   .control
   pre_osdi build/model/siaquad.osdi
   .endc

A 31 us transient of the model takes about a second, against about 45 s for
the transistors with the extracted VDDDA, at the benches' 4 ns step bound.

In the CI run of 914fe19 the model bench compared the model with transistor
runs of the same netlist (extracted VDDDA and DAC array) at codes 0, 32 and
63, at the setting that the coarse rule keeps at each corner in the 2.00 MHz
range:

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Corner
     - Setting
     - Code 0 (%)
     - Code 32 (%)
     - Code 63 (%)
   * - tt
     - CB 1
     - -0.82
     - -0.40
     - -0.31
   * - slow
     - CB 0
     - -0.82
     - -0.29
     - -0.23
   * - fast
     - CB 3
     - -0.63
     - -0.20
     - -0.43

The trim bench prints the model's error at its pick in both ranges. In the
same run it reads +0.51%, +0.35% and +0.19% in the 2.00 MHz range and
+0.84%, +0.90% and +0.40% in the 1.00 MHz range at tt, slow and fast
(transistors over the model). A comparison at other codes, the outer settings
and the 1.00 MHz range (`make model-compare CORNER=tt` on 914fe19, extracted
VDDDA, outside CI) found the model within 0.54% in the 2.00 MHz range and
within 1.47% in the 1.00 MHz range, where code 0 is the worst point. On the
schematic VDDDA the same comparison had given 0.29% and 1.40%.

Phase noise
-----------

These figures are estimates. ngspice has no periodic noise analysis, so the
phase-noise bench (benches/phase_noise.sp, `make phase-noise CORNER=...`)
opens the loop between DDA1's output ap and OTA2's input on the transistors,
holds OTA2's current where the loop gain is exactly 1 at zero phase, and takes
the noise density Sv at the break from .noise and the phase slope from .ac.
Leeson's relation then gives L(df) = Sv / A^2 (f0 / (2 Q df))^2 (1 + fc / df),
with A the carrier's peak at the break from a transient of the same circuit,
Q = (f0 / 2) |dphi/df| from the phase slope alone, and fc the flicker corner
of the noise at the break. The bench first checks that the kit's res_high_po
and an nfet make noise in .noise (the resistor reads 1.00 of 4kTR).

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Estimate, CB 1, code 16
     - tt
     - slow
     - fast
   * - Carrier (MHz)
     - 1.966
     - 1.678
     - 2.289
   * - Loaded Q
     - 0.52
     - 0.48
     - 0.57
   * - Noise at the break (nV/rtHz)
     - 70.5
     - 67.5
     - 75.1
   * - Flicker corner (kHz)
     - 3.3
     - 3.4
     - 3.6
   * - L at 10 kHz (dBc/Hz)
     - -77.1
     - -77.8
     - -76.1
   * - L at 100 kHz (dBc/Hz)
     - -98.2
     - -98.9
     - -97.3

At code 32 the estimate is -75.6 dBc/Hz at 10 kHz and -97.2 dBc/Hz at
100 kHz at tt. The runs were made on 914fe19, the commit of the CI run, with
both VDDDA instances extracted (`signoff sim signoff/siaquad.toml phase_noise
--corner tt,slow,fast`), outside CI. The estimate is for the 2.00 MHz range only.
An RC loop of this kind has a loaded Q near 0.5, so a receiver that needs a
lower phase noise than these figures must clean the reference up after it.
Including the gain slope in Q would lower every figure by 3 to 4 dB, and the
amplitude loop's own noise and AM-to-PM conversion are not in the estimate.

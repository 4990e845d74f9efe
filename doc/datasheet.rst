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
part of 5.26 pF, coarse units of 0.80 pF on CB0 and 1.60 pF on CB1, and a copy
of that set (6.18 pF fixed and the same units) that RNG adds for the 1.00 MHz
range. Every switched capacitor has its bottom plate on an nfet to VSS, and
every switch is on while EN is low. The capacitances are the MIM's at typical.
A coarse step moves the frequency by 9.5% to 12.8%, and the four settings span
1.355 to 1.376 times over tt, slow and fast (bank bench, schematic, CI run of
91ebed2), which takes the spread of gm1/C over process, supply and
temperature.

A 6-bit binary-weighted current-steering DAC above a base of 27 units sets the
tail current I_B1 of VDDDA1, and so gm1, for the fine trim. I(63)/I(0) is 90/27
by design, and f(63)/f(0) at the kept setting is 1.43 at tt, 1.47 at slow and
1.39 at fast (ends bench, schematic, CI run of 91ebed2). VDDDA2 gets 0.375 I_B1 plus a part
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
     - enable. Low turns every current off and holds x and VO1 at VSS. The
       oscillator starts from the rising edge.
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
     - in-phase output (z1), centred at VDD/3
   * - VO2
     - output
     - analog, VDD
     - quadrature output, leads VO1 by 90 degrees, centred at VDD/3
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
   * - Load on VO1 and on VO2 (pF)
     -
     - 0.2
     -
   * - Load on FOUT (pF)
     -
     - 5
     -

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
of the ranges at one trim lies between 0.503 and 0.511 rather than at 0.500
(trim bench, schematic, CI run of 91ebed2).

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
-0.005% at slow and -0.007% at fast in the CI run of 91ebed2). In the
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

Every figure below comes from the clean-clone CI run of commit 91ebed2
(`signoff run signoff/siaquad.toml`, SIGNOFF PASS). Figures marked S come from
the schematic with the extracted DAC unit array, and M from the Verilog-A
model with its card from the same run. The trimmed figures are at the setting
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
     - S
     - CB 1, 15
     - CB 0, 20
     - CB 3, 21
   * - Frequency after trim (MHz)
     - 1.97 to 2.03
     - S
     - 2.002
     - 1.996
     - 1.997
   * - Step to the neighbouring codes (%)
     - at most 1.0
     - S
     - 0.74
     - 0.70
     - 0.58
   * - Quadrature phase error after trim (deg)
     - -3 to 3
     - S
     - -0.03
     - -0.08
     - -0.32
   * - THD of VO1 after trim (%)
     - at most 4
     - S
     - 0.66
     - 0.97
     - 0.49
   * - THD of VO2 after trim (%)
     - at most 4
     - S
     - 1.98
     - 2.81
     - 1.84
   * - Start-up from EN to 90% amplitude (us)
     - at most 15
     - S
     - 1.84
     - 1.92
     - 1.66
   * - Settling from EN to within 10% (us)
     - at most 15
     - S
     - 6.71
     - 6.19
     - 5.84
   * - VO1/VO2 amplitude ratio after trim
     - 0.9 to 1.1 (stretch)
     - S
     - 1.24
     - 1.36
     - 1.21
   * - Drift with the trim kept at 27 C (%)
     - reported
     - S
     - 0
     - 2.58
     - -3.69
   * - Kept setting and code, 1.00 MHz range
     - 
     - S
     - CB 1, 13
     - CB 0, 19
     - CB 3, 18
   * - Frequency after trim, 1.00 MHz range (MHz)
     - 0.985 to 1.015
     - S
     - 0.998
     - 0.997
     - 1.003
   * - Step to the neighbouring codes, 1.00 MHz range (%)
     - at most 1.0
     - S
     - 0.79
     - 0.72
     - 0.64
   * - Quadrature phase error, 1.00 MHz range (deg)
     - -3 to 3
     - S
     - -0.46
     - -0.45
     - -0.75
   * - THD of VO1, 1.00 MHz range (%)
     - at most 4
     - S
     - 0.58
     - 0.85
     - 0.40
   * - THD of VO2, 1.00 MHz range (%)
     - at most 4
     - S
     - 1.91
     - 2.50
     - 1.79
   * - Start-up, 1.00 MHz range (us)
     - at most 15
     - S
     - 2.71
     - 2.81
     - 2.43
   * - Settling, 1.00 MHz range (us)
     - at most 15
     - S
     - 9.05
     - 9.20
     - 7.56
   * - Smaller amplitude, 1.00 MHz range (mV)
     - at least 50
     - S
     - 72.4
     - 68.2
     - 76.2
   * - Ratio of the ranges at the 2.00 MHz trim
     - reported
     - S
     - 0.5061
     - 0.5030
     - 0.5113
   * - Frequency at code 0, kept setting (MHz)
     - at most 1.80
     - S
     - 1.738
     - 1.649
     - 1.690
   * - Frequency at code 63, kept setting (MHz)
     - at least 2.20
     - S
     - 2.490
     - 2.427
     - 2.346
   * - Smaller amplitude at codes 0 and 63 (mV)
     - at least 50
     - S
     - 70.2
     - 65.9
     - 73.9
   * - Frequency at code 32, CB 1 (MHz)
     - reported
     - S
     - 2.216
     - 1.902
     - 2.565
   * - Smaller amplitude at code 32, CB 1 (mV)
     - at least 50
     - S
     - 70.8
     - 66.7
     - 74.3
   * - Supply current, code 32, CB 1, TM low (uA)
     - at most 450
     - S
     - 370.9
     - 
     - 
   * - Phase error at code 32, 5 mismatch seeds (deg)
     - -3 to 3
     - S
     - -0.47 to -0.35
     - 
     - 
   * - THD of VO1 / VO2 at code 32, 5 mismatch seeds (%)
     - at most 4
     - S
     - 0.47 to 0.98 / 1.70 to 2.98
     - 
     - 
   * - DAC DNL, 30 mismatch seeds (LSB)
     - -0.5 to 0.5
     - S
     - -0.21 to 0.14
     - 
     - 
   * - Phase margin of OTA1, DDA1 and DDA2, worst code (deg)
     - at least 60
     - S
     - 83.2, 81.2, 70.4
     - 84.3, 84.0, 73.9
     - 82.2, 77.5, 66.1
   * - Envelope overshoot after a 10% step, worst code (%)
     - at most 20
     - S
     - 0.04
     - 9.73
     - 4.94
   * - Same, 1.00 MHz range, code 32 (%)
     - at most 20
     - S
     - 0.03
     - 0.05
     - 4.62
   * - 16 x FOUT against VO1 (%)
     - -0.25 to 0.25
     - S
     - -0.006
     - -0.005
     - -0.007
   * - Bank span, highest over lowest setting
     - at least 1.35
     - S
     - 1.364
     - 1.376
     - 1.355
   * - Largest coarse step (%)
     - at most 13
     - S
     - 12.31
     - 12.81
     - 12.09
   * - Switch phase, omega R_on C (mrad)
     - at most 2
     - S
     - 1.26
     - 1.41
     - 1.27
   * - Model against transistors, worst of codes 0, 32, 63 (%)
     - -2 to 2
     - M, S
     - -0.57
     - -0.51
     - -0.44

The divider passes its Icarus testbench (0 failures) and reset test (0 unknown
outputs), and after the OpenROAD flow on sky130hd it has no DRC or routing
violation, 197.25 ns of setup slack and 0.112 ns of hold slack at the worst of
the slow and fast corners with a 5% derate, against its 250 ns clock.

The VO1/VO2 ratio is a stretch goal and is missed at every corner, because it
follows omega R C2, which the trim does not hold.

The frequency moves with temperature after the trim: a die trimmed at 27 C runs
2.58% high at -20 C (slow) and 3.69% low at 85 C (fast) in the 2.00 MHz range,
about 50 to 75 kHz. A low-IF receiver sees that as an error of its IF. Where
the channel filter cannot take it, the receiver must either track the IF in
its own digital part or have the tester's trim repeated by the chip at its
operating temperature, which takes 16 FOUT measurements a range.

Waveforms and spectrum
----------------------

.. figure:: waveforms.png

   VO1 and VO2 over the last cycles of the osc bench record at tt, code 32,
   CB 1, 2.00 MHz range, TM off, on the schematic with the extracted DAC unit
   array (CI run of 91ebed2).

.. figure:: spectrum.png

   Spectra of VO1 and VO2 in dBc from the trim bench's kept transistor
   records at tt in the CI run of 91ebed2 (schematic with the extracted DAC
   array): CB 1, code 15 at 2.002 MHz (top) and CB 1, code 13 at 0.998 MHz
   (bottom), each over 16
   cycles after 20 us and 30 us with a Hann window. The third harmonic of
   VO2 is the largest, at -34.9 and -35.4 dBc.

Start-up and settling
---------------------

.. figure:: settling.png

   Swing of each cycle of VO1 and VO2 from EN in the same records (CI run of
   91ebed2), with the settled swing and 10% either side. Start-up (the first
   cycle from which every cycle swings at least 90% of the settled swing)
   takes 1.84 us and settling (the swing of both outputs stays within 10% of
   its settled value) 6.71 us in the 2.00 MHz range, and 2.71 us and 9.05 us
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
   range (right), from `make model-sweep` on 94560d6. The heavy curve at each
   corner is the setting that the coarse rule keeps (CB 0 at slow, CB 1 at
   tt, CB 3 at fast, in both ranges), and the bars mark the limits at codes 0
   and 63 (1.80 and 2.20 MHz, halved in the 1.00 MHz range).

At the kept settings the model gives code 0 at 1.640 to 1.728 MHz and code 63
at 2.340 to 2.488 MHz, or 0.813 to 0.867 MHz and 1.201 to 1.265 MHz in the
1.00 MHz range. The frequency rises with every code at every setting. The
largest step is 1.24% at tt and 1.15% at fast (at code 1), and the step next to
the code nearest the target is 0.76% at tt and 0.59% at fast.

DAC linearity and layout
------------------------

.. figure:: dac_dnl.png

   DNL of the trim DAC on IOUT1 (I_B1) at tt over the dac bench's 30
   mismatch samples, with the extracted unit array (CI run of 91ebed2). The
   step into each code is compared with the average step from code 0 to
   code 63.

.. figure:: dac_array_layout.png

   The drawn DAC unit array, 27 base units and binary groups of 1 to 32
   units in common centroid with a ring of dummies (5883 um²).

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

A 31 us transient of the model takes about a second, against about 80 s for
the transistors.

In the CI run of 91ebed2 the model bench compared the model with transistor
runs of the same netlist at codes 0, 32 and 63, at the setting that the
coarse rule keeps at each corner in the 2.00 MHz range:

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
     - -0.57
     - -0.15
     - -0.06
   * - slow
     - CB 0
     - -0.51
     - +0.02
     - +0.07
   * - fast
     - CB 3
     - -0.44
     - -0.01
     - -0.25

The trim bench prints the model's error at its pick in both ranges. In the
same run it reads +0.30%, +0.08% and +0.01% in the 2.00 MHz range and
+0.83%, +0.89% and +0.40% in the 1.00 MHz range at tt, slow and fast
(transistors over the model). A comparison at other codes, the outer settings
and the 1.00 MHz range (`make model-compare CORNER=tt`, outside CI) found the
model within 0.29% in the 2.00 MHz range and within 1.40% in the 1.00 MHz
range, where code 0 is the worst point.

Phase noise
-----------

These figures are estimates. ngspice has no periodic noise analysis, so the
phase-noise bench (benches/phase_noise.sp, `make phase-noise CORNER=...`)
opens the loop between DDA1's output ap and OTA2's input on the schematic,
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
     - 2.014
     - 1.716
     - 2.351
   * - Loaded Q
     - 0.50
     - 0.47
     - 0.56
   * - Noise at the break (nV/rtHz)
     - 70.0
     - 67.1
     - 74.5
   * - Flicker corner (kHz)
     - 3.5
     - 3.6
     - 3.8
   * - L at 10 kHz (dBc/Hz)
     - -76.6
     - -77.3
     - -75.7
   * - L at 100 kHz (dBc/Hz)
     - -97.8
     - -98.5
     - -96.9

At code 32 the estimate is -75.0 dBc/Hz at 10 kHz and -96.7 dBc/Hz at
100 kHz at tt. The runs were made on 91ebed2, the commit of the CI run, one
a corner (`signoff sim signoff/siaquad.toml phase_noise --corner NAME`),
outside CI. The estimate is for the 2.00 MHz range only.
An RC loop of this kind has a loaded Q near 0.5, so a receiver that needs a
lower phase noise than these figures must clean the reference up after it.
Including the gain slope in Q would lower every figure by 3 to 4 dB, and the
amplitude loop's own noise and AM-to-PM conversion are not in the estimate.

Siaquad datasheet
=================

Siaquad is a 2.00 MHz quadrature oscillator for SKY130 (sky130A), trimmed per
die on the production tester. It gives the I and Q reference of a low-IF
receiver on two outputs, VO1 and VO2, which sit at VDD/3 and are 90 degrees
apart.

Design
------

The loop is the VDDDA oscillator of "VDDDA – New 'Voltage Differencing'
Device for Analog Signal Processing" (Herencsar, Sotner, Metin, Koton, Vrba),
section 2. A first-order all-pass filter on VDDDA1 with C1 is cascaded with a
lossy integrator on VDDDA2 with R and C2 (R = 12.4 kohm of res_high_po,
C1 = C2 = 6.4 pF of cap_mim_m3_1). VO1 is the all-pass filter's capacitor node
and VO2 is formed as x - z1 + vref, where x is the integrator node. We use this
pair rather than the paper's all-pass output because it is in quadrature for
every gm1, R and C, so the trim only has to hold the frequency. The amplitude
ratio VO1/VO2 follows omega R C2, which the trim does not hold.

A 6-bit binary-weighted current-steering DAC above a fixed base current sets
the tail current I_B1 of VDDDA1, and so gm1, while VDDDA2 gets 0.375 I_B1 plus
a part steered by an amplitude loop. The angular frequency is gm1 / C1, which
puts gm1 near 80 uS at the trimmed code. The amplitude loop in the bias block
holds the envelope of x, which is the sum of VO1 and VO2 about vref, to a
reference taken from a resistor divider on VDD. All currents come from a
cascoded mirror on the IREF pin.

In test mode a comparator squares VO1 against vref and a divide-by-16 counter
brings the frequency out on FOUT for the tester. The comparator's input stays
connected with TM low, so the load on VO1 is the same in both modes. Every
block is transistors on the PDK's devices, and the DAC unit array is drawn in
common centroid with dummies.

Pins
----

Every digital input is a CMOS input in the VDD domain. D5 is the MSB of the
trim code.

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
     - trim code, static, D5 the MSB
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

Each die is trimmed once on the tester, and the code that it keeps is held on
D0 to D5 by the surrounding chip.

1. Apply VDD and IREF, set TM high and the code to 0, and raise EN.
2. Measure the period of FOUT on the tester's digital channel. FOUT is VO1
   divided by 16, so the 2.00 MHz target is a period of 8.00 us, and the
   specification's 1.97 to 2.03 MHz is 8.12 to 7.88 us.
3. Search the six bits from D5 down to D0. For each bit, set it, wait until
   the loop has settled and measure FOUT. Keep the bit where the frequency is
   at most 2.00 MHz (the period at least 8.00 us) and clear it otherwise. The
   frequency rises with the code.
4. Measure the codes around the pick and keep the one whose frequency is
   nearest to 2.00 MHz.
5. Hold that code on D0 to D5 and set TM low for normal operation.

The specification's frequency rows are taken with TM low. The testmode bench
holds 16 x FOUT to VO1 within 0.25%, and the CI run of commit a318dc0 read
-0.001% at tt (testmode bench). In the same run the trim bench picked code 16
at tt, 29 at slow and 7 at fast. The trim bench in CI makes the same search on
VO1 with TM off, because a transistor-level run with the divider clocking costs
several TM-off runs, and it measures the code found and the next one up. Each
of its runs applies one code before the EN edge and counts whole VO1 cycles
from 14 us after that edge.

Characteristics
---------------

This table is filled from the CI run and the model.

Waveforms and spectrum
----------------------

.. figure:: waveforms.png

   VO1 and VO2 over the last cycles of the osc bench record at tt, code 32,
   TM off, on the schematic with the extracted DAC unit array. The source and
   the run are in the plot's title.

.. figure:: spectrum.png

   Spectrum of VO1 and VO2 in dBc up to the tenth harmonic, from a record of
   at least 200 cycles of the model. The source and the run are in the plot's
   title.

Frequency against trim code
---------------------------

.. figure:: frequency_code.png

   Frequency against trim code at tt, slow and fast from the model's code
   sweep, with the 2.00 MHz target and the trim window of 1.97 to 2.03 MHz.

DAC linearity and layout
------------------------

.. figure:: dac_dnl.png

   DNL of the trim DAC on IOUT1 (I_B1) at tt over the dac bench's mismatch
   samples, with the extracted unit array. The step into each code is compared
   with the average step from code 0 to code 63.

.. figure:: dac_array_layout.png

   The drawn DAC unit array.

The plots are drawn by doc/plots/plots.tcl from recorded runs (`make plots`).

Model
-----

models/siaquad.va is a Verilog-A model of the whole IP with the same pins as
the transistor subcircuit. It is written term by term from the loop's
characteristic equation, s^2 C1 C2 + s (gm1 C2 + G C1 - 2 gm2 C1) + G gm1 = 0
with G = 1/R, and every coefficient is measured on the blocks at one corner:

* R with its DC level, and C1 and C2 with the MIM capacitors, wire loads,
  clamps, the amplitude detector's coupling and the comparator's input;
* the trim DAC as a base and six bit currents (and a small term in code^2);
* OTA1 and OTA2 as tanh pairs whose gm, linear range and mirror lag follow
  their tail current (cubic laws in ln I over 2 to 48 uA), with the input and
  output loads of each VDDDA on x, z1 and ap;
* DDA1 as its two compressing pairs into its output pole, and DDA2 as two
  paths with one pole each;
* OTA2's current set by the amplitude loop, whose set point on x is
  a + k / f, as the droop of the real detector between peaks makes it;
* the comparator's extra input load on VO1 with TM high.

The model is continuous-time. FOUT is held low through 1 kohm (take the
tester's period as 16 periods of VO1), IREF is a conductance, and the model
draws no supply current and makes no noise. Its amplitude loop is not
characterised for speed, so start-up and envelope steps are the model's own
(it settles in about 10 us).

To use it in a receiver simulation, build it and write the card for a corner:

.. code-block:: sh

   make model                      # build/model/siaquad.osdi
   make model-sweep                # cards build/model/siaquad_{tt,slow,fast}.mod

and instantiate it in place of the transistor subcircuit:

.. code-block:: spice

   .include build/model/siaquad_tt.mod
   nosc vdd 0 iref en tm d0 d1 d2 d3 d4 d5 vo1 vo2 fout siaquad_card
   .control
   pre_osdi build/model/siaquad.osdi
   .endc

A 31 us transient of the model takes about a second, against about 80 s for
the transistors.

Phase noise
-----------

This section is filled from the CI run and the model.

Design notes
============

Each entry is a failure met while the first transistor version of Siaquad was
brought up, with its cause and the fix. Figures come from single runs of the
named bench at the named corner on the schematic (`signoff sim
signoff/siaquad.toml BENCH --corner CORNER`), unless stated.

Bias reference with no current
------------------------------

The first bias block cascoded its IREF diode with VCN, and VCN came from a
pfet copy of the same reference. With VCN at 0 V the cascode was off, no
current flowed anywhere, and the IREF pin ran up towards the bench source's
compliance (25 V in a tt run with behavioural stand-ins for the VDDDAs and the
DAC, made while those blocks were being designed). The reference is now a plain diode.
Only the outputs are cascoded, and the pfet feed has no cascode either, so
there is no second operating point.

DAC too slow for the start-up
-----------------------------

With the DAC unit at W = 2 um, L = 20 um, the unit gate line carried about
32 pF behind an 82 kohm resistor, and I_B1 took 2 to 3 us to appear after EN.
During that time OTA1 was off, z1 stayed at VSS while x rose, and Vo2 sat at
1.45 V. The peak detector held that level, the integrator pulled the gain to
its minimum, and the osc bench at tt showed Vo1 flat at 0.600 V (no
oscillation). Two fixes went in:

* the unit is now W = 1 um, L = 16 um (worst DNL over 30 seeds 0.21 LSB at
  tt, against 0.15 LSB for the larger unit), and the output mirror is W = 4 um,
  L = 8 um;
* the bias block holds the detector and the integrator in reset for about
  3 us after EN, so the amplitude loop never sees the start transient.

Frequency low and supply current high
-------------------------------------

With C1 = C2 = 8 pF and R = 10 kohm, code 32 ran at 1.53 MHz. The DAC
reference was 3.5 uA instead of 5 uA, because the narrow (W = 1 um) pfet feed
device carried 30% less than its width ratio, and the OTA's effective gm in
the loop is below its small-signal value at 100 mV. The feed device was
widened, and C1 and C2 were cut to 6.4 pF with R = 12.4 kohm, which keeps
k = 1 at 2.00 MHz with gm1 near 80 uS.

The same run drew 506 uA, because DDA2 was biased with 20 uA at a 11.75
multiplier. DDA2 now gets 8 uA, which still gives the GBW that the phase
budget needs.

DDA1 phase margin
-----------------

DDA1 drives only OTA2's input gate, so its output pole was no longer
dominant and pm_dda1_deg read 45 degrees at tt. A 0.2 pF MIM on ap brings it
to 72 degrees. The extra lag only moves the frequency, which the trim absorbs.

Amplitude loop collapse and overshoot
-------------------------------------

With a 0.1 uA bleed on a 2 pF hold capacitor, the detector followed a falling
envelope at only 0.05 V/us. After the full-gain start the integrator kept
reducing the gain well after the amplitude had dropped, and the oscillator
died at 9 us and restarted at 12 us (start-up 14.3 us at tt, code 32). The
bleed is now 0.4 uA (0.2 V/us) with an RC filter after the hold capacitor.

The agc bench then read 26% envelope overshoot at code 32, and at code 0 the
oscillator still died for 8 us after the start. A fixed 2 uA floor under the
steered current, a 10 uA steering tail and a 0.5 uA error transconductor tail
brought the overshoot to 0.2% at codes 0, 32 and 63 (agc bench, tt). With the
later detector on x, the CI run reads at most 0.08% at tt and 4.3% at fast.

Divider miscount in ngspice
---------------------------

The kit's flip-flops miscount in ngspice at a 1 ns step or more with the
default truncation error control (FOUT periods of 9 to 13 clocks instead of
16). Every deck that clocks the divider sets `trtol=1 chgtol=1e-16`. With that,
16 x FOUT agrees with Vo1 in the same run to under 0.0001% (testmode bench,
tt).

OTA gm stopped rising at slow
-----------------------------

At slow (ss, 1.71 V, -20 C) the OTA's gm flattened above a 20 uA pin
(136 uS at 20 uA, 141 uS at 30 uA), so code 63 gave only 1.95 MHz against the
2.20 MHz that the specification asks for. The pfet cascodes of the output
mirror had their bodies at VDD, and with that body effect the two stacked
diodes took 1.6 V and pushed the nfet cascode below them into triode. The
cascodes now sit in wells tied to their sources and are twice as wide. gm at
slow now rises to 205 uS at a 30 uA pin, and code 63 at slow gives 2.28 MHz
(ends bench).

Amplitude under mismatch
------------------------

The first quadrature mismatch run (osc bench, 5 seeds at tt) met the phase
limit but put the amplitude anywhere from 1.5 mV to 97 mV. The detector sat on
VO2 at DC, so the DC offsets of OTA1 and DDA2, a few millivolts each, added
straight to a 31 mV amplitude reference. The detector is now AC-coupled, and
its followers and the error pair are larger. Coupling VO2 added 2.2 degrees of
lag, so the loop now holds the envelope of x, which R already loads. Returning
the coupling resistor to vref put 5% of x on vref and cost 4 degrees, so it
returns to a divider tap of its own. Holding x rather than VO2 also keeps the
larger output under control when Vo1/Vo2 moves away from 1.

OTA linearity
-------------

The OTA compresses by 18.6% at 180 mV peak and 8.8% at 120 mV (DC sweep at a
10 uA pin, tt), against the plan's 5% and 2%. The amplitude loop holds x near
125 mV, which puts Vo2 near 75 mV at code 32 and keeps THD of Vo2 at 2.1% at
tt and 2.9% at slow (osc bench, code 32). A
degenerated input stage is the fix if the corners need more margin.

Distortion under mismatch (open)
--------------------------------

The 5-seed mismatch run of the osc bench at tt (code 32) met the quadrature
limit (-1.84 to -1.25 degrees) but gave THD of Vo2 from 3.8% to 9.5% and of
Vo1 from 1.7% to 4.8%, against 2.1% and 0.8% without mismatch. The second
harmonic dominates (up to 6.8 mV on a 73 mV Vo2), so an offset-driven even
term is the suspect: an OTA2 input offset on its compressed transfer, or 2 MHz
ripple in the amplitude loop's current. The cause has not been isolated yet,
and the item is on the pending list.

Bench failures in the first whole CI run
----------------------------------------

The first run of `.ci/run` (33.5 minutes) had three bench faults, fixed since:

* the trim bench at slow asked for the corner's frequency at the 27 C pick
  before the nearest-code step had moved that pick from 38 to 39, and stopped
  on the missing value; the corner is now run at the final 27 C pick, beside
  the TM-off run;
* the testmode bench at slow ran 40 us with TM on, and Vo1 at 1.94 MHz gives
  the fifth FOUT edge only at about 41 us; the TM-on run is now 44 us;
* THD of Vo2 after trim at fast read 3.87%, close to the 4% limit, so the
  amplitude reference was lowered by about 10% (3.58% in a single osc run at
  fast, code 8, and 56 mV for the smaller output at slow, codes 0 and 63).

Bench stand-ins out of step with the bias block
-----------------------------------------------

Reading the cells and benches beside a transient of the whole circuit (tt, code
32, currents read at 3.9 us) found that the bias block gives the DAC 7.5 uA,
not the 5 uA that the dac bench fed it, because the DAC reference was raised
when the frequency was low (above) and the bench was not. The same run gave
DDA1 3.5 uA and DDA2 7.3 uA, under their width ratios, and I_B1 15 uA at
code 32, while the stability bench sank 3.4, 8 and 11 uA. The dac bench now
feeds 7.5 uA and holds the outputs at the 1.2 V they sit at in the loop
(worst DNL over 30 seeds at tt -0.12 to 0.18 LSB, against -0.15 to 0.21 LSB at
5 uA), and the stability bench sinks the currents of that run (margins at tt
89.0, 72.2 and 73.5 degrees, unchanged within 0.3 degrees).

Start-up read as zero
---------------------

The start-up figure counted only cycles that fell below 90% of the settled
amplitude, so a loop whose first cycle already swung that far read 0 us, which
no oscillator can do. It now reads the end of the first cycle from which on
every cycle of both outputs holds 90%: 1.58 us at tt, code 32 (osc bench
record, measured with benches/post/measure.tcl).

Run time of the first version
-----------------------------

A TM-off transient of the whole circuit (31 us at a 2 ns step) takes about
50 s on one thread. With TM on, the divider needs `trtol=1`, and a 34 us run
takes 4 to 5.5 minutes. The trim bench makes up to 8 such runs a corner in
sequence, so it sets the CI wall time: green runs of `.ci/run` took 1706 s,
1905 s, 2054 s and 1996 s on 8 cores, each from a clean clone with an empty
HOME.

Corners, mismatch and the drawn array
=====================================

The entries below come from the work that closed the corners and mismatch and
drew the DAC unit array. Unless stated, figures come from single `signoff sim`
runs on the schematic, some of them in scratch configurations under build/
that differed from the tree only in the change described. Those made after
the array was drawn, and every figure from a CI run, have the extracted array
in place of its schematic. "op" figures come from a DC operating point of the
whole oscillator (`op` with EN high), which is the point the loop oscillates
around.

OTA offsets doubled at OTA2's input
-----------------------------------

Under mismatch THD of Vo2 reached 9.1% (osc bench, tt, sample 1). An op run
over 30 seeds at tt put sigma at 17.3 mV on OTA1's offset (z1 - x), 6.6 mV on
DDA1's and 37.6 mV on OTA2's input (x - ap), and THD of Vo2 followed the size of x - vdc
from sample to sample. The kit's matching constants explain it. The OTA had
three mirrors in its signal path, two of low-threshold nfets (w=4 l=0.5) and one
of low-threshold pfets (w=8 l=0.35), and pfet_01v8_lvt has the worst constant
of the kit (10.9 mV um against 3.4 mV um for nfet_01v8), so the pfet mirror alone
gave 10.8 mV. DDA1 added its fold sinks, which sat in triode (VDS 0.16 V against
VDSAT 0.2 V), and its pfet mirror.

The OTA stage is now a pfet pair (w=32 l=2) with one nfet mirror (w=12 l=4) in a
wide-swing cascode, and the VN side of the pair drives Z itself. The DDA pairs
are twice as long, the fold sinks are standard-threshold devices at a 0.2 V
overdrive, and the DDA cascode bias was raised so that the sinks saturate. In
an op run of the final circuit over the same 30 seeds OTA1's sigma is 2.2 mV,
DDA1's 6.2 mV and OTA2's input 8.0 mV (mean -6.2 mV, worst sample -33.3 mV).
The plan asks 20 mV at 3 sigma with the mean, and these seeds give about 30 mV,
so the budget is missed, while the five samples of the mismatch rows lie within
2.9 mV. The larger DDA mirror that brought DDA1 to 4.5 mV
was taken back out because it cost DDA2 its phase margin (below). Dropping
two of the three mirrors also saved about 75 uA (idd bench at tt, 330 uA
before the range repair added current back).

A slow loop that trims DDA1's output DC was weighed and not built: the offsets
themselves were cheaper to fix once the matching constants were read, and a
loop would have needed to settle within the 20 us before the benches measure.

Lead on z1 from the new OTA stage
---------------------------------

With Z on the pair's drain, the stage's output conductance (about 1 uS at
15 uA) gave z1 a lead of 1.0 degree against x - z1, and the phase error at
code 32 went from -1.4 to -2.1 degrees (osc bench at tt, scratch configuration
with only the OTA stage changed; phases of x, z1, ap and Vo2 taken from one
record). A larger nfet mirror (w=12 l=4 instead of w=6 l=2) puts a pole near
60 MHz under half the stage's current, and its lag cancels that phase lead: -0.77
degrees at tt in the same set-up. A pfet cascode on the output had no room at
fast, where the pair's tail sits only about 0.5 V above z1.

Headroom at code 63
-------------------

Once the range repair raised I_B1 at code 63 to 33 uA, Vo1's THD at fast, code
63 reached 7.6% (ends bench record) because the VP side of the pair had only
0.39 V of VDS above a standard-threshold mirror diode at 0.87 V, and at slow
the tail pfet kept 0.27 V against a VDSAT of 0.15 V before the common-mode
swing. The diode and tail units are now twice as wide and the mirror devices
low-threshold (w=12 l=4), which the op run above includes. A wider pair (w=48)
helped headroom further but raised THD of Vo2 at slow, code 32 from 3.6% to
4.05%, so the pair stays at w=32.

DDA2 phase margin after the DDA resize
--------------------------------------

The longer DDA mirror (w=16 l=1) and a fold sink ratio trimmed to lower the
cascode branch current left DDA2 with 54 degrees at fast and 59 at tt
(stability bench), against 60. The mirror pole and the fold pole both moved
down. The mirror is back at l=0.35 with the original sink ratio, and the
margin is 66.0 degrees at fast (stability bench, fast, all three codes). The
cost is DDA1's offset (sigma 6.2 mV in the op run above, against 4.5 mV).

Amplitude loop out of range at code 63
--------------------------------------

With the unit current raised for the range, code 63 at ff, 1.89 V, 85 C, res
and cap high gave 1.645 MHz, lower than before the change (ends bench at that
crossing). OTA2's fixed share of 0.5 I_B1 already met the oscillation
condition there, so the amplitude loop had nothing left to take away and the
amplitude grew until the OTAs compressed. OTA2 now gets 0.375 I_B1 and the
steered part of its tail is 14 uA instead of 10 uA, which gave 1.84 MHz at the
same crossing.

Smaller output at code 63
-------------------------

The amplitude loop holds x, and x is the vector sum of Vo1 and Vo2, so where
Vo1/Vo2 is about 2 (code 63 at slow) Vo2 falls to x/2.2. The wider range put
Vo2 at 47 mV there (ends bench, slow), under the 50 mV of the row. The
amplitude reference was raised from 41 to 54 mV above vref, which gives 55.7 mV
at slow, codes 0 and 63 (ends bench), and raised THD of Vo2 at code 32 by about
a third.

DAC reference headroom
----------------------

The bias block's pfet that feeds the DAC reference kept 130 mV of headroom
at slow and 70 mV on the worst of 5 seeds (osc bench headroom figures at
slow), because the DAC's reference resistor dropped 0.6 V above the unit gate.
The resistor is now shorter (l=44 instead of 80, about 0.33 V), and the
headroom at slow is 348 mV. The least headroom at slow is now the OTA1 tail's,
140 mV at code 32, and the DDA tails keep at least 294 mV (osc bench at slow in
the CI run of a318dc0).

Envelope overshoot after the range repair
-----------------------------------------

The 14 uA steering tail and OTA2's smaller fixed share raised the amplitude
loop's gain, and the agc bench read 16.7% overshoot at fast and 13.7% at tt,
both at code 63, against 20%. The error transconductor's tail was cut from 0.5
to about 0.33 uA (L = 3 instead of 2), which gave 8.8% at fast and 6.5% at tt
(agc bench, copy of the tree with only that change).

Trim search on transistors
--------------------------

The tester searches on FOUT with TM on, but a TM-on transient costs several
TM-off ones because the divider's flip-flops need `trtol=1`. Until the
model-guided search exists, the trim bench searches on Vo1 with TM off, which
the testmode row allows, since it holds 16 x FOUT to Vo1 within 0.25%. A search
run stops at 18 us and counts whole cycles from 15 us. Against the settled
frequency this window reads 0.03% low at slow, code 32, and closer at tt and
fast. On the first transistor version the new search picked the same codes as
the TM-on one (18, 35 and 8).

While the bench was reworked, one trim read code 32 at slow as 1.941 MHz in the
search and 2.067 MHz in its final run, because the cells were edited during
the run and each run reads the harness and its includes when it starts. The
bench keeps their text and fails if it changed.

The agc bench's reference step stays at 20 us. At slow, code 63 the envelope
still falls about 0.3 mV/us at that time, and a step at 18 us cut the measured
change from 2.65 to 1.79 mV. Its windows are 16 to 20 us before the step and 30
to 34 us after it. The testmode bench runs TM off first and then stops the
TM-on run 64 Vo1 periods after 2 us, from the TM-off frequency, and takes one
FOUT period from the third rising edge. One period agreed with two within
0.0001% at tt and slow.

Drawing the DAC unit array
--------------------------

Magic in batch mode prints a Tcl error and still exits 0, so a broken layout
script would have left an old GDS or none. `make layout` deletes the GDS before
Magic runs and fails if none is written. KLayout drew Magic's port labels at
their own size in the picture, where they overlapped, so the picture script
sets a fixed text size.

Bench and script details
------------------------

* In Tcl regular expressions the first quantifier sets the greediness of the
  whole pattern, so a lazy `(.*?)endmodule` ran across modules of the kit's
  cell stubs and lost conb_1's LO pin. The divider netlist script splits the
  stub file at each `endmodule` instead.
* In ngspice control scripts `$code.z1` reads a variable named `code.z1`, so
  the stability bench writes `{$code}`.
* A worst-of over a preset vector would keep a zero for a failed measure. The
  stability bench takes the least of the named figures directly, so a failed
  measure leaves no figure.
* BSIM4 in ngspice reports a pfet's vds and vdsat as positive numbers, so the
  headroom measures use node voltages and the magnitude of vdsat.

Crossings
---------

Each block's shortest bench ran once at every crossing that the
specification's ranges allow, outside CI, with `make crossings JOBS=8`
(`scripts/crossings.tcl`, crossing list in `scripts/crossings.txt`) on the
schematic with the extracted array and no mismatch. "rc low" and "rc high"
are res and cap both low or both high. The other crossings keep res and cap
with the process (high with ss, low with ff), at the corner's supply unless
stated (ss 1.71 V, ff 1.89 V). Limits are those of the rows that the benches
feed. A miss is marked.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure
     - ss -20 C 1.89 V
     - ff 85 C 1.71 V
     - ss 85 C
     - ff -20 C
     - ss -20 C rc low
     - ss 85 C rc low
     - ff -20 C rc high
     - ff 85 C rc high
     - tt rc low
     - tt rc high
   * - Code 0 (MHz), at most 1.80
     - 1.065
     - 1.550
     - 1.054
     - 1.605
     - 1.452
     - 1.475
     - 1.145
     - 1.126
     - 1.538
     - 1.098
   * - Code 63 (MHz), at least 2.20
     - 2.461
     - 2.850
     - 2.176 (miss)
     - 3.453
     - 3.383
     - 3.073
     - 2.452
     - 2.107 (miss)
     - 3.290
     - 2.337
   * - Smaller amplitude, codes 0 and 63 (mV)
     - 58.7
     - 65.1
     - 59.7
     - 66.8
     - 62.4
     - 66.9
     - 59.7
     - 62.2
     - 66.8
     - 59.7
   * - Code 32 (MHz)
     - 2.091
     - 2.637
     - 1.903
     - 2.954
     - 2.880
     - 2.675
     - 2.098
     - 1.914
     - 2.823
     - 2.007
   * - Phase error, code 32 (deg)
     - -0.58
     - -1.980
     - -0.833
     - -0.605
     - -0.61
     - -0.714
     - -0.668
     - -1.500
     - -0.631
     - -0.709
   * - THD Vo1, code 32 (%)
     - 1.059
     - 1.385
     - 0.563
     - 0.755
     - 1.034
     - 0.584
     - 0.779
     - 0.815
     - 0.634
     - 0.648
   * - THD Vo2, code 32 (%)
     - 3.162
     - 2.112
     - 1.864
     - 2.470
     - 3.008
     - 1.829
     - 2.510
     - 2.281
     - 2.110
     - 2.156
   * - Vo1/Vo2, code 32
     - 1.658
     - 1.426
     - 1.620
     - 1.466
     - 1.435
     - 1.432
     - 1.663
     - 1.639
     - 1.444
     - 1.636
   * - Least headroom, code 32 (mV)
     - 246
     - 330
     - 226
     - 377
     - 141
     - 238
     - 377
     - 391
     - 302
     - 303
   * - Margin OTA1 (deg)
     - 84.9
     - 83.4
     - 84.5
     - 83.6
     - 83.7
     - 83.0
     - 84.9
     - 84.7
     - 83.3
     - 84.7
   * - Margin DDA1 (deg)
     - 81.7
     - 74.0
     - 78.4
     - 78.3
     - 80.3
     - 76.9
     - 79.6
     - 76.0
     - 77.8
     - 79.2
   * - Margin DDA2 (deg)
     - 74.0
     - 65.9
     - 69.6
     - 70.8
     - 73.9
     - 69.6
     - 70.8
     - 66.0
     - 70.4
     - 70.4
   * - DAC non-monotonic steps
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - DAC code 63 (uA)
     - 33.2
     - 33.3
     - 33.1
     - 33.4
     - 33.0
     - 33.1
     - 33.3
     - 33.4
     - 33.2
     - 33.2
   * - Comparator hysteresis (mV)
     - 13.0
     - 5.940
     - 11.0
     - 9.200
     - 13.3
     - 11.0
     - 9.200
     - 6.200
     - 10.3
     - 10.3
   * - Comparator delay, 60 mV (ns)
     - 42.0
     - 35.5
     - 43.8
     - 36.4
     - 43.3
     - 43.8
     - 36.4
     - 35.6
     - 40.0
     - 40.0
   * - Supply, code 32 (uA)
     - 363
     - 400
     - 369
     - 392
     - 366
     - 388
     - 372
     - 393
     - 390
     - 370

Every bench ran at every crossing and none failed. Code 63 misses 2.20 MHz at
ss and at ff with res and cap high, both hot (2.176 and 2.107 MHz), where the
first version gave 2.151 and 2.175 MHz. The range repair moved the top up at
every other crossing, and both misses still reach 2.00 MHz. A binary DAC can't
cover these crossings with steps under 2.4% at the bottom: frequency spans a
factor of about 1.7 between ff, -20 C, rc low and ff, 85 C, rc high at the
same code, and about 1.57 is the most that 63 binary steps can span with
2.4% steps at a pick near code 5. Both misses are listed.

The trim bench is not a block's shortest bench, but it ran at the four
crossings where the trim lands lowest, because the steps are largest there:

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Crossing
     - Code
     - f (MHz)
     - Step to the next code
     - THD Vo2 (%)
     - Phase error (deg)
   * - ff -20 C
     - 5
     - 2.011
     - 3.1%
     - 5.09 (miss)
     - 0.49
   * - tt rc low
     - 6
     - 1.979
     - 2.8%
     - 4.20 (miss)
     - 0.39
   * - ss -20 C rc low
     - 7
     - 1.999
     - 3.2%
     - 5.53 (miss)
     - 0.46
   * - ff 85 C 1.71 V
     - 7
     - 1.981
     - 2.45%
     - 2.96
     - 0.04

The trimmed frequency meets 1.5% at each, but the steps pass the plan's 2.4%
and THD of Vo2 misses 4% wherever res and cap are low. The amplitude loop
holds x, and where Vo1/Vo2 is near 1 Vo2 takes most of x, so OTA2's input
swings about 190 mV. Holding Vo2 (OTA2's input) instead of x would keep OTA2's
swing the same at every corner and still give the smaller output 55 mV at
code 0, but a detector on VO2 loads DDA2 (it cost 2.2 degrees in the first
version), so that change waits for its own review. Both items are listed.
Command: `signoff sim build/crossings.toml trim --corner NAME --samples 0`.

Mismatch at slow, fast and the trimmed code
-------------------------------------------

The 5 fixed seeds of the osc bench ran once outside CI at slow and fast
(`signoff sim signoff/siaquad.toml osc --corner slow`, and fast), and at tt at
code 15, where the trim lands at tt (the same bench with `.param code=15`, in
a scratch configuration). Schematic with the extracted array.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Case
     - THD Vo1 (%)
     - THD Vo2 (%)
     - Phase error (deg)
     - Least headroom (mV)
   * - tt, code 32 (rows thd_vo1_mismatch, thd_vo2_mismatch)
     - see the results table
     - see the results table
     - see the results table
     -
   * - tt, code 15
     - 1.07 to 1.21
     - 2.85 to 3.52
     - -0.14 to 0.00
     - 364 to 384
   * - slow, code 32
     - 1.22 to 1.70
     - 3.10 to 4.12 (miss)
     - -0.66 to -0.42
     - 119 to 144
   * - fast, code 32
     - 0.68 to 1.06
     - 2.13 to 2.95
     - -1.28 to -1.08
     - 460 to 481

One seed at slow misses 4% on Vo2. It is listed.

Margins at the CI corners
-------------------------

In the CI run of a318dc0 every binding row is at least 10% inside its limit at
tt, slow and fast but one. Code 63 at slow gives 2.403 MHz against 2.20, 9.2%
inside. More current at code 63 raises Vo1/Vo2 there as well, and the smaller
output at codes 0 and 63 at slow (55.7 mV against 50) would then lose its own
margin, or the amplitude reference would have to rise and take THD of Vo2 at
slow with it. DDA2's phase margin at fast, 66.1 degrees against 60, is 10.1%
inside.

CI run time
-----------

The clean-clone run of `.ci/run` on a318dc0, with an empty HOME on 8 cores,
took 559 s: 480 s for the rows of signoff/siaquad.toml, 55 s for its fault and
about 20 s for signoff/dac_array.toml. The longest benches were the trim (289
to 311 s a corner, against its 40-minute time-out), testmode (189 to 210 s,
against 30 minutes) and agc (170 to 187 s, against 30 minutes). Before the
search ran TM-off, green runs took 1706 to 2054 s.

The model and the model-guided trim
-----------------------------------

The entries below come from the work that built the Verilog-A model
(models/siaquad.va), its bench (benches/model.tcl) and the production trim on
it (benches/trim.tcl). Transistor figures are from the schematic with the
extracted DAC array. Every model figure names the model runs that made it.

Model agreement, first three versions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model takes every coefficient from block runs at the corner
(scripts/model/model.tcl): the top level without its VDDDAs for R, C1, C2,
the DAC at every code and the comparator's load, each VDDDA in its own loop
connection at six OTA currents for its gm, lag, compression and pin loads, and
the bias block driven with a sine on x for the amplitude loop's set point.
The bare frequency (10) of the paper, with the measured gm1 and loads, is
about 10% above the transistors. Its parts were added one at a time, each
checked with `signoff sim signoff/siaquad.toml model --corner tt` (model
error at codes 0, 32 and 63 against transistor runs of the same netlist):

1. OTA gm, lag and pin loads as quadratic laws in ln(I), tanh compression fitted
   at 120 mV, DDA paths as gains with one pole each, a mean-square envelope with
   a pure integrator: +4.48, +1.40 and +1.91%. The block decks had floating
   nodes on ap and VO2 (held by sources since), so their operating points fell
   back to transient ones and the DAC read non-monotonic codes.
2. With the decks fixed and DDA1 as its two pairs of equal range into its
   output node (the pair on x behind the fold's mirror): +2.73, +1.05 and
   +1.70%. A block run of DDA1 alone with the loop's swings (x at 138 mV, z1 at
   117.5 mV, 31.6 degrees behind) showed 0.57 degrees more lag than with small
   swings, and the two-pair model gives 0.56.
3. With cubic laws (the quadratic ones left up to 6% on the lags and 0.4% on
   gm), the amplitude set point measured at 1.25 and 2.75 MHz as a + k / f (the
   detector droops between peaks, so x settles at 152 mV at code 0 against
   137 mV at code 32), the current that x and z1 drive into ap through OTA2's
   gates, and a code^2 term in the DAC: +1.29, +0.11 and +0.09% at tt, +1.98,
   +0.24 and +0.09% at slow, +0.55, +0.61 and +2.35% at fast. The gate coupling
   onto ap was the largest single part: the waveforms of the whole circuit
   showed the model's ap 1 degree behind the transistors' before it went in.

Two faults of the bench itself turned up on the way. The model's amplitude
loop, a pure integrator on a mean-square envelope, rang for 20 us at fast,
code 63, so the 15 to 18 us window caught x anywhere from 128 to 152 mV. An
integrator with a zero and an envelope without ripple (x's AC part squared
plus its slope over omega squared) now settle it in about 10 us. And ngspice
wrote its gmin-stepping notes into the middle of printed lines, so one run
lost a figure; the notes now go to their own file.

Model agreement, fourth version
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow, code 0, OTA2 swings about 220 mV at 5 uA. Its block run with the
loop's swings showed 0.37 degrees more lag and 1.4% more compression than with
small swings, where the model had neither. Each OTA now splits its tail into
two halves, one of which passes a mirror whose pole follows its own current,
and the compression is fitted to the sweep's fundamental at the loop's swing
(100 mV for OTA1 and DDA1's pairs, 200 mV for OTA2) instead of at one point.
OTA2's input load on ap follows OTA2's current. The model bench then read
(`signoff sim signoff/siaquad.toml model --corner NAME`):

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Corner
     - Code 0 (%)
     - Code 32 (%)
     - Code 63 (%)
   * - tt
     - -0.02
     - -0.25
     - -0.11
   * - slow
     - +0.48
     - -0.08
     - -0.08
   * - fast
     - -0.62
     - +0.23
     - +2.13 (miss)

At fast, code 63 (3.02 MHz, 85 C) the model is 2.13% fast. The waveforms of
both show OTA1 and C1 within 0.3% of each other (from Vo1 against x), DDA1
0.24 degrees short of the transistors' lag, and the transistors with 2.5% second
harmonic on Vo1 and x 34 mV under its open-loop level, against 0.9% and 22 mV
in the model. Characterising the blocks at 2.5 MHz instead of 2.0 MHz gave
2.21%, so the lags are linear in frequency, and fitting OTA2's compression at
150 mV instead of 200 mV gave 2.07%, so its range is not the cause either. The
rest is the transistors' even-order distortion at that corner, which the
model's odd compression does not carry.

Model agreement, fifth version
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A tcltest case of the compression fit (a pure tanh sweep) found the fitted
range 2.6% long, because the ratio of the fundamental was taken against the
+-20 mV chord rather than the slope. The fit now compares both against their
own chords. The amplitude loop's envelope is now AC-coupled, as the detector
is, so x's level shift under large swings no longer reads as amplitude. The
CI run of a641b4f (model bench, transistor runs of the same netlist) reads:

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Corner
     - Code 0 (%)
     - Code 32 (%)
     - Code 63 (%)
   * - tt
     - -0.45
     - -0.31
     - -0.14
   * - slow
     - -0.16
     - -0.14
     - -0.11
   * - fast
     - -0.98
     - +0.15
     - +2.07 (miss)

Moving the model's x down by 12 and 25 mV at fast, code 63 (its R's DC level
changed by hand in one model run each, 31 us) moved its frequency by only
+0.05% and +0.11%, so the level shift alone does not account for the miss in
the model as it stands. The blocks are characterised at x's open-loop level;
at a level 34 mV lower the transistors' pairs could behave otherwise, which
was not run. The row stays on the pending list at fast, with two things to
try: the blocks characterised at the level x settles at, and an even term in
OTA2's transfer from a sweep in which x and ap move as they do in the loop
(the present sweeps move one input, so their even part is not the loop's).

Code sweeps and the long record
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`make model-sweep` runs the model over all 64 codes at tt, slow and fast, each
with its own card, into build/model/sweep_*.txt. Run once on the tree of
a641b4f:

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Corner
     - Code 0 (MHz)
     - Code 63 (MHz)
     - Nearest 2.00 MHz
     - Step there (%)
     - Largest step (%)
   * - tt
     - 1.280
     - 2.744
     - 16
     - 1.45
     - 5.91 (code 0 to 1)
   * - slow
     - 1.030
     - 2.400
     - 29
     - 0.88
     - 6.79 (code 0 to 1)
   * - fast
     - 1.557
     - 3.080
     - 7
     - 2.52 (over the plan's 2.4%)
     - 5.32 (code 0 to 1)

Every code step rises. Half the step next to the target bounds the trimmed
error, 1.26% at fast against the row's 1.5%. The fast step is the trim_step
miss already listed. `make model-spectrum CORNER=tt` ran the model 140 us at
its own trim (code 16, 2.004 MHz). Over 200 cycles from 20 us it reads THD
1.59% on Vo1 and 4.08% on Vo2, against 1.10% and 2.93% on the transistors at
code 15 in the CI trim. The model's harmonics are about 40% high. Its
compression is fitted to the fundamental at the loop's swing, not to the
harmonics, and the difference was not looked into further, so the spectrum in
the datasheet is the model's and no THD row takes a figure from it.

Production trim on the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim bench characterises the blocks at the corner (and at 27 C away from
27 C, side by side), makes the 6-bit search on the model's Vo1, and runs the
transistors TM-off at the model's pick. Their ratio to the model is the
model's error there.
Every code whose model frequency, corrected by that error, lies within the
error plus half the largest model step near the pick of 2.00 MHz then runs on
transistors, and the nearest measured code is kept. The corner's candidates
run to 31 us, so the one kept gives the trimmed rows without another run.
Drift from a 27 C trim takes the same path at 27 C and one corner run at the
27 C code, unless that code has run already.

The CI run of a641b4f (trim bench, fifth model version) reads:

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Corner
     - Model pick
     - Transistors over the model at the pick (%)
     - Transistor runs
     - Code kept
     - Frequency (MHz)
   * - tt
     - 15
     - +0.51
     - 2
     - 15
     - 1.986
   * - slow (and 27 C)
     - 29 (33)
     - +0.21 (+0.13)
     - 5
     - 29 (33)
     - 1.996
   * - fast (and 27 C)
     - 6 (5)
     - +0.62 (+0.76)
     - 4
     - 7 (6)
     - 2.014

The search on transistors alone made 7, 14 and 13 runs. At tt the kept code
15 reads 1.986 MHz against 2.014 MHz at code 16, 0.70% and 0.72% from the
target. At slow the 27 C code 33 needed one more run at -20 C for the drift.

The clean-clone run of `.ci/run` on a641b4f, with an empty HOME on 8 cores,
took 997 s: the rows of signoff/siaquad.toml 757 s, its four faults 214 s, and
the build, the Tcl tests and signoff/dac_array.toml the other 26 s. The model and trim benches each
characterise the blocks first (about two minutes a corner, and the trim does it
at 27 C as well, side by side).

The capacitor bank and the 1.00 MHz range
=========================================

The entries below come from the work that added the capacitor bank, the fine
DAC, the new amplitude loop and the 1.00 MHz range. Figures are from single
runs of the named bench on the schematic with the extracted DAC array, at the
commit named.

Fine DAC base against the outer crossings
-----------------------------------------

The bank takes the spread of gm1/C in steps of about 11%, and the DAC only
has to bridge one step with margin. The first fine DAC had 29 base units
(I(63)/I(0) about 3.2). At ff, -20 C with res and cap low, the coarse rule
keeps the highest setting (CB = 3), and code 0 gave 1.821 MHz there against
1.80 (ends bench, `make crossings` on the base-29 tree). Cutting the base to 27
units moved code 0 there to 1.780 MHz while code 63 at ss, 85 C with res and
cap high, at the lowest setting, stayed at 2.254 MHz (ends bench at both
crossings, a638fad). The array generator and the DAC's cascode count follow the
base, and the DAC array still signs off.

Coarse step at slow
-------------------

With coarse units of 20 um a side (0.82 pF), the first step of the bank read
13.20% at slow against the plan's 13% (bank bench in the CI run of a638fad).
The load that does not switch (pins, gates, wire and the OTAs' lag, about
0.9 pF on each node) stays put while MIM moves with the corner, so the steps
are largest at slow. Units of 19.7 um a side (0.80 pF) give 10.0% to 12.8% at
slow and 9.5% to 12.1% at fast, with a span of 1.356 at fast against 1.35
(bank bench, bec494f). The copy's units shrank with them, so the ratio of the
ranges is unchanged.

Bank bench readings
-------------------

The bank bench reads each node's capacitance from its short-circuit
admittance with the loop held at its DC point. Three things were met while it
was built:

* the admittance carries the OTAs' lag, so OTA2 at full gain adds about 1.6 pF
  to x and OTA1 takes about 0.7 pF off z1, and the steps read about 0.4 points
  under the oscillator's;
* the DC point of the whole circuit took twice as long with gmin stepping as
  with source stepping, and each of the sixteen AC runs redoes it, so the bench
  sets gminsteps=0 (about 20 s a corner);
* `ac lin 2` from 1 to 2 MHz did not give both frequencies, so the bench asks for
  three points and reads the first and the last.
* at slow, source stepping fails before each AC run and ngspice finds the DC
  point by its transient operating point, which signoff reports as a note in
  the CI run of 91ebed2. It happens as well without the lone bank described
  below (scratch copy of the bench at slow), so it comes from the whole
  circuit. The capacitances there follow the same pattern as at tt and fast,
  but the cause has not been traced.

In the CI run of a638fad the switch phase read 23.9 mrad at fast against 2,
after the new amplitude loop was merged. The bench took the real part that
switching RNG adds to x, and RNG also doubles the detector's return resistors
on x. The row now reads the switches' real part on one bank alone, its top on
an AC source (1.27 mrad at fast, 1.41 mrad at slow, bec494f). The detector's
own load on x is the same fraction of its admittance in both ranges, because
its resistors double with C.

Bottom plates with the switches off
-----------------------------------

An off unit's bottom plate is held only by its switch's junction. When EN falls
and the clamps take the top plate from about 0.6 V to VSS, the bottom plate
follows it down to about -0.5 V, and in the EN-low operating point it has no
defined level. Every switch is therefore on while EN is low, and the gate
logic is NOR2 and AOI21 gates with not-EN as an input. The bottom plates stay
at or above -0.217 V in the osc and trim benches from EN (19ac5c7).

Crossings with the bank
-----------------------

Every block's shortest bench ran again at every crossing with the bank, on
94560d6 (`make crossings JOBS=4`, no mismatch, schematic with the extracted
array), and no row missed in any of the 60 runs. The ends bench applies the
coarse rule on transistor runs at the crossing, so the codes 0 and 63 below
are at the setting it kept. The crossings are named as in the first crossing
table above.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure
     - ss -20 C 1.89 V
     - ff 85 C 1.71 V
     - ss 85 C
     - ff -20 C
     - ss -20 C rc low
     - ss 85 C rc low
     - ff -20 C rc high
     - ff 85 C rc high
     - tt rc low
     - tt rc high
   * - Kept setting
     - 0
     - 3
     - 0
     - 3
     - 3
     - 3
     - 0
     - 0
     - 3
     - 0
   * - Code 0 at the kept setting (MHz), at most 1.80
     - 1.692
     - 1.661
     - 1.586
     - 1.794
     - 1.693
     - 1.626
     - 1.753
     - 1.653
     - 1.709
     - 1.669
   * - Code 63 at the kept setting (MHz), at least 2.20
     - 2.481
     - 2.294
     - 2.254
     - 2.569
     - 2.502
     - 2.328
     - 2.496
     - 2.269
     - 2.457
     - 2.385
   * - Smaller amplitude at codes 0 and 63 (mV), at least 50
     - 73.0
     - 66.8
     - 65.0
     - 75.8
     - 65.3
     - 65.2
     - 73.9
     - 72.8
     - 70.5
     - 69.6
   * - Code 32, CB 1 (MHz)
     - 1.946
     - 2.520
     - 1.788
     - 2.778
     - 2.681
     - 2.516
     - 1.972
     - 1.824
     - 2.652
     - 1.885
   * - THD of Vo2 at code 32 (%), at most 4
     - 3.26
     - 1.66
     - 1.59
     - 2.39
     - 2.48
     - 1.42
     - 2.71
     - 2.10
     - 1.83
     - 2.07
   * - Phase margin DDA2 (deg), at least 60
     - 74.0
     - 65.9
     - 69.6
     - 70.8
     - 73.9
     - 69.6
     - 70.8
     - 66.1
     - 70.4
     - 70.4
   * - Supply current at code 32 (uA), at most 450
     - 357.5
     - 389.4
     - 361.3
     - 384.2
     - 359.1
     - 378.9
     - 365.7
     - 384.7
     - 381.5
     - 363.6
   * - Least tail headroom at code 32 (mV)
     - 290.3
     - 218.8
     - 95.8
     - 434.1
     - 195.9
     - 186.8
     - 425.9
     - 278.7
     - 361.1
     - 268.7

The two misses of code 63 at the hot crossings with res and cap high are gone:
the bank keeps its lowest setting there, and code 63 gives 2.254 MHz at ss,
85 C and 2.269 MHz at ff, 85 C rc high. The closest figure is code 0 at
ff, -20 C, 1.794 MHz at the highest setting against 1.80 (0.33% inside), where
the bank has no more capacitance to add. The drawn VDDDA will add parasitic
capacitance and lower every frequency, which moves that margin up and the one
at ss, 85 C down (2.5% today), so the base is revisited with the extracted
VDDDA.

The trim bench ran at the two crossings at the ends of the spread and at the
two where res and cap are low and THD of Vo2 had missed 4% (`signoff sim
build/crossings.toml trim --corner NAME --samples 0` on 94560d6, C1 and C2
in both ranges):

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Crossing
     - Setting, code (2.00 / 1.00 MHz)
     - f (MHz)
     - Step to a neighbour (%)
     - THD Vo2 (%)
     - Settling (us)
   * - ss 85 C
     - 0, 30 / 0, 29
     - 1.9954 / 1.0006
     - 0.50 / 0.53
     - 1.63 / 1.50
     - 7.61 / 10.83
   * - ff -20 C
     - 3, 11 / 3, 9
     - 2.0012 / 1.0034
     - 0.83 / 0.88
     - 2.38 / 2.53
     - 5.61 / 8.04
   * - tt rc low
     - 3, 17 / 3, 14
     - 1.9989 / 0.9984
     - 0.71 / 0.77
     - 1.79 / 1.89
     - 5.91 / 7.91
   * - ss -20 C rc low
     - 3, 17 / 3, 14
     - 2.0059 / 1.0030
     - 0.76 / 0.83
     - 2.32 / 2.65
     - 5.10 / 7.83

Every trimmed row is met at these crossings. THD of Vo2 falls from 4.20 to
1.79% at tt rc low and from 5.53 to 2.32% at ss -20 C rc low, because the
amplitude loop now holds OTA2's input swing rather than x. The step next to
the trimmed code stays under 1.0% in both ranges. Drift from a 27 C trim reads
+3.32% at ff -20 C and -3.25% at ss 85 C.

Amplitude loop on OTA2's input
------------------------------

The old loop held the envelope of x with a peak detector, whose set point
drooped with the period (about 119 mV + 42.6 mV MHz/f at tt), so x would have
settled about 15% higher at 1.00 MHz and THD of Vo2 would have followed k. The
new loop couples x and ap through MIM and high-resistance returns onto a
degenerated nfet pair and averages the full-wave difference, which is OTA2's
input 2 (Vo2 - vref). These failures were met while it was built, in agc, osc
and trim bench runs before 0a28b42:

* a low resistance in the ripple filter made the followers slew on the falling
  half of each peak, and the averaged level drooped like a peak detector, so
  the filter resistor is high;
* with only the tail of the first-crossing comparator cut while disarmed, its
  output pull-down drew 7.5 uA through the mirror and the pair ran backwards,
  so the mirror's supply is cut as well;
* in the 1.00 MHz range the loop overshot by 15 to 22% at fast, and the
  detector's ripple at the lower frequency took THD of Vo2 to 5.7% at slow,
  code 0, so RNG doubles the integrator and filter capacitors and raises the
  error transconductor's gm by shorting a third of its degeneration;
* without a floor under the steered current, the loop overshot below the
  oscillation condition at code 0 and the oscillator stopped for about 8 us,
  so a fixed 2 uA stays on OTA2;
* a fixed 3 us hold let the envelope overshoot to about 2.5 times its settled
  value. The hold now ends at the first crossing of the reference after a
  1.6 to 2 us blanking time, with the integrator preset to the edge of full
  gain.

The settling time (envelope of both outputs within 10% of its settled value)
is 6.7 us at tt in the 2.00 MHz range and 9.1 us in the 1.00 MHz range (trim
bench, 94560d6).

Memory of the model's set-point deck
------------------------------------

The model takes the amplitude loop's set point from a deck with seven copies of
the detector, one at each amplitude. The first version copied the whole rest
of the top level seven times. ngspice keeps the kit's model parameters for each
transistor instance, so the deck took 2.4 GB, and with three corners side by
side the machine killed runs ("child killed: kill signal"). Each copy is now
the bias block alone with the detector's divider, 180 to 530 MB a deck
(76c631f).

Runs out of memory in CI
------------------------

The CI run of a638fad failed after 1409 s. The ends bench at slow lost a run
to the kernel's OOM killer and the trim bench at fast exited with an error,
while the trim at three corners, the model bench and the ends bench ran side by
side. A trim at one corner alone peaks at 19 ngspice processes and about 7 GB
(trim bench at fast, measured with ps every 2 s), and its largest deck holds
0.8 GB. The benches now share one pool of tokens in build/slots, one a core,
and a run starts only with a token. The first version read the core count with
nproc, which follows OMP_NUM_THREADS, and signoff sets that to 1 for ngspice,
so every bench ran one process at a time. The count is now read with
OMP_NUM_THREADS unset.

The model's load on ap
----------------------

With the detector's coupling on ap added to DDA1's fit, the model fell to
-1.95% at tt and -2.18% at slow (model bench). The rest of the top level,
which the model measures for the loads on x, z1 and ap, still held the 0.2 pF
MIM and the wire on ap, and the all-pass deck adds the same loads to DDA1, so
they were counted twice. The rest now leaves out the loads on ap, and its
admittance at ap is the detector's coupling alone. The model bench then read
-0.57% at tt, -0.51% at slow and -0.44% at fast (worst of codes 0, 32 and 63
at the kept setting, 94560d6), where fast had been +2.07% before the bank.

Model at other codes, settings and the 1.00 MHz range
-----------------------------------------------------

The model bench judges codes 0, 32 and 63 at the kept setting in the 2.00 MHz
range. `make model-compare CORNER=tt` (run once on 94560d6, outside CI)
compares the model with transistor runs elsewhere:

.. list-table::
   :header-rows: 1

   * - CB
     - RNG
     - Code
     - Model (MHz)
     - Transistors (MHz)
     - Model error (%)
   * - 1
     - low
     - 16
     - 2.0112
     - 2.0170
     - -0.29
   * - 1
     - low
     - 48
     - 2.3685
     - 2.3706
     - -0.09
   * - 0
     - low
     - 32
     - 2.4872
     - 2.4917
     - -0.18
   * - 3
     - low
     - 32
     - 1.8130
     - 1.8154
     - -0.13
   * - 1
     - high
     - 0
     - 0.8666
     - 0.8788
     - -1.40
   * - 1
     - high
     - 32
     - 1.1186
     - 1.1239
     - -0.47
   * - 1
     - high
     - 63
     - 1.2654
     - 1.2685
     - -0.24

The worst point is code 0 in the 1.00 MHz range, at -1.40%. The trim bench
prints the model's error at its pick in both ranges, and in the 1.00 MHz range
it reads 0.83% at tt and 0.89% at slow (transistors over the model, trim
bench on 94560d6), so the candidates there are corrected by about 1% before
the transistors run. The comparison was not run at slow or fast.

Other model fixes
-----------------

* The OTA laws are cubics in ln(I). EN low takes the currents to zero, where
  the cubic ran away, so the laws are held to the currents they were fitted at
  (2 to 48 uA).
* The coarse rule's model runs at the outer settings go down to 0.87 MHz at
  slow, code 0, so they run for three counting windows to count at least two
  whole cycles.
* The model bench counted the model's cycles over a longer window than the
  transistors', so the two now share one window.
* Two procedures chose the coarse setting, one in the model package and one in
  the ends bench, with different distance measures. There is now one rule
  (the log distance of sqrt(f(0) f(63)) from the target), and every bench uses it.

Trim with the bank
------------------

The trim applies the coarse rule on the model, makes the 6-bit search on the
model within that setting, and runs the transistors at the candidates. The
first candidate bound (the model's error plus half the largest step) took up to
six candidates. The bound is now 0.25% of the target plus half a model step,
after the model's frequencies are corrected by its error at its pick. With the
model closed, one or two codes a range are left (trim bench at tt and slow on
94560d6, and at fast on the tree before it). The kept records are kept.txt and kept_1m.txt in the trim's
run folder, for the datasheet's plots.

DAC fault with the bank
-----------------------

The planted DAC fault (MSB steering pair swapped) was caught by the range rows
of the ends bench. With the bank, those rows need ten transistor runs a corner,
so the fault now names the DAC's monotonic row, which a DC run of the DAC
bench catches.

Spurs between harmonics in the datasheet's spectrum
---------------------------------------------------

The datasheet's spectrum showed components at -97 to -120 dBc near 1.3, 3.3,
5.3 and 9.3 MHz. They came from the plot script, which resampled ngspice's
uneven time steps by linear interpolation before the FFT. The steps follow the
waveform's curvature, so the interpolation error repeats with the signal and
mixes with the step pattern. Cubic interpolation removes them, and a
transistor record at tt resampled that way shows no component between the
harmonics.

Start-up level
--------------

The start-up time counted each output's cycles from the mean of Vo2, while the
settling time used each output's own mean. The two levels were 596 and 604 mV
in the trim bench at tt, so the figure hardly moved, but an output with its own
DC shift would have been timed against the wrong level. Start-up now uses each
output's own mean over the settled window (e957298).

Datasheet plots in both ranges
------------------------------

* With 24 curves the frequency plot's legend covered curves in each panel, so
  one legend sits in a strip below both panels.
* The spectrum's title, which names both kept codes, did not fit a 640 px
  canvas, which is now 720 px wide.
* On a linear axis the first cycles of start-up (up to about 590 mV) squashed
  the settling plot's 10% band, so its swing axis is logarithmic.
* The plot tests first wrote their scratch files into the working directory,
  and now use a folder under TMPDIR.
* `make model-sweep` ran the three corners into one run folder, which signoff
  empties before each run, so the earlier corners' logs were lost. Each corner
  now has its own folder.

Vo1 dip after EN
----------------

Right after EN rises, Vo1 goes to about -0.16 V at tt and -0.19 V at fast for
about 0.7 us (osc bench on cb9548f). No junction conducts at that level, and the dip is capacitive.
While EN is low the DDA tails and wells float high, and each pair's gate on
z1 sees about 0.36 pF to them. When the DDA bias arrives the tails fall by
about 1.5 V and pull 1.1 to 1.3 pC out of z1 through the pairs of DDA1 and
DDA2. z1 recovers when I_B1 arrives, about 0.9 us after EN (the DAC's output
reaches 90% at 0.92 to 1.04 us, limited by its bias feed). The dip halves in the
1.00 MHz range, where z1 carries twice the capacitance.

The drawn VDDDA
===============

The VDDDA is drawn once by layout/vddda.tcl, and both instances run as Magic's
extraction of it (capacitance only) in every oscillator bench, in the model's
block runs and in the VDDDA's own bench. In the entries below "extracted" means
that netlist and "schematic" means cells/vddda.spice as it stood. The figures
come from single `signoff sim` runs at one corner on b4517ae or on the tree
just before it, unless stated. The VDDDA bench (benches/vddda.sp) is DDA2's
loop alone, opened at WFB, with the currents that VDDDA2 draws in the
oscillator at tt, code 32, and VO2's pin and wire load.

DDA2's phase margin on the extracted cell
-----------------------------------------

The first extraction put DDA2's phase margin at 57.6 degrees at fast in the
VDDDA bench, against 65.3 on the schematic, and at 59.4 degrees in the
stability bench (worst of codes 0, 32 and 63), against 66.1. DDA1 fell from
77.5 to 69.4 degrees there. The unity-gain frequency fell as well (76.8 MHz
against 89.4 in the VDDDA bench), so the second poles had come down. We reran
the VDDDA bench's deck at fast by hand with parts of the extraction taken out:

.. list-table::
   :header-rows: 1

   * - Netlist of the VDDDA
     - Phase margin (deg)
     - Unity gain (MHz)
   * - schematic
     - 65.3
     - 89.4
   * - extracted
     - 57.6
     - 76.8
   * - extracted, without the wiring capacitors
     - 60.6
     - 87.1
   * - extracted, without the wiring capacitors and the dummies
     - 65.3
     - 89.3

The wiring and the drawn devices take about half each. In the layout every
finger's source and drain is a strip of its own, so each fold node carries six
strips in each pair, and Magic books their whole perimeter along the gates
(247 um on fold_a, where the schematic had 3.5 um). The shorted dummies add
two more strips to fold_a in each pair. Magic had booked most of fold_a's
junction on one dummy, so the last row also drops that junction. Added one
node at a time, 20 fF moved the margin by -1.7 degrees on mirror_ac, -0.9 on
fold_b, -0.7 on mirror_a, -0.6 on fold_a and +1.0 on mirror_b.

The fix is a 0.2 pF MIM (w=8 l=12.5) from W to VSS in the cell, so the output
node sets the dominant pole in both instances. The VDDDA bench then reads 73.0,
77.2 and 67.3 degrees at tt, slow and fast (extracted, unity gain 54.8, 55.9
and 52.3 MHz). The top level had a 0.2 pF MIM on ap for DDA1's margin, and that
one is gone, because DDA1 now has the cell's own. With both, the stability
bench at fast read 81.7, 76.1 and 68.9 degrees for OTA1, DDA1 and DDA2, and
without the one on ap 81.8, 70.0 and 68.9. Keeping both cost 1.4% of
frequency at code 32 at tt (2.139 against 2.170 MHz, osc bench), because
DDA1's lag sits inside the loop.

Dummies and LVS
---------------

The OTA pair's dummies first had their gates on the pair's well (ota_tail) and
their outer strips on drain_p. signoff's LVS drops only shorted dummies, so it
counted a sixth pfet_01v8_lvt. Each dummy's gate now joins its own outer strip,
so all three terminals sit on the neighbouring drain. Such a dummy carries no
current and adds only junction capacitance to that drain. The DDA pairs'
dummies are tied the same way, to fold_a.

Rules met while drawing
-----------------------

* The OTA pair's well (ota_tail) and DDA pair A's well (tail_a) were 0.71 um
  apart, against 1.27 um between n-wells on different nets. The DDA column
  moved 0.57 um to the right.
* The fold sinks' shared source was 15.2 um from the nearest p-tap, past the
  latch-up distance of 15 um (LU.2 in Magic's rules). A tap strip now runs
  beside the sinks down to the ring.
* The MIM's bottom plate must keep 1.2 um from unrelated metal3 (1.34 um in
  Magic's rules). A 10 x 10 um plate did not fit between the straps of sink_ref
  and tail_b, so the plate is 8 x 12.5 um.
* Every via1 and via2 needs 0.03 um of metal beyond the cut in one direction,
  so metal2 lines are 0.32 um wide and end 0.2 um beyond their last via.

Tail headroom with the extracted cell
-------------------------------------

ngspice names the extracted devices X0, X1 and so on, so the osc bench could no
longer read the vdsat of the VDDDA tails by instance name, and its run failed on
the missing vectors. The bench now prints each tail's source-drain voltage
(vsd_*_mv, the least over the settled window) and keeps the headroom of the DAC
reference pfet, which is still schematic. At tt, code 32 the OTA tails keep
464 and 495 mV and the DDA tails at least 632 mV (osc bench on b4517ae), and
the schematic's headroom figures from the run before put their vdsat near
0.1 V.

OTA2's offset on the drawn cell
-------------------------------

`make offset` runs benches/offset.sp, the whole oscillator's operating point
with EN high at code 32, CB 1 and TM low, over signoff's 30 fixed seeds at tt.
scripts/model_config.tcl writes its configuration under build/ with the same
cells as signoff/siaquad.toml. The target fails when a sample's operating point
needed ngspice's transient fallback. The amplitude loop's hold latch has no set
input at DC, so source stepping stalled on it for one seed and the deck keeps
gmin stepping; the latch's state moves OTA2's input by less than 0.05 mV.

.. list-table::
   :header-rows: 1

   * - Figure at tt (mV)
     - Schematic VDDDA
     - Extracted VDDDA
   * - OTA2's input, mean
     - -4.70
     - -4.33
   * - OTA2's input, sigma
     - 6.67
     - 8.81
   * - OTA2's input, worst sample
     - -14.57
     - -20.08
   * - OTA2's input, abs(mean) + 3 sigma
     - 24.71
     - 30.75
   * - OTA1's balance z1 - x, sigma
     - 2.02
     - 1.71
   * - DDA1's output error, sigma
     - 6.49
     - 7.64

The schematic column ran on the tree before the VDDDA's layout key (3f79071
with the offset deck), the extracted column on b4517ae. A change of netlist
gives the fixed seeds other draws, and 30 samples pin sigma to about 13%, so
part of the difference between the columns may be the draws rather than the
drawing. Both miss the 20 mV at 3 sigma with the mean that the Siaquad
architecture budgets, and DDA1's own offset is the largest
part, so offset_budget stays on the pending list. The earlier 30-seed figures
(sigma 8.0 mV, worst -33.3 mV) came from a run whose deck was not kept in the
project.

THD under mismatch
------------------

The 5-seed rows at tt hold on the extracted cell: phase error -0.77 to -0.47
degrees, THD of Vo1 0.64 to 1.17% and THD of Vo2 1.51 to 3.79% (osc bench at
tt on b4517ae). THD of Vo2 on sample 2 is within 10% of its 4% limit, and at
slow the same seeds give 2.31 to 5.06% (outside CI, thd_mismatch_slow on the
pending list). The worst seeds are the ones with the largest imbalance at
OTA2's input.

We did not mend this in the cell. The DDA's offset is mostly its pfet mirror
(w=16 l=0.35, low threshold), and a longer mirror was tried in the VDDDA bench
on the schematic with the W compensation (30 seeds at tt for the offset, no
mismatch for the margin at fast):

.. list-table::
   :header-rows: 1

   * - Mirror
     - DDA offset sigma (mV)
     - Phase margin at fast (deg)
   * - w=16 l=0.35 (as drawn)
     - 6.39
     - 73.5
   * - w=24 l=0.6
     - 4.98
     - 70.0
   * - w=32 l=0.7
     - 4.57
     - 68.1
   * - w=16 l=1
     - 4.31
     - 66.8

The extraction takes about 6 degrees from these margins, so each option would
need a larger compensation capacitor, which slows DDA1 and moves the frequency
again, and none of them brings OTA2's input within 20 mV by itself, because
OTA1 adds twice its own offset. The lever that the architecture names for the
budget is a slow loop that nulls OTA2's imbalance through DDA1's output DC (Siaquad
architecture, section "Offsets and range, after the first transistor
version"), a change of architecture with its own review.

What moved
----------

The table sets the last CI run on the schematic VDDDA (91ebed2) against the
clean-clone CI run of 914fe19, where both VDDDA instances run extracted.
Between the two, the VDDDA gained its 0.2 pF MIM on W, the 0.2 pF on ap went,
the bank's coarse units grew from 19.7 to 20 um a side (next entry), so the
CB 1 to CB 3 rows carry that change as well, and the oscillator runs' step
bound went from 2 to 4 ns (entry "CI time with the drawn cell"), which moves
no figure here by more than one in its last digit. Every figure is from
transistors with the extracted DAC array, and the model's row compares the
model with them.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure
     - tt, schematic
     - tt, extracted
     - slow, schematic
     - slow, extracted
     - fast, schematic
     - fast, extracted
   * - Frequency at code 0, kept setting (MHz)
     - 1.738
     - 1.697
     - 1.649
     - 1.614
     - 1.690
     - 1.645
   * - Frequency at code 32, CB 1 (MHz)
     - 2.216
     - 2.162
     - 1.902
     - 1.860
     - 2.565
     - 2.496
   * - Frequency at code 63, kept setting (MHz)
     - 2.490
     - 2.428
     - 2.427
     - 2.373
     - 2.346
     - 2.283
   * - Trimmed frequency (MHz)
     - 2.002
     - 1.996
     - 1.996
     - 2.005
     - 1.997
     - 1.997
   * - Trim, setting and code
     - CB 1, 15
     - CB 1, 18
     - CB 0, 20
     - CB 0, 24
     - CB 3, 21
     - CB 3, 26
   * - Trimmed frequency, 1.00 MHz range (MHz)
     - 0.998
     - 1.000
     - 0.997
     - 1.000
     - 1.003
     - 0.998
   * - Trim, 1.00 MHz range
     - CB 1, 13
     - CB 1, 15
     - CB 0, 19
     - CB 0, 21
     - CB 3, 18
     - CB 3, 20
   * - Phase error after trim (deg)
     - -0.03
     - -0.09
     - -0.08
     - -0.32
     - -0.32
     - -0.42
   * - Same, 1.00 MHz range (deg)
     - -0.46
     - -0.45
     - -0.45
     - -0.52
     - -0.75
     - -0.73
   * - THD of VO1 / VO2 after trim (%)
     - 0.66 / 1.98
     - 0.78 / 2.09
     - 0.97 / 2.81
     - 1.22 / 3.30
     - 0.49 / 1.84
     - 0.41 / 1.63
   * - Same, 1.00 MHz range (%)
     - 0.58 / 1.91
     - 0.64 / 1.87
     - 0.85 / 2.50
     - 0.95 / 2.67
     - 0.40 / 1.79
     - 0.39 / 1.64
   * - Settling from EN (us)
     - 6.71
     - 6.72
     - 6.19
     - 6.27
     - 5.84
     - 5.84
   * - Same, 1.00 MHz range (us)
     - 9.05
     - 9.02
     - 9.20
     - 9.15
     - 7.56
     - 7.59
   * - k = VO1/VO2 after trim
     - 1.24
     - 1.27
     - 1.36
     - 1.40
     - 1.21
     - 1.25
   * - Ratio of the ranges at the 2.00 MHz trim
     - 0.5061
     - 0.5117
     - 0.5030
     - 0.5088
     - 0.5113
     - 0.5166
   * - Phase margin of OTA1, worst code (deg)
     - 83.2
     - 82.9
     - 84.3
     - 84.0
     - 82.2
     - 81.8
   * - Phase margin of DDA1 (deg)
     - 81.2
     - 76.2
     - 84.0
     - 80.8
     - 77.5
     - 70.0
   * - Phase margin of DDA2 (deg)
     - 70.4
     - 74.2
     - 73.9
     - 78.0
     - 66.1
     - 68.9
   * - Model against transistors, worst of codes 0, 32, 63 (%)
     - -0.57
     - -0.82
     - -0.51
     - -0.82
     - -0.44
     - -0.63
   * - Bank span / largest coarse step (%)
     - 1.364 / 12.31
     - 1.368 / 12.55
     - 1.376 / 12.81
     - 1.378 / 12.78
     - 1.355 / 12.09
     - 1.359 / 12.31

The frequency fell by 2.1 to 2.7% at codes 0, 32 and 63. At slow the kept
setting is CB 0, which switches no unit in, so the 2.1 to 2.2% there is the
drawn cell alone. The trim picks codes 2 to 5 higher. DDA1 lost 3 to 8
degrees, because its compensation is now the cell's own MIM on W in place of
the larger load on ap, and DDA2 gained about 3 to 4. The model's worst error
moved 0.2 to 0.3 points further below the transistors and stays well inside
2%. THD of VO2 at slow rose from 2.81 to 3.30% at the trimmed code, which
moved from 20 to 24, and it stays 17% inside its limit.

Bank span with the drawn cell
-----------------------------

The first CI run with both instances extracted (08f0524) failed on bank_span,
1.3484 at fast against at least 1.35, where the schematic had given 1.355.
The extracted cell adds pin capacitance that does not switch. Magic books
11.5 fF on VP, 11.6 fF on VN, 27.5 fF on Z, 15.5 fF on DN and 12.9 fF on DP
of each instance, about 66 fF more on x and 67 fF on z1 (extracted netlist of
08f0524). The oscillator agreed with the bench: at fast, code 32, CB 0 ran at
2.7975 MHz and CB 3 at 2.0719 MHz, a span of 1.3502 (osc bench at fast with
`--at cb=0,3` on the same tree).

The coarse units grew from 19.7 to 20 um a side (0.80 to 0.82 pF) in both
sets. The bank bench reads a span of 1.359 at fast and a largest step of
12.78% at slow (CI run of 914fe19), where the schematic had 1.355 and 12.81%.
With units of C_U and 2 C_U the two rows pull against each other, because the
load that does not switch stays put while the MIM moves with the corner, so
neither can have much margin. Units of unequal size, switched as a
thermometer, would give both rows room, and that change belongs with the
drawn bank.

Margins on the extracted cell
-----------------------------

In the CI run of 914fe19 every binding row is at least 10% inside its limit at
tt, slow and fast, except these:

* bank_span, 1.359 at fast against 1.35 (0.7% inside), and
  bank_coarse_step_max, 12.78% at slow against 13% (1.7%), for the reason in
  the entry above.
* frequency_code63, 2.283 MHz at fast against 2.20 (3.8% inside), and
  frequency_code0, 1.697 MHz at tt against 1.80 (5.7%). On the schematic they
  were 6.6% and 3.4% inside. The two rows need f(63)/f(0) of at least 1.22 at
  the kept setting, the DAC gives 1.39 to 1.47, and the coarse rule leaves the
  setting's middle up to half a coarse step (5 to 6.4%) from 2.00 MHz. One of
  the ends therefore lands within a few percent of its limit at some corner.
  A wider DAC range would raise the step to the neighbouring codes (0.52 to
  0.75% now, against 1%).
* thd_vo2_mismatch, 3.78% on sample 2 against 4% (entry "THD under mismatch"
  above).

DDA2's phase margin at fast, 10.1% inside on the schematic, is now 14.8% inside
(68.9 degrees).

CI time with the drawn cell
---------------------------

The first CI run with both instances extracted (08f0524, clean clone, empty
HOME, 8 cores) took 1922 s against the specification's aim of 30 minutes, and
the trim took 1241, 1363 and 1448 s at tt, slow and fast against half its
40-minute time-out. One osc run at tt alone takes 88.4 s on the extracted cell
against 80.9 s on the schematic, 9% more (`signoff sim ... osc --corner tt`
with one core, each cell in turn). Both runs take the same 15530 time points,
every step at the bench's 2 ns, and ngspice's matrix load grows by 14% with
the devices: 80 in each VDDDA against 52, because the pairs are 28 fingers
and dummies in place of 4 devices.

Two changes in the benches took the time back and change no figure:

* The trim and the model bench each characterised the same netlist at the
  same corner, about 430 s of CPU a corner (124 s on 8 cores at tt). The card
  is now kept in build/cards under a digest of its inputs, and the second
  bench to ask waits for the first and reads its card. Two benches started
  together on the same inputs got the same card as a characterisation
  without the cache.
* Model runs took a run token and waited behind the transistor runs of other
  benches, up to 237 s for a run of about one second in the trim at fast.
  Model runs now take no token.

With the card kept, the CI run of 74c9422 took 1498 s, with the trim at 942,
1028 and 1283 s, still over half its time-out at fast. The ends bench, with a
20-minute time-out, took 350 to 701 s, over its half as well. The next run
(5c99a31, model runs without a token) gave the same figures to the last digit
and took 1674 s, with the trim at 1338 to 1386 s and ends at up to 692 s. The
benches' order and the load at the start vary from run to run, and the
characterisation at the start of each trim waited for run tokens that the
ends bench's eight parallel runs held.

The lasting fix is in the time step. Every oscillator run held ngspice's step
at the bound that the deck gives, 2 ns in the 2.00 MHz range (250 points a
cycle), so the bound alone set a run's time. At 4 ns the osc run at tt takes
7786 time points and 44 s against 15530 and 76 s (one run alone, extracted
cell, ngspice's own count). Its figures moved by -0.018% in frequency, -0.02
mV in amplitude, 0.0001 degrees in phase and 0.002 and 0.005 points of THD.
The 1.00 MHz range keeps twice the step, now 8 ns. The oscillator runs of the
osc, trim, ends and model benches use the new bound, and the model runs with
them, so the model's agreement compares runs at the same step.

On 7545f61 with the new step, the rows of signoff/siaquad.toml took 1173 s in
the CI run (stopped after that, during the fault runs), and the trim 766 to
953 s. The ends bench at slow still took 757 s. Its third run waited seven
minutes for a token: the bench starts its runs one at a time, and each freed
token went to whichever waiting run looked first, nearly always one of the
characterisations' forty-odd. Waiting runs now queue for tokens in the order
they asked.

The CI run of b6c1ba7, with both changes, took 1325 s: the trim 798 to 867 s,
ends 152 to 568 s and agc 555 to 614 s, each within half its time-out (40, 20
and 30 minutes). Against the CI run of 74c9422 at 2 ns, every trim kept the
same setting and code, no frequency moved by more than 0.024%, no THD by more
than 0.008 points and the model's agreement by at most 0.003 points. The agc
and idd benches then took the same bound, which moved the agc overshoots by
up to 0.16 points (4.60 to 4.44% at fast) and the supply current by less than
0.1 uA.

The CI run of 914fe19 took 1201 s. Its three longest benches were the trim
(792 to 846 s a corner, against half its time-out at 1200 s), ends (288 to
508 s, against 600 s) and testmode (418 to 478 s, against 900 s). The agc
bench took 259 to 275 s. The next run (4a6698a, comments only) gave the same
figures, but ends took 609 s at fast. It had started two minutes after the
other benches, and each of its ten runs waited 45 to 80 s for a token, because
it asked for one run at a time and each request went to the back of the queue.
The ends bench now queues each stage's runs together (eight, then two).

The CI run of d79c45c took 1352 s with every figure the same as on 914fe19.
Its three longest benches were the trim (1045 to 1079 s a corner, against
1200 s), testmode (535 to 708 s, against 900 s) and agc (377 to 394 s, against
900 s), and ends took 159 to 264 s (against 600 s). The trim now has the
least margin. Its characterisation, which still asks for its block runs one at
a time, took about twelve of its eighteen minutes.


The model's DDA1 lag turned into a lead
---------------------------------------

The model's card takes DDA1's mirror lag from the ratio of ap's responses to z1
and to x at 2 MHz in the block run (-Hz/Hx = 2 + j omega tau). On the extracted
cell the fit reads a negative tau at every corner: -0.60 ns at tt, -0.72 to
-0.74 ns at slow and -0.45 to -0.48 ns at fast (cards of the CI run of
08f0524). We did not trace the sign to one node of the extraction. The model
wrote the lag as tau ddt(V(pair1)) on the pair's own node, so a negative tau
made a pole in the right half-plane at 210 to 360 MHz, and the first CI run on the
extracted cell (b4517ae) stopped in the trim bench at fast with "Timestep too
small" on the model's square-wave source. The model now writes a negative tau
as a lead on the pair's source, tau ddt of the tanh term, which is the same
first-order response at 2 MHz (omega tau is 0.006) and has no pole.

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

Run time
--------

A TM-off transient of the whole circuit (31 us at a 2 ns step) takes about
50 s on one thread. With TM on, the divider needs `trtol=1`, and a 34 us run
takes 4 to 5.5 minutes. The trim bench makes up to 8 such runs a corner in
sequence, so it sets the CI wall time: green runs of `.ci/run` took 1706 s,
1905 s, 2054 s and 1996 s on 8 cores, each from a clean clone with an empty
HOME.

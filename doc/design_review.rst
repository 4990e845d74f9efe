Design review
=============

The plan was reviewed before design work began, by working concrete cases
through the requirements and the plan. A second reading of the plan and the
specification added two cases (the last two rows). The table keeps each
finding, what was done about it, and the run that covers it. A finding marked
open is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 32 base units plus 63 code units give f(63)/f(0) of only 1.46, while
       code 0 at fast and code 63 at slow need at least 1.50.
     - serious
     - The OTAs run in strong inversion, where gm follows the square root of
       the tail current, so the base was cut to 10 units (I(63)/I(0) = 7.3).
       The base is retuned from corner runs of the ends bench.
     - rows frequency_code0 and frequency_code63 (ends bench)
   * - The crossings of passives against temperature need f(63)/f(0) of
       about 2.1, beyond a 6-bit DAC with steps under 2.4%.
     - serious
     - Kept as crossing runs outside CI. A crossing that misses is recorded
       with its best figure.
     - crossing runs, recorded in the design notes (not run yet, listed)
   * - A self-limited OTA2 at a fixed excess puts Vo2 at 5 to 8% THD, and a
       bench-current tail follows neither 1/R nor gm's drift.
     - serious
     - The amplitude loop in the bias block sets OTA2's remaining tail from
       the envelope of Vo2, and starts from full gain at EN.
     - rows thd_vo1 and thd_vo2 (trim bench), stability_amplitude_loop
       (agc bench)
   * - Vo1 = k Vo2 falls under the planned floor at fast code 0, and at slow
       code 63 the loop nets swing past the input pairs' window.
     - serious
     - Vo2 is regulated, the amplitude rows ask for 50 mV on both outputs,
       the input pairs are low-threshold pfets, and the loop sits at VDD/3
       where those pairs keep their tail headroom.
     - rows oscillates_every_corner and oscillation_condition (osc and ends
       benches at slow)
   * - With the loop opened at VDDDA1's v- inside the oscillator, the rest of
       the network has right-half-plane poles, so the margin reads nothing
       useful.
     - serious
     - OTA1's loop is measured on the all-pass filter alone, with x driven
       through R in parallel with C2. The DDA loops are opened at their
       feedback ports with the oscillator loop broken.
     - row stability_apf_ota (stability bench)
   * - A 100 MHz closed-loop bandwidth is only a 72 to 77 MHz GBW, so the
       phase budget at slow adds to 2.9 to 3.5 degrees.
     - minor
     - DDA2 is sized for a GBW of at least 150 MHz with its load at fast.
     - rows phase_error, oscillates_tt, stability_output_dda
   * - The search picks a code with TM on, but the row measures TM off, so
       half a step plus the TM shift can pass 1.5%.
     - minor
     - Steps at trimmed codes stay under 2.4% and the comparator's input
       capacitance barely changes with TM.
     - rows frequency_trimmed and test_mode_fout
   * - The trim needs about 20 sequential transistor runs a corner.
     - minor
     - The corner search and the 27 C search run side by side, one step of
       each at a time, so a corner takes about 8 sequential runs.
     - CI wall time, recorded in the design notes
   * - The DAC rows were thought to run at every corner.
     - rejected
     - Rows with samples and no corners run at typical only. The unit is
       still sized with margin.
     - row dac_dnl
   * - DDA input pairs (z, w) and (p, n) make Vo2 = x - r (z1 - vref), so a
       2.5% tail mismatch between the pairs turns Vo2 by about 1.25 degrees,
       and no phase bench had mismatch.
     - serious
     - The DDA uses the pairs (z, n) and (p, w), so a pair mismatch only
       scales Vo2. A fixed-seed mismatch run of the whole oscillator holds
       the phase error to the same 3 degrees.
     - row quadrature_mismatch (osc bench, 5 samples at tt)
   * - An overshoot taken as a share of the whole envelope lets a loop with
       damping 0.1 pass after a small kick.
     - serious
     - The agc bench steps the amplitude reference by about 10% and takes the
       overshoot as a share of the resulting envelope change, at codes 0, 32
       and 63.
     - row stability_amplitude_loop (agc bench)

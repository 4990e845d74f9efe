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

Review of the first transistor version
--------------------------------------

The first landed version was read and rerun before the corners were closed:
its netlists, the osc bench's records with and without mismatch, the ends and
osc benches at six crossings and a whole CI run. These findings came out of
it. None of them eased a limit.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - Under mismatch (osc bench, tt, sample 1) OTA2's input sat 73 mV off
       balance and THD of Vo2 reached 9.1% (3.5 to 9.1% over 5 samples).
       OTA1's offset appears twice at OTA2's input through the all-pass.
     - serious
     - The offsets were cut at their source. The OTA stage has one nfet
       mirror instead of three low-threshold mirrors, with a larger pair,
       and DDA1's pairs and fold sinks were resized. A slow loop that trims
       DDA1's output DC was not built. Over 30 samples the operating point
       still misses the plan's 20 mV at 3 sigma (design notes).
     - own rows thd_vo1_mismatch and thd_vo2_mismatch (osc bench, 5 samples
       at tt); the same samples at slow, fast and the tt trimmed code in the
       design notes
   * - Code 63 gave 2.151 MHz at ss, 1.71 V, 85 C and 2.175 MHz at ff, 1.89 V,
       85 C, both with res and cap high, against 2.20 MHz.
     - serious
     - The DAC base is 7 units and the unit 0.47 uA instead of 10 units of
       0.36 uA, OTA2 takes 0.375 I_B1 with a 14 uA steered part, and the
       amplitude reference was raised to keep the smaller output at code 63.
       With steps under 2.4% at every pick, a binary DAC can't cover the
       passives-against-temperature crossings, which stay listed with their
       figures.
     - crossing table in the design notes; listed as crossings on the
       pending list
   * - The stability bench sank fixed ideal currents at code 32 only, while
       OTA1's loop moves most with the code.
     - minor
     - The bench builds one oscillator, bias block and DAC for each of codes
       0, 32 and 63, with x split to open the loop, and prints the worst of
       the three for each loop.
     - rows stability_apf_ota, stability_apf_dda, stability_output_dda
   * - The DAC reference pfet's headroom was never shown at slow (0.44 V of
       VDS at tt).
     - minor
     - The osc bench prints the headroom (VDS less VDSAT) of that pfet and of
       every OTA and DDA tail. It was 130 mV at slow, so the DAC's reference
       resistor was shortened.
     - osc bench figures headroom_*_mv at every corner
   * - CI took 3073 s on a loaded machine and failed on time-outs: eight
       sequential TM-on trim runs a corner need about 50 minutes.
     - serious
     - The transistor search runs TM-off on Vo1's frequency in 18 us runs,
       which the testmode row allows, and the testmode and agc benches were
       shortened.
     - CI wall time in the design notes
   * - The divider's netlist script named an unconnected cell pin open_*
       without telling an input from an output.
     - minor
     - Pin directions come from the kit's cell stubs, and an open input stops
       the build.
     - tests/divider_spice.test

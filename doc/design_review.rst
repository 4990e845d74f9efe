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

Review of the capacitor bank plan
---------------------------------

Before the capacitor bank was designed, the model and datasheet version was run
from a clean clone and its waveforms, cells, model and datasheet were read. The
plan's section on the bank and the 1.00 MHz range was then read against those
runs, with its cases worked by hand. The first rows come from the runs, the
rest from the reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - At fast, code 63, the model gave 3.080 MHz where the transistors gave
       3.018 (+2.07%).
     - serious
     - The bank entered the model at every setting and range. The remaining
       error came from the loads on ap, which DDA1's fit and the rest of the
       top level both carried. Counted once, the model lies within 0.6% at
       tt, slow and fast.
     - row model_agreement (model bench)
   * - The envelope overshot to about 2.5 times its settled value during a
       fixed 3 us hold and settled to 10% only after about 9 us, while the
       start-up row read under 2 us.
     - serious at 1.00 MHz
     - The hold ends at the envelope's first crossing of the reference, the
       integrator is preset to the edge of full gain, and the loop's gain is
       raised in the 1.00 MHz range. Settling is measured in both ranges.
     - rows settling and settling_1m (trim bench)
   * - Right after EN, Vo1 went to -0.15 V at tt and -0.17 V at fast for
       about 0.7 us, with no junction conducting.
     - minor
     - Explained, not changed. The DDA tails fall about 1.5 V when their bias
       arrives and pull charge out of z1 through the pairs' gate capacitance,
       until I_B1 arrives.
     - design notes (Vo1 dip after EN)
   * - The datasheet gave the angular frequency as gm1/C1, which holds only at
       k = 1.
     - minor
     - The datasheet gives the square of the angular frequency as
       gm1/(R C1 C2).
     - datasheet
   * - The datasheet's spectrum was the model's and showed components between
       the harmonics at -97 to -120 dBc.
     - minor
     - They came from linear interpolation of ngspice's uneven time steps in
       the plot script. The script interpolates with cubics, and the spectrum
       is taken from a transistor record of the trim bench.
     - tests/plots.test and the datasheet's spectrum
   * - Drift from a 27 C trim was +3.33% at slow (-20 C) and -2.88% at fast
       (85 C), which a receiver sees as IF error.
     - minor
     - Reported, not changed. The datasheet states the drift and how a
       receiver can retrim or track it.
     - trim bench figure drift_pct; datasheet
   * - One gm DAC covered a 1.55 times spread at one code, so its steps reached
       2.45 to 3.2% where the fast corners trim and code 63 missed at two hot
       crossings with res and cap high.
     - serious
     - A coarse bank on C1 and C2 (CB[1:0]) and a fine DAC of 27 base units.
     - rows frequency_code0, frequency_code63, trim_step, bank_span,
       bank_coarse_step_max; crossing table
   * - The middle of the fine range read as code 32 leaves code 63 near
       2.17 MHz at slow, halfway between settings.
     - serious
     - The rule keeps the setting whose sqrt(f(0) f(63)) lies nearest the
       range's frequency, and the ends, model and trim benches each apply it.
     - rows frequency_code0 and frequency_code63 (ends bench)
   * - The peak detector's set point followed the period, so x would have
       settled about 15% higher at 1.00 MHz, and THD of Vo2 followed k.
     - serious
     - The loop holds OTA2's input swing with a full-wave averaging detector,
       whose set point does not follow the frequency.
     - rows thd_vo2 and thd_vo2_1m (trim bench); crossing table
   * - MIM moves about 11% at slow and fast while the load on x and z1 does
       not, so one trim cannot serve both ranges.
     - serious
     - Each range is trimmed on its own and the surrounding chip keeps a
       trim for each. The ratio of the ranges at one trim is printed.
     - row frequency_trimmed_1m; trim bench figure range_ratio
   * - Settling doubles at 1.00 MHz, while the start-up row is met whatever
       the loop does.
     - serious
     - As for the overshoot above. Settling is a locked row in both ranges.
     - rows settling and settling_1m
   * - The 1.00 MHz trim, the second trim at slow and fast, the 1.00 MHz
       amplitude loop and the range settings add about 1000 s of CPU.
     - serious
     - Both ranges are trimmed in one bench after one characterisation,
       with candidates side by side. The 1.00 MHz kick is a fourth run of
       the agc bench, which steps the reference in each of its runs. Every
       bench shares one pool of tokens, one a core, which also keeps CI
       within the machine's memory.
     - CI wall time in the closing note of the bank work
   * - With about 1 pF of fixed load, C_U = 0.13 C_F gives steps of only 10.9,
       9.9 and 9.0%.
     - minor
     - C_U was sized against each node's whole capacitance (0.80 pF, 19.7 um
       a side), and the two crossings at the ends of the spread ran first.
     - rows bank_span and bank_coarse_step_max; crossing table
   * - An off unit's bottom plate is pulled to about -0.5 V when EN falls and
       has no level in the EN-low operating point.
     - minor
     - Every bank switch is on while EN is low.
     - osc and trim benches from EN
   * - Six rows named no bank setting or range.
     - minor
     - The lock names them (code 32, CB = 1, 2.00 MHz range, and
       model_agreement at the kept setting), and the benches follow it.
     - the lock and the benches' parameters

Drawing the VDDDA
-----------------

These cases came up while the VDDDA was drawn and its extraction was put into
every oscillator run. The design notes (section "The drawn VDDDA") hold the runs
behind them.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - On the extracted cell DDA2's phase margin fell to 57.6 degrees at fast
       in the VDDDA bench and to 59.4 in the stability bench, against 60. The
       drawn fold and mirror junctions, the dummies and the wiring lowered the
       second poles.
     - serious
     - A 0.2 pF MIM from W to VSS in the cell. The VDDDA bench reads 67.3
       degrees at fast.
     - rows output_dda_stability (signoff/vddda.toml) and
       stability_output_dda
   * - With the cell's MIM in place, the 0.2 pF that the top level put on ap
       for DDA1 only slowed DDA1 and cost 1.4% of frequency at code 32.
     - minor
     - The MIM on ap is removed. DDA1 keeps 70.0 degrees at fast.
     - row stability_apf_dda
   * - The OTA pair's dummies had their gates on the well, so LVS counted
       them as a sixth pfet.
     - minor
     - Each dummy's gate joins its own outer strip, so the dummy is shorted
       and carries no current.
     - LVS of signoff/vddda.toml
   * - Two n-wells on different nets 0.71 um apart, a fold sink 15.2 um from
       the nearest p-tap, and a MIM plate within 1.34 um of unrelated metal3.
     - minor
     - The DDA column moved, a tap strip runs beside the sinks, and the MIM
       is 8 x 12.5 um between the straps.
     - DRC of signoff/vddda.toml
   * - The osc bench read the VDDDA tails' vdsat by instance name, which the
       extracted netlist does not keep, and its run failed.
     - minor
     - The bench prints the tails' source-drain voltage.
     - osc bench figures vsd_*_mv
   * - On the extracted cell the model's card fits DDA1's mirror lag as a
       negative time constant, which the model wrote as a pole in the right
       half-plane; the model's run in the trim bench at fast stopped on
       "Timestep too small".
     - serious
     - A negative time constant is written as a lead on the pair's source.
     - rows frequency_trimmed and frequency_trimmed_1m at fast, and
       model_agreement
   * - With both instances extracted, bank_span read 1.3484 at fast against
       1.35. The cell's pins add about 66 fF on x and 67 fF on z1 that does
       not switch.
     - serious
     - The coarse units grew from 19.7 to 20 um a side. The span reads 1.359
       at fast and the largest step 12.78% at slow.
     - rows bank_span and bank_coarse_step_max
   * - The first CI run with both instances extracted took 1922 s, over the
       aim of 30 minutes, and the trim at fast took 1448 s, over half its
       time-out. The cell's 80 devices against 52 cost 9% of every
       oscillator run.
     - serious
     - The trim and the model bench share one characterisation per circuit
       and corner, model runs no longer wait for a run token, run tokens go
       in the order asked with the ends bench asking a stage at once, and the
       oscillator runs bound their step at 4 ns in place of 2 ns (8 ns at
       1.00 MHz), which moves frequency by 0.02%.
     - CI wall time and each bench's time in the CI run
   * - Under mismatch THD of Vo2 at tt reaches 3.79% on one of the five
       seeds, within 10% of its limit, and OTA2's input reads 30.8 mV at 3
       sigma with the mean over 30 seeds, against 20 mV.
     - serious (open)
     - Not mended in the cell: a longer DDA mirror lowers the DDA's offset
       from 6.4 to 4.3 mV but costs up to 7 degrees of DDA2's margin, and no
       mirror brings OTA2's input within 20 mV alone. The plan's null loop on
       DDA1's output DC is a change of architecture.
     - rows thd_vo2_mismatch; `make offset`; offset_budget and
       thd_mismatch_slow on the pending list

Pin tables
----------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - The pin tables said EN low stops every current, though the error
       stage draws 2.3 to 5.3 uA, and set no maximum on VO2, where 1 pF
       fails the phase error.
     - minor
     - Documents corrected
     - extracted runs outside CI on b737f49

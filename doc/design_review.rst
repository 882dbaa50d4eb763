Design review
=============

The plan was reviewed before design work by working concrete cases through it by hand, from the
kit's model parameters and ideal-resistor arithmetic, with no circuit simulation. A second reading
of the plan added cases C1 and C2. The first cut in transistors was then read device by device and
its benches were run at tt, ss_hot and five corners outside the locked set (findings D1 to D10),
and the revised plan was read once more (E1 to E5). The first table keeps each case that held,
the fix that the design carries, and the bench or run that covers it; the second keeps the
findings on the first cut. Every bench named here runs in CI at every corner
unless the last column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_hot with trims held from 27 C, switches of 10% of their arm move state 15 by 0.33 to
       0.46 dB, because series and shunt switches both shrink the step and every bit drifts the
       same way.
     - blocks sign-off
     - Shunt switches below 1% of their arm at tt, series switches of the 4 and 8 dB bits below
       2.5 Ohm at ss. The synthesis script prints each switch's effect on every state for a 1.7 times
       rise and a 0.7 times fall.
     - steps and main at ss_hot and ff_cold; the drift table in the synthesis output
   * - R2
     - A plain FVF at 0.41 V has its follower in triode at ff_hot, and one stage in low-power gives
       Re(Zcm) of 4 to 10 Ohm.
     - blocks sign-off
     - Folded FVF whose follower drain does not follow its gate, with the low-power current raised
       to 0.30 mA.
     - stability prints Re(Zcm), abs(Zcm) and the follower margin to triode at every corner
   * - R3
     - Bits synthesised alone in 1 kOhm load each other, so states 1 and 2 err by about 0.09 dB.
     - blocks sign-off
     - The synthesis script fits the whole cascade with Rs, Rt and the buffer load, and the budget
       carries the 0.06 dB that remains.
     - cascade test of the synthesis script; steps at tt
   * - R4
     - Crossover and closed-loop bandwidth were confused, and the pole of the input pair on the
       inverting node leaves 29 to 41 degrees of margin.
     - blocks pm_buffer_fast
     - Crossover of 80 MHz fast and 20 MHz low-power, a lead capacitor across Rf, and the stability
       bench carries the pair, dac and wiring capacitance.
     - pm_buffer_fast and pm_buffer_lp at ff_cold; bandwidth rows at ss_hot
   * - R5
     - THD sources were added as powers. Added by amplitude, switch, buffer and cm terms leave
       1 dB at ss_cold.
     - loses margin
     - Budget by amplitude. Series switches below 2.5 Ohm at ss.
     - thd prints HD2 and HD3 apart at every corner
   * - R6
     - A sign-only search leaves a whole step of residue, and a fixed dac unit follows the resistor
       corner.
     - loses margin
     - The search compares its result with both neighbouring codes. The dac unit is vocm across a
       poly replica of Rf parallel Rg.
     - offset prints the dac step it measured at every corner
   * - R7
     - reset drops codes set by alter, and codes searched after reset run at the corner
       temperature.
     - wrong measurement
     - Codes are pins driven from .params. The search sets 1.8 V by alterparam, resets once, sets
       option temp=27 and then moves the code pins by alter, with no reset until the final codes
       are applied by alterparam. Every search analysis checks 27 C and 1.8 V.
     - steps, offset and main fail with an error when a search step is not at 27 C and 1.8 V
   * - R8
     - A bench source floating on cm takes back the signal current, so cm never carries it.
     - wrong measurement
     - One preceding-stage model, a source to vss that follows v(cm) below 1 kHz through 50 Ohm.
     - every bench includes it
   * - R9
     - The preceding stage must swing to -0.09 V at full scale.
     - system requirement
     - None in the IP, because the input meets only poly. The datasheet states it.
     - thd and main at full scale
   * - R10
     - The paper's printed equations disagree with the circuit in several terms.
     - wrong synthesis
     - Both states are derived afresh from the circuit. The paper's Table 1 serves only as a
       cross-check.
     - the ideal-tee test of the synthesis script (a matched 8 dB tee gives exactly 8 dB)
   * - R11
     - Rows with samples and no corners run at the typical corner alone.
     - wrong measurement
     - step_error and offset name all five corners.
     - the report of a whole run lists samples at every corner
   * - R12
     - alterparam persists through reset, so benches would stay at 1.8 V after the search.
     - wrong measurement
     - The corner supply is read from an operating point before the search and restored with the
       final codes.
     - steps, offset and main print the temperature and supply of the held-code analysis and fail
       when they differ from the corner
   * - C1
     - The offset code is found in the fast range, and a change to low-power moves the weight of
       the current-source mismatch, which can add about 1 mV.
     - blocks offset
     - The search runs on the mean of both ranges' residues and keeps the neighbouring code with
       the smaller worse range, so one held code serves both. Both ranges are measured and the
       worse one is the figure, so the range change is part of it (see the design notes).
     - offset prints both ranges at every corner and sample
   * - C2
     - Low-power current at rest is 0.71 mA, and class-AB signal current adds about 0.1 mA, so the
       IP in use draws more than 0.8 mA while a bench at rest passes.
     - blocks supply_lp
     - Supply current is taken as the average over whole cycles at 1.0 Vpp output, 0 dB state. The
       low-power quiescent current is budgeted at 0.65 mA or less.
     - supply, with signal; the clocked register is not built yet, so its current is not in the
       figure

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The 8 dB code with the least state 8 error left the trimmed worst state above the untrimmed
       one in 46 of 100 dies.
     - loses margin
     - The code with the least worst error over states 8 to 15 at 10 MHz, found at 27 C and 1.8 V.
       The synthesis script picks its code the same way.
     - steps prints each searched code's score and the untrimmed figure; the script's test of a
       known case (code 3, not 4)
   * - D2
     - The synthesis carried measured 10 MHz offsets, so the steps erred by up to 0.19 dB at
       100 kHz, and 720 um series switches spread the phase by 6.6 to 8.1 degrees.
     - blocks function below 10 MHz
     - Series switches of 320 um, a synthesis fitted to low-frequency values with switch
       resistances from an operating point, and a MIM capacitor across each shunt arm that gives
       the attenuating state the loss of its through state.
     - steps prints step_err_100k_db and flatness_db; own row step_error_100k at five corners with
       20 dies
   * - D3
     - bandwidth_fast missed at three high/high crossings and pm_buffer at ss_cold_lowrc.
     - blocks bandwidth_fast and pm_buffer at crossings
     - Smaller series switches lift the attenuator, and the buffer's margin no longer rests on the
       lead capacitor.
     - signoff/crossings.toml in CI (five crossings)
   * - D4
     - Trimmed offset drifted to about 2% of dies over 2 mV at ss_cold.
     - loses margin
     - Degenerated fold current sources shared by both ranges, so their weight no longer moves
       with the range.
     - offset in CI; make mc (200 dies, outside CI)
   * - D5
     - 5% bandwidth and 4% phase margin on the schematic.
     - loses margin
     - 60 MHz and 60 degrees on the schematic at every locked corner.
     - ac and stability in CI
   * - D6
     - Re(Zcm) 1.76 Ohm and abs(Zcm) 10.9 Ohm in low-power at ss_hot.
     - loses margin
     - One bias for both ranges, a longer follower and a starved floating pair.
     - stability prints both at every corner in both configurations
   * - D7
     - Every operating point starts with dynamic gmin stepping.
     - CI time
     - Not mended. Direct Newton fails from the closed loops through the floating class-AB pairs
       of the buffer and the cm driver; more iterations, tolerances, dc paths and nodesets were
       tried (design notes, Convergence). The steps search was cut instead.
     - pending row convergence_d7; CI time in the README
   * - D8
     - att_core was a grid of devices joined by labels.
     - unreadable design
     - Redrawn by function with vector instances; the other four leaves follow.
     - tests/att_core_netlist.test against the resized design's netlist
   * - D9
     - The stability bench copied the top's wiring.
     - wrong measurement after a change
     - The top is one subcircuit with both loop points as ports, which the bench instantiates.
     - stability uses maat_ladder_loops from the top's own file
   * - D10
     - A code change dipped the output by 0.22 V for about 5 ns.
     - datasheet figure missing
     - Smaller series switches inject less charge. The figure is reported.
     - main prints glitch_mv
   * - E1
     - 60 MHz at the locked corners lands near 48 MHz at the worst crossing.
     - blocks bandwidth_fast at a crossing
     - The crossings are judged in CI with the locked corners.
     - signoff/crossings.toml
   * - E2
     - A 16-state criterion for the 8 dB trim ties where the worst state lies below 8.
     - blocks step_error
     - The criterion is states 8 to 15.
     - steps prints each code's score
   * - E3
     - reset would draw a new mismatch die at each trim step.
     - none
     - Does not hold: signoff keeps a run's mismatch across alterparam and reset.
     - the dac step that offset prints, which is a difference of two resets
   * - E4
     - The cm budget and the FVF target disagreed, and the cm wiring is not extracted.
     - blocks step_error
     - 0.6 Ohm of movement for driver and wiring together from the 0.5 Ohm the synthesis assumes;
       the wiring is held below 0.1 Ohm by drawn width in the layout (0.056 Ohm shared, by hand
       from the drawn strap; design notes, Layout of att_core).
     - stability prints Re(Zcm) in both ranges at every corner
   * - E5
     - 20 fixed dies can all pass where 1.6% of dies miss.
     - loses margin
     - Own rows hold each range's signed offset at three sigma about the mean.
     - offset_fast_spread and offset_lp_spread; make mc (outside CI)

Review of the signed design
---------------------------

The signed design was read again as a whole, with an RC extraction of the drawn attenuator, and
findings F1 to F12 were raised; a reading of the revised plan added G1 to G5. The rows below give
the fix each finding now has and what covers it. The findings on modes and operating conditions
(F6, F8 to F12, G1, G2 and G4) are not built yet and stand as rows of signoff/pending, which CI
prints.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - An RC extraction of the first drawing found 25 to 36 Ohm of wiring in the arms, mostly in
       single via2 and via3 cuts, and took the cell's step error to 0.341 dB at ss_hot against
       0.135 dB capacitance-only.
     - blocks step_error on the drawn core
     - Redrawn twice: two tiers under the array, via arrays sized from the budget, tracks on one
       metal, and each arm's fixed wiring (from ``make wiring``) entered in the synthesis, which
       judges the drawn networks with it (0.067 dB at code 4, its best code). The cell reads
       0.128 to 0.136 dB on its RC extraction over the five corners, 0.011 dB below the
       capacitance-only figure at tt. The 5 Ohm an arm is missed on eleven arms after three
       drawings.
     - signoff/att_core.toml on the RC extraction at the five locked corners; ``make wiring``
       prints each arm's wiring; pending row att_core_wiring
   * - F2
     - The wiring capacitance of the first drawing (2.9 pF) cost 13 MHz of state-0 bandwidth at tt,
       and bandwidth_fast fell to 49.9 MHz at ff_hot_highrc with resistance.
     - blocks bandwidth_fast at a crossing
     - Each MIM capacitor and trim switch beside its shunt switch in two tiers under the array,
       39,444 um2, and narrower tracks and buses in the third drawing: bandwidth_fast at
       ff_hot_highrc 51.19 MHz at worst (state 15). The wiring capacitance still costs 12.7 MHz of
       state-0 bandwidth at tt against 6 MHz, because it sits at the unit heads of every net.
     - ac in signoff/maat_ladder.toml and signoff/crossings.toml; the area figure of
       signoff/att_core.toml; pending row att_core_bandwidth
   * - F3
     - Straps reached 0.1 to 0.9 um over series-arm units and 2 to 6 um over shunt-arm units, and
       metal2 covered 4 to 62% of the bodies row by row.
     - loses margin (matching)
     - Every unit has the same two straps ending at one depth, and every track slot over every
       unit is drawn, the unused ones tied to vss.
     - tests/unit_metal.test reads the drawn GDS and compares the metal over every unit body
   * - F4
     - The model gave every state of a range one pole pair fitted from state 0, so it carried none
       of the 0.8 to 1.6 degrees that the states spread at 10 MHz.
     - specification clause unmet
     - Each state and range has its low-frequency gain and the attenuator's pole and zero, fitted
       from that state's response, followed by the range's buffer pole pair with a real zero.
     - model bench at the five corners: model_gain and the own row model_phase
   * - F5
     - The model had no output limit, noise, supply current or long record.
     - specification clause unmet
     - Output limits and a static curve from the buffer's dc transfer, each range's noise
       density with its flicker corner and its supply current, all from the model bench's own
       simulations at the corner; ``make sweeps``, ``make spectrum`` and ``make two-tone`` run on
       the model. The static curve reads about 12 dB cleaner than the transistors, and the range
       and power-down transitions wait for the pd pin.
     - model bench prints each parameter; the long records in the datasheet; pending rows
       model_linearity and model_transitions
   * - F6
     - The offset DAC's amplifier leaves saturation at the fast corners, and no bench shows its
       loop's margin.
     - unshown loop
     - Not built.
     - pending row osdac_loop
   * - F7
     - signoff/pending listed the noise stretch row and D7 only.
     - wrong record
     - A row for every part of F4 to F12 and G1 to G4 that is not built or not met.
     - signoff/pending, printed by CI
   * - F8
     - A change of range on a load is still 53 to 210 mV off its settled waveform 100 ns later.
     - datasheet rule broken
     - Not built.
     - pending row range_change
   * - F9
     - Capacitance on the cm pin takes the FVF's phase margin (26.7 degrees at 5 pF, ff_hot).
     - unstable in use
     - Not built.
     - pending row cm_pin_load
   * - F10
     - bandwidth_fast follows ibias and misses at 9 uA (47.9 MHz at ff_hot_highrc).
     - blocks bandwidth_fast in use
     - Not built.
     - pending rows ibias_range and limit_cases
   * - F11
     - vocm above 0.95 V fails THD at ss_hot.
     - unstated range
     - Not built.
     - pending rows vocm_range and limit_cases
   * - F12
     - Three device comments of cmdrv and osdac state what the devices do not do.
     - wrong record
     - Not built; the comments are rewritten with the redesign of those blocks.
     - pending row device_comments
   * - G1
     - A 1 uA power-down limit lies fifty times below the running clock's current.
     - blocks the power-down row
     - Not built.
     - pending rows power_down and clock_gate
   * - G2
     - Wake-up within 1 us fails if cm or cmdrv's gate capacitor leaves its level in power-down.
     - blocks the wake-up row
     - Not built.
     - pending row power_down
   * - G3
     - 1 Ohm an arm cannot be drawn with the cuts available (via1 4.5 Ohm, via2 and via3 3.41 Ohm).
     - forces a third drawing
     - The fixed wiring of each arm is entered in the synthesis and only its drift is budgeted;
       the synthesis prints the steps with the wiring scaled by 1.3 and 0.7 (0.017 dB at worst,
       against 0.01 dB).
     - tests of the synthesis's wiring input and drift rows; design notes, Synthesis with fixed
       wiring and Third drawing
   * - G4
     - Each limit case tested one row while others fail there.
     - blocks supply_lp and THD at limit cases
     - Not built.
     - pending row limit_cases
   * - G5
     - The CI estimate started from 121 CPU minutes where the README measured 156.
     - blocks the CI bound
     - 156 CPU minutes is the base, and each addition gets its estimate before it goes in.
     - design notes, CPU budget of the work beyond the specification; the README's CI time
   * - H1
     - The stability bench ran state 0 alone, and with every shunt arm on cm (state 15) the cm
       loop kept 45.5 deg at ff_hot.
     - blocks pm_cm
     - Cx from 13 to 17 um square.
     - stability, in all 16 states
   * - H2
     - The trim step read "at the input"; bandwidth_lp had no full-scale limit.
     - misleads a user
     - Offsets named at the buffer input; low-power full scale bounded at 1 MHz.
     - README and datasheet

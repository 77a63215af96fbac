Design review
=============

The plan of the sample-and-hold was reviewed before design by reading the requirement, the plan, the kit's model files and Liberty, and by hand calculation. A second reading of the plan added three cases. The tables keep each finding that held, its fix and the bench or run that covers it. In the first two tables, figures marked CI come from ``make test`` in a fresh clone of commit b9b92f6, and figures marked with a make target come from that target on the same circuits, all on the schematic with estimated wire loads. They record the state in which those findings were closed, and the README's table of results holds the current figures.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss_cold a standard PMOS input pair with summing nodes at 0.9 V pushes the tail out of saturation, and gm collapses.
     - breaks every row
     - pfet_01v8_lvt pair in its own n-well tied to its source; summing nodes and top plates at vcmx, about 0.5 V
     - stb at ss_cold: phase margin 95.0 deg (CI). ``make ota-op``: tail Vds 0.41 V, gm 1.00 mS and DC gain 85.3 dB at ss_cold, gm 0.85 mS at ss_hot
   * - 2
     - Transmission gates near 0.9 V are almost off at ss_cold, so the tracking delay varies over the tone and HD3 approaches -41 dBc.
     - breaks SFDR
     - lvt gates at L of 0.35 um, on-resistance variation at most 300 Ohm over 0.6 V to 1.2 V at ss_cold
     - sfdr at ss_cold: 62.1 dBc (CI). ``make ron``: 204 Ohm of variation for the input gate and 252 Ohm for the output gate at ss_cold
   * - 3
     - At the start of p1 the opposite C3 pulls each output toward vcm, so an early read in p1 is far off.
     - breaks the ADC interface
     - the output is valid from 200 ns into p2 until p1 starts; see case 3 of the second reading for the sampling instant
     - func, sfdr, wake and ratio read held samples 5 ns after the falling clock edge; row hold_window: 6.74 ns at ff_hot (CI)
   * - 4
     - With en high during the supply ramp the sequencer is never reset and may assert ready before any sample.
     - breaks power-up
     - pok from sh_bias holds sh_seq in reset; the release is synchronised
     - start, row ready_valid: no early sample at any corner (CI); the sequencer's testbench tb/seq_tb.sv, row logic_bench, enables, powers down and loses the reference in every state
   * - 5
     - From a discharged start the CMFB converges in 16 to 18 periods, close to the start-up limit.
     - costs margin
     - in reset Cc is set across (vcm, vbcm) and the outputs are tied to vcm
     - start at every corner: settled in 3.5 us at worst, at ff_hot (CI)
   * - 6
     - The settling budget used twice the slew current and too small a load.
     - breaks settling
     - gm at least 0.75 mS at ss_hot, cascode branches of 72 uA, slew at half the tail
     - settle in both ranges: 0.32 mV at worst, at ss_hot in range 2 (CI)
   * - 7
     - Reconnecting hold caps to gates pulled to the rails shares charge, and a short PMOS isolation switch leaks.
     - costs wake-up margin
     - the OTA's current-source gates stay on their hold caps, current is cut by the cascode gates and a tail kill device, break-before-make, long-channel isolation
     - wake at every corner: ready in 1.99 us, error 0.011 mV at worst (CI). ``make bias-droop``: 0.015 mV on vbp and 0.27 mV on vbn over 100 us at ff_hot
   * - 8
     - An over-range sample in range 2 leaves the summing nodes off virtual ground and corrupts the next sample by about 48 mV.
     - beyond full scale
     - documented two-sample recovery
     - the over-range bench, row overrange_recovery: recovery in one sample at every corner and in both ranges, since 1.5 times full scale does not saturate the OTA (design notes, "No saturation at 1.5 times full scale")
   * - 9
     - The plan's MIM mismatch was six times too small.
     - costs margin
     - 2.8% over the square root of the area, 2 pF per capacitor
     - ratio with 20 fixed-seed samples: 1.9997 to 2.0001 (CI). The kit's model file draws 0.47% over the square root of the area (sw_mm_cmim), the figure of the first plan, so the simulated spread follows that figure and not 2.8%
   * - 10
     - 70 dB of OTA gain leaves little of the function row after a full-scale step.
     - costs margin
     - DC gain at least 75 dB at every corner
     - func at every corner: 0.074 mV at worst, at ss_cold (CI). ``make ota-op``: 78.7 dB at worst, at ss_hot with 0.6 V of differential output

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 34

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - 1
     - C3/C2 mismatch alone breaks 0.1% settling after a full step. With 2 pF capacitors C3/C2 has a sigma of about 0.13%, so the first sample after a 1.2 V step keeps about 1.6 mV of the old one at one sigma, while the settling and function rows run without mismatch.
     - costs margin
     - The error is (1 - C3/C2) times the step, whatever the OTA does. With the plan's 2.8% a 3 sigma bound would take about 27 pF for each capacitor. The kit's model draws 0.47% (sw_mm_cmim in its global model file), which gives about 0.2 mV at one sigma, so the 2 pF capacitors are kept. If silicon matches the plan's figure and not the model's, the row would miss and C2 and C3 would have to grow.
     - row settling_mismatch of the project's configuration runs the settling sequence over 20 fixed-seed samples in both ranges at ss_hot: 0.68 mV at worst (CI)
   * - 2
     - No row checks the gain itself or its sign. Crossed inputs give -1 and -2, and five-unit feedback capacitors give 0.8 and 1.6, and both pass the fitted-line and ratio rows.
     - hides a broken gain
     - The function bench prints the fitted slopes.
     - rows gain_range1 (0.99 to 1.01) and gain_range2 (1.98 to 2.02): 0.9998 to 1.0001 and 1.9993 to 2.0002 over the corners (CI)
   * - 3
     - The ADC samples at an internal edge that it cannot see. p1 may start 2 ns after p2 ends and C3 then pulls the outputs, while an ADC whose switch opens 5 ns after the clock falls samples the disturbed output.
     - breaks the ADC interface
     - The sampling instant is defined at the ports. The SAR array samples on the falling clock edge and opens its switch within 5 ns of it, and sh_phases holds p1 off for at least 6 ns after that edge at every corner.
     - every bench reads held samples 5 ns after the falling clock edge; row hold_window bounds the clock edge to p1 at every corner: 6.74 ns at worst, at ff_hot (CI)

Findings of the review of the first cut
---------------------------------------

The first cut was reviewed on its simulated waveforms before the core was drawn. Figures in this table come from ``signoff sim`` runs of the named bench and corner, on the extracted core where it says so and on the schematic otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 34

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Ready marks a sample that has not settled. After a cold enable with a full-scale input the first marked sample was 16.1 mV from its settled value 200 ns into its hold phase at ss_hot (first). The operating point with enable low leaves the hold caps near vss, and the power-good replica watched vbp only from above, so reset was released with vbp 61 mV and vbn 40 mV low, and the output common mode stood 0.3 V high.
     - breaks the first samples
     - A second replica in sh_bias, without a cascode, holds pok low until vbp is within about 25 mV of its final value from below. After a cold enable the first marked sample now comes 3.3 us after enable at ss_hot. After 100 us of power-down the held lines pass at once, and ready comes 1.99 us after enable.
     - row first_sample of the project's configuration, both signs at every corner, after a cold enable and after 100 us of power-down: 0.84, 0.78, 0.10 and 0.20 mV at tt, ss_cold, ss_hot and ff_hot on the extracted core (CI of be12da6)
   * - 2
     - SFDR had 2.1 dB of margin at ss_cold (62.1 dBc). A sweep of the tone frequency put HD3 at -62.4 dBc at bin 29 and -83.2 dBc at bin 3, so the cause was the signal-dependent tracking delay of the input gates, whose on-resistance peaked at 452 Ohm at mid-scale, and not the output swing of the OTA.
     - costs margin
     - Input gates three times wider (30/96 um, 82 to 150 Ohm at ss_cold), with the p1 and p1r drivers scaled to the new load.
     - sfdr on the extracted core: 71.3, 68.4, 73.6 and 89.7 dBc at tt, ss_cold, ss_hot and ff_hot (CI of be12da6). The stretch row sfdr_stretch of 66 dBc is met at every corner
   * - 3
     - Untrimmed offset sigma rose to 5.2 mV with the degenerated sinks.
     - costs margin
     - ``make offset`` (20 fixed-seed samples at tt) named the two largest contributors: the input pair (1.67 mV input-referred) and the 1 um wide sink degeneration resistors (1.40 mV). The resistors are now 5.73 um wide, with 0.18 mV, and the input-referred sigma fell from 2.13 mV to 1.48 mV.
     - row offset (reported): sigma 2.13 mV at the output over 20 fixed-seed samples, against 5.24 mV before (CI of be12da6)
   * - 4
     - Magic draws res_high_po only at 0.35, 0.69, 1.41, 2.85 and 5.73 um, and every resistor of the OTA was 1 um wide.
     - blocks the layout
     - Sink degeneration 5.73 x 30.8 um, common-mode control degeneration 1.41 x 9.64 um, booster tails 0.69 x 38.7 um, each within 0.3% of its old value at tt. The bias replicas use the same units (eleven for the sink gate, four for the common-mode gate), so the ratios hold over the corners.
     - every row of the configuration was rerun on the extracted core (CI of be12da6)
   * - 5
     - The phases bench loaded sh_phases with the array alone, so its timing rows saw neither sh_top's estimated wire loads between the two blocks nor the CMFB's switches. With those loads hold_start was 6.3 ns at ss_cold against 5 ns, and with the drawn core's wiring 8.8 ns.
     - breaks timing
     - The end of p1 and the start of p2 are each timed from the clock by a poly RC delay, which spreads far less over the corners than a ramped line, and p2 no longer waits for p1's ramp. The start of p2 is read by an inverter near mid supply into a split NMOS and PMOS gate load, so that it holds where the resistor and process corners part (the crossings). The strong drivers make the timing nearly independent of the line load.
     - phases, loaded by the extracted core and sh_top's wire loads: hold_start 3.72 to 4.70 ns, non_overlap at least 2.36 ns and early_phase_lead at least 1.13 ns over the four corners (CI of be12da6); ``make crossings`` holds them at the crossings too
   * - 6
     - The drawn wiring of C1b's top plates coupled 0.9 fF more to the own-side output than to the other, which adds to C2 in range 2 only. The first sample after a 1.2 V step then kept 0.5 mV of the old one, on top of the settling error, and settling in range 2 missed 1.2 mV at ss_cold and ss_hot on the extracted core.
     - breaks settling
     - Each MIM unit's metal4 bottom-plate strap faced the next unit's top plate across a 2.9 um gap, and the outp riser ran under xn's own metal5 line at the top edge. Grounded metal4 shields now fill the column gaps, and each output rises in a gap of its own, midway between the summing lines. C2 and C3 now differ by 0.04 fF in range 2 and 0.07 fF in range 1, a memory of 0.02 to 0.04 mV after a 1.2 V step, by charge conservation over every capacitance of the extracted netlist.
     - settle on the extracted core: 0.62 mV at worst, at ss_hot in range 2, and 1.14 mV for the worst of 40 fixed-seed samples of settling_mismatch; the core alone, row core_settling, 0.59 mV at worst (CI of be12da6)

Findings of the review of the landed IP
---------------------------------------

A review of the landed IP, made once every row of the specification was met, found faults that the rows did not see. The table gives each with its fix and the run or test that covers it. Figures name the ``signoff sim`` run (bench and corner) or the test that made them, and the README's table of results holds the figures of the run of record.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 34

   * - #
     - Finding
     - Severity
     - Fix
     - Covered by
   * - 1
     - The OTA sinks and vbcm hung on an uncascoded mirror whose drain moved from 0.46 to 0.81 V over the corners, so the control devices carried 11.6 to 23.9 uA a side, and the held output common mode stood 64.7 mV above vcm at ff_hot and 145.8 mV at fs_cold against a datasheet that promised vcm.
     - breaks the ADC interface
     - vbcm from a replica of half an OTA side in its drawn units on the live bias lines, sinks fed from a cascoded copy of the iref diode (design notes, "Output common mode away from vcm")
     - row output_cm (func.cm_mv, at most 25 mV) at every corner; before and after: 77.2 to 4.8 mV at ss_cold, 64.7 to 8.6 mV at ff_hot, 145.8 to 3.8 mV at fs_cold, at most 9.3 mV over the seven crossings (func, cm_mv); 6.1 to 8.9 mV over the four corners in the README's run of record
   * - 2
     - The CMFB's refresh switches xs1, xs2, xs7 and xs8 were standard NMOS below threshold at the cold corners (0.5 MOhm at ss_cold, 1.7 MOhm at fs_cold), and start-up took 8.0 of 10 us at fs_cold.
     - costs start-up margin
     - lvt transmission gates, drawn in the core with their PMOS halves (design notes, "Refresh switches below threshold at the cold corners")
     - start at fs_cold: 8.0 to 2.5 us; ``signoff run signoff/core.toml``: DRC, LVS, extraction, core_settling and the layout fault; doc/crossings.rst
   * - 3
     - In range 1 the first sample that ready marked after a cold enable was 1.16 mV off its settled value at tt, and the error faded by 0.88 a period. The idle C1b floats on alternate plates in range 1 and kept the charge of the operating point with enable low.
     - costs first-sample margin
     - p2r runs in reset too, so that reset sets C1b's charge (design notes, "Start-up tail of the idle C1b"). About 0.38 mV of the tail remains at tt, because vcmx is still low in the reset's p2
     - row first_sample in both ranges against a settled value at least 20 periods after ready: 1.158 to 0.383 mV at tt and 1.110 to 0.460 mV at ss_cold in range 1 (first), and at most 0.374 mV over both ranges and the four corners in the README's run of record; function at tt 0.278 to 0.068 mV (func)
   * - 4
     - pok waited for vbp only, and vbn came back through a 1 um switch with a time constant near 0.8 us at ss_cold.
     - costs margin
     - xin 4 um wide, and pok also waits until vbn is near the diode line bn (design notes, "Sink line not watched by power good")
     - wake_ready 1.99 us at tt and ss_cold (wake); droop of vbn 0.76 mV over 100 us at ff_hot (bias_droop)
   * - 5
     - The noise bench added kT/C for a fixed 2 pF, while ff_hot simulates each capacitor at 1.758 pF.
     - understates noise
     - the capacitance of an array unit read at the corner (design notes, "kT/C at a fixed capacitance")
     - row noise at ff_hot: 235.5 to 238.3 uVrms (noise), 238.5 uVrms in the README's run of record; noise at the crossings in doc/crossings.rst
   * - 6
     - first and wake took their settled value 8 and 6 periods after ready, inside the tail of finding 3, and first ran range 1 only.
     - passes a wrong circuit
     - settled value at least 20 periods after ready, a run fails where its last six samples spread by more than 0.1 mV, first in both ranges
     - on the circuit before finding 3's fix the old bench read 0.82 mV at tt and the new one 1.16 mV (first); rows first_settled and wake_settled; tests/test_records.py
   * - 7
     - meas/settle.py never compared the output step with the input step, and passed an output that moved a hundredth of its input step with 0.009 mV.
     - passes a wrong circuit
     - a run fails where the output step is more than 5% from the range's gain times the input step
     - tests/test_meas.py on tests/cases/settle_tiny.dat, settle_inverted.dat and settle_range_wrong.dat, each passed by the old script
   * - 8
     - meas/overrange.py counted the recovery against the end of the record, so an output left 5 mV off after the over-range sample recovered in one sample.
     - passes a wrong circuit
     - reference is the mid-scale output before the over-range samples, and the end of the record must agree with it within 1.2 mV
     - tests/test_overrange.py on tests/cases/overrange_offset.dat, passed by the old script
   * - 9
     - benches/active.sp printed the supply current whatever the stage did, and a stage whose bias never starts passed with 192 uA.
     - passes a wrong circuit
     - the current counts only with ready high and the output moving at least 0.55 V peak to peak through the window
     - a copy of the active deck at tt with the reference off: 192 uA printed by the old deck, no figure from the new one
   * - 10
     - The phases bench printed the range-2 gaps (p1e to p1r, p1r to p2, p2 to p1e) and no row bound them. A p1r that does not fall well after p1e undoes bottom-plate sampling in range 2 only, where neither the tone nor the line fit sees it.
     - passes a wrong circuit
     - rows early_phase_lead_range2 (at least 1 ns), non_overlap_range2 and non_overlap_fall_early (at least 2 ns) at every corner
     - a copy of sh_phases with a weak p1r pull-down met every old row at tt and missed non_overlap_range2 with 0.21 ns (phases)
   * - 11
     - The loop-gain bench read the phase margin as 180 degrees plus the phase at crossover, which passes a loop of the wrong sign.
     - passes a wrong circuit
     - the bench fails unless each loop's phase at 10 kHz lies between -135 and +45 degrees
     - the loop-gain deck with the OTA's gates crossed printed 271.6 degrees of margin (stb at tt, gain 2) and reads +96 degrees at 10 kHz; tests/test_stb.py
   * - 12
     - The model's fit had no test of its own.
     - hides a wrong model
     - none needed in the fit
     - tests/test_model_fit.py: a synthetic fit record from known parameters with unequal memory terms, in both orders of the ranges, recovers every parameter, and a record with a missing sample fails
   * - 13
     - After a supply ramp with en low, the first enable gave ready 3.49 us after en at ss_hot, since xip brought vbp down slowly.
     - breaks wake_ready
     - lvt xip, wake boost, latched pok
     - wake's ramp record, 2.49 us

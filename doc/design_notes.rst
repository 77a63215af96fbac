Design notes
============

Each note records a failure met while designing, with its cause and fix. Figures name the bench and corner of the ``signoff sim`` run that showed them.

Phase generator
---------------

Clock edge to p2 missed 5 ns
   The first generator used long-channel inverter chains for the p1e lead and the non-overlap, and reached 5.35 ns from the rising clock edge to p2 at ss_hot (phases, ss_hot). Every delay there is 1.45 to 1.65 times longer than at ff_hot, and the three intervals sit in series. p1e is now cleared by clk in one gate, and both intervals come from the ramps of the p1 and p2 lines themselves, which spread by only about 1.4. Both are set just above their floors at ff_hot, giving 4.93 ns at ss_hot.

Clock edge to p2 pulled against the non-overlap
   The p1e lead and most of the non-overlap came from weak drivers ramping p1 and p2, and p2 waited for p1 to fall below the NMOS threshold. These ramps were 1.5 to 1.8 times slower at ss than at ff_hot, and the wider input gates made them heavier. The phases bench had also loaded the generator with the array alone. Loaded as in sh_top, with its estimated wire loads and the CMFB's switches, clk to p2 reached 6.3 ns at ss_cold, and with the drawn core's wiring 8.8 ns (phases). Retuning the ramps could meet 5 ns at ss_cold and 2 ns of non-overlap at ff_hot only with 0.03 ns and 0.1 ns to spare. The end of p1 and the start of p2 are now each timed from sample by a high-resistance poly resistor into a gate capacitor. Each RC node is read by a wide NMOS against a PMOS that sample switches on, and the read point near the NMOS threshold, which is higher at the slow corners, shortens the delay there. p2 is timed from the clock and no longer waits for p1, and the p1-low gate remains only as an interlock. The drivers of p1 and p2 are now strong. On the extracted core clk to p2 is 3.95 to 4.56 ns, the non-overlap at least 2.52 ns and the p1e lead at least 1.14 ns over the four corners (phases). With 40% more load on every line, on the schematic core, the figures were 4.49 ns, 2.42 ns and 1.19 ns. Idle current in power-down rose from 1.6 to 2.7 nA (phases, ff_hot). The drivers now switch a few mA in about 0.15 ns, so sh_phases will need supply routing of its own when it is drawn.

Phase timing at the crossings of the ranges
   The RC delay that starts p2 was read by a wide NMOS near its threshold, sized so that the resistor corner and the process corner cancel. That holds only where they move together, as at the four sign-off corners (ss with res high, ff with res low). At the crossings hold_start reached 5.047 ns at ff_hot_rchigh and non_overlap fell to 1.897 ns at ss_cold_rclow (phases, benches/crossings.toml). The delay is now read by an inverter near mid supply, and two thirds of its load is a PMOS gate that joins only below vdd less its threshold, which lengthens the fast corners against the slower gates that follow. Over the four corners and the seven crossings hold_start is 3.62 to 4.73 ns (worst at ff_hot_rchigh), non_overlap at least 2.21 ns (ff_lowv_hot), early_phase_lead at least 1.13 ns, non_overlap_fall at least 6.84 ns and hold_window at least 7.49 ns (phases, extracted core). The resistor spread alone is about 1.4 between ff_hot_rchigh and ss_cold_rclow, which is what limits the margin.

Power-down current of the drivers
   A pfet_01v8 at L of 0.15 um leaks about 44 nA/um at ff_hot, and the idle drivers drew 618 nA with run low (phases, ff_hot). Every PMOS of sh_phases is now at L of 0.25 um or more, and the figure fell to 1.7 nA.

Capacitor array
---------------

Tracking distortion at ss_cold
   SFDR was 62.4 dBc at ss_cold, 2.4 dB from the limit and short of the 66 dBc stretch row, with HD3 as the largest spur. A sweep of the tone separated the two suspects. HD3 was -62.4 dBc at bin 29 (906 kHz) and -83.2 dBc at bin 3 (94 kHz), which is the 19.7 dB that a tracking delay predicts for that frequency ratio, while a static error of the OTA's output swing would not depend on frequency. Halving the amplitude lowered HD3 by 8.3 dB. The on-resistance of the 10/32 um input gate peaked at 452 Ohm at mid-scale and fell to 248 Ohm at both ends (ss_cold), because both lvt devices are near threshold at 0.9 V and 1.71 V. The symmetric peak delays the tracking of C1 by a signal-dependent amount of about 0.4 ns, and differentially that is a cubic error. Doubling both widths gave 67.1 dBc, and three times the widths (30/96 um, 82 to 150 Ohm) gave 68.7 dBc on the schematic. The remaining 0.07 mV of HD3 does not scale with the gate width and comes mostly from the gates' junction capacitance on the inputs. The wider gates load p1, p1b, p1r and p1rb, so their drivers in sh_phases were scaled with the load (sfdr_diag sweep and sfdr, ss_cold, ``signoff sim`` on the schematic). On the extracted core SFDR is 68.6 dBc at ss_cold and 73.7 dBc at ss_hot (sfdr, ``signoff sim``).

Memory term from the drawn wiring
   On the extracted core the first sample after a full step in range 2 kept about 0.5 mV of the old one, and settling in range 2 missed 1.2 mV at ss_cold and ss_hot (1.43 and 1.39 mV, settle). Summed by charge conservation over every capacitance of the extracted netlist, C2 and C3 differed by 0.91 fF in range 2 and 0.05 fF in range 1. Each MIM unit's metal4 bottom-plate strap lay 2.9 um from the next unit's top plate with nothing between them, about 0.4 fF a pair, and the outp riser ran under xn's own metal5 line at the top edge. In range 1 the two nearly cancelled, and in range 2 C1b's top plates added 0.87 fF towards outp. Grounded metal4 shields now fill the column gaps, and each output rises in a gap of its own, midway between the summing lines. C2 and C3 now differ by 0.04 fF in range 2 and 0.07 fF in range 1, and the core's own bench reads 0.21, 0.93, 0.70 and 0.30 mV at tt, ss_cold, ss_hot and ff_hot, against 0.74, 1.41, 1.16 and 0.91 mV before (core_step, extracted). A shield across each row gap took the last 0.04 fF away but added 55 fF of ground load to each summing node, and was left out.

Start-up tail of the idle C1b
   In range 1 the first sample that ready marked after a cold enable was 1.16 mV off its settled value 200 ns into its hold phase (first, tt, gain 1), and the error shrank by about 0.88 a period, so it reads as an offset that fades over some 20 periods. Range 2 showed no such tail. In range 1 C1b is idle but not held. Its top plate is at vcmx in p1e and floats in p2, where its bottom plate is at vcm, and its bottom plate floats in p1, since its input gate runs on p1r. Its charge is therefore a state that only the plates' own capacitance moves. Each period the floating top follows the bottom by 0.951 of its step in p2 and the floating bottom follows the top by 0.924 in p1, so that the charge approaches its range-1 value by 0.951 times 0.924, or 0.878, a period. These are the ratios of C1b to C1b with about 5% more on its top plate and 8% more on its bottom plate, the wiring and switches of the extracted core. The operating point with enable low leaves both plates floating, with the top at 0.02 V and the bottom at 1.22 V, so C1b starts at -1.20 V against its range-1 value of about -0.45 V.

   The differential output follows C1b's top plate, whose step in each p2 reaches the summing nodes through the drawn wiring, and the sides do not match there (C1b's top plate on the xp side has 5.6 fF to C3's top plate on the xn side, and the xn side 0.43 fF to the mirror node). A probe of the first bench's cold enable (range 1, 0.6 V output, tt, extracted core) read C1b at -1.08, -1.00, -0.93 and -0.87 V in the first four marked periods and the output 1.19, 1.05, 0.94 and 0.81 mV off, both shrinking by 0.88 a period, while vcmfb stayed within 0.3 mV of its final value from the first marked sample. The output common mode carried the same tail (1.4 mV falling to 0.6 mV). The common-mode loop and the bias lines were therefore not the cause. On the schematic C1b started at -0.86 V and approached its range-1 value by 0.957 a period, with only the switches' junctions on its plates, but every marked sample was within 0.08 mV of its settled value, since the schematic's sides match (same probe with ``--schematic``, and without KLU, which stopped on a time step there).

   p2r now also runs while rst is high, so that the reset's p2 puts C1b across xn and vcm, as in range 2, and sets its charge to its range-1 value. The result is not exact, because the top plates come from about 0 V and the first p1e pulls vcmx down to 0.10 V, which is back to only 0.32 V at the end of the reset's p2 (0.48 V settled). C1b then starts at -0.58 V, and the first marked sample is 0.39 mV off at 200 ns (probe, tt). The worst marked sample of the first bench, after a cold enable and after 100 us of power-down, is now:

   =======  ===============  ==============  ==============  ==============  ==============
   corner   range 1, before  range 1, after  range 1, after  range 2, after  range 2, after
            positive         positive        negative        positive        negative
   =======  ===============  ==============  ==============  ==============  ==============
   tt       1.16             0.38            0.19            0.23            0.10
   ss_cold  1.11             0.46            0.19            0.28            0.22
   ss_hot   0.11             0.15            0.15            0.24            0.20
   ff_hot   0.24             0.19            0.19            0.16            0.16
   =======  ===============  ==============  ==============  ==============  ==============

   The figures are in mV, for a full-scale input of either sign before power-down (first, ``signoff sim signoff/samplehold.toml first --corner CORNER --at sign=SIGN --at gain=GAIN``). Range 2 read 0.21 mV at tt before the change. At ss_hot and ff_hot the range-1 worst is now the record after power-down, 0.15 and 0.19 mV against 0.11 mV at both before, since the reset's charge on C1b replaces the one that C1b kept through power-down. The wake bench reads 0.051 mV at tt against 0.298 mV before, since its short first record had left the tail running into power-down, and 0.024, 0.053 and 0.068 mV at ss_cold, ss_hot and ff_hot (wake). func at tt now reads 0.068 mV against 0.278 mV in the last CI run, since its range-1 samples no longer carry the tail, and start at tt still gives ready at 2.51 us with no early sample (func, start, tt). The phase timing moved by under 10 ps, with p2r 0.06 ns behind p2 at ss_cold, and the drivers' power-down current is unchanged (phases, ss_cold and ff_hot). Holding C1b's bottom plate at vcm through p1 in range 1 would remove the state itself, but it needs a new phase in the drawn core.

Summing-node switch too slow
   A 6 um plate switch gave a p2 time constant of 2.02 ns on C1 at ss_cold, against 2 ns (ron, ss_cold). The switch is now 8 um wide, giving 1.81 ns.

Input gate variation
   Small lvt gates varied by far more than 300 Ohm over 0.6 V to 1.2 V at ss_cold: 346 Ohm for a 6/20 um pair and about 2 kOhm for a 2/4 um pair (ron, ss_cold). The input gate is now 10/32 um and varies by 204 Ohm.

Operational amplifier
---------------------

Offset from the sink resistors
   The untrimmed offset rose with the degenerated sinks. ``make offset`` runs the OTA in a DC loop over 20 fixed-seed samples at tt and refers the threshold and resistor differences of each matched group to the input through the current that they move. With the 1 um wide degeneration resistors the input-referred sigma was 2.13 mV. The two largest contributors were the input pair (1.67 mV) and the sink degeneration resistors (1.40 mV), whose 1 x 4.43 um units draw about 2% of mismatch. Every resistor of the core had to move to a width that Magic draws, and the sink resistors took the widest, 5.73 x 30.8 um, with the bias replica built from eleven of the same units. Their share fell to 0.18 mV and the sigma to 1.48 mV, with the pair (1.67 mV) and the PMOS sources (0.35 mV) now the largest. The pair could take more area only at the cost of summing-node capacitance, which settling and noise pay for, so it was left as it is. Once sh_ota was written as its drawn units, which draw their own mismatch, ``make offset`` gave 1.05 mV, with the pair (1.12 mV), the sources (0.31 mV) and the sink resistors (0.30 mV) the largest shares.

DC gain short of 75 dB
   The plain folded cascode reached 63 to 68 dB over the corners. The input pair's drain conductance leaves about 10 kOhm at each folding node, so the NMOS cascodes were not enough. They are now gain-boosted.

Current-source gate kicked at power-down entry
   With the kill devices on the source side of the current sources, vbp stepped by 225 mV when power-down began. The kill devices now sit on the drain side, so the sources stay at vdd and the gate charge is not disturbed.

Power-down current through the sinks
   The array ties the outputs to vcm in power-down, and 0.9 uA flowed through the cascodes into the sinks. The cascode gates and iref are now pulled to vss there.

Excess noise of the load devices
   The first cut gave 369 uVrms at tt and 394 uVrms at ss_hot against 250 (noise, tt and ss_hot). A per-device breakdown of the hold-phase network at tt put 38% of the noise power in the NMOS sinks, 22% in the booster inputs, 9% in the common-mode control devices, 8% in the PMOS sources and only 6% in the input pair. In this kit the channel noise of nfet_01v8 per unit gm came out about 3.4 times that of the lvt pair.

   Attempt 1 degenerated the sinks and the common-mode control devices with poly resistors, fed the sinks from a degenerated replica in sh_bias, and moved the boosters to wide lvt inputs at higher current. With 0.22 V across the sink resistors the pair had only 0.17 V of drain-source voltage at ff_hot and the booster tails fell into triode, so the drop was cut to 0.15 V, the sinks were widened and the booster tails became plain resistors. The figures were 262, 284, 244 and 324 uVrms at tt, ss_hot, ss_cold and ff_hot (noise).

   Attempt 2 doubled the booster and follower currents and lengthened the pair to 0.5 um. ff_hot improved, but the sample-phase network rose to 186 uVrms at ss_cold. The cause was the booster bandwidth. Above the main loop's crossover the booster noise reaches the outputs through the folding-node capacitance, and an unloaded booster passes it to several hundred MHz. 0.2 pF on each booster output brought the figures to 226, 240, 199 and 263 uVrms.

   Attempt 3 widened the pair to 240/0.5 um for weak inversion, raised the sink degeneration to 0.2 V and added 0.5 pF of load on each output, which the faster pair pays for in settling. The common-mode control devices kept 2.5 kOhm, since 5 kOhm let the common mode wander at ss_cold and raised the function error there to 0.38 mV (func, ss_cold). The figures are 205, 217, 180 and 240 uVrms at tt, ss_hot, ss_cold and ff_hot (noise, in ``make test`` on commit b9b92f6). The whole circuit draws 400 uA at tt (active), against 335 uA for the first cut.

Output common mode on the drawn core
   On the extracted core the output common mode crept to 1.031 V at ss_cold and 1.073 V at fs_cold over about 10 us, where the schematic settled at 0.941 V, and start-up took 8.0 us and 10.0055 us against 10 (start). Written in its drawn units with the old resistors, the schematic still settled at 0.939 V, so the kit's width-dependent threshold shift was not the cause. The OTA's resistors are drawn as series segments (the sink resistor as two 5.73 x 15.4 um pieces, the control resistor as two 1.41 x 4.82 um, the booster tail as four 0.69 x 9.68 um), and each segment adds a head resistance: 4%, 11% and 8.5% above the single resistors of the schematic, which the bias replicas did not have. LVS compares no resistor bodies, so it did not see this. The sinks lost current, vcmfb rose to about 0.87 V at ss_cold, and there the CMFB's NMOS refresh switches barely conduct, so the charge of the sense caps drifted. The schematic with the drawn segments reproduced the extraction (1.021 V, 7.5 us). sh_ota is now written as its drawn units and segments, each replica of sh_bias is built from the same units and segments, the sinks take 116 uA at tt and vbcm is trimmed for 0.9 V there. The output common mode settles at 0.895, 0.943, 0.889 and 0.843 V at tt, ss_cold, ss_hot and ff_hot, between 0.846 and 1.009 V at the crossings, and start-up takes at most 8.0 us, at fs_cold (start, extracted core). fs_cold still drifts, because its vcmfb stays near where the refresh switches weaken. Refresh switches that conduct there, as transmission gates or lvt devices, would need the array part to be redrawn and were left for later.

Refresh switches below threshold at the cold corners
   The CMFB's refresh switches xs1, xs2, xs7 and xs8 were standard NMOS of 0.42/0.15 um. At ss_cold and fs_cold vbcm sits at 0.79 V and vcmfb at 0.82 to 0.85 V (start), and there the switches had 0.18 to 0.76 MOhm at ss_cold and 0.35 to 1.9 MOhm at fs_cold, up to 145 ns on a 75 fF refresh cap in a 245 ns phase (a DC deck of the switches alone at 10 mV). At fs_cold the output common mode still rose from 0.99 to 1.013 V between 6 and 16 us, and start-up took 8.0 us against 10 (start at fs_cold, one of the crossings). Each is now a transmission gate of an lvt NMOS of 0.42/0.15 um and an lvt PMOS of 0.42/0.5 um, the size of the CMFB's other PMOS. Over 0.79 to 0.85 V the gate has 18 to 36 kOhm at ss_cold and 17 to 30 kOhm at fs_cold, and at most 78 kOhm anywhere from 0.65 to 1.1 V. With equal widths the charges of the two halves cancel in part. A gate opening between 75 fF and 0.3 pF leaves -0.37 to +0.34 fC over 0.75 to 0.95 V at both corners, against -0.35 to -0.40 fC for the NMOS alone. The output common mode now settles at 0.955 V at fs_cold, and start-up takes 2.5 us there as at ss_cold (start). In the drawn core the two halves of each gate sit on either side of a riser to the top plate of its refresh cap, and the row makes the core 7.9 um wider on each side. core_settling is 0.21, 0.20, 0.59 and 0.27 mV at tt, ss_cold, ss_hot and ff_hot, against 0.21, 0.49, 0.59 and 0.29 mV before (core_step, extracted), and pd_current at ff_hot is 0.056 uA against 0.058 uA (pd).

Operating point of the noise and loop decks
   After the OTA change the noise deck's operating point failed at ss_cold, and at tt the deck still printed a figure with the kT/C term read as zero. The behavioural common-mode source with a gain of 20 left Newton without a solution. It is now a pair of linear sources at unity common-mode gain, as the switched-capacitor loop has, and the noise deck stops with an error when the operating point or either noise analysis fails.

Bias
----

Power good stuck at ff_hot
   The first current detector of the power-good circuit never flipped at ff_hot. The detector device was widened.

Slow current-source gate at start-up
   The hold caps of vbp couple it up to vdd during the supply ramp, and a 1 um isolation switch took too long to bring it back. The switch xip was widened to 2 um, and is now an lvt device of 8/1 um with a wake boost on its diode line ("First enable after a supply ramp").

Early ready after a supply ramp
   The power-good was only a 0.2 us timer, so reset released at 2.0 us while vbp was still 50 to 70 mV high. The output common mode fell to 0.08 V and two held samples were marked ready before they were valid (start, tt). pok now also waits for a replica of an OTA source and its cascode to beat 1.5 uA from the reference, which happens once vbp is within about 25 mV of its final value and vcp is down. The isolation still closes on the timer alone, so that pok does not wait on a line that waits on pok.

Slow sink gate at ss_cold start-up
   Once the OTA sinks were degenerated, their gate line vbn sits near 0.95 V, and the standard NMOS isolation switch xin had almost no overdrive at ss_cold. vbn crept up for several microseconds after pok, the output common mode drifted with it and the start-up settling took 11.5 us against 10 (start, ss_cold). xin is now an lvt device of the same size. Start-up settling is 3.0 us there, and the droop of vbn over 100 us of power-down rose from 0.10 mV to 0.27 mV (bias_droop, ff_hot).

Slow cascode gate after power-down
   10 uA alone took about 0.4 us to pull the OTA cascode gates down from vdd after power-down. A 4 uA branch now helps from the end of power-down until pok.

First sample after a cold enable
   After a long power-down the hold caps of vbp and vbn leak towards vss, and the operating point with enable low put them at 4 mV and 0 V. The replica behind pok sees vbp only from above, so reset was released at 1.5 us with vbp 61 mV and vbn 40 mV low. The output common mode moves about 16 mV for each mV of vbp, and it stood at 1.23 V 200 ns into the first sample that ready marked. That sample was 16.1 mV off its settled value for a full-scale input (first, ss_hot, schematic). A second replica without a cascode now holds pok until vbp is within about 25 mV of its final value from below. Reset is then released with vbp 1.4 mV low, and the worst marked sample is 0.105 mV off at ss_hot and 0.158 mV at ss_cold on the schematic (first, every corner, both signs), and 0.207 mV at ss_hot on the extracted core. After 100 us of power-down the lines are held, and ready still comes 1.99 us after enable (wake). After a cold enable the first marked sample then came 3.3 us after enable at ss_hot, against 1.8 us before, and came 2.30 us after enable once xip was widened ("First enable after a supply ramp"). vbn is not watched. It is the slower line at ss_cold, 3.2 mV low at the release, which costs nothing at any corner.

Output common mode away from vcm
   The OTA sinks and vbcm were both mirrored from bp0, and xn0 has no cascode. Its drain moves from 0.46 V at ss_cold to 0.81 V at ff_hot while the iref diode sits near 0.37 V, so the control devices carried 11.6 to 23.9 uA a side over the corners instead of the 17 uA that vbcm was trimmed for. The switched-capacitor CMFB settles the outputs at vcm plus the difference between the control gate that the OTA needs and vbcm. The held output common mode was off vcm by 8.9, 77.2, 14.2 and 64.7 mV at tt, ss_cold, ss_hot and ff_hot and by 145.8 mV at fs_cold (func, cm_mv, before the change). vbcm now comes from a replica of half an OTA side in its drawn units and resistor segments, in which the sources and the fixed sinks leave the control unit the current that the OTA's control devices need. The sink line is fed with 6/5 of iref from a cascoded copy of the iref diode, which leaves 13 to 15 uA a side for the control devices at every corner. With 17 uA the common mode still drifted to 26.8 mV at fs_cold, where the higher vcmfb weakens the CMFB's NMOS refresh switches. A replica on the held lines cost 26.9 mV at ff_hot after a cold enable (func), because the CMFB stores vbcm when reset ends, while vbp may still be 25 mV low. The replica therefore hangs on the diode lines bpi and bn. The output common mode is now within 7.6, 4.8, 6.1 and 8.6 mV of vcm at tt, ss_cold, ss_hot and ff_hot, and within 9.3 mV at every crossing, 3.8 mV at fs_cold (func, cm_mv). The replica adds 66 uA, and the sinks keep 0.11 V across their channel at ss_cold against a vdsat of 0.09 V.

Sink line not watched by power good
   vbn returns through the lvt switch xin alone. At 1 um wide xin had a time constant near 0.8 us on the hold cap at ss_cold, and vbn was 3.2 mV low at the release of reset. Fed from the new mirror, vbn was 47 mV low at pok after a cold enable in a transient of sh_bias, sh_ota and sh_cmfb alone at ss_cold. xin is now 4 um wide, and pok also waits for a comparator that sets a device on vbn against 0.9 times the same device on the diode line bn. It lets pok through once vbn is within 6 to 19 mV of bn. A first comparator of 2 x 4 um devices at 5 to 8 uA left the droop deck's transient operating point without a solution at ff_hot (bias_droop), and the 0.42 um devices at 1 to 2 uA converge. The wider switch leaks more in power-down, and vbn droops by 0.76 mV over 100 us at ff_hot, against 0.27 mV recorded for the 1 um switch, and steps down by 140 mV at the entry of power-down, which reverses at wake-up to within 2 mV (bias_droop). On the previous circuit the droop deck stopped at the release of reset with a time step too small, at tt and ff_hot.


First enable after a supply ramp
   A chip that powers up with en low is in power-down from the supply ramp on, and its first enable is a wake after power-down. The isolation switches are open during the ramp, so the hold cap of vbp, which sits to vdd, lifts vbp with the supply. vbp was still at 1.65 V when en rose 100 us later, against 0.64 V settled (ss_hot). The 2/4 um standard switch xip, fed by the 18 uA diode branch, brought the OTA's source gates and the hold cap, about 13 pF, within the 25 mV that pok waits for 1.86 us after en (a short deck of the ramp case), and ready came 3.49 us after en, with en 10 ns after a falling clock edge (wake, ss_hot, on the circuit before the change, and 2.99 us at tt). From the operating point with en low, where vbp starts near vss, the same switch against the same capacitance gave pok 1.60 us and ready 3.49 us after en at ss_hot (a short deck of the cold enable). The wake bench had entered power-down from a run, where the held lines start near their values, and the first bench read the error of the marked samples after a cold enable but not the time to ready. The wake bench now runs the first enable 100 us after a supply ramp with en low as a second record.

   Attempt 1 made xip an lvt device of 8/1 um. pok came 0.77 us after en at ss_hot and 0.69 us at ff_hot after the ramp, and ready 2.49 us, but vbp still came down from vdd at the diode branch's 18 uA, in 0.45 us at ss_hot once the isolation had closed (short deck of the ramp case), and pok came 0.81 us after a cold enable there.

   Attempt 2 added a wake boost of vbp, three copies of the diode branch at the same density that join bpi from the end of power-down until pok, so that 72 uA brings vbp down while bpi keeps its value. vbp settled 0.25 us after the isolation closed, and vbn became the slowest line. At ss_cold after a cold enable pok rose 0.85 us after en, fell twice within the next 0.2 us, and ready came 2.99 us after en. The help of vcp, a plain 4 uA sink until pok, held vcp 57 mV low while it ran. Its end at pok moved vcp back and kicked bn by up to 56 mV above its settled value through the replicas, and the watch of vbn, which had let pok through with vbn 24 mV below its settled value, flipped back each time.

   Attempt 3 latched pok once the three watches agreed, so that only the power-good timer and pd clear it. The chatter was gone, but the operating points of the noise deck and of the loop-gain deck in range 1 failed at fs_cold (noise and stb at the crossings), since the latch fed the boosts, the boosts moved the lines that the watches read, and the boost branch floated while it was off. Pulling the off branch to the rails brought the noise deck back, and the loop-gain deck still needed a nodeset.

   The boosts now run from the end of power-down until the watches first agree, taken from the unlatched ok, so that no state of the latch feeds back into the lines. The help of vcp is a copy of its branch at the same density, joined to vcp during the boost, and holds vcp at its value, so that its end kicks bn by only a few mV. Every off branch is pulled to the rails. The noise and loop-gain decks reach their operating points at the four corners and the seven crossings without a nodeset. pok comes 0.42 to 0.87 us after en, after a supply ramp and after a cold enable at every corner, without a second edge, and every sample that ready marked in the short decks was within 0.21 mV of its settled value. With en at the worst clock phase, ready comes at the fifth falling edge after en (2.49 us), or at the fourth where pok comes within 0.49 us. vbn sets pok at ss_cold and ss_hot. It returns through the long switch xin from the degenerated diode line, and xin stays long, since kill holds bn at vss in power-down and a wider switch would leak at zero gate-source voltage.

   ==========  ===============  ==============  ==============  ==============
   corner      ready after      ready after     held samples,   held samples,
               the ramp, us     a run, us       ramp, mV        run, mV
   ==========  ===============  ==============  ==============  ==============
   tt          2.491            1.991           0.014           0.066
   ss_cold     2.491            1.991           0.061           0.036
   ss_hot      2.491            1.991           0.010           0.062
   ff_hot      1.991            1.991           0.050           0.096
   ==========  ===============  ==============  ==============  ==============

   The figures are from the wake bench (``signoff sim signoff/samplehold.toml wake --corner CORNER``), en to ready and the worst held sample from 3 us after en. The first marked sample of the first bench's cold enable now comes 2.30 us after en at ss_hot, against 3.3 us before, and its worst marked sample is 0.38 mV at tt in range 1 (first, every corner, both ranges). The startup figure is 2.01 us at every corner, against 2.51 to 3.01 us before (start). The droop over 100 us of power-down at ff_hot is 0.035 mV on vbp and 0.71 mV on vbn (bias_droop), the power-down current 0.060 uA at ff_hot (pd), the active current 493.9 uA at tt (active), the noise 238.5 uVrms at ff_hot (noise), as before, and the phase margins 88.7 and 90.0 degrees at ff_hot (stb), within 0.2 degrees of before. On the landed circuit the droop deck stopped with a time step too small at ff_hot, so there is no figure of vbp's droop with the old switch.

Sink watch stuck under mismatch
   In the CI run of 94a800f one of the twenty mismatch samples of the ratio bench held the stage in reset, and gain_ratio read 0.567 from outputs that never left zero (ratio, tt, sample 15). sink sat at 0.84 V with vbn equal to bn, so ok and pok never rose. The watch compared a 0.42/4 um device on vbn with 0.9 times the same device on bn, which trips 25 mV below bn at tt with a spread of 9.1 mV rms, from 1.0 to 43.3 mV over 100 seeds of the kit's mismatch model (a DC sweep of the watch alone, tt). The watch was the same before the wake boosts, and the netlist's new devices changed the draws. It now uses 1/8 um devices and a mirror ratio of 0.75 from three and four 1/4 um units, and trips 54 to 66 mV below bn over the four corners, 58.4 mV at tt with a spread of 3.6 mV rms and at least 47.4 mV over the same 100 seeds. pok comes earlier with vbn further from its value, 0.57 us after en at ss_cold after the ramp against 0.85 us, and vbn is within 0.3 mV of its value 2 us after en, before ready (short decks, ss_cold). The twenty samples of the ratio bench and forty more (``--seed 2``) all reach ready, with gain ratios of 1.9997 to 2.0004 (ratio, tt).

Benches
-------

Ragged loop gain
   The stb deck first broke the loops with 10 GH inductors and 10 GF capacitors. The AC matrix was then badly conditioned, the loop gain jumped by 150 dB between neighbouring points and the phase margin read -1349 degrees (stb, ss_hot, gain 2). The break now uses 10 kH and 1 mF, which are open and shorted above 100 kHz, and the DC gain of the OTA is read from a separate AC point at 0.1 Hz, where the ratio of output to input does not depend on the break.

Measures on an unsaved difference
   ``meas ... find v(outp,outn)`` fails when only v(outp) and v(outn) are saved. The decks form the difference with ``let`` first.

Noise source without an AC value
   .noise aborted because its input source had no AC value, and the operating point then failed to converge. The source now has ``ac 1``.

Loop gain of a drawn core
   The stb deck opened the loops between the array's summing nodes and the OTA's gates, which were separate instances. In the drawn core they are one extracted net. benches/stb.py now writes a copy of the core's netlist in which every MOS gate on xp, xn and vcmfb moves to a new net, and the AC deck closes those nets at DC through the same 10 kH inductors. In a netlist with sh_ota below sh_core, a port of sh_ota that reaches only gates moves as a whole. The phase margin on the extracted core is 88.8 degrees at worst (stb, ff_hot).

Circuit fault without reach
   The planted fault that made C3 sample its own output patched scripts/gen_array.py. With the core drawn, the array is simulated from its extraction, so the patch could only break LVS and never reach a bench. The circuit fault is now a slip in sh_top, where p1r and p2r are crossed at the core, and it is caught by gain_range2 (0.954, func at tt). The layout has its own fault.

Time steps of the long transients
   With the extracted core a whole-circuit transient runs about three times longer than on the schematic, mostly because the common-centroid layout splits the OTA and the switches into 345 transistor units. The largest time step of the benches was raised where the error control keeps the figures. The cap went from 5 ns to 50 ns in wake, 1 ns to 5 ns in settle, and 2 ns to 5 ns in func and sfdr. Each figure moved by less than 2 uV: wake at tt gave 0.0081 mV against 0.0095 mV and 118 s against 188 s, settle at tt in range 2 gave 0.0353 mV against 0.0369 mV, func at tt gave 0.2983 mV both times, and sfdr at ss_cold gave 68.58 dBc against 68.57 dBc (``signoff sim``).

Offset deck without the bias block
   Under mismatch the operating point of sh_bias with enable high failed in a third of the samples once pok gained its second replica, while every whole-circuit bench starts with enable low and converges. The offset deck, which only splits the OTA's own offset, now drives the bias lines from sources at the values that sh_bias gives at tt.

Parallel runs of one bench
   Two ``signoff sim`` runs of the same bench share a run folder and the second stops. Runs side by side need ``--out``.

Command benches without the run's ngspice settings
   ngspice reads .spiceinit from its working folder, and the command benches ran it in their own folders, where signoff had written none. The loop-gain deck therefore ran with ngspice's defaults and not with ``set num_threads=1`` and the behaviour that the plain decks get, and a fit deck run that way showed two threads. benches/stb.py and benches/model.py now write the same settings into each folder that they run ngspice in.

Sign-off run three times its aim
   The test command took 5181 s in the CI run of 5198fa3 and 5770 s in that of 0805af8, against an aim of 30 minutes. A whole-circuit transient on the extracted core spent its time evaluating devices, and the extraction held each drawn unit as its own instance (429 devices in the core). The planted fault on the model reran the whole model bench at four corners, the other circuit fault reran func at four corners, and the model bench ran its fit record, noise deck and 64-point record one after another. scripts/merge_parallel.py now writes the core's extraction with each group of parallel devices of equal size as one kit instance with m=N mult=N, which keeps the mismatch of the whole group, and drops devices whose terminals all sit on one net. The core becomes 122 instances, and signoff matches the merged netlist against the schematic before every run. sh_bias writes its six groups of parallel units the same way (132 devices as 120 instances), and sh_phases has no such group. func at tt took 109 s against 206 s on an otherwise idle machine, and 127 s against 255 s with both run side by side (``signoff sim``, merged core and merged sh_bias against the netlists of 0805af8). The model bench starts its three decks as separate ngspice processes and took 8.0 min at tt against 14.5 min. The faults now aim at rows that run at tt alone (gain_range2_tt and memory_term_tt), phases lets run fall 90 ns after its last timing read and reads the idle current over one period, which took 60 s against 92 s at tt with the same timing figures, and settling_mismatch runs range 2 alone. In the CI run of 1677362 the test command took 2189 s, of which 1955 s for the rows of samplehold.toml and 107 s for its faults, against 3885 s and 1783 s in that of 0805af8. The rows kept all 8 cores busy to the end, so the run time follows the sum of the simulations. With the transients on KLU ("Sparse solver of the transients") the CI run of 1f56170 took 1547 s, of which 1347 s for the rows and 76 s for the faults.

Merged netlists against separate units
   At tt the CI run of 1677362, with the merged core and sh_bias, gave against that of 115fa15, with every unit its own instance: function 0.2783 against 0.2765 mV, settling 0.2394 against 0.2399 mV, wake_error 0.2377 against 0.2500 mV, first_sample 0.8193 against 0.8372 mV, pd_current 0.01699 against 0.0172 uA, model_agreement 0.2180 against 0.2182 mVrms and core_settling 0.2145 against 0.2140 mV. sfdr, noise, active current, both phase margins, startup, both gains, the phase timing and the memory term agree to the printed digits. Every move is under 20 uV, below the 0.1 mV that a reltol of 1e-4 leaves on a 1 V output. Over the 20 fixed-seed samples the offset sigma is 2.72 mV against 2.64 mV, where a sigma from 20 samples has a standard error of about 0.44 mV, and gain_ratio spans 2.0003 to 2.0008 against 2.0004 to 2.0010 (ratio at tt). settling_mismatch spans 0.19 to 0.89 mV in range 2 against 0.013 to 0.894 mV over both ranges (settle at ss_hot).

Circuit faults on one corner
   p1r and p2r crossed at the core leave function_tt at 0.347 mV, since the range-2 samples still lie on a straight line, but move the range-2 gain to 1.0058 (func at tt). That fault is caught by gain_range2_tt, which binds the same figure at tt alone. With p1 and p1e swapped the memory term of the short fit record (the bench memory, 9.6 us of level steps in both ranges) is 0.0102 against 0.000046 without the fault, and the fault is caught by memory_term_tt. The long fit record of the model bench gave 0.000040 at tt, and the range-1 offset of the short record is 0.059 mV against 0.046 mV there, because its range-1 samples start at 6.5 us, nearer the offset tail after enable.

Merged netlist of a layout that does not match
   ``signoff extract`` runs the match before it writes the netlist, so ``make extracted`` stops on a layout that differs from its schematic. The layout fault therefore keeps ``make layout`` as its build, and it is caught by LVS on Magic's own extraction.

Sequencer cost in the whole circuit
   Over the first 4 us of func at tt, with all variants run side by side, the whole circuit took 25.3 s, the circuit with the sequencer replaced by sources 12.1 s and the sequencer alone with ideal inputs 4.7 s. An iteration took 1.2 ms in the whole circuit and 0.45 ms without the sequencer, so the 290 kit transistors of the routed sequencer take about 60% of each iteration. The sequencer's clock or pok from an ideal source (25.2 s and 32.9 s) and an abstol of 1 pA (27.1 s) did not help. A first series of these runs, made while other simulations loaded the machine unevenly, had pointed to a large extra cost where the sequencer's inputs follow the analog nodes, and it did not hold when repeated side by side.

Sparse solver of the transients
   The whole circuit makes a matrix of about 3200 equations, which ngspice factors with its default sparse solver. KLU took func at tt in 81 s against 110 s side by side, with err_mv 0.27825 against 0.27833 mV and the same gains. Every transient deck now sets ``.option klu``, and the noise, loop-gain and operating-point decks keep the default solver, since KLU breaks .noise and those decks are short. Against the CI run of 1677362 on the default solver, the CI run of 1f56170 on KLU moved every voltage figure at the corners by under 10 uV and sfdr by under 0.05 dB. pd_current rose from 0.0170 to 0.0196 uA at tt and from 0.0556 to 0.0582 uA at ff_hot, against 1 uA. In the ratio bench 19 of the 20 mismatch samples moved by under 1 uV, but in sample 13 the range-1 gain went from 1.00003 to 1.00062 and the offset from -2.83 to -2.09 mV, so the gain ratio's lowest sample fell from 2.0003 to 1.9995 and the offset sigma from 2.72 to 2.69 mV. The range-1 samples of that bench are read 1.5 to 3.5 us after ready, within the slow offset tail that range 1 shows after enable ("Offset fitted on a start-up tail"), and in that sample the tail came out differently under the two solvers. A first comparison, 137 s against 109 s, had been made at different loads and had kept KLU out. A vntol of 1 uV (106 s against 97 s) and Gear integration (150 s against 118 s, and settling at ss_hot in range 2 moved from 0.625 to 0.582 mV) were tried side by side and kept out.

Settling read on a stage that does not follow
   meas/settle.py took each step's error against the final held value of its stretch and never compared the output step with the input step, so a record whose output moved a hundredth of the input step passed with 0.009 mV (tests/cases/settle_tiny.dat), and an inverted output or a range-2 output at gain 1 passed as well. The script now fails a run where the output step differs from the gain of the range times the input step by more than 5%. The gain is read from the range column, so range 2 is held to 2. The simulated records pass the check (settle at tt in range 1, 0.240 mV).

Over-range recovery against the end of the record
   meas/overrange.py counted the recovery against the last sample of the record, so an output that stayed 5 mV off after the over-range sample gave one sample of recovery, as a clean record does (tests/cases/overrange_offset.dat). The reference is now the mid-scale output before the first over-range sample, and a run fails where the end of the record is more than 1.2 mV from it. On the circuit of 923f277 the range-1 record at tt still recovered in one sample, with the end 0.78 mV below the reference, which is the start-up tail of range 1 (overrange at tt, gain 1).

Active current of a stage that never starts
   benches/active.sp averaged the supply current from 3.0005 us and printed it whatever the stage did. With the reference current off the bias never starts, and the old deck gave 192 uA, which meets the row (a copy of the active deck at tt with iiref at 0). The deck now prints the current only where ready stays high and the held output moves at least 0.55 V peak to peak through the window, and otherwise prints no figure, which fails the row. The window also started 1.2 ns before ready rose at tt, so it now starts 5 ns after the falling edge at which ready rises, over the same eight periods. At tt the current is 422.3 uA before and after.

Loop of the wrong sign
   The phase margin was read as 180 degrees plus the loop's phase at crossover, which passes a loop of the wrong sign. With the OTA's gates crossed in the loop-gain deck (stb at tt, gain 2) the bench printed a phase margin of 271.6 degrees. The deck now prints each loop's phase at 10 kHz, the first point of its sweep, and benches/stb.py fails the run unless every one lies between -135 and +45 degrees. The dominant pole sits near 1 kHz, so the right loops read -82 to -86 degrees there (stb at tt) and the crossed loop read +96 degrees. The sweep cannot start lower, because the 10 kH breaks that set the operating point load the summing nodes below a few kHz, and larger breaks left the AC matrix badly conditioned (a run with 10 MH and 1 F moved the sample-phase crossover from 28 to 15 MHz).

kT/C at a fixed capacitance
   benches/noise.sp added the kT/C of a fixed 2 pF, while the corners simulate the capacitors high or low. The deck now reads the capacitance of one array unit at the corner from an AC point and takes four of them. At ff_hot each capacitor is 1.758 pF, kT/C is 106.1 uV against 99.4 uV, and the noise row reads 238.3 uVrms against 235.5 uVrms (noise at ff_hot). At tt the figure is unchanged at 201.6 uVrms (2.000 pF).

Range-2 phase gaps without a row
   The phases bench printed the lead of p1e over p1r, the gap from p1r to p2 and the gap from p2 to p1e, and no row bound them, although p1r and p1e switch only C1b and the top plates. Rows early_phase_lead_range2 (at least 1 ns), non_overlap_range2 and non_overlap_fall_early (at least 2 ns) now hold them at every corner. A copy of sh_phases with the p1r pull-down cut to 0.42/0.5 um met every old row at tt and missed non_overlap_range2 with 0.21 ns (phases at tt).

Settled value taken inside a tail
   first and wake took their settled value 8 and 6 periods after ready, where a third to a half of C1b's start-up tail remained (Start-up tail of the idle C1b), and first ran range 1 only. first read 0.82 mV at tt for a positive input and 0.68 mV for a negative one (first, tt, range 1, the bench before the change), where the same circuit is 1.16 mV off (first, tt, gain 1). Each record now ends at least 20 periods after ready, and its last sample is the settled value. A record fails (err_mv of 1000 mV) if its last six held samples spread by more than 0.1 mV, which the rows first_settled and wake_settled also bound as drift_mv, if fewer than 20 periods separate ready from the settled sample, or if ready marks nothing. first runs both ranges through gain, and each run costs about 3 minutes at tt against about 2 before. To keep the sign-off within its time, first no longer sweeps the sign: each run puts a positive full-scale input into the cold record and a negative one into the record after power-down, which was the worse case of each record at tt (0.383 against 0.188 mV cold, 0.156 against 0.087 mV after power-down, first at tt in range 1 with p2r in reset). tests/test_records.py runs the decks' measures on made-up waveforms.

Real-number model
-----------------

Offset fitted on a start-up tail
   The first fit record ran range 1 from enable, and its fitted range-1 offset was -0.51 mV, while the settled offset in the 64-point record was about 0 mV. The range-1 output approaches its settled value by a factor of about 0.87 each period after enable, from about 1.1 mV at the first valid sample (overrange, tt, range 1), and the fit took its levels from the first 10 us. The agreement was 0.90 mV rms (model, tt). Range 2 shows no such tail, so the fit record now runs range 2 first and range 1 from 14 us, where the fitted range-1 offset is 0.05 mV and the agreement 0.65 mV rms (model_fit and sfdr decks at tt, model run offline). The tail came from the idle C1b, and reset now sets C1b's charge (Start-up tail of the idle C1b).

Sampling instant 0.28 ns late
   The remaining error followed the input's slope, as a sampling instant 0.28 ns later than that of the transistors would, although the tracking time constant fitted on the 64-point record itself (3.51 ns) equalled the one from the fit record. The model's tracking step and the testbench's input update fell on the same instants, so the model read the input one step (0.25 ns) late about as often as not, and it then held the last step's value until the aperture. The model now reads the input after its update at each step and carries the tracking forward to the aperture along the last slope. The agreement is 0.22 mV rms (same runs).

Power good lost on a quick return of the bias
   The wake-up of pok was a non-blocking toggle scheduled a wake time ahead, whose value was taken when it was scheduled. Where the bias returned within a wake time of an earlier start, two toggles carried the same value, so pok never rose and the sequencer stayed in reset (tb/seq_tb.sv, 52 failures). Each start of the bias now raises a request count, and pok rises only when the latest request comes due.

Sequencer
---------

Port buffers of the stock flow
   The resizer buffered every port of sh_seq with a delay cell (clkdlybuf4s15_1), too weak for the loads that the phase generator and the bias put on rst, run, pd and ready. The flow now names sky130_fd_sc_hd__buf_2 for its port buffers.

Delay cells in power-down
   Hold repair placed three dlygate4sd3_1 cells in the routed sequencer, and the power-down current reached 1.87 uA at ss_hot and 0.30 uA at ss_cold, against 1 uA (pd). The sequencer alone drew 1.85 uA at ss_hot with the clock stopped, and one dlygate4sd3_1 alone 0.62 uA whatever its input, in the kit's models at that corner. The flow now keeps the delay cells out, and hold repair uses clkbuf_2. The sequencer alone draws 14 nA at ss_hot and 36 nA at ff_hot in power-down with the clock running, the hold slack is 0.21 ns, and the stage draws 0.015 uA at ss_hot (pd).

Flow refused the sign-off folder
   flow/run.sh refused any work folder inside the project, and sign-off runs its benches under build/, so the flow bench gave no figure in a whole run. The script now accepts the project's build folder and refuses only the sources and $FLOW_HOME.

Synthesis hung in the flow bench
   In two whole runs under .ci/run the flow bench gave no figure. Yosys had stopped in its abc pass during synthesis, waiting on ABC's output while ABC waited for its next command, although the same flow had finished in the same runs when `make seq` started it. Run by ``signoff sim`` in an empty environment like that of .ci/run, the flow hung in synthesis with TERM unset (four runs, with or without LANG, SHELL or PYTHONUNBUFFERED added) and with TERM=dumb, and finished with TERM=xterm (four runs), as it did in every run from a shell. flow/run.sh now sets TERM=xterm. It also stops a flow that outlasts 15 minutes, about ten times its usual time under load, and starts it once more, and a second stop fails.

Power grid on a small core
   A core of 29 um left the platform's grid no room for its metal4 and metal5 straps, and the flow stopped with PDN-0185. The core is now 34 by 35 um in a 45 um die.

Over-range input
----------------

No saturation at 1.5 times full scale
   The plan expected the sample after one of 1.5 times full scale to be off by about a third of the overdrive and the stage to recover in two samples. The output reaches 0.9 V differential within about 3 mV at every corner, so the OTA does not saturate there, and the next sample is within 1.2 mV (overrange, every corner, both ranges, recovery in one sample). The swing limit sits at 1.15 to 1.18 V differential (model, fitted on range-2 inputs of 2 times full scale). At 2 times full scale in range 2 the output stops at 1185 mV and the next sample is 4.3 mV off, and at 3 times full scale the next sample is 82 to 113 mV off (overrange with the deck's scale at 2 and 3, tt and ss_cold), and both recover in two samples. The model carries 0.29 to 0.31 of the overdrive into the next sample and reproduces the count of one sample at 1.5 times full scale.

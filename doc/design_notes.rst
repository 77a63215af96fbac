Design notes
============

Each note records a failure met while designing, with its cause and fix. Figures name the bench and corner of the ``signoff sim`` run that showed them.

Phase generator
---------------

Clock edge to p2 missed 5 ns
   The first generator used long-channel inverter chains for the p1e lead and the non-overlap, and reached 5.35 ns from the rising clock edge to p2 at ss_hot (phases, ss_hot). Every delay there is 1.45 to 1.65 times longer than at ff_hot, and the three intervals sit in series. p1e is now cleared by clk in one gate, and both intervals come from the ramps of the p1 and p2 lines themselves, which spread by only about 1.4. Both are set just above their floors at ff_hot, giving 4.93 ns at ss_hot.

Power-down current of the drivers
   A pfet_01v8 at L of 0.15 um leaks about 44 nA/um at ff_hot, and the idle drivers drew 618 nA with run low (phases, ff_hot). Every PMOS of sh_phases is now at L of 0.25 um or more, and the figure fell to 1.7 nA.

Capacitor array
---------------

Summing-node switch too slow
   A 6 um plate switch gave a p2 time constant of 2.02 ns on C1 at ss_cold, against 2 ns (ron, ss_cold). The switch is now 8 um wide, giving 1.81 ns.

Input gate variation
   Small lvt gates varied by far more than 300 Ohm over 0.6 V to 1.2 V at ss_cold: 346 Ohm for a 6/20 um pair and about 2 kOhm for a 2/4 um pair (ron, ss_cold). The input gate is now 10/32 um and varies by 204 Ohm.

Operational amplifier
---------------------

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

Operating point of the noise and loop decks
   After the OTA change the noise deck's operating point failed at ss_cold, and at tt the deck still printed a figure with the kT/C term read as zero. The behavioural common-mode source with a gain of 20 left Newton without a solution. It is now a pair of linear sources at unity common-mode gain, as the switched-capacitor loop has, and the noise deck stops with an error when the operating point or either noise analysis fails.

Bias
----

Power good stuck at ff_hot
   The first current detector of the power-good circuit never flipped at ff_hot. The detector device was widened.

Slow current-source gate at start-up
   The hold caps of vbp couple it up to vdd during the supply ramp, and a 1 um isolation switch took too long to bring it back. The switch xip is now 2 um wide.

Early ready after a supply ramp
   The power-good was only a 0.2 us timer, so reset released at 2.0 us while vbp was still 50 to 70 mV high. The output common mode fell to 0.08 V and two held samples were marked ready before they were valid (start, tt). pok now also waits for a replica of an OTA source and its cascode to beat 1.5 uA from the reference, which happens once vbp is within about 25 mV of its final value and vcp is down. The isolation still closes on the timer alone, so that pok does not wait on a line that waits on pok.

Slow sink gate at ss_cold start-up
   Once the OTA sinks were degenerated, their gate line vbn sits near 0.95 V, and the standard NMOS isolation switch xin had almost no overdrive at ss_cold. vbn crept up for several microseconds after pok, the output common mode drifted with it and the start-up settling took 11.5 us against 10 (start, ss_cold). xin is now an lvt device of the same size. Start-up settling is 3.0 us there, and the droop of vbn over 100 us of power-down rose from 0.10 mV to 0.27 mV (bias_droop, ff_hot).

Slow cascode gate after power-down
   10 uA alone took about 0.4 us to pull the OTA cascode gates down from vdd after power-down. A 4 uA branch now helps from the end of power-down until pok.

Benches
-------

Ragged loop gain
   The stb deck first broke the loops with 10 GH inductors and 10 GF capacitors. The AC matrix was then badly conditioned, the loop gain jumped by 150 dB between neighbouring points and the phase margin read -1349 degrees (stb, ss_hot, gain 2). The break now uses 10 kH and 1 mF, which are open and shorted above 100 kHz, and the DC gain of the OTA is read from a separate AC point at 0.1 Hz, where the ratio of output to input does not depend on the break.

Measures on an unsaved difference
   ``meas ... find v(outp,outn)`` fails when only v(outp) and v(outn) are saved. The decks form the difference with ``let`` first.

Noise source without an AC value
   .noise aborted because its input source had no AC value, and the operating point then failed to converge. The source now has ``ac 1``.

Parallel runs of one bench
   Two ``signoff sim`` runs of the same bench share a run folder and the second stops. Runs side by side need ``--out``.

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

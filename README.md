# jelsamplehold

jelsamplehold is a fully differential switched-capacitor sample-and-hold for the column ADCs of image sensors, on SKY130 and simulated in ngspice. It samples at 2 MS/s from a 1.8 V supply (1.71 V to 1.89 V, -20 C to 85 C), settles to 0.1% in 200 ns into the 1 pF SAR array on each output, has a gain of 1 or 2 selected by a pin, and wakes from power-down in six clock periods.

The stage is the non-resetting first-order switched-capacitor circuit of "Sample-and-Hold Circuits" (section "Closed-Loop Sample-and-Hold Circuits", Figure 20):

    Vout[n] = (1 - C3/C2) Vout[n-1] + (C1/C2) Vin[n-1]

With C3 equal to C2 it is a delay of one period with gain C1/C2. The output moves from the old sample to the new one in the hold phase and never returns to zero. The range pin adds a second C1 section, so that C1 = C2 in range 1 and C1 = 2 C2 in range 2.

```
            clk ──► sh_phases ──► p1 p1e p2 (and complements) ───────────────┐
                        ▲  run, rst, rngq                                    │
   en, clk, range ──► sh_seq ──► pd ─────────────────────────┐               │
          pok ─────────►└──► ready                           ▼               ▼
   iref ──► sh_bias ──► vbp vcp vcn vbn vbcm vcmx pok ──► sh_ota ◄── sh_cmfb ◄── outp/outn, vcm
                                                   ▲ xp/xn      │ vcmfb
   inp, inn ─(1 kOhm)─► sh_array (C1a C1b C2 C3, switches) ◄────┴─► outp, outn (1 pF each)
```

## Results

Every figure below, unless another run is named beside it, comes from `make test` run by .ci/run in a fresh clone of commit 23cca7c, in which both configurations gave SIGNOFF PASS with every row met and every planted fault caught, typed out by scripts/results_table.py from that run's build/signoff/samplehold/spec/values.csv and build/signoff/core/spec/values.csv. Each entry is the worst case at that corner over both ranges and both signs where the row has them; a range is given for rows with two limits and for mismatch samples. Every bench that contains the core simulates it from its extraction, capacitance only, with each group of parallel units merged into one instance; sh_bias, sh_phases and sh_seq are schematics with the estimated wire loads of sh_top. signoff labels such figures "on the schematic" because those blocks are not drawn, and row core_settling, which holds the core alone, "on the layout". The model rows come from the real-number model fitted at each corner, the logic rows from Icarus and the flow rows from the routed sequencer. The stretch rows gate nothing; sfdr_stretch is met at every corner and noise_stretch is missed at three. doc/datasheet.md gives the same figures as minimum, typical and maximum.

| row | limit | unit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|---|
| function_tt | ≤ 1.2 | mV | 0.06806 |  |  |  | func |
| function | ≤ 1.2 | mV | 0.06806 | 0.08365 | 0.01538 | 0.02617 | func |
| settling | ≤ 1.2 | mV | 0.1963 | 0.228 | 0.6285 | 0.2517 | settle |
| sfdr | ≥ 60 | dBc | 75.49 | 67.87 | 73.61 | 88.07 | sfdr |
| sfdr_stretch | ≥ 66 (stretch) | dBc | 75.49 | 67.87 | 73.61 | 88.07 | sfdr |
| gain_ratio | ≥ 1.99 and ≤ 2.01 |  | 2 to 2 (20 samples) |  |  |  | ratio |
| offset | reported (stretch) | mV | σ 2.228 (20 samples) |  |  |  | ratio |
| wake_ready | ≤ 3 | us | 1.99 | 1.991 | 1.99 | 1.99 | wake |
| wake_error | ≤ 1.2 | mV | 0.0521 | 0.0284 | 0.0486 | 0.0788 | wake |
| pd_current | ≤ 1 | uA | 0.01916 | 0.01647 | 0.01691 | 0.06024 | pd |
| active_current | ≤ 700 | uA | 493.7 |  |  |  | active |
| noise | ≤ 250 | uVrms | 201.5 | 176 | 209.8 | 238.5 | noise |
| noise_stretch | ≤ 180 (stretch) | uVrms | 201.5 | 176 | 209.8 | 238.5 | noise |
| phase_margin | ≥ 60 | deg | 91.5 | 94.53 | 92.83 | 88.71 | stb |
| cm_phase_margin | ≥ 45 | deg | 90.26 | 90.09 | 90.27 | 90.19 | stb |
| startup | ≤ 10 | us | 3.006 | 2.506 | 3.006 | 3.006 | start |
| model_agreement | ≤ 1.5 | mVrms | 0.091 | 0.1811 | 0.0956 | 0.0513 | model |
| model_pole | ≤ 0.005 |  | 1.46e-10 |  |  |  | modelpole |
| logic_bench | ≤ 0 |  | 0 |  |  |  | logic |
| logic_reset | ≤ 0 |  | 0 |  |  |  | logic |
| flow_violations | ≤ 0 |  | 0 |  |  |  | flow |
| flow_setup_slack | ≥ 0 | ns | 9.204 |  |  |  | flow |
| flow_hold_slack | ≥ 0 | ns | 0.2055 |  |  |  | flow |
| gain_range1 | ≥ 0.99 and ≤ 1.01 |  | 1.00011 | 1.00001 | 1.00002 | 1.00011 | func |
| gain_range2 | ≥ 1.98 and ≤ 2.02 |  | 2.00015 | 2.00011 | 1.99984 | 2.00008 | func |
| gain_range2_tt | ≥ 1.98 and ≤ 2.02 |  | 2.00015 |  |  |  | func |
| output_cm | ≤ 25 | mV | 8.504 | 8.409 | 6.123 | 8.85 | func |
| settling_mismatch | ≤ 1.2 | mV |  |  | 0.2535 to 0.999 (20 samples) |  | settle |
| hold_window | ≥ 6 | ns | 9.104 | 12.28 | 12.65 | 7.492 | phases |
| hold_start | ≤ 5 | ns | 3.912 | 4.707 | 4.552 | 3.72 | phases |
| non_overlap | ≥ 2 | ns | 2.423 | 3.006 | 2.783 | 2.367 | phases |
| non_overlap_fall | ≥ 2 | ns | 8.312 | 11.31 | 11.72 | 6.84 | phases |
| early_phase_lead | ≥ 1 | ns | 1.208 | 1.368 | 1.426 | 1.13 | phases |
| early_phase_lead_range2 | ≥ 1 | ns | 1.218 | 1.372 | 1.444 | 1.144 | phases |
| non_overlap_range2 | ≥ 2 | ns | 2.414 | 3.002 | 2.764 | 2.353 | phases |
| non_overlap_fall_early | ≥ 2 | ns | 8.823 | 12.02 | 12.31 | 7.232 | phases |
| ready_valid | ≤ 0 |  | 0 | 0 | 0 | 0 | start |
| first_sample | ≤ 1.2 | mV | 0.3705 | 0.3736 | 0.2487 | 0.2455 | first |
| first_settled | ≤ 0.1 | mV | 0.0195 | 0.0157 | 0.0052 | 0.0064 | first |
| wake_settled | ≤ 0.1 | mV | 0.0051 | 0.0123 | 0.0047 | 0.0059 | wake |
| overrange_recovery | ≤ 2 |  | 1 | 1 | 1 | 1 | overrange |
| memory_term | ≤ 0.001 |  | 4e-05 | 3.2e-05 | 3.6e-05 | 8e-06 | model |
| memory_term_tt | ≤ 0.001 |  | 4.6e-05 |  |  |  | memory |
| core_settling | ≤ 1.2 | mV | 0.2082 | 0.2232 | 0.5937 | 0.2755 | core_step |

wake_ready, wake_error and wake_settled in this table were measured before the wake boost, on a wake bench that held only a wake after 100 us of power-down entered from a run. The bench now also holds the first enable 100 us after a supply ramp with en low, with en 10 ns after a falling clock edge, and its rows take the worse of the two records. That first enable takes up to 2.49 us from en to ready, against 1.99 us after a run (wake_ready 2.4911 us at ss_cold, wake at the crossings in doc/crossings.rst, commit 19f8012). Over both records at those crossings wake_error is at most 0.099 mV and wake_settled at most 0.062 mV.

## Use

Two commands serve most work. The first simulates the whole circuit at the typical corner, and the second builds everything from source and runs the tests and the sign-off:

    make main
    make test

The project needs ngspice, Yosys, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, Icarus Verilog, Python 3 with numpy, scipy and pytest, the SKY130 PDK under $PDK_ROOT, and the sign-off tool `signoff`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every check that failed is listed in signoff/pending. `make test` runs `signoff run` on both configurations: signoff/samplehold.toml holds every row of the specification on the whole circuit, and signoff/core.toml holds the drawn core to DRC in Magic and KLayout, LVS, extraction and a row of its own. The test command took 1427 s (24 minutes) on 8 cores in the run of record, against the aim of 30 minutes: 1238 s for the rows of signoff/samplehold.toml, 76 s for its planted faults, and the rest for the builds, pytest and signoff/core.toml. The table gives the minutes of each bench in that run, written by scripts/bench_times.py from the times of each run's files: for a deck, from the deck to its ngspice log, added up over the runs. The machine was fully loaded throughout, and the model bench runs its three decks side by side, so its minutes overstate its share of the cores. The transient decks set `.option klu`, and the noise, loop-gain and operating-point decks keep ngspice's default solver, since KLU breaks .noise (doc/design_notes.rst, "Sparse solver of the transients").

| bench | runs | process minutes | longest run, minutes |
|---|---|---|---|
| model | 4 | 48.0 | 6.4 |
| settle | 28 | 29.7 | 1.7 |
| first | 8 | 27.7 | 3.7 |
| ratio | 20 | 17.6 | 1.1 |
| sfdr | 4 | 15.2 | 4.0 |
| wake | 4 | 12.0 | 3.2 |
| start | 4 | 9.3 | 2.5 |
| overrange | 8 | 7.6 | 1.1 |
| func | 4 | 4.4 | 1.2 |
| phases | 4 | 2.9 | 0.8 |
| fault range_phases_crossed | 3 | 2.5 | 1.3 |
| pd | 4 | 2.3 | 0.7 |
| fault ready_one_period_early | 2 | 2.1 | 1.1 |
| fault sample_phases_swapped | 3 | 1.9 | 1.0 |
| flow | 1 | 1.7 | 1.7 |
| logic | 1 | 1.5 | 1.5 |
| memory | 1 | 1.0 | 1.0 |
| active | 1 | 0.9 | 0.9 |
| stb | 8 | 0.6 | 0.1 |
| noise | 4 | 0.4 | 0.1 |
| cells/sh_core | 1 | 0.1 | 0.1 |
| modelpole | 1 | 0.0 | 0.0 |
| total | 118 | 189.5 | |

`make main` builds the routed sequencer, the layout and the merged extraction of the core where they are missing, so it runs in a fresh clone, and prints the func rows at tt. `make layout` draws the core into build/layout/sh_core.gds from layout/sh_core.tcl, `make extracted` writes its merged extraction (section "Layout of the core"), and `make layout-png` redraws doc/sh_core_layout.png from the layout. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges and writes doc/crossings.rst.

Four further targets record design checks that no row of the specification covers: `make ron` (switch on-resistance at ss_cold), `make ota-op` (the OTA's operating point at each corner), `make offset` (the share of each matched group of the OTA in its offset, over 20 fixed-seed samples at tt) and `make bias-droop` (the held bias lines over 100 us of power-down at ff_hot). doc/design_review.rst holds their figures. These four simulate the schematic.

## Blocks

| cell | file | contents |
|---|---|---|
| sh_ota | circuits/sh_ota.spice | folded-cascode OTA, pfet_01v8_lvt input pair in its own n-well, resistor-degenerated NMOS sinks, gain-boosted NMOS cascodes with band-limited boosters, tail kill device; written as the transistor units and resistor segments that are drawn |
| sh_cmfb | circuits/sh_cmfb.spice | switched-capacitor common-mode feedback with lvt transmission-gate refresh switches |
| sh_bias | circuits/sh_bias.spice | mirrors from iref, replicas built from the OTA's own units and resistor segments, vbcm from a replica of half an OTA side, so that the output common mode sits at vcm, vcmx, hold caps and isolation for power-down, wake boosts that bring the current-source and cascode gate lines back from the rails, pok that waits for the held lines from above and from below and for the sink line and then holds until power-down |
| sh_array | circuits/sh_array.spice | C1a, C1b, C2 and C3 of each side from 0.5 pF cap_mim_m3_1 units, lvt transmission gates, bottom-plate sampling, reset switches (typed out by scripts/gen_array.py) |
| sh_core | circuits/sh_core.spice, layout/sh_core.tcl | sh_ota, sh_cmfb and sh_array as one drawn cell, which every bench simulates from its extraction with parallel units merged |
| sh_phases | circuits/sh_phases.spice | non-overlapping p1, p1e and p2 with complements and range-gated copies, the end of p1 and the start of p2 timed from the clock by poly RC delays, p2r also in reset so that reset sets the charge of C1b (typed out by scripts/gen_phases.py) |
| sh_seq | circuits/sh_seq.spice, rtl/sh_seq.sv, flow/ | wake-up sequencer in SystemVerilog, placed and routed in sky130_fd_sc_hd by the PDK's stock OpenROAD flow (flow/run.sh), and written as SPICE from the routed design by OpenROAD's write_cdl (flow/cdl.tcl) |
| sh_top | circuits/sh_top.spice | the blocks connected, with estimated wire loads between sh_core and the blocks that are not drawn |

## Ports of sh_top

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V nominal |
| inp, inn | input | differential input, common mode at vcm, driven through 1 kOhm per side |
| outp, outn | output | differential output, 1 pF per side, common mode within 25 mV of vcm |
| vcm | input | 0.9 V common-mode reference |
| iref | input | 10 uA reference current, sunk; off in power-down |
| clk | input | 2 MHz clock, 50% duty; p1 (sample) is the low half and p2 (hold) the high half |
| en | input | 1 runs, 0 powers down; asynchronous |
| range | input | 0 selects gain 1, 1 selects gain 2; taken at the next falling clock edge |
| ready | output | high while held samples are valid |

The SAR array samples on the falling edge of clk and must open its switch within 5 ns of it. The output is valid from 200 ns after the rising edge until p1 starts, at least 6 ns after the falling edge at every corner. Every bench reads a held sample 5 ns after the falling edge.

## Layout of the core

layout/sh_core.tcl draws the core with the PDK's device generators in Magic. The OTA sits above the capacitor array and both are mirrored about one vertical axis, the half that drives outp on the left. The 32 capacitor units form an 8 by 4 common-centroid array inside a ring of 28 grounded dummies, with C1a, C1b, C2 and C3 of each side on one centroid and C2 and C3 alternating in the middle columns. The plate and reset switches sit in a row above the array and the input, output and CMFB switches in rows below it, with the bottom-plate buses below the array and the top-plate buses above it. Grounded metal4 strips in the column gaps keep each unit's bottom-plate strap away from its neighbour's top plate, so that the wiring adds equally to C2 and C3. The summing nodes run on short mirrored lines at the array's top edge and cross the phase lines only at right angles on metal5, with under 0.5 fF to any of them. The input pair is one row of 2-finger units in a common-centroid pattern with dummies at both ends, in its own n-well, and the sources, sinks, cascodes and control devices are interdigitated in matched pairs. Both parts meet at five metal3 jumpers (outp, xn, vcmfb, xp, outn), and vdd and vss are strapped on metal2 outside the array.

![layout of sh_core](doc/sh_core_layout.png)

The extracted netlist carries capacitance only. Magic's extraction holds each drawn unit as its own device, 433 in all. `make extracted` writes it with `signoff extract` and merges each group of parallel devices of equal size into one kit instance with m=N mult=N (scripts/merge_parallel.py), which gives 126 instances and keeps the mismatch of each group, since the kit's models scale the mismatch draw with the square root of w l mult. The merged netlist, build/extracted/sh_core_merged.spice, is what every bench simulates, and signoff matches it against the schematic before each run. It is a build product and is never committed.

## Model and logic

model/sh_model.sv is a real-number model of the stage in SystemVerilog. It takes each held sample from the stage equation with the gain, offset and memory term of each range, tracks the input through a first-order network up to the sampling instant, settles in the hold phase by slew and then one pole, clips at the output swing and carries part of an overdrive into the next sample, raises pok a wake time after the bias returns, and adds seeded input-referred noise that can be switched off. The bench `model` simulates the whole circuit at each corner on a fit record (benches/model_fit.sp) and on the 64-point record of the sfdr bench, fits the model's parameters (meas/modelfit.py), runs the model in Icarus with tb/model_tb.sv around rtl/sh_seq.sv, and prints the rms difference of the held samples with the parameters as figures. It runs the fit record, the noise deck and the 64-point record as three ngspice processes at once. The bench `memory` fits the gain, memory term and offset of each range on a short record of level steps (benches/memory_fit.sp, 9.6 us), which is the record that the planted fault on the memory term is aimed at. `modelpole` runs the model alone with C3/C2 of 0.5, 0.75 and 1.25.

tb/seq_tb.sv is the sequencer's self-checking testbench around the model and tb/seq_reset_tb.sv its reset test, both run in Icarus by the bench `logic`. The bench `flow` routes the sequencer through the stock flow and reads its violations and worst slacks at the slow and fast corners with a 5% derate.

`make model-records RUN=... LABEL=...` runs 1024-point spectra on the model with the parameters that a sign-off run fitted, into doc/model_records.rst, and `make plots RUN=...` draws the datasheet's plots from the run folders of a sign-off run. `make plots` needs matplotlib.

## Documents

- doc/datasheet.md, the datasheet
- doc/model_records.rst, 1024-point spectra on the model at each corner


- doc/design_review.rst, the findings of the review of the plan and where each is covered
- doc/design_notes.rst, the failures met while designing, with cause and fix
- doc/crossings.rst, each block's shortest bench at the crossings of the ranges
- signoff/pending, every row not met and every part not built yet

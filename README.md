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

Every figure below comes from `make test` run by .ci/run in a fresh clone of commit 115fa15 (build/signoff/samplehold/spec/values.csv and build/signoff/core/spec/values.csv of that run), typed out by scripts/results_table.py, except the three flow rows. The commits after it change the flow script, the flow bench's time-out, the documents and the table scripts, and leave every netlist as it was. Each entry is the worst case at that corner over both ranges and both signs where the row has them; a range is given for rows with two limits and for mismatch samples. Every bench that contains the core simulates it from its extraction, capacitance only; sh_bias, sh_phases and sh_seq are schematics with the estimated wire loads of sh_top. signoff labels such figures "on the schematic" because those blocks are not drawn, and row core_settling, which holds the core alone, "on the layout". The model rows come from the real-number model fitted at each corner, the logic rows from Icarus and the flow rows from the routed sequencer. In that run signoff/core.toml gave SIGNOFF PASS, and the rows of signoff/samplehold.toml were all met except the three flow rows, which gave no value because Yosys hung in the flow's synthesis (doc/design_notes.rst, "Synthesis hung in the flow bench"). The run was then stopped during its fault checks. With flow/run.sh as committed, `signoff sim signoff/samplehold.toml flow` in the same empty environment as .ci/run printed 0 violations, 9.2037 ns of setup slack and 0.2055 ns of hold slack in each of three runs, and those are the figures of the flow rows above. The CI run of 6c921b7, which holds the flow script as committed, gave the same figures for every row, the flow rows included, and met all 32 rows of signoff/samplehold.toml; its fault checks were still running when this table was written. The planted faults were last run whole in the CI run of 5198fa3, where all three of signoff/samplehold.toml were caught; they touch only sh_top and rtl/sh_seq.sv, which have not changed since. The stretch rows gate nothing; sfdr_stretch is met at every corner and noise_stretch is missed at three. doc/datasheet.md gives the same figures as minimum, typical and maximum.

| row | limit | unit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|---|
| function_tt | ≤ 1.2 | mV | 0.2765 |  |  |  | func |
| function | ≤ 1.2 | mV | 0.2765 | 0.2255 | 0.01778 | 0.05547 | func |
| settling | ≤ 1.2 | mV | 0.2399 | 0.4932 | 0.6248 | 0.2342 | settle |
| sfdr | ≥ 60 | dBc | 71.26 | 68.48 | 73.57 | 89.77 | sfdr |
| sfdr_stretch | ≥ 66 (stretch) | dBc | 71.26 | 68.48 | 73.57 | 89.77 | sfdr |
| gain_ratio | ≥ 1.99 and ≤ 2.01 |  | 2 to 2.001 (20 samples) |  |  |  | ratio |
| offset | reported (stretch) | mV | σ 2.643 (20 samples) |  |  |  | ratio |
| wake_ready | ≤ 3 | us | 1.99 | 1.991 | 1.99 | 1.99 | wake |
| wake_error | ≤ 1.2 | mV | 0.25 | 0.2204 | 0.0083 | 0.046 | wake |
| pd_current | ≤ 1 | uA | 0.0172 | 0.01463 | 0.01487 | 0.05564 | pd |
| active_current | ≤ 700 | uA | 422.3 |  |  |  | active |
| noise | ≤ 250 | uVrms | 201.6 | 176.8 | 212.6 | 235.5 | noise |
| noise_stretch | ≤ 180 (stretch) | uVrms | 201.6 | 176.8 | 212.6 | 235.5 | noise |
| phase_margin | ≥ 60 | deg | 91.57 | 94.48 | 92.93 | 88.68 | stb |
| cm_phase_margin | ≥ 45 | deg | 90.2 | 90.27 | 90.23 | 90.24 | stb |
| startup | ≤ 10 | us | 2.506 | 2.506 | 3.506 | 4.005 | start |
| model_agreement | ≤ 1.5 | mVrms | 0.2182 | 0.2518 | 0.0975 | 0.0759 | model |
| model_pole | ≤ 0.005 |  | 1.46e-10 |  |  |  | modelpole |
| logic_bench | ≤ 0 |  | 0 |  |  |  | logic |
| logic_reset | ≤ 0 |  | 0 |  |  |  | logic |
| flow_violations | ≤ 0 |  | 0 (see below) |  |  |  | flow |
| flow_setup_slack | ≥ 0 | ns | 9.204 (see below) |  |  |  | flow |
| flow_hold_slack | ≥ 0 | ns | 0.2055 (see below) |  |  |  | flow |
| gain_range1 | ≥ 0.99 and ≤ 1.01 |  | 1.00003 | 0.999636 | 1.00001 | 1.00006 | func |
| gain_range2 | ≥ 1.98 and ≤ 2.02 |  | 2.00016 | 1.99916 | 1.99982 | 2.00002 | func |
| settling_mismatch | ≤ 1.2 | mV |  |  | 0.01349 to 0.8938 (40 samples) |  | settle |
| hold_window | ≥ 6 | ns | 9.104 | 12.26 | 12.65 | 7.489 | phases |
| hold_start | ≤ 5 | ns | 3.908 | 4.701 | 4.547 | 3.716 | phases |
| non_overlap | ≥ 2 | ns | 2.42 | 3 | 2.779 | 2.364 | phases |
| non_overlap_fall | ≥ 2 | ns | 8.314 | 11.29 | 11.72 | 6.839 | phases |
| early_phase_lead | ≥ 1 | ns | 1.209 | 1.368 | 1.426 | 1.13 | phases |
| ready_valid | ≤ 0 |  | 0 | 0 | 0 | 0 | start |
| first_sample | ≤ 1.2 | mV | 0.8372 | 0.7848 | 0.0979 | 0.1982 | first |
| overrange_recovery | ≤ 2 |  | 1 | 1 | 1 | 1 | overrange |
| memory_term | ≤ 0.001 |  | 4e-05 | 0.000147 | 3.9e-05 | 3.4e-05 | model |
| core_settling | ≤ 1.2 | mV | 0.214 | 0.488 | 0.5926 | 0.285 | core_step |

## Use

Two commands serve most work. The first simulates the whole circuit at the typical corner, and the second builds everything from source and runs the tests and the sign-off:

    make main
    make test

The project needs ngspice, Yosys, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, Icarus Verilog, Python 3 with numpy, scipy and pytest, the SKY130 PDK under $PDK_ROOT, and the sign-off tool `signoff`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every check that failed is listed in signoff/pending. `make test` runs `signoff run` on both configurations: signoff/samplehold.toml holds every row of the specification on the whole circuit, and signoff/core.toml holds the drawn core to DRC in Magic and KLayout, LVS, extraction and a row of its own. The test command took 5181 s (86 minutes) on 8 cores in the CI run of 5198fa3, the last whole run, against the aim of about 30 minutes: 2838 s for the rows of signoff/samplehold.toml and 2226 s for its planted faults, of which the memory-term fault reruns the model bench at four corners. The extracted core makes every whole-circuit transient about three times longer than the schematic did, and the longest benches were only shortened by a larger time-step cap, which left their figures within 2 uV.

`make layout` draws the core into build/layout/sh_core.gds from layout/sh_core.tcl, and `make layout-png` redraws doc/sh_core_layout.png from it. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges and writes doc/crossings.rst.

Four further targets record design checks that no row of the specification covers: `make ron` (switch on-resistance at ss_cold), `make ota-op` (the OTA's operating point at each corner), `make offset` (the share of each matched group of the OTA in its offset, over 20 fixed-seed samples at tt) and `make bias-droop` (the held bias lines over 100 us of power-down at ff_hot). doc/design_review.rst holds their figures. These four simulate the schematic.

## Blocks

| cell | file | contents |
|---|---|---|
| sh_ota | circuits/sh_ota.spice | folded-cascode OTA, pfet_01v8_lvt input pair in its own n-well, resistor-degenerated NMOS sinks, gain-boosted NMOS cascodes with band-limited boosters, tail kill device; written as the transistor units and resistor segments that are drawn |
| sh_cmfb | circuits/sh_cmfb.spice | switched-capacitor common-mode feedback |
| sh_bias | circuits/sh_bias.spice | mirrors from iref, replicas built from the OTA's own units and resistor segments, vcmx, hold caps and isolation for power-down, pok that waits for the held lines from above and from below |
| sh_array | circuits/sh_array.spice | C1a, C1b, C2 and C3 of each side from 0.5 pF cap_mim_m3_1 units, lvt transmission gates, bottom-plate sampling, reset switches (typed out by scripts/gen_array.py) |
| sh_core | circuits/sh_core.spice, layout/sh_core.tcl | sh_ota, sh_cmfb and sh_array as one drawn cell, which every bench simulates from its extraction |
| sh_phases | circuits/sh_phases.spice | non-overlapping p1, p1e and p2 with complements and range-gated copies, the end of p1 and the start of p2 timed from the clock by poly RC delays (typed out by scripts/gen_phases.py) |
| sh_seq | circuits/sh_seq.spice, rtl/sh_seq.sv, flow/ | wake-up sequencer in SystemVerilog, placed and routed in sky130_fd_sc_hd by the PDK's stock OpenROAD flow (flow/run.sh), and written as SPICE from the routed design by OpenROAD's write_cdl (flow/cdl.tcl) |
| sh_top | circuits/sh_top.spice | the blocks connected, with estimated wire loads between sh_core and the blocks that are not drawn |

## Ports of sh_top

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V nominal |
| inp, inn | input | differential input, common mode at vcm, driven through 1 kOhm per side |
| outp, outn | output | differential output, 1 pF per side |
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

The extracted netlist carries capacitance only. Common-centroid units make 345 transistor instances where the schematic has about 90, so a whole-circuit transient on the extracted core runs about three times longer than on the schematic.

## Model and logic

model/sh_model.sv is a real-number model of the stage in SystemVerilog. It takes each held sample from the stage equation with the gain, offset and memory term of each range, tracks the input through a first-order network up to the sampling instant, settles in the hold phase by slew and then one pole, clips at the output swing and carries part of an overdrive into the next sample, raises pok a wake time after the bias returns, and adds seeded input-referred noise that can be switched off. The bench `model` simulates the whole circuit at each corner on a fit record (benches/model_fit.sp) and on the 64-point record of the sfdr bench, fits the model's parameters (meas/modelfit.py), runs the model in Icarus with tb/model_tb.sv around rtl/sh_seq.sv, and prints the rms difference of the held samples with the parameters as figures. `modelpole` runs the model alone with C3/C2 of 0.5, 0.75 and 1.25.

tb/seq_tb.sv is the sequencer's self-checking testbench around the model and tb/seq_reset_tb.sv its reset test, both run in Icarus by the bench `logic`. The bench `flow` routes the sequencer through the stock flow and reads its violations and worst slacks at the slow and fast corners with a 5% derate.

`make model-records RUN=... LABEL=...` runs 1024-point spectra on the model with the parameters that a sign-off run fitted, into doc/model_records.rst, and `make plots RUN=...` draws the datasheet's plots from the run folders of a sign-off run. `make plots` needs matplotlib.

## Documents

- doc/datasheet.md, the datasheet
- doc/model_records.rst, 1024-point spectra on the model at each corner


- doc/design_review.rst, the findings of the review of the plan and where each is covered
- doc/design_notes.rst, the failures met while designing, with cause and fix
- doc/crossings.rst, each block's shortest bench at the crossings of the ranges
- signoff/pending, every row not met and every part not built yet

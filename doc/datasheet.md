# jelsamplehold datasheet

jelsamplehold is a fully differential switched-capacitor sample-and-hold for the column ADCs of image sensors, in SKY130 at 1.8 V. It takes one sample of the differential input each period of a 2 MHz clock and holds it on its outputs for a SAR array, with a gain of 1 or 2 selected by a pin. The output settles to 0.1% of a full-scale step within 200 ns of the start of the hold phase. A power-down input cuts the supply current to tens of nA, and the stage wakes with valid samples and ready asserted within six clock periods.

The stage is non-resetting. Each held sample follows

    Vout[n] = (1 - C3/C2) Vout[n-1] + (C1/C2) Vin[n-1]

with C2 and C3 of 2 pF each and C1 of 2 pF in range 1 and 4 pF in range 2, so the output moves from the old sample straight to the new one. With C3 equal to C2 the stage is a delay of one period with a gain of C1/C2.

Every figure below comes from the run named in the section "Source of the figures", unless another run is named beside it. Figures marked "extracted core" come from whole-circuit transients in which the OTA, its common-mode feedback and the capacitor array are simulated from the extraction of their layout (capacitance only, each group of parallel units merged into one instance), with the bias, phase generator and sequencer as schematics with estimated wire loads. Figures marked "model" come from the real-number model fitted at the same corner.

## Block diagram

```
            clk ──► sh_phases ──► p1 p1e p2 (and complements) ───────────────┐
                        ▲  run, rst, rngq                                    │
   en, clk, range ──► sh_seq ──► pd ─────────────────────────┐               │
          pok ─────────►└──► ready                           ▼               ▼
   iref ──► sh_bias ──► vbp vcp vcn vbn vbcm vcmx pok ──► sh_ota ◄── sh_cmfb ◄── outp/outn, vcm
                                                   ▲ xp/xn      │ vcmfb
   inp, inn ─(1 kOhm)─► sh_array (C1a C1b C2 C3, switches) ◄────┴─► outp, outn (1 pF each)
```

The OTA is a folded cascode with a PMOS input pair, gain-boosted NMOS cascodes and switched-capacitor common-mode feedback. The OTA, the feedback and the array form one common-centroid core. sh_phases makes the non-overlapping sample phase p1, its early copy p1e for bottom-plate sampling and the hold phase p2 from the clock. sh_seq is the only logic, a small synchronous block routed in sky130_fd_sc_hd.

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.8 V nominal |
| inp, inn | input | differential input, common mode at vcm |
| outp, outn | output | differential output, common mode within 25 mV of vcm, for a SAR array of up to 1 pF per side |
| vcm | input | 0.9 V common-mode reference, also the output level in reset |
| iref | input | 10 uA reference current, sunk by the block; may be turned off in power-down |
| clk | input | sample clock; sample phase while low, hold phase while high |
| en | input | 1 runs, 0 powers down; asynchronous |
| range | input | 0 selects gain 1, 1 selects gain 2 |
| ready | output | 1 while the held samples are valid |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.71 | 1.8 | 1.89 | V |
| temperature | -20 | 27 | 85 | C |
| clock frequency, 50% duty | | 2 | | MHz |
| reference current iref | | 10 | | uA |
| vcm | | 0.9 | | V |
| input source resistance, each side | | 1 | | kOhm |
| load, each output | | 1 | | pF |
| full-scale differential input, range 1 | -0.6 | | 0.6 | V |
| full-scale differential input, range 2 | -0.3 | | 0.3 | V |
| full-scale differential output | -0.6 | | 0.6 | V |

Every figure was simulated at four corners: tt (1.80 V, 27 C), ss_cold (ss, 1.71 V, -20 C, resistors and capacitors high), ss_hot (ss, 1.71 V, 85 C, high) and ff_hot (ff, 1.89 V, 85 C, low).

## Timing

The sample phase p1 runs while clk is low and the hold phase p2 while it is high. The input is tracked onto C1 through the input gates during p1 and frozen when p1e falls, shortly after the rising clock edge. The input gates, C1 and the 1 kOhm source form a first-order tracking network, so the sample is the input at the fall of p1e delayed by the tracking time constant, 3.1 to 4.1 ns in range 1 and 5.6 to 7.1 ns in range 2 over the corners (model). In p2 the output moves to the new sample. The SAR array tracks the output during p2 and must sample it at the falling edge of clk and open its switch within 5 ns of that edge, because p1 starts at least 6 ns after it and disturbs the output.

| parameter | min | typ | max | unit | source |
|---|---|---|---|---|---|
| rising clk to the start of p2 (hold_start, at most 5) | 3.72 | 3.912 | 4.707 | ns | phase generator loaded by the extracted core |
| falling clk to the start of p1 (hold_window, at least 6) | 7.492 | 9.104 | 12.65 | ns | phase generator loaded by the extracted core |
| end of p1 to the start of p2 (non_overlap, at least 2) | 2.367 | 2.423 | 3.006 | ns | phase generator loaded by the extracted core |
| end of p2 to the start of p1 (non_overlap_fall, at least 2) | 6.84 | 8.312 | 11.72 | ns | phase generator loaded by the extracted core |
| end of p2 to the start of p1e (non_overlap_fall_early, at least 2) | 7.232 | 8.823 | 12.31 | ns | phase generator loaded by the extracted core |
| p1e falling ahead of p1 (early_phase_lead, at least 1) | 1.13 | 1.208 | 1.426 | ns | phase generator loaded by the extracted core |
| p1e falling ahead of p1r, range 2 (early_phase_lead_range2, at least 1) | 1.144 | 1.218 | 1.444 | ns | phase generator loaded by the extracted core |
| end of p1r to the start of p2, range 2 (non_overlap_range2, at least 2) | 2.353 | 2.414 | 3.002 | ns | phase generator loaded by the extracted core |
| rising clk to the sampling instant, p1e falling | 0.22 | 0.28 | 0.34 | ns | whole circuit, fitted by the model bench |
| input tracking time constant, range 1 | 3.14 | 3.51 | 4.14 | ns | model |
| input tracking time constant, range 2 | 5.56 | 6.17 | 7.05 | ns | model |
| start of p2 to a valid output, within 1.2 mV of a full-scale step | | | 200 | ns | settling row |

ready rises at a falling clock edge and marks the sample that the SAR array takes at that edge, and every sample after it while ready stays high. It falls at once when en falls.

## Range pin

range is registered at each falling clock edge, at the start of a sample phase, and applies from the sample taken in that phase. The first sample after a change of range is valid. The function bench changes range in mid-record, and every sample after the change enters the range-2 line fit of the function row.

## Power-down and wake-up

With en low the sequencer stops the phases with every array switch open and raises pd. The bias block holds the gates of the OTA's current sources on capacitors and cuts every current path, and iref may be turned off. The clock may keep running, since only the sequencer's clock gate sees it. A supply ramp with en low is a power-down too, in which the hold capacitor of the current-source gates carries them up to vdd. The first enable after it brings them back from the rail, and its pok and ready come later than in a wake after a run (table below). When en rises, the bias returns, a wake boost brings the current-source gates back to their value from either side, and pok rises once the held current-source and sink lines are near their diode lines and holds until the next power-down. The sequencer holds the stage in reset for one period with the phases running, which also sets the charge of the C1b section that range 1 leaves idle, releases it at the start of a sample phase, and raises ready at the end of the first hold phase.

| parameter | min | typ | max | unit | source |
|---|---|---|---|---|---|
| en to ready after 100 us of power-down entered from a run (wake_ready, at most 3), measured before the wake boost | 1.990 | 1.990 | 1.991 | us | extracted core in the whole circuit |
| en to ready, first enable 100 us after a supply ramp with en low, en 10 ns after a falling clock edge (wake_ready, at most 3) | | | 2.491 | us | extracted core in the whole circuit at the crossings, commit 19f8012 |
| error of the held samples from 3 us after en, wake after a run (wake_error, at most 1.2), measured before the wake boost | 0.028 | 0.052 | 0.079 | mV | extracted core in the whole circuit |
| error of every sample that ready marks, both ranges, cold enable and after power-down (first_sample, at most 1.2) | 0.14 | 0.37 | 0.37 | mV | extracted core in the whole circuit |
| supply current in power-down, clock running, iref off (pd_current, at most 1) | 0.0165 | 0.0192 | 0.0602 | uA | extracted core in the whole circuit |
| supply ramp to settled bias lines and output (startup, at most 10) | 2.51 | 3.01 | 3.01 | us | extracted core in the whole circuit |
| samples that ready marks while more than 1.2 mV from settled, after a supply ramp (ready_valid, at most 0) | 0 | 0 | 0 | | extracted core in the whole circuit |

## Electrical characteristics

Minimum, typical (tt) and maximum over the four corners, and over both ranges and both signs where a row has them. Offset and gain are untrimmed.

| row | limit | min | typ (tt) | max | unit | source | bench |
|---|---|---|---|---|---|---|---|
| function_tt | ≤ 1.2 | 0.068063 | 0.068063 | 0.068063 | mV | extracted core in the whole circuit | func |
| function | ≤ 1.2 | 0.015382 | 0.068063 | 0.08365 | mV | extracted core in the whole circuit | func |
| settling | ≤ 1.2 | 0.088748 | 0.088748 to 0.1963 | 0.62853 | mV | extracted core in the whole circuit | settle |
| sfdr | ≥ 60 | 67.873 | 75.488 | 88.071 | dBc | extracted core in the whole circuit | sfdr |
| sfdr_stretch | ≥ 66 (stretch) | 67.873 | 75.488 | 88.071 | dBc | extracted core in the whole circuit | sfdr |
| gain_ratio | ≥ 1.99 and ≤ 2.01 | 1.9998 | 1.9998 to 2.0003 | 2.0003 |  | extracted core in the whole circuit, 20 fixed-seed mismatch samples | ratio |
| offset | reported (stretch) | 2.2276 | 2.2276 | 2.2276 | mV | extracted core in the whole circuit, 20 fixed-seed mismatch samples | ratio |
| wake_ready | ≤ 3 | 1.9901 | 1.9902 | 1.9906 | us | extracted core in the whole circuit | wake |
| wake_error | ≤ 1.2 | 0.0284 | 0.0521 | 0.0788 | mV | extracted core in the whole circuit | wake |
| pd_current | ≤ 1 | 0.016474 | 0.019165 | 0.060242 | uA | extracted core in the whole circuit | pd |
| active_current | ≤ 700 | 493.75 | 493.75 | 493.75 | uA | extracted core in the whole circuit | active |
| noise | ≤ 250 | 175.95 | 201.46 | 238.47 | uVrms | extracted core, .noise estimate | noise |
| noise_stretch | ≤ 180 (stretch) | 175.95 | 201.46 | 238.47 | uVrms | extracted core, .noise estimate | noise |
| phase_margin | ≥ 60 | 88.706 | 91.501 to 91.501 | 95.684 | deg | extracted core, loops opened | stb |
| cm_phase_margin | ≥ 45 | 90.089 | 90.263 to 90.332 | 90.361 | deg | extracted core, loops opened | stb |
| startup | ≤ 10 | 2.5055 | 3.0055 | 3.0055 | us | extracted core in the whole circuit | start |
| model_agreement | ≤ 1.5 | 0.0513 | 0.091 | 0.1811 | mVrms | model fitted to the extracted core | model |
| model_pole | ≤ 0.005 | 1.46e-10 | 1.46e-10 | 1.46e-10 |  | model | modelpole |
| logic_bench | ≤ 0 | 0 | 0 | 0 |  | RTL and model | logic |
| logic_reset | ≤ 0 | 0 | 0 | 0 |  | RTL and model | logic |
| flow_violations | ≤ 0 | 0 | 0 | 0 |  | routed sequencer | flow |
| flow_setup_slack | ≥ 0 | 9.2037 | 9.2037 | 9.2037 | ns | routed sequencer | flow |
| flow_hold_slack | ≥ 0 | 0.2055 | 0.2055 | 0.2055 | ns | routed sequencer | flow |
| gain_range1 | ≥ 0.99 and ≤ 1.01 | 1 | 1.0001 | 1.0001 |  | extracted core in the whole circuit | func |
| gain_range2 | ≥ 1.98 and ≤ 2.02 | 1.9998 | 2.0002 | 2.0002 |  | extracted core in the whole circuit | func |
| gain_range2_tt | ≥ 1.98 and ≤ 2.02 | 2.0002 | 2.0002 | 2.0002 |  | extracted core in the whole circuit | func |
| output_cm | ≤ 25 | 6.1235 | 8.5045 | 8.8498 | mV | extracted core in the whole circuit | func |
| settling_mismatch | ≤ 1.2 | 0.25352 |  | 0.99896 | mV | extracted core in the whole circuit, 20 fixed-seed mismatch samples | settle |
| hold_window | ≥ 6 | 7.492 | 9.104 | 12.652 | ns | phase generator loaded by the extracted core | phases |
| hold_start | ≤ 5 | 3.7198 | 3.9124 | 4.7074 | ns | phase generator loaded by the extracted core | phases |
| non_overlap | ≥ 2 | 2.3671 | 2.4232 | 3.0056 | ns | phase generator loaded by the extracted core | phases |
| non_overlap_fall | ≥ 2 | 6.84 | 8.312 | 11.725 | ns | phase generator loaded by the extracted core | phases |
| early_phase_lead | ≥ 1 | 1.13 | 1.2085 | 1.4256 | ns | phase generator loaded by the extracted core | phases |
| early_phase_lead_range2 | ≥ 1 | 1.144 | 1.218 | 1.4437 | ns | phase generator loaded by the extracted core | phases |
| non_overlap_range2 | ≥ 2 | 2.3531 | 2.4137 | 3.0015 | ns | phase generator loaded by the extracted core | phases |
| non_overlap_fall_early | ≥ 2 | 7.232 | 8.823 | 12.313 | ns | phase generator loaded by the extracted core | phases |
| ready_valid | ≤ 0 | 0 | 0 | 0 |  | extracted core in the whole circuit | start |
| first_sample | ≤ 1.2 | 0.1425 | 0.2072 to 0.3705 | 0.3736 | mV | extracted core in the whole circuit | first |
| first_settled | ≤ 0.1 | 0 | 0.0002 to 0.0195 | 0.0195 | mV | extracted core in the whole circuit | first |
| wake_settled | ≤ 0.1 | 0.0047 | 0.0051 | 0.0123 | mV | extracted core in the whole circuit | wake |
| overrange_recovery | ≤ 2 | 1 | 1 to 1 | 1 |  | extracted core in the whole circuit | overrange |
| memory_term | ≤ 0.001 | 8e-06 | 4e-05 | 4e-05 |  | model fitted to the extracted core | model |
| memory_term_tt | ≤ 0.001 | 4.6e-05 | 4.6e-05 | 4.6e-05 |  | extracted core in the whole circuit | memory |
| core_settling | ≤ 1.2 | 0.20825 | 0.20825 | 0.59366 | mV | extracted core alone | core_step |

wake_ready, wake_error and wake_settled in this table were measured before the wake boost, on a wake bench that held only a wake after a run. The bench now also holds the first enable 100 us after a supply ramp with en low and takes the worse of the two records. That first enable takes up to 2.49 us from en to ready (2.4911 us at ss_cold), and over both records wake_error is at most 0.099 mV and wake_settled at most 0.062 mV (wake at the crossings in doc/crossings.rst, commit 19f8012). The output common mode of every held sample that ready marks is within 25 mV of vcm (output_cm), 6.1 to 8.9 mV from it over the four corners and at most 9.2 mV at the crossings of the supply, temperature, process and passive ranges (func at the crossings in doc/crossings.rst, commit 19f8012). Offset is reported untrimmed, with a standard deviation of 2.23 mV over 20 fixed-seed mismatch samples at tt (ratio). ngspice draws each device's mismatch in netlist order, so a change anywhere in the netlist changes the draws, and a sigma from 20 samples has a standard error of about a sixth of its value. The OTA alone, with its bias from ideal sources, gives 1.05 mV input-referred over 20 samples (`make offset`, recorded in doc/design_notes.rst). The capacitor matching in these samples follows the kit's combined MIM model, which draws 0.47% over the square root of the area in um2 for each cap_mim_m3_1 instance, so a 2 pF capacitor has a sigma of about 0.015%. The kit's older per-device model gives 2.8%, six times more, under which C3/C2 would leave about 1.5 mV of a full step in the next sample at one sigma.

Noise is an estimate from .noise of the frozen hold-phase and sample-phase networks plus the kT/C of each sampling phase, since ngspice has no periodic noise analysis and its devices make no noise in a transient.

## Over-range input

An input sample of 1.5 times full scale (0.9 V differential output) stays within the output swing, and the next sample is within 1.2 mV of its value, so the stage recovers in one sample at every corner and in both ranges (overrange), with the sample after it at most 0.56 mV from the mid-scale output before the over-range samples, and the end of each record within 0.24 mV of that output. The model reproduces the count of one sample (model). The differential output saturates at 1.145 to 1.175 V (model). Beyond that the sample after the overdrive keeps 0.28 to 0.30 of the overdrive (model) and the stage recovers in two samples, as seen at 2 and 3 times full scale at tt and ss_cold (overrange with its scale parameter at 2 and 3, runs made while designing).

## Real-number model

model/sh_model.sv computes each held sample from the stage equation with the gain, offset and memory term of each range, tracks the input through a first-order network up to the sampling instant, moves the output in the hold phase at the slew rate and then with one time constant, clips it at the output swing, and carries part of an overdrive into the next sample. pok rises a wake time after the bias returns, and seeded input-referred noise can be switched on. Its parameters are fitted at each corner from whole-circuit simulations on the extracted core, and the model with its noise off is compared with the transistors on the held samples of the 64-point SFDR record.

| parameter | unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| gain, range 1 |  | 1.00014 | 1.00003 | 1.00002 | 1.00012 |
| gain, range 2 |  | 2.00007 | 2.00003 | 1.99986 | 2.00009 |
| output offset, range 1 | mV | 0.045 | 0.077 | 0.036 | 0.000 |
| output offset, range 2 | mV | -0.069 | -0.038 | -0.057 | -0.110 |
| memory term, range 1 |  | -1.81e-05 | -8.05e-06 | -1.58e-06 | 7.53e-06 |
| memory term, range 2 |  | -4.01e-05 | -3.17e-05 | 3.58e-05 | 4.63e-06 |
| rising clk to the sampling instant (p1e falls) | ns | 0.28 | 0.33 | 0.34 | 0.22 |
| input tracking time constant, range 1 | ns | 3.51 | 4.07 | 4.14 | 3.14 |
| input tracking time constant, range 2 | ns | 6.17 | 6.94 | 7.05 | 5.56 |
| rising clk to the start of p2 | ns | 3.93 | 4.72 | 4.56 | 3.73 |
| falling clk to the start of p1 | ns | 9.12 | 12.27 | 12.66 | 7.50 |
| differential slew rate | V/us | 22.4 | 21.6 | 18.4 | 22.7 |
| hold-phase time constant, range 1 | ns | 14.8 | 17.9 | 17.9 | 15.3 |
| hold-phase time constant, range 2 | ns | 19.7 | 19.0 | 23.0 | 20.3 |
| differential output swing | V | 1.175 | 1.175 | 1.145 | 1.168 |
| share of an overdrive in the next sample |  | 0.295 | 0.282 | 0.291 | 0.300 |
| en to pok, cold enable | ns | 1205 | 1072 | 1553 | 1502 |
| input-referred noise (noise bench estimate) | uVrms | 201.5 | 176.0 | 209.8 | 238.5 |
| model against transistors, 64-point record | mVrms | 0.091 | 0.181 | 0.096 | 0.051 |
| samples to recover from 1.5 times full scale |  | 1 | 1 | 1 | 1 |

The wake time is that of a cold enable, from en to pok, fitted before the wake boost; it does not hold for the present bias block, whose pok rises sooner after a cold enable (doc/design_notes.rst, "First enable after a supply ramp"). Over the held samples of the 64-point record the model agrees with the transistors within 0.19 mV rms (model_agreement). Run alone with C3/C2 of 0.5, 0.75 and 1.25, the pole of its step response matches 1 - C3/C2 within 1.5e-10 (model_pole). Long records on the model are in doc/model_records.rst.

The model holds no distortion term and no start-up tail of the offset. Reset sets the charge of C1b, which is idle in range 1, so the first samples after a cold enable carry only a residue of its start-up state, at most about 0.4 mV at the first marked sample in range 1 and fading by about 0.88 a period. The first-sample row includes it and the model does not.

## Plots

Full-scale settling steps in both ranges at the slowest corner:

![settling](settling.png)

64-point spectrum of the held samples at the corner of the lowest SFDR:

![spectrum](spectrum.png)

Wake-up after 100 us of power-down entered from a run, with ready, drawn from the run of 23cca7c before the wake boost; `make plots` now draws the first enable 100 us after a supply ramp with en low:

![wake-up](wake.png)

Model against the transistors over the 64-point record at the corner of the largest difference:

![model](model.png)

Layout of the core (286 by 362 um):

![layout](sh_core_layout.png)

## Layout

The core is one common-centroid cell drawn by layout/sh_core.tcl with the kit's device generators. The OTA sits above the 8 by 4 array of 0.5 pF MIM units, which is ringed by grounded dummies. sh_bias, sh_phases and sh_seq are not drawn yet and are simulated as schematics with estimated wire loads. sh_phases switches a few mA in about 0.15 ns and will need its own supply routing when it is drawn.

## Source of the figures

Every figure in this datasheet, unless another run is named beside it, comes from `make test` run by .ci/run in a fresh clone of commit 23cca7c, from build/signoff/samplehold and build/signoff/core of that run, in which both configurations gave SIGNOFF PASS. The electrical characteristics and the model's parameters were typed out by scripts/results_table.py from the run's values.csv and the model bench's printed figures, the plots were drawn by scripts/plots.py (`make plots`) from its run folders, and doc/model_records.rst was written by `make model-records` from its fitted parameters. The layout plot was drawn by `make layout-png` from the layout that the same commit builds.

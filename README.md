# apatite-gain

apatite-gain is a programmable-gain amplifier hard macro for IHP SG13G2. It drives the 5 pF sampling capacitor of the on-chip SAR ADC with non-inverting gains of 1, 2, 4, 8 and 16, selected by one-hot pins, and it powers down between conversions. The analog part runs on sg13_hv devices from a 3.0 to 3.6 V supply over -40 to 105 C, and the control logic runs from the 1.2 V core supply. The macro has no clock.

The amplifier is a two-stage Miller op-amp sized by the degrees of freedom of "Operational amplifiers", section 1.3, by the sizing script scripts/size_amp.py from device tables that ngspice sweeps at each corner. Its PMOS input pair sits near weak inversion with its body at the tail, so the tail keeps about 0.1 V of saturation voltage at 3.0 V, slow and cold. The NMOS mirror load is in strong inversion at every corner, and the output pole lies at three times the unity-gain frequency or more, with the mirror pole above it. An anti-saturation clamp holds the gate of the output device near its working Vgs while the output is clipped, so the amplifier recovers quickly from overload. The gain is set by one rppd ladder from out to vcm. The inverting input senses the selected tap through a transmission gate on the Kelvin side of the ladder, so no switch carries signal current and the gate's resistance adds neither gain error nor distortion. Each tap driver holds its gate open while any other tap is selected, so a gain change breaks before it makes.

This is revision 2.1: the drawn blocks of revision 2.0 assembled into one hard macro. Each block is drawn from the kit's PCells by a short script in layout/ and passes the kit's DRC and LVS in its own configuration. layout/apatite_gain.py places the drawn blocks and the routed control logic, draws the straps between them by net name and the supply rings, and labels the pins. The assembled macro passes DRC, LVS, extraction and the LEF check in its own configuration, signoff/apatite_gain_macro.toml, and its gain error through the control logic is judged on its whole extraction at every corner. Every other bench of the whole macro simulates the five analog blocks from their own extraction, with the wiring between them as wire loads checked against the assembled layout's routes, and the control logic's standard cells from the kit's SPICE netlists.

| block | function | layout | picture |
|---|---|---|---|
| pga_amp | amplifier, compensation and clamp, 114.9 um by 71.3 um | layout/pga_amp.py | [doc/layout.png](doc/layout.png) |
| pga_bias | cascoded mirror tree from ibias, power-down clamps, 38.1 um by 31.4 um | layout/pga_bias.py | [doc/pga_bias.png](doc/pga_bias.png) |
| pga_ladder | 16 rppd units of 2 kohm and two dummies, taps on sense wires, 116.7 um by 63.0 um | layout/pga_ladder.py | [doc/pga_ladder.png](doc/pga_ladder.png) |
| pga_tap | transmission gate and its interlocked driver, one a gain, 18.4 um by 18.9 um | layout/pga_tap.py | [doc/pga_tap.png](doc/pga_tap.png) |
| pga_shift | latch-free level shifter, core domain to avdd, one a select and one for the enable, 16.8 um by 11.0 um | layout/pga_shift.py | [doc/pga_shift.png](doc/pga_shift.png) |
| pga_ctrl | combinational decode of the gain and pd pins on dvdd, 100 um square | rtl/pga_ctrl.sv, stock OpenROAD flow | |
| apatite_gain | the assembled macro: every block above, supply rings and pins, 273.0 um by 261.0 um | layout/apatite_gain.py, LEF by layout/apatite_gain_lef.py | [doc/apatite_gain.png](doc/apatite_gain.png) |

![The assembled macro, 273.0 um by 261.0 um](doc/apatite_gain.png)

## Block diagram

```
                      avdd 3.0 to 3.6 V
                        |
 ibias 10 uA -->[pga_bias]--vbp, vbpo-->+---------------------------+
                cascoded nmos mirror,    | pga_amp                   |
                pd clamps                | M1/M2 pmos pair, M3/M4    |
 inp ----------------------------------->|(+)  M5/M6 output stage out|---+---> out, 5 pF
                              fb ------->|(-)  Rc + Cc, n2 clamp     |   |
                               ^         +---------------------------+   |
                               |                                         |
                 [pga_tap x5] Kelvin sense gates               [pga_ladder] 16 rppd units of 2 kohm
                 out, t2, t4, t8 or t16 --> fb                 out -8- t2 -4- t4 -2- t8 -1- t16 -1- vcm
                               ^
                               | sel0..sel4, en (avdd levels)
                 [pga_shift x6] core domain to avdd
                               ^
 gain[4:0], pd --> [pga_ctrl] combinational logic on dvdd, ground on avss
```

Everything in the diagram is drawn in one macro. The gain error through the control logic (function_macro) and the core-domain pin capacitance are taken on the whole macro's extraction, and every other figure on the blocks' own extractions with the measured routes between them. The control logic's cells tie their ground to the substrate, as the analog ties do, so the macro has one ground, avss, and no dvss pin.

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every figure with its source and the run that made it, with the phase margin at every gain and corner, the gain-1 range, the settling times that the firmware must wait, what an integrator needs at the pins, the model's parameters and the gate overstress.

Every figure below is from the CI run of this revision, `.ci/run` on a clean clone on 2026-12-25 with 8 cores, which runs `make test`: pytest, then `signoff run` on every configuration in signoff/ at the typical, slow and fast corners of the locked limits. Each configuration ended in SIGNOFF PASS. The worst corner is named. In the whole macro's rows every analog block is its own extraction (capacitance only), with the measured top-level routes as wire loads, and the control logic's cells are the kit's SPICE netlists. function_macro is the exception: it runs on the extraction of the whole assembled macro, the routed control logic's transistors and every strap included. Rows on one block alone say which netlist they judge.

| row | limit | worst figure | at | netlist |
|---|---|---|---|---|
| THD, gain 4, 10 kHz, 2 Vpp (thd_g4_10k) | -70 dBc | -100.4 dBc | slow | extracted blocks |
| settling of a 1 V step, gain 4, rising (settle_rise) | 1 us | 0.3495 us | fast | extracted blocks |
| settling of a 1 V step, gain 4, falling (settle_fall) | 1 us | 0.3465 us | fast | extracted blocks |
| phase margin, gain 1, 5 pF (pm_gain1) | 55 deg | 64.7 deg | fast | extracted blocks |
| phase margin, lowest of the five gains (pm_all_gains) | 55 deg | 64.7 deg (gain 1) | fast | extracted blocks |
| phase margin of the core alone as a follower (core_pm_unity) | 55 deg | 64.9 deg | fast | extracted core, bias schematic |
| input noise, 100 kHz, gain 16 (noise_g16) | 25 nV/rtHz | 16.4 nV/rtHz | fast | extracted blocks |
| wake-up, gain 4 (wake_g4) | 5 us | 0.595 us | tt | extracted blocks |
| power-down current (ipd) | 1 uA | 0.103 uA | fast | extracted blocks, control logic without its pin buffers |
| active current (iactive) | 0.8 mA | 0.343 mA | tt | extracted blocks |
| active current at every corner (iactive_all_corners) | 0.8 mA | 0.345 mA | fast | extracted blocks |
| gain error, gains 1 to 16 (function) | 0.5 % | 0.153 % | fast | extracted blocks |
| the same on the assembled macro (function_macro, signoff/apatite_gain_macro.toml) | 0.5 % | 0.153 % | fast | whole macro extracted |
| gain error, 10 mismatch samples (function_mismatch) | 0.5 % | 0.343 % | tt | extracted blocks |
| input offset sigma, 30 samples (offset_sigma, stretch) | 1.5 mV | 0.61 mV | tt | extracted blocks |
| THD, gain 4, 100 kHz (thd_g4_100k, stretch) | -60 dBc | -84.1 dBc | tt | extracted blocks |
| model's gain-4 settling against the transistors' (model_agreement) | 15 % | 3.42 % | slow | model and extracted blocks |
| the same at gain 2 and gain 16 (model_agreement_g2, model_agreement_g16) | 15 % | 7.76 %, 1.81 % | fast, fast | model and extracted blocks |
| gain-bandwidth fitted to the transistors' loop at gains 2 and 4 (model_gbw) | 8.5 MHz at least | 11.15 MHz | fast | extracted blocks |
| control logic's Icarus bench, RTL and netlist (ctrl_bench) | 0 | 0 failures | | RTL and synthesised netlist |
| unknown outputs after reset (ctrl_reset) | 0 | 0 | | RTL and synthesised netlist |
| routing and antenna violations of pga_ctrl (flow_violations) | 0 | 0 | | routed pga_ctrl |
| setup and hold slack, slow, 5 % derate (flow_setup_slow, flow_hold_slow) | 0 ns at least | 5.09 ns, 0.599 ns | | routed pga_ctrl |
| setup and hold slack, fast, 5 % derate (flow_setup_fast, flow_hold_fast) | 0 ns at least | 5.63 ns, 0.366 ns | | routed pga_ctrl |
| loop gain at 100 kHz at the stated gain-1 top against vcm (range_top_tt, _slow, _fast) | 1 dB | 0.37 dB | fast, 2.94 V | extracted blocks |
| recovery from a clipped gain 16 to gain 1 at the stated top (recover_tt, _slow, _fast) | 1 us | 0.279 us | slow, 2.11 V | extracted blocks |
| excursion of any inner node of the taps and shifters beyond a rail (rail_excursion) | 0.2 V | 0.132 V | fast | extracted blocks |
| mirror inversion coefficient (mirror_inversion) | 10 at least | 12.5 | fast | extracted blocks |
| output pole over the unity-gain frequency (output_pole) | 3 at least | 3.76 | fast | extracted blocks |
| mirror pole over the unity-gain frequency (mirror_pole) | 5 at least | 8.34 | fast | extracted blocks |
| open-loop gain with the ladder (a0_ladder) | 80 dB | 80.4 dB | fast | extracted blocks |
| break before make at a gain change (gain_bbm) | 0 ns at least | 14.8 ns | slow | extracted blocks |
| the same at 3.6 V avdd and 1.08 V dvdd, slow (gain_bbm_cold_high_avdd) | 0 ns at least | 11.5 ns | slow | extracted blocks |
| a tap selected while another still is waits for its release (tap_wait) | 0 ns at least | 8.10 ns | tt | extracted pga_tap |
| highest select during the supply ramps (power_up_sel) | 0.2 V | 0.064 V | slow | extracted blocks |
| avdd current after the supply ramps, powered down (power_up_ipd) | 1 uA | 0.014 uA | fast | extracted blocks |
| tap gate on-resistance, 0.5 to 2.5 V (tap_ron) | 500 ohm | 361 ohm | slow | extracted pga_tap |
| gain-16 ratio error of the ladder (ladder_ratio_g16) | 0.02 % | 0.00015 % | slow | extracted pga_ladder |
| tail and output-source currents of the bias tree against 40 and 240 uA (bias_tail_current, bias_output_current) | 2 % | 1.18 %, 0.73 % | slow, fast | extracted pga_bias |
| shifter output after an avdd ramp without dvdd (shift_no_dvdd) | 0.1 V | 0.16 uV | fast | extracted pga_shift |
| capacitance at the inverting input, gain 2 (fb_cap) | 0.8 pF | 0.631 pF | fast | extracted blocks, measured routes |
| worst LU.b distance to a substrate tie (lub_max) | 20 um | 16.1 um | | the five drawn blocks and the assembled macro |
| wide-line spacing violations (wide_space) | 0 | 0 | | the five drawn blocks and the assembled macro |

The three planted faults are each caught in the same run: the pmos pass device of a drawn tap wired to its own select (tap_wait), the highest gain bit winning in pga_ctrl (ctrl_bench) and a miscounted tail mirror in the drawn pga_bias (model_gbw). The block configurations carry faults of their own: a short foot unit in the drawn ladder (ladder_ratio_g16 in signoff/pga_ladder.toml), the same miscounted tail mirror (bias_tail_current in signoff/pga_bias.toml) a missing via on the mirror's gate in pga_amp (LVS in signoff/pga_amp.toml) and, in the assembled macro, a select stub of the third tap drawn to the neighbouring line of the bus (LVS in signoff/apatite_gain_macro.toml).

pga_amp's configuration keeps the locked row core_pm_unity, whose core_loop bench takes pga_bias as a plain SPICE include because the bias block only sets its DC bias there. The measured pole positions at each corner are in doc/poles.rst. The output spectrum below is from the thd bench at the typical corner with every block extracted, as `make sim` writes it to build/spectrum_tt.png (-102.35 dBc).

![Output spectrum at gain 4, 10 kHz, 2 Vpp, typical corner](doc/spectrum_tt.png)

## Checks not run

- The kit's DRC runs without its antenna and density rules, as signoff's notes say for every drawn block. The assembled macro has no fill and misses the kit's nine global minimum-density rules, from Activ (5.68 % against 35 %) to TopMetal2 (14.49 % against 25 %) (`make macro-density`, records/macro_density.txt). The chip's fill must bring it up.
- Every extraction is capacitance only. Wire resistance is not extracted, so the ladder's sense and force wires, the vcm and out force wires of the assembly and the supply rings add no resistance in the simulations.
- The lock comparison (`signoff lock`, and the lock check inside `signoff run`) compares the locked limits only where the locked files lie beside the project. On a clone without them that check has nothing to compare.
- Mismatch is simulated at the typical corner only, in the function_mismatch (10 samples) and offset_sigma (30 samples) rows, because the kit's mismatch models are drawn there.
- Only function_macro and the pin capacitance rows of signoff/apatite_gain_macro.toml run on the whole macro's extraction. Every other row of the whole macro runs on the blocks' own extractions with the top-level wiring as kit capacitors in benches/wire_loads.inc, taken from the assembled layout's routes for fb, inp, out, en, en_b and sel0_b, and kept as estimates for vcm and sel1_b to sel4_b, which lie within 20 % of their routes (`make route-cap`, records/route_cap.txt). Coupling between the top-level routes is counted as capacitance to avss there.

## Ports

| pin | direction | domain | function |
|---|---|---|---|
| avdd | supply | 3.0 to 3.6 V | analog supply |
| avss | supply | 0 V | the one ground, of the analog blocks and of the control logic |
| dvdd | supply | 1.08 to 1.32 V | supply of the control logic |
| inp | input | analog | signal input, vcm plus the signal |
| vcm | input | analog | mid-rail reference (avdd/2), return of the ladder current |
| ibias | input | analog | 10 uA reference current sunk by the macro |
| out | output | analog | amplifier output to the ADC's 5 pF sampling capacitor |
| gain0 to gain4 | input | core | one-hot gain select, gainK selects gain 2^K, gain 1 when none is set |
| pd | input | core | power-down, active high |

Each pin's edge, layer and position are in the datasheet's "Integrating the macro" section, from the LEF abstract. When more than one gain pin is set, the lowest set bit wins. In power-down every tap gate is open, every bias node is clamped to its rail and the output floats to vcm through the ladder. A high pd input or a missing dvdd gives that state, so the macro comes up powered down whatever order the supplies rise in. The register that drives pd must reset to 1. The datasheet's "Integrating the macro" section gives the pins' capacitance, the allowed skew between gain pins, the ibias compliance, the vcm source impedance and the current of each supply pin.

## Using the project

You need the IHP SG13G2 PDK under $PDK_ROOT, ngspice, Yosys, KLayout's Python module, Magic and Netgen, OpenVAF, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, Python 3 with the packages in requirements.txt, and `signoff`, the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off.

```
make layout       # draw every block into build/layout/NAME.gds
make sim          # func and thd benches at the typical corner, nominal run only, spectrum in build/spectrum_tt.png
make test         # pytest, then signoff run on every configuration in signoff/
make pytest       # the unit tests alone
make size-amp     # print the sizing script's table, each line with its equation
make ctrl-bench   # Icarus benches of pga_ctrl on the RTL and the netlist
make flow         # stock OpenROAD flow on pga_ctrl, into build/flow
make model        # compile the Verilog-A model to build/model/apatite_gain.osdi
make ctrl-routed  # run the flow if needed and write the routed pga_ctrl's netlist into build/ctrl_routed
make macro        # the macro's LVS netlist and its LEF abstract, build/layout/apatite_gain.lef
```

The datasheet's curves and records come from make targets outside CI, each of which writes its committed result. The run times are those of the runs whose results are committed, on 8 cores shared with other work.

| target | result | run time |
|---|---|---|
| `make gain1-top` | the top of the gain-1 range from the tail's saturation margin, schematic, records/gain1_top.txt | 7 s |
| `make vcm-source` | gain at 16 against the vcm pin and against its source, extracted blocks, records/vcm_source.txt | 10 s |
| `make settling-record` | wake-up and gain-change settling at every gain and corner, extracted blocks, records/settling.txt | 9.4 min |
| `make gain1-range` | the gain-1 range in which wake-up, a step and a change from a clipped gain 16 settle within 1 us, extracted blocks, records/gain1_range.txt | 17 min |
| `make gain2-swing` | gain 2 at 2 Vpp, slow, schematic, THD and the tail's margin, records/gain2_swing.txt | 18 s |
| `make overstress` | gate voltages of every hv device at 3.6 V, fast, schematic, records/overstress.txt | 17 s |
| `make thd-sweep` | THD of the model at every gain, 1 to 200 kHz, at the three corners, beside the extracted blocks at gain 4, records/thd_model.txt and doc/thd_model.png | 11 min |
| `make datasheet-plots` | loop gain and the gain-4 step at the fast corner, extracted blocks, doc/loop_gain.png and doc/step_g4.png, the model's step beside the transistors' | 2.3 min |
| `make datasheet-tables` | the datasheet's tables from the last `signoff run` | 1 s |
| `make layout-png` | the block and macro pictures in doc/ from the GDS | 3 s |
| `make route-cap` | the top-level routes of the assembled macro's whole extraction against the benches' wire loads, records/route_cap.txt | 10 s |
| `make macro-density` | the global density rules that the macro misses without fill, records/macro_density.txt | 15 s |

The sizing script reads sizing/targets.toml and the device tables in sizing/tables/, which `make device-tables` regenerates with ngspice. A test holds every size in spice/pga_amp.spice and spice/pga_bias.spice to the script's output, so a change of target must be carried into the netlists by hand.

`make crossings` runs the block benches and the func, wake, pd, gain_change and supply_order benches at six corners beyond the locked three (ss and sf at 3.6 V and -40 C with dvdd at 1.08 V, ff and fs at 3.0 V and 105 C, and the passives at the opposite corner of the devices). It is not part of CI, and doc/crossings.rst holds the results of its last run, which was made on revision 2.0, before the assembly, with the estimated wire loads of that revision. It was not run again on revision 2.1.

Everything that is not met or not built yet is listed in signoff/pending, which CI prints. The reviews of the plan, of the first circuit, of revision 1 and of the assembly plan are kept in doc/design_review.rst, and the failures met while building the macro in doc/failures.rst.

## Benches

Each bench is a plain ngspice deck in benches/ that includes benches/wire_loads.inc (the macro's netlist, spice/apatite_gain.spice, with the top-level wire loads) and the pin fixture, or instantiates the blocks it needs. The assembled macro's benches take the macro from its own extraction, and its func bench shares its codes and levels with the func bench of the leaf blocks' configuration through an include. The run times below are those of each bench's run at the typical corner in the CI run, read from its run folder, with signoff running up to eight simulations at a time on 8 cores. The func bench also runs once for each of 10 mismatch samples and the offset bench for each of 30, at the same time each.

| bench | configuration | measures | run time at tt |
|---|---|---|---|
| func | apatite_gain | gain error of gains 1 to 16, an invalid code and two bits set, through the logic | 39 s |
| thd | apatite_gain | THD at gain 4, 10 kHz, 2 Vpp, coherent FFT in scripts/thd.py | 29 s |
| thd_hf | apatite_gain | THD at gain 4, 100 kHz | 51 s |
| step | apatite_gain | settling of 1 V output steps at gain 4, band of 1 mV | 28 s |
| loop | apatite_gain | Tian probe at the inverting input, gains 1 to 16 | 20 s |
| noise | apatite_gain | .noise at gain 16, input referred at 100 kHz | 3 s |
| wake | apatite_gain | settling after pd is released at the pin, gain 4 | 15 s |
| pd | apatite_gain | avdd and dvdd current in power-down, averaged over 10 us | 2 s |
| supply | apatite_gain | active avdd and dvdd current | 3 s |
| offset | apatite_gain | output offset at gain 16 divided by 16, one mismatch sample a run | 3 s |
| amp_tb | apatite_gain | open-loop gain of pga_amp with pga_bias and the ladder | 2 s |
| amp_poles | apatite_gain | mirror inversion, unity-gain frequency, output and mirror poles of pga_amp | 3 s |
| ctrl_spice | apatite_gain | synthesised pga_ctrl on the cells' transistors over every input code | 9 s |
| shift_tb | apatite_gain | shifter delays, currents and its state after an avdd ramp without dvdd | 1 s |
| tap_tb | apatite_gain | tap gate on-resistance, its break and make times, and its wait on a still-selected tap | 4 s |
| fb_cap | apatite_gain | capacitance at the inverting input and the feedback pole at gain 2 | 6 s |
| gain_change | apatite_gain | break before make over ten gain changes at the pins, and the excursion of 53 inner nodes beyond the rails | 54 s |
| supply_order | apatite_gain | selects, enable and avdd current over an avdd ramp, then a dvdd ramp | 11 s |
| range | apatite_gain | DC sweep at gain 1 down from vcm, the low end of the gain-1 range | 6 s |
| range_top | apatite_gain | loop gain at gain 1 at vcm and at the stated top, one run a corner | 7 s |
| recover | apatite_gain | settling from a clipped gain 16 to gain 1 at the stated top, one run a corner | 12 s |
| rules | apatite_gain | LU.b and wide-line spacing on the five drawn blocks and the assembled macro, scripts/rule_check.py | 68 s |
| ctrl | apatite_gain | Icarus bench of pga_ctrl against a reference decode over all 64 codes, on the RTL and the synthesised netlist | under 1 s |
| ctrl_reset | apatite_gain | Icarus test with pd high and the gain pins unknown, counting unknown outputs, on the RTL and the netlist | under 1 s |
| flow | apatite_gain | the stock OpenROAD flow on pga_ctrl, then route, antenna and slack checks at slow and fast with a 5 % derate, scripts/flow.py | 39 s |
| model | apatite_gain | the model's parameters from the macro's loop at gains 2 and 4, a DC sweep and its THD at gain 4, 100 kHz, then steps of the model at every gain and of the macro at gains 2, 4 and 16, scripts/model_bench.py | 140 s |
| core_loop | pga_amp | phase margin of pga_amp alone as a follower | 3 s |
| bias | pga_bias | tail and output-source currents in replicas of xm7 and xm6 | 1 s |
| ladder | pga_ladder | ratios of the extracted ladder at every gain, and the t2 sense wire's capacitance | 1 s |
| no_dvdd | pga_shift | the shifter's output and current after an avdd ramp without dvdd | 1 s |
| tap | pga_tap | on-resistance of the extracted tap gate over 0.5 to 2.5 V | under 1 s |
| func | apatite_gain_macro | gain error of gains 1 to 16 through the control logic on the whole macro's extraction, the func bench's codes and levels | 66 s |
| pins | apatite_gain_macro | capacitance of each gain and pd pin from its current at 1 MHz, the whole macro's extraction active at gain 4 | 16 s |

Every bench run fails when ngspice has fallen back to a transient operating point, which it does when gmin and source stepping both fail, because such a run can start from a wrong state. The check is scripts/op_check.py, or the bench's own post script.

The whole CI run, installs, pytest and the seven configurations included, took 13.1 and 12.9 minutes on 8 cores in two runs on clean clones of this revision, the second after the leaf blocks' configuration dropped its pin capacitance bench. Both gave the same figures. The assembled macro's configuration took about 1.6 minutes of the second run (DRC 9 s, LVS 3 s, extraction 3 s, its two benches 80 s, its fault 4 s). The bench run times above are whole seconds from the first run, from the time stamps of each run folder's files. CI has not been run on 2 cores. The spans of the previous revision's simulation runs added up to 36 minutes, and this revision adds about 4 minutes with the assembled macro's benches and rule check, so a machine of 2 cores should finish in well under an hour.

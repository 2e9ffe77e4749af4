# apatite-gain

apatite-gain is a programmable-gain amplifier hard macro for IHP SG13G2. It drives the 5 pF sampling capacitor of the on-chip SAR ADC with non-inverting gains of 1, 2, 4, 8 and 16, selected by one-hot pins, and it powers down between conversions. The analog part runs on sg13_hv devices from a 3.0 to 3.6 V supply over -40 to 105 C, and the control logic runs from the 1.2 V core supply. The macro has no clock.

The amplifier is a two-stage Miller op-amp sized by the degrees of freedom of "Operational amplifiers", section 1.3, by the sizing script scripts/size_amp.py from device tables that ngspice sweeps at each corner. Its PMOS input pair sits near weak inversion with its body at the tail, so the tail keeps about 0.1 V of saturation voltage at 3.0 V, slow and cold. The NMOS mirror load is in strong inversion at every corner, and the output pole lies at three times the unity-gain frequency or more, with the mirror pole above it. The gain is set by one rppd ladder from out to vcm. The inverting input senses the selected tap through a transmission gate on the Kelvin side of the ladder, so no switch carries signal current and the gate's resistance adds neither gain error nor distortion. Each tap driver holds its gate open while any other tap is selected, so a gain change breaks before it makes.

The amplifier and its compensation (pga_amp) are drawn from the kit's PCells by layout/pga_amp.py, with the input pair in common centroid and the mirror interdigitated. Every bench of the whole macro simulates pga_amp from its extraction, and the other blocks from their schematics.

![Layout of pga_amp, 114.9 um by 71.3 um](doc/layout.png)

## Block diagram

```
                      avdd 3.0 to 3.6 V
                        |
 ibias 10 uA -->[pga_bias]--vbp, vbpo-->+---------------------------+
                cascoded nmos mirror,    | pga_amp                   |
                pd clamps                | M1/M2 pmos pair, M3/M4    |
 inp ----------------------------------->|(+)  M5/M6 output stage out|---+---> out, 5 pF
                              fb ------->|(-)  Rc + Cc (cap_cmim)    |   |
                               ^         +---------------------------+   |
                               |                                         |
                 [pga_tap x5] Kelvin sense gates               [pga_ladder] 16 rppd units of 2 kohm
                 out, t2, t4, t8 or t16 --> fb                 out -8- t2 -4- t4 -2- t8 -1- t16 -1- vcm
                               ^
                               | sel0..sel4, en (avdd levels)
                 [pga_shift x6] core domain to avdd
                               ^
 gain[4:0], pd --> [pga_ctrl] combinational logic on dvdd
```

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every figure with its source and the run that made it, with the phase margin at every gain and corner, the input and gain-1 output ranges, the settling times that the firmware must wait, the model's parameters and the gate overstress above 3.3 V.

Every figure below is from the CI run of `make test` on a clean clone of this revision, which ran `signoff run` on signoff/apatite_gain.toml and signoff/pga_amp.toml at the typical, slow and fast corners of the locked limits. Both ended in SIGNOFF PASS. The worst corner is named. pga_amp is its extraction in every row of the whole macro, and the blocks that are not drawn (bias, ladder, taps, shifters and the control logic's cells) are their schematics with estimated wire loads. Rows on one block alone say which netlist they judge.

| row | limit | worst figure | at | netlist |
|---|---|---|---|---|
| THD, gain 4, 10 kHz, 2 Vpp (thd_g4_10k) | -70 dBc | -100.2 dBc | slow | extracted core |
| settling of a 1 V step, gain 4, rising (settle_rise) | 1 us | 0.342 us | fast | extracted core |
| settling of a 1 V step, gain 4, falling (settle_fall) | 1 us | 0.338 us | fast | extracted core |
| phase margin, gain 1, 5 pF (pm_gain1) | 55 deg | 64.4 deg | fast | extracted core |
| phase margin, lowest of the five gains (pm_all_gains) | 55 deg | 64.4 deg (gain 1) | fast | extracted core |
| phase margin of the core alone as a follower (core_pm_unity) | 55 deg | 64.9 deg | fast | extracted core |
| input noise, 100 kHz, gain 16 (noise_g16) | 25 nV/rtHz | 16.3 nV/rtHz | fast | extracted core |
| wake-up, gain 4 (wake_g4) | 5 us | 0.587 us | tt | extracted core |
| power-down current (ipd) | 1 uA | 0.101 uA | fast | extracted core |
| active current (iactive) | 0.8 mA | 0.327 mA | tt | extracted core |
| active current at every corner (iactive_all_corners) | 0.8 mA | 0.329 mA | fast | extracted core |
| gain error, gains 1 to 16 (function) | 0.5 % | 0.151 % | fast | extracted core |
| gain error, 10 mismatch samples (function_mismatch) | 0.5 % | 0.313 % | tt | extracted core |
| input offset sigma, 30 samples (offset_sigma, stretch) | 1.5 mV | 0.78 mV | tt | extracted core |
| THD, gain 4, 100 kHz (thd_g4_100k, stretch) | -60 dBc | -84.4 dBc | tt | extracted core |
| model's gain-4 settling against the transistors' (model_agreement) | 15 % | 1.6 % | slow | model and extracted core |
| gain-bandwidth fitted to the gain-4 loop (model_gbw) | 8.5 MHz at least | 11.3 MHz | fast | extracted core |
| control logic's Icarus bench, RTL and netlist (ctrl_bench) | 0 | 0 failures | | RTL and synthesised netlist |
| unknown outputs after reset (ctrl_reset) | 0 | 0 | | RTL and synthesised netlist |
| routing and antenna violations of pga_ctrl (flow_violations) | 0 | 0 | | routed pga_ctrl |
| setup and hold slack, slow, 5 % derate (flow_setup_slow, flow_hold_slow) | 0 ns at least | 5.13 ns, 0.595 ns | | routed pga_ctrl |
| setup and hold slack, fast, 5 % derate (flow_setup_fast, flow_hold_fast) | 0 ns at least | 5.64 ns, 0.363 ns | | routed pga_ctrl |
| input range above vcm + 0.5 V at gain 1 (input_range_2vpp) | 0 V at least | 0.494 V | slow | extracted core |
| mirror inversion coefficient (mirror_inversion) | 10 at least | 12.7 | fast | extracted core |
| output pole over the unity-gain frequency (output_pole) | 3 at least | 3.77 | fast | extracted core |
| mirror pole over the unity-gain frequency (mirror_pole) | 5 at least | 8.34 | fast | extracted core |
| open-loop gain with the ladder (a0_ladder) | 80 dB | 80.5 dB | fast | extracted core |
| break before make at a gain change (gain_bbm) | 0 ns at least | 15.5 ns | slow | extracted core |
| the same at 3.6 V avdd and 1.08 V dvdd, slow (gain_bbm_cold_high_avdd) | 0 ns at least | 12.0 ns | slow | extracted core |
| highest select during the supply ramps (power_up_sel) | 0.2 V | 0.049 V | slow | extracted core |
| avdd current after the supply ramps, powered down (power_up_ipd) | 1 uA | 0.012 uA | fast | extracted core |
| tap gate on-resistance, 0.5 to 2.5 V (tap_ron) | 500 ohm | 361 ohm | slow | schematic (pga_tap alone) |
| worst LU.b distance to a substrate tie (lub_max) | 20 um | 7.0 um | | drawn pga_amp |
| wide-line spacing violations (wide_space) | 0 | 0 | | drawn pga_amp |

The four planted faults are each caught in the same run: a tap driver's pmos on the select (gain_bbm), a missing via on the mirror's gate (LVS of pga_amp), the highest gain bit winning in pga_ctrl (ctrl_bench) and a miscounted tail mirror in pga_bias (model_gbw).

pga_amp also passes the kit's DRC and LVS in signoff/pga_amp.toml, whose core_loop bench takes pga_bias as a plain SPICE include because the bias block is not drawn. The measured pole positions at each corner are in doc/poles.rst. The output spectrum below is from the thd bench at the typical corner with pga_amp extracted (`signoff sim signoff/apatite_gain.toml thd --corner tt`, -102.5 dBc).

![Output spectrum at gain 4, 10 kHz, 2 Vpp, typical corner](doc/spectrum_tt.png)

## Ports

| pin | direction | domain | function |
|---|---|---|---|
| avdd, avss | supply | 3.0 to 3.6 V | analog supply and ground |
| dvdd, dvss | supply | 1.08 to 1.32 V | supply of the control logic |
| inp | input | analog | signal input, vcm plus the signal |
| vcm | input | analog | mid-rail reference (avdd/2), return of the ladder current |
| ibias | input | analog | 10 uA reference current sunk by the macro |
| out | output | analog | amplifier output to the ADC's 5 pF sampling capacitor |
| gain0 to gain4 | input | core | one-hot gain select, gainK selects gain 2^K, gain 1 when none is set |
| pd | input | core | power-down, active high |

When more than one gain pin is set, the lowest set bit wins. In power-down every tap gate is open, every bias node is clamped to its rail and the output floats to vcm through the ladder. A low pd input and a missing dvdd both give that state, so the macro comes up powered down whatever order the supplies rise in. The register that drives pd must reset to 1.

## Using the project

You need the IHP SG13G2 PDK under $PDK_ROOT, ngspice, Yosys, KLayout's Python module, Magic and Netgen, OpenVAF, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, Python 3 with the packages in requirements.txt, and `signoff`, the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off.

```
make layout       # draw pga_amp into build/layout/pga_amp.gds
make sim          # func and thd benches at the typical corner, spectrum in build/spectrum_tt.png
make test         # pytest, then signoff run on every configuration in signoff/
make size-amp     # print the sizing script's table, each line with its equation
make ctrl-bench   # Icarus benches of pga_ctrl on the RTL and the netlist
make flow         # stock OpenROAD flow on pga_ctrl, into build/flow
make model        # compile the Verilog-A model to build/model/apatite_gain.osdi
```

The datasheet, doc/datasheet.rst, gives every figure with its source and run. Its curves and records come from make targets outside CI, each of which writes its committed result:

| target | result | run time |
|---|---|---|
| `make thd-sweep` | THD of the model at every gain, 1 to 200 kHz, at the three corners, records/thd_model.txt and doc/thd_model.png | 11 min |
| `make settling-record` | wake-up and gain-change settling at every gain and corner, records/settling.txt | 9 min |
| `make gain1-range` | the gain-1 output range that recovers from overload, records/gain1_range.txt | 16 min |
| `make datasheet-plots` | loop gain and the gain-4 step at the fast corner, doc/loop_gain.png and doc/step_g4.png, the model's step beside the transistors' | 2 min |
| `make overstress` | gate voltages of every hv device at 3.6 V, fast, records/overstress.txt | 20 s |
| `make datasheet-tables` | the datasheet's tables from the last `signoff run` | 1 s |

The sizing script reads sizing/targets.toml and the device tables in sizing/tables/, which `make device-tables` regenerates with ngspice. A test holds every size in spice/pga_amp.spice and spice/pga_bias.spice to the script's output, so a change of target must be carried into the netlists by hand. `make layout-png` writes doc/layout.png from the GDS.

`make crossings` runs the block benches and the func, wake, pd, gain_change and supply_order benches at six corners beyond the locked three (ss and sf at 3.6 V and -40 C with dvdd at 1.08 V, ff and fs at 3.0 V and 105 C, and the passives at the opposite corner of the devices). It is not part of CI. Its table is written to build/crossings/spec/table.md, and the results of its last run are in doc/crossings.rst. `make gain2-swing` runs gain 2 at 2 Vpp and 10 kHz at the slow corner on the schematic and writes THD and the tail's saturation margin to records/gain2_swing.txt (-98.2 dBc and 0.112 V in the committed record).

Everything that is not met or not built yet is listed in signoff/pending, which CI prints. The review of the plan and of the first circuit, and the failures met while building the macro, are kept in doc/design_review.rst and doc/failures.rst.

## Benches

Each bench is a plain ngspice deck in benches/ that includes spice/apatite_gain.spice and the pin fixture, or instantiates the blocks it needs. The run times below were taken with `signoff sim signoff/apatite_gain.toml BENCH --corner tt -j 1 --samples 0`, four benches at a time on 8 cores, with pga_amp extracted. Each is one run at the typical corner and includes the tool's own start-up.

| bench | measures | run time |
|---|---|---|
| func | gain error of gains 1 to 16, an invalid code and two bits set, through the logic | 56 s |
| thd | THD at gain 4, 10 kHz, 2 Vpp, coherent FFT in scripts/thd.py | 25 s |
| thd_hf | THD at gain 4, 100 kHz | 54 s |
| step | settling of 1 V output steps at gain 4, band of 1 mV | 21 s |
| loop | Tian probe at the inverting input, gains 1 to 16 | 13 s |
| noise | .noise at gain 16, input referred at 100 kHz | 3.9 s |
| wake | settling after pd is released at the pin, gain 4 | 30 s |
| pd | avdd and dvdd current in power-down, averaged over 10 us | 7.9 s |
| supply | active avdd and dvdd current | 4.5 s |
| offset | output offset at gain 16 divided by 16, one mismatch sample a run | 4.3 s |
| amp_tb | open-loop gain of pga_amp with pga_bias and the ladder | 4.2 s |
| amp_poles | mirror inversion, unity-gain frequency, output and mirror poles of pga_amp | 5.1 s |
| ctrl_spice | synthesised pga_ctrl on the cells' transistors over every input code | 12 s |
| shift_tb | shifter delays, currents and its state after an avdd ramp without dvdd | 1.3 s |
| tap_tb | tap gate on-resistance and its break and make times | 2.8 s |
| fb_cap | capacitance at the inverting input and the feedback pole at gain 2 | 5.5 s |
| gain_change | shortest break before make over ten gain changes at the pins | 103 s |
| supply_order | selects, enable and avdd current over an avdd ramp, then a dvdd ramp | 12 s |
| rules | LU.b and wide-line spacing on the drawn pga_amp, scripts/rule_check.py | 1.5 s |
| core_loop | phase margin of pga_amp alone as a follower (signoff/pga_amp.toml) | 3 s for its three corners together, in CI |
| ctrl | Icarus bench of pga_ctrl against a reference decode over all 64 codes, on the RTL and the synthesised netlist | 1 s |
| ctrl_reset | Icarus test with pd high and the gain pins unknown, counting unknown outputs, on the RTL and the netlist | 1 s |
| flow | the stock OpenROAD flow on pga_ctrl, then route, antenna and slack checks at slow and fast with a 5 % derate, scripts/flow.py | 55 s on 2 cores |
| model | the model's parameters from pga_amp with pga_bias and the ladder and from the macro's THD at gain 4, 100 kHz, then the gain-4 step of the macro and of the model, scripts/model_bench.py | 100 s |
| range | two DC sweeps at gain 1 from vcm to each rail, the input range and the gain-1 output range | 16 s |

Every bench run fails when ngspice has fallen back to a transient operating point, which it does when gmin and source stepping both fail, because such a run can start from a wrong state. The check is scripts/op_check.py, or the bench's own post script.

The whole CI run, installs and both configurations included, took about 10 minutes on 8 cores.

# apatite-gain

apatite-gain is a programmable-gain amplifier hard macro for IHP SG13G2. It drives the 5 pF sampling capacitor of the on-chip SAR ADC with non-inverting gains of 1, 2, 4, 8 and 16, selected by one-hot pins, and it powers down between conversions. The analog part runs on sg13_hv devices from a 3.0 to 3.6 V supply over -40 to 105 C, and the control logic runs from the 1.2 V core supply. The macro has no clock.

The amplifier is a two-stage Miller op-amp sized by the degrees of freedom of "Operational amplifiers", section 1.3. Its PMOS input pair sits near weak inversion with its body at the tail, so the tail keeps about 0.1 V of saturation voltage at 3.0 V, slow and cold. The gain is set by one rppd ladder from out to vcm. The inverting input senses the selected tap through a transmission gate on the Kelvin side of the ladder, so no switch carries signal current and the gate's resistance adds neither gain error nor distortion.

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

Every figure below comes from the schematic (no block is drawn yet), with the kit's junction areas and estimated wire loads. All are from one run of `signoff run signoff/apatite_gain.toml`, as `make test` makes it, at the typical, slow and fast corners of the locked limits. The worst corner is named. The current verdict is SIGNOFF OPEN, because the parts in signoff/pending are not built yet.

| row | limit | worst figure | at |
|---|---|---|---|
| THD, gain 4, 10 kHz, 2 Vpp (thd_g4_10k) | -70 dBc | -101.0 dBc | fast |
| settling of a 1 V step, gain 4, rising (settle_rise) | 1 us | 0.505 us | fast |
| settling of a 1 V step, gain 4, falling (settle_fall) | 1 us | 0.497 us | fast |
| phase margin, gain 1, 5 pF (pm_gain1) | 55 deg | 67.4 deg | fast |
| phase margin, lowest of the five gains (pm_all_gains) | 55 deg | 67.4 deg (gain 2: 71.1 deg) | fast |
| input noise, 100 kHz, gain 16 (noise_g16) | 25 nV/rtHz | 16.8 nV/rtHz | fast |
| wake-up, gain 4 (wake_g4) | 5 us | 0.75 us | slow |
| power-down current (ipd) | 1 uA | 0.098 uA | fast |
| active current (iactive) | 0.8 mA | 0.317 mA | tt |
| gain error, gains 1 to 16 (function) | 0.5 % | 0.113 % | fast |
| gain error, 10 mismatch samples (function_mismatch) | 0.5 % | 0.234 % | tt |
| input offset sigma, 30 samples (offset_sigma, stretch) | 1.5 mV | 0.64 mV | tt |
| THD, gain 4, 100 kHz (thd_g4_100k, stretch) | -60 dBc | -82.7 dBc | tt |
| open-loop gain with the ladder (a0_ladder) | 80 dB | 84.0 dB | fast |
| tap gate on-resistance, 0.5 to 2.5 V (tap_ron) | 500 ohm | 361 ohm | slow |

THD at 10 kHz and the gain-1 phase margin are rows of the extracted core. They are met here on the schematic only, and they stay open until pga_amp is drawn. The output spectrum below is from the thd bench at the typical corner, as `make sim` runs it.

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

You need the IHP SG13G2 PDK under $PDK_ROOT, ngspice, Yosys, Python 3 with the packages in requirements.txt, and `signoff`, the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off.

```
make sim     # func and thd benches at the typical corner, spectrum in build/spectrum_tt.png
make test    # pytest, then signoff run on every configuration in signoff/
```

`make crossings` runs the block benches and the func, wake and pd benches at six corners beyond the locked three (ss and sf at 3.6 V and -40 C with dvdd at 1.08 V, ff and fs at 3.0 V and 105 C, and the passives at the opposite corner of the devices). It is not part of CI. Its table is written to build/crossings/spec/table.md, and the results of its last run are in doc/crossings.rst.

Everything that is not met or not built yet is listed in signoff/pending, which CI prints. The review of the plan and the failures met while building the macro are kept in doc/design_review.rst and doc/failures.rst.

## Benches

Each bench is a plain ngspice deck in benches/ that includes spice/apatite_gain.spice and the pin fixture. The run times below were taken with `signoff sim signoff/apatite_gain.toml BENCH --corner tt -j 1` on one core, for one run at the typical corner, and include the tool's own start-up.

| bench | measures | run time |
|---|---|---|
| func | gain error of gains 1 to 16, an invalid code and two bits set, through the logic | 8.6 s |
| thd | THD at gain 4, 10 kHz, 2 Vpp, coherent FFT in scripts/thd.py | 9.0 s |
| thd_hf | THD at gain 4, 100 kHz | 18.2 s |
| step | settling of 1 V output steps at gain 4, band of 1 mV | 8.3 s |
| loop | Tian probe at the inverting input, gains 1 to 16 | 4.4 s |
| noise | .noise at gain 16, input referred at 100 kHz | 1.3 s |
| wake | settling after pd is released at the pin, gain 4 | 6.5 s |
| pd | avdd and dvdd current in power-down, averaged over 10 us | 1.8 s |
| supply | active avdd and dvdd current | 1.9 s |
| offset | output offset at gain 16 divided by 16, one mismatch sample a run | 2.0 s |
| amp_tb | open-loop gain of pga_amp with pga_bias and the ladder | 0.9 s |
| tap_tb | tap gate on-resistance and its break and make times | 1.2 s |
| shift_tb | shifter delays, currents and its state after an avdd ramp without dvdd | 1.1 s |
| ctrl_spice | synthesised pga_ctrl on the cells' transistors over every input code | 8.4 s |
| fb_cap | capacitance at the inverting input and the feedback pole at gain 2 | 1.9 s |

The spec check of the whole `signoff run` took 51 s of wall time on 8 cores.

apatite-gain datasheet
======================

apatite-gain is a programmable-gain amplifier hard macro for IHP SG13G2. It drives the 5 pF sampling capacitor of the on-chip SAR ADC with non-inverting gains of 1, 2, 4, 8 and 16, selected by one-hot pins, and it powers down between conversions. The analog part runs from a 3.0 to 3.6 V supply on sg13_hv devices over -40 to 105 C, and the gain decoder runs from the 1.2 V core supply. At gain 4, 10 kHz and 2 Vpp its distortion is -100 dBc or lower at every corner, against the specification's -70 dBc.

Function
--------

The amplifier is a two-stage Miller op-amp with a PMOS input pair. One rppd ladder of sixteen equal units runs from out to vcm, and a CMOS transmission gate connects the inverting input to the tap of the selected gain. The gate sits on the sense side of the ladder, so it carries no signal current and its resistance adds neither gain error nor distortion. The gain is measured from the vcm pin:

   gain = (out - vcm) / (inp - vcm)

The gain decoder (pga_ctrl) passes the lowest set bit of gain0 to gain4 to the taps through level shifters. When no pin is set, gain 1 is selected. A gain change opens the old tap gate before the new one closes (break before make).

In power-down every tap gate is open, every bias node is clamped to its rail and the output floats to vcm through the ladder. A low pd input and a missing dvdd both give that state, so the macro comes up powered down whatever order the supplies rise in.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - avdd, avss
     - supply
     - 3.0 to 3.6 V
     - analog supply and ground
   * - dvdd, dvss
     - supply
     - 1.08 to 1.32 V
     - supply of the gain decoder and the level shifters' inputs
   * - inp
     - input
     - analog
     - signal input, vcm plus the signal
   * - vcm
     - input
     - analog
     - mid-rail reference (avdd/2), return of the ladder current
   * - ibias
     - input
     - analog
     - 10 uA reference current, sunk by the macro
   * - out
     - output
     - analog
     - amplifier output to the ADC's sampling capacitor
   * - gain0 to gain4
     - input
     - core
     - one-hot gain select, gainK selects gain 2^K, gain 1 when none is set
   * - pd
     - input
     - core
     - power-down, active high

Operating conditions
--------------------

Every figure below was taken under these conditions.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - avdd
     - 3.0 to 3.6 V
   * - dvdd
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 105 C
   * - ibias
     - 10 uA from a source of 10 Mohm in parallel with 1 pF
   * - vcm
     - avdd/2 from 50 ohm, with 2 pF at the pin. It returns up to 31 uA of ladder current at a 1 V output.
   * - inp
     - driven through 1 kohm
   * - gain and pd pins
     - driven from the core domain by standard cells (sg13g2_buf_2)
   * - Load on out
     - 5 pF

The corners are the specification's: typical (tt, 3.3 V, 27 C, dvdd 1.2 V), slow (ss, 3.0 V, -40 C, dvdd 1.08 V, resistors and capacitors at their high corner) and fast (ff, 3.6 V, 105 C, dvdd 1.32 V, resistors and capacitors at their low corner). Note that the figures bound by the loop's bandwidth (settling, phase margin) are worst at the fast corner, because the transconductance of the weakly inverted input pair falls as temperature rises.

Using the macro
---------------

Drive pd from a register that resets to 1. The macro then stays powered down, with every tap open, until the firmware writes a gain and releases pd, whatever order avdd and dvdd come up in.

After pd is released, and after every gain change, wait the settling time of the new gain from the table below before you start a conversion. Each figure is the longest over the three corners and, for a gain change, over the changes from every other gain. During a gain change no tap conducts for 12 to 18 ns, so the inverting input floats and the output dips by some tens of mV before it settles. The gain-change times include this dip.

.. list-table:: Settling to 1 mV, from the pin edge, longest of the three corners (extracted layout, ``make settling-record``)
   :header-rows: 1

   * - Gain
     - Output level
     - Wake-up
     - Gain change
   * - 1
     - vcm + 0.5 V
     - 0.511 us (slow)
     - 0.299 us (slow)
   * - 2
     - vcm + 0.9 V
     - 0.533 us (slow)
     - 0.289 us (slow)
   * - 4
     - vcm + 0.9 V
     - 0.563 us (fast)
     - 0.423 us (fast)
   * - 8
     - vcm + 0.9 V
     - 0.787 us (slow)
     - 0.775 us (tt)
   * - 16
     - vcm + 0.9 V
     - 1.231 us (slow)
     - 1.479 us (fast)

These times hold for the output levels in the table, with a band of 1 mV. A firmware that waits 1.5 us after a gain change and 1.25 us after pd is released covers every gain, with little margin at gain 16, so round them up as your sampling allows. Gain 1 was driven to vcm + 0.5 V, because its usable range ends at vcm + 0.7 V at the slow corner.

Keep the input within the input range of the corner. At gains 2 to 16 the output swings 2 Vpp about vcm at every corner, which needs an input of vcm plus or minus 0.5 V at gain 2 and less at the higher gains. At gain 1 the input range sets the output swing, and the output range is given below.

Sources of the figures
----------------------

Every figure names its source and the run that made it.

- Extracted layout: the amplifier core (pga_amp) is simulated from Magic's extraction of its drawn layout, and the bias, ladder, tap, shifter and decoder blocks from their schematics with estimated wire loads. This is the netlist of every figure of the whole macro in CI.
- Schematic: every block from its schematic. The recorded runs that read inner nets by name use it.
- Model: the Verilog-A model, with its parameters extracted from the transistors at the same corner.

CI is the run of ``make test`` on a clean clone, which runs ``signoff run`` on signoff/apatite_gain.toml and signoff/pga_amp.toml. The recorded runs are make targets outside CI, whose results are committed under records/.

Electrical characteristics
--------------------------

The worst figure of the three corners is given, with its limit where the specification or a row of the project sets one.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - At
     - Source
     - Run
   * - THD, gain 4, 10 kHz, 2 Vpp
     - -70 dBc
     - -100.2 dBc
     - slow
     - extracted layout
     - CI, thd
   * - THD, gain 4, 100 kHz, 2 Vpp (stretch, at tt)
     - -60 dBc
     - -84.4 dBc
     - tt
     - extracted layout
     - CI, thd_hf
   * - THD, gain 4, 100 kHz, 2 Vpp, every corner
     -
     - -82.8 dBc
     - fast
     - extracted layout
     - CI, model
   * - Settling of a 1 V step to 0.1 %, gain 4, rising
     - 1 us
     - 0.342 us
     - fast
     - extracted layout
     - CI, step
   * - Settling of a 1 V step to 0.1 %, gain 4, falling
     - 1 us
     - 0.338 us
     - fast
     - extracted layout
     - CI, step
   * - Phase margin, gain 1, 5 pF
     - 55 deg at least
     - 64.4 deg
     - fast
     - extracted layout
     - CI, loop
   * - Phase margin of the core alone as a follower
     - 55 deg at least
     - 64.9 deg
     - fast
     - extracted layout
     - CI, core_loop (signoff/pga_amp.toml)
   * - Input noise at 100 kHz, gain 16
     - 25 nV/rtHz
     - 16.3 nV/rtHz
     - fast
     - extracted layout
     - CI, noise
   * - Wake-up to 0.1 %, gain 4, output 1 V above vcm
     - 5 us
     - 0.587 us
     - tt
     - extracted layout
     - CI, wake
   * - Power-down supply current, bench reference excluded
     - 1 uA
     - 0.101 uA
     - fast
     - extracted layout
     - CI, pd
   * - Active supply current
     - 0.8 mA
     - 0.329 mA
     - fast
     - extracted layout
     - CI, supply
   * - Gain error, gains 1 to 16
     - 0.5 %
     - 0.151 %
     - fast
     - extracted layout
     - CI, func
   * - Gain error, 10 mismatch samples
     - 0.5 %
     - 0.313 %
     - tt
     - extracted layout
     - CI, func
   * - Input offset sigma, 30 mismatch samples (stretch)
     - 1.5 mV
     - 0.78 mV
     - tt
     - extracted layout
     - CI, offset
   * - Open-loop gain with the ladder
     - 80 dB at least
     - 80.5 dB
     - fast
     - extracted layout
     - CI, amp_tb
   * - Gain-bandwidth, fitted to the gain-4 loop
     - 8.5 MHz at least
     - 11.3 MHz
     - fast
     - extracted layout
     - CI, model
   * - Model's gain-4 settling against the transistors'
     - 15 %
     - 1.6 %
     - slow
     - model and extracted layout
     - CI, model
   * - Break before make at a gain change, 3.6 V avdd, 1.08 V dvdd
     - 0 ns at least
     - 12.0 ns
     - slow
     - extracted layout
     - CI, gain_change
   * - Highest tap select while the supplies ramp
     - 0.2 V
     - 0.049 V
     - slow
     - extracted layout
     - CI, supply_order

Phase margin
~~~~~~~~~~~~

Phase margin is taken with a Tian probe at the amplifier's inverting input, with the 5 pF load, from the extracted layout in CI.

.. list-table:: Phase margin with 5 pF (deg)
   :header-rows: 1

   * - Gain
     - tt
     - slow
     - fast
   * - 1
     - 68.3
     - 71.7
     - 64.4
   * - 2
     - 66.9
     - 66.6
     - 66.7
   * - 4
     - 78.7
     - 78.6
     - 78.6
   * - 8
     - 85.0
     - 85.0
     - 84.8
   * - 16
     - 87.7
     - 87.8
     - 87.6

Figures at each corner
~~~~~~~~~~~~~~~~~~~~~~

From the extracted layout in CI. The input range is the widest interval around vcm in which out - inp stays within 1 mV of its value at vcm, in two slow DC sweeps at gain 1. It is the DC range. The gain-1 range that recovers from overload is narrower at every corner, most at the slow corner (see below).

.. list-table:: Figures at each corner
   :header-rows: 1
   :widths: 40 10 10 10 10

   * - Figure
     - Unit
     - tt
     - slow
     - fast
   * - Input range, low
     - V
     - 0.405
     - 0.316
     - 0.523
   * - Input range, high
     - V
     - 2.955
     - 2.494
     - 3.305
   * - Output range at gain 1, low
     - V
     - 0.406
     - 0.317
     - 0.524
   * - Output range at gain 1, high
     - V
     - 2.956
     - 2.495
     - 3.306
   * - Input range above vcm + 0.5 V
     - V
     - 0.805
     - 0.494
     - 1.005
   * - Gain error, gains 1 to 16
     - %
     - 0.115
     - 0.093
     - 0.151
   * - Active supply current
     - mA
     - 0.327
     - 0.324
     - 0.329
   * - Power-down supply current
     - uA
     - 0.003
     - 0.002
     - 0.101
   * - Input noise, 100 kHz, gain 16
     - nV/rtHz
     - 13.7
     - 11.5
     - 16.3
   * - Input offset sigma, 30 samples
     - mV
     - 0.78
     - not run
     - not run
   * - THD, gain 4, 10 kHz, 2 Vpp
     - dBc
     - -102.5
     - -100.2
     - -101.7
   * - THD, gain 4, 100 kHz, 2 Vpp
     - dBc
     - -84.4
     - not run
     - not run
   * - Settling of a 1 V step, gain 4, rising
     - us
     - 0.328
     - 0.317
     - 0.342
   * - Settling of a 1 V step, gain 4, falling
     - us
     - 0.324
     - 0.311
     - 0.338
   * - Wake-up, gain 4
     - us
     - 0.587
     - 0.587
     - 0.507

Gain-1 output range
~~~~~~~~~~~~~~~~~~~

At gain 1 the output follows the input, so the input range sets the output swing. The DC range above overstates what gain 1 can use. When the output, and so the inverting input, is driven above the input pair's common-mode range (a clipped gain 16 changed to gain 1, or an overshoot at wake-up), the output recovers slowly. The runs fit a tail left without headroom, so that the first stage carries almost no current, but the tail current was not probed. The usable range is the one in which three cases each settle to 1 mV within 1 us: pd released at the level, an input step from vcm to the level, and a change into gain 1 from a clipped gain 16 at the same input. It was searched in 50 mV steps from vcm outwards (extracted layout, ``make gain1-range``, records/gain1_range.txt).

.. list-table:: Gain-1 input and output range
   :header-rows: 1

   * - Corner
     - DC range
     - Usable range
     - First failure above the usable range
   * - tt
     - 0.405 to 2.955 V
     - 0.450 to 2.650 V
     - 2.700 V, change from gain 16 still moving after 1.5 us
   * - slow
     - 0.316 to 2.494 V
     - 0.350 to 2.200 V
     - 2.250 V, change from gain 16 settles in 1.33 us
   * - fast
     - 0.523 to 3.305 V
     - 0.550 to 3.150 V
     - 3.200 V, change from gain 16 still moving after 1.5 us

The low end of the usable range is the last 50 mV step inside the DC range, where every case settled. At gain 1 the output equals the input within 0.6 mV over the usable range. Keep the gain-1 input within it, for example 1 Vpp about vcm, which fits every corner.

Curves
------

.. figure:: step_g4.png

   The gain-4 step at the fast corner, where settling is slowest, from the extracted layout and from the model with its parameters from the same corner (``make datasheet-plots``).

.. figure:: loop_gain.png

   Loop gain and phase at every gain at the fast corner, from the extracted layout (``make datasheet-plots``).

.. figure:: thd_model.png

   THD against frequency at every gain and corner from the model (``make thd-sweep``, records/thd_model.txt). Gains 2 to 16 swing 2 Vpp at the output. Gain 1 swings 1 Vpp, because its usable range at the slow corner ends at 2.2 V.

The model's output-stage terms are fitted at each corner to the transistors' harmonics at gain 4 and 100 kHz, so its figure there equals theirs. The figures at 10 kHz are a check that the fit does not use.

.. list-table:: THD at gain 4, 2 Vpp, model and extracted transistors (dBc)
   :header-rows: 1

   * - Corner
     - 10 kHz, model
     - 10 kHz, transistors
     - 100 kHz, model (fitted)
     - 100 kHz, transistors
   * - tt
     - -102.3
     - -102.5
     - -84.4
     - -84.4
   * - slow
     - -100.7
     - -100.2
     - -82.9
     - -82.9
   * - fast
     - -101.1
     - -101.7
     - -82.8
     - -82.8

The transistors' figures at 10 kHz are CI's thd bench and those at 100 kHz the model bench's run of the thd_hf deck, both on the extracted layout. At gain 16 the model gives -90.3 dBc at 10 kHz and -72.8 dBc at 100 kHz at tt, and -67.1 dBc at 200 kHz at fast, the worst figure of its sweep.

Behavioural model
-----------------

model/apatite_gain.va is a continuous-time Verilog-A model (module apatite_gain_va) for OpenVAF, with the macro's pins in the order of its SPICE subcircuit. It covers finite gain and gain-bandwidth with the dominant and the second pole, slew as a tanh limit on the current into the compensation node, output swing as a smooth clamp below avdd and above avss, the five gains as pga_ctrl decodes the pins, a wake-up state driven by pd, a third-order term of the open loop's DC transfer, and second- and third-order terms of the output stage after the dominant pole, which set the distortion above a few kHz. It models no noise, offset, supply current or recovery from clipping. ``make model`` compiles it to build/model/apatite_gain.osdi. In ngspice, load the OSDI file with ``pre_osdi``, name the instance with N and give it a ``.model`` card of the module's name.

The model bench (CI, ``model``) extracts the parameters from the transistors at each corner, runs the gain-4 step of the macro and of the model, and compares their settling times. The specification's limit on the difference is 15 %.

.. list-table:: Model parameters extracted in CI (``model`` bench)
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - DC gain a0 (fit to the gain-4 DC sweep)
     - 83.2 dB
     - 85.1 dB
     - 80.7 dB
   * - Gain-bandwidth gbw (fit to the gain-4 loop)
     - 12.16 MHz
     - 13.00 MHz
     - 11.32 MHz
   * - Second pole p2, feedback network's pole at gain 4 included
     - 17.8 MHz
     - 19.5 MHz
     - 15.9 MHz
   * - Slew rate, rising and falling
     - 10.0, 10.8 V/us
     - 9.3, 10.2 V/us
     - 10.9, 11.0 V/us
   * - Output swing limit from avss and from avdd
     - 31, 39 mV
     - 24, 29 mV
     - 42, 52 mV
   * - Wake-up time constant
     - 0.302 us
     - 0.319 us
     - 0.279 us
   * - DC cubic a3
     - 0.054 /V2
     - 0.078 /V2
     - 0.045 /V2
   * - Output stage a2_out and a3_out
     - 1.49e-3 /V, 1.81e-3 /V2
     - 1.01e-3 /V, 3.22e-3 /V2
     - 1.82e-3 /V, 1.60e-3 /V2
   * - Gain-4 step settling, transistors, rising and falling
     - 0.3275, 0.3235 us
     - 0.3165, 0.3115 us
     - 0.3415, 0.3375 us
   * - Gain-4 step settling, model, rising and falling
     - 0.3325, 0.3275 us
     - 0.3215, 0.3155 us
     - 0.3445, 0.3425 us
   * - Difference, worse edge
     - 1.5 %
     - 1.6 %
     - 1.5 %

Control logic
-------------

pga_ctrl is combinational, with no clock. Its paths from the gain and pd pins to the level shifters are constrained against a 20 ns budget from the register's clock edge, with 4 ns for the register and 10 ns for the shifters and tap drivers. The stock OpenROAD flow places and routes it, and its timing is taken with a 5 % derate at each corner alone.

.. list-table:: pga_ctrl checks (CI)
   :header-rows: 1

   * - Check
     - Result
   * - Self-checking Icarus bench, all 64 codes of gain and pd, RTL and synthesised netlist
     - 0 failures in 768 checks each
   * - Reset test, pd high and the gain pins unknown, RTL and netlist
     - 0 unknown outputs
   * - Routing and antenna violations after the stock flow
     - 0
   * - Worst setup and hold slack, slow corner (1.08 V, 125 C), 5 % derate
     - 5.13 ns setup, 0.595 ns hold
   * - Worst setup and hold slack, fast corner (1.32 V, -40 C), 5 % derate
     - 5.64 ns setup, 0.363 ns hold

Layout
------

.. figure:: layout.png

   The amplifier core (pga_amp), 114.9 um by 71.3 um, drawn from the kit's PCells by layout/pga_amp.py. The input pair is a common-centroid array with dummies, and the mirror is interdigitated. It passes the kit's DRC and LVS in CI (signoff/pga_amp.toml).

Reliability
-----------

The process specification rates the gate of the hv devices at 3.3 V. This revision does not stack devices, so above an avdd of 3.3 V every CMOS gate in the avdd domain can see the whole supply. A transient of the whole macro at 3.6 V, fast, through power-down, both output rails at gain 1 and a clipped gain 16 (schematic, ``make overstress``, records/overstress.txt) found 123 of the 137 hv devices with more than 3.3 V between the gate and another terminal. The level shifters (36 devices), the tap drivers and pass gates (77), the bias block's power-down switches and cascodes (6) and the amplifier's clamps see the whole supply or more. The amplifier's output device and the input pair reach 3.50 and 3.43 V only while the output is driven into a rail. The highest value, 3.92 V, is reached for a few ns at the tap drivers' switching edges. Operation above an avdd of 3.3 V is outside the device rating, and its lifetime must be judged against the process's reliability data before the range is used.

Known limitations
-----------------

- The gain-1 range that recovers from overload is narrower than the DC range (see Gain-1 output range).
- During a gain change the output dips by some tens of mV for about 60 ns, because no tap conducts while the gates change over. The settling times include it.
- The model covers neither noise, offset, supply current nor recovery from clipping.
- The ngspice runs have no periodic noise analysis. Noise is taken by .noise on the active macro, which has no clock.
- Above an avdd of 3.3 V the hv gates are overstressed (see Reliability).

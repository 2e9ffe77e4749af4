apatite-gain datasheet
======================

apatite-gain is a programmable-gain amplifier hard macro for IHP SG13G2. It drives the 5 pF sampling capacitor of the on-chip SAR ADC with non-inverting gains of 1, 2, 4, 8 and 16, selected by one-hot pins, and it powers down between conversions. The analog part runs from a 3.0 to 3.6 V supply on sg13_hv devices over -40 to 105 C, and the gain decoder runs from the 1.2 V core supply. At gain 4, 10 kHz and 2 Vpp its distortion is -100 dBc or lower at every corner, against the specification's -70 dBc (CI, extracted layout of every block). This datasheet describes revision 2.1, in which every block is drawn and assembled into one hard macro with a LEF abstract.

Function
--------

The amplifier is a two-stage Miller op-amp with a PMOS input pair. One rppd ladder of sixteen equal units runs from out to vcm, and a CMOS transmission gate connects the inverting input to the tap of the selected gain. The gate sits on the sense side of the ladder, so it carries no signal current and its resistance adds neither gain error nor distortion. The gain is measured from the vcm pin:

   gain = (out - vcm) / (inp - vcm)

The gain decoder (pga_ctrl) passes the lowest set bit of gain0 to gain4 to the taps through level shifters. When no pin is set, gain 1 is selected. A gain change opens the old tap gate before the new one closes (break before make). While the output is clipped, a clamp holds the gate of the output device near its working voltage, so the amplifier leaves the rail without waiting for that node to recharge.

In power-down every tap gate is open, every bias node is clamped to its rail and the output floats to vcm through the ladder. A high pd input or a missing dvdd gives that state, so the macro comes up powered down whatever order the supplies rise in.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - avdd
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - avss
     - supply
     - 0 V
     - the one ground, of the analog blocks and of the gain decoder
   * - dvdd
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

The corners are the specification's: typical (tt, 3.3 V, 27 C, dvdd 1.2 V), slow (ss, 3.0 V, -40 C, dvdd 1.08 V, resistors and capacitors at their high corner) and fast (ff, 3.6 V, 105 C, dvdd 1.32 V, resistors and capacitors at their low corner). No one corner is worst for every figure. Settling and the phase margin at gain 1 are worst at fast, because the transconductance of the weakly inverted input pair falls as temperature rises, while the gain-4 wake-up is longest at tt and slow, and the gain-2 margin differs by under 0.3 deg between the corners. The tables give the corner of each figure.

Using the macro
---------------

Drive pd from a register that resets to 1. The macro then stays powered down, with every tap open, until the firmware writes a gain and releases pd, whatever order avdd and dvdd come up in.

After pd is released, and after every gain change, wait the settling time of the new gain from the table below before you start a conversion. Each figure is the longest over the three corners and, for a gain change, over the changes from every other gain. During a gain change no tap conducts for 14.8 to 20.3 ns at the three corners (gain_change bench, CI), so the inverting input floats and the output moves off its level before it settles. The gain-change times include this.

.. list-table:: Settling to 1 mV, from the pin edge, longest of the three corners (extracted blocks, ``make settling-record``, records/settling.txt)
   :header-rows: 1

   * - Gain
     - Output level
     - Wake-up
     - Gain change
   * - 1
     - vcm + 0.5 V
     - 0.503 us (slow)
     - 0.277 us (slow)
   * - 2
     - vcm + 0.9 V
     - 0.513 us (tt)
     - 0.263 us (slow)
   * - 4
     - vcm + 0.9 V
     - 0.549 us (tt)
     - 0.397 us (fast)
   * - 8
     - vcm + 0.9 V
     - 0.805 us (fast)
     - 0.765 us (fast)
   * - 16
     - vcm + 0.9 V
     - 1.351 us (fast)
     - 1.491 us (fast)

These times hold for the output levels in the table, with a band of 1 mV. A firmware that waits 1.5 us after a gain change and 1.4 us after pd is released covers every gain at these three corners, with little margin at gain 16, so round them up as your sampling allows. At 105 C with typical or slow devices a change into gain 16 fails to settle to 1 mV within 1.5 us, so give gain 16 more time where the die can run hot. No recorded run covers that case, so the table gives no figure for it. The wake-up times end at vcm + 0.9 V, so the gain-4 figure is shorter than the wake row of the electrical characteristics (0.595 us at tt), whose output ends 1 V above vcm. Gain 1 was driven to vcm + 0.5 V, which lies inside the gain-1 range at every corner (see Gain-1 range).

Keep the input within the input range of the corner. At gains 2 to 16 the output swings 2 Vpp about vcm at every corner, which needs an input of vcm plus or minus 0.5 V at gain 2 and less at the higher gains. At gain 1 the input range sets the output swing, and the gain-1 range is given below.

Integrating the macro
---------------------

The figures in this section are from CI unless a recorded run is named, and each says whether it is taken on the whole macro's extraction or on the extracted blocks. The macro is one hard block of 273.0 um by 261.0 um (71,253 um2, the area of the assembled layout in signoff/apatite_gain_macro.toml, CI). layout/apatite_gain.py places the drawn blocks and the routed control logic, draws every strap between them by net name and the two supply rings, and labels the pins. ``make macro`` writes its LEF abstract, build/layout/apatite_gain.lef, with Magic from the GDS. The assembled layout passes the kit's DRC, LVS against a netlist of every block and the routed control logic, extraction and signoff's LEF check in CI.

.. figure:: apatite_gain.png

   The assembled macro, 273.0 um by 261.0 um. The control logic sits in the north-west corner with the core-domain pins above it and the level shifters under it. Below them are the select bus, the five taps and the ladder, and the amplifier with the bias block above it stands east of the taps. The analog pins leave on the south edge. avss (outside) and avdd (inside) form the rings in TopMetal2.

The floorplan keeps the core-domain wires in the control corner, so no logic wire crosses the ladder or the input pair. The inverting input, fb, runs in Metal3 along one line just above the tap row to the amplifier, whose fb pin is placed level with it, and inp comes up the column west of the amplifier to join it for its last 3 um, without a shield. The measured routes are 9.66 fF on fb and 9.45 fF on inp, against the 60 fF that the fb_cap row had assumed for fb (``make route-cap``, records/route_cap.txt, the whole extraction less each block's own). The capacitance at fb is then 0.631 pF at fast against 0.8 pF (fb_cap row, CI, extracted blocks with these routes as wire loads). out and vcm reach the ladder on TopMetal1 force wires with via arrays of over 1,300 cuts each, and vcm runs 17 um wide straight over the ladder to its pin. An empty room of 30 um by 20 um beside the ladder's foot, between the vcm force wire and the south edge, is kept for a foot-switch block.

.. list-table:: Pins, from the LEF abstract (position along the edge from the lower left corner) and the whole extraction
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
     - Position
     - Capacitance
   * - avdd
     - south
     - TopMetal1, a tab under the avss ring to the avdd ring
     - x 33.60 um
     - supply
   * - avss
     - the whole outer ring
     - TopMetal2
     - the ring, 4 um wide
     - supply
   * - dvdd
     - north
     - TopMetal1
     - x 18.66 um
     - supply
   * - inp
     - south
     - Metal2
     - x 141.00 um
     - 61.6 fF of wiring
   * - vcm
     - south
     - TopMetal1
     - x 82.10 um
     - 65.8 fF of wiring
   * - ibias
     - south
     - Metal3
     - x 260.31 um
     - 36.5 fF of wiring
   * - out
     - south
     - TopMetal1
     - x 213.77 um
     - 73.2 fF of wiring
   * - gain0 to gain4
     - north
     - Metal2
     - x 51.98, 56.18, 60.38, 64.58 and 68.78 um
     - 5.6 to 6.0 fF input (5.63 fF at gain2, 6.03 fF at gain3, over the three corners)
   * - pd
     - north
     - Metal2
     - x 72.98 um
     - 6.9 fF input (6.88 to 6.92 fF over the three corners)

The wiring capacitance of an analog pin is that of its whole net in the extraction of the assembled macro, to avss and to the nets beside it, without the devices' own terminals (records/route_cap.txt). The input capacitance of a core-domain pin is taken from its current at 1 MHz with the whole extracted macro active at gain 4, and includes the input buffer that the flow placed at every pin (pins bench, signoff/apatite_gain_macro.toml, CI). The gain pins and pd lie 4.2 um apart, and a seventh core-domain pin can take x 77.18 um.

The macro has one ground, avss. The control logic's standard cells tie their ground to the substrate, as the analog blocks' ties do, so a separate core-domain ground could not be kept apart from avss in the substrate. Inside the macro the control logic's ground is strapped to the avss ring at one point beside the control corner. Join the chip's core-domain ground to avss near the macro, because the gain and pd inputs are read against avss. dvdd stays separate and feeds only the control logic and its pin buffers.

The macro holds no decoupling capacitance of its own. Decouple avdd to avss beside the macro and connect the chip's analog supply to the rings at the avdd tab and along the avss ring. The current of each supply pin is given below. Place the vcm source near the vcm pin, as its impedance enters the gain (see below).

The macro has no fill. On its own it misses the kit's nine global minimum-density rules, which the chip's fill must meet. CI's DRC runs without density rules, so these come from a separate run (``make macro-density``, records/macro_density.txt).

.. list-table:: Global density of the macro without fill (``make macro-density``)
   :header-rows: 1

   * - Layer
     - Density
     - Kit's minimum
   * - Activ
     - 5.68 %
     - 35 %
   * - GatPoly
     - 3.90 %
     - 15 %
   * - Metal1
     - 4.82 %
     - 35 %
   * - Metal2
     - 1.64 %
     - 35 %
   * - Metal3
     - 1.69 %
     - 35 %
   * - Metal4
     - 1.22 %
     - 35 %
   * - Metal5
     - 5.52 %
     - 35 %
   * - TopMetal1
     - 12.88 %
     - 25 %
   * - TopMetal2
     - 14.49 %
     - 25 %

The LEF abstract gives the outline, each pin's metal and every other metal as an obstruction over the area that it spans on its layer, as Magic's ``lef write -hide`` writes it. It leaves out timing and power figures, pin capacitance and any keep-out for the sensitive nets (fb, inp and the ladder's taps). Its antenna areas are Magic's, and the kit's antenna rules were not run on the macro. Below 33.6 um from the south edge, and in the ring, Metal1 to Metal5 carry no obstruction, so keep the chip's routing out of the macro's whole outline with a blockage of your own. Fill must also stay off the macro's inner area, or be judged against the amplifier's and the ladder's matching first.

The gain and pd pins are CMOS inputs of the kit's standard cells on dvdd. Drive them rail to rail from the core domain, with edges of a few ns as a standard-cell buffer gives. Keep the skew between the gain pins at a change within 3 ns, the skew of the gain_change bench, whose falling pin leads. A larger skew, which was not simulated, decodes an intermediate gain for longer, and once that lasts longer than the tap driver's slow pull-up the interlock closes that tap for a moment, which the settling times above do not include.

The ibias pin sinks the reference into a cascoded NMOS mirror. The pin sits at 2.27 V at tt, 2.42 V at slow and 2.12 V at fast (pga_bias bench, extracted pga_bias), so a source fed from avdd must deliver its 10 uA with 0.58 V across it at slow, 1.03 V at tt and 1.48 V at fast.

The vcm pin returns the ladder's current, up to 31 uA at a 1 V output. The gain is defined from the pin, so a resistance between the pin and the point that the ADC takes as its reference lowers the gain against that point. At gain 16 the gain against the source is lower than against the pin by 2.09 to 2.48 % through 50 ohm, 0.43 to 0.51 % through 10 ohm and 0.085 to 0.102 % through 2 ohm over the three corners, about 0.05 % an ohm (``make vcm-source``, records/vcm_source.txt). For 0.1 % at gain 16, keep the source impedance at 1.9 ohm or less, or take the ADC's reference from the vcm pin itself. Every run sets vcm to avdd/2. Other vcm levels were not simulated, so the macro is not characterised for a vcm away from mid-rail.

.. list-table:: Current of each supply pin (pd and supply benches, CI, extracted blocks)
   :header-rows: 1

   * - Pin and state
     - tt
     - slow
     - fast
   * - avdd, active
     - 0.343 mA
     - 0.340 mA
     - 0.345 mA
   * - dvdd, active
     - 1.0 nA
     - 0.08 nA
     - 103.5 nA
   * - avdd, powered down
     - 2.6 nA
     - 2.4 nA
     - 13.0 nA
   * - dvdd, powered down
     - 0.7 nA
     - 0.04 nA
     - 89.9 nA

The power-down row of the specification (ipd, 1 uA) adds both pins at fast: 0.103 uA. The dvdd figures, and so ipd, are taken with the synthesised control logic, without the twelve pin buffers that the flow placed in the assembled macro. Those buffers leak from dvdd, so the assembled macro draws more dvdd current than shown here, most at fast. No run takes the supply current of the assembled macro. The reference current drawn from ibias and the ladder's current in vcm are not in these figures.

The diagram gives the order of events at a release of pd and at a gain change. Times are the longest of the three corners.

::

   pd     ======\_______________________________________________________
   gainK  ___/=================================\________________________
   gainJ  ______________________________________/=======================
                |                              ||<- skew, 3 ns at most
   taps   all open | K closed                    | none | J closed
   out    vcm   |<- wake-up of gain K ->|  settled |<- gain change to J ->|  settled

   "=" high, "_" low. No tap conducts for 14.8 to 20.3 ns after a gain change.

Set the gain pins before or with the release of pd. After a gain change the old tap opens first, no tap conducts for 14.8 to 20.3 ns, and then the new tap closes. Start a conversion only after the settling time of the table above.

The revision is 2.1, the first assembled into one GDS with a LEF abstract.

Sources of the figures
----------------------

Every figure names its source and the run that made it.

- Whole macro extracted: Magic's extraction of the assembled layout, every block with the wiring between them and the routed decoder's cells as transistors. The gain error through the control logic (function_macro) and the core-domain pin capacitance of signoff/apatite_gain_macro.toml are taken on it in CI.
- Extracted blocks: every analog block (pga_amp, pga_bias, pga_ladder, pga_tap, pga_shift) is simulated from Magic's extraction of its own drawn layout, with the top level's wiring between them as the kit's wire capacitance (benches/wire_loads.inc: the measured routes of the assembled layout for fb, inp, out, en, en_b and sel0_b, estimates within 20 % of the routes for vcm and sel1_b to sel4_b), and the decoder from its synthesised netlist on the kit's standard-cell SPICE models. This is the netlist of every other figure of the whole macro in CI.
- Schematic: every block from its schematic. The recorded runs that read a device inside a block by its name (``make gain1-top``, ``make gain2-swing``, ``make overstress``) use it, because the extraction renumbers the devices.
- Model: the Verilog-A model, with its parameters extracted from the transistors at the same corner.

CI is the run of ``make test`` on a clean clone of this revision, on 2026-12-25, which runs ``signoff run`` on every configuration in signoff/. Each ended in SIGNOFF PASS. The recorded runs are make targets outside CI, whose results are committed under records/.

Some checks were not run. The kit's DRC ran without its antenna and density rules in CI, and the density rules were run once on the assembled macro outside CI. Every extraction is capacitance only, so no wire resistance is in any figure, the force wires and supply rings of the assembly included. The comparison with the locked limits runs only where the locked files lie beside the project. Mismatch is simulated at the typical corner only.

Electrical characteristics
--------------------------

The worst figure of the three corners is given, with its limit where the specification or a row of the project sets one. Every figure is from CI on the extracted blocks, except the gain error of the assembled macro, which is taken on its whole extraction, and the rows whose run is the model compare the model with those extracted blocks.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - At
     - Run
   * - THD, gain 4, 10 kHz, 2 Vpp
     - -70 dBc
     - -100.4 dBc
     - slow
     - thd
   * - THD, gain 4, 100 kHz, 2 Vpp (stretch, at tt)
     - -60 dBc
     - -84.1 dBc
     - tt
     - thd_hf
   * - THD, gain 4, 100 kHz, 2 Vpp, every corner
     -
     - -82.5 dBc
     - fast
     - model (its transistors' run of the thd_hf deck)
   * - Settling of a 1 V step to 0.1 %, gain 4, rising
     - 1 us
     - 0.3495 us
     - fast
     - step
   * - Settling of a 1 V step to 0.1 %, gain 4, falling
     - 1 us
     - 0.3465 us
     - fast
     - step
   * - Phase margin, gain 1, 5 pF
     - 55 deg at least
     - 64.7 deg
     - fast
     - loop
   * - Phase margin of the core alone as a follower
     - 55 deg at least
     - 64.9 deg
     - fast
     - core_loop (signoff/pga_amp.toml, bias schematic)
   * - Input noise at 100 kHz, gain 16
     - 25 nV/rtHz
     - 16.4 nV/rtHz
     - fast
     - noise
   * - Wake-up to 0.1 %, gain 4, output 1 V above vcm
     - 5 us
     - 0.595 us
     - tt
     - wake
   * - Wake-up, the same at 3.6 V avdd, 1.08 V dvdd, ss, -40 C
     - 5 us
     - 0.599 us
     - slow, 3.6 V
     - wake
   * - Power-down supply current, bench reference excluded
     - 1 uA
     - 0.103 uA
     - fast
     - pd (control logic without its pin buffers)
   * - Active supply current
     - 0.8 mA
     - 0.345 mA
     - fast
     - supply
   * - Gain error, gains 1 to 16
     - 0.5 %
     - 0.153 %
     - fast
     - func
   * - Gain error, gains 1 to 16, the assembled macro
     - 0.5 %
     - 0.153 %
     - fast
     - func (signoff/apatite_gain_macro.toml, whole macro extracted)
   * - Capacitance at the inverting input, gain 2
     - 0.8 pF
     - 0.631 pF
     - fast
     - fb_cap
   * - Gain error, 10 mismatch samples
     - 0.5 %
     - 0.343 %
     - tt
     - func
   * - Input offset sigma, 30 mismatch samples (stretch)
     - 1.5 mV
     - 0.61 mV
     - tt
     - offset
   * - Open-loop gain with the ladder
     - 80 dB at least
     - 80.4 dB
     - fast
     - amp_tb
   * - Gain-bandwidth, fitted to the transistors' loop
     - 8.5 MHz at least
     - 11.15 MHz
     - fast
     - model
   * - Model's settling against the transistors', gains 2, 4 and 16
     - 15 %
     - 7.76 % (gain 2)
     - fast
     - model
   * - Recovery from a clipped gain 16 to gain 1 at the stated top
     - 1 us
     - 0.279 us
     - slow, 2.11 V
     - recover
   * - Break before make at a gain change, 3.6 V avdd, 1.08 V dvdd
     - 0 ns at least
     - 11.5 ns
     - slow
     - gain_change
   * - Largest excursion of a tap or shifter node beyond a rail
     - 0.2 V
     - 0.132 V
     - fast
     - gain_change
   * - Highest tap select while the supplies ramp
     - 0.2 V
     - 0.064 V
     - slow
     - supply_order

Phase margin
~~~~~~~~~~~~

Phase margin is taken with a Tian probe at the amplifier's inverting input, with the 5 pF load, on the extracted blocks in CI.

.. list-table:: Phase margin with 5 pF (deg)
   :header-rows: 1

   * - Gain
     - tt
     - slow
     - fast
   * - 1
     - 68.5
     - 72.0
     - 64.7
   * - 2
     - 68.1
     - 68.1
     - 67.7
   * - 4
     - 79.3
     - 79.3
     - 79.1
   * - 8
     - 85.2
     - 85.3
     - 85.0
   * - 16
     - 87.8
     - 87.9
     - 87.7

Figures at each corner
~~~~~~~~~~~~~~~~~~~~~~

From the extracted blocks in CI. The low end of the gain-1 range is the lowest input, in a slow DC sweep down from vcm at gain 1, at which out - inp stays within 1 mV of its value at vcm. The top of the range is stated below.

.. list-table:: Figures at each corner
   :header-rows: 1
   :widths: 40 10 10 10 10

   * - Figure
     - Unit
     - tt
     - slow
     - fast
   * - Input range at gain 1, low end
     - V
     - 0.404
     - 0.315
     - 0.522
   * - Output range at gain 1, low end
     - V
     - 0.405
     - 0.316
     - 0.523
   * - Gain error, gains 1 to 16
     - %
     - 0.115
     - 0.093
     - 0.153
   * - Active supply current
     - mA
     - 0.343
     - 0.340
     - 0.345
   * - Power-down supply current (control logic without its pin buffers)
     - uA
     - 0.003
     - 0.002
     - 0.103
   * - Input noise, 100 kHz, gain 16
     - nV/rtHz
     - 13.8
     - 11.5
     - 16.4
   * - Input offset sigma, 30 samples
     - mV
     - 0.61
     - not run
     - not run
   * - THD, gain 4, 10 kHz, 2 Vpp
     - dBc
     - -102.3
     - -100.4
     - -101.2
   * - THD, gain 4, 100 kHz, 2 Vpp
     - dBc
     - -84.1
     - not run
     - not run
   * - Settling of a 1 V step, gain 4, rising
     - us
     - 0.338
     - 0.327
     - 0.349
   * - Settling of a 1 V step, gain 4, falling
     - us
     - 0.333
     - 0.322
     - 0.346
   * - Wake-up, gain 4
     - us
     - 0.595
     - 0.591
     - 0.523

Gain-1 range
~~~~~~~~~~~~

At gain 1 the output follows the input, so the input range sets the output swing. The top of the range is set by the tail current source of the input pair. As the input rises, the tail's drain rises with it, and above the top the tail leaves saturation and starves the pair of current. The stated top is the highest input at which the tail keeps a saturation margin of 0 V or more, from a DC sweep of the schematic at gain 1 that reads the tail device (``make gain1-top``, records/gain1_top.txt). There the tail still carries 96 % of its current at vcm. The low end is where out - inp leaves a 1 mV band about its value at vcm.

.. list-table:: Gain-1 input and output range
   :header-rows: 1

   * - Corner
     - Low end, CI, extracted blocks
     - Tail top, schematic (make gain1-top)
     - Stated range
   * - tt
     - 0.404 V
     - 2.519 V
     - 0.41 to 2.51 V
   * - slow
     - 0.315 V
     - 2.115 V
     - 0.32 to 2.11 V
   * - fast
     - 0.522 V
     - 2.947 V
     - 0.53 to 2.94 V

Two rows of CI hold the stated tops. The loop gain at 100 kHz, which follows the pair's transconductance, falls by at most 1 dB from vcm to the top (0.27, 0.24 and 0.37 dB at tt, slow and fast), and a change from a clipped gain 16 to gain 1 at the top settles to 1 mV within 1 us (0.235, 0.279 and 0.195 us). At fast the DC loop gain falls by 2.7 dB at 2.94 V, because the output device is 0.66 V from avdd there, which costs the gain error at gain 1 little (an open-loop gain of 77.7 dB).

A recorded search (``make gain1-range``, records/gain1_range.txt) steps the input outwards from vcm in 50 mV steps and finds the levels at which the release of pd, an input step from vcm and a change from a clipped gain 16 each settle to 1 mV within 1 us.

.. list-table:: Gain-1 levels that settle within 1 us (extracted blocks, ``make gain1-range``)
   :header-rows: 1

   * - Corner
     - DC range
     - Levels that settle
     - First failure above them
   * - tt
     - 0.404 to 2.958 V
     - 0.450 to 2.650 V
     - 2.700 V, change from gain 16 settles in 1.089 us
   * - slow
     - 0.315 to 2.496 V
     - 0.350 to 2.200 V
     - 2.250 V, change from gain 16 settles in 1.137 us
   * - fast
     - 0.522 to 3.373 V
     - 0.550 to 3.150 V
     - 3.200 V, change from gain 16 settles in 1.137 us

The top of these levels lies above the stated top at every corner, because the search asks only for settling within 1 us. Above the stated top the tail has left saturation and the pair's current falls, so the stated range is the one to use.

Keep the gain-1 input within the stated range, for example 1 Vpp about vcm, which fits every corner.

Curves
------

.. figure:: step_g4.png

   The gain-4 step at the fast corner, where settling is slowest, from the extracted blocks and from the model with its parameters from the same corner (``make datasheet-plots``).

.. figure:: loop_gain.png

   Loop gain and phase at every gain at the fast corner, from the extracted blocks (``make datasheet-plots``).

.. figure:: thd_model.png

   THD against frequency at every gain and corner from the model (``make thd-sweep``, records/thd_model.txt). Gains 2 to 16 swing 2 Vpp at the output. Gain 1 swings 1 Vpp, because its range at the slow corner ends at 2.11 V.

The model's output-stage terms are fitted at each corner to the transistors' harmonics at gain 4 and 100 kHz, so its figure there equals theirs. The figures at 10 kHz are printed as a check that the fit does not use, and no limit bounds them.

.. list-table:: THD at gain 4, 2 Vpp, model and extracted transistors (dBc), records/thd_model.txt
   :header-rows: 1

   * - Corner
     - 10 kHz, model
     - 10 kHz, transistors
     - 100 kHz, model (fitted)
     - 100 kHz, transistors
   * - tt
     - -102.1
     - -102.35
     - -84.05
     - -84.06
   * - slow
     - -101.0
     - -100.43
     - -83.26
     - -83.28
   * - fast
     - -100.8
     - -101.22
     - -82.50
     - -82.51

The transistors' figures at 10 kHz are the thd bench's and those at 100 kHz the model bench's run of the thd_hf deck, both on the extracted blocks at the same corner. At gain 16 the model gives -90.1 dBc at 10 kHz and -72.5 dBc at 100 kHz at tt, and -66.8 dBc at 200 kHz at fast, the worst figure of its sweep.

Behavioural model
-----------------

model/apatite_gain.va is a continuous-time Verilog-A model (module apatite_gain_va) for OpenVAF, with the macro's pins in the order of its SPICE subcircuit. It covers finite gain and gain-bandwidth with the dominant pole and the amplifier's second pole, the pole of the feedback network at the inverting input, which follows the selected gain (the ladder's resistance at the tap times the capacitance there), slew as a tanh limit on the current into the compensation node, output swing as a smooth clamp below avdd and above avss, the five gains as pga_ctrl decodes the pins, a wake-up state driven by pd, a third-order term of the open loop's DC transfer, and second- and third-order terms of the output stage after the dominant pole, which set the distortion above a few kHz. It models no noise, offset, supply current, vcm current or recovery from clipping. The ladder's current in the vcm pin is not modelled, so the model's gain against the vcm source is exact where the transistors' is lower (see Integrating the macro). ``make model`` compiles it to build/model/apatite_gain.osdi. In ngspice, load the OSDI file with ``pre_osdi``, name the instance with N and give it a ``.model`` card of the module's name.

The model bench (CI, ``model``) extracts the parameters from the transistors at each corner. It then steps the model by 1 V at the output at gains 1, 2, 4, 8 and 16 with the configuration's own simulator options (gear, reltol 1e-4), and the transistors at gains 2, 4 and 16, and compares their settling times to 1 mV. The specification bounds the difference at gain 4 by 15 %, and the project holds gains 2 and 16 to the same bound.

.. list-table:: Model parameters and steps in CI (``model`` bench), settling to 1 mV of a 1 V output step
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - DC gain a0 (fit to the gain-4 DC sweep)
     - 83.1 dB
     - 85.1 dB
     - 80.6 dB
   * - Gain-bandwidth gbw (fit to the macro's loop at gains 2 and 4)
     - 11.97 MHz
     - 12.81 MHz
     - 11.15 MHz
   * - Second pole p2 of the amplifier (same fit)
     - 19.5 MHz
     - 21.3 MHz
     - 17.4 MHz
   * - Capacitance at the inverting input cfb, with rladder of 32 kohm (same fit)
     - 0.325 pF
     - 0.327 pF
     - 0.331 pF
   * - Slew rate, rising and falling
     - 9.9, 10.6 V/us
     - 9.2, 10.1 V/us
     - 10.7, 10.9 V/us
   * - Output swing limit from avss and from avdd
     - 31, 39 mV
     - 24, 30 mV
     - 42, 54 mV
   * - Wake-up time constant
     - 0.299 us
     - 0.315 us
     - 0.277 us
   * - DC cubic a3
     - 0.054 /V2
     - 0.077 /V2
     - 0.046 /V2
   * - Output stage a2_out and a3_out
     - 1.56e-03 /V, 1.77e-03 /V2
     - 1.14e-03 /V, 2.94e-03 /V2
     - 1.87e-03 /V, 1.58e-03 /V2
   * - Gain-2 step, transistors, rising and falling
     - 0.1905, 0.1835 us
     - 0.1985, 0.1895 us
     - 0.1895, 0.1805 us
   * - Gain-2 step, model
     - 0.1925, 0.1865 us
     - 0.1915, 0.1825 us
     - 0.1955, 0.1945 us
   * - Gain-4 step, transistors
     - 0.3375, 0.3325 us
     - 0.3265, 0.3215 us
     - 0.3495, 0.3465 us
   * - Gain-4 step, model
     - 0.3295, 0.3245 us
     - 0.3175, 0.3105 us
     - 0.3425, 0.3405 us
   * - Gain-16 step, transistors
     - 1.3985, 1.3985 us
     - 1.3135, 1.3135 us
     - 1.4935, 1.4935 us
   * - Gain-16 step, model
     - 1.4225, 1.4175 us
     - 1.3355, 1.3315 us
     - 1.5205, 1.5165 us
   * - Difference at gains 2, 4 and 16, worse edge
     - 1.6, 2.4, 1.7 %
     - 3.7, 3.4, 1.7 %
     - 7.8, 2.0, 1.8 %

The model's gain-1 and gain-8 steps run in the same bench at every corner without a comparison. The poles are fitted at gains 2 and 4 and were not checked against the macro's loop at gain 1, so treat the model's gain-1 step as approximate.

Control logic
-------------

pga_ctrl is combinational, with no clock. Its paths from the gain and pd pins to the level shifters are constrained against a 20 ns budget from the register's clock edge, with 4 ns for the register and 10 ns for the shifters and tap drivers. The stock OpenROAD flow places and routes it, and its timing is taken with a 5 % derate at each corner alone. Its inputs are fixed on its north edge and its outputs on its south edge, in bus order on Metal2 tracks 4.2 um apart, so that the core-domain pins of the macro lie straight above it and the level shifters straight below. The macro's LVS takes the netlist that the flow routed, with the input and output buffers that the flow placed, while the benches of the leaf blocks' configuration simulate the synthesised netlist without them.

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
     - 5.09 ns setup, 0.599 ns hold
   * - Worst setup and hold slack, fast corner (1.32 V, -40 C), 5 % derate
     - 5.63 ns setup, 0.366 ns hold

Layout
------

Each analog block is drawn from the kit's PCells by a script in layout/ and passes the kit's DRC and LVS in its own configuration in CI, and the assembled macro (see Integrating the macro) passes them in signoff/apatite_gain_macro.toml. The project's rule script measures the latch-up distance to a substrate tie (LU.b, 16.1 um at most against 20 um, CI) and the spacing beside wide lines on the five blocks and on the assembled macro, the routed control logic included. pga_tap leads sel_b and the other taps' selects up to its top edge in Metal2, where the assembly's select bus meets them.

.. figure:: layout.png

   The amplifier core (pga_amp), 114.9 um by 71.3 um, drawn by layout/pga_amp.py. The input pair is a common-centroid array with dummies, the mirror is interdigitated, and the clamp stands between the pair's well and the output bus (signoff/pga_amp.toml).

.. figure:: pga_ladder.png

   The ladder (pga_ladder), 116.7 um by 63.0 um: sixteen units and a dummy at each end in one array, the segments placed about the centre so that a linear gradient nearly cancels in every ratio, each tap on its own sense wire, and out and vcm on wide force wires. Its gain-16 ratio is within 0.00015 % of 16 at every corner (CI, extracted, signoff/pga_ladder.toml).

.. figure:: pga_bias.png

   The bias tree (pga_bias), 38.1 um by 31.4 um, with the NMOS mirrors interdigitated with dummies and the cascodes beside their devices. Replicas of the tail and output source in its bench carry 39.53 to 40.45 uA and 238.7 to 241.7 uA over the corners (CI, extracted, signoff/pga_bias.toml).

.. figure:: pga_tap.png

   One tap (pga_tap), the pass gate beside its two-row driver, 18.4 um by 18.9 um. Its on-resistance is 361 ohm at most, at slow (CI, extracted, signoff/pga_tap.toml).

.. figure:: pga_shift.png

   One level shifter (pga_shift), 16.8 um by 11.0 um. After an avdd ramp without dvdd its output stays at 0.16 uV or less (CI, extracted, signoff/pga_shift.toml).

Reliability
-----------

The process specification rates the gate of the hv devices at 3.3 V. This revision does not stack devices, so above an avdd of 3.3 V every CMOS gate in the avdd domain can see the whole supply. A transient of the whole macro at 3.6 V, fast, through power-down, both output rails at gain 1 and a clipped gain 16 (schematic, ``make overstress``, records/overstress.txt) found 124 of the 157 hv devices with more than 3.3 V between the gate and another terminal. The level shifters (36 devices), the tap drivers and pass gates (77), the bias block's power-down switches and cascodes (6) and five devices of the amplifier see more than 3.3 V. In the amplifier these are the power-down clamps (3.61 V), the clamp's bias and clamp devices (3.48 and 3.46 V) and one device of the input pair (3.43 V), which reaches it only while the output is driven into a rail. The highest value in that run, 3.76 V, is in a level shifter's output inverter. Operation above an avdd of 3.3 V is outside the device rating, and its lifetime must be judged against the process's reliability data before the range is used.

An avdd of 3.3 V does not keep every device within the rating either. When pd is asserted while the output is clipped low, xm9 pulls n2 to avss and Cc couples that step onto out, which falls below avss. xm6 and the PMOS pass devices of the gain-1 tap then see more than 3.3 V at an avdd of 3.3 V, and more than the 3.76 V given above at 3.6 V. The overstress run asserts pd only with the output near vcm, so its count leaves this case out. Select edges also take inner nodes of the taps and shifters beyond the rails (rail_excursion row), so those devices see a little more than avdd for a few ns.

Known limitations
-----------------

- Only the gain error through the control logic and the core-domain pin capacitance are taken on the whole macro's extraction. Every other figure is taken on the blocks' own extractions with the top-level wiring as wire capacitance, in which coupling between the routes counts as capacitance to avss.
- The macro has no fill and misses the kit's global density rules on its own (see Integrating the macro).
- The gain-1 range is narrower than the output swing of the other gains (see Gain-1 range).
- At ff, 3.0 V, 105 C, a crossing outside the specification's three corners, the open-loop gain with the ladder is 79.95 dB, under the project's budget of 80 dB, and the gain error there is 0.162 % (``make crossings``, extracted blocks, doc/crossings.rst).
- During a gain change the output moves off its level while no tap conducts. The settling times include it.
- The model covers neither noise, offset, supply current, vcm current nor recovery from clipping.
- The ngspice runs have no periodic noise analysis. Noise is taken by .noise on the active macro, which has no clock.
- Above an avdd of 3.3 V the hv gates are overstressed, and at any avdd when pd is asserted while the output is clipped low (see Reliability).

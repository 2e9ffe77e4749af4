Design review
=============

The plan of the macro was reviewed against the specification before the circuits were designed, and a second review of the plan followed. Each entry below is a fault that could be shown with a failing case. The plan was corrected for every one, and no limit was eased. "Covered by" names the row or run that shows the fix holds. Rows are judged by ``signoff run signoff/apatite_gain.toml`` at the typical, slow and fast corners, and every figure quoted below is from one such run on the schematic. Runs marked as later are not built yet and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A register clock left running in power-down makes about 15 flip-flops draw some 20 uA from dvdd at the fast corner. Logic simulated as an ideal cosimulation draws nothing, so the bench cannot see it.
     - ipd fails on silicon while CI passes
     - The macro has no clock. pga_ctrl is combinational and is simulated as its synthesised standard-cell netlist on the cells' transistors, powered from dvdd. The bench's pin buffers have their own supply.
     - ipd row (pd bench, logic as transistors), 0.098 uA at fast
   * - 2
     - At gain 2 and 2 Vpp the input peaks at 2.0 V. At 3.0 V, slow and cold a tail with 0.15 V of saturation voltage then leaves its saturation on every positive peak.
     - 2 Vpp lost at gain 2
     - Pair near weak inversion with its body at the tail, tail saturation voltage near 0.1 V, input range target of 2.05 V at the slow corner.
     - later: the gain-2 full-swing run at the slow corner
   * - 3
     - With M5 sharing the Vgs of M3, F is about 0.5 and C1 about 1.5 pF, so the non-dominant pole falls to about 2.3 GBW at the fast corner and the margin to about 57 degrees before wiring.
     - pm_gain1 margin gone
     - Cc of 6 pF from eq. 1.37 with the real C1, the second pole at 3 GBW or more at the fast corner.
     - pm_gain1 row, 67.4 degrees at fast
   * - 4
     - An Rc below 1/gm5 at 105 C puts the zero in the right half-plane and costs about 3 degrees.
     - margin
     - Rc of 700 ohm, 1/gm5 of the fast corner.
     - loop bench at the fast corner (pm_gain1)
   * - 5
     - The ladder caps the second stage near 35 dB, so a short pair leaves A0 too low for the gain-16 error, and 1 um ladder units give a gain-16 sigma of 0.58 %.
     - function and function_mismatch fail
     - A0 of 80 dB or more with the ladder load (pair L of 1 um, mirror L of 4 um), and 16 equal ladder units of 5.2 um by 40 um.
     - a0_ladder row (84.0 dB at fast), function and function_mismatch rows
   * - 6
     - Cross-coupled shifters with both inputs at 0 V keep whatever state the supply ramp leaves, so pd can come up released or two taps can close at once.
     - power-up state and ipd broken
     - The shifter has no latch. A weak pull-up holds its inner node at avdd, so a low input or a missing dvdd gives the safe state, and only a high input draws current.
     - shift_no_dvdd and shift_safe_current rows (one shifter), later: the supply-ramp run on the whole macro
   * - 7
     - GBW of the weakly inverted pair falls with temperature, so settling budgeted at the slow corner is missed at the fast one.
     - margin, wrong datasheet timing
     - Settling, loop gain, wake-up and phase margin are budgeted at the fast corner.
     - step and wake rows at every corner
   * - 8
     - hv gates are rated to 3.3 V, and every avdd-domain gate sees 3.6 V at the top of the supply range.
     - reliability
     - No stacking in this revision. The datasheet states the overstress.
     - later: the datasheet (signoff does not check device voltages)
   * - 9
     - A 50 MHz clock in a coherent THD record costs about 10 minutes a corner with the extracted core.
     - CI time
     - No clock, static core-domain pins in the long benches, maximum step of 50 ns in the THD record.
     - bench run times in the README
   * - 10
     - Arithmetic slips in the budget table (1.8 mS over 6 pF, ladder noise).
     - cosmetic
     - Budgets recomputed with C1 and with Rt of 32 kohm.
     - noise_g16 row, loop bench
   * - 11
     - The shifters are never run at 3.6 V avdd with 1.08 V dvdd. A cross-coupled shifter whose NMOS barely overpowers its PMOS at 3.0 V, slow and cold can stick at 3.6 V, so the macro does not wake, does not power down or keeps its old tap.
     - function, wake-up and ipd lost at one supply pair
     - The shifter's pull-down fights only a 0.3 um by 20 um pull-up, which it outruns many times at 1.08 V gate drive.
     - function_cold_high_avdd, wake_cold_high_avdd and ipd_cold_high_avdd rows (ss, 3.6 V, -40 C, dvdd 1.08 V), and ``make crossings`` with sf at the same supplies
   * - 12
     - Only gain 1 had a loop bench, while gain 2 sees the highest resistance at fb (8 kohm of ladder plus the gate). With 2 to 3 pF at fb its pole would sit near the crossover and leave 43 to 50 degrees.
     - margin at gain 2
     - The loop bench runs all five gains at every corner. The measured fb capacitance is 0.70 pF, because the pair's gate capacitance goes mostly to the tail, which follows the input. The gain-2 pole then lies at 24.8 MHz at the slow corner (fb_cap bench), 5.7 times the 4.4 MHz crossover (loop bench), so Rt stays at 32 kohm.
     - pm_all_gains row (lowest 67.4 degrees at gain 1, gain 2 at 71.1 degrees or more) and fb_cap row

Review of the first circuit
---------------------------

The first circuit was simulated at the typical, slow and fast corners and its operating points were read, and the revised plan was read again against DC sweeps of the kit's devices. The entries below are the faults found there. Their figures are from ``signoff sim`` runs of the benches named, on the extracted core where the row is judged on it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - At gain 4 with inp at vcm, the mirror's gm/Id was 9.1 /V at tt, 10.0 at slow and 8.0 at fast, an inversion coefficient of about 7, 10 and 6, where strong inversion is required. Its 1.25 pF on n1 put the mirror pole at 2.8 to 2.9 times the loop crossover, below the output pole at about 5 times, so the non-dominant pole was not the output pole.
     - requirement not met, with noise and offset affected
     - The sizing script sets the mirror to 12 um by 3 um for an inversion coefficient of at least 13.5 at every corner. amp_poles measures 12.7 at fast, 17.5 at tt and 26.2 at slow on the extracted core, with the slope factor taken from a weakly inverted replica. Cc follows from eq. 1.37 with a sigma of 3 at the fast corner, and the output pole measures 3.77 times the crossover there, with the mirror pole at 8.3 times.
     - mirror_inversion, output_pole and mirror_pole rows at every corner (amp_poles bench), pole positions in doc/poles.rst
   * - 14
     - A gain change closed the new tap before the old one opened. The rising select crossed avdd/2 about 3 ns after the core edge and the falling one about 11 ns after it, so both pass gates conducted for 3 to 4 ns at tt and slow, and a one-hot change whose falling bit leads decoded as gain 1 for a moment. tap_tb timed one tap alone and passed.
     - a 3.4 mV glitch at 16 to 1, and a false claim
     - Each tap driver holds its gate open while any other tap is selected, opens within 0.5 ns and closes about 10 ns after the last other select falls, all in the avdd domain. The shifter's select now falls in about 6 ns. No two gates conduct together, with 15.5 ns of margin or more at the locked corners and 12.0 ns at ss, -40 C, 3.6 V with dvdd at 1.08 V. While no gate conducts, fb floats and the output dips by 20 to 37 mV for about 60 ns at tt before it settles.
     - gain_bbm and gain_bbm_cold_high_avdd rows (gain_change bench on the whole macro, driven from the gain pins), ``make crossings`` with sf at the same supplies
   * - 15
     - M5 at the mirror's overdrive lost gm5, and Rc of 700 ohm typical fell to 670 ohm at bcs and 105 C, below 1/gm5 of 734 ohm, which put the zero in the right half-plane. The worst corner for gm5/gm1 moves to the cold one.
     - pm_gain1 margin
     - M5 is 50 um by 1 um with its Vgs matched to the mirror's at mid-rail, C1 is 0.28 pF, and Rc is 749 ohm against 1/gm5 of 734 ohm at fast (amp_poles, extracted core). Cc and Rc were checked at both extremes.
     - pm_gain1, pm_all_gains and core_pm_unity rows at every corner, on the extracted core
   * - 16
     - After the resizing the ladder caps the second stage near 30 dB at fast, so the DC gain could fall under 80 dB.
     - function margin
     - A first stage of 51 dB at fast (pair of 240 um, mirror L of 3 um), giving 80.5 dB with the ladder at fast.
     - a0_ladder, function and function_mismatch rows
   * - 17
     - The mirror's area is bounded by its pole, because at a fixed area strong inversion lowers gm3 and the pole with it.
     - margin, offset and noise
     - 36 um2 a device, which keeps the mirror pole at 8 times the crossover and the offset sigma under 1 mV.
     - mirror_pole, offset_sigma and noise_g16 rows
   * - 18
     - A differential-input shifter sees both inputs at 0 V without dvdd and powers up by mismatch, and the supply ramp was planned only as a run outside CI.
     - tap state and ipd at power-up
     - The shifter stays latch-free, and capacitors on its inner node and output hold every select and the enable under 0.05 V while avdd and then dvdd ramp. A supply-order bench on the whole macro runs in CI at every corner, and the avdd current after the ramps is 0.012 uA at fast.
     - power_up_sel, power_up_en and power_up_ipd rows (supply_order bench)
   * - 19
     - Device comments disagreed with the operating point (C1, the pair's gm/Id, Rc at fast).
     - documentation
     - Every figure beside a device of pga_amp is a measured one and names the amp_poles bench or the sizing script.
     - reading spice/pga_amp.spice against amp_poles
   * - 20
     - At gain 2, 2 Vpp and the slow corner the input peaks at vcm + 0.5 V, where the tail kept 0.20 V against a saturation voltage of 0.098 V, and its output resistance falls there.
     - the 2 Vpp figure at gain 2
     - The tail and pair keep their headroom after the resizing. The recorded run gives a margin of 0.112 V over the saturation voltage and THD of -98.1 dBc on the schematic.
     - ``make gain2-swing``, recorded in records/gain2_swing.txt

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

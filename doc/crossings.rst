Crossings
=========

The locked corners pair the slow devices with 3.0 V and -40 C and the fast devices with 3.6 V and 105 C. The supply and temperature ranges also allow the pairs below, and the level shifters are worst at the highest avdd with the lowest dvdd. ``make crossings`` runs the block benches and the func, wake, pd, gain_change and supply_order benches of the whole macro at these corners. It is not part of CI, and you run it by hand after a change to a block.

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - avdd
     - dvdd
     - temperature
     - resistors and capacitors
   * - cold_high
     - ss
     - 3.6 V
     - 1.08 V
     - -40 C
     - wcs
   * - sf_cold_high
     - slow NMOS, fast PMOS
     - 3.6 V
     - 1.08 V
     - -40 C
     - wcs
   * - hot_low
     - ff
     - 3.0 V
     - 1.08 V
     - 105 C
     - bcs
   * - fs_hot_low
     - fast NMOS, slow PMOS
     - 3.0 V
     - 1.08 V
     - 105 C
     - bcs
   * - slow_low_passives
     - ss
     - 3.0 V
     - 1.08 V
     - -40 C
     - bcs
   * - fast_high_passives
     - ff
     - 3.6 V
     - 1.32 V
     - 105 C
     - wcs

Results
-------

The figures below are from one run of ``make crossings``, with pga_amp simulated from its extraction and the other blocks from their schematics. Every row held at every crossing. The 1 Tohm node shunts of the configuration are included, so the currents err on the high side. The DC gain with the ladder has the least margin, 80.05 dB at hot_low and fs_hot_low, where the fast devices at 105 C meet the lowest supply.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - cold_high
     - sf_cold_high
     - hot_low
     - fs_hot_low
     - slow_low_passives
     - fast_high_passives
   * - function (%)
     - 0.5
     - 0.088
     - 0.087
     - 0.160
     - 0.160
     - 0.106
     - 0.133
   * - wake_g4 (us)
     - 5
     - 0.593
     - 0.581
     - 0.511
     - 0.535
     - 0.545
     - 0.577
   * - ipd (uA)
     - 1
     - 0.00225
     - 0.00243
     - 0.0856
     - 0.0121
     - 0.00188
     - 0.101
   * - a0_ladder (dB)
     - 80 at least
     - 85.17
     - 85.22
     - 80.05
     - 80.06
     - 83.61
     - 81.75
   * - tap_ron (ohm)
     - 500
     - 263
     - 195
     - 304
     - 353
     - 361
     - 237
   * - tap_break_before_make (ns)
     - 0 at least
     - 8.4
     - 7.6
     - 14.2
     - 15.7
     - 10.9
     - 11.5
   * - gain_bbm (ns)
     - 0 at least
     - 12.0
     - 11.4
     - 21.9
     - 23.5
     - 14.9
     - 18.3
   * - power_up_sel (V)
     - 0.2
     - 0.050
     - 0.056
     - 0.028
     - 0.027
     - 0.061
     - 0.023
   * - power_up_en (V)
     - 0.2
     - 0.046
     - 0.049
     - 0.029
     - 0.029
     - 0.054
     - 0.024
   * - power_up_ipd (uA)
     - 1
     - 0.0023
     - 0.0023
     - 0.0104
     - 0.0049
     - 0.0020
     - 0.0122
   * - shift_safe_current (nA)
     - 10
     - 0.065
     - 0.065
     - 0.44
     - 0.2
     - 0.054
     - 0.56
   * - fb_cap (pF)
     - 0.8
     - 0.716
     - 0.731
     - 0.698
     - 0.682
     - 0.695
     - 0.714
   * - ctrl_netlist (errors)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

The shifter's output after an avdd ramp without dvdd stayed below 0.2 uV at every crossing (shift_no_dvdd), and the gain_change bench at 3.6 V avdd (gain_bbm_cold_high_avdd) kept 11.4 ns of margin or more.

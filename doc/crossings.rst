Crossings
=========

The locked corners pair the slow devices with 3.0 V and -40 C and the fast devices with 3.6 V and 105 C. The supply and temperature ranges also allow the pairs below, and the level shifters are worst at the highest avdd with the lowest dvdd. ``make crossings`` runs the block benches and the func, wake and pd benches of the whole macro at these corners. It is not part of CI, and you run it by hand after a change to a block.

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

The figures below are from one run of ``make crossings`` on the schematic. Every row held at every crossing. The 1 Tohm node shunts of the configuration are included, so the currents err on the high side.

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
     - 0.064
     - 0.062
     - 0.119
     - 0.123
     - 0.074
     - 0.156
   * - wake_g4 (us)
     - 5
     - 0.747
     - 0.701
     - 0.729
     - 0.757
     - 0.677
     - 0.837
   * - ipd (uA)
     - 1
     - 0.0009
     - 0.0011
     - 0.083
     - 0.011
     - 0.0008
     - 0.098
   * - a0_ladder (dB)
     - 80 at least
     - 88.4
     - 88.5
     - 83.6
     - 83.6
     - 86.7
     - 85.3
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
     - 10.1
     - 9.5
     - 16.0
     - 17.9
     - 12.4
     - 12.8
   * - shift_safe_current (nA)
     - 10
     - 0.079
     - 0.080
     - 0.45
     - 0.22
     - 0.066
     - 0.57
   * - fb_cap (pF)
     - 0.8
     - 0.703
     - 0.721
     - 0.691
     - 0.673
     - 0.688
     - 0.703
   * - ctrl_netlist (errors)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

The shifter's output after an avdd ramp without dvdd stayed below 0.2 uV at every crossing (shift_no_dvdd).

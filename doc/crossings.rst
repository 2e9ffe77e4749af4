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

The figures below are from one run of ``make crossings`` on revision 2.0, with every analog block simulated from its extraction. The 1 Tohm node shunts of the configuration are included and add a little to the currents. Every row held at every crossing but one. The DC gain with the ladder falls to 79.95 dB at hot_low and 79.99 dB at fs_hot_low, where the fast devices at 105 C meet the lowest supply, against the project's budget of 80 dB. The gain error there is 0.162 %, against the specification's 0.5 %. The anti-saturation clamp costs 0.05 dB of it. The schematic gives 79.95 dB at hot_low, and 80.00 dB on a copy with xm12 removed (``signoff sim crossings/crossings.toml amp_tb --corner hot_low --schematic``), so the margin was thin before the clamp as well. The miss stands in signoff/pending.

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
     - 0.088
     - 0.162
     - 0.162
     - 0.106
     - 0.135
   * - wake_g4 (us)
     - 5
     - 0.597
     - 0.581
     - 0.525
     - 0.549
     - 0.549
     - 0.593
   * - ipd (uA, control logic without its pin buffers)
     - 1
     - 0.003
     - 0.003
     - 0.087
     - 0.013
     - 0.002
     - 0.103
   * - a0_ladder (dB)
     - 80 at least
     - 85.12
     - 85.18
     - 79.95
     - 79.99
     - 83.56
     - 81.64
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
     - 8.2
     - 7.5
     - 13.7
     - 14.9
     - 10.2
     - 11.5
   * - tap_wait (ns)
     - 0 at least
     - 5.6
     - 5.1
     - 11.9
     - 13.2
     - 8.1
     - 9.2
   * - gain_bbm (ns)
     - 0 at least
     - 11.5
     - 10.9
     - 21.1
     - 22.7
     - 14.1
     - 17.9
   * - rail_excursion (V)
     - 0.2
     - 0.112
     - 0.120
     - 0.120
     - 0.115
     - 0.103
     - 0.133
   * - power_up_sel (V)
     - 0.2
     - 0.063
     - 0.066
     - 0.033
     - 0.031
     - 0.077
     - 0.028
   * - power_up_en (V)
     - 0.2
     - 0.052
     - 0.052
     - 0.031
     - 0.031
     - 0.063
     - 0.026
   * - power_up_ipd (uA)
     - 1
     - 0.003
     - 0.003
     - 0.012
     - 0.006
     - 0.003
     - 0.015
   * - shift_safe_current (nA)
     - 10
     - 0.06
     - 0.06
     - 0.43
     - 0.20
     - 0.05
     - 0.55
   * - fb_cap (pF)
     - 0.8
     - 0.689
     - 0.702
     - 0.673
     - 0.659
     - 0.673
     - 0.685
   * - ctrl_netlist (errors)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

The shifter's output after an avdd ramp without dvdd stayed below 0.2 uV at every crossing (shift_no_dvdd), and the gain_change bench at 3.6 V avdd (gain_bbm_cold_high_avdd) kept 10.9 ns of margin or more.

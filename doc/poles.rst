Amplifier poles
===============

The amplifier is compensated so that the output pole lies at three times the unity-gain frequency or more at every corner, and the mirror pole well above the output pole. The table gives the measured positions on the extracted core, with the ladder at gain 1 and the 5 pF load, from ``signoff sim signoff/apatite_gain.toml amp_poles -j 3 --samples 0``.

The unity-gain frequency is that of the open-loop gain from inp with fb held at AC ground. The output pole is the middle root of the second stage's admittance determinant, whose elements are measured as a two-port between n2 and out ("Operational amplifiers", section 1.3, Fig. 1.6 and eq. 1.33). The mirror pole is the -3 dB corner of the impedance of n1.

.. list-table::
   :header-rows: 1

   * - corner
     - unity gain
     - output pole
     - ratio
     - mirror pole
     - ratio
     - C1
     - Cc
     - Rc
     - 1/gm5
   * - tt
     - 11.52 MHz
     - 46.3 MHz
     - 4.02
     - 103.4 MHz
     - 8.98
     - 0.280 pF
     - 4.43 pF
     - 819 ohm
     - 645 ohm
   * - slow
     - 12.42 MHz
     - 51.8 MHz
     - 4.17
     - 115.7 MHz
     - 9.32
     - 0.280 pF
     - 4.87 pF
     - 891 ohm
     - 585 ohm
   * - fast
     - 10.64 MHz
     - 40.1 MHz
     - 3.77
     - 88.7 MHz
     - 8.34
     - 0.281 pF
     - 3.99 pF
     - 749 ohm
     - 734 ohm

The sizing script places the output pole at exactly three times the unity-gain frequency at the fast corner by eq. 1.37. The measured ratio of 3.77 there is higher, because the script's estimate of C2 and C1 from the device tables is conservative. Rc stays above 1/gm5 at every corner, so the zero of eq. 1.33 stays in the left half-plane.

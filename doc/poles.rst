Amplifier poles
===============

The amplifier is compensated so that the output pole lies at three times the unity-gain frequency or more at every corner, and the mirror pole well above the output pole. The table gives the measured positions on the extracted core, with the ladder at gain 1 and the 5 pF load, from the amp_poles bench of the CI run named in the README.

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
     - 11.38 MHz
     - 45.7 MHz
     - 4.01
     - 102.4 MHz
     - 9.00
     - 0.287 pF
     - 4.43 pF
     - 819 ohm
     - 650 ohm
   * - slow
     - 12.28 MHz
     - 51.1 MHz
     - 4.16
     - 114.6 MHz
     - 9.33
     - 0.286 pF
     - 4.87 pF
     - 892 ohm
     - 590 ohm
   * - fast
     - 10.50 MHz
     - 39.5 MHz
     - 3.76
     - 87.6 MHz
     - 8.34
     - 0.288 pF
     - 3.99 pF
     - 750 ohm
     - 740 ohm

The sizing script places the output pole at exactly three times the unity-gain frequency at the fast corner by eq. 1.37. The measured ratio of 3.76 there is higher, because the script's estimate of C2 and C1 from the device tables is conservative. Rc stays above 1/gm5 at every corner, so the zero of eq. 1.33 stays in the left half-plane.

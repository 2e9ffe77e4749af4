Design failures
===============

Each failure met while the macro was built is kept here with its cause and fix.

Open-loop gain read 57 dB
   The first amp_tb run at the typical corner gave an A0 of 57 dB. The ladder's current returned through the 50 ohm vcm source, and the bench's input resistor tied inp to the same pin, so the bench closed a positive-feedback path from out to inp. A0 is now measured with the vcm source resistance set to 1 mohm, which gave 80.8 dB, and longer mirror and output devices (L of 4 um and 2 um) raised it to 84 to 88 dB.

Synthesis check without the cell library
   Yosys's check of the mapped control logic failed until the Liberty file was read with ``read_liberty -lib`` before it.

Wrong pin order from write_spice
   Yosys's ``write_spice`` wrote the cells' pins in its own order, which differs from the kit's SPICE subcircuits. The netlist is now written from Yosys's JSON by scripts/ctrl_spice.py, which takes each cell's pin order from the kit's SPICE file.

Standard cells missing in the simulation
   When the synthesised netlist was given only through the configuration's SPICE include, the tool did not supply the standard cells it names. The top level now includes build/pga_ctrl.spice itself.

Truncated THD record read as valid
   A record cut in the middle of a number was parsed without error, because the digits left still form a number, and Python's ``float`` accepted fields that ngspice never writes. The reader now requires a final line end, matches every field against ngspice's number format, and refuses NaN and infinity, each with a clear error.

Sample times rounded in the THD record
   ngspice prints time stamps with nine digits by default, so the check that samples are evenly spaced failed on a good record late in the run. The check now widens its tolerance by the rounding of the printed digits.

Gain codes split by interpolation residue
   The func record's expected gain, after ``linearize``, carried residues near 1e-10, so two levels of one code did not compare equal and the gain-1 code was reported with only one input level. The expected gain is now rounded before the plateaus are paired.

Operating point failed at -40 C
   The loop bench at the slow corner and the pd bench at 3.6 V, slow, failed their operating points, and the wake bench converged only by the transient fallback. With the control logic replaced by resistors the same decks converged at once, so the logic cells' transistors cause it, in active mode and in power-down alike. Every simulation now shunts each node with 1 Tohm, through the options of the sign-off configuration. The shunts add under 1 nA to the power-down current (0.0977 uA against 0.0968 uA in the pd bench at the fast corner), which errs on the high side.

Plotting package missing
   The spectrum plot of ``make sim`` failed on a fresh machine, because matplotlib was not in requirements.txt. It is listed there now.

meas in the noise and offset benches
   ngspice's ``meas`` works neither on a noise analysis nor on a difference vector such as ``v(out,vcm)``. The noise bench now reads the last point of a sweep that ends at 100 kHz and checks that it is 100 kHz, and the offset bench forms the difference with ``let`` first.

Tap break time measured the bench
   tap_tb first pulled 1 uA from 0.2 pF behind the opening gate, so the 20 ns it reported was the bench's own slew. The bench now pulls 20 uA from 0.1 pF, and the gate opens in about 3 ns.

Design failures
===============

Each failure met while designing, with its cause and the fix. Figures are from the schematic.

Filter
------

- Preset switch starved near 1 V. A plain 0.84/0.15 transmission gate reached 16 kOhm there,
  because body effect raises the NMOS threshold to 0.88 V, so preset settling took 12 ns against
  23 ns for R alone. Low-threshold devices at l = 0.35 um bring it to 2.6 ns.
- Preset settling misread. ``cross=last`` caught the step when PRESET opened and gave 30 ns. The
  measure is now limited to the window while PRESET is high.

Bias
----

- No headroom in the mirror. A standard PMOS needed 1.13 V of gate drive at 10 uA, leaving 0.45 V
  at MN2's drain. A low-threshold PMOS mirror leaves about 0.6 V.
- Slow start-up. With a 0.42/1 kick device and 1.8 pF of decoupling the current reached 1% only
  600 ns after the ramp. A 2/0.5 kick and 1 pF give 48 ns.
- Slow restart from standby. The sink's drain step coupled 3.5 mV into the decoupled VBN line and
  the current took about 120 ns to settle to 1%. A separate output diode branch gives 5 to 7 ns.
- False creep in the bias bench. Currents read through 0 V sources at steps up to 1 ns showed a 1%
  creep that halving the step removed (integration error). The bench reads currents across 1 kOhm
  sense resistors with a 50 ps maximum step.
- A resistor from VBN to VSS, tried to flatten the temperature drift, gave several operating
  points and was dropped.

Benches
-------

- In an ngspice control block ``>`` redirects output, so comparisons use ``gt``. Vectors of one
  analysis are gone after the next, so values are carried in variables.

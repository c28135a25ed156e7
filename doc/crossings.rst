Crossings
=========

Each block's shortest bench was run once, outside CI, where the specification's ranges cross the
corners: slow transistors cold, fast transistors hot at the low supply, and the kit's resistors
and capacitors at the extreme opposite to the transistors. Every figure is from the schematic.

Ring
----

The ``ring`` bench (ring and bias, with the preset voltage read from the bias block) was run with
``signoff sim signoff/chequad.toml ring`` at the corner shown and ``--at`` for the temperature and
supply. The two passive cases are the deck that sign-off wrote for the ss and ff corners, with the
kit's resistor and capacitor files swapped to the other extreme, run by ngspice with sign-off's
settings.

.. list-table::
   :header-rows: 1

   * - Case
     - ss, -40 C, 1.71 V
     - ff, 125 C, 1.71 V
     - ss, 125 C, 1.71 V, R and C low
     - ff, -40 C, 1.89 V, R and C high
     - Limit
   * - lowest frequency (MHz)
     - 214.0
     - 366.6
     - 270.4
     - 360.6
     - at most 500
   * - highest frequency (MHz)
     - 933.7
     - 1280.6
     - 938.3
     - 1581.9
     - at least 800
   * - smallest band overlap (%)
     - 55.5
     - 69.1
     - 74.1
     - 69.1
     - at least 15
   * - band reversals
     - 0
     - 0
     - 0
     - 0
     - 0
   * - band 63 at VPRESET (MHz)
     - 852.5
     - 1186.6
     - 855.9
     - 1490.5
     - at least 816
   * - band 0 at VPRESET (MHz)
     - 218.0
     - 381.4
     - 281.8
     - 372.5
     - at most 490
   * - smallest span (%)
     - 10.8
     - 11.7
     - 13.3
     - 9.4
     - at least 9
   * - largest top step (%)
     - 4.99
     - 3.83
     - 3.70
     - 2.96
     - at most 5
   * - VPRESET (V)
     - 0.808
     - 0.808
     - 0.808
     - 0.893
     -
   * - standby charge (fC)
     - 9.8
     - 12.8
     - 11.0
     - 13.2
     -

Every row holds in every case, so no case is kept as a row. Note that the top step at ss and
-40 C is 4.99%, at its limit. The wire ratio is judged at tt only.

Crossings
=========

Each block's shortest bench was run once, outside CI, where the specification's ranges cross the
sign-off corners: slow devices cold, fast devices hot at the low supply, and the resistors and
capacitors at the opposite extreme to the transistors. All figures are from the schematic.

Detector and pump
-----------------

The ``pfdcp`` bench (625 MHz, ICP code 4, VCTRL 0.85 V, 10 uA into IBIAS) and the ``hold`` bench
(800 MHz false-HOLD sweep, 500 MHz pump stop, stuck reference at 625 MHz) were run on the final
``pfd_cp``. Runs marked *signoff* are ``signoff sim signoff/chequad.toml BENCH --corner C --at
temp=T``; runs marked *scratch* are the same decks with the kit's corner files chosen by hand,
since the command sets no resistor or capacitor corner apart from the process.

.. list-table:: ``pfdcp`` bench
   :header-rows: 1

   * - Crossing
     - Run
     - slope_min_rel
     - dead zone (ps)
     - d (ps)
     - gain ratio
     - offset (ps)
     - blind / armed (ps)
     - hold_false
     - HOLD delay (ns)
     - ICP code 4 (uA)
   * - tt, 1.8 V, 27 C (reference)
     - signoff
     - 0.404
     - 0
     - 195.8
     - 2.09
     - -27.1
     - 0 / 0
     - 0
     - 1.671
     - 40.5
   * - ss, 1.71 V, 125 C (reference)
     - signoff
     - 0.446
     - 0
     - 269.7
     - 2.34
     - -39.2
     - 0 / 0
     - 0
     - 1.838
     - 39.6
   * - ss, 1.71 V, -40 C, res and cap high
     - signoff
     - 0.456
     - 0
     - 274.2
     - 2.22
     - -39.1
     - 0 / 0
     - 0
     - 1.826
     - 35.3
   * - ff, 1.71 V, 125 C, res and cap low
     - scratch
     - 0.571
     - 0
     - 172.4
     - 2.14
     - -33.1
     - 0 / 0
     - 0
     - 1.637
     - 43.2
   * - ss, 1.71 V, 125 C, res and cap low
     - scratch
     - 0.447
     - 0
     - 269.7
     - 2.31
     - -38.6
     - 0 / 0
     - 0
     - 1.838
     - 39.5
   * - ff, 1.89 V, -40 C, res and cap high
     - scratch
     - 0.467
     - 0
     - 149.8
     - 2.03
     - -19.6
     - 0 / 0
     - 0
     - 1.557
     - 41.8

.. list-table:: ``hold`` bench
   :header-rows: 1

   * - Crossing
     - Run
     - hold_false (800 MHz)
     - pump stop (ns, 500 MHz)
     - stuck high (fC)
     - stuck low (fC)
   * - ss, 1.71 V, 125 C (reference)
     - signoff
     - 0
     - 1.942
     - 0.029
     - -55.2
   * - ss, 1.71 V, -40 C, res and cap high
     - signoff
     - 0
     - 1.937
     - 0.017
     - -50.2
   * - ff, 1.71 V, 125 C, res and cap low
     - scratch
     - 0
     - 1.827
     - 0.041
     - -57.2
   * - ss, 1.71 V, 125 C, res and cap low
     - scratch
     - 0
     - 1.942
     - 0.037
     - -55.2
   * - ff, 1.89 V, -40 C, res and cap high
     - scratch
     - 0
     - 1.766
     - 0.017
     - -55.2

The ``bias`` deck, with the pump's low-threshold input diode at IB_CP, gave 119 mV of headroom
above the sink's 1% compliance point at ss, -40 C (port 0.843 V, compliance 0.724 V) and 279 mV
at ss, 125 C (signoff). Note that the bias current itself is 6.5 uA at ss, -40 C against
10.0 uA at ss, 125 C in the same runs, so the pump delivers less there.

Every row of the detector and pump held at these crossings; none needed a mend.

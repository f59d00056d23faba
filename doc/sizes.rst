.. ----------------------------------------------------------------------
.. sizes.rst
.. array over unit sizes, written by make sweep
.. ----------------------------------------------------------------------

=====================
Array over unit sizes
=====================

The current-source array of dac10 is built by the library with dac10's
groups on its 16 x 16 grid, with guard ring and routing, at every unit
size of a sweep of the pfet_g5v0d10v5 over its legal range, and each
build goes through DRC and LVS against the netlist that the library
writes of the same drawing. Every figure comes from ``make sweep`` at
commit 07fc534 plus uncommitted changes, two sign-off runs at a time.

A site holds two rows of two units, and the met3 trunks of its column
run over it. Where a short unit leaves a column fewer lanes than it has
branches, the router widens the site pitch to the smallest that holds
them before the guard ring is drawn, and the pitch column gives the
routed pitch with the drawn one in parentheses. The two sizes at the
ends of the sweep are also signed off in CI, with extraction, as cells
of the dac10 configuration.

1. Results
==========

The sizes and their results are listed in the following table.

.. list-table:: array sizes
   :header-rows: 1
   :widths: 6 6 12 9 9 9 6 6 37

   * - W (um)
     - L (um)
     - Site pitch (um)
     - Width (um)
     - Height (um)
     - Area (um2)
     - DRC
     - LVS
     - Run time and findings
   * - 0.42
     - 0.5
     - 13.890 (3.405)
     - 243.12
     - 132.34
     - 32,175
     - pass
     - pass
     - 17 s
   * - 0.42
     - 1
     - 13.890 (4.390)
     - 244.11
     - 132.34
     - 32,306
     - pass
     - pass
     - 17 s
   * - 0.42
     - 6.03
     - 14.450
     - 263.69
     - 132.34
     - 34,897
     - pass
     - pass
     - 29 s
   * - 0.42
     - 12
     - 26.390
     - 478.61
     - 132.34
     - 63,339
     - pass
     - pass
     - 36 s
   * - 0.42
     - 20
     - 42.390
     - 766.61
     - 132.34
     - 101,453
     - pass
     - pass
     - 53 s
   * - 1.005
     - 0.5
     - 13.890 (3.405)
     - 243.12
     - 153.40
     - 37,295
     - pass
     - pass
     - 22 s
   * - 1.005
     - 1
     - 13.890 (4.390)
     - 244.11
     - 153.40
     - 37,446
     - pass
     - pass
     - 19 s
   * - 1.005
     - 6.03
     - 14.450
     - 263.69
     - 153.40
     - 40,450
     - pass
     - pass
     - 28 s
   * - 1.005
     - 12
     - 26.390
     - 478.61
     - 153.40
     - 73,419
     - pass
     - pass
     - 46 s
   * - 1.005
     - 20
     - 42.390
     - 766.61
     - 153.40
     - 117,598
     - pass
     - pass
     - 49 s
   * - 2
     - 0.5
     - 13.890 (3.405)
     - 243.12
     - 189.22
     - 46,004
     - pass
     - pass
     - 18 s
   * - 2
     - 1
     - 13.890 (4.390)
     - 244.11
     - 189.22
     - 46,190
     - pass
     - pass
     - 25 s
   * - 2
     - 6.03
     - 14.450
     - 263.69
     - 189.22
     - 49,895
     - pass
     - pass
     - 33 s
   * - 2
     - 12
     - 26.390
     - 478.61
     - 189.22
     - 90,563
     - pass
     - pass
     - 37 s
   * - 2
     - 20
     - 42.390
     - 766.61
     - 189.22
     - 145,058
     - pass
     - pass
     - 61 s
   * - 5
     - 0.5
     - 13.890 (3.405)
     - 243.12
     - 297.22
     - 72,262
     - pass
     - pass
     - 33 s
   * - 5
     - 1
     - 13.890 (4.390)
     - 244.11
     - 297.22
     - 72,554
     - pass
     - pass
     - 38 s
   * - 5
     - 6.03
     - 14.450
     - 263.69
     - 297.22
     - 78,374
     - pass
     - pass
     - 39 s
   * - 5
     - 12
     - 26.390
     - 478.61
     - 297.22
     - 142,252
     - pass
     - pass
     - 55 s
   * - 5
     - 20
     - 42.390
     - 766.61
     - 297.22
     - 227,852
     - pass
     - pass
     - 73 s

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
commit 4a2ba67, two sign-off runs at a time.

1. Results
==========

The sizes and their results are listed in the following table.

.. list-table:: array sizes
   :header-rows: 1
   :widths: 7 7 10 10 10 7 7 42

   * - W (um)
     - L (um)
     - Width (um)
     - Height (um)
     - Area (um2)
     - DRC
     - LVS
     - Run time and findings
   * - 0.42
     - 0.5
     - 
     - 
     - 
     - refused
     - refused
     - column 0 needs 15 trunks and its sites offer 3 met3 lanes
   * - 0.42
     - 1
     - 
     - 
     - 
     - refused
     - refused
     - column 0 needs 15 trunks and its sites offer 5 met3 lanes
   * - 0.42
     - 6.03
     - 263.69
     - 132.34
     - 34,897
     - pass
     - pass
     - 15 s
   * - 0.42
     - 12
     - 478.61
     - 132.34
     - 63,339
     - pass
     - pass
     - 19 s
   * - 0.42
     - 20
     - 766.61
     - 132.34
     - 101,453
     - pass
     - pass
     - 28 s
   * - 1.005
     - 0.5
     - 
     - 
     - 
     - refused
     - refused
     - column 0 needs 15 trunks and its sites offer 3 met3 lanes
   * - 1.005
     - 1
     - 
     - 
     - 
     - refused
     - refused
     - column 0 needs 15 trunks and its sites offer 5 met3 lanes
   * - 1.005
     - 6.03
     - 263.69
     - 153.40
     - 40,450
     - pass
     - pass
     - 15 s
   * - 1.005
     - 12
     - 478.61
     - 153.40
     - 73,419
     - pass
     - pass
     - 21 s
   * - 1.005
     - 20
     - 766.61
     - 153.40
     - 117,598
     - pass
     - pass
     - 29 s
   * - 2
     - 0.5
     - 
     - 
     - 
     - refused
     - refused
     - column 0 needs 15 trunks and its sites offer 3 met3 lanes
   * - 2
     - 1
     - 
     - 
     - 
     - refused
     - refused
     - column 0 needs 15 trunks and its sites offer 5 met3 lanes
   * - 2
     - 6.03
     - 263.69
     - 189.22
     - 49,895
     - pass
     - pass
     - 14 s
   * - 2
     - 12
     - 478.61
     - 189.22
     - 90,563
     - pass
     - pass
     - 16 s
   * - 2
     - 20
     - 766.61
     - 189.22
     - 145,058
     - pass
     - pass
     - 25 s
   * - 5
     - 0.5
     - 
     - 
     - 
     - refused
     - refused
     - column 0 needs 15 trunks and its sites offer 3 met3 lanes
   * - 5
     - 1
     - 
     - 
     - 
     - refused
     - refused
     - column 0 needs 15 trunks and its sites offer 5 met3 lanes
   * - 5
     - 6.03
     - 263.69
     - 297.22
     - 78,374
     - pass
     - pass
     - 17 s
   * - 5
     - 12
     - 478.61
     - 297.22
     - 142,252
     - pass
     - pass
     - 20 s
   * - 5
     - 20
     - 766.61
     - 297.22
     - 227,852
     - pass
     - pass
     - 25 s

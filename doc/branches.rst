.. ----------------------------------------------------------------------
.. branches.rst
.. branch nets of the binary cells, written by make branch-report
.. ----------------------------------------------------------------------

=====================
dac10 binary branches
=====================

Each binary branch has its own cascode and switch pair (sw_bit0 to
sw_bit3), sized to the current density of the thermometer cell sw_cell,
so that its branch net sits where a thermometer branch net sits and M1's
output conductance gives every unit the same current. Below the least
width of 0.42 um the length grows instead, which keeps the density but
not the exact shape of the cascode.

Every figure comes from ``make branch-report`` at commit 2de081f. It
runs one operating point of the schematics of dac10_bias, one
thermometer branch (four cs_quarter cells and sw_cell) and the four
binary branches (1, 2, 4 and 8 M1 units with their cells) at tt, 27 C
and 3.3 V, with every output held at 0.256 V and IREF an ideal 16 uA.

The thermometer branch net sits at 2.4612 V. The following table gives
the branch net of every binary branch, its offset from that of the
thermometer branch, and the weight error in LSB against its ideal
weight, simulated and by hand from the offset through M1's output
conductance (2.30 % of its current per volt).

.. list-table:: Binary branch nets (commit 2de081f)
   :header-rows: 1
   :widths: 12 10 14 14 16 16

   * - Branch
     - Units
     - Net (V)
     - Offset (mV)
     - Error (LSB)
     - Hand (LSB)
   * - bit 0
     - 1
     - 2.4078
     - -53.5
     - +0.00115
     - +0.00123
   * - bit 1
     - 2
     - 2.4172
     - -44.1
     - +0.00191
     - +0.00203
   * - bit 2
     - 4
     - 2.4448
     - -16.4
     - +0.00146
     - +0.00151
   * - bit 3
     - 8
     - 2.4612
     - +0.0
     - -0.00002
     - -0.00000

The simulated error also holds the mismatch-free difference of the
units' own surroundings, which the hand figure leaves out.

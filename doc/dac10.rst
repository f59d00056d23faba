.. ----------------------------------------------------------------------
.. dac10.rst
.. dac10 datasheet start, written by make dac10-report
.. ----------------------------------------------------------------------

=====
dac10
=====

dac10 is the analog core of a 10-bit segmented current-steering DAC with
a 1 uA LSB on a 3.3 V supply, drawn in SKY130 thick-oxide devices. Its
1023 current-source units of dac10_array feed 63 thermometer branches of
16 units and four binary bits of 1, 2, 4 and 8 units. Each branch has a
cascode and a switch pair in the switch region below the array, and
dac10_bias on the left generates the source gate voltage VBP and the
cascode gate voltage VBC from a 16 uA reference current. Full scale is
1.023 mA into IOUTP with every branch steered there. The block measures
385.07 um by 217.75 um.

The figures of section 4 come from ``signoff run signoff/dac10.toml``
and the rest from ``make dac10-report``, both at commit 8342e10. The
report reads the values that the sign-off run left, and runs the dc,
headroom and weight benches at tt through ``signoff sim`` for the checks
of section 5.

1. Ports
========

The ports of dac10 are listed in the following table. Every port is a
pin on metal in the top cell, at the cell edge.

.. list-table:: dac10 ports
   :header-rows: 1
   :widths: 18 12 20 50

   * - Port
     - Direction
     - Pin
     - Description
   * - VDD
     - supply
     - met4, upper edge
     - 3.3 V nominal, on a strap over the array that feeds both sides of its grid
   * - VSS
     - supply
     - met1, lower edge
     - ground, the substrate ring and the bias sink
   * - IREF
     - input
     - met3, lower edge
     - 16 uA reference current, sunk by the next stage
   * - IOUTP, IOUTN
     - output
     - met3, lower edge
     - differential current outputs
   * - SWP0 to SWP66
     - input
     - met3, lower edge
     - gate of the switch to IOUTP, low steers the branch to IOUTP
   * - SWN0 to SWN66
     - input
     - met3, lower edge
     - gate of the switch to IOUTN

Branches 0 to 62 are the thermometer branches and 63 to 66 the bits 0 to
3.

2. Floorplan
============

The layout is shown in the following picture, drawn from the built GDS
(nwell grey, diffusion green, poly red, met1 blue, met2 pink, met3 cyan,
met4 orange).

.. image:: dac10.png
   :width: 100%

dac10_array sits at the top with its 67 branch pins on its lower edge.
Below it a fan-out channel of 10 met2 tracks over a met1 VDD plane
brings the branch nets to 34 columns of switch cells in two rows, branch
2c in the upper row of column c and 2c + 1 below it. The cells are drawn
cascode up. A branch net of the upper row drops straight onto its
cascode source, and one of the lower row runs down the gap beside its
column over a met1 VDD shield. Below each row the two met2 output trunks
run over a met1 VSS shield and join at the right end, and the gate lines
run down on met3 to the lower edge. A ptap ring tied to VSS closes
around the switch region, which measures 259.59 um by 48.16 um in its
ring. dac10_bias is mirrored so that its VBP, VBC and IREF trunks face
the array. VBP runs below the array edge to the array pin, and VBC along
each row to every cascode gate.

The branch nets from the array pins to the cells measure 3224.8 um in
all, from 16.9 um to 77.2 um each. The longest are those of the pins
that the array crowds at its ends, where the channel spreads ten pins in
about 13 um over five columns of about 37 um.

The cells of dac10 and their sizes are listed in the following table.

.. list-table:: dac10 cell sizes
   :header-rows: 1
   :widths: 36 20 20 20

   * - Cell
     - Width (um)
     - Height (um)
     - Area (um2)
   * - dac10
     - 385.070
     - 217.755
     - 83,851
   * - dac10_array
     - 263.690
     - 153.400
     - 40,450
   * - dac10_bias
     - 116.945
     - 96.540
     - 11,290
   * - sw_cell
     - 5.705
     - 9.035
     - 52
   * - sw_bit0
     - 6.470
     - 6.875
     - 44
   * - sw_bit1
     - 4.790
     - 6.955
     - 33
   * - sw_bit2
     - 4.110
     - 7.535
     - 31
   * - sw_bit3
     - 4.110
     - 9.035
     - 37
   * - switch region, in its ring
     - 259.590
     - 48.155
     - 12,501

3. Binary branches
==================

The binary cells run their cascode and switch at the current density of
the thermometer cell where the least width allows, and at a longer L
below it. Their branch nets therefore sit near those of the thermometer
branches. The following table gives the branch net of each bit at tt, 27
C and 3.3 V, from the dc run on the rc extraction, beside the mean of
the 63 thermometer branch nets (2.3787 V, 2.3783 V to 2.3792 V). The
weight error is the change of the bit current through the output
conductance of its M1 units at that voltage, over one LSB.

.. list-table:: binary branch nets
   :header-rows: 1
   :widths: 14 10 20 28 24

   * - Branch
     - Units
     - Branch net (V)
     - Against thermometer (mV)
     - Weight error (LSB)
   * - bit 0
     - 1
     - 2.4128
     - +34.1
     - -0.00070
   * - bit 1
     - 2
     - 2.3182
     - -60.6
     - +0.00212
   * - bit 2
     - 4
     - 2.3414
     - -37.4
     - +0.00270
   * - bit 3
     - 8
     - 2.3785
     - -0.2
     - +0.00004

4. Full scale and supply current
================================

The dc bench steers every branch to IOUTP, loads IOUTP and IOUTN with
250 ohm each and sinks IREF with 16 uA in parallel with 62.5 Mohm and 50
fF. The full_scale row is judged at each corner at 3.0, 3.3 and 3.6 V
and at -40, 27 and 125 C, the supply_current row at 3.3 V and the
dc_margin row (the smallest VDS - VDSAT of M1, the cascode and the on
switch over the 67 branches) at the same nine points as full scale. The
figures of the rc extraction of dac10 are listed in the following table.

.. list-table:: dac10 dc figures
   :header-rows: 1
   :widths: 12 30 30 28

   * - Corner
     - Full scale (mA)
     - Supply current at 3.3 V (mA)
     - Smallest margin (V)
   * - tt
     - 1.0132 to 1.0215
     - 1.0496
     - 0.251
   * - ss
     - 1.0125 to 1.0209
     - 1.0453
     - 0.155
   * - ff
     - 1.0140 to 1.0222
     - 1.0539
     - 0.314
   * - sf
     - 1.0117 to 1.0202
     - 1.0518
     - 0.176
   * - fs
     - 1.0148 to 1.0229
     - 1.0476
     - 0.276

The limits are 0.9207 mA to 1.1253 mA of full scale, at most 1.3 mA of
supply current and a margin of at least 0.1 V.

5. Checks
=========

At tt, 27 C and 3.3 V the supply current is 1.0496 mA. The current into
IOUTP (1.0174 mA), the leakage of the off switches into IOUTN (0.000
uA), the current of dac10_bias from the headroom bench (16.17 uA) and
IREF (16 uA) add up to 1.0496 mA, +0.03 uA away. A missing bias or
reference current would show as 16 uA.

The weight bench holds every branch pin of dac10_array 1.0 V below VDD
and sums 1.0136 mA of branch current at a reference VSG of 1.5634 V,
against a VSG of 1.5651 V of VBP in the dc run. Full scale is +0.37 %
off that sum, where a thermometer branch counted twice or left out would
move it by 1.56 %. By hand, 0.3 % a millivolt of VSG and an output
conductance of 1.92 % a volt of M1 (from the replica of branch 0) over
the -0.079 V by which the branch nets of the dc run (0.921 V below VDD)
differ from the weight bench's give +0.36 %.

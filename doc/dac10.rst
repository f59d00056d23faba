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
385.07 um by 225.75 um.

The figures of sections 4 and 6 by corner come from ``signoff run
signoff/dac10.toml`` at commit 0c1ad12 and the rest from ``make
dac10-report`` at commit afb898d, whose layout and bench inputs are
those of the sign-off run. The report reads the values that the sign-off
run left, and runs the dc, headroom, weight and psrr benches at tt
through ``signoff sim`` for the checks of sections 5 and 6.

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

SWPk and SWNk must never be high together, at reset, in standby or
during a transition. With both switches of a branch off, its branch net
rises towards VDD, and on the next code the array pulls VBP through its
gate-drain capacitance, so full scale reads far too high until VBP has
settled through its filter.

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
around the switch region, which measures 259.59 um by 56.16 um in its
ring. dac10_bias is mirrored so that its VBP, VBC and IREF trunks face
the array. VBP runs below the array edge to the array pin, and VBC along
each row to every cascode gate.

The branch nets from the array pins to the cells measure 3491.3 um in
all, from 19.4 um to 82.7 um each. The longest are those of the pins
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
     - 225.755
     - 86,931
   * - dac10_array
     - 263.690
     - 153.400
     - 40,450
   * - dac10_bias
     - 116.945
     - 201.260
     - 23,536
   * - sw_cell
     - 5.705
     - 11.035
     - 63
   * - sw_bit0
     - 6.470
     - 6.955
     - 45
   * - sw_bit1
     - 4.790
     - 7.455
     - 36
   * - sw_bit2
     - 4.110
     - 8.535
     - 35
   * - sw_bit3
     - 4.110
     - 11.035
     - 45
   * - switch region, in its ring
     - 259.590
     - 56.155
     - 14,577

3. Binary branches
==================

The binary cells run their cascode and switch at the current density of
the thermometer cell where the least width allows, and at a longer L
below it. Their branch nets therefore sit near those of the thermometer
branches. The following table gives the branch net of each bit at tt, 27
C and 3.3 V, from the dc run on the rc extraction, beside the mean of
the 63 thermometer branch nets (2.4601 V, 2.4584 V to 2.4605 V). The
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
     - 2.4058
     - -54.2
     - +0.00110
   * - bit 1
     - 2
     - 2.4151
     - -45.0
     - +0.00186
   * - bit 2
     - 4
     - 2.4433
     - -16.8
     - +0.00148
   * - bit 3
     - 8
     - 2.4599
     - -0.2
     - +0.00003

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
     - 1.0112 to 1.0197
     - 1.0477
     - 0.254
   * - ss
     - 1.0108 to 1.0194
     - 1.0435
     - 0.175
   * - ff
     - 1.0116 to 1.0201
     - 1.0519
     - 0.251
   * - sf
     - 1.0100 to 1.0187
     - 1.0504
     - 0.201
   * - fs
     - 1.0124 to 1.0209
     - 1.0451
     - 0.259

The limits are 0.9207 mA to 1.1253 mA of full scale, at most 1.3 mA of
supply current and a margin of at least 0.1 V.

5. Checks
=========

At tt, 27 C and 3.3 V the supply current is 1.0477 mA. The current into
IOUTP (1.0155 mA), the leakage of the off switches into IOUTN (0.000
uA), the current of dac10_bias from the headroom bench (16.16 uA) and
IREF (16 uA) add up to 1.0477 mA, +0.04 uA away. A missing bias or
reference current would show as 16 uA.

The weight bench holds every branch pin of dac10_array 1.0 V below VDD
and sums 1.0136 mA of branch current at a reference VSG of 1.5634 V,
against a VSG of 1.5651 V of VBP in the dc run. Full scale is +0.19 %
off that sum, where a thermometer branch counted twice or left out would
move it by 1.56 %. By hand, 0.3 % a millivolt of VSG and an output
conductance of 2.30 % a volt of M1 (from the replica of branch 0) over
the -0.160 V by which the branch nets of the dc run (0.840 V below VDD)
differ from the weight bench's give +0.14 %.

6. Supply rejection
===================

The psrr bench steers every branch to IOUTP, puts 1 V of AC on VDD and
on every high switch gate, because a driver's high output follows its
supply, and holds the low gates on VSS. The outputs and IREF are loaded
as in the dc bench. The psrr row asks for 46 dB or more at 1 MHz, -20
log10 of the IOUTP ripple over full scale for 1 V on VDD, at every
corner at 3.3 V. The figures of the rc extraction of dac10 from the
sign-off run are listed in the following table.

.. list-table:: dac10 psrr
   :header-rows: 1
   :widths: 20 30 20

   * - Corner
     - PSRR at 1 MHz (dB)
     - Row
   * - tt
     - 47.73
     - met
   * - ss
     - 47.33
     - met
   * - ff
     - 48.01
     - met
   * - sf
     - 47.47
     - met
   * - fs
     - 47.58
     - met

The first layout of dac10 missed the row at every corner. A rerun at tt
with each path taken out found VBP the largest path (0.73 % a volt),
because the branch nets followed VDD to only 0.95 and carried their
error into VBP through the gate-drain and wiring capacitance of the
array (559 fF of wiring alone), and VBC next (0.29 %), because it
followed VDD to only 0.977 and the cascode passed its error and its own
drain swing on to the branch nets. The fixes therefore go at the branch
nets' tracking and at the ratio of VBP's and VBC's decoupling to that
coupling, one at a time. Each attempt is listed in the following table
with its rejection in dB at the five corners, from ``signoff sim
signoff/dac10.toml psrr``, the first three on trees of commit e8c9576
with the change made and the fourth at commit cf00b81.

.. list-table:: psrr attempts
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Change
     - tt
     - ss
     - ff
     - sf
     - fs
   * - none, the layout of commit e8c9576
     - 41.21
     - 40.72
     - 41.70
     - 41.83
     - 40.09
   * - 1. cascode L = 1 um at the same W/L a finger, in every cell and in MB
     - 43.57
     - 42.91
     - 44.12
     - 43.81
     - 42.91
   * - 2. as 1, with the VBC decoupling doubled to 80 capacitors
     - 46.23
     - 45.75
     - 46.58
     - 46.05
     - 45.94
   * - 3. as 2, with 44 VBP capacitors and the VBP resistor cut to 7 segments (1.39 Mohm)
     - 47.69
     - 47.26
     - 48.00
     - 47.54
     - 47.46
   * - 4. as 2, with 24 VBP capacitors on the 10-segment resistor and 100 VBC capacitors
     - 47.73
     - 47.33
     - 48.02
     - 47.47
     - 47.58

Attempt 3 met the row but cut the resistor under the plan's 1.2 Mohm at
the kit's low sheet and 125 C (0.94 Mohm by the model's temperature
terms), and a rerun with the resistor scaled showed that the cut bought
start-up time and no rejection, because at 1 MHz the capacitors set the
impedance of VBP. Attempt 4 is the design. Its resistor keeps 1.34 Mohm
at the low sheet and 125 C, fewer VBP capacitors hold the start-up, and
more VBC capacitors make up the rejection. The bias_start row is met at
253.8 us at its slowest corner against 300 us.

At tt the IOUTP ripple is 0.411 % of full scale a volt. Each path of
plan section 3.6 that a rerun can take out is listed in the following
table, as the difference between the full run and the run without it, in
% of full scale a volt. The share along the whole ripple is negative
where a path cancels part of it. The gate path has the high gates on a
quiet source at the same level. The VBP and VBC paths force those nodes
with ideal sources from VDD at their operating point. The sink path
leaves out the 62.5 Mohm and 50 fF of the IREF sink, and the branch-net
path removes every capacitor between a branch net and VSS from the
extracted netlist.

.. list-table:: psrr paths at tt
   :header-rows: 1
   :widths: 46 16 22 16

   * - Path
     - Size (%/V)
     - Along the ripple (%/V)
     - Budget (%/V)
   * - off switch gates held at VDD by the drivers
     - 0.166
     - +0.115
     - 0.11
   * - VBP and VBC ripple against VDD, both taken ideal
     - 0.267
     - +0.221
     - 
   * - VBP ripple against VDD
     - 0.246
     - +0.187
     - 0.03
   * - VBC ripple against VDD, through the branch nets
     - 0.132
     - +0.103
     - 
   * - IREF sink, 62.5 Mohm and 50 fF
     - 0.016
     - +0.012
     - 0.02
   * - branch-net wire capacitance to VSS
     - 0.081
     - -0.058
     - 0.04

The separate paths other than the joint VBP and VBC line add up to 0.408
% a volt against the whole 0.411 %. They are not independent, because
the branch nets carry the VBC error into VBP through their capacitance
to it, so the joint line is not the sum of its two parts. The VBP line
stands well over its budget, which counted capacitance of VBP to VSS
only and not the array's coupling of VBP to the branch nets, while the
whole stays under the 0.45 % a volt that the budget sums to.

One branch of benches/offgate_ripple.sp, run with the cascode and switch
sizes of sw_cell, gives an off-gate path of 17.08 nA a volt. Scaled by
63.94 branches (the binary switches worth 15/16 of one) that is 1092 nA.
The extracted block adds 61.6 fF of wiring from the high gates to IOUTP
and the common nodes, 387 nA at 1 MHz, which the probe has not. The
core's off-gate path of 1689 nA is 1.14 times the sum.

The rejection at tt from 10 kHz to 100 MHz is shown in the following
picture, with the row's limit dashed and 1 MHz dotted.

.. image:: dac10_psrr.png
   :width: 80%

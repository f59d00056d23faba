.. ----------------------------------------------------------------------
.. bias.rst
.. dac10_bias report, written by make bias-report
.. ----------------------------------------------------------------------

==========
dac10 bias
==========

dac10_bias generates the two gate voltages of the dac10 branches from
the 16 uA reference current that the next stage sinks from IREF. Both
are referred to VDD. VBP is the gate of a diode of 16 M1 units, reached
through a 2 Mohm poly resistor and decoupled to VDD, so supply ripple
leaves every M1 gate-source voltage alone. VBC holds the cascode gates a
drop X below VDD that keeps M1, the cascode and the on switch in
saturation at every corner.

Every figure of this report comes from ``make bias-report`` at commit
39a0ae4. It runs the headroom and startup benches of the sign-off
configuration on the rc extraction of the built cells through ``signoff
sim``, and one ngspice deck on the schematics for the replica check of
section 5. The verdict of ``signoff run`` is not part of it.

1. Circuit
==========

The reference diode and the bias source MP share one PMOS mirror of M1
units, so MP carries half of IREF into an NMOS mirror that sinks the
same 8 uA from the VBC stack. The stack is a self-cascode. MB is one
finger of the cascode M2 at the current density of a branch,
diode-connected, with its source at the level of a branch net and its
body on VDD as M2 has. MA is two M1 units with their gate on VBC, so
they sit in triode, and their drop follows the saturation voltage of M1
over temperature, because both grow as the mobility falls. The branch
net therefore sits one MA drop below VDD. MP takes its gate from the
reference node rather than VBP, because its gate-drain capacitance to
the VSS-referred mirror node would otherwise load VBP.

The devices of dac10_bias are listed in the following table.

.. list-table:: dac10_bias devices
   :header-rows: 1
   :widths: 10 20 40 30

   * - Device
     - Type
     - Size
     - Role
   * - REF
     - pfet_g5v0d10v5
     - 16 units, W = 1.005 um, L = 6.03 um
     - IREF diode
   * - MP
     - pfet_g5v0d10v5
     - 8 units, W = 1.005 um, L = 6.03 um
     - 8 uA into the NMOS mirror
   * - R
     - res_xhigh_po_0p35
     - 10 segments, l = 27 um, over a VDD well
     - IREF to VBP
   * - N1, N2
     - nfet_g5v0d10v5
     - 4 fingers each, W = 5 um, L = 4 um
     - VBC sink, 1:1
   * - MB
     - pfet_g5v0d10v5
     - W = 2 um, L = 0.5 um
     - replica of one cascode finger
   * - MA
     - pfet_g5v0d10v5
     - 2 units, W = 1.005 um, L = 6.03 um
     - triode drop, gate on VBC
   * - CP
     - pfet_g5v0d10v5
     - 4 x W = 10 um, L = 10 um
     - VBP to VDD
   * - CC
     - pfet_g5v0d10v5
     - 40 x W = 10 um, L = 10 um
     - VBC to VDD

2. Headroom
===========

The headroom bench drives one thermometer branch (four cs_quarter cells
and one sw_cell, switch pair W = 2 um) from dac10_bias into 250 ohm,
with IREF sunk by 16 uA in parallel with 62.5 Mohm and 50 fF. Each
margin is VDS - VDSAT, the VDSAT taken from a replica device placed in
the deck at the node voltages of the extracted block. The branch_margin
row asks at least 0.1 V at every corner, at 3.0 and 3.6 V and at -40 and
125 C. The bias_current row asks at most 50 uA besides IREF.

The margins are given in the following table (signoff sim
signoff/dac10.toml headroom --corner tt,ss,ff,sf,fs --out
build/bias_report/headroom).

.. list-table:: Saturation margins (commit 39a0ae4)
   :header-rows: 1
   :widths: 8 8 8 8 8 8 8 8 10 10

   * - Corner
     - Temp (C)
     - VDD (V)
     - M1 (V)
     - M2 (V)
     - Switch (V)
     - Least
     - X (V)
     - Branch (uA)
     - Bias (uA)
   * - tt
     - 27
     - 3.3
     - 0.402
     - 0.843
     - 0.893
     - M1
     - 2.312
     - 15.91
     - 16.17
   * - tt
     - -40
     - 3.0
     - 0.329
     - 0.670
     - 1.023
     - M1
     - 2.220
     - 15.84
     - 16.08
   * - tt
     - -40
     - 3.6
     - 0.353
     - 1.252
     - 1.023
     - M1
     - 2.228
     - 15.87
     - 16.24
   * - tt
     - 125
     - 3.0
     - 0.469
     - 0.416
     - 0.704
     - M2
     - 2.401
     - 15.96
     - 16.09
   * - tt
     - 125
     - 3.6
     - 0.500
     - 0.995
     - 0.704
     - M1
     - 2.413
     - 15.97
     - 16.25
   * - ss
     - -40
     - 3.0
     - 0.319
     - 0.582
     - 1.089
     - M1
     - 2.295
     - 15.83
     - 16.05
   * - ss
     - -40
     - 3.6
     - 0.343
     - 1.166
     - 1.089
     - M1
     - 2.303
     - 15.85
     - 16.22
   * - ss
     - 125
     - 3.0
     - 0.460
     - 0.310
     - 0.766
     - M2
     - 2.488
     - 15.95
     - 16.05
   * - ss
     - 125
     - 3.6
     - 0.493
     - 0.889
     - 0.766
     - M1
     - 2.502
     - 15.96
     - 16.22
   * - ff
     - 125
     - 3.6
     - 0.509
     - 1.096
     - 0.642
     - M1
     - 2.327
     - 15.98
     - 16.27
   * - ff
     - -40
     - 3.0
     - 0.341
     - 0.754
     - 0.957
     - M1
     - 2.148
     - 15.86
     - 16.11
   * - ff
     - -40
     - 3.6
     - 0.365
     - 1.335
     - 0.957
     - M1
     - 2.155
     - 15.87
     - 16.27
   * - ff
     - 125
     - 3.0
     - 0.479
     - 0.519
     - 0.642
     - M1
     - 2.317
     - 15.97
     - 16.12
   * - sf
     - 125
     - 3.0
     - 0.445
     - 0.313
     - 0.816
     - M2
     - 2.494
     - 15.93
     - 16.06
   * - sf
     - -40
     - 3.0
     - 0.308
     - 0.566
     - 1.136
     - M1
     - 2.314
     - 15.82
     - 16.07
   * - sf
     - -40
     - 3.6
     - 0.333
     - 1.147
     - 1.136
     - M1
     - 2.322
     - 15.84
     - 16.23
   * - sf
     - 125
     - 3.6
     - 0.478
     - 0.889
     - 0.816
     - M1
     - 2.508
     - 15.95
     - 16.23
   * - fs
     - -40
     - 3.6
     - 0.373
     - 1.356
     - 0.910
     - M1
     - 2.135
     - 15.89
     - 16.26
   * - fs
     - -40
     - 3.0
     - 0.350
     - 0.774
     - 0.910
     - M1
     - 2.127
     - 15.87
     - 16.10
   * - fs
     - 125
     - 3.0
     - 0.493
     - 0.520
     - 0.591
     - M1
     - 2.308
     - 15.98
     - 16.11
   * - fs
     - 125
     - 3.6
     - 0.522
     - 1.100
     - 0.591
     - M1
     - 2.318
     - 15.99
     - 16.26

The smallest margin is 0.308 V on M1 at sf, -40 C and 3.0 V. X runs from
2.127 V to 2.508 V, inside the window of 2.1 V to 2.7 V that the
planning probe found for the common corners.

3. Supply tracking
==================

With 1 V AC on VDD at 1 MHz and the off switch gate driven from the VDD
node, the following table gives the VBC and VBP ripple as a share of the
VDD ripple and the branch current ripple in percent of the branch
current per volt, at the own point of every corner. The VBP attenuation
comes from a second AC run of the same deck with VDD quiet and 1 uA AC
drawn from the reference node, as the ripple of VBP over that of the
reference node.

.. list-table:: Ripple at 1 MHz (commit 39a0ae4)
   :header-rows: 1
   :widths: 10 10 10 12 12 12 14

   * - Corner
     - Temp (C)
     - VDD (V)
     - VBC / VDD
     - VBP / VDD
     - Branch (%/V)
     - VBP attenuation
   * - tt
     - 27
     - 3.3
     - 0.9885
     - 0.99565
     - 1.395
     - 0.0614
   * - ss
     - -40
     - 3.0
     - 0.9883
     - 0.99581
     - 1.550
     - 0.0532
   * - ff
     - 125
     - 3.6
     - 0.9887
     - 0.99538
     - 1.269
     - 0.0729
   * - sf
     - 125
     - 3.0
     - 0.9872
     - 0.99542
     - 1.244
     - 0.0618
   * - fs
     - -40
     - 3.6
     - 0.9886
     - 0.99579
     - 2.001
     - 0.0612

At tt VBC follows VDD to within 1.1 % and VBP to within 0.43 %. The
branch ripple of this bench is set by the VBP error, because a millivolt
of VBP against VDD moves an M1 unit by about 0.3 %, and 4.3 mV per volt
gives about 1.3 % per volt. The VBP error comes from the capacitance of
VBP to VSS-referred nodes in the extracted bias and quarter cells, which
stand alone here, against the 1.3 pF that VBP carries in this bench. The
schematic of the same bench gives about 0.3 % per volt at tt. In dac10
the array adds about 11 pF to VBP, but also the gate-drain capacitance
of its M1 units to the branch nets, which miss VDD by 3 % to 4 % through
the output conductance of the cascode, so the VBP error falls only about
four times (design review, finding BR-2).

VBC misses VDD mainly through the mirror node ND between MP and the NMOS
sink, which is held to VSS by the diode N1 and picks up ripple through
its wiring capacitance to IREF and VDD. The ripple on ND moves the sink
current, and the VBC stack turns that into a VBC error. The met2 lines
of the reference mirror therefore stand 1.5 um apart rather than 0.42
um, the ND trunk stands 2.5 um from the others, and VBC carries 40 MOS
capacitors, about 11 pF, so that its node impedance at 1 MHz is well
below that of the stack.

The resistor is 1.989 Mohm by the kit model's equations at 27 C. In the
bench VBP carries the 4 capacitors and the gates of one branch, 1.31 pF
with COX = 2.81 fF/um2 and two thirds of a saturated gate, so the RC
corner lies at 61.3 kHz and the hand attenuation at 1 MHz is 0.0612. The
bench gives 0.0614 at tt, 1.00 times the hand figure. The resistor's own
capacitance to its well and the wiring of VBP are not in the hand
figure.

In dac10 the gates of all 1023 active units join VBP, 12.7 pF in all, so
the corner falls to 6.28 kHz and the attenuation at 1 MHz to 0.00628
(-44.0 dB) by the same hand figure. The kit model gives the resistor a
temperature coefficient of about -0.25 % per K, which ngspice leaves out
(the extracted resistor measured 1.989 Mohm at both 27 C and 125 C), so
at 125 C the corner of the real resistor lies about a third higher.

4. Start-up
===========

The startup bench ramps VDD from 0 V to its corner value in 10 us and
runs 400 us at a fixed 400 ns step. The other 1007 M1 units of the array
load VBP as one device with its drain on a copy of the branch net,
because the gates of the array set the RC of VBP. The sink falls off
over the lowest 0.1 V of IREF, as the next stage's NMOS mirror would,
because an ideal source would drive IREF far below ground while VDD is 0
V. No other help is given. The following table gives the time from the
start of the ramp after which VDD - VBP, X and the branch current stay
within 1 % of their operating point. The bias_start row asks at most 300
us at ss and ff, the slow and cold and the fast and hot extremes, and
the other corners are run here only.

.. list-table:: Settling after power-up (signoff sim signoff/dac10.toml startup --corner tt,ss,ff,sf,fs --out build/bias_report/startup)
   :header-rows: 1
   :widths: 12 12 12 14 14 14

   * - Corner
     - Temp (C)
     - VDD (V)
     - VBP (us)
     - VBC (us)
     - Branch (us)
   * - tt
     - 27
     - 3.3
     - 114.20
     - 11.40
     - 157.80
   * - ss
     - -40
     - 3.0
     - 129.40
     - 11.00
     - 186.20
   * - ff
     - 125
     - 3.6
     - 99.00
     - 12.60
     - 130.20
   * - sf
     - 125
     - 3.0
     - 116.20
     - 13.80
     - 154.60
   * - fs
     - -40
     - 3.6
     - 112.60
     - 9.91
     - 160.60

VBP settles through the RC of the resistor and the VBP capacitance, 25.3
us by the hand figures of section 3 with the whole array. The branch
current settles later, because its 1 % band is a smaller band of VBP, 1
% of the current over a gm/I of 3 per volt against 1 % of VDD - VBP
(1.565 V at tt). The gap is then the time constant times the log of
their ratio, 39.2 us by hand against 43.6 us in the tt run, 1.11 times
the hand figure. The kit's temperature coefficient of the resistor,
which ngspice leaves out, would raise the resistor by about 17 % at -40
C and so lengthen the settling at ss by about as much.

5. Replica check
================

On the schematic the devices keep their names, so the margins can be
read in the circuit itself. The following table sets the replica margins
of the headroom deck beside the in-circuit ones, from one ngspice run of
the deck on the schematic cells at tt, 27 C and 3.3 V. The report
refuses a difference above 0.02 V.

.. list-table:: Replica against in-circuit margin (commit 39a0ae4)
   :header-rows: 1
   :widths: 30 30 30

   * - Device
     - Replica (V)
     - In circuit (V)
   * - M1
     - 0.4006
     - 0.4006
   * - M2
     - 0.8453
     - 0.8453
   * - switch
     - 0.8926
     - 0.8926

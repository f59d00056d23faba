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
dfb619b. It runs the headroom and startup benches of the sign-off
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
     - 24 x W = 10 um, L = 10 um
     - VBP to VDD
   * - CC
     - pfet_g5v0d10v5
     - 100 x W = 10 um, L = 10 um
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

.. list-table:: Saturation margins (commit dfb619b)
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
     - 0.319
     - 0.908
     - 0.893
     - M1
     - 2.346
     - 15.88
     - 16.16
   * - tt
     - -40
     - 3.0
     - 0.256
     - 0.733
     - 1.023
     - M1
     - 2.254
     - 15.81
     - 16.08
   * - tt
     - -40
     - 3.6
     - 0.267
     - 1.326
     - 1.023
     - M1
     - 2.262
     - 15.83
     - 16.24
   * - tt
     - 125
     - 3.0
     - 0.387
     - 0.470
     - 0.703
     - M1
     - 2.436
     - 15.93
     - 16.08
   * - tt
     - 125
     - 3.6
     - 0.405
     - 1.060
     - 0.704
     - M1
     - 2.448
     - 15.95
     - 16.24
   * - ss
     - -40
     - 3.0
     - 0.259
     - 0.634
     - 1.088
     - M1
     - 2.326
     - 15.80
     - 16.05
   * - ss
     - -40
     - 3.6
     - 0.271
     - 1.226
     - 1.088
     - M1
     - 2.335
     - 15.82
     - 16.22
   * - ss
     - 125
     - 3.0
     - 0.392
     - 0.357
     - 0.765
     - M2
     - 2.519
     - 15.93
     - 16.04
   * - ss
     - 125
     - 3.6
     - 0.413
     - 0.944
     - 0.766
     - M1
     - 2.534
     - 15.94
     - 16.22
   * - ff
     - 125
     - 3.6
     - 0.398
     - 1.173
     - 0.642
     - M1
     - 2.365
     - 15.95
     - 16.27
   * - ff
     - -40
     - 3.0
     - 0.253
     - 0.831
     - 0.957
     - M1
     - 2.183
     - 15.82
     - 16.10
   * - ff
     - -40
     - 3.6
     - 0.264
     - 1.424
     - 0.957
     - M1
     - 2.191
     - 15.83
     - 16.27
   * - ff
     - 125
     - 3.0
     - 0.382
     - 0.582
     - 0.642
     - M1
     - 2.354
     - 15.94
     - 16.12
   * - sf
     - 125
     - 3.0
     - 0.378
     - 0.353
     - 0.816
     - M2
     - 2.526
     - 15.91
     - 16.05
   * - sf
     - -40
     - 3.0
     - 0.250
     - 0.615
     - 1.135
     - M1
     - 2.345
     - 15.79
     - 16.06
   * - sf
     - -40
     - 3.6
     - 0.262
     - 1.207
     - 1.136
     - M1
     - 2.354
     - 15.81
     - 16.23
   * - sf
     - 125
     - 3.6
     - 0.399
     - 0.940
     - 0.816
     - M1
     - 2.541
     - 15.93
     - 16.23
   * - fs
     - -40
     - 3.6
     - 0.272
     - 1.445
     - 0.910
     - M1
     - 2.170
     - 15.85
     - 16.25
   * - fs
     - -40
     - 3.0
     - 0.262
     - 0.852
     - 0.910
     - M1
     - 2.162
     - 15.83
     - 16.09
   * - fs
     - 125
     - 3.0
     - 0.395
     - 0.589
     - 0.591
     - M1
     - 2.345
     - 15.95
     - 16.11
   * - fs
     - 125
     - 3.6
     - 0.411
     - 1.180
     - 0.591
     - M1
     - 2.356
     - 15.96
     - 16.25

The smallest margin is 0.250 V on M1 at sf, -40 C and 3.0 V. X runs from
2.162 V to 2.541 V, inside the window of 2.1 V to 2.7 V that the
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

.. list-table:: Ripple at 1 MHz (commit dfb619b)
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
     - 0.9951
     - 0.99885
     - 0.464
     - 0.0120
   * - ss
     - -40
     - 3.0
     - 0.9950
     - 0.99888
     - 0.513
     - 0.0104
   * - ff
     - 125
     - 3.6
     - 0.9951
     - 0.99879
     - 0.427
     - 0.0143
   * - sf
     - 125
     - 3.0
     - 0.9945
     - 0.99880
     - 0.457
     - 0.0122
   * - fs
     - -40
     - 3.6
     - 0.9951
     - 0.99888
     - 0.502
     - 0.0120

At tt VBC follows VDD to within 0.5 % and VBP to within 0.11 %. The
branch ripple of this bench is set by the VBP error, because a millivolt
of VBP against VDD moves an M1 unit by about 0.3 %, and 1.1 mV per volt
gives about 0.3 % per volt. The VBP error comes from the capacitance of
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
um, the ND trunk stands 2.5 um from the others, and VBC carries 100 MOS
capacitors, about 11 pF, so that its node impedance at 1 MHz is well
below that of the stack.

The resistor is 1.989 Mohm by the kit model's equations at 27 C. In the
bench VBP carries the 24 capacitors and the gates of one branch, 6.93 pF
with COX = 2.81 fF/um2 and two thirds of a saturated gate, so the RC
corner lies at 11.6 kHz and the hand attenuation at 1 MHz is 0.0116. The
bench gives 0.0120 at tt, 1.04 times the hand figure. The resistor's own
capacitance to its well and the wiring of VBP are not in the hand
figure.

In dac10 the gates of all 1023 active units join VBP, 18.4 pF in all, so
the corner falls to 4.36 kHz and the attenuation at 1 MHz to 0.00436
(-47.2 dB) by the same hand figure. The kit model gives the resistor a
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
     - 155.40
     - 20.60
     - 215.80
   * - ss
     - -40
     - 3.0
     - 175.40
     - 19.00
     - 253.80
   * - ff
     - 125
     - 3.6
     - 135.00
     - 23.00
     - 178.20
   * - sf
     - 125
     - 3.0
     - 158.20
     - 23.80
     - 211.00
   * - fs
     - -40
     - 3.6
     - 152.60
     - 17.40
     - 219.00

VBP settles through the RC of the resistor and the VBP capacitance, 36.5
us by the hand figures of section 3 with the whole array. The branch
current settles later, because its 1 % band is a smaller band of VBP, 1
% of the current over a gm/I of 3 per volt against 1 % of VDD - VBP
(1.565 V at tt). The gap is then the time constant times the log of
their ratio, 56.5 us by hand against 60.4 us in the tt run, 1.07 times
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

.. list-table:: Replica against in-circuit margin (commit dfb619b)
   :header-rows: 1
   :widths: 30 30 30

   * - Device
     - Replica (V)
     - In circuit (V)
   * - M1
     - 0.3178
     - 0.3178
   * - M2
     - 0.9098
     - 0.9098
   * - switch
     - 0.8925
     - 0.8925

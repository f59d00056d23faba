* ----------------------------------------------------------------------
* dac10_bias.spice
* VBP reference and VBC generator of dac10
* ----------------------------------------------------------------------

* VBC comes from a self-cascode stack: MB is one finger of the cascode M2 at
* its current density, with its source at the level of a branch net, and MA
* is two M1 units in triode, whose drop follows M1's saturation voltage over
* temperature. MOS capacitors with source, drain and body on VDD decouple VBP
* and VBC to VDD.
.subckt dac10_bias VDD VSS IREF VBP VBC

* reference and bias source, one mirror
XREF0  IREF IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XREF1  IREF IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XREF2  IREF IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XREF3  IREF IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XREF4  IREF IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XREF5  IREF IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XREF6  IREF IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XREF7  IREF IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XREF8  IREF IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XREF9  IREF IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XREF10 IREF IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XREF11 IREF IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XREF12 IREF IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XREF13 IREF IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XREF14 IREF IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XREF15 IREF IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XMP0   ND   IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XMP1   ND   IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XMP2   ND   IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XMP3   ND   IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XMP4   ND   IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XMP5   ND   IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XMP6   ND   IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XMP7   ND   IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03

* series resistor to VBP, body on the VDD well
XR0    IREF R1   VDD sky130_fd_pr__res_xhigh_po_0p35 l=27
XR1    R1   R2   VDD sky130_fd_pr__res_xhigh_po_0p35 l=27
XR2    R2   R3   VDD sky130_fd_pr__res_xhigh_po_0p35 l=27
XR3    R3   R4   VDD sky130_fd_pr__res_xhigh_po_0p35 l=27
XR4    R4   R5   VDD sky130_fd_pr__res_xhigh_po_0p35 l=27
XR5    R5   R6   VDD sky130_fd_pr__res_xhigh_po_0p35 l=27
XR6    R6   R7   VDD sky130_fd_pr__res_xhigh_po_0p35 l=27
XR7    R7   R8   VDD sky130_fd_pr__res_xhigh_po_0p35 l=27
XR8    R8   R9   VDD sky130_fd_pr__res_xhigh_po_0p35 l=27
XR9    R9   VBP  VDD sky130_fd_pr__res_xhigh_po_0p35 l=27

* VBC sink
XN1_0  ND   ND   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4
XN1_1  ND   ND   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4
XN1_2  ND   ND   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4
XN1_3  ND   ND   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4
XN2_0  VBC  ND   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4
XN2_1  VBC  ND   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4
XN2_2  VBC  ND   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4
XN2_3  VBC  ND   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4

* VBC stack
XMB    VBC  VBC  N1  VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XMA0   N1   VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XMA1   N1   VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03

* decoupling
XCP0   VDD  VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCP1   VDD  VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCP2   VDD  VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCP3   VDD  VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCP4   VDD  VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCP5   VDD  VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCP6   VDD  VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCP7   VDD  VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCP8   VDD  VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCP9   VDD  VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCP10  VDD  VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCP11  VDD  VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCP12  VDD  VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCP13  VDD  VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCP14  VDD  VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCP15  VDD  VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCP16  VDD  VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCP17  VDD  VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCP18  VDD  VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCP19  VDD  VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCP20  VDD  VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCP21  VDD  VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCP22  VDD  VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCP23  VDD  VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC0   VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC1   VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC2   VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC3   VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC4   VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC5   VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC6   VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC7   VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC8   VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC9   VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC10  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC11  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC12  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC13  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC14  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC15  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC16  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC17  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC18  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC19  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC20  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC21  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC22  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC23  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC24  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC25  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC26  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC27  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC28  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC29  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC30  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC31  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC32  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC33  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC34  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC35  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC36  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC37  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC38  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC39  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC40  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC41  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC42  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC43  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC44  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC45  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC46  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC47  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC48  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC49  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC50  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC51  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC52  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC53  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC54  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC55  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC56  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC57  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC58  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC59  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC60  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC61  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC62  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC63  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC64  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC65  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC66  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC67  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC68  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC69  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC70  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC71  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC72  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC73  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC74  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC75  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC76  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC77  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC78  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC79  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC80  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC81  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC82  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC83  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC84  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC85  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC86  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC87  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC88  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC89  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC90  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC91  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC92  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC93  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC94  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC95  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC96  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC97  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC98  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
XCC99  VDD  VBC  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10
.ends dac10_bias

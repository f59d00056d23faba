headroom of one dac10 branch on its own bias
* ----------------------------------------------------------------------
* headroom.sp
* one thermometer branch on dac10_bias
* ----------------------------------------------------------------------

* The extracted cells keep no device names, so each margin is read from a
* replica device placed here at the node voltages of the block. Every
* replica terminal is an ideal copy of its node, so the replicas draw no
* current from the block or its supply.

.param load = 250
.param iref = 16u

* ---- supply, sink and loads ------------------------------------------
VDD      vdd    0      DC {vdd} AC 1
XBIAS    vdd    0      iref   vbp    vbc    dac10_bias
VSINK    iref   sink   DC 0
ISINK    sink   0      DC {iref} AC 0
RSINK    sink   0      62.5Meg
CSINK    sink   0      50f

* ---- branch ----------------------------------------------------------
XQ0      vdd    vbp    br     cs_quarter
XQ1      vdd    vbp    br     cs_quarter
XQ2      vdd    vbp    br     cs_quarter
XQ3      vdd    vbp    br     cs_quarter
XSW      vdd    vbc    br     0      vdd    ioutp  ioutn  sw_cell
VOUTP    ioutp  loadp  DC 0
VOUTN    ioutn  loadn  DC 0
RLOADP   loadp  0      {load}
RLOADN   loadn  0      {load}

* ---- replicas --------------------------------------------------------
ECVDD    cvdd   0      vdd    0      1
ECBR     cbr    0      br     0      1
ECVBP    cvbp   0      vbp    0      1
ECVBC    cvbc   0      vbc    0      1
ECCN     ccn    0      xsw.cn 0      1
ECOUT    cout   0      ioutp  0      1
XRM1     cbr    cvbp   cvdd   cvdd   sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRM2     ccn    cvbc   cbr    cvdd   sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRM3     cout   0      ccn    ccn    sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5

.control
set num_threads=1
op
echo "RAW vdd $&v(vdd)"
echo "RAW br $&v(br)"
echo "RAW cn $&v(xsw.cn)"
echo "RAW ioutp $&v(ioutp)"
echo "RAW vbc $&v(vbc)"
echo "RAW vbp $&v(vbp)"
echo "RAW vdsat_m1 $&@m.xrm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2 $&@m.xrm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3 $&@m.xrm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW isupply $&i(VDD)"
echo "RAW iref $&i(VSINK)"
echo "RAW ioutp_dc $&i(VOUTP)"
echo "RAW ioutn_dc $&i(VOUTN)"
ac lin 1 1e6 1e6
let ripple_vbc = mag(v(vbc))
let ripple_vbp = mag(v(vbp))
let ripple_out = mag(i(VOUTP))
echo "RAW ripple_vbc $&ripple_vbc"
echo "RAW ripple_vbp $&ripple_vbp"
echo "RAW ripple_out $&ripple_out"
* reference node driven alone, for the RC from IREF to VBP
alter @VDD[acmag] = 0
alter @ISINK[acmag] = 1e-6
ac lin 1 1e6 1e6
let rc_iref = mag(v(iref))
let rc_vbp = mag(v(vbp))
echo "RAW rc_iref $&rc_iref"
echo "RAW rc_vbp $&rc_vbp"
.endc
.end

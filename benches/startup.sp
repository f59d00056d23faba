power-up of one dac10 branch on its own bias
* ----------------------------------------------------------------------
* startup.sp
* supply ramp from 0 V, one branch on dac10_bias
* ----------------------------------------------------------------------

* The sink stands for the next stage's NMOS mirror, which cannot pull its
* node below ground, so its 16 uA fall off over the lowest 0.1 V. An ideal
* source would drive IREF to -1000 V through 62.5 Mohm while VDD is 0 V.
* The operating point takes the DC value of VDD and is the settled state.
* The other 1007 M1 units of the array load VBP as one device, its drain
* on a copy of the branch net, because the array's gates set the RC of
* VBP and so the settling time.

.param load = 250
.param iref = 16u
.param ramp = 10u

* ---- supply, sink and loads ------------------------------------------
VDD      vdd    0      DC {vdd} PWL(0 0 {ramp} {vdd})
XBIAS    vdd    0      iref   vbp    vbc    dac10_bias
VSINK    iref   sink   DC 0
BSINK    sink   0      I = {iref} * tanh(max(v(sink), 0) / 0.1)
RSINK    sink   0      62.5Meg
CSINK    sink   0      50f

* ---- branch ----------------------------------------------------------
XQ0      vdd    vbp    br     cs_quarter
XQ1      vdd    vbp    br     cs_quarter
XQ2      vdd    vbp    br     cs_quarter
XQ3      vdd    vbp    br     cs_quarter
XSW      vdd    vbc    br     0      vdd    ioutp  ioutn  sw_cell
EARRAY   abr    0      br     0      1
XARRAY   abr    vbp    vdd    vdd    sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03 m=1007
VOUTP    ioutp  loadp  DC 0
VOUTN    ioutn  loadn  DC 0
RLOADP   loadp  0      {load}
RLOADN   loadn  0      {load}

.control
set num_threads=1
op
let vsg_op = v(vdd) - v(vbp)
let x_op = v(vdd) - v(vbc)
let branch_op = i(VOUTP) + i(VOUTN)
echo "RAW vsg $&vsg_op"
echo "RAW x $&x_op"
echo "RAW branch $&branch_op"
tran 400n 400u 0 400n
let vsg = v(vdd) - v(vbp)
let x = v(vdd) - v(vbc)
let branch = i(VOUTP) + i(VOUTN)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vsg x branch
.endc
.end

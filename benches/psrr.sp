psrr of dac10 at 1 MHz
* ----------------------------------------------------------------------
* psrr.sp
* supply ripple into IOUTP at full scale, written by psrr_deck.py
* ----------------------------------------------------------------------

* Every branch is steered to IOUTP. A driver's high output follows its
* own supply, so the high gates hang on vsup and carry its ripple, and
* the low gates sit on ground. The supply node is vsup, not vdd, as in
* the dc bench.

.param load = 250
.param iref = 16u

* ---- supply, sink and loads ------------------------------------------
VDD      vsup   0      DC {vdd} AC 1
XDUT vsup 0 iref ioutp ioutn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vsup vsup vsup vsup vsup vsup vsup
+ vsup vsup vsup vsup vsup vsup vsup vsup vsup vsup vsup vsup vsup vsup vsup vsup vsup vsup vsup
+ vsup vsup vsup vsup vsup vsup vsup vsup vsup vsup vsup vsup vsup vsup vsup vsup vsup vsup vsup
+ vsup vsup vsup vsup vsup vsup vsup vsup vsup vsup vsup vsup vsup vsup vsup vsup vsup vsup vsup
+ vsup vsup vsup dac10
VSINK    iref   sink   DC 0
ISINK    sink   0      DC {iref}
RSINK    sink   0      62.5Meg
CSINK    sink   0      50f
VOUTP    ioutp  loadp  DC 0
RLOADP   loadp  0      {load}
VOUTN    ioutn  loadn  DC 0
RLOADN   loadn  0      {load}

.control
set num_threads=1
op
echo "RAW ifs $&i(VOUTP)"
ac lin 1 1meg 1meg
let ripple_re = real(i(VOUTP))
let ripple_im = imag(i(VOUTP))
echo "RAW ripple_re $&ripple_re"
echo "RAW ripple_im $&ripple_im"
.endc
.end

off switch gate ripple into IOUTP
* ----------------------------------------------------------------------
* offgate_ripple.sp
* off switch gate ripple into IOUTP
* ----------------------------------------------------------------------

* ngspice expands PDK_ROOT from the environment here, so export it
* before the run.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param supply       = 3.3
.param cascode_drop = 2.0
.param load         = 250
.param iref         = 16u

* ----------------------------------------------------------------------
* sixteen unit source
* ----------------------------------------------------------------------
.subckt source16 d g s
XU1  d g s s sky130_fd_pr__pfet_g5v0d10v5 W=1 L=6
XU2  d g s s sky130_fd_pr__pfet_g5v0d10v5 W=1 L=6
XU3  d g s s sky130_fd_pr__pfet_g5v0d10v5 W=1 L=6
XU4  d g s s sky130_fd_pr__pfet_g5v0d10v5 W=1 L=6
XU5  d g s s sky130_fd_pr__pfet_g5v0d10v5 W=1 L=6
XU6  d g s s sky130_fd_pr__pfet_g5v0d10v5 W=1 L=6
XU7  d g s s sky130_fd_pr__pfet_g5v0d10v5 W=1 L=6
XU8  d g s s sky130_fd_pr__pfet_g5v0d10v5 W=1 L=6
XU9  d g s s sky130_fd_pr__pfet_g5v0d10v5 W=1 L=6
XU10 d g s s sky130_fd_pr__pfet_g5v0d10v5 W=1 L=6
XU11 d g s s sky130_fd_pr__pfet_g5v0d10v5 W=1 L=6
XU12 d g s s sky130_fd_pr__pfet_g5v0d10v5 W=1 L=6
XU13 d g s s sky130_fd_pr__pfet_g5v0d10v5 W=1 L=6
XU14 d g s s sky130_fd_pr__pfet_g5v0d10v5 W=1 L=6
XU15 d g s s sky130_fd_pr__pfet_g5v0d10v5 W=1 L=6
XU16 d g s s sky130_fd_pr__pfet_g5v0d10v5 W=1 L=6
.ends source16

* ----------------------------------------------------------------------
* thermometer branch
* ----------------------------------------------------------------------
.subckt branch vdd vbp vbc swp swn ioutp ioutn
XSOURCE   mid    vbp  vdd     source16
XM2       common vbc  mid     vdd    sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5
XM3       ioutp  swp  common  common sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5
XM4       ioutn  swn  common  common sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5
.ends branch

* ----------------------------------------------------------------------
* bias from a rippling supply
* ----------------------------------------------------------------------
VDD       vdd    0    DC {supply} AC 1
XREF      vbp    vbp  vdd    source16
IREF      vbp    0    DC {iref}
VBC       vdd    vbc  DC {cascode_drop}
VSWP      swp    0    DC 0

* ----------------------------------------------------------------------
* variant a, ideal off gate
* ----------------------------------------------------------------------
VSWNA     swna   0    DC {supply}
XA        vdd    vbp  vbc  swp  swna  outpa  outna  branch
RPA       outpa  0    {load}
RNA       outna  0    {load}

* ----------------------------------------------------------------------
* variant b, off gate on supply
* ----------------------------------------------------------------------
XB        vdd    vbp  vbc  swp  vdd   outpb  outnb  branch
RPB       outpb  0    {load}
RNB       outnb  0    {load}

* ----------------------------------------------------------------------
* variant c, ripple on off gate only
* ----------------------------------------------------------------------
* The quiet supply gets its own reference and cascode bias so that no
* ripple reaches branch c except through the SWN gate.
VDDQ      vddq   0    DC {supply}
XREFQ     vbpq   vbpq vddq   source16
IREFQ     vbpq   0    DC {iref}
VBCQ      vddq   vbcq DC {cascode_drop}
VSWNC     swnc   0    DC {supply} AC 1
XC        vddq   vbpq vbcq swp  swnc  outpc  outnc  branch
RPC       outpc  0    {load}
RNC       outnc  0    {load}

.control
set num_threads=1
set units=degrees
let rload = 250

* ----------------------------------------------------------------------
* operating point
* ----------------------------------------------------------------------
op
echo
echo "node voltages, variant a"
print v(vdd) v(vbp) v(vbc) v(xa.mid) v(xa.common) v(outpa) v(outna)
print v(outpa)/rload v(outpc)/rload
echo
echo "saturation check, one M1 unit and M2"
print @m.xa.xsource.xu1.msky130_fd_pr__pfet_g5v0d10v5[vds]
print @m.xa.xsource.xu1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
print @m.xa.xm2.msky130_fd_pr__pfet_g5v0d10v5[vds]
print @m.xa.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
echo
echo "off switch M4, variant a"
print @m.xa.xm4.msky130_fd_pr__pfet_g5v0d10v5[vgs]
print @m.xa.xm4.msky130_fd_pr__pfet_g5v0d10v5[vbs]
print @m.xa.xm4.msky130_fd_pr__pfet_g5v0d10v5[cgg]
print @m.xa.xm4.msky130_fd_pr__pfet_g5v0d10v5[cgb]
print @m.xa.xm4.msky130_fd_pr__pfet_g5v0d10v5[cgso]
print @m.xa.xm4.msky130_fd_pr__pfet_g5v0d10v5[cgdo]
* BSIM4 cgg leaves out the overlap terms, so add cgso and cgdo back
* for the whole gate.
let cgate = @m.xa.xm4.msky130_fd_pr__pfet_g5v0d10v5[cgg] + @m.xa.xm4.msky130_fd_pr__pfet_g5v0d10v5[cgso] + @m.xa.xm4.msky130_fd_pr__pfet_g5v0d10v5[cgdo]
print cgate

* ----------------------------------------------------------------------
* ripple at 1 MHz
* ----------------------------------------------------------------------
ac lin 1 1meg 1meg
let iout_ideal      = v(outpa)/rload
let iout_tied       = v(outpb)/rload
let iout_isolated   = v(outpc)/rload
let ioutn_isolated  = v(outnc)/rload
let iout_difference = iout_tied - iout_ideal
let coupling        = mag(iout_isolated)/(2*pi*real(frequency))
echo
echo "IOUTP current per volt of ripple"
print mag(iout_ideal) mag(iout_tied) mag(iout_difference) mag(iout_isolated)
print ph(iout_ideal) ph(iout_tied) ph(iout_isolated)
print mag(ioutn_isolated) coupling

* ----------------------------------------------------------------------
* full DAC scaling
* ----------------------------------------------------------------------
* Binary switches are taken as scaled with their current, worth 15/16
* of one thermometer branch together.
let branches         = 63 + 15/16
let fullscale        = 1.023e-3
let idac_isolated    = branches*mag(iout_isolated)
let percent_ideal    = 100*branches*mag(iout_ideal)/fullscale
let percent_tied     = 100*branches*mag(iout_tied)/fullscale
let percent_isolated = 100*idac_isolated/fullscale
let psrr_isolated    = -20*log10(idac_isolated/fullscale)
echo
echo "63 thermometer plus binary branches"
print branches idac_isolated
print percent_ideal percent_tied percent_isolated psrr_isolated
.endc

.end

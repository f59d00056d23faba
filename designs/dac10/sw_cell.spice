* ----------------------------------------------------------------------
* sw_cell.spice
* branch cascode and switch pair
* ----------------------------------------------------------------------

* The switch pair shares one nwell tied to the common node CN, so M3 and
* M4 have no body effect; M2 stays in a VDD well.
.subckt sw_cell VDD VBC BR SWP SWN IOUTP IOUTN
XM2 CN VBC BR VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5
XM3 IOUTP SWP CN CN sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5
XM4 IOUTN SWN CN CN sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5
.ends sw_cell

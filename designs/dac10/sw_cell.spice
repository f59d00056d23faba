* ----------------------------------------------------------------------
* sw_cell.spice
* branch cascode and switch pair
* ----------------------------------------------------------------------

* M3 and M4 share one nwell tied to the common node CN, which removes their
* body effect. M2 stays in a VDD well, because a well on CN would
* forward-bias its source.
.subckt sw_cell VDD VBC BR SWP SWN IOUTP IOUTN
XM2a  CN    VBC BR VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XM2b  CN    VBC BR VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XM3a  IOUTP SWP CN CN  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XM3b  IOUTP SWP CN CN  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XM4a  IOUTN SWN CN CN  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XM4b  IOUTN SWN CN CN  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
.ends sw_cell

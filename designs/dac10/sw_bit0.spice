* ----------------------------------------------------------------------
* sw_bit0.spice
* cascode and switch pair of binary bit 0, 1 LSB
* ----------------------------------------------------------------------

* Sized to the current density of sw_cell; W stops at the least width of
* 0.42 um and L grows in its place.
.subckt sw_bit0 VDD VBC BR SWP SWN IOUTP IOUTN
XM2   CN    VBC BR VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=1
XM3   IOUTP SWP CN CN  sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1.68
XM4   IOUTN SWN CN CN  sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1.68
.ends sw_bit0

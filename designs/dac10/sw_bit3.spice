* ----------------------------------------------------------------------
* sw_bit3.spice
* cascode and switch pair of binary bit 3, 8 LSB
* ----------------------------------------------------------------------

* Sized to the current density of sw_cell; W stops at the least width of
* 0.42 um and L grows in its place.
.subckt sw_bit3 VDD VBC BR SWP SWN IOUTP IOUTN
XM2   CN    VBC BR VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XM3   IOUTP SWP CN CN  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XM4   IOUTN SWN CN CN  sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
.ends sw_bit3

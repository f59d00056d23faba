dc operating point of dac10
* ----------------------------------------------------------------------
* dc.sp
* full scale, supply current and margins, written by dc_deck.py
* ----------------------------------------------------------------------

* Every branch is steered to IOUTP. The margins come from replica devices
* at ideal copies of the block's node voltages, because the extracted
* devices are renumbered; the replicas draw nothing from the block.
* The supply node is vsup, not vdd: with the parameter vdd defined, ngspice
* read the later vdd nodes of the long XDUT line as the parameter {vdd}.

.param load = 250
.param iref = 16u

* ---- supply, sink and loads ------------------------------------------
VDD      vsup   0      DC {vdd}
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

* ---- replicas --------------------------------------------------------
ECVDD    cvdd   0      vsup   0      1
ECVBP    cvbp   0      xdut.vbp 0    1
ECVBC    cvbc   0      xdut.vbc 0    1
ECOUT    cout   0      ioutp  0      1
ECBR0 cbr0 0 xdut.br0 0 1
ECCN0 ccn0 0 xdut.xsw0.cn 0 1
XRA0 cbr0 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB0 ccn0 cvbc cbr0 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC0 cout 0 ccn0 ccn0 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR1 cbr1 0 xdut.br1 0 1
ECCN1 ccn1 0 xdut.xsw1.cn 0 1
XRA1 cbr1 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB1 ccn1 cvbc cbr1 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC1 cout 0 ccn1 ccn1 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR2 cbr2 0 xdut.br2 0 1
ECCN2 ccn2 0 xdut.xsw2.cn 0 1
XRA2 cbr2 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB2 ccn2 cvbc cbr2 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC2 cout 0 ccn2 ccn2 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR3 cbr3 0 xdut.br3 0 1
ECCN3 ccn3 0 xdut.xsw3.cn 0 1
XRA3 cbr3 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB3 ccn3 cvbc cbr3 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC3 cout 0 ccn3 ccn3 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR4 cbr4 0 xdut.br4 0 1
ECCN4 ccn4 0 xdut.xsw4.cn 0 1
XRA4 cbr4 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB4 ccn4 cvbc cbr4 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC4 cout 0 ccn4 ccn4 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR5 cbr5 0 xdut.br5 0 1
ECCN5 ccn5 0 xdut.xsw5.cn 0 1
XRA5 cbr5 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB5 ccn5 cvbc cbr5 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC5 cout 0 ccn5 ccn5 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR6 cbr6 0 xdut.br6 0 1
ECCN6 ccn6 0 xdut.xsw6.cn 0 1
XRA6 cbr6 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB6 ccn6 cvbc cbr6 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC6 cout 0 ccn6 ccn6 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR7 cbr7 0 xdut.br7 0 1
ECCN7 ccn7 0 xdut.xsw7.cn 0 1
XRA7 cbr7 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB7 ccn7 cvbc cbr7 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC7 cout 0 ccn7 ccn7 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR8 cbr8 0 xdut.br8 0 1
ECCN8 ccn8 0 xdut.xsw8.cn 0 1
XRA8 cbr8 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB8 ccn8 cvbc cbr8 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC8 cout 0 ccn8 ccn8 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR9 cbr9 0 xdut.br9 0 1
ECCN9 ccn9 0 xdut.xsw9.cn 0 1
XRA9 cbr9 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB9 ccn9 cvbc cbr9 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC9 cout 0 ccn9 ccn9 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR10 cbr10 0 xdut.br10 0 1
ECCN10 ccn10 0 xdut.xsw10.cn 0 1
XRA10 cbr10 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB10 ccn10 cvbc cbr10 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC10 cout 0 ccn10 ccn10 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR11 cbr11 0 xdut.br11 0 1
ECCN11 ccn11 0 xdut.xsw11.cn 0 1
XRA11 cbr11 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB11 ccn11 cvbc cbr11 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC11 cout 0 ccn11 ccn11 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR12 cbr12 0 xdut.br12 0 1
ECCN12 ccn12 0 xdut.xsw12.cn 0 1
XRA12 cbr12 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB12 ccn12 cvbc cbr12 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC12 cout 0 ccn12 ccn12 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR13 cbr13 0 xdut.br13 0 1
ECCN13 ccn13 0 xdut.xsw13.cn 0 1
XRA13 cbr13 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB13 ccn13 cvbc cbr13 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC13 cout 0 ccn13 ccn13 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR14 cbr14 0 xdut.br14 0 1
ECCN14 ccn14 0 xdut.xsw14.cn 0 1
XRA14 cbr14 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB14 ccn14 cvbc cbr14 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC14 cout 0 ccn14 ccn14 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR15 cbr15 0 xdut.br15 0 1
ECCN15 ccn15 0 xdut.xsw15.cn 0 1
XRA15 cbr15 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB15 ccn15 cvbc cbr15 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC15 cout 0 ccn15 ccn15 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR16 cbr16 0 xdut.br16 0 1
ECCN16 ccn16 0 xdut.xsw16.cn 0 1
XRA16 cbr16 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB16 ccn16 cvbc cbr16 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC16 cout 0 ccn16 ccn16 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR17 cbr17 0 xdut.br17 0 1
ECCN17 ccn17 0 xdut.xsw17.cn 0 1
XRA17 cbr17 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB17 ccn17 cvbc cbr17 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC17 cout 0 ccn17 ccn17 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR18 cbr18 0 xdut.br18 0 1
ECCN18 ccn18 0 xdut.xsw18.cn 0 1
XRA18 cbr18 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB18 ccn18 cvbc cbr18 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC18 cout 0 ccn18 ccn18 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR19 cbr19 0 xdut.br19 0 1
ECCN19 ccn19 0 xdut.xsw19.cn 0 1
XRA19 cbr19 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB19 ccn19 cvbc cbr19 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC19 cout 0 ccn19 ccn19 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR20 cbr20 0 xdut.br20 0 1
ECCN20 ccn20 0 xdut.xsw20.cn 0 1
XRA20 cbr20 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB20 ccn20 cvbc cbr20 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC20 cout 0 ccn20 ccn20 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR21 cbr21 0 xdut.br21 0 1
ECCN21 ccn21 0 xdut.xsw21.cn 0 1
XRA21 cbr21 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB21 ccn21 cvbc cbr21 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC21 cout 0 ccn21 ccn21 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR22 cbr22 0 xdut.br22 0 1
ECCN22 ccn22 0 xdut.xsw22.cn 0 1
XRA22 cbr22 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB22 ccn22 cvbc cbr22 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC22 cout 0 ccn22 ccn22 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR23 cbr23 0 xdut.br23 0 1
ECCN23 ccn23 0 xdut.xsw23.cn 0 1
XRA23 cbr23 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB23 ccn23 cvbc cbr23 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC23 cout 0 ccn23 ccn23 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR24 cbr24 0 xdut.br24 0 1
ECCN24 ccn24 0 xdut.xsw24.cn 0 1
XRA24 cbr24 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB24 ccn24 cvbc cbr24 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC24 cout 0 ccn24 ccn24 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR25 cbr25 0 xdut.br25 0 1
ECCN25 ccn25 0 xdut.xsw25.cn 0 1
XRA25 cbr25 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB25 ccn25 cvbc cbr25 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC25 cout 0 ccn25 ccn25 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR26 cbr26 0 xdut.br26 0 1
ECCN26 ccn26 0 xdut.xsw26.cn 0 1
XRA26 cbr26 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB26 ccn26 cvbc cbr26 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC26 cout 0 ccn26 ccn26 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR27 cbr27 0 xdut.br27 0 1
ECCN27 ccn27 0 xdut.xsw27.cn 0 1
XRA27 cbr27 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB27 ccn27 cvbc cbr27 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC27 cout 0 ccn27 ccn27 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR28 cbr28 0 xdut.br28 0 1
ECCN28 ccn28 0 xdut.xsw28.cn 0 1
XRA28 cbr28 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB28 ccn28 cvbc cbr28 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC28 cout 0 ccn28 ccn28 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR29 cbr29 0 xdut.br29 0 1
ECCN29 ccn29 0 xdut.xsw29.cn 0 1
XRA29 cbr29 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB29 ccn29 cvbc cbr29 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC29 cout 0 ccn29 ccn29 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR30 cbr30 0 xdut.br30 0 1
ECCN30 ccn30 0 xdut.xsw30.cn 0 1
XRA30 cbr30 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB30 ccn30 cvbc cbr30 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC30 cout 0 ccn30 ccn30 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR31 cbr31 0 xdut.br31 0 1
ECCN31 ccn31 0 xdut.xsw31.cn 0 1
XRA31 cbr31 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB31 ccn31 cvbc cbr31 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC31 cout 0 ccn31 ccn31 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR32 cbr32 0 xdut.br32 0 1
ECCN32 ccn32 0 xdut.xsw32.cn 0 1
XRA32 cbr32 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB32 ccn32 cvbc cbr32 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC32 cout 0 ccn32 ccn32 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR33 cbr33 0 xdut.br33 0 1
ECCN33 ccn33 0 xdut.xsw33.cn 0 1
XRA33 cbr33 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB33 ccn33 cvbc cbr33 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC33 cout 0 ccn33 ccn33 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR34 cbr34 0 xdut.br34 0 1
ECCN34 ccn34 0 xdut.xsw34.cn 0 1
XRA34 cbr34 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB34 ccn34 cvbc cbr34 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC34 cout 0 ccn34 ccn34 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR35 cbr35 0 xdut.br35 0 1
ECCN35 ccn35 0 xdut.xsw35.cn 0 1
XRA35 cbr35 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB35 ccn35 cvbc cbr35 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC35 cout 0 ccn35 ccn35 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR36 cbr36 0 xdut.br36 0 1
ECCN36 ccn36 0 xdut.xsw36.cn 0 1
XRA36 cbr36 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB36 ccn36 cvbc cbr36 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC36 cout 0 ccn36 ccn36 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR37 cbr37 0 xdut.br37 0 1
ECCN37 ccn37 0 xdut.xsw37.cn 0 1
XRA37 cbr37 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB37 ccn37 cvbc cbr37 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC37 cout 0 ccn37 ccn37 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR38 cbr38 0 xdut.br38 0 1
ECCN38 ccn38 0 xdut.xsw38.cn 0 1
XRA38 cbr38 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB38 ccn38 cvbc cbr38 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC38 cout 0 ccn38 ccn38 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR39 cbr39 0 xdut.br39 0 1
ECCN39 ccn39 0 xdut.xsw39.cn 0 1
XRA39 cbr39 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB39 ccn39 cvbc cbr39 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC39 cout 0 ccn39 ccn39 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR40 cbr40 0 xdut.br40 0 1
ECCN40 ccn40 0 xdut.xsw40.cn 0 1
XRA40 cbr40 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB40 ccn40 cvbc cbr40 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC40 cout 0 ccn40 ccn40 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR41 cbr41 0 xdut.br41 0 1
ECCN41 ccn41 0 xdut.xsw41.cn 0 1
XRA41 cbr41 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB41 ccn41 cvbc cbr41 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC41 cout 0 ccn41 ccn41 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR42 cbr42 0 xdut.br42 0 1
ECCN42 ccn42 0 xdut.xsw42.cn 0 1
XRA42 cbr42 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB42 ccn42 cvbc cbr42 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC42 cout 0 ccn42 ccn42 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR43 cbr43 0 xdut.br43 0 1
ECCN43 ccn43 0 xdut.xsw43.cn 0 1
XRA43 cbr43 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB43 ccn43 cvbc cbr43 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC43 cout 0 ccn43 ccn43 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR44 cbr44 0 xdut.br44 0 1
ECCN44 ccn44 0 xdut.xsw44.cn 0 1
XRA44 cbr44 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB44 ccn44 cvbc cbr44 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC44 cout 0 ccn44 ccn44 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR45 cbr45 0 xdut.br45 0 1
ECCN45 ccn45 0 xdut.xsw45.cn 0 1
XRA45 cbr45 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB45 ccn45 cvbc cbr45 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC45 cout 0 ccn45 ccn45 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR46 cbr46 0 xdut.br46 0 1
ECCN46 ccn46 0 xdut.xsw46.cn 0 1
XRA46 cbr46 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB46 ccn46 cvbc cbr46 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC46 cout 0 ccn46 ccn46 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR47 cbr47 0 xdut.br47 0 1
ECCN47 ccn47 0 xdut.xsw47.cn 0 1
XRA47 cbr47 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB47 ccn47 cvbc cbr47 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC47 cout 0 ccn47 ccn47 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR48 cbr48 0 xdut.br48 0 1
ECCN48 ccn48 0 xdut.xsw48.cn 0 1
XRA48 cbr48 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB48 ccn48 cvbc cbr48 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC48 cout 0 ccn48 ccn48 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR49 cbr49 0 xdut.br49 0 1
ECCN49 ccn49 0 xdut.xsw49.cn 0 1
XRA49 cbr49 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB49 ccn49 cvbc cbr49 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC49 cout 0 ccn49 ccn49 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR50 cbr50 0 xdut.br50 0 1
ECCN50 ccn50 0 xdut.xsw50.cn 0 1
XRA50 cbr50 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB50 ccn50 cvbc cbr50 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC50 cout 0 ccn50 ccn50 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR51 cbr51 0 xdut.br51 0 1
ECCN51 ccn51 0 xdut.xsw51.cn 0 1
XRA51 cbr51 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB51 ccn51 cvbc cbr51 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC51 cout 0 ccn51 ccn51 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR52 cbr52 0 xdut.br52 0 1
ECCN52 ccn52 0 xdut.xsw52.cn 0 1
XRA52 cbr52 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB52 ccn52 cvbc cbr52 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC52 cout 0 ccn52 ccn52 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR53 cbr53 0 xdut.br53 0 1
ECCN53 ccn53 0 xdut.xsw53.cn 0 1
XRA53 cbr53 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB53 ccn53 cvbc cbr53 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC53 cout 0 ccn53 ccn53 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR54 cbr54 0 xdut.br54 0 1
ECCN54 ccn54 0 xdut.xsw54.cn 0 1
XRA54 cbr54 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB54 ccn54 cvbc cbr54 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC54 cout 0 ccn54 ccn54 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR55 cbr55 0 xdut.br55 0 1
ECCN55 ccn55 0 xdut.xsw55.cn 0 1
XRA55 cbr55 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB55 ccn55 cvbc cbr55 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC55 cout 0 ccn55 ccn55 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR56 cbr56 0 xdut.br56 0 1
ECCN56 ccn56 0 xdut.xsw56.cn 0 1
XRA56 cbr56 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB56 ccn56 cvbc cbr56 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC56 cout 0 ccn56 ccn56 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR57 cbr57 0 xdut.br57 0 1
ECCN57 ccn57 0 xdut.xsw57.cn 0 1
XRA57 cbr57 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB57 ccn57 cvbc cbr57 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC57 cout 0 ccn57 ccn57 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR58 cbr58 0 xdut.br58 0 1
ECCN58 ccn58 0 xdut.xsw58.cn 0 1
XRA58 cbr58 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB58 ccn58 cvbc cbr58 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC58 cout 0 ccn58 ccn58 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR59 cbr59 0 xdut.br59 0 1
ECCN59 ccn59 0 xdut.xsw59.cn 0 1
XRA59 cbr59 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB59 ccn59 cvbc cbr59 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC59 cout 0 ccn59 ccn59 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR60 cbr60 0 xdut.br60 0 1
ECCN60 ccn60 0 xdut.xsw60.cn 0 1
XRA60 cbr60 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB60 ccn60 cvbc cbr60 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC60 cout 0 ccn60 ccn60 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR61 cbr61 0 xdut.br61 0 1
ECCN61 ccn61 0 xdut.xsw61.cn 0 1
XRA61 cbr61 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB61 ccn61 cvbc cbr61 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC61 cout 0 ccn61 ccn61 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR62 cbr62 0 xdut.br62 0 1
ECCN62 ccn62 0 xdut.xsw62.cn 0 1
XRA62 cbr62 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB62 ccn62 cvbc cbr62 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC62 cout 0 ccn62 ccn62 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
ECBR63 cbr63 0 xdut.br63 0 1
ECCN63 ccn63 0 xdut.xsw63.cn 0 1
XRA63 cbr63 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB63 ccn63 cvbc cbr63 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=1
XRC63 cout 0 ccn63 ccn63 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1.68
ECBR64 cbr64 0 xdut.br64 0 1
ECCN64 ccn64 0 xdut.xsw64.cn 0 1
XRA64 cbr64 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB64 ccn64 cvbc cbr64 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1
XRC64 cout 0 ccn64 ccn64 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.84
ECBR65 cbr65 0 xdut.br65 0 1
ECCN65 ccn65 0 xdut.xsw65.cn 0 1
XRA65 cbr65 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB65 ccn65 cvbc cbr65 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
XRC65 cout 0 ccn65 ccn65 sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5
ECBR66 cbr66 0 xdut.br66 0 1
ECCN66 ccn66 0 xdut.xsw66.cn 0 1
XRA66 cbr66 cvbp cvdd cvdd sky130_fd_pr__pfet_g5v0d10v5 W=1.005 L=6.03
XRB66 ccn66 cvbc cbr66 cvdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
XRC66 cout 0 ccn66 ccn66 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5

.control
set num_threads=1
op
echo "RAW vdd $&v(vsup)"
echo "RAW vbp $&v(cvbp)"
echo "RAW ioutp $&v(ioutp)"
echo "RAW isupply $&i(VDD)"
echo "RAW iref $&i(VSINK)"
echo "RAW ioutp_dc $&i(VOUTP)"
echo "RAW ioutn_dc $&i(VOUTN)"
echo "RAW br0 $&v(cbr0)"
echo "RAW cn0 $&v(ccn0)"
echo "RAW vdsat_m1_0 $&@m.xra0.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_0 $&@m.xrb0.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_0 $&@m.xrc0.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_0 $&@m.xra0.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br1 $&v(cbr1)"
echo "RAW cn1 $&v(ccn1)"
echo "RAW vdsat_m1_1 $&@m.xra1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_1 $&@m.xrb1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_1 $&@m.xrc1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_1 $&@m.xra1.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br2 $&v(cbr2)"
echo "RAW cn2 $&v(ccn2)"
echo "RAW vdsat_m1_2 $&@m.xra2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_2 $&@m.xrb2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_2 $&@m.xrc2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_2 $&@m.xra2.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br3 $&v(cbr3)"
echo "RAW cn3 $&v(ccn3)"
echo "RAW vdsat_m1_3 $&@m.xra3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_3 $&@m.xrb3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_3 $&@m.xrc3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_3 $&@m.xra3.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br4 $&v(cbr4)"
echo "RAW cn4 $&v(ccn4)"
echo "RAW vdsat_m1_4 $&@m.xra4.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_4 $&@m.xrb4.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_4 $&@m.xrc4.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_4 $&@m.xra4.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br5 $&v(cbr5)"
echo "RAW cn5 $&v(ccn5)"
echo "RAW vdsat_m1_5 $&@m.xra5.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_5 $&@m.xrb5.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_5 $&@m.xrc5.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_5 $&@m.xra5.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br6 $&v(cbr6)"
echo "RAW cn6 $&v(ccn6)"
echo "RAW vdsat_m1_6 $&@m.xra6.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_6 $&@m.xrb6.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_6 $&@m.xrc6.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_6 $&@m.xra6.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br7 $&v(cbr7)"
echo "RAW cn7 $&v(ccn7)"
echo "RAW vdsat_m1_7 $&@m.xra7.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_7 $&@m.xrb7.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_7 $&@m.xrc7.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_7 $&@m.xra7.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br8 $&v(cbr8)"
echo "RAW cn8 $&v(ccn8)"
echo "RAW vdsat_m1_8 $&@m.xra8.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_8 $&@m.xrb8.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_8 $&@m.xrc8.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_8 $&@m.xra8.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br9 $&v(cbr9)"
echo "RAW cn9 $&v(ccn9)"
echo "RAW vdsat_m1_9 $&@m.xra9.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_9 $&@m.xrb9.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_9 $&@m.xrc9.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_9 $&@m.xra9.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br10 $&v(cbr10)"
echo "RAW cn10 $&v(ccn10)"
echo "RAW vdsat_m1_10 $&@m.xra10.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_10 $&@m.xrb10.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_10 $&@m.xrc10.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_10 $&@m.xra10.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br11 $&v(cbr11)"
echo "RAW cn11 $&v(ccn11)"
echo "RAW vdsat_m1_11 $&@m.xra11.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_11 $&@m.xrb11.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_11 $&@m.xrc11.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_11 $&@m.xra11.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br12 $&v(cbr12)"
echo "RAW cn12 $&v(ccn12)"
echo "RAW vdsat_m1_12 $&@m.xra12.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_12 $&@m.xrb12.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_12 $&@m.xrc12.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_12 $&@m.xra12.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br13 $&v(cbr13)"
echo "RAW cn13 $&v(ccn13)"
echo "RAW vdsat_m1_13 $&@m.xra13.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_13 $&@m.xrb13.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_13 $&@m.xrc13.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_13 $&@m.xra13.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br14 $&v(cbr14)"
echo "RAW cn14 $&v(ccn14)"
echo "RAW vdsat_m1_14 $&@m.xra14.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_14 $&@m.xrb14.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_14 $&@m.xrc14.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_14 $&@m.xra14.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br15 $&v(cbr15)"
echo "RAW cn15 $&v(ccn15)"
echo "RAW vdsat_m1_15 $&@m.xra15.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_15 $&@m.xrb15.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_15 $&@m.xrc15.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_15 $&@m.xra15.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br16 $&v(cbr16)"
echo "RAW cn16 $&v(ccn16)"
echo "RAW vdsat_m1_16 $&@m.xra16.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_16 $&@m.xrb16.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_16 $&@m.xrc16.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_16 $&@m.xra16.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br17 $&v(cbr17)"
echo "RAW cn17 $&v(ccn17)"
echo "RAW vdsat_m1_17 $&@m.xra17.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_17 $&@m.xrb17.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_17 $&@m.xrc17.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_17 $&@m.xra17.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br18 $&v(cbr18)"
echo "RAW cn18 $&v(ccn18)"
echo "RAW vdsat_m1_18 $&@m.xra18.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_18 $&@m.xrb18.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_18 $&@m.xrc18.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_18 $&@m.xra18.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br19 $&v(cbr19)"
echo "RAW cn19 $&v(ccn19)"
echo "RAW vdsat_m1_19 $&@m.xra19.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_19 $&@m.xrb19.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_19 $&@m.xrc19.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_19 $&@m.xra19.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br20 $&v(cbr20)"
echo "RAW cn20 $&v(ccn20)"
echo "RAW vdsat_m1_20 $&@m.xra20.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_20 $&@m.xrb20.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_20 $&@m.xrc20.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_20 $&@m.xra20.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br21 $&v(cbr21)"
echo "RAW cn21 $&v(ccn21)"
echo "RAW vdsat_m1_21 $&@m.xra21.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_21 $&@m.xrb21.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_21 $&@m.xrc21.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_21 $&@m.xra21.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br22 $&v(cbr22)"
echo "RAW cn22 $&v(ccn22)"
echo "RAW vdsat_m1_22 $&@m.xra22.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_22 $&@m.xrb22.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_22 $&@m.xrc22.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_22 $&@m.xra22.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br23 $&v(cbr23)"
echo "RAW cn23 $&v(ccn23)"
echo "RAW vdsat_m1_23 $&@m.xra23.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_23 $&@m.xrb23.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_23 $&@m.xrc23.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_23 $&@m.xra23.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br24 $&v(cbr24)"
echo "RAW cn24 $&v(ccn24)"
echo "RAW vdsat_m1_24 $&@m.xra24.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_24 $&@m.xrb24.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_24 $&@m.xrc24.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_24 $&@m.xra24.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br25 $&v(cbr25)"
echo "RAW cn25 $&v(ccn25)"
echo "RAW vdsat_m1_25 $&@m.xra25.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_25 $&@m.xrb25.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_25 $&@m.xrc25.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_25 $&@m.xra25.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br26 $&v(cbr26)"
echo "RAW cn26 $&v(ccn26)"
echo "RAW vdsat_m1_26 $&@m.xra26.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_26 $&@m.xrb26.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_26 $&@m.xrc26.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_26 $&@m.xra26.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br27 $&v(cbr27)"
echo "RAW cn27 $&v(ccn27)"
echo "RAW vdsat_m1_27 $&@m.xra27.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_27 $&@m.xrb27.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_27 $&@m.xrc27.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_27 $&@m.xra27.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br28 $&v(cbr28)"
echo "RAW cn28 $&v(ccn28)"
echo "RAW vdsat_m1_28 $&@m.xra28.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_28 $&@m.xrb28.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_28 $&@m.xrc28.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_28 $&@m.xra28.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br29 $&v(cbr29)"
echo "RAW cn29 $&v(ccn29)"
echo "RAW vdsat_m1_29 $&@m.xra29.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_29 $&@m.xrb29.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_29 $&@m.xrc29.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_29 $&@m.xra29.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br30 $&v(cbr30)"
echo "RAW cn30 $&v(ccn30)"
echo "RAW vdsat_m1_30 $&@m.xra30.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_30 $&@m.xrb30.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_30 $&@m.xrc30.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_30 $&@m.xra30.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br31 $&v(cbr31)"
echo "RAW cn31 $&v(ccn31)"
echo "RAW vdsat_m1_31 $&@m.xra31.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_31 $&@m.xrb31.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_31 $&@m.xrc31.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_31 $&@m.xra31.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br32 $&v(cbr32)"
echo "RAW cn32 $&v(ccn32)"
echo "RAW vdsat_m1_32 $&@m.xra32.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_32 $&@m.xrb32.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_32 $&@m.xrc32.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_32 $&@m.xra32.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br33 $&v(cbr33)"
echo "RAW cn33 $&v(ccn33)"
echo "RAW vdsat_m1_33 $&@m.xra33.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_33 $&@m.xrb33.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_33 $&@m.xrc33.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_33 $&@m.xra33.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br34 $&v(cbr34)"
echo "RAW cn34 $&v(ccn34)"
echo "RAW vdsat_m1_34 $&@m.xra34.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_34 $&@m.xrb34.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_34 $&@m.xrc34.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_34 $&@m.xra34.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br35 $&v(cbr35)"
echo "RAW cn35 $&v(ccn35)"
echo "RAW vdsat_m1_35 $&@m.xra35.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_35 $&@m.xrb35.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_35 $&@m.xrc35.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_35 $&@m.xra35.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br36 $&v(cbr36)"
echo "RAW cn36 $&v(ccn36)"
echo "RAW vdsat_m1_36 $&@m.xra36.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_36 $&@m.xrb36.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_36 $&@m.xrc36.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_36 $&@m.xra36.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br37 $&v(cbr37)"
echo "RAW cn37 $&v(ccn37)"
echo "RAW vdsat_m1_37 $&@m.xra37.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_37 $&@m.xrb37.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_37 $&@m.xrc37.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_37 $&@m.xra37.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br38 $&v(cbr38)"
echo "RAW cn38 $&v(ccn38)"
echo "RAW vdsat_m1_38 $&@m.xra38.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_38 $&@m.xrb38.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_38 $&@m.xrc38.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_38 $&@m.xra38.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br39 $&v(cbr39)"
echo "RAW cn39 $&v(ccn39)"
echo "RAW vdsat_m1_39 $&@m.xra39.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_39 $&@m.xrb39.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_39 $&@m.xrc39.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_39 $&@m.xra39.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br40 $&v(cbr40)"
echo "RAW cn40 $&v(ccn40)"
echo "RAW vdsat_m1_40 $&@m.xra40.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_40 $&@m.xrb40.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_40 $&@m.xrc40.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_40 $&@m.xra40.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br41 $&v(cbr41)"
echo "RAW cn41 $&v(ccn41)"
echo "RAW vdsat_m1_41 $&@m.xra41.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_41 $&@m.xrb41.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_41 $&@m.xrc41.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_41 $&@m.xra41.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br42 $&v(cbr42)"
echo "RAW cn42 $&v(ccn42)"
echo "RAW vdsat_m1_42 $&@m.xra42.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_42 $&@m.xrb42.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_42 $&@m.xrc42.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_42 $&@m.xra42.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br43 $&v(cbr43)"
echo "RAW cn43 $&v(ccn43)"
echo "RAW vdsat_m1_43 $&@m.xra43.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_43 $&@m.xrb43.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_43 $&@m.xrc43.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_43 $&@m.xra43.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br44 $&v(cbr44)"
echo "RAW cn44 $&v(ccn44)"
echo "RAW vdsat_m1_44 $&@m.xra44.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_44 $&@m.xrb44.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_44 $&@m.xrc44.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_44 $&@m.xra44.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br45 $&v(cbr45)"
echo "RAW cn45 $&v(ccn45)"
echo "RAW vdsat_m1_45 $&@m.xra45.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_45 $&@m.xrb45.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_45 $&@m.xrc45.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_45 $&@m.xra45.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br46 $&v(cbr46)"
echo "RAW cn46 $&v(ccn46)"
echo "RAW vdsat_m1_46 $&@m.xra46.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_46 $&@m.xrb46.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_46 $&@m.xrc46.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_46 $&@m.xra46.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br47 $&v(cbr47)"
echo "RAW cn47 $&v(ccn47)"
echo "RAW vdsat_m1_47 $&@m.xra47.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_47 $&@m.xrb47.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_47 $&@m.xrc47.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_47 $&@m.xra47.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br48 $&v(cbr48)"
echo "RAW cn48 $&v(ccn48)"
echo "RAW vdsat_m1_48 $&@m.xra48.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_48 $&@m.xrb48.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_48 $&@m.xrc48.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_48 $&@m.xra48.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br49 $&v(cbr49)"
echo "RAW cn49 $&v(ccn49)"
echo "RAW vdsat_m1_49 $&@m.xra49.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_49 $&@m.xrb49.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_49 $&@m.xrc49.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_49 $&@m.xra49.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br50 $&v(cbr50)"
echo "RAW cn50 $&v(ccn50)"
echo "RAW vdsat_m1_50 $&@m.xra50.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_50 $&@m.xrb50.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_50 $&@m.xrc50.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_50 $&@m.xra50.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br51 $&v(cbr51)"
echo "RAW cn51 $&v(ccn51)"
echo "RAW vdsat_m1_51 $&@m.xra51.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_51 $&@m.xrb51.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_51 $&@m.xrc51.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_51 $&@m.xra51.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br52 $&v(cbr52)"
echo "RAW cn52 $&v(ccn52)"
echo "RAW vdsat_m1_52 $&@m.xra52.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_52 $&@m.xrb52.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_52 $&@m.xrc52.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_52 $&@m.xra52.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br53 $&v(cbr53)"
echo "RAW cn53 $&v(ccn53)"
echo "RAW vdsat_m1_53 $&@m.xra53.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_53 $&@m.xrb53.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_53 $&@m.xrc53.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_53 $&@m.xra53.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br54 $&v(cbr54)"
echo "RAW cn54 $&v(ccn54)"
echo "RAW vdsat_m1_54 $&@m.xra54.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_54 $&@m.xrb54.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_54 $&@m.xrc54.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_54 $&@m.xra54.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br55 $&v(cbr55)"
echo "RAW cn55 $&v(ccn55)"
echo "RAW vdsat_m1_55 $&@m.xra55.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_55 $&@m.xrb55.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_55 $&@m.xrc55.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_55 $&@m.xra55.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br56 $&v(cbr56)"
echo "RAW cn56 $&v(ccn56)"
echo "RAW vdsat_m1_56 $&@m.xra56.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_56 $&@m.xrb56.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_56 $&@m.xrc56.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_56 $&@m.xra56.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br57 $&v(cbr57)"
echo "RAW cn57 $&v(ccn57)"
echo "RAW vdsat_m1_57 $&@m.xra57.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_57 $&@m.xrb57.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_57 $&@m.xrc57.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_57 $&@m.xra57.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br58 $&v(cbr58)"
echo "RAW cn58 $&v(ccn58)"
echo "RAW vdsat_m1_58 $&@m.xra58.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_58 $&@m.xrb58.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_58 $&@m.xrc58.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_58 $&@m.xra58.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br59 $&v(cbr59)"
echo "RAW cn59 $&v(ccn59)"
echo "RAW vdsat_m1_59 $&@m.xra59.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_59 $&@m.xrb59.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_59 $&@m.xrc59.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_59 $&@m.xra59.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br60 $&v(cbr60)"
echo "RAW cn60 $&v(ccn60)"
echo "RAW vdsat_m1_60 $&@m.xra60.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_60 $&@m.xrb60.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_60 $&@m.xrc60.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_60 $&@m.xra60.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br61 $&v(cbr61)"
echo "RAW cn61 $&v(ccn61)"
echo "RAW vdsat_m1_61 $&@m.xra61.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_61 $&@m.xrb61.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_61 $&@m.xrc61.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_61 $&@m.xra61.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br62 $&v(cbr62)"
echo "RAW cn62 $&v(ccn62)"
echo "RAW vdsat_m1_62 $&@m.xra62.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_62 $&@m.xrb62.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_62 $&@m.xrc62.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_62 $&@m.xra62.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br63 $&v(cbr63)"
echo "RAW cn63 $&v(ccn63)"
echo "RAW vdsat_m1_63 $&@m.xra63.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_63 $&@m.xrb63.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_63 $&@m.xrc63.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_63 $&@m.xra63.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br64 $&v(cbr64)"
echo "RAW cn64 $&v(ccn64)"
echo "RAW vdsat_m1_64 $&@m.xra64.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_64 $&@m.xrb64.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_64 $&@m.xrc64.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_64 $&@m.xra64.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br65 $&v(cbr65)"
echo "RAW cn65 $&v(ccn65)"
echo "RAW vdsat_m1_65 $&@m.xra65.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_65 $&@m.xrb65.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_65 $&@m.xrc65.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_65 $&@m.xra65.msky130_fd_pr__pfet_g5v0d10v5[gds]"
echo "RAW br66 $&v(cbr66)"
echo "RAW cn66 $&v(ccn66)"
echo "RAW vdsat_m1_66 $&@m.xra66.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m2_66 $&@m.xrb66.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW vdsat_m3_66 $&@m.xrc66.msky130_fd_pr__pfet_g5v0d10v5[vdsat]"
echo "RAW gds_m1_66 $&@m.xra66.msky130_fd_pr__pfet_g5v0d10v5[gds]"
.endc
.end

* ----------------------------------------------------------------------
* weight_standin.spice
* rc-style stand-in for dac10_array, one device a branch
* ----------------------------------------------------------------------

* Each thermometer branch is one device 16 units wide. The VDD piece of
* BR40 hangs on 100 ohm and the others on 1 ohm, and BR40 has 3 fF to
* the substrate where the others have 1 fF.

.subckt dac10_array VDD VBP BR0 BR1 BR2 BR3 BR4 BR5 BR6 BR7 BR8 BR9 BR10 BR11
+ BR12 BR13 BR14 BR15 BR16 BR17 BR18 BR19 BR20 BR21 BR22 BR23 BR24 BR25 BR26
+ BR27 BR28 BR29 BR30 BR31 BR32 BR33 BR34 BR35 BR36 BR37 BR38 BR39 BR40 BR41
+ BR42 BR43 BR44 BR45 BR46 BR47 BR48 BR49 BR50 BR51 BR52 BR53 BR54 BR55 BR56
+ BR57 BR58 BR59 BR60 BR61 BR62 BR63 BR64 BR65 BR66
X0 BR0__1 VBP VDD__0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS0 VDD VDD__0 1
RD0 BR0 BR0__1 1
CG0 BR0__1 untied_substrate 1e-15
CV0 BR0 VDD__0 0.5e-15
X1 BR1__1 VBP VDD__1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS1 VDD VDD__1 1
RD1 BR1 BR1__1 1
CG1 BR1__1 untied_substrate 1e-15
CV1 BR1 VDD__1 0.5e-15
X2 BR2__1 VBP VDD__2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS2 VDD VDD__2 1
RD2 BR2 BR2__1 1
CG2 BR2__1 untied_substrate 1e-15
CV2 BR2 VDD__2 0.5e-15
X3 BR3__1 VBP VDD__3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS3 VDD VDD__3 1
RD3 BR3 BR3__1 1
CG3 BR3__1 untied_substrate 1e-15
CV3 BR3 VDD__3 0.5e-15
X4 BR4__1 VBP VDD__4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS4 VDD VDD__4 1
RD4 BR4 BR4__1 1
CG4 BR4__1 untied_substrate 1e-15
CV4 BR4 VDD__4 0.5e-15
X5 BR5__1 VBP VDD__5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS5 VDD VDD__5 1
RD5 BR5 BR5__1 1
CG5 BR5__1 untied_substrate 1e-15
CV5 BR5 VDD__5 0.5e-15
X6 BR6__1 VBP VDD__6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS6 VDD VDD__6 1
RD6 BR6 BR6__1 1
CG6 BR6__1 untied_substrate 1e-15
CV6 BR6 VDD__6 0.5e-15
X7 BR7__1 VBP VDD__7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS7 VDD VDD__7 1
RD7 BR7 BR7__1 1
CG7 BR7__1 untied_substrate 1e-15
CV7 BR7 VDD__7 0.5e-15
X8 BR8__1 VBP VDD__8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS8 VDD VDD__8 1
RD8 BR8 BR8__1 1
CG8 BR8__1 untied_substrate 1e-15
CV8 BR8 VDD__8 0.5e-15
X9 BR9__1 VBP VDD__9 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS9 VDD VDD__9 1
RD9 BR9 BR9__1 1
CG9 BR9__1 untied_substrate 1e-15
CV9 BR9 VDD__9 0.5e-15
X10 BR10__1 VBP VDD__10 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS10 VDD VDD__10 1
RD10 BR10 BR10__1 1
CG10 BR10__1 untied_substrate 1e-15
CV10 BR10 VDD__10 0.5e-15
X11 BR11__1 VBP VDD__11 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS11 VDD VDD__11 1
RD11 BR11 BR11__1 1
CG11 BR11__1 untied_substrate 1e-15
CV11 BR11 VDD__11 0.5e-15
X12 BR12__1 VBP VDD__12 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS12 VDD VDD__12 1
RD12 BR12 BR12__1 1
CG12 BR12__1 untied_substrate 1e-15
CV12 BR12 VDD__12 0.5e-15
X13 BR13__1 VBP VDD__13 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS13 VDD VDD__13 1
RD13 BR13 BR13__1 1
CG13 BR13__1 untied_substrate 1e-15
CV13 BR13 VDD__13 0.5e-15
X14 BR14__1 VBP VDD__14 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS14 VDD VDD__14 1
RD14 BR14 BR14__1 1
CG14 BR14__1 untied_substrate 1e-15
CV14 BR14 VDD__14 0.5e-15
X15 BR15__1 VBP VDD__15 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS15 VDD VDD__15 1
RD15 BR15 BR15__1 1
CG15 BR15__1 untied_substrate 1e-15
CV15 BR15 VDD__15 0.5e-15
X16 BR16__1 VBP VDD__16 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS16 VDD VDD__16 1
RD16 BR16 BR16__1 1
CG16 BR16__1 untied_substrate 1e-15
CV16 BR16 VDD__16 0.5e-15
X17 BR17__1 VBP VDD__17 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS17 VDD VDD__17 1
RD17 BR17 BR17__1 1
CG17 BR17__1 untied_substrate 1e-15
CV17 BR17 VDD__17 0.5e-15
X18 BR18__1 VBP VDD__18 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS18 VDD VDD__18 1
RD18 BR18 BR18__1 1
CG18 BR18__1 untied_substrate 1e-15
CV18 BR18 VDD__18 0.5e-15
X19 BR19__1 VBP VDD__19 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS19 VDD VDD__19 1
RD19 BR19 BR19__1 1
CG19 BR19__1 untied_substrate 1e-15
CV19 BR19 VDD__19 0.5e-15
X20 BR20__1 VBP VDD__20 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS20 VDD VDD__20 1
RD20 BR20 BR20__1 1
CG20 BR20__1 untied_substrate 1e-15
CV20 BR20 VDD__20 0.5e-15
X21 BR21__1 VBP VDD__21 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS21 VDD VDD__21 1
RD21 BR21 BR21__1 1
CG21 BR21__1 untied_substrate 1e-15
CV21 BR21 VDD__21 0.5e-15
X22 BR22__1 VBP VDD__22 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS22 VDD VDD__22 1
RD22 BR22 BR22__1 1
CG22 BR22__1 untied_substrate 1e-15
CV22 BR22 VDD__22 0.5e-15
X23 BR23__1 VBP VDD__23 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS23 VDD VDD__23 1
RD23 BR23 BR23__1 1
CG23 BR23__1 untied_substrate 1e-15
CV23 BR23 VDD__23 0.5e-15
X24 BR24__1 VBP VDD__24 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS24 VDD VDD__24 1
RD24 BR24 BR24__1 1
CG24 BR24__1 untied_substrate 1e-15
CV24 BR24 VDD__24 0.5e-15
X25 BR25__1 VBP VDD__25 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS25 VDD VDD__25 1
RD25 BR25 BR25__1 1
CG25 BR25__1 untied_substrate 1e-15
CV25 BR25 VDD__25 0.5e-15
X26 BR26__1 VBP VDD__26 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS26 VDD VDD__26 1
RD26 BR26 BR26__1 1
CG26 BR26__1 untied_substrate 1e-15
CV26 BR26 VDD__26 0.5e-15
X27 BR27__1 VBP VDD__27 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS27 VDD VDD__27 1
RD27 BR27 BR27__1 1
CG27 BR27__1 untied_substrate 1e-15
CV27 BR27 VDD__27 0.5e-15
X28 BR28__1 VBP VDD__28 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS28 VDD VDD__28 1
RD28 BR28 BR28__1 1
CG28 BR28__1 untied_substrate 1e-15
CV28 BR28 VDD__28 0.5e-15
X29 BR29__1 VBP VDD__29 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS29 VDD VDD__29 1
RD29 BR29 BR29__1 1
CG29 BR29__1 untied_substrate 1e-15
CV29 BR29 VDD__29 0.5e-15
X30 BR30__1 VBP VDD__30 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS30 VDD VDD__30 1
RD30 BR30 BR30__1 1
CG30 BR30__1 untied_substrate 1e-15
CV30 BR30 VDD__30 0.5e-15
X31 BR31__1 VBP VDD__31 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS31 VDD VDD__31 1
RD31 BR31 BR31__1 1
CG31 BR31__1 untied_substrate 1e-15
CV31 BR31 VDD__31 0.5e-15
X32 BR32__1 VBP VDD__32 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS32 VDD VDD__32 1
RD32 BR32 BR32__1 1
CG32 BR32__1 untied_substrate 1e-15
CV32 BR32 VDD__32 0.5e-15
X33 BR33__1 VBP VDD__33 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS33 VDD VDD__33 1
RD33 BR33 BR33__1 1
CG33 BR33__1 untied_substrate 1e-15
CV33 BR33 VDD__33 0.5e-15
X34 BR34__1 VBP VDD__34 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS34 VDD VDD__34 1
RD34 BR34 BR34__1 1
CG34 BR34__1 untied_substrate 1e-15
CV34 BR34 VDD__34 0.5e-15
X35 BR35__1 VBP VDD__35 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS35 VDD VDD__35 1
RD35 BR35 BR35__1 1
CG35 BR35__1 untied_substrate 1e-15
CV35 BR35 VDD__35 0.5e-15
X36 BR36__1 VBP VDD__36 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS36 VDD VDD__36 1
RD36 BR36 BR36__1 1
CG36 BR36__1 untied_substrate 1e-15
CV36 BR36 VDD__36 0.5e-15
X37 BR37__1 VBP VDD__37 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS37 VDD VDD__37 1
RD37 BR37 BR37__1 1
CG37 BR37__1 untied_substrate 1e-15
CV37 BR37 VDD__37 0.5e-15
X38 BR38__1 VBP VDD__38 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS38 VDD VDD__38 1
RD38 BR38 BR38__1 1
CG38 BR38__1 untied_substrate 1e-15
CV38 BR38 VDD__38 0.5e-15
X39 BR39__1 VBP VDD__39 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS39 VDD VDD__39 1
RD39 BR39 BR39__1 1
CG39 BR39__1 untied_substrate 1e-15
CV39 BR39 VDD__39 0.5e-15
X40 BR40__1 VBP VDD__40 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS40 VDD VDD__40 100
RD40 BR40 BR40__1 1
CG40 BR40__1 untied_substrate 3e-15
CV40 BR40 VDD__40 0.5e-15
X41 BR41__1 VBP VDD__41 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS41 VDD VDD__41 1
RD41 BR41 BR41__1 1
CG41 BR41__1 untied_substrate 1e-15
CV41 BR41 VDD__41 0.5e-15
X42 BR42__1 VBP VDD__42 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS42 VDD VDD__42 1
RD42 BR42 BR42__1 1
CG42 BR42__1 untied_substrate 1e-15
CV42 BR42 VDD__42 0.5e-15
X43 BR43__1 VBP VDD__43 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS43 VDD VDD__43 1
RD43 BR43 BR43__1 1
CG43 BR43__1 untied_substrate 1e-15
CV43 BR43 VDD__43 0.5e-15
X44 BR44__1 VBP VDD__44 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS44 VDD VDD__44 1
RD44 BR44 BR44__1 1
CG44 BR44__1 untied_substrate 1e-15
CV44 BR44 VDD__44 0.5e-15
X45 BR45__1 VBP VDD__45 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS45 VDD VDD__45 1
RD45 BR45 BR45__1 1
CG45 BR45__1 untied_substrate 1e-15
CV45 BR45 VDD__45 0.5e-15
X46 BR46__1 VBP VDD__46 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS46 VDD VDD__46 1
RD46 BR46 BR46__1 1
CG46 BR46__1 untied_substrate 1e-15
CV46 BR46 VDD__46 0.5e-15
X47 BR47__1 VBP VDD__47 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS47 VDD VDD__47 1
RD47 BR47 BR47__1 1
CG47 BR47__1 untied_substrate 1e-15
CV47 BR47 VDD__47 0.5e-15
X48 BR48__1 VBP VDD__48 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS48 VDD VDD__48 1
RD48 BR48 BR48__1 1
CG48 BR48__1 untied_substrate 1e-15
CV48 BR48 VDD__48 0.5e-15
X49 BR49__1 VBP VDD__49 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS49 VDD VDD__49 1
RD49 BR49 BR49__1 1
CG49 BR49__1 untied_substrate 1e-15
CV49 BR49 VDD__49 0.5e-15
X50 BR50__1 VBP VDD__50 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS50 VDD VDD__50 1
RD50 BR50 BR50__1 1
CG50 BR50__1 untied_substrate 1e-15
CV50 BR50 VDD__50 0.5e-15
X51 BR51__1 VBP VDD__51 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS51 VDD VDD__51 1
RD51 BR51 BR51__1 1
CG51 BR51__1 untied_substrate 1e-15
CV51 BR51 VDD__51 0.5e-15
X52 BR52__1 VBP VDD__52 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS52 VDD VDD__52 1
RD52 BR52 BR52__1 1
CG52 BR52__1 untied_substrate 1e-15
CV52 BR52 VDD__52 0.5e-15
X53 BR53__1 VBP VDD__53 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS53 VDD VDD__53 1
RD53 BR53 BR53__1 1
CG53 BR53__1 untied_substrate 1e-15
CV53 BR53 VDD__53 0.5e-15
X54 BR54__1 VBP VDD__54 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS54 VDD VDD__54 1
RD54 BR54 BR54__1 1
CG54 BR54__1 untied_substrate 1e-15
CV54 BR54 VDD__54 0.5e-15
X55 BR55__1 VBP VDD__55 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS55 VDD VDD__55 1
RD55 BR55 BR55__1 1
CG55 BR55__1 untied_substrate 1e-15
CV55 BR55 VDD__55 0.5e-15
X56 BR56__1 VBP VDD__56 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS56 VDD VDD__56 1
RD56 BR56 BR56__1 1
CG56 BR56__1 untied_substrate 1e-15
CV56 BR56 VDD__56 0.5e-15
X57 BR57__1 VBP VDD__57 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS57 VDD VDD__57 1
RD57 BR57 BR57__1 1
CG57 BR57__1 untied_substrate 1e-15
CV57 BR57 VDD__57 0.5e-15
X58 BR58__1 VBP VDD__58 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS58 VDD VDD__58 1
RD58 BR58 BR58__1 1
CG58 BR58__1 untied_substrate 1e-15
CV58 BR58 VDD__58 0.5e-15
X59 BR59__1 VBP VDD__59 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS59 VDD VDD__59 1
RD59 BR59 BR59__1 1
CG59 BR59__1 untied_substrate 1e-15
CV59 BR59 VDD__59 0.5e-15
X60 BR60__1 VBP VDD__60 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS60 VDD VDD__60 1
RD60 BR60 BR60__1 1
CG60 BR60__1 untied_substrate 1e-15
CV60 BR60 VDD__60 0.5e-15
X61 BR61__1 VBP VDD__61 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS61 VDD VDD__61 1
RD61 BR61 BR61__1 1
CG61 BR61__1 untied_substrate 1e-15
CV61 BR61 VDD__61 0.5e-15
X62 BR62__1 VBP VDD__62 VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.08 l=6.03
RS62 VDD VDD__62 1
RD62 BR62 BR62__1 1
CG62 BR62__1 untied_substrate 1e-15
CV62 BR62 VDD__62 0.5e-15
X63 BR63__1 VBP VDD__63 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.005 l=6.03
RS63 VDD VDD__63 1
RD63 BR63 BR63__1 1
CG63 BR63__1 untied_substrate 1e-15
CV63 BR63 VDD__63 0.5e-15
X64 BR64__1 VBP VDD__64 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.01 l=6.03
RS64 VDD VDD__64 1
RD64 BR64 BR64__1 1
CG64 BR64__1 untied_substrate 1e-15
CV64 BR64 VDD__64 0.5e-15
X65 BR65__1 VBP VDD__65 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4.02 l=6.03
RS65 VDD VDD__65 1
RD65 BR65 BR65__1 1
CG65 BR65__1 untied_substrate 1e-15
CV65 BR65 VDD__65 0.5e-15
X66 BR66__1 VBP VDD__66 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8.04 l=6.03
RS66 VDD VDD__66 1
RD66 BR66 BR66__1 1
CG66 BR66__1 untied_substrate 1e-15
CV66 BR66 VDD__66 0.5e-15
CG67 VBP untied_substrate 5e-15
CV67 VBP VDD 2e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends dac10_array

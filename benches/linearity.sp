linearity of dac10, one branch on IOUTP at each point
* ----------------------------------------------------------------------
* linearity.sp
* branch weights by an index sweep, written by linearity_deck.py
* ----------------------------------------------------------------------

* Point k of the index sweep steers branch k to IOUTP and the other 66
* to IOUTN, so the total is steered, never switched off. Both outputs
* are held at the voltage that 250 ohm gives at half scale. The currents
* go to weights.txt at 13 digits, which echo would cut to 6.

.param vout = 0.128
.param iref = 16u

* At the default pivrel of 1e-3 the solves of some extractions are not
* accurate enough for Newton, which then stalls at switching points and
* falls back to gmin stepping, 50 s a point on one tt extraction against
* 2.6 s at 0.01.
.options pivrel=0.01

* ---- supply, sink and outputs ----------------------------------------
VDD      vsup   0      DC {vdd}
VIDX     idx    0      DC 0
XDUT vsup 0 iref ioutp ioutn swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12
+ swp13 swp14 swp15 swp16 swp17 swp18 swp19 swp20 swp21 swp22 swp23 swp24 swp25 swp26 swp27 swp28
+ swp29 swp30 swp31 swp32 swp33 swp34 swp35 swp36 swp37 swp38 swp39 swp40 swp41 swp42 swp43 swp44
+ swp45 swp46 swp47 swp48 swp49 swp50 swp51 swp52 swp53 swp54 swp55 swp56 swp57 swp58 swp59 swp60
+ swp61 swp62 swp63 swp64 swp65 swp66 swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11
+ swn12 swn13 swn14 swn15 swn16 swn17 swn18 swn19 swn20 swn21 swn22 swn23 swn24 swn25 swn26 swn27
+ swn28 swn29 swn30 swn31 swn32 swn33 swn34 swn35 swn36 swn37 swn38 swn39 swn40 swn41 swn42 swn43
+ swn44 swn45 swn46 swn47 swn48 swn49 swn50 swn51 swn52 swn53 swn54 swn55 swn56 swn57 swn58 swn59
+ swn60 swn61 swn62 swn63 swn64 swn65 swn66 dac10
VSINK    iref   sink   DC 0
ISINK    sink   0      DC {iref}
RSINK    sink   0      62.5Meg
CSINK    sink   0      50f
VOUTP    ioutp  0      DC {vout}
VOUTN    ioutn  0      DC {vout}

* ---- gate drivers ---------------------------------------------------
BSWP0 swp0 0 V = abs(v(idx) - 0) < 0.5 ? 0 : v(vsup)
BSWN0 swn0 0 V = abs(v(idx) - 0) < 0.5 ? v(vsup) : 0
BSWP1 swp1 0 V = abs(v(idx) - 1) < 0.5 ? 0 : v(vsup)
BSWN1 swn1 0 V = abs(v(idx) - 1) < 0.5 ? v(vsup) : 0
BSWP2 swp2 0 V = abs(v(idx) - 2) < 0.5 ? 0 : v(vsup)
BSWN2 swn2 0 V = abs(v(idx) - 2) < 0.5 ? v(vsup) : 0
BSWP3 swp3 0 V = abs(v(idx) - 3) < 0.5 ? 0 : v(vsup)
BSWN3 swn3 0 V = abs(v(idx) - 3) < 0.5 ? v(vsup) : 0
BSWP4 swp4 0 V = abs(v(idx) - 4) < 0.5 ? 0 : v(vsup)
BSWN4 swn4 0 V = abs(v(idx) - 4) < 0.5 ? v(vsup) : 0
BSWP5 swp5 0 V = abs(v(idx) - 5) < 0.5 ? 0 : v(vsup)
BSWN5 swn5 0 V = abs(v(idx) - 5) < 0.5 ? v(vsup) : 0
BSWP6 swp6 0 V = abs(v(idx) - 6) < 0.5 ? 0 : v(vsup)
BSWN6 swn6 0 V = abs(v(idx) - 6) < 0.5 ? v(vsup) : 0
BSWP7 swp7 0 V = abs(v(idx) - 7) < 0.5 ? 0 : v(vsup)
BSWN7 swn7 0 V = abs(v(idx) - 7) < 0.5 ? v(vsup) : 0
BSWP8 swp8 0 V = abs(v(idx) - 8) < 0.5 ? 0 : v(vsup)
BSWN8 swn8 0 V = abs(v(idx) - 8) < 0.5 ? v(vsup) : 0
BSWP9 swp9 0 V = abs(v(idx) - 9) < 0.5 ? 0 : v(vsup)
BSWN9 swn9 0 V = abs(v(idx) - 9) < 0.5 ? v(vsup) : 0
BSWP10 swp10 0 V = abs(v(idx) - 10) < 0.5 ? 0 : v(vsup)
BSWN10 swn10 0 V = abs(v(idx) - 10) < 0.5 ? v(vsup) : 0
BSWP11 swp11 0 V = abs(v(idx) - 11) < 0.5 ? 0 : v(vsup)
BSWN11 swn11 0 V = abs(v(idx) - 11) < 0.5 ? v(vsup) : 0
BSWP12 swp12 0 V = abs(v(idx) - 12) < 0.5 ? 0 : v(vsup)
BSWN12 swn12 0 V = abs(v(idx) - 12) < 0.5 ? v(vsup) : 0
BSWP13 swp13 0 V = abs(v(idx) - 13) < 0.5 ? 0 : v(vsup)
BSWN13 swn13 0 V = abs(v(idx) - 13) < 0.5 ? v(vsup) : 0
BSWP14 swp14 0 V = abs(v(idx) - 14) < 0.5 ? 0 : v(vsup)
BSWN14 swn14 0 V = abs(v(idx) - 14) < 0.5 ? v(vsup) : 0
BSWP15 swp15 0 V = abs(v(idx) - 15) < 0.5 ? 0 : v(vsup)
BSWN15 swn15 0 V = abs(v(idx) - 15) < 0.5 ? v(vsup) : 0
BSWP16 swp16 0 V = abs(v(idx) - 16) < 0.5 ? 0 : v(vsup)
BSWN16 swn16 0 V = abs(v(idx) - 16) < 0.5 ? v(vsup) : 0
BSWP17 swp17 0 V = abs(v(idx) - 17) < 0.5 ? 0 : v(vsup)
BSWN17 swn17 0 V = abs(v(idx) - 17) < 0.5 ? v(vsup) : 0
BSWP18 swp18 0 V = abs(v(idx) - 18) < 0.5 ? 0 : v(vsup)
BSWN18 swn18 0 V = abs(v(idx) - 18) < 0.5 ? v(vsup) : 0
BSWP19 swp19 0 V = abs(v(idx) - 19) < 0.5 ? 0 : v(vsup)
BSWN19 swn19 0 V = abs(v(idx) - 19) < 0.5 ? v(vsup) : 0
BSWP20 swp20 0 V = abs(v(idx) - 20) < 0.5 ? 0 : v(vsup)
BSWN20 swn20 0 V = abs(v(idx) - 20) < 0.5 ? v(vsup) : 0
BSWP21 swp21 0 V = abs(v(idx) - 21) < 0.5 ? 0 : v(vsup)
BSWN21 swn21 0 V = abs(v(idx) - 21) < 0.5 ? v(vsup) : 0
BSWP22 swp22 0 V = abs(v(idx) - 22) < 0.5 ? 0 : v(vsup)
BSWN22 swn22 0 V = abs(v(idx) - 22) < 0.5 ? v(vsup) : 0
BSWP23 swp23 0 V = abs(v(idx) - 23) < 0.5 ? 0 : v(vsup)
BSWN23 swn23 0 V = abs(v(idx) - 23) < 0.5 ? v(vsup) : 0
BSWP24 swp24 0 V = abs(v(idx) - 24) < 0.5 ? 0 : v(vsup)
BSWN24 swn24 0 V = abs(v(idx) - 24) < 0.5 ? v(vsup) : 0
BSWP25 swp25 0 V = abs(v(idx) - 25) < 0.5 ? 0 : v(vsup)
BSWN25 swn25 0 V = abs(v(idx) - 25) < 0.5 ? v(vsup) : 0
BSWP26 swp26 0 V = abs(v(idx) - 26) < 0.5 ? 0 : v(vsup)
BSWN26 swn26 0 V = abs(v(idx) - 26) < 0.5 ? v(vsup) : 0
BSWP27 swp27 0 V = abs(v(idx) - 27) < 0.5 ? 0 : v(vsup)
BSWN27 swn27 0 V = abs(v(idx) - 27) < 0.5 ? v(vsup) : 0
BSWP28 swp28 0 V = abs(v(idx) - 28) < 0.5 ? 0 : v(vsup)
BSWN28 swn28 0 V = abs(v(idx) - 28) < 0.5 ? v(vsup) : 0
BSWP29 swp29 0 V = abs(v(idx) - 29) < 0.5 ? 0 : v(vsup)
BSWN29 swn29 0 V = abs(v(idx) - 29) < 0.5 ? v(vsup) : 0
BSWP30 swp30 0 V = abs(v(idx) - 30) < 0.5 ? 0 : v(vsup)
BSWN30 swn30 0 V = abs(v(idx) - 30) < 0.5 ? v(vsup) : 0
BSWP31 swp31 0 V = abs(v(idx) - 31) < 0.5 ? 0 : v(vsup)
BSWN31 swn31 0 V = abs(v(idx) - 31) < 0.5 ? v(vsup) : 0
BSWP32 swp32 0 V = abs(v(idx) - 32) < 0.5 ? 0 : v(vsup)
BSWN32 swn32 0 V = abs(v(idx) - 32) < 0.5 ? v(vsup) : 0
BSWP33 swp33 0 V = abs(v(idx) - 33) < 0.5 ? 0 : v(vsup)
BSWN33 swn33 0 V = abs(v(idx) - 33) < 0.5 ? v(vsup) : 0
BSWP34 swp34 0 V = abs(v(idx) - 34) < 0.5 ? 0 : v(vsup)
BSWN34 swn34 0 V = abs(v(idx) - 34) < 0.5 ? v(vsup) : 0
BSWP35 swp35 0 V = abs(v(idx) - 35) < 0.5 ? 0 : v(vsup)
BSWN35 swn35 0 V = abs(v(idx) - 35) < 0.5 ? v(vsup) : 0
BSWP36 swp36 0 V = abs(v(idx) - 36) < 0.5 ? 0 : v(vsup)
BSWN36 swn36 0 V = abs(v(idx) - 36) < 0.5 ? v(vsup) : 0
BSWP37 swp37 0 V = abs(v(idx) - 37) < 0.5 ? 0 : v(vsup)
BSWN37 swn37 0 V = abs(v(idx) - 37) < 0.5 ? v(vsup) : 0
BSWP38 swp38 0 V = abs(v(idx) - 38) < 0.5 ? 0 : v(vsup)
BSWN38 swn38 0 V = abs(v(idx) - 38) < 0.5 ? v(vsup) : 0
BSWP39 swp39 0 V = abs(v(idx) - 39) < 0.5 ? 0 : v(vsup)
BSWN39 swn39 0 V = abs(v(idx) - 39) < 0.5 ? v(vsup) : 0
BSWP40 swp40 0 V = abs(v(idx) - 40) < 0.5 ? 0 : v(vsup)
BSWN40 swn40 0 V = abs(v(idx) - 40) < 0.5 ? v(vsup) : 0
BSWP41 swp41 0 V = abs(v(idx) - 41) < 0.5 ? 0 : v(vsup)
BSWN41 swn41 0 V = abs(v(idx) - 41) < 0.5 ? v(vsup) : 0
BSWP42 swp42 0 V = abs(v(idx) - 42) < 0.5 ? 0 : v(vsup)
BSWN42 swn42 0 V = abs(v(idx) - 42) < 0.5 ? v(vsup) : 0
BSWP43 swp43 0 V = abs(v(idx) - 43) < 0.5 ? 0 : v(vsup)
BSWN43 swn43 0 V = abs(v(idx) - 43) < 0.5 ? v(vsup) : 0
BSWP44 swp44 0 V = abs(v(idx) - 44) < 0.5 ? 0 : v(vsup)
BSWN44 swn44 0 V = abs(v(idx) - 44) < 0.5 ? v(vsup) : 0
BSWP45 swp45 0 V = abs(v(idx) - 45) < 0.5 ? 0 : v(vsup)
BSWN45 swn45 0 V = abs(v(idx) - 45) < 0.5 ? v(vsup) : 0
BSWP46 swp46 0 V = abs(v(idx) - 46) < 0.5 ? 0 : v(vsup)
BSWN46 swn46 0 V = abs(v(idx) - 46) < 0.5 ? v(vsup) : 0
BSWP47 swp47 0 V = abs(v(idx) - 47) < 0.5 ? 0 : v(vsup)
BSWN47 swn47 0 V = abs(v(idx) - 47) < 0.5 ? v(vsup) : 0
BSWP48 swp48 0 V = abs(v(idx) - 48) < 0.5 ? 0 : v(vsup)
BSWN48 swn48 0 V = abs(v(idx) - 48) < 0.5 ? v(vsup) : 0
BSWP49 swp49 0 V = abs(v(idx) - 49) < 0.5 ? 0 : v(vsup)
BSWN49 swn49 0 V = abs(v(idx) - 49) < 0.5 ? v(vsup) : 0
BSWP50 swp50 0 V = abs(v(idx) - 50) < 0.5 ? 0 : v(vsup)
BSWN50 swn50 0 V = abs(v(idx) - 50) < 0.5 ? v(vsup) : 0
BSWP51 swp51 0 V = abs(v(idx) - 51) < 0.5 ? 0 : v(vsup)
BSWN51 swn51 0 V = abs(v(idx) - 51) < 0.5 ? v(vsup) : 0
BSWP52 swp52 0 V = abs(v(idx) - 52) < 0.5 ? 0 : v(vsup)
BSWN52 swn52 0 V = abs(v(idx) - 52) < 0.5 ? v(vsup) : 0
BSWP53 swp53 0 V = abs(v(idx) - 53) < 0.5 ? 0 : v(vsup)
BSWN53 swn53 0 V = abs(v(idx) - 53) < 0.5 ? v(vsup) : 0
BSWP54 swp54 0 V = abs(v(idx) - 54) < 0.5 ? 0 : v(vsup)
BSWN54 swn54 0 V = abs(v(idx) - 54) < 0.5 ? v(vsup) : 0
BSWP55 swp55 0 V = abs(v(idx) - 55) < 0.5 ? 0 : v(vsup)
BSWN55 swn55 0 V = abs(v(idx) - 55) < 0.5 ? v(vsup) : 0
BSWP56 swp56 0 V = abs(v(idx) - 56) < 0.5 ? 0 : v(vsup)
BSWN56 swn56 0 V = abs(v(idx) - 56) < 0.5 ? v(vsup) : 0
BSWP57 swp57 0 V = abs(v(idx) - 57) < 0.5 ? 0 : v(vsup)
BSWN57 swn57 0 V = abs(v(idx) - 57) < 0.5 ? v(vsup) : 0
BSWP58 swp58 0 V = abs(v(idx) - 58) < 0.5 ? 0 : v(vsup)
BSWN58 swn58 0 V = abs(v(idx) - 58) < 0.5 ? v(vsup) : 0
BSWP59 swp59 0 V = abs(v(idx) - 59) < 0.5 ? 0 : v(vsup)
BSWN59 swn59 0 V = abs(v(idx) - 59) < 0.5 ? v(vsup) : 0
BSWP60 swp60 0 V = abs(v(idx) - 60) < 0.5 ? 0 : v(vsup)
BSWN60 swn60 0 V = abs(v(idx) - 60) < 0.5 ? v(vsup) : 0
BSWP61 swp61 0 V = abs(v(idx) - 61) < 0.5 ? 0 : v(vsup)
BSWN61 swn61 0 V = abs(v(idx) - 61) < 0.5 ? v(vsup) : 0
BSWP62 swp62 0 V = abs(v(idx) - 62) < 0.5 ? 0 : v(vsup)
BSWN62 swn62 0 V = abs(v(idx) - 62) < 0.5 ? v(vsup) : 0
BSWP63 swp63 0 V = abs(v(idx) - 63) < 0.5 ? 0 : v(vsup)
BSWN63 swn63 0 V = abs(v(idx) - 63) < 0.5 ? v(vsup) : 0
BSWP64 swp64 0 V = abs(v(idx) - 64) < 0.5 ? 0 : v(vsup)
BSWN64 swn64 0 V = abs(v(idx) - 64) < 0.5 ? v(vsup) : 0
BSWP65 swp65 0 V = abs(v(idx) - 65) < 0.5 ? 0 : v(vsup)
BSWN65 swn65 0 V = abs(v(idx) - 65) < 0.5 ? v(vsup) : 0
BSWP66 swp66 0 V = abs(v(idx) - 66) < 0.5 ? 0 : v(vsup)
BSWN66 swn66 0 V = abs(v(idx) - 66) < 0.5 ? v(vsup) : 0

.control
set num_threads=1
dc VIDX 0 66 1
let wp = i(voutp)
let wn = i(voutn)
let isup = i(vdd)
set wr_singlescale
set wr_vecnames
wrdata weights.txt wp wn isup
.endc
.end

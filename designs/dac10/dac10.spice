* ----------------------------------------------------------------------
* dac10.spice
* dac10 analog core, written by top_netlist.py
* ----------------------------------------------------------------------

.subckt dac10 VDD VSS IREF IOUTP IOUTN SWP0 SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10 SWP11
+ SWP12 SWP13 SWP14 SWP15 SWP16 SWP17 SWP18 SWP19 SWP20 SWP21 SWP22 SWP23 SWP24 SWP25 SWP26 SWP27
+ SWP28 SWP29 SWP30 SWP31 SWP32 SWP33 SWP34 SWP35 SWP36 SWP37 SWP38 SWP39 SWP40 SWP41 SWP42 SWP43
+ SWP44 SWP45 SWP46 SWP47 SWP48 SWP49 SWP50 SWP51 SWP52 SWP53 SWP54 SWP55 SWP56 SWP57 SWP58 SWP59
+ SWP60 SWP61 SWP62 SWP63 SWP64 SWP65 SWP66 SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 SWN7 SWN8 SWN9 SWN10
+ SWN11 SWN12 SWN13 SWN14 SWN15 SWN16 SWN17 SWN18 SWN19 SWN20 SWN21 SWN22 SWN23 SWN24 SWN25 SWN26
+ SWN27 SWN28 SWN29 SWN30 SWN31 SWN32 SWN33 SWN34 SWN35 SWN36 SWN37 SWN38 SWN39 SWN40 SWN41 SWN42
+ SWN43 SWN44 SWN45 SWN46 SWN47 SWN48 SWN49 SWN50 SWN51 SWN52 SWN53 SWN54 SWN55 SWN56 SWN57 SWN58
+ SWN59 SWN60 SWN61 SWN62 SWN63 SWN64 SWN65 SWN66
XARRAY VDD VBP BR0 BR1 BR2 BR3 BR4 BR5 BR6 BR7 BR8 BR9 BR10 BR11 BR12 BR13 BR14 BR15 BR16 BR17 BR18
+ BR19 BR20 BR21 BR22 BR23 BR24 BR25 BR26 BR27 BR28 BR29 BR30 BR31 BR32 BR33 BR34 BR35 BR36 BR37
+ BR38 BR39 BR40 BR41 BR42 BR43 BR44 BR45 BR46 BR47 BR48 BR49 BR50 BR51 BR52 BR53 BR54 BR55 BR56
+ BR57 BR58 BR59 BR60 BR61 BR62 BR63 BR64 BR65 BR66 dac10_array
XBIAS VDD VSS IREF VBP VBC dac10_bias
XSW0 VDD VBC BR0 SWP0 SWN0 IOUTP IOUTN sw_cell
XSW1 VDD VBC BR1 SWP1 SWN1 IOUTP IOUTN sw_cell
XSW2 VDD VBC BR2 SWP2 SWN2 IOUTP IOUTN sw_cell
XSW3 VDD VBC BR3 SWP3 SWN3 IOUTP IOUTN sw_cell
XSW4 VDD VBC BR4 SWP4 SWN4 IOUTP IOUTN sw_cell
XSW5 VDD VBC BR5 SWP5 SWN5 IOUTP IOUTN sw_cell
XSW6 VDD VBC BR6 SWP6 SWN6 IOUTP IOUTN sw_cell
XSW7 VDD VBC BR7 SWP7 SWN7 IOUTP IOUTN sw_cell
XSW8 VDD VBC BR8 SWP8 SWN8 IOUTP IOUTN sw_cell
XSW9 VDD VBC BR9 SWP9 SWN9 IOUTP IOUTN sw_cell
XSW10 VDD VBC BR10 SWP10 SWN10 IOUTP IOUTN sw_cell
XSW11 VDD VBC BR11 SWP11 SWN11 IOUTP IOUTN sw_cell
XSW12 VDD VBC BR12 SWP12 SWN12 IOUTP IOUTN sw_cell
XSW13 VDD VBC BR13 SWP13 SWN13 IOUTP IOUTN sw_cell
XSW14 VDD VBC BR14 SWP14 SWN14 IOUTP IOUTN sw_cell
XSW15 VDD VBC BR15 SWP15 SWN15 IOUTP IOUTN sw_cell
XSW16 VDD VBC BR16 SWP16 SWN16 IOUTP IOUTN sw_cell
XSW17 VDD VBC BR17 SWP17 SWN17 IOUTP IOUTN sw_cell
XSW18 VDD VBC BR18 SWP18 SWN18 IOUTP IOUTN sw_cell
XSW19 VDD VBC BR19 SWP19 SWN19 IOUTP IOUTN sw_cell
XSW20 VDD VBC BR20 SWP20 SWN20 IOUTP IOUTN sw_cell
XSW21 VDD VBC BR21 SWP21 SWN21 IOUTP IOUTN sw_cell
XSW22 VDD VBC BR22 SWP22 SWN22 IOUTP IOUTN sw_cell
XSW23 VDD VBC BR23 SWP23 SWN23 IOUTP IOUTN sw_cell
XSW24 VDD VBC BR24 SWP24 SWN24 IOUTP IOUTN sw_cell
XSW25 VDD VBC BR25 SWP25 SWN25 IOUTP IOUTN sw_cell
XSW26 VDD VBC BR26 SWP26 SWN26 IOUTP IOUTN sw_cell
XSW27 VDD VBC BR27 SWP27 SWN27 IOUTP IOUTN sw_cell
XSW28 VDD VBC BR28 SWP28 SWN28 IOUTP IOUTN sw_cell
XSW29 VDD VBC BR29 SWP29 SWN29 IOUTP IOUTN sw_cell
XSW30 VDD VBC BR30 SWP30 SWN30 IOUTP IOUTN sw_cell
XSW31 VDD VBC BR31 SWP31 SWN31 IOUTP IOUTN sw_cell
XSW32 VDD VBC BR32 SWP32 SWN32 IOUTP IOUTN sw_cell
XSW33 VDD VBC BR33 SWP33 SWN33 IOUTP IOUTN sw_cell
XSW34 VDD VBC BR34 SWP34 SWN34 IOUTP IOUTN sw_cell
XSW35 VDD VBC BR35 SWP35 SWN35 IOUTP IOUTN sw_cell
XSW36 VDD VBC BR36 SWP36 SWN36 IOUTP IOUTN sw_cell
XSW37 VDD VBC BR37 SWP37 SWN37 IOUTP IOUTN sw_cell
XSW38 VDD VBC BR38 SWP38 SWN38 IOUTP IOUTN sw_cell
XSW39 VDD VBC BR39 SWP39 SWN39 IOUTP IOUTN sw_cell
XSW40 VDD VBC BR40 SWP40 SWN40 IOUTP IOUTN sw_cell
XSW41 VDD VBC BR41 SWP41 SWN41 IOUTP IOUTN sw_cell
XSW42 VDD VBC BR42 SWP42 SWN42 IOUTP IOUTN sw_cell
XSW43 VDD VBC BR43 SWP43 SWN43 IOUTP IOUTN sw_cell
XSW44 VDD VBC BR44 SWP44 SWN44 IOUTP IOUTN sw_cell
XSW45 VDD VBC BR45 SWP45 SWN45 IOUTP IOUTN sw_cell
XSW46 VDD VBC BR46 SWP46 SWN46 IOUTP IOUTN sw_cell
XSW47 VDD VBC BR47 SWP47 SWN47 IOUTP IOUTN sw_cell
XSW48 VDD VBC BR48 SWP48 SWN48 IOUTP IOUTN sw_cell
XSW49 VDD VBC BR49 SWP49 SWN49 IOUTP IOUTN sw_cell
XSW50 VDD VBC BR50 SWP50 SWN50 IOUTP IOUTN sw_cell
XSW51 VDD VBC BR51 SWP51 SWN51 IOUTP IOUTN sw_cell
XSW52 VDD VBC BR52 SWP52 SWN52 IOUTP IOUTN sw_cell
XSW53 VDD VBC BR53 SWP53 SWN53 IOUTP IOUTN sw_cell
XSW54 VDD VBC BR54 SWP54 SWN54 IOUTP IOUTN sw_cell
XSW55 VDD VBC BR55 SWP55 SWN55 IOUTP IOUTN sw_cell
XSW56 VDD VBC BR56 SWP56 SWN56 IOUTP IOUTN sw_cell
XSW57 VDD VBC BR57 SWP57 SWN57 IOUTP IOUTN sw_cell
XSW58 VDD VBC BR58 SWP58 SWN58 IOUTP IOUTN sw_cell
XSW59 VDD VBC BR59 SWP59 SWN59 IOUTP IOUTN sw_cell
XSW60 VDD VBC BR60 SWP60 SWN60 IOUTP IOUTN sw_cell
XSW61 VDD VBC BR61 SWP61 SWN61 IOUTP IOUTN sw_cell
XSW62 VDD VBC BR62 SWP62 SWN62 IOUTP IOUTN sw_cell
XSW63 VDD VBC BR63 SWP63 SWN63 IOUTP IOUTN sw_bit0
XSW64 VDD VBC BR64 SWP64 SWN64 IOUTP IOUTN sw_bit1
XSW65 VDD VBC BR65 SWP65 SWN65 IOUTP IOUTN sw_bit2
XSW66 VDD VBC BR66 SWP66 SWN66 IOUTP IOUTN sw_bit3
.ends dac10

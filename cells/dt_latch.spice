.subckt dt_latch VDD VSS INP INN CLK DEC

* CLOCK BUFFER
XBN1 CLKN CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ IC 110 on, small load for the bridge
XBP1 CLKN CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ IC 66 on
XBN2 CLKD CLKN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XBP2 CLKD CLKN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XBN3 RESET CLKD VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ IC 110, drives the tail and four reset gates
XBP3 RESET CLKD VDD VDD sg13_lv_pmos w=1.2u l=0.13u

* STRONGARM
* The cross-coupled nMOS pair dominated the bend of the offset over temperature, and a length of
* 1u brought it within 0.1 mV of the line through -40 and 125 C (the model's latch deck, tt,
* 1.2 V, 30 mismatch seeds). Cross pMOS of 1u slowed regeneration so much that the SR latch's
* state reached OA and OB when hot, a hysteresis of 0.35 mV at 125 C (tt, 1.2 V, no mismatch),
* so they stay at 0.5u.
XTAIL TAIL RESET VDD VDD sg13_lv_pmos w=3u l=1u  $ IC 115, gm/ID 1.8 at VSG 1.2 V, about 75 uA, fast enough to forget the last decision
XINP XA INP TAIL VDD sg13_lv_pmos w=32u l=0.5u ng=8  $ IC 0.7, gm/ID 21 at the mean 0.29 uA/um of the integration
XINN XB INN TAIL VDD sg13_lv_pmos w=32u l=0.5u ng=8
XCPA OA OB XA VDD sg13_lv_pmos w=8u l=0.5u ng=2  $ IC 1.7, gm/ID 16 at mid-swing
XCPB OB OA XB VDD sg13_lv_pmos w=8u l=0.5u ng=2
XCNA OA OB VSS VSS sg13_lv_nmos w=4u l=1u ng=2  $ IC 1.2, gm/ID 19 at mid-swing
XCNB OB OA VSS VSS sg13_lv_nmos w=4u l=1u ng=2

* RESET SWITCHES
XRXA XA RESET VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ IC 110, clears the node well within 250 ns
XRXB XB RESET VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XROA OA RESET VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XROB OB RESET VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* STRONGARM OUTPUT INVERTERS
* Equal inverters isolate OA and OB from the SR latch, whose input load depends on the stored
* state. Driving the latch directly gave a hysteresis larger than the 60 uV overdrive.
XIAN RB OA VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ IC 110 on, light load on OA
XIAP RB OA VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIBN SB OB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XIBP SB OB VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* SR LATCH
XSPA Q SB VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ IC 66 on
XSPB Q QB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XSNA Q SB SQ VSS sg13_lv_nmos w=0.6u l=0.13u  $ IC 110 on, doubled for the stack
XSNB SQ QB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRPA QB RB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XRPB QB Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XRNA QB RB RQ VSS sg13_lv_nmos w=0.6u l=0.13u
XRNB RQ Q VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* OUTPUT
XON DEC QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ IC 110 on
XOP DEC QB VDD VDD sg13_lv_pmos w=1u l=0.13u

.ends dt_latch

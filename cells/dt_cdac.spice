* UNIT CAPACITOR ARRAYS
* Every unit is its own cap_cmim instance, so each draws its own mismatch and carries its own perimeter.
* PLUS is placed on the switched net on purpose. The kit puts a 55 mOhm plate resistor in series with PLUS,
* and 1024 of them on a floating node make ngspice drift by tens of uV in 6 us from roundoff, with a sign
* that follows the time step. With MINUS on the floating node the drift is below 0.1 uV.
.subckt dt_cdac_unit TOP BOT
XC BOT TOP cap_cmim w=1.4u l=1.4u  ; 1.96 um2, 3.16 fF with perimeter, 0.7% sigma
.ends dt_cdac_unit

.subckt dt_cdac_units2 TOP BOT
X1 TOP BOT dt_cdac_unit
X2 TOP BOT dt_cdac_unit
.ends dt_cdac_units2

.subckt dt_cdac_units4 TOP BOT
X1 TOP BOT dt_cdac_units2
X2 TOP BOT dt_cdac_units2
.ends dt_cdac_units4

.subckt dt_cdac_units8 TOP BOT
X1 TOP BOT dt_cdac_units4
X2 TOP BOT dt_cdac_units4
.ends dt_cdac_units8

.subckt dt_cdac_units16 TOP BOT
X1 TOP BOT dt_cdac_units8
X2 TOP BOT dt_cdac_units8
.ends dt_cdac_units16

.subckt dt_cdac_units32 TOP BOT
X1 TOP BOT dt_cdac_units16
X2 TOP BOT dt_cdac_units16
.ends dt_cdac_units32

.subckt dt_cdac_units64 TOP BOT
X1 TOP BOT dt_cdac_units32
X2 TOP BOT dt_cdac_units32
.ends dt_cdac_units64

.subckt dt_cdac_units128 TOP BOT
X1 TOP BOT dt_cdac_units64
X2 TOP BOT dt_cdac_units64
.ends dt_cdac_units128

.subckt dt_cdac_units256 TOP BOT
X1 TOP BOT dt_cdac_units128
X2 TOP BOT dt_cdac_units128
.ends dt_cdac_units256

.subckt dt_cdac_units512 TOP BOT
X1 TOP BOT dt_cdac_units256
X2 TOP BOT dt_cdac_units256
.ends dt_cdac_units512

* BOTTOM-PLATE SWITCH AND DRIVER
* D high puts BOT on VREF. Both switches are nMOS because VREF is only 0.1 V above VSS.
.subckt dt_cdac_bit VDD VSS VREF D BOT width=0.3u
XPI DN D VDD VDD sg13_lv_pmos w=0.3u l=0.13u   ; minimum inverter, IC about 100, loads only a few fF of gate
XNI DN D VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPO DP DN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNO DP DN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XREF BOT DP VREF VSS sg13_lv_nmos w={width} l=0.13u  ; triode, IC 90 to 110 when on, width set per bit
XGND BOT DN VSS VSS sg13_lv_nmos w={width} l=0.13u
.ends dt_cdac_bit

.subckt dt_cdac VDD VSS VREF VS VCM RST D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 TOPD TOPS

* DAC ARRAY
XA9 TOPD B9 dt_cdac_units512
XA8 TOPD B8 dt_cdac_units256
XA7 TOPD B7 dt_cdac_units128
XA6 TOPD B6 dt_cdac_units64
XA5 TOPD B5 dt_cdac_units32
XA4 TOPD B4 dt_cdac_units16
XA3 TOPD B3 dt_cdac_units8
XA2 TOPD B2 dt_cdac_units4
XA1 TOPD B1 dt_cdac_units2
XA0 TOPD B0 dt_cdac_unit
XAD TOPD VSS dt_cdac_unit  ; dummy unit, completes 1024

* SAMPLING ARRAY
* The switched plates are wired straight to VS. The follower output is 7 kOhm or more, so a replica
* switch would barely change the RC, and an always-on nMOS at VS = 0.7 V has little gate drive at slow.
XS9 TOPS VS dt_cdac_units512
XS8 TOPS VS dt_cdac_units256
XS7 TOPS VS dt_cdac_units128
XS6 TOPS VS dt_cdac_units64
XS5 TOPS VS dt_cdac_units32
XS4 TOPS VS dt_cdac_units16
XS3 TOPS VS dt_cdac_units8
XS2 TOPS VS dt_cdac_units4
XS1 TOPS VS dt_cdac_units2
XS0 TOPS VS dt_cdac_unit
XSD TOPS VS dt_cdac_unit

* BOTTOM-PLATE SWITCHES
* A 1 um switch is 1.2 kOhm at slow. Every bit settles with a time constant under 2 ns, where 0.1 LSB
* in 200 ns needs 23 ns.
XB9 VDD VSS VREF D9 B9 dt_cdac_bit width=1.2u  ; 1 kOhm on 0.8 pF effective
XB8 VDD VSS VREF D8 B8 dt_cdac_bit width=0.6u  ; 2 kOhm on 0.6 pF effective
XB7 VDD VSS VREF D7 B7 dt_cdac_bit width=0.3u  ; 4 kOhm on 0.35 pF effective
XB6 VDD VSS VREF D6 B6 dt_cdac_bit width=0.3u
XB5 VDD VSS VREF D5 B5 dt_cdac_bit width=0.3u
XB4 VDD VSS VREF D4 B4 dt_cdac_bit width=0.3u
XB3 VDD VSS VREF D3 B3 dt_cdac_bit width=0.3u
XB2 VDD VSS VREF D2 B2 dt_cdac_bit width=0.3u
XB1 VDD VSS VREF D1 B1 dt_cdac_bit width=0.3u
XB0 VDD VSS VREF D0 B0 dt_cdac_bit width=0.3u

* RESET DRIVER
XPR1 RSTN RST VDD VDD sg13_lv_pmos w=0.3u l=0.13u  ; minimum inverter, IC about 100
XNR1 RSTN RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPR2 RSTG RSTN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNR2 RSTG RSTN VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* TOP-PLATE RESET SWITCHES
* Each switch is three minimum nMOS in series. At ff and 125 C the 0.13 um device leaks least of all
* lengths, and the stack cuts it from 2.4 to 0.6 pA at VCM = 0.3 V with 71 mV across. VCM must stay at
* 0.3 V or more when hot, because the stack leaks 10 pA at 0.2 V.
* The middle nodes take channel charge at release and pull both plates down by about 10 uV in 6 us.
* This is common mode, like the injection, because both sides are identical.
XRD1 VCM RSTG RD1 VSS sg13_lv_nmos w=0.15u l=0.13u  ; IC about 50 on, 26 kOhm for the stack at tt
XRD2 RD1 RSTG RD2 VSS sg13_lv_nmos w=0.15u l=0.13u
XRD3 RD2 RSTG TOPD VSS sg13_lv_nmos w=0.15u l=0.13u
XRS1 VCM RSTG RS1 VSS sg13_lv_nmos w=0.15u l=0.13u
XRS2 RS1 RSTG RS2 VSS sg13_lv_nmos w=0.15u l=0.13u
XRS3 RS2 RSTG TOPS VSS sg13_lv_nmos w=0.15u l=0.13u

* WIRE LOADS
Cw_TOPD TOPD VSS 40f  ; Metal5 plates merged under a 64 um array, 4100 um2 at 7.1 aF/um2 and 256 um of edge at 27.5 aF/um
Cw_TOPS TOPS VSS 40f  ; mirror of TOPD
Cw_VS VS VSS 100f     ; TopMetal1 strap, about 3 um per unit at 0.03 fF/um
Cw_B9 B9 VSS 50f      ; same strap, 0.1 fF per unit
Cw_B8 B8 VSS 25f
Cw_B7 B7 VSS 13f
Cw_B6 B6 VSS 6.4f
Cw_B5 B5 VSS 3.2f
Cw_B4 B4 VSS 1.6f
Cw_B3 B3 VSS 0.8f
Cw_B2 B2 VSS 0.4f
Cw_B1 B1 VSS 0.2f
Cw_B0 B0 VSS 0.1f

.ends dt_cdac

* MASTER STACK
* Same W/L as a dt_sensor unit (0.03) at a fifth of its area. Six of them in
* parallel take 3 uA, so each runs at the unit's current density. W is set
* 0.1 um wider than the scaled value to cancel the narrow-width shift.
.subckt dt_bias_stack VSS G D
XS0 N1 G VSS VSS sg13_lv_nmos w=1.6u l=10u $ stack IC 20, gm/ID 6.4
XS1 N2 G N1 VSS sg13_lv_nmos w=1.6u l=10u
XS2 N3 G N2 VSS sg13_lv_nmos w=1.6u l=10u
XS3 N4 G N3 VSS sg13_lv_nmos w=1.6u l=10u
XS4 D G N4 VSS sg13_lv_nmos w=1.6u l=10u
.ends dt_bias_stack

.subckt dt_bias VDD VSS NBIAS NCAS PBIAS VG VCM

* CORE
* Beta multiplier in weak inversion with XM2 eight times XM1. PBIAS is the
* gate of XP1, a 2u/2u pMOS with its source on VDD, which carries 1.0 uA at tt.
XP1 PBIAS PBIAS VDD VDD sg13_lv_pmos w=2u l=2u $ IC 4.9, gm/ID 11.6
XP2 NG PBIAS VDD VDD sg13_lv_pmos w=1u l=2u $ half branch, 0.55 uA
XM1 NG NG VSS VSS sg13_lv_nmos w=40u l=2u ng=4 $ IC 0.03, gm/ID 31
XM2 PBIAS NG NDEG VSS sg13_lv_nmos w=320u l=2u ng=32 $ IC 0.007, gm/ID 32
XR1 NDEG VSS VSS rppd w=0.5u l=105u $ 54 kOhm sets 1.0 uA at tt

* NBIAS AND NCAS
* XRS lifts the cascode gates 0.18 V above NBIAS, which holds the sink drains
* about 0.12 V above their VDSAT at tt. The master takes 3 uA so that NBIAS,
* loaded by about 30 pF of unit gates, settles within 12 us after power-up.
XP3 NCAS PBIAS VDD VDD sg13_lv_pmos w=2u l=2u $ copies of XP1, 3 uA together
XP4 NCAS PBIAS VDD VDD sg13_lv_pmos w=2u l=2u
XP5 NCAS PBIAS VDD VDD sg13_lv_pmos w=2u l=2u
XRS NCAS NBIAS VSS rppd w=0.5u l=117u $ 60 kOhm
XK0 VSS NBIAS MD0 dt_bias_stack
XK1 VSS NBIAS MD1 dt_bias_stack
XK2 VSS NBIAS MD2 dt_bias_stack
XK3 VSS NBIAS MD3 dt_bias_stack
XK4 VSS NBIAS MD4 dt_bias_stack
XK5 VSS NBIAS MD5 dt_bias_stack
XC0 NBIAS NCAS MD0 VSS sg13_lv_nmos w=2u l=1u $ same cascode as a unit, gm/ID 25
XC1 NBIAS NCAS MD1 VSS sg13_lv_nmos w=2u l=1u
XC2 NBIAS NCAS MD2 VSS sg13_lv_nmos w=2u l=1u
XC3 NBIAS NCAS MD3 VSS sg13_lv_nmos w=2u l=1u
XC4 NBIAS NCAS MD4 VSS sg13_lv_nmos w=2u l=1u
XC5 NBIAS NCAS MD5 VSS sg13_lv_nmos w=2u l=1u

* START-UP
* The core has a zero-current state at -40 C. While NCAS and NBIAS are low,
* XT0 pulls ST up and XT11 pulls PBIAS down into NG. Once running, XT0 sees
* only VDD - VNCAS and XT10 holds ST near ground. XT0 then draws 27 nA at tt
* and up to 0.2 uA at fast and -40 C.
XT0 ST NCAS VDD VDD sg13_lv_pmos w=0.15u l=10u $ weakest single pMOS
XT10 ST NBIAS VSS VSS sg13_lv_nmos w=0.15u l=10u $ half a unit's W/L
XT11 PBIAS ST NG VSS sg13_lv_nmos w=0.5u l=1u $ VGS = -VNG when running

* VG
* Twelve equal rppd segments of 100 kOhm, so VG = 10/12 VDD (VDD - 0.2 V at 1.2 V).
* VG has a string of its own. Sharing one with VCM let every top-plate reset kick
* VG through the string, and VS then drifted by millivolts during the hold.
XG0 VDD G1 VSS rppd w=0.5u l=194u $ 100 kOhm, 1 uA in the string at 1.2 V
XG1 G1 VG VSS rppd w=0.5u l=194u
XG2 VG G3 VSS rppd w=0.5u l=194u
XG3 G3 G4 VSS rppd w=0.5u l=194u
XG4 G4 G5 VSS rppd w=0.5u l=194u
XG5 G5 G6 VSS rppd w=0.5u l=194u
XG6 G6 G7 VSS rppd w=0.5u l=194u
XG7 G7 G8 VSS rppd w=0.5u l=194u
XG8 G8 G9 VSS rppd w=0.5u l=194u
XG9 G9 G10 VSS rppd w=0.5u l=194u
XG10 G10 G11 VSS rppd w=0.5u l=194u
XG11 G11 VSS VSS rppd w=0.5u l=194u

* VCM
* A copy of the core current into five segments of the core resistor, so VCM is five times the
* voltage across XR1. It is referred to ground and rises with temperature like the follower step
* and the preamp output, and the resistor corners cancel. benches/preamp_op.sp gives 0.19 V at
* slow and -40 C, 0.27 V at tt and 27 C, and 0.36 to 0.51 V at 125 C over corners and supplies.
XP6 VCM PBIAS VDD VDD sg13_lv_pmos w=2u l=2u $ copy of XP1, 1.0 uA at tt
XV0 VCM V1 VSS rppd w=0.5u l=105u
XV1 V1 V2 VSS rppd w=0.5u l=105u
XV2 V2 V3 VSS rppd w=0.5u l=105u
XV3 V3 V4 VSS rppd w=0.5u l=105u
XV4 V4 VSS VSS rppd w=0.5u l=105u

* DECOUPLING
XCG VG VSS cap_cmim w=26u l=26u $ 1.0 pF
* VCM sees 270 kOhm at tt, and with both plates on it through the reset it settles with about
* 2.6 us. The unit steering kicks PBIAS by half a millivolt, which moves VCM by about 0.5 mV during
* the hold, so the plates kick it back by as much when the reset closes. In the channel deck at tt,
* run on to the second conversion, VCM is 21 uV off one cycle after the reset closes and moves
* 1.2 uV/us at the sampling edge (126 uV and 24 uV/us at slow). MINUS faces VCM, as on the top
* plates in dt_cdac, because the kit's plate resistor in series with PLUS on a high-impedance node
* lets ngspice drift from roundoff.
XCV0 VSS VCM cap_cmim w=30u l=30u $ 1.4 pF each
XCV1 VSS VCM cap_cmim w=30u l=30u

.ends dt_bias


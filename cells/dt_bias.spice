* MASTER STACK
* Same W/L as a dt_sensor unit (0.03) at a fifth of its area. Seven of them in
* parallel take 3.7 uA, so each runs at the unit's current density. W is set
* 0.1 um wider than the scaled value to cancel the narrow-width shift.
.subckt dt_bias_stack VSS G D
XS0 N1 G VSS VSS sg13_lv_nmos w=1.6u l=10u $ stack IC 20, gm/ID 6.4
XS1 N2 G N1 VSS sg13_lv_nmos w=1.6u l=10u
XS2 N3 G N2 VSS sg13_lv_nmos w=1.6u l=10u
XS3 N4 G N3 VSS sg13_lv_nmos w=1.6u l=10u
XS4 D G N4 VSS sg13_lv_nmos w=1.6u l=10u
.ends dt_bias_stack

.subckt dt_bias VDD VSS NBIAS NCAS PBIAS VG VCM EN

* CORE
* Beta multiplier in weak inversion with XM2 eight times XM1, at 4.0 uA so
* that its current noise, which reaches VS through every PC mirror, is half
* that of a 1 uA core. XP1 is four fingers of 2u/2u, each a copy of XP7 and of
* a preamp tail device, so PC and the current of every such copy stay as
* they were. Two cascodes keep the core current off the supply: XP2C holds the
* drain of XP2 a fixed distance below VDD, and XM2C holds the drain of XM2 at
* NGC - VGS instead of at PC. XM1C makes NGC from the core's own current,
* so a kick of VG from the follower steps no longer reaches the core and VCM.
XP1 PC PC VDD VDD sg13_lv_pmos w=8u l=2u ng=4 $ IC 4.9, gm/ID 11.6
XP2 P2 PC VDD VDD sg13_lv_pmos w=4u l=2u ng=4 $ half branch, 2.0 uA
XP2C NGC PCG P2 VDD sg13_lv_pmos w=104u l=1u ng=13 $ cascode, IC 0.1, gm/ID 30
XM1C NGC NGC NG VSS sg13_lv_nmos w=1.8u l=10u $ cascode gate, IC 15, puts XM2's drain 0.2 V above its gate
XM1 NG NG VSS VSS sg13_lv_nmos w=160u l=2u ng=16 $ IC 0.03, gm/ID 31
XM2 M2D NG NDEG VSS sg13_lv_nmos w=1280u l=2u ng=128 $ IC 0.007, gm/ID 32
XM2C PC NGC M2D VSS sg13_lv_nmos w=16u l=10u ng=2 $ cascode, IC 1.6, gm/ID 14
* XR1 is five segments of the VCM string's width, which together equal a 2u/82.3u bar within
* 0.02 % at every resistor corner from -40 to 125 C. The layout interleaves them with the string.
XR1A NDEG VSS VSS rppd w=0.5u l=104.78u $ 11.3 kOhm together, sets 4.0 uA at tt
XR1B NDEG VSS VSS rppd w=0.5u l=104.78u
XR1C NDEG VSS VSS rppd w=0.5u l=104.78u
XR1D NDEG VSS VSS rppd w=0.5u l=104.78u
XR1E NDEG VSS VSS rppd w=0.5u l=104.78u

* CASCODE GATE
* The pMOS cascodes take their gate from PC through XRP, with XCP to VDD,
* so that the gate steps with VDD while their drains hold still. Straight on
* PC their gate-drain capacitance dragged it by 5 % of a supply step.
XRP PC PCG VSS rppd w=0.5u l=194u $ 100 kOhm
XCP VDD PCG cap_cmim w=37u l=37u $ 2.1 pF, MINUS on PCG

* NBIAS
* Seven stacks take 3.7 uA so that NBIAS, loaded by about 30 pF of unit gates,
* settles within 15 us after power-up (startup, every corner at -40 and
* 125 C). XP3 gives 1.7 uA and the VG branch returns its 2 uA into NBIAS as
* well. The cascodes leave each mirror about one saturation voltage, because
* VG comes within 0.42 V of VDD when hot at 1.08 V.
XP3 P3 PC VDD VDD sg13_lv_pmos w=17.8u l=10u ng=2 $ 1.7 x W/L of an XP1 finger, IC 5.1
XP3C NBIAS PCG P3 VDD sg13_lv_pmos w=80u l=1u ng=10 $ cascode, IC 0.1
XK0 VSS NBIAS NBIAS dt_bias_stack
XK1 VSS NBIAS NBIAS dt_bias_stack
XK2 VSS NBIAS NBIAS dt_bias_stack
XK3 VSS NBIAS NBIAS dt_bias_stack
XK4 VSS NBIAS NBIAS dt_bias_stack
XK5 VSS NBIAS NBIAS dt_bias_stack
XK6 VSS NBIAS NBIAS dt_bias_stack

* NCAS
* NCAS is the gate of the follower's cascode. XRC runs at four times that
* cascode's 8I density, so the follower's drain sits 0.5 uA x XRD + n UT ln 4
* above VS in both states, about 5 UT at every corner. NCAS comes within 0.2 V
* of VDD when hot at 1.08 V, so its source XP5 runs at IC 0.1 from a diode of
* its own instead of at the IC 4.9 of a PBIAS mirror, and it has no cascode.
* The branch returns into a stack of its own, XKR, at the master's density,
* so XP5's output conductance and the follower cascodes' kick from a supply
* step stay off NBIAS. XKNC holds the drain of XKN still against VDD.
XKN VSS NBIAS KD dt_bias_stack
XKNC PL VGEN KD VSS sg13_lv_nmos w=20u l=2u ng=2 $ cascode, IC 0.03
XPD PL PL VDD VDD sg13_lv_pmos w=48u l=2u ng=6 $ IC 0.10 at 0.5 uA, gm/ID 30
XP5 NCAS PL VDD VDD sg13_lv_pmos w=48u l=2u ng=6 $ copy of XPD
XRC NCAS NCAS RD VSS sg13_lv_nmos w=20u l=1u ng=2 $ XMC at 4x its 8I density, IC 0.032, gm/ID 31
XRD RD NR VSS rppd w=0.5u l=272u $ 140 kOhm
XKR VSS NR NR dt_bias_stack

* START-UP
* The core has a zero-current state at -40 C. While NCAS and NBIAS are low,
* XT0 pulls ST up and XT11 pulls PC down into NG. Once running, XT0 sees
* only VDD - VNCAS and XT10 holds ST near ground. XT0 then draws 8 nA at tt
* and up to 0.12 uA at fast and -40 C.
XT0 ST NCAS VDD VDD sg13_lv_pmos w=0.3u l=20u $ W/L 0.015, weakest single pMOS with a drawable finger
XT10 ST NBIAS VSS VSS sg13_lv_nmos w=0.3u l=20u $ half a unit's W/L
XT11 STD ST NG VSS sg13_lv_nmos w=0.5u l=1u $ VGS = -VNG when running
* In power-down NCAS is low, so ST sits at VDD and XT12 alone keeps XT11 from
* pulling PC into NG. On wake the branch is already on and starts the core.
XT12 PC ENI STD VSS sg13_lv_nmos w=1u l=0.5u $ switch, four times XT11's W/L so that it does not limit the start-up pull

* VG
* VGEN = NBIAS + VGS of XR, a copy of the follower at half its 8I density, so
* VS at 8I sits just below NBIAS, which is ground-referenced and rises with
* the sinks' own saturation voltage over process and temperature. Noise of
* the core current reaches VS through NBIAS.
XP6 P6 PC VDD VDD sg13_lv_pmos w=25.8u l=10u ng=2 $ 2.5 x W/L of an XP1 finger, 2.5 uA, IC 5.1, gm/ID 11.2
XP6C VGEN PCG P6 VDD sg13_lv_pmos w=96u l=1u ng=12 $ cascode, IC 0.1
XR VGEN VGEN NBIAS VSS sg13_lv_nmos w=1320u l=1u ng=132 $ copy of XMSF at 2 uA, IC 0.0019, gm/ID 32
XCF VSS VGEN cap_cmim w=82u l=82u $ 10 pF, MINUS on VGEN as on the top plates

* VG BUFFER
* At each step VS falls within 50 ns while DUMP rises over 300 ns, so the gate
* charge of the follower and its dump copy swings VG for a few hundred ns. With
* VG on XR that swing went into NBIAS and its 30 pF of unit gates, and VG came
* back over microseconds, 0.3 to 0.6 LSB during the conversion. XMP now drives
* VG with 2 uA from XP8, so a kick returns within about 0.1 us and goes to
* ground, and XMR, a quarter of XMP at a quarter of its current, shifts VGEN
* down by the same VSG that XMP adds back. XMR's current is the extra 0.5 uA
* of XP6, so XR keeps its 2 uA. Each sits in a well of its own tied to its
* source, because on VDD the wells coupled a supply step into VY and VGEN.
XMR VGEN VY VY VGEN sg13_lv_pmos w=32u l=1u ng=4 $ quarter of XMP, IC 0.07, gm/ID 30
XMY VY NG VSS VSS sg13_lv_nmos w=40u l=2u ng=4 $ quarter of XM1, 0.5 uA, IC 0.03, gm/ID 31
XP8 P8 PC VDD VDD sg13_lv_pmos w=20.6u l=10u ng=2 $ copy of XP6 at 2 uA, IC 5.1, gm/ID 11.2
XP8C VG PCG P8 VDD sg13_lv_pmos w=96u l=1u ng=12 $ cascode, copy of XP6C
XMP VG VY VSS VG sg13_lv_pmos w=128u l=1u ng=16 $ IC 0.07, gm/ID 30, 60 uS on the follower gates

* PBIAS
* The preamp tail, whose inputs follow TOPS down at the step, kicks PBIAS. On
* the core node PC that kick reached NBIAS and VGEN through XP3 and XP6 for
* about a microsecond. PBIAS is therefore a diode of its own, fed by a stack
* on NBIAS, so the tail keeps its current and its kick stays off the core.
* XPB at 1.9 um instead of the scaled 2.1 um puts PBIAS on PC at tt.
XPB PBIAS PBIAS VDD VDD sg13_lv_pmos w=1.9u l=4u $ 0.53 uA at an XP1 finger's density, IC 6.9, gm/ID 9.9
XMB VSS NBIAS PBIAS dt_bias_stack

* VCM
* A copy of the core current into five rppd segments of 54 kOhm, so VCM is a fixed multiple of the
* voltage across XR1. It is referred to ground and rises with temperature like the follower step
* and the preamp output, and the resistor corners cancel. benches/preamp_op.sp gives 0.19 V at
* slow and -40 C, 0.27 V at tt and 27 C, and 0.36 to 0.51 V at 125 C over corners and supplies.
XP7 VCM PC VDD VDD sg13_lv_pmos w=2u l=2u $ copy of an XP1 finger, 1.0 uA at tt
XV0 VCM V1 VSS rppd w=0.5u l=105u
XV1 V1 V2 VSS rppd w=0.5u l=105u
XV2 V2 V3 VSS rppd w=0.5u l=105u
XV3 V3 V4 VSS rppd w=0.5u l=105u
XV4 V4 VSS VSS rppd w=0.5u l=105u

* DECOUPLING
XCG VSS VGEN cap_cmim w=26u l=26u $ 1.0 pF
* VCM sees 270 kOhm at tt, and with both plates on it through the reset it settles with about
* 2.6 us. The unit steering kicks PC by half a millivolt, which moves VCM by about 0.5 mV during
* the hold, so the plates kick it back by as much when the reset closes. In the channel deck at tt,
* run on to the second conversion, VCM is 21 uV off one cycle after the reset closes and moves
* 1.2 uV/us at the sampling edge (126 uV and 24 uV/us at slow). MINUS faces VCM, as on the top
* plates in dt_cdac, because the kit's plate resistor in series with PLUS on a high-impedance node
* lets ngspice drift from roundoff.
XCV0 VSS VCM cap_cmim w=30u l=30u $ 1.4 pF each
XCV1 VSS VCM cap_cmim w=30u l=30u

* POWER-DOWN
* EN low pulls PC and PBIAS to VDD and NG, NBIAS, VG and NCAS to ground, so
* every branch stops. PCG follows PC through XRP, VCM falls through its
* divider, VGEN and VY fall through XR and XMR, and NR, KD and the stacks
* settle at ground through their own diodes. The
* switches are 0.5 um long so that, off at VGS = 0 while running, each leaks
* well under a per mille of the branch that it faces.
XEN1 ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter, drives 5 fF
XEP1 ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XEN2 ENI ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter, drives 3 fF
XEP2 ENI ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XOP PC ENI VDD VDD sg13_lv_pmos w=1u l=0.5u $ switch, only gate charge to move
XOQ PBIAS ENI VDD VDD sg13_lv_pmos w=1u l=0.5u $ switch, copy of XOP
XON NG ENB VSS VSS sg13_lv_nmos w=1u l=0.5u $ switch, copy of XOP's size
XOB NBIAS ENB VSS VSS sg13_lv_nmos w=1u l=0.5u $ switch, empties 30 pF of unit gates within 1 us
XOG VG ENB VSS VSS sg13_lv_nmos w=1u l=0.5u $ switch, empties VG within 1 us
XOC NCAS ENB VSS VSS sg13_lv_nmos w=1u l=0.5u $ switch, empties the cascode gates within 1 us

.ends dt_bias


.subckt dt_preamp VDD VSS INP INN OUTP OUTN PBIAS

* TAIL
* The tail has 30 unit devices (30 uA). The 125 C noise limit needs this current at a time
* constant short enough to recover from 25 mV within 100 ns at slow.
XT0 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u  $ 1 uA each from PBIAS, IC 4.7, gm/ID 11
XT1 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u
XT2 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u
XT3 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u
XT4 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u
XT5 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u
XT6 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u
XT7 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u
XT8 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u
XT9 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u
XT10 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u
XT11 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u
XT12 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u
XT13 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u
XT14 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u
XT15 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u
XT16 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u
XT17 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u
XT18 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u
XT19 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u
XT20 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u
XT21 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u
XT22 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u
XT23 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u
XT24 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u
XT25 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u
XT26 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u
XT27 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u
XT28 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u
XT29 TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u

* INPUT PAIR
* Bulk is tied to the common source to keep VCM + VSG + tail VDSAT near 0.95 V at slow.
* The gate current is mostly overlap tunneling, so it scales with W and barely with L. W is kept as
* small as the 125 C noise limit allows, because a smaller W L raises the flicker noise and a
* higher current density lowers gm/ID.
XP1 OUTN INP TAIL TAIL sg13_lv_pmos w=60u l=0.5u ng=6  $ 0.125 uA/um, IC 0.29, gm/ID 25.5 at tt
XP2 OUTN INP TAIL TAIL sg13_lv_pmos w=60u l=0.5u ng=6
XN1 OUTP INN TAIL TAIL sg13_lv_pmos w=60u l=0.5u ng=6
XN2 OUTP INN TAIL TAIL sg13_lv_pmos w=60u l=0.5u ng=6

* LEAKAGE DUMMIES
* Each input also drives an idle pMOS whose source, drain and bulk sit on the output of the same
* sign. Its gate current falls as that output rises, which cancels most of the differential gate
* current of the pair while the top plates hold a large difference. The balance moves with the
* input common mode, so the width is set at the plate levels that dt_bias gives during the hold
* (TOPD at VCM, TOPS one attenuated step below), on the extracted preamp. benches/droop.sp then
* reads -7.8 uV at tt, -3.7 uV at fast and -4.4 uV at fast_low (1.08 V, 125 C) over 6 us.
XDP1 OUTP INP OUTP OUTP sg13_lv_pmos w=57.4u l=0.13u ng=14  $ off, 6 pS/um of gate leak at fast 125 C, 1 fF/um
XDP2 OUTP INP OUTP OUTP sg13_lv_pmos w=57.4u l=0.13u ng=14
XDN1 OUTN INN OUTN OUTN sg13_lv_pmos w=57.4u l=0.13u ng=14
XDN2 OUTN INN OUTN OUTN sg13_lv_pmos w=57.4u l=0.13u ng=14

* NEUTRALIZING CAPACITORS
* The dummies couple each output back to its own floating plate, which is positive feedback and
* slows the recovery. A MIM capacitor from the opposite output cancels most of it and leaks nothing.
* MINUS is on the plate, as in dt_cdac.
XKP OUTN INP cap_cmim w=6.8u l=6.8u  $ 70 fF, scaled with the dummies
XKN OUTP INN cap_cmim w=6.8u l=6.8u

* LOADS
* The output sits at 0.22 V at 27 C. The tail current from dt_bias is PTAT, and at fast and 125 C
* the output rises to 0.40 V. The pair stays saturated there only because the decision common mode
* from dt_bias rises with temperature (0.42 V at fast, 125 C), so a higher level would push the
* pair into triode.
XRP1 OUTP MIDP VSS rppd w=1u l=28.2u  $ 7.3 kOhm, 14.7 kOhm with its twin
XRP2 MIDP VSS VSS rppd w=1u l=28.2u
XRN1 OUTN MIDN VSS rppd w=1u l=28.2u
XRN2 MIDN VSS VSS rppd w=1u l=28.2u

* OUTPUT CAPACITORS
XCP OUTP VSS cap_cmim w=14.7u l=14.7u  $ 0.33 pF, 0.66 pF with the dummies, XKN and the latch (from the 16 MHz pole of an .ac run at tt)
XCN OUTN VSS cap_cmim w=14.7u l=14.7u

.ends dt_preamp

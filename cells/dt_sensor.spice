* UNIT SINK
* 0.5 uA from twelve 3.6u/10u devices in series (432 um2, W/L 0.03). At IC 20
* the stack has gm/ID 6.4 at tt and 9.2 at slow, which gives about 0.5% of
* 3-sigma I:8I ratio error at slow from VT, current factor and W.
* The stack has no cascode. Each unit sees the same drain voltage in both
* states, because DUMP carries the complement of VS through a copy of the
* follower, and the headroom it frees goes to the follower's cascode.
.subckt dt_sensor_unit VDD VSS NBIAS SEL VS DUMP

* SELECT INVERTERS
XI1 SELN SEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter, drives 2 fF
XI2 SELN SEL VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XI3 SELP SELN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XI4 SELP SELN VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* SINK
XS0 N1 NBIAS VSS VSS sg13_lv_nmos w=3.6u l=10u $ stack IC 20, gm/ID 6.4
XS1 N2 NBIAS N1 VSS sg13_lv_nmos w=3.6u l=10u
XS2 N3 NBIAS N2 VSS sg13_lv_nmos w=3.6u l=10u
XS3 N4 NBIAS N3 VSS sg13_lv_nmos w=3.6u l=10u
XS4 N5 NBIAS N4 VSS sg13_lv_nmos w=3.6u l=10u
XS5 N6 NBIAS N5 VSS sg13_lv_nmos w=3.6u l=10u
XS6 N7 NBIAS N6 VSS sg13_lv_nmos w=3.6u l=10u
XS7 N8 NBIAS N7 VSS sg13_lv_nmos w=3.6u l=10u
XS8 N9 NBIAS N8 VSS sg13_lv_nmos w=3.6u l=10u
XS9 N10 NBIAS N9 VSS sg13_lv_nmos w=3.6u l=10u
XS10 N11 NBIAS N10 VSS sg13_lv_nmos w=3.6u l=10u
XS11 SINK NBIAS N11 VSS sg13_lv_nmos w=3.6u l=10u

* STEERING
* nMOS switches with their sources on SINK, below VS and DUMP, where VDD on
* the gate leaves 0.4 V or more of drive at every corner. SEL rising turns XD
* off one inverter delay before XV turns on, so SINK floats for that delay.
XV VS SELP SINK VSS sg13_lv_nmos w=2u l=0.2u $ 21 mV drop at most (sensor_op, slow, 125 C)
XD DUMP SELN SINK VSS sg13_lv_nmos w=2u l=0.2u $ copy of XV
.ends dt_sensor_unit

.subckt dt_sensor VDD VSS VG NBIAS NCAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 VS

* FOLLOWERS
* The cascode holds the follower's drain-source voltage at the same value in
* both states and at every supply, so neither the weak-inversion drain term nor
* the output conductance moves the step. NCAS sets that voltage (dt_bias).
XMSF MD VG VS VSS sg13_lv_nmos w=1320u l=1u ng=132 $ IC at 8I 0.0038 at tt (4.0 uA), 0.0069 at fast (7.6 uA), gm/ID 32 at tt
XMC VDD NCAS MD VSS sg13_lv_nmos w=660u l=1u ng=66 $ cascode, IC 0.0076 at 8I
XDUMP DD VG DUMP VSS sg13_lv_nmos w=1320u l=1u ng=132 $ copy of XMSF
XDC VDD NCAS DD VSS sg13_lv_nmos w=660u l=1u ng=66 $ copy of XMC

* UNITS
XU0 VDD VSS NBIAS SEL0 VS DUMP dt_sensor_unit
XU1 VDD VSS NBIAS SEL1 VS DUMP dt_sensor_unit
XU2 VDD VSS NBIAS SEL2 VS DUMP dt_sensor_unit
XU3 VDD VSS NBIAS SEL3 VS DUMP dt_sensor_unit
XU4 VDD VSS NBIAS SEL4 VS DUMP dt_sensor_unit
XU5 VDD VSS NBIAS SEL5 VS DUMP dt_sensor_unit
XU6 VDD VSS NBIAS SEL6 VS DUMP dt_sensor_unit
XU7 VDD VSS NBIAS SEL7 VS DUMP dt_sensor_unit
XU8 VDD VSS NBIAS SEL8 VS DUMP dt_sensor_unit

.ends dt_sensor

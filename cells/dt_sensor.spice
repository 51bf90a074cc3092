* UNIT SINK
* 0.5 uA from twelve 3.6u/10u devices in series (432 um2, W/L 0.03). At IC 20
* the stack has gm/ID 6.4 at tt and 9.2 at slow, which gives about 0.5% of
* 3-sigma I:8I ratio error at slow from VT, current factor and W.
.subckt dt_sensor_unit VDD VSS NBIAS NCAS SEL VS DUMP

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
XC CAS NCAS SINK VSS sg13_lv_nmos w=2u l=1u $ IC 0.3, gm/ID 25

* STEERING
* pMOS switches because VS and DUMP sit only 0.3 to 0.45 V below VDD, where an
* nMOS switch has almost no gate drive. SELN turns XV on before SELP turns
* XD off, so the cascode drain never floats.
XV VS SELN CAS VDD sg13_lv_pmos w=2u l=0.2u $ 2 mV drop at 0.5 uA
XD DUMP SELP CAS VDD sg13_lv_pmos w=2u l=0.2u $ copy of XV
.ends dt_sensor_unit

.subckt dt_sensor VDD VSS VG NBIAS NCAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 VS

* FOLLOWERS
XMSF VDD VG VS VSS sg13_lv_nmos w=1320u l=1u ng=132 $ IC at 8I 0.0039 at tt (4 uA), 0.0066 at fast (7.3 uA), gm/ID 31.6 at tt
XDUMP VDD VG DUMP VSS sg13_lv_nmos w=1320u l=1u ng=132 $ copy of XMSF

* UNITS
XU0 VDD VSS NBIAS NCAS SEL0 VS DUMP dt_sensor_unit
XU1 VDD VSS NBIAS NCAS SEL1 VS DUMP dt_sensor_unit
XU2 VDD VSS NBIAS NCAS SEL2 VS DUMP dt_sensor_unit
XU3 VDD VSS NBIAS NCAS SEL3 VS DUMP dt_sensor_unit
XU4 VDD VSS NBIAS NCAS SEL4 VS DUMP dt_sensor_unit
XU5 VDD VSS NBIAS NCAS SEL5 VS DUMP dt_sensor_unit
XU6 VDD VSS NBIAS NCAS SEL6 VS DUMP dt_sensor_unit
XU7 VDD VSS NBIAS NCAS SEL7 VS DUMP dt_sensor_unit
XU8 VDD VSS NBIAS NCAS SEL8 VS DUMP dt_sensor_unit

* WIRES
Cw_NBIAS NBIAS VSS 30f $ 150 um across the nine units at 0.2 fF/um
Cw_NCAS NCAS VSS 30f $ same route as NBIAS
Cw_DUMP DUMP VSS 30f $ same route as NBIAS

.ends dt_sensor

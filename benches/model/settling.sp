dartherm model, follower output at the channel's decision times
.include @HEADER@
.include @NETLIST@

* SUPPLY AND CELLS
VDD vdd 0 1.2
XBIAS vdd 0 nbias ncas pbias vg vcm vdd dt_bias
XDUT vdd 0 vg nbias ncas sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 vs dt_sensor

* SELECT DRIVERS
* The plates are released at 0 with unit 0 alone (I) on the follower, and units 1 to 8 (8I) take
* over one cycle later, as the logic does.
Vsel0 drive0 0 pwl(0 1.2 500n 1.2 502n 0)
Rsel0 drive0 sel0 1k
Vsel1 drive1 0 pwl(0 0 500n 0 502n 1.2)
Rsel1 drive1 sel1 1k
Vsel2 drive2 0 pwl(0 0 500n 0 502n 1.2)
Rsel2 drive2 sel2 1k
Vsel3 drive3 0 pwl(0 0 500n 0 502n 1.2)
Rsel3 drive3 sel3 1k
Vsel4 drive4 0 pwl(0 0 500n 0 502n 1.2)
Rsel4 drive4 sel4 1k
Vsel5 drive5 0 pwl(0 0 500n 0 502n 1.2)
Rsel5 drive5 sel5 1k
Vsel6 drive6 0 pwl(0 0 500n 0 502n 1.2)
Rsel6 drive6 sel6 1k
Vsel7 drive7 0 pwl(0 0 500n 0 502n 1.2)
Rsel7 drive7 sel7 1k
Vsel8 drive8 0 pwl(0 0 500n 0 502n 1.2)
Rsel8 drive8 sel8 1k

* VS LOAD
XCS vs 0 cap_cmim w=45u l=45u $ sampling array, 3.1 pF
Cw_VS vs 0 200f $ 1 mm to the array at 0.2 fF/um

.nodeset v(pbias)=0.7 v(nbias)=0.5 v(ncas)=0.85 v(vg)=0.7

* DECISIONS
* The MSB is decided 1250 ns after the release and each later bit 500 ns after the one before.
* VS is read once more at 20 us, where it has settled.
.control
optran 1 1 1 100n 200u 0
@POINTS@
.endc
.end

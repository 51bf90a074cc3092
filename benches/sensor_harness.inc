* SUPPLY AND CELLS
Vsup vdd 0 dc {vdd} ac 1
Xbias vdd 0 nbias ncas pbias vg vcm vdd dt_bias
Xdut vdd 0 vg nbias ncas sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 vs dt_sensor

* SELECT DRIVERS
Vsel0 drive0 0 0
Rsel0 drive0 sel0 1k
Vsel1 drive1 0 0
Rsel1 drive1 sel1 1k
Vsel2 drive2 0 0
Rsel2 drive2 sel2 1k
Vsel3 drive3 0 0
Rsel3 drive3 sel3 1k
Vsel4 drive4 0 0
Rsel4 drive4 sel4 1k
Vsel5 drive5 0 0
Rsel5 drive5 sel5 1k
Vsel6 drive6 0 0
Rsel6 drive6 sel6 1k
Vsel7 drive7 0 0
Rsel7 drive7 sel7 1k
Vsel8 drive8 0 0
Rsel8 drive8 sel8 1k

* VS LOAD
XCS vs 0 cap_cmim w=45u l=45u $ sampling array, 3.1 pF
Cw_VS vs 0 200f $ 1 mm to the array at 0.2 fF/um

* RUNNING STATE
.nodeset v(pbias)={vdd-0.5} v(nbias)=0.5 v(ncas)=0.85 v(vg)=0.7

.subckt dt_channel VDD VSS VREF SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 RST
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 LCLK DEC EN

Xbias VDD VSS NBIAS NCAS PBIAS VG VCM EN dt_bias
Xsensor VDD VSS VG NBIAS NCAS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 VS dt_sensor
Xcdac VDD VSS VREF VS VCM RST D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 TOPD TOPS dt_cdac
Xcomparator VDD VSS TOPD TOPS PBIAS LCLK DEC dt_comparator

* WIRE LOADS BETWEEN BLOCKS
* 200 um of Metal2 at about 0.1 fF/um from the sensor to the sampling array
Cw_VS VS VSS 20f
* 100 um of Metal2 at about 0.1 fF/um from the bias to each consumer
Cw_NBIAS NBIAS VSS 10f
Cw_NCAS NCAS VSS 10f
Cw_PBIAS PBIAS VSS 10f
Cw_VG VG VSS 10f
Cw_VCM VCM VSS 10f
* 50 um of Metal3 at about 0.1 fF/um from each top plate to the comparator, equal on both sides
Cw_TOPD TOPD VSS 5f
Cw_TOPS TOPS VSS 5f
.ends dt_channel

* BRIDGES
* Single thresholds at VDD/2: a band between in_low and in_high gives an unknown state, which Icarus counts as an extra clock edge.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=500p t_fall=500p
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/dt_sar.vvp"]

* LOGIC
* The logic runs from vdig, which the deck sets, with its pointer held at unit 0 and enable high.
* EN is tied to VDD, so the bias starts with the supply. Driven from bias_en instead, the bias starts
* at the first edge after reset and the channel at tt reads 0.03 LSB more VS drift (see the README).
ain [clk rstn run vdig low low low low dec vdig] [dclk drstn drun dfix dsel3 dsel2 dsel1 dsel0 ddec denable] to_logic
asar [dclk drstn drun dfix dsel3 dsel2 dsel1 dsel0 ddec denable]
+ [dsl8 dsl7 dsl6 dsl5 dsl4 dsl3 dsl2 dsl1 dsl0 drst dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dlclk
+  dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid dbias_en] sar
aout [dsl8 dsl7 dsl6 dsl5 dsl4 dsl3 dsl2 dsl1 dsl0 drst dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dlclk]
+ [sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 rst d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 lclk] to_analog
acode [dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid] [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid] to_analog

* CHANNEL
Xchannel vdd 0 vref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 rst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 lclk dec vdd dt_channel

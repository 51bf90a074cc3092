* dartherm channel, one conversion and a test-mode threshold search at DEM pointer 0
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/dt_comparator.spice
.include $ROOT/cells/dt_channel.spice

* SUPPLIES AND REFERENCE
VDD vdd_source 0 {vdd}
RDD vdd_source vdd 1
VREFSRC vref_source 0 {vref}
RREF vref_source vref 50
CREF vref 0 100p

* CLOCK AND CONTROL INPUTS
VCLK clk_source 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
RCLK clk_source clk 50
VRSTN rstn 0 pwl(0 0 300n 0 301n {vdd})
* run rises with reset, and the logic's settle count holds the first sample until 20.6 us
VRUN run 0 pwl(0 0 300n 0 301n {vdd})
VLOW low 0 0
VDIG vdig 0 {vdd}

* TEST INPUTS
* Set between stops of the transient. They reach only the logic through its bridge, so a step is a digital edge.
VTEST test_en 0 0
VCODE9 code9 0 0
VCODE8 code8 0 0
VCODE7 code7 0 0
VCODE6 code6 0 0
VCODE5 code5 0 0
VCODE4 code4 0 0
VCODE3 code3 0 0
VCODE2 code2 0 0
VCODE1 code1 0 0
VCODE0 code0 0 0

* BRIDGES
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=500p t_fall=500p
.model sar d_cosim simulation="ivlng" sim_args=["$SIGNOFF_DIR/dt_sar_test.vvp"]

* LOGIC
* The logic runs from vdig with its pointer held at unit 0.
ain [clk rstn run vdig low low low low dec test_en code9 code8 code7 code6 code5 code4 code3 code2 code1 code0]
+ [dclk drstn drun dfix dsel3 dsel2 dsel1 dsel0 ddec dtest dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ to_logic
asar [dclk drstn drun dfix dsel3 dsel2 dsel1 dsel0 ddec dtest dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ [dsl8 dsl7 dsl6 dsl5 dsl4 dsl3 dsl2 dsl1 dsl0 drst dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dlclk
+  dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid dtested] sar
aout [dsl8 dsl7 dsl6 dsl5 dsl4 dsl3 dsl2 dsl1 dsl0 drst dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dlclk]
+ [sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 rst d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 lclk] to_analog
acode [dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid dtested] [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid tested] to_analog

* CHANNEL
Xchannel vdd 0 vref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 rst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 lclk dec vdd dt_channel
.end

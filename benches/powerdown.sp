* dartherm channel current in power-down, from a transient
.include $ROOT/cells/dt_comparator.spice
.include $ROOT/cells/dt_channel.spice

* SUPPLIES AND REFERENCE
* VDD ramps up over 200 ns, so the bias starts from rest through its own start-up branch.
VDD vdd_source 0 pwl(0 0 200n {vdd})
RDD vdd_source vdd 1
VREFSRC vref_source 0 {vref}
RREF vref_source vref 50
CREF vref 0 100p

* CONTROL INPUTS
* The channel runs for 25 us and is then powered down. The latch fires once at 20 us so that the SR
* latch behind it is not left at its metastable point, and its clock stays low afterwards. The top
* plates stay on their reset and every DAC bottom plate on VREF. Unit 0 feeds the follower.
VEN en_source 0 pwl(0 0 200n {vdd} 25u {vdd} 25.001u 0)
REN en_source en 50
VLCLK lclk_source 0 pwl(0 0 20u 0 20.001u {vdd} 20.25u {vdd} 20.251u 0)
RLCLK lclk_source lclk 50
RRST vdd rst 50
RSEL0 vdd sel0 50
RSEL1 0 sel1 50
RSEL2 0 sel2 50
RSEL3 0 sel3 50
RSEL4 0 sel4 50
RSEL5 0 sel5 50
RSEL6 0 sel6 50
RSEL7 0 sel7 50
RSEL8 0 sel8 50
RD0 vdd d0 50
RD1 vdd d1 50
RD2 vdd d2 50
RD3 vdd d3 50
RD4 vdd d4 50
RD5 vdd d5 50
RD6 vdd d6 50
RD7 vdd d7 50
RD8 vdd d8 50
RD9 vdd d9 50

* CHANNEL
Xchannel vdd 0 vref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 rst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 lclk dec en dt_channel

.control
save v(vdd) v(en) v(dec) i(vdd) i(vrefsrc) v(xchannel.pbias) v(xchannel.nbias) v(xchannel.vg) v(xchannel.ncas) v(xchannel.vcm)
tran 20n 65u

* sentinels: a measure that finds no event leaves them at -1
let irun = -1
let ipd = -1
let iref = -1
let dec_level = -1
let supply = -1
meas tran supply find v(vdd) at=24u
meas tran irun avg i(vdd) from=22u to=24u
meas tran ipd avg i(vdd) from=55u to=65u
meas tran iref avg i(vrefsrc) from=55u to=65u
meas tran dec_level find v(dec) at=60u
if supply < 0 | dec_level < 0
  echo "error: a level was not found"
  quit 1
end

* RUNNING STATE BEFORE POWER-DOWN
* A bias that never started would pass the power-down limit, so the channel must first draw the
* current of a started bias (20 to 150 uA over the corners) with the latch resolved.
let running_ua = -irun * 1e6
if running_ua < 20 | running_ua > 150
  echo "error: the channel draws $&running_ua uA before power-down, not a running bias"
  quit 1
end
if dec_level > 0.1 * supply & dec_level < 0.9 * supply
  echo "error: the decision output sits at $&dec_level V, between the rails"
  quit 1
end

* POWER-DOWN LEVELS
* PBIAS must sit at VDD and the other bias nodes at ground, or the current is not a power-down current.
let pbias_pd = -1
let nbias_pd = -1
let vg_pd = -1
let ncas_pd = -1
meas tran pbias_pd find v(xchannel.pbias) at=60u
meas tran nbias_pd find v(xchannel.nbias) at=60u
meas tran vg_pd find v(xchannel.vg) at=60u
meas tran ncas_pd find v(xchannel.ncas) at=60u
if nbias_pd < -0.5 | vg_pd < -0.5 | ncas_pd < -0.5
  echo "error: a bias node level was not found"
  quit 1
end
if pbias_pd < supply - 0.01 | nbias_pd > 0.01 | vg_pd > 0.01 | ncas_pd > 0.01
  echo "error: a bias node is not at its power-down level"
  quit 1
end

let current_ua = -ipd * 1e6
let reference_ua = -iref * 1e6
echo "running_current_ua = $&running_ua"
echo "current_ua = $&current_ua"
echo "reference_current_ua = $&reference_ua"
.endc
.end

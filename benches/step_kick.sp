* dartherm channel, VS after the unit step with the logic replaced by fixed levels
.include $ROOT/cells/dt_comparator.spice
.include $ROOT/cells/dt_channel.spice

* SUPPLIES AND REFERENCE
VDD vdd_source 0 {vdd}
RDD vdd_source vdd 1
VREFSRC vref_source 0 {vref}
RREF vref_source vref 50
CREF vref 0 100p

* CONTROL INPUTS
* The plates are released at 11.75 us and the units step half a cycle later, as in a conversion.
* The DAC and the latch clock stand still, so VS moves only through the follower and its bias.
VSEL0 sel0_source 0 pwl(0 {vdd} 12.25u {vdd} 12.251u 0)
RSEL0 sel0_source sel0 50
VSEL1 sel_source 0 pwl(0 0 12.25u 0 12.251u {vdd})
RSEL1 sel_source sel1 50
RSEL2 sel_source sel2 50
RSEL3 sel_source sel3 50
RSEL4 sel_source sel4 50
RSEL5 sel_source sel5 50
RSEL6 sel_source sel6 50
RSEL7 sel_source sel7 50
RSEL8 sel_source sel8 50
VRST rst_source 0 pwl(0 {vdd} 11.75u {vdd} 11.751u 0)
RRST rst_source rst 50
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
RLCLK 0 lclk 50

* CHANNEL
Xchannel vdd 0 vref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 rst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 lclk dec vdd dt_channel
.nodeset v(xchannel.pbias)={vdd-0.5} v(xchannel.nbias)=0.5 v(xchannel.ncas)=0.85 v(xchannel.vg)=0.7

.control
save v(xchannel.vs) v(xchannel.vg) v(xchannel.nbias)
tran 5n 22.5u

* DRIFT OVER ONE CONVERSION
* The channel decides the MSB 0.75 us after the step and reads the residue 5.2 us later. Each later
* start shows what a longer step phase of whole cycles would leave.
let vs_before = -1
meas tran vs_before find v(xchannel.vs) at=12.2u
if vs_before < 0
  echo "error: VS before the step was not found"
  quit 1
end
let delay = 0.75e-6
foreach cycles 0 2 4 6 8
  let t_decide = 12.25e-6 + delay + $cycles * 0.5e-6
  let t_end = t_decide + 5.2e-6
  let vs_decide = -1
  let vs_end = -1
  meas tran vs_decide find v(xchannel.vs) at=$&t_decide
  meas tran vs_end find v(xchannel.vs) at=$&t_end
  if vs_decide < 0 | vs_end < 0
    echo "error: VS after the step was not found"
    quit 1
  end
  let drift_uv = (vs_end - vs_decide) * 1e6
  echo "drift_uv_$cycles = $&drift_uv"
end
.endc
.end

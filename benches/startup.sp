dartherm dt_bias start-up from a supply ramp, loaded by dt_sensor and the preamp tail

* SUPPLY
* The dc value serves the operating point, the ramp serves the transients.
.param ramp=1u
Vsup supply 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Rsup supply vdd 10

* CELLS
* Vground takes the sensor's VSS current, which is the sum of the nine unit sinks.
XB vdd 0 nbias ncas pbias vg vcm dt_bias
XS vdd sensor_vss vg nbias ncas sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 vs dt_sensor
Vground sensor_vss 0 0

* SELECT INPUTS
Rsel0 vdd sel0 1k
Rsel1 0 sel1 1k
Rsel2 0 sel2 1k
Rsel3 0 sel3 1k
Rsel4 0 sel4 1k
Rsel5 0 sel5 1k
Rsel6 0 sel6 1k
Rsel7 0 sel7 1k
Rsel8 0 sel8 1k

* VS AND VCM LOADS
XCS vs 0 cap_cmim w=45u l=45u $ sampling array, 3.1 pF
Cw_VS vs 0 200f $ 1 mm to the array at 0.2 fF/um
XTOPS vcm 0 cap_cmim w=47u l=47u $ sampling top plate through its reset switch
XTOPD vcm 0 cap_cmim w=47u l=47u $ DAC top plate through its reset switch

* PREAMP TAIL
Vtail tail 0 dc 0.6 pwl(0 0 {ramp} 0.6)
XT0 tail pbias vdd vdd sg13_lv_pmos w=2u l=2u
XT1 tail pbias vdd vdd sg13_lv_pmos w=2u l=2u
XT2 tail pbias vdd vdd sg13_lv_pmos w=2u l=2u
XT3 tail pbias vdd vdd sg13_lv_pmos w=2u l=2u
XT4 tail pbias vdd vdd sg13_lv_pmos w=2u l=2u
XT5 tail pbias vdd vdd sg13_lv_pmos w=2u l=2u
XT6 tail pbias vdd vdd sg13_lv_pmos w=2u l=2u
XT7 tail pbias vdd vdd sg13_lv_pmos w=2u l=2u
XT8 tail pbias vdd vdd sg13_lv_pmos w=2u l=2u
XT9 tail pbias vdd vdd sg13_lv_pmos w=2u l=2u
XT10 tail pbias vdd vdd sg13_lv_pmos w=2u l=2u
XT11 tail pbias vdd vdd sg13_lv_pmos w=2u l=2u
XT12 tail pbias vdd vdd sg13_lv_pmos w=2u l=2u
XT13 tail pbias vdd vdd sg13_lv_pmos w=2u l=2u
XT14 tail pbias vdd vdd sg13_lv_pmos w=2u l=2u
XT15 tail pbias vdd vdd sg13_lv_pmos w=2u l=2u
XT16 tail pbias vdd vdd sg13_lv_pmos w=2u l=2u
XT17 tail pbias vdd vdd sg13_lv_pmos w=2u l=2u
XT18 tail pbias vdd vdd sg13_lv_pmos w=2u l=2u
XT19 tail pbias vdd vdd sg13_lv_pmos w=2u l=2u

* RUNNING STATE
* The nodeset steers the operating point into the running state, which is the
* reference for the transients. These start with the supply at 0 V, so from rest.
.nodeset v(pbias)={vdd-0.5} v(nbias)=0.5 v(ncas)=0.65

.control
save i(vground)
op
let value = i(vground)/9
set running = "$&value"
echo running unit current $running A
set worst = 0
if value < 0.1e-6 or value > 5e-6
  echo operating point not in the running state, no reference current
  set worst = 100
end

* FAST AND SLOW RAMPS
* A unit outside 1% of the running current at the end of the run means the
* bias did not start, and the row gets the whole time after the ramp.
foreach edge 1e-6 100e-6
  alterparam ramp = $edge
  reset
  let stop = $edge + 60e-6
  set stop = "$&stop"
  tran 20n $stop 0 100n
  let unit = i(vground)/9
  let bad = abs(unit/$running - 1) gt 0.01
  let settle = (vecmax(time*bad) - $edge)*1e6
  if settle < 0
    let settle = 0
  end
  if bad[length(bad)-1] > 0
    echo ramp of $edge s: the unit current did not reach the running current
    let settle = 60
  end
  echo ramp of $edge s: settle time $&settle us
  if settle > $worst
    set worst = "$&settle"
  end
end

echo settle_us = $worst
.endc

.end

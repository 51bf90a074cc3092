dartherm dt_bias start-up from a supply ramp and from the dead state, loaded by dt_sensor and dt_preamp

* SUPPLY
* The dc value serves the operating point, the ramp serves the transients.
.param ramp=1u
Vsup supply 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Rsup supply vdd 10

* CELLS
* Vground takes the sensor's VSS current, which is the sum of the nine unit sinks.
XB vdd 0 nbias ncas pbias vg vcm vdd dt_bias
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

* PREAMP
* The preamp's inputs sit on VCM, as the top plates do during sampling.
Xpre vdd 0 vcm vcm outp outn pbias dt_preamp

* SECOND COPY FROM THE DEAD STATE
* A supply ramp starts the core even without its start-up branch, so a second,
* identical copy sits on a supply that is up from the start, with its core held
* in the zero-current state by .ic until the transient begins.
Vup supply_up 0 {vdd}
Rup supply_up vdd2 10
.ic v(pbias2)={vdd} v(xb2.ng)=0 v(nbias2)=0 v(ncas2)=0 v(xb2.st)=0

XB2 vdd2 0 nbias2 ncas2 pbias2 vg2 vcm2 vdd2 dt_bias
XS2 vdd2 sensor_vss2 vg2 nbias2 ncas2 sel0b sel1b sel2b sel3b sel4b sel5b sel6b sel7b sel8b vs2 dt_sensor
Vground2 sensor_vss2 0 0

* SELECT INPUTS
Rsel0b vdd2 sel0b 1k
Rsel1b 0 sel1b 1k
Rsel2b 0 sel2b 1k
Rsel3b 0 sel3b 1k
Rsel4b 0 sel4b 1k
Rsel5b 0 sel5b 1k
Rsel6b 0 sel6b 1k
Rsel7b 0 sel7b 1k
Rsel8b 0 sel8b 1k

* VS AND VCM LOADS OF THE SECOND COPY
XCS2 vs2 0 cap_cmim w=45u l=45u $ sampling array, 3.1 pF
Cw_VS2 vs2 0 200f $ 1 mm to the array at 0.2 fF/um
XTOPS2 vcm2 0 cap_cmim w=47u l=47u $ sampling top plate through its reset switch
XTOPD2 vcm2 0 cap_cmim w=47u l=47u $ DAC top plate through its reset switch

* PREAMP OF THE SECOND COPY
Xpre2 vdd2 0 vcm2 vcm2 outp2 outn2 pbias2 dt_preamp

* RUNNING STATE
* The nodeset steers the operating point into the running state, which is the
* reference for the transients. These start with the supply at 0 V, so from rest.
.nodeset v(pbias)={vdd-0.5} v(nbias)=0.5 v(ncas)=0.85 v(vg)=0.7

* A failed operating point falls back to a transient one, which by default
* runs 10 us, too short for VG and NBIAS to settle, so it is given 200 us.
.control
optran 1 1 1 100n 200u 0
save i(vground) i(vground2)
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

  * the copy that starts from the dead state, timed from zero
  let dead_unit = i(vground2)/9
  let dead_bad = abs(dead_unit/$running - 1) gt 0.01
  let dead_settle = vecmax(time*dead_bad)*1e6
  if dead_bad[length(dead_bad)-1] > 0
    echo dead state: the unit current did not reach the running current
    let dead_settle = 60
  end
  echo dead state: settle time $&dead_settle us
  if dead_settle > $worst
    set worst = "$&dead_settle"
  end
end

echo settle_us = $worst
.endc

.end

dartherm dt_bias wake-up after a long and a short power-down, loaded by dt_sensor and dt_preamp

* SUPPLY
Vsup supply 0 {vdd}
Rsup supply vdd 10

* ENABLE
* The bias runs from its operating point, is powered down for 60 us, long enough for every node to
* discharge, wakes at 65 us, is powered down again for 2 us at 95 us and wakes at 97 us.
VEN en_source 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 65u 0 65.001u {vdd} 95u {vdd} 95.001u 0 97u 0 97.001u {vdd})
REN en_source en 50

* CELLS
* Vground takes the sensor's VSS current, which is the sum of the nine unit sinks.
XB vdd 0 nbias ncas pbias vg vcm en dt_bias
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
Xpre vdd 0 vcm vcm outp outn pbias dt_preamp

* RUNNING STATE
* The nodeset steers the operating point into the running state, whose unit current is the
* reference for both wake-ups.
.nodeset v(pbias)={vdd-0.5} v(nbias)=0.5 v(ncas)=0.85 v(vg)=0.7

.control
optran 1 1 1 100n 200u 0
save i(vground) v(vdd) v(en) v(pbias) v(nbias) v(vg)
op
let value = i(vground)/9
set running = "$&value"
echo running unit current $running A
if value < 0.1e-6 or value > 5e-6
  echo "error: operating point not in the running state, no reference current"
  quit 1
end

tran 20n 125u 0 100n
let unit = i(vground)/9
let bad = abs(unit/$running - 1) gt 0.01

* POWER-DOWN LEVEL
* Before the long wake every bias node must sit at its power-down level, or the wake-up starts from
* a running bias. The unit current left is leakage, up to 14 nA at fast and 125 C.
let nbias_pd = -1
let vg_pd = -1
let pbias_pd = -1
let pd_long = -1
let supply_pd = -1
meas tran supply_pd find v(vdd) at=64.9u
meas tran nbias_pd find v(nbias) at=64.9u
meas tran vg_pd find v(vg) at=64.9u
meas tran pbias_pd find v(pbias) at=64.9u
meas tran pd_long find unit at=64.9u
if supply_pd < 0 | nbias_pd < -0.5 | vg_pd < -0.5 | pbias_pd < -0.5 | pd_long < -1e-6
  echo "error: a power-down level was not found"
  quit 1
end
if nbias_pd > 0.01 | vg_pd > 0.01 | pbias_pd < supply_pd - 0.01
  echo "error: the bias is not powered down before the long wake"
  quit 1
end

* SETTLING AFTER EACH WAKE
* A unit outside 1% of the running current at the end of its window means the bias did not wake,
* and the case gets the whole window of 28 us.
let worst = 0
let settle_long = -1
let settle_short = -1
foreach wake 65.001e-6 97.001e-6
  let window = (time gt $wake) * (time lt $wake + 28e-6)
  let settle = (vecmax(time*bad*window) - $wake)*1e6
  if settle < 0
    let settle = 0
  end
  let last = (time gt $wake + 27e-6) * (time lt $wake + 28e-6)
  if vecmax(bad*last) > 0
    echo "wake at $wake s: the unit current did not reach the running current"
    let settle = 28
  end
  if settle_long < 0
    let settle_long = settle
  else
    let settle_short = settle
  end
  if settle > worst
    let worst = settle
  end
end
echo "long_settle_us = $&settle_long"
echo "short_settle_us = $&settle_short"
echo "settle_us = $&worst"
.endc

.end

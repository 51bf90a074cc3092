dartherm I:8I ratio error of dt_sensor with dt_bias at pointer 0

* SUPPLY AND CELLS
Vsup vdd 0 {vdd}
XB vdd 0 nbias ncas pbias vg vcm dt_bias
XS vdd 0 vg nbias ncas sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 vs dt_sensor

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

* VS LOAD AND HOLD
* The sampling array is about 3.1 pF of MIM plus its wire. Vhold keeps VS at
* its 8I level, so every unit is compared at the same drain voltage.
XCS vs 0 cap_cmim w=45u l=45u
Cw_VS vs 0 200f $ 1 mm to the array at 0.2 fF/um
Vhold hold 0 0.8
Rhold hold vs 10

* RUNNING STATE
.nodeset v(pbias)={vdd-0.5} v(nbias)=0.5 v(ncas)=0.65

.control
op
let value = v(vdd)
set vhigh = "$&value"

* VS LEFT FREE AT 8I
alter rhold = 1e12
alter vsel1 dc = $vhigh
alter vsel2 dc = $vhigh
alter vsel3 dc = $vhigh
alter vsel4 dc = $vhigh
alter vsel5 dc = $vhigh
alter vsel6 dc = $vhigh
alter vsel7 dc = $vhigh
alter vsel8 dc = $vhigh
op
let value = v(vs)
set level = "$&value"
alter vhold dc = $level
alter rhold = 10

* UNITS 1 TO 8
op
let value = -i(vhold)
set group = "$&value"

* NO UNIT
alter vsel1 dc = 0
alter vsel2 dc = 0
alter vsel3 dc = 0
alter vsel4 dc = 0
alter vsel5 dc = 0
alter vsel6 dc = 0
alter vsel7 dc = 0
alter vsel8 dc = 0
op
let value = -i(vhold)
set none = "$&value"

* UNIT 0
alter vsel0 dc = $vhigh
op
let value = -i(vhold)
set single = "$&value"

* RESULT
* A dead bias leaves only leakage, so a unit outside 0.1 to 5 uA fails the row.
let unit = $single - $none
let eight = $group - $none
echo VS held at $level V, unit 0 carries $&unit A
if unit < 0.1e-6 or unit > 5e-6
  echo unit current out of range, bias not running
  let error = 100
else
  let error = 100*(eight/(8*unit) - 1)
end
echo ratio_error_pct = $&error
.endc

.end

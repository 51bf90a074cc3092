dartherm I:8I ratio error of dt_sensor with dt_bias at every DEM pointer

.include $ROOT/benches/sensor_harness.inc

* HOLD
* Vhold keeps VS at its 8I level, so every unit is compared at the same drain voltage.
* The rows judge pointer 0 alone. --at pointers=9 prints every pointer's figure as well, which on the
* drawn sensor and bias costs two operating points of a few seconds each a pointer.
.param pointers = 1
Vpointers pointers 0 {pointers}

Vhold hold 0 0.8
Rhold hold vs 10

* A failed operating point falls back to a transient one, which by default
* runs 10 us, too short for VG and NBIAS to settle, so it is given 200 us.
.control
optran 1 1 1 100n 200u 0
op
let value = v(vdd)
set vhigh = "$&value"
let value = v(pointers)
set count = "$&value"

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

* LEAKAGE WITH EVERY UNIT IN THE DUMP
* The same state for every pointer, so it is solved once. Each operating point
* of the drawn sensor and bias costs seconds.
foreach unit 0 1 2 3 4 5 6 7 8
  alter vsel{$unit} dc = 0
end
op
let value = -i(vhold)
set idle = "$&value"

* EVERY POINTER
* Pointer p compares unit p alone with the other eight together, both with VS
* held at the same level. Pointer 0 is the row's figure.
foreach pointer 0 1 2 3 4 5 6 7 8
 if $pointer < $count
  foreach unit 0 1 2 3 4 5 6 7 8
    if $unit = $pointer
      alter vsel{$unit} dc = 0
    else
      alter vsel{$unit} dc = $vhigh
    end
  end
  op
  let value = -i(vhold)
  set together = "$&value"
  foreach unit 0 1 2 3 4 5 6 7 8
    alter vsel{$unit} dc = 0
  end
  alter vsel{$pointer} dc = $vhigh
  op
  let value = -i(vhold)
  set alone = "$&value"

  * A dead bias leaves only leakage, so a unit outside 0.1 to 5 uA fails the figure.
  let unit = $alone - $idle
  let eight = $together - $idle
  if unit < 0.1e-6 or unit > 5e-6
    echo pointer $pointer: unit current out of range, bias not running
    let error = 100
  else
    let error = 100*(eight/(8*unit) - 1)
  end
  if $pointer = 0
    echo VS held at $level V, unit 0 carries $&unit A
    echo ratio_error_pct = $&error
  else
    echo ratio_error_p{$pointer}_pct = $&error
  end
 end
end
.endc

.end

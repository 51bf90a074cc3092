* dartherm latch threshold after a high and after a low previous decision

.param common = 0.6
.param previous = 5m
.param trial = 0

* SUPPLY AND BIAS
VDD VDD 0 {vdd}
XBIAS VDD 0 NBIAS NCAS PBIAS VG VCM VDD dt_bias

* PREAMP AT THE DECISION COMMON MODE
* Only its output common mode is used, as the latch's input level. The latch's gates draw no current
* there, so the preamp carries no load.
VPIN PIN 0 0.3
XPRE VDD 0 PIN PIN POUTP POUTN PBIAS dt_preamp

* LATCH UNDER TEST
* Two decisions at the channel's clock, 250 ns of reset and 250 ns of evaluation. The first, on
* PREVIOUS, leaves the SR latch in a known state, and the input moves to TRIAL in the reset between.
VCM CM 0 {common}
VDIFF DIFF 0 PWL(0 {previous} 600n {previous} 601n {trial})
EP SP CM DIFF 0 0.5
EN SN CM DIFF 0 -0.5
RSP SP INP 1k
RSN SN INN 1k
RCLK CLKS CLK 1k
VCLK CLKS 0 PWL(0 {vdd} 2n {vdd} 3n 0 250n 0 251n {vdd} 500n {vdd} 501n 0 750n 0 751n {vdd})
XDUT VDD 0 INP INN CLK DEC dt_latch

.control
* LATCH INPUT LEVEL
let alpha = 0.92
op
let vcm = v(vcm)
if vcm < 0.1
  echo "error: dt_bias gives no VCM"
  quit 1
end
let step = 8.617333e-5*($temp + 273.15)*ln(8)
let input = vcm - alpha*step
alter VPIN dc = $&input
op
let common = (v(poutp) + v(poutn))/2
let supply = v(vdd)
let common_mv = common*1e3
echo "latch_common_mv = $&common_mv"
alterparam common = $&common
set supply = "$&supply"

* SEARCH
* A maximum step of 5 ns reads within 1 uV of steps of 0.5 ns (ss, 1.2 V, 125 C) in a sixth of the time.
* DEC is high when INP is above INN by more than the threshold. For each previous decision the
* threshold is bisected from -2 to +2 mV in 13 decisions, after both ends are checked.
save v(dec)
set span = 2m
foreach sign 1 -1
  let previous = 5m*$sign
  alterparam previous = $&previous
  let expected = 0
  if $sign > 0
    let expected = 1
  end
  set expected = "$&expected"
  set low = -$span
  set high = $span
  * Trial 0 is the lower end, 1 the upper end and 2 a bisection.
  foreach kind 0 1 2 2 2 2 2 2 2 2 2 2 2 2 2
    if $kind = 0
      set trial = $low
    end
    if $kind = 1
      set trial = $high
    end
    if $kind = 2
      let middle = ($low + $high)/2
      set trial = "$&middle"
    end
    alterparam trial = $trial
    reset
    tran 0.5n 990n 0 5n
    let first = -1e9
    let level = -1e9
    meas tran first find v(dec) at=490n
    meas tran level find v(dec) at=990n
    if level < -1e8 | first < -1e8
      echo "error: the transient stopped before the latch was read"
      quit 1
    end
    let first_bit = 0
    if first > 0.5*$supply
      let first_bit = 1
    end
    if first_bit ne $expected
      echo "error: the previous decision did not follow its input"
      quit 1
    end
    let decided = 0
    if level > 0.5*$supply
      let decided = 1
    end
    if $kind = 0
      if decided = 1
        echo "error: the threshold lies below -2 mV"
        quit 1
      end
    end
    if $kind = 1
      if decided = 0
        echo "error: the threshold lies above 2 mV"
        quit 1
      end
    end
    if $kind = 2
      if decided = 1
        set high = $trial
      else
        set low = $trial
      end
    end
    destroy all
  end
  let found = ($low + $high)/2
  if $sign > 0
    let after_high = found
  else
    let after_low = found
  end
end

let after_high_uv = after_high*1e6
let after_low_uv = after_low*1e6
let memory_uv = (after_high - after_low)*1e6
echo "threshold_after_high_uv = $&after_high_uv"
echo "threshold_after_low_uv = $&after_low_uv"
echo "memory_uv = $&memory_uv"
.endc

.end

* dartherm comparator decision time after a 25 mV overdrive the wrong way

.include $ROOT/cells/dt_comparator.spice

* The control block sets the input common mode from dt_bias before the transient.
.param common = 0.3
.param large = 25m
.param small = 60u

* SUPPLY AND BIAS
VDD VDD 0 {vdd}
XBIAS VDD 0 NBIAS NCAS PBIAS VG VCM VDD dt_bias

* INPUT STEPS
* Both polarities run in one transient, -25 mV to +60 uV at 500 ns and +25 mV to -60 uV at 1500 ns.
VSP SP 0 PWL(0 {common-large/2} 500n {common-large/2} 501n {common+small/2} 1000n {common+small/2}
+ 1001n {common+large/2} 1500n {common+large/2} 1501n {common-small/2})
VSN SN 0 PWL(0 {common+large/2} 500n {common+large/2} 501n {common-small/2} 1000n {common-small/2}
+ 1001n {common-large/2} 1500n {common-large/2} 1501n {common+small/2})

* TOP PLATES
RSP SP INP 1k
RSN SN INN 1k
XCP INP 0 cap_cmim w=46.9u l=46.9u
XCN INN 0 cap_cmim w=46.9u l=46.9u

* LATCH CLOCK
RCLK CLKS CLK 1k
VCLK CLKS 0 PULSE(0 {vdd} 100n 1n 1n 249n 500n)

XDUT VDD 0 INP INN PBIAS CLK DEC dt_comparator

.control
* DECISION COMMON MODE
* While the SAR decides, both plates sit near VCM minus alpha times the follower step UT ln 8
* at the run's temperature. alpha is the top-plate attenuation, the array over the array plus
* the top-plate parasitics and the comparator input, from the plate sum in benches/droop.sp
* (0.933 at tt, 0.938 at slow, 0.919 at fast and 0.916 at ff, 1.08 V, 125 C).
let alpha = 0.92
op
let vcm = v(vcm)
if vcm < 0.1
  echo "error: dt_bias gives no VCM"
  quit 1
end
let step = 8.617333e-5*($temp + 273.15)*ln(8)
let common = vcm - alpha*step
let decision_cm_mv = common*1e3
echo "decision_cm_mv = $&decision_cm_mv"
alterparam common = $&common
reset

save v(dec) v(vdd)
tran 0.1n 1800n

let half = v(vdd)[0]/2
let failing = 1000

* STATE BEFORE EACH STEP AND AT THE END OF EACH HOLD
meas tran before_rise find v(dec) at=490n
meas tran held_high find v(dec) at=990n
meas tran before_fall find v(dec) at=1490n
meas tran held_low find v(dec) at=1790n

* FIRST VALID DECISION AFTER EACH STEP
let t_rise = -1
let t_fall = -1
meas tran t_rise when v(dec)=$&half rise=1 from=500n
meas tran t_fall when v(dec)=$&half fall=1 from=1500n

let rise_ns = failing
let fall_ns = failing
if t_rise > 500n and before_rise < half and held_high > half
  let rise_ns = (t_rise - 500n)*1e9
end
if t_fall > 1500n and before_fall > half and held_low < half
  let fall_ns = (t_fall - 1500n)*1e9
end
let worst = rise_ns
if fall_ns > worst
  let worst = fall_ns
end
echo "rising decision $&rise_ns ns, falling decision $&fall_ns ns"
echo "decision_ns = $&worst"
.endc

.end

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
* Fourteen episodes of 800 ns, alternately rising and falling. Each holds 25 mV the wrong way until
* 450 ns and then 60 uV the right way.
VSP SP 0 PWL(0n {common-large/2} 450n {common-large/2} 451n {common+small/2} 800n {common+small/2}
+ 801n {common+large/2} 1250n {common+large/2} 1251n {common-small/2} 1600n {common-small/2}
+ 1601n {common-large/2} 2050n {common-large/2} 2051n {common+small/2} 2400n {common+small/2}
+ 2401n {common+large/2} 2850n {common+large/2} 2851n {common-small/2} 3200n {common-small/2}
+ 3201n {common-large/2} 3650n {common-large/2} 3651n {common+small/2} 4000n {common+small/2}
+ 4001n {common+large/2} 4450n {common+large/2} 4451n {common-small/2} 4800n {common-small/2}
+ 4801n {common-large/2} 5250n {common-large/2} 5251n {common+small/2} 5600n {common+small/2}
+ 5601n {common+large/2} 6050n {common+large/2} 6051n {common-small/2} 6400n {common-small/2}
+ 6401n {common-large/2} 6850n {common-large/2} 6851n {common+small/2} 7200n {common+small/2}
+ 7201n {common+large/2} 7650n {common+large/2} 7651n {common-small/2} 8000n {common-small/2}
+ 8001n {common-large/2} 8450n {common-large/2} 8451n {common+small/2} 8800n {common+small/2}
+ 8801n {common+large/2} 9250n {common+large/2} 9251n {common-small/2} 9600n {common-small/2}
+ 9601n {common-large/2} 10050n {common-large/2} 10051n {common+small/2} 10400n {common+small/2}
+ 10401n {common+large/2} 10850n {common+large/2} 10851n {common-small/2} 11200n {common-small/2})
VSN SN 0 PWL(0n {common+large/2} 450n {common+large/2} 451n {common-small/2} 800n {common-small/2}
+ 801n {common-large/2} 1250n {common-large/2} 1251n {common+small/2} 1600n {common+small/2}
+ 1601n {common+large/2} 2050n {common+large/2} 2051n {common-small/2} 2400n {common-small/2}
+ 2401n {common-large/2} 2850n {common-large/2} 2851n {common+small/2} 3200n {common+small/2}
+ 3201n {common+large/2} 3650n {common+large/2} 3651n {common-small/2} 4000n {common-small/2}
+ 4001n {common-large/2} 4450n {common-large/2} 4451n {common+small/2} 4800n {common+small/2}
+ 4801n {common+large/2} 5250n {common+large/2} 5251n {common-small/2} 5600n {common-small/2}
+ 5601n {common-large/2} 6050n {common-large/2} 6051n {common+small/2} 6400n {common+small/2}
+ 6401n {common+large/2} 6850n {common+large/2} 6851n {common-small/2} 7200n {common-small/2}
+ 7201n {common-large/2} 7650n {common-large/2} 7651n {common+small/2} 8000n {common+small/2}
+ 8001n {common+large/2} 8450n {common+large/2} 8451n {common-small/2} 8800n {common-small/2}
+ 8801n {common-large/2} 9250n {common-large/2} 9251n {common+small/2} 9600n {common+small/2}
+ 9601n {common+large/2} 10050n {common+large/2} 10051n {common-small/2} 10400n {common-small/2}
+ 10401n {common-large/2} 10850n {common-large/2} 10851n {common+small/2} 11200n {common+small/2})

* TOP PLATES
RSP SP INP 1k
RSN SN INN 1k
XCP INP 0 cap_cmim w=46.9u l=46.9u
XCN INN 0 cap_cmim w=46.9u l=46.9u

* LATCH CLOCK
* In every episode the latch first decides on the wrong-way input (100 to 250 ns), so that DEC must
* change, and fires again 20 ns after the step in the first two episodes, 40 ns in the next two, and
* so on up to 140 ns. Each evaluation lasts 150 ns, and at least 150 ns of reset precede it.
RCLK CLKS CLK 1k
VCLK CLKS 0 PWL(0 0 100n 0 101n {vdd} 250n {vdd} 251n 0 470n 0 471n {vdd} 620n {vdd}
+ 621n 0 900n 0 901n {vdd} 1050n {vdd} 1051n 0 1270n 0 1271n {vdd} 1420n {vdd}
+ 1421n 0 1700n 0 1701n {vdd} 1850n {vdd} 1851n 0 2090n 0 2091n {vdd} 2240n {vdd}
+ 2241n 0 2500n 0 2501n {vdd} 2650n {vdd} 2651n 0 2890n 0 2891n {vdd} 3040n {vdd}
+ 3041n 0 3300n 0 3301n {vdd} 3450n {vdd} 3451n 0 3710n 0 3711n {vdd} 3860n {vdd}
+ 3861n 0 4100n 0 4101n {vdd} 4250n {vdd} 4251n 0 4510n 0 4511n {vdd} 4660n {vdd}
+ 4661n 0 4900n 0 4901n {vdd} 5050n {vdd} 5051n 0 5330n 0 5331n {vdd} 5480n {vdd}
+ 5481n 0 5700n 0 5701n {vdd} 5850n {vdd} 5851n 0 6130n 0 6131n {vdd} 6280n {vdd}
+ 6281n 0 6500n 0 6501n {vdd} 6650n {vdd} 6651n 0 6950n 0 6951n {vdd} 7100n {vdd}
+ 7101n 0 7300n 0 7301n {vdd} 7450n {vdd} 7451n 0 7750n 0 7751n {vdd} 7900n {vdd}
+ 7901n 0 8100n 0 8101n {vdd} 8250n {vdd} 8251n 0 8570n 0 8571n {vdd} 8720n {vdd}
+ 8721n 0 8900n 0 8901n {vdd} 9050n {vdd} 9051n 0 9370n 0 9371n {vdd} 9520n {vdd}
+ 9521n 0 9700n 0 9701n {vdd} 9850n {vdd} 9851n 0 10190n 0 10191n {vdd} 10340n {vdd}
+ 10341n 0 10500n 0 10501n {vdd} 10650n {vdd} 10651n 0 10990n 0 10991n {vdd} 11140n {vdd}
+ 11141n 0)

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

save v(dec) v(clk) v(vdd)
tran 0.2n 11.2u 0 1n

let half = v(vdd)[0]/2

* EPISODES
* An episode decides correctly when DEC is on the wrong side after the first evaluation and on the
* right side at the end of the second. The delays are walked down from 140 ns, and the earliest
* delay is the last one from which every later delay decided correctly in both polarities.
let earliest = -1
let regeneration = 0
let pair = 6
while pair >= 0
  let delay = 20n + 20n*pair
  let pair_ok = 1
  let pair_regeneration = 0
  foreach polarity 0 1
    let start = (2*pair + $polarity)*800n
    let t_wrong = start + 440n
    let t_fire = start + 450n + delay
    let t_read = start + 790n
    let wrong = -1
    let right = -1
    let t_clock = -1
    let t_dec = -1
    meas tran wrong find v(dec) at=$&t_wrong
    meas tran right find v(dec) at=$&t_read
    meas tran t_clock when v(clk)=$&half rise=1 from=$&t_fire
    meas tran t_dec when v(dec)=$&half cross=1 from=$&t_fire
    if wrong < 0 | right < 0 | t_clock < 0
      echo "error: an episode was not found in the transient"
      quit 1
    end
    let decided = 0
    if $polarity = 0
      if wrong < half & right > half
        let decided = 1
      end
    else
      if wrong > half & right < half
        let decided = 1
      end
    end
    if decided = 0 | t_dec < t_clock | t_dec > t_read
      let pair_ok = 0
    else
      let taken = t_dec - t_clock
      if taken > pair_regeneration
        let pair_regeneration = taken
      end
    end
  end
  if pair_ok = 0
    break
  end
  let earliest = delay
  let regeneration = pair_regeneration
  let pair = pair - 1
end

* A comparator that decides wrongly at every delay reads 1000 ns.
let decision = 1000
let earliest_ns = -1
let regeneration_ns = -1
if earliest > 0
  let earliest_ns = earliest*1e9
  let regeneration_ns = regeneration*1e9
  let decision = earliest_ns + regeneration_ns
end
echo "earliest_delay_ns = $&earliest_ns"
echo "regeneration_ns = $&regeneration_ns"
echo "decision_ns = $&decision"
.endc

.end

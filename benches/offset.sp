* dartherm comparator input offset at the decision common mode, searched under mismatch

.include $ROOT/cells/dt_comparator.spice

* A relative tolerance of 1e-5 and steps of 0.5 ns. Now and then a latch edge stops a run with a
* time step too small, after which ngspice reads NaN at every node and names PBIAS, its first one.
* With the project's 1e-4 and 1 ns steps 2 of the 90 samples stopped, and with these settings none
* did. Any change to this deck or to the comparator must be run over all 90 samples again.
.option reltol=1e-5

* SUPPLY AND BIAS
VDD VDD 0 {vdd}
XBIAS VDD 0 NBIAS NCAS PBIAS VG VCM VDD dt_bias

* TOP PLATES
* The control block sets both dc levels before each analysis.
VSP SP 0 DC 0.3
VSN SN 0 DC 0.3
RSP SP INP 1k
RSN SN INN 1k
XCP INP 0 cap_cmim w=46.9u l=46.9u
XCN INN 0 cap_cmim w=46.9u l=46.9u

* LATCH CLOCK
* The clock starts high. With the latch in reset the operating point left the SR latch metastable,
* which moved the decision by 0.35 mV at fast and stopped more runs as it resolved. Evaluating in
* the operating point leaves it in a definite state. The reset at 2 ns kicks the preamp outputs,
* which settle until the decision at 60 ns, read at 80 ns.
RCLK CLKS CLK 1k
VCLK CLKS 0 PWL(0 {vdd} 2n {vdd} 3n 0 60n 0 61n {vdd})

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
let supply = v(vdd)
let decision_cm_mv = common*1e3
echo "decision_cm_mv = $&decision_cm_mv"
set common = "$&common"
set supply = "$&supply"

* PREAMP OFFSET
* Two operating points give the preamp's own zero, where the search starts. Every analysis opens
* a plot of its own, so the state is kept in shell variables.
alter VSP dc = $common
alter VSN dc = $common
op
let output = v(xdut.outp) - v(xdut.outn)
set output = "$&output"
let positive = $common + 0.25m
let negative = $common - 0.25m
alter VSP dc = $&positive
alter VSN dc = $&negative
op
let gain = (v(xdut.outp) - v(xdut.outn) - $output)/0.5m
if gain < 1
  echo "error: the preamp has no gain"
  quit 1
end
let start = -$output/gain
set trial = "$&start"

* SEARCH
* DEC is high when INP (TOPD) is above INN (TOPS) by more than the offset. From the preamp's zero,
* steps of 0.5 mV double until the decision changes, and the bracket is then halved to 50 uV. An
* offset beyond 50 mV is printed as 1 V of its sign. Every trial starts from a fresh parse.
set phase = 0
set step = 0.5m
set done = 0
set offset = 0
repeat 24
  reset
  let positive = $common + 0.5*($trial)
  let negative = $common - 0.5*($trial)
  alter VSP dc = $&positive
  alter VSN dc = $&negative
  tran 0.5n 80n

  let level = -1e9
  meas tran level find v(dec) at=80n
  if level < -1e8
    echo "error: the transient stopped before the latch was read"
    quit 1
  end
  let decided = 0
  if level > 0.5*$supply
    let decided = 1
  end
  set decided = "$&decided"

  if $phase = 0
    set first = $decided
    set inside = $trial
    set direction = 1
    if $decided = 1
      set direction = -1
    end
    set phase = 1
    let next = $inside + ($direction)*$step
  else
    if $phase = 1
      if $decided = $first
        set inside = $trial
        let wider = 2*$step
        set step = "$&wider"
        let next = $inside + ($direction)*$step
        if abs(next) > 0.05
          let beyond = 1000*($direction)
          set offset = "$&beyond"
          set done = 1
          break
        end
      else
        set outside = $trial
        set phase = 2
        let next = 0.5*($inside + $outside)
      end
    else
      if $decided = $first
        set inside = $trial
      else
        set outside = $trial
      end
      let next = 0.5*($inside + $outside)
      if abs($outside - $inside) < 50u
        let found = 1e3*next
        set offset = "$&found"
        set done = 1
        break
      end
    end
  end
  set trial = "$&next"
  destroy all
end

if $done = 0
  echo "error: the search ended before the bracket closed"
  quit 1
end
let offset_mv = $offset
echo "input_offset_mv = $&offset_mv"
.endc

.end

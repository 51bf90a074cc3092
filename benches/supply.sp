* dartherm channel, supply droop from 1.32 to 1.08 V and a supply step inside the hold, DEM pointer 0
.include $ROOT/cells/dt_comparator.spice
.include $ROOT/cells/dt_channel.spice

* SUPPLIES AND REFERENCE
* The channel runs at 1.1 VDD, then at 0.9 VDD. The third conversion sees VDD rise by 10 mV at 65.35 us,
* after its plates are released at 65.1 us and before its first decision at 66.35 us, as a supply
* disturbed by the power amplifier would. The logic stays on its own 1.2 V supply.
VDD vdd_source 0 pwl(0 {1.1*vdd} 31.5u {1.1*vdd} 32.5u {0.9*vdd} 65.35u {0.9*vdd} 65.37u {0.9*vdd+0.01})
RDD vdd_source vdd 1
VDIG vdig 0 {vdd}
VREFSRC vref_source 0 {vref}
RREF vref_source vref 50
CREF vref 0 100p

* CLOCK AND CONTROL INPUTS
VCLK clk_source 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
RCLK clk_source clk 50
VRSTN rstn 0 pwl(0 0 300n 0 301n {vdd})
* run rises with reset, and the logic's settle count holds the first conversion until 20.6 us, so it
* starts from settled bias nodes. The logic idles again through the supply step and starts the second
* conversion 18 us after it, once VG and VCM have settled. The third conversion follows the second.
VRUN run 0 pwl(0 0 300n 0 301n {vdd} 29.5u {vdd} 29.501u 0 50.5u 0 50.501u {vdd})
VLOW low 0 0

* LOGIC AND CHANNEL
.include $ROOT/benches/channel_logic.inc

.control
save v(vdd) v(vdig) v(valid) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(xchannel.vs) v(xchannel.topd) v(xchannel.tops) v(rst) v(d9)
tran 2n 72.2u

let half = 0.6
let high_code = -1
let low_code = -1
foreach edge 1 2 3
  let t_valid = -1
  meas tran t_valid when v(valid)=$&half rise=$edge
  if t_valid < 0
    echo "error: conversion $edge did not finish"
    quit 1
  end

  * code bits settle with code_valid, so they are read 100 ns later
  let t_read = t_valid + 100e-9
  let code = 0
  let weight = 512
  foreach bit c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
    meas tran level find v($bit) at=$&t_read
    if level > half
      let code = code + weight
    end
    let weight = weight / 2
  end
  * fractional code from the residue over the top-plate LSB of the MSB step, as in the channel bench
  let t_msb = -1
  let topd_before = -1
  let topd_after = -1
  let topd_end = -1
  let tops_end = -1
  meas tran t_msb when v(d9)=$&half fall=$edge
  if t_msb < 0
    echo "error: the MSB trial of conversion $edge was not found"
    quit 1
  end
  let t_before = t_msb - 20e-9
  let t_after = t_msb + 200e-9
  let t_end = t_valid - 50e-9
  meas tran topd_before find v(xchannel.topd) at=$&t_before
  meas tran topd_after find v(xchannel.topd) at=$&t_after
  meas tran topd_end find v(xchannel.topd) at=$&t_end
  meas tran tops_end find v(xchannel.tops) at=$&t_end
  if topd_before < 0 | topd_after < 0 | topd_end < 0 | tops_end < 0
    echo "error: a top-plate level of conversion $edge was not found"
    quit 1
  end
  let lsb_top = (topd_before - topd_after) / 512
  if lsb_top < 10e-6 | lsb_top > 200e-6
    echo "error: the MSB step of conversion $edge gives a top-plate LSB of $&lsb_top V"
    quit 1
  end
  let fractional = code + (topd_end - tops_end) / lsb_top

  if $edge = 1
    let high_code = code
    let high_fractional = fractional
  end
  if $edge = 2
    let low_code = code
    let low_fractional = fractional
  end
  if $edge = 3
    let stepped_fractional = fractional
  end
end

meas tran supply_high find v(vdd) at=25.5u
meas tran supply_low find v(vdd) at=55.5u

* SUPPLY STEP INSIDE THE HOLD
let t_release = -1
meas tran t_release when v(rst)=$&half fall=3
if t_release < 0 | t_release > 65.35e-6 | t_msb < 65.37e-6
  echo "error: the supply step does not lie inside the hold of the third conversion"
  quit 1
end
let hold_shift = stepped_fractional - low_fractional

let integer_shift = low_code - high_code
let shift = low_fractional - high_fractional
echo "code_high_supply = $&high_code"
echo "code_low_supply = $&low_code"
echo "fractional_code_high_supply = $&high_fractional"
echo "fractional_code_low_supply = $&low_fractional"
echo "integer_code_shift_lsb = $&integer_shift"
echo "code_shift_lsb = $&shift"
echo "fractional_code_stepped_supply = $&stepped_fractional"
echo "hold_step_shift_lsb = $&hold_shift"
.endc
.end

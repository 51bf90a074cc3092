* dartherm channel, supply droop from 1.32 to 1.08 V between two conversions at DEM pointer 0
.include $ROOT/cells/dt_comparator.spice
.include $ROOT/cells/dt_channel.spice

* SUPPLIES AND REFERENCE
* The channel runs at 1.1 VDD, then at 0.9 VDD. The logic stays on its own 1.2 V supply.
VDD vdd_source 0 pwl(0 {1.1*vdd} 26u {1.1*vdd} 27u {0.9*vdd})
RDD vdd_source vdd 1
VDIG vdig 0 {vdd}
VREFSRC vref_source 0 {vref}
RREF vref_source vref 50
CREF vref 0 100p

* CLOCK AND CONTROL INPUTS
VCLK clk_source 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
RCLK clk_source clk 50
VRSTN rstn 0 pwl(0 0 300n 0 301n {vdd})
* The logic idles until 15 us so the first conversion starts from settled bias nodes. It idles again
* through the supply step and starts the second conversion 18 us after it, once VG and VCM have settled.
VRUN run 0 pwl(0 0 15u 0 15.001u {vdd} 24u {vdd} 24.001u 0 45u 0 45.001u {vdd})
VLOW low 0 0

* LOGIC AND CHANNEL
.include $ROOT/benches/channel_logic.inc

.control
save v(vdd) v(vdig) v(valid) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(xchannel.vs) v(rst) v(d9)
tran 2n 56.2u

let half = 0.6
let high_code = -1
let low_code = -1
foreach edge 1 2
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
  if $edge = 1
    let high_code = code
  else
    let low_code = code
  end
end

meas tran supply_high find v(vdd) at=20u
meas tran supply_low find v(vdd) at=50u
let shift = low_code - high_code
echo "code_high_supply = $&high_code"
echo "code_low_supply = $&low_code"
echo "code_shift_lsb = $&shift"
.endc
.end

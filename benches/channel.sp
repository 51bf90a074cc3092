* dartherm channel, one conversion at DEM pointer 0
.include $ROOT/cells/dt_comparator.spice
.include $ROOT/cells/dt_channel.spice

* SUPPLIES AND REFERENCE
VDD vdd_source 0 {vdd}
RDD vdd_source vdd 1
VREFSRC vref_source 0 {vref}
RREF vref_source vref 50
CREF vref 0 100p

* CLOCK AND CONTROL INPUTS
VCLK clk_source 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
RCLK clk_source clk 50
VRSTN rstn 0 pwl(0 0 300n 0 301n {vdd})
* run rises with reset. The logic's settle count holds the plates on VCM until 20.6 us, so the first
* conversion starts from settled bias nodes and not from the operating point, which the bridges solve with
* unknown logic levels.
VRUN run 0 pwl(0 0 300n 0 301n {vdd})
VLOW low 0 0

* LOGIC AND CHANNEL
VDIG vdig 0 {vdd}
.include $ROOT/benches/channel_logic.inc

.control
save v(vdd) v(xchannel.vs) v(xchannel.topd) v(xchannel.tops) v(vref) v(rst) v(d9) v(valid) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(lclk) i(vdd)
tran 2n 31.7u

* sentinels: a measure that finds no event leaves them at -1
let t_valid = -1
let vs_sample = -1
let vs_step = -1
meas tran supply find v(vdd) at=300n
let half = supply / 2
meas tran t_valid when v(valid)=$&half rise=1
meas tran vs_sample find v(xchannel.vs) when v(rst)=$&half fall=1
meas tran vs_step find v(xchannel.vs) when v(d9)=$&half fall=1
meas tran vref_pin find v(vref) when v(d9)=$&half fall=1
if t_valid < 0 | vs_sample < 0 | vs_step < 0
  echo "error: a conversion event was not found"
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

* TOP-PLATE LSB AND RESIDUE
* The MSB step of TOPD is read before the latch fires in that cycle. The residue is read 50 ns
* before code_valid, while the DAC still holds the final code.
let t_msb = -1
let topd_before = -1
let topd_after = -1
let topd_end = -1
let tops_end = -1
meas tran t_msb when v(d9)=$&half fall=1
if t_msb < 0
  echo "error: the MSB trial was not found"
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
  echo "error: a top-plate level was not found"
  quit 1
end
let lsb_top = (topd_before - topd_after) / 512
if lsb_top < 10e-6 | lsb_top > 200e-6
  echo "error: the MSB step gives a top-plate LSB of $&lsb_top V"
  quit 1
end
let residue_lsb = (topd_end - tops_end) / lsb_top

* VS DRIFT
* VS from the MSB decision, the first latch clock after the MSB trial, to the residue read.
let t_decide = -1
let vs_decide = -1
let vs_end = -1
meas tran t_decide when v(lclk)=$&half rise=1 td=$&t_msb
if t_decide < t_msb
  echo "error: the MSB decision was not found"
  quit 1
end
meas tran vs_decide find v(xchannel.vs) at=$&t_decide
meas tran vs_end find v(xchannel.vs) at=$&t_end
if vs_decide < 0 | vs_end < 0
  echo "error: VS at the MSB decision or at the end was not found"
  quit 1
end
let vs_drift = 1024 * (vs_end - vs_decide) / vref_pin
let fractional = code + residue_lsb

* one conversion is 21 clock cycles ending at code_valid
let t_start = t_valid - 21 * 500e-9
meas tran idd avg i(vdd) from=$&t_start to=$&t_valid

let step_v = vs_sample - vs_step
let step_mv = step_v * 1000
let ideal = 1024 * step_v / vref_pin
let error_lsb = code - ideal
let fractional_error = fractional - ideal
let lsb_top_uv = lsb_top * 1e6
let current_ua = -idd * 1e6
echo "code = $&code"
echo "step_mv = $&step_mv"
echo "fractional_code = $&fractional"
echo "top_plate_lsb_uv = $&lsb_top_uv"
echo "code_error_lsb = $&error_lsb"
echo "fractional_error_lsb = $&fractional_error"
echo "supply_current_ua = $&current_ua"
echo "vs_drift_lsb = $&vs_drift"
.endc
.end

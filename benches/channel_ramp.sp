* dartherm channel, first conversion after a supply ramp, DEM pointer 0
.include $ROOT/cells/dt_comparator.spice
.include $ROOT/cells/dt_channel.spice

* SUPPLIES AND REFERENCE
* VDD rises from 0 over 10 us through the supply's resistance, while the reference, the clock and the
* logic's own supply are already up. supply_delay holds VDD at 0 for a while, so that with
* --at supply_delay=10u the analog supply is in range only 9.7 us after reset is released (design
* review finding 24).
.param supply_delay = 0
VDD vdd_source 0 pwl(0 0 {supply_delay} 0 {supply_delay + 10u} {vdd})
RDD vdd_source vdd 1
VREFSRC vref_source 0 {vref}
RREF vref_source vref 50
CREF vref 0 100p

* CLOCK AND CONTROL INPUTS
* Reset is released 0.3 us after the ramp, and run is high from the start. Only the logic's settle count
* keeps the first sample away from the waking bias, and the conversion starts at 30.6 us.
VCLK clk_source 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
RCLK clk_source clk 50
VRSTN rstn 0 pwl(0 0 10.3u 0 10.301u {vdd})
VRUN run 0 {vdd}
VLOW low 0 0

* LOGIC AND CHANNEL
VDIG vdig 0 {vdd}
.include $ROOT/benches/channel_logic.inc

.control
save v(vdd) v(vdig) v(xchannel.vs) v(xchannel.topd) v(xchannel.tops) v(vref) v(rst) v(d9) v(valid) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 2n 41.7u

* sentinels: a measure that finds no event leaves them at -1
let t_valid = -1
let t_release = -1
let vs_sample = -1
let vs_step = -1
meas tran supply find v(vdig) at=300n
let half = supply / 2
meas tran t_valid when v(valid)=$&half rise=1
meas tran t_release when v(rst)=$&half fall=1
meas tran vs_sample find v(xchannel.vs) when v(rst)=$&half fall=1
meas tran vs_step find v(xchannel.vs) when v(d9)=$&half fall=1
if t_valid < 0 | t_release < 0 | vs_sample < 0 | vs_step < 0
  echo "error: a conversion event was not found"
  quit 1
end
* the first sample must follow the reset release by the settle count and the sample phase
if t_release < 34.3e-6
  echo "error: the plates were released at $&t_release s, before the settle count ended"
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
* as in the channel bench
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
let fractional = code + (topd_end - tops_end) / lsb_top

let step_mv = (vs_sample - vs_step) * 1000
echo "code = $&code"
echo "step_mv = $&step_mv"
echo "fractional_code = $&fractional"
.endc
.end

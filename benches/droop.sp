* dartherm top-plate hold droop under the comparator load

.include $ROOT/cells/dt_comparator.spice

.param vsample = 0.6
.param gap = 71.4m

* SUPPLIES AND BIAS
* The comparator has a supply of its own, so that its current is the preamp tail alone while the
* latch is held in reset.
VDD vdd_source 0 {vdd}
RDD vdd_source vdd 1
VDDC vddc_source 0 {vdd}
RDDC vddc_source vddc 1
VREFSRC vref_source 0 {vref}
RREF vref_source vref 50
XBIAS vdd 0 nbias ncas pbias vg vcm vdd dt_bias

* SAMPLED VOLTAGE
VVS vs_source 0 PWL(0 {vsample} 4.5u {vsample} 4.51u {vsample-gap})
RVS vs_source vs 10k

* TOP-PLATE RESET AND DAC BITS
VRST rst_source 0 PWL(0 {vdd} 4u {vdd} 4.001u 0)
RRST rst_source rst 100
VBITS bits_source 0 0
RBITS bits_source bits 100

XDAC vdd 0 vref vs vcm rst bits bits bits bits bits bits bits bits bits bits topd tops dt_cdac

* COMPARATOR WITH THE LATCH IN RESET
* The latch is clocked once during the reset. From the operating point its SR latch can rest at the
* metastable point and draw tens of uA, which would be read as preamp current.
VCLK clk_source 0 PWL(0 0 1u 0 1.001u {vdd} 1.25u {vdd} 1.251u 0)
RCLK clk_source clk 1k
XCMP vddc 0 topd tops pbias clk dec dt_comparator

.control
* The step is UT ln 8 at the run's temperature.
let step = 8.617333e-5*($temp + 273.15)*ln(8)
alterparam gap = $&step
reset
save v(topd) v(tops) v(vs) v(vcm) i(vddc)
tran 1n 11.5u

* HOLD WINDOW
* The window opens 500 ns after the step, which is more than 50 time constants of RVS.
let topd_start = -1e9
let topd_end = -1e9
let tops_start = -1e9
let tops_end = -1e9
let supply_current = -1e9
let tops_before = -1e9
let topd_before = -1e9
let vs_before = -1e9
let vs_start = -1e9
let vcm_start = -1e9
meas tran tops_before find v(tops) at=4.49u
meas tran topd_before find v(topd) at=4.49u
meas tran vs_before find v(vs) at=4.49u
meas tran vs_start find v(vs) at=5u
meas tran vcm_start find v(vcm) at=5u
meas tran topd_start find v(topd) at=5u
meas tran topd_end find v(topd) at=11u
meas tran tops_start find v(tops) at=5u
meas tran tops_end find v(tops) at=11u
meas tran supply_current avg i(vddc) from=5u to=11u
if topd_start < -1e8 | tops_start < -1e8 | topd_end < -1e8 | tops_end < -1e8 | supply_current < -1e8 | tops_before < -1e8 | topd_before < -1e8 | vs_before < -1e8 | vs_start < -1e8 | vcm_start < -1e8
  echo "error: the transient did not reach the end of the hold window"
  quit 1
end

* ATTENUATION
* TOPS follows the VS step through the sampling array, divided by the array plus the top-plate
* parasitics and the comparator input. The preamp's output swing couples equal and opposite
* charges onto the two plates, so their sum leaves the attenuation alone.
let alpha = (tops_before - tops_start + topd_before - topd_start)/(vs_before - vs_start)

let gap_mv = (topd_start - tops_start)*1e3
let vcm_mv = vcm_start*1e3
let droop_uv = (topd_end - tops_end - topd_start + tops_start)*1e6
let topd_drift_uv = (topd_end - topd_start)*1e6
let tops_drift_uv = (tops_end - tops_start)*1e6
let preamp_ua = -supply_current*1e6
echo "vcm_mv = $&vcm_mv"
echo "alpha = $&alpha"
echo "gap_mv = $&gap_mv"
echo "droop_uv = $&droop_uv"
echo "topd_drift_uv = $&topd_drift_uv"
echo "tops_drift_uv = $&tops_drift_uv"
echo "preamp_ua = $&preamp_ua"
.endc

.end

dartherm model, array weights, top-plate attenuation and hold leakage
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/dt_comparator.spice

* SUPPLIES AND BIAS LEVELS
* PBIAS and VCM are sources at the levels that dt_bias gives at 1.2 V and each
* temperature in the sensor run. With dt_bias in the deck, every operating
* point of this run took several hundred iterations.
VDD vdd 0 1.2
VREF vref 0 {vref} ac 0
VPBIAS pbias 0 @PBIAS@
VVCM vcm 0 @VCM@

* FOLLOWER OUTPUT
* The follower stands in as a source behind its output resistance, so that an ac
* signal can be put on VS alone.
VVS vs_source 0 0.5 ac 0
RVS vs_source vs 10k

* ARRAYS, COMPARATOR AND THE WIRE LOADS OF DT_CHANNEL
VRST rst 0 0
VD0 d0 0 1.2
VD1 d1 0 1.2
VD2 d2 0 1.2
VD3 d3 0 1.2
VD4 d4 0 1.2
VD5 d5 0 1.2
VD6 d6 0 1.2
VD7 d7 0 1.2
VD8 d8 0 1.2
VD9 d9 0 1.2
XDAC vdd 0 vref vs vcm rst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 topd tops dt_cdac
VCLK clk 0 0
XCMP vdd 0 topd tops pbias clk dec dt_comparator
Cw_VS vs 0 20f
Cw_TOPD topd 0 5f
Cw_TOPS tops 0 5f

* PLATE LEVELS
* The released plates are held at their hold levels through LHD and LHS, which pin
* them at dc, where the leakage into each plate is read from VHD and VHS, and leave
* them floating at 10 kHz. With resistors of 1 TOhm instead, each operating point
* took thousands of iterations. VDROPD and VDROPS set each plate below VCM.
EHD hold_d_top 0 vcm 0 1
VDROPD hold_d_top hold_d @DROPD@
VHD hold_d pin_d 0
LHD pin_d topd 1e8
EHS hold_s_top 0 vcm 0 1
VDROPS hold_s_top hold_s @DROPS@
VHS hold_s pin_s 0
LHS pin_s tops 1e8
IACD 0 topd dc 0 ac 0
IACS 0 tops dc 0 ac 0

.control
* All ac runs are at 10 kHz with both plates half an attenuated step below VCM.
* Both plates travel from VCM to one step below it during a conversion, TOPS by
* the step and TOPD by the DAC, so their nonlinear parasitics weigh the same at
* that midpoint. The preamp's pair couples a part of each plate's swing onto the
* other through its tail, so every response is read as TOPD - TOPS, in phase.
option temp = 27

* TOTAL PLATE CAPACITANCE
* A 1 A current into each plate, with every bottom plate on a switch.
alter iacd ac = 1
ac lin 1 10k 10k
let value = 1 / (2 * pi * 1e4 * abs(v(topd)))
echo "plate_topd_f = $&value"
alter iacd ac = 0
alter iacs ac = 1
ac lin 1 10k 10k
let value = 1 / (2 * pi * 1e4 * abs(v(tops)))
echo "plate_tops_f = $&value"
alter iacs ac = 0

* BIT WEIGHTS
* Bit k alone on VREF and every other bottom plate on ground.
alter vref ac = 1
foreach bit 0 1 2 3 4 5 6 7 8 9
  foreach other 0 1 2 3 4 5 6 7 8 9
    alter vd{$other} dc = 0
  end
  alter vd{$bit} dc = 1.2
  ac lin 1 10k 10k
  let value = real(v(topd)) - real(v(tops))
  echo "weight_$bit = $&value"
end
foreach other 0 1 2 3 4 5 6 7 8 9
  alter vd{$other} dc = 1.2
end
alter vref ac = 0

* OVER TEMPERATURE
* The whole array on VREF, and then VS alone, at the bias levels of each temperature.
@TEMPERATURES@
* HOLD LEAKAGE
* Current that the plates lose to the reset stacks and the comparator input at each temperature.
@LEAKAGE@.endc
.end

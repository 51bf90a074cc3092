dac transfer of dt_cdac across the major code transitions

* SUPPLIES AND REFERENCES
Vdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 1
Vref vref_src 0 {vref}
Rref vref_src vref 100
Vcm vcm_src 0 0.3
Rcm vcm_src vcm 50k
Vvs vs_src 0 0.55
Rvs vs_src vs 10k

* TOP-PLATE RESET
Vrst rst_src 0 PWL(0 {vdd} 4u {vdd} 4.001u 0)
Rrst rst_src rst 100

* DAC BITS
* The code is the number of LSBs lowered, so each bit is driven with the complement of the code.
* Slots of 500 ns from 4 us: 0 1 255 256 511 512 639 640 767 768 1022 1023.
VD0 d0_src 0 PWL(0 {vdd} 4.5u {vdd} 4.501u 0 5.5u 0 5.501u {vdd} 6u {vdd} 6.001u 0 6.5u 0 6.501u {vdd} 7u {vdd} 7.001u 0 7.5u 0 7.501u {vdd} 8u {vdd} 8.001u 0 8.5u 0 8.501u {vdd} 9.5u {vdd} 9.501u 0)
VD1 d1_src 0 PWL(0 {vdd} 5u {vdd} 5.001u 0 5.5u 0 5.501u {vdd} 6u {vdd} 6.001u 0 6.5u 0 6.501u {vdd} 7u {vdd} 7.001u 0 7.5u 0 7.501u {vdd} 8u {vdd} 8.001u 0 8.5u 0 8.501u {vdd} 9u {vdd} 9.001u 0)
VD2 d2_src 0 PWL(0 {vdd} 5u {vdd} 5.001u 0 5.5u 0 5.501u {vdd} 6u {vdd} 6.001u 0 6.5u 0 6.501u {vdd} 7u {vdd} 7.001u 0 7.5u 0 7.501u {vdd} 8u {vdd} 8.001u 0 8.5u 0 8.501u {vdd} 9u {vdd} 9.001u 0)
VD3 d3_src 0 PWL(0 {vdd} 5u {vdd} 5.001u 0 5.5u 0 5.501u {vdd} 6u {vdd} 6.001u 0 6.5u 0 6.501u {vdd} 7u {vdd} 7.001u 0 7.5u 0 7.501u {vdd} 8u {vdd} 8.001u 0 8.5u 0 8.501u {vdd} 9u {vdd} 9.001u 0)
VD4 d4_src 0 PWL(0 {vdd} 5u {vdd} 5.001u 0 5.5u 0 5.501u {vdd} 6u {vdd} 6.001u 0 6.5u 0 6.501u {vdd} 7u {vdd} 7.001u 0 7.5u 0 7.501u {vdd} 8u {vdd} 8.001u 0 8.5u 0 8.501u {vdd} 9u {vdd} 9.001u 0)
VD5 d5_src 0 PWL(0 {vdd} 5u {vdd} 5.001u 0 5.5u 0 5.501u {vdd} 6u {vdd} 6.001u 0 6.5u 0 6.501u {vdd} 7u {vdd} 7.001u 0 7.5u 0 7.501u {vdd} 8u {vdd} 8.001u 0 8.5u 0 8.501u {vdd} 9u {vdd} 9.001u 0)
VD6 d6_src 0 PWL(0 {vdd} 5u {vdd} 5.001u 0 5.5u 0 5.501u {vdd} 6u {vdd} 6.001u 0 6.5u 0 6.501u {vdd} 7u {vdd} 7.001u 0 7.5u 0 7.501u {vdd} 8u {vdd} 8.001u 0 8.5u 0 8.501u {vdd} 9u {vdd} 9.001u 0)
VD7 d7_src 0 PWL(0 {vdd} 5u {vdd} 5.001u 0 5.5u 0 5.501u {vdd} 6u {vdd} 6.001u 0 6.5u 0 6.501u {vdd} 7.5u {vdd} 7.501u 0 8.5u 0 8.501u {vdd} 9u {vdd} 9.001u 0)
VD8 d8_src 0 PWL(0 {vdd} 5.5u {vdd} 5.501u 0 6.5u 0 6.501u {vdd} 8.5u {vdd} 8.501u 0)
VD9 d9_src 0 PWL(0 {vdd} 6.5u {vdd} 6.501u 0)
Rd0 d0_src d0 100
Rd1 d1_src d1 100
Rd2 d2_src d2 100
Rd3 d3_src d3 100
Rd4 d4_src d4 100
Rd5 d5_src d5 100
Rd6 d6_src d6 100
Rd7 d7_src d7 100
Rd8 d8_src d8 100
Rd9 d9_src d9 100

Xdut vdd 0 vref vs vcm rst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 topd tops dt_cdac

* COMPARATOR PREAMP LOAD
Ibias pbias 0 1u
Xbias pbias pbias vdd vdd sg13_lv_pmos w=2u l=2u
Xpre vdd 0 topd tops outp outn pbias dt_preamp

.control
save v(topd) v(tops)
tran 1n 10u
linearize v(topd) v(tops)

* TOPD LATE AND EARLY IN EACH SLOT
* Each step is taken across its own edge, 150 ns after the change, because the preamp gate leakage
* moves the top plates by several uV in a 500 ns slot.
let points = length(time)
if points < 9952
  echo error: the transient stopped at $&points points
  let measure_failures = 1
  print measure_failures
else
  let late = vector(12)
  let early = vector(12)
  let slot = 0
  while slot < 12
    let late[slot] = v(topd)[4450 + 500 * slot]
    let early[slot] = v(topd)[4150 + 500 * slot]
    let slot = slot + 1
  end
  let gap = late[0] - v(tops)[4450]

* STEPS IN UNITS OF THE FULL-SCALE LSB
  let lsb = (late[0] - late[11]) / 1023
  let lsb_uv = lsb * 1e6
  let full_scale_mv = (late[0] - late[11]) * 1e3
  let release_offset_uv = gap * 1e6
  let step_0_1_lsb = (late[0] - early[1]) / lsb
  let step_255_256_lsb = (late[2] - early[3]) / lsb
  let step_511_512_lsb = (late[4] - early[5]) / lsb
  let step_639_640_lsb = (late[6] - early[7]) / lsb
  let step_767_768_lsb = (late[8] - early[9]) / lsb
  let step_1022_1023_lsb = (late[10] - early[11]) / lsb
  let steps = vector(6)
  let steps[0] = step_0_1_lsb
  let steps[1] = step_255_256_lsb
  let steps[2] = step_511_512_lsb
  let steps[3] = step_639_640_lsb
  let steps[4] = step_767_768_lsb
  let steps[5] = step_1022_1023_lsb
  let step_min_lsb = vecmin(steps)
  let step_max_lsb = vecmax(steps)
  print lsb_uv full_scale_mv release_offset_uv
  print step_0_1_lsb step_255_256_lsb step_511_512_lsb step_639_640_lsb step_767_768_lsb step_1022_1023_lsb
  print step_min_lsb step_max_lsb
end
.endc

.end

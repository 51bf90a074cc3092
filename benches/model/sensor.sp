dartherm model, follower step and noise of dt_sensor with dt_bias
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/sensor_harness.inc

* Unit 0 alone (I), units 1 to 8 (8I) and unit 1 alone. The other pointers
* follow from the unit currents. A unit in the dump sees about the drain voltage
* of the state whose current the dump carries, so each unit's current is read
* at the I level and the 8I level, units 0 and 1 in both.
* Operating points of this harness take a few hundred iterations each, so the
* supply is swept at the two temperature ends only.
.control
optran 1 1 1 100n 200u 0
set wr_singlescale
set wr_vecnames
alter vsup dc = 1.2
* States by number, because ngspice reads a name such as i1 as a vector: 0 is
* unit 0 alone (I), 1 is units 1 to 8 (8I) and 2 is unit 1 alone.
foreach state 0 1 2
  foreach unit 0 1 2 3 4 5 6 7 8
    alter vsel{$unit} dc = 0
  end
  if $state = 0
    alter vsel0 dc = 1.2
  end
  if $state = 1
    foreach unit 1 2 3 4 5 6 7 8
      alter vsel{$unit} dc = 1.2
    end
  end
  if $state = 2
    alter vsel1 dc = 1.2
  end

  * TEMPERATURE AT 1.2 V
  * A save list stops the noise analysis, so it is dropped after this sweep.
  save v(vs) v(vcm) v(pbias) @n.xdut.xu0.xs0.nsg13_lv_nmos[ids] @n.xdut.xu1.xs0.nsg13_lv_nmos[ids]
  save @n.xdut.xu2.xs0.nsg13_lv_nmos[ids] @n.xdut.xu3.xs0.nsg13_lv_nmos[ids] @n.xdut.xu4.xs0.nsg13_lv_nmos[ids]
  save @n.xdut.xu5.xs0.nsg13_lv_nmos[ids] @n.xdut.xu6.xs0.nsg13_lv_nmos[ids] @n.xdut.xu7.xs0.nsg13_lv_nmos[ids]
  save @n.xdut.xu8.xs0.nsg13_lv_nmos[ids]
  * The unit 1 state only gives the drain term, which is smooth in temperature.
  if $state = 2
    dc temp -40 125 15
  else
    dc temp -40 125 5
  end
  delete all
  let vs = v(vs)
  let vcm = v(vcm)
  let pbias = v(pbias)
  let unit0 = @n.xdut.xu0.xs0.nsg13_lv_nmos[ids]
  let unit1 = @n.xdut.xu1.xs0.nsg13_lv_nmos[ids]
  let unit2 = @n.xdut.xu2.xs0.nsg13_lv_nmos[ids]
  let unit3 = @n.xdut.xu3.xs0.nsg13_lv_nmos[ids]
  let unit4 = @n.xdut.xu4.xs0.nsg13_lv_nmos[ids]
  let unit5 = @n.xdut.xu5.xs0.nsg13_lv_nmos[ids]
  let unit6 = @n.xdut.xu6.xs0.nsg13_lv_nmos[ids]
  let unit7 = @n.xdut.xu7.xs0.nsg13_lv_nmos[ids]
  let unit8 = @n.xdut.xu8.xs0.nsg13_lv_nmos[ids]
  wrdata temperature_{$state}.txt vs vcm pbias unit0 unit1 unit2 unit3 unit4 unit5 unit6 unit7 unit8

  * SUPPLY AND NOISE AT BOTH ENDS, in the states of pointer 0
  if $state < 2
  foreach point -40 125
    option temp = $point
    dc vsup 1.32 1.08 -0.12
    let vs = v(vs)
    wrdata supply_{$state}_{$point}.txt vs
    alter vsup dc = 1.2
    * Keep the KLU solver off, because it breaks .noise.
    noise v(vs) vsup dec 10 10 1g
    setplot previous
    wrdata noise_{$state}_{$point}.txt onoise_spectrum
    setplot const
  end
  end
  option temp = 27
end
.endc
.end

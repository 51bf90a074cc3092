dartherm dt_sensor headroom at I and 8I, operating point with dt_bias

.include $ROOT/benches/sensor_harness.inc

* MARGINS
* A unit sink is a series stack, so its VDSAT is taken from the bottom device
* (source on VSS, gate at NBIAS) and compared with the drain of the whole stack.
* The switch figure is the drop across the conducting steering switch.
* A failed operating point falls back to a transient one, which by default
* runs 10 us, too short for VG and NBIAS to settle, so it is given 200 us.
.control
optran 1 1 1 100n 200u 0
op
let value = v(vdd)
set vhigh = "$&value"

* bias levels, the branches that set VG and NCAS, and the core cascode
let value = v(nbias)
echo nbias = $&value
let value = v(vg)
echo vg = $&value
let value = v(ncas)
echo ncas = $&value
let value = @n.xbias.xp5.nsg13_lv_pmos[vds] - @n.xbias.xp5.nsg13_lv_pmos[vdss]
echo ncas_source_margin = $&value
let value = @n.xbias.xp6c.nsg13_lv_pmos[vds] - @n.xbias.xp6c.nsg13_lv_pmos[vdss]
echo vg_source_margin = $&value
let value = @n.xbias.xp3c.nsg13_lv_pmos[vds] - @n.xbias.xp3c.nsg13_lv_pmos[vdss]
echo nbias_source_margin = $&value
let value = @n.xbias.xm2c.nsg13_lv_nmos[vds] - @n.xbias.xm2c.nsg13_lv_nmos[vdss]
echo core_cascode_margin = $&value
let value = @n.xbias.xm2.nsg13_lv_nmos[vds] - @n.xbias.xm2.nsg13_lv_nmos[vdss]
echo core_margin = $&value
let value = v(xbias.kd) - @n.xbias.xkn.xs0.nsg13_lv_nmos[vdss]
echo ncas_sink_margin = $&value

* pMOS mirrors under their cascodes, which hold them near one saturation voltage
foreach device xp2 xp3 xp6
  let value = @n.xbias.{$device}.nsg13_lv_pmos[vds] / @n.xbias.{$device}.nsg13_lv_pmos[vdss]
  echo {$device}_drain_over_saturation = $&value
end

foreach state i 8i
  if $state eq i
    alter vsel0 dc = $vhigh
    foreach unit 1 2 3 4 5 6 7 8
      alter vsel{$unit} dc = 0
    end
  else
    alter vsel0 dc = 0
    foreach unit 1 2 3 4 5 6 7 8
      alter vsel{$unit} dc = $vhigh
    end
  end
  op
  let value = v(vs)
  echo vs_$state = $&value
  let value = @n.xdut.xmsf.nsg13_lv_nmos[vds]
  echo msf_vds_$state = $&value
  let value = v(vg) - v(vs)
  echo msf_vgs_$state = $&value
  let value = v(ncas) - v(xdut.md)
  echo cascode_vgs_$state = $&value
  let value = @n.xdut.xmsf.nsg13_lv_nmos[vds] - @n.xdut.xmsf.nsg13_lv_nmos[vdss]
  echo msf_margin_$state = $&value
  let value = @n.xdut.xmsf.nsg13_lv_nmos[ids] * 1e6
  echo msf_current_{$state}_ua = $&value
  let value = @n.xdut.xmc.nsg13_lv_nmos[vds] - @n.xdut.xmc.nsg13_lv_nmos[vdss]
  echo cascode_margin_$state = $&value
  let value = @n.xdut.xdump.nsg13_lv_nmos[vds] - @n.xdut.xdump.nsg13_lv_nmos[vdss]
  echo dump_margin_$state = $&value
  let value = @n.xdut.xdc.nsg13_lv_nmos[vds] - @n.xdut.xdc.nsg13_lv_nmos[vdss]
  echo dump_cascode_margin_$state = $&value
  foreach unit 0 1 2 3 4 5 6 7 8
    let value = v(xdut.xu{$unit}.sink) - @n.xdut.xu{$unit}.xs0.nsg13_lv_nmos[vdss]
    echo sink{$unit}_margin_$state = $&value
    let value = 1e3 * max(abs(@n.xdut.xu{$unit}.xv.nsg13_lv_nmos[vds]) * (@n.xdut.xu{$unit}.xv.nsg13_lv_nmos[ids] gt 1e-7), abs(@n.xdut.xu{$unit}.xd.nsg13_lv_nmos[vds]) * (@n.xdut.xu{$unit}.xd.nsg13_lv_nmos[ids] gt 1e-7))
    echo switch{$unit}_drop_mv_$state = $&value
  end
end
.endc

.end

dartherm follower step of dt_sensor with dt_bias over temperature and supply

.include $ROOT/benches/sensor_harness.inc

* SWEEPS
* Each supply gets one temperature sweep in each state, unit 0 alone (I) and
* units 1 to 8 (8I). A dc sweep of temp was checked once against operating
* points at -40 and 100 C (sensor_op, tt), and VS agreed to 1 uV.

* A failed operating point falls back to a transient one, which by default
* runs 10 us, too short for VG and NBIAS to settle, so it is given 200 us.
.control
optran 1 1 1 100n 200u 0
save v(vs) @n.xdut.xmsf.nsg13_lv_nmos[ids]
set failed = 0
foreach supply 108 120 132
  let level = $supply / 100
  alter vsup dc = $&level
  foreach state i 8i
    if $state eq i
      alter vsel0 dc = $&level
      foreach unit 1 2 3 4 5 6 7 8
        alter vsel{$unit} dc = 0
      end
    else
      alter vsel0 dc = 0
      foreach unit 1 2 3 4 5 6 7 8
        alter vsel{$unit} dc = $&level
      end
    end
    dc temp -40 125 5
    set plot_{$supply}_{$state} = $curplot
    if $state eq i
      set single = $curplot
    end
  end

  * a dead bias or a starved unit shows in the follower current
  let current = {$single}.@n.xdut.xmsf.nsg13_lv_nmos[ids]
  let ratio = @n.xdut.xmsf.nsg13_lv_nmos[ids] / current
  if vecmin(current) < 0.1e-6 or vecmax(current) > 2e-6 or vecmin(ratio) < 7.5 or vecmax(ratio) > 8.5
    echo error: follower current out of range at $&level V
    set failed = 1
  end
end

* STEPS
let step_108 = {$plot_108_i}.v(vs) - {$plot_108_8i}.v(vs)
let step_120 = {$plot_120_i}.v(vs) - {$plot_120_8i}.v(vs)
let step_132 = {$plot_132_i}.v(vs) - {$plot_132_8i}.v(vs)
set wr_singlescale
set wr_vecnames
wrdata steps.txt step_108 step_120 step_132
if $failed > 0
  quit 1
end
.endc

.end

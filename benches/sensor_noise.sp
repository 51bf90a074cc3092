dartherm noise at VS of dt_sensor with dt_bias, weighted by the correlated double sampling of the hold

.include $ROOT/benches/sensor_harness.inc

* The held sample is VS at the plate release minus VS one CDS interval T later,
* so the VS spectrum is weighted by |1 - exp(-j 2 pi f T)|^2 = 4 sin^2(pi f T).
* Above 2/T the log sweep no longer resolves the ripple, and the weight is
* replaced by its mean of 2. T is 2.5 us for the MSB decision and 5 us for the
* last. A failed operating point falls back to a transient one of 200 us.
.control
optran 1 1 1 100n 200u 0
op
let value = v(vdd)
set vhigh = "$&value"
set worst = 0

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

  * a dead bias or a starved unit shows in the follower current
  op
  let current = @n.xdut.xmsf.nsg13_lv_nmos[ids]
  if $state eq i
    let low = 0.1e-6
    let high = 2e-6
  else
    let low = 0.8e-6
    let high = 16e-6
  end
  if current < low or current > high
    echo "error: follower current $&current A out of range in state $state"
    quit 1
  end

  * Keep the KLU solver off, because it breaks .noise.
  noise v(vs) vsup dec 100 1 1g
  setplot previous
  let power = onoise_spectrum^2
  if length(frequency) < 800
    echo "error: no noise spectrum in state $state"
    quit 1
  end
  foreach interval 2u5 5u
    if $interval eq 2u5
      let hold = 2.5e-6
    else
      let hold = 5e-6
    end
    let weight = 4*sin(pi*frequency*hold)^2
    let weight = weight*(frequency le 2/hold) + 2*(frequency gt 2/hold)
    let area = integ(power*weight)
    let noise_uv = sqrt(area[length(area)-1])*1e6
    echo "noise_{$state}_{$interval}_uv = $&noise_uv"
    if noise_uv > $worst
      set worst = "$&noise_uv"
    end
  end
  setplot const
end

echo "follower_noise_uv is an estimate from .noise: the CDS-weighted VS noise, worst of both states and both intervals"
echo "follower_noise_uv = $worst"
.endc

.end

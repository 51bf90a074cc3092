dartherm noise at VS of dt_sensor with dt_bias, weighted by the correlated double sampling of the hold

* SUPPLY AND CELLS
Vsup vdd 0 dc {vdd} ac 1
Xbias vdd 0 nbias ncas pbias vg vcm dt_bias
Xdut vdd 0 vg nbias ncas sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 vs dt_sensor

* SELECT DRIVERS
Vsel0 drive0 0 0
Rsel0 drive0 sel0 1k
Vsel1 drive1 0 0
Rsel1 drive1 sel1 1k
Vsel2 drive2 0 0
Rsel2 drive2 sel2 1k
Vsel3 drive3 0 0
Rsel3 drive3 sel3 1k
Vsel4 drive4 0 0
Rsel4 drive4 sel4 1k
Vsel5 drive5 0 0
Rsel5 drive5 sel5 1k
Vsel6 drive6 0 0
Rsel6 drive6 sel6 1k
Vsel7 drive7 0 0
Rsel7 drive7 sel7 1k
Vsel8 drive8 0 0
Rsel8 drive8 sel8 1k

* VS LOAD
XCS vs 0 cap_cmim w=45u l=45u $ sampling array, 3.1 pF
Cw_VS vs 0 200f $ 1 mm to the array at 0.2 fF/um

* RUNNING STATE
.nodeset v(pbias)={vdd-0.5} v(nbias)=0.5 v(ncas)=0.85 v(vg)=0.7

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

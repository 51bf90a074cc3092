* dartherm preamp input noise from .noise at the decision common mode

* SUPPLY AND BIAS
VDD VDD 0 {vdd}
XBIAS VDD 0 NBIAS NCAS PBIAS VG VCM VDD dt_bias

* INPUTS
* The top plates stand in as 3.3 pF each behind 1 kOhm. The source resistors are noiseless so that
* only the preamp and its load are counted. The control block sets the dc level.
VINP SP 0 DC 0.3 AC 1
VINN SN 0 DC 0.3
RSP SP INP 1k noisy=0
RSN SN INN 1k noisy=0
XCP INP 0 cap_cmim w=46.9u l=46.9u
XCN INN 0 cap_cmim w=46.9u l=46.9u

XPRE VDD 0 INP INN OUTP OUTN PBIAS dt_preamp

* LATCH LOAD IN RESET
XLATCH VDD 0 OUTP OUTN CLK DEC dt_latch
VCLK CLK 0 0

.control
* DECISION COMMON MODE
* While the SAR decides, both plates sit near VCM minus alpha times the follower step UT ln 8
* at the run's temperature. alpha is the top-plate attenuation, the array over the array plus
* the top-plate parasitics and the comparator input, from the plate sum in benches/droop.sp
* (0.933 at tt, 0.938 at slow, 0.919 at fast and 0.916 at ff, 1.08 V, 125 C).
let alpha = 0.92
op
let vcm = v(vcm)
if vcm < 0.1
  echo "error: dt_bias gives no VCM"
  quit 1
end
let step = 8.617333e-5*($temp + 273.15)*ln(8)
let common = vcm - alpha*step
alter VINP dc = common
alter VINN dc = common
let decision_cm_mv = common*1e3
echo "decision_cm_mv = $&decision_cm_mv"

* Keep the KLU solver off, because it breaks .noise.
noise v(OUTP,OUTN) VINP dec 20 1 10G
setplot noise1

* GAIN AND INTEGRATED NOISE
let differential_gain = abs(onoise_spectrum[0]/inoise_spectrum[0])
let power = integ(onoise_spectrum^2)
let output_noise_uv = sqrt(power[length(power)-1])*1e6
let input_noise_uv = output_noise_uv/differential_gain
print differential_gain output_noise_uv
echo "input_noise_uv is an estimate from .noise: integrated differential output noise over the low-frequency gain"
echo "input_noise_uv = $&input_noise_uv"
.endc

.end

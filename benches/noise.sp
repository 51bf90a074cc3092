* dartherm preamp input noise from .noise

.param vcm = 0.3

* SUPPLY AND BIAS
VDD VDD 0 {vdd}
XBIAS VDD 0 NBIAS NCAS PBIAS VG VCM dt_bias

* INPUTS
* The source resistors are noiseless so that only the preamp and its load are counted.
VINP SP 0 DC {vcm} AC 1
VINN SN 0 DC {vcm}
RSP SP INP 1k noisy=0
RSN SN INN 1k noisy=0
XCP INP 0 cap_cmim w=46.9u l=46.9u
XCN INN 0 cap_cmim w=46.9u l=46.9u

XPRE VDD 0 INP INN OUTP OUTN PBIAS dt_preamp

* LATCH LOAD IN RESET
XLATCH VDD 0 OUTP OUTN CLK DEC dt_latch
VCLK CLK 0 0

.control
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

* dartherm preamp headroom at the decision common mode, operating point with dt_bias

* SUPPLY AND BIAS
VDD VDD 0 {vdd}
XBIAS VDD 0 NBIAS NCAS PBIAS VG VCM VDD dt_bias

* INPUTS
* The control block sets the dc level.
VINP SP 0 DC 0.3
VINN SN 0 DC 0.3
RSP SP INP 1k
RSN SN INN 1k
XCP INP 0 cap_cmim w=46.9u l=46.9u
XCN INN 0 cap_cmim w=46.9u l=46.9u

XPRE VDD 0 INP INN OUTP OUTN PBIAS dt_preamp

* LATCH LOAD IN RESET
XLATCH VDD 0 OUTP OUTN CLK DEC dt_latch
VCLK CLK 0 0

* MARGINS
* The device terminals are read by their schematic names, so this deck runs with --schematic.
* PSP gives vds and vdss of a pMOS as magnitudes. The reset drive is the gate-source voltage of
* the nMOS reset switch on the VCM side while it conducts.
.control
* DECISION COMMON MODE
* alpha as in benches/noise.sp.
let alpha = 0.92
op
let vcm = v(vcm)
let supply = v(vdd)
let step = 8.617333e-5*($temp + 273.15)*ln(8)
let common = vcm - alpha*step
set common = "$&common"
let vcm_mv = vcm*1e3
let reset_drive_mv = (supply - vcm)*1e3
let decision_cm_mv = common*1e3
echo "vcm_mv = $&vcm_mv"
echo "reset_drive_mv = $&reset_drive_mv"
echo "decision_cm_mv = $&decision_cm_mv"

alter VINP dc = $common
alter VINN dc = $common
op
let pair_margin_mv = (@n.xpre.xp1.nsg13_lv_pmos[vds] - @n.xpre.xp1.nsg13_lv_pmos[vdss])*1e3
let tail_margin_mv = (@n.xpre.xt0.nsg13_lv_pmos[vds] - @n.xpre.xt0.nsg13_lv_pmos[vdss])*1e3
let output_mv = v(outp)*1e3
let output = v(outp) - v(outn)
set output = "$&output"
echo "pair_margin_mv = $&pair_margin_mv"
echo "tail_margin_mv = $&tail_margin_mv"
echo "output_mv = $&output_mv"

let positive = $common + 0.5m
let negative = $common - 0.5m
alter VINP dc = $&positive
alter VINN dc = $&negative
op
let gain = (v(outp) - v(outn) - $output)/1m
echo "gain = $&gain"
.endc

.end

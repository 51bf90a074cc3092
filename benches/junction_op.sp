junction areas of dt_cdac switches at the operating point

* SUPPLIES AND REFERENCES
Vdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 1
Vref vref_src 0 {vref}
Rref vref_src vref 100
Vcm vcm_src 0 0.3
Rcm vcm_src vcm 50k
Vvs vs_src 0 0.55
Rvs vs_src vs 10k

* CONTROLS
* Reset asserted and every bit on VREF, as in the sample phase.
Vrst rst_src 0 {vdd}
Rrst rst_src rst 100
Vbits bits_src 0 {vdd}
Rbits bits_src bits 100

Xdut vdd 0 vref vs vcm rst bits bits bits bits bits bits bits bits bits bits topd tops dt_cdac

.control
op

* BIT 9 VREF SWITCH AND TOPD RESET SWITCH
let msb_switch_ad_um2 = @n.xdut.xb9.xref.nsg13_lv_nmos[ad] * 1e12
let msb_switch_pd_um = @n.xdut.xb9.xref.nsg13_lv_nmos[pd] * 1e6
let msb_switch_cjd_ff = @n.xdut.xb9.xref.nsg13_lv_nmos[cjd] * 1e15
let reset_switch_as_um2 = @n.xdut.xrd3.nsg13_lv_nmos[as] * 1e12
let reset_switch_cjs_ff = @n.xdut.xrd3.nsg13_lv_nmos[cjs] * 1e15
print msb_switch_ad_um2 msb_switch_pd_um msb_switch_cjd_ff
print reset_switch_as_um2 reset_switch_cjs_ff
.endc

.end

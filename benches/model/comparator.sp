dartherm model, preamp offset, gain and noise at the decision common mode
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/dt_comparator.spice

* SUPPLY AND BIAS
VDD vdd 0 1.2
XBIAS vdd 0 nbias ncas pbias vg vcm vdd dt_bias

* TOP PLATES
* Both plates sit one attenuated step below VCM, and VDIFF sets TOPD - TOPS. The
* plates stand in as 3.3 pF each behind 1 kOhm, noiseless so that only the
* preamp and its load are counted.
ECM cm_top 0 vcm 0 1
VDROP cm_top cm 0.05
VDIFF diff 0 0 ac 1
EP sp cm diff 0 0.5
EN sn cm diff 0 -0.5
RSP sp inp 1k noisy=0
RSN sn inn 1k noisy=0
XCP inp 0 cap_cmim w=46.9u l=46.9u
XCN inn 0 cap_cmim w=46.9u l=46.9u
XPRE vdd 0 inp inn outp outn pbias dt_preamp

* LATCH LOAD IN RESET
XLATCH vdd 0 outp outn clk dec dt_latch
VCLK clk 0 0

.control
set wr_singlescale
set wr_vecnames
@POINTS@
.endc
.end

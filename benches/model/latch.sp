dartherm model, latch offset at the preamp output common mode
.include @HEADER@
.include @NETLIST@

* The latch is driven from sources behind 1 kOhm at the preamp's output common
* mode. The clock starts high, so that the operating point evaluates and leaves
* the SR latch in a definite state, resets at 3 ns and evaluates again at 10 ns.
VDD vdd 0 1.2
VCM cm 0 0.3
VDIFF diff 0 0
EP sp cm diff 0 0.5
EN sn cm diff 0 -0.5
RSP sp inp 1k
RSN sn inn 1k
* The clock swings to VDD at every supply of the search.
VCLK clk_unit 0 pwl(0 1 2n 1 3n 0 10n 0 11n 1)
BCLK clk_source 0 v = v(clk_unit) * v(vdd)
RCLK clk_source clk 1k
XLATCH vdd 0 inp inn clk dec dt_latch

* SEARCH AND INTEGRATION WINDOW
* DEC is high when INP is above INN by more than the offset. At 1.2 V the
* bisection runs from -40 to +40 mV in ten decisions, and its last decision
* also gives the charge and the gm-time product of every finger of the input
* device from the clock edge until XA reaches 0.35 V, where the cross-coupled
* pair takes over. At 1.08 and 1.32 V the search starts from the 1.2 V offset, at -40 and 125 C.
.control
@POINTS@
.endc
.end

# Design failures

Each entry is a failure met while building the channel, with its cause and the fix that was made.

## Icarus co-simulation hangs at time zero

- Seen: the channel deck stopped making progress after its initial transient solution, with the SAR logic inside `d_cosim`.
- Cause: the co-simulated module had a 36-bit output vector. Any vector wider than 32 bits hung the same way, even a plain pass-through, while 32 bits and fewer ran.
- Fix: the wrapper in `benches/dt_sar_cosim.sv` exports 32 bits (select, reset, DAC, latch clock, code and code valid). The DEM pointer is not exported, because the channel decks fix it.

## SAR logic counted each clock edge twice

- Seen: the top-plate reset fell after four sample cycles in the co-simulation, against eight in Icarus alone.
- Cause: an `adc_bridge` with `in_low` below `in_high` outputs an unknown state while the clock crosses the band, and Verilog counts both 0 to X and X to 1 as rising edges.
- Fix: every input bridge has a single threshold at VDD/2.

## VS drifted during the hold

- Seen: in the first channel run the code was 49 LSB above 1024 ΔVS/VREF, and VS kept falling by 6.5 mV during the conversion.
- Cause: VG and VCM came from one resistor string. The top-plate resets kicked VCM, and the kick reached VG through the string, so VS followed VG for microseconds after the step.
- Fix: VG and VCM have separate strings in `dt_bias`. The code error at typical fell to -0.08 LSB.

## VCM settling leaked into the sampled VS

- Seen: the supply bench read a code shift of 23 LSB. VS jumped by 2 mV when the top-plate switches opened.
- Cause: while the sampling top plate is held on a VCM that is still settling, the sampling array carries a displacement current C dVCM/dt out of VS. With only the unit current (0.5 uA) in the follower, a few nA move VS by a millivolt at the sampling instant. The plates came back from a conversion about 45 mV below VCM, so every reset kicked VCM.
- Fix: the logic restores the units and the DAC at the end of a conversion and closes the top-plate reset one cycle later, so both plates come back close to VCM before they are reset. The benches idle for 15 us before the first conversion, because the operating point is solved with unknown logic levels.

## A supply ramp cannot prove start-up

- Seen: the bias core has a zero-current state at ss and -40 C, yet it started from every supply ramp even with its start-up branch removed.
- Cause: the ramp itself pushes the core out of the zero-current state through its junction and gate capacitances.
- Fix: the start-up bench adds a second, identical copy whose supply is up from the start and whose core is held in the zero-current state until the transient begins. The planted fault `dead_startup` fails that copy at -40 C.

## Bias and sensor

- Steering switches were first nMOS with their gates at VDD. With VS near 0.8 V they had almost no gate drive and dropped 0.1 to 0.16 V. They are pMOS now, with 2 to 4 mV of drop.
- A first start-up pull-up, a chain of ten pMOS gated from VCM, barely moved in a 1 us ramp. It was replaced by one pMOS gated from NCAS, which is strong while the core is dead and weak while it runs.
- NBIAS carries about 30 pF of unit gates and settled in up to 18 us from a 1 us ramp with a 2 uA master. A 3 uA master of small stacks brought it to 7 to 12 us.
- Unit sinks of 300 um2 gave 0.87 % (tt) and 0.90 % (slow) of 3-sigma ratio error at -40 C over 30 seeds. They were raised to 432 um2, which gave 0.54 % at tt.

## Comparator

- A NOR SR latch driven straight from the StrongARM outputs loaded them according to the stored state and decided +60 uV wrongly. Equal inverters now sit on both outputs ahead of a NAND SR latch.
- With a 20 uA tail and 0.25 pF loads the preamp noise at 125 C was 93 uV at tt and 102 uV at ff. gm/ID falls to about 20 at 125 C, and excess channel noise and rppd noise add to the simple formula. More capacitance alone broke recovery at slow. The tail went to 30 uA and the loads to 0.6 pF.
- With a PTAT tail the preamp output rose to 0.48 V at ff and 125 C and pushed the pair towards triode (gain 2.1, noise 145 uV). The loads were lowered to 14.7 kOhm.

## Capacitor DAC

- With PLUS of 1024 cap_cmim units on a floating top plate, the kit's 55 mOhm plate resistors made ngspice lose charge by roundoff, tens of uV in 6 us. MINUS now faces the floating plate and the drift is below 0.1 uV.
- A single minimum reset switch leaked 32 pA at ff and 125 C with VCM at 0.2 V. The reset switch is now a stack of three, which leaks 0.6 pA at VCM of 0.3 V. VCM must stay at 0.3 V or more when hot.

## Hold droop from the preamp's gate current

- Seen: with the preamp as the load, the two floating top plates drifted apart by 306 uV (3.5 LSB) over 6 us at ff, 1.32 V and 125 C, with 57 mV between them. The DAC alone drifted by 2 uV.
- Cause: gate tunnelling current of the thin-oxide input pair, 155 pA into the conducting side against 10 pA into the other. In this PDK the pMOS gate current is mostly overlap tunnelling, so it scales with W and barely with L. A short, wide pair (30u/0.13u) still left 35 pA of difference and raised the noise to 119 uV, because its flicker noise alone reached 84 uV.
- Fix: the pair went to 120 um a side at L = 0.5 um, and each input also drives an idle pMOS whose source, drain and bulk sit on the output of the same sign. Its gate current falls as that output rises and cancels most of the difference. The dummies couple each output back to its own plate, which is positive feedback and slowed recovery at slow from 62.5 to 77.6 ns, so a 126 fF MIM capacitor from the opposite output neutralizes it. The droop at ff and 125 C is now +5 uV, and at tt +9 uV (`benches/droop.sp`).
- The cancellation relies on both sides leaking alike, and the PDK does not model gate-leakage mismatch. Each 1 % of mismatch is about 4 uV of droop at fast.

## Follower and its gate voltage

- A gate voltage referred to ground with no other change left the step following the follower's drain voltage at 2 to 2.8 mV/V, because a weak-inversion device at L = 1 um has an output conductance of about 1/V. The residual after trim spread by 1.5 to 2.5 C between 1.08 and 1.32 V, and a 10 um follower still gave 0.9 mV/V. The follower now has a drain cascode whose gate NCAS tracks VS, so its drain-source voltage is the same in both states and at every supply.
- The unit cascodes and the follower cascode did not both fit. At 1.08 V and 125 C the sinks with their cascodes needed VS at 8I of 0.70 V or more. The units lost their cascodes. They keep their drain voltage in both states, because the dump follower carries the complement.
- pMOS steering switches starved the units at ss and -40 C once VS came down to about 0.5 V (1.4 uA at 8I in place of 2.8 uA), because their bodies sit on VDD. The switches are nMOS at the top of each stack now.
- A 32 um single-finger pMOS carried 0.22 uA in place of 1.17 uA. The finger lay outside the model's 10 um range. Such devices are drawn with fingers of 8 um.
- The core current followed VDD at 33 %/V, because XM2's drain sat on PBIAS. The cascode XM2C now holds that drain.
- An NCAS branch fed 2:1 from an NBIAS sink slowed the start-up to 21 us, because NBIAS then feeds itself through it. It is fed 1:1, with a larger direct feed into the master.
- A copy of XM1 as the NCAS sink drew about 90 % more current at 125 C from the drain-voltage term in weak inversion. The sink is a master stack on NBIAS again.
- An RC filter at VG slowed the settling of VS after power-up to 25 to 31 us and was removed.
- A separate replica for VS, apart from NBIAS, gave 145 uV of noise at VS and was dropped.
- With VG referred to NBIAS and no decoupling, every step kicked VG by about 1 mV, and the kick settled with NBIAS over microseconds. VS drifted by 230 uV during the conversion and the fractional code read 2.1 LSB above the sampled step at tt. A 10 pF cap_cmim on VG (XCF) brought the code error to 0.01 LSB.
- One mismatch sample of the ratio bench had its operating point fall back to ngspice's transient and read -4.6 %. The sensor decks give the operating point a transient fallback of their own (`optran`), and the sample reads 0.03 %.

## Decision common mode

- With VCM from the core current, the droop bench read 236 to 248 uV at fast and at ff, 1.08 V, 125 C. The leakage dummies cancel the pair's gate current only near the input level they were balanced at, and at the new plate levels 141 to 148 pA of differential gate current remained. The dummies and neutralizing capacitors were scaled to 56 %, and the droop is 1.2 uV at ff, 1.08 V, 125 C.
- The offset search read 0.35 mV with no mismatch at fast, because the operating point left the SR latch metastable. The offset deck starts its clock high, so the latch has decided before the first trial.
- Under mismatch, 2 to 5 of 30 offset samples at slow stopped at a latch clock edge with a time step too small. Tolerances, shunts, the KLU solver, other integration methods, slower edges and a capacitor on PBIAS did not help. Ideal resistors in place of the preamp loads did, so the rppd model is involved, but the cause is not isolated. The offset deck runs at reltol 1e-5 with 0.5 ns steps and no sample stops. The same hazard can reach any latch transient.
- An RC filter on the gate of the VCM mirror cut the kick but worsened the slope of VCM at the sampling edge, and was removed.
- A sentinel of -1 read a slightly negative low output of the latch as a stopped run. The sentinel is -1e9.

## Drawn comparator

- The first mirrored latch decided low with an offset beyond 20 mV. RESET ran beside OB only, and OA carried 2.44 fF to VSS against 2.19 fF for OB. The latch at ss, 1.08 V, -40 C moves by about 30 uV per aF on OA.
- A mirrored latch with a twist at the axis still had -2.3 mV of offset from 26 to 28 aF of unequal coupling. The latch is now one half and a copy of it turned 180 degrees about the centre, which maps each node onto its twin, so the extracted loads are equal by construction.
- The first turned latch had more than 1 mV of hysteresis, because OA ran beside QB (4.36 fF against 0.13 fF to Q). The tracks were reordered, with grounded shields and a wall between the inverters and the SR latch. Both sweep directions switch within 5 uV, as on the schematic.
- The preamp failed Sal.b at 0.40 um between load resistors, and V1.c1 and M2.c1 at the tap vias at the ends of the VDD rail. The resistor pitch went to 2.0 um.
- A shield piece that missed the VSS rail passed LVS, because floating metal is not compared, and showed only as a stray net in the extracted netlist. It was joined to the rail.
- On the extracted preamp the droop bench read -9.3 uV at ff, 1.08 V, 125 C, 0.104 LSB referred to the input, where the schematic read +4.0 uV. The leakage dummies went from 56 to 57.4 um, and the extracted preamp reads -4.4 uV there, -3.7 uV at fast and -7.8 uV at tt (`signoff sim benches/runs.toml droop --corner fast_low,tt,fast`). The part at tt barely follows the dummy width and is not isolated.

## Supply step inside the hold

- A 10 mV VDD step after the plates were released moved the fractional code by -77.9 LSB while VG was a fraction of VDD from a resistor string. With VG referred to NBIAS the shift was -1.43 LSB at tt (`signoff sim signoff/dartherm.toml supply --corner tt`), because VS still moved by 0.9 % of the step. The uncascoded pMOS mirrors that feed VG, NBIAS and the core carried the step as current, and the gate-drain capacitance of each mirror dragged PBIAS with it.
- The core went to 4 uA, and the mirrors that feed VG, NBIAS and the core's second branch got pMOS cascodes whose gate follows VDD through a 100 kOhm and 2.1 pF filter. The NCAS branch returns into a stack of its own instead of into NBIAS. The same run gives -0.47 LSB, and the supply current at tt rose from 41.9 to 46.3 uA.

## Runs outside CI

- A corner run of the whole channel simulated the comparator from a GDS drawn before the leakage dummies were widened, because its Makefile target did not build the layout. The droop, corner, crossing and DAC-transfer targets, which simulate the extracted comparator, now depend on `make layout`, and the corner runs were repeated.

## Model block runs

- ngspice reads a bare word such as `i1` or `m40` in `if $state eq i1` as a vector, so the comparison was false. The unit-1 state of the sensor run was never set (VS stood at 0.748 V with every unit in the dump), and the supply sweep meant for -40 C ran at 125 C. Both showed as implausible numbers in the run's tables. States and temperatures are now numbers in `benches/model/sensor.sp`.
- A `save` list left `.noise` without its spectrum plot. The sensor run drops the list (`delete all`) after the temperature sweep.
- Operating points of dt_bias with dt_sensor take 200 to 400 iterations each, and a temperature sweep at 1.08 V took 18 s. The model sweeps temperature at 1.2 V only and the supply at -40 and 125 C only, and interpolates the supply term linearly in temperature.
- Plates held by 1 TOhm resistors for the ac runs took thousands of iterations per operating point and gave bit weights that were not binary. Inductors of 1e8 H pin the plates at dc and leave them floating at 10 kHz.
- The model first measured the code in units of the single LSB capacitor, whose own mismatch is 0.7 %, so its trim points missed the conversions by several LSB and the errors of the 25 parts spread over several C. The model now finds the code of a level from the array's simulated levels.
- The preamp's pair couples 2.5 to 5 % of each plate's swing onto the other through its tail. With TOPD alone read for the weights the model's code at tt and 125 C was 37 LSB below the channel's. Every ac response is now read as TOPD - TOPS. With TOPD at VCM and TOPS a step lower the gate capacitances of the pair differ, and the model read 0.4 % low at fast and 125 C (3 LSB). Both plates now sit half a step below VCM for the ac runs, the middle of the path that both travel.
- Unit 0's current was read with its drain at the I level and the others' at the 8I level, which put the 0.16 % drain term on pointer 0 alone. A third sweep with unit 1 alone gives both levels.
- The latch deck kept the 1.2 V offset as a vector, which belongs to the plot of the transient that made it. The next transient opened a new plot, and the search at 1.08 V stopped with `RHS "centre - 0.0025" invalid`. The offset is now kept in a shell variable.
- Searching the latch at 1.08, 1.2 and 1.32 V at each of the three temperatures raised the CPU time of one part from 36 to 52 s at tt. The offset at 1.08 and 1.32 V is searched from the 1.2 V one within 1.25 mV, at -40 and 125 C only, and its shift is taken as linear in temperature, which brings the part back to 36 s.
- The settling deck (dt_sensor and dt_bias in the harness's load, states switched at the logic's times) reads VS within 0.12 LSB of its settled level at the MSB decision and within 0.02 LSB at the last one, at tt. In the channel with the new VG, VS still falls by 0.32 to 0.56 LSB from the MSB decision to the end of the conversion (`vs_drift_lsb` of the agreement runs at tt, slow, fast and ff, 1.08 V, 125 C), so that drift comes from outside the two blocks as the harness drives them, and the model does not carry it yet.
- The model read the latch's noise from one finger of the extracted input device, whose eight fingers are eight devices, some with drain and source swapped, so the latch's term came out about three times too large. Every device with its gate on INP between TAIL and XA now counts, with the sign of each device's gm and current taken off.

## Channel operating point at tt and -40 C

- Seen: `benches/channel.sp` stops at its operating point at tt, 1.2 V, -40 C, with every node NaN, while the analog blocks alone converge.
- Cause: at the operating point every output of the co-simulated logic is low, so no unit feeds the follower, and at -40 C the transient's operating point of that state fails. The deck had run only at 27 C and at the slow and fast corners.
- Fix: the agreement bench converts from a supply ramp (`benches/channel_ramp.sp`), from which the solver starts at zero. `benches/channel.sp` still runs at tt and 27 C only.
- `benches/channel.sp` now ramps VDD from 0 over the first 200 ns itself, and the agreement bench takes the deck as it is. At tt and -40 C it converts (code 469, 36.5 uA), and its log holds no transient fallback of the operating point.

## Logic and flow

- An Icarus output port wider than 32 bits hangs the co-simulation, because each port crosses as one 32-bit word. The test wrapper `benches/dt_sar_test_cosim.sv` has two output ports.
- With outputs timed against the rising edge, `latch_clk` failed setup by -200.4 ns at slow, because the timer treats a clock gated by a register as data launched at the falling edge. The flow's SDC times outputs against the falling edge and checks hold at the rising edge.
- The trim bench first read the test sample's release before the plates had gone back to reset, because `top_rst` rises only in idle, one edge after `code_valid`. It now waits for the rise and then the fall.
- A decision registered in `test_decision` appears at the same edge that reads the next `test_code`, so a tester that picks each code from the register gets one decision every two cycles. The trim bench steers its search from the latch output 25 ns before the registering edge and checks the register a cycle later.

## Latch offset over temperature

- Seen: the model's trim rows read -7.7 and -8.3 C at 3 sigma at -40 C with the first latch, while every block row was met. The offset bench on the extracted comparator, run at -40 and 125 C for six parts, showed offsets that moved by up to 1.8 mV between the two ends.
- Cause: the latch's offset, up to 15 mV at its input, reaches the comparator input through a preamp gain that is flat below 50 C and rises to 6.2 at 125 C, and the minimum-length cross-coupled nMOS made the latch's own offset bend over temperature. Neither is removed by a trim that takes out a constant and a PTAT part. Larger input devices alone did not straighten it.
- Fix: 32 um input devices, 8u/0.5u cross-coupled pMOS, 4u/1u cross-coupled nMOS and a 2u/1u tail, drawn again. The trim rows read -1.55 to +1.52 C.

## Latch sizing

- Cross-coupled pMOS of 1u made the latch's threshold follow the SR latch's state when hot (0.24 to 0.35 mV at 125 C, tt, latch alone), because regeneration became slow. They stay at 0.5u.
- With the tail drawn as 0.5u/0.5u halves, DRC M1.b failed: the TAIL tap pad came 0.055 um from the gate's Metal1 bar on a finger only 0.5 um tall. The tail is drawn as halves of 1u/1u.
- With the present 2u/1u tail the extracted latch's threshold still moves by -73/+163 uV with the SR latch's state at ss, 125 C; a 3u/1u tail brings it to -6/+15 uV but came after the final CI run (review item B4).
- `benches/latch_memory.sp` decides once on each sign and then on a small input, with the channel's 250 ns of reset between. With the 2u/1u tail it read -0.49 uV at ss, 1.2 V, 125 C, far below the figures above, which came from a deck with a shorter reset (not repeated). The tail is now 3u/1u, and the bench reads -13.2 uV at slow, -40 C and 0 to -9.3 uV at the other corners and temperature ends.

## Decision bench

- The first deck with a series of delays read 1000 ns at tt. A `let time = ...` inside the loop replaced the transient's scale vector, so every measure after the first episode failed. The variable was renamed, and the same run read 85.4 ns.


## Start-up devices narrower than a drawable finger

- Seen: XT0 and XT10 of dt_bias were 0.15 um wide, and the kit's PCells draw broken devices for a finger under 0.3 um.
- Fix: both are 0.3u/20u, the same W/L. bias_startup reads 7.7 to 14.7 us over the corners at -40 and 125 C, against 14.5 us at worst before.

## Wake-up bench judged leakage as a running bias

- Seen: the first wake-up bench failed at fast and 125 C, because it required the unit current to fall under 1% of the running current before the wake, and the sinks leak 14 nA there with NBIAS at ground.
- Fix: the bench checks that NBIAS and VG are at ground and PBIAS at VDD before the wake.

## VS moved during the conversion after the unit step

- Seen: the agreement bench read VS falling by -0.32 to -0.56 LSB from the MSB decision to the end of the first conversion at every corner at -40 and 125 C. A harness deck with the logic replaced by fixed levels, the form kept as `benches/step_kick.sp`, read -44 uV at tt, and -3.6 uV with VG on an ideal source.
- Cause: at the step VS falls within 50 ns while DUMP, which then carries I, rises over about 300 ns, so the gate charge of the follower and its dump copy pulls VG down and returns late. During the dip XR carried less current into NBIAS. At the same instant the preamp tail, whose inputs follow TOPS, kicked PBIAS by 0.14 mV, and XP3 and XP6 pushed extra charge into NBIAS and VG. VG rode on NBIAS, whose 30 pF of unit gates settle through the stacks in about 2.4 us. With the comparator fed from a separate PBIAS source the drift fell to -28 uV, and both kicks together made the rest.
- Tried: a larger VG capacitor (40 pF, -21 uV), 40 pF across XR (-31 uV), and VG behind 0.4 to 1 MOhm with 20 pF on the follower side (-5.5 to -7.3 uV from an operating point). The resistor left VG millivolts short of its final level at the first conversion after a supply ramp, and a timed bypass of it opened too late at slow and -40 C. Holding VG and NCAS on the follower gates while the plates are released, switched from RST, left the held gates charging by 5 and 23 uV/us through leakage.
- Fix: XMP, a pMOS follower with 2 uA from XP8, drives VG from a copy of the old VG node shifted down by XMR, so a kick returns within about 0.1 us to ground. The comparator's PBIAS is a diode of its own, fed by a stack on NBIAS, so its kick stays off the core. `benches/step_kick.sp` reads -3.0 uV at tt, and the agreement bench -0.110 to +0.050 LSB over the six points, -0.110 LSB at slow and -40 C being still outside the row. The channel deck at tt reads -0.071 LSB and 48.80 uA, against 46.7 uA before.

## VG buffer coupled supply steps into VGEN

- Seen: with the VG buffer's pMOS pair in wells on VDD, hold_supply_step read -1.23 LSB at tt, against -0.47 LSB before.
- Cause: a 10 mV step of VDD inside the hold reached VY and VGEN through the wells of XMP and XMR, and VGEN settles through NBIAS over microseconds, so VG was still moving at the decisions.
- Fix: XMP and XMR sit in wells tied to their own sources. The row reads -0.44 LSB.


## Sensor and bias layout

- The first pMOS rows of the bias, with 0.6 um of field between devices, failed pSD.b (0.31 um), because the kit's pMOS PCell draws pSD 0.18 um past its activ. Devices in a row now stand 0.8 um apart.
- The bias stacks, five 10 um fingers in one diffusion, were 52 um long and failed LU.b, which wants a substrate tie within 20 um of every nMOS activ. Each stack is drawn as three and two fingers with a tap between, and every row has a tap at least every 38 um.
- Single fingers under 0.3 um (the start-up devices before the freeze) come from the PCell with their activ widened to 0.3 um at the contacts and their strips and gate moved by 0.03 to 0.06 um, so stubs drawn at the usual places failed M1.a. The script places such fingers from the PCell's own offsets.
- A MIM device may not exceed 5625 um2 (MIM.g), so the 82u x 82u XCF is drawn as two 58u x 58u plates, which LVS merges into one.
- The VCM string was first chained from the bottom of each bar to the top of the next, and LVS found eight resistor ends on nets of their own. Consecutive bars now share alternate ends.
- Two capacitor links on Metal4 at the same height shorted VG and VCM. Each capacitor of a row now leaves at heights of its own.
- With the bias as it stood before the freeze, the start-up bench on the extracted bias stopped at tt and -40 C, 0.26 us into the 1 us ramp, with a time step too small at VDD, while the same bench with the schematic bias settled in 10.2 us. Runs without the extracted capacitances, without the dummies, without the junction areas, with XRP, XRD and XCF in one piece each, all stopped at the same instant. The frozen circuit, drawn, settles in 11.0 us there but stopped the same way at slow and -40 C, 0.38 us into the ramp. The same netlist passed the ramp in a deck that skips the first operating point, with or without its parallel fingers merged, so the failure is numerical. With rshunt=1e12 in the bias configuration it settles in 12.7 us. The channel configuration runs the same row without the shunt.
- The bias layout kept XMP and XMR in the row's nwell on VDD after the schematic moved their bodies to their own sources, and LVS reported VDD with two pMOS bodies too many and VGEN unmatched. XMR and each half of XMP now sit in nwells of their own, tapped on VGEN and VG at mirrored places, with 1.88 um of p-well to the next well (NW.b1 asks 1.8 um between wells on different nets). The area is unchanged at 37740 um2.
- With the pull-up gate of XT0 on VDD (the dead_startup fault, drawn as well), the start-up bench on the extracted bias at slow and -40 C stopped 0.38 us into the 1 us ramp with a time step too small at VDD, in both configurations, and the row gave no value. In the same run of the channel configuration the 100 us ramp settled 54.1 us after its end and the copy held in the dead state never reached the running current. The bench gets no value there, so the fault cannot pass the row unnoticed, but its catch rests on the aborted ramp as much as on the dead copy.
- In the bias configuration the shunt makes the transient's operating point fall back to a transient one at slow and -40 C, and that fallback starts the copy held in the dead state. The dead copy then reads 0 us there, with and without the fault, while the channel configuration, which has no shunt, reads 12.86 us for it. Only the channel configuration exercises the dead state at that point.
- The shunt was taken out of the bias configuration once the final layout ran the ramp at every corner without it (8.6 to 12.9 us, `signoff sim signoff/bias.toml startup --corner tt,slow,fast --at temp=-40,125`). At tt and at fast, both at -40 C, the first operating point still falls back to a transient one, and the copy held in the dead state reads 0 us there.

## Drawn blocks in the channel's configuration

- Seen: with dt_bias and dt_sensor given their layouts in `signoff/dartherm.toml`, one run of the ratio deck took 3.5 minutes instead of about 10 s, and the locked ratio row alone needs 180 runs in each of two configurations.
- Cause: Magic's flat extraction holds every finger as a device of its own, 454 in dt_bias and 604 in dt_sensor against about 240 devices in the two schematics, and every operating point of the ratio deck needs dynamic gmin stepping from scratch, about 4 to 6 s each. A DC sweep through the unit states from one solution fell back to a 200 us transient operating point and was slower still. KLU saves about a third of each operating point.
- Fix: the ratio deck solves the all-dump state once and judges pointer 0 only (`--at pointers=9` prints every pointer), and the sensor configuration runs it on KLU. `signoff/dartherm.toml` keeps both blocks on their schematics, and their drawn rows are judged in `bias.toml`, `sensor.toml` and `comparator.toml`. The move of the channel's rows onto the drawn blocks stands in `signoff/pending`.
- Driving the channel's EN from the logic's `bias_en` in the channel decks starts the bias 0.6 us later than the supply ramp, and VS drifted by -0.104 LSB at tt against -0.071 LSB with EN tied to VDD. The decks tie EN to VDD, so the rows stay comparable, and the figure is recorded in the README.

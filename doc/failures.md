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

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

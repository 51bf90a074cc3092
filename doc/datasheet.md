# dartherm datasheet

dartherm is a temperature-sensor channel for IHP SG13G2. It reports the local die temperature as a nine-conversion sum of 10-bit codes, from -40 to 125 C on a 1.08 to 1.32 V supply, with a 2 MHz clock and a 100 mV reference from the host. An nMOS source follower with a fixed gate is biased in turn at I and 8I in weak inversion, and its source steps by about UT ln 8, 7 to 10 % more in this design. The step is sampled in the charge domain onto two matched unit-capacitor arrays and converted by successive approximation. Nine unit sinks are rotated over the nine conversions of a reading, and a two-point trim at 30 and 100 C sets the gain and offset of each part.

## Pins

The analog channel (`dt_channel`) and its logic (`dt_sar`) are separate blocks. The logic runs on the SoC's digital supply.

| pin | block | direction | function |
|---|---|---|---|
| VDD, VSS | dt_channel | supply | 1.08 to 1.32 V |
| VREF | dt_channel | in | 100 mV reference, from a source of 50 Ohm or less with 100 pF to VSS |
| SEL0 to SEL8 | dt_channel | in | unit steering, from `sel[8:0]` |
| RST | dt_channel | in | top-plate reset, from `top_rst` |
| D0 to D9 | dt_channel | in | DAC bits, from `dac[9:0]`; 1 keeps a bit's bottom plates on VREF |
| LCLK | dt_channel | in | latch clock, from `latch_clk` |
| DEC | dt_channel | out | comparator decision, to `decision`; 1 while TOPD is above TOPS |
| clk, rst_n | dt_sar | in | 2 MHz clock; asynchronous reset, active low |
| run | dt_sar | in | convert continuously while high |
| dem_fix, dem_sel[3:0] | dt_sar | in | hold the DEM pointer at `dem_sel` (0 to 8; 9 to 15 read as 0) |
| test_en, test_code[9:0] | dt_sar | in | test mode and its forced code |
| code[9:0], code_valid | dt_sar | out | last conversion, valid for one cycle |
| sum[13:0], sum_valid | dt_sar | out | nine-conversion reading, valid for one cycle |
| pointer[3:0] | dt_sar | out | DEM pointer of the last code |
| test_decision | dt_sar | out | registered decision of the last forced compare |

## Timing

All counts are cycles of the 2 MHz clock (500 ns).

| phase | cycles | what happens |
|---|---|---|
| settle after reset | 40 | nothing is sampled until 20 us after `rst_n` rises, whatever `run` does |
| sample | 8 | unit p alone feeds the follower, both top plates on VCM |
| step | 2 | both plates are released, then the other eight units are steered in |
| convert | 10 | one bit a cycle, MSB first, latch clocked half a cycle after each DAC update |
| end | 1 | `code_valid`, and `sum_valid` after the ninth conversion |

A conversion takes 21 cycles (10.5 us), and a reading 94.5 us. The sum is cleared whenever a sequence starts from idle and whenever `dem_fix` or the held pointer changes, so every `sum` holds nine codes taken after the change. `rst_n` may be released at any time, because the settle count leaves the logic idle for 40 cycles, and it is not timed by the flow.

In test mode (`test_en` high in idle, ahead of `run`) the sample and step phases run as in a conversion. The DAC holds code 0 until the cycle in which a conversion would try its LSB, and takes `~test_code` from then on, a new code at each rising edge. The first forced compare therefore sees the same hold as the last bit of a conversion. The latch fires once a cycle, and each decision is registered into `test_decision` at the next rising edge. If the edge that first sees `test_en` is E, the plates are released at E+8, the first forced code is read at E+19 and its decision appears after E+20. A tester that picks each code from the last decision must read the decision ahead of the register or take one decision every two cycles. Lowering `test_en` ends the sequence without a code or a sum, and raising it again takes a fresh sample.

## Transfer function

Each conversion returns the code c at which TOPD, lowered by c LSB of the DAC array, comes within the comparator's offset of TOPS, which the follower step has pulled down. With matched arrays this is

    c = floor(1024 dVS / VREF - Vos / LSB)

where dVS is the step of the unit that feeds the follower during sampling, Vos the comparator offset at the decision common mode, and LSB the top-plate LSB. A reading is the sum S of the nine codes. The host converts it with the part's two trim coefficients a and b and a fixed correction common to every part:

    T1 = a S + b
    T  = T1 + K (T1 - 30) (T1 - 100),   K = 1.7e-6 1/C

K is the curvature of the follower's step after the two-point trim at typical and 1.2 V (`dartherm/transfer.py`), and it vanishes at both trim points.

The trim coefficients come from the test mode. At 30 and 100 C and 1.2 V the tester forces codes for each pointer, counts the decisions over fresh samples and takes the code at which half the decisions are 1. The trim point of a pointer is that threshold minus 0.5 LSB, because a conversion returns the floor of its threshold and a sum of codes averages half an LSB lower per conversion. The nine trim points at each temperature add up to the reading that the trim assigns to that temperature. `dartherm/trim.py` carries out the search with a bound on the decisions it may spend and writes a and b to a file.

## Characteristics

Every figure below is from the `signoff run` of `.ci/run` on this commit, unless the table names another run. The source column says whether a figure comes from the model, from schematic netlists, or from a bench in which the comparator core is its extracted layout and the other blocks are schematics. The model takes its parameters from block simulations of the same part at the same corner and mismatch sample, on the extracted comparator.

@CHARACTERISTICS@

## Curves

![Code against temperature](plots/code_vs_temperature.png)

The code at 1.2 V over temperature at the three corners from the model, the mean of the nine pointers and of 25 parts, with the whole channel's code on transistors at -40 and 125 C (`make datasheet-plots`, which runs the model and the agreement bench at the three corners).

![Error after the two-point trim](plots/trim_error.png)

The temperature error after the two-point trim over temperature, mean and 3 sigma of 25 parts at each corner and 1.08, 1.2 and 1.32 V, one reading each with its own noise (same run).

![Comparator latch](plots/dt_latch.png)

The drawn latch of the comparator core (`make layout-plots`). `plots/dt_preamp.png` shows the preamp.

## Error budget at the worst point

@BUDGET@

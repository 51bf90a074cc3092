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
| EN | dt_channel | in | high runs the channel, low powers it down; from `bias_en` |
| DEC | dt_channel | out | comparator decision, to `decision`; 1 while TOPD is above TOPS |
| clk, rst_n | dt_sar | in | 2 MHz clock; asynchronous reset, active low |
| enable | dt_sar | in | high runs, low powers the channel down and ends any sequence |
| run | dt_sar | in | convert continuously while high |
| dem_fix, dem_sel[3:0] | dt_sar | in | hold the DEM pointer at `dem_sel` (0 to 8; 9 to 15 read as 0) |
| test_en, test_code[9:0] | dt_sar | in | test mode and its forced code |
| code[9:0], code_valid | dt_sar | out | last conversion, valid for one cycle |
| sum[13:0], sum_valid | dt_sar | out | nine-conversion reading, valid for one cycle |
| pointer[3:0] | dt_sar | out | DEM pointer of the last code |
| test_decision | dt_sar | out | registered decision of the last forced compare |
| bias_en | dt_sar | out | `enable` registered at each rising edge, low under reset; drives EN |

## Timing

All counts are cycles of the 2 MHz clock (500 ns).

| phase | cycles | what happens |
|---|---|---|
| settle after reset or wake | 40 | nothing is sampled until 20 us after `rst_n` or `enable` rises, whatever `run` does |
| sample | 8 | unit p alone feeds the follower, both top plates on VCM |
| step | 2 | both plates are released, then the other eight units are steered in |
| convert | 10 | one bit a cycle, MSB first, latch clocked half a cycle after each DAC update |
| end | 1 | `code_valid`, and `sum_valid` after the ninth conversion |

A conversion takes 21 cycles (10.5 us), and a reading 94.5 us. The sum is cleared whenever a sequence starts from idle and whenever `dem_fix` or the held pointer changes, so every `sum` holds nine codes taken after the change. `rst_n` is not timed by the flow. The settle count starts when `rst_n` or `enable` rises, and the bias starts at the same edge, so VDD must be in range 20 us or more before either rises (design review finding 24). A supply that comes up later gives codes on a bias that is still starting.

## Power-down

With `enable` low the logic returns to idle at the next rising edge, whatever it was doing. It holds the top plates on their reset, the DAC bottom plates on VREF and the latch clock low, clears the partial sum, and gives no `code_valid` or `sum_valid`. `bias_en` falls at the same edge and turns every current of the channel off: PBIAS goes to VDD, so the pMOS mirrors and the preamp tail stop, NG, NBIAS and VG go to VSS, and the start-up branch is cut. The last complete `sum` is kept. When `enable` rises, the bias starts through its own start-up branch and the settle count runs again before the first sample, so the first sum after a wake holds nine codes taken on a settled bias. `bias_en` is low while `rst_n` is low as well.

In test mode (`test_en` high in idle, ahead of `run`) the sample and step phases run as in a conversion. The DAC holds code 0 until the cycle in which a conversion would try its LSB, and takes `~test_code` from then on, a new code at each rising edge. The first forced compare therefore sees the same hold as the last bit of a conversion. The latch fires once a cycle, and each decision is registered into `test_decision` at the next rising edge. If the edge that first sees `test_en` is E, the plates are released at E+8, the first forced code is read at E+19 and its decision appears after E+20. A tester that picks each code from the last decision must read the decision ahead of the register or take one decision every two cycles. Lowering `test_en` ends the sequence without a code or a sum, and raising it again takes a fresh sample.

## Transfer function

Each conversion returns the code c at which TOPD, lowered by c LSB of the DAC array, comes within the comparator's offset of TOPS, which the follower step has pulled down. With matched arrays this is

    c = floor(1024 dVS / VREF - Vos / LSB)

where dVS is the step of the unit that feeds the follower during sampling, Vos the comparator offset at the decision common mode, and LSB the top-plate LSB. A reading is the sum S of the nine codes. The host converts it with the part's two trim coefficients a and b and a fixed correction common to every part:

    T1 = a S + b
    T  = T1 + K (T1 - 30) (T1 - 100),   K = 1.7e-6 1/C

K is the curvature of the follower's step after the two-point trim at typical and 1.2 V (`dartherm/transfer.py`), and it vanishes at both trim points.

The trim coefficients come from the test mode. At 30 and 100 C and 1.2 V the tester forces codes for each pointer, counts the decisions over fresh samples and takes the code at which half the decisions are 1. The trim point of a pointer is that threshold minus 0.5 LSB, because a conversion returns the floor of its threshold and a sum of codes averages half an LSB lower per conversion. The nine trim points at each temperature add up to the reading that the trim assigns to that temperature. `dartherm/trim.py` carries out the search with a bound on the decisions it may spend and writes a and b to a file. For the typical part without mismatch the model's search gave a = 0.06062 C and b = -295.52 C on the bias before the VG buffer (`make model`, read back from the run's `trim.json` with `dartherm.trim.load_coefficients`), not made again.

## Characteristics

The tables below are written by `dartherm/results.py` from the values of one whole `.ci/run`, named in each table's first line. In the channel's configuration the comparator core runs from its extraction and dt_bias, dt_sensor and dt_cdac from their schematics. In the comparator, bias and sensor configurations every cell of the bench is drawn and extracted. The model takes its parameters from block simulations of the same part at the same corner and mismatch sample. In the model rows each part's figure is the signed error of one reading with its own noise, and the figure given is the mean less and plus 3 sigma over the 25 parts. The stretch rows (one-point trim and 50 uV of preamp noise) are missed and gate nothing.

### Channel

<!-- results: dartherm -->

Written by dartherm/results.py from .ci/run in a fresh clone of commit 3430b1f with ../shared beside it and an empty HOME, 58 minutes on 8 cores (3468 s, two single-core runs outside CI alongside for part of it)

| row | limit | figure | worst at | status | source |
|---|---|---|---|---|---|
| trim_error_m40c_1v08 | -2 to 2 C, 3 sigma of 25 | -1.401 to 1.492 C | fast, 3sigma of 25 samples | met | model |
| trim_error_m40c_1v32 | -2 to 2 C, 3 sigma of 25 | -1.2 to 1.209 C | fast, 3sigma of 25 samples | met | model |
| trim_error_0c_1v08 | -2 to 2 C, 3 sigma of 25 | -1.235 to 1.335 C | fast, 3sigma of 25 samples | met | model |
| trim_error_0c_1v32 | -2 to 2 C, 3 sigma of 25 | -1.18 to 1.134 C | slow, 3sigma of 25 samples | met | model |
| trim_error_60c_1v08 | -2 to 2 C, 3 sigma of 25 | -1.448 to 1.093 C | tt, 3sigma of 25 samples | met | model |
| trim_error_60c_1v32 | -2 to 2 C, 3 sigma of 25 | -1 to 1.221 C | tt, 3sigma of 25 samples | met | model |
| trim_error_125c_1v08 | -2 to 2 C, 3 sigma of 25 | -1.698 to 1.385 C | slow, 3sigma of 25 samples | met | model |
| trim_error_125c_1v32 | -2 to 2 C, 3 sigma of 25 | -0.9659 to 1.041 C | fast, 3sigma of 25 samples | met | model |
| one_point_error_m40c | -1 to 1 C, 3 sigma of 25 | -1.513 to 1.914 C | fast, 3sigma of 25 samples | missed, stretch, gates nothing | model |
| one_point_error_125c | -1 to 1 C, 3 sigma of 25 | -2.138 to 1.567 C | tt, 3sigma of 25 samples | missed, stretch, gates nothing | model |
| preamp_noise | 80 uV or less | 67.08 to 68.8 uV | fast temp=125 | met | schematic netlists |
| preamp_noise_stretch | 50 uV or less | 67.08 to 68.8 uV | fast temp=125 | missed, stretch, gates nothing | schematic netlists |
| decision_time | 150 ns or less | 65.01 to 87.43 ns | slow | met | schematic netlists |
| ratio_error | -1 to 1 %, 3 sigma of 30 | -0.7666 to 0.6647 % | slow temp=-40, 3sigma of 30 samples | met | schematic netlists |
| bias_startup | 20 us or less | 7.669 to 11.98 us | slow temp=-40 | met | schematic netlists |
| conversion_typical | -2 to 2 LSB | -0.01286 LSB | tt | met | schematic netlists |
| supply_current | 50 uA or less | 48.82 uA | tt | met | schematic netlists |
| supply_droop | -1 to 1 LSB | -0.1876 LSB | tt | met | schematic netlists |
| model_agreement | -2 to 2 LSB | -1 to 1 LSB | tt temp=-40 | met | model against the channel |
| trim_search | -1 to 1 LSB | 0 LSB | tt temp=30 vdd=1.2 | met | channel, test mode |
| logic_bench | 0 or less | 0 | tt | met | RTL in Icarus |
| logic_reset | 0 or less | 0 | tt | met | RTL in Icarus |
| flow_setup | 0 ns or more | 48.56 ns | tt | met | OpenROAD flow |
| flow_hold | 0 ns or more | 0.1158 ns | tt | met | OpenROAD flow |
| flow_route | 0 or less | 0 | tt | met | OpenROAD flow |
| comparator_offset | -22 to 38 mV | -1.266 to 1.452 mV | tt sample 6 | met | schematic netlists |
| hold_supply_step | -1 to 1 LSB | -0.4926 LSB | tt | met | schematic netlists |
| dac_missing_codes | 0.5 LSB or more | 1 LSB | tt | met | model |
| powerdown_current | 0.1 uA or less | 0.02216 uA | tt | met | schematic netlists |
| wakeup_settle | 20 us or less | 7.708 to 11.66 us | slow temp=-40 | met | schematic netlists |
| vs_drift | -0.1 to 0.1 LSB | -0.1085 to 0.0522 LSB | slow temp=-40 | missed | model against the channel |

<!-- end results -->

### Drawn blocks

<!-- results: comparator -->

Written by dartherm/results.py from .ci/run in a fresh clone of commit 3430b1f with ../shared beside it and an empty HOME, 58 minutes on 8 cores (3468 s, two single-core runs outside CI alongside for part of it)

| row | limit | figure | worst at | status | source |
|---|---|---|---|---|---|
| decision_time | 150 ns or less | 65.01 to 87.43 ns | slow | met | layout netlists |

<!-- end results -->

<!-- results: bias -->

Written by dartherm/results.py from .ci/run in a fresh clone of commit 3430b1f with ../shared beside it and an empty HOME, 58 minutes on 8 cores (3468 s, two single-core runs outside CI alongside for part of it)

| row | limit | figure | worst at | status | source |
|---|---|---|---|---|---|
| bias_startup | 20 us or less | 8.556 to 12.86 us | slow temp=-40 | met | layout netlists |

<!-- end results -->

<!-- results: sensor -->

Written by dartherm/results.py from .ci/run in a fresh clone of commit 3430b1f with ../shared beside it and an empty HOME, 58 minutes on 8 cores (3468 s, two single-core runs outside CI alongside for part of it)

| row | limit | figure | worst at | status | source |
|---|---|---|---|---|---|
| ratio_error | -1 to 1 %, 3 sigma of 30 | -0.6055 to 0.5622 % | tt temp=-40, 3sigma of 30 samples | met | layout netlists |

<!-- end results -->

### Supply current

The running current follows the devices' speed and the temperature, because the bias core is a PTAT reference. In power-down only leakage remains, which is largest when fast and hot.

| condition | running | power-down |
|---|---|---|
| tt, 1.2 V, 27 C | row `supply_current` above | 0.022 uA |
| ss, 1.08 V, -40 C | 33.9 uA | 0.0031 uA |
| ff, 1.32 V, 125 C | 86.5 uA | 0.99 uA |
| ff, 1.08 V, 125 C | 84.8 uA | not run |
| tt, 1.2 V, 125 C | not run | 0.51 uA |
| ss, 1.08 V, 125 C | not run | 0.35 uA |

The running figures come from `signoff sim benches/runs.toml channel_corner --corner slow,fast,fast_low` and the power-down figures from `signoff sim signoff/dartherm.toml powerdown --corner tt,slow,fast` and `--corner tt,slow --at temp=125`, all on the schematics of the present bias and sensor with the extracted comparator. A channel that converts continuously draws the running current, so a host that needs a reading every few seconds saves most of it with `enable` low between readings.

## Curves

![Code against temperature](plots/code_vs_temperature.png)

The code at 1.2 V over temperature at the three corners from the model, the mean of the nine pointers and of 25 parts, with the whole channel's code on transistors at -40 and 125 C (`make datasheet-plots`, which runs the model and the agreement bench at the three corners). Both curves were made on the bias before the VG buffer and the latch with its 2u tail, and were not made again.

![Error after the two-point trim](plots/trim_error.png)

The temperature error after the two-point trim over temperature, mean and 3 sigma of 25 parts at each corner and 1.08, 1.2 and 1.32 V, one reading each with its own noise (same run).

![Comparator latch](plots/dt_latch.png)

The drawn latch of the comparator core (`make layout-plots`). `plots/dt_preamp.png` shows the preamp.

## Error budget at the worst point

The largest figure of the trim rows is at 125 C and 1.08 V at the slow corner. There the model gives the terms below, each the mean or the one-sigma size over the 25 parts of the model runs of the `.ci/run` named in the tables above, as the model bench prints them (`build/signoff/dartherm/spec/model/slow_sample_*/command.log`). Systematic terms add, random terms add as a root sum of squares.

| systematic term, mean of 25 parts | C |
|---|---|
| follower step and supply, after trim and fixed correction | -0.22 |
| comparator offset beyond constant and PTAT | -0.06, with 0.32 from part to part |
| hold droop | 0.000 |

| random term, one sigma of one reading | C |
|---|---|
| follower noise at each decision | 0.17 |
| preamp noise | 0.15 |
| latch noise referred through the preamp gain (5.5) | 0.15 |
| follower noise frozen at release | 0.13 |
| reset kT/C of both plates | 0.12 |
| quantization | 0.05 |
| root sum of squares | 0.33 |

The error of the 25 parts has a mean of -0.16 C and a sigma of 0.50 C, so the row reads -1.70 C, the mean less 3 sigma. The largest part of the spread is the comparator offset's departure from constant plus PTAT, 0.32 C from part to part: each part's offset moves with the supply (design review finding 22), and a trim at 1.2 V leaves that shift at 1.08 V. The model now sums the latch's noise over every finger of the drawn input device, which brought the latch term from 0.37 C to 0.15 C.

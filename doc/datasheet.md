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

The trim coefficients come from the test mode. At 30 and 100 C and 1.2 V the tester forces codes for each pointer, counts the decisions over fresh samples and takes the code at which half the decisions are 1. The trim point of a pointer is that threshold minus 0.5 LSB, because a conversion returns the floor of its threshold and a sum of codes averages half an LSB lower per conversion. The nine trim points at each temperature add up to the reading that the trim assigns to that temperature. `dartherm/trim.py` carries out the search with a bound on the decisions it may spend and writes a and b to a file. For the typical part without mismatch the model's search gives a = 0.06062 C and b = -295.52 C (`make model`, read back from the run's `trim.json` with `dartherm.trim.load_coefficients`).

## Characteristics

Every figure below is from the `signoff run` of `.ci/run` on commit c763411, whose circuits, benches and code are those of this commit, unless the table names another run. The source column says whether a figure comes from the model, from schematic netlists, or from a bench in which the comparator core is its extracted layout and the other blocks are schematics. The model takes its parameters from block simulations of the same part at the same corner and mismatch sample, on the extracted comparator.

| row | condition | limit | figure (least to greatest) | worst at | source |
|---|---|---|---|---|---|
| trim_error_m40c_1v08 | Temperature error after two-point trim, -40 C, 1.08 V | -2 to 2 C, 3 sigma of 25 parts | -0.881 to 1.09 C | fast, mean and 3 sigma of 25 parts | model |
| trim_error_m40c_1v32 | the same, -40 C, 1.32 V | -2 to 2 C | -1.01 to 1.43 C | fast, mean and 3 sigma of 25 parts | model |
| trim_error_0c_1v08 | the same, 0 C, 1.08 V | -2 to 2 C | -1.09 to 1.07 C | slow, mean and 3 sigma of 25 parts | model |
| trim_error_0c_1v32 | the same, 0 C, 1.32 V | -2 to 2 C | -1.31 to 1.42 C | fast, mean and 3 sigma of 25 parts | model |
| trim_error_60c_1v08 | the same, 60 C, 1.08 V | -2 to 2 C | -1.55 to 1.11 C | tt, mean and 3 sigma of 25 parts | model |
| trim_error_60c_1v32 | the same, 60 C, 1.32 V | -2 to 2 C | -0.934 to 1.52 C | tt, mean and 3 sigma of 25 parts | model |
| trim_error_125c_1v08 | the same, 125 C, 1.08 V | -2 to 2 C | -1.38 to 1.26 C | tt, mean and 3 sigma of 25 parts | model |
| trim_error_125c_1v32 | the same, 125 C, 1.32 V | -2 to 2 C | -1.21 to 1.39 C | tt, mean and 3 sigma of 25 parts | model |
| one_point_error_m40c | Error after one-point trim at 30 C, -40 C (stretch) | -1 to 1 C | -1.58 to 1.71 C | fast, mean and 3 sigma of 25 parts | model |
| one_point_error_125c | Error after one-point trim at 30 C, 125 C (stretch) | -1 to 1 C | -2.47 to 2.57 C | fast, mean and 3 sigma of 25 parts | model |
| preamp_noise | Preamp input noise at 125 C, estimate from .noise | 80 uV or less | 64.2 to 65.9 uV | slow temp=125 | extracted comparator |
| preamp_noise_stretch | the same against the stretch limit | 50 uV or less | 64.2 to 65.9 uV | slow temp=125 | extracted comparator |
| decision_time | Decision of 60 uV after 25 mV the other way | 150 ns or less | 106 to 109 ns | slow | extracted comparator |
| ratio_error | Raw I:8I ratio error before DEM, 3 sigma of 30 parts | -1 to 1 % | -0.369 to 0.429 % | slow temp=-40, 3sigma of 30 samples | schematic with mismatch |
| bias_startup | Bias start-up after a supply ramp | 20 us or less | 7.18 to 14.5 us | slow temp=-40 | schematic |
| conversion_typical | One conversion against 1024 dVS/VREF at typical | -2 to 2 LSB | 0.645 LSB | tt | schematic, extracted comparator |
| supply_current | Supply current at typical, 1.2 V, 27 C | 50 uA or less | 46.7 uA | tt | schematic, extracted comparator |
| supply_droop | Code shift from 1.32 to 1.08 V at 27 C (fractional) | -1 to 1 LSB | -0.249 LSB | tt | schematic, extracted comparator |
| model_agreement | Model against one conversion on transistors, -40 and 125 C | -2 to 2 LSB | -2 to 1 LSB | slow temp=125 | model and schematic, extracted comparator |
| trim_search | Test-mode search against a conversion, 30 and 100 C, 1.2 V | -1 to 1 LSB | -1 to 0 LSB | fast temp=30 vdd=1.2 | schematic, extracted comparator |
| logic_bench | Logic bench failures | 0 | 0 | tt | RTL in Icarus |
| logic_reset | Unknown outputs after reset | 0 | 0 | tt | RTL in Icarus |
| flow_setup | Setup slack, routed, slow and fast, 5 % derate | 0 ns or more | 48.6 ns | tt | OpenROAD flow |
| flow_hold | Hold slack, routed, slow and fast, 5 % derate | 0 ns or more | 0.112 ns | tt | OpenROAD flow |
| flow_route | Violations after detailed routing | 0 | 0 | tt | OpenROAD flow |
| comparator_offset | Comparator offset before trim, 30 parts a corner (own row) | -22 to 38 mV | -0.893 to 0.889 mV | tt sample 2 | extracted comparator with mismatch |
| hold_supply_step | Code shift for a 10 mV supply step inside the hold (own row) | -1 to 1 LSB | -0.472 LSB | tt | schematic, extracted comparator |
| dac_missing_codes | Smallest step between codes (own row) | 0.5 LSB or more | 1 LSB | tt | model |

The comparator configuration of the same run finds no DRC violation in dt_preamp or dt_latch, matches both by LVS, and simulates its decision row on the extracted cells with dt_bias from its schematic (106.4 to 109.1 ns, the item `decision_time/schematic`). The drawn areas are 3070 um2 for dt_preamp and 2110 um2 for dt_latch. The stretch rows (one-point trim and 50 uV of preamp noise) are missed and gate nothing. In the model rows each part's figure is the signed error of one reading with its own noise, and the figure given is the mean less and plus 3 sigma over the 25 parts. The agreement row compares integer codes; its fractional codes differ by -1.1 to +0.2 LSB, because the model leaves out the settling of VS in the sample and step phases (the transient's step is 0.05 to 0.14 mV below the operating points').

## Curves

![Code against temperature](plots/code_vs_temperature.png)

The code at 1.2 V over temperature at the three corners from the model, the mean of the nine pointers and of 25 parts, with the whole channel's code on transistors at -40 and 125 C (`make datasheet-plots`, which runs the model and the agreement bench at the three corners).

![Error after the two-point trim](plots/trim_error.png)

The temperature error after the two-point trim over temperature, mean and 3 sigma of 25 parts at each corner and 1.08, 1.2 and 1.32 V, one reading each with its own noise (same run).

![Comparator latch](plots/dt_latch.png)

The drawn latch of the comparator core (`make layout-plots`). `plots/dt_preamp.png` shows the preamp.

## Error budget at the worst point

The largest figure of the trim rows is at 60 C and 1.08 V at typical. There the model gives the terms below, each the mean or the one-sigma size over the 25 parts of `signoff sim signoff/dartherm.toml model --corner tt,slow,fast --samples 25` on the cells of this commit (the runs behind the curves above), as printed by the model bench. Systematic terms add, random terms add as a root sum of squares.

| systematic term | C |
|---|---|
| follower step and supply, after trim and fixed correction | -0.10 |
| comparator offset beyond constant and PTAT (0.02 C from part to part) | -0.01 |
| hold droop | -0.002 |
| sum | -0.11 |

| random term, one sigma of one reading | C |
|---|---|
| latch noise referred through the preamp gain | 0.37 |
| preamp noise | 0.14 |
| reset kT/C of both plates | 0.11 |
| follower noise at each decision | 0.10 |
| follower noise frozen at release | 0.09 |
| quantization | 0.05 |
| root sum of squares | 0.44, so 1.31 at 3 sigma |

The trim points add their own noise, small because the search counts 64 decisions a code, and the row itself reads -1.55 C, the mean less 3 sigma of the 25 parts. The latch's figure is pessimistic: the model integrates the gm of one of the eight fingers of the drawn input device, and a run of the latch alone with every finger summed gives about a third of its noise (review item B5). The latch is the largest random term, and the comparator offset's departure from constant plus PTAT, which was the largest term of all with the first, smaller latch (7.7 C at 3 sigma at -40 C), is now 0.02 C.

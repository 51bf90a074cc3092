# dartherm

dartherm is a 10-bit MOS temperature-sensor channel for a low-power radio transceiver on IHP SG13G2. An nMOS source follower with a fixed gate is biased in turn at I and 8I in weak inversion, so its source steps by UT ln 8 (53.8 mV at 27 C, 0.179 mV/K). The step is taken in the charge domain by correlated double sampling onto a pair of matched unit-capacitor arrays and converted by successive approximation against a 100 mV bench reference, so one LSB of 97.7 uV is about 0.55 C. Nine unit sinks are rotated by dynamic element matching over nine conversions, a reading is the sum of the nine codes, and a two-point trim at 30 and 100 C removes comparator offset and the I:8I ratio error as offset and gain.

The sensing principle, a source follower biased in turn at two currents with DEM of the bias units and CDS of the readout offset, follows the doctoral thesis *In-pixel temperature sensors for CMOS image sensors*, Chapter 5 (Sections 5.2.2, 5.3.2 and 5.4). We bias the follower deeper in weak inversion than that design, whose moderate-inversion bias left a visible non-linearity after a first-order fit (Section 5.5.2).

```
 bench: VDD  VREF  CLK                          rtl/dt_sar.sv (SAR, DEM pointer)
          |    |     |                           sel[8:0]  top_rst  dac[9:0]  latch_clk   decision
  dt_bias +-- NBIAS, NCAS, VG, VCM, PBIAS           |         |         |          |           ^
          v                                         v         v         v          v           |
  dt_sensor: MSF (gate VG) + 9 unit sinks --VS--> dt_cdac: sampling array -TOPS-> dt_comparator:
             steered by sel[8:0]                           DAC array ----TOPD->  dt_preamp -> dt_latch -> DEC
```

## Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its Icarus co-simulation library, Icarus Verilog, Python 3 with `venv`, and the sign-off tool `signoff`. Python packages are pinned in `requirements.txt` and installed into `build/venv` by the Makefile.

| command | what it does |
|---|---|
| `make conversion` | one conversion at typical on transistors, printing the code, the simulated step (`step_mv`), the code error and the temperature the step implies |
| `make check` | the test command that `.ci/run` calls: pytest, then the whole `signoff run signoff/dartherm.toml` |

`signoff` is the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the pending list, `signoff/pending`, which `.ci/run` prints.

Other targets are `make tables` (the gm/ID tables in `dartherm/tables/`), `make plots`, and the runs outside CI listed under Results.

## Results

Every figure below is from the whole `signoff run signoff/dartherm.toml` that `.ci/run` makes, on the schematic netlists with estimated wire loads. Nothing is drawn or extracted yet. The worst value over the corners the row runs at is given, with where it occurred.

| row | limit | figure | where | status |
|---|---|---|---|---|
| conversion_typical | -2 to 2 LSB | -0.29 LSB | tt | met |
| supply_current | 50 uA or less | 41.4 uA | tt | met |
| supply_droop | -1 to 1 LSB | -1 LSB | tt | met |
| ratio_error | -1 to 1 %, 3 sigma of 30 samples | 0.61 % | slow, -40 C | met |
| bias_startup | 20 us or less | 10.3 us | slow, 125 C | met |
| decision_time | 150 ns or less | 102.4 ns | slow | met on the schematic, extracted comparator not built |
| preamp_noise | 80 uV or less at 125 C (estimate from .noise) | 69.8 uV | fast, 125 C | met on the schematic, extracted comparator not built |
| preamp_noise_stretch | 50 uV or less (stretch) | 69.8 uV | fast, 125 C | missed (stretch, gates nothing) |
| trim_error_* (eight rows) | -2 to 2 C, 3 sigma of 25 samples | none | | not built (model) |
| one_point_error_* (two rows) | -1 to 1 C (stretch) | none | | not built (model) |
| model_agreement | -2 to 2 LSB | none | | not built (model, agreement bench) |
| trim_search | -1 to 1 LSB | none | | not built (test mode, trim procedure) |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | none | | not built (command bench) |
| flow_setup, flow_hold, flow_route | slack 0 ns or more, 0 violations | none | | not built (flow script) |

Every row that is not built stands in `signoff/pending`, so the run ends `SIGNOFF OPEN`.

Runs outside CI, each recorded once at typical unless stated:

| run | figures | command |
|---|---|---|
| DAC transfer (review finding 4) | steps of 1.001 LSB at 511/512 and 0.998 LSB at 639/640; 0.93 and 0.63 LSB at 511/512 with mismatch seeds 1 and 2 | `make dac-transfer` |
| hold droop with the comparator as load | TOPD - TOPS moved 8.8 uV at tt and 5.3 uV at ff, 1.32 V, 125 C over 6 us | `make droop` |
| sensor headroom at ss, 1.08 V (review finding 8) | VS at 8I 0.815 V (125 C) and 0.655 V (-40 C), smallest margin 54 mV | `make sensor-op` |
| MSF inversion level at 8I, fast (review finding 1) | 0.0066 at 7.27 uA | `make msf-inversion` |
| switch junctions | the MSB switch has 0.41 um2 of drain area | `make junction-op` |

`doc/plots/conversion.png` shows one conversion at typical, made by `make plots`.

The plan's budgets moved in three places while the blocks were sized. The preamp tail is 30 uA, not 20 uA, and its output sits at 0.22 V with a gain of about 5.7, because the noise row at 125 C needed the current. Each preamp input also carries gate-leakage dummies and a neutralizing capacitor, which add about 0.24 pF to each top plate. VG and VCM have separate resistor strings, so the bias carries a second 1.2 MOhm string, which adds 1 uA at 1.2 V. The supply current at typical stays within its limit.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `rtl/` | the SAR logic |
| `benches/` | ngspice decks, and the co-simulation wrapper of the logic |
| `dartherm/` | gm/ID tables and their generator, the runner for decks outside signoff |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review table, failure notes, plots |
| `tests/` | pytest suite, its cases and planted faults |

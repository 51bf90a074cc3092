# dartherm

dartherm is a 10-bit MOS temperature-sensor channel for a low-power radio transceiver on IHP SG13G2. An nMOS source follower with a fixed gate is biased in turn at I and 8I in weak inversion, so its source steps by UT ln 8 (53.8 mV at 27 C, 0.179 mV/K). The step is taken in the charge domain by correlated double sampling onto a pair of matched unit-capacitor arrays and converted by successive approximation against a 100 mV bench reference, so one LSB of 97.7 uV is about 0.55 C. Nine unit sinks are rotated by dynamic element matching over nine conversions, a reading is the sum of the nine codes, and a two-point trim at 30 and 100 C removes comparator offset and the I:8I ratio error as offset and gain.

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

Other targets are `make tables` (the gm/ID tables in `dartherm/tables/`), `make plots`, and two runs outside CI, `make dac-transfer` and `make sensor-op`.

## Results

RESULTS_TABLE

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

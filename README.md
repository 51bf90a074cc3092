# dartherm

dartherm is a 10-bit MOS temperature-sensor channel for a low-power radio transceiver on IHP SG13G2. An nMOS source follower with a fixed gate is biased in turn at I and 8I in weak inversion, so its source steps by about UT ln 8. The step is taken in the charge domain by correlated double sampling onto a pair of matched unit-capacitor arrays and converted by successive approximation against a 100 mV bench reference, so one LSB is 97.7 uV. Nine unit sinks are rotated by dynamic element matching over nine conversions, a reading is the sum of the nine codes, and a two-point trim at 30 and 100 C removes comparator offset and the I:8I ratio error as offset and gain.

The sensing principle, a source follower biased in turn at two currents with DEM of the bias units and CDS of the readout offset, follows the doctoral thesis *In-pixel temperature sensors for CMOS image sensors*, Chapter 5 (Sections 5.2.2, 5.3.2 and 5.4). We bias the follower deeper in weak inversion than that design, whose moderate-inversion bias left a visible non-linearity after a first-order fit (Section 5.5.2), and we hold its drain with a cascode so that the drain term is the same in both states.

```
 bench: VDD  VREF  CLK                          rtl/dt_sar.sv (SAR, DEM pointer)
          |    |     |                           sel[8:0]  top_rst  dac[9:0]  latch_clk   decision
  dt_bias +-- NBIAS, NCAS, VG, VCM, PBIAS           |         |         |          |           ^
          v                                         v         v         v          v           |
  dt_sensor: MSF (gate VG) + 9 unit sinks --VS--> dt_cdac: sampling array -TOPS-> dt_comparator:
             steered by sel[8:0]                           DAC array ----TOPD->  dt_preamp -> dt_latch -> DEC
```

## Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its Icarus co-simulation library, Icarus Verilog, KLayout (it draws the kit's PCells), Python 3 with `venv`, and the sign-off tool `signoff`. Python packages are pinned in `requirements.txt` and installed into `build/venv` by the Makefile. `.ci/run` installs make, Icarus Verilog and Python's venv from Debian where they are missing.

| command | what it does |
|---|---|
| `make conversion` | one conversion at typical on transistors, printing the code, the fractional code, the simulated step (`step_mv`) and the code error |
| `make check` | the test command that `.ci/run` calls: pytest, the comparator layout from source, then `signoff run` on `signoff/dartherm.toml` and on `signoff/comparator.toml` |

`signoff` is a tool the project needs: it is the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the pending list, `signoff/pending`, which `.ci/run` prints.

Other targets are `make tables` (the gm/ID tables in `dartherm/tables/`), `make layout` and `make layout-plots`, `make plots`, and the runs outside CI listed under Results.

## Design

The follower MSF (1320u/1u) sits in deep weak inversion with its bulk on VSS, so its source steps by UT ln 8 times a constant close to one. A drain cascode, whose gate NCAS tracks VS, gives MSF the same drain-source voltage in both states and at every supply, so the weak-inversion drain term cancels in the step. Its gate VG is NBIAS plus the VGS of a copy of MSF, referred to ground, so VS at 8I sits just below NBIAS at every corner and barely follows VDD. The unit sinks are twelve-device stacks without cascodes, steered by nMOS switches between VS and a dump follower that carries the complement, so each sink keeps its drain voltage in both states.

VCM is a copy of the bias core's PTAT current in rppd segments, so it is referred to ground and rises with temperature like the step and the preamp output. The preamp pair keeps its saturation at the real decision common mode, VCM minus alpha times the step, at every corner and supply. Each preamp input also drives gate-leakage dummies and a neutralizing capacitor, which cancel the differential gate current of the pair during the hold.

The comparator core (dt_preamp and dt_latch) is drawn by `layout/comparator.py` from the kit's PCells and simulated from its capacitance-only extraction in every bench. The input pair is a common centroid with dummies at the ends, the leakage dummies and neutralizing capacitors sit as symmetrically as the pair, the load resistors of both sides are interleaved, and the two output capacitors sit side by side. The latch core is one half and a copy of it turned 180 degrees about the centre. The turn maps each node onto its twin, so the extracted loads of OA and OB are equal by construction. A mirrored latch needs a crossing of OA and OB, which left 2.3 mV of offset.

## Results

RESULTS_TABLE

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `rtl/` | the SAR logic |
| `benches/` | ngspice decks, the co-simulation wrapper of the logic, and `runs.toml`, the configuration of the runs outside CI |
| `layout/` | the gdstk script that draws the comparator core, and its plots |
| `dartherm/` | gm/ID tables and their generator, the transfer function with the trim, the conversion plot |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | design review table, failure notes, plots |
| `tests/` | pytest suite, its cases and planted faults |

# dartherm

dartherm is a 10-bit MOS temperature-sensor channel for a low-power radio transceiver on IHP SG13G2. An nMOS source follower with a fixed gate is biased in turn at I and 8I in weak inversion, so its source steps by about UT ln 8. The step is taken in the charge domain by correlated double sampling onto a pair of matched unit-capacitor arrays and converted by successive approximation against a 100 mV bench reference, so one LSB is 97.7 uV. Nine unit sinks are rotated by dynamic element matching over nine conversions, a reading is the sum of the nine codes, and a two-point trim at 30 and 100 C removes comparator offset and the I:8I ratio error as offset and gain.

The sensing principle, a source follower biased in turn at two currents with DEM of the bias units and CDS of the readout offset, follows the doctoral thesis *In-pixel temperature sensors for CMOS image sensors*, Chapter 5 (Sections 5.2.2, 5.3.2 and 5.4). We bias the follower deeper in weak inversion than that design, whose moderate-inversion bias left a visible non-linearity after a first-order fit (Section 5.5.2), and we hold its drain with a cascode so that the drain term is the same in both states.

```
 bench: VDD  VREF  CLK                          rtl/dt_sar.sv (SAR, DEM pointer, test mode)
          |    |     |                           sel[8:0]  top_rst  dac[9:0]  latch_clk   decision
  dt_bias +-- NBIAS, NCAS, VG, VCM, PBIAS           |         |         |          |           ^
          v                                         v         v         v          v           |
  dt_sensor: MSF (gate VG) + 9 unit sinks --VS--> dt_cdac: sampling array -TOPS-> dt_comparator:
             steered by sel[8:0]                           DAC array ----TOPD->  dt_preamp -> dt_latch -> DEC
```

## Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its Icarus co-simulation library, Icarus Verilog, KLayout (it draws the kit's PCells), Yosys with `read_slang` and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with `venv`, and the sign-off tool `signoff`. Python packages are pinned in `requirements.txt` and installed into `build/venv` by the Makefile. `.ci/run` installs make, Icarus Verilog and Python's venv from Debian where they are missing.

| command | what it does |
|---|---|
| `make conversion` | one conversion at typical on transistors, printing the code, the fractional code, the simulated step (`step_mv`) and the code error |
| `make check` | the test command that `.ci/run` calls: pytest, the comparator layout from source, then `signoff run` on `signoff/dartherm.toml` and on `signoff/comparator.toml` |

`signoff` is a tool the project needs: it is the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the pending list, `signoff/pending`, which `.ci/run` prints.

Other targets are `make tables` (the gm/ID tables in `dartherm/tables/`), `make layout` and `make layout-plots`, `make plots` and `make datasheet-plots`, `make model`, `make logic` and `make flow` (one bench each), and the runs outside CI listed under Results. The datasheet is `doc/datasheet.md`.

## Design

The follower MSF (1320u/1u) sits in deep weak inversion with its bulk on VSS, so its source steps by UT ln 8 times a constant close to one. A drain cascode, whose gate NCAS tracks VS, gives MSF the same drain-source voltage in both states and at every supply, so the weak-inversion drain term cancels in the step. Its gate VG is NBIAS plus the VGS of a copy of MSF, referred to ground, so VS at 8I sits just below NBIAS at every corner and barely follows VDD. The bias core runs at 4 uA, and the pMOS mirrors that feed VG, NBIAS and the core carry cascodes whose gate follows VDD, so a supply step inside the hold leaves VS where it was. The unit sinks are twelve-device stacks without cascodes, steered by nMOS switches between VS and a dump follower that carries the complement, so each sink keeps its drain voltage in both states.

VCM is a copy of the bias core's PTAT current in rppd segments, so it is referred to ground and rises with temperature like the step and the preamp output. The preamp pair keeps its saturation at the real decision common mode, VCM minus alpha times the step, at every corner and supply. Each preamp input also drives gate-leakage dummies and a neutralizing capacitor, which cancel the differential gate current of the pair during the hold.

The comparator core (dt_preamp and dt_latch) is drawn by `layout/comparator.py` from the kit's PCells and simulated from its capacitance-only extraction in every bench. The input pair is a common centroid with dummies at the ends, the leakage dummies and neutralizing capacitors sit as symmetrically as the pair, the load resistors of both sides are interleaved, and the two output capacitors sit side by side. The latch core is one half and a copy of it turned 180 degrees about the centre. The turn maps each node onto its twin, so the extracted loads of OA and OB are equal by construction. A mirrored latch needs a crossing of OA and OB, which left 2.3 mV of offset.

### Logic

`rtl/dt_sar.sv` is one synchronous module with an asynchronous reset. After reset it waits 40 cycles (20 us) before the first sample, whatever `run` does, so the bias has settled when the first step is taken (design review finding 20). The partial sum is cleared whenever a sequence leaves idle and whenever `dem_fix` or the held pointer changes, so every sum holds nine codes taken after the change (finding 19). With `enable` low the logic returns to idle at the next rising edge from any phase, clears the partial sum, gives no `code_valid` or `sum_valid` and lowers `bias_en`, the EN input of the channel. The settle count runs again after `enable` rises, so no code taken on a dead or starting bias reaches a sum (finding 29). In test mode the sample and step phases run as usual, the forced code reaches the DAC in the cycle of the last SAR bit, and one registered decision a cycle follows while `test_en` stays high. `doc/datasheet.md` gives the timing.

The logic bench (`benches/logic/`, run by `dartherm/logic.py`) puts a reference model, written apart from the RTL, beside it in Icarus and compares every output twice a cycle over directed cases (pointers, codes, `run` and `dem_fix` toggled mid-sum, the settle count, test mode, `enable` low mid-sum, mid-conversion, for one cycle, in test mode and within the settle count) and eight seeded random runs, two of which also toggle `enable`. The reset test drives X on every input before and during reset and counts output bits that are X or Z afterwards. `dartherm/flow.py` takes the RTL through OpenROAD-flow-scripts for ihp-sg13g2 (synthesis with `read_slang`) to a routed design and times it at the slow and the fast corner with a 5 % derate, each corner on its own.

### Model

`dartherm/model.py` computes the code of each conversion of one part at one corner from the figures of its own block simulations, one function a term: the follower's step for each DEM pointer from the simulated step and unit currents, the attenuation of the sampling side and the weight of each DAC bit as differences TOPD - TOPS from ac runs, the comparator offset as the preamp's offset plus the latch's offset over the preamp gain, hold droop from the plates' leakage, quantization by the SAR itself, and the noise of each conversion (reset kT/C of both plates, the follower's noise frozen at release and at each decision, the preamp from `.noise`, the latch's integration-phase noise referred through the preamp gain). A reading is the sum over the nine pointers, the trim points come from the trim procedure's own counted search run against the model's comparator, and the fixed correction of `dartherm/transfer.py` is applied. `dartherm/blocks.py` runs the four decks of `benches/model/` through the run's header and netlist, with the extracted comparator. Noise is drawn from a generator seeded by the sample's seed.

The model bench prints the eight row errors, the two one-point errors, and every systematic term (follower and supply, comparator offset, hold droop) and random term (one sigma of a reading) at each of the eight points. The agreement bench converts once on transistors from a supply ramp at pointer 0 and compares the code with the model's code from block runs at the same corner.

### Trim

`dartherm/trim.py` finds each pointer's threshold through the test mode: a bisection with one decision per code, then 64 decisions a code over a window of codes around the flip, widened until its ends read all ones and all zeros. The threshold is where half the decisions are 1, and the trim point is that threshold minus 0.5 LSB, because a conversion returns the floor of its threshold (finding 9). Every search is bounded by a decision count. The coefficients go to a file that the model reads back. On transistors the trim bench converts once and then bisects on one held sample, one forced compare a cycle, driving ngspice in pipe mode from Python.

## Results

Every figure in the first table is from `.ci/run` in a fresh clone of commit c763411 with `../shared` beside it and an empty `HOME` (later commits change only documents, plots and one comment), which calls `make check`: `signoff run signoff/dartherm.toml` ended `SIGNOFF PASS` (25 of 25 rows, 3 of 3 planted faults caught), and `signoff run signoff/comparator.toml` ended `SIGNOFF OPEN` on its tool row only. The comparator core runs from its capacitance-only extraction in every bench and block run that holds it, and dt_bias, dt_sensor and dt_cdac from their schematics. signoff labels a row "met on the schematic" when any cell of its bench has no layout. The model rows give the mean less and plus 3 sigma over 25 parts. `doc/datasheet.md` has the same table with each row's source.

| row | limit | figure | where | source |
|---|---|---|---|---|
| trim_error_* (eight rows) | -2 to 2 C, 3 sigma of 25 parts | -1.55 to +1.52 C over the eight points | worst 60 C, 1.08 V, tt | model |
| one_point_error_* (stretch) | -1 to 1 C | -2.47 to +2.57 C | fast, 125 C | model, missed, gates nothing |
| model_agreement | -2 to 2 LSB | -2 to +1 LSB | worst slow, 125 C | model against the channel on transistors |
| trim_search | -1 to 1 LSB | -1 to 0 LSB | worst fast, 30 C | channel on transistors |
| conversion_typical | -2 to 2 LSB | +0.64 LSB | tt | channel on transistors |
| supply_current | 50 uA or less | 46.7 uA | tt | channel on transistors |
| supply_droop | -1 to 1 LSB, fractional code | -0.25 LSB | tt | channel on transistors |
| hold_supply_step (own) | -1 to 1 LSB, fractional code | -0.47 LSB | tt | channel on transistors |
| ratio_error | -1 to 1 %, 3 sigma of 30 samples | 0.43 % | slow, -40 C | schematic with mismatch |
| bias_startup | 20 us or less | 14.5 us | slow, -40 C | schematic |
| decision_time | 150 ns or less | 109.1 ns (106.4 to 109.1) | slow | extracted comparator |
| preamp_noise | 80 uV or less at 125 C, estimate from .noise | 65.9 uV (64.2 to 65.9) | slow, 125 C | extracted comparator |
| preamp_noise_stretch | 50 uV or less (stretch) | 65.9 uV | slow, 125 C | missed, gates nothing |
| comparator_offset (own) | -22 to 38 mV, each of 30 samples a corner | -0.89 to +0.89 mV | tt | extracted comparator with mismatch |
| dac_missing_codes (own) | 0.5 LSB or more | 0.9997 LSB | tt | model |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0 and 0 | once | Icarus |
| flow_setup, flow_hold, flow_route | slack 0 ns or more, 0 violations | 48.56 ns, 0.112 ns, 0 | slow and fast | OpenROAD flow |

The split of the error at the worst point of the trim rows is in `doc/datasheet.md`: the systematic terms add to -0.11 C, and the random terms of one reading come to 0.44 C at one sigma, the latch's noise (0.37 C) the largest. The planted faults are `dead_startup` (fails bias_startup), `single_plate_msb` (an MSB drawn as one plate, fails dac_missing_codes through the model's weights), `sum_kept_at_start` (fails logic_bench) and, in the comparator configuration, `open_leak_dummies` (caught by LVS).

The comparator configuration finds no DRC violation and an LVS match in both cells. Its row decision_time stays open with a `tool:` reason in `signoff/pending`, because signoff holds a row to the drawn netlists only when every cell of the bench is drawn, and dt_bias is not. The same netlists meet 150 ns in the item `decision_time/schematic` (106.4 to 109.1 ns). The drawn areas are 3070 um2 for dt_preamp and 2110 um2 for dt_latch.

The whole `.ci/run` took 43 minutes on this machine, with other simulations sharing its cores, against the plan's aim of 30 minutes. The longest parts are the 75 model runs, 30 to 39 s of CPU each (above the 30 s the plan allowed for one part), and the six trim and six agreement runs, each a whole-channel transient of 32 to 46 us. signoff notes that the operating points of the channel and supply benches converged only through ngspice's transient fallback; the logic's settle count holds the first sample until 20.6 us, so the conversion starts from settled bias nodes.

The first latch, with minimum-length cross-coupled devices and 4 um input devices, gave the same rows -7.7 and -8.3 C at -40 C and 2.7 to 3.3 C elsewhere (one `.ci/run` before the latch was changed), because its offset, referred through a preamp gain that rises from 5.4 below 50 C to 6.2 at 125 C, did not follow a constant plus a PTAT part. The latch now has 32 um input devices, 8 um cross-coupled pMOS, 4u/1u cross-coupled nMOS and a 2u/1u tail.

### Offset bound

The code is 1024 dVS/VREF - offset/LSB, with an LSB of alpha VREF/1024 at the top plate, so an offset pushes every code of a part the same way. The smallest attenuation alpha is 0.916 (droop bench at ff, 1.08 V, 125 C), the step dVS runs from 45.17 mV (slow, -40 C) to 75.55 mV (fast, 125 C, 1.32 V) in the linearity run, and VREF is 100 mV. The code stays inside 0 to 1023 for an offset below alpha dVS(-40 C) = 41.4 mV and above alpha (dVS(125 C) - VREF) = -22.4 mV. The row keeps its upper bound at 38 mV, the figure for a step of exactly UT ln 8, and takes -22 mV as its lower bound.

### Runs outside CI

Each was run once with the command given, from `benches/runs.toml`, which adds the crossing corners and the decks that no row judges. The runs that hold the comparator were repeated on the present latch, and the table says which were not.

| run | figures | command |
|---|---|---|
| follower linearity (review findings 11 and 12) | residual after the two-point trim at 30 and 100 C and 1.2 V, with the fixed correction, over -40 to 125 C at 1.08, 1.2 and 1.32 V: -0.192 to +0.118 C at tt, -0.186 to +0.122 C at slow, -0.196 to +0.122 C at fast | `make linearity` |
| channel at the corners (finding 16) | codes 462 (slow, -40 C) to 773 (fast, 125 C), code error -0.12 to +0.47 LSB, fractional code +0.66 to +0.82 LSB above 1024 dVS/VREF, supply current 32.1 to 96.2 uA; at ff, 1.08 V, 125 C code 771, -1.26 LSB, fractional +0.61 LSB, 94.8 uA | `make corners` |
| crossings (slow, ff at 1.08 V and 125 C, devices against passives), comparator benches | preamp noise 58.7 to 71.5 uV at 125 C (64.5 uV with a gain of 6.65 at ff, 1.08 V, 125 C), decision 106.4 to 109.1 ns, hold droop -4.3 to +3.0 uV | `signoff sim benches/runs.toml droop noise decision --corner slow,fast_low,fast_devices_slow_passives,slow_devices_fast_passives` |
| crossings, bias and sensor (first latch, not repeated: neither holds the comparator) | start-up 8.4 to 14.5 us, every sensor margin positive at the crossing corners' own temperature and supply | `make crossings` |
| hold droop with the extracted comparator (finding 13) | TOPD - TOPS over the 6 us hold: -7.8 uV at tt, -3.8 uV at fast, -4.3 uV at ff, 1.08 V, 125 C (0.05 LSB) | `make droop` |
| channel from a supply ramp (finding 20) | VDD ramps over 10 us, reset released at 10.3 us with `run` high: first conversion at tt code 591, fractional 591.50 (first latch, not repeated) | `make ramp` |
| model of 25 parts at each corner, and agreement (datasheet curves) | the same figures as the rows of `.ci/run` | `make datasheet-plots` |
| offset over temperature on the extracted comparator (first latch, review item B2) | per part, -40 C against 125 C: 2.12/1.38, 0.60/0.07, -2.59/-0.79, 0.60/0.27, 0.00/0.61, -3.05/-1.44 mV | `signoff sim signoff/dartherm.toml offset --corner tt --samples 6 --at temp=-40,125` |
| sensor headroom (finding 8) | VS at 8I from 0.465 V (slow, -40 C) to 0.665 V (ff, 1.08 V, 125 C), every margin positive, the smallest 23 mV (dump follower, slow, -40 C) | `make sensor-op` |
| MSF inversion level at 8I, fast (finding 1) | 0.0070 at 7.68 uA | `make msf-inversion` |
| follower noise sampled by the hold | 75.2 uV at tt, worst of both states and both CDS intervals, estimate from .noise | `make sensor-noise` |
| DAC transfer (finding 4, first latch, not repeated) | steps of 0.995 LSB at 511/512 and 639/640, every step from 0.990 to 1.009 LSB, no mismatch; 0.92 and 0.62 LSB at 511/512 with mismatch samples 1 and 2 | `make dac-transfer` |
| switch junctions | the MSB switch has 0.41 um2 of drain area | `make junction-op` |

The model overstates the drawn latch's noise about three times, because it reads the gm of one finger of the input device, and its latch search steps by 78 uV (review item B5); the trim rows are met with that pessimistic figure. The latch's threshold depends by 0.12 mV on the SR latch's previous state at ss, 1.2 V, 125 C (no mismatch, latch alone); a stronger tail (3u/1u) brings it to 0.01 mV but was found after the final CI run and is not in this design (review item B4). One probe beyond the crossing corners found a miss in the bias. With ss devices, best-case passives, 1.08 V and 125 C (`signoff sim benches/runs.toml sensor_op --corner slow_devices_fast_passives --at temp=125`), the source of NCAS, the cascode above VG and the core cascode sit 9, 28 and 4 mV below saturation. The follower and the units keep their margins, and the channel still converts there with code 764 and +0.79 LSB of fractional error (`channel_corner` at the same point).

`doc/plots/conversion.png` shows one conversion at typical (`make plots`, first latch, not repeated), `doc/plots/code_vs_temperature.png` and `doc/plots/trim_error.png` the datasheet's curves (`make datasheet-plots`), and `doc/plots/dt_preamp.png` and `doc/plots/dt_latch.png` the drawn cells (`make layout-plots`).

The plan's budgets moved in five places while the blocks were sized. The preamp tail is 30 uA, not 20 uA, and its gain is 5.7 to 6.7 at 125 C, because the noise row at 125 C needed the current. Each preamp input also drives 57.4 um of gate-leakage dummies and a 70 fF neutralizing capacitor. VCM is a copy of the core current in rppd, 0.19 V at slow and -40 C to 0.51 V at ff, 1.08 V, 125 C. The bias core runs at 4 uA with cascoded mirrors, so that a supply step inside the hold leaves VS alone, and the supply current at typical is 46.3 uA. The follower's step is 7 to 10 % above UT ln 8, so the codes run from about 462 at slow and -40 C to 773 at fast and 125 C. The latch is larger than planned (2110 um2 drawn), because its offset and noise, referred through the preamp gain of about 6, set the trim rows.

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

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
| `make check` | the test command that `.ci/run` calls: pytest, the layouts from source, then `signoff run` on `signoff/dartherm.toml`, `comparator.toml`, `bias.toml` and `sensor.toml` |

`signoff` is a tool the project needs: it is the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the pending list, `signoff/pending`, which `.ci/run` prints.

`make results` writes every table of results in the README, the datasheet and the review table from `doc/results/`. Other targets are `make tables` (the gm/ID tables in `dartherm/tables/`), `make layout` and `make layout-plots`, `make plots` and `make datasheet-plots`, `make model`, `make logic` and `make flow` (one bench each), and the runs outside CI listed under Results. The datasheet is `doc/datasheet.md`.

## Design

The follower MSF (1320u/1u) sits in deep weak inversion with its bulk on VSS, so its source steps by UT ln 8 times a constant close to one. A drain cascode, whose gate NCAS tracks VS, gives MSF the same drain-source voltage in both states and at every supply, so the weak-inversion drain term cancels in the step. Its gate VG is NBIAS plus the VGS of a copy of MSF, referred to ground, so VS at 8I sits just below NBIAS at every corner and barely follows VDD. A pMOS source follower (XMP, 2 uA) drives VG from a level-shifted copy of that node, because the follower and its dump copy kick VG at the unit step, and through NBIAS, with 30 pF of unit gates on it, the kick took microseconds to return and VS kept moving while the SAR decided (design review finding 23). The comparator's PBIAS is a diode of its own fed from NBIAS, so the preamp tail's kick at the step stays off the core. The bias core runs at 4 uA, and the pMOS mirrors that feed VG, NBIAS and the core carry cascodes whose gate follows VDD, so a supply step inside the hold leaves VS where it was. The unit sinks are twelve-device stacks without cascodes, steered by nMOS switches between VS and a dump follower that carries the complement, so each sink keeps its drain voltage in both states.

VCM is a copy of the bias core's PTAT current in rppd segments, so it is referred to ground and rises with temperature like the step and the preamp output. The preamp pair keeps its saturation at the real decision common mode, VCM minus alpha times the step, at every corner and supply. Each preamp input also drives gate-leakage dummies and a neutralizing capacitor, which cancel the differential gate current of the pair during the hold.

EN low powers the channel down. Two inverters in dt_bias drive switches that pull PBIAS and the core's pMOS gate to VDD and NG, NBIAS, VG and NCAS to VSS, and a series switch cuts the start-up branch, so it cannot fight the pull-up. The logic holds the top plates on their reset, the DAC on VREF and the latch clock low, so no node floats. On EN rising the bias starts through its own start-up branch and settles within the logic's settle count.

The comparator core (dt_preamp and dt_latch) is drawn by `layout/comparator.py` from the kit's PCells and simulated from its capacitance-only extraction in every bench. The input pair is a common centroid with dummies at the ends, the leakage dummies and neutralizing capacitors sit as symmetrically as the pair, the load resistors of both sides are interleaved, and the two output capacitors sit side by side. The latch core is one half and a copy of it turned 180 degrees about the centre. The turn maps each node onto its twin, so the extracted loads of OA and OB are equal by construction. A mirrored latch needs a crossing of OA and OB, which left 2.3 mV of offset.

dt_sensor and dt_bias are drawn by `layout/dt_sensor.py` and `layout/dt_bias.py` with the helpers of `layout/common.py`. Each unit sink is twelve series devices, and the 108 devices sit in a 12 by 9 grid with one device of each unit in every row and column group, rows 0 to 8 a rotation and rows 9 to 11 arranged so that every unit's centroid is the grid's centre (finding 32), with a ring of dummies around the grid. MSF and its dump copy alternate by two-finger device, as do their cascodes, and VS, DUMP, NBIAS and the select lines reach every unit by the same structure. In dt_bias, XM1 sits among XM2's fingers with end dummies in four rows, the mirrors of the core's current are arranged as a common centroid, and XR1 and the VCM string are bars of one width that alternate in one row, so VCM is a ratio of matched bars. The buffer's pMOS pair sits in wells tied to their own sources, because with the wells on VDD a supply step inside the hold reached VG.

### Logic

`rtl/dt_sar.sv` is one synchronous module with an asynchronous reset. After reset it waits 40 cycles (20 us) before the first sample, whatever `run` does, so the bias has settled when the first step is taken (design review finding 20). The partial sum is cleared whenever a sequence leaves idle and whenever `dem_fix` or the held pointer changes, so every sum holds nine codes taken after the change (finding 19). With `enable` low the logic returns to idle at the next rising edge from any phase, clears the partial sum, gives no `code_valid` or `sum_valid` and lowers `bias_en`, the EN input of the channel. The settle count runs again after `enable` rises, so no code taken on a dead or starting bias reaches a sum (finding 29). In test mode the sample and step phases run as usual, the forced code reaches the DAC in the cycle of the last SAR bit, and one registered decision a cycle follows while `test_en` stays high. `doc/datasheet.md` gives the timing.

The logic bench (`benches/logic/`, run by `dartherm/logic.py`) puts a reference model, written apart from the RTL, beside it in Icarus and compares every output twice a cycle over directed cases (pointers, codes, `run` and `dem_fix` toggled mid-sum, the settle count, test mode, `enable` low mid-sum, mid-conversion, for one cycle, in test mode and within the settle count) and eight seeded random runs, two of which also toggle `enable`. The reset test drives X on every input before and during reset and counts output bits that are X or Z afterwards. `dartherm/flow.py` takes the RTL through OpenROAD-flow-scripts for ihp-sg13g2 (synthesis with `read_slang`) to a routed design and times it at the slow and the fast corner with a 5 % derate, each corner on its own.

### Model

`dartherm/model.py` computes the code of each conversion of one part at one corner from the figures of its own block simulations, one function a term: the follower's step for each DEM pointer from the simulated step and unit currents, the attenuation of the sampling side and the weight of each DAC bit as differences TOPD - TOPS from ac runs, the comparator offset as the preamp's offset plus the latch's offset over the preamp gain, hold droop from the plates' leakage, quantization by the SAR itself, and the noise of each conversion (reset kT/C of both plates, the follower's noise frozen at release and at each decision, the preamp from `.noise`, the latch's integration-phase noise referred through the preamp gain). A reading is the sum over the nine pointers, the trim points come from the trim procedure's own counted search run against the model's comparator, and the fixed correction of `dartherm/transfer.py` is applied. `dartherm/blocks.py` runs the four decks of `benches/model/` through the run's header and netlist, with the extracted comparator. Noise is drawn from a generator seeded by the sample's seed. The latch's offset is searched at 1.08, 1.2 and 1.32 V for every part, so each part's threshold follows the supply, the latch's noise is summed over every finger of the drawn input device, and the follower's step is taken at each decision time from a deck of the sensor and bias switched at the logic's times.

The model bench prints the eight row errors, the two one-point errors, and every systematic term (follower and supply, comparator offset, hold droop) and random term (one sigma of a reading) at each of the eight points. The agreement bench converts once on transistors from a supply ramp at pointer 0 and compares the code with the model's code from block runs at the same corner.

### Trim

`dartherm/trim.py` finds each pointer's threshold through the test mode: a bisection with one decision per code, then 64 decisions a code over a window of codes around the flip, widened until its ends read all ones and all zeros. The threshold is where half the decisions are 1, and the trim point is that threshold minus 0.5 LSB, because a conversion returns the floor of its threshold (finding 9). Every search is bounded by a decision count. The coefficients go to a file that the model reads back. On transistors the trim bench converts once and then bisects on one held sample, one forced compare a cycle, driving ngspice in pipe mode from Python.

## Results

The tables below are written by `dartherm/results.py` from the values of one whole `.ci/run`, which calls `make check` (pytest, the layouts from source, then `signoff run` on every configuration in `signoff/`). Their first line names the run. In `signoff/dartherm.toml` the comparator core runs from its capacitance-only extraction, and dt_bias, dt_sensor and dt_cdac from their schematics, so signoff labels its deck rows "met on the schematic". The comparator, bias and sensor configurations hold every cell of their benches drawn and extracted. The model rows give the mean less and plus 3 sigma over 25 parts. `doc/datasheet.md` and `doc/design_review.rst` carry the same tables.

In that run `signoff run signoff/dartherm.toml` ended `SIGNOFF OPEN` with 27 of 28 rows met and 3 of 3 planted faults caught, the one open row, `vs_drift`, standing in `signoff/pending`. `comparator.toml`, `bias.toml` and `sensor.toml` ended `SIGNOFF PASS`, each with no DRC error and an LVS match, and the sensor's planted layout fault caught.

### Channel (`signoff/dartherm.toml`)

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

### Drawn blocks (`comparator.toml`, `bias.toml`, `sensor.toml`)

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

The planted faults are `dead_startup` (the start-up pull-up gate on VDD in the schematic and the layout, fails bias_startup), `single_plate_msb` (an MSB drawn as one plate, fails dac_missing_codes through the model's weights), `sum_kept_at_start` (fails logic_bench), and in the drawn configurations `open_leak_dummies` (comparator, caught by LVS) and `open_first_stage` (sensor, the strap from unit 0's first stage to the VSS bar left out, caught by LVS).

The drawn areas are 3070 um2 for dt_preamp, 2110 um2 for dt_latch, 37740 um2 for dt_bias and 32331 um2 for dt_sensor. dt_bias is large because of its MIM capacitors (10 pF on the VG node, 2.1 pF on the cascode gate, 2.8 pF on VCM) and its 500 um of rppd. dt_sensor is dominated by the 108 unit devices of 3.6u/10u and the two 1320 um followers with their cascodes.

The whole `.ci/run` took 58 minutes (3468 s) on this machine's 8 cores, with two single-core channel runs outside CI alongside it for part of the time, against the specification's aim of 30 minutes. The channel's configuration took 29 minutes of it (its 75 model parts, the six trim and six agreement transients), the start-up bench on the drawn bias 14 minutes (six runs of the flat extraction, one a core), and the ratio bench on the drawn sensor, run at tt over 30 samples at both temperature ends, 2.3 minutes.

The agreement and trim benches print a fractional difference beside their integer rows (same run, from the benches' logs):

| point | model_error_lsb | model_fractional_error_lsb | vs_drift_lsb |
|---|---|---|---|
| tt, -40 C | 1 | +0.060 | -0.055 |
| tt, 125 C | 0 | -0.146 | -0.015 |
| slow, -40 C | 0 | -0.664 | -0.109 |
| slow, 125 C | -1 | -0.842 | +0.052 |
| fast, -40 C | 1 | +0.168 | -0.016 |
| fast, 125 C | 1 | +0.367 | -0.003 |

| point, 1.2 V | search_error_lsb | search_fractional_error_lsb |
|---|---|---|
| tt, 30 C / 100 C | 0 / 0 | -0.205 / -0.197 |
| slow, 30 C / 100 C | 0 / 0 | -0.211 / -0.230 |
| fast, 30 C / 100 C | 0 / 0 | -0.258 / -0.284 |

Every integer figure sits one LSB or more inside its limit. Both fractional codes leave the comparator offset out, so their difference holds the step, the array and the droop. At slow the channel's fractional code lies 0.66 to 0.84 LSB below the model's, the largest difference, and its cause is not traced.

The row `vs_drift` misses at slow and -40 C with the schematic bias and sensor, and with the drawn bias and sensor it fails at typical as well, at -40 C and at 27 C; it stands in `signoff/pending` with its figure. The channel's rows still run on the schematics of the drawn bias and sensor, because their flat extractions make every operating point some twenty times slower (`doc/failures.md`), so their move onto the drawn blocks is pending as well.

### Offset bound

The code is 1024 dVS/VREF - offset/LSB, with an LSB of alpha VREF/1024 at the top plate, so an offset pushes every code of a part the same way. The smallest attenuation alpha is 0.916 (droop bench at ff, 1.08 V, 125 C), the step dVS runs from 45.17 mV (slow, -40 C) to 75.55 mV (fast, 125 C, 1.32 V) in the linearity run, and VREF is 100 mV. The code stays inside 0 to 1023 for an offset below alpha dVS(-40 C) = 41.4 mV and above alpha (dVS(125 C) - VREF) = -22.4 mV. The row keeps its upper bound at 38 mV, the figure for a step of exactly UT ln 8, and takes -22 mV as its lower bound.

### Runs outside CI

Each was run once with the command given, from `benches/runs.toml`, which adds the crossing corners and the decks that no row judges. The table says which runs were made on an earlier bias or latch and not repeated on the present cells.

| run | figures | command |
|---|---|---|
| follower linearity (review findings 11 and 12) | residual after the two-point trim at 30 and 100 C and 1.2 V, with the fixed correction, over -40 to 125 C at 1.08, 1.2 and 1.32 V: -0.192 to +0.118 C at tt, -0.186 to +0.122 C at slow, -0.196 to +0.122 C at fast | `make linearity` |
| channel at the corners (finding 16) | codes 462 (slow, -40 C) to 773 (fast, 125 C), code error -0.12 to +0.47 LSB, fractional code +0.66 to +0.82 LSB above 1024 dVS/VREF, supply current 32.1 to 96.2 uA; at ff, 1.08 V, 125 C code 771, -1.26 LSB, fractional +0.61 LSB, 94.8 uA | `make corners` |
| crossings (slow, ff at 1.08 V and 125 C, devices against passives), comparator benches (bias before the VG buffer, 2u latch tail, decision bench before its delay series, not repeated) | preamp noise 58.7 to 71.5 uV at 125 C (64.5 uV with a gain of 6.65 at ff, 1.08 V, 125 C), decision 106.4 to 109.1 ns, hold droop -4.3 to +3.0 uV | `signoff sim benches/runs.toml droop noise decision --corner slow,fast_low,fast_devices_slow_passives,slow_devices_fast_passives` |
| crossings, bias and sensor (first latch, not repeated: neither holds the comparator) | start-up 8.4 to 14.5 us, every sensor margin positive at the crossing corners' own temperature and supply | `make crossings` |
| hold droop with the extracted comparator (finding 13) | TOPD - TOPS over the 6 us hold: -7.8 uV at tt, -3.8 uV at fast, -4.3 uV at ff, 1.08 V, 125 C (0.05 LSB) | `make droop` |
| channel from a supply ramp (finding 20) | VDD ramps over 10 us, reset released at 10.3 us with `run` high: first conversion at tt code 591, fractional 591.50 | `make ramp` |
| model of 25 parts at each corner, and agreement (datasheet curves, bias before the VG buffer and 2u latch tail, not repeated) | the figures of the `.ci/run` of that design | `make datasheet-plots` |
| latch memory of the previous decision (review item B4) | threshold after a high decision less the one after a low, latch alone with 250 ns of reset: -13.2 uV at slow, -40 C, 0 to -9.3 uV elsewhere, against 20 uV | `signoff sim benches/runs.toml latch_memory --corner tt,slow,fast --at temp=-40,125` |
| comparator offset at both supply ends (finding 22, before the VG buffer) | -0.83 to +0.95 mV at 1.08 V, -0.80 to +1.04 mV at 1.32 V over 30 parts, per-part shift -62.8 to +155.7 uV | `signoff sim signoff/dartherm.toml offset --corner tt --samples 30 --at vdd=1.08,1.32` |
| agreement at ff, 1.08 V (finding 22, before the VG buffer) | 125 C: transistor code 772, fractional 773.16, model 773 and 773.05; -40 C: 471 against 470, fractional +0.13 LSB | `signoff sim benches/runs.toml agreement --corner fast_low` |
| VS after the unit step (finding 23) | the channel with the schematic bias and sensor and the logic replaced by fixed levels: VS moves by -3.0 uV over a conversion at tt (-44 uV before the VG buffer), -0.7, -0.2, 0 and +0.1 uV with the step phase 2, 4, 6 and 8 cycles longer | `signoff sim benches/runs.toml step_kick --corner tt` |
| supply current at the corners (finding 24) | 33.9 uA at slow, 86.5 uA at fast, 84.8 uA at ff, 1.08 V, 125 C, running | `signoff sim benches/runs.toml channel_corner --corner slow,fast,fast_low` |
| current in power-down at the corners (finding 24) | 0.022 uA at tt, 0.0031 uA at slow, 0.99 uA at fast; 0.51 uA at tt and 0.35 uA at slow at 125 C | `signoff sim signoff/dartherm.toml powerdown --corner tt,slow,fast`, and `--corner tt,slow --at temp=125` |
| channel with EN from the logic's `bias_en` (a copy of `benches/channel_logic.inc` with EN on the bridged `bias_en`, not committed) | at tt the bias starts at the first edge after reset: code 591, fractional 591.51, 48.8 uA, `vs_drift_lsb` -0.104 | `signoff sim signoff/dartherm.toml channel --corner tt` on that copy |
| channel with the analog supply in range after reset (finding 24) | VDD ramps from 10 to 20 us, reset is released at 10.3 us with `run` high, so the bias has 10.3 us of settled supply before the first sample: first conversion at tt code 590, fractional 590.26, against 591 and 591.50 with the supply in range 0.3 us before reset (`signoff sim benches/runs.toml channel_ramp --corner tt`) | `signoff sim benches/runs.toml channel_ramp --corner tt --at supply_delay=10u` |
| sensor headroom with the VG buffer (finding 8, buffer wells still on VDD, not repeated) | VS at 8I is 0.458 V at slow, -40 C | `signoff sim benches/runs.toml sensor_op --corner slow,fast_low --at temp=-40,125` |
| offset over temperature on the extracted comparator (first latch, review item B2) | per part, -40 C against 125 C: 2.12/1.38, 0.60/0.07, -2.59/-0.79, 0.60/0.27, 0.00/0.61, -3.05/-1.44 mV | `signoff sim signoff/dartherm.toml offset --corner tt --samples 6 --at temp=-40,125` |
| sensor headroom (finding 8) | VS at 8I from 0.465 V (slow, -40 C) to 0.665 V (ff, 1.08 V, 125 C), every margin positive, the smallest 23 mV (dump follower, slow, -40 C) | `make sensor-op` |
| MSF inversion level at 8I, fast (finding 1) | 0.0070 at 7.68 uA | `make msf-inversion` |
| follower noise sampled by the hold | 75.2 uV at tt, worst of both states and both CDS intervals, estimate from .noise | `make sensor-noise` |
| DAC transfer (finding 4, first latch, not repeated) | steps of 0.995 LSB at 511/512 and 639/640, every step from 0.990 to 1.009 LSB, no mismatch; 0.92 and 0.62 LSB at 511/512 with mismatch samples 1 and 2 | `make dac-transfer` |
| switch junctions | the MSB switch has 0.41 um2 of drain area | `make junction-op` |

One probe beyond the crossing corners, on the bias before the VG buffer and not repeated, found a miss in the bias. With ss devices, best-case passives, 1.08 V and 125 C (`signoff sim benches/runs.toml sensor_op --corner slow_devices_fast_passives --at temp=125`), the source of NCAS, the cascode above VG and the core cascode sit 9, 28 and 4 mV below saturation. The follower and the units keep their margins, and the channel still converts there with code 764 and +0.79 LSB of fractional error (`channel_corner` at the same point).

`doc/plots/conversion.png` shows one conversion at typical (`make plots`, first latch, not repeated), `doc/plots/code_vs_temperature.png` and `doc/plots/trim_error.png` the datasheet's curves (`make datasheet-plots`, not repeated on the present bias and latch), and `doc/plots/dt_preamp.png`, `dt_latch.png`, `dt_bias.png` and `dt_sensor.png` the drawn cells (`make layout-plots`).

The plan's budgets moved in five places while the blocks were sized. The preamp tail is 30 uA, not 20 uA, and its gain is 5.7 to 6.7 at 125 C, because the noise row at 125 C needed the current. Each preamp input also drives 57.4 um of gate-leakage dummies and a 70 fF neutralizing capacitor. VCM is a copy of the core current in rppd, 0.19 V at slow and -40 C to 0.51 V at ff, 1.08 V, 125 C. The bias core runs at 4 uA with cascoded mirrors, so that a supply step inside the hold leaves VS alone, and the VG buffer and the comparator's own PBIAS diode add about 2 uA, which leaves little room under the 50 uA of the supply-current row. The follower's step is 7 to 10 % above UT ln 8, so the codes run from about 462 at slow and -40 C to 773 at fast and 125 C. The latch is larger than planned (2110 um2 drawn), because its offset and noise, referred through the preamp gain of about 6, set the trim rows.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `rtl/` | the SAR logic |
| `benches/` | ngspice decks, the co-simulation wrapper of the logic, and `runs.toml`, the configuration of the runs outside CI |
| `layout/` | one gdstk script a drawn block, their shared helpers, and the plot script |
| `dartherm/` | gm/ID tables and their generator, the transfer function with the trim, the conversion plot |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review table, failure notes, plots, and `results/`, the values of the run behind every table, copied from its `build/signoff/*/spec/values.csv` by `python -m dartherm.results collect` |
| `tests/` | pytest suite, its cases and planted faults |

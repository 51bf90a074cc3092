Design review
=============

The plan of the channel was reviewed before circuit work by reviewers who had only the specification and the plan. They worked cases by hand, and each finding below was taken into the plan. A second round of cases was read against the plan later. This table keeps each finding, how severe it is, the fix, and the test or run that covers it. Where the part that covers it is not built yet, the entry says so, and the part is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - MSF at an inversion level of 0.05 at 8I and 125 C (fast corner) bends the step away from UT ln 8 by a term in the square root of IC, which leaves about 1.07 C after the two-point trim at -40 C.
     - high
     - MSF sized for an inversion level at 8I of 0.007 or less at the fast corner.
     - ``make msf-inversion`` reads the MSF current at 8I from ``benches/sensor_op.sp`` at the fast corner (7.68 uA) and the MSF size from the cell (1320u/1u), and looks the density up in ``dartherm/tables/gmid_nmos_ff.csv``. It gave an inversion level of 0.0070. The model's term ``follower_and_supply`` carries the simulated step at each corner into the ``trim_error_*`` rows of the results table below.
   * - 2
     - Systematic terms with the same sign in every part were added in quadrature, so the error budget read 1.2 C where the sum is 2.05 to 2.3 C.
     - high
     - Systematic terms add at each temperature and supply point, random terms as a root sum of squares, against a target of 1.6 C.
     - The model bench prints each systematic term (follower and supply, comparator offset, hold droop) and each random term (one sigma of a reading) at each of the eight points. The split at the worst point is in ``doc/datasheet.md``.
   * - 3
     - A worst-over-grid error figure passes a part whose true 3 sigma is 2.25 C and fails one of 1.8 C.
     - high
     - Eight rows of signed error at fixed points, each judged as mean plus or minus 3 sigma, with reading and trim-point noise drawn per sample.
     - The locked rows ``trim_error_*``, with noise drawn per part from a generator seeded by the part's seed, and ``tests/test_model.py``, in which 300 synthetic parts with a known frozen noise give the 3 sigma of the closed form within 12 %.
   * - 4
     - A single MIM plate of 2^k unit areas is not binary because of the perimeter term, so codes 510, 511 and 639 go missing.
     - high
     - Both arrays are built from separate unit instances, 2^k for bit k. The model takes each bit's weight from an ac run of the netlist it simulates, with each unit's own mismatch.
     - ``make dac-transfer`` at tt gave steps of 1.001 LSB at 511/512 and 0.998 LSB at 639/640, and every measured step lay between 0.998 and 1.007 LSB. The same run with mismatch seeds 1 and 2 gave 0.93 and 0.63 LSB at 511/512, so the units draw their own mismatch. The project's row ``dac_missing_codes`` holds the smallest step from the model's weights at 0.5 LSB or more (0.999 LSB at tt), and the planted fault ``single_plate_msb``, an MSB drawn as one plate, fails it.
   * - 5
     - 100 um2 unit sinks give 1.35 to 1.55 % of ratio error at the slow corner once the current factor and the fixed W offset are counted.
     - high
     - Each unit sized at the slow corner for 0.7 % (3 sigma) from all three terms, in series devices of 10 um or less.
     - The ``ratio_error`` row over 30 samples at every corner, at -40 and 125 C, on the schematic in ``dartherm.toml`` and on the drawn sensor and bias in ``sensor.toml`` (results tables below; 0.61 % with the first follower and units).
   * - 6
     - A preamp with about 40 fF of latch load integrates to 180 uV of input noise at 125 C.
     - high
     - MIM load of about 0.25 pF on each preamp output. The figure is the integrated output noise over the gain squared.
     - The ``preamp_noise`` row at every corner at 125 C, an estimate from .noise on the extracted comparator at the real decision common mode (results table below).
   * - 7
     - With 0.25 pF loads and a 10 uA tail, recovery from 25 mV the other way takes 87 to 106 ns at slow, so a latch clocked at 100 ns can decide wrongly.
     - medium
     - A larger preamp tail for a time constant near 8 ns at slow.
     - The ``decision_time`` row at every corner, both polarities, on the extracted comparator, with the latch fired at a series of delays (finding 27, results tables below).
   * - 8
     - At ss, 1.08 V and -40 C the sink, its cascode and the steering switch need more than the VS that was planned, and nothing ran at ss, 1.08 V and 125 C.
     - medium
     - VG = VDD - 0.2 V, VS at 8I of 0.45 V or more at both slow conditions, MSF deeper in weak inversion.
     - ``make sensor-op`` at slow and at ff, 1.08 V, each at -40 and 125 C, which prints VDS - VDSAT of each unit, the switches, MSF, its cascode, the dump follower and the bias devices. VS at 8I is 0.465 V (slow, -40 C) to 0.665 V (ff, 1.08 V, 125 C). The smallest unit margin is 0.190 V, and the smallest of all is 23 mV for the dump follower and 24 mV for MSF at slow and -40 C. The ``ratio_error`` row runs at -40 and 125 C.
   * - 9
     - A conversion returns the floor of its threshold, so a trim on exact thresholds leaves -0.27 C everywhere, and a 1 LSB search offset at 30 C becomes 1.1 C at -40 C.
     - medium
     - A trim point is the 50 % threshold minus 0.5 LSB, and the test mode compares at the same time and after the same hold as the last SAR bit.
     - The ``trim_search`` row (results table below), ``tests/test_trim.py`` with a seeded noisy comparator of known threshold, and ``tests/test_model.py``, in which a dithered conversion averages to the trim point within 0.03 LSB.
   * - 10
     - The trim search ran at each corner's own temperature and supply instead of at the trim points.
     - medium
     - The row runs at 30 and 100 C and 1.2 V.
     - The locked row ``trim_search``.
   * - 11
     - The follower's step is above UT ln 8 by 6.5 % at -40 C and -0.2 % at 125 C, so the two-point trim leaves about -2.1 C at -40 C at every corner, where the plan allows 0.4 C for this term.
     - high
     - The follower has a drain cascode, its gate voltage is referred to ground (NBIAS plus the VGS of a copy of the follower), and the units steer with nMOS switches and no cascodes. A fixed second-order correction of 1.7e-6 per C, set once from typical, is part of the transfer function in ``dartherm/transfer.py``.
     - ``signoff sim benches/runs.toml linearity --corner tt,slow,fast``: the residual after the two-point trim over -40 to 125 C at 1.08, 1.2 and 1.32 V is at worst -0.192 C at tt, -0.186 C at slow and -0.196 C at fast with the 4 uA bias (-0.204, -0.200 and -0.205 C with the 1 uA bias), against -2.69 C with the first follower. The model's ``follower_and_supply`` term carries the same residual into the trim rows.
   * - 12
     - At ff, 1.08 V, 125 C the follower keeps only 0.13 V of drain-source voltage in the I state, and the drain term takes part of the step (-2.68 C after trim), while a gate voltage that follows VDD cannot also leave the sinks their headroom at ss, 1.08 V, -40 C.
     - high
     - The drain cascode holds the follower's drain-source voltage the same in both states and at every supply (0.11 V cold, 0.17 V hot, about 5 UT), so the drain term cancels in the step instead of being made small. The channel and supply decks print a fractional code, and ``supply_droop`` judges the fractional shift.
     - The linearity run above at 1.08 and 1.32 V. ``supply_droop`` reads -0.15 LSB at tt (``signoff sim signoff/dartherm.toml supply --corner tt``), where the integer codes once read -1 LSB. ``make sensor-op`` at slow and at ff, 1.08 V, at -40 and 125 C: every margin is positive, the smallest 23 mV for the dump follower and 24 mV for MSF at slow, -40 C, and 25 mV for the dump cascode at ff, 1.08 V, 125 C. ``signoff sim benches/runs.toml sensor_op --corner slow_devices_fast_passives --at temp=125`` (ss devices, best-case passives, 1.08 V) is a miss of the bias, not of the follower: the source of NCAS, the cascode above VG and the core cascode sit 9, 28 and 4 mV below saturation. The channel still converts there (``channel_corner`` at the same point: code 764, fractional error +0.79 LSB).
   * - 13
     - VCM = VDD/4 is 0.27 V at 1.08 V, below the 0.3 V that the reset stack needs when hot, and the droop run never ran at ff, 1.08 V, 125 C.
     - medium
     - VCM is a copy of the core's PTAT current in rppd segments, 0.36 to 0.51 V at 125 C over corners and supplies.
     - ``make droop`` with VCM from dt_bias and the extracted comparator first read -9.3 uV at ff, 1.08 V, 125 C, 0.104 LSB referred to the input, against +4.0 uV on the schematic. The reset stack leaks 0.6 pA there, so the preamp's leakage dummies were widened from 56 to 57.4 um instead. ``signoff sim benches/runs.toml droop --corner fast_low,tt,fast`` on the extracted comparator then gives -4.4, -7.8 and -3.7 uV over the 6 us hold, and ``make crossings`` gives -3.1 uV at slow, -3.8 uV with ss devices and best-case passives and +2.9 uV with ff devices and worst-case passives. The model computes its droop from the plates' leakage at each temperature, from -3 to -18 uV at the last bit over the corners in the agreement runs.
   * - 14
     - ``.ci/run`` stopped when Icarus Verilog was missing instead of installing it.
     - low
     - ``.ci/run`` installs make, Icarus Verilog and Python's venv and pip from Debian when they are missing, and stops with a plain message for what no package gives (ngspice with its Icarus co-simulation library, KLayout, the kit and ``signoff``).
     - ``.ci/run`` in a fresh clone with an empty ``HOME``.
   * - 15
     - The decks outside CI ran through the project's own header, runner and figure parser, beside ``signoff sim``.
     - low
     - The runner is gone. Every deck runs through ``signoff sim``, the decks that no row judges from ``benches/runs.toml``, a configuration outside ``signoff/`` that includes the main one and adds the crossing corners. A kit header stays only for the gm/ID tables. The ``msf-inversion`` target reads the MSF size from the cell.
     - The Makefile targets ``dac-transfer``, ``droop``, ``junction-op``, ``sensor-op``, ``msf-inversion``, ``plots``.
   * - 16
     - The channel had converted at the corners only with the first follower.
     - information
     - The runs were repeated with the new follower.
     - ``make corners`` with the 4 uA bias: codes 462 (slow, -40 C) to 773 (fast, 125 C), code error -0.17 to +0.61 LSB, fractional code +0.64 to +0.82 LSB above 1024 times the sampled step over VREF, and supply current 31.8 to 95.7 uA. At ff, 1.08 V, 125 C the code is 773 with +0.41 LSB of error and 94.4 uA.
   * - 17
     - At its real decision common mode, about 64 mV below VCM at 125 C, the preamp pair leaves saturation at ff, 1.08 V, 125 C (gain 2.51, 110.7 uV of noise), and the benches pinned the input at 0.3 V.
     - high
     - VCM is referred to ground and rises with temperature (item 13), so the pair keeps 119 mV or more of VDS above VDSAT at every corner and supply. The noise, decision, droop and offset benches take VCM from dt_bias and set their inputs to VCM minus alpha times UT ln 8 at the run's temperature, with alpha 0.92 from the droop bench (0.916 to 0.938). The leakage dummies and neutralizing capacitors were scaled down for the new input level (56 % of their first width, then 57.4 um for the drawn preamp, item 13).
     - The ``preamp_noise`` and ``decision_time`` rows. On the extracted comparator ``make crossings`` gives 66.8 uV of noise at ff, 1.08 V, 125 C (gain 6.65) and 60.4 to 74.0 uV over the crossing corners, and decision times of 101.8 to 105.3 ns. ``signoff sim benches/runs.toml preamp_op --schematic`` gives the margins.
   * - 18
     - VG = 10/12 VDD, so a supply change between plate release and a decision moves VS and the sampled step.
     - medium
     - VG is referred to ground, the bias core runs at 4 uA, and the pMOS mirrors that feed VG, NBIAS and the core have cascodes whose gate follows VDD. A 10 mV VDD step inside the hold is a case of the supply bench, judged by the project's own row ``hold_supply_step`` (1 LSB or less, the bound the specification gives the whole supply range at rest).
     - The ``hold_supply_step`` row (results table below). It read -77.9 LSB with the resistor string and -1.43 LSB with VG referred to ground and the 1 uA bias.
   * - 19
     - The SAR logic carries a partial sum through IDLE, so a sum after ``run`` falls and rises holds a stale code.
     - medium
     - The sum is cleared when a sequence leaves idle and when ``dem_fix`` or the held pointer changes.
     - Cases of the logic bench (``logic_bench``, 0 failures), and the planted fault ``sum_kept_at_start``, which the logic bench catches.
   * - 20
     - The logic samples 4.5 us after ``run`` rises, while the bias settles in up to 10.3 us (14.5 us with the present bias).
     - medium
     - A settle count of 40 cycles (20 us) after reset before the first sample, whatever ``run`` does.
     - Cases of the logic bench, and ``make ramp``: VDD ramps over 10 us, reset is released at 10.3 us with ``run`` high, and the first conversion at tt gives code 591 and fractional code 591.50, against 590 and 591.15 in the channel bench.
   * - 21
     - ``code_error_lsb`` is referred to VS of the same transient, so a displacement of VS at the sampling instant reads zero.
     - low
     - ``model_agreement`` compares one conversion on transistors with the model's code from block simulations at the same corner.
     - The ``model_agreement`` row at every corner at -40 and 125 C.
   * - B1
     - The start-up figure is relative to the transient's own final current, so a bias that never starts settles to its leakage current and passes.
     - high
     - The start-up bench measures settling against the running operating point found separately, fails when that current is not reached, loads the bias with the nine units and repeats with a slow supply ramp.
     - The ``bias_startup`` row at every corner at -40 and 125 C, on the schematic and on the drawn bias (results tables below), and the planted fault ``dead_startup``, which fails it at -40 C because the copy that starts from the dead state never reaches the running current.
   * - B2
     - The model, with the comparator's offset taken from its own runs at -40, 60 and 125 C, showed that with the first latch the offset after the two-point trim did not follow a constant plus a PTAT part. The latch's offset (up to 15 mV at its input over 25 parts) is referred through a preamp gain that is 5.4 below 50 C and 6.2 at 125 C, and the latch's own offset moved over temperature. The offset bench on the extracted comparator confirmed drifts of up to 1.8 mV between -40 and 125 C (``signoff sim signoff/dartherm.toml offset --corner tt --samples 6 --at temp=-40,125``). The latch's integration-phase noise, 1.3 mV at its input, was 0.5 C a reading.
     - high
     - The latch's input pair went from 4 to 32 um, the cross-coupled pMOS from 1u/0.13u to 8u/0.5u, the cross-coupled nMOS from 0.5u/0.13u to 4u/1u and the tail from 2u/0.13u to 2u/1u. The longer cross-coupled nMOS took the bend out of the offset, and the larger pair and slower tail lower the noise. The cell was drawn again (2110 um2).
     - The ``trim_error_*`` rows went from -7.7 and -8.3 C at -40 C (first latch) to within the limit over the eight points, and ``comparator_offset`` from -3.75 to +4.15 mV to the figures of the results table below.
   * - B3
     - The channel deck fails its operating point at tt, 1.2 V, -40 C: at the operating point every output of the co-simulated logic is low, so no unit feeds the follower, and the transient cannot solve that state.
     - medium
     - ``benches/channel.sp`` ramps VDD from 0 over the first 200 ns, so the solver starts from zero and the settle count covers the bias start-up. The agreement bench runs the deck as it is. ``benches/supply.sp`` still starts at full supply.
     - ``signoff sim signoff/dartherm.toml channel --corner tt --at temp=-40`` converts (code 469, 36.5 uA) with no transient fallback in its log. The ``model_agreement`` row at every corner at -40 and 125 C.
   * - B4
     - With the 2u/1u tail the extracted latch's threshold moved with the state that the SR latch held from the previous decision (0.12 mV at ss, 125 C in a deck with a short reset).
     - medium
     - The tail is 3u/1u, drawn again (dt_latch stays 2110 um2, DRC and LVS clean).
     - ``signoff sim benches/runs.toml latch_memory --corner tt,slow,fast --at temp=-40,125``, the latch alone with the channel's 250 ns of reset between decisions: at most 13.2 uV (slow, -40 C) against 20 uV. The same bench read only -0.49 uV with the 2u tail, so the earlier 0.12 mV came from a shorter reset, which was not repeated.
   * - B5
     - The model read the latch's noise from one finger of the eight of the drawn input device and overstated it about three times.
     - medium
     - Every extracted device with its gate on INP between the tail and the output counts, in either orientation.
     - ``tests/test_model.py`` (fingers in both orientations), and the model bench, whose latch term fell from 0.37 C to 0.15 C a reading at the worst point of the trim rows (model runs of the run named below). The budget in ``doc/datasheet.md`` follows.
   * - B6
     - With the drawn bias and sensor, ``vs_drift`` fails at typical as well, at -40 C and at 27 C.
     - medium
     - Open, in ``signoff/pending``.
     - Not built: ``drawn_bias_sensor_rows``; CI runs the channel on the schematic bias and sensor.
   * - 22
     - The comparator's threshold moves with the supply part by part (up to 1 LSB from 1.08 to 1.32 V), and the model took the latch's offset at 1.2 V only.
     - medium
     - The model's latch deck searches the offset at 1.08, 1.2 and 1.32 V for every part, at -40 and 125 C, with the shift taken as linear in temperature to hold the CPU time of a part.
     - ``signoff sim signoff/dartherm.toml offset --corner tt --samples 30 --at vdd=1.08,1.32``: -0.83 to +0.95 mV at 1.08 V, -0.80 to +1.04 mV at 1.32 V, a shift of -62.8 to +155.7 uV per part. ``signoff sim benches/runs.toml agreement --corner fast_low`` (ff, 1.08 V, 125 C): transistor code 772 and fractional 773.16 against the model's 773 and 773.05. The nominal part still sits 0.2 to 1.2 LSB below its fractional code at 125 C in the channel, an offset that the static block decks do not show; its cause is open.
   * - 23
     - VS fell 51 to 78 uV between the MSB decision and the end of a conversion, because the kick of VG at the step settled over microseconds through NBIAS.
     - medium
     - VG is driven by a pMOS follower (XMP) from a level-shifted copy of the old VG node, so a kick returns within about 0.1 us, and the comparator's PBIAS is a diode of its own fed from NBIAS, so the preamp tail's kick stays off the core. The model adds the step's settling at each decision time from ``benches/model/settling.sp``. The agreement and trim benches print fractional differences.
     - The project's row ``vs_drift`` (0.1 LSB) on the agreement bench at every corner at -40 and 125 C; it misses at slow and -40 C and stands in ``signoff/pending``. ``signoff sim benches/runs.toml step_kick --corner tt`` reads -3.0 uV against -44 uV before. ``model_fractional_error_lsb`` and ``search_fractional_error_lsb`` in the results of the same run.
   * - 24
     - The channel draws 96 uA at fast, 125 C, always, and a supply that comes up after ``rst_n`` gives sums on a starting bias.
     - medium
     - Power-down through EN and ``enable``; the datasheet gives the current at every corner and the reset rule (VDD in range 20 us or more before ``rst_n`` or ``enable`` rises).
     - The project's rows ``powerdown_current`` and ``wakeup_settle``; ``signoff sim benches/runs.toml channel_corner --corner slow,fast,fast_low`` for the running current (33.9, 86.5 and 84.8 uA); ``signoff sim benches/runs.toml channel_ramp --corner tt --at supply_delay=10u``, with the supply in range 9.7 us after ``rst_n``: the first conversion reads fractional code 590.26 against 591.50 with the supply in range before reset (the same deck without the delay), 1.24 LSB low, which is why the datasheet gives the reset rule.
   * - 25
     - Documents gave different figures for the same run.
     - low
     - Every table of results is written by ``dartherm/results.py`` from the values of one whole run, committed in ``doc/results/`` with the name of the run.
     - ``tests/test_results.py``, which also fails when a document's table differs from what the script writes.
   * - 26
     - The comparator's open row was not a tool fault: dt_bias had no layout.
     - low
     - dt_bias is drawn, and ``comparator.toml`` gives it its layout, so ``decision_time`` is judged on drawn netlists.
     - The comparator configuration's ``decision_time`` row (results table below).
   * - 27
     - The decision figure was the clock's placement (100 ns) plus the regeneration, so it could not show the preamp's recovery.
     - low
     - The decision bench fires the latch at 20 to 140 ns after the step in 20 ns steps, both polarities, and prints the earliest delay from which every later one decides correctly, plus the regeneration. A bench in which no delay decides prints 1000 ns.
     - The ``decision_time`` rows (85.4, 87.4 and 65.0 ns at tt, slow and fast from ``signoff sim signoff/dartherm.toml decision --corner tt,slow,fast``; results tables below).
   * - 29
     - With ``run`` high, a low ``enable`` in the middle of a sum left conversions going on a dead and then a starting bias.
     - high
     - ``enable`` low returns the logic to idle from any phase at the next edge, clears the partial sum, suppresses ``code_valid`` and ``sum_valid``, lowers ``bias_en``, and the settle count runs again after it rises.
     - Cases of the logic bench: ``enable`` low mid-sum, mid-conversion, for one cycle, in test mode and within the settle count, each followed by a sum of nine fresh codes, and two random runs that toggle ``enable``; the reset test with a power-down; the flow run again (``logic_bench``, ``logic_reset``, ``flow_*`` rows).
   * - 32
     - A 12 by 9 rotation of the unit devices leaves the units' column centroids between 3.25 and 4.75.
     - low
     - Rows 9 to 11 place units 0 to 2 in columns 0, 4 and 8, units 3 to 5 in columns 1, 5 and 6, and units 6 to 8 in columns 2, 3 and 7.
     - ``tests/test_layout.py`` computes each unit's centroid from the devices that ``layout/dt_sensor.py`` places (every one at the grid's centre) and shows that the old rows 9 to 11 would leave 9.9 um of offset.

Results of the run
------------------

The figures that the table refers to come from one whole run of every configuration.

.. results: dartherm

Written by dartherm/results.py from .ci/run in a fresh clone of commit 3430b1f with ../shared beside it and an empty HOME, 58 minutes on 8 cores (3468 s, two single-core runs outside CI alongside for part of it)

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - figure
     - worst at
     - status
     - source
   * - trim_error_m40c_1v08
     - -2 to 2 C, 3 sigma of 25
     - -1.401 to 1.492 C
     - fast, 3sigma of 25 samples
     - met
     - model
   * - trim_error_m40c_1v32
     - -2 to 2 C, 3 sigma of 25
     - -1.2 to 1.209 C
     - fast, 3sigma of 25 samples
     - met
     - model
   * - trim_error_0c_1v08
     - -2 to 2 C, 3 sigma of 25
     - -1.235 to 1.335 C
     - fast, 3sigma of 25 samples
     - met
     - model
   * - trim_error_0c_1v32
     - -2 to 2 C, 3 sigma of 25
     - -1.18 to 1.134 C
     - slow, 3sigma of 25 samples
     - met
     - model
   * - trim_error_60c_1v08
     - -2 to 2 C, 3 sigma of 25
     - -1.448 to 1.093 C
     - tt, 3sigma of 25 samples
     - met
     - model
   * - trim_error_60c_1v32
     - -2 to 2 C, 3 sigma of 25
     - -1 to 1.221 C
     - tt, 3sigma of 25 samples
     - met
     - model
   * - trim_error_125c_1v08
     - -2 to 2 C, 3 sigma of 25
     - -1.698 to 1.385 C
     - slow, 3sigma of 25 samples
     - met
     - model
   * - trim_error_125c_1v32
     - -2 to 2 C, 3 sigma of 25
     - -0.9659 to 1.041 C
     - fast, 3sigma of 25 samples
     - met
     - model
   * - one_point_error_m40c
     - -1 to 1 C, 3 sigma of 25
     - -1.513 to 1.914 C
     - fast, 3sigma of 25 samples
     - missed, stretch, gates nothing
     - model
   * - one_point_error_125c
     - -1 to 1 C, 3 sigma of 25
     - -2.138 to 1.567 C
     - tt, 3sigma of 25 samples
     - missed, stretch, gates nothing
     - model
   * - preamp_noise
     - 80 uV or less
     - 67.08 to 68.8 uV
     - fast temp=125
     - met
     - schematic netlists
   * - preamp_noise_stretch
     - 50 uV or less
     - 67.08 to 68.8 uV
     - fast temp=125
     - missed, stretch, gates nothing
     - schematic netlists
   * - decision_time
     - 150 ns or less
     - 65.01 to 87.43 ns
     - slow
     - met
     - schematic netlists
   * - ratio_error
     - -1 to 1 %, 3 sigma of 30
     - -0.7666 to 0.6647 %
     - slow temp=-40, 3sigma of 30 samples
     - met
     - schematic netlists
   * - bias_startup
     - 20 us or less
     - 7.669 to 11.98 us
     - slow temp=-40
     - met
     - schematic netlists
   * - conversion_typical
     - -2 to 2 LSB
     - -0.01286 LSB
     - tt
     - met
     - schematic netlists
   * - supply_current
     - 50 uA or less
     - 48.82 uA
     - tt
     - met
     - schematic netlists
   * - supply_droop
     - -1 to 1 LSB
     - -0.1876 LSB
     - tt
     - met
     - schematic netlists
   * - model_agreement
     - -2 to 2 LSB
     - -1 to 1 LSB
     - tt temp=-40
     - met
     - model against the channel
   * - trim_search
     - -1 to 1 LSB
     - 0 LSB
     - tt temp=30 vdd=1.2
     - met
     - channel, test mode
   * - logic_bench
     - 0 or less
     - 0
     - tt
     - met
     - RTL in Icarus
   * - logic_reset
     - 0 or less
     - 0
     - tt
     - met
     - RTL in Icarus
   * - flow_setup
     - 0 ns or more
     - 48.56 ns
     - tt
     - met
     - OpenROAD flow
   * - flow_hold
     - 0 ns or more
     - 0.1158 ns
     - tt
     - met
     - OpenROAD flow
   * - flow_route
     - 0 or less
     - 0
     - tt
     - met
     - OpenROAD flow
   * - comparator_offset
     - -22 to 38 mV
     - -1.266 to 1.452 mV
     - tt sample 6
     - met
     - schematic netlists
   * - hold_supply_step
     - -1 to 1 LSB
     - -0.4926 LSB
     - tt
     - met
     - schematic netlists
   * - dac_missing_codes
     - 0.5 LSB or more
     - 1 LSB
     - tt
     - met
     - model
   * - powerdown_current
     - 0.1 uA or less
     - 0.02216 uA
     - tt
     - met
     - schematic netlists
   * - wakeup_settle
     - 20 us or less
     - 7.708 to 11.66 us
     - slow temp=-40
     - met
     - schematic netlists
   * - vs_drift
     - -0.1 to 0.1 LSB
     - -0.1085 to 0.0522 LSB
     - slow temp=-40
     - missed
     - model against the channel

.. end results

.. results: comparator

Written by dartherm/results.py from .ci/run in a fresh clone of commit 3430b1f with ../shared beside it and an empty HOME, 58 minutes on 8 cores (3468 s, two single-core runs outside CI alongside for part of it)

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - figure
     - worst at
     - status
     - source
   * - decision_time
     - 150 ns or less
     - 65.01 to 87.43 ns
     - slow
     - met
     - layout netlists

.. end results

.. results: bias

Written by dartherm/results.py from .ci/run in a fresh clone of commit 3430b1f with ../shared beside it and an empty HOME, 58 minutes on 8 cores (3468 s, two single-core runs outside CI alongside for part of it)

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - figure
     - worst at
     - status
     - source
   * - bias_startup
     - 20 us or less
     - 8.556 to 12.86 us
     - slow temp=-40
     - met
     - layout netlists

.. end results

.. results: sensor

Written by dartherm/results.py from .ci/run in a fresh clone of commit 3430b1f with ../shared beside it and an empty HOME, 58 minutes on 8 cores (3468 s, two single-core runs outside CI alongside for part of it)

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - figure
     - worst at
     - status
     - source
   * - ratio_error
     - -1 to 1 %, 3 sigma of 30
     - -0.6055 to 0.5622 %
     - tt temp=-40, 3sigma of 30 samples
     - met
     - layout netlists

.. end results

# krelog

krelog is an 8-bit logarithmic ADC hard macro in SKY130 for on-die power telemetry. It converts a
current-sense voltage from 8 mV to 0.8 V into the code N = 256 + ln(Uin/Uref)/ln(alpha), with Uref = 0.8 V and
alpha = 1.0182, so each code is a fixed 1.8 % step of the input across 40 dB. A conversion takes twelve cycles
of a 10 MHz clock. The supply is 1.7 V to 1.9 V and the temperature range is -40 C to 105 C.

The converter uses recurrent variable-base conversion. Two storage capacitors hold a running value that starts
at Uref. On each of eight trials a follower copies the holder onto the other capacitor with a ratio capacitor
riding on it, the ratio capacitor's bottom plate is then grounded, and the target becomes the holder times
alpha^-w (w = 128, 64, ... 1). A preamp and a StrongARM latch compare the candidate with the sampled input and
keep it while it stays above. A half-unit share before the first trial centres the quantisation error, so the
code is floor(N + 1/2).

## Block diagram

```
            VREF                                   CLK  RST_N  PD  START
             |                                      |     |    |    |
   VIN --[sampler]--VS--+                        +--------------------------+
                        |                        | krelog_seq (RTL)         |--> CODE[7:0] DONE READY
        +---------------+-----------+            | krelog_phases (RTL)      |
        |  krelog_cell              |            +--------------------------+
        |  A, B: Cs = 54.0 units    |               ^ DP DN Q     | GO, enables  ^ D3 ... D9
        |  Cr: 494 117 42 18 8 1/3  |<--gates-- [krelog_drivers: delay line and gate buffers]
        |      4 2 1 units, 53 fF   |
        +----FIN--------F-----------+
              |         ^
              +-[krelog_follower]<--VNEG--[krelog_negrail]<-- pump phases
                        |               [krelog_bias] --> VBP VBN
                 F --[krelog_preamp]--[krelog_latch]--> DP DN Q
                 VS ----^
```

| Block | Source | Function |
| --- | --- | --- |
| krelog_sampler | xschem | Bottom-plate sampler with 2 pF hold capacitor and edge shaping |
| krelog_cell | xschem | Storage and ratio capacitors, copy, reset, share and follower-input switches |
| krelog_follower | xschem | Two-stage Miller follower, LVT PMOS input, auto-zero through a nulling pair, 2.7 kOhm across the 8.4 kOhm nulling resistor while no copy switch is closed |
| krelog_preamp | xschem | Three-stage LVT PMOS-input preamp with output offset storage, its stages equalized from the copy until 28 ns after it |
| krelog_latch | xschem | StrongARM latch with return-to-zero outputs and an SR stage |
| krelog_bias | xschem | Beta-multiplier bias with start-up and power-down |
| krelog_negrail | xschem | Charge pump into a deep rail and a flipped follower that holds the follower's sinking rail VNEG near -0.55 V |
| krelog_drivers | xschem | Delay line of six taps and the gate buffer of every switch |
| krelog_analog | SPICE | Analog top of the blocks above |
| krelog_seq, krelog_phases | SystemVerilog | Conversion and wake-up sequencer, and the decoder of switch phases |

The schematics of the cell, drivers, follower, negative rail, preamp and sampler are drawn by the scripts in
`tools/` and checked against them by `make schematics-check`.

## Results

Every figure below is on the schematic (the cell's capacitor array is drawn, but no figure includes its
extraction). Unless a row says "hand run", it comes from one run of `.ci/run` on a clean clone of commit 1ba559b
(22 December 2026, 42 minutes of wall time on eight cores, HOME empty, SIGNOFF OPEN). The table lists every row
of the specification and the project's own rows and design targets, and the reasons for each open row are in
`signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | State |
| --- | --- | --- | --- | --- | --- |
| telemetry_tt, telemetry: code error, 16 levels 200 mV to 0.8 V | 1.5 LSB | 1.00 | 1.00 | 1.14 | met |
| telemetry_mismatch: the same, 8 fixed-seed samples at tt | 1.5 LSB | 1.00 in every sample | | | met |
| injection: worst trial error at 8 mV, 80 mV, 0.8 V | 0.25 LSB | 0.73 | 0.91 | 1.13 | open, three attempts recorded |
| follower_stability: worst phase margin | 60 deg min | 68.6 | 62.5 | 66.2 | met |
| bias_startup: start-up after PD release or supply ramp | 500 ns | 170 | 173 | 163 | met |
| follower_headroom: tail Vsd above Vdsat at 0.8 V | 50 mV min | 307 | 59 | 554 | met |
| preamp_headroom | 50 mV min | 325 | 100 | 549 | met |
| parked: VDDA current, PD high, clock stopped, worst supply pairing | 1 uA | 0.010 | 0.006 | 0.974 | met |
| wake_up: PD release to the first valid conversion (8 mV and 0.5 V) | 2 us | 1.76 | 1.76 | 1.76 | met |
| running: active current at 10 MHz, worse of 0.17 V and 0.8 V, DONE to DONE | 400 uA | 360.5 | | | met |
| wide_range, wide_range_step: model, 8 mV to 0.8 V | 2.0, 0.5 LSB | 10.5, 5.3 | | | open, hand run on the first cut |
| model_agreement: model against transistor codes | 1 LSB | 2 | | | open, hand run on the first cut |
| sequencer_bench: failures of the self-checking bench | 0 | 0 | | | met |
| sequencer_reset: unknown outputs after reset | 0 | 0 | | | met |
| sequencer_route: routing and DRC violations | 0 | 0 | | | met |
| sequencer_setup, sequencer_hold: slack at slow and fast corners, 5 % derate | 0 ns min | 0.000, 0.103 | | | met |
| wide_range_offset (stretch): untrimmed offset at 8 mV, 3 sigma | 2 LSB | about 12 | | | printed, hand run on the first cut |
| wide_range_stretch (stretch): model at tt | 1 LSB | 10.5 | | | printed, hand run on the first cut |
| window_codes (project row): levels just above the first candidates of trials 1 to 3 | 1.5 LSB | 1.68 | 1.74 | 2.07 | open, three attempts recorded |
| swing_decisions (project row): wrong decisions of 24 after F comes down from a holder | 0 | 3 | 3 | 6 | open, three attempts recorded |
| negrail_device_v (project row): largest voltage across a 1.8 V device of the rail | 1.95 V | 1.88 | 1.78 | 2.00 | open at ff_hot |
| rail_top (project row): VNEG's highest after the first auto-zero | -0.3 V max | -0.55 | -0.63 | -0.46 | met |
| copy_settle (project target): copy into the trial-2 load from a tenth of the level | 38 ns | 39.7 | 45.8 | 27.0 | open |
| follower_gain_8mv (project target): loop gain at 8 mV output | 60 dB min | 56.4 | 57.0 | 32.3 | open |
| sampler_pedestal (project target): pedestal at 8 mV, worst supply pairing | 0.2 LSB | 0.07 | 0.24 | 0.17 | open |
| holder_droop (design target): holders at 8 mV over 900 ns, input stepped after sampling | 0.2 LSB | 0.03 | 0.01 | 0.40 | open at ff_hot |
| trial_error (project target): one trial at 8 mV, 80 mV, 0.8 V | 0.2 LSB | 0.73 | 0.91 | 1.13 | open |
| code_above_range, code_below_range: codes at 0.9 V and 5 mV | 255, 0 | 255, 0 | 255, 0 | 255, 0 | met |
| latch_resolve (design target): latch decision on 1 mV | 3 ns | 0.74 | 0.97 | 0.62 | met |
| comparator_decisions (design target): wrong decisions on the comparator bench | 0 | 4 | 4 | 4 | open |
| pump_rail (project target): settled VNEG with the follower as load | -0.25 V max | -0.55 | -0.63 | -0.48 | met |
| rail_floor (project target): VNEG's lowest | -1.0 V min | -0.57 | -0.65 | -0.53 | met |
| pump_window_start, pump_window_end (project targets): transfer after the rising edge | 5, 20 ns | 7.3, 13.8 | 9.8, 19.2 | 6.1, 11.8 | met |
| pump_current (project target): pump current over its load | 1.5 | 1.52 | 1.62 | 1.49 | open at tt and ss_cold |
| rail_drift (project target): F's movement at 8 mV from the rail's drift over a conversion | 7 uV | 0.01 | 0.02 | 0.28 | met |
| rail_fall (project target): F's movement at 8 mV within 10 ns of the falling edge | 7 uV | 4.5 | 9.4 | 73.8 | open at ss_cold and ff_hot |
| line_length (design target): GO to the last tap of the delay line | 30 ns | 9.0 | 13.7 | 6.7 | met |

The sixteen codes at tt are 179, 184, 189, 194, 199, 205, 210, 215, 220, 225, 231, 236, 241, 246, 251 and 255
for levels spaced evenly in log from 200 mV to 0.8 V, against 179, 184, 189, 195, 200, 205, 210, 215, 220, 225,
230, 236, 241, 246, 251 and 255 from the ideal law. The worst error is the -1 LSB of the saturated code at
0.8 V. The telemetry figures hold at these sixteen levels: at ss_cold the codes sit up to one code high, so a
level just above a code transition reads close to the limit. The storage trim is centred between tt and ss_cold
(note copy-switches-near-0v8-at-ss-cold and review DR-38). Each mismatch sample prints the sum of its sixteen
held values, read before the end-of-conversion clear, and these sums spread from 7006 mV to 7040 mV over the
eight samples. At 8 mV the wake bench's codes are 0 at tt and ff_hot and 1 at ss_cold (ideal 1), in the first
conversion after the release as in the later ones.

The window bench converts seventeen levels back to back. Its codes, against the ideal law's:

| Level (mV) | Placed | Ideal | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| 449.18 | trial 3 from the top, +0.5 % | 224 | 224 | 224 | 224 |
| 800.00 | top of the range | 255 | 255 | 255 | 255 |
| 79.41 | trial 1, +0.5 % | 128 | 127 | 127 | 127 |
| 455.88 | trial 3 from the top, +2 % | 225 | 225 | 225 | 225 |
| 80.59 | trial 1, +2 % | 129 | 128 | 127 | 127 |
| 469.29 | trial 3 from the top, +5 % | 226 | 226 | 227 | 226 |
| 82.96 | trial 1, +5 % | 130 | 129 | 131 | 129 |
| 247.71 | code 191 | 191 | 191 | 192 | 191 |
| 252.61 | trial 2 from the top, +0.5 %, after code 191 | 192 | 192 | 193 | 191 |
| 247.71 | code 191 | 191 | 191 | 192 | 191 |
| 256.39 | trial 2 from the top, +2 %, after code 191 | 193 | 193 | 193 | 192 |
| 263.93 | trial 2 from the top, +5 % | 195 | 194 | 195 | 194 |
| 24.62 | code 63 | 63 | 62 | 63 | 62 |
| 25.18 | trial 2 after a trial-1 keep, +0.5 %, after code 63 | 64 | 63 | 64 | 63 |
| 24.62 | code 63 | 63 | 62 | 63 | 62 |
| 25.56 | trial 2 after a trial-1 keep, +2 %, after code 63 | 65 | 64 | 65 | 63 |
| 26.31 | trial 2 after a trial-1 keep, +5 % | 67 | 65 | 67 | 65 |

The candidates come from the cell's charge in its schematic netlist (`tools/window_levels.py`, which writes the
deck's input source). Trial 1 still keeps its candidate with the input 2 % above it, because F reaches the
candidate late after the share (note decisions-after-a-large-swing).

One sixteen-level run took 511 CPU seconds at tt (398,581 iterations, 103,593 time points), 556 at ss_cold
(404,781 iterations, 103,962 time points) and 503 at ff_hot (388,232 iterations, 100,859 time points), and the
eight mismatch samples 508 to 617 seconds, eleven runs sharing the eight cores. A window run took 633, 640 and
589 CPU seconds (418,123, 425,662 and 407,176 iterations), and the running bench 1649 CPU seconds (65,707
iterations, 12,000 time points) on the kit's logic cells, which sets CI's wall time. The design of commit 049a417
took 1860 CPU seconds at tt in a clean-clone run on another machine and 413 on this one, so compare runs by
their time points and iterations, which repeat.

You can run every block's shortest bench at the crossings of the specification's ranges, ss at -40 C and 1.9 V
with the passives low and ff at 105 C and 1.7 V with them high, by `make crossings` (about 4 minutes of wall
time on eight cores). It writes `doc/crossings.md`. In the run of commit bf966b0, an earlier design that had neither the preamp's
equalizers nor the new rail devices and sink reference (the crossings have not been run since), every binding
row held there,
and the three-level speed bench read 1.14 LSB at both crossings. Four design targets that are already open
missed there too (follower_gain_8mv, pump_current, rail_fall and holder_droop), and the sampler's pedestal read
0.44 and 0.89 LSB, which is listed in `signoff/pending`.

The follower's stability, gain and settling figures come from its own bench, in which every case sinks into
its own krelog_negrail driven like the top, runs a real auto-zero first, and copies into the cell's trial-2
load built from the cell's devices. The phase margins come from a multi-tone transient, and only the 1 kHz
loop gain from an AC run, on the rail's mean level. Where this bench differs from the top it says so here. Its
copy cases start with F on a tenth of the level, as on the candidate of a discarded trial 1, and move the input
to the holder as the target is reset, as the top does in trial 2; its copy gate is an ideal edge, so copy_settle
is a design-target figure and not the top's. The negative rail's figures come from
its own bench on the logic's pump phases, with the follower at 8 mV as its load and both copy gates held high,
so the follower's bypass stays closed there while in the top it opens in every copy. The hold bench drives the
cell's switches through the drivers in the state between trials, but F is a source there, so holder_droop is a
design target. The comparator's resolution, offset and current come from its own bench with ideal gate edges and
a source for F. Its decisions after a swing come from the swing bench, which drives F through the follower on its
rail from a holder 10, 3, 1.8 and 1.018 times VS down to a candidate 0.25 LSB on either side of VS, with the
copy gates timing the preamp's equalizers; F carries the cell's open switches but no target while it follows
the holder, which is lighter than the top. Figures marked "hand run"
come from single runs of the benches in `benches/model` by the make targets `model-bench` and `model-agreement`
on the first-cut drivers; they are not part of CI yet.

Two faults are planted by `signoff run` in a copy of the project, and both are caught in the run of 1ba559b.

| Fault | Slip | Row that fails |
| --- | --- | --- |
| bias_kick_gate | the bias start-up device's gate on VSSA | bias_startup |
| pump_from_gated_line | the pump clocked from the delay line's first tap, as in the first cut | rail_top |

## Using it

You need the SKY130 kit under `$PDK_ROOT`, xschem, ngspice with d_cosim, Icarus Verilog, Yosys,
OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3 with numpy and pytest, and `signoff`, the project's sign-off
command. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`.

The figures hold with VIN driven through 1 kOhm and VREF through 50 Ohm, as in the converter bench. A source of
higher impedance must settle the 2 pF sampling capacitor within the sampling phase, cycles 0 to 2 of a conversion.

Convert sixteen levels from 200 mV to 0.8 V once at the typical corner and print the codes (about 16 CPU
minutes):

```
make convert
```

The codes and held values of each level are in `build/signoff/krelog.sim.conv16/spec/conv16/tt/post.log`.

Compare the cost and the decisions of three levels against a reference at a tight charge tolerance (about 4 and
8 CPU minutes, the two runs side by side):

```
make speed
```

Run the tests (unit tests, then `signoff run` on every configuration in `signoff/`, then the pending list):

```
make test
```

## Simulation cost

Every whole-converter row runs in CI, so the cost of one run sets CI's time. Most of that cost is in the switch
drivers and the cell's switches, and each change to them was checked on the `speed` bench: three levels (0.2 V,
0.8 V and 0.45 V, 4.4 us) at tt, against `speed_ref`, the same deck with gear integration and a charge
tolerance of 1e-15. A change is kept when every code equals the reference's and no decision voltage (F - VS at
a rising latch edge, in LSB of its level) moves by more than about 0.03 LSB, because a charge error of 0.05 LSB
at 0.45 V is several LSB at 8 mV.

| Drivers and options | CPU s | Time points | Iterations | Codes | Worst decision change |
| --- | --- | --- | --- | --- | --- |
| First cut, gear | 480 | 26,507 | 104,924 | equal | 0.015 LSB |
| First cut, trapezoidal | 395 | 19,789 | 84,608 | equal | 0.033 LSB |
| First cut, gear with device bypass | 310 | 26,551 | 105,023 | one differs | 0.165 LSB, rejected |
| First cut, reference | 804 | 49,015 | 168,886 | | |
| One delay line, gear | 265 | 24,301 | 88,127 | equal | 0.012 LSB |
| One delay line, trapezoidal | 204 | 18,186 | 70,531 | equal | 0.026 LSB |
| One delay line, reference | 418 | 43,414 | 142,890 | | |
| One delay line and parked attach, trapezoidal (`make speed`, commit 6e89050) | 234 | 18,223 | 70,558 | equal | 0.033 LSB |
| One delay line and parked attach, reference (the same run) | 442 | 43,610 | 143,511 | | |
| Ideal gate buffers and taps, for attribution only | 49 | 14,114 | 52,140 | | |

Each row is one `signoff sim` run at tt on this machine. The time points and iterations repeat exactly, but
the CPU seconds of identical runs differ by up to 10 %, and more when other simulations share the cores (the
`make speed` rows ran beside six others). Leaving out the diffusion resistance of the driver transistors was
also tried and gave no change beyond that spread over three runs of each, so it was not kept.

The drivers now cost about three quarters of a run (the ideal-driver row against the trapezoidal one-delay-line
rows), because their 190 transistors drive the cell's 86 gate lines and a device costs more in the whole
converter than on its own. One sixteen-level run took 938 CPU seconds at tt, 952 at ss_cold and 947 at
ff_hot (`signoff sim`, commit 08418c1, beside five other simulations), against 2739 at tt before, so it still
misses the bound of 15 CPU minutes, and the drivers take about 11 of those minutes against a budget of 6. In the
clean-clone run of commit c204d82, where the eleven sixteen-level runs shared the eight cores with each other,
each took 1141 to 1185 CPU seconds and 90,890 to 94,502 time points, and the whole run took 40 minutes of wall
time. With the pump and its deep rail in the top (clean-clone run of commit b54a5f7), each took 1317 to 1402
CPU seconds and 101,244 to 107,678 time points, about 15 % more, and the whole run took 46 minutes.

## Documents

- `doc/design_review.rst` holds the review of the plan, with the bench or run that covers each finding.
- `doc/notes/` holds one short note for each design failure met so far, with its cause and fix.
- `doc/crossings.md` holds the table that `make crossings` writes, with the commit and date of its run.
- `layout/` holds the Magic script that draws the cell's capacitor array, the first part of the drawn core; its
  switches, LVS and extraction are not built yet.

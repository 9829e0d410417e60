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
        |  A, B: Cs = 53.75 units   |               ^ DP DN Q     | enables  ^ delay taps
        |  Cr: 494 117 42 18 8 1/3  |<--gates-- [krelog_drivers: taps and gate buffers]
        |      4 2 1 units, 53 fF   |
        +----FIN--------F-----------+
              |         ^
              +-[krelog_follower]       [krelog_bias] --> VBP VBN
                        |
                 F --[krelog_preamp]--[krelog_latch]--> DP DN Q
                 VS ----^
```

| Block | Source | Function |
| --- | --- | --- |
| krelog_sampler | xschem | Bottom-plate sampler with 2 pF hold capacitor and edge shaping |
| krelog_cell | xschem | Storage and ratio capacitors, copy, reset, share and follower-input switches |
| krelog_follower | xschem | Two-stage Miller follower, LVT PMOS input, auto-zero through a nulling pair |
| krelog_preamp | xschem | Three-stage LVT PMOS-input preamp with output offset storage |
| krelog_latch | xschem | StrongARM latch with return-to-zero outputs and an SR stage |
| krelog_bias | xschem | Beta-multiplier bias with start-up and power-down |
| krelog_negrail | xschem | Charge pump for the follower's sinking rail (not yet used in the top) |
| krelog_drivers | xschem | Delay taps and gate buffers of every switch |
| krelog_analog | SPICE | Analog top of the blocks above |
| krelog_seq, krelog_phases | SystemVerilog | Conversion and wake-up sequencer, and the decoder of switch phases |

The schematics of the cell, drivers, follower, negative rail, preamp and sampler are drawn by the scripts in
`tools/` and checked against them by `make schematics-check`.

## Results

RESULTS_TABLE

## Using it

You need the SKY130 kit under `$PDK_ROOT`, xschem, ngspice with d_cosim, Icarus Verilog, Yosys,
OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3 with numpy and pytest, and `signoff`, the project's sign-off
command. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`.

Convert sixteen levels from 200 mV to 0.8 V at the typical corner and print the codes (about 40 CPU minutes):

```
make convert
```

The codes of each level are in `build/signoff/krelog.sim.conv16/spec/conv16/tt/run.log`.

Run the tests (unit tests, then `signoff run` on every configuration in `signoff/`, then the pending list):

```
make test
```

## Documents

- `doc/design_review.rst` holds the review of the plan, with the bench or run that covers each finding.
- `doc/notes/` holds one short note for each design failure met so far, with its cause and fix.

# Crossings

Written by `make crossings` from `signoff sim benches/crossings.toml` on commit bf966b0, 2026-12-21, schematic netlists.
ss_cold_1v9 is ss at -40 C and 1.9 V with resistors and capacitors low; ff_hot_1v7 is ff at 105 C and 1.7 V with them high.
Rows marked stretch are the project's design targets, and crossing_codes is the code error of the speed bench's three levels.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst phase margin of the follower's loops with their real loads | at least 60 | 66.586 | deg | ss_cold_1v9 | 66.586 | 72.676 | met on the schematic |
| bias current within 5 % of its final value after power-down release or supply ramp | at most 500 | 178.13 | ns | ff_hot_1v7 | 158.25 | 178.13 | met on the schematic |
| follower tail Vsd above Vdsat at 0.8 V input | at least 50 | 212.28 | mV | ss_cold_1v9 | 212.28 | 413.61 | met on the schematic |
| preamp tail Vsd above Vdsat at 0.8 V input | at least 50 | 230.26 | mV | ss_cold_1v9 | 230.26 | 425.51 | met on the schematic |
| follower copy from VSSA to 0.05 LSB of 0.8 V into the trial-2 load | at most 38 | 20.214 | ns | ss_cold_1v9 | 13.918 | 20.214 | met on the schematic (stretch) |
| follower loop gain with its output at 8 mV | at least 60 | 33.475 | dB | ff_hot_1v7 | 33.475 | 63.96 | missed on the schematic (stretch) |
| sampler pedestal at 8 mV, worst pairing of VDD and VDDA at 1.7 V and 1.9 V | at most 0.2 | 0.89132 | LSB | ff_hot_1v7 | 0.44367 | 0.89132 | missed on the schematic (stretch) |
| latch decision on 1 mV after its clock, comparator's own bench with ideal gate edges and follower source | at most 3 | 0.78506 | ns | ff_hot_1v7 | 0.73804 | 0.78506 | met on the schematic (stretch) |
| wrong or missing decisions over the comparator bench's steps, ideal gate edges and follower source | at most 0 | 4 |  | ss_cold_1v9 | 2 | 4 | missed on the schematic (stretch) |
| settled rail on the logic's pump phases with the follower at 8 mV as its load | at most -0.25 | -0.46606 | V | ff_hot_1v7 | -0.65646 | -0.46606 | met on the schematic (stretch) |
| highest VNEG from the end of the first auto-zero on, ripple included, so the sink stays saturated | at most -0.3 | -0.4446 | V | ff_hot_1v7 | -0.64371 | -0.4446 | met on the schematic |
| lowest VNEG, so no device sees more than its rated voltage | at least -1 | -0.67473 | V | ss_cold_1v9 | -0.67473 | -0.49761 | met on the schematic (stretch) |
| start of the pump's transfer after the rising edge | at least 5 | 5.454 | ns | ss_cold_1v9 | 5.454 | 11.429 | met on the schematic (stretch) |
| end of the pump's transfer after the rising edge, 30 ns before the falling edge | at most 20 | 17.833 | ns | ff_hot_1v7 | 11.218 | 17.833 | met on the schematic (stretch) |
| pump current from VDDA over the current it carries | at most 1.5 | 1.5088 |  | ff_hot_1v7 | 1.409 | 1.5088 | missed on the schematic (stretch) |
| movement of F at 8 mV from the rail's drift over a conversion after the first auto-zero | at most 7 | 0.50019 | uV | ff_hot_1v7 | 0.029077 | 0.50019 | met on the schematic (stretch) |
| movement of F at 8 mV within 10 ns of the falling edge, where the copy switches open | at most 7 | 27.341 | uV | ff_hot_1v7 | 0.172 | 27.341 | missed on the schematic (stretch) |
| GO to the delay line's last tap, which must pass before the falling edge after a late decision | at most 30 | 16.478 | ns | ff_hot_1v7 | 10.191 | 16.478 | met on the schematic (stretch) |
| holders' movement at 8 mV over 900 ns with the input stepped to 0.8 V after sampling, F held by a source | at most 0.2 | 0.2648 | LSB | ff_hot_1v7 | 0.06816 | 0.2648 | missed on the schematic (stretch) |
| code error of the three levels of the speed bench (0.2 V, 0.8 V, 0.45 V) | at most 1.5 | 1.1389 | LSB | ss_cold_1v9 | 1.1389 | 1.1389 | met on the schematic (stretch) |

Design review
=============

Before design work the plan was reviewed against the requirements alone, by working concrete cases through it by
hand. The table keeps each finding, its severity, the
fix that the design carries (or the reason there is none) and the bench or run that covers it. Findings DR-10
onwards came from a second reading of the plan and from the first simulations of the whole converter.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - 200 mV input, trial 2 after a discard: a minimum copy switch of 3 to 10 kOhm charges Cs plus Cr_64
       (9 pF) with a 27 to 90 ns time constant, so the candidate lands 4 to 10 LSB low.
     - fatal
     - Wide copy switch (NMOS and PMOS 10 um) beside a last switch that opens later; trial 1 copies only the
       half step because B and Cr_128 load from VREF.
     - conv16 (every corner), follower_loop ``copy_settle_ns`` goal
   * - DR-2
     - 9 mV input at ff_hot: a sinking output device at 8 to 14 mV is in triode, the follower's unity-gain
       frequency falls to 6 to 10 MHz and trial 5 is 3.9 LSB short.
     - fatal
     - Targets are reset to VSSA and the follower output is reset before it follows, so it only sources.
       The sink into a negative rail is not in the analog top yet: krelog_negrail does not hold its load and
       the follower sinks into VSSA. Open.
     - follower_loop ``gain_db_8mv`` goal, negrail bench, wide_range (pending)
   * - DR-3
     - Near 80 mV the trial-1 share moves the follower output by 0.72 V, which must land within 0.48 mV
       before the latch edge.
     - serious
     - Copy and follow are budgeted separately, both starting from VSSA; GBW at least 40 MHz and slew at
       least 60 V/us at ss_cold.
     - follower_loop ``gbw_mhz`` and ``slew_vus``; conv16
   * - DR-4
     - A decision skew that centres the error at 200 mV is 12.5 LSB at 8 mV.
     - fatal
     - Centring by ratio: A shares once with half a unit before trial 1, so D = floor(N + 1/2). The decision
       offset is designed to zero.
     - seq_bench (code law on the model), conv16
   * - DR-5
     - 8 mV input: the bottom-plate switch leaves 1.2 to 1.9 LSB of pedestal, depending on VDD.
     - serious
     - Dummy on the plate side and shaped gate edges inside the sampler; pedestal goal at 0.2 LSB with VDD and
       VDDA at 1.7 V and 1.9 V in every pairing.
     - sampler ``pedestal_lsb_8mv`` goal
   * - DR-6
     - PD raised and the clock stopped within 2 cycles: the synchroniser never sees PD and a stale conversion
       completes on wake.
     - serious
     - PD asserts asynchronously, parks every switch and voids the conversion; it releases through the
       synchroniser and a 4-cycle wait.
     - seq_bench (PD in each of the 12 cycles, clock stopped 0 to 2 cycles later, 20 ns pulse), wake (pending)
   * - DR-7
     - A constant 0.25 LSB of switch charge per trial at 8 mV gives a 0.53 LSB step error near 10.5 mV.
     - minor
     - Project goal of 0.2 LSB per trial beside the specification's 0.25 LSB row.
     - inject goal and injection row (pending)
   * - DR-8
     - 0.79 V input, every trial discarded: the follower input's charge shifts the holder on each discard.
     - minor
     - Minimum input switches and a short FIN node; the follower's input pair is 10 um wide with its body on the
       tail. See DR-12 for the part of this that the first cut missed.
     - conv16, inject (pending)
   * - DR-9
     - At 8 mV kT/C alone is 0.6 to 0.7 LSB rms and the untrimmed offset is about 15 LSB at 3 sigma.
     - minor
     - Noise is to be estimated from .noise and reported; the offset row is a stretch row until the trimmed
       differential input.
     - offset (stretch, pending)
   * - DR-10
     - ss_cold, a decision below 1 mV: the latch resolves late, and a reset timed from the clock would clear
       the capacitor that the late decision keeps.
     - serious
     - The reset of the next target, its copy and every steered switch start from the resolved decision (DP or
       DN), not from the clock, through the delay taps of the drivers. A late decision shortens the copy but
       never resets a kept candidate. The flow bounds DP and DN to the live outputs at 1.5 ns (slow corner).
     - seq_flow (max-delay constraint), conv16 at every corner (pending beyond tt)
   * - DR-11
     - Trial 8 near 8 mV: the wide copy switch leaves about 5 fC on the target, and a minimum switch of
       3 kOhm drains it far too slowly in the 2 ns planned between the two openings.
     - serious
     - The wide switch carries half-size dummies, the last switch is 3 um with its own dummies, and it opens
       6 ns after the wide switch.
     - conv16 per-trial errors, inject (pending)
   * - DR-12
     - 200 mV input, a discard: while the follower output is forced to VSSA its input pair is off its
       operating point, so the input switch that closes onto the holder shares the pair's gate charge with it
       (about 2 mV per event with a 40 um pair).
     - serious
     - The follower output is reset only after the input switch has closed on its new node, never during a
       move, and not at all in the copy half (the target's own reset is enough there). The input pair was
       narrowed from 40 um to 10 um, which leaves the follower's tail only 44 mV above Vdsat at ss_cold
       (open).
     - conv16 per-trial holder values, headroom
   * - DR-13
     - The follower's sink bias flows into the negative rail, and a 10 uA pump cannot carry the 30 to 60 uA
       that the output stage needs for its phase margin.
     - serious
     - Not fixed: the pump has cross-coupled switches and 5.8 pF flying capacitors but does not hold the rail
       in the converter, so the follower sinks into VSSA for now.
     - negrail bench, follower_loop (pending)
   * - DR-14
     - PD released with the input at 8 mV: the rail and the bias may be ready only after the first auto-zero
       and offset storage, so the first code is wrong while DONE marks it valid.
     - serious
     - The wake bench converts at 8 mV and at a high level and compares each first code with a later one.
     - wake (pending)
   * - DR-15
     - ff_hot, input stepped from 8 mV to 0.8 V after sampling: leakage of the off sampler switch moves VS.
     - serious
     - The sampler bench measures droop over 900 ns with the input stepped after sampling; the model is to take
       it as a parameter.
     - sampler ``droop_uv``, wide_range (pending)
   * - DR-16
     - 8 mV at tt: the pump carries the whole output-stage bias (80 uA, 117 uA drawn from VDDA), and its P
       phase came from a gated delay line, so it never ran in the converter. The sink into VSSA is in triode
       for every held value below 0.2 V.
     - fatal
     - Not fixed yet. The pump phases left the phase decoder with the K delay line and are to return decoded
       from the clock in every cycle, with the output bias set by the phase margin alone.
     - negrail (stretch row ``pump_rail``), inject and wake at 8 mV (pending)
   * - DR-17
     - 8 mV at tt: the preamp's offset storage ended while F was still 2.3 mV above VS, so about 16 LSB of
       threshold was stored.
     - fatal
     - Not fixed yet: the rail ready before the first auto-zero and offset storage ending after F settles.
     - wake and inject at 8 mV (pending)
   * - DR-18
     - One sixteen-level run cost 45.6 CPU minutes at tt, 80 % of it in the drivers, so five transistor rows
       were left out of CI.
     - serious
     - One delay line of seven single-inverter taps times both halves and never returns near the decision,
       the gate buffers are own transistors at two per gate line, and the benches integrate with the
       trapezoidal rule, checked against a reference at a tight charge tolerance. The drivers remain near
       two thirds of a run's cost because the cell has 86 gate lines.
     - ``make speed`` (three levels against the reference), rusage of every conv16 run, CI wall time
   * - DR-19
     - PD released at 8 mV: an unregulated pump that sits at -0.3 V through its own output resistance cannot
       both start within 220 ns and keep its ripple near 30 mV.
     - fatal
     - Not fixed yet: the rail is to be regulated, or pumped well below -0.3 V and clamped.
     - wake at 8 mV, negrail with the follower as load (pending)
   * - DR-20
     - 8 mV at tt: a pump transfer at the falling edge steps VNEG by 60 mV and leaves 60 to 70 uV on F when
       the last copy switch opens.
     - serious
     - Not fixed yet: transfers are to start at least 5 ns after the rising edge and end at least 30 ns before
       the falling edge.
     - inject at 8 mV (pending)
   * - DR-21
     - A 60 degree margin at 40 MHz into 3.2 pF needs about 40 uA per output device at ss_cold and 59 uA at
       tt, so the pump draws about 86 uA; the run bound held only at tt.
     - minor
     - Pump budget 90 uA and the active current measured on transistors; the run bound is checked at every
       corner.
     - running, rusage of every conv16 run

Design review
=============

Before design work the plan was reviewed against the requirements alone, by working concrete cases through it by
hand. The table keeps each finding, its severity, the
fix that the design carries (or the reason there is none) and the bench or run that covers it. Findings DR-10
onwards came from a second reading of the plan and from the first simulations of the whole converter, and
DR-22 onwards from a review of the first cut at 8 mV, with decks that saved the held nodes and the follower's
internal nodes over whole conversions. DR-38 onwards came from a review of the whole-range work, which
converted levels placed just above the first candidates of the trials and read the schematics for device
voltages and supply pairings.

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
     - Wide copy switch (NMOS and PMOS 10 um, 20 um since DR-35) beside a last switch that opens later; trial
       1 copies only the half step because B and Cr_128 load from VREF.
     - conv16 (every corner), follower_loop ``copy_settle_ns`` goal
   * - DR-2
     - 9 mV input at ff_hot: a sinking output device at 8 to 14 mV is in triode, the follower's unity-gain
       frequency falls to 6 to 10 MHz and trial 5 is 3.9 LSB short.
     - fatal
     - Targets are reset to VSSA. The follower output was reset before it followed, so that it only
       sourced, until the sink moved to VNEG; that reset was removed again (DR-38). The sink returns to VNEG from krelog_negrail, -0.47 to -0.64 V (DR-16, DR-19, DR-22). At ff_hot the
       loop gain at 8 mV is still 32 dB, because the input pair is in triode there (DR-29).
     - follower_loop ``gain_db_8mv`` goal, negrail bench, wake and inject at 8 mV, wide_range (pending)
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
     - The follower output was reset only after the input switch had closed on its new node, never during a
       move, and not at all in the copy half (the target's own reset is enough there); the output reset was
       removed later (DR-38). The input pair was
       narrowed from 40 um to 10 um, which leaves the follower's tail only 44 mV above Vdsat at ss_cold
       (open).
     - conv16 per-trial holder values, headroom
   * - DR-13
     - The follower's sink bias flows into the negative rail, and a 10 uA pump cannot carry the 30 to 60 uA
       that the output stage needs for its phase margin.
     - serious
     - The pump charges a deep rail (about -1.2 V) and a flipped follower holds VNEG near -0.55 V above it,
       so the pump's size sets the start and the deep reservoir takes the ripple (DR-19). It carries the
       follower's 50 uA sink and its own reference and draws 1.37 to 1.46 times that.
     - negrail (rows ``pump_rail`` to ``rail_fall``), follower_loop on the pump's rail
   * - DR-14
     - PD released with the input at 8 mV: the rail and the bias may be ready only after the first auto-zero
       and offset storage, so the first code is wrong while DONE marks it valid.
     - serious
     - The wake bench converts at 8 mV and at a high level and compares each first code with a later one. With
       the rail in the top every first conversion agrees with the later ones, and the first valid one ends
       1.76 us after release at every corner.
     - wake
   * - DR-15
     - ff_hot, input stepped from 8 mV to 0.8 V after sampling: leakage of the off sampler switch moves VS.
     - serious
     - The sampler bench measures VS's droop over 900 ns with the input stepped after sampling, and the hold
       bench the holders' droop over the same window, with the cell's switches held by the drivers as between
       trials. At ff_hot the holders rise by 58 uV (0.40 LSB at 8 mV), from the PMOS junctions and the off
       load switch, and the input step adds nothing (signoff sim, one run a corner). The whole-converter benches
       keep ngspice's default gmin, which puts about 1.8 pA across each reverse-biased junction on a holder, so
       their holders drift faster than this bench's. The sampler's droop figure reads 0.95, 27 and 0.04 LSB
       at tt, ss_cold and ff_hot (clean-clone run of bf966b0). At ss_cold its window starts 20 ns after the
       sampling edge, while VS is still about 3.9 mV from its final level, so that figure holds settling as well
       as droop (open). The model is to take both droops as parameters.
     - sampler ``droop_lsb_8mv``, hold ``droop_lsb_8mv`` (stretch row ``holder_droop``), wide_range (pending)
   * - DR-16
     - 8 mV at tt: the pump carries the whole output-stage bias (80 uA, 117 uA drawn from VDDA), and its P
       phase came from a gated delay line, so it never ran in the converter. The sink into VSSA is in triode
       for every held value below 0.2 V.
     - fatal
     - The phase decoder toggles the pump's phases at every rising edge of the clock, and krelog_negrail is in
       the analog top. The output bias is 50 uA at tt, set by the active current (387 uA at tt with the pump),
       with 0.51 pF of compensation for 64 to 66 degrees into the trial-2 load.
     - negrail driven by the logic's phases with the follower as its load (row ``rail_top``, which the planted
       fault pump_from_gated_line fails by clocking the pump from the delay line's first tap), running,
       inject and wake at 8 mV
   * - DR-17
     - 8 mV at tt: the preamp's offset storage ended while F was still 2.3 mV above VS, so about 16 LSB of
       threshold was stored.
     - fatal
     - The rail is below -0.3 V about 80 ns after release, long before the first auto-zero. F follows VS
       within 0.01 mV for the last 20 ns of offset storage at 8 mV (tt, schematic). A second cause of the
       same threshold error, the input switch's charge on VS after offset storage, is DR-25.
     - wake and inject at 8 mV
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
     - The pump charges a deep rail with a 20 pF reservoir, and an NMOS flipped follower holds VNEG at the
       level where a reference device with its gate on VSSA conducts 50 nA, so the level is set apart from
       the pump's ripple. VNEG is below -0.3 V within 180 ns of release at every corner, and its drift over a
       conversion moves F by less than 0.03 uV (negrail bench, sink sized for 60 uA).
     - negrail rows ``rail_top``, ``rail_drift``; wake at 8 mV
   * - DR-20
     - 8 mV at tt: a pump transfer at the falling edge steps VNEG by 60 mV and leaves 60 to 70 uV on F when
       the last copy switch opens.
     - serious
     - Each plate driver delays its phase through a poly resistor and two capacitor units, so the one transfer
       of a cycle runs 6 to 19 ns after the rising edge at every corner, and the transfer goes into the deep
       rail, not into VNEG. F moves 2.2 to 2.4 uV within 10 ns of the falling edge at tt and ss_cold but
       21.5 uV at ff_hot with the 50 uA sink, against 7 uV (open at ff_hot).
     - negrail rows ``pump_window_start``, ``pump_window_end``, ``rail_fall``; inject at 8 mV
   * - DR-21
     - A 60 degree margin at 40 MHz into 3.2 pF needs about 40 uA per output device at ss_cold and 59 uA at
       tt, so the pump draws about 86 uA; the run bound held only at tt.
     - minor
     - Pump budget 90 uA and the active current measured on transistors; the run bound is checked at every
       corner.
     - running, rusage of every conv16 run
   * - DR-22
     - Held values below 0.2 V (codes 0 to 179): the output sink into VSSA is in triode (its Vdsat is about
       0.19 V). At 80 mV it carried 43 uA instead of 75 uA, the copy rang to 89.6 mV and stood 2.2 mV low.
     - fatal
     - The sink returns to VNEG, below -0.45 V at every corner, so it keeps at least 0.25 V above Vdsat.
       With the rail the copies into the trial-2 load end within 0.01 mV of the holder at 14 mV (tt).
     - follower_loop cases at 8 mV on the pump's rail, inject
   * - DR-23
     - With the rail below -0.6 V: the follower's park switch from the sink gate to VNEG has its gate on
       VSSA when running, so it conducts and pulls the sink off. The loop gain at 8 mV fell to 10 dB at
       ff_hot with VNEG at -0.9 V.
     - serious
     - The switch is removed. In power-down VBP is parked at VDDA, the sink's bias device stops, and the
       diode discharges the sink gate to VNEG, which the rail returns to VSSA.
     - follower_loop ``gain_db_8mv``, parked
   * - DR-24
     - Copies of a holder near 10 mV (trials 4 to 8): the wide copy switch's charge on the F side kicked F by
       3.5 mV, and the follower rang back through the last switch, so the target stood 0.3 mV high when the
       last switch opened, about +2 LSB a trial.
     - serious
     - Half-size dummies on the F side of the wide switch, and the last switch's dummy trimmed to 1.4 um for
       the charge split at 10 mV. The trials from 14 mV down end within 0.01 mV of the ideal share (tt).
     - inject at 8 mV, conv16
   * - DR-25
     - 8 mV, trials 1 to 3: VS fell by 0.16 to 0.25 mV for good. A preamp alone, with F swung from 8 mV to
       0.8 V and back, moved VS by 5 uV, so kickback was not the cause. The follower's input switch to VS
       opens 3 ns into trial 1, after offset storage, and its channel charge lands on the 2 pF sampling
       capacitor. VS also rises by 0.28 % of F through the preamp's input device, which returns with F.
     - serious
     - The switch to VS is twice the minimum with minimum (half-size) dummies on VS. VS ends within 0.02 mV of
       its sampled value (tt, schematic).
     - inject at 8 mV, wake at 8 mV
   * - DR-26
     - A discarded trial at 8 mV: FIN floats between the two input switches and is kicked to -14 mV by the
       opening switch, and closing onto the holder shares that charge with it (-0.043 mV).
     - minor
     - Not fixed. Doubling the holder's input switches with half-size dummies on both sides moved the trials
       at 8 mV by -0.7 to -1.5 LSB (tt) and was reverted, so the minimum switches stay. With the fixes of DR-31
       to DR-33 in, inject prints a drift of -0.8 LSB at 8 mV (tt, trial 7): read at 1 ns steps, the holder
       drops 0.126 mV when its input switch opens as FIN leaves it in the low half, and gains 0.107 mV back
       when the switch closes again 55 ns later, after the bench's drift window has ended, so the next trial
       starts about 0.13 LSB low. The drift figure takes its end inside that pair.
     - inject ``drift_lsb`` at 8 mV
   * - DR-27
     - The follower_loop bench ran its small-signal cases on an ideal -0.3 V rail with the auto-zero
       capacitors floating, and its copy case loaded 6.2 pF through 4 and 8 um switches. Its phase-wrapped
       figure also hid an unstable auto-zero loop at 0.8 V, ss_cold, where the minimum switch on the stored
       output put a pole near 3 MHz.
     - serious
     - The bench runs each case on its own pump driven like the top, after a real auto-zero, into the cell's
       trial-2 load built from the cell's devices, and reads the margins from a multi-tone transient. It also
       prints the copy's error when the wide switch opens, in steps of 8 mV and of 0.8 V. The auto-zero
       switches are 1 um, which brought that loop to 75 degrees at ss_cold. At 2 um the switch on the stored
       output coupled F onto it, and copies near 10 mV fell 0.25 mV short.
     - follower_stability, copy_settle and follower_gain_8mv
   * - DR-28
     - No sizing reason was given for the output sink's bias or its Vdsat, nor for the rail.
     - minor
     - The schematics carry them: the sink's 50 uA is the pump's load and so part of the active current, its
       compensation holds 60 degrees with it, and its Vdsat sets the rail's top at -0.3 V.
     - review of the schematics
   * - DR-29
     - ff_hot, output at 8 mV: the LVT input pair sits 0.17 V from its drain, inside triode, and the loop gain
       falls to 31 to 33 dB against 68 dB at 0.8 V.
     - minor
     - Not fixed. A lower cascode bias on the folding node raised it only to 44 dB before the fold sinks lost
       their own headroom at ss_cold.
     - follower_loop ``gain_db_8mv`` (goal, pending)
   * - DR-30
     - 0.8 V at ss_cold, trial 2 after a discard: the minimum input switch onto the holder barely conducts
       near 0.8 V, and the charge that the input pair's gate takes while F slews up lifted FIN to 0.97 V.
       The target followed, candidates near 0.8 V were kept, and the code was 248.
     - fatal
     - The NMOS of the holders' input switches is LVT at the minimum size. The copy near 0.8 V at ss_cold is
       still about 4 mV short when the wide switch opens (copy_settle goal).
     - conv16 and inject at ss_cold
   * - DR-31
     - 0.8 V, every trial after a discard: the target reset started at the decision while the follower input
       still sat on the target, so FIN was pulled to ground and its 8 fF took about 3 mV from the holder when
       it closed onto it, 0.2 LSB per trial (inject 1.39 LSB at trial 8, codes one step high at tt).
     - fatal
     - The target reset runs from 5 to 8 ns, after the input switch has opened, and the copy starts at 9 ns;
       the top-plate attachment waits for the reset. A discard now costs 8 fF times (holder - candidate),
       0.145 LSB after trial 1 and less later (note target-reset-under-follower-input).
     - inject, conv16 (every corner)
   * - DR-32
     - 80 mV, trial 1: with only F's load the nulling resistor's zero lay below the follower's crossover and
       left a closed-loop pole near 23 MHz, so F was still 2.2 mV above the candidate at the latch edge.
     - major
     - A switch gated by a slow-rising AND of the copy gates puts 3 kOhm across the nulling resistor while no
       last copy switch is closed (note nulling-zero-in-the-follow-phase).
     - follower_loop ``pm_follow_deg``, conv16
   * - DR-33
     - 80 mV, trial 1: the preamp saturates while F holds the copy far above VS, and its three stages (time
       constants of about 5, 11 and 5 ns) had not recovered 11 ns after F crossed VS, so a candidate 1.1 mV
       below VS was kept. The comparator bench steps its input by at most 20 mV, 50 ns before the edge, and
       could not see this.
     - major
     - Fixed with DR-38: the stages are equalized until 28 ns after the copy.
     - swing, window
   * - DR-34
     - Any level, trial 1 at ss_cold: the follower input moved from VS to A only as trial 1 began, so the
       copy met an F still 0.15 V below B and pulled B down to 0.74 V.
     - major
     - Not fixed; a fix was tried and taken out. Moving the follower input onto A in the low half of cycle
       2 swung F from the input to the holder while the sampler's bottom plate was still open (it closes
       again 25 to 35 ns after the edge), and the preamp's kickback on VS was sampled with it: VS ended
       2.4 mV high at 8 mV, tt, and at ss_cold 8 mV converted to 5, 5 and then 4 after a wake-up. With the
       move back at the start of trial 1, conv16 at ss_cold gives the same sixteen codes as with the early
       move (note follower-input-before-trial-1).
     - conv16 at ss_cold; wake at 8 mV, ss_cold
   * - DR-35
     - 200 mV to 240 mV at ss_cold: near 0.8 V at 1.7 V and -40 C the copy path's transmission gates barely
       conduct, Cr_64's top plate lags its bottom plate and the copy ends with 17 mV on Cr_64; trial 2 lands
       1.9 LSB low and the codes are two steps high.
     - fatal
     - The charge on Cr_64 is the target's lag behind F during the copy's ramp (the wide copy switch's drop),
       which the loop of copy switch, top-plate switch, Cr_64 and plate switch (about 28 kOhm near 0.8 V)
       cannot drain in time (read at 0.2 ns steps); it also carried Cr_64's charge from the conversion
       before. Three attempts were taken out (wider top-plate switches, wider plate switches, LVT PMOS devices
       in the copy path). The fourth stands: the wide copy switch is 20 um with 10 um dummies, which halves
       the lag, and the storage trim takes back its junctions; the copy loop then had 58 degrees at ss_cold,
       so the nulling resistor went from 6.5 to 8.4 kOhm and the bypass from 3 to 2.7 kOhm, which keeps the
       follow loop's resistance. Trial 2 at 0.8 V, ss_cold, is -1.2 LSB after an 80 mV conversion (inject,
       one run), and conv16 reads 1.00, 1.25 and 1.14 LSB at tt, ss_cold and ff_hot (note
       copy-switches-near-0v8-at-ss-cold).
     - conv16 at every corner; follower_loop ``copy_settle_ns`` and ``pm_copy_deg``
   * - DR-36
     - Back-to-back conversions at tt: trial 1 was 1.15 LSB high (31 to 59 LSB at ss_cold), because B started
       its copy at 805.7 mV and Cr_128's plates still differed by 2.7 mV at the share. The load lifted the
       plate that held the last trial-1 candidate through three switches near 0.8 V in series.
       Any level at ss_cold, from one conversion to the next: each ratio capacitor kept its last candidate
       into the next conversion, and the 3 ns target reset emptied Cr_64 only in part, so the charge its copy
       left depended on the conversion before (trial 2 at 0.8 V read -0.89 LSB after an 80 mV conversion and
       -0.30 after a 0.8 V one), and a 5 mV conversion after a 0.9 V one had its candidates 0.6 mV low.
     - serious
     - Cr_128's plates are shorted during the load by an LVT NMOS, and the load switches are NMOS with
       half-size dummies, so both plates rise together and end within 0.03 mV of each other at the share at
       every corner (note ratio-plate-charge-between-conversions).
       In the low half of cycle 11, after the last decision, both storage nodes are reset with every ratio
       capacitor attached and its bottom plate on VSSA, as while parked. On the inject bench at ss_cold trial
       2 at 0.8 V then reads -0.93 and -0.84 LSB in the two cases, and the 5 mV conversion's trials lie
       within 0.12 LSB of the 8 mV conversion's, where they had been up to 6 LSB low (one run each).
     - inject at ss_cold (the conversions after 0.8 V and 0.9 V), code_below_range
   * - DR-37
     - 8 mV at ss_cold after a power-down release: the first conversion reads 4 and the later ones 3 (ideal
       1), so the first valid code comes only 2.96 us after the release. The array starts empty in both, so a
       state that settles after the release differs; the rail still moves about 6 mV during the first
       conversion's trials, and at 8 mV the comparator's threshold differed by more than 11 uV between two
       conversions (a probe deck of the wake run with the 4 um trim).
     - major
     - Fixed with DR-38: with the preamp's equalizers and without the follower output reset the wake bench at
       ss_cold reads 1, 1 and 1 (ideal 1) and the first valid code comes 1.76 us after the release at every
       corner (clean-clone run of commit 1ba559b). Before the wider copy switch the same bench read 5, 5 and 5, and with the 4 um trim 4, 4 and
       5. A probe of the same release at ss_cold (input held at 8 mV, 0.5 ns step limit, VS, F and the
       preamp's nodes saved) read 3 in its first conversion as in its second. In both conversions trials 7 and 8
       discarded candidates 10 uV to 160 uV above VS, while the preamp's output read -40 mV at 10 uV of input,
       so the comparator's threshold after the trials' swings lay 0.13 to 0.3 mV above VS. That threshold, and
       not a state left from the release, puts 8 mV on the edge between codes 3 and 4, where tens of
       microvolts decide the first code.
     - wake at every corner
   * - DR-38
     - Levels just above a first candidate, after F comes down from the holder: at tt 79.8, 81.0 and 83.0 mV
       converted to 127 (ideal 128 to 130), and B kept the trial-1 candidate with VS 3.7 mV above it; at
       ss_cold, after a 0.8 V conversion, 87 mV converted to 127 (ideal 133), 26.5 mV to 63 (ideal 67) and
       255 mV to 191 (ideal 193). The preamp's stages saturated while F stood at the holder, and F itself
       reached the candidate late.
     - fatal
     - Partly fixed. NMOS switches across the three stage outputs hold them equalized from the copy until 28 ns
       after its last switch opens, timed by an RC ramp in the preamp that the copy gates clear (note
       preamp-recovery-after-the-copy). The follower output reset, whose release threw F back up by up to
       0.3 V, was removed with its D13 tap (note follower-output-reset-bounce). The storage trim was then
       centred again (1.45 units), because the comparator no longer kept candidates just below VS at ss_cold,
       which had hidden the cell's low trial-2 candidate there. The window bench reads 1.68, 1.74 and 2.07 LSB
       at tt, ss_cold and ff_hot (3.28 at every corner before) and the swing bench 3, 3 and 6 wrong decisions
       out of 24 (clean-clone run of commit 1ba559b). The wake bench's first code at 8 mV is now the later
       ones' at every corner, so wake_up is met. What is left is F's slew and tail after the share (note
       decisions-after-a-large-swing), with three attempts recorded there.
     - swing (``swing_decisions``), window (``window_codes``), both pending
   * - DR-39
     - After a conversion that ends at 191 the next conversion at 258 mV read 191 at ss_cold (ideal 193): the
       top-plate latch updates only at CLK and d5, so the attachments of trial 8 came back when the clear
       ended at the rising edge, while the load from VREF closed on the same edge, and Cr_64 charged toward
       VREF for 5 to 7.4 ns.
     - serious
     - The clear empties the top-plate latch as PARK does, and in the first load cycle the load closes only at
       d3, after the top plates have opened. The window bench puts 251.8 and 255.6 mV after 247.7 mV (code
       191) and 25.0 and 25.4 mV after 24.6 mV (code 63); at ss_cold 255.6 mV now reads 193 (ideal 193).
     - window at every corner
   * - DR-40
     - Running at 0.8 V (tt, first conversion from READY to DONE): 416.4 uA against 400, while the running
       bench converted 0.17 V alone (391.9 uA).
     - serious
     - The running bench converts 0.17 V and 0.8 V, each over one whole conversion of a back-to-back run from
       DONE to DONE, and running takes the worse. The follower sink's reference into VNEG went from 10 uA to
       2.5 uA, with the sink built from 20 units of the reference diode so the ratio holds at every corner
       (note sink-reference-into-the-rail). The clean-clone run of commit 1ba559b read 360.5 uA at 0.8 V (320.0 uA VDDA,
       15.9 uA drivers, 24.6 uA logic) and 350.8 uA at 0.17 V at tt. A first run of the new bench, before the follower
       output reset was removed (DR-38), read 388.3 uA; the follower sourced about 0.6 mA into that reset for 4 ns
       of every trial (probe at 83 mV), about 16 uA on average by estimate, and the rest of the difference has not
       been attributed.
     - running
   * - DR-41
     - Parked at ff_hot with VDD at 1.7 V and VDDA at 1.9 V: 0.90 uA on VDDA, because the copy-gate NAND of the
       follower's bypass has standard-Vt PMOS on VDDA whose gates the drivers hold at VDD.
     - minor
     - The parked bench runs the corner's own supplies and both unequal pairings, on the kit's logic cells
       because d_cosim runs once per process (note cosim-once-per-process), and parked takes the worst. The
       NAND's PMOS are high-Vt at 0.84 um (note copy-gate-nand-at-unequal-supplies). One run at ff_hot read
       0.784 uA with VDDA at 1.9 V and VDD at 1.7 V; the clean-clone run of commit 1ba559b, with the rail's thick
       devices and the preamp's timer in, read 0.974 uA there (0.911 uA with equal supplies), which is met with
       little margin and not yet attributed.
     - parked
   * - DR-42
     - krelog_negrail put 2.0 to 2.5 V on 1.8 V devices (MI and M7 running, M6 and MN at power-down entry) and
       forward-biased the p-wells of M3 and M4 by 0.4 to 0.6 V at each transfer.
     - serious
     - Partly fixed. MI, M7, MN and M6 are thick-oxide devices, with MN 16/1 so that the rail still starts
       before the first auto-zero at ss_cold, and a thick cascode sits above MR (note negrail-device-voltages).
       The negrail bench prints the largest voltage across any two terminals of every 1.8 V device, running and
       at power-down entry and release: 1.88, 1.78 and 2.00 V at tt, ss_cold and ff_hot, where M1 to M4 see the
       two flying nodes. A 6 um plate pull-down with a keeper on its NOR gave 1.94 V at ff_hot in a patched
       netlist, but stretched the transfer past 20 ns at ss_cold. The p-well junctions of the pump switches are still forward-biased by 0.8 to 1.1 V at release
       and entry.
     - negrail (``negrail_device_v``)
   * - DR-43
     - Nothing in the schematics said that an NMOS with its body on VNEG or VDEEP needs an isolated p-well in
       a deep n-well, or that the negrail's MiM capacitors exceed the kit's 30 um cell.
     - minor
     - A note beside each such device and capacitor in krelog_follower and krelog_negrail.
     - reading of the schematics
   * - DR-44
     - CPU seconds alone did not compare between machines: a clean-clone CI run on another machine of the same
       kind took 459 s per conv16 at tt against 1860 s in the README.
     - minor
     - The README gives iterations and time points beside every CPU figure and names the run that made it.
     - README
   * - DR-45
     - Drawn array: met4 top-plate tracks add about 0.5 pF per holder and ratio top plate; extracted, trial
       weights read 11 to 23 % low, failing telemetry.
     - serious
     - Open: reset unit counts from extraction.
     - hand run at tt

Design review
=============

The design review read the plan before any design work and then the design as it grew, in six rounds.
Each finding came with a worked failing case, and no limit was eased. The tables follow the review's
rounds, ids and order. For each finding they give the fix as built and the bench row, test or run that
covers it. Benches and rows are those of ``signoff/hutch.toml``, judged at tt, ss and ff unless the row
says otherwise, and runs made by hand outside CI are named as such. "Not covered yet" says what is
missing, with its entry in ``signoff/pending`` where it has one.

Two benches carry most of the rows below. Bench ``blocks`` (``python3 benches/loop.py --blocks``) runs
the oscillator over its 16 bands with its real loads, the detector and pump over the control window
and the small cells at the corner, fits the real-number models to those runs, and takes the loop's rows
from the models with the real logic. Bench ``loop`` runs the closed loop in two runs (Closed loop).

Before design work
------------------

The first round read the specification, the limits and the plan, and worked each case by hand with the
kit's parameters. O is ordinary operation, L limits, errors and mode changes, and B the budgets.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 27 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - O1
     - serious
     - A 2.30 to 2.60 GHz bank at tt is too narrow. The MIM capacitors move about 11% at their corners,
       so the top falls to 2.49 GHz at ss and the bottom rises to 2.42 GHz at ff.
     - The bank spans 2.241 to 2.678 GHz at tt. Its step is 28 MHz or less in the lower ten bands and
       up to 33 MHz in the top ones (``benches/blocks/vco_sweep.py`` by hand, schematic, Blocks, Oscillator).
     - Rows cover_low, cover_high and band_overlap (bench ``blocks``). No row binds the band step,
       which the bench prints as band_step_max_mhz.
   * - O2
     - serious
     - With the centre tap at vdd, a gate varactor on vtune switches near 1.1 V, so Kvco at 0.4 to
       0.5 V is a small fraction of its average and a lock there has almost no bandwidth.
     - Three varactor sections, AC-coupled through MIM capacitors, with gates biased from a replica,
       so the C-V centres near 0.85 V at every corner.
     - Rows bandwidth_low and bandwidth_high (bench ``blocks``, the linear sampled loop at 2.40, 2.45
       and 2.50 GHz on the bench's own table) and the stretch row kvco.
   * - O3
     - serious
     - A 3 mA tail with Q of 8 to 12 swings the tank so far at ff that the pair sees up to 2.1 V
       between gate and drain, and the varactor oxide more, against 1.95 V.
     - 2.5 mA tail (25 units) and an AC-coupled varactor.
     - Row device_stress (bench ``blocks``), every thin-oxide device of the oscillator, vcobuf, div2q
       and qbuf over a cycle. Not met at ff, where qbuf's output NMOS is a few millivolts over (Design
       failures, Oscillator, second cut).
   * - O4
     - serious
     - A DC-coupled inverter on a tank centred at vdd is below threshold for about a fifth of each
       cycle at ss, so the dividers' clocks are not rail to rail.
     - AC-coupled, resistively self-biased inverters (vcobuf), their input capacitance counted in the
       tank.
     - Rows quad_error and duty (bench ``quad``: vcobuf, div2q and the four qbuf under 30 mismatch
       samples a corner, driven by a tank at or under the oscillator's own swing, Blocks, Quad
       bench), and row lock_count (bench ``loop``), where the transistor divider counts the
       modulator's ratios on the buffered clock.
   * - O5
     - minor
     - Off bank units' drains float, and the swing pulls them below ground, which turns the switch on.
     - Off drains are held near vdd/2 through res_high_po (case 4 of Further cases moved them from
       vdd).
     - Row band_overlap (bench ``blocks``, every band at 0.4, 0.85 and 1.3 V). The bench prints the
       swing as amplitude_v.
   * - O6
     - minor
     - The varactor adds 0.1 to 0.36 pF on vtune against a 1 pF C3, which moves the sampled pole.
     - C3 is 1.75 pF, and 0.25 pF of varactor is counted with it. The models take the varactor's
       load as measured under the swing.
     - Row phase_margin (bench ``blocks``), whose loop takes C3 from the filter fit less the still
       tank's load, plus the load under the swing from the same bench. Row model_phase_step (bench
       ``loop``).
   * - L1
     - serious
     - fb is within 10% of ref, so counting fb by sampling it at ref sees only the alias.
     - An 11-bit counter in the fb domain (``fb_counter``), gated by a synchronised ref window and
       read back by handshake.
     - ``tb/fb_counter_tb.sv`` (``make unit``). Row cold_start (bench ``blocks``), whose search counts
       this way on the models fitted at the corner. The logic bench's cold starts (row logic_bench).
   * - L2
     - serious
     - An MSB-first search never counts code 0000, so cal_fail can rise for a band that locks.
     - The search counts the final code in its own window and judges cal_fail on that count.
     - Logic bench ``cold_2p50_ss`` (code 0) and ``cold_2p40_ff`` (code 15), no cal_fail (row
       logic_bench). The blocks bench fails when cal_fail rises in its cold starts.
   * - L3
     - serious
     - One count is 9.6 MHz, half a band step, so the search can leave the target 30 MHz off its band.
     - The search counts the final code and its neighbour over 1024 cycles and keeps the nearer.
     - Logic bench cold starts and ``band_boundary`` (row logic_bench), and row cold_start (bench
       ``blocks``). ``cold_then_hot`` holds lock at every set through the track (R14).
   * - L4
     - serious
     - A fraction write during the search makes it judge half its trials at the wrong target.
     - ``regs`` stages integer and fraction and applies them on a commit. A commit more than 0.015
       from the searched N.F, or during a search, recalibrates.
     - ``tb/regs_tb.sv`` (``make unit``), and the logic bench's ``commit_inside``, ``restart_ends``
       (a commit of +0.02, beyond the threshold) and ``commit_during_search`` (row logic_bench).
   * - L5
     - serious
     - A count-based lock detector misses a slipping loop.
     - Lock on phase. The pfd cell flags wide pulses in both directions, and ``lock_detect`` asserts
       lock after 256 clean cycles and lol at 8 flagged in any 256.
     - Rows flag_lag and flag_lead (bench ``flag``). ``tb/lock_detect_tb.sv``, and the logic bench's
       ``slip_fb_fast`` and ``slip_fb_slow`` (row logic_bench).
   * - B1
     - serious
     - A beta-multiplier pump current scales as 1/(uCox R^2), so at ss and 125 C the phase margin
       falls to about 43 degrees.
     - The pump's reference unit takes 0.47 vdd across 34 k of res_high_po, so Icp x R1 tracks vdd
       alone. The varactor is counted in C3, and R3 is about 8 k with the switch.
     - Row phase_margin (bench ``blocks``, the least over 2.40, 2.45 and 2.50 GHz in the band the
       logic picked), and the own row loopgain_margin (bench ``loopgain``, 2.45 GHz).
   * - B2
     - serious
     - The same bias spread moves the bandwidth outside 0.25 to 0.7 MHz at the extreme corners.
     - The bias change of B1, with the loop centred on the fitted impedance.
     - Rows bandwidth_low and bandwidth_high (bench ``blocks``), and the own row loopgain_bandwidth
       (bench ``loopgain``). Outside CI, ``make crossings`` runs the loopgain bench at the four
       crossing corners too: 0.347 to 0.378 MHz and 52.96 to 54.95 degrees after the sampling
       switch moved to lvt devices (``doc/crossings.rst``, run 1, model from the schematic's pump
       and filter).
   * - B3
     - serious
     - A -95 dBc/Hz in-band floor alone uses most of the 2 ps jitter budget.
     - Icp 100 uA, R1 13 k and C1 120 pF (0.059 mm2 of MIM), for a floor of -101 dBc/Hz or lower.
     - Rows jitter and jitter_stretch (bench ``blocks``): an estimate from ``.noise`` and the
       oscillator's impulse sensitivity on the schematic, shaped by the linear loop, worst of three
       points from 2.40 to 2.50 GHz, with the in-band floor printed as ``inband_floor_dbc`` (Phase
       noise and jitter). The feedback divider, the detector and the reference's buffer have no
       noise run yet and are carried as a 0.4 ps allowance (``noise_allowance``).
   * - B4
     - serious
     - A transistor run of a phase step and a fraction step needs about 7.5 us, far beyond 30 minutes
       at 8 ps steps.
     - The two-run form: one whole transistor deck of 1.0 us and a settling run of 3 us with the
       oscillator and dividers behavioural, from preset states (R8).
     - Bench ``loop``, whose log gives each run's CPU and wall time, and the clean-clone run of
       6bf9425 (Closed loop, Run time).

The first round found the reference spur, the static phase error and the power tally sound. Rows
ref_spur and static_phase (bench ``blocks``, the pump at vc1 0.4, 0.85 and 1.3 V) and power (bench
``loop``, tt) now judge them. It left the pseudo-NMOS divide-by-2 at the skewed corners to the crossing
runs: ``make crossings`` runs the quad bench's deck (vcobuf, div2q and the four qbuf from a tank at
2.40 and 2.50 GHz, no mismatch) at the four crossing corners, and it divides at every one
(``doc/crossings.rst``, run 1, schematic). The static phase error, which first missed at two crossing
corners, now meets 25 ps at every end of the supply and temperature ranges (case 7 of Further cases).

After the first loop
--------------------

The second round read the first loop as built. R1 to R5 were worked with a linear loop model and hand
sums, and R6 and R7 by reading the loop bench and the schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 27 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A 1.2 us step deck ends before the undershoot, whose peak is at 1.18 to 1.24 us at ss and ff,
       so model and transistors agree only on the step itself.
     - Superseded by R8 and R9: one 1.0 us deck compared on the plan's windows, and damping compared
       on the settling run.
     - Rows model_phase_step and model_freq_step (bench ``loop``), met at every corner in the
       clean-clone run of 4bf6636 (Real-number models, Agreement). ``benches/model_test.py`` (gain
       doubled and halved).
   * - R2
     - serious
     - The whole transistor deck costs 1.5 to 1.8 s of CPU a ns on CI, so nine single-thread runs of
       1.5 us for three corners do not fit eight cores.
     - Superseded by R8: one whole transistor deck a corner, beside the settling run.
     - The clean-clone runs of 4bf6636 and 6bf9425, 34 and 51 minutes on eight cores with the blocks
       and quad benches (Closed loop, Run time).
   * - R3
     - serious
     - The search counts while the preset still charges from 0 V, so N.F 24.03 ends one band low with
       cal_fail.
     - The pump's preset drives C1's node from a 0.47 vdd divider (3 k source, about 0.4 us on C1).
       The search waits until vsense's vtok has held for 16 cycles.
     - Row cold_start (bench ``blocks``, the worst of 2.40, 2.45 and 2.50 GHz from rst_n release to
       within 50 ps of phase). Logic bench ``nf_24p03`` (band 9, no cal_fail, row logic_bench). The
       blocks bench prints preset_arrival_us.
   * - R4
     - serious
     - A commit of 0.1 keeps the band but gives the detector 1.4 ns of error for about 55 cycles, so
       lol rises with no slip.
     - A commit that keeps the band drops lock and holds off loss-of-lock counting for 2048 cycles.
     - Logic bench ``override_steps`` (ff) and ``commit_inside`` at every corner (row logic_bench). The
       planted fault logic_no_settle_hold removes the hold-off and fails that row.
   * - R5
     - serious
     - With vtune at 0 V and the tank swinging at ff, the varactor oxide sees 2.07 to 2.18 V.
     - vsense starts the tail above about 0.49 V of vtune and stops it below about 0.23 V. The pump
       clamps vc1 near 0.3 V, and the top varactor section's gate sits about 0.2 V below vdd.
     - Row device_stress (bench ``blocks``), with vtune from 0 V to vdd and the tail gated by the
       sense. Not met at ff (O3). The bench prints tail_on_v and clamp_v with no rows.
   * - R6
     - serious
     - lock_pe_ps removes the mean phase, so a free-running oscillator preset within 1 MHz passes.
     - An own row on the detector's mean offset from the lock point over the settling run's last 20
       cycles, the modulator's phase removed, within 50 ps.
     - Own row lock_offset (bench ``loop``), and the free-running and pump-off cases in
       ``benches/steps_test.py``.
   * - R7
     - minor
     - The leaf schematics hold devices and net labels but no wires, so their topology can't be read.
     - Not built yet. Each leaf cell is to be drawn with wires for its signal paths.
     - Not covered yet: the redrawing comes with the tankcap layout (schematic_wires).

CI's time
---------

The work planned after the first loop never landed, because its CI ran past 120 minutes. R8 was worked
from the ngspice rates measured on the first loop, R9 to R12 with a linear loop of the plan's values
and hand sums, and R13 came from a clean-clone CI run on two cores.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 27 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R8
     - serious
     - The loop bench planned after the first loop costs more than CI's two hours: two 1.5 us step
       decks a corner, and a preset search on whole decks before any deck starts.
     - One whole transistor deck of 1.0 us a corner (ref 300 ps ahead, a fraction step at 0.5 us),
       the preset from the oscillator's own short runs, and the settling run beside the deck.
     - The clean-clone run of 6bf9425, with each bench's CPU and wall time (Closed loop, Run time).
   * - R9
     - serious
     - The comparison windows end before the undershoot, so a loop at 45 degrees passes both model
       rows against a model at 58.5 while undershooting 97 ps against 56.
     - Own row model_undershoot: the first undershoot of the 3 us settling run against the models',
       within 20%.
     - Own row model_undershoot (bench ``loop``): 10.92, 5.98 and 10.45% at tt, ss and ff in the
       clean-clone run of 37033e8 (11.09, 3.98 and 10.80% in that of 9010c53), met at every corner (19.66, 16.61 and 20.10% in that of 4bf6636,
       before the fits of R17; Real-number models, Agreement).
       ``benches/model_test.py``. ``make loop-long`` outside CI, which stops at 1.925 us at tt
       (loop_long_tt).
   * - R10
     - serious
     - The deck's +0.1 step breaks the commit rule, whose threshold is 0.015, and at ss it takes vtune
       to the window's edge.
     - The deck holds its band by the override register, and the step's sign moves vtune toward
       0.85 V. The commit threshold is 0.015 (983 steps of 2^-16).
     - Bench ``loop`` for the deck. ``tb/regs_tb.sv`` (983 steps kept, 984 restart) and the logic
       bench's ``commit_inside`` and ``restart_ends``.
   * - R11
     - serious
     - The lock rows have no figure in the settling run, whose oscillator and dividers are
       behavioural, so there is no ph0.
     - lock_pe_ps is the behavioural oscillator's phase at each ref edge, halved for ph0, and the
       bench's log names that source.
     - Rows lock_typical and lock (bench ``loop``), and the output-phase tests in
       ``benches/steps_test.py``.
   * - R12
     - medium
     - lock_count and lock_sign pass a free-running oscillator, for example with the vtune net
       misnamed.
     - lock_sign comes from the oscillator in the transistor deck. Its rise over cycles 8 to 10 must
       be at least half the models' rise for the same stimulus.
     - Own row lock_sign (bench ``loop``). ``benches/steps_test.py`` (an oscillator 1 MHz off fails
       lock_offset and lock_sign) and ``benches/model_test.py`` (frequency_rise).
   * - R13
     - serious
     - In a folder whose name has capitals, ngspice lowercases d_cosim's ``sim_args``, so the
       modulator is not found. ngspice only warns and runs on with p low, or hangs.
     - Each co-simulated module is copied into the run folder under a lowercase name. Every run
       checks the modules first and fails on the simulator's warnings in its log.
     - ``benches/cosim_test.py`` (a folder with capitals, a missing module, a hung run), and the same
       checks on every deck that the loop bench runs.

The design as built
-------------------

The fourth round read the design at commit 171a698 against the open rows. R14 to R16 come from its
reading and one oscillator deck of its own, R17 from the saved waveforms of a clean-clone run, and R18
from calling the linear loop on the committed parameter sets.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 27 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R14
     - serious
     - The loop can't follow the band's drift after calibration. Calibrated cold at tt and heated, band
       7 relocks at 1.61 to 1.67 V with about 0.1 MHz of bandwidth. Cooled at ss, the loop slips.
     - The track: window comparators on C1's node and a DAC (cell ``track``), a tracker stepping its
       code (``rtl/tracker.sv``, in ``hutch_ctrl``) and a tracking varactor section in tankcap, in
       every transistor deck of the loop bench and in the real-number models.
     - Row logic_bench: ``cold_then_hot`` and ``hot_then_cold`` on every set hold lock with vtune
       inside the track's window (hot vtune 1.074, 0.978 and 1.087 V at tt, ss and ff). The loop's
       bandwidth at the window's edges has no row yet.
   * - R15
     - serious
     - Coverage and overlap need every band at both window ends, about 1,950 s of CPU a corner in
       60 ns runs, against 540 s planned for the whole bench.
     - Each run starts from its operating point with a kick that gives the tank its swing at once,
       and reads 2 to 4 ns. Bands off the whole grid take a labelled shortcut (Blocks, Blocks bench).
     - Bench ``blocks`` (45 minutes a corner at most): 684 to 785 s of CPU a corner in the clean-clone
       run of 4bf6636 (Blocks, Blocks bench). ``--check-shape`` by hand on two bands a corner: within
       0.93 MHz of the shortcut.
   * - R16
     - minor
     - The models' table holds three vtune points near the preset and extends its end segments, so
       band 7 reads about 17 MHz high at 1.8 V and the logic bench holds lock hot.
     - The loop bench and ``make cases`` run the preset band at 0.3, 1.0 and 1.4 V and vdd besides
       the three points near the preset, and the blocks bench gives the models its own table from 0.3 V
       to vdd. ``rnm/oscillator.sv`` holds the table flat beyond its ends, and the settling run's
       ``d_osc`` reads its control clamped to the table's range.
     - ``benches/model_table_test.py``: a band whose table ends at 2.45 GHz at 1.2 V locks at 2.44 GHz
       and gives no lock at 2.46 GHz, with vtune at the rail. The sets in ``tests/cases`` were made
       again by ``make cases`` (Real-number models, Parameter sets).
   * - R17
     - serious
     - model_undershoot is not a shifted lock point. The settling run's vtune moves 9 to 12% more
       than the models', and at an integer ratio it still undershoots, so the dither is not the cause.
     - The loop bench runs detector, pump, bias and filter from lock under fb 300 ps and 1 ns late
       and early, and fits the filter's R3 and the sampling switch's charge to it; it steps the
       oscillator's vtune by 20 mV and fits a first-order lag, which the models and the settling
       run's behavioural oscillator both carry (Real-number models, Pump and filter under the loop's
       pulses; The oscillator's tuning response).
     - Bench ``loop``: model_undershoot 11.09, 3.98 and 10.80% at tt, ss and ff in the clean-clone
       run of 9010c53, against 19.66, 16.61 and 20.10% before the fits (Real-number models,
       Agreement), and 10.92, 5.98 and 10.45% in that of 37033e8. lock_sign's rise is printed as a
       share of the models': 71, 78 and 81% (68, 72 and 88% in 37033e8), so the
       transistor deck's early frequency rise still falls short of the models' and is not analysed
       further.
       ``benches/pulses_test.py`` and ``benches/tuning_test.py`` test the two fits' measures.
   * - R18
     - minor
     - ``budget/loop.py`` ``figures()`` raises LoopError on every set in ``tests/cases``, which hold
       three vtune points against the four it needs.
     - The linear loop takes a table of two points or more: a cubic through the four points nearest
       the operating point, or the polynomial through all of them where the table is shorter.
     - ``budget/tests/test_loop.py``: bandwidth and margin from each committed set at tt, ss and ff, a
       two-point table's slope, and a one-point table refused.

The track
---------

The fifth round read the planned track against the specification, the fourth round and the design as
built, with short Python on the project's numbers and one ngspice operating point of its own. The
track cell, the tracker and the tracking section are built and joined in the logic, the models and
the loop bench (sixth round).

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 27 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R19
     - medium
     - The tracking section sits at its steepest point at mid-code, each gate on about 110 k of
       res_high_po, so it adds 0.16 to 0.55 ps rms against 0.1 ps budgeted.
     - The tracking section in tankcap has two subsections staggered over vtrk, so its gain at
       mid-code is 32.9, 46.3 and 21.8 MHz/V at tt, ss and ff against Kvco of 52.3, 50.4 and 48.0
       (``benches/oscillator.py --track``, schematic; Blocks, Oscillator). A .noise run at mid-code
       with the track cell puts the track's line in the jitter estimate.
     - Own rows track_up and track_down of bench ``blocks``, and the track's line of the noise
       budget in rows jitter and jitter_stretch: 0.54, 0.66 and 0.43 ps rms at tt, ss and ff
       (estimate), over the plan's 0.1 ps (track_noise in ``signoff/pending``), with jitter still
       met.
   * - R20
     - serious
     - A floating track leaks about 1 nA at 125 C, so a hot part walks to the window's upper edge,
       where the ss bandwidth falls to 0.24 to 0.29 MHz.
     - The track cell holds vtrk through a 6-bit R-2R DAC and its filter, and its upper edge sits
       at 0.62 of vdd (1.079 to 1.172 V over the corners; Blocks, Track). Tankcap's junctions at
       125 C leave vtrk 39 mV under the DAC at ss, a steady offset that the track's own loop takes up.
     - ``make track`` (outside CI) at tt, ss and ff; the track cell in every transistor deck of
       bench ``loop`` and the tracker in ``hutch_ctrl``; the logic bench's temperature cases.
   * - R21
     - medium
     - Against that leakage a bang-bang pump cycles at 0.5 to 3.7 kHz and adds 0.06 to 0.46 ps rms.
     - ``rtl/tracker.sv`` moves the code only while exactly one comparator is asserted, one step every
       TRACK_CYCLES, and the DAC holds it otherwise.
     - ``tb/tracker_tb.sv``, and the track's line in the noise budget (rows jitter and
       jitter_stretch).
   * - R22
     - serious
     - Ramping the drift at the real rate takes 1.2 to 2.8 ms of simulated time a case, at least 900 s
       for six cases against the logic bench's 360 s.
     - The logic bench's temperature cases scale ``TRACK_CYCLES``, the track filter's time
       constant and a 20 ms ramp by 200. ``make track-long`` runs one case unscaled outside CI.
     - Row logic_bench (``cold_then_hot`` and ``hot_then_cold`` on every set). ``make track-long``
       is built but not run yet (track_long in ``signoff/pending``).
   * - R23
     - minor
     - At ss the residual after a search can reach 18.5 MHz, so hot then cold needs 29.4 MHz of track
       range against 28.
     - The tracking section reaches 42.0 / 40.6, 47.5 / 42.6 and 36.6 / 37.2 MHz up / down from
       mid-code at tt, ss and ff, and the window's edges are taps of a ladder from vdd.
     - Own rows track_up and track_down (bench ``blocks``, at least 31 MHz), and the logic bench's
       ``hot_then_cold`` at ss at N.F 24.86, between bands 0 and 1 (row logic_bench).

The track joined, the drawn tankcap, the fraction sweep
-------------------------------------------------------

The sixth round read the design at commit e38a248 (the track cell, the tracking section, the tracker,
the linear loop and the committed parameter sets), with short Python on the project's loop model and
numbers, a reading of a clean-clone run's loop waveforms and one trial of the kit's stock OpenROAD
flow. The track is now joined in the logic, the models and the loop bench. The drawn tankcap, the
flow and the fraction sweep are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 27 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R24
     - serious
     - One DAC step through a 17 to 30 us filter moves the loop by 8 to 27 ps where the tracking
       section is steepest, against 5 ps.
     - The track's filter is 14 Mohm of res_high_po on 14 pF of MIM, 220, 284 and 168 us at tt, ss
       and ff (``make track``, schematic; Blocks, Track), and ``TRACK_CYCLES`` is 90000 (900 us,
       three of the slowest time constant).
     - Own row track_step_ps (bench ``blocks``, 5 ps or less): 3.45, 3.12 and 3.56 ps at the
       section's steepest measured gain of 93.4, 88.7 and 92.1 MHz/V (clean-clone run of 3307d82,
       model from the schematic's block runs).
   * - R25
     - serious
     - The hold fixes the code but not vtrk, which falls to mid-code with the filter's time
       constant, as long as the search, so the search counts with a tracking offset.
     - The track cell's ``hold`` input closes a transmission gate across the filter's resistor
       while the tracker holds, so vtrk comes within a quarter step of mid-code in 2.5 to 5.0 us
       from either end of the DAC or from 0 V (``make track``, schematic). The sequencer starts a
       search only after 550 ref cycles of hold (``HOLD_CYCLES``). The model's vtrk starts at 0 V
       and has the same bypass.
     - Row logic_bench: ``restart_ends`` (a restart with the code at 63, then at 0) and the cold
       starts from vtrk at 0 V on every set, which check vtrk against mid-code as the search
       starts and through its long counts. ``tb/hutch_ctrl_tb.sv`` checks track_hold and the code
       by state.
   * - R26
     - medium
     - The linear loop's cubic through the four nearest grid points jumps where that set changes,
       so some targets have no vtune and raise LoopError.
     - Not built yet. It comes with the fraction sweep.
     - Not covered yet (fraction_range in ``signoff/pending``).
   * - R27
     - medium
     - The estimated tank and vtune loads sit inside tankcap's schematic, so drawing the cell
       removes them with nothing in their place.
     - Not built yet. The loads move to the level above with the drawn tankcap.
     - Not covered yet (layout_tankcap).
   * - R28
     - medium
     - bank_q cannot fall on an extraction of capacitance alone, so no layout slip that passes LVS
       can fail the drawn cell's configuration.
     - Not built yet. The drawn cell gets its own capacitance row at bands 0 and 15.
     - Not covered yet (layout_tankcap, fault_layout).
   * - R29
     - medium
     - The transistor deck starts from varactor gate bias carried from 60 ns runs, so its frequency
       drifts 0.13 to 0.24 MHz over its first 100 ns and its offset trails the models'.
     - The deck starts from the bank's and the tracking section's settled DC values, with each gate
       node moved by what the tank's swing moves it, and the track's DAC and filter at code 32. The
       oscillator table that sets the preset is moved by the settled oscillator's offset from it
       (-0.28 MHz at tt, -0.26 MHz at ff).
     - Bench ``loop`` prints ``open_drift_mhz`` (no row), 0.015, 0.027 and 0.003 MHz at tt, ss and
       ff over an open deck's first 100 ns (clean-clone run of 3307d82, schematic; Closed loop, The
       deck against the models), so ss is still over the 0.02 MHz aimed at (open_drift_ss in
       ``signoff/pending``), and rows model_phase_step and lock_sign. The deck still trails the
       models by 10 to 15 ps over cycles 10 to 49 at tt and ff, with the cause not separated
       (deck_model_gap).
   * - R30
     - serious
     - The modulator's three-operand sum misses the fb domain's 8.5 ns period by 1.62 ns at
       ss_100C_1v60 in the stock flow.
     - Not built yet. It comes with the flow.
     - Not covered yet (rows setup_slack, hold_slack and route_clean, bench_flow).

Further cases
-------------

Later readings of the plan and the benches raised seven cases that the design review does not list.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 27 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - A flag that samples up or dn 1.5 ns after ref never flags fb leads of 0 to 8.5 ns, so a loop
       slipping with a fast oscillator reports lock.
     - The flag also samples, at ref, whether dn has been high for 1.3 ns or more, and ORs the two.
     - Rows flag_lag and flag_lead (bench ``flag``), and the planted fault pfd_lead_label, caught by
       flag_lead. ``benches/blocks/pfdcp_slip.spice`` both ways (tt, by hand outside CI).
   * - 2
     - serious
     - Many small commits, each under the threshold, walk the target out of the band with no new
       search.
     - The commit rule compares the new N.F with the N.F of the last search (0.015, R10).
     - ``tb/regs_tb.sv`` (commits of 600 and 1200 steps from the searched N.F, the second restarts)
       and the logic bench's ``commit_inside`` (row logic_bench).
   * - 3
     - serious
     - No timing was agreed for p between modulator and divider, so p can change between the cells'
       reads and make the chain divide by 16.
     - The modulator registers p on the rising edge of fb, and p must be settled at the divider
       within 3.0 ns of it.
     - Row lock_count (bench ``loop``, p delivered 2.8 ns after fb). Not covered yet: the output-delay
       constraint and the routed delay in co-simulation (logic_p_timing, bench_flow).
   * - 4
     - serious
     - Off bank switches with drains pulled to vdd see about 2.06 V between gate and drain at tt and
       2.15 V at ff.
     - Off drains are held near vdd/2 by a res_high_po divider for each bit, and stress counts off
       switches.
     - Row device_stress (bench ``blocks``), not met at ff (O3).
   * - 5
     - serious
     - The top level fed the detector's fb from the divider, not a clean buffer as the static deck did.
     - fb buffered like ref, upq load resized.
     - Row static_phase (bench ``blocks``), top-level drive.
   * - 6
     - minor
     - The static phase figure did not say that it holds for nominal devices only.
     - README and the detector's section say so, and that some mismatch samples exceed 25 ps.
     - Not covered: no bench runs the detector and pump under mismatch.
   * - 7
     - serious
     - Static phase error over 25 ps at 125 C and cold: C1 leaked through the off preset switch; the
       upq load's delay drifted.
     - Preset tap held at vc1; overlapping pump switches; small upq load.
     - ``make crossings``, static deck at every end.

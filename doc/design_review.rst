Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification, the limits and
the plan. Each finding below came with a worked failing case, calculated with the kit's parameters. A
second round read the plan again later and raised cases 1 to 4, a third round read the first loop as
built and raised R1 to R7, and a round on CI's time raised R8 to R13. The tables keep, for each finding,
what we changed and the test or run that now covers it. Design runs made by hand outside CI are named as
such. "Not covered yet" means that the part that would show the finding is not in CI yet. That part is
named in the entry and listed in ``signoff/pending``.

Ordinary operation
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - O1
     - serious
     - A band span of 2.30 to 2.60 GHz at tt is too narrow. The MIM capacitors are most of the tank
       and move about 11% at the capacitor corners, so the top falls to 2.49 GHz at ss and the bottom
       rises to 2.42 GHz at ff.
     - The bank is sized for at least 2.25 to 2.66 GHz at tt with steps of 28 MHz or less.
     - Design sweep ``benches/blocks/vco_sweep.py`` (tt, ss, ff, run outside CI): 2.40 to 2.50 GHz is
       covered at every corner, but the step reaches 32 MHz in the top four bands, which no row binds.
       Not covered yet: rows cover_low, cover_high and band_overlap, because the blocks bench is not in
       CI yet.
   * - O2
     - serious
     - With the centre tap at vdd, a gate varactor between the tank and vtune switches near 1.1 V, so
       the gain at 0.4 to 0.5 V is a small fraction of its average and a lock there has almost no
       bandwidth.
     - The varactor is AC-coupled through MIM capacitors and its gates are biased from a replica, so
       its C-V centres at vtune 0.85 V.
     - Design sweep (Kvco at 0.45, 0.85 and 1.25 V, run outside CI). The loop bench measures the chosen
       band's f(vtune) around the preset at every corner and prints the gain there. Not covered yet:
       rows bandwidth_low and bandwidth_high and the stretch row kvco, because the blocks bench is not
       in CI yet.
   * - O3
     - serious
     - A 3 mA tail with Q of 8 to 12 swings the tank so far at ff that the pair sees up to 2.1 V
       gate-drain and the varactor oxide more, against 1.95 V.
     - The tail is 2.5 mA (25 units) and the varactor is AC-coupled.
     - Stress figures of the design sweep (vtune 0.4 to 1.3 V, run outside CI). Not covered yet: row
       device_stress, because the blocks bench is not in CI yet.
   * - O4
     - serious
     - A DC-coupled inverter on a tank centred at vdd is under threshold for a fifth of each cycle at
       ss, so the clocks to the dividers are not rail to rail.
     - AC-coupled, resistively self-biased inverters, whose input capacitance is counted in the tank.
     - Row lock_count (bench ``loop``, every corner), in which the transistor divider counts the
       modulator's ratio on the buffered clocks. Not covered yet: rows quad_error and duty, because the
       quad bench is not in CI yet.
   * - O5
     - minor
     - Off bank units' drains float and are pulled below ground by the swing, which turns the switch
       on.
     - Off drains are pulled up through res_high_po. Case 4 below moved this pull-up from vdd to a
       mid-supply bias.
     - Design sweep (amplitude and band overlap, run outside CI). Not covered yet: row band_overlap,
       because the blocks bench is not in CI yet.
   * - O6
     - minor
     - The varactor adds 0.1 to 0.36 pF on vtune against a 1 pF C3, which moves the sampled pole.
     - C3 is 1.75 pF, so that with 0.25 pF of varactor the pole sees 2 pF.
     - The loop bench measures the varactor's load on vtune at the preset at every corner, places it
       on vtune in the settling run and gives it to the real-number models, whose C3 leaves out the still tank's load. Rows
       lock_typical, lock and lock_offset settle with it. Not covered yet: row phase_margin (the blocks
       bench is not in CI yet). Row model_phase_step (bench ``loop``) is met at every corner.

Limits, errors and mode changes
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - serious
     - fb is within 10% of ref, so counting fb by sampling it at ref sees only the alias.
     - An 11-bit counter in the fb domain (``fb_counter``), gated by a synchronised ref window and
       read back by handshake.
     - ``tb/fb_counter_tb.sv`` (``make unit``), and the logic bench's cold starts at 2.40, 2.45 and
       2.50 GHz on the tt, ss and ff sets, which search by these counts (row logic_bench). Row
       cold_start waits for the blocks bench.
   * - L2
     - serious
     - An MSB-first search never counts code 0000, so cal_fail can rise for a band that locks.
     - The band search counts the final code in its own window and judges cal_fail on that count.
     - Logic bench: ``cold_2p50_ss`` ends at code 0 and ``cold_2p40_ff`` at code 15 with no cal_fail
       (row logic_bench).
   * - L3
     - serious
     - A count of 9.6 MHz is half a band step, so the search can leave the target 30 MHz off its
       band.
     - The band search counts the final code and its neighbour over 1024 cycles and keeps the
       nearer.
     - Logic bench: every cold start ends in the band that the set's table puts nearest the target,
       and ``band_boundary_tt`` sits midway between two bands. ``cold_then_hot`` at tt, ss and ff is a
       listed miss: the sets' drift is 23 to 27 MHz, not 7, and hot vtune leaves the window (Design
       failures; ``signoff/pending``, logic_hot_drift).
   * - L4
     - serious
     - A fraction write during the band search makes the search judge half its trials at the wrong
       target.
     - ``regs`` stages integer and fraction and applies them on a commit. A commit more than 0.015
       from the N.F of the last search, or during a search, recalibrates. The loop bench's deck
       commits its fraction step through the registers.
     - ``tb/regs_tb.sv`` (``make unit``), and the logic bench's ``commit_inside``, ``commit_beyond``
       (tt, ss, ff) and ``commit_during_search_tt`` (row logic_bench).
   * - L5
     - serious
     - A count-based lock detector misses a slipping loop.
     - Lock on phase. The pfd cell gives a wide-pulse flag in both directions (case 1 below), and the
       lock detection logic is to assert lock after 256 clean cycles and loss of lock at 8 flagged in
       256.
     - Rows flag_lag and flag_lead (bench ``flag``, every corner) for the flag. ``lock_detect`` keeps
       the ages of the last seven flags, so any 256 cycles count. ``tb/lock_detect_tb.sv`` and the
       logic bench's ``slip_fb_fast_tt`` and ``slip_fb_slow_tt`` (lol rises, lock falls; row
       logic_bench).

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - serious
     - A beta-multiplier pump current scales as 1/(uCox R^2), so at ss, 125 C the phase margin falls
       to about 43 degrees.
     - The pump's reference unit takes 25 uA from 0.47 vdd across 34 k of res_high_po and every source
       unit copies it, so Icp x R1 tracks vdd alone. The varactor is counted in C3, and R3 is about 8 k (5.8 k and the sampling switch).
     - The loop bench's pump runs measure Icp up and down at every corner, and its real-number models
       use them for lock_sign and the model rows. Design run ``benches/blocks/cp_dc.spice`` (run outside CI). Not covered yet:
       row phase_margin, because the blocks bench is not in CI yet.
   * - B2
     - serious
     - The same bias spread moves the bandwidth outside 0.25 to 0.7 MHz at the extreme corners.
     - The bias change of B1, with the loop centred on the real impedance.
     - Not covered yet: rows bandwidth_low and bandwidth_high (the blocks bench is not in CI yet) and
       the crossing runs outside CI (not in the tree yet).
   * - B3
     - serious
     - A -95 dBc/Hz in-band floor alone uses most of the 2 ps jitter budget.
     - Icp is 100 uA with R1 13 k and C1 120 pF (0.059 mm2 of MIM). The in-band floor must be
       -101 dBc/Hz or lower, shown from .noise.
     - Not covered yet: rows jitter and jitter_stretch, because the noise budget and the blocks bench
       are not in CI yet.
   * - B4
     - serious
     - One transistor run of a phase step and a fraction step needs about 7.5 us, far beyond 30
       minutes at 8 ps steps.
     - Two runs from preset states side by side (the two-run form): a whole transistor deck of 1.0 us
       and a settling run of 3 us with the oscillator and dividers behavioural. R8 below sets their
       length.
     - Bench ``loop`` at every corner, whose log gives the CPU and wall times of its runs, and the
       clean-clone run recorded in the closed-loop notes (Closed loop, Run time).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - The wide-pulse flag samples up or dn 1.5 ns after ref. When fb leads, dn resets 0.2 ns after
       ref, so a lead of 0 to 8.5 ns is never flagged and a loop slipping with a fast oscillator
       reports lock.
     - The flag also samples, at the ref edge, whether dn has been high for 1.3 ns or more, and ORs
       the two.
     - Rows flag_lag and flag_lead (bench ``flag``, ``benches/blocks/pfdcp_flag.spice``, every
       corner), and the planted fault pfd_lead_label, caught by flag_lead. Design runs
       ``benches/blocks/pfdcp_slip.spice`` in both directions (tt, run outside CI).
   * - 2
     - serious
     - Many small commits, each under the 0.1 threshold, walk the target out of the band with no new
       calibration.
     - The commit rule compares the new N.F with the N.F of the last band search, with a threshold
       that lets half a band step, the move and drift fit the control window (0.015, see R10).
     - ``tb/regs_tb.sv`` (two commits of 600 and 1200 steps from the searched N.F: the second
       restarts), and the logic bench's ``commit_inside`` at every corner (row logic_bench).
   * - 3
     - serious
     - No timing was agreed for p between the modulator and the divider, so p can change between the
       cells' reads and make the chain divide by 16.
     - The modulator registers p on the rising edge of fb, and p must be settled at the divider within
       3.0 ns of that edge, from the divider's measured read windows.
     - The loop bench's divider run checks ratios 23 to 26 with p changed 2.8 ns after fb at every
       corner, and its transistor deck delivers p 2.8 ns after fb (row lock_count). Design runs
       ``benches/blocks/mmd_timing.py`` (tt, ss, ff, run outside CI). Not covered yet: the output-delay
       constraint and the routed delay in co-simulation, because the OpenROAD flow is not built yet.
   * - 4
     - serious
     - Off bank switches with drains pulled to vdd see about 2.06 V gate-drain at tt and 2.15 V at ff.
     - Off drains are held near vdd/2 by a res_high_po divider for each bit, and stress is measured as
       an absolute value with off switches included.
     - Stress figures of the design sweep, every device included (run outside CI). Not covered yet:
       row device_stress, because the blocks bench is not in CI yet.

Third review
------------

One reviewer read the first loop as built and the work still ahead. Cases R1 to R5 were worked with
a linear loop model and hand sums, R6 and R7 by reading the loop bench and the schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A 1.2 us step deck ends before the undershoot (its peak is at 1.18 to 1.24 us at ss and ff), so
       model and transistors can only agree on the step itself.
     - Superseded by R9, which compares damping on the settling run.
     - Rows model_phase_step and model_freq_step (bench ``loop``, every corner) compare the models with
       the transistor deck on the plan's windows, met at tt, ss and ff; damping is R9's, not met yet.
       ``benches/model_test.py`` (known answers, gain doubled and halved).
   * - R2
     - serious
     - The whole transistor deck costs 1.5 to 1.8 s of CPU a ns on CI, so nine single-thread runs of
       1.5 us for three corners do not fit two hours on eight cores.
     - Superseded by R8: one whole transistor deck a corner, beside the settling run.
     - The clean-clone run recorded in the closed-loop notes (Closed loop, Run time).
   * - R3
     - serious
     - The band search counts while the preset is still charging from 0 V, so at N.F = 24.03 the
       search ends one band low with cal_fail.
     - The pump's preset drives C1's node from a 0.47 vdd divider (3 k source, about 0.4 us on C1).
       vsense compares vtune with 0.75 and 0.95 V (vtok), so the search can wait until vtune is within
       0.1 V of the preset.
     - The loop bench's filter run presets the filter from 0 V at every corner and writes the level
       and time constant to its run folder, with no row on them. The sequencer starts the search only
       after vtok has held for 16 cycles. Logic bench ``nf_24p03_tt``: band 9, no cal_fail, lock
       (row logic_bench). Row cold_start waits for the blocks bench.
   * - R4
     - serious
     - A commit of 0.1 keeps the band but puts 1.4 ns of transient error on the detector for about
       55 cycles, so eight flagged cycles raise lol with no slip.
     - A commit that keeps the band drops lock and holds loss-of-lock counting off for 2048 cycles.
     - Logic bench ``override_steps_ff`` (+0.1 and -0.1 under the override on the ff set) and
       ``commit_inside`` at every corner: lol stays low (row logic_bench). The planted fault
       ``logic_no_settle_hold`` removes the hold-off and the logic bench catches it. The loop bench's
       deck commits its 0.1 step through the registers under the override at every corner.
   * - R5
     - serious
     - With vtune at 0 V and the tank swinging at ff, the varactor's oxide sees 2.07 to 2.18 V.
     - vsense starts the oscillator's tail only above about 0.47 V of vtune and stops it below 0.25 V.
       The pump clamps vc1 near 0.3 V from below, and the top varactor section's gate is biased about
       0.2 V lower.
     - The loop bench's filter run holds vc1 at the clamp at every corner and fails unless dn alone is
       on. Not covered yet: row device_stress with vtune swept from 0 V to the rail and the tail gated,
       because the blocks bench is not in CI yet.
   * - R6
     - serious
     - lock_pe_ps removes the mean phase, so a free-running oscillator preset within 1 MHz passes it.
     - An own row on the mean detector offset from the lock point over the last 20 cycles of the
       settling run, the modulator's phase removed, within 50 ps.
     - Row lock_offset (bench ``loop``, every corner) and the free-running and pump-off cases in
       ``benches/steps_test.py``.
   * - R7
     - minor
     - The leaf schematics hold devices and net labels only, so their topology can't be read.
     - None yet. Each leaf cell is to be drawn with wires for its signal paths.
     - Not covered yet: the redrawing comes with the tankcap layout, which is not built yet.

CI's time
---------

The work planned after the third review never landed, because its CI ran past 120 minutes. R8 was worked
from the ngspice rates measured on the first loop. R9 to R12 were worked with a linear loop of the plan's
values (0.40 MHz, 58.5 degrees) and hand sums, and R13 was found by a clean-clone CI run on two cores.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R8
     - serious
     - The loop bench planned after the third review costs more than CI's two hours. Two 1.5 us step
       decks a corner at 1.5 to 1.8 s of CPU a ns are about 16,000 s for three corners, and a preset
       search on whole decks adds 10 to 20 minutes a corner before any deck starts.
     - One whole transistor deck a corner of 1.0 us (ref 300 ps ahead, a fraction step at 0.5 us),
       whose first ten cycles after the first serve the two-run form. The preset comes from the
       oscillator's own 60 ns runs from settled bias nodes, and the settling run goes beside the deck.
     - Bench CPU and wall times of the clean-clone run recorded in the closed-loop notes (Closed
       loop, Run time).
   * - R9
     - serious
     - The comparison windows end before the undershoot. A transistor loop at 45 degrees differs from a
       model at 58.5 by at most 16% over the windows, so both model rows pass while its undershoot is
       97 ps against 56.
     - Damping is to be compared on the 3 us settling run (own row model_undershoot, the first
       undershoot's size and time, within 20%). The loop bench logs the settling run's undershoot
       for the record.
     - Own row model_undershoot (bench ``loop``, every corner) is built and runs, and is not met: the
       settling run undershoots 31.7% of the step at tt against 21.1% in the models (Real-number
       models, Agreement); it stays in ``signoff/pending`` with three recorded attempts.
       ``benches/model_test.py`` shows that the loop gain doubled or halved reads over 20% on each
       figure. ``make loop-long`` runs one
       whole transistor deck per corner of 3.5 us (2.0 us of settling from ref 300 ps ahead, then the
       fraction step at 2.0 us and 1.5 us more) outside CI, recorded in the closed-loop notes
       (Closed loop, Whole transistor runs).
   * - R10
     - serious
     - The deck's +0.1 step breaks the commit rule. Half a band step and 7 MHz of drift leave a
       threshold of 0.015, so a +0.1 commit restarts calibration. At ss the preset sits at 1.064 V, so
       +0.1 takes vtune to the window's edge.
     - The deck holds its band by the override register, under which a commit keeps the band, and
       the step's sign moves vtune toward 0.85 V at every corner. The register block's commit
       threshold is 0.015 (983 steps of 2^-16).
     - Bench ``loop`` at every corner for the deck. ``tb/regs_tb.sv`` for the threshold (983 steps of
       2^-16 kept, 984 restarts) and the override. Logic bench ``commit_inside`` and
       ``commit_beyond`` at every corner. Re-derived from the parameter sets, the threshold has no
       room left: the band step is 22 to 30 MHz and Kvco near 50 MHz/V, but the drift is 23 to 27 MHz
       (Design failures), so 0.015 is kept as the plan's value and the hot cases are listed misses.
   * - R11
     - serious
     - The lock rows have no figure in the settling run, whose oscillator and dividers are behavioural,
       so there is no ph0 on transistors.
     - lock_pe_ps is the behavioural oscillator's phase at each ref edge of the settling run, halved
       for ph0, and the bench's log names that source.
     - Rows lock_typical and lock (bench ``loop``) and the output-phase tests in
       ``benches/steps_test.py``.
   * - R12
     - medium
     - lock_count and lock_sign pass a free-running oscillator. With the vtune net misnamed, fb still
       divides by the commanded ratios and the 300 ps drives vc1 up.
     - lock_sign is taken from the oscillator in the transistor deck. Its mean frequency over cycles 8
       to 10 must exceed that over cycles 1 to 2 by at least half the rise that the real-number models
       give for the same stimulus from the same state (``benches/model.py``, frequency_rise).
     - Row lock_sign (bench ``loop``, every corner). ``benches/steps_test.py`` runs an oscillator 1 MHz
       off, which passes lock_pe and fails lock_offset and lock_sign, and
       ``benches/model_test.py`` tests frequency_rise.
   * - R13
     - serious
     - In a folder whose name has capitals, ngspice lowercases d_cosim's ``sim_args``, so the
       modulator's module is not found. ngspice only warns and runs on with p held low, or hangs.
     - Each co-simulated module is copied into the run folder under a lowercase name and named
       relatively. Before every run ``benches/common.py`` checks that each module can be found, and
       during the run it kills ngspice and fails on "Unable to open input file" or a mismatched
       XSPICE/co-simulator count in the log.
     - ``benches/cosim_test.py`` (a short co-simulation deck run from a folder with capitals, a missing
       module failing before the run, a hung run stopped), and the same check and log watch on every
       deck the loop bench runs.

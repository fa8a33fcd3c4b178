Control logic
=============

The logic of HUTCH runs from the 100 MHz reference. It brings the PLL up from rst_n, picks the
oscillator's band by counting fb edges, tells the user when the loop is locked and when lock was
lost, and takes the ratio N.F through a small register file. Once the loop runs, it steps the code
of the track's DAC so that vtune stays in its window as the band drifts with temperature. The MASH
1-1 that sets the divider's ratio each cycle runs from fb. The SystemVerilog is in ``rtl/``, one
module a file.

Modules
-------

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Module
     - Clock
     - What it does
   * - ``hutch_ctrl``
     - both
     - Top. Resets each domain with its own ``sync2``, and moves N.F to the fb domain under a
       toggle handshake, so the fb side never loads a value that is still changing.
   * - ``sequencer``
     - ref
     - Start-up order, calibration restarts, the settling hold-off after a kept-band commit and the
       tracker's hold.
   * - ``band_search``
     - ref
     - MSB-first search of the 4-bit band code by fb counts, then the final code and one neighbour
       over long windows. An enabled override skips the counting.
   * - ``fb_counter``
     - both
     - 11-bit fb edge counter in the fb domain, gated by a ref window flag through a synchroniser and
       read back by handshake. A stopped fb reads 0 after 16 cycles.
   * - ``lock_detect``
     - ref
     - Lock and loss of lock from the detector's wide-pulse flag.
   * - ``regs``
     - ref
     - Staged integer, fraction and override, and the commit rule below.
   * - ``mash11``
     - fb
     - MASH 1-1 on the 16-bit fraction. p = ratio - 16 for the feedback divider.
   * - ``sync2``
     - any
     - Two-flop synchroniser with an asynchronous reset.
   * - ``tracker``
     - ref
     - Code of the track's DAC, stepped from the track's two comparators and held at mid-code by the
       sequencer (Tracker, below).

The fb domain is timed at 8.5 ns, and p must be settled at the divider within 3.0 ns of fb rising.

.. list-table:: Ports of ``hutch_ctrl``
   :header-rows: 1
   :widths: 22 10 10 58

   * - Port
     - Direction
     - Width
     - Meaning
   * - ``ref_clk``
     - in
     - 1
     - reference, 100 MHz, clocks the ref domain
   * - ``rst_n``
     - in
     - 1
     - asynchronous reset, active low
   * - ``fb``
     - in
     - 1
     - feedback divider's output, clocks the fb domain
   * - ``wide``
     - in
     - 1
     - the detector's wide-pulse flag (asynchronous)
   * - ``vtok``
     - in
     - 1
     - the vtune sense's flag, vtune near the preset (asynchronous)
   * - ``track_high``, ``track_low``
     - in
     - 1 each
     - the track's comparators, vtune above or below the window (asynchronous)
   * - ``cfg_we``, ``cfg_addr``, ``cfg_wdata``
     - in
     - 1, 2, 16
     - register writes, synchronous to ref (Registers)
   * - ``p``
     - out
     - 4
     - divider setting, ratio - 16, from the fb domain
   * - ``band``
     - out
     - 4
     - tankcap's band code, 8 out of reset
   * - ``pump_en``, ``preset``, ``bias_en``
     - out
     - 1 each
     - pump enable, filter preset and bias enable (Sequences)
   * - ``lock``, ``lol``, ``cal_fail``, ``cfg_err``
     - out
     - 1 each
     - locked, loss of lock since the last calibration, no band reaches the target, a commit was
       refused
   * - ``track_code``
     - out
     - 6
     - code of the track's DAC, 32 out of reset
   * - ``track_hold``
     - out
     - 1
     - the track cell's hold, high while the tracker is held at mid-code
   * - ``track_end``
     - out
     - 1
     - the code sits at 0 or 63, so the part needs a calibration at its present temperature

Every output of the ref domain comes straight from a flip-flop.

.. list-table:: Parameters of ``hutch_ctrl``
   :header-rows: 1

   * - Parameter
     - Value
     - Meaning
   * - ``BIAS_CYCLES``
     - 200
     - bias settling wait after rst_n (2 us)
   * - ``VTOK_CYCLES`` / ``VTOK_TIMEOUT``
     - 16 / 4000
     - vtok must stay high this long before the search; cal_fail after the time-out
   * - ``TRIAL_CYCLES`` / ``FINE_CYCLES``
     - 256 / 1024
     - count windows of the trials and of the final pair (about 9.6 and 2.4 MHz a count)
   * - ``BAND_SETTLE``
     - 8
     - ref cycles between a band change and the next window
   * - ``CAL_TOL``
     - 7
     - largest long-count error of a band that passes (about 17 MHz)
   * - ``LOCK_CYCLES``
     - 256
     - clean cycles before lock rises
   * - ``LOL_WINDOW`` / ``LOL_FLAGS``
     - 256 / 8
     - lol rises when 8 flags fall within 256 cycles while locked
   * - ``SETTLE_CYCLES``
     - 2048
     - lock detection held off after a kept-band commit (20.48 us)
   * - ``RECAL_STEP``
     - 983
     - commit distance, in steps of 2^-16, beyond which calibration restarts (0.015)
   * - ``TRACK_CYCLES``
     - 90000
     - ref cycles between track steps (900 us, three time constants of the track's filter at ss)
   * - ``HOLD_CYCLES``
     - 550
     - least time from track_hold's rise to the search (5.5 us, the track's hold settling at ss)

Registers
---------

Writes are synchronous to ref (``cfg_we``, ``cfg_addr``, ``cfg_wdata``). Addresses 0 to 2 only stage
a value. Nothing reaches the loop until a write to address 3 commits it.

.. list-table::
   :header-rows: 1

   * - Address
     - Bits
     - Field
     - Reset
   * - 0
     - 15:0
     - fraction F, in steps of 2^-16
     - 0
   * - 1
     - 4:0
     - integer N, 24 or 25 (any of bits 15:5 set makes the staged value illegal)
     - 24
   * - 2
     - 4, 3:0
     - band override enable, override code
     - 0, 0
   * - 3
     - 0
     - commit: apply N, F and the override together
     - \-
   * - 3
     - 1
     - restart calibration
     - \-

A commit is judged against the staged values and against the N.F that the last band search ran at,
not the running one. The first matching row applies.

.. list-table:: Commit rule
   :header-rows: 1

   * - Commit
     - Result
   * - N.F outside 24.0 to 25.0 (N not 24 or 25, N = 25 with F not 0, or a high integer bit)
     - Refused. cfg_err rises, and the running N.F, override and band are kept.
   * - Restart bit set, during a band search, or with the override enabled, disabled or given a new code
     - Applied, and calibration restarts (the search is skipped under an override).
   * - Override on and unchanged
     - Applied, band kept, however far N.F moves.
   * - More than 0.015 (983 LSB) from the N.F of the last search
     - Applied, and calibration restarts.
   * - Otherwise
     - Applied, band kept.

cfg_err stays high until the next accepted commit. A commit that keeps the band drops lock and holds
lock detection off for ``SETTLE_CYCLES``, because a step of 0.1 puts up to 1.4 ns of transient error
on the detector, which the flag would count although the loop never slips. Lock then needs its 256
clean cycles again, so a kept-band commit relocks about 23 us later. The restart bit acts even
beside a refused commit.

Sequences
---------

Cold start runs through four states of the sequencer:

1. ``BIAS``. From rst_n release the bias is enabled and the filter preset is on, with the pump off.
   track_hold has been high since reset, so the tracker sits at code 32 and the track cell's filter
   is bypassed. The sequencer waits 200 ref cycles. A commit here is not acted on, since the search
   that follows reads the new N.F anyway.
2. ``PRESET``. The preset pulls vtune up from the vc1 clamp. The vtune sense turns the oscillator's
   tail on once vtune passes its threshold, and raises vtok while vtune is within about 0.1 V of the
   preset. vtok must stay high for 16 cycles, and track_hold must have been high for 550 cycles
   (``HOLD_CYCLES``), because vtrk needs up to 5 us through the hold to come within a quarter step
   of mid-code from 0 V or from either end of the DAC (4.97 us from power-up at ss, Blocks, Track).
   With no vtok in 4000 cycles cal_fail rises and the sequencer stops.
3. ``SEARCH``. Four trials of 256 cycles, MSB first, each keeping its bit set when fb runs fast
   (the frequency falls as the code rises). The final code is then counted over 1024 cycles,
   and so is its neighbour on the side the count points to. The nearer of the two is kept, and
   cal_fail is judged on that code's own count (more than 7 counts off).
4. ``RUN``. The pump is enabled and the preset released, and track_hold falls on the same edge, so
   the tracker starts from code 32 with a cleared interval. lock rises after 256 cycles without a
   wide-pulse flag, unless cal_fail is set, in which case the band is kept, lock never rises and
   track_hold stays high.

A calibration restart (by register or by the commit rule) goes back to ``PRESET`` with the preset
on and the pump off, aborts any search and clears lol. track_hold rises on that edge and the code
is back at 32 on the next one. The search then waits for the 550 cycles of hold as at cold start, so
it never counts with a tracking offset left over from the run before. lol is otherwise sticky from the first loss of lock after the last calibration. A
commit that keeps the band, and a refused commit, leave the tracker running with its code.

.. list-table:: track_hold by state
   :header-rows: 1

   * - State
     - track_hold
     - Tracker
   * - reset, ``BIAS``, ``PRESET``, ``SEARCH``
     - high
     - code 32, interval cleared
   * - ``RUN`` after a passed search or an override
     - low
     - steps on the comparators
   * - ``RUN`` with cal_fail, ``STOP`` (vtok time-out)
     - high
     - code 32, interval cleared

We keep the tracker held under cal_fail on purpose. cal_fail means that no band reaches the target,
so the loop runs with vtune at a rail and one comparator asserted for good. A running tracker would
walk the code to an end in about 29 ms (32 steps of 900 us) and raise track_end, which asks for a
new calibration at the present temperature and would hide the real fault. Even where the tracking
section's 31 MHz could pull such a loop in, lock stays low under cal_fail, so the part would run
unreported on a code that a fault chose. Holding mid-code also leaves vtrk where the next search
needs it.

The timing below is from case ``commit_inside_tt`` of the logic bench (model, run ``sim`` below, tt
parameter set, N.F = 24.5, with ``HOLD_CYCLES`` in). Times are from rst_n release.

.. list-table:: Cold start at N.F = 24.5, tt set (model)
   :header-rows: 1

   * - Time (us)
     - Event
     - Band
     - vtune (V)
     - vtrk (V)
   * - 0
     - rst_n released
     - 8
     - 0.22
     - 0.06
   * - 0.025
     - bias_en and preset rise (``BIAS``), N.F committed right after
     - 8
     - 0.27
     - 0.09
   * - 1.06
     - vtok rises
     - 8
     - 0.75
     - 0.72
   * - 5.54
     - hold time over, vtok held, search starts with 8 on trial
     - 8
     - 0.85
     - 0.90
   * - 8.26, 10.98, 13.70
     - trials of bits 2, 1 and 0
     - 4, 6, 7
     - 0.85
     - 0.90
   * - 16.42
     - trials over, final code counted over 1024 cycles
     - 6
     - 0.85
     - 0.90
   * - 26.82
     - neighbour counted
     - 7
     - 0.85
     - 0.90
   * - 37.23
     - band 6 kept, pump_en rises, preset and track_hold fall (``RUN``)
     - 6
     - 0.85
     - 0.90
   * - 41.61
     - lock rises
     - 6
     - 0.60
     - 0.90

Most of the cold start is the search. Each trial takes 2.72 us (256 cycles, the band's settling and
the counter's handshake) and each long count 10.4 us, so a search with both long counts takes about
31.7 us. The hold time puts its start at 5.5 us, and lock comes about 4.4 us after the pump starts.
vtrk starts at 0 V and is within 0.3 mV of mid-code when the search starts.

Tracker
-------

The tracker sets the 6-bit code of the track's DAC, which holds vtrk on the tank's tracking varactor
section. After calibration the band drifts with temperature, and the track takes up that drift so
that vtune stays inside the window where the loop keeps its bandwidth. The track's comparators on
C1's node assert ``high`` while vtune's ripple-free value is above the window (about 1.1 V at 1.8 V)
and ``low`` while it is below (about 0.55 V). They are not timed to ref, and each passes through its
own ``sync2``.

While one comparator alone is asserted, the code takes one step every ``TRACK_CYCLES`` ref cycles,
up on ``high`` and down on ``low``. A step up must move the oscillator the same way as a rise of
vtune, so that the loop then pulls vtune back toward the window. A ref cycle with neither comparator
asserted restarts the interval, and so does a cycle with both, which only a fault or a glitch can
give. A change of direction from one cycle to the next also starts a fresh interval. The first step
therefore comes ``TRACK_CYCLES`` + 2 ref edges after a comparator rises, two of them spent in the
synchroniser, and each later step ``TRACK_CYCLES`` edges after the one before. The code stops at 0
and 63, and ``track_end`` is asserted while it sits at either end. The part then needs a new
calibration at its present temperature. ``track_end`` is registered from the next code rather than
decoded from the code, since a decode could glitch through 63 on the step from 31 to 32.

``TRACK_CYCLES`` is 90000 (900 us), three time constants of the track's filter where it is slowest.
The filter's time constant is 220, 284 and 168 us at tt, ss and ff (Blocks, Track), slow enough that
one DAC step moves the loop by 5 ps or less where the tracking section is steepest (design review,
R24). Three time constants let vtrk settle to within 5% of a step before the next one starts.

As an example, take a part calibrated at -40 C and heated to 125 C. The band falls by 23 to 27 MHz,
the loop raises vtune to follow, and ``high`` rises once vtune passes the window's upper edge. The
code then climbs one step every 900 us until ``high`` falls again, and holds its value from there.

.. list-table:: Ports of ``tracker``
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Meaning
   * - ``clk``
     - in
     - 1
     - ref (100 MHz)
   * - ``rst_n``
     - in
     - 1
     - asynchronous reset, active low, to mid-code
   * - ``high``
     - in
     - 1
     - track comparator, vtune above the window (asynchronous)
   * - ``low``
     - in
     - 1
     - track comparator, vtune below the window (asynchronous)
   * - ``hold``
     - in
     - 1
     - synchronous to ref, forces mid-code and clears the interval
   * - ``code``
     - out
     - 6
     - DAC code, 32 out of reset
   * - ``track_end``
     - out
     - 1
     - asserted while the code is 0 or 63

.. list-table:: Parameter of ``tracker``
   :header-rows: 1

   * - Parameter
     - Value
     - Meaning
   * - ``TRACK_CYCLES``
     - 90000
     - ref cycles between steps (900 us), set by ``hutch_ctrl``

``hold`` acts on the next ref edge. While it is asserted the code sits at mid-code (32) and the
interval is cleared, so with a comparator already asserted the first step comes ``TRACK_CYCLES``
edges after ``hold`` falls. rst_n puts the tracker in the same state at once, with or without the
clock.

In ``hutch_ctrl`` the tracker runs in the ref domain and resets with it. Its ``hold`` is the
sequencer's ``track_hold``, which also leaves the chip for the track cell (Sequences). We register
``track_hold`` in the sequencer rather than decode it from the state, because it drives the switch
across the track's filter resistor and a decode could glitch as the state changes. The same signal
holds the code and bypasses the filter, so vtrk follows the DAC to mid-code within a few
microseconds of a restart instead of the filter's 150 us, and the search counts with the tracking
section at mid-code (design review, R25).

The tracker's own testbench ``tb/tracker_tb.sv`` runs with ``TRACK_CYCLES`` set to 20. It checks the
reset state, the step intervals up and down, restarts from inside the window, from both asserted and
from a reversal, both ends with ``track_end``, ``hold`` at mid-interval and from an end, short pulses
on ``high``, reset between clock edges, and ``track_end`` against the code after every edge.

``tb/hutch_ctrl_tb.sv`` runs ``hutch_ctrl`` with ``TRACK_CYCLES`` set to 40. After every ref edge it
compares ``track_hold`` with ``pump_en`` and cal_fail (high exactly unless the pump runs on a passed
search) and checks that the code is 32 from the edge after ``track_hold`` is seen high. With
``track_high`` asserted from reset, the first step comes 40 edges after ``pump_en`` rises and the
next 40 later. It checks a step down on ``track_low``, a code held inside the window, a step during
the hold-off of a kept-band commit, and the code back at 32 with ``track_hold`` high after a large
commit and after the restart bit. Under cal_fail the code stays at 32 through 50 intervals with
``track_high`` asserted. ``tb/reset_tb.sv`` includes ``track_code``, ``track_hold`` and
``track_end`` among the outputs that must never be unknown, and checks code 32 with ``track_hold``
high in every reset. ``bash tests/test_rtl.sh`` runs every logic testbench.

``rnm/track.sv`` models the track cell (Blocks, Track).

Logic bench
-----------

The logic bench (``benches/logic.py``, bench ``logic`` of ``signoff/hutch.toml``) closes the logic's
loops around the real-number models (Real-number models) in Icarus. ``tb/logic_tb.sv`` holds
``hutch_ctrl`` and ``hutch_rnm``, the track model among them, with the model's ``drift_hz`` input,
and runs one case a simulation on one parameter set of ``tests/cases``. tt, ss and ff are fitted from
the loop bench's block runs at each corner, with the tracking section's table over vtrk and the
track's edges and time constants. tt_low and tt_high are the tt set with every band moved down or
up, so that no band reaches 2.50 or 2.40 GHz. Each case prints one result line, and the script runs
two cases at a time (signoff counts a command bench as one core). It prints ``failures``, the failed
checks of every case and of the reset test, and ``unknown_outputs`` from the reset test
(``tb/reset_tb.sv``, every output sampled each nanosecond through reset with fb running and stopped).
A failed case is listed in the bench's log and its figures are still printed. A compile error, a
missing set, a ``TRACK_CYCLES`` that the script can't read from ``rtl/hutch_ctrl.sv``, or a run that
ends without its result line stops the bench with no figures. Each case writes its own log in the run
folder, with the sequence events (``EVENT`` lines, which also give the track's code and vtrk) used
above. ``bash tests/test_logic.sh`` runs it by hand.

Every case starts at power-up, with vtrk at 0 V. The hold brings it to mid-code through the bias wait
and the preset. In every cold start and restart that the cases check, vtrk must stay within a tenth
of an LSB of mid-code through the search's two long counts, which start about 11 us into the search
and decide the band.

The track's real time scale does not fit a simulation. One step every 90,000 ref cycles (900 us)
through a filter of 168 to 284 us would need tens of milliseconds of simulated time for one drift.
The temperature cases therefore run a second build of the bench in which ``TRACK_SCALE`` = 200
divides ``TRACK_CYCLES`` (to 450 cycles, 4.5 us), the set's filter time constant (to 0.84 to 1.42
us) and the drift's ramp alike. Their ratios, and so the race between drift and track, stay as they
are. The ramp is 20 ms in real time for the whole drift from -40 to 125 C, 100 us scaled, which is
already far faster than a package can heat. The hold's time constant is not scaled, because it races
the band search, which is not scaled either. Note that the scaled filter passes each code step to
the oscillator 200 times as fast, so a step moves the loop by far more than the real 5 ps or less
(design review, R24). The time error stays well inside the flag's thresholds of 1.0 ns or more all
the same (Results), so the scaled cases see no flag that the real rate would not give. Every other
case runs the logic's own ``TRACK_CYCLES`` with the set's own time constants. ``make track-long``
runs one temperature case unscaled, outside CI (Results).

The expected band is the one whose table frequency at the preset vtune, with the drift then applied,
is nearest the target, since the search counts at the preset with the track at mid-code. A runner-up
within two long counts of the same distance is accepted too. The oscillator's frequency is taken from
the model's phase over 2 us and must be within 1 MHz of N.F x 100 MHz. A clean lock means no fall of
lock, no lol and no cal_fail. The track's window is the span from low's rising edge to high's rising
edge in the set (0.486 to 1.116 V at tt).

.. list-table:: Cases
   :header-rows: 1
   :widths: 25 12 63

   * - Case
     - Set
     - Stimulus and pass
   * - ``cold_2p40``, ``cold_2p50``
     - tt, ss, ff
     - N.F 24.0 and 25.0 committed after rst_n. Lock within 50 us of rst_n release, the table's band,
       vtrk at mid-code through the long counts, vtune within 0.4 to 1.3 V at lock and 5 us later,
       lock held clean for 5 us, the frequency right. ``cold_2p50_ss`` (code 0) and ``cold_2p40_ff``
       (code 15) are the targets at the bank's edges, where the final code has no neighbour on one side.
       The same cold start at 24.5 is the first part of ``commit_inside``, ``restart_ends`` and the
       temperature cases, with the same checks.
   * - ``commit_inside``
     - tt, ss, ff
     - From lock at 24.5, a commit to 24.51, then one to 24.49 (0.02 from the running N.F but 0.01
       from the searched one). Each: a retune and no search, band kept, lock dropped within 16 cycles
       and back within 45 us, lol and cal_fail low, lock held 3 us, the frequency right.
   * - ``restart_ends``
     - tt, ss, ff
     - From lock at 24.5, the tracker's code set to 63 and vtrk settled there, with ``drift_hz`` moved
       by the section's move so that the oscillator keeps its frequency (a part that ran to the end of
       the track), then the restart bit. Then the code set to 0 the same way, and a commit to 24.52,
       beyond the threshold. Each: lock held with ``track_end`` high before the restart, one restart
       and one search, vtrk at mid-code through the long counts, relock within 50 us, the band of
       the drift, code 32 and ``track_end`` low, vtune inside the track's window, the frequency
       right (design review, R25).
   * - ``cold_then_hot``
     - tt, ss, ff
     - Cold start at 24.5 with ``drift_hz`` at the set's ``oscillator.drift_cold_hz`` (the band at -40 C
       against the set's temperature), then ramped to ``drift_hot_hz`` (125 C) at the scaled rate. The
       track then steps until neither comparator is asserted, and one interval more. Lock never
       falls, then holds clean for 5 us with vtune inside the track's window, ``track_end`` low and
       the frequency right.
   * - ``hot_then_cold``
     - tt, ff, and ss at 24.86
     - The same from ``drift_hot_hz`` to ``drift_cold_hz``. At ss, N.F 24.86 puts the target 9.5 MHz
       below band 0 at the preset, between bands 0 and 1 and at the end of 24.86 to 24.92 where the
       search leaves vtune lowest, which needs the most of the track's downward reach (design review,
       R23).
   * - ``nf_24p03``
     - tt
     - Cold start at 24.03 (design review, R3: band 9, no cal_fail).
   * - ``band_boundary``
     - tt
     - Cold start midway between bands 7 and 8 at the preset vtune. Either band, lock, vtune in the
       window.
   * - ``commit_during_search``
     - tt
     - 24.0 committed at rst_n, 24.75 committed 6 us into the search. One restart and one new
       search, lock, the band of 24.75.
   * - ``refused_writes``
     - tt
     - From lock at 24.5: N.F 25 + 4096/65536, integer 26, integer 23, and an integer word with
       bit 8 set. Each: cfg_err high, running N.F, band and lock unchanged, no restart or retune.
       A legal commit then clears cfg_err and relocks.
   * - ``slip_fb_fast``, ``slip_fb_slow``
     - tt
     - From lock at 24.5, ``drift_hz`` set so that the band misses the target by 15 MHz with vtune at
       the vc1 clamp (fb fast) or at vdd (fb slow). lol within 40 us, lock low. The tracker's first
       step would come 900 us later, so the track does not act.
   * - ``override_steps``
     - ff
     - From lock at 24.5, the searched band set as override and committed (a restart with the search
       skipped), then commits of +0.1 and -0.1. Each keeps the band with lol low (design review, R4).
   * - ``no_band``
     - tt_low, tt_high
     - Cold start at 25.0 (tt_low) and 24.0 (tt_high). cal_fail high, lock never rises in 80 us.

Results
-------

Figures from ``bash tests/test_logic.sh`` (``python3 benches/logic.py``) by hand on the working tree,
with the parameter sets that ``make cases`` made again with the tracking section's runs (model):
``failures = 0``, ``unknown_outputs = 0``, and 27 of 27 cases passed, with no listed miss. The bench
took 272.7 s of CPU and 142.6 s of wall time, two runs at a time, against the plan's 360 s, on a
machine shared with other runs (300.3 s and 156.3 s in a run just before, with the same figures).
With the 5.5 us hold time in the sequencer, a run by hand gave the same result in 322.3 s of CPU and
168.1 s of wall time, and the clean-clone ``.ci/run`` of commit 3307d82 passed the row logic_bench in
340.7 s of CPU and 370.6 s of wall time, close to the 360 s line. In the clean-clone run of
d25a0b3 (documents alone changed) it took 353.7 s, and the planted fault's rerun 364.2 s, just over
the line. With the parameter sets made again after fb was buffered into the detector, a run by hand
took 317.8 s of CPU and 165.9 s of wall time with 27 of 27 cases passed, and the clean-clone run of
1d24ea2 386.7 s of CPU and 468.5 s of wall time, over the line, and the fault's rerun 315.5 s. With the
sets made again after the pump's switch pairs were made to overlap (tree of ab00127), ``signoff sim
signoff/hutch.toml logic`` by hand passed 27 of 27 cases in 354.3 s of CPU and 187.3 s of wall time,
beside other runs. The lock times in the table below
predate the hold time, which adds about 2 to 5 us to every cold start and restart.
A case takes 3.5 to 20.8 s of wall time, and the six temperature cases take 17.5 to 20.8 s each,
42% of the whole.

.. list-table:: Results (model, ``python3 benches/logic.py``)
   :header-rows: 1

   * - Case
     - Result
     - Band
     - Lock or event (us)
     - vtune at lock (V)
   * - ``cold_2p40`` tt / ss / ff
     - pass
     - 8 / 3 / 15
     - 37.73 / 36.77 / 36.98
     - 0.653 / 0.744 / 0.962
   * - cold start at 24.5 (first part of ``commit_inside`` and ``restart_ends``) tt / ss / ff
     - pass
     - 6 / 1 / 12
     - 39.03 / 38.24 / 38.82
     - 0.602 / 0.560 / 0.692
   * - ``cold_2p50`` tt / ss / ff
     - pass
     - 5 / 0 / 10
     - 37.27 / 26.04 / 38.53
     - 1.002 / 0.890 / 0.774
   * - ``commit_inside`` tt / ss / ff
     - pass
     - kept (6 / 1 / 12)
     - relock 23.03 after each commit
     - 0.548 to 0.711
   * - ``restart_ends`` tt / ss / ff, restart bit from code 63
     - pass
     - 5 / 0 / 11
     - relock 35.13 / 24.80 / 35.38 after the restart
     - 0.872 / 0.848 / 0.968
   * - ``restart_ends`` tt / ss / ff, commit of +0.02 from code 0
     - pass
     - 6 / 1 / 12
     - relock 35.56 / 36.10 / 35.43 after the commit
     - 0.666 / 0.682 / 0.721
   * - ``cold_then_hot`` tt / ss / ff
     - pass
     - 7 / 2 / 12
     - lock held; code 32 to 43 / 36 / 38
     - hot 1.074 / 0.978 / 1.087
   * - ``hot_then_cold`` tt / ss at 24.86 / ff
     - pass
     - 6 / 0 / 11
     - lock held; code 32 to 26 / 15 / 14
     - cold 0.526 / 0.504 / 0.572
   * - ``nf_24p03`` tt
     - pass
     - 8
     - 37.18
     - 0.718
   * - ``band_boundary`` tt (N.F 24.23532)
     - pass
     - 8
     - 37.79
     - 1.120
   * - ``commit_during_search`` tt
     - pass
     - 6
     - 39.17 after the commit
     - 1.078
   * - ``refused_writes`` tt
     - pass
     - kept (6)
     - relock 23.01 after the legal commit
     - 0.615
   * - ``slip_fb_fast`` / ``slip_fb_slow`` tt
     - pass
     - 6
     - lol at 46.25 / 46.21, under 0.2 us after the drift is applied
     - \-
   * - ``override_steps`` ff
     - pass
     - kept (12)
     - relock 4.11 after the override, 23.03 after each step
     - 0.894 at +0.1
   * - ``no_band`` tt_low / tt_high
     - pass
     - 0 / 15, cal_fail
     - no lock in 80 us
     - 1.800 / 0.308

Cold start takes 36 to 40 us wherever the search counts both long windows, inside the
specification's 50 us, and 26 us at ss, 2.50 GHz, where band 0 has no neighbour to count. vtrk
starts at 0 V, and the hold has brought it to within 36, 70 and 13 mV of mid-code at tt, ss and ff
when the search starts 2.2 us after rst_n, and within a microvolt by the long counts. At the start
of the first trial that offset moves the oscillator by 0.3 to 3.2 MHz, against 9.6 MHz a count in a
trial, and it decays with the hold's time constant of 0.5 to 0.9 us.

The temperature cases are where the track acts. Calibrated cold at tt (band 7 at 0.902 V) and
heated, vtune rises with the drift until high asserts near 1.116 V, and the code then climbs one
step every scaled interval. vtune peaks at 1.171 V during the ramp, and 11 steps bring it back to
1.074 V, inside the window. From the start of the ramp to the end of the track's last step the
oscillator's time error against an ideal clock at the target spans 205 to 437 ps (the most at ss,
cold then hot), with the ramp and the filter 200 times faster than real, and no wide-pulse flag
dropped lock. ``cold_then_hot`` at ff, a listed miss before the track, now passes: band 12 is left
at 0.692 V, vtune peaks at 1.228 V, and 6 steps (code 38) bring it back to 1.087 V. The drift in
these sets is 29.3 to 31.7 MHz (Real-number models, Parameter sets).

The ss case of the design review's R23 needs the most reach. At N.F 24.86 the search keeps band 0,
9.5 MHz above the target at the preset, and leaves vtune at 0.639 V. Cooled from 125 to -40 C the
band rises 31.7 MHz, vtune falls to 0.408 V, and 17 steps down (code 15, vtrk 0.401 V) bring it back
to 0.504 V. That is 23.9 MHz of the section's 42.8 MHz downward reach at ss. At ff, hot then cold
takes 18 steps (code 14), and vtune falls to 0.373 V during the ramp, under the 0.4 V edge of the
control window but above the vc1 clamp (0.33 V), and lock holds. At any real rate of heating both
should stay nearer the window, since the ramp here is 20 ms for the whole range.

In ``restart_ends`` the search starts 0.5 to 0.9 us after the restart, with vtrk still 293 to 351 mV
above mid-code from code 63 and 700 to 721 mV below it from code 0, and those offsets reach the
first trial (design review, R25). By the long counts the hold has settled vtrk to within 3 uV, so
every restart keeps the band of the drift: from code 63 (drift -36.9 to -47.8 MHz) one band up in
frequency, and from code 0 back to the band of the cold start. With the filter's 168 to 284 us in
place of the hold the long counts, about 11 us into the search, would still have met 93 to 96% of
that offset.

The unscaled case of ``make track-long`` (``cold_then_hot`` at ff with the logic's own
``TRACK_CYCLES`` of 90,000, the set's filter time constant and the 20 ms ramp) was not run. It
simulates about 21 ms, and at the 0.11 to 0.13 s of CPU a simulated microsecond that the whole bench
took (272.7 to 331.5 s for its 2,524 us in three runs), it would run 38 to 46 minutes, past the 20
minutes that was set for it.

The planted fault ``logic_no_settle_hold`` (a kept-band commit no longer starts the hold-off) was run
by hand on a patched copy of the logic, the models, the bench and these sets (``build/logic_fault``):
``failures = 13`` in five cases, as before the track. In ``commit_inside`` at every corner and in
``refused_writes`` lock stayed high after a kept-band commit, and in ``override_steps`` lol rose
after the +0.1 and -0.1 steps as the design review's R4 describes. That run took 283.6 s of CPU.

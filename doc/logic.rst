Control logic
=============

The logic of HUTCH runs from the 100 MHz reference. It brings the PLL up from rst_n, picks the
oscillator's band by counting fb edges, tells the user when the loop is locked and when lock was
lost, and takes the ratio N.F through a small register file. The MASH 1-1 that sets the divider's
ratio each cycle runs from fb. The SystemVerilog is in ``rtl/``, one module a file.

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
     - Start-up order, calibration restarts and the settling hold-off after a kept-band commit.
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
     - Code of the track's DAC, stepped from the track's two comparators (Tracker, below). Not yet
       instanced in ``hutch_ctrl``.

The fb domain is timed at 8.5 ns, and p must be settled at the divider within 3.0 ns of fb rising.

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
   The sequencer waits 200 ref cycles. A commit here is not acted on, since the search that follows
   reads the new N.F anyway.
2. ``PRESET``. The preset pulls vtune up from the vc1 clamp. The vtune sense turns the oscillator's
   tail on once vtune passes its threshold, and raises vtok while vtune is within about 0.1 V of the
   preset. vtok must stay high for 16 cycles. With no vtok in 4000 cycles cal_fail rises and the
   sequencer stops.
3. ``SEARCH``. Four trials of 256 cycles, MSB first, each keeping its bit set when fb runs fast
   (the frequency falls as the code rises). The final code is then counted over 1024 cycles,
   and so is its neighbour on the side the count points to. The nearer of the two is kept, and
   cal_fail is judged on that code's own count (more than 7 counts off).
4. ``RUN``. The pump is enabled and the preset released. lock rises after 256 cycles without a
   wide-pulse flag, unless cal_fail is set, in which case the band is kept and lock never rises.

A calibration restart (by register or by the commit rule) goes back to ``PRESET`` with the preset
on and the pump off, aborts any search and clears lol. lol is otherwise sticky from the first loss
of lock after the last calibration.

The timing below is from case ``cold_2p45_tt`` of the logic bench (model, run ``sim`` below, tt
parameter set, N.F = 24.5). Times are from rst_n release.

.. list-table:: Cold start at N.F = 24.5, tt set (model)
   :header-rows: 1

   * - Time (us)
     - Event
     - Band
     - vtune (V)
   * - 0
     - rst_n released
     - 8
     - 0.23
   * - 0.025
     - bias_en and preset rise (``BIAS``), N.F committed right after
     - 8
     - 0.28
   * - 1.05
     - vtok rises
     - 8
     - 0.75
   * - 2.19
     - bias wait over, vtok held, search starts with 8 on trial
     - 8
     - 0.84
   * - 4.91, 7.63, 10.35
     - trials of bits 2, 1 and 0
     - 4, 6, 7
     - 0.85
   * - 13.07
     - trials over, final code counted over 1024 cycles
     - 6
     - 0.85
   * - 23.47
     - neighbour counted
     - 7
     - 0.85
   * - 33.88
     - band 7 kept, pump_en rises, preset falls (``RUN``)
     - 7
     - 0.85
   * - 36.44
     - lock rises
     - 7
     - 0.95

Most of the cold start is the search. Each trial takes 2.72 us (256 cycles, the band's settling and
the counter's handshake) and each long count 10.4 us, so a search with both long counts takes about
31.7 us, and lock comes about 2.9 us after the pump starts.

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
calibration at its present temperature.

As an example, take a part calibrated at -40 C and heated to 125 C. The band falls by 23 to 27 MHz,
the loop raises vtune to follow, and ``high`` rises once vtune passes the window's upper edge. The
code then climbs one step every 100 us until ``high`` falls again, and holds its value from there.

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
     - 10000
     - ref cycles between steps (100 us)

``hold`` acts on the next ref edge. While it is asserted the code sits at mid-code (32) and the
interval is cleared, so with a comparator already asserted the first step comes ``TRACK_CYCLES``
edges after ``hold`` falls. rst_n puts the tracker in the same state at once, with or without the
clock.

The tracker is not instanced in ``hutch_ctrl`` yet. There it is to run in the ref domain, held by
a decode of the sequencer's state (every state but ``RUN``, and ``RUN`` while cal_fail is set), so
that the code sits at 32 from reset through the preset and the band search, through every restart of
calibration and while cal_fail stands.

The tracker's own testbench ``tb/tracker_tb.sv`` runs with ``TRACK_CYCLES`` set to 20. It checks the
reset state, the step intervals up and down, restarts from inside the window, from both asserted and
from a reversal, both ends with ``track_end``, ``hold`` at mid-interval and from an end, short pulses
on ``high``, and reset between clock edges.

``rnm/track.sv`` models the track cell (Blocks, Track), but the loop models do not carry it yet, so
the logic bench has no track.

Logic bench
-----------

The logic bench (``benches/logic.py``, bench ``logic`` of ``signoff/hutch.toml``) closes the logic's
loops around the real-number models (Real-number models) in Icarus. ``tb/logic_tb.sv`` holds
``hutch_ctrl`` and ``hutch_rnm`` with the model's ``drift_hz`` input, and runs one case a
simulation on one parameter set of ``tests/cases``. tt, ss and ff are fitted from the loop bench's
block runs at each corner. tt_low and tt_high are the tt set with every band moved down or up, so
that no band reaches 2.50 or 2.40 GHz. Each case prints one result line, and the script runs two
cases at a time (signoff counts a command bench as one core). It prints ``failures``, the failed
checks of every case and of the reset test, and ``unknown_outputs`` from the reset test
(``tb/reset_tb.sv``, every output sampled each nanosecond through reset with fb running and stopped).
A failed case is listed in the bench's log and its figures are still printed. A compile error, a
missing set, or a run that ends without its result line stops the bench with no figures. Each case
writes its own log in the run folder, with the sequence events (``EVENT`` lines) used above.
``bash tests/test_logic.sh`` runs it by hand.

The expected band is the one whose table frequency at the preset vtune is nearest the target, as the
search counts at the preset. A runner-up within two long counts of the same distance is accepted
too. The oscillator's frequency is taken from the model's phase over 2 us and must be within 1 MHz
of N.F x 100 MHz. A clean lock means no fall of lock, no lol and no cal_fail.

.. list-table:: Cases
   :header-rows: 1
   :widths: 25 12 63

   * - Case
     - Set
     - Stimulus and pass
   * - ``cold_2p40``, ``cold_2p45``, ``cold_2p50``
     - tt, ss, ff
     - N.F 24.0, 24.5 and 25.0 committed after rst_n. Lock within 50 us of rst_n release, the
       table's band, vtune within 0.4 to 1.3 V at lock and 5 us later, lock held clean for 5 us,
       the frequency right. ``cold_2p50_ss`` (code 0) and ``cold_2p40_ff`` (code 15) are the targets
       at the bank's edges, where the final code has no neighbour on one side.
   * - ``commit_inside``
     - tt, ss, ff
     - From lock at 24.5, a commit to 24.51, then one to 24.49 (0.02 from the running N.F but 0.01
       from the searched one). Each: a retune and no search, band kept, lock dropped within 16 cycles
       and back within 45 us, lol and cal_fail low, lock held 3 us, the frequency right.
   * - ``commit_beyond``
     - tt, ss, ff
     - From lock at 24.5, a commit to 24.52. One restart and one search, relock within 50 us, the
       table's band, vtune in the window, the frequency right.
   * - ``cold_then_hot``
     - tt, ss, ff
     - Cold start at 24.5, then ``drift_hz`` ramped over 20 us to the set's ``oscillator.drift_hz``
       (the band's shift from -40 to 125 C). Lock never falls, then holds clean for 10 us hot with
       vtune inside 0.4 to 1.3 V and the frequency right. A listed miss at every corner (below).
   * - ``nf_24p03``
     - tt
     - Cold start at 24.03 (design review, R3: band 9, no cal_fail). The set's table gives band 9.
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
   * - ``restart``
     - tt
     - From lock at 24.5, the restart bit alone. One search, the same band, relock, the frequency right.
   * - ``slip_fb_fast``, ``slip_fb_slow``
     - tt
     - From lock at 24.5, ``drift_hz`` set so that the band misses the target by 15 MHz with vtune at
       the vc1 clamp (fb fast) or at vdd (fb slow). lol within 40 us, lock low.
   * - ``override_steps``
     - ff
     - From lock at 24.5, the searched band set as override and committed (a restart with the search
       skipped), then commits of +0.1 and -0.1. Each keeps the band with lol low (design review, R4).
   * - ``no_band``
     - tt_low, tt_high
     - Cold start at 25.0 (tt_low) and 24.0 (tt_high). cal_fail high, lock never rises in 80 us.

Results
-------

Figures from ``signoff sim signoff/hutch.toml logic`` of the working tree with the parameter sets
that ``make cases`` made again with the whole tuning range, the pulse run and the vtune step runs
(run ``sim``, model): ``failures = 0``, ``unknown_outputs = 0``, and 27 of 28 cases passed, the
other being the listed miss ``cold_then_hot`` at ff. The bench took 272.8 s of CPU and 141.9 s of
wall time on this machine, against the plan's 360 s, beside a loop bench at tt. A case takes 5 to
16 s. The oscillator's lag and the filter's gate branch add their own steps while the gates relax,
and the sets before them took 162.8 s of CPU.

.. list-table:: Results, run ``sim`` (model)
   :header-rows: 1

   * - Case
     - Result
     - Band
     - Lock or event (us)
     - vtune at lock (V)
   * - ``cold_2p40`` tt / ss / ff
     - pass
     - 8 / 3 / 15
     - 38.33 / 36.44 / 36.77
     - 0.650 / 0.810 / 0.876
   * - ``cold_2p45`` tt / ss / ff
     - pass
     - 6 / 1 / 13
     - 38.43 / 38.24 / 39.70
     - 0.601 / 0.625 / 1.030
   * - ``cold_2p50`` tt / ss / ff
     - pass
     - 5 / 0 / 10
     - 37.08 / 26.93 / 38.68
     - 1.022 / 0.941 / 0.659
   * - ``commit_inside`` tt / ss / ff
     - pass
     - kept (6 / 1 / 13)
     - relock 23.03 after each commit
     - 0.585 to 1.052
   * - ``commit_beyond`` tt / ss / ff
     - pass
     - 6 / 1 / 13
     - relock 36.76 / 36.52 / 37.92 after the commit
     - 0.638 / 0.661 / 1.078
   * - ``cold_then_hot`` tt / ss
     - pass
     - 6 / 1
     - lock held, drift -26.8 / -27.1 MHz
     - hot 1.127 / 1.148
   * - ``cold_then_hot`` ff
     - listed miss: lock fell at 61.32 us with the drift at -19.0 MHz
     - 13
     - lol hot, drift -26.0 MHz
     - hot 1.890 (vdd)
   * - ``nf_24p03`` tt
     - pass
     - 8
     - 38.67
     - 0.707
   * - ``band_boundary`` tt (N.F 24.23665)
     - pass
     - 7
     - 38.94
     - 0.609
   * - ``commit_during_search`` tt
     - pass
     - 6
     - 37.33 after the commit
     - 1.086
   * - ``refused_writes`` tt
     - pass
     - kept (6)
     - relock 23.01 after the legal commit
     - 0.614
   * - ``restart`` tt
     - pass
     - 6
     - relock 37.33 after the restart
     - 0.601
   * - ``slip_fb_fast`` / ``slip_fb_slow`` tt
     - pass
     - 6
     - lol at 45.65 / 45.61, under 0.2 us after the drift is applied
     - \-
   * - ``override_steps`` ff
     - pass
     - kept (13)
     - relock 2.91 after the override, 23.03 after each step
     - 1.265 at +0.1
   * - ``no_band`` tt_low / tt_high
     - pass
     - 0 / 15, cal_fail
     - no lock in 80 us
     - 1.800 / 0.308

Cold start takes 36 to 40 us wherever the search counts both long windows, inside the
specification's 50 us, and 27 us at ss, 2.50 GHz, where band 0 has no neighbour to count. With
these sets the design review's N.F = 24.03 at tt (R3) lands in band 8, since the bands moved down
when vcobuf grew (Blocks, Quad bench); no cal_fail either way.

``cold_then_hot`` at ff fails and stays in as a listed miss (``MISSES`` in ``benches/logic.py``),
which the bench logs but does not count in ``failures``. The search leaves band 13 at 1.03 V, and
the set's drift (26 MHz from -40 to 125 C) is more than the band gains up to vdd, where its table now
ends flat at 2491 MHz. So vtune runs to the rail, lock falls part way through the ramp and lol rises.
At tt and ss the search leaves bands 6 and 1 near 0.6 V, and hot vtune settles at 1.13 and 1.15 V,
inside the window, so those cases pass and came off the list. With the old sets (three vtune points
and extended end segments) all three held lock at 1.46 to 1.65 V, which a real tuning curve can't
do. Where the search leaves vtune depends on the band edges, so the drift is still a limit of the
tuning range against temperature, and the track is the fix (Design failures).

The planted fault ``logic_no_settle_hold`` (a kept-band commit no longer starts the hold-off) was run
on a patched copy of the tree with the sets that came before these: ``failures = 13`` in five cases (``commit_inside``
at every corner, ``refused_writes`` and ``override_steps``, where lol rose after the +0.1 and -0.1
steps as the design review's R4 describes).

Closed loop
===========

The loop bench (``benches/loop.py``, bench ``loop`` of ``signoff/hutch.toml``) shows at tt, ss and ff
that HUTCH locks with every analog block on transistors. A whole transistor run from a 300 ps phase
error to lock lasts over half an hour a corner at CI's rate, so the bench uses the specification's
two-run form. A settling run with the oscillator and both dividers behavioural, fitted at the corner,
and the detector, pump, filter, bias and the track's comparators on transistors, gives the lock
rows. The first ten reference cycles of one whole transistor deck show that the divider counts what
the modulator sets and that the pump corrects the error in the right direction. That deck also
carries a fraction-word step for the comparison with the real-number models (Real-number models),
and gives the power.

Every run of the bench is made at the corner it judges, in its own run folder, and nothing is read
from another bench or an earlier run. ``make loop`` runs it at tt by hand.

Sequence
--------

1. Block runs, side by side. Each writes its results into the run folder (``oscillator.json``,
   ``pump.json``, ``divider.json``, ``bias.json``); the real-number models are fitted from them
   (Real-number models). The pump runs include the flag searches and the spur run at the window's
   centre for the sampling switch's times, and a bias start-up run sits beside the divider run.
   The oscillator runs near the preset, the alignment and the transistor deck are the bench's
   longest path and follow each other at once. The table's wide runs, the pump, divider, bias and
   sense runs, and the dynamic runs of step 2, sit 10 below them in the scheduler (nice values), and
   above the blocks bench's runs at 19.

   * Oscillator. The oscillator runs with its bias, vtune sense, buffers, phase generator and
     serializer loads, pump off, from the filter held at a vtune (``spice/behav/open_views.spice``
     leaves out the feedback divider, the detector and the pump, which do not act on the oscillator
     with the pump off). The band and the controls are held by sources in these runs, and the
     modulator alone runs in Icarus. Each point is a 60 ns run whose frequency is read over its
     last 30 ns.
     Bands 3, 8 and 13 at 0.85 V are run first, and a quadratic in the band code through them picks
     the band nearest the target. Three runs of that band at the estimated vtune and 0.15 V either
     side then give its f(vtune), from which the preset vtune is found, and runs at 0.3, 1.0 and
     1.4 V and vdd (and 0.6 V where no first point lies within 0.1 V of it) complete its table from
     0.3 V to vdd. The track cell is in these runs with its code at 32 on sources. Two copies of
     tankcap driven by the measured tank swing, one with vtune stepped by 20 mV, give the bank's
     capacitance on vtune.

     Every point starts with the bank's inner nodes at their DC values. As the swing builds over the
     first 4 ns, it moves the mean of each AC-coupled node at once (at tt the varactors' gates by up
     to 14 mV, the bank's switch nodes by 6 mV and vtune by +2.6 mV), and the gate resistors take
     that move back over 50 ns and more. A run from the DC values therefore drifts by 0.12 MHz over
     its first 100 ns at tt, and one from means carried over from another run by 0.21 MHz (open
     decks of 120 ns by hand, schematic, band 6 at 0.639 V, with the track cell as it was before its
     new DAC). So the three runs around the preset give each node's DC value and its move at the
     start, a line through its means over pairs of ph0 periods from about 3 to 13 ns, read at 2 ns.
     The deck's start (the preset) holds each node at rest offset by its move, and vtune below the
     preset by its own, so that their means sit at their settled values from the first cycles. Each
     node starts from a source of its own through a switch (1 mohm) that lets go within the first
     0.1 ps, and not under ``.ic``: for every ``.ic`` node ngspice scans each node of the circuit at
     every iteration of the operating point, and with the bank's 52 nodes under ``.ic`` that scan took
     about 45 s of the 72 s operating point of the whole deck at tt (10 ns of the alignment run by hand,
     alone on the machine). The switch is closed while its control is low, so it holds through
     ngspice's source stepping, which scales the control with every source as it scales an ``.ic``
     value (``doc/failures.rst``, Loop bench). Against the ``.ic`` start, the first fb edge of that
     run moved by 18 fs and vtune by 2 uV, and the operating point of the alignment run at ff
     matched the ``.ic`` one to 1 nV. A run from that start goes on at once, while the rest of the table runs below the
     bench's longest path, and it corrects the offsets once more, since the nodes move one another: after the first estimate the switch nodes sat about 2 mV and vtune
     0.4 mV off at tt. That run also gives the settled oscillator's frequency at the preset, 0.28 MHz at
     tt below the table's, whose runs read high because they start from the DC values. The whole
     table moves by that difference, and the preset vtune is found again on it (The deck against the
     models).
   * Pump and filter (``benches/pump.py``). The detector and pump with vc1 held at 0.4, 0.85 and
     1.3 V give the charge a cycle at fb offsets of 20 ps either way and 300 ps, so the pump
     currents and the zero-charge (static) offset at each vc1. An AC run of the filter gives R1, C1,
     C2, R3 and C3 by a fit, and two transients give the preset from 0 V and the vc1 clamp.
   * Divider (``benches/divider.py``). The MMD, clocked at the target frequency through a kit
     inverter from a 50 ohm source, counts the ratios 23, 24, 25 and 26 with p changed 2.8 ns after
     each fb edge, and gives fb's delay from the clock edge that ends a division.

2. Dynamic runs, at the preset once every block run has ended (Real-number models, The pulse run and The
   vtune step run). The detector, pump and filter from lock with fb 300 ps and 1 ns late, then early,
   give R3 and the sampling switch's charge in place of the AC run's R3. Two oscillator runs of
   220 ns, one with vtune stepped by 20 mV, give the bank's lag for the models and for the settling
   run's oscillator. Beside them, an open deck of 118 ns in the oscillator runs' form starts from
   the deck's own start with the pump off, and shows how far the oscillator drifts before the loop
   acts (``open_drift_mhz``, Definitions).

3. Alignment. A 40 ns whole deck with the logic running and its pump enable off, at the preset band
   and vtune, gives the time of
   the first fb edge at the detector, the reference's delay from its source to the detector and vtune's
   drift. A 40 ns open-loop settling deck does the same for the settling run.

4. Transistor deck and settling run, side by side, one ngspice thread each. The deck starts as soon
   as its alignment ends, and the alignment as soon as the oscillator runs end; the settling run starts
   once the other block runs and the dynamic runs have given its oscillator and its fb delay.

   * The transistor deck holds ``spice/hutch.spice`` with every leaf cell from its schematic, the
     track cell among them between C1's node and the tracking section's vtrk, the serializer loads
     on the four phases, and the reference through 50 ohm with 150 ps edges into a kit clkbuf_2.
     The control logic (``rtl/hutch_ctrl.sv``) runs in Icarus through d_cosim, started in its
     running state with the band override at the preset band (Logic in the runs below). It drives
     p, the band, the pump enable, the preset, the bias enable and the track's code and hold, and
     reads the track's two comparators. Its p reaches the divider 2.8 ns after fb rises, near the
     latest that the divider's read window allows. The deck starts settled: every filter node at
     the preset vtune but vtune itself, which starts below it by its move at the start, the bank's
     inner nodes offset from their DC values as step 1 found, the track's DAC and filter at their
     DC values for code 32 from the operating point, and both detector flip-flops reset. The
     reference leads the first fb edge by 300 ps at the detector.
     From 0.5 us the fraction register is written 6554/65536 (0.1 in N.F) away and committed, down
     when the preset vtune is above 0.85 V and up when it is below, so vtune moves toward the middle
     of the window. The deck lasts 1.0 us at 8 ps steps.
   * The settling run keeps the detector, pump, filter, bias, vtune sense and reference buffers on
     transistors. The oscillator is an XSPICE ``d_osc`` with the chosen band's f(vtune) from step 1
     as its table. Its control is vtune less the move of a branch that stands for the bank's
     varactors and their gates, fitted to the vtune step runs, and held inside the table's range;
     the same branch loads vtune (``spice/behav/settle_views.spice``). The track is ``track_settle``,
     which the bench cuts from the cell's netlist (``comparator_view`` in ``benches/loop.py``): the
     window comparators with their reference taps and bias stay on transistors, since they load
     C1's node and feed the logic, and the DAC and its filter are left out with vtrk tied, since
     d_osc does not read it. The cut fails if the comparators ever share a net with the DAC. With
     the DAC in, a trial settling run took 1,404 s of CPU at tt against its line of 1,100 s.
     ``benches/cosim/settle_cosim.sv`` holds the control
     logic, started running as in the deck, and a behavioural divider that counts the d_osc clock
     for fb with the logic's p, and halves it for ph0. Its outputs come out after the divider run's
     fb delay. It starts from the same preset with the same 300 ps lead and lasts 3 us.

The divider in the whole deck leaves its operating point with an fb edge about 0.6 ns into the run,
and its first cycle runs about 90 ps long (tt). The reference is a PWL of 150 ps edges whose first
edge may start before time 0, so it can lead that first fb edge. Every deck starts with the
divider's clock ckd low, because the latched clock buffer left free can park ckd near mid-rail and
give an extra fb edge 3.3 ns after the first. At ff the first fb edge can come too early for a full
300 ps lead through the reference buffers. The reference's first edge then starts 140 ps before time
0, the earliest the source allows, and the step is read from the deck's own cycles.

Co-simulated modules
~~~~~~~~~~~~~~~~~~~~

ngspice lowercases d_cosim's ``sim_args``. A module named by a path with a capital letter is not
found, and ngspice then only warns and runs on with the outputs low, or hangs. The bench therefore
builds each module with Icarus into its run folder under a lowercase name and names it relative to
that folder, where ngspice runs. Before every run ``benches/common.py`` checks that each d_cosim
module of the deck exists at its lowercased name, and while a run goes it watches the log. "Unable to
open input file" or "mismatched XSPICE/co-simulator" in a log fails the run at once, and a run that
hangs after such a message is stopped. ``benches/cosim_test.py`` runs a short co-simulation deck
from a folder whose name has capitals. Icarus's own "syntax error" on a module it cannot read also
stops the run, and so does a line with the prefix ``hutch_ctrl_cosim error:``, which the logic's
wrapper prints when its running state does not hold.

Logic in the runs
~~~~~~~~~~~~~~~~~

ngspice crashes with two d_cosim instances in one deck, so every piece of logic that acts in a run
sits behind one module with one input and one output vector. ``benches/cosim/hutch_ctrl_cosim.sv``
wraps ``rtl/hutch_ctrl.sv`` for the alignment runs, the transistor deck and ``--long``, and
``benches/cosim/settle_cosim.sv`` holds the same wrapper beside the settling run's divider. The
adc bridges (ref, fb, wide, vtok and the track's high and low) switch at vdd/2 with 20 ps of delay,
and rst_n is tied high. In the decks the track's nets carry the prefix ``track_`` (``track_code5``
to ``track_code0``, ``track_hold``, ``track_high``, ``track_low``), apart from the hold source
below.

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - Plusarg
     - Meaning
   * - ``+start_band``, ``+n_int``, ``+frac``
     - band under the override and N.F of the running state
   * - ``+pump_en``
     - 1 for the closed loop, 0 for the alignment runs
   * - ``+step_ns``, ``+step_frac``
     - the fraction's register write and commit, from this time on

A cold start through the bias wait, the vtok wait and the band search takes about 40 us, far
beyond any transistor run. So the wrapper pulses the core's reset at 1 ps and deposits the running
state at 3 ps by hierarchical assignment: both reset synchronisers released, the sequencer in its
run state with the bias on, the preset off and the pump enable from the plusarg, the band in the
band search, and N.F in the registers, in the ratio's holding register and in the fb domain. The
band override is set at the run's band in both the staged and the running registers, so a later
commit sees no change of override. The tracker starts released at mid-code (32) with its interval
cleared, so it could step no sooner than TRACK_CYCLES into the run, and the track's hold is low. The
wrapper checks on every ref edge that the sequencer stays in its run state, that the tracker is not
held and that no commit is refused.

d_cosim gives zeros at the operating point. Every output that starts high (p3 for p = 8, the band
bits, the pump enable, the bias enable and the track's code[5] for code 32) is therefore held high
through an OR with a hold source until 5 ns, and the logic's own outputs, which have been equal to
the held levels since 2.8 ns, take over then. The operating point is thus the running state, and the
track's DAC and filter start at their DC values for code 32.

The deck's fraction step is two register writes, each set up on a falling edge of ref so that it
is taken on the rising edge 5 ns later: the fraction at address 0, then a commit at address 3.
Under an unchanged override ``rtl/regs.sv`` treats the commit as a kept-band retune. Lock is
dropped and loss-of-lock counting is held off for the next 2048 reference cycles, longer than any
of these runs, and the band and the pump stay as they were. The new N.F then crosses to the fb
domain under the handshake, is loaded on one fb edge, and the modulator first counts with it on
the next. Which fb edge that is depends on the
run, so the wrapper prints its time (``hutch_ctrl_cosim: modulator took fraction ... on the fb
edge at ... ps``). The bench reads that line from the deck's log, and a missing or unreadable line
fails it. The fraction step's time for the models' stimulus (``model_starts.json``), the deck's
figures and the comparison with the models is 5 ns before that edge, where the models' own
modulator input steps.

Before the logic, the deck held the band and the controls on sources and ran ``rtl/mash11.sv``
alone. Both forms were run by hand for 100 ns at tt (band 7, vtune 0.966 V, schematic, the bench's
own decks with a preset written for the check). The ten p codes read 5 ns after each fb edge were
the same (8 9 9 8 8 9 9 8 9 8), but the fb edges drifted apart by up to 7.3 ps and vtune by about
1 mV. With the band and the controls put back on sources and the logic left in, a 20 ns run gave
the old deck's fb edges to within 0.0001 ps and its vtune to within 1e-8 V. So the drift comes with
the dac bridges on the control nets and not from the logic. The operating points of the two
forms differ by about 1e-7 V, and the oscillator's start from its kick most likely carries that
on. The settling run, which has no tank, gave fb edges within 0.4 ps of the old form's over 400 ns.

The figures below come from ``signoff sim signoff/hutch.toml loop --corner tt`` (schematic) of a
copy of the working tree whose block runs did not yet hold the vtune sense run, and whose wrapper
still let the reset state through as a 2 ps pulse on b3 at 2.8 ns. A 500 ns rerun of the deck with
the wrapper as it is now gave the same ``model_phase_err_pct``. It ran on this machine with other
runs beside it.
In its deck the fraction was committed on the ref edge at 530 ns, and the modulator took it on the
fb edge at 570.138 ns, so the models and the deck's figures place the step at 565.1 ns. The
earlier figures are those of the clean-clone ``.ci/run`` of commit 9fc61bd.

.. list-table:: Loop bench at tt with the logic in the runs
   :header-rows: 1

   * - Figure
     - With the logic
     - 9fc61bd
     - Limit
   * - ``lock_pe_ps``
     - 1.62
     - 1.61
     - 50
   * - ``lock_offset_ps``
     - 32.2
     - 32.2
     - 50
   * - ``lock_count_errors``
     - 0
     - 0
     - 0
   * - ``lock_sign`` (rise, deck / models)
     - 1 (0.618 / 0.936 MHz)
     - 1 (0.676 / 0.936 MHz)
     - 1
   * - ``power_mw``
     - 17.2
     - 17.2
     - 50
   * - ``model_phase_err_pct``
     - 6.08
     - 1.84
     - 20
   * - ``model_freq_err_pct``
     - 2.08
     - 1.67
     - 20
   * - ``model_undershoot_pct``
     - 33.4
     - 33.4
     - 20 (not met in either)

Every row that was met is still met, but ``model_phase_err_pct`` moved from 1.84 to 6.08. Its
first 50 cycles do not depend on the step's time, and the logic does not move them either. Three
500 ns runs of the deck by hand from this run's preset, with signoff's ngspice settings, gave 1.85
with the modulator alone and the controls on sources, 1.86 with the logic and the controls on
sources, and 6.08 with the logic and the controls on its dac bridges, as the bench has them. With
the bridges the loop's offset over cycles 20 to 50 sits 15 ps higher (221.5 against 206.5 ps) and the
fb edges lie up to 16 ps from the old deck's. Why the bridges on the static control nets move the
loop that far is not found yet. The wrapper of the signoff run still let the core's reset state
through, as a 2 ps pulse of 72 mV on b3 at 2.8 ns. It now holds its outputs low until the running
state is in, and a 500 ns run with it gave the same 6.08.

.. list-table:: Run times of that run (CPU, wall)
   :header-rows: 1

   * - Run
     - Time
   * - oscillator, bands 3, 8 and 13 / the band's f(vtune) (three 60 ns runs each)
     - 106 s, 46 s / 96 s, 49 s
   * - pump and filter, with the flag searches and the spur run
     - 286 s, 142 s
   * - divider and bias start-up
     - wall 95 s (bias start-up 1 s of CPU)
   * - settling alignment, 40 ns / alignment, whole deck 40 ns
     - 10 s, 10 s / 106 s, 106 s
   * - settling run, 3.0 us
     - 920 s, 925 s
   * - transistor deck, 1.0 us
     - 1739 s, 1745 s
   * - the models' two runs (Icarus)
     - wall 0.4 s
   * - whole bench, wall
     - 1995 s

The deck and the settling run ran 70% and 48% slower than in the run of 85e2043 at tt alone, with
other runs on the machine beside them. Run side by side
by hand, 50 ns of the whole deck took 104.5 s of CPU with the logic against 89.3 s with the
modulator alone, and 400 ns of the settling run 96 s against 100 s. So the logic and its bridges
cost the whole deck about a fifth more time and the settling run nothing measurable, and the rest
was load.

Definitions
-----------

The detector offset of a reference cycle is the time from the reference's rising edge at the
detector (``xhutch.refd``) to the rising edge of fb at the detector (``xhutch.fbd``, two buffers after
the divider's output), at vdd/2, positive when fb lags. The k-th
reference edge is always paired with the k-th fb edge, so a slip shows as a growing offset.

The modulator moves every fb edge by its own pattern, up to about one oscillator period either way.
We remove it before an offset figure is taken. The modulator's phase of cycle k is the sum over the
earlier fb cycles of (ratio - N.F) oscillator periods, with the ratios from a replica of
``rtl/mash11.sv`` (``benches/steps.py``). The replica is shifted by the number of cycles (two early to
two late) that leaves the smoothest offsets, which finds out when the divider applies the modulator's
ratio. The lock point is where the offsets settle: the pump's static offset at the preset vtune
(from the bench's pump runs) less the long-run mean of the modulator's phase.

.. list-table::
   :header-rows: 1
   :widths: 18 16 50

   * - Figure
     - Run
     - Definition
   * - ``lock_pe_ps``
     - settling run
     - The behavioural oscillator's phase at each reference edge, counted from the edges of ph0 (its
       clock halved) by interpolation, against an ideal clock at N.F x 100 MHz. Its mean over the
       last 20 reference cycles is removed and the peak of what is left is taken.
   * - ``lock_offset_ps``
     - settling run
     - Magnitude of the mean detector offset over the last 20 cycles, the modulator's phase removed,
       against the lock point.
   * - ``lock_count_errors``
     - transistor deck
     - Cycles of the ten after the first in which the divider did not count 16 + p oscillator
       periods (p read 5 ns after the fb edge that starts the cycle, counted on ``xhutch.ckd``), or
       whose reference cycle does not hold exactly one fb edge. The first division starts from the
       deck's operating point, where only the clock's level sets the divider's state.
   * - ``lock_sign``
     - transistor deck
     - 1 when the oscillator's mean frequency (from ph0's edges) over cycles 8 to 10 exceeds that over
       cycles 1 to 2 by at least half the rise that the real-number models give for the same cycles,
       else 0. Cycle 1 starts at the second reference edge, after the division from the operating
       point. The models (Real-number models) run the deck's stimulus from the deck's own start.
   * - ``power_mw``
     - transistor deck
     - Average power of the IP's own supply over reference cycles 30 to 50, before the fraction step.
   * - ``open_drift_mhz`` (no row)
     - open deck
     - The tank's mean frequency over 80 to 110 ns less that over 10 to 30 ns, lock_sign's cycles,
       from the zero crossings of outp - outn. Each window's count has its ends interpolated between
       crossings and is averaged over the window slid through one reference period, so the
       reference's kicks and the crossings' own error cancel to about 1 kHz. The start is taken as
       settled when the figure is 0.02 MHz or less either way.

A free-running oscillator within 1 MHz of its target keeps its phase ramp inside 50 ps over 20
cycles, so it passes ``lock_pe_ps``. It keeps its 300 ps of offset or drifts away from it, so it fails
``lock_offset_ps``, and its frequency does not rise, so it fails ``lock_sign``.
``benches/steps_test.py`` holds an oscillator 1 MHz off to all three.

Results
-------

The figures below come from ``signoff sim signoff/hutch.toml loop --corner tt`` and ``--corner ff``
on the working tree with the track cell joined (schematic, output folders ``build/loop_work/sim_tt2``
and ``build/loop_work/sim_ff2``), run by hand on this machine beside other runs. The ss corner was
not run with the track cell, and its figures are still those of the clean-clone ``.ci/run`` of
commit 37033e8 (vtrk on a source at mid-code), which are given in parentheses for every corner. The
transistor deck holds every leaf cell, the track among them. The settling run holds the detector,
pump, filter, bias and the track's comparators, with the oscillator and dividers behavioural and
fitted at the corner.

The clean-clone ``.ci/run`` of commit 3307d82 then ran the bench at all three corners. At tt and ff
it gave the same figures as these runs by hand, but for ``model_phase_err_pct`` at ff, which it gave
as 3.25 after the pairing of the first cycle was mended (8.35 by hand before). At ss it gave
``lock_pe_ps`` 1.22, ``lock_offset_ps`` 28.4, ``lock_count_errors`` 0, ``lock_sign`` 1,
``model_phase_err_pct`` 7.19, ``model_freq_err_pct`` 1.45 and ``model_undershoot_pct`` 5.07, every
row met. Its ``open_drift_mhz`` at ss is 0.027 MHz, over the 0.02 MHz taken as a settled start, while
tt and ff gave 0.015 and 0.003 MHz. The ss start is not looked into yet.

.. list-table:: Block runs and preset
   :header-rows: 1

   * - Corner
     - Band, preset vtune
     - Gain at the preset
     - Settled oscillator against the table
     - vtune's move at the start
     - Bank load on vtune, swinging / still
     - Static offset at 0.4, 0.85, 1.3 V
     - ref's delay to the detector
   * - tt (1.80 V, 27 C)
     - 6, 0.646 V (0.639 V)
     - 53.1 MHz/V
     - -0.281 MHz
     - +3.05 mV
     - 394 / 318 fF
     - 1.1, -2.5, 9.0 ps
     - 300 ps
   * - ff (1.89 V, -40 C)
     - 12, 0.735 V (0.728 V)
     - 48.8 MHz/V
     - -0.256 MHz
     - +4.42 mV
     - 356 / 321 fF
     - 16.9, 11.9, 16.9 ps
     - 250 ps

.. list-table:: Loop rows
   :header-rows: 1

   * - Figure
     - tt
     - ff
     - ss (37033e8)
     - Limit
     - Run
   * - ``lock_pe_ps``
     - 1.71 (1.68)
     - 1.83 (1.91)
     - 1.15
     - 50
     - settling run
   * - ``lock_offset_ps``
     - 26.7 (26.6)
     - 20.0 (20.6)
     - 28.4
     - 50 (own row)
     - settling run
   * - ``lock_count_errors``
     - 0 (0)
     - 0 (0)
     - 0
     - 0 (own row)
     - transistor deck
   * - ``lock_sign``
     - 1 (1)
     - 1 (1)
     - 1
     - 1 (own row)
     - transistor deck
   * - rise over cycles 1-2 to 8-10, deck and models
     - 0.847, 0.875 MHz (0.596, 0.878)
     - 1.078, 1.048 MHz (0.917, 1.045)
     - 0.526, 0.733 MHz
     - at least half
     - transistor deck
   * - ``power_mw``
     - 20.2 (20.2)
     - 23.3 (23.2)
     - 18.4
     - 50 at tt
     - transistor deck
   * - ``model_phase_err_pct``
     - 4.10 (10.77)
     - 3.25 (8.03)
     - 7.39
     - 20
     - models against the transistor deck
   * - ``model_freq_err_pct``
     - 1.13 (1.01)
     - 0.99 (0.70)
     - 2.44
     - 20
     - models against the transistor deck
   * - ``model_undershoot_pct``
     - 11.22 (10.92)
     - 10.10 (10.45)
     - 5.98
     - 20 (own row)
     - models against the settling run
   * - ``open_drift_mhz``
     - +0.015
     - +0.003
     - not run
     - 0.02 either way (no row)
     - open deck

signoff printed 8.35 for ``model_phase_err_pct`` in the ff run. At ff the deck's first reference edge
comes before its first fb edge and is not paired, while the models pair it, and the comparison took
the two records cycle by cycle from their starts, one cycle apart. The bench now cuts the models'
record at the deck's first cycle, and ``python3 benches/loop.py --again`` on the run's folder (the
saved waves, with the models run anew) gives 3.25, and every other figure as signoff printed it.
Earlier ff figures (8.03 in the run of 37033e8) were taken the same way. The tt records start
together, so their figure does not change.

The divider's first cycle from its operating point is 92 and 149 ps long at tt and ff, and the count
check starts after it. In the settling run the error falls inside 35% of the step after 420 and
397 ns and undershoots by 29.2 and 29.9% at 1.22 and 1.28 us. The fraction step puts at most 1.44
and 1.41 ns on the detector, and the wide-pulse flag rises at ff alone. The logic holds loss-of-lock
counting off after the kept-band commit, so the flag counts nothing. The tracker's code stays at 32
through every run, since its first step could come no sooner than TRACK_CYCLES into the run.

The deck against the models
~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the clean-clone run of e38a248 the transistor deck fell behind the models from its first cycles,
and its rise over lock_sign's cycles was 68 to 88% of the models'. The table gives the loop's offset
of the deck less that of the models' run of the same stimulus, averaged over windows of reference
cycles (the phase step is 370 to 391 ps), from three pairs of runs: the runs before the settled
start are those of the review and are not repeated here. ``settled`` is the first tt and ff run of
this work (``build/loop_work/sim_tt``, ``sim_ff``), in which the deck started settled but the preset
vtune still came from the table as measured. ``table moved`` is the run of the results above, in
which the table is moved to the settled oscillator before the preset is found. The bench prints
these windows in its log.

.. list-table:: Loop offset, transistor deck less models (ps), by window of reference cycles
   :header-rows: 1

   * - Cycles
     - tt, settled
     - tt, table moved
     - ff, settled
     - ff, table moved
     - settling run less models, tt / ff
   * - 10-19
     - +26.7
     - +11.7
     - +25.6
     - +10.6
     - -0.5 / +1.1
   * - 20-29
     - +39.8
     - +15.0
     - +36.2
     - +12.6
     - -1.3 / -1.1
   * - 30-39
     - +46.9
     - +14.3
     - +41.7
     - +11.8
     - -3.4 / -1.7
   * - 40-49
     - +49.1
     - +11.3
     - +43.2
     - +9.4
     - -4.9 / -2.6
   * - 50-59
     - +47.5
     - +6.9
     - +41.5
     - +6.0
     - -6.9 / -4.0
   * - 90-99 (90-98 at ff)
     - +37.8
     - -1.6
     - +38.3
     - +3.6
     - -9.2 / -7.6
   * - ``model_phase_err_pct``
     - 13.21
     - 4.10
     - 9.37 (cut as above)
     - 3.25
     -
   * - lock_sign's rise, share of the models'
     - 96%
     - 97%
     - 106%
     - 103%
     -

With the settled start alone, the oscillator no longer drifted (``open_drift_mhz`` +0.013 and
+0.004 MHz), and lock_sign's rise came to the models', but the deck still trailed them by up to
49 ps. The open deck showed why. At the preset vtune the settled oscillator ran 0.26 MHz at tt and
0.23 MHz at ff below the target, where the table put it on the target. The table's points come from
runs that start at the bank's DC values, and over the 30 to 60 ns in which their frequency is read
the gates have not yet relaxed, so every point reads about a quarter of a megahertz high. The deck
therefore started slow against both the models and the settling run, whose oscillators read the
same table, and the loop took about 40 ps of phase to pull it in. The bench now measures the
difference in its run from the settled start and moves the whole table by it (-0.281 MHz at tt,
-0.256 MHz at ff), which raises the preset vtune by 5.3 and 5.2 mV. The open deck then runs 0.013
and 0.021 MHz above the target over its first 100 ns.

What remains is a gap of 10 to 15 ps over cycles 10 to 49, 3 to 4% of the step, which closes by
cycles 90 to 99. The settling run, with the same detector, pump, filter and table, stays within
9 ps of the models over its 300 cycles, and its gap grows the other way, so what is left sits in the
blocks that only the deck holds on transistors: the oscillator with its bank and tracking section,
and the feedback divider. In the loop's response the gap is worth about 0.08 MHz of frequency at the
start, scaling from the 0.26 MHz that gave 40 to 49 ps. The open deck accounts for 0.013 to
0.021 MHz of it, and its vtune still creeps up by 0.3 mV over 100 ns. The open runs leave out the
feedback divider's load on ckd, so the deck's oscillator may run a little slower than the table's
runs. That was not checked, and neither was the table's move being the same at every vtune, which
the three runs from the DC values around the preset do not show.

The loop's offsets are now read at fbd, the detector's own fb, where the static offset that sets the
lock point is read too. In the clean-clone run of 1d24ea2 the deck less the models is +1.6 to +3.7 ps
at tt and +2.2 to +5.6 ps at ff over cycles 10 to 49 (model_phase_err_pct 1.03 and 1.31%). At ss it
is +19.2 to +40.0 ps over the same cycles and +31.0 ps over cycles 90 to 99 (model_phase_err_pct
10.17%, against 7.19% in the run of 3307d82). With the bank's nodes started from held sources in place
of ``.ic`` (Sequence), the runs of ``signoff sim`` at tt, ss and ff by hand on the tree of f7b16ad give
+1.5 to +3.6 ps at tt, +5.0 to +17.3 ps at ss and +2.2 to +5.6 ps at ff over cycles 10 to 49, and
+25.1 ps at ss over cycles 90 to 99 (model_phase_err_pct 1.00, 4.45 and 1.30%). From one preset, 20 ns
of the ss alignment run moved its fb edges by at most 50 fs between the two starts, while the vtune
step's fit at ss moved from 139.8 to 142.2 ns, so the ss gap's size rests on something that small
differences of the start move. It has not been found.

With the pump's switch pairs made to overlap and the preset tap held at vc1 (Blocks, Detector and
pump), the same runs by hand on the tree of ab00127, three corners side by side, give +2.2 to +8.1 ps
at tt, +5.2 to +19.8 ps at ss and +2.6 to +8.0 ps at ff over cycles 10 to 49, and +28.1 ps at ss over
cycles 90 to 99 (model_phase_err_pct 2.15, 5.13 and 1.80%). model_undershoot rose to 9.51, 10.40 and
10.07%: the models' first undershoot is 23.1, 27.4 and 25.0% of the step and the settling run's
21.1, 24.8 and 22.8%, against about 3% apart before. The bench took 1870, 1762 and 2098 s of wall
time at tt, ss and ff, against its 2,700 s bound.

Run time
--------

The clean-clone ``.ci/run`` of commit 3307d82 (47 minutes on 8 cores, every bench of
``signoff run`` side by side, load average up to about 31) ran the loop bench at all three corners.
Its transistor deck is the longest run and set CI's length, which is why each part is slower there
than by hand below.

.. list-table:: Loop bench in the clean-clone run of 3307d82 (CPU, wall; schematic)
   :header-rows: 1

   * - Run
     - tt
     - ss
     - ff
     - Line
   * - oscillator runs near the target and the rest of the table
     - 279 s, 195 s
     - 282 s, 208 s
     - 298 s, 195 s
     - 600 s wall
   * - pump and filter, with the flag searches and the spur run
     - 302 s, 343 s
     - 251 s, 292 s
     - 288 s, 309 s
     - 600 s wall
   * - open deck from the deck's start, 118 ns
     - 78 s, 154 s
     - 75 s, 151 s
     - 78 s, 146 s
     -
   * - alignment, 40 ns whole deck with the logic
     - 120 s, 211 s
     - 111 s, 205 s
     - 142 s, 233 s
     - 150 s
   * - settling run, 3.0 us
     - 851 s, 863 s
     - 745 s, 759 s
     - 825 s, 836 s
     - 1,100 s
   * - transistor deck, 1.0 us
     - 1483 s, 1498 s
     - 1438 s, 1456 s
     - 1639 s, 1648 s
     - 1,800 s
   * - whole bench, wall
     - 2076 s
     - 2019 s
     - 2253 s
     - 45 minutes

Every part kept its line, but the ff alignment (142 s of 150) and the ff deck (1,639 s of 1,800)
have little room left under CI's load. The figures of that run are those of the README.

The clean-clone run of the next commit, d25a0b3, which changed documents alone, took 50 minutes.
Its transistor deck took 1560, 1571 and 1735 s of CPU at tt, ss and ff, its settling run 851, 804 and
844 s, its alignment 121, 112 and 139 s, and the whole bench 2167, 2160 and 2356 s of wall time. So
the ff deck comes within 65 s of its 1,800 s line under CI's load, and a cell added to the deck
needs CPU taken out elsewhere first.

The clean-clone run of 1d24ea2, which buffered fb into the detector, took 53 minutes. Its transistor
deck took 1536, 1387 and 1679 s of CPU at tt, ss and ff, its settling run 785, 763 and 830 s, its
alignment 159, 139 and 181 s, its open deck 106, 93 and 102 s, its pump and filter 389, 388 and 444 s,
and the whole bench 2343, 2157 and 2519 s of wall time. The alignment went over its 150 s line at tt
and ff. It gained only fb's two buffers, and the open deck, which has none of the change, grew as
much (78 to 106 s at tt), which points to the machine's load rather than the decks. The overrun is
listed in ``signoff/pending`` (ci_budget_tight).

The clean-clone run of 86b34b0, with the alignment following the oscillator runs at once and the
other runs at nice 10 (Sequence), took 54 minutes. Its oscillator runs took 301, 296 and 328 s of
wall time at tt, ss and ff and its alignment 151, 132 and 185 s of CPU (154, 136 and 190 s of wall
time), so the deck started 455, 432 and 518 s into the bench, against about 720 s at ff in the run
of a3d4034. The deck itself took 1894, 1846 and 2044 s of CPU, a fifth more than in the run of
1d24ea2 with the same deck, the settling run 1062, 793 and 970 s, and the whole bench 2367, 2293
and 2576 s of wall time. The ff bench ended 124 s inside its bound of 45 minutes, and its deck is
244 s over its 1,800 s line (ci_budget_tight). In the clean-clone run of the next commit, f8dfe54
(documents alone), the decks took 2014 and 2035 s of CPU at tt and ss and the whole bench 2547 and
2518 s of wall time, and at ff the deck, started 555 s into the bench, was still running when the
bench reached its 45 minutes and was stopped. Two tries that started the deck with the bench from a
committed preset did worse on the same machine and were taken back (``doc/failures.rst``, Loop
bench).

The bank's start on held sources in place of ``.ic``, two side slots a bench and the table's wide runs
off the longest path (Sequence; ``doc/failures.rst``, Loop bench) were run by hand with ``signoff sim``
at tt, ss and ff side by side on the working tree of this change, with nothing else on the machine.

.. list-table:: Loop bench by hand at three corners side by side (CPU, wall; schematic)
   :header-rows: 1

   * - Run
     - tt
     - ss
     - ff
   * - oscillator runs near the preset, with the start run and the two load runs, wall
     - 135 s
     - 122 s
     - 148 s
   * - alignment, 40 ns whole deck with the logic
     - 83 s, 84 s
     - 80 s, 81 s
     - 95 s, 96 s
   * - the table's wide runs (four 60 ns runs, in the side slots)
     - 137 s, 272 s
     - 128 s, 262 s
     - 145 s, 289 s
   * - pump and filter, with the flag searches and the spur run
     - 274 s, 351 s
     - 257 s, 337 s
     - 293 s, 356 s
   * - vtune step runs, stepped and held, 220 ns each
     - 126 + 120 s, 211 s
     - 120 + 124 s, 206 s
     - 141 + 129 s, 230 s
   * - open deck from the deck's start, 118 ns
     - 67 s, 77 s
     - 60 s, 64 s
     - 79 s, 95 s
   * - settling run, 3.0 us
     - 833 s, 836 s
     - 775 s, 778 s
     - 884 s, 888 s
   * - transistor deck, 1.0 us
     - 1644 s, 1649 s
     - 1626 s, 1630 s
     - 1637 s, 1642 s
   * - whole bench, wall
     - 1869 s
     - 1835 s
     - 1887 s

The decks started 219, 203 and 244 s into the bench. An hour earlier on the same machine the tt bench
of the same change but for the switches' sense, with ss and ff beside it for most of the time, took
2,541 s of wall time, its deck 2,278 s of CPU, its settling run 1,247 s and its alignment 123 s, and
at ff its alignment took 236 s; that run's operating point alone took 101 s of CPU with the first
switches and 28 s with the present ones (by hand). The machine's own speed moved the deck by two
fifths within the hour.

The clean-clone ``.ci/run`` of f7b16ad, with these changes, took 42 minutes on 8 cores and ended
SIGNOFF OPEN (spec check 2,110 s, faults 276 s).

.. list-table:: Loop bench in the clean-clone run of f7b16ad (CPU, wall; schematic)
   :header-rows: 1

   * - Run
     - tt
     - ss
     - ff
     - Line
   * - oscillator runs near the preset, wall
     - 173 s
     - 173 s
     - 197 s
     - 600 s wall
   * - alignment, 40 ns whole deck with the logic
     - 96 s, 97 s
     - 78 s, 78 s
     - 113 s, 114 s
     - 150 s
   * - the table's wide runs, wall (side slots)
     - 436 s
     - 422 s
     - 444 s
     -
   * - pump and filter, CPU
     - 310 s
     - 295 s
     - 333 s
     -
   * - vtune step runs, stepped and held
     - 121 + 117 s, 234 s
     - 115 + 109 s, 231 s
     - 122 + 116 s, 242 s
     -
   * - open deck from the deck's start, 118 ns
     - 64 s, 82 s
     - 61 s, 83 s
     - 71 s, 104 s
     -
   * - settling run, 3.0 us
     - 778 s, 783 s
     - 708 s, 714 s
     - 778 s, 784 s
     - 1,100 s
   * - transistor deck, 1.0 us
     - 1402 s, 1413 s
     - 1386 s, 1396 s
     - 1564 s, 1574 s
     - 1,800 s
   * - whole bench, wall
     - 1683 s
     - 1648 s
     - 1886 s
     - 45 minutes

Every part kept its line in that run, and the ff bench ended 814 s inside its bound, on the machine in
a faster hour than the by-hand run of the morning above. The loopgain bench took 54, 49 and 51 s of CPU
and the logic bench 335.7 s of CPU and 221.0 s of wall time (its fault rerun 326.3 s).

The clean-clone run of ecf4d51, which only tidied that code, took 48 minutes and ended SIGNOFF OPEN
(spec check 2,448 s, faults 309 s). The loop bench's oscillator runs near the preset took 158, 160 and
170 s of wall time at tt, ss and ff, its alignment 75, 57 and 107 s of CPU, its settling run 839, 794
and 936 s, its deck 1829, 1725 and 1929 s, over its 1,800 s line at tt and ff, and the whole bench
2075, 1954 and 2222 s of wall time, 478 s inside its bound at ff. The loopgain bench took 57, 51 and
56 s of CPU and the logic bench 321.8 s of CPU and 207.7 s of wall time (its fault rerun 357.2 s).

The clean-clone run of f7654c3, with the pump's switch pairs overlapping and the preset tap held at
vc1, took 46 minutes on 8 cores and ended SIGNOFF OPEN (spec check 2,318 s, 30 of 34 items; faults
251 s, 3 of 3). The loop bench's alignment took 88, 71 and 109 s of CPU at tt, ss and ff, its settling
run 763, 687 and 826 s, its deck 1305, 1312 and 1482 s, inside every line, and the whole bench 1853,
1725 and 1966 s of wall time, 734 s inside its bound at ff. The loopgain bench took 56, 62 and 64 s of
CPU and the logic bench 356.0 s of CPU and 242.3 s of wall time (its fault rerun 271.7 s).
The clean-clone run of c710b39, the same circuits with one bench tidy-up, took 37 minutes in a faster
hour (spec check 1,858 s, 30 of 34 items; faults 244 s, 3 of 3). The loop bench's alignment took 68,
58 and 73 s of CPU at tt, ss and ff, its settling run 670, 619 and 708 s, its deck 1001, 953 and 1123 s,
and the whole bench 1582, 1499 and 1656 s of wall time. The loopgain bench took 45, 43 and 47 s of CPU
and the logic bench 307.5 s of CPU and 199.9 s of wall time.

The tt and ff runs of the results above ran one after the other in part and side by side in part,
on this machine with other benches of the project beside them (load average 1 to 11 on 8 cores).
signoff's own CPU count for the whole bench was 2,546 s at tt and 2,727 s at ff (``/usr/bin/time``,
user time), and its wall time 21.6 and 23.2 minutes against the bound of 45.

.. list-table:: Loop bench with the track cell, ``signoff sim`` by hand (schematic)
   :header-rows: 1

   * - Run
     - tt CPU, wall
     - ff CPU, wall
     - Line
   * - oscillator, bands 3, 8 and 13 (three 60 ns runs)
     - 82 s, 36 s
     - 91 s, 44 s
     -
   * - oscillator, the preset band at three vtune points near the preset
     - 78 s, 28 s
     - 96 s, 60 s
     -
   * - oscillator, the rest of the table and the run from the settled start (five 60 ns runs)
     - 126 s, 51 s
     - 141 s, 65 s
     -
   * - oscillator runs with the two load runs, wall
     - 122 s
     - 176 s
     - 600 s wall for each group
   * - pump and filter, with the flag searches and the spur run
     - 216 s, 109 s
     - 203 s, 129 s
     -
   * - divider and bias start-up
     - 52 s wall
     - 77 s wall
     -
   * - pulse run (detector, pump and filter from lock)
     - 24 s, 28 s
     - 25 s, 26 s
     -
   * - vtune step runs, stepped and held, 220 ns each
     - 87 + 88 s, 94 s
     - 98 + 98 s, 100 s
     -
   * - open deck from the deck's start, 118 ns
     - 47 s, 53 s
     - 55 s, 57 s
     -
   * - alignment, 40 ns whole deck with the logic
     - 83 s, 87 s
     - 115 s, 116 s
     - 150 s
   * - settling run, 3.0 us
     - 625 s, 674 s
     - 656 s, 658 s
     - 1,100 s
   * - transistor deck, 1.0 us
     - 1033 s, 1086 s
     - 1093 s, 1097 s
     - 1,800 s
   * - the models' two runs (Icarus)
     - wall 0.4 s
     - wall 0.4 s
     -
   * - whole bench, wall
     - 1296 s
     - 1390 s
     - 45 minutes

The settling run holds the track's comparators alone and takes about what it took with vtrk on a
source (484 to 603 s in the clean-clone runs of 37033e8 and e38a248, beside other benches). A trial
with the whole track cell in it, before the view, took 1,404 s. The transistor deck with the whole
track cell, its new DAC and its filter of about 150 us took 1,033 and 1,093 s, inside the
1,118 to 1,197 s of the clean-clone run of 37033e8, and the old cell's string and switch tree had
taken it to 1,909 s in a trial. The open oscillator runs also got cheaper with the new DAC (82 s
for three at tt, against 110 s with the old cell in the first run of this work). The first tt run
(``build/loop_work/sim_tt``, load average 7 to 11) took 1,160 s of CPU in the deck, 686 s in the
settling run and 76 s in the alignment, and the first ff run 1,184, 666 and 139 s, with its
alignment of 40 ns 11 s short of its line under that load.

The ff bench is CI's critical path. It took 1,390 s of wall time here, 1,097 s of them in its deck.


The clean-clone ``.ci/run`` of commit 37033e8 took 35 minutes on this machine (8 cores): the spec
check of ``signoff run`` 1827 s and its three faults 190 s. Nothing else ran on the machine but a copy
of the run's logs once a minute. The loop bench ran at its three corners beside the blocks bench's
three (at nice 19, Blocks, Blocks bench), the quad bench's 90 runs, the logic bench (185.7 s of CPU,
237.5 s of wall time), the loopgain bench (45, 47 and 47 s of CPU at tt, ss and ff) and the flag deck.
The clean-clone run of f30b112 (41 minutes, spec check 2154 s, faults 202 s), before the tracking
section and with other runs beside it, is in parentheses below.

.. list-table:: Loop bench, clean-clone run of 37033e8 (schematic; f30b112 in parentheses)
   :header-rows: 1

   * - Run
     - tt CPU, wall
     - ss CPU, wall
     - ff CPU, wall
   * - oscillator, bands 3, 8 and 13 (three 60 ns runs)
     - 97 s, 113 s
     - 95 s, 108 s
     - 115 s, 129 s
   * - oscillator, the preset band at three vtune points near the preset
     - 89 s, 77 s
     - 90 s, 80 s
     - 91 s, 75 s
   * - pump and filter, with the flag searches and the spur run
     - 302 s, 334 s
     - 244 s, 264 s
     - 274 s, 285 s
   * - divider and bias start-up
     - 150 s wall
     - 153 s wall
     - 164 s wall
   * - pulse run (detector, pump and filter from lock)
     - 26 s, 44 s
     - 25 s, 32 s
     - 24 s, 32 s
   * - vtune step runs, stepped and held, 220 ns each
     - 76 + 76 s, 104 s
     - 71 + 68 s, 96 s
     - 85 + 84 s, 122 s
   * - alignment, 40 ns whole deck with the logic
     - 79 s, 113 s
     - 93 s, 135 s
     - 101 s, 144 s
   * - settling run, 3.0 us
     - 484 s, 490 s (570 s, 665 s)
     - 462 s, 476 s (539 s, 629 s)
     - 522 s, 530 s (603 s, 706 s)
   * - transistor deck, 1.0 us
     - 1118 s, 1129 s (1328 s, 1440 s)
     - 1099 s, 1113 s (1300 s, 1402 s)
     - 1197 s, 1208 s (1401 s, 1507 s)
   * - whole bench, wall
     - 1576 s (1852 s)
     - 1531 s (1816 s)
     - 1640 s (1941 s)

The bench ends 17 to 19 minutes inside its bound of 45 minutes. The pulse and vtune step runs add
about 200 s of CPU and 150 s of wall time a corner, and they run beside the alignment, before the two
long runs. The transistor deck took 1099 to 1197 s of CPU here (1.10 to 1.20 s a ns), 1300 to 1401 s
in the clean-clone run of f30b112, 1743 to 1852 s in that of 6bf9425 and 1226 to 1288 s in that of
4bf6636. The tracking section adds a few devices to the deck, and the spread is mostly the machine's.

On a machine with two cores the CI does not fit. A clean-clone run there of main as it stood before
the blocks bench took 82 minutes, with the tt loop bench past its bound (a run on another machine,
not repeated here), and the blocks bench adds about 2,450 s of CPU to it. The benches are not cut to
fit two cores.

Commit 85e2043 added the runs that the real-number models need: the flag searches and the spur run
at the window's centre beside the pump's static runs, a bias start-up run beside the divider run, a
second vtune load run with the tank still, and the models' two runs in Icarus. Its clean-clone
``.ci/run`` on this machine (8 cores) took 33 minutes, the spec check of ``signoff run`` 1812 s and its
fault 150 s; that run's folders are not kept, so its runs' own times are not known. The runs of the
bench by ``signoff sim signoff/hutch.toml loop`` on the same code give them:

.. list-table:: Loop bench of 85e2043's code, ``signoff sim`` (tt alone; ss and ff with the other corners and other runs beside them)
   :header-rows: 1

   * - Run
     - tt CPU, wall
     - ss CPU, wall
     - ff CPU, wall
   * - pump and filter, with the flag searches and the spur run (four decks, then one)
     - 241 s, 103 s
     - 287 s, 241 s
     - 280 s, 235 s
   * - bias start-up, 4.5 us
     - 1 s, 1 s
     - 1 s
     - 1 s
   * - vtune load with the tank still
     - 3 s, 3 s
     - 3 s, 3 s
     - 3 s, 3 s
   * - settling run, 3.0 us
     - 621 s, 624 s
     - 770 s, 774 s
     - 892 s, 897 s
   * - transistor deck, 1.0 us
     - 1030 s, 1034 s
     - 1477 s, 1483 s
     - 1632 s, 1637 s
   * - the models' two runs (Icarus)
     - under 1 s
     - under 1 s
     - under 1 s
   * - whole bench, wall
     - 1225 s
     - 1798 s
     - 1986 s

The ss and ff runs shared the 8 cores with the other two corners and with three settling runs of
the investigation in Real-number models (Agreement), so their decks ran at 1.5 to 1.6 s of CPU per ns,
against 1.03 s at tt alone. The earlier runs follow.

The loop bench runs at the three corners side by side, and each corner starts its own runs side by
side, one ngspice thread each. The table gives the CPU and wall time of every run in the clean-clone
``.ci/run`` of commit 79dfe76 on this machine, which has 8 cores. The whole ``.ci/run`` took 28
minutes: the install, build and unit tests about one minute, the spec check of ``signoff run`` 1467 s
and its fault 136 s. The clean-clone run of commit 403c181, with the same decks, took 26 minutes
(spec check 1378 s, its transistor decks 940 to 1104 s of CPU), and one of commit 28fc343 took 23
minutes (spec check 1191 s), so the same runs vary by about a fifth from one run to the next.

.. list-table:: Loop bench, clean-clone run of 79dfe76
   :header-rows: 1

   * - Run
     - tt CPU, wall
     - ss CPU, wall
     - ff CPU, wall
   * - oscillator, bands 3, 8 and 13 (three 60 ns runs)
     - 107 s, 92 s
     - 100 s, 90 s
     - 119 s, 105 s
   * - oscillator, the band's f(vtune) (three 60 ns runs)
     - 97 s, 80 s
     - 89 s, 80 s
     - 98 s, 77 s
   * - vtune load
     - 4 s, 7 s
     - 4 s, 8 s
     - 4 s, 7 s
   * - pump and filter (two decks)
     - 176 s, 205 s
     - 183 s, 216 s
     - 174 s, 197 s
   * - divider (two decks)
     - 58 s, 159 s
     - 58 s, 151 s
     - 61 s, 167 s
   * - alignment, whole deck 40 ns
     - 81 s, 82 s
     - 73 s, 74 s
     - 110 s, 110 s
   * - settling run, alignment 40 ns and 3.0 us
     - 638 s, 643 s
     - 593 s, 597 s
     - 660 s, 663 s
   * - transistor deck, 1.0 us
     - 1114 s, 1119 s
     - 1173 s, 1177 s
     - 1152 s, 1156 s
   * - whole bench
     - about 2280 s, 1406 s
     - about 2270 s, 1466 s
     - about 2380 s, 1464 s

The block runs overlap, and the settling run goes beside the deck, so a corner's wall time is its
block runs (about 3 minutes), its alignment and its transistor deck. The flag deck, which signoff
runs itself, ended about 4 minutes into the spec check at each corner (3.5 minutes in the run of
403c181). signoff does not print its CPU time, and the fault ``pfd_lead_label`` reruns it at the
three corners in 136 s of wall time. The bench's bound in ``signoff/hutch.toml`` is 45 minutes a
corner.
Nine runs in the first minutes and six after them fit the 8 cores, so the machine was never loaded
beyond its cores for long.

Rates as measured:

* Whole transistor deck (809 transistors, KLU, 8 ps steps, one thread): 1.11 to 1.17 s of CPU per
  simulated ns in the clean-clone run above, six runs on the machine (0.94 to 1.10 s in that of
  403c181); 0.84 s per ns over 3.5 us at ff
  and 0.74 s per ns at ss in ``make loop-long`` (below), three runs on the machine.
* Settling run: 0.20 to 0.22 s of CPU per simulated ns in the clean-clone run above, whose points
  fall mostly in the 3 ns after each reference edge, where the detector, its flag delay chain and
  the pump switch.
* Oscillator with its loads, detector and pump left out: 0.41 to 0.48 s per ns over 60 ns.

An earlier form of this bench, with two whole transistor decks of 1.5 us a corner, a preset search
on whole decks and the blocks and quad benches beside it, ran its decks at 2.6 to 2.7 s per ns in a
clean-clone run at a load average of 20 to 31 on the same 8 cores, and CI took 116 minutes. Nine
40 ns decks of that form run at once by hand took 3.1 s per ns against 1.9 s for one alone, with 37%
more user time each. So a loaded machine runs each deck slower, not only shared, and the bench keeps
its runs near the core count.

Whole transistor runs
~~~~~~~~~~~~~~~~~~~~~

``make loop-long`` runs, outside CI, the bench's block runs and alignment and then one whole transistor
deck a corner of 3.5 us: 2.0 us of settling from the 300 ps lead, then the fraction step at 2.0 us and
1.5 us more. The three corners run side by side. It takes the corner's header from
``benches/corner_header.py`` and runs ngspice without signoff's init file, which sets
``ngbehavior=hsa``, so its presets differ a little from the bench's in CI (ff: band 13 at 1.016 V
against 0.902 V; tt: band 7 at 0.979 V against 0.966 V; ss: band 2 at 1.049 V against 1.056 V).
``lock_pe_ps`` is taken here from ph0's own crossings on transistors, and the lock offset over the 20
cycles before the step.

.. list-table:: ``make loop-long``, schematic, whole transistor deck of 3.5 us
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band, preset vtune
     - 7, 0.979 V
     - 2, 1.049 V
     - 13, 1.016 V
   * - error at the deck's first cycle
     - 388 ps
     - 813 ps
     - 380 ps
   * - ``lock_count_errors``, ``lock_sign``
     - 0, 1
     - 0, 1
     - 0, 1
   * - ``power_mw``
     - 17.6
     - 15.9
     - 20.2
   * - phase step: inside 35% after, undershoot
     - 464 ns, 19.4% at 1.25 us
     - 536 ns, 23.4% at 1.41 us
     - 460 ns, 20.3% at 1.42 us
   * - ``lock_pe_ps`` over the 20 cycles before 2.0 us (ph0 on transistors)
     - 3.60 (before 1.925 us)
     - 9.11
     - 4.78
   * - lock offset over the same cycles
     - 57.7 ps (before 1.925 us)
     - 145.0 ps
     - 62.5 ps
   * - fraction step: inside 35% after, undershoot
     - not reached
     - 467 ns, 24.3% at 1.14 us
     - 393 ns, 24.2% at 1.30 us
   * - ngspice CPU, wall
     - stopped at 1.925 us
     - 2594 s, 2780 s
     - 2927 s, 3112 s

At tt the deck stopped at 1.925 us with "Timestep too small", at a falling edge of the reference
source, and a second run of the same deck with the default sparse solver in place of KLU stopped at
exactly the same time (2055 s of CPU, 36 minutes). Its figures above come from the waves written up
to that time. The cause is not found, and the failure is recorded in the failure notes.

The whole transistor loop settles more slowly than the settling run. Its lock offset is still 58 to
145 ps at 2.0 us, where the settling run is at 20 to 37 ps after 3 us. At ss the divider's first
division from the operating point counts one period long, so that deck starts 813 ps away, not 300,
and it undershoots by 177 ps. The lock rows of CI are taken on the settling run after 3 us, as the
specification's two-run form allows. A whole transistor run to 3 us or more would show whether the
transistor loop reaches the same offsets, and it is the next run to make outside CI.

Simulator settings
~~~~~~~~~~~~~~~~~~

ngspice lowers trtol to 1 in any deck that holds XSPICE devices, and every loop deck does through its
bridges and d_cosim. The whole transistor decks set the control variable ``xtrtol`` back to the usual
7. On the first 20 ns of the open-loop deck at tt (band 8, vtune 0.85 V) that took 10081 Newton
iterations against 14433 and rejected no time point against 846. After 20 ns the tank's zero
crossings sat 21.7 ps from those of a reference run at 2 ps steps and reltol 2e-4, where the run at
trtol 1 sat 17.5 ps away, because the 8 ps step limit holds most of the run either way. The settling
run keeps trtol at 1: at 7 its detector offsets moved 11 to 15 ps from a reference run at 2 ps steps,
where at 1 they stay within 3 ps.

These were tried by hand on 40 to 100 ns of the whole decks of an earlier form of this bench, whose
cells were the ones that land here, and are not used:

* A 10 ps step limit (41 steps a cycle against 50): 20% fewer time points over 40 ns, but 8.3 Newton
  iterations a point against 4.0, so no faster.
* A 12 ps step limit: 26% less transient time over 40 ns, but the trapezoidal rule's frequency warp
  grows with the step and put the preset vtune 0.07 to 0.08 V from where it is at 8 ps.
* Two OpenMP threads a deck: alone, 35% less wall time for 30% more CPU; with nine decks on the eight
  cores, a two-thread deck ran only 8% faster and the single-thread decks beside it 8% slower.
* ``abstol`` 1e-10 with ``vntol`` 1e-5, ``reltol`` 2e-3, or ``chgtol`` 1e-13: 0 to 4% fewer Newton
  iterations. Device bypass ran 2.6 times faster but lost the quadrature divider's start.

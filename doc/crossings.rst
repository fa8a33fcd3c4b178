Crossing corners
================

The specification's corners pair slow transistors with 125 C, 1.71 V and high resistance and
capacitance, and fast transistors with -40 C, 1.89 V and low resistance and capacitance. We run each
block's shortest testbench at four more corners that take those pairings apart, beside tt, ss and ff.
These are design runs on the schematics (junction areas and estimated wire loads included), outside CI
and outside sign-off, so no figure here is a row figure.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - Transistors
     - Resistors and MIM capacitors
     - Supply (V)
     - Temperature (C)
   * - ss_cold
     - ss
     - high
     - 1.71
     - -40
   * - ff_hot
     - ff
     - low
     - 1.71
     - 125
   * - ss_low_rc
     - ss
     - low
     - 1.71
     - 125
   * - ff_high_rc
     - ff
     - high
     - 1.89
     - -40

The static phase deck (``pump_static``) also runs at every other end of the supply and temperature
ranges, so that with the corners above it covers typical, slow and fast transistors at 1.71 and 1.89 V
and at -40 and 125 C, each process with its own resistor and capacitor corner:

.. list-table:: Corners of the static phase deck alone
   :header-rows: 1

   * - Corner
     - Transistors
     - Resistors and MIM capacitors
     - Supply (V)
     - Temperature (C)
   * - tt_hot_low
     - tt
     - typical
     - 1.71
     - 125
   * - tt_hot_high
     - tt
     - typical
     - 1.89
     - 125
   * - tt_cold_low
     - tt
     - typical
     - 1.71
     - -40
   * - tt_cold_high
     - tt
     - typical
     - 1.89
     - -40
   * - ff_hot_high
     - ff
     - low
     - 1.89
     - 125
   * - ff_cold_low
     - ff
     - low
     - 1.71
     - -40
   * - ss_hot_high
     - ss
     - high
     - 1.89
     - 125
   * - ss_cold_high
     - ss
     - high
     - 1.89
     - -40

``benches/corner_header.py`` writes their model headers as it does for tt, ss and ff, so
``bash benches/sim.sh DECK ss_cold`` also works.

Testbenches and checks
----------------------

``make crossings`` runs ``benches/crossings.py``, which builds each deck as ``benches/sim.sh`` does and
runs it in its own folder under ``build/crossings/``, four runs at a time, one thread each, with the
start-up file that signoff gives ngspice. Two decks are benches of ``benches/`` run as commands, as
signoff runs them at the corner (``pump_static`` and ``loopgain``), and the loopgain bench runs its
own three decks side by side. A run passes when ngspice exits cleanly within 90 minutes, its log shows no aborted analysis,
and every figure below is printed and within its bound. A crash, a time-out or a missing figure is a
miss. ``MINUTES=N`` bounds the wall time of the whole run. Runs still going then are stopped and,
like runs not started, listed as not run. The table is written to ``build/crossings/results.txt``.

.. list-table:: Decks and what a pass is
   :header-rows: 1

   * - Block
     - Deck
     - Pass
   * - oscillator
     - ``vco_startup``
     - the tank oscillates with an amplitude steady to 5% over the last 20 ns, ck toggles once a tank
       cycle, and the frequency in band 15 at vtune 0.4 V is at most 2.40 GHz (row cover_low)
   * - divider
     - ``mmd_ratio``
     - every ratio 16 to 31 counts right at 3.0 and 2.45 GHz from the third fb edge on
       (``ratio_failures`` 0), with a kit inverter as the clock
   * - quadrature chain
     - ``quad``
     - the quad bench's own deck and post script (vcobuf, div2q, the four qbuf and their loads, driven
       by a tank at 2.40 and 2.50 GHz, Blocks, Quad bench) without mismatch: every run read, the
       phases at half of ck, quadrature error at most 3 deg and duty 48 to 52% (rows quad_error and
       duty)
   * - detector and pump
     - ``pump_static``
     - the pump bench's static cases alone (``benches/pump.py --static``), with the bias cell and with
       the detector's inputs driven as in the top level: ref through a kit clkbuf_4 and the top
       level's two clkbuf_2, fb from a copy of the feedback divider's last cell through its own two
       clkbuf_2, the logic's clock roots on both and 20 fF of wire on fb. The zero-charge offset, read
       at the detector's inputs (refd and fbd), is at most 25 ps over vc1 0.4, 0.85 and 1.3 V (row
       static_phase)
   * - detector and pump
     - ``pfdcp_flag``
     - flag thresholds at most 2.5 ns (rows flag_lag and flag_lead), and every unflagged offset
       inside them (``flag_out_of_order`` 0)
   * - filter
     - ``lpf_ac``
     - zero, poles and switch resistance printed (no row bounds this deck)
   * - loop
     - ``loopgain``
     - the loopgain bench (``benches/loopgain.py``, run as signoff runs it at the corner): the linear
       loop at 2.45 GHz from the corner's pump currents, filter fit and sample times, with Kvco at its
       design value of 50 MHz/V; bandwidth 0.25 to 0.7 MHz and margin at least 45 degrees (own rows
       loopgain_bandwidth and loopgain_margin)
   * - bias
     - ``bias_start``
     - itail above 10 uA at the end of the supply ramp, the en edge and the tail_en edge
   * - vsense
     - ``vsense_ramp``
     - the four thresholds printed, which ``benches/blocks/sense_measure.py`` does only when neither output moves
       while en is low, each threshold is crossed once, and the window and hysteresis are in order

The start-up deck's frequency is the bottom of the bank, so it stands for cover_low only while
adjacent bands overlap, which the oscillator sweep shows at every locked corner. The top of the
range (cover_high) is not checked here. The quadrature rows are 3-sigma figures under mismatch, and
``quad`` gives the nominal figure, with no mismatch drawn. Note that the
start-up deck feeds the oscillator an ideal 100 uA, and ``pfdcp_flag`` feeds the pump an ideal
20 uA, so neither shows the bias cell's own spread. ``pump_static`` runs the bias cell itself.

Results
-------

The figures below come from five runs on the schematics (junction areas and estimated wire loads
included), with signoff's start-up file. Run 1 was ``make crossings MINUTES=150`` on commit 26759f6
with the divider deck as it was before that commit, on a machine of eight
cores shared with the blocks bench at three corners and then the loop bench at three corners, all
by hand. It finished every pair in about 55 minutes (58 pass, 5 miss, none not run); the quick decks
took 0 to 71 s a run, the detector decks 81 to 140 s and ``mmd_ratio`` 346 to 2037 s (the longest
at ff and ff_high_rc). The divider deck's clock was then made to start low (see Misses), and run 2,
``python3 benches/crossings.py --decks mmd_ratio``, ran that deck again at every corner with nothing
else on the machine, in 317 to 371 s a corner and about 12 minutes in all.

Run 3, on the change that buffers fb into the detector, ran only the detector and pump decks
(``python3 benches/crossings.py --decks pump_static pfdcp_flag``) on the circuits and decks of
commit 1d24ea2, before it was committed. The change passes fb to the detector through two clkbuf_2 of its own, as ref passes,
and widens the pfd cell's extra load on upq (M21 and M22 at 5.2 and 2.6 um). ``pump_static`` took
the place of the earlier ``pfdcp_static`` in the same change. ``pfdcp_flag`` still drives ref and fb
through 50 ohm and a kit clkbuf_2 each, so of that change it sees only the wider load. Run 3 shared
a machine of eight cores with other simulations and took 7.7 minutes in all (27 minutes of CPU),
65 to 95 s a corner for ``pump_static`` and 148 to 172 s for ``pfdcp_flag``. It gave 11 pass and
3 miss.

Run 4, on the change that holds the preset switch's far side at vc1 and makes the pump's switches
overlap, ran only the static phase deck (``python3 benches/crossings.py --decks pump_static``) at its
15 corners, on the circuits of commit ab00127 before it was committed, with the pump module at tt,
ss and ff by hand beside it on a machine of eight cores. It took 53 to 59 s a corner and gave 15 pass.

.. list-table:: Static phase error in run 4 at vc1 0.4 / 0.85 / 1.3 V (``pump_static``, schematic, ps)
   :header-rows: 1

   * - Corner
     - Figures
   * - tt
     - -12.5 / -10.1 / -3.0
   * - ss
     - -15.2 / -17.6 / +10.3
   * - ff
     - -9.3 / -0.7 / -2.9
   * - ss_cold
     - -6.6 / -8.1 / +0.5
   * - ff_hot
     - -8.6 / -5.5 / +17.5
   * - ss_low_rc
     - -9.9 / -16.6 / +7.4
   * - ff_high_rc
     - -14.1 / +1.7 / +0.0
   * - tt_hot_low
     - -13.7 / -13.3 / +11.1
   * - tt_hot_high
     - -14.0 / -2.9 / +4.3
   * - tt_cold_low
     - -9.2 / -10.7 / -2.0
   * - tt_cold_high
     - -10.1 / -3.0 / -5.7
   * - ff_hot_high
     - -10.5 / +3.1 / +10.1
   * - ff_cold_low
     - -9.0 / -9.3 / -0.4
   * - ss_hot_high
     - -15.6 / -6.1 / +2.7
   * - ss_cold_high
     - -10.5 / -3.5 / -5.5

The worst is 17.6 ps, at ss and vc1 0.85 V, against the 25 ps of static_phase.

Run 5, on the tree of commit ab00127, ran the flag deck alone (``python3 benches/crossings.py --decks
pfdcp_flag``) at its seven corners beside the loop bench at tt, ss and ff by hand, in 130 to 172 s a
corner. It gave 6 pass and 1 miss: the same thresholds as run 3 at every corner but ff_hot, where
the lag threshold is 1.7 ns in place of 1.6 ns.

In the table below the static phase figures come from run 4, the flag's from run 5, the divider's
from run 2 and every other figure from run 1. ``build/crossings/results.txt`` holds the table of the last run.

.. list-table:: Block figures at every corner (schematic)
   :header-rows: 1
   :stub-columns: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
     - ss_low_rc
     - ff_high_rc
   * - oscillator, band 15 at vtune 0.4 V (GHz)
     - 2.230
     - 2.089
     - 2.375
     - 2.113
     - 2.360
     - 2.366
     - 2.103
   * - oscillator amplitude, differential peak (V)
     - 0.626
     - 0.385
     - 0.911
     - 0.717
     - 0.510
     - 0.515
     - 0.734
   * - oscillator start-up after the supply ramp (ns)
     - 9.4
     - 21.0
     - 7.2
     - 8.2
     - 14.7
     - 14.3
     - 8.1
   * - ``vco_startup``
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - divider, wrong ratios of 32
     - 0
     - 0
     - 0
     - **8**
     - 0
     - 0
     - 0
   * - divider power at 2.5 GHz, ratio 24 (mW)
     - 0.620
     - 0.563
     - 0.676
     - 0.519
     - 0.585
     - 0.563
     - 0.676
   * - ``mmd_ratio``
     - pass
     - pass
     - pass
     - **miss**
     - pass
     - pass
     - pass
   * - quadrature error, 2.40 to 2.50 GHz (deg)
     - 0.006
     - 0.004
     - 0.004
     - 0.015
     - 0.002
     - 0.006
     - 0.005
   * - duty farthest from 50%, 2.40 to 2.50 GHz (%)
     - 50.45
     - 49.91
     - 51.15
     - 50.70
     - 50.33
     - 49.91
     - 51.14
   * - ck to ph0 delay at 2.40 GHz (ps)
     - 173
     - 222
     - 125
     - 213
     - 175
     - 222
     - 125
   * - tank swing a side at 2.40 GHz (V)
     - 0.324
     - 0.250
     - 0.411
     - 0.411
     - 0.251
     - 0.250
     - 0.411
   * - ``quad``
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - static phase error at vc1 0.4 / 0.85 / 1.3 V (ps, run 4)
     - -12.5 / -10.1 / -3.0
     - -15.2 / -17.6 / 10.3
     - -9.3 / -0.7 / -2.9
     - -6.6 / -8.1 / 0.5
     - -8.6 / -5.5 / 17.5
     - -9.9 / -16.6 / 7.4
     - -14.1 / 1.7 / 0.0
   * - ``pump_static`` (run 4)
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - flag threshold, fb late / fb early (ns)
     - 1.6 / 1.2
     - 2.0 / 1.6
     - 1.3 / 1.0
     - **3.0** / 1.7
     - 1.7 / 1.2
     - 2.0 / 1.6
     - 1.3 / 1.0
   * - ``pfdcp_flag``
     - pass
     - pass
     - pass
     - **miss**
     - pass
     - pass
     - pass
   * - filter zero (kHz) / second pole (MHz) / third pole (MHz)
     - 102 / 1.41 / 13.2
     - 77 / 1.06 / 9.9
     - 137 / 1.89 / 18.4
     - 83 / 1.15 / 8.0
     - 126 / 1.74 / 16.5
     - 130 / 1.78 / 15.6
     - 81 / 1.13 / 11.4
   * - switch resistance at vc1 0.85 V (ohm)
     - 1225
     - 1980
     - 702
     - 4832
     - 1088
     - 1977
     - 702
   * - ``lpf_ac``
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - loop bandwidth (MHz) / margin (deg)
     - 0.372 / 55.24
     - 0.349 / 53.84
     - 0.398 / 54.98
     - 0.347 / 52.96
     - 0.363 / 54.95
     - 0.368 / 54.42
     - 0.378 / 54.21
   * - R3 with the switch (kohm)
     - 8.00
     - 10.01
     - 6.41
     - 12.42
     - 7.30
     - 8.00
     - 8.32
   * - ``loopgain``
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - itail at the end of the en edge run (uA)
     - 92.9
     - 100.7
     - 89.9
     - 65.4
     - 136.8
     - 149.9
     - 58.4
   * - itail within 5%, after the supply ramp / after en (us)
     - 0.16 / 0.50
     - 0.91 / 1.03
     - 0.08 / 0.31
     - 0.10 / 0.14
     - 0.34 / 0.54
     - 0.56 / 0.67
     - 0.25 / 0.44
   * - ``bias_start``
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - tail on / off (V)
     - 0.489 / 0.234
     - 0.468 / 0.219
     - 0.510 / 0.249
     - 0.468 / 0.220
     - 0.465 / 0.222
     - 0.467 / 0.221
     - 0.511 / 0.247
   * - vtok window (V)
     - 0.752 to 0.951
     - 0.716 to 0.904
     - 0.790 to 0.999
     - 0.714 to 0.903
     - 0.715 to 0.902
     - 0.716 to 0.904
     - 0.790 to 0.998
   * - ``vsense_ramp``
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass

Figures in bold miss their bound. The quadrature deck has no resistors or MIM capacitors, so its
figures at ss_low_rc and ff_high_rc are those of ss and ff at other temperatures and supplies only.
The flag thresholds at tt, ss and ff equal those of the sign-off runs of the same deck (Results
table of the HUTCH overview). ``pump_static`` runs the static deck of the blocks bench's pump runs,
which give the static_phase row, so at tt, ss and ff it is the deck behind that row.

Three figures that no bound covers stand out. At ss_cold the filter's sampling switch still reads
4.8 kOhm at vc1 0.85 V, four times its tt value, and the third pole falls to 8.0 MHz against
13.2 MHz at tt; the loop keeps 52.96 degrees there. At the hot corners with low resistance the bias
cell gives 137 to 150 uA against 93 uA at tt, and the oscillator's tail follows it; the start-up
deck's ideal 100 uA source hides both the amplitude and the device stress that this adds. At ss the
bias cell takes 0.9 to 1.0 us to settle within 5%, the longest of the seven corners.

Mended
------

Four misses of earlier runs are mended in the circuits or the decks, and their decks now pass at
every corner:

- ``pump_static`` at ss_cold and ff_hot: 43.6, 40.6 and 51.1 ps at ss_cold and -62.8, -26.1 and
  15.7 ps at ff_hot in run 3 (vc1 0.4, 0.85 and 1.3 V); the same deck also missed at tt at 125 C, at
  tt with 1.71 V and -40 C and at ff with 1.89 V and 125 C, corners that run 3 did not have. The off
  preset switch leaked into C1's node when hot, and the detector and pump's balance drifted with
  temperature. The preset switch's far side is now held at vc1 while preset is low, and the pump's
  switches overlap at each change (Failures page, Detector, pump and filter). Run 4: 15 pass, worst
  17.6 ps.

- ``bias_start`` at ss_cold: the bias cell did not start (itail 2.66 uA against 65.4 uA from the
  operating point, with signoff's start-up file). Its start-up NMOS now pulls pbias to vss in place
  of driving nbias (``doc/failures.rst``, Cold start, sense and bias). Run 1: 65.4 uA, within 5%
  0.11 us after the supply ramp and 0.14 us after en.
- ``loopgain`` at ss_cold: the margin was 42.4 degrees, as the sampling switch read 26.8 kOhm at
  mid-rail. The switch and its dummies are now lvt devices and R3 is longer (``doc/failures.rst``,
  Loop filter and bias). Run 1: 0.347 MHz and 52.96 degrees.
- the quadrature chain at ss_cold: the first deck drove div2q from a kit inverter standing in for
  vcobuf, which swung ck only to 1.23 V, and div2q stopped. The ``quad`` deck drives the real vcobuf
  from a tank, as the quad bench does, and divides at every corner (run 1: 0.015 degrees and
  50.70% at ss_cold, without mismatch).

Misses
------

Each miss below is listed in ``signoff/pending`` with its figure. None of them is in a row that CI
judges, as the locked corners are tt, ss and ff, where every deck passes.

``mmd_ratio`` at ss_cold. At 3.0 GHz every odd ratio counts one too many (17 to 31 read as 18 to 32),
so the first cell's swallow of p0 fails there; every ratio counts right at 2.45 GHz (run 1 and
run 2 alike). 3.0 GHz is the deck's margin above the 2.50 GHz top of the range, and its clock comes
from a kit inverter; the oscillator's own top at this corner was not run (the start-up deck gives
the bottom of the bank, 2.113 GHz). Listed as crossing_mmd_ss_cold.

``mmd_ratio`` at ff_hot, mended in the deck. In run 1 ratio 20 read 20.84 and 20.85 and ratio 28
read 22.93 and 26.71, at 2.45 and 3.0 GHz. At those points fb started from the operating point at
0.83 V, mid-rail, and the divider gave three or four short or long cycles before it counted right;
the check skips only the first two fb edges. Every later cycle counted right. A run of ratio 20 at
3.0 GHz alone showed the cause: dynamic gmin stepping failed, and true gmin stepping found an
operating point with fb at mid-rail. The deck's stand-in clock now starts with ck low, as ckd does
in the loop's decks; the same run then found its operating point at once and counted 20. In run 2
every ratio counted right at every corner but ss_cold, and the deck took 5 to 6 minutes a corner in
place of up to 34. Dynamic gmin stepping still failed at four points each at ff and ff_high_rc,
where true gmin stepping then found the operating point and the ratios counted right.

``pfdcp_flag`` at ss_cold. The flag marks fb lags of 3 ns but not 2 ns (runs 1, 3 and 5 alike),
above the 2.5 ns of flag_lag; the threshold for fb early (flag_lead) is 1.7 ns. At ss the lag
threshold is 2.0 ns, at ff_hot 1.7 ns. The cause is not analysed, and no fix was tried.

Real-number models
==================

The analog blocks of HUTCH have real-number SystemVerilog models in ``rnm/``, one block a file. They
run in Icarus around the modulator ``rtl/mash11.sv``, and later around the whole logic. The loop
bench fits their parameters at each corner from its own block runs and writes them into its run
folder (``model_params.json`` and the text form ``model_params.txt``, which the models read through
``+params=``). It then runs the transistor deck's stimulus and the settling run's on the models, from
the same starting state, and compares the responses (``benches/model.py``, ``benches/model_step.sv``).
Nothing is read from another bench or an earlier run.

The models
----------

Times are in seconds, frequencies in Hz, and the parameter that each symbol stands for is named in
brackets as the parameter file spells it.

Oscillator (``rnm/oscillator.sv``)
  The frequency is read from a table on straight lines between its points, as ngspice's ``d_osc``
  reads the same table in the settling run:
  f(b, v) = f_b(v_k) + (f_b(v_k+1) - f_b(v_k)) (v - v_k) / (v_k+1 - v_k), for the segment k that
  holds v (the end segments extended). The phase is kept as a value, a frequency and a chirp at the
  last change of band, vtune or vtune's slope: phi(t) = phi_0 + f (t - t_0) + (df/dv) (dv/dt) (t - t_0)^2 / 2,
  so any reader gets the phase at any time without an edge being simulated. The oscillator runs
  while the bias is ready and the vtune sense enables its tail. The input ``drift_hz`` is added to
  every band's frequency, so a bench can heat the die or push the loop out of its band (the step
  runs hold it at 0). Assertions: vtune inside 0 to vdd, and no unknown band code while running.

Varactor load (``rnm/varactor.sv``)
  The tuning bank loads vtune with C_var (``oscillator.vtune_cap_f``).

Feedback divider (``rnm/divider.sv``)
  A division ends when the phase has advanced by 16 + p cycles since the last one ended; fb rises
  t_fb (``divider.fb_delay_s``) later and stays high for eight oscillator periods. p is read t_read
  (``divider.read_s``) after fb rises, the end of the window in which the divider's timing rule lets
  p settle, and sets the division that has just begun. A bench that starts in lock gives the first fb
  edge and the extra length of the first division, as the transistor divider's first division from
  its operating point has. Assertions: ratio inside 23 to 26, and no unknown p when read.

Detector and pump (``rnm/pfd_cp.sv``)
  up rises on ref and dn on fb; once both are high they clear t_rst (``pump.reset_pulse_s``) later,
  and an edge that lands while the reset is held is lost. The pump's current is
  i = I_up [up] - I_dn [dn] (``pump.icp_up_a``, ``pump.icp_dn_a``) while enabled. With the reset pulse
  alone the model would balance where I_up (Delta + t_rst) = I_dn t_rst; the measured zero-charge offset
  Delta_0 (``pump.offset_s``) is met by delaying the detector's ref or fb input by
  Delta_0 - t_rst (I_dn - I_up) / min(I_up, I_dn). The wide-pulse flag marks a cycle when fb has
  not come t_lag (``pump.flag_lag_s``) after ref, or when dn has been high since fb came t_lead
  (``pump.flag_lead_s``) or more before ref, registered on the next ref edge.

Filter with the sampled third pole (``rnm/filter.sv``)
  With v_z the top of C1, v_1 = vc1 and v_3 = vtune:
  C1 dv_z/dt = (v_1 - v_z) / R1 + G_p (v_p - v_z);
  C2 dv_1/dt = i + (v_z - v_1) / R1 + s(t) (v_3 - v_1) / R3;
  (C3 + C_var) dv_3/dt = s(t) (v_1 - v_3) / R3,
  where s(t) is 1 from t_on to t_off after each ref edge at the detector (``filter.sample_start_s``,
  ``filter.sample_stop_s``) and 0 otherwise, and G_p = (C1 + C2 + C3) / tau_p with the preset
  (``filter.preset_v``, ``filter.preset_tau_s``) on. vc1 is clamped from below at v_clamp
  (``filter.clamp_v``) and nothing goes past vdd. The network is solved by the trapezoidal rule at
  each change of its inputs and every 0.25 ns while the switch conducts, the only time vtune moves.

Bias start-up (``rnm/bias.sv``)
  ready rises t_bias (``bias.settle_s``) after en and falls with en.

Vtune sense (``rnm/vsense.sv``)
  The tail enable has hysteresis. It rises when vtune goes above V_on (``sense.tail_on_v``) and falls
  when vtune goes below V_off (``sense.tail_off_v``), with V_off < V_on. vtok is high while
  V_low < vtune < V_high (``sense.vtok_low_v``, ``sense.vtok_high_v``). The sense is enabled by
  bias_en, as on the chip, and while bias_en is low both outputs are low and the tail restarts from
  off. The comparators have no delay in the model. Assertion: no unknown bias_en after time zero.
  From a cold start vtune begins at 0 V, so the oscillator stays off until the preset has lifted
  vtune past V_on (about 0.48 V at tt), and vtok rises once vtune is inside the window.

What fits each parameter
------------------------

Every parameter comes from a block run of the loop bench at the corner, made again in each run.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Run that fits it
   * - ``oscillator.vtune_v``, ``oscillator.freq_hz``
     - The oscillator runs (60 ns each, pump off, frequency over the last 30 ns): the preset band at
       its vtune and 0.15 V either side. The other bands are the preset band's curve moved by the
       difference that the quadratic in the band code through bands 3, 8 and 13 at 0.85 V gives; the
       step runs hold the preset band, so only its curve acts in them.
   * - ``oscillator.vtune_cap_f``
     - Two copies of tankcap under the measured tank swing, one with its vtune stepped by 20 mV: the
       charge difference over 40 periods.
   * - ``filter.r1_ohm`` to ``filter.c3_f``
     - The filter's AC run (switch held closed, vc1 at 0.85 V) fitted in impedance and transfer. That
       run loads vtune with tankcap at band 8 with its tank still, so that load, measured by the same
       charge run with no swing (``vtune_load_still``), is taken out of C3, and C_var stands for the
       varactor instead.
   * - ``filter.sample_start_s``, ``filter.sample_stop_s``
     - The detector, pump and filter in lock at vc1 0.85 V (spur run at the window's centre): the
       median times after ref reaches the detector at which the switch closes and opens.
   * - ``filter.preset_v``, ``filter.preset_tau_s``, ``filter.clamp_v``
     - The filter's preset run from 0 V and its clamp run (ref stopped, dn held on).
   * - ``pump.icp_up_a``, ``pump.icp_dn_a``, ``pump.reset_pulse_s``, ``pump.offset_s``
     - The static runs (vc1 held, fb 20 ps and 300 ps either side of ref): charge a cycle, dn's pulse
       width, and the zero-charge offset at 0.4, 0.85 and 1.3 V, read at the preset vtune.
   * - ``pump.flag_lag_s``, ``pump.flag_lead_s``
     - The flag's threshold searches, fb lagging and leading.
   * - ``divider.fb_delay_s``
     - The divider run at the target frequency (ck to fb).
   * - ``divider.read_s``
     - The divider's timing rule, 3.0 ns (Blocks, Feedback divider), not a fit.
   * - ``bias.settle_s``
     - The bias cell with the oscillator's core and the pump buffer's diode, en rising: the time for
       itail to enter and stay within 5% of its final value.
   * - ``sense.tail_on_v``, ``sense.tail_off_v``, ``sense.vtok_low_v``, ``sense.vtok_high_v``
     - The sense cell's ramp run (``benches/sense.py``, ``sense_ramp``), loaded as in the blocks' DC
       run: vtune ramped from 0 V to vdd and back over 18 us each way. V_on is where tail_en last
       crosses vdd/2 on the way up, V_off where it last crosses on the way down, and the vtok window
       is the mean of both halves.

The models' runs
----------------

``benches/model_step.sv`` holds the models, the modulator and the stimulus. The loop bench gives it
the transistor deck's start (the reference's first edge at the detector, the first fb edge and the
first division's extra length from the alignment run, the preset band and vtune, the fraction word
and its step at 0.5 us) and the settling run's start (its own alignment run), through
``model_starts.json``. p reaches the divider 2.8 ns after fb rises, as the deck's co-simulation
delivers it. A run fails on any model assertion, and a trace without its last line fails. Both runs
together take under a second. They start with vtune in the control window, so the sense enables the
tail at time zero, and their traces are the same as those of the models before the sense had a model
(checked on the tt, ss and ff sets below). ``benches/loop.py --again FOLDER`` takes every figure
again from a run folder's files and saved waves, with the models run anew.

Parameter sets of the logic bench
---------------------------------

The logic bench (``tb/logic_tb.sv``) closes its loops around these models from a cold start and reads
its parameters from committed sets in ``tests/cases``. ``make cases`` makes them with the loop
bench's own block runs (oscillator, pump and filter, divider and bias, sense), without the alignment,
the transistor deck or the settling run. The corners run one after the other, each in
``build/cases/CORNER``, with at most three ngspice runs at once, and each set is the loop bench's
``model_params`` of its corner. The corner's header comes from ``benches/corner_header.py`` and
ngspice runs without signoff's init file, so a preset can differ a little from the bench's in CI.

Each set also holds ``oscillator.drift_hz``, which the logic bench feeds to the models' ``drift_hz``
to heat a die that was calibrated cold. It is the preset band's frequency at the preset vtune at
125 C less that at -40 C, with the corner's process and supply, from two more 60 ns oscillator runs.
These start from their own operating point, with no varactor bias carried over from the corner's
runs. The run at the corner's own temperature (a third run at tt) lands within 0.13 MHz of the
table at every corner, so the bias carried over makes little difference.

``tt_low.txt`` and ``tt_high.txt`` are the tt set with every band moved by one offset, so that no
band reaches the target within the control window (0.4 to 1.3 V). In ``tt_low`` the bands move down
until the highest stays 20 MHz or more below 2.50 GHz, and in ``tt_high`` they move up until the
lowest is 20 MHz or more above 2.40 GHz. The offset is given in each file's header, which also names
the command, the commit and the run folders.

.. list-table:: ``make cases``, schematic, run folders ``build/cases/CORNER`` (commit and changed files in each set's header)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - preset band, vtune (V)
     - 7, 0.979
     - 2, 1.049
     - 13, 1.016
   * - bands 0 and 15 at 0.85 V (GHz)
     - 2.646, 2.258
     - 2.503, 2.115
     - 2.780, 2.401
   * - band step at the preset band (MHz)
     - 26.2
     - 30.4
     - 21.6
   * - Kvco at the preset (MHz/V)
     - 52.7
     - 49.9
     - 48.7
   * - ``oscillator.drift_hz``, -40 to 125 C (MHz)
     - -26.4
     - -27.2
     - -22.7
   * - tail on / off (V), DC sweep
     - 0.476 / 0.251
     - 0.453 / 0.239
     - 0.500 / 0.264
   * - vtok window (V), DC sweep
     - 0.750 to 0.951
     - 0.713 to 0.903
     - 0.788 to 0.999

The sense run ramps vtune from 0 V to vdd and back at about 0.1 V/us (``benches/sense.py``), and
the thresholds are taken at the last crossing of each half. It replaced a DC sweep, because inside
the hysteresis band both states of tail_en are DC solutions: under signoff's solver settings each
sweep point fell back to gmin stepping there and the sweep hopped between the two states (at ss the
tail came on at the band's lower edge). The parameter sets below were still made with the DC sweep,
whose turn-on levels lie about 20 mV under the ramp's (0.476 against 0.496 V at tt), and they are to
be made again with ``make cases``.

In the sets, the DC sweep put the tail's thresholds 10 to 20 mV inside those of the slow ramp (Blocks, Vtune
sense), which include the comparators' delay. The vtok window agrees with the ramp within 3 mV.
The shifts of ``tt_low`` and ``tt_high`` are 190 MHz down and 187 MHz up.

Comparison
----------

The definitions are the plan's (architecture, Benches and rows, Definitions). The loop's offset of a
cycle is the detector's ref-to-fb time less the modulator's phase (its replica fitted on the cycles
before the fraction step) and less the lock point, the pump's zero-charge offset at the preset vtune.
Model and transistors are taken by the same code (``benches/model.py``, ``benches/loop.py``).

* ``model_phase_err_pct``: four-cycle means of the loop's offset over the 50 cycles from the phase
  step, the largest difference between the models' run and the transistor deck, as a share of the
  transistors' first four-cycle mean.
* ``model_freq_err_pct``: the oscillator's mean frequency over each four cycles after the fraction
  step (transistors: from ph0's first and last crossing in the window; models: from the phase at the
  window's two reference edges), the largest difference over the 50 cycles after the step, as a share
  of the step (10.0 MHz).
* ``model_undershoot_pct`` (own row, 20% or less): the first undershoot of the loop's offset in the
  settling run and in the models' run of it (an eight-cycle moving mean, ``benches/steps.py``), its
  size as a share of the step and its time, the larger difference, each relative to the settling
  run's own figure. In percentage points of the step a loop at 45 degrees against one at 58.5 would
  differ by only 14, so the difference is taken relative to the figure.
* lock_sign's expected rise is the models' rise over the same cycles of the same stimulus.

``benches/model_test.py`` tests these with known answers: equal responses read 0, a known bump reads
its share, the loop gain doubled and halved (responses of the sampled loop of ``budget/loop.py``)
read over 20% in both orders for each figure, and short, unequal, non-finite or missing inputs fail.
It also runs the models in Icarus with the pump nearly off, where the oscillator must run at its
table's frequency and fb at the modulator's mean ratio, and checks that a vtune below ground trips
an assertion. With vtune held 20 mV below the tail's turn-on level no fb edge may come, and 20 mV
above it the oscillator must run at its table's frequency. ``benches/sense_test.py`` tests the
threshold finding on a known cell swept both ways, and swapped sweeps, a cell without hysteresis, a
window that never opens and missing or garbled files fail.

Agreement
---------

Figures of the loop bench, schematic, from the clean-clone ``.ci/run`` of commit 4bf6636 at tt, ss
and ff, with the logic in the transistor runs (Closed loop, Logic in the runs), beside those of the
clean-clone run of 2e449ec. Between the two, vcobuf grew (Blocks, Quad bench), which lowered the
oscillator's bands, so the presets moved: bands 6, 1 and 12 at 0.640, 0.666 and 0.620 V in 4bf6636.
The bias cell's start-up and the filter's sampling switch changed too (Design failures, Loop filter
and bias; Cold start, sense and bias). The run of 0b24cfd, before 2e449ec, gave
``model_phase_err_pct`` 6.08, 1.71 and 8.20, ``model_freq_err_pct`` 2.08, 2.69 and 1.78 and
``model_undershoot_pct`` 33.4, 43.5 and 20.2 at tt, ss and ff:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 4bf6636 (2e449ec)
     - ss, 4bf6636 (2e449ec)
     - ff, 4bf6636 (2e449ec)
     - Limit
   * - ``model_phase_err_pct``
     - 9.24 (6.07)
     - 3.79 (1.34)
     - 7.93 (8.20)
     - 20
   * - ``model_freq_err_pct``
     - 1.42 (1.99)
     - 2.41 (2.44)
     - 1.11 (2.27)
     - 20
   * - first undershoot, models / settling run (share of the step)
     - 22.2% / 27.7% (21.2% / 31.7%)
     - 24.0% / 28.8% (15.6% / 27.4%)
     - 23.7% / 29.6% (22.7% / 28.7%)
     -
   * - ``model_undershoot_pct``
     - 19.66 (33.2)
     - 16.61 (42.9)
     - 20.10 (20.9)
     - 20 (own row, not met at ff)
   * - lock_sign's rise, transistor deck / models (MHz)
     - 0.622 / 0.890 (0.618 / 0.926)
     - 0.599 / 0.759 (1.114 / 1.415)
     - 0.828 / 1.056 (0.912 / 1.177)
     - at least half
   * - lock_offset (ps)
     - 27.0 (32.2)
     - 27.8 (36.8)
     - 22.4 (20.1)
     - 50

``doc/plots/step_compare.png`` overlays the models and the transistors at tt from run tt2
(``make plot-steps RUN=<run folder>/loop``).

The models follow the whole transistor deck within 10% over the 50 cycles after the phase step, and
within 3% after the fraction step. In the run of 2e449ec the settling run did not follow them:
from about 200 ns on its offset runs below the models', and its first undershoot is deeper. Run again
with the models' lock point moved, the models follow the settling run closely when it sits 25 ps
(tt) to 35 to 40 ps (ss) below the pump's static table, and the settling run's own lock_offset (32,
37 and 20 ps) says the same. The transistor deck, over its 50 cycles, agrees with the table's lock
point to within about 7 ps at tt. So the behavioural oscillator and dividers of the settling run, or
the way they drive the detector, move its equilibrium; which part does it is not found yet.

Attempts on ``model_undershoot``, each recorded:

1. The models as fitted: 33.4% at tt (33.2% with the filter fitted at vc1 0.85 V, run of 2e449ec).
2. The settling run's fb through a kit clkbuf_2, so that the detector sees a real edge and not the
   bridge's 50 ps ramp: 30.7, 47.4 and 21.5% at tt, ss and ff, and lock_offset 30.1, 41.5 and
   18.8 ps. No better at ss and 50% more CPU in the settling run, so it was taken out again.
3. The settling run at tt again with the time step held to 50, 20 and 8 ps over its first 1.4 us:
   the loop's offset stays within 4 ps of the run at the bench's own steps, so the time step is not
   the cause.

In the run of 4bf6636 the settling run's undershoot is still the deeper one at every corner, by 4.8
to 5.9 points of the step, which is 16.6 to 20.1% of the settling run's; the row is met at tt and ss
and missed at ff by 0.1 point. Why the gap shrank from 2e449ec is not analysed: the presets, vcobuf,
the bias start-up and the filter's switch all changed between the two runs. The row stays in
``signoff/pending`` at ff with these figures.

Real-number models
==================

The analog blocks of HUTCH have real-number SystemVerilog models in ``rnm/``, one block a file. They
run in Icarus around the modulator ``rtl/mash11.sv`` in the loop bench, and around the whole logic
in the logic bench and the blocks bench's cold starts. The loop bench fits their parameters at each
corner from its own block runs and writes them into its run folder (``model_params.json`` and the
text form ``model_params.txt``, which the models read through ``+params=``). It then runs the
transistor deck's stimulus and the settling run's on the models, from the same starting state, and
compares the responses (``benches/model.py``, ``benches/model_step.sv``). Nothing is read from
another bench or an earlier run.

The models
----------

Times are in seconds, frequencies in Hz, and the parameter that each symbol stands for is named in
brackets as the parameter file spells it.

Oscillator (``rnm/oscillator.sv``)
  The frequency is read from a table on straight lines between its points and held flat beyond its
  ends: f(b, v) = f_b(v_k) + (f_b(v_k+1) - f_b(v_k)) (v - v_k) / (v_k+1 - v_k), for the segment k
  that holds v. The table is read at the tank's effective control v_eff, not at vtune. Each varactor
  gate sits on its coupling MIM and about 100 um of res_high_po to its bias, so a vtune step moves
  the gates a little at once and the tank sees the rest only as they relax:
  V_eff(s) / V_tune(s) = (1 + a s tau) / (1 + s tau), a share a (``oscillator.step_share``) at once
  and the rest with tau (``oscillator.lag_s``). For example, at tt a 20 mV step gives 0.98 MHz at
  once and 1.06 MHz once the gates have relaxed (The vtune step run, below). The phase is kept as a
  value, a frequency and a chirp at the last change of band, vtune or vtune's slope, and every tau/20
  while v_eff is more than 1 uV from vtune:
  phi(t) = phi_0 + f (t - t_0) + (df/dv) (dv_eff/dt) (t - t_0)^2 / 2, so any reader gets the phase at
  any time without an edge being simulated. A parameter set without the step run (the blocks
  bench's) has no lag. The oscillator runs while the bias is ready and the vtune sense enables
  its tail. The input ``drift_hz`` is added to
  every band's frequency, so a bench can heat the die or push the loop out of its band (the step
  runs hold it at 0). Assertions: vtune inside 0 to vdd, and no unknown band code while running.

Varactor load (``rnm/varactor.sv``)
  The tuning bank loads vtune with C_var (``oscillator.varactor_f``) in series with its gates, which
  sit on C_g to ground and R_g to their bias, with C_g = C_var a / (1 - a) and
  R_g = tau / (C_var + C_g). Since v_eff = v_tune - v_gate, this one branch gives both the lag above
  and the load: a C_var at once and C_var once the gates have relaxed. The branch is solved in the
  filter's network. Without the step run the load is C_var = ``oscillator.vtune_cap_f`` alone. The
  settling run's oscillator (``vco_settle``) carries the same branch, and its ``d_osc`` reads
  v_tune - v_gate held inside the table's range, so that its table is never extended.

Feedback divider (``rnm/divider.sv``)
  A division ends when the phase has advanced by 16 + p cycles since the last one ended; fb rises
  t_fb (``divider.fb_delay_s``) later and stays high for eight oscillator periods. p is read t_read
  (``divider.read_s``) after fb rises, the end of the window in which the divider's timing rule lets
  p settle, and sets the division that has just begun. A bench that starts in lock gives the first fb
  edge and the extra length of the first division, as the transistor divider's first division from
  its operating point has. Assertions: ratio inside 23 to 26, and no unknown p when read.

Detector and pump (``rnm/pfd_cp.sv``)
  ref and fb are the detector's inputs, refd and fbd of the top level, and the loop bench reads the
  transistor runs' offsets there too. up rises on ref and dn on fb; once both are high they clear t_rst (``pump.reset_pulse_s``) later,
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
  C3 dv_3/dt + C_var d(v_3 - v_g)/dt = s(t) (v_1 - v_3) / R3;
  (C_var + C_g) dv_g/dt - C_var dv_3/dt = -v_g / R_g,
  where s(t) is 1 from t_on to t_off after each ref edge at the detector (``filter.sample_start_s``,
  ``filter.sample_stop_s``) and 0 otherwise, and G_p = (C1 + C2 + C3) / tau_p with the preset
  (``filter.preset_v``, ``filter.preset_tau_s``) on. Each time the switch closes, vtune takes a charge
  q_sw (``filter.switch_charge_c``), the switch's own, so v_3 steps by q_sw / (C3 + a C_var). vc1 is
  clamped from below at v_clamp (``filter.clamp_v``) and nothing goes past vdd. v_z is also the
  output ``zero``, which the track's comparators watch. The network is solved by the trapezoidal rule at
  each change of its inputs, every 0.25 ns while the switch conducts, and every tau/20 while the switch
  is open and v_g is more than 1 uV from rest, when vtune moves a little as the gates draw on C3.

Track (``rnm/track.sv``)
  The comparators switch on a change of zero, C1's node (the filter's v_z), past the edge for the
  state they are in: high rises above V_hr and falls below V_hf, low rises below V_lr and falls
  above V_lf (``track.high_rise_v``, ``track.high_fall_v``, ``track.low_rise_v``,
  ``track.low_fall_v``). The DAC's level is LSB x code (``track.lsb_v``), and vtrk relaxes towards it
  with tau_f (``track.tau_s``), or with tau_h (``track.hold_tau_s``) while hold is asserted and its
  switch bypasses the filter's resistor: v_trk(t) = v_D + (v_trk(t_0) - v_D) exp(-(t - t_0) / tau),
  solved exactly at each change of code or hold and every tau/100 while vtrk moves. vtrk starts at
  0 V at power-up, as the cell's filter capacitor does, so the hold from reset has to bring it to
  mid-code before the band search counts. The tracker holds the code at 32 through that time, so at
  tt (tau_h 0.69 us) vtrk is 36 mV short of mid-code when the search starts at 2.2 us and within a
  microvolt by its long counts (Control logic, Results). hutch_rnm takes the four edges, the LSB and
  both time constants from the parameter set when it holds ``track.lsb_v``, and otherwise keeps the
  model's defaults (the tt edges and LSB, 150 us and 1 us). A bench can place vtrk at a code's settled level
  (``settle_at``), which the models' runs below and the logic bench's restarts use.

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
       its vtune and 0.15 V either side, and at 0.3, 0.6, 1.0 and 1.4 V and vdd where those lie 0.1 V
       or more from the first three, so the table runs from 0.3 V to vdd. The other bands are the
       preset band's curve moved by the difference that the quadratic in the band code through bands
       3, 8 and 13 at 0.85 V gives; the step runs hold the preset band, so only its curve acts in them.
   * - ``oscillator.vtune_cap_f``
     - Two copies of tankcap under the measured tank swing, one with its vtune stepped by 20 mV: the
       charge difference over 40 periods.
   * - ``oscillator.step_share``, ``oscillator.lag_s``, ``oscillator.varactor_f``
     - The vtune step runs (``benches/tuning.py``, ``tuning_step`` and ``tuning_held``): the oscillator
       runs' deck at the preset band and vtune, 220 ns each, with vtune and vc1 on sources, stepped by
       20 mV at 20 ns in one and held in the other. a and tau are fitted to the difference of their mean
       frequencies over 5 ns windows, from the tank's crossings. C_var is ``oscillator.vtune_cap_f``
       over a, because that charge run reads the load within 12 ns of its step, well inside the lag.
   * - ``filter.r1_ohm``, ``filter.c1_f``, ``filter.c2_f``, ``filter.c3_f``
     - The filter's AC run (switch held closed, vc1 at 0.85 V) fitted in impedance and transfer. That
       run loads vtune with tankcap at band 8 with its tank still, so that load, measured by the same
       charge run with no swing (``vtune_load_still``), is taken out of C3, and C_var stands for the
       varactor instead.
   * - ``filter.r3_ohm``
     - The pulse run (below) at the preset vtune: the least-squares R of
       (C3 + C_var) dv_3/dt = (v_1 - v_3) / R over the stretches where the switch is closed, 0.5 ns
       in from each of its edges. The switch's resistance is part of R3 and falls as vtune falls, so
       at the tt preset (0.640 V) R3 reads 5.6% below the AC run's at 0.85 V.
   * - ``filter.switch_charge_c``
     - The pulse run: the charge that brings the models' vtune closest to the transistors' at the
       twelve cycle ends, by least squares. The models' vtune moves are linear in it, so two runs of
       the models (none and 1 fC) give it.
   * - ``filter.sample_start_s``, ``filter.sample_stop_s``
     - The detector, pump and filter in lock at vc1 0.85 V (spur run at the window's centre): the
       median times after ref reaches the detector at which the switch closes and opens.
   * - ``filter.preset_v``, ``filter.preset_tau_s``, ``filter.clamp_v``
     - The filter's preset run from 0 V and its clamp run (ref stopped, dn held on).
   * - ``pump.icp_up_a``, ``pump.icp_dn_a``, ``pump.reset_pulse_s``, ``pump.offset_s``
     - The static runs (vc1 held, ref and fb driven as in the top level, fb 20 ps and 300 ps either
       side of ref at the detector's inputs): charge a cycle, dn's pulse width, and the zero-charge
       offset at 0.4, 0.85 and 1.3 V, read at the preset vtune.
   * - ``pump.flag_lag_s``, ``pump.flag_lead_s``
     - The flag's threshold searches, fb lagging and leading.
   * - ``divider.fb_delay_s``
     - The divider run at the target frequency (ck to fb).
   * - ``divider.read_s``
     - The divider's timing rule, 3.0 ns (Blocks, Feedback divider), not a fit.
   * - ``bias.settle_s``
     - The bias cell with the oscillator's core and the pump buffer's diode, en rising: the time for
       itail to enter and stay within 5% of its final value.
   * - ``oscillator.track_vtrk_v``, ``oscillator.track_hz`` (logic bench's sets only)
     - The blocks bench's oscillator runs with its loads (``benches/oscillator.py``, as ``--track``
       runs them) at the preset band and vtune, vtrk on a source at the seven points above. The loop
       bench does not run them.
   * - ``track.*`` (logic bench's sets only)
     - Not fitted. The edges are the ladder's taps (0.62, 0.60, 0.29 and 0.27 of vdd) and the LSB
       vdd/64, which the track bench's ramps and DC sweep meet within 2 mV at every corner. tau_f is
       the track bench's step from code 31 to 32 with the section's load, and tau_h its hold's
       settling from code 63 to a quarter LSB of code 32 divided by ln(124) (Blocks, Track).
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
delivers it. The track's code is held at 32 with the hold asserted and vtrk placed at mid-code from
time 0, as the transistor deck holds vtrk on its DAC. A run fails on any model assertion, and a
trace without its last line fails. Both runs together take under a second. They start with vtune in
the control window, so the sense enables the tail at time zero, and their traces are the same as
those of the models before the sense had a model (checked on the tt, ss and ff sets below). With
the track in, a 1 us run on the tt set below traced the same to the last printed digit as the models
of e38a248.
``benches/loop.py --again FOLDER`` takes every figure again from a run folder's files and saved
waves, with the models run anew.

The pulse run
-------------

The static runs and the AC run do not show how the switch and the pump act under the loop's own
pulses, so the loop bench also runs the detector, pump, bias and filter cells from lock at the
preset vtune, loaded by the varactor as in the settling run (``benches/pulses.py``). ref comes through
its kit buffer and the IP's buffers and sample inverters, and fb is an ideal source placed against
ref at the detector: 300 ps late for four cycles, 1 ns late for two, 300 ps early for four, 1 ns
early for two, then one cycle in lock. A short first run finds ref's delay to the detector. vtune
is read 2.5 ns after each ref edge, once the switch has opened and stopped ringing, and the pump's
charge of each cycle is counted from 2 ns before its ref edge. ``benches/pulse_step.sv`` drives the
models' detector, pump, filter and varactor with the same edges from the same start.

The figure is the largest difference of vtune's move since the first sample, models against
transistors, over the twelve cycles, as a share of the transistors' largest move (target 5%). The
cause was found in the waveforms. With fb on ref, the transistors' vtune jumps by about 0.2 mV each
time the switch closes and then relaxes towards vc1, so it climbs 0.7 mV over six cycles with no
pump charge, and in the closed stretches it follows vc1 faster than the AC run's R3 gives. The
pump's charge is within 5% of the static fit's in every cycle but the first after fb changes side
(24.1 against 29.0 fC at tt), so the pump is left as it is. The first two are fitted from the run
(``filter.r3_ohm``, ``filter.switch_charge_c``), and the attempts are in Design failures (Models under
the loop's pulses). Figures from the pulse run by hand, models against schematic, with the pump,
filter and preset of the clean-clone loop runs at each corner (run folders
``build/pulses/<corner>/pulses``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (%)
     - After (%)
     - R3, AC run to pulse run
     - q_sw
   * - tt
     - 4.22
     - 1.18
     - 7998 to 7554 ohm
     - 0.374 fC
   * - ss
     - 7.84
     - 2.11
     - 10012 to 9369 ohm
     - 0.469 fC
   * - ff
     - 4.85
     - 1.97
     - 6414 to 6207 ohm
     - 0.648 fC

The run takes 30 s of CPU in ngspice at tt (31 s wall), and the four models' runs under a second.

The vtune step run
------------------

The lag is read from the difference of two runs because the gates also settle from their starting
values: at tt that moves the held run's frequency by about 0.2 MHz over its 220 ns, more than the
lag does. The settled move of the fit agrees with the oscillator table's slope at the preset within
2%, and a second pole lowers the residual by less than 1%. Figures from the step runs by hand, at
the presets of the clean-clone loop runs of 4bf6636 (schematic, run folders ``build/tuning/<corner>``):

.. list-table::
   :header-rows: 1

   * - Corner
     - a
     - tau (ns)
     - Residual, 43 windows (kHz rms)
     - At once / settled (MHz)
     - Table's move (MHz)
     - C_var (fF)
   * - tt
     - 0.920
     - 126
     - 8.4
     - 0.978 / 1.063
     - 1.063
     - 431
   * - ss
     - 0.936
     - 123
     - 5.5
     - 1.069 / 1.142
     - 1.154
     - 428
   * - ff
     - 0.903
     - 114
     - 10.0
     - 0.884 / 0.980
     - 0.963
     - 433

The vtune source also carries C3, so its charge gives the bank's slow load but not its fast one. That
slow part (+52, -13 and +81 fF at tt, ss and ff) differs from the branch's (35, 27 and 42 fF) by
40 fF at most, under 2% of vtune's load at once (2.15, 2.37 and 1.95 pF with C3). The two runs take
239 s of CPU in ngspice at tt, 122 s wall side by side.

With these keys added to the models' parameters of the same loop runs, the models' settling runs
still lock (over their last 40 cycles, within 0.06 MHz of the target, as without the lag), their
runs of the deck end within 0.08 MHz of the runs without it, and lock_sign's rise in the run of the
deck falls to 94.1, 95.2 and 93.2% of what it was (0.890 to 0.838 MHz at tt). The transistor deck's rise in those runs was 70, 79 and 78% of
the models' and is now 74, 83 and 84%, so the gates' lag explains only a part of that gap. In the
held runs the frequency falls by 0.16, 0.13 and 0.24 MHz from 10-30 ns to 80-110 ns as the gates
settle from the bias carried over from the 60 ns oscillator runs. The transistor deck starts from
the same bias, so that settling may account for most of the rest; this was not checked in the deck.

Parameter sets of the logic bench
---------------------------------

The logic bench (``tb/logic_tb.sv``) closes its loops around these models from a cold start and reads
its parameters from committed sets in ``tests/cases``. ``make cases`` makes them with the loop
bench's own block runs (oscillator, pump and filter, divider and bias, sense, the pulse run and the
vtune step runs), without the alignment, the transistor deck or the settling run. The corners run
one after the other, each in ``build/cases/CORNER``, with at most three ngspice runs at once, and
each set is the loop bench's ``model_params`` of its corner with the keys below added. The corner's
header comes from ``benches/corner_header.py``, and ngspice reads the start-up settings that
``benches/common.py`` writes, the same as signoff's.

Each set holds the preset band's frequency at the preset vtune at -40 and 125 C, with the corner's
process and supply, from two more 60 ns oscillator runs and a third at the set's own temperature
(tt only, since ss runs at 125 C and ff at -40 C). Each starts from the DC values of its bank.
``oscillator.drift_cold_hz`` and ``oscillator.drift_hot_hz`` are the band at -40 and at 125 C less
that at the set's temperature, which the logic bench feeds to the models' ``drift_hz`` to calibrate
at one end of the range and run at the other. ``oscillator.drift_hz`` is their difference.

The tracking section's table comes from seven oscillator runs at the preset band and vtune with vtrk
on a source, in the blocks bench's deck with its loads (``benches/oscillator.py``, as ``--track``
runs them, 4 ns each after a kick). Its move from mid-code is what the models take, so the 2.8 to
4.7 MHz by which that deck and the loop bench's disagree at the same band and vtune drops out. The
track's edges, LSB and time constants are the cell's (Blocks, Track, Model).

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
     - 6, 0.641
     - 1, 0.602
     - 12, 0.730
   * - preset band at 0.3 V and at vdd (MHz)
     - 2435.4, 2490.6
     - 2437.3, 2493.5
     - 2432.5, 2485.9
   * - bands 0 and 15 at 0.85 V (GHz)
     - 2.640, 2.250
     - 2.497, 2.110
     - 2.774, 2.394
   * - band step at the preset band (MHz)
     - 27.2
     - 31.1
     - 22.3
   * - Kvco at the preset (MHz/V)
     - 53.1
     - 56.0
     - 48.8
   * - band at -40 C / 125 C against the set's temperature (MHz)
     - +10.40 / -19.60
     - +31.68 / 0
     - 0 / -29.33
   * - ``oscillator.drift_hz``, -40 to 125 C (MHz)
     - -30.00
     - -31.68
     - -29.33
   * - tracking section from mid-code to vtrk 0 V / 63/64 vdd (MHz)
     - -40.75 / +42.19
     - -42.84 / +47.81
     - -37.35 / +36.87
   * - tracking section's gain over vdd/2 +- 50 mV (MHz/V)
     - 33.2
     - 46.7
     - 22.5
   * - tail on / off (V), slow ramp
     - 0.496 / 0.223
     - 0.475 / 0.208
     - 0.517 / 0.240
   * - vtok window (V), slow ramp
     - 0.752 to 0.951
     - 0.716 to 0.905
     - 0.791 to 0.999
   * - R3 from the pulse run (ohm), switch charge (fC)
     - 7554, 0.374
     - 9227, 0.340
     - 6285, 0.490
   * - step share a, lag tau (ns)
     - 0.933, 112
     - 0.942, 139
     - 0.926, 74
   * - wall time of the corner (s)
     - 433
     - 380
     - 395

The sense's thresholds come from the slow ramp (about 0.1 V/us, ``benches/sense.py``), taken at the
last crossing of each half. It replaced a DC sweep, because inside the hysteresis band both states
of tail_en are DC solutions: under signoff's solver settings each sweep point fell back to gmin
stepping there and the sweep hopped between the two states. The corners ran one after the other on
the working tree of e38a248 with the files named in each header changed, beside the other work in
the tree. The shifts of ``tt_low`` and ``tt_high`` are 181 MHz down and 194 MHz up.

The sets now committed were made again on the tree of commit ab00127, after the pump's switch pairs
were made to overlap and the preset tap held at vc1 (Blocks, Detector and pump), with the three
corners side by side beside the loop bench by hand, in 2215 to 2482 s each. The table above is from
the run on e38a248. The oscillator's figures of the new sets are within a few millivolts and
hundredths of a MHz of it: preset vtune 0.646, 0.607 and 0.735 V, Kvco 53.1, 56.2 and 48.8 MHz/V,
drift -30.02, -31.66 and -29.32 MHz, tracking section -40.76 / +42.21, -42.85 / +47.83 and
-37.36 / +36.88 MHz at tt, ss and ff. The pump's figures are the new pump's: Icp up and dn 93.2 and
97.0, 76.4 and 77.8, and 113.9 and 120.5 uA, the zero-charge offset at the preset vtune -11.2, -16.3
and -2.9 ps, and R3 from the pulse run 7560, 9234 and 6289 ohm with a switch charge of 0.141, 0.308
and 0.309 fC. The logic bench passes on them (``signoff sim signoff/hutch.toml logic`` by hand,
failures 0).

The drift from -40 to 125 C reads 29.3 to 31.7 MHz in these runs, against 26.0 to 27.1 MHz in the
sets before them, whose drift runs started from the bank's bias carried over from a 60 ns run at the
corner. Every oscillator run now starts from the DC values of its bank (Design failures, Loop
bench), and the drift runs with it.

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
``benches/model_track_test.py`` runs the oscillator with a tracking table whose steps differ either
side of mid-code: no move at vdd/2, the table's own moves at both ends, a straight line between
points, the top held flat past 63/64 vdd and the chirp of a moving vtrk. A set without the table must
ignore vtrk, and a table of one point, of unequal columns or with vtrk descending must stop the run.
It also checks that ``hutch_rnm`` takes the set's LSB (and keeps its own without one), with vtrk from
0 V at power-up to mid-code under the hold, and that garbled ``track.*`` values are refused.

Agreement
---------

Figures of the loop bench, schematic, from the clean-clone ``.ci/run`` of commit 37033e8, with the
pulse-run filter fit and the oscillator's tuning lag (Pump and filter under the loop's pulses; The
oscillator's tuning response), the sets' tables over 0.3 V to vdd and tankcap's tracking section held
at mid-code. The clean-clone run of 9010c53, before the tracking section, gave the figures in
parentheses.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - ``model_phase_err_pct``
     - 10.77 (9.67)
     - 7.39 (5.42)
     - 8.03 (8.18)
     - 20
   * - ``model_freq_err_pct``
     - 1.01 (0.40)
     - 2.44 (1.78)
     - 0.70 (0.76)
     - 20
   * - first undershoot, models / settling run (share of the step)
     - 25.7% / 28.8%
     - 29.3% / 31.2%
     - 26.8% / 29.9%
     -
   * - ``model_undershoot_pct``
     - 10.92 (11.09)
     - 5.98 (3.98)
     - 10.45 (10.80)
     - 20 (own row)
   * - lock_sign's rise, transistor deck / models (MHz)
     - 0.596 / 0.878 (68%)
     - 0.526 / 0.733 (72%)
     - 0.917 / 1.045 (88%)
     - at least half
   * - lock_offset (ps)
     - 26.58 (26.56)
     - 28.42 (27.53)
     - 20.59 (21.41)
     - 50

``doc/plots/step_compare.png`` overlays the models and the transistors at tt from ``signoff sim`` of
the loop bench by hand on the code of 9010c53 (``make plot-steps RUN=<run folder>/loop``).

The models follow the whole transistor deck within 10% over the 50 cycles after the phase step, and
within 3% after the fraction step. The settling run's first undershoot is still the deeper one, by
1.9 to 3.1 points of the step, which is 6 to 11% of the settling run's: the gap was 4.8 to 5.9 points
(16.6 to 20.1%) in the clean-clone run of 4bf6636, before the pulse and step fits. The first
undershoot comes 1110 to 1280 ns after the step in both runs, within 50 ns of each other. The
transistor deck's frequency rise over cycles 1-2 to 8-10 is 68 to 88% of the models'. The fits moved
the filter's early response and the oscillator's lag, not this rise, and what is left of it is not
analysed (Design review, R17).

Attempts on ``model_undershoot``, each recorded:

1. The models as fitted: 33.4% at tt (33.2% with the filter fitted at vc1 0.85 V, run of 2e449ec).
2. The settling run's fb through a kit clkbuf_2, so that the detector sees a real edge and not the
   bridge's 50 ps ramp: 30.7, 47.4 and 21.5% at tt, ss and ff, and lock_offset 30.1, 41.5 and
   18.8 ps. No better at ss and 50% more CPU in the settling run, so it was taken out again.
3. The settling run at tt again with the time step held to 50, 20 and 8 ps over its first 1.4 us:
   the loop's offset stays within 4 ps of the run at the bench's own steps, so the time step is not
   the cause. Later, in the clean-clone run of 4bf6636 (presets, vcobuf, the bias start-up and the
   filter's switch all changed): 19.66, 16.61 and 20.10% at tt, ss and ff.
4. The filter fitted to the pulse run (R3 and the switch's charge) and the oscillator's lag fitted
   to the vtune step, in the models and in the settling run's behavioural oscillator: 11.09, 3.98
   and 10.80% at tt, ss and ff, so the row is met at every corner (10.92, 5.98 and 10.45% with the
   tracking section, run of 37033e8).

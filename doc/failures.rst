Design failures
===============

Each entry is a design failure met on the way, with its cause and fix. The first part follows the
closed loop as its blocks were swapped, one at a time, from behavioural views to transistors. The
second part collects the failures met in the blocks' own testbenches.

Closing the loop
----------------

The loop was first closed with every block behavioural, then each block was swapped for its
transistors in turn, with the earlier swaps kept. Each row is one 4.5 us settling run of the first
loop bench at tt with the named blocks still behavioural. That bench's ``--behav`` option and the
behavioural views went with its rewrite into the two-run form, so the table is kept as a record. The
transistor bias cell was added right after the filter.

.. list-table:: Swap sequence at tt (first loop bench, ``--behav`` runs)
   :header-rows: 1

   * - Blocks on transistors
     - Still behavioural
     - Run
     - lock_pe_ps
     - ngspice CPU
   * - none
     - all
     - 4.5 us
     - 5.11
     - 203 s
   * - lpf
     - vco, qgen, mmd, pfd, cp, bias
     - 4.5 us
     - 4.88
     - 291 s
   * - lpf, bias
     - vco, qgen, mmd, pfd, cp
     - 4.5 us
     - 4.99
     - 332 s
   * - lpf, bias, qgen
     - vco, mmd, pfd, cp
     - 4.5 us
     - 1.52
     - 387 s
   * - and cp
     - vco, mmd, pfd
     - 4.5 us
     - 1.38
     - 530 s
   * - and pfd
     - vco, mmd
     - 4.5 us
     - 1.47
     - 1116 s
   * - and vco
     - mmd
     - 4.5 us
     - 0.91
     - 993 s
   * - every block
     - none
     - 3.0 us
     - 6.47
     - 768 s

The behavioural feedback divider and the modulator shared one Icarus module, because ngspice crashes
with two d_cosim instances in one deck.
The behavioural qgen's bridges add up to one time step of jitter, which is why the runs with it read
about 5 ps. No swap lost lock. These failures were met on the way:

- The first run with the transistor detector stopped with an unknown kit flip-flop. The bench
  collected the kit cells that the deck needs from the text of the cells' netlist file, which held only
  ``.include`` lines. It now reads the included files too.
- The first run with every block on transistors started about 4 MHz away from the target. Its preset
  came from 24 ns open-loop runs, but the varactor's gate bias settles with about 40 ns after the
  tank starts, so the frequency was still falling when it was measured. vtune dipped to 0.86 V and
  climbed back to 1.005 V, and the phase was still moving 100 ps a microsecond at the end of the run,
  although it met the row. The open-loop runs now last 100 ns and measure over their last 30 ns.
- In the same run vtune fell 90 mV before the first reference edge. The detector's flip-flops came out
  of the operating point with dn set, so the pump ran down until the first ref edge and the detector
  then took the first fb edge as leading by 9.7 ns. The bench now starts both flip-flops reset with an
  initial condition, as part of the preset state.
- With the smaller tank kick the divider gives its first fb edge 0.63 ns into the run, one whole
  division before the next. The alignment run had ignored fb edges before 2 ns and would have left
  that edge without a reference edge. It now aligns to the first edge, with the reference source
  starting as early as 20 ps.

Blocks
------

Oscillator

- Both halves of the coil were first drawn with their dots at the tank end, so the coupling
  subtracted and the coil came out at 0.80 nH. Drawing the second half from the centre tap gave
  3.00 nH.
- An nfet_01v8 with 2 um fingers at L 1 um fell into a kit bin with a negative Dsub, which stops
  ngspice. 8 um fingers avoid that bin.
- A single varactor gave 20, 100 and 20 MHz/V at 0.45, 0.85 and 1.25 V. Three sections with offset
  gate biases flatten the gain.
- One divider for every bank drain sagged to 0.23 V under the pull resistors of the on units. Each
  bit now has its own divider, switched off while the bit is on.
- The top varactor section, with its gate at vdd, reached 1.965 V at ff. A resistor now drops its
  gate bias by about 0.1 V (1.89 V).
- The buffer chain overshot to 1.957 V at ff with a fan-out near 1. A fan-out of about 3 and a
  10 fF dummy on the idle output brought it to 1.904 V.
- With a 24 um pair the core barely oscillated at ss in band 15 (0.07 V, coil Q 8.4 at 125 C) and did
  not start. A 64 um pair gives 0.41 V and starts in 21 ns.

Quadrature generator

- The plain pseudo-NMOS divider into an inverter chain gave a duty of 49.4% at ff to 54.2% at ss,
  because the crossing of opposite phases moved from 0.46 to 0.55 of vdd over the corners. Weak
  cross-coupled keepers between opposite phases pull the crossing to mid-rail.
- A 0.40 um keeper NMOS is under the kit's smallest width, and ngspice found no model bin. It is
  0.42 um now.

Feedback divider

- The first cell's modulus flip-flop sampled modin only while Q1 was high, and its inner node could
  not recover in the half period after sampling, so the first cell swallowed three times (ratio 17
  gave 19). modout became plain gates.
- The next version sampled the swallow bit at the first edge after o rose. The second cell's modout
  then fell after the first cell's next sampling edge and the first cell swallowed twice (17 gave
  18). modin and p are now read at the edge where Q2 is high.
- The read-window scan first marked cycles of 15.99 periods as wrong, and a change of p3 right at its
  read left an 8-period runt on fb. The scan allows 0.2 periods and checks the cycle after each step
  too.

Detector and pump

- PMOS mirror loads of regular threshold left the pump buffer's NMOS pair in triode at vc1 1.3 V, and
  the idle node ran 107 mV away from vc1. The loads are low-threshold devices now.
- A plain mirror left up and dn 5.7% apart, about 28 ps of static error. A replica amplifier held at
  vc1 matches them within 0.8%.
- Pulling the dn gate to vss with en low opened a 120 uA path through the replica amplifier. The pull
  was removed, and the amplifier turns the dn side off by itself.
- ref carried more gate load than fb inside the detector, a skew of 28 ps. Both now pass through
  matched kit buffers, with a dummy load on the up flip-flop's output.
- The kit's dlygate4sd3_1 holds a 0.42/0.5 um pfet_01v8_hvt whose model bin fails the parameter check
  at ss, and ngspice stops. The reset delay uses clkdlybuf4s50_1.
- An ideal source on vc1 stopped the slip testbench with "timestep too small" at coincident edges. A
  100 ohm series resistor fixes it.

Loop filter and bias

- With a 1 TOhm hold on vc1 in the AC testbench, junction leakage pulled vc1 to 0.12 V, which made R3
  look like 6.9 k. The testbench holds vc1 with 1 GOhm.
- A start-up PMOS at 0.42/20 um aborted at ss in the kit's model check. Two 0.42/8 um devices in
  series take its place.
- Switches of 8 and 16 um put up to 1.15 mV of 100 MHz ripple on vtune. 2 and 4 um switches give
  0.23 mV at worst.
- At the crossing corner ss_cold (ss, 1.71 V, -40 C) the sampling switch read 26.8 k at vc1 0.85 V
  against 2.2 k at tt, as neither of its standard devices has much overdrive at mid-rail there; the
  third pole fell to 3.4 MHz and the loopgain bench's margin to 42.4 degrees (``make crossings``,
  ``lpf_ac`` and ``loopgain``). The NMOS and its dummies are now lvt, 4.8 k there and 1.2 k at tt,
  and R3 is 13.3 um long in place of 11.2 um, so R3 and the switch still make 8 k at tt. By hand
  (``benches/loopgain.py`` at each corner): margin 52.96 degrees at ss_cold, and 55.24 / 53.84 /
  54.98 degrees at tt / ss / ff against 55.2 / 54.0 / 55.2 before.

Modulator

- An asynchronous reset to n_int - 16 maps to no kit flip-flop, and a second asynchronous load is
  refused by the SystemVerilog front end. Each p bit is held in two flops, one reset to 0 and one set
  to 1.
- A plain multiplexer between the two flops glitched when n_int changed while running. The output is
  now p_low | (p_high & reset_value).
- Icarus 13 aborts on a ``parameter string`` compared in a generate ``if``. The parameter is untyped.
- d_cosim takes each vector's nodes most significant bit first. The first wrapper assumed the
  opposite, and ngspice ran with p stuck at 0 and no error, so the co-simulation deck now fails on a
  wrong average.

Measurement

- ngspice's ``wrdata`` prints 8 digits by default, so time steps at source breakpoints repeat in the
  file. The benches set ``numdgt=15``, and the reader refuses a time axis that does not rise.

Cold start, sense and bias
--------------------------

- A plain series switch in the tail mirror's drain coupled the drain's 0.7 V fall into the pump
  buffer's bias, and ibuf jumped 70%. The tail current is now steered into a dump diode that copies
  the oscillator's reference diode, so the drain never moves. The step is now 10 to 14% and gone
  within 1 ns.
- The first window comparators of the vtune sense had lvt PMOS inputs of 0.21 um2 and 20 to 31 mV of
  threshold spread against a 0.1 V window. NMOS inputs of 0.5 um2 give 10 to 15 mV.
- With en low, a hold transistor of the sense fought its gain stage, whose gate floated low, and drew
  1.2 to 2.8 uA. The gain stage's inputs are now held off too (0.2 to 13 nA).
- With the tail taps at 18/72 and 11/72 of vdd one mismatch sample at ss turned the tail on at
  0.3995 V. The taps are now 19/72 and 10/72 of vdd.
- At the crossing corner ss_cold (ss, 1.71 V, -40 C, high resistors) the bias never started on a
  supply ramp or an en edge: itail stayed at 2.66 uA against 65.4 uA from the operating point
  (``bias_start``, the first run of ``make crossings``). The start-up NMOS ran from pbias into nbias
  and, once on, tied the two gates together at 0.58 V, so the core was a PMOS diode on an NMOS diode
  across 1.71 V, both below threshold there, with 0.29 uA in each branch; nbias never rose far enough
  for M8 to switch the start-up off. The start-up NMOS now pulls pbias to vss, so the PMOS mirrors
  turn fully on and drive nbias up. ``bias_start`` by hand with both netlists at the seven corners of
  ``make crossings``, with signoff's start-up file: the old one started everywhere but ss_cold, the
  new one everywhere, with end currents within 0.3% of the old (the start-up is off once the core
  runs) and itail within 5% 0.14 to 1.03 us after en in place of 1.61 to 2.32 us.
- A DC operating point inside the sense's hysteresis can come up with the tail either way. Benches
  start below the off threshold or with en low, hold the tail on (the blocks bench's oscillator
  runs), or start at the preset with tail_en set high (the loop bench, see Loop bench).

Oscillator, second cut
----------------------

- The top varactor section saw 1.997 V at ff with the tank running at the sense's tail-off vtune. Its
  bias resistor Rh went from 15 to 30 um, which lowers its gate bias by about 0.1 V (1.913 V now).
- With the tail on at vtune 0 V the same section saw 2.08 V at tt and 2.26 V at ff. The tail gating
  by the vtune sense removes that case, so a stress run at low vtune must keep the gating in place.
- In the blocks bench's oscillator runs, a second ``tran`` after ``alter`` without ``reset`` did not
  start from its own operating point and read up to 50 MHz off. Each run must start with ``reset``.
- In the same runs a start from a 10 mV ``.ic`` on the tank was still 1 MHz high 3 to 5.5 ns in, and a
  fixed 20 mA kick left the ff tank 20% short of its swing. Those runs kicked the tank with a 45 ps
  current pulse sized per corner from a probe run instead, and a 150 ns check run agreed within
  0.51 MHz.
- Four oscillators with their loads in one deck cost 5.4 times one of them, because the subcircuit
  expansion and the device load grow faster than the device count. Each deck now holds one
  oscillator and runs its points in turn.
- At ff the operating point of every run failed in plain Newton and in both gmin stepping methods, and
  source stepping found it after about 2,400 iterations, 40% of the run's iterations. The decks set
  ``gminsteps=0``, which goes to source stepping at once (about 400 iterations).
- To save CPU the window was moved to 1.5 to 3.5 ns after the kick. Band 0 at 1.3 V at ff then read
  2817.08 and 2815.98 MHz in the window's two halves, still falling, so the window starts at 2 ns again.
- With the kit clkinv_8 on each phase and qbuf counted in the stress, ff showed 1.967 V on the gate of
  qbuf's output NMOS. When q rises, the first inverter's gate-drain capacitance lifts its output (mid)
  76 mV above vdd before the NMOS pulls it down. div2q's q0 keeper PMOS sees 1.952 V and vcobuf's
  latch 1.949 V. Three attempts, each run at ff with 2.5 ps steps at band 0 and 1.3 V and at band 15
  and 0.4 V (worst of the two), did not bring the chain under 1.95 V:

  .. list-table::
     :header-rows: 1

     * - qbuf change
       - qbuf
       - div2q
     * - none
       - 1.967 V
       - 1.952 V
     * - first inverter 11.1/6.75 um, so that q rises more slowly
       - 1.973 V
       - 1.949 V
     * - 15 fF more on mid
       - 1.952 V
       - 1.952 V
     * - first inverter 11.1/6.75 um and 20 fF more on mid
       - 1.958 V
       - 1.949 V

  A wider first inverter slows q but adds gate-drain capacitance in the same proportion, so mid rises
  further. Capacitance on mid takes about 1 mV per fF, and it adds delay after the point where
  threshold mismatch sets the phase error. The schematics are unchanged, and the quadrature error was
  not run for these changes. The row stays open at ff.

Detector, pump and filter
-------------------------

- The first vc1 clamp, a two-stage amplifier driving a PMOS source, swung vc1 between 0.06 and 0.41 V
  with dn held on. A one-stage amplifier into an NMOS follower, with 1 pF as the dominant pole,
  holds it. A 20 um follower held only 0.283 V, so it is 60 um.
- The strong preset first settled at 0.859 V, because the end resistance of short res_high_po
  resistors skews the divider. The bottom resistor was trimmed to 10.68 um (0.850 V).
- The static phase error was 26.3, 56.4 and 46.6 ps at tt, ss and ff. upb and dnb came through a pass
  gate and one inverter, and lagged up and dn by 26 to 111 ps depending on the corner, so both PMOS
  switches of the up pair were off for a moment and their source node dumped its charge into vc1.
  Both complements now come from two inverters matched to the true path, and an inverter load on
  upq re-centres the error. The idle buffer's lvt PMOS input had only 0.21 V across it at vc1 0.4 V,
  which gave 15 to 17 mV of offset. Standard-threshold input pairs bring it to 3 to 4 mV. The error
  is now 8.8, 16.9 and 19.5 ps. The attempts on the way are listed in the Blocks page (section
  Detector and pump).
- The static deck drove both detector inputs from equal kit buffers fed by clean sources and hung
  the logic's wide register on the detector's ref input, while the top level fed the detector's fb
  straight from the divider's last cell. The dn flip-flop answers later to that slower edge, and any
  load on the fb pin slows it further. With the top level's drive, the logic's clkbuf_1 and 20 fF on
  fb, the zero-charge offset at the detector's inputs was -37.6, -41.3 and -30.4 ps at tt, -68.0, -68.9
  and -39.3 ps at ss and -11.9, -16.7 and -12.0 ps at ff at vc1 0.4, 0.85 and 1.3 V (pump module by
  hand, schematic). The static deck now drives the detector as the top level does and reads the
  offset at its inputs. fb passes through two kit clkbuf_2 into the detector, as ref does, which
  gave -7.1, -10.5 and +1.0 ps at tt, -25.6, -26.7 and +3.1 ps at ss and +10.0, +4.9 and +8.4 ps at ff,
  still a miss at ss. The upq load then set the balance (table below), and 5.2/2.6 um gives
  +1.1 / -2.5 / +9.4, -17.3 / -17.7 / +12.8 and +18.3 / +13.0 / +16.3 ps. The static deck's runs had to
  start with both flip-flops cleared, because the operating point left the dn flip-flop set at tt, and
  the 10 ns of dn current before the first edge upset the pump for about four cycles.

  .. list-table:: upq load against the zero-charge offset, fb buffered (pump module by hand, vc1 0.4 / 0.85 / 1.3 V, ps)
     :header-rows: 1

     * - PMOS / NMOS (um)
       - tt
       - ss
       - ff
     * - 3.0 / 1.5
       -
       - -44.4 / -45.0 / -16.2
       - -6.8 / -11.4 / -9.0
     * - 4.5 / 2.25
       - -7.1 / -10.5 / +1.0
       - -25.6 / -26.7 / +3.1
       - +10.0 / +4.9 / +8.4
     * - 5.0 / 2.5
       - -1.4 / -4.8 / +6.7
       - -19.5 / -20.2 / +9.8
       - +15.5 / +10.5 / +14.0
     * - 5.2 / 2.6 (kept)
       - +0.9 / -2.6 / +9.1
       - -17.3 / -17.7 / +12.4
       - +18.0 / +12.9 / +16.1
     * - 5.4 / 2.7
       -
       - -14.9 / -15.3 / +14.9
       - +19.2 / +15.0 / +18.7
     * - 6.75 / 3.375
       -
       - +2.2 / +1.5 / +32.3
       - +33.9 / +29.9 / +34.0
     * - 9.0 / 4.5
       -
       - +31.7 / +31.1 / +62.2
       - +61.6 / +56.1 / +60.7

  The table's runs read one case a run. The deck now reads every case of a vc1 in one run, which
  gives the kept size's figures within 0.4 ps at half the CPU.
- The static phase error held at tt, ss and ff but missed 25 ps at the crossings of the supply and
  temperature ranges: -30.0 and -30.5 ps at tt, 125 C, +33.2 ps at tt, 1.71 V, -40 C, -80.1 ps at ff,
  1.89 V, 125 C, +51.1 ps at ss, 1.71 V, -40 C and -62.8 ps at ff, 1.71 V, 125 C (static deck, schematic).
  There were two causes. With preset low, the divider's tap vpre sat near vdd, and the off preset
  switch leaked into C1's node when hot: 108 nA at tt, 1.71 V, 125 C, 651 nA at ff, 1.71 V, 125 C,
  vc1 0.4 V. And the detector and pump's balance drifted with temperature. The 5.2/2.6 um inverter on
  upq delayed up by 60 to 100 ps, and that delay grows when cold. The up pair's switches were both off
  for a moment at each change, and the charge stored on their source node hung on the thresholds.
  The attempts, on copies of the static deck at 12 corners (the locked three, the four crossing
  corners and five more ends), schematic, with the static error's lowest and highest figure over
  the corners and vc1 0.4, 0.85 and 1.3 V:

  .. list-table:: Static phase error attempts over the supply and temperature ranges (ps)
     :header-rows: 1

     * - Change
       - Lowest
       - Highest
     * - vpre held at the idle node while preset is low (leakage below 2 nA but at one point, 24 nA)
       - -18.9
       - +51.1
     * - and the upq load halved (2.6/1.3 um)
       - -48.8
       - -4.9
     * - and up and dn drivers made to overlap the switches, upq load at minimum size
       - -17.7
       - +26.1
     * - and the up switches at 5 um in place of 8 um
       - -19.9
       - +15.4
     * - and the upq load at 0.7/0.42 um (kept)
       - -17.6
       - +17.5

  The drivers now have weak pull-ups and strong pull-downs on the PMOS switches' gates and the
  reverse on the NMOS switches' gates, so that both switches of each pair conduct through each
  change. The preset divider's new top switch first took the preset level from 0.850 to 0.834 V at
  tt. At 32 um with R4 at 12.09 um it gives 0.850 V at tt and 0.890 V at ff, as before, and the time
  constant stays 0.41 and 0.31 us (pump module by hand, schematic). With the
  new drivers the filter start deck missed its operating point at ff, with both detectors' flip-flops
  free; it now starts them cleared, as the static deck does. With the switches overlapping, the vc1
  disturbance in lock fell from 2.25 to 0.25 mV peak to peak at tt (``pfdcp_ripple`` by hand).

  The change costs the stretch row frac_spur_stretch at two corners. The models' up and dn gains,
  the slopes of the pump's charge against fb's lag at vc1 0.85 V, now differ by 3.9% at tt and 5.6%
  at ff, against 0.3% and 1.3% in the sets before, and the models' fractional spur on the new parameter sets is
  -37.3, -40.9 and -34.0 dBc at tt, ss and ff (``python3 benches/coldstart.py --spur`` by hand). With
  the ff set's up gain made equal to its dn gain it reads -42.7 dBc. The gap follows the upq load and
  not the switch drives: on copies of the static deck at tt the up slope is 0.3% above the dn slope
  with the 5.2/2.6 um load and the earlier drives, 1.4% below with half that load and 2.9% below with a
  minimum load, while less overlap of the up drives (2/4 um) or 8 um up switches move it by 0.1 to
  0.3%. The charge against lag bends near zero lag: from fb +20 to +300 ps at tt, vc1 0.85 V, upq
  and dnq rise 278 ps further apart but the up pulse widens by only 260 to 264 ps, so the reset comes
  about 18 ps earlier when the flip-flops' outputs rise far apart than when they rise 10 ps apart.
  With the 5.2/2.6 um load upq rose 65 ps after dnq at +20 ps, beyond the bend, and the two slopes
  came out equal. No fix has been tried (``signoff/pending``, frac_spur_ss).
- With the new detector and pump together, the filter deck's operating point at ff stopped with
  "timestep too small". That deck steps gmin and the sources (``gminsteps=50 srcsteps=50``).
- The filter's AC run in the pump module, which fits R1 to C3, was meant to sit at vc1 0.85 V with
  the switch closed, but its operating point put vc1 near 0.12 V: the filter was held through a
  1 G resistor that the clamp and the idle buffer outweighed. The switch resistance there is about
  half that at 0.85 V, so the fit gave R3 6.28, 7.52 and 5.25 k at tt, ss and ff. The AC deck now
  holds vc1 at 0.85 V through a 1 MH inductor, which is open at the fit's frequencies, prints the
  operating vtune, and the fit fails unless it is within 0.05 V of 0.85 V. R3 is now 8.01, 9.76 and
  6.01 k and C3 2.07, 2.29 and 1.87 pF (pump module, schematic). The preset and clamp transients
  keep their own deck, whose figures did not change.
- The fractional spur of the cold start (the models around the real logic, the worst of six fractions)
  is -41.3, -37.3 and -40.9 dBc at tt, ss and ff on the logic bench's parameter sets. ss misses the
  -40 dBc stretch row. Its cause has not been analysed and the row is not mended; it is a stretch
  row, and the sweep over the whole fraction range is not built yet.

Quadrature chain
----------------

- ph180 falls at the instant ph0 rises, so a window bounded by ph0's rising edges counted 39 or 40
  falling-edge spacings. The falling edges now have their own window, and exactly 40 are required.
- The divide-by-2 starts from its all-high state at ss and still showed 21 degrees of error 6 to 8 ns
  after the tank started. The runs last 20 ns, and a steadiness check fails a window that still moves.
- In the quad bench's first runs (30 mismatch samples a corner) the first cut's quadrature
  error was 7.6, 13.5 and 5.2 degrees (3 sigma) at tt, ss and ff. vcobuf's self-biased first
  inverter forces the average of its output to its own threshold, so a threshold offset of 10 mV
  moves an edge by about 2 ps, and no later latch can undo it. The first stage, the ring and the
  output inverters of div2q and the qbuf stages were enlarged, which gives 2.40, 3.41 and 1.58
  degrees. ss still missed (the next items).
- A latch between vcobuf's first-stage outputs stopped the divider at ss in some samples, because the
  first stage could not overturn it from a 0.3 V tank swing. The latches sit where the drivers swing
  rail to rail.
- Six-times output inverters in div2q loaded the ring's rising edge and raised the error. They are
  four times the first cut.
- The larger chain raised device stress at ff to 1.955 V on div2q's keepers. Weaker keepers make it
  worse, because the keepers damp the kick onto q. Stronger keepers and vcobuf latches bring it to
  1.939 to 1.943 V, but raise the ss quadrature error to 3.46 to 4.16 degrees, so those sizes were
  not kept.
- The quad bench's first form drove the tank with 2.5 mA, which gave each tank side a larger
  swing than the oscillator's own at band 8 and vtune 0.85 V. At 2.1 mA the bench's swing is 0.324,
  0.250 and 0.411 V per side at tt, ss and ff, against the oscillator's 0.347, 0.247 and 0.467 V, so
  the bench no longer flatters vcobuf. With the vcobuf of that time the ss quadrature error was then
  3.68 degrees (3.43 at 2.5 mA), 3 sigma over 30 samples.
- The error under mismatch follows the ck duty: over those samples the standard deviation of ck's
  duty times 180 degrees equalled that of the quadrature error, so vcobuf sets it, not div2q or qbuf.
  The edge at x moves by the second inverter's threshold offset against the first's over the slew
  at x. Three attempts at ss with 2.1 mA, 30 samples each (``signoff sim`` of the quad bench on a
  copy of the configuration):

  .. list-table::
     :header-rows: 1

     * - vcobuf
       - Quadrature error at ss, 3 sigma
     * - first two inverters and the third twice as wide, y latch twice
       - 2.77 deg (at 2.5 mA)
     * - the same, ck latch twice as well
       - 2.81 deg (at 2.5 mA)
     * - first two inverters three times (24/12 and 27/13.5 um), third twice (24/12 um), y latch
         three times (9/4.5 um), ck latch twice (12/6 um), kept
       - 2.72 deg

  The kept sizes give 1.97, 2.72 and 1.32 degrees at tt, ss and ff with the duty's 3-sigma ends at
  50.94, 48.76 and 51.45% (the same ``signoff sim`` runs). The first inverter's larger gate loads
  each tank side through its MIM: at tt the covered span moved from 2.241 to 2.683 GHz down to 2.234
  to 2.672 GHz (blocks bench by hand), and the chain's supply power in the quad bench at ss rose from
  9.8 to 12.5 mW.

Oscillator noise
----------------

These came up in the first noise runs of the blocks bench and the phase-noise budget. The fixes are
in the bias cell and xcp.

- The first estimate put the jitter at 2.85 ps at tt and 6.73 ps at ff. Tail-current noise from the
  bias cell's beta multiplier, mirrored 25 times into the tail, reached the phase through the
  oscillator's strong pushing (up to 21 kHz per uA at ff). The tail's mirror gate is now filtered
  (7.7 MOhm and 2.3 pF, about 5 kHz) and the tail is 25 degenerated units, which cuts the tail noise
  at 1 MHz from 1.48 to 0.17 nA per root Hz.
- The first filter had a PMOS bypass for start-up, which can't pass the mirror gate's 0.53 V, and a
  20 pF capacitor that slowed the bias core, so the tail stayed off for over 8 us. The bypass is an
  NMOS opened by a delay of about 7 us after en, and the capacitor is 2.3 pF.
- Once the core was filtered, the filter resistor's own thermal noise was most of what remained. A
  larger resistor (the noise above the corner falls as 1/(R C^2)) and the degenerated mirror fixed it.
- Tail units of 16/2 um had four times the drain area on the tail node, which then had not settled
  within the 2 ns window of the oscillator runs at ff. The units are 8/1 um in two fingers.
- Charge kicks bunched at near-rational phase steps, and slow creeping stretches of stack-internal
  nodes gave edge weights of thousands of ps at ss. The noise runs were changed so that the kicks walk
  through the cycle in small steps and only driven stretches of rail-to-rail nodes count as edges.

Modulator timing
----------------

- The MASH's two 16-bit adds in series cost about 7.9 ns at the slow corner against the fb domain's
  8.5 ns. Both carries now come from one three-operand sum, which matched the old module over one
  million random cycles.

Logic and real-number models
----------------------------

- ``ref`` is a SystemVerilog keyword, so the logic's reference port had to take another name
  (``ref_clk``).
- Loss of lock counted in fixed 256-cycle windows missed 8 flags that straddled two windows. Keeping
  the ages of the last 7 flags makes any 256 consecutive cycles count.
- Writes in the first two reference cycles after reset release were lost behind the reset
  synchroniser. The registers were changed to leave reset with rst_n itself.
- rst_n given its low value in a declaration makes no edge at time 0, so the fb domain's
  asynchronous reset never ran in the model bench and every p was unknown. That testbench was
  changed to drive rst_n low at time 0.
- With the pump against the rail, a hard clamp on vc1 alone left the overshoot's charge on C1 and
  vtune crept 0.3 mV above vdd in the model. The model's pump was changed to lose its current at the
  rail.

- The logic bench's first commit cases moved N.F by 0.09, which the commit rule of 0.015 turns into a
  restart, so they did not test a kept band at all. They now move N.F by 0.01 inside the threshold
  and 0.02 beyond it, and the steps of 0.1 are committed under the band override, where every commit
  keeps the band.
- The band falls 23 to 27 MHz from -40 to 125 C in the parameter sets (``oscillator.drift_hz``, from
  oscillator runs at both ends of the range), over three times the 7 MHz that the control window and
  the commit threshold were sized for. Calibrated cold and then run hot, the loop holds lock in the
  models, but vtune settles at 1.46 to 1.65 V, outside the 0.4 to 1.3 V window, where the real tuning
  curve flattens. With a band step of 22 to 30 MHz and Kvco near 50 MHz/V, no commit threshold leaves
  room for that drift. Not fixed yet: the tuning range against temperature needs either more Kvco
  range or a band change while running. The logic bench's ``cold_then_hot`` cases stayed in as listed
  misses. Once the sets held the band's table from 0.3 V to vdd, held flat beyond its ends (design
  review, R16), the case at ff lost lock part way through the drift with vtune at the rail, which
  is what the transistors' flat top would do. At tt and ss, where the search now leaves vtune near
  0.6 V, hot vtune settles at 1.13 and 1.15 V and those cases pass. ff stays a listed miss until
  the track is built.
- The tracker's testbench ran the code to an end by waiting for each step in turn, and it took a step
  that needed more than ``TRACK_CYCLES`` + 1 edges for the end of the run. After a reversal from up
  to down the first step comes ``TRACK_CYCLES`` + 2 edges later, so the run stopped after one step,
  at code 32, and the check at the lower end failed although the module was right. The testbench
  now expects that first interval and checks every later one at ``TRACK_CYCLES``.
- The track model set vtrk at once from the first known code, as the cell's operating point does,
  so no logic case could show the search counting with a tracking offset after a restart or from
  power-up (design review, R25). vtrk now starts at 0 V and follows the DAC through the hold's own
  time constant, and the logic bench checks vtrk through the search's long counts in every case.
- A track model whose code and hold kept the values they had from the start never moved vtrk,
  because an input that does not change gives no event, and vtrk sat at 0 V. The model's own test
  with ``hutch_rnm`` and a fixed code found it. The model now takes its code once at the end of time
  zero as well.
- In the first build of the track's cases a restart's checks and notes named no restart. Icarus gave
  an empty string from a conditional operator whose two operands were ``$sformatf`` calls, so the
  name is now chosen by an if and an else. The same cases expected no restart count for the restart
  bit, which counts like a commit's, and now expect one of each.
- With the track in the models and the temperature cases made long enough for the track to act, the
  logic bench took 404 s of CPU against its line of 360 s (by hand, on the sets before these with a
  tracking table added from the track runs' figures). The filter model now keeps the factors of its
  trapezoidal system while its step, switch, preset and load stay the same, which every closed
  stretch of the sampling switch repeats, and the oscillator reads the tracking table only when vtrk
  has moved. Both give the same numbers to the last bit (a 45 us cold start traced at every ref edge
  compared equal). ``cold_2p45`` went, since the same cold start with the same checks opens three
  or more other cases at each set, and ``commit_beyond`` and ``restart`` went into ``restart_ends``. The
  bench then took 309 s on the same sets.
- The logic bench first ran the tracker at a ``TRACK_CYCLES`` of its own (45,000), which the logic
  then raised to 90,000 for the slower track filter. The bench now reads the value from
  ``rtl/hutch_ctrl.sv`` and passes it on, divided by the scale in the temperature cases.

Real-number models in the loop bench
------------------------------------

- The step harness again declared the modulator's reset low from time 0, and every p stayed unknown;
  the models read ratio 24 each cycle without a complaint, because p was held at its reset value
  until the modulator's first output. The harness now drives the reset high, low at 10 ps and high
  at 30 ps, as the deck does.
- The filter fit's C3 already holds tankcap's load on vtune with its tank still (the AC run loads
  vtune with tankcap at band 8), and the linear loop of lock_sign added the swinging tank's load on
  top. The models take the still load, measured by the same charge run with no swing, out of C3 and
  put the swinging load back as the varactor's.
- The sampling switch's times were read after the reference source, about 130 ps before ref reaches
  the detector, where the pump's pulses start. The spur run now reads them after ref at the detector.
- The settling run undershoots further than the models and the transistor deck would give, as if its
  lock point sat 25 to 40 ps low. Neither a kit buffer on its fb nor a finer time step changed that
  (Real-number models, Agreement). model_undershoot stayed unmet until the filter and the
  oscillator were fitted to the loop's pulses and a vtune step (Models under the loop's pulses).

Models under the loop's pulses
------------------------------

Read cycle by cycle at tt, the settling run moved vtune 9 to 12% more than the models over its first
30 cycles after the phase step. The pulse run (Real-number models, The pulse run) was built to find
why. Each attempt below is the pulse run at tt (``build/pulses/tt/pulses``, schematic detector, pump
and filter against the models), with the figure it gave:

1. vtune was first read as ref reached the detector. The switch opens about 0.1 ns before that and
   rings vtune by up to 0.3 mV for about 1.5 ns, so the samples fell on the ringing. vtune is now
   read 2.5 ns after ref.
2. The models as fitted: 4.22% (7.84% at ss, 4.85% at ff). The transistors' vtune runs ahead from
   the first cycle (1.16 against 0.93 mV), though their pump charge is 3% smaller.
3. A charge on vtune at each closing of the switch, fitted by least squares: 0.43 fC, 3.46%. The
   first cycles agree, but the models' vtune ends 0.64 mV above the transistors'. Dropped alone.
4. R3 alone, fitted by least squares: 8.4% lower, 5.39%. Dropped.
5. The pump's delays, read from the run as the time from ref or fb at the detector to half the pump
   current (546 ps for up, 434 ps for dn at tt), so that a dn pulse 1 ns early overlaps the closed
   switch as in the transistors: with the switch charge 3.88%, and 1.15% against 1.18% without them
   once R3 is also read from the run. Two parameters for no gain, so dropped.
6. Pump currents scaled by least squares with the switch charge: 1.53% with both scaled by +3.3%, and
   0.57% with dn 6.0% stronger and up 0.7% weaker. The run's own charge in a cycle is up to 17% under
   what the static fit gives and never more than 2.5% over, and a dn current 6% stronger than up
   contradicts the static runs, so both were dropped.
7. R3 read from the closed stretches of the run (7554 ohm against 7998 ohm from the AC run) and the
   switch charge fitted by least squares (0.374 fC): 1.18%, and 2.11% at ss and 1.97% at ff. Kept.
   Both fitted by least squares gave 0.95% (R3 4.6% lower, 0.37 fC), but the direct reading needs no
   fit.

Loop bench
----------

- The divider leaves its operating point with an fb edge 0.6 ns into the run, so a PULSE reference
  could not lead it by 300 ps at a fast corner. The reference is a PWL whose first edge may start
  before time 0.
- d_cosim gives zeros at the operating point, which the divider would take as ratio 16. The bench
  also asserts p3 (ratio 24) from the operating point until 5 ns, by when the modulator's own p has
  come through.
- A fraction commit at 100 ns in a 1.5 us deck ended before the frequency undershoot turned back. The
  commit was moved to 50 ns and the deck to 1.7 us.
- The MASH's pattern moves a 20-cycle mean offset by up to 20 ps. A replica of the modulator's phase,
  with its delay fitted, is subtracted before any step or lock figure is taken.
- The pump's static offset moves by about 40 ps over the control window, so the lock point is taken
  at the preset vtune from the pump's table, not at 0.85 V.
- The pump bench's filter deck, three detectors and pumps side by side, met its operating point in
  every run by hand but failed it at tt under signoff, whose start-up file selects ngspice's
  HSPICE-compatible mode. The deck now allows more iterations for the operating point
  (``itl1=1000 itl6=1000``).
- In the loop bench's first whole runs the divider gave an extra fb edge 3.3 ns after its first,
  because the latched clock buffer parked ckd near mid-rail at the operating point. Every deck now
  starts with ckd low. At ff the first fb edge then comes 0.37 ns into the run, so the reference's
  first edge starts as early as its source allows and the step is read from the deck itself.
- The step decks and the settling run, written into one folder and run side by side, overwrote each
  other's file of kit cells. Each set of kit cells now has a file named by its contents.
- The clean-clone run of 85db743 (not on main) missed model_phase_step at ff (69 %). The ff deck's
  first fb edge comes from its operating point 0.37 ns into the run, before the first paired
  reference edge, so the modulator's first ratio belongs to an unpaired edge and the replica had to
  start one ratio in. The fit tried only delays of 0 to 2 cycles, kept the wrong one, and left
  single-cycle errors of one oscillator period that put a false first undershoot (2.9 % at 710 ns)
  into the transistor step. The fit now also tries starting one or two ratios in. The real-number
  model of that run, whose first fb edge is paired, started from the same error through its own
  alignment. Re-read from the saved waveforms of the ff run (``signoff sim`` loop at ff on 85db743):
  transistors 390 ps, 447 ns, 21.1 % at 1380 ns; model 384 ps, 408 ns, 23.7 % at 1200 ns;
  model_phase_err_pct 13.0, model_freq_err_pct 2.6. The decks were not run again.
- The settling run's divider never counted. In its co-simulated divider
  (``benches/cosim/settle_cosim.sv``) the modulator's reset input was declared low from time 0, so
  Icarus saw no negative edge and the modulator's registers stayed unknown. The ratio read from them
  was unknown, fb never rose, and the 40 ns alignment deck failed with no fb edge. The wrapper now
  drives the reset high, low at 1 ps and high again at 2 ps, so the asynchronous reset sees its edge.
- The loop bench failed at ff in the first clean-clone run of its two-run form (commit c52bf58).
  The 1.0 us deck pairs 99 reference and fb edges at ff, because the first reference edge comes
  later against the divider's first fb edge there, and the fit of the modulator's replica asked for
  100 offsets. The fit also ran over cycles after the fraction step, where the replica of the old
  fraction does not hold. It now runs on the cycles before the step (commit 403c181), and gives the
  same alignment as before at tt and ss.
- The whole transistor deck of ``make loop-long`` stopped at tt at 1.925 us with "Timestep too
  small" (the trouble node named was the branch of the bias enable's source), while the same deck
  ran to 3.5 us at ss and ff. That time is a falling edge of the reference source, and vtune, the
  supply current and the flag show nothing unusual before it. The same deck run again by hand with
  ngspice's default sparse solver in place of KLU stopped at exactly the same time, so the solver is
  not the cause. A reference breakpoint that falls next to an event of the co-simulated modulator
  or its bridges is suspected and not shown. Not mended; the tt figures of that run are taken up to
  1.925 us (Closed loop, Whole transistor runs).
- With vcobuf's larger first inverters (the quad bench) the loop bench failed at tt before its
  decks: the open run of band 6 at vtune 0.471 V gave no ph0 edge (``signoff sim`` loop at tt by
  hand). The tank's kick died within 5 ns, while the runs at 0.621 and 0.771 V oscillated. 0.471 V
  lies between the sense's turn-off and turn-on (0.223 and 0.496 V at tt), where its latch is free
  at the operating point, and there it came up with the tail off. Every deck that starts at the
  preset now also starts with tail_en high, the state the latch holds once vtune has passed the
  turn-on. The loop bench by hand (``signoff sim`` loop at tt, ss and ff on commit 77af666) then
  met every loop row, and model_undershoot at tt and ss too (19.7 and 16.6%), but not at ff (20.1%).
- The transistor deck ran behind the models from its first cycles, and its oscillator drifted
  when left open: from the deck's start with the pump off, the tank's frequency fell 0.21 MHz from
  10-30 ns to 80-110 ns at tt. The deck started with the bank's inner nodes at their means over the
  end of a 60 ns oscillator run, but those means hold only while the tank swings. At rest the swing
  is gone, and once it builds up again it moves each AC-coupled node's mean at once (the varactors'
  gates by up to 14 mV, vtune by +2.6 mV), after which the gate resistors take the move back over
  50 ns and more. Started from the DC values the drift was 0.12 MHz. Every node of the bank now
  starts offset from its DC value by its measured move, and vtune below the preset by its own, with
  one correcting run from that start (Closed loop, Sequence).
- With the track cell joined, the first deck's alignment ran with vtune falling 0.2 V in 40 ns and
  no usable fb edges. The bench named the dac bridge of the logic's track_hold output ``dhold``,
  which is also the digital net of the source that holds the logic's outputs high over the
  operating point, so two drivers fought over the net that gates p3, the band bits, the bias enable
  and code[5]. The track's nets in the decks now carry the prefix ``track_``.
- With the track's DAC and filter on transistors, a trial settling run took 1,404 s of CPU at tt
  against its line of 1,100 s, three times as long as without the track, because the DAC's devices
  were evaluated at every one of the run's time points. The settling run's oscillator does not read
  vtrk, so the run now holds a view of the track with its comparators alone (``track_settle``).
- With the deck started settled, it still trailed the models by up to 49 ps at tt and 43 ps at ff.
  The oscillator table's runs start from the bank's DC values and read their frequency over 30 to
  60 ns, before the gates have relaxed, so every point read 0.26 MHz (tt) and 0.23 MHz (ff) above
  the settled oscillator, and the deck started that much slow against the models, which read the
  same table. The run from the settled start now measures the difference at the preset, and the
  whole table moves by it before the preset vtune is found (-0.281 and -0.256 MHz); the gap fell to
  15 and 13 ps.
- ``model_phase_err_pct`` at ff compared the deck and the models one cycle apart: the deck's first
  reference edge there comes before its first fb edge and is not paired, while the models pair it,
  and the two records were taken cycle by cycle from their starts. The models' record is now cut at
  the deck's first cycle; the ff figure of the same run fell from 8.35 to 3.25%.
- CI's run of a3d4034 failed its spec check after 3,338 s. The tail that it printed names no row,
  and the benches give the same figures from run to run. The clean-clone run of the same commit on
  the same machine was green in 51 minutes, with the loop bench at ff taking 2,399 s of wall time
  against its bound of 45 minutes (2,700 s), and 2,519 s in the run of 1d24ea2. CI's run took about
  a tenth longer in all, so the likely cause is a time-out of that bench; it is not shown. The
  bench's longest path is the oscillator runs, the alignment and the transistor deck, but the
  alignment waited for every block run, and the pump, divider, bias, sense and dynamic runs took
  cores from that path at the same priority: in the green run the alignment took 236 s of wall time
  for 161 s of CPU and the oscillator runs 484 s. The alignment now starts as soon as the oscillator
  runs end, and the other runs sit at nice 10 (Closed loop, Sequence). The bench by hand
  (``signoff sim`` loop at tt, alone on the machine) gave every tt figure of the loop rows in the
  README's table (run of 1d24ea2) to the digits printed there, with its oscillator runs at 168 s of wall time and its alignment at 150 s of CPU and
  of wall time, but its deck took 1,837 s of CPU against 1,553 s in that run, so the machine's speed
  still moves the bench by a fifth. In the clean-clone run of 86b34b0 the ff deck started 518 s into
  the bench and took 2,044 s of CPU, and the bench ended 124 s inside its bound (Closed loop, Run
  time). In the clean-clone run of f8dfe54, documents alone after it, the decks took 2,014 and 2,035 s
  of CPU at tt and ss, and the ff bench reached its 45 minutes with its deck, started 555 s in, still
  running. Two more tries started the deck with the bench from a committed preset, that of the run of
  86b34b0, with the bench's own oscillator runs and alignment beside the deck and required to write
  the same deck (commits 7ec22d8 and 7f8361d, both taken back). With the pump, divider, sense and
  dynamic runs at nice 10 the pump runs had had 7% of a core 13 minutes in, so the settling run, which
  waits for them, would have passed the bound, and that run was stopped. With every run but the deck
  at nice 5 the oscillator runs took 980 to 1,084 s of wall time and the first of them 203 to 239 s
  of CPU (148 s in the run of 86b34b0), one deck ended 2,573 s in (2,324 s of CPU), and the other two
  decks, all three settling runs and the blocks bench at all three corners passed their 45 minutes.
  This machine's CPU seconds grow under load, and the spec check's runs now need more than its eight
  cores give in 45 minutes. The bench is back on the schedule of 86b34b0, which ended green once and
  failed once at ff. Not mended: the CPU of the transistor decks and of the blocks bench must be cut.
- CI's run of db72377 failed its spec check after 3,540 s with the blocks bench at tt past its 45
  minutes, and its clean-clone run (58 minutes) had the loop and blocks benches past theirs. Runs by
  hand on the same machine the next morning showed three causes. The machine ran each run more slowly
  than when the plan's lines were set: the first three oscillator runs took 138 s of CPU side by side
  alone on the machine, against 82 s in the runs with the track cell (Closed loop, Run time). ngspice's
  CPU seconds grow when runs outnumber the cores: 16 copies of one 60 ns oscillator run side by side
  took 78 to 81 s of CPU each, against 43 s alone and 46 to 56 s for six beside two other runs, and
  at their start the three loop benches alone ran 30 at a time (three oscillator runs, five pump
  runs, a divider and a sense run each). And the operating point was most of a short whole
  deck: in 10 ns of the alignment run at tt it took 72 of 107 s, about 45 s of that in the ``.ic`` of
  the bank's 52 nodes at rest, since ngspice scans every node of the circuit for each ``.ic`` node at
  each iteration. Those nodes now start from sources released within 0.1 ps (Closed loop, Sequence),
  a bench's runs below its own priority take turns in two slots (``benches/common.py``), and the
  table's wide oscillator runs left the longest path. The first holds closed their switches with a
  high control. ngspice's source stepping, which the operating point needs at ff and sometimes at ss,
  scales every source, the control too, so the switches opened at low source factors and let the
  nodes go, where an ``.ic`` value is scaled with the sources and still held. At ff the operating point
  then came up with the detector's flag set, and the deck by hand gave model_phase_err_pct 51.5% and
  model_freq_err_pct 8.6% (at ss 4.46% in place of 10.17%). The switches now close on a low control;
  the operating point of the ff alignment run then matched the ``.ic`` one to 1 nV in 6,257 iterations
  and 28 s of CPU, against 6,223 iterations and 90 s under ``.ic``. ngspice's device bypass (``.options bypass=1``)
  was tried as well: it took a quarter off an oscillator run's CPU, but moved its frequency by 0.08%
  and vtune by 15 mV in 60 ns, and gave the whole deck an operating point with fbd at mid-rail, so it
  is not used. Not mended: the loop bench at tt by hand, with ss and ff beside it for most of the
  time, took 2,541 s of wall time, 2,278 s of it in its deck, and the spec check's runs timed one
  bench at a time add up to about 19,000 s of CPU, against the 21,600 s that eight cores give in 45
  minutes. No schedule fits that on this machine now, and no bench was cut.

Track
-----

- In the first netlist, written by hand before the schematic, the low comparator had 1/2 um PMOS
  inputs with their wells at vdd. With zero at the edge its tail had 0.20 V across it at tt and
  0.17 V at ff, and with zero at the preset it carried 72 nA of its 0.5 uA (operating points at each
  corner). Inputs of 4/1 um with their well on the tail give the tail 0.27 to 0.44 V.
- With switches of least width (0.42 um) in the DAC's tree, the six in series at mid-supply added
  about 240 kohm, and the step from code 31 to 32 read 25.0 us at tt against about 21 us from the
  filter, the string and the load. Switches of 1 um give 22.6 us.
- The first netlist of the drawn schematic put the low comparator's input wells and the gate of one
  reference switch on nets of their own. A label names only the wire or pin that it touches, and the
  tail and lowb had been drawn as bare wires. Both wires now carry their labels, and the netlist was
  checked device by device against the intended connections.
- The upper edge of the window does not hold the band search's residual (Blocks, Track, Window).
  Above about 1.1 V Kvco falls under the bandwidth row's need, so the edge stays at 0.62 of vdd and
  the tracking section needs up to 33.8 MHz upwards at ss, not 31 MHz. Not mended in this cell; the
  tracking section in tankcap reaches 42.0, 47.5 and 36.6 MHz upwards at tt, ss and ff (Blocks,
  Oscillator).
- The first model started vtrk at 0 V, since the code was unknown at time zero, and let it creep up
  through the filter. Its updates also fell on a free-running tick, so one time constant after a
  step it read 62.8% of the step in place of 63.2%. The first known code now sets vtrk at once, and
  the tick restarts at each code change.
- The string DAC with its tree of 126 transmission gates took 264 transistors of the cell, and
  its unselected tree nodes floated, so the ff operating point converged only through gmin stepping.
  In a trial of the loop's whole transistor deck the cell cost about 700 s of CPU a corner. It is now
  an R-2R ladder driven by one buffer a bit (29 transistors with the hold), and the step's time
  constant went from 17 to 30 us to 168 to 284 us for the 5 ps limit on one step.
- The first R-2R drivers (1 um NMOS, 2.5 um PMOS) had 0.7 and 1.5 kohm at tt, and the step from
  code 31 to 32 read 22.6 mV in place of 28.1 mV (``make track``'s bench at tt by hand). Drivers of
  3 and 15 um and legs 0.15 um shorter than the series unit bring the worst step within 0.02 LSB.
- An always-on NMOS of L = 0.15 um with no drain voltage (the termination leg's) sent the DAC's
  operating point at ff into gmin stepping, in a deck of the ladder alone. L = 0.18 um converges
  directly, so the drivers and that NMOS use it. The whole cell still needs gmin stepping at ff with
  zero inside the window, from the comparators, which were not changed.
- The first hold (switch of 2 and 4 um at L = 0.5 um, 16 pF) took 5.3 us at tt to settle from code
  63, and with switches of 4 and 8 um at L = 0.15 um it still took 5.35 us from power-up at ss. Four
  MIMs of 3.5 pF in place of 4 pF and one more 1 Mohm unit gave 4.92 us at ss with 156 us at ff.
- With 13 units of 1 Mohm the time constant at ff was 156 us with the section's 1.4 pF on vtrk, but
  the cell's own 12.6 pF gives about 141 us without it, which is how the blocks bench's own deck runs
  the cell. A 14th unit gives 152 us without the load and 168 us with it. The hold from power-up at
  ss then reads 4.97 us.
- xschem wrote no netlist (exit 10) while one wire carried both the ladder's top node label and
  ``dac``. The ladder's top node is now named ``dac`` where it is drawn.
- The bench's power-up run starts without an operating point, so its first time point is 0.1 ns and
  the hold's settling check refused a start at 0 s. It now counts from the run's first point.

Runs by hand
------------

- The shape check of the blocks bench's oscillator (``benches/oscillator.py --check-shape``) read up to
  10.6 MHz below the bench at ff, at points that the bench had run itself (band 0 at vdd: 2829.48 MHz
  by hand, 2840.08 MHz under ``signoff sim``), while tt and ss agreed within 4 MHz. The deck, the
  netlists and the model header were the same but for signoff's ``.option seed=1``. The cause was
  ngspice's start-up file: signoff points ngspice at one of its own (``SPICE_USERINIT_DIR``) with
  ``set ngbehavior=hsa`` and four other lines for this kit, and runs by hand had none. One run of the
  same point by hand with those lines read 2840.08 MHz. ``benches/common.py`` now writes the same
  lines into ``build/spiceinit`` and points ngspice at them whenever signoff has not
  (``benches/common_test.py``), and ``benches/sim.sh`` does the same. With it the oscillator part of
  the bench run by hand gave every figure of the bench runs under signoff to the last printed digit,
  and the shape check agreed within 0.93 MHz at every corner (Blocks, Blocks bench). The design decks'
  tables in Blocks were made before this and were not run again.

Tracking section
----------------

These came up while the tracking section was sized, in short runs of the blocks bench's oscillator
(its runner, with every load) at the target band and vtune 1.0 V, on trial netlists of tankcap with
the section in. Those trial runs are not kept in the tree. The final sizes were run again with
``benches/oscillator.py --track`` (Blocks, Oscillator).

- A first subsection of 20 um at L 0.5 um with the varactor's 12.8 um MIMs and its gates at vgh gave
  21 MHz of range at tt, but 1.900 V from gate to source and drain with vtrk at 0 V. The gate carried
  about 80% of the tank swing on top of vgh, and at ff that would pass 1.95 V. The fix was a MIM of
  about a third of the gate capacitance (11 um on 78 um at L 1 um), so the gate takes a smaller share
  of the swing. The section's worst is now 1.741 V at tt.
- With the upper subsection at L 0.5 um (96 um, 12.4 um MIMs) and the lower one on vgl (40 um), the
  gain at mid-code was 57 MHz/V at ss, above Kvco, and the range below mid-code was 29.7 MHz at ff.
  The lower subsection moved to vr, whose step lies further below mid-code, which took the ss gain to
  51 MHz/V. The upper subsection then went to L 1 um. At 100 um it gave 58 and 45 MHz above
  mid-code at ss and ff for 51 MHz/V of gain at ss, where 140 um at L 0.75 um, about the same gate
  area, gave 55 and 42 MHz. At 78 um the ss gain is 48 MHz/V and the least range is 36.5 MHz (ff,
  above mid-code).

Loop gain bench
===============

The loopgain bench gives the loop's unity-gain frequency and phase margin at 2.45 GHz in about two
minutes a corner. It runs the detector, pump and filter on transistors at the corner, fits the loop's
parameters from those runs, and puts them into the linear sampled-data loop of ``budget/loop.py``. The
oscillator and the divider are not run. Its figures are therefore model figures built from this
corner's pump and filter, and they stand beside the specification's bandwidth and margin rows, which
come from the blocks bench over 2.40 to 2.50 GHz with the oscillator's measured gain. The bench is
short so that a planted circuit fault can rerun it at every corner.

Runs
----

The bench starts two decks side by side and a third when they are done. Every deck holds the
schematics of the leaf cells, with the corner's models.

.. list-table:: Decks of the loopgain bench
   :header-rows: 1

   * - Deck
     - Circuit and stimulus
     - Gives
   * - ``static``
     - pfd, cp and bias with vc1 held at 0.85 V, fb 20 and 300 ps late and early, 30 ns each
     - Icp up and down, from the charge over one reference cycle
   * - ``filter``
     - lpf with the switch held closed and tankcap on vtune, AC from 1 kHz to 1 GHz at vc1 0.85 V
     - R1, C1, C2, R3 and C3, fitted to the impedance at vc1 and the transfer to vtune
   * - ``spur_1``
     - pfd, cp, bias, lpf and tankcap in lock at 0.85 V for 80 ns, fb at the zero-charge offset
     - the sampling switch's closing and opening after ref at the detector

The deck builders and the fit are those of the loop bench's pump runs (``benches/pump.py``). The
static deck here runs the four cases at the window's centre only, and the filter deck runs the AC
sweep alone, without the preset and clamp transients.

Two values are not measured here. Kvco is 50 MHz/V, the specification's fine-tuning gain, and the
ratio is 24.5. The varactor's load on vtune is in the filter's AC run, because tankcap sits on vtune
there with the tank at rest, so the fitted C3 already holds it. A hand run at tt (schematic) of the
same AC deck with and without tankcap fitted C3 at 2.072 and 1.751 pF, which puts 321 fF of varactor
on vtune at 0.85 V. The oscillator's own deck gives 347 fF in band 7 at the same voltage (Blocks,
section "Oscillator (coil, xcp, tankcap, vcobuf)").

The open-loop gain runs from the phase error at one ref edge to fb's phase at the next. The pump's
charge lands on vc1 at the edge, and R3 and C3 are in circuit only while the switch conducts. The bench
prints the unity-gain frequency of that gain as ``bw_mhz`` and its phase margin as ``pm_deg``. The
``held_bw_mhz`` and ``held_pm_deg`` figures are the same loop with the switch held closed, and the
fitted values are printed beside them.

Rows
----

The rows apply the specification's bandwidth and margin figures to this bench's model at 2.45 GHz.

.. list-table:: Rows of the loopgain bench
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - ``loopgain_bandwidth``
     - ``loopgain.bw_mhz``
     - 0.25 to 0.7 MHz
   * - ``loopgain_margin``
     - ``loopgain.pm_deg``
     - at least 45 deg

Results
-------

The figures below come from ``signoff sim`` runs of a configuration that holds this bench alone, one
corner at a time, on the working tree of commit 171a698, its leaf schematics unchanged, with the bench
added (schematic, model). The
patched column is the same run on a copy of that tree with ``tests/faults/lpf_r1_decimal.patch``
applied and the netlists made again.

.. list-table:: Loopgain bench figures (model, from the schematic's pump and filter)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - tt, R1 slipped
   * - ``bw_mhz``
     - 0.372
     - 0.349
     - 0.398
     - 0.200
   * - ``pm_deg``
     - 55.2
     - 54.0
     - 55.2
     - 8.5
   * - held switch, bandwidth (MHz) and margin (deg)
     - 0.381, 58.1
     - 0.357, 57.0
     - 0.410, 58.0
     - 0.201, 12.8
   * - Icp up, down (uA)
     - 97.5, 97.3
     - 80.7, 77.6
     - 119.9, 121.4
     - 97.5, 97.3
   * - R1 (kohm), C1 (pF), C2 (pF)
     - 12.99, 120.0, 7.00
     - 15.43, 134.6, 7.85
     - 10.95, 106.1, 6.19
     - 1.77, 120.0, 7.00
   * - R3 (kohm), C3 (pF)
     - 8.01, 2.07
     - 9.76, 2.29
     - 6.01, 1.87
     - 8.05, 2.06
   * - switch closes, opens after ref (ns)
     - 4.92, 9.91
     - 4.88, 9.88
     - 4.95, 9.93
     - 4.92, 9.91
   * - ngspice CPU (s)
     - 117
     - 144
     - 144
     - 131

Both rows hold at the three corners, with the margin 9 to 10 degrees clear and the bandwidth near the
middle of its range. In the clean-clone ``.ci/run`` of commit 1d24ea2, where the static deck reads its
four cases in one run with the top level's drive, the bench took 61, 62 and 59 s of ngspice CPU at tt,
ss and ff (static 32 s, spur 28 to 30 s), and the fault's reruns 57, 50 and 56 s. Its rows there were
0.370, 0.346 and 0.396 MHz and 55.2, 53.9 and 55.0 deg.

The planted fault ``lpf_r1_decimal`` draws R1 2.65 um long in place of 26.5 um. R1 drops to 1.77
kohm, the filter's zero moves from 102 kHz to 750 kHz, above the crossover, and the loop is left close
to a double integrator. Both rows fail at every corner. The same runs on the patched copy gave:

.. list-table:: Loopgain bench with R1 slipped (model, from the schematic's pump and filter)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - R1 (kohm)
     - 1.77
     - 2.08
     - 1.51
   * - ``bw_mhz``
     - 0.200
     - 0.171
     - 0.235
   * - ``pm_deg``
     - 8.5
     - 10.3
     - 6.8

Hazards
-------

The filter deck holds vc1 at 0.85 V through a 1 MH inductor, a short at DC and 6 Gohm at the bottom
of the fitted band. A 1 Gohm hold lost vc1 to junction leakage at ss (125 C), where the operating point
sat at 0.03 V. A hold through 1 Gohm also depends on how ngspice finds the operating point. Where gmin
and source stepping fail and a transient ramp finds it, as in the loop bench's filter deck, whose
other circuits make the solve hard, vc1 sat at 0.12 V in a hand run at tt. The bench prints vtune at the
operating point to the deck's log and fails when it is more than 50 mV from 0.85 V.

The spur deck is started at the zero-charge offset from the static deck, never with fb on time. With
fb's edges exactly on ref's, the run stopped at 80 ns with too small a time step at tt under signoff.

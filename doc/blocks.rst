Blocks
======

This page gives the design of each leaf cell in ``xschem/`` and the figures of its own testbenches.
The decks are in ``benches/blocks/`` and are run with ``bash benches/sim.sh DECK CORNER`` on the
schematics (junction areas and estimated wire loads included), outside CI. They are design runs, not
sign-off. Unless a table says otherwise, its figures come from runs of the named decks at tt, ss and
ff on the schematics in this tree. Inverter sizes are given as PMOS/NMOS width, and single devices
as W/L.

The rows of every block at each corner come from bench ``blocks`` (``python3 benches/loop.py --blocks``,
section Blocks bench at the end of this page), which runs in CI. The tables of each cell's design decks
below are the runs by which the cells were sized. The flag thresholds are judged by bench ``flag``,
which runs ``pfdcp_flag.spice`` in CI. A few figures come from runs of the blocks or quad bench on
commits that are not on main, and each such figure names its commit.

The design decks and the by-hand runs of the command benches used to start ngspice without the start-up
file that signoff gives it for this kit (``set ngbehavior=hsa`` among its lines), and without it one
oscillator point at ff read 10.6 MHz lower by hand than under signoff (Design failures, Runs by hand).
``benches/sim.sh`` and the command benches now write the same lines when signoff has not given them. The
design-deck tables below were made before that and were not run again, so they may differ from the
benches' figures by as much.

Oscillator (coil, xcp, tankcap, vcobuf)
---------------------------------------

The oscillator is a 3.00 nH symmetric coil, an lvt cross-coupled pair, the tuning cell and a buffer
on each tank side. ``spice/vco.spice`` puts the four cells together.

coil is our own coupled pi model. Each half is 0.95 nH with k 0.58, and the second half is drawn
from the centre tap so that the halves aid for a differential current. The series resistance is the
met5 track with its kit temperature coefficient, which gives Q 11.0 at tt, 8.4 at ss (125 C) and 13.9
at ff (-40 C) in ``vco_coil``. Oxide and substrate loss are 70 fF, 400 ohm and 15 fF at each end.

xcp is a pair of 64 um (32 fingers at L 0.15 um). Its gm is 17 mS at tt and 13.5 mS at ss, about 1.8
times the worst tank loss (ss, band 15). A 24 um pair barely oscillated there. The tail is 25 copies
of the reference unit, 8/1 um in two fingers, each with its own 2.1 k source resistor, for 2.5 mA
from the bias cell's 100 uA. The 0.21 V across each resistor cuts the units' flicker noise by about
11 dB, and the small units keep the tail node's drain area small.

tankcap holds the bank, the fixed capacitance, the varactor and the tracking section.

* The bank has 75 fF MIM units (5.98 x 5.98 um) with 30 um switches, 1, 2, 4 and 8 per side. An off
  unit's drain is held near vdd/2 through 60 k, because a drain at vdd would put about 2.1 V across
  the off switch's gate and drain at ff. Each bit has its own divider (two 115 k res_high_po), which
  a 1 um PMOS switches off while the bit is on, so the on units draw no bias current.
* Four 9.84 um MIMs across the tank, with plates alternated, put band 0 at 2.67 GHz at vtune 1.3 V.
  They were 10.52 um before the tracking section, and now make room for its capacitance at mid-code.
* The varactor is three lvt sections (26, 13 and 21 um at L 0.5 um), AC-coupled through 12.8 um MIMs,
  with source and drain on vtune, so frequency rises with vtune. Their gates are biased through
  res_high_po at vgl, vgm and vgh from a replica, an lvt diode that sets vgm a threshold above vr so
  the middle section centres near 0.85 V at every corner. The three C-V steps spread over the
  control window, and the gain stays near 50 MHz/V across it. One section alone gave 20, 100 and
  20 MHz/V at 0.45, 0.85 and 1.25 V in the first cut. Rh (30 um) drops vgh about 0.2 V below vdd so
  that the top section's gate stays under 1.95 V at ff, with the tank still running at the vtune
  where the sense cell turns the tail off.
* The tracking section lets the track take the band's temperature drift after calibration. It is
  built like the varactor with vtrk in vtune's place, so frequency rises with vtrk, which the track's
  6-bit DAC sets to vdd x code / 64 (mid-code 32 is vdd/2). Two subsections are staggered about
  mid-code. The lower one (56 um at L 0.5 um, 13.8 um MIMs) has its gates at vr and gives most of
  the range below mid-code, the steepest part under vtrk 0.45 V. The upper one (78 um at L 1 um,
  11 um MIMs) has its gates at vgh and steps mostly between vtrk 0.95 and 1.35 V. With vtrk at 0 V
  its gates sit 1.70 V above source and drain at ff, so its MIM is only about a third of the gate
  capacitance, and the gate takes a small share of the tank swing. L 1 um lowers the overlap's share
  of the gate capacitance, which gives more range for the area. The gate resistors are 100 um, as in
  the varactor. In the loop bench's decks the track cell drives vtrk. The blocks bench's oscillator
  runs drive it from a DC source (``vtrack_dac``), at vdd/2 unless a run names another value.

vcobuf takes each tank side through a 7.6 um MIM into an inverter held at its own threshold by 50 um
of res_high_po, because the tank sits at vdd. The first inverter is 24/12 um and the second 27/13.5 um
(PMOS/NMOS). The second's threshold offset against the first's, over the slew between them, moves the
duty at the second's output, which skews ck against ckb, so both have three times the area of the
earlier 8/4 and 9/4.5 um; the first's gate loads the tank through its MIM, which the oscillator runs count. The third,
24/12 um, drives the eight clock gates of div2q. Cross-coupled inverters between the two chains pull
ck and ckb towards complementary edges and 50% duty. The latch at ck is half the output inverter
(12/6 um), weak enough to follow the clock at ss, and the one a stage earlier is a third of its driver
(9/4.5 um). ckd drives the feedback divider, and on the other side a
dummy of its driver with a 10 fF MIM keeps both tank sides equally loaded.

.. list-table:: Oscillator (``vco_sweep.py``, ``vco_startup``, ``vco_vtune``), ideal 100 uA bias, 10 fF on each clock output
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - covered span (GHz)
     - 2.241 to 2.678
     - 2.099 to 2.531
     - 2.383 to 2.816
   * - least overlap of adjacent bands
     - 40.8%
     - 32.2%
     - 46.2%
   * - band step (MHz)
     - 21.3 to 32.5
     - 20.7 to 33.1
     - 21.0 to 32.7
   * - band and vtune for 2.4519 GHz
     - 7, 0.934 V
     - 2, 1.005 V
     - 13, 0.977 V
   * - Kvco at 0.45 / 0.85 / 1.25 V in that band (MHz/V)
     - 46.9 / 53.9 / 35.1
     - 47.9 / 57.7 / 33.3
     - 41.6 / 49.1 / 37.4
   * - largest gate-source or gate-drain voltage (V)
     - 1.876
     - 1.774
     - 1.967
   * - differential amplitude, peak (V)
     - 0.64 to 0.92
     - 0.39 to 0.65
     - 0.92 to 1.19
   * - start-up after the supply ramp, band 15 at 0.4 V (ns)
     - 10.1
     - 21.8
     - 6.2
   * - core and buffer power, band 15 at 0.4 V (mW)
     - 4.68 and 2.42
     - 4.43 and 2.15
     - 4.94 and 2.80
   * - capacitance on vtune at 0.45 / 0.85 / 1.25 V, band 7 (fF)
     - 537 / 347 / 172
     - 546 / 348 / 187
     - 537 / 356 / 167

The overlap row of the specification (25%) holds with margin at every corner. The band step grows as
the cube of frequency, so it is 28 MHz or less in the lower ten bands but not in the top ones. A 28 MHz
step over the whole 2.25 to 2.66 GHz span would need a varactor of about 80 MHz/V. The varactor puts
0.17 to 0.55 pF on vtune, and C3 in the filter counts 0.25 pF of it.

Kvco at 1.25 V is 33 to 37 MHz/V at every corner, where the same sweep of the first cut (commit
3107a81, Rh at 15 um) gave 39.8 to 42.1 MHz/V. In this sweep ck drives 10 fF in place of div2q, so its
stress figure is not the one that counts.

Tracking section
~~~~~~~~~~~~~~~~

``python3 benches/oscillator.py --track BAND:VTUNE`` runs the oscillator with the blocks bench's
loads at one band and vtune, with vtrk at 0 V, vdd/4, vdd/2 and 50 mV either side of it, 3 vdd/4 and
63/64 vdd (``SIGNOFF_CORNER`` picks the corner). The table gives it at the band and vtune where the
blocks bench meets 2.45 GHz in its three-point table, and at the band that the loop bench presets at
each corner, near vtune 0.6 V. The gain at mid-code is the slope over the 100 mV about vdd/2.

.. list-table:: Tracking section (``benches/oscillator.py --track``, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band and vtune
     - 7, 1.071 V
     - 2, 1.071 V
     - 12, 0.627 V
   * - frequency at vtrk 0 V, vdd/2 and 63/64 vdd (MHz)
     - 2410.86, 2451.44, 2493.47
     - 2409.13, 2451.73, 2499.22
     - 2412.54, 2449.73, 2486.31
   * - up and down from mid-code (MHz)
     - 42.02 and 40.58
     - 47.49 and 42.60
     - 36.58 and 37.19
   * - gain at mid-code (MHz/V)
     - 32.9
     - 46.3
     - 21.8
   * - loop's preset band at vtune 0.6 V: up and down (MHz), gain (MHz/V)
     - band 6: 42.08 and 40.63, 33.0
     - band 1: 47.80 and 42.83, 46.7
     - band 12: 36.57 and 37.11, 22.4
   * - ngspice CPU of each run (s)
     - 12 and 16
     - 12 and 14
     - 16 and 16

The least range is 36.6 MHz (ff, up), against the 31 MHz that the drift and the search's residual
need, and the gain at mid-code is under Kvco at every corner (52.3, 50.4 and 48.0 MHz/V in the blocks
bench). The blocks bench's track_up and track_down at each corner agree with the first column to the
last printed digit.

The blocks bench also runs the target band at its vtune with vtrk at every other code of the DAC
(33 runs), and takes the section's steepest gain from them for track_step_ps and the track's noise
line. The largest slope between neighbouring codes is refined by a parabola through it and the
slopes on either side. The gain has two peaks, as the two subsections are staggered. The upper one
is the steeper, at vtrk near 1.15 V, and the lower one sits near 0.35 V (70.5 MHz/V at tt and
68.1 MHz/V at ff, from the runs' ``oscillator.json``; the tt one is a run of the bench by hand whose
steepest gain matched the signoff run's to the last digit). The earlier reading of 76 MHz/V was the mean over 0.95 to 1.35 V, which hides a peak
about a fifth higher.

.. list-table:: Tracking section's steepest gain (``signoff sim signoff/hutch.toml blocks --corner C``, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - steepest gain (MHz/V, printed as ``track_gain_max_mhz_v``)
     - 93.4
     - 88.7
     - 92.1
   * - between vtrk (V)
     - 1.125 and 1.181
     - 1.122 and 1.176
     - 1.181 and 1.240
   * - one DAC step there (MHz)
     - 2.61
     - 2.33
     - 2.72

The section's gate bias does not need a settled start. ``--check-start 7:1.0 --vtrk V`` at tt read
the bench's 2 ns window 0.17, 0.18 and 0.19 MHz above the last window of a 150 ns run at vtrk 0 V,
0.9 V and 1.772 V, so the range moves by 0.02 MHz at most.

The blocks bench runs the pump's and the noise's decks itself, so those carry the section at
mid-code (the jitter estimate was 0.880, 0.950 and 0.986 ps rms at tt, ss and ff, against 0.878,
0.943 and 0.982 before, and the track's own noise line now adds to it, Phase noise and jitter,
Sources). The loop bench has the track cell in every transistor deck (Closed loop), and its settling
run keeps the track's comparators while ``vco_settle`` takes vtrk without using it. The quad bench
drives its chain from a kit MIM pair and holds no tankcap, so it needs nothing. The loopgain bench
uses the pump's decks with the same load as the blocks bench. The real-number models carry vtrk as
the oscillator's second control (Real-number models). The blocks bench's own model parameters hold
no tracking table, so vtrk moves nothing in its cold starts.

Blocks bench
~~~~~~~~~~~~

The blocks bench (``benches/oscillator.py``) runs the oscillator with its real loads: vcobuf into div2q,
the four qbuf each driving a kit clkinv_8 with 50 fF on its output and 40 fF of wire, the first div23
cell on ckd, and the bias cell with the pump's reference diode on ibuf. The tail is held on in every
run at or above the vtune sense's off threshold, which is what the chip does once vtune comes down
from above. Below the threshold the sense cell drives the tail enable as on the chip. Each deck holds
one oscillator and takes its points in turn, each from a fresh parse (``reset``).

Every run starts from its operating point with a 45 ps current kick on the tank that gives the tank its
final swing at once. The kick is sized at each corner from two probe runs at bands 0 and 15, and the
other bands take it by linear interpolation in the code. The frequency comes from the rising zero
crossings of outp - outn between 2 and 4 ns, with 6 ps steps. Trap reads a tank's frequency low by
about (w h)^2 / 12, which is 1.7 MHz at 2.45 GHz and 6 ps, and the bench takes that out exactly
(f = tan(pi f' h) / (pi h) from the reading f'). Corrected, one point (tt, band 8 at 1.3 V) moved by
0.04 MHz between 2.5 and 5 ps steps.

Every band is run at 0.4, 0.85 and 1.3 V with vtrk at mid-code (vdd/2). The bands that meet 2.40,
2.45 and 2.50 GHz nearest 0.85 V are also run at 0.3, 0.6, 1.1 and 1.55 V and at vdd, so the table's
grid is 0.3 V to vdd.

.. note::

   Shortcut: the other bands' points at 0.3, 0.6, 1.1 and 1.55 V and at vdd are not run (but for
   bands 0 and 15 at vdd, which the stress needs). They come from the nearest band that was run on the
   whole grid. Its rise from 0.85 V, as a share of its rise
   to the window's end on the same side, is applied to the band's own rise. The check below puts two
   such bands on the whole grid at every corner.

Kvco is the slope over 50 mV either side of the vtune where the target band meets 2.45 GHz in the
three-point table. At that band and vtune the tracking section's rows take vtrk to the DAC's codes 0,
32 and 63: track_up is the rise from code 32 to code 63 and track_down the fall from code 32 to code 0.
Stress is the worst over every run at or above the sense's off threshold, over bands 0 and 15 at that
threshold and at vdd with vtrk at 0 V and at vdd, and over band 15 at 0 V with the sense in place
(tank off). Band 0 at 0 V with the tail held on is logged as the stress without gating. A corner takes
112 or 113 runs, the steepest gain's points over vtrk among them. About 3 s of each run is the parse that ``reset`` repeats, and at ff about 0.5 s is the operating
point.

.. list-table:: Oscillator in the blocks bench (schematic, ``signoff sim signoff/hutch.toml blocks`` at each corner, with the tracking section)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - covered span (GHz)
     - 2.234 to 2.671
     - 2.096 to 2.527
     - 2.376 to 2.809
   * - least overlap of adjacent bands
     - 41.1%
     - 32.2%
     - 47.2%
   * - largest band step at 0.85 V (MHz)
     - 32.1
     - 32.9
     - 31.0
   * - band and vtune for 2.45 GHz
     - 7, 1.046 V
     - 2, 1.042 V
     - 12, 0.632 V
   * - Kvco there (MHz/V)
     - 52.3
     - 50.4
     - 48.0
   * - track_up and track_down (MHz)
     - 42.0 and 40.6
     - 47.5 and 42.6
     - 36.6 and 37.2
   * - largest gate-source or gate-drain voltage (V)
     - 1.877
     - 1.785
     - 1.965
   * - the same in the tracking section (V)
     - 1.741
     - 1.636
     - 1.840
   * - the same with the tail held on at 0 V (V)
     - 1.949
     - 1.791
     - 2.105
   * - peak swing of each tank side, band 8 at 0.85 V (V)
     - 0.341
     - 0.244
     - 0.459
   * - capacitance on vtune, band 8 at 0.85 V, tank still (fF)
     - 318
     - 323
     - 321
   * - tail off below vtune (V)
     - 0.223
     - 0.208
     - 0.240
   * - runs
     - 83
     - 82
     - 82
   * - ngspice CPU and wall time (s), at nice 19 beside a CI run on the same machine
     - 149 and 137
     - 119 and 75
     - 129 and 71

Against the clean-clone run of 4bf6636, before the tracking section, the span's ends moved by 7 MHz
or less and the least overlap by 0.3 points. The fixed MIMs were sized at tt. MIM capacitance is high
at ss and low at ff, and the section at mid-code follows it less than the fixed MIM area it replaced,
so the bands now sit 3 to 6 MHz higher at ss and 5 to 7 MHz lower at ff. That was enough to move the
band that meets 2.45 GHz nearest 0.85 V from 1 to 2 at ss and from 13 to 12 at ff, and Kvco there
with it (55.3 and 52.2 MHz/V before).

The stress row fails at ff. The worst device is vcobuf's ck latch PMOS at 1.965 V (band 0, vtune and
vtrk at vdd), beside each qbuf's output NMOS at 1.961 to 1.962 V and div2q's keeper at 1.961 V, so
with vdd at 1.89 V the whole chain sits within 15 mV of 1.95 V. In qbuf the first inverter's output
(mid) overshoots vdd by about 75 mV each time q rises (runs of 149661a, where qbuf's NMOS read
1.966 V). A bank switch sees 1.904 V. The worst run is repeated at 3 ps steps, which read it 1 to 2 mV
higher than 6 ps. tt and ss pass with room. The stress without the gating shows why the sense cell is
there: with the tail on at vtune 0 V the varactor would see up to 2.11 V at ff.

.. figure:: plots/vco_tuning.png

   The 16 bands at tt from the blocks bench in the clean-clone run of 4bf6636
   (``benches/plot_tuning.py`` on its ``oscillator.json``).
   Dots are runs, and the lines between them in the bands off the whole grid follow the shortcut.

The shortcut was checked by hand on two bands far from the ones on the whole grid at each corner:
``python3 benches/oscillator.py --check-shape B1 B2`` runs every point that the bench took from the
shape and prints each against the bench's table (schematic, on the code of commit 149661a, before
vcobuf grew; not run again since).

.. list-table:: The shortcut against runs (``--check-shape``, schematic)
   :header-rows: 1

   * - Corner
     - Bands run
     - Largest difference (MHz)
     - ngspice CPU (s)
   * - tt
     - 1 and 14
     - 0.66 (band 1, vdd)
     - 34
   * - ss
     - 8 and 15
     - 0.22
     - 34
   * - ff
     - 0 and 6
     - 0.93 (band 0, 1.55 V)
     - 38

Every difference is under a thirtieth of the smallest band step. The first run of this check at ff,
before the start-up file, read up to 10.6 MHz below the bench, at points that the bench had run as
well, which is how the missing start-up lines were found (Design failures, Runs by hand).

The tank frequency falls with temperature. Runs of the blocks bench at commit 6dd78eb (not on main,
schematic) took the target band at its own vtune to -40 and 125 C with the process, supply and cells
of the corner unchanged:

.. list-table:: Band drift from -40 to 125 C (blocks bench at commit 6dd78eb, schematic)
   :header-rows: 1

   * - Corner
     - Band, vtune
     - -40 C (MHz)
     - 125 C (MHz)
     - Drift (MHz)
   * - tt
     - 7, 0.904 V
     - 2459.97
     - 2433.82
     - -26.15
   * - ss
     - 2, 0.975 V
     - 2477.80
     - 2450.30
     - -27.50
   * - ff
     - 13, 0.928 V
     - 2449.99
     - 2427.00
     - -22.98

That is 57 to 68 ppm/K, and at about 50 MHz/V the whole drift moves vtune by about 0.5 V. After a band
search vtune may sit up to 0.27 V from the middle of the control window (half a band step), so a loop
that locks cold can run out of the window when hot. The mend belongs in the oscillator (less drift, a
finer bank or more gain), and none has been tried yet.

The tail's noise reaches the phase through the oscillator's pushing, so the bias cell filters the
tail's mirror gate (section Bias). With the filter and the degenerated tail, the noise runs of the
blocks bench (not on main, a model estimate from schematic runs) put the free-running phase noise at
1 MHz at -115.9 dBc/Hz at tt, against -101.1 dBc/Hz before.

Quadrature generator (div2q, qbuf)
----------------------------------

div2q is the four-node pseudo-NMOS divide-by-2 of "Fully Differential 3.6 GHz LC Voltage Controlled
Oscillator" (section IV.D), sized for this kit. Each node has an always-on 7.5 um PMOS load, 7.5 um
data NMOS and 12 um clock NMOS, three times the first cut for matching. Each node drives an output
inverter (10/4 um), and weak cross-coupled keepers (4/1.68 um, 0.4 of the output) sit between
opposite phases. Without the keepers the crossing of opposite phases moved from 0.46 to 0.55 of vdd
over the corners, and no inverter sizing held the duty within 48 to 52%.

Each qbuf is two inverters. The first (7.4/4.5 um) sets the duty, and its PMOS is centred between ss
and ff. The second (19.5/7.5 um) drives the serializer's clkinv_8 and 40 fF of wire with fast edges,
so mismatch costs little delay.

.. list-table:: Quadrature chain (``quad_qgen``, kit clkinv_4 in place of vcobuf, no mismatch)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - duty over 2.40 to 2.50 GHz
     - 49.66 to 49.76%
     - 50.83 to 50.88%
     - 49.78 to 49.91%
   * - quadrature error
     - under 0.001 deg
     - under 0.001 deg
     - under 0.001 deg
   * - ck rising to ph0 rising at 2.45 GHz
     - 191 ps
     - 258 ps
     - 132 ps
   * - div2q and qbuf power at 2.45 GHz
     - 7.93 mW
     - 7.08 mW
     - 9.51 mW

The stand-in's ck duty is 53.4, 71.4 and 47.0% at tt, ss and ff, and the output duty moves with it,
so the figures with vcobuf in place are the ones that count. They come from bench ``quad``.

Quad bench
~~~~~~~~~~

Bench ``quad`` (deck ``benches/quad.spice``, post script ``benches/quad_post.py``) runs vcobuf, div2q
and the four qbuf, each phase loaded by the serializer's clkinv_8 with 40 fF of wire and 50 fF on its
output, and the feedback divider's first cell on ckd. The tank is the coil with a kit MIM pair, fed by
the pair's commutated tail current as two 2.1 mA square waves with 10% edges, so vcobuf sees the
tank's own differential swing through the tank's impedance. At 2.1 mA each side swings 0.324, 0.250
and 0.411 V at tt, ss and ff, at or under the oscillator's own swing at band 8 and vtune 0.85 V (0.347,
0.247 and 0.467 V), so the bench does not flatter vcobuf. One run tunes the MIM pair to 2.40 GHz from
the tank's zero-phase point (an AC run, three passes), runs 20 ns at 50 steps a cycle, and does the same
at 2.50 GHz. The post script fails the sample unless each tuning lands within 0.5% of its frequency,
and ``benches/blocks/quad_measure.py`` reads ten output periods near the end of each run: quadrature
error as the largest deviation from 90 degrees of any spacing between adjacent phases' rising or
falling edges, duty as the phase farthest from 50%, each the worse of the two frequencies; the
phases must run at exactly half of ck. The dividers start from their all-high
state while the tank builds up, which takes up to 8 ns at ss, and a window whose figures still move
fails. Signoff draws 30 mismatch samples at each corner and judges the 3-sigma ends.

.. list-table:: Quad bench (30 samples, schematic): quad_error and duty from the clean-clone ``.ci/run`` of commit 4bf6636, equal to ``signoff sim signoff/hutch.toml quad --corner C`` by hand on the same circuits; power from the runs by hand
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - quad_error, 3 sigma (deg)
     - 1.97
     - 2.72
     - 1.32
     - at most 3
   * - duty, 3-sigma ends (%)
     - 50.36 to 50.94
     - 48.76 to 50.70
     - 51.08 to 51.45
     - 48 to 52
   * - supply power of vcobuf, div2q and the four qbuf at 2.40 GHz (mW, range over the samples)
     - 14.20 to 14.25
     - 12.54 to 12.59
     - 16.89 to 16.96
     -

In the clean-clone run of 6bf9425 signoff ran the 90 samples beside the loop and blocks benches in
338 s of wall time, from the first deck written to the last log (97, 94 and 173 s a corner; 180 s
and 51, 50 and 86 s a corner in the run of 4bf6636). signoff prints no CPU time for a deck bench:
one sample a corner of the run of 4bf6636, run again by ngspice on a copy of its run folder beside
five other runs on the otherwise idle machine, took 7.7, 7.0 and 9.2 s of CPU at tt, ss and ff, so
about 230, 210 and 275 s a corner for 30, against the plan's 15 s a sample.

The quadrature error under mismatch follows ck's duty: over the samples the standard deviation of ck's
duty times 180 degrees equalled that of the quadrature error, so vcobuf sets it. Its self-biased first
inverter forces the average of its output to its own threshold, and the second inverter's threshold
offset against the first's, over the slew at the first's output, moves ck's edges; no later latch
can undo it. That is why vcobuf's first stages grew (Design failures, Quadrature chain, with the
attempts). Stress at ff and the quadrature error at ss pull div2q's keepers in opposite directions,
as these earlier runs of the quad bench (2.5 mA, vcobuf before its last growth) and the blocks bench
by hand show (schematic, not on main):

.. list-table:: Keeper and latch sizes against stress and quadrature error (earlier vcobuf)
   :header-rows: 1

   * - div2q keepers, vcobuf y latch
     - Stress at ff
     - Quadrature error at ss
   * - 4/1.68 um, 3/1.5 um (keepers kept)
     - 1.955 V
     - 3.41 deg
   * - 2/0.84 um, 1.5/0.75 um
     - 1.967 V
     - not run
   * - 6/2.5 um, 4.5/2.25 um
     - 1.942 V
     - 3.67 deg
   * - 8/3.36 um, 6/3 um
     - 1.939 V
     - 4.16 deg
   * - 6/2.5 um, 4.5/2.25 um, vcobuf first stage 10/5 um
     - 1.943 V
     - 3.46 deg

Feedback divider (div23)
------------------------

Four TSPC 2/3 cells in a Vaucher chain divide by 16 + 8 p3 + 4 p2 + 2 p1 + p0, with p0 on the first,
fastest cell. Each cell has three TSPC flip-flops and its swallow gates, 36 transistors at L 0.15 um. Q1
is the output o, Q2 is Q1 one period later, and the next Q1 is NOR(Q1, Q2 NAND(modin, p)). modout is
NOR(not modin, not Q2), so modin and p are read at the one clock edge where Q2 is high, and modin has
two input periods to arrive. fb is the last cell's output. It is high for 8 oscillator periods with one
clean rising edge a cycle, and that edge follows the last read. The first cell's modout was the other
candidate, but it is only 400 ps wide and rises one period before the first cell reads p0.

The cells read p from about 5.5 ns after fb rises (2.5 GHz), and later when lower bits swallow
periods. The last read of a ratio-23 cycle is the one that makes fb rise. So the modulator updates p
on the rising edge of fb, and p must be settled at the divider within 3.0 ns of that edge. That
leaves at least 2.48 ns before the next reads at every corner. A flip-flop clocked by fb cannot
change p before the read that raised fb, so the short side needs no margin. The loop bench delivers p
2.8 ns after fb rises, near the latest the rule allows.

.. list-table:: Divider (``mmd_ratio``, ``mmd_timing.py``, runs of commit 6e64cec on the same cell)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ratios 16 to 31 at 3.0 and 2.45 GHz
     - all right
     - all right
     - all right
   * - power of the four cells at 2.5 GHz, ratio 24
     - 0.62 mW
     - 0.56 mW
     - 0.68 mW
   * - read windows of cells 0 to 3 after fb rises, lower bits 0 (ns)
     - 5.62 to 6.25
     - 5.48 to 6.22
     - 5.74 to 6.30
   * - sequence 23, 26, 24, 25, 23, 24, 26, 25 twice, p 1.0 or 3.0 ns after fb rises
     - no error
     - no error
     - no error

With p changing inside the read windows (5.75 ns after fb rises) 13 of 16 cycles came out wrong, so
the windows are real. That run is kept apart from the ones that must pass.

Modulator (mash11)
------------------

``rtl/mash11.sv`` is a MASH 1-1 with 16-bit accumulators, clocked by fb. The second stage adds the
first stage's new residue, so the first 65536 outputs after reset sum to exactly the fraction. Both
carries come from one three-operand sum, because two 16-bit adds in series mapped to about 7.9 ns at
the slow corner against the fb domain's 8.5 ns. The output is p = n_int + c - 16, where c runs from
-1 to 2, so the ratio 16 + p stays within 23 to 26. Reset gives p = n_int - 16. The reset value is
held in two flops per bit (one reset to 0, one set to 1), because an asynchronous load of
n_int - 16 maps to no kit flip-flop.

The Icarus testbench ``tb/mash11_tb.sv`` (``tests/test_mash11.sh``, in CI) checks the exact sum over
65536 cycles for several fractions, the range of the ratio, integer mode, reset and that p moves only
on its own clock edge. The co-simulation deck ``benches/blocks/mash_cosim.spice`` runs the same module
in ngspice through d_cosim at N.F = 24 + 34002/65536 (24.51883) and checks that the first 296 outputs
average 24.51689, their exact value.

Detector and pump (pfd, cp)
---------------------------

The detector is two kit dfrtp_1 flip-flops reset through a nand2 and a clkdlybuf4s25_1, about 200 ps of
reset delay against the dead zone. In the top level ref and fb each reach it through two kit clkbuf_2
(refd and fbd), so both flip-flops are clocked by the same kind of edge, and the logic's load on the fb
pin does not reach the detector. Without the fb buffers the detector took fb straight from the
divider's last cell, whose edge is slower than a buffer's, and any load on the fb pin slowed it
further and moved the static error. Inside the cell ref drives the flag logic through a kit clkbuf_1, and fb carries a
dummy of it, so both inputs see the same load. Each of up, dn and their complements has its own output
stage. The true path reaches it through one minimum inverter and the complement through two
(0.84/0.42 and 2/1 um), sized so that both arrive together. up and upb drive the pump's PMOS switches
through a weak pull-up and a strong pull-down (1/4 um), so they fall fast and rise slowly and both
switches of the pair conduct through each change; dn and dnb drive the NMOS switches the other way
round (8/0.5 um). The source node between a pair never floats. When it did, it stored charge at each
change that hung on the switches' thresholds, and the balance drifted with temperature. A small
extra inverter on up's flip-flop output (0.7/0.42 um) centres the static error over the supply and
temperature ranges with the top level's drive. A larger load drifts: the earlier 5.2/2.6 um load
delayed up by 60 to 100 ps, more when cold.

The wide-pulse flag is registered on ref and flags a cycle in both directions. It is set when up or dn
is still high at a copy of ref delayed by six clkdlybuf4s50_1 (fb lags), or when dn has already been
high for the delay of a second chain at the ref edge (fb leads). Without the second test a loop
slipping with a fast oscillator would be flagged in only about 160 of 1225 cycles of each slip. The
chains use clkdlybuf4s50_1 because dlygate4sd3_1 holds a 0.42/0.5 um hvt PMOS whose ss model bin fails
the kit's parameter check.

The pump sets its current with 0.47 vdd across a 34 k res_high_po_0p69 into a reference unit, so
Icp x R1 tracks vdd alone. Each side has four source units at L 2 um (80 um lvt PMOS, 40 um NMOS), for
about 100 uA. Both sides steer between vc1 (5 um PMOS and 4 um NMOS switches) and an idle node that a
buffer holds at vc1. A wider PMOS pair takes less charge near vc1 1.3 V when hot. The buffer has NMOS and PMOS standard-threshold input pairs with low-threshold
mirror loads, which keep it saturated from 0.4 to 1.3 V, and a push-pull output that can source or
sink a whole Icp. A replica amplifier at vc1 matches the dn side to the up side. en low turns both
sides off. The dn gate is not pulled down, because the replica amplifier turns the dn side off by
itself and a forced gate opens a 120 uA path.

Two parts serve the cold start.

* Preset drives C1's node (port zero) directly through a CMOS switch (8 um NMOS, 16 um PMOS) from a
  divider at 0.4722 vdd, 6.2 k and a 32 um PMOS over 5.67 k and an 8 um NMOS. The divider takes
  150 uA only during preset, and its 3 k source gives a time constant of about 0.4 us on C1. While
  preset is low both ends of the divider are cut, and a minimum CMOS switch holds its tap at the idle
  node, so the off preset switch has no voltage across it. With the tap at vdd it leaked 108 nA into
  C1 at tt, 1.71 V, 125 C and 651 nA at ff, 1.71 V, 125 C (vc1 0.4 V, static deck).
* A one-stage amplifier (lvt PMOS pair) compares vc1 with a 0.194 vdd tap and drives a 60 um lvt NMOS
  follower onto vc1, with 1 pF as the dominant pole. The follower sources the whole dn current near
  0.3 V and is cut off above it.

.. list-table:: Detector and pump (``cp_dc``, ``cp_preset``, ``pfdcp_static``, ``pfdcp_ripple``, ``pfdcp_flag``, ``pfdcp_slip``, ideal 20 uA bias, ``bash benches/sim.sh`` by hand on the tree of ab00127, schematic; the flag thresholds from the pump module's flag decks by hand on the same tree)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Icp up at vc1 0.4 / 0.85 / 1.3 V (uA)
     - 98.0 / 97.6 / 95.5
     - 78.7 / 78.3 / 75.9
     - 122.1 / 121.4 / 119.5
   * - up less dn with both on (uA)
     - -0.09 / -0.27 / -0.77
     - -0.18 / -0.26 / -1.42
     - +0.05 / -0.19 / -0.57
   * - idle node less vc1 (mV)
     - +3.9 / -3.2 / -6.1
     - +3.6 / -2.6 / -7.5
     - +4.1 / -4.1 / -6.2
   * - up / dn high with ref and fb together, vc1 0.85 V (ps)
     - 348 / 568
     - 474 / 764
     - 255 / 437
   * - vc1 disturbance in lock, peak to peak (mV)
     - 0.25
     - 0.28
     - 0.44
   * - detector / pump supply current (uA)
     - 74 / 315
     - 72 / 263
     - 78 / 397
   * - flag threshold, lag / lead (ns)
     - 1.6 / 1.2
     - 2.0 / 1.7
     - 1.3 / 1.0
   * - flagged cycles in a 1% slip, fb fast / fb slow
     - 80% / 78%
     - 73% / 71%
     - 84% / 83%
   * - preset level, and time from 0 V to within 5 mV
     - 0.850 V, 2.5 us
     - 0.809 V, 3.3 us
     - 0.890 V, 1.8 us

Static phase error
~~~~~~~~~~~~~~~~~~

The static phase error is read at the detector's inputs. It is the lag of fbd behind refd at vdd/2
(negative when fb leads) at which the pump's charge in one reference cycle is zero. The static deck of
``benches/pump.py``, which the blocks bench runs, drives the detector as the top level does:

* ref from a source with 100 ps edges through a kit clkbuf_4, as at the chip's pin, then the top
  level's two ref buffers, with the sample inverters on the pin;
* fb from a copy of the divider's last cell, which divides its own 300 MHz clock by 3 as at N = 24,
  then the top level's two fb buffers;
* the logic's clock roots on both pins (a kit clkbuf_1 each) and 20 fF of wire on fb, and the logic's
  register on wide;
* the bias cell feeding the pump, and vc1 and C1's node held together on one source.

A first run moves ref so that its edge reaches the detector with fb's. Each vc1 is then one run. After
a lead cycle fb lags by -20 and +20 ps in successive cycles, and at 0.85 V also by -300 and +300 ps,
which give Icp. The lag of each cycle is read from its own edges, and the zero-charge offset is where
the straight line through the two near cycles' charges crosses zero. Both flip-flops start cleared
(an ``.ic`` on their outputs and slave latches), and both pins get one extra edge at the start, because
a pump side left on from the operating point until the first edge upsets the pump for several cycles.

.. list-table:: Static phase error at the detector's inputs (``python3 benches/crossings.py --decks pump_static``, which runs ``python3 benches/pump.py --static`` at each corner, run 4 of the Crossing corners page, schematic, fb pin loaded by a kit clkbuf_1 and 20 fF)
   :header-rows: 1

   * - vc1 (V)
     - tt (ps)
     - ss (ps)
     - ff (ps)
   * - 0.4
     - -12.5
     - -15.2
     - -9.3
   * - 0.85
     - -10.1
     - -17.6
     - -0.7
   * - 1.3
     - -3.0
     - +10.3
     - -2.9

The static phase error meets the specification's 25 ps over the whole window at tt, ss and ff for
nominal devices, worst 17.6 ps at ss and 0.85 V. The same deck meets it at every other end of the
supply and temperature ranges with typical, slow and fast transistors (``make crossings``, twelve
more corners, worst 17.5 ps at ff, 1.71 V, 125 C and 1.3 V; Crossing corners page, run 4). Device
mismatch is not in these figures, and under mismatch the zero-charge offset exceeds 25 ps in some
samples. The figures hold for a load on the fb pin of one kit clkbuf_1 input and 20 fF of wire. On
the earlier pump, a kit clkbuf_4 input and 50 fF on the pin in their place moved the error by under
1 ps (runs by hand at ss and ff); that was not run again. The pump module by hand on the present
circuit puts the vc1 clamp at 0.309, 0.276 and 0.330 V and the preset's level at 0.850, 0.809 and
0.890 V with a time constant of 0.41, 0.55 and 0.31 us at tt, ss and ff.

Before the complements were matched the pump module read 26.3, 56.4 and 46.6 ps at tt, ss and ff. upb and dnb came
through a pass gate and one inverter and lagged up and dn, so both PMOS switches of the up pair were off
for a moment and their source node dumped its charge into vc1. These changes were tried at tt unless
stated, by hand with the pump module on the intermediate circuits (schematic, zero-charge offsets at vc1
0.4, 0.85 and 1.3 V):

.. list-table:: Static phase error attempts
   :header-rows: 1

   * - Change
     - Result
   * - pass gates widened
     - 41.5 / 74.8 / 84.1 ps, it loads upq
   * - shorter reset delay cells
     - -0.5 / 26.1 / 26.9 ps
   * - pump switches halved or doubled
     - 4.2 / 24.3 / 23.7 and -6.8 / 10.5 / 21.7 ps (ideal idle)
   * - cross-coupled keepers on up/upb and dn/dnb
     - -22.4 / 13.3 / 23.4 ps at tt only
   * - gate-built overlap
     - overlaps of 185 to 284 ps, the current did not split evenly
   * - buffer output stage at L 1 um
     - ss -37.8 / -3.4 / 16.4, ff -0.6 / 40.8 / 55.4 ps
   * - quarter-area pump sources and that buffer
     - best overall (ff 44.9 ps), not taken for flicker and mismatch
   * - matched inverter chains, upq load, standard-threshold buffer pairs
     - tt 1.2 / -2.6 / 8.8, ss -15.2 / -16.9 / 12.6, ff 19.5 / 15.3 / 18.0 ps
   * - preset tap held at the idle node, overlapping switch drives, 5 um up switches, 0.7/0.42 um
       upq load (kept; static deck, fb buffered)
     - tt -12.5 / -10.1 / -3.0, ss -15.2 / -17.6 / +10.3, ff -9.3 / -0.7 / -2.9 ps, and within
       17.6 ps at every end of the supply and temperature ranges

Loop filter (lpf)
-----------------

R1 and C1 form the zero, C2 the second pole, and R3 with C3 the third pole behind the sampling switch.
All resistors are res_high_po_0p69 and all capacitors cap_mim_m3_1. C1's node comes out on port zero
for the preset.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Note
   * - R1
     - 13.0 k
     - L 26.5 um
   * - C1
     - 120 pF
     - 66 units of 30 x 30 um, the largest the kit generator draws (0.059 mm2 of MIM)
   * - C2
     - 6.99 pF
     - four 29.4 um units, the same unit as C3
   * - R3
     - 6.8 k
     - L 13.3 um, plus about 1.2 k of switch at vc1 0.85 V at tt, about 8 k in all
   * - C3
     - 1.75 pF
     - plus 0.25 pF taken for the varactor on vtune
   * - switch
     - NMOS (lvt) 2 um, PMOS 4 um, L 0.15 um
     - half-size dummies on both sides

The switch conducts while smp is high, which the top level derives from the reference (high while ref
is low). It is kept small because its charge lands on C3. The PMOS bodies sit on vc1 because the cell
has no vdd port, so in layout they need an n-well of their own. The NMOS and its dummies are low-threshold
devices: at ss, 1.71 V and -40 C neither standard device conducts well at mid-rail, and the switch
read 26.8 k at vc1 0.85 V, which left the loop 42.4 degrees of margin there (Crossing corners). The lvt
NMOS reads 4.8 k there and 1.2 k at tt, and R3 grew by the 1.0 k that the switch lost at tt.

.. list-table:: Filter (``lpf_ac``, ``lpf_sample``, ``lpf_pump`` by hand with ``benches/sim.sh`` on the lvt switch, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - zero / second pole / third pole
     - 102 kHz / 1.41 MHz / 13.2 MHz
     - 77 kHz / 1.07 MHz / 9.9 MHz
     - 137 kHz / 1.89 MHz / 18.4 MHz
   * - switch resistance at vc1 0.4 / 0.85 / 1.3 V (ohm)
     - 572 / 1225 / 1561
     - 905 / 1980 / 1597
     - 399 / 702 / 1496
   * - 100 MHz peak on vtune at the same points (uV)
     - 106 / 90 / 220
     - 79 / 117 / 231
     - 162 / 70 / 212

The worst ripple, 231 uV, is about -85 dBc as narrow-band FM at 50 MHz/V. Note that with a pump-like
pulse of 5 fC a cycle, the switch's own charge injection sets the ripple on vtune (105 uV at tt), more
than the 27 uV that the same pulse leaves through R3 and C3 with the switch held closed. Both are far
below the 4 mV that a -60 dBc spur allows. Driving smp and smpb with aligned edges roughly halves the
residue, so the top level should keep their skew small.

Bias (bias)
-----------

A beta multiplier at 10 uA a branch sets the currents on a res_high_po_0p35 resistor (L 8 um), with
long-channel mirrors (L 2 um). The start-up branch is two 0.42/8 um PMOS in series, under 1 uA while
enabled, which turns on an NMOS from pbias to vss until the core runs: pulled down, pbias turns the
PMOS mirrors fully on and M2 drives nbias up, and once nbias runs, M8 takes the start node low. The
first start-up kicked current from pbias into nbias instead, and at ss, 1.71 V and -40 C it held
both gates at 0.58 V with 0.29 uA in the core (Design failures, Cold start, sense and bias). itail is ten PMOS units
(100 uA) and ibuf two (20 uA, the pump's buffer). With en low the gates are held at the rails and the
start-up is off.

The tail copy of pbias is filtered before it reaches itail's gate. The core's noise reaches the tail
only through Rf (L 8000 um, about 7.7 MOhm) and Cf (2.3 pF, with the mirror's own 1.7 pF of gate),
a corner near 5 kHz. The resistor's own noise above the corner falls as 1/(R C^2), and Cf is kept
small so that the core still starts quickly. While en is low a PMOS ties the filtered node to vdd.
After en an NMOS bypass shorts Rf, so the tail is ready within microseconds, and an RC of about 7 us
(Rd and Cd) opens the bypass about 4 us after en. Cd is emptied at once when en falls, so a restart
gets the bypass again.

tail_en comes from the vtune sense. While it is low the tail current is steered into a dump diode
that copies the oscillator's reference diode, and the oscillator's diode is held off. The mirror's
drain then never moves, so the step on the pump buffer's bias stays small when the tail switches.

.. list-table:: Bias (``bias_dc``, ``bias_start``, ``bias_noise_settle``, ``bias_noise``), loaded by xcp
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - itail / ibuf (uA)
     - 100.9 / 20.35
     - 106.9 / 21.74
     - 99.0 / 19.95
   * - oscillator tail (mA)
     - 2.52
     - 2.65
     - 2.48
   * - itail over 1.71 to 1.89 V (uA)
     - 99.6 to 102.1
     - 106.9 to 109.0
     - 96.3 to 99.0
   * - power of the cell (uW)
     - 256
     - 258
     - 264
   * - supply current with en low (nA)
     - 0.10
     - 4.0
     - 0.08
   * - itail within 5% after a 1 us supply ramp / en / tail_en (us)
     - 1.59 / 1.94 / 0.02
     - 1.80 / 2.21 / under 0.01
     - 1.24 / 1.51 / under 0.01
   * - itail 2.5 us after en, from its final value
     - -0.11%
     - -0.96%
     - -0.03%
   * - itail 5 to 19 us after en, largest deviation
     - +0.08%
     - -0.03%
     - +0.12%
   * - tail noise at 10 kHz / 100 kHz / 1 MHz (nA per root Hz)
     - 4.45 / 0.54 / 0.17
     - 3.53 / 0.45 / 0.15
     - no figure

With tail_en low the tail carries under 1 pA and ibuf does not move. The ff run of ``bias_noise``
came up from its operating point with 0.06 mA in the tail, not the running 2.5 mA, so it gives no
figure. In the noise runs of the blocks bench (not on main) the tail noise at 1 MHz was 1.48 nA per
root Hz at tt before the filter and the degenerated tail.

Vtune sense (vsense)
--------------------

vsense keeps the oscillator's tail off while vtune is too low for the varactor to survive the swing,
and tells the logic when vtune is near the preset. A ladder of 72 res_high_po_0p35 units of 5 k
(360 k, 5 uA) taps vdd at 38/72 (0.95 V), 30/72 (0.75 V), 19/72 (0.475 V) and 10/72 (0.25 V). An
NMOS switch opens the ladder while en is low.

Three small comparators, biased at about 1 uA from a 500 k resistor, read vtune against the taps. The
tail comparator has PMOS inputs, and its reference switches between the 19/72 and 10/72 taps, so the
tail starts once vtune rises past about 0.49 V and stops once it falls below about 0.23 V. The two
window comparators have NMOS inputs. Their 0.5 um2 inputs keep the offset near 10 mV (one sigma)
against a 0.1 V window. vtok is high while vtune lies within 0.1 V of the preset level (34/72 of vdd)
and drives a flip-flop's D input. With en low both outputs are held low and the current sources off.

.. list-table:: Vtune sense (``vsense_dc``, and a slow vtune ramp up then down, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - tail on / off (V)
     - 0.489 / 0.234
     - 0.468 / 0.219
     - 0.510 / 0.249
   * - vtok window (V)
     - 0.752 to 0.951
     - 0.716 to 0.905
     - 0.790 to 0.999
   * - supply current, en high (uA)
     - 9.3
     - 7.6
     - 11.7
   * - supply current, en low (nA)
     - 0.8
     - 13.4
     - 0.2
   * - load on vtune from 0.25 to 1.2 V (fF)
     - 4.0 to 7.0
     - 4.2 to 5.9
     - 3.9 to 6.9

The table's thresholds come from a slow vtune ramp, up then down, run by hand before the runs by hand
had signoff's start-up file. The same ramp in the blocks bench (``benches/sense.py``, section Blocks
bench) puts the tail on and off at 0.496 and 0.223 V at tt, 0.475 and 0.208 V at ss and 0.517 and
0.240 V at ff, and vtok's window at 0.752 to 0.951, 0.716 to 0.905 and 0.791 to 0.999 V.

Track (track)
-------------

The track holds vtune inside a window while temperature moves the band after calibration. Two
comparators with hysteresis watch zero, which is C1's node in the loop filter and so vtune without its
ripple. The logic's tracker steps code[5:0] while one of them is asserted, and a 6-bit R-2R DAC drives
vtrk through an RC filter of 168 to 284 us. vtrk goes to the tracking varactor section of tankcap
(Oscillator). While hold is high, a switch across the filter's resistor lets vtrk follow the DAC
within a few microseconds, so the band search never counts with an old tracking offset. The bench puts
1.4 pF on vtrk in place of the section, which an AC run of tankcap alone by hand at vtrk = vdd/2 gave
as 1.36, 1.34 and 1.40 pF at tt, ss and ff.

.. list-table:: Ports of track
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - zero
     - in
     - C1's node of the loop filter, which meets two gates and nothing else
   * - code[5:0]
     - in
     - the tracker's code, vtrk = vdd x code / 64
   * - hold
     - in
     - asserted while the tracker holds mid-code (reset, preset, band search), bypasses the filter
   * - high
     - out
     - asserted while zero is above the window
   * - low
     - out
     - asserted while zero is below the window
   * - vtrk
     - out
     - the filtered DAC output for the tracking varactor section
   * - vdd, vss
     - supply
     -

A ladder of 100 units of 4.5 kohm of res_high_po (450 kohm, 4 uA at 1.8 V) has taps at 27, 29, 60 and
62 hundredths of vdd, so every edge follows the supply as the pump's preset tap does. Each comparator
moves its reference between two neighbouring taps with its own output, which gives about 36 mV of
hysteresis. high has NMOS inputs because its edge sits near 1.1 V. low has PMOS inputs with their well
on the tail because its edge sits near 0.5 V. Both follow the vsense comparators (differential pair,
mirror, gain stage and squaring inverter) on a 1 uA bias, with 4/1 um inputs for about 3 mV of
offset (one sigma).

The DAC is an R-2R ladder of res_high_po with R = 40 kohm at tt. Each bit drives its 2R leg from a
buffer of two inverters, the second one 3 um NMOS and 15 um PMOS at L = 0.18 um, about 0.3 kohm
either way. An always-on NMOS of the same size ends the termination leg, so every leg sees the same
on-resistance, and the legs' two units are each 0.15 um shorter than a series unit to absorb it at tt.
Every resistor is the same unit, so the ratio holds at every corner, and what the corners move is the
drivers' small share. For example, at ss the NMOS has 0.50 kohm and the PMOS 0.33 kohm, and the worst
step is 0.016 LSB off. The ladder's output is its own node, and its output resistance is R. At
code 32 it draws vdd^2/4R (20 uW at tt), and at its worst codes about three times that.

The filter is 14 Mohm of res_high_po (14 units of 1 Mohm) and 14 pF of cap_mim_m3_1 (4 units of 3.5
pF). Its time constant comes from the loop: one code step where the tracking section is steepest (76
MHz/V, about 2.1 MHz a step at tt) must move the loop by 5 ps or less, which by hand (T Ctot (df/tau)
/ (Kvco Icp)) needs at least 124, 149 and 99 us at tt, ss and ff. The filter gives 168 us at ff, where
res_high_po and the MIM are both lowest, and 284 us at ss. Without the section's load the same step
deck by hand (``build/track_noload``) read 200, 262 and 152 us at tt, ss and ff. The tracker's
interval must then be three time constants at ss or more, about 850 us.

The hold switch is a transmission gate (4 um NMOS, 8 um PMOS) from the ladder's output to vtrk. With
it closed, vtrk settles through R alone, about 0.7 us at tt, and a move of 32 codes is within a
quarter of an LSB in 5 us at every corner, with the power-up at ss closest (4.97 us). R and the
capacitor are therefore a trade. For the same time constant, a larger capacitor and a smaller filter
resistor lower the offset that leakage puts across the filter, but a hold then needs a smaller R,
which costs power.

.. list-table:: Track (``make track``, schematic, folders ``build/track/tt``, ``ss`` and ``ff``)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - high rises / falls as zero crosses (V)
     - 1.116 / 1.079
     - 1.060 / 1.025
     - 1.172 / 1.133
   * - low rises / falls as zero crosses (V)
     - 0.485 / 0.523
     - 0.460 / 0.497
     - 0.509 / 0.549
   * - hysteresis of high / low (mV)
     - 37.0 / 37.6
     - 35.9 / 36.1
     - 38.4 / 39.6
   * - DAC monotonic
     - yes
     - yes
     - yes
   * - largest and smallest DAC step (mV)
     - 28.166, 27.955
     - 26.797, 26.295
     - 29.566, 29.522
   * - largest step error against vdd/64 (mV, LSB)
     - 0.170, 0.006
     - 0.424, 0.016
     - 0.035, 0.001
   * - vtrk at codes 0, 32 and 63 (V)
     - 0.000, 0.900, 1.772
     - 0.001, 0.856, 1.683
     - 0.000, 0.945, 1.860
   * - step from code 31 to 32 at vtrk (mV)
     - 27.961
     - 26.262
     - 29.568
   * - time constant of that step, hold low (us)
     - 219.6
     - 284.4
     - 168.4
   * - hold: within 1/4 LSB of code 32 from code 63 / code 0 / power-up (us)
     - 3.33 / 3.29 / 3.91
     - 4.29 / 4.37 / 4.97
     - 2.51 / 2.47 / 3.11
   * - fall of vtrk per current drawn from it, hold low (Mohm)
     - 14.04
     - 16.41
     - 12.03
   * - supply power at code 32 with zero at the preset (uW)
     - 34.3
     - 26.7
     - 44.3
   * - largest supply power over the code sweep and the ramp (uW)
     - 76.9
     - 59.7
     - 99.1
   * - ngspice CPU, and the bench's wall time (s)
     - 8.8, 3.4
     - 8.9, 3.4
     - 16.6, 8.5

The edges come from a ramp of zero from 0.15 to 0.80 of vdd and back at mid-code, 1 ms each way. The
levels and the supply power come from a DC sweep of the 64 codes with zero at the preset (0.4722 of
vdd). The time constant is the time to 63.2% of the step, and the bench fails unless the step reaches
86.5% near twice that. For the hold, code and hold change together 1 us into a 21 us run that starts
settled at code 63 or 0, and the power-up run ramps vdd, hold and code[5] from 0 V in 1 us with every
node at 0 V, counted from the start of the ramp. Each time is when vtrk last enters the band of a
quarter LSB around the DC level at code 32, and the run fails unless it ends within a tenth of that
band. The last resistance comes from a DC sweep of a current of 0 to 2 nA drawn from vtrk at code 32.
Every figure is printed and written to ``track.json`` in the corner's folder. The seven decks run
three at a time. ``step_and_time_constant(setting, folder)`` in ``benches/track.py`` runs the step deck
alone for the blocks bench (about 2 s of CPU at each corner).

The cell holds 103 devices: 60 transistors, 39 res_high_po and 4 MIM, with 10 fF of estimated wire
load on the ladder's output. The DAC, its filter and the hold take 29 transistors, 33 resistors and
the MIMs, against 264 transistors, 68 resistors and 16 MIMs in the string DAC that it replaces (the
cell then held 385 devices). The whole cell takes 34 uW at tt at code 32, of which the DAC takes 20 uW
and the ladder of taps 7 uW, and 99 uW at its worst code at ff, just inside the plan's 0.1 mW.

At 125 C the tracking section's junctions leak. An operating point of tankcap alone at ss, by hand,
with vtrk held at vdd/2 draws 2.4 nA from vtrk into them (0.2 pA at tt, 0.01 pA at ff). The current
is about the same from 0.2 to 1.6 V and 1.6 nA at 50 mV. Through the filter's 16.4 Mohm it puts vtrk
39 mV (1.5 LSB) below the DAC at ss once the hold is released, reached over the filter's time
constant, and the tracker reads it as part of the drift. The open hold switch takes nothing
measurable from the filter, because the resistance in the table is that of the 14 resistors and R
at each corner. Its own junctions leak about 63 pA into vtrk at ss, which reads as the 1 mV at
code 0.

At ff every point of the DC sweep goes through gmin stepping, which makes it most of that corner's
CPU. In operating points of the cell at ff by hand, code 32 converged directly with zero at 0.4 V and
needed gmin stepping with zero at the preset, so the comparators, kept as they were, and not the DAC
set it. The runs shared the machine with other benches.

Window
~~~~~~

The edges are placed against the oscillator tables of the model parameter sets
(``tests/cases/CORNER.txt``), in the band that the loop bench presets at each corner (6, 1 and 12 at
tt, ss and ff). After the band search, vtune may sit anywhere within the search's residual of the
preset. The residual is half the larger band step at the preset, plus half a long count and the commit
threshold (1.2 and 1.5 MHz). A window that holds it on both sides leaves the track idle right after a
calibration. A part that runs hot rests at the upper edge, where the bandwidth row needs Kvco of
40 MHz/V or more.

.. list-table:: Window against the oscillator tables (same runs)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - residual of the band search (MHz)
     - 16.4
     - 18.4
     - 14.1
   * - held between low's rising edge and the preset (MHz)
     - 19.6
     - 19.4
     - 18.7
   * - held between the preset and high's rising edge (MHz)
     - 13.0
     - 13.5
     - 12.8
   * - Kvco at high's rising edge, estimated (MHz/V)
     - 44.3
     - 47.8
     - 42.9
   * - drift of the band from -40 to 125 C (MHz)
     - 26.8
     - 27.1
     - 26.0
   * - tracking range needed upwards / downwards (MHz)
     - 31.9 / 25.5
     - 33.8 / 27.9
     - 28.9 / 23.2

The lower edge at 0.27 of vdd holds the residual at every corner. The upper edge does not. Kvco falls
quickly above about 1.1 V (33 to 37 MHz/V at 1.25 V in the Oscillator table above), and at 0.62 of vdd
the edge still keeps it near 43 MHz/V at ff, but holds 1.3 to 4.9 MHz less than the residual. Holding
18.4 MHz at ss would put the edge at 0.70 of vdd, which is 1.31 V at ff, where the estimate gives
33 MHz/V. So a part calibrated at the
residual's upper end starts with vtune above the window, and the track takes a few steps right away.

The range that the tracking section needs follows. Calibrated cold and run hot, the band falls by the
drift (the case's oscillator.drift_hz), and the section must give the residual and the drift, less
what the window holds up to high's falling edge. Calibrated hot and run cold, the same holds on the
low side. With these edges that is up to 33.8 MHz upwards at ss, against the plan's 31 MHz each way,
and the last code step (about 1 MHz) can come on top. At 125 C the leakage offset above takes
another 1.8 MHz at ss (1.5 codes at the section's mid-code gain). The tracking section in tankcap
therefore needs about 37 MHz upwards, or the residual at ss must shrink. It reaches 42.0, 47.5 and 36.6 MHz
upwards at tt, ss and ff (Oscillator, the tracking section).

Held frequencies use the tables with linear interpolation, as the models do. Kvco at an edge is each
segment's slope placed at the segment's middle and interpolated between middles, because the tables
have no point between 1.0 and 1.4 V. At 1.25 V that estimate reads 36.0, 34.3 and 38.2 MHz/V, about
1 MHz/V above the oscillator sweep's own 35.1, 33.3 and 37.4 MHz/V. Note that the models see one slope
over 1.0 to 1.4 V (40.1, 38.4 and 42.1 MHz/V), so their Kvco at the upper edge at ss is under 40 MHz/V.
A table point at 1.1 V would remove that difference.

Model
~~~~~

``rnm/track.sv`` (module ``track_rnm``) holds the four edges, the DAC's step LSB_V, the filter's
time constant TAU_S and the hold's HOLD_TAU_S. Its defaults are the tt edges and step, 150 us and
1 us, and ``hutch_rnm`` replaces them with a parameter set's ``track.*`` values when the set has
them. The logic bench's sets take the edges as the ladder's taps times vdd and the step as vdd/64,
which the table above meets within 2 mV. They take TAU_S from the step from code 31 to 32 (219.6,
284.4 and 168.4 us) and HOLD_TAU_S from the hold's settling from code 63, 3.33, 4.29 and 2.51 us to a
quarter LSB, divided by ln(124) (0.69, 0.89 and 0.52 us).

Each comparator switches on a change of zero past its edge for the state it is in. vtrk relaxes
towards LSB_V x code with TAU_S, or with HOLD_TAU_S while hold is asserted, solved exactly at each
change of code or hold and every hundredth of the time constant in use while it moves. It starts at
0 V at power-up, so the hold from reset has to bring it to mid-code before the search counts. The
model also gives vtrk's slope, which the oscillator model turns into a chirp. In the loop models
(Real-number models) zero is C1's node of the filter model, and vtrk moves the oscillator by the
tracking section's measured move from mid-code.

Its tests run in Icarus. ``benches/track_rnm_test.sv`` (run by ``benches/track_test.py``) checks the
step from code 31 to 32 at one and three time constants and the four edges on slow ramps of zero.
Its second module (run by ``benches/model_track_test.py``) checks vtrk and its slope from power-up,
the hold's time constant from part way, from code 63 and from code 0, the release of the hold part
way, and a parent's settings, and a set whose window is shut must stop the run.

Blocks bench
------------

Bench ``blocks`` (``python3 benches/loop.py --blocks``, ``benches/blocks.py``) gives the rows of every
leaf cell at one corner, and the loop's rows from the real-number models fitted to its own runs. Three
parts run side by side, each with its own ngspice runs, and the models follow. The bench runs at nice
19, below its own start, so its ngspice runs take turns in two slots (``benches/common.py``,
``SIDE_RUNS``):

* the oscillator with its real loads over the 16 bands, and the stress from vtune 0 V to vdd
  (``benches/oscillator.py``, section Oscillator, Blocks bench above): cover_low, cover_high,
  band_overlap, kvco and device_stress;
* the detector, pump and filter (``benches/pump.py``): the zero-charge offsets at vc1 0.4, 0.85 and
  1.3 V at the detector's inputs with the top level's drive and the bias cell in place (static_phase,
  the largest of the three, Detector and pump, Static phase error), Icp, the flag
  thresholds, the filter's fit, the preset and the clamp, and the ripple on vtune in lock at the same
  three points;
* the divider's timing, the bias cell's start-up and the vtune sense's slow ramp, one after another;
* then the load of the bank on vtune, under the swing at the target and with the tank still, the
  pulse run at 0.85 V (R3 and the sampling switch's charge, Real-number models, The pulse run), and
  the real-number models of ``rnm/`` with those parameters.

ref_spur is the narrow-band FM sideband of the 100 MHz ripple at each of the three points, with the
largest gain of any band at that vtune in the bench's own table, worst of the three. The models take
the whole oscillator table (16 bands, 0.3 V to vdd), the pump's currents and its offset at 0.85 V, the
filter as fitted with C3 less the still tank's load and R3 and the switch's charge from the pulse
run, and the sense's thresholds. The bench runs no vtune step, so its models carry no lag on the
bank's varactors (a = 0.90 to 0.94 and tau 114 to 126 ns in the loop bench's step runs), and its
rows have not been taken with the lag. The real logic
(``rtl/hutch_ctrl.sv`` in Icarus) then starts them cold at N.F 24.0, 24.5 and 25.0 (2.40, 2.45 and 2.50
GHz): cold_start is the worst time from reset's release to within 50 ps of phase, and the bench fails
if cal_fail rises. The linear sampled loop of ``budget/loop.py`` takes the band that the logic picked
at each target and the gain of that band where it meets the target, and gives bandwidth_low,
bandwidth_high and phase_margin. frac_spur is the largest fractional spur over six fractions (N.F 24 plus
1/256, 1/64, 33/128, 127/256, 33/64 and 255/256), each started cold on the models and recorded from
55 us over whole periods of its modulator pattern, so that every line falls on a bin (a stretch row;
the sweep over the whole fraction range is not built). The bench prints tail_on_v, clamp_v and preset_arrival_us without rows.

track_step_ps is the peak time error at the detector that one code step of the track causes in the
linear loop (Design review, R24). The oscillator sees a frequency step Ks dV (1 - exp(-t / tau)),
where Ks is the tracking section's steepest gain, dV the DAC's step and tau the track filter's time
constant. ``budget/loop.py`` carries the step as two more states beside the sampled loop's own (the
track's frequency offset and the step it relaxes to) and reads fb's phase at every ref edge for three
time constants and 20 us more. Every input is measured in the bench at the corner:

* Ks from the oscillator runs over vtrk at the target band and vtune (Oscillator, Tracking section);
* dV and tau from ``step_and_time_constant`` of ``benches/track.py``, the track cell alone with
  1.4 pF on vtrk for the section, code 31 to 32;
* the window's edges from a second run of the cell alone at mid-code, zero ramped from 0.15 to 0.80
  of vdd and back over 1 ms each way, because the tracker only steps with vtune past high's or low's
  rising edge;
* the loop as for bandwidth_low and bandwidth_high: the pump's currents, the filter's fit with R3
  and the switch's charge from the pulse run, and in each band that the logic picked at 2.40, 2.45 and
  2.50 GHz, Kvco at each of the two edges and N of the target.

The figure is the worst of those six cases. For a step much slower than the loop the error tends to
T Ctot (Ks dV / tau) / (Kvco Icp), the mean pump current that ramps vtune as fast as the track ramps
the frequency at first. At tt that gives 3.52 ps for the worst case below, against 3.45 ps from the
loop model. With the track cell as now sized the figure is under the row's 5 ps at every corner.
With the filter of about 20 us that the cell had before, it read 30.8 ps at tt in a run of the bench
by hand on that cell.

.. list-table:: Track step (``signoff sim signoff/hutch.toml blocks --corner C``; block runs on the schematic, the loop from the model)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - tracking section's steepest gain (MHz/V)
     - 93.4
     - 88.7
     - 92.1
   * - DAC step, code 31 to 32 (mV)
     - 27.96
     - 26.26
     - 29.57
   * - track filter's time constant (us)
     - 219.6
     - 284.4
     - 168.4
   * - high's and low's rising edges on zero (V)
     - 1.116, 0.485
     - 1.060, 0.460
     - 1.172, 0.510
   * - worst case: target, band, vtune, Kvco
     - 2.40 GHz, 9, 1.116 V, 44.8 MHz/V
     - 2.40 GHz, 3, 0.460 V, 46.6 MHz/V
     - 2.40 GHz, 15, 1.172 V, 43.2 MHz/V
   * - ``track_step_ps`` (ps, at most 5)
     - 3.45
     - 3.12
     - 3.56

.. list-table:: Blocks bench rows (clean-clone ``.ci/run`` of commit 1d24ea2; schematic, and model where named)
   :header-rows: 1

   * - Row (figure)
     - tt
     - ss
     - ff
     - Limit
   * - cover_low, cover_high (GHz)
     - 2.234, 2.671
     - 2.096, 2.527
     - 2.376, 2.809
     - at most 2.40, at least 2.50
   * - band_overlap (%)
     - 41.1
     - 32.2
     - 47.2
     - at least 25
   * - kvco (MHz/V, stretch)
     - 52.3
     - 50.4
     - 48.0
     - 40 to 60
   * - track_up, track_down (MHz, own rows)
     - 42.0, 40.6
     - 47.5, 42.6
     - 36.6, 37.2
     - at least 31
   * - device_stress (V)
     - 1.877
     - 1.785
     - 1.965, not met
     - at most 1.95
   * - static_phase (ps)
     - 9.37
     - 17.71
     - 18.25
     - at most 25
   * - ref_spur (dBc)
     - -89.9
     - -90.7
     - -86.4
     - at most -42
   * - bandwidth_low, bandwidth_high (MHz, model)
     - 0.359, 0.420
     - 0.360, 0.409
     - 0.392, 0.399
     - 0.25 to 0.7
   * - phase_margin (deg, model)
     - 54.9
     - 52.3
     - 54.7
     - at least 45
   * - cold_start (us, model and RTL)
     - 43.10
     - 44.55
     - 40.64
     - at most 50
   * - frac_spur_stretch (dBc, model and RTL)
     - -41.3
     - -37.9, missed
     - -41.2
     - at most -40
   * - jitter, jitter_stretch (ps rms, model estimate)
     - 1.008
     - 1.135
     - 1.075
     - at most 2 (1.5 stretch)
   * - bands that the logic picked at 2.40, 2.45, 2.50 GHz
     - 9, 7, 5
     - 3, 2, 0
     - 15, 13, 10
     -

In the clean-clone run of 3307d82, before fb was buffered into the detector, static_phase read
8.99, 16.79 and 16.94 ps from the earlier static deck, the loop's bandwidth, margin and cold start
were within 1% of this run and the two spurs within 1 dB. Every other row gave the same figure in the clean-clone run of 37033e8, before
the track was joined. Cold start grew by the sequencer's hold time before the search (Control logic, Sequences),
and the jitter estimate by the track's own noise line (``doc/noise.rst``). The tracking section moved the
bands by a few MHz at ss and ff, so the target band there is now 2 and 12. jitter and jitter_stretch
are estimates (``doc/noise.rst``). The fractional spur at ss is a stretch row and does not gate; its
cause is not analysed (Design failures, Detector, pump and filter).

.. list-table:: Blocks bench run times (clean-clone ``.ci/run`` of commit 37033e8, beside the loop bench at nice 19)
   :header-rows: 1

   * - Part
     - tt
     - ss
     - ff
   * - oscillator, ngspice CPU and wall
     - 171 s, 1026 s
     - 155 s, 988 s
     - 178 s, 1031 s
   * - pump and filter, pump's ngspice CPU and wall
     - 335 s, 1134 s
     - 294 s, 1050 s
     - 323 s, 1109 s
   * - divider, bias and sense, wall
     - 775 s
     - 805 s
     - 801 s
   * - vtune loads, wall
     - 6 s
     - 10 s
     - 11 s
   * - pulse run, ngspice CPU and wall
     - 21 s, 21 s
     - 26 s, 41 s
     - 21 s, 27 s
   * - models with the logic, wall
     - 35 s
     - 40 s
     - 36 s
   * - noise runs, wall
     - 168 s
     - 180 s
     - 184 s
   * - whole bench, wall and CPU
     - 1329 s, 796 s
     - 1282 s, 741 s
     - 1331 s, 814 s

The parts overlap, so their walls do not add up to the whole. At nice 19 beside the loop bench's
transistor decks the bench's wall time is far above its CPU. The CPU is inside the plan's 1,200 s a
corner at every corner. The tracking section adds nine oscillator runs a corner (83 and 82 runs in
all). In the clean-clone run of f30b112, before the section, the bench took 838, 770 and 873 s of CPU
and 1796, 1762 and 1812 s of wall time, and 1237, 1156 and 1291 s of CPU in that of 6bf9425 on the
same circuits, so most of the spread is the machine's.

The plan's CI budget gives the blocks bench 1,200 s of CPU a corner. In CI it runs beside the loop
bench at a lower priority (nice 19), so that the loop bench's long transistor decks keep their cores.

In the clean-clone ``.ci/run`` of commit 3307d82, with the track step and the track's noise line,
the bench took 1127, 1060 and 1144 s of CPU and 1938, 1938 and 1955 s of wall time at tt, ss and ff.
Its oscillator's ngspice CPU was 282, 258 and 302 s (113, 112 and 112 runs), the pump's 390, 314 and
359 s, and the noise runs took 302, 343 and 336 s of wall time. That is inside the 1,200 s of CPU at
every corner but with little room at ff, on a machine loaded far past its eight cores by the other
benches. Every row of the bench in that run is in the README. The clean-clone run of the next
commit (d25a0b3, documents alone) took 1194, 1120 and 1232 s of CPU and 2021, 2001 and 2046 s of
wall time, so at ff the bench went 32 s over its 1,200 s line there. It must be cut back before
anything is added to it.

The clean-clone ``.ci/run`` of commit 1d24ea2, which buffered fb into the detector and gave the static
deck the top level's drive, took 1124, 1090 and 1182 s of CPU and 2116, 2115 and 2142 s of wall time
at tt, ss and ff. The oscillator's ngspice CPU was 282, 258 and 288 s, the pump's 423, 398 and 452 s,
and the noise runs took 277, 293 and 288 s of wall time. The static deck now reads every case of a
vc1 in one run, about 65 to 70 s of CPU a corner by hand, but its heavier drive also runs in the flag
searches, each with an alignment run, so the pump's CPU grew by 33 to 93 s against the run of
3307d82. The bench is inside its 1,200 s at every corner, with 18 s of room at ff.

In the clean-clone run of 86b34b0 (54 minutes, the loop bench's other runs at nice 10 and the blocks
bench at 19 as before) the bench took 1265, 1255 and 1362 s of CPU and 2294, 2319 and 2340 s of wall
time at tt, ss and ff, over its 1,200 s line at every corner. Its runs did not change; the loop
bench's deck took a fifth more CPU in the same run, so the rise is the machine's.

``signoff sim signoff/hutch.toml blocks --corner tt`` with the bench's code of db72377, before the two
slots, beside the loop bench at tt on the same machine, took 647 s of wall time and 1146 s of CPU (the
bench's own count), the oscillator's ngspice CPU 268 s for 113 runs, the pump's 390 s and the kick run
279 s. The same machine ran three oscillator runs of the loop bench 1.7 times as slowly that day as in
the runs of the track cell (Closed loop, Run time).

In the clean-clone run of f7b16ad (42 minutes), with the bench's ngspice runs in two slots at nice 19,
the bench took 1057, 1026 and 1132 s of CPU and 1977, 1959 and 2024 s of wall time at tt, ss and ff,
inside its 1,200 s of CPU at every corner. The oscillator's ngspice CPU was 251, 230 and 266 s, the
pump's 390, 368 and 420 s, and the noise runs took 349, 378 and 322 s of wall time. The oscillator's
runs ended 1,540, 1,479 and 1,579 s into the bench: at nice 19 in two slots they wait for the loop
bench's runs, and the bench ended 676 s inside its bound at ff.
In that of ecf4d51 (48 minutes) it took 1132, 1098 and 1200 s of CPU and 2117, 2082 and 2147 s of wall
time, its ff CPU at its 1,200 s line; the oscillator's ngspice CPU was 273, 247 and 287 s and the
pump's 403, 382 and 433 s.
In that of f7654c3 (46 minutes) it took 1048, 984 and 1122 s of CPU and 2272, 2237 and 2317 s of wall
time; the oscillator's ngspice CPU was 256, 227 and 259 s, the pump's 383, 358 and 450 s and the noise
runs 234, 232 and 244 s of wall time.
In that of c710b39 (37 minutes) it took 913, 864 and 980 s of CPU and 1792, 1769 and 1832 s of wall
time.

The runs of ``signoff sim signoff/hutch.toml blocks --corner C`` with the track step and the track's
noise line, one corner at a time beside other work on the machine, took 867, 794 and 876 s of CPU
and 442, 421 and 413 s of wall time at tt, ss and ff (the bench's own count, this process and
every run it waited for). The oscillator's ngspice CPU was 222, 192 and 231 s for 113, 112 and 112
runs, of which the 30 runs added over vtrk take about 2 s each. The two runs of the track cell alone
take 3 s and the track's ``.noise`` run 1 s.

# HUTCH

HUTCH is a fractional-N LC clock PLL with a quadrature phase generator for SKY130 at 1.8 V. From a
100 MHz reference it runs an LC oscillator at 2.40 to 2.50 GHz, divides it by two and drives the four
1.20 to 1.25 GHz phases of a quarter-rate serializer (4.8 to 5.0 Gb/s). The ratio N.F runs from 24.0
to 25.0 in steps of 2^-16 through a MASH 1-1 modulator. The third pole of the loop filter is sampled
while the reference is low, so the pump's ripple never reaches the oscillator.

```
 ref ──> pfd ──up/dn──> cp ──vc1──┤switch├── R3 ──vtune──> vco: coil + xcp + tankcap (band[3:0])
          ^ fb                     (ref low)    C3            │ 2.40-2.50 GHz
          │                                                   v
          └── mmd: 4 x div23 (16..31) <── p[3:0] ── vcobuf ──> div2q ──> 4 x qbuf ──> ph0 ph90 ph180 ph270
                  ^ MASH 1-1 (rtl/mash11.sv), clocked by fb
 bias: beta multiplier for the tail and the pump's buffer; pump current from vdd across res_high_po
 vsense: the tail starts only once vtune is above about 0.47 V
 track: window comparators on C1's node, the logic's tracker steps a 6-bit DAC, whose filtered vtrk
        moves tankcap's tracking section and takes up the band's drift with temperature
 logic (rtl/hutch_ctrl.sv, 100 MHz): start-up sequencer, band search by fb counts, lock and loss of
 lock from the detector's wide-pulse flag, registers for N.F and a band override
```

## Results

Every figure names the run that made it and its source. "Schematic" means the transistor schematics
with junction areas and estimated wire loads. Nothing is drawn yet, and no figure comes from an
extracted layout.

Every figure below comes from the clean-clone `.ci/run` of commit 1d24ea2 (`signoff run
signoff/hutch.toml`, which ended SIGNOFF OPEN; the whole `.ci/run` took 53 minutes on 8 cores), but
static_phase, which comes from the blocks bench's static deck by hand, and the loop bench's rows from
lock_typical to model_undershoot (not flag_lag and flag_lead), which come from `signoff sim
signoff/hutch.toml loop` at tt, ss and ff by hand, both on the tree of commit ab00127, which holds
the preset tap at vc1 and makes the pump's switch pairs overlap (`doc/blocks.rst`, Detector and
pump). The clean-clone `.ci/run` of f7b16ad ended SIGNOFF OPEN in 42 minutes. That commit starts the whole decks'
bank from held sources in place of `.ic` (`doc/loop.rst`, Sequence). The
control logic, its tracker among it, acts in every transistor run of the loop bench, and the track
cell (window comparators on C1's node, a 6-bit R-2R DAC and a filter of 168 to 284 us with a hold
switch across its resistor) drives tankcap's tracking section in every transistor deck of that bench
(`doc/blocks.rst`, Track; `doc/logic.rst`, Tracker; `doc/model.rst`). The blocks bench's oscillator
runs hold vtrk at the DAC's mid-code on a source. Each bench's CPU and wall time is in `doc/loop.rst`
(Run time), `doc/blocks.rst` (Blocks bench, Quad bench) and `doc/noise.rst` (Run time).

| row | tt | ss | ff | limit | run | source |
|---|---|---|---|---|---|---|
| lock_typical, lock: `lock_pe_ps` (ps) | 1.76 | 1.28 | 2.18 | at most 50 | settling run | schematic, oscillator and dividers behavioural |
| lock_offset (ps, own row) | 7.8 | 12.7 | 3.9 | at most 50 | settling run | schematic, oscillator and dividers behavioural |
| lock_count (own row) | 0 | 0 | 0 | 0 | transistor deck | schematic |
| lock_sign (own row) | 1 | 1 | 1 | 1 | transistor deck | schematic |
| power (mW) | 20.2 | | | at most 50 at tt | transistor deck | schematic |
| flag_lag, flag_lead (ns, own rows) | 1.6, 1.2 | 2.0, 1.6 | 1.3, 1.0 | at most 2.5 | flag deck | schematic |
| model_phase_step: `model_phase_err_pct` (%) | 2.15 | 5.13 | 1.80 | at most 20 | models against the transistor deck | model, schematic |
| model_freq_step: `model_freq_err_pct` (%) | 0.35 | 0.64 | 0.54 | at most 20 | models against the transistor deck | model, schematic |
| model_undershoot (%, own row) | 9.51 | 10.40 | 10.07 | at most 20 | models against the settling run | model, schematic |
| cover_low (GHz) | 2.234 | 2.096 | 2.376 | at most 2.40 | blocks: oscillator, 16 bands with their loads | schematic |
| cover_high (GHz) | 2.671 | 2.527 | 2.809 | at least 2.50 | blocks: oscillator | schematic |
| band_overlap (%) | 41.1 | 32.2 | 47.2 | at least 25 | blocks: oscillator | schematic |
| kvco (MHz/V, stretch) | 52.3 | 50.4 | 48.0 | 40 to 60 | blocks: oscillator, target band at 2.45 GHz | schematic |
| track_up, track_down (MHz, own rows) | 42.0, 40.6 | 47.5, 42.6 | 36.6, 37.2 | at least 31 | blocks: oscillator, target band at 2.45 GHz, vtrk from vdd/2 to 63/64 vdd and to 0 V | schematic |
| device_stress (V, not met at ff) | 1.877 | 1.785 | 1.965 | at most 1.95 | blocks: oscillator, vtune 0 V to vdd, tail gated | schematic |
| static_phase (ps) | 12.54 | 17.62 | 9.26 | at most 25 | static deck of the blocks bench (`python3 benches/crossings.py --decks pump_static` by hand on the tree of ab00127): detector and pump at the detector's inputs with the top level's drive, fb pin loaded by a kit clkbuf_1 and 20 fF, vc1 0.4 to 1.3 V, nominal devices (under mismatch some samples exceed 25 ps); the same deck meets 25 ps at every other end of the supply and temperature ranges, worst 17.5 ps (`make crossings`) | schematic |
| ref_spur (dBc) | -89.9 | -90.7 | -86.4 | at most -42 | blocks: pump in lock, with the oscillator's gain | schematic |
| bandwidth_low, bandwidth_high (MHz) | 0.359, 0.420 | 0.360, 0.409 | 0.392, 0.399 | 0.25 to 0.7 | blocks: linear loop at 2.40, 2.45, 2.50 GHz | model, from the schematic's block runs |
| phase_margin (deg) | 54.9 | 52.3 | 54.7 | at least 45 | blocks: linear loop | model, from the schematic's block runs |
| cold_start (us) | 43.10 | 44.55 | 40.64 | at most 50 | blocks: real logic around the models, 2.40 to 2.50 GHz | model, RTL |
| frac_spur_stretch (dBc, stretch, missed at tt and ff) | -37.3 | -40.9 | -34.0 | at most -40 | models' cold starts at six fractions on the parameter sets of `tests/cases` (`python3 benches/coldstart.py --spur` by hand on the tree of ab00127); the clean-clone run of f7654c3 gave -41.5 to -34.3 dBc, worst at ff, two corners outside (`signoff/pending`, frac_spur_ss) | model, RTL |
| jitter, jitter_stretch: `jitter_ps` (ps rms, estimate) | 1.008 | 1.135 | 1.075 | at most 2 (1.5 stretch) | blocks: noise budget, worst of three points, with the track's line of 0.54, 0.66 and 0.43 | model estimate from the schematic's .noise and impulse sensitivity |
| track_step_ps (ps, own row) | 3.46 | 3.15 | 3.58 | at most 5 | blocks: linear loop, one DAC step through the track filter at the section's steepest gain (93.4, 88.7, 92.1 MHz/V) | model, from the schematic's block runs and track cell |
| quad_error: `quad_err_deg` (deg, 3-sigma of 30 mismatch samples) | 1.97 | 2.72 | 1.32 | at most 3 | quad: vcobuf, div2q, four qbuf and loads, 2.40 and 2.50 GHz | schematic |
| duty: `duty_pct` (%, 3-sigma end) | 50.94 | 50.70 | 51.45 | 48 to 52 | quad; the lowest 3-sigma end is 48.76 | schematic |
| loopgain_bandwidth (MHz, own row) | 0.370 | 0.346 | 0.396 | 0.25 to 0.7 | loopgain: linear loop at 2.45 GHz, Kvco 50 MHz/V | model, from the schematic's pump and filter |
| loopgain_margin (deg, own row) | 55.2 | 53.9 | 55.0 | at least 45 | loopgain | model, from the schematic's pump and filter |
| logic_bench: `failures` | 0 | | | 0, no corners | logic bench, 27 cases on every parameter set, none missed | model |
| logic_reset: `unknown_outputs` | 0 | | | 0, no corners | reset test (Icarus) | RTL |

The bands that the logic picked in the models' cold starts at 2.40, 2.45 and 2.50 GHz were 9, 7 and
5 at tt, 3, 2 and 0 at ss and 15, 13 and 10 at ff (the blocks bench's log). Cold start is 2.4 to 4.0 us longer than in the run of 37033e8 because the search now waits until the track's hold has been on for 5.5 us, so that vtrk is at mid-code before it counts (`doc/logic.rst`, Sequences). The loop bench's transistor deck now starts from the bank's settled bias, and its open deck drifts 0.015, 0.027 and 0.003 MHz over its first 100 ns at tt, ss and ff (`doc/loop.rst`). Since the run of 2e449ec, vcobuf grew for the quadrature error at ss
(`doc/blocks.rst`, Quad bench), which lowered the bands, and the crossing runs mended the bias cell's
start-up and moved the filter's sampling switch to lvt devices (`doc/crossings.rst`). The loop
bench's presets moved with the bands, and model_undershoot, which missed at every corner in that run
(33.2, 42.9 and 20.9%), missed at ff alone in the run of 4bf6636 (20.10%). With the filter fitted to
the loop's own pulses and the oscillator to a vtune step it is met at every corner (`doc/model.rst`,
Agreement). The jitter figure is an
estimate: the linear loop model shapes the noise of `.noise` runs and of the oscillator's impulse
sensitivity on the schematics, with 0.4 ps carried for the feedback divider, the detector and the
reference's buffer, which have no noise run yet (`doc/noise.rst`).

The planted fault `pfd_lead_label` (the flip-flop that flags a leading fb wired to the wrong delayed
signal) is caught by flag_lead, `logic_no_settle_hold` (a kept-band commit that no longer holds
loss-of-lock counting off) by the logic bench, and `lpf_r1_decimal` (R1 drawn 2.65 um long in place of
26.5 um) by loopgain_margin. Every row that is not met, and every part of the specification not built
yet, is listed in `signoff/pending` with its reason: device_stress at ff, the noise allowance, the
crossing corners' misses and the flow among them. The real-number models (`rnm/`, `doc/model.rst`) are
fitted at each corner from block runs: the loop bench's own for its rows, the blocks bench's for the
loop's bandwidth, margin and cold start. The logic (`doc/logic.rst`) is proven by the logic bench,
whose loops close around those models on the parameter sets in `tests/cases/`. Its temperature
cases calibrate at one end of -40 to 125 C and run at the other, and the track takes up the band's
drift of 29 to 32 MHz so that vtune stays inside the track's window (`doc/logic.rst`).

The loop rows come from the loop bench in the specification's two-run form (`doc/loop.rst`). The
settling run has the oscillator and both dividers behavioural, fitted at the corner from the bench's
own block runs, and the detector, pump, filter and bias on transistors. The count, sign and power
rows come from one whole transistor deck of 1.0 us. Both start from the preset band and vtune with
ref 300 ps ahead at the detector, at N.F = 24.5 + 1234/65536 with the modulator running. The blocks
bench and its rows are described in `doc/blocks.rst` (section Blocks bench), the quad bench in
`doc/blocks.rst` (section Quad bench), the noise budget in `doc/noise.rst` and the loopgain bench in
`doc/loopgain.rst`. `make crossings` runs each block's shortest deck at four corners that take the
specification's pairings apart (slow and cold, fast and hot at low supply, passives against
transistors), outside CI; its results are in `doc/crossings.rst`.

## Using it

`make` netlists the schematics, builds the co-simulated modules and runs the typical closed loop,
printing its figures. `make test` is what CI runs: the unit tests of the measurement code, the
modulator and the logic's modules, then `signoff run signoff/hutch.toml`. `make cases` makes the
logic bench's parameter sets in `tests/cases/` again from the loop bench's block runs at tt, ss and
ff (about 12 minutes on 8 cores), and `python3 benches/logic.py` runs the logic bench by hand. `make loop-long` runs one whole transistor deck of
3.5 us a corner outside CI (2.0 us of settling, then the fraction step and 1.5 us more), at tt, ss
and ff side by side. `make track` runs the track cell's own bench at tt, ss and ff, and `make track-long` one unscaled temperature case of the logic bench (about 21 ms simulated, outside CI). `make plot-noise RUN=FOLDER` draws `doc/plots/phase_noise.png` from a blocks
run's folder.

The project needs these tools on PATH: ngspice 45 (with XSPICE and d_cosim), xschem, Icarus Verilog,
Python 3 with NumPy and pytest, and `signoff`, the sign-off command of this machine. `signoff` runs
the project's benches at the corners of the specification and judges every row. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list.

## Layout of the tree

| folder | contents |
|---|---|
| `xschem/` | leaf cells (coil, xcp, tankcap, vcobuf, div2q, qbuf, div23, pfd, cp, lpf, bias, vsense, track) |
| `spice/` | hand-written levels above the leaf cells, and in `spice/behav/` the views of the oscillator runs and the settling run |
| `rtl/` | the logic: `hutch_ctrl` and its modules, and the MASH 1-1 modulator |
| `rnm/` | the real-number models of the analog blocks |
| `benches/` | the loop, blocks, quad and loopgain benches, the noise runs and the crossing runs, with their block runs, block design decks, the co-simulation wrappers and their tests |
| `budget/` | the linear loop, the noise budget and the measurement code, with their tests |
| `tb/`, `tests/` | the logic's testbenches, test scripts, the logic bench's parameter sets (`tests/cases/`) and planted faults |
| `signoff/` | the locked limits, the sign-off configuration and the pending list |
| `doc/` | design review, design notes, failure notes and plots |

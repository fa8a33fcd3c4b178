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
 logic (rtl/hutch_ctrl.sv, 100 MHz): start-up sequencer, band search by fb counts, lock and loss of
 lock from the detector's wide-pulse flag, registers for N.F and a band override
```

## Results

Every figure names the run that made it and its source. "Schematic" means the transistor schematics
with junction areas and estimated wire loads. Nothing is drawn yet, and no figure comes from an
extracted layout.

Every figure below comes from the clean-clone `.ci/run` of commit 0b24cfd (`signoff run
signoff/hutch.toml`, which ended SIGNOFF OPEN; the whole `.ci/run` took 43 minutes on 8 cores), with
the control logic acting in every transistor run of the loop bench.

| row | tt | ss | ff | limit | run | source |
|---|---|---|---|---|---|---|
| lock_typical, lock: `lock_pe_ps` (ps) | 1.60 | 1.40 | 1.60 | at most 50 | settling run | schematic, oscillator and dividers behavioural |
| lock_offset (ps, own row) | 32.2 | 36.8 | 20.1 | at most 50 | settling run | schematic, oscillator and dividers behavioural |
| lock_count (own row) | 0 | 0 | 0 | 0 | transistor deck | schematic |
| lock_sign (own row) | 1 | 1 | 1 | 1 | transistor deck | schematic |
| power (mW) | 17.2 | 15.6 | 19.8 | at most 50 at tt | transistor deck | schematic |
| flag_lag, flag_lead (ns, own rows) | 1.6, 1.2 | 2.0, 1.6 | 1.3, 1.0 | at most 2.5 | flag deck | schematic |
| model_phase_step: `model_phase_err_pct` (%) | 6.08 | 1.71 | 8.20 | at most 20 | models against the transistor deck | model, schematic |
| model_freq_step: `model_freq_err_pct` (%) | 2.08 | 2.69 | 1.78 | at most 20 | models against the transistor deck | model, schematic |
| model_undershoot (%, own row, not met) | 33.4 | 43.5 | 20.2 | at most 20 | models against the settling run | model, schematic |
| logic_bench: `failures` | 0 | | | 0, no corners | logic bench, 28 cases (3 listed misses) | model |
| logic_reset: `unknown_outputs` | 0 | | | 0, no corners | reset test (Icarus) | RTL |

The planted fault `pfd_lead_label` (the flip-flop that flags a leading fb wired to the wrong delayed signal) is
caught by flag_lead, and `logic_no_settle_hold` (a kept-band commit that no longer holds loss-of-lock
counting off) by the logic bench. Every other row of the specification is listed in `signoff/pending`:
the blocks and quad benches and the flow are not in CI yet, and model_undershoot is not met. The
real-number models (`rnm/`, `doc/model.rst`) are fitted at each corner from the loop bench's block
runs. The logic (`doc/logic.rst`) is proven by the logic bench, whose loops close around those models
on the parameter sets in `tests/cases/`. Its three `cold_then_hot` cases are listed misses: the band
drifts 23 to 27 MHz from -40 to 125 C, more than the control window holds (`doc/failures.rst`).

The loop rows come from the loop bench in the specification's two-run form (`doc/loop.rst`). The
settling run has the oscillator and both dividers behavioural, fitted at the corner from the bench's
own block runs, and the detector, pump, filter and bias on transistors. The count, sign and power
rows come from one whole transistor deck of 1.0 us. Both start from the preset band and vtune with
ref 300 ps ahead at the detector, at N.F = 24.5 + 1234/65536 with the modulator running.

The rows not met yet, and the parts of the specification not built yet, are listed in
`signoff/pending` with their reasons. Block figures from the design runs are in `doc/blocks.rst`.

## Using it

`make` netlists the schematics, builds the co-simulated modules and runs the typical closed loop,
printing its figures. `make test` is what CI runs: the unit tests of the measurement code, the
modulator and the logic's modules, then `signoff run signoff/hutch.toml`. `make cases` makes the
logic bench's parameter sets in `tests/cases/` again from the loop bench's block runs at tt, ss and
ff (about 12 minutes on 8 cores), and `python3 benches/logic.py` runs the logic bench by hand. `make loop-long` runs one whole transistor deck of
3.5 us a corner outside CI (2.0 us of settling, then the fraction step and 1.5 us more), at tt, ss
and ff side by side.

The project needs these tools on PATH: ngspice 45 (with XSPICE and d_cosim), xschem, Icarus Verilog,
Python 3 with NumPy and pytest, and `signoff`, the sign-off command of this machine. `signoff` runs
the project's benches at the corners of the specification and judges every row. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list.

## Layout of the tree

| folder | contents |
|---|---|
| `xschem/` | leaf cells (coil, xcp, tankcap, vcobuf, div2q, qbuf, div23, pfd, cp, lpf, bias, vsense) |
| `spice/` | hand-written levels above the leaf cells, and in `spice/behav/` the views of the oscillator runs and the settling run |
| `rtl/` | the logic: `hutch_ctrl` and its modules, and the MASH 1-1 modulator |
| `rnm/` | the real-number models of the analog blocks |
| `benches/` | the loop bench with its block runs, block design decks, the co-simulation wrappers and their tests |
| `budget/` | the linear loop and the measurement code, with their tests |
| `tb/`, `tests/` | the logic's testbenches, test scripts, the logic bench's parameter sets (`tests/cases/`) and planted faults |
| `signoff/` | the locked limits, the sign-off configuration and the pending list |
| `doc/` | design review, design notes, failure notes and plots |

# Committed deck starts

`tt.json`, `ss.json` and `ff.json` are generated files: the loop bench (`benches/loop.py`) writes each
corner's preset into its run folder as `preset.json` (the band, the preset vtune, the band's f(vtune)
table, the bank's starting bias, vtune's move and the alignment's first fb edge), and `make presets`
copies them here with a `generated_by` line. Nothing here is edited by hand.

The loop bench starts its transistor deck at once from this file, while its own oscillator runs and
alignment run beside the deck. The deck that their preset writes must be the deck that ran, to the
character, or the bench fails and asks for `make presets`. So any change to a cell, a deck or the
bench's preset code is followed by a loop run at every corner and `make presets`.

The files here come from the clean-clone run of commit 86b34b0 (`signoff run`, schematic).

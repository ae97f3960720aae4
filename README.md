# kapode

kapode is a Python library of SKY130 layout primitives and the blocks of an
event-based imager tile built from them: the octopus pixel (integrate-and-fire
front end, two-stage NMOS-input comparator, in-pixel AER handshake with the
window gate), a 4x4 tile that abuts without gaps, and a greedy-arbiter AER
edge for 16 rows (and a 4-input edge for the tile). Every block uses
sky130_fd_pr 1.8 V devices at a 1.62 V supply, is drawn by the library with
`klayout.db` (gdstk is not used), has a SPICE schematic written apart from
its layout, and is signed off on its extracted netlist over corners and
mismatch. The pixel, the AER edges, the tile and its 8x8 abutment array are
drawn, and the tile is read through both edges by its handshake bench at
every corner; the races bench and the 60-sample handshake row are not built
yet.

## 1 Commands

These commands are used from the root of a clone.

| command     | what it does |
|-------------|--------------|
| `make`      | builds every schematic (`build/schematics/`), layout (`build/gds/`) and LEF view (`build/lef/`) from source |
| `make test` | runs the unit tests, the own checks, `signoff run signoff/octopus.toml` whole, and beside it, at the lowest priority, the sizing study again from its seed |
| `make size` | runs the comparator sizing study and rewrites `sizes/comparator.toml`, `sizes/bias.toml` and `doc/sizing.rst` |
| `make cint` | computes the pixel's integration capacitance from the sizes and the extracted layout, and rewrites `doc/cint.rst` |
| `make lines` | computes the row line ladders of 16 pixels from the extracted pixel, and rewrites `benches/row_line.inc` |
| `make character` | runs the pixel characterisation outside `make test` (rate sweep, dark rate, event aging, crossings, and the cases and rest check at the three corners and six crossings), and rewrites `doc/character.rst` and `doc/rate.svg` |
| `make edge` | runs the AER edge benches at the three corners and the six crossings, outside `make test`, on the schematic or with `EDGE_NETLIST=extracted` on the extracted edge, and prints the spans of the pattern decks' waits and the time-outs that they give |
| `make ladder` | runs the convergence ladder of the edge pattern's step control on the extracted edge at tt, ss_cold and ff_hot, outside `make test`, and rewrites `doc/ladder.rst`; `LADDER_RUNGS` names the rungs to run after the finest |
| `make handshake` | rewrites `benches/handshake.sp`, the tile's handshake deck, from the pattern table of its judge `benches/handshake.py` |
| `make handshake-ladder` | runs the convergence ladder of the handshake deck's step control on the extracted tile and edges at tt, ss_cold and ff_hot, outside `make test`, and rewrites its section of `doc/ladder.rst` |
| `make rc` | runs, outside `make test` at ss_cold, the 4-input edge's request-to-acknowledge bench with capacitance only and with resistance, and the edge pattern's two parts on the 16-input edge extracted with resistance, each `signoff sim` in its own folder under `build/rc` |

The own checks are these, each also run by `make test`.

| command              | what it checks |
|----------------------|----------------|
| `make check-guard`   | every matched primitive of the comparator sits in a closed, contacted guard ring |
| `make check-handcalc`| the comparator's hand equations against its AC bench at tt |
| `make check-rest`    | the pixel's event node rests at "no event" in DC at tt, ss, ff, sf and fs at 85 C, on the schematic and extracted |
| `make check-cases`   | the pixel's `grst`, clear, read and window cases at every corner, on the extracted netlist |
| `make check-cint`    | `doc/cint.rst` follows the sizes and the extracted layout |
| `make check-lines`   | `benches/row_line.inc` follows the extracted layout |
| `make check-handshake` | `benches/handshake.sp` follows its generator and the judge's pattern table |
| `make check-size`    | the sizing study gives the committed files again |

The sizing study is seeded and runs a fixed number of trials, so `make size`
gives the committed files exactly, and `make test` fails when it does not.

Every target that runs Python first makes the project's virtual environment
`.venv` in the clone (`python3 -m venv`, then `pip install -e ".[test]"`),
so on a fresh clone `make` and then `make test` need nothing installed
beforehand. `.ci/run` installs the system packages that it needs, calls
`make test` and prints `signoff/pending`.

## 2 Tools

The project needs these tools on `PATH`, with the sky130A kit under
`$PDK_ROOT`.

| tool      | use |
|-----------|-----|
| `signoff` | the sign-off: DRC, LVS, extraction, the specification over corners and mismatch, the faults |
| ngspice   | benches, driven by `signoff` |
| Magic, netgen, KLayout | DRC, extraction and LVS, driven by `signoff` |
| Python 3.11 or newer, with venv | generators, own checks and the sizing study; klayout, numpy, Optuna and pytest are installed into `.venv` |

Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends
in `SIGNOFF OPEN` has failures that all stand in `signoff/pending`, each with
its reason.

## 3 Layout

| path | content |
|------|---------|
| `kapode/` | tech and floorplan, layout primitives (`layout/`), cell generators (`cells/`), comparator sizing (`sizing/`), own checks (`checks/`) |
| `schematics/` | SPICE templates, one per cell, filled from `sizes/`; the AER tree, encoder and edges are written by `kapode/aer.py`, the tile and the array by `kapode/tile.py` |
| `sizes/` | device sizes tables |
| `benches/` | ngspice decks, the edge pattern's two parts and their judge, and the row line ladders |
| `signoff/` | sign-off configuration, copy of the locked limits, pending list |
| `doc/` | pixel, comparator, AER edge and tile datasheets, sizing report, design review, CI budget |
| `tests/` | unit tests, `cases/`, `fixtures/`, `faults/` |

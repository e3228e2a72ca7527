# ul12

ul12 is a 12-track standard-cell library for SKY130, designed for a 0.5 V
supply. It exists to show, in layout that can go to silicon, how
multiplexer-based full adders behave near threshold, compared with the kit's
sky130_fd_sc_hd__fa_1. Every cell is generated in Python from one geometry
core (`ulring`), which writes GDS, Magic .mag and LEF from the same list of
rectangles.

## Building and testing

You need the tools of the SKY130 flow on `PATH` (Magic, Netgen, KLayout,
ngspice, Icarus Verilog, Yosys, OpenSTA), the kit in `$PDK_ROOT`, and the `signoff` command.

```
make test
```

This sets up `.venv` with `python3` (set `PYTHON` to use another
interpreter), builds every view, extracts the cells, characterises them,
synthesises the netlist of the `synth_add` benches, routes the block,
proves the sign-off benches at half their step, runs pytest and runs
`signoff run signoff/ul12.toml`. `PDK_ROOT` defaults to `/opt/pdk` in the
Makefile, the tests and the benches alike, and a missing kit fails the run.

`make views` runs the generators alone (GDS, .mag and LEF into `build/`) in a
few seconds. Each .mag names its structure in `build/gds` by absolute path
(GDS_FILE, GDS_START and GDS_END), so Magic writes the template's implant and
lvtn bands as drawn. Rebuild the views after you move the repository.

`make lef` copies the built LEF over the committed `lef/` files after a layout
change, and `make sizing` reruns the ngspice benches that sized the logic cells (see
`doc/row_cell_sizing.rst`). `make gmin` sweeps gmin on the extracted
ul12_inv_1 and fails unless `signoff/ul12.toml` states the value that it
chooses (design review R3).

`make char` characterises the extracted cells at tt 25 C and ss -40 C, both
at 0.5 V, and writes `build/lib/ul12__tt_025C_0v50.lib` and
`build/lib/ul12__ss_n40C_0v50.lib`. Each input slew of each corner is an
ngspice session of its own, and `JOBS` of them (the number of cores by
default) run at a time. `make proof` then simulates a sample of arcs alone at
the characteriser's step and at half of it, and fails naming any delay or
transition that moves by more than 1 %. `make test` runs both before pytest,
and the sign-off compares the committed `lib/` files with the built ones.
After a change that moves the tables, run `make lib` to copy them over `lib/`
and then `python3 -m ulring.specify` to write the `specify` delays of
`verilog/ul12.v` from them. `make bench-char` runs every session one after
the other on one core and prints each corner's transients, time points and
times (see `doc/characterisation.rst`). `python3 -m ulring.arc` simulates
one arc of one cell in a deck of its own, which is how the tables are
checked by hand, and `python3 -m ulring.limits LIB` checks that every input's
max_transition and every output's max_capacitance reach the library's own
transitions and input capacitances.

`make synth-bench` runs `synth/ul12_synth.ys` on `add_const` of
`tests/cases/arith.v` and writes `build/synth/add_const.spice`, the netlist
that the `synth_add` benches simulate.

`make block` places and routes ul12_demo, a small block of every row cell
(`block/ul12_demo.v`), on ul12site with OpenROAD (`block/flow.tcl`), merges
the cells' GDS into `build/block/ul12_demo.gds` with KLayout and writes its
netlists after routing. It takes about 10 seconds, stops naming any cell
whose LEF macro or GDS is missing, and runs before the sign-off, whose
`routed` check and `block_add4` benches read it (see `doc/block.rst`).

`make muxfa` runs the ul12_muxfa_1 sizing benches at tt and ss on the chosen
widths and prints each rule's margin, and `make corners` runs them over five
process sections and three temperatures (see `doc/muxfa_sizing.rst`). The
extracted cell is held to the same rules by the sign-off benches `chain_a0`,
`chain_a1` and `restore` (see `doc/muxfa_chain.rst`). After you edit
`benches/chain/make_chain.py`, run it to write the chain decks again.

`make compare` runs each adder beside the kit's sky130_fd_sc_hd__fa_1 at tt
25 C and ss -40 C, both at 0.5 V: every arc at its slowest side state, 16-stage
carry chains, 64 random additions and the leakage of each input state. The kit's
cell runs as `signoff extract` extracts it from the kit's layout, which is the
reference, and as the kit's own netlist. `make kit` puts both into
`build/compare`. The run writes `benches/compare/results.txt` and the tables of
`doc/compare_fa.rst`, and it took 567 s on 8 cores for ul12_muxfa_1 with the
former deck settings; it has not been run with those of `doc/benches.rst`. The
sign-off runs the arcs and the additions at tt and ss as the benches
`compare_arcs_tt`, `compare_add_tt`, `compare_arcs_ss` and `compare_add_ss`.
After you edit the deck writer, run `benches/compare/compare.py write` to write
those four decks again.

Every bench that the sign-off judges integrates with gear, reltol 1e-3, trtol
0.15 and abstol 1e-16 from an option line of its own, and declares
`.param step_scale=1`, which scales its largest step and a grid of
breakpoints after each input edge (see `doc/benches.rst`). `make bench-proof`
runs each bench of `benches/proof.toml` through `signoff sim` at
`step_scale=1` and at `step_scale=0.5`, one call for each bench and corner on
two cores, and fails naming any listed figure that moves by more than 1 % of
its value at the half step, any 0/1 figure that changes, and any run that
gives no value or an unreadable one. A row that misses its bar is only noted,
because `signoff run` judges the rows. Each call's output is kept in
`build/bench_proof/BENCH.CORNER.txt`, and `build/bench_proof/moves.csv` holds
every move. `make test` runs it after the block and the kit and before
pytest and the sign-off.

## Using the library

ul12 is characterised and verified at 0.5 V in the tt 25 C and ss -40 C corners
only. ul12_muxfa_1 fails at the fs corner at every temperature, and carry
chains fail at 100 C, ul12_demo's 4-bit adder among them (see "Process
corners" in doc/muxfa_sizing.rst).

`verilog/ul12.v` holds the functional models with their `specify` delays.
Define `USE_POWER_PINS` for netlists that carry VPWR, VGND, VPB and VNB.

Yosys maps additions onto ul12_muxfa_1 with `synth/ul12_fa_map.v`, which
ripples the carry through CIN. From the project's root,

```
yosys -p "read_verilog DESIGN.v; hierarchy -top TOP; script synth/ul12_synth.ys"
```

writes `build/synth/ul12_netlist.v`. Every bit with a variable operand becomes
one adder, so an addition of a constant takes about twice the area that gates
would (`add_const` of `tests/cases/arith.v` through `synth/ul12_synth.ys`
gives 741 um2, and 366 um2 without its map line). The Liberty tables time one adder from
an ideal ramp, and a run of adders with each COUT on the next CIN behaves as
one RC line, so such runs are timed by the chain benches, which cover 16
adders. `python3 -m ulring.chains NETLIST.v` lists every longer run and
every carry loop, and exits 1 if it finds one.

The script gives every constant input pin a ul12_conb_1 of its own, and you
must keep that rule in any netlist that you edit or map by other means. A, B
and CIN of ul12_muxfa_1 are the sources of pass devices, so the adder's
keepers drive current back into whatever drives those pins, and the keepers
of several adders pull a shared tie off its rail until the adders give wrong
sums. The sign-off's `synth_add` benches hold the script to this on the
extracted cells (see `doc/synthesis.rst`).

## Sign-off

`signoff` is the project's sign-off tool and is required. Its last line is its
verdict, and only a last line of `SIGNOFF PASS` means that the library is
signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending` with its reason. The file `signoff/ul12.limits.toml` is the
specification's locked part and is never edited here.

## Cells

| cell | function | pins | sites | area (um2) |
|---|---|---|---|---|
| ul12_inv_1 | Y = !A | A, Y | 3 | 5.63 |
| ul12_buf_2 | X = A, double output drive | A, X | 5 | 9.38 |
| ul12_nand2_1 | Y = !(A & B) | A, B, Y | 3 | 5.63 |
| ul12_conb_1 | HI = 1, LO = 0 | HI, LO | 3 | 5.63 |
| ul12_diode_1 | antenna diode | DIODE | 2 | 3.75 |
| ul12_muxfa_1 | full adder of three multiplexers, SUM = A ^ B ^ CIN, COUT = majority of A, B, CIN | A, B, CIN, COUT, SUM | 25 | 46.92 |
| ul12_tap_1 | n-well tap to VPWR, substrate tap to VGND | | 1 | 1.88 |
| ul12_fill_1, ul12_fill_2 | filler | | 1, 2 | 1.88, 3.75 |

The areas are the `area_um2` figures of the lvs check.

Every cell also has VPWR, VGND, VPB and VNB, in that order after its signal
pins. Signal pins are on li1 at crossings of the 0.46 um by 0.34 um track
grid, and the rails are met1, 0.48 um wide, on the cell's top and bottom
edges.

The row template (height, site, rails, pin grid, wells, implants and the
tap distance) is `tech/ul12_template.toml`. Row cells carry no taps, so you
must place ul12_tap_1 in every row at most 2 x 14 um apart.

## Layout of the repository

| folder | contents |
|---|---|
| ulring/ | geometry core, writers, rule checker, cell generators, characteriser and netlist checks |
| tech/ | template, layer table, rule table and characterisation grids |
| cells/ | hand-written schematics |
| verilog/ | functional models with generated `specify` delays |
| synth/ | Yosys map and script for ul12 |
| lef/ | committed LEF, rebuilt and compared by sign-off |
| lib/ | committed Liberty, rebuilt and compared by sign-off |
| benches/ | ngspice benches for sizing, the design-review cases, the ul12_buf_2 ring, the characterisation settings and the comparison with the kit's fa_1 |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design notes |

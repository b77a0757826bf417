# taucap sampler

The sampling front end of a 10-bit, 500 kS/s SAR converter for a neural implant,
on IHP SG13G2 with the 3.3 V devices only (sg13_hv_nmos, sg13_hv_pmos, cap_cmim).
A bootstrapped input switch drives a cascoded binary-weighted capacitor DAC that
uses MSB-only junction-split switching. The project is a Python library of layout
primitives, written with klayout.db and gdstk, and the block `tc_frontend` that the
library lays out whole. So far the repository holds the primitives and their test cells
(the unit pair cell, a common-centroid test array, the guard ring in its ptap and
ntap forms, our own thick-oxide transistors, an nmos in an isolated p-well and a
matched switch pair), `tc_dac`, the full 1024-pair capacitor array with its
shielded routing, and `tc_topswitch`, the top plate switch. The input switch,
its bootstrap and the plate drivers are not drawn yet. `tc_frontend` is not built
yet, and `tc_dac` stands in for it under `signoff/frontend.toml`.

## Set-up

The machine needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`),
ngspice, Magic, Netgen, KLayout and Python 3.11. The project also needs the
sign-off command `signoff`, which judges the layouts, schematics and benches. Only
a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
every failing item is on `signoff/pending`.

```
python3 -m pip install -e ".[test]"
make            # every layout into build/gds and every schematic into build/netlist
make signoff    # signoff run on signoff/primitives.toml and signoff/frontend.toml
make test       # the tests
make check      # our layout check, LU.b script and finder of shapes drawn twice on every built cell
make sizing     # the hand sizing table
make tran       # transient weights of tc_dac at three corners against the .ac ones (outside CI)
make crossing   # transient levels of codes 512 and 768 against the SAR loop's (outside CI);
                # TOLERANCE=tight runs it at tenfold tighter reltol and vntol
make crossing-ideal  # the same with every reset nmos an ideal switch, a study (outside CI)
make reset-cap  # drain capacitance and off current of one reset nmos at tt (outside CI)
make mc500      # the linearity bench over 500 mismatch samples, table and histograms into doc/ (outside CI)
make reduce-check  # a shortened conversion on the full and the reduced tc_dac at tt, and the reduced conversion's time (outside CI)
```

`.ci/run` does all of this on a clean clone and prints `signoff/pending`. Every
package named in `pyproject.toml` is served by PyPI at the pinned version, so no
nearer package stands in for one.

## Layout

| Path | Contents |
|---|---|
| `taucap/tech.py` | SG13G2 layers, rules and device names, read from the kit |
| `taucap/sizing.py` | hand sizing of the front end |
| `taucap/primitives/` | `mos` (with its isolated-well form and the finger rows `mos_row`), `switch_pair`, `cap_unit`, `cap_array`, `guard_ring`, `shield_route`, the full array (`dac_pair`, `dac_placement`, `dac_search`, `dac_array`) and drawing helpers |
| `taucap/cells.py` | the signed-off test cells |
| `taucap/netlists.py` | writes the schematics in `netlist/` |
| `taucap/checks/rule_lub.py` | our LU.b check (N+ active within 20 um of a substrate tie) |
| `taucap/checks/shapes.py` | our finder of boxes and polygons drawn more than once on one layer of one cell |
| `taucap/checks/layout_check.py` | our check of closed guard rings, VSS below every TOP wire outside the pair and device cells and beside it outside the rings, a TOP label on every MIM cell, inner nodes kept in their pair cells, every substrate tie joined in metal to the VSS port's net and every isolated-well tie to a device in its well or to a port of its own |
| `taucap/analysis/` | post scripts and studies on the extracted cells (the switch pair's mismatch, weights, the junction-split SAR loop with its DNL, INL and SNDR, the Monte Carlo summary, wiring capacitance, top-plate parasitic, the transient crossing and its ideal-reset study, the reduced array for transient benches with its weight check and `make reduce-check`) |
| `taucap/extracted.py` | the top-plate parasitic of the extracted `tc_dac`, written by `taucap.analysis.top_parasitic` |
| `benches/` | ngspice decks with the kit's `.spiceinit` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest; `cases/` our inputs, `faults/` the planted bugs |
| `doc/` | design notes, the review table and the CI budget |

The schematics in `netlist/` are generated: after a change to the generator, run
`make netlists` and commit the result, since a test compares the two.

# transistorgrid

transistorgrid is a Python library that draws matched analog structures for the SKY130 thick-oxide devices (pfet_g5v0d10v5 and nfet_g5v0d10v5) with klayout.db. Every device, tap, contact and via is drawn from the SKY130 rules by the library itself. No kit cell or device layout is copied.

The library is proved on `dac10`, the analog core of a 10-bit current-steering DAC segmented as 6 thermometer bits and 4 binary bits. The LSB current is 1 uA, the full-scale current 1.023 mA, and the supply 3.3 V. Each of the 63 thermometer branches and 4 binary branches is a PMOS current source, a PMOS cascode and a PMOS switch pair. The core is signed off over corners and mismatch after extraction.

## 1. Commands

Both main commands do their own set-up on a fresh machine: they make the Python environment `build/venv`, which sees the system's klayout and numpy and installs pytest, and the library is imported from the project's root. The make targets and their run times on 2 cores are listed in the following table (doc/ci_budget.rst gives the measurements).

| Command | What it does | Time on 2 cores |
|---|---|---|
| `make dac10` | builds the GDS of every cell and runs DRC, LVS and extraction through `signoff` | about 1.5 min |
| `make test` | runs the unit tests, builds every layout from source and runs the whole sign-off, as CI does | about 31 min (31.1 min at commit a58a709) |
| `make unit` | the unit tests alone | about 1 min |
| `make gds` | the layouts alone, into `build/gds/` | 5 s |
| `make dac10-report` | the dac10 datasheet start, `doc/dac10.rst` (needs a `signoff run` first) | about 12 min on 6 cores |
| `make bias-report`, `make branch-report`, `make array-report` | the bias, binary branch and array reports | 1 to 5 min |
| `make sizing`, `make placement`, `make ci-budget` | the unit sizing study, the placement study and the core timing study | 1 to 2 min |
| `make sweep` | the array at 20 unit sizes (W 0.42 to 5 um, L 0.5 to 20 um), DRC and LVS of each, `doc/sizes.rst` | 6.6 min |
| `make mc N=40`, `make mc N=500` | the linearity bench on the extracted dac10 at every corner and at N mismatch samples at tt, with the yield of the dnl_yield and inl_yield rows and their intervals, `doc/linearity.rst` | 78 min on 6 cores at N=40 (ff and fs take about 40 min each), about 3.5 h on 8 cores at N=500 |
| `make signoff-full` | the whole sign-off with the linearity bench at every corner and on the 30 samples of the yield rows, and the W-cut fault on dnl_nominal (`signoff/dac10_full.toml`) | about 2 h on 6 cores (its specification rows took 75 min at commit 704c0d5) |

`make dac10` ends with `SIGNOFF PARTIAL`, because it runs DRC, LVS and extraction only. `make test` ends with the verdict of the whole run. `SIGNOFF PASS` means that every check passed and is the only verdict that signs the design off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`, so the design is not signed off yet. `SIGNOFF FAIL` means that a check failed that is not on that list. The list also names every row, cell, bench and fault of the plan that is not built yet: today the carry, fft and glitch benches, `make mc N=500`, and the whole of phase 2 (bandgap, bias mirror, decoder and latches). CI runs the linearity bench at tt only, as the bench `linearity_tt` with own rows at the locked bars, because one sweep of the extracted dac10 takes 3 to 4 minutes at tt and about 40 min at ff and fs. The corner rows dnl_nominal and inl_nominal and the yield rows dnl_yield and inl_yield are judged by `make signoff-full`, and in CI they stand on the list with the figures of its last run. The design is not released while they do.

To use the library from another folder, install it into a Python that has klayout, for example the project's own: `build/venv/bin/python -m pip install -e .` from the project's root, after which `import transistorgrid` works anywhere with that Python.

The layouts are written to `build/gds/`, and the sign-off logs and `report.json` to `build/signoff/dac10/`. Beside the dac10 cells, `make gds` builds the array at the two ends of the size sweep, `sweep_w0p42_l0p5` (W = 0.42 um, L = 0.5 um) and `sweep_w5_l20` (W = 5 um, L = 20 um), with `designs/sweep/sweep_cells.py`, and `signoff/dac10.toml` takes them through DRC, LVS and extraction against their netlists in `designs/sweep/`. `make sweep` builds all 20 sizes into `build/sweep/` and rewrites `doc/sizes.rst`. `make sizing` reruns the mismatch study that sets the M1 unit and rewrites `doc/sizing.rst` and `designs/dac10/unit.toml`. `make placement` rewrites `doc/placement.rst` and its picture, the gradient study of the array placement. `make array-report` runs the `weight` bench on the rc-extracted array at every corner and rewrites `doc/array.rst`, the report on branch weights, branch-net loads and the VDD grid. `make bias-report` runs the `headroom` and `startup` benches on the rc-extracted bias at every corner and rewrites `doc/bias.rst`, the report on saturation margins, supply tracking and start-up of `dac10_bias`. `make branch-report` runs one operating point of the bias, a thermometer branch and the four binary branches on their schematics at tt and rewrites `doc/branches.rst`, the branch-net offsets of the binary cells `sw_bit0` to `sw_bit3` and the weight errors that they cause. None of these studies is part of CI.

## 2. Tools

The project needs the following tools on the machine. CI installs any system package it uses that is missing.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, specification rows and faults |
| Magic, Netgen, KLayout, ngspice | run by `signoff` |
| SKY130 kit under `PDK_ROOT` | rules, models and tool set-up |
| Python 3 with klayout and numpy | the library; pytest is installed into `build/venv` |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/dac10.toml` means signed off. `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`, which also names every cell, bench and fault of the plan that is not built yet.

## 3. Library

A device is drawn as follows.

```python
from transistorgrid import Device

unit = Device('pfet_g5v0d10v5', w=1.0, l=6.0, fingers=4)
cell = unit.draw()
```

`w` is the width of one finger and `l` the gate length, both in um on the 5 nm grid. Sources and drains alternate, source first. The terminals D, G, S and B are pin shapes with labels. An unknown device, a kit that is not installed, a size below the kit minimum or outside its model bins, an off-grid value or a non-numeric value is refused with a `DeviceError`. A size must lie inside the bins of both model sets under `PDK_ROOT`: the typical-corner files of `libs.ref/sky130_fd_pr/spice` and the continuous models of `libs.tech/combined/continuous/models_fet.spice`, which the simulations load and whose L bins stop at 20.2 um. The error names the limit and the model set it comes from, and a missing or unreadable model file of either set is refused too. A device draws no body tap, and a wide device needs a tap strip on both sides, because with a single strip Magic flagged the latch-up rules LU.2 and LU.3 at W = 20 um.

The current-source array is placed as follows.

```python
from transistorgrid import CentroidArray, Device, GuardRing, Router

unit = Device('pfet_g5v0d10v5', w=1.005, l=6.03)
arr = CentroidArray(unit=unit, groups=[16]*63 + [1, 2, 4, 8], split=4, grid=(16, 16),
                    name="dac10_array")
arr.place().check_centroids()
GuardRing(arr, kind='ntap')
Router(arr).route()
arr.write_gds('build/gds/dac10_array.gds')
```

Each group of 16 units is split into four sites of 4 units at 90 degree rotations about the grid centre, and the binary groups share the four central sites. The groups are the branches in switching order, and their drain nets are labelled BR0 to BR66. `place()` surrounds the grid with a `DummyRing` of one site unless `dummy_ring=0` is given. `check_centroids()` returns the offset of every group from the grid centre, group by group, and its `str()` is a one-line summary (cell name, width, height, area, pins, and how many centroids are exact, within tolerance or off); it raises a `CentroidError` only with `strict=True`. `write_gds(path)` writes the placement report (`.place.json`) and then the layout, GDS2 for `.gds` and OASIS for `.oas`, and refuses any other extension, a path that is a folder and an array that is not routed (its layout would have no pins) unless `unrouted=True` is given; a write that fails leaves nothing behind. `spice()` and `write_spice(path)` give the SPICE subcircuit of exactly what was drawn, with the pins VDD, VBP and the groups in order; `designs/dac10/dac10_array.spice` is written by it. `summary()` and `repr()` say what the array holds. A group list that does not fill the grid or is out of order (split groups first, then the bits in order), a group that cannot be split, a grid that is too small or not square, a group size that is not a whole number and a unit that is not a pfet are refused with an `ArrayError`.

`GuardRing` closes a ring of tap, implant, licon, li and met1 around the array, leaving room for the routing inside it. An `ntap` ring sits in the array nwell and is tied to VDD, and the cell ends at the nwell just outside it. A `ptap` ring is the substrate ring of an NMOS block, drawn outside the nwell and labelled VSS. The contacts of the ring and of the site taps stand at most 2 um apart, because every contact is a node of the rc extraction. The ring contacts run evenly from corner to corner, and the corner contacts of the upper and lower sides stand 40 nm in, so that the li reaches its li.5 enclosure past them. An unknown kind, an array that is not placed, a second ring or a ring added after routing is refused with an `ArrayError`.

`Router(arr).route()` wires each drain through two via cuts to a met2 jog and two via2 cuts to a met3 trunk of its branch in that column. The trunks run down out of the sites into a channel of one met2 track a branch, and each track drops on met3 to its pin on the lower edge, BR0 to BR66 from left to right. Every branch wire is 0.34 um wide, and all of it lies over the array nwell. VBP reaches every active gate through a met2 line a row and a met3 spine to its pin at the lower left corner. Every site has a via stack from its VDD strap to a met4 grid of one strap a row and one a column gap, with spines and VDD pins on the left and right sides. A short unit leaves a site too narrow for the trunks of its column (at L = 0.5 um a site is 3.4 um wide, three lanes for fifteen branches), so the first `GuardRing` or `Router` on a placed array widens the site pitch to the smallest at which every column has its lanes and the channel its pin lanes. The extra width lies between each site and its left neighbour, dummies included, and the placement report gives the pitch used. `arr.widen(pitch)` does the same by hand, before the ring. An array that is not placed or a second routing is refused with a `RouteError`, and a column that lacks lanes once a ring is drawn is refused with the counts and the smallest site pitch that fits.

`python -m transistorgrid.gradient GDS` extracts the pfet gates of a GDS and the nets at their terminals through every contact and metal up to met4, named by the met3 and met4 pins of the top cell. It rebuilds every branch from the units whose drains reach its pin BR0 to BR66, so the met1 labels on the drain pads do not count. It refuses a GDS older than its placement report, another GDS than the one the report was written with, a branch whose units are not the placement's (the error names the branch), and a report whose units, grid or centre disagree with the drawing. It prints the worst INL under a linear gradient of 1 % across the grid at 12 angles (`gradient_inl_lsb`), and the same for a row-by-row fill of the same sites (`rowfill_inl_lsb`).

`python -m transistorgrid.rings_check GDS --cell NAME` judges the two rings of a drawn array from the same extraction and prints `guard_ring_ok` and `dummy_ring_ok`, each 1 or 0, with the reason for every 0. The VDD net is the one net under the VDD pins, so pins on separate nets, or a VDD net that also carries another pin, give 0 for both. The guard ring passes when its tap, li and met1 each close around every gate at no less than the layer's least width, its licon and mcon cuts run all the way round the ring with no two neighbours more than 2 um apart, the tap is wholly nsdm inside the nwell of the gates, the nwell reaches at most 0.33 um (difftap.19) past the ring, and the tap reaches the VDD net through metal. The well is not taken as a wire. The dummy ring passes when every site of the ring one site outside the grid holds the gates of an active site, at the same places and of the same W, L and outline, with gate, source and drain on the VDD net, and matches an active site on diff, tap, poly, licon, li, nsdm, psdm and npc, which also fixes its orientation. A missing, unreadable or stale GDS, a missing cell, a needed layer that holds nothing, a pin label that lies on no metal of its own, or a placement report that does not fit the drawing is an error with exit status 1. Both commands take `--after FILE ...`, the build inputs that the GDS must be newer than (a folder stands for the files directly in it, because `__pycache__` is rewritten on every import), and `--netlist`, an extracted netlist that must hold the same devices.

A precision poly resistor for the bias is drawn as follows.

```python
from transistorgrid import PolyResistor

bias = PolyResistor(w=0.35, l=27.0, segments=10)
cell = bias.draw()
```

It is the kit's `sky130_fd_pr__res_xhigh_po` of 2 kohm/sq, drawn as `segments` straight bodies of `w` by `l` um that stand 0.48 um apart (poly.9) and are joined alternately at their top and bottom heads by li, so that Magic extracts `segments` resistors in series. `l` is the length of the poly.res marker between the contact slots of the two heads, which is the l that Magic extracts and the schematic gives. A and B are met1 pins on the two free heads. With `well=True`, the default, the resistor lies in an nwell under hvi, which keeps the HV nwell rules of the thick-oxide devices beside it, and an ntap strip above the top heads ties the well to the met1 pin W, the third terminal of every segment. `place(target, x, y)` copies it flat and returns the pin boxes. `resistance()` gives the A to B figure from the kit model's equations, 1.989 Mohm for the example, and `spice_lines(name, a, b, body)` gives the schematic, one `sky130_fd_pr__res_xhigh_po_0p35` with its `l=` for each segment. The example is 8.88 um by 32.635 um. A width for which the kit has no subcircuit (0.35, 0.69, 1.41, 2.85 and 5.73 um), an `l` off the grid or below 0.51 um, a segment count that is not a whole number of 1 or more, and an unknown kind are refused with a `ResistorError`. The kit's own shortest l of 0.50 um is refused because Magic flags its body as narrower than 0.35 um (P+ poly.1a).

A current mirror is drawn as follows.

```python
from transistorgrid import Device, Mirror

mirror = Mirror(unit=Device('pfet_g5v0d10v5', w=1.005, l=6.03), ratio=(16, 8), rows=2, diode=0)
cell = mirror.draw()
```

Side k of the mirror gets `ratio[k]` units, each a copy of the unit's W, L and fingers, drawn source first in its own diffusion and all in one orientation. The gates join on G, the sources on S and the drains of side k on Dk. `diode=k` joins the drains of side k to G, and the cell then has no Dk port, because LVS fails two ports on one net. With `interdigitate` (the default) the two halves of a row mirror each other, so each side's centroid is as central as its count allows: (1, 4) gives B B A B B. `rows` folds the units into that many rows, the upper ones reversed so that they put back what a lower row leaves off centre. `common_centroid=True` draws the rows in pairs, each upper row the point mirror of a lower one; a ratio with an odd entry is then doubled, so (1, 2) draws 2 and 4 units. Every row has a dummy at both ends with gate, drain and source on S, and a tap strip on S along both long sides: ntap in one nwell for a pfet, ptap on the substrate for an nfet, so the body is S. The wiring is met1 and met2 with two cuts at every via. The met2 lines of G and the drains run the length of every row at a pitch of 0.42 um, or of `line_pitch` um where the capacitance between them matters (the bias uses 1.5 um, because a drain net that follows VSS must not pick up the ripple of a gate net that follows VDD). The pins are met1, S on a spine at the left and G and the drains on trunks at the right, and the lower left corner of the cell is its origin. `place(target, x, y)` copies the shapes flat, without labels, and returns the pin boxes in the target. `units` lists (side, row, x) for every unit, with side None for a dummy, and `centroids()` gives each side's offset from the centre of the grid of units. A ratio entry that is not a whole number of 1 or more, fewer than two sides, a unit that is not a `Device`, a diode that names no side, fewer than one row or more rows than units, an odd number of rows above one for a common centroid, and a unit too narrow for two contacts in a drain stripe (w below 0.63 um) are refused with a `MirrorError`.

The unit size comes from `transistorgrid.sizing`, which fits the Pelgrom coefficients to Monte Carlo runs of single devices and finds the largest unit spread at which the 30-sample yield rows pass with a probability of 0.99. `transistorgrid.linearity` gives the INL and DNL of the 6+4 DAC from its 67 branch weights.

`transistorgrid/ngspice.py` runs the ngspice of the bench scripts, in batch on one thread, and reads what it prints: SPICE numbers, `name = value` and `RAW name value` lines and `wrdata` tables, each value finite and printed once, with a failure that names the file and line. It is the project's own code rather than spicelib, because the benches read these printed lines and tables from ngspice's batch log and not binary raw files, which are the part spicelib serves. `benches/core_timing.py` keeps its own runs, because its timings were taken under `ngbehavior=hsa`.

The bias cell `dac10_bias` is drawn in `designs/dac10/build.py` from these primitives: a `Mirror` of M1 units (16 for the IREF diode, 8 for the source of the VBC stack), an nfet `Mirror` that sinks the stack current, a `PolyResistor` of 2 Mohm from IREF to VBP, the two stack devices and MOS capacitors that decouple VBP (24 of 10 x 10 um) and VBC (100) to VDD. Its nets reach a channel of met3 trunks on the left, where VBC, VBP and IREF are labelled, and VDD a met1 spine on the right. The `headroom` bench runs one thermometer branch from it and prints the smallest saturation margin of M1, the cascode and the on switch from replica devices at the node voltages of the extracted block (`benches/headroom.py`), and the `startup` bench ramps VDD from 0 V, with the gates of the rest of the array on VBP, and prints when VBP, VBC and the branch current settle within 1 % (`benches/startup.py`). The rows of the project's own hold the smallest margin at 0.1 V or more at every corner, 3.0 and 3.6 V and -40 and 125 C (`branch_margin`), the bias current at 50 uA or less (`bias_current`), VBC within 1.5 % of the VDD ripple at 1 MHz (`vbc_tracking`) and the settling within 300 us at ss and ff (`bias_start`). Both post scripts fail on a missing or garbled ngspice output.

The cascode of every branch has L = 1 um, two fingers of W = 4 um in `sw_cell`. The binary branches have their own cells `sw_bit0` to `sw_bit3`, whose cascode and switch pair run at the current density of `sw_cell`, with a longer L where W would fall below 0.42 um. `designs/dac10/top_netlist.py` writes the schematic of the whole core, `dac10.spice`, with the ports VDD, VSS, IREF, IOUTP, IOUTN, SWP0 to SWP66 and SWN0 to SWN66. The `dc` bench (`benches/dc.sp`, written by `benches/dc_deck.py`) steers every branch to IOUTP and prints the full-scale current, the supply current and the smallest saturation margin of all 67 branches from replica devices (`benches/dc.py`). Its supply node is `vsup` rather than `vdd`, because ngspice read the later `vdd` nodes of the long instance line as the parameter `{vdd}` that signoff defines. The rows `full_scale`, `supply_current` and `dc_margin` run on the rc extraction of `dac10`. The `psrr` bench (`benches/psrr.sp`, written by `benches/psrr_deck.py`) puts 1 V of AC on VDD and on every high switch gate and prints the rejection of the IOUTP ripple against full scale at 1 MHz (`benches/psrr.py`), which fails on a zero or missing AC result. The row `psrr_temp` of the project's own holds the same figure at -40 and 125 C.

`SwitchRegion` (`transistorgrid/region.py`) places one cascode and switch cell a branch below the branch pins of an array, in two rows of columns, branch 2c above 2c + 1 in column c. Every cell is drawn cascode up, from a `BranchCell` view that finds its VDD pin on met1 and its VBC, BR, SWP, SWN, IOUTP and IOUTN pins on met2. `fanout(starts, ends)` routes the branch nets from the pins to the columns in a channel of met2 tracks over a met1 VDD plane, filling the tracks from the top by the left-edge rule under the constraint that a net entering above another's exit passes above it. The lower row's branch nets run down the gap beside their column over a met1 VDD shield, each row's outputs run on two met2 trunks over a met1 VSS shield and join at the right end, VBC runs on one met2 line a row, and the gate lines run down on met3 to ports on the lower edge. A `TapRing` of kind `ptap` closes around it. Every branch and gate wire is 0.34 um wide. Branch pins out of order, cell and pin counts that differ, a cell pin missing or on the wrong metal, a cell without nwell, a gap under the 2 um HV nwell spacing, nets closer than 1.1 um in the channel and a cycle of channel constraints are refused with a `RegionError`. `TapRing(cell, inner, kind)` draws the ring of `GuardRing` around any box.

`dac10` is built by `designs/dac10/build.py` from `dac10_array`, the switch region of `sw_cell` and `sw_bit0` to `sw_bit3` below it, and `dac10_bias` on its left, mirrored so that its trunks face the array. VDD enters on a met4 strap above the array that feeds both sides of its grid, and the other ports are on the lower edge. `make dac10-report` reads the values of the last `signoff run`, runs the dc, headroom and weight benches at tt and rewrites `doc/dac10.rst` and its picture, the datasheet start with the ports, floorplan, binary branch nets, dc figures at every corner and their checks, and the supply rejection at every corner with the path table at tt, the one-branch comparison and the sweep from 10 kHz to 100 MHz (`doc/dac10_psrr.png`, drawn with matplotlib, which the target installs into the venv). It takes about twelve minutes on 6 cores and is not part of CI. `benches/dac10_timing.py` times a 160 ns transient of `dac10` on its schematic and on its rc extraction, for the CI time budget.

## 4. Layout of the repository

The folders are listed in the following table.

| Folder | Contents |
|---|---|
| `transistorgrid/` | the library |
| `designs/dac10/` | layout build script, SPICE schematics of the cells (`dac10.spice` written by `top_netlist.py`) and the unit size |
| `designs/sweep/` | the array of dac10's groups at any unit size, and the netlists of the two ends of the size sweep that CI signs off |
| `benches/` | ngspice decks and studies |
| `signoff/` | `dac10.toml`, the locked `dac10.limits.toml` and `pending` |
| `doc/` | dac10 datasheet start, design review table, CI time budget, unit sizing report, placement study, array, bias and binary branch reports |
| `tests/` | unit tests, with `cases/`, `fixtures/` and `faults/` |

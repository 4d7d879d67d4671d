# Kit XOR: how close may a cell of ours come to a kit cell?

`signoff/xor_kit.sh OURS.gds` compares every cell of our GDS with every cell of every kit standard-cell library
on this machine and fails when one is **too similar**: an exact or renamed copy (in any of the four row
orientations), or a trace with small edits. Tests: `t30` (our library passes; the files read are the ones `find`
sees; nearest kit cell per cell), `t31` (copied, traced and damaged hd, hs and hdll cells are caught, the
threshold's limit cases, the threshold's reason).

## Kit set

Found on the machine, not typed in a list:

- `$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds`, required: without it the tool says `nokit`
  and exits 3. It is read first.
- every file named `sky130_fd_sc_*.gds` or `.gds.gz` (any case) under `$PDK_ROOT` and `$FLOW_HOME/platforms`,
  found by walking both folders (symbolic links followed, each real file once), in path order. A folder that
  cannot be searched (variable unset, not a folder) is a WARNING in the report, and t30 fails on it.
- every cell of each file is a kit cell, whatever its name (hd's `sky130_ef_sc_hd__decap_12` too). A cell whose
  name and core (all six layers, same coordinates) equal one already read is read once; a cell of the same name
  whose core differs is kept. Cells whose core is empty (fill) are dropped.

`xor_kit.sh OURS.gds KIT.gds ...` reads only the files given (a missing one is `nokit`, exit 3). The report opens
with one line per file read. On this machine today (`bash signoff/xor_kit.sh build/lib/lamx.gds`):

| kit file | cells | cores kept | empty | duplicates |
|---|---|---|---|---|
| kit#1 `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds` | 446 | 442 | 4 | 0 |
| kit#2 `$PDK_ROOT/sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds` | 334 | 330 | 4 | 0 |
| kit#3 `$PDK_ROOT/skywater-pdk/libraries/sky130_fd_sc_hd/latest/cells/dlxtn/sky130_fd_sc_hd__dlxtn_1.gds` | 1 | 0 | 0 | 1 |
| kit#4 `$FLOW_HOME/platforms/sky130hd/gds/sky130_fd_sc_hd.gds` (ORFS's copy of hd) | 437 | 4 | 4 | 429 |
| kit#5 `$FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds` | 390 | 386 | 4 | 0 |

1162 kit cores in all. ORFS's hd copy adds the four cells whose geometry differs from the kit's hd
(a2111oi_0, buf_16, clkdlybuf4s15_1, clkdlybuf4s18_1). Each row of the report names the file of its kit cell
(`kit#N`).

## Core

Six layers that carry a cell's layout: diff 65/20, poly 66/20, licon 66/44, li1 67/20, mcon 67/44, met1 68/20.
The rails are removed (li1/met1 shapes touching the top or bottom boundary edge or spanning the whole width, and
the mcons on them), so row height and rail style do not matter: a kit core traced into our 3.33 um row is compared
as it is, and an hd or hdll core (2.72 um row) and an hs core (3.33 um, our site) are compared alike.

## Measure

    D(ours, kit) = min over alignments of  sum_L area(ours_L XOR kit_L) / sum_L area(ours_L OR kit_L)

0 = identical, 1 = nothing in common. A layer weighs what it covers. Alignments: our core in R0, MX, MY, R180;
one corner of its diff+poly bbox or of its all-layer bbox put on the same corner of the kit core's (up to 8
anchors); each anchor offset by -0.01..+0.01 um in 0.005 um steps in x and y (25 shifts), so a bbox edge moved by
a 5-10 nm edit does not hide a copy. At most 800 alignments per pair; exact lower bounds (per-layer areas; the
triangle inequality of the symmetric difference for shifts) skip work without changing any result (our library:
1654 of 5810 pairs compared). Areas are integer dbu^2 from the shapes cut into rectangles; every reported pair is
recomputed with KLayout booleans and must agree to the dbu^2. Our library against the 1162 cores: about 12 s,
about half of it reading the five kit files (this machine, shared, under load).

A pair is too similar when **D < 0.25**.

## Why 0.25 (measured; t30/t31 re-measure the first two lines every run)

| what | D |
|---|---|
| kit cells copied or traced with at most one small edit (t31, 15 cells): hd xor2_1 / inv_1 / inv_1 MY traced; hs o21ai_1 R0, a21oi_1 MX, nand2_1 R180 renamed copies; hdll nor2_1, o21ai_1 MY traced; hd xor2_1 with one li1 shape grown 5 nm, core li1 moved 5 nm, whole core moved 5 nm, smallest li1 shape removed, one met1 strap 0.14 x 2.13 um added; hs xor2_1 with one li1 shape grown 5 nm; hdll xor2_1 whole core moved 5 nm | 0 ... 0.0283 (largest: the hd met1 strap; hs grown li1 0.0045) |
| our cells, nearest kit cell over all libraries (t30) | inv_1 vs hs inv_1 0.385; xorxnor2_1 vs hs clkbuf_4 0.516; mux2_1 vs hs o21ai_2 0.571; einv_1 vs hs a21oi_1 0.585; tap_1 vs hd tapvpwrvgnd_1 0.750; fill_1 has no core |
| kit cells against their nearest *other* cell of the same library (measured once, today, with `$PYTHON_EXE docs/xor_kit_siblings.py`: the tool's measure and kit set; galleries that place other cells left out) | hd (445 cells): min 0, 10 % 0.049, 25 % 0.141, median 0.253, 75 % 0.342, max 0.888, 50 % below 0.25. hdll (328): min 0.008, 10 % 0.121, 25 % 0.203, median 0.290, 75 % 0.372, max 0.888, 38 % below. hs (386): min 0.009, 10 % 0.305, 25 % 0.364, median 0.411, 75 % 0.463, max 0.886, 5 % below |

The threshold lies between the two first rows: a copy or trace must be changed over a quarter of the union of
its drawn area (nine times the largest edit above) to pass. Our nearest cell, the inverter (where the rules leave
little freedom), is 0.385 from hs inv_1, 1.5 times the threshold (against the hd file alone,
`xor_kit.sh build/lib/lamx.gds $HD_GDS --cells lamx__inv_1`, it is 0.506 from hd inv_1: the hs inverter is drawn
on our site height, so it is closer). The third row shows what 0.25 means for cells that were
derived from one another: half of the hd cells and 38 % of the hdll cells have a sibling below 0.25
(drive-strength and lpflow variants: hd and2_1 vs lpflow_inputiso0n_1 0, hdll sdfrtn_1 vs sdfrtp_1 0.008), hs
fewer (5 %: dlymetal6s2s_1 vs dlymetal6s4s_1 0.009). A cell of ours that close to a kit cell is a derivation of
it. Across libraries, too: hdll inv_1 is 0.249 from hd inv_1 (listed by t31 as a second hit of the hd inverter
traces), and hs nand2_1 is 0.248 from hs inv_2.

Limit cases (t31, built by `tests/cases/xor_kit/make_fake.py` from the kit GDS at run time, never committed): a
kit xor2_1 core traced into our frame plus one met1 rectangle over the core, its width found by bisection on the
0.005 um grid with the tool's own measure against every kit cell of every library. hd xor2_1: 1.355 um gives
D = 0.2495 (caught), 1.360 um gives D = 0.2502 (passes). hs xor2_1: 1.530 um gives D = 0.2497 (caught), 1.535 um
gives D = 0.2503 (passes).

## Run time

`bash tests/run.sh t30` / `t31` on this 8-core machine, shared with other jobs (load about 9), before the kit set
grew (hd only) and now: t30 (one tool run on our library) 7 s, now 15 s; t31 (make_fake with two bisections, four
tool runs on the full set, one on the hs file alone) 17 s, now 53 s.

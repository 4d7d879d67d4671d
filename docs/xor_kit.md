# Kit XOR: how close may a cell of ours come to a kit cell?

`signoff/xor_kit.sh OURS.gds` compares every cell of our GDS with every `sky130_fd_sc_hd` cell and fails
when one is **too similar**: an exact copy, or a trace with small edits. Tests: `t30` (our library passes, nearest
kit cell per cell), `t31` (traced and damaged copies are caught, the threshold's limit cases, the threshold's reason).

## Core

Six layers that carry a cell's layout: diff 65/20, poly 66/20, licon 66/44, li1 67/20, mcon 67/44, met1 68/20.
The rails are removed (li1/met1 shapes touching the top or bottom boundary edge or spanning the whole width, and
the mcons on them), so row height and rail style do not matter: a kit core traced into our 3.33 um row is compared
as it is.

## Measure

    D(ours, kit) = min over alignments of  sum_L area(ours_L XOR kit_L) / sum_L area(ours_L OR kit_L)

0 = identical, 1 = nothing in common. A layer weighs what it covers. Alignments: our core in R0, MX, MY, R180;
one corner of its diff+poly bbox or of its all-layer bbox put on the same corner of the kit core's (up to 8
anchors); each anchor offset by -0.01..+0.01 um in 0.005 um steps in x and y (25 shifts), so a bbox edge moved by
a 5-10 nm edit does not hide a copy. At most 800 alignments per pair; exact lower bounds (per-layer areas; the
triangle inequality of the symmetric difference for shifts) skip work without changing any result. Areas are
integer dbu^2 from the shapes cut into rectangles; every reported pair is recomputed with KLayout booleans and must
agree to the dbu^2. Our library against the 442 hd cores: about 3 s.

A pair is too similar when **D < 0.25**.

## Why 0.25 (measured; t30/t31 re-measure the first two lines every run)

| what | D |
|---|---|
| traced copies with one small edit (t31): exact xor2_1 / inv_1 / inv_1 MY, one li1 shape grown 5 nm, core li1 moved 5 nm, whole core moved 5 nm, smallest li1 shape removed, one met1 strap 0.14 x 2.13 um added | 0 ... 0.028 (largest: the met1 strap) |
| our cells, nearest hd cell (t30) | inv_1 vs hd inv_1 0.510; tap_1 vs tapvpwrvgnd_1 0.750; xorxnor2_1 vs lpflow_decapkapwr_12 0.748; fill_1 has no core |
| hd cells against their nearest *other* hd cell (measured once, 442 cells) | min 0, 10 % 0.052, 25 % 0.146, median 0.254, 75 % 0.343, max 0.888 |

The threshold sits about half-way between the two first rows: a trace must be changed over a quarter of the
union of its drawn area (nine times the largest edit above) to pass, and our nearest cell (an inverter, where the
rules leave little freedom) is twice the threshold away. The third row shows what 0.25 means for cells that were
derived from one another: half of the hd cells have an hd sibling below 0.25 (drive-strength and lpflow variants,
e.g. nand2_1 vs inv_2 0.169, and2_1 vs lpflow_inputiso0n_1 0); a cell of ours that close to a kit cell is a
derivation of it.

Limit cases (t31, built by `tests/cases/xor_kit/make_fake.py` from the kit GDS at run time, never committed): the
kit xor2_1 core plus one met1 rectangle over the core, its width found by bisection on the 0.005 um grid with the
tool's own measure against every kit cell: 1.355 um gives D = 0.2495 (caught), 1.360 um gives D = 0.2502 (passes).

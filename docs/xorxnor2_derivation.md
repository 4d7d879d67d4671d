# lamx__xorxnor2_1: deriving the netlist from the text of Kandpal et al.

Source: Kandpal et al., "High-speed hybrid-logic full adder using high-performance 10-T XOR–XNOR cell",
IEEE TVLSI 28(6), 2020: `../shared/refs/002_1a503b99e8cc0aa9.txt` (copied to `docs/refs/` by `make refs`). Only the text survives. Fig. 3 (schematic),
Fig. 4 (RC models) and Table I (paths) are missing. The text file mixes up the two columns of the page, so each
quote below is a sentence put back together from its pieces. Symbols that were lost (fraction bars, ‖) are put
back and marked [ ].

Netlist checked: `cells/lamx__xorxnor2_1/lamx__xorxnor2_1.spice`. The paper's internal node X is `nx`.

```
XP1 XOR  B  A    VPB pfet     XN1 XNOR B  A    VNB nfet
XP2 XOR  A  B    VPB pfet     XN2 XNOR A  B    VNB nfet
XN3 XOR  nx A    VNB nfet     XP3 XNOR nx A    VPB pfet
XN4 XOR  A  nx   VNB nfet     XP4 XNOR A  nx   VPB pfet
XN5 nx   B  VGND VNB nfet     XP5 nx   B  VPWR VPB pfet        (d g s b)
```

## Sentences used

| id | sentence (quoted, put back together) |
|---|---|
| S1 | "It uses two pMOS (P1 and P2) and three nMOS (N3, N4, and N5) transistors at the XOR output side and two nMOS (N1 and N2) and three pMOS (P3, P4, and P5) at the XNOR output side." |
| S2 | "At the XOR side, P1 and P2 are connected in parallel as PTL, N4, and N5 as a restorer to provide a full swing output and N3 as feedback transistor." |
| S3 | "Similarly, at the XNOR output side N1 and N2 transistors are connected in parallel as PTL, P4, and P5 as a restorer to provide a full swing output and the P3 as a feedback transistor." |
| S4 | "This circuit provides full swing XOR–XNOR outputs simultaneously." |
| S5 | "A new XOR–XNOR circuit is proposed in this section, which generates the inverted input internally without using any external inverter." and "The proposed XOR–XNOR gate is symmetrical and NOT logic has been incorporated into it without using external NOT gate." |
| S6 | "For the input AB: “01,” the transistors P2, N1, and P4 turn on. Transistors P2 and N1 pass logic “1” and logic “0” at XOR and XNOR outputs, respectively, while transistor P4 turns on the transistor P3 to pass the weak logic “0” (-Vthp) at the XNOR output." |
| S7 | "Similarly, for the input AB: “10,” transistors P1, N2, and N4 turn on." (The rest of the paragraph is lost at the page break.) |
| E1 | (1) "C X = Cd N5 + Cg P3 + [Cd N4 / 2] + Cd P5 + Cg N3 + [Cd P4 / 2]" |
| E2 | (2) "C XOR = Cd P1 + Cd P2 + [Cd N4 / 2] + Cd N3", "where Cd and Cg represent the diffusion and gate capacitances, respectively." |
| S8 | "For input AB: “00,” there are two discharging paths as shown in Fig. 4(a). A discharging path through two pMOS transistors P1 and P2 will be faster as both the resistances for this input combination are in parallel. However, the output will not be discharge fully through this path. The other path through the transistor N3 will discharge the output fully. However, discharging through this path will start only after the charging of node X." |
| E3 | (3) "TXOR00 = R P5 C X + (R P1 [‖] R P2 [‖] R N3 )C XOR." and "In (3), R N3 may be considered as a variable resistor depending upon the charge dumped on node X." |
| E4 | "For input AB: “01,” only one charging path is available through transistor P2, as shown in Fig. 4(b)." (4) "TXOR01 = R P2 C XOR." |
| S9 | "For input AB: “10,” the output can be charged through transistor P1, however, there is a charging path for node X that" (the sentence stops here: the next page is missing from the file) |
| S10 | "The delay of the overall circuit can be minimized by finding the worst case delay paths and increasing the size of the transistors along these paths." |

## Device by device

Device terminals: a gate, and two diffusions that can swap roles ("source" below means the diffusion that is not
on the output or on X). A diffusion term `Cd` of a device in a node's capacitance means that one diffusion of
that device is on that node. A `Cg` term means that the device's gate is on that node.

**Node X.** E1 lists every device on X: diffusions of N5, P5 (full), N4, P4 (half), and gates of P3 and N3.
No other gate is on X, and no output drives a gate inside the cell (E2 has no Cg term).

**P5.** E1 puts a P5 diffusion on X. E3 puts `R P5 C X` first: at AB=00, X is charged through P5. At AB=00 both
inputs are 0, so P5's other diffusion must be at 1 there. That makes it VPWR. P5's gate is not X (there is no CgP5 in E1), so
it is A or B. It is an input because, by S5, the cell makes the inverted input itself. P5 is on at 00 either way. (Gate chosen below, with N5.)

**N5.** E1 puts a full N5 diffusion on X, and E2 has no N5 term, so the other diffusion is not on XOR. S2 makes N4
and N5 "a restorer to provide a full swing output". At AB=11, P1 and P2 are off (their gates are A and B; see below),
so only N4–N5 can pull XOR to a full 0. The far side of N5 must be 0 at AB=11, so it is VGND. N5 and P5 together
form the internal NOT of S5: X is the inverse of an input. Which input? At AB=10, N4 is on (S7) and joins
XOR to X (E1, E2). XOR must be 1 there, so X must not be 0 at AB=10. X = !A would be 0 at AB=10, which
leaves **X = !B**: the gates of N5 and P5 are B. S9 agrees: at AB=10 there is "a charging path for node X". X is
high and feeds XOR through N4.

**N4.** E1 and E2 each hold half of CdN4, so N4 lies between X and XOR. It is on at AB=10 (S7), where A=1 and B=0.
For an nMOS that makes the gate **A**.

**P1, P2.** S2: "in parallel as PTL" onto XOR (E2 has CdP1 and CdP2). S6: P2 is on at AB=01 and passes "1" to
XOR. The gate must be 0 at 01, so it is A, and the passed value must be 1, so the source is B. S7: P1 is on at
AB=10. Its gate must be 0 there, so it is B. It passes XOR=1, so its source is A. S8 agrees: at AB=00 both gates are 0, and both devices
pass the inputs' 0 (weakly) onto XOR, "in parallel". At AB=11 both are off.

**N3.** S2 calls it the "feedback transistor". Its gate is X (CgN3 in E1), and one diffusion is on XOR (CdN3 in E2).
S8 and E3: at AB=00 it discharges XOR fully once X has charged. Its far side must be 0 at AB=00, so it is VGND, A or B.
At AB=10, X = !B = 1, so N3 is on while XOR must be a full 1 (S4). Its far side must therefore be 1 at AB=10. VGND and
B (=0) both fail, which leaves **A**. (At 01 and 11, X=0 and N3 is off.) `char/sizing/check_damage.sh` moves N3's
source to VGND: XOR then settles at 0.38 V at AB=10, and the bench rejects it.

**N1, N2.** S3: parallel PTL onto XNOR. S6: N1 is on at AB=01 and passes "0". The gate must be 1 at 01, so it is B, and
the source must be 0, so it is A. S7: N2 is on at AB=10. The gate must be 1, so it is A, and it passes 0, so its source is B.

**P4.** S3 (the XNOR side of the restorer P4–P5) and E1 (half of CdP4 on X) put P4 between X and XNOR. It is the
mirror of N4. S6: P4 is on at AB=01. For a pMOS the gate must be 0 at 01, so it is **A**.

**P3.** S3 calls it the XNOR "feedback transistor", mirroring N3. Its gate is X (CgP3 in E1), and one diffusion is
on XNOR. S6: at AB=01 P3 passes "the weak logic 0 (-Vthp)" to XNOR. Its far side must be 0 at 01, so it is A or
VGND (B=1). At AB=11, X=0 turns P3 on while XNOR must be a full 1, which rules out VGND: **A**.

S6 says "P4 turns on the transistor P3". In this netlist, P4 at AB=01 joins X to XNOR. N1 pulls XNOR to 0, so P4
gives X a second path to 0 (X–P4–XNOR–N1–A) beside N5, and X=0 turns P3 on. The sentence therefore fits the
netlist. It does not contradict it.

## Conducting devices and node values

| AB | X | XOR | XNOR | on | off | paths to the outputs |
|---|---|---|---|---|---|---|
| 00 | 1 | 0 | 1 | P1 P2 N3 P4 P5 | N1 N2 N4 N5 P3 | XOR: P1‖P2 weak 0 from A/B, N3 full 0 from A (after X rises, E3). XNOR: P5–P4 full 1 |
| 01 | 0 | 1 | 0 | P2 N1 P3 P4 N5 | P1 N2 N3 N4 P5 | XOR: P2 full 1 from B (E4). XNOR: N1 full 0 from A, P3 weak 0 from A, P4 to X (=0) |
| 10 | 1 | 1 | 0 | P1 N2 N3 N4 P5 | P2 N1 P3 P4 N5 | XOR: P1 full 1 from A, N4 weak 1 from X, N3 weak 1 from A. XNOR: N2 full 0 from B |
| 11 | 0 | 0 | 1 | N1 N2 P3 N4 N5 | P1 P2 N3 P4 P5 | XOR: N4–N5 full 0. XNOR: N1‖N2 weak 1 from A/B, P3 full 1 from A |

The "on" sets for 01 and 10 include the paper's lists (S6: P2, N1, P4; S7: P1, N2, N4). In every row each output
has at least one full-swing path, and no path drives the opposite value, so there is no static fight.

## What the text does not fix, and how it was settled

- **Widths.** The text sets none. The paper's method (S10) starts from the unsized cell (all nfet 0.42, all pfet 0.84) and
  widens only the worst path: P4 and P5 end at 1.00 um. Sizing is in `docs/xorxnor2_sizing.md`; test t17 runs it again.
- **Gate input of the internal inverter N5/P5 (B rather than A).** No sentence names it. It follows from S7 with
  S4 (at AB=10, N4 is on and XOR=1, so X must be high) and is backed by S9.
- **Far side of N3 and P3 (A).** No sentence names it. It follows from full swing (S4) at AB=10 for N3 and at AB=11
  for P3, together with S8 and S6. B fails for both, and so do the rails.
- **The XNOR side as a whole.** The paper gives no C_XNOR or XNOR delay formula. P3 and P4 are placed by "Similarly"
  (S3), the mirror structure (S5 "symmetrical"), S6 and E1. N1 and N2 are placed by S6 and S7.
- **Which diffusion is drain and which is source** (pass devices are symmetric), and **bulks** (VNB/VPB, the kit
  standard-cell convention). These do not affect the function.
- **The "/2" on CdN4 and CdP4 in E1 and E2.** The text does not explain it. The sizing uses the formula as printed.
- **The AB=10 delay formula.** S9 is cut off, so T_XOR10 is derived in the sizing doc and is not quoted.

## ngspice check (full swing, all four input pairs)

Bench: `char/sizing/run.sh` (transient part), tt, 25 C, 1.8 V, the kit's combined models. A and B are driven through
lamx__inv_1 (n 0.65 / p 1.00), and each output carries 4 lamx__inv_1 inputs. The bench steps through all 12 ordered
transitions between the four states (00 01 00 10 00 11 01 10 01 11 10 11 00), 2 ns each. Each state is therefore
entered three times, from each of the other states. The levels of XOR, XNOR and X at the end of each state, for the
schematic as written and with diffusion capacitance, at both sizings, are the generated table "Logic levels" of
`docs/xorxnor2_sizing.md` (rewritten by every run; t17 fails when it differs). In every state each output is at the
rail its function gives and X follows !B; the bench fails when an output ends more than 1 % of VDD from its rail,
and a damaged netlist makes it fail (`char/sizing/check_damage.sh`).

Conclusion: the netlist agrees with every surviving sentence and with formulas (1) to (4); no contradiction was
found.

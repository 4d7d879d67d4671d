# parbus4: constraint spec

The routed proof block (parbus4.v: parity tree -> mux2 selectors -> tri-state bus; every logic cell), purely
combinational: every path runs from an input port to an output port within one period of a virtual clock.

This file is the single source of the block's constraints.  The flow applies it: `flow/block.sdc` (the block's
SDC_FILE) reads every row of the first table (a key missing, unknown, given twice or in another unit stops the flow)
and the platform's sign-off STA (`flow/platform/corners_sta.tcl`) reads the second.  `signoff/block_sta.sh` (run by
`make block-signoff` and tests/t40_block.sh) reads back what the flow applied, from the flow's own outputs, and
compares it with every row here; a copy of that read-back with one value one printed digit past a row, on either
side, must fail it.  Units: ns, pF (the Liberty's).

## Constraints

| key | value | unit | meaning |
|---|---|---|---|
| clock | vclk | - | virtual clock (no source pin: the block is combinational) |
| clock_period | 5.0 | ns | period of vclk (200 MHz) |
| input_delay | 0.5 | ns | every input changes this long after vclk (a tenth of the period for the logic before the block) |
| output_delay | 0.5 | ns | every output is needed this long before the next vclk (a tenth for the logic after it) |
| driving_cell | lamx__inv_1 | - | every input is driven by this cell: the library's restoring driver (it has no buffer) |
| driving_pin | Y | - | its output pin |
| driving_input_transition | 0.2 | ns | the driving cell's own input transition (rise and fall), inside its Liberty table (0.03 .. 1 ns) |
| output_load | 0.005 | pF | pin load on every output (a few gate inputs and a short wire outside the block) |
| derate_late | 1.05 | - | late (setup) derate of cell and net delays: 5 % for on-chip variation |
| derate_early | 0.95 | - | early (hold) derate of cell and net delays: 5 % |
| max_transition | 0.6 | ns | design limit on every pin's transition: 80 % of the Liberty's tightest (the XOR-XNOR inputs' max_transition, 0.75 ns when chosen, 17 Dec) |
| max_capacitance | 0.04 | pF | design limit on every net's load: 80 % of the largest load the Liberty characterises (its largest load index, 0.05 pF when chosen, 17 Dec) |
| max_fanout | 4 | - | design limit on every driver's fanout (the library's cells are all of drive 1) |

Why these values: the block's deepest path (an input inverter, the bitwise XOR-XNOR and its restoring inverter, the
difference's two-level parity tree with its inverters, a selector and a bus driver: nine cells) took about 2.8 ns
at the slow corner with its extracted parasitics when these values were chosen (17 Dec; t40 prints today's), so a 5 ns period with a tenth of it on each side leaves a margin
of about a fifth of the period at the slow corner; the limits sit inside
the Liberty's own (STA holds the tighter of the design's and the Liberty pin's), so no transition or load of the
routed block is read off the edge of a characterised table.  The figures the sign-off STA measures are printed by
every CI run (tests/t40_block.sh, RESULT timing lines) and written to build/signoff/block_sta/parbus4/timing.md.

## Corners: Liberty and wire RC

The sign-off STA times every row of `char/corners.txt` (the flow's CORNERS); each reads only its own Liberty and
its own parasitics, the routed block extracted by OpenRCX with the kit's rule set named in the `rc` column
(`$PDK_ROOT/$PDK/libs.tech/openlane/rules.openrcx.$PDK.<rc>.calibre`).  Pairing: slow devices with the largest
wire RC, typical devices with the nominal (as OpenLane's sky130 sign-off corners max_ss, nom_tt).  A corner of
`char/corners.txt` without a row here stops the sign-off STA.  Placement and global routing estimate wires with
the platform's single setRC (sky130hs's layer RC) at every corner; here those estimates steer nothing (no repair,
no timing-driven placement: the library has no buffer) and no figure below is taken from them.  The flow's own final
report extracts once (RCX_RULES, every corner); the sign-off STA then writes that report (reports/6_finish.rpt)
again with each corner's own parasitics.

| corner | liberty | rc | meaning |
|---|---|---|---|
| tt_025C_1v80 | lamx__tt_025C_1v80 | nom | typical devices, 25 C, 1.80 V; nominal wire RC |
| ss_100C_1v60 | lamx__ss_100C_1v60 | max | slow devices, 100 C, 1.60 V; largest wire RC |

## Requirements on the routed block

Checked by `signoff/block_sta.sh` on the sign-off STA of every corner above (read back like the rest).

| requirement | value | unit | meaning |
|---|---|---|---|
| min_setup_slack | 0.0 | ns | the worst setup slack at every corner is at least this |
| min_hold_slack | 0.0 | ns | the worst hold slack at every corner is at least this |
| limit_violations | 0 | - | max transition, capacitance and fanout violators at every corner, at most |

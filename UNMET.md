# Figures not yet met

One row per figure. `.ci/run` prints this list on every run; no release is tagged while it holds a row.

| figure | required | measured | where |
|---|---|---|---|
| buffer and tie cells for the flow's repair steps | >= 1 buffer and 1 tie cell, so the resizer can repair timing, fanout and ties | 0 of each in the library; the platform sets SKIP_REPAIR_TIE_FANOUT, SKIP_CTS_REPAIR_TIMING, SKIP_INCREMENTAL_REPAIR and replaces the resizer's repairs with a notice (flow/platform/build_platform.sh); blocks are handed in as written netlists | next cells: lamx__buf_*, lamx__conb_1 |
| real-path STA/SPICE delay | 0.95..1.20 | 0.927..1.411 | signoff/chains: lamx__xorxnor2_1 tt_025C_1v80 A.* |
| real-path STA/SPICE transition | 0.90..1.50 | 0.834..0.891 | signoff/chains: lamx__xorxnor2_1 tt_025C_1v80 A.* |
| real-path STA/SPICE delay | 0.95..1.20 | 0.930..1.691 | signoff/chains: lamx__xorxnor2_1 tt_025C_1v80 B.* |
| real-path STA/SPICE transition | 0.90..1.50 | 0.809..0.899 | signoff/chains: lamx__xorxnor2_1 tt_025C_1v80 B.* |
| real-path STA/SPICE delay | 0.95..1.20 | 0.726..9.180 | signoff/chains: lamx__xorxnor2_1 tt_025C_1v80 casc4.* |
| real-path STA/SPICE transition | 0.90..1.50 | 0.506..1.666 | signoff/chains: lamx__xorxnor2_1 tt_025C_1v80 casc4.* |
| real-path STA/SPICE delay | 0.95..1.20 | 0.903..1.418 | signoff/chains: lamx__xorxnor2_1 ss_100C_1v60 A.* |
| real-path STA/SPICE transition | 0.90..1.50 | 0.808..0.900 | signoff/chains: lamx__xorxnor2_1 ss_100C_1v60 A.* |
| real-path STA/SPICE delay | 0.95..1.20 | 0.893..1.635 | signoff/chains: lamx__xorxnor2_1 ss_100C_1v60 B.* |
| real-path STA/SPICE transition | 0.90..1.50 | 0.785..1.663 | signoff/chains: lamx__xorxnor2_1 ss_100C_1v60 B.* |
| real-path STA/SPICE delay | 0.95..1.20 | 0.757..1.492 | signoff/chains: lamx__xorxnor2_1 ss_100C_1v60 casc4.* |
| real-path STA/SPICE transition | 0.90..1.50 | 0.567..1.572 | signoff/chains: lamx__xorxnor2_1 ss_100C_1v60 casc4.* |

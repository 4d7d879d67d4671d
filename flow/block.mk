# flow/block.mk -- Makefile fragment for the place-and-route blocks (include from the top Makefile).
#   make block BLOCK=parbus4          flow only  -> build/flow/parbus4/{parbus4.gds,.def,.odb,_pwr.v,_handed.v}
#   make block-signoff BLOCK=parbus4  flow + kept instances + wires + DRC (Magic, KLayout) + LVS (flow's and
#                                     handed-in netlist) + sign-off STA read back against the block's spec
#                                     (flow/blocks/parbus4/constraints.md) + damage tests
#   make block-checks BLOCK=parbus4   the checks on an existing flow result
BLOCK ?= parbus4
.PHONY: block block-signoff block-checks
block:
	bash flow/run_block.sh $(BLOCK)
block-signoff:
	bash signoff/block_all.sh $(BLOCK)
block-checks:
	LAMX_REUSE_FLOW=1 bash signoff/block_all.sh $(BLOCK)

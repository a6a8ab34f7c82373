.PHONY: flow

# kg_ctrl through the stock flow into build/flow/work
flow:
	flow/run.sh build/flow/work

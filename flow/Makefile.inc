.PHONY: flow flow-place flow-test

# both tops through the stock flow and their figures, as bench flow runs them; the run goes to build/flow
flow:
	$(PYTHON) flow/run_flow.py --work build/flow

# one top through placement only, with its steps' times; FLOW_TOP=rx_logic by default
FLOW_TOP ?= rx_logic
flow-place:
	$(PYTHON) flow/run_flow.py --work build/flow-place --tops $(FLOW_TOP) --through place

flow-test:
	$(PYTHON) -m pytest -q tests/test_flow_reports.py tests/test_flow_bench.py

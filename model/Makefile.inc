MODEL_RUN := build/signoff/slice.sim.model/spec/model/tt_wire_1.0

.PHONY: model model-test model-params tb-params

# the model bench at tt, figures on the terminal
model:
	$(SIGNOFF) sim $(CONFIG) model --corner tt --at wire=1

model-test:
	$(PYTHON) -m pytest -q tests/test_model_eye.py tests/test_model_budget.py tests/test_model_lane.py \
		tests/test_model_characterise.py tests/test_model_slicer.py tests/test_sampling_instant.py \
		tests/test_model_tb_params.py

# regenerate the committed typical parameter set from a tt run
model-params: model
	cp $(MODEL_RUN)/model_params.json model/params/typical.json

# regenerate the logic testbench's committed parameter sets at each corner with wire = 1 (bench tb_params)
TB_PARAMS_RUN = build/tb-params
tb-params:
	mkdir -p build
	for corner in tt ss ff; do \
	  $(SIGNOFF) sim $(CONFIG) tb_params --corner $$corner --at wire=1 --out $(TB_PARAMS_RUN)/$$corner \
	    > $(TB_PARAMS_RUN)-$$corner.log 2>&1 || exit 1; \
	  cp $$(find $(TB_PARAMS_RUN)/$$corner -name tb_params.txt | head -1) model/params/tb_$$corner.txt; \
	done

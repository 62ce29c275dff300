MODEL_RUN := build/signoff/slice.sim.model/spec/model/tt_wire_1.0

.PHONY: model model-test model-params

# the model bench at tt, figures on the terminal
model:
	$(SIGNOFF) sim $(CONFIG) model --corner tt --at wire=1

model-test:
	$(PYTHON) -m pytest -q tests/test_model_eye.py tests/test_model_budget.py tests/test_model_lane.py \
		tests/test_model_characterise.py tests/test_model_slicer.py tests/test_sampling_instant.py

# regenerate the committed typical parameter set from a tt run
model-params: model
	cp $(MODEL_RUN)/model_params.json model/params/typical.json

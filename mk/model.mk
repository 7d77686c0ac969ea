# real-number model and logic bench

.PHONY: model-tests logic

model-tests:
	$(PYTHON) -m pytest -q tests/test_rnm.py tests/test_model.py tests/test_model_logic_bench.py

# the logic bench as signoff runs it, into build/logic
logic:
	$(PYTHON) benches/logic/run.py

# model bench: block characterisation, fitted model, loop response and cold start at one corner

.PHONY: bench-model

bench-model:
	$(PYTHON) benches/model/run.py --corner $(CORNER)

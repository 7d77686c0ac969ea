# rates bench: the chain from the VCO to fb at 2.4, 2.8 and 3.2 GHz, at one corner

.PHONY: bench-rates rates-tests

bench-rates:
	$(PYTHON) benches/rates/run.py --corner $(CORNER)

rates-tests:
	$(PYTHON) -m pytest -q tests/test_rates.py

.PHONY: loop-model-compare

# the whole loop on transistors from a phase step against the real-number model, outside the sign-off;
# the result goes into doc/model-agreement.md
loop-model-compare:
	$(PYTHON) benches/loop/compare.py --corner $(CORNER) --doc doc/model-agreement.md

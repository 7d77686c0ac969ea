# Rouqa build and verification

PYTHON ?= python3
CORNER ?= tt
BENCHES := bias pfd chargepump vco calpath divider ilfd outbuf

.PHONY: setup test check signoff loop divbuf-vco-seeded plots benches $(addprefix bench-,$(BENCHES)) clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# measurement tests, then the whole sign-off run
test: check signoff

check:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/rouqa.toml

# closed loop on transistors at one corner, with its plot
loop:
	$(PYTHON) benches/loop/run.py --corner $(CORNER) --plot doc/lock_transient.png

# divider and buffers driven by a VCO cell that carries each sample's own offsets, outside CI; the figures
# go to build/divbuf_vco_seeded/$(CORNER).out
divbuf-vco-seeded:
	mkdir -p build/divbuf_vco_seeded
	$(PYTHON) benches/divbuf/run.py --corner $(CORNER) --seeded-vco --build build/divbuf_vco_seeded \
		> build/divbuf_vco_seeded/$(CORNER).out 2>&1; status=$$?; cat build/divbuf_vco_seeded/$(CORNER).out; \
		exit $$status

plots:
	$(PYTHON) scripts/plot_vco.py

.PHONY: vco-sweep vco-mismatch

# every VCO band over the whole control range, outside the sign-off, with its plot and record in doc/
vco-sweep:
	$(PYTHON) benches/vco/run.py --corner $(CORNER) --sweep --build build/vco_sweep
	$(PYTHON) scripts/plot_vco.py

# the VCO under its seeded mismatch samples, each landed at 6.4 GHz, outside the sign-off
vco-mismatch:
	$(PYTHON) benches/vco/run.py --corner $(CORNER) --mismatch --build build/vco_mismatch

benches: $(addprefix bench-,$(BENCHES))

$(addprefix bench-,$(BENCHES)): bench-%:
	$(PYTHON) benches/$*/run.py --corner $(CORNER)

clean:
	rm -rf build

# targets of the controller, the model and their benches
-include mk/*.mk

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

benches: $(addprefix bench-,$(BENCHES))

$(addprefix bench-,$(BENCHES)): bench-%:
	$(PYTHON) benches/$*/run.py --corner $(CORNER)

clean:
	rm -rf build

# leaf-block testbenches at the crossings of process, supply, temperature and passives, outside CI;
# each output goes to build/crossings/<crossing>/<block>.out

.PHONY: crossings crossing

CROSSING_BLOCKS ?= vco bias pfd divider calpath outbuf chargepump ilfd
CROSSING_AT ?= ss_cold ff_hot_low ss_rc_low ff_rc_high tt_cold tt_hot

crossings:
	$(PYTHON) scripts/crossings.py all --blocks $(CROSSING_BLOCKS) --at $(CROSSING_AT)

# one block at one crossing (or at tt, ss or ff with the same options)
crossing:
	$(PYTHON) scripts/crossings.py all --blocks $(BLOCK) --at $(CROSSING)

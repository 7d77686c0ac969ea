# Loop characterisation stopped with a 1e-24 s timestep

## Symptom

The characterisation deck (VCO and counter stand-ins with vctrl held, reference driver) stopped
at 3.75 ns with "Timestep too small ... trouble with node vrefsrc#branch", after a harmless edit
to the VCO stand-in.

## Cause

With vctrl held at v0 the stand-in VCO is exactly 16 times the reference, so a digital event of
the counter and a corner of the reference pulse fell on the same instant apart from rounding.
ngspice then tried to step between two breakpoints 1e-24 s apart.

## Fix

Both loop decks set `.option minbreak=1e-14`, which merges breakpoints closer than 10 fs.

## Run

`python3 benches/loop/behavioural.py --transistors --stop 20e-9` at tt.

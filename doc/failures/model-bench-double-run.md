# Every VCO and PFD deck of the model bench simulated twice

## Symptom

The model bench's VCO decks cost about 5 s for a deck of 1.8 ns, and their logs held two "Initial
Transient Solution" blocks and two sets of measurements, the second with some measures failed.

## Cause

The decks carry `.meas` lines and a `.tran` card, and their control block ended with `run`. With
`.meas` lines in the deck, `ngspice -b` runs the `.tran` once for the `run` command and again on its
own after the control block. The second run cost about three times the first. A deck without `.meas`
lines (the divider testbench) runs once.

## Fix

The control blocks of the model bench's decks hold only options, and ngspice runs each deck once. The
figures agree with those of the double runs to the printed digits, because the bench had read the
first run's measures. The other benches measure from their control blocks and were not affected.

## Run

`python3 benches/model/run.py --corner tt` at 47ad774 (372 CPU s) and at d46b31e (184 CPU s), with the
deck `vco/mid5` rerun alone without `run`: 1.3 s instead of 5.4 s, and the same `f1`.

# Model step run that never ended

## Symptom

A test of the real-number step testbench (`benches/loop/step_tb.sv`) with a start of 2.6 ns ran for
over ten minutes in vvp without printing anything, until it was stopped by hand.

## Cause

The testbench places the first ref edge START_PS ahead of the third fb edge after the divider
restart, with a delay of one fb period less the start. A start longer than the period made that delay
negative, and Icarus took it as a very long delay while the VCO kept the event queue busy. A divider
that never gives its two fb edges would have hung the run in the same way.

## Fix

The testbench stops with $fatal when the start is not within half a reference period (the pairing of
each ref edge with its nearest fb edge needs that anyway), and when the two fb edges have not come
within four reference periods of the restart. `benches/loop/model.py` checks the start before it
compiles anything.

## Run

`python3 -m pytest tests/test_loop_model.py`, before and after the fix.

# Cold start stuck with the band search reading X

## Symptom

The first cold start of the model bench never left band 8's count: `band` went X in the band search,
the VCO model ran at 0 Hz and the filter ran off to 1.6 V. The logic bench, on the same model and
controller, passed.

## Cause

The controller's fb counter resets its fb-domain flops on a falling edge of `rst_n` or on an fb edge
while `rst_n` is low. The testbench held `rst_n` at 0 from its declaration, which gives no edge, and fb
does not run during reset, so the count stayed X and every window count with it.

## Fix

The cold-start and temperature testbenches leave `rst_n` unknown at time 0 and drive it low at 10 ps,
as a power-on reset does.

## Run

`python3 benches/model/run.py --corner tt` on the merge of the model and controller branches, case
`corner_from0_rate2`, before and after the change.

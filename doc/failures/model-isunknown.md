# False unknown-control assertions in Icarus

`$isunknown` on a concatenation of the tops' control ports returned 1 in Icarus 13 for a few cycles while
every bit was 0 or 1 (seen in the divider testbench after msel changed), so the unknown-control assertion
failed runs that were clean. The tops and blocks now find X with an XOR reduction compared with `1'bx`,
which gave the right answer in the same run, and the runner's tests keep a case that drives an X band
and must fail.

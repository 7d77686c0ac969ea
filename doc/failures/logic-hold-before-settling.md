# Edge search with the VCO held before the filter has settled

Seen in the logic bench (`cold_3g2` and most model cases) against the controller of ctrl at dc83e41.

The controller declares reference lock after one 32-cycle window with an exact count and no slip edge,
about 160 ns after the loop closes through the calibration path. The filter zero's tail (R·C1 = 231 ns)
has not settled then: vctrl was 0.265 V and vc1 0.318 V. Hold stops the pump, the two nodes share their
charge through R, and the VCO moves to the weighted mean. It sat 2.0 % above 6.4 GHz during the edge
search, so the search found the window of the wrong frequency (codes 9 to 22 against 8 to 21) and the
run code one code high. With a narrow lock range (`narrow_lock`) the code found does not lock at the
target at all.

The fix belongs to the controller: hold only once the tail has settled. On a scratch copy, eight further
clean windows before hold (0.64 µs) brought every case to pass and added about 0.6 µs to the cold start.

The controller at 99f7630 carries the repair, and the logic bench passes every case with it.

# A steady slip passes the lock count

Seen in the logic bench (`band_gap`, `band_edges`) against the controller of ctrl at dc83e41.

The PFD sets slip at the end of every pulse wider than its threshold and clears it at the end of a
narrow pulse, so slip stays high while the loop slips steadily and rises again only once a beat period.
The controller counts rising edges of slip. With 6.4 GHz 0.7 % beyond the reach of the band in use, the
beat period is about 140 reference cycles, most 32-cycle windows see no rising edge, and the count reads
32 because a 0.7 % error is 0.2 counts a window. Reference lock is then declared on a band that cannot
reach the target, the other band is never tried, and the run step times out into cal_fail.

The fix belongs to the controller: read slip as a level on every reference cycle of the window (its
synchronised level together with the edge event). On a scratch copy with this and the settling fix,
both cases passed.

The controller at 99f7630 carries the repair, and the logic bench passes every case with it.

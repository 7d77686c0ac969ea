Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked from the
requirements and the plan alone. They worked concrete cases through it and reported only faults they could
show with a failing case. The table keeps each fault, its severity, the fix carried into the design and the
run that covers it. A case marked *open* has its fix in the plan but its covering run is not built yet, and
it stands on the pending list that CI prints.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - DR-1
     - A filter of 9.5 kΩ, 8 pF and 0.5 pF peaks by 1.6 dB at nominal and 2.5 dB at the fast corner, and its
       bandwidth passes 15 MHz at the slow one. A beta-multiplier reference lets Icp·R move by ±25 % over
       the corners.
     - high
     - Filter redesigned from the measured Kvco and Icp (values in the datasheet). The pump reference is a
       share of vdd across the same resistor type as R, so Icp·R follows vdd only.
     - ``bias`` bench prints ``icp_r_v`` at each corner. The model bench (bandwidth and peaking at every
       corner, with a known-answer test of the old values) is open.
   * - DR-2
     - A binary-weighted bank over 3:1 leaves its fastest adjacent bands without overlap.
     - high
     - Four code bits decoded into fifteen unit cells of equal frequency ratio.
     - ``vco`` bench prints the overlap of every adjacent pair and the largest step.
   * - DR-3
     - Presetting vctrl alone leaves C1 charging through R during the band search, so the search runs up to
       125 mV low.
     - high
     - Preset switches on both filter nodes from a low-impedance vmid.
     - ``chargepump`` bench prints vctrl and V(C1) at the end of a 100 ns Start from 0 V and from vdd. The
       model cold-start case is open.
   * - DR-4
     - A divider preset fixed per rate is unlocked at the slow and fast corners.
     - high
     - Preset table indexed by rate and band found, with the scan as a fallback.
     - Open: controller and model not built yet. The ``ilfd`` bench prints the free-running frequency
       against the lock edges.
   * - DR-5
     - Counting fb in windows bounded by ref edges that coincide with fb edges in lock reads 31 or 33.
     - medium
     - fb counted in its own domain in Gray code and sampled on the falling edge of ref.
     - Open: logic bench skew sweep.
   * - DR-6
     - A watchdog sampling a ref toggle on the fb rising edge samples at the aligned instant and restarts
       the part.
     - high
     - Sample on fb falling edges through two flops.
     - Open: logic bench in lock at five fb skews.
   * - DR-7
     - The output gate has no reset and closes only while its own clock runs, so power-up, disable and the
       return of the reference can give runt pulses or unlocked clocks.
     - high
     - Asynchronous clear while the ILFD is off, ordered disable, ref_lost latched until out_en is low.
     - Open: gating bench.
   * - DR-8
     - An RC timer for reference loss spreads 2.25:1 with R and C against a window of 1.67:1.
     - medium
     - refmon counts fb falling edges since the last ref rising edge.
     - Open: gating bench and refmon at the crossings.
   * - DR-9
     - Buffer threshold mismatch alone gives about 2.5° σ of I/Q skew.
     - high
     - The first buffer stage is AC-coupled and self-biased, so its own offset cancels.
     - ``outbuf`` bench moves one input device by 15 mV and prints the edge shift. The 12-sample
       ``divbuf`` bench is open.
   * - DR-10
     - The CPU time of the transistor loop was guessed.
     - medium
     - The loop starts at the locked voltage with a phase error of at least 100 ps, and its CPU time was
       measured before it entered CI.
     - The measured time and the chosen form are in the README.
   * - DR-11
     - The reference-lock step has no time-out, so a target in a band gap hangs.
     - medium
     - After 2 µs the other bracketing band is tried, then cal_fail.
     - Open: logic bench band-gap case.
   * - DR-12
     - A starved ring's local Kvco is far from its average slope, so bandwidth misses at mid-range and at
       the ends.
     - high
     - Linearised fine path, loop designed from local Kvco.
     - ``vco`` bench prints local Kvco at five or more control voltages in every band.
   * - DR-13
     - Keeping the nearer of the last two searched bands can drop the band that brackets the target.
     - high
     - Count both bracketing bands r and r+1 and keep the nearer.
     - Open: logic bench band-edge cases.
   * - DR-14
     - An uncompensated ring drifts about 10 % from −40 to 110 °C at fixed vctrl.
     - medium
     - Temperature-compensating ring bias, with drift stated in the datasheet.
     - ``vco`` bench prints ``drift_pct``. The model temperature ramp is open.
   * - DR-15
     - Loss of lock armed during acquisition restarts the sequence, a slow ILFD beat escapes a 32-cycle
       count, and a ÷2 clocked from vp alone skews vp against vn.
     - low
     - Arm loss of lock after lock, ILFD lock range over ±10 %, calibration path loads vp and vn equally.
     - ``vco`` bench prints the vp/vn skew with the calibration path attached. The ``ilfd`` bench prints the
       lock range. The logic acquisition case is open.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - DR-16
     - During the divider edge search an unlocked ILFD can run near 1.6 GHz, so fb sits near half the
       reference rate. A one-bit ref toggle sampled on fb then reads the same value every time, the
       watchdog calls the reference lost and start-up repeats.
     - high
     - The watchdog samples a Gray-coded count of ref wide enough that no fb rate reachable in any step
       aliases it to a constant, and it needs a run of equal samples longer than any such alias.
     - Open: logic bench case with fb at half the reference rate.
   * - DR-17
     - With resistors 20 % high against typical transistors the ILFD tail current falls while the VCO
       barely moves, so the preset chosen by band misses lock. A scan from code 0 in steps of 4 then adds
       about 2.5 µs and cold start passes 6 µs.
     - medium
     - The fallback scans outward from the preset and the budget counts two windows for each unlocked
       code.
     - Open: model cold start with resistors crossed against transistors, held to 6 µs.

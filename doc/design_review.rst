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
       corner, rate, band in use and pump code from the fitted Icp and local Kvco, ``doc/model-bench.md``)
       reads 6.6 to 12.4 MHz and at most 1.02 dB in the clean-clone CI run, and
       ``test_first_filter_of_the_review`` reproduces the 1.59 dB of the old values.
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
       ``model`` bench runs cold start from vctrl at 0 V and at vdd and with every band raised by ¼, ½
       and ¾ of a step, and prints each case with its band, count windows and preset lock. The preset of
       the model acts at once, so the two starts give the same time. At ff the ¾-step case leaves 4.8 GHz
       below band 15 and fails (pending, ``cold_start``).
   * - DR-4
     - A divider preset fixed per rate is unlocked at the slow and fast corners.
     - high
     - Preset table indexed by rate and band found, with the scan as a fallback.
     - ``logic`` bench cases ``preset_below`` and ``preset_above`` (window below or above the preset read
       from the PRESET register): lock at the right edges and midpoint. The ``model`` bench's cold start
       prints at each corner and rate whether the preset locked and how many count windows it took. The
       ``ilfd`` bench prints the free-running frequency against the lock edges.
   * - DR-5
     - Counting fb in windows bounded by ref edges that coincide with fb edges in lock reads 31 or 33.
     - medium
     - fb counted in its own domain in Gray code and sampled on the falling edge of ref.
     - ``logic`` bench case ``skew``: fb −50 to +50 ps from ref in 1 ps steps with ±2 ps of jitter, a
       cold start and 1000 cycles in lock at each skew (about 230,000 reference cycles, fewer than the
       10⁴ cycles a skew of the finding, to fit the bench's CPU share): the same edges and no loss of
       lock at every skew.
   * - DR-6
     - A watchdog sampling a ref toggle on the fb rising edge samples at the aligned instant and restarts
       the part.
     - high
     - Sample on fb falling edges through two flops.
     - ``logic`` bench case ``in_lock``: fb at −25, −5, 0, +5 and +25 ps with ±3 ps of jitter, 8000
       cycles in lock at each (20 µs, shorter than the 100 µs of the finding): no restart.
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
     - ``logic`` bench case ``band_gap``: the other band is tried after the time-out, then cal_fail with
       no output edge.
   * - DR-12
     - A starved ring's local Kvco is far from its average slope, so bandwidth misses at mid-range and at
       the ends.
     - high
     - Linearised fine path, loop designed from local Kvco.
     - ``vco`` bench prints local Kvco at five or more control voltages in every band. The ``model`` bench
       takes bandwidth and peaking at the lowest and highest local Kvco over the span where lock can
       land in each band in use.
   * - DR-13
     - Keeping the nearer of the last two searched bands can drop the band that brackets the target.
     - high
     - Count both bracketing bands r and r+1 and keep the nearer.
     - ``logic`` bench case ``band_edges``: each end of each band 0.5 % above and below 6.4 GHz (64 cold
       starts), and the band kept always holds the target.
   * - DR-14
     - An uncompensated ring drifts about 10 % from −40 to 110 °C at fixed vctrl.
     - medium
     - The ring is starved through a footer resistor. Its virtual ground rises as it warms, so the
       current rises by about 4 % over the range and cancels most of the ring's own slowing.
     - ``vco`` bench prints ``drift_pct`` at every corner, held by the project's row ``vco_drift``
       (±4 %). The ``model`` bench ramps the fitted VCO from −40 to 110 °C and back in lock at every
       rate and prints the vctrl excursion and whether lock held.
   * - DR-15
     - Loss of lock armed during acquisition restarts the sequence, a slow ILFD beat escapes a 32-cycle
       count, and a ÷2 clocked from vp alone skews vp against vn.
     - low
     - Arm loss of lock after lock, ILFD lock range over ±10 %, calibration path loads vp and vn equally.
     - ``vco`` bench prints the vp/vn skew with the calibration path attached. The ``ilfd`` bench prints the
       lock range. ``logic`` bench case ``acquisition`` (pump at 40 % so that acquisition slips): lock
       with no restart.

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
     - ``logic`` bench case ``half_rate``: codes below the window run fb at exactly half the reference
       rate while they are counted, with no reference loss and no restart. The watchdog samples an 8-bit
       Gray count of ref (``doc/controller.md``).
   * - DR-17
     - With resistors 20 % high against typical transistors the ILFD tail current falls while the VCO
       barely moves, so the preset chosen by band misses lock. A scan from code 0 in steps of 4 then adds
       about 2.5 µs and cold start passes 6 µs.
     - medium
     - The fallback scans outward from the preset and the budget counts two windows for each unlocked
       code.
     - ``model`` bench cold start with R and C at the other extreme of the corner against its
       transistors (R alone is not run), held to 6 µs by the ``cold_start`` row.

Findings of the review of the first closed loop
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - DR-18
     - With 15 mV σ on every device of the ILFD and eight buffers at tt, the worst I/Q spacing error over
       12 seeds was 5.2° to 22.5° at the centre code, one seed gave 46.3 % and 55.4 % duty, and centring
       did not help it. The ring switched near threshold and a 2-fin injector did not set the crossings.
       At ff the low lock edge sat at code 1.
     - high
     - The ring was rebuilt twice (resistor-leg DAC with an lvt ring, then an slvt ring on gate-capacitance
       loads) and the injector strength was swept, in five recorded designs
       (``doc/failures/ilfd-mismatch-budget.md``). The injector corrects the ring's offsets only by about
       a tenth, so the quadrature rows are not met. Under the testbench tap the windows are bracketed at
       every corner, but under the replayed VCO tap at ss the window reaches code 63.
     - ``divbuf`` bench at tt, ss and ff and at wire_div 2 (12 seeds, delvtrand on every transistor of the
       bias cell, ILFD, calibration path and six buffers, replayed VCO tap, edges searched per sample),
       with ``tests/test_divbuf.py``. Worst quadrature error 12.48°, 9.71° and 13.61° at tt, ss and ff,
       12.07° at tt with wire_div 2, duty 47.54 % to 51.77 %. The ``ilfd`` bench prints the root sum of
       15 mV on every device in turn (4.53° at tt). Open: quad_error, the duty rows at ss and their
       wire2x rows stay pending.
   * - DR-19
     - Buffer offsets were only partly cancelled, about 1.8 ps an edge over all 16 devices, and the bench
       offset only the best-cancelled device.
     - high
     - Output buffer rebuilt with an AC-coupled self-biased first stage, two latched merge stages, a
       predriver and a driver.
     - ``outbuf`` bench prints the edge shift of 15 mV on every device in turn and the root sum at every
       corner (0.47, 0.72 and 0.37 ps on the rising edge at tt, ss and ff), with ``tests/test_buffer.py``.
       In the ``divbuf`` bench the buffers alone give 1.95° on its worst sample at tt. Open at ss
       (0.72 ps against 0.5 ps).
   * - DR-20
     - A dead loop held 150 ps late passed every loop row, a loop stopped 60 ps late gave 0.07 ps, and a
       charge of 1e-21 C counted as a correction.
     - high
     - ``lock_error_ps`` is the largest absolute error over the last 20 cycles, static offset included.
       ``correction_sign`` needs a stated share of the ideal charge and of the error closed.
     - ``tests/test_loop.py``: ``test_dead_loop_held_late_fails_every_figure``,
       ``test_loop_stopped_late_fails_lock``, ``test_tiny_correction_charge_fails``,
       ``test_error_that_does_not_move_fails_correction`` and the ``test_zero_charge_error_*`` cases.
       These figures first showed the pump's low gain near lock, a static offset of +26.6 ps at tt and
       a correction sign of 0 at every corner (``doc/failures/loop-pump-soft-zone.md``). With the idle
       node's capacitor the loop bench in the clean-clone CI run at ff462d4 gives a lock figure of
       13.54, 11.43 and 13.73 ps at tt, ss and ff, and a correction sign of 1 at every corner. The
       definition changed again with DR-31.
   * - DR-21
     - The doubled-wire lock figure could not differ from the tt figure.
     - high
     - The lock figure is the larger of the settling run's and the transistor run's, and the transistor
       run holds the ILFD and buffers.
     - Loop bench at tt with wire_div 2. Since DR-31 the lock figure is the settling run's, and the
       transistor run, which holds the ILFD and buffers, guards it: with the doubled wire the bench fails
       on a lost count, a drift before release over 0.25 ps a cycle, or an error that leaves its band.
   * - DR-22
     - A swallowed VCO pulse and a runt fb edge after every fb edge changed no count figure.
     - medium
     - VCO cycles are counted between consecutive fb edges, and every ref cycle needs exactly one fb edge.
     - ``test_swallowed_vco_pulse_fails_count``, ``test_runt_fb_edge_fails_count``,
       ``test_missing_fb_edge_fails_count``. The loop bench gives a count error of 0 at tt, ss, ff and
       wire_div 2.
   * - DR-23
     - The ten transistor cycles showed no correction because the VCO was still settling, and the vctrl
       trim stopped without meeting its tolerance.
     - medium
     - The transistor run is released only after a measured drift bound, starts near its settled error,
       and fails when the trim misses its tolerance or the error does not move toward its settled value.
     - Loop bench transistor run at every corner, which prints the trim runs, the drift of fb with the
       pump held (``release_drift_ps``, bound 0.25 ps a cycle since DR-36) and the error closed in ten
       cycles against the linear model, with ``test_frequency_trend_known_and_signed`` and
       ``test_aitken_known_answers``.
   * - DR-24
     - Pump up/down mismatch reached +17.5 % and −14.3 % at code 5 at tt, and the replica idle node stopped
       following vctrl below about 0.3 V.
     - medium
     - Pump rebuilt with an amplifier that holds the idle node at vctrl by trimming the up source, so up
       matches down at the present vctrl. The idle node carries 100 fF, so that it stays near vctrl
       through the one-sided part of each pulse.
     - ``chargepump`` bench prints the mismatch and the idle-node error over 0.15 V to vdd − 0.15 V at
       every code and corner, and the offset of equal pulses (−4.4 to −5.6 ps at tt). A fixed-offset
       deck of the bias, PFD and pump gave 102 %, 110 % and 102 % of Icp a picosecond from 0 to 20 ps of
       error at tt, ss and ff (``doc/failures/loop-pump-soft-zone.md``). The pump was rebuilt again for
       DR-29 and DR-30 and its mismatch without offsets is 0.40, 1.33 and 0.42 % at tt, ss and ff. Open:
       the current's own fall toward 0.15 V (up to 27 %) and the mismatch at the ends of the range under
       device mismatch.
   * - DR-25
     - The VCO drifts −4.85 % from −40 to 110 °C at ss, more than a bracketing band leaves.
     - medium
     - The footer resistor of DR-14 brings the drift to −0.40, −1.57 and −1.58 % at tt, ss and ff, and the
       wider fine path keeps the fine range at least one band step plus twice the drift
       (``doc/failures/vco-hold-range.md``).
     - ``vco`` bench prints ``drift_pct``, ``fine_less_step_pct`` and ``hold_room_pct`` (fine range less
       one step and twice the drift) at every corner, held by the project's rows ``vco_drift``,
       ``vco_hold_room`` and ``vco_step_to_fine``. The ``model`` bench ramps the fitted VCO from −40 to
       110 °C and back in lock at every rate (CI run, README). At the crossing ss_rc_low the step is
       0.81 of the fine range (``doc/crossings.md``), on the pending list.
   * - DR-26
     - The loop bench used 58 CPU minutes at tt and CI took 3040 s with two benches.
     - medium
     - Every command bench prints ``cpu_s``, the loop bench characterises only what it needs, and the
       divider edges are searched on the smallest deck with the real drive.
     - Every command bench prints ``cpu_s``, and the README keeps the CPU table and the clean-clone CI
       time. Open: in the clean-clone CI run at ff462d4 the loop bench took 878 to 1445 s a corner
       against 900 s, the divbuf bench 1095 to 1606 s against 600 s, the vco bench 363 to 592 s
       against 300 s, and the whole run 2595 s against 35 minutes (3202 s at 4438d20). Superseded by
       the 11,000 s budget of DR-33.
   * - DR-27
     - Supply sensitivity of the VCO is 9.8 GHz/V at tt, 3.1 times Kvco.
     - low
     - The jitter budget will include supply noise.
     - Open: jitter bench.
   * - DR-28
     - With the passives crossed against the transistors the loop bandwidth reaches 5.4 to 19.3 MHz.
     - high
     - Not fixed in this revision. A VCO whose fine path follows 1/R was tried and not landed, and the
       controller measurement was set aside (``doc/design.md``, ``doc/failures/vco-gain-tracking.md``).
     - Open: the ``model`` bench's rows ``bw_low_crossed``, ``bw_high_crossed`` and ``peaking_crossed``
       (the project's own) read 3.19 to 19.50 MHz and up to 2.35 dB in the clean-clone CI run at 3a61a36
       (3.81 to 18.98 MHz and 2.02 dB with the mirror footer) and stand on the pending list. The footer
       resistor of DR-14 passes a share of the fine current to the ring that grows with R, so the
       crossed cases moved apart at ss and ff while tt now meets them. The crossings record the VCO's
       Kvco/f at 0.30 and 1.04 per volt with the passives crossed (``doc/crossings.md``).

Findings of the review of the quadrature repairs
------------------------------------------------

A second review read the pump, the loop and divider-and-buffer figures and the CPU of the sign-off after
the quadrature repairs, and a study followed on the VCO tap and the ILFD drivers. DR-34, DR-37, DR-39
and DR-41 stay open. The quadrature rows wait for the next ILFD, which is chosen once the rest of the
design is built. The controller of DR-39 is built and its logic bench case passes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - DR-29
     - With 15 mV σ on every pump and bias device Icp at code 3 spread from 8.2 to 46.7 µA over 12
       samples at tt (24 µA nominal), because the reference and its mirrors ran in weak inversion.
     - high
     - The pump sets its own down current from vdd/2 across a resistor of the same type as R. An
       amplifier with twelve input devices a side holds the reference node, and the replica and the
       down source are made of 1.5 µA lines, each its own device with 0.1 V on its own source resistor,
       so their offsets average. The hand budget gives σ 3.9 % for the down current
       (``doc/failures/chargepump-icp-spread.md``).
     - ``chargepump`` bench with ``--mismatch`` (12 samples, every pump and bias device) at tt, ss and
       ff prints the spread of the up and down currents at the loop's landing: σ 4.2 / 4.8 / 4.1 %
       (up) and 3.7 / 4.3 / 3.7 % (down), every sample within −7.9 % and +11.7 %, with
       ``test_current_spread_of_known_samples_in_both_orders`` and
       ``test_every_transistor_of_the_real_cells_gets_its_own_offset``. Open: the ``model`` bench's rows
       at the extreme samples (``bw_low_pump``, ``bw_high_pump``, ``peaking_pump``) fail with the
       crossed passives of DR-28.
   * - DR-30
     - In hold the idle node sat 54 to 104 mV from vctrl (−290 to +416 mV under mismatch), and release
       rang for about 70 ns and kicked one sample's phase from 6.9 to 18.2 ps.
     - medium
     - The diode copy drives the up gate only during preset, so the idle amplifier keeps regulating
       through hold, and a resistor in series with its compensation capacitor damps the idle loop.
     - ``chargepump`` bench releases hold at vmid and at both ends of the control range and prints the
       charge of the first cycle beyond the settled one: worst of 12 samples −0.016, −0.020 and
       −0.026 fC at tt, ss and ff against 0.1 fC, with
       ``test_release_kick_is_the_first_cycle_beyond_the_settled_one`` and
       ``test_release_kick_refuses_a_moving_short_or_garbled_run``. A release run whose output switches
       are not driven on in its last cycle fails, so a pump stuck in hold cannot read as a clean release
       (``test_pump_stuck_in_hold_fails_either_switch``; a tt run with hold held past the end of the run
       failed on it). The loop bench releases the pump in
       its transistor run (``transistor_charge_share``).
   * - DR-31
     - The lock figure was the transistor run's start, 20 ps minus the static offset by construction,
       and three measurement slips passed every test.
     - medium
     - ``lock_error_ps`` is the larger of the settling run's largest error over its last 20 cycles and
       the static offset. The settling run prints its residual from the offset and fails when its last
       20 cycles do not lie past the offset crossing.
     - ``test_lock_figure_is_not_the_transistor_start``,
       ``test_cycle_charge_from_ref_to_ref_plus_period_is_caught``,
       ``test_correction_window_from_the_ref_edge_is_caught`` and
       ``test_offset_at_the_first_sign_change_is_caught``, each of which fails on its slip
       (``doc/failures/loop-lock-figure.md``). The loop bench prints ``settle_tail_error_ps`` and
       ``settle_residual_ps``.
   * - DR-32
     - A divbuf sample whose window reached the end of the code range was only counted, no sample's
       centre was checked against its edges, a steady beat of up to 0.66 % read as locked, one sample
       unlocked at the preset code withheld every figure, and four planted slips passed.
     - high
     - A sample fails on a window at code 0 or 63, on a centre away from the midpoint of its own edges,
       or on a centred window that drifts more than 0.5 % of a period (1.8°) over its nine edges. A
       sample unlocked at the preset code is counted in ``samples_unlocked_at_preset`` and left out of
       ``quad_err_preset_deg``.
     - ``test_qb_to_i_spacing_is_counted``, ``test_duty_is_read_on_its_own_output``,
       ``test_worst_deviation_is_taken_without_its_sign``, ``test_duty_extremes_come_from_every_sample``,
       ``test_slow_beat_at_the_centre_code_fails`` (0.1 % and 0.2 %),
       ``test_window_at_the_range_end_fails_the_sample`` and ``test_centre_off_its_own_edges_fails``,
       each of which fails on its slip; ``divbuf`` bench at every corner. The VCO's tap timing under
       mismatch is recorded by ``make vco-mismatch`` (``doc/vco-mismatch.md``).
   * - DR-33
     - The sign-off does not fit a two-core machine: the vco, loop and divbuf benches alone used 14,087
       CPU seconds.
     - high
     - Every bench sizes its ngspice pool by the cores it finds (``rouqabench.sim.workers``). The vco
       bench reads band ends and three landing points and the full sweep moved to ``make vco-sweep``.
       The loop trim starts from the tuning row and the settling run is 120 ns (135 ns at ss). The
       divbuf quadrature deck keeps only the four output buffers whole and reads the preset window only
       where its row does.
     - README CPU table with its total against 11,000 s and the clean-clone CI time. In the
       clean-clone CI run at 150ad31 the vco bench took 54 to 100 s a run, the loop bench 465 to 584 s
       and the divbuf bench 367 to 638 s, 5278 s in all against shares of 7320 s, and the run took
       984 s on eight cores. A second clean-clone run at 120117d gave the same figures with 30 % more
       CPU, 6850 s in all, and put the divbuf bench over its share at tt and ff (up to 860 s) and the
       loop bench at ff (665 s), so those stay open (``doc/failures/vco-bench-cpu.md``,
       ``loop-cpu-budget.md``, ``divbuf-cpu.md``).
   * - DR-34
     - The present ILFD gives 4.53° σ a spacing at tt, and an injection strong enough to reach the
       budget has no high lock edge inside the tail DAC.
     - high
     - Open. The next ILFD is designed after the rest of the specification is built.
     - Open: ``divbuf`` bench at every corner with both edges bracketed in every sample.
   * - DR-35
     - The divbuf bench could not fit its first share, and a 16-period lock test reads a beat of 0.1 %
       to 0.3 % as locked.
     - high
     - Edges come from short lock tests and the centre is confirmed over its whole quadrature window.
     - ``test_slow_beat_at_the_centre_code_fails``; the divbuf bench prints ``sample<k>_drift_deg``
       (0.02° to 0.47° on the locked samples at tt, ss and ff). CPU as DR-33.
   * - DR-36
     - The transistor window measured the frequency left at release, so a VCO that ignores vctrl with
       a +0.05 % trim residual passed and a −0.05 % residual failed a correct loop.
     - high
     - The pump holds until fb drifts by 0.25 ps a cycle or less, the transistor run fails on a lost
       count or an error outside its band, and ``correction_sign`` needs a closure, less the drift
       before release, of half the linear model's.
     - ``test_vco_that_ignores_vctrl_fails_correction``,
       ``test_drift_of_half_a_permille_at_release_fails``, ``test_lost_count_fails_the_transistor_run``,
       ``test_error_that_leaves_the_band_fails_the_transistor_run`` and
       ``test_closure_with_the_drift_left_in_is_caught``. The loop bench prints ``release_drift_ps``,
       ``transistor_start_error_ps``, ``transistor_end_error_ps`` and ``model_end_error_ps``.
   * - DR-37
     - The quadrature budget of DR-34 does not close at ss.
     - high
     - Open, with DR-34. The VCO tap's duty and timing under mismatch are now measured.
     - ``make vco-mismatch`` records σ of the vp and vn high times of 1.9 to 3.2 ps over 12 samples at
       tt, ss and ff (``doc/vco-mismatch.md``). Open: divbuf bench at ss with the next ILFD.
   * - DR-38
     - With the pump's ±15 % the loop gain leaves ×0.60 to ×1.45.
     - medium
     - The pump now holds σ 4.8 % or better at every corner, inside the ±15 % that the window allows.
     - ``chargepump`` bench with ``--mismatch``: the up and down currents of all 12 samples lie within
       −7.9 % and +11.7 % of nominal at tt, ss and ff, inside the ±15 % that the loop-gain window leaves
       the pump. Open: the ``model`` bench prints bandwidth and peaking at the extreme samples with R and
       C at both extremes and the loop gain of every case (``loop_gain_low``, ``loop_gain_high``),
       including the pump's and the VCO's extreme mismatch samples together (DR-40): ×0.25 to ×2.58 in
       the clean-clone CI run at 3a61a36, outside the window because of DR-28.
   * - DR-39
     - The controller was sized for a 6-bit DAC.
     - low
     - The DAC width is the parameter ``DAC_BITS`` of the controller, its registers and the preset
       table, and a preset that does not lock starts a bisection for a locked code.
     - ``logic`` bench case ``dac7`` (DAC_BITS 7, window codes 63 to 108, preset outside it): lock at the
       right edges in 5.02 µs. The reset test runs at DAC_BITS 6 and 7.
   * - DR-40
     - At ss two VCO mismatch samples of a study topped out below 6.4 GHz.
     - high
     - The mirror footer, whose two devices carried nearly all of the spread, is replaced by a resistor,
       and the bank reaches 4.33 GHz at ff and 7.03 GHz at ss. The frequency spread under 15 mV on every
       device fell from 7.9 % to 1.9 % σ at tt.
     - ``make vco-mismatch`` at tt, ss and ff (``doc/vco-mismatch.md``): 4.8 and 6.4 GHz lie inside the
       control range in 12 of 12 samples at every corner (slowest ff band 15 starts at 4.41 GHz, lowest
       ss top 6.91 GHz). Kvco at the 6.4 GHz landing spreads over −16 % to +23 % of the sample-free cell,
       and the ``model`` bench takes those extremes with the pump's into its loop-gain cases.
   * - DR-41
     - The VCO's own mismatch moves the quadrature, which the replayed tap does not show.
     - high
     - Open. The quadrature row is judged on the replayed tap as the specification states it, and a
       make target drives the same samples with a seeded VCO.
     - ``make divbuf-vco-seeded`` at tt and ss (``doc/vco-drive-quadrature.md``): the seeded VCO moves
       a spacing by 1.00° RMS at tt and 0.77° at ss, and the worst sample reads 12.48° against 12.49°
       (tt) and 9.76° against 9.71° (ss). Not run at ff.

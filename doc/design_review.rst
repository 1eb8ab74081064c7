.. ----------------------------------------------------------------------------
.. design_review.rst   findings of the plan review and their cover
.. ----------------------------------------------------------------------------

=====================
maplock design review
=====================

1 Findings
==========

The plan was reviewed before any circuit was designed, by reviewers who had
only the specification and the plan, and the plan was changed for each
finding. No limit was eased. The table below gives each failing case, its
severity, the fix taken into the plan and the bench, row or pending item that
covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ss at 0.665 V: a 265 mV window at 1.5 GHz/V tunes 8% while a binary
       bank's top step is 8.4%, so adjacent bands leave a gap, and the 2:1
       drive spread between ss and ff is not covered.
     - high
     - Kvco of 0.5 of the frequency per volt, a decoded bank with a constant
       band ratio of at most 9%, and about 4:1 coverage at tt.
     - ring bench (ring_low, ring_high, band_overlap, step_pct, floor_pct)
       at every corner
   * - 2
     - N = 16: the count on clk_q carries no 1/N, so a fixed target leaves
       fc 25% high, and switches in the measured path add error.
     - high
     - Target count scaled by M, Vpre forced at the Rz/4 tap through a
       buffer, both clk_q edges counted, one recount.
     - pending: model row trim_bandwidth at N = 16, 20 and 24
   * - 3
     - One preset tied vctrl and Cz, the PFD could not give a steady DN, and
       gear[1:0] drove pump and Rz together, so a trim current drove vctrl
       to a rail.
     - high
     - Separate hold and preset with a selectable ladder voltage, force
       inputs on the pump, a trim gear code.
     - filter bench (hold_error_mv, preset_error_mv); pending: model row
       cold_start
   * - 4
     - tt, N = 20, target 5.00 GHz: lock needs 0.223 V, inside the window,
       but the no_band check used the trim points and raised cal_fail.
     - high
     - Keep the nearer of the last two SAR bands, decide no_band from counts
       at the window ends.
     - pending: model rows cold_start and no_band_flag, logic bench
   * - 5
     - Lock at gear 3: 2 ns of DN before the freeze leaves vctrl 82 mV low
       on Cp (2.5% of the output), and in gear 1 the ring stalls, so lor_det
       never counts.
     - high
     - freeze closes the gear-1 bypass, lor flagged 1.5 Tref after the
       freeze, a ring floor of 30% at 0 V.
     - ring bench floor_pct; pending: model rows lor_flag, lor_freeze,
       lor_hold
   * - 6
     - Standby holds UP in the PFD while the divider is stopped, so wake
       sees 4 ns of UP at 640 uA, and the loop can latch at the ring's top.
     - high
     - PFD cleared in standby and released with the counter restart, freeze
       released at the first divided edge, dividers faster than the ring's
       top.
     - divider bench (divider_headroom), outgate bench (standby_pulse);
       pending: model row wake
   * - 7
     - ss, 105 C: a net vctrl current of 170 nA moves the phase 12.75 ps in
       the 2 to 3 step, while the bench took only the 1 to 2 step.
     - medium
     - DC current on vctrl held to 60 nA at ss and printed by the pump
       bench, both steps taken in the loop bench.
     - pump bench (leak_na), loop bench (gear_step at every corner)
   * - 8
     - Slow corner: the brick-wall jitter estimate is 1.5 times low, and the
       closed-loop integral gives 3.78 ps, 4.06 ps at the trim's -20%.
     - high
     - Closed-loop integration with flicker, ring given 4.5 mW.
     - pending: noise bench, row jitter
   * - 9
     - The loop bench repeated the whole model bench, about 320 CPU minutes
       for a whole run.
     - medium
     - The loop bench reruns only the fits it needs, the first typical run
       is timed, and the two-run form serves at any corner over 30 minutes.
     - loop bench (cpu minutes printed), README section 5

Design review
=============

The plan was reviewed before any design work by reviewers who worked concrete cases through it. A
second reading of the plan and the specification added the last two cases. Each finding is kept here
with the run or test that holds it. Rows named in the last column are rows of ``signoff run`` (the
specification's rows, or the project's own rows in ``signoff/jelwake.toml``).

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The CML-to-CMOS stage had no bias or enable input, so it kept drawing current in power-down and
       clkdiv could rest mid-rail in the controller's cells.
     - serious
     - c2c takes its tail from vbn and parks clkdiv at vss while pon is low.
     - rows ``idd_powerdown`` and ``powerdown_rails`` (pdown at ff_hot), ``c2c_parked`` and
       ``c2c_parked_level`` (c2c with the bias off), planted fault ``gate_cb_parked_low`` (the gate's ready comparator parked against its own pair fails idd_powerdown); the planted fault ``vbn_no_clamp`` is no longer caught and is listed in ``signoff/pending``
   * - DR2
     - The controller's reset came from its own register, so a power-up with the register set kept the
       bias on with en low.
     - serious
     - bias_en follows en and the bias holds every block on for a hold-off after en falls; the
       controller's reset is pon, released through a two-flop synchroniser on clkdiv (R2).
     - row ``logic_reset`` (Icarus reset test with pon and en low and no clock, on the RTL and on the
       synthesised cells), rows ``ramp_bias_off``, ``ramp_ready_low`` and ``ramp_idd`` (supply ramp with
       en low); the re-enable across the hold-off is not yet swept
   * - DR3
     - The detector could report amplitude before any swing: the divider free-runs as soon as its tails
       are on, and vrect started above vref.
     - serious
     - vrect and vref are clamped to vss and to each other while pon is low; the replica node has the
       hold node's C/I and series resistance; a run with no settled swing fails.
     - row ``quiet_detector`` (det and cmp with dp = dn = vdd and a running clkdiv, every corner), row
       ``amp_ok_after_threshold`` (wake), the measurement's test of a run under 0.1 V
   * - DR4
     - Release reached the gating latch at an uncontrolled phase of the 10 GHz clock.
     - serious
     - a CML flip-flop on ck retimes release ahead of the gating latch, which is open while ck is
       low; the gate takes ck from the oscillator drains
     - rows ``no_runt`` and ``no_runt_mismatch``; the phase sweep ``make gate-sweep`` at tt
   * - DR5
     - The wake-up budget did not close at the slow corner.
     - serious
     - release at the third clkdiv edge after the decision, the reset synchroniser off the wake-up
       path, excess ratio of at least 3 at the slow corners.
     - rows ``wakeup``, ``wakeup_mismatch`` and ``edges_to_release``; the step times printed by wake
   * - DR6
     - Controller power was under-budgeted.
     - minor
     - budgeted at 0.6 mW.
     - row ``power_enabled``
   * - DR7
     - The trim targets contradicted each other.
     - minor
     - the bank covers the simulated untrimmed spread with 2% to spare and steps at most 1.8% at cap
       wcs.
     - rows ``trim_error``, ``trim_range_above`` and ``trim_range_below`` and the figures
       ``best_code`` and ``step_pct`` of the trim bench
   * - DR8
     - The divider's clock pairs were always in triode.
     - minor
     - the divider's latches have no tail: their clock pairs go to vss and take the clock from the
       oscillator drains through capacitors biased at vbn, so no level shift is needed (the start
       pulses of the first circuit were removed, R1)
     - the divider sensitivity bench ``make div-sens`` (8, 10 and 12 GHz at ss_cold and ff_hot)
   * - DR9
     - The trim bench could not oscillate without ideal sources.
     - minor
     - the trim bench holds the whole analog part with its real bias and loads.
     - the trim bench's netlist
   * - DR10
     - A short power-down idle reads relaxation current.
     - minor
     - 1 us idle, mean over the last 10 ns.
     - pdown prints idd at 20 ns, 100 ns and 1 us
   * - R2.1
     - In power-down both outputs went to vdd, so a next stage with an input offset could read a false
       edge after every burst.
     - serious
     - ckp is held low and ckn high while pon is low, overlapping the tails' turn-off and turn-on.
     - the runt count of wake, which counts any move of ckp - ckn toward zero while gated or powered
       down; the power-down hold and its current are in the pdown bench
   * - R2.2
     - One retiming flip-flop cannot synchronise an asynchronous disable at 10 GHz. With the
       regeneration time constants simulated for the gate's first latches (34 to 72 ps over the
       corners) and 50 to 140 ps to resolve, a possible runt remains for a few disables in a hundred.
       The present latches were not characterised.
     - serious
     - en is taken through two flops on clkdiv, release changes only on clkdiv edges, and the gate
       carries it through the divider's /8, /4 and /2 phases, so the last flop on ck meets a fixed
       phase (R2, R3)
     - rows ``retime_setup`` and ``retime_hold`` over the release's rising and falling edges, and the
       disable cases of ``logic_bench``
   * - R1
     - The divider's stages rested balanced and started on RC-timed pulses up to 5 ns after enable at
       the slow corners, so release came 5.2 to 5.7 ns after amp_ok.
     - serious
     - stages that free-run from the balanced state and lock to the drains as they grow; no start
       pulse
     - rows ``divide_before_threshold`` and ``divide_before_threshold_mismatch`` (wake prints
       ``t_divide_ns``), ``edges_to_release``, ``wakeup``; the divider on a growing input,
       ``make div-sens``
   * - R2
     - en as the asynchronous reset dropped release at any phase of ck.
     - serious
     - pon resets the registers; the reset and en are each taken through two flops on clkdiv.
     - row ``logic_reset`` (Icarus with pon low and no clock, RTL and synthesised cells) and the
       disable cases of row ``logic_bench``
   * - R3
     - A release edge synchronous to clkdiv still met ck at a corner-dependent phase.
     - serious
     - release is retimed through the divider's /8, /4 and /2 phases before the last latch on ck;
       the ladder's first four stages are held closed until release, so a stage that wakes open
       cannot open the gate early
     - rows ``retime_setup`` and ``retime_hold`` (at least 25 ps at every corner, over both edges of
       release); ``make gate-sweep``; ``make mismatch30`` (the gate opening before release)
   * - R4
     - The bias outputs followed the oscillator: coupled clock inputs hung on vbn, and vg moved with
       the core's common-mode charge.
     - serious
     - the coupled clock inputs take their bias from vbc, a branch with its own diodes at the
       clock devices' length; vg and vbc have a boost at their own levels that lasts through the
       core's growth and leaves through a pass device first
     - row ``bias_start``
   * - R5
     - The gating latch was too slow for the half period, so the first pulse was a runt.
     - serious
     - two more latches on ck ahead of the gating latch, so its input has settled for a half period
       when it opens, and the ck latches biased above vbn
     - rows ``no_runt`` and ``no_runt_mismatch``; ``make gate-sweep``
   * - R6
     - The bias hold-off was shorter than the disable path.
     - serious
     - the hold-off comes from an rppd resistor and 110 fF and lasts 5.8 to 8.3 ns over the corners
     - row ``holdoff_margin`` (pon falls at least 1 ns after the last pulse, plus one clkdiv
       period for the phase of en)
   * - R7
     - The state table left WAIT on amp_ok alone, so the gate reopened with en low.
     - serious
     - every step of the state table needs en_sync.
     - row ``logic_bench`` (disable in each state, re-enable in the hold-off, enable pulses of one
       to four clkdiv periods, amp_ok high through a disable)
   * - R8
     - The retiming did not fit the budget, and ready rose before the clock.
     - serious
     - release after the amp_ok flop and one counted edge, the /8 retiming flop as the second
       divided cycle; ready from the gating latch through a CML-to-CMOS stage, and only while
       release is high and en has been high longer than release takes to fall
     - rows ``edges_to_release``, ``wakeup`` and ``ready_after_first_pulse``; the enable-sequence
       check (``make sequences``: ready rises only once the gate has opened on the latest release,
       and falls only with en)
   * - R9
     - The power budget did not add up.
     - minor
     - rebuilt from the branch currents of the whole-circuit run
     - row ``power_enabled``
   * - R10
     - The outputs met at the end of the hold-off and dipped at turn-on.
     - serious
     - the output hold engages before the tails stop and lets go after they start
     - row ``outputs_outside_burst`` (wake runs through the hold-off and the power-down that follows)
   * - R11
     - The divider's first edge came 2.3 ns after the core's full swing at ss_cold, because its stages
       rested after pon while their clock gates charged behind kilohm resistors.
     - serious
     - the chain toggles from pon: every stage starts from a defined imbalance, and every coupled
       clock gate follows its bias through a low-resistance path until the bias has settled, with
       nothing drawing current in power-down
     - ``make div-sens`` (first clkdiv edge after pon with no drive, the first stage's free-running
       frequency, the smallest drive for exact division at 9.3, 10 and 10.5 GHz, the divider's
       current); the wake bench's t_first_edge_ns; rows ``divider_current``, ``edges_to_release``
       and ``wakeup``
   * - R12
     - amp_ok qualified a swing below the specification's floor: the detector's threshold was about
       0.5 V differential, under the 0.6 V that the swing row sets at the slow corner.
     - serious
     - threshold at 0.8 to 1.0 V peak to peak of dp - dn at every corner, from the bleed's drop in
       RTH and a divider share of the replica's Vgs; 0.86 to 0.91 V on the schematic
     - row ``detector_threshold`` (det_threshold: det and cmp on a slowly growing 10 GHz drive with a
       running clkdiv, every corner); the wake bench's t_threshold at 0.89 V
   * - R13
     - Growth from the bench's 100 uV took about 1.7 ns at ss_cold.
     - serious
     - a designed kick on the gates as the tails come on (form in R16)
     - the wake bench's kick_mv at every corner; rows ``wakeup``, ``wakeup_mismatch`` and
       ``core_gate_drain_voltage``
   * - R14
     - The first pulse after release reached 76% of the settled peak at tt and 57% at ss_cold.
     - serious
     - the enable launched a full ck period ahead of the first pulse (R18)
     - rows ``no_runt`` and ``no_runt_mismatch``, open in ``signoff/pending``
   * - R15
     - Release waited a second /8 period in the ladder (1.54 ns from release to the gate's opening
       at ss_cold).
     - serious
     - the /8 flop takes release at its first edge at every corner and code
     - row ``ladder_latency`` (release to the gating latch's opening at most one clkdiv period and
       0.5 ns)
   * - R16
     - A capacitor precharged to vdd would share only vdd - vg with the gate tank, about 1 mV.
     - serious
     - an inverter steps the bottom plate of a small cap_cmim on one gate, with a matching capacitor
       on the other; the gate inductor is re-centred for their capacitance
     - rows ``trim_range_above`` and ``trim_range_below`` with the kick; the wake bench's kick_mv
   * - R17
     - Lock at 100 mV a side cannot come before the threshold at ss_cold, so the comparator's and
       the count's first edges can be free-running.
     - serious
     - the count needs lock by the clkdiv edge at which the controller takes amp_ok; lock before the
       threshold stays the aim
     - rows ``divide_before_count`` and ``divide_before_count_mismatch``; ``divide_before_threshold``
   * - R18
     - The gate's fixes could not settle the gating latch within the power row.
     - serious
     - the earlier launch within 0.7 mA, the divider within 3.0 mA
     - rows ``power_enabled`` and ``divider_current``; ``make branches``
   * - R19
     - The power table did not add up.
     - minor
     - rebuilt from its lines
     - row ``power_enabled``; the datasheet's breakdown from ``make branches``
   * - R20
     - A comparator on the /4 phase saves 0.2 ns, not 0.4, and needs a second CML-to-CMOS stage.
     - minor
     - not built
     - the wake-up budget
   * - R21
     - Ready's budget was too short (0.27 to 0.39 ns from the gate's opening).
     - minor
     - 0.4 ns in the budget
     - row ``wakeup``
   * - R22
     - The datasheet implied the drawn core within its rating, en edges of any length and the
       power-down current from the hold-off's end.
     - minor
     - stated as run
     - the pdown bench's idd_20ns_ua and idd_100ns_ua
   * - R23
     - Bit 3's 28 um trim switch reached 28.7 um from the nearest substrate tie, beyond the 20 um of
       latch-up rule LU.b, which the kit's deck judges on whole active shapes and passed.
     - serious
     - a tap strip above the top row of the bank; 15.65 um at worst
     - pytest ``tests/test_tie_reach.py`` (``jelwake.tie_reach`` on the drawn core) and its planted
       fault ``tests/faults/layout_no_top_taps.patch``

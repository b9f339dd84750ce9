Design notes
============

Each design failure met while building jelwake, with its cause and its fix. Figures are from
schematic simulations (ngspice 45, IHP SG13G2 models) of the run named in each note.

Core swing far past the device ratings
--------------------------------------
The first core (pair 100 um, 400 fF source capacitors, 3 nH drain inductor, 2 mA a side) had an
excess ratio of 18 and settled at 3 V peak-to-peak on the drains and 5 V on the gates (tt, transient
of the core with ideal tail sinks). The drain tank resonated near 14 GHz, so the drain impedance at
10 GHz was high and Miller feedback through Cgd multiplied the negative conductance. The drain
inductor was cut to 2 nH, which moves the drain resonance well above the oscillation, and the tail to
1 mA a side. With the final loads and a 3.6 nH gate inductor the excess ratio is 3.5 (ss_hot) to 6.6
(ff_cold) at code 8 (``python3 -m jelwake.sizing`` at each corner, the core cut at its gates with
every other block as its load), the settled drain swing is 1.36 V peak-to-peak at tt (CI run), and
the gates still swing about 2.6 V
peak-to-peak differential around 1.0 V, which takes a gate above 1.6 V at its peak. The gate
voltage against the kit's oxide rating is still to be checked.

Bias too slow to start
----------------------
With a 200 uA reference and a start-up leg tripping at 0.5 V, vbn took 1.0 to 1.3 ns and the tail
sinks 1.1 to 1.8 ns to settle within 5% (bias with a 350 fF stand-in load). The diode's own time
constant, C/gm, dominated the tail end. The reference was doubled to 400 uA, the start-up leg now also
feeds vg, pon_b is taken from the hold node rather than from the heavily loaded pon, and the sense
inverter trips near 0.45 V. The bias bench (every block as its load) then settles in 0.56 to 1.07 ns
over the five corners.

Ripple on the gate bias
-----------------------
The gate bias vg feeds the gate inductor's centre tap through R_ct. The core's common mode at twice
the oscillation frequency returned through it and put 0.19 V peak-to-peak of 20 GHz ripple on vg, so
the bias never settled within 5%. A 200 fF capacitor on vg and a divider of half the resistance (0.8
kohm source) bring the ripple to about 0.07 V peak-to-peak. The bias bench measures each output after
a one-period (0.1 ns) running mean, because the outputs are dc levels and the ripple is not settling.

Detector threshold near the final swing
---------------------------------------
The first detector (4 um followers, 50 uA bleed, 50 fF hold) rectified only about half of the drain
amplitude and its replica did not match the followers, so amp_ok rose at about 1 V peak-to-peak, above
the settled swing at some corners. The followers are now 16 um with a matched replica, the hold nodes
200 fF with a 25 uA bleed, and the threshold is the drop of the bleed current in a 1 kohm rppd
resistor, which tracks the reference resistor. The static threshold is about 0.35 V peak-to-peak; on
a slow amplitude ramp amp_ok rises at 0.48 to 0.62 V peak-to-peak (det and cmp bench at tt and
ss_hot).

Comparator at low input common mode
-----------------------------------
The StrongARM with 4 um inputs did not regenerate at ss_cold, where vrect and vref sit near 0.62 V,
and at ff_hot an unequal load on its two outputs gave it an offset of more than 20 mV. The input pair
and tail are now 16 um, both outputs drive equal inverters, and the output latch is a NOR SR latch
cleared while pon is low. It resolves 5 mV at every corner.

Comparator kickback on the hold node
------------------------------------
vref was driven by its followers directly while vrect was driven through the threshold resistor, so
each comparator decision pulled vrect down more than vref and delayed amp_ok. The replica now drives
vref through an equal resistor that carries no dc current.

Detector current in power-down
------------------------------
The supply-ramp bench with en low drew 1.05 mA at ff_hot: the detector's followers, whose gates sit
at vdd, fed the clamps that hold vrect and vref at vss. A PMOS header gated by pon now supplies the
followers and the replica.

Controller setup slack
----------------------
At a 0.625 ns clock the routed controller missed setup by 0.106 ns at the flow's slow corner
(1.08 V, 125 C). The clock period is now 0.75 ns: once amp_ok can rise, clkdiv is the oscillator
divided by 8, 0.8 ns at 10 GHz, and 0.75 ns covers 10.7 GHz. While the divider free-runs before that,
the registers are in reset or sample a cleared amp_ok.

Start-up model too fast
-----------------------
The first model took its growth rate as (G_neg - G_tank) / 2C at the frequency where the gate tank's
susceptance crosses zero (9.83 GHz at tt). It predicted 0.99 ns from 100 uV to 90% of the final
swing, against 1.58 ns on transistors, an error of 38%, and the transistor start-up grew at 9.35 GHz
with a time constant of 0.147 ns, not 0.096 ns. A closed-loop AC run peaked at 9.35 GHz too, so the
transient was right. The core's negative conductance falls steeply with frequency (the drain tank's
Miller feedback), which moves the closed tank's pole well below the susceptance crossing and slows
it. The model now takes the pole itself: the core's differential admittance is fitted by a cubic
around the crossing, continued to complex frequency and closed by the inductor's exact impedance.
That gives 9.38 GHz and a time constant of 0.146 ns, and the model's start-up is within 5% of the
transistors at tt (``python3 -m jelwake.model --corner tt``).

Trim bank switches slow to turn on
----------------------------------
The bank nodes of an enabled bit were held at vss only through 55 kohm rhigh resistors, while the
gates step from 0 V to vg at every enable and couple that step onto them, so an enabled switch would
stay partly off for about 1.5 ns. Each bank node now also has a 0.5 um pull-down gated by its trim
bit. The start-up above was unchanged by it, so this was not what slowed the growth.

Divider stack does not fit 1.14 V
---------------------------------
The first CML latch stacked a vbn tail, a clock pair and the data and cross pairs. At 0.15 V a side of
input it divided by 8 only at tt at 8 and 10 GHz; at ss_cold and ff_hot it failed at every frequency
(divider sensitivity bench). The tail and the clock pair both sat in triode, and the latch gain was
too low at the swing its loads allowed. The clock pair now goes straight to vss, and its gates take
the clock through cap_cmim capacitors biased at vbn through rhigh resistors, so the clock pair both
switches and sets the current. buf_d's level shift, which the old stack needed (DR8), is gone. The
chain divides by exactly 8 with a duty of 46 to 49% at 28 of 30 points (five corners, 8, 10 and
12 GHz, 0.15 and 0.4 V a side); it fails at ss_hot at 12 GHz, above the oscillator's range. The six
latches draw 2.1 to 3.4 mA, above the 1.6 mA of the budget.

Clock gate: weak clocking and a slow gating latch
--------------------------------------------------
The first gate hung every clock pair of its flip-flops, gating latch and AND on buf_g, whose output
fell to about 0.14 V a side at 10 GHz; the latches did not sample cleanly, the release edge leaked
through, and the sweep of the release phase at tt gave 73 runts in 32 runs. A clock buffer inside
the gate, stacked under a level-shifted AND, still left 0.3 V peak-to-peak at the load, because the
AND's clock pair could not switch from the buffer's swing at 1.14 V. The gate now takes its clock
from the oscillator drains: the AND's clock pair takes the drains through capacitors (full swing)
above the en pair, and the latches take the drains through capacitors too. buf_g is gone, and with
buf_d gone from the divider the CML buffer cell is no longer used. The output is
0.61 V peak-to-peak at the load at tt. The gating latch must settle within the half period in which
ck is low; at 0.3 mA it took about 60 ps, so the first pulse after release was a runt. At 1.5 mA with
350 ohm loads it is faster, and while gated 7/8 of the AND's current goes to ckp, so the rest level
matches the running trough. The first pulse is still at 66% of the settled peak at tt.

Output hold at power-down
-------------------------
A pull-down on ckp alone drew 0.85 mA in power-down: the AND's pairs, all on with their gates at vdd,
joined ckn to ckp through the tail node. The gating latch now hangs from a header gated by pon and
its outputs are pulled low while pon is low, so the en pair is off and ckn stays at vdd while ckp is
pulled to vss through its own header and pull-down.

Divider resting balanced
------------------------
In the whole circuit the divider never toggled, where the divider bench had started it from an
initial condition. With identical halves and its clock running, each tail-less latch pair rests in a
balanced state from which it does not leave: no noise breaks the symmetry in simulation, and a
static 8% load imbalance or a deliberate 2 fF wire imbalance did not start it either. The bias now
gives three start pulses, one for each stage, that hold the qn of the stage's master low until the
stage before it toggles (at tt about 1.1, 3.4 and 4.7 ns after pon rises). The first set of pulses
lasted 5 to 8 ns, because the tapped RC was loaded by its own later taps, and held the divider for
the whole run; the next set released the stages 0.4 ns apart, before the stage feeding each one was
toggling, so the last stage fell back to balance. buf_d gave the first stage only 0.15 V a side;
the divider now takes the drains directly (about 0.25 V a side at tt), and the latch loads went
from 1.5 to 2.2 kohm so that each stage clocks the next one hard enough to leave its balanced state.
The release times follow the rhigh resistors and the inverter thresholds, so they spread by about
2.3 times from ff_hot to ss_cold, and at ss_cold the last stage starts late.

Clock pair joining the outputs in power-down
--------------------------------------------
The first power-down bench of the whole circuit drew 2.3 mA at ff_hot. The AND's clock pair sat
straight on the drains, which rest at vdd in power-down, so both devices were on and joined ckn to
ckp through their common source while the hold pulled ckp to vss. The clock pair now takes the
drains through capacitors and is biased from pon through 1 kohm, so it is off in power-down; idd in
power-down is then 1.40 uA at ff_hot after 1 us (pdown bench).

Divider latches too weak at the slow corners
--------------------------------------------
With 6 um clock devices and 2.2 kohm loads, the divider's later stages started only about 10 ns
after enable at ss_cold and ss_hot (wake bench), so ready came after en had fallen. The clock devices
are now 10 um and the loads 1.8 kohm: the stages start within about 1 ns of their release and the
wake bench gives ready at every corner (9.57 ns at ss_cold, 9.40 ns at ss_hot, 7.46 ns at tt;
``signoff sim signoff/jelwake.toml wake --samples 0``). The divider then draws more, and enabled
power at tt rose from 13.2 to 14.3 mW.

Open rows and their attempts
----------------------------
Wake-up at the slow corners (8 ns): the wake bench gave no ready at ss_cold and ss_hot with the
first start pulses, 12.3 ns at ss_cold with pulses 0.4 ns apart, and 9.57 and 9.40 ns with stronger
divider latches. The time goes to the divider: its last stage starts about 5 ns after enable at the
slow corners, and the controller's reset synchroniser then waits for two more divided-clock edges,
where the plan had the divider running during the oscillator's growth. A divider that starts on its
own, without the balanced state, would give back about 3 ns.

Runts (0): the first pulse after release is 58 to 66% of the settled peak at tt in the gate's phase
sweep, and low at ss_cold and ss_hot in the wake bench (2 runts each). Three attempts: a 1.5 mA gating
latch with 350 ohm loads (first pulse 66%), gated current split 7:1 between ckp and ckn so that the
rest level equals the running trough (66%), a small AND with an output buffer (first pulse 31%,
output 0.46 V). The gating latch is open only while ck is low and does not settle within that half
period.

Bias start (1.5 ns): 0.56 to 1.07 ns over the corners with the first gate and divider, 2.33 to
3.14 ns in the last CI run. vg moves with the oscillator's common mode while the divider and the gate
start loading the drains.

Model start-up (15%): 38% with the growth rate taken at the susceptance crossing, 53.7% between
100 uV and 90% of the final amplitude with the growth rate of the closed tank's pole, because the
amplitude creeps for nanoseconds while the divider starts, and 15.1% (16.1% in the last CI run)
between 100 uV and half the final amplitude.
The transistor growth slows from the pole's 0.165 ns to about 0.3 ns once the gate swing passes
about 20 mV, which the model's saturation law does not follow.

Edges to release (exactly 3): 4 at tt, ss_cold and ff_cold in the last CI run, because the reset
synchroniser leaves reset only once the divider runs, after the comparator has already decided.

Turn-on dip: when en rises, ckp - ckn moves from -vdd to about -0.1 V within 0.5 ns before the gate's
current flows. The runt count starts at release, so it does not see this; a next stage with an
offset above 0.1 V would.

Review runs
-----------
``make div-sens`` (divider alone, 0.2 V a side, started from an initial condition) divides by exactly
8 at ss_cold at 8 and 10 GHz (duty 47.4% and 46.9%) and at ff_hot at 8, 10 and 12 GHz (duty 48.6 to
49.0%); at ss_cold at 12 GHz it fails. The divider draws 2.7 to 2.8 mA at ss_cold and 4.1 to 4.2 mA
at ff_hot.

``make gate-sweep`` (the gate alone at tt, release swept over 120 ps in 2 ps steps, rising and
falling, 122 runs in 8 minutes on 4 cores) gives a runt in every run: 175 in all. In the rising runs
it is the first pulse after release, 10 to 83% of the settled peak and down to 0.18 of the period
wide; in the falling runs the pulses are at least 0.47 of the period wide and 82% of the settled
peak, and the runts are the bench's own power-down, where its ideal drain source keeps running and
vbn drops at once. The output swing is 0.58 to 0.61 V peak-to-peak and the first full pulse comes
0.37 to 0.39 ns after release. The runt rows stay open.

Clock gate on the divider's phases
----------------------------------
The gate takes release from the controller and carries it to the 10 GHz clock through the
divider's own phases. A flip-flop on the /8 output samples release a full divided period after
the clkdiv edge that launched it. A latch on /4 (open while q4 is high), a flip-flop on /2
(sampling as q2 falls) and a flip-flop on ck follow, and each samples data launched by the
divided copy of its own clock. The last flip-flop's master is open while ck is low and samples
as ck rises. Its slave is the gating latch, open while ck is high, and it steers the tail of a
CML AND whose clock pair makes ckp rise while ck is low, so the gate state moves only while the
output is held low by the clock itself. ready is the gating latch's state through a CML-to-CMOS
stage, anded with en. ckp's load header is off, and the AND's clock pair unbiased, from
power-down until release rises, and again from the gate's closing until the next release, so
ckp sits near vss and ckn near vdd in every off state. A flag set by the first release after
pon masks the gating latch until then.

.. list-table:: Gate ports (``.subckt gate``)
   :header-rows: 1

   * - port
     - level
     - function
   * - dp, dn
     - oscillator drains, CM vdd
     - clock, taken through cap_cmim
   * - release
     - CMOS
     - from the controller, launched on a rising clkdiv edge
   * - en
     - CMOS, through 200 ohm
     - ready falls with it
   * - q8p, q8n, q4p, q4n
     - divider CML outputs
     - taken through cap_cmim, biased from vbn through rhigh
   * - q2p, q2n
     - divider CML output
     - dc-coupled onto the clock pairs of the /2 flip-flop, about 8 fF a side
   * - pon
     - CMOS
     - high while the bias is on
   * - ckp, ckn
     - CML, 200 ohm loads
     - gated clock; ckp below ckn while gated and held
   * - ready
     - CMOS
     - the gate is open
   * - vbn
     - 0.55 to 0.65 V
     - tail mirrors; clock gates through 3 to 20 kohm

The retiming margin is the setup and hold of the last flip-flop's master: from a crossing of
``a2p - a2n`` to the next rising crossing of ``ckac_p - ckac_n``, and from the rising crossing
before it. ``jelwake.measure.retiming_margin`` returns both. The wake bench must save
``xdut.xanalog.xgate.a2p``, ``a2n``, ``ckac_p`` and ``ckac_n`` for it.

Failures met on the way, all on the gate sweep bench (schematic, release 150 ps after a rising
/8 edge, 10 GHz, at the corner named):

* Latches clocked by /8, /4 and /2 through capacitors, with their clock pairs to vss and biased
  from vbn, held swings of 0.03 to 0.26 V (tt). The /2 output swings only 0.3 V a side, too
  little to switch such a pair, and the coupled gates' bias charged with a time constant near
  2 ns. The /8 and /4 latches now use long clock pairs, and the /2 flip-flop takes q2 dc-coupled
  onto clock pairs above a tail from vbn.
* Tails under ac-coupled clock pairs biased from vbn sat in triode (tail nodes 0.03 to 0.2 V,
  tt): the clock pair's source sits a Vgs below a gate that is itself near vbn. A separate bias
  of about 0.75 V from pon through rhigh (20 uA) reached only 0.2 V, because it had to charge
  every coupling capacitor. Both were dropped.
* A single /2 latch in place of the flip-flop let a4 through 12 ps after it had closed, so a2
  moved 13 ps after ck fell (tt). The /2 stage is a flip-flop again.
* With the last flip-flop sampling as ck falls, a2 moved 72 to 86 ps after a falling ck edge
  (d1 of the divider, 35 to 45 ps, plus the /2 flip-flop's clock-to-output), which left 14 to
  28 ps of setup at 10 GHz and none at 10.8 GHz. It samples as ck rises now, which accepts a2
  from 79 to 114 ps after a falling edge over the whole trim range.
* The clock pairs on ck took their bias through 8 kohm, which had reached only 0.48 V of
  0.63 V when release came (ss_cold), and the gating latch could not switch the AND fully
  (13 runts). They take it through 3 kohm now (2 runts); the two sides' clock currents cancel
  at vbn.
* The gating latch, fed by a master whose output swung 0.7 V, crossed 55 ps after it opened and
  cut the first pulse to 0.11 of the settled peak (tt). The master's loads went from 1.5 to
  0.8 kohm (first pulse 0.42).
* At ff_cold the retiming latches woke open at turn-on, opened the hold and raised ready for
  0.35 ns, 3 ns before release. The arming flag now masks them.
* With the output held only by its header, the AND's tail pulled current from ckn through the
  clock pair and fed ckp, which floated up to 0.39 V, and ckp - ckn rose to -0.44 V against a
  gated level of -0.48 V (ff_cold). The clock pair is now biased from the hold's complement, off
  while held; ckp - ckn then holds at -1.2 V until release. The inverter that drives that bias
  first took 1 ns to bias the pair, and the first pulses came weak (15 runts, tt); it is 8 um now.
* Today's divider stages stopped dividing by 8 at ss_hot under the gate's load (q8 periods of
  0.27 to 0.64 of 8 T), and still at 0.35 V a side. The bench drives its divider at 0.45 V a
  side, above the gate's 0.3 V, and fails a run whose /8 period is off by more than 3%.

The gate sweep (``make gate-sweep``: schematic, today's div2 stages for the phases, drains at
0.3 V a side, release 150 ps after a rising /8 edge, and 450 ps at 10 GHz) gives:

.. list-table:: Gate sweep, worst of the runs at each corner and frequency
   :header-rows: 1

   * - corner
     - GHz
     - setup, hold (ps)
     - first pulse (of peak, of T)
     - runts
     - ready after first full pulse (ps)
     - swing at load (V)
     - gate current (mA)
   * - tt
     - 9.2
     - 76.6, 32.0
     - 0.63, 0.39
     - 1
     - 166
     - 0.505
     - 3.68
   * - tt
     - 10
     - 63.5, 36.0
     - 0.21, 0.23
     - 1
     - 192
     - 0.477
     - 3.68
   * - tt
     - 10.8
     - 51.0, 41.3
     - 0.86, 0.45
     - 2
     - 173
     - 0.452
     - 3.68
   * - ss_cold
     - 9.2
     - 58.6, 46.3
     - 0.72, 0.42
     - 3
     - 231
     - 0.415
     - 2.62
   * - ss_cold
     - 10
     - 36.0, 55.9
     - 0.24, 0.24
     - 3
     - 272
     - 0.393
     - 2.64
   * - ss_cold
     - 10.8
     - 14.6, 3.7
     - 0.67, 0.40
     - 3
     - 227
     - 0.371
     - 2.62
   * - ss_hot
     - 9.2
     - 69.0, 38.4
     - 0.72, 0.42
     - 3
     - 204
     - 0.393
     - 2.75
   * - ss_hot
     - 10
     - 49.5, 44.6
     - 0.30, 0.28
     - 3
     - 252
     - 0.371
     - 2.76
   * - ss_hot
     - 10.8
     - no run: the bench's divider does not divide by 8
     - 
     - 
     - 
     - 
     - 
   * - ff_cold
     - 9.2
     - 83.0, 25.6
     - 0.93, 0.47
     - 0
     - 136
     - 0.601
     - 4.78
   * - ff_cold
     - 10
     - 71.2, 28.7
     - 0.85, 0.45
     - 0
     - 142
     - 0.571
     - 4.77
   * - ff_cold
     - 10.8
     - 61.0, 31.6
     - 0.75, 0.42
     - 1
     - 110
     - 0.543
     - 4.77
   * - ff_hot
     - 9.2
     - 85.5, 23.1
     - 0.92, 0.47
     - 0
     - 141
     - 0.546
     - 4.89
   * - ff_hot
     - 10
     - 73.5, 26.3
     - 0.82, 0.44
     - 0
     - 147
     - 0.520
     - 4.89
   * - ff_hot
     - 10.8
     - 63.2, 29.3
     - 0.66, 0.40
     - 1
     - 117
     - 0.495
     - 4.89

From power-down through turn-on to release, ckp - ckn sits at -1.2 V (ckp held near vss), and it
rises to the gated level only after release, while the gate is still closed. After the gate has
closed it falls back from the gated level to -1.2 V through the end of the hold-off and the
power-down. At no corner did it pass the upper edge of the gated level by more than 19 mV (ff_hot,
10.8 GHz), which is the gated level's own ripple.

Open items and their attempts:

* Runts (0): 1 to 3 in most runs, the first pulse at 0.21 to 0.93 of the settled peak and 0.23
  to 0.47 of the period; the last pulse is cut the same way. The gating latch crosses about
  40 ps after it opens, close to the 46 to 54 ps half period, and its input arrives from the
  master about 37 ps after the master opens. Attempts: a 560 ohm gating latch with 16 um clock
  pairs (first pulse 0.42 at tt), 300 ohm of lag before the AND's clock pair (0.43), 500 ohm of
  lag with 20 um clock devices (0.43, swing 0.415 V), a 400 ohm gating latch with an 8 um gate
  pair (0.48 at tt, 10 runts at ss_cold), tails from vbn under the master and the gating latch
  (tail nodes at 0.03 to 0.14 V, 33 runts at tt).
* Retiming margin at ss_cold, 10.8 GHz: hold 3.7 ps. There the rising a2 edge came 50 ps after a
  falling ck edge and the falling one 124 ps, so the /2 flip-flop's two edges differ by 74 ps.
  At ff_hot, 9.2 GHz, hold is 23.1 ps.
* ready rises 110 to 272 ps after the first full pulse, against 0.1 ns in the wake-up budget.
* Current 3.68 mA at tt against about 3.5 mA; the clock pairs to vss draw 4.9 mA at ff_hot.
* At the slow corners the gating latch's swing does not turn the gate pair fully off, so the
  gated level carries clock ripple up to -0.14 V, and the swing at the load is 0.37 to 0.42 V
  with the bench's diode reference.

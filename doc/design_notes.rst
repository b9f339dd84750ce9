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

Drawn core
----------
The core is drawn by ``layout/core.tcl``, a Magic script that paints every device and wire itself
and keeps the sizes as variables at its top. ``make layout`` runs it and writes
``build/layout/core.gds``, then ``jelwake.gds_marks`` adds the nSD and EXTBlock layers that Magic
leaves off the rhigh resistors. ``make layout-png`` draws ``doc/core_layout.png`` with KLayout.

.. image:: core_layout.png

Each device of the pair is drawn as two halves of ten 5 um fingers, each half in its own diffusion,
in the order dummy, A, B, B, A, dummy (A is M1, B is M2). Source strips are shared between fingers,
and the dummies have every terminal on vss. Four metal2 tracks run over the fingers (sp, dp, dn, sn
from the bottom), so each drain track sees its own source and the other drain, and the gate tracks
lie above with 1 um between them. The source capacitors sit below the pair and the trim bank above
it, the n half mirrored from the p half about the pair's axis, with the four bit inverters in one
well on the left. A substrate tap ring surrounds the pair, every bank row has a tap strip below it
and one more lies above the top row, and all are joined in metal1 to one vss. The drawn core is
68.8 um by 98.3 um (6763 um2, drawn layout, ``signoff run signoff/core.toml`` in the CI run of
83b47d2) with the re-centred bank below; it was 68.8 um by 59.7 um with the
first bank.

``signoff run signoff/core.toml`` (the core alone at tt, ss_hot and ff_cold) passes: DRC clean in
the kit's deck, the layout matches the schematic, and the excess ratio at code 8 on the extracted
core is 4.54 (tt), 3.29 (ss_hot) and 6.40 (ff_cold) against a least value of 3. The core's
estimated wire loads have left the schematic, and ``signoff/jelwake.toml`` gives the core its
layout, so the whole-circuit benches simulate the extracted core.

Extracted wiring capacitance, in fF (``signoff extract signoff/core.toml core``):

==== ===== ======
net  total to vss
==== ===== ======
gp   13.95 6.79
gn   14.04 7.62
dp   22.70 1.00
dn   22.64 0.91
sp   31.04 8.62
sn   29.61 6.04
==== ===== ======

The largest single terms are drain to own source (17.2 fF a side, mostly the interleaved source and
drain strips of the fingers), gp to gn (1.55 fF) and drain to drain (2.33 fF).

Sizing figures at tt, code 8 (``python3 -m jelwake.sizing``, with ``--netlist
build/extracted/core.spice`` for the extracted core):

============================ ========= =========
figure                       schematic extracted
============================ ========= =========
excess ratio                 4.97      4.54
negative conductance (mS)    1.885     2.000
gate capacitance (fF)        72.4      84.2
susceptance crossing (GHz)   9.82      9.11
pole frequency (GHz)         9.55      8.81
growth rate (1/ns)           6.17      5.31
============================ ========= =========

The schematic column is the schematic without wire estimates. With its 5 fF estimates the
datasheet gave an excess ratio of 4.8 at tt.

Bank capacitor under the kit's least MIM area
---------------------------------------------
The least significant bank capacitor of the schematic, 1.14 um by 1.14 um, is 1.2996 um2, and the
kit's DRC deck refuses it (MIM.f, least area 1.30 um2, both bit 0 capacitors). It is drawn 1.145 um
long, 0.4% larger, which the layout-versus-schematic match accepts. The re-centred bank below
starts at 2.28 um by 2.0 um (4.56 um2) in both the schematic and the layout.

MIM, via and top metal rules
----------------------------
The first draw had three rule failures that Magic's own check found before the kit's deck. Via4
lay within 0.81 um of the source capacitors (MIM.i) where the bottom plates met the tap ring, so
the capacitors moved 1 um down and a metal5 bridge joins their plates to the ring's via stack. The
top-plate straps were 1 um wide against the least TopMetal1 width of 1.64 um (TM1.a), and the
TopVia1 enclosure needs 0.32 um, so every TopMetal1 strap and pad is now 1.64 um. A small MIM takes
its TopVia1 only where Magic's mimcc covers the whole capacitor, so mimcc is drawn over the full
MIM area.

rhigh without its marker layers
-------------------------------
Magic writes the rhigh bodies with pSD but without nSD (7/0) and EXTBlock (111/0), so the match
found no resistor at all (0 rhigh in the layout, 8 in the schematic, and every bank net unmatched).
``jelwake.gds_marks`` copies the pSD shape over each resistor body onto both layers, as the kit's
PCell draws them, and the layout then matches.

Trim switch out of reach of a substrate tie
-------------------------------------------
The kit's latch-up rule LU.b allows at most 20 um from any part of N+ active outside NWell to a
substrate tie. The kit's KLayout deck passes a whole active shape once one part of it is within
20 um, so it passes bit 3's 28 um switch, whose upper end is 28.7 um from the tap strip below its
row when the bank has strips below its rows only. Fix: one more tap strip above the top row, which
puts the farthest part of N+ active 15.65 um from a tie (the middle of that switch) and adds
1.03 um to the core's height (drawn layout, pytest in the CI run of 83b47d2). ``python3 -m
jelwake.tie_reach build/layout/core.gds`` measures every part, and pytest runs it on the drawn core
and on a copy drawn with the planted fault ``tests/faults/layout_no_top_taps.patch``, which it
reports at (0, 71.65) with 28.70 um. The extracted core (``signoff run signoff/core.toml --only
drawn`` on 83b47d2 against 10136d3, capacitance only) differs only in wiring to vss: trimb3 gains
0.46 fF, trim3 0.05 fF, and the bank nodes of bit 3 lose 0.0002 fF.

Gate capacitance of the first draw
----------------------------------
The first draw had 0.8 um gate tracks 0.3 um apart and 1 um source and drain tracks 0.25 um apart.
Extracted, gp to gn was 4.37 fF and dp to sp 20.6 fF, and at tt the core's gate capacitance rose
from 72.4 fF (schematic) to 87.0 fF, the susceptance crossing fell from 9.82 to 8.96 GHz and the
excess ratio from 4.97 to 4.36. Tracks of 0.5 um (gate) and 0.7 um (source and drain) with wider
gaps, and 1.64 um top-plate straps, bring gp to gn to 1.55 fF and dp to sp to 17.2 fF, the gate
capacitance to 84.2 fF, the crossing to 9.11 GHz and the excess ratio to 4.54. Of the 11.8 fF that
remain, 3.6 fF stay with every wiring capacitor removed. They come from the pair being extracted as
twenty single-finger devices a side with their own junction areas: with the schematic's two ng=20
devices put back in that netlist the gate capacitance is 72.3 fF again. The top-plate straps over
the bank add 2.4 fF a side to vss.

Trim range lost to the extracted core
-------------------------------------
The trim search at tt (``signoff sim signoff/jelwake.toml trim --corner tt``) gives 10.047 GHz at
code 8 and 0.14% error at code 10 on the schematic without wire estimates, but 9.136 GHz at code 8
and 9.330 GHz at code 0 on the extracted core, an error of 6.7% at the best code. The whole bank
spans only a few percent, so no code reaches 10 GHz, and the trim row fails until the tank is
re-centred. About 9.5% more frequency is needed at code 8, which is roughly 17% less capacitance at
the gates or a gate inductor near 3.0 nH in place of 3.6 nH.

Divider that starts by itself
-----------------------------
The start pulses are gone. Every latch is one unit of about 0.1 mA (1 um data and cross pairs, a
2.7 um track clock device against a 1.4 um hold one, 7.4 kohm loads), and the stages take it with
m = 8, 2 and 1. With the track side twice the hold side, the data pair can flip the cross pair at a
balanced clock, so a stage whose cross pair has gm*R above one is a ring that free-runs. The load on
qn is 5% higher than on q, so that a run with no mismatch and no noise leaves the balanced state as
the bias comes up. Stages 2 and 3 turn on a second 1 um cross pair (gates on q and qn) for the gain,
and the first stage leaves it off (gates on vss) for speed. The second stage is clocked from the
first stage's master, so that the gate's flop on q2 and the second stage load different latches.
pon is not used inside the divider.

The divider bench (``make div-sens``, schematic) drives div8 with its c2c and a 15 fF cap_cmim on
each side of q2, q4 and the output, through 75 ohm a side. Its bias stand-in (400 uA into eight
1 um diodes) is switched on with pon at 0.1 ns, and the drive grows from 0.1 mV a side at 3 ns with
a 0.2 ns time constant to 0.35 V a side at 10 GHz, so that it passes 0.09 V a side at 4.48 ns. The
second run has no drive. t_divide is the first clkdiv rising edge after which every period is
within 2% of eight drive periods (``jelwake.measure.divide_time``).

====================================  ======  ========  ========  ========  =======
figure                                tt      ss_cold   ss_hot    ff_cold   ff_hot
====================================  ======  ========  ========  ========  =======
clkdiv free-running, no drive (GHz)   1.40    1.10      1.19      2.24      2.24
first clkdiv edge, no drive (ns)      5.05    5.82      4.71      4.66      1.73
first stage free-running, no drive    no      4.4 GHz   4.2 GHz   no        no
t_divide (ns)                         6.29    6.69      never     6.62      6.21
drive at t_divide (mV a side)         325     328       \-        324       320
t_divide after 0.09 V a side (ns)     1.81    2.21      \-        2.14      1.73
divider supply, dividing (mA)         2.36    1.75      1.94      2.76      3.07
====================================  ======  ========  ========  ========  =======

At ss_hot the chain divides 9.4 GHz (t_divide 7.51 ns at 326 mV a side) but not 10 GHz, where the
first stage runs at 4.2 to 4.4 GHz with the drive saturated. The ss_hot current is from the 9.4 GHz
run.

The divider does not yet meet its start-up rows. The first stage free-runs only at the slow
corners, and at tt and the fast corners it rests balanced until the drive forces it, so the chain
divides by 8 only once the drive has saturated, 1.7 to 2.2 ns after it passes the detector
threshold. Stages 2 and 3 leave the balanced state at every corner, but only 3 to 5 ns after pon in
this bench, because the clock gates reach their bias about 2 ns after pon and the rings then grow
slowly from the 5% load imbalance. The free-running clkdiv (up to 2.24 GHz) is faster than the
controller's 0.75 ns clock. The six latches draw 2.36 mA at tt, above the 2 mA budget. Attempts,
on the chain with its loads:

- The previous latch with a 2% load imbalance free-ran at 3.5 GHz (one stage with 25 fF a side, tt,
  constant drive) and divided at 0.2 V a side but not at 0.1 V.
- One unit for all three stages at m = 4, 2 and 1 either did not free-run (cross pair gm*R below one
  at 0.08 to 0.11 mA a unit) or free-ran the first stage at only 3.1 GHz with 1.4 mA (tt).
- A first stage at m = 6 with 12 um rhigh bias resistors locked to a constant 10 GHz drive of 40 mV a
  side at tt (1.79 mA in all) and 90 mV at ss_cold and ff_hot, and not at 90 mV at ss_hot, where it
  free-ran at 4.3 GHz against the 5 GHz that the drive needs. On the growing drive the same chain
  locked only at the saturated drive, and not at all at the slow corners.
- The first stage at m = 6 and its cross pair at gm*R = 1.02 (tt, operating point) does not free-run.
  Wider cross pairs (1.5 um) make it free-run at tt (4.0 GHz) but then it no longer divides 10 GHz at
  all, and 16 um loads lose ss_cold. A track to hold ratio of 2.2 to 1.8 loses every corner.
- The clock devices sit in triode (0.17 V at tt and 0.12 V at ss_hot across them), because the data
  pair's gate-source voltage and the 0.38 V drop of the loads leave no headroom at 1.14 V. Clock
  devices at 0.26 um length, wider data pairs and lower loads were tried on the first stage alone and
  did not lock below 110 mV a side on the growing drive at any corner.

A first stage that free-runs near 5 GHz at every corner needs either more current than the budget
or a latch with more headroom than the tail-less stack gives at 1.14 V.

Bias outputs slowed by the clock inputs and the core's common mode
------------------------------------------------------------------
The first whole circuit's bias took 2.3 to 3.1 ns to settle within 5%, because the divider's and
the gate's ac-coupled clock gates were biased straight from vbn and vg moved with the core's
common-mode charge. The coupled clock gates now take their bias from vbc, a branch of its own
(200 uA into four 1 um diodes at the reference's current density, 100 fF), and vbn feeds only dc
tails. vbc then had to charge every clock-gate node through the bias resistors from its 200 uA and
took 4.2 ns, and vg (0.8 kohm source) took 3.4 ns (bias bench with the first divider and gate, tt).

A boost now lasts through the core's growth, about 3 ns after enable: a copy of the vg divider at
an eighth of its resistance and a copy of the vbc branch at four times its current, each at the
same level as its main branch. The first boost switched its top and bottom devices off together
and pulled vg down by 0.1 V as it ended, because the two switches do not turn off at the same gate
voltage; slowing their gates did not help. Each boost now leaves its output through a pass device
at its tap first, and the branch is switched off about 0.5 ns later, so the end of the boost moves
nothing. The boost and the hold-off are taken from hold_b, ahead of the heavily loaded pon, and
pon's inverter is twice as wide. A 0.5 pF capacitor at the gate inductor's centre tap was tried
against the common-mode charge: it slowed vg to 1.43 ns and was removed, because the boosted
divider already holds vg within 1% through the growth. With the first divider and gate as loads,
vbn settles in 0.80 ns, pon in 0.61 ns and vg in 0.92 ns after enable (tt); vbc, loaded by that
divider's clock gates, still took 4.2 ns.

The hold-off capacitor went from 32 to 100 fF, so that pon stays high about 6 ns after en falls,
longer than the controller's two synchroniser flops, the /8 retiming period and the gate closing.

Controller timing on the flow
-----------------------------
With release taken after one counted edge, amp_ok enters release's flop through two gates. At a
0.74 ns clock (10.8 GHz divided by 8) that path missed setup by 0.068 ns at the flow's slow corner,
and by 0.043 ns once count no longer depended on release. The flow's own input buffer on amp_ok took
0.107 ns of it; with DONT_BUFFER_PORTS the setup slack is +0.031 ns and the hold slack +0.082 ns.

Trim bank re-centred on the extracted core
------------------------------------------
The extracted core's gate capacitance rises steeply with frequency, because the drain tank's Miller
feedback through Cgd grows toward the drain resonance. At tt with the first bank switched off it is
77.7 fF at 9 GHz, 98.9 fF at 10 GHz and 115.5 fF at 10.5 GHz (differential, from the Y-parameters of
``jelwake.sizing``), and the negative conductance peaks near 10 GHz and falls to less than half by
11 GHz. Near 10 GHz a femtofarad of bank capacitance therefore moves the frequency by only about
20 MHz, against 29 MHz at 9.1 GHz, and a gate inductor of 3.0 nH alone brought code 8 only to
9.54 GHz (small-signal, tt). With the gate inductor cut to 2.4 nH the first bank (1.3 to 10.4 um2
capacitors) spanned about 1.7% around 10 GHz, far short of 2% to spare on both sides.

The gate inductor is now 2.05 nH and the bank capacitors and switches are 3.5 times larger:

==== ====================== ============== ======================
bit  capacitor (um)         switch (um)    capacitance (fF, tt)
==== ====================== ============== ======================
0    2.28 by 2.0            3.5            7.2
1    2.28 by 4.0            7              14.2
2    2.28 by 8.0            14             28.2
3    2.28 by 16.0           28             56.2
==== ====================== ============== ======================

Each switch keeps the old ratio of width to capacitance. Its on resistance is 705 ohm um at tt
(908 ohm um at ss_hot), so the differential Q of a bit is about 22 at tt. The capacitors grow toward
the pair's axis, so their outer edges stay 0.81 um from the via4 stacks (MIM.i). The switches stay
single fingers, so the bank rows are as tall as the switches and the core is 37.5 um taller. The
longer top-plate straps add 3.1 fF of wiring to each gate (17.1 fF on gp). DRC and the
layout-versus-schematic match pass (``signoff run signoff/core.toml``).

The trim bench now also simulates codes 0 and 15, prints f_code0_ghz, f_code15_ghz,
range_above_pct and range_below_pct, and runs for 8 ns in place of 5 ns, because at ss_hot code 0
still grows through 5 ns. The rows trim_range_above and trim_range_below hold the two ranges at
2% or more. Extracted core, ``signoff sim signoff/jelwake.toml trim --corner CORNER --samples 0``:

========= ========== ========== =========== ========= ========= ======== ========= =========
corner    code 0     code 8     code 15     best code error (%) step (%) above (%) below (%)
========= ========== ========== =========== ========= ========= ======== ========= =========
tt        10.362     9.950      9.577       7         0.21      0.72     3.62      4.23
ss_cold   10.348     9.872      9.442       6         0.08      0.82     3.48      5.58
ss_hot    10.370     9.911      9.438       7         0.06      0.84     3.70      5.62
ff_cold   10.331     9.970      9.657       8         0.30      0.62     3.31      3.43
ff_hot    10.386     10.018     9.696       8         0.18      0.63     3.86      3.04
========= ========== ========== =========== ========= ========= ======== ========= =========

Frequencies are in GHz, and the largest step is between codes 7 and 8 at every corner. The same
bench on the schematic (no wiring capacitance) at codes 0, 8 and 15 gives 11.446, 10.849 and
10.298 GHz at tt, 11.462, 10.772 and 10.133 GHz at ss_cold, 11.483, 10.841 and 10.179 GHz at
ss_hot, 11.347, 10.817 and 10.356 GHz at ff_cold, and 11.437, 10.897 and 10.424 GHz at ff_hot, so
the schematic alone no longer reaches 9.8 GHz at any corner and the tank is centred for the
extracted core only.

Excess ratio at 10 GHz
----------------------
The excess ratio compares the core's negative conductance with the gate inductor's loss, which at
resonance is the tank capacitance times 2 pi 10 GHz / Q. At 10 GHz it is set by the core's own
capacitance there, whatever the inductor. ``jelwake.sizing`` now reads the gate inductance from the
top level in place of a fixed 3.6 nH. The row core_excess (3 or more at code 8) fails at ss_hot.
Attempts, all on the extracted core at code 8:

- the first bank with a 2.4 nH gate inductor (code 8 at 10.10 GHz at ss_hot, small-signal) gives
  2.97 at ss_hot, 4.32 at tt and 6.17 at ff_cold, and a range of 0.8% above and none below 10 GHz
  at the worst corners (small-signal figures);
- the bank three times larger, with 2.0 to 2.1 nH, gives 2.39 to 2.48 at ss_hot (bank scaled in
  the extracted netlist, small-signal);
- the drawn bank 3.5 times larger with 2.05 nH gives 3.45 (tt), 2.37 (ss_hot) and 4.99 (ff_cold)
  (``signoff run signoff/core.toml``).

With the first bank switched off the core reaches only about 3.3 at ss_hot at 10 GHz (1.65 mS
against 95 fF), so no bank that spans 2% beyond 10 GHz on both sides keeps 3 there. The growth
rate of the closed tank's pole at code 8 falls with the excess: 3.45, 2.89, 2.12, 4.67 and
3.94 per ns at tt, ss_cold, ss_hot, ff_cold and ff_hot, against 5.31, 4.64, 3.84, 6.38 and 5.86 per
ns with the 3.6 nH inductor and the first bank at 8.7 to 8.9 GHz. From 100 uV to the 0.35 V
threshold that costs about 0.8 ns at tt, 1.1 ns at ss_cold and 1.7 ns at ss_hot. A 1.6 nH drain
inductor lowers the dispersion (110.6 against 131.9 fF at 10 GHz, tt, code 8, 2.05 nH gate
inductor) but lowers the negative conductance as much, so the excess at 10 GHz stays at 3.3 (tt)
and 2.3 (ss_hot). A larger excess at 10 GHz needs more negative conductance for the core's
capacitance, which is a change of the pair, its source capacitors or its tail current.

The wake bench shows the same cost (``signoff sim signoff/jelwake.toml wake --corner ss_cold,ss_hot
--samples 0``, extracted core). The swing reaches the detector threshold 4.30 ns (ss_cold) and
5.58 ns (ss_hot) after enable, against 2.97 and 3.44 ns with the 3.6 nH inductor and the first bank
on the same bench, and the wake-up grows from 9.57 to 10.45 ns at ss_cold and from 8.86 to 9.90 ns
at ss_hot. The settled swing is 0.98 V (ss_cold) and 0.87 V (ss_hot), and the runt count is 1 and 2
against 1 and 1 before.

Excess ratio after the re-centred tank
--------------------------------------
With the 2.05 nH gate inductor and the larger bank, the gate inductor's loss conductance at the
tank capacitance rose and the excess ratio at code 8 fell to 2.37 at ss_hot (3.45 at tt), and the
swing reached the detector threshold up to 2.1 ns later at the slow corners. Sinks of 1.5 mA a side
gave 3.28 at ss_hot with the first gate and divider as loads, but 2.84 once the retimed gate and the
free-running divider were in place (``signoff run signoff/core.toml``, extracted core). The tail
sinks are now 1.75 mA a side (35 units of 50 uA): 3.21 at ss_hot with a growth rate of 3.36 per ns
(``python3 -m jelwake.sizing --corner ss_hot --netlist build/extracted/core.spice``). Sinks of 2 mA
gave 3.55, but the gates already reach 1.41 V above their drains at ff_cold with 1.5 mA.

Clock gate on the divider's phases
----------------------------------
The gate takes release from the controller and carries it to the 10 GHz clock through the
divider's own phases. A two-latch stage on the /8 output takes release at the first edge of q8,
rising or falling, at which it has settled ("Ladder latency at the slow corners"). A latch on /4
(open while q4 is high), a flip-flop on /2 (sampling as q2 falls) and a flip-flop on ck follow,
and each samples data launched by the divided copy of its own clock. The last flip-flop's master
is open while ck is low and samples as ck rises. Its slave is the gating latch, open while ck is
high, and it steers the tail of a CML AND whose clock pair makes ckp rise while ck is low, so the
gate state moves only while the output is held low by the clock itself. ready is the gating latch's
state through a CML-to-CMOS stage, anded with en. ckp's load header is off, and the AND's clock
pair unbiased, from power-down until release rises, and again from the gate's closing until the
next release, so ckp sits near vss and ckn near vdd in every off state. A flag set by the first
release after pon masks the gating latch until then.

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
* The divider stages of that cut stopped dividing by 8 at ss_hot under the gate's load (q8 periods of
  0.27 to 0.64 of 8 T), and still at 0.35 V a side. The bench drives its divider at 0.45 V a
  side, above the gate's 0.3 V, and fails a run whose /8 period is off by more than 3%.

The gate sweep (``make gate-sweep``: schematic, the div2 stages of that cut for the phases, drains at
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

Divider started by its later stages
-----------------------------------
The first stage still rests balanced until the drive forces it, so the divided clock now comes
from the later stages, which leave the balanced state by themselves as soon as their current flows.
The latch unit keeps its data, cross and clock devices, and two options take the place of the
second cross pair. A 1.3 um hold helper, gated by hb, carries a constant share of the hold current
when hb is on vbn, which evens the hold side with the track side at a balanced clock. An upper
6 um load segment in series with each load is shorted when lq and lqn are on vdd. The clock-gate
bias resistors are 0.5x2 um rhigh (about 6 kohm), down from 0.5x4 um.

=====  ===  =======  =========  ==========================================================
stage  m    hb       lq, lqn    role
=====  ===  =======  =========  ==========================================================
1      8    vss      vdd        divides 10 GHz, 7.4 kohm loads
2      2    vbn      vdd        starts by itself, divides 5 GHz
3      1    vbn      open       starts first (about 10.4 kohm loads) and runs clkdiv alone
=====  ===  =======  =========  ==========================================================

The divider bench now biases the divider from a stand-in of vbc (200 uA into four 1x0.26 um diodes
with 140 fF, and an 800 uA boost from a 16 um diode at the same current density through a switch for
the first 3 ns) and the c2c from the old vbn stand-in. Time runs from the bias turning on, so the
bias's own delay after enable comes on top. With 640 fF in place of the divider, this stand-in
reaches 0.42 V at 0.5 ns and 0.61 V at 1 ns (tt), and the divider's current follows it, 0.6 mA at 1
ns against 2.4 mA settled, which sets most of the start. No run has mismatch, and every later stage
leaves the balanced state from the 5% load imbalance alone.

With the drive growing from 0.1 mV at 3 ns (``make div-sens``, schematic, 0.09 V a side at 4.48 ns):

====================================  ======  ========  ========  ========  =======
figure                                tt      ss_cold   ss_hot    ff_cold   ff_hot
====================================  ======  ========  ========  ========  =======
first clkdiv edge (ns)                1.88    3.37      2.94      1.54      1.41
clkdiv free-running, no drive (GHz)   1.42    1.26      1.21      1.56      1.55
t_divide (ns)                         6.02    5.65      5.23      6.14      5.92
drive at t_divide (mV a side)         312     315       296       310       303
t_divide after 0.09 V a side (ns)     1.54    1.17      0.75      1.66      1.44
divider supply, dividing (mA)         2.44    1.83      1.97      2.83      3.12
====================================  ======  ========  ========  ========  =======

The first edge is the same with no drive. With the drive started so that it passes 0.09 V a side
about when the whole circuit's swing passes the detector threshold (0.3 ns start at tt and the fast
corners, 0.8 ns at ss_hot, 1.2 ns at ss_cold), t_divide is 3.92 ns (tt), 4.96 ns (ss_cold),
5.24 ns (ss_hot), 3.54 ns (ff_cold) and 3.32 ns (ff_hot), 1.5 to 3.0 ns after the crossing. The
chain divides 10.8 GHz at tt and ss_cold (t_divide 5.99 and 6.39 ns) and 9.2 GHz at ss_hot, ff_cold
and ff_hot (6.07, 6.21 and 5.97 ns). At ss_hot it divides 10 GHz at full swing, which the previous divider did not, but not
10.8 GHz, where the first stage does not toggle at all; that corner and frequency stay open.

The lock level did not move much. The first stage locks only close to the settled drive at every
corner, so the chain divides by 8 about 1 to 3 ns after the drive passes the detector threshold
instead of before it. Because the drive grows threefold in 0.2 ns, the level read at t_divide also
runs high while a stage pulls in. clkdiv's first edge comes 1.4 to 1.9 ns after the bias turns on
at tt and the fast corners, but 2.9 to 3.4 ns at the slow corners.

Attempts, on the chain with its loads (tt and ss_hot unless said, growing drive, a parametric copy
of the unit):

- First stages that free-run at 2.3 to 4.6 GHz (equal or 2.4:1.8 track and hold, 1 to 2 um data
  and cross pairs, 10 to 14 um loads) start 1.7 to 6 ns after the bias, and the faster they run,
  the later they start. The one that free-ran at 5.2 GHz at tt still locked only at 194 mV a side
  (tt) and 281 mV (ss_hot). Those that free-ran below 4 GHz at ss_hot did not divide 10 GHz there.
- The hold helper on the first stage as well made it free-run from 1.6 ns (ff_hot) to 3.4 ns
  (ss_hot), but it then did not divide 10 GHz at ss_hot.
- Later stages built for the fastest start (equal track and hold, 1.5 um pairs, 10.4 kohm, m = 1)
  gave the first clkdiv edge at 1.79 ns (tt) and 2.28 ns (ss_hot), but the second stage could not
  divide 5 GHz, so the chain never divided by 8.
- With 0.5x1 um bias resistors the first edge came 0.1 ns sooner, but the clock coupling's corner
  rose to about 4.4 GHz (by hand, 9.4 fF and the clock gate against about 3 kohm), above the last
  stage's 2.5 GHz clock, and the chain did not divide at ff_hot. A 0.8 um helper divided at every
  corner with the first edge at 2.32 ns (tt) and 3.79 ns (ss_cold). The helper off in the second
  stage lost the lock at ss_hot with the early drive.
- With the second stage's helper off, a longer upper segment for the last stage (9 and 7.5 um) moved
  the ss_cold first edge to 2.7 ns but lost 10 GHz at ss_hot, and 12 um lower segments did not bring
  10.8 GHz at ss_hot either.

A first edge near 1 ns at the slow corners needs vbc within about 5% by 0.5 ns. A lock below 0.09 V
a side needs a first stage whose free-running frequency stays near 5 GHz at every corner, which none
of the tail-less latches tried reached within the current.

Power-down current through the ready comparator
-----------------------------------------------
The first power-down run with the retimed gate drew 131 uA at tt (operating point of the whole
circuit with en low). The gate's CML-to-CMOS comparator for ready parked ca at vdd and cb at vss
while pon was low, but its input pair stays on in power-down, because the gating latch's outputs
rest at vdd, and it joined the two parking devices through the tail node. cb is now parked at vdd
like ca, and the same operating point draws 26 nA at tt and 1.43 uA at ff_hot.

Divider current at the slow corners
-----------------------------------
In the whole circuit the divider's second pass gave its first clkdiv edge only 8.8 ns after enable
at ss_cold and ss_hot (wake bench, ``signoff sim``), where its own bench gave 3 to 3.4 ns. The
first stage drew almost nothing until vbc had settled within a few percent: the clock devices are
0.13 um long, and vbc came from 0.26 um diodes, so at ss_cold their current fell steeply for a small
shortfall of vbc. vbc's diodes are now 0.13 um long like the clock devices, the branch carries
400 uA, and the boost's pass device is 60 um wide, so it does not drop 60 to 90 mV while the clock
gates behind their resistors are still charging. The first edge then came 6.1 ns after enable at
ss_cold and 4.5 ns at ss_hot, where the first stage divides 10 GHz only about 3 ns after the drains
have reached their full swing.

Divider started from a preset
-----------------------------
Every latch now starts far from balance. While vbc is below about three quarters of its level, a
sense in each latch (a 2 um NMOS on vbc against a 2 uA PMOS load) holds bp high. bp pulls q low
through a 0.3 um NMOS and closes two 0.6 um NMOS switches from vbc to the clock gates, so the gates
follow vbc with no kilohm resistor in the path. When vbc passes the sense, bp falls, the preset and
the bypass let go together, and each stage moves from its preset at once. q's load hangs from a PMOS
header switched by pon, with an always-on copy in the qn load, so the preset draws no current in
power-down. Each master is wired with its inputs and outputs swapped, so its preset leaves it high
and the slave moves first. The unit is 1.5 um data and cross pairs, a 4.5 um track device and a 2 um
hold device, taken with m = 8, 2 and 2; stages 2 and 3 turn on a 1.5 um hold helper, and stage 3
opens its upper load segments. In the bias, vbc gets a start of its own: a 24 um PMOS, enabled by
pon, feeds vbc until a sense on vbc (1 um NMOS against a 0.15/2 um PMOS) trips near its level.

``make div-sens`` (schematic) now biases the divider from the bias cell, started by bias_en through
1 kohm, with the gate's load on vbc as gate capacitance and its two clock-gate RC branches, the
gate's flop loads on q2, q4 and the output, c2c, and the drains through 75 ohm. The first run has
no drive; the others hold a constant sine at the drains, and the smallest drive that divides 9.3,
10 and 10.5 GHz by exactly 2 over the last 1.5 ns of a 5 ns run is found by four geometric
bisection steps between 20 and 350 mV a side. Times are from pon rising.

=========================================  ======  ========  ========  ========  =======
figure                                     tt      ss_cold   ss_hot    ff_cold   ff_hot
=========================================  ======  ========  ========  ========  =======
first clkdiv edge, no drive (ns)           1.50    2.08      1.97      1.15      1.07
second clkdiv edge, no drive (ns)          2.29    2.92      2.85      1.87      1.69
first stage free-running (GHz)             4.32    4.01      3.79      4.82      4.71
clkdiv free-running (GHz)                  1.05    0.99      0.96      1.27      1.67
drive at the clock gates, 9.3 GHz (mV)     63      none      none      64        87
drive at the drains, 9.3 GHz (mV a side)   109     none      none      110       153
drive at the clock gates, 10 GHz (mV)      108     none      none      87        101
drive at the drains, 10 GHz (mV a side)    183     none      none      155       181
drive at the clock gates, 10.5 GHz (mV)    none    none      none      102       120
divider supply, no drive (mA)              2.88    1.96      2.11      3.90      3.91
divider supply, dividing 10 GHz (mA)       2.93    \-        \-        3.98      3.97
=========================================  ======  ========  ========  ========  =======

"none" means no division by 2 up to 350 mV a side at the drains. This cut misses the divider's
rows: the first edge comes 1.07 to 2.08 ns after pon against 1.0 ns, the first stage free-runs
below 4.0 GHz at ss_hot, it does not divide at all at the slow corners nor at 10.5 GHz at tt, and
it draws 3.9 mA at the fast corners. The first stage's free-running frequency and the smallest
drive at tt and the fast corners are in range. The start is set by the bias: at ss_cold vbc and vbn
start to rise only about 0.2 ns after pon and reach the sense about 0.8 ns after it, and the m = 2
last stage then needs about a period to swing. On the whole circuit (``signoff sim
signoff/jelwake.toml wake --corner tt --samples 0``, rows labelled schematic) this cut gives wakeup_ns 5.89,
t_divide_ns 5.32, t_threshold_ns 1.56, t_amp_ok_ns 3.16, t_release_ns 4.70, t_open_ns 5.62,
edges_to_release 3, power_mw 14.49 and one runt; the same bench at ss_cold stopped in its operating
point (timestep too small), which was not traced. In power-down the whole circuit draws 1.70 uA
at ff_hot (``signoff sim signoff/jelwake.toml pdown --corner ff_hot --samples 0``) against 1.30 uA
before, within the specification's 2 uA.

Attempts, on a parametric copy of the chain with the bias cell (no drive unless said):

- The preset released with pon: q charged back to vdd through its load before vbc carried current,
  and every stage rested balanced (tt).
- The preset held by the vbc sense but with the previous unit (1 um pairs, 2.7 and 1.4 um clock
  devices): the stages fell back to balance after the release, because the cross pair's gm*R stays
  near one; no clkdiv edge at tt or ss_cold.
- Wider cross pairs and track devices: the first stage free-ran at 4.74 GHz at tt and 5.2 to 5.6 GHz
  at the fast corners with 1.5 um cross pairs and a 4.5 um track device, but at 3.4 GHz at ss_cold
  and 2.2 GHz at ss_hot; 2 um cross pairs, 1.5 um data pairs or 10 kohm loads did not bring ss_hot
  above 3.9 GHz.
- One unit for all stages without the helper: stage 3 gave a single clkdiv edge at ss_cold. 2 um
  cross pairs with a 2.7 um track device in stages 2 and 3 divided at every corner and gave the
  first edge at 1.44 (tt) to 1.98 ns (ss_cold), close to the unit with the helper that was kept.
- A 48 um vbc start made vbc overshoot and settle later than the 24 um one.

Divider preset that starts clkdiv high
--------------------------------------
At ss_cold the preset stages gave the first clkdiv edge 2.25 ns after pon, where the specification
asks for 1.0 ns. Three delays add up. vbc reaches the sense only about 0.75 ns after pon and the
presets let go at about 1.1 ns. At that moment the clock gates still lag vbc by 0.10 to 0.15 V,
because the 0.6 um bypass NMOS is nearly off with its source at 0.6 V, and the track gate lags the
hold gate by 30 to 40 mV, because it carries more gate capacitance. The hold helper sits on vbc
itself, so the hold side outweighs the track side at the small overdrive of ss_cold and each latch
leaves its preset only about 0.7 ns after release, once the gates have caught up. The c2c then
adds about 0.38 ns, because its tail runs from vbn. With the old wiring the preset left divp low, so
the first rising edge of clkdiv waited for the whole chain and the c2c.

Both latches of the last stage are now wired swapped (spice/div2.spice), so the preset leaves divp
high and midp low. clkdiv then rises as soon as the c2c has tail current, and at release the slave
moves first, so the second edge comes three latch moves after release in place of four. The upper
load segments of the unit are 12 um, so the last stage (lq and lqn open) has about 13.7 kohm and
free-runs below 1.35 GHz at ff_hot. Stage 2 keeps them shorted, so its 5 GHz division does not
change. No device was added and none draws current in power-down.

The figures below are from a copy of the divider bench (benches/div_sens.sp, schematic) with
divp, divn and q4 saved. The free run has no drive and lasts 5 ns; the driven run holds 350 mV a
side at 10 GHz for 8 ns, and its frequencies are taken over the last 3 ns. Times are from pon rising.

=========================================  ======  ========  ========  ========  =======
figure                                     tt      ss_cold   ss_hot    ff_cold   ff_hot
=========================================  ======  ========  ========  ========  =======
first clkdiv edge, no drive (ns)           0.73    1.05      1.05      0.52      0.53
second clkdiv edge, no drive (ns)          1.76    2.79      2.51      1.32      1.25
clkdiv free-running (GHz)                  1.10    1.05      0.80      1.15      1.31
q4 free-running, peak to peak (V)          0.75    0.40      0.46      1.03      1.00
divp - divn free-running, peak to peak (V) 1.50    1.13      1.41      1.60      1.49
q2 at 10 GHz drive (GHz)                   5.00    4.43      4.01      5.00      5.00
q4 at 10 GHz drive (GHz)                   2.50    2.25      2.02      2.50      2.50
clkdiv at 10 GHz drive (GHz)               1.25    1.11      1.02      1.25      1.25
divider supply, no drive (mA)              2.36    1.35      1.61      3.18      3.27
divider supply, 10 GHz drive (mA)          2.51    1.76      1.83      3.46      3.40
=========================================  ======  ========  ========  ========  =======

The first edge at the slow corners is now set by the c2c, which only switches once vbn is near its
level, about 1.05 ns after pon, so the row misses 1.0 ns there by 0.05 ns. The first high pulse at
ss_cold lasts 1.21 ns. At the slow corners the first stage does not divide 10 GHz on this bench,
also with the previous cut (q2 at 4.50 GHz at ss_cold), and stages 2 and 3 divide whatever it gives
by exactly 2. Stage 2 still free-runs with a small swing at the slow corners (0.40 V peak to peak
at ss_cold), which is open. ``make div-sens`` was not run on this cut.

On the whole circuit (``signoff sim signoff/jelwake.toml wake --corner C --samples 0``, the rows
labelled schematic), this cut gives:

=============================  ======  ========  ========
figure                         tt      ss_cold   ss_hot
=============================  ======  ========  ========
wakeup_ns                      5.10    6.78      7.41
t_first_edge_ns                0.88    1.25      1.26
t_amp_ok_ns                    2.44    3.38      4.00
t_release_ns                   4.02    4.87      5.58
t_open_ns                      4.83    6.39      7.03
edges_to_release               3       4         4
divide_before_count_ns         0       -1.69     -0.84
power_mw                       14.31   10.52     9.81
runts                          1       1         2
=============================  ======  ========  ========

At ss_cold the wake-up went from 8.31 to 6.78 ns and the first clkdiv edge from 3.68 to 1.25 ns
after enable. The chain still divides by 8 only after the count's first edge at the slow corners,
and the other corners were not run.

Attempts, on the same copy of the bench at ss_cold with the previous wiring unless said (first
clkdiv edge after pon, q4 peak to peak, clkdiv free-running):

- The previous cut: 2.25 ns, 0.36 V, 1.12 GHz, and 1.73 GHz at ff_hot.
- Loads of 21 um (11 kohm): 2.51 ns, 0.53 V. A 6 um track device with a 3 um helper: 2.34 ns,
  0.60 V. 3 um cross pairs: 2.46 ns, 0.49 V. The larger hold side gives the ring a full swing but
  does not speed the start.
- The helper on ckng, alone and with 1.5 um bypass devices: 2.23 and 2.20 ns, 0.36 V. The track
  gate still lags the hold gate by about 30 mV at release.
- The swapped last stage with the previous unit: 1.05 ns, second edge 2.79 ns (this cut without the
  longer segments). With it, a 1.4 um bias resistor and a 1.2 um bypass on the track gate: no change
  (1.31 GHz free-running at ss_cold). A 6 um track device, 3 um helper and 21 um loads: 0.86 V
  peak to peak at ss_cold, second edge 3.24 ns, 1.47 GHz at ff_hot, and stage 2 divided 5 GHz
  into 1.07 GHz at tt, so that unit was not taken. The helper of that unit on ckg gave the second
  edge at 2.92 ns with the same failure at tt.

Last stage slipping at ff_hot
-----------------------------
In the whole circuit at ff_hot the divided clock never settled at an eighth of the oscillator
(9.96 GHz): most clkdiv periods were 0.79 ns, but every 4 to 6 periods one was 0.53 to 0.59 ns.
A copy of the wake deck with the divider's phases saved (schematic divider, extracted core, run to
16 ns) showed that the first two stages divide exactly, 2 and 4 drain cycles every period from
about 1.7 ns, while the last stage takes 5 to 8 drain cycles a period (7 on average). The last
stage runs near its own rate, pulled by q4 but not locked to it. Its clock q4 swings only 1.00 V
peak to peak (differential) at 2.5 GHz, because the m = 2 slave of stage 2 carries the last
stage's clock gates, the gate's flop and its own master's data inputs on 7.4 kohm loads. The
divider bench missed this, because it divides with the same swing once the drive is constant.

The slave of stage 2 is now taken with m = 3, and its master stays at m = 2. q4 swings about
1.2 V peak to peak and the last stage locks.

Attempts at ff_hot, on the same copy of the wake deck:

=====================================  ================================  ====================
cut                                    clock of the last stage (V pp)    last stage
=====================================  ================================  ====================
present (stage 2 at m = 2)             1.00 (q4)                         5 to 8 cycles
last stage clocked by stage 2 master   1.03 (s2)                         5 to 8 cycles
both latches of stage 2 at m = 3       1.19 (q4)                         8 from 4.5 ns
=====================================  ================================  ====================

Clocking the last stage from the master of stage 2 only moved the load. Both latches at m = 3
raised the free-running clkdiv to 1.36 GHz at ff_hot (divider bench, no drive), above the 1.35 GHz of the
controller's timed clock, and the divider to 2.89 mA at tt with a 10 GHz drive. With the slave
alone at m = 3 clkdiv free-runs at 1.22 GHz at ff_hot.

On the whole circuit (``signoff sim signoff/jelwake.toml wake --corner C --samples 0``, the rows
labelled schematic), the cut gives:

==========================  ======  ========  =======
figure                      tt      ss_cold   ff_hot
==========================  ======  ========  =======
wakeup_ns                   5.00    7.35      3.74
t_first_edge_ns             0.88    1.25      0.65
t_divide_ns                 2.88    5.20      3.97
t_amp_ok_ns                 2.36    3.97      1.75
edges_to_release            3       4         3
divide_before_count_ns      0       -0.84     -1.90
runts                       1       0         0
retime_setup_ps             69.1    38.9      73.3
retime_hold_ps              32.1    45.7      21.8
power_mw                    14.53   10.68     18.67
==========================  ======  ========  =======

At ff_hot retime_hold misses its 25 ps by 3.2 ps. That corner never divided before, so the row had
no earlier figure there, and the gate was not changed. ss_cold wakes 0.57 ns later than with the
previous cut (6.78 ns). ss_hot and ff_cold were not run on the whole circuit.

On the divider bench (copy of benches/div_sens.sp through ``jelwake.div_sens``, schematic, a
6 ns free run measured over its last 3 ns, and 350 mV a side at 10 GHz) the cut draws 2.75 mA at
tt while dividing, and clkdiv free-runs at 1.24 GHz at tt and 1.22 GHz at ff_hot, but at 1.43 GHz
at ff_cold (1.16 GHz with the previous cut on the same bench), above the 1.35 GHz
at which the controller's flow is timed (0.74 ns); it is not a row, and the controller's cells are
fast at that corner. ss_cold and ss_hot
were not measured free-running.

Hold-off over the corners
-------------------------
With the hold-off charged through rhigh, pon fell 0.48 ns too early at ff_hot for the 1 ns margin
and more than 9 ns after en at ss_cold, past the end of the wake bench. rppd spreads much less
over the corners: with 52 kohm and 110 fF the hold-off is 5.8 ns at the fast corners, 6.9 ns at tt
and 8.3 ns at the slow corners (bias cell with a 150 fF load on pon, every corner). The wake bench
now lets en fall at 15 ns and runs to 28 ns, so that the slow corners' divided clock, the hold-off
and the power-down that follows are all inside the run.

Gate with one more ck period
----------------------------
The gate's second pass (two more latches on ck ahead of the gating latch, those latches biased
above vbn) had no runt at tt and ff_hot in the whole circuit and one at ss_cold and ss_hot, but
its current rose from 3.7 to 5.6 mA and the whole circuit drew 16.3 mW at tt against the 16 mW of
the specification (wake bench, tt, with 1.75 mA core tails). It was not taken; the first cut of the
retimed gate stays, and its runts stay open.

Core device voltages
--------------------
The wake bench prints the largest magnitudes of Vgs, Vgd and Vds of the core pair over the burst.
The kit's process specification gives a drain-source breakdown of at least 2.0 V for the 10 x 0.13
um NMOS and no gate-oxide limit that the tools here could read, so the usual supply plus 10% (1.32
V) is taken for Vgs and Vgd. In the whole run of this revision Vgs stays under 1.0 V and Vds reaches
1.39 V at ff_cold, but Vgd reaches 1.55 V at ff_cold and 1.39 V at ff_hot (1.26 V at tt), above
1.32 V. Limiting the swing (smaller tail current or gate inductance) costs excess ratio at ss_hot,
so the case is left open and listed as core_gate_drain_voltage.

Whole circuit on the second revision
------------------------------------
Figures of ``signoff run signoff/jelwake.toml`` on this revision (extracted core, every other cell a
schematic). The swing passes the detector threshold 2.4 ns after enable at tt, 1.7 and 2.0 ns at the
fast corners and 3.2 and 3.8 ns at ss_cold and ss_hot, later than on the first circuit (1.8 and 2.7
ns at tt and ss_cold), because the re-centred tank lowers the excess ratio. The divided clock locks
to the drains 3.4 ns after enable at tt and 6.0 and 8.7 ns at ss_cold and ss_hot, and the gating
latch opens at 5.3, 9.5 and 8.8 ns.

Wake-up (8 ns), attempts on this revision, each a wake bench run of ``signoff sim`` on the
extracted core:

- the first divider, whose stages leave balance from a 5% load imbalance, with the retimed gate:
  9.35 ns at tt, where clkdiv's first edge came 4.2 ns after enable;
- the divider's second pass, whose later stages start with a hold helper: 7.42 ns at tt, and no
  ready before en fell at ss_cold and ss_hot, where clkdiv started 8.8 ns after enable;
- vbc's diodes at the clock devices' length, a stiffer vbc branch and tails at 1.5 mA: 6.59 ns at
  tt, 10.20 ns at ss_cold, 5.12 and 5.53 ns at the fast corners;
- the same with the gate's second pass: 6.47, 9.58, 9.22 and 5.46 ns at tt, ss_cold, ss_hot and
  ff_hot, at 16.3 mW;
- the final tails at 1.75 mA: 5.51 ns at tt, 9.85 and 9.11 ns at ss_cold and ss_hot.

Bias start (1.5 ns): with vbc as a branch of 200 uA and the boosts, 1.63 ns at tt and 2.95 ns at
ss_cold; with a 400 fF capacitor on vbc and twice the boost current, 2.15 and 3.48 ns; with vbc at
400 uA, 1.63 and 2.95 ns (bias bench, tt and ss_cold). In the whole run vg, vbn and pon settle
within 1.1 ns at every corner, and vbc, loaded by the clock gates that are still charging behind
their resistors, sets the figure (0.97 to 3.28 ns).

Runts (0): the first cut of the retimed gate leaves one runt at tt, ss_cold and ss_hot (the first
pulse after release); the gate's second pass removed it at tt but was not taken (above).

Release edges (exactly 3): 4 at tt with the first divider, because its first edge came 1.4 ns after
amp_ok and the synchronisers filled after the decision (wake bench, tt); 5 at tt with the second
pass before vbc's diodes were shortened, for the same reason; 3 at tt and the fast corners, 4 at
ss_cold and 7 at ss_hot in the whole run, where the first divided-clock edges still come after
amp_ok at the slow corners. The last flop's hold is 15.6 ps at ss_hot and 20.5 to
22.2 ps at the fast corners against 25 ps, and after the gate closes ckp - ckn rises 0.074 and
0.094 V above its gated level at ss_cold and ss_hot.

Planted fault no longer caught
------------------------------
With the clamp on vbn removed, the power-down bench gives 1.62 uA at ff_hot against 1.30 uA with it
(fault run of ``signoff run``), under the 2 uA limit, so ``vbn_no_clamp`` is no longer caught. In the
first circuit vbn also biased the clock gates through resistors; now it feeds only dc tails, and the
reference diodes, with their resistor switched off, pull it near vss by themselves. The fault stays
as a listed miss. ``gate_cb_parked_low`` parks the ready comparator's cb node at vss, the slip that
the first power-down run of the retimed gate showed, and idd_powerdown catches it.

Crossings run once
------------------
The wake bench at two crossings of the specification's ranges (``signoff sim benches/review.toml
wake --corner ss_mos_bcs,ff_hot_low``, extracted core, this revision): with slow MOS and fast
passives at 1.2 V and 27 C the wake-up is 7.78 ns with one runt, and the last retiming flop has
only 5.0 ps of setup and 4.1 ps of hold, because the tank runs faster while the divider and the
gate's ladder run slow; with fast MOS at 1.14 V and 85 C the wake-up is 6.05 ns with one runt, a
hold of 19.0 ps and ckp - ckn 5.4 mV above its gated level after the gate closes. Release came 4
divided-clock edges after amp_ok at both. ss_cold is a corner of CI. The crossing with fast MOS and
slow passives, and the block benches at the crossings (``make crossings``), were not run.

Enable sequences run once
-------------------------
``signoff sim benches/review.toml enable_seq --corner tt`` (extracted core, this revision) runs a
2 ns enable pulse, a pulse that ends near the comparator's decision, a burst disabled in RUN and a
re-enable 2 ns later, inside the hold-off. The check (``python3 -m jelwake.sequences``) finds no
event that the state table forbids. The 2 ns pulse gives no release or ready. The pulse that ends
near the decision (12.0 to 16.2 ns) gives no ready, but release follows en_sync from 17.2 to 18.8
ns, so the gate opens for about two divided periods with en low. The re-enable at 38.0 ns comes
while the gate is still open from the burst before, so ready rises at once (38.1 ns), falls when the
gate closes (39.6 ns) and rises again with the new count (42.1 ns). That short ready pulse is open,
listed as reenable_ready_blip. ss_cold was not run.

Ready on a re-enable before release falls
-----------------------------------------
A disable followed by a re-enable 2 ns later (enable-sequence deck, tt) raised ready for a moment
while the gate was still open from the burst before. release falls on the third divided-clock edge
after en falls, 2.5 ns later here, and the gating latch closes about 0.9 ns after that, so for a
re-enable inside those 3.4 ns the gate still reported the old burst. The sequence check did not see
it, because it asked only that ready rise with the gate open. It now also flags ready falling while
en is high, and ready rising before the gate has opened on the latest release.

Attempts (``signoff sim benches/review.toml enable_seq --corner tt``, extracted core):

- release as a fourth input of ready's NAND: the pulse remained (38.12 to 38.62 ns), because en came
  back at 38.02 ns, before release fell at 38.51 ns; the new check flags it (ready fell with en high);
- a timer on en as a fifth input: en through 52 kohm of rppd into 120 fF, emptied by an NMOS while en
  is low, then two inverters (en_t). No pulse, but en_t rose 5.3 ns after en at tt and 6.6 ns at
  ss_cold (timer alone, five corners), which would hold ready back at tt;
- the same timer with 85 fF: en_t rises 3.95 ns after en at tt, 4.94 and 4.85 ns at ss_cold and
  ss_hot and 3.20 and 3.25 ns at ff_cold and ff_hot, longer than the three divided periods (2.5 ns
  at 9.6 GHz) that release takes to fall and shorter than the wake-up at every corner. The deck gives
  no violation: ready rises at 32.42 ns in the burst and at 42.23 ns after the re-enable, once the new
  release (40.94 ns) has opened the gate (41.82 ns) and en_t has risen. ready still falls with en
  through the NAND's en input. The timer draws no static current.

Last retiming flop and the closing tail
---------------------------------------
Two rows stay open at the slow corners on the wake bench: the hold of the last retiming flop
(retime_hold, 25 ps) and the output after the burst (outputs_outside_burst, 0 V). Both are set by
the same two stages, the data into the last flop's master (a2) and the gating latch behind it.
Every figure below is from the wake bench on the extracted core at code 8 (the bench's own deck with
the gate's inner nodes saved). Small changes anywhere in the circuit move the release edge by a few
divided-clock phases, so the figures of the present gate differ a little from those of the whole run
of this revision.

The ladder was still weak when release came. The /8 and /4 clock pairs took q8 and q4 through 60 and
37 fF and were biased from vbn through 20 kohm. When the divider started at the slow corners, the
common mode of q8 fell and pulled that bias under the threshold, and it recovered over about 2 ns.
At ss_cold, in the half nanosecond around release, a8 swung 0.05 V, a4 0.09 V and m2 0.19 V, against
0.39, 0.31 and 0.34 V later in the burst. The /2 master then crossed only 18 ps before it closed, so
a2 moved 78 ps after a rising ck edge on the release edge and 43 ps after it on the disable edge.
With the ladder settled, a2 moves a fixed time after q2 falls, and q2 falls 45 ps after a falling ck
edge at the slow corners and 32 ps at ff_hot. a2 then lies 20 to 25 ps after a rising ck edge at the
fast corners and about 45 ps at ss_cold.

The closing tail is set by the gating latch. After the last pulse it must move the AND's gate pair
almost fully within half a period, because any share of the tail still on the clock pair reappears
at the output in the next low half of ck. At ss_hot the latch crosses 48 ps after ck rises and
reaches only -0.15 V of its 0.6 V swing 50 ps after the last falling crossing, and ckp - ckn comes
back to -0.16 V against a gated level of -0.24 V. The latch's input a1 arrives only 10 ps before the
latch opens, and a1 follows a2. A later a2, which the hold needs, makes a1 and the latch later
still, and that moves the first pulse after release into a runt as well.

Attempts, each a run of the whole circuit at the corner named (setup and hold in ps, rise of the
output above the gated level after the burst in V, runts, wake-up in ns):

=== ======================================================= ======= ============ ====== ===== =======
run change                                                  corner  setup, hold  rise   runts wake-up
=== ======================================================= ======= ============ ====== ===== =======
0   the present gate                                        ss_cold 23.0, 43.4   0.078  1     9.88
0                                                           ss_hot  73.1, 25.2   0.081  1     9.16
0                                                           ff_hot  79.4, 20.5   0      0     5.67
0                                                           tt      65.6, 32.5   0      1     5.53
1   /2 master at 120 uA and 3.3 kohm, /2 slave at 150 uA    ss_cold 30.7, 46.4   0.076  1     9.79
    and 2.7 kohm
1                                                           ss_hot  41.6, 16.3   0.028  3     8.74
1                                                           ff_hot  79.3, 20.8   0      0     5.27
2   /8 and /4 clock pairs dc-coupled on q8 and q4 above     ss_cold 46.3, 54.7   0.169  3     9.33
    60 uA tails from vbn, slave as in run 1
2                                                           ss_hot  48.7, 51.7   0.126  2     9.59
3   as run 2 with the present /2 flop                       ss_cold 56.6, 44.5   0.114  2     8.59
3                                                           ss_hot  62.6, 37.9   0.164  3     8.54
3                                                           ff_hot  76.3, 23.7   0      0     5.67
4   as run 3 with 2.2 kohm slave loads and a 2 um slave     ss_cold 55.3, 45.8   0.131  2     8.55
    clock pair
4                                                           ss_hot  59.1, 41.7   0.161  3     8.95
4                                                           ff_hot  74.9, 25.1   0      0     5.87
4                                                           ff_cold 76.4, 24.0   0      0     5.05
4                                                           tt      65.5, 35.1   0.017  1     5.73
5   as run 4 with 560 ohm of lag before the AND's clock     ss_cold 54.7, 46.3   0.126  2     9.24
    pair
5                                                           ss_hot  58.3, 42.5   0.151  3     8.93
5                                                           ff_hot  74.7, 25.1   0      0     5.06
6   as run 4 with a 2 um cross pair in the last master      ss_cold 53.7, 47.5   0.120  2     8.55
6                                                           ss_hot  57.6, 43.1   0.156  3     8.94
6                                                           ff_hot  74.3, 25.7   0      0     5.87
7   as run 4 with the last master at a third more current   ss_cold 55.4, 45.9   0.095  2     9.26
    and 600 ohm loads
7                                                           ss_hot  59.2, 41.9   0.151  3     8.94
=== ======================================================= ======= ============ ====== ===== =======

Run 1 sped up the /2 master so that m2 settles before q2 falls, and slowed the slave to move a2
later. The faster master moved a2 earlier at ss_hot instead, because the slave is partly open while
q2 is high there (q2 swings only 0.28 V), so a2 follows m2. The earlier a1 lowered the rise after
the burst at ss_hot to 0.028 V, which shows the trade between the two rows. Runs 2 to 4 take q8 and
q4 dc-coupled onto clock pairs above tails from vbn, as the /2 flop takes q2, so the ladder is at
full swing when release comes. The release and disable edges then give the same a2 to within 1 ps at
every corner, and the wake-up at ss_cold falls from 9.88 to 8.55 ns, because the gate passes release
in fewer divided periods, while tt and ff_hot lose 0.2 ns. Run 4 meets both retiming rows at four
corners, but ff_cold has only 24.0 ps of hold. With a2 at 40 to 45 ps, though, a1 arrives as the
gating latch opens, the first pulse after release is cut at the slow corners and the rise after the
burst grows. Run 5 gave the gating latch more time by lagging the AND's clock, which cost clock
swing (0.388 V at ss_hot, under 0.4 V) and changed neither row. Run 6 lightened a1 with a smaller
cross pair in the last master, and a1 came 10 ps earlier at 0.37 V of swing in place of 0.47 V,
which left the gating latch no faster. Run 7 gave the last master a third more current (the gate
drew 0.13 mA more at ss_cold) at the same swing, and a1 came only 3 to 4 ps earlier, because the
master's clock pairs to vss follow the slow ck edges at the slow corners. The rise after the burst
at ss_cold fell from 0.131 to 0.095 V and stayed at 0.151 V at ss_hot.

None of these keeps the runts and the rise after the burst at the present figures while meeting the
hold, so the gate is unchanged. Both rows need a1 at least 15 ps earlier at the slow corners with a2
where runs 3 and 4 put it, that is a last master and a gating latch about a third faster, which
their clock pairs to vss cannot give within the current that is left (about 0.15 mA). The dc-coupled
/8 and /4 clocks, which also shorten the wake-up at the slow corners, are worth taking together with
such a latch. In runs 3 and 4 the gate's current stayed within 0.03 mA of the present 3.52 mA at
ss_cold.

Power-down and wake benches shortened for CI
--------------------------------------------
The power-down bench stepped at most 50 ps through its 1 us idle, 26,700 time points and 11.2
minutes for one run at ff_hot, and CI runs it three times (once for each planted fault that aims at
it). With steps of up to 2 ns the same run takes 4.5 minutes and 7,400 points, and gives the same
figures: 1.2986 against 1.2986 uA at 1 us, 1.2962 against 1.2964 uA at 100 ns, 4.19 against 4.31 uA
at 20 ns, and the same rail error (``ngspice -b`` on the deck of the last whole run, ff_hot, before
and after). While the core runs, the error control keeps the steps near 3 ps either way. The
power-down bench now fails if ready has not risen before en falls, so a shorter burst cannot pass
unnoticed. The wake bench ends at 25 ns in place of 28 ns: pon falls at most 23.0 ns into the run
(ss_cold, last whole run), and the bench fails if it ends less than 1 ns after pon falls.

With these, ``.ci/run`` in a fresh clone with an empty HOME took 1781 s (29.7 minutes) on 8 cores,
of which the planted faults took 326 s. The trim searches set the end of the main run: after the
wake runs, five searches of 7 codes each (about 110 s a code) shared the cores with the other
benches for 10 minutes. The search now simulates the default code and both ends first, which the
range rows need in any case, and then the codes where a straight line through the bracket's ends
meets 10 GHz, so it takes 5 or 6 codes in place of 7. With it, ``.ci/run`` in a fresh clone with an
empty HOME took 1576 s (26.3 minutes, commit bac7aff, nothing else running), of which the planted
faults took 299 s, and every figure of the run was the same as before.

Retiming ladder that wakes open
-------------------------------
``make mismatch30`` (wake at ss_cold, 30 samples of the second seed set, extracted core, with
ready gated by release but before the timer and the ladder hold) found the gate opening before
release in 9 samples. The /8 flop, the /4 latch and the /2 flop have no reset, and their clocks from
q8 and q4 are coupled through capacitors and biased from vbn, so at the slow corners they hardly run
until the divider has settled (the section above). A stage that woke open then passed its state
down the ladder: a2 went positive 3.7 to 6.5 ns after enable, and the gating latch opened while
release was still low. In 6 samples the gate was already open when release rose, so the wake bench
found no opening edge after release and failed; in 3 it closed for a moment at release and opened
again, which gave 8 or 9 runts. The armed flag kept the AND shut until release, but no longer than
that. The rows at tt did not show it: none of the 10 samples of CI's seed set woke open.

Fix: while hold is high (from power-up to release, and again once the gate has closed after a
burst) and pon is high, an NMOS pulls the open side of m8, a8, a4 and m2 to vss, so the four stages
sit closed and the /2 flop, the last flop and the gating latch follow them closed on their own
clocks. hold falls within about 50 ps of release, long before the /8 flop samples it a divided
period later, and after a burst hold rises only once the gate has closed, so neither edge of the
burst is disturbed. The pull-downs carry about 0.15 mA each while the ladder is held, which is before
release and in the hold-off, not in the burst that sets the enabled power.

Attempts (wake bench, ``signoff sim``, extracted core):

- the hold as above on m8, a8, a4 and m2, each through 0.5 um devices to vss: a2 and the gating latch
  stayed closed up to release in the nominal run and in each of the 6 samples that reached an
  operating point of 8 samples at ss_cold (second seed set; a new draw, since the added devices move
  the sequence), with at most 1 runt. The five corners: wake-up 5.56 ns (tt), 10.87 ns (ss_cold), 9.02
  ns (ss_hot), 4.87 ns (ff_cold) and 5.68 ns (ff_hot); the gating latch now opens 1.53 ns after
  release at ss_cold against 0.81 ns before, one divided period more, because the held stages start
  from deep in their closed state;
- a8 and a4 only, each held by about 60 uA from a device biased at vbn (three times the stage's
  current): the ladder stayed closed in the nominal run and in the 4 samples of 8 that reached an
  operating point, and the gating latch opened 0.91 ns after release at ss_cold (wake-up 10.12 ns),
  but at tt release came one divided edge later (6.05 ns) and the last flop's hold at ss_cold fell to
  17.1 ps; the other corners were not run, so it was not taken.

The first is in the gate. It costs the slow corner about a divided period of wake-up, a row that was
already open there.

Operating point of some mismatch samples
----------------------------------------
In 4 of the 30 samples of ``make mismatch30``, 2 of 8 and 3 of 8 in the two later runs, ngspice found
no operating point: gmin stepping, source stepping and the transient operating point all failed
(``trouble with node en``), so those samples have no figures. For one of them (sample 20011 of the
first run) the operating point converged at once with ``.options klu`` in place of the default
sparse solver, and with ``gmin=1e-11 rshunt=1e12`` (operating point alone, outside the project's
benches). The benches keep the default solver, because every row of CI was set with it; the samples
of CI's seed set at tt all converge.

Review runs of this revision
----------------------------
Each run below is a ``signoff sim`` of the extracted core with the other cells as schematics. Runs
made before the ladder hold of the section above say so; its effect on them is that section's.

``make mismatch30`` (wake at ss_cold, 30 samples, seed set 2; ready gated by release, before the
timer and the ladder hold): 20 samples gave figures, 4 found no operating point and 6 failed on the
ladder that woke open. Over the 20, the wake-up is 8.81 to 10.67 ns (mean 9.78 ns, standard deviation
0.50 ns), release comes 3 to 5 divided edges after amp_ok, and the runts are 0 in 2 samples, 1 in 9,
2 in 4, 3 and 4 in one each, and 8 or 9 in the 3 samples whose ladder woke open. The last flop's
setup falls to 7.1 ps and its hold to 6.1 ps in the worst samples, and the rise of the outputs
after the burst reaches 0.54 V in a sample whose ladder woke open and 0.18 V in the others. With the
ladder hold the 6 samples of 8 that gave figures lie at 9.71 to 11.10 ns with at most 1 runt; the
whole set of 30 was not run again.

Crossings of the specification's ranges (``make crossings``; wake before the ladder hold):

==========================  ==========  ==========  ==========  ==========
figure                      ss_cold     ff_hot_low  ss_mos_bcs  ff_mos_wcs
==========================  ==========  ==========  ==========  ==========
wake-up (ns)                9.91        6.09        7.82        5.47
runts                       1           1           1           0
release edges after amp_ok  4           4           4           3
last flop setup, hold (ps)  23.0, 43.4  73.8, 19.1  1.0, 7.6    65.1, 36.8
rise after the burst (V)    0.078       0.004       0           0
bias settles (ns)           3.05        3.32        2.09        not settled
amp_ok, quiet run (V)       0.0002      0.0003      0.0003      0.0003
c2c off: current (uA)       0.00003     0.080       0.0002      0.009
==========================  ==========  ==========  ==========  ==========

ss_mos_bcs, slow MOS with fast passives, is the worst case of the retiming: the tank runs fast
while the divider and the ladder run slow, and the last flop has 1.0 ps of setup. At ff_mos_wcs the
bias bench's outputs still moved 1.01 ns before the end of its run, so it gives no settling time.

The divider on a growing drive (``make div-sens``, this revision) gives the same figures as the
table of the section on the divider started by its later stages, to the last digit; that bench
biases the divider from its own stand-in of vbc.

Enable sequences (``make sequences``, tt and ss_cold, the final gate): the check finds no event that
the state table forbids at either corner. The 2 ns enable pulse gives no release and no ready. The
pulse from 12.0 to 16.2 ns ends near the comparator's decision: release follows en_sync from 17.17
to 18.77 ns at tt (15.14 to 18.37 ns at ss_cold) and the gate opens from 18.05 to 19.66 ns (16.65 to
19.09 ns), so the outputs run for about two divided periods with en low and ready low; this is the
synchronous disable of the state table. In the burst from 26.0 ns, ready rises at 32.42 ns (31.65
ns) and falls with en at 36.1 ns. After the re-enable at 38.0 ns, release falls at 38.51 ns (38.64
ns), the gate closes at 39.40 ns (39.36 ns), and ready rises only with the new burst, at 42.23 ns
(43.33 ns).

Next stage with an input offset
-------------------------------
``python3 -m jelwake.next_stage`` reads a wake run and gives the edges of a stage that switches
where ckp - ckn passes its offset: edges before the gate opens, edges later than a period after it
closes, and the first and last high pulses as a share of half a period. On the wake runs of the CI
run of this revision (extracted core, five corners), with offsets of +-50 mV and +-100 mV, no corner
has an edge before the gate opens or after it closes. The first pulse is short for a positive
offset, the runt of the row no_runt seen from the next stage:

==========  =========  =========  ==========  ==========
corner      +50 mV     -50 mV     +100 mV     -100 mV
==========  =========  =========  ==========  ==========
tt          0.70       0.95       0.56        1.07
ss_cold     0.83       0.42       0.69        0.67
ss_hot      0.59       0.99       0.36        1.18
ff_cold     0.94       1.07       0.87        1.14
ff_hot      0.89       1.06       0.79        1.15
==========  =========  =========  ==========  ==========

(first high pulse at the next stage, share of half a period; the last is 0.63 to 1.33.)

Open rows: best figures and where their attempts are
----------------------------------------------------
Figures are from the CI run of commit 9a6a94c (extracted core, the other cells as schematics) unless
said; earlier best figures are given where they were better. wakeup, edges_to_release and the
divider's current are met on that run.

=====================================  ===========================================  ==========================================================
row                                    figure                                       attempts recorded in
=====================================  ===========================================  ==========================================================
no_runt, no_runt_mismatch (0)          1 at tt and ss_cold, 3 at ss_hot, 0 at the   "Open rows and their attempts" (3, first gate), "Open items
                                       fast corners; 1 in 8 of 10 samples           and their attempts" (5), "Gate with one more ck period",
                                                                                    "Last retiming flop and the closing tail" (7)
bias_start (1.5 ns)                    0.76 to 3.33 ns (ff_hot), 2.39 ns at         "Wake-up (8 ns), attempts on this revision", bias start (3)
                                       ss_cold; 0.99 to 3.81 ns on 9a38340
divide_before_threshold (0 ns)         -1.42 ns at tt, -4.04 ns at ss_cold          "Divider started by its later stages" (5), "Divider started
                                                                                    from a preset" (5)
divide_before_count (0 ns)             0 at tt, -1.64 to -3.00 ns elsewhere         "Divider started from a preset" (5), "Last stage slipping
                                                                                    at ff_hot" (3)
retime_hold (25 ps)                    10.1 ps at ss_hot, 19.4 ps at ff_hot; 18.7   "Last retiming flop and the closing tail" (7), "Ladder
                                       ps at ff_hot on 9a38340                      latency at the slow corners" (5)
outputs_outside_burst (0 V)            0.165 V at ss_hot, 0.091 V at ss_cold;       "Last retiming flop and the closing tail" (7)
                                       0.062 V at ss_hot on 9a38340
=====================================  ===========================================  ==========================================================

Swing from the threshold to 90% of final
----------------------------------------
On the first circuit the drain swing crept from the detector threshold to 90% of its final value
for 3.2 ns at tt and 3.9 ns at ss_cold. On the wake runs of the CI run of this revision it takes 0.46
ns at tt, 0.51 ns at ss_cold and ss_hot, and 0.35 and 0.40 ns at ff_cold and ff_hot (from the first
cycle of 0.35 V to the first at 90%), about three growth time constants. The creep was the divider
starting on the drains: its first stage drew its current from the same swing in bursts as the start
pulses released it, and vg moved with the core's common-mode charge. Now the divider runs from the
bias's turn-on and vg is decoupled at the gate inductor's centre tap. What remains is an overshoot
of 2 to 4% of final: as the swing grows, the source nodes' common mode rises by 0.16 V at tt (0.34 to
0.50 V) while the source capacitors charge, and the swing settles back by about 2% when the gate's
AND starts to draw from the drains.

Gate sweep on the final cells
-----------------------------
The gate sweep bench had taken its phases from three div2 stages wired to the ports of an earlier
divider, so its divider had no bias and every run failed (no rising /8 edge). It now takes them from
the product's div8 on its own reference. ``python3 -m jelwake.gate_sweep`` with the arguments of
``make gate-sweep`` (schematic, drains at 0.3 V a side, the divider's input at 0.45 V a side,
release 150 and 450 ps after a rising /8 edge), worst of the two delays:

=======  =====  =================  ==========  =====  ============  =========  =======
corner   GHz    setup, hold (ps)   pulse 1     runts  ready (ps)    swing (V)  gate mA
=======  =====  =================  ==========  =====  ============  =========  =======
tt       9.2    81.8, 26.6         0.68        1      197           0.505      3.69
tt       10     68.1, 31.5         0.40        1      218           0.477      3.69
tt       10.8   56.3, 26.9         0.28        1      228           0.451      3.69
ss_cold  9.2    53.2, 17.2         0.60        2      309           0.416      2.63
ss_cold  10     5.0, 12.1          0.11        3      358           0.393      2.63
ss_cold  10.8   3.7, 33.0          0.54        3      301           0.370      2.63
ss_hot   9.2    71.9, 9.6          0.26        3      330           0.394      2.76
ss_hot   10     74.7, 7.7          0.62        3      279           0.371      2.77
ss_hot   10.8   no division by 8
ff_cold  9.2    91.5, 17.1         0.94        0      162           0.601      4.80
ff_cold  10     78.2, 21.8         0.88        0      168           0.571      4.79
ff_cold  10.8   66.7, 25.9         0.78        1      174           0.543      4.79
ff_hot   9.2    no division by 8
ff_hot   10     13.7, 2.5          0.90        1      171           0.520      4.93
ff_hot   10.8   1.4, 13.1          0.76        1      175           0.495      4.93
=======  =====  =================  ==========  =====  ============  =========  =======

(pulse 1: the first pulse's height as a share of the settled peak; ready: after the first full
pulse.)
On this bench the last flop's setup or hold falls to a few picoseconds at ss_cold and ff_hot, and
at ss_hot the retiming leaves up to 3 runts; the bench's release lands at a fixed delay after a /8
edge rather than through the controller, and its drains are a sine of fixed amplitude, so the
margins differ from the wake bench's (at least 20.9 ps at code 8 over the five corners in the CI
run). The divider does not divide 10.8 GHz at ss_hot nor 9.2 GHz at ff_hot under the gate's load at
0.45 V a side. Both extend the open rows retime_hold and no_runt to the ends of the trim range.

Controller bench on the synthesised cells
-----------------------------------------
The controller's testbench simulates the cells that Yosys maps from the RTL beside the RTL itself,
in one Icarus run with one stimulus. The synthesis script writes the mapped netlist a second time
with the module renamed ctrl_cells, which runs on the kit's Verilog cell models. The testbench's
checks apply to the cells' outputs, and release and bias_en of the cells and of the RTL are compared
10 ps after every clock edge and after every edge of en and pon. Each mismatch counts as a failure
beside the failed checks. The reset test (pon and en low, no clock) still runs once on the RTL and
once on the cells. A missing netlist, an Icarus error or a missing figure line stops the bench with
an error. ``bash benches/logic.sh``:

==================  ==============  ==========================
figure              controller      with ctrl_ignores_en_sync
==================  ==============  ==========================
checks failed       0               21
comparisons         938             938
disagreements       0               0
failures            0               21
unknown outputs     0               0
==================  ==============  ==========================

The planted fault ctrl_ignores_en_sync drops en_sync from the term that holds release. Once release
is high it then stays high after en falls, until pon clears the registers at the end of the
hold-off. The checks after a disable in RUN, WAIT and COUNT, through the hold-off and on a re-enable
inside it fail. The cells follow the faulty RTL, so the two never disagree and logic_bench is caught
by the checks alone.

The transistor netlist of the controller is now written by OpenROAD's write_cdl from the mapped
netlist, with the kit's CDL as masters, in place of a Python reader of the Yosys Verilog (321 lines,
with a 65-line test and 53 lines of test cases). The kit's CDL and SPICE netlists give every one of
their 84 cells the same port order, and the cells' supply pins are joined to vdd and vss by a global
connection. write_cdl sorts the subcircuit's ports by name and leaves the supplies out, so the
37-line script rewrites the header as clk en pon amp_ok bias_en release vdd vss after checking that
it names the same ports, and fails otherwise. The wake bench at tt (``signoff sim
signoff/jelwake.toml wake --corner tt --samples 0``, extracted core) gives the same figures with
either netlist: wakeup 5.557 ns, 1 runt, 3 edges to release, retiming setup 64.4 ps and hold
32.9 ps, 14.28 mW.

One run of ``bash benches/flow.sh`` on this revision gives no DRC or antenna violation, a setup
slack of +0.031 ns at the slow corner (1.08 V, 125 C) and a hold slack of +0.082 ns at the fast
corner (1.32 V, -40 C), with the 5% derate and the 0.74 ns clock.

Supply power of each block and RF efficiency
--------------------------------------------
The supply power is split among the blocks by a review bench that CI does not run, ``make
branches`` (``python3 -m jelwake.branches --corner tt``). It applies the wake bench's stimulus at tt
to a copy of the top level, written into its run folder, in which each block's vdd pin is fed
through its own 0 V source, and it gives the next-stage load its inputs through two more 0 V
sources on the bench side. The core's branch is its own vdd pin and the drain inductor's centre
tap, so it carries the tail currents. The core is its extracted layout (``signoff extract signoff/jelwake.toml core``,
capacitance only), every other analog block a schematic with estimated wire loads, and the
controller its standard cells. The run ends at 16 ns, 1 ns after en falls. Every figure is averaged
over the last whole cycles of the divided clock before en falls (16 cycles of the core, 13.32 to
14.93 ns, 9.92 GHz), because a part cycle of clkdiv moved the comparator's and the controller's
figures by about 16%. The bench fails if an instance of the top level takes vdd without belonging
to a block, or if the branches and the supply differ by more than 1%. On this revision they agree
to within rounding.

==========  =========================================================  ======  =====
branch      contents                                                   mW      share
==========  =========================================================  ======  =====
core        pair and bank, tails through the drain inductor            4.074   28.6%
bias                                                                   0.913   6.4%
gate        retiming flops, gating latch, CML output and ready stages  5.383   37.7%
divider     div8                                                       3.123   21.9%
c2c                                                                    0.426   3.0%
detector                                                               0.052   0.4%
comparator                                                             0.148   1.0%
controller  standard cells                                             0.144   1.0%
total       supply                                                     14.262  100%
==========  =========================================================  ======  =====

The oscillation dissipates 0.384 mW in the drain inductor's series resistors (5.24 ohm a half) and
0.315 mW in the gate inductor's (5.37 ohm a half), 0.698 mW in the tanks, taken as the mean of
R (i - mean i)^2 over the same cycles, so the tail current's own loss is left out. That is 4.89% of
the IP's 14.26 mW. The figure scales with the inductor model's loss, a fixed Q of 12 at 10 GHz.
The gated clock delivers 4.12 uW into the next stage's inputs (the mean of v i into ckp and ckn
over whole cycles of ckp - ckn in the same 2 ns), 0.029% of the IP's power. The inputs are the gates
of the load's pair and 30 fF of wire a side, so nearly all of the clock current is reactive.

``make plots-wake`` draws ``doc/wake_tt.png`` and ``doc/wake_ss_cold.png`` from the wake raw files
of a signoff run and stops if either is missing. By default the run is ``signoff run
signoff/jelwake.toml``, and ``WAKE_RUN`` and ``WAKE_RUN_NAME`` select another run and the name that
the titles give it. The plots of this revision were drawn from ``signoff sim signoff/jelwake.toml
wake --corner tt,ss_cold --samples 0``, which gave a wake-up of 5.56 ns at tt and 10.87 ns at
ss_cold.

Start-up model from block benches
---------------------------------
The model bench (``python3 -m jelwake.model_bench``, run by signoff at every corner) takes every
parameter of the model from block runs at its corner, on the extracted core with the other cells as
schematics, and writes them to params.json, which ``jelwake.model`` reads:

- the Y-parameters of the core cut at its gates (code 8, 6 to 14 GHz), for the small-signal pole;
- one-point Y runs at codes 0, 1, 2, 4 and 8, for the capacitance of each bank bit;
- the gates driven differentially by a sine at the pole's frequency and at 1.08 times it, its
  amplitude stepped from 2 mV to 1.5 V every 0.5 ns, for the core's large-signal admittance (a
  describing function) from the fundamental over the last three cycles of each step;
- a .noise run of the gate port's short-circuit current at the pole's frequency, with KLU off;
- a .noise run of one rppd resistor, whose output must reach 4kTR; it gives 1.000 of 4kTR at every
  corner, so the kit's poly resistors make noise in .noise, and the bench fails below 0.5.

The driven runs first held the centre tap with the 1 F capacitor of the Y-parameter deck, and every
transient stopped with "timestep too small" at its first femtoseconds (node sp, tt). A 10 pF
capacitor holds the tap as well at the drive's frequency (0.8 ohm at 20 GHz) and the runs complete.

The envelope grows at the pole's rate scaled by the large-signal excess, G_n(A) - G_t, over its
small-signal value, where G_n is the describing function's negative conductance at the frequency
where the closed tank's susceptance is zero. It settles where G_n meets the tank loss. The
transistor run that it is compared with starts from the operating point with every block biased and
gets a 0.1 uA kick at the gate; the time runs from 100 uV to half the final gate amplitude.

The first pass fitted the core's admittance by a cubic around the susceptance crossing to find the
pole. That continuation off the jw axis is poorly conditioned: at tt the pole's time constant came
out between 0.179 and 0.206 ns for spans of 0.5 to 2 GHz and orders 2 to 4, against 0.196 ns
measured on the transistors' envelope, and the model was 8.8% slow at tt and 20.2% slow at ff_cold
(``signoff sim signoff/jelwake.toml model``). The pole now comes from a rational (AAA) fit of the
closed tank's admittance over the whole sweep, whose zero gives 0.192 ns at tt, 0.144 ns at ff_cold
(0.146 ns on the transistors), 0.214 ns at ss_cold (0.218 ns) and 0.180 ns at ff_hot (0.184 ns).

``signoff sim signoff/jelwake.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`` before vg
moved to 0.97 vdd (model; its parameters from schematic runs with the extracted core; the datasheet
has the figures of the final circuit):

=======================================  =======  =======  =======  =======  =======
figure                                   tt       ss_cold  ss_hot   ff_cold  ff_hot
=======================================  =======  =======  =======  =======  =======
pole (GHz)                               9.754    9.644    9.747    9.832    9.892
growth time constant (ns)                0.192    0.214    0.291    0.144    0.180
final gate amplitude, model (V)          1.042    0.906    0.773    1.274    1.125
final gate amplitude, transistors (V)    1.017    0.845    0.712    1.277    1.113
100 uV to half final, model (ns)         1.715    1.904    2.500    1.314    1.604
100 uV to half final, transistors (ns)   1.689    1.842    2.459    1.294    1.599
start-up error (%)                       1.53     3.41     1.64     1.54     0.28
code 0 / 8 / 15, model (GHz)             10.52    10.51    10.58    10.51    10.58
                                         10.00    9.97     10.01    9.99     10.05
                                         9.60     9.56     9.57     9.60     9.64
largest step between codes (%)           0.79     0.82     0.87     0.78     0.80
loaded Q                                 17.6     18.9     18.1     15.8     15.5
power in the gate tank's loss (uW)       349      265      192      522      402
noise factor                             6.59     5.67     5.09     8.66     7.47
phase noise at 1 MHz, estimate (dBc/Hz)  -109.0   -109.9   -107.0   -109.3   -107.1
=======================================  =======  =======  =======  =======  =======

The model's frequencies lie 0.5 to 1.4% above the trim bench's transistor runs (at tt, code 0:
10.52 against 10.38 GHz; code 8: 10.00 against 9.93 GHz; code 15: 9.60 against 9.55 GHz), because
the describing function is taken with the gates driven by a pure sine, while in the oscillator the
gate voltage carries harmonics. The model's steps between codes are 0.5 to 0.9%, so some code lies
within 1% of 10 GHz anywhere in the range.

The phase noise is Leeson's 1/f^2 term with the loaded Q from the slope of the closed tank's
susceptance at the final amplitude, the power in the gate tank's loss and a noise factor from the
gate port's current noise at the operating point. ngspice has no periodic noise analysis, so the
estimate has no cyclostationary noise and no upconversion of flicker noise, and its 1/f^3 corner is
not known; at 1 MHz it is a lower bound on the true figure if that corner lies above 1 MHz.

The planted fault trim_bits_swapped wires trim pin 0 to the bank's bit 3 and pin 3 to bit 0 at the
top level. With it the model bench at tt (``python3 -m jelwake.model_bench`` on a patched copy)
gives steps of up to 7.8% between codes, and code 1 lies below code 2, so the rows model_trim_step
(2%) and model_trim_monotonic (0%) both fail. The default code then sits at 10.30 GHz at tt in place
of 9.87 GHz, outside the 2% of model_default_code, the tt-only row on which the fault is aimed so
that its rerun is one corner long. The trim bench would see it only as a frequency that
is not monotonic in code, and only among the codes that its search visits.

Review runs of the model revision
---------------------------------
The wake bench at the crossings, after the retiming ladder's hold (``signoff sim benches/review.toml
wake --corner ss_cold,ff_hot_low,ss_mos_bcs,ff_mos_wcs``, extracted core, schematic cells):

==================  =======  ==========  ==========  ==========
figure              ss_cold  ff_hot_low  ss_mos_bcs  ff_mos_wcs
==================  =======  ==========  ==========  ==========
wake-up (ns)        10.87    6.15        8.63        5.47
runts               1        0           2           0
edges to release    5        4           4           3
retime setup (ps)   53.6     59.1        73.3        64.9
retime hold (ps)    44.0     22.3        5.7         37.2
hold-off margin     3.97     1.80        1.68        4.08
core Vgd (V)        1.15     1.18        1.21        1.31
==================  =======  ==========  ==========  ==========

ss_cold gives the CI run's figures. With slow MOS and fast passives the wake-up is about 0.8 ns later
than before the hold and the last flop's hold is 5.7 ps, one more runt than before; with fast MOS
and slow passives the whole circuit now wakes in 5.47 ns, where the bias bench alone had not settled
within its run.

Power-down bench at the slow corners
------------------------------------
Run at the corners where CI does not run it (``make pdown-corners``), the power-down bench failed at
ss_cold and ss_hot: ready had not risen when en fell at 10 ns, and after en was moved to 13 ns the
core had still not started. The bench lets the time step grow to 2 ns so that its 1 us idle is
cheap, and with the core's swing still near zero the steps grew to 0.7 ns (297 steps in the first
14 ns at ss_cold), so the integration damped the start away. The bench now has the wake bench's
imbalance pulse, en falls at 13 ns, and a 1 V, 10 GHz tick on a spare 1 pF capacitor, off after
15 ns, holds the time step near the core's through the burst. At ss_cold ready then rises before en
falls and the current 1 us after the burst is 7.2 nA (``signoff sim signoff/jelwake.toml pdown
--corner ss_cold``).

Divider current and gate-drain voltage
--------------------------------------
The rows divider_current (2 mA at tt while dividing, ``make div-sens``) and core_gate_drain_voltage
(the magnitude of the core pair's Vgd at most 1.32 V) were attempted on this revision. The second
attempt at the gate-drain voltage, vg at 0.97 vdd, was then taken (see the end of this section);
the divider's attempts were not. Wake figures are from the wake bench of ``signoff sim`` (extracted core, the
other cells as schematics), where the present circuit gives 5.56 ns at tt, 10.87 ns at ss_cold,
9.02 ns at ss_hot, 4.87 ns at ff_cold and 5.68 ns at ff_hot. Runs marked "6 ns" are the same deck
stopped at 6 ns. Runs marked "KLU" are the same deck with ``.options klu``, outside the project's
benches. With it the present circuit gives the default solver's figures to the last digit at tt and
ss_cold, and the CI run's at ff_hot, and a run takes under a minute in place of 5 to 9.

The gate-drain voltage peaks with the drain high and the gate low. At ff_cold the settled drains run
from 0.58 to 1.86 V and the gates from 0.33 to 1.57 V around 0.98 V, so the magnitude of Vgd reaches
1.51 V there (1.55 V in the hold-off after en falls), while the opposite peak, gate high and drain
low, is only 0.99 V. The imbalance comes from vg sitting 0.28 V below the drains' dc level. With vg
at vdd both peaks equal the sum of the two amplitudes, about 1.25 V at ff_cold. At the enable edge
the gates are still clamped to vss with the drains at vdd, so the figure never reads below vdd,
which is what it shows at the slow corners.

Attempts at the gate-drain voltage:

- vg at about 0.9 vdd (RVG1 1 um in place of 3.6 um, the boost divider alike) gives 1.43 V at
  ff_cold (6 ns).
- vg at 0.97 vdd (RVG1 0.5 um and RVG2 100 um, the boost divider alike) meets the row at every
  corner (table below). The excess ratio at code 8 rises from 3.20 to 3.44 at ss_hot and from 4.72
  to 4.99 at tt (``python3 -m jelwake.sizing``, extracted core). Code 8 moves 0.43 to 0.53% lower in
  frequency at tt, ss_hot and ff_hot (small-signal), which the trim range covers. It was not taken,
  because wake-up at tt is 0.29 ns later, the last retiming flop's hold at the fast corners falls by
  2.3 ps, the rise after the burst at ss_hot grows from 0.004 to 0.062 V, and vbc at ss_cold settles
  about 0.5 ns later, too late for the bias bench to measure within its 6 ns run (3.05 ns now). With
  vg at 0.94 vdd (RVG2 40 um) ff_cold gives 1.31 V (6 ns) and tt the same 5.84 ns.
- A vg that rises only at the fast corners, from both vg dividers at a quarter of their current,
  each with a PMOS pull-up from its switched top whose gate is on vbn (10 um on vg, 80 um on the
  boost tap), sits at 1.09 V at tt, 0.94 and 0.97 V at the slow corners and 1.20 V at the fast ones
  (bias alone). It gives 1.30 V at ff_cold and 10.69 ns at ss_cold, but 6.40 ns at tt, a full clkdiv
  period later (KLU). Without the pull-up on the boost tap, vg stays at the old level through the
  boost and ff_cold reaches 1.53 V during the growth.
- A clamp of two diode-connected NMOS in series from each drain to its own gate (a core change, 6 ns
  at ff_cold) gives 1.53 V with 1 um devices and 1.46 V with 4 um. The upper device's source sits
  near 1 V, so its threshold rises with the body effect, and a stack wide enough to hold the swing
  would add its capacitance to both tanks and move the trim range.

Tail sinks of 30 and 25 units in place of 35 give 1.39 and 1.27 V at ff_cold (6 ns), but the excess
ratio at ss_hot then falls to 2.83 and 2.43. The sinks carry 1.31 mA at ss_hot and 2.28 mA at
ff_cold (bias alone, sp and sn held at 0.55 V), because the reference current follows vdd - Vgs over
rppd. Holding ss_hot while bringing ff_cold to about 1.8 mA needs a flatter reference. A Vgs over
rppd reference simulated alone stays within 0.90 (slow corners) and 1.06 (ff_cold) of its tt
current, but it needs a start-up of its own and was not put into the bias.

==========================  ==============  ==============  ==============  ==============  ==============
present / vg at 0.97 vdd    tt              ss_cold         ss_hot          ff_cold         ff_hot
==========================  ==============  ==============  ==============  ==============  ==============
largest abs Vgd (V)         1.26 / 1.21     1.15 / 1.15     1.15 / 1.15     1.55 / 1.27     1.39 / 1.27
largest abs Vgs (V)         0.86 / 0.95     0.83 / 0.90     0.76 / 0.83     1.00 / 1.08     0.89 / 0.97
largest abs Vds (V)         1.19 / 1.17     1.13 / 1.13     1.12 / 1.12     1.39 / 1.28     1.28 / 1.22
wake-up (ns)                5.56 / 5.84     10.87 / 10.14   9.02 / 9.49     4.87 / 5.04     5.68 / 4.73
core_vpp (V)                2.07 / 1.91     1.72 / 1.71     1.45 / 1.49     2.50 / 2.24     2.23 / 1.98
last flop hold (ps)         32.9 / 30.2     44.0 / 30.8     30.7 / 29.6     22.2 / 19.9     20.9 / 18.7
rise after the burst (V)    0 / 0           0.095 / 0.091   0.004 / 0.062   0 / 0           0 / 0
power (mW)                  14.28 / 14.10   10.32 / 10.31   9.39 / 9.51     19.99 / 19.65   18.45 / 18.11
==========================  ==============  ==============  ==============  ==============  ==============

(Wake bench of ``signoff sim``. The present ff_hot column is the KLU run.)

The wake-up at tt is set by the phase of clkdiv. In the present circuit the divider has not yet
locked when amp_ok rises (3.19 ns after enable), and one short free-running period (0.57 ns) brings
the controller's next edge to 3.39 ns. With vg at 0.97 vdd the swing passes the threshold 0.2 ns
sooner and the divider locks 0.55 ns sooner, so that edge comes a full period after the comparator's
decision (3.65 ns) and release follows 0.28 ns later. At ss_cold the first clkdiv edge sets the
wake-up, and the faster growth brings it from 6.18 to 5.44 ns.

Attempts at the divider current (``make div-sens`` on parametric copies of div8 and the latch),
supply current while dividing and t_divide:

==================================  ============  ============  ============  ============  ============
divider                             tt            ss_cold       ss_hot        ff_cold       ff_hot
==================================  ============  ============  ============  ============  ============
present, m = 8, 2, 1                2.44, 6.02    1.83, 5.65    1.97, 5.23    2.83, 6.14    3.12, 5.92
first stage m = 6                   1.98, 5.93    1.49, 6.35    1.59, 7.65    2.30, 6.04    2.54, 6.51
first stage m = 7, second m = 1     1.97, 6.31    1.47, 7.46    no division   2.30, 6.53    2.53, 5.60
clock devices 2.2 and 1.15 um       2.23, 5.61    1.71, 5.93    1.84, 6.54    2.50, 6.24    2.81, 5.62
clock devices 1.9 and 1.0 um        2.06, 5.73    1.60, 6.84    no division   2.26, 5.82    2.58, 5.83
m = 7 with 2.2 and 1.15 um          2.02, 4.00    1.55, 6.85    no division   2.27, 6.23    2.56, 6.02
==================================  ============  ============  ============  ============  ============

(Current in mA and t_divide in ns. The clock devices are the latch unit's track and hold devices,
2.7 and 1.4 um now, changed in every stage.)

The first stage carries 1.73 of the 2.44 mA at tt, the second 0.50 mA and the last 0.21 mA. Only the
first stage at m = 6 meets 2 mA and divides on this bench at every corner, but not in the whole
circuit. Wake-up moves from 5.56 to 5.72 ns at tt and from 10.87 to 11.03 ns at ss_cold, because the
weaker first stage locks later and the first clkdiv edge at ss_cold comes at 6.40 ns in place of
6.18 ns. With less load on the drains the swing grows, and the largest Vgd magnitude reaches 1.33 V
at tt and 1.63 V at ff_cold (KLU). At ss_hot the divided clock never settles at an eighth of the
drains by 15 ns (KLU). Together with vg at 0.97 vdd it gives 5.82 ns at tt and 10.60 ns at ss_cold
(KLU, where the default solver found no operating point, with trouble at node en as in "Operating
point of some mismatch samples"), 1.325 V at ff_cold and again no division at ss_hot. Narrower clock
devices save less than their width, because the devices sit in triode, and lose ss_hot before they
reach 2 mA. A divider within 2 mA at tt needs a first stage that keeps its lock at ss_hot with about
1.3 mA, which none of the tail-less latches tried here does.

vg at 0.97 vdd was taken after these runs, because it keeps the pair's Vgd within 1.32 V at every
corner and brings the worst wake-up from 10.87 to 10.14 ns at ss_cold, at the costs listed above
(5.84 ns at tt, which the specification's 8 ns still covers; open rows that move the wrong way:
retime_hold, outputs_outside_burst at ss_hot, bias_start at ss_cold). The bias bench now runs to
7 ns, so that vbc's later settling at ss_cold is measured: 0.99 to 3.81 ns over the corners (worst at
ss_cold, ``signoff sim signoff/jelwake.toml bias``). core_gate_drain_voltage is now a row of
signoff/jelwake.toml on the wake bench's figure.

CI time with the model bench
----------------------------
The first whole run with the model from block benches took 2372 s (``.ci/run`` on a fresh clone,
commit a21089a), against 1576 s before it. The model bench took about 300 s a corner in place of 75,
the power-down bench 542 s at ff_hot in place of 366 (the longer burst and the tick), and the
faults took 724 s, because each fault's rerun has two jobs and the swapped trim bits rerun the model
at five corners, while the two power-down faults each reran the power-down bench. Three changes
followed:

- The trim bench runs each code for 6 ns in place of 8 ns and takes the frequency over the last
  2 ns. On the run above, the frequency over 4 to 6 ns lies within 0.1% of that over 6 to 8 ns for
  every simulated code at every corner (at most 0.10% at ss_cold, 0.02% elsewhere).
- The describing function holds each of 11 amplitudes for 0.5 ns in place of 13 for 0.6 ns, and the
  model bench runs its three long runs at once. At tt the model's figures move by at most 0.07%
  (start-up 1.5925 against 1.5948 ns, code 15 9.457 against 9.451 GHz, phase noise -107.72 against
  -107.69 dBc/Hz).
- The two power-down faults are aimed at ramp_idd, the supply current with en low after a supply
  ramp at ff_hot (a 100 s bench), in place of the power-down bench: gate_cb_parked_low gives
  172.2 uA there and is caught; vbn_no_clamp gives 1.69 uA (1.46 uA without it) and stays a listed
  miss, as it was on the power-down bench (1.62 against 1.30 uA).

The second whole run with these changes took 1843 s (commit 6d5ad66): the specification's benches
1392 s and the faults 412 s, of which the swapped trim bits took 408 s, because the fault's rerun of
the model at five corners has two jobs. That fault is now aimed at model_default_code, a row at tt
on the model bench (the default code within 2% of 10 GHz, DR7), which the fault moves to +3.0%
(10.30 GHz) and the circuit leaves at -1.27% (9.87 GHz); it still breaks model_trim_step at every
corner.

With vg at 0.97 vdd, ``make branches`` on commit 9a38340 gives 14.04 mW from vdd at tt: core 4.29,
bias 0.75, gate 5.23, divider 3.02, c2c 0.42, detector 0.05, comparator 0.15 and controller 0.14 mW.
The tanks dissipate 0.61 mW (4.3%) and the load takes 4.0 uW (0.03%).

``make pdown-corners`` on commit 9a38340 gives the current 1 us after a burst as 28.5 nA at tt,
7.1 nA at ss_cold, 32.7 nA at ss_hot and 44.0 nA at ff_cold, every CMOS net within 3e-5% of a
rail; CI gives 1.30 uA at ff_hot.

Start-up kick
-------------
The core used to grow from the bench's 100 uV pulse, which took about 1.7 ns of the wake-up at
ss_cold. The kick cell (``xschem/kick.sch``) now steps the bottom plate of a cap_cmim on gp from vss
to vdd through two small inverters, and a matching capacitor on gn keeps its plate at vss. The
inverters take tails_on, the bias's own sense of vbn (it rises once vbn passes about 0.45 V and
turns the start-up leg off), so the step comes after the tails carry their current and the cell is
at vss in power-down. The wake bench prints the step as kick_mv, the largest gp - gn in the half
period after the plate rises.

With 5 fF the step was 15.0 mV at tt, and the wake bench's time from en to 90% of the final swing
fell from 2.5 to 1.65 ns at tt and from 3.14 to 2.14 ns at ss_cold (``signoff sim
signoff/jelwake.toml wake --corner tt,ss_cold``, extracted core, previous divider). The wake-up did
not improve, because the divider's first edges still come after the swing has passed the threshold:
6.85 ns at tt (six clkdiv edges from amp_ok to the gate's opening) and 10.78 ns at ss_cold. The
capacitor is now 7 fF (2.16 um square) for about 20 mV.

Both gates carry the kick's capacitance and its wire estimate, 8 fF a side, and code 8 fell 1.5% at
tt (9.87 to 9.72 GHz), three times the figure estimated for the plan, because each gate sees the
full 8 fF. Code 0 then lay only 1.85% above 10 GHz (``signoff sim ... trim`` at tt, extracted core), so the gate inductor moved
from 2.05 to 1.95 nH. At tt code 0 is 10.317 GHz (3.17% above), code 15 9.508 GHz (4.92% below) and
code 8 9.877 GHz; 2.0 nH gave 2.51% above. The excess ratio at code 8 on the extracted core is 3.26
at ss_hot (``python3 -m jelwake.sizing --corner ss_hot`` on the extracted netlist), against 3.44
before.

Detector threshold at 0.9 V
---------------------------
The detector's threshold was the 25 uA bleed's drop in a 1 kohm resistor, and amp_ok rose at 0.31 V
peak-to-peak of dp - dn at tt on the det_threshold bench, under the specification's 0.6 V swing
floor (R12). The threshold now lies between 0.86 and 0.91 V at the five corners.

Both comparator inputs are again hold nodes of 100 fF, each 2 kohm from its follower source, so
that the StrongARM's kickback lands on a capacitor. The threshold has two parts that move against
each other over the corners. The first is the drop of a 13 uA bleed in RTH, which follows the bias
current (vdd - Vgs over rppd), so it is largest at the fast corners. The second is taken on the
replica side: a 10 kohm divider from vdd (RTOP, switched off while pon is low) to the replica's
source (RRP) holds vref about a fifth of the replica's Vgs above rpeak, and Vgs is largest at the
slow corners. The rest of the pair's bleed (26 uA) sits at the follower sources and carries no drop.
The replica's bleed carries the divider's 45 uA as well, so its followers run at the pair's current.
The hold node's charging time constant is 0.2 ns, as before.

The det_threshold bench drives det and cmp from the drains through 100 ohm with a 10 GHz sine at a
common mode of vdd, whose peak-to-peak swing reaches 0.6 V at 6 ns and then grows by 15 mV a ns,
about 1.3% of 0.9 V in a clkdiv period. clkdiv is a 1.25 GHz pulse with 50 ps edges through
100 ohm, the bias is the real cell with the tail stand-in of det_quiet, and amp_ok drives the
controller's two gates. ``python3 -m jelwake.det_threshold`` takes the swing at the rising clkdiv
edge at which the comparator decided (the last one before amp_ok rises, which must follow within a
period) and fails when the swing grew by 2% or more over that period, which bounds the error.

From ``signoff sim signoff/jelwake.toml det_threshold --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2``
(schematic):

============================  =====  =======  ======  =======  ======
figure                        tt     ss_cold  ss_hot  ff_cold  ff_hot
============================  =====  =======  ======  =======  ======
threshold (V pp)              0.886  0.910    0.910   0.910    0.862
growth in one period (%)      1.35   1.31     1.31    1.31     1.38
det and cmp supply (uA)       246    188      202     305      317
============================  =====  =======  ======  =======  ======

The threshold is within 2.7% of 0.886 V, and the growth bounds each figure to 1.4% below it. Three
corners share one figure because the drive and clkdiv are the same at each, so they decide at the
same edge. det_quiet stays met at every corner (amp_ok at most 0.4 mV). The wake bench's
``--threshold`` is 0.89 V.

The detector and comparator draw 0.25 mA at tt on that bench, against 0.17 mA for both on
``make branches`` of commit 9a38340 (0.05 and 0.15 mW). The divider and the replica's larger bleed
are the difference.

``signoff sim signoff/jelwake.toml wake --corner tt --samples 0`` (extracted core, every other cell
a schematic) gives a wake-up of 6.66 ns against 5.84 ns on the CI run of 9a38340: t_threshold
2.37 ns, t_amp_ok 3.95 ns, amp_ok_after_threshold 1.58 ns, 14.19 mW. The swing passes 0.89 V
0.46 ns before the clkdiv edge at 2.82 ns. On det_threshold at tt with the drive ramped from zero
to 1.89 V in 0.45 ns and then held (a run outside the bench's settings), vrect - vref crosses zero
0.28 ns after the swing passes 0.89 V, and amp_ok follows its clkdiv edge by 0.3 ns. In the whole
circuit the comparator therefore decides a period later, at the edge at 3.63 ns. A shorter hold time constant or a faster comparator
would win the edge back; neither was tried.

Attempts, each on det_threshold (schematic, ``signoff sim``):

1. A 6 kohm threshold resistor carrying the 18 uA bleed, with the hold capacitors moved to the
   follower sources so the charging stays fast: 0.897 V at tt, 0.767 V at ss_hot, 1.075 V at
   ff_cold, 1.005 V at ss_cold, and no decision by 1.14 V at ff_hot. The threshold followed the bias
   current (about ±27%), and with only wire and gate capacitance behind 6 kohm each decision kicked
   the comparator inputs by up to 0.16 V, so at ss_cold it missed a 20 mV difference at a common
   mode of 0.53 V.
2. The same high-impedance inputs with the offset from a divider to vdd on the replica side: amp_ok
   never rose at tt or ss_cold, because the kickback (0.4 V excursions) pumped the mean of vref up
   by 0.2 V.
3. Hold nodes back on the comparator inputs (100 fF behind 2 kohm) and the divider as the whole
   offset: 0.611 (ff_hot) to 0.957 V (ss_cold). This part follows Vgs and moves opposite to the
   first.
4. The divider together with the bleed's drop in RTH (the present structure): 1.04 to 1.08 V with
   the whole 40 uA bleed through RTH and no decision by 1.14 V at the fast corners, 0.838 to 0.898 V
   with 20 uA through RTH, and 0.862 to 0.910 V with 13 uA through RTH and a larger divider share.

Ladder latency at the slow corners
----------------------------------
The /8 stage of the ladder is two latches and a selector. The first latch (m8) is open while q8 is
low and the second (n8) while q8 is high, and a8 follows the latch that is holding. Release is
therefore taken at the first edge of q8, rising or falling, at which one of the latches has settled
on it, and a8 still moves only just after a q8 edge. Both q8 edges come about 40 ps after a falling
q4 edge, so the /4 latch and every stage after it see a8 at the same phase as before. Both latches
take release against its complement rel_b (one inverter), and neither is held: with q8 running they
follow release low in their open halves and answer its edge from their normal state. a8, a4 and m2
are held closed, as before, but from lhold, a copy of the logic of hold that drives only those three
pull-downs, so it falls 0.06 to 0.07 ns after release (0.18 ns for hold at ss_cold, which also
drives the output header).

The extra period came from the /8 flop's setup against the phase at which release arrives. Release
is launched on a rising q8 edge through the c2c stage and the controller, and at ss_cold those two
take most of a /8 period (wake bench on the extracted core at code 8, with the gate's nodes saved,
present gate):

========================================================  =======  =======
step, ns                                                  tt       ss_cold
========================================================  =======  =======
launching q8 edge to clkdiv (c2c)                         0.253    0.312
clkdiv to release (controller)                            0.224    0.309
release ahead of the next rising q8 edge                  0.343    0.196
release to rel (two inverters)                            0.084    0.120
release to hold at mid-supply                             0.137    0.177
release to m8 crossing zero                               0.166    0.659
q8 edge to the gating latch opening                       0.558    0.533
/8 period                                                 0.815    0.821
========================================================  =======  =======

At ss_cold the hold kept m8p pulled to 0.5 V until 0.2 ns after release, which is the sampling edge
itself, so the master stood at -0.10 V when q8 rose. It held a level near zero through the high
half and crossed only in its next open half, 0.46 ns after the edge (0.659 ns after release), and a8 moved at the edge after
that. A missed edge therefore costs a whole /8 period, and release to the opening took 1.544 ns
(9.754 - 8.209 ns from en) against a limit of 1.32 ns. With release 0.196 ns ahead of the edge, and
0.16 ns at code 0, where the /8 period is 0.78 ns, no flop on one edge of q8 takes release at every
corner: it would need release at the latch and settled within about 0.1 ns. A stage that takes
release at either edge bounds release to the opening at half a period plus its own setup plus the
0.53 to 0.56 ns behind the edge, which is within one period plus 0.5 ns for any phase.

Attempts, each a run of the wake bench with the gate's nodes saved (``build/review``, the deck of
``benches/wake.sp`` with the trim code as a parameter; ``signoff sim`` on the extracted core; code 8
where no code is given):

=== ====================================================== ============ ========= ============ ===== =======
run change                                                 corner       open -    setup, hold  runts wake-up
                                                                        release                      (ns)
                                                                        (ns)
=== ====================================================== ============ ========= ============ ===== =======
0   present gate                                           ss_cold      1.544     60.2, 30.8   1     10.14
0                                                          tt           0.902     70.2, 30.2   1     5.84
1   two /8 latches and the selector; m8, n8, a8, a4 and    ss_cold      1.095     60.1, 21.3   0     9.71
    m2 held from lhold
1                                                          tt           0.887     70.0, 30.2   1     5.86
2   as 1, release itself on the /8 latches without the     ss_cold      1.083     60.3, 18.8   0     9.70
    second inverter, 0.5 um long pull-downs on m8 and n8
2                                                          tt           0.880     70.1, 30.2   1     5.86
2                                                          ff_hot       1.053     82.0, 18.2   0     5.14
2                                                          tt, code 0   0.818     60.8, 33.5   1     5.63
3   as 2 with no hold on the /8 latches                    ss_cold      0.920     60.3, 35.0   1     9.56
3                                                          ss_hot       0.924     77.5, 12.2   1     8.67
4   as 3 with the /8 and /4 clock gates switched to vbn    ss_cold      0.700     56.1, 42.3   2     9.76
    while the ladder is held
4                                                          ss_hot       0.746     62.6, 25.9   2     10.68
5   as 3 with 10 kohm in place of 20 kohm from vbn to the  ss_hot       0.754     2.6, 31.7    3     9.44
    /8 and /4 clock gates
=== ====================================================== ============ ========= ============ ===== =======

In run 1 the pull-downs let go 0.06 ns after release, but m8 still started from 0.5 V on m8p and
crossed 67 ps after the edge, and a8 followed 0.16 ns after it, as the /4 latch opened. The ladder
then ran late all the way down (a4 in the middle of the /2 master's open half, m2 17 ps before it
closed), and the last flop's hold fell to 21.3 ps. In run 2 the extra gates on release slowed the
controller's edge (0.328 ns after clkdiv against 0.309 ns), so the gain from the missing inverter was
lost, and the longer pull-downs still held m8p at 0.53 V. Run 3 takes the hold off the /8 latches:
m8 crosses 0.127 ns after release at ss_cold, 50 ps ahead of the edge, and the ladder opens 0.92 ns
after release. At ss_hot the hold fell to 12.2 ps. There the divider divides by exactly 8 only at
7.86 ns, after release (7.35 ns), and the ladder's clock gates still sit about 0.1 V under vbn,
because they follow the common mode of q8 and q4 as it falls while the divider settles (k8 at 0.50
to 0.53 V against 0.615 V at the end of the burst). The stages then swing only 0.03 to 0.07 V when
release passes, m2 crosses 10 ps before the /2 master closes and a2 comes 12 ps after a rising edge
of ck. Run 4 holds those clock gates at vbn through 2 um switches until release. It puts the
coupling capacitors across the divider's outputs while the ladder is held, and the divider then
divided by 8 only at 9.16 ns (ss_cold) and 10.83 ns (ss_hot), so amp_ok came 0.4 and 1.8 ns later;
it was not taken. Run 5 halves the time constant of those gates' bias instead; it leads q8 and q4 by
twice the phase, and setup fell to 2.6 ps with 3 runts at ss_hot. Run 3 is the gate now.

Gate of run 3 at every corner and at both ends of the trim range (same bench; ``signoff sim
build/review/review.toml wake --corner tt,ff_cold,ff_hot`` and ``--corner tt,ss_cold --at
code=0,15``, the slow corners at code 8 from run 3). Times in ns from en; the /8 period is taken
from clkdiv around release, and the limit on release to the opening is that period plus 0.5 ns:

============= ======= ======= ======== ======= ========= ============ ===== ======= =========
corner, code  release open    open -   /8      q8 edge   setup, hold  runts wake-up rise after
                              release  period  to                                   the burst
                                               release                              (V)
============= ======= ======= ======== ======= ========= ============ ===== ======= =========
tt, 8         4.690   5.569   0.879    0.814   0.495     70.1, 30.2   1     5.86    0
tt, 0         4.521   5.339   0.818    0.781   0.495     60.6, 33.5   1     5.63    0.039
tt, 15        5.206   6.142   0.936    0.848   0.492     78.1, 27.2   0     6.43    0
ss_cold, 8    8.234   9.153   0.920    0.823   0.640     60.3, 35.0   1     9.56    0.087
ss_cold, 0    7.984   8.994   1.009    0.783   0.638     51.5, 22.2   2     9.39    0.114
ss_cold, 15   8.978   9.828   0.850    0.859   0.646     48.5, 38.4   1     10.22   0
ss_hot, 8     7.350   8.274   0.924    0.830   0.654     77.5, 12.2   1     8.67    0
ff_cold, 8    3.832   4.843   1.011    0.812   0.374     81.2, 19.9   0     5.05    0
ff_hot, 8     3.873   4.925   1.052    0.817   0.380     82.3, 18.1   0     5.14    0
============= ======= ======= ======== ======= ========= ============ ===== ======= =========

Release reaches the opening within 0.82 to 1.05 ns, at least 0.27 ns inside the limit everywhere.
At tt and the slow corners release is taken at the rising edge a full period after the launching
edge. At the fast corners it arrives 30 to 40 ps before the falling edge, which n8 does not take
(n8 moves by 0.3 V and returns while the /4 latch is shut), and m8 takes it at the rising edge.
ready rises 0.15 to 0.29 ns after the first full pulse and the hold-off margin is 1.68 ns or more.
At code 8 the output rises above its gated level outside the burst only at ss_cold, by 0.087 V, as
with the present gate. The power at tt is 14.16 mW against 14.10 mW, for the second latch's tail.
The gate adds nothing in power-down: the second latch's tails are on the clock gates, which sit at vss with vbn, and lhold
is plain CMOS logic. The power-down bench gives 1.303 uA at ff_hot (``signoff sim
signoff/jelwake.toml pdown --corner ff_hot``, 1.30 uA in CI).

The present gate on the same bench, for the corners and the code where release now passes a period
earlier or later:

=============  ========  ============  =====  =======
corner, code   open -    setup, hold   runts  wake-up
               release
=============  ========  ============  =====  =======
ss_hot, 8      1.355     46.5, 29.6    1      9.49
ss_cold, 0     1.515     42.3, 46.6    1      10.24
ff_hot, 8      1.079     82.1, 18.7    0      4.73
=============  ========  ============  =====  =======

At ff_hot the ladder is no slower (1.052 against 1.079 ns from release to the opening), but release
itself comes 0.43 ns later (3.873 against 3.442 ns): the divider divides by 8 from 4.52 ns in place of
4.11 ns, and the controller's count follows its edges. The second latch adds about 2 fF on each
clock gate behind the 60 fF coupling capacitors, and each change of the gate in this section moved
the divider's lock by a few tenths of a nanosecond either way (t_divide 2.82 to 3.64 ns at tt).

Two cases remain close. At ss_cold and code 0 release comes 0.139 ns ahead of the rising edge, and
m8 crosses 4 ps after it, so a8 follows 0.13 ns after the edge and the ladder runs late behind it
(hold 22.2 ps against 46.6 ps, 2 runts against 1, 0.114 V after the burst against 0.117 V); the
selector bounds the delay, not the phase at which a8 moves. a8 has to settle before the /4 latch
opens, about a quarter period less 40 ps after the q8 edge (0.15 to 0.17 ns). When it comes later,
a4 moves 86 to 147 ps after q4 rises in place of 23 to 65 ps, m2 moves 79 to 94 ps after its q2
rise in place of 37 to 65 ps, and a2 comes within 12 to 22 ps of a rising ck edge. The handoff from
the /4 latch to the /2 master is close in any case: q4 rises only 17 to 33 ps before the q2 fall that
closes the /2 master, and a4 comes 6 to 11 ps after that fall at ff_hot and in the present gate at
ss_cold. At ss_hot the ladder is still settling when release comes (run 3 above). Both are
a weak ladder meeting a release edge early in the burst. Once the divider runs from pon, q8 and q4
have settled long before release and the ladder is at full swing when it comes. A ladder that
settles quickly whatever the divider does needs the /8 and /4 clock pairs dc-coupled above tails
from vbn (runs 2 to 4 of "Last retiming flop and the closing tail").

The gate sweep bench gives the same picture with a divider that has run since the start, for
release at any phase of q8 (the bench's deck with the gating latch saved, ss_hot, 10 GHz, release
from 0 to 700 ps after a rising edge of q8 at the source; the release and disable edges both count
in setup and hold):

============================  ============  ==========  ============  ==========
release after the q8 edge     gate now                  present gate
----------------------------  ------------------------  ------------------------
(ns, at the gate)             open -        setup,      open -        setup,
                              release (ns)  hold (ps)   release (ns)  hold (ps)
============================  ============  ==========  ============  ==========
0.17 (present gate 0.15)      0.888         55.0, 21.8  1.239         86.9, 2.0
0.27 (0.25)                   0.817         17.6, 29.2  1.146         77.8, 6.3
0.37 (0.35)                   0.989         61.8, 17.5  1.053         71.9, 9.8
0.47                          0.919         72.9, 11.6
0.57                          0.855         62.5, 20.0
0.67                          0.802         38.7, 28.0
0.77                          0.996         6.1, 39.2
============================  ============  ==========  ============  ==========

Release reaches the opening within 0.80 to 1.00 ns at every phase, against a limit of 1.30 ns. The
last flop's margins still depend on the phase: they are smallest where release comes just ahead of a
q8 edge (0.27 and 0.77 ns, 0.13 and 0.03 ns before a falling and a rising edge), and the present gate
on this bench has 2.0 to 9.8 ps of hold at the three phases run. At release 0.13, 0.33, 0.53 and
0.73 ns after the q8 edge the same sweep gives 0.83 to 1.03 ns from release to the opening at tt,
with 67.9 to 68.3 ps of setup and 31.5 to 31.7 ps of hold at every phase, and 0.96 to 1.06 ns at
ss_cold (release 0.16 to 0.76 ns after the edge), with 36.2 to 52.5 ps of setup and 14.1 to 53.6 ps
of hold, the least with release 0.04 ns ahead of a rising edge. The fast corners were not swept.

Divider of the whole circuit on revision 3
------------------------------------------
The preset unit of "Divider started from a preset" did not divide 10 GHz at the slow corners as a
first stage, so the whole circuit takes the previous first stage (``cml_latch_fast``: the latch of
"Divider started by its later stages", m = 8, no helper, short loads), which rests until the drains
drive it, and keeps the preset unit for stages 2 and 3. The first clkdiv edge then comes from the
later stages whatever the first stage does, and the controller's reset synchroniser has emptied
before the comparator decides.

The whole circuit's operating point at ss_cold failed with either divider (gmin and source stepping
and the transient operating point, trouble with node en, as in "Operating point of some mismatch
samples"). It converged with ``.options klu`` and with ``rshunt=1e12`` (operating point alone), and
the sign-off configurations now set ``rshunt=1e12``: a 1 Tohm shunt on every node, which adds about
1 pA a node and cannot move any row's figure by a visible amount.

Wake-up with each step of the integration (``signoff sim signoff/jelwake.toml wake --samples 0``,
extracted core; the kick, the 0.89 V threshold and the 1.95 nH gate inductor in every row):

=============================================  ======  ========  ========  ========  ========
cut                                            tt      ss_cold   ss_hot    ff_cold   ff_hot
=============================================  ======  ========  ========  ========  ========
previous first stage, preset stages 2 and 3    5.51    8.31      7.74      4.23      no /8
last stage preset high, ladder on both edges   5.12    6.27      6.95      4.64      \-
stage 2's slave at m = 3 as well               5.01    6.87      6.67      4.54      3.94
=============================================  ======  ========  ========  ========  ========

(ns. The last row is from ``signoff run signoff/jelwake.toml`` in the work tree on commit 9c091de,
before the CI run. "no /8" is a divided clock that never settled at an eighth of the oscillator;
the second cut was run at ff_hot only with the previous ladder, where it did not settle either.)

Start-up sequence at tt and ss_cold
-----------------------------------
Step times of the wake bench in the CI run of commit 9a6a94c (extracted core, default code), in ns
from the enable edge:

=================================================  ======  ========
step                                               tt      ss_cold
=================================================  ======  ========
vbn at 95%, the tails on (t_bias)                  0.68    0.96
kick's step between the gates (mV)                 18.5    13.2
first clkdiv edge                                  0.88    1.25
swing at the detector threshold (0.89 V pp)        1.47    1.99
swing at 90% of final                              1.69    2.22
amp_ok                                             2.36    3.97
clkdiv divides by exactly 8                        2.89    6.03
release                                            3.95    5.53
gating latch open                                  4.73    6.47
ready (wakeup_ns)                                  5.01    6.87
=================================================  ======  ========

Against the previous revision (10.14 ns at ss_cold) the kick takes about 1 ns off the growth, the
preset stages bring the first clkdiv edge from 5.42 to 1.25 ns, so the controller's reset has
emptied and release comes at the third edge after amp_ok, and the ladder takes release at the
next /8 edge (0.95 ns in place of 1.54 ns). At ss_cold amp_ok still comes 2.0 ns after the swing
passes the threshold: the detector's hold node takes about 0.3 ns, and the comparator decides on
the free-running edges of the later stages, which stretch while the first stage pulls in. The
divider locks only after release at ss_cold, so the count runs on free-running edges
(divide_before_count); the gate's retiming does not depend on it, because its ladder samples on the
divider's own phases.

Supply power on revision 3
--------------------------
``make branches`` on the circuit of commit 9a6a94c (extracted core, the other cells as schematics)
gives 14.57 mW from vdd at tt: core with the kick
4.28, bias 0.75, gate 5.32, divider 3.47, c2c 0.32, detector 0.14, comparator 0.14 and controller
0.14 mW. The divider draws 2.89 mA in the whole circuit against 2.68 mA on its own bench (the row
divider_current, 3.0 mA), because the drains drive its first stage harder than the bench's 350 mV a
side. The detector and comparator draw 0.28 mW together against 0.20 mW before the threshold moved.
The tanks dissipate 0.59 mW (4.1%) and the load takes 4.0 uW (0.03%).

Divider bench on revision 3
---------------------------
``make div-sens`` on the circuit of commit 9a6a94c (divider bench, schematic, times from pon, drive
a side at the first stage's clock gates and at the drains):

=====================================  ======  ========  ========  ========  =======
figure                                 tt      ss_cold   ss_hot    ff_cold   ff_hot
=====================================  ======  ========  ========  ========  =======
first clkdiv edge, no drive (ns)       0.73    1.05      1.05      0.52      0.53
second clkdiv edge, no drive (ns)      2.00    2.62      2.55      1.49      1.28
clkdiv free-running (GHz)              1.24    1.15      1.08      1.43      1.22
first stage free-running (GHz)         rests   rests     rests     5.72      5.50
smallest drive, 9.3 GHz (mV, gate)     37      114       194       49        69
smallest drive, 9.3 GHz (mV, drain)    52      154       260       73        104
smallest drive, 10 GHz (mV, gate)      26      197       none      35        34
smallest drive, 10 GHz (mV, drain)     36      264       none      51        50
smallest drive, 10.5 GHz (mV, gate)    52      none      none      24        17
smallest drive, 10.5 GHz (mV, drain)   74      none      none      35        24
divider supply, no drive (mA)          2.36    1.50      1.71      3.29      3.32
divider supply, dividing (mA)          2.50    1.77      \-        3.38      3.43
=====================================  ======  ========  ========  ========  =======

"none" is no division by 2 up to 350 mV a side at the drains. The first edge misses the 1.0 ns
asked of the divider by 0.05 ns at the slow corners, and clkdiv free-runs at 1.43 GHz at ff_cold,
above the 1.35 GHz at which the controller is timed (its cells are fast there). The first stage
rests at tt and the slow corners and free-runs just above 5.4 GHz at the fast corners; at tt and the
fast corners it divides from 17 to 69 mV a side at its gates, within the 100 mV asked, but at the
slow corners it needs 114 to 197 mV and does not divide 10.5 GHz at ss_cold nor 10 and 10.5 GHz at
ss_hot on this bench. In the whole circuit it divides at ss_hot at codes 8 (9.87 GHz) and 6
(10.0 GHz), where the drains swing 0.37 V a side through the tank rather than through 75 ohm, but
only near full swing, which is why divide_before_threshold and divide_before_count stay open.

Wake-up at the trim code that each corner's search selects (the runs of ``make wake-codes``, made
as ``signoff sim ... wake --at code=N`` by hand before the target was written; ff_hot's code is the
default, so its figure is the CI run's): 4.97 ns at tt (code 6), 6.89 ns at ss_cold (code 5,
2 runts), 6.68 ns at ss_hot (code 6), 4.52 ns at ff_cold (code 7) and 3.94 ns at ff_hot (code 8).
ff_cold at code 7 draws 20.3 mW, as at code 8; the power row is set at tt only.

Review runs on revision 3
-------------------------
Each run below is on the circuit of commit 9a6a94c (extracted core, the other cells as schematics,
default code unless said), made outside CI.

``make mismatch30`` (wake at ss_cold, 30 samples of seed set 2, every sample with an operating
point): wake-up 6.21 to 7.02 ns in every sample, the swing at ready 99.3 to 100.1% of final,
release at the third divided edge after amp_ok in 29 samples and the fourth in one, but runts in
29 of 30 samples (up to 5, sample 20030), divide_before_threshold -3.24 to -5.15 ns and
divide_before_count -0.84 to -3.36 ns, and the last flop's hold down to 2.4 ps (sample 20006). The
runt and hold rows are open on the nominal corners too.

``make crossings`` (wake, bias, det_quiet and c2c_off):

==========================  ==========  ==========  ==========  ==========
figure                      ss_cold     ff_hot_low  ss_mos_bcs  ff_mos_wcs
==========================  ==========  ==========  ==========  ==========
wake-up (ns)                6.87        5.42        5.79        5.09
runts                       1           1           1           0
edges to release            3           3           3           3
last flop setup, hold (ps)  56.4, 15.2  82.3, 17.0  71.6, 26.1  67.2, 35.8
rise after the burst (V)    0.091       0.012       0.043       0
hold-off margin (ns)        3.84        1.64        2.14        4.41
bias settled (ns)           2.39        3.42        1.22        4.28
amp_ok with no swing (mV)   0.23        0.34        0.27        0.33
c2c off: current (uA)       0.00005     0.080       0.0002      0.009
==========================  ==========  ==========  ==========  ==========

Wake-up is met at every crossing; the open rows (runts, hold, the rise after the burst, the bias
settling) miss there as they do at the nominal corners.

``make sequences`` (enable pulses, a disable in each state and a re-enable in the hold-off, at tt and
ss_cold): no sequence violation at either corner.

Bench failures met while integrating revision 3
-----------------------------------------------
- The first wake runs with the kick cell stopped at once (Undefined parameter [kick]): the bench's
  imbalance pulse was set by a parameter named kick, which ngspice's parameter substitution
  confused with the new subcircuit of that name. The parameter is now imbalance and the pulse
  source iseed, in the wake, power-down and enable-sequence benches.
- In the whole run on commit 9c091de the detector bench gave no value at any corner (too few
  parameters for subcircuit bias), because it still instantiated the bias without its new tails_on
  port, and the divider bench's post found no division by 8 at tt, because its 6 ns run left fewer
  than three divided periods after the first stage locked. The detector bench now takes the port,
  and the divider deck runs 8 ns; both gave their rows at every corner they run in the CI runs.

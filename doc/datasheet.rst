jelwake datasheet
=================

jelwake is a 10 GHz LC clock source for the burst-mode transmitter of an optical link, in IHP SG13G2
with sg13_lv MOS at 1.2 V. After the enable edge it starts its oscillator, qualifies the amplitude and
opens a gated CML clock into the next stage.

Every figure below is from ``signoff run signoff/jelwake.toml`` on this revision (ngspice 45, the
kit's models): the core is its extracted layout (capacitance only), and every other cell a
schematic with estimated wire loads. Figures of the core alone are from ``signoff run
signoff/core.toml`` (extracted layout).

Operation
---------

The core is a fundamental differential oscillator: each half has a drain inductor, a gate inductor
and a source capacitor, and the halves are coupled by the centre-tapped inductors. Looking into a
gate, the capacitive source turns the transistor into a negative resistance, and the gate inductor
resonates with Cgs and Cs. The pair (100 um, 5 um fingers) and the source capacitors (400 fF) were
chosen from the Y-parameters of the core cut at its gates, with every other block as its load. On
the extracted core with the 2.05 nH gate inductor and 1.75 mA tails the excess ratio at code 8 is
3.20 at ss_hot (``signoff run signoff/core.toml``). A 4-bit bank of MIM capacitors with NMOS
switches across the gates sets the frequency; code 8 is the default and code 0 the highest
frequency. The drawn core (pair, source capacitors and bank) is 68.8 x 97.2 um.

When en rises, the bias starts at once and gives the core's tail sinks, the gate bias vg, the CML
tail bias vbn, the clock-gate bias vbc and pon, which holds every block on for 5.8 to 8.3 ns after
en falls. The core grows from the imbalance in its tank while the divider's stages leave their
balanced state by themselves. The detector rectifies the drain swing, and the latched comparator,
clocked by the divided clock, raises amp_ok when the swing passes about 0.35 V peak-to-peak. The
controller takes amp_ok through one flop and one counted edge and raises release, which the gate
carries through the divider's /8, /4 and /2 phases to its last flop on the 10 GHz clock; those
stages are held closed until release, so one that wakes open cannot open the gate early. The gating
latch then opens the CML AND, and ready follows from the gating latch's state. ready also needs
release and an en that has been high for 3.2 to 4.9 ns (the timer alone, schematic, five
corners), longer than release takes to fall after a disable, so a re-enable soon after a disable
raises ready only with the new burst. ready falls as soon as en falls.

While gated and in power-down, ckp sits below ckn, so a next stage with an input offset of either
sign reads a steady 0.

Results
-------

The table of results, with the run that made each figure, is in the project's README. At tt the
wake-up is 5.56 ns (10.87 ns at ss_cold), the settled drain swing 2.07 V peak-to-peak, the gated
clock at the next-stage load 0.66 V peak-to-peak and the enabled power 14.3 mW; the power-down
current at ff_hot is 1.31 uA.

Plots
-----

``doc/wake_tt.png`` is the wake bench at tt: the drain swing, the gated clock at the
next-stage load, the divided clock and the logic signals.
The plot comes from the whole run named above. ``doc/core_layout.png`` is the drawn core
(``make layout-png``).

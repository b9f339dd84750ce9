jelwake datasheet
=================

jelwake is a 10 GHz LC clock source for the burst-mode transmitter of an optical link, in IHP SG13G2
with sg13_lv MOS at 1.2 V. After the enable edge it starts its oscillator, qualifies the amplitude and
opens a gated CML clock into the next stage.

Every figure below is from a schematic simulation (ngspice 45, the kit's models, estimated wire
loads); nothing here is from an extracted layout, because the core is not drawn yet. The run that
made each figure is named beside it.

Operation
---------

The core is a fundamental differential oscillator: each half has a drain inductor, a gate inductor
and a source capacitor, and the halves are coupled by the centre-tapped inductors. Looking into a
gate, the capacitive source turns the transistor into a negative resistance, and the gate inductor
resonates with Cgs and Cs. The pair (100 um, 5 um fingers) and the source capacitors (400 fF) were
chosen from the Y-parameters of the core cut at its gates, with every other block as its load
(``python3 -m jelwake.sizing``): at code 8 the negative conductance is 1.86 mS against a tank loss of
0.39 mS at tt, an excess ratio of 4.8, and 3.5 to 6.6 over the corners. A 4-bit bank of MIM capacitors with NMOS switches across the gates
sets the frequency; code 8 is the default and code 0 the highest frequency.

When en rises, the bias starts at once and gives the core's tail sinks, the gate bias vg, the CML
tail bias vbn and pon, which holds every block on for about 2 ns after en falls. The core grows
from the imbalance in its tank. The detector rectifies the drain swing, and the latched comparator,
clocked by the divided clock, raises amp_ok when the swing passes about 0.35 V peak-to-peak. The
controller takes amp_ok through one flop, counts two divided-clock edges and raises release and
ready. The gate retimes release on the 10 GHz clock and opens its CML AND while the clock is low.

While gated and in power-down, ckp sits below ckn, so a next stage with an input offset of either
sign reads a steady 0.

Results
-------

The table of results, with the run that made each figure, is in the project's README. At tt the
wake-up is 7.46 ns, the settled drain swing 1.36 V peak-to-peak, the gated clock at the next-stage
load 0.65 V peak-to-peak and the enabled power 14.3 mW; the power-down current at ff_hot is 1.33 uA.

Plots
-----

``doc/wake_tt.png`` is the wake bench at tt (``make``): the drain swing, the gated clock at the
next-stage load, the divided clock and the logic signals.

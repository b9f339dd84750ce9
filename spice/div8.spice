* divide-by-8: a fast first stage that the drive starts, then two stages that start from a preset
.include spice/div2.spice

.subckt div8 inp inn outp outn q2p q2n q4p q4n vbn pon vdd vss
* first stage: no helper and short loads, for speed; it rests until the drive moves it
xmaster q2n q2p inp inn midp midn vss vdd vdd vbn vdd vss cml_latch_fast m=8
xslave midp midn inn inp q2p q2n vss vdd vdd vbn vdd vss cml_latch_fast m=8
* second stage: hold helper on for the hysteresis that keeps its preset, master wired swapped so
* that the preset leaves it high
* it takes the first stage's master, so the gate's flop on q2 and this stage load different latches.
* slave at m = 3: at m = 2 the q4 swing under the last stage's clock gates and the gate's flop did
* not pull the last stage off its own rate at ff_hot. the master stays at m = 2, so clkdiv free-runs
* below 1.35 GHz
xs2master q4p q4n midp midn s2n s2p vbn vdd vdd vbn pon vdd vss cml_latch m=2
xs2slave s2p s2n midn midp q4p q4n vbn vdd vdd vbn pon vdd vss cml_latch m=3
* last stage: helper on and the long load
xstage3 q4p q4n outp outn vbn pon vdd vss div2
.ends div8

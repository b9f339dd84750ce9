* divide-by-8: a fast first stage, then two stages that start by themselves
.include spice/div2.spice

.subckt div8 inp inn outp outn q2p q2n q4p q4n vbn pon vdd vss
* first stage: hold helper off and short loads, for speed
xmaster q2n q2p inp inn midp midn vss vdd vdd vbn vdd vss cml_latch m=8
xslave midp midn inn inp q2p q2n vss vdd vdd vbn vdd vss cml_latch m=8
* second stage: hold helper on, so it leaves the balanced state while the first stage rests
* it takes the first stage's master, so the gate's flop on q2 and this stage load different latches
xs2master q4n q4p midp midn s2p s2n vbn vdd vdd vbn vdd vss cml_latch m=2
xs2slave s2p s2n midn midp q4p q4n vbn vdd vdd vbn vdd vss cml_latch m=2
* last stage: helper on and the long load, so it starts first and runs clkdiv on its own
xstage3 q4p q4n outp outn vbn pon vdd vss div2
.ends div8

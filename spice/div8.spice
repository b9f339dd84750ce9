* divide-by-8: a fast first stage, then two div2 stages
.include spice/div2.spice

.subckt div8 inp inn outp outn q2p q2n q4p q4n vbn pon vdd vss
* first stage with the second cross pair off, for speed
xmaster q2n q2p inp inn midp midn vss vss vbn vdd vss cml_latch m=8
xslave midp midn inn inp q2p q2n vss vss vbn vdd vss cml_latch m=8
* the second stage takes the master's outputs, so the gate's flop on q2 and the second stage
* load different latches
xstage2 midp midn q4p q4n vbn pon vdd vss div2 m=2
xstage3 q4p q4n outp outn vbn pon vdd vss div2
.ends div8

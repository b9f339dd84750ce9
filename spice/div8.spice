* divide-by-8 of three div2 stages
.include spice/div2.spice

.subckt div8 inp inn outp outn vbn vdd vss
xstage1 inp inn p1 n1 vbn vdd vss div2
xstage2 p1 n1 p2 n2 vbn vdd vss div2
xstage3 p2 n2 outp outn vbn vdd vss div2
.ends div8

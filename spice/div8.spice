* divide-by-8 of three div2 stages; each stage is released from its start after the one before it
.include spice/div2.spice

.subckt div8 inp inn outp outn start1 start2 start3 vbn vdd vss
xstage1 inp inn p1 n1 start1 vbn vdd vss div2
xstage2 p1 n1 p2 n2 start2 vbn vdd vss div2
xstage3 p2 n2 outp outn start3 vbn vdd vss div2
.ends div8

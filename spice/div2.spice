* master-slave divide-by-2 of two cml_latch cells with the second cross pair on
.subckt div2 inp inn outp outn vbn pon vdd vss
* master transparent while inp is high, fed back inverted
xmaster outn outp inp inn midp midn midp midn vbn vdd vss cml_latch
* slave transparent while inp is low
xslave midp midn inn inp outp outn outp outn vbn vdd vss cml_latch
.ends div2

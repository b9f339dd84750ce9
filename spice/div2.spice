* master-slave divide-by-2 of two cml_latch cells with the hold helper on and the full load
.subckt div2 inp inn outp outn vbn pon vdd vss
* master transparent while inp is high, fed back inverted
xmaster outn outp inp inn midp midn vbn loadmp loadmn vbn vdd vss cml_latch
* slave transparent while inp is low
xslave midp midn inn inp outp outn vbn loadsp loadsn vbn vdd vss cml_latch
.ends div2

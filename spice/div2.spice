* master-slave divide-by-2 of two cml_latch cells with the hold helper on and the long load
.subckt div2 inp inn outp outn vbn pon vdd vss
* master wired with its outputs swapped, so that its preset leaves it high and the slave moves first
xmaster outp outn inp inn midn midp vbn loadmp loadmn vbn pon vdd vss cml_latch m=2
* slave transparent while inp is low
xslave midp midn inn inp outp outn vbn loadsp loadsn vbn pon vdd vss cml_latch m=2
.ends div2

* master-slave divide-by-2 of two cml_latch cells with the hold helper on and the long load
.subckt div2 inp inn outp outn vbn pon vdd vss
* both latches wired swapped: the preset leaves outp high, so clkdiv rises as soon as the c2c has
* current, and leaves midp low, so the slave moves first at release
xmaster outn outp inp inn midp midn vbn loadmp loadmn vbn pon vdd vss cml_latch m=2
* slave transparent while inp is low
xslave midn midp inn inp outn outp vbn loadsp loadsn vbn pon vdd vss cml_latch m=2
.ends div2

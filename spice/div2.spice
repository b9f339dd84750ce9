* master-slave divide-by-2 of two cml_latch cells
.subckt div2 inp inn outp outn start vbn vdd vss
* master transparent while inp is high, fed back inverted
xmaster outn outp inp inn midp midn vbn vdd vss cml_latch
* slave transparent while inp is low
xslave midp midn inn inp outp outn vbn vdd vss cml_latch
* a stage with identical halves can rest balanced with its clock running, so start pulls the
* master's qn low after enable until the stage's clock is toggling
xkick midn start vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends div2

* lumped centre-tapped inductor: two coupled halves a-ct and ct-b
* l is the end-to-end differential inductance, each half is l / (2 (1 + k))
* the series resistors give q for the differential mode at fq; no skin effect or self-resonance is modelled
.subckt ind a b ct l=2n k=0.5 q=12 fq=10e9
.param lhalf = {l / (2 * (1 + k))}
.param rhalf = {2 * 3.141592653589793 * fq * l / (2 * q)}
l1 a a1 {lhalf}
r1 a1 ct {rhalf}
l2 ct b1 {lhalf}
r2 b1 b {rhalf}
kab l1 l2 {k}
.ends

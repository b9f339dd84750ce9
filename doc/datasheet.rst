jelwake datasheet
=================

jelwake is a 10 GHz LC clock source for the burst-mode transmitter of an optical link, in IHP
SG13G2 with sg13_lv MOS at 1.2 V. The link powers it down between bursts. After the enable edge it
starts its oscillator, qualifies the amplitude and opens a gated CML clock into the next stage, and
raises ready once the clock at the load is clean.

::

                                     trim[3:0]
                                         |
  en --> ctrl --bias_en--> bias --vg, tails--> core --dp/dn--+--> det --> cmp --amp_ok--> ctrl
          |                 | pon, vbn, vbc    ^ gp, gn      +--> div8 --/8--> c2c --clkdiv--> ctrl, cmp
          |                 +-- tails_on --> kick            |     | /8, /4, /2
          |                 +--> every block                 |     v
          +---- release -------------------------------------+--> gate --ckp/ckn--> next stage
                                                                    +--> ready

Each figure below says whether it is from the model, a schematic or an extracted layout, and which
run made it. In every whole-circuit run the core is its extracted layout (capacitance only), every
other analog cell a schematic with estimated wire loads, the controller its standard cells, and the
inductors lumped models.

Pins
----

=========  =========  ============================================================================
pin        direction  function
=========  =========  ============================================================================
en         in         enable, CMOS; low is power-down
trim[3:0]  in         static frequency code; 8 is the default, 0 the highest frequency
ckp, ckn   out        gated CML clock; ckp sits below ckn while gated and in power-down
ready      out        CMOS, high once the gated clock at the load is qualified; falls with en
vdd, vss   supply     1.2 V
=========  =========  ============================================================================

Operating conditions
--------------------

=============================  =====================================================================
condition                      range
=============================  =====================================================================
supply                         1.14 to 1.26 V
temperature                    -20 to 85 C
process                        typical, slow and fast MOS, with resistors and capacitors at their
                               matching extremes (slow with wcs, fast with bcs)
load                           a CML pair with a 1 mA tail and 30 fF of wire a side, on its own supply
en                             CMOS, 30 ps edges through 200 ohm
trim                           static while en is high
=============================  =====================================================================

Every whole-circuit figure is from a 30 ps edge on en, and wake-up is counted from en's 50% point. A
slower edge lengthens the wake-up, and a 20 ns edge takes it past the specification's 8 ns at
ss_cold.

Operation
---------

The core is a fundamental differential oscillator: each half has a drain inductor, a gate inductor
and a source capacitor, and the halves are coupled by the centre-tapped inductors. Looking into a
gate, the capacitive source turns the transistor into a negative resistance, and the gate inductor
resonates with Cgs and Cs. The pair (100 um, 5 um fingers) and the source capacitors (400 fF) were
chosen from the Y-parameters of the core cut at its gates, with every other block as its load. The
drain inductor is 2 nH and the gate inductor 1.95 nH, each with a Q of 12 at 10 GHz, and the tails
carry 1.75 mA each. A 4-bit bank of MIM capacitors with NMOS switches across the gates sets the
frequency.

When en rises, the bias starts at once and gives the core's tails, the gate bias vg, the CML tail
bias vbn, the clock-gate bias vbc and pon, which holds every block on for a hold-off after en falls
(5.8 to 8.3 ns; the bias cell alone, schematic, five corners). Once vbn has passed about 0.45 V the
bias raises tails_on, and the kick steps the bottom plate of a 7 fF MIM capacitor on one gate from
vss to vdd, so the core grows from a step of 9.4 to 25.8 mV across the corners (wake bench, CI run of commit
9a6a94c) rather than from the imbalance of its tank. The divider's first stage rests until the drains drive it; its second and
third stages start from a preset held until vbc has settled, so the divided clock's first edge
comes 0.63 to 1.26 ns after en (the same run), before the core has grown. The detector rectifies the drain swing, and the latched
comparator, clocked by the divided clock, raises amp_ok when the swing passes its threshold of
0.86 to 0.91 V peak to peak (the detector and comparator alone on a slowly growing drive, schematic,
five corners). The controller takes amp_ok through one flop and one counted edge and raises
release, which the gate carries through the divider's /8, /4 and /2 phases to its last flop on the
10 GHz clock; the /8 stage takes release at whichever /8 edge comes first. The gating latch then
opens the CML AND, and ready follows from the gating latch's state. ready also needs release and an
en that has been high for 3.2 to 4.9 ns (the timer alone, schematic, five corners), so a re-enable
soon after a disable raises ready only with the new burst. ready falls as soon as en falls. The
clock stops within a few divided periods of en falling, and the IP powers down at the end of the
hold-off. The supply current then falls for some tens of ns more, because the hold-off node
approaches vdd along its RC and the inverters that read it conduct meanwhile. 20 ns after en falls
it is still 2.6 uA (ff_cold) to 32.4 uA (ss_cold), above 2 uA at every corner.
100 ns after en falls it is 0.07 to 0.12 uA at tt, ss_cold, ss_hot and ff_cold and 1.57 uA at
ff_hot, against 0.008 to 1.54 uA about 1 us after en falls (the power-down bench at the five
corners, ``signoff sim signoff/jelwake.toml pdown``, extracted core and schematic cells, on commit
28d0e32). The current thus comes within 2 uA between 20 and 100 ns after en falls at every corner,
and at ff_hot, where it is largest, within 2% of its settled figure by 100 ns. A gap between bursts
should be taken at the power-down current only from 100 ns after en falls.

While gated and in power-down, ckp sits below ckn, so a next stage with an input offset of either
sign reads a steady 0.

Results
-------

Every row of the specification and of the project, as the CI run of commit 9a6a94c judged it
(``signoff run signoff/jelwake.toml`` in a fresh clone; the later commits change documents, plots,
the detector post's supply parsing and the wake bench's trim pins, which take a code parameter for
review runs, and a second CI run on commit 7aaf9a4 gave the same figures to within 0.1%):

.. include:: summary.rst

The figures at each corner, from the same run:

.. include:: results.rst

Supply power of each block at tt, from ``make branches`` on the circuit of commit 9a6a94c (the wake
stimulus at tt, extracted core, schematic cells, averaged over two divided periods before en falls):

==========  ====================================================  =====  =====
branch      contents                                              mW     share
==========  ====================================================  =====  =====
core        pair and bank, tails through the drain inductor,      4.28   29.4%
            the kick
bias                                                              0.75   5.1%
gate        retiming stages, gating latch, CML output and ready   5.32   36.5%
divider     div8                                                  3.47   23.8%
c2c                                                               0.32   2.2%
detector                                                          0.14   1.0%
comparator                                                        0.14   1.0%
controller  standard cells                                        0.14   1.0%
total       from vdd                                              14.57  100%
==========  ====================================================  =====  =====

DC-to-RF efficiency at tt, from the same run: the oscillation dissipates 0.59 mW in the two
inductors' series resistance (0.32 mW in the drain inductor, 0.27 mW in the gate inductor), 4.1% of
the 14.57 mW that the IP draws. The gated clock delivers 4.0 uW of real power into the next stage's
inputs, 0.03% of it; the inputs are gates and wire, so nearly all of the clock current is reactive.
The tank figure follows from the inductor model's fixed Q.

Area. The drawn core (pair, source capacitors and trim bank) is 68.8 x 98.3 um, 0.0068 mm², from its
layout. The whole IP is estimated at about 0.13 mm²: two centre-tapped inductors of about 2 nH,
taken as 180 x 180 um each on the top metals with 20 um of clearance, 0.08 mm²; the other analog
blocks, taken as three times the core, 0.02 mm²; the controller, 40 x 40 um in the flow, 0.002 mm²;
and routing between them. No inductor and no block other than the core was drawn, so this is an
estimate.

Device voltages. The kit's ngspice model parameters for sg13_lv_nmos and sg13_lv_pmos set
VGS_MAX, VGD_MAX, VGB_MAX, VDS_MAX, VDB_MAX and VSB_MAX to 1.6 V each, and its process specification
gives a drain-source breakdown of at least 2.0 V for the 10 x 0.13 um NMOS. The core pair's Vgd is
held to the supply plus 10% (1.32 V, row core_gate_drain_voltage). The core pair's largest terminal
voltages over a burst are in the table above: at most 1.06 V of Vgs, 1.27 V of Vgd and 1.28 V of
Vds (ff_cold), within 1.32 V at every corner. The benches measure the core pair's Vgs, Vgd and Vds
alone, and other voltages pass these limits. With a trim bit off, its two bank nodes are held at vdd
only through the rhigh pull-ups and follow the gate swing through the bank capacitor, so that bit's
switch and pull-downs pass 1.6 V for some ns after each enable and pass 1.32 V through the burst.
The gate's clock pair and the comparator's latch pass 1.32 V, and the core pair's drain and gate
pass 1.6 V to the substrate (VDB and VGB). No figure from the project's runs is given for these.
The kick's step adds 9.4 to 25.8 mV between the gates at the moment the tails come on, far below the
swing that sets the core pair's figures.

Phase noise. The model's estimate at 1 MHz offset is given in the table above for every corner. It
is Leeson's 1/f^2 term, with the loaded Q from the slope of the closed tank's susceptance, the power
in the gate tank's loss and a noise factor from the gate port's current noise in .noise at the
operating point. ngspice has no periodic noise analysis, so the estimate includes no cyclostationary
noise and no upconversion of flicker noise; it is not a simulated phase noise.

Start-up model. The model takes the core's pole from the Y-parameters, its large-signal
conductance against amplitude from driven runs (a describing function), the bank's capacitance per
bit and the noise from block runs at each corner, and predicts the start-up envelope, the frequency
at every code and the phase noise. Its start-up time from 100 uV to half the final amplitude is
compared with a transistor run of the biased core in the model table above.

Not run
-------

- No inductor was drawn or extracted: both inductors are lumped models with a fixed Q of 12 at
  10 GHz and no self-resonance, skin effect or coupling to the substrate.
- No layout was drawn beyond the core; every other block, the kick among them, is a schematic with
  estimated wire loads.
- ngspice has no periodic noise analysis: the phase noise is an estimate from .noise, and jitter was
  not simulated.
- The power-down current at the corners other than ff_hot, the branch powers and efficiency, the
  divider bench, the wake bench at each corner's trim code, the crossings of the ranges, the enable
  sequences and the 30-sample mismatch run at ss_cold come from review runs that CI does not make;
  their results are in the design notes.
- The gate's release phase sweep (``make gate-sweep``) was not rerun on this revision.
- Supply noise, ESD and the package were not simulated.

Plots
-----

Each plot names the run that made it in its title: the CI run of commit 9a6a94c for all but the
drawn core.

- ``wake_tt.png`` and ``wake_ss_cold.png``: the wake bench at tt and ss_cold, the drain swing, the
  gated clock at the load, the divided clock and the logic signals (``make plots-wake``).
- ``trim_codes.png``: frequency against trim code at every corner, the model as lines and the trim
  bench's transistor runs as dots (``make plots-model``).
- ``model_envelope_tt.png``: the model's start-up envelope against the transistors' gate peaks at
  tt (``make plots-model``).
- ``phase_noise.png``: the phase-noise estimate against offset at every corner (``make
  plots-model``).
- ``core_layout.png``: the drawn core (``make layout-png``).

# jelwake

jelwake is a 10 GHz LC clock source for the burst-mode transmitter of an optical link, in IHP SG13G2
with sg13_lv MOS at 1.2 V. The link powers it down between bursts. After the enable edge it starts
its oscillator, qualifies the amplitude and opens a gated CML clock into the next stage, within 8 ns
by the specification. Its core is a fundamental differential oscillator (drain inductor, gate
inductor, source capacitor on each half) sized for the largest negative conductance from
Y-parameters, which starts faster than a cross-coupled pair near its limit.

```
                                           trim[3:0]
                                               │
 en ──► ctrl ──bias_en──► bias ──vg, vbn──► core (gp/gn, sp/sn) ──dp/dn──┬──► gate ──ckp/ckn──► next stage
        ▲  │ │             │  └─pon, start──────────────────────┐       ├──► det ──vrect/vref──► cmp ──┐
        │  │ └── release ──┼────────────────────────────────────│──►gate│                              │
        │  └──► ready      │                                    └──►div8◄┘──► c2c ──clkdiv──┬──► cmp  │
        │                  └── pon to gate, c2c, det, cmp                                    │         │
        └──── clkdiv, amp_ok ◄───────────────────────────────────────────────────────────────┴─────────┘
```

## Results

RESULTS_TABLE

## Ports

| port | direction | function |
|---|---|---|
| en | in | enable, CMOS; low is power-down |
| trim[3:0] | in | static frequency code, 8 is the default, 0 the highest frequency |
| ckp, ckn | out | gated CML clock to the next stage; ckp below ckn while gated and in power-down |
| ready | out | the clock is qualified and running |
| vdd, vss | supply | 1.2 V |

## Building and testing

The project needs ngspice 45, xschem, Yosys (with read_slang), Icarus Verilog, OpenROAD with its
flow in `$FLOW_HOME`, the IHP SG13G2 kit in `$PDK_ROOT`, Python 3.11 with the packages of
`requirements.txt` (scikit-rf is the Y-parameter package), and the sign-off command `signoff`, which
runs every bench at its corners and mismatch samples and judges each figure against the
specification's locked limits in `signoff/jelwake.limits.toml`.

    make            # netlists, controller synthesis, the wake bench at typical, doc/wake_tt.png
    make test       # pytest, then signoff run signoff/jelwake.toml

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure is on the list of open items in `signoff/pending`, which the run prints.

Longer runs that CI does not make are make targets: `make sizing` (Y-parameter figures of the core at
tt and ss_hot), `make gate-sweep` (the gate with its release edge swept over 120 ps in 2 ps steps at
tt) and `make div-sens` (the divider from 8 to 12 GHz at ss_cold and ff_hot). Their results are kept
in `doc/design_notes.rst`.

## Files

| folder | contents |
|---|---|
| xschem/ | leaf cells: core, bias, gate, cml_latch, c2c, det, cmp |
| spice/ | levels above the leaves (div2, div8, jelwake), the inductor model and the next-stage load |
| benches/ | ngspice decks and the controller's bench scripts |
| jelwake/ | Python: raw reader, measurement, Y-parameter sizing, start-up model, trim search |
| rtl/, tb/, flow/ | controller, its benches, its OpenROAD flow |
| signoff/ | sign-off configuration, the locked limits, open items |
| tests/ | pytest cases; tests/faults/ holds planted faults for sign-off |
| doc/ | design review, design notes |

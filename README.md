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

Every figure is from a schematic simulation (ngspice 45, the kit's models, estimated wire loads) in
the whole `signoff run signoff/jelwake.toml` of CI on this revision; no layout is drawn yet. A
worst figure is given with its corner; "open" rows stand in `signoff/pending`.

| row | limit | figure | status |
|---|---|---|---|
| wake-up, enable to ready with 90% swing | at most 8 ns | 7.46 ns at tt, 6.29 and 6.25 ns at ff_cold and ff_hot; 9.57 and 9.40 ns at ss_cold and ss_hot | open at the slow corners |
| wake-up, 10 mismatch samples at tt | at most 8 ns | 7.14 to 7.50 ns | met |
| wake-up at typical (stretch) | at most 5 ns | 7.46 ns | missed, stretch |
| trim error at the best code | at most 1% | 0.26% (ff_cold) | met |
| core swing at the slow corners | at least 0.6 V | 0.92 V (ss_hot) | met |
| enabled power at tt | at most 16 mW | 14.3 mW | met |
| power-down current at ff_hot | at most 2 uA | 1.33 uA | met |
| swing at ready, share of final | at least 80% | 97.3% (tt); 96.7% over mismatch | met |
| runts of the gated clock | 0 | 0 at tt, 1 at ff_cold and ff_hot, 2 at ss_cold and ss_hot; 1 in 4 of 10 mismatch samples | open |
| gated clock at the next stage, tt | at least 0.4 V | 0.65 V | met |
| gated clock at the next stage, every corner | at least 0.4 V | 0.42 V (ss_hot) | met |
| bias start-up | at most 1.5 ns | 2.33 to 3.14 ns (worst at ss_hot) | open |
| model start-up against transistors, tt | at most 15% | 16.1% | open |
| phase noise at 1 MHz (stretch, model) | -100 dBc/Hz | not built | open |
| controller bench failures, reset unknowns | 0 | 0, 0 | met |
| controller flow: violations, setup and hold slack | 0, at least 0 ns | 0, 0.014 ns, 0.073 ns | met |

The project's own rows (design-review cases) are met but one: release comes 4 divided-clock edges
after the comparator's decision at tt, ss_cold and ff_cold, not 3.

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
tt and ss_hot), `make gate-sweep` (the gate on the divider's phases, its release launched at two
delays after a rising /8 edge, at every corner and both ends of the trim range) and `make div-sens` (the divider from 8 to 12 GHz at ss_cold and ff_hot). Their results are kept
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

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
 en ──► ctrl ──bias_en──► bias ──vg, tails──► core ──dp/dn──┬──► det ──► cmp ──amp_ok──► ctrl
         │                 │ pon, vbn, vbc                  ├──► div8 ──/8──► c2c ──clkdiv──► ctrl, cmp
         │                 └──► every block                 │     │ /8, /4, /2
         └──── release ────────────────────────────────────►├──► gate ──ckp/ckn──► next stage
                                                                   └──► ready
```

The bias turns on with en and holds every block on for a hold-off after en falls (pon). The
divider's stages leave their balanced state by themselves, so the divided clock runs while the
core grows from its imbalance. The comparator, clocked by clkdiv, raises amp_ok once the detector
sees the swing pass its threshold. The controller takes amp_ok through one flop and one counted
edge and raises release, and the gate carries release to the 10 GHz clock through the divider's
own /8, /4 and /2 phases before its gating latch opens the CML AND; the ladder's stages are held
closed until release. ready comes from the gating latch through a CML-to-CMOS stage, so it follows
the first full pulse at the load, and it needs release high and an en that has been high for longer
than release takes to fall, so a quick re-enable does not report the burst before it.

## Results

Every figure is from `signoff run signoff/jelwake.toml` on this revision, the run that CI makes:
ngspice 45 with the kit's models, the core extracted from its drawn layout (capacitance only) and
every other cell as a schematic with estimated wire loads. The core's own figures are from `signoff
run signoff/core.toml` (extracted layout). A worst figure is given with its corner; "open" rows
stand in `signoff/pending`.

| row | limit | figure | status |
|---|---|---|---|
| wake-up, enable to ready with 90% swing | at most 8 ns | 5.56 ns at tt, 4.87 and 5.68 ns at ff_cold and ff_hot; 10.87 and 9.02 ns at ss_cold and ss_hot | open at the slow corners |
| wake-up, 10 mismatch samples at tt | at most 8 ns | 5.22 to 6.36 ns | met |
| wake-up at typical (stretch) | at most 5 ns | 5.56 ns | missed, stretch |
| trim error at the best code | at most 1% | 0.23% (ss_cold) | met |
| trim range beyond 10 GHz, codes 0 and 15 | at least 2% each side | 3.56% above (ff_cold), 3.61% below (ff_hot) | met |
| core swing at the slow corners | at least 0.6 V | 1.45 V (ss_hot) | met |
| enabled power at tt | at most 16 mW | 14.3 mW | met |
| power-down current at ff_hot | at most 2 uA | 1.31 uA | met |
| swing at ready, share of final | at least 80% | 100% at every corner and sample | met |
| runts of the gated clock | 0 | 1 at tt, ss_cold and ss_hot, 0 at the fast corners; 1 in 8 of 10 samples | open |
| gated clock at the next stage, tt | at least 0.4 V | 0.66 V | met |
| gated clock at the next stage, every corner | at least 0.4 V | 0.43 V (ss_hot) | met |
| bias start-up | at most 1.5 ns | 0.97 to 3.28 ns (worst at ff_hot) | open |
| model start-up against transistors, tt | at most 15% | 11.5% | met |
| phase noise at 1 MHz (stretch, model) | -100 dBc/Hz | not built | open |
| controller bench failures, reset unknowns | 0 | 0, 0 | met |
| controller flow: violations, setup and hold slack | 0, at least 0 ns | 0, 0.031 ns, 0.082 ns | met |
| drawn core: DRC, LVS, excess ratio at code 8 | 0, match, at least 3 | 0, match, 3.20 (ss_hot) | met |

The project's own rows (design-review cases) that are still open: the divided clock locks 0.98 to
5.36 ns after the swing passes the detector threshold rather than before it, the last retiming
flop's hold is 20.9 ps at ff_hot against 25 ps, the outputs are still up to 0.095 V above their
gated level half a period after the last pulse at ss_cold, and release comes 5 and 6 divided-clock
edges after amp_ok at ss_cold and ss_hot rather than 3. The core pair's gate reaches 1.55 V above its
drain at ff_cold, above the 1.32 V taken as its rating. The drawn core is 68.8 x 97.2 um.

## Ports

| port | direction | function |
|---|---|---|
| en | in | enable, CMOS; low is power-down |
| trim[3:0] | in | static frequency code, 8 is the default, 0 the highest frequency |
| ckp, ckn | out | gated CML clock to the next stage; ckp below ckn while gated and in power-down |
| ready | out | the clock is qualified and running |
| vdd, vss | supply | 1.2 V |

## Building and testing

The project needs ngspice 45, xschem, Magic, KLayout's Python module, Yosys (with read_slang),
Icarus Verilog, OpenROAD with its flow in `$FLOW_HOME`, the IHP SG13G2 kit in `$PDK_ROOT`, Python
3.11 with the packages of `requirements.txt` (scikit-rf is the Y-parameter package), and the
sign-off command `signoff`, which runs every bench at its corners and mismatch samples, checks the
drawn core's DRC and LVS, extracts it and judges each figure against the specification's locked
limits in `signoff/jelwake.limits.toml`.

    make            # netlists, controller synthesis, the drawn core, the wake bench at typical, doc/wake_tt.png
    make test       # pytest, then signoff run signoff/core.toml and signoff run signoff/jelwake.toml

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure is on the list of open items in `signoff/pending`, which the run prints.

`signoff/core.toml` is the drawn core alone (kind analog: DRC, LVS, extraction and its excess ratio
at tt, ss_hot and ff_cold). In `signoff/jelwake.toml` the core has its layout, so every
whole-circuit bench simulates the extracted core with the other cells as schematics.

Longer runs that CI does not make are make targets, and the results of those that were run are
kept in `doc/design_notes.rst`: `make sizing` (Y-parameter figures of the core), `make gate-sweep` (the gate
on the divider's phases at every corner and both ends of the trim range), `make div-sens` (the
divider on a growing drive at every corner), `make crossings` (the wake, bias, detector and c2c
benches at the crossings of the specification's ranges), `make sequences` (enable pulses, a disable
in each state and a re-enable in the hold-off), `make mismatch30` (wake at ss_cold with 30 samples of
a second seed set) and `make layout-png` (the picture of the drawn core). On this revision
`make crossings`, `make mismatch30`, `make sequences`, `make div-sens` and `make gate-sweep` were
run; `make mismatch30` and the wake bench at the crossings ran before the retiming ladder's hold
was added, and after it 8 samples of the same seed set were run again.
`python3 -m jelwake.next_stage RAW` gives the edges that a next stage with an input offset of each
sign would make from a wake run.

## Files

| folder | contents |
|---|---|
| xschem/ | leaf cells: core, bias, gate, cml_latch, c2c, det, cmp |
| layout/ | Magic Tcl script of the drawn core |
| spice/ | levels above the leaves (div2, div8, jelwake), the inductor model and the next-stage load |
| benches/ | ngspice decks and the controller's bench scripts |
| jelwake/ | Python: raw reader, measurement, Y-parameter sizing, start-up model, trim search, enable-sequence check, layout helpers |
| rtl/, tb/, flow/ | controller, its benches, its OpenROAD flow |
| signoff/ | sign-off configurations (whole circuit and drawn core), the locked limits, open items |
| tests/ | pytest cases; tests/faults/ holds planted faults for sign-off |
| doc/ | datasheet, design review, design notes, plots |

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
         │                 │ pon, vbn, vbc   ▲ gp, gn       ├──► div8 ──/8──► c2c ──clkdiv──► ctrl, cmp
         │                 ├── tails_on ──► kick            │     │ /8, /4, /2
         │                 └──► every block                 │     ▼
         └──── release ────────────────────────────────────►└──► gate ──ckp/ckn──► next stage
                                                                   └──► ready
```

The bias turns on with en and holds every block on for a hold-off after en falls (pon). Once the
core's tails carry their current, the kick steps a small capacitor under one gate, so the core
grows from about 20 mV rather than from noise. The divider's first stage rests until the drains
drive it; its later stages start from a preset that is held until their clock bias has settled, so
clkdiv runs about 1 ns after pon, before the core has grown. The comparator, clocked by clkdiv,
raises amp_ok once the detector sees the swing pass its threshold of 0.86 to 0.91 V peak to peak.
The controller takes amp_ok through one flop and one counted edge and raises release, and the gate
carries release to the 10 GHz clock through the divider's own /8, /4 and /2 phases before its
gating latch opens the CML AND. The /8 stage takes release at whichever /8 edge comes first, and
the ladder's later stages are held closed until release. ready comes from the gating latch through
a CML-to-CMOS stage, so it follows the first full pulse at the load, and it needs release high and
an en that has been high for longer than release takes to fall, so a quick re-enable does not
report the burst before it.

## Results

Every figure is from `signoff run signoff/jelwake.toml` in the CI run of commit 9a6a94c (a fresh
clone, `.ci/run`), unless the table says otherwise. The later commits change documents, plots, the
detector post's supply parsing and the wake bench's trim pins, which now take a code parameter for
review runs; a second CI run, on commit 7aaf9a4, gave the same figures to within 0.1%. Commit
83b47d2 adds a substrate tap strip above the trim bank, which changes the extracted core's wiring to
vss only; its CI run gave every figure of the table as printed here, and the tie-reach row is from
that run's pytest. The whole-circuit figures are from ngspice 45 with the kit's models, the core extracted
from its drawn layout (capacitance only) and every other cell a schematic with estimated wire loads
("extracted core"). Model figures come from the Python model, whose parameters are taken from block
runs at the same corner in the same run. A worst figure is given with its corner; "open" rows stand
in `signoff/pending`. The datasheet, `doc/datasheet.rst`, has every row and the figures at each
corner.

| row | limit | figure | kind | status |
|---|---|---|---|---|
| wake-up, enable to ready with 90% swing | at most 8 ns | 5.01 ns at tt, 6.87 and 6.67 ns at ss_cold and ss_hot, 4.54 and 3.94 ns at ff_cold and ff_hot | extracted core | met |
| wake-up, 10 mismatch samples at tt | at most 8 ns | 5.01 to 5.41 ns | extracted core | met |
| wake-up at typical (stretch) | at most 5 ns | 5.01 ns | extracted core | missed, stretch |
| trim error at the best code | at most 1% | 0.32% (ff_hot) | extracted core | met |
| trim range beyond 10 GHz, codes 0 and 15 | at least 2% each side | 3.07% above (ss_cold), 3.71% below (ff_hot) | extracted core | met |
| core swing at the slow corners | at least 0.6 V | 1.48 V (ss_hot) | extracted core | met |
| enabled power at tt | at most 16 mW | 14.6 mW | extracted core | met |
| power-down current at ff_hot | at most 2 uA | 1.54 uA | extracted core | met |
| swing at ready, share of final | at least 80% | 99.99% (ss_cold) to 101.2%, every corner and sample | extracted core | met |
| runts of the gated clock | 0 | 1 at tt and ss_cold, 3 at ss_hot, 0 at the fast corners; 1 in 8 of 10 samples | extracted core | open |
| gated clock at the next stage, tt | at least 0.4 V | 0.65 V | extracted core | met |
| gated clock at the next stage, every corner | at least 0.4 V | 0.435 V (ss_hot) | extracted core | met |
| bias start-up | at most 1.5 ns | 0.76 to 3.33 ns (worst at ff_hot, 2.39 ns at ss_cold) | extracted core | open |
| model start-up against transistors, tt | at most 15% | 0.39% | model | met |
| phase noise at 1 MHz (stretch) | -100 dBc/Hz | -105.6 dBc/Hz (ff_hot) to -108.8 dBc/Hz, an estimate from .noise | model | met, stretch |
| controller bench failures, reset unknowns | 0 | 0, 0 | RTL and cells, Icarus | met |
| controller flow: violations, setup and hold slack | 0, at least 0 ns | 0, 0.031 ns, 0.082 ns | OpenROAD | met |
| drawn core: DRC, LVS, excess ratio at code 8 | 0, match, at least 3 | 0, match, 3.26 (ss_hot) | extracted layout | met |
| drawn core: farthest part of N+ active from a substrate tie (LU.b) | at most 20 um | 15.65 um | drawn layout, pytest | met |
| planted faults | each caught | 3 of 4 in `signoff/jelwake.toml`, 1 of 1 in `signoff/core.toml`; vbn_no_clamp a listed miss | | open |

The project's own rows (design-review cases) that are met in the same run include release at
exactly the third divided-clock edge after amp_ok at every corner, release to the gating latch's
opening within a divided period and 0.16 ns (0.5 ns allowed), the detector's threshold at 0.86 to
0.91 V peak to peak, and the divider's 2.68 mA at tt (3.0 mA allowed). Still open: the divided
clock locks 1.42 to 4.04 ns after the swing passes the detector threshold, and 1.64 to 3.00 ns after
the edge at which the controller takes amp_ok at every corner but tt (0 ns there), so the count runs
on the divider's free-running edges; the last retiming flop's hold is 10.1 ps at ss_hot against
25 ps; and the outputs are up to 0.165 V above their gated level half a period after the last pulse
at ss_hot. The core pair's largest |Vgd| is 1.27 V (ff_cold), within the supply plus 10% (1.32 V)
that it is held to and the 1.6 V of the kit's model parameters (VGS_MAX to VSB_MAX). No bench
measures other device voltages, and some pass these limits: the off trim bits' switches and
pull-downs pass 1.6 V for some ns after each enable and 1.32 V through the burst, the gate's clock
pair and the comparator's latch pass 1.32 V, and the core pair's drain and gate pass 1.6 V to the
substrate.
The drawn core is 68.8 x 98.3 um.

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

The planted faults of `signoff/jelwake.toml` are patches under `tests/faults/` that signoff applies
to a copy of the project: two circuit faults (the gate's ready comparator parked the wrong way in
power-down, and the trim pins wired to the bank's bits in reverse order, which the model's code
steps catch) and one controller fault (release held without the synchronised enable). The vbn
clamp fault is a listed miss. `signoff/core.toml` plants one layout fault (the B halves of the pair
taking their gate jog to the A halves' track, which LVS refuses). The kit's KLayout deck judges
latch-up rule LU.b on whole active shapes, so pytest also measures the drawn core with `python3 -m
jelwake.tie_reach`: every part of N+ active outside NWell must lie within 20 um of a substrate tie.
It plants a layout fault of its own, `tests/faults/layout_no_top_taps.patch` (the tap strip above
the trim bank left out), which it must report.

Longer runs that CI does not make are make targets, and the results of those that were run are kept
in `doc/design_notes.rst`:

| target | what it runs |
|---|---|
| `make plots-wake`, `make plots-model` | the datasheet's plots from the whole run's raw files and model curves |
| `make branches` | the supply power of each block, the tanks' RF power and the clock power at the load, at tt |
| `make pdown-corners` | the power-down bench at the corners where CI does not run it |
| `make datasheet-tables` | the datasheet's result tables from the whole run and `make pdown-corners` |
| `make sizing` | Y-parameter figures of the core |
| `make gate-sweep` | the gate on the divider's phases at every corner and both ends of the trim range |
| `make div-sens` | the divider from the bias cell at every corner: first edge, free-running frequency, smallest drive |
| `make crossings` | the wake, bias, detector and c2c benches at the crossings of the specification's ranges |
| `make sequences` | enable pulses, a disable in each state and a re-enable in the hold-off |
| `make wake-codes` | the wake bench at the trim code that each corner's search selects |
| `make mismatch30` | wake at ss_cold with 30 samples of a second seed set |
| `make layout-png` | the picture of the drawn core |

On this revision `make branches`, `make pdown-corners`, `make plots-wake`, `make plots-model`,
`make datasheet-tables`, `make div-sens`, `make crossings`, `make sequences` and `make mismatch30`
were run, and the runs of `make wake-codes` were made by hand with the same commands; `make
gate-sweep` was last run before the ladder changed. Their results are in the design notes.
`python3 -m jelwake.next_stage RAW` gives the edges that a next stage with an input offset of each
sign would make from a wake run.

## Files

| folder | contents |
|---|---|
| xschem/ | leaf cells: core, bias, kick, gate, cml_latch_fast, cml_latch, c2c, det, cmp |
| layout/ | Magic Tcl script of the drawn core |
| spice/ | levels above the leaves (div2, div8, jelwake), the inductor model and the next-stage load |
| benches/ | ngspice decks and the controller's bench scripts |
| jelwake/ | Python: raw reader, measurement, Y-parameter sizing, the model and its block benches, trim search, enable-sequence check, datasheet tables and plots, layout helpers |
| rtl/, tb/, flow/ | controller, its benches, its OpenROAD flow |
| signoff/ | sign-off configurations (whole circuit and drawn core), the locked limits, open items |
| tests/ | pytest cases; tests/faults/ holds planted faults for sign-off and one for pytest |
| doc/ | datasheet, design review, design notes, plots |

# kusxo

kusxo is a two-range resonator oscillator macro for IHP SG13G2. A single npn13G2
Pierce stage drives a 100 MHz third-overtone crystal with a trap coil (range A)
or a 304 MHz SAW resonator (range B), and an ECL-style differential buffer
delivers the clock to an image sensor's serial video link. An amplitude loop
starts the core at full current, which gives the start-up margin, and throttles
it once the swing at XO reaches its target, which keeps every npn13G2 under its
1.5 V collector-emitter limit. The macro runs from 2.25 to 2.75 V over -40 to
125 C and contains no logic.

```
           IREF  EN  RANGE                  CA<3:0>          CB<3:0>
             |    |    |                       |                |
       +-----v----v----v-----+  ICORE   +------v----------------v------+
       | kusxo_bias          |--------->| kusxo_core                   |
       | hv cascode mirror,  |          | npn13G2 Nx=10, rppd Rf 20k,  |
       | pilot leg, RC legs  |<--+      | CA bank on XI, CB bank on XO |
       +----+-----------+----+   |      +------+----------------+------+
            | ILOOP     | IBUF   | THR         | XI             | XO
       +----v-----------|----+   |             +---[resonator]--+--- trap coil, 1 nF (range A, board)
       | kusxo_loop     |    |---+                              |
       | crest detector,|    |<------------ XO (AC coupled) ----+
       | OTA, throttle  |    |                                  |
       +----------------|----+                                  |
       +----------------v----+                                  |
       | kusxo_buffer        |<------ XI, XO (AC coupled) -------+
       | preamp, output pair,|-----> OUTP, OUTN (0.3 pF each)
       | followers           |
       +---------------------+
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 2.25 to 2.75 V | the only supply |
| XI | analog | mean 0.65 V (A) and 0.70 V (B) at tt while oscillating | resonator, core base, CA bank |
| XO | analog | mean 0.66 V (A) and 0.76 V (B) at tt while oscillating | resonator, core collector, CB bank, trap coil in range A |
| IREF | input | 20 uA into the pin | reference current |
| EN | input | 1.2 V logic | low while VDD rises; high enables the macro once VDD is within 2.25 to 2.75 V |
| RANGE | input | 1.2 V logic | low selects range A, high range B |
| CA<3:0>, CB<3:0> | input | 1.2 V logic | binary load codes, 0.49 pF LSB |
| OUTP, OUTN | output | high about VDD - 0.85 V, 0.69 to 0.79 V swing | differential clock |

The control pins come from 1.2 V logic (1.08 to 1.32 V). RANGE is static while
EN is high, and the load codes may change while the macro oscillates. The benches use codes CA 9 and CB 15 in range A and CA 5 and CB 6 in
range B, chosen for the worst corner's margin. The datasheet (doc/datasheet.md)
gives the margin against the codes.

IREF must stay within 18 to 22 uA (20 uA plus or minus 10%). At both ends the
margin, start-up and steady rows held at all eight corners of doc/crossings.md
on commit b47d9e6, before this landing's changes to the bank and the band-gap,
and the balance and buffer rows hold at the four sign-off corners on this
landing's circuit. On commit 2994f16 the steady rows, with the code steps and
the re-enable, held at both ends at the four sign-off corners, and at 22 uA at
the crossing corners except range B at fast_cold_wcs, where the preamplifier
pair reads 1.5003 V at the first CA step (listed in `signoff/pending`). The
envelope model's rows ran at 20 uA only. The buffer takes its swing and
levels from its own band-gap, so across that range its swing moves by 1.4%
(doc/conditions.md, `make conditions`). VDD may slew by at most 1.5 V/us: a 0.5 V step in 300 ns
kept every device within its limit at all eight corners with 80 mV to spare,
one in 100 ns with 12 mV, and one in 30 ns took the preamplifier's pair to
1.607 V at slow_cold (commit b47d9e6, `make conditions`).

## Results

Every figure below comes from the CI run of commit 8cfb7cd on a clean clone
(`.ci/run`, which runs `signoff run` on both configurations). Its verdicts were
SIGNOFF PASS for `signoff/kusxo.toml` and SIGNOFF OPEN for
`signoff/kusxo_core.toml`, whose two open rows stand in `signoff/pending`. In `signoff/kusxo.toml`
the view is mixed: the core is simulated from its extracted layout (capacitance
only, switch fingers merged), and the bias, loop and buffer from their
schematics (signoff prints "met on the schematic" for such rows).
`signoff/kusxo_core.toml` judges the core alone on an extraction with
resistance. The worst figure over the four corners is given, with the range over
the corners in brackets.

| Row | Figure | Specification | Worst (range) | Corner |
|---|---|---|---|---|
| core_margin_b | range B margin of the core alone, RC extraction | at least 2 | 2.57 (2.57 to 2.87) | slow_hot |
| margin_b | range B margin at 304 MHz | at least 2 | 2.54 (2.54 to 2.85) | slow_hot |
| margin_a | range A margin at 100 MHz | at least 3 | 4.42 (4.42 to 5.92) | fast_cold |
| fund_a | range A resistance at 33.4 MHz | at least 0 ohm | 433 ohm (433 to 523) | fast_cold |
| osc_a_tt, osc_a | range A runs on the overtone (mode check) | within 1000 ppm | -256 to -191 ppm | fast_cold |
| osc_b_tt, osc_b | range B runs on the SAW mode (mode check) | within 1000 ppm | -174 to -159 ppm | slow_hot |
| swing_a | range A output swing, each side, before and after the code steps | 0.6 to 0.9 V | 0.730 to 0.761 V | slow_hot, fast_cold |
| swing_b | range B output swing, each side, before and after the code steps | 0.6 to 0.9 V | 0.724 to 0.759 V | slow_cold, fast_cold |
| duty_a | range A duty, 20 samples a corner | 45 to 55% | 49.2 to 50.9% | slow_hot |
| duty_b | range B duty, 20 samples a corner | 45 to 55% | 50.3 to 51.7% | fast_cold |
| vce_startup_a/b | npn VCE, power-up with EN low, then enable | at most 1.5 V | 1.26 V (A), 1.30 V (B) | fast_cold |
| vce_steady_a/b | npn VCE, oscillating, through the code steps, at disable and at re-enable | at most 1.5 V | 1.42 V (A), 1.46 V (B) | fast_cold, slow_cold |
| lv_startup_a/b | sg13_lv terminal pairs, power-up with EN low, then enable | at most 1.32 V | 1.221 V | fast_cold |
| lv_steady_a/b | sg13_lv terminal pairs, oscillating, through the code steps, at disable and at re-enable | at most 1.32 V | 1.224 V | fast_cold |
| vce_loop_a/b | npn VCE of the core and loop at the closed-loop balance, 10 samples at tt | at most 1.5 V | 0.844 V (A), 0.985 V (B) | tt |
| vce_balance_a/b | npn VCE of the core and loop at the closed-loop balance, nominal | at most 1.5 V | 0.903 V (A), 1.082 V (B) | slow_cold, slow_hot |
| vce_buffer_a/b | npn VCE of the buffer on the pin waveforms, 20 samples a corner | at most 1.5 V | 1.409 V (A), 1.416 V (B) | fast_cold |
| idd_b | range B supply current, loop settled | at most 20 mA | 6.35 mA | tt |
| settle_a/b | core current within 5% after enable | at most 10 us | 5.33 us (A), 5.32 us (B) | slow_cold |
| tail_loop_pm | phase margin of the buffer's tail-replica loop | at least 45 deg | 65.1 deg (65.1 to 70.5) | slow_hot |
| bandgap_loop_pm | phase margin of the buffer's band-gap loop | at least 45 deg | 93.4 deg (93.4 to 96.3) | slow_cold |
| loop_pm_a | range A amplitude loop phase margin, model | at least 45 deg | 50.5 deg (50.5 to 111.0) | fast_cold |
| loop_pm_b | range B amplitude loop phase margin, model | at least 45 deg | 88.2 deg (88.2 to 132.0) | fast_cold |
| agree_a/b | model amplitude against the transistors' balance | at most 15% | 0.88% (A), 5.78% (B) | slow_cold, slow_hot |
| pushing_a | range A pushing from 2.25 to 2.75 V, model | at most 2 ppm | 0.022 ppm | slow_cold |
| jitter_a (stretch) | range A rms jitter 12 kHz to 20 MHz, estimate from .noise | under 0.5 ps | 0.131 ps | slow_hot |
| pulling_temp_a (stretch) | range A pulling from -40 to 125 C, model | at most 3 ppm | 0.233 ppm | fast_cold |

The osc rows check that the oscillator runs on the wanted mode. A transient's
zero crossings are no precision measure of frequency (steady_b at tt moved by
314 ppm between 200 and 800 points a cycle), so they are not a frequency
accuracy. The steady benches start each corner at its own balance, and then
step each bank to 15, to 0 and back while the macro runs, so the VCE, lv and
swing rows cover every bit closing and opening. EN then falls and returns
0.4 us later while the resonator still rings, and the VCE and lv rows cover
that re-enable too. Pushing and pulling come from
the model, which runs a level row and its balance at the corner and at both
supply ends and both temperature ends, and takes each condition's load
capacitance from the port reactance at that condition's own large-signal
balance. At tt, closed-loop pairs of the whole macro held either side of those
balances (`make closed`, dev run of cfd6acb) read 0.0092 ppm of pushing and
0.2343 ppm of spread over temperature, against the model's 0.0212 and
0.2221 ppm.
The datasheet (doc/datasheet.md) gives every figure with
its view, the model's figures at each corner, and the plots.

The drawn core passes signoff's DRC and LVS (Magic and netgen), and the kit's
KLayout LVS (`make klvs`, which runs the kit's `run_lvs.py` on
build/layout/kusxo_core.gds against the cells rewritten by kusxo/cdl.py) reported
"Comparison mode: PASS (netlists match)" in the same run. `make rules` read
lu_tie_um = 7.0 (LU.b, at most 20 um) and spacing_violations = 0. signoff cannot
run these two as rows of its analog kind, because a command bench there must read
the extracted netlist, so they stand in `signoff/pending` as tool items and
`make rules` fails CI in their place. Both planted faults were caught: the bias
diode sized ten times too wide (margin_b) and the bank VSS bars without their
substrate tie (drc LU.b). The core's area is 53,316 um2. From its drawn shapes,
Q1's emitter reaches the VSS pin through 0.40 ohm and the two VSS bars are
0.08 ohm apart (doc/ground_path.md, `make resistance`).

In the same run the amplitude loop balanced range B at a motional current of
7.09 mA (tt, nominal), with the throttle removing 70 uA of the mirror input.
Range A's balance bench reads 2.18 mA, which lies about 4% high because its upper
level shuts the core off (doc/failures.md), and the model's check run gives
2.15 mA. The high output level is 1.65 V at tt (VDD - 0.85 V) (steady_a,
steady_b).

## How it is built and checked

The circuits are hand-written SPICE subcircuits, one block a file, in `cells/`.
The top cell `kusxo` connects the blocks and carries estimated wire loads for
the routing that is not drawn yet. The core `kusxo_core` with both banks is
drawn by `layout/kusxo_core.py` from the kit's PCells, and every whole-macro
bench simulates its Magic extraction, with parallel switch fingers merged into
multi-finger devices by `kusxo/merge.py` (four times faster, figures within
0.1%). The other blocks are simulated from their schematics. Benches are plain ngspice decks in `benches/`. Every figure is
computed from the waveforms by our Python in `kusxo/` (impedance extractor,
waveform measures, balance), which has its own tests.

| Folder | Contents |
|---|---|
| cells/ | kusxo_core, kusxo_bank, kusxo_bias, kusxo_loop, kusxo_buffer, and the top kusxo |
| layout/ | the gdstk script that draws kusxo_core into build/layout (doc/kusxo_core_layout.png) |
| benches/ | sign-off decks, shared includes (macro, board, trap, resonators), generated probe lists, loop block benches |
| kusxo/ | gm/ID tables, junction geometry, probe lists, measures, impedance extractor, balance, envelope model, jitter estimate, datasheet plots, bench times |
| signoff/ | kusxo.toml (whole macro), kusxo_core.toml (the drawn core alone), the locked limit copies, pending |
| tests/ | pytest; tests/cases holds inputs written here, tests/faults the planted faults |
| doc/ | datasheet and its plots, design review table, failure notes, crossing and operating-condition runs |

The project needs these tools, which the machine provides: the sign-off command
`signoff`, ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout with
its Python module, and Python 3 with the packages in `requirements.txt`. `signoff` is the project's sign-off, and
only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in
SIGNOFF OPEN has failures that all stand in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | installs the Python packages and runs the typical-corner benches of both ranges (two mismatch samples where a row has any), then prints their table |
| `make check` | the test command: gm/ID tables, probe-list check, pytest, `signoff run` on each configuration in `signoff/`, and the pending list |
| `make gmid` | gm/ID and bipolar tables for every corner in `build/gmid` |
| `make probes` | rewrites the device probe lists after a netlist change |
| `make layout` | draws the core, extracts it with `signoff extract` and merges its parallel fingers |
| `make rules` | LU.b tie distance and wide-metal spacing of the core's GDS (kusxo/rules.py) |
| `make klvs` | the kit's KLayout LVS on the core's GDS against the cells rewritten by kusxo/cdl.py |
| `make crossings` | the crossing runs of doc/crossings.md, outside CI |
| `make conditions` | the IREF, supply-slew and bank-code runs of doc/conditions.md, outside CI |
| `make range` | the balance and model benches at both supply ends at both temperature ends (doc/crossings.md), outside CI |
| `make closed` | the model's pushing and pulling against closed-loop pairs of the whole macro at tt (benches/model_closed.toml), outside CI |
| `make resistance` | the emitter and ground-path resistance of the drawn core from its shapes (doc/ground_path.md), outside CI |
| `make plots` | the datasheet's plots from a sign-off run (RUN, default build/signoff/kusxo) |
| `make blocks` | runs the amplitude loop's block benches at tt (benches/blocks.toml) |

`.ci/run` installs what it uses and calls `make check`.

## CI time

The CI run of 8cfb7cd took 2029 s of wall time on 8 cores and 189.1 CPU
minutes (186.7 user, 2.4 system), over the budget of 120, and the CPU time
stands in `signoff/pending`. The CI run of 3912bf3 took 873 s and 79.2 CPU
minutes. The benches that this landing did not change ran 1.7 to 2.3 times
slower in the run of 8cfb7cd, so most of the rise is the machine. steady_a and
steady_b also grew by the re-enable, which adds 1.25 us to each run. Scaled by
the unchanged benches' median ratio of 1.9, the same CI on the machine of
3912bf3 would take about 100 CPU minutes (an estimate, not a run). The ngspice
analysis time of each bench, as the CI logs print it:

| Bench | Runs | ngspice s, 8cfb7cd | ngspice s, 3912bf3 |
|---|---|---|---|
| model_a | 4 | 1219 | 651 |
| model_a, OTA fault | 4 | 1079 | 530 |
| model_b | 4 | 536 | 309 |
| balance_a | 14 | 807 | 406 |
| balance_b | 14 | 1211 | 523 |
| buffer_a | 80 | 239 | 124 |
| buffer_b | 80 | 311 | 168 |
| margin_a, margin_b | 8 | 15 | 7 |
| startup_a, startup_b | 8 | 133 | 74 |
| steady_a | 4 | 1703 | 524 |
| steady_b | 4 | 3408 | 994 |
| tailloop, bandgap | 8 | 7 | 6 |
| core_b (signoff/kusxo_core.toml) | 4 | 55 | 32 |

The fault's line is summed from that run's logs, which the CI log does not
print. The column reads the analysis time that ngspice prints last in each run,
and a `reset` between a small run's analyses restarts it, so the model's small
runs count for less than their CPU time (doc/failures.md, CI time). The model's
frequency figures run one level row a condition, centred near its balance
(doc/failures.md, CI time).

The balance benches simulate the macro with the buffer replaced by its load,
which halved each run and moved their figures by less than 1% (doc/failures.md,
CI time). The steady benches carry the code steps and the re-enable and are the largest cost.

The balance benches hold two levels around each corner's preset balance, 3 us
each in range A (its loop rings for about 2 us after a step) and 0.5 and 2 us in
range B, at reltol 1e-3. Against longer holds and against reltol 1e-4 at half the
step, their balance and VCE moved by less than 1% (dev runs). The whole-macro
benches simulate the core's extraction with its switch fingers merged, which cut
steady_b at slow_cold from 658 s to 165 s.

## Status

Every row of the specification is measured, and every locked row is met in the
CI run above, which took 189.1 CPU minutes against its budget of 120 (CI time).
The core is drawn with a low-resistance ground path and judged on an RC
extraction, the load codes may change while the macro oscillates, EN may return
while the resonator still rings, the buffer's
band-gap loop has its own row, and pushing and pulling follow each condition's
own balance. Both circuit faults are caught (the bias diode ten times too wide
by margin_b, the OTA's input degeneration ten times too small by loop_pm_a),
and so is the layout fault. `signoff/pending` lists the rule script's two rows
of the drawn core, which signoff cannot run, the CI time, and range B at the
crossing corner fast_cold_wcs with IREF at 22 uA (doc/conditions.md). The balance
and model benches converge at both supply ends at both temperature ends
(doc/crossings.md). The startup and buffer benches reach their operating points
by gmin stepping, with a 1 TOhm shunt on every node, and none falls back on
ngspice's transient operating point.

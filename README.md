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
| XI | analog | 0.63 to 0.73 V mean while oscillating | resonator, core base, CA bank |
| XO | analog | 0.65 to 0.78 V mean while oscillating | resonator, core collector, CB bank, trap coil in range A |
| IREF | input | 20 uA into the pin | reference current |
| EN | input | 1.2 V logic | high enables the macro |
| RANGE | input | 1.2 V logic | low selects range A, high range B |
| CA<3:0>, CB<3:0> | input | 1.2 V logic | binary load codes, 0.49 pF LSB |
| OUTP, OUTN | output | high about VDD - 0.85 V, 0.69 to 0.78 V swing | differential clock |

The control pins come from 1.2 V logic (1.08 to 1.32 V) and are static while EN
is high. The benches use codes CA 9 and CB 15 in range A and CA 2 and CB 2 in
range B, chosen for the worst corner's margin.

## Results

RESULTS_TABLE

## How it is built and checked

The circuits are hand-written SPICE subcircuits, one block a file, in `cells/`.
The top cell `kusxo` connects the blocks and carries estimated wire loads until
the top is drawn. Benches are plain ngspice decks in `benches/`. Every figure is
computed from the waveforms by our Python in `kusxo/` (impedance extractor,
waveform measures, balance), which has its own tests.

| Folder | Contents |
|---|---|
| cells/ | kusxo_core, kusxo_bank, kusxo_bias, kusxo_loop, kusxo_buffer, and the top kusxo |
| benches/ | sign-off decks, shared includes (macro, board, trap, resonators), generated probe lists, loop block benches |
| kusxo/ | gm/ID tables, junction geometry, probe lists, measures, impedance extractor, balance, bench times |
| signoff/ | kusxo.toml, the locked limit copies, pending |
| tests/ | pytest; tests/cases holds inputs written here |
| doc/ | design review table, failure notes, crossing runs |

The project needs these tools, which the machine provides: the sign-off command
`signoff`, ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3
with the packages in `requirements.txt`. `signoff` is the project's sign-off, and
only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in
SIGNOFF OPEN has failures that all stand in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | installs the Python packages and runs the typical-corner benches of both ranges (two mismatch samples where a row has any), then prints their table |
| `make check` | the test command: gm/ID tables, probe-list check, pytest, `signoff run` on each configuration in `signoff/`, and the pending list |
| `make gmid` | gm/ID and bipolar tables for every corner in `build/gmid` |
| `make probes` | rewrites the device probe lists after a netlist change |

`.ci/run` installs what it uses and calls `make check`.

CI_TIME

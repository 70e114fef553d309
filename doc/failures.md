# Design failures

Each entry is a failure met while designing, with its cause and the fix. "Dev
run" means `signoff sim` of one bench at one corner, with the named blocks as
they stood then.

## Core and bias

**XO overshoot at enable.** The first bias had a 50 uA pilot leg and a 0.5 us RC
on the main legs' gate line. At slow_cold, startup_b showed XO at 1.40 V and an
off CB plate at 1.37 V, past the sg13_lv limit (dev run, loop and buffer as
stubs). Cause: half of the pilot flowed through Rf into CA, so XO led XI by about
0.5 V, and the main legs arrived while XI was still near 0.35 V. A smaller pilot
alone (10 uA) made it worse, because XI then charged so slowly that the main legs
arrived first. Fix: a pilot of a fifth of the mirror input (20 uA in range B),
135 kOhm into the main legs' gate (about 1.5 us), and off plates held at 0.5 V
instead of 0.6 V. startup_b at slow_cold then peaked at 1.11 V VCE and 1.00 V on
any sg13_lv pair, with settle_us of 5.3.

**Range B margin at fast_cold.** With 2.5 mA and codes CA 1, CB 1, margin_b read
2.54 at tt but 2.26 at fast_cold (dev runs, loop and buffer as stubs). Cause: at
-40 C the npn's gm passes the margin's plateau. Fix: 2.25 mA and codes 2 and 2,
which gave 2.58 at tt, 2.43 at fast_cold and 2.32 at slow_hot.

**Range B margin on the drawn core.** With 2.25 mA and codes CA 2 and CB 2,
margin_b read 2.278 at slow_hot on the extracted core, short of the 2.5 that
leaves room for layout and top wiring. Cause: with near 10 pF a side, the
worst corner sat on the margin's plateau, which only more gm lifts. Fix: the
range-B leg at 50 um (3.75 mA at start-up) and codes CA 5 and CB 6, which gave
2.543 at slow_hot and 2.535 at fast_cold. 45 um with codes 5 and 5 gave 2.512
and 55 um with codes 6 and 7 gave 2.555 (dev runs, extracted core). The
throttle reaches 150 uA at 0.3 V peak and the balances need at most 90 uA, so
it kept its size.

**Range A margin at fast_cold.** Codes CA 5, CB 13 gave 3.62 at fast_cold. Larger
loads hold the margin better when the cap_cmim corner shrinks them. Fix: codes 9
and 15, which gave 5.69 at tt, 4.41 at fast_cold and 5.84 at slow_hot.

**Emitter return through single straps.** Q1's emitter reached the two VSS
bars only through its substrate ring, four single Via1 cuts and one 1 by
48.6 um Metal2 strap a side, about 22 ohm each, and the capacitance-only
extraction showed none of it (Review of the model landing, R14). Fix: a Metal3
and Metal4 spine across the channel joins the emitter strap (144 Via2 cuts),
both bars (through a Metal2 to Metal4 band over each) and the fixed capacitors'
bottom plates, with via arrays throughout. Emitter to VSS pin now counts
0.40 ohm and bar to bar 0.08 ohm from the drawn shapes (doc/ground_path.md),
and core_margin_b on the RC extraction reads 2.572 at slow_hot.

**Collector Via1 in one row.** The first redraw put one row of 45 Via1 cuts on
the npn cell's collector strip. At 6.6 mA each cut carried about 0.147 mA,
over the 0.10 mA that the 105 C limit leaves at 125 C
with a current exponent of 1 (kusxo.resistance, dev run). Fix: the strip's
Metal1 is widened toward the ring for three rows (135 cuts), 0.050 mA at the
worst cut.

**Charge dumped by a closing bank switch.** Off plates rested near 0.2 VDD on a
divider, so stepping CA from 5 to 15 while range B ran took Q1's VCE to
1.629 V at slow_cold (Review of the model landing, R15). Fix: each hold
resistor goes from its plate to VSS, the switch's source level, and the divider
and the core's VDD port are gone. At 125 C the off drain now dips to -0.37 V
at the crest with 0.5 V peak on the pin, and the junction conducts about 1 uA
on average (bank alone, ss and ff, dev runs). The bank's loss at that swing
rose from 14 to 18 uW at ss against the old plates.

## Buffer

**Output pair common drop.** The plan's 0.4 V drop above the output pair's loads
leaves about 0.1 V for the pull-down at slow_cold. Fix: no drop above the output
pair. The preamplifier's own common drop keeps the output pair's off side under
1.5 V (1.45 V worst over the mismatch run at slow_cold).

**npn tail sources.** With IBIAS off, the pair emitters float near VDD - 0.5 V, so
npn tails would see about 2 V. Fix: hv NMOS tails, and an input level referred to
VDD so that the preamplifier does not see VDD in standby.

**Open-loop tail replica.** The tail density moved with the rsil sheet, adding
about 8% to the swing's spread. Fix: a small loop that holds a replica's rsil at
the flat rppd voltage.

**Follower collectors.** Separate collector resistors with 2 pF let VCE reach
1.577 V at slow_cold (buffer_b). Fix: one shared resistor, whose two currents are
in antiphase, so its drop holds through the edges (1.448 V worst).

**Preamplifier offset.** The kit draws one area error per npn13G2 instance
whatever its Nx, so Nx = 4 did not reduce the duty spread (46.5 to 48.0% over 20
samples at tt). Fix: four Nx = 1 instances per side (47.0 to 47.9%).

**Preamplifier VCE at disable.** With the SAW ringing, EN falling lifted pre_n
above pre_tail by 1.514 V at fast_cold (steady_b with EN falling at 1 us, dev
run). Cause: the tails lost their current within about 5 ns, while the input
level, held by its 16 kOhm and capacitor, took about 50 ns to follow. The pair's
collectors rose to VDD with its emitters still low. Fix: the buffer's PMOS
mirror gates follow IBIAS through 100 kOhm and 2 pF, so every buffer current
fades together. The same run then read 1.341 V after the fall and 1.352 V over
the whole run. steady_a and steady_b then ended with EN falling.

**Followers at re-enable.** With EN low for 0.4 us while the SAW still rang,
the output followers XQ5 and XQ6 reached 1.516 V at slow_cold when EN returned
(steady_b, dev run of 57c3313). Cause: their pull-downs mirrored a 40 uA leg off
the buffer's bias line, which follows IBIAS through about 300 ns of RC, so they
took over a microsecond to come back. The output pair's tail, set by the
band-gap through the replica loop, was back within a few hundred nanoseconds
and briefly overshot. The shared collector resistor then dropped little while
the low output already sat at full swing. Fix: each pull-down is eight replica
units on tail_gate over its own 260 ohm rsil, so it returns with the output
pair's tail. Over rsil the drop also grows in the cold, 0.40 V at slow_cold
against 0.29 V before (buffer DC point). The same run then read 1.312 V on the
followers after the re-enable, and 1.464 V over the run, the preamplifier at
the first CA step as before. Over IREF 18 to 22 uA at the four sign-off
corners the re-enable peaks at 1.435 V (doc/conditions.md). tail_loop_pm fell
from 73.7 to 65.1 deg at its worst corner (slow_hot, tailloop dev runs),
because tail_gate drives 320 um more gate.

**Band-gap loop at 45 degrees.** Cut at XQbg3's base with Tian's probe, the
band-gap's shunt loop had 44.6 deg of phase margin at fast_cold and 49.9 at tt
(bandgap bench). Cause: R2 (133 kOhm) into XQbg3's base and the eight Q2
collectors made a second pole at bg_b, close to the one that the 1 pF sets at
vbg. Moving the 1 pF to bg_b gave 81 to 91 deg but left vbg without its hold
against the feed's ripple, and 0.5 pF more at bg_b made it worse (34 deg).
Fix: 220 fF across R2, which carries vbg to XQbg3's base above a few MHz. The
margin is 93.4 to 96.3 deg at the four corners and 93.2 to 97.0 deg at the eight
corners of benches/range.toml. With 200 fF more on either node it stays above
93 deg (dev runs).

## Amplitude loop

**Detector saturating at the crest.** The detector follower charges its hold
capacitor in crest pulses of about 30 uA. They pulled the cascode source down,
helped by the cascode's body effect, and kicked the shared cascode gate. At
fast_cold the collector fell to 0.43 V and VBC reached 0.82 V (loop_step). Fix:
0.5 pF on the detector collector to supply the pulses, 20 um cascodes, emitter
levels about 0.1 V lower and a higher cascode gate. VBC is now 0.33 V or less at
the target and 0.42 V or less at 0.3 V peak.

**Throttle short of 80 uA at slow_hot.** A 7 pF OTA output capacitor (pole near
150 kHz) had not settled within the bench's 1.5 us hold, so the throttle reached
68 uA at 0.3 V peak. Fix: 3.5 pF, which gives the whole 100 uA at every corner.

**Ripple on the throttle reading.** In the loop's stand-in bench the 25-times
mirror's gate-drain capacitance couples XO into THR. Fix, in the bench only: two
10 ns RC poles on the reading.

## Whole circuit

**Steady bench start.** With the motional current preset but the loop nodes and
pin levels at their DC values, range A opened with XO swinging from 0.17 to
1.46 V at fast_cold, and vce_steady_a read 1.554 V in the first sign-off run.
The same start drifted XO's phase by tens of degrees while the loop settled, so
the frequency over 0.5 us windows moved between -1600 and +1000 ppm (steady_a,
tt, dev run). Cause: the preset state was far from the settled one, and the
core current follows the throttle through the bias RC of about 1.5 us. Fix: the
steady benches preset the motional current at the balance that balance_a and
balance_b find, and XO, XI, the hold node and the OTA output at their settled
means. vce_steady_a at fast_cold then read 1.353 V.

**Extracted core too slow for CI.** With Magic's netlist, where every 5 um
switch finger is its own device (360 sg13_lv_nmos in place of 8), steady_b at
slow_cold took 658 s of ngspice time against 111 s on the schematic. Fix: make
layout merges parallel fingers into one multi-finger device (kusxo/merge.py)
for the whole-macro benches. The same run then took 165 s, and its swing, VCE
and sg13_lv figures moved by less than 0.1% (0.7392 V, 1.397 V, 1.006 V);
margin_b at slow_hot read 2.278 against 2.270 from Magic's netlist (dev runs).
The core's own configuration still simulates Magic's netlist.

## Envelope model

**Throttle source turned round.** The first cut-loop run pulled the throttle
current out of THR, so the core ran at 2.4 mA and the port resistance at
-91 ohm, and a larger throttle raised the core current. Fix: the bench source
pushes its current into THR, as the loop's throttle does.

**Core fed by nothing.** With the bias block's core output moved to its own net
for the current probe, the probe source was missing, and the port resistance
read 0.01 ohm. Fix: `Vcore` joins the net to XO in every model deck.

**Port resistance not settled.** After a level change the port resistance took
about 1.2 us to settle (the pins' mean levels move through Rf and the bank
capacitors), and at 1 us a level still read 2.5 ohm off (range A, tt). Fix:
range A holds each level 1.5 us and reads the last 0.3 us. Range B settles in
0.3 us and holds 0.6 us.

**A minute of gmin stepping.** The loop's static transfer was first a DC sweep
of the OTA's gate, 120 points, each of which fell back to gmin stepping, so the
deck took 52 s for 0.5 s of analysis (slow_cold). At slow_hot the same sweep ran
past 600 s and was stopped. Fix: five operating points around the hold level,
joined by straight lines (5 s).

**Sweep too short for the supply end.** The small-signal twin of the balance is
found by raising the throttle until the small-signal port resistance reaches
-R1. With a fixed span, range A at slow_cold and 2.75 V stopped at -19.3 ohm.
Fix: the sweep runs to a quarter past the throttle at which the grid's core
current, extended in a straight line, reaches zero.

**Twin's reactance from straight lines.** Linear interpolation between eight
sweep steps moved pushing_a at tt between 0.001 and 0.016 ppm with the step
count. Fix: cubics through the four steps around the crossing. The twin's
pulling then read 62.54 ppm against 62.46 ppm from the balance's own large-signal
reactance (tt, dev runs).

**Buffer stalls the cold level runs.** At fast_cold the cut-loop level run
stopped with "timestep too small" in the buffer's output npn at 50 points a
cycle, as balance_a did. Fix: 100 points a cycle when cold at the high supply.

**Twin blind to the balance amplitude.** Pushing and the spread over
temperature came from the small-signal twin of the balance, whose core current
is set by a throttle sweep and not by the large-signal balance at each
condition. It read 0.008 ppm of pushing and 0.015 to 0.034 ppm over temperature,
while closed-loop balances of the whole macro moved the balance amplitude from
2.09 to 2.15 mA over the supply and from 2.01 to 2.28 mA over temperature (tt).
Fix: the level grid and its balance are run again at both supply ends and both
temperature ends, and each condition's pulling comes from its own balance
reactance. At tt this gives 0.025 ppm and 0.241 ppm against 0.012 ppm and
0.244 ppm from closed-loop pairs with the buffer (make closed).

**Phasor window past the record.** The check run's last window ended at the
run's stop time, and ngspice writes the last time point rounded to six digits,
4 ps short of it, so the model stopped with "no whole cycle". Fix: an end up to
a hundredth of a cycle past the record is read at the record's end.

**Buffer left out of the frequency figures.** The level runs carry only the
buffer's load, without the preamplifier's bases. Closed-loop pairs at tt read
62.606 and 62.618 ppm at 2.25 and 2.75 V with the buffer and 62.666 and
62.690 ppm without it, so the buffer takes about 0.06 ppm off the pulling and
0.012 ppm off the pushing. The model read 62.657 and 62.682 ppm, within
0.01 ppm of the pair without the buffer (dev runs, 6 us holds at 1.5% either
side of the model's balance). Not mended, because the difference stays under
the 0.02 ppm that the comparison allows.

**Grid off its balance.** The level grid was centred on starting points from
an older run, and the balance lay up to 2.6 throttle steps from the centre, so
the fits' slopes were secants taken beside it. At fast_cold the hold level fell
1.6 mV a uA over the old grid and 1.9 mV a uA around the balance, and
loop_pm_a read 59.8 deg from the old grid and 50.0 deg from a centred one
(dev runs of the same code). The corner's own pulling moved by 0.045 ppm.
The same code put slow_hot_high's loop_pm_a at 103.2 and 112.7 deg from two
grids within 1.5 steps of the balance. Fix: the starting points are the model's
balances of the CI run of 6b49f0c, and a corner whose balance lies more than
half a step from its grid's centre runs another grid around it. The conditions,
whose reactance does not lean on the slopes, allow 1.5 steps.

**Operating points at 2.75 V and 125 C.** On the slow process the small run's
start-up operating point (throttle off) stopped with "timestep too small" in
the core's Q1 in range A, and in range B every operating point of the small run
failed from zero. A nodeset at the pins' oscillating means, 0.09 V under their
operating point, then failed range A's second small run. Fix: gmin 1e-10 in the
small runs, as in the balance decks, a nodeset for XO and XI at the last
operating point of the same bench (the guess before the first), and the
start-up margin taken at the corner only. The transfer's operating points
below the hold level still failed there after a reset, and in range B a DC
sweep up from the hold level failed its last point, so the gate is now stepped
with alter from the operating point at the hold level. Range A's point 30 mV
under the hold level still failed at slow_hot_high (27.5 mV solved), so the
points now reach 20 mV either side. At slow_hot with 2.75 V one point or
another still failed, with Q1's thermal node at NaN, whatever the order, the
iteration limit or a nodeset on that node. A 1 TOhm shunt on every node
(rshunt) solved all five in 3 s against 22 s and moved the loop's current by
0.002%.

**Condition grids from the corner's pins.** The condition runs first started
their pins at the corner's means. At fast_hot_high (125 C) the -40 C condition
started XO and XI about 0.15 V off, the first level still rang at 1.5 us, and
the fits put the balance ten throttle steps away. A second grid there starved
the core and the pulling came out 1.4 ppm off the fast_cold corner's own. Fix:
the pins start at the corner's means moved by the change of their operating
point between the corner and the condition, a new grid moves at most three
steps, and a balance still off its grid after three grids fails the run.

**Check run ending mid-ring.** The check holds each level 2.2 us in range A
and 1.0 and 1.2 us in range B, and the closed loop still rings at the end. The
bench now prints check_drift_pct, the change of the transistors' balance
between the last two windows. It read 0.1 to 0.6% in range A and 0.7 to 1.7% in
range B at the sign-off corners, against the 15% that agree_a and agree_b allow.

**Small runs at 125 C after the merge.** The model branch converged at every
range corner with the old bank, but merged with the bank's hold resistors (R15)
three of the 16 range runs stopped: range A at slow_hot_high, 10 mV above the
hold level, and both ranges at fast_hot_high, at the hold level or at the
start-up point. In each, Q1's thermal node turned NaN in the Sparse solver's
Newton steps ("The temperature limiting function received NaN"). noopiter
mended slow_hot_high and broke fast_hot_high, and no single setting among KLU,
noopiter, no nodeset, gmin 1e-12 or 1e-9, rshunt 1e11 or itl1 400 solved every
failing deck, nor did DC sweeps of the gate in 1 or 5 mV steps (dev runs of the
kept decks). A ladder of settings for the whole run then mended the range
corners, but in the CI run of 904a68c the 125 C condition of fast_cold failed
its first small run with all four settings, each at another point. Fix: a
small run goes whole with the first setting, and after a failure runs each
operating point and AC run on its own, each with the first of five settings
that solves it. Where two settings solved the same point, they agreed to 1e-8.

## Operating conditions

**Swing follows IREF at the crossing corners.** The buffer's tail reference was
IREF through an rppd, so the output swing scaled with IREF and the rppd corner.
At 18 uA the swing fell to 0.546 V (slow_cold_bcs, range A), and at 22 uA it rose
to 0.929 V with 1.533 V across the output pair (fast_cold_wcs, range B), make
conditions. Fix: a Widlar band-gap on the buffer (1.10 V, 1.075 to 1.121 V over the
passive and npn corners from -40 to 125 C, fed from an ideal 60 uA in a dev sweep) sets the flat voltage
through an rppd divider, and the input level's current is the flat voltage over
an rppd. A matched sink takes XM1's 20 uA out of the divider's tap. Commit
b47d9e6 swings 0.688 to 0.779 V from 18 to 22 uA at all eight corners.

**Replica starved by its current limit.** With the flat voltage no longer
falling at the bcs corner, the replica's rsil at -40 C and the bcs corner asks for
190 uA, past the 160 uA that the loop driver's source XMP3 gave, and at 18 uA
the replica sat 56 mV under the flat voltage at slow_cold_bcs (dev operating points). The old
reference had hidden this by falling with IREF. Fix: XMP3 gives 240 uA.

**Balance runs that stop.** The band-gap's eleven npn devices changed every
mismatch draw, and the clean-clone CI of 02e55a5 lost two balance runs: the
operating point of balance_a's tt sample 2 (every gmin and source step failed,
with the core Q1's thermal node at NaN) and balance_b at fast_cold ("timestep too
small" in the core's Q1 at 1.34 us, 70 points a cycle). Fix: the decks with held
nodes start the band-gap from a nodeset, the balance decks take gmin 1e-10
(80 pA at 0.8 V, against 0.32 uA in the band-gap's smallest device), and
balance_b takes 80 points a cycle at fast_cold. Against the same draws in dev
runs, balance_b stopped at fast_cold at 43.7p and 52.4p steps and ran at 40.9p,
and gmin alone let tt sample 10 of balance_b, which also failed, solve. Not
mended: at fast_cold, 6 of 10 mismatch draws of balance_b at 40.9p, before gmin, stopped in the core's
Q1 after the step to the upper level. CI runs the mismatch draws at tt only, so
no row depends on them, but the stop is a weakness of that deck, not a pass.

**Twin sweep into a starved mirror.** The twin's sweep first ran to 98% of the
way to the throttle that stops the core. With the loop fault planted, the last
step at 125 C on the fast process failed its operating point, and the fault run
gave no value at fast_cold (CI run of 1c4062e). Fix: the sweep ends at 90%. The
crossing lay between 56% and 70% of the way in every sign-off run of that CI.

**Balance benches off the corners.** The balance decks took their motional
current, pin and loop presets and the mirror's gate level from the sign-off
corner that matched the temperature and the supply. At the other ends of the
operating range they found no bracket in 10 of 16 runs (both holds above the
balance at tt and 2.75 V, the core starved at ss, -40 C and 2.75 V), because
the gates started at a fixed level and needed microseconds to reach another
supply, and the hot and cold columns belong to one MOS corner each. Widened
levels (0.7 to 1.375 times the preset) bracketed 14 of 16 but read up to 12%
off the balance, since the port resistance is not linear over that span (tt,
2.25 V, range A: 2.35 mA against 2.07 mA). Fix: the gates start one source-gate
drop under the supply at every corner, and the corners of benches/range.toml
set their own balance and preset column and hold twice as long. All 16 runs
bracket (doc/crossings.md, operating range).

**Frequency still pulling in steady_a at slow_hot.** The steady benches started
every corner at the typical corner's motional current and pin levels. At
slow_hot, whose balance is 20% higher, range A's frequency swept from -1500 to
+1550 ppm over the first 2 us as the loop settled, and the 1 to 2 us window read
960 ppm with the old bank and 1003 ppm with the bank's plates at VSS, over the
specification's 1000 ppm (dev runs of 741d6d0 and 6bec337). The figure was the
transient, not the mode. Fix: the steady decks pick their presets by corner as
the balance decks do. slow_hot then held -237 ppm within 15 ppm from 0.2 us on
(dev run).

**Standby point at 0 V.** At slow_cold the standby operating point of
startup_a and startup_b failed every gmin and source step, and ngspice's
transient fallback returned a point with the supply at 0 V, the start of the
ramp, so the standby VCE there read 0.0002 V. Cause: with EN low the loop, the
bias legs and the buffer's tails are held only by leakage and gmin (1e10 to
4e11 ohm at tt, from an AC impedance scan of the standby point). Newton does
not converge even from the exact solution, and nodesets only helped at some
corners. Fix: the standby point is solved after the transient with
`option rshunt=1e12`, which gmin stepping then reaches at all four corners. The
standby VCE at slow_cold now reads 0.613 V, and the transient rows did not move.

**Buffer draws in the transient fallback.** Sample 11 of buffer_a and buffer_b
at fast_cold took ngspice's transient operating point. Fix: 1 TOhm on every node
(`.option rshunt=1e12`) in both decks. Over 20 samples at the four corners no
run falls back, and duty_pct and vce_max_v moved by 0.034% at most.

**Balance draw settling at the upper level.** Without the buffer the mismatch
draws changed, and in the rehearsal run of de079de sample 6 of balance_a at tt
read -43.2 and -18.4 ohm at its two levels, against -18.3: its balance lay just
above the upper level (1.15 times i0), where the loop shut the core off, let it
recover and was still settling at the end of the 3 us hold. Fix: the upper level
is 1.25 times i0, which shuts the core off in every draw. All 10 draws bracket,
and the VCE at the balance moved by at most 0.1% at the four corners, while the
interpolated balance now reads about 4% high (2.184 against 2.096 mA at tt),
because the resistance stops changing once the core is off (dev runs).

**Frequency figures from each condition's balance, first merges.** Before
the model branch landed, its head f52e654, merged with main in a scratch
worktree, read 0.022 ppm of pushing and 0.231 ppm of pulling over temperature
at tt and ran at slow_hot and slow_cold, but model_a at fast_cold stopped with
"no writable vector found", and on head 2a40730 with "timestep too small" (dev
runs). Fix: the transfer points stepped with alter from the hold level's
operating point and the 1 TOhm node shunt of the small runs (operating points
at 2.75 V and 125 C, above); the merge of head 752fd89 ran at every corner.

## CI time

**Over the CPU budget.** With the envelope model the CI run of d7d6107 took
123.2 CPU minutes against 120. An earlier run (1c4062e) spent 895 s in model_a
and 1200 s in model_b, most of it in the closed-loop check runs. Shorter check
and level holds in range B (1.0 and 1.2 us, 0.5 us) and in range A's check
(2.2 us a level) brought them to 807 s and 932 s, which was not enough.

Two causes were found. The buffer's edges cost about half of every model run
that carries it. In range A at tt, a 1.5 us level run took 16.6 s with 782 of
8695 time points rejected, and 7.8 s with one rejected when only the buffer's
load was left (its bias diode and input couplings). A 1 us check run needed
20678 Newton iterations with the buffer and 15341 without (dev runs). The level
runs now carry the load alone, which moved the port resistance by 0.01% in that
run. The check run keeps the whole buffer, so agree_a and agree_b still judge
the model against the macro as built. The other cause was Python: each post
step started one OpenBLAS thread a core, and the tests alone took 95 s of CPU
for 27 s of wall time. The Makefile now sets one BLAS thread (24 s).

Two other cuts were tried and dropped. Separate check runs, each starting from
the fits' state at its own level, took as long as the single run, because the
bilinear fits extrapolate poorly to 15% from their grid and the loop still rang
(range A, tt, dev run). Forty points a cycle in balance_a saved about 13% and
moved the balance by up to 1.3% and the VCE by 0.5% (tt mismatch draws against
the CI run of d7d6107), so balance_a keeps fifty.

The CI run of 6b49f0c, with the level runs cut and the band-gap buffer, took
126.2 CPU minutes: model_a and model_b fell from 1739 s to 1256 s of ngspice
time, and the balance benches rose from 2649 s to 3281 s (the band-gap's eleven
npn devices, gmin 1e-10 and 80 points a cycle at fast_cold in range B). The CI run of
060093f, the same circuit, took 121.5, and the review of that landing asked for
cuts where the figures move by less than 1% (Review of the model landing, R20).
One balance_a run at tt, nominal, one core
each (dev runs of f7c72eb): 84.5 s as committed, 79.8 s without gmin, 72.7 s
with the band-gap cut to one Q1 and four Q2 devices (the same current density
ratio), and 58.9 s with the buffer of 835bc07. The band-gap's cost is thus more
than its device count; the cut to five fewer npn was not taken, because it
would change the mismatch draws and need the IREF runs again.

**Serial CI.** GNU nproc obeys OMP_NUM_THREADS, so once the Makefile exported it
as 1, `JOBS ?= $(shell nproc)` gave 1 and the clean-clone CI of 1ec8a5b ran every
bench on one core. It was stopped after 36 minutes in the balance benches. Fix:
JOBS asks nproc without the OpenMP variables.

**Balance benches without the buffer.** The balance benches carried the
buffer's edges in every run, although the steady benches judge the buffer at
the balance and buffer_a and buffer_b judge it across mismatch. They now
simulate the macro with the buffer replaced by its load
(benches/model_buffer_load.inc, written into benches/kusxo_unbuffered.spice by
make probes), and the buffer's VCE across mismatch moved to the buffer
benches. Against the same decks with the buffer, at the four corners and with
the same probe pairs, the balance moved by at most 0.13% in range A and 0.55%
in range B, and the VCE by at most 0.3% (dev runs of 37675a1). A run took 33 to
69 s in range A and 38 to 74 s in range B, against 78 to 134 s and 82 to 162 s.
With the buffer gone, range A at fast_cold no longer needs 100 points a cycle:
at 50 the balance moved by 0.2% and the VCE by 0.1%, and the run took 34 s
instead of 69 s (dev run).

**Over the budget again with the conditions' own balances.** The CI run of
d270450 took 134.8 CPU minutes. The model now runs the level grid and its
balance at 2.25 and 2.75 V and at -40 and 125 C for each corner, so model_a
rose from 554 s of ngspice time (CI run of bc07cbd) to 1155 s, while model_b
fell from 650 s to 349 s. The planted OTA fault reruns model_a at every corner
(1277 s), and at fast_cold 152 s went to small runs that stopped at 125 C and
ran again part by part. Five of the 16 conditions needed a second grid because
their balance lay more than 1.5 steps from the corner's. Not mended. The
conditions' level runs (about 150 s a corner at tt) are the cost to cut, by
centring each condition's grid nearer its balance and by shorter holds where
the reactance moves by less than the 0.02 ppm that the closed-loop comparison
allows.

**Conditions cut to one level row each.** CPU times below are user plus system
time of `signoff sim signoff/kusxo.toml model_a` at the four corners, four jobs
at once, measured with `/usr/bin/time` (dev runs). signoff's "ngspice s" column
reads the analysis time that ngspice prints last, which the `reset` between a
small run's analyses restarts, so it leaves out most of the small runs' time:
one whole small run took 5.0 s of CPU and printed 0.56 s. The model of 500c8c2
took 1414 s, and every second of it counts twice in CI, because the planted OTA
fault runs model_a again at every corner. Three causes were found. The
conditions' grids sat on the corner's balance, and five of twelve balances lay
more than 1.5 steps off and ran a second grid. That second grid moved the
condition's pulling by up to 0.1 ppm (fast_cold, 125 C), so the earlier claim
that the conditions do not lean on the grid's slopes was wrong. Each condition
also ran the AC runs, which only the corner's grid uses, and a first small run
whose only use is to place the second.

The first cut centres each condition's grid on the corner's balance moved to
the condition: the motional current by exp(0.05 per V and 0.000757 per K), and
the throttle by 3.2 uA per V and -14.5 nA per K. These moves are fitted to the
condition balances of the CI run of d270450, and they give all twelve within
0.6% and 0.5 uA. The conditions also run their operating points without the AC
runs (part 6 of benches/model_small.sp). No second grid ran, every condition's
pulling came within 0.003 ppm of the second grid's figure where one had run,
and model_a took 969 s (dev run of this cut alone, which was not committed on
its own).

The second cut runs one row of two levels at each condition, at the moved
throttle, and takes the throttle slopes from the corner's grid (row_fits in
kusxo/model.py). The pins run, at the row's throttle, gives the first transfer
in place of the first small run. A condition whose balance lies more than half
a step from its row runs another row around it. That limit came after the CI
run of cfd6acb and the range runs, whose conditions all lay within 0.44
throttle and 0.23 amplitude steps of their rows. Against the two-row grids of
the first cut (dev runs of both), the row's reactance lay about 0.02 ohm from
the grid's at every condition, which read 0.005 to 0.010 ppm less pulling. That
offset cancels between rows but not between a row and the corner's grid, and at
fast_cold it moved the pushing from 0.029 to 0.039 ppm. So the corner now runs
a row of its own as well, and the pushing and the spread compare rows alone.
model_a then took 714 s, half the time of 500c8c2 (dev run of cfd6acb). Its
figures against the two-row grids: pushing_a 0.0212, 0.0166, 0.0222 and 0.0220
ppm at tt, slow_hot, slow_cold and fast_cold (was 0.0212, 0.0162, 0.0220 and
0.0292), and pulling_temp_a 0.222, 0.199, 0.202 and 0.233 ppm (was 0.226,
0.202, 0.203 and 0.243). loop_pm_a, agree_a and jitter_a come from the corner's
grid and did not move. pushing_a and pulling_temp_a moved by more than the 1%
that the review asked of a cut (Review of the model landing, R20), by up to 25%
of fast_cold's pushing. In ppm the moves are at most 0.010, half the 0.02 ppm
that the closed-loop comparison allows and 0.5% of the specification's 2 ppm
for pushing, and the grids before this cut moved the same figures by up to 0.1
ppm with the grid's place. `make closed` at tt gave 0.0120 ppm for the pushing
and 0.0122 ppm for the spread against the closed-loop pairs, against 0.02 (dev
run of cfd6acb). The eight operating-range corners all converged
(doc/crossings.md). The clean-clone CI run of cfd6acb took 94.1 CPU minutes,
with model_a at 640 s of ngspice time and its rerun under the OTA fault at 502
s (1155 and 1277 s in the CI run of d270450). The CI run of 3912bf3, which adds
the half-step limit and gave the same figures, took 79.2 CPU minutes; its
benches that did not change took 15 to 30% less than in the run of cfd6acb
(steady_b 994 s against 1365 s), which is the spread of CPU time from run to
run on this machine.

Two other cuts were tried on the way and dropped. 150 points a cycle in
steady_a and steady_b, against 200, took 7% and 10% less ngspice time than in
the CI run of d270450 (dev runs at the four corners, with other runs on the
machine, so the figure is rough), because the buffer's edges and not the step
limit set most time steps. It moved the transient frequency error at tt by
about 210 ppm in range A and 240 ppm in range B. Runs of the conditions' levels
also showed the port still ringing at the end of each 1.5 us level, by up to
0.2 ohm of resistance and 0.1 ohm of reactance each 0.15 us (range A, tt and
fast_cold), so shorter levels were not tried.

**Over the budget with the re-enable.** The clean-clone CI run of 8cfb7cd took
189.1 CPU minutes and 2029 s of wall time. The benches that it did not change
ran 1.7 to 2.3 times slower than in the CI run of 3912bf3 (balance_b 1211 s
against 523 s, buffer_a 239 s against 124 s), so the machine accounts for most
of it. steady_a and steady_b took 1703 s and 3408 s against 524 s and 994 s, 3.3
and 3.4 times as long, because the re-enable adds 1.25 us at 200 points a cycle
to each run (steady_b at slow_cold, dev run of 57c3313: 213633 time points,
evenly spread at the step limit). Scaled by the unchanged benches' median ratio
of 1.9, the run would take about 100 CPU minutes on the machine of 3912bf3
(estimate). No cut was tried in this landing; the CPU row stands in
signoff/pending.

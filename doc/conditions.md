# Operating conditions

These runs find what the macro accepts beyond its nominal inputs: the
reference current at IREF, the slew of the supply, and the bank codes. The core's
start-up current, the loop's reference and the buffer's bias currents are
mirrored from IREF, while the buffer's swing and levels come from its own
band-gap. A fast rise of
VDD lifts the preamplifier's collectors before its tail settles, and the banks
load XI and XO, so the start-up margin depends on the codes.

`make conditions` repeats every run below outside CI, two cores at a time. The
benches come from `benches/conditions.toml`, which includes
`benches/crossings.toml` (and so `signoff/kusxo.toml` with every sign-off limit
and the four crossing corners of doc/crossings.md). It adds supply_step_a and
supply_step_b. The reference current is the parameter `iref` of
`benches/macro.inc` (20 uA by default), so `--at iref=18u` moves it.

## Results

The reference-current and supply-slew figures come from commit b47d9e6 and the
bank-code figures from the working tree of 2026-12-24 before commit 412a9dd,
whose buffer loaded XO and XI as the current one does. The core is its merged
extraction from `make layout`, and the bias, loop and buffer are schematics, as in
sign-off. Every command below also takes `-j 2` and an `--out` folder under
`build/conditions`, and `$S` stands for `benches/conditions.toml`. The sign-off
corners are tt, slow_hot, slow_cold and fast_cold, and the crossing corners are
fast_hot_low, slow_hot_bcs, slow_cold_bcs and fast_cold_wcs.

### Reference current

These runs are of commit b47d9e6, whose buffer takes its swing, its common
drops and its input level from an on-cell band-gap rather than from IREF. The
ends of the stated range, 18 and 22 uA, ran at all eight corners. The figures
are the worst over the corners, with the corner in brackets.

| Command | IREF | margin_a, fund_a | margin_b | Start-up VCE, lv, settle |
|---|---|---|---|---|
| `signoff sim $S margin_a margin_b startup_a startup_b --corner tt,slow_hot,slow_cold,fast_cold,fast_hot_low,slow_hot_bcs,slow_cold_bcs,fast_cold_wcs --at iref=18u,22u` | 18 uA | 4.61 (fast_cold), 446 ohm | 2.47 (slow_hot) | 1.25 V (fast_cold), 1.225 V, 5.56 us (fast_cold_wcs) |
| | 22 uA | 4.19 (fast_cold), 418 ohm | 2.48 (fast_cold) | 1.27 V (fast_cold), 1.225 V, 5.55 us (fast_cold_wcs) |

Every operating point of these 64 runs solved, the standby point of startup_a at
tt and 18 uA among them.

These runs were not repeated in full after the bank's off plates moved to VSS
and the band-gap gained its lead capacitor. One case was: with the new bank
alone, startup_b at slow_hot_bcs and 22 uA stopped with "Timestep too small" in
the buffer's xq3a at 12.4 us (dev run), and on commit de079de, with both
changes, it settles in 4.16 us with lv_max_v at 1.000 V
(`signoff sim $S startup_b --corner slow_hot_bcs --at iref=22u`).

steady_a and steady_b ran at the same two currents. The limits are 0.6 to 0.9 V
for the swing, 1.5 V for VCE and 1.32 V for the lv pairs.

| Command | Swing (A, B) | VCE (A, B) | lv | idd_b |
|---|---|---|---|---|
| `signoff sim $S steady_a steady_b --corner tt,slow_hot,slow_cold,fast_cold --at iref=18u,22u`, 18 uA | 0.710 to 0.744 V, 0.717 to 0.750 V | 1.40 V, 1.42 V (slow_cold) | 1.223 V | 6.39 mA |
| same, 22 uA | 0.720 to 0.753 V, 0.725 to 0.761 V | 1.42 V, 1.43 V (slow_cold) | 1.224 V | 7.49 mA |
| `signoff sim $S steady_a steady_b --corner fast_hot_low,slow_hot_bcs,slow_cold_bcs,fast_cold_wcs --at iref=18u` | 0.688 to 0.761 V, 0.698 to 0.768 V | 1.41 V, 1.43 V (fast_cold_wcs) | 1.227 V | 6.20 mA |
| same, `--at iref=22u` | 0.703 to 0.772 V, 0.709 to 0.779 V | 1.41 V, 1.42 V (fast_cold_wcs) | 1.227 V | 7.34 mA |

The balance benches ran at both currents at the four sign-off corners on commit
6bec337, nominal devices, with the buffer replaced by its load as in sign-off.
VCE is the highest of the core and the loop at the balance.

| Command | IREF | Balance (A, B) | VCE (A, B) |
|---|---|---|---|
| `signoff sim $S balance_a balance_b --corner tt,slow_hot,slow_cold,fast_cold --at iref=18u,22u --samples 0` | 18 uA | 1.631 to 2.394 mA, 6.024 to 7.553 mA | 0.911 V (slow_cold), 1.078 V (slow_hot) |
| | 22 uA | 1.793 to 2.727 mA, 6.655 to 8.273 mA | 0.957 V (slow_cold), 1.103 V (slow_hot) |

The balance follows IREF by about 5% for each 10%, because IREF sets the
loop's reference.

Every row holds from 18 to 22 uA at all eight corners, so the macro accepts
plus or minus 10% on IREF. The swing moves by 1.4% from one end to the other,
and the corners move it by 6%. The largest VCE, 1.43 V, leaves 70 mV to its
limit. IREF still sets the core's start-up current and the loop's reference (and,
on that commit, the buffer's pull-downs), which is why margin_a falls from 4.61
to 4.19 at fast_cold.

With the earlier buffer, whose flat reference was the mirrored IREF in a
12.5 kOhm rppd, the swing scaled with IREF and the rppd corner: 0.546 V at
slow_cold_bcs and 18 uA, and 0.929 V with 1.533 V across the output pair at
fast_cold_wcs and 22 uA (working tree of 2026-12-24 before commit 412a9dd).

The buffer benches take IREF from the same parameter, through a 1:1 sink in
place of kusxo_bias. buffer_a and buffer_b ran at both currents with their 20
mismatch samples at the four sign-off corners on the circuit of commit 2994f16,
whose followers' pull-downs are copies of the output pair's tail
(`signoff sim $S buffer_a buffer_b --corner tt,slow_hot,slow_cold,fast_cold --at iref=18u,22u`;
the 20 uA line is the CI run of 8cfb7cd, the same circuit). The limits are 45 to 55% for the duty cycle and 1.5 V for
the buffer's npn VCE.

| IREF | duty_a | duty_b | VCE (A, B) |
|---|---|---|---|
| 18 uA | 49.20 to 50.87% | 50.28 to 51.69% | 1.406 V, 1.412 V (fast_cold) |
| 20 uA | 49.20 to 50.88% | 50.28 to 51.69% | 1.409 V, 1.416 V (fast_cold) |
| 22 uA | 49.20 to 50.87% | 50.28 to 51.70% | 1.413 V, 1.420 V (fast_cold) |

The duty cycle moves by less than 0.01 points, because the band-gap sets the
swing, the tails and the pull-downs. The highest VCE is the output pair's off
side, whose tail node follows the preamplifier's common drop.

### Re-enable while ringing

steady_a and steady_b take EN low for 0.4 us after their code steps and raise
it again while the resonator still rings. These runs are of commit 2994f16
(`signoff sim $S steady_a steady_b --corner tt,slow_hot,slow_cold,fast_cold --at iref=18u,22u`,
and the crossing corners at 22 uA). The table gives the highest npn VCE from EN's
return to the end of each run, and the highest over the whole run.

| Corners | IREF | After the re-enable (A, B) | Whole run (A, B) |
|---|---|---|---|
| sign-off | 18 uA | 1.409 V (fast_cold), 1.404 V (fast_cold) | 1.409 V (fast_cold), 1.437 V (slow_cold) |
| sign-off | 22 uA | 1.435 V (fast_cold), 1.428 V (fast_cold) | 1.435 V (fast_cold), 1.491 V (slow_cold) |
| crossing | 22 uA | 1.486 V, 1.478 V (fast_cold_wcs) | 1.486 V, 1.500 V (fast_cold_wcs) |

After the re-enable the highest device is the output pair's off side while the
tail loop overshoots, and the followers stay at or below 1.366 V. On the circuit
before the change (commit 57c3313, the followers' pull-downs mirrored from the
bias line) the followers read 1.559 V (B) and 1.539 V (A) at fast_cold_wcs and
22 uA. With EN low for 2 us in place of 0.4 us, steady_b at slow_cold and 22 uA
read 1.415 V after the re-enable (a copy of the deck run for 5.1 us).

The swing stayed between 0.710 and 0.790 V, every lv pair at or below
1.228 V and idd_b at or below 8.34 mA in these runs.

The whole-run figure of steady_b at slow_cold and 22 uA, and at fast_cold_wcs
and 22 uA, is the preamplifier pair at the first CA step (1.157 us), not the
re-enable. At fast_cold_wcs it reads 1.5003 V, over the 1.5 V limit, and
1.5011 V on the circuit before the change, so that case is listed in
signoff/pending.

### Long standby

With EN low, the loop's hold and reference nodes, the detector and reference
collectors and the buffer's sense node are held only by leakage. standby_a
powers up with EN low and follows them for 100 ms, with gmin cut to 1e-15 S so
that the junctions' own leakage moves them, and restart_a enables from the
operating point of that standby, which only solves hot
(`signoff sim $S standby_a --corner tt --at temp=125,-40`, then
`signoff sim $S restart_a startup_a` with `--corner tt --at temp=125`, with
`--corner slow_hot`, and with `--corner fast_cold --at temp=125 --at vdd=2.75`).

| Node | power-up | 125 C, 100 ms | -40 C, 100 ms |
|---|---|---|---|
| hold, reference | under 0.2 V | 16 mV | 4 mV, 0.15 V |
| collector_detector, collector_reference | under 0.1 V | 39 mV | 7 mV, 94 mV |
| sense | 2.40 to 2.45 V | 0.09 V (0.69 V at 10 ms) | 2.37 V |

At power-up the sense node follows VDD through its 1 pF loop capacitor, and at
-40 C it has fallen by only 74 mV after 100 ms, so a cold standby leaves every
node near its power-up level, where startup_a and startup_b begin. Hot, sense
leaks down to 0.09 V within 100 ms, so the tail loop's driver starts fully on.
From that point restart_a settles in 4.66 us with VCE at most 1.104 V at tt and
125 C, 5.07 us and 1.126 V at slow_hot, and 4.25 us and 1.087 V at fast_cold
with 125 C and 2.75 V. startup_a gives 4.63 us, 5.03 us and 4.24 us with the
same VCE, so a long hot standby costs at most 40 ns of settling.

### Supply slew

supply_step_a and supply_step_b start oscillating from the presets of steady_a and
steady_b at 2.25 V. VDD rises to 2.75 V at 0.5 us over the rise time `trise`, holds
for 0.7 us, falls back over the same time and holds for 0.5 us. The levels are
fixed, so the corner's own supply is not used, and signoff refuses such a deck
over corners of different supplies. Each such corner therefore runs alone. The VCE and lv maxima are taken
from 0.5 us on. The slew is 0.5 V over `trise`.

These runs are of commit b47d9e6.

| Command | trise (V/us) | VCE (A, B) | lv (A, B) |
|---|---|---|---|
| `signoff sim $S supply_step_a supply_step_b --corner slow_cold --at trise=10n,30n,100n,300n` | 10 ns (50) | **1.683 V, 1.683 V** | 1.005 V, 1.006 V |
| | 30 ns (16.7) | **1.607 V, 1.597 V** | 1.005 V, 1.006 V |
| | 100 ns (5) | 1.488 V, 1.482 V | 1.005 V, 1.006 V |
| | 300 ns (1.67) | 1.420 V, 1.414 V | 1.005 V, 1.006 V |
| `signoff sim $S supply_step_a supply_step_b --corner fast_cold_wcs,fast_cold --at trise=100n,300n` | 100 ns (5) | fast_cold_wcs 1.443 V, 1.468 V. fast_cold 1.381 V, 1.386 V | 1.226 V, 1.227 V |
| | 300 ns (1.67) | fast_cold_wcs 1.399 V, 1.408 V. fast_cold 1.379 V, 1.387 V | 1.226 V, 1.227 V |
| `signoff sim $S supply_step_a supply_step_b --corner tt --at trise=100n,300n` | 100 ns (5) | 1.318 V, 1.358 V | 1.113 V, 1.115 V |
| | 300 ns (1.67) | 1.312 V, 1.322 V | 1.113 V, 1.115 V |
| `signoff sim $S supply_step_a supply_step_b --corner slow_hot,slow_cold_bcs,fast_hot_low,slow_hot_bcs --at trise=100n,300n` | 100 ns (5) | 1.372 V, 1.375 V (slow_cold_bcs) | 1.004 V, 1.007 V |
| | 300 ns (1.67) | 1.372 V, 1.377 V (slow_cold_bcs) | 1.004 V, 1.007 V |

The decks take 100 points a cycle. With the earlier buffer (working tree of
2026-12-24 before commit 412a9dd), twice as many moved the VCE maxima by 10 mV at
most: 1.659 V against 1.649 V at slow_cold and 10 ns
(`signoff sim $S supply_step_a --corner slow_cold --at trise=10n,100n --at tstep=50p`),
and 1.511 V against 1.513 V at fast_cold_wcs and 100 ns
(`signoff sim $S supply_step_b --corner fast_cold_wcs --at trise=100n,300n --at tstep=16.4p`).
`make conditions` repeats both on the current buffer.

On steps of 100 ns and shorter the highest VCE is the preamplifier pair (pre_n to
pre_tail) within 10 ns of the rising edge. A slew of 5 V/us (0.5 V in 100 ns)
kept every device within its limit at all eight corners, with 12 mV to spare at
slow_cold on a nominal run, and 16.7 V/us fails there by 107 mV. The README
states 1.5 V/us, under the 1.67 V/us of a 300 ns step, which leaves 80 mV.

### Bank codes

margin_a (with fund_a) and margin_b against the codes, worst over the four
sign-off corners. margin_a's worst is at fast_cold for every pair. Range A needs at
least 3 and range B at least 2.

| CA | CB | margin_a | fund_a | margin_b |
|---|---|---|---|---|
| 0 | 0 | 0.86 | 382 ohm | 1.88 (fast_cold) |
| 0 | 5 | 1.74 | 374 ohm | 2.19 (fast_cold) |
| 0 | 10 | 2.55 | 364 ohm | 2.43 (fast_cold) |
| 0 | 15 | 3.27 | 354 ohm | 2.45 (slow_hot) |
| 5 | 0 | 1.14 | 427 ohm | 2.17 (fast_cold) |
| 5 | 5 | 2.19 | 419 ohm | 2.48 (fast_cold) |
| 5 | 6 | | | 2.53 (fast_cold) |
| 5 | 10 | 3.13 | 409 ohm | 2.47 (slow_hot) |
| 5 | 15 | 3.94 | 400 ohm | 2.36 (slow_hot) |
| 9 | 15 | 4.39 | 432 ohm | |
| 10 | 0 | 1.41 | 464 ohm | 2.40 (fast_cold) |
| 10 | 5 | 2.60 | 457 ohm | 2.47 (slow_hot) |
| 10 | 10 | 3.64 | 448 ohm | 2.35 (slow_hot) |
| 10 | 15 | 4.50 | 439 ohm | 2.22 (slow_hot) |
| 15 | 0 | 1.65 | 491 ohm | 2.44 (slow_hot) |
| 15 | 5 | 2.97 | 486 ohm | 2.35 (slow_hot) |
| 15 | 10 | 4.08 | 478 ohm | 2.22 (slow_hot) |
| 15 | 15 | 4.95 | 470 ohm | 2.08 (slow_hot) |

The sixteen pairs come from
`signoff sim $S margin_a margin_b --corner tt,slow_hot,slow_cold,fast_cold --at ca=0,5,10,15 --at cb=0,5,10,15`,
the benches' own codes from `signoff sim $S margin_a --corner tt,slow_hot,slow_cold,fast_cold --at ca=9 --at cb=15`
and `signoff sim $S margin_b --corner tt,slow_hot,slow_cold,fast_cold --at ca=5 --at cb=6`. The last two
equal the runs without `--at` to the digit, so the codes reach the decks.

In range A the margin grows with both codes, because more load capacitance on
XI and XO raises the Pierce stage's negative resistance at 100 MHz, and CB on XO
counts for more than CA. Of the codes run, range A holds its margin of 3 at every
corner with CB at 10 and CA at 5 or more, or with CB at 15, and with no other
pair. In range B the margin is lowest at codes 0 and 0 (1.88 at fast_cold, the
only pair under 2) and at 15 and 15 (2.08 at slow_hot). The issue gave 1.58 and
2.33 for these two pairs at slow_hot, and this tree gives 2.08 and 2.52 there.

# Operating conditions

These runs find what the macro accepts beyond its nominal inputs: the
reference current at IREF, the slew of the supply, and the bank codes. The core's
start-up current, the loop's reference and the buffer's currents are all mirrored
from IREF, so the output swing and the device voltages follow it. A fast rise of
VDD lifts the preamplifier's collectors before its tail settles, and the banks
load XI and XO, so the start-up margin depends on the codes.

`make conditions` repeats every run below outside CI, two cores at a time. The
benches come from `benches/conditions.toml`, which includes
`benches/crossings.toml` (and so `signoff/kusxo.toml` with every sign-off limit
and the four crossing corners of doc/crossings.md). It adds supply_step_a and
supply_step_b. The reference current is the parameter `iref` of
`benches/macro.inc` (20 uA by default), so `--at iref=18u` moves it.

## Results

The figures come from the working tree of 2026-12-24. The core is its merged
extraction from `make layout`, and the bias, loop and buffer are schematics, as in
sign-off. Every command below also takes `-j 2` and an `--out` folder under
`build/conditions`, and `$S` stands for `benches/conditions.toml`. The sign-off
corners are tt, slow_hot, slow_cold and fast_cold, and the crossing corners are
fast_hot_low, slow_hot_bcs, slow_cold_bcs and fast_cold_wcs.

### Reference current

margin_a, margin_b, startup_a and startup_b ran at all eight corners at each
current. The figures are the worst over the corners, with the corner in brackets.

| Command | IREF | margin_a, fund_a | margin_b | Start-up VCE, lv, settle |
|---|---|---|---|---|
| `signoff sim $S margin_a margin_b startup_a startup_b --corner tt,slow_hot,slow_cold,fast_cold,fast_hot_low,slow_hot_bcs,slow_cold_bcs,fast_cold_wcs --at iref=16u` | 16 uA | 4.84 (fast_cold), 460 ohm. margin_a did not run at fast_hot_low (operating point failed) | 2.37 (slow_hot) | 1.22 V (fast_cold_wcs), 1.225 V, 5.56 us |
| same, `--at iref=18u` | 18 uA | 4.61 (fast_cold), 446 ohm | 2.47 (slow_hot) | 1.25 V (fast_cold_wcs), 1.225 V, 5.56 us. startup_a did not run at tt (standby operating point failed) |
| same, `--at iref=20u` | 20 uA | 4.39 (fast_cold), 432 ohm | 2.53 (fast_cold) | 1.29 V (fast_cold_wcs), 1.225 V, 5.55 us |
| same, `--at iref=22u` | 22 uA | 4.19 (fast_cold), 418 ohm | 2.48 (fast_cold) | 1.33 V (fast_cold_wcs), 1.225 V, 5.55 us |
| same, `--at iref=24u` | 24 uA | 4.00 (fast_cold), 406 ohm | 2.43 (fast_cold) | 1.38 V (fast_cold_wcs), 1.225 V, 5.55 us. startup_b stopped at slow_hot_bcs ("Timestep too small" in the loop's detector npn, 0.39 us after enable) |
| `signoff sim $S startup_a --corner tt --at iref=17.5u,17.9u,18.1u,18.5u` | 17.5 to 18.5 uA | | | 1.08 V, 1.11 V, 4.78 us, every standby point solved |

The standby operating point of startup_a at tt failed at exactly 18 uA and solved
at 17.5, 17.9, 18.1 and 18.5 uA, so we take it for a convergence failure of that
one point. It still counts as a run that gave no value.

steady_a and steady_b ran at 18 and 22 uA. The limits are 0.6 to 0.9 V for the
swing, 1.5 V for VCE and 1.32 V for the lv pairs.

| Command | Swing (A, B) | VCE (A, B) | lv | Duty, idd_b |
|---|---|---|---|---|
| `signoff sim $S steady_a steady_b --corner tt,slow_hot,slow_cold,fast_cold --at iref=18u` | 0.633 to 0.700 V, 0.638 to 0.711 V | 1.34 V, 1.35 V (slow_cold) | 1.223 V | 49.99 to 51.66%, 5.67 mA |
| `signoff sim $S steady_a steady_b --corner fast_hot_low,slow_hot_bcs,slow_cold_bcs,fast_cold_wcs --at iref=18u` | **0.546 V, 0.553 V (slow_cold_bcs)**, also 0.573 V (A, slow_hot_bcs) and 0.5999 V (A, fast_hot_low) | 1.41 V, 1.44 V (fast_cold_wcs) | 1.227 V | 49.99 to 51.31% |
| `signoff sim $S steady_a steady_b --corner tt,slow_hot,slow_cold,fast_cold --at iref=22u` | 0.757 to 0.846 V, 0.759 to 0.859 V | 1.43 V, 1.45 V (slow_cold) | 1.224 V | 50.00 to 52.43%, 7.17 mA |
| `signoff sim $S steady_a steady_b --corner fast_hot_low,slow_hot_bcs,slow_cold_bcs,fast_cold_wcs --at iref=22u` | **0.922 V, 0.929 V (fast_cold_wcs)** | **1.519 V, 1.533 V (fast_cold_wcs)** | 1.227 V | 50.01 to 52.22% |

At the sign-off corners every row holds from 18 to 22 uA. At the crossing corners
it does not. The output swing follows the buffer's flat reference, which is the
mirrored IREF in a 12.5 kOhm rppd and sets every tail over its rsil, so it scales
with IREF and with the rppd corner. At 20 uA it already sat at
0.603 V (slow_cold_bcs) and 0.852 V (fast_cold_wcs). At 22 uA and fast_cold_wcs the
larger swing also lifts the output pair (XQ4a and XQ4b, out_p_c to out_tail) to
1.515 V while oscillating (A) and 1.527 V at the EN fall (B). The figures in the
table also hold the first nanoseconds after the presets. The macro therefore
does not yet accept plus or minus 10% on IREF at the crossing corners.

### Supply slew

supply_step_a and supply_step_b start oscillating from the presets of steady_a and
steady_b at 2.25 V. VDD rises to 2.75 V at 0.5 us over the rise time `trise`, holds
for 0.7 us, falls back over the same time and holds for 0.5 us. The levels are
fixed, so the corner's own supply is not used, and signoff refuses such a deck
over corners of different supplies. Each such corner therefore runs alone. The VCE and lv maxima are taken
from 0.5 us on. The slew is 0.5 V over `trise`.

| Command | trise (V/us) | VCE (A, B) | lv (A, B) |
|---|---|---|---|
| `signoff sim $S supply_step_a supply_step_b --corner slow_cold --at trise=10n,30n,100n,300n,1u` | 10 ns (50) | **1.659 V, 1.660 V** | 1.005 V, 1.006 V |
| | 30 ns (16.7) | **1.591 V, 1.582 V** | 1.005 V, 1.006 V |
| | 100 ns (5) | 1.498 V, 1.491 V | 1.005 V, 1.006 V |
| | 300 ns (1.67) | 1.427 V, 1.440 V | 1.005 V, 1.006 V |
| | 1 us (0.5) | 1.428 V, 1.438 V | 1.005 V, 1.006 V |
| `signoff sim $S supply_step_a supply_step_b --corner fast_cold_wcs,fast_cold --at trise=100n,300n,1u` | 100 ns (5) | fast_cold_wcs 1.485 V, **1.511 V**. fast_cold 1.340 V, 1.382 V | 1.226 V, 1.227 V |
| | 300 ns (1.67) | fast_cold_wcs 1.457 V, 1.467 V. fast_cold 1.341 V, 1.347 V | 1.226 V, 1.227 V |
| | 1 us (0.5) | fast_cold_wcs 1.458 V, 1.466 V. fast_cold 1.342 V, 1.350 V | 1.226 V, 1.227 V |
| `signoff sim $S supply_step_a supply_step_b --corner tt --at trise=300n` | 300 ns (1.67) | 1.318 V, 1.327 V | 1.113 V, 1.115 V |
| same, `--corner slow_hot` | 300 ns (1.67) | 1.263 V, 1.272 V | 1.004 V, 1.007 V |
| same, `--corner slow_cold_bcs` | 300 ns (1.67) | 1.317 V, 1.320 V | 1.001 V, 1.002 V |
| same, `--corner fast_hot_low` | 300 ns (1.67) | 1.175 V, 1.179 V | 1.001 V, 1.003 V |
| same, `--corner slow_hot_bcs` | 300 ns (1.67) | 1.155 V, 1.162 V | 1.001 V, 1.003 V |

The decks take 100 points a cycle. Twice as many moved the VCE maxima by
10 mV at most:

| Command | VCE at 100 points a cycle | VCE at 200 |
|---|---|---|
| `signoff sim $S supply_step_a --corner slow_cold --at trise=10n,100n --at tstep=50p` | 1.659 V, 1.498 V | 1.649 V, 1.498 V |
| `signoff sim $S supply_step_b --corner fast_cold_wcs --at trise=100n,300n --at tstep=16.4p` | 1.511 V, 1.467 V | 1.513 V, 1.469 V |

On steps of 100 ns and shorter the highest VCE is the preamplifier pair (pre_n to
pre_tail) within 10 ns of the rising edge. From 300 ns on the figures equal those
of a 1 us step within 2 mV, and the output pair at the 2.75 V plateau sets most of
them. The largest slew that keeps every
device within its limit at all eight corners is 1.67 V/us (0.5 V in 300 ns), and
5 V/us fails by 11 mV at fast_cold_wcs in range B.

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

# Crossing runs

The sign-off corners move every device the same way. Slow MOS devices come with
the worst-case resistor, capacitor and HBT models at the low supply, hot and
cold, and fast MOS devices come with the best-case ones, cold at the high supply.
The crossing runs below break those pairings. Fast devices are run hot at the low
supply, and the passives and the npn13G2 are set against the MOS corner. Slow and
cold at the low supply is the slow_cold corner itself, so it is not repeated.

`make crossings` runs them outside CI on two cores. The benches come from
`benches/crossings.toml`, which includes `signoff/kusxo.toml`, so every row is
judged against its sign-off limit. It adds the crossing corners below and the
amplitude loop's block benches (loop_step, loop_closed). `--at` sets only the
supply, the temperature and deck parameters, so the passive corners need their
own `[[corner]]` entries. The loop benches run a second time with
`--at range_b=1` for the SAW frequency.

| Case | MOS | VDD | Temperature | res, cap, hbt | Control pins |
|---|---|---|---|---|---|
| fast_hot_low | ff | 2.25 V | 125 C | bcs | 1.08 V |
| slow_hot_bcs | ss | 2.25 V | 125 C | bcs | 1.08 V |
| slow_cold_bcs | ss | 2.25 V | -40 C | bcs | 1.08 V |
| fast_cold_wcs | ff | 2.75 V | -40 C | wcs | 1.32 V |
| fast_cold at 125 C | ff | 2.75 V | 125 C | bcs | 1.32 V |

## Results

The figures come from `make crossings` on 24 December 2026, run in a clean export
of commit 31b0aad. The core is its merged extraction and the other blocks are
schematics, as in sign-off. Every command below also takes `-j 2` and an
`--out` folder under `build/crossings`. Every sign-off row held at every case,
and the loop benches judge no row.

| Command | Figures |
|---|---|
| `signoff sim benches/crossings.toml margin_a margin_b startup_a startup_b buffer_a buffer_b loop_step loop_closed steady_a steady_b --corner fast_hot_low` | margin_a 5.39, r_fund_ohm 494, margin_b 2.42. settle_us 4.25 (A) and 4.29 (B). Start-up vce_max_v 0.40 at the standby point, 0.92 (A) and 0.90 (B) through enable, lv_max_v 1.00. duty_pct 49.1 to 51.0 (A) and 49.9 to 51.7 (B), 20 samples. freq_error_ppm 637 (A) and 718 (B). swing_v 0.662 to 0.666 (A) and 0.670 to 0.671 (B). Oscillating vce_max_v 1.15 (A) and 1.29 (B), lv_max_v 1.00. idd_ma 4.34 (A) and 4.35 (B). loop_step throttle 2.30, 40.0 and 100 uA at 100, 200 and 300 mV. loop_closed throttle 16.8 and 19.6 uA, settling 0.52 and 0.40 us |
| `signoff sim benches/crossings.toml loop_step loop_closed --corner fast_hot_low --at range_b=1` | loop_step throttle 2.35, 41.5 and 100 uA. loop_closed throttle 11.5 and 16.9 uA, settling 0.99 and 0.55 us |
| `signoff sim benches/crossings.toml margin_a margin_b startup_a startup_b buffer_a buffer_b loop_step loop_closed steady_a steady_b --corner slow_hot_bcs` | margin_a 5.42, r_fund_ohm 495, margin_b 2.40. settle_us 4.10 (A) and 4.12 (B). Start-up vce_max_v 0.34 at the standby point, 0.91 (A) and 0.89 (B) through enable, lv_max_v 1.00. duty_pct 49.1 to 51.0 (A) and 49.9 to 51.7 (B). freq_error_ppm 84 (A) and -52 (B). swing_v 0.633 to 0.638 (A) and 0.641 to 0.644 (B). Oscillating vce_max_v 1.13 (A) and 1.25 (B), lv_max_v 1.01. idd_ma 4.29 (A) and 4.90 (B). loop_step throttle 2.49, 40.3 and 100 uA. loop_closed throttle 16.9 and 19.7 uA, settling 0.53 and 0.41 us |
| `signoff sim benches/crossings.toml loop_step loop_closed --corner slow_hot_bcs --at range_b=1` | loop_step throttle 2.55, 41.7 and 100 uA. loop_closed throttle 11.8 and 17.1 uA, settling 0.98 and 0.58 us |
| `signoff sim benches/crossings.toml margin_a margin_b startup_a startup_b buffer_a buffer_b loop_step loop_closed steady_a steady_b --corner slow_cold_bcs` | margin_a 4.56, r_fund_ohm 442, margin_b 2.48. settle_us 4.38 (A and B). Start-up vce_max_v 0.00 at the standby point, 1.17 (A) and 1.14 (B) through enable, lv_max_v 1.00. duty_pct 49.5 to 50.5 (A) and 50.3 to 51.3 (B). freq_error_ppm -240 (A) and -183 (B). swing_v 0.603 to 0.606 (A) and 0.606 to 0.613 (B). Oscillating vce_max_v 1.32 (A) and 1.29 (B), lv_max_v 1.00. idd_ma 4.32 (A) and 5.45 (B). loop_step throttle 0.85, 83.0 and 100 uA. loop_closed throttle 22.9 and 24.4 uA, settling 0.58 and 0.46 us |
| `signoff sim benches/crossings.toml loop_step loop_closed --corner slow_cold_bcs --at range_b=1` | loop_step throttle 0.90, 86.2 and 100 uA. loop_closed throttle 23.4 and 28.0 uA, settling 0.65 and 0.56 us |
| `signoff sim benches/crossings.toml margin_a margin_b startup_a startup_b buffer_a buffer_b loop_step loop_closed steady_a steady_b --corner fast_cold_wcs` | margin_a 5.83, r_fund_ohm 465, margin_b 2.67. settle_us 5.54 (A and B). Start-up vce_max_v 0.58 at the standby point, 1.29 (A) and 1.24 (B) through enable, lv_max_v 1.225. duty_pct 49.5 to 50.5 (A) and 50.1 to 51.0 (B). freq_error_ppm 628 (A) and -153 (B). swing_v 0.841 to 0.843 (A) and 0.844 to 0.852 (B). Oscillating vce_max_v 1.47 (A and B), lv_max_v 1.23. idd_ma 4.92 (A) and 6.27 (B). loop_step throttle 0.00, 36.3 and 100 uA. loop_closed throttle 18.5 and 20.4 uA, settling 0.55 and 0.41 us |
| `signoff sim benches/crossings.toml loop_step loop_closed --corner fast_cold_wcs --at range_b=1` | loop_step throttle 0.00, 37.6 and 100 uA. loop_closed throttle 11.2 and 16.7 uA, settling 1.42 and 0.79 us |
| `signoff sim benches/crossings.toml startup_a startup_b --corner fast_cold --at temp=125` | settle_us 4.25 (A) and 4.29 (B). vce_max_v 0.41 at the standby point, 0.95 (A) and 0.94 (B) through enable. lv_max_v 1.22 |

The loop_closed figures are the throttle current and its settling time after the
drive steps on at 1 us and after it grows by 40% at 3 us.

The last row is the standby check for a long EN-low period. The standby point at
full supply, fast and hot, keeps every npn13G2 at or under 0.41 V.

## Operating range

Both supply ends occur at every temperature, while the sign-off corners pair the
low supply with slow devices and the high supply with fast, cold ones. `make
range` runs the closed-loop balance at the other ends, with the corners of
`benches/range.toml` below. Off the sign-off corners the balance decks need their
own presets, so each of these corners sets the motional current at its balance
(`i0_a`, `i0_b`), the column of pin and loop presets it starts from (`column`),
and holds twice as long as sign-off (6 us a level in range A, 1 us and 3 us in
range B). The mirror's gates start one source-gate drop under the supply at
every corner, sign-off included. The buffer is replaced by its load, as in
sign-off.

| Corner | MOS | VDD | Temperature | res, cap, hbt | Presets |
|---|---|---|---|---|---|
| slow_hot_high | ss | 2.75 V | 125 C | wcs | hot |
| fast_hot_high | ff | 2.75 V | 125 C | bcs | hot |
| slow_cold_high | ss | 2.75 V | -40 C | wcs | cold |
| fast_cold_low | ff | 2.25 V | -40 C | bcs | fast |
| tt_cold | tt | 2.5 V | -40 C | typical | cold |
| tt_hot | tt | 2.5 V | 125 C | typical | hot |
| tt_low | tt | 2.25 V | 27 C | typical | typical |
| tt_high | tt | 2.75 V | 27 C | typical | typical |

The figures come from
`signoff sim benches/range.toml balance_a_range balance_b_range --corner slow_hot_high,fast_hot_high,slow_cold_high,fast_cold_low,tt_cold,tt_hot,tt_low,tt_high -j 2`
on commit 37675a1. Every run converged and the balance was bracketed. VCE is the
highest npn13G2 collector-emitter voltage of the core and the loop at the
balance, against the specification's 1.5 V.

| Corner | Balance (A) | VCE (A) | Balance (B) | VCE (B) |
|---|---|---|---|---|
| slow_hot_high | 2.600 mA | 0.809 V | 8.197 mA | 1.092 V |
| fast_hot_high | 2.037 mA | 0.745 V | 7.080 mA | 0.862 V |
| slow_cold_high | 2.268 mA | 0.898 V | 7.512 mA | 1.046 V |
| fast_cold_low | 1.642 mA | 0.877 V | 6.191 mA | 0.963 V |
| tt_cold | 1.969 mA | 0.887 V | 6.765 mA | 0.990 V |
| tt_hot | 2.244 mA | 0.735 V | 8.012 mA | 0.959 V |
| tt_low | 2.071 mA | 0.827 V | 7.032 mA | 0.968 V |
| tt_high | 2.127 mA | 0.829 V | 7.307 mA | 0.975 V |

Over the last 1 us of each range A level the port resistance moved by at most
0.36 ohm (fast_hot_high, lower level). Range B's lower level still drifts by up
to 1.2 ohm over its last 0.6 us, from the slow tail of the bias filter. Because
range B's resistance changes by only about 3 ohm a mA near the balance, its
balance figures carry a few percent of that drift, while VCE moves by far less.
The first tries used the sign-off holds and the presets of the nearest sign-off
column. They stopped with no bracket at 10 of 16 cases, because the mirror's
gates started at a fixed level and needed microseconds to reach a different
supply, and because the presets of the hot and cold columns belong to one MOS
corner each (doc/failures.md, balance benches off the corners).

The envelope model ran at the same corners on commit 2c10362
(`signoff sim benches/range.toml model_a model_b --corner slow_hot_high,fast_hot_high,slow_cold_high,fast_cold_low,tt_cold,tt_hot,tt_low,tt_high -j 8 --samples 0`),
and all 16 runs converged. The phase margin is the amplitude loop's, against
the specification's 45 deg, and the agreement is the model's amplitude against
the transistors' own balance, against 15%. Pushing (2.25 to 2.75 V) and the
spread of the pulling over -40 C, the corner and 125 C come from each
condition's own balance, against the specification's 2 and 3 ppm. At the two
hot high-supply corners, some small runs stop in the Sparse solver at one
operating point or another, and the model then runs them part by part with the
first solver setting that solves each part (doc/failures.md, small runs at
125 C). The same two corners, run again on commit 6f40fae with the part-by-part
retries, gave the same figures to every printed digit. On dfe1873, before the
conditions' own balances and the retries, three of these runs had stopped.

Since cfd6acb each condition runs one level row instead of a grid
(doc/failures.md, CI time). Range A ran again on that commit at the same eight
corners (`signoff sim benches/range.toml model_a --corner slow_hot_high,fast_hot_high,slow_cold_high,fast_cold_low,tt_cold,tt_hot,tt_low,tt_high -j 6 --samples 0`),
and all eight converged, none with a second row. The range A columns below are
from that run. Range B has no conditions, and at the four sign-off corners its
figures did not change in any printed digit (dev run on code whose range B
path is that of cfd6acb), so its columns stay those of 2c10362.

| Corner | Phase margin (A) | Agreement (A) | Pushing (A) | Spread over temperature (A) | Phase margin (B) | Agreement (B) |
|---|---|---|---|---|---|---|
| slow_hot_high | 106.9 deg | 0.35% | 0.0183 ppm | 0.210 ppm | 130.9 deg | 5.82% |
| fast_hot_high | 75.2 deg | 0.47% | 0.0201 ppm | 0.241 ppm | 117.6 deg | 2.29% |
| slow_cold_high | 77.1 deg | 0.97% | 0.0225 ppm | 0.202 ppm | 107.5 deg | 4.31% |
| fast_cold_low | 52.4 deg | 0.34% | 0.0290 ppm | 0.235 ppm | 90.0 deg | 0.89% |
| tt_cold | 66.1 deg | 0.56% | 0.0243 ppm | 0.223 ppm | 98.3 deg | 2.37% |
| tt_hot | 92.7 deg | 0.74% | 0.0183 ppm | 0.221 ppm | 129.1 deg | 4.15% |
| tt_low | 75.1 deg | 0.77% | 0.0207 ppm | 0.219 ppm | 112.0 deg | 3.20% |
| tt_high | 73.1 deg | 0.80% | 0.0216 ppm | 0.226 ppm | 107.5 deg | 2.99% |

Range A's lowest phase margin, 52.4 deg at fast_cold_low, is where the core's
gain is highest, as at the sign-off corner fast_cold.


## Where the margins are thin

The swing and VCE paragraphs below are of commit 31b0aad, whose buffer took its
swing from IREF through an rppd. Since commit b47d9e6 a band-gap on the buffer
sets it, and
`signoff sim benches/crossings.toml buffer_a buffer_b steady_a steady_b --corner fast_hot_low,slow_hot_bcs,slow_cold_bcs,fast_cold_wcs`
on commit 44a4825 gave a swing of 0.697 to 0.774 V, an oscillating VCE of at
most 1.42 V (fast_cold_wcs, range B) and a duty of 49.2 to 51.6% over the 20
mismatch samples of each corner. The other figures of the table were not rerun.

The output swing follows the resistor corner more than the MOS corner. With the
best-case resistors at slow_cold_bcs, range A swings 0.603 V, just over the
0.6 V floor, and with the worst-case ones at fast_cold_wcs, range B swings
0.852 V against the 0.9 V ceiling. At fast_cold and slow_cold, run from the same
export, the swing stays between 0.695 and 0.748 V.

The same wcs resistors raise the oscillating VCE at fast_cold_wcs to 1.47 V in
both ranges, against 1.35 V at fast_cold, which leaves 26 mV to the 1.5 V limit.
The swing rows and the steady VCE rows are judged on one nominal run, so a
mismatch draw can cross either bar at these cases.

The transient frequency error is highest at fast_hot_low, 718 ppm in range B
against the 1000 ppm bar.

# Crossing runs

The sign-off corners pair slow with hot and cold, and fast with cold at the
highest supply. The runs below cross the fast process with 125 C, which no
corner covers, and are made outside CI with `signoff sim`, schematic view.

| Command | Figures |
|---|---|
| `signoff sim signoff/kusxo.toml startup_a startup_b --corner fast_cold --at temp=125` (ff, 2.75 V, 125 C) | settle_us 4.25 (A) and 4.29 (B); vce_max_v 0.41 at the standby point and 0.99 (A), 1.03 (B) through enable; lv_max_v 1.22 |
| `signoff sim signoff/kusxo.toml margin_a margin_b startup_a startup_b --corner fast_cold --at temp=125 --at vdd=2.25` (ff, 2.25 V, 125 C) | margin_a 5.38, r_fund_ohm 494, margin_b 2.42; settle_us 4.25 and 4.29; vce_max_v 0.94 and 1.00; lv_max_v 1.22 |
| `signoff sim signoff/kusxo.toml buffer_a buffer_b --corner fast_cold --at temp=125 --at vdd=2.25` (20 samples) | duty_pct 49.4 to 51.0 (A), 51.9 to 53.1 (B) |

The first row is the standby check for a long EN-low period: the standby
operating point at full supply, fast and hot, keeps every npn13G2 at or under
0.41 V.

Not run yet: passives against transistors (resistor and capacitor corners
opposite to the MOS corner), and the loop and steady benches at these crossings.

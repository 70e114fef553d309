# kusxo datasheet

kusxo is a resonator oscillator macro for IHP SG13G2. One npn13G2 Pierce stage
drives a 100 MHz third-overtone crystal (range A) or a 304 MHz SAW resonator
(range B), with binary cap_cmim load banks on both pins. An amplitude loop starts
the core at its full current and throttles it once the swing at XO reaches about
0.2 V, and a differential ECL-style buffer delivers the clock. The macro contains
no logic. RANGE and EN are static pins from the chip's 1.2 V logic, and the load
codes may change while the macro oscillates.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 2.25 to 2.75 V | the only supply |
| XI | analog | mean 0.65 V (A), 0.70 V (B) oscillating, tt | resonator, core base, CA bank |
| XO | analog | mean 0.66 V (A), 0.76 V (B) oscillating, tt | resonator, core collector, CB bank, trap coil in range A |
| IREF | input | 20 uA into the pin | reference current |
| EN | input | 1.2 V logic | low while VDD rises; high enables the macro once VDD is within 2.25 to 2.75 V |
| RANGE | input | 1.2 V logic | low selects range A, high range B |
| CA<3:0>, CB<3:0> | input | 1.2 V logic | binary load codes, 0.49 pF LSB |
| OUTP, OUTN | output | high about VDD - 0.85 V | differential clock, 0.3 pF each |

## Operating conditions

| Quantity | Range |
|---|---|
| VDD | 2.25 to 2.75 V, slewing by at most 1.5 V/us |
| Temperature | -40 to 125 C |
| IREF | 20 uA, 18 to 22 uA at the sign-off corners (see below) |
| Control pins | 1.2 V logic, 1.08 to 1.32 V, RANGE static while EN is high, EN low until VDD has reached 2.25 V |
| Output load | 0.3 pF on each of OUTP and OUTN |
| Range A resonator | crystal, R1 18.3 ohm, L1 2.1 mH, C1 1.2 fF, C0 3.5 pF, with its 33.4 MHz fundamental (9 C1, R1/9) |
| Range A board | trap coil 0.47 uH (Q 40) through 1 nF on XO |
| Range B resonator | SAW, R1 10.9 ohm, L1 90.6 uH, C1 3.0 fF, C0 4.0 pF |
| Both ranges | 0.5 pF between the pins and 2 pF from each pin to ground |

Power-up with EN already high fails the 1.5 V limit on the buffer's
preamplifier pair at the cold corners.

The sign-off corners are tt (2.5 V, 27 C), slow_hot (ss, 2.25 V, 125 C),
slow_cold (ss, 2.25 V, -40 C) and fast_cold (ff, 2.75 V, -40 C), with the
passives and the npn at their matching corners. The crossing corners of
doc/crossings.md pair the MOS corners with the opposite passive corners.

IREF sets the core's start-up current, the loop's reference and the buffer's
bias currents. The buffer's swing, common drops and input level come from a
band-gap on the buffer, so they follow neither IREF nor the resistor corner.
At 18 and 22 uA the margin, start-up and steady rows held at all eight corners
on commit b47d9e6, before the changes to the bank and the band-gap: the swing
stayed between 0.688 and 0.779 V and the largest VCE was 1.43 V
(doc/conditions.md, `make conditions`). The balance and buffer rows
hold at both ends at the four sign-off corners (balance VCE at most 1.103 V,
buffer VCE at most 1.420 V over 20 mismatch draws on commit 2994f16). On the
same commit the steady rows, with their code steps and the re-enable, hold at
both ends at the four sign-off corners (VCE at most 1.491 V). At the crossing
corners at 22 uA they hold except at fast_cold_wcs, where the preamplifier pair
reads 1.5003 V at the first CA step of range B. The envelope model's rows
(loop phase margin, agreement, pushing, jitter and pulling) were run at 20 uA
only. VDD may slew by at most 1.5 V/us: a 0.5 V step in
300 ns kept every device within its limit at all eight corners with 80 mV to
spare, and one in 30 ns took the preamplifier's pair to 1.607 V at slow_cold.

With EN low the macro draws only leakage, and the loop's hold and reference
nodes, the detector and reference collectors and the buffer's sense node are
held by leakage alone. Cold, they stay near their power-up levels for at least
100 ms. At 125 C they drift to within 0.1 V of VSS in about 100 ms, which
leaves the tail loop's driver fully on at the next enable. That start settles
within 40 ns of a start from power-up, with the same peak VCE (1.104 V at tt,
1.126 V at slow_hot), so a standby of any length is safe
(doc/conditions.md, long standby).

## Start-up margin against the codes

The margin is the negative resistance that the motional arm sees at start-up
current, divided by R1. Range A needs at least 3 and range B at least 2. The table
gives the worst over the four sign-off corners (from the same conditions runs).
Range A's worst is always fast_cold, and its resistance at 33.4 MHz stays between
354 and 491 ohm, so the fundamental never starts.

| CA | CB | Range A margin | Range B margin |
|---|---|---|---|
| 0 | 0 | 0.86 | 1.88 |
| 0 | 5 | 1.74 | 2.19 |
| 0 | 10 | 2.55 | 2.43 |
| 0 | 15 | 3.27 | 2.45 |
| 5 | 0 | 1.14 | 2.17 |
| 5 | 5 | 2.19 | 2.48 |
| 5 | 10 | 3.13 | 2.47 |
| 5 | 15 | 3.94 | 2.36 |
| 10 | 0 | 1.41 | 2.40 |
| 10 | 5 | 2.60 | 2.47 |
| 10 | 10 | 3.64 | 2.35 |
| 10 | 15 | 4.50 | 2.22 |
| 15 | 0 | 1.65 | 2.44 |
| 15 | 5 | 2.97 | 2.35 |
| 15 | 10 | 4.08 | 2.22 |
| 15 | 15 | 4.95 | 2.08 |

So range A starts with CB at 15, or with CB at 10 and CA at 5 or more. Range B
starts with every pair run except 0 and 0. The benches use CA 9 and CB 15 in
range A and CA 5 and CB 6 in range B.

## Results

Every figure below comes from the CI run of commit 8cfb7cd on a clean clone
(`.ci/run`), whose spec/values.csv and raw files also made the plots. The
whole-macro benches simulate the core from its extracted layout (capacitance
only) and the bias, loop and buffer from their schematics, so their view is
marked "mixed". signoff prints such rows as met on the schematic, because only
the core is drawn. core_margin_b judges the core alone on an extraction with
resistance. Rows from the envelope model are marked "model". Each figure is the
worst over the four sign-off corners, with the range over the corners in
brackets.

| Row | Figure | Specification | Worst (range) | Corner | View |
|---|---|---|---|---|---|
| margin_b | range B margin at 304 MHz | at least 2 | 2.54 (2.54 to 2.85) | slow_hot | mixed |
| core_margin_b | range B margin of the core alone | at least 2 | 2.57 (2.57 to 2.87) | slow_hot | extracted, RC |
| margin_a | range A margin at 100 MHz | at least 3 | 4.42 (4.42 to 5.92) | fast_cold | mixed |
| fund_a | range A resistance at 33.4 MHz | at least 0 ohm | 433 ohm (433 to 523) | fast_cold | mixed |
| swing_a | output swing, each side, before and after the code steps | 0.6 to 0.9 V | 0.730 to 0.761 V | slow_hot, fast_cold | mixed |
| swing_b | output swing, each side, before and after the code steps | 0.6 to 0.9 V | 0.724 to 0.759 V | slow_cold, fast_cold | mixed |
| duty_a | duty, 20 mismatch samples a corner | 45 to 55% | 49.2 to 50.9% | slow_hot | schematic buffer |
| duty_b | duty, 20 mismatch samples a corner | 45 to 55% | 50.3 to 51.7% | fast_cold | schematic buffer |
| vce_startup_a/b | npn VCE at power-up with EN low, then enable | at most 1.5 V | 1.26 V (A), 1.30 V (B) | fast_cold | mixed |
| vce_steady_a/b | npn VCE oscillating, through the code steps, at disable and at re-enable | at most 1.5 V | 1.42 V (A), 1.46 V (B) | fast_cold, slow_cold | mixed |
| vce_balance_a/b | npn VCE of the core and loop at the closed-loop balance | at most 1.5 V | 0.903 V (A), 1.082 V (B) | slow_cold, slow_hot | mixed |
| vce_loop_a/b | the same, 10 mismatch samples at tt | at most 1.5 V | 0.844 V (A), 0.985 V (B) | tt | mixed |
| vce_buffer_a/b | npn VCE of the buffer on the pin waveforms, 20 mismatch samples a corner | at most 1.5 V | 1.409 V (A), 1.416 V (B) | fast_cold | schematic buffer |
| lv_startup_a/b | sg13_lv terminal pairs at power-up with EN low, then enable | at most 1.32 V | 1.221 V | fast_cold | mixed |
| lv_steady_a/b | sg13_lv terminal pairs oscillating, through the code steps, at disable and at re-enable | at most 1.32 V | 1.224 V | fast_cold | mixed |
| idd_b | range B supply current, loop settled | at most 20 mA | 6.35 mA | tt | mixed |
| settle_a/b | core current within 5% after enable | at most 10 us | 5.33 us (A), 5.32 us (B) | slow_cold | mixed |
| osc_a, osc_b | runs on the wanted mode | within 1000 ppm | -256 to -191 ppm (A), -174 to -159 ppm (B) | fast_cold (A), slow_hot (B) | mixed |
| tail_loop_pm | buffer's tail-replica loop | at least 45 deg | 65.1 deg (65.1 to 70.5) | slow_hot | schematic |
| bandgap_loop_pm | buffer's band-gap loop | at least 45 deg | 93.4 deg (93.4 to 96.3) | slow_cold | schematic |
| loop_pm_a | amplitude loop phase margin, range A | at least 45 deg | 50.5 deg (50.5 to 111.0) | fast_cold | model |
| loop_pm_b | amplitude loop phase margin, range B | at least 45 deg | 88.2 deg (88.2 to 132.0) | fast_cold | model |
| agree_a | model amplitude against the transistors | at most 15% | 0.88% (0.21 to 0.88) | slow_cold | model, mixed |
| agree_b | model amplitude against the transistors | at most 15% | 5.78% (0.69 to 5.78) | slow_hot | model, mixed |
| pushing_a | frequency change from 2.25 to 2.75 V | at most 2 ppm | 0.022 ppm (0.017 to 0.022) | slow_cold | model |
| jitter_a (stretch) | rms jitter, 12 kHz to 20 MHz, estimate | under 0.5 ps | 0.131 ps (0.091 to 0.131) | slow_hot | model |
| pulling_temp_a (stretch) | frequency change from -40 to 125 C | at most 3 ppm | 0.233 ppm (0.199 to 0.233) | fast_cold | model |

The osc rows only check the mode. A transient's zero crossings are no
frequency measure (steady_b moved by 314 ppm between 200 and 800 points a
cycle), which is why the model gives pushing and pulling from the load. The
model takes the load at each supply and temperature end from that condition's
own large-signal balance. At tt, closed-loop pairs of the whole macro give the
same figures within 0.013 ppm (Envelope model, below).

The load codes may change while the macro oscillates. steady_a and steady_b
step each bank from its code to 15, to 0 and back, one bank at a time, and the
VCE, lv and swing rows above cover those steps.

EN may return while the resonator still rings. steady_a and steady_b take EN
low for 0.4 us after the code steps, and the VCE and lv rows cover the
re-enable. The followers' pull-downs are copies of the output pair's tail, so
they come back with it and the followers' shared collector drop is in place
as soon as the outputs swing again.

## Envelope model

`kusxo/model.py` cuts the amplitude loop at THR and simulates the blocks at the
corner that signoff sets. Two runs hold the motional current at two levels for
each of two throttle currents, and give the port resistance, the hold level of
the crest detector and the core current on that grid. These level runs carry only the
buffer's load on the pins (its bias diode and input couplings, in
benches/model_buffer_load.inc), which moved the port resistance by 0.01% (dev
run); the check runs below simulate the whole macro, buffer included. Operating points and AC
runs of the cut loop give the OTA's static transfer and its response, the
detector's pole and the main legs' RC. The balance is where the port resistance
equals -R1 and the loop returns the throttle current it was given. Around it
the resonator's envelope obeys dI/dt = -(R1 + R(I)) I / (2 L1), so the loop gain
has a fast path (the core's gain moves XO's swing at once) and a slow one
through the envelope pole. Each model_a and model_b run then simulates the whole
macro closed, with the motional current held at the model's amplitude divided
by 1.15 and by 0.85, and interpolates the transistors' own balance.

The frequency comes from the port's capacitance C and the resonator's C1 as
f = fs sqrt(1 + C1/C) ("Recent Development of Quartz Oscillators", section 2,
equation 8). At the balance the large-signal reactance gives C. For pushing and
pulling over temperature the model runs one level row, two motional currents
at one throttle current, at the corner and at 2.25 and 2.75 V (at the
corner's temperature) and -40 and 125 C (at the corner's supply). Each row sits
at the corner's balance moved to its condition by fitted slopes and takes its
throttle slopes from the corner's grid, and a condition whose balance lies more
than half a step from its row runs another row around it. Each condition's C comes from the reactance at its own
balance. Pushing is the pulling at 2.75 V less that at 2.25 V, and the spread
over temperature is the largest less the smallest of the pulling at -40 C, the
corner and 125 C, all from rows. `make closed` checks these against the whole
macro, buffer included, held 1.5% either side of each condition's balance for
6 us, with the reactance interpolated where the port resistance is -R1, at the
level runs' 50 points a cycle (tt, dev run of cfd6acb):

| Condition at tt | Motional current, model (mA) | closed loop (mA) | Pulling, model (ppm) | closed loop (ppm) |
|---|---|---|---|---|
| 2.5 V, 27 C | 2.124 | 2.124 | 62.499 | 62.443 |
| 2.25 V | 2.097 | 2.097 | 62.487 | 62.439 |
| 2.75 V | 2.149 | 2.150 | 62.508 | 62.448 |
| -40 C | 2.013 | 2.013 | 62.610 | 62.560 |
| 125 C | 2.285 | 2.287 | 62.388 | 62.325 |
| pushing | | | 0.0212 | 0.0092 |
| spread over temperature | | | 0.2221 | 0.2343 |

The closed loop reads about 0.06 ppm less pulling at every condition, most of
it the preamplifier's bases, which the level runs leave out (doc/failures.md,
buffer left out of the frequency figures); the difference cancels in the
pushing and the spread. The rows closed_pushing_a and closed_pulling_temp_a
allow 0.02 ppm between the two, and read 0.0120 and 0.0122 ppm. With a grid of
two rows at each condition (commit 53190b2) they read 0.0126 and 0.0031 ppm.

The table below comes from the CI run of 8cfb7cd. Start-up time is the growth from the arm's thermal current sqrt(kT/L1) at
the small-signal margin, so it is a lower bound.

| Figure | A tt | A slow_hot | A slow_cold | A fast_cold | B tt | B slow_hot | B slow_cold | B fast_cold |
|---|---|---|---|---|---|---|---|---|
| motional current, model (mA) | 2.123 | 2.565 | 2.265 | 1.759 | 7.342 | 8.076 | 7.376 | 6.524 |
| motional current, transistors (mA) | 2.140 | 2.570 | 2.285 | 1.752 | 7.573 | 8.572 | 7.726 | 6.569 |
| XO swing at the balance (V peak) | 0.210 | 0.235 | 0.208 | 0.191 | 0.250 | 0.261 | 0.241 | 0.235 |
| throttle current (uA) | 42.4 | 37.3 | 39.6 | 47.1 | 70.3 | 46.3 | 59.7 | 91.7 |
| loop gain at low frequency (dB) | 27.1 | 22.8 | 26.9 | 30.2 | 13.3 | 8.3 | 12.7 | 16.6 |
| unity-gain frequency (kHz) | 228 | 102 | 196 | 373 | 113 | 26 | 90 | 221 |
| phase margin (deg) | 73.9 | 111.0 | 79.4 | 50.5 | 109.7 | 132.0 | 112.8 | 88.2 |
| envelope pole (Hz) | 685 | 683 | 666 | 714 | 8278 | 7957 | 8402 | 8370 |
| settling to 2% (us) | 79 | 106 | 83 | 64 | 20 | 28 | 20 | 17 |
| pulling above fs (ppm) | 62.5 | 58.7 | 58.9 | 67.0 | 156.5 | 149.0 | 150.0 | 164.9 |
| pushing, 2.25 to 2.75 V (ppm) | 0.0212 | 0.0166 | 0.0222 | 0.0220 | - | - | - | - |
| spread over temperature (ppm) | 0.222 | 0.199 | 0.202 | 0.233 | - | - | - | - |
| small-signal margin | 5.65 | 5.76 | 5.92 | 4.43 | 2.78 | 2.52 | 2.84 | 2.55 |
| start-up from thermal noise (us) | 703 | 689 | 673 | 948 | 130 | 151 | 127 | 149 |

The settling time is that of the closed loop's response to a step at its
reference. Its slow part is the envelope, so range A settles in tens of
microseconds, while the loop alone with the motional current held settles in
about 2 us. The loop's phase margin is lowest at fast_cold, where the core's
gain is highest. Below the balance, where the core runs at about twice its
current, the held loop has about 50 deg (tt, dev run), which is the ringing that
the balance benches show after each step. In range B at slow_hot the held loop's
gain stays below 1, so it has no crossover.

The jitter estimate feeds the `.noise` of the whole macro at its enabled DC
point, referred to the resonator port, into the phase noise
S_phi(fm) = (S_i(f0 + fm) + S_i(f0 - fm)) / I^2, because above the crystal's
Leeson corner near 0.7 kHz only the additive floor counts. ngspice has no
periodic noise analysis, so the estimate misses cyclostationary noise and
up-converted flicker noise, and it is printed as a stretch figure only. The
buffer's input bias resistors give half to three quarters of the output noise,
and the core npn 4 to 7% (jitter-piece runs at the four corners, dev). The run uses the Sparse solver (KLU off), and it checks that every
rppd and rsil resistor makes noise.

## Plots

Made by `make plots RUN=...` (kusxo/plots.py) from the CI run of commit 8cfb7cd. The
layout plot comes from layout/kusxo_core.py.

![Port resistance against frequency](port_resistance.png)

![Start-up from enable](startup.png)

![Outputs in steady oscillation](outputs.png)

![Envelope loop gain](envelope_loop.png)

![Envelope loop step response](envelope_step.png)

![kusxo_core layout](kusxo_core_layout.png)

## Open items

- At fast_cold, mismatch draws of balance_b can stop in the core's Q1 after the
  step to the upper level (doc/failures.md); CI runs the draws at tt only.
- Range B at fast_cold_wcs with IREF at 22 uA, where the preamplifier pair
  reads 1.5003 V at the first CA step (doc/conditions.md, re-enable while
  ringing).
- The rule script's two rows of the drawn core (LU.b tie distance and metal
  spacing), which signoff cannot run in its analog kind. `make rules` runs them
  in CI, and they read 7.0 um and no violations.

Design review of the kusxo plan
===============================

The plan was read by reviewers who had only the specification and the plan.
They worked concrete cases through it by hand and reported the faults below,
each with its failing case. A second reading of the plan added cases 10 to 13.
The table says how the circuit answers each one and which run covers it. Runs
named "dev" were made with ``signoff sim`` at one corner while designing; the
sign-off runs are the CI's ``signoff run signoff/kusxo.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - The loop's reference follower was biased at XO's DC level, which falls by
       about 0.2 V under oscillation, so at tt in range A it would need a
       negative emitter and cut off.
     - high
     - XO is AC coupled into the detector. Detector and reference followers
       share one rppd-fed level through equal rppd.
     - balance_a, balance_b (throttle current at the balance)
   * - 2
     - Bank switch gates at vddl = 1.32 V sit on the sg13_lv limit, and the RF
       current pulls the on drain a few mV below VSS.
     - high
     - Each gate is fed through an rppd divider of 0.94 (1.24 V at fast_cold,
       1.02 V at the slow corners). Switches are sized at 840 ohm um for
       1.0 V of drive.
     - lv_steady_a/b, lv_startup_a/b, every sg13_lv terminal pair
   * - 3
     - At enable the full mirror current charges XO ahead of XI, so XO runs to
       the mirror's compliance and a clamp would drag the off plates past
       1.32 V.
     - high
     - A pilot leg of a fifth of the mirror input charges XI first, and the
       main legs follow through 135 kOhm into their own gate capacitance
       (about 1.5 us). There is no clamp. A first cut with a 0.5 us RC and a
       50 uA pilot still lifted XO to 1.4 V (Design failures, Core and bias).
     - startup_a/b at every corner (settle, vce_startup, lv_startup)
   * - 4
     - A series resistor is no level shift for an npn that stops conducting,
       and EN low leaves every resistor-loaded collector at VDD.
     - high
     - Every npn whose collector can see VDD sits under an hv NMOS cascode
       whose gate comes from the EN-gated bias current, or under a resistor
       that carries current in every state (the buffer's common loads and the
       followers' shared drop).
     - vce_startup_a/b (ramp with EN low, standby point), vce_steady_a/b
   * - 5
     - Preamplifier loads hung from VDD put the output pair's bases at VDD and
       forward-biased their collectors.
     - high
     - A common rsil above the preamplifier's loads lowers its common mode by
       about 0.4 V. Tail references stay at 0.27 V at tt.
     - swing_a/b, duty_a/b at slow_cold and fast_cold
   * - 6
     - The second harmonic on XO alone moves range B's duty to about 56%.
     - medium
     - The buffer takes XO and XI differentially, both AC coupled. buffer_a/b
       replay the pins' harmonics fitted from a named steady run.
     - duty_a/b, steady_a/b duty_pct
   * - 7
     - A 10 nF trap block needs 8 us to charge, which leaves settle_a at its
       limit, and a bench without the board network hides it.
     - medium
     - A 1 nF block. startup_a and margin_a carry the coil and block.
     - settle_a, fund_a at every corner
   * - 8
     - The loop's authority and target did not match the ranges, and the
       emitter resistance of npn13G2 was taken as under 1 ohm.
     - medium
     - Target 0.2 V peak at XO with the detector's crest error in the offset,
       a throttle that can remove 80% of the mirror input, and the core at
       Nx = 10 (2.9 ohm inside the model).
     - balance_a/b throttle current; model_a/b (not built yet)
   * - 9
     - A 20 us amplitude ramp at 200 points a cycle would need 5 to 10 CPU
       hours in CI.
     - medium
     - balance_a/b hold three amplitudes for 2 us each at 100 points a cycle.
       The CI log prints each bench's CPU time.
     - the CI log and the README
   * - 10
     - With EN low for milliseconds, leakage could lift a cascoded collector
       past 1.5 V, and no bench waits that long.
     - high
     - Cascode gates come from the bias currents, which EN removes, so they
       fall to VSS in standby. startup_a/b solve the standby operating point
       at full supply with EN low and add it to vce_max_v and lv_max_v.
     - vce_startup_a/b, lv_startup_a/b; a fast, hot run at 2.75 V outside CI
   * - 11
     - Range A's margin and fundamental resistance are never measured on the
       extracted core.
     - high
     - The core is drawn (layout/kusxo_core.py), and the layout key of
       kusxo_core in signoff/kusxo.toml makes every whole-macro bench simulate
       the netlist extracted in the same run. A missing GDS or extraction
       fails the run.
     - margin_a, fund_a, margin_b and every other row of signoff/kusxo.toml
   * - 12
     - No cascode gate level lets the output pair work from 2.25 V to 2.75 V.
     - high
     - The output pair is not cascoded. Its off side is held by the
       preamplifier's common drop, and the output pair itself has no common
       drop, because 0.4 V there leaves no room for the pull-down at
       slow_cold (about 0.1 V).
     - vce_steady_a/b, swing_a/b at slow_cold
   * - 13
     - The pin table's high output level (VDD - 1.3 V) disagrees with the
       follower budget by about 0.4 V.
     - low
     - The datasheet gives the high level as about VDD - 0.85 V, and steady_a/b
       print both output levels (out_high, out_low).
     - steady_a/b

Review of the first landing
---------------------------

A second review read the netlists, decks and waveforms of the CI run of
b921dc6, reran benches at other corners and ran off-nominal cases. The table
gives each finding and the run or row that now covers it. Figures marked "dev"
come from ``signoff sim`` at one corner; the others from the CI run that the
README names.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - #
     - Finding
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - VCE at the loop's balance was seen only at tt. Range A at slow_hot did
       not bracket its balance, and both balance benches stopped with
       "Timestep too small" at fast_cold.
     - high
     - The balance benches hold two levels around a balance preset for each
       corner, with the pins and loop nodes started at their settled means,
       a cosine drive stepped on a crest, and a finer step at fast_cold
       (100 points a cycle in range A, 70 in range B), which ends the
       "Timestep too small" stops. Range A holds each level 3 us, because
       its loop rings with a period of about 2 us after a step (barely
       damped at fast_cold, a case for the envelope model's phase margin).
       Against 5 us and 3 us holds and against reltol 1e-4 at half the step,
       balance and VCE moved by less than 1% (dev). The settled balance of
       range A at tt is 2.12 mA, not 1.76 mA, and steady_a now starts there.
     - vce_balance_a, vce_balance_b at every corner; vce_loop_a/b with
       mismatch
   * - R2
     - A transient's frequency is no precision figure: steady_b at tt read
       -131 ppm at 200 points a cycle and +183 ppm at 800.
     - medium
     - osc_a/b stay as mode checks (the oscillator runs on the wanted
       overtone or SAW mode, within 1000 ppm). No document quotes them as
       frequency accuracy. Pulling and pushing will come from the load
       capacitance in the envelope model.
     - osc_a/b, osc_a_tt/osc_b_tt
   * - R3
     - The buffer benches replayed tt's pin waveforms at every corner, while
       XO swings 0.30 to 0.46 V peak to peak over the corners.
     - medium
     - buffer_a and buffer_b now replay the corner with the smallest XO
       swing. buffer_a takes steady_a at slow_cold (0.300 V, schematic run
       with EN falling, dev). In the CI run of 777ed13, with the core
       extracted and steady_a preset at its settled balance, range A's
       smallest XO swing is 0.355 V (slow_hot), so buffer_a drives below
       every corner. buffer_b takes steady_b at slow_hot on the extracted
       core (0.446 V against 0.504 to 0.516 V, dev). duty_a and duty_b read
       49.2 to 50.9% and 50.3 to 51.8% over 20 samples a corner in that run.
     - duty_a, duty_b at every corner with 20 samples
   * - R4
     - The CI run took 89 CPU minutes on another machine, 48 of them in
       balance_b, and the balance rows at every corner and the extracted core
       add to that.
     - high
     - The balance benches start each corner near its own balance and hold
       two levels (Review of the first landing, R1), and the whole-macro
       benches simulate the core's extraction with its switch fingers merged
       (Design failures, Whole circuit). The CI run of 777ed13 took 70.1 CPU
       minutes in all, 40 of them in the balance benches.
     - the CI log's CPU minutes (README, CI time)
   * - R5
     - Range B's margin had no room for the drawing: 2.28 at slow_hot on the
       schematic, and layout only adds capacitance.
     - high
     - Range B starts at 3.75 mA (range-B leg 50 um) with codes CA 5 and CB 6.
       margin_b on the extracted core in the macro reads 2.543 at slow_hot
       against 2.278 before, and core_b 2.579 at its worst corner (dev). The
       frequency at tt moves from -131 to -173 ppm and idd_b from 5.67 to
       6.43 mA, every other row held, and the loop's throttle needed no change
       (Design failures, Core and bias).
     - margin_b, core_margin_b
   * - R6
     - EN falling while the SAW rang lifted pre_n above pre_tail by 1.517 V at
       fast_cold.
     - high
     - The tails lost their current within 5 ns while the input level took
       about 50 ns to follow. The buffer's PMOS mirror gates now follow IBIAS
       through 100 kOhm and 2 pF, so all buffer currents fade together
       (1.341 V after the fall at fast_cold, dev). steady_a and steady_b end
       with EN falling, and their vce_max_v and lv_max_v cover the whole run
       while the other figures stop at the fall.
     - vce_steady_a/b, lv_steady_a/b at every corner
   * - R7
     - The buffer's tail-replica loop is a feedback amplifier whose stability
       was not shown.
     - medium
     - benches/tailloop.sp breaks the loop at XMP5's gate with Tian's probe
       (M. Tian et al., "Striving for small-signal stability", IEEE Circuits
       and Devices Magazine, 2001) on an unchanged operating point. The phase
       margin is 77 to 95 degrees over the corners (dev).
     - tail_loop_pm at every corner

   * - R8
     - Binary bank bits drawn as single capacitors of unequal shape could
       miss their ratio, so the project asks for bits built from the LSB unit
       where the ratio needs it.
     - low
     - The kit's cap_cmim model has a sidewall term of 40 aF per metre of
       perimeter beside its area term, so the ratio is set by area alone. The
       bits are drawn as the schematic's 18 by 18, 18 by 36 and 36 by 36 um
       plates, and LVS compares each one.
     - lvs of signoff/kusxo_core.toml, make klvs
   * - R9
     - The specification asks for KLayout LVS and its own LU.b and wide-metal
       checks, while signoff's lvs is Magic and netgen.
     - medium
     - make klvs runs the kit's KLayout LVS on the same GDS, and make rules
       runs kusxo/rules.py, both in CI. The rule script's rows in
       signoff/kusxo_core.toml cannot run there (an analog command bench
       must read the extracted netlist) and are listed as tool items.
     - make klvs, make rules, signoff/pending
   * - R10
     - The reference current had no stated range. At 40 uA the buffer's npn
       VCE reached 1.58 V at tt, and at 10 uA margin_b fell to 1.55 at
       slow_hot.
     - high
     - Fixed. The buffer's flat reference, which sets every tail over its
       rsil, and its input level now come from a Widlar band-gap on the cell
       through rppd ratios, so neither IREF nor the rppd corner moves them.
       From 18 to 22 uA every row holds at all eight corners, with the swing
       between 0.688 and 0.779 V and VCE at most 1.43 V (commit b47d9e6,
       doc/conditions.md). The README states 18 to 22 uA.
     - make conditions (iref_short, iref_steady at 18 and 22 uA)
   * - R11
     - A 10 ns supply step from 2.25 to 2.75 V at slow_cold lifted pre_n to
       pre_tail to 1.62 V.
     - high
     - The step benches reproduce it (1.68 V at 10 ns on commit b47d9e6). A
       slew of 5 V/us (0.5 V in 100 ns) keeps every device within its limit at
       all eight corners, with 1.488 V at slow_cold, and 16.7 V/us reaches
       1.607 V there. The README states 1.5 V/us, under the 300 ns step's
       worst of 1.420 V (doc/conditions.md).
     - supply_step_a, supply_step_b in make conditions
   * - R12
     - Extreme bank codes move the margin, and nothing told a user which
       codes start.
     - low
     - No change to the circuit. Range A needs CB at 10 and CA at 5 or more,
       or CB at 15, for a margin of 3 at fast_cold, and range B's margin is
       lowest at codes 0 and 0 (1.88 at fast_cold). The datasheet gives the
       table of doc/conditions.md.
     - margin_a, margin_b with --at ca, cb in make conditions
   * - R13
     - Range A's amplitude loop rang for about 2 us after each step of the
       balance bench and was barely damped at fast_cold.
     - medium
     - No change. The envelope model puts the loop's phase margin at the
       balance at 58 deg at fast_cold and 84 to 128 deg elsewhere. The ringing
       comes from the loop with the motional current held below the balance,
       where the core runs at twice the current: there the model gives 50 deg
       at 348 kHz (tt, dev run), close to the 350 kHz ring of model_check.
     - loop_pm_a in model_a at every corner

Review of the model landing
---------------------------

A third review read the drawn core's script and GDS, the netlists, the decks
and the waveforms of the landing of 77bedfd, and ran cases in a scratch copy on
the merged extraction. Figures marked "dev" come from ``signoff sim`` at the
corners named; the others from the CI run that the README names.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R14
     - Q1's emitter reached the VSS bars through single Via1 cuts and one
       narrow Metal2 strap a side (about 22 ohm each), which the
       capacitance-only extraction did not show. With 5 ohm added in the
       emitter, margin_b fell to 2.17 at slow_hot.
     - high
     - Fixed. A Metal3 and Metal4 spine across the channel joins the emitter
       (144 Via2 cuts), both bars and the fixed capacitors' bottom plates, with
       via arrays on the collector and base exits. From the drawn shapes the
       emitter reaches the VSS pin through 0.40 ohm (0.72 ohm at the maximum
       sheet and cut values) and bar to bar is 0.08 ohm (doc/ground_path.md,
       ``make resistance``). Every cut on Q1's DC path holds 1.5 times its
       highest current at 125 C. signoff/kusxo_core.toml extracts with
       resistance, and margin_b on the merged capacitance-only extraction
       agrees with core_margin_b within 1.8% at the four corners (dev).
     - core_margin_b (RC extraction), margin_b, ``make resistance``
   * - R15
     - Stepping a load code while range B oscillated took Q1's VCE to
       1.629 V at slow_cold, because an off plate rested near 0.2 VDD and a
       closing switch dumped that charge onto the pin. The README forbade code
       changes while EN is high.
     - high
     - Fixed at the cause. Each off plate rests at VSS, its switch's source
       level, through its 100 kOhm hold resistor, and the plate divider and the
       core's VDD port are gone. At 125 C and 0.5 V peak on the pin the off
       drain dips to -0.37 V and its junction conducts about 1 uA on average
       (bank alone, dev). steady_a and steady_b now step each bank to 15, to 0
       and back while oscillating, CA first, and judge the output swing again
       afterwards. The README and the datasheet allow code changes while the
       macro runs.
     - vce_steady_a/b, lv_steady_a/b, swing_a/b (after the steps)
   * - R16
     - The buffer's band-gap loop through XQbg3 had 44.6 deg of phase margin
       at fast_cold and no row.
     - medium
     - Fixed. A 220 fF capacitor across R2 cancels the pole that R2 makes at
       XQbg3's base, and vbg keeps its 1 pF. The bench bandgap cuts the loop
       there with the probe of the tail loop's bench. Its margin is at least
       93 deg at the four corners and the eight range corners (dev).
     - bandgap_loop_pm at every corner
   * - R17
     - pushing_a and pulling_temp_a came from the small-signal twin, which does
       not follow the balance amplitude, and closed-loop balances at tt gave
       0.057 ppm of pushing against the model's 0.008.
     - medium
     - Fixed. The model runs a level row and its balance at the corner and at
       both supply ends and both temperature ends, and takes each condition's
       load capacitance from the port reactance at that condition's own
       large-signal balance. ``make closed`` holds the whole macro, buffer
       included, 1.5% either side of each of those balances at tt (dev run of
       cfd6acb): pushing 0.0092 ppm against the model's 0.0212, spread over
       temperature 0.2343 against 0.2221 ppm, within the 0.02 ppm of rows
       closed_pushing_a and closed_pulling_temp_a (0.0120 and 0.0122 ppm;
       0.0126 and 0.0031 ppm with the two-row grids of commit 53190b2). The
       review's 0.057 ppm was taken before the bank change of R15 and was not
       rerun.
     - pushing_a, pulling_temp_a; closed_pushing_a and closed_pulling_temp_a
       (benches/model_closed.toml, tt)
   * - R18
     - The balance decks were tuned to the four sign-off corners and stopped
       or ended mid-ring at the other ends of the supply and temperature
       range, so VCE at the balance at a high supply and hot was unmeasured.
     - medium
     - Fixed. The mirror's gates start one source-gate drop under the supply,
       and the corners of benches/range.toml (both supply ends at both
       temperature ends, eight in all) set their own balance and preset column
       and hold each level twice as long. All 16 balance runs converge and
       bracket their balance, with the highest VCE 1.092 V (range B,
       slow_hot_high). The model benches converge in all 16 runs at the same
       corners (commit 2c10362, the two hot high-supply corners again on
       6f40fae), with the loop's phase margin at least
       52.4 deg, the agreement within 5.9%, pushing at most 0.039 ppm and the
       spread over temperature at most 0.243 ppm.
     - ``make range``, doc/crossings.md (operating range)
   * - R19
     - The claim that every row holds from 18 to 22 uA rested on the margin,
       start-up and steady runs only. The standby points of startup_a/b and the
       operating points of buffer_a/b came from ngspice's transient fallback,
       which at slow_cold returned a point with the supply at 0 V.
     - low
     - The balance and buffer benches now also run at 18 and 22 uA at the four
       corners (doc/conditions.md). The model benches ran at 20 uA only, and
       the README and the datasheet say so. A 1 TOhm shunt on every node
       (``.option rshunt=1e12``) lets gmin stepping reach every standby and
       buffer operating point, so no run takes the transient fallback; the
       standby VCE at slow_cold now reads 0.613 V where it read 0.0002 V. The
       datasheet states what a long standby does to the nodes that only
       leakage holds (standby_a and restart_a in make conditions).
     - vce_startup_a/b, vce_buffer_a/b, ``make conditions``
   * - R20
     - The clean-clone CI took 125.3 CPU minutes against the budget of 120,
       3170 s of it in the balance benches.
     - medium
     - Fixed. The balance benches simulate the macro with the buffer replaced
       by its load, which moved their balance by at most 0.55% and VCE by
       0.3%, and halved each run. The buffer's VCE across mismatch moved to
       the buffer benches (vce_buffer_a/b). Range A's balance runs at 50
       points a cycle at every corner. The CI run of bc07cbd took 102.1 CPU
       minutes. The model of R17 then took the CI run of d270450 to 134.8.
       Each of its conditions now runs one level row near its own balance
       instead of a grid centred on the corner's, without AC runs, which
       halved model_a and its rerun under the OTA fault. The clean-clone CI
       runs of cfd6acb and 3912bf3 took 94.1 and 79.2 CPU minutes. pushing_a and pulling_temp_a
       moved by up to 0.010 ppm with that cut, more than 1% of their value,
       and ``make closed`` still reads them within 0.013 ppm of the
       closed-loop pairs. Each cut is in doc/failures.md (CI time).
     - the CI log

Later findings
--------------

Cases found after the landing of a927fc0, run on transistors at the corners
named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R21
     - Power-up with EN already high took the preamplifier pair's VCE to
       1.556 V at slow_cold (review run).
     - medium
     - None in the circuit. EN stays low until VDD reaches 2.25 V (pin
       tables, operating conditions).
     - vce_startup_a/b (ramp with EN low)
   * - R22
     - EN returning 0.4 us after it fell, while the SAW rang, took the
       output followers to 1.516 V at slow_cold (dev run).
     - medium
     - Fixed. The pull-downs are tail copies on tail_gate and return with
       the output pair's tail.
     - vce_steady_a/b

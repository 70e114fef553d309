* kusxo_loop: crest detector, OTA and throttle of the amplitude loop

.subckt kusxo_loop VDD VSS XO THR IBIAS

* bias mirror from IBIAS
* diode 20 uA, gm/ID 6, IBIAS sits near VDD - 0.95 V
Xmpb IBIAS IBIAS VDD VDD sg13_hv_pmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u
* OTA tail 20 uA
Xmpt tail IBIAS VDD VDD sg13_hv_pmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u
* level string 10 uA
Xmpl level_hi IBIAS VDD VDD sg13_hv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
* cascode gate string 5 uA
Xmpc cascode IBIAS VDD VDD sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* cascode gate and emitter sinks
* The gate is 5 uA times 205 kOhm over one VGS, 1.6 to 1.86 V over the corners.
* With IBIAS at zero the string carries no current and the gate falls to the diode's
* leakage level, under 0.2 V.
* Keep the gate this high. The cascodes sit about 0.9 V above the bulk, and their body
* effect costs the followers' collector headroom.
Xrc cascode nbias VSS rppd w=0.5u l=394u b=0
* diode 5 uA, gm/ID 14
Xmnd nbias nbias VSS VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
* detector bleed 2 uA, same density, VDS 0.18 V or more
Xmsd hold nbias VSS VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
* reference follower bias 2 uA, equal to the bleed
Xmsr reference nbias VSS VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* level string
* The detector's emitter rests at 10 uA times Rlev plus VT ln 5, near 0.2 V, whatever
* VBE and XO's DC level do. Roff lifts the reference 130 mV higher, which is what the
* crest detector reads at 0.2 V peak on XO (VT ln I0 of the base swing, about 0.66 of
* the peak at 27 C). The low level keeps the followers out of saturation at the crest.
* diode 10 uA, VCE equal to VBE
Xqd level_diode level_diode VSS VSS npn13G2 Nx=1
Xrlev level_diode level_lo VSS rppd w=1u l=62u b=0
Xroff level_lo level_hi VSS rppd w=1u l=50u b=0

* crest detector
* coupling 0.15 pF, the base follows XO so XO sees about 15 fF
* Its bottom plate goes on XO, which is driven hard, so the plate's parasitic stays off the base.
Xcc base_detector XO cap_cmim w=10u l=10u
* base feed 100 kOhm, corner near 9 MHz with the coupling cap
Xrbd level_lo base_detector VSS rppd w=0.5u l=192u b=0
* follower Nx 1, 2 uA mean, conducts near the crest only
Xqdet collector_detector base_detector hold VSS npn13G2 Nx=1
* hold 2 pF, 10 mV of droop a cycle at 100 MHz
Xch hold VSS cap_cmim w=36.5u l=36.5u
* The follower takes its charge in crest pulses of some 30 uA, which would pull the
* cascode source down far enough to saturate it. The collector cap supplies the
* pulses, so the cascode carries only the 2 uA mean.
Xccol collector_detector VSS cap_cmim w=18u l=18u
* cascode 2 uA, gm/ID 23, holds the collector at 0.8 to 0.95 V
Xmcd VDD cascode collector_detector VSS sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u

* reference follower
Xrbr level_hi base_reference VSS rppd w=0.5u l=192u b=0
* follower Nx 1, 2 uA
Xqref collector_reference base_reference reference VSS npn13G2 Nx=1
* cascode, as on the detector
Xmcr VDD cascode collector_reference VSS sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u

* OTA
* Rgain from the output to the mirror gate sets the gain (gm times Rgain / 2, 2.5) and
* the output resistance (Rgain / 2). With Cout that is the pole at 260 to 400 kHz, far
* above the crystal's envelope pole and below the detector's (about 6 MHz).
* input degeneration 43 kOhm, effective gm about 17 uS per side
Xrdd tail source_detector VSS rppd w=1u l=165u b=0
Xrdr tail source_reference VSS rppd w=1u l=165u b=0
* input pair 10 uA each, gm/ID 9.5, bulk on source for headroom
Xm1 mirror hold source_detector source_detector sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
Xm2 out reference source_reference source_reference sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
* mirror load 10 uA, gm/ID 13
Xm3 mirror mirror VSS VSS sg13_hv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
Xm4 out mirror VSS VSS sg13_hv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
Xrgain out mirror VSS rppd w=0.5u l=577u b=0
Xcout out VSS cap_cmim w=48u l=48u

* throttle
* The driver copies M3, so at zero input it carries 10 uA and the throttle 40 uA,
* the middle of the range the two resonators need. With no swing the output sits
* about 0.35 V under the mirror gate and the throttle is off.
* driver 10 uA at balance
Xmnt throttle_gate out VSS VSS sg13_hv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
* diode 10 uA, gm/ID 7
Xmpd throttle_gate throttle_gate VDD VDD sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
* throttle 40 uA at balance, VSD is the core mirror's VSG
Xmpthr THR throttle_gate VDD VDD sg13_hv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u

.ends kusxo_loop

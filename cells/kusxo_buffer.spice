* kusxo_buffer: ECL-style differential clock buffer for XO and XI

.subckt kusxo_buffer VDD VSS INP INN OUTP OUTN IBIAS

* Bias input
XMP0 IBIAS IBIAS VDD VDD sg13_hv_pmos w=24u l=1u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u ; diode for the 20 uA that IBIAS sinks, gm/ID 8

* Slow release of the bias
* The mirror gates follow IBIAS through about 300 ns of RC, so at EN low every
* current here fades together and the input level keeps up with the tails. A
* fast release left the preamplifier's tail low while its collectors rose and
* took its VCE past 1.5 V at fast_cold.
XRbias IBIAS bias_gate VSS rppd w=0.5u l=194u b=0 ; 100 kOhm
XCbias bias_gate VDD cap_cmim w=36u l=36u ; 2 pF
XMP1 flat_gate bias_gate VDD VDD sg13_hv_pmos w=24u l=1u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u ; 20 uA into the flat reference
XMP2 sense bias_gate VDD VDD sg13_hv_pmos w=24u l=1u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u ; 20 uA load of the sense device

* Band-gap reference
* The band-gap cell of Widlar, "New developments in IC voltage regulators"
* (IEEE Journal of Solid-State Circuits, 1971): Q3 holds vbg at its own VBE
* plus R2/R3 times the VBE step between Q1 at 5 uA a device and Q2 at 0.32 uA
* a device, 16 times thinner. The swing, the common drops and the input level
* are vbg times ratios of like resistors, so they follow neither IREF nor the
* resistor corner.
XMP6 vbg bias_gate VDD VDD sg13_hv_pmos w=72u l=1u ng=1 as=24.5p ad=24.5p ps=144.7u pd=144.7u ; 60 uA feed, fades with bias_gate at EN low
XRbg1 vbg bg_a VSS rppd w=0.5u l=71u b=0 ; 37 kOhm, Q1 at 10 uA
XQbg1a bg_a bg_a VSS VSS npn13G2 Nx=1 ; Q1, two devices against the area draw
XQbg1b bg_a bg_a VSS VSS npn13G2 Nx=1
XRbg2 vbg bg_b VSS rppd w=0.5u l=255u b=0 ; 133 kOhm, 4.6 times R3, sets the zero TC at tt
XQbg2a bg_b bg_a bg_e VSS npn13G2 Nx=1 ; Q2, eight devices at 2.6 uA in all
XQbg2b bg_b bg_a bg_e VSS npn13G2 Nx=1
XQbg2c bg_b bg_a bg_e VSS npn13G2 Nx=1
XQbg2d bg_b bg_a bg_e VSS npn13G2 Nx=1
XQbg2e bg_b bg_a bg_e VSS npn13G2 Nx=1
XQbg2f bg_b bg_a bg_e VSS npn13G2 Nx=1
XQbg2g bg_b bg_a bg_e VSS npn13G2 Nx=1
XQbg2h bg_b bg_a bg_e VSS npn13G2 Nx=1
XRbg3 bg_e VSS VSS rppd w=0.5u l=55u b=0 ; 28.6 kOhm, 74 mV VBE step
XQbg3 vbg bg_b VSS VSS npn13G2 Nx=1 ; Q3, takes the rest of the feed, about 27 uA
XCbg vbg VSS cap_cmim w=26u l=26u ; 1 pF, holds vbg against the feed's ripple

* Loop compensation
* R2 into Q3's base and Q2's collectors made a second pole at bg_b, which left
* the shunt loop 45 deg at fast_cold. The cap across R2 carries vbg straight to
* Q3's base above a few MHz, so the loop rolls off on the 1 pF at vbg alone. Its
* bottom plate sits on vbg, where the 1 pF swamps the plate's substrate load.
XCbg_lead bg_b vbg cap_cmim w=12u l=12u ; 220 fF

* Flat reference
* The divider takes 0.27 V from vbg. XM1's 20 uA would raise the tap by 0.19 V
* through its 9.4 kOhm source, so a matched sink takes it out again.
XRdiv vbg flat VSS rppd w=0.5u l=80u b=0 ; 41.6 kOhm
XRflat flat VSS VSS rppd w=0.5u l=23.5u b=0 ; 12.2 kOhm, 0.27 V from a 9.4 kOhm source
XM1 flat_gate flat_gate flat VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; 20 uA, gm/ID 12, matched to XM2
XMP7 sink_gate bias_gate VDD VDD sg13_hv_pmos w=24u l=1u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u ; 20 uA, as XMP1
XMS1 sink_gate sink_gate VSS VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; sink diode
XMS2 flat sink_gate VSS VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; sinks XM1's current from the tap

* Tail gate loop
* The loop holds the replica source at the flat voltage. Every tail is a
* scaled copy of XMR over a matched rsil, so it carries the flat voltage over
* its rsil whatever the rsil sheet does.
XM2 sense flat_gate replica VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; 20 uA, same VGS as XM1
XRreplica replica VSS VSS rsil w=1u l=298u b=0 ; 2.08 kOhm, 120 uA at 0.25 V
XMR tail_gate tail_gate replica VSS sg13_hv_nmos w=20u l=0.45u ng=1 as=6.8p ad=6.8p ps=40.7u pd=40.7u ; replica unit, 100 uA, gm/ID 10
XMP3 loop_source bias_gate VDD VDD sg13_hv_pmos w=288u l=1u ng=1 as=97.9p ad=97.9p ps=576.7u pd=576.7u ; cuts the loop with IBIAS off, 240 uA limit over the replica's 190 uA in cold low rsil
XMP5 tail_gate sense loop_source VDD sg13_hv_pmos w=60u l=0.5u ng=1 as=20.4p ad=20.4p ps=120.7u pd=120.7u ; loop driver, 110 uA, gm/ID 10
XCloop sense VDD cap_cmim w=26u l=26u ; dominant pole, 1 pF
XRgate tail_gate VSS VSS rppd w=0.5u l=194u b=0 ; 100 kOhm, holds the tail gates low with IBIAS off

* Input level
XMNV level flat_gate level_source VSS sg13_hv_nmos w=50u l=1u ng=1 as=17p ad=17p ps=100.7u pd=100.7u ; 2.5 units of XM1, so its source sits at the flat voltage
XRlevel_source level_source VSS VSS rppd w=1u l=20.5u b=0 ; 5.3 kOhm, 50 uA at the flat voltage
XRlevel VDD level VSS rppd w=1u l=62u b=0 ; 16 kOhm, input level about 0.8 V below VDD, three times the flat voltage
XClevel level VDD cap_cmim w=26u l=26u ; input level held against the unequal pin swings

* Input coupling
XCinp in_p INP cap_cmim w=12u l=12u ; 220 fF, pin load under 0.1 pF
XCinn in_n INN cap_cmim w=12u l=12u
XRinp level in_p VSS rppd w=0.5u l=97u b=0 ; 50 kOhm, corner near 15 MHz
XRinn level in_n VSS rppd w=0.5u l=97u b=0

* Preamplifier
* The kit gives each npn13G2 instance a 10% area draw whatever its Nx, so
* each input device is four instances to halve the offset.
XQ1a pre_n in_p pre_tail VSS npn13G2 Nx=1 ; 0.6 mA over four when on
XQ1b pre_n in_p pre_tail VSS npn13G2 Nx=1
XQ1c pre_n in_p pre_tail VSS npn13G2 Nx=1
XQ1d pre_n in_p pre_tail VSS npn13G2 Nx=1
XQ2a pre_p in_n pre_tail VSS npn13G2 Nx=1
XQ2b pre_p in_n pre_tail VSS npn13G2 Nx=1
XQ2c pre_p in_n pre_tail VSS npn13G2 Nx=1
XQ2d pre_p in_n pre_tail VSS npn13G2 Nx=1
XRpre_common VDD pre_common VSS rsil w=1u l=96u b=0 ; 680 Ohm, lowers the common mode by 0.4 V
XRpre_p pre_common pre_p VSS rsil w=1u l=59u b=0 ; 417 Ohm, 0.25 V swing
XRpre_n pre_common pre_n VSS rsil w=1u l=59u b=0
XMTpre pre_tail tail_gate pre_degen VSS sg13_hv_nmos w=120u l=0.45u ng=1 as=40.8p ad=40.8p ps=240.7u pd=240.7u ; six replica units
XRpre_degen pre_degen VSS VSS rsil w=1u l=59u b=0 ; 417 Ohm, 0.6 mA

* Output pair
XQ3a out_n_c pre_p out_tail VSS npn13G2 Nx=1 ; 1.2 mA over two when on
XQ3b out_n_c pre_p out_tail VSS npn13G2 Nx=1
XQ4a out_p_c pre_n out_tail VSS npn13G2 Nx=1
XQ4b out_p_c pre_n out_tail VSS npn13G2 Nx=1
XRout_p VDD out_p_c VSS rsil w=2u l=170u b=0 ; 600 Ohm, 0.75 V swing
XRout_n VDD out_n_c VSS rsil w=2u l=170u b=0
XMTout out_tail tail_gate out_degen VSS sg13_hv_nmos w=240u l=0.45u ng=1 as=81.6p ad=81.6p ps=480.7u pd=480.7u ; twelve replica units
XRout_degen out_degen VSS VSS rsil w=2u l=58.4u b=0 ; 208 Ohm, 1.2 mA

* Output followers
* Both followers hang from one rppd. Their currents are in antiphase, so the
* drop holds through every edge and keeps VCE under 1.5 V at the low level.
* The drop is a level shift only while both followers carry their pull-down
* current, so the pull-downs are tail copies on tail_gate and come back with
* the output pair's tail at enable. Over rsil the drop also grows in the cold,
* where VBE adds to the low side's VCE.
XQ5 follow out_p_c OUTP VSS npn13G2 Nx=2 ; 1 mA class A
XQ6 follow out_n_c OUTN VSS npn13G2 Nx=2
XRfollow VDD follow VSS rppd w=8u l=5.2u b=0 ; 175 Ohm, 0.35 V drop at 2 mA
XCfollow follow VDD cap_cmim w=26u l=26u ; 1 pF for the unequal edges
XMDp OUTP tail_gate pull_p VSS sg13_hv_nmos w=160u l=0.45u ng=1 as=54.4p ad=54.4p ps=320.7u pd=320.7u ; eight replica units
XRpull_p pull_p VSS VSS rsil w=2u l=73u b=0 ; 260 Ohm, 1 mA
XMDn OUTN tail_gate pull_n VSS sg13_hv_nmos w=160u l=0.45u ng=1 as=54.4p ad=54.4p ps=320.7u pd=320.7u
XRpull_n pull_n VSS VSS rsil w=2u l=73u b=0

.ends kusxo_buffer

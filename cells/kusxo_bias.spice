* kusxo_bias: cascode hv mirror, range legs, pilot leg and block bias currents
.subckt kusxo_bias VDD VSS IREF EN RANGE ICORE THR ILOOP IBUF

* reference diode, 20 uA in 5 um fingers at 2 uA/um (gm/ID 9, VGS 0.8 V)
XN0 IREF IREF S0 VSS sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* enable switches
* Every leg gets its own EN switch at the same current density as the diode's,
* so the legs stay matched when on and carry nothing when EN is low, even though
* the IREF node then floats up to the source's compliance.
XE0 S0 EN VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XEA SA EN VSS VSS sg13_hv_nmos w=25u l=0.45u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XEB SB EN VSS VSS sg13_hv_nmos w=50u l=0.45u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u
XEC SC EN VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XEL SL EN VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XEF SF EN VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* core input legs, 50 uA always and 100 uA more in range B
* Range B starts at 3.75 mA because its loads sit near 10 pF a side, where the
* margin's plateau needs more gm. 3.5 mA left 0.01 over 2.5 at slow_hot (margin_b, dev runs).
XNA THR IREF SA VSS sg13_hv_nmos w=25u l=1u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XNB THR IREF RB VSS sg13_hv_nmos w=50u l=1u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u
XRB RB RANGE SB VSS sg13_hv_nmos w=50u l=0.45u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u

* cascode bias, loop and buffer legs, 20 uA each
XNC VCP IREF SC VSS sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XNL ILOOP IREF SL VSS sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XNF IBUF IREF SF VSS sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* core mirror input, 1.5 uA/um at 150 uA in range B (VSG 0.95 V at tt); the loop's throttle feeds THR
XPD THR THR VDD VDD sg13_hv_pmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u

* pilot leg, a fifth of the input, straight off THR
* It charges XI to VBE before the main legs arrive. Half of its 30 uA (range B)
* flows through Rf into CA, so XO leads XI by only 0.2 V while XI charges.
XPP ICORE THR VDD VDD sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* main legs, 25 times the input, behind about 1.5 us of RC
* The 135 kOhm works into the 2500 um gate (about 11 pF), so no capacitor is drawn.
XRD THR GATE VSS rppd w=0.5u l=261u b=0
XPO CS GATE VDD VDD sg13_hv_pmos w=2500u l=1u ng=250 as=478p ad=475p ps=2616u pd=2595u

* output cascode, 7.5 uA/um at 3.75 mA, keeps the main legs' drain capacitance off XO
XPC ICORE VCP CS VDD sg13_hv_pmos w=500u l=0.4u ng=50 as=98p ad=95p ps=539.6u pd=519u

* cascode gate, one replica VSG plus 0.45 V (22 kOhm at 20 uA) below VDD
XRC VDD RC VSS rppd w=0.5u l=43u b=0
XPR VCP VCP RC VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends kusxo_bias

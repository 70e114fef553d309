* Two-pole loop on net n, with the loading on both sides of the cut

.subckt two_pole ref gb=2m
* 40 dB at DC, poles at 1 MHz (node a) and 100 MHz (net n, 500 ohm)
Xamp n a ref amp
Ra a ref 100k
Ca a ref 1.5915494p
Gb ref n a ref {gb}
Rx n ref 1k
Cx n ref 3.1830989p
.ends two_pole

.subckt amp in out ref
Rin in ref 1k
Ga out ref in ref 1m
.ends amp

* Same device name in another cell, which the cut must leave alone
.subckt other n ref
Xamp n a ref amp
Ra a ref 1k
.ends other

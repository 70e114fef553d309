* 304 MHz SAW resonator, Butterworth-Van Dyke
* The motional current starts at i0: the ideal source holds it in L1 through the
* operating point and opens 1 ps into the run.
C0S XI XO 4p
R1S XI s_r 10.9
L1S s_r s_l 90.6u
C1S s_l XO 3f
IPRESET s_l s_r PWL(0 {i0} 1p 0)

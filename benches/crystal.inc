* 100 MHz third-overtone crystal, Butterworth-Van Dyke, with its 33.4 MHz fundamental
* The overtone arm's motional current starts at i0: the ideal source holds it in L1
* through the operating point and opens 1 ps into the run.
C0X XI XO 3.5p
R1X XI x_r 18.3
L1X x_r x_l 2.1m
C1X x_l XO 1.2f
IPRESET x_l x_r PWL(0 {i0} 1p 0)
R1F XI f_r 2.0333
L1F f_r f_l 2.1m
C1F f_l XO 10.8f

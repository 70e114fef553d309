* Port load of the noise tests: an rppd and an rsil resistor in series
.subckt noise_load port
XRppd port middle 0 rppd w=1u l=4u b=0
XRsil middle 0 0 rsil w=1u l=100u b=0
.ends noise_load

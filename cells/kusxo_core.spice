* kusxo_core: npn13G2 Pierce stage with CA and CB load banks
.subckt kusxo_core XI XO VSS VDD CA0 CA1 CA2 CA3 CB0 CB1 CB2 CB3

* gain stage, 75 mS at 2.5 mA (range B) and 41 mS at 1.2 mA (range A), 2.9 ohm emitter resistance inside the model
XQ1 XO XI VSS VSS npn13G2 Nx=10

* bias feedback, 20 kOhm: XO sits 60 mV above VBE at 2.5 mA with a beta near 780
XRF XO XI VSS rppd w=1u l=77u b=0

* fixed loads, most of range B's load so the switched part stays small
XCA1 XI VSS cap_cmim w=36u l=36u
XCA2 XI VSS cap_cmim w=36u l=36u
XCA3 XI VSS cap_cmim w=36u l=36u
XCA4 XI VSS cap_cmim w=18u l=18u
XCB1 XO VSS cap_cmim w=36u l=36u
XCB2 XO VSS cap_cmim w=36u l=36u
XCB3 XO VSS cap_cmim w=36u l=36u

* switched loads
XBA XI VSS VDD CA0 CA1 CA2 CA3 kusxo_bank
XBB XO VSS VDD CB0 CB1 CB2 CB3 kusxo_bank
.ends kusxo_core

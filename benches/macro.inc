* kusxo macro in its bench: supply impedance, control drivers, reference current, output loads
* The deck sets range, ca, cb and the control timing, and drives node VS.

Xdut VDD 0 XI XO IREF EN RANGE CA0 CA1 CA2 CA3 CB0 CB1 CB2 CB3 OUTP OUTN kusxo

* supply, 0.5 ohm of package and wiring
Rsup VS VDD 0.5

* 1.2 V logic drivers behind 1 kOhm with 1 ns edges
* Static pins reach their level at tctl (ctl0 = 1 holds them there from the start);
* EN rises at ten (en0 = 1 holds it high from the start), falls at toff and rises
* again tlow later, and en_dc sets it for DC analyses. A deck moves toff and tlow
* with a .param placed after this file.
.param toff=1 tlow=1
Vrange drange 0 DC {vddl*range} PWL(0 {vddl*range*ctl0} {tctl} {vddl*range})
Rrange drange RANGE 1k
Ven den 0 DC {vddl*en_dc} PWL(0 {vddl*en0} {ten} {vddl*en0} {ten+1n} {vddl} {toff} {vddl} {toff+1n} 0 {toff+tlow} 0 {toff+tlow+1n} {vddl})
Ren den EN 1k
* Code steps while running: each bank moves to codes ca1, ca2 and ca3 (cb1 to cb3) at its own three
* times. The defaults lie past the end of every run, so a deck that sets none
* holds ca and cb.
.func bit(code, n) {floor(code/2**n) - 2*floor(code/2**(n+1))}
.param ta1=1 ta2=2 ta3=3 tb1=1 tb2=2 tb3=3
.param ca1={ca} ca2={ca} ca3={ca} cb1={cb} cb2={cb} cb3={cb}
Vca0 dca0 0 DC {vddl*bit0a} PWL(0 {vddl*bit0a*ctl0} {tctl} {vddl*bit0a} {ta1} {vddl*bit(ca,0)} {ta1+1n} {vddl*bit(ca1,0)} {ta2} {vddl*bit(ca1,0)} {ta2+1n} {vddl*bit(ca2,0)} {ta3} {vddl*bit(ca2,0)} {ta3+1n} {vddl*bit(ca3,0)})
Vca1 dca1 0 DC {vddl*bit1a} PWL(0 {vddl*bit1a*ctl0} {tctl} {vddl*bit1a} {ta1} {vddl*bit(ca,1)} {ta1+1n} {vddl*bit(ca1,1)} {ta2} {vddl*bit(ca1,1)} {ta2+1n} {vddl*bit(ca2,1)} {ta3} {vddl*bit(ca2,1)} {ta3+1n} {vddl*bit(ca3,1)})
Vca2 dca2 0 DC {vddl*bit2a} PWL(0 {vddl*bit2a*ctl0} {tctl} {vddl*bit2a} {ta1} {vddl*bit(ca,2)} {ta1+1n} {vddl*bit(ca1,2)} {ta2} {vddl*bit(ca1,2)} {ta2+1n} {vddl*bit(ca2,2)} {ta3} {vddl*bit(ca2,2)} {ta3+1n} {vddl*bit(ca3,2)})
Vca3 dca3 0 DC {vddl*bit3a} PWL(0 {vddl*bit3a*ctl0} {tctl} {vddl*bit3a} {ta1} {vddl*bit(ca,3)} {ta1+1n} {vddl*bit(ca1,3)} {ta2} {vddl*bit(ca1,3)} {ta2+1n} {vddl*bit(ca2,3)} {ta3} {vddl*bit(ca2,3)} {ta3+1n} {vddl*bit(ca3,3)})
Vcb0 dcb0 0 DC {vddl*bit0b} PWL(0 {vddl*bit0b*ctl0} {tctl} {vddl*bit0b} {tb1} {vddl*bit(cb,0)} {tb1+1n} {vddl*bit(cb1,0)} {tb2} {vddl*bit(cb1,0)} {tb2+1n} {vddl*bit(cb2,0)} {tb3} {vddl*bit(cb2,0)} {tb3+1n} {vddl*bit(cb3,0)})
Vcb1 dcb1 0 DC {vddl*bit1b} PWL(0 {vddl*bit1b*ctl0} {tctl} {vddl*bit1b} {tb1} {vddl*bit(cb,1)} {tb1+1n} {vddl*bit(cb1,1)} {tb2} {vddl*bit(cb1,1)} {tb2+1n} {vddl*bit(cb2,1)} {tb3} {vddl*bit(cb2,1)} {tb3+1n} {vddl*bit(cb3,1)})
Vcb2 dcb2 0 DC {vddl*bit2b} PWL(0 {vddl*bit2b*ctl0} {tctl} {vddl*bit2b} {tb1} {vddl*bit(cb,2)} {tb1+1n} {vddl*bit(cb1,2)} {tb2} {vddl*bit(cb1,2)} {tb2+1n} {vddl*bit(cb2,2)} {tb3} {vddl*bit(cb2,2)} {tb3+1n} {vddl*bit(cb3,2)})
Vcb3 dcb3 0 DC {vddl*bit3b} PWL(0 {vddl*bit3b*ctl0} {tctl} {vddl*bit3b} {tb1} {vddl*bit(cb,3)} {tb1+1n} {vddl*bit(cb1,3)} {tb2} {vddl*bit(cb1,3)} {tb2+1n} {vddl*bit(cb2,3)} {tb3} {vddl*bit(cb2,3)} {tb3+1n} {vddl*bit(cb3,3)})
Rca0 dca0 CA0 1k
Rca1 dca1 CA1 1k
Rca2 dca2 CA2 1k
Rca3 dca3 CA3 1k
Rcb0 dcb0 CB0 1k
Rcb1 dcb1 CB1 1k
Rcb2 dcb2 CB2 1k
Rcb3 dcb3 CB3 1k
.param bit0a={ca-2*floor(ca/2)} bit1a={floor(ca/2)-2*floor(ca/4)}
.param bit2a={floor(ca/4)-2*floor(ca/8)} bit3a={floor(ca/8)-2*floor(ca/16)}
.param bit0b={cb-2*floor(cb/2)} bit1b={floor(cb/2)-2*floor(cb/4)}
.param bit2b={floor(cb/4)-2*floor(cb/8)} bit3b={floor(cb/8)-2*floor(cb/16)}

* reference current, 20 uA from a PMOS mirror with its own compliance
.param iref=20u
Iref_set ref_gate 0 {iref}
XMREF1 ref_gate ref_gate VDD VDD sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMREF2 IREF ref_gate VDD VDD sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* output loads
CLP OUTP 0 0.3p
CLN OUTN 0 0.3p

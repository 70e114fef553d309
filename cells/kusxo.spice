* kusxo: top level, blocks and their estimated wire loads
.subckt kusxo VDD VSS XI XO IREF EN RANGE CA0 CA1 CA2 CA3 CB0 CB1 CB2 CB3 OUTP OUTN

XCORE XI XO VSS VDD CA0 CA1 CA2 CA3 CB0 CB1 CB2 CB3 kusxo_core
XBIAS VDD VSS IREF EN RANGE XO THR ILOOP IBUF kusxo_bias
XLOOP VDD VSS XO THR ILOOP kusxo_loop
XBUF VDD VSS XO XI OUTP OUTN IBUF kusxo_buffer

* wire loads until the top is drawn
* These stay out of the block cells, so LVS of a drawn block never sees them.
CWXI XI VSS 60f
CWXO XO VSS 80f
CWTHR THR VSS 30f
CWLOOP ILOOP VSS 20f
CWBUF IBUF VSS 20f
CWOUTP OUTP VSS 20f
CWOUTN OUTN VSS 20f
.ends kusxo

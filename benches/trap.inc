* range A trap coil on XO, 0.47 uH through a 1 nF block, Q of 40 at the frequency set by ftrap
* Near 58 MHz with CB it is inductive at 33.4 MHz and capacitive at 100 MHz.
Ltrap XO trap_mid 0.47u
Rtrap trap_mid trap_block {2*3.14159265*ftrap*0.47u/40}
Ctrap trap_block 0 1n

* range A around the crystal port: codes, board network, trap coil, C0
.param range=0 ca=9 cb=15 fm=100.256e6
.param ftrap=100e6
.include $ROOT/benches/board.inc
.include $ROOT/benches/trap.inc
C0X XI XO 3.5p

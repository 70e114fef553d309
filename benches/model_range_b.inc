* range B around the SAW port: codes, board network, C0
.param range=1 ca=5 cb=6 fm=305.28e6
.include $ROOT/benches/board.inc
C0S XI XO 4p

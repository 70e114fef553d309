* resonator pins on the board: 0.5 pF across and 2 pF from each pin to ground
CPX XI XO 0.5p
CPI XI 0 2p
CPO XO 0 2p

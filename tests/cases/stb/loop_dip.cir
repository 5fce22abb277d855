* a loop with three unity-gain crossings, the first one the worst: 80 dB,
* poles at 10 Hz and 1 kHz, three zeros at 100 kHz and three poles at 30 MHz
a1 VSNS x1 pole1
a2 x1 x2 pole2
a3 x2 x3 lead
a4 x3 x4 lead
a5 x4 x lead
.model pole1 s_xfer(gain=-1e4 num_coeff=[1] den_coeff=[0.0159155 1])
.model pole2 s_xfer(gain=1 num_coeff=[1] den_coeff=[0.000159155 1])
.model lead s_xfer(gain=1 num_coeff=[1.59155e-06 1] den_coeff=[5.30516e-09 1])
Rdrv x VOUT 1
Rload VSNS 0 1meg
Vprb VSNS VOUT dc 0 ac 1
Iprb 0 VOUT dc 0 ac 0

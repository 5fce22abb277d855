* a loop that never crosses 0 dB: -6 dB and a pole at 1 kHz
aloop VSNS x low
.model low s_xfer(gain=-0.5 num_coeff=[1] den_coeff=[1.59155e-4 1])
Rdrv x VOUT 1
Rload VSNS 0 1meg
Vprb VSNS VOUT dc 0 ac 1
Iprb 0 VOUT dc 0 ac 0

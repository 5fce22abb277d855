* a loop with three unity-gain crossings, the last one the worst: 40 dB,
* a pole at 1 kHz and a resonance of Q 1000 at 10 MHz
a1 VSNS x1 pole
a2 x1 x peak
.model pole s_xfer(gain=-100 num_coeff=[1] den_coeff=[0.000159155 1])
.model peak s_xfer(gain=1 num_coeff=[1] den_coeff=[1 1e-3 1] denormalized_freq=6.28319e+07)
Rdrv x VOUT 1
Rload VSNS 0 1meg
Vprb VSNS VOUT dc 0 ac 1
Iprb 0 VOUT dc 0 ac 0

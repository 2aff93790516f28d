capacitor with a slow second branch through the samplecap measurement

* EDGE WAVEFORM OF THE PIN DECK
V_WAVE wave 0 dc 0 pwl($wave)
B_PIN pin_e 0 V = v(wave)
V_PIN pin_e pin 0

* $cap ON THE PIN, AND $cap BEHIND $resistance
C_PIN pin 0 $cap
R_SLOW pin inner $resistance
C_SLOW inner 0 $cap

* CHARGE INTO THE PIN, 1 fF SO THAT V(Q) READS fC
B_Q 0 q I = i(V_PIN)
C_Q q 0 1f
R_Q q 0 1e15

.options method=gear reltol=1e-4
.tran 1p $tstop 0 $tmax
.end

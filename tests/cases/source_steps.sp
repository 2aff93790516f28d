two diodes on 5 V through 10 Ohm, solved by source stepping from the start

V1 in 0 dc 5
R1 in out 10
D1 out 0 dmod
D2 out 0 dmod
.model dmod d is=1e-14

* NO PLAIN NEWTON SOLVE AND NO GMIN STEPPING, SO THE OPERATING POINT TAKES 18 SOURCE STEPS
.options noopiter gminsteps=0
.end

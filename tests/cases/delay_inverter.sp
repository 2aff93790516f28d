inverter of a B source behind $r Ohm into $c F, threshold at half of $vdd V

* INPUT EDGES
V_A a 0 dc 0 pwl($wave)

* INVERTER, A TANH OF 5 mV WIDTH ABOUT HALF THE SUPPLY
B_INV drive 0 V = $vdd * (0.5 - 0.5 * tanh((v(a) - $vdd / 2) / 0.005))

* LOAD
R_OUT drive y $r
C_OUT y 0 $c
.end

* grenlo_coil: lumped on-chip coil for the Grenlo LNA (gate, source and drain coils).
* Model: the inductance L in series with its loss R = 2*pi*F0*L/Q, so that the coil
* has quality factor Q at F0 (Q = 10 at 2.45 GHz, architecture). R is frequency-flat:
* it is also the coil's DC resistance, which Ld's bias current drops (a few mV).
* R is an ordinary resistor, so it makes thermal noise at the circuit temperature.
.subckt grenlo_coil A B params: L=1n Q=10 F0=2.45g
* L1: the coil's inductance
L1 A M {L}
* R1: series loss, R = omega0*L/Q
R1 M B {2*3.141592653589793*F0*L/Q}
.ends grenlo_coil

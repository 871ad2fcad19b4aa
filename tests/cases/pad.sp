* Matched 50 ohm T pad of 3.0 dB loss at 290 K (.temp 16.85): its noise figure equals its loss.
* K = 10^(3/20); series arms 50 (K-1)/(K+1), shunt arm 2*50*K/(K^2-1). The 50 ohm load is not
* part of the two-port, so it makes no noise (noisy=0). mixg is the pad's output.
.param k=1.4125375446227544
.param rarm={50*(k-1)/(k+1)} rshunt={2*50*k/(k*k-1)}
.temp 16.85
Vemf emf 0 dc 0 ac 1
Rs emf rfin 50
R1 rfin m {rarm}
R3 m 0 {rshunt}
R2 m mixg {rarm}
RL mixg 0 50 noisy=0
.control
set num_threads=1
ac lin 5 2.35e9 2.55e9
write rf_ac.raw frequency v(emf) v(rfin) v(mixg)
noise v(mixg) vemf lin 5 2.35e9 2.55e9
setplot noise1
write rf_noise.raw frequency onoise_spectrum
.endc
.end

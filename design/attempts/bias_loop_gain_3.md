# Loop gain of the generator, attempt 3: headroom for a higher VG3

PM3's cascode headroom was spent on a higher VG3 with a raised VT of NM4, NM2C's gate was moved to
VCAS, and m was swept from 24 to 32. The loop gain reached 0.643-0.728 over the 45 points, and
VBIAS moved 2.7-8.1 mV over the supply.

Not kept: NM4's dVGS/d(ln I) grows with its overdrive and takes back what a higher VG3 buys, and
without its cascode the replica current follows VDD (`doc/failures.md` B8, `design/bias_notes.md`
section S6).

# Loop gain of the generator, attempt 2: a replica current that grows less than the loop's

An rppd in PM3's source, with PM3's cascode removed, makes the replica current into NM4 grow more
slowly than the loop current, so NM3's resistance follows the loop less. The loop gain fell to
0.502-0.535 at all 45 points (plain ngspice, 5 corners x 3 T x 3 V).

Not kept: the resistor's share of PM3's gate voltage is also what makes VBIAS follow the
resistor's corner spread (rppd +/-10 %). VBIAS moved -20.9 / -4.7 / +7.7 mV at tt -40 / 27 / 85 C
and, with an rsil and rppd mix that restored the slope, -15.4 mV at ss 27 C and +19.8 mV at ff
27 C against its restoring voltage. The gain spread, a limit of the specification, rests on that
tracking (`doc/failures.md` B7, `design/bias_notes.md` section S5).

# Loop gain of the generator, attempt 1: sizing search

The generator's loop gain at its crossing was searched over NM1/NM2's ratio m, NM3's and NM4's
sizes and NM2's cascode: 1000 points, then two local searches about the best ones. The lowest loop
gain found was 0.64, before NM2's cascode went in; the kept cell reads 0.727-0.781 at 5 corners x
3 T x 3 V on the schematic (bench `bias_loop`).

The floor comes from the kit. NM3's resistance follows the loop current because its gate is the
replica diode NM4, and the length effect gives VT(NM4) - VT(NM3) of only 30-45 mV, plus about
20 mV from narrow fingers. An ideal resistor in NM3's place gives 0.26. One crossing and one
operating point hold at all 45 points, so the cell was kept (`doc/failures.md` B6,
`design/bias_notes.md` section S2).

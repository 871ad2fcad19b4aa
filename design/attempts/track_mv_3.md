# Tracking of the restoring voltage, attempt 3: NM3's length

The triode device NM3 was resized at W/L 1.5 from L 5 to 12 um (variants 2-6 of
`design/bias_notes.md` section E). The best, NM3 8.58u/5.5u, kept, gave 11.0 mV on the schematic
core; a linear fit over the variants put this topology's floor at 10.7 mV, set by the supply. On
the extracted core the restoring voltage falls further over the supply, and the row read
12.4-14.4 mV (`doc/failures.md` B12).

# Tracking of the restoring voltage, attempt 2: NM5's length

The output diode NM5 was drawn at L 0.65 and 0.7 um with W scaled. The temperature slope of VBIAS
moved by less than 0.5 mV at 85 C, and NM5 must stay the twin of the pre-charge clamp's replica
MNR, so the length was kept at 0.6 um (`design/bias_notes.md` section E, variant 1b).

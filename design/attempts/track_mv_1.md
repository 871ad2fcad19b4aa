# Tracking of the restoring voltage, attempt 1: the ratio m

NM2's width was moved to m = 14 and m = 18 (42 and 54 fingers of NM2), with NM3 as in step 1.
VBIAS's level moved by -12 / +11 mV at tt, 27 C, and with the level held at its restoring voltage,
m = 18 lifted the 85 C point by 1 mV only (`design/bias_notes.md` section E, variant 1). The
error at 85 C is set by the supply, not by m: on that design the restoring voltage fell 12-19 mV
from 1.08 to 1.32 V because the LNA's gain rises with its supply, while VBIAS moved only a few mV,
so half that range is a floor at one corner and temperature. With the wide-swing VCAS the
restoring voltage falls 4.6-14.7 mV and VBIAS rises 1.3-2.9 mV over the same supply range
(`signoff run signoff/grenlo.toml`, bench track, from its printed points).

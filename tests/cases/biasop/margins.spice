* two NMOS at M1's L and finger width, gate 0.47 V: X1 with 50 mV across it (triode), X2 with
* 0.4 V across it drawn with its drain and source the other way round (saturated)
VG g 0 0.47
VDA da 0 0.05
VDB db 0 0.4
X1 da g 0 0 sg13_lv_nmos w=5u l=0.2u ng=1
X2 0 g db 0 sg13_lv_nmos w=5u l=0.2u ng=1

* 50 ohm rf source with the l-match and pad
* the series inductor is fixed for every corner and frequency; its loss resistance gives q 15 at 2.45 GHz
* 18 nH: both rectifiers and the wire loads on the pad, rail held at 1.75 V, -8 dBm, tt, main rectifier
* at code 0; 17.5, 18, 18.5 and 19 nH gave 0.964, 0.979, 0.974 and 0.951 V into 100 kohm and 1.36, 1.46,
* 1.43 and 1.28 uA into the rail

.param pavail={1e-3*pwr(10,pin_dbm/10)}
.param vsource={sqrt(8*50*pavail)}
.param lmatch=18n
.param rmatch={2*3.14159265*2.45e9*lmatch/15}

vrf rfsrc 0 sin(0 {vsource} {freq} 0 0)
rsource rfsrc rfm 50
lmatch rfm rfl {lmatch}
rmatch rfl rf {rmatch}
cpad rf 0 100f

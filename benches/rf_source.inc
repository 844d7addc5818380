* 50 ohm rf source with the l-match and pad
* the series inductor is fixed for every corner and frequency; its loss resistance gives q 15 at 2.45 GHz
* 18.5 nH: with both rectifiers on the pad and the rail held at 1.8 V, -8 dBm, tt, 18 and 19 nH gave
* 0.93 V into 100 kohm and 2.7 uA into the rail, against 0.86 V and 2.0 uA at 20 nH; wire loads are not included

.param pavail={1e-3*pwr(10,pin_dbm/10)}
.param vsource={sqrt(8*50*pavail)}
.param lmatch=18.5n
.param rmatch={2*3.14159265*2.45e9*lmatch/15}

vrf rfsrc 0 sin(0 {vsource} {freq} 0 0)
rsource rfsrc rfm 50
lmatch rfm rfl {lmatch}
rmatch rfl rf {rmatch}
cpad rf 0 100f

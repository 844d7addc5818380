* 50 ohm rf source with the l-match and pad
* the series inductor is tuned once at 2.45 GHz for the whole macro; its loss resistance gives q 15 there

.param pavail={1e-3*pwr(10,pin_dbm/10)}
.param vsource={sqrt(8*50*pavail)}
.param lmatch=20n
.param rmatch={2*3.14159265*2.45e9*lmatch/15}

vrf rfsrc 0 sin(0 {vsource} {freq} 0 0)
rsource rfsrc rfm 50
lmatch rfm rfl {lmatch}
rmatch rfl rf {rmatch}
cpad rf 0 100f

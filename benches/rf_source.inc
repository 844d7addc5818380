* 50 ohm rf source with the l-match and pad
* the series inductor is fixed for every corner and frequency; its loss resistance gives q 15 at 2.45 GHz
* 20 nH sits just below resonance with the two rectifiers (about 95 fF at tt), which suits the higher pad capacitance at ss_cold; wire loads are not in that figure

.param pavail={1e-3*pwr(10,pin_dbm/10)}
.param vsource={sqrt(8*50*pavail)}
.param lmatch=20n
.param rmatch={2*3.14159265*2.45e9*lmatch/15}

vrf rfsrc 0 sin(0 {vsource} {freq} 0 0)
rsource rfsrc rfm 50
lmatch rfm rfl {lmatch}
rmatch rfl rf {rmatch}
cpad rf 0 100f

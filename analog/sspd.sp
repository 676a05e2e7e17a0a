.subckt sspd ring_in samp samp_b vs vdd vss

* isolation inverter, ac coupled and self biased at the ring midpoint
Cc ring_in x {4f*cscale} $ ring node load agreed with the ring
Rf x y {200k*rscale} $ self bias, high-pass corner far below 4.5 GHz
Nin y x vss vss nmos_lvt l=20n nfin=4 $ matches the bias block replica
Nip y x vdd vdd pmos_lvt l=20n nfin=4 $ matches the bias block replica

* sampling switch and hold capacitor
Nsn y samp vs vss nmos_slvt l=20n nfin=4 $ slvt and 4 fins keep the track bandwidth above the inverter edge
Nsp y samp_b vs vdd pmos_slvt l=20n nfin=4 $ pmos half cancels the nmos injection
Ch vs vss {3f*cscale} $ 0.46 V/rad at 8 GHz with kT/C near 1.2 mV

* dummy sampler in antiphase keeps the inverter load constant
Ndn y samp_b dh vss nmos_slvt l=20n nfin=4 $ same as the sampling switch
Ndp y samp dh vdd pmos_slvt l=20n nfin=4 $ same as the sampling switch
Cd dh vss {3f*cscale} $ same as the hold capacitor

Cw_x x vss {cwire*wscale}
Cw_y y vss {cwire*wscale}
Cw_dh dh vss {cwire*wscale}
.ends

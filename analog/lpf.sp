.subckt lpf vtune vc1 force vforce vdd vss
R1 vtune vc1 {10k*rscale} $ zero near a tenth of crossover
C1 vc1 vss {12.2p*cscale} $ integrating capacitor
C2 vtune vss {0.12p*cscale} $ ripple pole near ten times crossover

* force switches
Nfbn force_b force vss vss nmos_lvt l=20n nfin=2 $ drives only the two switch gates
Nfbp force_b force vdd vdd pmos_lvt l=20n nfin=2 $ drives only the two switch gates
Nsn1 vforce force vc1 vss nmos_lvt l=20n nfin=64 $ about 200 ohm into C1 at ss, so force settles in 16 cycles
Nsp1 vforce force_b vc1 vdd pmos_lvt l=20n nfin=64 $ keeps the switch low-ohmic at the top of the range
Nsn2 vforce force vtune vss nmos_lvt l=20n nfin=4 $ C2 alone needs little, small to limit charge at release
Nsp2 vforce force_b vtune vdd pmos_lvt l=20n nfin=4 $ complements the nmos charge at release
Cw_force_b force_b vss {cwire*wscale}
.ends

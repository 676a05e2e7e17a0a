.subckt pump vs vref pulse pump_en t0 t1 t2 t3 t4 t5 t6 t7 ibias out vdd vss

* bias and switched tail
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=8 $ wide so the tails stay saturated near 50 mV
Ntail1 s1 ibias tail vss nmos_lvt l=20n nfin=8 $ 5 uA per side, 1:1 with the bias diode
Ntail2 s2 ibias tail vss nmos_lvt l=20n nfin=8 $ 5 uA per side, 1:1 with the bias diode
Npulse tail pulse enable vss nmos_lvt l=20n nfin=4 $ drops a few mV at 5 uA
Nenable enable pump_en vss vss nmos_lvt l=20n nfin=4 $ drops a few mV at 5 uA

* degenerated pair
Nin1 d1 vs s1 vss nmos_slvt l=20n nfin=8 $ slvt keeps the tail near 50 mV at vs - vref = -150 mV
Nin2 d2 vref s2 vss nmos_slvt l=20n nfin=8 $ matches the vs side
Rdeg s1 s2 {65k*rscale} $ sets 13 uS at code 128
Nload1 d1 d1 vdd vdd pmos_lvt l=40n nfin=32 $ twice the code 128 bank, 40n for low DIBL offset
Nload2 d2 d2 vdd vdd pmos_lvt l=40n nfin=32 $ matches the vs side

* sink mirror
Nfold n3 d2 vdd vdd pmos_lvt l=40n nfin=8 $ quarter current keeps the sink path light
Nsinkref n3 n3 vss vss nmos_lvt l=40n nfin=8 $ sets the sink gain equal to the source gain

* trim banks switch the mirror gates so that no node floats
Ntrimn0 tb0 t0 vss vss nmos_lvt l=20n nfin=1 $ minimum inverter
Ntrimp0 tb0 t0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum inverter
Ntrimn1 tb1 t1 vss vss nmos_lvt l=20n nfin=1 $ minimum inverter
Ntrimp1 tb1 t1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum inverter
Ntrimn2 tb2 t2 vss vss nmos_lvt l=20n nfin=1 $ minimum inverter
Ntrimp2 tb2 t2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum inverter
Ntrimn3 tb3 t3 vss vss nmos_lvt l=20n nfin=1 $ minimum inverter
Ntrimp3 tb3 t3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum inverter
Ntrimn4 tb4 t4 vss vss nmos_lvt l=20n nfin=1 $ minimum inverter
Ntrimp4 tb4 t4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum inverter
Ntrimn5 tb5 t5 vss vss nmos_lvt l=20n nfin=1 $ minimum inverter
Ntrimp5 tb5 t5 vdd vdd pmos_lvt l=20n nfin=1 $ minimum inverter
Ntrimn6 tb6 t6 vss vss nmos_lvt l=20n nfin=1 $ minimum inverter
Ntrimp6 tb6 t6 vdd vdd pmos_lvt l=20n nfin=1 $ minimum inverter
Ntrimn7 tb7 t7 vss vss nmos_lvt l=20n nfin=1 $ minimum inverter
Ntrimp7 tb7 t7 vdd vdd pmos_lvt l=20n nfin=1 $ minimum inverter
Npass0 gp0 tb0 d1 vdd pmos_lvt l=20n nfin=1 $ gate switch carries no dc current
Npull0 gp0 t0 vdd vdd pmos_lvt l=20n nfin=1 $ holds an unused bit off
Nnpass0 gn0 t0 n3 vss nmos_lvt l=20n nfin=1 $ gate switch carries no dc current
Nnpull0 gn0 tb0 vss vss nmos_lvt l=20n nfin=1 $ holds an unused bit off
Npass1 gp1 tb1 d1 vdd pmos_lvt l=20n nfin=1 $ gate switch carries no dc current
Npull1 gp1 t1 vdd vdd pmos_lvt l=20n nfin=1 $ holds an unused bit off
Nnpass1 gn1 t1 n3 vss nmos_lvt l=20n nfin=1 $ gate switch carries no dc current
Nnpull1 gn1 tb1 vss vss nmos_lvt l=20n nfin=1 $ holds an unused bit off
Npass2 gp2 tb2 d1 vdd pmos_lvt l=20n nfin=1 $ gate switch carries no dc current
Npull2 gp2 t2 vdd vdd pmos_lvt l=20n nfin=1 $ holds an unused bit off
Nnpass2 gn2 t2 n3 vss nmos_lvt l=20n nfin=1 $ gate switch carries no dc current
Nnpull2 gn2 tb2 vss vss nmos_lvt l=20n nfin=1 $ holds an unused bit off
Npass3 gp3 tb3 d1 vdd pmos_lvt l=20n nfin=1 $ gate switch carries no dc current
Npull3 gp3 t3 vdd vdd pmos_lvt l=20n nfin=1 $ holds an unused bit off
Nnpass3 gn3 t3 n3 vss nmos_lvt l=20n nfin=1 $ gate switch carries no dc current
Nnpull3 gn3 tb3 vss vss nmos_lvt l=20n nfin=1 $ holds an unused bit off
Npass4 gp4 tb4 d1 vdd pmos_lvt l=20n nfin=1 $ gate switch carries no dc current
Npull4 gp4 t4 vdd vdd pmos_lvt l=20n nfin=1 $ holds an unused bit off
Nnpass4 gn4 t4 n3 vss nmos_lvt l=20n nfin=1 $ gate switch carries no dc current
Nnpull4 gn4 tb4 vss vss nmos_lvt l=20n nfin=1 $ holds an unused bit off
Npass5 gp5 tb5 d1 vdd pmos_lvt l=20n nfin=1 $ gate switch carries no dc current
Npull5 gp5 t5 vdd vdd pmos_lvt l=20n nfin=1 $ holds an unused bit off
Nnpass5 gn5 t5 n3 vss nmos_lvt l=20n nfin=1 $ gate switch carries no dc current
Nnpull5 gn5 tb5 vss vss nmos_lvt l=20n nfin=1 $ holds an unused bit off
Npass6 gp6 tb6 d1 vdd pmos_lvt l=20n nfin=1 $ gate switch carries no dc current
Npull6 gp6 t6 vdd vdd pmos_lvt l=20n nfin=1 $ holds an unused bit off
Nnpass6 gn6 t6 n3 vss nmos_lvt l=20n nfin=1 $ gate switch carries no dc current
Nnpull6 gn6 tb6 vss vss nmos_lvt l=20n nfin=1 $ holds an unused bit off
Npass7 gp7 tb7 d1 vdd pmos_lvt l=20n nfin=1 $ gate switch carries no dc current
Npull7 gp7 t7 vdd vdd pmos_lvt l=20n nfin=1 $ holds an unused bit off
Nnpass7 gn7 t7 n3 vss nmos_lvt l=20n nfin=1 $ gate switch carries no dc current
Nnpull7 gn7 tb7 vss vss nmos_lvt l=20n nfin=1 $ holds an unused bit off
Nsrc0 out gp0 vdd vdd pmos_lvt l=374n nfin=1 $ weight 1, length set for an eighth of a 40n unit
Nsnk0 out gn0 vss vss nmos_lvt l=374n nfin=1 $ weight 1, length set for an eighth of a 40n unit
Nsrc1 out gp1 vdd vdd pmos_lvt l=182n nfin=1 $ weight 2, length set for a quarter of a 40n unit
Nsnk1 out gn1 vss vss nmos_lvt l=182n nfin=1 $ weight 2, length set for a quarter of a 40n unit
Nsrc2 out gp2 vdd vdd pmos_lvt l=86n nfin=1 $ weight 4, length set for half a 40n unit
Nsnk2 out gn2 vss vss nmos_lvt l=86n nfin=1 $ weight 4, length set for half a 40n unit
Nsrc3 out gp3 vdd vdd pmos_lvt l=40n nfin=1 $ weight 8
Nsnk3 out gn3 vss vss nmos_lvt l=40n nfin=1 $ weight 8
Nsrc4 out gp4 vdd vdd pmos_lvt l=40n nfin=2 $ weight 16
Nsnk4 out gn4 vss vss nmos_lvt l=40n nfin=2 $ weight 16
Nsrc5 out gp5 vdd vdd pmos_lvt l=40n nfin=4 $ weight 32
Nsnk5 out gn5 vss vss nmos_lvt l=40n nfin=4 $ weight 32
Nsrc6 out gp6 vdd vdd pmos_lvt l=40n nfin=8 $ weight 64
Nsnk6 out gn6 vss vss nmos_lvt l=40n nfin=8 $ weight 64
Nsrc7 out gp7 vdd vdd pmos_lvt l=40n nfin=16 $ weight 128
Nsnk7 out gn7 vss vss nmos_lvt l=40n nfin=16 $ weight 128

Cw_tail tail vss {cwire*wscale}
Cw_enable enable vss {cwire*wscale}
Cw_s1 s1 vss {cwire*wscale}
Cw_s2 s2 vss {cwire*wscale}
Cw_d1 d1 vss {cwire*wscale}
Cw_d2 d2 vss {cwire*wscale}
Cw_n3 n3 vss {cwire*wscale}
Cw_tb0 tb0 vss {cwire*wscale}
Cw_tb1 tb1 vss {cwire*wscale}
Cw_tb2 tb2 vss {cwire*wscale}
Cw_tb3 tb3 vss {cwire*wscale}
Cw_tb4 tb4 vss {cwire*wscale}
Cw_tb5 tb5 vss {cwire*wscale}
Cw_tb6 tb6 vss {cwire*wscale}
Cw_tb7 tb7 vss {cwire*wscale}
Cw_gp0 gp0 vss {cwire*wscale}
Cw_gp1 gp1 vss {cwire*wscale}
Cw_gp2 gp2 vss {cwire*wscale}
Cw_gp3 gp3 vss {cwire*wscale}
Cw_gp4 gp4 vss {cwire*wscale}
Cw_gp5 gp5 vss {cwire*wscale}
Cw_gp6 gp6 vss {cwire*wscale}
Cw_gp7 gp7 vss {cwire*wscale}
Cw_gn0 gn0 vss {cwire*wscale}
Cw_gn1 gn1 vss {cwire*wscale}
Cw_gn2 gn2 vss {cwire*wscale}
Cw_gn3 gn3 vss {cwire*wscale}
Cw_gn4 gn4 vss {cwire*wscale}
Cw_gn5 gn5 vss {cwire*wscale}
Cw_gn6 gn6 vss {cwire*wscale}
Cw_gn7 gn7 vss {cwire*wscale}
.ends

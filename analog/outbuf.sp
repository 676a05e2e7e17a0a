.subckt outbuf in clk_p clk_n vdd vss

* level-matched input
Cc in a {4f*cscale} $ ring node load agreed with the ring
Rf a b {200k*rscale} $ self bias, high-pass corner far below 4.5 GHz
Na_n b a vss vss nmos_lvt l=20n nfin=3 $ ring node load assumed by the ring
Na_p b a vdd vdd pmos_lvt l=20n nfin=3 $ ring node load assumed by the ring

* restoring stage
* the duty cycle is most sensitive to this stage, because node b has the slowest edges
Nb_n c b vss vss nmos_lvt l=20n nfin=7 $ fanout near four from the biased stage
Nb_p c b vdd vdd pmos_lvt l=20n nfin=9 $ p to n ratio centres the duty over corners

* phase split
Np1_n p1 c vss vss nmos_lvt l=20n nfin=8 $ predriver, fanout near three
Np1_p p1 c vdd vdd pmos_lvt l=20n nfin=10 $ predriver, balances rise and fall
Ntg_n n1 vdd c vss nmos_lvt l=20n nfin=9 $ always on, matches the predriver delay
Ntg_p n1 vss c vdd pmos_lvt l=20n nfin=9 $ always on, matches the predriver delay
Nkp_n n1 p1 vss vss nmos_lvt l=20n nfin=3 $ weak cross couple aligns the phases
Nkp_p n1 p1 vdd vdd pmos_lvt l=20n nfin=3 $ weak cross couple aligns the phases
Nkn_n p1 n1 vss vss nmos_lvt l=20n nfin=3 $ weak cross couple aligns the phases
Nkn_p p1 n1 vdd vdd pmos_lvt l=20n nfin=3 $ weak cross couple aligns the phases

* output drivers
Npo_n clk_p p1 vss vss nmos_lvt l=20n nfin=24 $ 12 ps edges into the 20 fF clock driver
Npo_p clk_p p1 vdd vdd pmos_lvt l=20n nfin=29 $ 12 ps edges, matched to the pull-down
Nno_n clk_n n1 vss vss nmos_lvt l=20n nfin=24 $ 12 ps edges into the 20 fF clock driver
Nno_p clk_n n1 vdd vdd pmos_lvt l=20n nfin=29 $ 12 ps edges, matched to the pull-down
Nko_n clk_n clk_p vss vss nmos_lvt l=20n nfin=4 $ output cross couple trims skew
Nko_p clk_n clk_p vdd vdd pmos_lvt l=20n nfin=5 $ output cross couple trims skew
Nkq_n clk_p clk_n vss vss nmos_lvt l=20n nfin=4 $ output cross couple trims skew
Nkq_p clk_p clk_n vdd vdd pmos_lvt l=20n nfin=5 $ output cross couple trims skew

Cw_a a vss {cwire*wscale}
Cw_b b vss {cwire*wscale}
Cw_c c vss {cwire*wscale}
Cw_p1 p1 vss {cwire*wscale}
Cw_n1 n1 vss {cwire*wscale}
.ends

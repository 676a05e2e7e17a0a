.subckt refbuf ref samp samp_b pulse refclk vdd vss

* input squaring
Nin_n ref_b ref vss vss nmos_lvt l=20n nfin=2 $ light load on the 50 ohm reference
Nin_p ref_b ref vdd vdd pmos_lvt l=20n nfin=2 $ light load on the 50 ohm reference
Nre_n ref_f ref_b vss vss nmos_lvt l=20n nfin=4 $ fans out to gates, delay line and refclk
Nre_p ref_f ref_b vdd vdd pmos_lvt l=20n nfin=4 $ fans out to gates, delay line and refclk

* logic clock
Nrc_n refclk ref_b vss vss nmos_lvt l=20n nfin=2 $ 1 fF logic clock load
Nrc_p refclk ref_b vdd vdd pmos_lvt l=20n nfin=2 $ 1 fF logic clock load

* guard delay line
* the pump window follows only the pull-downs of the weak stages, which spread least over corners
Nw1_n d1 ref_f vss vss nmos_slvt l=40n nfin=1 $ weak stage into a heavy gate sets the guard
Nw1_p d1 ref_f vdd vdd pmos_slvt l=40n nfin=1 $ weak stage into a heavy gate sets the guard
Nh1_n d2 d1 vss vss nmos_slvt l=40n nfin=23 $ gate load of the guard, no tied-off caps
Nh1_p d2 d1 vdd vdd pmos_slvt l=40n nfin=23 $ gate load of the guard, no tied-off caps
Nw2_n d3 d2 vss vss nmos_slvt l=40n nfin=1 $ weak stage into a heavy gate sets the guard
Nw2_p d3 d2 vdd vdd pmos_slvt l=40n nfin=1 $ weak stage into a heavy gate sets the guard
Nh2_n d4 d3 vss vss nmos_slvt l=40n nfin=23 $ gate load of the guard, no tied-off caps
Nh2_p d4 d3 vdd vdd pmos_slvt l=40n nfin=23 $ gate load of the guard, no tied-off caps
Nw3_n d5 d4 vss vss nmos_slvt l=40n nfin=1 $ weak stage into a heavy gate sets the guard
Nw3_p d5 d4 vdd vdd pmos_slvt l=40n nfin=1 $ weak stage into a heavy gate sets the guard
Nh3_n d6 d5 vss vss nmos_slvt l=40n nfin=23 $ gate load of the guard, no tied-off caps
Nh3_p d6 d5 vdd vdd pmos_slvt l=40n nfin=23 $ gate load of the guard, no tied-off caps
Nw4_n d7 d6 vss vss nmos_slvt l=40n nfin=1 $ weak stage into a heavy gate sets the guard
Nw4_p d7 d6 vdd vdd pmos_slvt l=40n nfin=1 $ weak stage into a heavy gate sets the guard
Nh4_n ref_d d7 vss vss nmos_slvt l=40n nfin=23 $ gate load of the guard, no tied-off caps
Nh4_p ref_d d7 vdd vdd pmos_slvt l=40n nfin=23 $ gate load of the guard, no tied-off caps

* track gate, falls on ref rise and rises a guard after ref falls
Nx_na x ref_f vss vss nmos_lvt l=20n nfin=3 $ sampling edge path, kept fast
Nx_nb x ref_d vss vss nmos_lvt l=20n nfin=3 $ matches the ref_f pull-down
Nx_pa x_s ref_d vdd vdd pmos_lvt l=20n nfin=4 $ series pair, doubled for rise time
Nx_pb x ref_f x_s vdd pmos_lvt l=20n nfin=4 $ series pair, doubled for rise time

* complementary drivers
Nsa_n sa x vss vss nmos_lvt l=20n nfin=2 $ matched to the pass gate delay
Nsa_p sa x vdd vdd pmos_lvt l=20n nfin=2 $ matched to the pass gate delay
Ntg_n sb vdd x vss nmos_lvt l=20n nfin=2 $ always on, stands in for an inverter delay
Ntg_p sb vss x vdd pmos_lvt l=20n nfin=2 $ always on, stands in for an inverter delay
Nka_n sb sa vss vss nmos_lvt l=20n nfin=1 $ weak cross couple aligns the two phases
Nka_p sb sa vdd vdd pmos_lvt l=20n nfin=1 $ weak cross couple aligns the two phases
Nkb_n sa sb vss vss nmos_lvt l=20n nfin=1 $ weak cross couple aligns the two phases
Nkb_p sa sb vdd vdd pmos_lvt l=20n nfin=1 $ weak cross couple aligns the two phases
Nso_n samp sa vss vss nmos_lvt l=20n nfin=5 $ sharp edge into 2 fF of sampler gates
Nso_p samp sa vdd vdd pmos_lvt l=20n nfin=5 $ sharp edge into 2 fF of sampler gates
Nsb_n samp_b sb vss vss nmos_lvt l=20n nfin=5 $ sharp edge into 2 fF of sampler gates
Nsb_p samp_b sb vdd vdd pmos_lvt l=20n nfin=5 $ sharp edge into 2 fF of sampler gates
Nko_n samp_b samp vss vss nmos_lvt l=20n nfin=1 $ output cross couple trims residual skew
Nko_p samp_b samp vdd vdd pmos_lvt l=20n nfin=1 $ output cross couple trims residual skew
Nkp_n samp samp_b vss vss nmos_lvt l=20n nfin=1 $ output cross couple trims residual skew
Nkp_p samp samp_b vdd vdd pmos_lvt l=20n nfin=1 $ output cross couple trims residual skew

* pump window, ref and its delayed copy both high
Npa_n pn_s ref_f vss vss nmos_lvt l=20n nfin=2 $ series pair for the falling edge
Npb_n pn ref_d pn_s vss nmos_lvt l=20n nfin=2 $ series pair for the falling edge
Npa_p pn ref_f vdd vdd pmos_lvt l=20n nfin=1 $ parallel pull-up
Npb_p pn ref_d vdd vdd pmos_lvt l=20n nfin=1 $ parallel pull-up
Npo_n pulse pn vss vss nmos_lvt l=20n nfin=2 $ drives the pump tail switch
Npo_p pulse pn vdd vdd pmos_lvt l=20n nfin=2 $ drives the pump tail switch

Cw_ref_b ref_b vss {cwire*wscale}
Cw_ref_f ref_f vss {cwire*wscale}
Cw_d1 d1 vss {cwire*wscale}
Cw_d2 d2 vss {cwire*wscale}
Cw_d3 d3 vss {cwire*wscale}
Cw_d4 d4 vss {cwire*wscale}
Cw_d5 d5 vss {cwire*wscale}
Cw_d6 d6 vss {cwire*wscale}
Cw_d7 d7 vss {cwire*wscale}
Cw_ref_d ref_d vss {cwire*wscale}
Cw_x x vss {cwire*wscale}
Cw_x_s x_s vss {cwire*wscale}
Cw_sa sa vss {cwire*wscale}
Cw_sb sb vss {cwire*wscale}
Cw_pn pn vss {cwire*wscale}
Cw_pn_s pn_s vss {cwire*wscale}
.ends

.subckt prescaler in s0 s1 s2 s3 sc1 sc2 sc3 vdd vss

* level-matched input
Ccouple in gate {4f*cscale} $ ring node load agreed with the ring
Rbias clock gate {200k*rscale} $ self bias, high-pass corner far below 4.5 GHz
Nninput clock gate vss vss nmos_lvt l=20n nfin=3 $ ring-side load agreed with the ring
Npinput clock gate vdd vdd pmos_lvt l=20n nfin=3 $ ring-side load agreed with the ring
Cw_gate gate vss {cwire*wscale}
Cw_clock clock vss {cwire*wscale}

* ripple of four toggles
Xstage0 clock q0 s0 vdd vss prescaler_fast
Xstage1 q0 q1 s1 vdd vss prescaler_slow
Xstage2 q1 q2 s2 vdd vss prescaler_slow
Xstage3 q2 q3 s3 vdd vss prescaler_slow
Cw_q0 q0 vss {cwire*wscale}
Cw_q1 q1 vss {cwire*wscale}
Cw_q2 q2 vss {cwire*wscale}
Cw_q3 q3 vss {cwire*wscale}

* stage bits copied on the edge where they hold
Xcopy1 s0 q1 sc1 vdd vss prescaler_copy
Xcopy2 s1 q2 sc2 vdd vss prescaler_copy
Xcopy3 s2 q3 sc3 vdd vss prescaler_copy
.ends

* tspc flip-flop on the rising clock edge, s = d as sampled
.subckt prescaler_copy clk d s vdd vss
Npd p1 d vdd vdd pmos_lvt l=20n nfin=1 $ minimum load on q, which settles half a clock period ahead
Npa a clk p1 vdd pmos_lvt l=20n nfin=1 $ minimum load on the stage bit, clock runs at 7 GHz or less
Nna a d vss vss nmos_lvt l=20n nfin=1 $ minimum load on q, which settles half a clock period ahead
Npb b clk vdd vdd pmos_lvt l=20n nfin=1 $ minimum load on the stage bit, clock runs at 7 GHz or less
Nnb b a x vss nmos_lvt l=20n nfin=1 $ minimum, clock runs at 7 GHz or less
Nnx x clk vss vss nmos_lvt l=20n nfin=1 $ minimum load on the stage bit, clock runs at 7 GHz or less
Npq q b vdd vdd pmos_lvt l=20n nfin=1 $ minimum, drives only the buffer
Nnq q clk y vss nmos_lvt l=20n nfin=1 $ minimum load on the stage bit, drives only the buffer
Nny y b vss vss nmos_lvt l=20n nfin=1 $ minimum, drives only the buffer
Nns s q vss vss nmos_lvt l=20n nfin=1 $ same buffer as the stage bit, same port load
Nps s q vdd vdd pmos_lvt l=20n nfin=1 $ same buffer as the stage bit, same port load
Cw_p1 p1 vss {cwire*wscale}
Cw_a a vss {cwire*wscale}
Cw_b b vss {cwire*wscale}
Cw_x x vss {cwire*wscale}
Cw_y y vss {cwire*wscale}
Cw_q q vss {cwire*wscale}
.ends

* tspc toggle on the rising clock edge, q fed back as d
.subckt prescaler_fast clk q s vdd vss
Npd p1 q vdd vdd pmos_lvt l=20n nfin=2 $ precharges a within half of a 14 GHz period
Npa a clk p1 vdd pmos_lvt l=20n nfin=2 $ in series with npd, matched to it
Nna a q vss vss nmos_lvt l=20n nfin=1 $ discharges a while clk is high, has half a period
Npb b clk vdd vdd pmos_lvt l=20n nfin=2 $ precharges b during the low phase
Nnb b a x vss nmos_lvt l=20n nfin=2 $ evaluation stack, sets the clk-to-b delay
Nnx x clk vss vss nmos_lvt l=20n nfin=2 $ evaluation stack, sets the clk-to-b delay
Npq q b vdd vdd pmos_lvt l=20n nfin=2 $ drives q, the next stage clock and the buffer
Nnq q clk y vss nmos_lvt l=20n nfin=2 $ stacked pull-down of q
Nny y b vss vss nmos_lvt l=20n nfin=2 $ stacked pull-down of q
Nns s q vss vss nmos_lvt l=20n nfin=1 $ smallest buffer, keeps the 1 fF port off q
Nps s q vdd vdd pmos_lvt l=20n nfin=1 $ smallest buffer, keeps the 1 fF port off q
Cw_p1 p1 vss {cwire*wscale}
Cw_a a vss {cwire*wscale}
Cw_b b vss {cwire*wscale}
Cw_x x vss {cwire*wscale}
Cw_y y vss {cwire*wscale}
.ends

.subckt prescaler_slow clk q s vdd vss
Npd p1 q vdd vdd pmos_lvt l=20n nfin=1 $ minimum, stage runs at 7 GHz or less
Npa a clk p1 vdd pmos_lvt l=20n nfin=1 $ minimum, stage runs at 7 GHz or less
Nna a q vss vss nmos_lvt l=20n nfin=1 $ minimum, stage runs at 7 GHz or less
Npb b clk vdd vdd pmos_lvt l=20n nfin=1 $ minimum, stage runs at 7 GHz or less
Nnb b a x vss nmos_lvt l=20n nfin=1 $ minimum, stage runs at 7 GHz or less
Nnx x clk vss vss nmos_lvt l=20n nfin=1 $ minimum, stage runs at 7 GHz or less
Npq q b vdd vdd pmos_lvt l=20n nfin=1 $ minimum, stage runs at 7 GHz or less
Nnq q clk y vss nmos_lvt l=20n nfin=1 $ minimum, stage runs at 7 GHz or less
Nny y b vss vss nmos_lvt l=20n nfin=1 $ minimum, stage runs at 7 GHz or less
Nns s q vss vss nmos_lvt l=20n nfin=1 $ smallest buffer, keeps the 1 fF port off q
Nps s q vdd vdd pmos_lvt l=20n nfin=1 $ smallest buffer, keeps the 1 fF port off q
Cw_p1 p1 vss {cwire*wscale}
Cw_a a vss {cwire*wscale}
Cw_b b vss {cwire*wscale}
Cw_x x vss {cwire*wscale}
Cw_y y vss {cwire*wscale}
.ends

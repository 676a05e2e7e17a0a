.subckt ring vtune b0 b1 b2 b3 b4 b5 iring n1 n2 n3 vring vdd vss

* header mirror
Nbias iring iring vdd vdd pmos_lvt l=40n nfin=4 $ 5 uA a fin from the 20 uA sink
Nhead vring iring vdd vdd pmos_lvt l=40n nfin=72 $ about 300 uA, leaves vring near 0.56 V
Cdec vring vss {50f*cscale} $ holds the starved rail over a cycle

* n1 alone couples to the rail, so a supply or bias ramp pushes the ring off
* its balanced operating point and it starts without initial conditions.
Ckick n1 vring {0.2f*cscale} $ breaks the balanced equilibrium so the ring starts

* ring
Nn1 n2 n1 vss vss nmos_lvt l=40n nfin=30 $ 10.7 GHz at code 63, double length for flicker
Np1 n2 n1 vring vring pmos_lvt l=40n nfin=30 $ same fins as the nmos, 49% duty at the node mean
Nn2 n3 n2 vss vss nmos_lvt l=40n nfin=30 $ 10.7 GHz at code 63, double length for flicker
Np2 n3 n2 vring vring pmos_lvt l=40n nfin=30 $ same fins as the nmos, 49% duty at the node mean
Nn3 n1 n3 vss vss nmos_lvt l=40n nfin=30 $ 10.7 GHz at code 63, double length for flicker
Np3 n1 n3 vring vring pmos_lvt l=40n nfin=30 $ same fins as the nmos, 49% duty at the node mean

* band switches
Nsn0 c0 b0 vss vss nmos_lvt l=20n nfin=1 $ settles its gate net within 0.2 ns of a band change
Nsp0 c0 b0 vring vring pmos_lvt l=20n nfin=1 $ settles its gate net within 0.2 ns of a band change
Nsn1 c1 b1 vss vss nmos_lvt l=20n nfin=1 $ settles its gate net within 0.2 ns of a band change
Nsp1 c1 b1 vring vring pmos_lvt l=20n nfin=1 $ settles its gate net within 0.2 ns of a band change
Nsn2 c2 b2 vss vss nmos_lvt l=20n nfin=2 $ settles its gate net within 0.2 ns of a band change
Nsp2 c2 b2 vring vring pmos_lvt l=20n nfin=2 $ settles its gate net within 0.2 ns of a band change
Nsn3 c3 b3 vss vss nmos_lvt l=20n nfin=4 $ settles its gate net within 0.2 ns of a band change
Nsp3 c3 b3 vring vring pmos_lvt l=20n nfin=4 $ settles its gate net within 0.2 ns of a band change
Nsn4 c4 b4 vss vss nmos_lvt l=20n nfin=8 $ settles its gate net within 0.2 ns of a band change
Nsp4 c4 b4 vring vring pmos_lvt l=20n nfin=8 $ settles its gate net within 0.2 ns of a band change
Nsn5 c5 b5 vss vss nmos_lvt l=20n nfin=16 $ settles its gate net within 0.2 ns of a band change
Nsp5 c5 b5 vring vring pmos_lvt l=20n nfin=16 $ settles its gate net within 0.2 ns of a band change

* band bank
* A cleared bit puts its gate at vring, so the channel forms while the node sits low, and
* a set bit grounds the gate and leaves only overlap capacitance. The unit cell is 6 fins.
* Bit k is drawn as one device of 6*2^k fins and its gate net carries the wire loads of
* its 3*2^k unit cells lumped, to keep the loop simulation affordable.
Nk10 n1 c0 n1 vss nmos_slvt l=40n nfin=6 $ one unit cell
Nk11 n1 c1 n1 vss nmos_slvt l=40n nfin=12 $ two unit cells
Nk12 n1 c2 n1 vss nmos_slvt l=40n nfin=24 $ four unit cells
Nk13 n1 c3 n1 vss nmos_slvt l=40n nfin=48 $ eight unit cells
Nk14 n1 c4 n1 vss nmos_slvt l=40n nfin=96 $ sixteen unit cells
Nk15 n1 c5 n1 vss nmos_slvt l=40n nfin=192 $ thirty-two unit cells
Nk20 n2 c0 n2 vss nmos_slvt l=40n nfin=6 $ one unit cell
Nk21 n2 c1 n2 vss nmos_slvt l=40n nfin=12 $ two unit cells
Nk22 n2 c2 n2 vss nmos_slvt l=40n nfin=24 $ four unit cells
Nk23 n2 c3 n2 vss nmos_slvt l=40n nfin=48 $ eight unit cells
Nk24 n2 c4 n2 vss nmos_slvt l=40n nfin=96 $ sixteen unit cells
Nk25 n2 c5 n2 vss nmos_slvt l=40n nfin=192 $ thirty-two unit cells
Nk30 n3 c0 n3 vss nmos_slvt l=40n nfin=6 $ one unit cell
Nk31 n3 c1 n3 vss nmos_slvt l=40n nfin=12 $ two unit cells
Nk32 n3 c2 n3 vss nmos_slvt l=40n nfin=24 $ four unit cells
Nk33 n3 c3 n3 vss nmos_slvt l=40n nfin=48 $ eight unit cells
Nk34 n3 c4 n3 vss nmos_slvt l=40n nfin=96 $ sixteen unit cells
Nk35 n3 c5 n3 vss nmos_slvt l=40n nfin=192 $ thirty-two unit cells

* fine varactors
Nv1 vtune n1 vtune vss nmos_slvt l=40n nfin=22 $ spans 1.6 band steps
Nv2 vtune n2 vtune vss nmos_slvt l=40n nfin=22 $ spans 1.6 band steps
Nv3 vtune n3 vtune vss nmos_slvt l=40n nfin=22 $ spans 1.6 band steps

Cw_c0 c0 vss {3*cwire*wscale}
Cw_c1 c1 vss {6*cwire*wscale}
Cw_c2 c2 vss {12*cwire*wscale}
Cw_c3 c3 vss {24*cwire*wscale}
Cw_c4 c4 vss {48*cwire*wscale}
Cw_c5 c5 vss {96*cwire*wscale}
.ends

.subckt ring vtune b0 b1 b2 b3 b4 b5 vstab n1 n2 n3 vring vdd vss

* a rail or supply ramp couples into n1 alone, so the ring leaves its balanced point
Ckick n1 vring {0.2f*cscale} $ breaks the balanced equilibrium so the ring starts

* ring
Nn1 n2 n1 vss vss nmos_lvt l=40n nfin=45 $ 9.1 GHz at code 63 at ss on a 0.51 V rail, double length for flicker
Np1 n2 n1 vring vring pmos_lvt l=40n nfin=45 $ same fins as the nmos for a centred duty
Nn2 n3 n2 vss vss nmos_lvt l=40n nfin=45 $ 9.1 GHz at code 63 at ss on a 0.51 V rail, double length for flicker
Np2 n3 n2 vring vring pmos_lvt l=40n nfin=45 $ same fins as the nmos for a centred duty
Nn3 n1 n3 vss vss nmos_lvt l=40n nfin=45 $ 9.1 GHz at code 63 at ss on a 0.51 V rail, double length for flicker
Np3 n1 n3 vring vring pmos_lvt l=40n nfin=45 $ same fins as the nmos for a centred duty

* band switches
Nsn0 c0 b0 vss vss nmos_lvt l=20n nfin=2 $ settles its gate net within 0.2 ns of a band change
Nsp0 c0 b0 vring vring pmos_lvt l=20n nfin=2 $ settles its gate net within 0.2 ns of a band change
Nsn1 c1 b1 vss vss nmos_lvt l=20n nfin=2 $ settles its gate net within 0.2 ns of a band change
Nsp1 c1 b1 vring vring pmos_lvt l=20n nfin=2 $ settles its gate net within 0.2 ns of a band change
Nsn2 c2 b2 vss vss nmos_lvt l=20n nfin=4 $ settles its gate net within 0.2 ns of a band change
Nsp2 c2 b2 vring vring pmos_lvt l=20n nfin=4 $ settles its gate net within 0.2 ns of a band change
Nsn3 c3 b3 vss vss nmos_lvt l=20n nfin=8 $ settles its gate net within 0.2 ns of a band change
Nsp3 c3 b3 vring vring pmos_lvt l=20n nfin=8 $ settles its gate net within 0.2 ns of a band change
Nsn4 c4 b4 vss vss nmos_lvt l=20n nfin=16 $ settles its gate net within 0.2 ns of a band change
Nsp4 c4 b4 vring vring pmos_lvt l=20n nfin=16 $ settles its gate net within 0.2 ns of a band change
Nsn5 c5 b5 vss vss nmos_lvt l=20n nfin=32 $ settles its gate net within 0.2 ns of a band change
Nsp5 c5 b5 vring vring pmos_lvt l=20n nfin=32 $ settles its gate net within 0.2 ns of a band change

* band bank
* A cleared bit puts its gate at vring, so the channel forms while the node sits low, and a set
* bit grounds the gate and leaves only the overlap and fringe capacitance. The cells are 80 nm
* long because the channel capacitance grows with length while the overlap does not, which
* doubles the bank's on-to-off ratio. The unit cell is 6 fins. Bit k is drawn as one device of 6*2^k fins and its gate
* net carries the wire loads of its 3*2^k unit cells lumped, to keep the loop simulation affordable.
Nk10 n1 c0 n1 vss nmos_slvt l=80n nfin=6 $ one unit cell
Nk11 n1 c1 n1 vss nmos_slvt l=80n nfin=12 $ two unit cells
Nk12 n1 c2 n1 vss nmos_slvt l=80n nfin=24 $ four unit cells
Nk13 n1 c3 n1 vss nmos_slvt l=80n nfin=48 $ eight unit cells
Nk14 n1 c4 n1 vss nmos_slvt l=80n nfin=96 $ sixteen unit cells
Nk15 n1 c5 n1 vss nmos_slvt l=80n nfin=192 $ thirty-two unit cells
Nk20 n2 c0 n2 vss nmos_slvt l=80n nfin=6 $ one unit cell
Nk21 n2 c1 n2 vss nmos_slvt l=80n nfin=12 $ two unit cells
Nk22 n2 c2 n2 vss nmos_slvt l=80n nfin=24 $ four unit cells
Nk23 n2 c3 n2 vss nmos_slvt l=80n nfin=48 $ eight unit cells
Nk24 n2 c4 n2 vss nmos_slvt l=80n nfin=96 $ sixteen unit cells
Nk25 n2 c5 n2 vss nmos_slvt l=80n nfin=192 $ thirty-two unit cells
Nk30 n3 c0 n3 vss nmos_slvt l=80n nfin=6 $ one unit cell
Nk31 n3 c1 n3 vss nmos_slvt l=80n nfin=12 $ two unit cells
Nk32 n3 c2 n3 vss nmos_slvt l=80n nfin=24 $ four unit cells
Nk33 n3 c3 n3 vss nmos_slvt l=80n nfin=48 $ eight unit cells
Nk34 n3 c4 n3 vss nmos_slvt l=80n nfin=96 $ sixteen unit cells
Nk35 n3 c5 n3 vss nmos_slvt l=80n nfin=192 $ thirty-two unit cells

Cw_c0 c0 vss {3*cwire*wscale}
Cw_c1 c1 vss {6*cwire*wscale}
Cw_c2 c2 vss {12*cwire*wscale}
Cw_c3 c3 vss {24*cwire*wscale}
Cw_c4 c4 vss {48*cwire*wscale}
Cw_c5 c5 vss {96*cwire*wscale}

* fine path
* Each main varactor has its gate AC-coupled to its own node and held at vring on average, and
* its channel AC-coupled to the node that drives that node's inverter and held at vtune through a
* low resistor. The varactor then sees the difference of two nodes a third of a cycle apart, so
* its C-V transition is spread over 0.15 to 0.50 V and centred near vring less a threshold.
Cg1 n1 g1 {30f*cscale} $ thirty times the varactor, passes the whole node swing
Cg2 n2 g2 {30f*cscale} $ thirty times the varactor, passes the whole node swing
Cg3 n3 g3 {30f*cscale} $ thirty times the varactor, passes the whole node swing
Rg1 g1 vring {100k*rscale} $ settles in 3 ns, far above the loop bandwidth, and loads the node by under 1%
Rg2 g2 vring {100k*rscale} $ settles in 3 ns, far above the loop bandwidth, and loads the node by under 1%
Rg3 g3 vring {100k*rscale} $ settles in 3 ns, far above the loop bandwidth, and loads the node by under 1%
Cx1 n3 x1 {30f*cscale} $ thirty times the varactor, passes the whole node swing
Cx2 n1 x2 {30f*cscale} $ thirty times the varactor, passes the whole node swing
Cx3 n2 x3 {30f*cscale} $ thirty times the varactor, passes the whole node swing
Rx1 x1 vtune {10k*rscale} $ 0.3 ns tuning lag, well above the loop bandwidth
Rx2 x2 vtune {10k*rscale} $ 0.3 ns tuning lag, well above the loop bandwidth
Rx3 x3 vtune {10k*rscale} $ 0.3 ns tuning lag, well above the loop bandwidth
Nv1 x1 g1 x1 vss nmos_slvt l=80n nfin=5 $ carries most of the 1.6 band steps of fine span
Nv2 x2 g2 x2 vss nmos_slvt l=80n nfin=5 $ carries most of the 1.6 band steps of fine span
Nv3 x3 g3 x3 vss nmos_slvt l=80n nfin=5 $ carries most of the 1.6 band steps of fine span

* The correction varactors have their gate on vtune and their channel AC-coupled to the node
* at ground on average, so their capacitance rises with vtune in the middle of the range. That
* takes slope off the middle, where the main varactors are steepest.
Cs1 n1 s1 {1f*cscale} $ couples about 0.7 of the swing, which sets the width of the correction
Cs2 n2 s2 {1f*cscale} $ couples about 0.7 of the swing, which sets the width of the correction
Cs3 n3 s3 {1f*cscale} $ couples about 0.7 of the swing, which sets the width of the correction
Rs1 s1 vss {1meg*rscale} $ settles in 1 ns, and loads the node by about 2%
Rs2 s2 vss {1meg*rscale} $ settles in 1 ns, and loads the node by about 2%
Rs3 s3 vss {1meg*rscale} $ settles in 1 ns, and loads the node by about 2%
Nc1 s1 vtune s1 vss nmos_slvt l=96n nfin=2 $ a correction of about a tenth of the fine slope
Nc2 s2 vtune s2 vss nmos_slvt l=96n nfin=2 $ a correction of about a tenth of the fine slope
Nc3 s3 vtune s3 vss nmos_slvt l=96n nfin=2 $ a correction of about a tenth of the fine slope

* gate on the node and channel on vtune, so it acts at the bottom of the range only
Nd1 vtune n1 vtune vss nmos_slvt l=40n nfin=1 $ lifts the slope below 0.25 V at ss
Nd2 vtune n2 vtune vss nmos_slvt l=40n nfin=1 $ lifts the slope below 0.25 V at ss
Nd3 vtune n3 vtune vss nmos_slvt l=40n nfin=1 $ lifts the slope below 0.25 V at ss

Cw_g1 g1 vss {cwire*wscale}
Cw_g2 g2 vss {cwire*wscale}
Cw_g3 g3 vss {cwire*wscale}
Cw_x1 x1 vss {cwire*wscale}
Cw_x2 x2 vss {cwire*wscale}
Cw_x3 x3 vss {cwire*wscale}
Cw_s1 s1 vss {cwire*wscale}
Cw_s2 s2 vss {cwire*wscale}
Cw_s3 s3 vss {cwire*wscale}
.ends

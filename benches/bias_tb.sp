bias testbench
* the corner header (models, temp, vdd, rscale, cscale, cwire, wscale) is copied to corner.sp in the run folder
.include corner.sp
.include ../analog/bias.sp

.param tramp=1u
.param tforce=1.6u
.param tstep=1.7u
.param tedge=30p

* supply ramp with en tied high, then force at 1.6 us
Vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Ven en 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Vforce force 0 dc {vdd} pwl(0 0 {tforce} 0 {tforce+tedge} {vdd})
* code bits, each from a 1k logic driver
Vcode code 0 dc 0 pwl(0 57 {tstep} 57 {tstep+1f} 454)
Bcode0 drive0 0 V = v(vdd)*(floor((v(code)+0.25)/1) - 2*floor((v(code)+0.25)/2))
Bcode1 drive1 0 V = v(vdd)*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
Bcode2 drive2 0 V = v(vdd)*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
Bcode3 drive3 0 V = v(vdd)*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
Bcode4 drive4 0 V = v(vdd)*(floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32))
Bcode5 drive5 0 V = v(vdd)*(floor((v(code)+0.25)/32) - 2*floor((v(code)+0.25)/64))
Bcode6 drive6 0 V = v(vdd)*(floor((v(code)+0.25)/64) - 2*floor((v(code)+0.25)/128))
Bcode7 drive7 0 V = v(vdd)*(floor((v(code)+0.25)/128) - 2*floor((v(code)+0.25)/256))
Bcode8 drive8 0 V = v(vdd)*(floor((v(code)+0.25)/256) - 2*floor((v(code)+0.25)/512))
Rcode0 drive0 f0 1k
Rcode1 drive1 f1 1k
Rcode2 drive2 f2 1k
Rcode3 drive3 f3 1k
Rcode4 drive4 f4 1k
Rcode5 drive5 f5 1k
Rcode6 drive6 f6 1k
Rcode7 drive7 f7 1k
Rcode8 drive8 f8 1k

Xdut en vref ibias iring f0 f1 f2 f3 f4 f5 f6 f7 f8 force vforce vdd 0 bias

* pump input diode and ring header diode
Vmeas_ibias ibias ibias_load 0
Nload_ibias ibias_load ibias_load 0 0 nmos_lvt l=40n nfin=2
Vmeas_iring iring_load iring 0
Nload_iring iring_load iring_load vdd vdd pmos_lvt l=40n nfin=4

* loop filter with its force switches
Rswitch_c1 vforce vc1 200
Rswitch_tune vforce vtune 200
C1 vc1 0 {12.2p*cscale}
C2 vtune 0 {0.12p*cscale}
Rfilter vtune vc1 {10k*rscale}

Cw_en en 0 {cwire*wscale}
Cw_vref vref 0 {cwire*wscale}
Cw_ibias ibias 0 {cwire*wscale}
Cw_iring iring 0 {cwire*wscale}
Cw_force force 0 {cwire*wscale}
Cw_vforce vforce 0 {cwire*wscale}
Cw_f0 f0 0 {cwire*wscale}
Cw_f1 f1 0 {cwire*wscale}
Cw_f2 f2 0 {cwire*wscale}
Cw_f3 f3 0 {cwire*wscale}
Cw_f4 f4 0 {cwire*wscale}
Cw_f5 f5 0 {cwire*wscale}
Cw_f6 f6 0 {cwire*wscale}
Cw_f7 f7 0 {cwire*wscale}
Cw_f8 f8 0 {cwire*wscale}

.option method=trap
.control
set num_threads=1
save v(vdd) v(vref) v(vforce) v(vc1) i(Vdd) i(Vmeas_ibias) i(Vmeas_iring)
tran 10p 1.9u 0 100p

* start-up and bias currents with force low
meas tran t_ibias_90 when i(Vmeas_ibias)=4.5u rise=1
meas tran ibias_ua avg i(Vmeas_ibias) from=1.4u to=1.6u
meas tran iring_ua avg i(Vmeas_iring) from=1.4u to=1.6u
meas tran vref avg v(vref) from=1.4u to=1.6u
meas tran supply_idle avg i(Vdd) from=1.4u to=1.6u
meas tran vdd_final find v(vdd) at=1.6u
let start_us = t_ibias_90*1e6
let ibias_ua = ibias_ua*1e6
let iring_ua = iring_ua*1e6
let power_idle_uw = -supply_idle*vdd_final*1e6
print start_us ibias_ua iring_ua vref power_idle_uw

* force settling, code 57 to 454
meas tran vforce_57 find v(vc1) at=1.69u
meas tran vforce_454 find v(vc1) at=1.9u
meas tran supply_force avg i(Vdd) from=1.85u to=1.9u
let threshold = vforce_454 - 1m
meas tran t_settle when v(vc1)=$&threshold rise=last
let settle_ns = (t_settle - 1.7u)*1e9
let power_force_uw = -supply_force*vdd_final*1e6
print vforce_57 vforce_454 settle_ns power_force_uw

* static code sweep
dc Vcode 0 511 1
let vout = v(vforce)
let codes = vector(512)
let lsb = (vout[511] - vout[0])/511
let inl = (vout - vout[0] - codes*lsb)/lsb
let dnl = (vout[1,511] - vout[0,510])/lsb - 1
let ideal = 0.1 + codes*0.45/511
let vforce_min = vout[0]
let vforce_max = vout[511]
let lsb_mv = lsb*1e3
let inl_max = vecmax(abs(inl))
let dnl_max = vecmax(dnl)
let dnl_min = vecmin(dnl)
let error_max_mv = vecmax(abs(vout - ideal))*1e3
print vforce_min vforce_max lsb_mv inl_max dnl_max dnl_min error_max_mv
.endc
.end

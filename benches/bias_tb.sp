bias testbench
* the corner header (models, temp, vdd, rscale, cscale, cwire, wscale) is copied to corner.sp in the run folder
.include corner.sp
.include ../analog/bias.sp

.param tramp=1u
.param tforce=1.2u
.param tstep=1.3u
.param tstop_step=1.45u
.param tsweep=1.5u
.param tcode=1n
.param tedge=100p

* supply ramp with en tied high, then force at 1.2 us
* logic inputs get 100 ps edges, and force rises in 5 ps breakpoints under a 20 ps step limit,
* because the leg switches leaving their zero-current state otherwise stall the solver
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Ven en 0 pwl(0 0 {tramp} {vdd})
Vforce force 0 pwl(0 0 {tforce} 0 {tforce+1*tedge/20} {1*vdd/20} {tforce+2*tedge/20} {2*vdd/20} {tforce+3*tedge/20} {3*vdd/20} {tforce+4*tedge/20} {4*vdd/20} {tforce+5*tedge/20} {5*vdd/20} {tforce+6*tedge/20} {6*vdd/20} {tforce+7*tedge/20} {7*vdd/20} {tforce+8*tedge/20} {8*vdd/20} {tforce+9*tedge/20} {9*vdd/20} {tforce+10*tedge/20} {10*vdd/20} {tforce+11*tedge/20} {11*vdd/20} {tforce+12*tedge/20} {12*vdd/20} {tforce+13*tedge/20} {13*vdd/20} {tforce+14*tedge/20} {14*vdd/20} {tforce+15*tedge/20} {15*vdd/20} {tforce+16*tedge/20} {16*vdd/20} {tforce+17*tedge/20} {17*vdd/20} {tforce+18*tedge/20} {18*vdd/20} {tforce+19*tedge/20} {19*vdd/20} {tforce+20*tedge/20} {20*vdd/20})
* code bits, a step from 57 to 454 and then a counter through every code, each with 100 ps edges
Vstep0 step0 0 pwl(0 0 {tramp} {vdd} {tstep} {vdd} {tstep+tedge} 0)
Vcount0 f0 step0 pulse(0 {vdd} {tsweep+1*tcode} {tedge} {tedge} {1*tcode-tedge} {2*tcode})
Vstep1 step1 0 pwl(0 0 {tstep} 0 {tstep+tedge} {vdd} {tstop_step} {vdd} {tstop_step+tedge} 0)
Vcount1 f1 step1 pulse(0 {vdd} {tsweep+2*tcode} {tedge} {tedge} {2*tcode-tedge} {4*tcode})
Vstep2 step2 0 pwl(0 0 {tstep} 0 {tstep+tedge} {vdd} {tstop_step} {vdd} {tstop_step+tedge} 0)
Vcount2 f2 step2 pulse(0 {vdd} {tsweep+4*tcode} {tedge} {tedge} {4*tcode-tedge} {8*tcode})
Vstep3 step3 0 pwl(0 0 {tramp} {vdd} {tstep} {vdd} {tstep+tedge} 0)
Vcount3 f3 step3 pulse(0 {vdd} {tsweep+8*tcode} {tedge} {tedge} {8*tcode-tedge} {16*tcode})
Vstep4 step4 0 pwl(0 0 {tramp} {vdd} {tstep} {vdd} {tstep+tedge} 0)
Vcount4 f4 step4 pulse(0 {vdd} {tsweep+16*tcode} {tedge} {tedge} {16*tcode-tedge} {32*tcode})
Vstep5 step5 0 pwl(0 0 {tramp} {vdd} {tstep} {vdd} {tstep+tedge} 0)
Vcount5 f5 step5 pulse(0 {vdd} {tsweep+32*tcode} {tedge} {tedge} {32*tcode-tedge} {64*tcode})
Vstep6 step6 0 pwl(0 0 {tstep} 0 {tstep+tedge} {vdd} {tstop_step} {vdd} {tstop_step+tedge} 0)
Vcount6 f6 step6 pulse(0 {vdd} {tsweep+64*tcode} {tedge} {tedge} {64*tcode-tedge} {128*tcode})
Vstep7 step7 0 pwl(0 0 {tstep} 0 {tstep+tedge} {vdd} {tstop_step} {vdd} {tstop_step+tedge} 0)
Vcount7 f7 step7 pulse(0 {vdd} {tsweep+128*tcode} {tedge} {tedge} {128*tcode-tedge} {256*tcode})
Vstep8 step8 0 pwl(0 0 {tstep} 0 {tstep+tedge} {vdd} {tstop_step} {vdd} {tstop_step+tedge} 0)
Vcount8 f8 step8 pulse(0 {vdd} {tsweep+256*tcode} {tedge} {tedge} {256*tcode-tedge} {512*tcode})

Xdut en vref ibias iring f0 f1 f2 f3 f4 f5 f6 f7 f8 force vforce vdd 0 bias

* pump input diode and ring header diode
Vmeas_ibias ibias ibias_load 0
Nload_ibias ibias_load ibias_load 0 0 nmos_lvt l=40n nfin=2
Vmeas_iring iring_load iring 0
Nload_iring iring_load iring_load vdd vdd pmos_lvt l=40n nfin=4

* loop filter with its force switches, released before the code sweep
Sforce_c1 vforce vc1 released 0 force_switch
Sforce_tune vforce vtune released 0 force_switch
Vreleased released 0 pwl(0 1 {tstop_step} 1 {tstop_step+tedge} 0)
.model force_switch sw vt=0.5 vh=0 ron=200 roff=1e12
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
tran 10p 2.012u 0 20p

* start-up and bias currents with force low
meas tran t_ibias_90 when i(Vmeas_ibias)=4.5u rise=1
meas tran ibias_ua avg i(Vmeas_ibias) from=1.1u to=1.2u
meas tran iring_ua avg i(Vmeas_iring) from=1.1u to=1.2u
meas tran vref avg v(vref) from=1.1u to=1.2u
meas tran supply_idle avg i(Vdd) from=1.1u to=1.2u
meas tran vdd_final find v(vdd) at=1.2u
let start_us = t_ibias_90*1e6
let ibias_ua = ibias_ua*1e6
let iring_ua = iring_ua*1e6
let power_idle_uw = -supply_idle*vdd_final*1e6
print start_us ibias_ua iring_ua vref power_idle_uw

* force settling, code 57 to 454
meas tran vforce_57 find v(vc1) at=1.29u
meas tran vforce_454 find v(vc1) at=1.44u
meas tran supply_force avg i(Vdd) from=1.4u to=1.44u
let threshold = vforce_454 - 1m
meas tran t_settle when v(vc1)=$&threshold rise=last to=1.44u
let settle_ns = (t_settle - 1.3u)*1e9
let power_force_uw = -supply_force*vdd_final*1e6
print vforce_57 vforce_454 settle_ns power_force_uw

* code sweep, sampled at the end of each 1 ns code
let vout = vector(512)
let code = 0
while code < 512
  let tsample = 1.5u + (code + 0.9)*1n
  meas tran vcode find v(vforce) at=$&tsample
  let vout[code] = vcode
  let code = code + 1
end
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

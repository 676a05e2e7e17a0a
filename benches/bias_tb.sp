bias testbench
* the corner header (models, temp, vdd, rscale, cscale, cwire, wscale) is copied to corner.sp in the run folder
.include corner.sp
.include ../analog/bias.sp

.param tramp=100n
.param tidle=0.8u
.param tforce=0.9u
.param tstep=1.0u
.param tstop_step=1.15u
.param tsweep=1.2u
.param tload=1.72u
.param tsquare=1.76u
.param tpush=1.8u
.param tdrop=1.88u
.param tend=2.08u
.param tcode=1n
.param tedge=100p
.param iload=1.4m

* supply ramp with en and force following it and code 57, force low at 0.8 us and high again at 0.9 us
* the supply then steps by 10 mV each way and ramps down to 0.5 V for the pass device's headroom
* logic inputs get 100 ps edges, and force moves in 5 ps breakpoints under a 20 ps step limit,
* because the leg switches leaving their zero-current state otherwise stall the solver
Vdd vdd 0 dc {vdd} ac 1 pwl(0 0 {tramp} {vdd} {tpush} {vdd} {tpush+tedge} {vdd+10m} {tpush+40n} {vdd+10m} {tpush+40n+tedge} {vdd-10m} {tdrop} {vdd-10m} {tdrop+tedge} {vdd} {tdrop+20n} {vdd} {tend} 0.5)
Ven en 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Vforce force 0 pwl(0 0 {tramp} {vdd} {tidle} {vdd} {tidle+1*tedge/20} {19*vdd/20} {tidle+2*tedge/20} {18*vdd/20} {tidle+3*tedge/20} {17*vdd/20} {tidle+4*tedge/20} {16*vdd/20} {tidle+5*tedge/20} {15*vdd/20} {tidle+6*tedge/20} {14*vdd/20} {tidle+7*tedge/20} {13*vdd/20} {tidle+8*tedge/20} {12*vdd/20} {tidle+9*tedge/20} {11*vdd/20} {tidle+10*tedge/20} {10*vdd/20} {tidle+11*tedge/20} {9*vdd/20} {tidle+12*tedge/20} {8*vdd/20} {tidle+13*tedge/20} {7*vdd/20} {tidle+14*tedge/20} {6*vdd/20} {tidle+15*tedge/20} {5*vdd/20} {tidle+16*tedge/20} {4*vdd/20} {tidle+17*tedge/20} {3*vdd/20} {tidle+18*tedge/20} {2*vdd/20} {tidle+19*tedge/20} {1*vdd/20} {tidle+20*tedge/20} {0*vdd/20} {tforce} 0 {tforce+1*tedge/20} {1*vdd/20} {tforce+2*tedge/20} {2*vdd/20} {tforce+3*tedge/20} {3*vdd/20} {tforce+4*tedge/20} {4*vdd/20} {tforce+5*tedge/20} {5*vdd/20} {tforce+6*tedge/20} {6*vdd/20} {tforce+7*tedge/20} {7*vdd/20} {tforce+8*tedge/20} {8*vdd/20} {tforce+9*tedge/20} {9*vdd/20} {tforce+10*tedge/20} {10*vdd/20} {tforce+11*tedge/20} {11*vdd/20} {tforce+12*tedge/20} {12*vdd/20} {tforce+13*tedge/20} {13*vdd/20} {tforce+14*tedge/20} {14*vdd/20} {tforce+15*tedge/20} {15*vdd/20} {tforce+16*tedge/20} {16*vdd/20} {tforce+17*tedge/20} {17*vdd/20} {tforce+18*tedge/20} {18*vdd/20} {tforce+19*tedge/20} {19*vdd/20} {tforce+20*tedge/20} {20*vdd/20})
* code bits, 57 at power-up, a step from 57 to 454 and then a counter through every code, each edge 100 ps long
* in 5 ps breakpoints, since the bit gates of several bits switching together also stall the solver
Vstep0 step0 0 pwl(0 0 {tramp} {vdd} {tstep} {vdd} {tstep+1*tedge/20} {19*vdd/20} {tstep+2*tedge/20} {18*vdd/20} {tstep+3*tedge/20} {17*vdd/20} {tstep+4*tedge/20} {16*vdd/20} {tstep+5*tedge/20} {15*vdd/20} {tstep+6*tedge/20} {14*vdd/20} {tstep+7*tedge/20} {13*vdd/20} {tstep+8*tedge/20} {12*vdd/20} {tstep+9*tedge/20} {11*vdd/20} {tstep+10*tedge/20} {10*vdd/20} {tstep+11*tedge/20} {9*vdd/20} {tstep+12*tedge/20} {8*vdd/20} {tstep+13*tedge/20} {7*vdd/20} {tstep+14*tedge/20} {6*vdd/20} {tstep+15*tedge/20} {5*vdd/20} {tstep+16*tedge/20} {4*vdd/20} {tstep+17*tedge/20} {3*vdd/20} {tstep+18*tedge/20} {2*vdd/20} {tstep+19*tedge/20} {1*vdd/20} {tstep+20*tedge/20} {0*vdd/20})
Vcount0 f0 step0 pwl(0 0 {0+1*tedge/20} {1*vdd/20} {0+2*tedge/20} {2*vdd/20} {0+3*tedge/20} {3*vdd/20} {0+4*tedge/20} {4*vdd/20} {0+5*tedge/20} {5*vdd/20} {0+6*tedge/20} {6*vdd/20} {0+7*tedge/20} {7*vdd/20} {0+8*tedge/20} {8*vdd/20} {0+9*tedge/20} {9*vdd/20} {0+10*tedge/20} {10*vdd/20} {0+11*tedge/20} {11*vdd/20} {0+12*tedge/20} {12*vdd/20} {0+13*tedge/20} {13*vdd/20} {0+14*tedge/20} {14*vdd/20} {0+15*tedge/20} {15*vdd/20} {0+16*tedge/20} {16*vdd/20} {0+17*tedge/20} {17*vdd/20} {0+18*tedge/20} {18*vdd/20} {0+19*tedge/20} {19*vdd/20} {0+20*tedge/20} {20*vdd/20} {1*tcode} {vdd} {1*tcode+1*tedge/20} {19*vdd/20} {1*tcode+2*tedge/20} {18*vdd/20} {1*tcode+3*tedge/20} {17*vdd/20} {1*tcode+4*tedge/20} {16*vdd/20} {1*tcode+5*tedge/20} {15*vdd/20} {1*tcode+6*tedge/20} {14*vdd/20} {1*tcode+7*tedge/20} {13*vdd/20} {1*tcode+8*tedge/20} {12*vdd/20} {1*tcode+9*tedge/20} {11*vdd/20} {1*tcode+10*tedge/20} {10*vdd/20} {1*tcode+11*tedge/20} {9*vdd/20} {1*tcode+12*tedge/20} {8*vdd/20} {1*tcode+13*tedge/20} {7*vdd/20} {1*tcode+14*tedge/20} {6*vdd/20} {1*tcode+15*tedge/20} {5*vdd/20} {1*tcode+16*tedge/20} {4*vdd/20} {1*tcode+17*tedge/20} {3*vdd/20} {1*tcode+18*tedge/20} {2*vdd/20} {1*tcode+19*tedge/20} {1*vdd/20} {1*tcode+20*tedge/20} {0*vdd/20} {2*tcode} 0) r=0 td={tsweep+1*tcode}
Vstep1 step1 0 pwl(0 0 {tstep} 0 {tstep+1*tedge/20} {1*vdd/20} {tstep+2*tedge/20} {2*vdd/20} {tstep+3*tedge/20} {3*vdd/20} {tstep+4*tedge/20} {4*vdd/20} {tstep+5*tedge/20} {5*vdd/20} {tstep+6*tedge/20} {6*vdd/20} {tstep+7*tedge/20} {7*vdd/20} {tstep+8*tedge/20} {8*vdd/20} {tstep+9*tedge/20} {9*vdd/20} {tstep+10*tedge/20} {10*vdd/20} {tstep+11*tedge/20} {11*vdd/20} {tstep+12*tedge/20} {12*vdd/20} {tstep+13*tedge/20} {13*vdd/20} {tstep+14*tedge/20} {14*vdd/20} {tstep+15*tedge/20} {15*vdd/20} {tstep+16*tedge/20} {16*vdd/20} {tstep+17*tedge/20} {17*vdd/20} {tstep+18*tedge/20} {18*vdd/20} {tstep+19*tedge/20} {19*vdd/20} {tstep+20*tedge/20} {20*vdd/20} {tstop_step} {vdd} {tstop_step+1*tedge/20} {19*vdd/20} {tstop_step+2*tedge/20} {18*vdd/20} {tstop_step+3*tedge/20} {17*vdd/20} {tstop_step+4*tedge/20} {16*vdd/20} {tstop_step+5*tedge/20} {15*vdd/20} {tstop_step+6*tedge/20} {14*vdd/20} {tstop_step+7*tedge/20} {13*vdd/20} {tstop_step+8*tedge/20} {12*vdd/20} {tstop_step+9*tedge/20} {11*vdd/20} {tstop_step+10*tedge/20} {10*vdd/20} {tstop_step+11*tedge/20} {9*vdd/20} {tstop_step+12*tedge/20} {8*vdd/20} {tstop_step+13*tedge/20} {7*vdd/20} {tstop_step+14*tedge/20} {6*vdd/20} {tstop_step+15*tedge/20} {5*vdd/20} {tstop_step+16*tedge/20} {4*vdd/20} {tstop_step+17*tedge/20} {3*vdd/20} {tstop_step+18*tedge/20} {2*vdd/20} {tstop_step+19*tedge/20} {1*vdd/20} {tstop_step+20*tedge/20} {0*vdd/20})
Vcount1 f1 step1 pwl(0 0 {0+1*tedge/20} {1*vdd/20} {0+2*tedge/20} {2*vdd/20} {0+3*tedge/20} {3*vdd/20} {0+4*tedge/20} {4*vdd/20} {0+5*tedge/20} {5*vdd/20} {0+6*tedge/20} {6*vdd/20} {0+7*tedge/20} {7*vdd/20} {0+8*tedge/20} {8*vdd/20} {0+9*tedge/20} {9*vdd/20} {0+10*tedge/20} {10*vdd/20} {0+11*tedge/20} {11*vdd/20} {0+12*tedge/20} {12*vdd/20} {0+13*tedge/20} {13*vdd/20} {0+14*tedge/20} {14*vdd/20} {0+15*tedge/20} {15*vdd/20} {0+16*tedge/20} {16*vdd/20} {0+17*tedge/20} {17*vdd/20} {0+18*tedge/20} {18*vdd/20} {0+19*tedge/20} {19*vdd/20} {0+20*tedge/20} {20*vdd/20} {2*tcode} {vdd} {2*tcode+1*tedge/20} {19*vdd/20} {2*tcode+2*tedge/20} {18*vdd/20} {2*tcode+3*tedge/20} {17*vdd/20} {2*tcode+4*tedge/20} {16*vdd/20} {2*tcode+5*tedge/20} {15*vdd/20} {2*tcode+6*tedge/20} {14*vdd/20} {2*tcode+7*tedge/20} {13*vdd/20} {2*tcode+8*tedge/20} {12*vdd/20} {2*tcode+9*tedge/20} {11*vdd/20} {2*tcode+10*tedge/20} {10*vdd/20} {2*tcode+11*tedge/20} {9*vdd/20} {2*tcode+12*tedge/20} {8*vdd/20} {2*tcode+13*tedge/20} {7*vdd/20} {2*tcode+14*tedge/20} {6*vdd/20} {2*tcode+15*tedge/20} {5*vdd/20} {2*tcode+16*tedge/20} {4*vdd/20} {2*tcode+17*tedge/20} {3*vdd/20} {2*tcode+18*tedge/20} {2*vdd/20} {2*tcode+19*tedge/20} {1*vdd/20} {2*tcode+20*tedge/20} {0*vdd/20} {4*tcode} 0) r=0 td={tsweep+2*tcode}
Vstep2 step2 0 pwl(0 0 {tstep} 0 {tstep+1*tedge/20} {1*vdd/20} {tstep+2*tedge/20} {2*vdd/20} {tstep+3*tedge/20} {3*vdd/20} {tstep+4*tedge/20} {4*vdd/20} {tstep+5*tedge/20} {5*vdd/20} {tstep+6*tedge/20} {6*vdd/20} {tstep+7*tedge/20} {7*vdd/20} {tstep+8*tedge/20} {8*vdd/20} {tstep+9*tedge/20} {9*vdd/20} {tstep+10*tedge/20} {10*vdd/20} {tstep+11*tedge/20} {11*vdd/20} {tstep+12*tedge/20} {12*vdd/20} {tstep+13*tedge/20} {13*vdd/20} {tstep+14*tedge/20} {14*vdd/20} {tstep+15*tedge/20} {15*vdd/20} {tstep+16*tedge/20} {16*vdd/20} {tstep+17*tedge/20} {17*vdd/20} {tstep+18*tedge/20} {18*vdd/20} {tstep+19*tedge/20} {19*vdd/20} {tstep+20*tedge/20} {20*vdd/20} {tstop_step} {vdd} {tstop_step+1*tedge/20} {19*vdd/20} {tstop_step+2*tedge/20} {18*vdd/20} {tstop_step+3*tedge/20} {17*vdd/20} {tstop_step+4*tedge/20} {16*vdd/20} {tstop_step+5*tedge/20} {15*vdd/20} {tstop_step+6*tedge/20} {14*vdd/20} {tstop_step+7*tedge/20} {13*vdd/20} {tstop_step+8*tedge/20} {12*vdd/20} {tstop_step+9*tedge/20} {11*vdd/20} {tstop_step+10*tedge/20} {10*vdd/20} {tstop_step+11*tedge/20} {9*vdd/20} {tstop_step+12*tedge/20} {8*vdd/20} {tstop_step+13*tedge/20} {7*vdd/20} {tstop_step+14*tedge/20} {6*vdd/20} {tstop_step+15*tedge/20} {5*vdd/20} {tstop_step+16*tedge/20} {4*vdd/20} {tstop_step+17*tedge/20} {3*vdd/20} {tstop_step+18*tedge/20} {2*vdd/20} {tstop_step+19*tedge/20} {1*vdd/20} {tstop_step+20*tedge/20} {0*vdd/20})
Vcount2 f2 step2 pwl(0 0 {0+1*tedge/20} {1*vdd/20} {0+2*tedge/20} {2*vdd/20} {0+3*tedge/20} {3*vdd/20} {0+4*tedge/20} {4*vdd/20} {0+5*tedge/20} {5*vdd/20} {0+6*tedge/20} {6*vdd/20} {0+7*tedge/20} {7*vdd/20} {0+8*tedge/20} {8*vdd/20} {0+9*tedge/20} {9*vdd/20} {0+10*tedge/20} {10*vdd/20} {0+11*tedge/20} {11*vdd/20} {0+12*tedge/20} {12*vdd/20} {0+13*tedge/20} {13*vdd/20} {0+14*tedge/20} {14*vdd/20} {0+15*tedge/20} {15*vdd/20} {0+16*tedge/20} {16*vdd/20} {0+17*tedge/20} {17*vdd/20} {0+18*tedge/20} {18*vdd/20} {0+19*tedge/20} {19*vdd/20} {0+20*tedge/20} {20*vdd/20} {4*tcode} {vdd} {4*tcode+1*tedge/20} {19*vdd/20} {4*tcode+2*tedge/20} {18*vdd/20} {4*tcode+3*tedge/20} {17*vdd/20} {4*tcode+4*tedge/20} {16*vdd/20} {4*tcode+5*tedge/20} {15*vdd/20} {4*tcode+6*tedge/20} {14*vdd/20} {4*tcode+7*tedge/20} {13*vdd/20} {4*tcode+8*tedge/20} {12*vdd/20} {4*tcode+9*tedge/20} {11*vdd/20} {4*tcode+10*tedge/20} {10*vdd/20} {4*tcode+11*tedge/20} {9*vdd/20} {4*tcode+12*tedge/20} {8*vdd/20} {4*tcode+13*tedge/20} {7*vdd/20} {4*tcode+14*tedge/20} {6*vdd/20} {4*tcode+15*tedge/20} {5*vdd/20} {4*tcode+16*tedge/20} {4*vdd/20} {4*tcode+17*tedge/20} {3*vdd/20} {4*tcode+18*tedge/20} {2*vdd/20} {4*tcode+19*tedge/20} {1*vdd/20} {4*tcode+20*tedge/20} {0*vdd/20} {8*tcode} 0) r=0 td={tsweep+4*tcode}
Vstep3 step3 0 pwl(0 0 {tramp} {vdd} {tstep} {vdd} {tstep+1*tedge/20} {19*vdd/20} {tstep+2*tedge/20} {18*vdd/20} {tstep+3*tedge/20} {17*vdd/20} {tstep+4*tedge/20} {16*vdd/20} {tstep+5*tedge/20} {15*vdd/20} {tstep+6*tedge/20} {14*vdd/20} {tstep+7*tedge/20} {13*vdd/20} {tstep+8*tedge/20} {12*vdd/20} {tstep+9*tedge/20} {11*vdd/20} {tstep+10*tedge/20} {10*vdd/20} {tstep+11*tedge/20} {9*vdd/20} {tstep+12*tedge/20} {8*vdd/20} {tstep+13*tedge/20} {7*vdd/20} {tstep+14*tedge/20} {6*vdd/20} {tstep+15*tedge/20} {5*vdd/20} {tstep+16*tedge/20} {4*vdd/20} {tstep+17*tedge/20} {3*vdd/20} {tstep+18*tedge/20} {2*vdd/20} {tstep+19*tedge/20} {1*vdd/20} {tstep+20*tedge/20} {0*vdd/20})
Vcount3 f3 step3 pwl(0 0 {0+1*tedge/20} {1*vdd/20} {0+2*tedge/20} {2*vdd/20} {0+3*tedge/20} {3*vdd/20} {0+4*tedge/20} {4*vdd/20} {0+5*tedge/20} {5*vdd/20} {0+6*tedge/20} {6*vdd/20} {0+7*tedge/20} {7*vdd/20} {0+8*tedge/20} {8*vdd/20} {0+9*tedge/20} {9*vdd/20} {0+10*tedge/20} {10*vdd/20} {0+11*tedge/20} {11*vdd/20} {0+12*tedge/20} {12*vdd/20} {0+13*tedge/20} {13*vdd/20} {0+14*tedge/20} {14*vdd/20} {0+15*tedge/20} {15*vdd/20} {0+16*tedge/20} {16*vdd/20} {0+17*tedge/20} {17*vdd/20} {0+18*tedge/20} {18*vdd/20} {0+19*tedge/20} {19*vdd/20} {0+20*tedge/20} {20*vdd/20} {8*tcode} {vdd} {8*tcode+1*tedge/20} {19*vdd/20} {8*tcode+2*tedge/20} {18*vdd/20} {8*tcode+3*tedge/20} {17*vdd/20} {8*tcode+4*tedge/20} {16*vdd/20} {8*tcode+5*tedge/20} {15*vdd/20} {8*tcode+6*tedge/20} {14*vdd/20} {8*tcode+7*tedge/20} {13*vdd/20} {8*tcode+8*tedge/20} {12*vdd/20} {8*tcode+9*tedge/20} {11*vdd/20} {8*tcode+10*tedge/20} {10*vdd/20} {8*tcode+11*tedge/20} {9*vdd/20} {8*tcode+12*tedge/20} {8*vdd/20} {8*tcode+13*tedge/20} {7*vdd/20} {8*tcode+14*tedge/20} {6*vdd/20} {8*tcode+15*tedge/20} {5*vdd/20} {8*tcode+16*tedge/20} {4*vdd/20} {8*tcode+17*tedge/20} {3*vdd/20} {8*tcode+18*tedge/20} {2*vdd/20} {8*tcode+19*tedge/20} {1*vdd/20} {8*tcode+20*tedge/20} {0*vdd/20} {16*tcode} 0) r=0 td={tsweep+8*tcode}
Vstep4 step4 0 pwl(0 0 {tramp} {vdd} {tstep} {vdd} {tstep+1*tedge/20} {19*vdd/20} {tstep+2*tedge/20} {18*vdd/20} {tstep+3*tedge/20} {17*vdd/20} {tstep+4*tedge/20} {16*vdd/20} {tstep+5*tedge/20} {15*vdd/20} {tstep+6*tedge/20} {14*vdd/20} {tstep+7*tedge/20} {13*vdd/20} {tstep+8*tedge/20} {12*vdd/20} {tstep+9*tedge/20} {11*vdd/20} {tstep+10*tedge/20} {10*vdd/20} {tstep+11*tedge/20} {9*vdd/20} {tstep+12*tedge/20} {8*vdd/20} {tstep+13*tedge/20} {7*vdd/20} {tstep+14*tedge/20} {6*vdd/20} {tstep+15*tedge/20} {5*vdd/20} {tstep+16*tedge/20} {4*vdd/20} {tstep+17*tedge/20} {3*vdd/20} {tstep+18*tedge/20} {2*vdd/20} {tstep+19*tedge/20} {1*vdd/20} {tstep+20*tedge/20} {0*vdd/20})
Vcount4 f4 step4 pwl(0 0 {0+1*tedge/20} {1*vdd/20} {0+2*tedge/20} {2*vdd/20} {0+3*tedge/20} {3*vdd/20} {0+4*tedge/20} {4*vdd/20} {0+5*tedge/20} {5*vdd/20} {0+6*tedge/20} {6*vdd/20} {0+7*tedge/20} {7*vdd/20} {0+8*tedge/20} {8*vdd/20} {0+9*tedge/20} {9*vdd/20} {0+10*tedge/20} {10*vdd/20} {0+11*tedge/20} {11*vdd/20} {0+12*tedge/20} {12*vdd/20} {0+13*tedge/20} {13*vdd/20} {0+14*tedge/20} {14*vdd/20} {0+15*tedge/20} {15*vdd/20} {0+16*tedge/20} {16*vdd/20} {0+17*tedge/20} {17*vdd/20} {0+18*tedge/20} {18*vdd/20} {0+19*tedge/20} {19*vdd/20} {0+20*tedge/20} {20*vdd/20} {16*tcode} {vdd} {16*tcode+1*tedge/20} {19*vdd/20} {16*tcode+2*tedge/20} {18*vdd/20} {16*tcode+3*tedge/20} {17*vdd/20} {16*tcode+4*tedge/20} {16*vdd/20} {16*tcode+5*tedge/20} {15*vdd/20} {16*tcode+6*tedge/20} {14*vdd/20} {16*tcode+7*tedge/20} {13*vdd/20} {16*tcode+8*tedge/20} {12*vdd/20} {16*tcode+9*tedge/20} {11*vdd/20} {16*tcode+10*tedge/20} {10*vdd/20} {16*tcode+11*tedge/20} {9*vdd/20} {16*tcode+12*tedge/20} {8*vdd/20} {16*tcode+13*tedge/20} {7*vdd/20} {16*tcode+14*tedge/20} {6*vdd/20} {16*tcode+15*tedge/20} {5*vdd/20} {16*tcode+16*tedge/20} {4*vdd/20} {16*tcode+17*tedge/20} {3*vdd/20} {16*tcode+18*tedge/20} {2*vdd/20} {16*tcode+19*tedge/20} {1*vdd/20} {16*tcode+20*tedge/20} {0*vdd/20} {32*tcode} 0) r=0 td={tsweep+16*tcode}
Vstep5 step5 0 pwl(0 0 {tramp} {vdd} {tstep} {vdd} {tstep+1*tedge/20} {19*vdd/20} {tstep+2*tedge/20} {18*vdd/20} {tstep+3*tedge/20} {17*vdd/20} {tstep+4*tedge/20} {16*vdd/20} {tstep+5*tedge/20} {15*vdd/20} {tstep+6*tedge/20} {14*vdd/20} {tstep+7*tedge/20} {13*vdd/20} {tstep+8*tedge/20} {12*vdd/20} {tstep+9*tedge/20} {11*vdd/20} {tstep+10*tedge/20} {10*vdd/20} {tstep+11*tedge/20} {9*vdd/20} {tstep+12*tedge/20} {8*vdd/20} {tstep+13*tedge/20} {7*vdd/20} {tstep+14*tedge/20} {6*vdd/20} {tstep+15*tedge/20} {5*vdd/20} {tstep+16*tedge/20} {4*vdd/20} {tstep+17*tedge/20} {3*vdd/20} {tstep+18*tedge/20} {2*vdd/20} {tstep+19*tedge/20} {1*vdd/20} {tstep+20*tedge/20} {0*vdd/20})
Vcount5 f5 step5 pwl(0 0 {0+1*tedge/20} {1*vdd/20} {0+2*tedge/20} {2*vdd/20} {0+3*tedge/20} {3*vdd/20} {0+4*tedge/20} {4*vdd/20} {0+5*tedge/20} {5*vdd/20} {0+6*tedge/20} {6*vdd/20} {0+7*tedge/20} {7*vdd/20} {0+8*tedge/20} {8*vdd/20} {0+9*tedge/20} {9*vdd/20} {0+10*tedge/20} {10*vdd/20} {0+11*tedge/20} {11*vdd/20} {0+12*tedge/20} {12*vdd/20} {0+13*tedge/20} {13*vdd/20} {0+14*tedge/20} {14*vdd/20} {0+15*tedge/20} {15*vdd/20} {0+16*tedge/20} {16*vdd/20} {0+17*tedge/20} {17*vdd/20} {0+18*tedge/20} {18*vdd/20} {0+19*tedge/20} {19*vdd/20} {0+20*tedge/20} {20*vdd/20} {32*tcode} {vdd} {32*tcode+1*tedge/20} {19*vdd/20} {32*tcode+2*tedge/20} {18*vdd/20} {32*tcode+3*tedge/20} {17*vdd/20} {32*tcode+4*tedge/20} {16*vdd/20} {32*tcode+5*tedge/20} {15*vdd/20} {32*tcode+6*tedge/20} {14*vdd/20} {32*tcode+7*tedge/20} {13*vdd/20} {32*tcode+8*tedge/20} {12*vdd/20} {32*tcode+9*tedge/20} {11*vdd/20} {32*tcode+10*tedge/20} {10*vdd/20} {32*tcode+11*tedge/20} {9*vdd/20} {32*tcode+12*tedge/20} {8*vdd/20} {32*tcode+13*tedge/20} {7*vdd/20} {32*tcode+14*tedge/20} {6*vdd/20} {32*tcode+15*tedge/20} {5*vdd/20} {32*tcode+16*tedge/20} {4*vdd/20} {32*tcode+17*tedge/20} {3*vdd/20} {32*tcode+18*tedge/20} {2*vdd/20} {32*tcode+19*tedge/20} {1*vdd/20} {32*tcode+20*tedge/20} {0*vdd/20} {64*tcode} 0) r=0 td={tsweep+32*tcode}
Vstep6 step6 0 pwl(0 0 {tstep} 0 {tstep+1*tedge/20} {1*vdd/20} {tstep+2*tedge/20} {2*vdd/20} {tstep+3*tedge/20} {3*vdd/20} {tstep+4*tedge/20} {4*vdd/20} {tstep+5*tedge/20} {5*vdd/20} {tstep+6*tedge/20} {6*vdd/20} {tstep+7*tedge/20} {7*vdd/20} {tstep+8*tedge/20} {8*vdd/20} {tstep+9*tedge/20} {9*vdd/20} {tstep+10*tedge/20} {10*vdd/20} {tstep+11*tedge/20} {11*vdd/20} {tstep+12*tedge/20} {12*vdd/20} {tstep+13*tedge/20} {13*vdd/20} {tstep+14*tedge/20} {14*vdd/20} {tstep+15*tedge/20} {15*vdd/20} {tstep+16*tedge/20} {16*vdd/20} {tstep+17*tedge/20} {17*vdd/20} {tstep+18*tedge/20} {18*vdd/20} {tstep+19*tedge/20} {19*vdd/20} {tstep+20*tedge/20} {20*vdd/20} {tstop_step} {vdd} {tstop_step+1*tedge/20} {19*vdd/20} {tstop_step+2*tedge/20} {18*vdd/20} {tstop_step+3*tedge/20} {17*vdd/20} {tstop_step+4*tedge/20} {16*vdd/20} {tstop_step+5*tedge/20} {15*vdd/20} {tstop_step+6*tedge/20} {14*vdd/20} {tstop_step+7*tedge/20} {13*vdd/20} {tstop_step+8*tedge/20} {12*vdd/20} {tstop_step+9*tedge/20} {11*vdd/20} {tstop_step+10*tedge/20} {10*vdd/20} {tstop_step+11*tedge/20} {9*vdd/20} {tstop_step+12*tedge/20} {8*vdd/20} {tstop_step+13*tedge/20} {7*vdd/20} {tstop_step+14*tedge/20} {6*vdd/20} {tstop_step+15*tedge/20} {5*vdd/20} {tstop_step+16*tedge/20} {4*vdd/20} {tstop_step+17*tedge/20} {3*vdd/20} {tstop_step+18*tedge/20} {2*vdd/20} {tstop_step+19*tedge/20} {1*vdd/20} {tstop_step+20*tedge/20} {0*vdd/20})
Vcount6 f6 step6 pwl(0 0 {0+1*tedge/20} {1*vdd/20} {0+2*tedge/20} {2*vdd/20} {0+3*tedge/20} {3*vdd/20} {0+4*tedge/20} {4*vdd/20} {0+5*tedge/20} {5*vdd/20} {0+6*tedge/20} {6*vdd/20} {0+7*tedge/20} {7*vdd/20} {0+8*tedge/20} {8*vdd/20} {0+9*tedge/20} {9*vdd/20} {0+10*tedge/20} {10*vdd/20} {0+11*tedge/20} {11*vdd/20} {0+12*tedge/20} {12*vdd/20} {0+13*tedge/20} {13*vdd/20} {0+14*tedge/20} {14*vdd/20} {0+15*tedge/20} {15*vdd/20} {0+16*tedge/20} {16*vdd/20} {0+17*tedge/20} {17*vdd/20} {0+18*tedge/20} {18*vdd/20} {0+19*tedge/20} {19*vdd/20} {0+20*tedge/20} {20*vdd/20} {64*tcode} {vdd} {64*tcode+1*tedge/20} {19*vdd/20} {64*tcode+2*tedge/20} {18*vdd/20} {64*tcode+3*tedge/20} {17*vdd/20} {64*tcode+4*tedge/20} {16*vdd/20} {64*tcode+5*tedge/20} {15*vdd/20} {64*tcode+6*tedge/20} {14*vdd/20} {64*tcode+7*tedge/20} {13*vdd/20} {64*tcode+8*tedge/20} {12*vdd/20} {64*tcode+9*tedge/20} {11*vdd/20} {64*tcode+10*tedge/20} {10*vdd/20} {64*tcode+11*tedge/20} {9*vdd/20} {64*tcode+12*tedge/20} {8*vdd/20} {64*tcode+13*tedge/20} {7*vdd/20} {64*tcode+14*tedge/20} {6*vdd/20} {64*tcode+15*tedge/20} {5*vdd/20} {64*tcode+16*tedge/20} {4*vdd/20} {64*tcode+17*tedge/20} {3*vdd/20} {64*tcode+18*tedge/20} {2*vdd/20} {64*tcode+19*tedge/20} {1*vdd/20} {64*tcode+20*tedge/20} {0*vdd/20} {128*tcode} 0) r=0 td={tsweep+64*tcode}
Vstep7 step7 0 pwl(0 0 {tstep} 0 {tstep+1*tedge/20} {1*vdd/20} {tstep+2*tedge/20} {2*vdd/20} {tstep+3*tedge/20} {3*vdd/20} {tstep+4*tedge/20} {4*vdd/20} {tstep+5*tedge/20} {5*vdd/20} {tstep+6*tedge/20} {6*vdd/20} {tstep+7*tedge/20} {7*vdd/20} {tstep+8*tedge/20} {8*vdd/20} {tstep+9*tedge/20} {9*vdd/20} {tstep+10*tedge/20} {10*vdd/20} {tstep+11*tedge/20} {11*vdd/20} {tstep+12*tedge/20} {12*vdd/20} {tstep+13*tedge/20} {13*vdd/20} {tstep+14*tedge/20} {14*vdd/20} {tstep+15*tedge/20} {15*vdd/20} {tstep+16*tedge/20} {16*vdd/20} {tstep+17*tedge/20} {17*vdd/20} {tstep+18*tedge/20} {18*vdd/20} {tstep+19*tedge/20} {19*vdd/20} {tstep+20*tedge/20} {20*vdd/20} {tstop_step} {vdd} {tstop_step+1*tedge/20} {19*vdd/20} {tstop_step+2*tedge/20} {18*vdd/20} {tstop_step+3*tedge/20} {17*vdd/20} {tstop_step+4*tedge/20} {16*vdd/20} {tstop_step+5*tedge/20} {15*vdd/20} {tstop_step+6*tedge/20} {14*vdd/20} {tstop_step+7*tedge/20} {13*vdd/20} {tstop_step+8*tedge/20} {12*vdd/20} {tstop_step+9*tedge/20} {11*vdd/20} {tstop_step+10*tedge/20} {10*vdd/20} {tstop_step+11*tedge/20} {9*vdd/20} {tstop_step+12*tedge/20} {8*vdd/20} {tstop_step+13*tedge/20} {7*vdd/20} {tstop_step+14*tedge/20} {6*vdd/20} {tstop_step+15*tedge/20} {5*vdd/20} {tstop_step+16*tedge/20} {4*vdd/20} {tstop_step+17*tedge/20} {3*vdd/20} {tstop_step+18*tedge/20} {2*vdd/20} {tstop_step+19*tedge/20} {1*vdd/20} {tstop_step+20*tedge/20} {0*vdd/20})
Vcount7 f7 step7 pwl(0 0 {0+1*tedge/20} {1*vdd/20} {0+2*tedge/20} {2*vdd/20} {0+3*tedge/20} {3*vdd/20} {0+4*tedge/20} {4*vdd/20} {0+5*tedge/20} {5*vdd/20} {0+6*tedge/20} {6*vdd/20} {0+7*tedge/20} {7*vdd/20} {0+8*tedge/20} {8*vdd/20} {0+9*tedge/20} {9*vdd/20} {0+10*tedge/20} {10*vdd/20} {0+11*tedge/20} {11*vdd/20} {0+12*tedge/20} {12*vdd/20} {0+13*tedge/20} {13*vdd/20} {0+14*tedge/20} {14*vdd/20} {0+15*tedge/20} {15*vdd/20} {0+16*tedge/20} {16*vdd/20} {0+17*tedge/20} {17*vdd/20} {0+18*tedge/20} {18*vdd/20} {0+19*tedge/20} {19*vdd/20} {0+20*tedge/20} {20*vdd/20} {128*tcode} {vdd} {128*tcode+1*tedge/20} {19*vdd/20} {128*tcode+2*tedge/20} {18*vdd/20} {128*tcode+3*tedge/20} {17*vdd/20} {128*tcode+4*tedge/20} {16*vdd/20} {128*tcode+5*tedge/20} {15*vdd/20} {128*tcode+6*tedge/20} {14*vdd/20} {128*tcode+7*tedge/20} {13*vdd/20} {128*tcode+8*tedge/20} {12*vdd/20} {128*tcode+9*tedge/20} {11*vdd/20} {128*tcode+10*tedge/20} {10*vdd/20} {128*tcode+11*tedge/20} {9*vdd/20} {128*tcode+12*tedge/20} {8*vdd/20} {128*tcode+13*tedge/20} {7*vdd/20} {128*tcode+14*tedge/20} {6*vdd/20} {128*tcode+15*tedge/20} {5*vdd/20} {128*tcode+16*tedge/20} {4*vdd/20} {128*tcode+17*tedge/20} {3*vdd/20} {128*tcode+18*tedge/20} {2*vdd/20} {128*tcode+19*tedge/20} {1*vdd/20} {128*tcode+20*tedge/20} {0*vdd/20} {256*tcode} 0) r=0 td={tsweep+128*tcode}
Vstep8 step8 0 pwl(0 0 {tstep} 0 {tstep+1*tedge/20} {1*vdd/20} {tstep+2*tedge/20} {2*vdd/20} {tstep+3*tedge/20} {3*vdd/20} {tstep+4*tedge/20} {4*vdd/20} {tstep+5*tedge/20} {5*vdd/20} {tstep+6*tedge/20} {6*vdd/20} {tstep+7*tedge/20} {7*vdd/20} {tstep+8*tedge/20} {8*vdd/20} {tstep+9*tedge/20} {9*vdd/20} {tstep+10*tedge/20} {10*vdd/20} {tstep+11*tedge/20} {11*vdd/20} {tstep+12*tedge/20} {12*vdd/20} {tstep+13*tedge/20} {13*vdd/20} {tstep+14*tedge/20} {14*vdd/20} {tstep+15*tedge/20} {15*vdd/20} {tstep+16*tedge/20} {16*vdd/20} {tstep+17*tedge/20} {17*vdd/20} {tstep+18*tedge/20} {18*vdd/20} {tstep+19*tedge/20} {19*vdd/20} {tstep+20*tedge/20} {20*vdd/20} {tstop_step} {vdd} {tstop_step+1*tedge/20} {19*vdd/20} {tstop_step+2*tedge/20} {18*vdd/20} {tstop_step+3*tedge/20} {17*vdd/20} {tstop_step+4*tedge/20} {16*vdd/20} {tstop_step+5*tedge/20} {15*vdd/20} {tstop_step+6*tedge/20} {14*vdd/20} {tstop_step+7*tedge/20} {13*vdd/20} {tstop_step+8*tedge/20} {12*vdd/20} {tstop_step+9*tedge/20} {11*vdd/20} {tstop_step+10*tedge/20} {10*vdd/20} {tstop_step+11*tedge/20} {9*vdd/20} {tstop_step+12*tedge/20} {8*vdd/20} {tstop_step+13*tedge/20} {7*vdd/20} {tstop_step+14*tedge/20} {6*vdd/20} {tstop_step+15*tedge/20} {5*vdd/20} {tstop_step+16*tedge/20} {4*vdd/20} {tstop_step+17*tedge/20} {3*vdd/20} {tstop_step+18*tedge/20} {2*vdd/20} {tstop_step+19*tedge/20} {1*vdd/20} {tstop_step+20*tedge/20} {0*vdd/20})
Vcount8 f8 step8 pwl(0 0 {0+1*tedge/20} {1*vdd/20} {0+2*tedge/20} {2*vdd/20} {0+3*tedge/20} {3*vdd/20} {0+4*tedge/20} {4*vdd/20} {0+5*tedge/20} {5*vdd/20} {0+6*tedge/20} {6*vdd/20} {0+7*tedge/20} {7*vdd/20} {0+8*tedge/20} {8*vdd/20} {0+9*tedge/20} {9*vdd/20} {0+10*tedge/20} {10*vdd/20} {0+11*tedge/20} {11*vdd/20} {0+12*tedge/20} {12*vdd/20} {0+13*tedge/20} {13*vdd/20} {0+14*tedge/20} {14*vdd/20} {0+15*tedge/20} {15*vdd/20} {0+16*tedge/20} {16*vdd/20} {0+17*tedge/20} {17*vdd/20} {0+18*tedge/20} {18*vdd/20} {0+19*tedge/20} {19*vdd/20} {0+20*tedge/20} {20*vdd/20} {256*tcode} {vdd} {256*tcode+1*tedge/20} {19*vdd/20} {256*tcode+2*tedge/20} {18*vdd/20} {256*tcode+3*tedge/20} {17*vdd/20} {256*tcode+4*tedge/20} {16*vdd/20} {256*tcode+5*tedge/20} {15*vdd/20} {256*tcode+6*tedge/20} {14*vdd/20} {256*tcode+7*tedge/20} {13*vdd/20} {256*tcode+8*tedge/20} {12*vdd/20} {256*tcode+9*tedge/20} {11*vdd/20} {256*tcode+10*tedge/20} {10*vdd/20} {256*tcode+11*tedge/20} {9*vdd/20} {256*tcode+12*tedge/20} {8*vdd/20} {256*tcode+13*tedge/20} {7*vdd/20} {256*tcode+14*tedge/20} {6*vdd/20} {256*tcode+15*tedge/20} {5*vdd/20} {256*tcode+16*tedge/20} {4*vdd/20} {256*tcode+17*tedge/20} {3*vdd/20} {256*tcode+18*tedge/20} {2*vdd/20} {256*tcode+19*tedge/20} {1*vdd/20} {256*tcode+20*tedge/20} {0*vdd/20} {512*tcode} 0) r=0 td={tsweep+256*tcode}

Xdut en vstab vring vref ibias f0 f1 f2 f3 f4 f5 f6 f7 f8 force vforce vdd 0 bias

* pump input diode
Vmeas_ibias ibias ibias_load 0
Nload_ibias ibias_load ibias_load 0 0 nmos_lvt l=20n nfin=8

* ring load, 0.1 mA as a resistor, a step to 1.5 mA, then the same mean as an 8 GHz square
Vmeas_ring vring ring_load 0
Rring ring_load 0 {5.4k}
Istep ring_load 0 dc {iload} pwl(0 0 {tload} 0 {tload+1*tedge/20} {1*iload/20} {tload+2*tedge/20} {2*iload/20} {tload+3*tedge/20} {3*iload/20} {tload+4*tedge/20} {4*iload/20} {tload+5*tedge/20} {5*iload/20} {tload+6*tedge/20} {6*iload/20} {tload+7*tedge/20} {7*iload/20} {tload+8*tedge/20} {8*iload/20} {tload+9*tedge/20} {9*iload/20} {tload+10*tedge/20} {10*iload/20} {tload+11*tedge/20} {11*iload/20} {tload+12*tedge/20} {12*iload/20} {tload+13*tedge/20} {13*iload/20} {tload+14*tedge/20} {14*iload/20} {tload+15*tedge/20} {15*iload/20} {tload+16*tedge/20} {16*iload/20} {tload+17*tedge/20} {17*iload/20} {tload+18*tedge/20} {18*iload/20} {tload+19*tedge/20} {19*iload/20} {tload+20*tedge/20} {20*iload/20} {tsquare} {iload} {tsquare+10p} 0)
Vsquare square 0 pulse(0 1 {tsquare} 10p 10p 52.5p 125p)
Bsquare ring_load 0 i={2*iload}*v(square)

* rail seen through a 0.5 ns low-pass, a fixed measurement filter that removes the 8 GHz ripple
Evring_sense vring_sense 0 vring 0 1
Rvring_filter vring_sense vring_filtered 1k
Cvring_filter vring_filtered 0 0.5p

* loop filter with its force switches, released before the code sweep
Sforce_c1 vforce vc1 released 0 force_switch
Sforce_tune vforce vtune released 0 force_switch
Vreleased released 0 pwl(0 1 {tstop_step} 1 {tstop_step+tedge} 0)
.model force_switch sw vt=0.5 vh=0 ron=200 roff=1e12
C1 vc1 0 {12.2p*cscale}
C2 vtune 0 {0.12p*cscale}
Rfilter vtune vc1 {10k*rscale}

Cw_en en 0 {cwire*wscale}
Cw_vstab vstab 0 {cwire*wscale}
Cw_vring vring 0 {cwire*wscale}
Cw_vref vref 0 {cwire*wscale}
Cw_ibias ibias 0 {cwire*wscale}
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
save v(vdd) v(vstab) v(vring) v(vring_filtered) v(vref) v(vforce) v(vc1) i(Vdd) i(Vmeas_ibias) i(Vmeas_ring)
tran 10p 2.08u 0 20p

* power-up, every output within 1% of its value at 0.79 us, counted from the end of the supply ramp
meas tran vstab_v find v(vstab) at=0.79u
meas tran vring_v find v(vring) at=0.79u
meas tran ibias_final find i(Vmeas_ibias) at=0.79u
meas tran vforce_final find v(vforce) at=0.79u
let window = time le 0.79u
let outside = (abs(v(vstab) - vstab_v) gt 0.01*vstab_v) + (abs(v(vring) - vring_v) gt 0.01*vring_v)
let outside = outside + (abs(i(Vmeas_ibias) - ibias_final) gt 0.01*ibias_final)
let outside = outside + (abs(v(vforce) - vforce_final) gt 0.01*vforce_final)
let settle_us = (vecmax(time*window*(outside gt 0)) - 100n)*1e6
let ibias_90 = 0.9*ibias_final
meas tran t_ibias_90 when i(Vmeas_ibias)=$&ibias_90 rise=1
meas tran ibias_ua avg i(Vmeas_ibias) from=0.7u to=0.79u
meas tran vref avg v(vref) from=0.7u to=0.79u
let start_us = t_ibias_90*1e6
let ibias_ua = ibias_ua*1e6
print vstab_v vring_v vforce_final settle_us start_us ibias_ua vref

* idle power with force low, the ring's current taken out
meas tran supply_idle avg i(Vdd) from=0.85u to=0.9u
meas tran ring_idle avg i(Vmeas_ring) from=0.85u to=0.9u
meas tran vdd_final find v(vdd) at=0.79u
set supply = "$&vdd_final"
set ramp_end = 100n
let power_idle_uw = -(supply_idle + ring_idle)*vdd_final*1e6
print power_idle_uw

* force settling, code 57 to 454
meas tran vforce_57 find v(vc1) at=0.99u
meas tran vforce_454 find v(vc1) at=1.14u
meas tran supply_force avg i(Vdd) from=1.1u to=1.14u
meas tran ring_force avg i(Vmeas_ring) from=1.1u to=1.14u
let threshold = vforce_454 - 1m
meas tran t_settle when v(vc1)=$&threshold rise=last to=1.14u
let settle_ns = (t_settle - 1.0u)*1e9
let power_force_uw = -(supply_force + ring_force)*vdd_final*1e6
print vforce_57 vforce_454 settle_ns power_force_uw

* code sweep, sampled at the end of each 1 ns code
let vout = vector(512)
let code = 0
while code < 512
  let tsample = 1.2u + (code + 0.9)*1n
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
let error_max_pct = vecmax(abs(vout - ideal)/ideal)*100
print vforce_min vforce_max lsb_mv inl_max dnl_max dnl_min error_max_mv error_max_pct

* ring load step from 0.1 to 1.5 mA
meas tran vring_light avg v(vring) from=1.7u to=1.72u
meas tran vring_heavy avg v(vring) from=1.75u to=1.76u
meas tran vring_low min v(vring) from=1.72u to=1.74u
meas tran t_low min_at v(vring) from=1.72u to=1.74u
meas tran vring_high max v(vring) from=$&t_low to=1.75u
let vring_load_mv = (vring_heavy - vring_light)*1e3
let vring_step_mv = (vring_heavy - vring_low)*1e3
let vring_overshoot_pct = (vring_high - vring_heavy)/(vring_heavy - vring_low)*100
print vring_load_mv vring_step_mv vring_overshoot_pct
* the overshoot above is a share of the dip below the heavy-load level, so it is also given in mV, with the time
* the rail takes to stay within 1 mV of that level
let vring_overshoot_mv = (vring_high - vring_heavy)*1e3
let load_outside = (time ge 1.72u)*(time le 1.76u)*(abs(v(vring) - vring_heavy) gt 1m)
let vring_load_settle_ns = vecmax((time - 1.72u)*load_outside)*1e9
print vring_overshoot_mv vring_load_settle_ns

* 8 GHz square load of 1.5 mA mean, supply stepped by 10 mV each way, averaged over whole cycles
meas tran vring_square avg v(vring) from=1.78u to=1.8u
meas tran vring_min_square min v(vring) from=1.79u to=1.8u
meas tran vring_max_square max v(vring) from=1.79u to=1.8u
meas tran vring_up avg v(vring) from=1.82u to=1.84u
meas tran vring_down avg v(vring) from=1.86u to=1.88u
let vring_ripple_mv = (vring_max_square - vring_min_square)*1e3
let vring_push_mv_per_10mv = (vring_up - vring_down)/2*1e3
print vring_square vring_ripple_mv vring_push_mv_per_10mv

* supply ramped down at 1.5 mA until the filtered rail falls 2 mV
meas tran vring_reference avg v(vring_filtered) from=1.89u to=1.9u
let vring_limit = vring_reference - 2m
meas tran t_drop when v(vring_filtered)=$&vring_limit fall=1 from=1.9u
meas tran vdd_drop find v(vdd) at=$&t_drop
meas tran vring_at_drop find v(vring_filtered) at=$&t_drop
let vring_drop_v = vdd_drop - vring_at_drop
print vdd_drop vring_drop_v

* rail noise at 1.5 mA from the operating point with the default sparse solver, since KLU breaks .noise
* each part is the sum of its devices' output noise powers, grouped as in benches/lovsa/railparts.py
save all
noise v(vring) Vdd dec 10 10k 100meg 1
setplot noise1
let reference = onoise_n.xdut.nextra^2 + onoise_r.xdut.rgtail^2 + onoise_r.xdut.rgsd^2 + onoise_r.xdut.rgso^2
let reference = reference + onoise_n.xdut.ndrive^2 + onoise_r.xdut.rgsdrive^2 + onoise_n.xdut.nbias^2
let reference = reference + onoise_r.xdut.rgsbias^2 + onoise_r.xdut.ribias^2
let reference = reference + onoise_r.xdut.rg1^2 + onoise_r.xdut.rg2^2 + onoise_r.xdut.rg3^2
let reference = reference + onoise_r.xdut.rsu^2 + onoise_n.xdut.nsense^2 + onoise_n.xdut.nkick^2
foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let reference = reference + onoise_n.xdut.xgap{$unit}.nhigh^2 + onoise_n.xdut.xgap{$unit}.nlow^2
end
foreach unit 1 2 3 4
  let reference = reference + onoise_n.xdut.xgm{$unit}.ndiode^2 + onoise_n.xdut.xgm{$unit}.nout^2
end
let filter = onoise_r.xdut.rvstab^2 + onoise_n.xdut.nbypassn^2 + onoise_n.xdut.nbypassp^2
let amp = onoise_r.xdut.rrtail^2 + onoise_n.xdut.nrpass^2 + onoise_r.xdut.rrail^2
foreach unit 1 2 3 4
  let amp = amp + onoise_n.xdut.xra{$unit}.nfb^2 + onoise_n.xdut.xra{$unit}.nref^2
  let amp = amp + onoise_n.xdut.xra{$unit}.ndiode^2 + onoise_n.xdut.xra{$unit}.nout^2
end
let divider = onoise_r.xdut.rrtop^2 + onoise_r.xdut.rrbottom^2
let total = onoise_spectrum^2
let other = total - reference - filter - amp - divider
let rest = total - amp - divider
let nv = 1e9
let f_10k = frequency[0]
let vring_noise_10k_nv = sqrt(total[0])*nv
let vring_noise_reference_10k_nv = sqrt(reference[0])*nv
let vring_noise_filter_10k_nv = sqrt(filter[0])*nv
let vring_noise_amp_10k_nv = sqrt(amp[0])*nv
let vring_noise_divider_10k_nv = sqrt(divider[0])*nv
let vring_noise_other_10k_nv = sqrt(abs(other[0]))*nv
let vring_noise_rest_10k_nv = sqrt(rest[0])*nv
print f_10k vring_noise_10k_nv vring_noise_reference_10k_nv vring_noise_filter_10k_nv vring_noise_amp_10k_nv vring_noise_divider_10k_nv vring_noise_other_10k_nv vring_noise_rest_10k_nv
let f_100k = frequency[10]
let vring_noise_100k_nv = sqrt(total[10])*nv
let vring_noise_reference_100k_nv = sqrt(reference[10])*nv
let vring_noise_filter_100k_nv = sqrt(filter[10])*nv
let vring_noise_amp_100k_nv = sqrt(amp[10])*nv
let vring_noise_divider_100k_nv = sqrt(divider[10])*nv
let vring_noise_other_100k_nv = sqrt(abs(other[10]))*nv
let vring_noise_rest_100k_nv = sqrt(rest[10])*nv
print f_100k vring_noise_100k_nv vring_noise_reference_100k_nv vring_noise_filter_100k_nv vring_noise_amp_100k_nv vring_noise_divider_100k_nv vring_noise_other_100k_nv vring_noise_rest_100k_nv
let f_1m = frequency[20]
let vring_noise_1m_nv = sqrt(total[20])*nv
let vring_noise_reference_1m_nv = sqrt(reference[20])*nv
let vring_noise_filter_1m_nv = sqrt(filter[20])*nv
let vring_noise_amp_1m_nv = sqrt(amp[20])*nv
let vring_noise_divider_1m_nv = sqrt(divider[20])*nv
let vring_noise_other_1m_nv = sqrt(abs(other[20]))*nv
let vring_noise_rest_1m_nv = sqrt(rest[20])*nv
print f_1m vring_noise_1m_nv vring_noise_reference_1m_nv vring_noise_filter_1m_nv vring_noise_amp_1m_nv vring_noise_divider_1m_nv vring_noise_other_1m_nv vring_noise_rest_1m_nv
let f_10m = frequency[30]
let vring_noise_10m_nv = sqrt(total[30])*nv
let vring_noise_reference_10m_nv = sqrt(reference[30])*nv
let vring_noise_filter_10m_nv = sqrt(filter[30])*nv
let vring_noise_amp_10m_nv = sqrt(amp[30])*nv
let vring_noise_divider_10m_nv = sqrt(divider[30])*nv
let vring_noise_other_10m_nv = sqrt(abs(other[30]))*nv
let vring_noise_rest_10m_nv = sqrt(rest[30])*nv
print f_10m vring_noise_10m_nv vring_noise_reference_10m_nv vring_noise_filter_10m_nv vring_noise_amp_10m_nv vring_noise_divider_10m_nv vring_noise_other_10m_nv vring_noise_rest_10m_nv
* 30 MHz lies between the sweep's points at 25.1 and 31.6 MHz, so the densities are interpolated in log frequency
let f_30m = 30e6
let weight = (log10(f_30m) - log10(frequency[34]))/(log10(frequency[35]) - log10(frequency[34]))
let vring_noise_30m_nv = sqrt((1 - weight)*total[34] + weight*total[35])*nv
let vring_noise_reference_30m_nv = sqrt((1 - weight)*reference[34] + weight*reference[35])*nv
let vring_noise_filter_30m_nv = sqrt((1 - weight)*filter[34] + weight*filter[35])*nv
let vring_noise_amp_30m_nv = sqrt((1 - weight)*amp[34] + weight*amp[35])*nv
let vring_noise_divider_30m_nv = sqrt((1 - weight)*divider[34] + weight*divider[35])*nv
let vring_noise_other_30m_nv = sqrt(abs((1 - weight)*other[34] + weight*other[35]))*nv
let vring_noise_rest_30m_nv = sqrt((1 - weight)*rest[34] + weight*rest[35])*nv
print f_30m vring_noise_30m_nv vring_noise_reference_30m_nv vring_noise_filter_30m_nv vring_noise_amp_30m_nv vring_noise_divider_30m_nv vring_noise_other_30m_nv vring_noise_rest_30m_nv

* power-up of the rail alone: the supply ramp with force low and every code source still, the ring's
* 1.5 mA drawn by a resistor, and the final value from the operating point of the same circuit
alter @vdd[pwl] = [ 0 0 $ramp_end $supply ]
alter @vforce[pwl] = [ 0 0 1 0 ]
alter @istep[pwl] = [ 0 0 1 0 ]
alter @istep[dc] = 0
alter @vsquare[pulse] = [ 0 0 1 10p 10p 52.5p 125p ]
alter rring = 360
foreach bit 0 1 2 3 4 5 6 7 8
  alter @vstep{$bit}[pwl] = [ 0 0 1 0 ]
  alter @vcount{$bit}[pwl] = [ 0 0 1 0 ]
end
op
let vring_final_v = v(vring)
print vring_final_v
set rail_final = "$&vring_final_v"
tran 100p 3.5u 0 1n
meas tran vring_late avg v(vring) from=3.3u to=3.5u
let vring_late_uv = (vring_late - $rail_final)*1e6
let rail_error = abs(v(vring) - $rail_final)
let vring_settle_1pct_us = (vecmax(time*(rail_error gt 0.01*$rail_final)) - $ramp_end)*1e6
let vring_settle_30uv_us = (vecmax(time*(rail_error gt 30u)) - $ramp_end)*1e6
print vring_late_uv vring_settle_1pct_us vring_settle_30uv_us
.endc
.end

.subckt bias en vref ibias iring f0 f1 f2 f3 f4 f5 f6 f7 f8 force vforce vdd vss

* enable
Nenbn en_b en vss vss nmos_lvt l=20n nfin=2 $ static inverter, drives two gates
Nenbp en_b en vdd vdd pmos_lvt l=20n nfin=2 $ static inverter, drives two gates
Noffn ng en_b vss vss nmos_lvt l=20n nfin=2 $ holds the core gates at vss when disabled
Noffp pg en vdd vdd pmos_lvt l=20n nfin=2 $ holds the mirror gates at vdd when disabled

* beta multiplier core
Ncore1 ng ng vss vss nmos_lvt l=40n nfin=4 $ near weak inversion at 5 uA, long for matching
Ncore2 pg ng ns vss nmos_lvt l=40n nfin=16 $ four times ncore1, sets the delta vgs across rcore
Ncore3 pg pg vdd vdd pmos_lvt l=40n nfin=8 $ mirror diode, 0.6 uA a fin keeps its vsg low for headroom
Ncore4 ng pg vdd vdd pmos_lvt l=40n nfin=8 $ mirror copy into ncore1
Rcore ns vss {11.1k*rscale} $ sets about 5 uA in the core with the 4:1 pair

* start-up
Nstp stx en_b vdd vdd pmos_lvt l=20n nfin=1 $ pull-up switch, off when disabled
Rst stx st {1meg*rscale} $ 0.7 uA start-up pull-up, which nsense overrides once the core runs
Nsense st ng vss vss nmos_lvt l=40n nfin=4 $ copy of ncore1, 5 uA beats the 0.7 uA pull-up
Nkick pg st ng vss nmos_lvt l=20n nfin=2 $ injects current while the core is dead

* outputs
Nibias ibias pg vdd vdd pmos_lvt l=40n nfin=8 $ 5 uA, same device as ncore3
Niring iring ng vss vss nmos_lvt l=40n nfin=16 $ 20 uA, four copies of ncore1

* sampling point replica
Nrefn vref vref vss vss nmos_lvt l=20n nfin=4 $ replica of the isolation inverter
Nrefp vref vref vdd vdd pmos_lvt l=20n nfin=4 $ replica of the isolation inverter
Cref vref vss {50f*cscale} $ holds vref against the pump's gate kick

* force gating
Nforcebn force_b force vss vss nmos_lvt l=20n nfin=16 $ common source of the bit gates, sinks their pull-down
Nforcebp force_b force vdd vdd pmos_lvt l=20n nfin=4 $ holds the bit gates off while force is low
Noffset top force_b vdd vdd pmos_lvt l=20n nfin=54 $ 132 ohm, same as an lsb leg switch
Rtop top vforce {2122*rscale} $ with rbottom, maps the ladder's 0 to vdd onto 0.10 to 0.55 V
Rbottom vforce vss {1512*rscale} $ with rtop, maps the ladder's 0 to vdd onto 0.10 to 0.55 V

* bit gates, low only with force high and the bit set
Ng0a g0 f0 vdd vdd pmos_lvt l=20n nfin=2 $ static, small load
Ng0b g0 force vdd vdd pmos_lvt l=20n nfin=2 $ static, small load
Ng0c g0 f0 force_b vss nmos_lvt l=20n nfin=2 $ pulls down through force_b, so no stack node floats
Ng1a g1 f1 vdd vdd pmos_lvt l=20n nfin=2 $ static, small load
Ng1b g1 force vdd vdd pmos_lvt l=20n nfin=2 $ static, small load
Ng1c g1 f1 force_b vss nmos_lvt l=20n nfin=2 $ pulls down through force_b, so no stack node floats
Ng2a g2 f2 vdd vdd pmos_lvt l=20n nfin=2 $ static, small load
Ng2b g2 force vdd vdd pmos_lvt l=20n nfin=2 $ static, small load
Ng2c g2 f2 force_b vss nmos_lvt l=20n nfin=2 $ pulls down through force_b, so no stack node floats
Ng3a g3 f3 vdd vdd pmos_lvt l=20n nfin=2 $ static, small load
Ng3b g3 force vdd vdd pmos_lvt l=20n nfin=2 $ static, small load
Ng3c g3 f3 force_b vss nmos_lvt l=20n nfin=2 $ pulls down through force_b, so no stack node floats
Ng4a g4 f4 vdd vdd pmos_lvt l=20n nfin=2 $ static, small load
Ng4b g4 force vdd vdd pmos_lvt l=20n nfin=2 $ static, small load
Ng4c g4 f4 force_b vss nmos_lvt l=20n nfin=2 $ pulls down through force_b, so no stack node floats
Ng5a g5 f5 vdd vdd pmos_lvt l=20n nfin=2 $ static, small load
Ng5b g5 force vdd vdd pmos_lvt l=20n nfin=2 $ static, small load
Ng5c g5 f5 force_b vss nmos_lvt l=20n nfin=2 $ pulls down through force_b, so no stack node floats
Ng6a g6 f6 vdd vdd pmos_lvt l=20n nfin=4 $ drives a 400 fin leg switch within 1 ns
Ng6b g6 force vdd vdd pmos_lvt l=20n nfin=4 $ drives a 400 fin leg switch within 1 ns
Ng6c g6 f6 force_b vss nmos_lvt l=20n nfin=4 $ pulls down through force_b, so no stack node floats
Ng7a g7 f7 vdd vdd pmos_lvt l=20n nfin=6 $ drives a 750 fin leg switch within 1 ns
Ng7b g7 force vdd vdd pmos_lvt l=20n nfin=6 $ drives a 750 fin leg switch within 1 ns
Ng7c g7 f7 force_b vss nmos_lvt l=20n nfin=6 $ pulls down through force_b, so no stack node floats
Ng8a g8 f8 vdd vdd pmos_lvt l=20n nfin=10 $ drives a 1500 fin leg switch within 1 ns
Ng8b g8 force vdd vdd pmos_lvt l=20n nfin=10 $ drives a 1500 fin leg switch within 1 ns
Ng8c g8 f8 force_b vss nmos_lvt l=20n nfin=10 $ pulls down through force_b, so no stack node floats

* leg switches, scaled so that each leg's on-resistance error stays a small share of its bit weight
Nl0n l0 g0 vss vss nmos_lvt l=20n nfin=40 $ 132 ohm, taken out of the leg resistor
Nl0p l0 g0 vdd vdd pmos_lvt l=20n nfin=54 $ 132 ohm, matched to the nmos side
Nl1n l1 g1 vss vss nmos_lvt l=20n nfin=40 $ 132 ohm, taken out of the leg resistor
Nl1p l1 g1 vdd vdd pmos_lvt l=20n nfin=54 $ 132 ohm, matched to the nmos side
Nl2n l2 g2 vss vss nmos_lvt l=20n nfin=40 $ 132 ohm, taken out of the leg resistor
Nl2p l2 g2 vdd vdd pmos_lvt l=20n nfin=54 $ 132 ohm, matched to the nmos side
Nl3n l3 g3 vss vss nmos_lvt l=20n nfin=40 $ 132 ohm, taken out of the leg resistor
Nl3p l3 g3 vdd vdd pmos_lvt l=20n nfin=54 $ 132 ohm, matched to the nmos side
Nl4n l4 g4 vss vss nmos_lvt l=20n nfin=40 $ 132 ohm, taken out of the leg resistor
Nl4p l4 g4 vdd vdd pmos_lvt l=20n nfin=54 $ 132 ohm, matched to the nmos side
Nl5n l5 g5 vss vss nmos_lvt l=20n nfin=80 $ 66 ohm, weight 32
Nl5p l5 g5 vdd vdd pmos_lvt l=20n nfin=108 $ 66 ohm, matched to the nmos side
Nl6n l6 g6 vss vss nmos_lvt l=20n nfin=160 $ 33 ohm, weight 64
Nl6p l6 g6 vdd vdd pmos_lvt l=20n nfin=217 $ 33 ohm, matched to the nmos side
Nl7n l7 g7 vss vss nmos_lvt l=20n nfin=320 $ 16 ohm, weight 128
Nl7p l7 g7 vdd vdd pmos_lvt l=20n nfin=434 $ 16 ohm, matched to the nmos side
Nl8n l8 g8 vss vss nmos_lvt l=20n nfin=640 $ 8 ohm, weight 256
Nl8p l8 g8 vdd vdd pmos_lvt l=20n nfin=868 $ 8 ohm, matched to the nmos side

* r-2r ladder, r = 500 ohm
Rterm a0 vss {1000*rscale} $ 2r termination at the lsb end
Rl0 l0 a0 {868*rscale} $ 2r less its switch's on-resistance
Rs0 a0 a1 {500*rscale} $ r of the ladder, low for a fast force path
Rl1 l1 a1 {868*rscale} $ 2r less its switch's on-resistance
Rs1 a1 a2 {500*rscale} $ r of the ladder, low for a fast force path
Rl2 l2 a2 {868*rscale} $ 2r less its switch's on-resistance
Rs2 a2 a3 {500*rscale} $ r of the ladder, low for a fast force path
Rl3 l3 a3 {868*rscale} $ 2r less its switch's on-resistance
Rs3 a3 a4 {500*rscale} $ r of the ladder, low for a fast force path
Rl4 l4 a4 {868*rscale} $ 2r less its switch's on-resistance
Rs4 a4 a5 {500*rscale} $ r of the ladder, low for a fast force path
Rl5 l5 a5 {934*rscale} $ 2r less its switch's on-resistance
Rs5 a5 a6 {500*rscale} $ r of the ladder, low for a fast force path
Rl6 l6 a6 {967*rscale} $ 2r less its switch's on-resistance
Rs6 a6 a7 {500*rscale} $ r of the ladder, low for a fast force path
Rl7 l7 a7 {984*rscale} $ 2r less its switch's on-resistance
Rs7 a7 vforce {500*rscale} $ r of the ladder, low for a fast force path
Rl8 l8 vforce {992*rscale} $ 2r less its switch's on-resistance

* wire loads
Cw_en_b en_b vss {cwire*wscale}
Cw_ng ng vss {cwire*wscale}
Cw_pg pg vss {cwire*wscale}
Cw_ns ns vss {cwire*wscale}
Cw_stx stx vss {cwire*wscale}
Cw_st st vss {cwire*wscale}
Cw_force_b force_b vss {cwire*wscale}
Cw_top top vss {cwire*wscale}
Cw_g0 g0 vss {cwire*wscale}
Cw_g1 g1 vss {cwire*wscale}
Cw_g2 g2 vss {cwire*wscale}
Cw_g3 g3 vss {cwire*wscale}
Cw_g4 g4 vss {cwire*wscale}
Cw_g5 g5 vss {cwire*wscale}
Cw_g6 g6 vss {cwire*wscale}
Cw_g7 g7 vss {cwire*wscale}
Cw_g8 g8 vss {cwire*wscale}
Cw_l0 l0 vss {cwire*wscale}
Cw_l1 l1 vss {cwire*wscale}
Cw_l2 l2 vss {cwire*wscale}
Cw_l3 l3 vss {cwire*wscale}
Cw_l4 l4 vss {cwire*wscale}
Cw_l5 l5 vss {cwire*wscale}
Cw_l6 l6 vss {cwire*wscale}
Cw_l7 l7 vss {cwire*wscale}
Cw_l8 l8 vss {cwire*wscale}
Cw_a0 a0 vss {cwire*wscale}
Cw_a1 a1 vss {cwire*wscale}
Cw_a2 a2 vss {cwire*wscale}
Cw_a3 a3 vss {cwire*wscale}
Cw_a4 a4 vss {cwire*wscale}
Cw_a5 a5 vss {cwire*wscale}
Cw_a6 a6 vss {cwire*wscale}
Cw_a7 a7 vss {cwire*wscale}
.ends

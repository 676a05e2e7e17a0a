* gap unit, one sram and one slvt device on a shared source
.subckt bias_gap_unit dhigh dlow ghigh glow cs vss
Nhigh dhigh ghigh cs vss nmos_sram l=20n nfin=64 $ 0.5 uA a fin, weak inversion where the threshold gap holds over temperature, and 64 fins for the flicker at 10 kHz
Nlow dlow glow cs vss nmos_slvt l=20n nfin=64 $ same fins and current as the sram device, so only the thresholds differ
.ends

* mirror unit of the gap amplifier's load
.subckt bias_mirror_unit diode out sdiode sout
Ndiode diode diode sdiode sdiode pmos_lvt l=40n nfin=128 $ 1 uA a fin, degenerated so its offset and flicker count little against the pair
Nout out diode sout sout pmos_lvt l=40n nfin=128 $ same as the diode side
.ends

* rail amplifier unit, one input pair and its mirror load
.subckt bias_rail_amp_unit fb ref cs diode out vdd vss
Nfb diode fb cs vss nmos_slvt l=40n nfin=256 $ about 1 uA a fin, 256 fins for the flicker at 10 kHz and the gm for thermal noise above 1 MHz
Nref out ref cs vss nmos_slvt l=40n nfin=256 $ same as nfb
Ndiode diode diode vdd vdd pmos_lvt l=40n nfin=384 $ 1.5 times the pair's fins, moderate inversion for a low offset and less noise than the pair
Nout out diode vdd vdd pmos_lvt l=40n nfin=384 $ same as ndiode, so the pass gate follows vdd
.ends

* dac amplifier unit, one input pair and its mirror load
.subckt bias_amp_unit fb ref cs diode out vdd vss
Nfb diode fb cs vss nmos_slvt l=40n nfin=32 $ about 1 uA a fin, slvt keeps the tail node above 0.1 V, double length for gain
Nref out ref cs vss nmos_slvt l=40n nfin=32 $ same as nfb
Ndiode diode diode vdd vdd pmos_lvt l=40n nfin=48 $ under 1 uA a fin, moderate inversion for a low offset against the pair
Nout out diode vdd vdd pmos_lvt l=40n nfin=48 $ same as ndiode, so the pass gate follows vdd
.ends

.subckt bias en vstab vring vref ibias f0 f1 f2 f3 f4 f5 f6 f7 f8 force vforce vdd vss

* threshold gap amplifier, 16 units so that device offsets average
Xgap1 gdiode go1 gout gtap gcs vss bias_gap_unit
Xgap2 gdiode go1 gout gtap gcs vss bias_gap_unit
Xgap3 gdiode go1 gout gtap gcs vss bias_gap_unit
Xgap4 gdiode go1 gout gtap gcs vss bias_gap_unit
Xgap5 gdiode go1 gout gtap gcs vss bias_gap_unit
Xgap6 gdiode go1 gout gtap gcs vss bias_gap_unit
Xgap7 gdiode go1 gout gtap gcs vss bias_gap_unit
Xgap8 gdiode go1 gout gtap gcs vss bias_gap_unit
Xgap9 gdiode go1 gout gtap gcs vss bias_gap_unit
Xgap10 gdiode go1 gout gtap gcs vss bias_gap_unit
Xgap11 gdiode go1 gout gtap gcs vss bias_gap_unit
Xgap12 gdiode go1 gout gtap gcs vss bias_gap_unit
Xgap13 gdiode go1 gout gtap gcs vss bias_gap_unit
Xgap14 gdiode go1 gout gtap gcs vss bias_gap_unit
Xgap15 gdiode go1 gout gtap gcs vss bias_gap_unit
Xgap16 gdiode go1 gout gtap gcs vss bias_gap_unit
Nextra gdiode gout gcs vss nmos_sram l=20n nfin=256 $ 1.25 times the slvt fins with the units, a ptat term that cancels the gap's rise with temperature
Rgtail gcs vss {106*rscale} $ about 1 mA at a 0.11 V tail node, for the pair's thermal noise

* gap amplifier load
Xgm1 gdiode go1 gsd gso bias_mirror_unit
Xgm2 gdiode go1 gsd gso bias_mirror_unit
Xgm3 gdiode go1 gsd gso bias_mirror_unit
Xgm4 gdiode go1 gsd gso bias_mirror_unit
Rgsd vdd gsd {117*rscale} $ 60 mV of degeneration at 0.51 mA
Rgso vdd gso {117*rscale} $ same as rgsd

* output stage and ibias copy, both vout over the divider
Ndrive gout go1 gsdrive gsdrive pmos_lvt l=40n nfin=1000 $ 1 uA a fin and the mirror's degeneration, 1 mA into the divider
Rgsdrive vdd gsdrive {60*rscale} $ 60 mV at 1 mA, as the mirror
Nbias ibc go1 gsbias gsbias pmos_lvt l=40n nfin=5 $ 1/200 of ndrive at the same density and drop, so ibias is the divider current over 200
Rgsbias vdd gsbias {12k*rscale} $ 60 mV at 5 uA, as rgsdrive
Ribias ibc ibias {56k*rscale} $ drops 0.28 V at the nominal current, so the copy's drain sits near the output's
Cgout gout vss {1p*cscale} $ holds the output against the divider's load steps

* divider, 0.5 V out, vstab at 0.7 of it and the slvt gate one threshold gap below the output
Rg1 gout gref {151*rscale} $ 500 ohm in all, whose thermal noise gives about 7 nV/rtHz on the rail
Rg2 gref gtap {53.5*rscale} $ sets vstab at 1.71 times the gap
Rg3 gtap vss {295.5*rscale} $ rest of the 500 ohm, which also sets how fast cvstab charges at power-on

* reference low-pass, bypassed from power-on until the timer runs out
Rvstab gref vstab {1k*rscale} $ 4.7 nV/rtHz at 125 C, under the rail's figure after the rail divider's gain
Cvstab vstab vss {100p*cscale} $ near 1 MHz with rvstab and the divider's source resistance, so the reference's noise falls above 1 MHz
Nbypassn gref bypass_on vstab vss nmos_slvt l=20n nfin=32 $ well under rvstab at 0.35 V, and still small against cvstab, so its charge moves vstab by microvolts
Nbypassp gref bypass_off vstab vdd pmos_slvt l=20n nfin=32 $ the opposite charge of nbypassn, and conducts where the nmos is weak at ss

* power-on timer, high from the supply's rise until its own rc has charged
Rtimer vdd timer_rc {200k*rscale} $ 0.5 us with ctimer, so the bypass opens after the reference has settled at every corner
Ctimer timer_rc vss {2.5p*cscale} $ with rtimer, and at the supply in the operating point, so every deck started there has the bypass open
Ntimer1n bypass_on timer_rc vss vss nmos_lvt l=20n nfin=2 $ small, the timer drives two switch gates only
Ntimer1p bypass_on timer_rc vdd vdd pmos_lvt l=20n nfin=2 $ small, as ntimer1n
Ntimer2n bypass_off bypass_on vss vss nmos_lvt l=20n nfin=2 $ small, as ntimer1n
Ntimer2p bypass_off bypass_on vdd vdd pmos_lvt l=20n nfin=2 $ small, as ntimer1n

* start-up, pulls the output stage on while the output is low
Rsu vdd su {100k*rscale} $ 7 uA, overridden by nsense once the output rises, low enough for a clean operating point
Nsense su gout vss vss nmos_lvt l=20n nfin=2 $ holds su near vss from a 0.3 V output at every corner
Nkick go1 su vss vss nmos_lvt l=20n nfin=1 $ small, only needs to start the output stage

* ring rail regulator, 4 units a side
Xra1 rfb vstab rcs rdiode rgate vdd vss bias_rail_amp_unit
Xra2 rfb vstab rcs rdiode rgate vdd vss bias_rail_amp_unit
Xra3 rfb vstab rcs rdiode rgate vdd vss bias_rail_amp_unit
Xra4 rfb vstab rcs rdiode rgate vdd vss bias_rail_amp_unit
Rrtail rcs vss {72.5*rscale} $ about 2 mA at a 0.14 V tail node, for the pair's thermal noise
Nrpass vring rgate vdd vdd pmos_slvt l=20n nfin=512 $ 1.5 mA at a 0.10 V drop at ss, and the gm that holds the rail against the supply
Crgate rgate vdd {60f*cscale} $ holds the pass gate to vdd above the loop's crossover
Rrtop vring rfb {960*rscale} $ 0.54 V rail from 0.35 V, 0.2 mA so the divider gives about 6 nV/rtHz on the rail
Rrbottom rfb vss {1750*rscale} $ rest of the 2.7 kohm
Crtop vring rfb {36.9p*cscale} $ with crbottom, filters the divider's noise above about 4 MHz
Crbottom rfb vss {20.2p*cscale} $ crtop times rrtop over rrbottom, so the divider is flat and a load step leaves no slow tail
Crail vring rrail {60p*cscale} $ with rrail, the zero that gives the loop its phase margin at every load, and the path of the 8 GHz ripple
Rrail rrail vss {5*rscale} $ zero near 500 MHz that keeps the margin, small so the 8 GHz ripple stays low

* sampling point replica
Nvrefn vref vref vss vss nmos_lvt l=20n nfin=4 $ replica of the sampler's isolation inverter
Nvrefp vref vref vdd vdd pmos_lvt l=20n nfin=4 $ replica of the sampler's isolation inverter, which sits on vdd
Cvref vref vss {50f*cscale} $ holds vref against the pump's gate kick

* dac rail regulator, 1.57 vstab
Xda1 dfb vstab dcs ddiode dgate vdd vss bias_amp_unit
Xda2 dfb vstab dcs ddiode dgate vdd vss bias_amp_unit
Rdtail dcs vss {1.16k*rscale} $ about 120 uA at a 0.14 V tail node
Ndpass vdac dgate vdd vdd pmos_slvt l=20n nfin=512 $ up to 1 mA with the bleeder at a 0.115 V drop at ss, near saturation
Rdtop vdac dfb {39.8k*rscale} $ 0.55 V rail from 0.35 V, a little under 11/7 against the light-load rise
Rdbottom dfb vss {70k*rscale} $ 5 uA in the divider
Rbleed vdac vss {1.1k*rscale} $ 500 uA floor, so the pass device's gm moves less with the code and the rail holds at light load
Cdac vdac ddac {100p*cscale} $ holds the rail through a code step
Rdac ddac vss {10*rscale} $ zero that keeps the loop's phase margin

* force gating
Nforcebn force_b force vss vss nmos_lvt l=20n nfin=16 $ common source of the bit gates, sinks their pull-down
Nforcebp force_b force vdd vdd pmos_lvt l=20n nfin=4 $ holds the bit gates off while force is low
Noffset loff force_b vdac vdd pmos_lvt l=20n nfin=204 $ 1.8 times 113.56 fins, the same 3% share of its leg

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
Ng6a g6 f6 vdd vdd pmos_lvt l=20n nfin=4 $ drives a 160 fin leg switch within 1 ns
Ng6b g6 force vdd vdd pmos_lvt l=20n nfin=4 $ drives a 160 fin leg switch within 1 ns
Ng6c g6 f6 force_b vss nmos_lvt l=20n nfin=4 $ pulls down through force_b, so no stack node floats
Ng7a g7 f7 vdd vdd pmos_lvt l=20n nfin=6 $ drives a 330 fin leg switch within 1 ns
Ng7b g7 force vdd vdd pmos_lvt l=20n nfin=6 $ drives a 330 fin leg switch within 1 ns
Ng7c g7 f7 force_b vss nmos_lvt l=20n nfin=6 $ pulls down through force_b, so no stack node floats
Ng8a g8 f8 vdd vdd pmos_lvt l=20n nfin=10 $ drives a 650 fin leg switch within 1 ns
Ng8b g8 force vdd vdd pmos_lvt l=20n nfin=10 $ drives a 650 fin leg switch within 1 ns
Ng8c g8 f8 force_b vss nmos_lvt l=20n nfin=10 $ pulls down through force_b, so no stack node floats

* leg switches, binary in fins like the legs, so every switch is the same 3% share of its leg and its spread cancels in the ratio
Nl0n l0 g0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin, weight 1
Nl0p l0 g0 vdac vdd pmos_lvt l=20n nfin=2 $ 1.8 times the nmos fins, the same on-resistance at a 0.55 V source
Nl1n l1 g1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins, weight 2
Nl1p l1 g1 vdac vdd pmos_lvt l=20n nfin=4 $ 1.8 times the nmos fins, the same on-resistance at a 0.55 V source
Nl2n l2 g2 vss vss nmos_lvt l=20n nfin=4 $ 4 fins, weight 4
Nl2p l2 g2 vdac vdd pmos_lvt l=20n nfin=7 $ 1.8 times the nmos fins, the same on-resistance at a 0.55 V source
Nl3n l3 g3 vss vss nmos_lvt l=20n nfin=8 $ 8 fins, weight 8
Nl3p l3 g3 vdac vdd pmos_lvt l=20n nfin=14 $ 1.8 times the nmos fins, the same on-resistance at a 0.55 V source
Nl4n l4 g4 vss vss nmos_lvt l=20n nfin=16 $ 16 fins, weight 16
Nl4p l4 g4 vdac vdd pmos_lvt l=20n nfin=29 $ 1.8 times the nmos fins, the same on-resistance at a 0.55 V source
Nl5n l5 g5 vss vss nmos_lvt l=20n nfin=32 $ 32 fins, weight 32
Nl5p l5 g5 vdac vdd pmos_lvt l=20n nfin=58 $ 1.8 times the nmos fins, the same on-resistance at a 0.55 V source
Nl6n l6 g6 vss vss nmos_lvt l=20n nfin=64 $ 64 fins, weight 64
Nl6p l6 g6 vdac vdd pmos_lvt l=20n nfin=115 $ 1.8 times the nmos fins, the same on-resistance at a 0.55 V source
Nl7n l7 g7 vss vss nmos_lvt l=20n nfin=128 $ 128 fins, weight 128
Nl7p l7 g7 vdac vdd pmos_lvt l=20n nfin=230 $ 1.8 times the nmos fins, the same on-resistance at a 0.55 V source
Nl8n l8 g8 vss vss nmos_lvt l=20n nfin=256 $ 256 fins, weight 256
Nl8p l8 g8 vdac vdd pmos_lvt l=20n nfin=461 $ 1.8 times the nmos fins, the same on-resistance at a 0.55 V source

* binary legs, 300 ohm in all, the offset leg sets code 0 at 0.10 V
Roff loff vforce {1602*rscale} $ weight 113.56, less its switch
Rleg0 l0 vforce {181.9k*rscale} $ weight 1, less its switch
Rleg1 l1 vforce {90.97k*rscale} $ weight 2, less its switch
Rleg2 l2 vforce {45.49k*rscale} $ weight 4, less its switch
Rleg3 l3 vforce {22.74k*rscale} $ weight 8, less its switch
Rleg4 l4 vforce {11.37k*rscale} $ weight 16, less its switch
Rleg5 l5 vforce {5685*rscale} $ weight 32, less its switch
Rleg6 l6 vforce {2843*rscale} $ weight 64, less its switch
Rleg7 l7 vforce {1421*rscale} $ weight 128, less its switch
Rleg8 l8 vforce {710.7*rscale} $ weight 256, less its switch

* wire loads
Cw_gdiode gdiode vss {cwire*wscale}
Cw_go1 go1 vss {cwire*wscale}
Cw_gout gout vss {cwire*wscale}
Cw_gtap gtap vss {cwire*wscale}
Cw_gref gref vss {cwire*wscale}
Cw_gcs gcs vss {cwire*wscale}
Cw_gsd gsd vss {cwire*wscale}
Cw_gso gso vss {cwire*wscale}
Cw_gsdrive gsdrive vss {cwire*wscale}
Cw_gsbias gsbias vss {cwire*wscale}
Cw_ibc ibc vss {cwire*wscale}
Cw_su su vss {cwire*wscale}
Cw_timer_rc timer_rc vss {cwire*wscale}
Cw_bypass_on bypass_on vss {cwire*wscale}
Cw_bypass_off bypass_off vss {cwire*wscale}
Cw_rfb rfb vss {cwire*wscale}
Cw_rcs rcs vss {cwire*wscale}
Cw_rdiode rdiode vss {cwire*wscale}
Cw_rgate rgate vss {cwire*wscale}
Cw_rrail rrail vss {cwire*wscale}
Cw_dfb dfb vss {cwire*wscale}
Cw_dcs dcs vss {cwire*wscale}
Cw_ddiode ddiode vss {cwire*wscale}
Cw_dgate dgate vss {cwire*wscale}
Cw_vdac vdac vss {cwire*wscale}
Cw_ddac ddac vss {cwire*wscale}
Cw_force_b force_b vss {cwire*wscale}
Cw_loff loff vss {cwire*wscale}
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
.ends

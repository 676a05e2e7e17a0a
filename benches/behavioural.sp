* behavioural stand-ins for the analog blocks, same ports as the transistor cells

.subckt beh_ring vtune b0 b1 b2 b3 b4 b5 vstab n1 n2 n3 vring vdd vss
+ fband=7.9e9 kband=0.1e9 band0=32 kvco=0.45e9 vmid=0.3 vamp=0.3 phase0=0
* ring phase in cycles integrates the frequency
Bfreq vss ph I = fband + kband*((v(b0)>0.35) + 2*(v(b1)>0.35) + 4*(v(b2)>0.35) + 8*(v(b3)>0.35)
+ + 16*(v(b4)>0.35) + 32*(v(b5)>0.35) - band0) + kvco*(v(vtune) - 0.325)
Cph ph vss 1
Rph ph vss 1e15
Bn1 m1 vss V = vmid + vamp*tanh(3*sin(2*pi*v(ph)))/tanh(3)
Bn2 m2 vss V = vmid + vamp*tanh(3*sin(2*pi*(v(ph) + 1/3)))/tanh(3)
Bn3 m3 vss V = vmid + vamp*tanh(3*sin(2*pi*(v(ph) - 1/3)))/tanh(3)
R1 m1 n1 500
R2 m2 n2 500
R3 m3 n3 500
Rring vring vss 1k
.ic v(ph)={phase0}
.ends

.subckt beh_prescaler in s0 s1 s2 s3 sc1 sc2 sc3 vdd vss vth=0.3
Ain [in] [d_in] beh_adc
Aone d_one beh_high
Ad0 d_one d_in null null d_0 d_0b beh_tff
Ad1 d_one d_0b null null d_1 d_1b beh_tff
Ad2 d_one d_1b null null d_2 d_2b beh_tff
Ad3 d_one d_2b null null d_3 d_3b beh_tff
* copies of stages 1 to 3 on the rising edge of the stage below
Ac1 d_1b d_0 null null d_c1 null beh_dff
Ac2 d_2b d_1 null null d_c2 null beh_dff
Ac3 d_3b d_2 null null d_c3 null beh_dff
Aout [d_0 d_1 d_2 d_3 d_c1 d_c2 d_c3] [s0 s1 s2 s3 sc1 sc2 sc3] beh_dac
.model beh_adc adc_bridge(in_low={vth-0.01} in_high={vth+0.01} rise_delay=1e-13 fall_delay=1e-13)
.model beh_dac dac_bridge(out_low=0 out_high=0.7 t_rise=10p t_fall=10p)
.model beh_high d_pullup
.model beh_tff d_tff(clk_delay=5p set_delay=5p reset_delay=5p ic=0 rise_delay=5p fall_delay=5p)
.model beh_dff d_dff(clk_delay=5p set_delay=5p reset_delay=5p ic=0 rise_delay=5p fall_delay=5p)
.ends


.subckt beh_refbuf ref samp samp_b pulse refclk vdd vss delay=150p guard=100p
* hold starts on the rising reference edge, and the pump window sits inside the hold phase
Bsq sq vss V = 0.35 + 0.35*tanh((v(ref) - 0.35)/0.02)
Tlate sq vss late vss Z0=50 TD={delay + guard}
Rlate late vss 50
Tsamp sq vss held vss Z0=50 TD={delay}
Rsamp held vss 50
Tearly sq vss early vss Z0=50 TD={delay - guard}
Rearly early vss 50
Rsq sq vss 1meg
Bsamp samp vss V = 0.7 - v(held)
Bsampb samp_b vss V = v(held)
Bpulse pulse vss V = 0.7*(v(late)/0.7)*(v(early)/0.7)
Brefclk refclk vss V = v(sq)
Rin ref vss 1meg
.ends

.subckt beh_sspd ring_in samp samp_b vs vdd vss vmid=0.3 gain=4
Biso iso vss V = 0.35 - 0.35*tanh(gain*(v(ring_in) - vmid)/0.35)
Strack iso vs samp vss beh_switch
Chold vs vss 3f
Cin ring_in vss 1f
.model beh_switch sw(vt=0.35 vh=0.01 ron=1k roff=1e13)
.ends

.subckt beh_pump vs vref pulse pump_en t0 t1 t2 t3 t4 t5 t6 t7 ibias out vdd vss gm=13e-6 vlin=0.15 polarity=1
Bout vss out I = polarity*gm*vlin*tanh((v(vs) - v(vref))/vlin)*(v(pulse)>0.35)*(v(pump_en)>0.35)
+ *((v(t0)>0.35) + 2*(v(t1)>0.35) + 4*(v(t2)>0.35) + 8*(v(t3)>0.35) + 16*(v(t4)>0.35) + 32*(v(t5)>0.35)
+ + 64*(v(t6)>0.35) + 128*(v(t7)>0.35))/128
Ribias ibias vss 50k
.ends

.subckt beh_lpf vtune vc1 force vforce vdd vss
R1 vtune vc1 {10k*rscale}
C1 vc1 vss {12.2p*cscale}
C2 vtune vss {0.12p*cscale}
S1 vforce vc1 force vss beh_switch
S2 vforce vtune force vss beh_switch
.model beh_switch sw(vt=0.35 vh=0.01 ron=200 roff=1e13)
.ends

.subckt beh_bias en vstab vring vref ibias f0 f1 f2 f3 f4 f5 f6 f7 f8 force vforce vdd vss vsample=0.27
Vstab vstab vss 0.35
Vring vring_source vss 0.54
Rring vring_source vring 1
Vref vref vss {vsample}
Iibias vdd ibias 5u
Bforce vforce vss V = 0.10 + 0.45/511*((v(f0)>0.35) + 2*(v(f1)>0.35) + 4*(v(f2)>0.35) + 8*(v(f3)>0.35)
+ + 16*(v(f4)>0.35) + 32*(v(f5)>0.35) + 64*(v(f6)>0.35) + 128*(v(f7)>0.35) + 256*(v(f8)>0.35))
.ends

.subckt beh_outbuf in clk_p clk_n vdd vss vmid=0.3
Bp mp vss V = 0.35 + 0.35*tanh(8*(v(in) - vmid))
Bn mn vss V = 0.35 - 0.35*tanh(8*(v(in) - vmid))
Rp mp clk_p 100
Rn mn clk_n 100
.ends

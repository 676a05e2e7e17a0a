ring oscillator bench: start-up, bands, fine tuning and its linearity, supply pushing
.include ../analog/ring.sp
.include corner.sp

* rail and reference of the bias block as stimuli
.param vrail=0.54
.csparam vsup={vdd}
.csparam vrail={vrail}
vrs vrs 0 pwl(0 {vrail})
Rrs vrs vring 1
vst vst 0 pwl(0 0.35)
Rst vst vstab 100

* The measured run starts from the operating point, where the ring sits at its balanced point
* and every coupled varactor node at its level, so a short pulse into n1 starts it. The rail is
* a source, so the supply step in that run moves vdd alone and K_push is the ring's own share.
ikick 0 n1 pulse(0 50u 100p 10p 10p 20p 1)
vtune vtune 0 pwl(0 0.150 3.480n 0.150 3.500n 0.325 5.980n 0.325 6.000n 0.500 8.480n 0.500 8.500n 0.150 10.980n 0.150 11.000n 0.325 13.480n 0.325 13.500n 0.500 15.980n 0.500 16.000n 0.150 18.480n 0.150 18.500n 0.325 20.980n 0.325 21.000n 0.500 23.480n 0.500 23.500n 0.150 25.980n 0.150 26.000n 0.325 28.480n 0.325 28.500n 0.500 30.980n 0.500 31.000n 0.150 33.480n 0.150 33.500n 0.325 35.980n 0.325 36.000n 0.500 40.980n 0.500 41.000n 0.475 43.480n 0.475 43.500n 0.400 45.980n 0.400 46.000n 0.325 48.480n 0.325 48.500n 0.250 50.980n 0.250 51.000n 0.175 53.480n 0.175 53.500n 0.150 58.480n 0.150 58.500n 0.175 60.980n 0.175 61.000n 0.250 63.480n 0.250 63.500n 0.325 65.980n 0.325 66.000n 0.400 68.480n 0.400 68.500n 0.475 70.980n 0.475 71.000n 0.500 75.980n 0.500 76.000n 0.475 78.480n 0.475 78.500n 0.400 80.980n 0.400 81.000n 0.325 83.480n 0.325 83.500n 0.250 85.980n 0.250 86.000n 0.175 88.480n 0.175 88.500n 0.150 93.480n 0.150 93.500n 0.175 95.980n 0.175 96.000n 0.250 98.480n 0.250 98.500n 0.325 100.980n 0.325 101.000n 0.400 103.480n 0.400 103.500n 0.475 105.980n 0.475 106.000n 0.500 110.980n 0.500 111.000n 0.475 113.480n 0.475 113.500n 0.400 115.980n 0.400 116.000n 0.325 118.480n 0.325 118.500n 0.250 120.980n 0.250 121.000n 0.175 123.480n 0.175 123.500n 0.150 125.980n 0.150 126.000n 0.325 133.480n 0.325 133.500n 0.300 135.980n 0.300 136.000n 0.350 138.480n 0.350 138.500n 0.150 140.980n 0.150 141.000n 0.325)
vb0 b0 0 pwl(0 0 23.480n 0 23.500n {vdd} 38.480n {vdd} 38.500n 0)
vb1 b1 0 pwl(0 0 23.480n 0 23.500n {vdd} 38.480n {vdd} 38.500n 0)
vb2 b2 0 pwl(0 0 23.480n 0 23.500n {vdd} 38.480n {vdd} 38.500n 0)
vb3 b3 0 pwl(0 0 8.480n 0 8.500n {vdd} 15.980n {vdd} 16.000n 0 23.480n 0 23.500n {vdd} 55.980n {vdd} 56.000n 0 73.480n 0 73.500n {vdd} 90.980n {vdd} 91.000n 0 108.480n 0 108.500n {vdd} 138.480n {vdd} 138.500n 0)
vb4 b4 0 pwl(0 0 15.980n 0 16.000n {vdd} 73.480n {vdd} 73.500n 0 108.480n 0 108.500n {vdd} 125.980n {vdd} 126.000n 0 138.480n 0 138.500n {vdd})
vb5 b5 0 pwl(0 0 30.980n 0 31.000n {vdd} 108.480n {vdd} 108.500n 0 125.980n 0 126.000n {vdd})
vdd vdd 0 pwl(0 {vdd} 128.480n {vdd} 128.500n {vdd-0.010} 130.980n {vdd-0.010} 131.000n {vdd+0.010} 133.480n {vdd+0.010} 133.500n {vdd})
vddl vddl 0 pwl(0 {vdd})

xring vtune b0 b1 b2 b3 b4 b5 vstab n1 n2 n3 vring vdd 0 ring

* level-matched first stage of each next block
.subckt ring_tb_load in vdd vss
Cc in g {4f*cscale}
Nn o g vss vss nmos_lvt l=20n nfin=3
Np o g vdd vdd pmos_lvt l=20n nfin=3
R o g {200k*rscale}
Co o vss {1f*cscale}
Cw_g g vss {cwire*wscale}
Cw_o o vss {cwire*wscale}
.ends
xload1 n1 vddl 0 ring_tb_load
xload2 n2 vddl 0 ring_tb_load
xload3 n3 vddl 0 ring_tb_load

Cw_n1 n1 0 {cwire*wscale}
Cw_n2 n2 0 {cwire*wscale}
Cw_n3 n3 0 {cwire*wscale}
Cw_vring vring 0 {cwire*wscale}
Cw_vstab vstab 0 {cwire*wscale}
Cw_vtune vtune 0 {cwire*wscale}

.option method=trap
.control
set num_threads=1

* start-up: supply, rail and reference ramp from zero in 100 ps, code 0, no kick
alter @ikick[pulse] = [ 0 0 100p 10p 10p 20p 1 ]
alter @vdd[pwl] = [ 0 0 100p $&vsup ]
alter @vddl[pwl] = [ 0 0 100p $&vsup ]
alter @vrs[pwl] = [ 0 0 100p $&vrail ]
alter @vst[pwl] = [ 0 0 100p 0.35 ]
tran 1p 6n
meas tran start_min min v(n1) from=5n to=6n
meas tran start_max max v(n1) from=5n to=6n
let startup_swing_v = start_max - start_min
echo startup_swing_v = $&startup_swing_v
destroy all

* measured run from the operating point
let vlow = vsup - 0.010
let vhigh = vsup + 0.010
alter @ikick[pulse] = [ 0 50u 100p 10p 10p 20p 1 ]
alter @vdd[pwl] = [ 0 $&vsup 128.480n $&vsup 128.500n $&vlow 130.980n $&vlow 131.000n $&vhigh 133.480n $&vhigh 133.500n $&vsup ]
alter @vddl[pwl] = [ 0 $&vsup ]
alter @vrs[pwl] = [ 0 $&vrail ]
alter @vst[pwl] = [ 0 0.35 ]
tran 1p 143.5n
rusage totaltime

compose code values 0 0 0 8 8 8 16 16 16 31 31 31 63 63 63 56 56 56 56 56 56 56 48 48 48 48 48 48 48 40 40 40 40 40 40 40 32 32 32 32 32 32 32 24 24 24 24 24 24 24 40 40 40 40 40 48 48
compose tune values 0.15 0.325 0.5 0.15 0.325 0.5 0.15 0.325 0.5 0.15 0.325 0.5 0.15 0.325 0.5 0.5 0.475 0.4 0.325 0.25 0.175 0.15 0.15 0.175 0.25 0.325 0.4 0.475 0.5 0.5 0.475 0.4 0.325 0.25 0.175 0.15 0.15 0.175 0.25 0.325 0.4 0.475 0.5 0.5 0.475 0.4 0.325 0.25 0.175 0.15 0.325 0.325 0.325 0.3 0.35 0.15 0.325
compose freq values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose iring values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
set sep = "_v"

* one frequency a segment, over four periods after 1.3 ns of settling, which covers the
* 0.3 ns lag of the coupled varactors and the band switches
let k = 0
while k < length(code)
  let t0 = 1n + k*2.5n + 1.3n
  let t1 = t0 + 1.1n
  meas tran mid avg v(n1) from=$&t0 to=$&t1
  meas tran period trig v(n1) val=$&mid rise=1 td=$&t0 targ v(n1) val=$&mid rise=5 td=$&t0
  meas tran irail avg i(vrs) from=$&t0 to=$&t1
  let freq[k] = 4/period/1e9
  let iring[k] = -irail*1e6
  let c = code[k]
  let mv = tune[k]*1000
  let f = freq[k]
  echo freq_c$&c$sep$&mv = $&f
  let k = k + 1
end

* ring current from the rail at the ends of the range
let i0 = iring[0]
let i63 = iring[14]
echo iring_c0_v150_ua = $&i0
echo iring_c63_v500_ua = $&i63

* supply pushing and local gain near 7 GHz
let kpush = (freq[52] - freq[51])/20*1000
let kvco = (freq[54] - freq[53])/0.05
let f7 = freq[50]
echo f7_ghz = $&f7
echo kpush_mhz_per_mv = $&kpush
echo kvco_ghz_per_v = $&kvco

* linearity: parabola slopes at 0.175 to 0.475 V against the secant of the trim points. The
* bands are swept up and down in turn, so that no band starts with a jump of vtune, whose charge
* through the varactors offsets the gate bias nodes for their 100 ns.
compose vpts values 0.15 0.175 0.25 0.325 0.40 0.475 0.50
compose seg values 49 48 47 46 45 44 43 36 37 38 39 40 41 42 35 34 33 32 31 30 29 22 23 24 25 26 27 28 21 20 19 18 17 16 15
compose bands values 24 32 40 48 56
compose lin values 0 0 0 0 0
compose fmid values 0 0 0 0 0
let b = 0
while b < 5
  let i = 7*b
  let secant = (freq[seg[i+5]] - freq[seg[i+1]])/0.3
  let worst = 0
  let j = 1
  while j < 6
    let x0 = vpts[j-1]
    let x1 = vpts[j]
    let x2 = vpts[j+1]
    let y0 = freq[seg[i+j-1]]
    let y1 = freq[seg[i+j]]
    let y2 = freq[seg[i+j+1]]
    let slope = y0*(x1-x2)/((x0-x1)*(x0-x2)) + y1*(2*x1-x0-x2)/((x1-x0)*(x1-x2)) + y2*(x1-x0)/((x2-x0)*(x2-x1))
    let dev = abs(slope - secant)/abs(secant)*100
    if dev > worst
      let worst = dev
    end
    let j = j + 1
  end
  let lin[b] = worst
  let fmid[b] = freq[seg[i+3]]
  let c = bands[b]
  let w = lin[b]
  echo linearity_pct_c$&c = $&w
  let b = b + 1
end

* the measured band nearest each of 6, 7 and 8 GHz at 0.325 V
compose targets values 6 7 8
compose pick values 0 0 0
let t = 0
while t < 3
  let best = 0
  let b = 1
  while b < 5
    if abs(fmid[b] - targets[t]) < abs(fmid[best] - targets[t])
      let best = b
    end
    let b = b + 1
  end
  let pick[t] = best
  let t = t + 1
end
let l6 = lin[pick[0]]
let l7 = lin[pick[1]]
let l8 = lin[pick[2]]
let c6 = bands[pick[0]]
let c7 = bands[pick[1]]
let c8 = bands[pick[2]]
echo linearity_pct_6g = $&l6
echo linearity_pct_7g = $&l7
echo linearity_pct_8g = $&l8
echo linearity_band_6g = $&c6
echo linearity_band_7g = $&c7
echo linearity_band_8g = $&c8

* levels, edges and power near 8 GHz
let t0 = 1n + 56*2.5n + 1.3n
let t1 = t0 + 1.1n
meas tran vmid avg v(n1) from=$&t0 to=$&t1
meas tran vmin min v(n1) from=$&t0 to=$&t1
meas tran vmax max v(n1) from=$&t0 to=$&t1
meas tran vring avg v(vring) from=$&t0 to=$&t1
meas tran irail avg i(vrs) from=$&t0 to=$&t1
meas tran supply avg i(vdd) from=$&t0 to=$&t1
meas tran vsupply avg v(vdd) from=$&t0 to=$&t1
meas tran rise_at when v(n1)=$&vmid rise=1 td=$&t0
meas tran fall_at when v(n1)=$&vmid fall=1 td=$&rise_at
meas tran next_at when v(n1)=$&vmid rise=2 td=$&t0
let dn1 = deriv(v(n1))
meas tran slope_rise find dn1 when v(n1)=$&vmid rise=1 td=$&t0
meas tran slope_fall find dn1 when v(n1)=$&vmid fall=1 td=$&t0
let f8 = freq[56]
let iring_ua = -irail*1e6
meas tran vsrc avg v(vrs) from=$&t0 to=$&t1
let power_mw = (-irail*vsrc - supply*vsupply)*1000
let duty = (fall_at - rise_at)/(next_at - rise_at)
let sr = slope_rise*1e-9
let sf = slope_fall*1e-9
echo f8_ghz = $&f8
echo node_mean_v = $&vmid
echo node_min_v = $&vmin
echo node_max_v = $&vmax
echo vring_v = $&vring
echo iring_ua = $&iring_ua
echo power_mw = $&power_mw
echo duty = $&duty
echo slope_rise_mv_per_ps = $&sr
echo slope_fall_mv_per_ps = $&sf
.endc
.end

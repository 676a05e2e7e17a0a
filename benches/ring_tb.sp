ring oscillator bench: bands, fine tuning, supply pushing
.include ../analog/ring.sp
.include corner.sp

* supply ramp from zero, no initial conditions
vdd vdd 0 pwl(0 0 100p {vdd} 49.480n {vdd} 49.500n {vdd-0.010} 50.980n {vdd-0.010} 51.000n {vdd+0.010} 52.480n {vdd+0.010} 52.500n {vdd})
vddl vddl 0 pwl(0 0 100p {vdd})
iring iring 0 pwl(0 0 100p 20u)
vtune vtune 0 pwl(0 0 100p {0.150} 4.480n {0.150} 4.500n {0.325} 5.980n {0.325} 6.000n {0.500} 7.480n {0.500} 7.500n {0.150} 8.980n {0.150} 9.000n {0.325} 10.480n {0.325} 10.500n {0.500} 11.980n {0.500} 12.000n {0.150} 13.480n {0.150} 13.500n {0.325} 14.980n {0.325} 15.000n {0.500} 16.480n {0.500} 16.500n {0.150} 17.980n {0.150} 18.000n {0.325} 19.480n {0.325} 19.500n {0.500} 20.980n {0.500} 21.000n {0.150} 22.480n {0.150} 22.500n {0.325} 23.980n {0.325} 24.000n {0.500} 25.480n {0.500} 25.500n {0.150} 26.980n {0.150} 27.000n {0.325} 28.480n {0.325} 28.500n {0.500} 29.980n {0.500} 30.000n {0.150} 31.480n {0.150} 31.500n {0.325} 32.980n {0.325} 33.000n {0.500} 34.480n {0.500} 34.500n {0.150} 35.980n {0.150} 36.000n {0.325} 37.480n {0.325} 37.500n {0.500} 38.980n {0.500} 39.000n {0.150} 40.480n {0.150} 40.500n {0.325} 41.980n {0.325} 42.000n {0.500} 43.480n {0.500} 43.500n {0.150} 44.980n {0.150} 45.000n {0.325} 46.480n {0.325} 46.500n {0.500} 47.980n {0.500} 48.000n {0.325} 52.480n {0.325} 52.500n {0.300} 53.980n {0.300} 54.000n {0.350} 55.480n {0.350} 55.500n {0.150} 56.980n {0.150} 57.000n {0.325})
vb0 b0 0 pwl(0 0 100p {0} 20.980n {0} 21.000n {vdd} 25.480n {vdd} 25.500n {0} 43.480n {0} 43.500n {vdd} 47.980n {vdd} 48.000n {0})
vb1 b1 0 pwl(0 0 100p {0} 20.980n {0} 21.000n {vdd} 25.480n {vdd} 25.500n {0} 43.480n {0} 43.500n {vdd} 47.980n {vdd} 48.000n {0} 55.480n {0} 55.500n {vdd})
vb2 b2 0 pwl(0 0 100p {0} 20.980n {0} 21.000n {vdd} 25.480n {vdd} 25.500n {0} 43.480n {0} 43.500n {vdd})
vb3 b3 0 pwl(0 0 100p {0} 7.480n {0} 7.500n {vdd} 11.980n {vdd} 12.000n {0} 16.480n {0} 16.500n {vdd} 25.480n {vdd} 25.500n {0} 29.980n {0} 30.000n {vdd} 34.480n {vdd} 34.500n {0} 38.980n {0} 39.000n {vdd} 47.980n {vdd} 48.000n {0} 55.480n {0} 55.500n {vdd})
vb4 b4 0 pwl(0 0 100p {0} 11.980n {0} 12.000n {vdd} 25.480n {vdd} 25.500n {0} 34.480n {0} 34.500n {vdd} 47.980n {vdd} 48.000n {0})
vb5 b5 0 pwl(0 0 100p {0} 25.480n {0} 25.500n {vdd})

xring vtune b0 b1 b2 b3 b4 b5 iring n1 n2 n3 vring vdd 0 ring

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
Cw_iring iring 0 {cwire*wscale}
Cw_vtune vtune 0 {cwire*wscale}

.option method=trap
.control
set num_threads=1
tran 1p 58.5n
rusage totaltime

compose code values 0 0 0 8 8 8 16 16 16 24 24 24 31 31 31 32 32 32 40 40 40 48 48 48 56 56 56 63 63 63 36 36 36 36 36 46 46
compose tune values 0.15 0.325 0.5 0.15 0.325 0.5 0.15 0.325 0.5 0.15 0.325 0.5 0.15 0.325 0.5 0.15 0.325 0.5 0.15 0.325 0.5 0.15 0.325 0.5 0.15 0.325 0.5 0.15 0.325 0.5 0.325 0.325 0.325 0.3 0.35 0.15 0.325
compose freq values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
set sep = "_v"

* one frequency a segment, over three periods after 0.55 ns of settling
let k = 0
while k < length(code)
  let t0 = 3n + k*1.5n + 0.55n
  let t1 = t0 + 0.9n
  meas tran mid avg v(n1) from=$&t0 to=$&t1
  meas tran period trig v(n1) val=$&mid rise=1 td=$&t0 targ v(n1) val=$&mid rise=4 td=$&t0
  let freq[k] = 3/period/1e9
  let c = code[k]
  let mv = tune[k]*1000
  let f = freq[k]
  echo freq_c$&c$sep$&mv = $&f
  let k = k + 1
end

* supply pushing and local gain near 7 GHz
let kpush = (freq[32] - freq[31])/20*1000
let kvco = (freq[34] - freq[33])/0.05
let f7 = freq[30]
echo f7_ghz = $&f7
echo kpush_mhz_per_mv = $&kpush
echo kvco_ghz_per_v = $&kvco

* levels, edges and power near 8 GHz
let t0 = 3n + 36*1.5n + 0.55n
let t1 = t0 + 0.9n
meas tran vmid avg v(n1) from=$&t0 to=$&t1
meas tran vmin min v(n1) from=$&t0 to=$&t1
meas tran vmax max v(n1) from=$&t0 to=$&t1
meas tran vring avg v(vring) from=$&t0 to=$&t1
meas tran supply avg i(vdd) from=$&t0 to=$&t1
meas tran vsupply avg v(vdd) from=$&t0 to=$&t1
meas tran rise_at when v(n1)=$&vmid rise=1 td=$&t0
meas tran fall_at when v(n1)=$&vmid fall=1 td=$&rise_at
meas tran next_at when v(n1)=$&vmid rise=2 td=$&t0
let dn1 = deriv(v(n1))
meas tran slope_rise find dn1 when v(n1)=$&vmid rise=1 td=$&t0
meas tran slope_fall find dn1 when v(n1)=$&vmid fall=1 td=$&t0
let f8 = freq[36]
let power_mw = -supply*vsupply*1000
let duty = (fall_at - rise_at)/(next_at - rise_at)
let sr = slope_rise*1e-9
let sf = slope_fall*1e-9
echo f8_ghz = $&f8
echo node_mean_v = $&vmid
echo node_min_v = $&vmin
echo node_max_v = $&vmax
echo vring_v = $&vring
echo power_mw = $&power_mw
echo duty = $&duty
echo slope_rise_mv_per_ps = $&sr
echo slope_fall_mv_per_ps = $&sf
.endc
.end

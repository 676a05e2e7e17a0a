outbuf testbench
* the corner header (models, temp, vdd, rscale, cscale, cwire, wscale) is copied to corner.sp in the run folder
.include corner.sp
.include ../analog/outbuf.sp

* ring-like trapezoids 0 to 0.6 V with 25 ps edges, starting at mid-swing like a ring out of its operating point
.param tr=25p
.param t8=125p
.param t13={1/13g}
.param t4={1/4.5g}

.subckt ringsrc out vdd vss period=125p duty=0.5
Vsrc src vss pwl(0 0.3 {tr/2} 0.6 {duty*period-tr/2} 0.6 {duty*period+tr/2} 0 {period-tr/2} 0 {period} 0.3) r=0
Rsrc src out 1k
.ends

.subckt load clk_p clk_n vss
Cp clk_p vss 20f
Cn clk_n vss 20f
Cw_p clk_p vss {cwire*wscale}
Cw_n clk_n vss {cwire*wscale}
.ends

Vdd_f8 vdd_f8 0 {vdd}
Xs_f8 in_f8 vdd_f8 0 ringsrc period={t8}
Cw_in_f8 in_f8 0 {cwire*wscale}
X_f8 in_f8 p_f8 n_f8 vdd_f8 0 outbuf
Xl_f8 p_f8 n_f8 0 load

Vdd_f8d45 vdd_f8d45 0 {vdd}
Xs_f8d45 in_f8d45 vdd_f8d45 0 ringsrc period={t8} duty=0.45
Cw_in_f8d45 in_f8d45 0 {cwire*wscale}
X_f8d45 in_f8d45 p_f8d45 n_f8d45 vdd_f8d45 0 outbuf
Xl_f8d45 p_f8d45 n_f8d45 0 load

Vdd_f13 vdd_f13 0 {vdd}
Xs_f13 in_f13 vdd_f13 0 ringsrc period={t13}
Cw_in_f13 in_f13 0 {cwire*wscale}
X_f13 in_f13 p_f13 n_f13 vdd_f13 0 outbuf
Xl_f13 p_f13 n_f13 0 load

Vdd_f4 vdd_f4 0 {vdd}
Xs_f4 in_f4 vdd_f4 0 ringsrc period={t4}
Cw_in_f4 in_f4 0 {cwire*wscale}
X_f4 in_f4 p_f4 n_f4 vdd_f4 0 outbuf
Xl_f4 p_f4 n_f4 0 load

.option method=trap
.control
set num_threads=1
tran 0.5p 4n
let supply = v(vdd_f8)[0]
let half = 0.5*supply
let lo = 0.2*supply
let hi = 0.8*supply

foreach k f8 f8d45 f13 f4
  let vd = v(p_$k) - v(n_$k)
  meas tran tr1 when vd=0 rise=1 td=3n
  meas tran tf1 when vd=0 fall=1 td=$&tr1
  meas tran tr2 when vd=0 rise=1 td=$&tf1
  meas tran tpr when v(p_$k)=$&half rise=1 td=3n
  meas tran tnf when v(n_$k)=$&half fall=1 td=3n
  meas tran tpr0 when v(p_$k)=$&lo rise=1 td=3n
  meas tran prise trig v(p_$k) val=$&lo rise=1 td=3n targ v(p_$k) val=$&hi rise=1 td=$&tpr0
  meas tran tpf0 when v(p_$k)=$&hi fall=1 td=3n
  meas tran pfall trig v(p_$k) val=$&hi fall=1 td=3n targ v(p_$k) val=$&lo fall=1 td=$&tpf0
  meas tran idd avg i(vdd_$k) from=$&tr1 to=$&tr2
  let duty = 100*(tf1 - tr1)/(tr2 - tr1)
  let skew = 1e12*(tnf - tpr)
  let risep = 1e12*prise
  let fallp = 1e12*pfall
  let power = -1e3*idd*supply
  echo "duty_$k = $&duty"
  echo "skew_ps_$k = $&skew"
  echo "rise_ps_$k = $&risep"
  echo "fall_ps_$k = $&fallp"
  echo "power_mw_$k = $&power"
end
.endc
.end

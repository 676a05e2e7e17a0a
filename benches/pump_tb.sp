pump testbench, transconductance, saturation and charge per cycle
.include corner.sp
.include ../analog/pump.sp

vsupply vdd 0 {vdd}
ibias vdd ibias 5u

* replica of the sampling point
Nrefn vref vref 0 0 nmos_lvt l=20n nfin=4
Nrefp vref vref vdd vdd pmos_lvt l=20n nfin=4
Cref vref 0 {50f*cscale}

vdiff vx 0 0
evs vs vx vref 0 1

* pulse from a real driver, high at dc and for 1.8 ns of each 4 ns in the transient
vpulse pulsesrc 0 PULSE({vdd} 0 0.98n 20p 20p 2.18n 4n)
rpulse pulsesrc pulse 500
venable pump_en 0 {vdd}

* code 128
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0
vt7 t7 0 {vdd}

vout out 0 0.325
xpump vs vref pulse pump_en t0 t1 t2 t3 t4 t5 t6 t7 ibias out vdd 0 pump
Cw_vs vs 0 {cwire*wscale}
Cw_pulse pulse 0 {cwire*wscale}
Cw_out out 0 {cwire*wscale}

.option method=trap
.control
set num_threads=1

* current against vs - vref, pulse held high
dc vdiff -0.2 0.2 0.005
let iout = i(vout)
meas dc i_m200 find iout at=-0.2
meas dc i_m150 find iout at=-0.15
meas dc i_m50 find iout at=-0.05
meas dc i_offset find iout at=0
meas dc i_p50 find iout at=0.05
meas dc i_p150 find iout at=0.15
meas dc i_p200 find iout at=0.2
let gm_linear = (i_p50 - i_m50) / 0.1
let gm_150 = (i_p150 - i_m150) / 0.3
let linearity_150 = gm_150 / gm_linear
let v_offset = -i_offset / gm_linear
print gm_linear gm_150 linearity_150 i_m200 i_m150 i_offset i_p150 i_p200 v_offset
set gm_saved = "$&gm_linear"
let supply = @vsupply[dc]
set vhigh = "$&supply"

* output saturation at the linear range edges
alter vdiff dc = 0.15
dc vout 0.15 0.5 0.025
let isrc = i(vout)
meas dc isrc_015 find isrc at=0.15
meas dc isrc_0325 find isrc at=0.325
meas dc isrc_050 find isrc at=0.5
let source_change_015 = isrc_015 / isrc_0325 - 1
let source_change_050 = isrc_050 / isrc_0325 - 1
print source_change_015 source_change_050
alter vdiff dc = -0.15
dc vout 0.15 0.5 0.025
let isnk = i(vout)
meas dc isnk_015 find isnk at=0.15
meas dc isnk_0325 find isnk at=0.325
meas dc isnk_050 find isnk at=0.5
let sink_change_015 = isnk_015 / isnk_0325 - 1
let sink_change_050 = isnk_050 / isnk_0325 - 1
print sink_change_015 sink_change_050

* charge per 4 ns cycle with pulse running
alter vout dc = 0.325
alter vdiff dc = 0
tran 1p 17n 0 1p
meas tran q_offset integ i(vout) from=13n to=17n
print q_offset
alter vdiff dc = 0.05
tran 1p 17n 0 1p
meas tran q_p50 integ i(vout) from=13n to=17n
set q_p50_saved = "$&q_p50"
alter vdiff dc = -0.05
tran 1p 17n 0 1p
meas tran q_m50 integ i(vout) from=13n to=17n
let q_gain = ($q_p50_saved - q_m50) / 0.1
let tau_effective = q_gain / $gm_saved
print q_m50 q_gain tau_effective

* transconductance and offset against the code, pulse held high
foreach code 64 65 71 72 127 128 191 192 255
  let k = 0
  while k < 8
    let level = $vhigh * (floor($code / 2^k) - 2 * floor($code / 2^(k + 1)))
    alter vt$&k dc = level
    let k = k + 1
  end
  dc vdiff -0.05 0.05 0.05
  let icode = i(vout)
  let gm_code = (icode[2] - icode[0]) / 0.1
  let gm_$code = gm_code
  let v_offset_$code = -icode[1] / gm_code
  print gm_$code v_offset_$code
  set gm_$code = "$&gm_code"
end

* gain error against code 128 and the carry steps in units of one code
let unit = $gm_128 / 128
let gain_error_64 = $gm_64 / (64 * unit) - 1
let gain_error_192 = $gm_192 / (192 * unit) - 1
let gain_error_255 = $gm_255 / (255 * unit) - 1
let step_64 = ($gm_65 - $gm_64) / $gm_64
let step_72 = ($gm_72 - $gm_71) / unit
let step_128 = ($gm_128 - $gm_127) / unit
let step_192 = ($gm_192 - $gm_191) / unit
print gain_error_64 gain_error_192 gain_error_255 step_64 step_72 step_128 step_192
rusage cputime
.endc
.end

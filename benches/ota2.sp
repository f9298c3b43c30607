Second integrator amplifier: loop gain, common-mode loop and headroom

* supplies and references
vsupply vdda 0 {vdd}
vmeter vdda vdda_ota 0
vcm vcm 0 {vdd/2}
ibias vdda nbias 10u
xbias nbias vcm vocm vdda 0 rs_bias

* common-mode test currents into the CMFB output node and into the outputs
icmfb 0 xdut.cmfb dc 0 ac 0
icmtestp 0 x2p dc 0 ac 0
icmtestn 0 x2n dc 0 ac 0

* amplifier under test
xdut gatep gaten x2p x2n vocm nbias vdda_ota 0 rs_ota2

* integrator around it, as in rs_int2 with x1p = x1n = vocm from an ideal first integrator and rst low
.include ../blocks/rs_int2.sp
evfirst x1 0 vocm 0 1
xr2p x1 s2p 0 rppd w=1u l={(int2_r2-70)/257*1u} b=0
xr2n x1 s2n 0 rppd w=1u l={(int2_r2-70)/257*1u} b=0
xc2p s2p x2n cap_cmim w={(sqrt(0.0256+6e15*int2_c2)-0.16)/3*1u} l={(sqrt(0.0256+6e15*int2_c2)-0.16)/3*1u}
xc2n s2n x2p cap_cmim w={(sqrt(0.0256+6e15*int2_c2)-0.16)/3*1u} l={(sqrt(0.0256+6e15*int2_c2)-0.16)/3*1u}
xrstp s2p 0 x2n 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrstn s2n 0 x2p 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* the comparator's x2 pair, the real next stage
xcmp x2p x2n vocm vocm vocm vocm 0 p clkr nbias vdda 0 rs_cmp
cwirep x2p 0 10f ; estimated wire load
cwiren x2n 0 10f ; estimated wire load

* Loop opened by double injection (Middlebrook) between the summing nodes and the gates, which keeps the DC point
vinjectp gatep s2p dc 0 ac 0
einjectn gaten s2n gatep s2p -1
iinject s2n s2p dc 0 ac 0

.control
set num_threads=1

* operating point
op
let idd_ma = i(vmeter)*1e3
let tail_margin = @n.xdut.xtail.nsg13_lv_pmos[vds] - @n.xdut.xtail.nsg13_lv_pmos[vdss]
let cmtail_margin = @n.xdut.xcmtail.nsg13_lv_pmos[vds] - @n.xdut.xcmtail.nsg13_lv_pmos[vdss]
let tail_headroom_mv = 1e3*min(tail_margin, cmtail_margin)
print idd_ma tail_headroom_mv
echo levels in V: vocm $&v(vocm) summing node $&v(s2p) output $&v(x2p) first stage $&v(xdut.midp)
echo tail VDS - VDSAT in V: input pair $&tail_margin, CMFB pair $&cmtail_margin

* inject a voltage
alter @vinjectp[acmag] = 1
ac dec 20 100 10g
set voltplot = $curplot
let tv = -v(s2p)/v(gatep)
let gaindb = db(v(x2p,x2n)/v(gatep,gaten))
let gain_db = gaindb[0]
let f = real(frequency)
let n = length(f)
let index = vector(n-1)
let above = gaindb ge 0
let fall = above[0,n-2]*(1 - above[1,n-1])
let k = vecmax(fall*index)
let x = gaindb[k]/(gaindb[k] - gaindb[k+1])
let ugf_mhz = exp(ln(f[k]) + x*(ln(f[k+1]) - ln(f[k])))/1e6
print ugf_mhz gain_db

* inject a current and combine
alter @vinjectp[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 100 10g
let ib = -i(vinjectp)
let ti = (1 - ib)/ib
let tv = {$voltplot}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
let f = real(frequency)
let n = length(f)
let index = vector(n-1)
let above = loopdb ge 0
let fall = above[0,n-2]*(1 - above[1,n-1])
let k = vecmax(fall*index)
let x = loopdb[k]/(loopdb[k] - loopdb[k+1])
let crossover_mhz = exp(ln(f[k]) + x*(ln(f[k+1]) - ln(f[k])))/1e6
let pm_deg = 180 + loopph[k] + x*(loopph[k+1] - loopph[k])
print pm_deg
echo loop gain crossover in MHz: $&crossover_mhz

* x2 lags its ideal integral by about one loop time constant, in clock periods
let x2_lag_t = 1/(2*pi*crossover_mhz*1e6*6.25e-9)
print x2_lag_t

* Break the common-mode loop at the CMFB diode (cmfb). The forward gain comes from a current into that
* node, the return from a common-mode current into the outputs. The integrator's own common-mode path
* through C2 stays closed, so the loop gain is not minimum phase: the phase is read modulo 360 deg.
alter @iinject[acmag] = 0
alter @icmfb[acmag] = 1
ac dec 20 100 10g
set cmplot = $curplot
let forward = v(x2p)/v(xdut.cmfb)
alter @icmfb[acmag] = 0
alter @icmtestp[acmag] = 1
alter @icmtestn[acmag] = 1
ac dec 20 100 10g
let forward = {$cmplot}.forward
let cmloop = -forward*v(xdut.cmfb)/v(x2p)
let cmdb = db(cmloop)
let cmph = 180/pi*cph(cmloop)
let f = real(frequency)
let n = length(f)
let index = vector(n-1)
let above = cmdb ge 0
let fall = above[0,n-2]*(1 - above[1,n-1])
let k = vecmax(fall*index)
let x = cmdb[k]/(cmdb[k] - cmdb[k+1])
let cm_crossover_mhz = exp(ln(f[k]) + x*(ln(f[k+1]) - ln(f[k])))/1e6
let cm_phase = cmph[k] + x*(cmph[k+1] - cmph[k])
let cm_pm_deg = 180 - abs(cm_phase - 360*floor(cm_phase/360 + 0.5))
print cm_pm_deg
let cm_dc_db = cmdb[0]
echo common-mode crossover in MHz: $&cm_crossover_mhz, low-frequency loop gain in dB: $&cm_dc_db

.endc
.end

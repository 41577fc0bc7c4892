wavbolt output stage: drvp, drvn and core into the resonator and 50 ohm
.include ../circuits/drvp.spice
.include ../circuits/drvn.spice
.include ../circuits/core.spice
.include ../circuits/resonator.spice

.param vdd=1.2

* pattern 1100 at 3.6 Gb/s, 900 MHz carrier
.param tbit={1/3.6e9} tper={4*tbit} tstart=100p
.param tset={tstart+5*tper} tend={tstart+9*tper}

* Starved-node mimics. The starved falling edge runs 150 ps rail to rail and
* the plain rising edge 35 ps (10-90%). nolskew moves the P rising and the N
* falling edges later by half its value and the other two earlier, so it adds
* to the non-overlap of both SW edges.
.param nolskew=15p
.param trise=44p tfall=150p

.csparam vsup={vdd}
.csparam tset={tset}
.csparam tend={tend}
.csparam tedge={tset-80p}

* supplies
vdd vdd 0 {vdd}
vddpa vddpa 0 {vdd}
vsspa vsspa 0 0

* inputs through the starved stage's plain pull-up resistance
vpsrc psrc 0 pulse(0 {vdd} {tstart+nolskew/2-trise/2} {trise} {tfall} {2*tbit-nolskew-trise/2-tfall/2} {tper})
vnsrc nsrc 0 pulse(0 {vdd} {tstart-nolskew/2-trise/2} {trise} {tfall} {2*tbit+nolskew-trise/2-tfall/2} {tper})
rpsrc psrc pin 200
rnsrc nsrc nin 200

* output stage
xdrvp pin pdrv vdd 0 drvp
xdrvn nin ndrv vdd 0 drvn
xcore pdrv ndrv sw vddpa vsspa vdd 0 core
xres sw out resonator
rload out 0 50

* on-resistance check, P on in xronp and N on in xronn, 10 mA each
vddr vddr 0 {vdd}
xronp vddr vddr swp vddr 0 vddr 0 core
iswp swp 0 10m
xronn 0 0 swn vddr 0 vddr 0 core
iswn 0 swn 10m

* switched capacitance check: both switches off, SW ramped 0 to vdd in 1 ns
vddc vddc 0 {vdd}
vssc vssc 0 0
vddpac vddpac 0 {vdd}
vsspac vsspac 0 0
xcap vssc vddc swc vddpac vsspac vddc vssc core
vswc swc 0 pwl(0 0 1n 0 2n {vdd})

.control
set num_threads=1
save v(out) v(sw) v(pin) v(nin) v(xcore.pgate) v(xcore.ngate) i(vddpa) i(vdd) v(swp) v(swn) i(vswc) i(vddc) i(vssc)
tran 1p $&tend 0 1p

* output power and efficiency over whole periods
let fcar = 900e6
let vcos = v(out)*cos(2*pi*fcar*time)
let vsin = v(out)*sin(2*pi*fcar*time)
meas tran acos integ vcos from=$&tset to=$&tend > /dev/null
meas tran asin integ vsin from=$&tset to=$&tend > /dev/null
let amp = 2/(tend-tset)*sqrt(acos^2+asin^2)
let pout_mw = amp^2/2/50*1e3
let pout_dbm = 10*log10(pout_mw)
meas tran iddpa avg i(vddpa) from=$&tset to=$&tend > /dev/null
meas tran idd avg i(vdd) from=$&tset to=$&tend > /dev/null
let vddpa_ma = -iddpa*1e3
let vddpa_mw = -iddpa*vsup*1e3
let vdd_mw = -idd*vsup*1e3
let drain_eff_pct = 100*pout_mw/vddpa_mw
print pout_dbm drain_eff_pct vddpa_mw vddpa_ma vdd_mw

* non-overlap at the switch gates, and the edge references below
let vmid = vsup/2
let vlo = 0.1*vsup
let vhi = 0.9*vsup
meas tran tnfall when v(xcore.ngate)=$&vmid fall=1 td=$&tedge > /dev/null
meas tran tpfall when v(xcore.pgate)=$&vmid fall=1 td=$&tedge > /dev/null
meas tran tprise when v(xcore.pgate)=$&vmid rise=1 td=$&tedge > /dev/null
meas tran tnrise when v(xcore.ngate)=$&vmid rise=1 td=$&tedge > /dev/null
let nol_rise_ps = (tpfall-tnfall)*1e12
let nol_fall_ps = (tnrise-tprise)*1e12
print nol_rise_ps nol_fall_ps

* Gate edges, 10-90%. Counting starts 60 ps ahead of each edge's own 50% point,
* because the other switch's SW kick lifts the idle gate near the 10% level at ff.
let tdpr = tprise-60p
let tdpf = tpfall-60p
let tdnr = tnrise-60p
let tdnf = tnfall-60p
meas tran pgrise trig v(xcore.pgate) val=$&vlo rise=1 td=$&tdpr targ v(xcore.pgate) val=$&vhi rise=1 td=$&tdpr > /dev/null
meas tran pgfall trig v(xcore.pgate) val=$&vhi fall=1 td=$&tdpf targ v(xcore.pgate) val=$&vlo fall=1 td=$&tdpf > /dev/null
meas tran ngrise trig v(xcore.ngate) val=$&vlo rise=1 td=$&tdnr targ v(xcore.ngate) val=$&vhi rise=1 td=$&tdnr > /dev/null
meas tran ngfall trig v(xcore.ngate) val=$&vhi fall=1 td=$&tdnf targ v(xcore.ngate) val=$&vlo fall=1 td=$&tdnf > /dev/null
let pgate_rise_ps = pgrise*1e12
let pgate_fall_ps = pgfall*1e12
let ngate_rise_ps = ngrise*1e12
let ngate_fall_ps = ngfall*1e12
print pgate_rise_ps pgate_fall_ps ngate_rise_ps ngate_fall_ps

* chain delays, input 50% to gate 50%
meas tran dpup trig v(pin) val=$&vmid rise=1 td=$&tedge targ v(xcore.pgate) val=$&vmid fall=1 td=$&tedge > /dev/null
meas tran dpdown trig v(pin) val=$&vmid fall=1 td=$&tedge targ v(xcore.pgate) val=$&vmid rise=1 td=$&tedge > /dev/null
meas tran dnup trig v(nin) val=$&vmid rise=1 td=$&tedge targ v(xcore.ngate) val=$&vmid fall=1 td=$&tedge > /dev/null
meas tran dndown trig v(nin) val=$&vmid fall=1 td=$&tedge targ v(xcore.ngate) val=$&vmid rise=1 td=$&tedge > /dev/null
let delay_p_rise_ps = dpup*1e12
let delay_p_fall_ps = dpdown*1e12
let delay_n_rise_ps = dnup*1e12
let delay_n_fall_ps = dndown*1e12
let delay_skew_rise_ps = delay_p_rise_ps-delay_n_rise_ps
let delay_skew_fall_ps = delay_p_fall_ps-delay_n_fall_ps
print delay_p_rise_ps delay_p_fall_ps delay_n_rise_ps delay_n_fall_ps delay_skew_rise_ps delay_skew_fall_ps

* on-resistance
meas tran vswp find v(swp) at=1n > /dev/null
meas tran vswn find v(swn) at=1n > /dev/null
let ron_p_ohm = (vsup-vswp)/10m
let ron_n_ohm = vswn/10m
print ron_p_ohm ron_n_ohm

* Switched capacitance. The gates swing against SW, so the gate-drain part,
* which returns through the final drivers, is counted twice.
meas tran qsw integ i(vswc) from=0.9n to=2.2n > /dev/null
meas tran qgdp integ i(vddc) from=0.9n to=2.2n > /dev/null
meas tran qgdn integ i(vssc) from=0.9n to=2.2n > /dev/null
let c_node_pf = -qsw/vsup*1e12
let c_gd_pf = (qgdp+qgdn)/vsup*1e12
let c_sw_pf = c_node_pf+c_gd_pf
print c_node_pf c_gd_pf c_sw_pf
.endc
.end

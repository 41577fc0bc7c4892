* wavbolt isolated one-bit pulses at the switch node, codes 0 and 15
.include fixture.inc
.include stimulus/pulse.inc
.param vdd=1.2
.param trim_code=0
.csparam half={vdd/2}
ven en_source 0 {vdd}

.control
set num_threads=1
save v(sw)
* core nets for the device stress
save v(xdut.xcore.pgate) v(xdut.xcore.ngate) v(xdut.pdrive) v(xdut.ndrive) v(vddpa) v(vsspa) v(vdd)
set wr_vecnames
set wr_singlescale
* code 0 first, then 15
foreach code 0 15
  alterparam trim_code=$code
  reset
  * The isolated low bit leaves the input at 15.72 ns and SW up to 1.4 ns
  * later at ss, so the run goes on to 17.8 ns.
  tran 1p 17.8n
  * The crossings are cleared first so that a measure which finds nothing
  * leaves no old value behind and the widths below fail instead.
  unlet high_start high_end low_start low_end
  meas tran high_start when v(sw)=$&half rise=1 > /dev/null
  meas tran high_end when v(sw)=$&half fall=1 > /dev/null
  meas tran low_start when v(sw)=$&half fall=2 > /dev/null
  meas tran low_end when v(sw)=$&half rise=3 > /dev/null
  let high_ps = (high_end - high_start) * 1e12
  let low_ps = (low_end - low_start) * 1e12
  echo "width_ps = $&high_ps"
  echo "width_ps = $&low_ps"
  echo "width_high_ps = $&high_ps"
  echo "width_low_ps = $&low_ps"
  let net_sw = v(sw)
  let net_pgate = v(xdut.xcore.pgate)
  let net_ngate = v(xdut.xcore.ngate)
  let net_pin = v(xdut.pdrive)
  let net_nin = v(xdut.ndrive)
  let net_vddpa = v(vddpa)
  let net_vsspa = v(vsspa)
  let net_vdd = v(vdd)
  wrdata pulse_core_$code net_sw net_pgate net_ngate net_pin net_nin net_vddpa net_vsspa net_vdd
end

* SW at code 15, for the datasheet
wrdata pulse_sw.dat v(sw)
.endc
.end

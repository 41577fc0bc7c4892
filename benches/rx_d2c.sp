rx_d2c: receiver and d2c from the pins to d
.include ../circuits/rx.spice
.include ../circuits/d2c.spice
.param vdd=1.2

vdd vdd 0 {vdd}
vss vss 0 0
vddload vddload 0 {vdd}

* Pins from 50 ohm. The sources swing 0.8 V +-150 mV open circuit, so the
* 100 ohm termination sees 300 mV p-p differential. Bits 0 to 43 are PRBS7,
* then 8 zeros, an isolated 1 (bit 52), 8 zeros, 8 ones, an isolated 0
* (bit 69), 8 ones, and 1100 repeated from bit 78.
vsrcp srcp 0 pwl(
+ 0.00p 0.65 1644.79p 0.65 1688.54p 0.95 1922.57p 0.95 1966.32p 0.65 3311.46p 0.65
+ 3355.21p 0.95 3867.01p 0.95 3910.76p 0.65 4978.12p 0.65 5021.88p 0.95 5255.90p 0.95
+ 5299.65p 0.65 5533.68p 0.65 5577.43p 0.95 5811.46p 0.95 5855.21p 0.65 6644.79p 0.65
+ 6688.54p 0.95 7755.90p 0.95 7799.65p 0.65 8311.46p 0.65 8355.21p 0.95 8589.24p 0.95
+ 8632.99p 0.65 9422.57p 0.65 9466.32p 0.95 9700.35p 0.95 9744.10p 0.65 9978.12p 0.65
+ 10021.88p 0.95 10533.68p 0.95 10577.43p 0.65 11089.24p 0.65 11132.99p 0.95 11922.57p 0.95
+ 11966.32p 0.65 14422.57p 0.65 14466.32p 0.95 14700.35p 0.95 14744.10p 0.65 16922.57p 0.65
+ 16966.32p 0.95 19144.79p 0.95 19188.54p 0.65 19422.57p 0.65 19466.32p 0.95 21805.56p 0.95
+ 22200.35p 0.95 22244.10p 0.65 22755.90p 0.65 22799.65p 0.95 22916.67p 0.95
+ ) r=21805.56p
vsrcn srcn 0 pwl(
+ 0.00p 0.95 1644.79p 0.95 1688.54p 0.65 1922.57p 0.65 1966.32p 0.95 3311.46p 0.95
+ 3355.21p 0.65 3867.01p 0.65 3910.76p 0.95 4978.12p 0.95 5021.88p 0.65 5255.90p 0.65
+ 5299.65p 0.95 5533.68p 0.95 5577.43p 0.65 5811.46p 0.65 5855.21p 0.95 6644.79p 0.95
+ 6688.54p 0.65 7755.90p 0.65 7799.65p 0.95 8311.46p 0.95 8355.21p 0.65 8589.24p 0.65
+ 8632.99p 0.95 9422.57p 0.95 9466.32p 0.65 9700.35p 0.65 9744.10p 0.95 9978.12p 0.95
+ 10021.88p 0.65 10533.68p 0.65 10577.43p 0.95 11089.24p 0.95 11132.99p 0.65 11922.57p 0.65
+ 11966.32p 0.95 14422.57p 0.95 14466.32p 0.65 14700.35p 0.65 14744.10p 0.95 16922.57p 0.95
+ 16966.32p 0.65 19144.79p 0.65 19188.54p 0.95 19422.57p 0.95 19466.32p 0.65 21805.56p 0.65
+ 22200.35p 0.65 22244.10p 0.95 22755.90p 0.95 22799.65p 0.65 22916.67p 0.65
+ ) r=21805.56p
rsrcp srcp inp 50
rsrcn srcn inn 50

* dac bias outputs, stepped on at 2 ns
iirx vdd irx pwl(0 0 2n 0 2.5n 20u)
iibn vdd ibn pwl(0 0 2n 0 2.5n 20u)

xrx inp inn irx outp outn vdd vss rx
xd2c outp outn ibn d vdd vss d2c

* nol input load: two 2u/4u inverters and 5 fF of wire
xmloadn1 load1 d vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmloadp1 load1 d vddload vddload sg13_lv_pmos w=4u l=0.13u ng=2
xmloadn2 load2 d vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmloadp2 load2 d vddload vddload sg13_lv_pmos w=4u l=0.13u ng=2
cwire d 0 5f
cload1 load1 0 20f $ next stage estimate
cload2 load2 0 20f

.control
set num_threads=1
save v(inp) v(inn) v(d) v(xrx.tail) v(vdd) i(vdd)
tran 2p 28.4n
linearize

let bit = 1/3.6e9
let tstep = 2e-12
let tbias = 2e-9
let tend = 28.1e-9
let vin = v(inp) - v(inn)
let half = v(vdd)[0]/2
let vd = v(d) - half
let n = length(time)

* edge lists, unused entries far in the past with no direction
let tin = vector(300)*0 - 1
let sin = vector(300)*0
let td = vector(300)*0 - 1
let sd = vector(300)*0
let nin = 0
let nd = 0
let i = 1
while i < n
  if (vin[i-1] lt 0) ne (vin[i] lt 0)
    let tin[nin] = time[i-1] + vin[i-1]*tstep/(vin[i-1] - vin[i])
    let sin[nin] = 2*(vin[i] ge 0) - 1
    let nin = nin + 1
  end
  if (vd[i-1] lt 0) ne (vd[i] lt 0)
    let td[nd] = time[i-1] + vd[i-1]*tstep/(vd[i-1] - vd[i])
    let sd[nd] = 2*(vd[i] ge 0) - 1
    let nd = nd + 1
  end
  let i = i + 1
end

* steady delays over the 1100 section
let sumrise = 0
let sumfall = 0
let nrise = 0
let nfall = 0
let k = 0
while k < nin
  if (tin[k] gt 82*bit) and (tin[k] lt tend - 0.4e-9)
    let j = 0
    while j < nd
      if (td[j] gt tin[k]) and (sd[j] eq sin[k])
        if sin[k] gt 0
          let sumrise = sumrise + td[j] - tin[k]
          let nrise = nrise + 1
        else
          let sumfall = sumfall + td[j] - tin[k]
          let nfall = nfall + 1
        end
        break
      end
      let j = j + 1
    end
  end
  let k = k + 1
end
let delayrise = sumrise/nrise
let delayfall = sumfall/nfall

* isolated pulses
let widthhi = 0
let widthlo = 0
let j = 0
while j < nd - 1
  if (td[j] gt 52*bit) and (widthhi eq 0)
    let widthhi = (td[j+1] - td[j])*(sd[j] gt 0)
  end
  if (td[j] gt 69*bit) and (widthlo eq 0)
    let widthlo = (td[j+1] - td[j])*(sd[j] lt 0)
  end
  let j = j + 1
end

* Valid from the first input edge after which every input edge has exactly
* one d edge within 15 ps of its steady delay and d has no other edge. Fewer
* than 20 such edges leaves the figure at 99.
let window = 15e-12
let latin = (sin gt 0)*delayrise + (sin lt 0)*delayfall
let lastbad = 0
let k = 0
while k < nin
  if tin[k] lt tend - 0.4e-9
    let hits = mean((abs(td - tin[k] - latin[k]) lt window)*(sd eq sin[k]))*length(td)
    if hits ne 1
      let lastbad = tin[k]
    end
  end
  let k = k + 1
end
let j = 0
while j < nd
  let hits = mean((abs(td[j] - tin - latin) lt window)*(sin eq sd[j]))*length(tin)
  if (hits ne 1) and (td[j] gt lastbad)
    let lastbad = td[j]
  end
  let j = j + 1
end
let validns = 99
let k = 0
while k < nin
  if tin[k] gt lastbad
    let judged = mean((tin ge tin[k])*(tin lt tend - 0.4e-9))*length(tin)
    if judged ge 20
      let validns = (tin[k] + latin[k] - tbias)*1e9
    end
    break
  end
  let k = k + 1
end

* supply with the bias still off
let offfirst = floor(1e-9/tstep)
let offlast = floor(1.9e-9/tstep)
let offua = mean(-i(vdd)[offfirst,offlast])*1e6

* steady figures over four 1100 periods
let first = floor(86*bit/tstep)
let last = floor(102*bit/tstep)
let supply = mean(-i(vdd)[first,last]*v(vdd)[first,last])*1e3
let tailsource = mean(v(xrx.tail)[first,last])
let dhigh = vecmax(v(d)[first,last])
let dlow = vecmin(v(d)[first,last])

let widthhips = widthhi*1e12
let widthlops = widthlo*1e12
let delayriseps = delayrise*1e12
let delayfallps = delayfall*1e12
let skewps = abs(delayrise - delayfall)*1e12
let errorhips = abs(widthhi - bit)*1e12
let errorlops = abs(widthlo - bit)*1e12
echo "width_hi_ps = $&widthhips"
echo "width_lo_ps = $&widthlops"
echo "width_hi_error_ps = $&errorhips"
echo "width_lo_error_ps = $&errorlops"
echo "delay_ps = $&delayriseps"
echo "delay_ps = $&delayfallps"
echo "skew_ps = $&skewps"
echo "supply_mw = $&supply"
echo "tail_source_v = $&tailsource"
echo "d_high_v = $&dhigh"
echo "d_low_v = $&dlow"
echo "valid_ns = $&validns"
echo "off_ua = $&offua"
.endc
.end

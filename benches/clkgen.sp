TODRA clock generator: gaps, early phase, edges, supply current

* SUPPLY
* ramped from zero: the operating point of the held loop does not converge at ss_cold
Vdd vdd 0 pwl(0 0 5n {vdd})
Vss vss 0 0

* CLOCK SOURCE
* 25 MHz, 100 ps edges, through 50 ohm
Vclk clks 0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)
Rclk clks clk 50

.include cells/todra_clkgen.spice
* HOLD
* low: the logic runs the stage
Vhold hold 0 0

XDUT clk hold p1 p1b p1e p1eb p2 p2b p1c p1cb p2c p2cb ck1 vdd vss todra_clkgen

* SWITCH GATE LOADS
* top of the 0.3 to 0.5 pF range
Cp1 p1 0 0.5p
Cp1b p1b 0 0.5p
Cp2 p2 0 0.5p
Cp2b p2b 0 0.5p
Cp1e p1e 0 0.1p
Cp1eb p1eb 0 0.1p
* the CMFB's switches and the logic's clock
Cp1c p1c 0 20f
Cp1cb p1cb 0 20f
Cp2c p2c 0 20f
Cp2cb p2cb 0 20f
Cck1 ck1 0 30f

.save v(vdd) v(p1) v(p1b) v(p2) v(p2b) v(p1e) v(p1eb) i(Vdd)

.control
set num_threads=1
option method=gear reltol=1e-4
tran 5p 200n 0 10p
let vdv = vecmax(v(vdd))
let vh = vdv/2
let vlo = vdv*0.1
let vhi = vdv*0.9

* GAPS AND EARLY PHASE
* three periods after start-up; keep the smallest and largest
let g12min = 1
let g12max = -1
let g21min = 1
let g21max = -1
let emin = 1
let emax = -1
let nok = 0
let k = 0
while k < 3
  let t0 = 60n + k*40n
  let a = -1
  let b = -1
  let c = -1
  let d = -1
  let e = -1
  meas tran a when v(p1)=vh fall=1 td=t0
  meas tran b when v(p2)=vh rise=1 td=t0
  meas tran c when v(p2)=vh fall=1 td=t0
  meas tran d when v(p1)=vh rise=1 td=t0+20n
  meas tran e when v(p1e)=vh fall=1 td=t0
  if (a > 0) & (b > 0) & (c > 0) & (d > 0) & (e > 0)
    let nok = nok + 1
    let g12 = b - a
    let g21 = d - c
    let ea = a - e
    if g12 < g12min
      let g12min = g12
    end
    if g12 > g12max
      let g12max = g12
    end
    if g21 < g21min
      let g21min = g21
    end
    if g21 > g21max
      let g21max = g21
    end
    if ea < emin
      let emin = ea
    end
    if ea > emax
      let emax = ea
    end
  end
  let k = k + 1
end
* P1E RISE LAG AND PMOS-SIDE GAPS
let lagmin = 1
let gb12 = -1
let gb21 = -1
let f = -1
let g = -1
let h = -1
let m = -1
let n = -1
meas tran f when v(p1)=vh rise=1 td=140n
meas tran g when v(p1e)=vh rise=1 td=140n
meas tran h when v(p1b)=vh rise=1 td=120n
meas tran m when v(p2b)=vh fall=1 td=120n
meas tran n when v(p1b)=vh fall=1 td=140n
let p2bup = -1
meas tran p2bup when v(p2b)=vh rise=1 td=140n

* EDGES AT THE LOAD
let edge = -1
let nedge = 0
let r1 = -1
let r2 = -1
meas tran r1 when v(p1)=vlo rise=1 td=140n
meas tran r2 when v(p1)=vhi rise=1 td=140n
if (r1 > 0) & (r2 > r1)
  let nedge = nedge + 1
  let edge = max(edge, r2 - r1)
end
let r1 = -1
let r2 = -1
meas tran r1 when v(p1)=vhi fall=1 td=120n
meas tran r2 when v(p1)=vlo fall=1 td=120n
if (r1 > 0) & (r2 > r1)
  let nedge = nedge + 1
  let edge = max(edge, r2 - r1)
end
let r1 = -1
let r2 = -1
meas tran r1 when v(p2)=vlo rise=1 td=120n
meas tran r2 when v(p2)=vhi rise=1 td=120n
if (r1 > 0) & (r2 > r1)
  let nedge = nedge + 1
  let edge = max(edge, r2 - r1)
end
let r1 = -1
let r2 = -1
meas tran r1 when v(p2)=vhi fall=1 td=140n
meas tran r2 when v(p2)=vlo fall=1 td=140n
if (r1 > 0) & (r2 > r1)
  let nedge = nedge + 1
  let edge = max(edge, r2 - r1)
end

* SUPPLY CURRENT
* two whole periods
let iav = 0
meas tran iav avg i(Vdd) from=120n to=200n

* FIGURES
if nok = 3
  let x = g12min*1e9
  echo "gap12_ns = $&x"
  let x = g12max*1e9
  echo "gap12_max_ns = $&x"
  let x = g21min*1e9
  echo "gap21_ns = $&x"
  let x = g21max*1e9
  echo "gap21_max_ns = $&x"
  let x = emin*1e9
  echo "early_ns = $&x"
  let x = emax*1e9
  echo "early_max_ns = $&x"
end
if (f > 0) & (g > 0)
  let x = (g - f)*1e9
  echo "p1e_rise_lag_ns = $&x"
end
if (h > 0) & (m > 0)
  let x = (m - h)*1e9
  echo "gapb12_ns = $&x"
end
if (p2bup > 0) & (n > 0)
  let x = (n - p2bup)*1e9
  echo "gapb21_ns = $&x"
end
if nedge = 4
  let x = edge*1e9
  echo "edge_ns = $&x"
end
if iav < 0
  let x = -iav*1e6
  echo "iavg_ua = $&x"
end

* CPU
* analysis time of this run, for the README's bench table (ngspice counts CPU seconds)
rusage time
.endc
.end

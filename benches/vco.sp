Dhole vco tuning curves of the eight bands over the control range
.include spice/coil.spice

* supplies and enable
vsup vdd 0 {vdd}
vosc vddosc 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k

* bias cell and the loads on its other outputs
xbias en ibias nb_div nb_c2c iref vdd 0 bias
xc2c nb_c2c nb_c2c vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1
xref iref iref vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1

* oscillator, coil and the divider that loads the tank
xvco tp tn tc vctrl band0 band1 band2 en ibias vddosc 0 vco
xcoil tp tn tc coil
xdiv tp tn dp dn nb_div vdd 0 cmldiv

* start-up kick
ikick tp 0 pulse(0 0.5m 0.2n 20p 20p 100p)

* control voltage ramps down in even bands and up in odd ones, so a band change never steps it
* the varactor bias rc lags the 26 mV/ns ramp, which moves each band by up to 6 MHz against static points
vctl ctl 0 pwl(0n 1.38 30n 1.38 70n 0.32 82n 0.32 122n 1.38 134n 1.38 174n 0.32 186n 0.32 226n 1.38 238n 1.38 278n 0.32 290n 0.32 330n 1.38 342n 1.38 382n 0.32 394n 0.32 434n 1.38)
rctl ctl vctrl 1k

* band code
vb0 bs0 0 pwl(0n 0 70.5n 0 70.6n {vdd} 122.5n {vdd} 122.6n 0 174.5n 0 174.6n {vdd} 226.5n {vdd} 226.6n 0 278.5n 0 278.6n {vdd} 330.5n {vdd} 330.6n 0 382.5n 0 382.6n {vdd})
vb1 bs1 0 pwl(0n 0 122.5n 0 122.6n {vdd} 226.5n {vdd} 226.6n 0 330.5n 0 330.6n {vdd})
vb2 bs2 0 pwl(0n 0 226.5n 0 226.6n {vdd})
rb0 bs0 band0 1k
rb1 bs1 band1 1k
rb2 bs2 band2 1k

.control
set num_threads=1
save v(tp) v(tn) v(vctrl) v(vdd) i(vosc)
tran 5p 436n 0 5p

let vsupply = -1
meas tran vsupply avg v(vdd) from=1n to=2n
let vlow = 0.25*vsupply
let vmid = 0.47*vsupply
let vhigh = 0.69*vsupply
let bad = 0
if vsupply < 1
  let bad = bad + 1
end

* frequency and mean control voltage over windows of 12 cycles along each ramp
let nmax = 16
let fw = vector(128)*0
let vw = vector(128)*0
let nwin = vector(8)*0
let k = 0
while k < 8
  let ts = 30e-9 + k*52e-9
  let te = ts + 40e-9
  let ta = -1
  meas tran ta when v(tp)=v(tn) rise=1 td=$&ts
  if ta < 0
    let bad = bad + 1
  end
  let j = 0
  let more = 1
  let dur = 3.6e-9
  while more > 0
    if ta + 1.1*dur > te
      let more = 0
    end
    if j >= nmax
      let more = 0
    end
    if more > 0
      let tb = -1
      let va = -1
      let tdb = ta + 1e-12
      meas tran tb when v(tp)=v(tn) rise=12 td=$&tdb
      meas tran va avg v(vctrl) from=$&ta to=$&tb
      if tb < 0
        let bad = bad + 1
      end
      if va < 0
        let bad = bad + 1
      end
      let idx = k*nmax + j
      let fw[idx] = 12/(tb - ta)
      let vw[idx] = va
      let dur = tb - ta
      let j = j + 1
      let ta = tb
    end
  end
  let nwin[k] = j
  if j < 10
    let bad = bad + 1
  end
  let k = k + 1
end

* frequency at 0.40 V, the three taps and 1.30 V, linear between the windows that bracket each
* or from the last two windows when the point lies at most 0.1 V beyond them
let targets = vector(5)
let targets[0] = 0.40
let targets[1] = vlow
let targets[2] = vmid
let targets[3] = vhigh
let targets[4] = 1.30
let fat = vector(40)*0
let k = 0
while k < 8
  let n = nwin[k]
  let i = 0
  while i < 5
    let x = targets[i]
    let first = k*nmax
    let last = k*nmax + n - 2
    let pick = -1
    let j = first
    while j <= last
      if (vw[j] - x)*(vw[j+1] - x) <= 0
        let pick = j
      end
      let j = j + 1
    end
    if pick < 0
      if abs(vw[first] - x) < abs(vw[last+1] - x)
        let pick = first
        let gap = abs(vw[first] - x)
      else
        let pick = last
        let gap = abs(vw[last+1] - x)
      end
      if gap > 0.1
        let bad = bad + 1
      end
    end
    let f0 = fw[pick]
    let f1 = fw[pick+1]
    let v0 = vw[pick]
    let v1 = vw[pick+1]
    let fat[k*5+i] = f0 + (f1 - f0)*(x - v0)/(v1 - v0)
    let i = i + 1
  end
  let k = k + 1
end

* edges, overlap and step
let f_low = 1e12
let f_high = 0
let overlap = 1e12
let step = 0
let k = 0
while k < 8
  if fat[k*5+4] < f_low
    let f_low = fat[k*5+4]
  end
  if fat[k*5] > f_high
    let f_high = fat[k*5]
  end
  if k < 7
    let lap = fat[(k+1)*5] - fat[k*5+4]
    if lap < overlap
      let overlap = lap
    end
    let dstep = fat[k*5+2] - fat[(k+1)*5+2]
    if dstep > step
      let step = dstep
    end
  end
  let k = k + 1
end

* local slope between neighbouring windows within the middle tap +-0.4 V, against the trim chord
let kmin = 1e12
let kmax = 0
let cerr = 0
let k = 0
while k < 8
  let chord = (fat[k*5+3] - fat[k*5+1])/(vhigh - vlow)
  if chord >= 0
    let bad = bad + 1
  end
  let j = k*nmax
  while j <= k*nmax + nwin[k] - 2
    let vc = (vw[j] + vw[j+1])/2
    if abs(vc - vmid) <= 0.4
      let slope = (fw[j+1] - fw[j])/(vw[j+1] - vw[j])
      if abs(slope) < kmin
        let kmin = abs(slope)
      end
      if abs(slope) > kmax
        let kmax = abs(slope)
      end
      let e = abs(slope/chord - 1)
      if e > cerr
        let cerr = e
      end
    end
    let j = j + 1
  end
  let k = k + 1
end

if bad = 0
  let f_low_ghz = f_low/1e9
  let f_high_ghz = f_high/1e9
  let overlap_mhz = overlap/1e6
  let kvco_min = kmin/1e6
  let kvco_max = kmax/1e6
  let kvco_chord_error_pct = cerr*100
  let step_max_mhz = step/1e6
  echo f_low_ghz = $&f_low_ghz
  echo f_high_ghz = $&f_high_ghz
  echo overlap_mhz = $&overlap_mhz
  echo kvco_min = $&kvco_min
  echo kvco_max = $&kvco_max
  echo kvco_chord_error_pct = $&kvco_chord_error_pct
  echo step_max_mhz = $&step_max_mhz
else
  echo vco bench: $&bad measurements failed, no figures
end
.endc
.end

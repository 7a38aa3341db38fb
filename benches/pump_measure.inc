.param level=0.4
.param tcode=50n
.param tstart=450n
.param edge=2n
.csparam tcode={tcode}
.csparam tstart={tstart}

* three-bit gray counter from tstart, one code a tcode, and the msb held over 8-code blocks
* the msb moves eight steps before a measured block, because its eight units kick the mirror gates
* outside the measured blocks the low bits rest, because counting there took half of the run's time
* steps; they reach a block's first code in two or three one-bit steps, the last of them the counter's own
vcode0 c0 0 pwl(0 0
+ {tstart+1*tcode} 0 {tstart+1*tcode+edge} {vdd}
+ {tstart+3*tcode} {vdd} {tstart+3*tcode+edge} 0
+ {tstart+5*tcode} 0 {tstart+5*tcode+edge} {vdd}
+ {tstart+7*tcode} {vdd} {tstart+7*tcode+edge} 0
+ {tstart+13*tcode} 0 {tstart+13*tcode+edge} {vdd}
+ {tstart+15*tcode} {vdd} {tstart+15*tcode+edge} 0
+ {tstart+17*tcode} 0 {tstart+17*tcode+edge} {vdd}
+ {tstart+19*tcode} {vdd} {tstart+19*tcode+edge} 0
+ {tstart+21*tcode} 0 {tstart+21*tcode+edge} {vdd}
+ {tstart+23*tcode} {vdd} {tstart+23*tcode+edge} 0
+ {tstart+38*tcode} 0 {tstart+38*tcode+edge} {vdd}
+ {tstart+39*tcode} {vdd} {tstart+39*tcode+edge} 0
+ {tstart+41*tcode} 0 {tstart+41*tcode+edge} {vdd}
+ {tstart+43*tcode} {vdd} {tstart+43*tcode+edge} 0
+ {tstart+45*tcode} 0 {tstart+45*tcode+edge} {vdd}
+ {tstart+47*tcode} {vdd} {tstart+47*tcode+edge} 0
+ {tstart+53*tcode} 0 {tstart+53*tcode+edge} {vdd}
+ {tstart+55*tcode} {vdd} {tstart+55*tcode+edge} 0
+ {tstart+57*tcode} 0 {tstart+57*tcode+edge} {vdd}
+ {tstart+59*tcode} {vdd} {tstart+59*tcode+edge} 0
+ {tstart+61*tcode} 0 {tstart+61*tcode+edge} {vdd}
+ {tstart+63*tcode} {vdd} {tstart+63*tcode+edge} 0)
vcode1 c1 0 pwl(0 0
+ {tstart+2*tcode} 0 {tstart+2*tcode+edge} {vdd}
+ {tstart+6*tcode} {vdd} {tstart+6*tcode+edge} 0
+ {tstart+18*tcode} 0 {tstart+18*tcode+edge} {vdd}
+ {tstart+22*tcode} {vdd} {tstart+22*tcode+edge} 0
+ {tstart+42*tcode} 0 {tstart+42*tcode+edge} {vdd}
+ {tstart+46*tcode} {vdd} {tstart+46*tcode+edge} 0
+ {tstart+58*tcode} 0 {tstart+58*tcode+edge} {vdd}
+ {tstart+62*tcode} {vdd} {tstart+62*tcode+edge} 0)
vcode2 c2 0 pwl(0 0
+ {tstart+4*tcode} 0 {tstart+4*tcode+edge} {vdd}
+ {tstart+14*tcode} {vdd} {tstart+14*tcode+edge} 0
+ {tstart+20*tcode} 0 {tstart+20*tcode+edge} {vdd}
+ {tstart+44*tcode} {vdd} {tstart+44*tcode+edge} 0
+ {tstart+54*tcode} 0 {tstart+54*tcode+edge} {vdd}
+ {tstart+60*tcode} {vdd} {tstart+60*tcode+edge} 0)
vcode3 c3 0 pwl(0 0 {tstart+8*tcode} 0 {tstart+8*tcode+edge} {vdd} {tstart+48*tcode} {vdd} {tstart+48*tcode+edge} 0)
rcode0 c0 icode0 1k
rcode1 c1 icode1 1k
rcode2 c2 icode2 1k
rcode3 c3 icode3 1k

vctl vctrl 0 {level}

.control
set num_threads=1
let tc = tcode
let tup = tstart
let tstop = tup + 64*tc
set tstopv = "$&tstop"
set worstv = 0
set worstcode = -1
set worstlevel = 0
set bad = 0

foreach lv 0.4 0.7 1.0 1.3
  alterparam level = $lv
  reset
  tran 10n $tstopv
  let supply = v(vdd)[0]
  let tc = tcode
  let tup = tstart
  let iup = vector(16)
  let idn = vector(16)
  let fails = 0

* up codes in steps 0 to 7 and 16 to 23, down codes in steps 40 to 47 and 56 to 63, each read late in its step
  let step = 0
  while step < 64
    let code = 0
    if step >= 8
      if step < 48
        let code = 8
      end
    end
    let weight = 1
    while weight < 8
      let low = floor(step/weight) - 2*floor(step/(2*weight))
      let high = floor(step/(2*weight)) - 2*floor(step/(4*weight))
      let code = code + weight*abs(low - high)
      let weight = 2*weight
    end
    let t1 = tup + (step + 0.4)*tc
    let t2 = tup + (step + 0.95)*tc
    let mavg = 1e9
    meas tran mavg avg i(vctl) from=$&t1 to=$&t2
    if mavg = 1e9
      let fails = fails + 1
    end
    if step < 24
      let iup[code] = mavg
    else
      let idn[code] = -mavg
    end
    let step = step + 1
    if step = 8
      let step = 16
    end
    if step = 24
      let step = 40
    end
    if step = 48
      let step = 56
    end
  end

* up must source and down must sink about 20 uA (14 + code), scaled with vdd
  let code = 0
  while code < 16
    let nominal = 20e-6*(14 + code)*supply/1.8
    if abs(iup[code]/nominal - 1) > 0.3
      let fails = fails + 1
    end
    if abs(idn[code]/nominal - 1) > 0.3
      let fails = fails + 1
    end
    let mismatch = abs(iup[code] - idn[code])/(0.5*(iup[code] + idn[code]))*100
    if mismatch > $worstv
      set worstv = "$&mismatch"
      set worstcode = "$&code"
      set worstlevel = $lv
    end
    let code = code + 1
  end
  if $lv = 0.7
    let value = iup[0]*1e6
    set iup0 = "$&value"
    let value = iup[8]*1e6
    set iup8 = "$&value"
    let value = iup[15]*1e6
    set iup15 = "$&value"
  end
  let fails = fails + $bad
  set bad = "$&fails"
end

if $bad > 0
  echo pump bench: $bad currents failed their check
  quit 1
end
echo mismatch_pct = $worstv
echo worst_code = $worstcode
echo worst_vctrl = $worstlevel
echo iup_code0_ua = $iup0
echo iup_code8_ua = $iup8
echo iup_code15_ua = $iup15
.endc

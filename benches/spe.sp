static phase error of detector and pump in lock
.param level=0.85
.param code=6
.param offset1=0
.param offset2=0
.param offset3=0
.param period=8n
.param edge=50p
.param tfirst=4.5n
.param refdelay=113p
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)}
.csparam half={vdd/2}
.csparam period={period}
.csparam tfirst={tfirst}

vvdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en nb_vco nb_div nb_c2c iref vdd 0 bias

* diode loads in place of the oscillator, divider and converter bias pins
xload_vco nb_vco nb_vco vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_div nb_div nb_div vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_c2c nb_c2c nb_c2c vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* reference behind 50 ohm, falling edge active because refbuf inverts
* it rests at vdd/2 until half a period before the first edge, so the coupling capacitor starts at its running charge
vref refsrc 0 pwl(0 {vdd/2} {tfirst-period/2-edge/2} {vdd/2} {tfirst-period/2+edge/2} {vdd}
+ {tfirst-edge/2} {vdd} {tfirst+edge/2} 0 {tfirst+period/2-edge/2} 0 {tfirst+period/2+edge/2} {vdd}
+ {tfirst+period-edge/2} {vdd}) r={tfirst-edge/2}
rref refsrc ref_in 50
xref ref_in ref vdd 0 refbuf

* feedback through an inverter of the last divider stage's output size
* cycles 0 and 1 run at offset1, cycle 2 at offset2 and cycle 3 at offset3
vfb fbsrc 0 pwl(0 {vdd}
+ {tfirst+refdelay+offset1-edge/2} {vdd} {tfirst+refdelay+offset1+edge/2} 0
+ {tfirst+refdelay+offset1+period/2-edge/2} 0 {tfirst+refdelay+offset1+period/2+edge/2} {vdd}
+ {tfirst+refdelay+offset1+period-edge/2} {vdd} {tfirst+refdelay+offset1+period+edge/2} 0
+ {tfirst+refdelay+offset1+1.5*period-edge/2} 0 {tfirst+refdelay+offset1+1.5*period+edge/2} {vdd}
+ {tfirst+refdelay+offset2+2*period-edge/2} {vdd} {tfirst+refdelay+offset2+2*period+edge/2} 0
+ {tfirst+refdelay+offset2+2.5*period-edge/2} 0 {tfirst+refdelay+offset2+2.5*period+edge/2} {vdd}
+ {tfirst+refdelay+offset3+3*period-edge/2} {vdd} {tfirst+refdelay+offset3+3*period+edge/2} 0
+ {tfirst+refdelay+offset3+3.5*period-edge/2} 0 {tfirst+refdelay+offset3+3.5*period+edge/2} {vdd})
rfb fbsrc fb_in 50
xfbn fb fb_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbp fb fb_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* detector held in reset until 1 ns before the first reference edge
vpfden pfd_en 0 pwl(0 0 {tfirst-1n} 0 {tfirst-1n+edge} {vdd})
xpfd ref fb pfd_en up upb dn dnb vdd 0 pfd

* the detector's up output drives the pump's down input, as in the loop
vcode0 icode0 0 {vdd*bit0}
vcode1 icode1 0 {vdd*bit1}
vcode2 icode2 0 {vdd*bit2}
vcode3 icode3 0 {vdd*bit3}
xcp dn dnb up upb icode0 icode1 icode2 icode3 iref pump_out vdd 0 pump
vsense pump_out vctrl 0
xlpf vctrl 0 lpf

* oscillator varactor gates
cvco vctrl 0 0.5p

* vctrl is held through 1 Mohm, outside the measured current, because the pump leaks a few nA at 125 C
vhold hold 0 {level}
rhold hold vctrl 1meg

* the output gates' reference inputs as in lock: each gate's reference nand half, its pull-up on
* with bypass low
xgate0n gate_sel0 ref gate_mid0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xgate0b gate_mid0 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xgate0p gate_sel0 ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xgate0h gate_sel0 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate1n gate_sel1 ref gate_mid1 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xgate1b gate_mid1 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xgate1p gate_sel1 ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xgate1h gate_sel1 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate2n gate_sel2 ref gate_mid2 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xgate2b gate_mid2 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xgate2p gate_sel2 ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xgate2h gate_sel2 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads and clock pins as in the level above
cw_ref ref 0 20f
cl_ref ref 0 6f
cw_fb fb 0 8f
cw_up up 0 4f
cw_dn dn 0 4f
cw_upb upb 0 4f
cw_dnb dnb 0 4f
cw_vctrl vctrl 0 40f
cw_iref iref 0 10f

* tight steps, because the default tolerances leave about 1 fC of noise in a cycle's charge
.options reltol=1e-4 trtol=1

.control
set num_threads=1
save i(vsense) v(ref) v(fb)
let tstop = tfirst + 3.75*period
set tstopv = "$&tstop"

* each transient measures three offsets, one a cycle after a settling cycle
* a transient whose three charges do not change sign moves its offsets to the secant estimate
let maxruns = 6
let worst = -1
set worstlevel = 0
set worstcode = -1
let guess = 0
let spacing = 16p
let levels = 0
let zeros = vector(3)
let previous = vector(3)
let older = 0
let correction = 0
let runs = 0
let offsets = vector(3)
let charges = vector(3)
let sources = vector(3)

set codeword = _code
set psword = _ps
foreach lv 0.40 0.85 1.30
  set lname = "0v40"
  if $lv > 0.6
    set lname = "0v85"
  end
  if $lv > 1.0
    set lname = "1v30"
  end
  let slot = 0
  foreach cv 0 6 15
    alterparam level = $lv
    alterparam code = $cv

* from the second level on, a code's zero is its zero at the level before, moved as the first code's
* moved; the first code's own is extrapolated from the two levels before, once there are two
    if levels > 0
      if slot > 0
        let guess = previous[slot] + zeros[0] - previous[0]
      else
        if levels > 1
          let guess = 2*previous[0] - older
        end
      end
    end
    let center = guess
    let found = 0
    let tries = 0
    while tries < maxruns
      let sources[0] = center - spacing - correction
      let sources[1] = center - correction
      let sources[2] = center + spacing - correction
      let source = sources[0]
      alterparam offset1 = $&source
      let source = sources[1]
      alterparam offset2 = $&source
      let source = sources[2]
      alterparam offset3 = $&source
      reset
      tran 1p $tstopv 0 200p

* charge and offset at the detector inputs in cycles 1 to 3
      set chargev = ( )
      set skewv = ( )
      let cycle = 1
      while cycle < 4
        let from = tfirst + (cycle - 0.25)*period
        let to = from + period
        let qcycle = 1e9
        let tref = -1
        let tfb = -1
        meas tran qcycle integ i(vsense) from=$&from to=$&to
        meas tran tref when v(ref)=$&half rise=1 from=$&from
        meas tran tfb when v(fb)=$&half rise=1 from=$&from
        if qcycle = 1e9
          echo spe bench: no charge in cycle $&cycle at vctrl $lv code $cv
          quit 1
        end
        if tref < 0 or tfb < 0
          echo spe bench: no edge at the detector in cycle $&cycle at vctrl $lv code $cv
          quit 1
        end
        let skew = tfb - tref
        set chargev = ( $chargev "$&qcycle" )
        set skewv = ( $skewv "$&skew" )
        let cycle = cycle + 1
      end

* results move to the constant plot, because the analysis plot is destroyed
      destroy all
      let index = 0
      foreach value $chargev
        let charges[index] = $value
        let index = index + 1
      end
      let index = 0
      foreach value $skewv
        let offsets[index] = $value
        let index = index + 1
      end
      let correction = mean(offsets - sources)
      let runs = runs + 1
      let tries = tries + 1

* charge falls as the feedback edge moves later
      let index = 0
      while index < 2
        if charges[index] >= 0 and charges[index + 1] <= 0
          let zero = offsets[index] - charges[index]*(offsets[index + 1] - offsets[index])/(charges[index + 1] - charges[index])
          let found = 1
          break
        end
        let index = index + 1
      end
      if found = 1
        break
      end
      if charges[2] >= charges[0]
        echo spe bench: charge does not fall with the offset at vctrl $lv code $cv
        quit 1
      end

* the first move uses the slope inside the transient, later ones the secant between transients
      let center = offsets[0] - charges[0]*(offsets[2] - offsets[0])/(charges[2] - charges[0])
      if tries > 1
        if abs(charges[1] - lastcharge) > 1e-16
          let center = lastoffset - lastcharge*(offsets[1] - lastoffset)/(charges[1] - lastcharge)
        end
      end
      let lastoffset = offsets[1]
      let lastcharge = charges[1]
    end

    if found = 0
      echo spe bench: no zero crossing within $&maxruns transients at vctrl $lv code $cv
      quit 1
    end
    let guess = zero
    let zeros[slot] = zero
    let slot = slot + 1
    let spacing = 6p
    let value = zero*1e12
    echo error_$lname$codeword$cv$psword = $&value
    if abs(value) > worst
      let worst = abs(value)
      set worstlevel = $lv
      set worstcode = $cv
    end
  end
  let older = previous[0]
  let previous = zeros
  let levels = levels + 1
end

echo error_ps = $&worst
echo worst_vctrl = $worstlevel
echo worst_code = $worstcode
echo transients = $&runs
.endc
.end

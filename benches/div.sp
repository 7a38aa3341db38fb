divider chain, highest input frequency divided by 32, and output duty at 4.0 GHz through the gates

vsup vdd 0 {vdd}

* tank-like differential drive, 30 ps edges behind 50 ohm a side. Each period
* starts mid-edge at vcm, so the operating point leaves the coupling caps charged
* as they run.
.param fin=1g
.param tin={1/fin}
.param edge=30p
.param vcm=1.0
.param amp=0.3
vip sp 0 pwl(0 {vcm} {edge/2} {vcm+amp} {tin/2-edge/2} {vcm+amp} {tin/2+edge/2} {vcm-amp} {tin-edge/2} {vcm-amp} {tin} {vcm}) r=0
vin sn 0 pwl(0 {vcm} {edge/2} {vcm-amp} {tin/2-edge/2} {vcm-amp} {tin/2+edge/2} {vcm+amp} {tin-edge/2} {vcm+amp} {tin} {vcm}) r=0
rsp sp tp 50
rsn sn tn 50

* bias, with the oscillator and pump inputs as loads
xbias vdd nb_vco nb_div nb_c2c iref vdd 0 bias
xmvco nb_vco nb_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=4
xmref iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=2

* chain
xcml tp tn op on nb_div vdd 0 cmldiv
xc2c op on vdd clk2g0 nb_c2c vdd 0 cml2cmos
xt1 clk2g0 clk1g0 q1b vdd 0 tspcdiv
xt2 clk1g0 clk0g5 q2b vdd 0 tspcdiv
xt3 clk0g5 clk_cnt q3b vdd 0 tspcdiv
xt4 clk_cnt fb q4b vdd 0 tspcdiv

* reference for the gates' other input, 100 ps edges into an inverter
vref refsrc 0 pulse(0 {vdd} 0.3n 100p 100p 3.9n 8n)
rref refsrc refdrv 50
xmrn ref refdrv 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
xmrp ref refdrv vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1

* outputs through their gates, open and out of bypass
xg1 clk2g0 ref 0 vdd vdd gate2g0 pass2g0 vdd 0 outgate
xg2 clk1g0 ref 0 vdd vdd gate1g0 pass1g0 vdd 0 outgate
xg3 clk0g5 ref 0 vdd vdd gate0g5 pass0g5 vdd 0 outgate
xb1 gate2g0 pass2g0 out2g0 vdd 0 outbuf
xb2 gate1g0 pass1g0 out1g0 vdd 0 outbuf
xb3 gate0g5 pass0g5 out0g5 vdd 0 outbuf
cl1 out2g0 0 100f
cl2 out1g0 0 100f
cl3 out0g5 0 100f

* wire loads, counter clock pin and detector input, as in the level above
cw_tp tp 0 6f
cw_tn tn 0 6f
cw_op op 0 5f
cw_on on 0 5f
cw_2g0 clk2g0 0 8f
cw_1g0 clk1g0 0 6f
cw_0g5 clk0g5 0 6f
cw_cnt clk_cnt 0 6f
cl_cnt clk_cnt 0 6f
cw_fb fb 0 8f
xmfn fbb fb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
xmfp fbb fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1

* the cml latches rest at their symmetric point, so start them off it. A small
* kick keeps the coupling cap of the cml2cmos near its running charge.
.ic v(op)=1.62 v(on)=1.56 v(xcml.mp)=1.62 v(xcml.mn)=1.56
.ic v(xt1.c)=0 v(xt1.a)={vdd} v(xt1.b)={vdd}
.ic v(xt2.c)=0 v(xt2.a)={vdd} v(xt2.b)={vdd}
.ic v(xt3.c)=0 v(xt3.a)={vdd} v(xt3.b)={vdd}
.ic v(xt4.c)=0 v(xt4.a)={vdd} v(xt4.b)={vdd}

.control
set num_threads=1
save v(vdd) v(op) v(on) v(clk2g0) v(clk1g0) v(clk0g5) v(clk_cnt) v(fb) v(out2g0) v(out1g0) v(out0g5)

* dense around the limit, sparse below it
compose points values 1.0 2.0 3.0 3.5 4.0 4.25 4.5 4.75 5.0
let npoints = length(points)
let fmax = 0
let fduty = 4.0
let duty_2g0_min_pct = -1
let duty_2g0_max_pct = -1
let duty_1g0_min_pct = -1
let duty_1g0_max_pct = -1
let duty_0g5_min_pct = -1
let duty_0g5_max_pct = -1

* crossing times come from vectors, not meas, so that no search can fail. A
* sample pair without a crossing holds the time never, which lies past every run.
let never = 1

let ipoint = 0
while ipoint < npoints
  let fghz = points[ipoint]
  let fhz = fghz * 1e9
  alterparam fin = $&fhz
  destroy all
  reset
  let tin = 1 / fhz
  let tstep = tin / 50
  let tfrom = tin * 8 + 1e-9
  let tstop = tfrom + tin * 50
  tran $&tstep $&tstop
  let half = mean(v(vdd)) / 2
  let n = length(time)
  let t0 = time[0,n-2]
  let t1 = time[1,n-1]
  let after = t0 ge tfrom
  let good = 1

  * one feedback period from the first feedback edge after the start
  let x0 = v(fb)[0,n-2]
  let x1 = v(fb)[1,n-1]
  let up = (x0 lt half) * (x1 ge half) * after
  let down = (x0 ge half) * (x1 lt half) * after
  let rises = (t0 + (t1 - t0) * (half - x0) / ((x1 - x0) * up + 1 - up)) * up + never * (1 - up)
  let falls = (t0 + (t1 - t0) * (x0 - half) / ((x0 - x1) * down + 1 - down)) * down + never * (1 - down)
  let ta = vecmin(rises)
  let tb = vecmin(rises + never * (rises le ta))
  if vecmin(falls) < ta
    let ta = vecmin(falls)
    let tb = vecmin(falls + never * (falls le ta))
  end
  if tb > tstop
    echo input $&fghz GHz: fewer than two feedback edges
    let good = 0
  else
    if abs((tb - ta) / tin - 32) > 0.5
      let good = 0
    end
  end

  * every rising edge of each stage up to the second feedback edge
  if good = 1
    foreach stage 1 2 3 4 5
      if $stage = 1
        let x = v(op) - v(on)
        let level = 0
        let ratio = 2
      end
      if $stage = 2
        let x = v(clk2g0)
        let level = half
        let ratio = 2
      end
      if $stage = 3
        let x = v(clk1g0)
        let level = half
        let ratio = 4
      end
      if $stage = 4
        let x = v(clk0g5)
        let level = half
        let ratio = 8
      end
      if $stage = 5
        let x = v(clk_cnt)
        let level = half
        let ratio = 16
      end
      let x0 = x[0,n-2]
      let x1 = x[1,n-1]
      let up = (x0 lt level) * (x1 ge level) * after
      let rises = (t0 + (t1 - t0) * (level - x0) / ((x1 - x0) * up + 1 - up)) * up + never * (1 - up)
      let tlast = tfrom
      let tedge = vecmin(rises)
      if tedge - tfrom > (ratio + 0.5) * tin
        let good = 0
      end
      while tedge <= tb
        if tlast > tfrom and abs((tedge - tlast) / tin - ratio) > 0.5
          let good = 0
        end
        let tlast = tedge
        let tedge = vecmin(rises + never * (rises le tedge))
      end
      if tb - tlast > (ratio + 0.5) * tin
        let good = 0
      end
      if good = 0
        echo input $&fghz GHz: stage $stage misses
        break
      end
    end
  end

  * duty of every buffered output over the checked feedback period
  if good = 1 and abs(fghz - fduty) < 0.01
    foreach output 1 2 3
      if $output = 1
        let x = v(out2g0)
      end
      if $output = 2
        let x = v(out1g0)
      end
      if $output = 3
        let x = v(out0g5)
      end
      let x0 = x[0,n-2]
      let x1 = x[1,n-1]
      let up = (x0 lt half) * (x1 ge half) * after
      let down = (x0 ge half) * (x1 lt half) * after
      let rises = (t0 + (t1 - t0) * (half - x0) / ((x1 - x0) * up + 1 - up)) * up + never * (1 - up)
      let falls = (t0 + (t1 - t0) * (x0 - half) / ((x0 - x1) * down + 1 - down)) * down + never * (1 - down)
      let lowest = 100
      let highest = 0
      let cycles = 0
      let rise1 = vecmin(rises + never * (rises lt ta))
      let rise2 = vecmin(rises + never * (rises le rise1))
      while rise2 <= tb
        let fall = vecmin(falls + never * (falls le rise1))
        if fall < rise2
          let duty = 100 * (fall - rise1) / (rise2 - rise1)
          if duty < lowest
            let lowest = duty
          end
          if duty > highest
            let highest = duty
          end
          let cycles = cycles + 1
        else
          let good = 0
        end
        let rise1 = rise2
        let rise2 = vecmin(rises + never * (rises le rise1))
      end
      if cycles < 2
        let good = 0
      end
      if $output = 1
        let duty_2g0_min_pct = lowest
        let duty_2g0_max_pct = highest
      end
      if $output = 2
        let duty_1g0_min_pct = lowest
        let duty_1g0_max_pct = highest
      end
      if $output = 3
        let duty_0g5_min_pct = lowest
        let duty_0g5_max_pct = highest
      end
    end
    if good = 0
      echo input $&fghz GHz: a buffered output misses an edge
    end
  end

  echo input $&fghz GHz divided by 32: $&good
  if good = 0
    break
  end
  let fmax = fghz
  let ipoint = ipoint + 1
end

if fmax > 4.99
  echo the sweep stopped at its top frequency, so fmax_ghz is a lower bound
end
echo fmax_ghz = $&fmax
if duty_2g0_min_pct >= 0
  echo duty_2g0_min_pct = $&duty_2g0_min_pct
  echo duty_2g0_max_pct = $&duty_2g0_max_pct
  echo duty_1g0_min_pct = $&duty_1g0_min_pct
  echo duty_1g0_max_pct = $&duty_1g0_max_pct
  echo duty_0g5_min_pct = $&duty_0g5_min_pct
  echo duty_0g5_max_pct = $&duty_0g5_max_pct
end
.endc

.end

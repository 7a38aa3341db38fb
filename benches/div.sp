divider chain, highest input frequency divided by 32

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
xc2c op on clk2g0 nb_c2c vdd 0 cml2cmos
xt1 clk2g0 clk1g0 q1b vdd 0 tspcdiv
xt2 clk1g0 clk0g5 q2b vdd 0 tspcdiv
xt3 clk0g5 clk_cnt q3b vdd 0 tspcdiv
xt4 clk_cnt fb q4b vdd 0 tspcdiv

* outputs
xb1 clk2g0 out2g0 vdd 0 outbuf
xb2 clk1g0 out1g0 vdd 0 outbuf
xb3 clk0g5 out0g5 vdd 0 outbuf
cl1 out2g0 0 100f
cl2 out1g0 0 100f
cl3 out0g5 0 100f

* counter and detector inputs
xmcn cntb clk_cnt 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
xmcp cntb clk_cnt vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
xmfn fbb fb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
xmfp fbb fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
cw1 clk_cnt 0 10f
cw2 fb 0 10f

* the cml latches rest at their symmetric point, so start them off it. A small
* kick keeps the coupling cap of the cml2cmos near its running charge.
.ic v(op)=1.62 v(on)=1.56 v(xcml.mp)=1.62 v(xcml.mn)=1.56
.ic v(xt1.c)=0 v(xt1.a)={vdd} v(xt1.b)={vdd}
.ic v(xt2.c)=0 v(xt2.a)={vdd} v(xt2.b)={vdd}
.ic v(xt3.c)=0 v(xt3.a)={vdd} v(xt3.b)={vdd}
.ic v(xt4.c)=0 v(xt4.a)={vdd} v(xt4.b)={vdd}

.control
set num_threads=1
save v(vdd) v(fb) v(out2g0) v(out1g0) v(out0g5)
let duty_2g0_pct = -1
let duty_1g0_pct = -1
let duty_0g5_pct = -1
let fstart = 1.0
let fstep = 0.25
let fstop = 5.0
let periods = 8
let fmax = 0
let fghz = fstart

* sweep upward until the first frequency that fails
while fghz < fstop + 0.01
  let fhz = fghz * 1e9
  alterparam fin = $&fhz
  destroy all
  reset
  let tin = 1 / fhz
  let tstep = tin / 50
  let tfrom = tin * 8 + 1e-9
  let tstop = tfrom + tin * (32 * (periods + 1) + 8)
  tran $&tstep $&tstop
  let half = mean(v(vdd)) / 2

  * count rising edges first, so that no measure below can fail
  let good = 1
  let x = v(fb) gt half
  let n = length(x)
  let rising = (x[1,n-1] - x[0,n-2]) gt 0.5
  let later = time[1,n-1] gt tfrom
  let count = mean(rising * later) * (n - 1)
  if count < periods + 1
    let good = 0
  else
    let k = 1
    let tlast = -1
    while k <= periods + 1
      meas tran tedge when v(fb)=$&half rise=$&k from=$&tfrom
      if k > 1
        let ratio = (tedge - tlast) / tin
        if abs(ratio - 32) > 0.5
          let good = 0
        end
      end
      let tlast = tedge
      let k = k + 1
    end
  end

  * duty of the buffered outputs at 4.0 GHz
  if good = 1
    if abs(fghz - 4) < 0.01
      let t0 = tin * 96
      let t1 = tin * 288
      let dt = time[1,n-1] - time[0,n-2]
      let window = dt * (time[0,n-2] ge t0) * (time[0,n-2] lt t1)
      let span = mean(window)
      let high = v(out2g0) gt half
      let duty_2g0_pct = 100 * mean(high[0,n-2] * window) / span
      let high = v(out1g0) gt half
      let duty_1g0_pct = 100 * mean(high[0,n-2] * window) / span
      let high = v(out0g5) gt half
      let duty_0g5_pct = 100 * mean(high[0,n-2] * window) / span
    end
  end

  echo input $&fghz GHz divided by 32: $&good
  if good = 0
    break
  end
  let fmax = fghz
  let fghz = fghz + fstep
end

if fmax > fstop - 0.01
  echo the sweep stopped at its top frequency, so fmax_ghz is a lower bound
end
echo fmax_ghz = $&fmax
if duty_2g0_pct > 0
  echo duty_2g0_pct = $&duty_2g0_pct
  echo duty_1g0_pct = $&duty_1g0_pct
  echo duty_0g5_pct = $&duty_0g5_pct
end
.endc

.end

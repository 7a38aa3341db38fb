output gates and buffers, out_en, bypass and power-down stepped across the phases of every output

vsup vdd 0 {vdd}

* tank-like differential drive at 4.0 GHz behind 50 ohm a side
.param vcm=1.0
.param amp=0.3
vip sp 0 sin({vcm} {amp} 4g 0 0 0)
vin sn 0 sin({vcm} {amp} 4g 0 0 180)
rsp sp tp 50
rsn sn tn 50

* bias, with the oscillator and pump inputs as loads
xbias vdd nb_vco nb_div nb_c2c iref vdd 0 bias
xmvco nb_vco nb_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=4
xmref iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=2

* clock path as in the level above; power-down stops it in cml2cmos
xcml tp tn op on nb_div vdd 0 cmldiv
xc2c op on vco_en c2g nb_c2c vdd 0 cml2cmos
xt1 c2g q1 q1b vdd 0 tspcdiv
xt2 q1 q2 q2b vdd 0 tspcdiv
xt3 q2 cnt q3b vdd 0 tspcdiv
cw_tp tp 0 6f
cw_tn tn 0 6f
cw_op op 0 5f
cw_on on 0 5f
cw_c2g c2g 0 8f
cw_q1 q1 0 6f
cw_q2 q2 0 6f
cw_cnt cnt 0 6f
cl_cnt cnt 0 6f

* reference behind 50 ohm into refbuf. It rests at vdd/2 until half a period before its
* first edge, so the coupling capacitor starts at its running charge.
.param tref=8n
.param redge=100p
vref refsrc 0 pwl(0 {vdd/2} {tref/2-redge/2} {vdd/2} {tref/2+redge/2} {vdd}
+ {tref-redge/2} {vdd} {tref+redge/2} 0 {1.5*tref-redge/2} 0 {1.5*tref+redge/2} {vdd}
+ {2*tref-redge/2} {vdd}) r={tref-redge/2}
rref refsrc ref_in 50
xref ref_in ref vdd 0 refbuf
cw_ref ref 0 8f
cl_ref ref 0 6f
xdetn refb ref 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
xdetp refb ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1

* one block of the control sequence, repeated 16 times. The block is 70.15625 ns, so block k
* sits k * 156.25 ps later in the 2 ns period of clk_0g5 and k * 6.15625 ns later in the
* reference period: 16 phases of every output's period. In each block the clock path powers
* up, the gates open and close on the divider clocks (the out_en steps), the outputs go to
* the reference and back with the divider running, and power-down stops the clock path with
* the gates closed. The logic waits 4 pclk (64 ns) between its steps; here each wait is cut
* to just over the gate's latency, 3.5 ns on the divider clocks and 12.5 ns on the
* reference. The clock path gets 11 ns after power-up, because cml2cmos needs about 9 ns
* before its duty is within 10 %; the logic's wait covers that many times over.
.param block=70.15625n
.param edge=100p
.param topen=11n
.param tclose=17.5n
.param tbypass=21n
.param topenref=33.5n
.param tcloseref=54n
.param tbypassoff=66.5n
.param tpowerdown=67n
.csparam block={block}
.csparam tref={tref}
.csparam topen={topen}
.csparam tclose={tclose}
.csparam topenref={topenref}
.csparam tcloseref={tcloseref}

vvco vco_src 0 pwl(0 0 {edge} {vdd} {tpowerdown} {vdd} {tpowerdown+edge} 0 {block} 0) r=0
vbyp byp_src 0 pwl(0 0 {tbypass} 0 {tbypass+edge} {vdd} {tbypassoff} {vdd} {tbypassoff+edge} 0 {block} 0) r=0
ven en_src 0 pwl(0 0 {topen} 0 {topen+edge} {vdd} {tclose} {vdd} {tclose+edge} 0
+ {topenref} 0 {topenref+edge} {vdd} {tcloseref} {vdd} {tcloseref+edge} 0 {block} 0) r=0
rvco vco_src vco_en 1k
rbyp byp_src bypass 1k
ren en_src en 1k

* the three gates and buffers into their loads
xg1 c2g ref bypass en vco_en g2g0 p2g0 vdd 0 outgate
xg2 q1 ref bypass en vco_en g1g0 p1g0 vdd 0 outgate
xg3 q2 ref bypass en vco_en g0g5 p0g5 vdd 0 outgate
xb1 g2g0 p2g0 out2g0 vdd 0 outbuf
xb2 g1g0 p1g0 out1g0 vdd 0 outbuf
xb3 g0g5 p0g5 out0g5 vdd 0 outbuf
cl1 out2g0 0 100f
cl2 out1g0 0 100f
cl3 out0g5 0 100f

.ic v(xt1.c)=0 v(xt1.a)={vdd} v(xt1.b)={vdd}
.ic v(xt2.c)=0 v(xt2.a)={vdd} v(xt2.b)={vdd}
.ic v(xt3.c)=0 v(xt3.a)={vdd} v(xt3.b)={vdd}

.control
set num_threads=1
save v(vdd) v(bypass) v(out2g0) v(out1g0) v(out0g5)

let nblocks = 16
let tstop = block * nblocks + topen + 0.5e-9
tran 25p $&tstop
let half = mean(v(vdd)) / 2
let n = length(time)
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let ref_mode = v(bypass)[0,n-2] gt half
let index = vector(n - 1)

* crossing times come from vectors, as in the div bench; a sample pair without a crossing
* holds the time never, which lies past the run
let never = 1

* latency after an enable step: 1.5 periods of the slowest clock plus 0.5 ns; a closed
* window ends 0.2 ns after the next opening step, and the first full pulse may come two
* periods and 0.6 ns after an opening step
let settle_pll = 3.5e-9
let settle_ref = 12.5e-9
let late = 0.2e-9
let delay = 0.6e-9

let missed_pulses = 0
let closed_edges = 0
let pulse_2g0_pct = 1000
let pulse_1g0_pct = 1000
let pulse_0g5_pct = 1000
let pulse_bypass_pct = 1000
let edges_seen = 0

foreach output 1 2 3
  if $output = 1
    let x = v(out2g0)
    let period = 0.5e-9
  end
  if $output = 2
    let x = v(out1g0)
    let period = 1e-9
  end
  if $output = 3
    let x = v(out0g5)
    let period = 2e-9
  end
  let x0 = x[0,n-2]
  let x1 = x[1,n-1]
  let up = (x0 lt half) * (x1 ge half)
  let down = (x0 ge half) * (x1 lt half)
  let cross = up + down
  let edges = (t0 + (t1 - t0) * (half - x0) / ((x1 - x0) * cross + 1 - cross)) * cross + never * (1 - cross)

  * block by block on slices of the vectors, which keeps the edge search short. A slice runs
  * on into the next block up to its opening step, for the closed window across the boundary.
  let shortest = 1000
  let shortest_ref = 1000
  let tlast = -1
  let k = 0
  while k < nblocks
    let start = k * block
    let finish = start + block
    let first = vecmin(index + n * (t0 lt start))
    let last = vecmin(index + n * (t0 lt finish + topen + late)) - 1
    if last > n - 2
      let last = n - 2
    end
    let slice_edges = edges[first,last]
    let slice_up = up[first,last]
    let slice_cross = cross[first,last]
    let slice_ref = ref_mode[first,last]
    let slice_length = last - first + 1

    * every open window must hold the full pulses that fit after the latest first rise, two
    * periods after the step; every settled closed window must hold no edge
    foreach window 1 2
      if $window = 1
        let a = start + topen
        let b = start + tclose
        let p = period
      else
        let a = start + topenref
        let b = start + tcloseref
        let p = tref
      end
      let inside = (slice_edges ge a) * (slice_edges le b)
      let count = floor(slice_length * mean(slice_up * inside) + 0.5)
      let expected = floor((b - a - 2 * p - delay) / p) + 1
      if count < expected
        let missed_pulses = missed_pulses + 1
        echo output $output block $&k window $window: $&count full pulses, $&expected expected
      end
    end
    foreach window 1 2
      if $window = 1
        let a = start + tclose + settle_pll
        let b = start + topenref + late
      else
        let a = start + tcloseref + settle_ref
        let b = finish + topen + late
      end
      let inside = (slice_edges ge a) * (slice_edges le b)
      let count = floor(slice_length * mean(slice_cross * inside) + 0.5)
      if count > 0
        let closed_edges = closed_edges + count
        echo output $output block $&k closed window $window: $&count edges
      end
    end

    * every pulse ending in this block, in time order, as a share of its clock's half period
    let slice_edges = slice_edges + never * (slice_edges ge finish)
    let tedge = vecmin(slice_edges + never * (slice_edges le tlast))
    while tedge < never
      let edges_seen = edges_seen + 1
      if tlast > 0
        let in_ref = vecmax(slice_ref * (slice_edges eq tedge))
        let width = tedge - tlast
        if in_ref > 0
          let pct = 100 * width / (tref / 2)
          if pct < shortest_ref
            let shortest_ref = pct
          end
        else
          let pct = 100 * width / (period / 2)
          if pct < shortest
            let shortest = pct
          end
        end
      end
      let tlast = tedge
      let tedge = vecmin(slice_edges + never * (slice_edges le tlast))
    end
    let k = k + 1
  end
  if shortest_ref < pulse_bypass_pct
    let pulse_bypass_pct = shortest_ref
  end
  if $output = 1
    let pulse_2g0_pct = shortest
  end
  if $output = 2
    let pulse_1g0_pct = shortest
  end
  if $output = 3
    let pulse_0g5_pct = shortest
  end
end

echo edges seen: $&edges_seen
let pulse_min_pct = pulse_2g0_pct
if pulse_1g0_pct < pulse_min_pct
  let pulse_min_pct = pulse_1g0_pct
end
if pulse_0g5_pct < pulse_min_pct
  let pulse_min_pct = pulse_0g5_pct
end
if pulse_bypass_pct < pulse_min_pct
  let pulse_min_pct = pulse_bypass_pct
end

* a run without pulses at every output and in bypass prints no pulse figure, so its rows fail
if pulse_2g0_pct < 1000 and pulse_1g0_pct < 1000 and pulse_0g5_pct < 1000 and pulse_bypass_pct < 1000
  echo pulse_min_pct = $&pulse_min_pct
  echo pulse_2g0_pct = $&pulse_2g0_pct
  echo pulse_1g0_pct = $&pulse_1g0_pct
  echo pulse_0g5_pct = $&pulse_0g5_pct
  echo pulse_bypass_pct = $&pulse_bypass_pct
end
echo missed_pulses = $&missed_pulses
echo closed_edges = $&closed_edges
rusage
.endc

.end

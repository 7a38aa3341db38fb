* behavioural stand-ins for the oscillator and the divider chain, for development runs of the loop

* oscillator
* the phase in cycles is the voltage on a 1 pF capacitor fed with 1 pA per Hz. The feed is held off in
* the operating point, where the capacitor is open, so the phase starts at zero.
.subckt vco_behavioural tp tn tc vctrl band0 band1 band2 en ibias vdd vss
+ fmid=4e9 fstep=45e6 kvco=-120e6 vmid=0.85 amplitude=0.4 common=1.0 phase0=0.25
+ cvctrl=0.4p idd=5m rout=50
Bcode code vss V = u(v(band0,vss) - v(vdd,vss)/2) + 2*u(v(band1,vss) - v(vdd,vss)/2)
+ + 4*u(v(band2,vss) - v(vdd,vss)/2)
Bfreq freq vss V = 1e-9*(fmid + fstep*(3.5 - v(code,vss)) + kvco*(v(vctrl,vss) - vmid))
Bphase vss phase I = time > 0 ? 1e-3*v(freq,vss) : 0
Cphase phase vss 1p
Rphase phase vss 1e15
Benable on vss V = u(v(en,vss) - v(vdd,vss)/2)
Btp tpd vss V = common + amplitude*v(on,vss)*sin(6.283185307179586*(v(phase,vss) + phase0))
Btn tnd vss V = common - amplitude*v(on,vss)*sin(6.283185307179586*(v(phase,vss) + phase0))
Rtp tpd tp {rout}
Rtn tnd tn {rout}
Rtc tc vss 1meg
Cvctrl vctrl vss {cvctrl}
Rbias vdd ibias 7k
Bsupply vdd vss I = idd*v(on,vss)
.ends vco_behavioural

* master-slave toggle on the rising edge of v(clkp,clkn), state 0 or 1 on its own node
* the two latches open at clock levels gap apart so they are never transparent together, and each
* latch tracks a restored level of its input so no state can rest at the midpoint. Gates and edges
* span several 5 ps steps on purpose: sharper ones snap every edge to the time grid.
.subckt toggle_behavioural clkp clkn state vss tau=30p width=0.15 gap=0.3
Bmaster mdrive vss V = v(m,vss) + (0.5 - 0.5*tanh((v(clkp,clkn) + gap)/width))
+ *(0.5 - 0.5*tanh((v(state,vss) - 0.5)/0.05) - v(m,vss))
Rmaster mdrive m 10k
Cmaster m vss {tau*1e-4}
Rmleak m vss 1e9
Bslave sdrive vss V = v(state,vss) + (0.5 + 0.5*tanh((v(clkp,clkn) - gap)/width))
+ *(0.5 + 0.5*tanh((v(m,vss) - 0.5)/0.05) - v(state,vss))
Rslave sdrive state 10k
Cslave state vss {tau*1e-4}
Rsleak state vss 1e9
.ends toggle_behavioural

* divider chain cells, ports as the transistor cells
.subckt cmldiv_behavioural inp inn op on ibias vdd vss swing=0.4 idd=1.6m tau=30p
xcore inp inn state vss toggle_behavioural tau={tau}
Bop op vss V = v(vdd,vss) - swing*(1 - v(state,vss))
Bon on vss V = v(vdd,vss) - swing*v(state,vss)
Rbias vdd ibias 7k
Bsupply vdd vss I = idd
.ends cmldiv_behavioural

.subckt cml2cmos_behavioural inp inn out ibias vdd vss idd=0.8m tau=20p width=0.1
Bdrive drive vss V = v(vdd,vss)*(0.5 + 0.5*tanh(v(inp,inn)/width))
Rout drive outi 10k
Cout outi vss {tau*1e-4}
Bout out vss V = v(outi,vss)
Rbias vdd ibias 7k
Bsupply vdd vss I = idd
.ends cml2cmos_behavioural

.subckt tspcdiv_behavioural clk q qb vdd vss idd=0.1m tau=30p
Bmid mid vss V = v(vdd,vss)/2
xcore clk mid state vss toggle_behavioural tau={tau}
Bq q vss V = v(vdd,vss)*v(state,vss)
Bqb qb vss V = v(vdd,vss)*(1 - v(state,vss))
Bsupply vdd vss I = idd
.ends tspcdiv_behavioural

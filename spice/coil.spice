* 0.6 nH and 1.37 ohm a half for Q 11 at 4 GHz, 60 fF of top metal over substrate at each end
.subckt coil tp tn tc
Lp tp mp 0.6n
Rp mp tc 1.371
Ln tn mn 0.6n
Rn mn tc 1.371
Cp tp 0 60f
Cn tn 0 60f
.ends coil

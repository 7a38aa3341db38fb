.subckt area_resistor_width a b vss
XR1 a b vss sky130_fd_pr__res_high_po_0p50 L=20 mult=1 m=1
.ends

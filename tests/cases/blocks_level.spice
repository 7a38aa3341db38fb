* level above with wire loads
.subckt top vctrl up vss
xcp up vctrl vss pump
cw_vctrl vctrl vss 40f
cw_pin vss vctrl 6f
cw_up up vss 4f
.ends top

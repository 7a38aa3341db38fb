model/pfd_model.sv
model/pump_model.sv
model/vforce_model.sv
model/lpf_model.sv
model/vco_model.sv
model/divider_model.sv
model/outgate_model.sv
model/dhole_model.sv

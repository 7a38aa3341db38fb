[[bench]]
name = "vco"
deck = "benches/vco.sp

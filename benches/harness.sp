* lufbalun bench harness

.include $ROOT/benches/circuit.sp
.include $ROOT/benches/bias_start.sp

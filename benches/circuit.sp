* lufbalun bench circuit

.include $ROOT/benches/dut.sp

* Include the schematic blocks that a configuration does not list, so the
* drawn core's configuration reaches them too. signoff drops these copies
* where the blocks are listed cells.
.include $ROOT/design/lna_bias.sp
.include $ROOT/design/lna_replica.sp
.include $ROOT/design/lna_cm.sp

* 50 ohm port
xport EMF RFIN bench_port

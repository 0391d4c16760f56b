conv_start bench: the first ten cycles of a conversion of the whole macro
.include $ROOT/benches/conv_macro.inc
.param xin=0.8

* INPUT FROM 1 KOHM WITH ITS PAD
vinsrc vinx 0 {vrefv*11/6 + xin*vrefv}
rin vinx vin 1k
cinpad vin 0 2p ic={vrefv*11/6 + xin*vrefv}

* START RAISED AND HELD
vstart start 0 pwl(0 0 510n 0 511n {vddd})

.control
set num_threads=1
save v(xdut.run) v(xdut.cyc) v(xdut.y)
set xtrtol=7
tran 1n 12u 0 12u uic
rusage

* A STALL LEAVES T_CYCLES UNMEASURED
meas tran t_run when v(xdut.run)=0.5 rise=1
meas tran t_cycles when v(xdut.cyc)=0.5 rise=10
let cycle_mean_ns = (t_cycles - t_run)/10*1e9
echo "cycle_mean_ns = $&cycle_mean_ns"
.endc
.end

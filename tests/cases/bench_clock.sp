Bench clock source: the clk2g and clk500 of the macro bench, unloaded
.param vdd = 1.2
.include $BENCHES/bench_clock.sp
xc2g c2g bench_clock period=500p
xc500 c500 bench_clock period=2n delay=0.37n
rl2g c2g 0 1meg
rl500 c500 0 1meg
.control
tran 1p 6n
write $RAWFILE v(c2g) v(c500)
.endc
.end

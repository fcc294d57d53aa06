bootsw tracking a 4.9 MHz sine at -0.5 dBFS, 10 MS/s

vsup vdd 0 {vdd}
vrp vrefp 0 1.45
vrn vrefn 0 0.35
vcm vcm 0 0.9
vcal cal 0 0
vsmp smp 0 pulse(0 {vdd} 20n 100p 100p 15.5n 100n)

vsig src 0 sin(0.9 0.472 4.9meg)
rsrc src in 50

xdut in top vcm smp cal vdd 0 bootsw
xarr top vdd vdd vdd vdd vdd 0 0 0 0 0 vdd vdd vrefp vrefn vdd 0 cdac6
cwire top 0 100f

.control
set num_threads=1
save v(smp) v(top) v(in)
tran 0.1n 2740n 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata boot_track.dat v(smp) v(top) v(in)
meas tran top_span_v pp v(top) from=300n
.endc
.end

* aaf distortion, 1 vpp at fc/10 centred at 1.1 v, fast then slow range
.include models.inc
.include cells.inc
.param vdd=3.3

vdd vdd 0 pwl(0 0 10u {vdd})
ib 0 ibias 10u
cib ibias 0 2p  ; pin and outside source
vfast fsrc 0 pwl(0 0 10u {vdd} 60u {vdd} 60.01u 0)
rfast fsrc fast 1k
xdut vdd 0 in out ibias fast aaf
rload out 0 10k
cload out 0 20p

* 100 khz from 20 us, 10 khz from 60 us, both at zero phase
bin src 0 v = 1.1 + 0.5*sin(2*pi*1e5*(time-20u))*u(time-20u)*u(60u-time)
+ + 0.5*sin(2*pi*1e4*(time-60u))*u(time-60u)
rsrc src in 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
option reltol=1e-5
save v(out)
tran 20n 260u 0 20n
wrdata thd.dat v(out)
echo "window fast 40e-6 60e-6 1e5" > thd_windows.txt
echo "window slow 160e-6 260e-6 1e4" >> thd_windows.txt
.endc
.end

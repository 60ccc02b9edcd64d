* aaf range changes with a dc input at 1.1, 0.6 and 1.6 v
.include models.inc
.include cells.inc
.param vdd=3.3

vdd vdd 0 pwl(0 0 10u {vdd})
ib 0 ibias pwl(0 0 10u 10u)  ; outside source, rising with vdd
cib ibias 0 2p  ; pin and outside source
xdut vdd 0 in out ibias fast aaf
rload out 0 10k
cload out 0 20p

* range pin through 1 kohm, 10 ns edges: a change to slow and back at each input level
vfast fsrc 0 pwl(0 0 10u {vdd} 30u {vdd} 30.01u 0 80u 0 80.01u {vdd} 110u {vdd} 110.01u 0 160u 0 160.01u {vdd}
+ 190u {vdd} 190.01u 0 240u 0 240.01u {vdd})
rfast fsrc fast 1k

* input level, stepped in the fast range between the pairs
vsrc src 0 pwl(0 1.1 95u 1.1 95.01u 0.6 175u 0.6 175.01u 1.6)
rsrc src in 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
* trtol=1 as in the function deck: with the default, the timestep collapsed at ibias when the range
* block's timer ran out (typ, slow_cold and fast_hot on the extracted core)
option method=gear reltol=1e-4 trtol=1
save v(in) v(out)
tran 20n 255u 0 20n
wrdata change.dat v(in) v(out)

* changes: start, end, tolerance
echo "to_slow slow_1v1 30e-6 80e-6 5e-3" > changes.txt
echo "to_fast fast_1v1 80e-6 95e-6 5e-3" >> changes.txt
echo "to_slow slow_0v6 110e-6 160e-6 5e-3" >> changes.txt
echo "to_fast fast_0v6 160e-6 175e-6 5e-3" >> changes.txt
echo "to_slow slow_1v6 190e-6 240e-6 5e-3" >> changes.txt
echo "to_fast fast_1v6 240e-6 255e-6 5e-3" >> changes.txt
.endc
.end

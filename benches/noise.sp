* aaf output noise, fast range, 1 khz to 1 mhz
.include models.inc
.include cells.inc
.param vdd=3.3

vdd vdd 0 {vdd}
ib 0 ibias 10u
cib ibias 0 2p  ; pin and outside source
vin src 0 dc 1.1 ac 1
rsrc src in 50
vfast fsrc 0 {vdd}
rfast fsrc fast 1k
xdut vdd 0 in out ibias fast aaf
rload out 0 10k
cload out 0 20p

.control
set num_threads=1
noise v(out) vin dec 50 1k 1meg
setplot noise2
let fast_uv = 1e6 * onoise_total
print fast_uv
.endc
.end

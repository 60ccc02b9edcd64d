# Net names of the gate-voltage data

The function and powerup benches write every terminal of every device in aaf_core for `aafmeas.gates`. Once aaf_core ran extracted, the decks named those nets as the extracted netlist does (`xdut.xcore.xota_gn`), and run alone on the schematic (`make bench-function`, `make bench-powerup`) they stopped with "no such vector", because there the same net is `xdut.xcore.xota.gn`.

The decks now save both sets of names, since ngspice skips a saved name that the circuit does not have, and choose the set for gates.dat by whether `v(xdut.xcore.xota_gn)` exists after the run. Nets of aaf_core itself (vsw, vlo) have one name in both. `make bench-powerup` on the schematic then gives gate_max_v 2.972 V at typ with `python3 -m aafmeas.gates --bench benches/powerup.sp --cells cells --block xcore --data build/bench-powerup/gates.dat`, and the extracted run gives 2.971 V (`signoff sim signoff/aaf.toml powerup --corner typ --samples 0`). The post step of `signoff/aaf.toml` keeps `--flat xcore`, so `signoff sim --schematic` on these two benches still needs that option dropped by hand.

The overload and rating benches carry the same two sets of names. Under `signoff sim --schematic` the test itself fails as well: `length(v(xdut.xcore.xota_gn))` is an ngspice error when the vector is missing, which signoff counts against the run ("vector xdut.xcore.xota_gn is not available"), while plain ngspice only prints it. The schematic runs of the rating bench in `doc/notes/input-rating.md` were made in scratch copies with the extracted branch and `--flat xcore` removed. CI runs every one of these benches on the extracted core, where the test passes.

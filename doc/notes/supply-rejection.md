# Supply rejection

The psrr bench (`benches/psrr.sp`) puts an AC source of 1 V on vdd, holds the input at 1.1 V DC through its 50 Ohm and reads the rejection as 20 log10 |v(vdd)/v(out)| from 1 kHz to 100 MHz at 20 points a decade, in the fast range and then in the slow range. `fast` is driven from a quiet source of its own, as in the other benches. Driving it from vdd instead moved every figure at typ by at most 0.15 dB. A sweep of 200 points a decade at typ gave a worst rejection 0.01 dB below that of the 20-point sweep.

Each run writes its curves to `psrr_fast.dat` and `psrr_slow.dat` (frequency in Hz, rejection in dB) in its run folder, for the datasheet. The specification has no row for supply rejection, so `signoff run` does not run the bench. `make psrr` runs it at the five corners into `build/signoff/psrr`, and `make test` includes it.

## Results

Command: `make psrr` (`signoff sim signoff/aaf.toml psrr --corner typ,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 --out build/signoff/psrr`), on the extracted core with its fingers merged, at each corner's own supply. Rejection in dB.

| Range, frequency | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| fast, 10 kHz | 71.4 | 71.0 | 69.9 | 72.5 | 71.1 |
| fast, 100 kHz | 51.6 | 51.3 | 50.1 | 52.8 | 51.7 |
| fast, 1 MHz | 30.9 | 32.0 | 28.1 | 32.6 | 29.7 |
| fast, 10 MHz | 13.8 | 14.6 | 11.3 | 16.2 | 12.5 |
| fast, worst from 1 kHz to 100 MHz | 7.6 | 7.9 | 7.1 | 8.2 | 7.1 |
| slow, 10 kHz | 74.9 | 74.6 | 73.0 | 76.2 | 74.0 |
| slow, 100 kHz | 53.9 | 54.6 | 52.2 | 55.5 | 53.1 |
| slow, 1 MHz | 38.6 | 39.1 | 34.3 | 41.9 | 37.2 |
| slow, 10 MHz | 14.2 | 15.0 | 11.5 | 16.9 | 12.9 |
| slow, worst from 1 kHz to 100 MHz | 7.4 | 7.8 | 6.9 | 8.1 | 6.9 |
| frequency of the worst (MHz) | 50 | 56 | 35 to 40 | 56 | 35 |

The rejection falls by about 20 dB a decade from 10 kHz, which is the amplifier's loop gain running out, and is worst between 35 and 56 MHz, above the amplifier's unity-gain frequency. The slow range rejects 3 to 8 dB more at and below 1 MHz, and the two ranges agree within 1 dB at 10 MHz. A run takes 0.7 to 2.9 s of CPU.

Run alone on the schematic at typ (`make bench-psrr`), the figures are 1 to 3 dB higher than on the extracted core (fast range 73.8, 54.3, 31.8 and 15.0 dB at the four frequencies, worst 9.2 dB).

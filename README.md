# aaf

aaf is a second-order anti-aliasing filter, delivered as a hard IP block on IHP SG13G2, for the switched-capacitor telemetry ADC of a multi-phase buck controller. It is a unity-gain Sallen-Key low-pass with equal resistors and a feedback capacitor twice the grounded one:

    H(s) = 1 / (2 R^2 C^2 s^2 + 2 R C s + 1),   fc = 1 / (2 pi sqrt(2) R C),   Q = 1/sqrt(2)

Q is set by a capacitor ratio alone. The pin `fast` selects a corner of 1 MHz (high) or 100 kHz (low) by switching a capacitor bank of nine times the base capacitance onto both capacitors. The resistors are never switched. Every transistor is sg13_hv, resistors are rppd and capacitors are cap_cmim.

## Block diagram

```
                 R1 (rppd)            R2 (rppd)
   in  o-------/\/\/\------+-------/\/\/\------+---------------------+
                           | X                   | Y                   |
             C1 base + trim|         C2 base+trim|               +-----|---------------+
                    to out |             to vss  |               |     +               |
                           |                     |               |  aaf_ota            |--+--o out
               C1 bank ----+         C2 bank ----+               |  (input, output,    |  |
               (72 pF)  c1s          (36 pF)  c2s                |   comp, bias)       |  |
                 |   keeper X-c1s      |   keeper Y-c2s          |     -               |  |
                 +-- [TG to out]       +-- [NMOS to vss]         +-----|---------------+  |
                                                                  inn o------------------+
   aaf_core = aaf_ota + aaf_range (switches, keepers, vsw clamp, receiver of fast)
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | ground | |
| in | input | 0.6 to 1.6 V in normal use, 1.1 V centre |
| out | output | drives 10 kOhm in parallel with 20 pF |
| ibias | input | 10 uA pushed into the pin from outside; the pin is a diode-connected NMOS |
| fast | input | CMOS level on vdd; high selects 1 MHz, low selects 100 kHz |

RESULTS

## Use

    make          # every bench at the typical corner, printing its figures
    make test     # the CI check: pytest, then signoff run signoff/aaf.toml

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run` runs every bench at the five corners and the mismatch samples, and holds each figure to the limits. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason. `.ci/run` installs what the checks need, runs `make test` and prints the pending list.

# Fast corner with the keepers held open

The keepers across the banks are meant to be a dead end in the fast range, so that their resistance cannot damp C1 or C2. This was checked with the ac bench at typ on a scratch copy of the range block in which the keepers were held open (gates of xmk1 and xmkb on vss, gate of xmkp on vsw). The product cells were not changed.

| Run | fc_fast | Change |
|---|---|---|
| keepers as designed | 1.0004 MHz | |
| keepers open, floating plates without a DC path | 984.7 kHz | -1.57% |
| keepers open, each floating plate tied to its top plate by 1 GOhm | 1.0024 MHz | +0.20% |
| the same with 5 fF added at X and 12 fF at Y | 999.0 kHz | -0.14% |

With no DC path, the floating plates settle wherever leakage puts them, and c1s sat high enough to forward-bias the drain junction of the C1 transmission gate. The junction then acts as a conductance from c1s to out, which is the damping path the keepers avoid. This run shows that the keepers are needed to define the plates, not how much they load the filter.

With the plates defined through 1 GOhm, the fast corner moves by 0.20%, which is more than the 0.1% that the plan allows the keepers. The move is upwards, so it is not resistive damping, and adding about 5 fF at X and 12 fF at Y brings the corner back. The keepers therefore act through the gate-to-channel capacitance of their closed devices (xmk1 at X, xmka, xmkb and xmkp at Y), a few femtofarads on each node. The trim capacitors were set with the keepers in place, so this share is already compensated at typ. It still spreads a little over the corners. The item stays open in `signoff/pending` until the keeper devices are made smaller or the share is shown to fit the ratio budget at every corner.

## Resistive and capacitive share

The run was repeated on the cells with the PMOS xmk1p beside the C1 keeper xmk1, both 0.5 um wide. The keepers were held open (gates of xmk1 and xmkb on vss, gates of xmk1p and xmkp on vsw) and each floating plate was tied to its top plate through 1 GOhm, once without and once with the closed keepers' channel capacitance added as plain capacitors to vss: 1.19 fF at X and 4.8 fF at Y. These values come from an AC deck of each keeper device at typ with its source and drain at 1.1 V, closed against open.

| Device | Closed | Open |
|---|---|---|
| xmk1, NMOS 0.5/0.6 um | 1.95 fF | 0.66 fF |
| xmk1p, PMOS 0.5/0.5 um, well on the signal | 1.13 fF | 1.23 fF |
| xmkb, NMOS 2/0.6 um | 8.00 fF | 2.56 fF |
| xmkp, PMOS 3/0.5 um, well on the signal | 6.40 fF | 7.03 fF |

Each run is `signoff sim signoff/aaf.toml ac --corner typ --samples 0 --schematic` on a scratch copy of the project whose aaf_range was changed as described.

| Run | fc_fast |
|---|---|
| keepers as designed | 1.01758 MHz |
| keepers open, plates tied through 1 GOhm | 1.01917 MHz (+0.16%) |
| the same with the channel capacitance added | 1.01786 MHz (+0.03%) |

The keepers' resistance moves the fast corner by about +0.03%, inside the 0.1% that the plan allows it. The rest of the move, about 0.13%, is the capacitance of the closed channels, which the trim capacitors compensate. The narrower C1 keeper took about 4 fF of channel capacitance off X, which is why this share is smaller than the 0.18% of the NMOS keeper of 2 um.

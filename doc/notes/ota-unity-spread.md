# Spread of the unity-gain frequency over the corners

## Failure

The unity-gain frequency must stay between 15 and 30 MHz at every corner, a ratio of 2. Several compensation sweeps gave a ratio of fast_cold to slow_hot between 1.9 and 2.2, so that no capacitor value kept both ends inside the window.

## Cause

The tail current is fixed by ibias, so gm of the pair falls with temperature (mobility and thermal voltage), by a factor of about 1.5 between fast_cold and slow_hot at L = 1 um. The MIM capacitors add +/-10 % in the same direction. On top of that the tail family followed vdd through its nmos feed, and the Miller branch to gp was effective only as far as gp tracked gn through the floating source, whose conductance also changes with the corner.

## Fix

Three changes bring the ratio to 1.79:
- the pair uses L = 0.5 um, where gm spreads less over the corners (about 1.42 instead of 1.51 at equal gm/ID in the tables);
- the nmos feed of the tail family (xm5) is cascoded by xm16, whose gate sits on the quiet sink diode, so the tail no longer rises with vdd;
- a 6 pF capacitor across the floating source ties the two output gates together above a few MHz, and most of the Miller capacitance sits on gn.

The unity-gain frequency is now 16.1 MHz at slow_hot and 28.8 MHz at fast_cold. The margin on either side is about 4 to 7 %.

The capacitor across the floating source now goes from gp to vdd and the Miller branch to gp is gone, for supply rejection (`doc/notes/supply-rejection.md`). The unity-gain frequency of the follower on the extracted core is 16.2 MHz at slow_hot and 29.9 MHz at fast_cold (stability bench).

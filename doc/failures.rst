Design failures
===============

Each entry gives what was seen, its cause and the fix. Figures are from the schematic at the typical corner unless stated.

Varactor with negative large-signal tuning gain
-----------------------------------------------
The first varactor used five ``w=20 l=1`` devices a side. In transient the frequency fell as VTUNE rose from 0.8 to 1.4 V, although the small-signal resonance rose by 86 MHz. A large-signal drive of the varactor alone showed a current phase 18 to 23 degrees off quadrature, a Q near 3. The kit model puts the n-well's spreading resistance in series with the gate, and it peaks in the C-V transition and grows with the gate length. The varactor now uses ``w=5 l=0.5`` units (kit multiplier ``vm=9``, six instances a side), whose Q is about 8 at the worst point.

Tank driven into the rails
--------------------------
With 3.4 mA in the tail the tank swung rail to rail (2.7 V peak to peak differential). The gate of an off bank switch then went below its source, so the switch conducted on every cycle, and the bit-2 step came out at a third of its size. The fine tuning was nearly flat because the swing covered the whole C-V curve. The tail now runs 2.1 mA, which leaves the tank current limited at typical with about 2.1 V peak to peak differential.

Band too high
-------------
With L1 at 6 nH the middle code at mid-tune ran at 1.30 GHz. L1 is now 6.8 nH, which moves the centre to about 1.25 GHz and raises the port resistance by 13%.

Tail device outside the model bins
----------------------------------
A single 1.7 mm pfet failed with "could not find a valid modelname". The kit's pfet_01v8 bins stop at a total width of 1.01 mm. The tail is two 850 um instances.

Supply pushing of 42 MHz/V
--------------------------
The push bench read 42.6 MHz/V against a limit of 25. Runs with parts of the bias replaced in turn by fixed sources showed the shares: the tail current's dependence on vdd about 20 MHz/V, most of it from the channel-length modulation of the 1 um nfet mirror under the pfet diode, and vvar moving 0.15 V/V, about 13 MHz/V. The tail is now L = 1 um, the nfet mirror L = 4 um and the vvar copy L = 2 um. The tail's own share with an ideal reference is about 5 MHz/V, and the tank with an ideal tail and a fixed vvar about 2.4 MHz/V.

Transient aborted in the varactor model
---------------------------------------
With the default trapezoidal integration the first transients stopped with "out of range for cosh" in the varactor's charge expression, about 55 ns into the run. The configuration now sets ``method=gear``, under which the same runs complete.

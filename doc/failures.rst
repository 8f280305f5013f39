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
The push bench read 42.6 MHz/V against a limit of 25. Runs with parts of the bias replaced in turn by fixed sources showed the shares: the tail current's dependence on vdd about 20 MHz/V, most of it from the channel-length modulation of the 1 um nfet mirror under the pfet diode, and vvar moving 0.15 V/V, about 13 MHz/V. The tail is now L = 1 um and the nfet mirror L = 4 um, and the push bench reads 15.5 MHz/V at tt. The tail's own share with an ideal reference is about 5 MHz/V, and the tank with an ideal tail and a fixed vvar about 2.4 MHz/V.

At ss_cold the bench then read 34.7 MHz/V. There the pair needs 1.58 V at its balanced point, so the tail sits in triode with 40 mV across it and vdd sets the current. The frequency moves about 60 to 130 MHz/mA with the tail current (5% steps of IREF or of an ideal tail current at tt), far more than the 1 to 3.5 MHz/mA that the budget assumed. Runs with the varactor, bank and 3f0 capacitors replaced in turn by fixed capacitors left about 60 MHz/mA, so most of it is the pair's own large-signal capacitance. A dc sweep of vdd showed vvar moving 0.2 to 0.27 V per volt at ss_cold, while the frequency moves about 150 MHz/V with vvar. Three attempts in the push experiment deck did not help: pfet_01v8_lvt bias and tail devices (53 MHz/V), vvar lowered to 1.09 V (37 MHz/V), and both together (50 MHz/V). The wake-up fixes below (vvar from 400 uA into 2.9 kohm, the mirror cut at its drain) brought the push bench to 21.9 MHz/V at ss_cold, 10.1 at ff_hot and within that at tt (run conhat, schematic), so the row is met. Its margin is small, and the tail-current sensitivity remains the main weakness of the core.

Wake-up frequency settled at 555 ns
-----------------------------------
The first macro run settled CKOUT to 0.1% only 555 ns after EN. Waveforms of the bias nodes showed three slow paths. IREF recharged the 2 pF gate of the L = 4 um mirror from zero after each power-down, which took about 75 ns. The tail gate filter (2.5 kohm against 16.5 pF) followed. vvar, a 14 kohm source, recharged about 8 pF of varactor gates and bank nodes with a time constant near 130 ns, and the frequency moves about 150 MHz/V with vvar. The fixes: the reference diode stays biased in power-down and the mirror is cut at its drain instead, the filter resistor is 1 kohm against the tail's own gate, vvar is 400 uA into 2.9 kohm, the coupling capacitors are 2.5 pF, the gate bias resistors 6 kohm, and the bank's off-state bias resistors 5 kohm from a stronger inverter. The frequency then settled 256 ns after EN, 13 ns after READY, so the wake-up count was raised by one CLK50 cycle, which puts buf_en near 266 ns and READY near 284 ns.

Sequencer model not reset at the start of a run
-----------------------------------------------
In the macro bench pd stayed low before EN rose, so the VCO ran before it was enabled. The RTL resets on the falling edge of EN, and an input that starts low gives Icarus no edge. The kit flops reset on the level, so the netlist of kit cells is not affected. The co-simulation wrapper now holds the RTL's EN input high for the first 0.5 ns, which gives the falling edge that stands in for the level.

Transient stopped at a clock edge with XSPICE
---------------------------------------------
With the seeded random start current on a 50 ps grid, the macro transient stopped with "Timestep too small" at the first CLK50 edge (3 ns) and, after moving that edge, at the EN edge (20 ns). Both were multiples of the random source's step. The random source now steps every 49.7 ps.

Co-simulation image not found
-----------------------------
The first macro command runs read "$root/build/seq/conhat_seq.vvp: Unable to open input file". ngspice folds the case of a model line, so the $ROOT of an included file was never substituted. The command now inlines such included files and links the image into its run folder.

Buffer and divider at the corners
---------------------------------
At ss, 1.62 V, -40 C the buffer stopped toggling on a 0.3 V input, because its regular-vt self-biased inverters had a gain of about 1.7 at the trip point and the duty-cycle latch held the outputs. The input, second and latch stages are now lvt devices at three times the width. The buffer's duty cycle was 54% at tt from unequal edges in the enable gate, fixed by narrowing that gate's nfets. The supply switch dropped 66 mV once the current rose and was widened from 120 to 200 um. The divider's duty cycle was 42.8% at ss, -40 C, 1.45 GHz because qb rose one stage later than it fell; its first output inverter was resized.

Third harmonic peak swamped by the pair's capacitance
-----------------------------------------------------
An AC sweep of the p-n impedance with the pair biased shows no impedance peak at 3f0, only a bump of about 40 ohm near 3.5 GHz. About 1 pF of pair capacitance across p-n is 42 ohm at 3.75 GHz, while each 3f0 half (0.36 nH, Q of 24) is near 200 ohm at its own resonance, so the pair's capacitance shunts the 3f0 resonators. Changing C3 only moves the bump. The 3f0 network has to be retuned together with the port capacitance (larger L3/2 with smaller C3). This is open, and the measured third harmonic is printed by bench pnoise.

Switched bias filters drifted after READY
-----------------------------------------
To cut the bias noise at 1 MHz, the tail gate and vvar were given 1 Mohm filter resistors that transmission gates bypassed until buf_en rose. The whole run (schematic, run conhat) then missed wakeup_frequency at ff_hot with 359.5 ns and main_corners with -76 ns. Waveforms showed vvar frozen 12 mV short of its source when buf_en rose, and the tail gate drifting by 1.6 mV in 400 ns from gate leakage through 1 Mohm, both with time constants of several microseconds. The filters were removed again. The reference filter, which IREF keeps charged in power-down, stays.

Operating point with kit varactors
----------------------------------
With the 1 Mohm filters in place, the power-down operating point at ff_hot printed "out of range for cosh" from the varactor model during its first Newton iterations, which voids a run. The configuration now sets ``noopiter``, which starts the operating point with gmin stepping, and the message no longer appears.

Phase noise above -112 dBc/Hz
-----------------------------
Bench pnoise reads -102.9 dBc/Hz at tt and -109.7 at best over the corners (whole run conhat, schematic). The breakdown puts the 1 kohm tail gate resistor first (-109 dBc/Hz), then the nfet mirror and the pfet diode (each about -116 dBc/Hz) and the varactor bias (-118 dBc/Hz). A 0.1 mA step into the tail moves f0 by -73 MHz/mA, and the tail ISF's dc term gives -66 MHz/mA, so every source that reaches the tail current is converted to phase noise far more strongly than the plan's budget assumed. The tail transistors alone give about -119.7 dBc/Hz, so the row cannot be met while the pair's large-signal capacitance moves the frequency this much with amplitude. Three attempts were recorded, each in a whole run (schematic, run conhat):

1. An 800 uA pfet diode (tail ratio 2.65), a 50 ohm tail gate resistor with 1.25 pF, and a 2 Mohm, 20 pF reference filter: -108.8 dBc/Hz at tt, -113.7 at ss_cold, -110.4 at ff_hot, but 45.5 MHz/V of pushing at ss_cold and 7.2 mW.
2. The same with the 200 uA diode: -104.4 dBc/Hz at tt, 41.8 MHz/V of pushing at ss_cold and a READY margin of -10.2 ns at ss_cold. With the gate resistor that small the tail's 2f0 ripple reaches the bias diode through the tail's gate-drain capacitance, and vbpr and vvar then shift with the amplitude.
3. Switched 1 Mohm filters on the tail gate and vvar (the entry above), which failed the wake-up at ff_hot.

All three were undone. In the first, bench startup also read a negative ratio, because its tank-alone copy relied on the pd pull-up overpowering the bias through the gate resistor; the copy's tail gate is now fed from vdd. The next step is to reduce the tail-current sensitivity itself (pair size and swing) and then to filter the bias.

Second revision
---------------
The entries below belong to the redesign for phase noise after the design review of the first cut. Figures are from the schematic, each from the single bench run named.

Tail filter capacitor too slow at wake-up
-----------------------------------------
The first two-speed tail filter put 50 pF on the tail gate. The 520 uA diode must slew that capacitance through the closed bypass at every wake-up, and the tank amplitude then built up later than the wake-up budget allows at ss_cold. The MIM was cut to nine 30 um squares, about 16 pF beside the tail's own 14 pF, and the resistor raised to 2.8 Mohm so that R C^2 stays near 2.5e-15 ohm F^2. Bench macro at ss_cold then read wake_amp_ns of 122.6.

Varactor-gate bypass rectified the tank swing
---------------------------------------------
With the bypass transmission gate placed directly on a varactor gate, the gate's swing of about 1 V at f0 turned the switch's channels on and off within each cycle, and the gate's dc level moved away from vvar with the amplitude. The switches now drive a 16 um MIM to vss that feeds the gate through 6 kohm, so the switch sees almost no swing. The pfets are 40 um because at ss, 1.62 V and -40 C the gates sit near 1.2 V, where the nfets are off.

Final frequency read with the gates floating
--------------------------------------------
Bench macro took "final" from the end of the same run in which the bypasses had just opened. The varactor gates then settle through 400 kohm against their own capacitance, a time constant of several microseconds, so the read frequency was not the final one. The final state now comes from a run of its own with the bypasses held closed and buf_en high (deck macro_final), while the drift once the bypasses open is the figure of bench bypass.

Reference filter disturbed at wake-up
-------------------------------------
The 500 kohm and 10 pF filter on the nfet reference gate held its charge in power-down, but when the copy's drain was released at wake-up the channel charge returned through its gate-drain capacitance kicked the filtered gate by 27 mV, which recovered with a time constant near 5 us and held the tail current off its final value long after READY. The filter was removed. The tail gate and varactor-gate filters attenuate the reference's noise at 1 MHz anyway.

Filter bypasses opened before vvar settled
------------------------------------------
The bypasses first opened with buf_en. The frequency after opening then ended 0.25 to 0.8% away from the closed-bypass final state in the macro runs at ss_cold, because vvar and the varactor gates had not yet settled when the 400 kohm resistors took over and froze the error. The sequencer now has an output of its own, filter_on, which rises ten CLK50 cycles after READY, and the bypasses stay closed until then.

Pair wells on vdd
-----------------
As an attempt to lower the frequency's tail-current gain (K_I), the pair's pfet wells were tied to vdd instead of the tail, to remove the junction capacitance that follows the tail voltage. Bench bypass at tt then read K_I of -91.8 MHz/mA against -73.6 before, at 1299 MHz, so the wells went back on the tail.

Phase noise, attempt 1: bias filters
------------------------------------
The two-speed filters on the tail gate and the varactor gates (then 1 Mohm with 50 pF on the tail gate) brought bench pnoise at tt from -102.9 to -114.1 dBc/Hz (schematic, single run at tt). The tail devices read -122.4 dBc/Hz each, the tail filter resistors -129.4 each, the VTUNE source's 1 kohm -127.5 and the coils -129. The largest terms were the varactor gates' 400 kohm resistors, through tuning gains of +90 and -167 MHz/V on the two symmetric gates, which the estimator of that time fitted from one transient in which every net moved (finding S15). K_I was still about -73 MHz/mA, so every source on the tail current kept its weight.

Phase noise, attempt 2: class-F3 peak at the running third harmonic
-------------------------------------------------------------------
The 3f0 halves were retuned to 0.8 nH with 0.8 pF and a fixed 0.4 pF across a-b, which gives p-n a real peak near 3.9 GHz. At the running frequency the third harmonic then sees a nearly real impedance, and K_I fell from about -73 to -17.7 MHz/mA (bench peak at tt) and, after the band was recentred, to +1.9, -3.3 and -28.6 MHz/mA at tt, ss_cold and ff_hot. With the estimator rewritten (settled gains, Fourier ISF, search for 1.25 GHz), bench pnoise on the schematic read -117.74 dBc/Hz at tt (1246.6 MHz, code 100), -118.67 at ss_cold and -114.22 at ff_hot, one run at each corner. The tt breakdown by path was tail current -124.6, vvar and varactor gates -122.5 and the rest (pair -123.5, bias -123.7, coils -129.4) -121.1 dBc/Hz. These runs were made before the band was recentred and before vvar was made stiffer.

Frequency search missed 1.25 GHz
--------------------------------
The estimator's first search extrapolated the ratio of running to small-signal frequency linearly in VTUNE from two readings 0.2 V apart, which sent it to code 101 at VTUNE 0.4 V and a run at 1206.9 MHz. The ratio is now one value, the mean of the two readings, for every VTUNE, and up to three codes are tried. The next run at tt landed at 1246.6 MHz.

vvar slow after power-down
--------------------------
With the bias filters in, the frequency at CKOUT was still 0.2% high at READY at ss_cold and settled with a time constant near 150 ns. In power-down vvar falls to 0 V, and on wake-up it recharges the varactor gates through their bypass and the bank's off-state nodes from a 2.9 kohm source. A run with vvar held by an ideal source settled within a few cycles of buf_en, and a run with the source at 1.45 kohm still crept. vvar is now 1.6 mA into 725 ohm, which brought wake_freq_ns at ss_cold to 306.9 (schematic, one run). The varactor gates then still lagged vvar through their 6 kohm bypass resistor, about 50 ns, and with 2 kohm the run at ss_cold read 285.6 ns and a READY margin of 4.7 ns (schematic, one run).

Single-finger varactors too slow to simulate
--------------------------------------------
signoff's LVS and extraction check count the kit's multiplier m but not the varactor's own multiplier vm, so the schematic's six vm=9 varactors a side compared as 30 um against 270 um drawn. Writing every finger as its own instance (78 a side after the band change) matched, but the start-up bench took more than ten times as long. The schematic keeps the kit's vm, which also scales the varactor's mismatch correctly, and the open LVS item is on the pending list.

Wiring capacitance of the drawn core
------------------------------------
On the first extraction the band at ss_cold and -40 C fell from 1.096-1.415 GHz on the schematic to 1.019-1.251 GHz, and the start-up margin from 2.088 to 1.885. The drawn wiring adds about 4.9 pF (p 520 fF, n 569 fF, a 387 fF, b 377 fF, tail 942 fF), and Magic adds about 5% to each MIM. Removing the wiring capacitance of p and n alone gave 1.996, so the circuit itself needs more margin.

Band recentred after the class-F3 retune
----------------------------------------
With the 3f0 halves retuned, mid-tune ran at 1297.6 MHz in bench tune at tt, 2.4 MHz inside the top of the band. Scaling both coils by 1.088 lowered mid-tune but lowered the top of the band with it, which would miss tuning_high at ff_hot. A bank at 0.75 times its size raised mid-tune and K_I (about -20 MHz/mA). 0.6 pF 3f0 capacitors moved the peak to 1.089 times 3f0 and K_I to -47 MHz/mA. Varactors of vm=17 left a start-up margin of 1.995, and bits of 21.5 and 26 um a margin of 2.011. The kept change is a larger bit 1 (20.5 um), a smaller bit 2 (25 um) with a fifth switch, varactors of vm=13, L1 of 5.5 nH and 3f0 capacitors of 10.6 um, which gives mid-tune at 1259.6 MHz (bench macro at tt) and a margin of 2.071 at ss_cold and -40 C (schematic).

Tank retuned for the drawn core
-------------------------------
On the extraction of the core with the schematic's tank (bank 13.4, 20.5 and 25 um, L1 5.5 nH), the start-up margin at ss_cold and -40 C was 1.869 and the 3f0 peak sat at 1.062 times three times the small-signal f0 at tt (one run each, extracted). The margin follows the total tank capacitance at code 111, to which the wiring adds, so the bank was cut to 0.7 of its area and the coils to 4.75 and 0.76 nH. ff_hot's band then ran from 1174.5 to 1287.8 MHz in short runs at the band edges (extracted), missing 1300 MHz at the top, and coils of 4.8 and 0.73 nH put the peak at 1.055 at ff_hot. Coils of 4.6 and 0.74 nH gave a margin of 2.087 at ss_cold and -40 C (configuration conhat_core, extracted), peak ratios of 1.013 at tt, 0.992 at ss_cold and 1.028 at ff_hot, and band edges of 1196.2 and 1309.7 MHz at ff_hot and 1181.3 MHz at the bottom at ss_cold (short runs at the band edges, extracted).

Benches cut off by the time-out on the extraction
-------------------------------------------------
In the first whole run on the extracted core, every pnoise run stopped at signoff's default time-out of 30 minutes in its injection runs, and every macro run failed because the extracted band (about 1.05 GHz at mid-tune) put 61 CKDIV periods beyond the end of the record. pnoise now has 150 minutes and macro 60, and macro reads CKDIV over 45 periods, which fit the last 100 ns down to 1 GHz.

Final frequency from another mismatch draw
------------------------------------------
In the first CI run on the extracted core (commit 840d9bd), every corner woke within 283.3 to 287.8 ns, but two of the five mismatch samples at tt read 732.7 and 732.3 ns. In those two the frequency at 800 to 900 ns was 0.19 and 0.13% below "final", which was read from bench macro's closed-bypass run (deck macro_final), so the settling was read only after filter_on. The switches' charge on the varactor gates was suspected, but it moves the frequency by about 0.01% (20 fC on 5.5 pF against -17.5 MHz/V a side). The cause was in the bench. Mismatch is drawn instance by instance in netlist order, and the wake-up deck places the CLK50 and EN drivers and the sequencer's four output buffers ahead of the macro, while the final-state deck had none of them, so the two runs simulated two different macros. Hand runs of the operating point at tt sample 1 put vvar at 1.1276 V with no cell ahead of the macro, 1.1240 V with the two drivers and 1.1522 V with all six, as in the wake-up deck. The final-state deck now places every kit cell of the wake-up deck, with its inputs held, in the same order, and both decks give the same operating point to the last digit. Samples 1 to 3 at tt then woke within 284.2 to 284.7 ns with READY 5.54 to 5.95 ns later (signoff sim macro at tt with three samples, extracted core, run build/mm_tt at commit eb55fb9).

Phase-noise estimate misled by wiring capacitance
-------------------------------------------------
In the same run every pnoise breakdown on the extracted core showed no varactor-gate or bias term, and the bias chain's sources were grouped with the bank and the buffer. The extraction's wiring capacitors join vvar to a and b, so the estimate took vvar for a bank node (a switched plate) and landed the bias sources on a in one hop. The estimate now leaves wiring capacitance (cw) out of its net analysis, with a measurement test.

vvar path check eased and restored
----------------------------------
The estimator checks the vvar path as a whole, by a step at vvar against the sum of the per-net gains, and fails the run outside 10%. It read 0.695 at tt on the schematic, and the check was turned into a warning so that the run printed its figures. That eased a check, so it fails the run again. On the extracted core the ratio was 0.63 to 1.27 (CI run of commit ea8e6ae, with the warning).

Tuning gains read at a drifting gate bias
-----------------------------------------
The vvar path check missed for three reasons, found one after another on the extracted core.

- The frequency bends sharply with a varactor gate. Hand runs of single gate steps at tt read -24.1, -21.3, -19.6 and -17.7 MHz/V for steps of -20, 5, 20 and 40 mV, so the slope changes by a fifth in 20 mV. Each net was stepped up by 20 mV and left there, and the gate and its bypass node, which are one node, were stepped in turn, so the side's second reading was taken 20 mV up the curve.
- The path step charged every net to its share, and the gate and its bypass node each carry the capacitance of both, so the gates landed at twice their share. The bank's off-state plates and their bias, joined by 5 kohm, landed at 2.5 times.
- With those fixed (every step taken up and then down, the gain read between the two levels, and the path step in a run of its own), the check read 1.23 at tt and 0.87 at ff_hot (signoff sim pnoise at commit 7e1f533, runs build/pn3, extracted core). The path run steps at the start of its record and the single steps run for 650 ns. Behind their 400 kohm the varactor gates had followed the tank's common-mode shift during start-up to about 90 mV below vvar and crept back by about 5 mV in 100 ns, so the runs read the gates' gain at different bias. A gate step at ff_hot read 17.1 MHz/V at the start of a run and 19.2 MHz/V 470 ns later.

The transients now start with the filter bypasses closed and open them at 60 ns, which puts the gates within 1 to 3 mV of vvar by 100 ns. The path step holds dc at vvar alone and weights the single steps' charges so that each net lands near its share. The check then read 1.000 at ss_cold and 0.998 at ff_hot (runs build/pn4 at commit fac53b4, extracted core). Every phase-noise figure read before this change, including those of the CI run of commit ea8e6ae, was taken with the gates 60 to 90 mV below their steady state.

Search landing on the flat part of the tuning curve
---------------------------------------------------
In the same runs at tt and ss_cold the search chose code 010 and VTUNE 0.26 V, from a line through two transient readings at 0.75 and 0.95 V that it extended by 0.49 V. The tuning curve flattens below about 0.5 V, so the runs ran at 1265.4 and 1266.1 MHz, 1.3% above target, where the gates' gain is about 0.6 MHz/V a side and the path check read 0.79 on a shift of 25 kHz. The search now trusts such a line only up to one swing (0.2 V) past its nearer reading and else tries the next code.

Varactor bypass too weak at mid-rail
------------------------------------
In make crossings (extracted core, commit 017998a) the wake-up read 559.9 ns with ss transistors, low resistors and capacitors, 1.62 V and -40 C. There vvar is 0.925 V, and a waveform showed the varactor gates lagging vvar by 0.1 to 0.2 V for 300 ns while the bypass was closed. With its well on vdd the bypass pfet has 0.7 V of body bias, and the transmission gate measured 37 kohm in an operating-point run at that corner, against 4.4 kohm with the well on vvar. The pfets' wells now sit on vvar, and that corner woke in 283.0 ns with READY 7.2 ns later (make crossings, extracted core, commit 30f3848).

Start-up margin lost to the pair's gate wiring
----------------------------------------------
On the RC extraction of p, n and tail (``make rc``, commit 017998a) the start-up margin at ss_cold and -40 C fell from 2.072 to 1.829. Magic's resistance run put about 4.7 ohm between each port and the pair's gates, against 0.9 ohm to the drains, along the gate bars, because each group of fingers was fed at one bar only and the generator contacts odd fingers at the bottom and even ones at the top. Three layouts were tried on a branch, each with LVS passing and only the known licon.16 item in DRC (start-up at ss_cold, tune at ff_hot on the capacitance-only core):

- Both bars of every group fed, through metal 3 islands cut into the other net's bus and metal 4 straps, and a poly contact on every finger end: 2.6 to 3.0 ohm to the gates, RC margin 1.853 at -40 C, capacitance-only margin 2.055, top of the band 1301.8 MHz at ff_hot.
- The same with long p and n bars on metal 3 to 5 along the rows: 1.9 to 2.1 ohm, RC margin 1.908, capacitance-only margin 2.027, top of the band 1285.7 MHz, which misses 1300.
- The bars closer together: RC margin 1.904, top of the band 1282.1 MHz.

The bars add 40 to 90 fF between p and n, which costs band and capacitance-only margin as fast as the lower resistance gains start-up margin. None of the three reached 2, so the drawn core keeps its first wiring and the miss stands on the pending list. The splice also counts the gate's own resistance twice, because Magic already splits each finger's gate into two halves, which costs about 0.05 of margin (1.904 against 1.955 with the halves cut to a third and the splice's gate resistors left out). Recovering the rest needs a pair with shorter rows, fed from the middle, and the tank capacitance trimmed to pay for its wiring.

The low-threshold pair of the band fix below raised the RC margin to 2.518 at -40 C and 2.983 at 100 C (``signoff sim rc/conhat_rc.toml startup`` at commit a2a182a, run build/rc_startup). That pair was withdrawn (entry Low-threshold pair outside the specification), and on the nfet_01v8 pair with 7 and 4.5 um fingers the RC margin reads 1.799 at -40 C and 2.900 at 100 C (the same command at commit 66f6872, run build/rc_startup), against 2.098 with capacitance only. The miss stands on the pending list again.

Band above 1200 MHz at -40 C with fast transistors
--------------------------------------------------
The sign-off corners pair ff transistors with 100 C only, and the crossing configuration ran ff only at 100 C with high capacitors. Bench tune at the crossings of 1.62 and 1.98 V with -40 and 100 C, with the passives paired as in the sign-off corners, read the lowest frequency at 1222.4 and 1221.3 MHz with ff transistors at -40 C and at 1203.9 and 1203.0 MHz with tt at -40 C, all above 1200 (crossing configuration at commit e8da7ad, run build/x0_tune, extracted core). From -40 to 100 C the running band fell by about 45 MHz at the top and 25 MHz at the bottom, while bench startup's small-signal resonance moved by under 3 MHz, so the drift is large-signal. The top at 100 C over the bottom at -40 C was 1.074 with ff transistors, and the band needs 1.083. A larger bank alone had no room, because the start-up margin at ss, 1.62 V and -40 C follows the capacitance at code 111. Probe runs on edited copies of the extracted netlist read:

- bit 2 at 23.5 um: margin 2.005, bottom at ff, 1.62 V, -40 C 1207.4 MHz;
- varactors at m=16: margin 2.043;
- nfet_01v8_lvt pair nfets at 500 um: margin 3.40, but the top at ff_hot fell to 1298.3 MHz;
- nfet_01v8_lvt at 350 um: margin 3.21, with the whole band 3% higher;
- the same with the bank 1.22 times larger on each side and m=16: margin 2.79, band 1176.1 to 1347.8 MHz at ff_hot, bottom 1193.0 MHz at ff, 1.62 V, -40 C, least overlap 12.8 MHz.

The regular-threshold pair needed about 1.58 V at its balanced point at ss, 1.62 V and -40 C, which left the tail in triode. The fix is the 350 um low-threshold nfet half, whose margin pays for a near-binary bank (13.65, 20 and 28.5 um, with the switches scaled to each bit). The 011-to-100 step had overlapped by about 50 MHz, and bit 2 now spends that on the bottom of the band. The smaller pair moved the running third harmonic off the 3f0 peak, and bench peak at tt read K_I of -17.4 MHz/mA with 10.5 um 3f0 capacitors and -19.5 with 10.6 um. 10 um capacitors brought it to -6.1 (-1.6 at ff_hot) in a probe run on an edited netlist, and to -5.5 (-1.4 at ff_hot) on the drawn core (run build/peak_final). At commit a2a182a bench tune reads every crossing of 1.62 and 1.98 V with -40 and 100 C above 1300 MHz at the top and below 1200 MHz at the bottom, with 1188.5 MHz at ff, 1.62 V and -40 C, and the start-up margin at ss_cold and -40 C is 2.804 (figures in the design notes). The cost is in the phase-noise estimate, which went from -119.52 to -118.00 dBc/Hz at tt, at the stretch row's limit, and from -117.59 to -115.71 dBc/Hz at ff_hot, because the search near 1.25 GHz now lands where the varactors are steep. That fix was withdrawn, because the specification names nfet_01v8 (next entry).

Low-threshold pair outside the specification
--------------------------------------------
The band fix above made the pair's nfet half nfet_01v8_lvt, which the specification does not name: it asks for a complementary nfet_01v8/pfet_01v8 pair, and the core signed off in CI carried no nfet_01v8 in the pair. ``make pair-devices`` now reads the cross-coupled devices of the schematic, the finger-merged netlist and signoff's extraction without simulating them, and fails on any other flavour; on the schematic of commit 38d538a it failed on xmn1 and xmn2.

Back on nfet_01v8 with the bank, 3f0 capacitors and layout of commit e8da7ad, the start-up margin at ss_cold was 2.072 at -40 C and bench tune read the bottom of the band at ff, 1.62 V, -40 C at 1222.4 MHz (runs build/b0_startup and build/b0_tune_ffc, extracted core). An operating point at ss, 1.62 V, -40 C showed the tail 35 mV below vdd carrying 0.71 mA of its 2.1 mA: the nfet's threshold (0.777 V) and the pfet's (0.919 V) add up to more than the supply leaves the pair, which therefore starts in weak inversion (gm/I about 25 /V on the nfet), and its gm follows the current that the supply lets through. Hand dc runs of single devices at that corner showed that the kit's models give 7 um nfet fingers about 33% more current per um near threshold than 5 um ones, and 4.5 um pfet fingers about 5% more (3 um fingers 36% more, 4 um 12%).

With the two probes above (bit 2 at 23.5 um, varactors at m=16) as the first two attempts, the third keeps the structure and changes the finger widths and bit 2. Probe runs on edited copies of the extracted netlist (build/probe, not committed) read the start-up margin at ss_cold and -40 C:

- 7 um nfet fingers alone: 2.239; with 4 um pfet fingers over 1000 um: 2.329; with 3 um pfet fingers: 2.461;
- a tail twice as wide, with its diode, on top of 7 and 3 um fingers: 2.640 (2.207 on the 5 um fingers), which would also take the tail's filter capacitors and rows with it;
- 7 and 4 um fingers with bit 2 at 23.5, 25 and 26.5 um: 2.252, 2.206 and 2.158, with the bottom at ff, 1.62 V, -40 C at 1209.5, 1200.3 and 1191.1 MHz.

A pfet row of 4 um fingers over 1000 um runs over the tail spines at the ends of the rows, and LVS then shorted p and n to the tail; 220 fingers of 4 um (880 um) fit, but on a drawn core with the tail spines 2.5 um further out read a margin of 2.087 with the bottom at 1201.9 MHz, because the smaller pfet half lost more margin than its capacitance gained band. 220 fingers of 4.5 um (990 um) fit the rows. With them, 504 um of 7 um nfet fingers and bit 2 at 26.5 um, the drawn core read a margin of 2.098 at -40 C and the bottom at 1188.8 MHz at ff, 1.62 V, -40 C (commit 55057da, signoff sim in a copy of the tree). The 7 um drain straps on metal 2 then came out over 3 um wide with 0.26 um to the source strap, against the 0.28 um that wide metal 2 needs, and the strap gap was widened for such fingers (commit 66f6872). In the whole signoff run of commit 66f6872 (extracted core) the start-up margin at ss_cold is 2.098 at -40 C and 3.287 at 100 C, and the phase-noise estimate reads -121.19, -125.31 and -117.27 dBc/Hz at tt, ss_cold and ff_hot, against -118.00, -121.14 and -115.71 with the low-threshold pair, because the search near 1.25 GHz now lands above the steepest part of the varactor curve at tt and ss_cold. make crossings reads every crossing with paired passives within the band (design notes, section Crossings). On the RC extraction the margin misses again (entry Start-up margin lost to the pair's gate wiring).

Supply pushing read before the frequency settled
------------------------------------------------
Bench push read its 100 cycles as soon as the amplitude stayed within 1% of its final value, about 10 to 90 ns into each run. vvar, and the varactor gates with it, keep rising for about 200 ns after the tank starts, faster at the higher supply, so the read came out low: 17.82 MHz/V at ss_cold in the whole signoff run of commit 66f6872. The bench now runs 400 ns, reads the 100 cycles from 300 ns and prints their drift against the 100 cycles from 200 ns. On the circuit of commit 45deab8 it then read 25.81 MHz/V with ss transistors and high passives at 1.62 V and 100 C, over the limit, and 23.27 MHz/V at ss_cold (probe run build/probe/base/pushall over the sign-off corners and the crossings, extracted core).

A dc sweep of the bias block alone with ss transistors at 1.62 V showed vvar moving 0.30 V/V with vdd at -40 C and 0.26 V/V at 100 C. The 130 um nfet mirror under the pfet diode had 0.32 V across it at -40 C, vdd less the diode's 1.29 V, against a saturation voltage of 0.25 V, so its current, and vvar and the tail with it, moved 26%/V with vdd. The pfet copy that feeds vvar has 0.31 V across it at 100 C against 0.20 V. The frequency follows vvar at about 64 MHz/V near VTUNE 0.8 V, so vvar carried about two thirds of the pushing at 100 C.

The attempts, on copies of the circuits with the extracted core (build/probe, not committed):

1. The mirror at 520 um and L = 4 um, with a 20 um reference: at most 21.17 MHz/V over the sign-off corners and crossings. Its gate, four times larger, recovers slowly from the charge that the mirror's channel returns to it when its drain is released at wake-up, and bench macro read the wake-up frequency at 340.8, 302.5 and 363.7 ns at tt, ss_cold and ff_hot.
2. The same at 540 um, which holds the mirror's current at ss_cold: 26.31 MHz/V at ss, 1.62 V and 100 C, because the 3% more current there raised vvar by 31 mV and took the pfet copy nearer its saturation voltage.
3. W/L = 130 at L = 2 um: 24.16 MHz/V at ss, 1.62 V and 100 C, wake-up 284.5, 288.0 and 282.9 ns.
4. W/L = 130 at L = 3 um (390 um, reference 15 um): 22.28 and 16.52 MHz/V at ss, 1.62 V, 100 C and at ss_cold, wake-up 285.7, 287.5 and 284.0 ns. This is the fix (commit 5a1a23d).

In the whole signoff run of commit 5a1a23d (extracted core) bench push reads 10.46, 16.52 and 9.82 MHz/V at tt, ss_cold and ff_hot, and make crossings at the same commit reads at most 22.25 MHz/V, with ss transistors at 1.62 V and 100 C (run build/crossings/push). The pfet copy's own headroom at 1.62 V and 100 C is what remains: vvar still moves about 0.2 V/V with vdd there. The fix has a cost in the phase-noise estimate: the mirror's gm doubles, the bias group rises by 2.5 dB at tt, and the total reads -120.22, -124.35 and -115.72 dBc/Hz at tt, ss_cold and ff_hot against -121.19, -125.31 and -117.27 before. The listed misses hold: the RC start-up margin at ss_cold and -40 C reads 1.799 as before (2.919 at 100 C against 2.900), and the bottom of the band with ss transistors and low passives at -40 C 1201.5 MHz as before (runs build/rc_startup and build/crossings/tune).

Final-state frequency read low at 10 ps steps
---------------------------------------------
In the whole signoff run of commit a2a182a, two of the five mismatch samples at tt missed wakeup_mismatch (318.8 and 490.0 ns) and main_mismatch. From buf_en to filter_on their CKOUT ran about 0.073% above the final-state frequency, and so did the nominal runs at tt and ss_cold, which left only about 0.03% of the 0.1% window for the spread of the 4-cycle windows. The final-state deck of that run read 1282.24 MHz at tt with 10 ps steps, 1283.37 MHz with 5 ps and 1283.43 MHz with 2.5 ps (hand runs of the run's own deck), so the reference was 0.09% low from the time step alone. The wake-up deck was less so, because its clock edges force shorter steps. Both decks now step at 5 ps at most.

Slips found in the benches and the layout
-----------------------------------------
- In bench peak, ``let peak_found = f3_ac > 0`` redirected the output to a file named 0, so peak_found printed the frequency. It now compares with ``gt``.
- The plain LC netlist defines the coil twice, and ngspice stopped with "3 formal but 2 actual params" on the coil's .param. The coil's series resistance is now written inline.
- The varactor bypass MIMs were first placed under the vss links, which shorted sa and sb to vss in LVS. They were moved.
- With the 0.7 bank, two via3s of a 3f0 riser sat 0.02 um apart (via3.2). A riser within 1 um of a capacitor pin of its own net now lands on that pin.
- Debug runs of ngspice outside signoff lacked its start-up file (ngbehavior=hsa), so they read a start-up margin of 2.35 against 2.088 and a wake-up frequency error of the wrong sign. Debug runs now set SPICE_USERINIT_DIR to a signoff run's spice folder.
- The model bench's vvar step lowered the core's vvar while the model's table took it as a rise, so the vvar gain came out with the wrong sign (+80 against -93 MHz/V from bench pnoise at tt). The step is now entered as negative.
- The model bench's linear solve divided integers as integers, so a test system written with whole numbers came out wrong; the bench's own Jacobians are real and were not affected. Every entry is now taken as a double.
- make crossings stopped at the first bench with a missed row, so push and macro did not run. Every bench now runs and a miss fails the target at the end, and each bench writes to its own folder instead of emptying the one before.
- With the low-threshold pair the tank reached its amplitude at ss_cold within bench push's first 5 ns window, so no window lay outside 1% and the read started at 0 ns, over the start-up cycles. The whole run of commit a2a182a read 1004.6 MHz/V there. The read now starts at 10 ns at the earliest, and the same corner reads 15.85 MHz/V (run build/push_fix). The model bench takes its transistor frequency from the same deck.
- The rule for model/typical/conhat_vco_params.svh did not name the noise table or the extracted core, so make called it up to date after both had changed and had to be forced. Both are now prerequisites.
- The tune plot's frequency axis stopped at 1150 and 1400 MHz and cut off the wider band's top and bottom codes. It now spans 1100 to 1450 MHz.
- The rules for the model parameters and the plot runs named the extracted core but not circuits/, so a change to the bias block alone would have left them up to date. They now name every schematic block.

Model
-----

Model frequency 0.96% low with a pure sine drive
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first cut of bench model drove the core's ports with the fundamental alone. At tt it read 1260.2 MHz against 1272.5 MHz on transistors (0.96%, run build/model_tt_v1, extracted core), an amplitude of 1.029 V against 0.945 V, and K_I of -44.7 MHz/mA against the -6.3 MHz/mA that bench pnoise steps on transistors. A 7% third harmonic on p-n changed the pair's fundamental current by up to 2% with its phase. The class-F3 tank holds a third harmonic by design, and its current through the 3f0 peak is what cuts K_I, so a sine drive misses both the frequency and K_I. The block runs now drive the third harmonic that the coils return for the core's own 3f0 current, found by harmonic balance at 3f0.

Newton steps of the third-harmonic balance diverged
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first balance took its Jacobian from the element admittances at the fundamental, scaled to 3f0. The 3f0 voltage then grew to 0.3 V within five steps. The switching pair mixes a 3f0 voltage with its own harmonics, so its 3f0 current is neither the large-signal admittance nor a complex-linear function of the voltage. The Jacobian is now a real 4 x 4 matrix from four runs, each moving one part of the two 3f0 voltages by 20 mV, and is updated after each step (Broyden). The balance settles in two to five steps.

Model run stalled with an unreset sequencer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The model bench's Icarus run took over ten minutes where it should take half a minute. A second model instance, used for the pushing figure, had EN tied low from time zero. With no falling edge of EN its sequencer was never reset, pd stayed unknown, and the model solved its network at every time step. This is the power-up rule of the macro's port table in miniature: EN must be low for a CLK50 cycle after VDD is valid. The pushing figure now comes from a task that solves the network at the stepped supply, and the second instance is gone.

Model phase walk lost to the time grain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first model read its phase walk back at -307 dBc/Hz against the -119.5 dBc/Hz it was given. A period's white jitter is about 20 fs, and Icarus, at a time precision of 1 ps, rounded every half period and so the walk away. The model now keeps each edge as a real time, schedules it from there at 1 fs precision, and the reading uses those real edge times.

A count one or two edges short passes main_corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A planted fault that shortened the wake-up count from 14 to 13 gated CLK50 edges left macro.ready_margin_ns at 4.50 ns at ss_cold, and a count of 12 at 4.15 ns (signoff sim on patched copies, extracted core). The tank frequency settles within 0.1% about 170 ns after EN, and the last step before READY is the buffer's own load, which moves the frequency by about 0.07% when buf_en rises. CKOUT runs only after buf_en, so READY, one cycle after buf_en, follows a shorter count and the margin stays. This is margin in the count, not a fault of the row. The planted fault halves the count to 7, which the row catches at every corner (-65.2 ns at ss_cold and -90.1 ns at ff_hot in the same runs).

Design notes
============

This is the second revision of Conhat. The core is drawn in Magic and every bench of the macro simulates its extraction (capacitance only). Figures in this page name the run that made them and say whether they come from the schematic or the extracted core. The whole-run figures are in the README's results table.

Tank
----
L1 is 4.6 nH and each 3f0 half is 0.74 nH (Q = 8 at 1.25 GHz for every coil) with 0.9 pF of cap_mim_m3_1 across it. A fixed 0.4 pF across a-b completes the 3f0 network. Each half resonates above 3f0 and is inductive there, where it cancels the pair's capacitance across p-n, so |Z(p-n)| has a real peak near 3f0. On the extracted core the peak sits at 1.013, 0.992 and 1.028 times three times the small-signal f0 at tt, ss_cold and ff_hot (the AC part of bench peak, from bench peak at tt and from a copy of that part alone at ss_cold and ff_hot, extracted). The coils were cut from 5.5 and 0.8 nH, and the bank to 0.7 of its area, because the drawn wiring adds about 4.9 pF to the tank nets (failure log).

The third harmonic at the running frequency then sees a nearly real impedance. A reactive third harmonic moves the frequency with the harmonic current, which is why the first cut's frequency moved -73 MHz/mA with the tail current. With the peak in place, on the schematic tank before the retune for the drawn core, K_I was +1.9, -3.3 and -28.6 MHz/mA at tt, ss_cold and ff_hot (bench peak, schematic). Bench pnoise prints K_I from its own tail-current step at every corner (ki_step_mhz_per_ma). The pair's width and the tail current are those of the first cut, since the start-up margin at ss_cold fixes the pair's width for a given port resistance (finding S10).

Pair and tail
-------------
The pair is 500 um of nfet_01v8 and 1000 um of pfet_01v8 at L = 0.15 um in fingers of 5 um, contacted at both ends, with the pfet wells on the tail. Tying the wells to vdd raised K_I to -91.8 MHz/mA (failure log). The tail is two 850 um pfets at L = 1 um carrying 2.1 mA.

Tuning
------
Each varactor side is six kit varactors of ``w=5 l=0.5`` with ``m=13``, with the wells on VTUNE and the gates coupled through 2.5 pF. The kit's own multiplier vm would scale their mismatch correctly, but signoff's LVS does not count it, and 78 single instances a side simulate about ten times slower, so m is used and the mismatch samples overstate the varactors' mismatch by the square root of 13. The bank has 1-2.3-3.5 pairs of cap_mim_m3_1 (11.2, 17.15 and 20.9 um) with centre nfet switches. An off bit's nodes are biased at vvar through 5 kohm, an on bit's at vss.

Bias and filters
----------------
IREF feeds an nfet diode at L = 4 um, copied 26 times into a 520 uA pfet diode (vbpr). vvar is a copy of 1.6 mA into 725 ohm. The low source resistance is needed at wake-up, because vvar falls to 0 V in power-down and must recharge the varactor gates and the bank's off-state nodes before READY (failure log).

The tail gate is filtered by 2.8 Mohm of res_high_po and 30 pF (nine 30 um MIMs and the tail's own gate), a 2 kHz corner with R C^2 near 2.5e-15 ohm F^2, which puts the resistor's own noise on the gate 20 dB below the first cut's 1 kohm. Each varactor gate is filtered by 400 kohm against its 4 pF. A transmission gate bypasses each filter from power-down until the sequencer's filter_on output rises ten CLK50 cycles after READY, so the diode slews the 30 pF directly and vvar charges the gates through 2 kohm. The varactor gates' switches drive a 16 um MIM that feeds the gate through 2 kohm, because a switch on the gate itself would see its swing of about 1 V and rectify it. Nothing leaks into the tail gate but switch junctions. Bench bypass reads the operating points with the bypasses open and closed and turns the shift of the supply current into frequency with its own K_I: 13.6 ppm at ff_hot (schematic, before the band was recentred), against the plan's 200 ppm.

Wake-up
-------
The sequencer counts 14 gated CLK50 edges from EN to buf_en (about 266 ns) and raises READY one cycle later (about 284 ns), then filter_on ten cycles after READY. Bench macro raises EN 0.3 ns after a CLK50 falling edge. The and2 that gates CLK50 with the raw EN passes the next rising edge, and the synchroniser's first flop takes that edge as its first count, so EN just after a falling edge waits half a period for its first edge. EN just after a rising edge was captured at once in a kit-cell run at tt (the first flop's output 0.46 ns after EN), because the and2's output then rises with EN while CLK50 is high. The latest capture is therefore EN just after a falling edge (finding S12). "Final" is read from a run of its own with the bypasses held closed (deck macro_final), and the frequency at the end of the wake-up run is read at least 300 ns after filter_on. In the first CI run on the extracted core (commit 840d9bd) the frequency at CKOUT settled within 0.1% of final 283.3, 286.1 and 284.5 ns after EN at ff_hot, ss_cold and tt, and READY followed 6.9, 4.2 and 5.7 ns later. Two of the five mismatch samples at tt left the 0.1% band when the bypasses opened (failure log and pending list).

Phase noise
-----------
Bench pnoise searches the code and VTUNE nearest 1.25 GHz at each corner and sample, measures the ISF at p, n, a, b (16 phases) and the tail (32 phases) from charge injections run one after another, and takes each tuning net's gain from a step on that net alone. The breakdown is printed by path: the tail current, vvar with the varactor gates, and the rest.

On the schematic, before the band was recentred, it read -117.74 dBc/Hz at tt, -118.67 at ss_cold and -114.22 at ff_hot (one run at each corner). At tt the paths were -124.6 (tail current), -122.5 (vvar) and -121.1 dBc/Hz (the rest). The plain LC variant (make plain-lc, the 3f0 coils shorted and L1 at 5.91 nH) read -118.82 dBc/Hz at tt at 1211.3 MHz with Gamma_rms 0.171 at p. The class-F3 tank's run at 1246.6 MHz read Gamma_rms 0.200 at p. The two runs are not at the same frequency or on the same bank, so they do not yet show a gain from the technique in Gamma_rms.

On the extracted core with the retuned tank (signoff sim at commit ead38de, one run at each corner) it read -123.1 dBc/Hz at tt (1235.4 MHz, code 101) and -116.6 at ff_hot (1248.8 MHz). At tt the paths were -130.7 (tail current), -130.6 (vvar) and -125.0 dBc/Hz (the rest), at ff_hot -121.4, -127.8 and -118.8, where K_I from the estimator's step is -37.6 MHz/mA against -9.9 at tt. These runs were made while the estimator's vvar-path check only warned; it read 0.63 to 1.27 against its 10% tolerance, fails the run again, and the phase-noise rows are pending until it holds. The search stopped 1.2% short of 1.25 GHz at tt, at the nearest setting its three transients found. The whole-run figures at every corner and sample are in the README.

On the schematic with K_I near -7 MHz/mA at tt, the tail's ISF gave a K_I of -4.8 MHz/mA against -7.2 from the estimator's own step, outside the 3% that finding S14 asks for, because the tail's injections were close to the null run's floor. On the extracted core the two agreed within 1.3% at tt and 3.3% at ss_cold, and differed by 6.7% at ff_hot and 21.6% in one mismatch sample (first CI run). The tail path stays 4.8 dB or more below the total.

Layout
------
layout/conhat_core.tcl draws conhat_core in Magic from the kit's device generators, with every size in one table at its top. The pair is interdigitated in a common centroid with dummies, in fingers of 5 um contacted at both ends. The tail sits in its own guard ring, the varactors and the bank are mirrored about the tank's centre line, and the wiring that carries the tank current is wide. Every port is labelled on metal in the top cell, and the inner nets that the benches probe carry their schematic names. signoff extracts the capacitance, and layout/merge_fingers.tcl merges each transistor's fingers into one kit device with nf and groups the varactor fingers 13 at a time, as the schematic writes them, which keeps the benches' run time near the schematic's.

Magic's full sky130 deck flags the well taps of every cap_var_lvt finger (licon.16), which the kit's own varactor also shows after a GDS round trip. The kit's KLayout deck reports no item on the same GDS (make drc-klayout, run in CI), and the item stands on the pending list with a 'tool:' reason.

Benches without rows
--------------------
Benches peak, bypass and admittance print design data (the 3f0 peak, the filter's leakage shift, K_I and each block's capacitance against amplitude) that no row of the specification judges, so signoff does not run them in a whole run; `make peak`, `make bypass` and `make admittance` run them at tt. Bench admittance has not been run on the current circuit, and bench bypass last ran before the tank was retuned for the drawn core.

Design notes
============

This is the second revision of Conhat. The core is drawn in Magic and every bench of the macro simulates its extraction (capacitance only). Figures in this page name the run that made them and say whether they come from the schematic or the extracted core. The whole-run figures are in the README's results table.

Tank
----
L1 is 4.6 nH and each 3f0 half is 0.74 nH (Q = 8 at 1.25 GHz for every coil) with 0.8 pF of cap_mim_m3_1 across it. A fixed 0.4 pF across a-b completes the 3f0 network. Each half resonates above 3f0 and is inductive there, where it cancels the pair's capacitance across p-n, so the magnitude of Z(p-n) has a real peak near 3f0. On the extracted core the peak sits at 1.011, 0.991 and 1.027 times three times the small-signal f0 at tt, ss_cold and ff_hot (bench peak, signoff sim at commit 55057da, run build/peak_rvt, extracted). The coils were cut from 5.5 and 0.8 nH because the drawn wiring adds about 4.9 pF to the tank nets (failure log).

The third harmonic at the running frequency then sees a nearly real impedance. A reactive third harmonic moves the frequency with the harmonic current, which is why the first cut's frequency moved -73 MHz/mA with the tail current. In the same peak runs K_I is -5.4, -2.8 and -24.2 MHz/mA at tt, ss_cold and ff_hot, at code 011 and VTUNE 0.8 V. The size of the 3f0 capacitors (10.6 um sides) sets where the running third harmonic meets the peak; at ff_hot the running third harmonic lies 2.8% above it. Bench pnoise prints K_I from its own tail-current step at every corner (ki_step_mhz_per_ma). The tail current is that of the first cut.

Pair and tail
-------------
The pair is 504 um of nfet_01v8 in fingers of 7 um and 990 um of pfet_01v8 in fingers of 4.5 um, both at L = 0.15 um and contacted at both ends, with the pfet wells on the tail. At ss, 1.62 V and -40 C the two thresholds (0.777 V for the nfet and 0.919 V for the pfet in an operating point of the earlier 5 um fingers) add up to more than the supply leaves the pair, so the pair starts in weak inversion, its current is set by the voltage it gets, and its gm follows that current: the tail then sits 35 mV below vdd carrying 0.71 mA of its 2.1 mA. In the kit's models, at that corner and the same gate voltage, 7 um nfet fingers carry about a third more current per um than 5 um ones and 4.5 um pfet fingers about 5% more, so the finger widths raise the start-up margin at no cost in capacitance, though the longer nfet fingers add gate resistance (section Layout), and the margin pays for the larger bit 2 that the band needs at -40 C with fast transistors (failure log). 4 um pfet fingers carry more still, but over 1000 um their row is wider than the tail rows, whose spines run beside it. The start-up margin at ss_cold is 2.099 at -40 C and 3.309 at 100 C (the whole signoff run of commit 5a1a23d). Tying the wells to vdd raised K_I to -91.8 MHz/mA (failure log). The tail is two 850 um pfets at L = 1 um carrying 2.1 mA.

Tuning
------
Each varactor side is six kit varactors of ``w=5 l=0.5`` with ``m=13``, with the wells on VTUNE and the gates coupled through 2.5 pF. The kit's own multiplier vm would scale their mismatch correctly, but signoff's LVS does not count it, and 78 single instances a side simulate about ten times slower, so m is used and the mismatch samples overstate the varactors' mismatch by the square root of 13. The bank has 1-2.3-5.6 pairs of cap_mim_m3_1 (11.2, 17.15 and 26.5 um) with centre nfet switches of 40, 80 and 200 um. Bit 2 exceeds bits 0 and 1 together by about 1.7 times bit 0, a step that the fine range of codes 011 and 100 still covers, so that code 111 reaches below 1200 MHz at -40 C with fast transistors; code 111 is also the start-up's worst case at ss_cold, which bounds bit 2 from above. An off bit's nodes are biased at vvar through 5 kohm, an on bit's at vss.

Bias and filters
----------------
IREF feeds an nfet diode at L = 3 um, copied 26 times into a 520 uA pfet diode (vbpr). The copy is 390 um wide (W/L = 130), so that at ss, 1.62 V and -40 C, where the pfet diode leaves it 0.32 V, it stays 0.19 V above its saturation voltage and its current moves about 11%/V with vdd. vvar is a copy of 1.6 mA into 725 ohm. With ss transistors at 1.62 V and 100 C that pfet copy has 0.32 V across it, about 0.1 V above its saturation voltage, so vvar moves about 0.2 V/V with vdd there, which is most of the pushing at that corner. The low source resistance is needed at wake-up, because vvar falls to 0 V in power-down and must recharge the varactor gates and the bank's off-state nodes before READY (failure log).

The tail gate is filtered by 2.8 Mohm of res_high_po and 30 pF (nine 30 um MIMs and the tail's own gate), a 2 kHz corner with R C^2 near 2.5e-15 ohm F^2, which puts the resistor's own noise on the gate 20 dB below the first cut's 1 kohm. Each varactor gate is filtered by 400 kohm against its 4 pF. A transmission gate bypasses each filter from power-down until the sequencer's filter_on output rises ten CLK50 cycles after READY, so the diode slews the 30 pF directly and vvar charges the gates through 2 kohm. The varactor gates' switches drive a 16 um MIM that feeds the gate through 2 kohm, because a switch on the gate itself would see its swing of about 1 V and rectify it. Their pfets sit in wells on vvar, since vvar falls to 0.93 V at ss with low resistors, where a well on vdd left the switch at 37 kohm (failure log). Nothing leaks into the tail gate but switch junctions. Bench bypass reads the operating points with the bypasses open and closed and turns the shift of the supply current into frequency with its own K_I: 13.6 ppm at ff_hot (schematic, before the band was recentred), against the plan's 200 ppm.

Wake-up
-------
The sequencer counts 14 gated CLK50 edges from EN to buf_en and raises READY one cycle later, then filter_on ten cycles after READY. Bench macro raises EN 0.3 ns after a CLK50 falling edge, which puts buf_en at 270.2 ns and READY at 290.2 to 290.3 ns (extracted core, bench macro in the whole signoff run of commit 5a1a23d). The and2 that gates CLK50 with the raw EN passes the next rising edge, and the synchroniser's first flop takes that edge as its first count, so EN just after a falling edge waits half a period for its first edge. EN just after a rising edge was captured at once in a kit-cell run at tt (the first flop's output 0.46 ns after EN), because the and2's output then rises with EN while CLK50 is high. The latest capture is therefore EN just after a falling edge (finding S12). "Final" is read from a run of its own with the bypasses held closed (deck macro_final), and the frequency at the end of the wake-up run is read at least 300 ns after filter_on. Both decks step at 5 ps at most, because at 10 ps the final-state run read 0.09% low at tt (failure log). The final-state deck places every kit cell of the wake-up deck in the same order, because mismatch is drawn instance by instance in netlist order, and a deck without the clock, enable and sequencer drivers simulated another macro (failure log). The figures at every corner and sample are in the README.

Phase noise
-----------
Bench pnoise searches the code and VTUNE nearest 1.25 GHz at each corner and sample, measures the ISF at p, n, a, b (16 phases) and the tail (32 phases) from charge injections run one after another, and takes each tuning net's gain from a step up and then down on that net alone, read between the two levels. The vvar path is then stepped as a whole in a run of its own and must agree with the sum of its parts within 10%. Every transient starts with the filter bypasses closed and opens them at 60 ns, so the varactor gates start at vvar, as they are in the running macro. The breakdown is printed by path: the tail current, vvar with the varactor gates, and the rest.

In the whole signoff run of the macro at commit 5a1a23d (extracted core) the estimate read:

.. list-table::
   :header-rows: 1

   * - Run
     - f0 (MHz)
     - Code, VTUNE (V)
     - Total (dBc/Hz)
     - Tail current
     - vvar and gates
     - Rest
     - K_I, step (MHz/mA)
     - K_I, Gamma_dc (MHz/mA)
   * - tt
     - 1250.0
     - 4, 1.026
     - -120.22
     - -130.37
     - -123.00
     - -124.47
     - -10.37
     - -10.13
   * - ss_cold
     - 1248.2
     - 4, 1.147
     - -124.35
     - -135.48
     - -127.29
     - -128.16
     - -4.81
     - -4.80
   * - ff_hot
     - 1255.9
     - 3, 0.810
     - -115.72
     - -122.42
     - -120.17
     - -119.40
     - -35.13
     - -34.32
   * - tt, sample 1
     - 1250.0
     - 4, 1.009
     - -120.19
     - -130.47
     - -122.95
     - -124.43
     - -10.22
     - -10.31
   * - tt, sample 2
     - 1250.0
     - 4, 1.024
     - -120.12
     - -130.34
     - -122.85
     - -124.43
     - -10.36
     - -10.59
   * - tt, sample 3
     - 1250.0
     - 4, 1.034
     - -120.62
     - -130.30
     - -123.63
     - -124.69
     - -11.54
     - -11.34

The path columns are in dBc/Hz. The vvar path check read 0.9964 to 1.0069. The worst corner, ff_hot, is 3.7 dB inside the limit, and tt meets the stretch row at -120.22 dBc/Hz, 2.2 dB inside. At tt the search lands on code 100 near VTUNE 1.03 V, above the varactors' steepest part, and the vvar path (-123.00 dBc/Hz, led by the bias reference) carries a little more noise than the rest (mostly the pair, the coils and the tail devices' own noise at the tank). The bias mirror of W/L = 130 that holds the pushing (failure log) has twice the gm of the earlier 130 um at L = 4 um, and the bias group is 2.5 dB higher at tt than at commit 66f6872, which costs 0.97 dB of the total at tt and 1.55 dB at ff_hot. At ff_hot the search lands on code 011 at 0.81 V and at 1255.9 MHz, 0.5% above 1.25 GHz, and every path is larger: there the running third harmonic lies 2.8% above the 3f0 peak (bench peak in section Tank), so K_I is -35.1 MHz/mA and the tail current path reaches -122.42 dBc/Hz. The two K_I figures agree within 3% at every corner and sample (finding S14).

The plain LC variant (``make plain-lc``, the 3f0 coils shorted, L1 at 5.08 nH to keep the small-signal resonance, extracted core, commit 461bbd3) read -120.23 dBc/Hz at tt at 1247.5 MHz, with Gamma_rms 0.189 at p, K_I of -25.4 MHz/mA and paths of -127.6 (tail current), -122.4 (vvar) and -127.0 dBc/Hz (the rest). The class-F3 tank's run at tt in the CI run of the same commit, with the pair of 5 um fingers, read Gamma_rms 0.183 at p and K_I of -6.3 MHz/mA. The 3f0 network thus cuts K_I by a factor of four and Gamma_rms by 3%, but the rest is 3.1 dB worse, because the two 3f0 coils add their loss to the tank and the plain tank swings 17% more charge at p. On the whole the class-F3 tank was 0.7 dB worse than the plain LC tank at tt in this estimate. The comparison has not been run on the present pair.

Crossings
---------
``make crossings`` runs benches startup, tune, push and macro on the extracted core at corners that the sign-off corners leave out (configuration crossings/conhat_crossings.toml, outside signoff/, so CI does not run it). These are every crossing of 1.62 and 1.98 V with -40 and 100 C for tt, ss and ff transistors, with the passives paired as the sign-off corners pair them (ss with resistors and capacitors high, ff with low), and two corners with the passives crossed. ss, 1.62 V, -40 C and ff, 1.98 V, 100 C are the sign-off corners ss_cold and ff_hot, whose figures are in the README. The table gives benches startup, tune and push from ``make crossings`` at commit 5a1a23d (runs build/crossings/startup, build/crossings/tune and build/crossings/push), extracted core. Bench macro has not been run at the crossings on this pair.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest frequency (MHz, at most 1200)
     - Highest frequency (MHz, at least 1300)
     - Least overlap (MHz, at least 0)
     - Start-up margin (at least 2)
     - Pushing (MHz/V, at most 25)
   * - tt, 1.62 V, -40 C
     - 1167.4
     - 1365.8
     - 11.1
     - 3.408
     - 11.84
   * - tt, 1.98 V, -40 C
     - 1166.1
     - 1361.4
     - 11.1
     - 4.717
     - 8.45
   * - tt, 1.62 V, 100 C
     - 1149.6
     - 1318.4
     - 11.5
     - 3.431
     - 15.75
   * - tt, 1.98 V, 100 C
     - 1149.7
     - 1314.5
     - 11.3
     - 3.549
     - 10.42
   * - ss, 1.98 V, -40 C
     - 1143.4
     - 1366.9
     - 5.5
     - 4.604
     - 10.86
   * - ss, 1.62 V, 100 C
     - 1128.3
     - 1329.2
     - 6.6
     - 3.309
     - 22.25
   * - ss, 1.98 V, 100 C
     - 1128.1
     - 1325.2
     - 4.8
     - 3.452
     - 10.87
   * - ff, 1.62 V, -40 C
     - 1189.2
     - 1367.7
     - 16.8
     - 4.629
     - 18.49
   * - ff, 1.98 V, -40 C
     - 1187.4
     - 1362.2
     - 16.0
     - 5.037
     - 12.47
   * - ff, 1.62 V, 100 C
     - 1170.1
     - 1316.8
     - 12.8
     - 3.408
     - 13.98
   * - ss, res and cap low, 1.62 V, -40 C
     - 1201.5
     - 1382.9
     - 9.1
     - 2.340
     - 17.21
   * - ff, res and cap high, 1.62 V, 100 C
     - 1118.2
     - 1307.1
     - 5.7
     - 3.002
     - 10.07

Every crossing with paired passives covers 1200 to 1300 MHz with adjacent codes overlapping. The bottom of the band sits highest with ff transistors at -40 C, 10.8 MHz inside the limit at 1.62 V, and the top lowest with tt transistors at 1.98 V and 100 C, 14.5 MHz inside. Bench tune steps at 10 ps, which reads about 0.09% low against 5 ps (the final-state deck at tt, failure log), about 1.1 MHz at the bottom of the band. The band misses 1200 MHz only with ss transistors and low resistors and capacitors at -40 C (1201.5 MHz), where the MIM corner raises the whole band, and that miss stands on the pending list. The least overlap, 4.8 MHz, is between codes 011 and 100 with ss transistors at 1.98 V and 100 C. Bench push reads the frequency over 100 cycles from 300 ns of a 400 ns run, once vvar has settled, and pushing meets its limit at every crossing, with the least margin with ss transistors at 1.62 V and 100 C (22.25 MHz/V).

Layout
------
layout/conhat_core.tcl draws conhat_core in Magic from the kit's device generators, with every size in one table at its top. The pair is interdigitated in a common centroid with dummies, in fingers of 7 um (nfet) and 4.5 um (pfet) contacted at both ends. The tail sits in its own guard ring, the varactors and the bank are mirrored about the tank's centre line, and the wiring that carries the tank current is wide. Every port is labelled on metal in the top cell, and the inner nets that the benches probe carry their schematic names. signoff extracts the capacitance, and layout/merge_fingers.tcl merges each transistor's fingers into one kit device with nf and groups the varactor fingers 13 at a time, as the schematic writes them, which keeps the benches' run time near the schematic's.

The models carry no gate resistance and signoff extracts capacitance only, so ``make rc`` builds an RC netlist of the pair (finding S13). Magic's resistance extraction of the whole core stops with a crash, so rc/extract.tcl extracts resistance on p, n and tail alone from the same GDS, and rc/splice.py puts those nets, with the devices on them, into the capacitance-only netlist, adds the poly under each finger (contacted at both ends) and joins like fingers within 25 um of one row so that it simulates in time. Removing every resistor from the spliced netlist gives the capacitance-only start-up figure exactly. Start-up at ss_cold reads (capacitance only from the whole signoff run of commit 5a1a23d, RC from ``signoff sim rc/conhat_rc.toml startup`` at commit 5a1a23d, run build/rc_startup):

.. list-table::
   :header-rows: 1

   * - Figure
     - Capacitance only
     - RC on p, n and tail
   * - Start-up margin, ss_cold, -40 C
     - 2.099
     - 1.799
   * - Start-up margin, ss_cold, 100 C
     - 3.309
     - 2.919

The RC margin at -40 C misses 2 and stands on the pending list. On the earlier pair of 5 um fingers (commit 017998a) the resistance from each port to the pair's gates was about 4.7 ohm, against 0.9 ohm to the drains and 1.2 ohm for the tail, nearly all of it along the gate bars in the pair rows. It lowered the small-signal resonance by about 3.5% and the start-up margin at ss_cold and -40 C from 2.072 to 1.829, and the phase noise at tt read -117.55 dBc/Hz on the RC netlist against -123.15 on the capacitance-only core, with the estimator of that commit (failure log). The RC phase-noise run has not been repeated on the present pair. In the CI run of commit 461bbd3 one pnoise run on the capacitance-only core took 2551 s at tt and one macro run 555 s at ss_cold, on a machine shared with other runs.

Magic's full sky130 deck flags the well taps of every cap_var_lvt finger (licon.16), which the kit's own varactor also shows after a GDS round trip. The kit's KLayout deck reports no item on the same GDS (make drc-klayout, run in CI), and the item stands on the pending list with a 'tool:' reason.

Model
-----
model/conhat_vco.sv is a real-number SystemVerilog model of the VCO. It instantiates the sequencer's RTL (rtl/conhat_seq.sv) and models the analog part by its equations. The p-n port of the tank network is

    Y(w, A) = Y_pn(A) + 1 / (2 Z_half + Z_ab),  Z_half = 1 / (Y_c + 1 / (R3 + j w L3)),  Z_ab = 1 / (Y_ab(A_ab) + 1 / (R1 + j w L1)),

where Y_pn is the core's p-n port with the buffer on it, Y_c the 3f0 capacitors and wiring between p and a (and b and n), Y_ab the varactors, bank and wiring across a-b, and R1, R3 the coils' series resistance for a Q of 8 at 1.25 GHz. The a-b amplitude A_ab is A times the magnitude of Z_ab / Z_chain. The running frequency is the first rising zero of Im(Y) above 0.9 GHz, and the running amplitude the one at which Re(Y) at that frequency crosses zero. Pushing comes from the same solution at the supply stepped 50 mV toward mid-range, and K_I and the vvar gain from steps of the tail current and of vvar. After pd falls, the amplitude follows dA/dt = -A Re(Y) / (dIm(Y)/dw) from the tank's thermal noise, the tail current and vvar follow the settling measured after a power-down release, and the buffer's input changes Y_pn when buf_en rises. CKOUT toggles at the running frequency with a seeded phase walk, white FM with a period jitter of variance c T (c = L(fm) fm^2 / f0^2) and flicker FM from ten first-order processes, two a decade.

Bench model (measure/model.tcl) takes every parameter from its own block runs at the corner it runs at, on the netlist that signoff gives it (the extracted core):

1. The core, with the bias, the buffer and its loads as in the macro, is driven at p-n and a-b by sinusoids through ammeters at its four tank ports, and the fundamental currents give Y_pn, Y_ab and Y_c (a run with v_ab = 0 gives Y_c = -2 I_a / v_pn).
2. A first pass at four amplitudes and 1.25 GHz gives the model a first frequency, amplitude and a-b share.
3. The third harmonic that the coils return for the core's own 3f0 current is found by Newton steps on the balance at p and a (model_math.tcl), and every later drive carries it.
4. A second pass at 0.1, 0.9, 1.0 and 1.1 times the running amplitude, at the model's frequency, gives the curves at the simulated supply, at the stepped supply and with the tail current stepped by a 2 mV shift of its gate, plus single runs with vvar lowered 10 mV and with the buffer disabled. It repeats once if the new amplitude leaves the span driven.
5. The a-b port is driven for every code at VTUNE 0.2, 0.8 and 1.4 V.
6. A transient of the bias and the core after pd falls gives the tail current and vvar every 5 ns.
7. The model runs in Icarus at code 011 and VTUNE 0.8 V from EN.
8. The whole VCO runs on transistors at code 011 and VTUNE 0.8 V (deck push), and model.freq_error_pct compares the two frequencies.

No parameter is taken from the whole-VCO run. The phase walk's white and flicker densities at 1 MHz are the exception to running everything at the corner. They come from model/conhat_vco_noise.csv, typed out by model/noise_table.tcl from the pnoise reports of the whole signoff run of commit 5a1a23d, because the estimator takes about 30 minutes a corner. The model reads the walk back from CKOUT's edges (walk_pn_1mhz_dbc) beside the density it was given (pn_1mhz_dbc). tests/model/run.tcl checks the arithmetic, the network on a three-element case with an exact root, the walk read back within 1 dB and the noise table, with a garbled input of each kind.

Bench model in the whole signoff run of commit 5a1a23d, extracted core. That run took its noise table from the pnoise reports of commit 66f6872, so its phase-noise row gives the older densities; the table above, from the same run's own pnoise reports, is 0.97 to 1.55 dB higher. With that table the typical parameters (make model/typical/conhat_vco_params.svh, run build/model_typical, same commit) read -120.22 dBc/Hz given and -121.60 read back at tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Frequency, model (MHz)
     - 1277.3
     - 1277.9
     - 1257.6
   * - Frequency, transistors (MHz)
     - 1272.5
     - 1271.7
     - 1256.4
   * - Error (%)
     - 0.38
     - 0.49
     - 0.09
   * - Amplitude, model and transistors (V)
     - 0.985 and 0.932
     - 1.060 and 1.009
     - 0.893 and 0.857
   * - Third harmonic of p-n, model (ratio, phase)
     - 0.110, 49 deg
     - 0.109, 30 deg
     - 0.053, 58 deg
   * - Pushing, model and transistors (MHz/V)
     - 11.64 and 10.46
     - 5.46 and 16.52
     - 10.31 and 9.82
   * - K_I, model (MHz/mA)
     - -19.7
     - -18.3
     - -33.5
   * - vvar gain, model (MHz/V)
     - -81.1
     - -74.7
     - -81.0
   * - EN to 90% amplitude, model (ns)
     - 92.2
     - 61.2
     - 82.7
   * - EN to tank within 0.1%, model (ns)
     - 189.7
     - 162.7
     - 231.2
   * - EN to READY, model (ns)
     - 289.7
     - 289.7
     - 289.7
   * - Phase noise at 1 MHz, density given and walk read back (dBc/Hz)
     - -121.19 and -122.57
     - -125.31 and -126.70
     - -117.27 and -117.72

The frequency meets the specification's 1% at every corner, and the 0.3% goal at ff_hot only; the transistor frequency is now read after 300 ns, once vvar has settled, and at tt it reads 2.2 MHz below the early read of commit 66f6872, so the error there went from 0.23 to 0.38%. The model's amplitude is 4 to 6% high, and its K_I of -19.7, -18.3 and -33.5 MHz/mA at code 011 and VTUNE 0.8 V stands against -10.4, -4.8 and -35.1 MHz/mA that bench pnoise steps on transistors near 1.25 GHz (codes 100, 100 and 011, whole signoff run of commit 5a1a23d, extracted core). K_I is a small difference of the pair's capacitance against amplitude and the third harmonic's reactive current, so a few percent of error in either shows as a large relative error, and the sign can differ. The model's pushing is 3 times low at ss_cold, because its block drives last about 25 ns at each supply and leave out what settles over the first 200 ns of running, which bench push takes in (datasheet, section Model). The model's amplitude at ss_cold reaches 90% in 61.2 ns against 108.5 ns on transistors (bench macro in the same whole run), so its amplitude wake-up is early there. The model's READY is the RTL's and equals the transistor runs' within 0.6 ns. The walk's reading spreads by about 1.5 dB with its seed (-120.93 and -119.27 dBc/Hz at tt for seeds 1 and 7, by hand on the parameters of the CI run of commit d225cc5), because its flicker part holds long correlations that 400 us of edges sample only a few times. With white FM alone the unit test reads it back within 0.05 dB. A first cut with a pure sine drive read 0.96% at tt (failure log).

The coil fault (tests/faults/coil_quality.patch, Q of 4 on L1) moves the model's figures as follows at tt (signoff sim on a patched copy of commit 479794c, run build/model_tt2 of that copy): the amplitude from 0.993 to 0.719 V, the frequency from 1275.59 to 1288.17 MHz, the third harmonic's phase from 51 to -141 degrees and K_I from -19.8 to -4.8 MHz/mA. On transistors the amplitude falls from 0.945 to 0.788 V and the frequency rises by 2.0 MHz, so model.freq_error_pct reads 1.08% and would miss as well. In CI the fault fails startup_margin (1.273 at ss_cold and -40 C on the same copy).

Sequencer
---------
The sequencer's RTL is checked three ways. tb/conhat_seq_tb.sv drives the model with CLK50 of 30 ps rms seeded period jitter and a duty cycle between 45 and 55%, 17 EN rises over every code and VTUNE 0.2 to 1.4 V at phases across the CLK50 period, EN dropped in mid-count and short EN pulses, and checks that pd, buf_en, READY and filter_on are inactive while EN is low, that buf_en precedes READY, that READY never falls or pulses while EN is high, that READY rises within 300 ns, and that the model's frequency is within 0.1% of its final value when READY rises and while it stays high. The reset test (tb/conhat_seq_reset_tb.sv) simulates the synthesised kit-cell netlist with the kit's Verilog models and power pins, ramps VPWR with EN low, holds EN low for one CLK50 cycle and then fails on any unknown output through two wake-ups and an EN drop. Bench seq (tb/seq.tcl) runs both and prints seq.failures and seq.unknown_outputs.

With EN high while VDD rises, the reset test reads every output unknown after 40 CLK50 cycles, and one cycle of EN low makes them known. That case is outside the port table's rule (EN low while VDD rises and for one CLK50 cycle after), which the datasheet states. A throwaway RTL run from all 2048 flop states with EN high showed every state reaching the running state within 60 cycles, but 1024 of them with READY high at once, which is why the rule holds.

The stock OpenROAD flow (flow/run.tcl, flow/config.mk, flow/conhat_seq.sdc) places and routes the sequencer on sky130_fd_sc_hd in an 80 x 80 um die with CORNERS = slow fast (ss_n40C_1v60 and ff_100C_1v95 Liberty), a hold margin of 0.1 ns, SKIP_CTS_REPAIR_TIMING with a post-CTS repair, and a 5% derate in the SDC. EN has no clock, so it is bounded to 10 ns to every flop's reset, data and gated clock pin instead of an input delay. Bench flow reads the worst setup and hold slack and the routing and antenna violations from the flow's own reports, and fails on a missing report or key.

Benches without rows
--------------------
Benches peak, bypass and admittance print design data (the 3f0 peak, the filter's leakage shift, K_I and each block's capacitance against amplitude) that no row of the specification judges, so signoff does not run them in a whole run; `make peak`, `make bypass` and `make admittance` run them at tt. At tt on the extracted core bench peak puts the 3f0 peak at 1.011 times three times the small-signal f0, with 40.8 ohm at its top and K_I of -5.44 MHz/mA (signoff sim at commit 55057da, run build/peak_rvt). Bench bypass read a shift of 0.13 ppm when the bypasses open (signoff sim at commit 7ede084, pair of 5 um fingers), and it has not been run on the present pair. Bench admittance instantiates the core's own blocks, which the extraction does not keep, so it runs only with --schematic. At tt on the schematic of the pair of 5 um fingers (signoff sim at commit 7ede084, run build/adm_tt, f0 1397 MHz, since the schematic tank lacks the wiring capacitance) it read the pair at -2.58 mS and 1.32 pF with 0.77 pF/V of capacitance against amplitude, and the varactors at 0.51, 0.38 and 0.16 pF (var_low, var_mid and var_high_c_pf) for VTUNE 0.2, 0.8 and 1.4 V.

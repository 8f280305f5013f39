Design notes
============

This is the second revision of Conhat. The core is drawn in Magic and every bench of the macro simulates its extraction (capacitance only). Figures in this page name the run that made them and say whether they come from the schematic or the extracted core. The whole-run figures are in the README's results table.

Tank
----
L1 is 4.6 nH and each 3f0 half is 0.74 nH (Q = 8 at 1.25 GHz for every coil) with 0.9 pF of cap_mim_m3_1 across it. A fixed 0.4 pF across a-b completes the 3f0 network. Each half resonates above 3f0 and is inductive there, where it cancels the pair's capacitance across p-n, so the magnitude of Z(p-n) has a real peak near 3f0. On the extracted core the peak sits at 1.013, 0.992 and 1.028 times three times the small-signal f0 at tt, ss_cold and ff_hot (the AC part of bench peak, from bench peak at tt and from a copy of that part alone at ss_cold and ff_hot, extracted). The coils were cut from 5.5 and 0.8 nH, and the bank to 0.7 of its area, because the drawn wiring adds about 4.9 pF to the tank nets (failure log).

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

The tail gate is filtered by 2.8 Mohm of res_high_po and 30 pF (nine 30 um MIMs and the tail's own gate), a 2 kHz corner with R C^2 near 2.5e-15 ohm F^2, which puts the resistor's own noise on the gate 20 dB below the first cut's 1 kohm. Each varactor gate is filtered by 400 kohm against its 4 pF. A transmission gate bypasses each filter from power-down until the sequencer's filter_on output rises ten CLK50 cycles after READY, so the diode slews the 30 pF directly and vvar charges the gates through 2 kohm. The varactor gates' switches drive a 16 um MIM that feeds the gate through 2 kohm, because a switch on the gate itself would see its swing of about 1 V and rectify it. Their pfets sit in wells on vvar, since vvar falls to 0.93 V at ss with low resistors, where a well on vdd left the switch at 37 kohm (failure log). Nothing leaks into the tail gate but switch junctions. Bench bypass reads the operating points with the bypasses open and closed and turns the shift of the supply current into frequency with its own K_I: 13.6 ppm at ff_hot (schematic, before the band was recentred), against the plan's 200 ppm.

Wake-up
-------
The sequencer counts 14 gated CLK50 edges from EN to buf_en (about 266 ns) and raises READY one cycle later (about 284 ns), then filter_on ten cycles after READY. Bench macro raises EN 0.3 ns after a CLK50 falling edge. The and2 that gates CLK50 with the raw EN passes the next rising edge, and the synchroniser's first flop takes that edge as its first count, so EN just after a falling edge waits half a period for its first edge. EN just after a rising edge was captured at once in a kit-cell run at tt (the first flop's output 0.46 ns after EN), because the and2's output then rises with EN while CLK50 is high. The latest capture is therefore EN just after a falling edge (finding S12). "Final" is read from a run of its own with the bypasses held closed (deck macro_final), and the frequency at the end of the wake-up run is read at least 300 ns after filter_on. The final-state deck places every kit cell of the wake-up deck in the same order, because mismatch is drawn instance by instance in netlist order, and a deck without the clock, enable and sequencer drivers simulated another macro (failure log). The figures at every corner and sample are in the README.

Phase noise
-----------
Bench pnoise searches the code and VTUNE nearest 1.25 GHz at each corner and sample, measures the ISF at p, n, a, b (16 phases) and the tail (32 phases) from charge injections run one after another, and takes each tuning net's gain from a step up and then down on that net alone, read between the two levels. The vvar path is then stepped as a whole in a run of its own and must agree with the sum of its parts within 10%. Every transient starts with the filter bypasses closed and opens them at 60 ns, so the varactor gates start at vvar, as they are in the running macro. The breakdown is printed by path: the tail current, vvar with the varactor gates, and the rest.

In the CI run of commit 461bbd3 (extracted core) the estimate read:

.. list-table::
   :header-rows: 1

   * - Run
     - f0 (MHz)
     - Total (dBc/Hz)
     - Tail current
     - vvar and gates
     - Rest
     - K_I, step (MHz/mA)
     - K_I, Gamma_dc (MHz/mA)
   * - tt
     - 1246.8
     - -119.52
     - -130.38
     - -122.12
     - -123.86
     - -6.34
     - -6.57
   * - ss_cold
     - 1251.1
     - -119.51
     - -132.31
     - -121.91
     - -123.81
     - 16.99
     - 12.00
   * - ff_hot
     - 1250.4
     - -117.59
     - -123.00
     - -125.20
     - -120.28
     - -34.93
     - -35.08
   * - tt, sample 1
     - 1246.8
     - -119.89
     - -130.56
     - -122.70
     - -123.97
     - -6.95
     - -6.71
   * - tt, sample 2
     - 1246.8
     - -119.38
     - -130.43
     - -121.94
     - -123.74
     - -6.40
     - -6.49
   * - tt, sample 3
     - 1246.8
     - -119.05
     - -130.45
     - -121.44
     - -123.60
     - -5.85
     - -5.64

The path columns are in dBc/Hz. The vvar path check read 0.9997 to 1.009. The worst corner, ff_hot, is 0.6 dB inside the goal of -117 dBc/Hz, and tt meets the stretch row. The vvar path now carries the most noise at tt, because the search runs near VTUNE 0.72 V, where each side's varactor gates move the frequency about 47 MHz/V (VTUNE 94.6 MHz/V), against 0.6 MHz/V in the flat part of the curve where earlier runs sat (failure log). The two K_I figures agree within 3.5% except at ss_cold, where K_I changes sign near the class-F3 peak and the tail ISF reads 0.71 of the step. The estimator prints that as a warning (finding S14).

The plain LC variant (``make plain-lc``, the 3f0 coils shorted, L1 at 5.08 nH to keep the small-signal resonance, extracted core, commit 461bbd3) read -120.23 dBc/Hz at tt at 1247.5 MHz, with Gamma_rms 0.189 at p, K_I of -25.4 MHz/mA and paths of -127.6 (tail current), -122.4 (vvar) and -127.0 dBc/Hz (the rest). The class-F3 tank's run at tt (above) read Gamma_rms 0.183 at p and K_I of -6.3 MHz/mA. The 3f0 network thus cuts K_I by a factor of four and Gamma_rms by 3%, but the rest is 3.1 dB worse, because the two 3f0 coils add their loss to the tank and the plain tank swings 17% more charge at p. On the whole the class-F3 tank is 0.7 dB worse than the plain LC tank at tt in this estimate.

Crossings
---------
``make crossings`` runs benches startup, tune, push and macro on the extracted core at three corners that the sign-off corners leave out (configuration crossings/conhat_crossings.toml, outside signoff/, so CI does not run it). The table gives its figures. Start-up, tuning and pushing are from the run at commit 017998a, wake-up from the run at commit 30f3848, which has the varactor bypass pfets' wells on vvar (failure log).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff, res and cap high, 1.62 V, 100 C
     - ss, res and cap low, 1.62 V, -40 C
     - tt, 1.62 V, -40 C
   * - Start-up margin
     - at least 2
     - 3.196
     - 2.281
     - 3.788
   * - Lowest frequency (MHz)
     - at most 1200
     - 1149.8
     - 1235.4
     - 1203.6
   * - Highest frequency (MHz)
     - at least 1300
     - 1302.9
     - 1382.4
     - 1364.5
   * - Least overlap of adjacent codes (MHz)
     - at least 0
     - 18.8
     - 20.9
     - 28.0
   * - Pushing (MHz/V)
     - at most 25
     - 11.8
     - 27.4
     - 12.5
   * - Wake-up to 0.1% of final (ns)
     - at most 300
     - 289.0
     - 283.0
     - 285.6
   * - READY after the settling (ns)
     - at least 0
     - 1.2
     - 7.2
     - 4.6
   * - Wake-up to 90% amplitude (ns)
     - at most 300
     - 107.2
     - 108.1
     - 108.8
   * - Power (mW)
     - at most 13
     - 7.74
     - 7.40
     - 7.42

The band misses 1200 MHz at the bottom with low capacitors at -40 C, by 35.4 MHz with ss transistors and 3.6 MHz with tt. The MIM capacitors make up most of the tank's capacitance, so their corner moves the whole band, and the centres of the three crossing bands lie 83 MHz apart, while each band spans about 150 MHz. Covering 1200 to 1300 MHz at all three would take about 25% more tuning range, which means a larger bank and a lower start-up margin at ss_cold, where it is 2.087 now. Pushing at ss with low resistors reads 27.4 MHz/V, where the tail runs in triode at 1.62 V as it does at ss_cold (failure log, supply pushing). Each miss stands on the pending list under a key of its own.

Layout
------
layout/conhat_core.tcl draws conhat_core in Magic from the kit's device generators, with every size in one table at its top. The pair is interdigitated in a common centroid with dummies, in fingers of 5 um contacted at both ends. The tail sits in its own guard ring, the varactors and the bank are mirrored about the tank's centre line, and the wiring that carries the tank current is wide. Every port is labelled on metal in the top cell, and the inner nets that the benches probe carry their schematic names. signoff extracts the capacitance, and layout/merge_fingers.tcl merges each transistor's fingers into one kit device with nf and groups the varactor fingers 13 at a time, as the schematic writes them, which keeps the benches' run time near the schematic's.

The models carry no gate resistance and signoff extracts capacitance only, so ``make rc`` builds an RC netlist of the pair (finding S13). Magic's resistance extraction of the whole core stops with a crash, so rc/extract.tcl extracts resistance on p, n and tail alone from the same GDS, and rc/splice.py puts those nets, with the devices on them, into the capacitance-only netlist, adds the poly under each finger (contacted at both ends) and joins like fingers within 25 um of one row so that it simulates in time. Removing every resistor from the spliced netlist gives the capacitance-only start-up figure exactly. The runs at commit 017998a (start-up at ss_cold, phase noise at tt with the estimator of that commit) read:

.. list-table::
   :header-rows: 1

   * - Figure
     - Capacitance only
     - RC on p, n and tail
   * - Start-up margin, ss_cold, -40 C
     - 2.072
     - 1.829
   * - Start-up margin, ss_cold, 100 C
     - 3.463
     - 3.129
   * - Phase noise at 1 MHz, tt (dBc/Hz)
     - -123.15 at 1235.1 MHz
     - -117.55 at 1246.0 MHz
   * - pnoise wall time, tt
     - 1692 s
     - 2714 s

The resistance from each port to the pair's gates is about 4.7 ohm, against 0.9 ohm to the drains and 1.2 ohm for the tail, and nearly all of it lies along the gate bars in the pair rows. It lowers the small-signal resonance by about 3.5% and the start-up margin below its limit at ss_cold and -40 C, which stands on the pending list. The phase-noise runs predate the estimator's fixes (failure log), so they compare the two netlists but not the current estimate. In the CI run of commit 461bbd3 one pnoise run on the capacitance-only core took 2551 s at tt and one macro run 555 s at ss_cold, on a machine shared with other runs.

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

No parameter is taken from the whole-VCO run. The phase walk's white and flicker densities at 1 MHz are the exception to running everything at the corner. They come from model/conhat_vco_noise.csv, typed out by model/noise_table.tcl from the pnoise reports of the CI run of commit d63abb0, because the estimator takes about 30 minutes a corner. The model reads the walk back from CKOUT's edges (walk_pn_1mhz_dbc) beside the density it was given (pn_1mhz_dbc). tests/model/run.tcl checks the arithmetic, the network on a three-element case with an exact root, the walk read back within 1 dB and the noise table, with a garbled input of each kind.

In the CI run of commit d225cc5 (bench model, extracted core):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Frequency, model (MHz)
     - 1275.59
     - 1277.73
     - 1255.58
   * - Frequency, transistors (MHz)
     - 1272.46
     - 1272.04
     - 1253.87
   * - Error (%)
     - 0.25
     - 0.45
     - 0.14
   * - Amplitude, model and transistors (V)
     - 0.993 and 0.945
     - 1.065 and 1.015
     - 0.900 and 0.870
   * - Third harmonic of p-n, model (ratio, phase)
     - 0.102, 51 deg
     - 0.106, 31 deg
     - 0.047, 60 deg
   * - Pushing, model and transistors (MHz/V)
     - 9.92 and 9.58
     - 13.99 and 18.57
     - 8.08 and 7.22
   * - K_I, model (MHz/mA)
     - -19.8
     - -17.8
     - -31.5
   * - vvar gain, model (MHz/V)
     - -79.9
     - -74.6
     - -80.7
   * - EN to 90% amplitude, model (ns)
     - 101.7
     - 62.7
     - 92.2
   * - EN to tank within 0.1%, model (ns)
     - 172.2
     - 201.7
     - 218.2
   * - EN to READY, model (ns)
     - 289.7
     - 289.7
     - 289.7
   * - Phase noise at 1 MHz, density given and walk read back (dBc/Hz)
     - -119.52 and -120.93
     - -119.51 and -120.89
     - -117.59 and -117.90

The frequency meets the specification's 1% at every corner and the 0.3% goal at tt and ff_hot. The model's amplitude is 3 to 5% high, and its K_I is three times the -6.3 MHz/mA that bench pnoise steps on transistors at tt. K_I is a small difference of the pair's capacitance against amplitude and the third harmonic's reactive current, so a few percent of error in either shows as a large relative error. The model's amplitude at ss_cold grows about twice as fast as on transistors (62.7 ns against 118.2 ns to 90%), because the pair's conductance during the tail's ramp is scaled with the tail current, which overstates it in moderate inversion. The model's READY is the RTL's and equals the transistor runs' within 0.5 ns. The walk's reading spreads by about 1.5 dB with its seed (-120.93 and -119.27 dBc/Hz at tt for seeds 1 and 7, by hand on the CI run's parameters), because its flicker part holds long correlations that 400 us of edges sample only a few times. With white FM alone the unit test reads it back within 0.05 dB. A first cut with a pure sine drive read 0.96% at tt (failure log).

The coil fault (tests/faults/coil_quality.patch, Q of 4 on L1) moves the model's figures as follows at tt (signoff sim on a patched copy of commit 479794c, run build/model_tt2 of that copy): the amplitude from 0.993 to 0.719 V, the frequency from 1275.59 to 1288.17 MHz, the third harmonic's phase from 51 to -141 degrees and K_I from -19.8 to -4.8 MHz/mA. On transistors the amplitude falls from 0.945 to 0.788 V and the frequency rises by 2.0 MHz, so model.freq_error_pct reads 1.08% and would miss as well. In CI the fault fails startup_margin (1.273 at ss_cold and -40 C on the same copy).

Sequencer
---------
The sequencer's RTL is checked three ways. tb/conhat_seq_tb.sv drives the model with CLK50 of 30 ps rms seeded period jitter and a duty cycle between 45 and 55%, 17 EN rises over every code and VTUNE 0.2 to 1.4 V at phases across the CLK50 period, EN dropped in mid-count and short EN pulses, and checks that pd, buf_en, READY and filter_on are inactive while EN is low, that buf_en precedes READY, that READY never falls or pulses while EN is high, that READY rises within 300 ns, and that the model's frequency is within 0.1% of its final value when READY rises and while it stays high. The reset test (tb/conhat_seq_reset_tb.sv) simulates the synthesised kit-cell netlist with the kit's Verilog models and power pins, ramps VPWR with EN low, holds EN low for one CLK50 cycle and then fails on any unknown output through two wake-ups and an EN drop. Bench seq (tb/seq.tcl) runs both and prints seq.failures and seq.unknown_outputs.

With EN high while VDD rises, the reset test reads every output unknown after 40 CLK50 cycles, and one cycle of EN low makes them known. That case is outside the port table's rule (EN low while VDD rises and for one CLK50 cycle after), which the datasheet states. A throwaway RTL run from all 2048 flop states with EN high showed every state reaching the running state within 60 cycles, but 1024 of them with READY high at once, which is why the rule holds.

The stock OpenROAD flow (flow/run.tcl, flow/config.mk, flow/conhat_seq.sdc) places and routes the sequencer on sky130_fd_sc_hd in an 80 x 80 um die with CORNERS = slow fast (ss_n40C_1v60 and ff_100C_1v95 Liberty), a hold margin of 0.1 ns, SKIP_CTS_REPAIR_TIMING with a post-CTS repair, and a 5% derate in the SDC. EN has no clock, so it is bounded to 10 ns to every flop's reset, data and gated clock pin instead of an input delay. Bench flow reads the worst setup and hold slack and the routing and antenna violations from the flow's own reports, and fails on a missing report or key.

Benches without rows
--------------------
Benches peak, bypass and admittance print design data (the 3f0 peak, the filter's leakage shift, K_I and each block's capacitance against amplitude) that no row of the specification judges, so signoff does not run them in a whole run; `make peak`, `make bypass` and `make admittance` run them at tt. At tt on the extracted core (signoff sim at commit 7ede084, runs build/peak_tt) bench peak put the 3f0 peak at 1.012 times three times the small-signal f0, with 39.1 ohm at its top and K_I of -4.80 MHz/mA, and bench bypass read a shift of 0.13 ppm when the bypasses open. Bench admittance instantiates the core's own blocks, which the extraction does not keep, so it runs only with --schematic. At tt on the schematic (signoff sim at commit 7ede084, run build/adm_tt, f0 1397 MHz, since the schematic tank lacks the wiring capacitance) it read the pair at -2.58 mS and 1.32 pF with 0.77 pF/V of capacitance against amplitude, and the varactors at 0.51, 0.38 and 0.16 pF (var_low, var_mid and var_high_c_pf) for VTUNE 0.2, 0.8 and 1.4 V.

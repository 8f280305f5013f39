# Conhat

Conhat is a 1.25 GHz LC VCO hard macro on SKY130 for the clock synthesizer of a gigabit network PHY. A complementary cross-coupled nfet_01v8/pfet_01v8 pair drives a class-F3 tank, in which a resonator at f0 sits in series with two resonators at 3f0. Fine tuning is by MOS varactors (VTUNE 0.2 to 1.4 V) and coarse tuning by a 3-bit bank of cap_mim_m3_1 capacitors. A PMOS tail with a filtered gate takes its current from a bias mirror fed by a 20 uA reference. A buffer gives CKOUT at f0, a divide-by-2 gives CKDIV, and a sequencer clocked at 50 MHz runs power-down and wake-up. The macro runs from 1.62 to 1.98 V over -40 to 100 C.

This is the second revision. The core (pair, tail, varactors, bank and 3f0 capacitors) is drawn in Magic from the kit's device generators, and every bench of the macro simulates its extraction (capacitance only). The coils, bias, buffer, divider and sequencer are schematics. The phase-noise figure is an estimate from an ISF measurement and .noise densities, because ngspice has no periodic noise analysis. A real-number SystemVerilog model (model/conhat_vco.sv) takes its parameters from block runs on the extracted core and agrees with the transistors on frequency within 1% at every corner. The sequencer has a self-checking testbench around the model, a reset test on its kit-cell netlist, and goes through the stock OpenROAD flow on sky130_fd_sc_hd. The datasheet for the integrator is doc/datasheet.rst.

## Block diagram

```
 IREF -->[conhat_bias]--vbpr-->[conhat_tail: 2.8 Mohm / 30 pF gate filter, bypass, pfet tail]
              |                                | tail
              +--vvar--[400 kohm gate filters, bypass]   [conhat_pair: cross-coupled nfet/pfet]
                                          p |                       | n
  p --[L3/2 || 2*C3]-- a --[L1 || varactors, bank, C_ab]-- b --[L3/2 || 2*C3]-- n
  p, n -->[conhat_buffer]--> CKOUT -->[conhat_div2]--> CKDIV
  EN, CLK50 -->[conhat_seq]--> pd, buf_en, READY, filter_on
```

The pair, tail, varactors, bank and 3f0 capacitors form conhat_core, the drawn leaf (layout/conhat_core.tcl, picture in doc/conhat_core_layout.png). The coils (conhat_coil, series L and R with Q = 8 at 1.25 GHz) stay outside it. The bias filters are bypassed from power-down until filter_on rises, ten CLK50 cycles after READY.

## Ports

| Port | Direction | Range, polarity or load |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IREF | in | 20 uA sunk into the macro; must be settled before EN rises (the benches start with it settled) |
| VTUNE | in | 0.2 to 1.4 V |
| CODE[2:0] | in | static CMOS levels, 000 gives the highest frequency |
| EN | in | asynchronous, high to run; must be held low for at least one CLK50 cycle after VDD is valid |
| CLK50 | in | 50 MHz CMOS clock, may run in power-down |
| CKOUT, CKDIV | out | CMOS clocks at f0 and f0/2, each for a sky130_fd_sc_hd__clkbuf_8 input and 20 fF; held low in power-down |
| READY | out | high one CLK50 cycle after buf_en, when CKOUT is close to its final frequency: within 0.1% at tt and ff_hot, while at ss_cold READY and the 0.1% settling coincide within the resolution of the simulation (Conhat datasheet, Power-up and wake-up) |

## Results

The tables are the specification tables that `signoff run` wrote in the whole run of the macro configuration at commit 5a1a23d (build/signoff/conhat/spec/table.md) and in the run of conhat_core at the same commit (build/signoff/conhat_core/spec/table.md). These runs were made in a work tree, not a clean clone. Every bench simulates the extracted core (capacitance only, finger-merged) with the coils, bias, buffer, divider and sequencer as schematics, at the corners tt, ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 100 C, res and cap low), with five mismatch samples for the wake-up rows and three for phase noise. signoff words a row "on the schematic" whenever any block of the bench is a schematic; the core in these rows is the extraction. The model row compares the real-number model, with parameters from block runs on the extracted core at the same corner, against the whole VCO on transistors. The sequencer rows come from logic simulation in Icarus and from the stock OpenROAD flow. Open items are listed, with their reasons, in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase noise at 1 MHz offset from 1.25 GHz, ISF estimate, extracted core | at most -112 | -115.72 | dBc/Hz | ff_hot | -124.35 | -115.72 | met on the schematic |
| Phase noise at 1 MHz offset under mismatch, typical | at most -112 | -120.12 | dBc/Hz | tt sample 2 | -120.62 | -120.12 | met on the schematic |
| Stretch: phase noise at 1 MHz offset at typical, extracted core | at most -118 | -120.22 | dBc/Hz | tt | -120.22 | -120.22 | met on the schematic (stretch) |
| Lowest frequency reached over codes and VTUNE, read at CKDIV | at most 1200 | 1170.1 | MHz | ff_hot | 1144 | 1170.1 | met on the schematic |
| Highest frequency reached over codes and VTUNE, read at CKDIV | at least 1300 | 1312.4 | MHz | ff_hot | 1312.4 | 1370.3 | met on the schematic |
| Least overlap of the fine-tuning ranges of adjacent bank codes | at least 0 | 6.1272 | MHz | ss_cold | 6.1272 | 12.344 | met on the schematic |
| Supply pushing at mid-tune, magnitude | at most 25 | 16.517 | MHz/V | ss_cold | 9.8223 | 16.517 | met on the schematic |
| Enable to 90% of final tank amplitude | at most 300 | 108.53 | ns | ss_cold | 86.59 | 108.53 | met on the schematic |
| Enable to CKOUT frequency within 0.1% of final | at most 300 | 287.54 | ns | ss_cold | 284 | 287.54 | met on the schematic |
| Enable to CKOUT frequency within 0.1% of final, under mismatch | at most 300 | 286.8 | ns | tt sample 1 | 285.78 | 286.8 | met on the schematic |
| Total power from VDD while running, bench reference excluded | at most 13 | 8.7728 | mW | tt | 8.7728 | 8.7728 | met on the schematic |
| Whole circuit runs in band at mid-tune and the middle code, read at CKDIV | at least 1200, at most 1300 | 1272.4 | MHz | tt | 1272.4 | 1272.4 | met on the schematic |
| Whole circuit wakes and READY rises only once the output is settled | at least 0 | 2.7383 | ns | ss_cold | 2.7383 | 6.1657 | met on the schematic |
| READY rises only once the output is settled, under mismatch | at least 0 | 3.4111 | ns | tt sample 1 | 3.4111 | 4.4157 | met on the schematic |
| Supply current in power-down with CLK50 running, bench reference excluded | at most 2 | 0.021308 | uA | ff_hot | 0.021308 | 0.021308 | met on the schematic |
| Pair negative conductance over tank loss at f0, extracted core | at least 2 | 2.0987 |  | ss_cold temp=-40 | 2.0987 | 3.3087 | met on the schematic |
| Model against transistors, frequency at mid-tune, magnitude | at most 1 | 0.4922 | % | ss_cold | 0.0945 | 0.4922 | met on the schematic |
| Self-checking sequencer bench around the model, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus, outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at slow and fast, 5% derate | at least 0 | 8.1129 | ns | tt | 8.1129 | 8.1129 | met |
| Worst hold slack at slow and fast, 5% derate | at least 0 | 0.1659 | ns | tt | 0.1659 | 0.1659 | met |
| Routing and antenna violations after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Drawn core area, reported only | no limit | 82199 | um2 | the bounding box of conhat_core | 82199 | 82199 | measured (stretch) |

The drawn core alone (configuration conhat_core, extracted core in the startup bench):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pair negative conductance over tank loss at f0, drawn and extracted core | at least 2 | 2.0987 |  | ss_cold temp=-40 | 2.0987 | 3.3087 | met |

Figures outside the sign-off corners (`make crossings`), on an RC extraction of the pair (`make rc`) and from the plain LC comparison (`make plain-lc`) are in doc/design.rst. The band covers 1.20 to 1.30 GHz at every crossing of 1.62 and 1.98 V with -40 and 100 C for tt, ss and ff transistors, with the passives paired as in the sign-off corners. Two figures miss the specification and stand on the pending list: with ss transistors and low resistors and capacitors at 1.62 V and -40 C the lowest frequency is 1201.5 MHz, so the bottom of the band is not reached there, and on the RC extraction of p, n and tail the start-up margin at ss_cold and -40 C is 1.799.

## Use

`make` runs every bench once at the typical corner through `signoff sim`. `make layout` draws the core in Magic, extracts it through signoff and writes the finger-merged netlist that the benches simulate. `make test` runs the unit tests (the phase-noise measurement, the model's arithmetic, network and phase walk, the flow script's report reading, the pair-device check's cases and the sequencer's netlist check), the pair-device check (`make pair-devices`: the cross-coupled devices of the schematic, the finger-merged netlist and signoff's extraction must be nfet_01v8 and pfet_01v8, read without simulation), the kit's KLayout DRC deck on the core, then `signoff run` on every configuration in signoff/ (conhat for the macro, conhat_core for the drawn core alone), then prints the pending list (signoff/pending). CI runs `.ci/run`, which checks the tools and calls `make test`.

`make model`, `make seq` and `make flow` run the model bench at tt, the sequencer's testbench and reset test, and the sequencer through OpenROAD-flow-scripts (in $FLOW_HOME, /opt/orfs/flow by default). `make model/typical/conhat_vco_params.svh` refreshes the typical model parameters that the sequencer's testbench uses. `make crossings`, `make rc`, `make plain-lc` and `make plots` run the crossing corners, the RC extraction of the pair, the plain LC comparison and the datasheet's plots, outside CI.

The sign-off tool `signoff` is required. It runs the benches at the corners, holds each figure to the specification's limits and ends with one line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Other tools used: ngspice with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts, Magic, Netgen, KLayout with its Python module, tclsh with tcllib, gnuplot (plots only, Debian package gnuplot-nox), and the sky130A PDK under $PDK_ROOT.

In the whole signoff run of commit 5a1a23d the spec check took 5546 s (92 min) in a work tree on an 8-core machine that ran the crossing, plot and model benches beside it. Shared in that way, its phase-noise runs took about an hour side by side, and the model runs and the planted faults followed them; bench macro steps at 5 ps, and bench push runs 400 ns at each supply. The CI run of commit 45deab8, with the shorter read of bench push, took 5311 s on a clean clone with an empty HOME. CI is therefore well over the 30 minutes that it aims at, and the model and fault runs are the part that could move to a make target if the time matters more than having them gate every landing. A clean clone's copy of the limits has no ../shared/lock beside it, so signoff's lock check reads N/A there.

# Conhat

Conhat is a 1.25 GHz LC VCO hard macro on SKY130 for the clock synthesizer of a gigabit network PHY. A complementary cross-coupled nfet_01v8/pfet_01v8 pair drives a class-F3 tank, in which a resonator at f0 sits in series with two resonators at 3f0. Fine tuning is by MOS varactors (VTUNE 0.2 to 1.4 V) and coarse tuning by a 3-bit bank of cap_mim_m3_1 capacitors. A PMOS tail with a filtered gate takes its current from a bias mirror fed by a 20 uA reference. A buffer gives CKOUT at f0, a divide-by-2 gives CKDIV, and a sequencer clocked at 50 MHz runs power-down and wake-up. The macro runs from 1.62 to 1.98 V over -40 to 100 C.

This is the second revision. The core (pair, tail, varactors, bank and 3f0 capacitors) is drawn in Magic from the kit's device generators, and every bench of the macro simulates its extraction (capacitance only). The coils, bias, buffer, divider and sequencer are schematics. The phase-noise figure is an estimate from an ISF measurement and .noise densities, because ngspice has no periodic noise analysis.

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
| READY | out | high once CKOUT is within 0.1% of its final frequency |

## Results

The table is the specification table that `signoff run signoff/conhat.toml` wrote (run conhat, build/signoff/conhat/spec/table.md) on 2026-12-25. Every figure comes from the schematic netlists at the corners tt, ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 100 C, res and cap low), with five mismatch samples for the wake-up rows and three for phase noise. None comes from an extracted layout or from the model. Rows that say "extracted core" are only met on the schematic so far. Rows not met or not built are listed, with their reasons, in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase noise at 1 MHz offset from 1.25 GHz, ISF estimate, extracted core | at most -112 | -102.9 | dBc/Hz | tt | -109.73 | -102.9 | missed on the schematic |
| Phase noise at 1 MHz offset under mismatch, typical | at most -112 | -102.79 | dBc/Hz | tt sample 2 | -102.86 | -102.79 | missed on the schematic |
| Stretch: phase noise at 1 MHz offset at typical, extracted core | at most -118 | -102.9 | dBc/Hz | tt | -102.9 | -102.9 | missed on the schematic (stretch) |
| Lowest frequency reached over codes and VTUNE, read at CKDIV | at most 1200 | 1136.2 | MHz | ss_cold | 1133.3 | 1136.2 | met on the schematic |
| Highest frequency reached over codes and VTUNE, read at CKDIV | at least 1300 | 1340.3 | MHz | ff_hot | 1340.3 | 1438.4 | met on the schematic |
| Least overlap of the fine-tuning ranges of adjacent bank codes | at least 0 | 16.544 | MHz | ss_cold | 16.544 | 21.428 | met on the schematic |
| Supply pushing at mid-tune, magnitude | at most 25 | 20.573 | MHz/V | ss_cold | 8.7102 | 20.573 | met on the schematic |
| Enable to 90% of final tank amplitude | at most 300 | 102.11 | ns | ss_cold | 93.513 | 102.11 | met on the schematic |
| Enable to CKOUT frequency within 0.1% of final | at most 300 | 278.06 | ns | ss_cold | 275.89 | 278.06 | met on the schematic |
| Enable to CKOUT frequency within 0.1% of final, under mismatch | at most 300 | 278.59 | ns | tt sample 4 | 277.23 | 278.59 | met on the schematic |
| Total power from VDD while running, bench reference excluded | at most 13 | 6.0878 | mW | tt | 6.0878 | 6.0878 | met on the schematic |
| Whole circuit runs in band at mid-tune and the middle code, read at CKDIV | at least 1200, at most 1300 | 1260.4 | MHz | tt | 1260.4 | 1260.4 | met on the schematic |
| Whole circuit wakes and READY rises only once the output is settled | at least 0 | 5.5207 | ns | ss_cold | 5.5207 | 7.5746 | met on the schematic |
| READY rises only once the output is settled, under mismatch | at least 0 | 4.912 | ns | tt sample 4 | 4.912 | 6.2649 | met on the schematic |
| Supply current in power-down with CLK50 running, bench reference excluded | at most 2 | 0.016638 | uA | ff_hot | 0.016638 | 0.016638 | met on the schematic |
| Pair negative conductance over tank loss at f0, extracted core | at least 2 | 2.3517 |  | ss_cold temp=-40 | 2.3517 | 3.9191 | met on the schematic |
| Model against transistors, frequency at mid-tune, magnitude | at most 1 |  | % |  |  |  | not measured |
| Self-checking sequencer bench around the model, failed checks | at most 0 |  |  |  |  |  | not measured |
| Reset test in Icarus, outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and antenna violations after the stock flow | at most 0 |  |  |  |  |  | not measured |
| Drawn core area, reported only | no limit |  | um2 |  |  |  | not measured (stretch) |

The phase-noise estimate misses -112 dBc/Hz because the frequency moves about 70 MHz/mA with the tail current, so the noise of the tail and its bias chain dominates (see the design notes and the failure log in doc/).

## Use

`make` runs every bench once at the typical corner through `signoff sim`. `make layout` draws the core in Magic, extracts it through signoff and writes the finger-merged netlist that the benches simulate. `make test` runs the measurement's tests, the sequencer's netlist check and the kit's KLayout DRC deck on the core, then `signoff run` on every configuration in signoff/ (conhat for the macro, conhat_core for the drawn core alone), then prints the pending list (signoff/pending). CI runs `.ci/run`, which checks the tools and calls `make test`. `make crossings` and `make plain-lc` run the crossing corners and the plain LC comparison, outside CI.

The sign-off tool `signoff` is required. It runs the benches at the corners, holds each figure to the specification's limits and ends with one line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Other tools used: ngspice with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, Magic, Netgen, KLayout with its Python module, tclsh with tcllib, and the sky130A PDK under $PDK_ROOT.

The CI time of this revision has not been measured yet.

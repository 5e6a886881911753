# simtrode

simtrode is one biphasic current-stimulator channel for a retinal implant on IHP SG13G2. It sinks, then sources, a 5-bit current of 10 to 310 uA in 10 uA steps into the electrode, and shorts the electrode to mid-rail between pulses. A trim search before stimulation matches the source to the sink at the code that the pulses will use, so that each pulse leaves little net charge on the tissue.

The core runs from VDD (1.08 to 1.32 V) on thin-oxide sg13_lv devices, and the electrode is driven from the stimulus rail VSTIM (3.0 to 3.6 V) through thick-oxide sg13_hv cascodes and switches, over 0 to 70 C. Precision sits in the LV mirrors. The source mirror's LV PMOS devices sit in an n-well tied to VSTIM and are fed from the sink side through an HV cascode, so no LV device carries more than the core supply.

The channel has no feedback amplifier and no self-biased block. Every bias current is a mirror of the 1 uA drawn out of IREF, the cascode gates come from diode chains, the comparator is a clocked latch and the level shifters are cross-coupled latches. With IREF absent the channel carries no bias current and drives no electrode current (start-up bench, reference-missing case).

## Block diagram

```
 IREF 1 uA -> bias --VBP/VBPC--> dac (31 x dac_cell, 1 uA, LV PMOS on VDD)
               |                    | code x 1 uA
               | keep-alive 100 nA  v
               +-----------> mirror_sink  N1 (self-cascoded diode) --+-- N10 x10 -- HV cascode --> K -- tg cathodic --+
               |  VCN (from VSTIM)  LV NMOS                          +-- N2 x1 (feed_en) -- HV cascode --+             |
               |                                                                                       v             |
               +-----------> mirror_source (n-well on VSTIM)  PR1 (self-cascoded diode, clamped) <------+             +--> ELEC
               |  VCP (from VSTIM)   LV PMOS  PR10 x10 + trim units -- HV cascode --> S -- tg anodic ---------------+
               |                              trim gates <- HV PMOS switches            VMID -- tg shorting ---------+
 K, S -- tg test_conn x2 --> T (MIM 5 pF to VMID) -- tg test_rst -- VMID     T, VMID --> comparator (HV StrongARM) --> comp_out
 simtrode_ctrl (SystemVerilog) -- therm[30:0], feed_en, boost, sw_*, test_*, comp_clk, trim[4:0], trim_half --> level shifters x12
```

| Block | Function |
|---|---|
| bias | IREF input, DAC cascode gate, keep-alive into N1 and out of the PR gate, VCN and VCP cascode gates from VSTIM, the VCN chain boosted while driving |
| dac | 31 unit cells of 1 uA, thermometer-coded, on VDD |
| mirror_sink | N1 diode, N10 sink output (x10) and N2 source feed (x1), both under HV cascodes |
| mirror_source | PR1 diode (25 units), PR10 output (218 units plus trim units of 2, 4, 8, 16 and 32 units and a 1-unit half step), HV cascode |
| level_shifter | VDD to VSTIM latch with true and complement outputs, open at power-up |
| tg | HV transmission gate for the electrode, shorting and test switches |
| comparator | HV StrongARM latch comparing T with VMID |
| simtrode_ctrl | phase sequencing, code latch, trim search at the working code, code check, clock gate |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, 0 | core and logic |
| VSTIM | supply | 3.0 to 3.6 V | stimulus rail, n-well of the source mirror and of every HV PMOS |
| VMID | supply | VSTIM/2 | mid-rail from the system, shorting target and comparator reference |
| IREF | input | 1 uA drawn out of the pin, pin near 0.58 V | reference of the DAC and of every bias |
| ELEC | output | 0.6 V to VSTIM - 0.7 V while driving | electrode |
| clk, rst_n | input | VDD | 1 MHz clock, active-low asynchronous reset |
| code[4:0] | input | VDD | stimulus amplitude, 10 uA a step, sampled on the rising clock edge |
| cath_req, anod_req, short_req | input | VDD | phase requests, one at a time |
| trim_start | input | VDD | starts a trim search at the code on code[4:0] on its rising edge |
| any_code | input | VDD | high lets pulses run at a code other than the searched one |
| trim_done, trim_code[4:0] | output | VDD | search finished (cleared at every trim_start edge), searched trim code |
| code_ok | output | VDD | code[4:0] equals the code of the last finished search, no search running |
| off_code | output | VDD | the pulse being driven holds a code other than the searched one (any_code high) |

## Operation

### Start-up

Bring up VDD, VSTIM and IREF in any order and hold rst_n low until all three are up. Until the logic is reset every switch stays open, since each level shifter powers up with its switch off. After rst_n rises the logic refuses every drive request for 64 clocks, while VCN and VCP settle (about 42 us to within 5 mV at the slow corner). The DAC cascode gate VBPC, which carries 1 pF to VDD, is within 5 mV of its rest level about 5 us after IREF rises (start-up bench, tt and fast, commit 54a59c1). A trim_start raised in that time is kept, and its search starts when the hold-off ends. A pulse whose drive request is seen in that time is refused whole, as described under Pulses.

### Pulses

Requests are sampled on the rising clock edge. A drive request arms the DAC (and, for the anodic phase, the N2 feed) one clock before its switch closes, and the switch opens two clocks after the request falls, so the delivered phase is as long as its request. At codes 1 and 2 both switch edges come two clocks later and the DAC and feed arm three clocks ahead, so that the PR gate, which settles with a time constant of about 0.3 us at 1 uA (a fit to the linearity staircase in the design review, R33), has settled when the anodic switch closes. The feed never comes on while the cathodic switch is closed. The VCN chain is boosted from the clock at which a drive request is sampled until the DAC turns off, and through every search. Every change of switch passes through one clock with all switches open. The code is latched at the first drive phase after a shorting phase or reset and held until the next shorting phase, so a code written in the gap between the two phases of a pulse applies to the next pulse. Two drive phases need a gap of at least one clock between their requests; with no gap the later phase loses its first clock to the all-off clock. Two requests high at once are taken as none.

| State | DAC cells | feed_en | sw_cath | sw_anod | sw_short | test_conn | test_rst |
|---|---|---|---|---|---|---|---|
| idle | off | 0 | 0 | 0 | 0 | 0 | 0 |
| cathodic | code | 0 | 1 | 0 | 0 | 0 | 0 |
| anodic | code | 1 | 0 | 1 | 0 | 0 | 0 |
| shorting | off | 0 | 0 | 0 | 1 | 0 | 0 |
| trim, reset | code | 1 | 0 | 0 | 1 | 1 | 1 |
| trim, integrate and read | code | 1 | 0 | 0 | 1 | 1 | 0 |

The pulse is the unit of refusal. A drive request that is high during the hold-off, during a search or at the clock edge that starts a search is refused, and so is one at a code other than that of the last finished search, or before any search, while any_code is low, and so is every drive request after it, until a shorting request closes sw_short outside a search with no refused request still high, or until reset. A refused request closes no switch and leaves the DAC off, so a phase is never delivered without its partner. A drive request first sampled at the clock edge that closes sw_short is still refused, which sets the shortest shorting request that ends a refusal (see Timing). The refusal is not signalled, but code_ok shows before any request whether a pulse at the code on the pins will be taken. The code check uses the code a pulse was armed with, so a code written in the gap between its phases refuses neither phase. With any_code high, pulses at any code are delivered, and off_code is high from the arming of such a pulse to its shorting phase.

### Trim search

A search runs at the code on code[4:0] when it starts, with the electrode shorted and the half-step unit off. For each of the five trim bits from the MSB, the test node T is held at VMID for two clocks, released for N clocks while the source and sink drive it together, and then strobed. N is the smallest number of clocks, and at least two, for which N us times the code's current reaches 500 pC, so that T moves about 0.1 V for 0.1% of the current at every code and the comparator's offset stays near 0.01% of it. The bit is cleared when T rose, which means that the source was the stronger side. After the fifth bit the half-step unit is switched on, which centres the residual between two steps, and trim_done rises with the searched code on trim_code. A search is taken only when no drive phase has run since the last shorting phase or reset, no drive request is pending, the DAC is off and the code is not 0. A drive request that is high at any time during a search is refused with the rest of its pulse. trim_done falls at the second clock edge after every rising edge of trim_start, whether or not the search is taken, and rises when the search ends. A trim_done still low after that shows that the search was refused, and trim_code, the searched code and code_ok then keep their earlier state. Reset sets the trim to 10000 with the half step on, and no code is searched until the first search ends.

| Code | Integration a bit | Search |
|---|---|---|
| 25 to 31 | 2 clocks | 30 clocks |
| 17 to 24 | 3 clocks | 35 clocks |
| 13 to 16 | 4 clocks | 40 clocks |
| 10 to 12 | 5 clocks | 45 clocks |
| 5 to 9 | 15 - code clocks | 50 to 70 clocks |
| 4 | 13 clocks | 85 clocks |
| 3 | 17 clocks | 105 clocks |
| 2 | 25 clocks | 145 clocks |
| 1 | 50 clocks | 270 clocks |

During the search the trim spans -12.8% to +12.0% of the source current in 0.8% steps, and the half step adds 0.4% after it, so that the trim covers the mismatch of N2 against N10 at code 1 (2.32% sigma at tt in the model's Monte Carlo, doc/montecarlo.md, schematic, commit 0df9a05). The source-to-sink ratio drifts by about 0.5% from code 31 to code 1 (trim_low bench at tt without mismatch, +0.23% at code 31 and +0.76% at code 1, extracted core, commit 82d94bd), and the ratio also moves with temperature and with the stimulus rail (no bench of this project measures that drift), so a search holds for the code, the stimulus-rail voltage and the temperature at which it ran. A controller that changes the code must search again at the new code before the next pulse, which code_ok shows low until then. A trim held while the rail or the temperature moves can leave the balance beyond 0.6% (one tt mismatch sample at code 31, searched at 27 C, 1.2 V and a 3.3 V rail and held at 0 C, 1.32 V and a 3.6 V rail, a case that no bench of this project runs), so the controller also searches again after either has moved; code_ok does not show this. The logic holds one searched code, and a controller that alternates between codes searches at each change. A search at code 31 followed by pulses at the low codes leaves those codes less well balanced (row balance_low_codes, which is not met and is kept to show this). Pulses at the searched code meet the balance at codes 10, 5, 2 and 1 (row balance_working_code).

CI judges that row at tt. `make working_corners` runs the slow and fast corners, with the pulse at codes 5 and 1 and the edge charge at codes 1 and 2 beside it (extracted core, rest schematic, commit 8d43e1b, the settling runs at commit 79e7655, whose circuits are the same):

| Figure | slow | fast |
|---|---|---|
| Balance after a search at its own code, 8 samples, codes 10, 5, 2 and 1 | -0.394% to +0.403% | -0.548% to +0.331% |
| Searched trim codes, 8 samples | 13 to 17 | 13 to 16 |
| Net charge of a 100 us pulse at code 5, rails of 3.0 and 3.6 V | -0.294%, -0.055% | -0.403%, +0.079% |
| Net charge of a 100 us pulse at code 1, rails of 3.0 and 3.6 V | -0.278%, +0.073% | -0.343%, +0.325% |
| Anodic current over its phase against its last 10 us, code 1 | +0.015% to +0.018% | +0.142% to +0.163% |
| Edge charge of a phase at code 1, cathodic and anodic, of a 100 us phase | +0.493%, -0.210% | +0.455%, +0.287% |
| Edge charge of a phase at code 2, cathodic and anodic | +0.264%, -0.151% | +0.264%, +0.146% |
| Settling to 5% at codes 1 and 2 | 894 ns, 602 ns | 708 ns, 436 ns |

The edge charge at codes 1 and 2 is reported and not limited. The cathodic edge carries nearly the same charge at every code (about 5.5 pC, against 9.1 pC at code 31), so against a code-1 phase it is 27 times larger than against a code-31 phase. At fast the code-1 anodic current averaged over its phase is 0.16% above its last 10 us, so it is still falling late in the phase, which the code-31 row phase_recovery does not see.

### Timing

| Parameter | Value | Note |
|---|---|---|
| clock | 1 MHz | |
| hold-off after rst_n rises | 64 clocks | drive requests refused |
| request to switch closed | 2 clocks, 4 at codes 1 and 2 | DAC armed one clock before, three at codes 1 and 2 |
| request fallen to switch open | 2 clocks, 4 at codes 1 and 2 | |
| VCN chain boosted before the switch closes | 2 clocks, 4 at codes 1 and 2 | from the sampling of the drive request |
| VCN within 0.5 mV of its boosted level | 3.14 to 3.65 us after the boost rises | boost bench, slow and fast, 1.8 to 2.8 mV step, schematic bias, clean-clone run at commit 60d4773 |
| minimum gap between two drive requests | 1 clock | |
| shorting request that ends a refused pulse | 3 clocks minimum | |
| trim_start rising to trim_done low | 2 clocks | at every rising edge |
| trim search | 30 clocks at code 31, 270 at code 1 | 5 bits of 4 + N clocks, table above |
| settling of the electrode current to 5% | 136 ns worst | settling bench, slow, extracted core, commit 0095233 |
| level shifter delay | 3.6 ns worst | level_shifter bench, slow at a 3.6 V rail, schematic, commit 0095233 |

### Interface requirements

VMID must be a low-impedance mid-rail. The comparator's test capacitor returns to VMID, so a VMID that moves at the strobe moves T with it; the comparator bench decides correctly at 2 mV with VMID driven through 1 kohm (tt, slow and fast, schematic, commit 0095233). IREF must be a current drawn out of the pin by a source that cannot pull the pin below ground, such as an NMOS mirror; the pin settles near 0.58 V with the benches' 1.5u/40u NMOS mirror. rst_n must be low until both supplies and IREF are up. The controller must end every pulse with a shorting request at least as long as the one that ends a refused pulse, because only such a request lets the next pulse through. After trim_start it must keep its drive requests low until trim_done rises, or for the search's length and two clocks from trim_start when the search is refused. It must search at each code it will pulse at, and again after the stimulus rail or the temperature has moved since the search, or hold any_code high and accept the balance of another code's search.

## Electrical characteristics

Every figure comes from one run of `signoff run` on signoff/simtrode.toml and signoff/core.toml. Min and max are over the corners, rail voltages and mismatch samples named under Conditions, and Typ is the median of the tt runs. The corners are tt (1.2 V, 27 C, 3.3 V rail), slow (ss, 1.08 V, 0 C, 3.0 V rail) and fast (ff, 1.32 V, 70 C, 3.6 V rail), each with the kit's matching resistor, capacitor and HBT corners. The Source column says what was simulated: "extracted core, rest schematic" means that the sink and source mirrors are Magic's extracted netlist of the drawn layout (parallel fingers merged) and the DAC, bias, level shifters, switches and comparator their schematics with junction areas and estimated wire loads. Rows that are not met stand in signoff/pending with their analysis in the design notes.

<!-- characteristics: generated by python -m simtrode.datasheet, do not edit by hand -->
| Parameter | Unit | Min | Typ | Max | Limit | Status | Conditions | Source | Run |
|---|---|---|---|---|---|---|---|---|---|
| INL of source and sink, endpoint fit, DAC schematic, mirrors extracted | LSB | 0.0971 | 0.191 | 0.297 | ≤ 0.5 | pass | tt, slow, fast, 8 mismatch samples each | extracted (capacitance only): dac, mirror_sink, mirror_source, level_shifter, tg, comparator; schematic: bias | linearity, 5c9bb72 |
| DNL of source and sink, DAC schematic, mirrors extracted | LSB | 0.125 | 0.173 | 0.201 | ≤ 0.5 | pass | tt, slow, fast, 8 mismatch samples each | extracted (capacitance only): dac, mirror_sink, mirror_source, level_shifter, tg, comparator; schematic: bias | linearity, 5c9bb72 |
| source against sink at code 31, at the searched trim code, extracted | % | -0.407 | -0.241 | 0.371 | ≥ -0.6, ≤ 0.6 | pass | tt, slow, fast, 8 mismatch samples each | extracted (capacitance only): dac, mirror_sink, mirror_source, level_shifter, tg, comparator; schematic: bias | trim, 5c9bb72 |
| source against sink at code 31 before trim, reported only | % | -1.6 | -0.122 | 0.973 | reported | reported | tt, slow, fast, 8 mismatch samples each | extracted (capacitance only): dac, mirror_sink, mirror_source, level_shifter, tg, comparator; schematic: bias | trim, 5c9bb72 |
| code 31 sink current at 0.6 V electrode against mid-rail, switch included, core extracted | % | -0.0973 | -0.055 | -0.055 | ≥ -1, ≤ 1 | pass | tt, slow, fast, vstim=3.0 | extracted (capacitance only): dac, mirror_sink, mirror_source, level_shifter, tg, comparator; schematic: bias | compliance, 5c9bb72 |
| code 31 source current at rail minus 0.7 V electrode against mid-rail, switch included, core extracted | % | -0.0187 | -0.0149 | -0.0149 | ≥ -1, ≤ 1 | pass | tt, slow, fast, vstim=3.0 | extracted (capacitance only): dac, mirror_sink, mirror_source, level_shifter, tg, comparator; schematic: bias | compliance, 5c9bb72 |
| code 31 current within 5% after each phase edge, extracted | ns | 94 | 100 | 148 | ≤ 500 | pass | tt, slow, fast | extracted (capacitance only): dac, mirror_sink, mirror_source, level_shifter, tg, comparator; schematic: bias | settling, 5c9bb72 |
| on-resistance of each electrode switch over 0.6 V to rail minus 0.7 V | ohm | 136 | 142 | 172 | ≤ 250 | pass | tt, slow, fast, vstim=3.0 | extracted (capacitance only): dac, mirror_sink, mirror_source, level_shifter, tg, comparator; schematic: bias | ron, 5c9bb72 |
| idle power with keep-alive on | uW | 5.12 | 5.12 | 5.12 | ≤ 10 | pass | tt | extracted (capacitance only): dac, mirror_sink, mirror_source, level_shifter, tg, comparator; schematic: bias | power, 5c9bb72 |
| supply power at code 31 less the stimulus rail times the delivered current | uW | 147 | 147 | 147 | reported | reported | tt | extracted (capacitance only): dac, mirror_sink, mirror_source, level_shifter, tg, comparator; schematic: bias | power, 5c9bb72 |
| model current against the transistors at every code | LSB | 0.115 | 0.115 | 0.115 | ≤ 0.2 | pass | tt | model from block figures; extracted (capacitance only): dac, mirror_sink, mirror_source, level_shifter, tg, comparator; schematic: bias | model, 5c9bb72 |
| each phase of the full-scale biphasic pulse against 310 uA, after the trim search | % | -0.455 | -0.455 | -0.455 | ≥ -2, ≤ 2 | pass | tt | extracted (capacitance only): dac, mirror_sink, mirror_source, level_shifter, tg, comparator; schematic: bias | function, 5c9bb72 |
| net charge of the full-scale biphasic pulse after the trim search, of one phase's charge | % | 0.0253 | 0.318 | 0.418 | ≥ -0.6, ≤ 0.6 | pass | tt, slow, fast, vstim=3.0, vstim=3.6 | extracted (capacitance only): dac, mirror_sink, mirror_source, level_shifter, tg, comparator; schematic: bias | function, 5c9bb72 |
| electrode current once both supplies are up in either order, with no request | uA | 1.34e-06 | 1.34e-06 | 1.13e-04 | ≤ 0.1 | pass | tt, slow, fast | extracted (capacitance only): dac, mirror_sink, mirror_source, level_shifter, tg, comparator; schematic: bias | startup, 5c9bb72 |
| failed checks of the self-checking logic bench |  | 0 | 0 | 0 | ≤ 0 | pass | tt |  | logic, 5c9bb72 |
| outputs still unknown after reset in Icarus |  | 0 | 0 | 0 | ≤ 0 | pass | tt |  | logic, 5c9bb72 |
| worst setup slack of the routed logic at slow and fast corners with a 5% derate | ns | 96.6 | 96.6 | 96.6 | ≥ 0 | pass | tt |  | flow, 5c9bb72 |
| worst hold slack of the routed logic at slow and fast corners with a 5% derate | ns | 0.0878 | 0.0878 | 0.0878 | ≥ 0 | pass | tt |  | flow, 5c9bb72 |
| routing and antenna violations of the routed logic |  | 0 | 0 | 0 | ≤ 0 | pass | tt |  | flow, 5c9bb72 |
| sink output resistance at code 31 over the pulse swing, VMID - 0.62 V to VMID + 0.31 V | Mohm | 3.81 | 6.74 | 7.1 | ≥ 3 | pass | tt, slow, fast, vstim=3.0 | extracted (capacitance only): dac, mirror_sink, mirror_source, level_shifter, tg, comparator; schematic: bias | compliance, 5c9bb72 |
| source output resistance at code 31 over the pulse swing, VMID - 0.62 V to VMID + 0.31 V | Mohm | 21.6 | 31 | 35.8 | ≥ 3 | pass | tt, slow, fast, vstim=3.0 | extracted (capacitance only): dac, mirror_sink, mirror_source, level_shifter, tg, comparator; schematic: bias | compliance, 5c9bb72 |
| source against sink at codes 10, 5, 2 and 1 after the code-31 search, worst code | % | -2.98 | 0.764 | 3.55 | ≥ -0.6, ≤ 0.6 | not met, pending | tt, 8 mismatch samples each | extracted (capacitance only): dac, mirror_sink, mirror_source, level_shifter, tg, comparator; schematic: bias | trim_low, 5c9bb72 |
| charge the two edges of a code-31 phase add to the switch-timed rectangle, of a 100 us phase | % | -0.0444 | 0.0295 | 0.0352 | ≥ -0.02, ≤ 0.02 | not met, pending | tt, slow, fast | extracted (capacitance only): dac, mirror_sink, mirror_source, level_shifter, tg, comparator; schematic: bias | settling, 5c9bb72 |
| source against sink at codes 10, 5, 2 and 1, each after a search at its own code, worst code | % | -0.136 | 0.323 | 0.403 | ≥ -0.6, ≤ 0.6 | pass | tt, 8 mismatch samples each | extracted (capacitance only): dac, mirror_sink, mirror_source, level_shifter, tg, comparator; schematic: bias | trim_working, 5c9bb72 |
| net charge of a biphasic pulse of 100 us a phase at codes 5 and 1, each after a search at its own code, of one phase's charge | % | -0.191 | -0.165 | -0.14 | ≥ -0.6, ≤ 0.6 | pass | tt, pulse_code=1, pulse_code=5 | extracted (capacitance only): dac, mirror_sink, mirror_source, level_shifter, tg, comparator; schematic: bias | function, 5c9bb72 |
| charge the two edges of a phase at codes 1 and 2 add to the switch-timed rectangle, of a 100 us phase, with the DAC and feed armed three clocks ahead | % | 0.273 | 0.385 | 0.498 | reported | reported | tt, code=1, code=2 | extracted (capacitance only): dac, mirror_sink, mirror_source, level_shifter, tg, comparator; schematic: bias | settling, 5c9bb72 |
| idle power with the VCN chain at its rest current, worse of all switches open and shorting held | uW | 5.12 | 5.12 | 5.12 | ≤ 6 | pass | tt | extracted (capacitance only): dac, mirror_sink, mirror_source, level_shifter, tg, comparator; schematic: bias | power, 5c9bb72 |
| code-31 sink current averaged over a 100 us phase against its last 10 us, the VCN chain boosted one clock before the switch closes (the logic boosts two clocks ahead) | % | -0.0437 | -0.0373 | -0.0373 | ≥ -0.05, ≤ 0.05 | pass | tt, slow, fast | extracted (capacitance only): mirror_sink; schematic: bias | boost, 5c9bb72 |
| worst steady voltage across any two terminals of any LV device of the channel, every start-up case | V | 1.08 | 1.2 | 1.32 | ≤ 1.32 | pass | tt, slow, fast | extracted (capacitance only): dac, mirror_sink, mirror_source, level_shifter, tg, comparator; schematic: bias | startup, 5c9bb72 |
| worst transient voltage across any two terminals of any LV device of the channel, every start-up case | V | 1.21 | 1.3 | 1.4 | ≤ 1.5 | pass | tt, slow, fast | extracted (capacitance only): dac, mirror_sink, mirror_source, level_shifter, tg, comparator; schematic: bias | startup, 5c9bb72 |
| electrode current 20 to 30 us after the core supply falls in a code-31 cathodic or anodic phase at a 3.0 V rail, trim 00000 and half step off, its switch left closed | uA | 0.0465 | 0.0542 | 0.095 | ≤ 0.1 | pass | tt, slow, fast | extracted (capacitance only): dac, mirror_sink, mirror_source, level_shifter, tg, comparator; schematic: bias | startup, 5c9bb72 |
| level shifter into one tg, worst edge of OUT and OUTB | ns | 2.08 | 2.36 | 3.06 | ≤ 50 | pass | tt, slow, fast, vstim=3.0, vstim=3.6 | extracted (capacitance only): level_shifter, tg | level_shifter, 5c9bb72 |
| wrong decisions of the comparator at +-2 mV, +-50 mV and with T at either rail |  | 0 | 0 | 0 | ≤ 0 | pass | tt, slow, fast | extracted (capacitance only): comparator | comparator, 5c9bb72 |
| each step of the source trim at code 31 against 0.8%, worst of the 31 steps | % | -0.0645 | -0.0143 | 0.0637 | ≥ -0.08, ≤ 0.08 | pass | tt, slow, fast, 8 mismatch samples each | extracted (capacitance only): mirror_source; schematic: bias | trim_steps, 5c9bb72 |
| each side's current averaged over its 100 us phase against its last 10 us, a measure of how fast the cascode gates recover from the phase edges | % | 0.00355 | 0.00431 | 0.0123 | ≥ -0.05, ≤ 0.05 | pass | tt, slow, fast, vstim=3.0, vstim=3.6 | extracted (capacitance only): dac, mirror_sink, mirror_source, level_shifter, tg, comparator; schematic: bias | function, 5c9bb72 |
| trim code of a search asked for 2 us after reset against a search from the settled bias after a shorting phase; 32 when either search did not run |  | 0 | 0 | 0 | ≤ 0 | pass | tt, slow, fast | extracted (capacitance only): dac, mirror_sink, mirror_source, level_shifter, tg, comparator; schematic: bias | startup_search, 5c9bb72 |
| the model's DNL from the block figures, worst side | LSB | 0.0332 | 0.0332 | 0.0332 | ≤ 0.5 | pass | tt | model from block figures; extracted (capacitance only): dac, mirror_sink, mirror_source, level_shifter, tg, comparator; schematic: bias | model, 5c9bb72 |
| wrong decisions of the comparator at +-2 mV, +-50 mV and with T at either rail |  | 0 | 0 | 0 | ≤ 0 | pass | tt, slow, fast | extracted (with wire resistance): comparator | comparator, 5c9bb72 |
| trip point on the RC netlist with no mismatch, from 41 strobes 0.1 mV apart; T moves about 0.1 V for each 0.1% of current in a search bit, so 1 mV is 0.001% of the current, 1/800 of a 0.8% trim step and a seventh of the 6.9 mV mismatch sigma, and it leaves half of the 2 mV decision of row comparator_decisions to kickback | mV | -0.25 | -0.15 | -0.15 | ≥ -1, ≤ 1 | pass | tt, slow, fast | extracted (with wire resistance): comparator | comparator_offset, 5c9bb72 |
| sink output against the feed at code 31, against 10, with wire resistance; a source or ground path that degenerates one branch more than its partner shows here | % | -0.32 | -0.127 | -0.104 | ≥ -0.5, ≤ 0.5 | pass | tt, slow, fast | extracted (with wire resistance): mirror_sink | core_sink, 5c9bb72 |
| source output against its 31 uA input at the reset code, against 10.04, with wire resistance | % | -0.475 | -0.291 | -0.248 | ≥ -0.55, ≤ 0.55 | pass | tt, slow, fast | extracted (with wire resistance): mirror_source | core_source, 5c9bb72 |
| worst unit of the drawn array against the mean unit, thermometer code swept into OUT held at the sink input's level for 16 uA, VBP and VBPC at the bias's levels, no mismatch; the limit is one sigma of a unit's mismatch (0.7%), so the drawing adds less to the channel's 0.5 LSB than any single unit's mismatch does | LSB | 3.99e-04 | 4.24e-04 | 4.39e-04 | ≤ 0.007 | pass | tt, slow, fast | extracted (with wire resistance): dac | dac, 5c9bb72 |
| worst code of the drawn array against the line through codes 0 and 31, same sweep; the limit is one sigma of the mid-scale INL that unit mismatch gives (0.7% times the square root of 15.5 times 15.5 over 31), a small share of the channel's 0.5 LSB, which the mirrors mostly take | LSB | 0.00263 | 0.00279 | 0.0029 | ≤ 0.02 | pass | tt, slow, fast | extracted (with wire resistance): dac | dac, 5c9bb72 |
| level shifter into one tg, worst edge of OUT and OUTB, with wire resistance | ns | 2.54 | 2.73 | 3.37 | ≤ 50 | pass | tt, slow, fast, vstim=3.0, vstim=3.6 | extracted (with wire resistance): level_shifter | level_shifter, 5c9bb72 |
| pull-down current against the opposing pull-up at half the rail, the weaker edge |  | 2.47 | 5.72 | 10.2 | reported | reported | tt, slow, fast, vstim=3.0, vstim=3.6 | extracted (with wire resistance): level_shifter | level_shifter, 5c9bb72 |
| OUT with VSTIM up and VDD still at zero, so that the switch stays open | V | -2.79e-09 | 3.94e-09 | 4.66e-08 | reported | reported | tt, slow, fast, vstim=3.0, vstim=3.6 | extracted (with wire resistance): level_shifter | level_shifter, 5c9bb72 |
| OUTB with VSTIM up and VDD still at zero | V | 3 | 3.3 | 3.6 | reported | reported | tt, slow, fast, vstim=3.0, vstim=3.6 | extracted (with wire resistance): level_shifter | level_shifter, 5c9bb72 |
| largest voltage across any two terminals of the LV inverter over the whole run, edges included | V | 1.11 | 1.22 | 1.33 | reported | reported | tt, slow, fast, vstim=3.0, vstim=3.6 | extracted (with wire resistance): level_shifter | level_shifter, 5c9bb72 |
| on-resistance of the drawn switch with its wires, either way at 310 uA over 0.6 V to rail minus 0.7 V | ohm | 141 | 146 | 176 | ≤ 250 | pass | tt, slow, fast, vstim=3.0 | extracted (with wire resistance): tg | tg, 5c9bb72 |
| charge on the electrode side B of an open switch, of a 1 V swing about mid-rail; three switches at 35 fF hold 0.1 pC over 1 V, half the 0.02% edge-charge limit of a code-1 phase | fF | 26.7 | 27.6 | 28.5 | ≤ 35 | pass | tt, slow, fast | extracted (with wire resistance): tg | tg, 5c9bb72 |
<!-- end of generated characteristics -->

LV stress is read by the start-up bench from every terminal pair of each sg13_lv device, in a record of every node of each case. The highest voltage inside a case's steady window is judged against the steady row and the highest over the whole record against the transient row. The cases with no request, with the reference missing, with a search and with the core supply lost read their window from 90 to 100 us. Two more cases hold a code-31 cathodic and a code-31 anodic phase from 61 to 95 us with both supplies up at a 3.6 V rail, and read their window from 84 to 94 us inside the phase, so the DAC enable and the switch edges at both ends of the phase fall in the transient reading. These two cases feed neither the electrode current with no request nor the core-lost figure. The two core-lost cases run at a 3.0 V rail with the trim bits at 00000 and the half step off, the smallest source array. The anodic tail grows with the source units that are on, and near the reset trim code, where searches end, it exceeds 0.1 uA at fast: 0.095 uA in the deck's own case, 0.108 uA at the reset trim code 10000 with the half step on, near where a search ends, and 0.115 uA at 11000 with the half step on and a 3.6 V rail; the rail alone moves it by less than 1 nA and the cathodic tail stays at 0.025 uA (the start-up deck's core-lost cases run once at fast with their trim bits and rail changed, every drawn block extracted, commit 0b0c5e5). The specification sets no limit for a lost core supply; the 0.1 uA is the project's own. When all 31 DAC cells switch on, VBPC dips by 60 mV at tt and 75 mV at fast, held by its 1 pF to VDD, and the transient figure comes from the enable gate inside the sink mirror, whose inner node rises about 0.1 V over VDD as a search starts (start-up bench, extracted core, rest schematic, commit 54a59c1).

![Transfer curve, INL and DNL of both sides, transistors and model](transfer.png)

![Trim search and full-scale pulse, function bench at tt](pulse.png)

![Settling of the electrode current at both edges of each phase](settling.png)

Each plot names its bench, corner and commit in its title, and is made by `make datasheet` (simtrode/plot.py) from the runs of `make test`.

## Model

The Python model (simtrode/model.py) gives each code's sink and source current, INL and DNL, the code that the trim search finds and the balance after the search, from block figures that the model bench measures at the same corner. It has no fitted factor.

### Equations

At code c the DAC delivers units 0 to c - 1 and the keep-alive into N1:

    Iin(c) = u(0) + ... + u(c - 1) + Ika

The sink output and the N2 feed mirror this input with ratios that change with it, and the source array mirrors the feed at trim code t with the half step h on or off:

    Isink(c) = Rsink(Iin) Iin
    Ifeed(c) = F(Iin) Iin
    Isource(c, t, h) = A(t, h) L(Ifeed) / L(Itrim) Ifeed

A(t, h) is the array's ratio (output against PR1's input) at each trim code, measured with the feed of each searched code (1.1, 2.1, 5.1, 10.1 and 31.1 uA) into PR1, Itrim is the row's input nearest the feed, and L(I) is the ratio at the reset code against the input current. Each row is divided by the reset code's ratio at its own current and interpolated between rows. Ratios between measured input currents are interpolated linearly. At an electrode voltage V each side moves by its code-31 output conductance, scaled with its current:

    Isink(c, V) = Isink(c) + (V - VMID) / Rout,sink x Isink(c) / Isink(31)
    Isource(c, V) = Isource(c) - (V - VMID) / Rout,source x Isource(c) / Isource(31)

The search runs as the logic runs it, at its code (31, or the working code) with the electrode at VMID and the half step off. From trim code 10000, each of the five bits from the MSB is cleared when Isource - Isink exceeds the comparator offset (zero unless given, and divided by N/2 for a search that integrates N clocks), and a tie keeps the bit. A search at code 0 is refused. The half step is on after the search. The balance at code c is Isource(c, t, 1) / Isink(c) - 1. The untrimmed balance is taken at the reset code with its nominal ratio of 1.004 divided out, as the trim bench reports it. INL and DNL use the endpoint fit of the linearity bench.

### Parameters

The model bench (`signoff sim signoff/simtrode.toml model --corner tt`) measures every figure in DC on the linearity bench's own netlist. Bench sources hold a block's input or output through 0.01 ohm while a figure is taken, and are left at 1e15 ohm or 0 A for the staircase, which then runs as in the linearity bench. ngspice draws each device's mismatch in netlist order, so the block figures and the staircase see the same devices in a mismatch sample. The bench writes the figures to model.json in its run folder.

| Figure | Meaning | Measurement | tt |
|---|---|---|---|
| unit_ua | the 31 DAC unit currents | DIN held at its level for 16 uA, thermometer code swept from 0 to 31, each unit being the step it adds | 0.9982 to 0.9990 uA |
| keepalive_ua | keep-alive into N1 | operating point of its device in the bias | 0.1195 uA |
| sink_input_ua, sink_ratio | N10 against N1 | bench current of 0 to 31 uA into DIN, cathodic switch closed, electrode held at VMID | 10.270 at 1.12 uA, 9.935 at 31.12 uA |
| sink_rout_mohm | sink output resistance at code 31 | electrode held at VMID - 0.62 V and VMID + 0.31 V, the load's own current taken out | 8.66 Mohm |
| feed_input_ua, feed_ratio | N2 against N1 | PR gate held at its level for 31 uA, N2's current as the change from N2 off | 1.0259 at 1.12 uA, 0.9943 at 31.12 uA |
| trim_input_ua, trim_ratio, trim_ratio_half_off | source array at each trim code, half step on and off, at each searched code's feed | the feed of codes 1, 2, 5, 10 and 31 drawn from the PR gate, N2 off, trim code swept | 10.0127 at the reset code at 31.1 uA and 10.0687 at 1.1 uA, steps 0.7952 to 0.7959% at 31.1 uA and 0.7887 to 0.7994% at 1.1 uA, half step 0.3979% (clean-clone run at commit 60d4773) |
| source_input_ua, source_ratio | source array at the reset code against its input | 0.1 to 32.1 uA drawn from the PR gate | 10.068 at 1.1 uA, 10.013 at 31.1 uA |
| source_rout_mohm | source output resistance at code 31 | as for the sink | 38.7 Mohm |
| comparator_offset_ua | current difference at which the comparator turns | not measured, zero | 0 |
| unit_gm_id, keepalive_gm_id, sink_gm_id, source_gm_id | gm/ID of the DAC unit source, the keep-alive device, the N1 pair and the PR1 pair, for the Monte Carlo only | operating points of the first two; d(ln I)/dV of the diode voltage against the input current for the pairs | 6.34, 6.47, 24.9 to 8.96 and 23.4 to 6.78 per V from code 1 to 31 |

Note that the output resistances include the electrode switch, and that the sink and source figures are taken with the 10 Mohm load shunt's current removed.

### Agreement with the transistors

The bench compares the model with the transistor staircase of the same run at the electrode voltage of each code's window. The row model_agreement holds the worst difference over both sides and every code (err_lsb, in LSB of 10 uA, sign kept) to 0.2 LSB at tt. The row model_dnl holds the model's own DNL to 0.5 LSB at tt, so a DAC unit that is wrong in the netlist fails it (planted fault doubled_dac_unit). Run at tt without mismatch, working tree after commit 7ae293a:

| Figure | Model | Transistors |
|---|---|---|
| Worst difference, model minus transistors | +0.120 LSB (source, code 1) | |
| Difference at every other code | within 0.02 LSB | |
| INL, sink / source | 0.119 / 0.149 LSB | 0.116 / 0.147 LSB |
| DNL, sink / source | 0.030 / 0.033 LSB | 0.027 / 0.148 LSB |
| Searched trim code | 8 | 8 (trim bench) |
| Balance at code 31 after the search | +0.212% | +0.231% (trim bench) |
| Untrimmed balance at code 31 | -0.187% | -0.17% (trim bench) |
| Worst balance at codes 10, 5, 2, 1 after the search | +0.570% (code 1) | +0.77% (trim_low bench, code 1) |

The one large difference is the source at code 1. The staircase gives each code 1.5 us, and at code 1 the source has not settled in its window (10.35 uA against 11.55 uA in DC), because a 1 uA feed charges the PR gate. The same step sets the transistors' source DNL. The model is a DC model, so its DNL is that of the settled staircase.

With the planted fault (a second DAC cell on EN12) the model bench at tt gave a model DNL of +0.937 LSB at code 13 (2 x 31/32 - 1 for a doubled unit against the endpoint fit) and the transistors 0.948 LSB, and model_dnl failed. err_lsb stayed at 0.120.

The same bench with two mismatch samples at tt (`--samples 2`) moved the block figures and the model with them. Each sample's block figures and staircase come from one netlist, so they share the sample's draws.

| Figure | Sample 1 | Sample 2 |
|---|---|---|
| Worst difference, model minus transistors | +0.129 LSB | +0.128 LSB |
| Sink INL, model / transistors | 0.065 / 0.063 LSB | 0.094 / 0.094 LSB |
| Worst INL, model | 0.065 LSB | 0.144 LSB |
| Searched trim code, model | 8 | 8 |
| Balance at code 31 after the search, model | -0.128% | +0.361% |
| Untrimmed balance at code 31, model | -0.526% | -0.039% |

The worst difference is again the unsettled source at code 1 in both samples. The model bench took 105 to 150 s of CPU at tt without mismatch in three runs, in one ngspice run on one thread.

### Monte Carlo

`make montecarlo` runs the model bench at tt, slow and fast without mismatch and then draws the model's mismatch 1,000 times (fixed seed, the same draws at each corner) around each corner's block figures into doc/montecarlo.md and two plots. For each corner and each of codes 31, 10, 5, 2 and 1 it gives the share of draws whose search at that code ends at either end of the trim range and the share beyond 0.6% after it. It runs outside CI. Each matching device's current error is gm/ID times its threshold offset plus its current-factor error. The offsets are from the kit's mismatch figures (3.9 mV um for LV NMOS and 2.2 mV um for LV PMOS, current factor 0.5% um and 0.33% um, and 4 nm of width and 2 nm of length), and the gm/ID of each device at each code from the block figures above. The devices are the 31 DAC unit sources, the keep-alive device, the bottom devices of the N1, N10 and N2 pairs, and PR1, PR10, the five trim groups and the half step of the source array. The top device of each self-cascoded pair is left out, since the bottom device sets the pair's current, and the bias reference is left out, since it moves both sides alike.

The run at commit c2e5297 took its block figures from the model bench at tt without mismatch and set them beside the 8 transistor samples at tt of the linearity, trim and trim_low benches (`signoff sim ... --corner tt --samples 8`, same commit). Those benches draw their mismatch on other netlists than the model bench, so the samples compare as distributions only, not sample by sample.

| Figure | Model mean | Model sigma | Transistor samples | Inside the model's 3 sigma |
|---|---|---|---|---|
| INL, worst side | 0.168 LSB | 0.054 LSB | 0.122 to 0.265 LSB | 8 of 8 |
| DNL, worst side | 0.042 LSB | 0.015 LSB | 0.145 to 0.161 LSB | 0 of 8 |
| Untrimmed balance at code 31 | -0.18% | 0.84% | -1.08 to +1.64% | 8 of 8 |
| Trimmed balance at code 31 | -0.00% | 0.24% | -0.37 to +0.42% | 8 of 8 |
| Trimmed balance, worst of codes 10, 5, 2, 1 | +0.34% | 1.54% | -1.02 to +4.88% | 8 of 8 |
| Searched trim code | 7.7 | 1.1 | | |

The DNL disagrees. In every transistor sample the worst DNL is one of the two source steps on either side of code 1, whose reading has not settled in its 1.5 us window (0.148 LSB at tt without mismatch), while the model gives the DNL of the settled staircase. The model's spread of the trimmed balance is that of the half step's quantisation on top of a wider untrimmed spread, so its 3-sigma range (0.72%) is wider than the half step's plus or minus 0.4% that bounds it. In 70% of the model's draws the worst of codes 10, 5, 2 and 1 misses 0.6% after a code-31 search, and the transistors missed in 7 of 8 samples.

![Model INL and DNL over 1,000 draws, tt transistor samples in red](montecarlo_linearity.png)

![Model balance and searched code over 1,000 draws, tt transistor samples in red](montecarlo_balance.png)

## Logic implementation

simtrode_ctrl is synthesised, placed and routed by the PDK's stock OpenROAD-flow-scripts flow (platform ihp-sg13g2) through `make flow`, which runs flow/flow.py with the configuration flow/config.mk and the constraints flow/constraint.sdc. The flow repairs the slow and fast corners together, with a hold margin of 0.1 ns, and runs on one thread. The routed block is then timed by OpenSTA on the final database and its SPEF (OpenRCX with the platform's single set of rules), in one session for each corner, with set_timing_derate -early 0.95 and -late 1.05 on cells and nets. The platform ships one set of extraction rules, so both corners use the same nominal wire RC. The cell corners are the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, which span the channel's 0 to 70 C. The same script counts the detailed router's DRC errors and the antenna violations of the routed database.

### Cells and area

| Item | Value |
|---|---|
| Standard cells, fill excluded | 917 |
| Flip-flops (sg13g2_dfrbpq_1, asynchronous reset) | 97 |
| Clock gate (sg13g2_slgcp_1, instantiated in the RTL) | 1 |
| Clock buffers and dummy loads | 29 and 7 |
| Hold delay cells (sg13g2_dlygate4sd3_1) | 40 |
| Cell area | 13,710 um2 |
| Core | 168 by 166 um, 28,022 um2 |
| Die, with the power ring | 204 by 204 um |

The clock tree behind the clock gate is three buffers deep, so no clock buffer drives more than the Liberty fanout limit of 8. The tree builder's dummy loads (clkload0 to clkload6) are inverters with no output net, which OpenSTA lists as below their minimum capacitance and without parasitics. They are the only drivers the timing script allows to be unannotated.

### Timing budgets

The clock is 1 MHz, with 1 ns of setup uncertainty and 0.1 ns of hold uncertainty. Every input is driven by sg13g2_buf_2 and every output is loaded with 10 fF.

| Ports | Source or load | Input or output delay, max | Min |
|---|---|---|---|
| rst_n, code[4:0], cath_req, anod_req, short_req, trim_start, any_code | implant controller on the same clock | 400 ns | 0 ns |
| comp_out | comparator, read two clocks after comp_clk rises, timed as one | 300 ns | 0 ns |
| every output | kit buffer, then a level shifter, switch or DAC cell that must settle inside the next clock | 500 ns | 0 ns |

### Results

| Figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|
| Worst setup slack | 96.55 ns | 97.98 ns |
| Worst hold slack | 0.347 ns | 0.088 ns |

The routed database has no DRC error left by the detailed router and no antenna violation.

The flow pads the input paths, whose minimum delay is zero, with delay cells for hold. The setup slack is set by code_ok, which compares the code pins with the searched code in logic alone, so its path runs from the 400 ns input budget to the 500 ns output budget. These figures come from `make flow` (flow/flow.py) on the logic and constraints of commit 82d94bd, in which the stock flow took 260 s of wall time and 264 s of CPU time on one core. The path reports list the recovery checks of rst_n first.

### Power in idle

The idle figure of the power bench is the worse of two rest states, every switch open and shorting held (short_req high, sw_short closed), each the channel's power plus the logic's. `make gates` runs the stock flow's synthesis step alone, with the configuration of the flow above, and Yosys's write_spice writes its netlist (774 cells of 38 kinds, 97 of them flip-flops, at commit 82d94bd) as a subcircuit of the kit's cell netlists. Yosys reads the kit's cell models cut down to their ports, since it cannot parse their specify blocks, and simtrode/gates.py adds the supplies and takes each instance's pins by name, because the clock gate's model lists GATE before CLK while its subcircuit has CLK first. A deck of its own (benches/power_logic.sp) runs it once for each state on the corner's models, on its own supply, with the 1 MHz clock driven through a kit buffer on that supply. It starts in the state after the hold-off, set by `.ic` on each flip-flop's slave latch. Every flip-flop is at its reset state with `ready` high, and with shorting held the short request's sampler, both stages of the request pipeline, both bits of the delayed request and sw_short are high as well. The deck runs with 300 Gohm node shunts, which add about 0.01 uW to the logic's figure (design notes). Clocking the netlist through the 64-clock hold-off instead would take about 35 CPU minutes (from a hand deck of the gate netlist at tt, commit 5ae1fee, in the design notes). Over two clock periods the clock gate stays shut, and the bench fails if it opens, if `ready` falls or if sw_short leaves its state. The channel deck (benches/power.sp) reads the open state from 20 to 30 us and shorting held from 60 to 70 us, 5 us after the short switch closes behind a code-31 pulse. In both states the boost is low, so the VCN chain runs at its rest current of 0.25 uA.

| State | Channel, VDD | Channel, VSTIM | Logic | Total |
|---|---|---|---|---|
| every switch open | 2.03 uW | 2.69 uW | 0.392 uW | 5.12 uW |
| shorting held | 2.03 uW | 2.70 uW | 0.394 uW | 5.12 uW |

These figures come from the power bench at tt (mirrors extracted, rest schematic) in the clean-clone run at commit 60d4773. With the VCN chain at a fixed 1 uA the rail share was 5.68 uW (commit 36abfe9). The gated clock runs in the hold-off, in a search, at a request or trim_start edge, through each phase change and while a drive switch is closed or the DAC is on, and it stops in every steady state. At rest the clock therefore reaches only the 7 request samplers and the clock gate's latch. The overhead figure at code 31 is the channel's alone, since the logic with its clock gate open was not simulated on transistors.

## Layout

The sink and source mirrors are drawn by layout/core.py. In the sink cell (160 by 65 um) the top devices of N1, N2 and N10 fill four rows of 48 fingers of 5u/2u in two-finger units, and their bottom devices one row of 24 fingers of 5u/2.2u. Each row's pattern is mirrored about the cell's centre line, and the rows above and below the bottom row are mirrored in y, so every device has its centroid on the centre. The switch row below the array is drawn as 24 islands of two fingers, one under each bottom finger's source and joined to it by its own metal 3 strap, so that N1, N2 and N10 see the same source path per finger, and a metal 2 and 3 plate over the row's tap strip returns all three switches to ground at one potential. Each bottom drain has a metal 4 strap across the four top rows, its width in proportion to the fingers it serves. The enable gate sits beside the switch row, and the HV cascodes in two rows above the array. The source cell (152 by 247 um) builds PR1, PR10 and the five trim groups from one unit device, a 1u/2u bottom finger under a 4u/1u top finger on its own 0.4u HV PMOS rail switch finger. It holds 6 row pairs of 26 slots of two units (306 units and 6 dummies), and slot (k, p) and slot (5 - k, 25 - p) hold the same devices, so every device but PR1 and the half step, which share the slot nearest the centre, has its centroid at the centre. The whole LV array sits in one n-well on VSTIM with tap lines between the row pairs, and the HV cascode, gate switches, keepers, enable gate and clamp sit in two bands below it. Each source unit's inner node has a metal 4 strap from its bus below the bottom row to the same net's bus above the top row. In both cells dummy fingers close every row, and every port is labelled on metal 3.

The core is signed off on Magic's RC netlist, every finger its own device, in signoff/core.toml, whose DC bench reads both ratios at code 31 (rows sink_ratio and source_ratio). The channel benches simulate the capacitance-only netlist with parallel fingers merged, which runs about thirty times faster. `make rc` compares the two. Its DC sweep of the mirrors alone (benches/records/core_codes.sp, the core bench with the source input following the sink input from 31 uA down to 1 uA) gives the ratios at each code on both netlists, at tt, commit c6ad9ae:

| Code | Sink ratio, capacitance only | Sink ratio, RC | Source ratio, capacitance only | Source ratio, RC |
|---|---|---|---|---|
| 31 | -0.047% | -0.127% | -0.272% | -0.309% |
| 20 | -0.046% | -0.102% | -0.121% | -0.139% |
| 10 | -0.044% | -0.075% | +0.031% | +0.037% |
| 5 | -0.041% | -0.059% | +0.117% | +0.150% |
| 2 | -0.037% | -0.045% | +0.188% | +0.287% |
| 1 | -0.034% | -0.040% | +0.261% | +0.469% |

The wire resistance moves the sink ratio by at most 0.08% and the source ratio by at most 0.21% (at code 1, 0.02 uA), which bends the transfer curve by under 0.01 LSB. The target then runs the trim and linearity benches at tt without mismatch on the merged netlist and on the RC netlist. At commit 78af8a3 the merged netlist gave INL 0.148 LSB and DNL 0.150 LSB, and a trimmed balance of +0.231% at trim code 8 (untrimmed -0.172%). The two RC runs of that commit had not finished after 145 CPU minutes each (157 minutes of wall time), against about a minute for the merged ones, and were stopped unfinished, so no RC figure of the channel benches exists yet (open item rc_channel_runs).

![Drawn sink mirror](layout_mirror_sink.png) ![Drawn source mirror](layout_mirror_source.png)

The other analog blocks but the bias are drawn too, each by its own script in layout/ and signed off alone on Magic's RC netlist in its own configuration (signoff/tg.toml, signoff/level_shifter.toml, signoff/comparator.toml and signoff/dac.toml), with DRC, LVS, its rows and a planted layout fault. The channel benches simulate every drawn block from its capacitance-only netlist with parallel fingers merged. The bias and the kit buffers that stand in for the logic's outputs are simulated from their schematics, and the Source column of the characteristics table names, for each figure, the blocks that its bench simulated extracted.

| Block | Size | Drawing |
|---|---|---|
| tg | 168 um² | HV NMOS of four 5u fingers and HV PMOS of eight 8.5u fingers side by side, B on the inner diffusions |
| level_shifter | 10.0 by 17.1 um | pull-downs and pull-ups as mirror images about the cell's centre line, LV inverter in its own VDD well, rails through at both sides |
| comparator | 53.8 by 56.4 um | every matched pair in two fingers a device, ABBA about the centre line, dummies at both ends of each group, each pair's rails side by side between supply shields |
| dac | 76.4 by 51.6 um | 31 units in a 7 by 5 grid inside a ring of dummies, unit 0 at the centre and each later pair of units point-symmetric about it |

In every switch the channel puts the electrode on B, which the layout places on the inner diffusions, shared by two fingers each (the shorting switch has VMID on A). The electrode side of an open switch then carries 27 to 29 fF against 31 to 33 fF on A (tg bench, RC netlist, tt, slow and fast, commit 6f8aeb8), and the three switches on the electrode are alike. The level shifter's pull-downs are drawn in two fingers each, so that both sides are mirror images; the narrower HV fingers give 6 to 7% more current than the schematic's single fingers, which LVS merges.

In the comparator both nodes of every pair get only end diffusions and alike wiring, and on the extracted netlist their capacitances agree within 0.03 fF (drain_p 40.79 fF, drain_n 40.78 fF). The drawing alone gives a trip point of -0.15 mV at tt and slow and -0.25 mV at fast (comparator_offset, RC netlist, no mismatch, commit bac6d3f), against a limit of 1 mV, which is 1/800 of a trim step. The wiring slows a decision from 1.1 to 7.3 ns at tt, still small against the 1 us clock. The CLKB port is drawn as a labelled stub, because no device of the schematic uses it.

The DAC's units are ordered so that every partial sum of the thermometer sequence has its centroid at the array's centre after every odd code and half a unit pair from it after every even code. Counted in units of one edge unit's gradient error, the worst partial-sum error is 1.0 for a linear gradient in x or y and 0.90 for a quadratic one, against 1.81 and 8.69 for the same units placed row by row. Every rail is fed from trunks at both ends of the array, and each enable has its own metal 3 track to the array's lower edge. Without mismatch the drawn array reads a DNL of 0.0004 LSB and an INL of 0.003 LSB at every corner (dac bench, RC netlist, commit fea2a3f). Its OUT node carries 159 fF of wiring, against the 150 fF that the schematic estimated.

![Drawn electrode switch](layout_tg.png) ![Drawn level shifter](layout_level_shifter.png) ![Drawn comparator](layout_comparator.png) ![Drawn DAC](layout_dac.png)

## Verification

`make test` makes the gm/ID tables and the logic, draws and extracts every drawn block, runs pytest, and then `signoff run` on signoff/simtrode.toml (every channel bench at tt, slow and fast, with 8 mismatch samples where matching matters, the model, logic and flow rows, and three planted faults) beside the five block configurations, one after another: comparator, core (both mirrors), dac, level_shifter and tg, each with DRC, LVS, its rows on Magic's netlist with wire resistance and a planted layout fault. Each fault is a slip that a designer could make in its domain, and a row or check must catch it.

| Fault | Domain | Caught by |
|---|---|---|
| source mirror's n-well tied to VDD in the layout script | layout | LVS of signoff/core.toml |
| N10 fingers joined to their switch straps through the thin n10s rail in the layout script | layout | sink_ratio of signoff/core.toml, on the RC netlist |
| the n-well strip that joins the switch's PMOS well to its tap left out of the layout script | layout | LVS of signoff/tg.toml |
| the keeper's drain riser landed on the OUTB track instead of OUT in the layout script | layout | LVS of signoff/level_shifter.toml |
| the DAC cascode gates drawn to VBP in the layout script | layout | LVS of signoff/dac.toml |
| the CLK shield rail above the comparator's input-pair drain rails left out of the layout script | layout | comparator_offset of signoff/comparator.toml, on the RC netlist |
| switch PMOS body on VSS, in the schematic and in the drawing | circuit and layout | compliance_sink of signoff/simtrode.toml, from the extracted switch |
| one DAC unit doubled, in the schematic and in the drawing | circuit and layout, moves the model | model_dnl of signoff/simtrode.toml |
| comparator polarity inverted in the SAR | logic | logic_bench of signoff/simtrode.toml |

The whole clean-clone `.ci/run` at commit 5c9bb72, on 8 cores with an empty HOME, took 18.0 minutes of wall time and 121 CPU minutes of user time, and exited 0. Each block configuration ended SIGNOFF PASS with its fault caught. signoff/simtrode.toml ended SIGNOFF OPEN: 32 of 34 rows met, balance_low_codes (3.55% at tt sample 6) and edge_charge (-0.0444% at slow) open in signoff/pending as out of reach, and its three faults caught in 166 s. The core's RC rows took 447 s of the side lane. The README lists each bench's CPU minutes from that run.


# simtrode datasheet

simtrode is one biphasic current-stimulator channel for a retinal implant on IHP SG13G2. It sinks, then sources, a 5-bit current of 10 to 310 uA into the electrode, and shorts the electrode to mid-rail between pulses. A trim search before stimulation matches the source to the sink.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, 0 | core and logic |
| VSTIM | supply | 3.0 to 3.6 V | stimulus rail, n-well of the source mirror and of every HV PMOS |
| VMID | supply | VSTIM/2 | mid-rail from the system, shorting and comparator reference |
| IREF | input | 1 uA drawn out of the pin | DAC reference |
| ELEC | output | 0.6 V to VSTIM - 0.7 V while driving | electrode |
| clk, rst_n | input | VDD | 1 MHz clock, active-low reset |
| code[4:0] | input | VDD | stimulus amplitude, 10 uA a step, synchronous to clk |
| cath_req, anod_req, short_req | input | VDD | phase requests, one at a time |
| trim_start | input | VDD | starts a trim search on its rising edge, after a shorting phase or reset with no drive request pending |
| trim_done, trim_code[3:0] | output | VDD | search finished, searched code |

## Operation

Release rst_n once both supplies and IREF are up. For 64 clocks after reset the logic takes no request, since VCN and VCP need about 42 us to settle within 5 mV at the slow corner. A trim_start raised in that time is kept, and its search starts when the hold-off ends. A drive request raised in that time is refused until it falls.

Requests are sampled on the rising clock edge. A drive phase arms the DAC (and for the anodic phase the N2 feed) one clock before its switch closes, and each switch opens two clocks after its request falls, so the delivered phase is as long as the request. Every change of switch passes through one clock with all switches open. The code is latched at the first drive phase after shorting or reset, so a code written in the gap applies to the next pulse. Two drive phases need a gap of at least one clock between their requests. With no gap the later phase loses its first clock to the all-off clock.

A search runs at code 31 with the electrode shorted. For each trim bit from the MSB, the test node T is held at VMID for two clocks, released for two clocks while source and sink drive it together, and then strobed. The bit is cleared when T rose. The search takes 24 clocks, and the half-step unit is off while it runs. A search is taken only when no drive phase has run since the last shorting phase or reset, no drive request is pending and the DAC is off. A drive request that is high at any time during a search is refused until it falls, so it is delivered whole at its next rising edge.

| State | DAC cells | feed_en | sw_cath | sw_anod | sw_short | test_conn | test_rst |
|---|---|---|---|---|---|---|---|
| idle | off | 0 | 0 | 0 | 0 | 0 | 0 |
| cathodic | code | 0 | 1 | 0 | 0 | 0 | 0 |
| anodic | code | 1 | 0 | 1 | 0 | 0 | 0 |
| shorting | off | 0 | 0 | 0 | 1 | 0 | 0 |
| trim, reset | all 31 | 1 | 0 | 0 | 1 | 1 | 1 |
| trim, integrate and read | all 31 | 1 | 0 | 0 | 1 | 1 | 0 |

## Layout

The sink and source mirrors are drawn by layout/core.py. In the sink cell (157 by 67 um) the top devices of N1, N2 and N10 fill four rows of 48 fingers of 5u/2u in two-finger units, and their bottom devices one row of 24 fingers of 5u/2.2u. Each row's pattern is mirrored about the cell's centre line, and the rows above and below the bottom row are mirrored in y, so every device has its centroid on the centre. The switches, the HV cascodes and the enable gate sit below the array. The source cell (147 by 225 um) builds PR1, PR10 and the trim units from one unit device, a 1u/2u bottom finger under a 4u/1u top finger on its own 0.4u HV PMOS rail switch finger. It holds 6 row pairs of 25 slots of two units, and slot (k, p) and slot (5 - k, 24 - p) hold the same devices, so every device but PR1 and the half step, which share the slot nearest the centre, has its centroid at the centre. The whole LV array sits in one n-well on VSTIM with tap lines between the row pairs, and the HV cascode, gate switches, keepers, enable gate and clamp sit in two bands below it. In both cells dummy fingers close every row, and every port is labelled on metal 3.

![Drawn sink and source mirrors](core.png)

## Performance

Every figure below comes from one clean-clone `.ci/run` on this machine at commit bed69da, which ran `signoff run` on signoff/core.toml and signoff/simtrode.toml. The sink and source mirrors are simulated from their extracted layout (Magic's netlist with parallel fingers merged), and the DAC, bias, level shifters, switches and comparator from their schematics; signoff marks such rows "on the schematic", since not every cell of a bench is drawn. The corners are tt (1.2 V, 27 C, 3.3 V rail), slow (ss, 1.08 V, 0 C, 3.0 V rail) and fast (ff, 1.32 V, 70 C, 3.6 V rail). Rows marked (review) are the project's own rows for findings of the design review. Every item that fails in that run stands in signoff/pending with its best figure. No figure comes from the model yet, since it is not built.

| Figure | Limit | Result | Status | Run |
|---|---|---|---|---|
| INL, sink and source | at most 0.5 LSB | 0.2766 LSB at slow sample 6; from 0.0919 to 0.2766 | pass | linearity, 8 samples at each corner, extracted core, bed69da |
| DNL, sink and source | at most 0.5 LSB | 0.1614 LSB at tt sample 7; from 0.1006 to 0.1614 | pass | linearity, 8 samples at each corner, extracted core, bed69da |
| Source against sink at code 31, trimmed | at least -0.6, at most 0.6 % | -0.42037 % at fast sample 2; from -0.42037 to 0.4154 | pass | trim, 8 samples at each corner, extracted core, bed69da |
| Source against sink at code 31, untrimmed, reset ratio divided out (reported only) | none | -0.51022 % at tt sample 1; from -1.1468 to 1.7994 | stretch | trim, 8 samples at each corner, extracted core, bed69da |
| Sink current at 0.6 V against mid-rail, 3.0 V rail | at least -1, at most 1 % | -0.070833 % at fast vstim=3.0; from -0.070833 to -0.053393 | pass | compliance, each corner, extracted core, bed69da |
| Source current at rail - 0.7 V against mid-rail, 3.0 V rail | at least -1, at most 1 % | -0.018609 % at fast vstim=3.0; from -0.018609 to -0.015193 | pass | compliance, each corner, extracted core, bed69da |
| Settling to 5% after each phase edge, code 31 | at most 500 ns | 136 ns at slow; from 92 to 136 | pass | settling, each corner, extracted core, bed69da |
| Electrode switch on-resistance over the swing, 3.0 V rail | at most 250 ohm | 172.31 ohm at slow vstim=3.0; from 135.81 to 172.31 | pass | ron, each corner, extracted core, bed69da |
| Idle power, keep-alive on, logic left out | at most 10 uW | 7.7144 uW at tt | pass | power, tt, extracted core, bed69da |
| Overhead power at code 31 (stretch) | at most 300 uW | 146.38 uW at tt | stretch | power, tt, extracted core, bed69da |
| Model against transistors | at most 0.2 LSB | not measured | open, in signoff/pending | not built, bed69da |
| Phase charge against 310 uA x 100 us, after the search | at least -2, at most 2 % | -0.45455 % at tt | pass | function, tt, extracted core, bed69da |
| Net charge of the pulse after the search, 3.0 and 3.6 V rails | at least -0.6, at most 0.6 % | 0.41679 % at tt vstim=3.6; from -0.016345 to 0.41679 | pass | function, each corner, extracted core, bed69da |
| Electrode current after start-up, either supply order | at most 0.1 uA | 1.1169e-05 uA at fast; from 1.7253e-06 to 1.1169e-05 | pass | startup, each corner, extracted core, bed69da |
| Logic bench failures | at most 0 | 0 at tt | pass | logic, tt, Icarus, bed69da |
| Logic outputs unknown after reset | at most 0 | 0 at tt | pass | logic, tt, Icarus, bed69da |
| Setup slack of the routed logic | at least 0 ns | not measured | open, in signoff/pending | not built, bed69da |
| Hold slack of the routed logic | at least 0 ns | not measured | open, in signoff/pending | not built, bed69da |
| Routing violations of the routed logic | at most 0 | not measured | open, in signoff/pending | not built, bed69da |
| Sink output resistance over the pulse swing (review) | at least 3 Mohm | 5.2841 Mohm at fast vstim=3.0; from 5.2841 to 6.9925 | pass | compliance, each corner, extracted core, bed69da |
| Source output resistance over the pulse swing (review) | at least 3 Mohm | 21.628 Mohm at fast vstim=3.0; from 21.628 to 35.769 | pass | compliance, each corner, extracted core, bed69da |
| Balance at codes 10, 5, 2, 1 after the search (review) | at least -0.6, at most 0.6 % | 4.8776 % at tt sample 6; from -1.0221 to 4.8776 | open, in signoff/pending | trim_low, 8 samples at tt, extracted core, bed69da |
| Edge charge of a code-31 phase (review) | at least -0.02, at most 0.02 % | 0.03467 % at fast; from -0.0345 to 0.03467 | open, in signoff/pending | settling, each corner, extracted core, bed69da |
| Worst steady voltage across any LV device, start-up cases (review) | at most 1.32 V | 1.32 V at fast; from 1.08 to 1.32 | pass | startup, each corner, extracted core, bed69da |
| Worst transient voltage across any LV device, start-up cases (review) | at most 1.5 V | 1.4863 V at fast; from 1.2312 to 1.4863 | pass | startup, each corner, extracted core, bed69da |
| Level-shifter delay into one tg, 3.0 and 3.6 V rails (review) | at most 50 ns | 3.5709 ns at slow vstim=3.6; from 2.4928 to 3.5709 | pass | level_shifter, each corner, schematic, bed69da |
| Comparator wrong decisions (review) | at most 0 | 0 at tt | pass | comparator, each corner, schematic, bed69da |
| Each trim step against 0.8% (review) | at least -0.08, at most 0.08 % | 0.029692 % at tt sample 5; from -0.024932 to 0.029692 | pass | trim_steps, 8 samples at each corner, extracted core, bed69da |
| Phase average against settled current (review) | at least -0.05, at most 0.05 % | 0.010629 % at fast vstim=3.0; from 0.0052015 to 0.010629 | pass | function, each corner, extracted core, bed69da |
| Search code after reset against a settled search (review) | at most 0 | 0 at tt | pass | startup_search, each corner, extracted core, bed69da |

![Trim search and full-scale pulse, function bench at tt, extracted core, commit 577ef3b](pulse.png)


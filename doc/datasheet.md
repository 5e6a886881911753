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

The figures come from one `signoff run signoff/simtrode.toml` on the schematic at commit ae047fa. Rows marked (review) are the project's own rows for findings of the design review. No figure comes from the model or from an extracted layout yet, since neither exists.

| Figure | Limit | Result | Status | Run |
|---|---|---|---|---|
| INL, sink and source | at most 0.5 LSB | 0.2711 LSB at fast sample 4; 24 values from 0.0933 to 0.2711 | pass | linearity, 8 samples at each corner, schematic, ae047fa |
| DNL, sink and source | at most 0.5 LSB | 0.1206 LSB at tt sample 4; 24 values from 0.0637 to 0.1206 | pass | linearity, 8 samples at each corner, schematic, ae047fa |
| Source against sink at code 31, trimmed | within 0.6% | -0.6135511 % at fast sample 5; 24 values from -0.61355 to 0.37153, 1 outside | open, in signoff/pending | trim, 8 samples at each corner, schematic, ae047fa |
| Source against sink at code 31, untrimmed (reported only) | none | -0.300847 % at tt sample 1; 24 values from -1.5508 to 1.0484 | stretch | trim, 8 samples at each corner, schematic, ae047fa |
| Sink current at 0.6 V against mid-rail, 3.0 V rail | within 1% | -0.1192347 % at slow vstim=3.0; 3 values from -0.11923 to -0.094441 | pass | compliance, each corner, schematic, ae047fa |
| Source current at rail - 0.7 V against mid-rail, 3.0 V rail | within 1% | -0.0219722 % at fast vstim=3.0; 3 values from -0.021972 to -0.017076 | pass | compliance, each corner, schematic, ae047fa |
| Settling to 5% after each phase edge, code 31 | at most 500 ns | 142 ns at slow; 3 values from 132 to 142 | pass | settling, each corner, schematic, ae047fa |
| Electrode switch on-resistance, 3.0 V rail | at most 250 ohm | 165.505 ohm at slow vstim=3.0; 3 values from 129.5 to 165.5 | pass | ron, each corner, schematic, ae047fa |
| Idle power, keep-alive on, logic left out | at most 10 uW | 5.387987 uW at tt | pass | power, tt, schematic, ae047fa |
| Overhead power at code 31 (stretch) | at most 300 uW | 144.387 uW at tt | stretch | power, tt, schematic, ae047fa |
| Model against transistors | within 0.2 LSB | there is no [[bench]] named model yet | open, in signoff/pending | not built, schematic, ae047fa |
| Phase charge against 310 uA x 100 us, after the search | within 2% | -0.1718387 % at tt | pass | function, tt, schematic, ae047fa |
| Net charge of the pulse after the search, 3.0 and 3.6 V rails | within 0.6% | 0.3334487 % at tt vstim=3.6; 6 values from -0.079963 to 0.33345 | pass | function, each corner, schematic, ae047fa |
| Electrode current after start-up, either supply order | at most 0.1 uA | 2.891947e-05 uA at fast; 3 values from 1.51e-06 to 2.8919e-05 | pass | startup, each corner, schematic, ae047fa |
| Logic bench failures | 0 | 0 at tt | pass | logic, Icarus, schematic, ae047fa |
| Logic outputs unknown after reset | 0 | 0 at tt | pass | logic, Icarus, schematic, ae047fa |
| Sink output resistance over the pulse swing (review) | at least 3 Mohm | 3.406593 Mohm at fast vstim=3.0; 3 values from 3.4066 to 4.1704 | pass | compliance, each corner, schematic, ae047fa |
| Source output resistance over the pulse swing (review) | at least 3 Mohm | 17.54717 Mohm at fast vstim=3.0; 3 values from 17.547 to 30 | pass | compliance, each corner, schematic, ae047fa |
| Balance at codes 10, 5, 2, 1 after the search (review) | within 0.6% | 2.769487 % at tt sample 4; 8 values from -1.0626 to 2.7695, 7 outside | open, in signoff/pending | trim, 8 samples at tt, schematic, ae047fa |
| Edge charge of a code-31 phase (review) | within 0.02% | -0.04434 % at slow; 3 values from -0.04434 to -0.03016, 3 outside | open, in signoff/pending | settling, each corner, schematic, ae047fa |
| Worst steady LV device voltage, start-up cases (review) | at most 1.32 V | 0.832004 V at fast; 3 values from 0.72157 to 0.832 | pass | startup, each corner, schematic, ae047fa |
| Worst transient LV device voltage, start-up cases (review) | at most 1.5 V | 0.8392362 V at fast; 3 values from 0.78258 to 0.83924 | pass | startup, each corner, schematic, ae047fa |
| Level-shifter delay into one tg, 3.0 and 3.6 V rails (review) | at most 50 ns | 3.57018 ns at slow vstim=3.6; 6 values from 2.4932 to 3.5702 | pass | level_shifter, each corner, schematic, ae047fa |
| Comparator wrong decisions (review) | 0 | 0 at tt; 3 values from 0 to 0 | pass | comparator, each corner, schematic, ae047fa |

![Trim search and full-scale pulse, function bench at tt, extracted core, commit 577ef3b](pulse.png)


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
| trim_start | input | VDD | starts a trim search on its rising edge, while no drive phase runs |
| trim_done, trim_code[3:0] | output | VDD | search finished, searched code |

## Operation

Requests are sampled on the rising clock edge. A drive phase arms the DAC (and for the anodic phase the N2 feed) one clock before its switch closes, and each switch opens two clocks after its request falls, so the delivered phase is as long as the request. Every change of switch passes through one clock with all switches open. The code is latched at the first drive phase after shorting or reset, so a code written in the gap applies to the next pulse.

A search runs at code 31 with the electrode shorted. For each trim bit from the MSB, the test node T is held at VMID for two clocks, released for two clocks while source and sink drive it together, and then strobed. The bit is cleared when T rose. The search takes 24 clocks, and the half-step unit is off while it runs.

| State | DAC cells | feed_en | sw_cath | sw_anod | sw_short | test_conn | test_rst |
|---|---|---|---|---|---|---|---|
| idle | off | 0 | 0 | 0 | 0 | 0 | 0 |
| cathodic | code | 0 | 1 | 0 | 0 | 0 | 0 |
| anodic | code | 1 | 0 | 1 | 0 | 0 | 0 |
| shorting | off | 0 | 0 | 0 | 1 | 0 | 0 |
| trim, reset | all 31 | 1 | 0 | 0 | 1 | 1 | 1 |
| trim, integrate and read | all 31 | 1 | 0 | 0 | 1 | 1 | 0 |

## Performance

PERFORMANCE_TABLE

## Logic implementation

simtrode_ctrl is synthesised, placed and routed by the PDK's stock OpenROAD-flow-scripts flow (platform ihp-sg13g2) through `make flow`, which runs flow/flow.py with the configuration flow/config.mk and the constraints flow/constraint.sdc. The flow repairs the slow and fast corners together, with a hold margin of 0.1 ns, and runs on one thread. The routed block is then timed by OpenSTA on the final database and its SPEF (OpenRCX with the platform's single set of rules), in one session for each corner, with set_timing_derate -early 0.95 and -late 1.05 on cells and nets. The platform ships one set of extraction rules, so both corners use the same nominal wire RC. The cell corners are the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, which span the channel's 0 to 70 C. The same script counts the detailed router's DRC errors and the antenna violations of the routed database.

### Cells and area

| Item | Value |
|---|---|
| Standard cells, fill excluded | 590 |
| Flip-flops (sg13g2_dfrbpq_1, asynchronous reset) | 80 |
| Clock gate (sg13g2_slgcp_1, instantiated in the RTL) | 1 |
| Clock buffers and dummy loads | 30 and 8 |
| Hold delay cells (sg13g2_dlygate4sd3_1) | 41 |
| Cell area | 9,232 um2 |
| Core | 138 by 136 um, 18,812 um2 |
| Die, with the power ring | 174 by 174 um |

The clock tree behind the clock gate is three buffers deep, so no clock buffer drives more than the Liberty fanout limit of 8. The tree builder's dummy loads (clkload0 to clkload7) are inverters with no output net, which OpenSTA lists as below their minimum capacitance and without parasitics. They are the only drivers the timing script allows to be unannotated.

### Timing budgets

The clock is 1 MHz, with 1 ns of setup uncertainty and 0.1 ns of hold uncertainty. Every input is driven by sg13g2_buf_2 and every output is loaded with 10 fF.

| Ports | Source or load | Input or output delay, max | Min |
|---|---|---|---|
| rst_n, code[4:0], cath_req, anod_req, short_req, trim_start | implant controller on the same clock | 400 ns | 0 ns |
| comp_out | comparator, read two clocks after comp_clk rises, timed as one | 300 ns | 0 ns |
| every output | kit buffer, then a level shifter, switch or DAC cell that must settle inside the next clock | 500 ns | 0 ns |

### Results

| Figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|
| Worst setup slack | 497.45 ns | 498.35 ns |
| Worst hold slack | 0.294 ns | 0.066 ns |

The routed database has no DRC error left by the detailed router and no antenna violation.

At both corners the worst hold path runs from anod_req, with its zero minimum delay, into anod_sample, and the flow pads such input paths with delay cells. The setup slack is set by the 500 ns output budget. These figures come from `signoff sim signoff/simtrode.toml flow --corner tt` at commit 03fc335, in which the stock flow took 125 s of wall time and 127 s of CPU time on one core, and the whole bench with both timing sessions 127 s of wall time.

# simtrode

simtrode is one biphasic current-stimulator channel for a retinal implant on IHP SG13G2. A 5-bit code sets the stimulus current from 10 uA to 310 uA in 10 uA steps. The channel sinks that current from the electrode in the cathodic phase, sources it in the anodic phase, and then shorts the electrode to mid-rail. Before stimulation a successive-approximation search trims the source against the sink, so that each pulse leaves little net charge on the tissue.

Precision sits in thin-oxide sg13_lv mirrors, and thick-oxide sg13_hv cascodes take the high drain voltage only at the outputs. The source-side LV PMOS mirror sits in an n-well tied to the stimulus rail, fed from the sink side through an HV cascode. The core runs from 1.08 to 1.32 V and the stimulus rail from 3.0 to 3.6 V, over 0 to 70 C.

The sink and source mirrors (the core) are drawn by a gdstk script, common-centroid with dummies, and every channel bench simulates them from Magic's extracted netlist, with parallel fingers merged. The DAC, bias, level shifters, switches and comparator are simulated from their schematics.

## Block diagram

```
 IREF 1 uA -> bias --VBP/VBPC--> dac (31 x dac_cell, 1 uA, LV PMOS on VDD)
               |                    | code x 1 uA
               | keep-alive 100 nA  v
               +-----------> mirror_sink  N1 (self-cascoded diode) --+-- N10 x10 -- HV cascode --> K -- tg cathodic --+
               |  VCN (from VSTIM)  LV NMOS                          +-- N2 x1 (feed_en) -- HV cascode --+             |
               |                                                                                       v             |
               +-----------> mirror_source (n-well on VSTIM)  PR1 (self-cascoded diode, clamped) <------+             +--> ELEC -- 1k -- 100n||10M -- VMID
               |  VCP (from VSTIM)   LV PMOS  PR10 x10 + trim units -- HV cascode --> S -- tg anodic ---------------+
               |                              trim gates <- HV PMOS switches            VMID -- tg shorting ---------+
 K, S -- tg test_conn x2 --> T (MIM 5 pF) -- tg test_rst -- VMID        T, VMID --> comparator (HV StrongARM) --> comp_out
 simtrode_ctrl (SystemVerilog) -- therm[30:0], feed_en, sw_*, test_*, comp_clk, trim[3:0], trim_half --> kit buffers --> level shifters x11
```

## Results

Every figure below comes from one `signoff run signoff/simtrode.toml` on this machine, on the schematic (no block is drawn yet), at commit ae047fa. The corners are tt (1.2 V, 27 C, 3.3 V rail), slow (ss, 1.08 V, 0 C, 3.0 V rail) and fast (ff, 1.32 V, 70 C, 3.6 V rail). Rows marked (review) are the project's own rows for findings of the design review. Every item that fails in that run stands in signoff/pending with its best figure.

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

### Against the first cut

Both columns come from runs at tt without mismatch (`signoff sim signoff/simtrode.toml BENCH --corner tt --samples 0`): the first cut at commit b0b9fdf on the schematic, and this design at commit 811d180 with the core extracted. Each difference is a design change rather than noise, and the design notes give its cause.

| Figure | First cut | Now | Cause of the difference |
|---|---|---|---|
| INL, worst side | 0.1531 LSB | 0.1470 LSB | |
| DNL, worst side | 0.1099 LSB | 0.1483 LSB | the code-1 source step reads 10.35 uA against 10.75 uA; with the old 10 ns TSTEP the DNL is 0.1618, so the time step is not the cause |
| Sink at 0.6 V against mid-rail, 3.0 V rail | -0.0944% | -0.0534% | VCN chain |
| Sink output resistance, 3.0 V rail | 3.86 Mohm | 6.99 Mohm | VCN chain |
| Source output resistance, 3.0 V rail | 25.1 Mohm | 31.0 Mohm | per-group rail switches |
| Settling, code 31 | 140 ns | 112 ns | |
| Edge charge, code 31, worst phase | -0.0394% | +0.0308% (cathodic), -0.0143% (anodic) | the IREF pin's 2 pF holds the DAC gate against its turn-on kick |
| Phase charge against 310 uA x 100 us | -0.17% | -0.45% | bench reference through a mirror |
| Net charge of the pulse, 3.0, 3.3 and 3.6 V rails | 0.147, 0.193, 0.333% | 0.219, 0.266, 0.420% | reset-code ratio moved by the per-group rail switches |
| Untrimmed source against sink, reset ratio divided out | -0.60% | -0.17% | PR1's rail switch now has the same width per unit as PR10's |
| Trimmed source against sink, searched code | 0.167%, 8 | 0.231%, 8 | |
| Idle power, logic left out | 5.39 uW | 7.71 uW | VCN chain at 1 uA |

### CPU time

Measured in the same run on this machine (8 cores, one ngspice thread a run). The whole run took 35 minutes of wall time and 211 CPU minutes.

| Bench | Runs | CPU minutes |
|---|---|---|
| trim | 24 | 133 |
| linearity | 24 | 51 |
| function | 7 | 43 |
| startup | 3 | 5 |
| compliance | 3 | 4 |
| ron | 3 | 4 |
| settling | 3 | 3 |
| comparator | 3 | 1 |
| power | 1 | 0.5 |
| level_shifter, logic | 7 | under 0.5 |


## Set-up

The main job, the full-scale pulse after a trim search at the typical corner, which prints its figures and writes doc/pulse.png:

    make pulse

The drawn core, written to build/layout/ with its picture in doc/core.png, and its extracted netlists with parallel fingers merged, in build/extracted/:

    make layout
    make extracted

The tests, which draw and extract the core, run pytest, then `signoff run` on every configuration in signoff/, then print the open items:

    make test

Each block's shortest bench at the crossings of the specification's ranges, outside CI, into doc/crossings.md:

    make crossings

`.ci/run` installs the Python packages into a venv under build/ and then builds and tests everything from source.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item stands in signoff/pending |
| Magic, Netgen and KLayout | extraction, LVS and the kit's DRC deck, run by signoff |
| gdstk | the layout script of the core |
| ngspice 45 with the kit's OSDI models | every bench, with d_cosim for the logic |
| Icarus Verilog 13 | the logic's benches and the d_cosim model (ivlng) |
| Yosys with read_slang | synthesis check of the logic |
| IHP SG13G2 0.3.0 under $PDK_ROOT | devices, kit cells and models |
| Python 3.11 with numpy, scipy, matplotlib, pytest and gdstk | measurements, tables, plots, layout and tests |

## Layout of the project

| Folder | Contents |
|---|---|
| circuits | one subcircuit a file |
| benches | ngspice decks, the gm/ID table decks, the cosim wrapper and bench rig |
| rtl, tb | SystemVerilog logic and its Icarus benches |
| simtrode | Python measurements, tables and plots |
| tests | pytest, with the cases it reads in tests/cases and the planted faults in tests/faults |
| layout | the gdstk script of the core, its device functions and the finger merge of the extracted netlists |
| signoff | the configurations, the locked limits and the open items |
| doc | datasheet, design review, design notes and plots |

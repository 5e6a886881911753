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

Every figure below comes from one clean-clone `.ci/run` on this machine at commit bed69da, which ran `signoff run` on signoff/core.toml and signoff/simtrode.toml. The sink and source mirrors are simulated from their extracted layout (Magic's netlist with parallel fingers merged), and the DAC, bias, level shifters, switches and comparator from their schematics; signoff marks such rows "on the schematic", since not every cell of a bench is drawn. The corners are tt (1.2 V, 27 C, 3.3 V rail), slow (ss, 1.08 V, 0 C, 3.0 V rail) and fast (ff, 1.32 V, 70 C, 3.6 V rail). Rows marked (review) are the project's own rows for findings of the design review. Every item that fails in that run stands in signoff/pending with its best figure.

signoff/core.toml, the drawn core alone, ended SIGNOFF PASS: zero DRC errors and an LVS match for both cells, both block rows met (sink output against the feed, source output against its input, at every corner on the extracted cells), and the planted layout fault (the source well tied to VDD) caught by LVS. signoff/simtrode.toml ended SIGNOFF OPEN, with the planted circuit fault (the switch PMOS body on VSS) caught by compliance_sink.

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

Measured in the same run on this machine (8 cores, one ngspice thread a run). The whole `.ci/run` took 24.4 minutes of wall time and 171 CPU minutes. Each bench's figure is the sum of its runs' times, from the start and end of each run's files, which is its CPU time since every run is one thread and no more runs than cores go at once.

| Bench | Runs | CPU minutes |
|---|---|---|
| trim | 24 | 57.7 |
| trim_low | 8 | 29.2 |
| function | 7 | 28.9 |
| linearity | 24 | 26.5 |
| startup_search | 3 | 7.2 |
| compliance | 3 | 5.9 |
| fault switch_body_to_vss | 3 | 4.5 |
| startup | 3 | 4.3 |
| settling | 3 | 3.2 |
| trim_steps | 24 | 0.8 |
| comparator | 3 | 0.7 |
| ron | 3 | 0.6 |
| power | 1 | 0.6 |
| level_shifter | 6 | 0.1 |
| core | 3 | 0.0 |
| all benches | | 170.1 |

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

The model's Monte Carlo, outside CI, from a model-bench run at tt and against the tt mismatch samples of a sign-off run (TRANSISTOR_RUNS, by default build/signoff/simtrode), into doc/montecarlo.md and its plots:

    make montecarlo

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

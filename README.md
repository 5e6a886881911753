# simtrode

simtrode is one biphasic current-stimulator channel for a retinal implant on IHP SG13G2. A 5-bit code sets the stimulus current from 10 uA to 310 uA in 10 uA steps. The channel sinks that current from the electrode in the cathodic phase, sources it in the anodic phase, and then shorts the electrode to mid-rail. Before stimulation a successive-approximation search trims the source against the sink, so that each pulse leaves little net charge on the tissue.

Precision sits in thin-oxide sg13_lv mirrors, and thick-oxide sg13_hv cascodes take the high drain voltage only at the outputs. The source-side LV PMOS mirror sits in an n-well tied to the stimulus rail, fed from the sink side through an HV cascode. The core runs from 1.08 to 1.32 V and the stimulus rail from 3.0 to 3.6 V, over 0 to 70 C.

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

RESULTS_TABLE

## Set-up

The main job, the full-scale pulse after a trim search at the typical corner, which prints its figures and writes doc/pulse.png:

    make pulse

The tests, which run pytest, then `signoff run` on every configuration in signoff/, then print the open items:

    make test

`.ci/run` installs the Python packages into a venv under build/ and then builds and tests everything from source.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item stands in signoff/pending |
| ngspice 45 with the kit's OSDI models | every bench, with d_cosim for the logic |
| Icarus Verilog 13 | the logic's benches and the d_cosim model (ivlng) |
| Yosys with read_slang | synthesis check of the logic |
| IHP SG13G2 0.3.0 under $PDK_ROOT | devices, kit cells and models |
| Python 3.11 with numpy, scipy, matplotlib and pytest | measurements, tables, plots and tests |

## Layout of the project

| Folder | Contents |
|---|---|
| circuits | one subcircuit a file |
| benches | ngspice decks, the gm/ID table decks, the cosim wrapper and bench rig |
| rtl, tb | SystemVerilog logic and its Icarus benches |
| simtrode | Python measurements, tables and plots |
| tests | pytest, with the cases it reads in tests/cases |
| signoff | the configuration, the locked limits and the open items |
| doc | datasheet, design review, design notes and plots |

## Model

The Python model (simtrode/model.py) gives each code's sink and source current, INL and DNL, the code that the trim search finds and the balance after the search, from block figures that the model bench measures at the same corner. It has no fitted factor.

### Equations

At code c the DAC delivers units 0 to c - 1 and the keep-alive into N1:

    Iin(c) = u(0) + ... + u(c - 1) + Ika

The sink output and the N2 feed mirror this input with ratios that change with it, and the source array mirrors the feed at trim code t with the half step h on or off:

    Isink(c) = Rsink(Iin) Iin
    Ifeed(c) = F(Iin) Iin
    Isource(c, t, h) = A(t, h) L(Ifeed) / L(Itrim) Ifeed

A(t, h) is the array's ratio (output against PR1's input) at each trim code with Itrim = 31 uA into PR1, and L(I) is the ratio at the reset code against the input current. Ratios between measured input currents are interpolated linearly. At an electrode voltage V each side moves by its code-31 output conductance, scaled with its current:

    Isink(c, V) = Isink(c) + (V - VMID) / Rout,sink x Isink(c) / Isink(31)
    Isource(c, V) = Isource(c) - (V - VMID) / Rout,source x Isource(c) / Isource(31)

The search runs as the logic runs it, at code 31 with the electrode at VMID and the half step off. From trim code 1000, each bit from the MSB is cleared when Isource - Isink exceeds the comparator offset (zero unless given), and a tie keeps the bit. The half step is on after the search. The balance at code c is Isource(c, t, 1) / Isink(c) - 1. The untrimmed balance is taken at the reset code with its nominal ratio of 1.004 divided out, as the trim bench reports it. INL and DNL use the endpoint fit of the linearity bench.

### Parameters

The model bench (`signoff sim signoff/simtrode.toml model --corner tt`) measures every figure in DC on the linearity bench's own netlist. Bench sources hold a block's input or output through 0.01 ohm while a figure is taken, and are left at 1e15 ohm or 0 A for the staircase, which then runs as in the linearity bench. ngspice draws each device's mismatch in netlist order, so the block figures and the staircase see the same devices in a mismatch sample. The bench writes the figures to model.json in its run folder.

| Figure | Meaning | Measurement | tt |
|---|---|---|---|
| unit_ua | the 31 DAC unit currents | DIN held at its level for 16 uA, thermometer code swept from 0 to 31, each unit being the step it adds | 0.9982 to 0.9990 uA |
| keepalive_ua | keep-alive into N1 | operating point of its device in the bias | 0.1195 uA |
| sink_input_ua, sink_ratio | N10 against N1 | bench current of 0 to 31 uA into DIN, cathodic switch closed, electrode held at VMID | 10.270 at 1.12 uA, 9.935 at 31.12 uA |
| sink_rout_mohm | sink output resistance at code 31 | electrode held at VMID - 0.62 V and VMID + 0.31 V, the load's own current taken out | 8.66 Mohm |
| feed_input_ua, feed_ratio | N2 against N1 | PR gate held at its level for 31 uA, N2's current as the change from N2 off | 1.0259 at 1.12 uA, 0.9943 at 31.12 uA |
| trim_ratio, trim_ratio_half_off | source array at each trim code, half step on and off | 31 uA drawn from the PR gate, N2 off, trim code swept | 10.0128 at the reset code, steps 0.7955 to 0.7957%, half step 0.3978% |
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

`make montecarlo` runs the model bench at tt without mismatch and then draws the model's mismatch 1,000 times (fixed seed) around its block figures into doc/montecarlo.md and two plots. It runs outside CI. Each matching device's current error is gm/ID times its threshold offset plus its current-factor error. The offsets are from the kit's mismatch figures (3.9 mV um for LV NMOS and 2.2 mV um for LV PMOS, current factor 0.5% um and 0.33% um, and 4 nm of width and 2 nm of length), and the gm/ID of each device at each code from the block figures above. The devices are the 31 DAC unit sources, the keep-alive device, the bottom devices of the N1, N10 and N2 pairs, and PR1, PR10, the four trim groups and the half step of the source array. The top device of each self-cascoded pair is left out, since the bottom device sets the pair's current, and the bias reference is left out, since it moves both sides alike.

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

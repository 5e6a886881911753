# Design notes

Each note records a design failure met while building the channel, its cause and its fix, with the run that showed it. Runs are `signoff sim signoff/simtrode.toml BENCH --corner tt` on the schematic unless a note says otherwise. A DC probe is a hand deck of bias, DAC and mirrors with the outputs held by sources, which was not kept. The notes up to the DAC turn-on kick come from the working tree before commit 315d56c; the next three (outputs, sink output resistance, phase width, operating point) from the tree between 315d56c and b8cf7e2; the two after them (output switches, comparator latches) from the tree between b8cf7e2 and 83c138c; the rest, and every full sign-off figure, from commit ae047fa. Notes that name a block bench come from that block's own deck.

## Low-voltage cascode input of the sink mirror

The planned input of the 1:10 sink mirror was a low-voltage cascode: the DAC current enters the drain of an HV replica cascode on VCN, and N1's gate is tied to that drain. The sg13_lv_nmos threshold is only about 0.2 V, so N1's gate sits at 0.14 V at code 1 and 0.29 V at code 31 (W 20u, L 1.1u, tt). With N1's drain held at 0.25 V the input cascode cannot stay in saturation at low codes, and a DC sweep of the probe mirror gave ratio errors from +20% to +300% at codes 1 to 11 for any fixed VCN between 0.6 and 1.0 V.

Fix: N1, N2 and N10 are self-cascoded pairs (a long bottom device, 10u/2.2u in 2 fingers for N1, under a wide top device, 40u/1u in 8 fingers, on one gate). N1 is diode connected at its top drain, so the DAC node stays at 0.2 to 0.45 V, and the HV cascode is kept on the outputs alone. The pair's output resistance makes the mirror insensitive to the different top-drain voltages of N1 and N10. The source side uses the same structure in the VSTIM well. DC probe at tt: INL 0.19 LSB (sink) and 0.23 LSB (source) with no mismatch, sink Rout 175 Mohm at a 3.3 V rail. This replaces the one-tenth replica cascodes on the input side that the architecture names.

## Finger width in the kit's MOS models

A single 200 um finger of sg13_lv_nmos carried 3.3 times the current of a 20 um finger at the same bias (Vgs 0.15 V, Vds 0.04 V), while ten 20 um fingers carried exactly ten times. Current per micron rises with finger width across the whole range (1.35 uA/um at 5 um to 3.44 uA/um at 80 um, Vgs 0.3 V). Every ratioed device in circuits/ is therefore drawn as whole fingers of one width, with w and ng scaled together.

## Operating point of the whole channel

ngspice found no operating point for the full channel (every node NaN after gmin and source stepping), although each block converged alone. Fix: `rshunt=1e12` in the [spice] options of signoff/simtrode.toml, which puts 1 Tohm from every node to ground. Its largest current is 3.6 pA at the rail, against a 100 nA keep-alive.

## ngspice control language

In a .control block `>` is output redirection, so `let x = a > b` wrote files named after the right-hand side, `compose v values 0.1 -0.5` parses as one subtraction, and the conditional operator gave wrong values with `>`. The benches use `gt` and `ge`, and fill result vectors by index.

## DAC turn-on kick on the shared gate

Turning on all 31 DAC cells (sources 2u/8u, 16 um2 each) pulled the shared gate VBP down by 100 mV. VBP recovers only through the 1 uA reference diode, so the output current was still 10% high 200 ns after the switch closed, and settling took 694 ns (cathodic) and 628 ns (anodic). A 5 pF capacitor from VBP to VDD made it worse, 1452 ns, since the same charge then leaves through the same diode more slowly. Fix: unit source 1u/4u (4 um2, gm/ID 6.5, 0.7% current sigma from the kit's 2.2 mV um), with the reference diode and cascode scaled alike. Settling is now 140 ns.

## Outputs pulled to the rails during the pre-enable clock

The logic turns the DAC (and for the anodic phase the feed) on one clock before the electrode switch closes. With nowhere to go in that clock, the sink output K fell to ground and the source output S rose to the rail. When the switch closed, both nodes and the mirrors' inner nodes recharged from the electrode, and the kicks through the large mirror gates left the current 10% high for about a microsecond. The settling bench printed edge charges of 0.12% (cathodic) and 0.18% (anodic) of a 100 us phase. Fix: the N10 pair conducts only through source switches driven by sw_cath or test_conn, and the PR10 pair and trim units only through rail switches (HV PMOS) driven by the anodic or test_conn shifter outputs. PR1 and N1 carry replica switches that are always on, so the switch drop cancels in the ratio. Settling bench at tt, schematic: rise 30 ns and edge charge 0.0001% (cathodic), rise 154 ns and -0.038% (anodic).

Parking K and S at VMID through two series HV NMOS while their switches are open was tried next (attempt 2 on the edge-charge row). It made both edges slower (anodic rise 380 ns, edge charge -0.107%), because the mirrors' inner nodes then start far from their operating points, and it was taken out.

## Sink output resistance

The first sink output had the HV cascode at 200u/0.5u over a self-cascoded N10 with a 1u top device. The compliance bench at a 3.0 V rail gave 1.40 Mohm over the pulse swing, under the 3 Mohm of the review, and a DC probe gave 1.43 Mohm at fast. Fix: top devices at L 2u and the HV cascode at 600u/1.5u (one tenth of it for N2). DC probe at a 3.0 V rail: 8.45 Mohm at tt and 4.51 Mohm at fast.

## Phase one clock short

The switch closed two clocks after the request's rising edge was sampled (one clock to arm the DAC, one to close) but opened one clock after its falling edge, so a 100 us request gave a 99 us phase and the function bench read -1.3% (cathodic) and -2.0% (anodic) charge errors. Fix: the opening is decided on the request delayed by one more register, so both edges lag by two clocks. The logic bench checks each phase width against its request.

## Operating point in hand runs

Without `rshunt`, ngspice fell back to a transient operating point in which the 5 pF MIM capacitors on VCN and VCP had not charged from their 0.25 uA chains, so a probe showed VCN at 0.64 V instead of 1.16 V. The benches carry `rshunt=1e12` and reach a true operating point.

## Source top devices and low-code settling

The source pair's top devices were lengthened to 2u (8u per unit) to raise its output resistance, which cut the source-to-sink ratio drift from 0.68% to 0.52% across the codes in a DC probe. The PR gate then carried about 40 pF, charged at code 1 by a 1.1 uA feed, so the linearity staircase read 6.7 uA instead of 11.5 uA at code 1 after 1 to 1.5 us, and the full sign-off run gave DNL up to 0.52 LSB at tt (8 samples, first source step). Fix: the source top devices are back at 4u/1u a unit. Linearity bench at tt, schematic, no mismatch: INL 0.15 LSB and DNL 0.11 LSB.

## Two output switches in parallel

The first gating gave each output two switches in parallel, one for its drive phase and one for the search. The search then trimmed the source through one switch and the pulse ran through the other, so their mismatch in drop (about 20 mV each) moved the source's gate drive between search and pulse. The trim bench at tt with 8 mismatch samples missed the trimmed mismatch in two samples (worst -0.80%), and the source-to-sink ratio drifted 0.52% from code 1 to code 31. Fix: one switch a side, four times wider, driven through a NOR (sink, VDD domain) or a NAND (source, rail domain) of the two enables. The DC probe's ratio drift fell to 0.35%.

## Comparator latches at the operating point

The power bench read 342 uW idle. The comparator's SR latch (45 uA in each half) and its down-shifter latch (24 uA) sat at their balanced points, which the operating point finds and a noiseless transient never leaves. Making one device of each latch 20% stronger and a `.nodeset` inside the subcircuit did not move the solution. Fix: every channel bench that starts from an operating point sets the two latches' state with `.ic`, which is released for the transient. The power bench then read 5.39 uW idle at tt, logic left out. The start-up bench ramps the supplies from zero and needs no `.ic`.

## Edge charge of the anodic phase

After the output gating and the single rail switch, the source pair still turns on from its rail switch in 130 to 150 ns, and an anodic phase delivers about 12 pC less than its switch-timed rectangle. The full sign-off run gave -0.030% to -0.044% of a 100 us phase across the corners against the review's 0.02% (attempt 3; attempts 1 and 2 are in the notes above). The row stays open in signoff/pending.

## Trimmed mismatch at the fast corner

In the full sign-off run the trimmed mismatch met 0.6% at tt and slow in all 16 samples, but the fast samples sit about 0.3% lower than the others after the search, and sample 5 ended at -0.61%. The search compares source and sink at VMID on the test node, while the pulse drives the electrode 0.31 V either side of it. The output resistances (3.4 and 17.5 Mohm at fast) account for only 0.03% of that shift, so its cause is not yet found (attempt 1).

## Level shifter power-up

The first level shifter came up with OUT at 0.76 V when the rail rose with VDD at zero, leaving its transmission gate half on. Fix: a weak HV NMOS keeper on OUT gated by OUTB, and the OUTB pull-up twice as strong as the OUT pull-up. Level-shifter block bench at every corner with 3.0 and 3.6 V rails: OUT settles at 0 V for rail ramps of 100 ns to 1 ms.

## Width of a d_cosim port

A single 48-bit output vector of the logic stalled the function run at about 7 us, because ivlng passes at most 32 bits a port. Fix: the wrapper has two output vectors, 31 and 17 bits. The logic smoke deck runs through.

## Shorting held against a drive request

A random-request Icarus bench found that a shorting phase already armed could still close after a drive request arrived, delaying and shortening the drive phase. Fix: an armed or closed shorting phase gives way at once to a drive request. The logic bench holds a case for it.

## Comparator rework (block bench only)

Later iterations of the comparator on its block bench met decisions biased by the previous one (a NAND latch loading the StrongARM outputs by its held state), 4 to 5 mV of kickback on T, a 6.9 mV offset sigma and, in one step, 1.64 V across an LV PMOS of the down-shifter. A reworked comparator fixes each (skewed inverters into a NOR latch, input dummies, 1u latch devices, minimum-width pull-downs with keepers, start-state capacitors) and passes its own bench at nine corner crossings, but it is not yet run in the channel and is not committed; it stands in signoff/pending as comparator_rework.
